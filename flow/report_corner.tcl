foreach name {REPORT_CORNER REPORT_LIB REPORT_ODB REPORT_SPEF REPORT_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
foreach name {REPORT_LIB REPORT_ODB REPORT_SPEF REPORT_SDC} {
  if {![file readable $::env($name)]} { error "cannot read $::env($name)" }
}

read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {$::env(REPORT_CORNER) eq "typ"} {
  # POWER
  # The ring clock is set to 111 MHz, a little above its typical rate at the
  # bottom of the input range, and the phase samples toggle at half the sample rate. Reset is
  # held released.
  # The activity of the other nets is propagated from these.
  create_clock -name ring_clk -period 9.0 [get_ports ring_clk]
  set_propagated_clock [get_clocks ring_clk]
  set_power_activity -input -density 0.005
  set_power_activity -input_ports [get_ports rst_n] -density 0
  report_power
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts "figure power_uw [format %.3f [expr {$total * 1e6}]]"
  exit
}

# SLACK
# Each clock must reach some timed endpoint, for setup and for hold.
foreach clock {ring_clk clk} {
  foreach {delay figure} {max setup min hold} {
    set paths [find_timing_paths -path_delay $delay -to [get_clocks $clock] -group_path_count 1 -sort_by_slack]
    if {![llength $paths]} { error "no $figure path is captured by $clock" }
    set slack [get_property [lindex $paths 0] slack]
    report_checks -path_delay $delay -to [get_clocks $clock] -format full_clock_expanded
    puts "figure ${figure}_$clock $slack"
  }
}
puts "figure setup_all [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold_all [sta::format_time [sta::worst_slack_cmd min] 4]"
