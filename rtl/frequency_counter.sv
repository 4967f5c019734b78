// ------------------------------------------------------------------------------
// frequency_counter.sv   clk_fb4 cycles over a window of clk_ref4
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module frequency_counter #(
    parameter int WIDTH        = 16,
    parameter int LENGTH_WIDTH = 14
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [WIDTH-1:0]        gray_fb,
    input  logic                    start,
    input  logic                    clear,
    input  logic [LENGTH_WIDTH-1:0] length,
    output logic                    busy,
    output logic                    done,
    output logic [WIDTH-1:0]        count
);

    logic [WIDTH-1:0]        gray_sync;
    logic [WIDTH-1:0]        position;
    logic [WIDTH-1:0]        base;
    logic [LENGTH_WIDTH-1:0] remaining;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        return binary;
    endfunction

    // ---- clk_fb4 count into the clk_ref4 domain ---------------------------------
    sync_bits #(.WIDTH(WIDTH)) gray_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (gray_fb),
        .q     (gray_sync)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) position <= '0;
        else        position <= gray_to_binary(gray_sync);

    // ---- window ------------------------------------------------------------------
    assign busy = (remaining != '0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            base      <= '0;
            remaining <= '0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                base      <= position;
                remaining <= length;
            end else if (clear) begin
                remaining <= '0;
            end else if (busy) begin
                remaining <= remaining - 1'b1;
                if (remaining == 1) begin
                    count <= position - base;
                    done  <= 1'b1;
                end
            end
        end

endmodule
