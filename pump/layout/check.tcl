#!/usr/bin/env tclsh
# peakvolt pump layout: one entry point.
#   tclsh pump/layout/check.tcl ?-jobs N?
# (the RC-extracted core netlist is always written; -rc is accepted for compatibility)
# Builds every layout cell from its Magic Tcl script (build/ only), runs Magic
# drc(full) and the kit's KLayout deck (feol, beol, offgrid, seal, floating_met; no
# density), netgen LVS against a flat parameter-expanded copy of pump/pump_core.spice,
# the layout check (guard rings and well ties around each pump stage), the planted
# faults and the gates at their limits (a case just past each limit must fail, one
# just inside must pass), then prints "PASS name" / "FAIL name detail" per check and
# "N passed, N failed" last.
set here [file dirname [file normalize [info script]]]
set build [file join $here build]
file mkdir $build
source [file join $here .. params.tcl]
source [file join $here .. .. tools pv.tcl]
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
# ---- gates at their limits
# DRC, met1 spacing: the limit is read from the kit's decks (KLayout rule m1.2, Magic
# rule met1.2, both in the kit's own words); the pv_cts spacing patch is drawn one
# 0.005 um grid step under it (must be flagged by both decks) and exactly at it (neither
# deck may flag anything).
proc m1_space_limit {kdrc magtech} {
    set k ""; set m ""
    regexp {\.space\(([0-9.]+)[^)]*\)\.output\("m1\.2"} [slurp $kdrc] -> k
    regexp -line {^\s*spacing\s+allm1\S*\s+\S+\s+(\d+)\s.*\(met1\.2\)} [slurp $magtech] -> m
    if {$k eq "" || $m eq ""} { return "" }
    if {abs($k - $m/1000.0) > 1e-9} { return "" }
    return $k
}
proc slurp {f} { if {[file exists $f]} { set h [open $f]; set t [read $h]; close $h; return $t }; return "" }
set mtech [file join $pdk sky130A libs.tech magic sky130A.tech]
set m1lim [m1_space_limit $kdrc $mtech]
# rule names as the decks write them: Magic's "drc listall why" text
# "Metal1 spacing < 0.14um (met1.2)" and the KLayout report's category 'm1.2'
set m1_magic_rule "(met1.2)"
set m1_klayout_rule "m1.2"
set gate_sp {}
if {$m1lim ne ""} {
    set gate_sp [list past [format %.3f [expr {$m1lim - 0.005}]] inside [format %.3f $m1lim]]
    foreach {side g} $gate_sp { lappend faults gate_m1sp_$side pv_cts spacing=$g drc_gate_$side }
}
# LVS, pins: pv_cts with its labels a and b exchanged (the as-drawn pv_cts is the inside case)
lappend faults fault_pin_swap pv_cts pin_swap lvs_pins
# layout check: well tie removed, and one side (south) of the guard ring removed
lappend faults fault_no_welltie pv_cts no_welltie check_fail_welltie
lappend faults fault_guard_gap  pv_cts guard_gap  check_fail_side_s
# LVS, W property: netgen's tolerance on a g5v0d10v5 PMOS's w, from the kit's setup file
proc netgen_wtol {setup dev} {
    # the setup file lists devices ("lappend devices <name>") after "set devices {}" and
    # then sets their properties, "property ... tolerance {w T} ..."
    foreach blk [lrange [split [string map [list "set devices \{\}" \x01] [slurp $setup]] \x01] 1 end] {
        if {![regexp -line "^\\s*lappend devices [string map {. \\.} $dev]\\s*\$" $blk]} continue
        if {[regexp {tolerance[^\n]*\{w ([0-9.eE+-]+)\}} $blk -> t]} { return $t }
    }
    return ""
}
set wtol [netgen_wtol $nsetup sky130_fd_pr__pfet_g5v0d10v5]
set gate_w {}
if {$wtol ne ""} {
    # 3x the tolerance past it, half of it inside
    set gate_w [list past [expr {1.0 + 3*$wtol}] 3 inside [expr {1.0 + 0.5*$wtol}] 0.5]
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
    set sh "PV_TOP=$top PV_OUT=[list $d] PV_FAULT=[shq $fault] PV_STEPS=[shq $steps] magic -dnull -noconsole -rcfile [list $rc] [list [file join $here build.tcl]] > magic.log 2>&1"
    append sh " ; tclsh [list [file join $here sch.tcl]] $top sch.spice $schargs > sch.log 2>&1"
    append sh " ; netgen -batch lvs \"$top.spice $top\" \"sch.spice $top\" [list $nsetup] comp.out -json > netgen.log 2>&1"
    append sh " ; klayout -b -rd input=$top.gds -rd top_cell=$top -rd report=kl.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=1 -rd floating_met=1 -r [list $kdrc] > kl.log 2>&1"
    append sh " ; tclsh [list [file join $here layout_check.tcl]] $top.gds $top > lcheck.log 2>&1; echo \$? > lcheck.rc"
    lappend ::queue [list $dir $d $sh]
}
# netgen only: the extracted netlist of an already built cell against its schematic
# written by sch.tcl with extra arguments (the W property gates)
proc lvs_job {dir top from schargs} {
    global here build nsetup
    set d [file join $build $dir]
    file delete -force $d
    file mkdir $d
    set sh "tclsh [list [file join $here sch.tcl]] $top sch.spice $schargs > sch.log 2>&1"
    append sh " ; netgen -batch lvs \"[file join $build $from $top.spice] $top\" \"sch.spice $top\" [list $nsetup] comp.out -json > netgen.log 2>&1"
    lappend ::queue [list $dir $d $sh]
}
# the queued jobs, through the harness's runner (tools/pv.tcl, pv::run_cmds): at most N at once,
# or, under the test runner, in the machine-wide slots that every run shares, the costliest first
proc run_all {n} {
    global queue env
    set env(PV_JOBS) $n
    pv::run_cmds $queue
    set queue {}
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
# second round (needs build/pv_cts/pv_cts.spice): the W property gates
foreach {side fac k} $gate_w { lvs_job gate_lvs_w_$side pv_cts pv_cts [list -scalew XM $fac] }
run_all $jobs

# ---- results
set npass 0; set nfail 0
proc res {ok name {detail ""}} {
    global npass nfail
    if {$ok} { puts "PASS $name"; incr npass } else { puts "FAIL $name $detail"; incr nfail }
}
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
# errors of one rule: Magic (boxes of the "why" lines naming the rule) and KLayout
# (items of the category); -1 when the deck's output is missing
proc magic_rule {d top rule} {
    set t [slurp [file join $d $top.magic_drc]]
    if {![regexp {total (\d+)} $t]} { return -1 }
    set n 0
    foreach line [split $t \n] {
        if {[regexp {^(\d+) (.*)$} $line -> k why] && [string first $rule $why] >= 0} { incr n $k }
    }
    return $n
}
proc klayout_rule {d top rule} {
    if {[klayout_drc $d $top] < 0} { return -1 }
    return [regexp -all "<category>'[string map {. \\.} $rule]'</category>" [slurp [file join $d kl.lyrdb]]]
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
# area gate: the pump core's bounding box (a bbox file as build.tcl writes it) against
# the limit of spec/spec.txt row area_core, column max; returns {ok area_mm2}
set area_max ""
set r [pv::spec_row [pv::read_spec [file join $here .. .. spec spec.txt]] area_core]
if {$r ne ""} { set area_max [dict get $r max] }
proc area_gate {bbox} {
    global area_max
    set a [pv::layout_area pv_pump_core $bbox]
    if {$a eq "" || $area_max eq ""} { return [list 0 $a] }
    return [list [expr {$a <= $area_max}] $a]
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
            # the brief's pump core area (spec/spec.txt, row area_core, column max)
            lassign [area_gate [file join $d $c.bbox]] ok a
            if {$ok} {
                res 1 [format "area %s %.5f mm^2 <= %s mm^2" $c $a $area_max]
            } else {
                res 0 [format "area %s %.5f mm^2 > %s mm^2" $c $a $area_max]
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
            # counted on the met1 spacing rule itself: the planted patch may also be
            # floating met1 (KLayout floating_met, m1.x), which alone must not count
            set n [magic_rule $d $c $m1_magic_rule]; set k [klayout_rule $d $c $m1_klayout_rule]
            res [expr {$n > 0 && $k > 0}] $name "(met1 spacing: magic $n, klayout $k errors: both must be > 0)"
        }
        drc_gate_past - drc_gate_inside {
            set g [dict get $gate_sp [expr {$exp eq "drc_gate_past" ? "past" : "inside"}]]
            set n [magic_rule $d $c $m1_magic_rule]; set nt [magic_drc $d $c]
            set k [klayout_rule $d $c $m1_klayout_rule]; set kt [klayout_drc $d $c]
            set det "(met1 spacing $m1_magic_rule: $n, all rules: $nt; see build/$name/$c.magic_drc)"
            set kdet "(met1 spacing '$m1_klayout_rule': $k, all rules: $kt; see build/$name/kl.lyrdb)"
            if {$exp eq "drc_gate_past"} {
                res [expr {$n > 0}] "gate drc_magic m1 spacing $g (past) fails" $det
                res [expr {$k > 0}] "gate drc_klayout m1 spacing $g (past) fails" $kdet
            } else {
                # just inside: no met1 spacing error, and the cell clean in both decks
                res [expr {$n == 0 && $nt == 0}] "gate drc_magic m1 spacing $g (inside) passes" $det
                res [expr {$k == 0 && $kt == 0}] "gate drc_klayout m1 spacing $g (inside) passes" $kdet
            }
        }
        lvs_pins {
            # netgen must have run to its final result and reported a pin-matching
            # failure or a mismatch
            set t [slurp [file join $d comp.out]]
            set fin ""; regexp {Final result: ([^\n]*)} $t -> fin
            set l [lvs $d]
            set pinf [regexp {failed pin matching|do not match|\*\*Mismatch\*\*} $t]
            res [expr {$fin ne "" && $l ne "match" && $pinf}] "gate lvs pins a/b swapped (past) fails" \
                "(LVS gave '$l', final result '$fin', see build/$name/comp.out)"
        }
        check_fail_welltie {
            set r [string trim [slurp [file join $d lcheck.rc]]]
            set ran [regexp {n-tap well-tie ring missing} [slurp [file join $d lcheck.log]]]
            res [expr {$ran && $r ne "" && $r ne "0"}] "gate layout_check n-tap well tie removed, $name (past) fails" \
                "(layout check exit '$r', expected 'n-tap well-tie ring missing')"
        }
        check_fail_side_s {
            # only the south bar is missing: the check must name that side and no other
            set r [string trim [slurp [file join $d lcheck.rc]]]
            set lg [slurp [file join $d lcheck.log]]
            set ran [regexp -line {p-tap guard ring missing on side\(s\) s$} $lg]
            res [expr {$ran && $r ne "" && $r ne "0"}] "gate layout_check guard ring south bar removed, $name (past) fails" \
                "(layout check exit '$r', expected 'p-tap guard ring missing on side(s) s': [string trim $lg])"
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
# ---- gates: the inside cases that are the as-drawn cells, and the netgen-only and area gates
if {$m1lim eq ""} { res 0 "gate drc m1 spacing" "(met1.2 spacing not read from $kdrc and $mtech, or they differ)" }
set d [file join $build pv_cts]
set l [lvs $d]
res [expr {$l eq "match" && ![regexp {\*\*Mismatch\*\*} [slurp [file join $d comp.out]]]}] \
    "gate lvs pins as drawn, pv_cts (inside) passes" "(LVS gave '$l', see build/pv_cts/comp.out)"
set r [string trim [slurp [file join $d lcheck.rc]]]
res [expr {$r eq "0" && [regexp {1 pump stage\(s\), 0 failure} [slurp [file join $d lcheck.log]]]}] \
    "gate layout_check rings complete, pv_cts (inside) passes" "([string trim [slurp [file join $d lcheck.log]]])"
if {$wtol eq ""} { res 0 "gate lvs_property XM W" "(no w tolerance for sky130_fd_pr__pfet_g5v0d10v5 in $nsetup)" }
foreach {side fac k} $gate_w {
    set d [file join $build gate_lvs_w_$side]
    set l [lvs $d]
    set t [slurp [file join $d comp.out]]
    set nm [format "gate lvs_property XM W x%.6g (%sx the tolerance %s, %s)" $fac $k $wtol $side]
    if {$side eq "past"} {
        # a property error, and on w
        res [expr {$l eq "property" && [regexp -line {^\s*w circuit1: } $t]}] "$nm fails" "(LVS gave '$l', see build/gate_lvs_w_$side/comp.out)"
    } else {
        res [expr {$l eq "match"}] "$nm passes" "(LVS gave '$l', see build/gate_lvs_w_$side/comp.out)"
    }
}
# area: two synthetic bounding boxes (squares on the 0.01 um grid) just over and just
# under the spec's limit, through the same proc as the core's own box
if {$area_max eq ""} {
    res 0 "gate area" "(no max for area_core in spec/spec.txt)"
} else {
    set s0 [expr {sqrt($area_max*1e6)}]
    foreach {side sq want} [list past [expr {ceil($s0*100)/100.0}] 0 inside [expr {floor($s0*100)/100.0}] 1] {
        set d [file join $build gate_area_$side]
        file delete -force $d; file mkdir $d
        set h [open [file join $d pv_pump_core.bbox] w]; puts $h [format "bbox_um 0.0 0.0 %.2f %.2f" $sq $sq]; close $h
        lassign [area_gate [file join $d pv_pump_core.bbox]] ok a
        res [expr {$ok == $want && $a ne ""}] [format "gate area %.2f x %.2f um (%s) %s" $sq $sq $side [expr {$want ? "passes" : "fails"}]] \
            "([format %.7f $a] mm^2 against $area_max mm^2: the gate gave [expr {$ok ? "pass" : "fail"}])"
    }
}
if {$area ne ""} { puts "area pv_pump_core: $area" }
if {[info exists rcinfo]} { puts "rc netlist: $rcinfo" }
puts "runtime [expr {[clock seconds]-$t0}] s"
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
