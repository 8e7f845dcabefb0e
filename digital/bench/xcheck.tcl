# Second measurements of the control logic's benches (tools/xcheck.tcl sources this file).
#
# ctrl_supply: the gate-level logic's own current, recomputed from the bench's waveform file
# (wave.txt) over a window of its own: from the first rising edge of the logic's clock (CKO)
# after the comparator's first whole period (the deck's VCMP pulse: delay + period) to the last
# rising edge before the transient's end (the deck's tran line), the charge drawn from VLOG
# over the elapsed time. The bench averages over whole periods of the comparator instead.
proc xc::bench_ctrl_supply {dir} {
    set deck [file join $dir deck.sp]
    set f [open $deck]; set txt [read $f]; close $f
    if {![regexp -nocase -line {^VCMP\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)} $txt -> pp]} { error "$deck: no pulse source VCMP" }
    lassign [lmap x [regexp -all -inline {\S+} $pp] {si $x}] - - td - - - per
    if {![regexp -nocase -line {^tran\s+\S+\s+(\S+)} $txt -> tstop]} { error "$deck: no tran line" }
    set tstop [si $tstop]
    set w [read_wave [file join $dir wave.txt]]
    set t [col $w time]; set ck [col $w v(cko)]; set il [col $w i(vlog)]
    set t0 [crossing $t $ck 0.9 rise 1 [expr {$td + $per}]]
    # the last rising edge of the clock: count them from t0
    set t1 ""; set n 1
    while {[set x [crossing $t $ck 0.9 rise [incr n] $t0]] ne ""} { set t1 $x }
    if {$t0 eq "" || $t1 eq "" || $t1 <= $t0} { error "no clock edges in the window" }
    return [dict create i_logic [expr {-[mean $t $il $t0 $t1]}]]
}
