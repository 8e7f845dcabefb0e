# pv_cts_mid: the MID-tap charge-transfer switch (narrow main PMOS), drawn by the
# pv_cts procedure with P(cts_mid_w), P(cts_mid_l) (or cts_l), one finger.
source [file join [file dirname [info script]] pv_cts.tcl]
proc pv::make_pv_cts_mid {} { global P; make_cts pv_cts_mid $P(cts_mid_w) [expr {[info exists P(cts_mid_l)] ? $P(cts_mid_l) : $P(cts_l)}] 1 }
# the cell's ports in order (layout/build.tcl writes the extracted .subckt line so; the
# layout flow holds it to the .subckt line of pump/pump_core.spice)
set pv::ports(pv_cts_mid) {a b}
