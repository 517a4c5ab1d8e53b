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
Fix, in part: a cascode pfet (W 0.42, L 0.15, gate on VSS, n-well on its
own source) now sits between the gate pull-up and the gate, so the gate
dip at turn-on no longer reaches the pull-up. The top-plate-to-gate
stress at 1.98 V fell from 2.075, 2.117 and 2.151 V to 2.017 V (ff_hot),
2.023 V (fast, -40 C) and 2.035 V (slow, -40 C). The rest comes from the
phase lines themselves: with both switches taken out of the bench, p1eb
still peaked at 2.037 V and dipped to -0.044 V at slow process, -40 C and
1.98 V, an 80 ps bump in the last inverter stage of `blocks/clkgen.sp`
while p1e rises. At 1.62 V every device stays within 1.70 V and the
transfer settles to 0.022 % at ss_cold (`signoff sim` of the bootsw bench
on a configuration that adds the cell, at the corners and crossings).

A trial step run at ss_cold with all eight top-plate gates replaced by
this switch read f0 3.696 MHz, Q 6.41 and a clamped trim gain of 0.905,
against 3.659 MHz, 5.03 and 0.965 with the transmission gates. The X
common mode fell from 0.854 to 0.748 V. Each update injects -4.1 to
-5.8 fC into the X node, and the booster's bottom-plate side takes about
11 fF worth of charge from the top plate in each phase. The switch stays
out of the network until a clock booster that takes no charge from the X
node and a clkgen without the overshoot are built.

## 20 Diode-set output level, two attempts

The levels of section 5 of the architecture were tried with a wide lvt
diode (nfet_01v8_lvt, W 960, L 0.5, in weak inversion) in the VOCM chain of
`blocks/bias.sp`, whose drop falls from ss_cold to ff_hot where the IR drop
of xro1 and xro2 rises. Neither candidate was committed. Their figures
come from `signoff sim signoff/biquad.toml bias` and from the trim search of
`lib/bench.tcl` run alone on the candidate netlist.

- Attempt 1 put the diode between VOCM and vt with 1 um of res_high_po,
  fed vpwtop from one pfet unit through 84 um of res_high_po above VOCM,
  lengthened the string segments to 24 um and made every selector switch
  of the upper half a transmission gate.
- Attempt 2 kept the present trim string and put the diode below 5 um and
  13 um (then 20 um) of res_high_po, with vpwtop between them.

The table gives the levels and clocked gains that were read (code 16,
clocked gain from the uga bench).

| candidate             | corner  | VOCM  | VCMI  | static gain, codes 0/16/31 | clocked gain, code 16 | code placed      |
|-----------------------|---------|-------|-------|----------------------------|-----------------------|------------------|
| attempt 1             | ss_cold | 0.687 | 0.890 | 1.0049 / 0.9964 / 0.9817   | 0.9920                | 7                |
| attempt 1             | tt      | 0.729 | 0.972 | 1.0327 / 1.0176 / 0.9920   | 0.9948                | 11               |
| attempt 1             | ff_hot  | 0.794 | 1.083 | 1.0427 / 1.0224 / 0.9861   | 0.8624                | 0, clamped       |
| attempt 2, 20 um      | ss_cold | 0.645 | 0.806 | 1.0008 / 0.9945 / 0.9851   | 0.9841                | 0, clamped       |
| attempt 2, 20 um      | ff_hot  | 0.793 | 0.969 | 1.0594 / 1.0468 / 1.0280   | 0.9990                | 15               |

Attempt 1 kept VDD - VB1 at 0.173 V at fast process, 85 C, 1.62 V and code
0. No candidate placed a code inside the range at both ss_cold and ff_hot.

Cause, read from the waveforms of the clocked uga bench at code 16:
- At ff_hot the X nodes sit 0.05 V below VCMI while they take charge and
  about 0.15 V above it while they hold. The jump comes when the X-side
  transmission gate opens, and its 16 um pfet is the larger device. The
  tail follows the input common mode, so in the hold phase the pair's VDS
  falls to the output level minus VCMI minus 0.15 V plus VGS1. With VCMI -
  VOCM at 0.18 V (present circuit) the pair keeps 0.40 V there. At 0.29 V
  (attempt 1) it keeps 0.30 V, and the UGA passes 0.0185 V for 0.0204 V.
- At ss_cold the present circuit holds the X nodes at 0.75 to 0.79 V and
  the tail node at 0.074 to 0.10 V, so the tail device is below its
  saturation voltage and the UGA output settles over 6 ns after each edge.
  Attempt 1 raised VCMI there to 0.89 V and cut the dynamic loss from 1.3 %
  to under 0.1 %.
- Static curves of both candidates were not monotonic at one code of
  three runs (code 16 or 17 of 32), which stops the trim search. The
  present circuit did not show it in CI.

A dc sweep of VPW about VOCM with the pair's VDS held (replica p-well on
VPW, present bias) moved the static gain by 3.4 % at ss_cold, 4.7 % at tt
and 5.4 % at ff_hot over VPW - VOCM from -0.7 V to +0.3 V. At -40 C the
body effect of the loads is too weak for a span of ±2 % within 0.3 V of
forward bias.

Fix: none yet. `blocks/bias.sp` and `blocks/trimdac.sp` were left as they
were. The X-node jump belongs to the X-side switch, so the levels must be
set again once the boosted switches of finding 6 are in the network: VCMI
high enough at ss_cold to keep the tail saturated, and VCMI - VOCM at
ff_hot no larger than the pair's headroom at the X-node peak allows.

## 21 Q against the integration tolerance

The tt step run was repeated through `signoff sim` with `reltol=1e-4` added
to the [spice] options (`method=gear reltol=1e-4`, a copy of the
configuration on commit e82336c) beside the default run of the same
commit. Both placed trim code 16 (trim gain 1.0002 and 1.0000).

| run              | f0         | Q     | X common mode | time points | CPU, step run | CPU, trim search |
|------------------|------------|-------|---------------|-------------|---------------|------------------|
| default          | 4.0655 MHz | 8.418 | 0.9254 V      | 36,524      | 683 s         | 192 s            |
| reltol 1e-4      | 4.0619 MHz | 8.283 | 0.9275 V      | 78,149      | 1218 s        | 362 s            |

Q moves by -1.6 % and f0 by -0.09 %, so Q carries more than 1 % of
numerical spread at the default tolerance. The tighter option costs 1.8
times the CPU time of the step run and 1.9 times that of the trim search.
Fix: none yet. With the tighter option CI would take about twice its
present CPU time and could not end within 120 minutes on 2 cores, so the
default stays until the runs are cut. The 1.6 % is read as a numerical
uncertainty of every Q figure in the meantime.

## 22 Gain of the drawn UGA

