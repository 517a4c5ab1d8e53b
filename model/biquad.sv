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

    localparam real PI           = 3.141592653589793;
    localparam int  NEWTON_STEPS = 4;

    // network, from scripts/coefficients.tcl -format tcl (+coefficients=FILE)
    real fs, a1, a2, a3, b1, uA, uB, dA, dB;

    // amplifiers, node losses and follower, from block runs (+params=FILE);
    // an ideal unity-gain amplifier and follower where a run gives no figure
    real AA     = 1.0;
    real AB     = 1.0;
    real k3A    = 0.0;
    real k3B    = 0.0;
    real swingA = 1.0e3;
    real swingB = 1.0e3;
    real bwA    = 1.0e15;
    real bwB    = 1.0e15;
    real lossA  = 0.0;
    real lossB  = 0.0;
    real Aout   = 1.0;
    real k3out  = 0.0;

    // input term and output mean of A, from the one-copy run; the design's
    // a1 and an output that holds one level a period where it gives none
    real inA    = -1.0;
    real muA0   = 1.0;
    real muA1   = 0.0;

    // X nodes and amplifier outputs, differential
    real xa = 0.0;
    real xb = 0.0;
    real oa = 0.0;
    real ob = 0.0;

    // mean of A's output over the period, which the follower passes on
    real va = 0.0;

    // node fractions
    real sigmaA, refreshA, sigmaB, refreshB;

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
            if      (name == "fs")     begin fs = value; required |= 1;   end
            else if (name == "a1")     begin a1 = value; required |= 2;   end
            else if (name == "a2")     begin a2 = value; required |= 4;   end
            else if (name == "a3")     begin a3 = value; required |= 8;   end
            else if (name == "b1")     begin b1 = value; required |= 16;  end
            else if (name == "dA")     begin dA = value; required |= 32;  end
            else if (name == "dB")     begin dB = value; required |= 64;  end
            else if (name == "uA")     begin uA = value; required |= 128; end
            else if (name == "uB")     begin uB = value; required |= 256; end
            else if (name == "AA")     AA     = value;
            else if (name == "AB")     AB     = value;
            else if (name == "k3A")    k3A    = value;
            else if (name == "k3B")    k3B    = value;
            else if (name == "swingA") swingA = value;
            else if (name == "swingB") swingB = value;
            else if (name == "bwA")    bwA    = value;
            else if (name == "bwB")    bwB    = value;
            else if (name == "lossA")  lossA  = value;
            else if (name == "lossB")  lossB  = value;
            else if (name == "Aout")   Aout   = value;
            else if (name == "k3out")  k3out  = value;
            else if (name == "inA")    inA    = value;
            else if (name == "muA0")   muA0   = value;
            else if (name == "muA1")   muA1   = value;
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
        if (required != 511)
            $fatal(1, "biquad_model: %s lacks some of fs a1 a2 a3 b1 uA uB dA dB", path);
        if (fs <= 0.0 || bwA <= 0.0 || bwB <= 0.0 || swingA <= 0.0 || swingB <= 0.0)
            $fatal(1, "biquad_model: fs, bandwidths and swings must be positive");
        if (uA * AA >= 1.0 || uB * AB >= 1.0)
            $fatal(1, "biquad_model: an undamping fraction times its gain reaches 1");
        if (inA < 0.0) inA = a1;
        sigmaA   = a1 + a2 + a3 + dA + lossA;
        refreshA = a1 + a3;
        sigmaB   = b1 + dB + lossB;
        refreshB = b1;
        residueA = $exp(-PI * bwA / fs);
        residueB = $exp(-PI * bwB / fs);
    end

    // -------------------------------------------------------------------------
    // Amplifier and follower
    // -------------------------------------------------------------------------
    function automatic real amplify(real x, real gain, real k3, real swing);
        real y;
        y = gain * x * (1.0 + k3 * x * x);
        if (y > swing)  y = swing;
        if (y < -swing) y = -swing;
        return y;
    endfunction

    function automatic real slope(real x, real gain, real k3, real swing);
        real y;
        y = gain * x * (1.0 + k3 * x * x);
        if (y > swing || y < -swing) return 0.0;
        return gain * (1.0 + 3.0 * k3 * x * x);
    endfunction

    function automatic real settle(real from, real target, real residue);
        return target + (from - target) * residue;
    endfunction

    // -------------------------------------------------------------------------
    // Implicit update of one node
    // -------------------------------------------------------------------------
    // The undamping branch ends its update holding the amplifier's output at
    // the end of the phase, f(x') settled from the output at its start, so
    //   x' - u ((1 - residue) f(x') + residue o) = right
    // with right = (1 - sigma - u) x + (refresh + u) o + drive, o being the
    // output held by the precharge. Newton steps from the linear solution,
    // a fixed count so that every update costs the same.
    function automatic real node_update(real x, real o, real sigma, real refresh,
                                        real undamping, real gain, real k3,
                                        real swing, real residue, real drive);
        real right, next, weight, excess;
        right  = (1.0 - sigma - undamping) * x + (refresh + undamping) * o + drive
                 + undamping * residue * o;
        weight = undamping * (1.0 - residue);
        next   = right / (1.0 - weight * gain);
        for (int step = 0; step < NEWTON_STEPS; step++) begin
            excess = next - weight * amplify(next, gain, k3, swing) - right;
            next   = next - excess / (1.0 - weight * slope(next, gain, k3, swing));
        end
        return next;
    endfunction

    // -------------------------------------------------------------------------
    // Updates
    // -------------------------------------------------------------------------
    // A is updated in phase 1 (rising edge) and B in phase 2 (falling edge):
    //   xA' - uA fA(xA') = (1 - sA - uA) xA + (rA + uA) fA(xA) + inA v - a3 fB(xB)
    //   xB' - uB fB(xB') = (1 - sB - uB) xB + (rB + uB) fB(xB) + b1 fA(xA')
    //   vA = muA0 fA(xA') + muA1 fA(xA)
    //   vout = Aout vA (1 + k3out vA^2)
    // with sA = a1 + a2 + a3 + dA + lossA, rA = a1 + a3, sB = b1 + dB + lossB
    // and rB = b1, as in lib/biquad.tcl. inA is the input term as measured,
    // and vA the mean of A's output over the period, which is lower in the
    // update phase than in the hold. Each f is an amplifier output settled
    // over its phase, and the node that holds keeps its amplifier settling
    // towards its own state.
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            xa = 0.0;
            xb = 0.0;
            oa = 0.0;
            ob = 0.0;
            va = 0.0;
        end else begin
            real start;
            ob    = settle(ob, amplify(xb, AB, k3B, swingB), residueB);
            start = oa;
            xa    = node_update(xa, start, sigmaA, refreshA, uA, AA, k3A, swingA,
                                residueA, inA * vin - a3 * ob);
            oa    = settle(start, amplify(xa, AA, k3A, swingA), residueA);
            va    = muA0 * oa + muA1 * start;
        end
    end

    always @(negedge clk) begin
        if (!rst) begin
            real start;
            oa    = settle(oa, amplify(xa, AA, k3A, swingA), residueA);
            start = ob;
            xb    = node_update(xb, start, sigmaB, refreshB, uB, AB, k3B, swingB,
                                residueB, b1 * oa);
            ob    = settle(start, amplify(xb, AB, k3B, swingB), residueB);
        end
    end

    always @* vout = Aout * va * (1.0 + k3out * va * va);

endmodule
