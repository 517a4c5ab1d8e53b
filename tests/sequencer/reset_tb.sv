// =============================================================================
// reset_tb.sv    sequencer outputs after reset from unknown flops
// =============================================================================
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD    = 15.625;
    localparam real TONE_HZ   = 4.0e6;
    localparam real AMPLITUDE = 0.1;
    localparam real PI        = 3.14159265358979;

    logic clk = 1'b0;
    real  vin = 0.0;
    int   unknowns = 0;

    // one copy cleared by PD, one by BIASOK low
    logic down_pd, down_biasok, down_sclk, down_rst, down_ready;
    logic low_pd,  low_biasok,  low_sclk,  low_rst,  low_ready;
    real  down_vout, low_vout;

    clock_gate   down_gate  (.clk, .pd(down_pd), .ready(down_ready), .sclk(down_sclk));
    sequencer    down_dut   (.clk(down_sclk), .pd(down_pd), .biasok(down_biasok),
                             .rst(down_rst), .ready(down_ready));
    biquad_model down_model (.clk, .rst(down_rst), .vin, .vout(down_vout));

    clock_gate   low_gate   (.clk, .pd(low_pd), .ready(low_ready), .sclk(low_sclk));
    sequencer    low_dut    (.clk(low_sclk), .pd(low_pd), .biasok(low_biasok),
                             .rst(low_rst), .ready(low_ready));
    biquad_model low_model  (.clk, .rst(low_rst), .vin, .vout(low_vout));

    // Two copies hold the clear from time zero, one in power-down and one
    // with only BIASOK low. Their inputs are set by declaration, so the clear
    // has no edge, as in a macro that powers up in power-down.
    logic powerup_pd  = 1'b1, powerup_biasok  = 1'b0, powerup_sclk,  powerup_rst,  powerup_ready;
    logic unbiased_pd = 1'b0, unbiased_biasok = 1'b0, unbiased_sclk, unbiased_rst, unbiased_ready;
    real  powerup_vout, unbiased_vout;
    int   powerup_edges = 0;

    clock_gate   powerup_gate   (.clk, .pd(powerup_pd), .ready(powerup_ready), .sclk(powerup_sclk));
    sequencer    powerup_dut    (.clk(powerup_sclk), .pd(powerup_pd), .biasok(powerup_biasok),
                                 .rst(powerup_rst), .ready(powerup_ready));
    biquad_model powerup_model  (.clk, .rst(powerup_rst), .vin, .vout(powerup_vout));

    clock_gate   unbiased_gate  (.clk, .pd(unbiased_pd), .ready(unbiased_ready), .sclk(unbiased_sclk));
    sequencer    unbiased_dut   (.clk(unbiased_sclk), .pd(unbiased_pd), .biasok(unbiased_biasok),
                                 .rst(unbiased_rst), .ready(unbiased_ready));
    biquad_model unbiased_model (.clk, .rst(unbiased_rst), .vin, .vout(unbiased_vout));

    always @(posedge powerup_sclk) powerup_edges++;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    always #(PERIOD / 2) clk = ~clk;

    always #0.25 vin = AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // X or Z on a logic output, NaN on a real one
    task automatic judge(input string label, input logic rst, input logic ready,
                         input real vout, input bit with_model);
        int found = 0;
        if ($isunknown(rst))            found++;
        if ($isunknown(ready))          found++;
        if (with_model && vout != vout) found++;
        unknowns += found;
        if (with_model)
            $display("%s  %s: rst %b, ready %b, model output %0.4f V",
                     found ? "FAIL" : "PASS", label, rst, ready, vout);
        else
            $display("%s  %s: rst %b, ready %b",
                     found ? "FAIL" : "PASS", label, rst, ready);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        down_pd     = 1'bx;
        down_biasok = 1'bx;
        low_pd      = 1'bx;
        low_biasok  = 1'bx;

        // The test means nothing unless every flop starts unknown.
        #1;
        if (!($isunknown(down_dut.sync) && $isunknown(down_dut.count) && $isunknown(down_dut.done)
              && $isunknown(low_dut.sync) && $isunknown(low_dut.count) && $isunknown(low_dut.done)))
            $fatal(1, "flops known before reset");

        // clear held from time zero, before the first clk edge
        judge("PD and BIASOK low from time zero, at 1 ns",
              powerup_rst, powerup_ready, 0.0, 1'b0);
        judge("BIASOK low from time zero, at 1 ns",
              unbiased_rst, unbiased_ready, 0.0, 1'b0);

        // mid-phase, away from every clock edge
        #(2.25 * PERIOD - 1);
        judge("PD and BIASOK low from time zero, after 2 clk cycles",
              powerup_rst, powerup_ready, 0.0, 1'b0);
        down_pd     = 1'b1;
        down_biasok = 1'b1;
        low_pd      = 1'b0;
        low_biasok  = 1'b0;

        // clear is asynchronous, so the outputs settle before any edge
        #0.001;
        judge("PD at once", down_rst, down_ready, 0.0, 1'b0);
        judge("BIASOK low at once", low_rst, low_ready, 0.0, 1'b0);

        repeat (4) @(posedge clk);
        #(PERIOD / 4);
        judge("PD after 4 clk cycles", down_rst, down_ready, down_vout, 1'b1);
        judge("BIASOK low after 4 clk cycles", low_rst, low_ready, low_vout, 1'b1);
        judge("PD and BIASOK low from time zero, after 6 clk cycles",
              powerup_rst, powerup_ready, powerup_vout, 1'b1);
        judge("BIASOK low from time zero, after 6 clk cycles",
              unbiased_rst, unbiased_ready, unbiased_vout, 1'b1);

        // The power-down copy means nothing if its gated clock ran.
        if (powerup_edges != 0)
            $fatal(1, "sclk rose %0d times in power-down", powerup_edges);

        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
