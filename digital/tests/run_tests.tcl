#!/usr/bin/env tclsh
# run_tests.tcl -- peakvolt digital test runner (called by `make -C digital test`)
# Run from digital/. Every check prints "PASS name" or "FAIL name"; the last
# line is "N passed, N failed" and the exit status is 1 if any check failed.
# A planted-fault check PASSES only when the faulty build's own test reports
# FAIL (a compile error or a missing verdict does not count as caught). The planted design
# faults are patches (tests/faults/digital_*.patch from the repository's top), each applied with
# patch -p1 to a copy of the repository in build/faults/<module>/ and tested there; a patch that
# does not apply fails every check of its copy. The static timing's cases at the limits are
# patches of sta/pv_ctrl.sdc (tests/sta_patches.tcl), applied the same way.
set pdk  $::env(PDK_ROOT)
# the kit as it is before the suite: nothing the suite runs may write under it (checked at the end)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools pv.tcl]
if {[catch {pv::tree_snapshot $pdk} kit0]} { set kit0 "" }
set cellv $pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set npass 0
set nfail 0

proc verdict {ok name {detail ""}} {
    global npass nfail
    if {$ok} { incr npass; puts "PASS $name" } else {
        incr nfail; puts "FAIL $name"
        if {$detail ne ""} { puts "     $detail" }
    }
}

# compile + run one Icarus test; returns PASS, FAIL or ERROR (+ last line)
proc icarus {tb srcs defs} {
    set exe build/sim_[pid]
    set cmd [list iverilog -g2005 -o $exe]
    foreach d $defs { lappend cmd $d }
    lappend cmd tests/cases/tb_$tb.v
    foreach s $srcs { lappend cmd $s }
    if {[catch {exec {*}$cmd 2>@1} msg]} { return [list ERROR "compile: [string range $msg 0 300]"] }
    if {[catch {exec vvp -n $exe 2>@1} out]} { set out $out }
    file delete $exe
    foreach line [lreverse [split $out \n]] {
        if {[regexp "^(PASS|FAIL) $tb\\M" $line -> v]} { return [list $v $line] }
    }
    return [list ERROR "no verdict: [string range $out end-300 end]"]
}

proc expect {tb label srcs defs want} {
    lassign [icarus $tb $srcs $defs] got line
    if {$want eq "PASS"} {
        verdict [expr {$got eq "PASS"}] "$label" $line
    } else {
        verdict [expr {$got eq "FAIL"}] "$label (planted fault caught)" $line
    }
}

