# ansa-biquad

ansa-biquad is a hard macro on SKY130: a fully differential switched-capacitor
bandpass biquad centred at 4.00 MHz with a Q of 8, clocked at 64 MHz, for the
link-monitor receiver of an optical transceiver. Its two integrators use
open-loop unity-gain amplifiers (UGA) in place of op-amps, after "Design
Techniques for High-Frequency CMOS Switched-Capacitor Filters Using
Non-Op-Amp-Based Unity-Gain Amplifiers" (Sections II to IV). Each UGA is an
nfet_01v8_lvt pair with diode-connected nfet_01v8_lvt loads in a deep n-well,
whose p-well voltage trims the gain gm1/(gm2+gmb2) from a 5-bit code. The
macro powers down and wakes in a defined time.

## 1 Block diagram

The signal path and the support blocks are connected as follows.

```
 INP,INN ──► [ scnet A: C1, C3, undamping UA, C22A ] ──► UGA A ──┬──────────► outbuf ──► OUTP,OUTN
 (1 kΩ)                 ▲                                         │ band-pass      (pfet followers)
                        │ C3 (phase 1)                            │ C4 (phase 2)
                        └─── UGA B ◄── [ scnet B: C4, undamping UB, C22B ] ◄┘
 CLK ─► clkgen (PD gate, non-overlap) ─► p1, p1e, p2, p2e and complements ─► scnet
 PD ─► bias (VGS/R tail reference, beta multiplier, replicas) ─► VB1 VB2 VBO VCMI VOCM, BIASOK
 TRIM[4:0] ─► trimdac (res_high_po string) ─► VPW (UGA load p-wells, VB1 replica)
 sclk, PD, BIASOK ─► sequencer ─► integrator reset, READY
```

Integrator A takes charge in phase 1 and integrator B in phase 2. The branch
capacitors are precharged with their top plates at VCMI and their bottom
plates at the opposite-side output of their own UGA, so the state crosses
each update with the UGA gain and no common-mode step. Pair and loads run at
the same overdrive near 0.2 V, which makes the UGA linear at a gain of about
0.82, and an undamping branch on each integrator (bottom plate moved from the
opposite-side to the same-side output) returns the loss that a gain below one
leaves in the refreshed branches.

## 2 Results

The table gives each locked row, its limit and its value at each corner,
at reltol 1e-4 with KLU. The UGA and the bias block are simulated from
their extracted layouts (doc/layout_uga.png, doc/layout_bias.png), the
kit's standard cells of the phase generator, the sequencer and the reset
driver from their extracted layouts, and the other blocks from their
schematics with estimated wire loads. IM3 comes from the real-number
model, whose parameters come from block runs on the extracted cells at the
same corner and code. The rows of the step, wake, pd and model benches come
from `signoff sim signoff/biquad.toml B --corner C --samples 0` at each
corner on the tree of commit 0258353, which brought the pfet output
followers, and the bias rows from `signoff sim signoff/bias.toml bias` and
the bias bench's own rows on the same tree. The step, wake and model
benches first search the trim code on the uga bench at their corner (codes
21, 21 and 22 at tt, ss_cold and ff_hot). The mismatch rows come from the
CI run of commit eecc7d8 (`bash .ci/run` on a fresh clone, whose
`signoff run signoff/biquad.toml` read every other row of this table as
above), and the sequencer and flow rows from the whole sign-off run on the
tree of commit 2bb8383 (`signoff run signoff/biquad.toml -j 7`, 8 cores,
logs not committed). doc/datasheet.md gives the figures with their
conditions.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| function_typical: gain at f0 over 2 f0 | ≥ 15 dB | 21.10 dB | – | – | wake | met |
| function: gain at f0 over 2 f0 | ≥ 15 dB | 21.10 dB | 21.20 dB | 21.09 dB | wake | met |
| f0 | 3.88 to 4.12 MHz | 4.028 MHz | 3.946 MHz | 3.979 MHz | step | met |
| q | 6.8 to 9.2 | 7.83 | 7.81 | 7.67 | step | met |
| q_stretch (stretch) | 7.36 to 8.64 | 7.83 | 7.81 | 7.67 | step | met |
| gain at f0 (extracted core) | -1.5 to 1.5 dB | -0.10 dB | -0.19 dB | -0.34 dB | wake | met |
| f0_mismatch, 5 samples at tt | 3.88 to 4.12 MHz | 4.001 to 4.035 MHz | – | – | step | met |
| q_mismatch, 5 samples at tt | 6.8 to 9.2 | 5.58 to 8.42 | – | – | step | pending |
| ready | ≤ 1.5 us | 0.778 us | 1.170 us | 0.575 us | wake | met |
| settle | ≤ 5 us | 3.58 us | 3.59 us | 3.41 us | wake | met |
| bias_start (extracted bias) | ≤ 0.8 us | 0.195 us | 0.309 us | 0.144 us | bias | met |
| pd_current | ≤ 5 uA | 1.91 uA | 1.70 uA | 2.62 uA | pd | met |
| active_power | ≤ 3.6 mW | 2.24 mW | – | – | wake | met |
| im3 (model) | ≤ -40 dBc | -44.2 dBc | -41.0 dBc | -54.2 dBc | model | met on the model; the transistors miss it (see below) |
| im3_stretch (model, stretch) | ≤ -50 dBc | -44.2 dBc | -41.0 dBc | -54.2 dBc | model | missed (tt, ss_cold) |
| model_match, model against transistors at f0 | ≤ 0.3 dB | 0.098 dB | 0.120 dB | 0.015 dB | wake | met |
| sequencer_bench, failures (Icarus) | 0 | 0 | – | – | sequencer | met |
| sequencer_reset, unknown outputs (Icarus) | 0 | 0 | – | – | sequencer | met |
| flow_violations (OpenROAD, sky130hd) | 0 | 0 | – | – | flow | met |
| flow_setup, worst of slow and fast, 5 % derate | ≥ 0 ns | 1.47 ns | – | – | flow | met |
| flow_hold, worst of slow and fast, 5 % derate | ≥ 0 ns | 0.152 ns | – | – | flow | met |
| vb1_headroom_crossing (own row, ff_hot at 1.62 V, code 0) | ≥ 0.15 V | – | – | 0.190 V | bias | met |
| biasok_high_supply (own row, ss_cold at 1.98 V) | ≤ 1.2 us | – | 0.880 us | – | bias | met |
| trim_span of the drawn UGA (own row, signoff/uga.toml) | ≥ 4 % | 4.22 % | 3.11 % | 4.39 % | span | pending (ss_cold) |

