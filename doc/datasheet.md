# ansa-biquad datasheet

## 1 Description

ansa-biquad is a fully differential switched-capacitor bandpass biquad on
SKY130, centred at 4.00 MHz with a Q of 8 and clocked at 64 MHz. Its two
integrators use open-loop unity-gain amplifiers (UGA) in place of op-amps,
after "Design Techniques for High-Frequency CMOS Switched-Capacitor Filters
Using Non-Op-Amp-Based Unity-Gain Amplifiers" (Sections II to IV). A 5-bit
code sets the p-well of the amplifier loads and with it their gain. The
macro powers down from one pin, and after power-down it raises READY once
its bias has settled and its integrators have been released.

Every figure below names its run and says whether it comes from the
real-number model, from the schematic, or from the extracted layout. The
UGA and the bias block are drawn (section 11) and simulated from their
extraction; the switched-capacitor network, trim string, phase generator,
output stage and sequencer are simulated from their schematics with
estimated wire loads.

## 2 Pins

The macro has the following pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential signal, common mode 0.50 V ± 0.05 V |
| CLK | input | 64 MHz clock, 50 % duty |
| PD | input | 1 powers down, asynchronous. Held at 1 until VDD is within 1.62 to 1.98 V |
| TRIM[4:0] | input | amplifier gain code, static, placed at the supply and temperature of use (section 5) |
| OUTP, OUTN | output | band-pass output |
| READY | output | 1 while the filter runs, 0 in power-down and during wake-up |

## 3 Operating conditions

The figures hold under the following conditions.

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| source impedance of INP and INN | 1 kΩ per side |
| clock | 64 MHz, 100 ps edges, 50 % duty |
| load of OUTP and OUTN | 0.5 pF per side |

The corners of the sign-off are tt (typical, 1.80 V, 27 C), ss_cold (slow
process, high resistors and capacitors, 1.62 V, -40 C) and ff_hot (fast
process, low resistors and capacitors, 1.98 V, 85 C).

f0 and Q fail at slow process with -40 C and 1.98 V and at fast process
with 85 C and 1.62 V, where the clocked gain lies beyond the trim's reach
(doc/crossings.md). Q also fails at fast process with high-value resistors
and capacitors at 85 C and 1.98 V, where even code 31 leaves the clocked
gain too high.

## 4 Electrical characteristics

The table gives each figure at the three corners after the trim search,
from `signoff sim signoff/biquad.toml B --corner C --samples 0` of the
step, wake, pd and model benches and `signoff sim signoff/bias.toml bias`
on the tree of commit 0258353, at reltol 1e-4 with KLU. The filter
figures are simulated with the extracted UGA and bias block, the kit's
standard cells from their extracted layouts and the schematics of the
other blocks. IM3 comes from the model, with parameters from block runs on
the extracted cells at the same corner (section 8). The sequencer and flow
figures come from the whole sign-off run on the tree of commit 2bb8383
(`signoff run signoff/biquad.toml -j 7`, 8 cores).

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| trim code placed | 3 to 28 (design rule) | 21 | 21 | 22 | step, wake |
| f0 | 3.88 to 4.12 MHz | 4.028 MHz | 3.946 MHz | 3.979 MHz | step |
| Q | 6.8 to 9.2 | 7.83 | 7.81 | 7.67 | step |
| gain at f0 | -1.5 to 1.5 dB | -0.10 dB | -0.19 dB | -0.34 dB | wake |
| gain at f0 over gain at 2 f0 | at least 15 dB | 21.10 dB | 21.20 dB | 21.09 dB | wake |
| PD release to READY | at most 1.5 us | 0.778 us | 1.170 us | 0.575 us | wake |
| output within 1 % of its final amplitude | at most 5 us | 3.58 us | 3.59 us | 3.41 us | wake |
| reference start after PD release | at most 0.8 us | 0.195 us | 0.309 us | 0.144 us | bias |
| PD release to BIASOK | | 0.509 us | 0.896 us | 0.309 us | bias |
| power-down current, clock running | at most 5 uA | 1.91 uA | 1.70 uA | 2.62 uA | pd |
| active power | at most 3.6 mW at tt | 2.24 mW | 1.85 mW | 2.81 mW | wake |
| IM3, model, 50 mVrms per tone | at most -40 dBc | -44.2 dBc | -41.0 dBc | -54.2 dBc | model |
| model against transistors, gain at f0 | at most 0.3 dB | 0.098 dB | 0.120 dB | 0.015 dB | wake |

