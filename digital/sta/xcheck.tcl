# xcheck.tcl -- the independent check of the static timing (tclsh; sourced by
# digital/tests/run_tests.tcl). The clk domain's longest flop-to-flop path that STA reports
# (path.txt, written by sta.tcl) is simulated in ngspice with the kit's transistor-level cells
# (instantiated by reference, see Cells below), ss models, -40 C, 1.60 V: the launching
# flop, each cell of the path with its side inputs tied to sensitising levels (from each cell's
# Liberty function), every other fan-out pin of each path net as a load (the cells themselves,
# other inputs grounded), and the capturing flop's D. Deck: digital/sta/xcheck_path.sp, which
# includes sim.inc (models, cells, corner) and path.inc (the generated path) from the run folder.
# Cells: kit  the kit's cell netlist (sky130_fd_sc_hd.spice: schematic, no diffusion areas,
#             no wiring capacitance)
#        ext  (the test's) the same cells extracted at run time by magic from copies of the
#             kit's layouts (libs.ref/sky130_fd_sc_hd/mag: diffusion areas and wiring
#             capacitance) in the run folder (tools/cells.tcl), never in the repository or the kit
#   stx::run rundir pathfile trise ?kit|ext? -> dict t_q t_d (s, after the launching clock
#   edge's 50 % point)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools cells.tcl]
# (stw::finite: a timing figure that is a finite number)
source [file join [file dirname [file normalize [info script]]] worst.tcl]
namespace eval stx {
    variable here [file dirname [file normalize [info script]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable cells $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
}
# pin order of every cell: the kit's cell netlist's .subckt lines (tools/cells.tcl)
proc stx::pins {cell} { dict get [cells::kitpins] $cell }
# Liberty function of a cell's output pin, as a Tcl expression over $v(<pin>)
proc stx::func {cell out} {
    variable lib; variable libtext
    if {![info exists libtext]} { set f [open $lib]; set libtext [read $f]; close $f }
    set i [string first "cell (\"$cell\")" $libtext]
    if {$i < 0} { error "no cell $cell in $lib" }
    set j [string first "pin (\"$out\")" $libtext $i]
    if {![regexp -start $j {function : "([^"]+)"} $libtext -> fn]} { error "no function of $cell/$out" }
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $fn {$v(\1)} fn
    return [string map {& && | ||} $fn]
}
# side-input levels that make cell output out follow input in with the given polarity
# (same: 1 if out rises when in rises): a dict pin -> 0/1
proc stx::sensitise {cell in out sides same} {
    set fn [func $cell $out]
    set n [llength $sides]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v() 0
        foreach s $sides b [lrange [split [string reverse [format %0${n}b $k]] ""] 0 end] { set v($s) $b }
        set v($in) 0; set y0 [expr $fn]
        set v($in) 1; set y1 [expr $fn]
        if {$y0 != $y1 && ($y1 == 1) == $same} {
            set d {}; foreach s $sides { dict set d $s $v($s) }; return $d
        }
    }
    error "$cell: no side-input levels pass $in to $out"
}
proc stx::read_path {file} {
    set pts {}; set loads {}; set sides {}
    set f [open $file]
    while {[gets $f l] >= 0} {
        switch -- [lindex $l 0] {
            point { lappend pts [lrange $l 1 end] }
            load  { lappend loads [lrange $l 1 end] }
            side  { dict lappend sides [lindex $l 1] [lindex $l 2] }
            arrival { set arr [lindex $l 1] }
        }
    }
    close $f
    if {![info exists arr]} { error "$file: no arrival line" }
    if {[llength $pts] < 2} { error "$file: fewer than two points" }
    return [list $pts $loads $sides $arr]
}
# path.inc: the launch flop, the path's cells, the loads and the capturing flop's D.
# Clock node ck: first edge at 1 ns presets the launch flop (D = its value before the
# measured transition), D changes at 7 ns, the measured (active) edge starts at 11 ns.
# trise: the clock's 20-80 % transition (ns) STA used (pv_ctrl.sdc) -> a linear ramp of trise/0.6.
proc stx::path_inc {pathfile trise} {
    lassign [read_path $pathfile] pts loads sides
    set net {}; set L {}
    set inst() ""
    # nets of the path: the node name n<k> for each output point's net
    set k 0
    set q [lindex $pts 0]
    lassign $q qpin qcell qlp qedge
    set qinst [lindex [split $qpin /] 0]
    # launch flop: active edge rising (CLK) or falling (CLK_N)
    set neg [string match *CLK_N* [pins $qcell]]
    set r [expr {$trise/0.6}]
    set lo [expr {$neg ? "{vdd}" : 0}]; set hi [expr {$neg ? 0 : "{vdd}"}]
    lappend L "vck ck 0 pwl(0 $lo 1n $lo [expr {1+$r}]n $hi 6n $hi [expr {6+$r}]n $lo 11n $lo [expr {11+$r}]n $hi)"
    # D of the launch flop: Q's level before the measured edge, then its level after
    set qafter [expr {$qedge eq "^" ? 1 : 0}]
    set dv [expr {$qafter ? "0 0 7n 0 7.2n {vdd}" : "0 {vdd} 7n {vdd} 7.2n 0"}]
    lappend L "vdl dl 0 pwl($dv)"
    lappend L [cellinst X$qinst $qcell [dict create CLK ck CLK_N ck D dl Q n0]]
    set cur n0
    set prev_edge $qedge
    set seen [list $qinst]
    foreach {a b} [lrange $pts 1 end] {
        if {$b eq ""} { set endp $a; break }
        lassign $a apin acell alp aedge
        lassign $b bpin bcell blp bedge
        set ainst [lindex [split $apin /] 0]
        set same [expr {$aedge eq $bedge}]
        set sd {}
        if {[dict exists $sides $apin]} { set sd [sensitise $acell $alp $blp [dict get $sides $apin] $same] }
        set conn [dict create $alp $cur $blp n[incr k]]
        dict for {s lv} $sd { dict set conn $s [expr {$lv ? "vdd" : "0"}] }
        lappend L "* $apin ($acell) -> $blp, side inputs: $sd"
        lappend L [cellinst X$ainst $acell $conn]
        lappend seen $ainst
        set cur n$k
    }
    # the endpoint (last point): the capturing flop's D pin, its clock held low
    lassign [lindex $pts end] epin ecell elp
    set einst [lindex [split $epin /] 0]
    lappend L [cellinst X$einst $ecell [dict create $elp $cur]]
    lappend seen $einst
    lappend L "vdend dend $cur 0"
    # other fan-out pins of the path nets: cells as loads (other inputs grounded)
    # the path nets in the order of path.txt's load lines are n0..nk
    set netmap {}
    foreach l $loads {
        lassign $l lnet lpin lcell llp
        if {![dict exists $netmap $lnet]} { dict set netmap $lnet n[dict size $netmap] }
        set li [lindex [split $lpin /] 0]
        if {$li in $seen} continue
        lappend L [cellinst XL_$li $lcell [dict create $llp [dict get $netmap $lnet]]]
        lappend seen $li
    }
    return [join $L \n]
}
# one cell instance by reference: named pins from conn, supplies, other inputs to ground,
# outputs to private nodes
proc stx::cellinst {name cell conn} {
    set line "$name"
    foreach p [pins $cell] {
        if {[dict exists $conn $p]} { append line " [dict get $conn $p]" } elseif {$p in {VPWR VPB}} {
            append line " vdd"
        } elseif {$p in {VGND VNB}} { append line " 0" } elseif {$p in {RESET_B SET_B}} { append line " vdd"
        } elseif {$p in {X Y Q Q_N}} { append line " ${name}_$p" } else { append line " 0" }
    }
    return "$line $cell"
}
# the cells of path.inc extracted from the kit's layouts by magic: rundir/cells/cells_ext.spice,
# one subcircuit each with the kit netlist's pin order, each held against the kit's netlist in
# netgen (tools/cells.tcl: the layouts are copied into the run folder, nothing is written under
# $PDK_ROOT)
proc stx::extract {rundir names} {
    set out [cells::extract $rundir/cells $names]
    set bad {}
    dict for {c why} [cells::lvs $rundir/cells $names] { if {$why ne ""} { lappend bad "$c: $why" } }
    if {[llength $bad]} { error "extracted cells unlike the kit's netlist: [join $bad {; }]" }
    return $out
}
# run the deck <deck> of this folder in rundir (as deck.sp, one ngspice thread), with sim.inc
# holding the text siminc (models, corner, includes); the deck writes result there (deleted first)
proc stx::ngspice {rundir deck siminc result} {
    variable here; variable pdk
    file copy -force $pdk/sky130A/libs.tech/combined/spinit $rundir/.spiceinit
    set f [open $rundir/.spiceinit a]; puts $f "set num_threads=1"; close $f
    set f [open $rundir/sim.inc w]; puts $f $siminc; close $f
    file copy -force $here/$deck $rundir/deck.sp
    file delete -force $rundir/$result
    set h [pwd]; cd $rundir
    catch {exec ngspice -b deck.sp > ngspice.log 2>@1}
    cd $h
}
# run the deck in rundir at ss -40 C 1.60 V; returns dict t_q t_d (seconds)
proc stx::run {rundir pathfile trise {which ext}} {
    variable pdk; variable cells
    file mkdir $rundir
    set pinc [path_inc $pathfile $trise]
    set f [open $rundir/path.inc w]; puts $f $pinc; close $f
    if {$which eq "ext"} {
        set names [lsort -unique [regexp -all -inline -line {sky130_fd_sc_hd__\w+$} $pinc]]
        set inc [file normalize [extract $rundir $names]]
    } else { set inc $cells }
    ngspice $rundir xcheck_path.sp ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n.include $inc\n.temp -40\n.param vdd=1.6" xcheck.result
    if {![file exists $rundir/xcheck.result]} { error "ngspice wrote no xcheck.result (see $rundir/ngspice.log)" }
    set f [open $rundir/xcheck.result]; set t [read $f]; close $f
    set d [dict create]
    foreach {k v} $t {
        if {![stw::finite $v]} { error "xcheck: $k not measured ($v)" }
        dict set d $k $v
    }
    foreach k {t_q t_d} { if {![dict exists $d $k]} { error "xcheck: no $k in $rundir/xcheck.result" } }
    return $d
}
# the generator's shifters pv_ls_up (ls_delay.sp) at a corner and temperature, VDD1V8 1.60 V and
# VDD3V3 2.97 V: dict ls_up_rise ls_up_fall (s)
proc stx::ls {rundir corner temp} {
    variable here; variable pdk
    set root [file dirname [file dirname $here]]
    file mkdir $rundir
    ngspice $rundir ls_delay.sp ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.param VDL=1.6 VDH=2.97\n.include $root/pump/pump_core.spice\n.include $root/hvgen/hvgen.spice" result.txt
    set f [open $rundir/result.txt]; set t [read $f]; close $f
    return $t
}
