// jiafrac control logic

`timescale 1ns/1ps

module jiafrac_ctrl #(
    parameter logic        RUN_RESET = 1'b1,
    parameter logic        MANUAL_RESET = 1'b0,
    parameter logic        DITHER_RESET = 1'b0,
    parameter logic [4:0]  N_INT_RESET = 5'd13,
    parameter logic [19:0] N_FRAC_RESET = 20'd209715,
    parameter logic [19:0] SEED_RESET = 20'd0,
    parameter logic [3:0]  STARTUP_CODE_RESET = 4'd15,
    parameter logic [3:0]  CLASSC_CODE_RESET = 4'd6,
    parameter logic [3:0]  FLOOR_CODE_RESET = 4'd0,
    parameter logic [3:0]  MARGIN_RESET = 4'd3,
    parameter logic [2:0]  BAND_RESET = 3'd7,
    parameter logic [1:0]  PUMP_SCALE_RESET = 2'd1,
    parameter int          LOCK_CYCLES = 512,
    parameter int          LOSS_WINDOW = 16,
    parameter int          LOSS_ERRORS = 4,
    parameter int          SEARCH_HALF_STEP = 24,
    parameter int          SEARCH_ACCEPT = 71,
    parameter int          DWELL_CYCLES = 28,
    parameter int          DESCENT_CYCLES = 4,
    parameter int          BOOST_CYCLES = 32
) (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,

    input  logic        amp_ok,
    input  logic        early,
    input  logic        late,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [2:0]  band,
    output logic [3:0]  ladder,
    output logic        vgate_bypass,
    output logic        boost_en,
    output logic        preset,
    output logic        pump_enable,
    output logic [1:0]  pump_scale,
    output logic [4:0]  p,
    output logic        lock,
    output logic [3:0]  state
);

    // Search ratio of the divider with the modulator off
    localparam logic [4:0] SEARCH_RATIO = 5'd8;

    logic        ref_rst_n, fb_rst_n;
    logic        amp_ok_sync, early_sync, late_sync;
    logic        run, manual, dither, restart;
    logic [4:0]  n_int;
    logic [19:0] n_frac, seed;
    logic [3:0]  startup_code, classc_code, floor_code, margin;
    logic [3:0]  failing_code, calibrated_code, lowest_code, raises;
    logic        failing_seen, ceiling;
    logic [2:0]  band_setting, search_band;
    logic        loop_closed;
    logic        search_run, search_done, search_fail;
    logic        count_start, count_busy, count_done;
    logic [11:0] count, last_count;
    logic [13:0] target;
    logic [46:0] mash_word, fb_word;
    logic        fb_enable, fb_enable_last;
    logic        word_delivered, enable_sync, landed;

    // Synchronize resets and inputs
    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .rst_n_sync(fb_rst_n));

    bit_sync amp_ok_stage (.clk(ref_clk), .rst_n(ref_rst_n), .d(amp_ok), .q(amp_ok_sync));
    bit_sync early_stage (.clk(ref_clk), .rst_n(ref_rst_n), .d(early), .q(early_sync));
    bit_sync late_stage (.clk(ref_clk), .rst_n(ref_rst_n), .d(late), .q(late_sync));

    registers #(
        .RUN_RESET          (RUN_RESET),
        .MANUAL_RESET       (MANUAL_RESET),
        .DITHER_RESET       (DITHER_RESET),
        .N_INT_RESET        (N_INT_RESET),
        .N_FRAC_RESET       (N_FRAC_RESET),
        .SEED_RESET         (SEED_RESET),
        .STARTUP_CODE_RESET (STARTUP_CODE_RESET),
        .CLASSC_CODE_RESET  (CLASSC_CODE_RESET),
        .FLOOR_CODE_RESET   (FLOOR_CODE_RESET),
        .MARGIN_RESET       (MARGIN_RESET),
        .BAND_RESET         (BAND_RESET),
        .PUMP_SCALE_RESET   (PUMP_SCALE_RESET)
    ) register_block (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .run             (run),
        .manual          (manual),
        .dither          (dither),
        .restart         (restart),
        .n_int           (n_int),
        .n_frac          (n_frac),
        .seed            (seed),
        .startup_code    (startup_code),
        .classc_code     (classc_code),
        .floor_code      (floor_code),
        .margin          (margin),
        .band_setting    (band_setting),
        .pump_scale      (pump_scale),
        .state           (state),
        .lock            (lock),
        .amp_ok          (amp_ok_sync),
        .band            (band),
        .ladder          (ladder),
        .vgate_bypass    (vgate_bypass),
        .failing_code    (failing_code),
        .failing_seen    (failing_seen),
        .calibrated_code (calibrated_code),
        .lowest_code     (lowest_code),
        .raises          (raises),
        .ceiling         (ceiling),
        .last_count      (last_count)
    );

    startup_sequencer #(
        .DWELL_CYCLES   (DWELL_CYCLES),
        .DESCENT_CYCLES (DESCENT_CYCLES),
        .BOOST_CYCLES   (BOOST_CYCLES)
    ) sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .run             (run),
        .manual          (manual),
        .restart         (restart),
        .amp_ok          (amp_ok_sync),
        .band_setting    (band_setting),
        .startup_code    (startup_code),
        .floor_code      (floor_code),
        .margin          (margin),
        .classc_code     (classc_code),
        .lock            (lock),
        .search_run      (search_run),
        .search_done     (search_done),
        .search_fail     (search_fail),
        .search_band     (search_band),
        .band            (band),
        .ladder          (ladder),
        .vgate_bypass    (vgate_bypass),
        .boost_en        (boost_en),
        .failing_code    (failing_code),
        .failing_seen    (failing_seen),
        .calibrated_code (calibrated_code),
        .lowest_code     (lowest_code),
        .raises          (raises),
        .ceiling         (ceiling),
        .loop_closed     (loop_closed),
        .state           (state)
    );

    // Target count 24 N in sixteenths: 384 int + 384 frac / 2^20
    assign target = 14'(n_int) * 14'd384 + 14'((22'(n_frac) * 22'd3) >> 13);

    band_search #(
        .HALF_STEP (SEARCH_HALF_STEP),
        .ACCEPT    (SEARCH_ACCEPT)
    ) search (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .run         (search_run),
        .target      (target),
        .count_start (count_start),
        .count_busy  (count_busy),
        .count_done  (count_done),
        .count       (count),
        .band        (search_band),
        .done        (search_done),
        .fail        (search_fail)
    );

    freq_counter counter (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .fb_clk    (fb_clk),
        .fb_rst_n  (fb_rst_n),
        .start     (count_start),
        .busy      (count_busy),
        .done      (count_done),
        .count     (count)
    );

    // Keep the last count for the status registers
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            last_count <= '0;
        else if (count_done)
            last_count <= count;

    lock_detector #(
        .LOCK_CYCLES (LOCK_CYCLES),
        .LOSS_WINDOW (LOSS_WINDOW),
        .LOSS_ERRORS (LOSS_ERRORS)
    ) detector (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .enable (pump_enable),
        .error  (early_sync || late_sync),
        .lock   (lock)
    );

    // Pass the modulator settings to the feedback clock
    assign mash_word = {loop_closed, dither, loop_closed ? n_int : SEARCH_RATIO, n_frac, seed};

    word_handshake #(
        .WIDTH      (47),
        .RESET_WORD ({2'b00, SEARCH_RATIO, 40'd0})
    ) mash_crossing (
        .src_clk       (ref_clk),
        .src_rst_n     (ref_rst_n),
        .src_word      (mash_word),
        .src_delivered (word_delivered),
        .dst_clk       (fb_clk),
        .dst_rst_n     (fb_rst_n),
        .dst_word      (fb_word)
    );

    // Enable a cycle after the word lands so that the new seed is loaded first
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n)
            fb_enable_last <= 1'b0;
        else
            fb_enable_last <= fb_word[46];

    assign fb_enable = fb_word[46] && fb_enable_last;

    // Return the enable to the reference clock
    // The flop is synchronized rather than fb_enable, which is a gate output.
    // It rises on the same edge as fb_enable and falls one fb_clk cycle later.
    bit_sync enable_stage (.clk(ref_clk), .rst_n(ref_rst_n), .d(fb_enable_last), .q(enable_sync));

    // Release the loop once the closed word runs the modulator
    // Preset and the pump wait for the ratio N at the divider, because the pump
    // pulls vtune low against the search ratio. Opening the loop drops both at
    // once, and the flag waits for the next closed word to be delivered.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            landed <= 1'b0;
        else
            landed <= loop_closed && (landed || (word_delivered && enable_sync));

    assign pump_enable = loop_closed && landed;
    assign preset      = !pump_enable;

    mash111 modulator (
        .clk    (fb_clk),
        .rst_n  (fb_rst_n),
        .enable (fb_enable),
        .dither (fb_word[45]),
        .n_int  (fb_word[44:40]),
        .n_frac (fb_word[39:20]),
        .seed   (fb_word[19:0]),
        .p      (p)
    );

endmodule
