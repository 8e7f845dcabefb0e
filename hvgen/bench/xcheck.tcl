# Second, independent measurements of the generator's benches (sourced by tools/xcheck.tcl).
# Each proc reads the files a bench wrote into its run folder and returns name -> value under
# the names of spec.txt's 'measure' column; it never reads the bench's own figures.

# the design trip of the regulation threshold (V), from the row reg_err's figure in spec.txt
# ("HV trip - 8.88 V design"): the bench's reg_err is hv_trip minus it
proc xc::design_trip {} {
    variable root
    set f [open [file join $root spec spec.txt]]; set t [read $f]; close $f
    if {![regexp -line {^reg_err\s*\|[^|]*trip - ([0-9.]+) V design} $t -> v]} { error "spec.txt: reg_err's design trip not found" }
    return $v
}
# the divider's drawn ratio Ctop/(Ctop+Cbot), from pv_div in hvgen/hvgen.spice: the series stack
# XCT (two MIM layers in series, 1 fF/um^2) over the parallel stack XCB (4 fF/um^2)
proc xc::div_drawn {} {
    variable root
    set f [open [file join $root hvgen hvgen.spice]]; set t [read $f]; close $f
    if {![regexp -line {^XCT\s+TAP\s+HV\s+pv_cap_ser\s+side=(\S+)} $t -> a]
        || ![regexp -line {^XCB\s+TAP\s+VSS\s+pv_cap_par\s+side=(\S+)} $t -> b]} { error "hvgen.spice: pv_div's XCT/XCB not found" }
    set ct [expr {1.0e-15*$a*$a}]; set cb [expr {4.0e-15*$b*$b}]
    return [expr {$ct/($ct+$cb)}]
}

# ref_cmp: the reference from its DC sweep (the point at VDD3V3 = 3.3 V); the line sensitivity
# from the transient steps of VDD3V3 (the average of VREF over the last 2 us of each step, which
# settles within that time, over the step); the comparator delay from the waveforms (own
# crossings: the input's fall through the middle of its last step, the output's rise through
# half the 3.3 V supply).
proc xc::bench_ref_cmp {dir} {
    set out [dict create]
    set d [read_wave [file join $dir refdc.txt]]
    set vs [col $d v-sweep]; set vr [col $d v(vref)]
    dict set out vref [at $vs $vr 3.3]
    set w [read_wave [file join $dir wave.txt]]
    set t [col $w time]
    # the supply's steps: from the deck's VDD source
    set p [pwl [file join $dir deck.sp] VDD]
    set up [lindex [pwl_steps $p 3.3 3.63] 0]; set dn [lindex [pwl_steps $p 3.63 2.97] 0]
    set vhi [mean $t [col $w v(vref)] [expr {$dn - 2e-6}] $dn]
    set vlo [mean $t [col $w v(vref)] [expr {[lindex $t end] - 2e-6}] [lindex $t end]]
    dict set out line_reg [expr {($vhi - $vlo)/(3.63 - 2.97)}]
    # the comparator's input: its last step (fall from the high to the low step level)
    set q [pwl [file join $dir deck.sp] VIN]
    lassign [lrange $q end-3 end] t1 v1 t2 v2
    set mid [expr {($v1 + $v2)/2.0}]
    set tin [crossing $t [col $w v(inp)] $mid fall 1 [expr {$t1 - 0.5e-6}]]
    set tout [crossing $t [col $w v(out)] 1.65 rise 1 [expr {$t1 - 0.5e-6}]]
    if {$tin ne "" && $tout ne ""} { dict set out td_cmp_rise [expr {$tout - $tin}] }
    # the settling at power-up: VDD3V3's 90 % point on the deck's VDD ramp, the settled value
    # from the DC sweep at 3.3 V, and the last exit of VREF from the band (spec @ref_band) before
    # 12 us, interpolated between the two points around it (the bench: the last point outside)
    set band [dict get $pv::conditions ref_band]
    lassign [lrange $p 0 3] ta va tb vb
    set tup [expr {$ta + ($tb - $ta)*(0.9*3.3 - $va)/($vb - $va)}]
    set vdc [dict get $out vref]
    set dv [lmap x [col $w v(vref)] {expr {abs($x - $vdc)}}]
    set tx [last_fall $t $dv $band 0 12e-6]
    if {$tx ne ""} { dict set out t_ref [expr {$tx - $tup}] }
    return $out
}

# reg_trip: the threshold (HV at the comparator's fall through 1.65 V on the slow ramp, from the
# waveforms) less the design trip; the second comparator's offset from the DC sweep of its input
# (where its output falls through 1.65 V, less VREF there).
proc xc::bench_reg_trip {dir} {
    set out [dict create]
    set w [read_wave [file join $dir wave.txt]]
    set t [col $w time]
    set p [pwl [file join $dir deck.sp] VHV]
    # the slow ramp starts at the last but one point of VHV
    set t0 [lindex $p end-3]
    set tc [crossing $t [col $w v(out)] 1.65 fall 1 $t0]
    if {$tc ne ""} {
        set hv [at $t [col $w v(hv)] $tc]
        dict set out hv_trip $hv
        dict set out reg_err [expr {$hv - [design_trip]}]
    }
    set d [read_wave [file join $dir tripdc.txt]]
    set vs [col $d v-sweep]
    set tc [crossing $vs [col $d v(out2)] 1.65 fall]
    if {$tc ne ""} { dict set out offset [expr {$tc - [at $vs [col $d v(vref)] $tc]}] }
    return $out
}

