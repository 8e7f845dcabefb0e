#!/usr/bin/env tclsh
# peakvolt test runner: unit tests of the Tcl harness, every gate at its limit, the harness
# against the spec's conditions, the unmet list kept true, the digital, layout and driver
# suites, the short-form benches against the specification table.
# The unmet list (spec/shortfalls.txt) is printed in full just before the last line,
# "N passed, N failed"; exit status 1 when any failed.
#   tclsh tests/run_tests.tcl ?-quick?   (-quick: skip the bench runs after the suites)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
package require md5
# the run's own time (CI's limit, at the end)
set t_run0 [clock seconds]
source [file join $root tools pv.tcl]
# the kit before anything runs (compared with the kit after everything, at the end)
if {[catch {pv::tree_snapshot $::env(PDK_ROOT)} kit_at_start]} { set kit_at_start "" }
set quick [expr {"-quick" in $argv}]
set cases [file join $here cases]
set build [file join $root build tests]
file mkdir $build
set npass 0; set nfail 0
# test cases that fail and are on the unmet list: printed as MISS, counted apart, not a failure
set nmiss 0
proc check {name cond {detail ""}} {
    global npass nfail
    if {$cond} { incr npass; puts "PASS $name" } else { incr nfail; puts "FAIL $name $detail" }
}
proc raises {script} { expr {[catch {uplevel 1 $script}] == 1} }
proc fmt4 {v} { expr {$v eq "" ? "-" : [format %.4g $v]} }
# the (row column) pairs of a run's fails.txt or held.txt
proc read_pairs {file} {
    set out {}
    if {![file exists $file]} { return $out }
    set h [open $file]
    while {[gets $h l] >= 0} { lappend out [lrange $l 0 1] }
    close $h
    return $out
}

# ---- steps: every part of the run but the harness's own unit tests is a step, a shell command
# whose output goes to build/tests/steps/<name>.out. CI prints each step's wall time and CPU time in its time table
# (before the unmet list). A step's CPU time is that of its shell and of everything the shell
# waited for (the utime, stime, cutime and cstime fields of /proc/<shell>/stat, read by the
# shell itself when the command has ended): ngspice, Magic, netgen, KLayout and the rest are
# all waited for by their parents. The harness's own part is measured on this process.
set clk_tck [exec getconf CLK_TCK]
proc proc_cpu {stat {kids 1}} {
    # /proc/<pid>/stat: the fields after the command name; 14-17 are utime stime cutime cstime
    set f [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set t [expr {[lindex $f 11] + [lindex $f 12] + ($kids ? [lindex $f 13] + [lindex $f 14] : 0)}]
    return [expr {$t / double($::clk_tck)}]
}
proc self_cpu {{kids 1}} { set h [open /proc/self/stat]; set s [read $h]; close $h; proc_cpu $s $kids }
set steps [dict create]
set stepdir [file join $build steps]
file delete -force $stepdir
file mkdir $stepdir
proc step_start {name what cmd} {
    set out [file join $::stepdir $name.out]; set rcf [file join $::stepdir $name.rc]; set stf [file join $::stepdir $name.stat]
    file delete -force $out $rcf $stf
    set pid [exec sh -c "{ PV_SLOTDIR=[q $::slotdir] ; export PV_SLOTDIR ; $cmd ; } > [q $out] 2>&1; echo \$? > [q $rcf.tmp]; cat /proc/\$\$/stat > [q $stf]; mv [q $rcf.tmp] [q $rcf]" &]
    dict set ::steps $name [dict create t0 [expr {[clock milliseconds]/1000.0 - $::t_run0}] what $what pid $pid]
}
# one progress line every 5 minutes while the runner waits: the running steps and the last
# progress line each has printed
set next_progress [expr {[clock seconds] + 300}]
proc progress_tick {} {
    if {[clock seconds] < $::next_progress} return
    set run {}
    dict for {n d} $::steps {
        if {[dict exists $d wall] || [file exists [file join $::stepdir $n.rc]]} continue
        set last ""
        catch {
            set h [open [file join $::stepdir $n.out]]; set t [read $h]; close $h
            foreach l [split $t \n] { if {[string match progress:* $l]} { set last [string range $l 10 end] } }
        }
        lappend run [expr {$last eq "" ? $n : "$n ($last)"}]
    }
    puts "progress at [expr {[clock seconds] - $::t_run0}] s: [llength $run] steps running: [join $run {; }]"
    flush stdout
    set ::next_progress [expr {[clock seconds] + 300}]
}
# Poll a step every ms milliseconds until the script (run in the caller) returns true ("met") or
# the step has written its status ("done"). A step whose shell is gone (or a zombie) without its
# status has died: seen so on 3 polls in a row, this returns "dead" (a bounded count of polls after
# the process is gone; a live step is waited for as long as it runs).
set dead_polls 3
proc step_poll {name ms {script {expr 0}}} {
    set rcf [file join $::stepdir $name.rc]
    set pid [dict get $::steps $name pid]
    set dead 0
    while {![file exists $rcf]} {
        if {[uplevel 1 $script]} { return met }
        if {![alive $pid]} {
            if {[incr dead] >= $::dead_polls && ![file exists $rcf]} { return dead }
        } else {
            set dead 0
        }
        after $ms
        progress_tick
    }
    return done
}
# wait for a step; returns {rc output} (rc 0 when it exited 0)
proc step_wait {name} {
    set rcf [file join $::stepdir $name.rc]
    if {[step_poll $name 1000] eq "dead"} {
        # not a pass
        dict set ::steps $name wall [expr {[clock milliseconds]/1000.0 - $::t_run0 - [dict get $::steps $name t0]}]
        dict set ::steps $name cpu 0.0
        return [list 1 "step $name died without an exit status"]
    }
    # (the step ended when its shell wrote the status: the file's time, not when this saw it)
    set t1 [expr {[file mtime $rcf] - $::t_run0}]
    set h [open $rcf]; set rc [string trim [read $h]]; close $h
    set h [open [file join $::stepdir $name.stat]]; set st [read $h]; close $h
    set h [open [file join $::stepdir $name.out]]; set out [string trimright [read $h]]; close $h
    dict set ::steps $name wall [expr {$t1 - [dict get $::steps $name t0]}]
    dict set ::steps $name cpu [proc_cpu $st]
    # the runs' own progress lines are for a reader of a running run, not for the log
    set out [join [lmap l [split $out \n] {expr {[string match progress:* $l] ? [continue] : $l}}] \n]
    return [list [expr {$rc eq "0" ? 0 : 1}] $out]
}
# is the process running (not gone, not a zombie)?
proc alive {pid} {
    if {[catch {open /proc/$pid/stat} h]} { return 0 }
    set st [read $h]; close $h
    expr {[lindex [split [string trim [string range $st [string last ")" $st]+2 end]]] 0] ne "Z"}
}
proc step_sync {name what cmd} { step_start $name $what $cmd; step_wait $name }
proc q {s} { return "'[string map {' '\\''} $s]'" }
# the runs this test makes (tags): in them a stress violation is always a failure, so the list
# may name the stress row only for a run outside them (e.g. the pump-powered driver bench)
set ci_tags {short full_fast mc_tt_mm short_rc short_rc_fault div_fault ckbuf_fault kitcells lshift_pullup_fault swin_overlap_fault}
# Machine-wide job slots (tools/pv.tcl, pv::run_cmds, PV_SLOTDIR in every step's command):
# every step's runs share them, the suites'
# included (their ngspice runs, the layout flow's chains, the digital suite as one job), so the
# machine never runs more jobs than it has cores, no core idles while work is queued, and the
# costliest job waiting (tools/costs.txt) takes the next free slot: the closed loop's corners
# and the layout that the extracted benches wait for start first, short runs fill the gaps.
set slotdir [file join $root build slots]
file delete -force $slotdir
file mkdir $slotdir
# a bench run (tools/run.tcl with a run tag of this test) as a step in the background
proc bench_bg {tag args} {
    if {$tag ni $::ci_tags} { error "bench run tag $tag is not in ci_tags" }
    file delete -force [file join $::root build runs $tag]
    step_start $tag "tools/run.tcl -tag $tag $args" "tclsh [q [file join $::root tools run.tcl]] -tag $tag [join [lmap a $args {q $a}]]"
}
set rcnet [file join $root build layout pv_pump_core pv_pump_core_rc.spice]
set rcf [file join $root build layout fault_core_half_c4 pv_pump_core_rc.spice]
set lsrc [file join $root build layout pv_lshift pv_lshift_rc.spice]
if {!$quick} {
    # (the closed loop's control logic is a d_cosim model: built first, as the digital suite
    # would, before the closed loop and the driver's benches start)
    lassign [step_sync cosim "make -C digital cosim" "make -C [q [file join $root digital]] cosim"] rc out
    if {$rc} { check digital.cosim_model_built 0 [string range $out end-1500 end] }
    # (with the gate-level logic's own current at the same corners: i_supply adds it)
    bench_bg short -form short -bench hvgen_reg,ctrl_supply
    # The closed loop, the longest runs, starts before the harness's own unit tests, whose few
    # short ngspice runs take no slot: they share the cores with it for a minute or two.
}

# ---- spec table reader
set rows [pv::read_spec [file join $cases spec_ok.txt]]
check spec.rows [expr {[llength $rows] == 2}]
check spec.fields [expr {[dict get [lindex $rows 1] max] == 3e-6 && [dict get [lindex $rows 1] min] eq ""
    && [dict get [lindex $rows 1] reason] eq "tighter, see analysis"}]
check spec.bad_columns [raises {pv::read_spec [file join $cases spec_bad.txt]}]
check spec.bad_number [raises {pv::read_spec [file join $cases spec_badnum.txt]}]
# the project's table: every row of the requirements' table is there
set spec [pv::read_spec [file join $root spec spec.txt]]
set req [lmap r $spec {expr {[dict get $r kind] eq "req" ? [dict get $r id] : [continue]}}]
check spec.req_rows_all_nine [expr {[llength $req] == 9}] $req
set ids [lmap r $spec {dict get $r id}]
check spec.ids_unique [expr {[llength $ids] == [llength [lsort -unique $ids]]}] $ids
# the restored limits (never eased again): eff_rel's first limit, the requirements' 4.5 V +-0.3 V on
# the rails while cells switch, and the requirements' band on the rail under mismatch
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

# ---- every gate's input removed, emptied, cut short or garbled (tests/inputs.tcl)
source [file join $here inputs.tcl]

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

# ---- stress check, through ngspice: 3 V on a gate is not caught (tests/cases/stress_gate.sp as
# committed), 6 V is (a copy with tests/faults/stress_gate_6v.patch)
set jobs {}
pv::build_deck [file join $cases stress_gate.sp] [file join $build stress_3.0] tt 27 1
lappend jobs [list 3.0 [file join $build stress_3.0]]
file delete -force [file join $build stress_6.0]
set e [catch {pv::patched_copy [file join $build stress_gate_src] [list [file join $root tests faults stress_gate_6v.patch]]} msg]
check stress.gate_6v_patch_applies [expr {!$e}] $msg
if {!$e} {
    pv::build_deck [file join $build stress_gate_src tests cases stress_gate.sp] [file join $build stress_6.0] tt 27 1
    lappend jobs [list 6.0 [file join $build stress_6.0]]
}
# every stress gate at its limit, both polarities (tests/cases/stress_limits.sp): one device a
# pair and polarity, 0.1 V inside its limit as committed (must pass) and 0.1 V past it in a copy
# with tests/faults/stress_limits_past.patch (must be caught, that pair only); the values are
# held against the harness's own limits (pv::limits, from the spec's conditions) below
set L $pv::limits
# a gate deck of tests/cases as committed (folder stress_<key>_inside, job <key>_inside) and a copy
# with its past patch (stress_<key>_past, job <key>_past): the jobs, the patch's check made
proc gate_decks {key deck patch} {
    pv::build_deck [file join $::cases $deck] [file join $::build stress_${key}_inside] tt 27 1
    set jobs [list [list ${key}_inside [file join $::build stress_${key}_inside]]]
    file delete -force [file join $::build stress_${key}_past]
    set e [catch {pv::patched_copy [file join $::build stress_${key}_src] [list [file join $::root tests faults $patch]]} msg]
    check gate.[file rootname $patch]_patch_applies [expr {!$e}] $msg
    if {!$e} {
        pv::build_deck [file join $::build stress_${key}_src tests cases $deck] [file join $::build stress_${key}_past] tt 27 1
        lappend jobs [list ${key}_past [file join $::build stress_${key}_past]]
    }
    return $jobs
}
lappend jobs {*}[gate_decks lim stress_limits.sp stress_limits_past.patch]
pv::run_jobs $jobs
if {[catch {pv::read_stress [file join $build stress_6.0 stress.txt]} s6]} { set s6 [dict create violations {} worst {}] }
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
        if {[lindex $l 0] eq "STRESS" && [lindex $l 1] eq $dev && [lindex $l 3] eq $pair} {
            set v [expr {$sg > 0 ? [lindex $l 5] : [lindex $l 6]}]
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
    if {[lindex $l 0] eq "STRESS"} { dict set seen [lindex $l 3] [lindex $l 4] }
}
set cond [pv::read_conditions [file join $root spec spec.txt]]
set diff {}
foreach pair {gs gd ds bs well mim} {
    if {![dict exists $seen $pair] || [dict get $seen $pair] != [dict get $cond stress_$pair]} {
        lappend diff "$pair: deck [expr {[dict exists $seen $pair] ? [dict get $seen $pair] : "none"}], spec [dict get $cond stress_$pair]"
    }
}
check harness.stress_limits_in_deck_equal_spec [expr {![llength $diff]}] $diff

# ---- each device class at its own rating (tests/cases/stress_classes.sp): the 1.8 V NMOS and
# PMOS of the kit's cells, the PNP and the P- poly resistor, each pair and side 0.01 V inside its
# bound as committed (must pass) and 0.01 V past it in a copy with
# tests/faults/stress_classes_past.patch (must be caught, that device and pair only, with its sign);
# bounds read from the harness (pv::climits, the spec's conditions)
set jobs [gate_decks cls stress_classes.sp stress_classes_past.patch]
# two classes in one deck: a 5 V gate at 5.4 V passes, a 1.8 V gate at 2.0 V fails (stress_mixed.sp)
pv::build_deck [file join $cases stress_mixed.sp] [file join $build stress_mixed] tt 27 1
lappend jobs [list mixed [file join $build stress_mixed]]
pv::run_jobs $jobs
# device, class, pair, sign of the value, the bound it sits at
set cases_cls {xngsp 1v8n gs 1 xngsn 1v8n gs -1 xngdp 1v8n gd 1 xngdn 1v8n gd -1 xndsp 1v8n ds 1 xndsn 1v8n ds -1
    xnbsp 1v8n bs 1 xnbsn 1v8n bs -1 xnbdp 1v8n bd 1 xnbdn 1v8n bd -1
    xpgsp 1v8p gs 1 xpgsn 1v8p gs -1 xpgdp 1v8p gd 1 xpgdn 1v8p gd -1 xpdsp 1v8p ds 1 xpdsn 1v8p ds -1
    xpbsp 1v8p bs 1 xpbsn 1v8p bs -1 xpbdp 1v8p bd 1 xpbdn 1v8p bd -1 xpwlp 1v8p well 1 xpwln 1v8p well -1
    xqcep pnp ce 1 xqcen pnp ce -1 xqbep pnp be 1 xqben pnp be -1 xrrrp res rr 1 xrrrn res rr -1}
if {[catch {pv::read_stress [file join $build stress_cls_past stress.txt]} sp]} { set sp [dict create violations {} classes {}] }
if {[catch {pv::read_stress [file join $build stress_cls_inside stress.txt]} si]} { set si [dict create violations {{read failed}} classes {}] }
set f [open [file join $build stress_cls_inside stress.txt]]; set st [read $f]; close $f
set viol [dict get $sp violations]
foreach {dev cl pair sg} $cases_cls {
    set b [lindex [pv::limit_range [dict get $pv::climits $cl $pair]] [expr {$sg > 0}]]
    set hit [lmap v $viol {expr {[lindex $v 0] eq $dev ? $v : [continue]}}]
    set ok [expr {[llength $hit] == 1 && [lindex $hit 0 1] eq $pair
        && abs([lindex $hit 0 2] - ($b + $sg*0.01)) < 1e-3}]
    check "gate.stress $cl $pair [format %+g [expr {$b + $sg*0.01}]] V (past [format %+g $b]) fails" $ok $hit
    set v ""
    foreach l [split $st \n] {
        if {[lindex $l 0] eq "STRESS" && [lindex $l 1] eq $dev && [lindex $l 2] eq $cl && [lindex $l 3] eq $pair} {
            set v [expr {$sg > 0 ? [lindex $l 5] : [lindex $l 6]}]
        }
    }
    set mine [lmap x [dict get $si violations] {expr {[lindex $x 0] eq $dev ? $x : [continue]}}]
    set ok [expr {$v ne "" && abs($v - ($b - $sg*0.01)) < 1e-3 && ![llength $mine]}]
    check "gate.stress $cl $pair [format %+g [expr {$b - $sg*0.01}]] V (inside [format %+g $b]) passes" $ok "(value $v, violations $mine)"
}
check gate.stress_classes_inside_deck_clean [expr {![llength [dict get $si violations]]}] [dict get $si violations]
set want {1v8n 10 1v8p 12 pnp 4 res 2}
set got [lmap {c n} $want {expr {[dict exists $si classes $c devices] ? [dict get $si classes $c devices] : 0}}]
check gate.stress_classes_device_counts [expr {$got eq [lmap {c n} $want {set n}]}] "want $want, got $got"
if {[catch {pv::read_stress [file join $build stress_mixed stress.txt]} sm]} { set sm [dict create violations {{read failed}}] }
set mv [dict get $sm violations]
check gate.stress_two_classes_in_one_deck_5V_gate_5.4_passes_1.8V_gate_2.0_fails \
    [expr {[llength $mv] == 1 && [lrange [lindex $mv 0] 0 1] eq {xl18 gs} && abs([lindex $mv 0 2] - 2.0) < 1e-3
        && [dict get $sm classes 5v0 violations] == 0 && [dict get $sm classes 1v8n violations] == 1}] $mv
# a device whose model no class names is an error, never a silent pass; so is an instance of a
# cell that no parsed netlist defines (a missing or garbled kit-cell netlist)
check gate.stress_unknown_class_refused [raises {pv::stress_pairs [list x1 sky130_fd_pr__nfet_nokit {d a g b s 0 b 0} {}]}]
set h [open [file join $root spec spec.txt]]; set sct [read $h]; close $h
set h [open [file join $build spec_class_twice.txt] w]; puts $h "$sct\n@class_x | nfet_01v8 | - | a second class"; close $h
set pv::specfile [file join $build spec_class_twice.txt]
set e [catch {pv::load_conditions} msg]
set pv::specfile [file join $root spec spec.txt]; pv::load_conditions
check gate.stress_class_table_names_each_model_once [expr {$e && [string match "*nfet_01v8 is named by @class_1v8 and @class_x*" $msg]}] $msg
if {[info procs ::cells::kitnet] eq ""} { source [file join $root tools cells.tcl] }
# the kit cells' netlist: missing, one cell's subckt gone, a device's model garbled, a device line
# cut short: building a deck that includes it is an error naming the cause
set kitnet [cells::kitnet]
set h [open $kitnet]; set kt [read $h]; close $h
set cb "\n.subckt sky130_fd_sc_hd__clkbuf_4 "
set i0 [string first $cb $kt]; set i1 [string first "\n.ends" $kt [expr {$i0 + 1}]]
set cell [string range $kt $i0 [expr {$i1 + 5}]]
foreach {name text want} [list \
    missing "" "*couldn't open*" \
    cell_removed [string replace $kt $i0 [expr {$i1 + 5}] ""] "*sky130_fd_sc_hd__clkbuf_4 is neither a subckt*" \
    model_garbled [string replace $kt $i0 [expr {$i1 + 5}] [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v9} $cell]] "*nfet_01v9 is of no device class*" \
    line_cut [string replace $kt $i0 [expr {$i1 + 5}] [regsub {\nX0 (\S+) (\S+) } $cell "\nX0 "]] "*wrong pin count*"] {
    set kf [file join $build kitnet_$name.spice]
    file delete -force $kf
    if {$name ne "missing"} { set h [open $kf w]; puts -nonewline $h $text; close $h }
    set e [catch {pv::build_deck [file join $cases stress_cells.sp] [file join $build stress_kit_$name] tt 27 1 [list SCLIB $kf VIN 1.8]} msg]
    check "gate.stress_kit_cells_$name (the cells' netlist [string map {_ " "} $name]) fails the deck" [expr {$e && [string match $want $msg]}] $msg
}
# the check descends into the kit's cells, schematic (-cells kit) and as extracted from the kit's
# layouts (-cells ext): a clkbuf_4 whose input is driven 0.01 V inside and past the 1.8 V gate
# rating (tests/cases/stress_cells.sp) passes and fails on a 1.8 V device inside the cell; the
# run's stress summary counts the cell's devices in their classes
foreach cl {kit ext} {
    foreach {vin want} {1.94 0 1.96 1} {
        set tag cells_${cl}_$vin
        set rc [catch {exec tclsh [file join $root tools run.tcl] -bench [file join $cases stress_cells.sp] \
            -corners tt_27 -cells $cl -def VIN=$vin -build $build -tag $tag 2>@1} out]
        set sf [file join $build runs $tag stress_cells tt_27 stress.txt]
        if {[catch {pv::read_stress $sf} s]} { set s [dict create violations {{read failed}} classes {}] }
        set v [dict get $s violations]
        set nn [expr {[dict exists $s classes 1v8n devices] ? [dict get $s classes 1v8n devices] : 0}]
        set np [expr {[dict exists $s classes 1v8p devices] ? [dict get $s classes 1v8p devices] : 0}]
        # the cell's devices in the netlist the run included (the deck's .include of {SCLIB})
        set want_n {}; set want_p {}
        set dk [file join $build runs $tag stress_cells tt_27 deck.sp]
        if {![catch {open $dk} h]} {
            set dt [read $h]; close $h
            if {[regexp -line {^\.include (\S+)$} $dt -> inc] && ![catch {open $inc} h]} {
                set it [read $h]; close $h
                set i0 [string first "\n.subckt sky130_fd_sc_hd__clkbuf_4 " "\n$it"]
                set i1 [string first "\n.ends" "\n$it" [expr {$i0 + 1}]]
                if {$i0 >= 0 && $i1 > $i0} {
                    set body [string range "\n$it" $i0 $i1]
                    set want_n [regexp -all -line {^X\S*\s.*\s\S*nfet_01v8\s} $body]
                    set want_p [regexp -all -line {^X\S*\s.*\s\S*pfet_01v8_hvt\s} $body]
                }
            }
        }
        set inside [expr {[llength $v] && [lsearch -not -glob -index 0 $v xb.*] < 0}]
        set counted [expr {[regexp -line "classes held: .*1v8n $nn devices" $out] && [regexp -line "classes held: .*1v8p $np devices" $out]}]
        set counts [expr {$want_n ne "" && $nn == $want_n && $np == $want_p && $nn > 0 && $np > 0}]
        if {$want} {
            set ok [expr {$rc != 0 && $inside && [lsearch -index 1 $v gs] >= 0 && $counts && $counted}]
        } else {
            set ok [expr {$rc == 0 && ![llength $v] && $counts && $counted}]
        }
        check "gate.stress_inside_kit_cells_$cl: clkbuf_4 input at $vin V [expr {$want ? "fails on a device inside the cell" : "passes"}] (its 1.8 V devices held and counted: $nn NMOS, $np PMOS)" $ok "(exit $rc, violations $v, 1.8 V devices $nn + $np, the cell's $want_n + $want_p)\n[string range $out end-1500 end]"
    }
}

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
# a co-simulation model that did not load: ngspice simulates on without it and exits 0
set d [file join $build run_nocosim]
file delete -force $d; file mkdir $d
file copy -force [file join $cases run_nocosim.sp] [file join $d deck.sp]
set st [pv::run_jobs [list [list nocosim $d]]]
set why [pv::run_status $d [dict get $st nocosim rc]]
check runstatus.cosim_model_not_loaded_is_abort [expr {[dict get $st nocosim rc] == 0 && [file exists [file join $d result.txt]]
    && [string match "run aborted: *failed to load simulation binary*" $why]}] $why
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
# -reuse: the good bench's folder of that run copied in and judged as this run's, the aborted one
# run again (it aborts again); a run to reuse that does not exist is refused before any simulation
set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_run.txt] \
    -bench [file join $cases run_abort.sp],[file join $cases run_good.sp] -corners tt_27 \
    -build $build -tag runreuse -reuse runstatus -reuse-bench run_good 2>@1} out]
