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
| PD | input | 1 powers down, asynchronous |
| TRIM[4:0] | input | amplifier gain code, static |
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

## 4 Electrical characteristics

The table gives each figure at the three corners after the trim search,
from the sign-off run in CI on commit 163bfa1 (`bash .ci/run` in a fresh
clone). The filter figures are simulated with the extracted UGA and bias
block and the schematics of the other blocks; IM3 comes from the model,
with parameters from block runs on the extracted cells at the same corner.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| trim code placed | 3 to 28 (design rule) | 16 | 0, clamped | 21 | step, wake |
| f0 | 3.88 to 4.12 MHz | 4.042 MHz | 3.656 MHz | 3.994 MHz | step |
| Q | 6.8 to 9.2 | 8.18 | 5.09 | 7.61 | step |
| gain at f0 | -1.5 to 1.5 dB | -0.14 dB | -6.83 dB | -0.64 dB | wake |
| gain at f0 over gain at 2 f0 | at least 15 dB | 21.44 dB | 16.23 dB | 20.97 dB | wake |
| PD release to READY | at most 1.5 us | 1.028 us | 1.184 us | 0.856 us | wake |
| output within 1 % of its final amplitude | at most 5 us | 3.75 us | 2.94 us | 3.58 us | wake |
| reference start after PD release | at most 0.8 us | 0.208 us | 0.243 us | 0.167 us | bias |
| power-down current, clock running | at most 5 uA | 0.76 uA | 0.66 uA | 1.14 uA | pd |
| active power | at most 3.6 mW at tt | 1.60 mW | 0.95 mW | 2.58 mW | wake |
| IM3, model, 50 mVrms per tone | at most -40 dBc | -23.3 dBc | -24.6 dBc | -25.6 dBc | model |
| model against transistors, gain at f0 | at most 0.3 dB | 0.159 dB | 1.667 dB | 0.507 dB | wake |
| VDD - VB1 at fast, 85 C, 1.62 V, code 0 | at least 0.15 V | | | 0.226 V | bias |

The limits of f0, Q, gain, IM3 and the model's agreement are missed at
ss_cold, IM3 at every corner and the agreement at ff_hot as well (section
12). Five fixed-seed mismatch samples at tt read f0 from 4.024 to 4.052 MHz
and Q from 7.55 to 9.05, within their limits. The sequencer's testbench
and reset test read 0 failures and 0 unknown outputs, and its stock flow
0 violations with a worst setup slack of 4.52 ns and hold slack of 0.143
ns at its slow and fast corners with a 5 % derate.

## 5 Trim

The trim search places the code on the static gain of all 32 codes and
confirms it with at most two clocked runs of the amplifier gain bench. The
table compares the step run at code 16 (`make untrimmed`, working tree of
commit 163bfa1) with the step run at the searched code (CI on 163bfa1).
The output offset is the baseline of the ring fit, differential, with no
mismatch.

| corner | code | f0 | f0 error | Q | output offset |
|---|---|---|---|---|---|
| tt, before trim | 16 | 4.042 MHz | +1.04 % | 8.18 | 0.54 mV |
| tt, after trim | 16 | 4.042 MHz | +1.04 % | 8.18 | 0.54 mV |
| ss_cold, before trim | 16 | 3.647 MHz | -8.84 % | 4.83 | 1.22 mV |
| ss_cold, after trim | 0 | 3.656 MHz | -8.61 % | 5.09 | 1.16 mV |
| ff_hot, before trim | 16 | 4.000 MHz | -0.01 % | 7.90 | 0.54 mV |
| ff_hot, after trim | 21 | 3.994 MHz | -0.16 % | 7.61 | 0.56 mV |

At ss_cold the trim clamps at code 0 and neither f0 nor Q reaches its limit
(doc/design_notes.md entries 24 and 26). At ff_hot code 16 reads a Q nearer
8 than the searched code 21 does: the gain bench runs two core copies on
one bias, whose common-mode current moves VCMI and VOCM more than the
macro's one core does (doc/design_review.rst row 26).

## 6 Mismatch

Ten fixed-seed mismatch samples at tt (`make mismatch`, working tree of
commit 163bfa1), each on the trim code of its corner (16), read as follows.
Before and after trim are the same run at tt, because the search places
code 16 there.

| sample | code | f0 | Q | output offset |
|---|---|---|---|---|
| 1 | 16 | 4.0271 MHz | 7.979 | -1.20 mV |
| 2 | 16 | 4.0328 MHz | 8.554 | -0.51 mV |
| 3 | 16 | 4.0461 MHz | 8.798 | -3.30 mV |
| 4 | 16 | 4.0515 MHz | 9.045 | +2.69 mV |
| 5 | 16 | 4.0238 MHz | 7.553 | +2.97 mV |
| 6 | 16 | 4.0244 MHz | 7.528 | +6.03 mV |
| 7 | 16 | 4.0416 MHz | 8.298 | -0.61 mV |
| 8 | 16 | 4.0272 MHz | 7.640 | +1.08 mV |
| 9 | 16 | 3.9994 MHz | 7.122 | +5.13 mV |
| 10 | 16 | 4.0380 MHz | 8.579 | -1.92 mV |

