// MASH co-simulation wrapper

`timescale 1ns/1ps

// Input bits, MSB first as listed in the acosim node list. The shim that
// ngspice builds around the model sets input bits with a 32-bit shift, so the
// vector stays within 31 bits and the fraction and seed keep their top 11 bits.
// The fraction LSB is set so that all three stages stay busy.
//
//   bit     signal
//   30      fb_clk
//   29      rst_n
//   28      enable (low: P = n_int and the seed is loaded)
//   27      dither
//   26:22   n_int[4:0]
//   21:11   n_frac[19:9], n_frac[8:0] = 1
//   10:0    seed[19:9], seed[8:0] = 0
//
// Output bits 4:0 are P[4:0].

module mash_cosim (
    input  logic [30:0] in,
    output logic [4:0]  out
);

    mash111 modulator (
        .clk    (in[30]),
        .rst_n  (in[29]),
        .enable (in[28]),
        .dither (in[27]),
        .n_int  (in[26:22]),
        .n_frac ({in[21:11], 9'd1}),
        .seed   ({in[10:0], 9'd0}),
        .p      (out)
    );

endmodule
