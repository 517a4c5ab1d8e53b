.. ============================================================================
.. design_review.rst    review findings, fixes and covering runs
.. ============================================================================

=====================
ansa-biquad review
=====================

1 Findings of the plan
======================

The plan was reviewed before design by reading the specification, the locked
limits, the plan and the reference paper, with no simulation. The table below
keeps each finding with its failing case, its severity, the fix or the reason
for none, and the run that covers it. A run marked pending stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Damping switched from UGA A's own output with a large α2 gives Q near
       1.5 and 8.6 dB of selectivity.
     - fatal
     - Coefficients solved from the z-domain poles of the network as built
       (section 2.1): a2 = 0.019 of node A with top-plate losses of 0.011
       and 0.018 beside it.
     - ``tests/coefficients.test`` (poles of the chosen counts, and the old
       α2 giving Q near 3); step bench, q row.
   * - 2
     - A gain error becomes integrator loss wherever a capacitor is precharged
       from the amplifier output, so a trim picked on a lone amplifier misses.
     - fatal
     - The state stays on C22, only branch capacitors are refreshed. The trim
       aims the pole product pA pB of both integrators, measured on the
       clocked uga bench with the real switches, bias and phase generators,
       at the value of f0 = 4.00 MHz and Q = 8 (section 2.6).
     - uga bench (``trim_gain``) inside every step and wake run.
   * - 3
     - A pfet follower clips at ss_cold.
     - fatal
     - pfet_01v8_lvt followers with their body at their source, 50 uA
       near weak inversion: OUTP rests at 1.18 V at ss_cold, 0.29 V below
       the supply at full swing.
     - ``benches/outbuf.sp`` (``source_headroom``); wake at ss_cold (gain
       row).
   * - 4
     - A fixed VOCM leaves the tail or the pair out of saturation at ff_hot.
     - fatal
     - VOCM and VCMI from one tail-and-pair replica, VB1 from a load replica
       with its body at VPW.
     - uga bench prints ``vocm``, ``vcmi``, ``vb1``; bias bench.
   * - 5
     - Flip-flops clocked in power-down draw 16 to 20 uA.
     - fatal
     - One PD clock gate ahead of clkgen and the sequencer, sequencer clock
       stopped after READY.
     - pd bench at every corner.
   * - 6
     - A plain transmission gate at the X nodes is off at ss_cold.
     - fatal
     - Every switch is an lvt transmission gate; the top-plate gates have
       pfets of 16 um and nfets of 4 um, for settling at ss_cold
       (section 2.7).
     - uga bench at ss_cold; step and wake at ss_cold (f0 and q rows,
       pending at ss_cold).
   * - 7
     - A supply ramp with PD low lets random flip-flop states release the
       integrators before the bias starts.
     - serious
     - BIASOK from the bias block clears the sequencer with PD.
     - bias bench supply-ramp case (``ramp_biasok_us``); the sequencer bench
       is pending.
   * - 8
     - Twenty whole-circuit runs exceed the CI time.
     - serious
     - Per-run limits, the step applied before READY, the model bench without
       a transistor run.
     - CI prints the CPU time of every bench and the total. The aim is
       missed: the CI runs of 2026-12-24 spent 218 and 233 CPU-minutes,
       33 and 36 minutes on 8 cores (section 2.8).
   * - 9
     - The MIM corner moves capacitors but not the parasitics.
     - serious
     - Parasitics are counted in the coefficient script (Cp, Cpt per node).
     - step at ss_cold and ff_hot.
   * - 10
     - Whether a models configuration judges a row on the extracted core.
     - minor
     - None needed: the gain row waits for the drawn core.
     - gain row, pending until the core is drawn.
   * - 11
     - BIASOK at up to 0.8 us followed by a 64-cycle count gives READY at
       1.83 us and settling at 5.3 us.
     - fatal
     - The count is 16 cycles after the synchronised BIASOK, and BIASOK is
       high only once the reference has settled and low whenever PD is high.
     - wake bench (``ready_us``, ``settle_us``) at every corner; bias bench
       (``biasok_us``).
   * - 12
     - At fast process, 85 C and 1.62 V, VB1 from the replicas needs more than
       VDD - 0.15 V, so the UGA outputs sit low and the pair enters triode.
     - serious
     - The bias replicas are sized so that VB1 stays below VDD - 0.15 V at
       that crossing, 0.23 V below VDD at trim code 0.
     - Own row ``vb1_headroom_crossing`` (bias bench at ff_hot with 1.62 V
       and code 0).

