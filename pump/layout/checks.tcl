# The pump's part of the layout flow (layout/check.tcl sources it; procedures of layout/flow.tcl):
# every cell of pump/layout, built, checked in both DRC decks, LVS against a flat
# parameter-expanded copy of pump/pump_core.spice (ports in order: layout/lvs.tcl's wrapper, and
# the extracted .subckt line held to the schematic's), the layout check (guard rings and well ties
# around each pump stage, the pull-ups' isolated p-wells), the core's area and RC netlist; then
# the planted faults and the gate cases, each a patch applied to a copy of the repository:
#   tests/faults/pump_*.patch  deliberate test bugs in the cell scripts, each caught by the check
#                              that should catch it
#   tests/faults/lvs_*.patch   a device's W or L just past netgen's tolerance, or two ports
#                              swapped, in a copy of pump/pump_core.spice (tests/lvs_patches.tcl
#                              writes them): LVS alone must fail, against the layout as drawn
#   tests/cases/*.patch        the same changes just inside a limit: they must pass
namespace eval lf::pump {
    variable net pump/pump_core.spice
    variable cells {}
    variable area_max ""
    # planted faults in the layout: job | cell | patch | expectation
    #   lvs_property  LVS gives a property error
    #   lvs_fail      LVS fails at its final result
    #   lvs_pins      LVS fails at its final result on the pins (a mismatch)
    #   drc_fail      both decks flag met1 spacing (Magic met1.2, KLayout m1.2)
    #   drc_gate_past / drc_gate_inside   the met1 spacing gate's cases (gap read from the patch)
    #   check:T       the layout check fails naming T (and no other failure)
    variable faults {
        fault_missized      pv_cts       tests/faults/pump_cts_w_halved.patch      lvs_property
        fault_short         pv_cts       tests/faults/pump_cts_short.patch         lvs_fail
        fault_open          pv_cts       tests/faults/pump_cts_open.patch          lvs_fail
        fault_spacing       pv_cts       tests/faults/pump_cts_spacing.patch       drc_fail
        fault_no_guard      pv_cts       tests/faults/pump_cts_no_guard.patch      {check:guard ring missing}
        fault_no_dnw        pv_cts       tests/faults/pump_cts_no_dnw.patch        {check:deep n-well}
        fault_pin_swap      pv_cts       tests/faults/pump_cts_labels_swapped.patch lvs_pins
        fault_no_welltie    pv_cts       tests/faults/pump_cts_no_welltie.patch    {check:n-tap well-tie ring missing}
        fault_guard_gap     pv_cts       tests/faults/pump_cts_guard_gap.patch     {check:p-tap guard ring missing on side(s) s}
        gate_m1sp_past      pv_cts       tests/faults/pump_cts_spacing_past.patch  drc_gate_past
        gate_m1sp_inside    pv_cts       tests/cases/pump_cts_spacing_inside.patch drc_gate_inside
        fault_core_missized pv_pump_core tests/faults/pump_core_pullup_halved.patch lvs_property
        fault_core_short    pv_pump_core tests/faults/pump_core_short.patch        lvs_fail
        fault_core_open_mid pv_pump_core tests/faults/pump_core_open_mid.patch     lvs_fail
        fault_core_spacing  pv_pump_core tests/faults/pump_core_spacing.patch      drc_fail
        fault_core_no_guard pv_pump_core tests/faults/pump_core_no_guard.patch     {check:guard ring missing}
        fault_core_no_dnw   pv_pump_core tests/faults/pump_core_no_dnw.patch       {check:deep n-well}
        fault_core_half_c4  pv_pump_core tests/faults/pump_core_half_c4.patch      lvs_property
    }
    # LVS damaged in the schematic, for every laid-out cell: one device's W and separately its L
    # (tests/lvs_patches.tcl writes the patches). cell | subckt | device | its W key | its L key |
    # device class (netgen's tolerance) | with the cases just inside (0.5x) too. The device is one
    # that the cell holds once (pv_pump_core: the phase generator's pull-up XMU1; pv_ring: the
    # output inverter XCK, whose wn is its NMOS's W and whose l is the L of its two devices), or for
    # pv_pump_stages, which holds no device of its own (only stage switches and capacitors), the
    # main PMOS of its stage switches (pv_cts XM, in each of its nine)
    variable lvs_damage {
        pv_cap_par     pv_cap_par     XC1  w  l sky130_fd_pr__cap_mim_m3_1   0
        pv_cap_ser     pv_cap_ser     XC1  w  l sky130_fd_pr__cap_mim_m3_1   0
        pv_cts         pv_cts         XM   w  l sky130_fd_pr__pfet_g5v0d10v5 1
        pv_inv         pv_inv         XMN  w  l sky130_fd_pr__nfet_g5v0d10v5 0
        pv_nand2       pv_nand2       XMNA w  l sky130_fd_pr__nfet_g5v0d10v5 0
        pv_nor3        pv_nor3        XMNA w  l sky130_fd_pr__nfet_g5v0d10v5 0
        pv_ring        pv_ring        XCK  wn l sky130_fd_pr__nfet_g5v0d10v5 0
        pv_phgen       pv_phgen       XMU1 w  l sky130_fd_pr__nfet_g5v0d10v5 0
        pv_pump_stages pv_cts         XM   w  l sky130_fd_pr__pfet_g5v0d10v5 0
        pv_pump_core   pv_phgen       XMU1 w  l sky130_fd_pr__nfet_g5v0d10v5 1
    }
    # two ports swapped in a .subckt line: job | cell whose LVS must fail | subckt swapped. A
    # cell's own line is caught through the port-order wrapper; pv_cts's line inside pv_pump_core,
    # through its parent, which instantiates it by position
    variable lvs_ports {
        ports_pv_cap_par     pv_cap_par     pv_cap_par
        ports_pv_cap_ser     pv_cap_ser     pv_cap_ser
        ports_pv_cts         pv_cts         pv_cts
        ports_pv_inv         pv_inv         pv_inv
        ports_pv_nand2       pv_nand2       pv_nand2
        ports_pv_nor3        pv_nor3        pv_nor3
        ports_pv_ring        pv_ring        pv_ring
        ports_pv_phgen       pv_phgen       pv_phgen
        ports_pv_pump_stages pv_pump_stages pv_pump_stages
        ports_pv_pump_core   pv_pump_core   pv_pump_core
        ports_pv_cts_in_core pv_pump_core   pv_cts
    }
    # the netgen-only jobs made from those lists: job | cell | patch | past (property or fail) or inside
    variable lvs_jobs {}
}
source [file join $lf::root pump params.tcl]

