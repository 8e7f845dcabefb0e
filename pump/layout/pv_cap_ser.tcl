# pv_cap_ser: cap_mim_m3_1 and cap_mim_m3_2 stacked in series.
# node = met5 (m3_2 top), mid = met4 (floating, shared plate), clk = met3 (m3_1 bottom).
# The stack is layout/lib.tcl's pv::capstack.
# the pump's parameters (array P): pump/params.tcl
source [file join [file dirname [file normalize [info script]]] .. params.tcl]
proc pv::make_cap_ser {name side} {
    newcell $name
    set h [capstack $side]
    # node: met5 top plate of m3_2
    pin node m5 [expr {-$h+1}] [expr {-1.0}] [expr {$h-1}] 1.0
    # clk: met3 bottom plate of m3_1 (its contact strip region on the right)
    pin clk m3 [expr {$h+0.3}] -1.0 [expr {$h+1.0}] 1.0
    return $name
}
proc pv::make_pv_cap_ser {} { global P; make_cap_ser pv_cap_ser [lindex $P(cap_side) end] }
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_cap_ser) {node clk}
