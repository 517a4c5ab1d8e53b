// =============================================================================
// biquad.sv    real-number model of the UGA bandpass biquad
// =============================================================================

`timescale 1ps / 1fs

module biquad_model (
    input  logic clk,
    input  logic rst,
    input  real  vin,
    output real  vout
);

    // network, from scripts/coefficients.tcl -format tcl (+coefficients=FILE)
    real fs, a1, a2, a3, b1, dA, dB;

    // amplifiers and follower, from block runs (+params=FILE); an ideal
    // unity-gain amplifier and follower where a run gives no figure
    real AA     = 1.0;
    real AB     = 1.0;
    real k3A    = 0.0;
    real k3B    = 0.0;
    real swingA = 1.0e3;
    real swingB = 1.0e3;
    real bwA    = 1.0e15;
    real bwB    = 1.0e15;
    real Aout   = 1.0;

    // X nodes and amplifier outputs, differential
    real xa = 0.0;
    real xb = 0.0;
    real oa = 0.0;
    real ob = 0.0;

    // residue of a first-order settling over one phase
    real residueA;
    real residueB;

    // -------------------------------------------------------------------------
    // Parameter files
    // -------------------------------------------------------------------------
    int required;

    task automatic read_file(input string path);
        int    fd;
        string line;
        string name;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "biquad_model: cannot open %s", path);
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0) continue;
            if ($sscanf(line, "%s %f", name, value) != 2) continue;
            if      (name == "fs")     begin fs = value; required |= 1;  end
            else if (name == "a1")     begin a1 = value; required |= 2;  end
            else if (name == "a2")     begin a2 = value; required |= 4;  end
            else if (name == "a3")     begin a3 = value; required |= 8;  end
            else if (name == "b1")     begin b1 = value; required |= 16; end
            else if (name == "dA")     begin dA = value; required |= 32; end
            else if (name == "dB")     begin dB = value; required |= 64; end
            else if (name == "AA")     AA     = value;
            else if (name == "AB")     AB     = value;
            else if (name == "k3A")    k3A    = value;
            else if (name == "k3B")    k3B    = value;
            else if (name == "swingA") swingA = value;
            else if (name == "swingB") swingB = value;
            else if (name == "bwA")    bwA    = value;
            else if (name == "bwB")    bwB    = value;
            else if (name == "Aout")   Aout   = value;
        end
        $fclose(fd);
    endtask

    initial begin
        string path;
        required = 0;
        fs = 0.0;
        if (!$value$plusargs("coefficients=%s", path))
            $fatal(1, "biquad_model: +coefficients=FILE is missing");
        read_file(path);
        if ($value$plusargs("params=%s", path)) read_file(path);
        if (required != 127)
            $fatal(1, "biquad_model: %s lacks some of fs a1 a2 a3 b1 dA dB", path);
        if (fs <= 0.0 || bwA <= 0.0 || bwB <= 0.0 || swingA <= 0.0 || swingB <= 0.0)
            $fatal(1, "biquad_model: fs, bandwidths and swings must be positive");
        residueA = $exp(-3.141592653589793 * bwA / fs);
        residueB = $exp(-3.141592653589793 * bwB / fs);
    end

    // -------------------------------------------------------------------------
    // Amplifier
    // -------------------------------------------------------------------------
    function automatic real amplify(real x, real gain, real k3, real swing);
        real y;
        y = gain * x * (1.0 + k3 * x * x);
        if (y > swing)  y = swing;
        if (y < -swing) y = -swing;
        return y;
    endfunction

    function automatic real settle(real from, real target, real residue);
        return target + (from - target) * residue;
    endfunction

    // -------------------------------------------------------------------------
    // Updates
    // -------------------------------------------------------------------------
    // Each branch leaves its precharge holding the opposite-side output of its
    // own amplifier, so the charge it brings to the X node is that output, and
    // the refreshed fraction a1 + a3 (A) or b1 (B) turns an amplifier gain
    // below one into loss.
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            xa = 0.0;
            xb = 0.0;
            oa = 0.0;
            ob = 0.0;
        end else begin
            oa = settle(oa, amplify(xa, AA, k3A, swingA), residueA);
            ob = settle(ob, amplify(xb, AB, k3B, swingB), residueB);
            xa = (1.0 - a1 - a2 - a3 - dA) * xa + (a1 + a3) * oa + a1 * vin - a3 * ob;
        end
    end

    always @(negedge clk) begin
        if (!rst) begin
            oa = settle(oa, amplify(xa, AA, k3A, swingA), residueA);
            ob = settle(ob, amplify(xb, AB, k3B, swingB), residueB);
            xb = (1.0 - b1 - dB) * xb + b1 * ob + b1 * oa;
        end
    end

    always @* vout = Aout * oa;

endmodule
