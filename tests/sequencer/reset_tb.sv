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

        // mid-phase, away from every clock edge
        #(2.25 * PERIOD - 1);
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

        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
