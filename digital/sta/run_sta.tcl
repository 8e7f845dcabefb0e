#!/usr/bin/env tclsh
# run_sta.tcl -- static timing of pv_ctrl at one Liberty corner (OpenSTA, digital/sta/sta.tcl)
#   tclsh digital/sta/run_sta.tcl -corner ss_n40C_1v60 -out DIR ?-netlist FILE? ?-sdc FILE? ?-period NS?
# -corner   a sky130_fd_sc_hd Liberty corner: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/
#           sky130_fd_sc_hd__<corner>.lib (PDK_ROOT defaults to /opt/pdk)
# -netlist  default digital/build/pv_ctrl_gl.v (make -C digital synth)
# -sdc      default digital/sta/pv_ctrl.sdc
# -period   clk period in ns instead of the SDC's (planted fault)
# Writes DIR/sta.rpt, DIR/result.txt (setup_slack, hold_slack, period, crit_path_delay, in
# seconds), DIR/path.txt and DIR/sta.log. Exit 1 with a message on a bad corner, a missing file,
# or incomplete constraints (no result.txt then).
set here [file dirname [file normalize [info script]]]
set digital [file dirname $here]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
array set opt [list -corner "" -out "" -netlist $digital/build/pv_ctrl_gl.v -sdc $here/pv_ctrl.sdc -period ""]
proc die {msg} { puts stderr "run_sta: $msg"; exit 1 }
if {[llength $argv] % 2} { die "usage: run_sta.tcl -corner C -out DIR ?-netlist F? ?-sdc F? ?-period NS?" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option $k" }
    set opt($k) $v
}
if {$opt(-out) eq ""} { die "-out DIR is required" }
if {![regexp {^(tt|ss|ff)_(n?\d+)C_(\d)v(\d+)$} $opt(-corner)]} {
    die "bad corner name '$opt(-corner)': expected <tt|ss|ff>_<temp>C_<v>v<vv>, e.g. ss_n40C_1v60"
}
set lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$opt(-corner).lib
if {![file readable $lib]} { die "no Liberty for corner $opt(-corner): $lib" }
foreach k {-netlist -sdc} { if {![file readable $opt($k)]} { die "missing $k file $opt($k)" } }
if {$opt(-period) ne "" && !([string is double -strict $opt(-period)] && $opt(-period) > 0)} {
    die "-period must be a positive number of ns, not '$opt(-period)'"
}
file mkdir $opt(-out)
set out [file normalize $opt(-out)]
file delete -force $out/result.txt
set ::env(PV_STA_LIB) $lib
set ::env(PV_STA_NET) [file normalize $opt(-netlist)]
set ::env(PV_STA_SDC) [file normalize $opt(-sdc)]
set ::env(PV_STA_OUT) $out
set ::env(PV_STA_PERIOD) $opt(-period)
catch {exec sta -no_init -no_splash -exit $here/sta.tcl > $out/sta.log 2>@1}
if {![file exists $out/result.txt]} {
    set f [open $out/sta.log]; set log [read $f]; close $f
    set err [lsearch -all -inline -regexp [split $log \n] {ERROR|Error}]
    die "STA at $opt(-corner) failed: [join [lrange $err 0 5] "\n  "] (see $out/sta.log)"
}
set f [open $out/result.txt]; puts -nonewline [read $f]; close $f
