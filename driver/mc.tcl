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
#   with no stress violation, else 1. Each seed that fails is named on a line "not held: seed N: ..."
#   (mc::verdict). Last line: "mc flip_margin min=.. PASS|FAIL".
set here [file dirname [file normalize [info script]]]
# The verdict over seeds: seeds is a list of {seed flip_margin i_ls stress_violations}, a seed
# without results {seed "" "" ""}; fmin flip_mrg's min, imax i_ls's max (the specification's).
# Returns a dict ok (1 when every seed has results, a margin >= fmin, an i_ls <= imax and no
# stress violation), min and min_seed (the least margin and its seed), max and max_seed (the
# greatest i_ls and its seed; "" without results), why (one line per seed that fails, naming it).
namespace eval mc {}
proc mc::verdict {seeds fmin imax} {
    set worst ""; set ws ""; set iworst ""; set is ""; set why {}
    foreach x $seeds {
        lassign $x s m i nv
        if {$m eq "" || $i eq ""} { lappend why "seed $s: no result"; continue }
        if {$worst eq "" || $m < $worst} { set worst $m; set ws $s }
        if {$iworst eq "" || $i > $iworst} { set iworst $i; set is $s }
        if {$m < $fmin} { lappend why "seed $s: flip_margin $m V below $fmin" }
        if {$i > $imax} { lappend why "seed $s: i_ls $i A above $imax" }
        if {$nv ne "0"} { lappend why "seed $s: $nv stress violations" }
    }
    if {$worst eq ""} { lappend why "no seed has results" }
    return [dict create ok [expr {![llength $why]}] min $worst min_seed $ws max $iworst max_seed $is why $why]
}
# (read as a library, e.g. by the tests: the procedures only)
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} return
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
    # (no cross-check here: the bench's bisection, its second measurement, is left out). The
    # window's vertices as tools/run.tcl -mc takes them: every one with the sign-off seed count
    pv::build_deck $bench $dir $opt(-corner) $opt(-temp) $s [list XCHECK 0 {*}[pv::win_defs [expr {$s1 - $s0 + 1 >= [dict get $pv::conditions mc_seeds]}]]]
    lappend jobs [list $s $dir]
}
pv::run_jobs $jobs
set sv {}
set sf [open [file join $pv::root build runs $tag drv_lsflip summary.txt] w]
foreach j $jobs {
    lassign $j s dir
    set r [pv::read_results [file join $dir result.txt]]
    if {![dict exists $r flip_margin] || ![dict exists $r i_ls]} {
        puts "seed $s: no result (see $dir/log.txt)"; lappend sv [list $s "" "" ""]; continue
    }
    set m [dict get $r flip_margin]; set i [dict get $r i_ls]
    set st [pv::read_stress [file join $dir stress.txt]]
    set nv [llength [dict get $st violations]]
    puts [format "seed %2d  v_flip_set %.3f  v_flip_rst %.3f  flip_margin %.3f V  i_ls %.3g A  stress viol %d" \
        $s [dict get $r v_flip_set] [dict get $r v_flip_rst] $m $i $nv]
    puts $sf "$s $m $i $nv"
    lappend sv [list $s $m $i $nv]
}
close $sf
set v [mc::verdict $sv $opt(-min) $opt(-imax)]
set ok [dict get $v ok]
# each seed that fails, named (a seed without results is named above)
foreach w [dict get $v why] { if {![string match "*: no result" $w]} { puts "not held: $w" } }
set iw [dict get $v max]
puts [format "mc flip_margin min=%s V (limit %s) i_ls max=%s A seeds %s %s" [dict get $v min] $opt(-min) \
    [expr {$iw eq "" ? 0 : [format %.3g $iw]}] $opt(-seeds) [expr {$ok ? "PASS" : "FAIL"}]]
exit [expr {$ok ? 0 : 1}]