check runstatus.reuse_judges_the_copied_run [expr {$rc != 0 && [regexp {reused: 1 runs of run_good from run runstatus} $out]
    && [regexp -line {^va_good .* 1\s*$} $out] && [regexp {running 1 ngspice jobs} $out]
    && [file exists [file join $build runs runreuse run_good tt_27 result.txt]]}] "(exit $rc)\n$out"
set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_run.txt] \
    -bench [file join $cases run_good.sp] -corners tt_27 -build $build -tag runreuse2 -reuse nosuchrun -reuse-bench run_good 2>@1} out opts]
set ec [expr {$rc ? [dict get $opts -errorcode] : {}}]
check runstatus.reuse_of_a_missing_run_refused [expr {[lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] == 2
    && [string match "*no run*" $out] && ![string match "*running*" $out]}] "(exit $ec)\n$out"

# ---- not measured is a failure: run_nomeas.sp completes, but one of its meas lines finds
# nothing; the table must show that row failing (n/m!), fails.txt must name it, the run must exit 1
set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_nomeas.txt] \
    -bench [file join $cases run_nomeas.sp] -corners tt_27 -build $build -tag nomeas 2>@1} out]
set fl [read_pairs [file join $build runs nomeas fails.txt]]
check gate.not_measured_fails [expr {$rc != 0 && [regexp -line {^vx_nomeas .* n/m!\s*$} $out]
    && [regexp -line {^va_ok .* 1\s*$} $out] && [lsearch $fl {vx_nomeas tt_27}] >= 0 && [llength $fl] == 1
    && [regexp {1 limit failures; 0 runs without results} $out]}] "(exit $rc, fails.txt: $fl)\n$out"

# ---- machine-wide slots: two runners of three jobs each, side by side, on two slots. Returns the
# peak number of jobs at once, each job's start (its /proc/uptime), and the tickets left behind.
# costs: a costs file (PV_COSTS) or "" for the project's own, where every job here costs the same.
proc slots_case {name costs} {
    global build root env
    set sd [file join $build $name]
    file delete -force $sd; file mkdir $sd
    foreach r {a b} {
        set jl {}
        foreach i {1 2 3} {
            set d [file join $sd run_$r$i]; file mkdir $d
            set h [open [file join $d deck.sp] w]
            puts $h "slot case\nV1 x 0 1\nR1 x 0 1k\n.control\nshell cp /proc/uptime t0.txt\nshell sleep 1\nshell cp /proc/uptime t1.txt\nop\n.endc\n.end"
            close $h
            lappend jl [list $r$i $d]
        }
        set h [open [file join $sd $r.tcl] w]
        puts $h "source [list [file join $root tools pv.tcl]]\npv::run_jobs [list $jl]\nclose \[open [list [file join $sd $r.done]] w\]"
        close $h
    }
    set env(PV_SLOTDIR) [file join $sd q]; set env(PV_SLOTS) 2
    if {$costs ne ""} { set env(PV_COSTS) $costs }
    set apid [exec tclsh [file join $sd a.tcl] &]
    after 300
    catch {exec tclsh [file join $sd b.tcl]}
    # (a first runner that died without finishing ends the wait after dead_polls polls: the case
    # then fails on its missing jobs)
    set dead 0
    while {![file exists [file join $sd a.done]]} {
        if {![alive $apid]} {
            if {[incr dead] >= $::dead_polls && ![file exists [file join $sd a.done]]} { puts "slots case $name: the first runner died without finishing"; break }
        } else { set dead 0 }
        after 100
    }
    unset -nocomplain env(PV_SLOTDIR) env(PV_SLOTS) env(PV_COSTS)
    set ev {}
    foreach r {a b} { foreach i {1 2 3} {
        set d [file join $sd run_$r$i]
        if {[catch {set h [open [file join $d t0.txt]]; set t0 [lindex [read $h] 0]; close $h
                    set h [open [file join $d t1.txt]]; set t1 [lindex [read $h] 0]; close $h}]} { continue }
        lappend ev [list $t0 1 $r$i] [list $t1 -1 $r$i]
    } }
    set peak 0; set n 0
    foreach e [lsort -real -index 0 $ev] { incr n [lindex $e 1]; set peak [expr {max($peak, $n)}] }
    set start [dict create]
    foreach e $ev { if {[lindex $e 1] == 1} { dict set start [lindex $e 2] [lindex $e 0] } }
    return [list $peak $start [llength $ev] [glob -nocomplain -directory [file join $sd q] *]]
}
# equal costs: never more than two jobs at once, and the first runner's third job (queued first)
# starts before the second runner's jobs
lassign [slots_case slots_case ""] peak start nev left
check "harness.machine_wide_slots (peak [set peak] of 2, equal costs: first runner's third job first)" [expr {$nev == 12 && $peak == 2
    && [dict get $start a3] < [dict get $start b1] && [dict get $start a3] < [dict get $start b2] && ![llength $left]}] $start
# the second runner's jobs costlier (tests/cases/costs_slots.txt): queued later, they take the
# two slots that free first, before the first runner's third job
lassign [slots_case slots_case_cost [file join $cases costs_slots.txt]] peak start nev left
check "harness.machine_wide_slots_costliest_first (peak [set peak] of 2, second runner costlier: its jobs before the first runner's third)" [expr {$nev == 12 && $peak == 2
    && [dict get $start b1] < [dict get $start a3] && [dict get $start b2] < [dict get $start a3] && ![llength $left]}] $start
# a costs file that does not parse is refused, not read as 'no costs'
set h [open [file join $build costs_bad.tcl] w]
puts $h "source [list [file join $root tools pv.tcl]]\nset env(PV_COSTS) [list [file join $cases costs_bad.txt]]\npv::job_cost /x"
close $h
set rc [catch {exec tclsh [file join $build costs_bad.tcl] 2>@1} out]
check harness.costs_file_garbled_refused [expr {$rc && [string match "*want '<glob> <seconds>'*" $out]}] $out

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

# ---- the driver's rail window (@drv_hv, @drv_mid, @drv_dmid): its vertices, the vertices the
# shorter forms run (@drv_win_short), the netlist's and the README's statements of it, the
# benches generated at its vertices
proc vset {l} { lsort [lmap v $l {list [format %.3f [lindex $v 0]] [format %.3f [lindex $v 1]]}] }
check driver.window.box_uncut [expr {[vset [pv::window_vertices {8 9} {4 5} {0 10}]] eq [vset {{8 4} {8 5} {9 4} {9 5}}]}] \
    [pv::window_vertices {8 9} {4 5} {0 10}]
