# Worst values and checks over several items, without a simulator (sourced by tests/run_tests.tcl,
# after the datasheet's worst value of a row; uses its check, raises, row and the globals root,
# cases, build, spec).
#   worst.*   every worst, least or greatest value that the harness judges or prints, on two
#             unequal inputs in both orders: a min and a max that change places fail.
#   onebad.*  every check over several items (corners, seeds, devices and their pairs, the
#             columns of a cross-check) with exactly one item just past its limit and the rest
#             inside, once for each side of the limit and each term of the verdict: the check
#             must fail and name that item; just inside it must pass.
# Fixtures are written into build/tests/worst. Limits and tolerances are read from the
# specification (spec/spec.txt, its conditions, spec/xcheck.txt), never typed here.
namespace eval wt {
    variable dir [file join $::build worst]
    file delete -force $dir
    file mkdir $dir
}
# a file of lines in the fixtures' folder; returns its path
proc wt::write {name lines} {
    variable dir
    set f [file join $dir $name]
    file mkdir [file dirname $f]
    set h [open $f w]; puts $h [join $lines \n]; close $h
    return $f
}
# both orders of a list of two
proc wt::orders {a b} { list [list $a $b] [list $b $a] }
# a number just past (sg 1) or just inside (sg -1) a limit b, on the side side (min or max)
proc wt::near {b side sg} {
    set d [expr {$b == 0 ? 1e-6 : abs($b)*1e-4}]
    expr {$side eq "min" ? $b - $sg*$d : $b + $sg*$d}
}

# ---------------------------------------------------------------- worst values keep their sense
# ---- the stress check's worst pair (pv::read_stress): the value nearest or furthest past its
# limit, as a fraction of the limit on its own side, with its sign. STRESS lines as the deck writes
# them (pv::stress_control): path class pair limit max min time; the classes, pairs and limits of
# made-up devices from pv::stress_pairs (the conditions' @class_ and @stress_ lines).
proc wt::devs {} {
    list [list xn1 sky130_fd_pr__nfet_g5v0d10v5 {d d1 g g1 s 0 b 0} {}] \
         [list xn2 sky130_fd_pr__nfet_g5v0d10v5 {d d2 g g2 s 0 b 0} {}] \
         [list xp3 sky130_fd_pr__pfet_g5v0d10v5 {d d3 g g3 s s3 b b3} {}] \
         [list xn4 sky130_fd_pr__nfet_01v8 {d d4 g g4 s 0 b 0} {}] \
         [list xc5 sky130_fd_pr__cap_mim_m3_1 {c0 t5 c1 b5} {}] \
         [list xp6 sky130_fd_pr__pfet_01v8_hvt {d d6 g g6 s s6 b b6} {}] \
         [list xn7 sky130_fd_pr__nfet_01v8 {d d7 g g7 s 0 b 0} {}] \
         [list xq8 sky130_fd_pr__pnp_05v5_W0p68L0p68 {c 0 b 0 e e8} {}] \
         [list xr9 sky130_fd_pr__res_xhigh_po {r0 r9 r1 q9 b 0} {}]
}
proc wt::dev {path} {
    foreach d [devs] { if {[lindex $d 0] eq $path} { return $d } }
    error "no fixture device $path"
}
# the class and limit of a device's pair, as pv::stress_pairs gives them to the deck
proc wt::cls {path} { pv::device_class $path [lindex [dev $path] 1] }
proc wt::lim {pair {path xn1}} {
    foreach p [pv::stress_pairs [dev $path]] { if {[lindex $p 0] eq $pair} { return [lindex $p 3] } }
    error "fixture device $path has no pair $pair"
}
# the bound of a limit on one side (sg 1: the positive bound, -1: the negative one), signed
proc wt::bound {lim sg} { lindex [pv::limit_range $lim] [expr {$sg > 0}] }
# one STRESS line: fractions fx, fn of the pair's bounds (positive, negative) as its max and min
proc wt::sline {path pair fx fn {t 1e-6}} {
    set l [lim $pair $path]
    format "STRESS %s %s %s %s %.10g %.10g %g" $path [cls $path] $pair $l [expr {$fx*[bound $l 1]}] [expr {-$fn*[bound $l -1]}] $t
}
proc wt::stress_worst_tests {} {
    set bad {}
    # two devices on one pair, unequal ratios, both orders: the larger ratio is the worst
    foreach o [orders [sline xn1 gs 0.5 -0.1 1e-6] [sline xn2 gs 0.8 -0.1 2e-6]] {
        set w [dict get [pv::read_stress [write stress_w1.txt $o]] worst]
        if {[lrange $w 0 1] ne {xn2 gs} || abs([lindex $w 2] - 0.8*[lim gs]) > 1e-9 || [lindex $w 4] != 2e-6} { lappend bad "$o -> $w" }
    }
    check worst.stress_ratio_both_orders [expr {![llength $bad]}] $bad
    # the larger |V| with the smaller ratio (ds at 0.6 of its limit against gs at 0.9 of its own)
    set bad {}
    if {0.6*[lim ds] <= 0.9*[lim gs]} { lappend bad "the limits give no case: ds [lim ds], gs [lim gs]" }
    foreach o [orders [sline xn1 ds 0.6 -0.05] [sline xn2 gs 0.9 -0.05]] {
        set w [dict get [pv::read_stress [write stress_w2.txt $o]] worst]
        if {[lrange $w 0 1] ne {xn2 gs}} { lappend bad "$o -> $w" }
    }
    check worst.stress_ratio_not_the_largest_voltage_both_orders [expr {![llength $bad]}] $bad
    # the worst keeps its sign: a pair whose min is the larger magnitude is negative (its min), one
    # whose max is, positive (its max); between two devices, both orders
    set bad {}
    foreach {fx fn want} {0.7 -0.5 0.7  0.5 -0.7 -0.7  0.1 -0.9 -0.9  0.9 -0.1 0.9} {
        set w [dict get [pv::read_stress [write stress_w3.txt [list [sline xn1 gd $fx $fn]]]] worst]
        if {abs([lindex $w 2] - $want*[lim gd]) > 1e-9} { lappend bad "max $fx min $fn (of the limit) -> [lindex $w 2]" }
    }
    foreach o [orders [sline xn1 gd 0.3 -0.85] [sline xn2 gd 0.75 -0.2]] {
        set w [dict get [pv::read_stress [write stress_w4.txt $o]] worst]
        if {[lindex $w 0] ne "xn1" || abs([lindex $w 2] + 0.85*[lim gd]) > 1e-9} { lappend bad "negative worst: $o -> $w" }
    }
    foreach o [orders [sline xn1 gd 0.3 -0.65] [sline xn2 gd 0.75 -0.2]] {
        set w [dict get [pv::read_stress [write stress_w5.txt $o]] worst]
        if {[lindex $w 0] ne "xn2" || abs([lindex $w 2] - 0.75*[lim gd]) > 1e-9} { lappend bad "positive worst: $o -> $w" }
    }
    check worst.stress_keeps_its_sign_max_for_positive_min_for_negative [expr {![llength $bad]}] $bad
    # a signed range (a 1.8 V NMOS's Vbs, -1.95:0.3): each side judged against its own bound, so a
    # small forward value can be worse than a larger reverse one; between two devices, both orders
    set bad {}
    set l [lim bs xn4]
    foreach {fx fn want} {0.9 -0.5 hi  0.5 -0.9 lo  0.2 -0.95 lo  0.95 -0.2 hi} {
        set w [dict get [pv::read_stress [write stress_w6.txt [list [sline xn4 bs $fx $fn]]]] worst]
        set wv [expr {$want eq "hi" ? $fx*[bound $l 1] : $fn*(-[bound $l -1])}]
        set wb [expr {abs([bound $l [expr {$want eq "hi" ? 1 : -1}]])}]
        if {abs([lindex $w 2] - $wv) > 1e-9 || abs([lindex $w 3] - $wb) > 1e-9} { lappend bad "range $l, max $fx min $fn (of its bounds) -> $w" }
    }
    foreach o [orders [sline xn4 bs 0.8 -0.1] [sline xn7 bs 0.1 -0.7]] {
        set w [dict get [pv::read_stress [write stress_w7.txt $o]] worst]
        if {[lindex $w 0] ne "xn4" || abs([lindex $w 2] - 0.8*[bound $l 1]) > 1e-9} { lappend bad "forward worse: $o -> $w" }
    }
    foreach o [orders [sline xn4 bs 0.6 -0.1] [sline xn7 bs 0.1 -0.7]] {
        set w [dict get [pv::read_stress [write stress_w8.txt $o]] worst]
        if {[lindex $w 0] ne "xn7" || abs([lindex $w 2] - 0.7*[bound $l -1]) > 1e-9} { lappend bad "reverse worse: $o -> $w" }
    }
    check worst.stress_signed_range_each_side_its_own_bound_both_orders [expr {![llength $bad]}] $bad
    # two classes: a 1.8 V gate at 0.95 of its 1.95 V is worse than a 5 V gate at 0.8 of 5.5 V
    # (the larger voltage); both orders; and each class's own worst in the per-class summary
    set bad {}
    foreach o [orders [sline xn1 gs 0.8 -0.1] [sline xn4 gs 0.95 -0.1]] {
        set s [pv::read_stress [write stress_w9.txt $o]]
        set w [dict get $s worst]
        if {[lindex $w 0] ne "xn4"} { lappend bad "worst of two classes: $o -> $w" }
        set c [dict get $s classes]
        if {[lsort [dict keys $c]] ne {1v8n 5v0} || [lindex [dict get $c 5v0 worst] 0] ne "xn1"
            || [lindex [dict get $c 1v8n worst] 0] ne "xn4" || [dict get $c 5v0 devices] != 1} { lappend bad "classes: $o -> $c" }
        # each row's group (stress: every class but the 1.8 V ones; stress_1v8: those) keeps its own worst
        set g [dict get $s groups]
        if {[lindex [dict get $g main worst] 0] ne "xn1" || [lindex [dict get $g 1v8 worst] 0] ne "xn4"} { lappend bad "groups: $o -> $g" }
    }
    check worst.stress_worst_over_classes_by_fraction_of_each_class_limit_both_orders [expr {![llength $bad]}] $bad
}
wt::stress_worst_tests

