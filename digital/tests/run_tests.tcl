#!/usr/bin/env tclsh
# run_tests.tcl -- peakvolt digital test runner (called by `make -C digital test`)
# Run from digital/. Every check prints "PASS name" or "FAIL name"; the last
# line is "N passed, N failed" and the exit status is 1 if any check failed.
# A planted-fault check PASSES only when the faulty build's own test reports
# FAIL (a compile error or a missing verdict does not count as caught).
set pdk  $::env(PDK_ROOT)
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

file mkdir build
set rtl(serial_reg) {serial_reg.v}
set rtl(clk_gate)   {clk_gate.v}
set rtl(reg_loop)   {reg_loop.v}
set rtl(pv_ctrl)    {serial_reg.v clk_gate.v reg_loop.v pv_ctrl.v}
set mods {serial_reg clk_gate reg_loop pv_ctrl}

# ---- 1. RTL unit tests and their planted faults ----
foreach m $mods {
    expect $m "rtl $m" $rtl($m) {} PASS
    expect $m "rtl $m fault" $rtl($m) {-DPLANT_FAULT} FAIL
}
# reg_loop at corner parameter values
foreach {tag p} {
    small {-DP_N_INIT=1 -DP_K=2 -DP_N_REF=1 -DP_N_BLANK=1}
    odd   {-DP_N_INIT=2 -DP_K=1 -DP_N_REF=3 -DP_N_BLANK=1}
} {
    expect reg_loop "rtl reg_loop $tag" $rtl(reg_loop) $p PASS
    expect reg_loop "rtl reg_loop $tag fault" $rtl(reg_loop) [concat $p -DPLANT_FAULT] FAIL
}

# ---- 2. gate-level (Yosys netlists, sky130_fd_sc_hd functional models) ----
set gldefs {-DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE_LEVEL}
set cells [list $cellv/primitives.v $cellv/sky130_fd_sc_hd.v]
foreach m $mods {
    foreach {v want lab} [list gl PASS "gate $m" gl_fault FAIL "gate $m fault"] {
        set net build/${m}_$v.v
        if {![file exists $net]} { verdict 0 $lab "missing $net (make synth failed?)"; continue }
        expect $m $lab [concat [list $net] $cells] $gldefs $want
    }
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

# ---- 4. ngspice co-simulation bench (nominal must pass, fault build must fail) ----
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
    catch {exec ngspice -b $bench.sp > $bench.log 2>@1}
    cd $here
    if {![file exists $dir/$bench.result]} { return [list ERROR "no result file"] }
    set fh [open $dir/$bench.result]; set t [string trim [read $fh]]; close $fh
    set last [lindex [split $t \n] end]
    if {[regexp "^(PASS|FAIL) $bench" $last -> v]} { return [list $v $last] }
    return [list ERROR $last]
}
foreach {dir bench so want label} {
    build/cosim         cosim_serial  serial_reg.so PASS "cosim serial_reg + sky130 inverters"
    build/cosim_fault   cosim_serial  serial_reg.so FAIL "cosim serial_reg fault (planted fault caught)"
    build/pv_ctrl       cosim_pv_ctrl pv_ctrl.so    PASS "cosim pv_ctrl smoke"
    build/pv_ctrl_fault cosim_pv_ctrl pv_ctrl.so    FAIL "cosim pv_ctrl fault (planted fault caught)"
} {
    lassign [cosim $dir $bench $so] got line
    verdict [expr {$got eq $want}] $label $line
}
# planted: EN held low, so div_rst never falls, phi1 never rises and ready never comes: the
# bench's meas lines find nothing and it must FAIL (a meas that finds nothing is never a pass)
file mkdir build/pv_ctrl_nomeas
catch {file copy -force build/pv_ctrl/pv_ctrl.so build/pv_ctrl_nomeas/}
lassign [cosim build/pv_ctrl_nomeas cosim_pv_ctrl pv_ctrl.so \
    {"ven   en     0 pwl(0 0 20n 0 20.1n 1.8)" "ven   en     0 0"}] got line
verdict [expr {$got eq "FAIL"}] "cosim pv_ctrl meas finds nothing (EN held low) fails" $line

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
