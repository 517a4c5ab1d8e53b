# =============================================================================
# constraint.sdc    sequencer timing for the stock flow
# =============================================================================

set period 15.625

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay -clock clk -max 2.0 [get_ports {rst ready}]
set_output_delay -clock clk -min 0.0 [get_ports {rst ready}]

# PD and BIASOK clear every register at any time, and the release passes the
# two-flop synchroniser, so they keep only a bound on their delay.
set_max_delay -ignore_clock_latency -from [get_ports {pd biasok}] 5.0
set_false_path -hold -from [get_ports {pd biasok}]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05
