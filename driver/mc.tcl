#!/usr/bin/env tclsh
# Monte Carlo of the level shifter's flip margin (bench drv_lsflip) with device mismatch:
# corner tt_mm (sky130.lib.spice: MC_MM_SWITCH=1), fixed seeds, through the harness
# (pv::build_deck / pv::run_jobs). Prints one line per seed and the worst case; writes
# build/runs/mc/drv_lsflip/summary.txt.
# usage: tclsh driver/mc.tcl ?-seeds 1..8? ?-corner tt_mm? ?-temp 27? ?-patch file?
#   -patch  a unified diff (paths from the repository's top, a/ and b/ prefixes) applied to a
#           copy of the repository's tracked files (pv::patched_copy, as tools/run.tcl -patch
#           does) in build/runs/mc_changed/src; the bench and the netlists it includes are read
#           from that copy, the repository is not touched (driver/check.tcl runs the planted
#           fault tests/faults/lshift_pullup_wide.patch so). A patch that does not apply is an
#           error (exit 2). The runs and summary then go to build/runs/mc_changed.
#   exit 0 when every seed holds the rows flip_mrg (its min) and i_ls (its max) of spec/spec.txt
#   with no stress violation, else 1. Last line: "mc flip_margin min=.. PASS|FAIL".
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools pv.tcl]
array set opt {-seeds 1..8 -corner tt_mm -temp 27 -patch ""}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }
    set opt($k) $v
}
# the limits: the specification's rows, never typed here
set spec [pv::read_spec $pv::specfile]
set opt(-min) [dict get [pv::spec_row $spec flip_mrg] min]
set opt(-imax) [dict get [pv::spec_row $spec i_ls] max]
if {$opt(-min) eq "" || $opt(-imax) eq ""} { puts stderr "spec: flip_mrg has no min or i_ls no max"; exit 2 }
lassign [split [string map {.. " "} $opt(-seeds)]] s0 s1
set bench [file join $here bench drv_lsflip.sp]
set tag mc
if {$opt(-patch) ne ""} {
    # the bench runs on a patched copy of the repository
    set tag mc_changed
    set src [file join $pv::root build runs $tag src]
    if {[catch {pv::patched_copy $src [list $opt(-patch)]} e]} { puts stderr $e; exit 2 }
    puts "patch applied to the copy: $opt(-patch)"
    set pv::benchroot $src
    set bench [file join $src driver bench drv_lsflip.sp]
}
set jobs {}
for {set s $s0} {$s <= $s1} {incr s} {
    set dir [file join $pv::root build runs $tag drv_lsflip $opt(-corner)_$opt(-temp)_s$s]
    # (no cross-check here: the bench's bisection, its second measurement, is left out)
    pv::build_deck $bench $dir $opt(-corner) $opt(-temp) $s {XCHECK 0}
    lappend jobs [list $s $dir]
}
pv::run_jobs $jobs
set worst ""; set iworst 0; set bad 0
set sf [open [file join $pv::root build runs $tag drv_lsflip summary.txt] w]
foreach j $jobs {
    lassign $j s dir
    set r [pv::read_results [file join $dir result.txt]]
    if {![dict exists $r flip_margin] || ![dict exists $r i_ls]} {
        puts "seed $s: no result (see $dir/log.txt)"; incr bad; continue
    }
    set m [dict get $r flip_margin]; set i [dict get $r i_ls]
    set st [pv::read_stress [file join $dir stress.txt]]
    set nv [llength [dict get $st violations]]
    puts [format "seed %2d  v_flip_set %.3f  v_flip_rst %.3f  flip_margin %.3f V  i_ls %.3g A  stress viol %d" \
        $s [dict get $r v_flip_set] [dict get $r v_flip_rst] $m $i $nv]
    puts $sf "$s $m $i $nv"
    if {$worst eq "" || $m < $worst} { set worst $m }
    if {$i > $iworst} { set iworst $i }
    if {$nv} { incr bad }
}
close $sf
set ok [expr {!$bad && $worst ne "" && $worst >= $opt(-min) && $iworst <= $opt(-imax)}]
puts [format "mc flip_margin min=%s V (limit %s) i_ls max=%.3g A seeds %s %s" $worst $opt(-min) $iworst $opt(-seeds) [expr {$ok ? "PASS" : "FAIL"}]]
exit [expr {$ok ? 0 : 1}]
