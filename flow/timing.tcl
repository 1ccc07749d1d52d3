# One corner of the routed fracn_logic, printed as "timing NAME VALUE" lines
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "missing input $name"
    exit 1
  }
}

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Derate applied here as well, so the figures never rest on the SDC alone
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set clock [get_clocks vco]
if {[llength $clock] != 1} {
  puts stderr "clock vco not found"
  exit 1
}
puts "timing period_ns [get_property $clock period]"
puts "timing setup_slack_ns [sta::worst_slack -max]"
puts "timing hold_slack_ns [sta::worst_slack -min]"

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
