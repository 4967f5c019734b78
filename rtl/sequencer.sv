// ------------------------------------------------------------------------------
// sequencer.sv           start-up, calibration, lock and loss of lock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pair_error,
    input  logic        ref_lost,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [15:0] count,
    input  logic [4:0]  code,
    output logic        count_start,
    output logic        count_clear,
    output logic [13:0] count_length,
    output logic [2:0]  band,
    output logic        preset,
    output logic [2:0]  preset_sel,
    output logic [2:0]  icp_scale,
    output logic        enable,
    output logic        watch,
    output logic        locked,
    output logic        cal_fail,
    output logic        ack,
    output logic [1:0]  step_mode
);

    // ---- windows and limits ------------------------------------------------------
    localparam int SETTLE_CYCLES     = 64;
    localparam int SEARCH_CYCLES     = 512;
    localparam int CAL_CYCLES        = 8192;
    localparam int LOCK_CYCLES       = 256;
    localparam int MATCH_ERROR       = 1;
    localparam int LOSS_ERROR        = 2;
    localparam int MATCH_WINDOWS     = 4;

    // At the nominal 120 MHz/V a 512-cycle count moves 3.072 for each 0.1 V of
    // vctrl, so a count more than 12 from 512 leaves the lock voltage outside
    // the window of 0.45 to 1.25 V.
    localparam int SEARCH_STEP_MILLI = 3072;
    localparam int SEARCH_MISS       = 12;

    // At 1.2 mA and 120 MHz/V the 0.2 V preset step moves an 8192-cycle count by
    // 98.304, and Icp is (7 + k) / 10 of 1.2 mA, so (7 + k) x delta meets 983.04.
    localparam int ICP_TARGET_MILLI  = 983_040;
    localparam int CAL_MIN_DELTA     = 16;
    localparam int CAL_MAX_DELTA     = 511;

    // ---- preset ladder, level k at 0.55 + 0.1 k V ------------------------------
    localparam logic [2:0] PRESET_CENTRE     = 3'd3;
    localparam int         WINDOW_LOW_STEPS  = 1;
    localparam int         WINDOW_HIGH_STEPS = 7;

    localparam logic [1:0] STEP_HOLD  = 2'd0;
    localparam logic [1:0] STEP_TRACK = 2'd1;
    localparam logic [1:0] STEP_HOME  = 2'd2;

    typedef enum logic [4:0] {
        IDLE,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        NEIGHBOUR_SETTLE,
        NEIGHBOUR_COUNT,
        SEARCH_DECIDE,
        CAL_LOW_SETTLE,
        CAL_LOW_COUNT,
        CAL_HIGH_SETTLE,
        CAL_HIGH_COUNT,
        CAL_CHECK,
        CAL_SELECT,
        ACQ_PRESET,
        ACQ,
        REARM,
        LOCKED,
        LOST,
        FAIL
    } state_t;

    state_t      state, state_next;
    logic [6:0]  timer, timer_next;
    logic [1:0]  trial_bit, trial_bit_next;
    logic [15:0] low_count, low_count_next;
    logic [15:0] high_count, high_count_next;
    logic        low_valid, low_valid_next;
    logic        high_valid, high_valid_next;
    logic [2:0]  lower_band, lower_band_next;
    logic [2:0]  cal_level, cal_level_next;
    logic [15:0] cal_low, cal_low_next;
    logic [15:0] cal_high, cal_high_next;
    logic [2:0]  select_index, select_index_next;
    logic [2:0]  best_index, best_index_next;
    logic [19:0] best_error, best_error_next;
    logic [2:0]  match_run, match_run_next;
    logic        calibrated, calibrated_next;
    logic [2:0]  band_next;
    logic [2:0]  icp_scale_next;

    // ---- helpers -----------------------------------------------------------------
    function automatic logic closed(input state_t value);
        return value == ACQ || value == REARM || value == LOCKED;
    endfunction

    function automatic logic [16:0] magnitude(input logic signed [17:0] value);
        return value < 0 ? 17'(-value) : 17'(value);
    endfunction

    // lower preset of the calibration pair whose middle is nearest the lock
    // voltage that the search count predicts, one level for each edge passed
    function automatic logic [2:0] pair_for(input logic signed [17:0] error);
        logic [2:0] level;
        level = 3'd0;
        for (int edge_index = 0; edge_index < 5; edge_index++)
            if (error > search_edge(edge_index))
                level = level + 1'b1;
        return level;
    endfunction

    // The count error passes edge e when error x 1000 exceeds
    // (e - 1) x 3072 - 1536, which for a whole count is error > floor of that
    // over 1000. The edges are constants, so no multiplier is built.
    function automatic int search_edge(input int edge_index);
        int threshold;
        threshold = (edge_index - 1) * SEARCH_STEP_MILLI - SEARCH_STEP_MILLI / 2;
        return threshold >= 0 ? threshold / 1000 : -((999 - threshold) / 1000);
    endfunction

    // ---- count errors ------------------------------------------------------------
    logic signed [17:0] search_error;
    logic signed [17:0] lock_error;
    logic signed [17:0] low_error;
    logic signed [17:0] high_error;
    logic signed [17:0] chosen_error;
    logic [16:0]        lock_distance;
    logic               choose_low;
    logic               search_kept;
    logic [2:0]         trial_mask;

    assign search_error  = 18'(SEARCH_CYCLES) - $signed({2'b00, count});
    assign lock_error    = $signed({2'b00, count}) - 18'(LOCK_CYCLES);
    assign low_error     = 18'(SEARCH_CYCLES) - $signed({2'b00, low_count});
    assign high_error    = 18'(SEARCH_CYCLES) - $signed({2'b00, high_count});
    assign search_kept   = search_error >= 0;
    assign trial_mask    = 3'b001 << trial_bit;
    assign lock_distance = magnitude(lock_error);

    // nearest of band b and band b + 1
    assign choose_low   = low_valid && (!high_valid || magnitude(low_error) <= magnitude(high_error));
    assign chosen_error = choose_low ? low_error : high_error;

    // ---- calibration arithmetic ----------------------------------------------
    logic signed [17:0] cal_delta;
    logic signed [17:0] cal_offset;
    logic [3:0]         steps_above_low;
    logic [12:0]        window_rise;
    logic signed [18:0] window_position;
    logic signed [18:0] window_span;
    logic               window_ok;
    logic               delta_ok;
    logic [19:0]        select_product, select_product_next;
    logic [19:0]        select_step, select_step_next;
    logic [19:0]        select_error;

    assign cal_delta  = $signed({2'b00, cal_high}) - $signed({2'b00, cal_low});
    assign cal_offset = 18'(CAL_CYCLES) - $signed({2'b00, cal_low});
    assign delta_ok   = cal_delta >= 18'(CAL_MIN_DELTA) && cal_delta <= 18'(CAL_MAX_DELTA);

    // Lock voltage v_k + 0.2 x offset / delta against the window's ends, as
    // 2 x offset + delta x (k + 1) between 0 and 8 x delta. Only the low 9 bits
    // of delta are used, which is exact whenever delta_ok holds.
    assign steps_above_low = {1'b0, cal_level} + 4'(WINDOW_LOW_STEPS);
    assign window_rise     = cal_delta[8:0] * steps_above_low;
    assign window_position = $signed({cal_offset, 1'b0}) + $signed({6'b0, window_rise});
    assign window_span     = $signed(19'(cal_delta[8:0]) * 19'(WINDOW_LOW_STEPS + WINDOW_HIGH_STEPS));
    assign window_ok       = window_position >= 0 && window_position <= window_span;

    // (7 + k) x delta x 125 against the target over 8, accumulated one index a cycle
    assign select_error   = select_product >= 20'(ICP_TARGET_MILLI / 8)
                          ? select_product - 20'(ICP_TARGET_MILLI / 8)
                          : 20'(ICP_TARGET_MILLI / 8) - select_product;

    // ---- count window requests -----------------------------------------------
    logic settling;
    logic settle_start;
    logic windowed;

    assign settling = state == SEARCH_SETTLE || state == NEIGHBOUR_SETTLE
                   || state == CAL_LOW_SETTLE || state == CAL_HIGH_SETTLE;
    assign windowed = state == ACQ || state == LOCKED;

    // A window never starts on the cycle that leaves its state, so a window
    // cannot run on into the next state.
    assign settle_start = settling && timer == 7'(SETTLE_CYCLES - 1);
    assign count_start  = settle_start
                       || (windowed && !count_busy && !count_done && state_next == state);
    assign count_clear  = state_next != state;

    always_comb
        case (state)
            SEARCH_SETTLE, NEIGHBOUR_SETTLE: count_length = 14'(SEARCH_CYCLES);
            CAL_LOW_SETTLE, CAL_HIGH_SETTLE: count_length = 14'(CAL_CYCLES);
            default:                         count_length = 14'(LOCK_CYCLES);
        endcase

    // ---- next state ----------------------------------------------------------------
    always_comb begin
        state_next        = state;
        timer_next        = (timer == '1) ? timer : timer + 1'b1;
        trial_bit_next    = trial_bit;
        low_count_next    = low_count;
        high_count_next   = high_count;
        low_valid_next    = low_valid;
        high_valid_next   = high_valid;
        lower_band_next   = lower_band;
        cal_level_next    = cal_level;
        cal_low_next      = cal_low;
        cal_high_next     = cal_high;
        select_index_next = select_index;
        select_product_next = select_product;
        select_step_next    = select_step;
        best_index_next   = best_index;
        best_error_next   = best_error;
        match_run_next    = match_run;
        calibrated_next   = calibrated;
        band_next         = band;
        icp_scale_next    = icp_scale;

        case (state)
            IDLE:
                if (start) begin
                    state_next      = SEARCH_SETTLE;
                    band_next       = 3'b100;
                    trial_bit_next  = 2'd2;
                    low_valid_next  = 1'b0;
                    high_valid_next = 1'b0;
                    calibrated_next = 1'b0;
                    icp_scale_next  = 3'd3;
                end

            // ---- band search, one bit a window ----------------------------------
            SEARCH_SETTLE:
                if (settle_start) state_next = SEARCH_COUNT;

            SEARCH_COUNT:
                if (count_done) begin
                    if (search_kept) begin
                        low_count_next = count;
                        low_valid_next = 1'b1;
                    end else begin
                        high_count_next = count;
                        high_valid_next = 1'b1;
                        band_next       = band & ~trial_mask;
                    end
                    if (trial_bit != 0) begin
                        trial_bit_next = trial_bit - 1'b1;
                        band_next      = (search_kept ? band : band & ~trial_mask) | (trial_mask >> 1);
                        state_next     = SEARCH_SETTLE;
                    end else begin
                        // The last kept trial is band b and the last cleared one is
                        // b + 1, so only b = 0 with every trial cleared needs a window.
                        lower_band_next = search_kept ? band : band & ~trial_mask;
                        if (search_kept || low_valid) state_next = SEARCH_DECIDE;
                        else                          state_next = NEIGHBOUR_SETTLE;
                    end
                end

            NEIGHBOUR_SETTLE:
                if (settle_start) state_next = NEIGHBOUR_COUNT;

            NEIGHBOUR_COUNT:
                if (count_done) begin
                    low_count_next = count;
                    low_valid_next = 1'b1;
                    state_next     = SEARCH_DECIDE;
                end

            // ---- nearest band, then the calibration pair ----------------------
            SEARCH_DECIDE: begin
                band_next      = choose_low ? lower_band : lower_band + 1'b1;
                cal_level_next = pair_for(chosen_error);
                if (magnitude(chosen_error) > SEARCH_MISS) state_next = FAIL;
                else                                       state_next = CAL_LOW_SETTLE;
            end

            // ---- loop-gain calibration ------------------------------------------------
            CAL_LOW_SETTLE:
                if (settle_start) state_next = CAL_LOW_COUNT;

            CAL_LOW_COUNT:
                if (count_done) begin
                    cal_low_next = count;
                    state_next   = CAL_HIGH_SETTLE;
                end

            CAL_HIGH_SETTLE:
                if (settle_start) state_next = CAL_HIGH_COUNT;

            CAL_HIGH_COUNT:
                if (count_done) begin
                    cal_high_next = count;
                    state_next    = CAL_CHECK;
                end

            CAL_CHECK: begin
                select_index_next = 3'd0;
                best_error_next   = '1;
                select_product_next = 20'(cal_delta[8:0]) * 20'd875;
                select_step_next    = 20'(cal_delta[8:0]) * 20'd125;
                if (delta_ok && window_ok)
                    state_next = CAL_SELECT;
                else
                    state_next = FAIL;
            end

            CAL_SELECT: begin
                if (select_error < best_error) begin
                    best_error_next = select_error;
                    best_index_next = select_index;
                end
                select_index_next = select_index + 1'b1;
                select_product_next = select_product + select_step;
                if (select_index == 3'd7) begin
                    icp_scale_next  = (select_error < best_error) ? select_index : best_index;
                    calibrated_next = 1'b1;
                    state_next      = ACQ_PRESET;
                end
            end

            // ---- acquisition at code 0 from the centre preset --------------------
            ACQ_PRESET:
                if (timer >= 7'(SETTLE_CYCLES - 1) && code == 5'd0) begin
                    state_next     = ACQ;
                    match_run_next = '0;
                end

            ACQ:
                if (count_done) begin
                    if (lock_distance <= MATCH_ERROR) begin
                        match_run_next = match_run + 1'b1;
                        if (match_run == 3'(MATCH_WINDOWS - 1)) state_next = REARM;
                    end else begin
                        match_run_next = '0;
                    end
                end

            REARM:
                state_next = LOCKED;

            LOCKED:
                if (pair_error || (count_done && lock_distance > LOSS_ERROR))
                    state_next = ACQ_PRESET;

            LOST:
                if (!ref_lost) begin
                    if (calibrated) begin
                        state_next = ACQ_PRESET;
                    end else begin
                        state_next      = SEARCH_SETTLE;
                        band_next       = 3'b100;
                        trial_bit_next  = 2'd2;
                        low_valid_next  = 1'b0;
                        high_valid_next = 1'b0;
                    end
                end

            FAIL: ;

            default:
                state_next = IDLE;
        endcase

        // the loop opens at once when start falls or the reference is lost
        if (!start)
            state_next = IDLE;
        else if (ref_lost && closed(state))
            state_next = LOST;

        if (state_next != state)
            timer_next = '0;
    end

    // ---- registers -----------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            trial_bit    <= 2'd2;
            low_count    <= '0;
            high_count   <= '0;
            low_valid    <= 1'b0;
            high_valid   <= 1'b0;
            lower_band   <= '0;
            cal_level    <= 3'd2;
            cal_low      <= '0;
            cal_high     <= '0;
            select_index <= '0;
            select_product <= '0;
            select_step    <= '0;
            best_index   <= 3'd4;
            best_error   <= '1;
            match_run    <= '0;
            calibrated   <= 1'b0;
            band         <= 3'b100;
            icp_scale    <= 3'd3;
        end else begin
            state        <= state_next;
            timer        <= timer_next;
            trial_bit    <= trial_bit_next;
            low_count    <= low_count_next;
            high_count   <= high_count_next;
            low_valid    <= low_valid_next;
            high_valid   <= high_valid_next;
            lower_band   <= lower_band_next;
            cal_level    <= cal_level_next;
            cal_low      <= cal_low_next;
            cal_high     <= cal_high_next;
            select_index <= select_index_next;
            select_product <= select_product_next;
            select_step    <= select_step_next;
            best_index   <= best_index_next;
            best_error   <= best_error_next;
            match_run    <= match_run_next;
            calibrated   <= calibrated_next;
            band         <= band_next;
            icp_scale    <= icp_scale_next;
        end

    // ---- outputs, registered from the next state ---------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            preset     <= 1'b1;
            preset_sel <= PRESET_CENTRE;
            enable     <= 1'b0;
            watch      <= 1'b0;
            locked     <= 1'b0;
            cal_fail   <= 1'b0;
            ack        <= 1'b0;
            step_mode  <= STEP_HOME;
        end else begin
            preset   <= !closed(state_next);
            enable   <= state_next == ACQ || state_next == LOCKED;
            watch    <= state_next == LOCKED;
            locked   <= state_next == LOCKED;
            cal_fail <= state_next == FAIL;
            ack      <= ref_lost && !closed(state_next);

            case (state_next)
                CAL_LOW_SETTLE, CAL_LOW_COUNT:   preset_sel <= cal_level_next;
                CAL_HIGH_SETTLE, CAL_HIGH_COUNT: preset_sel <= cal_level_next + 3'd2;
                default:                         preset_sel <= PRESET_CENTRE;
            endcase

            case (state_next)
                LOCKED:     step_mode <= STEP_TRACK;
                ACQ, REARM: step_mode <= STEP_HOLD;
                default:    step_mode <= STEP_HOME;
            endcase
        end

endmodule
