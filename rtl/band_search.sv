// Band search by frequency count

`timescale 1ns/1ps

module band_search #(
    parameter int SETTLE_CYCLES = 16,
    parameter int HALF_STEP = 24,
    parameter int ACCEPT = 71
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [13:0] target,
    output logic        count_start,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic [2:0]  band,
    output logic        done,
    output logic        fail
);

    typedef enum logic [1:0] {SETTLE, COUNT, FINISHED} phase_t;

    phase_t             phase;
    logic [1:0]         step;
    logic [2:0]         result;
    logic [4:0]         timer;
    logic signed [16:0] error;
    logic               above;

    // Trial band: the bits decided so far, then 0 and ones below
    assign band = step == 2'd0 ? 3'b011
                : step == 2'd1 ? {result[2], 2'b01}
                : step == 2'd2 ? {result[2:1], 1'b0}
                :                result;

    assign done = phase == FINISHED;

    // Compare in sixteenths of a count
    assign error = $signed({1'b0, count, 4'b0000}) - $signed({3'b000, target});
    assign above = error > 17'(HALF_STEP);

    // Start over whenever run is low. A count left over from an aborted
    // search must finish before the next one starts, so settling also waits
    // for the counter.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= SETTLE;
            step        <= '0;
            result      <= '0;
            timer       <= '0;
            count_start <= 1'b0;
            fail        <= 1'b0;
        end else if (!run) begin
            phase       <= SETTLE;
            step        <= '0;
            result      <= '0;
            timer       <= '0;
            count_start <= 1'b0;
            fail        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            case (phase)
                SETTLE:
                    if (timer != 5'(SETTLE_CYCLES - 1))
                        timer <= timer + 5'd1;
                    else if (!count_busy) begin
                        phase       <= COUNT;
                        count_start <= 1'b1;
                    end
                COUNT:
                    if (count_done && !count_start) begin
                        timer <= '0;
                        if (step == 2'd3) begin
                            // Accept the chosen band only near the target
                            phase <= FINISHED;
                            fail  <= error > 17'(ACCEPT) || error < -17'(ACCEPT);
                        end else begin
                            // A band above the target plus half a step
                            // means the answer lies at a higher code
                            result[2 - step] <= above;
                            step  <= step + 2'd1;
                            phase <= SETTLE;
                        end
                    end
                default: ;
            endcase
        end

endmodule
