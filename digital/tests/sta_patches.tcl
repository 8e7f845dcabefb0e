# sta_patches.tcl -- the static timing's cases at their limits, as patches of digital/sta/pv_ctrl.sdc:
# tests/faults/digital_sta_*.patch (a number just past a limit: the slack must come out negative)
# and tests/cases/digital_sta_*.patch (just inside it: the slack must stay >= 0). Sourced by
# tests/run_tests.tcl (section 5), which applies each to a copy of the repository, times it with
# sta/run_sta.tcl -sdc <the copy's SDC> and reads the number back out of the patch: it must still
# sit on its side of the limit computed from the slack the suite has just measured at that corner,
# no farther from it than twice the distance it was written at (0.10 ns for the periods written
# 0.05 ns from P - 2 slack and P - slack, 4 % of the critical path's delay for the period written
# 2 % below it, 0.04 ns for the hold uncertainties written 0.02 ns from the limit); otherwise the
# check fails and names the patch. A patch holds a fixed number while the slack moves with the
# design; after a change that moves it, write the five patches again from the suite's last run
# (digital/build/sta/<corner>/result.txt and the committed SDC):
#   make -C digital test; tclsh digital/tests/sta_patches.tcl
# (stw::finite: a timing figure that is a finite number)
source [file join [file dirname [file dirname [file normalize [info script]]]] sta worst.tcl]
namespace eval stp {
    variable digital [file dirname [file dirname [file normalize [info script]]]]
    variable root [file dirname $digital]
    # each case: the patch (from the repository's top), the corner, the number it sets (period:
    # clk's period, waveform {0 P/2}; hold: the hold uncertainty of clk), the limit (cd: the
    # critical path's delay; P-2s, P-s: the period less twice / once the worst setup slack; hu+h:
    # the SDC's hold uncertainty plus the worst hold slack), the side of the limit the number is
    # written on and the distance (ns; cd: a fraction of cd), and the slack the run must show
    variable cases {
        period_below_crit_path {file tests/faults/digital_sta_period_below_crit_path.patch corner ss_n40C_1v60
            knob period limit cd side below dist 0.02 rel 1 want neg label "0.98 x crit_path_delay"}
        period_past_limit {file tests/faults/digital_sta_period_past_limit.patch corner ss_n40C_1v60
            knob period limit P-2s side below dist 0.05 rel 0 want neg label "P - 2 slack - 0.05 ns"}
        period_inside_limit {file tests/cases/digital_sta_period_inside_limit.patch corner ss_n40C_1v60
            knob period limit P-s side above dist 0.05 rel 0 want pos label "P - slack + 0.05 ns"}
        hold_past {file tests/faults/digital_sta_hold_uncertainty_past.patch corner ff_n40C_1v95
            knob hold limit hu+h side above dist 0.02 rel 0 want neg label "hold slack + 0.02 ns"}
        hold_inside {file tests/cases/digital_sta_hold_uncertainty_inside.patch corner ff_n40C_1v95
            knob hold limit hu+h side below dist 0.02 rel 0 want pos label "hold slack - 0.02 ns"}
    }
}
proc stp::names {} { variable cases; dict keys $cases }
proc stp::get {name key} { variable cases; dict get $cases $name $key }