Cause: with the extracted UGA and bias in the step and wake runs, the
trim clamped at code 31 at tt (trim gain 1.0051, Q 9.18) and at ff_hot
(1.0076, Q 8.95). The uga bench at tt, code 16, read a clocked gain of
1.0128 on the drawn cell against 1.0002 on the schematic, and the static
gain of the span bench of `signoff/uga.toml` rose by 0.8 % at tt, 1.2 % at ff_hot and
0.5 % at ss_cold. The cell draws the pair as 8 fingers of 2 um and the
loads as 4 fingers of 2.5 um, where the schematic had single devices of
W 16 and W 10, so the kit's models see other widths.
Fix: the loads are 4 fingers of 2.57 um (W 10.28) in `blocks/uga.sp` and
`layout/uga.tcl`. With 2.54 um the clocked gain at tt, code 16, was 1.0053
and the trim placed code 26, from which 2.57 um was set. The figures with
2.57 um are in the README's table.

## 23 CPU time of the whole-circuit runs

The ring fit of the step bench now spans release + 100 ns to release +
1.6 us, and the record ends at 2.8 us. The wake record ends at 5.25 us,
one period of f0 after the 5 us settling limit, and the pd bench steps at
0.2 ns instead of 20 ps. Each cut was compared before and after on the
same frozen blocks (`signoff sim` of step, wake and pd at tt and ss_cold,
trim codes unchanged). The table gives the largest moves.

| figure              | tt, before and after | ss_cold, before and after |
|---------------------|----------------------|---------------------------|
| f0 (MHz)            | 4.0655, 4.0652       | 3.6610, 3.6594            |
| Q                   | 8.418, 8.365         | 5.077, 5.027              |
| settle (us)         | 3.520, 3.525         | 2.666, 2.673              |
| gain (dB)           | -0.260, -0.259       | -6.866, -6.869            |
| pd_current (uA)     | 0.829, 0.763         | 0.711, 0.659              |
| step run (CPU-s)    | 781, 589             | 848, 673                  |
| wake run (CPU-s)    | 1172, 983            | 1306, 1122                |
| pd run (CPU-s)      | 164, 24              | 210, 33                   |

Q moves by at most 1.0 %, against a tenth of its ±15 % limit. The pd
current at the 0.2 ns step reads the charge taken at the clock edges about
8 % lower than at 20 ps, which is a tenth of its limit. The record of the
step run ends at 2.8 us rather than 2.6 us because the extracted bias
raises READY to 1.01 us at tt and 1.14 us at ss_cold, and the fit window
must fit after it. The clocked uga bench keeps its five periods: at
ss_cold its trim gain read 0.965, 0.962, 0.958 and 0.954 over five, four,
three and two periods, several codes apart.

## 24 Output level and pair ratio, third attempt

The third attempt asked whether any set of levels within the headroom can
place the static gain of ss_cold and ff_hot inside one trim range. A dc run
of one UGA on bias and trim string (code 16, schematic cells, candidate
netlists under build/, not committed) took the diode chain of attempt 2
(xro1 5 um, xro2 4 to 14 um, the W 960 lvt diode) and doubled the tail
(W 80, mirror master W 10), which lowers the tail's saturation voltage at
ss_cold from 0.088 V to 0.066 V.

| corner  | VOCM  | VCMI  | VDD - VB1 | pair VDS | static gain, code 16 |
|---------|-------|-------|-----------|----------|----------------------|
| ss_cold | 0.646 | 0.828 | 0.213     | 0.525    | 0.979                |
| tt      | 0.695 | 0.887 | 0.348     | 0.509    | 1.008                |
| ff_hot  | 0.768 | 0.974 | 0.441     | 0.505    | 1.027                |

With xro2 at 4 um and 8 um the ss_cold gain stayed at 0.978. The pair's
VDS is equal at every corner here, and ss_cold still sits 2.9 % below tt:
its overdrive is 0.089 V against 0.135 V at tt, and nearer weak inversion
the gain of the amplifier falls towards 1/n of the pair. VOCM cannot rise
further at ss_cold, because VB1 = VOCM + VGS of the loads would then leave
the pfet source of the VB1 replica below its saturation voltage of 0.21 V.

The same run with a pair of W 16.4 swept VPW from 0 V to 0.3 V above VOCM
(ideal source, replica p-well on VPW):

| corner  | gain at VPW = 0 V | gain at VPW = VOCM + 0.3 V |
|---------|-------------------|----------------------------|
| ss_cold | 0.9957            | 0.9561 (1.1 V)             |
| tt      | 1.0304            | 0.9858 (1.0 V)             |
| ff_hot  | 1.0515            | 0.9937 (1.1 V)             |

The highest gain that ss_cold reaches and the lowest that ff_hot reaches
are the same to within 0.2 %, so no pair ratio places a code near mid range
at both corners, and VDD - VB1 at ss_cold falls to 0.152 V at VPW = 0 V.
Cause: the constant-gm reference sets an overdrive that falls with the
temperature and the slow process, and the gain follows the inversion
level. The load p-well cannot move the gain further than this spread.
Fix: none. A reference whose overdrive stays flat over the corners is the
next route. The levels, the trim span and the ss_cold rows stay in the
pending list with the figures of the committed circuit.

## 25 IM3 of the model through the Q sensitivity

The model bench (`benches/model.tcl`, `signoff sim signoff/biquad.toml
model` at each corner, extracted UGA and bias) read these parameters and
IM3 at 50 mVrms of differential output per tone.

| corner  | code | AA     | AB     | k3 (1/V2) | swing  | bandwidth | follower | IM3        |
|---------|------|--------|--------|-----------|--------|-----------|----------|------------|
| tt      | 16   | 1.0023 | 0.9981 | -0.729    | 0.525 V | 175 MHz  | 0.880    | -23.3 dBc  |
| ss_cold | 0, clamped | 0.9727 | 0.9519 | -0.913 | 0.477 V | 154 MHz | 0.875 | -24.6 dBc |
| ff_hot  | 21   | 1.0118 | 0.9913 | -0.529    | 0.549 V | 199 MHz  | 0.881    | -25.6 dBc  |

At ff_hot the search placed code 21 between its two clocked runs, so AA
and AB there lie on the line through the retentions of those runs.

Cause: the amplifier compresses by 2.9 % at 0.2 V of differential input
(k3 from a cubic fit over ±0.2 V of the dc transfer, the same within 3 %
over ±0.05 V). Two tones of 70.7 mV peak at the output put about 160 mV
peak on UGA A's output, where the state-carrying gain falls by about 2 %,
and Q follows at about -18 times that (review row 19). The amplitude-
dependent Q makes the products. With k3 set to zero in the same tt run the
products fell to -93 dBc and the tones rose from 49.8 to 61 mVrms; with
half of k3 IM3 read -26.9 dBc, only 3.6 dB better.
Fix: none yet. About -40 dBc needs a k3 near a tenth of today's, or a
network whose Q does not follow the amplifier gain (the bilinear form of
review section 3.4). The im3 rows stand in the pending list with these
figures.

## 26 Split of the ss_cold shortfall

The clocked state-carrying gain was split by cause with
`benches/split_static.sp` (one UGA on bias and trim string, dc) and
`benches/split_settling.sp` (one core copy with its own phase generator,
both pulse signs, a shadow amplifier on the X nodes), run by `make split`.
Losses are weighted as the trim gain weighs A and B (0.432 and 0.568), at
code 16 at tt and code 0 at ss_cold, in % of gain.