check driver.window.cut_at_top [expr {[vset [pv::window_vertices {8.6 9.4} {4.0 5.0} {3.5 5.0}]] eq [vset {{8.6 4.0} {8.6 5.0} {9.0 4.0} {9.4 4.4} {9.4 5.0}}]}] \
    [pv::window_vertices {8.6 9.4} {4.0 5.0} {3.5 5.0}]
check driver.window.cut_at_both_ends [expr {[vset [pv::window_vertices {8 9} {4 5} {3.5 4.5}]] eq [vset {{8 4} {8 4.5} {8.5 5} {9 5} {9 4.5} {8.5 4}}]}] \
    [pv::window_vertices {8 9} {4 5} {3.5 4.5}]
check driver.window.empty_is_an_error [raises {pv::window_vertices {8 9} {4 5} {6 7}}]
foreach {name r} {reversed 9.4:8.6 garbled 8.6-9.4 nan nan:9.4 empty {} one 9.4} {
    check driver.window.range_$name\_refused [raises [list pv::range $r test]]
}
set wc $pv::conditions
check driver.window.spec_vertices [expr {[llength [pv::drv_window]] >= 3}] [pv::drv_window]
foreach {name k v} {missing_hv drv_hv "" garbled_mid drv_mid 4.0..5.0 short_not_vertex drv_win_short 9.0:4.5 short_garbled drv_win_short 9.4/4.4} {
    set c $wc
    if {$v eq ""} { dict unset c $k } else { dict set c $k $v }
    check driver.window.$name\_refused [raises [list pv::drv_win_short $c]]
}
# the run's tokens: every vertex in the full form, the short set's otherwise; a bench token no
# definition sets is refused by the deck builder, named
set wd1 [pv::win_defs 1]; set wd0 [pv::win_defs 0]
set k 0; set tok_ok [expr {[llength $wd1] == 2*[llength [pv::drv_window]]}]
foreach v [pv::drv_window] {
    incr k
    if {[dict get $wd1 WIN$k] ne ""} { set tok_ok 0 }
    if {[dict get $wd0 WIN$k] ne [expr {$v in [pv::drv_win_short] ? "" : "*"}]} { set tok_ok 0 }
}
check driver.window.tokens_per_form $tok_ok "all: $wd1; short: $wd0"
set td [file join $root build tests wintok]
file delete -force $td
check driver.window.unset_token_refused [expr {[catch {pv::run_folder [file join $root driver bench drv_pattern.sp] $td {}} e] && [string match "*{WIN1}*not set*" $e]}] $e
# the netlist's header and the README state the window as the spec does: "HV a..b V, MID c..d V,
# HV-MID e..f V" (each number against the spec's range; a changed number, a missing line fails)
proc window_stated {text} {
    set c $::pv::conditions
    if {![regexp {HV (\S+)\.\.(\S+) V, MID (\S+)\.\.(\S+) V, HV-MID (\S+)\.\.(\S+) V} $text -> a b cc d e f]} { return [list 0 "no window statement"] }
    set want [concat [pv::range [dict get $c drv_hv] @drv_hv] [pv::range [dict get $c drv_mid] @drv_mid] [pv::range [dict get $c drv_dmid] @drv_dmid]]
    foreach x [list $a $b $cc $d $e $f] y $want { if {![pv::finite $x] || abs($x - $y) > 1e-9} { return [list 0 "states $a..$b, $cc..$d, $e..$f; spec $want"] } }
    return [list 1 ""]
}
foreach {name f} {netlist driver/driver.spice readme driver/README.md} {
    set h [open [file join $root $f]]; set t [read $h]; close $h
    lassign [window_stated $t] ok why
    check driver.window.$name\_states_spec $ok "$f: $why"
    set bad 1
    foreach {from to} {{HV 8.6..} {HV 8.7..} {MID 4.0..5.0} {MID 4.0..5.1} {HV-MID 3.5..5.0} {HV-MID 3.5..5.4}} {
        if {[lindex [window_stated [string map [list $from $to] $t]] 0]} { set bad 0 }
    }
    if {[lindex [window_stated [regsub -all {HV-MID} $t {HV minus MID}]] 0]} { set bad 0 }
    check driver.window.$name\_changed_number_or_missing_fails $bad
}
# the driver's benches are generated at the window's vertices and committed as generated
set gd [file join $root build tests gen_benches]
file delete -force $gd
lassign [list [catch {exec tclsh [file join $root driver gen_benches.tcl] $gd} e]] grc
foreach b {drv_pattern drv_lsflip} {
    set same 0
    if {!$grc && ![catch {open [file join $gd $b.sp]} h]} {
        set g [read $h]; close $h
        set h [open [file join $root driver bench $b.sp]]; set c [read $h]; close $h
        set same [expr {$g eq $c}]
        check driver.window.$b\_stale_copy_differs [expr {[string map {"9.4)" "9.3)"} $c] ne $g}]
    }
    check driver.window.$b\_as_generated $same "(tclsh driver/gen_benches.tcl writes it from spec/spec.txt: regenerate after changing the window)$e"
    # its rails: the window's vertices, in order (HV and MID sources of vertex k, {WINk} lines)
    set h [open [file join $root driver bench $b.sp]]; set t [read $h]; close $h
    set got {}
    foreach {- k hv} [regexp -all -inline -line {^\{WIN(\d+)\}VHVW\d+ \S+ 0 pwl\(.* (\S+)\)$} $t] {
        if {![regexp -line "^\\{WIN$k\\}VMIDW$k \\S+ 0 pwl\\(.* (\\S+)\\)\$" $t -> mid]} { set mid nan }
        lappend got [list $hv $mid]
    }
    check driver.window.$b\_rails_are_the_vertices [expr {[vset $got] eq [vset [pv::drv_window]]}] "bench $got, window [pv::drv_window]"
}

# ---- limits read from the Liberty ('liberty:<net>' in the table): the least max_transition over
# the Liberty files and over the pins of the net, each pin's own attribute (not a timing arc's),
# else its library's default. Fixtures: two of the kit's cells on net clk (gl_clk.spice) and
# Liberty files with made-up limits (lib_*.lib).
set lm [pv::liberty_max_transition clk]
check "liberty.clk_limit_is_the_kits ([format %.4g $lm] s over @lib_corners)" [expr {abs($lm - 1.5e-9) < 1e-15}] $lm
check liberty.tr_clk_row_limit_is_read [expr {[dict get [row tr_clk] max] == $lm && [dict get [row tr_clk] min] eq ""}] [row tr_clk]
set glc [file join $cases gl_clk.spice]
proc libs {args} { lmap x $args {file join $::cases $x.lib} }
foreach order {{lib_a lib_b} {lib_b lib_a}} {
    set v [pv::liberty_max_transition clk [libs {*}$order] $glc]
    check "liberty.least_over_files ([join $order ,]: 1.2 ns, not the greatest 1.5)" [expr {abs($v - 1.2e-9) < 1e-15}] $v
}
set v [pv::liberty_max_transition clk [libs lib_c] $glc]
check "liberty.one_pin_below_the_rest (and2 A 1.49 ns, CLK 1.5)" [expr {abs($v - 1.49e-9) < 1e-15}] $v
set v [pv::liberty_max_transition clk [libs lib_a] $glc]
check "liberty.pin_attribute_not_its_timing_arcs (CLK 1.2 ns, a timing arc's 0.1)" [expr {abs($v - 1.2e-9) < 1e-15}] $v
foreach {f what} {lib_nodef "no attribute and no default" lib_badval "a value that is not a number" lib_nocell "a cell missing" nonexistent "no file"} {
    check "liberty.refuses ($what)" [raises {pv::liberty_max_transition clk [libs $f] $glc}]
}
check "liberty.refuses (a net without pins)" [raises {pv::liberty_max_transition nonet [libs lib_a] $glc}]
check "liberty.spec_limit_refuses (a net without pins)" [raises {pv::limit liberty:nonet}]

# ---- tr_clk's measurement lines (digital/bench/ctrl_supply.sp, between '* ---- tr_clk' and
# '* ---- tr_clk end') on planted clocks: 10 periods of 40 ns from 0.31 us, 1.8 V, every rising
# edge 0.3 ns and every falling edge 0.18 ns (20-80 %) but one: one rising edge, or one falling
# edge, 0.01 ns past the row's limit (the rest well inside) must fail the row with that edge's
# value; one of each 0.01 ns inside must pass with the slower one's value (the slowest, not the
# fastest); a clock of 7 periods (an edge lost) leaves the row not measured; an edge split by the
# measurement's start (0.3 us) is measured whole.
set h [open [file join $root digital bench ctrl_supply.sp]]; set t [read $h]; close $h
set i0 [string first "* ---- tr_clk:" $t]; set i1 [string first "* ---- tr_clk end" $t]
set trlines [expr {$i0 >= 0 && $i1 > $i0 ? [string range $t $i0 [expr {$i1 - 1}]] : ""}]
check bench.tr_clk_lines_found [expr {$trlines ne "" && [string match "*echo tr_clk*" $trlines]}]
set trlim [dict get [row tr_clk] max]
# a clock whose k-th rising and fall-th falling edge take the given 20-80 % times (s); 'straddle'
# starts it high with a falling edge whose 80 % point lies before 0.3 us and its 50 % point after
proc plant_clock {n rk rv fk fv {straddle 0}} {
    set pts [expr {$straddle ? {0 1.8 0.29985u 1.8 0.30035u 0 0.31u 0} : {0 0 0.31u 0}}]
    set t 0.31e-6
    for {set k 1} {$k <= $n} {incr k} {
        set r [expr {($k == $rk ? $rv : 0.3e-9)/0.6}]
        set f [expr {($k == $fk ? $fv : 0.18e-9)/0.6}]
        lappend pts [format %.6e [expr {$t + $r}]] 1.8 [format %.6e [expr {$t + 20e-9}]] 1.8 \
            [format %.6e [expr {$t + 20e-9 + $f}]] 0 [format %.6e [expr {$t + 40e-9}]] 0
        set t [expr {$t + 40e-9}]
    }
    return "pwl([join $pts { }])"
}
set trcases [list rise_past [list 10 4 [expr {$trlim + 1e-11}] 0 0] FAIL [expr {$trlim + 1e-11}] \
                  fall_past [list 10 0 0 6 [expr {$trlim + 1e-11}]] FAIL [expr {$trlim + 1e-11}] \
                  inside    [list 10 4 [expr {$trlim - 1e-11}] 6 [expr {$trlim - 2e-11}]] PASS [expr {$trlim - 1e-11}] \
                  lost      [list 7 0 0 0 0] "NOT MEASURED" "" \
                  straddle  [list 10 0 0 0 0 1] PASS 0.3e-9]
set jobs {}
foreach {c cs want val} $trcases {
    set f [file join $build trclk_$c.sp]
    set h [open $f w]
    puts $h "* tr_clk's measurement lines on a planted clock ($c)\nVCK cko 0 [plant_clock {*}$cs]\nRCK cko 0 1meg\n.control\ntran 0.1n 0.8u\n$trlines\n.endc\n.end"
    close $h
    pv::build_deck $f [file join $build trclk_$c] tt 27
    lappend jobs [list $c [file join $build trclk_$c]]
}
pv::run_jobs $jobs
foreach {c cs want val} $trcases {
    set r [pv::read_results [file join $build trclk_$c result.txt]]
    set v [expr {[dict exists $r tr_clk] ? [dict get $r tr_clk] : ""}]
    set got [pv::judge [row tr_clk] $v]
    check "gate.tr_clk $c: $want ([expr {$v eq "" ? "none" : [format %.4g $v]}] s against [format %.4g $trlim])" \
        [expr {$got eq $want && ($val eq "" || abs($v - $val) < 2e-12)}] "judged $got, value $v, want $val"
}

# ---- the kit's cells as built (tools/cells.tcl): extracted by Magic from copies of the kit's
# layouts, each held against the kit's netlist in netgen. On one flop (dfrtp_1): its extraction
# matches; one device's W, or its L, 1.5 % off (netgen's tolerance in the kit's set-up is 1 %)
# fails, 0.5 % off passes; two pins' labels swapped (CLK and D) fails; a netlist cut in half, a
# missing netlist and a report without a final result fail; a cell the kit lacks, and a netlist
# without cells, are refused. The wiring estimate: each net's capacitance is @pin_wire times
# the fan-in pins it feeds (counted here on its own), the clock net gets none.
source [file join $root tools cells.tcl]
set cdir [file join $build cells]
set ff sky130_fd_sc_hd__dfrtp_1
if {[catch {cells::extract $cdir [list $ff]} e]} {
    check cells.extract_one_flop 0 $e
} else {
    set h [open [file join $cdir lvs $ff.spice]]; set lv [read $h]; close $h
    proc lvs_variant {name text} {
        set d [file join $::cdir v_$name]
        file mkdir [file join $d lvs]
        if {$text ne ""} { set h [open [file join $d lvs $::ff.spice] w]; puts -nonewline $h $text; close $h }
        return [dict get [cells::lvs $d [list $::ff]] $::ff]
    }
    # the first device line with w=1 (the output's PMOS): its W, or its L, scaled
    set dl [lindex [regexp -all -inline -line {^X\S+ .* w=1 l=0\.15\s*$} $lv] 0]
    proc scaled {lv dl key k} {
        regexp "$key=(\\S+)" $dl -> v0
        set new [regsub "$key=\\S+" $dl "$key=[format %.6g [expr {$v0*$k}]]"]
        return [string map [list $dl $new] $lv]
    }
    check "cells.lvs_extracted_flop_matches" [expr {[lvs_variant ok $lv] eq ""}] [lvs_variant ok $lv]
    check "cells.lvs_device_line_found" [expr {$dl ne ""}]
    foreach key {w l} {
        set v [lvs_variant ${key}_past [scaled $lv $dl $key 1.015]]
        check "cells.lvs_${key}_1.5%_off_fails" [string match "*propert*" $v] $v
        set v [lvs_variant ${key}_inside [scaled $lv $dl $key 1.005]]
        check "cells.lvs_${key}_0.5%_off_passes" [expr {$v eq ""}] $v
    }
    set sw [regsub -all {\mCLK\M} $lv @@]; set sw [regsub -all {\mD\M} $sw CLK]; set sw [string map {@@ D} $sw]
    set v [lvs_variant swapped $sw]
    check "cells.lvs_two_pins_swapped_fails (CLK and D)" [expr {$v ne ""}] $v
    set lines [split $lv \n]
    set v [lvs_variant cut [join [lrange $lines 0 [expr {[llength $lines]/2}]] \n]]
    check "cells.lvs_netlist_cut_in_half_fails" [expr {$v ne ""}] $v
    set v [lvs_variant missing ""]
    check "cells.lvs_missing_netlist_fails" [expr {$v ne ""}] $v
    set h [open [file join $build lvs_empty.out] w]; puts $h "Netlists match uniquely."; close $h
    check "cells.lvs_report_without_final_result_fails" [expr {[cells::lvs_verdict [file join $build lvs_empty.out]] ne ""}]
    check "cells.lvs_missing_report_fails" [expr {[cells::lvs_verdict [file join $build nonexistent.out]] ne ""}]
    # the simulation netlist: the kit's pin order, parasitic capacitances kept
    set h [open [file join $cdir cells_ext.spice]]; set sx [read $h]; close $h
    check "cells.sim_netlist_has_kit_pins_and_capacitance" [expr {[regexp -line "^\\.subckt $ff (.*)$" $sx -> sp]
        && $sp eq [dict get [cells::kitpins] $ff] && [regexp -line {^C\S+ \S+ \S+ [0-9.e-]+f} $sx]}]
}
check "cells.extract_refuses_a_cell_the_kit_lacks" [raises {cells::extract [file join $build cells_bad] {sky130_fd_sc_hd__nokit_1}}]
set h [open [file join $build nocells.spice] w]; puts $h "* no cells\n.subckt x a b\n.ends"; close $h
check "cells.build_refuses_a_netlist_without_cells" [raises {cells::build [file join $build cells_none] [list [file join $build nocells.spice]]}]
# wiring: fixture gl_clk.spice (two kit cells on net clk); each net's count of fan-in pins
set pw [dict get $cond pin_wire]
set wf [cells::wire [file join $cases gl_clk.spice] [file join $build gl_clk_wired.spice] $pw]
set h [open $wf]; set wt [read $h]; close $h
set fan [dict create]
set h [open [file join $cases gl_clk.spice]]; set gt [read $h]; close $h
foreach l [split $gt \n] {
    if {![regexp {^X\S*\s+(.*\S)\s+(sky130_fd_sc_hd__\S+)\s*$} $l -> nets cell]} continue
    foreach p [dict get [cells::kitpins] $cell] n $nets { if {$p ni {VPWR VGND VPB VNB X Y Q Q_N GCLK}} { dict incr fan $n } }
}
set wok 1; set nw 0
dict for {n k} $fan {
    set has [regexp -line "^CW_\\S+ $n VGND (\\S+)$" $wt -> c]
    if {$n in {clk VPWR VGND}} { if {$has} { set wok 0 }; continue }
    incr nw
    if {!$has || abs([si $c] - $k*$pw) > 1e-6*$k*$pw} { set wok 0 }
}
check "cells.wire_each_net_pin_wire_a_fan_in_pin ($nw nets, clk none)" [expr {$wok && $nw > 0}] $wt
check "cells.wire_refuses_a_netlist_without_subckt" [raises {cells::wire [file join $build nocells_x.spice] [file join $build x.spice] $pw}]

