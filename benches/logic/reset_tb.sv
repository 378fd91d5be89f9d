// Reset test for jiafrac_ctrl

`timescale 1ns/1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        fb_clk = 1'b0;
    logic        fb_running = 1'b0;
    logic        rst_n = 1'b1;
    logic        amp_ok = 1'b0;
    logic        early = 1'b0;
    logic        late = 1'b0;
    logic [31:0] prdata;
    logic        pready, pslverr, vgate_bypass, boost_en, preset, pump_enable, lock;
    logic [2:0]  band;
    logic [3:0]  ladder, state;
    logic [1:0]  pump_scale;
    logic [4:0]  p;

    logic [59:0] outputs;
    logic [59:0] unknown = '0;
    int          samples = 0;

    jiafrac_ctrl dut (
        .ref_clk      (ref_clk),
        .fb_clk       (fb_clk),
        .rst_n        (rst_n),
        .amp_ok       (amp_ok),
        .early        (early),
        .late         (late),
        .psel         (1'b0),
        .penable      (1'b0),
        .pwrite       (1'b0),
        .paddr        (5'd0),
        .pwdata       (32'd0),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .band         (band),
        .ladder       (ladder),
        .vgate_bypass (vgate_bypass),
        .boost_en     (boost_en),
        .preset       (preset),
        .pump_enable  (pump_enable),
        .pump_scale   (pump_scale),
        .p            (p),
        .lock         (lock),
        .state        (state)
    );

    assign outputs = {prdata, pready, pslverr, band, ladder, vgate_bypass, boost_en, preset, pump_enable, pump_scale, p, lock, state};

    // Run the reference clock, and the feedback clock once the VCO is up
    always #4 ref_clk = !ref_clk;
    always #2.5 if (fb_running) fb_clk = !fb_clk;

    // Record every output bit that is ever unknown
    task automatic sample();
        for (int k = 0; k < $bits(outputs); k++)
            if ($isunknown(outputs[k]))
                unknown[k] = 1'b1;
        samples++;
    endtask

    initial begin
        // Assert reset with the feedback clock stopped, as at power-up
        #3 rst_n = 1'b0;
        #1;
        repeat (20) begin
            @(negedge ref_clk);
            sample();
        end

        $display("reset: released");
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge ref_clk);
            sample();
        end

        $display("reset: feedback clock started");
        fb_running = 1'b1;
        amp_ok = 1'b1;
        repeat (400) begin
            @(negedge ref_clk);
            sample();
        end

        $display("reset: sampled %0d cycles", samples);
        $display("RESULT unknown_bits %0d", $countones(unknown));
        for (int k = 0; k < $bits(outputs); k++)
            if (unknown[k])
                $display("RESULT unknown output bit %0d", k);
        $finish;
    end

endmodule
