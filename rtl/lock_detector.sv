// Phase lock detector

`timescale 1ns/1ps

module lock_detector #(
    parameter int LOCK_CYCLES = 512,
    parameter int LOSS_WINDOW = 16,
    parameter int LOSS_ERRORS = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic error,
    output logic lock
);

    localparam int CLEAN_BITS = $clog2(LOCK_CYCLES + 1);
    localparam int ERROR_BITS = $clog2(LOSS_WINDOW + 1);

    logic [CLEAN_BITS-1:0]  clean;
    logic [LOSS_WINDOW-1:0] history;
    logic [ERROR_BITS-1:0]  errors, errors_next;

    // Keep a running count of errors over the last window
    assign errors_next = errors + ERROR_BITS'(error) - ERROR_BITS'(history[LOSS_WINDOW-1]);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lock    <= 1'b0;
            clean   <= '0;
            history <= '0;
            errors  <= '0;
        end else if (!enable) begin
            lock    <= 1'b0;
            clean   <= '0;
            history <= '0;
            errors  <= '0;
        end else if (!lock) begin
            // Declare lock after a run of clean cycles
            if (error)
                clean <= '0;
            else if (clean == CLEAN_BITS'(LOCK_CYCLES - 1)) begin
                lock  <= 1'b1;
                clean <= '0;
            end else
                clean <= clean + 1'b1;
        end else begin
            // Drop lock when too many cycles of the window are in error
            history <= {history[LOSS_WINDOW-2:0], error};
            errors  <= errors_next;
            if (errors_next >= ERROR_BITS'(LOSS_ERRORS)) begin
                lock    <= 1'b0;
                history <= '0;
                errors  <= '0;
            end
        end

endmodule
