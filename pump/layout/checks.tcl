# The pump's part of the layout flow (layout/check.tcl sources it; procedures of layout/flow.tcl):
# every cell of pump/layout, built, checked in both DRC decks, LVS against a flat
# parameter-expanded copy of pump/pump_core.spice, the layout check (guard rings and well ties
# around each pump stage, the pull-ups' isolated p-wells), the core's area and RC netlist, the
# planted faults and the gates at their limits (a case just past each limit must fail, one just
# inside must pass).
namespace eval lf::pump {
    variable net pump/pump_core.spice
    variable cells {}
    variable faults {}
    variable gate_sp {}
    variable gate_w {}
    variable wtol ""
    variable m1lim ""
    variable area_max ""
}
source [file join $lf::root pump params.tcl]

# area gate: the pump core's bounding box (a bbox file as build.tcl writes it) against the limit
# of spec/spec.txt row area_core, column max; returns {ok area_mm2}
proc lf::pump::area_gate {bbox} {
    variable area_max
    set a [pv::layout_area pv_pump_core $bbox]
    if {$a eq "" || $area_max eq ""} { return [list 0 $a] }
    return [list [expr {$a <= $area_max}] $a]
}
# a job of a pump cell (the layout check: -stages for the stages and the cells that hold them,
# none for the cells it does not judge)
proc lf::pump::job {job top fault steps schargs} {
    variable net
    set lc [expr {[string match pv_cts* $top] || $top in {pv_pump_stages pv_pump_core} ? "-stages" : ($top eq "pv_phgen" ? {} : "none")}]
    lf::job $job $top pump/layout $net -fault $fault -steps $steps -schargs $schargs -lcheck $lc
}

proc lf::pump::queue {} {
    variable cells; variable faults; variable gate_sp; variable gate_w; variable wtol; variable m1lim; variable area_max
    global P
    # cells and the schematic parameters they are compared with
    set cells [list \
        pv_cap_par [list side=[lindex $P(cap_side) 0]] \
        pv_cap_ser [list side=[lindex $P(cap_side) end]] \
        pv_cts {} pv_cts_mid {} pv_inv {} pv_nand2 {} pv_nor3 {} \
        pv_ring {} pv_phgen {} pv_pump_stages {} pv_pump_core {}]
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
    # DRC, met1 spacing: the pv_cts spacing patch is drawn one 0.005 um grid step under the
    # decks' limit (must be flagged by both decks) and exactly at it (neither deck may flag anything)
    set m1lim [lf::m1_space_limit]
    if {$m1lim ne ""} {
        set gate_sp [list past [format %.3f [expr {$m1lim - 0.005}]] inside [format %.3f $m1lim]]
        foreach {side g} $gate_sp { lappend faults gate_m1sp_$side pv_cts spacing=$g drc_gate_$side }
    }
    # LVS, pins: pv_cts with its labels a and b exchanged (the as-drawn pv_cts is the inside case)
    lappend faults fault_pin_swap pv_cts pin_swap lvs_pins
    # layout check: well tie removed, and one side (south) of the guard ring removed
    lappend faults fault_no_welltie pv_cts no_welltie check_fail_welltie
    lappend faults fault_guard_gap  pv_cts guard_gap  check_fail_side_s
    # LVS, W property: 3x netgen's tolerance on a g5v0d10v5 PMOS's w past it, half of it inside
    set wtol [lf::netgen_tol sky130_fd_pr__pfet_g5v0d10v5 w]
    if {$wtol ne ""} { set gate_w [list past [expr {1.0 + 3*$wtol}] 3 inside [expr {1.0 + 0.5*$wtol}] 0.5] }
    set r [pv::spec_row [pv::read_spec [file join $lf::root spec spec.txt]] area_core]
    if {$r ne ""} { set area_max [dict get $r max] }

    foreach {c args} $cells {
        # the core's RC-extracted netlist is always written (build/layout/pv_pump_core/pv_pump_core_rc.spice)
        job $c $c "" [expr {$c eq "pv_pump_core" ? "drc lvs rc" : "drc lvs"}] $args
    }
    # the requirements' planted capacitor fault is also extracted: tests/run_tests.tcl runs the pump
    # benches on build/layout/fault_core_half_c4/pv_pump_core_rc.spice and requires the table to fail
    foreach {name c f exp} $faults { job $name $c $f [expr {$f eq "core_half_c4" ? "drc lvs rc" : "drc lvs"}] {} }
}
# second round (needs build/layout/pv_cts/pv_cts.spice): the W property gates
proc lf::pump::queue2 {} {
    variable gate_w; variable net
    foreach {side fac k} $gate_w { lf::lvs_job gate_lvs_w_$side pv_cts pv_cts $net [list -scalew XM $fac] }
}

