#!/usr/bin/env tclsh
# peakvolt test runner: unit tests of the Tcl harness, the digital control tests,
# the short-form benches against the specification table.
# Last line: "N passed, N failed"; exit status 1 when any failed.
#   tclsh tests/run_tests.tcl ?-quick?   (-quick: skip the short-form benches)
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

# ---- checker
set r [lindex $rows 0]
check judge.pass [expr {[pv::judge $r 1.0] eq "PASS"}]
check judge.below [expr {[pv::judge $r 0.4] eq "FAIL"}]
check judge.above [expr {[pv::judge $r 1.6] eq "FAIL"}]
check judge.missing [expr {[pv::judge $r ""] eq "NOT MEASURED"}]
check judge.max_only [expr {[pv::judge [lindex $rows 1] 4e-6] eq "FAIL" && [pv::judge [lindex $rows 1] 1e-6] eq "PASS"}]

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
# spec/shortfalls.txt lists the (row, column, run) triples known to miss their limit, each
# with its reason; they are printed as failing in every table. A bench run passes when every
# failing pair is listed for it; a listed pair that now holds is reported, so the list is kept true.
set shortfalls [lmap x [pv::read_shortfalls [file join $root spec shortfalls.txt]] {lrange $x 0 2}]
proc read_pairs {file} {
    set out {}
    if {![file exists $file]} { return $out }
    set h [open $file]
    while {[gets $h l] >= 0} { lappend out [lrange $l 0 1] }
    close $h
    return $out
}
proc bench {name want tag args} {
    set t0 [clock seconds]
    file delete [file join $::root build runs $tag fails.txt] [file join $::root build runs $tag held.txt]
    set rc [catch {exec tclsh [file join $::root tools run.tcl] -tag $tag {*}$args 2>@1} out]
    puts $out
    set failed [read_pairs [file join $::root build runs $tag fails.txt]]
    set held [read_pairs [file join $::root build runs $tag held.txt]]
    set listed [lmap x $::shortfalls {expr {[lindex $x 2] eq $tag ? [lrange $x 0 1] : [continue]}}]
    set unlisted [lmap x $failed {expr {$x in $listed ? [continue] : $x}}]
    set noresult [regexp {[1-9]\d* runs without results} $out]
    if {$want eq "pass"} {
        set ok [expr {[llength $unlisted] == 0 && !$noresult && ($rc == 0 || [llength $failed])}]
        foreach x $listed {
            if {$x in $held} { puts "NOTE $name: listed shortfall $x now holds its limit" }
        }
    } elseif {$want eq "ran"} {
        set ok [expr {!$noresult}]
    } else {
        set ok [expr {$rc != 0 && !$noresult}]
    }
    check $name $ok "(exit $rc, want $want, outside limit and not listed: $unlisted; [expr {[clock seconds]-$t0}] s)"
    return $out
}
if {!$quick} {
    # the driver's benches run in its own suite above; its pump-powered bench (15-35 min a
    # corner) runs in the full form only. The pump's load line is held on the extracted
    # layout below at the same corners (the table is held on the extracted pump); its
    # schematic short form runs in 'make short', not here, for CI time (README, "CI time").
    # The fast benches (reference, comparator, threshold, divider: seconds a run) run at all
    # 15 corners instead of the short form: a corner outside it can break them alone (the
    # reference's start-up at fs -40 C left it 0.074 V/V line-sensitive, seen in the full form).
    bench benches.short_form_holds_table pass short -form short -bench hvgen_reg
    bench benches.full_corners_fast_benches_hold_table pass full_fast -form full -bench ref_cmp,reg_trip,div_droop
    bench mc.short_fixed_seed_holds_table pass mc_tt_mm -bench reg_trip -mc 8 -mccorner tt_mm
    set rc [file join $root pump layout build pv_pump_core pv_pump_core_rc.spice]
    bench extracted.short_form_holds_table pass short_rc -bench pump_load -form short -extracted $rc
    # the brief's planted fault: one pump capacitor (C4) halved in area, drawn in the layout
    # (pump/layout/check.tcl, fault_core_half_c4, extracted like the good core). The slow,
    # cold corner is where the pump's current has the least headroom; the extracted pump
    # there must leave the table: its output current at 9.0 V falls below our iout_90 row
    # (twice the brief's 1 uA load).
    set rcf [file join $root pump layout build fault_core_half_c4 pv_pump_core_rc.spice]
    set out [bench fault.pump_cap_halved_caught fail short_rc_fault -bench pump_load -corners ss_-40 -extracted $rcf]
    set caught [lmap x [read_pairs [file join $root build runs short_rc_fault fails.txt]] {lindex $x 0}]
    puts "planted capacitor fault: rows outside their limit: [expr {[llength $caught] ? $caught : "none"}]"
    check fault.pump_cap_halved_fails_iout [expr {"iout_90" in $caught}] "(rows outside their limit: $caught)"
    # planted fault: the divider's reset switch with its far side grounded (the divider before
    # the VREF hold): at 125 C its channel leaks tens of pA from the tap, which pumps HV up by
    # hundreds of V/s; the table must catch it through hv_drift
    bench fault.div_leak_caught fail div_fault -bench div_droop -corners tt_125 -def DIVHOLD=0
    set caught [lmap x [read_pairs [file join $root build runs div_fault fails.txt]] {lindex $x 0}]
    check fault.div_leak_fails_hv_drift [expr {"hv_drift" in $caught}] "(rows outside their limit: $caught)"
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
