# =============================================================================
# Makefile    runs of ansa-biquad
# =============================================================================

CONFIG  := signoff/biquad.toml
CORNER  ?= tt
TCLSH   ?= tclsh
YOSYS   ?= yosys
export TMPDIR := /tmp

.PHONY: all wake step uga bias pd coefficients sequencer sequencer-check tests signoff test cpu \
        crossings crossing-slow-hot crossing-fast-cold crossing-fast-low crossing-slow-high

# -----------------------------------------------------------------------------
# Main job: the typical wake-up run
# -----------------------------------------------------------------------------
all: wake

include layout/layout.mk

wake step uga bias pd:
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

# Fails when the committed subcircuit is not the one the sources give
sequencer-check: build/sequencer/sequencer.v
	$(TCLSH) scripts/sequencer_spice.tcl build/sequencer/sequencer.v build/sequencer/sequencer.sp
	diff -u blocks/sequencer.sp build/sequencer/sequencer.sp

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
