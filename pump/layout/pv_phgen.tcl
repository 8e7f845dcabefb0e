# pv_phgen: two-phase non-overlapping clock (PH1 PH2 EN -> PHI1 PHI2).
# Logic row (abutted logic cells, left to right):
#   XEI XP1 XN1 XD1_1..XD1_n XP2 XN2 XD2_1..XD2_n
# neighbours joined on met2 (y 3.5), cross links on met3 tracks.
# Output stage to the right of the row: the two pull-ups XMU1/XMU2 (NMOS, body =
# source = PHI) each in an isolated p-well (p-tap ring = PHI) inside one deep
# n-well whose n-well ring and middle strip carry n-tap bars on VDD; the pull-downs
# XMD1/XMD2 in the substrate beside it; one p-tap guard ring (VSS) around both.
# the pump's parameters (array P): pump/params.tcl
source [file join [file dirname [file normalize [info script]]] .. params.tcl]
proc pv::nmos_t {x cy w l nf} {
    set wf [expr {double($w)/$nf}]
    set d [devdef sky130_fd_pr__nfet_g5v0d10v5 w $wf l $l nf $nf guard 0 topc 1 botc 0]
    place $d $x [expr {$cy+0.155}]
    set g [mosgeo n $wf $l $nf]
    # gate bar over all fingers, a stub and via1 above the first finger
    set gx [dict get $g gx]; set ghw [dict get $g ghw]
    set y0 [expr {$cy+[dict get $g gy0]}]; set y1 [expr {$cy+[dict get $g gy1]}]
    rect m1 [expr {$x+[lindex $gx 0]-$ghw}] $y0 [expr {$x+[lindex $gx end]+$ghw}] $y1
    set xg [expr {$x+[lindex $gx 0]}]
    set yv [expr {$y1+0.11}]
    rect m1 [expr {$xg-0.15}] $y0 [expr {$xg+0.15}] [expr {$yv+0.16}]
    v1 $xg $yv
    dict set g xg $xg
    dict set g yv $yv
    # strips: m1 over the full diffusion height
    set hw [dict get $g hw]
    foreach s [dict get $g sd] { rect m1 [expr {$x+$s-0.115}] [expr {$cy-$hw}] [expr {$x+$s+0.115}] [expr {$cy+$hw}] }
    return $g
}
set pv::flatx(pv_phgen) 1
proc pv::make_pv_phgen {} {
    global P
    set gi [inv $P(nor_wn) [expr {2*$P(nor_wn)}] $P(gate_l)]
    set nr [string map {. p} "pv_nor3_$P(nor_wn)_$P(nor_wp)_$P(gate_l)"]
    if {[lsearch [cellname list allcells] $nr] < 0} { make_nor3 $nr $P(nor_wn) $P(nor_wp) $P(gate_l) }
    set dr {}
    foreach wn $P(drv_wn) { lappend dr [inv $wn [expr {2*$wn}] $P(drv_l)] }
    set n [llength $P(drv_wn)]
    newcell pv_phgen
    set cells [list $gi $gi $nr {*}$dr $gi $nr {*}$dr]
    set xs [row $cells 0]
    set xrow [expr {[lindex $xs end] + $::pv::width([lindex $cells end])}]
    set ::pv::phg(xrow) $xrow
    # indices in the row
    set iEI 0; set iP1 1; set iN1 2; set iP2 [expr {3+$n}]; set iN2 [expr {4+$n}]
    proc ::pv::_x {cells xs i {k in}} {
        set c [lindex $cells $i]
        if {$k eq "out" && [string match pv_nor3* $c]} { set k y }
        return [expr {[lindex $xs $i] + [lindex $::pv::pins($c,$k) 1]}]
    }
    set G {apply {{cells xs i k} { ::pv::_x $cells $xs $i $k }}}
    # neighbour hops: XP1->XN1.a, XN1->XD1_1->..->XD1_n, same for phase 2
    foreach {ip in} [list $iP1 $iN1 $iP2 $iN2] {
        hop [_x $cells $xs $ip out] [_x $cells $xs $in a] 3.5
        for {set k 0} {$k < $n} {incr k} {
            hop [_x $cells $xs [expr {$in+$k}] out] [_x $cells $xs [expr {$in+$k+1}] in] 3.5
        }
    }
    # cross links on met3
    set d1 [expr {$iN1+$n-1}]; set d2 [expr {$iN2+$n-1}]
    track 1.2 [list [list [_x $cells $xs $iEI out] o] [list [_x $cells $xs $iN1 c] g] [list [_x $cells $xs $iN2 c] g]]
    track 1.9 [list [list [_x $cells $xs $iN1 b] g] [list [_x $cells $xs $d2 out] o]]
    track 2.6 [list [list [_x $cells $xs $d1 out] o] [list [_x $cells $xs $iN2 b] g]]
    # ---- output stage
    set cy 3.4
    set l $P(drv_l)
    set wup $P(drv_up)
    set nfu [expr {int(ceil($wup/5.0 - 1e-9))}]
    set nfd [expr {int(ceil($P(drv_dn)/5.0 - 1e-9))}]
    set gu [mosgeo n [expr {double($wup)/$nfu}] $l $nfu]
    set gd [mosgeo n [expr {double($P(drv_dn))/$nfd}] $l $nfd]
    set dxu [dict get $gu dhw]; set hwu [dict get $gu hw]
    # island (p-well inside the deep n-well): tap ring 1.0 from the device, 0.8 from the n-well
    set iw [expr {0.8+0.6+1.0+2*$dxu+1.0+0.6+0.8}]
    set iy0 [expr {$cy-$hwu-1.0-0.6-0.8}]
    set iy1 [expr {$cy+[dict get $gu gy1]+0.11+0.16+0.3+0.6+0.8}]
    set nwr 2.0
    set dnx0 [expr {$xrow+4.5}]
    set nx0 [expr {$dnx0-0.4}]
    set ix1 [expr {$nx0+$nwr}]; set ix2 [expr {$ix1+$iw+$nwr}]
    set nx1 [expr {$ix2+$iw+$nwr}]
    set ny0 [expr {$iy0-$nwr}]; set ny1 [expr {$iy1+$nwr}]
    rect dnwell $dnx0 [expr {$ny0+0.4}] [expr {$nx1-0.4}] [expr {$ny1-0.4}]
    # n-well ring and middle strip with n-tap bars (VDD)
    rect nwell $nx0 $ny0 $nx1 $iy0
    rect nwell $nx0 $iy1 $nx1 $ny1
    rect nwell $nx0 $ny0 $ix1 $ny1
    rect nwell [expr {$nx1-$nwr}] $ny0 $nx1 $ny1
    rect nwell [expr {$ix1+$iw}] $ny0 $ix2 $ny1
    set tin [expr {$nwr/2.0-0.3}]
    ring n [expr {$nx0+$tin}] [expr {$ny0+$tin}] [expr {$nx1-$tin}] [expr {$ny1-$tin}]
    set xmid [expr {$ix1+$iw+$nwr/2.0}]
    tapbar n [expr {$xmid-0.3}] [expr {$ny0+$tin}] [expr {$xmid+0.3}] [expr {$ny1-$tin}]
    # islands: p-well, p-tap ring (= PHI), pull-up
    set phx {}
    foreach ix [list $ix1 $ix2] ph {1 2} {
        rect pwell $ix $iy0 [expr {$ix+$iw}] $iy1
        ring p [expr {$ix+0.8}] [expr {$iy0+0.8}] [expr {$ix+$iw-0.8}] [expr {$iy1-0.8}]
        set xc [expr {$ix+$iw/2.0}]
        set g [nmos_t $xc $cy $wup $l $nfu]
        set sd [dict get $g sd]
        # sources (even strips) down to the tap ring; drains (odd) to VDD on met2 at cy
        set odd {}
        for {set k 0} {$k < [llength $sd]} {incr k} {
            set x [expr {$xc+[lindex $sd $k]}]
            if {$k % 2 == 0} { rect m1 [expr {$x-0.115}] [expr {$iy0+0.8+0.3}] [expr {$x+0.115}] $cy } else { v1 $x $cy; lappend odd $x }
        }
        lappend odd $xmid
        v1 $xmid $cy
        rect m2 [tcl::mathfunc::min {*}$odd] [expr {$cy-0.13}] [tcl::mathfunc::max {*}$odd] [expr {$cy+0.13}]
        set xu($ph) [dict get $g xg]; set yu($ph) [dict get $g yv]
        lappend phx [expr {$ix+$iw-0.8-0.3}]
    }
    # guard ring (VSS) around the deep n-well block and the pull-downs
    set gsp 1.3
    set gx0 [expr {$nx0-$gsp-0.6}]; set gy0 [expr {$ny0-$gsp-0.6}]; set gy1 [expr {$ny1+$gsp+0.6}]
    set gxm [expr {$nx1+$gsp}]
    set gdx [dict get $gd dhw]
    set xd1 [expr {$gxm+0.6+1.2+$gdx}]
    set xd2 [expr {$xd1+2*$gdx+2.0}]
    set gx1 [expr {$xd2+$gdx+1.2+0.6}]
    ring p $gx0 $gy0 $gx1 $gy1
    tapbar p $gxm $gy0 [expr {$gxm+0.6}] $gy1
    # pull-downs: XMD2 (inner), XMD1 (outer); drains on met2 to the islands' tap rings
    foreach xd [list $xd2 $xd1] ph {2 1} yb [list [expr {$cy-2.4}] [expr {$cy-1.8}]] {
        set g [nmos_t $xd $cy $P(drv_dn) $l $nfd]
        set sd [dict get $g sd]
        set pts {}
        for {set k 0} {$k < [llength $sd]} {incr k} {
            set x [expr {$xd+[lindex $sd $k]}]
            if {$k % 2 == 0} { rect m1 [expr {$x-0.115}] [expr {$gy0+0.3}] [expr {$x+0.115}] $cy } else { v1 $x $yb; lappend pts $x }
        }
        set xp [lindex $phx [expr {$ph-1}]]
        v1 $xp $yb
        rect m2 $xp [expr {$yb-0.13}] [tcl::mathfunc::max {*}$pts] [expr {$yb+0.13}]
        set xdn($ph) [dict get $g xg]; set ydn($ph) [dict get $g yv]
        set ::pv::phg(PHI$ph) [list [tcl::mathfunc::max {*}$pts] $yb]
        pin PHI$ph m2 [expr {$xp+0.5}] [expr {$yb-0.13}] [expr {$xp+1.1}] [expr {$yb+0.13}]
    }
    # gates of the output stage from the chain on met3 tracks
    set dd1 [expr {$iN1+$n}]; set dd2 [expr {$iN2+$n}]
    foreach {yt i xg yg} [list 6.8 $d1 $xu(1) $yu(1) 6.1 $dd1 $xdn(1) $ydn(1) \
                                5.4 $d2 $xu(2) $yu(2) 4.7 $dd2 $xdn(2) $ydn(2)] {
        track $yt [list [list [_x $cells $xs $i out] o] [list $xg o]]
        rect m2 [expr {$xg-0.13}] [expr {min($yt,$yg)-0.13}] [expr {$xg+0.13}] [expr {max($yt,$yg)+0.13}]
    }
    # supplies: VSS rail to the guard ring, VDD rail to the n-well ring (met2 bridge)
    rect m1 [expr {$xrow-0.5}] -4.3 [expr {$gx0+0.3}] -3.9
    set xb [expr {$nx0+$nwr/2.0}]
    set yt [expr {$ny1-$nwr/2.0}]
    v1 [expr {$xrow-0.6}] 10.3 h
    rect m2 [expr {$xrow-0.76}] 10.17 [expr {$xb+0.13}] 10.43
    rect m2 [expr {$xb-0.13}] [expr {$yt-0.13}] [expr {$xb+0.13}] 10.43
    v1 $xb $yt
    # pins
    foreach p {EN PH1 PH2} i [list $iEI $iP1 $iP2] {
        set x [_x $cells $xs $i in]
        # input pins on met4 at the top edge (reached from above, clear of the rows)
        v1 $x 4.0; v2 $x 4.0
        rect m3 [expr {$x-0.3}] 3.75 [expr {$x+0.3}] 4.25
        rect m4 [expr {$x-0.25}] 3.75 [expr {$x+0.25}] 4.25
        rect via3 [expr {$x-0.16}] 3.84 [expr {$x+0.16}] 4.16
        rect m4 [expr {$x-0.2}] 4.0 [expr {$x+0.2}] 12.6
        pin $p m4 [expr {$x-0.2}] 12.0 [expr {$x+0.2}] 12.6
        set ::pv::phg($p) $x
    }
    pin VSS m1 0.2 -4.3 0.6 -3.9
    pin VDD m1 0.2 10.1 0.6 10.5
    return pv_phgen
}
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_phgen) {PH1 PH2 EN PHI1 PHI2 VDD VSS}
