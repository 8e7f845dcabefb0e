# Second measurements of the control logic's benches (tools/xcheck.tcl sources this file).
#
# ctrl_supply: the gate-level logic's own current, recomputed from the bench's waveform file
# (wave.txt) over a window of its own: from the first rising edge of the logic's clock (CKO)
# after the comparator's first rise (the deck's VCMP pulse: its delay) to the last rising edge
# before the transient's end (the deck's tran line), the charge drawn from VLOG and the clock
# path's (VCK less its unloaded twin VCK0) over the elapsed time. The bench averages over one
# whole period of the comparator instead.
proc xc::bench_ctrl_supply {dir} {
    set deck [file join $dir deck.sp]
    set f [open $deck]; set txt [read $f]; close $f
    if {![regexp -nocase -line {^VCMP\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)} $txt -> pp]} { error "$deck: no pulse source VCMP" }
    lassign [lmap x [regexp -all -inline {\S+} $pp] {si $x}] - - td - - - per
    if {![regexp -nocase -line {^tran\s+\S+\s+(\S+)} $txt -> tstop]} { error "$deck: no tran line" }
    set tstop [si $tstop]
    set w [read_wave [file join $dir wave.txt]]
    set t [col $w time]; set ck [col $w v(cko)]
    set il [lmap a [col $w i(vlog)] b [col $w i(vck)] c [col $w i(vck0)] {expr {$a + $b - $c}}]
    set t0 [crossing $t $ck 0.9 rise 1 $td]
    # the last rising edge of the clock after t0
    set t1 ""
    if {$t0 ne ""} { foreach c [crossings $t $ck 0.9] { if {[lindex $c 1] && [lindex $c 0] > $t0} { set t1 [lindex $c 0] } } }
    set out [dict create]
    if {$t0 ne "" && $t1 ne "" && $t1 > $t0} { dict set out i_logic [expr {-[mean $t $il $t0 $t1]}] }
    # tr_clk: the slowest of 8 rising (20 % to 80 %) and 8 falling (80 % to 20 %) edges from
    # 0.3 us, each found by its own 50 % crossing and searched from 8 ns before it
    set lo [expr {0.2*1.8}]; set hi [expr {0.8*1.8}]
    set edges {}; set lost 0
    for {set k 1} {$k <= 8 && !$lost} {incr k} {
        foreach {d a b} {rise lo hi fall hi lo} {
            set tm [crossing $t $ck 0.9 $d $k 0.3e-6]
            if {$tm eq ""} { set lost 1; break }
            set ta [crossing $t $ck [set $a] $d 1 [expr {$tm - 8e-9}]]
            set tb [crossing $t $ck [set $b] $d 1 [expr {$tm - 8e-9}]]
            if {$ta eq "" || $tb eq "" || $tb <= $ta} { set lost 1; break }
            lappend edges [list $ta $tb]
        }
    }
    if {!$lost && [llength $edges]} { dict set out tr_clk [slowest_edge $edges] }
    return $out
}
# The slowest of a clock's edges: edges is a list of {ta tb} (an edge's start and end, from the
# first level it crosses to the second); returns the largest tb - ta. An error for no edge, an
# edge with an end missing or not after its start, or a time that is not a number.
proc xc::slowest_edge {edges} {
    if {![llength $edges]} { error "no clock edge" }
    set d {}
    foreach e $edges {
        if {[llength $e] != 2} { error "clock edge '$e': not a start and an end" }
        lassign $e ta tb
        if {!([string is double -strict $ta] && [string is double -strict $tb] && $tb > $ta)} { error "clock edge '$e': its end is not after its start" }
        lappend d [expr {$tb - $ta}]
    }
    greatest $d
}