# area gate: the pump core's bounding box (a bbox file as build.tcl writes it, "bbox_um x0 y0 x1
# y1") against the limit of spec/spec.txt row area_core, column max; returns {ok area_mm2 why}.
# Not ok, why naming the cause, when the file is missing, empty, cut or garbled (not five fields,
# a field not a number, an empty box), when pv::layout_area gives no area or raises an error, or
# when the limit is missing; why is "" for a box read and judged against the limit
proc lf::pump::area_gate {bbox} {
    variable area_max
    if {![file exists $bbox]} { return [list 0 "" "no bounding box file $bbox"] }
    set t [string trim [lf::slurp $bbox]]
    if {$t eq ""} { return [list 0 "" "bounding box file $bbox empty"] }
    if {[catch {llength $t} nf] || $nf != 5 || [lindex $t 0] ne "bbox_um"} { return [list 0 "" "bounding box file $bbox cut or garbled: '[string range $t 0 79]' is not 'bbox_um x0 y0 x1 y1'"] }
    foreach v [lrange $t 1 end] {
        if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $v]} { return [list 0 "" "bounding box file $bbox garbled: '$v' is not a number"] }
    }
    lassign $t - x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { return [list 0 "" "bounding box file $bbox holds an empty box '$t'"] }
    if {[catch {pv::layout_area pv_pump_core $bbox} a]} { return [list 0 "" "pv::layout_area failed on $bbox: $a"] }
    if {![string is double -strict $a]} { return [list 0 "" "pv::layout_area gave no area for $bbox ('$a')"] }
    if {$area_max eq ""} { return [list 0 $a "no max for area_core in spec/spec.txt"] }
    return [list [expr {$a <= $area_max}] $a ""]
}
# a job of a pump cell (the layout check: -stages for the stages and the cells that hold them,
# none for the cells it does not judge); patches as lf::job's
proc lf::pump::job {job top steps schargs {patches {}}} {
    variable net
    set lc [expr {[string match pv_cts* $top] || $top in {pv_pump_stages pv_pump_core} ? "-stages" : ($top eq "pv_phgen" ? {} : "none")}]
    lf::job $job $top pump/layout $net -steps $steps -schargs $schargs -lcheck $lc -patch $patches
}
# the layout check's verdict on a cell (as lf::cell_clean judges it): "0" when it passed or does
# not judge that cell
proc lf::pump::lcheck_ok {job top} {
    if {!([string match pv_cts* $top] || $top in {pv_phgen pv_pump_stages pv_pump_core})} { return 1 }
    return [lindex [lf::lcheck_read [lf::dir $job] $top] 0]
}
proc lf::pump::schargs {cell} {
    variable cells
    return [expr {[dict exists $cells $cell] ? [dict get $cells $cell] : {}}]
}

