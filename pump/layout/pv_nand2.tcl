# pv_nand2: y = !(a & b). NMOS in series (XMNA y-a-x, XMNB x-b-VSS), PMOS in parallel.
# Row order (left to right): b, a. NMOS strips: VSS | x | x | y ; PMOS: VDD | y | y | VDD
proc pv::make_nand2 {name wn wp l} {
    newcell $name
    set x0 [expr {($l+0.29)/2.0 + 1.0}]
    set x1 [expr {$x0 + [dpitch $l 1]}]
    set nb [lmos n $x0 $wn $l 1]; set pb [lmos p $x0 $wp $l 1]
    set na [lmos n $x1 $wn $l 1]; set pa [lmos p $x1 $wp $l 1]
    torail n $x0 $nb 0
    joinstrips n [sx $x0 $nb 1] [sx $x1 $na 0] $nb
    torail p $x0 $pb 0
    torail p $x1 $pa 1
    joinstrips p [sx $x0 $pb 1] [sx $x1 $pa 0] $pb
    gpin b [gateline $x0 $nb $pb]
    gpin a [gateline $x1 $na $pa]
    set W [expr {$x1 + $x0 + 0.6}]
    outnet y [list [sx $x1 $na 1]] [list [sx $x1 $pa 0]] [expr {$W-0.3}]
    frame 0 $W
    set ::pv::width($name) $W
    return $name
}
proc pv::make_pv_nand2 {} { make_nand2 pv_nand2 1 2 0.5 }
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_nand2) {a b y VDD VSS}
