// =============================================================================
// sequencer_tb.sv    self-checking testbench of the wake-up sequencer
// =============================================================================
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD    = 15.625;
    localparam int  COUNT     = 16;
    localparam int  STAGES    = 2;
    localparam real TONE_HZ   = 4.0e6;
    localparam real AMPLITUDE = 0.1;
    localparam real PI        = 3.14159265358979;
    localparam int  HOLD      = 64;

    logic clk;
    logic pd;
    logic biasok;
    logic sclk;
    logic rst;
    logic ready;
    real  vin;
    real  vout;

    logic clock_on = 1'b0;
    int   failures = 0;

    sequencer    dut   (.clk(sclk), .pd, .biasok, .rst, .ready);
    clock_gate   gate  (.clk, .pd, .ready, .sclk);
    biquad_model model (.clk, .rst, .vin, .vout);

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // bench clock, unknown until the supply is up
    initial begin
        clk = 1'bx;
        wait (clock_on);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // input tone
    initial begin
        vin = 0.0;
        forever begin
            #0.25;
            vin = AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);
        end
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    int      sclk_edges    = 0;
    int      ready_edge    = 0;
    int      ready_changes = 0;
    int      rst_changes   = 0;
    realtime clk_rise_at   = -1.0;
    realtime rst_fall_at   = -1.0;
    realtime ready_rise_at = -1.0;

    always @(posedge sclk) sclk_edges++;
    always @(posedge clk)  clk_rise_at = $realtime;
    always @(negedge rst)  rst_fall_at = $realtime;
    always @(ready)        ready_changes++;
    always @(rst)          rst_changes++;

    always @(posedge ready) begin
        ready_rise_at = $realtime;
        ready_edge    = sclk_edges;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(input bit ok, input string name);
        if (ok) begin
            $display("PASS  %s", name);
        end else begin
            $display("FAIL  %s", name);
            failures++;
        end
    endtask

    // Events are placed a quarter period into a phase, away from every edge.
    task automatic into_phase1;
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic into_phase2;
        @(negedge clk);
        #(PERIOD / 4);
    endtask

    // Runs from the input change that starts a wake-up until READY, with a
    // sample of the hold in every half period.
    task automatic wake(input string label);
        int start   = sclk_edges;
        int samples = 0;
        int broken  = 0;
        int halves  = 0;
        int cycles;
        real peak   = 0.0;

        rst_fall_at   = -1.0;
        ready_rise_at = -1.0;
        while (ready !== 1'b1 && halves < 2 * (STAGES + COUNT + 8)) begin
            @(clk);
            #(PERIOD / 4);
            halves++;
            if (ready !== 1'b1) begin
                samples++;
                if (rst !== 1'b1 || vout != 0.0) broken++;
            end
        end

        cycles = ready_edge - start - STAGES;
        if (ready === 1'b1)
            check(cycles == COUNT,
                  $sformatf("%s: READY %0d sclk cycles into the wake-up, %0d after the synchroniser (%0d expected)",
                            label, ready_edge - start, cycles, COUNT));
        else
            check(1'b0, $sformatf("%s: READY did not rise within %0d clk cycles", label, halves / 2));

        check(samples > 0 && broken == 0,
              $sformatf("%s: rst high and model output 0 until release (%0d of %0d samples broken)",
                        label, broken, samples));

        check(rst === 1'b0 && rst_fall_at >= 0.0 && rst_fall_at == clk_rise_at
              && rst_fall_at == ready_rise_at,
              $sformatf("%s: release and READY at a rising clk edge (rst falls at %0.3f ns, clk rises at %0.3f ns)",
                        label, rst_fall_at, clk_rise_at));

        // the model runs once released
        repeat (16) begin
            @(clk);
            #(PERIOD / 4);
            if (vout > peak)  peak = vout;
            if (-vout > peak) peak = -vout;
        end
        check(peak > 0.0, $sformatf("%s: model output moves after release (peak %0.4f V)", label, peak));
    endtask

    // After READY the sequencer clock must stay stopped and the outputs hold.
    task automatic stopped(input string label);
        int edges   = sclk_edges;
        int readies = ready_changes;
        int resets  = rst_changes;
        int quiet   = 0;

        repeat (HOLD) begin
            @(negedge clk);
            if (sclk === 1'b0) quiet++;
        end
        check(sclk_edges == edges && quiet == HOLD,
              $sformatf("%s: sclk stopped after READY (%0d edges in %0d clk cycles)",
                        label, sclk_edges - edges, HOLD));
        check(ready === 1'b1 && rst === 1'b0 && ready_changes == readies && rst_changes == resets,
              $sformatf("%s: READY and rst hold with sclk stopped", label));
    endtask

    // A clear must act at once, with no clock edge in between.
    task automatic cleared(input string label);
        #0.001;
        check(ready === 1'b0 && rst === 1'b1 && dut.count == '0 && dut.sync == '0,
              $sformatf("%s: count cleared, READY low, rst high at once (ready %b, rst %b, count %0d)",
                        label, ready, rst, dut.count));
    endtask

    // Stops partway through a count, after the given number of sclk edges.
    task automatic partway(input int edges);
        int start  = sclk_edges;
        int cycles = 0;
        while (sclk_edges - start < edges && cycles < 4 * edges) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        int readies;
        int resets;

        // supply ramp, every flop unknown
        pd     = 1'bx;
        biasok = 1'bx;
        #10;
        check($isunknown(dut.sync) && $isunknown(dut.count) && $isunknown(dut.done),
              "ramp: every flop unknown at power-up");
        #10;
        biasok = 1'b0;
        #180;
        clock_on = 1'b1;
        #100;
        pd = 1'b0;
        #700;
        check(rst === 1'b1 && ready === 1'b0,
              $sformatf("ramp: held in reset when the ramp ends (rst %b, ready %b)", rst, ready));

        into_phase1;
        biasok = 1'b1;
        wake("wake-up after the ramp");
        stopped("wake-up after the ramp");

        // PD after READY, then wake-up from PD
        into_phase1;
        pd = 1'b1;
        cleared("PD after READY");
        repeat (8) @(posedge clk);
        into_phase2;
        pd = 1'b0;
        wake("wake-up after PD");
        stopped("wake-up after PD");

        // PD partway through the count
        into_phase1;
        pd = 1'b1;
        repeat (4) @(posedge clk);
        into_phase2;
        pd = 1'b0;
        partway(9);
        into_phase2;
        pd = 1'b1;
        cleared("PD mid-count");
        repeat (8) @(posedge clk);
        into_phase1;
        pd = 1'b0;
        wake("wake-up after PD mid-count");
        stopped("wake-up after PD mid-count");

        // BIASOK lost after READY
        into_phase1;
        biasok = 1'b0;
        cleared("BIASOK low after READY");
        repeat (8) @(posedge clk);
        into_phase2;
        biasok = 1'b1;
        wake("wake-up after BIASOK returns");
        stopped("wake-up after BIASOK returns");

        // BIASOK lost partway through the count, with the clock running
        into_phase1;
        biasok = 1'b0;
        repeat (4) @(posedge clk);
        into_phase1;
        biasok = 1'b1;
        partway(11);
        into_phase2;
        biasok = 1'b0;
        cleared("BIASOK low mid-count");
        readies = ready_changes;
        resets  = rst_changes;
        repeat (8) @(posedge clk);
        check(ready === 1'b0 && rst === 1'b1 && ready_changes == readies && rst_changes == resets,
              "BIASOK low mid-count: clear holds with the clock running");
        into_phase1;
        biasok = 1'b1;
        wake("wake-up after BIASOK mid-count");
        stopped("wake-up after BIASOK mid-count");

        $display("failures = %0d", failures);
        $finish;
    end

    // An unfinished sequence counts as one more failure.
    initial begin
        #100000;
        check(1'b0, "sequence finished within 100 us");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
