# =============================================================================
# Makefile    runs of ansa-biquad
# =============================================================================

CONFIG  := signoff/biquad.toml
CORNER  ?= tt
TCLSH   ?= tclsh
YOSYS   ?= yosys
export TMPDIR := /tmp

.PHONY: all wake step uga bias pd model clkgen noise curves untrimmed mismatch coefficients sequencer sequencer-check sequencer-bench flow \
        two-tone \
        tests signoff test cpu \
        bootsw split settling crossings crossing-slow-hot crossing-fast-cold crossing-fast-low crossing-slow-high

# -----------------------------------------------------------------------------
# Main job: the typical wake-up run
# -----------------------------------------------------------------------------
all: wake

include layout/layout.mk

wake step uga bias pd model clkgen:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# -----------------------------------------------------------------------------
# Crossings of the supply and temperature ranges
# -----------------------------------------------------------------------------
# Each runs the uga and step benches on the process of one corner with the
# supply and temperature of another, into its own folder under build/.
CROSSINGS := build/crossings

crossings: crossing-slow-hot crossing-fast-cold crossing-fast-low crossing-slow-high

crossing-slow-hot:
	$(MAKE) --no-print-directory crossing-run NAME=slow_85C_1.62V PROCESS=ss_cold AT="--at temp=85"

crossing-fast-cold:
	$(MAKE) --no-print-directory crossing-run NAME=fast_-40C_1.98V PROCESS=ff_hot AT="--at temp=-40"

crossing-fast-low:
	$(MAKE) --no-print-directory crossing-run NAME=fast_85C_1.62V PROCESS=ff_hot AT="--at vdd=1.62"

crossing-slow-high:
	$(MAKE) --no-print-directory crossing-run NAME=slow_-40C_1.98V PROCESS=ss_cold AT="--at vdd=1.98"

crossing-run:
	signoff sim $(CONFIG) uga --corner $(PROCESS) $(AT) --samples 0 --out $(CROSSINGS)/$(NAME)/uga
	signoff sim $(CONFIG) step --corner $(PROCESS) $(AT) --samples 0 --out $(CROSSINGS)/$(NAME)/step

# -----------------------------------------------------------------------------
# Boosted switch alone, at the corners and crossings
# -----------------------------------------------------------------------------
BOOTSW := build/bootsw

bootsw:
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) bootsw --corner $$corner --samples 0 --out $(BOOTSW)/$$corner || exit 1; \
	done
	signoff sim $(CONFIG) bootsw --corner ss_cold --at temp=85 --samples 0 --out $(BOOTSW)/slow_85C_1.62V
	signoff sim $(CONFIG) bootsw --corner ff_hot --at temp=-40 --samples 0 --out $(BOOTSW)/fast_-40C_1.98V
	signoff sim $(CONFIG) bootsw --corner ff_hot --at vdd=1.62 --samples 0 --out $(BOOTSW)/fast_85C_1.62V
	signoff sim $(CONFIG) bootsw --corner ss_cold --at vdd=1.98 --samples 0 --out $(BOOTSW)/slow_-40C_1.98V

# -----------------------------------------------------------------------------
# Split of the slow-corner clocked gain by cause
# -----------------------------------------------------------------------------
SPLIT    := build/split
SIMFLAGS ?=

split:
	signoff sim $(CONFIG) split_static --corner tt,ss_cold --samples 0 $(SIMFLAGS) --out $(SPLIT)/static
	signoff sim $(CONFIG) split_settling --corner tt --at trim=16 --at side=0,1 --at phases=0,1,2,3 \
	    --samples 0 -j 2 $(SIMFLAGS) --out $(SPLIT)/tt
	signoff sim $(CONFIG) split_settling --corner ss_cold --at trim=0 --at side=0,1 --at phases=0,1,2,3 \
	    --samples 0 -j 2 $(SIMFLAGS) --out $(SPLIT)/ss_cold

# -----------------------------------------------------------------------------
# Transfer residues of the switches and amplifier outputs in their phases
# -----------------------------------------------------------------------------
# Each corner runs at the code that its trim reaches on the extracted core.
# SIMFLAGS=--schematic runs the schematics of the drawn cells.
SETTLING := build/settling

