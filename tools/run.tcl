#!/usr/bin/env tclsh
# Run the benches named in the specification table at a corner form, hold every
# measured figure against the table and print it.
# usage: tclsh tools/run.tcl ?-form typ|short|full? ?-bench name,...? ?-build dir?
#        ?-spec file? ?-set pump_param=value ...? ?-expect-fail row,...?
#   -set   regenerates the pump netlist into the build folder with a changed parameter
#          (planted faults); the committed netlist is not touched.
#   exit status: 0 when every measured row passes and no bench failed to run.
set here [file dirname [file normalize [info script]]]
source [file join $here pv.tcl]
set root $pv::root
array set opt [list -form typ -bench "" -build [file join $root build] \
    -spec [file join $root spec spec.txt] -set {}]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    set v [lindex $argv [incr i]]
    if {$k eq "-set"} { lappend opt(-set) $v; continue }
    if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }
    set opt($k) $v
}
if {![dict exists $pv::forms $opt(-form)]} { puts stderr "unknown form $opt(-form)"; exit 2 }
set corners [dict get $pv::forms $opt(-form)]
set spec [pv::read_spec $opt(-spec)]
set tag $opt(-form)
if {[llength $opt(-set)]} { append tag _fault }
set bdir [file join $opt(-build) runs $tag]
file mkdir $bdir

# the pump netlist: committed one, or a variant for a planted fault
source [file join $root pump params.tcl]
set pumpnet [file join $root pump pump_core.spice]
if {[llength $opt(-set)]} {
    set pumpnet [file join $bdir pump_core.spice]
    set args [list -o $pumpnet]
    foreach s $opt(-set) { lappend args -set $s }
    exec tclsh [file join $root pump gen_pump.tcl] {*}$args
    puts "planted: $opt(-set)"
}
set defs [list STAGES $P(stages) PUMPNET $pumpnet VSTEPHI 1.24 VSTEPLO 1.14 VSTEPMID 1.19]

# benches to run: those the spec names (or the -bench list)
set benches {}
foreach r $spec {
    set b [dict get $r bench]
    if {$b ni {- *} && ![string match @* $b] && $b ni $benches} { lappend benches $b }
}
if {$opt(-bench) ne ""} { set benches [split $opt(-bench) ,] }
proc bench_file {b} {
    set f [glob -nocomplain [file join $::root * bench $b.sp]]
    if {[llength $f] != 1} { error "bench $b: found [llength $f] files" }
    return [lindex $f 0]
}
set jobs {}
set t0 [clock milliseconds]
foreach b $benches {
    foreach c $corners {
        lassign $c corner temp
        set key "$b/${corner}_$temp"
        set dir [file join $bdir $b ${corner}_$temp]
        pv::build_deck [bench_file $b] $dir $corner $temp 1 $defs
        lappend jobs [list $key $dir]
    }
}
puts "running [llength $jobs] ngspice jobs on [pv::ncpu] cores ..."
set done [pv::run_jobs $jobs]
set wall [expr {([clock milliseconds]-$t0)/1000.0}]

# collect
set res [dict create]
set stressrep {}
set bad 0
foreach j $jobs {
    lassign $j key dir
    lassign [split $key /] b cn
    set r [pv::read_results [file join $dir result.txt]]
    if {[catch {pv::read_stress [file join $dir stress.txt]} s]} {
        puts "ERROR $key: $s (see $dir/log.txt)"
        incr bad
        continue
    }
    dict set r stress_violations [llength [dict get $s violations]]
    dict set res $cn $b $r
    lappend stressrep [list $key $s]
}

# report
proc fmt {v} { if {$v eq ""} { return "-" }; return [format %.4g $v] }
set cols [lmap c $corners {join $c _}]
puts ""
puts [format "%-10s %-46s %-14s %-18s %s" id figure "brief" "our limit" [join [lmap c $cols {format %-11s $c}] ""]]
set fails 0
set nmeas 0
foreach r $spec {
    set lim "[fmt [dict get $r min]] .. [fmt [dict get $r max]] [dict get $r unit]"
    set line [format "%-10s %-46s %-14s %-18s " [dict get $r id] [string range [dict get $r figure] 0 45] \
        [string range [dict get $r brief] 0 13] $lim]
    foreach cn $cols {
        set b [dict get $r bench]; set m [dict get $r measure]
        set v ""
        if {$b eq "*"} {
            # stress row: sum over every bench at this corner
            set v 0
            dict for {bb rr} [expr {[dict exists $res $cn] ? [dict get $res $cn] : {}}] {
                set v [expr {$v + [dict get $rr $m]}]
            }
        } elseif {$b eq "@footprint"} {
            # estimate from the pump netlist's devices (the layout release replaces it)
            set fp [pv::footprint [pv::parse_files $pumpnet] pv_pump_core]
            set v [expr {[dict get $fp total]*1e-6}]
        } elseif {[dict exists $res $cn $b $m]} {
            set v [dict get $res $cn $b $m]
        }
        set j [pv::judge $r $v]
        if {$j eq "FAIL"} { incr fails }
        if {$j ne "NOT MEASURED"} { incr nmeas }
        append line [format "%-11s" [expr {$j eq "NOT MEASURED" ? "n/m" : "[fmt $v][expr {$j eq "FAIL" ? "!" : ""}]"}]]
    }
    puts $line
}
puts "(! = outside our limit; n/m = not measured in this release)"
if {[llength [lsearch -all -index 4 $spec *]] == 0} {}
puts ""
puts "worst stress per bench and corner (device, pair, value, limit, time):"
foreach sr $stressrep {
    lassign $sr key s
    lassign [dict get $s worst] p pair v l t
    puts [format "  %-28s %-32s %-5s %8.3f V (limit %4.1f) at %.3g s, %d violations" $key $p $pair $v $l $t [llength [dict get $s violations]]]
    foreach vv [lrange [dict get $s violations] 0 4] { puts "      VIOLATION $vv" }
}
# write a machine-readable summary
set f [open [file join $bdir summary.txt] w]
dict for {cn bb} $res { dict for {b r} $bb { dict for {m v} $r { puts $f "$cn $b $m $v" } } }
close $f
puts ""
puts "form $opt(-form): [llength $jobs] runs in $wall s wall; $fails limit failures; $bad runs without results"
exit [expr {$fails || $bad ? 1 : 0}]
