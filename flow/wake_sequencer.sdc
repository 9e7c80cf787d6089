# ==============================================================================
# wake_sequencer.sdc  host clock and port constraints
# ==============================================================================

current_design wake_sequencer

# ------------------------------------------------------------------------------
# Host clock
# ------------------------------------------------------------------------------

set clock_period 100.0
create_clock -name host_clock -period $clock_period [get_ports CLK]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# PD_L and READY belong to the host clock. ZC_L enters a synchroniser and
# RST_N only releases the reset synchroniser, so neither has a timed path.

set_input_delay  [expr 0.2 * $clock_period] -clock host_clock [get_ports PD_L]
set_output_delay [expr 0.2 * $clock_period] -clock host_clock [get_ports READY]
set_false_path -from [get_ports {ZC_L RST_N}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