# ---- the statistics over Monte Carlo seeds (pv::mc_stats: tools/run.tcl's Monte Carlo table and
# the datasheet's): min the least, max the greatest, on unequal values in both orders; none of
# nothing is an error, not a zero
proc wt::mc_stats_tests {} {
    set bad {}
    foreach {a b} {0.4 0.9  -2e-9 -1e-9  8.58 9.41} {
        foreach o [orders $a $b] {
            set st [pv::mc_stats $o]
            if {[dict get $st min] != min($a,$b) || [dict get $st max] != max($a,$b) || [dict get $st n] != 2
                || abs([dict get $st mean] - ($a+$b)/2.0) > 1e-12*abs($a+$b)
                || abs([dict get $st sigma] - abs($a-$b)/sqrt(2)) > 1e-9*abs($a-$b)} { lappend bad "$o -> $st" }
        }
    }
    set st [pv::mc_stats {8.9 8.7 9.1}]
    if {[dict get $st min] != 8.7 || [dict get $st max] != 9.1} { lappend bad "three seeds -> $st" }
    if {[dict get [pv::mc_stats {1.5}] sigma] != 0} { lappend bad "one seed: sigma [dict get [pv::mc_stats {1.5}] sigma]" }
    check worst.mc_stats_min_max_both_orders [expr {![llength $bad] && [raises {pv::mc_stats {}}]}] $bad
}
wt::mc_stats_tests

# ---- driver/mc.tcl's verdict over seeds (mc::verdict): the least flip margin and its seed, the
# greatest i_ls and its seed; on two seeds in both orders, the seed of the least margin not that
# of the greatest current; negative currents (a greatest that starts from 0 would print 0)
apply {{f} { source $f }} [file join $::root driver mc.tcl]
proc wt::mc_verdict_tests {} {
    set fmin [dict get [row flip_mrg] min]; set imax [dict get [row i_ls] max]
    set bad {}
    foreach {m1 i1 m2 i2 wm wms wi wis} [list \
        [expr {$fmin+0.1}] [expr {$imax*0.2}] [expr {$fmin+0.3}] [expr {$imax*0.6}] [expr {$fmin+0.1}] 1 [expr {$imax*0.6}] 2 \
        [expr {$fmin+0.4}] [expr {$imax*0.2}] [expr {$fmin+0.2}] [expr {$imax*0.5}] [expr {$fmin+0.2}] 2 [expr {$imax*0.5}] 2 \
        [expr {$fmin+0.1}] [expr {-$imax*0.2}] [expr {$fmin+0.3}] [expr {-$imax*0.6}] [expr {$fmin+0.1}] 1 [expr {-$imax*0.2}] 1] {
        foreach o [orders [list 1 $m1 $i1 0] [list 2 $m2 $i2 0]] {
            set v [mc::verdict $o $fmin $imax]
            if {[dict get $v min] != $wm || [dict get $v min_seed] != $wms || [dict get $v max] != $wi || [dict get $v max_seed] != $wis
                || ![dict get $v ok]} { lappend bad "$o -> $v" }
        }
    }
    check worst.mc_seeds_least_margin_greatest_i_ls_both_orders [expr {![llength $bad]}] $bad
}
wt::mc_verdict_tests

