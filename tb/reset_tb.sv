// ------------------------------------------------------------------------------
// reset_tb.sv            unknown outputs through and after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int RELEASED_CYCLES = 300;
    localparam int OUTPUTS         = 9;

    logic       clk_ref4;
    logic       clk_fb4;
    logic       rst_n;
    logic       start;
    logic [4:0] target_code;
    logic       pair_error;
    logic [2:0] band;
    logic       preset;
    logic [2:0] preset_sel;
    logic [2:0] icp_scale;
    logic       enable;
    logic       watch;
    logic [4:0] code;
    logic       locked;
    logic       cal_fail;

    minrot_logic dut (.*);

    // ---- clocks, clk_fb4 a little slower and free of clk_ref4 ----------------------
    initial begin
        clk_ref4 = 0;
        forever #8.0 clk_ref4 = ~clk_ref4;
    end

    initial begin
        clk_fb4 = 0;
        #3.1;
        forever #8.37 clk_fb4 = ~clk_fb4;
    end

    // ---- unknown outputs, each counted once ---------------------------------------
    bit    unknown [OUTPUTS];
    string names [OUTPUTS] = '{"band", "preset", "preset_sel", "icp_scale", "enable",
                               "watch", "code", "locked", "cal_fail"};
    int    samples = 0;

    task automatic sample(input string phase);
        bit flags [OUTPUTS];
        flags = '{$isunknown(band), $isunknown(preset), $isunknown(preset_sel), $isunknown(icp_scale),
                  $isunknown(enable), $isunknown(watch), $isunknown(code), $isunknown(locked),
                  $isunknown(cal_fail)};
        samples++;
        for (int index = 0; index < OUTPUTS; index++)
            if (flags[index] && !unknown[index]) begin
                unknown[index] = 1;
                $display("unknown %s %s at %0.1f ns", names[index], phase, $realtime);
            end
    endtask

    int seed = 20261220;

    task automatic random_inputs();
        {start, target_code, pair_error} = $random(seed);
    endtask

    // ---- reset with unknown inputs, then with random ones -------------------------
    initial begin
        int count;
        rst_n = 1'bx;
        {start, target_code, pair_error} = 'x;

        #5.0 rst_n = 0;
        repeat (20) begin
            @(negedge clk_ref4);
            sample("in reset with unknown inputs");
        end

        random_inputs();
        #4.3 rst_n = 1;
        for (int cycle = 0; cycle < RELEASED_CYCLES; cycle++) begin
            @(negedge clk_ref4);
            sample("after release");
            if (cycle % 16 == 0) random_inputs();
            @(posedge clk_fb4);
            #1.0 sample("after release");
        end

        random_inputs();
        #2.9 rst_n = 0;
        #0.5 sample("at once on reset");
        repeat (20) begin
            @(negedge clk_ref4);
            random_inputs();
            sample("in reset with random inputs");
        end
        #6.1 rst_n = 1;
        for (int cycle = 0; cycle < RELEASED_CYCLES; cycle++) begin
            @(negedge clk_ref4);
            sample("after the second release");
            if (cycle % 16 == 0) random_inputs();
        end

        count = 0;
        for (int index = 0; index < OUTPUTS; index++) count += unknown[index];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