# ---- the planted design faults: copies of the repository with a patch applied, never these
# sources (pv::patched_copy: the repository's tracked files, each patch applied without fuzz).
# pv_ctrl's copy carries all three, as its faulty build always did.
set fdir [file join $pv::root tests faults]
array set fpatch {
    serial_reg {digital_serial_reg_shift_through.patch}
    clk_gate   {digital_clk_gate_raw_request.patch}
    reg_loop   {digital_reg_loop_run_follows_cmp.patch}
    pv_ctrl    {digital_serial_reg_shift_through.patch digital_clk_gate_raw_request.patch digital_reg_loop_run_follows_cmp.patch}
}
# module m's copy, made once: {"" <its digital/>} or {<why not> ""}
proc fcopy {m} {
    global fpatch fcache fdir
    if {![info exists fcache($m)]} {
        set dir build/faults/$m
        if {[catch {pv::patched_copy $dir [lmap p $fpatch($m) {file join $fdir $p}]} e]} {
            set fcache($m) [list "copy with $fpatch($m): $e" ""]
        } else {
            file mkdir $dir/digital/build
            set fcache($m) [list "" [file normalize $dir/digital]]
        }
    }
    return $fcache($m)
}
# a command run in module m's copy (its digital/ the working folder): its result, {ERROR why}
# when the copy could not be made or the command failed
proc in_fcopy {m cmd} {
    lassign [fcopy $m] err dir
    if {$err ne ""} { return [list ERROR $err] }
    set here [pwd]; cd $dir
    set rc [catch {uplevel #0 $cmd} out]
    cd $here
    if {$rc == 1} { return [list ERROR $out] }
    return $out
}
# a fault check: test tb on module m's copy must report FAIL
proc fexpect {m tb label srcs defs} {
    lassign [in_fcopy $m [list icarus $tb $srcs $defs]] got line
    verdict [expr {$got eq "FAIL"}] "$label (planted fault caught)" $line
}
# the copy's own synthesis (its synth.tcl through its Makefile), once
proc fsynth {} {
    if {[file exists build/synth.stamp]} { return }
    if {[catch {exec make synth 2>@1} e]} { error "make synth in the copy: [string range $e end-300 end]" }
}
# a gate-level fault check: the copy's netlist of m with the kit's cell models
proc fgate {m} {
    global cells gldefs
    fsynth
    icarus $m [concat [list build/${m}_gl.v] $cells] $gldefs
}
# a co-simulation fault check: the copy's shared object (its Makefile's target), then the bench
proc fcosim {target dir bench so} {
    if {[catch {exec make $target 2>@1} e]} { return [list ERROR "make $target in the copy: [string range $e end-300 end]"] }
    cosim $dir $bench $so
}

file mkdir build
set rtl(serial_reg) {serial_reg.v}
set rtl(clk_gate)   {clk_gate.v}
set rtl(reg_loop)   {pv_icg.v reg_loop.v}
set rtl(pv_ctrl)    {serial_reg.v clk_gate.v pv_icg.v reg_loop.v pv_ctrl.v}
set mods {serial_reg clk_gate reg_loop pv_ctrl}

# ---- 1. RTL unit tests and their planted faults (the patched copies) ----
foreach m $mods {
    expect $m "rtl $m" $rtl($m) {} PASS
    fexpect $m $m "rtl $m fault" $rtl($m) {}
}
# reg_loop at corner parameter values
foreach {tag p} {
    small {-DP_N_INIT=1 -DP_K=2 -DP_N_REF=1 -DP_N_BLANK=1}
    odd   {-DP_N_INIT=2 -DP_K=1 -DP_N_REF=3 -DP_N_BLANK=1}
} {
    expect reg_loop "rtl reg_loop $tag" $rtl(reg_loop) $p PASS
    fexpect reg_loop reg_loop "rtl reg_loop $tag fault" $rtl(reg_loop) $p
}

# ---- 1b. the clock-gated reg_loop against its ungated reference (formal, tests/equiv.tcl) ----
# sby (abc pdr, multiclock): from reset, at every clock phase, every output and the registers
# sync, state, cnt, pcnt of reg_loop.v (gated) equal those of tests/reg_loop_ungated.v, in every
# reachable state (a proof, no bound), at the default parameters and the unit tests' two corner
# sets. Planted (on a copy of reg_loop.v): a gate enable that misses a change must give FAIL with
# a trace from reset (an ERROR or an unfinished proof is not a catch).
source tests/equiv.tcl
foreach {tag p} {
    default {N_INIT 8 K 8 N_REF 2 N_BLANK 2}
    small   {N_INIT 1 K 2 N_REF 1 N_BLANK 1}
    odd     {N_INIT 2 K 1 N_REF 3 N_BLANK 1}
} {
    set r [eqv::run build/equiv/$tag -params $p]
    verdict [expr {[dict get $r status] eq "PASS"}] "equiv reg_loop gated = ungated reference, $tag ($p): ports and registers equal at every clock, proved for every reachable state" \
        "[dict get $r status]: [dict get $r detail]"
}
foreach {tag old new what} {
    plant_a "wire gate_a = !en || !in_reg || (pcnt == PMAX);" "wire gate_a = !en || !in_reg;"
        "group A's enable without pcnt == PMAX (the step into PRE)"
    plant_b "(&pcnt\[PL-1:0\])" "(&pcnt\[PL:0\])"
        "group B's enable waiting for pcnt\[2\] too"
} {
    set r [eqv::run build/equiv/$tag -edit [list $old $new]]
    set ok [expr {[dict get $r status] eq "FAIL" && [dict get $r step] ne ""}]
    verdict $ok "equiv planted: $what fails[expr {$ok ? " (trace from reset, step [dict get $r step], clock [expr {[dict get $r step]/2}])" : ""}]" \
        "[dict get $r status]: [dict get $r detail]"
}

# ---- 2. gate-level (Yosys netlists, sky130_fd_sc_hd functional models); the faults: the
# netlists synth.tcl writes in the patched copies ----
set gldefs {-DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE_LEVEL}
set cells [list $cellv/primitives.v $cellv/sky130_fd_sc_hd.v]
foreach m $mods {
    set net build/${m}_gl.v
    if {![file exists $net]} { verdict 0 "gate $m" "missing $net (make synth failed?)" } else {
        expect $m "gate $m" [concat [list $net] $cells] $gldefs PASS
    }
    lassign [in_fcopy $m [list fgate $m]] got line
    verdict [expr {$got eq "FAIL"}] "gate $m fault (planted fault caught)" $line
}

# ---- 2b. the gate-level SPICE view (pv_ctrl_gl.spice, kit cells by reference) ----
# up to date: written again from this synthesis it is the committed file, line for line
source tests/spice2v.tcl
if {[catch {exec tclsh gl2spice.tcl build/pv_ctrl_gl.json pv_ctrl build/pv_ctrl_gl_now.spice 2>@1} msg]} {
    verdict 0 "gate-level spice view up to date" $msg
} else {
    set fh [open pv_ctrl_gl.spice]; set a [read $fh]; close $fh
    set fh [open build/pv_ctrl_gl_now.spice]; set b [read $fh]; close $fh
    verdict [expr {$a eq $b}] "gate-level spice view up to date" "pv_ctrl_gl.spice differs from the synthesis: make -C digital glspice"
}
# the view read back as Verilog (by pin names from the kit's SPICE headers) passes the RTL's test;
# planted: one flop's D tied to ground in the view must fail it
set fh [open pv_ctrl_gl.spice]; set t [read $fh]; close $fh
set ok [regexp -line -indices {^X\S+ (\S+) (\S+) .*sky130_fd_sc_hd__dfrtp_1$} $t -> - dpos]
set tf [string replace $t {*}$dpos VGND]
set fh [open build/pv_ctrl_gl_fault.spice w]; puts -nonewline $fh $tf; close $fh
foreach {sp want lab} {pv_ctrl_gl.spice PASS "gate-level spice view" build/pv_ctrl_gl_fault.spice FAIL "gate-level spice view, a flop's D grounded"} {
    if {[catch {spice2v $sp build/pv_ctrl_back.v} msg]} { verdict 0 $lab $msg; continue }
    expect pv_ctrl $lab [concat build/pv_ctrl_back.v $cells] $gldefs $want
}

# ---- 3. d_cosim port order: generated header == documented declaration order ----
proc vlports {dir} {
    set r {}
    foreach h {inputs.h outputs.h} {
        set f [glob -nocomplain $dir/*_obj_dir/$h]
        if {$f eq ""} { return MISSING }
        set fh [open [lindex $f 0]]; set t [read $fh]; close $fh
        foreach {- n} [regexp -all -inline {VL_DATA\(\d+,(\w+),} $t] { lappend r $n }
    }
    return $r
}
foreach {dir want} {
    build/cosim  {sclk strobe rst_n sdi sdo sel reg_trim osc_trim}
    build/pv_ctrl {clk rst_n sclk strobe en cmp sdi phi1 phi2 run div_rst ready sdo sel reg_trim osc_trim}
} {
    set got [vlports $dir]
    verdict [expr {$got eq $want}] "cosim port order [file tail $dir]" "got: $got"
}

# ---- 4. ngspice co-simulation bench (nominal must pass, the patched copy's build must fail) ----
# bench: a bench of bench/, or a path to a bench file (a planted variant); edit: a string
# map applied to the bench text (planted faults in the stimulus)
proc cosim {dir bench so {edit {}}} {
    global pdk
    if {![file exists $dir/$so]} { return [list ERROR "missing $dir/$so"] }
    set fh [open bench/$bench.sp]; set t [read $fh]; close $fh
    if {[llength $edit]} {
        set t2 [string map $edit $t]
        if {$t2 eq $t} { return [list ERROR "planted edit did not apply: $edit"] }
        set t $t2
    }
    set fh [open $dir/$bench.sp w]; puts -nonewline $fh $t; close $fh
    file copy -force $pdk/sky130A/libs.tech/combined/spinit $dir/.spiceinit
    # one thread per ngspice run (ngspice otherwise starts two OpenMP threads)
    set fh [open $dir/.spiceinit a]; puts $fh "set num_threads=1"; close $fh
    set fh [open $dir/pdk.inc w]
    puts $fh ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $fh ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $fh
    file delete $dir/$bench.result
    set here [pwd]; cd $dir
    set nrc [catch {exec ngspice -b $bench.sp > $bench.log 2>@1} nmsg]
    cd $here
    if {![file exists $dir/$bench.result]} {
        return [list ERROR "no result file $dir/$bench.result[expr {$nrc ? " (ngspice: [string range [string trim $nmsg] 0 200])" : ""}], see $dir/$bench.log"]
    }
    set fh [open $dir/$bench.result]; set t [string trim [read $fh]]; close $fh
    set last [lindex [split $t \n] end]
    if {[regexp "^(PASS|FAIL) $bench" $last -> v]} { return [list $v $last] }
    return [list ERROR $last]
}
foreach {m dir bench so label} {
    serial_reg build/cosim   cosim_serial  serial_reg.so "cosim serial_reg"
    pv_ctrl    build/pv_ctrl cosim_pv_ctrl pv_ctrl.so    "cosim pv_ctrl"
} {
    lassign [cosim $dir $bench $so] got line
    verdict [expr {$got eq "PASS"}] [expr {$m eq "pv_ctrl" ? "$label smoke" : "$label + sky130 inverters"}] $line
    lassign [in_fcopy $m [list fcosim $dir/$so $dir $bench $so]] got line
    verdict [expr {$got eq "FAIL"}] "$label fault (planted fault caught)" $line
}
# planted: EN held low, so div_rst never falls, phi1 never rises and ready never comes: the
# bench's meas lines find nothing and it must FAIL (a meas that finds nothing is never a pass)
file mkdir build/pv_ctrl_nomeas
catch {file copy -force build/pv_ctrl/pv_ctrl.so build/pv_ctrl_nomeas/}
lassign [cosim build/pv_ctrl_nomeas cosim_pv_ctrl pv_ctrl.so \
    {"ven   en     0 pwl(0 0 20n 0 20.1n 1.8)" "ven   en     0 0"}] got line
verdict [expr {$got eq "FAIL"}] "cosim pv_ctrl meas finds nothing (EN held low) fails" $line

# ---- 5. static timing (OpenSTA: sta/run_sta.tcl, sta/pv_ctrl.sdc; sta/README.md) ----
# spec/spec.txt: a row's columns, a condition's value
proc spec_row {id} {
    set fh [open ../spec/spec.txt]; set t [read $fh]; close $fh
    foreach l [split $t \n] {
        set c [lmap x [split $l |] {string trim $x}]
        if {[lindex $c 0] eq $id} { return $c }
    }
    return ""
}
proc spec_cond {name} { lindex [spec_row @$name] 1 }
proc sdc_num {re} {
    set fh [open sta/pv_ctrl.sdc]; set t [read $fh]; close $fh
    if {[regexp -line $re $t -> v]} { return $v }
    return ""
}
# run_sta at a corner into build/sta/<tag>: {rc result-dict message}; a result.txt that
# pv::sta_read refuses (a figure missing, not a finite number) is a failed run (rc 1, its cause)
proc run_sta {corner tag args} {
    file delete -force build/sta/$tag
    set rc [catch {exec tclsh sta/run_sta.tcl -corner $corner -out build/sta/$tag {*}$args 2>@1} msg]
    set r [dict create]
    if {[file exists build/sta/$tag/result.txt] && [catch {pv::sta_read build/sta/$tag/result.txt} r]} {
        set msg "$r\n$msg"; set r [dict create]; set rc 1
    }
    return [list $rc $r $msg]
}
# the same with environment variables set for the run (name value ...: PATH, PDK_ROOT)
proc run_sta_env {envs corner tag args} {
    set save {}
    foreach {k v} $envs { if {[info exists ::env($k)]} { lappend save $k $::env($k) }; set ::env($k) $v }
    set rv [run_sta $corner $tag {*}$args]
    foreach {k v} $envs { unset -nocomplain ::env($k) }
    foreach {k v} $save { set ::env($k) $v }
    return $rv
}
# (a) the constraints are the spec's: period 1/max(f_clk), corners @sta_corners, derates @sta_derate
set fmax [lindex [spec_row f_clk] 4]
set per [sdc_num {^create_clock -name clk -period (\S+)}]
verdict [expr {$fmax ne "" && $per ne "" && abs($per*1e-9*$fmax - 1) < 1e-9
    && abs([spec_cond sta_period]*$fmax - 1) < 1e-9}] \
    "sta SDC clock period $per ns = 1/max(f_clk) ($fmax Hz) = @sta_period" "SDC $per ns, @sta_period [spec_cond sta_period]"
set derate [list [sdc_num {^set_timing_derate -late (\S+)}] [sdc_num {^set_timing_derate -early (\S+)}]]
verdict [expr {$derate eq [spec_cond sta_derate]}] "sta SDC derates (late early) $derate = @sta_derate" "@sta_derate: [spec_cond sta_derate]"
set corners [spec_cond sta_corners]
# (the choosing step of sta.tcl's worst figures, and the finite-number test of read_pairs)
source sta/worst.tcl
# (b) every corner: result has its four lines, setup and hold slack >= 0, period the SDC's
set okc {}
foreach c $corners {
    lassign [run_sta $c $c] rc r msg
    set have [expr {[llength [lmap k {setup_slack hold_slack period crit_path_delay} {expr {[dict exists $r $k] ? 1 : [continue]}}]] == 4}]
    if {$have} { lappend okc $c; set res($c) $r }
    set txt [expr {$have ? [format "setup %.3f ns, hold %.3f ns, crit path %.3f ns" [expr {[dict get $r setup_slack]*1e9}] \
        [expr {[dict get $r hold_slack]*1e9}] [expr {[dict get $r crit_path_delay]*1e9}]] : "no result"}]
    verdict [expr {$rc == 0 && $have && [dict get $r setup_slack] >= 0 && [dict get $r hold_slack] >= 0
        && abs([dict get $r period]/($per*1e-9) - 1) < 1e-9}] "sta $c slack >= 0 ($txt)" $msg
}
verdict [expr {[llength $corners] == 3 && $okc eq $corners}] "sta corners run = @sta_corners ($corners)" "ran: $okc"
# (b2) the clock and cmp figures in use (sta.tcl's inuse.txt: OpenSTA's source latency of each
# edge, the clock's transition at the pins of a path launched by each edge, the transition at
# the pin cmp drives) are the corner's ngspice figures (digital/sta/clock.sp's result.txt),
# edge by edge, to their rounding (0.1 ps); none is typed in the SDC. A copy of a corner's
# clock.sdc with the clock's rise and fall transitions swapped must fail the same comparison.
# "name number" lines of a file (blank and '#' lines aside): a dict; an error naming the file
# when it is missing, holds no figure, or has a line that is not a name and a finite number
proc read_pairs {f} {
    set d [dict create]
    if {[catch {open $f} fh]} { error "cannot read $f: $fh" }
    set n 0
    while {[gets $fh l] >= 0} {
        incr n
        if {[regexp {^\s*(#|$)} $l]} continue
        if {[catch {llength $l} k] || $k != 2 || ![stw::finite [lindex $l 1]]} { close $fh; error "$f:$n: not a 'name number' line: $l" }
        dict set d {*}$l
    }
    close $fh
    if {![dict size $d]} { error "$f holds no figure" }
    return $d
}
proc inuse_vs_bench {inuse bench} {
    set bad {}
    foreach k {ck_lat_rise ck_lat_fall ck_tr_rise ck_tr_fall cmp_tr_rise cmp_tr_fall} {
        if {![dict exists $inuse $k] || ![dict exists $bench $k]} { lappend bad "$k missing"; continue }
        if {abs([dict get $inuse $k] - [dict get $bench $k]) > 1e-13} { lappend bad "$k in use [dict get $inuse $k], bench [dict get $bench $k]" }
    }
    return $bad
}
set sdctxt [read [set fh [open sta/pv_ctrl.sdc]]]; close $fh
verdict [expr {![regexp -line {^\s*set_clock_(transition|latency)\s.*get_clocks clk\M} $sdctxt] && ![regexp -line {^\s*set_input_transition\s.*\mcmp\M} $sdctxt]}] \
    "sta SDC types no transition or latency of clk and no transition of cmp (clock.sdc holds the bench's)"
foreach c $corners {
    if {[catch {list [read_pairs build/sta/$c/inuse.txt] [read_pairs build/sta/clock_$c/result.txt]} io]} {
        set bad [list $io]; set t {}
    } else {
        lassign $io t b
        set bad [inuse_vs_bench $t $b]
    }
    set txt [expr {[dict size $t] ? [join [lmap {k v} $t {format "%s %.3f" $k [expr {$v*1e9}]}] {, }] : "none"}]
    verdict [expr {![llength $bad]}] "sta $c clock in use = ngspice (digital/sta/clock.sp), ns: $txt" [join $bad {; }]
}
set c0 ss_n40C_1v60
if {[file exists build/sta/$c0/clock.sdc]} {
    set ck [read [set fh [open build/sta/$c0/clock.sdc]]]; close $fh
    regexp -line {^set_clock_transition -rise (\S+) } $ck -> tr; regexp -line {^set_clock_transition -fall (\S+) } $ck -> tf
    regexp -line {^set_input_transition -rise (\S+) } $ck -> cr
    set sw [regsub -line {^set_clock_transition -fall \S+ } [regsub -line {^set_clock_transition -rise \S+ } $ck "set_clock_transition -rise $tf "] "set_clock_transition -fall $tr "]
    set fh [open build/sta/swap.sdc w]; puts -nonewline $fh $sw; close $fh
    lassign [run_sta $c0 planted_swap -clock build/sta/swap.sdc] rc r msg
    # (caught only by the comparison itself, naming the two swapped figures: an unreadable
    # inuse.txt is not a catch)
    if {[catch {inuse_vs_bench [read_pairs build/sta/planted_swap/inuse.txt] [read_pairs build/sta/clock_$c0/result.txt]} d]} {
        set ok 0; set d "$d\n$msg"
    } else {
        set ok [expr {[lsort [lmap x $d {lindex $x 0}]] eq {ck_tr_fall ck_tr_rise}}]
    }
    verdict $ok "sta planted: clock transitions rise $tf / fall $tr ns swapped, the in-use comparison fails naming ck_tr_rise and ck_tr_fall" $d
    # (b3) planted: each transition 0.01 ns past the least Liberty max_transition of its pins
    # (1.5 ns) fails the run; all three 0.01 ns inside it pass
    set lim 1.5
    foreach {what re} {"clock rise" {^set_clock_transition -rise \S+ } "clock fall" {^set_clock_transition -fall \S+ } "cmp rise" {^set_input_transition -rise \S+ }} {
        set cmd [lindex [regexp -inline -line -- $re $ck] 0]
        set words [lrange $cmd 0 end-1]
        set fh [open build/sta/past.sdc w]; puts -nonewline $fh [regsub -line -- $re $ck "$words [expr {$lim + 0.01}] "]; close $fh
        lassign [run_sta $c0 planted_past -clock build/sta/past.sdc] rc r msg
        # the one figure past its limit among good ones, named: its pins and no other (the clock's:
        # the clock gates' CLK pins; cmp's: the one D pin it drives)
        set pins [lmap {- p} [regexp -all -inline -line {^\s*(\S+)\s+\S+\s+\S+\s+\S+ \(VIOLATED\)} $msg] {set p}]
        set named [expr {[string match cmp* $what] ? [llength $pins] == 1 && [string match */D [lindex $pins 0]]
                                                   : [llength $pins] >= 1 && [llength [lsearch -all -not $pins */CLK]] == 0}]
        verdict [expr {$rc != 0 && ![file exists build/sta/planted_past/result.txt] && [string match *max_transition* $msg] && $named}] \
            "sta planted: $what transition [expr {$lim + 0.01}] ns (0.01 past the Liberty's $lim) fails, naming its pins ([join $pins {, }])" $msg
    }
    set in $ck
    foreach re {{^set_clock_transition -rise \S+ } {^set_clock_transition -fall \S+ } {^set_input_transition -rise \S+ }} {
        set words [lrange [lindex [regexp -inline -line -- $re $in] 0] 0 end-1]
        set in [regsub -line -- $re $in "$words [expr {$lim - 0.01}] "]
    }
    set fh [open build/sta/inside.sdc w]; puts -nonewline $fh $in; close $fh
    lassign [run_sta $c0 planted_inside -clock build/sta/inside.sdc] rc r msg
    verdict [expr {$rc == 0 && [dict exists $r setup_slack]}] "sta planted: clock rise, fall and cmp rise transitions [expr {$lim - 0.01}] ns (inside) pass" $msg
    lassign [run_sta $c0 bad -clock build/sta/nonexistent.sdc] rc r msg
    verdict [expr {$rc != 0 && [string match *clock* $msg] && ![file exists build/sta/bad/result.txt]}] "sta missing clock constraints refused" $msg
} else { verdict 0 "sta planted clock figures" "no clock.sdc at $c0" }
# (c), (c2): the cases at the limits, patches of sta/pv_ctrl.sdc (tests/sta_patches.tcl: the
# past ones in tests/faults/, must fail; the inside ones in tests/cases/, must pass), each applied
# to a copy of the repository in build/faults/sta_<case>/ and timed with run_sta.tcl -sdc <the
# copy's SDC>. Each patch holds a fixed number: it must also still sit on its side of the limit
# computed from the slack measured above at its corner, no farther than twice the distance it was
# written at (stp::check), or the check fails naming the patch to write again.
# (c) the clock period. Slack falls linearly with the period, by all of it on a full-period path
# and by half on a half-period one (phi1/phi2, e1), so the minimum period lies in P - 2*s .. P - s
# (P, s: period and worst setup slack at ss -40 C). Just below the lower end (0.05 ns; the
# critical path's own limit when it is a half-period path) and below the critical path's delay
# (0.98 times it), the setup slack must be negative; just above the upper end (0.05 ns), >= 0.
# (c2) the hold check at ff -40 C (the hold corner): the SDC's hold uncertainty raised by the worst
# hold slack plus 0.02 ns must make it negative; by the slack less 0.02 ns it must stay >= 0.
source tests/sta_patches.tcl
set hu [sdc_num {^set_clock_uncertainty -hold (\S+) }]
proc sta_case {name} {
    global res hu
    set c [stp::get $name corner]; set f [stp::get $name file]; set want [stp::get $name want]
    set slk [expr {[stp::get $name knob] eq "period" ? "setup_slack" : "hold_slack"}]
    set bad {}
    if {[catch {stp::number $name} v]} { lappend bad $v; set v ? }
    if {![info exists res($c)]} { lappend bad "no result at $c" } elseif {$hu eq ""} { lappend bad "no hold uncertainty in the SDC" } elseif {$v ne "?"} {
        if {[catch {stp::check $name [stp::figures $res($c) $hu]} chk]} { lappend bad $chk } elseif {![lindex $chk 0]} { lappend bad [lindex $chk 3] }
    }
    set sl none
    if {[catch {pv::patched_copy build/faults/sta_$name [list [file join $pv::root $f]]} e]} { lappend bad $e } else {
        lassign [run_sta $c sta_$name -sdc build/faults/sta_$name/digital/sta/pv_ctrl.sdc -clock build/sta/$c/clock.sdc] rc r msg
        if {[dict exists $r $slk]} { set sl [format %.3f [expr {[dict get $r $slk]*1e9}]] }
        if {!($rc == 0 && [dict exists $r $slk] && ($want eq "neg" ? [dict get $r $slk] < 0 : [dict get $r $slk] >= 0))} {
            lappend bad "run_sta at $c on [file tail $f]: exit $rc, $slk $sl ns: $msg"
        }
    }
    set end [expr {$want eq "neg" ? "< 0 (caught)" : ">= 0"}]
    if {[stp::get $name knob] eq "period"} {
        set lab "sta planted period [expr {$v eq "?" ? $v : [format %.3f $v]}] ns ([stp::get $name label], [file tail $f]): setup slack $sl ns $end"
    } else {
        set lab "sta planted hold uncertainty $v ns at $c ([file tail $f]): hold slack $sl ns $end"
    }
    verdict [expr {![llength $bad]}] $lab [join $bad "\n     "]
}
foreach name [stp::names] { sta_case $name }
# (d) a wrong corner name and a missing netlist: exit != 0 with a message, no result.txt
lassign [run_sta nokit_tt bad] rc r msg
verdict [expr {$rc != 0 && [string match *corner* $msg] && ![file exists build/sta/bad/result.txt]}] "sta bad corner nokit_tt refused" $msg
lassign [run_sta $c0 bad -netlist build/nonexistent_gl.v -clock build/sta/$c0/clock.sdc] rc r msg
verdict [expr {$rc != 0 && [string match *netlist* $msg] && ![file exists build/sta/bad/result.txt]}] "sta missing netlist refused" $msg
# (e) independent check: the clk domain's longest flop-to-flop path (sta.tcl's path.txt at
# ss -40 C) in ngspice, the kit's cells extracted from their layouts by magic (sta/xcheck.tcl).
# STA's arrival without its late derate against the simulated clock-to-D time: within 35 %;
# a doubled STA figure must fail the same comparison.
source sta/xcheck.tcl
set tol 0.35
if {[catch {
    set fh [open build/sta/$c0/path.txt]; set pt [read $fh]; close $fh
    if {![regexp -line {^arrival (\S+)} $pt -> arr] || ![stw::finite $arr]} { error "build/sta/$c0/path.txt: no finite 'arrival' line" }
    set sta_d [expr {$arr/[lindex $derate 0]}]
    set sim [stx::run build/sta/xcheck build/sta/$c0/path.txt [expr {[dict get [read_pairs build/sta/clock_$c0/result.txt] ck_tr_rise]*1e9}] ext]
    set sim_d [dict get $sim t_d]
} msg]} {
    verdict 0 "sta cross-check (ngspice) of the longest path" $msg
} else {
    set dev [expr {($sim_d - $sta_d)/$sta_d}]
    verdict [expr {abs($dev) <= $tol}] [format "sta cross-check: longest path clock-to-D, STA %.3f ns (underated), ngspice %.3f ns (%+.0f %%, tolerance %.0f %%)" \
        [expr {$sta_d*1e9}] [expr {$sim_d*1e9}] [expr {100*$dev}] [expr {100*$tol}]]
    verdict [expr {abs(($sim_d - 2*$sta_d)/(2*$sta_d)) > $tol}] "sta cross-check: a doubled STA figure fails it"
}