# ---- the datasheet's worst column (pv::worst) with a value past a limit: the furthest past, on
# each side of a two-sided row, in both orders (limits read from the row)
proc wt::worst_past_tests {} {
    set bad {}
    set r [row hv_reg]
    set lo [dict get $r min]; set hi [dict get $r max]
    foreach {a b want} [list [expr {$lo-0.01}] [expr {$hi-0.01}] [expr {$lo-0.01}] \
                            [expr {$hi+0.01}] [expr {$lo+0.005}] [expr {$hi+0.01}] \
                            [expr {$lo-0.02}] [expr {$hi+0.01}] [expr {$lo-0.02}]] {
        foreach o [orders $a $b] { if {[pv::worst $r $o] != $want} { lappend bad "$o -> [pv::worst $r $o]" } }
    }
    check worst.datasheet_worst_past_a_limit_both_orders [expr {![llength $bad]}] $bad
}
wt::worst_past_tests

# ---- the datasheet's cross-check cell (xc::tally): the largest |second - figure| / tolerance over
# the columns, on two unequal columns in both orders; the failures counted
proc wt::tally_tests {} {
    set bad {}
    foreach o [orders {tt_27 {9.0 9.006 0.02 PASS}} {ss_-40 {9.0 8.984 0.02 PASS}}] {
        lassign [xc::tally [concat {*}$o]] n nf q
        if {$n != 2 || $nf != 0 || abs($q - 0.8) > 1e-9} { lappend bad "$o -> $n $nf $q" }
    }
    foreach o [orders {tt_27 {9.0 9.03 0.02 FAIL}} {ss_-40 {9.0 8.99 0.02 PASS}}] {
        lassign [xc::tally [concat {*}$o]] n nf q
        if {$n != 2 || $nf != 1 || abs($q - 1.5) > 1e-9} { lappend bad "$o -> $n $nf $q" }
    }
    check worst.xcheck_cell_largest_fraction_of_tolerance_both_orders [expr {![llength $bad]}] $bad
    # the datasheet's "largest difference" over columns and forms (xc::largest): the item with the
    # largest |second - figure| / tolerance, both orders; an item without a value is left out; of
    # nothing, none
    set bad {}
    foreach o [orders {a 9.0 9.006 0.02} {b 9.0 8.984 0.02}] {
        if {[lindex [xc::largest $o] 0] ne "b" || abs([lindex [xc::largest $o] 1] - 0.8) > 1e-9} { lappend bad "$o -> [xc::largest $o]" }
    }
    foreach o [orders {a 9.0 9.006 0.02} {b 9.0 "" 0.02}] {
        if {[lindex [xc::largest $o] 0] ne "a"} { lappend bad "$o -> [xc::largest $o]" }
    }
    if {[xc::largest {}] ne {{} {}} || [xc::largest {{a "" 1 1}}] ne {{} {}}} { lappend bad "none: [xc::largest {}]" }
    check worst.xcheck_largest_difference_both_orders [expr {![llength $bad]}] $bad
    # the tolerance is the greater of the absolute and the relative part: each the greater once
    set e [dict create tol_abs 0.1 tol_rel 0.01 sign +-]
    set bad {}
    foreach {p tol} {1.0 0.1  100.0 1.0} {
        if {[lindex [xc::compare $p $p $e] 1] != $tol} { lappend bad "primary $p: tolerance [lindex [xc::compare $p $p $e] 1], not $tol" }
    }
    check worst.xcheck_tolerance_the_greater_of_abs_and_rel [expr {![llength $bad]}] $bad
}
wt::tally_tests

