#!/usr/bin/env tclsh
# peakvolt test runner: unit tests of the Tcl harness, every gate at its limit, the harness
# against the spec's conditions, the unmet list kept true, the digital, layout and driver
# suites, the short-form benches against the specification table.
# The unmet list (spec/shortfalls.txt) is printed in full just before the last line,
# "N passed, N failed"; exit status 1 when any failed.
#   tclsh tests/run_tests.tcl ?-quick?   (-quick: skip the bench runs after the suites)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools pv.tcl]
set quick [expr {"-quick" in $argv}]
set cases [file join $here cases]
set build [file join $root build tests]
file mkdir $build
set npass 0; set nfail 0
proc check {name cond {detail ""}} {
    global npass nfail
    if {$cond} { incr npass; puts "PASS $name" } else { incr nfail; puts "FAIL $name $detail" }
}
proc raises {script} { expr {[catch {uplevel 1 $script}] == 1} }
# the (row column) pairs of a run's fails.txt or held.txt
proc read_pairs {file} {
    set out {}
    if {![file exists $file]} { return $out }
    set h [open $file]
    while {[gets $h l] >= 0} { lappend out [lrange $l 0 1] }
    close $h
    return $out
}

# ---- spec table reader
set rows [pv::read_spec [file join $cases spec_ok.txt]]
check spec.rows [expr {[llength $rows] == 2}]
check spec.fields [expr {[dict get [lindex $rows 1] max] == 3e-6 && [dict get [lindex $rows 1] min] eq ""
    && [dict get [lindex $rows 1] reason] eq "tighter, see analysis"}]
check spec.bad_columns [raises {pv::read_spec [file join $cases spec_bad.txt]}]
check spec.bad_number [raises {pv::read_spec [file join $cases spec_badnum.txt]}]
# the project's table: every row of the brief's table is there
set spec [pv::read_spec [file join $root spec spec.txt]]
set brief [lmap r $spec {expr {[dict get $r kind] eq "brief" ? [dict get $r id] : [continue]}}]
check spec.brief_rows_all_nine [expr {[llength $brief] == 9}] $brief
set ids [lmap r $spec {dict get $r id}]
check spec.ids_unique [expr {[llength $ids] == [llength [lsort -unique $ids]]}] $ids
# the restored limits (never eased again): eff_rel's first limit, the brief's 4.5 V +-0.3 V on
# the rails while cells switch, and the brief's band on the rail under mismatch
proc row {id} { pv::spec_row $::spec $id }
check spec.restored_limits [expr {[dict get [row eff_rel] min] == 0.25 && [dict get [row mid_sw_min] min] == 4.2
    && [dict get [row mid_sw_max] max] == 4.8 && [dict get [row hv_reg_mc] min] == 8.6 && [dict get [row hv_reg_mc] max] == 9.4}]

# ---- checker
set r [lindex $rows 0]
check judge.pass [expr {[pv::judge $r 1.0] eq "PASS"}]
check judge.below [expr {[pv::judge $r 0.4] eq "FAIL"}]
check judge.above [expr {[pv::judge $r 1.6] eq "FAIL"}]
check judge.missing [expr {[pv::judge $r ""] eq "NOT MEASURED"}]
check judge.max_only [expr {[pv::judge [lindex $rows 1] 4e-6] eq "FAIL" && [pv::judge [lindex $rows 1] 1e-6] eq "PASS"}]
# every bound of every row of the table, on each side: at the limit and just inside it the
# row passes, just past it (0.1 % of the bound, or 0.001 for a bound of 0) it fails; a missing
# value is never a pass
set bad {}
set ngate 0
foreach r $spec {
    foreach side {min max} sg {-1 1} {
        set b [dict get $r $side]
        if {$b eq ""} continue
        set d [expr {$b == 0 ? 1e-3 : abs($b)*1e-3}]
        set past [expr {$b + $sg*$d}]; set in [expr {$b - $sg*$d}]
        incr ngate
        if {[pv::judge $r $past] ne "FAIL"} { lappend bad "[dict get $r id] $side past $past" }
        if {[pv::judge $r $in] ne "PASS"} { lappend bad "[dict get $r id] $side inside $in" }
        if {[pv::judge $r $b] ne "PASS"} { lappend bad "[dict get $r id] $side at $b" }
    }
    if {[pv::judge $r ""] ne "NOT MEASURED"} { lappend bad "[dict get $r id] missing" }
}
check "gate.spec_rows_at_limits ($ngate bounds: past fails, inside and at the limit pass; missing is not measured)" \
    [expr {$ngate > 40 && ![llength $bad]}] $bad