# are the committed LVS patches (tests/faults/lvs_*.patch, tests/cases/lvs_*.patch) the ones
# tests/lvs_patches.tcl writes now (from the kit's tolerances and the netlist as it is)?
proc lf::pump::lvs_patches_current {} {
    set d [file join $lf::build lvs_patches]
    file delete -force $d; file mkdir $d
    if {[catch {exec tclsh [file join $lf::root tests lvs_patches.tcl] $d} e]} { puts "lvs_patches.tcl: $e"; return 0 }
    set gen [lsort [glob -nocomplain -tails -directory $d tests/faults/lvs_*.patch tests/cases/lvs_*.patch]]
    set com [lsort [glob -nocomplain -tails -directory $lf::root tests/faults/lvs_*.patch tests/cases/lvs_*.patch]]
    if {![llength $gen] || $gen ne $com} { puts "lvs patches: written [llength $gen], committed [llength $com]"; return 0 }
    foreach p $gen {
        if {[lf::slurp [file join $d $p]] ne [lf::slurp [file join $lf::root $p]]} { puts "lvs patches: $p differs"; return 0 }
    }
    return 1
}
proc lf::pump::queue {} {
    variable cells; variable faults; variable area_max; variable lvs_damage; variable lvs_ports; variable lvs_jobs
    global P
    # cells and the schematic parameters they are compared with
    set cells [list \
        pv_cap_par [list side=[lindex $P(cap_side) 0]] \
        pv_cap_ser [list side=[lindex $P(cap_side) end]] \
        pv_cts {} pv_inv {} pv_nand2 {} pv_nor3 {} \
        pv_ring {} pv_phgen {} pv_pump_stages {} pv_pump_core {}]
    set r [pv::spec_row [pv::read_spec [file join $lf::root spec spec.txt]] area_core]
    if {$r ne ""} { set area_max [dict get $r max] }
    foreach {c args} $cells {
        # the core's RC-extracted netlist is always written (build/layout/pv_pump_core/pv_pump_core_rc.spice)
        job $c $c [expr {$c eq "pv_pump_core" ? "drc lvs rc" : "drc lvs"}] $args
    }
    # the requirements' planted capacitor fault is also extracted: tests/run_tests.tcl runs the pump
    # benches on build/layout/fault_core_half_c4/pv_pump_core_rc.spice and requires the table to fail
    foreach {name c patch exp} $faults {
        job $name $c [expr {$name eq "fault_core_half_c4" ? "drc lvs rc" : "drc lvs"}] {} [list [file join $lf::root $patch]]
    }
    # the netgen-only LVS cases (run in round 2, against the cells as drawn)
    set lvs_jobs {}
    foreach {c sub dev wk lk model inside} $lvs_damage {
        foreach {kind sense} {w wide w narrow l long l short} {
            set p lvs_${sub}_[string tolower $dev]_${kind}_$sense
            lappend lvs_jobs lvs_${c}_${kind}_$sense $c tests/faults/$p.patch property
            if {$inside} { lappend lvs_jobs lvs_${c}_${kind}_${sense}_inside $c tests/cases/${p}_inside.patch inside }
        }
    }
    foreach {job c sub} $lvs_ports { lappend lvs_jobs $job $c tests/faults/lvs_${sub}_ports.patch fail }
}
# second round (needs the cells as built): the LVS cases of a damaged schematic
proc lf::pump::queue2 {} {
    variable net; variable lvs_jobs
    foreach {job c patch want} $lvs_jobs {
        lf::lvs_job $job $c $c $net [list [file join $lf::root $patch]] [schargs $c]
    }
}

