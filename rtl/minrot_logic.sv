// ------------------------------------------------------------------------------
// minrot_logic.sv        minrot control logic on clk_ref4
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module minrot_logic (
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

    logic        rst_ref_n;
    logic        rst_fb_n;
    logic        start_sync;
    logic        pair_error_sync;
    logic [4:0]  target_sync;
    logic        ref_lost;
    logic        ref_lost_sync;
    logic [1:0]  ref_phase;
    logic [15:0] fb_gray;
    logic        count_start;
    logic        count_clear;
    logic [13:0] count_length;
    logic        count_busy;
    logic        count_done;
    logic [15:0] count;
    logic        enable_ref;
    logic        locked_ref;
    logic        ack;
    logic [1:0]  step_mode;

    // ---- resets --------------------------------------------------------------------
    reset_sync ref_reset (.clk(clk_ref4), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync fb_reset  (.clk(clk_fb4),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // ---- inputs into clk_ref4 ------------------------------------------------------
    sync_bits #(.WIDTH(8)) input_synchroniser (
        .clk   (clk_ref4),
        .rst_n (rst_ref_n),
        .d     ({start, pair_error, target_code, ref_lost}),
        .q     ({start_sync, pair_error_sync, target_sync, ref_lost_sync})
    );

    // ---- clk_fb4 side: feedback count and reference watchdog -------------------
    gray_counter #(.WIDTH(16)) fb_counter (
        .clk   (clk_fb4),
        .rst_n (rst_fb_n),
        .gray  (fb_gray)
    );

    always_ff @(posedge clk_ref4 or negedge rst_ref_n)
        if (!rst_ref_n) ref_phase <= 2'b00;
        else            ref_phase <= {ref_phase[0], ~ref_phase[1]};

    ref_watchdog #(.LIMIT(4)) watchdog (
        .clk       (clk_fb4),
        .rst_n     (rst_fb_n),
        .ref_phase (ref_phase),
        .armed     (enable_ref),
        .ack       (ack),
        .ref_lost  (ref_lost)
    );

    // ---- clk_ref4 side -----------------------------------------------------------------
    frequency_counter #(.WIDTH(16), .LENGTH_WIDTH(14)) counter (
        .clk     (clk_ref4),
        .rst_n   (rst_ref_n),
        .gray_fb (fb_gray),
        .start   (count_start),
        .clear   (count_clear),
        .length  (count_length),
        .busy    (count_busy),
        .done    (count_done),
        .count   (count)
    );

    sequencer control (
        .clk          (clk_ref4),
        .rst_n        (rst_ref_n),
        .start        (start_sync),
        .pair_error   (pair_error_sync),
        .ref_lost     (ref_lost_sync),
        .count_busy   (count_busy),
        .count_done   (count_done),
        .count        (count),
        .code         (code),
        .count_start  (count_start),
        .count_clear  (count_clear),
        .count_length (count_length),
        .band         (band),
        .preset       (preset),
        .preset_sel   (preset_sel),
        .icp_scale    (icp_scale),
        .enable       (enable_ref),
        .watch        (watch),
        .locked       (locked_ref),
        .cal_fail     (cal_fail),
        .ack          (ack),
        .step_mode    (step_mode)
    );

    code_stepper #(.TRACK_INTERVAL(64), .HOME_INTERVAL(4)) stepper (
        .clk    (clk_ref4),
        .rst_n  (rst_ref_n),
        .mode   (step_mode),
        .target (target_sync),
        .code   (code)
    );

    // The watchdog runs on clk_fb4 because clk_ref4 may be the clock that stopped.
    // Both terms are flops, so the gates cannot glitch on one edge.
    assign enable = enable_ref && !ref_lost;
    assign locked = locked_ref && !ref_lost;

endmodule
