# Routed timing of acq at one corner

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design acq
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Check the reset release as well
set sta_recovery_removal_checks_enabled 1

# Report slack and the worst paths
set report $::env(REPORT)
sta::redirect_file_begin $report
report_units
sta::redirect_file_end
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 >> $report

# Take the clock to output of the tap register
# Each arrival counts from the active edge at the clk port, with the tree and the late derate.
set latest 0.0
foreach port [get_ports {tap[*]}] {
  set path [lindex [find_timing_paths -to $port -path_delay max] 0]
  if { $path == "" } {
    error "no timed path reaches [get_full_name $port]"
  }
  set arrival [expr { [$path data_arrival_time] * 1e9 }]
  puts [format "%s arrival %.4f ns" [get_full_name $port] $arrival]
  set latest [expr { max($latest, $arrival) }]
}
report_checks -to [get_ports {tap[*]}] -path_delay max -group_path_count 4 -endpoint_path_count 1 \
  -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
set out [open $::env(CLOCK_TO_OUTPUT) a]
puts $out [format "%s = %.4f" $::env(CORNER) $latest]
close $out