The power-down current is set by the
charge at the clock edges in the phase generator's standard cells, whose
extracted junctions and wiring it includes. The phase generator on 150 fF
a phase (`make clkgen`) gives gaps of 0.67 and 0.49 ns at tt, 1.36 and
0.95 ns at ss_cold and 0.42 and 0.33 ns at ff_hot (10 % crossings), an
early-phase lead of 0.41, 0.73 and 0.31 ns, and a narrowest phase of 6.24,
4.98 and 6.68 ns.
The output offset, half the sum of the baselines of a positive and a
negative step, read 0.001 mV at tt on the schematic core (`signoff sim
signoff/biquad.toml step --at trim=16 --at step_sign=1,-1 --schematic`,
tree of commit f3d857d); `make untrimmed` was not run on the extracted core
for this revision. BIASOK at slow process, -40 C and 1.98 V reads 0.880 us (own row, at most
1.2 us), and VDD - VB1 at fast process, 85 C, 1.62 V and code 0 reads
0.190 V (own row, at least 0.15 V). The sequencer's testbench and reset
test read 0 failures and 0 unknown outputs, and its stock flow 0 violations
with a worst setup slack of 1.47 ns and hold slack of 0.152 ns at its slow
and fast corners with a 5 % derate.

## 5 Trim

The trim search places the code on the static gain of all 32 codes and
confirms it with one clocked run of one core copy on its own bias at code
16. A code holds f0 and Q only at the supply and temperature at which it
was placed. Held while they move, it can leave Q outside 6.8 to 9.2,
because the clocked gain moves by up to 6.5 % over the supply range
(doc/crossings.md) and Q by about 28 times a common gain error (section 6).

The table compares the clocked run at code 16 inside each corner's step
run of section 4 with the step run at the searched code. The trim gain is the gain that the clocked core
reads against the gain that Q = 8 needs.

| corner | code 16: trim gain | code 16: f0_core | code 16: q_core | code placed | f0 after trim | Q after trim |
|---|---|---|---|---|---|---|
| tt | 1.0058 | 4.046 MHz | 9.62 | 21 | 4.028 MHz | 7.83 |
| ss_cold | 1.0045 | 3.959 MHz | 9.01 | 21 | 3.946 MHz | 7.81 |
| ff_hot | 1.0077 | 4.004 MHz | 10.12 | 22 | 3.979 MHz | 7.67 |

The drawn UGA's trim span is 4.22 % at tt, 3.11 % at ss_cold and 4.39 % at
ff_hot (`signoff run signoff/uga.toml` in the CI run of commit 9e8a42c;
4.28, 3.19 and 4.42 % on the tree of commit 8af3731 with the same cell and
deck files), so the row of 4 % is missed at
ss_cold, while the trim that the corners need lies within 0.8 % of code 16.

## 6 Mismatch

Five fixed-seed mismatch samples at tt in the sign-off run of the CI run
of commit eecc7d8 (`bash .ci/run` on a fresh clone; its other figures equal
those of section 4), each on the trim code of its corner (21), read as
follows. The offset of these runs
is the baseline of the positive step alone; `make mismatch` gives the
offset as half the sum of both signs and was not run for this revision.