# div_droop: the ratio as the least-squares slope of the tap against HV over HV's ramp (its
# incremental ratio), against the drawn capacitors; the drift from the least-squares slope of
# the tap over the whole hold, referred to HV through the tap's ratio at the hold's start.
proc xc::bench_div_droop {dir} {
    set out [dict create]
    set w [read_wave [file join $dir wave.txt]]
    set t [col $w time]; set hv [col $w v(hv)]; set tap [col $w v(tap)]
    set p [pwl [file join $dir deck.sp] VHV]
    # the ramp: the last two points of VHV (0 V to the hold level); the hold runs to the end
    lassign [lrange $p end-3 end] ta va tb vb
    set m [expr {0.1*($tb - $ta)}]
    lassign [window $t $hv [expr {$ta + $m}] [expr {$tb - $m}]] ts hs
    lassign [window $t $tap [expr {$ta + $m}] [expr {$tb - $m}]] ts ps
    dict set out ratio_err [expr {[slope $hs $ps [lindex $hs 0] [lindex $hs end]]/[div_drawn] - 1}]
    # the hold: from 7 us after the ramp to the end
    set h0 [expr {$tb + 7e-6}]; set h1 [lindex $t end]
    set r0 [expr {[at $t $tap $h0]/$vb}]
    dict set out hv_drift [expr {-[slope $t $tap $h0 $h1]/$r0}]
    return $out
}

# hvgen_reg: every figure again from the waveforms (wave.txt), with the stimulus times read from
# the deck's sources (EN, the load IL, the supply VDD3). The steady-state figures are taken over
# a longer window than the bench's: two whole refresh cycles (2nd to 4th rising edge of DRSTI
# after EN) against the bench's one (2nd to 3rd); they agree when the loop has settled and the
# window does not alias. The step and line figures use the bench's windows.
proc xc::bench_hvgen_reg {dir} {
    set out [dict create]
    set deck [file join $dir deck.sp]
    set w [read_wave [file join $dir wave.txt]]
    set t [col $w time]; set hv [col $w v(hv)]; set mid [col $w v(mid)]
    set tend [lindex $t end]
    # EN's rise (its middle); the load's steps; the supply's steps
    set ten [en_time $deck]
    set il [pwl $deck IL]
    set iload ""
    foreach {a b} $il { if {$b != 0} { set iload $b; break } }
    set tl [lindex [pwl_steps $il $iload 0] 0]
    set tol1 [lindex [pwl_steps $il 0 10e-6] 0]
    set tol2 [lindex [pwl_steps $il 10e-6 $iload] 0]
    set vd [pwl $deck VDD3]
    set tup [lindex [pwl_steps $vd 3.3 3.63] 0]
    set tdn [lindex [pwl_steps $vd 3.63 2.97] 0]
    # EN's fall (the end of the supply steps; HV's discharge after it), from the deck's VEN
    set toff [lindex [pwl_steps [pwl $deck VEN] 1.8 0] 0]
    foreach v {tl tol1 tol2 tup tdn toff} { if {[set $v] eq ""} { error "deck: a step of IL, VDD3 or VEN not found ($v)" } }
    # (a run cut short before EN falls, the gate-level reference: its supply window ends there)
    set tsup [least [list $toff $tend]]
    # start-up
    set tc [crossing $t $hv 8.1 rise]
    if {$tc ne ""} { dict set out t_start [expr {$tc - $ten}] }
    dict set out vhv_peak [top $t $hv 0 $tl]
    # two whole refresh cycles: the 2nd to the 4th refresh after EN, before the load step
    set dr [col $w v(drsti)]
    set r2 [crossing $t $dr 0.9 rise 2 $ten]; set r4 [crossing $t $dr 0.9 rise 4 $ten]
    if {$r2 ne "" && $r4 ne "" && $r4 < $tl} {
        dict set out t_win2 [expr {$r4 - $r2}]
        set out [dict merge $out [loop_window $w $r2 $r4]]
    }
    # load released, overload, recovery
    dict set out hv_max_0u [top $t $hv $tl $tol1]
    dict set out hv_min_10u [bottom $t $hv $tol1 $tol2]
    if {[at $t $hv $tol2] >= 8.6} {
        dict set out t_recover 0.0
    } else {
        set tr [crossing $t $hv 8.6 rise 1 $tol2]
        if {$tr ne ""} { dict set out t_recover [expr {$tr - $tol2}] }
    }
    dict set out hv_max_rec [top $t $hv $tol2 $tup]
    # supply steps: the last 2 us of each, and the extremes over both
    dict set out hv_hi_line [mean $t $hv [expr {$tdn - 2e-6}] $tdn]
    dict set out hv_lo_line [mean $t $hv [expr {$tsup - 2e-6}] $tsup]
    dict set out mid_hi_line [mean $t $mid [expr {$tdn - 2e-6}] $tdn]
    dict set out mid_lo_line [mean $t $mid [expr {$tsup - 2e-6}] $tsup]
    set dm [lmap a $hv b $mid {expr {$a - $b}}]
    dict set out dmid_hi_line [mean $t $dm [expr {$tdn - 2e-6}] $tdn]
    dict set out dmid_lo_line [mean $t $dm [expr {$tsup - 2e-6}] $tsup]
    dict set out hv_max_line [top $t $hv $tup $tsup]
    dict set out hv_min_line [bottom $t $hv $tup $tsup]
    # HV's discharge: EN's fall (the middle of VEN's 10 ns step) to HV's last falling crossing of
    # @hv_safe after it, linear between points (the bench: the last point above it); a rail still
    # above it at the run's end gives the whole window
    if {$tend > $toff} {
        set last [last_fall $t $hv [dict get $pv::conditions hv_safe] $toff $tend]
        if {$last ne ""} { dict set out t_hvdis [expr {$last - ($toff + 5e-9)}] }
    }
    return $out
}

