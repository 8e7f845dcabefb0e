#!/usr/bin/env tclsh
# count.tcl -- the counting check of the gate-level control logic: does digital/pv_ctrl_gl.spice,
# clocked by the generator's clock path in ngspice (digital/bench/ctrl_supply.sp), count like its
# RTL? The RTL (digital/pv_ctrl.v, Icarus, digital/bench/count_tb.v) is driven by the same
# stimulus: the 50 % crossings of the run's own clock, reset, enable and comparator waveforms.
# At each falling edge of the clock both give the regulation loop's counters (pcnt, the refresh
# period's 8 bits, and cnt, the short counter's 3) and the divider reset div_rst that the rising
# edge before it left; the gate-level bits are read at VDD1V8/2. The first N clocks (N falling
# edges, a count) must agree bit for bit.
#   tclsh digital/bench/count.tcl ?-clocks N? ?-out FILE? RUNDIR
#     RUNDIR   a ctrl_supply run folder (its wave.txt)
#     -clocks  the clocks compared (default 32: CI's 2 us run at 19-36 MHz, EN at 0.2 us)
#     -out     the report (default RUNDIR/count.txt)
# The report gives, gate level against RTL: each bit's toggles, the divider's release (the clock
# at which div_rst first falls) and every later div_rst pulse (the refreshes, as
# <clocks after the release>:<width in clocks>), and the first clock where they differ. Its last line is
# "count: PASS ..." or "count: FAIL ...". Exit 0 on a pass, 1 on a miscount, 2 when the check
# cannot run (no waveform, a missing vector, fewer clocks than N, Icarus failing, an unparsed
# line): never a pass.
set here [file dirname [file normalize [info script]]]
set digital [file dirname $here]
source [file join [file dirname $digital] tools xcheck.tcl]

namespace eval cnt {
    variable here $::here
    variable digital $::digital
    # the compared vectors: name in the waveform, then its bit's name
    variable bits {}
    for {set i 7} {$i >= 0} {incr i -1} { lappend bits v(xctl.u_loop_pcnt_$i) pcnt\[$i\] }
    for {set i 2} {$i >= 0} {incr i -1} { lappend bits v(xctl.u_loop_cnt_$i) cnt\[$i\] }
    lappend bits v(drsti) div_rst
    variable vth 0.9
}

# the gate-level states at the falling clock edges, and the RTL's event file: dict
#   falls {t ...}  states {{bit ...} ...}  events {{ps input value} ...}
proc cnt::from_wave {wavefile} {
    variable bits; variable vth
    set w [xc::read_wave $wavefile]
    # every value this check reads is a finite number
    foreach name [concat time v(cko) v(rst_n) v(en) v(cmpo) [dict keys $bits]] {
        set i 0
        foreach x [xc::col $w $name] {
            incr i
            if {![string is double -strict $x] || [string match -nocase *n* $x] || [string match -nocase *i* $x]} {
                error "$wavefile: $name, point $i: '$x' is not a number"
            }
        }
    }
    set t [xc::col $w time]
    set ev {}
    foreach {name id} {v(cko) 0 v(rst_n) 1 v(en) 2 v(cmpo) 3} {
        set v [xc::col $w $name]
        lappend ev [list 0 $id [expr {[lindex $v 0] > $vth}]]
        foreach c [xc::crossings $t $v $vth] {
            lappend ev [list [expr {round([lindex $c 0]*1e12)}] $id [lindex $c 1]]
        }
    }
    set ev [lsort -integer -index 0 $ev]
    set falls {}
    foreach c [xc::crossings $t [xc::col $w v(cko)] $vth] { if {![lindex $c 1]} { lappend falls [lindex $c 0] } }
    set cols {}
    foreach {name -} $bits { lappend cols [xc::col $w $name] }
    set states {}
    foreach tf $falls {
        lappend states [lmap c $cols {expr {[xc::at $t $c $tf] > $vth}}]
    }
    return [dict create falls $falls states $states events $ev]
}

# the RTL's states at the same falling edges (Icarus): list of {bit ...}
proc cnt::rtl {events dir} {
    variable here; variable digital
    set ef [file join $dir count_events.txt]
    set of [file join $dir count_rtl.txt]
    set exe [file join $dir count_tb.vvp]
    file delete -force $of $exe
    set f [open $ef w]
    foreach e $events { puts $f [join $e " "] }
    close $f
    set srcs [lmap s {serial_reg.v clk_gate.v pv_icg.v reg_loop.v pv_ctrl.v} {file join $digital $s}]
    if {[catch {exec iverilog -g2005 -o $exe [file join $here count_tb.v] {*}$srcs 2>@1} msg]} {
        error "Icarus could not compile the RTL: $msg"
    }
    if {[catch {exec vvp -n $exe +events=$ef +out=$of 2>@1} out]} { error "vvp failed: $out" }
    if {![string match "*count_tb: DONE*" $out]} { error "the RTL run did not end: $out" }
    set f [open $of]; set txt [read $f]; close $f
    set states {}
    foreach l [split [string trim $txt] \n] {
        if {![regexp {^(\d+) ([01]{8}) ([01]{3}) ([01])$} $l -> - p c d]} { error "$of: unparsed line '$l'" }
        lappend states [split $p$c$d ""]
    }
    return $states
}