| sample | code | f0 | Q | baseline of the positive step |
|---|---|---|---|---|
| 1 | 21 | 4.0011 MHz | 5.578 | 2.13 mV |
| 2 | 21 | 4.0352 MHz | 8.422 | -4.90 mV |
| 3 | 21 | 4.0269 MHz | 7.495 | 4.55 mV |
| 4 | 21 | 4.0283 MHz | 7.675 | 3.87 mV |
| 5 | 21 | 4.0293 MHz | 7.466 | 1.33 mV |

f0 spans 4.001 to 4.035 MHz, within its limits. Sample 1 misses the lower
limit of Q, 6.8; the others span 7.47 to 8.42 against 7.83 without
mismatch. On the tree of commit 2bb8383, before the pfet output followers,
sample 1 read 5.626.

Q moves by 28 times a common gain error of both UGAs, and the threshold
spread between pair and loads gives about 1 % of gain, so Q spreads far
more than f0 (doc/design_notes.md entry 38).

## 7 Power and wake-up

The wake bench releases PD with tones at f0 and 2 f0 (40 mV differential
each) and reads READY and the settling of the output envelope (section 4).
BIASOK rises once the delay capacitor of the bias block has charged, the
sequencer counts 16 clock cycles after its two-flop synchroniser, and READY
rises with the release of the integrators at the start of phase 1. Active
power is 2.24 mW at tt, 1.85 mW at ss_cold and 2.81 mW at ff_hot, with the
tones applied; the output stage draws 116 to 129 uA of it (outbuf bench).
In power-down the clock keeps running and the macro draws
1.70 to 2.62 uA.

With PD low through a supply ramp slower than about 0.6 V/us, BIASOK and
READY rise before the supply and bias are up.

## 8 Linearity