# the figures of a corner (ns): P, s (setup slack), cd (critical path's delay), h (hold slack),
# from run_sta's result dict (seconds), and hu, the committed SDC's hold uncertainty (ns)
proc stp::figures {r hu} {
    foreach k {period setup_slack crit_path_delay hold_slack} {
        if {![dict exists $r $k]} { error "no $k in the result" }
    }
    dict create P [expr {[dict get $r period]*1e9}] s [expr {[dict get $r setup_slack]*1e9}] \
        cd [expr {[dict get $r crit_path_delay]*1e9}] h [expr {[dict get $r hold_slack]*1e9}] hu $hu
}
# the limit of a case and the distance it is written at: {L dist} (ns)
proc stp::limit {name fig} {
    dict with fig {}
    switch -- [get $name limit] {
        cd     { set L $cd }
        P-2s   { set L [expr {$P - 2*$s}] }
        P-s    { set L [expr {$P - $s}] }
        hu+h   { set L [expr {$hu + $h}] }
    }
    set d [get $name dist]
    if {[get $name rel]} { set d [expr {$d*$L}] }
    list $L $d
}
# the number a patch sets (its one '+' line on the constrained command); an error otherwise
proc stp::number {name} {
    variable root
    set f [file join $root [get $name file]]
    if {[catch {open $f} h]} { error "[get $name file]: cannot read it: $h" }
    set t [read $h]; close $h
    if {[get $name knob] eq "period"} {
        set re {^\+create_clock -name clk -period (\S+) -waveform \{0 (\S+)\} \[get_ports clk\]$}
    } else {
        set re {^\+set_clock_uncertainty -hold (\S+) \[get_clocks clk\]$}
    }
    set m [regexp -all -inline -line $re $t]
    if {[llength $m] != [expr {[get $name knob] eq "period" ? 3 : 2}]} {
        error "[get $name file]: want one added line matching $re, found [expr {[llength $m] ? "several" : "none"}]"
    }
    set v [lindex $m 1]
    if {![string is double -strict $v] || $v <= 0} { error "[get $name file]: '$v' is not a positive number" }
    if {[get $name knob] eq "period" && !([string is double -strict [lindex $m 2]] && abs([lindex $m 2] - $v/2.0) < 1e-9)} {
        error "[get $name file]: waveform {0 [lindex $m 2]} is not half of the period $v"
    }
    return $v
}
# does the patch's number still sit just past / just inside its limit at the figures measured now?
# {ok value L message}
proc stp::check {name fig} {
    set v [number $name]
    lassign [limit $name $fig] L d
    set off [expr {[get $name side] eq "below" ? $L - $v : $v - $L}]
    set ok [expr {$off > 0 && $off <= 2*$d}]
    set what [expr {[get $name knob] eq "period" ? "clock period" : "hold uncertainty"}]
    set lim [dict get {cd "the critical path's delay" P-2s "P - 2 setup slack" P-s "P - setup slack" hu+h "the hold uncertainty plus the hold slack"} [get $name limit]]
    set msg [format "%s sets the %s to %s ns, %.4f ns %s %s = %.4f ns at %s in this run (wanted: %s it by more than 0 and at most %.4f ns); write it again: tclsh digital/tests/sta_patches.tcl" \
        [get $name file] $what $v [expr {abs($off)}] [expr {$off >= 0 ? [get $name side] : ([get $name side] eq "below" ? "above" : "below")}] \
        $lim $L [get $name corner] [get $name side] [expr {2*$d}]]
    list $ok $v $L $msg
}