proc lf::pump::results {} {
    variable cells; variable faults; variable area_max; variable net; variable lvs_jobs
    set m1_magic_rule $lf::m1_magic_rule; set m1_klayout_rule $lf::m1_klayout_rule
    set area ""
    foreach {c args} $cells {
        set d [lf::dir $c]
        lf::cell_clean $c $c [expr {[string match pv_cts* $c] || $c in {pv_phgen pv_pump_stages pv_pump_core}}]
        # the extracted .subckt line's ports, in order, are the schematic's (benches instantiate a
        # cell by position)
        lf::ports_match $c $c $net
        if {$c eq "pv_pump_core"} {
            # the pump core's area limit (spec/spec.txt, row area_core, column max); a bounding
            # box that cannot be read fails naming the cause
            lassign [area_gate [file join $d $c.bbox]] ok a why
            if {$ok} {
                lf::res 1 [format "area %s %.5f mm^2 <= %s mm^2" $c $a $area_max]
            } elseif {$why eq ""} {
                lf::res 0 [format "area %s %.5f mm^2 > %s mm^2" $c $a $area_max]
            } else { lf::res 0 "area $c" "($why)" }
            if {$a ne "" && [regexp {bbox_um (\S+) (\S+) (\S+) (\S+)} [lf::slurp [file join $d $c.bbox]] -> x1 y1 x2 y2]} {
                set area [format "%.5f mm^2 (%.2f x %.2f um)" $a [expr {$x2-$x1}] [expr {$y2-$y1}]]
            }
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
    # planted faults in the layout must be caught
    set m1 [lf::m1_space_limit]
    if {$m1 eq ""} { lf::res 0 "gate drc m1 spacing" "(met1.2 spacing not read from $lf::kdrc and $lf::mtech, or they differ)" }
    foreach {name c patch exp} $faults {
        set d [lf::dir $name]
        set nm "[expr {[string match fault* $name] ? "fault" : "gate"}] $patch"
        switch -glob -- $exp {
            lvs_property { lf::lvs_caught $name $c property "$nm caught by LVS alone (a property error)" [lcheck_ok $name $c] }
            lvs_fail { lf::lvs_caught $name $c fail "$nm caught by LVS alone" [lcheck_ok $name $c] }
            lvs_pins {
                # netgen must have run to its final result and reported a pin-matching failure or
                # a mismatch, the cell clean in both decks
                set t [lf::slurp [file join $d comp.out]]
                set pinf [regexp {failed pin matching|do not match|\*\*Mismatch\*\*} $t]
                lf::lvs_caught $name $c fail "$nm (labels a and b swapped) caught by LVS alone on its pins" [expr {$pinf && [lcheck_ok $name $c]}]
            }
            drc_fail {
                # counted on the met1 spacing rule itself: the planted patch may also be
                # floating met1 (KLayout floating_met, m1.x), which alone must not count
                set n [lf::magic_rule $d $c $m1_magic_rule]; set k [lf::klayout_rule $d $c $m1_klayout_rule]
                lf::res [expr {$n > 0 && $k > 0}] "$nm caught by both DRC decks" "(met1 spacing: magic $n, klayout $k errors: both must be > 0)"
            }
            drc_gate_past - drc_gate_inside {
                # the gap the patch draws: one 0.005 um grid step under the decks' met1 spacing
                # (past), exactly at it (inside)
                set g ""
                regexp -line {^\+\s*set px0 \[expr \{\$gx0\+0\.5\+([0-9.]+)\}\]} [lf::slurp [file join $lf::root $patch]] -> g
                set want [expr {$exp eq "drc_gate_past" ? ($m1 ne "" ? $m1 - 0.005 : "") : $m1}]
                lf::res [expr {$g ne "" && $want ne "" && abs($g - $want) < 1e-9}] "gate $patch draws met1 [format %.3f $g] um from its neighbour" \
                    "(gap '$g' in the patch, met1 spacing '$m1' from the kit's decks: it must be [expr {$exp eq "drc_gate_past" ? "one 0.005 um step under" : "at"}] it)"
                set n [lf::magic_rule $d $c $m1_magic_rule]; set nt [lf::magic_drc $d $c]
                set k [lf::klayout_rule $d $c $m1_klayout_rule]; set kt [lf::klayout_drc $d $c]
                set det "(met1 spacing $m1_magic_rule: $n, all rules: $nt; see build/layout/$name/$c.magic_drc)"
                set kdet "(met1 spacing '$m1_klayout_rule': $k, all rules: $kt; see build/layout/$name/kl.lyrdb)"
                if {$exp eq "drc_gate_past"} {
                    lf::res [expr {$n > 0}] "gate drc_magic m1 spacing $g (past) fails" $det
                    lf::res [expr {$k > 0}] "gate drc_klayout m1 spacing $g (past) fails" $kdet
                } else {
                    # at the limit: no met1 spacing error, and the cell clean in both decks
                    lf::res [expr {$n == 0 && $nt == 0}] "gate drc_magic m1 spacing $g (inside) passes" $det
                    lf::res [expr {$k == 0 && $kt == 0}] "gate drc_klayout m1 spacing $g (inside) passes" $kdet
                }
            }
            check:* {
                # the layout check fails and names what is missing, and nothing else of the cell
                lassign [lf::lcheck $d] r lg
                set what [string range $exp 6 end]
                set fl [regexp -all -line {^FAIL} $lg]
                lf::res [expr {[string is integer -strict $r] && $r != 0 && [string first $what $lg] >= 0 && $fl == 1}] "$nm caught by the layout check ($what)" \
                    "(layout check exit '$r', $fl failure line(s): $lg)"
            }
            default { lf::res 0 "$nm" "(unknown expectation '$exp')" }
        }
    }
    # LVS damaged in the schematic: LVS alone catches each case past netgen's tolerance (a
    # property error naming w or l) and each swap of two ports (a failure); each case at half the
    # tolerance matches. The layout is the cell as drawn, clean in both decks and the layout check.
    lf::res [lvs_patches_current] "gate tests/faults/lvs_*.patch and tests/cases/lvs_*.patch are tests/lvs_patches.tcl's (W and L at 1.5x and 0.5x netgen's tolerance read from the kit)" \
        "(regenerated in build/layout/lvs_patches: they differ from the committed ones; run tclsh tests/lvs_patches.tcl)"
    foreach {job c patch want} $lvs_jobs {
        set d [lf::dir $job]
        set l [lf::lvs $d]
        set t [lf::slurp [file join $d comp.out]]
        switch $want {
            property {
                set key [expr {[regexp {_(w)_[a-z]+\.patch$} $patch] ? "w" : "l"}]
                lf::lvs_caught $job $c property "fault $patch caught by LVS of $c alone (a property error on $key)" \
                    [expr {[regexp -line "^\\s*$key circuit1: " $t] && [lcheck_ok $c $c]}] $c
            }
            fail {
                set ok [lcheck_ok $c $c]
                # a cell's own .subckt line: the port-order check catches it too
                if {[regexp "lvs_${c}_ports\\.patch\$" $patch]} { set ok [expr {$ok && ![lf::ports_match $c $c $net [file join $d src] 0]}] }
                lf::lvs_caught $job $c fail "fault $patch caught by LVS of $c alone" $ok $c
            }
            inside {
                lf::res [expr {$l eq "match"}] "gate $patch (inside) passes LVS of $c" "(LVS gave '$l', see build/layout/$job/comp.out)"
            }
        }
    }
    # ---- gates whose inside case is the as-drawn cell
    set d [lf::dir pv_cts]
    set l [lf::lvs $d]
    lf::res [expr {$l eq "match" && ![regexp {\*\*Mismatch\*\*} [lf::slurp [file join $d comp.out]]]}] \
        "gate lvs pins as drawn, pv_cts (inside) passes" "(LVS gave '$l', see build/layout/pv_cts/comp.out)"
    lassign [lf::lcheck $d] r lg
    lf::res [expr {$r eq "0" && [regexp {1 pump stage\(s\), 0 failure} $lg]}] \
        "gate layout_check rings complete, pv_cts (inside) passes" "($lg)"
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
            lassign [area_gate [file join $d pv_pump_core.bbox]] ok a why
            lf::res [expr {$ok == $want && $a ne "" && $why eq ""}] [format "gate area %.2f x %.2f um (%s) %s" $sq $sq $side [expr {$want ? "passes" : "fails"}]] \
                "([expr {$a eq "" ? "no area: $why" : [format %.7f $a]}] mm^2 against $area_max mm^2: the gate gave [expr {$ok ? "pass" : "fail"}])"
        }
    }
    # the area gate's input removed, emptied, cut or garbled, and pv::layout_area giving no area or
    # raising an error: each fails, naming the cause
    set d [lf::dir gate_area_garbled]
    file delete -force $d; file mkdir $d
    set bb [file join $d pv_pump_core.bbox]
    set inside [format "bbox_um 0.0 0.0 %.2f %.2f" 100.0 100.0]
    foreach {what text why} [list \
        "file missing" "" {no bounding box file} \
        "file empty" "\n" {empty} \
        "cut to 'bbox_um 0 0 10'" "bbox_um 0 0 10\n" {cut or garbled} \
        "with a garbled number (1O0)" "bbox_um 0 0 1O0 100\n" {'1O0' is not a number} \
        "with an unbalanced brace" "bbox_um 0 0 \{100 100\n" {cut or garbled} \
        "with an empty box" "bbox_um 10 10 10 100\n" {empty box} \
        "through pv::layout_area giving no area" "$inside\n" {gave no area} \
        "through pv::layout_area raising an error" "$inside\n" {pv::layout_area failed on .*: bbox unreadable}] {
        file delete $bb
        if {$what ne "file missing"} { set h [open $bb w]; puts -nonewline $h $text; close $h }
        set stub [string match "through*" $what]
        if {$stub} {
            rename ::pv::layout_area ::pv::layout_area_kept
            if {[string match "*giving no area" $what]} { proc ::pv::layout_area {cell {file ""}} { return "" } } else { proc ::pv::layout_area {cell {file ""}} { error "bbox unreadable" } }
        }
        set c [catch {area_gate $bb} r]
        if {$stub} { rename ::pv::layout_area ""; rename ::pv::layout_area_kept ::pv::layout_area }
        lassign $r ok a w
        lf::res [expr {!$c && $ok == 0 && $a eq "" && [regexp -- $why $w]}] "gate readers: area gate with its bounding box $what fails naming the cause" \
            "([expr {$c ? "the gate raised: $r" : "gave ok '$ok', area '$a', cause '$w'"}]; the cause must match '$why')"
    }
    if {$area ne ""} { puts "area pv_pump_core: $area" }
    if {[info exists rcinfo]} { puts "rc netlist: $rcinfo" }
}