# ---- the logic's current on the cells as built must lie above the same bench on the kit's
# schematic cells without wiring (its lower bound): strictly above, a value missing is a failure.
# Planted: 0.1 % above passes, 0.1 % below and equal fail, the two in either order.
proc above_bound {v bound} {
    foreach x [list $v $bound] { if {![string is double -strict $x] || [string match -nocase *nan* $x]} { return 0 } }
    expr {$v > $bound}
}
check "gate.above_bound 0.1 % above passes" [above_bound 20.02e-6 20e-6]
check "gate.above_bound 0.1 % below fails" [expr {![above_bound 19.98e-6 20e-6]}]
check "gate.above_bound equal fails" [expr {![above_bound 20e-6 20e-6]}]
check "gate.above_bound the two swapped fail (bound 23.6 uA over value 9.3 uA)" [expr {![above_bound 9.3e-6 23.6e-6] && [above_bound 23.6e-6 9.3e-6]}]
check "gate.above_bound a missing value fails" [expr {![above_bound "" 20e-6] && ![above_bound 20e-6 ""] && ![above_bound nan 1]}]

# ---- the supply current's margin below its limit (@i_margin) at every column of a run: the
# columns whose i_supply is missing or above (1 - margin) * limit. Planted on three columns: one
# column 0.01 uA past while the others pass fails (each column in turn), all 0.01 uA inside
# passes, a column missing fails.
proc margin_misses {res cols frac} {
    set lim [dict get [row i_supply] max]
    set out {}
    foreach c $cols {
        set v [expr {[dict exists $res $c hvgen_reg i_supply] ? [dict get $res $c hvgen_reg i_supply] : ""}]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || $v > (1 - $frac)*$lim} { lappend out $c }
    }
    return $out
}
set imar [dict get $cond i_margin]
set ilim [expr {(1 - $imar)*[dict get [row i_supply] max]}]
set mcols {tt_27 ss_-40 ff_125}
foreach past $mcols {
    set res [dict create]
    foreach c $mcols { dict set res $c hvgen_reg i_supply [expr {$c eq $past ? $ilim + 1e-8 : $ilim - 1e-8}] }
    check "gate.i_supply_margin one column past ($past) fails" [expr {[margin_misses $res $mcols $imar] eq [list $past]}]
}
set res [dict create]
foreach c $mcols { dict set res $c hvgen_reg i_supply [expr {$ilim - 1e-8}] }
check "gate.i_supply_margin all inside passes" [expr {[margin_misses $res $mcols $imar] eq ""}]
dict unset res ss_-40
check "gate.i_supply_margin a column missing fails" [expr {[margin_misses $res $mcols $imar] eq "ss_-40"}]

# ---- the kit's folders are never written: a snapshot of $PDK_ROOT at the start of this run is
# compared with one at its end (below). The snapshot itself, planted: a folder of three files;
# a file added, one whose time changes, one removed, each is seen; the same folder is not.
set kt [file join $build kittree]
file delete -force $kt; file mkdir [file join $kt a]
foreach n {a/x b c} { set h [open [file join $kt $n] w]; puts $h $n; close $h }
set s0 [pv::tree_snapshot $kt]
check "kit.snapshot_same_folder_no_change" [expr {![llength [pv::tree_diff $s0 [pv::tree_snapshot $kt]]]}]
set h [open [file join $kt a y] w]; close $h
check "kit.snapshot_sees_a_file_added" [expr {[llength [pv::tree_diff $s0 [pv::tree_snapshot $kt]]] > 0}]
file delete [file join $kt a y]
set s0 [pv::tree_snapshot $kt]
file mtime [file join $kt b] [expr {[file mtime [file join $kt b]] - 100}]
check "kit.snapshot_sees_a_time_changed" [expr {[llength [pv::tree_diff $s0 [pv::tree_snapshot $kt]]] > 0}]
set s1 [pv::tree_snapshot $kt]
file delete [file join $kt c]
check "kit.snapshot_sees_a_file_removed" [expr {[llength [pv::tree_diff $s1 [pv::tree_snapshot $kt]]] > 0}]
check "kit.snapshot_refuses_a_missing_folder" [raises {pv::tree_snapshot [file join $build nonexistent]}]

# ---- planted design faults as patches (tools/run.tcl -patch): each says in its first line that it
# is a deliberate test bug; a patch that does not apply stops the run before any simulation
foreach p [glob -nocomplain [file join $root * faults *.patch]] {
    set h [open $p]; gets $h l1; close $h
    check "fault.patch_says_deliberate [file tail $p]" [string match "*deliberate test bug*" $l1] $l1
}
# (and the gate cases just inside a limit, tests/cases/*.patch, say that they are test cases)
foreach p [glob -nocomplain [file join $root tests cases *.patch]] {
    set h [open $p]; gets $h l1; close $h
    check "fault.patch_says_test_case [file tail $p]" [string match "*deliberate test case*" $l1] $l1
}
# no fault switch in the product (tests/fault_switches.tcl): the repository scans clean; a copy
# with a switch planted by its own patch (tests/faults/switch_planted.patch) is caught on that
# line; a tree without the product's files is a failure, not a pass
set rc [catch {exec tclsh [file join $root tests fault_switches.tcl] $root} msg]
check "fault.no_switch_in_the_product ([lindex [split $msg \n] end])" [expr {!$rc && [regexp {^(\d+) product files scanned, 0 switch} [lindex [split $msg \n] end] -> nf] && $nf > 30}] $msg
set sw [file join $build switch_copy]
if {[catch {pv::patched_copy $sw [list [file join $root tests faults switch_planted.patch]]} e]} {
    check fault.switch_scan_catches_a_planted_switch 0 $e
} else {
    set rc [catch {exec tclsh [file join $root tests fault_switches.tcl] $sw} msg]
    check fault.switch_scan_catches_a_planted_switch [expr {$rc && [regexp -line {^SWITCH pump/layout/pv_cts\.tcl:\d+: .*PV_FAULT} $msg]
        && [regexp -all -line {^SWITCH } $msg] == 1}] $msg
}
file delete -force $sw
file mkdir [file join $sw empty]
set rc [catch {exec tclsh [file join $root tests fault_switches.tcl] [file join $sw empty]} msg]
check fault.switch_scan_of_no_product_fails [expr {$rc && [string match "*no product file found*" $msg]}] $msg
set p [file join $root tests faults ckbuf_removed.patch]
set h [open $p]; set pt [read $h]; close $h
set h [open [file join $build garbled.patch] w]; puts -nonewline $h [string map {"-XCB ckd" "-XCB ckx"} $pt]; close $h
set rc [catch {exec tclsh [file join $root tools run.tcl] -corners tt_27 -bench ctrl_supply -tag patch_bad -build [file join $build patch_bad] \
    -patch [file join $build garbled.patch] 2>@1} msg]
check harness.patch_that_does_not_apply_stops_the_run [expr {$rc && [string match "*does not apply*" $msg]
    && ![llength [glob -nocomplain [file join $build patch_bad runs patch_bad ctrl_supply * deck.sp]]]}] $msg
# a patch of the RTL is refused by tools/run.tcl: its benches' d_cosim models are built from the
# repository's RTL, not the copy's (the digital suite runs the RTL faults on copies it builds)
set rc [catch {exec tclsh [file join $root tools run.tcl] -corners tt_27 -bench ctrl_supply -tag patch_rtl -build [file join $build patch_rtl] \
    -patch [file join $root tests faults digital_serial_reg_shift_through.patch] 2>@1} msg]
check harness.rtl_patch_refused_by_run [expr {$rc && [string match "*changes the RTL*" $msg]
    && ![llength [glob -nocomplain [file join $build patch_rtl runs patch_rtl ctrl_supply * deck.sp]]]}] $msg

# ---- the unmet list: its reader, its truth check, planted
set e [pv::read_unmet [file join $cases unmet_ok.txt]]
check unmet.reader [expr {[llength $e] == 9 && [dict get [lindex $e 8] where] eq {survivor nosuch_patch} && [dict get [lindex $e 1] cause] eq "an attempt at it | with a bar in its cause"
    && [dict get [lindex $e 6] where] eq {row t_sw * short_rc}}] $e
set tr [pv::unmet_triples $e]
check unmet.triples [expr {$tr eq {{hv_reg tt_27 short} {t_sw * short_rc}} && [pv::listed $tr t_sw ss_-40 short_rc]
    && ![pv::listed $tr t_sw ss_-40 short] && [pv::listed $tr hv_reg tt_27 short] && ![pv::listed $tr hv_reg ss_-40 short]
    && [pv::listed $tr t_sw ss_-40 *] && [pv::listed $tr hv_reg tt_27 *] && ![pv::listed $tr hv_reg ss_-40 *]}] $tr