# ---- netlist parser and flattener
set f [open [file join $cases flat.spice]]; set subs [pv::parse_spice [read $f]]; close $f
set devs [pv::flatten $subs]
set names [lmap d $devs {lindex $d 0}]
check flat.count [expr {[llength $devs] == 4}] $names
check flat.paths [expr {$names eq {x1.xi1.xm1 x1.xi1.xc x1.xi2.xm1 x1.xi2.xc}}] $names
set m1 [lindex $devs 0]
check flat.nodes [expr {[dict get [lindex $m1 2] d] eq "n1" && [dict get [lindex $m1 2] g] eq "x1.mid"
    && [dict get [lindex $m1 2] s] eq "0"}] [lindex $m1 2]
check flat.params [expr {[dict get [lindex $devs 0 3] w] == 4 && [dict get [lindex $devs 1 3] w] == 8
    && [dict get [lindex $devs 2 3] w] == 1}] [lmap d $devs {lindex $d 3}]
check flat.stress_pairs [expr {[llength [pv::stress_pairs $m1]] == 4 && [llength [pv::stress_pairs [lindex $devs 1]]] == 1}]

# ---- stress check, through ngspice: 6 V on a gate is caught, 3 V is not
set jobs {}
foreach vg {6.0 3.0} {
    pv::build_deck [file join $cases stress_gate.sp] [file join $build stress_$vg] tt 27 1 [list VG $vg]
    lappend jobs [list $vg [file join $build stress_$vg]]
}
# every stress gate at its limit, both polarities (tests/cases/stress_limits.sp): one device a
# pair and polarity, 0.1 V past its limit (must be caught, that pair only) and 0.1 V inside it
# (must pass); the limits are the harness's own (pv::limits, from the spec's conditions)
set L $pv::limits
foreach {k sg} {past 1 inside -1} {
    set defs {}
    foreach {tok pair} {VGS gs VGD gd VDS ds VBS bs VW well VM mim} {
        lappend defs $tok [expr {[dict get $L $pair] + $sg*0.1}]
    }
    pv::build_deck [file join $cases stress_limits.sp] [file join $build stress_lim_$k] tt 27 1 $defs
    lappend jobs [list lim_$k [file join $build stress_lim_$k]]
}
pv::run_jobs $jobs
set s6 [pv::read_stress [file join $build stress_6.0 stress.txt]]
set s3 [pv::read_stress [file join $build stress_3.0 stress.txt]]
set v6 [dict get $s6 violations]
check stress.catches_6V_gate [expr {[llength $v6] > 0 && [lsearch -index 1 $v6 gs] >= 0}] $v6
set w [dict get $s6 worst]
check stress.worst_is_gate [expr {[lindex $w 0] eq "xm1" && [lindex $w 1] in {gs gd}
    && abs([lindex $w 2]) > 5.9 && [lindex $w 4] > 10e-9 && [lindex $w 4] < 21e-9}] $w
check stress.mim_over_5V [expr {[lsearch -index 1 $v6 mim] >= 0}] $v6
check stress.clean_at_3V [expr {[llength [dict get $s3 violations]] == 0}] [dict get $s3 violations]
check stress.missing_output_is_error [raises {pv::read_stress [file join $build nonexistent.txt]}]
# the device of each case, its pair and the sign of the value it must show
set cases_lim {xgsp gs 1 xgsn gs -1 xgdp gd 1 xgdn gd -1 xdsp ds 1 xdsn ds -1
               xbsp bs 1 xbsn bs -1 xwp well 1 xwn well -1 xmp mim 1 xmn mim -1}