# ---- 6. the static timing's inputs removed and garbled, one bad item among good ones, the
# worst values, one thread per ngspice deck, a failed build step
# (shared by the checks below: the run above's files, a writer, a complete result.txt)
set ck0 build/sta/$c0/clock.sdc
set sdc0 [read [set fh [open sta/pv_ctrl.sdc]]]; close $fh
set net0 build/pv_ctrl_gl.v
file mkdir build/sta/in
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set good "setup_slack 8e-09\nhold_slack 6e-10\nperiod 2.5e-08\ncrit_path_delay 2.8e-09\ngating_setup_slack 2e-08\ngating_hold_slack 1e-09\n"
# Each run below gives run_sta.tcl one broken input at ss -40 C (the clock constraints of the run
# above: no ngspice); each must exit non-zero, leave no result.txt and name the cause.
proc sta_refused {tag rv pat} {
    lassign $rv rc r msg
    expr {$rc != 0 && ![dict size $r] && ![file exists build/sta/$tag/result.txt] && [string match -nocase $pat $msg]}
}
# the SDC: removed, empty, a line garbled (an option misspelt), every clock removed
set cases [list \
    removed    build/sta/in/none.sdc "" {*missing -sdc file*none.sdc*} \
    empty      build/sta/in/empty.sdc "" {*empty -sdc file*empty.sdc*} \
    garbled    build/sta/in/garbled.sdc [regsub -line {^(create_clock -name clk) -period } $sdc0 {\1 -peri0d }] {*SDC*garbled.sdc*peri0d*} \
    "no clock" build/sta/in/noclock.sdc [regsub -all -line {^create_clock .*$} $sdc0 ""] {*SDC*noclock.sdc*clk*}]