# ---- the datasheet's own selections are the ones tested here: its Monte Carlo cells and its
# cross-check cells call pv::mc_stats, xc::tally and xc::largest, its worst column pv::worst; it
# picks no least or greatest value of its own
proc wt::datasheet_uses_tests {} {
    set h [open [file join $::root tools datasheet.tcl]]; set t [read $h]; close $h
    set miss {}
    foreach p {pv::mc_stats xc::tally xc::largest pv::worst} { if {[string first $p $t] < 0} { lappend miss "no $p" } }
    foreach p {mathfunc::min mathfunc::max {max($q} {> $wq}} { if {[string first $p $t] >= 0} { lappend miss "its own $p" } }
    check worst.datasheet_selections_are_the_tested_procedures [expr {![llength $miss]}] $miss
}
wt::datasheet_uses_tests

# ---- waveform extremes (xc::top, xc::bottom): the greatest and the least sample, on two unequal
# samples in both orders; a window that leaves the extreme sample out does not see it; the
# window's ends are interpolated
proc wt::top_bottom_tests {} {
    set bad {}
    set t {0 1 2 3}
    foreach v {{5 3 7 5} {5 7 3 5}} {
        if {[xc::top $t $v 0 3] != 7} { lappend bad "top $v -> [xc::top $t $v 0 3]" }
        if {[xc::bottom $t $v 0 3] != 3} { lappend bad "bottom $v -> [xc::bottom $t $v 0 3]" }
    }
    check worst.xcheck_top_bottom_both_orders [expr {![llength $bad]}] $bad
    set bad {}
    set t {0 1 2 3 4}
    # the extreme at t = 1, the window 2..4
    if {[xc::top $t {0 5 1 2 0} 2 4] != 2} { lappend bad "top leaves 5 out: [xc::top $t {0 5 1 2 0} 2 4]" }
    if {[xc::bottom $t {0 -5 1 0.5 1} 2 4] != 0.5} { lappend bad "bottom leaves -5 out: [xc::bottom $t {0 -5 1 0.5 1} 2 4]" }
    # the extreme inside, the window's ends on it and off it
    if {[xc::top $t {0 5 1 2 0} 0.5 4] != 5} { lappend bad "top sees 5: [xc::top $t {0 5 1 2 0} 0.5 4]" }
    # an end between two points is interpolated: the window 1.5..4 starts at (5+1)/2
    if {[xc::top $t {0 5 1 2 0} 1.5 4] != 3} { lappend bad "top from 1.5: [xc::top $t {0 5 1 2 0} 1.5 4]" }
    if {[xc::bottom $t {0 -5 1 0.5 1} 1.5 4] != -2} { lappend bad "bottom from 1.5: [xc::bottom $t {0 -5 1 0.5 1} 1.5 4]" }
    lassign [xc::window $t {0 5 1 2 0} 1.5 3.5] ts vs
    set ok [expr {[llength $ts] == 4 && [llength $vs] == 4}]
    foreach a $ts b {1.5 2 3 3.5} c $vs d {3 1 2 1} { if {$ok && (abs($a-$b) > 1e-12 || abs($c-$d) > 1e-12)} { set ok 0 } }
    if {!$ok} { lappend bad "window 1.5..3.5: $ts / $vs" }
    check worst.xcheck_window_leaves_out_the_extreme_outside_it [expr {![llength $bad] && [raises {xc::top $t {0 5 1 2 0} 3 2}]
        && [raises {xc::top $t {0 5 1 2 0} -1 2}]}] $bad
}
wt::top_bottom_tests

# ---- crossings (xc::crossing, xc::crossings): 'rise' takes a rising crossing and 'fall' a falling
# one, n = 1 the first and n = 2 the one after, tmin leaves the earlier out; on a waveform and its
# mirror (the directions change places)
proc wt::crossing_tests {} {
    set bad {}
    set t {0 1 2 3 4}
    foreach {v rise1 rise2 fall1 fall2} {{0 1 0 1 0} 0.5 2.5 1.5 3.5  {1 0 1 0 1} 1.5 3.5 0.5 2.5} {
        foreach {dir n tmin want} [list rise 1 0 $rise1 rise 2 0 $rise2 fall 1 0 $fall1 fall 2 0 $fall2 \
                                        rise 1 1 [expr {$rise1 > 1 ? $rise1 : $rise2}] fall 1 1 [expr {$fall1 > 1 ? $fall1 : $fall2}] rise 3 0 ""] {
            set got [xc::crossing $t $v 0.5 $dir $n $tmin]
            if {$got ne $want && ($got eq "" || $want eq "" || abs($got - $want) > 1e-12)} { lappend bad "$v $dir n=$n tmin=$tmin -> '$got', not '$want'" }
        }
        set c [xc::crossings $t $v 0.5]
        set want [lsort -real -index 0 [list [list $rise1 1] [list $rise2 1] [list $fall1 0] [list $fall2 0]]]
        if {[llength $c] != 4} { lappend bad "crossings $v: $c" } else {
            foreach x $c y $want { if {abs([lindex $x 0] - [lindex $y 0]) > 1e-12 || [lindex $x 1] != [lindex $y 1]} { lappend bad "crossings $v: $c, not $want" } }
        }
    }
    check worst.xcheck_crossing_direction_and_order_both_polarities [expr {![llength $bad]}] $bad
}
wt::crossing_tests

# ---- the stress cross-check's recomputed worst (xc::stress_second): the largest |difference| of
# the worst pair's two waveforms, with its sign; positive and negative larger, samples in both orders
proc wt::stress_second_tests {} {
    set bad {}
    set k 0
    foreach {rows want} {{{0 1 0} {1 0 4} {2 3 0}} -4  {{0 0 1} {1 4 0} {2 0 3}} 4
                         {{0 3 0} {1 0 4} {2 0 1}} -4  {{0 0 3} {1 4 0} {2 1 0}} 4} {
        set d [file join $wt::dir ssec[incr k]]
        file mkdir $d
        write ssec$k/stress.txt [list [sline xn1 gs 0.1 -0.8] "STRESSWORST xn1 gs"]
        write ssec$k/stress_worst.txt [concat [list " time v(g1) v(0)"] [lmap r $rows {join $r " "}]]
        set s [xc::stress_second $d]
        if {![dict exists $s value] || [dict get $s value] != $want || [dict get $s pair] ne "gs"} { lappend bad "$rows -> $s" }
    }
    check worst.stress_second_largest_difference_keeps_its_sign_both_orders [expr {![llength $bad]}] $bad
}
wt::stress_second_tests

# ---------------------------------------------------------------- one bad item among good ones
# ---- a row over the short form's corners (pv::judge_columns, tools/run.tcl's table and its
# fails.txt): one corner just past a limit, the others just inside (one at each limit of a
# two-sided row), fails naming that corner and its value, in each corner in turn; all just
# inside pass; a corner not measured where its bench ran fails as n/m, one where it did not run
# is no failure. A two-sided, a min-only and a max-only row of the specification.
proc wt::one_past {r cols sides what} {
    set id [dict get $r id]
    set bad {}
    foreach side $sides {
        set b [dict get $r $side]
        set other [expr {$side eq "min" ? "max" : "min"}]
        for {set k 0} {$k < [llength $cols]} {incr k} {
            set cv {}; set i 0
            foreach cn $cols {
                if {$i == $k} { set v [near $b $side 1] } elseif {$i % 2 && [dict get $r $other] ne ""} { set v [near [dict get $r $other] $other -1] } else { set v [near $b $side -1] }
                lappend cv $cn $v
                incr i
            }
            set past [lindex $cols $k]
            set j [pv::judge_columns $r $cv $cols]
            set want [list [list $id $past [dict get $cv $past]]]
            if {[dict get $j failed] ne $want} { lappend bad "$side past at $past: failed [dict get $j failed], not $want" }
            if {[llength [dict get $j held]] != [llength $cols]-1} { lappend bad "$side past at $past: held [dict get $j held]" }
        }
        check "onebad.${what}_${id}_$side (one of [llength $cols] just past its $side [fmt4 $b] fails naming it)" [expr {![llength $bad]}] $bad
        set bad {}
    }
    # all just inside (at each limit of the row) pass; at the limit passes
    set cv {}; set i 0
    foreach cn $cols {
        set side [lindex $sides [expr {$i % [llength $sides]}]]
        lappend cv $cn [expr {$i == 0 ? [dict get $r $side] : [near [dict get $r $side] $side -1]}]
        incr i
    }
    set j [pv::judge_columns $r $cv $cols]
    check "onebad.${what}_${id}_all_inside_pass" [expr {![llength [dict get $j failed]] && [llength [dict get $j held]] == [llength $cols]}] $j
    # not measured: where the bench ran, a failure naming the column (n/m); elsewhere none
    set miss [lindex $cols end]
    set cv {}
    foreach cn $cols { lappend cv $cn [expr {$cn eq $miss ? "" : [near [dict get $r [lindex $sides 0]] [lindex $sides 0] -1]}] }
    set j1 [pv::judge_columns $r $cv $cols]
    set j2 [pv::judge_columns $r $cv [lrange $cols 0 end-1]]
    check "onebad.${what}_${id}_not_measured_where_it_ran_fails_naming_it" [expr {[dict get $j1 failed] eq [list [list $id $miss n/m]]
        && [dict get $j1 cells $miss] eq "MISSING" && ![llength [dict get $j2 failed]] && [dict get $j2 cells $miss] eq "NOT MEASURED"}] "$j1 / $j2"
}
set wt::short [lmap c [dict get $pv::forms short] {join $c _}]
foreach {wt::id wt::sides} {hv_reg {min max} hv_min min t_start max} {
    set wt::has [lmap wt::s {min max} {expr {[dict get [row $wt::id] $wt::s] ne "" ? $wt::s : [continue]}}]
    if {$wt::has ne $wt::sides} {
        check "onebad.row_corners_$wt::id (the row's limits are $wt::sides)" 0 [row $wt::id]; continue
    }
    wt::one_past [row $wt::id] $wt::short $wt::sides row_corners
}
# the Monte Carlo rows over CI's seeds (columns sNN, as tools/run.tcl names them)
set wt::seeds {}
for {set wt::i 1} {$wt::i <= [dict get $pv::conditions mc_seeds_ci]} {incr wt::i} { lappend wt::seeds s$wt::i }
foreach wt::id {reg_err hv_reg_mc} { wt::one_past [row $wt::id] $wt::seeds {min max} mc_seeds }

# ---- the stress check over devices (pv::read_stress): several devices, each pair just inside
# its limit on one side, and exactly one pair of one device just past, for each pair and each
# sign (its max past +limit, or its min past -limit): the violations hold exactly that device
# and pair with its signed value; just inside there is none, at the limit none
proc wt::stress_file {name past} {
    # past: {device pair sign value} or ""; every other pair 0.999 of its bound on alternate sides
    set L {}
    set k 0
    foreach d [devs] {
        foreach p [pv::stress_pairs $d] {
            set pair [lindex $p 0]; set lim [lindex $p 3]
            set hi [bound $lim 1]; set lo [bound $lim -1]
            set f [expr {[incr k] % 2 ? 0.999 : -0.999}]
            set mx [expr {$f > 0 ? $f*$hi : 0.3*$hi}]; set mn [expr {$f < 0 ? -$f*$lo : 0.3*$lo}]
            if {[llength $past] && [lindex $past 0] eq [lindex $d 0] && [lindex $past 1] eq $pair} {
                if {[lindex $past 2] > 0} { set mx [lindex $past 3]; set mn [expr {0.3*$lo}] } else { set mn [lindex $past 3]; set mx [expr {0.3*$hi}] }
            }
            lappend L [format "STRESS %s %s %s %s %.10g %.10g %g" [lindex $d 0] [pv::device_class [lindex $d 0] [lindex $d 1]] $pair $lim $mx $mn [expr {$k*1e-7}]]
        }
    }
    lappend L "STRESSWORST [lindex [devs] 0 0] gs"
    write $name $L
}
proc wt::stress_onebad_tests {} {
    set s [pv::read_stress [stress_file stress_inside.txt ""]]
    set np [tcl::mathop::+ {*}[lmap d [devs] {llength [pv::stress_pairs $d]}]]
    check "onebad.stress_every_pair_just_inside_passes ([dict get $s count] pairs)" [expr {![llength [dict get $s violations]] && [dict get $s count] == $np && $np >= 30}] [dict get $s violations]
    # each class's pairs (its devices in the fixtures): the plant goes on the second device of the
    # class that carries the pair (or the only one)
    set done {}
    foreach d [devs] {
        set cl [pv::device_class [lindex $d 0] [lindex $d 1]]
        foreach p [pv::stress_pairs $d] {
            set pair [lindex $p 0]
            if {"$cl $pair" in $done} continue
            lappend done "$cl $pair"
            set carriers [lmap e [devs] {expr {[pv::device_class [lindex $e 0] [lindex $e 1]] eq $cl && [lsearch -index 0 [pv::stress_pairs $e] $pair] >= 0 ? [lindex $e 0] : [continue]}}]
            set dev [lindex $carriers [expr {[llength $carriers] > 1}]]
            set lim [lim $pair $dev]
            foreach sg {1 -1} {
                set sn [expr {$sg > 0 ? "+" : "-"}]
                set b [bound $lim $sg]
                set v [expr {$b + $sg*1e-3}]
                set s [pv::read_stress [stress_file stress_${cl}_${pair}_$sg.txt [list $dev $pair $sg $v]]]
                set viol [dict get $s violations]
                check "onebad.stress_${cl}_${pair}_${sn}past (one pair of $dev at $v V, past $b, the rest inside) fails naming it" \
                    [expr {[llength $viol] == 1 && [lrange [lindex $viol 0] 0 1] eq [list $dev $pair] && abs([lindex $viol 0 2] - $v) < 1e-9}] $viol
                foreach {what x} [list inside [expr {$b - $sg*1e-3}] at_limit $b] {
                    set s [pv::read_stress [stress_file stress_${cl}_${pair}_${sg}_$what.txt [list $dev $pair $sg $x]]]
                    check "onebad.stress_${cl}_${pair}_${sn}${what} ($dev at $x V, bound $b) has no violation" [expr {![llength [dict get $s violations]]}] [dict get $s violations]
                }
            }
        }
    }
    set want {5v0 gs 5v0 gd 5v0 ds 5v0 bs 5v0 well 1v8n gs 1v8n gd 1v8n ds 1v8n bs 1v8n bd 1v8p gs 1v8p gd 1v8p ds 1v8p bs 1v8p bd 1v8p well mim mim pnp ce pnp be res rr}
    set missing [lmap {c p} $want {expr {"$c $p" in $done ? [continue] : "$c $p"}}]
    check "onebad.stress_every_class_and_pair_planted ([llength $done] class pairs)" [expr {![llength $missing]}] "not planted: $missing"
}
wt::stress_onebad_tests

# ---- driver/mc.tcl's verdict over seeds (mc::verdict): CI's seeds just inside each term (the
# margin just above flip_mrg's min, i_ls just below its max, no stress violation), and one seed
# just past one term: the verdict fails and names that seed only, for each term; a seed without
# results fails naming it; at the limits passes
proc wt::mc_onebad_tests {} {
    set fmin [dict get [row flip_mrg] min]; set imax [dict get [row i_ls] max]
    set n [dict get $pv::conditions mc_seeds_ci]
    set k [expr {$n / 2 + 1}]
    proc ::wt::seeds {n k term} {
        upvar fmin fmin imax imax
        set out {}
        for {set s 1} {$s <= $n} {incr s} {
            set m [expr {$fmin + 1e-4}]; set i [expr {$imax * (1 - 1e-4)}]; set nv 0
            if {$s == $k} {
                switch -- $term {
                    margin { set m [expr {$fmin - 1e-4}] }
                    i_ls { set i [expr {$imax * (1 + 1e-4)}] }
                    stress { set nv 1 }
                    none { set m ""; set i ""; set nv "" }
                    at { set m $fmin; set i $imax }
                }
            }
            lappend out [list $s $m $i $nv]
        }
        return $out
    }
    set v [mc::verdict [seeds $n $k inside] $fmin $imax]
    check "onebad.mc_seeds_all_just_inside_pass ($n seeds)" [expr {[dict get $v ok] && ![llength [dict get $v why]]}] $v
    set v [mc::verdict [seeds $n $k at] $fmin $imax]
    check "onebad.mc_seeds_one_at_the_limits_passes" [expr {[dict get $v ok]}] $v
    foreach {term what} {margin "flip_margin just below flip_mrg's min" i_ls "i_ls just above its max" stress "one stress violation" none "no result"} {
        set v [mc::verdict [seeds $n $k $term] $fmin $imax]
        set why [dict get $v why]
        check "onebad.mc_seeds_$term (seed $k of $n: $what) fails naming it ($why)" \
            [expr {![dict get $v ok] && [llength $why] == 1 && [string match "seed $k: *" [lindex $why 0]]}] $v
    }
    set v [mc::verdict {} $fmin $imax]
    check "onebad.mc_seeds_none_fails" [expr {![dict get $v ok]}] $v
}
wt::mc_onebad_tests

# ---- the cross-checks over corners (xc::compare_columns, tools/run.tcl's cross-check table): the
# rows' own tolerance and sign (spec/xcheck.txt); the seconds of all columns just inside the
# tolerance (alternate sides) but one just past it, on each side: that column FAILs, the others
# PASS; all just inside pass; one column without a second fails naming it; a column of the
# wrong sign for a signed row fails naming it
proc wt::xcheck_onebad_tests {} {
    set rows [dict get [xc::read_table] rows]
    set cols [lmap c [dict get $pv::forms short] {join $c _}]
    foreach id {hv_reg i_supply t_recover reg_err} {
        if {![dict exists $rows $id]} { check "onebad.xcheck_columns_$id (a line of spec/xcheck.txt)" 0 "no line for $id"; continue }
        set e [dict get $rows $id]
        set r [row $id]
        # a primary inside the row's limits, of the row's sign
        set lo [dict get $r min]; set hi [dict get $r max]
        set p [expr {$lo ne "" && $hi ne "" ? ($lo+$hi)/2.0 + 0.1*($hi-$lo) : $hi ne "" ? 0.5*$hi : 1.5*$lo}]
        if {[dict get $e sign] eq "+" && $p <= 0} { set p [expr {abs($p) + 1e-9}] }
        set tol [expr {max([dict get $e tol_abs], [dict get $e tol_rel]*abs($p))}]
        foreach {sg sn} {1 + -1 -} {
            set bad {}
            for {set k 0} {$k < [llength $cols]} {incr k} {
                set pcs {}; set i 0
                foreach cn $cols {
                    set s [expr {$i == $k ? $p + $sg*$tol*1.001 : $p + ($i % 2 ? 1 : -1)*$tol*0.999}]
                    lappend pcs $cn $p $s
                    incr i
                }
                set got [xc::compare_columns $pcs $e]
                set fails [lmap x $got {expr {[lindex $x 3] eq "PASS" ? [continue] : [lindex $x 0]}}]
                if {$fails ne [list [lindex $cols $k]] || [llength $got] != [llength $cols]} { lappend bad "past at [lindex $cols $k]: failing $fails" }
            }
            check "onebad.xcheck_columns_${id}_${sn}past (one column's second just past ${sn}[fmt4 $tol], the rest inside) fails naming it" [expr {![llength $bad]}] $bad
        }
        set pcs {}; set i 0
        foreach cn $cols { lappend pcs $cn $p [expr {$p + ($i % 2 ? 1 : -1)*$tol*0.999}]; incr i }
        set got [xc::compare_columns $pcs $e]
        check "onebad.xcheck_columns_${id}_all_inside_pass" [expr {[llength $got] == [llength $cols] && ![llength [lmap x $got {expr {[lindex $x 3] eq "PASS" ? [continue] : $x}}]]}] $got
        set miss [lindex $cols 1]
        set pcs {}
        foreach cn $cols { lappend pcs $cn $p [expr {$cn eq $miss ? "" : $p}] }
        set fails [lmap x [xc::compare_columns $pcs $e] {expr {[lindex $x 3] eq "PASS" ? [continue] : [lindex $x 0]}}]
        check "onebad.xcheck_columns_${id}_no_second_fails_naming_it" [expr {$fails eq [list $miss]}] $fails
        if {[dict get $e sign] in {+ 0+ -}} {
            set wrong [lindex $cols end]
            set q [expr {[dict get $e sign] eq "-" ? 1e-3 : -1e-3}]
            set pcs {}
            foreach cn $cols { lappend pcs $cn [expr {$cn eq $wrong ? $q : $p}] [expr {$cn eq $wrong ? $q : $p}] }
            set fails [lmap x [xc::compare_columns $pcs $e] {expr {[lindex $x 3] eq "PASS" ? [continue] : [lindex $x 0]}}]
            check "onebad.xcheck_columns_${id}_wrong_sign_fails_naming_it" [expr {$fails eq [list $wrong]}] $fails
        }
    }
}
wt::xcheck_onebad_tests

# ---- a block's sign-off evidence over columns (bk::problems, tools/blocks.tcl): one column just
# past a limit of a two-sided row, the rest inside, is one problem naming that column; each side
proc wt::blocks_onebad_tests {} {
    if {[info procs ::bk::problems] eq ""} { source [file join $::root tools blocks.tcl] }
    set r [row hv_reg]
    set cols [lmap c [dict get $pv::forms short] {join $c _}]
    foreach side {min max} {
        set b [dict get $r $side]
        set k [expr {$side eq "min" ? 0 : 2}]
        set res [dict create]; set i 0
        foreach cn $cols { dict set res $cn hvgen_reg vhv [expr {$i == $k ? [near $b $side 1] : [near $b $side -1]}]; incr i }
        set p [bk::problems [list $r] $res $cols {}]
        check "onebad.blocks_columns_hv_reg_$side (one column past its $side) is one problem naming it" \
            [expr {[llength $p] == 1 && [string match "hv_reg [lindex $cols $k]:*" [lindex $p 0]]}] $p
    }
    set res [dict create]
    foreach cn $cols { dict set res $cn hvgen_reg vhv [near [dict get $r min] min -1] }
    check "onebad.blocks_columns_hv_reg_all_inside_no_problem" [expr {![llength [bk::problems [list $r] $res $cols {}]]}]
}
wt::blocks_onebad_tests

# ---------------------------------------------------------------- the benches' second measurements
# ---- every worst, least or greatest value that a bench's second measurement (xc::bench_<bench>,
# */bench/xcheck.tcl) takes is one of the procedures tested here, on two unequal inputs in both
# orders, a NaN or an empty input refused:
#   xc::greatest, xc::least  (tools/xcheck.tcl) the high levels of drv_pattern's and
#             drv_lsflip's stimuli (VSTB, VSCLK, VSDI, VRST, VINBWk); drv_lsflip's i_ls (the larger
#             of the set and the reset state's current at each vertex, the greatest over the
#             vertices), i_ls_dc, v_flip_set and v_flip_rst (the greatest over the vertices), and
#             flip_margin (the least over the vertices)
#   xc::keep_greatest  (tools/xcheck.tcl) drv_pattern's worst over cells and phases of t_rise,
#             t_fall, t_dis, v_hi_def, v_lo, v_idle, v_pwrup, i_hv_cell and i_shoot
#   xc::top_abs  (tools/xcheck.tcl) drv_pattern's i_shoot of one edge: the greatest |id| over
#             its phase
#   xc::trip_level, xc::flip_margin  (driver/bench/xcheck.tcl) drv_lsflip's trips (the highest
#             level that held, the lowest that flipped) and flip_margin (the larger trip)
#   xc::slowest_edge  (digital/bench/xcheck.tcl) ctrl_supply's tr_clk, the slowest of 8 rising
#             and 8 falling edges
# Plain xc::top or xc::bottom over one window, no selection of their own (tested above:
# worst.xcheck_top_bottom_both_orders, worst.xcheck_window_leaves_out_the_extreme_outside_it):
#   drv_pattern   v_idle and v_pwrup of one cell (their worst over cells: xc::keep_greatest)
#   hvgen_reg     vhv_peak, hv_max_0u, hv_min_10u, hv_max_rec, hv_max_line, hv_min_line
#                 (xc::bench_hvgen_reg); vhv_max, vhv_min, rip_rails = top - bottom of HV - MID
#                 (xc::loop_window, also under xc::hvgen_window and xc::cosim_window), tested
#                 once more below on a made-up waveform
# No least or greatest value: pump_load (averages, crossings), area_core and area_est's seconds,
# ref_cmp, reg_trip, div_droop (interpolation, crossings, averages, slopes), ctrl_supply's i_logic
# (an average up to the last rising edge, the crossings being in time order).
proc wt::second_tests {} {
    # greatest and least of a list
    set bad {}
    foreach o [orders -2.5 3] {
        if {[catch {list [xc::greatest $o] [xc::least $o]} g] || [lindex $g 0] != 3 || [lindex $g 1] != -2.5} { lappend bad "$o -> $g" }
    }
    foreach v [list {} {1 nan} {nan 1} {1 ""} {"" 1} {1 x}] {
        foreach p {xc::greatest xc::least} { if {![raises [list $p $v]]} { lappend bad "$p {$v} not refused" } }
    }
    check worst.second_xcheck_greatest_least_both_orders [expr {![llength $bad]}] $bad

    # drv_pattern: the running worst of each figure, from the bench's own starting values, two
    # values above the start in both orders: the greater stays; each figure goes through it
    set body [info body xc::bench_drv_pattern]
    if {![regexp {set r \[dict create ([^]]*)\]} $body -> start] || [llength $start] % 2} {
        check worst.second_drv_pattern_starting_values 0 "no 'set r \[dict create ...\]' in xc::bench_drv_pattern"
        return
    }
    dict for {fig v0} $start {
        set bad {}
        foreach o [orders [expr {$v0 + 0.25}] [expr {$v0 + 2.0}]] {
            set r $start
            if {[catch {foreach x $o { xc::keep_greatest r $fig $x }} m]} { lappend bad "$o: $m"; continue }
            if {[dict get $r $fig] != $v0 + 2.0} { lappend bad "$o -> [dict get $r $fig]" }
            # a value below the worst so far leaves it
            xc::keep_greatest r $fig [expr {$v0 - 1.0}]
            if {[dict get $r $fig] != $v0 + 2.0} { lappend bad "$o then [expr {$v0 - 1.0}] -> [dict get $r $fig]" }
        }
        if {![regexp "keep_greatest r $fig " $body]} { lappend bad "xc::bench_drv_pattern does not take $fig through xc::keep_greatest" }
        check worst.second_drv_pattern_${fig}_both_orders [expr {![llength $bad]}] $bad
    }
    set bad {}
    foreach v {nan NaN "" x {1 2}} {
        set r $start
        if {![raises {xc::keep_greatest r t_rise $v}]} { lappend bad "'$v' not refused" }
        if {$r ne $start} { lappend bad "'$v' changed the dict: $r" }
    }
    check worst.second_drv_pattern_keep_greatest_refuses_nan_and_empty [expr {![llength $bad]}] $bad

    # i_shoot of one edge: the greatest magnitude, the larger one positive or negative, both orders;
    # a window that leaves a larger sample out does not see it; NaN refused
    set bad {}
    set t {0 1 2 3}
    foreach v {{0 -5 3 0} {0 3 -5 0} {0 5 -3 0} {0 -3 5 0}} {
        if {[catch {xc::top_abs $t $v 0 3} g] || $g != 5} { lappend bad "$v -> $g" }
    }
    if {[catch {xc::top_abs $t {0 -9 3 0} 2 3} g] || $g != 3} { lappend bad "window 2..3 of {0 -9 3 0} -> $g" }
    if {![raises {xc::top_abs $t {0 nan 3 0} 0 3}]} { lappend bad "NaN not refused" }
    if {[regexp -all {keep_greatest r i_shoot \[top_abs } $body] != 2} { lappend bad "xc::bench_drv_pattern's i_shoot is not xc::top_abs on both edges" }
    check worst.second_drv_pattern_i_shoot_one_edge_both_orders [expr {![llength $bad]}] $bad

    # drv_lsflip: the trip is the middle of the highest level that held and the lowest that
    # flipped (unequal gaps, so that either swapped gives another value), both orders of each;
    # flip_margin the swing less the larger trip, both orders
    set bad {}
    foreach h [orders 0.9 1.2] {
        foreach f [orders 1.5 1.4] {
            if {[catch {xc::trip_level $h $f b1} g] || abs($g - 1.3) > 1e-12} { lappend bad "held $h flipped $f -> $g" }
        }
    }
    if {[catch {xc::trip_level {} {1.5 1.4} b1} g] || abs($g - 0.7) > 1e-12} { lappend bad "none held -> $g" }
    if {[catch {xc::trip_level {0.9 1.2} {} b1} g] || $g ne ""} { lappend bad "none flipped -> $g" }
    if {![raises {xc::trip_level {0.9 1.45} {1.5 1.4} b1}]} { lappend bad "held above a flipped level not refused" }
    if {![raises {xc::trip_level {0.9 nan} {1.5 1.4} b1}] || ![raises {xc::trip_level {0.9} {nan 1.4} b1}]} { lappend bad "NaN not refused" }
    foreach o [orders 1.0 1.3] {
        if {[catch {xc::flip_margin 1.8 {*}$o} g] || abs($g - 0.5) > 1e-12} { lappend bad "flip_margin trips $o -> $g" }
    }
    foreach o [orders "" 1.3] { if {[xc::flip_margin 1.8 {*}$o] != -1.0} { lappend bad "flip_margin trips {$o} -> [xc::flip_margin 1.8 {*}$o]" } }
    if {![raises {xc::flip_margin 1.8 nan 1.3}]} { lappend bad "flip_margin NaN not refused" }
    set lb [info body xc::bench_drv_lsflip]
    foreach p {{trip_level $held $flipped} {flip_margin $swing $vfs $vfr} {dict set r flip_margin [least $fms]} {dict set r v_flip_set [greatest $vfss]} {dict set r v_flip_rst [greatest $vfrs]}} { if {[string first $p $lb] < 0} { lappend bad "xc::bench_drv_lsflip does not call $p" } }
    check worst.second_drv_lsflip_flip_margin_both_orders [expr {![llength $bad]}] $bad
    set bad {}
    foreach o [orders 2.6e-10 2.5e-10] { if {[catch {xc::greatest $o} g] || $g != 2.6e-10} { lappend bad "i_ls of $o -> $g" } }
    foreach p {{dict set r i_ls_$s [greatest [list $iset $irst]]} {dict set r i_ls [greatest $ils]} {dict set r i_ls_dc [greatest $iop]}} { if {[string first $p $lb] < 0} { lappend bad "xc::bench_drv_lsflip has no '$p'" } }
    check worst.second_drv_lsflip_i_ls_both_orders [expr {![llength $bad]}] $bad

    # ctrl_supply's tr_clk: the slowest edge, the slow one first or last; a missing end, an end
    # not after its start, NaN and no edge refused
    set bad {}
    foreach o [orders {1e-9 1.6e-9} {5e-9 5.2e-9}] {
        if {[catch {xc::slowest_edge $o} g] || abs($g - 0.6e-9) > 1e-21} { lappend bad "$o -> $g" }
    }
    foreach e [list {} {{1e-9 ""}} {{2e-9 1e-9}} {{1e-9 1e-9}} {{nan 1e-9}} {{1e-9 nan}} {{1e-9 2e-9} {3e-9}}] {
        if {![raises {xc::slowest_edge $e}]} { lappend bad "{$e} not refused" }
    }
    # on the bench's code: a made-up clock (20 ns period from 0.3 us, linear edges of 0.2 ns, one
    # of them slower) in a run folder; the slow edge rising early or falling late, and the other
    # way round: 20-80 % of a linear edge is 0.6 of it
    foreach {slow_r slow_f} {{2 1.0e-9} {7 0.5e-9}  {2 0.5e-9} {7 1.0e-9}} {
        set d [file join $wt::dir ctrl_[join [concat $slow_r $slow_f] _]]
        file mkdir $d
        write [file join [file tail $d] deck.sp] [list "* made up" "VCMP cmpo 0 pulse(0 1.8 0.1u 1n 1n 0.499u 1u)" "tran 1n 0.6u"]
        set rows [list " time v(cko) i(vlog) i(vck) i(vck0)" "0 0 -1e-6 0 0"]
        set tk 0.3e-6
        for {set k 1} {$k <= 12} {incr k} {
            set tr [expr {$k == [lindex $slow_r 0] ? [lindex $slow_r 1] : 0.2e-9}]
            set tf [expr {$k == [lindex $slow_f 0] ? [lindex $slow_f 1] : 0.2e-9}]
            lappend rows "$tk 0 -1e-6 0 0" "[expr {$tk + $tr}] 1.8 -1e-6 0 0" "[expr {$tk + 10e-9}] 1.8 -1e-6 0 0" "[expr {$tk + 10e-9 + $tf}] 0 -1e-6 0 0"
            set tk [expr {$tk + 20e-9}]
        }
        lappend rows "0.6e-6 0 -1e-6 0 0"
        write [file join [file tail $d] wave.txt] $rows
        set want [expr {0.6*1.0e-9}]
        if {[catch {xc::bench_ctrl_supply $d} r] || ![dict exists $r tr_clk] || abs([dict get $r tr_clk] - $want) > 1e-15} { lappend bad "slow rising edge $slow_r, falling $slow_f -> $r" }
    }
    check worst.second_ctrl_supply_tr_clk_both_orders [expr {![llength $bad]}] $bad

    # hvgen_reg's loop window: HV's highest and lowest and the rails' ripple, the peak before the
    # dip and after it
    set bad {}
    foreach hv {{9 9.2 9 8.8 9} {9 8.8 9 9.2 9}} {
        set w [dict create time {0 1 2 3 4} v(hv) $hv v(mid) {4.5 4.5 4.5 4.5 4.5} i(vdd3) {-1 -1 -1 -1 -1} i(vdd1) {0 0 0 0 0}]
        if {[catch {xc::loop_window $w 0 4} r]} { lappend bad "$hv: $r"; continue }
        if {abs([dict get $r vhv_max] - 9.2) > 1e-12 || abs([dict get $r vhv_min] - 8.8) > 1e-12 || abs([dict get $r rip_rails] - 0.4) > 1e-12} {
            lappend bad "$hv -> max [dict get $r vhv_max] min [dict get $r vhv_min] ripple [dict get $r rip_rails]"
        }
    }
    check worst.second_hvgen_reg_vhv_max_vhv_min_rip_rails_both_orders [expr {![llength $bad]}] $bad

    # the four files take no least or greatest value of their own (outside comments): no
    # tcl::mathfunc::max or min, no max( or min( in expressions, no running worst but
    # xc::keep_greatest
    set bad {}
    foreach f [lsort [glob [file join $::root * bench xcheck.tcl]]] {
        set h [open $f]; set n 0
        while {[gets $h l] >= 0} {
            incr n
            if {[regexp {^\s*#} $l]} continue
            foreach p {mathfunc::max mathfunc::min max( min( {apply $upd} {> $worst}} {
                if {[string first $p $l] >= 0} { lappend bad "[file join [file tail [file dirname [file dirname $f]]] bench xcheck.tcl]:$n: $p" }
            }
        }
        close $h
    }
    check worst.second_benches_take_no_worst_value_of_their_own [expr {![llength $bad]}] $bad
}
wt::second_tests