if {[catch {pv::read_stress [file join $build stress_lim_past stress.txt]} sp]} { set sp [dict create violations {}] }
set viol [dict get $sp violations]
foreach {dev pair sg} $cases_lim {
    set lim [dict get $L $pair]
    set hit [lmap v $viol {expr {[lindex $v 0] eq $dev ? $v : [continue]}}]
    set ok [expr {[llength $hit] == 1 && [lindex $hit 0 1] eq $pair
        && abs(abs([lindex $hit 0 2]) - ($lim+0.1)) < 1e-3 && [lindex $hit 0 2]*$sg > 0}]
    check "gate.stress $pair [expr {$sg > 0 ? "+" : "-"}][expr {$lim+0.1}] V (past $lim) fails" $ok $hit
}
# just inside: no violation, and each case's pair reaches its value (the case really ran)
set f [open [file join $build stress_lim_inside stress.txt]]; set st [read $f]; close $f
set si [pv::read_stress [file join $build stress_lim_inside stress.txt]]
foreach {dev pair sg} $cases_lim {
    set lim [dict get $L $pair]
    set v ""
    foreach l [split $st \n] {
        if {[lindex $l 0] eq "STRESS" && [lindex $l 1] eq $dev && [lindex $l 2] eq $pair} {
            set v [expr {$sg > 0 ? [lindex $l 4] : [lindex $l 5]}]
        }
    }
    set mine [lmap x [dict get $si violations] {expr {[lindex $x 0] eq $dev ? $x : [continue]}}]
    set ok [expr {$v ne "" && abs($v - $sg*($lim-0.1)) < 1e-3 && ![llength $mine]}]
    check "gate.stress $pair [expr {$sg > 0 ? "+" : "-"}][expr {$lim-0.1}] V (inside $lim) passes" $ok "(value $v, violations $mine)"
}
check gate.stress_inside_deck_clean [expr {![llength [dict get $si violations]]}] [dict get $si violations]
# the limits the harness wrote into the deck are the spec's, pair by pair
set seen {}
foreach l [split $st \n] {
    if {[lindex $l 0] eq "STRESS"} { dict set seen [lindex $l 2] [lindex $l 3] }
}
set cond [pv::read_conditions [file join $root spec spec.txt]]
set diff {}
foreach pair {gs gd ds bs well mim} {
    if {![dict exists $seen $pair] || [dict get $seen $pair] != [dict get $cond stress_$pair]} {
        lappend diff "$pair: deck [expr {[dict exists $seen $pair] ? [dict get $seen $pair] : "none"}], spec [dict get $cond stress_$pair]"
    }
}
check harness.stress_limits_in_deck_equal_spec [expr {![llength $diff]}] $diff

# ---- run status: an aborted transient is not a measurement
# run_abort.sp stops with "Timestep too small" after writing a number over its partial waveform;
# run_good.sp runs to the end. Through the harness: the aborted run is an ERROR, counted as a
# run without results, its rows print "abort"; the good run is not flagged.
set jobs {}
foreach c {abort good} {
    pv::build_deck [file join $cases run_$c.sp] [file join $build run_$c] tt 27
    lappend jobs [list $c [file join $build run_$c]]
}
set st [pv::run_jobs $jobs]
set why [pv::run_status [file join $build run_abort] [dict get $st abort rc]]
check runstatus.abort_detected [string match "run aborted: *Timestep too small*" $why] $why
set why [pv::run_status [file join $build run_good] [dict get $st good rc]]
check runstatus.good_not_flagged [expr {$why eq ""}] $why
# the same checks on planted run folders: a non-zero exit, no result.txt, no numeric value
set fake [file join $build run_fake]
file delete -force $fake; file mkdir $fake
foreach {n txt} {log.txt "Circuit: fake\nNo. of Data Rows : 10\n" result.txt "va 1.0\nvb\n"} {
    set f [open [file join $fake $n] w]; puts -nonewline $f $txt; close $f
}
check runstatus.fake_good_not_flagged [expr {[pv::run_status $fake 0] eq ""}] [pv::run_status $fake 0]
check runstatus.nonzero_exit [string match "run aborted: *exited*" [pv::run_status $fake 1]]
set f [open [file join $fake result.txt] w]; puts $f "va\nvb abc"; close $f
check runstatus.no_numeric_value [string match "run aborted: *numeric*" [pv::run_status $fake 0]]
file delete [file join $fake result.txt]
check runstatus.no_result_file [string match "run aborted: *result.txt*" [pv::run_status $fake 0]]
set f [open [file join $fake log.txt] a]; puts $f "tran simulation(s) aborted"; close $f
set f [open [file join $fake result.txt] w]; puts $f "va 1.0"; close $f
check runstatus.aborted_log_line [expr {[pv::run_status $fake 0] eq "run aborted: tran simulation(s) aborted"}] [pv::run_status $fake 0]
set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_run.txt] \
    -bench [file join $cases run_abort.sp],[file join $cases run_good.sp] -corners tt_27 \
    -build $build -tag runstatus 2>@1} out]
check runstatus.table_reports_abort [expr {$rc != 0
    && [regexp -line {^ERROR run_abort/tt_27: run aborted: .*Timestep too small} $out]
    && [regexp -line {^va_abort .* abort\s*$} $out] && [regexp -line {^stress .* abort\s*$} $out]
    && [regexp -line {^va_good .* 1\s*$} $out] && ![regexp {ERROR run_good} $out]
    && [regexp {0 limit failures; 1 runs without results} $out]}] "(exit $rc)\n$out"