proc lf::pump::results {} {
    variable cells; variable faults; variable gate_sp; variable gate_w; variable wtol; variable m1lim
    variable area_max; variable net
    set m1_magic_rule $lf::m1_magic_rule; set m1_klayout_rule $lf::m1_klayout_rule
    set area ""
    foreach {c args} $cells {
        set d [lf::dir $c]
        lf::cell_clean $c $c [expr {[string match pv_cts* $c] || $c in {pv_phgen pv_pump_stages pv_pump_core}}]
        if {$c eq "pv_pump_core"} {
            if {[regexp {bbox_um (\S+) (\S+) (\S+) (\S+)} [lf::slurp [file join $d $c.bbox]] -> x1 y1 x2 y2]} {
                # the pump core's area limit (spec/spec.txt, row area_core, column max)
                lassign [area_gate [file join $d $c.bbox]] ok a
                if {$ok} {
                    lf::res 1 [format "area %s %.5f mm^2 <= %s mm^2" $c $a $area_max]
                } else {
                    lf::res 0 [format "area %s %.5f mm^2 > %s mm^2" $c $a $area_max]
                }
                set area [format "%.5f mm^2 (%.2f x %.2f um)" $a [expr {$x2-$x1}] [expr {$y2-$y1}]]
            } else { lf::res 0 "area $c" "(no bounding box)" }
            # RC netlist: same subckt name and ports (in order) as the schematic, with
            # extracted resistors and capacitors
            set rcf [file join $d ${c}_rc.spice]
            set t [lf::slurp $rcf]
            set hdr ""; regexp -line "^\\.subckt $c (.*)\$" $t -> hdr
            set sch ""; regexp -line "^\\.subckt $c (.*)\$" [lf::slurp [file join $lf::root $net]] -> sch
            set nr [regexp -all -line {^R\S+ } $t]; set nc [regexp -all -line {^C\S+ } $t]
            lf::res [expr {$hdr ne "" && [string trim $hdr] eq [string trim $sch] && $nr > 0 && $nc > 0}] "rc_netlist $c" \
                "(ports '$hdr' vs '$sch', $nr R, $nc C in build/layout/$c/${c}_rc.spice)"
            if {$hdr ne ""} { set rcinfo "build/layout/$c/${c}_rc.spice: .subckt $c $hdr, $nr R, $nc C" }
        }
    }
    # planted faults must be caught
    foreach {name c f exp} $faults {
        set d [lf::dir $name]
        switch $exp {
            lvs_property { set l [lf::lvs $d]; lf::res [expr {$l eq "property"}] $name "(LVS gave '$l', expected a property error)" }
            lvs_fail {
                # a failure only counts when netgen ran to its final result
                set l [lf::lvs $d]
                set ran [regexp {Final result} [lf::slurp [file join $d comp.out]]]
                lf::res [expr {$ran && $l ne "match" && $l ne "property"}] $name "(LVS gave '$l', expected a failure)"
            }
            drc_fail {
                # counted on the met1 spacing rule itself: the planted patch may also be
                # floating met1 (KLayout floating_met, m1.x), which alone must not count
                set n [lf::magic_rule $d $c $m1_magic_rule]; set k [lf::klayout_rule $d $c $m1_klayout_rule]
                lf::res [expr {$n > 0 && $k > 0}] $name "(met1 spacing: magic $n, klayout $k errors: both must be > 0)"
            }
            drc_gate_past - drc_gate_inside {
                set g [dict get $gate_sp [expr {$exp eq "drc_gate_past" ? "past" : "inside"}]]
                set n [lf::magic_rule $d $c $m1_magic_rule]; set nt [lf::magic_drc $d $c]
                set k [lf::klayout_rule $d $c $m1_klayout_rule]; set kt [lf::klayout_drc $d $c]
                set det "(met1 spacing $m1_magic_rule: $n, all rules: $nt; see build/layout/$name/$c.magic_drc)"
                set kdet "(met1 spacing '$m1_klayout_rule': $k, all rules: $kt; see build/layout/$name/kl.lyrdb)"
                if {$exp eq "drc_gate_past"} {
                    lf::res [expr {$n > 0}] "gate drc_magic m1 spacing $g (past) fails" $det
                    lf::res [expr {$k > 0}] "gate drc_klayout m1 spacing $g (past) fails" $kdet
                } else {
                    # just inside: no met1 spacing error, and the cell clean in both decks
                    lf::res [expr {$n == 0 && $nt == 0}] "gate drc_magic m1 spacing $g (inside) passes" $det
                    lf::res [expr {$k == 0 && $kt == 0}] "gate drc_klayout m1 spacing $g (inside) passes" $kdet
                }
            }
            lvs_pins {
                # netgen must have run to its final result and reported a pin-matching
                # failure or a mismatch
                set t [lf::slurp [file join $d comp.out]]
                set fin ""; regexp {Final result: ([^\n]*)} $t -> fin
                set l [lf::lvs $d]
                set pinf [regexp {failed pin matching|do not match|\*\*Mismatch\*\*} $t]
                lf::res [expr {$fin ne "" && $l ne "match" && $pinf}] "gate lvs pins a/b swapped (past) fails" \
                    "(LVS gave '$l', final result '$fin', see build/layout/$name/comp.out)"
            }
            check_fail_welltie {
                lassign [lf::lcheck $d] r lg
                set ran [regexp {n-tap well-tie ring missing} $lg]
                lf::res [expr {$ran && $r ne "" && $r ne "0"}] "gate layout_check n-tap well tie removed, $name (past) fails" \
                    "(layout check exit '$r', expected 'n-tap well-tie ring missing')"
            }
            check_fail_side_s {
                # only the south bar is missing: the check must name that side and no other
                lassign [lf::lcheck $d] r lg
                set ran [regexp -line {p-tap guard ring missing on side\(s\) s$} $lg]
                lf::res [expr {$ran && $r ne "" && $r ne "0"}] "gate layout_check guard ring south bar removed, $name (past) fails" \
                    "(layout check exit '$r', expected 'p-tap guard ring missing on side(s) s': $lg)"
            }
            check_fail_dnw {
                lassign [lf::lcheck $d] r lg
                set ran [regexp {deep n-well} $lg]
                lf::res [expr {$ran && $r ne "" && $r ne "0"}] $name "(layout check exit '$r', expected a missing deep n-well)"
            }
            check_fail {
                lassign [lf::lcheck $d] r lg
                set ran [regexp {guard ring missing} $lg]
                lf::res [expr {$ran && $r ne "" && $r ne "0"}] $name "(layout check exit '$r', expected a missing guard ring)"
            }
        }
    }
    # ---- gates: the inside cases that are the as-drawn cells, and the netgen-only and area gates
    if {$m1lim eq ""} { lf::res 0 "gate drc m1 spacing" "(met1.2 spacing not read from $lf::kdrc and $lf::mtech, or they differ)" }
    set d [lf::dir pv_cts]
    set l [lf::lvs $d]
    lf::res [expr {$l eq "match" && ![regexp {\*\*Mismatch\*\*} [lf::slurp [file join $d comp.out]]]}] \
        "gate lvs pins as drawn, pv_cts (inside) passes" "(LVS gave '$l', see build/layout/pv_cts/comp.out)"
    lassign [lf::lcheck $d] r lg
    lf::res [expr {$r eq "0" && [regexp {1 pump stage\(s\), 0 failure} $lg]}] \
        "gate layout_check rings complete, pv_cts (inside) passes" "($lg)"
    if {$wtol eq ""} { lf::res 0 "gate lvs_property XM W" "(no w tolerance for sky130_fd_pr__pfet_g5v0d10v5 in $lf::nsetup)" }
    foreach {side fac k} $gate_w {
        set d [lf::dir gate_lvs_w_$side]
        set l [lf::lvs $d]
        set t [lf::slurp [file join $d comp.out]]
        set nm [format "gate lvs_property XM W x%.6g (%sx the tolerance %s, %s)" $fac $k $wtol $side]
        if {$side eq "past"} {
            # a property error, and on w
            lf::res [expr {$l eq "property" && [regexp -line {^\s*w circuit1: } $t]}] "$nm fails" "(LVS gave '$l', see build/layout/gate_lvs_w_$side/comp.out)"
        } else {
            lf::res [expr {$l eq "match"}] "$nm passes" "(LVS gave '$l', see build/layout/gate_lvs_w_$side/comp.out)"
        }
    }
    # area: two synthetic bounding boxes (squares on the 0.01 um grid) just over and just
    # under the spec's limit, through the same proc as the core's own box
    if {$area_max eq ""} {
        lf::res 0 "gate area" "(no max for area_core in spec/spec.txt)"
    } else {
        set s0 [expr {sqrt($area_max*1e6)}]
        foreach {side sq want} [list past [expr {ceil($s0*100)/100.0}] 0 inside [expr {floor($s0*100)/100.0}] 1] {
            set d [lf::dir gate_area_$side]
            file delete -force $d; file mkdir $d
            set h [open [file join $d pv_pump_core.bbox] w]; puts $h [format "bbox_um 0.0 0.0 %.2f %.2f" $sq $sq]; close $h
            lassign [area_gate [file join $d pv_pump_core.bbox]] ok a
            lf::res [expr {$ok == $want && $a ne ""}] [format "gate area %.2f x %.2f um (%s) %s" $sq $sq $side [expr {$want ? "passes" : "fails"}]] \
                "([format %.7f $a] mm^2 against $area_max mm^2: the gate gave [expr {$ok ? "pass" : "fail"}])"
        }
    }
    if {$area ne ""} { puts "area pv_pump_core: $area" }
    if {[info exists rcinfo]} { puts "rc netlist: $rcinfo" }
}
