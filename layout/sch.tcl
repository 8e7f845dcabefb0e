#!/usr/bin/env tclsh
# Write a flat, parameter-expanded copy of a subckt of a block's netlist for netgen (the
# committed netlists use {param} expressions and nested subckts), followed by the port-order
# wrapper (layout/lvs.tcl's pv::lvs_wrapper).
# usage: tclsh layout/sch.tcl netlist subckt out.spice ?name=value ...?
#   name=value: parameter values of the subckt (a cell laid out at other values than the
#     netlist's defaults, e.g. a capacitor cell's side)
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools pv.tcl]
source [file join $here lvs.tcl]
lassign $argv net sub out
if {![file exists $net]} { puts stderr "sch.tcl: no netlist $net"; exit 1 }
set args [lrange $argv 3 end]
set subs [pv::parse_files [list $net]]
set sub [string tolower $sub]
if {![dict exists $subs $sub]} { puts stderr "sch.tcl: no subckt $sub in $net"; exit 1 }
set ports [dict get $subs $sub ports]
set scope [pv::eval_params [dict get $subs $sub defaults] {}]
foreach kv $args {
    if {![regexp {^([A-Za-z_]\w*)=(.+)$} $kv -> k v]} { puts stderr "sch.tcl: '$kv' is not name=value"; exit 1 }
    dict set scope [string tolower $k] $v
}
set map {}
foreach p $ports { dict set map $p $p }
set devs [pv::flatten $subs $sub "" $map $scope]
set f [open $out w]
puts $f "* flat copy of $sub from $net ($scope)"
puts $f ".subckt $sub $ports"
set i 0
foreach d $devs {
    lassign $d path model pm pv
    set nodes {}
    dict for {k n} $pm {
        # internal nodes of the top subckt keep their names; nested ones get the path
        lappend nodes [string map {. _} $n]
    }
    set pl {}
    foreach k {w l} { if {[dict exists $pv $k]} { lappend pl "$k=[dict get $pv $k]" } }
    puts $f "X[string map {. _} $path] [join $nodes] $model [join $pl]"
}
puts $f ".ends $sub"
puts $f [pv::lvs_wrapper $sub $ports]
close $f