All ten meet the limits of f0 (3.88 to 4.12 MHz) and Q (6.8 to 9.2), and
none failed. f0 spans 3.999 to 4.051 MHz and Q 7.12 to 9.05, the highest
0.16 below its limit. The output offset has a mean of +1.04 mV and a
standard deviation of 3.09 mV over the ten samples, against 0.54 mV
without mismatch.

## 7 Power and wake-up

The wake bench releases PD with tones at f0 and 2 f0 (40 mV differential
each) and reads READY and the settling of the output envelope (CI on
163bfa1, section 4). BIASOK rises once the delay capacitor of the bias
block has charged, the sequencer counts 16 clock cycles after its two-flop
synchroniser, and READY rises with the release of the integrators at the
start of phase 1. Active power is 1.60 mW at tt, 0.95 mW at ss_cold and
2.58 mW at ff_hot, with the tones applied. In power-down the clock keeps
running and the macro draws 0.66 to 1.14 uA.

## 8 Linearity

IM3 comes from the real-number model (`model/biquad.sv`) with two tones at
3.95 and 4.05 MHz, each set for 50 mVrms of differential output. Its
amplifier parameters come from block runs at the corner and code of the
trim search (`benches/model.tcl`): the state-carrying gains from the
retentions of the clocked gain bench, k3 and the output range from the dc
transfer, the bandwidth from a step into 1 pF a side, and the follower
gain from the output stage's bench.

The block runs and IM3 of the CI run on 163bfa1 read as follows.

| corner | code | AA | AB | k3 | output range | bandwidth into 1 pF | follower | inputs | IM3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 1.0022 | 0.9981 | -0.729 /V² | ±0.525 V | 175 MHz | 0.880 | 89.3 and 92.1 mV | -23.3 dBc |
| ss_cold | 0 | 0.9726 | 0.9521 | -0.913 /V² | ±0.477 V | 154 MHz | 0.875 | 148.8 and 156.7 mV | -24.6 dBc |
| ff_hot | 21 | 1.0118 | 0.9913 | -0.529 /V² | ±0.549 V | 199 MHz | 0.881 | 83.1 and 84.8 mV | -25.6 dBc |

At ff_hot the code was placed between the two clocked runs of the search,
so AA and AB there are interpolated.

IM3 misses its limit at every corner. The amplifier's third-order
compression lowers the state-carrying gain at the tone peaks, and Q moves
by about -18 times that gain error (doc/design_notes.md entry 25). The
wake bench runs the same model with its own stimulus and reads its gain at
f0 against the transistors' (model_match, section 4).

## 9 Noise

ngspice has no periodic noise analysis, so the noise below is an estimate
from an .noise run of one amplifier and kT/C of the network
(`make noise`, tt, 27 C, working tree of commit 163bfa1). The kit's
res_high_po was checked first: alone into 1 MOhm it reads its thermal
density to within 1e-6 of sqrt(4kTR).

| part | input-referred density at f0 | input-referred, integrated |
|---|---|---|
| kT/C of the capacitors | 444 nV/√Hz | 394 uVrms |
| UGA output noise (161 uVrms per amplifier under 1 pF a side) | 381 nV/√Hz | 337 uVrms |
| both | 585 nV/√Hz | 518 uVrms |

Each branch capacitor samples kT/C on each side in both of its phases, each
X node samples kT/Ctot when its update ends, and each branch samples the
amplifier output it is connected to. The sampled noise is white up to
fs/2 and is shaped by the network's own transfer from each X node, whose
noise bandwidth at f0 is 785 kHz. The input branch is small (C1 of 90 fF),
so the noise referred to the input is large: against 50 mVrms of signal the
estimate gives about 40 dB of signal-to-noise ratio in the filter's band.

## 10 CPU time of the sign-off

The CI run on 8617589 (same circuit as 163bfa1) spent the following
CPU time on 8 cores (`make cpu`), 233.5 CPU-minutes of user time in all
and 33.5 minutes of wall time.

| bench | runs | CPU-s |
|---|---|---|
| step | 32 | 7928 |
| wake | 21 | 4890 |
| model | 18 | 865 |
| pd | 3 | 109 |
| flow | 2 | 87 |
| bias | 4 | 58 |
| sequencer | 4 | 0.1 |

## 11 Curves and layout

The curves come from the records of the CI run on 163bfa1 (`make curves`).

![Step ring at tt](step_tt.png)

![Wake-up at tt with tones at f0 and 2 f0](wake_tt.png)

![Two-tone spectrum of the model at tt](two_tone_tt.png)

The drawn cells are rendered from their GDS by `make layout-png`.

![UGA layout](layout_uga.png)

![Bias layout](layout_bias.png)

## 12 Open items

`signoff/pending` lists every row and part that is not met or not built,
with its reason. At this revision these are f0, Q and gain at ss_cold, IM3,
the model's agreement at ss_cold and ff_hot, the trim span of the drawn
UGA, the levels, the boosted switches in the
network, the crossings, the CPU budget of CI, the integration tolerance
study and the planted circuit fault on the model bench.
