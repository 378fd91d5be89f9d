// Control logic co-simulation wrapper

`timescale 1ns/1ps

// Input bits, MSB first: ref_clk fb_clk rst_n amp_ok early late (5 to 0).
//
// Output bits, MSB first:
//
//   bit     signal
//   20      boost_en
//   19      pump_enable
//   18      vgate_bypass
//   17:15   band[2:0]
//   14:11   ladder[3:0]
//   10      preset
//   9:5     P[4:0]
//   4       lock
//   3:0     state[3:0]
//
// The register bus is idle, so the parameters below set the register values.

module ctrl_cosim #(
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
    input  logic [5:0]  in,
    output logic [20:0] out
);

    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [1:0]  pump_scale;

    jiafrac_ctrl #(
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
        .PUMP_SCALE_RESET   (PUMP_SCALE_RESET),
        .LOCK_CYCLES        (LOCK_CYCLES),
        .LOSS_WINDOW        (LOSS_WINDOW),
        .LOSS_ERRORS        (LOSS_ERRORS),
        .SEARCH_HALF_STEP   (SEARCH_HALF_STEP),
        .SEARCH_ACCEPT      (SEARCH_ACCEPT),
        .DWELL_CYCLES       (DWELL_CYCLES),
        .DESCENT_CYCLES     (DESCENT_CYCLES),
        .BOOST_CYCLES       (BOOST_CYCLES)
    ) control (
        .ref_clk      (in[5]),
        .fb_clk       (in[4]),
        .rst_n        (in[3]),
        .amp_ok       (in[2]),
        .early        (in[1]),
        .late         (in[0]),
        .psel         (1'b0),
        .penable      (1'b0),
        .pwrite       (1'b0),
        .paddr        (5'd0),
        .pwdata       (32'd0),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .band         (out[17:15]),
        .ladder       (out[14:11]),
        .vgate_bypass (out[18]),
        .boost_en     (out[20]),
        .preset       (out[10]),
        .pump_enable  (out[19]),
        .pump_scale   (pump_scale),
        .p            (out[9:5]),
        .lock         (out[4]),
        .state        (out[3:0])
    );

endmodule