# EN's rise in a deck of hvgen_reg: the middle of VEN's step to 1.8 V
proc xc::en_time {deck} {
    set en [pwl $deck VEN]
    set k [lsearch -exact -real [lmap {a b} $en {set b}] 1.8]
    expr {([lindex $en [expr {2*$k-2}]] + [lindex $en [expr {2*$k}]])/2.0}
}
# The closed loop's steady-state figures over ta..tb from its waveforms (read_wave of wave.txt):
# rails (average, extremes), HV-MID (average, p-p) and what the loop's supplies carry
proc xc::loop_window {w ta tb} {
    set t [col $w time]; set hv [col $w v(hv)]; set mid [col $w v(mid)]
    set out [dict create]
    dict set out vhv [mean $t $hv $ta $tb]
    dict set out vhv_max [top $t $hv $ta $tb]
    dict set out vhv_min [bottom $t $hv $ta $tb]
    dict set out vmid [mean $t $mid $ta $tb]
    set d [sub $hv $mid]
    dict set out dmid [mean $t $d $ta $tb]
    dict set out rip_rails [expr {[top $t $d $ta $tb] - [bottom $t $d $ta $tb]}]
    set i3 [mean $t [col $w i(vdd3)] $ta $tb]; set i1 [mean $t [col $w i(vdd1)] $ta $tb]
    # ngspice's source current flows from + through the source: a supply delivering
    # current into the circuit reads negative
    dict set out i_supply [expr {-($i3 + $i1)}]
    dict set out i_vdd1 [expr {-$i1}]
    return $out
}

# The closed loop's figures between the k1-th and the k2-th rising edge of DRSTI after EN (whole
# refresh cycles), and its start-up, from a run folder of hvgen_reg (wave.txt, deck.sp): the same
# code on two runs, so that two forms of the loop compare on one window (the gate-level loop
# against the d_cosim one: tools/glref.tcl, tests/run_tests.tcl). i_supply here is what the
# loop's two supplies carry, -(i(vdd3) + i(vdd1)), without anything added.
proc xc::hvgen_window {dir k1 k2} {
    set deck [file join $dir deck.sp]
    set w [read_wave [file join $dir wave.txt]]
    set t [col $w time]; set dr [col $w v(drsti)]
    set ten [en_time $deck]
    set out [dict create]
    set tc [crossing $t [col $w v(hv)] 8.1 rise]
    if {$tc ne ""} { dict set out t_start [expr {$tc - $ten}] }
    set ra [crossing $t $dr 0.9 rise $k1 $ten]; set rb [crossing $t $dr 0.9 rise $k2 $ten]
    if {$ra eq "" || $rb eq ""} { error "$dir: no refresh $k1 and $k2 after EN" }
    dict set out t_a $ra
    dict set out t_b $rb
    dict set out t_win [expr {$rb - $ra}]
    return [dict merge $out [loop_window $w $ra $rb]]
}
# The d_cosim loop's figures on that window with the logic's own current added to i_supply:
# ctrl_supply's i_logic from the same run and column (hvgen_reg's run folder <run>/hvgen_reg/<col>);
# without it i_supply is left out. What the gate-level loop's reference is compared with
# (tests/run_tests.tcl, tools/datasheet.tcl).
proc xc::cosim_window {dir k1 k2} {
    set out [hvgen_window $dir $k1 $k2]
    set r [pv::read_results [file join [file dirname [file dirname $dir]] ctrl_supply [file tail $dir] result.txt]]
    if {[dict exists $r i_logic]} { dict set out i_supply [expr {[dict get $out i_supply] + [dict get $r i_logic]}] } else { dict unset out i_supply }
    return $out
}
