#!/usr/bin/env tclsh
# Generates the driver's pattern bench (committed; regenerate after editing this file):
#   driver/bench/drv_pattern.sp   pattern bench, ideal HV/MID, select word through the Verilog
#                                 serial register (d_cosim), two matrices at the rail extremes
# (the other benches, drv_lsflip.sp and the pump-powered drv_pump.sp, are written by hand)
# usage: tclsh driver/gen_benches.tcl
# (the planted level-shifter fault is a patch, tests/faults/lshift_pullup_wide.patch, that
# tools/run.tcl -patch applies to a copy of the repository: no bench of its own)
set here [file dirname [file normalize [info script]]]

# ---------------------------------------------------------------- stimulus
# serial words, MSB first: {osc_trim reg_trim sel3..sel0}; sel word per phase
set words {0001 0010 0100 1000 1111 0000}
set T0 5e-6 ;# first strobe
set TP 6e-6 ;# phase length
set tsclk 50e-9
proc fmt {x} { return [format %.6g $x] }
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
# For matrix instance m (prefix), rail hv value; writes meas lines and worst-case tracking.
proc upd {var val op} {
    # keep worst in var (op: > keeps max, < keeps min)
    return "if $val $op $var\n  let $var = $val\nend"
}
proc measure_block {m hv words T0 TP} {
    set L {}
    set prev {0 0 0 0}
    set k 0
    foreach w $words {
        set ts [expr {$T0 + $k*$TP}]
        set te [expr {$ts + $TP - 0.3e-6}]
        set cur [lreverse [split $w ""]] ;# index j = cell j
        for {set j 0} {$j < 4} {incr j} {
            set o "v(${m}o$j)"
            set p [lindex $prev $j]; set c [lindex $cur $j]
            set id "${m}_${k}_$j"
            if {$c && !$p} {
                lappend L "let t10_$id = 1" "let t90_$id = 1"
                lappend L "meas tran t10_$id when $o=[expr {0.1*$hv}] rise=1 td=[fmt $ts]"
                lappend L "meas tran t90_$id when $o=[expr {0.9*$hv}] rise=1 td=[fmt $ts]"
                lappend L "let tr_$id = t90_$id - t10_$id"
                lappend L "let tr_$id = tr_$id * (t90_$id lt 1) + (t90_$id ge 1)"
                lappend L [upd t_rise tr_$id >]
                # shoot-through: pull-down device current while the output rises
                lappend L "meas tran ish_$id max @m.$m.xs$j.xn1.msky130_fd_pr__nfet_g5v0d10v5\[id\] from=[fmt $ts] to=[fmt [expr {$ts+3e-6}]]"
                lappend L [upd i_shoot ish_$id >]
            }
            if {!$c && $p} {
                lappend L "let t90_$id = 1" "let t10_$id = 1" "let td_$id = 1"
                lappend L "meas tran t90_$id when $o=[expr {0.9*$hv}] fall=1 td=[fmt $ts]"
                lappend L "meas tran t10_$id when $o=[expr {0.1*$hv}] fall=1 td=[fmt $ts]"
                lappend L "meas tran td_$id when $o=0.5 fall=1 td=[fmt $ts]"
                lappend L "let tf_$id = t10_$id - t90_$id"
                lappend L "let tf_$id = tf_$id * (t10_$id lt 1) + (t10_$id ge 1)"
                lappend L "let tdis_$id = td_$id - [fmt $ts]"
                lappend L "let tdis_$id = tdis_$id * (td_$id lt 1) + (td_$id ge 1)"
                lappend L [upd t_fall tf_$id >] [upd t_dis tdis_$id >]
                # shoot-through: pull-up device current while the output falls
                lappend L "meas tran isp_$id max @m.$m.xs$j.xp1.msky130_fd_pr__pfet_g5v0d10v5\[id\] from=[fmt $ts] to=[fmt [expr {$ts+3e-6}]]"
                lappend L "let isp_$id = abs(isp_$id)"
                lappend L [upd i_shoot isp_$id >]
            }
            lappend L "meas tran vend_$id find $o at=[fmt $te]"
            if {$c} {
                lappend L "let vdef_$id = $hv - vend_$id" [upd v_hi_def vdef_$id >]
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

proc saves {} {
    set L {}
    foreach m {xa xb} { foreach j {0 1 2 3} {
        lappend L "save @m.$m.xs$j.xn1.msky130_fd_pr__nfet_g5v0d10v5\[id\] @m.$m.xs$j.xp1.msky130_fd_pr__pfet_g5v0d10v5\[id\]"
    } }
    return [join $L \n]
}
# second measurement (driver/bench/xcheck.tcl): the waveforms the bench's figures come from,
# written with wrdata (one header line of vector names, time first, then one row per point):
# the eight outputs, the four select lines, both HV source currents and the current of the
# opposite output device of every cell (the vectors saved by [saves])
proc waves {file} {
    set v {}
    foreach m {xa xb} { foreach j {0 1 2 3} { lappend v "v(${m}o$j)" } }
    foreach j {0 1 2 3} { lappend v "v(sel$j)" }
    lappend v i(vhva) i(vhvb)
    foreach m {xa xb} { foreach j {0 1 2 3} {
        lappend v "@m.$m.xs$j.xn1.msky130_fd_pr__nfet_g5v0d10v5\[id\]" "@m.$m.xs$j.xp1.msky130_fd_pr__pfet_g5v0d10v5\[id\]"
    } }
    return "set wr_singlescale\nset wr_vecnames\nwrdata $file [join $v]"
}
proc echoes {names} {
    set L {}
    set r >
    foreach n $names { lappend L "echo $n \$&$n $r result.txt"; set r >> }
    return [join $L \n]
}
# ---------------------------------------------------------------- pattern bench
proc pattern_bench {file title} {
    global words T0 TP tsclk
    lassign [serial_pwl $words $T0 $TP $tsclk] sclk sdi stb
    set tend [expr {$T0 + [llength $words]*$TP - 0.2e-6}]
    set f [open $file w]
    puts $f "* $title
* GENERATED by driver/gen_benches.tcl: do not edit.
* Two 2x2 matrices share the select bits: XA at HV 9.4 V / MID 4.4 V (highest rail, HV-MID at its
* 5.0 V limit of spec row dmid: the stress corner) and XB at HV 8.6 V / MID 5.0 V (lowest rail,
* HV-MID 3.6 V: the weakest gate drive). Power-up order: HV and MID ramp together (they come
* from the same pump) 0.2..2.2 us while VDD1V8 is still off; VDD1V8 ramps 3..3.5 us; the
* register is reset at 4 us; the first word is strobed at [fmt $T0] s.
* Select word per [fmt $TP] s phase, cells 3..0: $words (each cell alone, then all, then none),
* shifted MSB first through the Verilog serial register (digital/serial_reg.v) co-simulated with
* d_cosim (build: make -C digital cosim -> digital/build/cosim/serial_reg.so).
* Results (worst over both matrices, all cells, all phases):
*   t_rise t_fall (10-90 %), t_dis (strobe to output < 0.5 V), v_hi_def (HV - selected output at
*   phase end), v_lo (deselected output at phase end), v_idle (max excursion of a cell that stays
*   unselected over a phase), v_pwrup (max output before the first strobe), i_hv_cell (static HV
*   current per cell, worst of all-on and all-off phases), i_shoot (peak current of the opposite
*   device of the output stack during a transition).
.include {ROOT}/driver/driver.spice
VHVA hva 0 pwl(0 0 0.2u 0 2.2u 9.4)
VMIDA mida 0 pwl(0 0 0.2u 0 2.2u 4.4)
VHVB hvb 0 pwl(0 0 0.2u 0 2.2u 8.6)
VMIDB midb 0 pwl(0 0 0.2u 0 2.2u 5.0)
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
XA sel0 sel1 sel2 sel3 xao0 xao1 xao2 xao3 hva mida vdd 0 pv_matrix2x2
XB sel0 sel1 sel2 sel3 xbo0 xbo1 xbo2 xbo3 hvb midb vdd 0 pv_matrix2x2
.control
set num_threads=1
set noaskquit
save all
[saves]
tran 2n [fmt $tend]
let t_rise = 0
let t_fall = 0
let t_dis = 0
let v_hi_def = -1
let v_lo = -1
let v_idle = -1
let i_shoot = 0
[measure_block xa 9.4 $words $T0 $TP]
[measure_block xb 8.6 $words $T0 $TP]
* power-up: every output below 0.5 V until the first strobe
let v_pwrup = -1
foreach o xao0 xao1 xao2 xao3 xbo0 xbo1 xbo2 xbo3
  meas tran vpu max v(\$o) from=0 to=[fmt $T0]
  [upd v_pwrup vpu >]
end
* static HV current per cell: all on (phase 5) and all off (phase 6), last 2 us, 4 cells
meas tran ia_on avg i(vhva) from=[fmt [expr {$T0+5*$TP-2.5e-6}]] to=[fmt [expr {$T0+5*$TP-0.5e-6}]]
meas tran ia_off avg i(vhva) from=[fmt [expr {$T0+6*$TP-2.7e-6}]] to=[fmt [expr {$T0+6*$TP-0.7e-6}]]
meas tran ib_on avg i(vhvb) from=[fmt [expr {$T0+5*$TP-2.5e-6}]] to=[fmt [expr {$T0+5*$TP-0.5e-6}]]
meas tran ib_off avg i(vhvb) from=[fmt [expr {$T0+6*$TP-2.7e-6}]] to=[fmt [expr {$T0+6*$TP-0.7e-6}]]
let i_hv_cell = abs(ia_on)/4
[upd i_hv_cell abs(ia_off)/4 >]
[upd i_hv_cell abs(ib_on)/4 >]
[upd i_hv_cell abs(ib_off)/4 >]
[echoes {t_rise t_fall t_dis v_hi_def v_lo v_idle v_pwrup i_hv_cell i_shoot}]
[waves drv_wave.txt]
*@stress
.endc
.end"
    close $f
}
pattern_bench [file join $here bench drv_pattern.sp] \
    "drv_pattern: 2x2 switch matrix pattern bench, ideal rails, serial register via d_cosim"
