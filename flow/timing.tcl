# The routed trim search timed at one corner alone, with the final parasitics and the SDC's derate.
# flow/bench.py sets TIMING_LIB, TIMING_ODB, TIMING_SPEF and TIMING_SDC.
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# worst paths, for the record
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# standard cells, fill left out
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
set count 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { ![string match CORE* [$master getType]] || [$master getType] eq "CORE_SPACER" } {
    continue
  }
  incr count
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
puts "standard cell count $count"
puts [format "standard cell area um2 %.3f" $area]
