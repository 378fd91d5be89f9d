// Two-flop synchronizer

`timescale 1ns/1ps

module bit_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {q, stage} <= 2'b00;
        else
            {q, stage} <= {stage, d};

endmodule
