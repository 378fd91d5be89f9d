// MASH 1-1-1 modulator

`timescale 1ns/1ps

module mash111 #(
    parameter int WIDTH = 20,
    parameter int SEGMENT = 5
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             dither,
    input  logic [4:0]       n_int,
    input  logic [WIDTH-1:0] n_frac,
    input  logic [WIDTH-1:0] seed,
    output logic [4:0]       p
);

    localparam int SEGMENTS = WIDTH / SEGMENT;
    localparam logic [22:0] LFSR_SEED = 23'h5a3c96;

    // Each accumulator is cut into segments of SEGMENT bits. A segment adds
    // the registered carry of the segment below it and so runs one cycle
    // behind it, which keeps every adder short enough for the 224 MHz clock.
    // The next stage takes each segment from the same segment here, so the
    // skew is the same in every stage and only delays the carries.
    logic [SEGMENTS-1:0][SEGMENT-1:0] acc1, acc2, acc3;
    logic [SEGMENTS-1:0][SEGMENT-1:0] next1, next2, next3;
    logic [SEGMENTS-1:0]              link1, link2, link3;
    logic [SEGMENTS-1:0]              out1, out2, out3;
    logic                             carry1, carry2, carry3;
    logic                             carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2;
    logic [22:0]                      lfsr;
    logic                             dither_bit;
    logic signed [3:0]                y, y_last;
    logic signed [6:0]                ratio;

    // Dither the LSB
    assign dither_bit = dither & lfsr[0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lfsr <= LFSR_SEED;
        else if (!enable)
            lfsr <= LFSR_SEED;
        else
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

    // Add the segments
    always_comb
        for (int j = 0; j < SEGMENTS; j++) begin
            {out1[j], next1[j]} = {1'b0, acc1[j]} + {1'b0, n_frac[j*SEGMENT +: SEGMENT]}
                                + {{SEGMENT{1'b0}}, j == 0 ? dither_bit : link1[j]};
            {out2[j], next2[j]} = {1'b0, acc2[j]} + {1'b0, acc1[j]} + {{SEGMENT{1'b0}}, link2[j]};
            {out3[j], next3[j]} = {1'b0, acc3[j]} + {1'b0, acc2[j]} + {{SEGMENT{1'b0}}, link3[j]};
        end

    // Step the accumulators, or hold the seed while disabled
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {acc1, acc2, acc3}       <= '0;
            {link1, link2, link3}    <= '0;
            {carry1, carry2, carry3} <= '0;
        end else if (!enable) begin
            acc1                     <= seed;
            {acc2, acc3}             <= '0;
            {link1, link2, link3}    <= '0;
            {carry1, carry2, carry3} <= '0;
        end else begin
            {acc1, acc2, acc3} <= {next1, next2, next3};
            link1  <= {out1[SEGMENTS-2:0], 1'b0};
            link2  <= {out2[SEGMENTS-2:0], 1'b0};
            link3  <= {out3[SEGMENTS-2:0], 1'b0};
            carry1 <= out1[SEGMENTS-1];
            carry2 <= out2[SEGMENTS-1];
            carry3 <= out3[SEGMENTS-1];
        end

    // Align the carries
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2} <= '0;
        end else begin
            carry1_d1 <= carry1;
            carry1_d2 <= carry1_d1;
            carry2_d1 <= carry2;
            carry2_d2 <= carry2_d1;
            carry3_d1 <= carry3;
            carry3_d2 <= carry3_d1;
        end

    // Combine to y = c1 z^-2 + c2 (1 - z^-1) z^-1 + c3 (1 - z^-1)^2
    assign y = $signed({3'b000, carry1_d2})
             + $signed({3'b000, carry2_d1}) - $signed({3'b000, carry2_d2})
             + $signed({3'b000, carry3}) - $signed({2'b00, carry3_d1, 1'b0})
             + $signed({3'b000, carry3_d2});

    // Register y, then the ratio kept inside the divider's 8 to 31
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            y_last <= '0;
        else
            y_last <= enable ? y : 4'sd0;

    assign ratio = $signed({2'b00, n_int}) + 7'(y_last);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            p <= 5'd8;
        else if (ratio < 7'sd8)
            p <= 5'd8;
        else if (ratio > 7'sd31)
            p <= 5'd31;
        else
            p <= ratio[4:0];

endmodule