# ---- not measured is a failure: run_nomeas.sp completes, but one of its meas lines finds
# nothing; the table must show that row failing (n/m!), fails.txt must name it, the run must exit 1
set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_nomeas.txt] \
    -bench [file join $cases run_nomeas.sp] -corners tt_27 -build $build -tag nomeas 2>@1} out]
set fl [read_pairs [file join $build runs nomeas fails.txt]]
check gate.not_measured_fails [expr {$rc != 0 && [regexp -line {^vx_nomeas .* n/m!\s*$} $out]
    && [regexp -line {^va_ok .* 1\s*$} $out] && [lsearch $fl {vx_nomeas tt_27}] >= 0 && [llength $fl] == 1
    && [regexp {1 limit failures; 0 runs without results} $out]}] "(exit $rc, fails.txt: $fl)\n$out"

# ---- conditions: the spec's values that the harness uses
set cond [pv::read_conditions [file join $root spec spec.txt]]
check conditions.reader_rejects_duplicate [raises {pv::read_conditions [file join $cases conditions_dup.txt]}]
check conditions.read [expr {[dict get $cond stress_gs] == 5.5 && [dict get $cond vdd3v3] == 3.3
    && [llength [dict get $cond corners]] == 5 && [llength [dict get $cond temps]] == 3}] $cond
# the harness's stress limits and corner forms are the spec's
set want [dict create]
foreach k {gs ds gd bs mim well} { dict set want $k [dict get $cond stress_$k] }
set same 1
foreach k [dict keys $want] { if {![dict exists $pv::limits $k] || [dict get $pv::limits $k] != [dict get $want $k]} { set same 0 } }
check harness.stress_limits_equal_spec [expr {$same && [dict size $pv::limits] == 6}] "harness $pv::limits, spec $want"
set full {}
foreach c [dict get $cond corners] { foreach t [dict get $cond temps] { lappend full "$c $t" } }
set hfull [lmap c [dict get $pv::forms full] {join $c}]
check harness.full_form_is_every_corner_at_every_temperature [expr {[lsort $hfull] eq [lsort $full]
    && [llength $hfull] == 15}] "harness: $hfull"
foreach {f k} {typ form_typ short form_short rc form_rc} {
    set h [lmap c [dict get $pv::forms $f] {join $c _}]
    check harness.form_${f}_equals_spec [expr {$h eq [dict get $cond $k]}] "harness $h, spec [dict get $cond $k]"
}
# the short form holds typical and at least two extremes (a slow, cold and a fast, hot corner)
set sh [dict get $pv::forms short]
check harness.short_form_typical_and_two_extremes [expr {{tt 27} in $sh && [llength $sh] >= 3
    && [lsearch -regexp $sh {^ss -40$}] >= 0 && [lsearch -regexp $sh {^ff 125$}] >= 0}] $sh
# supplies in every bench: each value a source of a supply node takes is 0, the logic supply,
# the clock supply or the clock supply +-step; the closed loop's and the line sweep's steps are
# exactly the spec's +-step; the load on HV is the spec's
set vdd [dict get $cond vdd3v3]; set v18 [dict get $cond vdd1v8]; set stp [dict get $cond vdd_step]
set allowed [list 0 $v18 $vdd [expr {$vdd*(1+$stp)}] [expr {$vdd*(1-$stp)}]]
proc near {v list} { foreach x $list { if {abs($v-$x) < 1e-9 + 1e-6*abs($x)} { return 1 } }; return 0 }
# values of a source line: a DC value or the value points of a pwl
proc source_values {line} {
    if {[regexp -nocase {pwl\s*\(([^)]*)\)} $line -> pts]} {
        set out {}
        foreach {t v} [regexp -all -inline {\S+} $pts] { lappend out $v }
        return $out
    }
    return [list [lindex $line 3]]
}
proc si {v} {
    if {[regexp -nocase {^([-+0-9.e]+)(meg|[munpfk]?)$} $v -> m u]} {
        return [expr {$m * [dict get {"" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $u]]}]
    }
    return ""
}
set badsup {}
set nsup 0
set benchfiles [lsort [glob -nocomplain [file join $root * bench *.sp]]]
foreach bf $benchfiles {
    set h [open $bf]; set t [read $h]; close $h
    regsub -all {\n\+} $t " " t
    foreach line [split $t \n] {
        if {![regexp -nocase {^\s*V\S*\s+(vdd\S*)\s+0\s} $line -> node]} continue
        foreach v [source_values $line] {
            set x [si $v]
            if {$x eq ""} continue
            incr nsup
            if {![near $x $allowed]} { lappend badsup "[file tail $bf]: $node $v" }
        }
    }
}
check "harness.bench_supplies_are_spec_values ($nsup source values)" [expr {$nsup > 10 && ![llength $badsup]}] $badsup
set h [open [file join $root hvgen bench hvgen_reg.sp]]; set t [read $h]; close $h
set v3 {}; set v1 {}
if {[regexp -line {^VDD3\s.*$} $t l3]} { set v3 [lsort -real -unique [lmap v [source_values $l3] {si $v}]] }
if {[regexp -line {^VDD1\s.*$} $t l1]} { set v1 [lsort -real -unique [lmap v [source_values $l1] {si $v}]] }
check harness.closed_loop_supply_steps_equal_spec [expr {[llength $v3] == 4 && [near [lindex $v3 1] [list [expr {$vdd*(1-$stp)}]]]
    && [near [lindex $v3 2] [list $vdd]] && [near [lindex $v3 3] [list [expr {$vdd*(1+$stp)}]]] && $v1 eq [list 0 $v18]}] "VDD3 $v3, VDD1 $v1"