# toggles of bit b over the first n states
proc cnt::toggles {states b n} {
    set k 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $states $i $b] != [lindex $states $i-1 $b]} { incr k }
    }
    return $k
}
# div_rst (the last bit) over the first n states: {release {{start width} ...}}: the clock
# (1-based) of its first fall, and each later high run (start relative to the release, width);
# a run still high at clock n has its width so far, marked '+'
proc cnt::pulses {states n} {
    set rel ""; set runs {}; set start ""
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $states $i end]
        set prev [expr {$i ? [lindex $states $i-1 end] : 1}]
        if {$rel eq ""} { if {!$d && $prev} { set rel [expr {$i + 1}] }; continue }
        if {$d && !$prev} { set start $i }
        if {!$d && $prev && $start ne ""} { lappend runs [list [expr {$start + 1 - $rel}] [expr {$i - $start}]]; set start "" }
    }
    if {$start ne ""} { lappend runs [list [expr {$start + 1 - $rel}] "[expr {$n - $start}]+"] }
    return [list $rel $runs]
}

# the check on one run folder: returns {verdict report}; verdict PASS or FAIL; errors when it
# cannot run
proc cnt::check {dir n} {
    variable bits
    set wf [file join $dir wave.txt]
    set g [from_wave $wf]
    set gs [dict get $g states]
    set rs [rtl [dict get $g events] $dir]
    if {[llength $gs] < $n} { error "$wf: [llength $gs] falling clock edges, fewer than the $n clocks to compare" }
    if {[llength $rs] < $n} { error "the RTL run gave [llength $rs] falling clock edges, fewer than the $n clocks to compare" }
    if {[llength $rs] != [llength $gs]} { error "the RTL run saw [llength $rs] falling clock edges, the waveform [llength $gs]" }
    set first ""
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $gs $i] ne [lindex $rs $i]} { set first [expr {$i + 1}]; break }
    }
    set rep {}
    lappend rep "counting check: $wf, the first $n clocks (falling edges at [format %.4g [lindex [dict get $g falls] 0]] .. [format %.4g [lindex [dict get $g falls] $n-1]] s)"
    lappend rep [format "%-10s %12s %12s" bit "gate level" RTL]
    set b 0
    foreach {- name} $bits {
        lappend rep [format "%-10s %12d %12d  toggles" $name [toggles $gs $b $n] [toggles $rs $b $n]]
        incr b
    }
    lassign [pulses $gs $n] grel gruns
    lassign [pulses $rs $n] rrel rruns
    lappend rep [format "%-10s %12s %12s  clock of div_rst's first fall ('-': none)" release [expr {$grel eq "" ? "-" : $grel}] [expr {$rrel eq "" ? "-" : $rrel}]]
    set fr {{runs} {expr {[llength $runs] ? [join [lmap p $runs {join $p :}] ,] : "-"}}}
    lappend rep [format "%-10s %12s %12s  each later div_rst pulse, clocks after the release:width in clocks" refreshes [apply $fr $gruns] [apply $fr $rruns]]
    if {$first eq ""} {
        lappend rep "count: PASS $n clocks, every bit as the RTL's"
        return [list PASS [join $rep \n]]
    }
    set diff {}
    set b 0
    foreach {- name} $bits {
        if {[lindex $gs $first-1 $b] != [lindex $rs $first-1 $b]} { lappend diff $name }
        incr b
    }
    lappend rep "count: FAIL at clock $first of $n ([join $diff {, }] differ; gate level [join [lindex $gs $first-1] {}], RTL [join [lindex $rs $first-1] {}])"
    return [list FAIL [join $rep \n]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set n 32; set out ""; set dir ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -clocks { set n [lindex $argv [incr i]] }
            -out    { set out [lindex $argv [incr i]] }
            default { if {$dir ne "" || [string match -* $a]} { puts stderr "usage: count.tcl ?-clocks N? ?-out FILE? RUNDIR"; exit 2 }; set dir $a }
        }
    }
    if {$dir eq "" || ![string is integer -strict $n] || $n < 2} { puts stderr "usage: count.tcl ?-clocks N (>= 2)? ?-out FILE? RUNDIR"; exit 2 }
    if {$out eq ""} { set out [file join $dir count.txt] }
    file delete -force $out
    if {[catch {cnt::check $dir $n} r]} { puts "count: CANNOT RUN: $r"; exit 2 }
    lassign $r verdict rep
    set f [open $out w]; puts $f $rep; close $f
    puts $rep
    exit [expr {$verdict eq "PASS" ? 0 : 1}]
}
