# =============================================================================
# sta.tcl    antenna check and corner slack of the routed sequencer
# =============================================================================
# Runs in openroad through the flow's `run` target, which sets the variables.

source $::env(SCRIPTS_DIR)/util.tcl

# -----------------------------------------------------------------------------
# Routed design
# -----------------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/sta_antennas.log]
puts "result antennas $antennas"

# -----------------------------------------------------------------------------
# Parasitics
# -----------------------------------------------------------------------------
# The kit gives one set of extraction rules, so both corners take nominal RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/sta.spef
read_spef $::env(RESULTS_DIR)/sta.spef

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
# PD and BIASOK have no input delay by design, so that check is left out.
set constrained [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -no_output_delay -loops -generated_clocks]
puts "result constrained $constrained"

foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded \
        -fields {slew cap fanout} -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded \
        -fields {slew cap fanout} -digits 3
    puts [format "result setup %s %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "result hold %s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
puts "result end"