set h [open [file join $root hvgen bench ref_cmp.sp]]; set t [read $h]; close $h
set ok [regexp -line {^dc vdd (\S+) (\S+) (\S+)$} $t -> a b c]
check harness.line_sweep_equals_spec [expr {$ok && [near $a [list [expr {$vdd*(1-$stp)}]]] && [near $b [list [expr {$vdd*(1+$stp)}]]]
    && [regexp {line_reg = \(vr\[2\]-vr\[0\]\)/([0-9.]+)} $t -> span] && [near $span [list [expr {$b-$a}]]]}] "dc $a..$b"
set h [open [file join $root hvgen bench hvgen_reg.sp]]; set t [read $h]; close $h
set ok [regexp -line {^XCL\s+hv\s+0\s+pv_cap_ser\s+side=(\S+)} $t -> side]
# pv_cap_ser: two 2 fF/um^2 MIM layers in series, 1 fF/um^2
check harness.closed_loop_load_equals_spec [expr {$ok && abs($side*$side*1e-15 - [dict get $cond cload]) < 0.005*[dict get $cond cload]
    && [regexp -line {^IL\s+hv\s+0\s.*\{ILOAD\}} $t]}] "side $side"

# ---- the unmet list: its reader, its truth check, planted
set e [pv::read_unmet [file join $cases unmet_ok.txt]]
check unmet.reader [expr {[llength $e] == 8 && [dict get [lindex $e 1] cause] eq "an attempt at it | with a bar in its cause"
    && [dict get [lindex $e 6] where] eq {row t_sw * short_rc}}] $e
set tr [pv::unmet_triples $e]
check unmet.triples [expr {$tr eq {{hv_reg tt_27 short} {t_sw * short_rc}} && [pv::listed $tr t_sw ss_-40 short_rc]
    && ![pv::listed $tr t_sw ss_-40 short] && [pv::listed $tr hv_reg tt_27 short] && ![pv::listed $tr hv_reg ss_-40 short]
    && [pv::listed $tr t_sw ss_-40 *] && [pv::listed $tr hv_reg tt_27 *] && ![pv::listed $tr hv_reg ss_-40 *]}] $tr
