# Timing of the routed cal_sar at one corner, with the flow's extracted parasitics.
# Run once a corner, so that only that corner's Liberty is loaded.
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_spef $::env(FINAL_SPEF)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns

puts "corner $::env(CORNER) [file tail $::env(CORNER_LIBERTY)]"

# size, filler left out
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
puts "cells $cells"
report_design_area

# paths and limits
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
