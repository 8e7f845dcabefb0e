# pv_cts / pv_cts_mid: Shin charge-transfer switch, one pump stage.
#   XM   a b b well   main PMOS, diode-connected (gate and source on b)
#   XMBA well b a well, XMBB well a b well: tie the n-well to the higher of a, b
# The three PMOS share one n-well (net "well") closed by an n-tap ring (the well
# tie), surrounded at HV spacing by a p-tap guard ring to the substrate (VSS).
# Ports: a (met3, left edge), b (met2, right edge); guard ring on met1.
# Geometry of the generated devices (guard 0, origin at centre): see pv::mosgeo.
# the pump's parameters (array P): pump/params.tcl
source [file join [file dirname [file normalize [info script]]] .. params.tcl]
namespace eval pv { variable cts_geo }
proc pv::make_cts {name w l nf} {
    global P
    variable cts_geo
    newcell $name
    set wf [expr {double($w)/$nf}]
    if {$pv::fault eq "cts_w" && $name eq "pv_cts"} { set wf [expr {$wf/2.0}] }
    set g [mos p 0 0 $wf $l $nf]
    set sd [dict get $g sd]; set hw [dict get $g hw]
    set gy0 [dict get $g gy0]; set gy1 [dict get $g gy1]
    set ghw [dict get $g ghw]; set dx [dict get $g dhw]
    set gx [dict get $g gx]
    set bw $P(cts_bw); set bl $P(cts_bl)
    set xa [expr {$dx + 1.0 + 0.54}]
    set xb [expr {$xa + 2.4}]
    set gs [mos p $xa 0 $bw $bl 1]
    mos p $xb 0 $bw $bl 1
    set sp [expr {$bl/2.0 + 0.145}]
    set sgy0 [dict get $gs gy0]; set sgy1 [dict get $gs gy1]; set sghw [dict get $gs ghw]
    # a runs on met3 at y=0, b on met2 at y=yb; all device vias sit at y=0
    set yb -0.52
    # --- XM: gate bar over the top pads, tied to the odd (b) strips
    set bx0 [expr {[lindex $gx 0]-$ghw}]; set bx1 [expr {[lindex $gx end]+$ghw}]
    for {set k 1} {$k < [llength $sd]} {incr k 2} {
        set x [lindex $sd $k]
        rect m1 [expr {$x-0.115}] $hw [expr {$x+0.115}] $gy1
        set bx0 [expr {min($bx0,$x-0.115)}]; set bx1 [expr {max($bx1,$x+0.115)}]
    }
    # XMBA gate (b): up from its top pad and over to the XM bar
    set ytop [expr {max($gy1, $sgy1)}]
    rect m1 $bx0 $gy0 $bx1 $gy1
    if {$ytop > $gy1} { rect m1 $bx0 $gy0 $bx1 $ytop }
    rect m1 [expr {$xa-$sghw}] $sgy0 [expr {$xa+$sghw}] $ytop
    rect m1 $bx0 [expr {$ytop-0.23}] [expr {$xa+$sghw}] $ytop
    # --- buses: a on met3 (y=0), b on met2 (y=yb)
    set xl [expr {-$dx - 3.2}]
    set xr [expr {$xb + 0.54 + 3.2}]
    proc apt {x} { v1 $x 0; v2 $x 0 }
    proc bpt {x yb} { v1 $x 0; rect m2 [expr {$x-0.13}] $yb [expr {$x+0.13}] 0 }
    for {set k 0} {$k < [llength $sd]} {incr k} {
        set x [lindex $sd $k]
        if {$k % 2 == 0} { apt $x } else { bpt $x $yb }
    }
    apt [expr {$xa-$sp}]
    bpt [expr {$xb+$sp}] $yb
    # XMBB gate (a): via stack on its top pad, met3 down to the a bus
    set yg [expr {$sgy0+0.115}]
    rect m1 [expr {$xb-$sghw}] $sgy0 [expr {$xb+$sghw}] $sgy1
    v1 $xb $yg; v2 $xb $yg
    # planted fault "open": the XMBB gate loses its link to the a bus
    if {!($pv::fault eq "open" && $name eq "pv_cts")} {
        rect m3 [expr {$xb-0.2}] 0 [expr {$xb+0.2}] $yg
    }
    # planted fault "short": met2 from the first a via onto the b bus
    if {$pv::fault eq "short" && $name eq "pv_cts"} {
        set x [lindex $sd 0]
        rect m2 [expr {$x-0.13}] [expr {$yb-0.14}] [expr {$x+0.13}] 0
        rect m2 [expr {$x-0.13}] [expr {$yb-0.14}] [lindex $sd 1] [expr {$yb+0.14}]
    }
    rect m3 $xl -0.2 [expr {$xb+0.2}] 0.2
    rect m2 [lindex $sd 1] [expr {$yb-0.14}] $xr [expr {$yb+0.14}]
    # --- well: inner strips of XMBA/XMBB joined and taken down to the n-tap ring
    rect m1 [expr {$xa+$sp-0.115}] -0.5 [expr {$xb-$sp+0.115}] 0.5
    set xm [expr {($xa+$xb)/2.0}]
    # ring geometry
    set yh [expr {max($hw,0.5) + 0.485 + 0.8}]
    set rx0 [expr {-$dx - 0.8 - 0.6}]; set rx1 [expr {$xb + 0.54 + 0.8 + 0.6}]
    set ry0 [expr {-$yh - 0.6}]; set ry1 [expr {$yh + 0.6}]
    rect m1 [expr {$xm-0.2}] $ry0 [expr {$xm+0.2}] 0.5
    if {!($pv::fault eq "no_welltie" && $name eq "pv_cts")} {
        ring n $rx0 $ry0 $rx1 $ry1
    }
    # n-well over everything inside, HV enclosure of the n-tap
    set ne 0.5
    rect nwell [expr {$rx0-$ne}] [expr {$ry0-$ne}] [expr {$rx1+$ne}] [expr {$ry1+$ne}]
    # deep n-well under the stage's n-well (n-well overlaps it by 0.4 outside,
    # covers it inside): isolates the stage from the substrate
    if {!($pv::fault eq "no_dnw" && $name eq "pv_cts")} {
        rect dnwell [expr {$rx0-$ne+0.4}] [expr {$ry0-$ne+0.4}] [expr {$rx1+$ne-0.4}] [expr {$ry1+$ne-0.4}]
    }
    # p-tap guard ring to substrate, HV spacing from the n-well
    set gsp 1.3
    set gx0 [expr {$rx0-$ne-$gsp-0.6}]; set gx1 [expr {$rx1+$ne+$gsp+0.6}]
    set gy0r [expr {$ry0-$ne-$gsp-0.6}]; set gy1r [expr {$ry1+$ne+$gsp+0.6}]
    if {$pv::fault eq "guard_gap" && $name eq "pv_cts"} {
        # planted fault "guard_gap": the guard ring's south bar omitted (west, east
        # and north bars drawn as by pv::ring): a partial ring
        tapbar p $gx0 [expr {$gy1r-0.6}] $gx1 $gy1r
        tapbar p $gx0 $gy0r [expr {$gx0+0.6}] $gy1r
        tapbar p [expr {$gx1-0.6}] $gy0r $gx1 $gy1r
    } elseif {!($pv::fault eq "no_guard" && $name eq "pv_cts") && $name ne "pv_cts_noguard"} {
        ring p $gx0 $gy0r $gx1 $gy1r
    }
    # pins at the outer edges (met2 over the rings); planted fault "pin_swap": the
    # labels (ports) a and b exchanged, the drawing unchanged
    set pa a; set pb b
    if {$pv::fault eq "pin_swap" && $name eq "pv_cts"} { set pa b; set pb a }
    pin $pa m3 $gx0 -0.2 [expr {$gx0+0.5}] 0.2
    rect m3 $gx0 -0.2 $xl 0.2
    pin $pb m2 [expr {$gx1-0.5}] [expr {$yb-0.14}] $gx1 [expr {$yb+0.14}]
    rect m2 $xr [expr {$yb-0.14}] $gx1 [expr {$yb+0.14}]
    # planted fault "spacing" / "spacing=G": a met1 patch G um (default 0.10) right of
    # the guard ring's west met1 bar (rule m1.2: 0.14 um). The patch carries an mcon
    # (li-met1 contact), so it is not floating met1 (KLayout's floating_met rule m1.x
    # would otherwise flag it whatever the gap).
    if {[regexp {^spacing(?:=([0-9.]+))?$} $pv::fault -> gap] && $name eq "pv_cts"} {
        if {$gap eq ""} { set gap 0.10 }
        set ym [expr {$gy0r+2.0}]
        set px0 [expr {$gx0+0.5+$gap}]
        # every coordinate on the 0.005 um manufacturing grid
        foreach v [list $px0 [expr {$ym-0.2}]] {
            set q [expr {$v/0.005}]
            if {abs($q-round($q)) > 1e-6} { error "spacing fault: $v um is off the 0.005 um grid" }
        }
        rect m1 $px0 [expr {$ym-0.2}] [expr {$px0+0.5}] [expr {$ym+0.2}]
        rect mcon [expr {$px0+0.09}] [expr {$ym-0.16}] [expr {$px0+0.41}] [expr {$ym+0.16}]
    }
    set cts_geo($name) [list $gx0 $gy0r $gx1 $gy1r]
    return $name
}
proc pv::make_pv_cts {} { global P; make_cts pv_cts $P(cts_w) $P(cts_l) $P(cts_nf) }