foreach {what f txt pat} $cases {
    if {$what ne "removed"} { writef $f $txt }
    if {$what eq "garbled" && $txt eq $sdc0} { verdict 0 "sta input: SDC garbled" "the planted edit did not apply"; continue }
    set rv [run_sta $c0 inputs -sdc $f -clock $ck0]
    verdict [sta_refused inputs $rv $pat] "sta input: the SDC $what fails, naming it" [lindex $rv 2]
}
# the gate-level netlist: removed (above, 'sta missing netlist refused'), empty, cut in half
set nt [read [set fh [open $net0]]]; close $fh
writef build/sta/in/empty_gl.v ""
writef build/sta/in/half_gl.v [string range $nt 0 [expr {[string length $nt]/2}]]
foreach {what f pat} {empty build/sta/in/empty_gl.v {*empty -netlist file*} truncated build/sta/in/half_gl.v {*netlist*half_gl.v*}} {
    set rv [run_sta $c0 inputs -netlist $f -clock $ck0]
    verdict [sta_refused inputs $rv $pat] "sta input: the netlist $what fails, naming it" [lindex $rv 2]
}
# the corner's Liberty (run_sta.tcl: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/
# sky130_fd_sc_hd__<corner>.lib): a kit of links in build/ (never the kit itself) whose corner
# file is missing, then cut to its first third
set fk [file normalize build/sta/in/kit]
file delete -force $fk
set libd sky130A/libs.ref/sky130_fd_sc_hd/lib
file mkdir $fk/$libd $fk/sky130A/libs.ref/sky130_fd_sc_hd
file link -symbolic $fk/sky130A/libs.ref/sky130_fd_sc_hd/spice $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice
foreach l [glob -directory $pdk/$libd *.lib] {
    if {[file tail $l] ne "sky130_fd_sc_hd__$c0.lib"} { file link -symbolic $fk/$libd/[file tail $l] $l }
}
set rv [run_sta_env [list PDK_ROOT $fk] $c0 inputs -clock $ck0]
verdict [sta_refused inputs $rv "*no Liberty for corner $c0*sky130_fd_sc_hd__$c0.lib*"] "sta input: the corner's Liberty missing fails, naming it" [lindex $rv 2]
set lt [read [set fh [open $pdk/$libd/sky130_fd_sc_hd__$c0.lib]]]; close $fh
writef $fk/$libd/sky130_fd_sc_hd__$c0.lib [string range $lt 0 [expr {[string length $lt]/3}]]
unset lt
set rv [run_sta_env [list PDK_ROOT $fk] $c0 inputs -clock $ck0]
verdict [sta_refused inputs $rv "*Liberty*sky130_fd_sc_hd__$c0.lib*"] "sta input: the corner's Liberty truncated fails, naming it" [lindex $rv 2]
# OpenSTA missing from PATH (the folders of PATH that hold no 'sta'; tclsh by its own path)
set nosta [join [lmap d [split $::env(PATH) :] {expr {[file executable $d/sta] ? [continue] : $d}}] :]
set save $::env(PATH); set ::env(PATH) $nosta
file delete -force build/sta/inputs
set rc [catch {exec [info nameofexecutable] sta/run_sta.tcl -corner $c0 -out build/sta/inputs -clock $ck0 2>@1} msg]
set ::env(PATH) $save
verdict [expr {$rc != 0 && ![file exists build/sta/in/result.txt] && [string match {*sta*not found in PATH*} $msg]}] "sta input: OpenSTA (sta) missing from PATH fails, naming it" $msg
# sta.tcl's result.txt (read by run_sta.tcl and pv::sta_read): a stand-in 'sta' first in PATH
# writes a planted result.txt; missing, empty, a figure missing, not a number, NaN, infinite
set fsd [file normalize build/sta/in/fakesta]
file mkdir $fsd
writef $fsd/sta "#!/bin/sh\n# a stand-in for OpenSTA: writes \$PV_TEST_RESULT as result.txt (none when unset)\nif \[ -n \"\${PV_TEST_RESULT+x}\" \]; then printf '%s' \"\$PV_TEST_RESULT\" > \"\$PV_STA_OUT/result.txt\"; fi\nexit 0\n"
file attributes $fsd/sta -permissions 0755
foreach {what rtxt pat} [list \
    missing        ""                                              {*STA at*failed*no result.txt*} \
    empty          ""                                              {*is empty*} \
    "no hold_slack" [regsub -line {^hold_slack .*\n} $good ""]     {*no hold_slack*} \
    "no gating_hold_slack" [regsub -line {^gating_hold_slack .*\n} $good ""] {*no gating_hold_slack*} \
    "setup_slack not a number" [string map {"setup_slack 8e-09" "setup_slack 8e-09ns"} $good] {*setup_slack*} \
    "hold_slack NaN" [string map {"hold_slack 6e-10" "hold_slack NaN"} $good] {*hold_slack*NaN*} \
    "hold_slack infinite" [string map {"hold_slack 6e-10" "hold_slack Inf"} $good] {*hold_slack*Inf*}] {
    if {$what eq "missing"} { set e [list PATH $fsd:$::env(PATH)] } else { set e [list PATH $fsd:$::env(PATH) PV_TEST_RESULT $rtxt] }
    set rv [run_sta_env $e $c0 inputs -clock $ck0]
    verdict [sta_refused inputs $rv $pat] "sta input: result.txt $what fails, naming it" [lindex $rv 2]
}
# pv::sta_read, the reader of tools/run.tcl's STA rows, on the same planted files: each an error
# naming the cause; the good one read
foreach {what txt pat} [list \
    missing "" {no *} empty "" {*is empty*} \
    "no hold_slack" [regsub -line {^hold_slack .*\n} $good ""] {*hold_slack*} \
    "setup_slack not a number" [string map {"setup_slack 8e-09" "setup_slack abc"} $good] {*setup_slack*} \
    "hold_slack NaN" [string map {"hold_slack 6e-10" "hold_slack NaN"} $good] {*hold_slack*NaN*} \
    "crit_path_delay infinite" [string map {"crit_path_delay 2.8e-09" "crit_path_delay -inf"} $good] {*crit_path_delay*inf*}] {
    set f build/sta/in/read.txt
    file delete $f
    if {$what ne "missing"} { writef $f $txt }
    set rc [catch {pv::sta_read $f} e]
    verdict [expr {$rc == 1 && [string match $pat $e]}] "sta reader: result.txt $what is an error naming it" $e
}
writef build/sta/in/read.txt $good
set rc [catch {pv::sta_read build/sta/in/read.txt} e]
verdict [expr {$rc == 0 && [dict get $e hold_slack] == 6e-10}] "sta reader: a complete result.txt is read" $e
# pv::sta_results: a synthesis that fails makes every corner's rows fail with the cause, never a
# timing of a stale netlist. A copy of the repository whose pv_ctrl.v is garbled and whose
# digital/build holds this run's (stale) netlist; its own pv::sta_results in a child tclsh.
set sc build/faults/sta_synth_fails
if {[catch {
    pv::patched_copy $sc {}
    set h [open $sc/digital/pv_ctrl.v a]; puts $h "garbled ( text"; close $h
    file mkdir $sc/digital/build
    file copy -force $net0 $sc/digital/build/pv_ctrl_gl.v
    set ch [open "|[list [info nameofexecutable]] 2>@1" r+]
    puts $ch "source [file normalize $sc/tools/pv.tcl]; set r \[pv::sta_results\]; puts \"WHY \[list \$pv::sta_why\]\"; puts \"VERDICT \[pv::sta_verdict \[pv::spec_row \[pv::read_spec \$pv::specfile\] sta_setup\]\]\"; exit 0"
    flush $ch
    set out [read $ch]; close $ch
    set why ""; set vd ""
    regexp -line {^WHY (.*)$} $out -> why; regexp -line {^VERDICT (.*)$} $out -> vd
    set why [lindex $why 0]
} e]} { set why ""; set vd ""; set out $e }
set ok [expr {[dict size $why] == [llength $corners] && [llength [lmap c $corners {expr {[dict exists $why $c] && [string match "synthesis failed*" [dict get $why $c]] ? $c : [continue]}}]] == [llength $corners]
    && [lindex $vd 0] eq "NOT MEASURED" && [string match "*synthesis failed*" [lindex $vd 1]]
    && ![file exists $sc/build/sta/$c0/result.txt] && [regexp -line "^static timing at $c0 failed: synthesis failed" $out]}]