settling:
	signoff sim $(CONFIG) switch_settle --corner tt --at trim=16 --samples 0 $(SIMFLAGS) --out $(SETTLING)/tt
	signoff sim $(CONFIG) switch_settle --corner ss_cold --at trim=0 --samples 0 $(SIMFLAGS) --out $(SETTLING)/ss_cold
	signoff sim $(CONFIG) switch_settle --corner ff_hot --at trim=21 --samples 0 $(SIMFLAGS) --out $(SETTLING)/ff_hot

# -----------------------------------------------------------------------------
# Design scripts
# -----------------------------------------------------------------------------
coefficients:
	$(TCLSH) scripts/coefficients.tcl

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build/sequencer
	$(YOSYS) -q -c scripts/synth_sequencer.tcl

# Writes the committed subcircuit again from the synthesised netlist
sequencer: build/sequencer/sequencer.v
	$(TCLSH) scripts/sequencer_spice.tcl build/sequencer/sequencer.v blocks/sequencer.sp

# Testbench and reset test of the sequencer RTL, in Icarus
sequencer-bench:
	$(TCLSH) tests/sequencer/run.tcl build/sequencer/bench

# Stock OpenROAD flow of the sequencer, from synthesis to detailed route
flow:
	$(TCLSH) flow/sequencer/bench.tcl build/sequencer/flow

# Fails when the committed subcircuit is not the one the sources give
sequencer-check: build/sequencer/sequencer.v
	$(TCLSH) scripts/sequencer_spice.tcl build/sequencer/sequencer.v build/sequencer/sequencer.sp
	diff -u blocks/sequencer.sp build/sequencer/sequencer.sp

# -----------------------------------------------------------------------------
# Datasheet runs
# -----------------------------------------------------------------------------
# Noise estimate at tt: the amplifier's .noise and the poly resistor check,
# then kT/C of the network.
noise:
	signoff sim $(CONFIG) noise --corner tt --out build/noise
	$(TCLSH) scripts/noise.tcl $$(sed -n 's/^output_noise_uv = //p' build/noise/spec/noise/tt/*.log | head -1)

# f0, Q and output offset at code 16 on each corner, before the trim search.
# The offset is half the sum of the baselines of a positive and a negative
# step, since each baseline also holds the band-pass's dc response.
untrimmed:
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) step --corner $$corner --at trim=16 --at step_sign=1,-1 \
	        --samples 0 -j $(JOBS) --out build/untrimmed/$$corner || exit 1; \
	    $(TCLSH) scripts/offset.tcl build/untrimmed/$$corner/spec/step || exit 1; \
	done

# f0, Q and output offset of 10 mismatch samples at tt, each on the code of
# its corner (16 at tt, so before and after trim alike), with both step signs
mismatch:
	signoff sim $(CONFIG) step --corner tt --samples 10 --at step_sign=1,-1 -j $(JOBS) \
	    --out build/mismatch
	$(TCLSH) scripts/offset.tcl build/mismatch/spec/step

# Two-tone IM3 of the whole circuit at tt beside the model's at the same
# levels, outside CI (TWO_TONE_FLAGS=--schematic for the schematic core)
TWO_TONE_FLAGS ?=
two-tone:
	signoff sim $(CONFIG) two_tone --corner tt --samples 0 $(TWO_TONE_FLAGS) --out build/two_tone

# Curves from the records of a sign-off run (RUNS, its spec folder)
RUNS ?= build/signoff/biquad/spec
JOBS ?= 2
curves:
	$(TCLSH) scripts/curves.tcl $(RUNS) doc

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
tests:
	$(TCLSH) tests/all.tcl

# The drawn cells sign off first, then the macro.
signoff: layout
	signoff run signoff/uga.toml
	signoff run signoff/bias.toml
	signoff run $(CONFIG)

test: sequencer-check tests signoff

cpu:
	$(TCLSH) scripts/cpu_time.tcl build/signoff/biquad