# ---- writing the patches (run as a script)
proc stp::readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc stp::pairs {f} {
    set d [dict create]
    set n 0
    foreach l [split [readf $f] \n] {
        incr n
        if {[regexp {^\s*(#|$)} $l]} continue
        if {[catch {llength $l} k] || $k != 2 || ![stw::finite [lindex $l 1]]} {
            error "$f:$n: not a 'name number' line: $l"
        }
        dict set d {*}$l
    }
    return $d
}
# the SDC's text with the case's number; the number
proc stp::patched_sdc {name sdc fig} {
    lassign [limit $name $fig] L d
    set v [expr {[get $name side] eq "below" ? $L - $d : $L + $d}]
    if {[get $name knob] eq "period"} {
        set v [format %.3f $v]
        set new "create_clock -name clk -period $v -waveform \{0 [expr {$v/2.0}]\} \[get_ports clk\]"
        set re {^create_clock -name clk -period \S+ -waveform \{0 \S+\} \[get_ports clk\]$}
    } else {
        set v [format %.4f $v]
        set new "set_clock_uncertainty -hold $v \[get_clocks clk\]"
        set re {^set_clock_uncertainty -hold \S+ \[get_clocks clk\]$}
    }
    if {[regsub -all -line $re $sdc [string map {\\ \\\\ & \\&} $new] out] != 1} { error "the SDC has not one line matching $re" }
    list $out $v
}
# text wrapped at 98 columns
proc stp::wrap {text} {
    set out {}; set line ""
    foreach w [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $w"] > 98} { lappend out $line; set line $w } else { set line [string trim "$line $w"] }
    }
    lappend out $line
    join $out \n
}
# the explanatory first lines of a case's patch
proc stp::header {name v fig} {
    lassign [limit $name $fig] L d
    dict with fig {}
    set c [get $name corner]
    set when "measured by the digital suite when this patch was written"
    set run "The digital suite (digital/tests/run_tests.tcl) applies it to a copy of the repository and times it with digital/sta/run_sta.tcl -corner $c -sdc <the copy's SDC>:"
    set clk "this patch sets the clock clk of digital/sta/pv_ctrl.sdc to a period of $v ns (waveform {0 [expr {$v/2.0}]}),"
    switch -- $name {
        period_below_crit_path { set t [format "A deliberate test bug, not a design change: %s below the delay of the critical path itself (%.3f ns at %s, %s; %s ns is 0.98 times it). %s the setup slack must come out negative (the check 'sta planted period ... (0.98 x crit_path_delay, ...)')." \
            $clk $cd $c $when $v $run] }
        period_past_limit { set t [format "A deliberate test bug, not a design change: %s 0.05 ns below P - 2 slack = %.3f ns (P %.3f ns, worst setup slack %.3f ns at %s, %s): the least the minimum period can be, a half-period path losing half of any cut in the period. %s the setup slack must come out negative (the check 'sta planted period ... (P - 2 slack - 0.05 ns, ...)')." \
            $clk $L $P $s $c $when $run] }
        period_inside_limit { set t [format "A deliberate test case, not a design change: %s 0.05 ns above P - slack = %.3f ns (P %.3f ns, worst setup slack %.3f ns at %s, %s): the most the minimum period can be, a full-period path losing all of any cut in the period. %s the setup slack must stay >= 0 (the check 'sta planted period ... (P - slack + 0.05 ns, ...)')." \
            $clk $L $P $s $c $when $run] }
        hold_past { set t [format "A deliberate test bug, not a design change: this patch raises the hold uncertainty of the clock clk in digital/sta/pv_ctrl.sdc from %s ns to %s ns, by %.4f ns: 0.02 ns more than the worst hold slack at %s (%.4f ns, %s). %s the hold slack must come out negative (the check 'sta planted hold uncertainty ... < 0 (caught)')." \
            $hu $v [expr {$v - $hu}] $c $h $when $run] }
        hold_inside { set t [format "A deliberate test case, not a design change: this patch raises the hold uncertainty of the clock clk in digital/sta/pv_ctrl.sdc from %s ns to %s ns, by %.4f ns: 0.02 ns less than the worst hold slack at %s (%.4f ns, %s). %s the hold slack must stay >= 0 (the check 'sta planted hold uncertainty ... >= 0')." \
            $hu $v [expr {$v - $hu}] $c $h $when $run] }
    }
    set unit [expr {[get $name rel] ? [format "%.0f %% of it" [expr {200*[get $name dist]}]] : [format "%.2f ns" [expr {2*[get $name dist]}]]}]
    append t " The suite also reads the number back from this patch and the check fails, naming the patch, unless the number is still [get $name side] [dict get {cd "the critical path's delay" P-2s "P - 2 slack" P-s "P - slack" hu+h "the limit, the SDC's hold uncertainty plus the hold slack,"} [get $name limit]] as computed from the figures of the same run at $c, by at most $unit; write the patches again then: tclsh digital/tests/sta_patches.tcl"
    return [wrap $t]
}
proc stp::write_all {} {
    variable root; variable digital
    set sdcf [file join $digital sta pv_ctrl.sdc]
    set sdc [readf $sdcf]
    if {![regexp -line {^set_clock_uncertainty -hold (\S+) } $sdc -> hu]} { error "no hold uncertainty in $sdcf" }
    set tmp [file join $digital build sta_patches]
    file mkdir $tmp
    foreach name [names] {
        set rf [file join $digital build sta [get $name corner] result.txt]
        if {![file exists $rf]} { error "no $rf: run make -C digital test first" }
        set fig [figures [pairs $rf] $hu]
        lassign [patched_sdc $name $sdc $fig] new v
        set h [open $tmp/a.sdc w]; puts -nonewline $h $sdc; close $h
        set h [open $tmp/b.sdc w]; puts -nonewline $h $new; close $h
        catch {exec diff -u --label a/digital/sta/pv_ctrl.sdc --label b/digital/sta/pv_ctrl.sdc $tmp/a.sdc $tmp/b.sdc > $tmp/d.diff}
        set diff [readf $tmp/d.diff]
        if {![string match "--- a/*" $diff]} { error "$name: no diff" }
        set out [file join $root [get $name file]]
        set h [open $out w]; puts $h [header $name $v $fig]; puts $h ""; puts -nonewline $h $diff; close $h
        lassign [check $name $fig] ok
        puts "[get $name file]: [get $name knob] $v ns ([get $name label], limit [format %.4f [lindex [limit $name $fig] 0]] ns)[expr {$ok ? "" : " NOT WITHIN ITS BOUNDS"}]"
    }
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stp::write_all} e]} { puts stderr "sta_patches: $e"; exit 1 }
}
