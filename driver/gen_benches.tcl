#!/usr/bin/env tclsh
# Generates the driver's benches at the vertices of its rail window (committed; regenerate after
# editing this file or the window's lines of spec/spec.txt, @drv_hv, @drv_mid, @drv_dmid):
#   driver/bench/drv_pattern.sp   pattern bench: a 2x2 matrix per window vertex, ideal HV/MID,
#                                 select word through the Verilog serial register (d_cosim)
#   driver/bench/drv_lsflip.sp    the level shifter alone at each vertex: flip margin, static HV
#                                 current, and its stress driven by the switch cell's input logic
# (the pump-powered drv_pump.sp is written by hand)
# usage: tclsh driver/gen_benches.tcl ?outdir?   (default driver/bench; the tests write a copy
#        elsewhere and compare it with the committed benches)
# (the planted level-shifter faults are patches, tests/faults/lshift_*.patch, that
# tools/run.tcl -patch applies to a copy of the repository: no bench of their own)
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools pv.tcl]
set outdir [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $here bench]}]
# the window's vertices {HV MID}, vertex k (1..) named wk
set verts [pv::drv_window]
proc fmt {x} { return [format %.6g $x] }
# each line of text prefixed with the vertex's token {WINk}: tools/run.tcl substitutes "" where
# the run covers the vertex and "*" (a comment line) where it does not
proc tok {k text} { return [join [lmap l [split $text \n] {expr {"{WIN$k}$l"}}] \n] }

# ---------------------------------------------------------------- stimulus
# serial words, MSB first: {osc_trim reg_trim sel3..sel0}; sel word per phase
set words {0001 0010 0100 1000 1111 0000}
set T0 5e-6 ;# first strobe
set TP 6e-6 ;# phase length
set tsclk 50e-9
proc serial_pwl {words T0 TP tsclk} {
    set sclk {0 0}; set sdi {0 0}; set stb {0 0}
    set k 0
    foreach w $words {
        set ts [expr {$T0 + $k*$TP}]
        set bits [split "0000$w" ""]
        set tb [expr {$ts - 9*$tsclk}]
        for {set i 0} {$i < 8} {incr i} {
            set t [expr {$tb + $i*$tsclk}]
            set b [expr {[lindex $bits $i] ? 1.8 : 0}]
            # data set 20 ns before the rising sclk edge at t+25n
            lappend sdi [fmt [expr {$t}]] [lindex $sdi end] [fmt [expr {$t+1e-10}]] $b
            lappend sclk [fmt [expr {$t+25e-9}]] 0 [fmt [expr {$t+25.1e-9}]] 1.8 \
                         [fmt [expr {$t+45e-9}]] 1.8 [fmt [expr {$t+45.1e-9}]] 0
        }
        lappend stb [fmt $ts] 0 [fmt [expr {$ts+0.1e-9}]] 1.8 [fmt [expr {$ts+20e-9}]] 1.8 [fmt [expr {$ts+20.1e-9}]] 0
        incr k
    }
    return [list $sclk $sdi $stb]
}
proc wrap {name pts} {
    set s "$name pwl("
    set n 0
    foreach p $pts { append s "$p "; if {[incr n] % 12 == 0} { append s "\n+ " } }
    return "[string trimright $s])"
}

