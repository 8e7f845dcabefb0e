# pv_ring: ring oscillator with enable (EN -> CK), one row of logic cells:
#   NAND2 (a = EN, b = r_last) + P(ring_inv) inverters (ring_wn/ring_wp/ring_l),
#   then the output inverter (nor_wn, 2*nor_wn, gate_l) driving CK.
# Stage to stage on met2 (y = 3.5), the ring feedback on met2 above the VDD rail
# (y = 12): no met3 in this cell.
# the pump's parameters (array P): pump/params.tcl
source [file join [file dirname [file normalize [info script]]] .. params.tcl]
proc pv::make_pv_ring {} {
    global P
    set nd [string map {. p} "pv_nand2_$P(ring_wn)_$P(ring_wp)_$P(ring_l)"]
    if {[lsearch [cellname list allcells] $nd] < 0} { make_nand2 $nd $P(ring_wn) $P(ring_wp) $P(ring_l) }
    set ri [inv $P(ring_wn) $P(ring_wp) $P(ring_l)]
    set ci [inv $P(nor_wn) [expr {2*$P(nor_wn)}] $P(gate_l)]
    newcell pv_ring
    set cells [list $nd]
    for {set i 1} {$i <= $P(ring_inv)} {incr i} { lappend cells $ri }
    lappend cells $ci
    set xs [row $cells 0]
    # chain: nand y -> inv1 -> ... -> last ring inv -> output inverter
    for {set i 0} {$i < [llength $cells]-1} {incr i} {
        set c [lindex $cells $i]; set n [lindex $cells $i+1]
        set o [expr {$i == 0 ? "y" : "out"}]
        hop [ox $c [lindex $xs $i] $o] [gx $n [lindex $xs $i+1]] 3.5
    }
    # feedback: last ring inverter out -> nand b
    set k $P(ring_inv)
    # on met2 above the VDD rail (no met3: the cell may sit under a MIM capacitor)
    set xo [ox $ri [lindex $xs $k]]; set xb [gx $nd 0 b]
    rect m2 [expr {$xo-0.13}] 7.0 [expr {$xo+0.13}] 12.13
    rect m2 [expr {$xb-0.13}] 11.87 [expr {$xo+0.13}] 12.13
    rect m2 [expr {$xb-0.13}] 5.2 [expr {$xb+0.13}] 12.13
    v1 $xb 5.2
    # pins
    set xa [gx $nd 0 a]
    set ::pv::rg(a) $xa
    pin EN m1 [expr {$xa-0.15}] 4.3 [expr {$xa+0.15}] 4.7
    set xc [ox $ci [lindex $xs end]]
    set ::pv::rg(ck) $xc
    set ::pv::rg(w) [expr {[lindex $xs end] + $::pv::width($ci)}]
    pin CK m2 [expr {$xc-0.13}] 4.3 [expr {$xc+0.13}] 4.7
    pin VSS m1 0.2 -4.3 0.6 -3.9
    pin VDD m1 0.2 10.1 0.6 10.5
    return pv_ring
}
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_ring) {EN CK VDD VSS}
