#------------------------------------------------------------------------------
# run_stress_gen.tcl   tests of the stress line generator's net names
#------------------------------------------------------------------------------
# The bgr testbench places pac_bgr as xdut. In the schematic a net of the core
# is xdut.xmain.xcore.am; in the flat extraction it is xdut.xmain_xcore_am.
# A block named after -extracted that does not exist, and a missing bench,
# must both fail.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set gen benches/meas/stress_gen.tcl

proc run {args} {
    global gen
    set status [catch {exec tclsh $gen {*}$args 2>@1} output]
    return [list $status $output]
}

set failed 0
proc check {case ok seen} {
    global failed
    if {$ok} {
        puts [format "pass  %-28s %s" $case $seen]
    } else {
        puts [format "FAIL  %-28s %s" $case $seen]
        incr failed
    }
}

lassign [run benches/bgr.sp] status output
check schematic_names [expr {$status == 0 && [string match *v(xdut.xmain.xcore.am)* $output]
    && ![string match *xmain_* $output]}] "exit $status"

lassign [run -extracted pac_bgr benches/bgr.sp] status output
check extracted_names [expr {$status == 0 && [string match *v(xdut.xmain_xcore_am)* $output]
    && ![string match *v(xdut.xmain.* $output]}] "exit $status"

lassign [run -extracted "pac_integ" benches/bgr.sp] status output
check other_block_extracted [expr {$status == 0 && [string match *v(xdut.xmain.xcore.am)* $output]}] "exit $status"

lassign [run -extracted pac_nosuch benches/bgr.sp] status output
check unknown_block_fails [expr {$status != 0}] "exit $status"

lassign [run benches/nosuch.sp] status output
check missing_bench_fails [expr {$status != 0}] "exit $status"

puts "5 cases, $failed failed"
exit [expr {$failed > 0}]
