#!/usr/bin/env tclsh
# run_sta.tcl -- static timing of pv_ctrl at one Liberty corner (OpenSTA, digital/sta/sta.tcl)
#   tclsh digital/sta/run_sta.tcl -corner ss_n40C_1v60 -out DIR ?-netlist FILE? ?-sdc FILE? ?-clock FILE?
# -corner   a sky130_fd_sc_hd Liberty corner: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/
#           sky130_fd_sc_hd__<corner>.lib (PDK_ROOT defaults to /opt/pdk)
# -netlist  default digital/build/pv_ctrl_gl.v (make -C digital synth)
# -sdc      default digital/sta/pv_ctrl.sdc (the tests' cases at the limits: a patched copy of it)
# -clock    the corner's clock constraints (a clock.sdc that an earlier run at this corner wrote)
#           instead of simulating them
# The clock's latency and transition at the logic's pins and the cmp pin's transition come from
# ngspice at the corner (digital/sta/clock.sp: the generator's clock path and comparator shifter
# into the gate-level logic; process and temperature of the Liberty corner, VDD1V8 its voltage,
# VDD3V3 3.3 V at tt, -10 % at ss, +10 % at ff; spec/spec.txt @vdd3v3, @vdd_step, @ck_wire),
# run in digital/build/sta/clock_<corner>/ and written as DIR/clock.sdc, which sta.tcl reads
# after the SDC.
# Writes DIR/sta.rpt, DIR/result.txt (setup_slack, hold_slack, period, crit_path_delay, in
# seconds), DIR/path.txt, DIR/inuse.txt (the clock figures as OpenSTA applied them) and DIR/sta.log.
# Exit 1 with a message on a bad corner, a missing or empty file, a tool not found (sta, ngspice),
# a clock figure that ngspice did not measure, incomplete constraints, or a result.txt without
# one of its figures or with one that is not a finite number (no result.txt then).
set here [file dirname [file normalize [info script]]]
set digital [file dirname $here]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
array set opt [list -corner "" -out "" -netlist $digital/build/pv_ctrl_gl.v -sdc $here/pv_ctrl.sdc -clock ""]
proc die {msg} { puts stderr "run_sta: $msg"; exit 1 }
if {[llength $argv] % 2} { die "usage: run_sta.tcl -corner C -out DIR ?-netlist F? ?-sdc F? ?-clock F?" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option $k" }
    set opt($k) $v
}
if {$opt(-out) eq ""} { die "-out DIR is required" }
if {![regexp {^(tt|ss|ff)_(n?\d+)C_(\d)v(\d+)$} $opt(-corner) -> proc temp vi vf]} {
    die "bad corner name '$opt(-corner)': expected <tt|ss|ff>_<temp>C_<v>v<vv>, e.g. ss_n40C_1v60"
}
set lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$opt(-corner).lib
if {![file readable $lib]} { die "no Liberty for corner $opt(-corner): $lib" }
foreach k {-netlist -sdc} {
    if {![file readable $opt($k)]} { die "missing $k file $opt($k)" }
    if {[file size $opt($k)] == 0} { die "empty $k file $opt($k)" }
}
if {[auto_execok sta] eq ""} { die "OpenSTA (sta) not found in PATH" }
source [file join [file dirname $digital] tools pv.tcl]
file mkdir $opt(-out)
set out [file normalize $opt(-out)]
file delete -force $out/result.txt $out/inuse.txt

# the clock at this corner: ngspice (clock.sp), or a clock.sdc given
set names {ck_lat_rise ck_lat_fall ck_buf_rise ck_buf_fall ck_tr_rise ck_tr_fall ckbuf_in_tr_rise ckbuf_in_tr_fall
           cmpbuf_in_tr_rise cmpbuf_in_tr_fall cmp_tr_rise cmp_tr_fall}