verdict $ok "sta rows: a failed synthesis (garbled RTL, a stale netlist in place) fails every corner's rows naming 'synthesis failed', no corner timed" [string range $out 0 600]
# pv::sta_corner: a corner whose run fails has its reason
lassign [pv::sta_corner nokit_tt [file normalize build/sta/in/corner]] r why
verdict [expr {![dict size $r] && [string match "*nokit_tt*bad corner name*" $why]}] "sta rows: a corner whose run fails carries its cause" $why

# One bad corner among good ones (pv::sta_results' figures planted in pv::sta_cache): each row of
# bench @sta (spec/spec.txt: sta_setup, sta_hold, limit min) with one corner 1 ps past its limit,
# the others well inside, must fail naming that corner, for each corner; 1 ps inside passes.
set spec [pv::read_spec $pv::specfile]
set starows [lmap r $spec {expr {[dict get $r bench] eq "@sta" ? $r : [continue]}}]
verdict [expr {[lsort [lmap r $starows {dict get $r measure}]] eq {hold_slack setup_slack}}] "sta rows of spec/spec.txt: setup_slack and hold_slack" [lmap r $starows {dict get $r id}]
proc plant_sta {vals {why {}}} {
    # vals: corner -> {measure value ...}; the other figures of a complete result alongside
    set d [dict create]
    dict for {c v} $vals {
        if {![dict size $v]} { dict set d $c {}; continue }
        dict set d $c [dict merge {setup_slack 5e-9 hold_slack 5e-10 period 2.5e-8 crit_path_delay 3e-9} $v]
    }
    set pv::sta_cache $d; set pv::sta_why $why
}
foreach r $starows {
    set m [dict get $r measure]; set lim [dict get $r min]
    if {$lim eq "" || [dict get $r max] ne ""} { verdict 0 "sta row [dict get $r id]: a lower limit only" "min '$lim' max '[dict get $r max]'"; continue }
    foreach bad $corners {
        foreach {side v want} [list past [expr {$lim - 1e-12}] FAIL inside [expr {$lim + 1e-12}] PASS] {
            set vals [dict create]
            foreach c $corners { dict set vals $c [list $m [expr {$c eq $bad ? $v : $lim + 2e-9}]] }
            plant_sta $vals
            lassign [pv::sta_verdict $r] j det
            lassign [pv::sta_worst $m] wv wc
            set rv [pv::row_value $r {} {} {}]
            verdict [expr {$j eq $want && $wc eq $bad && $rv == $v && ($want eq "PASS" || [string match "*at $bad *" $det])}] \
                "sta row [dict get $r id]: $m 1 ps $side its limit at $bad alone, the other corners inside: $want[expr {$want eq "FAIL" ? ", naming $bad" : ""}]" $det
        }
    }
    # the worst (least) of two unequal corners, in both orders
    lassign [lrange $corners 0 1] ca cb
    foreach {va vb} {1e-9 2e-9 2e-9 1e-9} {
        plant_sta [dict create $ca [list $m $va] $cb [list $m $vb]]
        lassign [pv::sta_worst $m] wv wc
        set exp [expr {$va < $vb ? $ca : $cb}]
        verdict [expr {$wv == min($va, $vb) && $wc eq $exp && [pv::row_value $r {} {} {}] == min($va, $vb)}] \
            "sta row [dict get $r id]: the worst of $ca $va s and $cb $vb s is the least, at $exp" "got $wv at $wc"
    }
    # a corner without figures (its run failed), a NaN figure: not measured, the cause named
    plant_sta [dict create $ca [list $m 1e-9] $cb {}] [dict create $cb "run_sta.tcl -corner $cb: OpenSTA (sta) not found in PATH"]
    lassign [pv::sta_verdict $r] j det
    verdict [expr {$j eq "NOT MEASURED" && [string match "*$cb*not found in PATH*" $det] && [pv::row_value $r {} {} {}] eq ""}] \
        "sta row [dict get $r id]: a corner whose run failed leaves the row not measured, naming the corner and the cause" $det
    plant_sta [dict create $ca [list $m 1e-9] $cb [list $m NaN]]
    lassign [pv::sta_verdict $r] j det
    verdict [expr {$j eq "NOT MEASURED" && [string match "*$cb*NaN*" $det] && [pv::row_value $r {} {} {}] eq ""}] \
        "sta row [dict get $r id]: a NaN figure at one corner leaves the row not measured, naming it" $det
}
unset -nocomplain pv::sta_cache pv::sta_why

