# ==============================================================================
# figures.tcl : worst slack and violation count after finish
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

set setup {}
set hold  {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -corner $corner -max]
  lappend hold  [sta::worst_slack -corner $corner -min]
}
report_checks -path_delay min_max -group_path_count 2 -format full_clock_expanded

# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------

set drc_file $::env(REPORT_DIR)/final_drc.rpt
file delete -force $drc_file
drt::check_drc -output_file $drc_file
if {![file exists $drc_file]} {
  puts "flow: check_drc wrote no $drc_file"
  exit 1
}
set drc    0
set stream [open $drc_file]
foreach line [split [read $stream] "\n"] {
  if {[string match "*violation type:*" $line]} {
    incr drc
  }
}
close $stream
set antennas [check_antennas -report_file $::env(REPORT_DIR)/final_antennas.log]
puts "drc_violations = $drc"
puts "antenna_violations = $antennas"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr {$drc + $antennas}]"
