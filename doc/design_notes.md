# ansa-biquad design notes

Each entry is a design failure met while building the circuit, with its cause
and the fix that was made.

## 1 Common mode pulled to VOCM by the precharge

Cause: the UGA output sits 0.26 V below its input at tt. A branch capacitor
with its top plate precharged from the amplifier output moves the X common
mode toward VOCM at every update.
Fix: top plates are precharged to VCMI and bottom plates to the
opposite-side output of the same amplifier, which carries the state without a
common-mode step (`blocks/scnet.sp`). The X common mode settled at 0.925 V
against VCMI of 0.91 V in a first run with ideal phases.

## 2 Top-plate parasitics damp the state

Cause: the parasitic of every top-plate node is precharged to VCMI and loses
its share of the state each update, about 1.1 % of node A and 1.8 % of node
B, against a designed damping of 4.8 %.
Fix: the branch capacitors of each side share one top-plate node with one
switch pair, and the coefficient script counts the loss beside C2. Node
totals went to about 1.7 pF and 1.1 pF so that C2 stays one whole unit.

## 3 UGA gain versus pair width

Cause: the gain goes as the square root of the pair-to-load width ratio, so a
pair of W = 15 um gave a static gain of 0.986 and a state-carrying gain of
0.976 at mid code, outside the trim range of about 1.5 %.
Fix: pair width 16 um, static gain 1.013 and state-carrying gain 1.004 at
code 16 at tt. The bias replica of the pair followed (W = 4 um).

## 4 Phase generator cost in simulation

Cause: output drivers of clkinv_16 and inv_8 cells put about 600 BSIM4
devices into the clock generator, which made one 480 ns bench take minutes.
Fix: drivers sized to the real switch loads of 30 to 110 fF.

## 5 UGA gain over corners beyond the trim range

Cause: the load's body effect sets the gain, and VSB of the loads is VOCM -
VPW. VOCM from the replicas is 0.43 V at ss_cold, 0.62 V at tt and 0.80 V
at ff_hot, so the state-carrying gain runs from 0.996 to 0.991 at ss_cold,
1.010 to 0.996 at tt and 1.046 to 1.027 at ff_hot over the codes 0 to 31
(uga bench inside the step runs). The trim covers tt only; ss_cold clamps at
code 0 and ff_hot at code 31.
Fix: none yet. The q rows at ff_hot stand in the pending list with their
figures. A VPW span that follows VOCM, or a VOCM that moves less over
corners, is the next attempt.

## 6 Trim search out of range

Cause: a target outside the trim range stopped the step and wake benches with
an error, so no filter figure was printed at ff_hot.
Fix: the search takes the end code nearer the target, as the saturated trim
itself would, and the benches print `trim_clamped`.

## 7 Measure on an expression

Cause: `meas tran ... avg {expression}` is not ngspice syntax, so every
step and wake run of the first sign-off attempt ended with an error after
its whole transient.
Fix: the common modes are formed with `let` first and measured as vectors.

## 8 Offset in the state-carrying gain

Cause: with mismatch the integrator state decays toward an offset, so the
ratio of two samples was meaningless and the uga bench stopped.
Fix: three samples six periods apart, whose differences cancel the offset.

## 9 Amplitude in the state-carrying gain

Cause: a state of 85 mV on the X nodes gave a state-carrying gain 1.7 % lower
than one of 43 mV, through the UGA's compression.
Fix: the input pulse of the uga bench was halved to 150 mV, so the trim is
picked at the small-signal gain.

## 10 Q of 11.9 at tt with a trimmed UGA A

Cause: the whole circuit rang at 4.08 MHz with Q 11.9 (step, tt, code 17)
while the uga bench put the retention of integrator A on its design value.
Integrator B lost 0.6 % per period instead of the estimated 1.8 %: its
retention read 0.9936 when clocked by the phase generator and 0.9893 with
ideal bench phases of the same widths, gaps and lead. The difference is
the switch charge of the X-side top-plate switches, whose split between the
X node and the top plate depends on the shape of the gate edges and on the
driver behind them. The trim saw integrator A alone, on bench phases.
Fix: the uga bench runs two copies of the core, each clocked by its own
phase generator, and measures both retentions. The trim aims the product
pA pB, the squared pole radius that alone sets Q for a given f0, at the
value of f0 = 4.00 MHz and Q = 8 (`trim_gain`).

## 11 Drift and even-order terms in the retention

Cause: a single run read retention B as 0.9927 where runs with pulses of
both signs read 0.9936. The X common modes and VCMI settle for hundreds of
nanoseconds after the clock starts, and the state carries even-order terms,
both of which a three-sample fit takes for decay.
Fix: the uga bench runs its transient twice with opposite pulses
(`alterparam sign`) and takes half the difference, which cancels offset,
drift and even-order terms. The transient is 169 ns long.

