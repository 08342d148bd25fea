# Setup slack of the routed block at the ss corner (1.08 V, 125 C), which the clock period must meet.
# The flow itself times the tt corner only, so this step reads the final database again with the
# kit's and the library's ss Liberty and the extracted parasitics.
foreach lib $::env(UB_SS_LIBS) {
  read_liberty $lib
}
read_db $::env(UB_RESULTS)/6_final.odb
read_sdc $::env(UB_RESULTS)/6_final.sdc
read_spef $::env(UB_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -fields {slew cap} -digits 3
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts [format "ss corner: worst setup slack %.3f ns, worst hold slack %.3f ns" $setup $hold]
if { $setup < 0 } {
  error [format "the ss corner misses setup by %.3f ns" [expr {-$setup}]]
}
