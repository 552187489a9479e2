# Routed controller slack by corner

foreach name {COUPE_RESULTS COUPE_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
  if { ![info exists ::env($name)] } {
    error "timing: $name is not set"
  }
}

# Load both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(COUPE_RESULTS)/6_final.odb
read_sdc $::env(COUPE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(COUPE_RESULTS)/6_final.spef

# Print the worst slack of each corner and check
foreach corner {slow fast} {
  puts "slack $corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "slack $corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# Show the worst paths
report_checks -path_delay max -corner slow -format full_clock -digits 3
report_checks -path_delay min -corner fast -format full_clock -digits 3

# Show the routed slew and load of the band nets, which drive the line's bank switches
report_checks -to [get_ports {band[*]}] -corner slow -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
