// ------------------------------------------------------------------------------
// code_stepper.sv        code register, one LSB a step, shorter way
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module code_stepper #(
    parameter int TRACK_INTERVAL = 64,
    parameter int HOME_INTERVAL  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic [4:0] target,
    output logic [4:0] code
);

    localparam logic [1:0] HOLD  = 2'd0;
    localparam logic [1:0] TRACK = 2'd1;
    localparam logic [1:0] HOME  = 2'd2;

    logic [1:0] mode_last;
    logic [6:0] timer;
    logic [4:0] goal;
    logic [4:0] distance_up;
    logic       due;

    assign goal        = (mode == TRACK) ? target : 5'd0;
    assign distance_up = goal - code;
    assign due         = (mode == TRACK && timer == TRACK_INTERVAL - 1)
                      || (mode == HOME  && timer >= HOME_INTERVAL - 1);

    // the interval restarts on every change of mode, one cycle in, so the first
    // step in lock comes exactly one interval after locked
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode_last <= HOLD;
            timer     <= '0;
            code      <= '0;
        end else begin
            mode_last <= mode;
            if (mode != mode_last)
                timer <= 7'd1;
            else if (mode == HOLD || due)
                timer <= '0;
            else
                timer <= timer + 1'b1;

            // a tie at 16 codes goes up
            if (mode != HOLD && mode == mode_last && due && distance_up != 0) begin
                if (distance_up <= 5'd16) code <= code + 1'b1;
                else                      code <= code - 1'b1;
            end
        end

endmodule
