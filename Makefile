# =============================================================================
# Makefile    runs of ansa-biquad
# =============================================================================

CONFIG  := signoff/biquad.toml
CORNER  ?= tt
TCLSH   ?= tclsh
YOSYS   ?= yosys
export TMPDIR := /tmp

.PHONY: all wake step uga bias pd coefficients sequencer sequencer-check tests signoff test cpu

# -----------------------------------------------------------------------------
# Main job: the typical wake-up run
# -----------------------------------------------------------------------------
all: wake

wake step uga bias pd:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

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

signoff:
	signoff run $(CONFIG)

test: sequencer-check tests signoff

cpu:
	$(TCLSH) scripts/cpu_time.tcl build/signoff/biquad
