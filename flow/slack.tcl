# Worst slack of the routed control logic at both corners

set results $::env(FLOW_RESULTS)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# apply the 5% derate again in case the written SDC dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "flow: corners slow ([file rootname [file tail $::env(SLOW_LIB)]]) and fast ([file rootname [file tail $::env(FAST_LIB)]]), derate 5% (early 0.95, late 1.05), parasitics from 6_final.spef"

# report each corner, then print the worst as figures
set corners {slow fast}
set setup {}
set hold {}
foreach corner $corners {
    lappend setup [worst_slack -corner $corner -max]
    lappend hold [worst_slack -corner $corner -min]
    puts "flow: $corner corner, setup [lindex $setup end] ns, hold [lindex $hold end] ns"
}
set worst_setup [tcl::mathfunc::min {*}$setup]
set worst_hold [tcl::mathfunc::min {*}$hold]
puts "flow: worst setup at the [lindex $corners [lsearch -exact $setup $worst_setup]] corner, worst hold at the [lindex $corners [lsearch -exact $hold $worst_hold]] corner"
puts "setup_slack_ns = $worst_setup"
puts "hold_slack_ns = $worst_hold"
