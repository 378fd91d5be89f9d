// Handshake for quasi-static words

`timescale 1ns/1ps

module word_handshake #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_word,
    output logic             src_delivered,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_word
);

    logic [WIDTH-1:0] hold;
    logic             request, request_sync;
    logic             acknowledge, acknowledge_sync;
    logic             acknowledged;

    // Latch a changed word and request
    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n) begin
            hold         <= RESET_WORD;
            request      <= 1'b0;
            acknowledged <= 1'b1;
        end else if (!request && !acknowledge_sync && src_word != hold) begin
            hold         <= src_word;
            request      <= 1'b1;
            acknowledged <= 1'b0;
        end else if (request && acknowledge_sync) begin
            request      <= 1'b0;
            acknowledged <= 1'b1;
        end

    // Flag a source word that the destination already holds
    assign src_delivered = acknowledged && src_word == hold;

    bit_sync request_sync_stage (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    // Capture the held word and acknowledge
    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            dst_word    <= RESET_WORD;
            acknowledge <= 1'b0;
        end else begin
            acknowledge <= request_sync;
            if (request_sync && !acknowledge)
                dst_word <= hold;
        end

    bit_sync acknowledge_sync_stage (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

endmodule
