# ==============================================================================
# figures.tcl : slack per corner and DRC report after finish
# ==============================================================================

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set final    $::env(FINAL_DIR)

foreach file [list 6_final.odb 6_final.sdc 6_final.spef] {
  if {![file exists $final/$file]} {
    puts "flow: $final/$file is missing"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# Timing, slow and fast Liberty
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db   $final/6_final.odb
read_sdc  $final/6_final.sdc
read_spef -corner slow $final/6_final.spef
read_spef -corner fast $final/6_final.spef

foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
report_checks -path_delay min_max -group_path_count 2 -format full_clock_expanded

# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------
# figures.py counts the routing violations of the report and sums the figures.

set drc_file $::env(REPORT_DIR)/final_drc.rpt
file delete -force $drc_file
drt::check_drc -output_file $drc_file
if {![file exists $drc_file]} {
  puts "flow: check_drc wrote no $drc_file"
  exit 1
}
puts "antenna_violations = [check_antennas -report_file $::env(REPORT_DIR)/final_antennas.log]"
