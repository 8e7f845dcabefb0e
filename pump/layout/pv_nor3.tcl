# pv_nor3: y = !(a | b | c). NMOS in parallel, PMOS in series VDD-a-p1-b-p2-c-y.
# Row order a, b, c. NMOS strips: VSS|y  y|VSS  VSS|y ; PMOS: VDD|p1  p1|p2  p2|y
proc pv::make_nor3 {name wn wp l} {
    newcell $name
    set x0 [expr {($l+0.29)/2.0 + 1.0}]
    set dp [dpitch $l 1]
    set xs [list $x0 [expr {$x0+$dp}] [expr {$x0+2*$dp}]]
    foreach x $xs k {a b c} {
        set n$k [lmos n $x $wn $l 1]; set p$k [lmos p $x $wp $l 1]
    }
    lassign $xs xa xb xc
    torail n $xa $na 0
    torail n $xb $nb 1
    torail n $xc $nc 0
    joinstrips n [sx $xa $na 1] [sx $xb $nb 0] $na
    joinstrips n [sx $xb $nb 1] [sx $xc $nc 0] $nb
    torail p $xa $pa 0
    joinstrips p [sx $xa $pa 1] [sx $xb $pb 0] $pa
    joinstrips p [sx $xb $pb 1] [sx $xc $pc 0] $pb
    gpin a [gateline $xa $na $pa]
    gpin b [gateline $xb $nb $pb]
    gpin c [gateline $xc $nc $pc]
    set W [expr {$xc + $x0 + 0.6}]
    outnet y [list [sx $xa $na 1] [sx $xc $nc 1]] [list [sx $xc $pc 1]] [expr {$W-0.3}]
    frame 0 $W
    set ::pv::width($name) $W
    return $name
}
proc pv::make_pv_nor3 {} { make_nor3 pv_nor3 1 3 0.5 }
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_nor3) {a b c y VDD VSS}
