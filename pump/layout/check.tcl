#!/usr/bin/env tclsh
# peakvolt pump layout: one entry point.
#   tclsh pump/layout/check.tcl ?-jobs N?
# (the RC-extracted core netlist is always written; -rc is accepted for compatibility)
# Builds every layout cell from its Magic Tcl script (build/ only), runs Magic
# drc(full) and the kit's KLayout deck (feol, beol, offgrid; no density), netgen LVS
# against a flat parameter-expanded copy of pump/pump_core.spice, the layout check
# (guard rings and well ties around each pump stage) and the planted faults, then
# prints "PASS name" / "FAIL name detail" per check and "N passed, N failed" last.
set here [file dirname [file normalize [info script]]]
set build [file join $here build]
file mkdir $build
source [file join $here .. params.tcl]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set kdrc [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc]
set nsetup [file join $pdk sky130A libs.tech netgen sky130A_setup.tcl]
set jobs 2
set dorc 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -jobs { incr i; set jobs [lindex $argv $i] }
        -rc { set dorc 1 }
    }
}
set t0 [clock seconds]

# cells and the schematic parameters they are compared with
set cells [list \
    pv_cap_par [list side=[lindex $P(cap_side) 0]] \
    pv_cap_ser [list side=[lindex $P(cap_side) end]] \
    pv_cts {} pv_cts_mid {} pv_inv {} pv_nand2 {} pv_nor3 {}]
foreach extra {pv_ring pv_phgen pv_pump_stages pv_pump_core} {
    if {[file exists [file join $here $extra.tcl]]} { lappend cells $extra {} }
}
# planted faults: name cell fault-option expectation
set faults {
    fault_missized  pv_cts cts_w    lvs_property
    fault_short     pv_cts short    lvs_fail
    fault_open      pv_cts open     lvs_fail
    fault_spacing   pv_cts spacing  drc_fail
    fault_no_guard  pv_cts no_guard check_fail
    fault_no_dnw    pv_cts no_dnw   check_fail_dnw
    fault_core_missized pv_pump_core core_missized lvs_property
    fault_core_short    pv_pump_core core_short    lvs_fail
    fault_core_open_mid pv_pump_core core_open_mid lvs_fail
    fault_core_spacing  pv_pump_core core_spacing  drc_fail
    fault_core_no_guard pv_pump_core core_no_guard check_fail
    fault_core_no_dnw   pv_pump_core core_no_dnw   check_fail_dnw
    fault_core_half_c4  pv_pump_core core_half_c4  lvs_property
}
# the pump core's faults build the whole core: skip them if its script is absent
if {![file exists [file join $here pv_pump_core.tcl]]} {
    set f2 {}
    foreach {n c f e} $faults { if {$c ne "pv_pump_core"} { lappend f2 $n $c $f $e } }
    set faults $f2
}

# ---- job runner (N in parallel)
set queue {}
proc shq {s} { return "'[string map {' '\\''} $s]'" }
proc job {dir top fault steps schargs} {
    global here build rc kdrc nsetup
    set d [file join $build $dir]
    file delete -force $d
    file mkdir $d
    set sh "cd [list $d] && PV_TOP=$top PV_OUT=[list $d] PV_FAULT=[shq $fault] PV_STEPS=[shq $steps] magic -dnull -noconsole -rcfile [list $rc] [list [file join $here build.tcl]] > magic.log 2>&1"
    append sh " ; tclsh [list [file join $here sch.tcl]] $top sch.spice $schargs > sch.log 2>&1"
    append sh " ; netgen -batch lvs \"$top.spice $top\" \"sch.spice $top\" [list $nsetup] comp.out -json > netgen.log 2>&1"
    append sh " ; klayout -b -rd input=$top.gds -rd top_cell=$top -rd report=kl.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -r [list $kdrc] > kl.log 2>&1"
    append sh " ; tclsh [list [file join $here layout_check.tcl]] $top.gds $top > lcheck.log 2>&1; echo \$? > lcheck.rc"
    lappend ::queue $sh
}
proc run_all {n} {
    global queue running
    set running 0
    proc ::next_job {} {
        global queue running
        if {![llength $queue]} { return }
        set sh [lindex $queue 0]; set queue [lrange $queue 1 end]
        incr running
        set ch [open |[list sh -c $sh] r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list ::job_done $ch]
    }
    proc ::job_done {ch} {
        global running
        read $ch
        if {![eof $ch]} return
        catch {close $ch}
        incr running -1
        ::next_job
        if {$running == 0} { set ::alldone 1 }
    }
    for {set i 0} {$i < $n} {incr i} { ::next_job }
    if {$running} { vwait ::alldone }
}

foreach {c args} $cells {
    set steps "drc lvs"
    # the core's RC-extracted netlist is always written (build/pv_pump_core/pv_pump_core_rc.spice)
    if {$c eq "pv_pump_core"} { append steps " rc" }
    job $c $c "" $steps $args
}
# the brief's planted capacitor fault is also extracted: tests/run_tests.tcl runs the pump
# benches on build/fault_core_half_c4/pv_pump_core_rc.spice and requires the table to fail
foreach {name c f exp} $faults { job $name $c $f [expr {$f eq "core_half_c4" ? "drc lvs rc" : "drc lvs"}] {} }
run_all $jobs

