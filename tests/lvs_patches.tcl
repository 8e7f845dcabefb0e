#!/usr/bin/env tclsh
# Writes the LVS test patches of the pump's laid-out cells (pump/layout/checks.tcl, variable
# lvs_damage): for each listed device, its W and separately its L changed in a copy of
# pump/pump_core.spice by 1.5 times netgen's tolerance for that device class, wider and narrower
# (tests/faults/lvs_<subckt>_<dev>_{w_wide,w_narrow,l_long,l_short}.patch: LVS must report a
# property error), and where asked by 0.5 times the tolerance (tests/cases/..._inside.patch: LVS
# must still match); for each cell, its first two ports swapped in its .subckt line
# (tests/faults/lvs_<cell>_ports.patch: LVS must fail). The tolerance is read from the kit's
# sky130A_setup.tcl (lf::netgen_tol). The layout flow runs netgen on a patched copy of the
# repository against the layout as drawn, so both DRC decks and the layout check stay clean.
# usage: tclsh tests/lvs_patches.tcl ?outdir? (default: the repository; the layout flow writes
#   them to a scratch folder and requires them identical to the committed ones)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout flow.tcl]
source [file join $root pump layout checks.tcl]
set out [expr {$argc ? [lindex $argv 0] : $root}]
set net pump/pump_core.spice
set h [open [file join $root $net]]; set text [read $h]; close $h

