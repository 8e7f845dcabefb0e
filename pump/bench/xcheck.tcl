# Second, independent measurements of the pump's benches (sourced by tools/xcheck.tcl).

# pump_load: every figure again from the waveforms (wave.txt: i(vhv), i(vdd), the clock phase
# PHI1, v(mid)): the output current is the average current into the forcing source VHV over the
# last part of each of its flat segments (9.4 V: 5-8 us, 9.0 V: 10-12 us, the bench's windows), the efficiency the ratio of the averages with the stage count from
# pump/params.tcl, the clock frequency from PHI1's rising edges 20 to 60 (own crossing search).
proc xc::bench_pump_load {dir} {
    variable root
    set out [dict create]
    set w [read_wave [file join $dir wave.txt]]
    set names [dict keys $w]
    set t [col $w time]
    set io [col $w i(vhv)]; set is [col $w i(vdd)]; set ph [dict get $w [lindex $names 3]]
    dict set out i_out_94 [mean $t $io 5e-6 8e-6]
    dict set out i_out_90 [set i90 [mean $t $io 10e-6 12e-6]]
    set isup [expr {-[mean $t $is 10e-6 12e-6]}]
    set P(stages) ""
    source [file join $root pump params.tcl]
    if {$isup > 0} { dict set out eff_rel_90 [expr {($P(stages)+1)*$i90/$isup}] }
    set a [crossing $t $ph 1.65 rise 20]; set b [crossing $t $ph 1.65 rise 60]
    if {$a ne "" && $b ne ""} { dict set out f_clk [expr {40.0/($b - $a)}] }
    return $out
}

# area_core: the laid-out core's bounding box read by KLayout from its GDS (the layout flow's
# build/layout/pv_pump_core/pv_pump_core.gds, or that of the folder dir; the row: Magic's
# bounding box), mm^2.
proc xc::area_core_second {{dir ""}} {
    variable root
    if {$dir eq ""} { set dir [file join $root build layout pv_pump_core] }
    set gds [file join $dir pv_pump_core.gds]
    if {![file exists $gds]} { error "no $gds (run the layout flow)" }
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set out [exec $py -c "import klayout.db as db, sys\nl = db.Layout(); l.read(sys.argv\[1\])\nb = l.top_cell().dbbox()\nprint(b.left, b.bottom, b.right, b.top)" $gds]
    lassign $out x0 y0 x1 y1
    return [expr {($x1-$x0)*($y1-$y0)*1e-6}]
}
# area_est: the same footprint estimate over the devices of the laid-out core as Magic extracted
# them (build/layout/pv_pump_core/pv_pump_core.spice, flat; LVS matches it with the
# schematic), summed by this code (the row: tools/pv.tcl's pv::footprint over the schematic):
# MIM (w+2)(l+2) per stack (the upper layer shares it), MOSFET 2 (w/nf+1.8) nf (l+1.4), mm^2.
# (dir: another layout folder of the core than build/layout/pv_pump_core)
proc xc::area_est_second {{dir ""}} {
    variable root
    if {$dir eq ""} { set dir [file join $root build layout pv_pump_core] }
    set f [file join $dir pv_pump_core.spice]
    if {![file exists $f]} { error "no $f (run the layout flow)" }
    set h [open $f]; set t [read $h]; close $h
    set t [regsub -all {\n\+} $t " "]
    set a 0.0; set n 0
    foreach l [split $t \n] {
        if {![regexp -nocase {^x\S*\s.*\s(sky130_fd_pr__\S+)\s(.*)$} $l -> model ps]} continue
        set p [dict create nf 1]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $ps] { dict set p [string tolower $k] $v }
        switch -glob -- $model {
            *cap_mim_m3_2 { continue }
            *cap_mim_m3_1 { set a [expr {$a + ([dict get $p w]+2.0)*([dict get $p l]+2.0)}] }
            *fet_* { set nf [dict get $p nf]; set a [expr {$a + 2.0*([dict get $p w]/$nf + 1.8)*$nf*([dict get $p l]+1.4)}] }
            default { continue }
        }
        incr n
    }
    if {!$n} { error "$f: no devices" }
    return [expr {$a*1e-6}]
}
