// =============================================================================
// biquad_tb.sv    clock, tones and record around the biquad model
// =============================================================================

`timescale 1ps / 1fs

module biquad_tb;

    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  vin = 0.0;
    real  vout;

    biquad_model dut (.clk(clk), .rst(rst), .vin(vin), .vout(vout));

    // -------------------------------------------------------------------------
    // Stimulus: +toneN=FREQ,AMPLITUDE (N = 1 to 4, sine from t = 0),
    // +release=SECONDS, +stop=SECONDS, +record=FILE, +fs=HZ
    // -------------------------------------------------------------------------
    real   frequency [4];
    real   amplitude [4];
    int    tones;
    real   fs;
    real   release_s;
    real   stop_s;
    string record;
    int    fd;

    function automatic real input_at(real t);
        real sum;
        sum = 0.0;
        for (int i = 0; i < tones; i++)
            sum += amplitude[i] * $sin(2.0 * PI * frequency[i] * t);
        return sum;
    endfunction

    initial begin
        string text;
        real   half_ps;
        real   now_s;
        int    release_edge;
        int    steps;
        real   shown;   // last value written

        tones = 0;
        for (int i = 1; i <= 4; i++) begin
            string key;
            key = $sformatf("tone%0d=%%s", i);
            if ($value$plusargs(key, text)) begin
                if ($sscanf(text, "%f,%f", frequency[tones], amplitude[tones]) != 2)
                    $fatal(1, "biquad_tb: +tone%0d=%s is not FREQ,AMPLITUDE", i, text);
                tones++;
            end
        end
        if (!$value$plusargs("fs=%f", fs) || fs <= 0.0)
            $fatal(1, "biquad_tb: +fs=HZ is missing");
        if (!$value$plusargs("release=%f", release_s)) release_s = 0.0;
        if (!$value$plusargs("stop=%f", stop_s) || stop_s <= release_s)
            $fatal(1, "biquad_tb: +stop=SECONDS is missing or not after the release");
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "biquad_tb: +record=FILE is missing");
        fd = $fopen(record, "w");
        if (fd == 0) $fatal(1, "biquad_tb: cannot write %s", record);
        $fdisplay(fd, " time vout");

        // Rising edges at k / fs start phase 1. The integrators are released
        // half a period before the first rising edge at or after release_s,
        // as the sequencer releases them at the start of phase 1.
        half_ps = 0.5e12 / fs;
        release_edge = $rtoi($ceil(release_s * fs - 1e-9));
        if (release_edge < 1) release_edge = 1;
        steps = $rtoi($ceil(2.0 * stop_s * fs));
        shown = 0.0;
        $fdisplay(fd, " %.9e %.9e", 0.0, 0.0);

        for (int index = 1; index <= steps; index++) begin
            now_s = index / (2.0 * fs);
            // inputs settle before the edge that samples them
            #(half_ps - 1.0);
            if (index % 2 == 0) vin = input_at(now_s);
            if (index == 2 * release_edge - 1) rst = 1'b0;
            #1.0;
            clk = (index % 2 == 0);
            #0.001;
            if (vout != shown) begin
                $fdisplay(fd, " %.9e %.9e", now_s, shown);
                $fdisplay(fd, " %.9e %.9e", now_s + 1e-12, vout);
                shown = vout;
            end
            // Seven more points inside the half period: a trapezoid integral
            // over the record's steps (lib/tone.tcl) then reads a tone of
            // fs / 16 on the staircase within 1e-4; with the two points of
            // each step alone it read 1.3 % low.
            for (int k = 1; k < 8; k++)
                $fdisplay(fd, " %.9e %.9e", now_s + k / (16.0 * fs), shown);
        end
        $fdisplay(fd, " %.9e %.9e", (steps + 1) / (2.0 * fs), shown);
        $fclose(fd);
        $finish;
    end

endmodule