# ---------------------------------------------------------------- measurement generator
# keep the worst in var (op: > keeps the max, < keeps the min)
proc upd {var val op} {
    return "if $val $op $var\n  let $var = $val\nend"
}
# For the matrix of vertex m (wk: instance XWK, outputs xwko0..3), rail hv: meas lines and
# worst-case tracking.
proc measure_block {m hv words T0 TP} {
    set L {}
    set prev {0 0 0 0}
    set k 0
    foreach w $words {
        set ts [expr {$T0 + $k*$TP}]
        set te [expr {$ts + $TP - 0.3e-6}]
        set cur [lreverse [split $w ""]] ;# index j = cell j
        for {set j 0} {$j < 4} {incr j} {
            set o "v(x${m}o$j)"
            set p [lindex $prev $j]; set c [lindex $cur $j]
            set id "${m}_${k}_$j"
            if {$c && !$p} {
                lappend L "let t10_$id = 1" "let t90_$id = 1"
                lappend L "meas tran t10_$id when $o=[fmt [expr {0.1*$hv}]] rise=1 td=[fmt $ts]"
                lappend L "meas tran t90_$id when $o=[fmt [expr {0.9*$hv}]] rise=1 td=[fmt $ts]"
                lappend L "let tr_$id = t90_$id - t10_$id"
                lappend L "let tr_$id = tr_$id * (t90_$id lt 1) + (t90_$id ge 1)"
                lappend L [upd t_rise tr_$id >]
                # shoot-through: pull-down device current while the output rises
                lappend L "meas tran ish_$id max @m.x$m.xs$j.xn1.msky130_fd_pr__nfet_g5v0d10v5\[id\] from=[fmt $ts] to=[fmt [expr {$ts+3e-6}]]"
                lappend L [upd i_shoot ish_$id >]
            }
            if {!$c && $p} {
                lappend L "let t90_$id = 1" "let t10_$id = 1" "let td_$id = 1"
                lappend L "meas tran t90_$id when $o=[fmt [expr {0.9*$hv}]] fall=1 td=[fmt $ts]"
                lappend L "meas tran t10_$id when $o=[fmt [expr {0.1*$hv}]] fall=1 td=[fmt $ts]"
                lappend L "meas tran td_$id when $o=0.5 fall=1 td=[fmt $ts]"
                lappend L "let tf_$id = t10_$id - t90_$id"
                lappend L "let tf_$id = tf_$id * (t10_$id lt 1) + (t10_$id ge 1)"
                lappend L "let tdis_$id = td_$id - [fmt $ts]"
                lappend L "let tdis_$id = tdis_$id * (td_$id lt 1) + (td_$id ge 1)"
                lappend L [upd t_fall tf_$id >] [upd t_dis tdis_$id >]
                # shoot-through: pull-up device current while the output falls
                lappend L "meas tran isp_$id max @m.x$m.xs$j.xp1.msky130_fd_pr__pfet_g5v0d10v5\[id\] from=[fmt $ts] to=[fmt [expr {$ts+3e-6}]]"
                lappend L "let isp_$id = abs(isp_$id)"
                lappend L [upd i_shoot isp_$id >]
            }
            lappend L "meas tran vend_$id find $o at=[fmt $te]"
            if {$c} {
                lappend L "let vdef_$id = [fmt $hv] - vend_$id" [upd v_hi_def vdef_$id >]
            } else {
                lappend L [upd v_lo vend_$id >]
            }
            if {!$c && !$p} {
                lappend L "meas tran vid_$id max $o from=[fmt $ts] to=[fmt $te]"
                lappend L [upd v_idle vid_$id >]
            }
        }
        set prev $cur
        incr k
    }
    return [join $L \n]
}
# the opposite output devices' drain currents that the measurements read
proc saves {m} {
    set L {}
    foreach j {0 1 2 3} {
        lappend L "save @m.x$m.xs$j.xn1.msky130_fd_pr__nfet_g5v0d10v5\[id\] @m.x$m.xs$j.xp1.msky130_fd_pr__pfet_g5v0d10v5\[id\]"
    }
    return [join $L \n]
}
# second measurement (driver/bench/xcheck.tcl): the waveforms the bench's figures come from,
# written with wrdata (one header line of vector names, time first, then one row per point),
# one file a matrix (drv_wave_wk.txt): its four outputs, the four select lines, its HV source's
# current and the current of the opposite output device of every cell (the vectors saved by
# [saves])
proc waves {m file} {
    set v {}
    foreach j {0 1 2 3} { lappend v "v(x${m}o$j)" }
    foreach j {0 1 2 3} { lappend v "v(sel$j)" }
    lappend v "i(vhv$m)"
    foreach j {0 1 2 3} {
        lappend v "@m.x$m.xs$j.xn1.msky130_fd_pr__nfet_g5v0d10v5\[id\]" "@m.x$m.xs$j.xp1.msky130_fd_pr__pfet_g5v0d10v5\[id\]"
    }
    return "wrdata $file [join $v]"
}
proc echoes {names} {
    set L {}
    set r >
    foreach n $names { lappend L "echo $n \$&$n $r result.txt"; set r >> }
    return [join $L \n]
}
# the vertices as text, for the headers
proc vert_list {verts} {
    set L {}
    set k 0
    foreach v $verts { incr k; lassign $v h m; lappend L "w$k HV [format %.2f $h] V / MID [format %.2f $m] V (HV-MID [format %.2f [expr {$h-$m}]] V)" }
    return $L
}
# the names (wk) of the vertices of @drv_win_short, for the headers
proc short_names {verts} {
    join [lmap v [pv::drv_win_short] {expr {"w[expr {[lsearch -exact $verts $v] + 1}]"}}] {, }
}
proc window_text {} {
    set c $::pv::conditions
    return "HV [string map {: ..} [dict get $c drv_hv]] V, MID [string map {: ..} [dict get $c drv_mid]] V, HV-MID [string map {: ..} [dict get $c drv_dmid]] V"
}