IM3 comes from the real-number model (`model/biquad.sv`) with two tones at
3.95 and 4.05 MHz, each set for 50 mVrms of differential output. Its
parameters come from block runs at the corner and code of the trim search
(`benches/model.tcl`). The amplifier gains and the node losses are fitted
from the loop terms and retentions of the one-copy clocked run at the
placed code, the input term from the charge of its input pulse, and the
output that the follower sees from the mean of A's output over each
period, which that run fits on the present and the previous X state
(muA0, muA1 relative to A's gain): the X node of A steps up by 13 % of its
state when its update switches open, so A's output sits lower through the
update phase, and the period mean at 4 MHz is 0.67 dB below A's hold
level. k3 and the output range come from
the dc transfer, the bandwidth from a step into 1 pF a side, and the
follower's gain and third-order term from the output stage's dc transfer.
The model's update is implicit in each node, as the undamping branches make
it, and is solved by four Newton steps.

The block runs and IM3 of the model bench (`signoff sim
signoff/biquad.toml model --corner C --samples 0`, tree of commit 0258353)
read as follows; a1 of the design is 0.0580.

| corner | code | AA | AB | loss A | loss B | inA | muA0, muA1 | k3 | follower gain | model f0, Q | IM3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 21 | 0.8182 | 0.8297 | -0.0132 | 0.0177 | 0.0600 | 0.736, 0.202 | 0.038 /V² | 0.946 | 4.027 MHz, 7.83 | -44.2 dBc |
| ss_cold | 21 | 0.8201 | 0.7980 | -0.0097 | -0.0016 | 0.0582 | 0.654, 0.288 | 0.053 /V² | 0.956 | 3.944 MHz, 7.80 | -41.0 dBc |
| ff_hot | 22 | 0.8014 | 0.8299 | -0.0254 | 0.0149 | 0.0593 | 0.787, 0.169 | 0.012 /V² | 0.936 | 3.980 MHz, 7.74 | -54.2 dBc |

The model's IM3 meets its limit at every corner, by 1.0 dB at ss_cold,
and misses the stretch limit of -50 dBc at tt and ss_cold. The output
followers are pfets in their own n-wells with their body at their source,
so their gain of 0.936 to 0.956 carries no body effect (doc/design_notes.md
entry 47). The wake bench at each corner, on the same tree, reads the
model's gain at f0 at -0.197, -0.313 and -0.357 dB against the
transistors' -0.099, -0.193 and -0.341 dB. The whole circuit's
two-tone run at tt (`make two-tone` on the tree of commit 0b4919a, before
the C22 change and the pfet followers, code 20, 5127 CPU-seconds) gave the
figures below, with the model run on the same tones, levels and READY
time. It was not run to its end on the tree of section 4.

| run | tone at 3.95 MHz | tone at 4.05 MHz | IM3 |
|---|---|---|---|
| transistors | 48.53 mVrms | 47.61 mVrms | -33.4 dBc |
| model | 48.51 mVrms | 47.58 mVrms | -45.0 dBc |

The transistors miss the limit of -40 dBc, and the model misses them by
11.6 dB, so the model's im3 figure stands for the model alone until it
gains the term it misses (doc/design_notes.md entry 43).

## 9 Noise

ngspice has no periodic noise analysis, so the noise below is an estimate
from an .noise run of one amplifier and kT/C of the network
(`make noise`, tt, 27 C, drawn UGA, tree of commit 8c1fe4c). The kit's
res_high_po was checked first: alone into 1 MOhm it reads its thermal
density to within 1e-6 of sqrt(4kTR).

| part | input-referred density at f0 | input-referred, integrated |
|---|---|---|
| kT/C of the capacitors | 555 nV/√Hz | 492 uVrms |
| UGA output noise (150 uVrms per amplifier under 1 pF a side) | 554 nV/√Hz | 491 uVrms |
| both | 785 nV/√Hz | 695 uVrms |

Each branch capacitor samples kT/C on each side in both of its phases, each
X node samples kT/Ctot when its update ends, and each branch samples the
amplifier output it is connected to. Noise charge enters a node's implicit
update as its input does. The sampled noise is white up to fs/2 and is
shaped by the network's own transfer from each X node, whose noise
bandwidth at f0 is 785 kHz. The input branch is small (C1 of 86 fF), so the
noise referred to the input is large: against 50 mVrms of signal the
estimate gives about 37 dB of signal-to-noise ratio in the filter's band.

## 10 CPU time of the sign-off

The whole sign-off run on the tree of commit 2bb8383 (section 4) spent the
following CPU time on its benches
before the fault reruns (`tclsh scripts/cpu_time.tcl` on its logs), 362.8
CPU-minutes in all, against the budget of 110 for CI and 150 for the whole
specification. Seven runs of the sign-off and up to three design runs
shared the 8 cores for most of the run, and one step run took 720 CPU-s
alone against 1325 to 1450 s there.

| bench | runs | CPU-s |
|---|---|---|
| step | 24 | 12399 |
| wake | 18 | 8364 |
| model | 15 | 719 |
| pd | 3 | 129 |
| bias | 5 | 92 |
| flow | 2 | 69 |
| sequencer | 4 | 0.1 |

The model's clocked run at the placed code (commit ebc6e11) adds 240 to
290 CPU-seconds a corner to each of the wake and model benches.

## 11 Curves and layout

The step ring, the wake-up and the model's two-tone spectrum come from the
step, wake and model runs at tt of section 4 (tree of commit 0258353,
`make curves RUNS=...` on a folder that links the three).

![Step ring at tt](step_tt.png)

![Wake-up at tt with tones at f0 and 2 f0](wake_tt.png)

![Two-tone spectrum of the model at tt](two_tone_tt.png)

The drawn cells are rendered from their GDS by `make layout-png`.

![UGA layout](layout_uga.png)

![Bias layout](layout_bias.png)

## 12 Open items

`signoff/pending` lists every row and part that is not met or not built,
with its reason. At this revision these are Q of the mismatch samples, the
trim span of the drawn UGA at ss_cold, the crossings, the levels against the supply,
the boosted switches, the settling of the switches and amplifier outputs
at ss_cold, the model's agreement with the transistors' two-tone run and
the CPU budget of CI.
