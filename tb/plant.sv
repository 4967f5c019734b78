// ------------------------------------------------------------------------------
// plant.sv               loop behaviour around the logic, for its bench
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module plant (
    input  logic [2:0] band,
    input  logic       preset,
    input  logic [2:0] preset_sel,
    input  logic [2:0] icp_scale,
    input  logic       enable,
    input  logic       watch,
    input  logic [4:0] code,
    output logic       clk_ref4,
    output logic       clk_fb4,
    output logic       pair_error
);

    `include "plant_params.svh"

    // ---- loop behaviour -------------------------------------------------------------
    localparam real PRESET_TAU_NS  = 30.0;
    localparam real LOOP_TAU_NS    = 300.0;
    localparam real LEAK_TAU_NS    = 20000.0;
    localparam real C1_F           = 200.0e-12;
    localparam real VCTRL_MAX_V    = 1.8;
    localparam real CENTRE_V       = 0.85;
    localparam real MONITOR_NS     = 8.0;
    localparam real DEAD_STEP_NS   = 8.0;
    localparam int  LOGIC_DIVIDE   = 4;
    localparam real REF4_HALF_NS   = 0.5e9 * LOGIC_DIVIDE / PLANT_REFERENCE_HZ;
    localparam real REFERENCE_NS   = 1.0e9 / PLANT_REFERENCE_HZ;

    // A loop whose monitor is unmasked while it still slips cycles re-arms into
    // a DN-heavy pairing and runs to the bottom rail.
    localparam real SLIP_HZ        = 2.0e6;

    // ---- scenario settings ---------------------------------------------------------
    real frequency_scale     = 1.0;
    real frequency_offset_hz = 0.0;
    real kvco_scale          = 1.0;

    // ---- state ------------------------------------------------------------------------
    real vctrl               = 0.0;
    bit  reference_stopped   = 0;
    real reference_stop_ns   = 0.0;
    real reference_delay_ns  = 0.0;
    bit  mirror              = 0;
    bit  runaway             = 0;
    int  pair_error_events   = 0;
    int  runaway_events      = 0;
    int  missing_pulses      = 0;

    real table_khz [PLANT_BANDS * PLANT_POINTS];
    real table_low_v;
    real table_step_v;

    int  cached_band         = -1;
    real cached_settings     = 0.0;
    real cached_lock_v       = 0.0;

    // ---- oscillator -------------------------------------------------------------------
    // the include's table, copied once so that each edge costs one lookup
    initial begin
        for (int band_index = 0; band_index < PLANT_BANDS; band_index++)
            for (int point = 0; point < PLANT_POINTS; point++)
                table_khz[band_index * PLANT_POINTS + point] = plant_frequency_khz(band_index, point);
        table_low_v  = plant_vctrl_v(0);
        table_step_v = (plant_vctrl_v(PLANT_POINTS - 1) - table_low_v) / (PLANT_POINTS - 1);
    end

    // linear between points and flat beyond the table, as plant_oscillator_hz
    function automatic real table_hz(input int band_index, input real control_v);
        real position, fraction;
        int  index;
        position = (control_v - table_low_v) / table_step_v;
        if (position < 0.0)              position = 0.0;
        if (position > PLANT_POINTS - 1) position = PLANT_POINTS - 1;
        index = $rtoi(position);
        if (index > PLANT_POINTS - 2) index = PLANT_POINTS - 2;
        fraction = position - index;
        index    = index + band_index * PLANT_POINTS;
        return 1.0e3 * ((1.0 - fraction) * table_khz[index] + fraction * table_khz[index + 1]);
    endfunction

    // The table's frequency is scaled about its value at the centre preset, so a
    // scenario can move Kvco without moving the band.
    function automatic real oscillator_hz(input int band_index, input real control_v);
        real centre_hz;
        centre_hz = table_hz(band_index, CENTRE_V);
        return frequency_scale * (centre_hz + kvco_scale * (table_hz(band_index, control_v) - centre_hz))
             + frequency_offset_hz;
    endfunction

    function automatic real kvco_at(input int band_index, input real control_v);
        return (oscillator_hz(band_index, control_v + 0.01) - oscillator_hz(band_index, control_v - 0.01)) / 0.02;
    endfunction

    // bisection on the monotone curve, the rail where the target is out of reach
    function automatic real lock_vctrl(input int band_index);
        real low_v, high_v, middle_v;
        low_v  = 0.0;
        high_v = VCTRL_MAX_V;
        if (oscillator_hz(band_index, low_v) >= PLANT_TARGET_HZ)  return low_v;
        if (oscillator_hz(band_index, high_v) <= PLANT_TARGET_HZ) return high_v;
        repeat (40) begin
            middle_v = 0.5 * (low_v + high_v);
            if (oscillator_hz(band_index, middle_v) < PLANT_TARGET_HZ) low_v  = middle_v;
            else                                                      high_v = middle_v;
        end
        return 0.5 * (low_v + high_v);
    endfunction

    function automatic bit lock_possible(input int band_index);
        return oscillator_hz(band_index, plant_vctrl_v(0)) <= PLANT_TARGET_HZ
            && oscillator_hz(band_index, plant_vctrl_v(PLANT_POINTS - 1)) >= PLANT_TARGET_HZ;
    endfunction

    function automatic int nearest_band();
        int  best;
        real best_error, error_hz;
        best       = 0;
        best_error = 1.0e30;
        for (int band_index = 0; band_index < PLANT_BANDS; band_index++) begin
            error_hz = oscillator_hz(band_index, CENTRE_V) - PLANT_TARGET_HZ;
            if (error_hz < 0.0) error_hz = -error_hz;
            if (error_hz < best_error) begin
                best       = band_index;
                best_error = error_hz;
            end
        end
        return best;
    endfunction

    // ---- vctrl over one step of dt ------------------------------------------------
    task automatic advance(input real step_ns);
        real goal_v, settings;
        if (preset) begin
            goal_v = plant_preset_v(preset_sel);
            vctrl  = goal_v + (vctrl - goal_v) * $exp(-step_ns / PRESET_TAU_NS);
        end else if (enable && reference_stopped) begin
            // both detectors hold DN without a reference
            vctrl = vctrl - plant_icp_a(icp_scale) / C1_F * step_ns * 1.0e-9;
            if (vctrl < 0.0) vctrl = 0.0;
        end else if (enable && runaway) begin
            vctrl = vctrl * $exp(-step_ns / LOOP_TAU_NS);
        end else if (enable) begin
            settings = frequency_scale * 1.0e3 + kvco_scale + frequency_offset_hz * 1.0e-9;
            if (band != cached_band || settings != cached_settings) begin
                cached_band     = band;
                cached_settings = settings;
                cached_lock_v   = lock_vctrl(band);
            end
            goal_v = cached_lock_v;
            if (watch && !runaway && abs_hz(oscillator_hz(band, vctrl) - PLANT_TARGET_HZ) > SLIP_HZ) begin
                runaway = 1;
                runaway_events++;
                raise_pair_error();
            end
            vctrl = goal_v + (vctrl - goal_v) * $exp(-step_ns / LOOP_TAU_NS);
        end else begin
            vctrl = vctrl * $exp(-step_ns / LEAK_TAU_NS);
        end
    endtask

    function automatic real abs_hz(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ---- pairing monitor ------------------------------------------------------------
    task automatic raise_pair_error();
        fork
            begin
                #(MONITOR_NS);
                if (enable && watch && !pair_error) begin
                    pair_error = 1;
                    pair_error_events++;
                end
            end
        join_none
    endtask

    // the controller re-arms both detectors and clears its latch when enable falls
    always @(negedge enable) begin
        pair_error = 0;
        mirror     = 0;
        runaway    = 0;
    end

    // ---- scenario actions -------------------------------------------------------
    task automatic stop_reference(input real duration_ns);
        reference_stop_ns = duration_ns;
    endtask

    // One lost reference edge delays clk_ref4 by a reference period and flips
    // PFD Q to the mirror edge, which the monitor flags when watch is high.
    task automatic miss_reference_pulse();
        reference_delay_ns = REFERENCE_NS;
        missing_pulses++;
        if (enable) begin
            mirror = 1;
            raise_pair_error();
        end
    endtask

    // ---- clocks ------------------------------------------------------------------------
    initial begin
        clk_ref4   = 0;
        pair_error = 0;
        forever begin
            #(REF4_HALF_NS);
            if (reference_stop_ns > 0.0) begin
                reference_stopped = 1;
                #(reference_stop_ns);
                reference_stop_ns = 0.0;
                reference_stopped = 0;
            end
            if (reference_delay_ns > 0.0) begin
                #(reference_delay_ns);
                reference_delay_ns = 0.0;
            end
            clk_ref4 = ~clk_ref4;
        end
    end

    initial begin
        real feedback_hz, half_ns;
        clk_fb4 = 0;
        forever begin
            feedback_hz = oscillator_hz(band, vctrl) / (PLANT_DIVIDE * LOGIC_DIVIDE);
            if (feedback_hz < 1.0e6) begin
                #(DEAD_STEP_NS);
                advance(DEAD_STEP_NS);
            end else begin
                half_ns = 0.5e9 / feedback_hz;
                #(half_ns);
                clk_fb4 = ~clk_fb4;
                advance(half_ns);
            end
        end
    end

endmodule