# the cells that a patch of subckt sub reaches (for the patch's own words)
proc users {kind sub dev} {
    set u {}
    foreach {cell s d wk lk model inside} $lf::pump::lvs_damage {
        if {$kind eq "dev" && $s eq $sub && $d eq $dev} { lappend u $cell }
    }
    if {$kind eq "ports"} {
        foreach {job cell psub} $lf::pump::lvs_ports { if {$psub eq $sub} { lappend u $cell } }
    }
    if {[llength $u] > 1} { return "[join [lrange $u 0 end-1] ", "] and [lindex $u end]" }
    return [lindex $u 0]
}
# text with the line of device dev in subckt sub changed by edit (a command prefix: line -> line)
proc change {text sub dev edit} {
    set out {}; set in 0; set hit 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> s]} { set in [expr {$s eq $sub}] }
        if {$in && $dev ne "" && [lindex $line 0] eq $dev} { set line [{*}$edit $line]; incr hit }
        if {$in && $dev eq "" && [regexp -nocase {^\.subckt\s} $line]} { set line [{*}$edit $line]; incr hit }
        lappend out $line
    }
    if {$hit != 1} { error "lvs_patches: $sub ${dev}: $hit lines found, not one" }
    return [join $out \n]
}
# one parameter key of a device line scaled by f: a number (written to 6 digits) or a {expr};
# returns {line old new}
proc scale {key f line} {
    set toks [split $line " "]
    set i [lsearch -regexp $toks "(?i)^$key="]
    if {$i < 0} { error "lvs_patches: no $key= in '$line'" }
    set v [string range [lindex $toks $i] [string length $key]+1 end]
    if {[string match "\{*\}" $v]} {
        set nv "\{[string range $v 1 end-1]*[format %.6g $f]\}"
    } elseif {[string is double -strict $v]} {
        set nv [format %.6g [expr {$v*$f}]]
    } else { error "lvs_patches: $key=$v is neither a number nor an expression" }
    return [list [join [lreplace $toks $i $i "$key=$nv"] " "] $v $nv]
}
proc scaled {key f line} { lindex [scale $key $f $line] 0 }
proc swap2 {line} { lreplace $line 2 3 [lindex $line 3] [lindex $line 2] }
proc wrap {s} {
    set out {}; set l ""
    foreach w [split [regsub -all {\s+} [string trim $s] " "] " "] {
        if {[string length $l] + [string length $w] + 1 > 100} { lappend out $l; set l $w } else { set l [expr {$l eq "" ? $w : "$l $w"}] }
    }
    lappend out $l
    return [join $out \n]
}
proc write_patch {file header new} {
    global root net text
    set d [file join $::out tmp_lvs_patches]
    file mkdir $d
    set a [file join $d a]; set b [file join $d b]
    set h [open $a w]; puts -nonewline $h $text; close $h
    set h [open $b w]; puts -nonewline $h $new; close $h
    catch {exec diff -u --label a/$net --label b/$net $a $b} diff
    file delete -force $d
    if {![string match "--- a/*" $diff]} { error "lvs_patches: no difference for $file ($diff)" }
    regsub {\nchild process exited abnormally$} $diff "" diff
    file mkdir [file dirname [file join $::out $file]]
    set h [open [file join $::out $file] w]; puts $h "[wrap $header]\n\n$diff"; close $h
}
# a device listed for several cells gets the cases just inside if any of them asks for them
set done {}
foreach {cell sub dev wk lk model inside} $lf::pump::lvs_damage {
    if {"$sub $dev" in $done} continue
    lappend done "$sub $dev"
    foreach {c2 s2 d2 - - - in2} $lf::pump::lvs_damage { if {$s2 eq $sub && $d2 eq $dev && $in2} { set inside 1 } }
    foreach {kind key pk} [list w $wk w l $lk l] {
        set tol [lf::netgen_tol $model $pk]
        if {$tol eq ""} { error "lvs_patches: no $pk tolerance for $model in $lf::nsetup" }
        set cases {wide 1.5 narrow -1.5}
        if {$kind eq "l"} { set cases {long 1.5 short -1.5} }
        foreach {sense k} $cases {
            foreach {dir kk sfx} [list faults $k "" cases [expr {$k/3.0}] _inside] {
                if {$dir eq "cases" && !$inside} continue
                set f [expr {1.0 + $kk*$tol}]
                lassign [scale $key $f [lindex [regexp -inline -line -nocase "^$dev\\s.*\$" [lindex [regexp -inline -nocase "\\.subckt $sub .*?\\.ends" $text] 0]] 0]] - v nv
                set what [expr {$kind eq "w" ? "W" : "L"}]
                set pct [format %.3g [expr {abs($kk)*$tol*100}]]
                set more [expr {$kk > 0 ? "larger" : "smaller"}]
                set isdev [regexp -line -nocase "^$dev\\s.*sky130_fd_pr__" [lindex [regexp -inline -nocase "\\.subckt $sub .*?\\.ends" $text] 0]]
                set dname [expr {$isdev ? "device $dev" : "instance $dev (its $key=, the $what of [expr {$key eq "l" ? "both its devices" : "its $model device"}])"}]
                if {$dir eq "faults"} {
                    set hd "A deliberate test bug, not a design change: this patch makes the $what of $dname of subckt $sub in $net $pct % $more ($key=$v becomes $key=$nv), [format %.3g [expr {abs($kk)}]] times netgen's tolerance on $pk for $model ($tol in the kit's sky130A_setup.tcl). The layout flow (pump/layout/checks.tcl) runs netgen on a copy of the repository with it applied, against the layout as drawn (clean in both DRC decks and the layout check): LVS of [users dev $sub $dev] must report a property error on $pk."
                } else {
                    set hd "A deliberate test case just inside a limit, not a design change: this patch makes the $what of $dname of subckt $sub in $net $pct % $more ($key=$v becomes $key=$nv), [format %.3g [expr {abs($kk)}]] times netgen's tolerance on $pk for $model ($tol in the kit's sky130A_setup.tcl). The layout flow (pump/layout/checks.tcl) runs netgen on a copy of the repository with it applied, against the layout as drawn: LVS of [users dev $sub $dev] must still match uniquely."
                }
                write_patch [file join tests $dir lvs_${sub}_[string tolower $dev]_${kind}_$sense$sfx.patch] $hd \
                    [change $text $sub $dev [list scaled $key $f]]
            }
        }
    }
}
set done {}
foreach {job cell sub} $lf::pump::lvs_ports {
    if {$sub in $done} continue
    lappend done $sub
    set line [lindex [regexp -inline -line -nocase "^\\.subckt $sub\\s.*\$" $text] 0]
    lassign [lrange $line 2 3] p1 p2
    set hd "A deliberate test bug, not a design change: this patch swaps the ports $p1 and $p2 in the .subckt line of $sub in $net, so that every instance of it connected by position connects them the other way. The layout flow (pump/layout/checks.tcl) runs netgen on a copy of the repository with it applied, against the layout as drawn (clean in both DRC decks and the layout check): LVS of [users ports $sub {}] must fail (the port-order wrapper of layout/lvs.tcl instantiates a cell by position; a parent instantiates its subcells by position)."
    write_patch [file join tests faults lvs_${sub}_ports.patch] $hd [change $text $sub "" swap2]
}
