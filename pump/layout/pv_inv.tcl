# pv_inv: CMOS inverter on VDD3V3 (g5v0d10v5). Wide devices are split into
# fingers of <= 4 um (LVS adds the parallel fingers back to the total width).
# Strips alternate source/drain: even strips to the rails, odd strips to out.
proc pv::make_inv {name wn wp l} {
    newcell $name
    set nfn [nf_for $wn]; set nfp [nf_for $wp]
    set nf [expr {max($nfn,$nfp)}]
    set x0 [expr {($nf*($l+0.29))/2.0 + 1.0}]
    set gn [lmos n $x0 $wn $l $nfn]
    set gp [lmos p $x0 $wp $l $nfp]
    set no {}; set po {}
    for {set k 0} {$k <= $nfn} {incr k} {
        if {$k % 2 == 0} { torail n $x0 $gn $k } else { lappend no [sx $x0 $gn $k] }
    }
    for {set k 0} {$k <= $nfp} {incr k} {
        if {$k % 2 == 0} { torail p $x0 $gp $k } else { lappend po [sx $x0 $gp $k] }
    }
    set xg [gateline $x0 $gn $gp]
    gpin in $xg
    set W [expr {2*$x0 + 0.6}]
    outnet out $no $po [expr {$W-0.3}]
    frame 0 $W
    set ::pv::width($name) $W
    return $name
}
proc pv::inv_name {wn wp l} { return [string map {. p} "pv_inv_${wn}_${wp}_$l"] }
proc pv::inv {wn wp l} {
    set n [inv_name $wn $wp $l]
    if {[lsearch [cellname list allcells] $n] < 0} { make_inv $n $wn $wp $l }
    return $n
}
proc pv::make_pv_inv {} { make_inv pv_inv 1 2 0.5 }
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_inv) {in out VDD VSS}
