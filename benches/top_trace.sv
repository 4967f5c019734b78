// ------------------------------------------------------------------------------
// top_trace.sv           minrot_logic with a waveform dump for the top bench
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Same ports in the same order as minrot_logic, so the co-simulation bridges of
// spice/minrot.spice connect to it unchanged.
module minrot_logic_trace (
    input  logic       clk_ref4,
    input  logic       clk_fb4,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] target_code,
    input  logic       pair_error,
    output logic [2:0] band,
    output logic       preset,
    output logic [2:0] preset_sel,
    output logic [2:0] icp_scale,
    output logic       enable,
    output logic       watch,
    output logic [4:0] code,
    output logic       locked,
    output logic       cal_fail
);

    minrot_logic logic_core (.*);

    initial begin
        $dumpfile("logic.vcd");
        $dumpvars(1, logic_core);
        $dumpvars(1, logic_core.control);
    end

endmodule
