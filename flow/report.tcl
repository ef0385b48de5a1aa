# Worst slack of the routed lna_ctrl at one corner, and its antenna check

read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)

# every output must end a constrained path, or the slack below means nothing
set outputs [llength [all_outputs]]
foreach delay {max min} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 100 -endpoint_path_count 1]
  if { [llength $paths] != $outputs } {
    puts stderr "report: [llength $paths] $delay paths for $outputs outputs"
    exit 1
  }
}
report_checks -path_delay min_max -fields {slew cap} -digits 3

puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
puts "antenna_nets = [check_antennas]"