# sta.tcl's choosing step (sta/worst.tcl): the longest of two unequal paths and the least of two
# unequal slacks, in both orders; one clock gate 1 ps past 0 among good ones named, for each
# position; an empty list and a NaN refused
foreach {a b} {1.1e-9 2.3e-9 2.3e-9 1.1e-9} {
    set g [stw::greatest [list [list pA $a] [list pB $b]]]
    set l [stw::least [list [list pA $a] [list pB $b]]]
    set eg [expr {$a > $b ? "pA" : "pB"}]; set el [expr {$a < $b ? "pA" : "pB"}]
    verdict [expr {$g eq [list $eg [expr {max($a,$b)}]]}] "sta longest flop-to-flop path: of arrivals $a and $b s the greater ($eg)" $g
    verdict [expr {$l eq [list $el [expr {min($a,$b)}]]}] "sta clock gates' worst slack: of $a and $b s the least ($el)" $l
}
set gates {u_loop.u_icg_a/GATE u_loop.g_b.u_icg_b/GATE u_other/GATE}
foreach bad $gates {
    foreach {side v} {past -1e-12 inside 1e-12} {
        set l [stw::least [lmap gp $gates {list $gp [expr {$gp eq $bad ? $v : 2e-9}]}]]
        verdict [expr {[lindex $l 0] eq $bad && ([lindex $l 1] < 0) == ($side eq "past")}] \
            "sta clock gates: $bad alone 1 ps $side 0, the others inside: the worst names it, [expr {$side eq "past" ? "< 0" : ">= 0"}]" $l
    }
}
foreach {what pairs pat} {empty {} {*nothing*} NaN {{pA 1e-9} {pB NaN}} {pB*NaN*} text {{pA 1e-9} {pB 1ns}} {pB*1ns*}} {
    set rc [catch {stw::least $pairs} e]
    verdict [expr {$rc == 1 && [string match $pat $e]}] "sta worst: a choice over $what is an error naming it" $e
}
# the in-use comparison (b2): one figure 0.2 ps off (past its 0.1 ps) among six alike, each
# side, names it; 0.05 ps off passes
set ref [dict create ck_lat_rise 6e-10 ck_lat_fall 9e-10 ck_tr_rise 2e-10 ck_tr_fall 1e-10 cmp_tr_rise 3e-10 cmp_tr_fall 1e-10]
dict for {k v} $ref {
    foreach {off want} {2e-13 1 -2e-13 1 5e-14 0} {
        set bad [inuse_vs_bench [dict replace $ref $k [expr {$v + $off}]] $ref]
        set ok [expr {$want ? [llength $bad] == 1 && [string match "$k *" [lindex $bad 0]] : ![llength $bad]}]
        verdict $ok "sta clock in use: $k alone [format %+.2f [expr {$off*1e12}]] ps from the bench's [expr {$want ? "fails naming it" : "passes"}]" [join $bad {; }]
    }
}

