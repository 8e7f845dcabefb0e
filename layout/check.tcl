#!/usr/bin/env tclsh
# peakvolt layout flow, one entry point for every block:
#   tclsh layout/check.tcl ?-jobs N? ?-blocks pump,driver?
# Each block's layout/checks.tcl lists its cells, planted faults and gates (through the
# procedures of layout/flow.tcl); every job is built and checked under build/layout/<job>/
# (Magic drc(full), KLayout sky130A_mr.drc, netgen LVS with the port-order wrapper, the layout
# check, RC extraction where asked). Prints "PASS name" / "FAIL name detail" per check and
# "N passed, N failed" last; exit 1 when any failed. A block whose checks file is missing fails.
set here [file dirname [file normalize [info script]]]
source [file join $here flow.tcl]
source [file join $here selftest.tcl]
set jobs 2
set blocks {pump driver}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -jobs { set jobs [lindex $argv [incr i]] }
        -blocks { set blocks [split [lindex $argv [incr i]] ,] }
        default { puts stderr "layout/check.tcl: unknown option [lindex $argv $i]"; exit 2 }
    }
}
set t0 [clock seconds]
file mkdir $lf::build
set ok {}
foreach b $blocks {
    set f [file join $lf::root $b layout checks.tcl]
    if {![file exists $f]} { lf::res 0 "block $b" "(no $b/layout/checks.tcl)"; continue }
    source $f
    lappend ok $b
}
# round 1: every block's cells, faults and gates; round 2: what needs a round-1 result
foreach b $ok { lf::${b}::queue }
lf::run_all $jobs
foreach b $ok { if {[info procs ::lf::${b}::queue2] ne ""} { lf::${b}::queue2 } }
lf::run_all $jobs
foreach b $ok { lf::${b}::results }
# the readers' own gates, on copies of the driver's built reports (and its cell built again with
# tools missing from PATH); a block asked for whose checks file is missing leaves them unrun: a
# failure. Each block's queue on a copy of the repository without one of its cell scripts.
if {"driver" in $ok} {
    lf::selftest pv_lshift pv_lshift
    lf::selftest2 pv_lshift pv_lshift $jobs
} elseif {"driver" in $blocks} {
    lf::res 0 "gate readers" "(not run: they read the driver's built pv_lshift, and driver/layout/checks.tcl is missing)"
} else {
    puts "NOTE gate readers not run: they read the driver's built pv_lshift, and -blocks left the driver out"
}
foreach b $ok { lf::script_selftest $b $jobs }
puts "runtime [expr {[clock seconds]-$t0}] s"
puts "$lf::npass passed, $lf::nfail failed"
exit [expr {$lf::nfail ? 1 : 0}]