foreach c {bad_kind bad_where bad_figure dup nocause} {
    check unmet.reader_rejects_$c [raises {pv::read_unmet [file join $cases unmet_$c.txt]}]
}
set tracked [pv::tracked_files]
set e [pv::read_unmet [file join $cases unmet_stale.txt]]
set stale [lmap x $e {expr {[pv::built_evidence [dict get $x where] $tracked] ne "" ? [dict get $x id] : [continue]}}]
check unmet.truth_check_catches_built_things [expr {$stale eq {s1 s2 s3 s4}}] "(reported: $stale; want s1 s2 s3 s4)"
# the project's list: readable, every figure names a row of the table and is not the stress
# row, every attempt belongs to a listed figure
if {[catch {pv::read_unmet $pv::unmetfile} unmet]} {
    check unmet.list_readable 0 $unmet
    set unmet {}
} else {
    check unmet.list_readable 1
}
# the runs this test makes (tags): in them a stress violation is always a failure, so the list
# may name the stress row only for a run outside them (e.g. the pump-powered driver bench)
set ci_tags {short full_fast mc_tt_mm short_rc short_rc_fault div_fault}
set figs [lmap x $unmet {expr {[dict get $x kind] eq "figure" ? [dict get $x where] : [continue]}}]
set badf {}
foreach x $unmet {
    set w [dict get $x where]
    if {[dict get $x kind] eq "figure" && ([row [lindex $w 0]] eq ""
        || ([lindex $w 0] eq "stress" && [lindex $w 2] in $ci_tags))} { lappend badf [dict get $x id] }
    if {[dict get $x kind] eq "attempt" && $w ni $figs} { lappend badf [dict get $x id] }
    if {[dict get $x kind] eq "not built" && [lindex $w 0] eq "row" && [row [lindex $w 1]] eq ""} { lappend badf [dict get $x id] }
}
check unmet.entries_name_rows_of_the_table [expr {![llength $badf]}] $badf
# every 'not built' file, cell, circuit or fault is still absent
set stale {}
foreach x $unmet {
    if {[dict get $x kind] ne "not built"} continue
    set ev [pv::built_evidence [dict get $x where] $tracked]
    if {$ev ne ""} { lappend stale "[dict get $x id] ([join [dict get $x where]]) exists: $ev" }
}
set nnb [llength [lmap x $unmet {expr {[dict get $x kind] eq "not built" && [lindex [dict get $x where] 0] in {file cell subckt fault} ? 1 : [continue]}}]]
check "unmet.not_built_entries_still_absent ($nnb entries)" [expr {![llength $stale]}] [join $stale "\n"]

# ---- pump netlist generator: the committed netlist is what the parameters make
set gen [file join $build pump_core.spice]
exec tclsh [file join $root pump gen_pump.tcl] -o $gen
set a [open $gen]; set b [open [file join $root pump pump_core.spice]]
check pump.netlist_up_to_date [expr {[read $a] eq [read $b]}]
close $a; close $b
check pump.generator_rejects_bad_param [raises {exec tclsh [file join $root pump gen_pump.tcl] -o $gen -set nosuch=1}]

# ---- hand analysis runs and reads the table
check analysis.runs [expr {![catch {exec tclsh [file join $root analysis hand_analysis.tcl]} out]
    && [string match "*stages*" $out]}] [string range $out 0 300]

# ---- a sub-suite whose last line is "N passed, N failed" (digital, layout, driver)
proc suite {name cmd} {
    global npass nfail
    set t0 [clock seconds]
    catch {exec {*}$cmd 2>@1} out
    set last [lindex [split [string trim $out] \n] end]
    if {[regexp {^(\d+) passed, (\d+) failed$} $last -> p f]} {
        incr npass $p; incr nfail $f
        foreach l [split $out \n] { if {[string match FAIL* $l]} { puts "  $name: $l" } }
        puts "$name: $last ([expr {[clock seconds]-$t0}] s)"
    } else {
        check $name.ran 0 [string range $out end-2000 end]
    }
}
set jobs [pv::ncpu]
suite digital [list make -C [file join $root digital] test]
suite layout [list tclsh [file join $root pump layout check.tcl] -jobs $jobs]
suite driver [list tclsh [file join $root driver check.tcl]]

