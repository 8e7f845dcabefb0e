# pv_cap_par: cap_mim_m3_1 and cap_mim_m3_2 stacked in parallel.
# node = met4 (between the plates), clk = met3 (m3_1 bottom) + met5 (m3_2 top).
source [file join [file dirname [info script]] pv_cap_ser.tcl]
proc pv::make_cap_par {name side} {
    newcell $name
    set h [capstack $side]
    # tie met5 (m3_2 top) to the met3 plate: m3_1's bottom-plate strip (met4,
    # x = h+1.16..h+1.64) is widened and lifted to met5 through via4
    set x0 [expr {$h+1.16}]
    set x1 [expr {$h+2.96}]
    set hy [expr {min($h, 6.0)}]
    rect m4 $x0 -$hy $x1 $hy
    rect via4 [expr {$x0+0.1}] [expr {-$hy+0.35}] [expr {$x1-0.35}] [expr {$hy-0.35}]
    rect m5 [expr {$h-1}] -$hy $x1 $hy
    # node: met4 plate of m3_2 (left part, beyond its capm2)
    pin node m4 [expr {-$h-3.0}] -1.0 [expr {-$h-0.5}] 1.0
    pin clk m3 [expr {$h+0.3}] -1.0 [expr {$h+1.0}] 1.0
    return $name
}
proc pv::make_pv_cap_par {} { global P; make_cap_par pv_cap_par [lindex $P(cap_side) 0] }
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_cap_par) {node clk}