2 Findings of the design
========================

2.1 Common mode across the precharge
------------------------------------

The UGA shifts the common mode from VCMI at its input to VOCM at its output
(0.26 V at tt). A branch capacitor whose top plate is precharged from the
amplifier output therefore pulls the X common mode to VOCM at every update,
and the pair leaves its operating point. The top plates are precharged to
VCMI instead, and the bottom plates to the opposite-side output of the same
amplifier, which carries the state without a common-mode step. Each update is
then LDI-timed, so the coefficients are a3 = b1 = 0.385 and a2 = 0.048
(damping and losses together) rather than the bilinear values of the plan.
The top-plate parasitics are precharged to VCMI and lose their share of the
state every update, so they are counted as damping and C2 is reduced by them.

2.2 Gain sensitivity
--------------------

Because the refreshed branch capacitors are 0.47 of node A and 0.39 of node
B, Q moves by about -18ε for a UGA gain error ε, twice the -9ε of the plan.
A trim residual of 0.3 % then costs 5.4 % of Q.

2.3 Trim range
--------------

The body effect of nfet_01v8_lvt at L = 0.5 um moves the UGA gain by only
about 1.5 % over the VPW range. Trimmed on the pole product of both
integrators, the range reads trim_gain 1.0065 to 0.9922 at tt and 1.0065 to
0.9902 at ff_hot, so both corners trim to code 16 and meet Q (8.42 and
7.82). At ss_cold it reads 0.9651 (code 0) to 0.9704 (code 31): the switch
losses at 1.62 V and -40 C leave the product 3 % short of the target
whatever the code, and the slope over the code is reversed. Q is then 4.54
and f0 3.64 MHz there, both pending.

2.4 Amplitude of the state
--------------------------

The state-carrying gain at tt, code 16, read 1.000 with a state of 43 mV on
the X nodes and 0.983 with 85 mV, so the UGA compresses within the signal
range. The uga bench now leaves a state of about 22 mV on A and 14 mV on B,
near the small-signal gain, and the filter Q depends on the level. The
third-order coefficient has no bench of its own yet.

2.5 Mismatch
------------

With mismatch on, the uga bench left a state that decayed toward an offset
of several tens of millivolts, and the two-sample retention failed. The
retention now comes from two runs with pulses of opposite sign, whose
difference cancels the offset. The uga bench's devices are other instances
than the macro's, so a sample searched on it would trim an unrelated draw;
a mismatch sample therefore takes the code of its corner, as the mismatch
rows ask, and its Q shows the spread that the corner's trim leaves.

2.6 Switch charge and phase timing
----------------------------------

The retention of integrator B read 0.9893 with ideal bench phases and
0.9936 with the phase generator (tt, code 17, X-side pfets of 8 um), and
0.9820 against 0.9845 when one generator drove two copies of the core. The
charge of the top-plate switches splits between the X node and the top
plate by the shape of the gate edges, so phase timing and phase-line load
move Q by several per cent. The trim bench therefore runs the real phase
generator, one per core copy, and trims the product of both retentions; the
drawn phase lines will move it again, which the trim absorbs.

2.7 Settling at ss_cold
-----------------------

With VDD = 1.62 V the X nodes at 0.85 V sit where both devices of a
transmission gate are weak (36 kOhm for the nfet of 2 um, 4.9 kOhm for the
pfet of 8 um at ss_cold). Doubling the top-plate gates brought the update
time constant from about 1.5 ns to 0.8 ns. The loop coefficients at ss_cold
still read 15 % (a3 AB) and 9 % (b1 AA) below tt, from the static UGA gain
of 0.974 and larger switch losses, so f0 and Q at ss_cold stand pending.

2.8 Time of the sign-off
------------------------

