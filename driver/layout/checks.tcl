# The driver's part of the layout flow (layout/check.tcl sources it; procedures of layout/flow.tcl):
# the stacked level shifter pv_lshift, built from driver/layout/pv_lshift.tcl with every size
# read from driver/driver.spice, checked in both DRC decks, LVS against its flattened subckt
# (ports in order: layout/lvs.tcl's wrapper), the layout check (-wells: each n-well with its tie
# ring and guard ring, the n-channel devices inside a p-tap ring), RC-extracted for its bench;
# then its planted faults and gate cases, each a patch applied to a copy of the repository:
#   tests/faults/*.patch  deliberate test bugs, each caught by the check that should catch it
#                         (the LVS cases by LVS alone: both DRC decks and the layout check stay clean)
#   tests/cases/*.patch   the same changes just inside a limit: they must pass
# The widened pull-up (tests/faults/lshift_pullup_wide.patch) changes the circuit, not the
# drawing: the test runner holds its flip margin (drv_lsflip) against the table.
namespace eval lf::driver {
    variable net driver/driver.spice
    variable cells driver/layout
    # job | patch | expectation
    #   property  LVS gives a property error (DRC and layout check clean)
    #   fail      LVS fails at its final result (DRC and layout check clean)
    #   match     everything clean: the case just inside a limit
    #   drc_m1    both decks flag met1 spacing (Magic met1.2, KLayout m1.2)
    #   check:T   the layout check fails naming T (a guard ring, the well tie, the NMOS ring)
    variable cases {
        fault_lshift_w_past      tests/faults/lshift_w_past.patch          property
        gate_lshift_w_inside     tests/cases/lshift_w_inside.patch         match
        fault_lshift_l_past      tests/faults/lshift_l_past.patch          property
        gate_lshift_l_inside     tests/cases/lshift_l_inside.patch         match
        fault_lshift_wn_past     tests/faults/lshift_w_narrow_past.patch   property
        gate_lshift_wn_inside    tests/cases/lshift_w_narrow_inside.patch  match
        fault_lshift_ls_past     tests/faults/lshift_l_short_past.patch    property
        gate_lshift_ls_inside    tests/cases/lshift_l_short_inside.patch   match
        fault_lshift_ports       tests/faults/lshift_ports_swapped.patch   fail
        fault_lshift_open        tests/faults/lshift_net_open.patch        fail
        fault_lshift_short       tests/faults/lshift_net_short.patch       fail
        fault_lshift_spacing     tests/faults/lshift_spacing.patch         drc_m1
        gate_lshift_spacing_in   tests/cases/lshift_spacing_inside.patch   match
        fault_lshift_no_guard    tests/faults/lshift_no_guard.patch        {check:n-well 1: p-tap guard ring missing}
        fault_lshift_no_welltie  tests/faults/lshift_no_welltie.patch      {check:n-well 1: n-tap well-tie ring missing}
        fault_lshift_no_nmos     tests/faults/lshift_no_nmos_ring.patch    {check:n-channel devices: p-tap ring missing}
    }
}
proc lf::driver::queue {} {
    variable net; variable cells; variable cases
    lf::job pv_lshift pv_lshift $cells $net -steps "drc lvs rc" -lcheck -wells
    foreach {job patch want} $cases {
        lf::job $job pv_lshift $cells $net -patch [list [file join $lf::root $patch]] -lcheck -wells
    }
}
# the factor a W/L patch scales a device by: the number in its 'dict set ... [expr {... * F}]' line
proc lf::driver::patch_factor {patch} {
    set f ""
    regexp -line {^\+.*\*\s*([0-9.]+)\}\]\s*$} [lf::slurp [file join $lf::root $patch]] -> f
    return $f
}
proc lf::driver::results {} {
    variable cases
    lf::cell_clean pv_lshift pv_lshift
    lf::ports_match pv_lshift pv_lshift driver/driver.spice
    set d [lf::dir pv_lshift]
    # the RC netlist: the cell's ports in the layout's order, with resistors and capacitors
    set t [lf::slurp [file join $d pv_lshift_rc.spice]]
    set hdr ""; regexp -line {^\.subckt pv_lshift (.*)$} $t -> hdr
    set nr [regexp -all -line {^R\S+ } $t]; set nc [regexp -all -line {^C\S+ } $t]
    lf::res [expr {[string trim $hdr] eq "IN INB GP GPB HV MID VDD1V8 VSS" && $nr > 0 && $nc > 0}] "rc_netlist pv_lshift" \
        "(ports '$hdr', $nr R, $nc C in build/layout/pv_lshift/pv_lshift_rc.spice)"
    if {[regexp {bbox_um (\S+) (\S+) (\S+) (\S+)} [lf::slurp [file join $d pv_lshift.bbox]] -> x1 y1 x2 y2]} {
        puts [format "area pv_lshift: %.1f um^2 (%.2f x %.2f um)" [expr {($x2-$x1)*($y2-$y1)}] [expr {$x2-$x1}] [expr {$y2-$y1}]]
    }
    # the W and L cases sit at 1.5 and 0.5 times netgen's tolerance on that property of that
    # device class, read from the kit's setup file (XNIA's W: an NMOS; XPLA's L: a PMOS), wider
    # and narrower
    foreach {patch dev key k} {tests/faults/lshift_w_past.patch nfet w 1.5 tests/cases/lshift_w_inside.patch nfet w 0.5
                               tests/faults/lshift_l_past.patch pfet l 1.5 tests/cases/lshift_l_inside.patch pfet l 0.5
                               tests/faults/lshift_w_narrow_past.patch nfet w -1.5 tests/cases/lshift_w_narrow_inside.patch nfet w -0.5
                               tests/faults/lshift_l_short_past.patch pfet l -1.5 tests/cases/lshift_l_short_inside.patch pfet l -0.5} {
        set tol [lf::netgen_tol sky130_fd_pr__${dev}_g5v0d10v5 $key]
        set f [patch_factor $patch]
        lf::res [expr {$tol ne "" && $f ne "" && abs($f - (1 + $k*$tol)) < 1e-9}] "gate $patch scales $key by 1 [expr {$k < 0 ? "-" : "+"}] [expr {abs($k)}]x netgen's tolerance" \
            "(factor '$f', tolerance '$tol' from $lf::nsetup)"
    }
    # the spacing cases sit one 0.005 um grid step under the decks' met1 spacing and at it
    set m1 [lf::m1_space_limit]
    foreach {patch gap} [list tests/faults/lshift_spacing.patch [expr {$m1 - 0.005}] tests/cases/lshift_spacing_inside.patch $m1] {
        set g ""
        regexp -line {^\+.*\$gh\(xpla\)\+([0-9.]+)\}} [lf::slurp [file join $lf::root $patch]] -> g
        lf::res [expr {$m1 ne "" && $g ne "" && abs($g - $gap) < 1e-9}] "gate $patch draws met1 [format %.3f $gap] um from its neighbour" \
            "(gap '$g' in the patch, met1 spacing '$m1' from the kit's decks)"
    }
    foreach {job patch want} $cases {
        set d [lf::dir $job]
        set name "[expr {[string match fault* $job] ? "fault" : "gate"}] $patch"
        switch -glob -- $want {
            property {
                # the property error names the property the patch changed (w or l)
                set key [expr {[string match *_w_* $patch] ? "w" : "l"}]
                lf::lvs_caught $job pv_lshift property "$name caught by LVS alone (a property error on $key)" \
                    [regexp -line "^\\s*$key circuit1: " [lf::slurp [file join $d comp.out]]]
            }
            fail {
                # two ports swapped in the .subckt line: the port-order check rejects it too
                set ok 1
                if {[string match *ports* $patch]} { set ok [expr {![lf::ports_match $job pv_lshift driver/driver.spice [file join $d src] 0]}] }
                lf::lvs_caught $job pv_lshift fail "$name caught by LVS alone" $ok
            }
            match {
                lassign [lf::lvs_read $d] l lw; lassign [lf::magic_read $d pv_lshift] m mw; lassign [lf::klayout_read $d pv_lshift] k kw
                lassign [lf::lcheck_read $d pv_lshift] r rw
                lf::res [expr {$l eq "match" && $m == 0 && $k == 0 && $r}] "$name (inside) passes" \
                    "(LVS '$l' $lw, DRC magic $m $mw, klayout $k $kw, layout check [expr {$r ? "passed" : "failed: $rw"}]: see build/layout/$job)"
            }
            drc_m1 {
                set n [lf::magic_rule $d pv_lshift $lf::m1_magic_rule]
                set k [lf::klayout_rule $d pv_lshift $lf::m1_klayout_rule]
                lf::res [expr {$n > 0}] "$name fails Magic drc(full) met1.2" "(met1.2: $n; see build/layout/$job/pv_lshift.magic_drc)"
                lf::res [expr {$k > 0}] "$name fails KLayout m1.2" "(m1.2: $k; see build/layout/$job/kl.lyrdb)"
            }
            check:* {
                # the layout check fails and names what is missing, and nothing else of the cell
                lassign [lf::lcheck $d] r lg
                set what [string range $want 6 end]
                set fl [regexp -all -line {^FAIL} $lg]
                lf::res [expr {[string is integer -strict $r] && $r != 0 && [string first $what $lg] >= 0 && $fl == 1}] "$name caught by the layout check ($what)" \
                    "(layout check exit '$r', $fl failure line(s): $lg)"
            }
        }
    }
}
