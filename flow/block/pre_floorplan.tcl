# The floorplan's eliminate_dead_logic removes instances that drive nothing, such as the spare
# gates, whatever (* keep *) did in synthesis. dont_touch keeps them.
source [file join [file dirname [info script]] kept.tcl]

set cells [ub_row_cells]
ub_check_row_cells $cells
foreach inst [ub_row_instances $cells] {
  $inst setDoNotTouch 1
}
