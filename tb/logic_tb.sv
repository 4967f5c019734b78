// ------------------------------------------------------------------------------
// logic_tb.sv            self-checking scenarios of the logic around the plant
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module logic_tb;

    localparam real    LIMIT_US        = 1200.0;
    localparam real    CYCLE_NS        = 16.0;
    localparam int     TRACK_CYCLES    = 64;
    localparam real    LOOP_GAIN_LIMIT = 0.06;
    localparam real    ICP_NOMINAL_A   = 1.2e-3;
    localparam real    KVCO_NOMINAL    = 120.0e6;
    localparam int     NOMINAL_SCALE   = 3;
    localparam int     CENTRE_PRESET   = 3;
    localparam real    LADDER_SPAN_V   = 0.7;
    localparam int     FAILURE_LIMIT   = 20;

    // ---- logic and plant ------------------------------------------------------------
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

    plant loop (
        .band       (band),
        .preset     (preset),
        .preset_sel (preset_sel),
        .icp_scale  (icp_scale),
        .enable     (enable),
        .watch      (watch),
        .code       (code),
        .clk_ref4   (clk_ref4),
        .clk_fb4    (clk_fb4),
        .pair_error (pair_error)
    );

    // ---- check counting -----------------------------------------------------------
    string scenario;
    int    failures = 0;
    int    checks   = 0;
    bit    reported = 0;

    // A broken design fails some checks on every cycle, so the scenario stops
    // at its first failures to keep a faulted run short.
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f us %s: %s", $realtime / 1000.0, scenario, message);
            if (failures == FAILURE_LIMIT) begin
                note($sformatf("stopped after %0d failed checks", failures));
                report();
            end
        end
    endtask

    task automatic report();
        if (!reported) begin
            reported = 1;
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    task automatic note(input string message);
        $display("note %0.3f us %s: %s", $realtime / 1000.0, scenario, message);
    endtask

    // ---- monitors -------------------------------------------------------------------
    real last_ref_edge      = -1.0;
    int  ref_cycles         = 0;
    int  cycles_since_step  = 0;
    bit  locked_before      = 0;
    bit  enable_before      = 0;
    int  enable_rises       = 0;
    int  locked_rises       = 0;
    int  locked_falls       = 0;
    real locked_fall_time   = 0.0;
    real enable_fall_time   = 0.0;
    int  steps              = 0;
    int  crossings [4]      = '{0, 0, 0, 0};
    logic [4:0] code_history = 5'd0;

    always @(posedge clk_ref4) begin
        last_ref_edge = $realtime;
        ref_cycles++;
        cycles_since_step++;
        locked_before = locked;
        enable_before = enable;
    end

    always @(posedge locked) begin
        locked_rises++;
        cycles_since_step = 0;
    end

    always @(negedge locked) if (rst_n) begin
        locked_falls++;
        locked_fall_time = $realtime;
    end

    always @(negedge enable) if (rst_n) enable_fall_time = $realtime;

    // Every code change is one LSB on a clk_ref4 edge, with the loop open or in
    // lock, and in lock on the interval's ticks and toward the target.
    always @(code) if (rst_n && !$isunknown(code)) begin : code_monitor
        logic [4:0] previous, distance_before, distance_after;
        previous = code_history;
        check($realtime == last_ref_edge, "code changed off a clk_ref4 edge");
        check(code - previous == 5'd1 || previous - code == 5'd1,
              $sformatf("code stepped %0d to %0d", previous, code));
        check(locked_before || !enable_before,
              $sformatf("code stepped %0d to %0d while acquiring", previous, code));
        if (locked_before) begin
            distance_before = shorter(target_code - previous);
            distance_after  = shorter(target_code - code);
            check(cycles_since_step >= TRACK_CYCLES && cycles_since_step % TRACK_CYCLES == 0,
                  $sformatf("step %0d to %0d after %0d cycles", previous, code, cycles_since_step));
            check(distance_after + 1 == distance_before,
                  $sformatf("step %0d to %0d leads away from %0d", previous, code, target_code));
            steps++;
            if (previous == 0  && code == 31) crossings[0]++;
            if (previous == 15 && code == 16) crossings[1]++;
            if (previous == 16 && code == 15) crossings[2]++;
            if (previous == 31 && code == 0)  crossings[3]++;
        end
        cycles_since_step = 0;
        code_history      = code;
    end

    function automatic logic [4:0] shorter(input logic [4:0] difference);
        return difference > 5'd16 ? 5'd0 - difference : difference;
    endfunction

    // Acquisition (enable rising with watch low) must start at code 0 from the
    // centre preset, whatever happened to vctrl before.
    always @(posedge enable) if (rst_n) begin
        #0.001;
        enable_rises++;
        if (!watch) begin
            check(code == 5'd0, $sformatf("acquisition started at code %0d", code));
            check(abs_real(loop.vctrl - plant_level(CENTRE_PRESET)) < 0.01,
                  $sformatf("acquisition started from %0.3f V", loop.vctrl));
        end
    end

    always @(negedge clk_ref4) if (rst_n) begin
        if (enable && preset)  check(0, "enable and preset both high");
        if (locked && !enable) check(0, "locked with enable low");
        if (locked && !watch)  check(0, "locked with watch low");
        if (watch && !locked && enable) check(0, "watch high before the count matched");
        if (cal_fail && enable) check(0, "cal_fail with the loop closed");
    end

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real plant_level(input int level);
        return loop.plant_preset_v(level);
    endfunction

    // ---- scenario steps -------------------------------------------------------------
    task automatic power_up(input logic [4:0] first_target);
        rst_n       = 0;
        start       = 0;
        target_code = first_target;
        #(10 * CYCLE_NS);
        rst_n = 1;
        #(4 * CYCLE_NS);
        start = 1;
    endtask

    task automatic wait_locked(input real timeout_us, input string what);
        real deadline;
        deadline = $realtime + timeout_us * 1000.0;
        while (!locked && $realtime < deadline) #(100.0);
        check(locked, $sformatf("%s: no lock within %0.0f us", what, timeout_us));
    endtask

    task automatic wait_code(input logic [4:0] goal, input real timeout_us);
        real deadline;
        deadline = $realtime + timeout_us * 1000.0;
        while (code !== goal && $realtime < deadline) #(100.0);
        check(code === goal, $sformatf("code %0d, not %0d, after %0.0f us", code, goal, timeout_us));
    endtask

    // Icp x R x Kvco at the lock point against nominal. The bias holds Icp x R and
    // not Icp over corners, so Icp is taken relative to its nominal step. The pump
    // reference is a tap of the preset ladder, so Icp x R follows the supply as the
    // ladder does, and the ladder's span against its nominal 0.7 V carries that in.
    task automatic check_loop_gain();
        real kvco, supply, ratio, absolute;
        kvco     = loop.kvco_at(band, loop.vctrl);
        supply   = (plant_level(7) - plant_level(0)) / LADDER_SPAN_V;
        ratio    = loop.plant_icp_a(icp_scale) / loop.plant_icp_a(NOMINAL_SCALE) * supply * kvco / KVCO_NOMINAL;
        absolute = loop.plant_icp_a(icp_scale) * kvco / (ICP_NOMINAL_A * KVCO_NOMINAL);
        note($sformatf("band %0d, vctrl %0.3f V, Kvco %0.1f MHz/V, icp_scale %0d, loop gain %0.3f of nominal (Icp x Kvco %0.3f)",
                       band, loop.vctrl, kvco / 1.0e6, icp_scale, ratio, absolute));
        check(abs_real(ratio - 1.0) <= LOOP_GAIN_LIMIT,
              $sformatf("Icp x Kvco at %0.3f of nominal", ratio));
    endtask

    // one step every interval, so no more than one interval is lost at the start
    task automatic walk(input logic [4:0] goal);
        int  steps_before, cycles_before, expected;
        steps_before  = steps;
        cycles_before = ref_cycles;
        expected      = shorter(goal - code);
        target_code   = goal;
        wait_code(goal, (expected + 2) * TRACK_CYCLES * CYCLE_NS / 1000.0);
        check(steps - steps_before == expected,
              $sformatf("walk to %0d took %0d steps, not %0d", goal, steps - steps_before, expected));
        check(ref_cycles - cycles_before <= (expected + 1) * TRACK_CYCLES + 8,
              $sformatf("walk to %0d took %0d cycles", goal, ref_cycles - cycles_before));
        #(4 * TRACK_CYCLES * CYCLE_NS);
        check(code == goal, $sformatf("code left %0d", goal));
    endtask

    task automatic finish_checks(input int expected_pair_errors);
        check(loop.pair_error_events == expected_pair_errors,
              $sformatf("%0d pair errors, not %0d", loop.pair_error_events, expected_pair_errors));
        check(loop.runaway_events == 0, "monitor unmasked while the loop slipped");
        check(!loop.mirror, "loop left on the mirror pairing");
    endtask

    // ---- scenarios ------------------------------------------------------------------
    task automatic cold_start_walk();
        power_up(5'd21);
        wait_locked(LIMIT_US, "cold start");
        check(band == loop.nearest_band(), $sformatf("band %0d, nearest is %0d", band, loop.nearest_band()));
        check(!cal_fail, "cal_fail in a good plant");
        check_loop_gain();

        // 0 to 21 down through 31, 21 to 10 down through 16 to 15,
        // 10 to 24 up through 15 to 16, 24 to 2 up through 31 to 0
        walk(5'd21);
        walk(5'd10);
        walk(5'd24);
        walk(5'd2);
        check(crossings[0] == 1 && crossings[1] == 1 && crossings[2] == 1 && crossings[3] == 1,
              $sformatf("coarse crossings 0-31 %0d, 15-16 %0d, 16-15 %0d, 31-0 %0d",
                        crossings[0], crossings[1], crossings[2], crossings[3]));
        check(locked_falls == 0, $sformatf("locked fell %0d times during the walk", locked_falls));
        finish_checks(0);
    endtask

    // band search alone must find the miss, before calibration's long windows
    task automatic calibration_fails(input real scale);
        loop.frequency_scale = scale;
        power_up(5'd5);
        wait_cal_fail(60.0);
        #(50000.0);
        check(cal_fail, "cal_fail fell");
        check(preset, "loop not held at the preset");
        check(enable_rises == 0, $sformatf("enable rose %0d times", enable_rises));
        check(locked_rises == 0, "locked rose");
        finish_checks(0);
    endtask

    task automatic wait_cal_fail(input real timeout_us);
        real deadline;
        deadline = $realtime + timeout_us * 1000.0;
        while (!cal_fail && $realtime < deadline) #(100.0);
        check(cal_fail, $sformatf("no cal_fail within %0.0f us", timeout_us));
    endtask

    // 2.0 GHz at 30 % of a band step below the upper band of a pair, so successive
    // approximation alone ends one band short
    task automatic band_boundary();
        int  lower;
        real step_hz;
        lower   = loop.nearest_band() > 6 ? 6 : loop.nearest_band();
        step_hz = loop.oscillator_hz(lower + 1, 0.85) - loop.oscillator_hz(lower, 0.85);
        loop.frequency_offset_hz = loop.PLANT_TARGET_HZ + 0.3 * step_hz - loop.oscillator_hz(lower + 1, 0.85);
        check(loop.nearest_band() == lower + 1, "plant set-up: upper band not the nearest");
        power_up(5'd3);
        wait_locked(LIMIT_US, "band boundary");
        check(band == lower + 1, $sformatf("band %0d, nearest is %0d", band, lower + 1));
        check_loop_gain();
        walk(5'd3);
        finish_checks(0);
    endtask

    task automatic kvco_end(input real kvco_target);
        int  lock_band;
        lock_band       = loop.nearest_band();
        loop.kvco_scale = kvco_target / loop.kvco_at(lock_band, loop.lock_vctrl(lock_band));
        power_up(5'd7);
        wait_locked(LIMIT_US, "Kvco end");
        check_loop_gain();
        walk(5'd7);
        finish_checks(0);
    endtask

    task automatic reference_stop();
        real stopped_at, held_v;
        power_up(5'd21);
        wait_locked(LIMIT_US, "cold start");
        walk(5'd21);
        stopped_at = $realtime;
        loop.stop_reference(2000.0);
        #(1000.0);
        held_v = loop.vctrl;
        check(!locked && !enable, "locked or enable still high with the reference stopped");
        check(locked_fall_time - stopped_at < 12 * CYCLE_NS,
              $sformatf("locked fell %0.0f ns after the reference stopped", locked_fall_time - stopped_at));
        check(enable_fall_time - stopped_at < 12 * CYCLE_NS,
              $sformatf("enable fell %0.0f ns after the reference stopped", enable_fall_time - stopped_at));
        #(1200.0);
        check(enable_fall_time - stopped_at < 12 * CYCLE_NS, "enable rose while the reference was stopped");
        note($sformatf("locked fell %0.0f ns after the reference stopped, vctrl %0.3f V 1 us into the stop",
                       locked_fall_time - stopped_at, held_v));
        wait_locked(100.0, "after the reference returned");
        note($sformatf("relocked %0.1f us after the reference returned", ($realtime - stopped_at - 2000.0) / 1000.0));
        wait_code(5'd21, 40.0);
        check(locked, "no lock at code 21 after the reference returned");
        finish_checks(0);
    endtask

    task automatic missing_pulse(input logic [4:0] at_code);
        real missed_at;
        power_up(at_code);
        wait_locked(LIMIT_US, "cold start");
        walk(at_code);
        missed_at = $realtime;
        loop.miss_reference_pulse();
        #(1000.0);
        check(loop.pair_error_events == 1, "pair_error not raised");
        check(locked_falls == 1 && locked_fall_time - missed_at < 8 * CYCLE_NS,
              $sformatf("locked fell %0d times, %0.0f ns after the missing pulse",
                        locked_falls, locked_fall_time - missed_at));
        note($sformatf("locked fell %0.0f ns after the missing pulse", locked_fall_time - missed_at));
        wait_locked(100.0, "after the missing pulse");
        note($sformatf("relocked %0.1f us after the missing pulse", ($realtime - missed_at) / 1000.0));
        wait_code(at_code, 40.0);
        #(4 * TRACK_CYCLES * CYCLE_NS);
        check(locked && code == at_code, $sformatf("code %0d after relock, not %0d", code, at_code));
        finish_checks(1);
    endtask

    // ---- run ------------------------------------------------------------------------
    // +scenario=kvco +kvco_hz_per_v=F runs the Kvco case at any gain, outside sign-off
    real kvco_target;

    initial begin
        rst_n       = 0;
        start       = 0;
        target_code = '0;
        if (!$value$plusargs("scenario=%s", scenario)) begin
            $display("logic_tb: give +scenario=NAME");
            $fatal(1);
        end
        $display("scenario %s", scenario);
        if      (scenario == "cold_start_walk")   cold_start_walk();
        else if (scenario == "oscillator_low")    calibration_fails(0.97 * loop.PLANT_TARGET_HZ / loop.table_hz(loop.PLANT_BANDS - 1, 1.25));
        else if (scenario == "oscillator_high")   calibration_fails(1.03 * loop.PLANT_TARGET_HZ / loop.table_hz(0, 0.45));
        else if (scenario == "band_boundary")     band_boundary();
        else if (scenario == "kvco_low")          kvco_end(loop.PLANT_KVCO_LOW_HZ_PER_V);
        else if (scenario == "kvco_high")         kvco_end(loop.PLANT_KVCO_HIGH_HZ_PER_V);
        else if (scenario == "kvco" && $value$plusargs("kvco_hz_per_v=%f", kvco_target))
            kvco_end(kvco_target);
        else if (scenario == "reference_stop")    reference_stop();
        else if (scenario == "missing_pulse_5")   missing_pulse(5'd5);
        else if (scenario == "missing_pulse_21")  missing_pulse(5'd21);
        else begin
            $display("logic_tb: no scenario %s", scenario);
            $fatal(1);
        end
        $display("scenario %s done", scenario);
        report();
    end

    // a scenario that hangs ends here, counted as a failure and not as run
    initial begin
        #(2.0 * LIMIT_US * 1000.0);
        check(0, "scenario did not reach its end");
        report();
    end

endmodule