## 12 Shared phase generator in the bench

Cause: one phase generator driving both bench copies read retention B as
0.9820 against 0.9845 with one generator each: the doubled gate load slows
the edges and moves the switch charge. Phase-line loading moves Q by about
5 % at tt.
Fix: each copy has its own generator, as in the macro. The drawn phase
lines will move the retention again, which the trim absorbs at test.

## 13 Top-plate switch settling at ss_cold

Cause: at ss_cold the X nodes sit at 0.85 V with VDD = 1.62 V, where the
nfet_01v8_lvt of the top-plate gate has 36 kOhm and the pfet_01v8_lvt of
W = 8 um 4.9 kOhm (dc bench of one device). The update settled with a time
constant of about 1.5 ns into a phase of 6 ns, and the loop coefficient
a3 AB read 0.205 against 0.303 at tt, so the step rang at 2.95 MHz.
Fix: the top-plate gates are doubled to nfet W = 4 um and pfet W = 16 um,
and the drivers of p1eb and p2eb to clkinv_8. The update now settles with
about 0.8 ns and a3 AB reads 0.259; the rest of the shortfall at ss_cold
is UGA gain (0.974 static) and larger switch losses, and stands in the
pending list.

## 14 Damping from estimated parasitics

Cause: C2 of one unit was chosen with estimated top-plate losses of 1.1 %
(A) and 1.8 % (B). With the larger switches the uga bench measured
retentions of 0.9623 (A) and 0.9847 (B) at tt, code 16, a pole product of
0.9476 against 0.9521 for Q = 8, which would have pushed the trim to its
end.
Fix: `scripts/coefficients.tcl` takes the measured retentions and redraws
C2 as one square cap of 3.49 um (24 fF), with C22A grown to keep the node
total. The uga bench then read a product of 0.9522 at code 16, with
`trim_gain` from 1.0065 (code 0) to 0.9922 (code 31).

## 15 Trim of the mismatch samples

Cause: each mismatch sample searched its trim on the uga bench, whose
devices are other instances than the macro's and so take other draws. The
code then followed an unrelated amplifier (code 0 and code 27 in two
samples), which is no trim of the sampled macro.
Fix: a sample takes the code of its corner, searched on a copy of the
header with the mismatch switch off, as the q_mismatch and f0_mismatch rows
ask ("after the corner's trim"). `trim_from_corner` says so in each run.

## 16 f0 and Q at ss_cold

Cause: at ss_cold the step rang at 3.64 MHz with Q 4.54, the trim clamped
at code 31. The uga bench's trim_gain reads 0.965 at code 0 and 0.970 at
code 31, so the pole product stays 3 % below its target at every code. Runs
of one core copy with its phase generator and pulses of both signs (code
17) read the loop terms a3 AB = 0.259 and b1 AA = 0.449 against 0.303 and
0.491 at tt: the static UGA gain is 0.974 there, and the switch losses at
1.62 V and -40 C are larger.
Fix: none yet; f0 and q stand in the pending list at ss_cold with these
figures. The next attempts are X-node levels away from the point where both
devices of a transmission gate are weak, and a UGA gain that holds at the
low VOCM of ss_cold.

## 17 Cost of the trim search

Cause: the bracketing search ran the clocked uga bench three to five times
for every step and wake run, 412 CPU-seconds of a tt step bench whose
whole-circuit run took 503 (CPU times of one tt step run).
Fix: the code is placed on the static gain of all 32 codes from one dc run
(`benches/uga_dc.sp`, about 2 CPU-seconds) and confirmed by at most two
clocked runs (doc/design_review.rst section 3.2).

## 18 Sequencer through d_cosim

Cause: with the sequencer as RTL in d_cosim the tt step run took 553.6
CPU-seconds against 502.7 in transistors, and Q read 8.297 against 8.418.
Any XSPICE device in the deck doubled the timepoints of the whole circuit.
Fix: none. The step and wake benches keep the transistor sequencer.

## 19 Bootstrapped switch stress at 1.98 V

Cause: the first cut of `blocks/bootsw.sp` (bench `benches/bootsw.sp`, one
switch of each side on the clkgen phases, start from 0 V, 12 periods) read
a worst VDS of 2.075 V at ff_hot and 2.117 V and 2.151 V at the fast -40 C
and slow -40 C crossings with 1.98 V, against 1.98 V. At ff_hot the first
boost kicks the boot capacitor's bottom plate about 0.13 V below VSS, and
the phase lines overshoot VDD by up to 35 mV. At 1.62 V every device stays
within 1.77 V, and the transfer settles to 0.021 % at ss_cold.
Fix: none yet. The switch is not in the network, and its cell and bench
are not in the sign-off configuration until the stress is met.
