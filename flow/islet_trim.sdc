# ==============================================================================
# islet_trim.sdc : clocks, ports and derates of the trim logic
# ==============================================================================

current_design islet_trim

set clk_period 25.0
set io_delay   5.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# hit clocks the capture flip-flop and bears no phase to clk. Its flag enters
# the clk domain only through the two-flop synchroniser and leaves it only as
# a registered clear, so the two clocks are grouped as asynchronous.
create_clock -name hit -period $clk_period [get_ports hit]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set data_inputs [get_ports {rst_n start}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk -max $io_delay $data_inputs
set_input_delay  -clock clk -min 1.0       $data_inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0       [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