| cause                                              | tt    | ss_cold |
|----------------------------------------------------|-------|---------|
| static UGA gain below 1 (split_static)             | -1.53 | 2.09    |
| X-side gates, transfer unsettled                   | -0.04 | -1.00   |
| X-side gates, channel charge (remainder, not read) | -2.97 | -3.99   |
| VCMI-side precharge residual                       | 3.85  | 1.74    |
| UGA output at the sampling instant, loaded         | -3.52 | 0.36    |
| UGA output, unloaded copy below its static gain    | -0.08 | 1.66    |
| branch bottom plates during the update             | -0.29 | -3.08   |
| top plate, X common mode and drift                 | 0.51  | 0.21    |
| one core copy, clocked gain                        | 1.0005 | 0.9799 |

The precharge and output terms are large and cancel; by group the switches
give -2.0 %, the VCMI side -2.1 %, the outputs +2.9 % and the top plate
-0.3 % of the ss_cold change. Ideal phases at the tt timing read 0.6 % lower
at ss_cold than the phase generator, and 0.4 ns more on either phase moved
the gain by under 0.06 %, so the phase widths are no cause.

One core copy reads 0.980 at ss_cold, where the uga bench with its two
copies on one bias reads 0.961 (trim gain at code 0); with one copy
removed the uga bench read 0.986. The network draws a common-mode current
from VCMI, because each top plate leaves the X node about 70 mV below VCMI
and is precharged back. In the clocked uga bench at ss_cold VCMI sat at
0.790 V against 0.863 V in dc, and VOCM at 0.408 V against 0.441 V: the
current leaves the VCMI replica's diode, and the shared tail resistor xrt
takes vt and with it VOCM down. Two copies draw twice the current. A 2 pF
capacitor on VCMI (a copy of the wire load) moved the ss_cold trim gain at
code 0 from 0.961 to 0.966 and the tt one from 1.0000 to 0.9995, so the
drop is a dc load, not a kick.
Fix: none yet. A VCMI source that takes the network's current without
moving vt, and a trim bench with one core on its bias, come first; then the
static gain at the ss_cold levels (entry 24). The split leaves the X-side
channel charge as a remainder of 4 to 7 % between the charge chain and the
retention, which no deck reads directly.

## 27 BIASOK during the supply ramp on the drawn bias cell

Cause: with PD low, xpd1 is the only pull-up of `early`, and it conducts
only once VDD nears its threshold, about 0.75 V on the schematic and 1.0 V
on the drawn cell at tt. Below that `early` sits at the fraction of VDD
that its capacitance sets. The drawn wiring puts about 50 fF on it, mostly
beside nets that stay low (pd, biasok, vss, cdly, st), so it sat near 0.23
VDD against 0.57 VDD on the schematic. The NOR's pull-ups (L 0.15) turn on
at a lower supply than xpd1, and BIASOK couples 5 fF to `pdb`, which
follows VDD. On the extracted netlist at tt, removing only the coupling of
`early` to low nets gave 0.248 V, only that of BIASOK to pdb and vdd 0.424
V, and both 0.036 V.
Fix: the NOR pull-ups xpg1 and xpg2 are L 0.5 like xpd1, so they cannot
conduct at a lower supply than it does, and a 0.1 pF MIM capacitor (xcok)
holds BIASOK low while nothing conducts; half of it still let BIASOK reach
0.13 V. The bias bench (`signoff sim signoff/biquad.toml bias`) reads
ramp_ok_early_v of 0.081, 0.088 and 0.077 V at tt, ss_cold and ff_hot on
the extracted cell, against 0.475, 0.369 and 0.738 V before. BIASOK comes
15 to 45 ns later (biasok_us 0.758, 0.912 and 0.579 us), bias_start moves
by under 0.4 ns, and the levels are equal to five digits.

## 28 Thick-oxide switch on a doubled phase, second attempt

`blocks/bootsw.sp` now holds the second attempt of the boosted top-plate
switch, which replaces the bootstrapped switch of entry 19: an
nfet_g5v0d10v5 (W 3.5, L 0.5) whose gate swings from VSS to a pumped rail
of about 2 VDD. `blocks/boost.sp`, placed once, holds the cross-coupled
doubler (two 1 pF flying capacitors, a 2 pF reservoir) and one level
shifter and driver for each of the two gate phases, all of g5v0d10v5
devices, so the new circuit has no thin oxide at all. The bench
(`benches/bootsw.sp`, `make bootsw`) ran at the three corners and the four
crossings.

| case                 | rail   | ripple | settling | gate gap | open margin | injection X | power  |
|----------------------|--------|--------|----------|----------|-------------|-------------|--------|
| ss_cold              | 2.86 V | 0.11 V | 0.0070 % | 2.22 ns  | 0.255 ns    | -5.33 fC    | 184 uW |
| tt                   | 3.18 V | 0.13 V | 0.0025 % | 1.36 ns  | 0.080 ns    | -6.53 fC    | 235 uW |
| ff_hot               | 3.44 V | 0.15 V | 0.0009 % | 1.02 ns  | 0.009 ns    | -7.54 fC    | 289 uW |
| slow, 85 C, 1.62 V   | 2.85 V | 0.10 V | 0.032 %  | 2.10 ns  | 0.192 ns    | -5.40 fC    | 190 uW |
| fast, 85 C, 1.62 V   | 2.81 V | 0.13 V | 0.0056 % | 1.39 ns  | 0.036 ns    | -5.72 fC    | 189 uW |
| fast, -40 C, 1.98 V  | 3.47 V | 0.15 V | 0.0002 % | 0.95 ns  | 0.030 ns    | -7.67 fC    | 280 uW |
| slow, -40 C, 1.98 V  | 3.55 V | 0.13 V | 0.0010 % | 1.35 ns  | 0.131 ns    | -7.37 fC    | 284 uW |

Every transfer settles to 0.1 % within its phase, the two gate phases never
overlap, and the thick-oxide devices stay below 4.1 V against their 5.5 V
gate rating. The open margin is the time by which the top-plate switch opens
before the late phase falls.

A trial step run with the eight top-plate gates replaced (a copy of the
network with the pump placed once and the rail started at 1.77 VDD) read:

| corner  | f0         | Q     | code       | trim gain | X common mode |
|---------|------------|-------|------------|-----------|---------------|
| ss_cold | 3.734 MHz  | 7.30  | 0, clamped | 0.9657    | 0.784 V       |
| tt      | 3.998 MHz  | 15.36 | 20         | 1.0001    | 0.774 V       |

Cause: the full rail swing on the gate injects 5 to 8 fC per switch, more
than the first attempt's 4 to 6 fC and all of one sign, which pulls the X
common mode down by 70 to 140 mV. The pair's VDS and with it the UGA gain
then move between the short uga bench that places the code and the whole
circuit, so Q at tt landed at 15.4. At ff_hot the level shifter's fall delay
leaves 9 ps of the early-to-late lead of the phase generator.
Fix: none in the network yet. Half-size dummy switches on the X and top-
plate nodes driven by the rail-level complements in `blocks/boost.sp`, a
wider early-to-late lead in `blocks/clkgen.sp`, and C22 set again for the
switch's 2 fF of off capacitance (against 8 to 10 fF of the gate it
replaces) are the next steps. The pump takes 235 uW at tt.

