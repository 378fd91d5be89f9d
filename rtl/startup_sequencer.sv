// Start-up sequencer

`timescale 1ns/1ps

module startup_sequencer #(
    parameter int DWELL_CYCLES = 28,
    parameter int DESCENT_CYCLES = 4,
    parameter int BOOST_CYCLES = 32,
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
    input  logic [3:0] floor_code,
    input  logic [3:0] margin,
    input  logic [3:0] classc_code,
    input  logic       lock,
    output logic       search_run,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [2:0] search_band,
    output logic [2:0] band,
    output logic [3:0] ladder,
    output logic       vgate_bypass,
    output logic       boost_en,
    output logic [3:0] failing_code,
    output logic       failing_seen,
    output logic [3:0] calibrated_code,
    output logic [3:0] lowest_code,
    output logic [3:0] raises,
    output logic       ceiling,
    output logic       loop_closed,
    output logic [3:0] state
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] START     = 4'd1;
    localparam logic [3:0] WALK      = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] RECHECK   = 4'd4;
    localparam logic [3:0] ACQUIRE   = 4'd5;
    localparam logic [3:0] LOCKED    = 4'd6;
    localparam logic [3:0] BAND_FAIL = 4'd7;
    localparam logic [3:0] NO_START  = 4'd8;
    localparam logic [3:0] DESCEND   = 4'd9;

    logic [10:0] timer;
    logic        searched;
    logic        calibrated;
    logic        manual_last;
    logic        rail_ready;
    logic [2:0]  chosen_band;
    logic [3:0]  ladder_code;
    logic [4:0]  margin_code;
    logic [3:0]  walk_code;
    logic [3:0]  floor_hold_code;

    assign loop_closed = state == ACQUIRE || state == LOCKED;
    assign search_run  = state == SEARCH;

    // Flag a class-C code that has reached the start-up code
    assign ceiling = calibrated && !manual && calibrated_code >= startup_code;

    // Hold the start-up code while idle, which includes reset
    assign ladder = state == IDLE ? startup_code : ladder_code;

    // Drive the band from the search while it runs
    assign band = state == SEARCH ? search_band
                : manual          ? band_setting
                : searched        ? chosen_band
                :                   band_setting;

    // Add the margin without overflow
    assign margin_code = 5'(ladder_code) + 5'(margin);

    // Keep above the last lost code, below the start-up code
    function automatic logic [3:0] bounded(input logic [4:0] code, input logic [3:0] high, input logic [3:0] low);
        return code > 5'(high) ? high
             : code < 5'(low)  ? low
             :                   code[3:0];
    endfunction

    assign walk_code = bounded(margin_code, startup_code, lowest_code);

    // A floor that holds counts as a failing code one below it, so that a
    // stronger part keeps its margin
    assign floor_hold_code = bounded(margin_code == '0 ? '0 : margin_code - 5'd1, startup_code, lowest_code);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            timer           <= '0;
            searched        <= 1'b0;
            calibrated      <= 1'b0;
            manual_last     <= 1'b0;
            chosen_band     <= '0;
            ladder_code     <= '0;
            vgate_bypass    <= 1'b1;
            boost_en        <= 1'b1;
            rail_ready      <= 1'b0;
            failing_code    <= '0;
            failing_seen    <= 1'b0;
            calibrated_code <= '0;
            lowest_code     <= '0;
            raises          <= '0;
        end else begin
            manual_last <= manual;

            if (!run || restart || manual != manual_last) begin
                state        <= IDLE;
                ladder_code  <= startup_code;
                vgate_bypass <= 1'b1;
                boost_en     <= !manual;
                lowest_code  <= '0;
            end else begin
                case (state)
                    IDLE:
                        if (manual) begin
                            state           <= ACQUIRE;
                            ladder_code     <= classc_code;
                            calibrated_code <= classc_code;
                            vgate_bypass    <= 1'b0;
                            boost_en        <= 1'b0;
                        end else begin
                            start_over();
                        end

                    // Wait for the rail, then for the oscillator at the start-up code
                    START:
                        if (!rail_ready) begin
                            if (timer == 11'(BOOST_CYCLES - 1)) begin
                                rail_ready  <= 1'b1;
                                timer       <= '0;
                                ladder_code <= startup_code;
                            end else begin
                                timer <= timer + 11'd1;
                            end
                        end else if (amp_ok) begin
                            state <= calibrated ? DESCEND : WALK;
                            timer <= '0;
                        end else if (timer == 11'(AMP_TIMEOUT - 1)) begin
                            stop();
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    // Step down a code each dwell until amp_ok drops or the floor holds
                    WALK:
                        if (!amp_ok) begin
                            mark_failure();
                        end else if (timer == 11'(DWELL_CYCLES - 1)) begin
                            timer <= '0;
                            if (ladder_code > floor_code) begin
                                ladder_code <= ladder_code - 4'd1;
                            end else begin
                                calibrated      <= 1'b1;
                                calibrated_code <= floor_hold_code;
                                if (floor_hold_code == ladder_code) begin
                                    code_set();
                                end else begin
                                    // Raising the gate keeps the oscillator running,
                                    // so step straight there and dwell in DESCEND.
                                    state       <= DESCEND;
                                    ladder_code <= floor_hold_code;
                                end
                            end
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    // Step down quickly through codes that held in the walk. The
                    // class-C code itself gets a whole dwell, so that the gate has
                    // settled before the filter is engaged.
                    DESCEND:
                        if (!amp_ok) begin
                            raise_code();
                        end else if (ladder_code > calibrated_code) begin
                            if (timer == 11'(DESCENT_CYCLES - 1)) begin
                                timer       <= '0;
                                ladder_code <= ladder_code - 4'd1;
                            end else begin
                                timer <= timer + 11'd1;
                            end
                        end else if (timer == 11'(DWELL_CYCLES - 1)) begin
                            timer <= '0;
                            code_set();
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    SEARCH:
                        if (!amp_ok) begin
                            raise_code();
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

                    // Check the amplitude once more on the chosen band. A drop raises
                    // the code, which moves the frequency by about half a search step,
                    // so the band is searched again.
                    RECHECK:
                        if (!amp_ok) begin
                            raise_code();
                        end else if (timer == 11'(DWELL_CYCLES - 1)) begin
                            state <= ACQUIRE;
                            timer <= '0;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    // A loss of amplitude in the closed loop recalibrates from the start
                    ACQUIRE:
                        if (!manual && !amp_ok)
                            rerun();
                        else if (lock)
                            state <= LOCKED;

                    LOCKED:
                        if (!manual && !amp_ok)
                            rerun();
                        else if (!lock)
                            state <= ACQUIRE;

                    default: ;
                endcase

                // Follow the ladder setting by hand
                if (manual) begin
                    ladder_code     <= classc_code;
                    calibrated_code <= classc_code;
                    boost_en        <= 1'b0;
                end
            end
        end

    // Start the whole sequence at the start-up code, walk included
    task automatic start_over();
        state           <= START;
        timer           <= '0;
        searched        <= 1'b0;
        calibrated      <= 1'b0;
        ladder_code     <= startup_code;
        vgate_bypass    <= 1'b1;
        boost_en        <= 1'b1;
        rail_ready      <= 1'b0;
        failing_code    <= '0;
        failing_seen    <= 1'b0;
        calibrated_code <= '0;
        raises          <= '0;
    endtask

    // Rerun the sequence to a class-C code above the lost one. The walk alone
    // finds the same code again when amp_ok falls only on the chosen band or
    // slower than the recheck, and the loop would then never settle.
    task automatic rerun();
        if (ladder_code >= startup_code) begin
            stop();
        end else begin
            start_over();
            // Hold the lost code until the rail is up
            ladder_code <= ladder_code;
            lowest_code <= ladder_code + 4'd1;
        end
    endtask

    // Stop with the filter bypassed
    task automatic stop();
        state        <= NO_START;
        vgate_bypass <= 1'b1;
    endtask

    // Engage the vgate filter, turn the rail off and search the band
    task automatic code_set();
        vgate_bypass <= 1'b0;
        boost_en     <= 1'b0;
        state        <= SEARCH;
    endtask

    // A class-C oscillator that has stopped needs the start-up bias to start
    // again, so every drop returns the ladder to the start-up code before it
    // comes down to the new code. The start-up code is fed from the pumped
    // rail. While boost_en is still high the rail is up and the ladder goes
    // there at once. Otherwise it holds its code in START until the rail is up.
    task automatic return_to_start();
        timer        <= '0;
        state        <= START;
        vgate_bypass <= 1'b1;
        searched     <= 1'b0;
        if (boost_en) begin
            ladder_code <= startup_code;
        end else begin
            boost_en   <= 1'b1;
            rail_ready <= 1'b0;
        end
    endtask

    // Keep the failing code and come down to the class-C code
    task automatic mark_failure();
        if (ladder_code >= startup_code) begin
            stop();
        end else begin
            failing_code    <= ladder_code;
            failing_seen    <= 1'b1;
            calibrated      <= 1'b1;
            calibrated_code <= walk_code;
            return_to_start();
        end
    endtask

    // Come down to one code above the code that dropped. The start-up code is
    // the ceiling: a drop there stops in NO_START with ceiling set.
    task automatic raise_code();
        if (ladder_code >= startup_code) begin
            stop();
        end else begin
            calibrated_code <= ladder_code + 4'd1;
            raises          <= raises + 4'd1;
            return_to_start();
        end
    endtask

endmodule
