// APB3 register block

`timescale 1ns/1ps

module registers #(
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
    parameter logic [1:0]  PUMP_SCALE_RESET = 2'd1
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        run,
    output logic        manual,
    output logic        dither,
    output logic        restart,
    output logic [4:0]  n_int,
    output logic [19:0] n_frac,
    output logic [19:0] seed,
    output logic [3:0]  startup_code,
    output logic [3:0]  classc_code,
    output logic [3:0]  floor_code,
    output logic [3:0]  margin,
    output logic [2:0]  band_setting,
    output logic [1:0]  pump_scale,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        amp_ok,
    input  logic [2:0]  band,
    input  logic [3:0]  ladder,
    input  logic        vgate_bypass,
    input  logic [3:0]  failing_code,
    input  logic        failing_seen,
    input  logic [3:0]  calibrated_code,
    input  logic [3:0]  lowest_code,
    input  logic [3:0]  raises,
    input  logic        ceiling,
    input  logic [11:0] last_count
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] DIVIDER = 3'd1;
    localparam logic [2:0] SEED    = 3'd2;
    localparam logic [2:0] LADDER  = 3'd3;
    localparam logic [2:0] BAND    = 3'd4;
    localparam logic [2:0] PUMP    = 3'd5;
    localparam logic [2:0] STATUS  = 3'd6;
    localparam logic [2:0] COUNT   = 3'd7;

    logic [2:0] word;
    logic       write;

    assign word    = paddr[4:2];
    assign write   = psel && penable && pwrite;
    assign pready  = 1'b1;
    assign pslverr = psel && penable && pwrite && (word == STATUS || word == COUNT);

    // Write the control words
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run          <= RUN_RESET;
            manual       <= MANUAL_RESET;
            dither       <= DITHER_RESET;
            restart      <= 1'b0;
            n_int        <= N_INT_RESET;
            n_frac       <= N_FRAC_RESET;
            seed         <= SEED_RESET;
            startup_code <= STARTUP_CODE_RESET;
            classc_code  <= CLASSC_CODE_RESET;
            floor_code   <= FLOOR_CODE_RESET;
            margin       <= MARGIN_RESET;
            band_setting <= BAND_RESET;
            pump_scale   <= PUMP_SCALE_RESET;
        end else begin
            restart <= 1'b0;
            if (write)
                case (word)
                    CONTROL: {restart, dither, manual, run} <= pwdata[3:0];
                    DIVIDER: {n_int, n_frac} <= pwdata[24:0];
                    SEED:    seed <= pwdata[19:0];
                    LADDER:  {margin, floor_code, classc_code, startup_code} <= pwdata[15:0];
                    BAND:    band_setting <= pwdata[2:0];
                    PUMP:    pump_scale <= pwdata[1:0];
                    default: ;
                endcase
        end

    // Read back
    always_comb
        case (word)
            CONTROL: prdata = {28'd0, 1'b0, dither, manual, run};
            DIVIDER: prdata = {7'd0, n_int, n_frac};
            SEED:    prdata = {12'd0, seed};
            LADDER:  prdata = {16'd0, margin, floor_code, classc_code, startup_code};
            BAND:    prdata = {29'd0, band_setting};
            PUMP:    prdata = {30'd0, pump_scale};
            STATUS:  prdata = {raises, ceiling, lowest_code, vgate_bypass, failing_seen, failing_code,
                               calibrated_code, ladder, band, amp_ok, lock, state};
            default: prdata = {20'd0, last_count};
        endcase

endmodule
