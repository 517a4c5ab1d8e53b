# =============================================================================
# synth_sequencer.tcl    synthesise the sequencer to sky130_fd_sc_hd
# =============================================================================

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/sequencer

if {![file readable $liberty]} {
    error "Liberty not found: $liberty"
}
file mkdir $out

# read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer

# generic synthesis
yosys synth -top sequencer -flatten

# map to kit cells
# The power-gating and isolation cells are not wanted in a plain netlist.
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert

# netlist
yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/sequencer.v
