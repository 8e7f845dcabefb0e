# Second, independent measurements of the driver's benches (sourced by tools/xcheck.tcl).
# Nothing here reads result.txt or shares code with the benches' meas lines: the figures are
# recomputed from the waveform files the benches write with wrdata (drv_pattern) or
# from a second analysis in the same deck (drv_lsflip). Stimulus times and levels are read from
# the run's deck.sp (xc::pwl on its sources), never copied from the meas lines.

# ---------------------------------------------------------------- drv_pattern
# One 2x2 matrix per vertex of the driver's window that the run covers: the deck's uncommented
# sources VHVWk (tools/run.tcl comments out the vertices it leaves out); matrix wk's waveform
# file drv_wave_wk.txt: time, v(xwko0..3), v(sel0..3), i(vhvwk), the drain currents of every
# cell's N1 and P1 (driver/gen_benches.tcl, proc waves).
# Stimulus from the deck: the strobe instants (rising ramps of VSTB), the select word of each
# phase decoded from the serial stream (VSDI sampled at the rising ramps of VSCLK, the last 8
# bits before each strobe, bit 3..0 = sel3..sel0, as digital/serial_reg.v latches them; checked
# against the select lines in the waveform), the rail of each matrix (final value of VHVWk).
# A phase runs from its strobe to the next (the last one as long as the one before); its end
# is 0.3 us before that, the bench's definition of "phase end".
#   t_rise   10-90 % of the matrix's rail for every cell that turns on: worst (largest)
#   t_fall   90-10 % for every cell that turns off: worst
#   t_dis    strobe to the output's first fall through 0.5 V: worst
#   v_hi_def rail - selected output at phase end: worst (largest)
#   v_lo     deselected output at phase end: worst (largest)
#   v_idle   largest output of a cell unselected in this phase and the one before, over the phase
#   v_pwrup  largest output before the first strobe
#   i_hv_cell  supply current into HV (-i(vhv)) averaged over the last 2 us before the end of
#            every phase with all cells on or all off, divided by the cells: worst
#   i_shoot  peak magnitude of the opposite device's drain current (N1 while its cell turns on,
#            P1 while it turns off) from the strobe to the phase end: worst
# An edge without its crossing counts 1 s (a failure), as in the bench.
# a waveform file of this run (not one left over from an earlier run in the same folder:
# written after the deck)
proc xc::drv_wave {dir name} {
    set f [file join $dir $name]
    if {[file exists $f] && [file mtime $f] < [file mtime [file join $dir deck.sp]]} { error "$f is older than the deck" }
    return [read_wave $f]
}
proc xc::drv_pwl_times_values {pts} {
    set ts {}; set vs {}
    foreach {t v} $pts { lappend ts $t; lappend vs $v }
    return [list $ts $vs]
}
proc xc::drv_phases {deck} {
    set stb [pwl $deck VSTB]
    set hi [greatest [lmap {t v} $stb {set v}]]
    set strobes [pwl_steps $stb 0 $hi]
    if {[llength $strobes] < 2} { error "$deck: fewer than two strobes in VSTB" }
    set sclk [pwl $deck VSCLK]
    set shi [greatest [lmap {t v} $sclk {set v}]]
    # rising ramps of SCLK (0 -> high): sample SDI halfway up each ramp
    set mid {}
    set tp ""; set vp ""
    foreach {tc vc} $sclk {
        if {$vp ne "" && $vp == 0 && $vc == $shi} { lappend mid [expr {($tp + $tc)/2.0}] }
        set tp $tc; set vp $vc
    }
    lassign [drv_pwl_times_values [pwl $deck VSDI]] dt dv
    set dhi [greatest $dv]
    # reset: the register is cleared by rst_n; only edges after its last release count
    set rst [pwl $deck VRST]
    set rhi [greatest [lmap {t v} $rst {set v}]]
    set trel [lindex [pwl_steps $rst 0 $rhi] end]
    if {$trel eq ""} { set trel 0 }
    set words {}
    foreach ts $strobes {
        set bits {}
        foreach m $mid { if {$m > $trel && $m < $ts} { lappend bits [expr {[at $dt $dv $m] > $dhi/2.0}] } }
        while {[llength $bits] < 8} { set bits [linsert $bits 0 0] }
        # sel j = bit j of the latched word = the j-th last bit shifted in
        lappend words [lmap j {0 1 2 3} {lindex $bits end-$j}]
    }
    set ends {}
    set n [llength $strobes]
    for {set k 0} {$k < $n} {incr k} {
        set ts [lindex $strobes $k]
        set tn [expr {$k+1 < $n ? [lindex $strobes $k+1] : 2*$ts - [lindex $strobes $k-1]}]
        lappend ends [expr {$tn - 0.3e-6}]
    }
    return [list $strobes $ends $words]
}
# the window vertices a driver deck runs (drv_pattern's matrices, drv_lsflip's shifters): the k
# of its uncommented VHVWk sources (none is an error)
proc xc::drv_vertices {deck} {
    set h [open $deck]; set t [read $h]; close $h
    set ks [lsort -integer [lmap {- k} [regexp -all -inline -line {^VHVW(\d+)\s} $t] {set k}]]
    if {![llength $ks]} { error "$deck: no window vertex (no source VHVWk)" }
    return $ks
}
proc xc::bench_drv_pattern {dir} {
    set deck [file join $dir deck.sp]
    lassign [drv_phases $deck] strobes ends words
    set vdd [lindex [pwl $deck VDD] end]
    set r [dict create t_rise 0.0 t_fall 0.0 t_dis 0.0 v_hi_def -1.0 v_lo -1.0 v_idle -1.0 v_pwrup -1.0 i_hv_cell 0.0 i_shoot 0.0]
    foreach k [drv_vertices $deck] {
        set m w$k
        set w [drv_wave $dir drv_wave_$m.txt]
        set t [col $w time]
        # the select lines must carry the decoded words (a wrong decoding or register: no value)
        foreach ts $strobes te $ends word $words {
            foreach j {0 1 2 3} {
                set s [expr {[at $t [col $w v(sel$j)] [expr {($ts+$te)/2}]] > $vdd/2}]
                if {$s != [lindex $word $j]} { error "phase at $ts s: sel$j is $s, the serial stream says [lindex $word $j]" }
            }
        }
        set hv [lindex [pwl $deck VHVW$k] end]
        set outs [lmap j {0 1 2 3} {expr {"v(x${m}o$j)"}}]
        set prev {0 0 0 0}
        foreach ts $strobes te $ends word $words {
            foreach j {0 1 2 3} {
                set o [col $w v(x${m}o$j)]
                set c [lindex $word $j]; set p [lindex $prev $j]
                if {$c && !$p} {
                    set a [crossing $t $o [expr {0.1*$hv}] rise 1 $ts]
                    set b [crossing $t $o [expr {0.9*$hv}] rise 1 $ts]
                    keep_greatest r t_rise [expr {$a ne "" && $b ne "" ? $b - $a : 1.0}]
                    set id [col $w "@m.x$m.xs$j.xn1.msky130_fd_pr__nfet_g5v0d10v5\[id\]"]
                    keep_greatest r i_shoot [top_abs $t $id $ts $te]
                }
                if {!$c && $p} {
                    set a [crossing $t $o [expr {0.9*$hv}] fall 1 $ts]
                    set b [crossing $t $o [expr {0.1*$hv}] fall 1 $ts]
                    set d [crossing $t $o 0.5 fall 1 $ts]
                    keep_greatest r t_fall [expr {$a ne "" && $b ne "" ? $b - $a : 1.0}]
                    keep_greatest r t_dis [expr {$d ne "" ? $d - $ts : 1.0}]
                    set id [col $w "@m.x$m.xs$j.xp1.msky130_fd_pr__pfet_g5v0d10v5\[id\]"]
                    keep_greatest r i_shoot [top_abs $t $id $ts $te]
                }
                set ve [at $t $o $te]
                if {$c} { keep_greatest r v_hi_def [expr {$hv - $ve}] } else { keep_greatest r v_lo $ve }
                if {!$c && !$p} { keep_greatest r v_idle [top $t $o $ts $te] }
            }
            # static current: phases with every cell on or every cell off
            if {[lsort -unique $word] in {0 1}} {
                set i [mean $t [col $w i(vhv$m)] [expr {$te - 2e-6}] $te]
                keep_greatest r i_hv_cell [expr {-$i / [llength $outs]}]
            }
            set prev $word
        }
        foreach o $outs { keep_greatest r v_pwrup [top $t [col $w $o] [lindex $t 0] [lindex $strobes 0]] }
    }
    return $r
}