foreach c {bad_kind bad_where bad_figure dup nocause bad_survivor} {
    check unmet.reader_rejects_$c [raises {pv::read_unmet [file join $cases unmet_$c.txt]}]
}
set tracked [pv::tracked_files]
set e [pv::read_unmet [file join $cases unmet_stale.txt]]
set stale [lmap x $e {expr {[pv::built_evidence [dict get $x where] $tracked] ne "" ? [dict get $x id] : [continue]}}]
check unmet.truth_check_catches_built_things [expr {$stale eq {s1 s2 s3 s4 s5}}] "(reported: $stale; want s1 s2 s3 s4 s5)"
# the project's list: readable, every figure names a row of the table and is not the stress
# row, every attempt belongs to a listed figure
if {[catch {pv::read_unmet $pv::unmetfile} unmet]} {
    check unmet.list_readable 0 $unmet
    set unmet {}
} else {
    check unmet.list_readable 1
}
set figs [lmap x $unmet {expr {[dict get $x kind] eq "figure" ? [dict get $x where] : [continue]}}]
set badf {}
foreach x $unmet {
    set w [dict get $x where]
    # a figure names a row of the table, or a row's cross-check (xc.<row>)
    set fr [regsub {^xc\.} [lindex $w 0] ""]
    if {[dict get $x kind] eq "figure" && [lindex $w 0] eq "ci"} continue
    # (the gate-level loop's comparison names its own figures: xc.t_a, xc.t_win in run gl_tt)
    if {[dict get $x kind] eq "figure" && [lindex $w 2] eq "gl_tt" && $fr in {t_a t_win gl_ref}} continue
    # (the counting check names its own verdicts: count <column> <run>)
    if {[dict get $x kind] eq "figure" && [lindex $w 0] eq "count"} continue
    if {[dict get $x kind] eq "figure" && ([row $fr] eq ""
        || ([lindex $w 0] eq "stress" && [lindex $w 2] in $ci_tags))} { lappend badf [dict get $x id] }
    if {[dict get $x kind] eq "attempt" && $w ni $figs} { lappend badf [dict get $x id] }
    if {[dict get $x kind] eq "not built" && [lindex $w 0] in {row xcheck} && [row [lindex $w 1]] eq ""} { lappend badf [dict get $x id] }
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
# every survivor of a random fault draw (a score: its patch is not run here) is kept as a patch
# that says it is a deliberate test bug and still applies to the repository, and every kept patch
# has its entry
set sbad {}
set snames {}
foreach x $unmet {
    if {[dict get $x kind] ne "survivor"} continue
    set nm [lindex [dict get $x where] 1]
    lappend snames $nm
    set p [file join $root tests survivors $nm.patch]
    if {![file exists $p]} { lappend sbad "[dict get $x id]: no tests/survivors/$nm.patch"; continue }
    set h [open $p]; gets $h l1; close $h
    if {![string match "*deliberate test bug*" $l1]} { lappend sbad "$nm.patch: its first line does not say it is a deliberate test bug" }
    if {[catch {exec patch --dry-run --fuzz=0 -p1 -d $root -i $p} m]} { lappend sbad "$nm.patch does not apply: $m" }
}
foreach p [glob -nocomplain [file join $root tests survivors *.patch]] {
    if {[file rootname [file tail $p]] ni $snames} { lappend sbad "[file tail $p] has no survivor entry" }
}
check "unmet.survivors_kept_as_patches_that_apply ([llength $snames] entries)" [expr {[llength $snames] && ![llength $sbad]}] [join $sbad "\n"]

# ---- cross-checks: the table (spec/xcheck.txt), its gates at their limits, every reported row
source [file join $root tools xcheck.tcl]
set xt [xc::read_table [file join $cases xcheck_ok.txt]]
check xcheck.reader [expr {[dict size [dict get $xt rows]] == 3 && [dict get $xt rows vc tol_abs] == 1e-3
    && [dict get $xt rows vc tol_rel] == 0.1 && [dict get $xt rows vc bench] eq "benchy" && [dict get $xt rows vc name] eq "vc_2"
    && [dict get $xt rows vb sign] eq "+-" && [dict get $xt hand va lo] == 0.7}] $xt
foreach c {dup bad_tol bad_sign nohow bad_second bad_hand zero_tol} {
    check xcheck.reader_rejects_$c [raises {xc::read_table [file join $cases xcheck_$c.txt]}]
}
if {[catch {xc::read_table} xtab]} { check xcheck.table_readable 0 $xtab; set xtab [dict create rows {} hand {}] }
set xrows [dict get $xtab rows]
# every comparison at its limit: a second value just past the tolerance fails, at and just inside
# it passes, on both sides (at a positive, a negative and a large primary value); a primary of
# the wrong sign fails a signed row; a missing value on either side fails
set bad {}
set ngate 0
dict for {id e} $xrows {
    set sg [dict get $e sign]
    foreach p [expr {$sg in {+ 0+} ? {1.0 1e3} : $sg eq "-" ? {-1.0 -1e3} : {1.0 -1.0 1e3}}] {
        set tol [expr {max([dict get $e tol_abs], [dict get $e tol_rel]*abs($p))}]
        foreach side {1 -1} {
            incr ngate
            if {[lindex [xc::compare $p [expr {$p + $side*$tol*1.001}] $e] 0] ne "FAIL"} { lappend bad "$id $p past $side" }
            if {[lindex [xc::compare $p [expr {$p + $side*$tol*0.999}] $e] 0] ne "PASS"} { lappend bad "$id $p inside $side" }
        }
    }
    if {$sg ne "+-" && [lindex [xc::compare [expr {$sg eq "-" ? 1.0 : -1.0}] [expr {$sg eq "-" ? 1.0 : -1.0}] $e] 0] ne "FAIL"} { lappend bad "$id sign" }
    if {$sg eq "+" && [lindex [xc::compare 0.0 0.0 $e] 0] ne "FAIL"} { lappend bad "$id zero is not > 0" }
    if {$sg eq "0+" && [lindex [xc::compare 0.0 0.0 $e] 0] ne "PASS"} { lappend bad "$id zero is >= 0" }
    if {[lindex [xc::compare "" 1.0 $e] 0] ne "FAIL" || [lindex [xc::compare 1.0 "" $e] 0] ne "FAIL"} { lappend bad "$id missing" }
}
check "gate.xcheck_tolerances_at_limits ($ngate sides of [dict size $xrows] rows: past fails, inside passes; wrong sign and missing fail)" \
    [expr {$ngate > 20 && ![llength $bad]}] $bad
# every row of the table that the datasheet reports has a second measurement, or the unmet list
# says it has none ('not built | xcheck <row>'); every line names a row of the table, and a
# second measurement that a procedure computes (the rows computed by the harness excepted)
set nox [lmap x $unmet {expr {[dict get $x kind] eq "not built" && [lindex [dict get $x where] 0] eq "xcheck" ? [lindex [dict get $x where] 1] : [continue]}}]
set miss {}
foreach r $spec { set id [dict get $r id]; if {![dict exists $xrows $id] && $id ni $nox} { lappend miss $id } }
check "xcheck.every_row_has_a_second_measurement_or_is_listed ([dict size $xrows] rows with one, [llength $nox] listed)" [expr {![llength $miss]}] $miss
set orphan {}
dict for {id e} $xrows {
    set r [row $id]
    if {$r eq ""} { lappend orphan "$id: no such row"; continue }
    if {![string match {[*@]*} [dict get $r bench]] && [info procs ::xc::bench_[dict get $e bench]] eq ""} { lappend orphan "$id: no xc::bench_[dict get $e bench]" }
}
dict for {id h} [dict get $xtab hand] { if {[row $id] eq ""} { lappend orphan "@hand $id: no such row" } }
check xcheck.lines_name_rows_and_procedures [expr {![llength $orphan]}] $orphan

# a row whose quantity takes either sign (sign +-) has a lower bound: a max-only row would pass
# any negative value (the stress rows' sign is their worst pair's voltage, their count is >= 0)
set onesided {}
dict for {id e} $xrows {
    set r [row $id]
    if {$r ne "" && [dict get $e sign] eq "+-" && $id ni {stress stress_1v8} && [dict get $r min] eq ""} { lappend onesided $id }
}
check xcheck.signed_rows_bounded_below [expr {![llength $onesided]}] $onesided

# the harness refuses a bench whose measurement vector has a node's name (it would hide that
# node's waveform from the stress lines and the waveform files); a bench without one is built
check gate.measurement_vector_shadowing_a_node_refused [expr {[raises {pv::build_deck [file join $cases shadow_node.sp] [file join $build shadow] tt 27}]
    && ![raises {pv::build_deck [file join $cases run_good.sp] [file join $build shadow_ok] tt 27}]}]

# bench tokens with an offset ({TSTEP+3u}): the token's number plus the offset; a token whose
# value is not a number refuses one
set t [pv::run_folder [file join $cases tokens.sp] [file join $build tokens] {TSTEP 52u}]
check harness.token_offsets [string match "*pwl(0 0 52u 1 5.5e-05 2 5.15e-05 3 5.201e-05 4)*" $t] $t
check harness.token_offset_on_a_word_refused [raises {pv::run_folder [file join $cases tokens.sp] [file join $build tokens] {TSTEP abc}}]

# ---- the datasheet's worst value of a row (pv::worst): the one nearest its limit, on unequal
# values in both orders: the least for a min-only row, the greatest for a max-only row, the one
# nearer its nearer limit for a two-sided row; none of nothing
set wbad {}
foreach {id a b want} {flip_mrg 0.7 0.9 0.7  i_ls 1e-9 5e-9 5e-9  hv_reg 8.7 9.35 9.35  hv_reg 8.65 9.3 8.65} {
    foreach vals [list [list $a $b] [list $b $a]] { if {[pv::worst [row $id] $vals] != $want} { lappend wbad "$id $vals -> [pv::worst [row $id] $vals]" } }
}
check harness.worst_value_nearest_the_limit_in_both_orders [expr {![llength $wbad] && [pv::worst [row flip_mrg] {}] eq ""}] $wbad
source [file join $here worst.tcl]

# ---- the blocks' sign-off evidence (tools/blocks.tcl, spec/blocks.txt): the committed reports
# are read and judged against the specification's limits now. Planted on copies of the level
# shifter's reports (bk::reportdir): one value just past a limit at one column while the rest
# pass fails the piece, naming that column, on each side of a two-sided check (flip_mrg's min,
# i_ls's max) and just inside passes; a stress violation, a column missing, a value garbled, a
# source changed since the run (md5), a report without its commit, a column whose deck ran at
# other conditions or names none, each fails it; the Monte Carlo fails when either of its two
# reports has one seed past (each term of its verdict), or when a mismatch-only run stands in for
# the process-and-mismatch one.
source [file join $root tools blocks.tcl]
if {[catch {bk::read_table $bk::table $spec} btab]} {
    check blocks.table_readable 0 $btab
    set btab {}
} else {
    check "blocks.table_readable ([llength $btab] blocks)" [expr {[llength $btab] >= 5}]
}
set lsblk [expr {[catch {bk::get $btab lshift} x] ? "" : $x}]
check blocks.table_rejects_a_bench_no_row_names [raises {bk::read_table [file join $cases blocks_bad_bench.txt] $spec}]
check blocks.table_rejects_a_netlist_without_its_cell [raises {bk::read_table [file join $cases blocks_bad_cell.txt] $spec}]
if {$lsblk ne ""} {
    set lsrows [bk::rows $spec $lsblk]
    set fullcols {}
    foreach p [dict get $cond corners] { foreach t [dict get $cond temps] { lappend fullcols ${p}_$t } }
    check "blocks.lshift_rows ([lmap r $lsrows {dict get $r id}])" [expr {[lsort [lmap r $lsrows {dict get $r id}]] eq {flip_mrg i_ls}}]
    # a copy of a committed report with the lines changed by script (a line in, a line or nothing out)
    proc planted_report {name form script} {
        set d [file join $::build bk_$name]
        file delete -force $d; file mkdir $d
        set src [file join $::root driver reports pv_lshift_$form.txt]
        set h [open $src]; set t [read $h]; close $h
        set out {}
        foreach l [split [string trimright $t \n] \n] { set r [apply [list l $script] $l]; if {$r ne "-"} { lappend out $r } }
        set h [open [file join $d pv_lshift_$form.txt] w]; puts $h [join $out \n]; close $h
        return $d
    }
    proc piece_of {dir form cols rows bench {conds {}}} {
        set bk::reportdir $dir
        set r [bk::report_piece $rows $::lsblk $form $cols $bench $conds]
        set bk::reportdir ""
        return $r
    }
    set lsmin [dict get [row flip_mrg] min]; set lsmax [dict get [row i_ls] max]
    set fullconds {}
    foreach c $fullcols { dict set fullconds $c [list {*}[split $c _] 1] }
    lassign [piece_of "" full $fullcols $lsrows drv_lsflip $fullconds] ok why
    check "blocks.lshift_full_report_as_committed_holds ($why)" $ok
    foreach {name script want col} [list \
        fm_past  "expr {\[lrange \$l 0 2\] eq {ss_-40 drv_lsflip flip_margin} ? \"ss_-40 drv_lsflip flip_margin [expr {$lsmin - 1e-4}]\" : \$l}" 0 ss_-40 \
        fm_in    "expr {\[lrange \$l 0 2\] eq {ss_-40 drv_lsflip flip_margin} ? \"ss_-40 drv_lsflip flip_margin [expr {$lsmin + 1e-4}]\" : \$l}" 1 - \
        ils_past "expr {\[lrange \$l 0 2\] eq {tt_125 drv_lsflip i_ls} ? \"tt_125 drv_lsflip i_ls [expr {$lsmax * 1.001}]\" : \$l}" 0 tt_125 \
        ils_in   "expr {\[lrange \$l 0 2\] eq {tt_125 drv_lsflip i_ls} ? \"tt_125 drv_lsflip i_ls [expr {$lsmax * 0.999}]\" : \$l}" 1 - \
        stress   "expr {\[lrange \$l 0 2\] eq {fs_27 drv_lsflip stress_violations} ? {fs_27 drv_lsflip stress_violations 1} : \$l}" 0 fs_27 \
        nocol    "expr {\[lindex \$l 0\] eq {sf_-40} ? {-} : \$l}" 0 sf_-40 \
        garbled  "expr {\[lrange \$l 0 2\] eq {tt_27 drv_lsflip flip_margin} ? {tt_27 drv_lsflip flip_margin nan} : \$l}" 0 - \
        stale    "expr {\[lindex \$l 1\] eq {driver/driver.spice} ? \"@md5 driver/driver.spice [string repeat 0 32]\" : \$l}" 0 - \
        nocommit "expr {\[string match @commit* \$l\] ? {-} : \$l}" 0 - \
        wrongtemp "expr {\$l eq {@deck ss_-40 drv_lsflip ss -40 1} ? {@deck ss_-40 drv_lsflip ss 27 1} : \$l}" 0 ss_-40 \
        nodeck   "expr {\[string match {@deck tt_125 *} \$l\] ? {-} : \$l}" 0 tt_125] {
        lassign [piece_of [planted_report $name full $script] full $fullcols $lsrows drv_lsflip $fullconds] ok why
        check "blocks.planted_full_$name [expr {$want ? "holds" : "fails"}] ($why)" [expr {$ok == $want && ($col eq "-" || [string match "*$col*" $why])}]
    }
    set seeds {}
    for {set i 1} {$i <= [dict get $cond mc_seeds]} {incr i} { lappend seeds s$i }
    foreach form {mc_tt_mm mc_mc_mm} {
        set mc {}; foreach sd $seeds { dict set mc $sd [list [string range $form 3 end] [dict get $cond mc_temp] [string range $sd 1 end]] }
        lassign [piece_of "" $form $seeds $lsrows drv_lsflip $mc] ok why
        check "blocks.lshift_${form}_report_as_committed_holds ($why)" $ok
    }
    # a mismatch-only run filed as the process-and-mismatch report: its decks' corner gives it away
    set d [file join $build bk_mc_swapped]
    file delete -force $d; file mkdir $d
    file copy [file join $root driver reports pv_lshift_mc_tt_mm.txt] [file join $d pv_lshift_mc_mc_mm.txt]
    set cm {}; foreach sd $seeds { dict set cm $sd [list mc_mm [dict get $cond mc_temp] [string range $sd 1 end]] }
    set bk::reportdir $d
    lassign [bk::report_piece $lsrows $lsblk mc_mc_mm $seeds drv_lsflip $cm] ok why
    set bk::reportdir ""
    check "blocks.planted_tt_mm_run_filed_as_mc_mm fails ($why)" [expr {!$ok && [string match "*tt_mm*" $why]}]
    # the Monte Carlo piece: one seed past in either report, the other as committed
    foreach bad {mc_tt_mm mc_mc_mm} {
        set d [planted_report mc_$bad $bad "expr {\[lrange \$l 0 2\] eq {s17 drv_lsflip flip_margin} ? \"s17 drv_lsflip flip_margin [expr {$lsmin - 1e-4}]\" : \$l}"]
        foreach form {mc_tt_mm mc_mc_mm} { if {$form ne $bad} { file copy -force [file join $root driver reports pv_lshift_$form.txt] $d } }
        set bk::reportdir $d
        set v [bk::verdict $spec $lsblk [dict create layout [file join $build nolayout] rc [file join $build nosummary.txt]]]
        set bk::reportdir ""
        check "blocks.planted_mc_one_seed_past_in_$bad fails the Monte Carlo ([lindex [dict get $v mc] 1])" \
            [expr {![lindex [dict get $v mc] 0] && [string match "*s17*" [lindex [dict get $v mc] 1]] && ![dict get $v signed]}]
        # (and no layout folder, no extracted run: those pieces fail too)
        check "blocks.planted_no_layout_no_rc_fail_their_pieces ($bad)" [expr {![lindex [dict get $v layout] 0] && ![lindex [dict get $v rc] 0]}]
    }
}

# ---- pump netlist generator: the committed netlist is what the parameters make
set gen [file join $build pump_core.spice]
exec tclsh [file join $root pump gen_pump.tcl] -o $gen
set a [open $gen]; set b [open [file join $root pump pump_core.spice]]
check pump.netlist_up_to_date [expr {[read $a] eq [read $b]}]
close $a; close $b
check pump.generator_rejects_bad_param [raises {exec tclsh [file join $root pump gen_pump.tcl] -o $gen -set nosuch=1}]

# ---- one thread per deck: every committed deck outside digital/ with a control block (*.sp,
# *.spice) sets num_threads=1 in it, so that it runs on one thread by hand too; the run folders
# pv::build_deck makes set it again in their .spiceinit
pv::run_folder [file join $cases tokens.sp] [file join $build one_thread] {TSTEP 52u}
set h [open [file join $build one_thread .spiceinit]]; set init [read $h]; close $h
set byb [regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $init]
set nt {}
foreach f [lsearch -all -inline -regexp [pv::tracked_files] {\.(sp|spice)$}] {
    if {[string match digital/* $f]} continue
    set h [open [file join $root $f]]; set ctl [pv::control_lines [read $h]]; close $h
    if {![llength $ctl] || [lsearch -regexp $ctl {^\s*set\s+num_threads\s*=\s*1\s*$}] >= 0} continue
    lappend nt $f
}
check harness.one_thread_per_deck [expr {$byb && ![llength $nt]}] "deck builder sets it: $byb; decks without it: $nt"

# ---- hand analysis runs and reads the table
check analysis.runs [expr {![catch {exec tclsh [file join $root analysis hand_analysis.tcl]} out]
    && [string match "*stages*" $out]}] [string range $out 0 300]

# the harness's own part: this process and what it waited for, less the steps it waited for
set harness_cpu [expr {[self_cpu] - [tcl::mathop::+ 0 {*}[lmap n [dict keys $steps] {expr {[dict exists $steps $n cpu] ? [dict get $steps $n cpu] : 0}}]]}]
set own0 [self_cpu 0]
dict set steps harness [dict create t0 0 wall [expr {[clock seconds] - $t_run0}] cpu $harness_cpu what "harness unit tests, gates, conditions, unmet list, cross-check table (this process)"]
# ---- a sub-suite whose last line is "N passed, N failed" (digital, layout, driver)
proc suite {name} {
    global npass nfail
    lassign [step_wait $name] rc out
    set last [lindex [split [string trim $out] \n] end]
    if {[regexp {^(\d+) passed, (\d+) failed$} $last -> p f]} {
        incr npass $p; incr nfail $f
        foreach l [split $out \n] { if {[string match FAIL* $l]} { puts "  $name: $l" } }
        puts "$name: $last ([format %.0f [dict get $::steps $name wall]] s)"
    } else {
        check $name.ran 0 [string range $out end-2000 end]
    }
}
if {!$quick} {
    # the closed loop's jobs queue first (tools/run.tcl prints "running N ngspice jobs" as it
    # queues them): a step started beside it could otherwise take a free slot in the seconds
    # its decks take to build
    set f [file join $stepdir short.out]
    set st [step_poll short 500 {expr {![catch {open $f} h] && [string match "*running * ngspice jobs*" [read $h][close $h]]}}]
    if {$st eq "dead"} { check steps.short_alive 0 "step short died without an exit status (while its jobs were being queued)" }
}
step_start digital "make -C digital test (one slot)" "tclsh [q [file join $root tools slot.tcl]] [q [file join $root digital]] make test"
step_start layout "layout/check.tcl (every block's cells, faults and gates)" "tclsh [q [file join $root layout check.tcl]] -jobs [pv::ncpu]"
step_start driver "driver/check.tcl" "tclsh [q [file join $root driver check.tcl]]"
if {!$quick} {
    # the driver's benches run in its own suite; its pump-powered bench (15-35 min a corner) is
    # not run in CI (its rows are on the unmet list). The pump's load line is held on the
    # extracted layout at the rc form's corners (the table is held on the extracted pump); its
    # schematic short form runs in 'make short', not here (README, "CI time").
    # The fast benches (reference, comparator, threshold, divider: seconds a run) run at all
    # 15 corners instead of the short form: a corner outside it can break them alone (the
    # reference's start-up at fs -40 C left it 0.074 V/V line-sensitive, seen in the full form).
    # (with the schematic load line at tt 27 C, which the hand analysis predicts)
    bench_bg full_fast -form full -bench pump_load@tt_27,ref_cmp,reg_trip,div_droop
    # planted fault: the divider's reset switch with its far side grounded (the divider before
    # the VREF hold; tests/faults/div_hold_grounded.patch, on a copy of the repository): at 125 C
    # its channel leaks tens of pA from the tap, which pumps HV up by hundreds of V/s; the table
    # must catch it through hv_drift
    bench_bg div_fault -bench div_droop -corners tt_125 -patch [file join $root tests faults div_hold_grounded.patch]
    # planted fault: the generator's clock buffer removed (tests/faults/ckbuf_removed.patch, on a
    # copy of the repository), so that pv_ls_dn alone drives the logic's clock net: the row
    # tr_clk must fail. At ss -40 C, the slow, cold corner, where the edges are slowest: with the
    # gated logic's 12 clock pins and @ck_wire 35 fF, pv_ls_dn alone gives 1.64 ns there and
    # 1.41 ns at tt 27 C, inside the limit (tools/run.tcl -bench ctrl_supply -corners <c> -patch
    # tests/faults/ckbuf_removed.patch -def CSTOP=0.7u). Its 16 edges from 0.3 us end by 0.56 us
    # there: the run stops at 0.7 us (the logic's current, from 0.6 us to 1.6 us, is then not
    # measured: n/m).
    bench_bg ckbuf_fault -bench ctrl_supply -corners ss_-40 -patch [file join $root tests faults ckbuf_removed.patch] -def CSTOP=0.7u
    # the logic's current on the kit's schematic cells without wiring (-cells kit) at tt 27 C:
    # the lower bound of the short form's i_logic there (the cells as built, with wiring)
    bench_bg kitcells -bench ctrl_supply -corners tt_27 -cells kit
    # the requirements' planted fault on the level shifter: its GP pull-up (XPLA) widened 30 times
    # (tests/faults/lshift_pullup_wide.patch, on a copy of the repository): the input branch can no
    # longer pull GP down, the shifter does not flip, and the flip margin (flip_mrg) must fail
    bench_bg lshift_pullup_fault -bench drv_lsflip -corners tt_27 -patch [file join $root tests faults lshift_pullup_wide.patch]
}
# wait until the layout flow has ended the job chain of a cell (its lcheck.rc, the chain's last
# file, written after this step started), or until the layout step has ended
# (a layout step that died without its status ends the wait: a failure, named)
proc layout_chain_done {cell} {
    set f [file join $::root build layout $cell lcheck.rc]
    set t0 [expr {$::t_run0 + int([dict get $::steps layout t0])}]
    if {[step_poll layout 1000 {expr {[file exists $f] && [file mtime $f] >= $t0}}] eq "dead"} {
        check "steps.layout_alive (waiting for $cell)" 0 "step layout died without an exit status"
    }
}
if {!$quick} {
    # the extracted pump and level shifter, as soon as the layout flow has extracted both (their RC
    # netlists; the suite's other cells and checks go on beside it), and the planted capacitor fault: one pump
    # capacitor (C4) halved in area, drawn in the layout (pump/layout/checks.tcl,
    # fault_core_half_c4, extracted like the good core), at the slow, cold corner, where the
    # pump's current has the least headroom
    layout_chain_done pv_lshift
    layout_chain_done pv_pump_core
    # (short_rc, on the layout flow's extracted core, is the run that judges the core's laid-out
    # area, row area_core, and the area cross-checks, from build/layout/pv_pump_core: built by
    # now; missing or garbled there, they fail, named. The runs before it do not read the layout.)
    bench_bg short_rc -bench pump_load,drv_lsflip -form rc -extracted $rcnet -extracted $lsrc
    # planted fault: the make-before-break taken out of the switch cell's input logic
    # (tests/faults/swin_no_overlap.patch, on a copy of the repository), on the extracted shifter
    # at ss -40 C: the branch each flip releases floats and is coupled below ground, and at the
    # window's vertex with MID at its top (w2, HV 8.6 V / MID 5.0 V) the stress row must fail,
    # at that vertex only (the other vertex of the short set, w4 with MID 4.4 V, holds)
    bench_bg swin_overlap_fault -bench drv_lsflip -corners ss_-40 -extracted $lsrc -patch [file join $root tests faults swin_no_overlap.patch]
    layout_chain_done fault_core_half_c4
    bench_bg short_rc_fault -bench pump_load -corners ss_-40 -extracted $rcf
}
# (the suites are judged after the closed loop, below: the closed loop ends first, and what waits
# for it starts then)
if {$quick} { suite layout; suite digital; suite driver }

# ---- benches against the table (short form), Monte Carlo, planted fault, extracted
# The unmet list (spec/shortfalls.txt) names the (row, column, run) triples known to miss their
# limit or not to be measured. A bench run passes when every failing or unmeasured pair is listed
# for its run; a listed figure that now holds its limit fails the tests (the list must stay true).
set triples [pv::unmet_triples $unmet]
set ran_tags {}
# a bench run as a step, waited for here, then judged
proc bench {name want tag args} {
    bench_bg $tag {*}$args
    return [bench_wait $name $want $tag]
}
# wait for a bench run started by bench_bg and judge it
proc bench_wait {name want tag} {
    lassign [step_wait $tag] rc out
    return [bench_judge $name $want $tag $rc $out [dict get $::steps $tag wall]]
}
proc bench_judge {name want tag rc out secs} {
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
    check $name $ok "(exit $rc, want $want, outside limit or not measured and not listed: $unlisted; [format %.0f $secs] s)"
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
# the corners a run used, from its decks (pv::deck_conditions): list of corner_temp
proc run_corners {tag bench} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join $::root build runs $tag $bench *]]] {
        lassign [pv::deck_conditions $d] lib temp
        if {$lib ne ""} { lappend out ${lib}_$temp }
    }
    return [lsort $out]
}
proc form_cols {form} { lsort [lmap c [dict get $pv::forms $form] {join $c _}] }
if {!$quick} {
    set nseeds [dict get $cond mc_seeds_ci]
    # the closed loop's short form (started first) is judged first: the Monte Carlo, whose rail
    # row takes the loop's overshoot from it, and the planted measurement faults, which run the
    # loop's measurement lines again on its stored waveforms, start then, beside the rest
    bench_wait benches.short_form_holds_table pass short
    # every cell the short form simulated as extracted matched the kit's netlist in netgen (the
    # extraction's own reports, build/cells/<set>/lvs/<cell>.out, read again here)
    set dk [file join $root build runs short ctrl_supply tt_27 deck.sp]
    set cx ""
    if {![catch {open $dk} h]} { regexp -line {^\.include\s+(\S*/cells_ext\.spice)\s*$} [read $h] -> cx; close $h }
    set names [expr {$cx eq "" ? {} : [cells::used [list [file join $root digital pv_ctrl_gl.spice] [file join $root hvgen hvgen.spice]]]}]
    set bad [lmap c $names {expr {[cells::lvs_verdict [file join [file dirname $cx] lvs $c.out]] eq "" ? [continue] : $c}}]
    check "cells.short_form_cells_match_the_kit ([llength $names] cells, netgen)" [expr {[llength $names] > 20 && ![llength $bad]}] "not matched: $bad"
    # the supply current with its margin (@i_margin) below the limit at the short form's columns
    set sres [pv::read_summary [file join $root build runs short summary.txt]]
    set miss [margin_misses $sres [form_cols short] $imar]
    check "benches.i_supply_margin [expr {int(100*$imar)}] % at [join [form_cols short] ,] ([join [lmap c [form_cols short] {expr {[dict exists $sres $c hvgen_reg i_supply] ? [format %.1f [expr {1e6*[dict get $sres $c hvgen_reg i_supply]}]] : "n/m"}}] {, }] uA; at most [format %.1f [expr {1e6*$ilim}]])" [expr {![llength $miss]}] "outside the margin: $miss"
    # the counting check (digital/bench/count.tcl) on the short form's gate-level logic: its first
    # 28 clocks (the slowest ring, ff 125 C, gives about 32 by the run's 1.6 us) bit for bit as
    # the RTL's under the same clock and inputs, at every corner; the wiring estimate in the
    # decks is the spec's @ck_wire
    set ncount 28
    # count.tcl's exit status (0 pass, 1 miscount, 2 cannot run) and its output
    proc count_run {args} {
        set rc [catch {exec tclsh [file join $::root digital bench count.tcl] {*}$args 2>@1} out opts]
        if {$rc} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
            regsub {\nchild process exited abnormally$} $out "" out
        }
        return [list $rc $out]
    }
    # (a corner whose miscount the unmet list names, 'count <column> short', is a listed miss; a
    # listed corner that counts right again fails: the list must stay true)
    foreach c [form_cols short] {
        set d [file join $root build runs short ctrl_supply $c]
        lassign [count_run -clocks $ncount $d] rc out
        set last [lindex [split [string trim $out] \n] end]
        set listed [pv::listed $triples count $c short]
        if {$rc == 1 && $listed} {
            incr ::nmiss
            puts "MISS count.short_$c ($last; on the unmet list as count $c short)"
        } else {
            check "count.short_$c ($last)" [expr {$rc == 0 && [string match "*count: PASS*" $out] && !$listed}] \
                [expr {$listed ? "counts like the RTL but listed as miscounting: the list must stay true" : $out}]
        }
        set h [open [file join $d deck.sp]]; set dk [read $h]; close $h
        check "harness.ctrl_supply_wire_equals_spec $c" [expr {[regexp -line {^CKW\s+cko\s+0\s+(\S+)\s*$} $dk -> w] && [si $w] == [dict get $cond ck_wire]}]
        # the logic as built: the kit's cells extracted from its layouts, each net with @pin_wire a
        # fan-in pin (every wiring capacitor a whole multiple of it)
        set wok [expr {[regexp -line {^\.include\s+(\S*pv_ctrl_wired\.spice)\s*$} $dk -> wf] && [regexp -line {^\.include\s+\S*/cells_ext\.spice\s*$} $dk]}]
        set ncw 0
        if {$wok && ![catch {open $wf} h]} {
            foreach {- v} [regexp -all -inline -line {^CW_\S+ \S+ VGND (\S+)$} [read $h]] {
                incr ncw
                set k [expr {[si $v]/[dict get $cond pin_wire]}]
                if {abs($k - round($k)) > 1e-6 || $k < 1} { set wok 0 }
            }
            close $h
        }
        check "harness.ctrl_supply_cells_extracted_and_wiring_equals_spec $c ($ncw nets)" [expr {$wok && $ncw > 50}]
    }
    # planted: the tt 27 C waveform with pcnt[0] inverted from just before the 20th falling clock
    # edge to just after it (one clock wrong: must fail at clock 20); with a value of div_rst
    # garbled, and cut after 20 clocks (fewer than asked): the check cannot run (exit 2)
    set d [file join $root build runs short ctrl_supply tt_27]
    if {![catch {xc::read_wave [file join $d wave.txt]} w]} {
        set names [dict keys $w]
        set t [dict get $w time]; set ck [dict get $w v(cko)]
        set falls [lmap c [xc::crossings $t $ck 0.9] {expr {[lindex $c 1] ? [continue] : [lindex $c 0]}}]
        proc write_wave {dir names rows} {
            file mkdir $dir
            set h [open [file join $dir wave.txt] w]; puts $h [join $names " "]
            foreach r $rows { puts $h [join $r " "] }
            close $h
        }
        set rows {}
        set n [llength $t]
        for {set i 0} {$i < $n} {incr i} { lappend rows [lmap k $names {lindex [dict get $w $k] $i}] }
        set ip [lsearch $names v(xctl.u_loop_pcnt_0)]; set id [lsearch $names v(drsti)]
        set tf [lindex $falls 19]
        set flip [lmap r $rows {expr {abs([lindex $r 0] - $tf) < 2e-9 ? [lreplace $r $ip $ip [expr {1.8 - [lindex $r $ip]}]] : $r}}]
        write_wave [file join $build count_flip] $names $flip
        lassign [count_run -clocks $ncount [file join $build count_flip]] rc out
        check "count.planted_one_bit_one_clock_fails_at_20 ([lindex [split [string trim $out] \n] end])" [expr {$rc == 1 && [string match "*FAIL at clock 20 *pcnt\\\[0\\\]*" $out]}] $out
        set k [expr {$n/2}]
        set garb [lreplace $rows $k $k [lreplace [lindex $rows $k] $id $id nan]]
        write_wave [file join $build count_garbled] $names $garb
        lassign [count_run -clocks $ncount [file join $build count_garbled]] rc out
        check "count.garbled_value_cannot_run" [expr {$rc == 2 && [string match "*CANNOT RUN*" $out]}] $out
        set cut [lmap r $rows {expr {[lindex $r 0] < [lindex $falls 19] + 5e-9 ? $r : [break]}}]
        write_wave [file join $build count_short] $names $cut
        lassign [count_run -clocks $ncount [file join $build count_short]] rc out
        check "count.fewer_clocks_than_asked_cannot_run" [expr {$rc == 2 && [string match "*fewer than*" $out]}] $out
        lassign [count_run -clocks $ncount [file join $build nonexistent]] rc out
        check "count.no_waveform_cannot_run" [expr {$rc == 2 && [string match "*CANNOT RUN*" $out]}] $out
    } else { check count.planted_cases 0 "no waveform at tt 27 C: $w" }
    bench_bg mc_tt_mm -bench reg_trip -mc $nseeds -mccorner tt_mm
    # planted measurement faults (each must fail its row's cross-check, while the row itself
    # holds its limit with the wrong number: a max-only row takes a negative current, a peak
    # written as a minimum, a doubled time, a delay measured on the other edge). The closed
    # loop's measurement lines run again on the short form's stored tt 27 C waveforms (run.tcl
    # -remeasure, seconds); the delay bench is simulated again with its line changed. Each
    # fault is a patch of the bench's measurement lines (tests/faults/xc_*.patch, run.tcl -patch,
    # on a copy of the repository). The control: the same lines unchanged give the run's own figures.
    proc plant_start {name tag args} {
        file delete -force [file join $::root build runs $tag]
        step_start $tag $name "tclsh [q [file join $::root tools run.tcl]] -tag $tag -corners tt_27 [join [lmap a $args {q $a}]]"
    }
    plant_start "the closed loop's measurement lines on its stored waveforms" xc_remeasure -remeasure short -bench hvgen_reg
    plant_start "planted measurement fault sign_flipped" xc_fault_sign -remeasure short -bench hvgen_reg -patch [file join $root tests faults xc_sign_flipped.patch]
    plant_start "planted measurement fault min_for_max" xc_fault_minmax -remeasure short -bench hvgen_reg -patch [file join $root tests faults xc_min_for_max.patch]
    plant_start "planted measurement fault doubled" xc_fault_double -remeasure short -bench hvgen_reg -patch [file join $root tests faults xc_doubled.patch]
    plant_start "planted measurement fault rise_fall_swapped" xc_fault_edge -bench ref_cmp -patch [file join $root tests faults xc_rise_fall_swapped.patch]
    suite layout
    suite digital
    suite driver
    bench_wait benches.full_corners_fast_benches_hold_table pass full_fast
    bench_wait extracted.short_form_holds_table pass short_rc
    # the flip bench's figures over the window's vertices: flip_margin the least of its
    # flip_margin_wk, i_ls the greatest of its i_ls_wk (the bench's and the second measurement's
    # own aggregation, on unequal values in both orders: min and max swapped fail)
    proc vertex_agg {res} {
        set fm {}; set il {}
        dict for {k v} $res {
            if {[regexp {^flip_margin_w\d+$} $k]} { lappend fm $v }
            if {[regexp {^i_ls_w\d+$} $k]} { lappend il $v }
        }
        if {[llength $fm] < 2 || [llength $fm] != [llength $il]} { return [list 0 "vertices: [llength $fm] margins, [llength $il] currents"] }
        foreach v [concat $fm $il [list [dict get $res flip_margin] [dict get $res i_ls]]] { if {![pv::finite $v]} { return [list 0 "not a number: $v"] } }
        set mn [tcl::mathfunc::min {*}$fm]; set mx [tcl::mathfunc::max {*}$il]
        if {abs([dict get $res flip_margin] - $mn) > 1e-9} { return [list 0 "flip_margin [dict get $res flip_margin], least of the vertices $mn"] }
        if {abs([dict get $res i_ls] - $mx) > 1e-6*$mx} { return [list 0 "i_ls [dict get $res i_ls], greatest of the vertices $mx"] }
        return [list 1 ""]
    }
    foreach {name d want} {
        lo_first  {flip_margin_w2 0.7 flip_margin_w4 0.8 i_ls_w2 1e-10 i_ls_w4 3e-10 flip_margin 0.7 i_ls 3e-10} 1
        hi_first  {flip_margin_w2 0.8 flip_margin_w4 0.7 i_ls_w2 3e-10 i_ls_w4 1e-10 flip_margin 0.7 i_ls 3e-10} 1
        fm_max_lo {flip_margin_w2 0.7 flip_margin_w4 0.8 i_ls_w2 1e-10 i_ls_w4 3e-10 flip_margin 0.8 i_ls 3e-10} 0
        fm_max_hi {flip_margin_w2 0.8 flip_margin_w4 0.7 i_ls_w2 3e-10 i_ls_w4 1e-10 flip_margin 0.8 i_ls 3e-10} 0
        il_min_lo {flip_margin_w2 0.7 flip_margin_w4 0.8 i_ls_w2 1e-10 i_ls_w4 3e-10 flip_margin 0.7 i_ls 1e-10} 0
        il_min_hi {flip_margin_w2 0.8 flip_margin_w4 0.7 i_ls_w2 3e-10 i_ls_w4 1e-10 flip_margin 0.7 i_ls 1e-10} 0
        one_vertex {flip_margin_w2 0.7 i_ls_w2 1e-10 flip_margin 0.7 i_ls 1e-10} 0
        nan_vertex {flip_margin_w2 nan flip_margin_w4 0.8 i_ls_w2 1e-10 i_ls_w4 3e-10 flip_margin 0.8 i_ls 3e-10} 0
    } {
        check driver.vertex_agg.$name\_[expr {$want ? "holds" : "fails"}] [expr {[lindex [vertex_agg $d] 0] == $want}] [vertex_agg $d]
    }
    foreach cn [form_cols rc] {
        set dir [file join $root build runs short_rc drv_lsflip $cn]
        set r [pv::read_results [file join $dir result.txt]]
        lassign [expr {[dict size $r] ? [vertex_agg $r] : {0 "no results"}}] ok why
        check driver.vertex_agg.bench_$cn $ok $why
        if {[catch {xc::bench_drv_lsflip $dir} x]} { set ok 0; set why $x } else { lassign [vertex_agg $x] ok why }
        check driver.vertex_agg.second_$cn $ok $why
    }
    # the planted capacitor fault: the extracted pump must leave the table through its output
    # current at 9.0 V, below our iout_90 row (twice the requirements' 1 uA load)
    set out [bench_wait fault.pump_cap_halved_caught fail short_rc_fault]
    set caught [caught_rows short_rc_fault]
    puts "planted capacitor fault: rows outside their limit: [expr {[llength $caught] ? $caught : "none"}]"
    check fault.pump_cap_halved_fails_iout [expr {"iout_90" in $caught}] "(rows outside their limit: $caught)"
    bench_wait fault.div_leak_caught fail div_fault
    set caught [caught_rows div_fault]
    check fault.div_leak_fails_hv_drift [expr {"hv_drift" in $caught}] "(rows outside their limit: $caught)"
    bench_wait fault.ckbuf_removed_caught fail ckbuf_fault
    set caught [caught_rows ckbuf_fault]
    set r [pv::read_results [file join $root build runs ckbuf_fault ctrl_supply ss_-40 result.txt]]
    check "fault.ckbuf_removed_fails_tr_clk ([expr {[dict exists $r tr_clk] ? [format %.3g [dict get $r tr_clk]] : "none"}] s)" \
        [expr {"tr_clk" in $caught && [dict exists $r tr_clk]}] "(rows outside their limit: $caught)"
    bench_wait fault.swin_overlap_caught fail swin_overlap_fault
    set caught [caught_rows swin_overlap_fault]
    set sv {}
    set sf [file join $root build runs swin_overlap_fault drv_lsflip ss_-40 stress.txt]
    if {![catch {pv::read_stress $sf} st]} { set sv [dict get $st violations] }
    # the devices past their rating: every one at a vertex with MID at the window's top (its
    # instances' names end in w<k> of such a vertex), none elsewhere
    set topk {}
    set k 0
    set mtop [lindex [pv::range [dict get $pv::conditions drv_mid] @drv_mid] 1]
    foreach v [pv::drv_window] { incr k; if {abs([lindex $v 1] - $mtop) < 1e-6} { lappend topk $k } }
    set where [lsort -unique [lmap x $sv {expr {[regexp {^x[a-z0-9]*?w(\d+)(?:\.|$)} [lindex $x 0] -> kk] ? $kk : "?"}}]]
    check "fault.swin_no_overlap_fails_stress_at_mid_top (violations [llength $sv] at vertices w[join $where {, w}])" \
        [expr {"stress" in $caught && [llength $sv] > 0 && "?" ni $where
               && [llength [lmap w $where {expr {$w in $topk ? [continue] : $w}}]] == 0}] "(rows outside their limit: $caught; violations: [lrange $sv 0 5])"
    bench_wait fault.lshift_pullup_wide_caught fail lshift_pullup_fault
    set caught [caught_rows lshift_pullup_fault]
    set r [pv::read_results [file join $root build runs lshift_pullup_fault drv_lsflip tt_27 result.txt]]
    check "fault.lshift_pullup_wide_fails_flip_mrg ([expr {[dict exists $r flip_margin] ? [dict get $r flip_margin] : "none"}] V)" \
        [expr {"flip_mrg" in $caught}] "(rows outside their limit: $caught)"

    # ---- the blocks' verdicts from the committed reports and this run's own evidence (the layout
    # flow's folders, the extracted run short_rc): every piece that does not hold is on the unmet
    # list as 'block <cell> <piece>', and every such entry names a piece that does not hold (the
    # list must stay true). Planted on copies of the level shifter's layout folder and of the
    # extracted run's summary: each of the four layout checks failing alone fails the layout
    # piece; one column past a limit, a column missing, a stress violation fail the rc piece.
    set signed {}; set bmiss {}; set bstale {}
    foreach blk $btab {
        set v [bk::verdict $spec $blk [bk::ci_context]]
        set cell [dict get $blk cell]
        if {[dict get $v signed]} { lappend signed $cell }
        puts "block [dict get $blk block] ($cell): [expr {[dict get $v signed] ? "SIGNED OFF" : "not signed off"}]"
        foreach p $bk::pieces {
            lassign [dict get $v $p] ok why
            puts "  $p: [expr {$ok ? "holds" : "missing"}]: $why"
            set listed [llength [lmap x $unmet {expr {[dict get $x kind] eq "not built" && [dict get $x where] eq [list block $cell $p] ? 1 : [continue]}}]]
            if {!$ok && !$listed} { lappend bmiss "$cell $p ($why)" }
            if {$ok && $listed} { lappend bstale "$cell $p" }
        }
    }
    check "blocks.every_missing_piece_on_the_unmet_list (signed off: [expr {[llength $signed] ? [join $signed {, }] : "none"}])" [expr {![llength $bmiss]}] [join $bmiss "\n"]
    check unmet.block_entries_still_missing [expr {![llength $bstale]}] "(hold now but listed: $bstale)"
    if {$lsblk ne ""} {
        set src [file join $root build layout pv_lshift]
        set sum [file join $root build runs short_rc summary.txt]
        proc planted_ctx {name what} {
            set d [file join $::build bkl_$name]
            file delete -force $d; file mkdir $d
            file copy [file join $::root build layout pv_lshift] [file join $d pv_lshift]
            file copy [file join $::root build runs short_rc summary.txt] [file join $d summary.txt]
            set f [file join $d [lindex $what 0]]
            set h [open $f]; set t [read $h]; close $h
            set t [apply [list t [lindex $what 1]] $t]
            set h [open $f w]; puts -nonewline $h $t; close $h
            return [dict create layout $d rc [file join $d summary.txt]]
        }
        set rcmin [expr {$lsmin - 1e-4}]
        foreach {name what piece} [list \
            drc_magic  {pv_lshift/pv_lshift.magic_drc {regsub {total \d+} $t {total 1}}} layout \
            drc_kl     {pv_lshift/kl.lyrdb {regsub {</items>} $t {<item><category>'m1.2'</category></item></items>}}} layout \
            lvs        {pv_lshift/comp.out {regsub {Final result: [^\n]*} $t {Final result: Netlists do not match.}}} layout \
            lcheck     {pv_lshift/lcheck.rc {string map {0 1} $t}} layout \
            rc_past    [list summary.txt "regsub -line {^ff_125 drv_lsflip flip_margin \\S+} \$t {ff_125 drv_lsflip flip_margin $rcmin}"] rc \
            rc_nocol   {summary.txt {regsub -all -line {^ss_-40 drv_lsflip .*\n} $t {}}} rc \
            rc_stress  {summary.txt {regsub -line {^tt_27 drv_lsflip stress_violations \S+} $t {tt_27 drv_lsflip stress_violations 2}}} rc] {
            set v [bk::verdict $spec $lsblk [planted_ctx $name $what]]
            set other [expr {$piece eq "rc" ? "layout" : "rc"}]
            check "blocks.planted_${name}_fails_the_${piece}_piece ([lindex [dict get $v $piece] 1])" \
                [expr {![lindex [dict get $v $piece] 0] && [lindex [dict get $v $other] 0] && ![dict get $v signed]}]
        }
    }
    bench_wait mc.short_fixed_seed_holds_table pass mc_tt_mm
    bench_wait benches.kit_cells_run_holds_table pass kitcells
    set ik [pv::read_results [file join $root build runs kitcells ctrl_supply tt_27 result.txt]]
    set ie [pv::read_results [file join $root build runs short ctrl_supply tt_27 result.txt]]
    set ik [expr {[dict exists $ik i_logic] ? [dict get $ik i_logic] : ""}]
    set ie [expr {[dict exists $ie i_logic] ? [dict get $ie i_logic] : ""}]
    check "xcheck.i_logic_above_its_schematic_cell_bound (tt 27 C: cells as built [fmt4 $ie] A, schematic cells [fmt4 $ik] A)" [above_bound $ie $ik]

    # ---- the gate-level loop against the d_cosim loop at tt 27 C. The loop with the synthesised
    # logic (1900 MOSFETs, hours on a core) runs outside CI; its figures over the first whole
    # refresh cycle after EN and its start-up are kept in tests/cases/gl_loop_tt27.txt with the
    # md5 of each input (tools/glref.tcl). Held here: the file is not stale, and CI's d_cosim loop
    # (short form, tt 27 C), measured on the same window by the same code (xc::hvgen_window),
    # agrees with it: the rails within 0.05 V (the logic's delay shifts the bursts by a fraction
    # of a clock), the ripple within 35 % (its cycle-to-cycle spread, as its cross-check), the
    # start-up within 5 %, and i_supply within 10 %: the d_cosim loop's supplies plus ctrl_supply's
    # gate-level logic current against the gate-level loop's true sum of VDD3V3 and VDD1V8 (the
    # logic's current in ctrl_supply is taken with a comparator pattern, not the loop's own).
    set glf [file join $cases gl_loop_tt27.txt]
    set gl [dict create]; set glin {}
    if {[file exists $glf]} {
        set h [open $glf]
        while {[gets $h l] >= 0} {
            if {[lindex $l 0] eq "@input"} { lappend glin [lindex $l 1] [lindex $l 2] } elseif {[llength $l] == 2 && [string is double -strict [lindex $l 1]]} { dict set gl {*}$l }
        }
        close $h
    }
    set changed {}
    foreach {f m} $glin { if {[md5::md5 -hex -file [file join $root $f]] ne $m} { lappend changed $f } }
    # (a reference made stale by a change of the design, not yet run again, is a listed miss: the
    # unmet list names it as xc.gl_ref tt_27 gl_tt; a listed one that is not stale fails)
    set glstale [expr {[llength $glin] < 10 || [llength $changed]}]
    if {$glstale && [pv::listed $triples xc.gl_ref tt_27 gl_tt]} {
        incr ::nmiss
        puts "MISS gl_loop.reference_not_stale ([expr {[llength $glin]/2}] inputs; changed since the gate-level run: $changed; on the unmet list as xc.gl_ref tt_27 gl_tt)"
    } else {
        check "gl_loop.reference_not_stale ([expr {[llength $glin]/2}] inputs)" [expr {!$glstale && ![pv::listed $triples xc.gl_ref tt_27 gl_tt]}] \
            [expr {$glstale ? "changed since the gate-level run: $changed (re-run: tclsh tools/run.tcl -corners tt_27 -bench hvgen_reg -ctrl gl -tag gl_tt -def TEND=32u; tclsh tools/glref.tcl)" : "not stale, but listed as stale: the list must stay true"}]
    }
    if {[catch {xc::cosim_window [file join $root build runs short hvgen_reg tt_27] 1 2} co]} { puts "d_cosim loop: $co"; set co {} }
    proc gl_agree {a b tol} { lassign $tol k x; expr {$a ne "" && $b ne "" && abs($a - $b) <= ($k eq "abs" ? $x : $x*abs($b))} }
    # (a disagreement is a finding: it passes only when the unmet list names it, as the figure
    # 'xc.<row> tt_27 gl_tt', and a listed one that agrees again fails)
    # (and the control's own timing on the same run: the first refresh after EN, t_a, and the
    # refresh cycle, t_win, within one clock: 40 ns at tt)
    foreach {m row tol} {vhv hv_reg {abs 0.05} vmid mid_reg {abs 0.05} rip_rails rip_rails {rel 0.35} t_start t_start {rel 0.05} i_supply i_supply {rel 0.1}
                         t_a t_a {abs 40e-9} t_win t_win {abs 40e-9}} {
        set a [expr {[dict exists $co $m] ? [dict get $co $m] : ""}]
        set b [expr {[dict exists $gl $m] ? [dict get $gl $m] : ""}]
        set ag [gl_agree $a $b $tol]
        set listed [pv::listed $triples xc.$row tt_27 gl_tt]
        if {$a ne "" && $b eq "" && $listed} {
            # a gate-level loop without the figure (its logic gave no refresh cycle: the file's
            # @failed line) is a listed miss, never a pass
            incr ::nmiss
            puts "MISS gl_loop.d_cosim_agrees_$m (d_cosim [fmt4 $a], gate level not measured; on the unmet list as xc.$row tt_27 gl_tt)"
        } else {
            check "gl_loop.d_cosim_agrees_$m (d_cosim [fmt4 $a], gate level [fmt4 $b], $tol[expr {$listed ? ", on the unmet list" : ""}])" \
                [expr {$a ne "" && $b ne "" && $ag != $listed}] [expr {$ag ? "agrees, but listed as not" : "outside the tolerance and not on the unmet list"}]
        }
        # the tolerance catches a factor of 2, and holds at its limit: just past it on either side
        # fails, just inside passes (on the d_cosim figure itself where the gate level has none)
        if {$a ne "" && $b eq ""} { set b $a }
        if {$a ne "" && $b ne ""} {
            check "gate.gl_loop_$m catches a doubled figure" [expr {![gl_agree [expr {2*$a}] $b $tol] && ![gl_agree $a [expr {2*$b}] $tol]}]
            set wt [expr {[lindex $tol 0] eq "abs" ? [lindex $tol 1] : [lindex $tol 1]*abs($b)}]
            check "gate.gl_loop_$m at its tolerance" [expr {![gl_agree [expr {$b + 1.001*$wt}] $b $tol] && [gl_agree [expr {$b + 0.999*$wt}] $b $tol]
                && ![gl_agree [expr {$b - 1.001*$wt}] $b $tol] && [gl_agree [expr {$b - 0.999*$wt}] $b $tol]}]
        }
    }

    # ---- the planted measurement faults (started after the closed loop): each must fail its
    # row's cross-check and hold the row's limit
    proc plant_fault {name tag row} {
        lassign [step_wait $tag] rc out
        set f [read_pairs [file join $::root build runs $tag fails.txt]]
        set ok [expr {$rc != 0 && [list xc.$row tt_27] in $f && [list $row tt_27] ni $f && ![regexp {[1-9]\d* runs without results} $out]}]
        puts "planted measurement fault $name: failed: [expr {[llength $f] ? $f : "none"}]"
        check "fault.measurement_${name}_fails_xc.$row" $ok "(exit $rc; outside their limit or cross-check: $f)\n[string range $out end-2500 end]"
    }
    # the control: the measurement lines on the stored waveforms give the run's own figures, and
    # every cross-check passes
    lassign [step_wait xc_remeasure] rc out
    set a [pv::read_results [file join $root build runs xc_remeasure hvgen_reg tt_27 result.txt]]
    set b [pv::read_results [file join $root build runs short hvgen_reg tt_27 result.txt]]
    set diff {}
    dict for {k v} $b { if {![dict exists $a $k] || abs([dict get $a $k] - $v) > 1e-9*max(1.0,abs($v))} { lappend diff $k } }
    check remeasure.stored_waveforms_give_the_run_figures [expr {$rc == 0 && [dict size $b] > 10 && ![llength $diff]}] "(exit $rc; differ: $diff)\n[string range $out end-1500 end]"
    plant_fault sign_flipped xc_fault_sign i_supply
    plant_fault min_for_max xc_fault_minmax hv_max
    plant_fault doubled xc_fault_double t_start
    plant_fault rise_fall_swapped xc_fault_edge td_cmp
    # the stress cross-check, planted: in a copy of a run's stress.txt every pair's minimum
    # written as its maximum (a harness with max for min: the worst case here is a minimum, a
    # series MIM stack's negative voltage) must fail it
    set src [file join $root build runs full_fast reg_trip tt_27]
    set cp [file join $build xc_stress_swap]
    file delete -force $cp; file copy $src $cp
    set h [open [file join $cp stress.txt]]; set st [read $h]; close $h
    set w [xc::stress_second $cp]
    set out {}
    foreach l [split [string trimright $st \n] \n] {
        if {[lindex $l 0] eq "STRESS"} { lassign $l k p c q lim mx mn tm; set l [list $k $p $c $q $lim $mx $mx $tm] }
        lappend out $l
    }
    set h [open [file join $cp stress.txt] w]; puts $h [join $out \n]; close $h
    set e [dict get $xrows stress]
    set good [xc::compare [lindex [dict get [pv::read_stress [file join $src stress.txt]] worst] 2] [dict get $w value] $e]
    set swapped [xc::compare [lindex [dict get [pv::read_stress [file join $cp stress.txt]] worst] 2] [dict get [xc::stress_second $cp] value] $e]
    check fault.stress_max_for_min_fails_its_cross_check [expr {[dict get $w value] < 0 && [lindex $good 0] eq "PASS" && [lindex $swapped 0] eq "FAIL"}] "(as run: $good; planted: $swapped; worst [dict get $w value])"

    # ---- the hand analysis's predictions against the simulated figures at tt 27 C (the closed
    # loop's short form, the schematic load line of the fast benches' run): the ratio inside each row's band
    # (spec/xcheck.txt '@hand'), or the row on the unmet list (figure xc.<row> hand analysis)
    # (pv::read_predictions: a file missing, empty or with a line that does not parse fails here, named)
    set pf [file join $root build analysis predictions.txt]
    if {[catch {pv::read_predictions $pf} pred]} { check xcheck.hand_analysis_predictions_readable 0 $pred; set pred [dict create] }
    set simres [pv::read_summary [file join $root build runs full_fast summary.txt] [pv::read_summary [file join $root build runs short summary.txt]]]
    dict for {id h} [dict get $xtab hand] {
        if {[catch {pv::row_value [row $id] $simres tt_27 ""} sim]} { puts "hand analysis $id: $sim"; set sim "" }
        set p [expr {[dict exists $pred $id] ? [dict get $pred $id] : ""}]
        set ratio [expr {[pv::finite $p] && [pv::finite $sim] && $sim != 0 ? $p/double($sim) : ""}]
        set in [expr {$ratio ne "" && $ratio >= [dict get $h lo] && $ratio <= [dict get $h hi]}]
        set listed [pv::listed $triples xc.$id hand analysis]
        puts [format "hand analysis %-9s predicted %-11s simulated %-11s ratio %-7s band %s..%s%s" $id [fmt4 $p] [fmt4 $sim] \
            [expr {$ratio eq "" ? "-" : [format %.3f $ratio]}] [dict get $h lo] [dict get $h hi] [expr {$listed ? " (on the unmet list)" : ""}]]
        check "xcheck.hand_analysis_$id" [expr {$ratio ne "" && ($in != $listed)}] \
            [expr {$in ? "inside its band but listed as outside: the list must stay true" : "ratio $ratio outside [dict get $h lo]..[dict get $h hi] and not on the unmet list"}]
        # the band catches a prediction off by a factor of 2 either way
        if {$ratio ne ""} {
            # (a prediction already outside its band, on the unmet list, can sit so far out that
            # a factor of 2 brings it back in: that case is a listed miss, printed, not a pass)
            set caught [expr {2*$ratio > [dict get $h hi] && 0.5*$ratio < [dict get $h lo]}]
            if {!$caught && $listed} {
                incr ::nmiss
                puts "MISS gate.hand_band_$id catches a factor of 2 (ratio $ratio: half or twice of it lies inside [dict get $h lo]..[dict get $h hi]; the prediction is on the unmet list as xc.$id)"
            } else {
                check "gate.hand_band_$id catches a factor of 2" $caught "ratio $ratio"
            }
        }
    }

    # ---- what the harness used is what the spec says: corners and temperatures of every run
    # (read back from the decks it wrote), Monte Carlo seeds and temperature, the load
    check harness.short_run_corners_equal_spec [expr {[run_corners short hvgen_reg] eq [form_cols short]}] [run_corners short hvgen_reg]
    check harness.full_run_corners_equal_spec [expr {[run_corners full_fast reg_trip] eq [form_cols full]}] [run_corners full_fast reg_trip]
    check harness.bench_at_listed_columns_only [expr {[run_corners full_fast pump_load] eq {tt_27}}] [run_corners full_fast pump_load]
    check harness.extracted_run_corners_equal_spec [expr {[run_corners short_rc pump_load] eq [form_cols rc]}] [run_corners short_rc pump_load]
    check harness.driver_run_corners_equal_spec [expr {[lsort [lmap d [glob -nocomplain -type d [file join $root build drv_check runs short drv_pattern *]] {
        lassign [pv::deck_conditions $d] l t; expr {"${l}_$t"}}]] eq [form_cols short]}]
    set mcd [lsort -dictionary [glob -nocomplain -type d [file join $root build runs mc_tt_mm reg_trip s*]]]
    set mcc [lmap d $mcd {pv::deck_conditions $d}]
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
    # the closed loop's load step (IL: ILOAD to 0) and its end (tran) at each short-form column
    # are the spec's @tstep for that column and 20 us + @hvdis_win later (EN falls at 20 us)
    set ts [dict create]
    foreach x [dict get $cond tstep] { lassign [split $x =] c v; dict set ts $c [si $v] }
    set bad {}
    foreach cn [form_cols short] {
        set wts [expr {[dict exists $ts $cn] ? [dict get $ts $cn] : [dict get $ts *]}]
        set dk [file join $root build runs short hvgen_reg $cn deck.sp]
        set got ""; set end ""
        if {[file exists $dk] && ![catch {xc::pwl $dk IL} il]} {
            set got [lindex [xc::pwl_steps $il [dict get $cond iload] 0] 0]
            set h [open $dk]; set t [read $h]; close $h
            regexp -line {^tran\s+\S+\s+(\S+)} $t -> end
        }
        set ten ""
        if {[file exists $dk] && ![catch {xc::pwl $dk VEN} ven]} { set ten [lindex [xc::pwl_steps $ven 1.8 0] 0] }
        set win [dict get $cond hvdis_win]
        if {$got eq "" || abs($got - $wts) > 1e-12 || $end eq "" || abs([si $end] - $wts - 20e-6 - $win) > 1e-12
            || $ten eq "" || abs($ten - $wts - 20e-6) > 1e-12} { lappend bad "$cn: step $got, EN's fall $ten, end $end, spec $wts and $win" }
    }
    check harness.closed_loop_step_start_equals_spec [expr {![llength $bad]}] $bad
    # the levels the new rows' measurement lines use are the spec's: HV's discharge level
    # (@hv_safe, hvgen_reg at each short-form column) and the reference's settling band
    # (@ref_band, ref_cmp at every column of the fast benches' run)
    set bad {}
    foreach {tag bn key re} [list short hvgen_reg hv_safe {let hvup = \(v\(hv\) gt (\S+)\)} full_fast ref_cmp ref_band {\(dref gt (\S+)\)}] {
        set n 0
        foreach dk [glob -nocomplain [file join $root build runs $tag $bn * deck.sp]] {
            set h [open $dk]; set dt [read $h]; close $h
            incr n
            if {![regexp $re $dt -> got] || abs([si $got] - [dict get $cond $key]) > 1e-12} { lappend bad "$dk: [expr {[info exists got] ? $got : "no line"}], spec @$key [dict get $cond $key]" }
            unset -nocomplain got
        }
        if {$n == 0} { lappend bad "no deck of $bn in run $tag" }
    }
    check harness.new_rows_levels_in_decks_equal_spec [expr {![llength $bad]}] $bad

    # ---- the tolerances catch real errors: at every comparison made in the runs above, the
    # figure doubled and the figure with its sign flipped fail the cross-check, unless the figure
    # lies within its tolerance of zero (a factor of 2 of nothing cannot be told; counted)
    set weak {}; set nres 0; set nzero 0
    foreach tag $ran_tags {
        if {[string match *_fault* $tag]} continue
        set xs [xc::read_xsummary [file join $root build runs $tag xsummary.txt]]
        dict for {id cc} $xs {
            if {![dict exists $xrows $id]} continue
            set e [dict get $xrows $id]
            dict for {cn x} $cc {
                lassign $x p sv tol v
                if {$v ne "PASS" || $p eq "" || $sv eq ""} continue
                if {abs($p) <= $tol} { incr nzero; continue }
                incr nres
                if {[lindex [xc::compare [expr {2*$p}] $sv $e] 0] ne "FAIL"} { lappend weak "$id $cn $tag doubled" }
                if {[lindex [xc::compare [expr {-$p}] $sv $e] 0] ne "FAIL"} { lappend weak "$id $cn $tag sign" }
            }
        }
    }
    check "xcheck.tolerances_catch_a_doubled_and_a_sign_flipped_figure ($nres comparisons; $nzero within their tolerance of zero)" \
        [expr {$nres > 50 && ![llength $weak]}] $weak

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
            # (a value that cannot be had, e.g. the layout's bounding box missing: missing, its cause named)
            if {[catch {pv::row_value $r $res $cn [file join $root pump pump_core.spice]} v]} { set why " ($v)"; set v "" } else { set why "" }
            if {$v ne ""} continue
            if {![pv::listed $triples $id $cn *]} { lappend missing "$id $cn$why" }
        }
    }
    check "ci.every_row_measured_or_listed ([llength $spec] rows at [llength [form_cols short]] corners)" [expr {![llength $missing]}] $missing
}