Two CI runs of 2026-12-24 on the same circuit (``bash .ci/run`` in a fresh
clone, ``make cpu``) spent 218 and 233 CPU-minutes and 33 and 36 minutes on
8 cores, against an aim of 30 minutes. The first split as step 133, wake 75,
pd 9 and bias 0.6 CPU-minutes, and its runs give the figures below. An earlier sign-off of the same
circuit on a slower machine spent 550 CPU-minutes and 82 minutes. Each
whole-circuit run carries the phase generator and the sequencer as standard
cells, about a thousand BSIM4 devices, and the clock edges hold the time
step near 50 ps: a step run of 3.2 us took 9 to 12 CPU-minutes and a wake
run of 6 us 18 to 21. Eight step runs (three corners, five samples) and
three wake runs make up 139 CPU-minutes. Their trim searches ran the uga
bench 49 times, 83 CPU-seconds a run and 68 CPU-minutes in all, because the
bench clocks two copies of the core with their own phase generators and
runs its transient twice (section 2.6), and because every mismatch sample
repeats the search of its corner.

3 Findings of the corner review
===============================

The first circuit's CI run and dc runs of bias, trimdac and one UGA were
read against the corners. The table keeps each finding of that review. A
row whose fix is not built yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - The static gain spreads ±3.8 % over the corners, half of it through
       the pair's VDS, against a trim span of 0.8 to 2 %, so the trim
       clamps at ss_cold and Q is 4.54 there.
     - fatal
     - The VGS/R tail reference with replica levels and the UGA at equal
       overdrive (doc/design_notes.md entries 30 to 32). The static gain at
       code 16 now spreads -1.1 to +1.5 % over the corners on the drawn
       cell, and the step bench places codes 22, 22 and 24 at tt, ss_cold
       and ff_hot.
     - q row; trim_code and trim_clamped of every step and wake run.
   * - 14
     - The X-side transmission gates are under-driven at ss_cold, so f0 is
       3.64 MHz there.
     - fatal
     - The boosted switch is not in the network: its second attempt
       settles everywhere, but its injection pulls the X common mode down,
       and a trial read f0 3.734 MHz at ss_cold and Q 15.4 at tt
       (doc/design_notes.md entry 28). With the levels of this revision and
       A's top-plate gates doubled (row 32), f0 reads 4.000 MHz at ss_cold
       after trim.
     - f0 row at every corner.
   * - 15
     - Raising VOCM at ss_cold with a margin that scales with the overdrive
       raises it 1.8 times as much at fast process, 85 C and 1.62 V, where
       VB1 has 0.08 V to spare.
     - serious
     - The margin must be a flat offset on top of Vov1 (architecture
       section 5). The levels are not changed yet.
     - vb1_headroom_crossing, in the same bias run as the pair's headroom.
   * - 16
     - A boosted gate can overstress thin oxide at slow process, -40 C and
       1.98 V, and in the booster itself.
     - serious
     - The second attempt has no thin oxide: switch, level shifters, drivers
       and pump are g5v0d10v5 devices, which stay below 4.1 V against their
       5.5 V rating at the corners and crossings (entry 28).
     - ``make bootsw`` (benches/bootsw.sp); pending with the boosted
       switches, which are not in the network.
   * - 17
     - CI at 243 CPU-minutes cannot finish within 120 minutes on a 2-core
       machine.
     - serious
     - The trim code is placed on a dc curve of the static gain and
       confirmed by at most two clocked uga runs (section 3.2). The
       sequencer through d_cosim was measured slower and is not used
       (section 3.3).
     - ``make cpu`` in CI; the CPU budget stands in ``signoff/pending``.
   * - 18
     - Q moves 2 to 4 % with the integration settings alone.
     - serious
     - Measured: with reltol 1e-4 the tt step run read Q 8.283 against
       8.418 and f0 4.0619 against 4.0655 MHz, at 1.8 times the CPU time
       (doc/design_notes.md entry 21). The default stays until the runs
       are cut, because CI could not end within 120 minutes on 2 cores.
     - reltol_study in pending.
   * - 19
     - The integrators are LDI-timed where the specification names bilinear
       integrators, and Q moves by about 18 times a UGA gain error.
     - serious
     - Kept LDI in this revision (section 3.4), with the trim holding the
       pole product. A bilinear network is the fix if the trim cannot hold
       ss_cold.
     - ``scripts/integrator_timing.tcl``; q rows.
   * - 20
     - Each phase edge kicks the UGA outputs by a few millivolts.
     - minor
     - None. The split of entry 26 of doc/design_notes.md reads the UGA
       output at the sampling instant, which the edges move by under 0.4 %
       of gain at ss_cold.
     - ``make split`` (benches/split_settling.sp).
   * - 21
     - At ff_hot the X nodes jump about 0.15 V above VCMI when the X-side
       transmission gate opens (its 16 um pfet injects the larger charge),
       and the tail follows, so the pair's VDS in the hold phase is 0.17 V
       below its settled value. With VCMI - VOCM raised from 0.18 to 0.29 V
       the clocked gain at ff_hot fell from 1.000 to 0.862.
     - serious
     - None yet. The boosted nfet switch of finding 14 changes the sign and
       size of the jump, so the levels are set after it. The pair's headroom
       is judged at the X-node peak of the clocked bench.
     - uga bench at ff_hot (trim_gain); levels row in pending.
   * - 22
     - At ss_cold the X nodes sit at 0.75 to 0.79 V and the tail node at
       0.074 to 0.10 V, so the tail device leaves saturation and the UGA
       output settles over about 6 ns after each phase edge.
     - serious
     - None yet. A VCMI of 0.89 V at ss_cold cut the dynamic loss from
       1.3 % to under 0.1 % (entry 20, attempt 1), and the levels are to be
       set with it.
     - uga bench at ss_cold (trim_gain); levels row in pending.
   * - 23
     - The trim span of one UGA on its bias is 0.76 %, 1.46 % and 2.02 % of
       the static gain at ss_cold, tt and ff_hot, against ±2 %. With the
       replica p-well on VPW the body effect of the loads gives at most
       3.4 % at ss_cold over VPW - VOCM from -0.7 V to +0.3 V.
     - serious
     - None yet. The row stands in the drawn UGA's configuration.
     - trim_span row of ``signoff/uga.toml`` (``benches/uga_dc.sp``).
   * - 24
     - On the extracted bias cell BIASOK rises during the 1 us supply ramp
       to 0.475 V at tt (at 0.53 us, VDD 0.96 V), 0.369 V at ss_cold and
       0.738 V at ff_hot, against 0.073 V on the schematic at tt. Half the
       supply is the threshold of the logic that takes it.
     - serious
     - During the ramp the only pull-up of ``early`` (xpd1, L 0.5) turns
       on last, and its drawn wiring couples it to low nets, while the NOR
       pull-ups (L 0.15) and the coupling of BIASOK to ``pdb`` lift BIASOK.
       The NOR pull-ups are now L 0.5 and a 0.1 pF MIM capacitor holds
       BIASOK low: 0.081, 0.088 and 0.077 V at tt, ss_cold and ff_hot on
       the extracted cell (doc/design_notes.md entry 27).
     - ramp_ok_early_v of the bias bench (no limit).
   * - 25
     - The real-number model reads IM3 of -23.3 dBc at tt, -24.6 dBc at
       ss_cold and -25.6 dBc at ff_hot at 50 mVrms per tone, against
       -40 dBc. The amplifier's third-order compression (k3 -0.53 to
       -0.91 per V squared) lowers the state-carrying gain at the tone
       peaks, and Q follows at about -18 times that.
     - fatal
     - Pair and loads at the same overdrive near 0.2 V (k3 +0.025 at tt
       and +0.052 at ss_cold on the drawn cell's dc deck), and undamping
       branches that return the refresh loss of a gain of 0.82
       (doc/design_notes.md entries 30 and 33).
     - im3 row of the model bench; k3 printed by ``benches/uga_dc.sp``.
   * - 26
     - The network draws a common-mode current from VCMI, which moves vt and
       VOCM through the shared tail resistor: at ss_cold VCMI sits 73 mV and
       VOCM 33 mV below their dc levels in the clocked uga bench, whose two
       core copies draw twice the macro's current, so the trim search at
       ss_cold reads 0.961 where one core copy reads 0.980 to 0.986.
     - serious
     - The trim bench clocks one core copy on its own bias, and it holds
       the integrators in reset for 16 periods, so that the ring is read
       after VCMI has recovered (doc/design_notes.md entry 35).
     - uga bench at every corner (fit_residual, vcmi, vocm).
   * - 27
     - The model's gain at f0 differs from the transistors' by 1.66 dB at
       ss_cold and 0.51 dB at ff_hot, against 0.3 dB: its loop terms are the
       design's, so it misses the X-side switch loss that lowers f0 at
       ss_cold, and its amplifier gains come from the two-copy gain bench.
     - serious
     - The model takes both retentions and both loop terms of the one-copy
       bench at its corner and code.
     - model_match row of the wake bench.

3.1 Trim at ss_cold
-------------------

The uga bench at ss_cold, code 16, read retentions of 0.9570 (A) and 0.9628
(B), a pole product of 0.9214 against 0.9521 for Q = 8, and trim_gain
0.9627. In circuit VOCM sat at 0.402 V and VCMI at 0.781 V, below the
0.433 V and 0.851 V of the dc run, and VB1 at 1.160 V. The dc bench
``benches/uga_dc.sp`` gives the static gain 0.9772 at code 0 and 0.9691 at
code 31 there, 1.0198 and 1.0051 at tt and 1.0596 and 1.0403 at ff_hot.

3.2 Trim placement
------------------

The search used to bracket the code with three to five clocked uga runs of
about 80 CPU-seconds each. The static gain over all 32 codes now comes
from one dc run of about 2 CPU-seconds. A clocked run at code 16 fixes the
offset of the clocked gain from that curve, which places the second code,
and the two clocked runs then fix offset and scale for the final choice.
At ss_cold the clocked gain moved 0.62 times as much as the static gain
between codes 16 and 0. ``trim_confirmed`` tells whether the chosen code
was one of the two measured. The procedure is tested on synthetic curves
in ``tests/trim.test``.

3.3 Sequencer through d_cosim
-----------------------------

A tt step run with the sequencer as its RTL in d_cosim, behind adc bridges
and kit buffer cells, took 553.6 CPU-seconds against 502.7 with the
transistor netlist, and Q read 8.297 against 8.418. The XSPICE devices
doubled the timepoints of the whole run (69,852 against 36,523), which
outweighs the cheaper timepoints, and the change acted like a change of
integration settings. The step and wake benches keep the transistor
sequencer.

3.4 LDI against bilinear timing
-------------------------------

``scripts/integrator_timing.tcl`` compares the network as built with two
bilinear integrators of the reference paper's form (Section III, equation 3),
whose gain A scales loop and damping together and refreshes no state. Its
output is given in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - LDI as built
     - bilinear
   * - Q change per UGA gain error
     - 18.31
     - 0.05
   * - f0 change per UGA gain error
     - 0.720
     - 0.975
   * - zeros of the band-pass output
     - 0 and 0.9847
     - 1 and -1
   * - f0 of coefficients from the analog prototype without prewarping
     - poles placed directly
     - 3.950 MHz

A bilinear network would make Q nearly independent of the UGA gain and move
the trim's job to f0, where the gain error acts almost one to one. The
network as built is kept for this revision because its coefficients, C22
and trim are sized and verified at tt and ff_hot. The decision is to be
taken again with the ss_cold result of the widened trim.

4 Findings of the equal-overdrive review
========================================

The amplifier at equal overdrive, the undamping network and the bench
changes of this revision were read against the corners with the runs named
in each row. A row whose fix is not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - BIASOK rose 1.317 us after PD release at slow process, -40 C and
       1.98 V, so READY landed near 1.59 us: the comparator tripped near
       VDD - abs(Vtp).
     - fatal
     - The comparator compares the delay capacitor with an nfet threshold,
       both referred to vss, and a ramp hold clears the capacitor while the
       supply rises. The drawn cell reads 0.881 us there (bias bench,
       extracted).
     - own row ``biasok_high_supply`` of the bias bench; ready row.
   * - 29
     - The settle figure took its final amplitude from the last envelope
       point, so an envelope still moving at 5 us read settled.
     - serious
     - The final amplitude comes from a fitted approach of the envelope, and
       a time past the record is extrapolated from the fit.
     - ``tests/tone.test`` (Q 8 burst settles, Q 20 burst reads 7.58 us);
       settle row.
   * - 30
     - The output offset was the baseline of a held step, which carries
       the band-pass's own dc response (about 0.46 mV at tt).
     - moderate
     - Half the sum of the baselines of a positive and a negative step.
     - ``scripts/offset.tcl`` in ``make untrimmed`` and ``make mismatch``.
   * - 31
     - The UGA schematic had single wide devices where the drawn cell has
       fingers, and the kit bins its models by the finger width: the
       schematic read a trim span of 5.36 % at tt, the drawn cell 4.28 %.
     - serious
     - The schematics of the UGA and the bias block carry the drawn finger
       counts (doc/design_notes.md entry 36).
     - ``signoff sim signoff/uga.toml span`` with and without --schematic.
   * - 32
     - Integrator A's top-plate gates were sized for 0.6 pF of branches and
       carry 1.15 pF: at ss_cold its loop term read 7.6 % below tt and the
       one-copy bench's trim gains spread 1.9 % over the corners.
     - fatal
     - A's gates are twice B's width. The trim gains then read 1.0006,
       1.0025 and 1.0003 at tt, ss_cold and ff_hot on the schematic
       (doc/design_notes.md entry 37).
     - uga bench at every corner; f0 and q rows.
   * - 33
     - The drawn bias starts in 0.31 us at ss_cold against 0.09 us on the
       schematic. The tail reference is lifted only by the trickle xqk
       (about 0.2 uA at ss_cold), so every fF of wiring on qd adds delay:
       a trial layout with 55 fF on qd read 0.98 us.
     - moderate
     - None in the circuit yet. The drawn wiring holds qd at 33 fF. A
       stronger trickle or a kick on qd is the fix.
     - bias_start row of signoff/bias.toml at every corner.
   * - 34
     - The drawn UGA's trim span is 3.11 % at ss_cold against 4 % (4.22 %
       at tt, 4.39 % at ff_hot). Below VOCM the p-well moves the gain
       half as much as above it at ss_cold.
     - moderate
     - None yet. The trim gains that the corners need lie within 0.75 %
       of code 16, so the code stays within 3 to 28, but the row is missed.
     - trim_span row of signoff/uga.toml (pending).
   * - 35
     - The whole circuit's two-tone run at tt reads IM3 of -33.4 dBc against
       -40 dBc, where the model reads -45.0 dBc on the same tones, so the
       model's im3 row passes on a figure that the transistors do not meet.
     - fatal
     - None yet. The model must gain the term it misses (dynamic
       compression of the loaded outputs, B's swing, the follower) before
       its im3 row counts (doc/design_notes.md entry 43).
     - ``make two-tone``; model_two_tone in ``signoff/pending``.
   * - 36
     - At ff_hot the wake envelope swings by about 1.6 % after 3 us on
       every node of the network, while every level is flat, so the settle
       figure has no value there.
     - serious
     - None yet; the source is not found (doc/design_notes.md entry 39).
     - settle row (pending at ff_hot).
   * - 37
     - PD high and BIASOK low from time zero left READY and RST unknown in
       the RTL until a clock edge.
     - moderate
     - READY is gated by the clear level, and RST is its inverse.
     - reset test, copies cleared from time zero.
   * - 38
     - A trim code placed at one supply and temperature and held while
       they move can leave Q outside 6.8 to 9.2, and PD low through a slow
       supply ramp raises READY early.
     - moderate
     - The datasheet states both conditions of use.
     - datasheet sections 2, 3, 5 and 7.
   * - 39
     - Kit cells lacked junctions and wiring; reltol 1e-3 scattered Q; the
       model read gain at f0 0.325 dB high.
     - moderate
     - Extracted kit cells, reltol 1e-4, trim placed again; model measures
       its input, output mean and network.
     - step, wake, model_match rows.
   * - 40
     - The model's IM3 missed -40 dBc at ss_cold once it read A's output
       as its period mean; native followers gave only 0.874.
     - moderate
     - pfet followers without body effect (gain 0.936 to 0.956).
     - model bench, im3 row; follower fault.
   * - 41
     - Fast transistors with high-value resistors and capacitors at 85 C
       and 1.98 V hold the clocked gain too high for code 31: Q fails.
     - serious
     - None; the datasheet states it.
     - Pending row crossings; not in make crossings.