# ---------------------------------------------------------------- drv_lsflip
# At each vertex wk of the driver's window (the deck's sources VHVWk), from that vertex's columns:
# flip_margin: the trip levels by bisection on static input levels (the deck's second analysis:
#   a transient trial per level from a DC operating point with the latch held in the other
#   state by the other input at the logic swing, which is released once the input under test
#   holds its level, as the switch cell orders its inputs; files lsx<d>k<k>.txt, d = 1 set trip
#   (IN), 2 reset trip (INB)). A trial flipped when the latch completed the flip: GP ends beyond
#   the midpoint of the rails (below it for the set trip, above for the reset trip); the trip is
#   the middle of the bracket (highest level that held, lowest that flipped).
#   flip_margin = logic swing (final value of the deck's VDD) - the larger trip; -1 when the
#   full swing does not flip it. Static and functional: the level that completes the flip, where
#   the bench's is the level at which GP (GPB) leaves HV by a quarter of HV-MID during a 1 us
#   ramp (it includes the delay).
# i_ls: supply current into HV (-i(vhv)) from the bench's transient, averaged here over the last
#   2 us of each held state (set: up to the start of INB's last rise, from the deck's VINB;
#   reset: to the end of the run), the larger. i_ls_dc (reported, not compared): the same current at the DC
#   operating point of each state (t = 0 of the trials: reset with INB high, set with IN high).
# A trip level from a bisection's trials: the middle of the bracket between the highest input
# level that held (0 V when none did) and the lowest that flipped; "" when none flipped; an error
# naming what (the bisection) when a level that held is not below every level that flipped.
proc xc::trip_level {held flipped what} {
    if {![llength $flipped]} { return "" }
    set lo [expr {[llength $held] ? [greatest $held] : 0.0}]
    set hi [least $flipped]
    if {$lo >= $hi} { error "$what not monotonic: held at $lo V, flipped at $hi V" }
    return [expr {($lo + $hi)/2.0}]
}
# flip_margin: the logic swing less the larger of the set and reset trips; -1 when either is ""
# (the full swing does not flip the latch)
proc xc::flip_margin {swing vfs vfr} {
    expr {$vfs eq "" || $vfr eq "" ? -1.0 : $swing - [greatest [list $vfs $vfr]]}
}
# per vertex wk: its trips and margin from its own columns of the bisection's files; the bench's
# figures are the least margin, the greatest trips and the greatest static current over them
proc xc::bench_drv_lsflip {dir} {
    set deck [file join $dir deck.sp]
    set swing [lindex [pwl $deck VDD] end]
    set ks [drv_vertices $deck]
    set r [dict create]
    # the trials of this run (files older than the deck are left over from an earlier run)
    set dm [file mtime $deck]
    set trials {}
    foreach d {1 2} {
        set files [lmap f [glob -nocomplain -directory $dir lsx${d}k*.txt] {expr {[file mtime $f] >= $dm ? $f : [continue]}}]
        if {![llength $files]} { error "no bisection files lsx${d}k*.txt of this run in $dir" }
        dict set trials $d [lmap f $files {list $f [read_wave $f]}]
    }
    set w [drv_wave $dir lsf_tran.txt]
    set t [col $w time]
    set tend [lindex $t end]
    set fms {}; set vfss {}; set vfrs {}; set ils {}; set iop {}
    foreach k $ks {
        set s w$k
        set trips {}
        foreach d {1 2} inp [list v(in$s) v(inb$s)] {
            set held {}; set flipped {}
            foreach fw [dict get $trials $d] {
                lassign $fw f wv
                # the latch completed the flip: GP ends below the rails' midpoint (set trip) or
                # above it (reset trip)
                set g [lindex [col $wv v(gp$s)] end]
                set vm [expr {([lindex [col $wv v(hv$s)] end] + [lindex [col $wv v(mid$s)] end])/2.0}]
                set x [lindex [col $wv $inp] end]
                if {$d == 1 ? $g < $vm : $g > $vm} { lappend flipped $x } else { lappend held $x }
                if {[string match *k0.txt $f]} { lappend iop [expr {-[lindex [col $wv i(vhvw$k)] 0]}] }
            }
            lappend trips [trip_level $held $flipped "vertex $s, bisection $d"]
        }
        lassign $trips vfs vfr
        dict set r flip_margin_$s [flip_margin $swing $vfs $vfr]
        lappend fms [dict get $r flip_margin_$s]
        # a trip that did not happen counts as the bench's miss (99)
        lappend vfss [expr {$vfs eq "" ? 99.0 : $vfs}]
        lappend vfrs [expr {$vfr eq "" ? 99.0 : $vfr}]
        # static current from the transient: the last 2 us of the set state (up to the start of
        # INB's last rise, the reset ramp) and of the reset state (to the run's end)
        set i [col $w i(vhvw$k)]
        set vinb [pwl $deck VINBW$k]
        set inhi [greatest [lmap {tt v} $vinb {set v}]]
        set tset [lindex [pwl_steps $vinb 0 $inhi] end]
        set iset [expr {-[mean $t $i [expr {$tset - 2e-6}] $tset]}]
        set irst [expr {-[mean $t $i [expr {$tend - 2e-6}] $tend]}]
        dict set r i_ls_$s [greatest [list $iset $irst]]
        lappend ils [dict get $r i_ls_$s]
    }
    # over the vertices: the least margin, the greatest trips and currents
    dict set r flip_margin [least $fms]
    dict set r v_flip_set [greatest $vfss]
    dict set r v_flip_rst [greatest $vfrs]
    dict set r i_ls [greatest $ils]
    dict set r i_ls_dc [greatest $iop]
    return $r
}
