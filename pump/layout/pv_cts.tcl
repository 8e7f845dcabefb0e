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
    rect m3 [expr {$xb-0.2}] 0 [expr {$xb+0.2}] $yg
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
    ring n $rx0 $ry0 $rx1 $ry1
    # n-well over everything inside, HV enclosure of the n-tap
    set ne 0.5
    rect nwell [expr {$rx0-$ne}] [expr {$ry0-$ne}] [expr {$rx1+$ne}] [expr {$ry1+$ne}]
    # deep n-well under the stage's n-well (n-well overlaps it by 0.4 outside,
    # covers it inside): isolates the stage from the substrate
    rect dnwell [expr {$rx0-$ne+0.4}] [expr {$ry0-$ne+0.4}] [expr {$rx1+$ne-0.4}] [expr {$ry1+$ne-0.4}]
    # p-tap guard ring to substrate, HV spacing from the n-well
    set gsp 1.3
    set gx0 [expr {$rx0-$ne-$gsp-0.6}]; set gx1 [expr {$rx1+$ne+$gsp+0.6}]
    set gy0r [expr {$ry0-$ne-$gsp-0.6}]; set gy1r [expr {$ry1+$ne+$gsp+0.6}]
    ring p $gx0 $gy0r $gx1 $gy1r
    # pins at the outer edges (met2 over the rings)
    pin a m3 $gx0 -0.2 [expr {$gx0+0.5}] 0.2
    rect m3 $gx0 -0.2 $xl 0.2
    pin b m2 [expr {$gx1-0.5}] [expr {$yb-0.14}] $gx1 [expr {$yb+0.14}]
    rect m2 $xr [expr {$yb-0.14}] $gx1 [expr {$yb+0.14}]
    set cts_geo($name) [list $gx0 $gy0r $gx1 $gy1r]
    return $name
}
proc pv::make_pv_cts {} { global P; make_cts pv_cts $P(cts_w) $P(cts_l) $P(cts_nf) }
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_cts) {a b}
