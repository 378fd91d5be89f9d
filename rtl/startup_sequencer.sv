// Start-up sequencer

`timescale 1ns/1ps

module startup_sequencer #(
    parameter int DWELL_CYCLES = 16,
    parameter int AMP_TIMEOUT = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       manual,
    input  logic       restart,
    input  logic       amp_ok,
    input  logic [2:0] band_setting,
    input  logic [3:0] startup_code,
    input  logic [3:0] classc_code,
    input  logic       lock,
    output logic       search_run,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [2:0] search_band,
    output logic [2:0] band,
    output logic [3:0] ladder,
    output logic [3:0] floor_code,
    output logic       loop_closed,
    output logic [3:0] state
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] START     = 4'd1;
    localparam logic [3:0] STEP      = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] RECHECK   = 4'd4;
    localparam logic [3:0] ACQUIRE   = 4'd5;
    localparam logic [3:0] LOCKED    = 4'd6;
    localparam logic [3:0] BAND_FAIL = 4'd7;
    localparam logic [3:0] NO_START  = 4'd8;

    logic [10:0] timer;
    logic        searched;
    logic        manual_last;
    logic [2:0]  chosen_band;
    logic [3:0]  ladder_code;

    assign loop_closed = state == ACQUIRE || state == LOCKED;
    assign search_run  = state == SEARCH;

    // Hold the start-up code while idle, which includes reset
    assign ladder = state == IDLE ? startup_code : ladder_code;

    // Drive the band from the search while it runs
    assign band = state == SEARCH ? search_band
                : manual          ? band_setting
                : searched        ? chosen_band
                :                   band_setting;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            searched    <= 1'b0;
            manual_last <= 1'b0;
            chosen_band <= '0;
            ladder_code <= '0;
            floor_code  <= '0;
        end else begin
            manual_last <= manual;

            if (!run || restart || manual != manual_last) begin
                state       <= IDLE;
                ladder_code <= startup_code;
            end else begin
                case (state)
                    IDLE: begin
                        timer    <= '0;
                        searched <= 1'b0;
                        if (manual) begin
                            state       <= ACQUIRE;
                            ladder_code <= classc_code;
                        end else begin
                            state       <= START;
                            ladder_code <= startup_code;
                            floor_code  <= classc_code;
                        end
                    end

                    // Wait for the oscillator at the start-up code
                    START:
                        if (amp_ok) begin
                            state <= STEP;
                            timer <= '0;
                        end else if (timer == 11'(AMP_TIMEOUT - 1)) begin
                            state <= NO_START;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    // Step down one code a dwell toward the floor
                    STEP:
                        if (!amp_ok) begin
                            fall_back();
                        end else if (timer == 11'(DWELL_CYCLES - 1)) begin
                            timer <= '0;
                            if (ladder_code > floor_code)
                                ladder_code <= ladder_code - 4'd1;
                            else if (searched)
                                state <= RECHECK;
                            else
                                state <= SEARCH;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    SEARCH:
                        if (!amp_ok) begin
                            fall_back();
                        end else if (search_done) begin
                            if (search_fail)
                                state <= BAND_FAIL;
                            else begin
                                state       <= RECHECK;
                                searched    <= 1'b1;
                                chosen_band <= search_band;
                                timer       <= '0;
                            end
                        end

                    // Check the amplitude once more on the chosen band
                    RECHECK:
                        if (!amp_ok) begin
                            fall_back();
                        end else if (timer == 11'(DWELL_CYCLES - 1)) begin
                            state <= ACQUIRE;
                            timer <= '0;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    ACQUIRE:
                        if (!manual && !amp_ok)
                            fall_back();
                        else if (lock)
                            state <= LOCKED;

                    LOCKED:
                        if (!manual && !amp_ok)
                            fall_back();
                        else if (!lock)
                            state <= ACQUIRE;

                    default: ;
                endcase

                // Follow the ladder setting by hand
                if (manual)
                    ladder_code <= classc_code;
            end
        end

    // A class-C oscillator that has stopped needs the start-up bias to start
    // again, so the ladder goes back to the start-up code and then steps down
    // to one code above the code that failed.
    task automatic fall_back();
        timer <= '0;
        if (ladder_code >= startup_code) begin
            state <= NO_START;
        end else begin
            state       <= START;
            floor_code  <= ladder_code + 4'd1;
            ladder_code <= startup_code;
        end
    endtask

endmodule