# ---- benches against the table (short form), Monte Carlo, planted fault, extracted
# The unmet list (spec/shortfalls.txt) names the (row, column, run) triples known to miss their
# limit or not to be measured. A bench run passes when every failing or unmeasured pair is listed
# for its run; a listed figure that now holds its limit fails the tests (the list must stay true).
set triples [pv::unmet_triples $unmet]
set ran_tags {}
proc bench {name want tag args} {
    set t0 [clock seconds]
    if {$tag ni $::ci_tags} { error "bench $name: run tag $tag is not in ci_tags" }
    # a fresh run folder: nothing of an earlier run is read as this one's
    file delete -force [file join $::root build runs $tag]
    set rc [catch {exec tclsh [file join $::root tools run.tcl] -tag $tag {*}$args 2>@1} out]
    puts $out
    lappend ::ran_tags $tag
    set failed [read_pairs [file join $::root build runs $tag fails.txt]]
    set held [read_pairs [file join $::root build runs $tag held.txt]]
    set unlisted [lmap x $failed {expr {[pv::listed $::triples {*}$x $tag] ? [continue] : $x}}]
    set noresult [regexp {[1-9]\d* runs without results} $out]
    if {$want eq "pass"} {
        set ok [expr {[llength $unlisted] == 0 && !$noresult && ($rc == 0 || [llength $failed])}]
        # listed figures of this run that hold their limit again: the list is no longer true
        set stale {}
        foreach x $::unmet {
            set w [dict get $x where]
            if {[dict get $x kind] eq "figure" && [lindex $w 2] eq $tag && [lrange $w 0 1] in $held} {
                lappend stale "[dict get $x id] ([join $w])"
            }
        }
        check "unmet.listed_figures_still_fail $tag" [expr {![llength $stale]}] "(listed but now within the limit: $stale)"
    } else {
        set ok [expr {$rc != 0 && !$noresult}]
    }
    check $name $ok "(exit $rc, want $want, outside limit or not measured and not listed: $unlisted; [expr {[clock seconds]-$t0}] s)"
    return $out
}
# rows of a run that left their limit with a value (a planted fault must be caught by a
# figure, not by a row that was not measured)
proc caught_rows {tag} {
    set out {}
    set f [file join $::root build runs $tag fails.txt]
    if {![file exists $f]} { return $out }
    set h [open $f]
    while {[gets $h l] >= 0} { if {[lindex $l 2] ne "n/m"} { lappend out [lindex $l 0] } }
    close $h
    return $out
}
# the deck of a run folder: its corner (.lib section), temperature and seed
proc deck_conditions {dir} {
    set f [file join $dir deck.sp]
    if {![file exists $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h
    set lib ""; set temp ""; set seed ""
    regexp -line {^\.lib \S+ (\S+)$} $t -> lib
    regexp -line {^\.temp (\S+)$} $t -> temp
    regexp -line {seed=(\d+)} $t -> seed
    return [list $lib $temp $seed]
}
# the corners a run used, from its decks: list of corner_temp
proc run_corners {tag bench} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join $::root build runs $tag $bench *]]] {
        lassign [deck_conditions $d] lib temp
        if {$lib ne ""} { lappend out ${lib}_$temp }
    }
    return [lsort $out]
}
proc form_cols {form} { lsort [lmap c [dict get $pv::forms $form] {join $c _}] }
if {!$quick} {
    # the driver's benches run in its own suite above; its pump-powered bench (15-35 min a
    # corner) is not run in CI (its rows are on the unmet list). The pump's load line is held
    # on the extracted layout at the rc form's corners (the table is held on the extracted
    # pump); its schematic short form runs in 'make short', not here, for CI time (README).
    # The fast benches (reference, comparator, threshold, divider: seconds a run) run at all
    # 15 corners instead of the short form: a corner outside it can break them alone (the
    # reference's start-up at fs -40 C left it 0.074 V/V line-sensitive, seen in the full form).
    set nseeds [dict get $cond mc_seeds_ci]
    bench benches.short_form_holds_table pass short -form short -bench hvgen_reg
    bench benches.full_corners_fast_benches_hold_table pass full_fast -form full -bench ref_cmp,reg_trip,div_droop
    bench mc.short_fixed_seed_holds_table pass mc_tt_mm -bench reg_trip -mc $nseeds -mccorner tt_mm
    set rcnet [file join $root pump layout build pv_pump_core pv_pump_core_rc.spice]
    bench extracted.short_form_holds_table pass short_rc -bench pump_load -form rc -extracted $rcnet
    # the brief's planted fault: one pump capacitor (C4) halved in area, drawn in the layout
    # (pump/layout/check.tcl, fault_core_half_c4, extracted like the good core). The slow,
    # cold corner is where the pump's current has the least headroom; the extracted pump
    # there must leave the table: its output current at 9.0 V falls below our iout_90 row
    # (twice the brief's 1 uA load).
    set rcf [file join $root pump layout build fault_core_half_c4 pv_pump_core_rc.spice]
    set out [bench fault.pump_cap_halved_caught fail short_rc_fault -bench pump_load -corners ss_-40 -extracted $rcf]
    set caught [caught_rows short_rc_fault]
    puts "planted capacitor fault: rows outside their limit: [expr {[llength $caught] ? $caught : "none"}]"
    check fault.pump_cap_halved_fails_iout [expr {"iout_90" in $caught}] "(rows outside their limit: $caught)"
    # planted fault: the divider's reset switch with its far side grounded (the divider before
    # the VREF hold): at 125 C its channel leaks tens of pA from the tap, which pumps HV up by
    # hundreds of V/s; the table must catch it through hv_drift
    bench fault.div_leak_caught fail div_fault -bench div_droop -corners tt_125 -def DIVHOLD=0
    set caught [caught_rows div_fault]
    check fault.div_leak_fails_hv_drift [expr {"hv_drift" in $caught}] "(rows outside their limit: $caught)"

    # ---- what the harness used is what the spec says: corners and temperatures of every run
    # (read back from the decks it wrote), Monte Carlo seeds and temperature, the load
    check harness.short_run_corners_equal_spec [expr {[run_corners short hvgen_reg] eq [form_cols short]}] [run_corners short hvgen_reg]
    check harness.full_run_corners_equal_spec [expr {[run_corners full_fast reg_trip] eq [form_cols full]}] [run_corners full_fast reg_trip]
    check harness.extracted_run_corners_equal_spec [expr {[run_corners short_rc pump_load] eq [form_cols rc]}] [run_corners short_rc pump_load]
    check harness.driver_run_corners_equal_spec [expr {[lsort [lmap d [glob -nocomplain -type d [file join $root build drv_check runs short drv_pattern *]] {
        lassign [deck_conditions $d] l t; expr {"${l}_$t"}}]] eq [form_cols short]}]
    set mcd [lsort -dictionary [glob -nocomplain -type d [file join $root build runs mc_tt_mm reg_trip s*]]]
    set mcc [lmap d $mcd {deck_conditions $d}]
    set want {}
    for {set i 1} {$i <= $nseeds} {incr i} { lappend want [list tt_mm [dict get $cond mc_temp] $i] }
    check harness.mc_seeds_and_temperature_equal_spec [expr {$mcc eq $want}] $mcc
    set dk [file join $root build runs short hvgen_reg tt_27 deck.sp]
    set ok 0
    if {[file exists $dk]} {
        set h [open $dk]; set t [read $h]; close $h
        if {[regexp -line {^IL\s+hv\s+0\s+pwl\(([^)]*)\)} $t -> pts]} {
            set ok [expr {[dict get $cond iload] in [regexp -all -inline {\S+} $pts]}]
        }
    }
    check harness.closed_loop_iload_in_deck_equals_spec $ok

    # ---- the unmet list's row and bench entries, for the runs made here: still not measured
    set stale {}
    foreach x $unmet {
        set w [dict get $x where]
        if {[dict get $x kind] ne "not built" || [lindex $w 0] ni {row bench}} continue
        set tag [lindex $w end]
        if {$tag ni $ran_tags} continue
        set sum [pv::read_summary [file join $root build runs $tag summary.txt]]
        if {[lindex $w 0] eq "bench"} {
            set key [list [lindex $w 1]]
        } else {
            set r [row [lindex $w 1]]
            set key [list [dict get $r bench] [dict get $r measure]]
        }
        dict for {cn bb} $sum {
            if {([lindex $w 0] eq "bench" || [lindex $w 2] in [list * $cn]) && [dict exists $bb {*}$key]} {
                lappend stale "[dict get $x id]: [join $key] has results in $tag ($cn)"; break
            }
        }
    }
    check unmet.row_and_bench_entries_still_not_measured [expr {![llength $stale]}] $stale

    # ---- nothing skipped: every row of the table has a value at each short-form corner in
    # some run of this CI (the Monte Carlo row in every seed of its run), or the unmet list names
    # it for that corner
    set res [dict create]
    foreach sf [list {*}[lmap t $ran_tags {file join $root build runs $t summary.txt}] \
                    [file join $root build drv_check runs short summary.txt]] {
        # the planted faults' runs are not measurements of the design
        if {![string match *_fault* $sf]} { set res [pv::read_summary $sf $res] }
    }
    # benches the list names as not run in a run of this test ('bench <bench> <tag>'): their rows
    # are on the list as a whole
    set notrun {}
    foreach x $unmet {
        set w [dict get $x where]
        if {[dict get $x kind] eq "not built" && [lindex $w 0] eq "bench" && [lindex $w 2] in $ci_tags} { lappend notrun [lindex $w 1] }
    }
    set missing {}
    foreach r $spec {
        set id [dict get $r id]
        if {[dict get $r bench] in $notrun} continue
        if {[dict get $r bench] eq "@mc_rail"} {
            foreach i [lsort -integer [lmap x $want {lindex $x 2}]] {
                if {[pv::row_value $r $res s$i ""] eq "" && ![pv::listed $triples $id s$i mc_tt_mm]} { lappend missing "$id s$i" }
            }
            continue
        }
        foreach cn [form_cols short] {
            if {[pv::row_value $r $res $cn [file join $root pump pump_core.spice]] ne ""} continue
            if {![pv::listed $triples $id $cn *]} { lappend missing "$id $cn" }
        }
    }
    check "ci.every_row_measured_or_listed ([llength $spec] rows at [llength [form_cols short]] corners)" [expr {![llength $missing]}] $missing
}

# ---- the unmet list, in full, just before the count
puts ""
foreach l [pv::format_unmet $unmet] { puts $l }
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
