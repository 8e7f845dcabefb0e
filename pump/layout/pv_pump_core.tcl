# pv_pump_core: the self-clocked pump core (VDD3V3 VSS EN HV MID).
#   bottom: pv_phgen (logic row, pull-ups in deep n-well) at the origin;
#   pv_ring and the clock inverter XCKB in one row just above the phgen guard ring
#   (met1-joined p-tap bars), under the HV reservoir of pv_pump_stages (the ring cells use
#   no met3; the reservoir's met3 plate is VSS);
#   pv_pump_stages above, its band starting 14 um up.
# Core routing: EN, CK, CKB on met2 tracks (y 12.4, 11.8, 11.2) between the phgen row
# and the stages, up/down to the met4 input pins of pv_phgen; PHI1/PHI2 from the
# phgen pull-down bars on met2 to the stages' met3 risers; supplies on met1/met3.
# the pump's parameters (array P): pump/params.tcl
source [file join [file dirname [file normalize [info script]]] .. params.tcl]
set pv::flatx(pv_pump_core) 1
proc pv::make_pv_pump_core {} {
    global P
    foreach c {pv_ring pv_phgen pv_pump_stages} {
        if {[lsearch [cellname list allcells] $c] < 0} { make_$c }
    }
    set ci [inv $P(nor_wn) [expr {2*$P(nor_wn)}] $P(gate_l)]
    newcell pv_pump_core
    variable phg
    variable rg
    # phgen
    place pv_phgen 0 0
    set xrow $phg(xrow)
    # ring + XCKB, bottom rail on the phgen guard-ring top bar
    set xr [expr {$xrow + 2.2}]
    # ring p-tap rail 0.4 um above the phgen guard-ring bar, joined on met1
    set yr 16.96
    place pv_ring $xr $yr
    rect m1 [expr {$xr+0.5}] 11.66 [expr {$xr+3.0}] [expr {$yr-3.9}]
    set xk [expr {$xr + $rg(w)}]
    place $ci $xk $yr
    # CK -> XCKB input (met2 hop)
    set xck [expr {$xr + $rg(ck)}]
    set xkin [expr {$xk + [lindex $::pv::pins($ci,in) 1]}]
    set xkout [expr {$xk + [lindex $::pv::pins($ci,out) 1]}]
    hop $xck $xkin [expr {$yr+3.5}]
    # stages
    set ys 14.0
    place pv_pump_stages 0 $ys
    # ---- clock and enable tracks
    set yCKB 11.2; set yCK 11.8; set yEN 12.4
    proc ::pv::m4pin {x y} {
        v2 $x $y
        rect m3 [expr {$x-0.3}] [expr {$y-0.25}] [expr {$x+0.3}] [expr {$y+0.25}]
        rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    }
    # CK: ring output down to the track, to PH1
    rect m2 [expr {$xck-0.13}] [expr {$yCK-0.15}] [expr {$xck+0.13}] [expr {$yr-0.13}]
    rect m2 $phg(PH1) [expr {$yCK-0.15}] [expr {$xck+0.13}] [expr {$yCK+0.15}]
    m4pin $phg(PH1) $yCK
    # CKB: XCKB output down to the track, to PH2
    rect m2 [expr {$xkout-0.13}] [expr {$yCKB-0.15}] [expr {$xkout+0.13}] [expr {$yr-0.13}]
    rect m2 $phg(PH2) [expr {$yCKB-0.15}] [expr {$xkout+0.13}] [expr {$yCKB+0.15}]
    m4pin $phg(PH2) $yCKB
    # EN: pin at the left edge, to the phgen EN pin and up into the ring (nand a)
    set xena [expr {$xr + $rg(a)}]
    rect m2 -3.6 [expr {$yEN-0.15}] [expr {$xena+0.13}] [expr {$yEN+0.15}]
    m4pin $phg(EN) $yEN
    rect m2 [expr {$xena-0.13}] [expr {$yEN-0.15}] [expr {$xena+0.13}] [expr {$yr+1.5}]
    v1 $xena [expr {$yr+1.5}]
    pin EN m2 -3.6 [expr {$yEN-0.15}] -3.0 [expr {$yEN+0.15}]
    # ---- supplies
    # ring VDD rail -> phgen VDD rail (met1, left of the ring)
    set xv [expr {$xr - 1.3}]
    rect m1 [expr {$xv-0.2}] [expr {$yr+10.1}] [expr {$xr+0.5}] [expr {$yr+10.5}]
    rect m1 [expr {$xv-0.2}] 10.1 [expr {$xv+0.2}] [expr {$yr+10.5}]
    rect m1 [expr {$xrow-0.5}] 10.1 [expr {$xv+0.2}] 10.5
    # stages VDD3V3 riser (met3, x = 1.0) -> jog left -> phgen VDD rail (met1)
    set ysv [expr {$ys + 0.5}]
    rect m3 -1.4 [expr {$ysv-0.2}] 1.2 [expr {$ysv+0.2}]
    rect m3 0.8 [expr {$ysv-0.2}] 1.2 [expr {$ys+1.0}]
    rect m3 -1.4 10.3 -1.0 [expr {$ysv+0.2}]
    v2 -1.2 10.45; v1 -1.2 10.45
    rect m1 -1.4 10.1 0.5 10.5
    pin VDD3V3 m1 -0.9 10.1 -0.4 10.5
    # stages VSS spine (met1, x = -2.4) down to the phgen VSS rail
    rect m1 -2.6 -4.3 -2.2 [expr {$ys + 21.0}]
    rect m1 -2.6 -4.3 0.5 -3.9
    pin VSS m1 -2.0 -4.3 -1.5 -3.9
    # ---- PHI1/PHI2: phgen pull-down bars -> stages risers
    foreach ph {1 2} dx {0 1.0} {
        lassign $phg(PHI$ph) xb yb
        set xp [expr {$pv::stg(xp1) + $dx}]
        rect m2 [expr {$xb-0.13}] [expr {$yb-0.13}] [expr {$xp+0.15}] [expr {$yb+0.13}]
        v2 $xp $yb
        rect m3 [expr {$xp-0.2}] $yb [expr {$xp+0.2}] [expr {$ys+1.0}]
    }
    # ---- HV, MID pins (labels on metal of this cell over the stages' nets)
    lassign $pv::stg(HV) x y
    pin HV m3 [expr {$x-0.2}] [expr {$y+$ys}] [expr {$x+0.2}] [expr {$y+$ys+1.0}]
    lassign $pv::stg(MID) x y
    pin MID m2 [expr {$x-0.15}] [expr {$y+$ys}] [expr {$x+0.15}] [expr {$y+$ys+1.0}]
    return pv_pump_core
}
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_pump_core) {VDD3V3 VSS EN HV MID}
