#!/usr/bin/env tclsh
# Write a flat, parameter-expanded copy of a subckt of a block's netlist for netgen (the
# committed netlists use {param} expressions and nested subckts), followed by the port-order
# wrapper (layout/lvs.tcl's pv::lvs_wrapper).
# usage: tclsh layout/sch.tcl netlist subckt out.spice ?name=value ...? ?-scalew device factor ...?
#   name=value: parameter overrides of the subckt
#   -scalew device factor: multiply the W of one device by factor (device = its instance path
#     below the subckt as in the netlist, dots between levels, any case, e.g. XM or XT4.XM);
#     the pump's LVS property gates use it
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools pv.tcl]
source [file join $here lvs.tcl]
lassign $argv net sub out
if {![file exists $net]} { puts stderr "sch.tcl: no netlist $net"; exit 1 }
set scalew {}
set args {}
for {set i 3} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-scalew"} {
        set dev [string tolower [lindex $argv [incr i]]]
        set fac [lindex $argv [incr i]]
        if {![string is double -strict $fac] || $fac <= 0} { puts stderr "sch.tcl: -scalew $dev: bad factor '$fac'"; exit 1 }
        dict set scalew $dev $fac
    } else { lappend args [lindex $argv $i] }
}
set subs [pv::parse_files [list $net]]
set sub [string tolower $sub]
if {![dict exists $subs $sub]} { puts stderr "sch.tcl: no subckt $sub in $net"; exit 1 }
set ports [dict get $subs $sub ports]
set scope [pv::eval_params [dict get $subs $sub defaults] {}]
foreach kv $args {
    lassign [split $kv =] k v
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
    set lp [string tolower $path]
    if {[dict exists $scalew $lp]} {
        if {![dict exists $pv w]} { puts stderr "sch.tcl: -scalew: device $path has no w"; exit 1 }
        dict set pv w [expr {[dict get $pv w]*[dict get $scalew $lp]}]
        dict unset scalew $lp
    }
    foreach k {w l} { if {[dict exists $pv $k]} { lappend pl "$k=[dict get $pv $k]" } }
    puts $f "X[string map {. _} $path] [join $nodes] $model [join $pl]"
}
puts $f ".ends $sub"
puts $f [pv::lvs_wrapper $sub $ports]
close $f
# a -scalew device that was not found is an error (the gate would test nothing)
if {[dict size $scalew]} {
    file delete $out
    puts stderr "sch.tcl: -scalew: no device [join [dict keys $scalew] {, }] in $sub"
    exit 1
}