if {$opt(-clock) ne ""} {
    if {![file readable $opt(-clock)]} { die "missing -clock file $opt(-clock)" }
    set clocksdc [file normalize $opt(-clock)]
} else {
    set c $pv::conditions
    set vdl [expr {$vi + ("0.$vf")}]
    set vdh [expr {[dict get $c vdd3v3] * ($proc eq "ss" ? 1 - [dict get $c vdd_step] : $proc eq "ff" ? 1 + [dict get $c vdd_step] : 1)}]
    set t [string map {n -} $temp]
    set incs [list [file join [file dirname $digital] pump pump_core.spice] [file join [file dirname $digital] hvgen hvgen.spice] \
                   [file join $digital pv_ctrl_gl.spice] $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set siminc ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $proc\n.temp $t\n.option scale=1u klu\n.param VDL=$vdl VDH=$vdh CKW=[dict get $c ck_wire]\n"
    foreach i $incs { append siminc ".include $i\n" }
    # one simulation a corner and set of inputs: the folder digital/build/sta/clock_<corner> is
    # reused while the md5 of the deck, sim.inc and every included file is the one it was made
    # with; a new one is simulated in a folder of its own and renamed into place (the runs of
    # tools/run.tcl may ask at the same time)
    package require md5
    set key [md5::md5 -hex "[md5::md5 -hex -file $here/clock.sp] $siminc [lmap i $incs {md5::md5 -hex -file $i}]"]
    set cdir [file join $digital build sta clock_$opt(-corner)]
    set have ""
    if {![catch {open $cdir/inputs.md5} f]} { set have [string trim [read $f]]; close $f }
    if {$have ne $key || ![file exists $cdir/result.txt]} {
        set tdir $cdir.[pid]
        file delete -force $tdir
        file mkdir $tdir
        file copy -force $pdk/sky130A/libs.tech/combined/spinit $tdir/.spiceinit
        set f [open $tdir/.spiceinit a]; puts $f "set num_threads=1"; close $f
        set f [open $tdir/sim.inc w]; puts -nonewline $f $siminc; close $f
        file copy -force $here/clock.sp $tdir/deck.sp
        if {[auto_execok ngspice] eq ""} { die "ngspice not found in PATH (the clock at $opt(-corner), digital/sta/clock.sp)" }
        set h [pwd]; cd $tdir
        # (its exit status is not the verdict: the figures it measured are, each checked below)
        catch {exec ngspice -b deck.sp > ngspice.log 2>@1}
        cd $h
        set f [open $tdir/inputs.md5 w]; puts $f $key; close $f
        file delete -force $cdir
        if {[catch {file rename $tdir $cdir}]} { set cdir $tdir }
    }
    set r [pv::read_results $cdir/result.txt]
    foreach n $names {
        if {![dict exists $r $n] || [dict get $r $n] <= 0} {
            die "clock figure $n not measured at $opt(-corner) (see $cdir/ngspice.log)"
        }
    }
    # the two buffers' inputs (outside the netlist that STA times): within their own Liberty
    # max_transition at this corner
    set f [open $lib]; set libtext [read $f]; close $f
    foreach {cell n} {sky130_fd_sc_hd__clkbuf_4 ckbuf_in_tr sky130_fd_sc_hd__buf_2 cmpbuf_in_tr} {
        set lim [pv::liberty_pin_max_transition $libtext $lib $cell A]
        foreach e {rise fall} {
            if {[dict get $r ${n}_$e] > $lim} {
                die "the input of $cell has a [format %.3g [dict get $r ${n}_$e]] s $e transition at $opt(-corner), beyond its Liberty max_transition [format %.3g $lim] s"
            }
        }
    }
    set clocksdc $out/clock.sdc
    set f [open $clocksdc w]
    puts $f "# the clock at $opt(-corner), from ngspice (digital/sta/clock.sp, $cdir): seconds below, ns in the commands"
    foreach n $names { puts $f "# $n [dict get $r $n]" }
    foreach {cmd n} {{set_clock_latency -source -rise} ck_lat_rise {set_clock_latency -source -fall} ck_lat_fall
                     {set_clock_transition -rise} ck_tr_rise {set_clock_transition -fall} ck_tr_fall} {
        puts $f "$cmd [format %.4f [expr {[dict get $r $n]*1e9}]] \[get_clocks clk\]"
    }
    foreach {cmd n} {{set_input_transition -rise} cmp_tr_rise {set_input_transition -fall} cmp_tr_fall} {
        puts $f "$cmd [format %.4f [expr {[dict get $r $n]*1e9}]] \[get_ports cmp\]"
    }
    close $f
}
set ::env(PV_STA_LIB) $lib
set ::env(PV_STA_NET) [file normalize $opt(-netlist)]
set ::env(PV_STA_SDC) [file normalize $opt(-sdc)]
set ::env(PV_STA_OUT) $out
set ::env(PV_STA_CLK) $clocksdc
file delete -force $out/sta.log
set src [catch {exec sta -no_init -no_splash -exit $here/sta.tcl > $out/sta.log 2>@1} smsg]
if {![file exists $out/result.txt]} {
    # the first error line and the report lines after it (a max_transition violation names its pins)
    set err {}
    if {![catch {open $out/sta.log} f]} {
        set log [split [read $f] \n]; close $f
        set i [lsearch -regexp $log {ERROR|Error}]
        if {$i >= 0} { set err [lsearch -all -inline -not -regexp [lrange $log $i [expr {$i + 15}]] {^\s*$}] }
    }
    if {![llength $err]} { lappend err [expr {$src ? [string trim $smsg] : "sta.tcl wrote no result.txt and no error"}] }
    die "STA at $opt(-corner) failed: [join $err "\n  "] (see $out/sta.log)"
}
# the result complete: its four figures (pv::sta_read) and the clock gates' two, each a finite
# number; otherwise no result.txt and the cause named
if {[catch {
    set res [pv::sta_read $out/result.txt]
    foreach k {gating_setup_slack gating_hold_slack} {
        if {![dict exists $res $k]} { error "$out/result.txt has no $k" }
        set v [dict get $res $k]
        if {![stw::finite $v]} { error "$out/result.txt: $k '$v' is not a finite number" }
    }
} e]} {
    file delete $out/result.txt
    die "STA at $opt(-corner): $e (see $out/sta.log)"
}
# the ideal clock's transition at the clock pins (OpenSTA does not hold it against the pins'
# max_transition): within the least Liberty max_transition of the pins on the net clk
set inuse [pv::read_results $out/inuse.txt]
set lim [pv::liberty_max_transition clk [list $lib] [file join $digital pv_ctrl_gl.spice]]
foreach e {rise fall} {
    if {![dict exists $inuse ck_tr_$e]} { file delete $out/result.txt; die "STA at $opt(-corner): no clock transition ($e) in $out/inuse.txt" }
    if {[dict get $inuse ck_tr_$e] > $lim} {
        file delete $out/result.txt
        die "the clock's $e transition at the logic's pins is [format %.4g [dict get $inuse ck_tr_$e]] s at $opt(-corner), beyond their Liberty max_transition [format %.4g $lim] s"
    }
}
set f [open $out/result.txt]; puts -nonewline [read $f]; close $f