# ---------------------------------------------------------------- pattern bench
proc pattern_bench {file title} {
    global words T0 TP tsclk verts
    lassign [serial_pwl $words $T0 $TP $tsclk] sclk sdi stb
    set tend [expr {$T0 + [llength $words]*$TP - 0.2e-6}]
    set src {}; set inst {}; set sv {}; set meas {}; set pwr {}; set stat {}; set wv {}
    set k 0
    foreach v $verts {
        incr k
        lassign $v hv mid
        set m w$k
        lappend src [tok $k "VHV[string toupper $m] hv$m 0 pwl(0 0 0.2u 0 2.2u [fmt $hv])\nVMID[string toupper $m] mid$m 0 pwl(0 0 0.2u 0 2.2u [fmt $mid])"]
        lappend inst [tok $k "X[string toupper $m] sel0 sel1 sel2 sel3 x${m}o0 x${m}o1 x${m}o2 x${m}o3 hv$m mid$m vdd 0 pv_matrix2x2"]
        lappend sv [tok $k [saves $m]]
        lappend meas [tok $k [measure_block $m $hv $words $T0 $TP]]
        lappend pwr [tok $k "foreach o x${m}o0 x${m}o1 x${m}o2 x${m}o3\n  meas tran vpu max v(\$o) from=0 to=[fmt $T0]\n  [upd v_pwrup vpu >]\nend"]
        lappend stat [tok $k [join [list \
            "meas tran i${m}_on avg i(vhv$m) from=[fmt [expr {$T0+5*$TP-2.5e-6}]] to=[fmt [expr {$T0+5*$TP-0.5e-6}]]" \
            "meas tran i${m}_off avg i(vhv$m) from=[fmt [expr {$T0+6*$TP-2.7e-6}]] to=[fmt [expr {$T0+6*$TP-0.7e-6}]]" \
            [upd i_hv_cell abs(i${m}_on)/4 >] [upd i_hv_cell abs(i${m}_off)/4 >]] \n]]
        lappend wv [tok $k [waves $m drv_wave_$m.txt]]
    }
    set f [open $file w]
    puts $f "* $title
* GENERATED by driver/gen_benches.tcl from spec/spec.txt's driver window: do not edit.
* One 2x2 matrix per vertex of the driver's rail window ([window_text]), all sharing the
* select bits:
*   [join [vert_list $verts] "\n*   "]
* The lines of vertex k start with the token {WINk}: tools/run.tcl runs every vertex in the full
* form and the sign-off Monte Carlo, and the vertices of @drv_win_short (here
* [short_names $verts]) in the others; a vertex left out is commented out whole. Power-up order: HV and MID ramp together (they come
* from the same pump) 0.2..2.2 us while VDD1V8 is still off; VDD1V8 ramps 3..3.5 us; the
* register is reset at 4 us; the first word is strobed at [fmt $T0] s.
* Select word per [fmt $TP] s phase, cells 3..0: $words (each cell alone, then all, then none),
* shifted MSB first through the Verilog serial register (digital/serial_reg.v) co-simulated with
* d_cosim (build: make -C digital cosim -> digital/build/cosim/serial_reg.so).
* Results (worst over the matrices run, all cells, all phases):
*   t_rise t_fall (10-90 %), t_dis (strobe to output < 0.5 V), v_hi_def (HV - selected output at
*   phase end), v_lo (deselected output at phase end), v_idle (max excursion of a cell that stays
*   unselected over a phase), v_pwrup (max output before the first strobe), i_hv_cell (static HV
*   current per cell, worst of all-on and all-off phases), i_shoot (peak current of the opposite
*   device of the output stack during a transition).
.include {ROOT}/driver/driver.spice
[join $src \n]
VDD vdd 0 pwl(0 0 3u 0 3.5u 1.8)
VRST rst_n 0 pwl(0 1.8 4u 1.8 4.01u 0 4.2u 0 4.21u 1.8)
[wrap VSCLK\ sclk\ 0 $sclk]
[wrap VSDI\ sdi\ 0 $sdi]
[wrap VSTB\ strobe\ 0 $stb]
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.5n t_fall=0.5n)
.model sreg d_cosim(simulation=\"{ROOT}/digital/build/cosim/serial_reg.so\")
aadc \[sclk strobe rst_n sdi\] \[d_sclk d_strobe d_rst_n d_sdi\] adcb
areg \[d_sclk d_strobe d_rst_n d_sdi\] \[d_sdo d_sel3 d_sel2 d_sel1 d_sel0 d_rt1 d_rt0 d_ot1 d_ot0\] sreg
adac \[d_sel3 d_sel2 d_sel1 d_sel0\] \[sel3 sel2 sel1 sel0\] dacb
[join $inst \n]
.control
set num_threads=1
set noaskquit
save all
[join $sv \n]
tran 2n [fmt $tend]
let t_rise = 0
let t_fall = 0
let t_dis = 0
let v_hi_def = -1
let v_lo = -1
let v_idle = -1
let i_shoot = 0
[join $meas \n]
* power-up: every output below 0.5 V until the first strobe
let v_pwrup = -1
[join $pwr \n]
* static HV current per cell: all on (phase 5) and all off (phase 6), last 2 us, 4 cells
let i_hv_cell = 0
[join $stat \n]
[echoes {t_rise t_fall t_dis v_hi_def v_lo v_idle v_pwrup i_hv_cell i_shoot}]
set wr_singlescale
set wr_vecnames
[join $wv \n]
*@stress
.endc
.end"
    close $f
}

