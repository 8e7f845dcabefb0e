#!/usr/bin/env tclsh
# The gate-level closed loop's figures at tt 27 C, kept as a test input (tests/cases/gl_loop_tt27.txt).
# The closed loop with the synthesised logic (tools/run.tcl -ctrl gl) takes hours a corner on
# one core, too long for CI; CI runs the loop with the logic in d_cosim and adds the gate-level
# logic's current (ctrl_supply). The tests hold CI's d_cosim loop against this file on the same
# window: the first whole refresh cycle after EN (1st to 2nd rising edge of DRSTI) and the
# start-up, computed by the same code on both runs (xc::hvgen_window, hvgen/bench/xcheck.tcl);
# the gate-level run need only reach the end of that cycle:
#   tclsh tools/run.tcl -corners tt_27 -bench hvgen_reg -ctrl gl -tag gl_tt -def TEND=32u
#   tclsh tools/glref.tcl -tag gl_tt
# The tests refuse the file when any input of the gate-level run has changed since (the md5 of
# each is recorded): re-run both commands then.
# usage: tclsh tools/glref.tcl ?-tag gl_tt?
#   reads build/runs/<tag>/hvgen_reg/tt_27/ (wave.txt, deck.sp); writes tests/cases/gl_loop_tt27.txt
package require md5
set here [file dirname [file normalize [info script]]]
source [file join $here pv.tcl]
set root $pv::root
array set opt {-tag gl_tt}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }
    set opt($k) $v
}
# the inputs of the gate-level loop (the kit's files do not change; tools/cells.tcl extracts its
# cells and adds the logic's wiring)
set inputs {digital/pv_ctrl_gl.spice hvgen/hvgen.spice pump/pump_core.spice hvgen/bench/hvgen_reg.sp hvgen/bench/ctrl_gl.inc tools/cells.tcl}
set dir [file join $root build runs $opt(-tag) hvgen_reg tt_27]
set deck [file join $dir deck.sp]
if {![file exists [file join $dir wave.txt]] || ![file exists $deck]} { puts stderr "no gate-level run in $dir"; exit 2 }
set h [open $deck]; set d [read $h]; close $h
if {![regexp -line {^\.include \S*pv_ctrl_(gl|wired)\.spice$} $d] || [regexp -line {^\.model ctrl d_cosim} $d]} { puts stderr "$deck is not a gate-level loop (-ctrl gl)"; exit 2 }
if {![regexp -line {^\.lib \S+ tt$} $d] || ![regexp -line {^\.temp 27$} $d]} { puts stderr "$deck is not at tt 27 C"; exit 2 }
source [file join $here xcheck.tcl]
# a loop whose logic gives no refresh cycle has no figures: its file then says why (@failed,
# with the divider reset's edges after EN), and the tests hold each comparison as not measured
set failed ""
if {[catch {xc::hvgen_window $dir 1 2} r]} {
    set failed $r
    set w [xc::read_wave [file join $dir wave.txt]]
    set t [xc::col $w time]; set dr [xc::col $w v(drsti)]
    set edges [lmap c [xc::crossings $t $dr 0.9] {format "%s %.6g" [expr {[lindex $c 1] ? "rise" : "fall"}] [lindex $c 0]}]
    set failed [string map [list "$root/" ""] $failed]
    append failed "; div_rst's edges: [join $edges {, }], none after [format %.6g [lindex $t end]] s"
    set r {}
}
# the run must not be older than its inputs
set tres [file mtime $deck]
foreach f $inputs { if {[file mtime [file join $root $f]] > $tres} { puts stderr "$f changed after the run ($deck): re-run it"; exit 2 } }
set out [file join $root tests cases gl_loop_tt27.txt]
set h [open $out.tmp w]
puts $h "# the closed loop with the gate-level control logic (digital/pv_ctrl_gl.spice) at tt 27 C:"
puts $h "# tools/run.tcl -ctrl gl, run tag $opt(-tag), written by tools/glref.tcl on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
puts $h "# Figures over the 1st whole refresh cycle after EN (t_a to t_b, s; xc::hvgen_window) and the"
puts $h "# start-up; i_supply: -(i(vdd3) + i(vdd1)), the logic's current included (it is on vdd1)."
puts $h "# '@input <file> <md5>': the run's inputs; the tests refuse this file when one has changed."
foreach f $inputs { puts $h "@input $f [md5::md5 -hex -file [file join $root $f]]" }
if {$failed ne ""} { puts $h "@failed $failed" }
dict for {k v} $r { puts $h "$k $v" }
close $h
file rename -force $out.tmp $out
puts "wrote $out[expr {$failed ne "" ? " (no figures: $failed)" : ""}]"