## 29 Model against the transistors at ss_cold and ff_hot

The wake bench runs the model with its own tones, code and release, and
reads the gain at f0 of both (`signoff sim signoff/biquad.toml wake` at
each corner, extracted UGA and bias, on the tree before the BIASOK fix of
entry 27).

| corner  | transistors | model     | difference | model f0 and Q (z-domain, same parameters) | transistors, step |
|---------|-------------|-----------|------------|--------------------------------------------|-------------------|
| tt      | -0.141 dB   | -0.289 dB | 0.147 dB   |                                            | 4.040 MHz, 8.21   |
| ss_cold | -6.821 dB   | -5.164 dB | 1.657 dB   | 3.896 MHz, 4.60                            | 3.656 MHz, 5.06   |
| ff_hot  | -0.636 dB   | -0.124 dB | 0.511 dB   | 4.006 MHz, 8.03                            | 3.993 MHz, 7.61   |

Cause: the model takes the loop coefficients a3 and b1 from the design and
lumps every loss into the state-carrying gains AA and AB, which it reads
from the retentions of the clocked gain bench. Retentions fix the pole
product, and so Q, but not the charge that the under-driven X-side gates
fail to pass at ss_cold, which lowers the loop terms (entry 16) and f0.
The model's f0 therefore sits 6.6 % above the transistors' there. At
ff_hot the retentions of the gain bench put Q at 8.03, where the whole
circuit at the same code reads 7.61, the same difference by which the
code search misses at ff_hot (datasheet section 5): the gain bench runs two
core copies on one bias (entry 26). At tt, where both agree, the match is
0.147 dB.
Fix: none yet. The loop terms a3 AB and b1 AA, read from a clocked run of
one core copy as the split deck does, would carry the switch loss into the
model, and the same one-core bench would serve the trim search.

## 30 UGA at equal overdrive and its levels

The amplifier now runs pair and loads at the same current and near the same
overdrive, so the cubic terms of their transfers cancel and the gain settles
at 0.828 at tt. Dc runs with ideal replicas (tail 400 uA, pair VDS 0.45 V,
VPW at the code-16 tap) set the sizes before the bias was built.

- Pair W 16, L 0.5 and loads W 15.45, L 0.5 (gate areas 8.0 and 7.7 um2).
  Load widths of 15.0 to 15.8 moved k3 from -0.02 to +0.03 /V2 at tt, and
  15.45 puts the three corners between +0.008 and +0.033 /V2.
- Tail W 80, L 0.5 at 400 uA, the density of the old W 40 at 200 uA, so vb2
  keeps its level.
- At equal tail current and pair VDS the code-16 gain of ss_cold sat 1.45 %
  above tt and that of ff_hot 1.29 % below. The drift follows the
  temperature (the loads' body factor) and the supply (the loads' VDS), not
  the inversion level, so current alone could not remove it: the gain moved
  only -0.4 to -1.0 % per 100 uA.

The bias keeps the beta multiplier for BIASOK, the follower sinks and one
unit of the pair VDS, and adds a VGS/R tail reference for every replica and
the tail. Its current stays within 3 % over the three corners (326 to
498 uA at the crossings), because the sense VGS and the poly sheet drift
together. The pair VDS comes
from xrc with two tail-reference units, whose drop follows VGS/R, and one
beta-multiplier unit, whose drop rises with temperature, so VDS runs from
0.43 V cold to 0.56 V hot. That slope makes up the body-factor drift, and
the low cold value keeps VB1 below VDD - 0.15 V at 1.62 V. The trim string
top is a second pair replica at 1.4 times the density, near VCMI, and the
upper half of the selector tree carries transmission gates.

The table gives the figures of `signoff sim signoff/uga.toml span --corner C
--schematic --samples 0` (with `--at temp=85`, `--at temp=-40`, `--at
vdd=1.62` and `--at vdd=1.98` for the crossings), code 16 unless named.

| figure                  | tt     | ss_cold | ff_hot | slow 85 C 1.62 V | fast -40 C 1.98 V | fast 85 C 1.62 V | slow -40 C 1.98 V |
|-------------------------|--------|---------|--------|------------------|-------------------|------------------|-------------------|
| static gain, code 0     | 0.8441 | 0.8376  | 0.8491 | 0.8383           | 0.8426            | 0.8399           | 0.8423            |
| static gain, code 16    | 0.8284 | 0.8281  | 0.8306 | 0.8244           | 0.8300            | 0.8260           | 0.8296            |
| static gain, code 31    | 0.7997 | 0.8043  | 0.8018 | 0.7982           | 0.8078            | 0.8013           | 0.8041            |
| code 16 against tt (%)  | 0      | -0.04   | +0.26  | -0.49            | +0.20             | -0.29            | +0.14             |
| span_pct                | 5.36   | 4.02    | 5.70   | 4.85             | 4.19              | 4.68             | 4.60              |
| k3 (/V2)                | +0.022 | +0.033  | +0.008 | -0.033           | +0.063            | -0.037           | +0.078            |
| pair overdrive (V)      | 0.196  | 0.162   | 0.230  | 0.215            | 0.176             | 0.226            | 0.167             |
| load overdrive (V)      | 0.191  | 0.158   | 0.224  | 0.212            | 0.169             | 0.223            | 0.160             |
| pair VDS (V)            | 0.500  | 0.435   | 0.563  | 0.474            | 0.497             | 0.497            | 0.480             |
| pair Vdsat (V)          | 0.181  | 0.146   | 0.212  | 0.201            | 0.154             | 0.209            | 0.149             |
| pair VDS - Vdsat, peak  | 0.199  | 0.175   | 0.227  | 0.148            | 0.229             | 0.164            | 0.217             |
| tail VDS - Vdsat (V)    | 0.076  | 0.091   | 0.064  | 0.055            | 0.099             | 0.053            | 0.103             |
| tail current (uA)       | 394    | 407     | 397    | 326              | 498               | 377              | 433               |
| VOCM (V)                | 0.700  | 0.631   | 0.768  | 0.673            | 0.700             | 0.702            | 0.685             |
| VCMI (V)                | 0.955  | 0.988   | 0.929  | 0.941            | 0.971             | 0.908            | 1.010             |
| VB1 (V)                 | 1.442  | 1.398   | 1.490  | 1.400            | 1.452             | 1.397            | 1.468             |
| VDD - VB1, code 0 (V)   | 0.296  | 0.173   | 0.426  | 0.178            | 0.461             | 0.186            | 0.441             |
| VPW, code 31 (V)        | 1.054  | 1.075   | 1.038  | 1.038            | 1.065             | 1.014            | 1.100             |
| bench supply (uA)       | 567    | 552     | 609    | 472              | 704               | 578              | 588               |

