// Feedback clock counter

`timescale 1ns/1ps

module freq_counter #(
    parameter int WINDOW = 192,
    parameter int TIMEOUT = 32
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        fb_clk,
    input  logic        fb_rst_n,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic [11:0] count
);

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} phase_t;

    phase_t      phase;
    logic [8:0]  timer;
    logic        gate, gate_sync, gate_last, acknowledge, seen;
    logic [11:0] fb_count;

    assign busy = phase != IDLE;

    // Open the gate for the window, then wait until the far side has stopped.
    // If the feedback clock never answered, the result is zero.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            phase <= IDLE;
            timer <= '0;
            gate  <= 1'b0;
            seen  <= 1'b0;
            done  <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE:
                    if (start) begin
                        phase <= OPEN;
                        gate  <= 1'b1;
                        timer <= '0;
                        seen  <= 1'b0;
                    end
                OPEN: begin
                    if (acknowledge)
                        seen <= 1'b1;
                    if (timer == 9'(WINDOW - 1)) begin
                        phase <= CLOSE;
                        gate  <= 1'b0;
                        timer <= '0;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end
                default: begin
                    timer <= timer + 9'd1;
                    if (!seen || timer == 9'(TIMEOUT)) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= '0;
                    end else if (!acknowledge) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= fb_count;
                    end
                end
            endcase
        end

    bit_sync gate_sync_stage (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     (gate),
        .q     (gate_sync)
    );

    // Count feedback edges while the gate is open
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            gate_last <= 1'b0;
            fb_count  <= '0;
        end else begin
            gate_last <= gate_sync;
            if (gate_sync && !gate_last)
                fb_count <= 12'd1;
            else if (gate_sync && fb_count != '1)
                fb_count <= fb_count + 12'd1;
        end

    bit_sync acknowledge_stage (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (gate_last),
        .q     (acknowledge)
    );

endmodule