The trim span comes from `signoff run signoff/uga.toml` in the CI runs of
commits eecc7d8 and 9e8a42c (4.28, 3.19 and 4.42 % on the tree of commit
8af3731, whose cell, bias, trim string and deck files are unchanged). The planted sequencer fault
is caught by the sequencer bench in the sign-off run on 2bb8383. The planted output
follower fault puts a standard-threshold pfet on one side; with it the
model bench reads IM3 of -45.87, -27.78 and -54.67 dBc at tt, ss_cold and
ff_hot (`signoff sim signoff/biquad.toml model` on a copy of the tree of
commit 0258353 with the patch applied), so the im3 row catches it at
ss_cold. The faults of the drawn UGA and bias cells are caught in their
own configurations.
The whole sign-off run on 2bb8383 spent 362.8 CPU-minutes on its benches before the fault reruns (`tclsh
scripts/cpu_time.tcl` on its logs: step 12399 s, wake 8364 s, model 719
s, pd 129 s, bias 92 s, flow 69 s), with seven runs sharing 8 cores,
against the budget of 110 for CI and 150 for the whole specification.
The model's clocked run at the placed code, added in commit ebc6e11, costs
240 to 290 CPU-seconds a corner more in each of the wake and model benches.
The whole circuit's two-tone run at tt (`make two-tone` on the tree of
commit 0b4919a, before the C22 change of 8af3731 and the pfet followers,
plain kit cells, reltol 1e-3) read IM3 of -33.4 dBc at 48.5 and 47.6 mVrms per tone, where the
model with the same tones read -45.0 dBc. The model therefore misses the
transistors by more than the 3 dB that its im3 row needs, and the row's
figures stand for the model alone until the model gains the term it misses
(doc/design_notes.md entry 43). The model passes the period mean of
amplifier A's output to the follower, 0.67 dB below A's hold level
(doc/design_notes.md entry 46), and the pfet followers, with no body
effect, pass 0.936 to 0.956 of it to the pins (entry 47).
doc/crossings.md gives the clocked gain at the crossings of the supply and
temperature ranges.

Mismatch samples take the trim code of their corner. At tt the X nodes sit
at 1.031 V, the UGA outputs at 0.700 V and OUTP/OUTN at 1.037 V
(step, tt, averaged after settling). `signoff/pending` lists every row and
part that is not met or not built, with its reason.

## 3 Use

The required tools are ngspice 45, yosys with read_slang, Magic with the
kit's device generators, Icarus Verilog 13, OpenROAD with its flow scripts
in `$FLOW_HOME`, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off
command, which is required. gnuplot draws the datasheet's curves outside
CI. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`. `make test` signs off the drawn UGA, the drawn bias
block and then the macro.

```
make            # typical wake-up run, prints its figures
make test       # sequencer netlist check, tcltests, then the whole sign-off
```

Other runs are make targets: `make step`, `make uga`, `make bias`, `make pd`,
`make model` (each with `CORNER=tt|ss_cold|ff_hot`), `make coefficients`,
`make sequencer`, `make sequencer-bench` (Icarus), `make flow` (OpenROAD),
`make tests`, `make layout` (both drawn cells, Magic), `make layout-png`
(their pictures, KLayout), `make crossings`, `make split`, `make settling`, `make bootsw`,
and for the datasheet `make untrimmed`, `make mismatch` (each with both step
signs, for the offset), `make noise`, `make two-tone` (the whole circuit
with two tones at tt beside the model, about 66 CPU-minutes at reltol
1e-3) and `make curves`. `make clkgen` runs the phase generator alone on
its phase loads.

## 4 Layout of the repository

The repository holds the following.

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a leaf cell, the top netlist `ansa_biquad.sp`, and the generated `sequencer.sp` |
| blocks/wires/ | estimated wire loads of each block; for a drawn block, only its routing outside the cell |
| layout/ | Magic Tcl scripts of the drawn cells, their make fragment and the picture script |
| rtl/ | the wake-up sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model of the biquad and its run harness |
| flow/ | the sequencer's stock OpenROAD flow and its bench |
| benches/ | ngspice decks and the Tcl command benches (step, wake, model) |
| lib/ | measurement code in Tcl: wave reader, ring fitter, tone and two-tone analysis, trim search, z-domain model, model runs, bench plumbing |
| scripts/ | coefficient design, sequencer synthesis and netlist writer, noise estimate, curves, CPU time report |
| tests/ | tcltest files, in tests/cases/ the synthetic signals with their generator, in tests/sequencer/ the sequencer's testbench and reset test, in tests/faults/ the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossings, curves and layout pictures |
