#!/usr/bin/env tclsh
# The product carries no fault switch: a planted fault is a patch that a test applies to a copy
# (tests/faults/), never an option, parameter, define, token or environment variable of the
# product that turns a fault on. This scan reads the code (comments left out) of the product's
# files: the cell scripts and the layout flow's Magic and netlist scripts, the netlists, the
# benches, the RTL with its Makefile and synthesis script, the STA scripts, pump/gen_pump.tcl and
# tools/run.tcl. It reports every line that names a fault or a plant (a word starting "fault" or
# "plant", in any case, also inside a name such as PV_FAULT or drv_fault) or one of the retired
# switches (kpu, DIVHOLD, -scalew, PV_STA_PERIOD, -plant). The checks that run the faults
# (<block>/layout/checks.tcl, driver/check.tcl, layout/check.tcl and flow.tcl, tests/) are the
# harness, not the product, and are not scanned.
# usage: tclsh tests/fault_switches.tcl ?root? (default: the repository); prints "SWITCH file:line:
#   text" per hit and "N product files scanned, N switch(es)"; exit 1 on any hit, and when no
#   product file is found (a scan of nothing is not a pass)
set root [expr {$argc ? [file normalize [lindex $argv 0]] : [file dirname [file dirname [file normalize [info script]]]]}]

# the product's files, relative to root
proc product_files {root} {
    set out {}
    foreach pat {
        pump/*.tcl pump/*.spice pump/bench/*.sp pump/layout/pv_*.tcl
        hvgen/*.spice hvgen/bench/*.sp hvgen/*.tcl
        driver/*.spice driver/bench/*.sp driver/layout/pv_*.tcl driver/gen_benches.tcl driver/mc.tcl
        digital/*.v digital/Makefile digital/synth.tcl digital/sta/*.tcl digital/sta/*.sdc
        layout/lib.tcl layout/build.tcl layout/sch.tcl layout/lvs.tcl layout/layout_check.tcl
        tools/run.tcl
    } {
        foreach f [glob -nocomplain -directory $root $pat] {
            lappend out [string range $f [string length $root]+1 end]
        }
    }
    return [lsort -unique $out]
}
# the code of a line, its comment left out (SPICE: a line starting with '*', or text after '$'
# or ';'; Verilog: after '//'; Tcl, Make, SDC: a line starting with '#' or text after ';#')
proc code_of {file line} {
    set l [string trim $line]
    switch -glob -- $file {
        *.sp - *.spice {
            if {[string match {\**} $l]} { return "" }
            regsub {\s[$;].*$} $l "" l
        }
        *.v { regsub {//.*$} $l "" l }
        default {
            if {[string match {#*} $l]} { return "" }
            regsub {;\s*#.*$} $l "" l
        }
    }
    return $l
}
set files [product_files $root]
set hits 0
foreach f $files {
    set h [open [file join $root $f]]; set t [read $h]; close $h
    set n 0
    foreach line [split $t \n] {
        incr n
        set c [code_of $f $line]
        if {$c eq ""} continue
        if {[regexp -nocase {(^|[^a-z])(fault|plant)} $c] || [regexp {(^|[^A-Za-z_])(kpu|DIVHOLD|PV_STA_PERIOD)([^A-Za-z_]|$)|-scalew|-plant([^a-z]|$)} $c]} {
            puts "SWITCH $f:$n: [string trim $line]"
            incr hits
        }
    }
}
puts "[llength $files] product files scanned, $hits switch(es)"
if {![llength $files]} { puts "no product file found under $root"; exit 1 }
exit [expr {$hits ? 1 : 0}]