# ---- results
set npass 0; set nfail 0
proc res {ok name {detail ""}} {
    global npass nfail
    if {$ok} { puts "PASS $name"; incr npass } else { puts "FAIL $name $detail"; incr nfail }
}
proc slurp {f} { if {[file exists $f]} { set h [open $f]; set t [read $h]; close $h; return $t }; return "" }
proc magic_drc {d top} {
    set t [slurp [file join $d $top.magic_drc]]
    if {![regexp {total (\d+)} $t -> n]} { return -1 }
    return $n
}
proc klayout_drc {d {top ""}} {
    # an empty or missing GDS gives an empty report: not a pass
    if {$top ne ""} {
        set g [file join $d $top.gds]
        if {![file exists $g] || [file size $g] < 1000} { return -1 }
    }
    set t [slurp [file join $d kl.lyrdb]]
    if {$t eq "" || ![string match *</report-database>* [string trim $t]]} { return -1 }
    return [regexp -all {<item>} $t]
}
# LVS: match / property / fail
proc lvs {d} {
    set t [slurp [file join $d comp.out]]
    if {$t eq ""} { return "fail no comp.out" }
    set prop [expr {[regexp -nocase {property error|properties mismatch|with property errors|There were property errors} $t]}]
    if {[string match "*Circuits match uniquely.*" $t] && ![string match "*failed pin matching*" $t] && !$prop} { return "match" }
    if {$prop} { return "property" }
    set m "mismatch"
    if {[regexp {Final result: ([^\n]*)} $t -> r]} { set m $r }
    return "fail $m"
}
set area ""
foreach {c args} $cells {
    set d [file join $build $c]
    set n [magic_drc $d $c]
    res [expr {$n == 0}] "drc_magic $c" "($n errors, see build/$c/$c.magic_drc)"
    set k [klayout_drc $d $c]
    res [expr {$k == 0}] "drc_klayout $c" "($k items, see build/$c/kl.lyrdb)"
    set l [lvs $d]
    res [expr {$l eq "match"}] "lvs $c" "($l, see build/$c/comp.out)"
    if {[string match pv_cts* $c] || $c in {pv_phgen pv_pump_stages pv_pump_core}} {
        set r [string trim [slurp [file join $d lcheck.rc]]]
        res [expr {$r eq "0"}] "layout_check $c" "([string trim [slurp [file join $d lcheck.log]]])"
    }
    if {$c eq "pv_pump_core"} {
        if {[regexp {bbox_um (\S+) (\S+) (\S+) (\S+)} [slurp [file join $d $c.bbox]] -> x1 y1 x2 y2]} {
            set a [expr {($x2-$x1)*($y2-$y1)*1e-6}]
            # the brief's pump core area: 0.02 mm^2
            if {$a <= 0.02} {
                res 1 [format "area %s %.5f mm^2 <= 0.02 mm^2" $c $a]
            } else {
                res 0 [format "area %s %.5f mm^2 > 0.02 mm^2" $c $a]
            }
            set area [format "%.5f mm^2 (%.2f x %.2f um)" $a [expr {$x2-$x1}] [expr {$y2-$y1}]]
        } else { res 0 "area $c" "(no bounding box)" }
        # RC netlist: same subckt name and ports (in order) as the schematic, with
        # extracted resistors and capacitors
        set rcf [file join $d ${c}_rc.spice]
        set t [slurp $rcf]
        set hdr ""; regexp -line "^\\.subckt $c (.*)\$" $t -> hdr
        set sch ""; regexp -line "^\\.subckt $c (.*)\$" [slurp [file join $here .. pump_core.spice]] -> sch
        set nr [regexp -all -line {^R\S+ } $t]; set nc [regexp -all -line {^C\S+ } $t]
        res [expr {$hdr ne "" && [string trim $hdr] eq [string trim $sch] && $nr > 0 && $nc > 0}] "rc_netlist $c" \
            "(ports '$hdr' vs '$sch', $nr R, $nc C in build/$c/${c}_rc.spice)"
        if {$hdr ne ""} { set rcinfo "build/$c/${c}_rc.spice: .subckt $c $hdr, $nr R, $nc C" }
    }
}
# planted faults must be caught
foreach {name c f exp} $faults {
    set d [file join $build $name]
    switch $exp {
        lvs_property { set l [lvs $d]; res [expr {$l eq "property"}] $name "(LVS gave '$l', expected a property error)" }
        lvs_fail {
            # a failure only counts when netgen ran to its final result
            set l [lvs $d]
            set ran [regexp {Final result} [slurp [file join $d comp.out]]]
            res [expr {$ran && $l ne "match" && $l ne "property"}] $name "(LVS gave '$l', expected a failure)"
        }
        drc_fail {
            set n [magic_drc $d $c]; set k [klayout_drc $d $c]
            res [expr {$n > 0 && $k > 0}] $name "(magic $n, klayout $k errors: both must be > 0)"
        }
        check_fail_dnw {
            set r [string trim [slurp [file join $d lcheck.rc]]]
            set ran [regexp {deep n-well} [slurp [file join $d lcheck.log]]]
            res [expr {$ran && $r ne "" && $r ne "0"}] $name "(layout check exit '$r', expected a missing deep n-well)"
        }
        check_fail {
            set r [string trim [slurp [file join $d lcheck.rc]]]
            set ran [regexp {guard ring missing} [slurp [file join $d lcheck.log]]]
            res [expr {$ran && $r ne "" && $r ne "0"}] $name "(layout check exit '$r', expected a missing guard ring)"
        }
    }
}
if {$area ne ""} { puts "area pv_pump_core: $area" }
if {[info exists rcinfo]} { puts "rc netlist: $rcinfo" }
puts "runtime [expr {[clock seconds]-$t0}] s"
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
