# sta_corner.tcl: the routed logic timed at one corner, that corner's Liberty loaded alone
# (openroad -no_init; flow/run_flow.py sets JIROA_LIB, JIROA_ODB, JIROA_SPEF, JIROA_SDC, JIROA_SDC_OUT).
# Prints `worst slack max X` and `worst slack min X` (ns, report_worst_slack), the constraints as
# read (write_sdc to JIROA_SDC_OUT: the clocks' periods and the derates), the logic's cells (every
# instance but fill, decap, tap and other physical-only cells) and their area, then the worst paths.
read_liberty $::env(JIROA_LIB)
read_db $::env(JIROA_ODB)
read_spef $::env(JIROA_SPEF)
set ::clock_tree_built 1
source $::env(JIROA_SDC)
write_sdc -no_timestamp $::env(JIROA_SDC_OUT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

set cells 0
set flops 0
set area 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {[$master getType] ne "CORE"} { continue }
  if {[regexp {__(fill|decap|tapvpwrvgnd|diode)_} $name]} { continue }
  incr cells
  if {[regexp {__(dfrtp|dfstp|dfxtp|dfrbp|dfbbp|dfsbp|dfxbp|edfxtp|sdf)} $name]} { incr flops }
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
puts "jiroa logic cells $cells"
puts "jiroa logic flops $flops"
puts [format "jiroa logic area_um2 %.1f" $area]

report_checks -path_delay max -digits 3 -group_path_count 3 -endpoint_path_count 1
report_checks -path_delay min -digits 3 -group_path_count 3 -endpoint_path_count 1
