# =============================================================================
# config.mk    stock ORFS flow of the sequencer on sky130hd
# =============================================================================

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)
SEQUENCER_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Synthesis maps at the typical corner, and every later step repairs and
# times at both of these.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The core holds three straps each of the met4 and met5 grid, so both
# supplies reach the rows through the upper layers.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
export OR_SEED    = 7
export NUM_CORES ?= $(shell n=$$(nproc); echo $$((n < 2 ? n : 2)))
