# ------------------------------------------------------------------------------
# sta.tcl    final cal_logic timed at one Liberty corner
# ------------------------------------------------------------------------------

foreach var {CAL_CORNER CAL_LIB CAL_ODB CAL_SPEF CAL_SDC CAL_OUT} {
  if { ![info exists ::env($var)] || ![file readable $::env($var)] && $var ni {CAL_CORNER CAL_OUT} } {
    error "sta.tcl: $var is not set or not readable"
  }
}

read_liberty $::env(CAL_LIB)
read_db $::env(CAL_ODB)

# the SDC with the tree built: clocks propagated
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

read_spef $::env(CAL_SPEF)

puts "=== corner $::env(CAL_CORNER): $::env(CAL_LIB)"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_tns -digits 3

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "sta.tcl: no $name slack at corner $::env(CAL_CORNER) ($value)"
  }
}

set out [open $::env(CAL_OUT) w]
puts $out [format "setup %.4f" $setup]
puts $out [format "hold %.4f" $hold]

if { [info exists ::env(CAL_ANTENNA)] && $::env(CAL_ANTENNA) } {
  set report [file rootname $::env(CAL_OUT)]_antennas.rpt
  check_antennas -report_file $report
  set count [ant::antenna_violation_count]
  if { ![string is integer -strict $count] } {
    error "sta.tcl: no antenna count ($count)"
  }
  puts $out "antenna $count"
}
close $out