# ---------------------------------------------------------------- flip bench
# At each vertex k two shifters, each on its own HV source:
#   XLSWk  the flip margin, with the inputs in the switch cell's order (the input that turns on
#          rises while the other is still high, which is released after it): set, IN ramps
#          0 -> 1.8 V in 1 us with INB high (v_flip_set: IN where GP falls through HV minus a
#          quarter of HV-MID); reset, INB ramps with IN high (v_flip_rst: INB where GPB falls
#          through that level). Static HV current in both held states (VHVWk).
#   XSSWk  driven as in the switch cell: its inputs come from the cell's own input logic
#          (pv_swin) on a select bit with 1 ns edges, selected and deselected once: the stress
#          check holds every device of it at the flips the cell really makes (VHSWk).
# Each shifter's gate load is the switch cell's output PMOS (P1, w=4) with its floor diode.
proc flip_bench {file title} {
    global verts
    set n [llength $verts]
    set net {}; set ms {}; set alt {}; set tv {}; set ech {}
    set k 0
    foreach v $verts {
        incr k
        lassign $v hv mid
        set K W$k; set s w$k
        set nl [list "* vertex $s: HV [format %.2f $hv] V, MID [format %.2f $mid] V" \
            "VHV$K hv$s 0 pwl(0 0 0.2u 0 2.2u [fmt $hv])" \
            "VHS$K hs$s 0 pwl(0 0 0.2u 0 2.2u [fmt $hv])" \
            "VMID$K mid$s 0 pwl(0 0 0.2u 0 2.2u [fmt $mid])" \
            "VIN$K in$s 0 pwl(0 0 5u 0 6u 1.8 17u 1.8 17.1u 0)" \
            "VINB$K inb$s 0 pwl(0 0 3u 0 3.5u 1.8 7u 1.8 7.1u 0 15u 0 16u 1.8)" \
            "XLS$K in$s inb$s gp$s gpb$s hv$s mid$s vdd 0 pv_lshift" \
            "XP1$K a$s gp$s hv$s hv$s sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9" \
            "XPF$K a$s a$s mid$s hv$s sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9" \
            "XIL$K sel pd$s si$s sib$s vdd 0 pv_swin" \
            "XSS$K si$s sib$s sgp$s sgpb$s hs$s mid$s vdd 0 pv_lshift" \
            "XSP1$K sa$s sgp$s hs$s hs$s sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9" \
            "XSPF$K sa$s sa$s mid$s hs$s sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9"]
        lappend net [tok $k [join $nl \n]]
        # the ramps' crossing level: a quarter of the swing below HV (the input branch has taken
        # GP, or GPB, from the latch's pull-up; the other input still holds the other node, so
        # the node stops above MID + |Vtp| until that input is released)
        set vth [fmt [expr {$hv - ($hv-$mid)/4.0}]]
        set ml [list "let vfs$s = 99" "let vfr$s = 99" "let tfs$s = 99" "let tfr$s = 99" \
            "meas tran tfs$s when v(gp$s)=$vth fall=1 td=5u" \
            "meas tran tfr$s when v(gpb$s)=$vth fall=1 td=15u" \
            "if tfs$s < 7u\n  meas tran vfs$s find v(in$s) at=tfs$s\nend" \
            "if tfr$s < 17u\n  meas tran vfr$s find v(inb$s) at=tfr$s\nend" \
            "let vfm$s = vfs$s" [upd vfm$s vfr$s >] \
            "let fm$s = 1.8 - vfm$s" "if vfm$s > 2\n  let fm$s = -1\nend" \
            [upd flip_margin fm$s <] [upd v_flip_set vfs$s >] [upd v_flip_rst vfr$s >] \
            "meas tran ils$s avg i(vhv[string tolower $K]) from=13u to=15u" "meas tran ilr$s avg i(vhv[string tolower $K]) from=23u to=25u" \
            [upd i_ls abs(ils$s) >] [upd i_ls abs(ilr$s) >] \
            ]
        lappend ms [tok $k [join $ml \n]]
        lappend ech [tok $k "echo flip_margin_$s \$&fm$s >> result.txt\nlet ilv$s = abs(ils$s)\nif abs(ilr$s) > ilv$s\n  let ilv$s = abs(ilr$s)\nend\necho i_ls_$s \$&ilv$s >> result.txt"]
        lappend tv [tok $k "set tvl = ( \$tvl v(in$s) v(inb$s) v(gp$s) v(gpb$s) v(hv$s) v(mid$s) i(vhv[string tolower $K]) )"]
        set al [list "alter @vhv[string tolower $K]\[pwl\] = \[ 0 [fmt $hv] 1 [fmt $hv] \]" \
            "alter @vhs[string tolower $K]\[pwl\] = \[ 0 [fmt $hv] 1 [fmt $hv] \]" \
            "alter @vmid[string tolower $K]\[pwl\] = \[ 0 [fmt $mid] 1 [fmt $mid] \]"]
        lappend alt [tok $k [join $al \n]]
    }
    # the bisection: every vertex's trial level in the same transient (its own inputs)
    set bis {}
    lappend bis "foreach xd 1 2"
    set k 0
    foreach v $verts { incr k; lappend bis [tok $k [join [list "  set xlo$k = 0" "  set xhi$k = 1.8" "  set xx$k = 1.8" "  set xn$k = 0"] \n]] }
    lappend bis "  set xk = 0" "  while \$xk lt 9"
    set k 0
    foreach v $verts {
        incr k
        lappend bis [tok $k [join [list "    if \$xd = 1" \
            "      alter @vinbw$k\[pwl\] = \[ 0 1.8 600n 1.8 610n 0 \]" \
            "      alter @vinw$k\[pwl\] = \[ 0 0 100n 0 110n \$xx$k \]" \
            "    else" \
            "      alter @vinw$k\[pwl\] = \[ 0 1.8 600n 1.8 610n 0 \]" \
            "      alter @vinbw$k\[pwl\] = \[ 0 0 100n 0 110n \$xx$k \]" \
            "    end"] \n]]
    }
    lappend bis "    tran 5n 1.1u" "    wrdata lsx{\$xd}k{\$xk}.txt \$tvl"
    set k 0
    foreach v $verts {
        incr k
        set s w$k
        lappend bis [tok $k [join [list \
            "    let xm = (v(hv$s)\[length(v(hv$s))-1\] + v(mid$s)\[length(v(mid$s))-1\])/2" \
            "    let xg = v(gp$s)\[length(v(gp$s))-1\]" \
            "    let xf = xg lt xm" \
            "    if \$xd = 2" "      let xf = xg gt xm" "    end" \
            "    if \$xk = 0" \
            "      if xf = 0" "        set xn$k = 1" "      end" \
            "    else" \
            "      if xf" "        set xhi$k = \$xx$k" "      else" "        set xlo$k = \$xx$k" "      end" \
            "    end" \
            "    if \$xn$k = 0" \
            "      let xq = (\$xlo$k + \$xhi$k)/2" "      set xx$k = \"\$&xq\"" \
            "    end"] \n]]
    }
    lappend bis "    let xq = \$xk + 1" "    set xk = \"\$&xq\"" "    destroy" "  end" "end"
    set f [open $file w]
    puts $f "* $title
* GENERATED by driver/gen_benches.tcl from spec/spec.txt's driver window: do not edit.
* At the vertices of the driver's rail window ([window_text]):
*   [join [vert_list $verts] "\n*   "]
* The lines of vertex k start with the token {WINk}: tools/run.tcl runs every vertex in the full
* form and the sign-off Monte Carlo, and the vertices of @drv_win_short (here
* [short_names $verts]) in the others. At each vertex
* two level shifters, each on its own HV source:
*   XLSWk  flip margin, the inputs in the switch cell's order (pv_swin: the input that turns on
*          rises while the other is still high, which is released after it). Set: INB high from
*          3.5 us (reset), IN ramps 0 -> 1.8 V over 5-6 us (slow against the ns flip):
*          v_flip_set = IN where GP falls through HV - (HV-MID)/4, the input branch taking GP
*          from the latch's pull-up (INB still holds GPB, so GP stops above MID + |Vtp| until
*          INB is released at 7 us and the latch completes). Reset: INB ramps over 15-16 us with
*          IN high: v_flip_rst = INB where GPB falls through that level; IN released at 17 us.
*          flip_margin = 1.8 V - the larger of both (the logic swing left over); -1 when the
*          shifter does not flip at all. Static HV current in both held states
*          (i_ls: the last 2 us before the reset ramp, 13-15 us, and before the end, 23-25 us;
*          source VHVWk).
*   XSSWk  driven as in the switch cell: its inputs come from the cell's input logic (pv_swin,
*          make-before-break) on a select bit with 1 ns edges, selected at 8 us and deselected
*          at 11 us; the stress check holds its devices at those flips (HV source VHSWk).
* Each shifter drives the switch cell's output PMOS gate (P1, w=4; its drain on the floor diode).
* Results: flip_margin the least over the vertices (flip_margin_wk each), v_flip_set and
* v_flip_rst the greatest, i_ls the greatest (i_ls_wk each).
* After the stress lines: a second measurement for tools/xcheck.tcl (see there).
.include {ROOT}/driver/driver.spice
VDD vdd 0 pwl(0 0 2.5u 0 3u 1.8)
VSEL sel 0 pwl(0 0 8u 0 8.001u 1.8 11u 1.8 11.001u 0)
[join $net \n]
.control
set num_threads=1
set noaskquit
tran 5n 25u
let flip_margin = 99
let v_flip_set = -1
let v_flip_rst = -1
let i_ls = 0
[join $ms \n]
echo v_flip_set \$&v_flip_set > result.txt
echo v_flip_rst \$&v_flip_rst >> result.txt
echo flip_margin \$&flip_margin >> result.txt
echo i_ls \$&i_ls >> result.txt
[join $ech \n]
*@stress
* ---- second measurement (driver/bench/xcheck.tcl, evaluated in Tcl; nothing above depends on it)
* 1. the transient's waveforms (for the static current, averaged in Tcl over the last 2 us of
*    each held state).
* 2. trip levels by bisection on static input levels, with the static HV current at the DC
*    operating point of each state. Each trial is a transient of its own from a DC operating
*    point: the rails are held at their final values from t=0 and each vertex's latch is held in
*    one state by the other input at 1.8 V (set trip: INB; reset trip: IN); the input under test
*    steps to the vertex's trial level at 100-110 ns, the other input is released at 600-610 ns,
*    as in the switch cell's order, and the run ends at 1.1 us: the trial flipped when the latch
*    completed the flip (GP ends below (HV+MID)/2 for the set trip, above it for the reset trip). Every vertex bisects its own bracket in the same
*    trials. Trial k of direction d (1 set, 2 reset) is written to lsx<d>k<k>.txt; trial 0 is the
*    full 1.8 V swing (a vertex that does not flip there stays at 1.8 V), trials 1..8 halve each
*    bracket (to 7 mV). Tcl reads each vertex's bracket (highest level that did not flip, lowest that did)
*    and the operating-point currents (t = 0) from those files.
set wr_singlescale
set wr_vecnames
set tvl = ( v(vdd) )
[join $tv \n]
wrdata lsf_tran.txt \$tvl
* the bisection runs where a cross-check reads it: {XCHECK} is 1 in tools/run.tcl, 0 in the
* Monte Carlo of driver/mc.tcl (which holds the bench's own figures only)
if {XCHECK}
[join $alt \n]
alter @vdd\[pwl\] = \[ 0 1.8 1 1.8 \]
alter @vsel\[pwl\] = \[ 0 0 1 0 \]
[join $bis \n]
end
.endc
.end"
    close $f
}

file mkdir $outdir
pattern_bench [file join $outdir drv_pattern.sp] \
    "drv_pattern: 2x2 switch matrix pattern bench at the driver's window vertices, ideal rails, serial register via d_cosim"
flip_bench [file join $outdir drv_lsflip.sp] \
    "drv_lsflip: level-shifter flip margin and stress (stand-alone pv_lshift) at the driver's window vertices, for corners and Monte Carlo"
