#!/usr/bin/env tclsh
# Write a flat, parameter-expanded copy of a subckt of pump/pump_core.spice for
# netgen (the committed netlist uses {param} expressions and nested subckts).
# usage: tclsh sch.tcl subckt out.spice ?name=value ...?  (parameter overrides of the subckt)
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tools pv.tcl]
lassign $argv sub out
set subs [pv::parse_files [list [file join $here .. pump_core.spice]]]
set sub [string tolower $sub]
set ports [dict get $subs $sub ports]
set scope [pv::eval_params [dict get $subs $sub defaults] {}]
foreach kv [lrange $argv 2 end] {
    lassign [split $kv =] k v
    dict set scope [string tolower $k] $v
}
set map {}
foreach p $ports { dict set map $p $p }
set devs [pv::flatten $subs $sub "" $map $scope]
set f [open $out w]
puts $f "* flat copy of $sub from pump/pump_core.spice ($scope)"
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
close $f