The peak row reads the pair device that carries more current at 0.15 V of
differential output. It misses 0.15 V by 2 mV at slow process, 85 C and
1.62 V. Into 1 pF a side the output settles to 0.1 % of a 20 mV step in
2.6 to 4.3 ns over the three corners and four crossings (benches/uga_settle.sp
run in ngspice on the sign-off header). The bias bench (`signoff sim
signoff/biquad.toml bias --schematic`) read bias_start 0.074, 0.093 and
0.027 us at tt, ss_cold and ff_hot, and VDD - VB1 of 0.186 V at fast
process, 85 C, 1.62 V and code 0. The drawn uga and bias cells no longer
match these schematics.

## 31 Tail reference out of headroom

Cause: the first tail reference had an nfet_01v8 sense device (W 2, L 1)
and pfet units of L 2. At tt its VGS of 0.81 V and the diode's 0.87 V left
the follower at 0.12 V of VDS and the sense branch's pfet in triode, and
the tail ran at 597 uA.
Fix: an lvt sense device (W 4, L 1), an lvt follower of W 8 and pfet units
of L 1. The sense VGS is 0.60 V at tt and 0.65 V at ss_cold.

## 32 Tail reference stuck at zero current

Cause: the dc runs found the running state, but the transient of the bias
bench after PD release left vb2 and vcmi at 0 V. The start trickle into qd
came from a standard-threshold pfet (W 0.42, L 8) on vp, whose VSG of
0.87 V lies below its threshold.
Fix: an lvt pfet of W 0.42, L 4. The sense node settles to 1 % within
0.10 us of PD release at ss_cold.
## 33 Undamping branches for an amplifier gain of 0.86

At equal overdrive the UGA is linear but its gain is about 0.86, and with
the refreshed fractions of the LDI network (about 0.37 of node A and 0.48
of node B) that loss put the poles far inside the radius of Q = 8. C2 of
node A is replaced by an undamping branch, and node B gets one too.

