# dont_touch back on the instances that pre_pdn.tcl cleared
foreach inst $::ub_kept {
  $inst setDoNotTouch 1
}