# ---- the kit's folders after every step of this run: unchanged since its start
if {$kit_at_start eq "" || [catch {pv::tree_snapshot $::env(PDK_ROOT)} kit_at_end]} {
    check kit.unchanged_by_the_run 0 "no snapshot of $::env(PDK_ROOT)"
} else {
    set d [pv::tree_diff $kit_at_start $kit_at_end]
    check "kit.unchanged_by_the_run ([llength $kit_at_end] files and folders under \$PDK_ROOT)" [expr {![llength $d]}] [join [lrange $d 0 9] "; "]
}

# ---- the time table: each step's wall time (from its start, seconds into the run) and CPU time,
# and the whole run's. CI's time is a figure measured on a two-core machine (README, "CI time"),
# not a gate: a run's seconds depend on the machine and its load.
set twall [expr {[clock seconds] - $t_run0}]
set own [expr {[self_cpu 0] - $own0}]
dict set steps "test runner" [dict create t0 0 wall $twall cpu [expr {max(0.0, $own)}] what "this process after the harness: reading results, cross-checks, judging"]
set tcpu 0.0
puts ""
puts "time table ([pv::ncpu] cores; wall and CPU seconds; a step's CPU counts every process it waited for):"
puts [format "  %-16s %7s %7s %8s  %s" step start wall cpu what]
foreach name [lsort -command {apply {{a b} {
        set x [dict get $::steps $a t0]; set y [dict get $::steps $b t0]
        expr {$x < $y ? -1 : $x > $y ? 1 : 0}}}} [dict keys $steps]] {
    set d [dict get $steps $name]
    if {![dict exists $d wall]} { puts [format "  %-16s %7.0f %7s %8s  %s (not waited for)" $name [dict get $d t0] - - [dict get $d what]]; continue }
    set tcpu [expr {$tcpu + [dict get $d cpu]}]
    puts [format "  %-16s %7.0f %7.0f %8.0f  %s" $name [dict get $d t0] [dict get $d wall] [dict get $d cpu] [dict get $d what]]
}
puts [format "  %-16s %7s %7d %8.0f  (CPU over wall: %.2f of %d cores busy)" total "" $twall $tcpu [expr {$tcpu/max(1,$twall)}] [pv::ncpu]]

if {$nmiss} { puts "\n$nmiss listed misses (the MISS lines above: failing test cases that the unmet list names)" }
# ---- the unmet list, in full, just before the count
puts ""
foreach l [pv::format_unmet $unmet] { puts $l }
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