An undamping capacitor is precharged with its top plate at VCMI and its
bottom plate at the opposite-side output, -f(x), so it carries C f(x). In
the update its top plate joins the X node and its bottom plate moves to
the same-side output, f(x'), and then carries C (x' - f(x')). A refresh
branch (C1 and C3 on A, C4 on B) carries C f(x) in and C (x' - v) out,
where v is its input in the update: the signal on C1, -fB(xB) on C3 and
fA(xA') on C4. A top-plate parasitic carries nothing in and Cpt x' out.
Charge conservation on one side of the node, with C22 counted twice
because it floats between X+ and X-, then gives

    xA' - uA fA(xA') = (1 - sA - uA) xA + (rA + uA) fA(xA) + a1 v - a3 fB(xB)
    xB' - uB fB(xB') = (1 - sB - uB) xB + (rB + uB) fB(xB) + b1 fA(xA')

with rA = a1 + a3, sA = rA + dA, rB = b1 and sB = b1 + dB, each fraction
taken of its node total, which holds uA and uB. For a linear amplifier the
retention is p = (1 - s - u + (r + u) A) / (1 - u A), which stays at 1 for
u = ((1 - A) r + d) / (2A - 1). The loop terms become gA = a3 AB / (1 - uA AA)
and gB = b1 AA / (1 - uB AB). Node B is taken lossless on its own (pB near
1), so node A carries the damping of Q, and B's swing at f0,
gB / |1 - pB/z|, is 0.7 of A's. In the search every set of unit counts gets
node totals solved in closed form for exact poles. C1 is part of A's
refresh at a gain below one, so its size for 0 dB moves pA, and the totals
are solved again each time C1 is resized (the script of the first network
let C22 absorb C1 on the assumption that it did not move the poles).

The chosen network (`make coefficients`, unit 4 x 4 um cap_mim_m3_1) is
listed below.

| branch              | units          | capacitance | fraction  |
|---------------------|----------------|-------------|-----------|
| C1 input            | 2 and 2.91 um  | 80.9 fF     | a1 0.0574 |
| C3 feedback of B    | 26             | 832 fF      | a3 0.5901 |
| undamping of A      | 4              | 128 fF      | uA 0.0908 |
| C4 from A           | 13             | 416 fF      | b1 0.2949 |
| undamping of B      | 3              | 96 fF       | uB 0.0681 |

Both node totals are 1.41 pF, C22A is 142.9 fF (halves of 5.98 um) and
C22B 407.6 fF (halves of 10.10 um), estimated for CpA = CpB = 64.15 fF and
CptA = CptB = 19 fF. The retentions at AA = AB = 0.86 are pA 0.95796 and
pB 0.99388. The poles sit at 4.000 MHz and Q 8.000, the gain at f0 is
0.0005 dB, and B swings 0.693 of A.

The sensitivities of Q from the z-domain poles of this set are listed
below.

| cause                                   | Q change          |
|-----------------------------------------|-------------------|
| common gain error eps of both UGAs      | 25.1 eps          |
| the same on equal swings (swing 1.0)    | 23.5 eps          |
| the first network at a gain of 1.00     | 18.3 eps          |
| gain mismatch AA/AB - 1                 | 4.1 per unit      |
| 1 % more undamping capacitor on A       | +1.49 %           |
| 1 % more undamping capacitor on B       | +1.04 %           |

The split of the undamping between the nodes barely moves the gain
sensitivity or IM3. With 2 units on A and 5 on B (node B then grows by
3 % a period on its own) the unit errors move Q by 0.76 % and 1.73 %, with
4 and 3 by 1.49 % and 1.04 %, which is the smaller sum of squares.

A two-tone run of the behavioural network (`biquad::two_tone`, one sample
per phase, y = A x (1 + k3 x^2) in both amplifiers, 3.95 and 4.05 MHz at
50 mVrms of differential output each) gave the IM3 below. The first
network at a gain of 1.00 with k3 = -0.73 /V^2 read -23.5 dBc.

| k3 (1/V^2) | IM3       |
|------------|-----------|
| 0          | -162 dBc  |
| +0.05      | -43.7 dBc |
| -0.05      | -44.1 dBc |
| +0.08      | -39.4 dBc |
| -0.08      | -40.2 dBc |

Only the schematic was run with the new network, and on the unity-gain
amplifier of the first circuit, so its figures say nothing of the design
(`signoff sim signoff/biquad.toml uga --corner tt --schematic --samples 0`).
The uga bench read retentions of 1.0899 (A) and 1.0481 (B), where the
model gives 1.085 and 1.059 at a gain of 1.00: both nodes grow, as an
undamping branch must at unity gain. The undamping bottom plates follow
the opposite output in the precharge and the same-side output in the
update within 0.1 mV. The X common mode steps by 85 to 95 mV between the
update and hold phases, as it does in the first network.
Fix: the uga bench constants, the SystemVerilog model, the model's state
gains, the noise estimate and the integrator timing comparison still use
the first network's equations and must follow the implicit update. The
measured retentions of one core copy at tt, ss_cold and ff_hot replace the
placeholder rows of the coefficient script once the amplifier is sized.

## 34 Design gain of 0.8206 from the one-copy bench

Cause: the network of entry 33 was solved for a UGA gain of 0.86. The
one-copy bench (benches/uga.sp at tt, code 16, on the first equal-overdrive
core) read a trim gain of 0.954, so the clocked core ran 4.6 % below the
gain that the network assumed, beyond the trim's reach of 2 % each way.
Fix: the network is solved for a design gain of 0.8206, the gain that
makes that run's pole product meet the radius of Q = 8. The unit counts
became C1 2 units and a 3.3 um square (85.8 fF), C3 27, undamping of A 6,
C4 14 and undamping of B 5, with C22A halves of 5.62 um and C22B halves of
9.80 um. A design gain of 0.8238 moved the counts to C3 23 and 5 units of
undamping on A for 0.4 % of gain that the trim takes anyway, so it was not
kept.

## 35 Reading the ring while VCMI recovers

Cause: the one-copy bench released the integrators 10 ns into the run and
fitted periods 5 to 15. At ss_cold the first clock phases pull VCMI down
from 0.99 V to 0.83 V, and it takes about 250 ns to recover, so the fit
read a moving common mode (residual 0.0068, q_core 11.4 against 9.99
once settled).
Fix: the bench holds the integrators in reset for 16 periods, as the
sequencer does in the macro, and fits periods 21 to 31. The fit residual
at ss_cold fell to 0.0003.

## 36 Finger counts of the UGA schematic

Cause: the schematic UGA had one device of W 16 per pair side, the drawn
cell eight fingers of W 2. The kit's models are binned by the width of one
finger, so the two differed: at tt the static gain at code 16 read 0.8284
on the schematic and 0.8266 on the drawn cell, and the trim span 5.36 %
against 4.28 % (uga_dc.sp through `signoff sim signoff/uga.toml span`).
The one-copy bench on the schematic put the trim gain at 1.0039 (tt),
1.0078 (ss_cold) and 0.9992 (ff_hot).
Fix: the schematic devices carry the drawn finger counts (nf 8, 4 and 10).
The schematic then reads 0.8263 and 4.28 % at tt, within 0.04 % of the drawn
cell, and the match of the drawn cell still passes. The dc deck reads the
operating point from probe copies of the schematic devices, so it runs on
the drawn cell too.

## 37 Top-plate switches of integrator A

Cause: with the drawn finger counts, the one-copy bench at code 16 read
loop_a 0.500 at ss_cold against 0.541 at tt, and q_core 6.99, 9.41 and
13.72 at ss_cold, tt and ff_hot (trim gains 0.9959, 1.0053 and 1.0153).
A's X-side and precharge gates (nfet W 4, pfet W 16 L 0.35) were sized for
0.6 pF of branches, and A's branches now hold 1.15 pF, twice B's, so the
update of A did not settle at ss_cold.
Fix: A's top-plate gates are twice B's width (nfet W 8, pfet W 32). The
same bench then read the figures below. Three times B's width raised
loop_a at ss_cold to 0.537 but lowered pA at tt to 0.959 (q_core 7.36),
from the larger junctions on the top plates, so the double width was kept.

| corner  | pA      | pB      | loop_a  | loop_b  | f0_core   | q_core | trim gain |
|---------|---------|---------|---------|---------|-----------|--------|-----------|
| tt      | 0.96289 | 0.98961 | 0.54212 | 0.27666 | 4.024 MHz | 8.19   | 1.0006    |
| ss_cold | 0.96238 | 0.99259 | 0.53011 | 0.27896 | 3.991 MHz | 8.56   | 1.0025    |
| ff_hot  | 0.95947 | 0.99271 | 0.54105 | 0.27094 | 3.977 MHz | 8.02   | 1.0003    |

These retentions replace the placeholder rows of scripts/coefficients.tcl.

## 38 Q of the mismatch samples

Cause: five fixed-seed mismatch samples at tt on the corner's code 20
(`signoff run signoff/biquad.toml` on commit 0b4919a, step bench, extracted
UGA and bias) read Q 5.774, 8.733, 8.161, 7.985 and 7.735 against 8.05
without mismatch, so the first sample misses the lower limit of 6.8. Q
moves by 28 times a common gain error of both UGAs. Pair and loads carry
the same current, so the gain is about Vov2 / Vov1 and a threshold offset
between them moves it by dVt / Vov. With 8 um2 of gate (pair W 16, L 0.5)
a threshold spread of a few mV at 0.2 V of overdrive gives about 1 % of
gain, and Q about 2 on its own. Holding every sample within 6.8 to 9.2 at
the corner's code needs the common gain within about 0.2 %, which would
take a gate area about 25 times larger, and the X nodes cannot carry that
input capacitance at 64 MHz.
Fix: none in this revision. A network whose Q does not follow the UGA gain
(the bilinear form of doc/design_review.rst section 3.4, Q change 0.05 per
gain error) or a trim of each part is the route. f0 of the same samples
spans 3.927 to 3.987 MHz, within its limits.

## 39 Wake-up envelope at ff_hot

Cause: in the same run the wake bench at ff_hot gave no settling time. The
fit of the envelope's approach left an rms residual of 0.60 % of the final
amplitude against 0.25 %. The envelope overshoots to 1.009 of its fitted
final value at 3.5 us and falls to 0.990 at 5.1 us, still moving at the end
of the record, while the supply current is flat from 0.5 us on. At tt and
ss_cold the residual is 0.17 % and 0.10 %, and settle reads 3.54 and 3.70 us.
With C22 of entry 41 (commit 8af3731) the residual at ff_hot is 0.50 %,
the envelope reaching 1.007 at 4.3 us and 0.997 at 5.1 us.
A wake run at ff_hot with the X nodes, both UGA outputs, their common
modes, VCMI, VOCM and VPW saved (the deck's save line widened for that run
only, not committed) shows the same slow swing on every node of the
network, +1.6 % at 4.25 us and back at 5.25 us, while every common mode and
level stays within 1 mV from 0.75 us on. The X nodes sit at 1.063 V there,
125 mV above VCMI.
Fix: none yet. The slow mode is not the band-pass's own (tau 0.61 us), and
the levels do not carry it, so its source is still to be found.

## 40 Clocked gain against the supply

Cause: the one-copy bench at code 16 on the crossings (extracted UGA and
bias, C22 of entry 41) read trim gains of 0.984 at slow process, 85 C,
1.62 V, 1.0218 at fast process, -40 C, 1.98 V, 0.945 at fast process, 85 C,
1.62 V and 1.0325 at slow process, -40 C, 1.98 V. Against 1.0106 at ff_hot
and 1.0052 at ss_cold, the clocked gain moves by 6.5 % at fast process and
2.7 % at slow process between 1.62 and 1.98 V, beyond the trim's reach of
about 2 % each way.
Fix: none yet. The levels that follow the supply (VOCM 0.70 V at fast
process and 1.62 V against 0.78 V at 1.98 V) are the first suspect.

## 41 C22 against the extracted X nodes

Cause: C22 was predistorted for 64.15 fF of parasitic on each X node (41.2 fF
of UGA input and 22.95 fF of switches and wiring, estimated). A's top-plate
gates are now twice as wide (entry 37), and the step bench on the extracted
UGA and bias (`signoff run` on commit 0b4919a) read f0 3.980, 3.946 and
3.928 MHz at tt, ss_cold and ff_hot after trim, 0.5 to 1.8 % low, and the
wake bench's gain at ff_hot was -1.40 dB against -1.5 dB.
Fix: the coefficient script takes 82 fF a node, the parasitic that moves
the f0 of the extracted core to 4.00 MHz, and solves C22 again for the same
node totals (C22A halves 5.42 um, C22B halves 9.68 um). The one-copy bench
at code 16 then reads f0_core 4.053, 4.016 and 4.005 MHz and trim gains
1.0069, 1.0052 and 1.0106, and the step bench after trim f0 4.030, 4.000
and 3.976 MHz with Q 7.96, 7.79 and 7.65 at codes 22, 22 and 24 (commit
8af3731's tree, extracted UGA and bias).

## 42 Settling of the switches and amplifier outputs

Cause: the settling bench (benches/switch_settle.sp, `make settling
SIMFLAGS=--schematic`, commit 61d6246's tree at codes 16, 0 and 21) holds
each phase of two periods of a ring for 48 ns and reads every node at the
end of its normal phase against the held value. At ff_hot every residue is
below 1e-3 (at most 4.4e-4). At tt the X node of B reads -2.5e-3 and UGA B's
output -2.8e-3 in phase 2, and the part across each switch is at most
4.3e-4, so UGA A's output under its phase-2 load of about 1.6 pF a side is
the limit. At ss_cold 19 of 20 residues exceed 1e-3, the largest -1.7e-2 on
UGA B's output, and the network settles with a time constant of 1.5 to
2 ns. Doubling all eight switch groups together left -6.8e-3 on X of B and
-7.4e-3 on UGA B's output at ss_cold.
Fix: none yet. The amplifier outputs need more drive or bandwidth at
ss_cold before the switches are widened (the widths that the bench
estimates for the switches alone are in its run notes).

## 43 IM3 of the transistors against the model

Cause: the whole circuit's two-tone run at tt (`make two-tone` on the tree of
commit 0b4919a, before the C22 of entry 41, code 20, extracted UGA and bias,
24 us of transient, 5127 CPU-seconds) read tones of 48.53 and 47.61 mVrms and
IM3 of -33.4 dBc. The model run with the same tones, levels and READY time
read -45.0 dBc. The model misses the transistors by 11.6 dB, far beyond the
3 dB that its im3 row needs to count.
Fix: none yet. The model's amplifier holds a static cubic term (k3 0.035
/V^2 at tt) and settles each phase with one time constant, so the dynamic
compression of the outputs under their load (entry 42), B's swing and the
follower's large-signal transfer are the terms to be added and checked
against this run.

The split deck of entry 26 now runs on the present network (benches/
split_settling.sp, tt, code 16, commit 61d6246's tree, schematic). Its
figures there belong to the first network: at tt A's clocked gain reads
0.828 with the phase generator and 0.867 with ideal phases at the
generator's typical timing, so the generator's edges now cost about 4.5 %
of A's clocked gain, which the trim takes. Two split runs that differed only
in unused breakpoints moved the carried state from 18.607 to 18.657 mV,
0.27 % from the integration settings alone (entry 21).

## 44 Sequencer outputs unknown after a power-up in power-down

Cause: every flop of rtl/sequencer.sv is cleared on the falling edge of
clear_n (BIASOK and not PD). With PD high and BIASOK low from time zero
clear_n has no edge in Icarus, and sclk is stopped in power-down, so READY
and RST read x through the whole power-down. The reset test started PD and
BIASOK unknown, and their change from x was the edge that cleared the flops.
The dfrtp cells of the netlist clear on the level and were not affected.
Fix: READY is the release flop gated by clear_n, and RST its inverse. The
reset test holds two more copies in the clear from time zero (PD high with
BIASOK low, and BIASOK low alone) and reads them at 1 ns, before the first
clk edge, and again later. `make sequencer-bench` read unknown_outputs = 8
before the fix and 0 after it, with failures = 0 and READY still 16 sclk
cycles after the synchroniser. The netlist gains an and2_0 and a clkinv_1
(23 cells against 21). `make flow` reads 0 violations, setup slack 1.47 ns
and hold slack 0.152 ns, against 4.52 and 0.143 ns before, because the worst
setup path is now BIASOK to READY under its 5 ns bound.

## 45 Kit cells without their parasitics, and Q within the integration tolerance

Cause: every bench took the sky130_fd_sc_hd cells of the phase generator,
the sequencer and the network's reset driver from the kit's plain netlists,
which carry W and L only. With the cells' Magic extractions (junction areas
and the cells' own wiring) the clkgen bench's gaps at the 10 % crossings
grew from 0.47/0.31 to 0.66/0.50 ns at tt, from 0.99/0.69 to 1.37/0.96 ns at
ss_cold and from 0.29/0.21 to 0.43/0.32 ns at ff_hot, the narrowest phase
shrank from 5.63 to 4.95 ns at ss_cold, and the pd bench at tt read 1.79 uA
against 0.76 uA. The wake bench at ss_cold on code 22 read -1.583 dB at f0
against the -1.5 dB limit (tree of 976b5d2 with commit ad8a81e's benches).

At the default reltol of 1e-3 a whole-circuit step run did not resolve the
change. The same ff_hot step deck at code 24 (extracted cells) read Q 6.917
with SPARSE and 7.455 with KLU, and 8.163 with the plain cells. At reltol
1e-4 the two solvers read 7.308 and 7.311 (f0 3.9735 MHz both), the plain
cells 7.276, and at 1e-5 KLU read 7.329. The cells move Q by about 0.4 %
there, and the default tolerance alone moved it by -5 % to +12 %, so the
misses that the cells seemed to cause came from the tolerance (entry 21).
The extracted cells also tripled the time of a SPARSE run (982 s against
328 s for the plain cells), while KLU took 319 s at 1e-3 and 720 s at 1e-4.
Fix: the benches list the kit cells, so their extractions are simulated,
and lib/bench.tcl refuses a netlist in which a plain copy is in effect. The
sign-off options are now reltol=1e-4 with KLU (the noise deck keeps
SPARSE, because KLU breaks .noise). The trim search places its codes on
that netlist (21, 21 and 22 at tt, ss_cold and ff_hot) and the circuit is
unchanged. The model's two-tone level search takes up to eight passes,
because the planted follower fault at ss_cold compressed the output so far
that four passes left a tone 5.7 % off its level, and the run gave no value
in place of a caught fault.
In the sign-off run at 1e-4 the planted slip of both output followers
still left the model unable to reach 50 mVrms per tone at ss_cold after
eight passes (follower gain 0.074 there), so the im3 row gave no value
and the fault was not caught. The patch now slips the positive follower
alone; the model bench with it reads IM3 of -38.4, -27.5 and -52.4 dBc at
tt, ss_cold and ff_hot, with every corner at its tone levels.

## 46 The model's gain at f0 against the transistors

Cause: at ss_cold the model read the gain at f0 0.325 dB above the
transistors (wake bench, tree of commit 2bb8383). Three runs were read to
find why: the wake deck of that run again at tt and ss_cold, saving the X
nodes and amplifier outputs, the uga bench at code 21 at both corners,
and the model with the parameters of each. Three errors of the model and
its reading came out; none of them is the network's settling at ss_cold.
- The record of the model holds two points a clock period (each step of
  its staircase), and tone::amplitude integrates each step by the
  trapezoid rule, which reads a 4 MHz staircase 1.3 % (0.11 dB) low. The
  transistors' records, with steps of 0.2 ns at most, read true.
- The model took its network at the placed code from the one-copy run at
  code 16, with both gains moved along the static curve and the node
  losses kept. From code 16 to 21 the loss of A moves by 4.5e-4 at
  ss_cold, and that moved the model's Q from 7.83 (the run at code 21,
  where the step bench reads 7.85) to 7.71.
- The model's output held A's output at its hold level all period. In the
  wake deck the X node of A steps up by 13 % of its state (tt) when its
  update switches open, so A's output sits lower through the update
  phase. The mean of A's output over a period reads 0.757 times the held
  X state at 4 MHz (tt, the wake deck and the uga bench agree within
  0.2 %), where the model had AA = 0.818: 0.67 dB. The size of the step
  is about that of the channel charge of the X-side pfet (W 32 um, L 0.35
  um) over the X node's capacitance; no run has tried a smaller switch.
  The input term of A, as measured over the uga bench's pulse, is 3.3 %
  above the design's a1 / (1 - uA AA) at tt and 0.3 % above at ss_cold.
A run of a deck by hand without signoff's start-up file
(`SPICE_USERINIT_DIR`, which sets ngbehavior=hsa for the kit's models)
read the same ss_cold wake deck at -1.111 dB where signoff read -0.903 dB;
the tt deck read the same either way. Decks run by hand take that file.
Fix: the uga bench also prints the input term hA (the residual charge of
row A over its pulse) and the weights of the period mean of A's output on
the present and previous X state (output_a0, output_a1; fit residual
1.4e-4 at tt). The model drives A with inA = hA (1 - uA AA) in place of
a1 and passes muA0 fA(xA') + muA1 fA(xA) to the follower, and its network
comes from a clocked run at the placed code, which the model's block runs
add where the trim search ran none (about 250 CPU-seconds a corner for
each of the wake and model benches). The model's testbench writes eight
points a half period, and a test holds its reading to the z-domain gain
within 1e-4 (model-4.6; it read 1.3 % low with two points).
With these, `signoff sim signoff/biquad.toml wake` at each corner (tree
of this change) reads the model 0.075, 0.159 and 0.065 dB from the
transistors at tt, ss_cold and ff_hot (model -0.801, -1.063, -0.772 dB;
transistors -0.726, -0.903, -0.837 dB). What is left at ss_cold is the
period mean against the true fundamental (the mean of each period stands
for the waveform inside it: 1.2 % low), the state 0.4 % low and the
follower's gain in the circuit against its bench (0.3 %).
The same correction costs the model's IM3: with A's output 0.67 dB lower,
50 mVrms per tone takes that much more swing inside the loop, and the
model bench reads -42.83, -39.32 and -53.09 dBc at tt, ss_cold and ff_hot
(-44.29, -40.77, -54.16 before). The im3 row now misses at ss_cold by
0.68 dB; it held before only because the model's output was too high. No
circuit change was tried for it in this change. The routes are the X-side
switch's charge (a smaller pfet, or its charge cancelled, which moves the
network and the trim) and the follower's gain of 0.874 at ss_cold (body
effect of the native device), since every 0.1 dB of output gain after A
gives 0.2 dB of IM3.

## 47 IM3 of the model at ss_cold and the output followers

Cause: once the model passed the period mean of A's output (entry 46), its
IM3 read -39.32 dBc at ss_cold against -40 dBc (model bench, tree of
commit ebc6e11). 50 mVrms per tone at the pins set the swing inside the
loop, and two gains after A's X node lowered the output for a given
swing: the period mean of A's output (0.926 of its hold level at 4 MHz
from muA0 and muA1 at ss_cold) and the native follower (0.874 at
ss_cold). Every 0.1 dB of output gain after A gives 0.2 dB of IM3. The
amplifier's k3 was read for a third route: the dc transfer of
benches/uga_large.sp at ss_cold read k3 from 0.048 /V2 at code 8 to 0.053
/V2 at code 21 (run by hand with signoff's start-up file), so a network
that placed the trim at another code would not lower it.
Attempts:
1. A native follower of more gain (outbuf bench by hand at ss_cold, input
   common mode 0.6325 V). The kit models nfet_03v3_nvt only for L 0.5 to
   0.9 um: L 0.6 and 0.9 raised the threshold and read a gain of 0.820
   and 0.828, and W 40 and 80 at L 0.5 read 0.880 and 0.882.
   nfet_05v0_nvt at L 1 and 2 read 0.830 and 0.818. The body effect of
   the native device (gmb/gm 0.083) and its gds hold it below 0.89.
   Left out.
2. The X-side switch's charge, analysed and not built. With the step at
   the end of A's update removed, every branch that reads A's hold level
   (C4 into B, and the branches precharged on A's output in phase 2)
   would read about 13 % less, so the undamping branches, C4 and C22 would
   have to be solved and placed again. Not tried in this change.
3. pfet_01v8_lvt followers, each in its own n-well tied to its source, so
   they have no body effect: W 80, L 0.35 at 50 uA from pfet_01v8
   sources (W 160, L 1) mirrored from one unit of the bias mirror. The
   outbuf bench (by hand, each corner's amplifier common mode) reads a
   gain of 0.946, 0.956 and 0.936 at tt, ss_cold and ff_hot (native
   0.878, 0.874 and 0.883), k3 of -0.002 to -0.003 /V2, and the output
   stage draws 116 to 129 uA against 209 to 220 uA. Row 3 of the plan's
   review found that a pfet follower clips at ss_cold (VSG near 0.84 V).
   With its body at its source and near weak inversion, VSG is 0.55 V
   there: OUTP rests at 1.18 V and reaches 1.33 V at 0.3 V peak
   differential, which leaves 0.29 V for its source (Vdsat 0.085 V).
Fix: attempt 3. The model bench (`signoff sim signoff/biquad.toml model
--corner C --samples 0`, tree of this change) reads IM3 of -44.17, -40.96
and -54.19 dBc at tt, ss_cold and ff_hot, at the same codes (21, 21, 22)
and the same network terms. The step and wake benches on the same tree
place the same codes and read f0 4.028, 3.946 and 3.979 MHz, Q 7.83, 7.81
and 7.67 (7.87, 7.85 and 7.77 with the native followers), gain at f0
-0.10, -0.19 and -0.34 dB, the model 0.098, 0.120 and 0.015 dB from the
transistors, settling in 3.58, 3.59 and 3.41 us and 2.24 mW at tt. The
output stage touches the loop only through its gates on A's output, and
with the new gates the model's Q from the uga bench at code 21 moves from
7.834 to 7.804 at ss_cold. The planted follower slip is now
the standard-threshold pfet_01v8 on one side; the model bench reads
-45.87, -27.78 and -54.67 dBc with it.
