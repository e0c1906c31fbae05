source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 100 -endpoint_path_count 1]
    foreach path $paths {
      puts "slack $corner $delay [get_full_name [get_property $path endpoint]] [get_property $path slack]"
    }
  }
}

# ELECTRICAL LIMITS
puts "electrical max_slew [sta::max_slew_violation_count]"
puts "electrical max_capacitance [sta::max_capacitance_violation_count]"
# The fanout count crashes OpenSTA unless a fanout check has run first.
sta::max_fanout_check_slack
puts "electrical max_fanout [sta::max_fanout_violation_count]"

# ANTENNAS
check_antennas