# One thread per ngspice run: every deck under bench/ and sta/ sets num_threads=1 in its control
# block (the benches that tools/run.tcl builds, ctrl_supply, also get it from pv::run_folder's
# .spiceinit; cosim and the STA's decks from their runners' .spiceinit); a deck with the line
# removed fails the same check
proc deck_threads {t} {
    set in 0; set found 0
    foreach l [split $t \n] {
        if {[regexp -nocase {^\s*\.control\s*$} $l]} { set in 1 } elseif {[regexp -nocase {^\s*\.endc\s*$} $l]} { set in 0 } \
        elseif {$in && [regexp -nocase {^\s*set\s+num_threads\s*=\s*1\s*$} $l]} { set found 1 }
    }
    return $found
}
set decks [lsort [concat [glob -nocomplain bench/*.sp] [glob -nocomplain sta/*.sp]]]
set miss {}
foreach d $decks { set t [read [set fh [open $d]]]; close $fh; if {![deck_threads $t]} { lappend miss $d } }
verdict [expr {[llength $decks] >= 6 && ![llength $miss]}] "every ngspice deck of bench/ and sta/ sets num_threads=1 in its control block ([llength $decks] decks)" "missing in: $miss"
set t [read [set fh [open bench/cosim_serial.sp]]]; close $fh
set t2 [regsub -all -line {^\s*set\s+num_threads\s*=\s*1\s*$} $t "* (removed)"]
verdict [expr {$t2 ne $t && ![deck_threads $t2]}] "a deck without num_threads=1 in its control block fails the thread check"

# A failed build step stops make test, naming the step, before any test runs: copies of the
# repository whose tests/run_tests.tcl only prints a marker; (1) synth.tcl garbled, (2) the
# vlnggen script missing (its synthesis up to date from this run's netlists)
foreach {step edit args} {synth garble {} cosim vlnggen {VLNGGEN=/nonexistent/vlnggen}} {
    set mc build/faults/make_$step
    if {[catch {
        pv::patched_copy $mc {}
        writef $mc/digital/tests/run_tests.tcl "puts {TESTS RAN}\nputs {1 passed, 0 failed}\n"
        if {$edit eq "garble"} {
            set h [open $mc/digital/synth.tcl a]; puts $h "this is not a synthesis command \{"; close $h
        } else {
            file mkdir $mc/digital/build
            foreach f [glob build/*_gl.v build/*_gl.json build/*_stat.txt] { file copy -force $f $mc/digital/build/ }
            writef $mc/digital/build/synth.stamp ""
            file mtime $mc/digital/build/synth.stamp [expr {[clock seconds] + 60}]
        }
        set rc [catch {exec make -C $mc/digital test {*}$args 2>@1} out]
    } e]} { set rc 0; set out $e }
    verdict [expr {$rc != 0 && [string match "*step '$step'*failed*" $out] && ![string match "*TESTS RAN*" $out]}] \
        "make test: a failed '$step' step stops it with a non-zero status, naming the step" [string range $out end-500 end]
}

# (f) the kit's folders unchanged by the suite (the extraction works on copies of its layouts)
if {$kit0 eq "" || [catch {pv::tree_snapshot $pdk} kit1]} {
    verdict 0 "kit unchanged by the suite" "no snapshot of $pdk"
} else {
    set d [pv::tree_diff $kit0 $kit1]
    verdict [expr {![llength $d]}] "kit unchanged by the suite ([llength $kit1] files and folders under \$PDK_ROOT)" [join [lrange $d 0 9] "\n     "]
}

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
