# Every row cell must still be there after dead-logic removal and the floorplan's repairs.
source [file join [file dirname [info script]] kept.tcl]

ub_check_row_cells [ub_row_cells]
