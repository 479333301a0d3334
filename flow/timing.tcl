# one corner a session, so a corner's clock latency never mixes with another's
foreach name {TIMING_CORNER TIMING_LIB TIMING_RESULTS TIMING_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

read_liberty $::env(TIMING_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

set ::clock_tree_built 1
source $::env(TIMING_SDC)

# the constraints' loads count only once the parasitics are read again
read_spef $results/6_final.spef

# check_setup returns 1 when every endpoint is constrained and nothing else is wrong
if {![check_setup -verbose -unconstrained_endpoints -loops -generated_clocks -no_clock]} {
  puts stderr "timing: check_setup is not clean at $corner"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {type side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "timing: no $type slack at $corner"
    exit 1
  }
  set path [lindex [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 1] 0]
  set endpoint [get_full_name [get_property $path endpoint]]
  puts [format "slack %s %s %.4f %s" $corner $type $slack $endpoint]
}
