foreach name {TIMING_CORNER TIMING_LIB TIMING_RCX TIMING_ODB TIMING_SDC TIMING_SPEF} {
  if {![info exists ::env($name)]} {
    puts stderr "error: $name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst_slack answers in the user's time unit, which the Liberty sets
if {abs([sta::unit_scale time] / 1e-9 - 1) > 1e-6} {
  puts stderr "error: the time unit is not 1 ns"
  exit 1
}
puts "corner $corner setup_slack_ns [format %.4f [worst_slack -max]]"
puts "corner $corner hold_slack_ns [format %.4f [worst_slack -min]]"
