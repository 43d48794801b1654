# ==============================================================================
# write_cdl.tcl : routed islet_trim as CDL on the kit's cells
# ==============================================================================

set final   $::env(FINAL_DIR)/6_final.odb
set masters $::env(CDL_MASTERS)
set output  $::env(CDL_OUTPUT)

foreach file [list $final $masters] {
  if {![file exists $file]} {
    puts "write_cdl: $file is missing"
    exit 1
  }
}

file delete -force $output
read_db $final
write_cdl -masters $masters $output
if {![file exists $output]} {
  puts "write_cdl: no $output"
  exit 1
}
