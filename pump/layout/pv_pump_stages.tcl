# pv_pump_stages: the Dickson stages (PHI1 PHI2 HV MID VDD3V3 VSS).
# Floor plan (y up):
#   band (y 0..): MID reservoir XCMID (left, bottom; met3 plate on HV) with the MID pin's
#                 riser above it, HV reservoir XCRES (right; its met3 plate, VSS, may cover
#                 logic drawn without met3)
#   row A (left to right):  XT0 XC1 XT1 XC2 XT2 XC3
#   row B (right to left, cells rotated 180):  XT3 XC4 XT4 XC5 XT5
#   row C (left to right):  XC6 XT6 XC7 XT7 XC8 XTHV
# Each stage: its CTS (pv_cts: n-well, n-tap well tie ring, deep n-well, p-tap guard
# ring) and its stacked MIM capacitor. In a row, node n(i) leaves XT(i-1).b (met2),
# meets the capacitor's node plate through a via stack beside the capacitor, runs
# on met2 under the capacitor (local v = -4.5) and enters XT(i).a (met3). The clock
# rails run on met2 across each row (local v = +4.5 PHI1, +5.5 PHI2); each capacitor's
# met3 plate drops onto its rail with a via2 beside it. No met3/met4/met5 crosses a
# capacitor except its own plates. Cap sides from params.tcl.
# the pump's parameters (array P): pump/params.tcl
source [file join [file dirname [file normalize [info script]]] .. params.tcl]
# the stage switch (pv_cts, pv::make_cts) that the rows place
source [file join [file dirname [file normalize [info script]]] pv_cts.tcl]
set pv::flatx(pv_pump_stages) 1
namespace eval pv { variable RW }
# ---- row-local drawing: u along the row, v across (mapped by x0, y0, d = +-1)
proc pv::rsetup {x0 y0 d} { variable RW; set RW [list $x0 $y0 $d] }
proc pv::X {u} { variable RW; lassign $RW x0 y0 d; expr {$x0 + $d*$u} }
proc pv::Y {v} { variable RW; lassign $RW x0 y0 d; expr {$y0 + $d*$v} }
proc pv::lrect {layers u1 v1 u2 v2} { rect $layers [X $u1] [Y $v1] [X $u2] [Y $v2] }
proc pv::lv2 {u v} { v2 [X $u] [Y $v] }
# via stack from met2 up to the node plate layer (m4 or m5) at x,y
proc pv::stack {x y top} {
    v2 $x $y
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    if {$top eq "m4"} {
        rect m4 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    } else {
        rect m4 [expr {$x-0.7}] [expr {$y-0.7}] [expr {$x+0.7}] [expr {$y+0.7}]
        rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
        rect m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    }
}
# bounding box (um) of a cell
proc pv::cbb {c} {
    variable cur
    set keep $cur
    load $c
    select top cell
    set b [box values]
    if {$keep ne ""} { load $keep }
    return [lmap v $b {expr {$v/200.0}}]
}
# a stacked capacitor cell for a given side: name, and its geometry
proc pv::capcell {stack side} {
    set n [string map {. p} "pv_cap_${stack}_$side"]
    if {[lsearch [cellname list allcells] $n] < 0} { make_cap_$stack $n $side }
    return $n
}
# a row: elems = list of {T name} | {C i} (capacitor of node i), node routing inside
# the row; returns a dict of open ends: for each node its a-side and b-side points
proc pv::stagerow {x0 y0 d elems start caps} {
    global P
    variable ROW
    rsetup $x0 $y0 $d
    set orient [expr {$d > 0 ? "0" : "180"}]
    set u $start
    set prev ""
    set out {}
    set pending ""
    foreach e $elems {
        lassign $e kind id
        if {$kind eq "T"} {
            if {$prev eq "C"} { set u [expr {$u + 2.2}] }
            set uo [expr {$u + 4.735}]
            set tc [lindex $caps end]
            place $tc [X $uo] $y0 $orient
            set tl $u; set tr [expr {$uo + 9.215}]
            dict set out T$id [list $tl $tr]
            # node entering this switch from the capacitor before it
            if {$pending ne ""} {
                lassign $pending un
                lrect m3 $un -0.2 [expr {$tl+0.3}] 0.2
                set pending ""
            }
            set u $tr
            set prev T
            set lastT [list $id $tl $tr]
        } else {
            set i $id
            set side [lindex $P(cap_side) [expr {$i-1}]]
            set st [lindex $P(cap_stack) [expr {$i-1}]]
            set cc [capcell $st $side]
            set h [expr {$side/2.0}]
            set cl [expr {$u + 2.0}]
            set uc [expr {$cl + $h + 3.45}]
            set cr [expr {$uc + $h + ($st eq "par" ? 2.96 : 1.66)}]
            place $cc [X $uc] $y0 $orient
            # node plate: via stack beside the capacitor (parallel stack: met4, near side)
            set us [expr {$cl - 1.0}]
            if {$st eq "ser"} {
                # series stack: node = met5 top plate of m3_2; its left met5 strip is the
                # floating middle plate, so the stack sits on the far side (gap2)
                stack [X [expr {$cr+1.5}]] [Y 0] m5
                lrect m5 [expr {$uc+$h-1.5}] -0.8 [expr {$cr+1.5}] 0.8
            } else {
                stack [X $us] [Y -0.52] m4
                lrect m4 $us -0.92 [expr {$cl+1.0}] -0.12
            }
            # b side of the switch before it (if any) joins the stack on met2
            if {$prev eq "T"} { lrect m2 [expr {$u-0.5}] -0.66 $us -0.38 }
            # node run under the capacitor on met2, up beside its far side
            set un [expr {$cr + 1.5}]
            lrect m2 [expr {$us-0.15}] -4.65 [expr {$us+0.15}] -0.52
            lrect m2 [expr {$us-0.15}] -4.65 [expr {$un+0.15}] -4.35
            lrect m2 [expr {$un-0.15}] -4.65 [expr {$un+0.15}] 0
            lv2 $un 0
            # clock plate onto its rail
            set vp [expr {$i % 2 ? 4.5 : 5.5}]
            set uk [expr {$cr + 0.55}]
            lrect m3 [expr {$uc+$h+1.0}] [expr {$vp-0.2}] $uk [expr {$vp+0.2}]
            lv2 $uk $vp
            dict set out n$i [list [X $us] [Y -0.52] [X $un] [Y 0]]
            set pending [list $un]
            set u $cr
            set prev C
        }
    }
    dict set out end [X $u]
    return $out
}
proc pv::make_pv_pump_stages {} {
    global P
    set cts pv_cts
    if {[lsearch [cellname list allcells] pv_cts] < 0} { make_pv_cts }
    set cm [capcell $P(cmid_stack) $P(cmid_side)]
    set cres [capcell $P(cres_stack) $P(cres_side)]
    foreach i {1 2 3 4 5 6 7 8} { capcell [lindex $P(cap_stack) [expr {$i-1}]] [lindex $P(cap_side) [expr {$i-1}]] }
    # (capacitor cells are made before pv_pump_stages is opened: making one switches cells)
    newcell pv_pump_stages
    set x0 2.5
    # ---------------- band: CMID, CRES
    set sm $P(cmid_side); set hm [expr {$sm/2.0}]
    set sr $P(cres_side); set hr [expr {$sr/2.0}]
    set bandh [expr {max($sr, $sm) + 0.81}]
    set cmx [expr {$x0 + $hm + 3.45}]; set cmy [expr {$hm + 0.405}]
    place $cm $cmx $cmy
    set crl [expr {$cmx + $hm + 1.66 + 2.0}]
    set crx [expr {$crl + $hr + 3.45}]; set cry [expr {$hr + 0.405}]
    place $cres $crx $cry
    set crr [expr {$crx + $hr + 1.66}]
    # gap between the two capacitors: XCMID's met3 plate (HV) ends at cmx+hm+1.66,
    # XCRES's met3 plate (VSS) starts at crx-hr-0.2; XCRES's floating met5 strip
    # (its middle plate) spans crl..crl+1.6 over the whole height of XCRES
    set yv [expr {min($cmy, $cry)}]
    # VSS: drop from the met1 spine (run under XCMID, see below) onto XCRES's met3
    # plate in the gap; the VSS pin sits on that strap
    set xg [expr {$crl + 1.0}]
    v1 $xg $yv; v2 $xg $yv
    rect m3 [expr {$xg-0.25}] [expr {$yv-0.3}] [expr {$crx-$hr+0.5}] [expr {$yv+0.3}]
    pin VSS m3 [expr {$xg+0.4}] [expr {$yv-0.3}] [expr {$xg+1.4}] [expr {$yv+0.3}]
    # HV: XCMID's met3 plate joins XCRES's met5 top plate. XCMID's
    # bottom-plate contact strip (met4, cmx+hm+1.16..+1.64, on the met3 plate through
    # via3) is run up the gap on met4 above XCRES (met4 >= 1.34 um from its capm2,
    # cap2m.11), across over the end of XCRES's floating met5 strip to a via4 on a met5
    # riser from XCRES's top plate (the riser 1.68 um right of that strip, 1.6 um
    # from the met5 of row A)
    set x4 [expr {$cmx+$hm+1.16}]
    set yt [expr {$cry+$hr+2.195}]
    set xr5 [expr {$crx-$hr-0.17}]
    set xv4 [expr {$xr5+0.9}]
    rect m4 $x4 [expr {$cmy+$hm-0.4}] [expr {$x4+1.0}] [expr {$yt+0.5}]
    rect m4 $x4 [expr {$yt-0.5}] [expr {$xv4+0.78}] [expr {$yt+0.5}]
    rect m4 [expr {$xv4-0.78}] [expr {$yt-0.78}] [expr {$xv4+0.78}] [expr {$yt+0.78}]
    rect via4 [expr {$xv4-0.59}] [expr {$yt-0.59}] [expr {$xv4+0.59}] [expr {$yt+0.59}]
    rect m5 $xr5 [expr {$cry+$hr-1.0}] [expr {$xr5+1.8}] [expr {$yt+0.9}]
    # rows
    # row pitch: 20 um (CTS cell with its guard ring) or the largest stage capacitor plus
    # 2.7 um (plate enclosure and spacing to the next row's plates), whichever is larger
    set hcap [expr {[tcl::mathfunc::max {*}$P(cap_side)]/2.0}]
    set pitch [expr {max(20.0, 2*$hcap + 2.7)}]
    set yA [expr {$bandh + 1.7 + max(9.055, $hcap + 0.405)}]
    set yB [expr {$yA + $pitch}]
    set yC [expr {$yB + $pitch}]
    set rA [stagerow $x0 $yA 1 {{T 0} {C 1} {T 1} {C 2} {T 2} {C 3}} 0 [list $cts]]
    lassign [dict get $rA n3] - - xn3 yn3
    # row B, right to left, starting just left of the n3 riser
    set xB0 [expr {$xn3 - 0.7}]
    set rB [stagerow $xB0 $yB -1 {{T 3} {C 4} {T 4} {C 5} {T 5}} 0 [list $cts]]
    # n3: from the end of row A's node run up to XT3.a (met3)
    rect m3 [expr {$xn3-0.2}] [expr {$yn3-4.5}] [expr {$xn3+0.2}] $yB
    v2 $xn3 [expr {$yA-4.5}]
    rect m3 [expr {$xB0-0.3}] [expr {$yB-0.2}] [expr {$xn3+0.2}] [expr {$yB+0.2}]
    # remove the stray node via of row A's last capacitor at v=0 (kept: harmless, same net)
    # row C
    set rC [stagerow $x0 $yC 1 {{C 6} {T 6} {C 7} {T 7} {C 8} {T HV}} 0 [list $cts]]
    # n6: XT5.b (row B, left end, y = yB+0.52) to the stack of XC6 (row C)
    lassign [dict get $rB T5] tl5 tr5
    set xT5l [expr {$xB0 - $tr5}]
    lassign [dict get $rC n6] xs6 ys6
    rect m2 [expr {$xs6-0.15}] [expr {$yB+0.38}] [expr {$xT5l+0.5}] [expr {$yB+0.66}]
    rect m2 [expr {$xs6-0.15}] [expr {$yB+0.38}] [expr {$xs6+0.15}] $ys6
    # right margin: HV riser and the PHI1/PHI2 risers (met3, y = 0 up to row C), right of
    # the HV reservoir, of the n3 riser at row A's end and of row C's last switch
    lassign [dict get $rC THV] tlh trh
    set xhv [expr {max($crr, $xn3 + 0.2, $x0 + $trh) + 1.0}]
    set xp1 [expr {$xhv + 1.3}]; set xp2 [expr {$xp1 + 1.0}]
    set ::pv::stg(xp1) $xp1
    # HV: XTHV.b (row C right end) down the riser to the XCRES node stack
    set xbh [expr {$x0 + $trh}]
    rect m2 [expr {$xbh-0.5}] [expr {$yC-0.66}] [expr {$xhv+0.15}] [expr {$yC-0.38}]
    v2 $xhv [expr {$yC-0.52}]
    set ysr [expr {$cry}]
    set xsr [expr {$crr + 1.0}]
    stack $xsr $ysr m5
    rect m5 [expr {$crx+$hr-1.0}] [expr {$ysr-0.8}] $xsr [expr {$ysr+0.8}]
    rect m3 [expr {$xhv-0.2}] $ysr [expr {$xhv+0.2}] [expr {$yC-0.52}]
    rect m3 [expr {$xsr-0.3}] [expr {$ysr-0.2}] [expr {$xhv+0.2}] [expr {$ysr+0.2}]
    pin HV m3 [expr {$xhv-0.2}] [expr {$ysr+2.0}] [expr {$xhv+0.2}] [expr {$ysr+3.0}]
    set ::pv::stg(HV) [list $xhv [expr {$ysr+4.0}]]
    # clock rails: per row on met2, risers on met3 at the right edge down to y=0
    foreach y0 [list $yA $yB $yC] d {1 -1 1} xl [list $x0 [expr {$xT5l-0.5}] $x0] {
        foreach v {4.5 5.5} xp [list $xp1 $xp2] {
            set y [expr {$y0 + $d*$v}]
            rect m2 $xl [expr {$y-0.15}] [expr {$xp+0.15}] [expr {$y+0.15}]
            v2 $xp $y
        }
    }
    rect m3 [expr {$xp1-0.2}] 0 [expr {$xp1+0.2}] [expr {$yC+4.5}]
    rect m3 [expr {$xp2-0.2}] 0 [expr {$xp2+0.2}] [expr {$yC+5.5}]
    pin PHI1 m3 [expr {$xp1-0.2}] 0 [expr {$xp1+0.2}] 1.0
    pin PHI2 m3 [expr {$xp2-0.2}] 0 [expr {$xp2+0.2}] 1.0
    # VDD3V3: riser on the left (met3) from y=0 to XT0.a
    set xvd 1.0
    rect m3 [expr {$xvd-0.2}] 0 [expr {$xvd+0.2}] [expr {$yA+0.2}]
    rect m3 [expr {$xvd-0.2}] [expr {$yA-0.2}] [expr {$x0+0.3}] [expr {$yA+0.2}]
    pin VDD3V3 m3 [expr {$xvd-0.2}] 0 [expr {$xvd+0.2}] 1.0
    # VSS: met1 rail along each row on the guard-ring bars, spine on the left
    set xsp -2.4
    foreach r [list $rA $rB $rC] y0 [list $yA $yB $yC] d {1 -1 1} {
        set xr $x0
        dict for {k v} $r {
            if {[string match T* $k]} {
                lassign $v tl tr
                set xr [expr {max($xr, $d > 0 ? $x0+$tr : $x0)}]
            }
        }
        set y [expr {$y0 - $d*7.985}]
        if {$d > 0} { set xe $xr } else { set xe $xB0 }
        rect m1 [expr {$xsp-0.2}] [expr {$y-0.2}] $xe [expr {$y+0.2}]
    }
    rect m1 [expr {$xsp-0.2}] [expr {$yv-0.2}] [expr {$xsp+0.2}] [expr {$yC-7.785}]
    # spine on met1 under XCMID to the via stack onto XCRES's plate in the gap
    rect m1 [expr {$xsp-0.2}] [expr {$yv-0.2}] [expr {$xg+0.2}] [expr {$yv+0.2}]
    # ---------------- MID: a riser on the XCMID node stack (above XCMID) carries the pin; the
    # generator's pv_midreg sets MID's DC level (the pump core has no DC path to MID)
    set xmr [expr {$x0 + 8.09 + 12.57 + 0.9}]
    set ysm [expr {$cmy + $hm + 0.405 + 1.7}]
    stack $xmr $ysm m5
    rect m5 [expr {$xmr-0.8}] [expr {$cmy+$hm-0.5}] [expr {$xmr+0.8}] $ysm
    rect m2 [expr {$xmr-0.15}] $ysm [expr {$xmr+0.15}] [expr {$ysm+6.0}]
    pin MID m2 [expr {$xmr-0.15}] [expr {$ysm+2.0}] [expr {$xmr+0.15}] [expr {$ysm+3.0}]
    set ::pv::stg(MID) [list $xmr [expr {$ysm+4.0}]]
    return pv_pump_stages
}
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_pump_stages) {PHI1 PHI2 HV MID VDD3V3 VSS}
