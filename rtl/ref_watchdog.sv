// ------------------------------------------------------------------------------
// ref_watchdog.sv        clk_ref4 loss detector clocked by clk_fb4
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module ref_watchdog #(
    parameter int LIMIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] ref_phase,
    input  logic       armed,
    input  logic       ack,
    output logic       ref_lost
);

    logic [1:0] phase_sync;
    logic [1:0] phase_last;
    logic       armed_sync;
    logic       ack_sync;
    logic [2:0] silent;

    sync_bits #(.WIDTH(4)) synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({ref_phase, armed, ack}),
        .q     ({phase_sync, armed_sync, ack_sync})
    );

    // ref_phase is a two-bit Gray count of clk_ref4, so a move is seen even when
    // clk_ref4 runs faster than clk_fb4
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase_last <= '0;
            silent     <= '0;
            ref_lost   <= 1'b0;
        end else begin
            phase_last <= phase_sync;
            if (phase_sync != phase_last || !armed_sync)
                silent <= '0;
            else if (silent != LIMIT)
                silent <= silent + 1'b1;

            // held until the clk_ref4 side acknowledges, so enable cannot return
            // before the sequencer has opened the loop
            if (ack_sync)
                ref_lost <= 1'b0;
            else if (silent == LIMIT)
                ref_lost <= 1'b1;
        end

endmodule
