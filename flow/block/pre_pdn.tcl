# global_connect skips dont_touch instances with only a warning (ODB-0383), and their VDD and
# VSS would stay open until LVS. Clear dont_touch for the power grid step, and restore it after.
set ::ub_kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend ::ub_kept $inst
    $inst setDoNotTouch 0
  }
}
