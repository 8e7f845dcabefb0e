#!/usr/bin/env tclsh
# Runs one command in a machine-wide job slot (tools/pv.tcl, PV_SLOTDIR): for a suite whose own
# steps do not take slots (the digital suite), so that it shares the cores with every other run
# of the test runner instead of adding a process to them. Its cost is pv::job_cost of the folder
# it runs in. Prints the command's output when it ends and exits with its status.
#   tclsh tools/slot.tcl <folder> <command> ?arg ...?
source [file join [file dirname [file normalize [info script]]] pv.tcl]
if {[llength $argv] < 2 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: tclsh tools/slot.tcl <folder> <command> ?arg ...?"; exit 2
}
set dir [file normalize [lindex $argv 0]]
set cmd [join [lmap a [lrange $argv 1 end] {string cat ' [string map {' '\\''} $a] '}] " "]
set r [dict get [pv::run_cmds [list [list job $dir $cmd]]] job]
puts -nonewline [dict get $r out]
exit [dict get $r rc]
