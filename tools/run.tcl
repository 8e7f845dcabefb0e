#!/usr/bin/env tclsh
# Run the benches named in the specification table at a corner form (or a Monte Carlo),
# hold every measured figure against the table and print it beside the requirements' figure.
# usage: tclsh tools/run.tcl ?-form typ|short|rc|full? ?-bench name,...? ?-build dir?
#        ?-spec file? ?-set pump_param=value ...? ?-tag name? ?-skip name,...?
#        ?-mc N -mccorner tt_mm|mc_mm? ?-seed0 K? ?-extracted rc.spice?
#        ?-corners corner_temp,...? ?-def NAME=value ...?
#        ?-remeasure tag? ?-ctrl cosim|gl? ?-patch file ...?
#   -set   regenerates the pump netlist into the build folder with a changed parameter (design
#          exploration: a pump parameter tried without editing pump/params.tcl); the committed
#          netlist is not touched. Planted faults are patches (-patch), not parameters.
#   -mc    N fixed-seed runs (seeds seed0..seed0+N-1, default seed0 = 1) at @mc_temp (spec) with
#          mismatch (tt_mm) or process + mismatch (mc_mm); every seed is held against
#          the table and the mean, sigma and worst case are printed.
#   -extracted  an RC-extracted layout netlist <cell>_rc.spice (build/layout/<cell>/, as the layout
#          flow writes it) replaces the schematic subckt <cell> (pv_pump_core, pv_lshift, ...) in the
#          netlist that defines it; the other subckts stay. May be given once a cell. A run on
#          an extracted pump core judges the core's laid-out area (the row @layout_area) and the
#          area cross-checks from the files of the folder that holds its RC netlist (bounding box,
#          GDS, extracted devices): missing or garbled, they fail, named. Other runs do not read
#          the layout (the row prints n/m).
#   -def   sets a bench substitution token {NAME} (overrides the defaults below, e.g. a shorter
#          run: -def CSTOP=0.7u, -def TEND=32u). A bench may write a
#          numeric token with an offset, {TSTEP+3u}. TSTEP (the closed loop's step start) comes
#          from the spec's @tstep for each column, TSTOP is TSTEP + 20u (EN falls) and TEND, the
#          run's end, TSTOP + @hvdis_win, unless -def sets them. WINk ("" or "*") chooses
#          the driver window's vertex k of the driver's benches (see below at the tokens).
#   -bench name@col+col  runs that bench at those columns of the form only
#   -corners  runs only the listed columns (e.g. ss_27,tt_27) instead of a form; the run
#          folder's tag is 'corners' unless -tag is given.
#   -patch  a planted fault: a unified diff (paths from the repository's top, a/ and b/
#          prefixes) applied with 'patch' to a copy of the repository's tracked files in the run
#          folder (src/); the benches read that copy (the bench files themselves, {ROOT}, the
#          pump netlist, the gate-level logic), the repository is not touched. A patch that does
#          not apply is an error. A design fault patches a netlist (tests/faults/ckbuf_removed.patch);
#          a fault in a bench's wiring or in its measurement lines patches the bench
#          (tests/faults/div_hold_grounded.patch, tests/faults/xc_*.patch: the cross-checks of
#          spec/xcheck.txt must then fail for the row it touches).
#   -ctrl  the closed loop's control logic (hvgen_reg's CTRL token): cosim (default) runs pv_ctrl
#          in d_cosim (zero current; the logic's current i_logic of the gate-level bench
#          ctrl_supply at the same column is added to i_supply, and i_supply is not measured
#          where ctrl_supply did not run); gl runs its gate-level netlist (digital/pv_ctrl_gl.spice,
#          kit cells on VDD1V8) in the loop, whose i_supply is then the true sum (slow: sign-off);
#          the run folder's tag gets '_gl'.
#   -remeasure  runs no simulation: each deck loads the waveforms (meas.raw) that the same
#          bench wrote at the same column in run <tag> and runs the bench's measurement lines
#          on them (with -patch: the patched copy's measurement lines, a planted measurement
#          fault on a stored run, in seconds). The
#          cross-checks take their second values from that run's folders; no stress check.
#   -reuse  a run tag: the benches named in -reuse-bench (comma-separated) are not simulated here;
#          their folders of run <tag> at this run's columns are copied into this run and judged
#          with the rest, as if run here (e.g. the control logic changed, proven equivalent clock by
#          clock, so the closed loop's d_cosim runs of an earlier commit still hold: only
#          ctrl_supply runs again). A folder that is missing is an error. The run folder's reused.txt
#          says which benches came from which run.
#   After the table every row that spec/xcheck.txt names is compared with its second,
#   independent measurement (tools/xcheck.tcl) at every column the run covers; a comparison
#   outside its tolerance fails like a row outside its limit (fails.txt: row 'xc.<row>').
#   A row whose bench ran in a column and gave no value there is NOT MEASURED and fails
#   ('n/m!'; written to fails.txt with the value n/m), as a row outside its limit does.
#   In Monte Carlo runs the row hv_reg_mc (bench @mc_rail) is computed here: each seed's
#   regulation trip (reg_trip's hv_trip) plus the loop's overshoot above its trip at tt 27 C
#   without mismatch (hvgen_reg's vhv - reg_trip's hv_trip, read from the summary of the
#   typ, short or full form run before; without them the row is not measured).
#   A value that is not a finite number (nan, inf) fails its row; the cause is printed under the
#   table ('FAIL <row> <column>: not a finite number ...'), as is the cause of a row not measured
#   when it is known. A result.txt with a line that does not parse is a run without results.
#   exit status: 0 when every row that should be measured passes and every run produced results.
set here [file dirname [file normalize [info script]]]
source [file join $here pv.tcl]
# a figure as printed: 4 digits; "-" for none; a value that is not a finite number as it is
proc fmt {v} { if {$v eq ""} { return "-" }; if {![pv::finite $v]} { return $v }; return [format %.4g $v] }
source [file join $here cells.tcl]
package require md5
set root $pv::root
array set opt [list -form typ -bench "" -build [file join $root build] \
    -spec [file join $root spec spec.txt] -set {} -def {} -remeasure "" -tag "" -mc 0 -mccorner tt_mm -seed0 1 -skip "" -corners "" -ctrl cosim -patch {} -extracted {} -cells ext -reuse "" -reuse-bench ""]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    set v [lindex $argv [incr i]]
    if {$k in {-set -def -patch -extracted}} { lappend opt($k) $v; continue }
    if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }
    set opt($k) $v
}
if {$opt(-mc) > 0} {
    set corners {}
    for {set s $opt(-seed0)} {$s < $opt(-seed0) + $opt(-mc)} {incr s} {
        lappend corners [list $opt(-mccorner) [dict get $pv::conditions mc_temp] $s]
    }
    set tag mc_$opt(-mccorner)
} elseif {$opt(-corners) ne ""} {
    set corners {}
    foreach c [split $opt(-corners) ,] {
        if {![regexp {^(\w+)_(-?\d+)$} $c -> pc pt]} { puts stderr "bad corner $c (want e.g. ss_27)"; exit 2 }
        lappend corners [list $pc $pt 1]
    }
    set tag corners
} else {
    if {![dict exists $pv::forms $opt(-form)]} { puts stderr "unknown form $opt(-form)"; exit 2 }
    set corners [lmap c [dict get $pv::forms $opt(-form)] {list {*}$c 1}]
    set tag $opt(-form)
}
# (a run on a changed copy: a parameter set, a token defined, a patch applied)
if {[llength $opt(-set)] || [llength $opt(-def)] || [llength $opt(-patch)]} { append tag _changed }
if {[llength $opt(-extracted)]} { append tag _rc }
if {$opt(-ctrl) ni {cosim gl}} { puts stderr "-ctrl $opt(-ctrl): want cosim or gl"; exit 2 }
if {$opt(-ctrl) eq "gl"} { append tag _gl }
if {$opt(-tag) ne ""} { set tag $opt(-tag) }
set spec [pv::read_spec $opt(-spec)]
set bdir [file join $opt(-build) runs $tag]
file mkdir $bdir
# what made this run: its command line and the checkout's commit (reports of the run name them)
if {[catch {exec git -C $root rev-parse HEAD} head]} { set head unknown }
set h [open [file join $bdir command.txt] w]
# (paths inside the checkout written from its top, so that the line reads the same in any clone)
set rel [lmap a $argv {string map [list $root/ ""] $a}]
puts $h "command tclsh tools/run.tcl [join [lmap a $rel {expr {[regexp {[\s'"{}$]} $a] ? "'$a'" : $a}}]]"
puts $h "commit $head"
close $h

# the benches' d_cosim models are built (digital/build, make -C digital cosim), not tracked: a
# copy of the repository (-patch, -extracted of a cell other than the pump core) links the
# repository's
proc link_models {broot} {
    set b [file join $::root digital build]
    if {[file isdirectory $b] && ![file exists [file join $broot digital build]]} {
        file link -symbolic [file join $broot digital build] $b
    }
}
# -patch: the benches read a patched copy of the repository
set broot $root
if {[llength $opt(-patch)]} {
    set broot [file join $bdir src]
    if {[catch {pv::patched_copy $broot $opt(-patch)} e]} { puts stderr $e; exit 2 }
    # the copy holds tracked files only; the benches' d_cosim models are built
    # (digital/build, make -C digital cosim): the copy links the repository's. A patch of the
    # RTL would then run against models built without it: refused (the digital suite runs its
    # RTL faults on copies that it builds)
    foreach p $opt(-patch) {
        set h [open $p]; set pt [read $h]; close $h
        if {[regexp -line {^\+\+\+ b/digital/[^/ ]+\.v} $pt]} {
            puts stderr "-patch $p changes the RTL (digital/*.v): the benches' d_cosim models would not have it"; exit 2
        }
    }
    link_models $broot
    foreach p $opt(-patch) { puts "patch applied to the copy: $p" }
    set pv::benchroot $broot
}
# the pump netlist: committed one, or a variant with changed parameters (-set)
source [file join $root pump params.tcl]
set pumpnet [file join $broot pump pump_core.spice]
if {[llength $opt(-set)]} {
    set pumpnet [file join $bdir pump_core.spice]
    set args [list -o $pumpnet]
    foreach s $opt(-set) { lappend args -set $s }
    exec tclsh [file join $root pump gen_pump.tcl] {*}$args
    puts "pump parameters changed: $opt(-set)"
}
# the core's internal phase PHI1, which the benches probe (bench token PHI1)
set phi1 x1.phi1
# -extracted: each RC netlist (<cell>_rc.spice, as the layout flow writes it) takes the place of
# the schematic subckt <cell> in the netlist that defines it; Magic's '#' in generated node names
# is renamed for ngspice's vector syntax
proc drop_subckt {txt cell} {
    set n [regsub "\n\.subckt $cell .*?\n\.ends $cell\n" "\n$txt" "\n" txt]
    return [list $n [string range $txt 1 end]]
}
set coredir ""
foreach x $opt(-extracted) {
    if {![regexp {^(.+)_rc\.spice$} [file tail $x] -> cell] || [catch {open $x} f]} { puts stderr "-extracted $x: want an existing <cell>_rc.spice"; exit 2 }
    set rc [string map {# _h} [read $f]]; close $f
    if {![regexp -line "^\.subckt $cell " $rc]} { puts stderr "-extracted $x: no .subckt $cell in it"; exit 2 }
    puts "extracted: $x"
    if {$cell eq "pv_pump_core"} {
        # a run on an extracted core judges that layout's area (row @layout_area, the core's
        # bounding box) and the area cross-checks (its GDS, its extracted devices), from the
        # layout flow's folder that holds the extracted netlist: built before the run starts
        set coredir [file dirname [file normalize $x]]
        # the pump benches read the pump netlist through {PUMPNET}: a copy without its schematic core
        set f [open $pumpnet]; set txt [read $f]; close $f
        lassign [drop_subckt $txt pv_pump_core] n txt
        set pumpnet [file join $bdir pump_core_rc.spice]
        set f [open $pumpnet w]; puts $f $txt; puts $f $rc; close $f
        # in the extracted netlist PHI1 is named by its layout path (e.g. pv_pump_stages_0.PHI1):
        # the shortest such name; without one the probe stays x1.phi1 and f_clk is not measured
        set names [lsort -unique [regexp -all -inline -nocase {\m(?:[A-Za-z0-9_]+\.)*PHI1\M} $rc]]
        set names [lsort -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $names]
        if {[llength $names]} { set phi1 "x1.[string tolower [lindex $names 0]]" }
        continue
    }
    # another cell: the benches read the repository through {ROOT}, so they get a copy of it
    # whose netlist that defines the cell carries the extracted one in its place
    if {$broot eq $root} {
        set broot [file join $bdir src]
        if {[catch {pv::patched_copy $broot {}} e]} { puts stderr $e; exit 2 }
        link_models $broot
        set pv::benchroot $broot
    }
    set done 0
    foreach nf [lsort [glob -nocomplain [file join $broot * *.spice]]] {
        set f [open $nf]; set txt [read $f]; close $f
        lassign [drop_subckt $txt $cell] n txt
        if {!$n} continue
        set f [open $nf w]; puts $f $txt; puts $f $rc; close $f
        puts "  in place of .subckt $cell of [string range $nf [string length $broot]+1 end]"
        incr done
    }
    if {$done != 1} { puts stderr "-extracted $x: .subckt $cell is defined in $done netlists of the repository, not one"; exit 2 }
}
# substitutions the benches may use
set defs [list PHI1 $phi1 STAGES $P(stages) PUMPNET $pumpnet VSTEPHI 1.24 VSTEPLO 1.14 VSTEPMID 1.19 \
    ILOAD [dict get $pv::conditions iload] XCHECK 1 CSTOP 1.6u REFBAND [dict get $pv::conditions ref_band] \
    HVSAFE [dict get $pv::conditions hv_safe]]
# the divider's drawn capacitor sides, read from the netlist so that div_droop's drawn ratio
# cannot drift from pv_div
set f [open [file join $broot hvgen hvgen.spice]]; set hvnet [read $f]; close $f
if {![regexp -line {^XCT TAP HV pv_cap_ser side=(\S+)} $hvnet -> divct]
    || ![regexp -line {^XCB TAP VSS pv_cap_par side=(\S+)} $hvnet -> divcb]} {
    puts stderr "hvgen/hvgen.spice: pv_div's XCT/XCB lines not found"; exit 2
}
lappend defs DIVCT $divct DIVCB $divcb
# the driver's benches (drv_pattern, drv_lsflip) have their lines of each vertex k of the
# driver's rail window behind the token {WINk} (pv::win_defs): the full form and the sign-off
# Monte Carlo (-mc with @mc_seeds seeds or more) run every vertex, the other forms (and -corners)
# the vertices of @drv_win_short; -def WINk= runs vertex k too, -def WINk=* leaves it out
if {[catch {pv::win_defs [expr {$opt(-form) eq "full" || $opt(-mc) >= [dict get $pv::conditions mc_seeds]}]} wd]} { puts stderr "spec: $wd"; exit 2 }
lappend defs {*}$wd
set udefs {}
foreach d $opt(-def) {
    if {![regexp {^(\w+)=(.*)$} $d -> k v]} { puts stderr "bad -def $d (want NAME=value)"; exit 2 }
    dict set defs $k $v
    lappend udefs $k
    puts "token: {$k} = $v"
}
# The closed loop's load and line steps start at {TSTEP}, after the 4th refresh after EN at that
# column (its cross-check's second refresh cycle); 20 us later ({TSTOP}: 12 us of load steps, 8 us
# of supply steps) EN falls, and the run ends @hvdis_win after that ({TEND}: HV's discharge).
# The spec's condition @tstep gives the start for each
# column ('column=time'), '*' for every other column. A start set before the 4th refresh is not
# silent: the steady-state rows are then not measured (n/m), a failure.
set tsteps [dict create]
foreach x [dict get $pv::conditions tstep] {
    if {![regexp {^([^=]+)=(\S+)$} $x -> c v] || [pv::si $v] eq ""} { puts stderr "spec: @tstep: bad item '$x' (want column=time)"; exit 2 }
    dict set tsteps $c $v
}
if {![dict exists $tsteps *]} { puts stderr "spec: @tstep has no default ('*=time')"; exit 2 }
proc job_defs {cn} {
    set d $::defs
    if {"TSTEP" ni $::udefs} { dict set d TSTEP [expr {[dict exists $::tsteps $cn] ? [dict get $::tsteps $cn] : [dict get $::tsteps *]}] }
    if {"TSTOP" ni $::udefs} { dict set d TSTOP [format %.10g [expr {[pv::si [dict get $d TSTEP]] + 20e-6}]] }
    if {"TEND" ni $::udefs} { dict set d TEND [format %.10g [expr {[pv::si [dict get $d TSTOP]] + [dict get $pv::conditions hvdis_win]}]] }
    return $d
}

# benches to run: those the spec names (or the -bench list)
set benches {}
foreach r $spec {
    set b [dict get $r bench]
    if {$b ni {- *} && ![string match @* $b] && $b ni $benches} { lappend benches $b }
}
# a -bench item name@col+col... runs that bench at those columns of the form only (e.g. the
# schematic load line at tt_27 beside the fast benches at every corner, in one run)
set only [dict create]
if {$opt(-bench) ne ""} {
    set benches {}
    foreach b [split $opt(-bench) ,] {
        if {[regexp {^([^@]+)@(.+)$} $b -> bn cc]} { dict set only $bn [split $cc +]; set b $bn }
        lappend benches $b
    }
}
set benches [lmap b $benches {expr {$b in [split $opt(-skip) ,] ? [continue] : $b}}]
# a -bench item may also be a bench file's path (name: the file's root name), e.g. the
# planted decks of tests/cases
foreach b $benches {
    if {[string match *.sp $b] && [file exists $b]} { set bfile([file rootname [file tail $b]]) [file normalize $b] }
}
set benches [lmap b $benches {expr {[string match *.sp $b] ? [file rootname [file tail $b]] : $b}}]
proc bench_file {b} {
    if {[info exists ::bfile($b)]} { return $::bfile($b) }
    set f [glob -nocomplain [file join $::broot * bench $b.sp]]
    if {[llength $f] != 1} { error "bench $b: found [llength $f] files" }
    return [lindex $f 0]
}
proc colname {c} {
    lassign $c corner temp seed
    return [expr {$::opt(-mc) > 0 ? "s$seed" : "${corner}_$temp"}]
}
# the control logic of the closed loop (-ctrl), the kit's standard cells (the gate-level logic,
# and the generator's clock and comparator buffers) and the wiring estimate of the logic's clock
# net (@ck_wire: the gate-level loop and ctrl_supply load the clock with it). -cells ext (the
# default): the cells as built, extracted from the kit's layouts (tools/cells.tcl; each held
# against the kit's netlist in netgen, an error if one does not match), and the logic's netlist
# with the wiring estimate @pin_wire on each of its nets ({CTRLNET}); -cells kit: the kit's
# schematic cell netlist (no diffusion areas, no wiring) and the logic's netlist as committed,
# the lower bound of the logic's current. The extraction is made once for a build folder and a
# set of cells (build/cells/<key>) and shared by the runs that use it.
if {$opt(-cells) ni {ext kit}} { puts stderr "-cells $opt(-cells): want ext or kit"; exit 2 }
set glnet [file join $broot digital pv_ctrl_gl.spice]
set needcells 0
foreach b $benches {
    if {[catch {bench_file $b} bf]} continue
    set f [open $bf]; set t [read $f]; close $f
    if {[string match "*{SCLIB}*" $t] || [string match "*{CTRLNET}*" $t]} { set needcells 1 }
}
if {$opt(-cells) eq "kit" || !$needcells || $opt(-remeasure) ne ""} {
    set sclib [cells::kitnet]
    set ctrlnet $glnet
} else {
    if {[catch {
        set cfiles [list $glnet [file join $broot hvgen hvgen.spice]]
        set key [md5::md5 -hex "[cells::used $cfiles] [file normalize [cells::kitnet]] [cells::readfile [file join $root tools cells.tcl]]"]
        set cdir [file join $opt(-build) cells $key]
        if {![file exists [file join $cdir cells_ext.spice]]} {
            set tmp $cdir.[pid]
            cells::build $tmp $cfiles
            if {[catch {file rename $tmp $cdir}]} { file delete -force $tmp }
        }
        set sclib [file join $cdir cells_ext.spice]
        set ctrlnet [cells::wire $glnet [file join $bdir pv_ctrl_wired.spice] [dict get $pv::conditions pin_wire]]
    } e]} { puts stderr "the cells as built: $e"; exit 2 }
    puts "cells: the kit's layouts extracted ([file tail [file dirname $sclib]]), logic wiring [dict get $pv::conditions pin_wire] F a fan-in pin"
}
lappend defs SCLIB $sclib CTRLNET $ctrlnet CKWIRE [dict get $pv::conditions ck_wire] CTRL [expr {$opt(-ctrl) eq "gl"
    ? ".include $ctrlnet\n.include [file join $broot hvgen bench ctrl_gl.inc]\nCKW cko 0 [dict get $pv::conditions ck_wire]"
    : ".model ctrl d_cosim(simulation=\"[file join $root digital build pv_ctrl pv_ctrl.so]\")\n.include [file join $root hvgen bench ctrl_bridge.inc]"}]
# a run folder of the run that -remeasure reads (its waveforms, its cross-check files)
proc source_dir {b cn} {
    if {$::opt(-remeasure) eq ""} { return "" }
    return [file join $::opt(-build) runs $::opt(-remeasure) $b $cn]
}
# -reuse: these benches are not simulated here (their folders are copied in below)
set rb [split $opt(-reuse-bench) ,]
if {$opt(-reuse) ne "" && ![llength $rb]} { puts stderr "-reuse $opt(-reuse): name the benches with -reuse-bench"; exit 2 }
set jobs {}
set t0 [clock milliseconds]
foreach b $benches {
    if {$opt(-reuse) ne "" && $b in $rb} continue
    foreach c $corners {
        lassign $c corner temp seed
        set cn [colname $c]
        if {[dict exists $only $b] && $cn ni [dict get $only $b]} continue
        set dir [file join $bdir $b $cn]
        if {$opt(-remeasure) ne ""} {
            set src [source_dir $b $cn]
            if {![file exists [file join $src meas.raw]]} {
                puts stderr "-remeasure $opt(-remeasure): no waveforms $src/meas.raw (run the bench at $cn with tag $opt(-remeasure) first)"; exit 2
            }
            pv::build_remeasure_deck [bench_file $b] $dir [file join $src meas.raw] [job_defs $cn]
        } else {
            pv::build_deck [bench_file $b] $dir $corner $temp $seed [job_defs $cn]
        }
        lappend jobs [list "$b/$cn" $dir]
    }
}
# -reuse: the named benches' folders of an earlier run, copied in and judged as this run's
set reused {}
if {$opt(-reuse) ne ""} {
    foreach b $rb {
        foreach c $corners {
            set cn [colname $c]
            if {[dict exists $only $b] && $cn ni [dict get $only $b]} continue
            set src [file join $opt(-build) runs $opt(-reuse) $b $cn]
            if {![file exists [file join $src result.txt]]} { puts stderr "-reuse $opt(-reuse): no run $src"; exit 2 }
            set dir [file join $bdir $b $cn]
            file delete -force $dir; file mkdir [file dirname $dir]
            file copy $src $dir
            lappend reused [list "$b/$cn" $dir]
        }
    }
    puts "reused: [llength $reused] runs of [join $rb ,] from run $opt(-reuse)"
    set f [open [file join $bdir reused.txt] w]
    foreach j $reused { puts $f "[lindex $j 0] [file join $opt(-build) runs $opt(-reuse) [lindex $j 0]]" }
    close $f
}
puts "running [llength $jobs] ngspice jobs on [pv::ncpu] cores ..."
set status [pv::run_jobs $jobs]
foreach j $reused { dict set status [lindex $j 0] rc 0 }
set jobs [concat $jobs $reused]
set wall [expr {([clock milliseconds]-$t0)/1000.0}]

# collect
set res [dict create]
set stressrep {}
set bad 0
# runs that aborted (column -> bench): their partial measurements are not results
set aborted [dict create]
foreach j $jobs {
    lassign $j key dir
    lassign [split $key /] b cn
    set why [pv::run_status $dir [dict get $status $key rc]]
    if {$why ne ""} {
        puts "ERROR $key: $why (see $dir/log.txt)"
        incr bad
        dict set aborted $cn $b 1
        continue
    }
    set r [pv::read_results [file join $dir result.txt]]
    if {$opt(-remeasure) ne ""} { dict set res $cn $b $r; continue }
    if {[catch {pv::read_stress [file join $dir stress.txt]} s]} {
        puts "ERROR $key: $s (see $dir/log.txt)"
        incr bad
        continue
    }
    # the rows stress (every class but the kit cells' 1.8 V devices) and stress_1v8 (those)
    dict set r stress_violations [llength [dict get $s groups main violations]]
    dict set r stress_1v8_violations [llength [dict get $s groups 1v8 violations]]
    # each device class the check held (its devices, its worst value and the bound on that side)
    # for the datasheet's table of the classes
    dict for {c d} [dict get $s classes] {
        dict set r stress_n_$c [dict get $d devices]
        dict set r stress_worst_$c [lindex [dict get $d worst] 2]
        dict set r stress_bound_$c [lindex [dict get $d worst] 3]
        dict set r stress_viol_$c [dict get $d violations]
    }
    dict set res $cn $b $r
    lappend stressrep [list $key $s]
}

# The control logic's current. With -ctrl cosim the loop's logic is a d_cosim model that draws
# nothing: hvgen_reg's i_supply then gets the gate-level logic's own current (ctrl_supply's
# i_logic) at the same column (clocked by the same ring at the same corner); where ctrl_supply did
# not run, i_supply is not measured. A remeasured run takes i_logic from its source run.
# (-ctrl gl: the loop's VDD1V8 carries the logic itself; nothing is added.)
set ilogic [dict create]
proc logic_current {cn} {
    if {$::opt(-remeasure) eq ""} {
        if {[dict exists $::res $cn ctrl_supply i_logic]} { return [dict get $::res $cn ctrl_supply i_logic] }
        return ""
    }
    set f [file join [source_dir ctrl_supply $cn] result.txt]
    if {![file exists $f]} { return "" }
    # (a result file that does not parse: no current, named; i_supply is then not measured)
    if {[catch {pv::read_results $f} r]} { puts "i_logic at $cn: $r"; return "" }
    if {[dict exists $r i_logic]} { return [dict get $r i_logic] }
    return ""
}
if {$opt(-ctrl) eq "cosim"} {
    dict for {cn bb} $res {
        if {![dict exists $bb hvgen_reg i_supply]} continue
        set il [logic_current $cn]
        set ia [dict get $bb hvgen_reg i_supply]
        dict set res $cn hvgen_reg i_supply_analog $ia
        if {$il ne ""} {
            dict set ilogic $cn $il
            # (a value that is not a finite number stays one: its row then fails, named)
            if {![pv::finite $ia]} { set sum $ia } elseif {![pv::finite $il]} { set sum $il } else { set sum [expr {$ia + $il}] }
            dict set res $cn hvgen_reg i_supply $sum
            puts "i_supply at $cn: [fmt [dict get $res $cn hvgen_reg i_supply]] A = [fmt $ia] A (hvgen_reg, logic in d_cosim) + [fmt $il] A (ctrl_supply, gate-level logic)"
        } else {
            dict unset res $cn hvgen_reg i_supply
            puts "i_supply at $cn: not measured: the logic's current (bench ctrl_supply) did not run at $cn (run it beside hvgen_reg, or use -ctrl gl)"
        }
    }
}

# Monte Carlo: the regulated rail of each seed (row hv_reg_mc) = its trip + the loop's overshoot
# at the nominal corner (tt 27 C), from the closed loop and the trip bench of an earlier form
if {$opt(-mc) > 0 && "reg_trip" in $benches} {
    set nom [dict create]
    foreach form {typ short full full_fast} {
        set s [pv::read_summary [file join $opt(-build) runs $form summary.txt]]
        foreach {b m} {hvgen_reg vhv reg_trip hv_trip} {
            if {![dict exists $nom $b] && [dict exists $s tt_27 $b $m]} { dict set nom $b [list [dict get $s tt_27 $b $m] $form] }
        }
    }
    if {[dict exists $nom hvgen_reg] && [dict exists $nom reg_trip] && ![pv::finite [lindex [dict get $nom hvgen_reg] 0]]} {
        puts "hv_reg_mc: not measured: the closed loop's vhv at tt_27 ([lindex [dict get $nom hvgen_reg] 1] form) is not a finite number '[lindex [dict get $nom hvgen_reg] 0]'"
    } elseif {[dict exists $nom reg_trip] && ![pv::finite [lindex [dict get $nom reg_trip] 0]]} {
        puts "hv_reg_mc: not measured: the trip's hv_trip at tt_27 ([lindex [dict get $nom reg_trip] 1] form) is not a finite number '[lindex [dict get $nom reg_trip] 0]'"
    } elseif {[dict exists $nom hvgen_reg] && [dict exists $nom reg_trip]} {
        lassign [dict get $nom hvgen_reg] vhv f1
        lassign [dict get $nom reg_trip] trip f2
        set overshoot [expr {$vhv - $trip}]
        puts [format "hv_reg_mc: loop overshoot at tt 27 C %.4f V (vhv %.4f V from the %s form, hv_trip %.4f V from the %s form)" $overshoot $vhv $f1 $trip $f2]
        dict for {cn bb} $res {
            if {[dict exists $bb reg_trip hv_trip]} {
                set ht [dict get $bb reg_trip hv_trip]
                if {[pv::finite $ht]} { set ht [expr {$ht + $overshoot}] }
                dict set res $cn reg_trip hv_rail $ht
            }
        }
    } else {
        puts "hv_reg_mc: not measured: no closed-loop (hvgen_reg vhv) and trip (reg_trip hv_trip) figures at tt_27 in build/runs/{typ,short,full,full_fast}: run the short form of hvgen_reg first"
    }
}
# a row's value at a column; a value that cannot be had (the layout's bounding box missing or
# garbled) is "" with its cause in ::nmwhy(<row>,<column>)
proc rowvalue {r cn} {
    if {[catch {
        if {[dict get $r bench] eq "@layout_area" && [dict get $r measure] eq "pv_pump_core" && $::coredir ne ""} {
            # the extracted core's own layout folder
            pv::layout_area pv_pump_core [file join $::coredir pv_pump_core.bbox]
        } elseif {[dict get $r bench] eq "@sta"} {
            # the worst over the Liberty corners; a corner that could not be timed gives its reason
            lassign [pv::sta_worst [dict get $r measure]] v c why
            if {$v eq ""} { error $why }
            set v
        } else {
            pv::row_value $r $::res $cn $::pumpnet
        }
    } v]} { set ::nmwhy([dict get $r id],$cn) $v; return "" }
    return $v
}
# should this run have measured the row? (its bench ran; hv_reg_mc in a Monte Carlo of reg_trip)
proc should_measure {r} {
    set b [dict get $r bench]
    if {$b eq "@mc_rail"} { return [expr {$::opt(-mc) > 0 && "reg_trip" in $::benches}] }
    # the control logic's static timing: in every run of a whole form (typ, short, full)
    if {$b eq "@sta"} { return [expr {$::opt(-bench) eq "" && $::opt(-mc) == 0 && $::opt(-remeasure) eq ""}] }
    # the laid-out area: in a run on the extracted core (-extracted <folder>/pv_pump_core_rc.spice;
    # in CI the run short_rc on build/layout/pv_pump_core, started when the layout flow has built
    # the core, and short_rc_fault on its planted copy), from the bounding box in that folder:
    # there a missing or garbled one is a failure, named. Other runs do not read the layout (it
    # may be being rebuilt beside them): n/m.
    if {$b eq "@layout_area"} { return [expr {$::coredir ne "" && [dict get $r measure] eq "pv_pump_core" && $::opt(-remeasure) eq ""}] }
    return [expr {$b in $::benches}]
}
# did the bench run at this column (a bench@col item restricts it)?
proc ran_at {b cn} { expr {![dict exists $::only $b] || $cn in [dict get $::only $b]} }
set cols [lmap c $corners {colname $c}]
set fails 0
set rows_shown 0
set failed {}
set held {}
set causes {}
puts ""
if {$opt(-mc) == 0} {
    puts [format "%-10s %-46s %-15s %-19s %s" id figure "requirements" "our limit" [join [lmap c $cols {format %-11s $c}] ""]]
} else {
    puts [format "%-10s %-46s %-15s %-19s %-4s %-11s %-11s %-11s %-11s %s" id figure requirements "our limit" n mean sigma min max fails]
}
foreach r $spec {
    set b [dict get $r bench]
    # a remeasured run has no stress check
    if {$b eq "*" && $opt(-remeasure) ne ""} continue
    # a row is shown when its bench ran (or it is computed), or it is a row of the requirements' table
    set ran [expr {$b in {@mc_rail @sta} ? [should_measure $r] : ($b eq "*" || [string match @* $b] || $b in $benches)}]
    if {!$ran && ([dict get $r kind] ne "req" || $opt(-bench) ne "")} continue
    set lim "[fmt [dict get $r min]] .. [fmt [dict get $r max]] [dict get $r unit]"
    set line [format "%-10s %-46s %-15s %-19s " [dict get $r id] [string range [dict get $r figure] 0 45] \
        [string range [dict get $r req] 0 14] $lim]
    # the row's value at each column whose run did not abort, held against its limits
    # (pv::judge_columns); not measured where it should have been: a failure, never a pass
    set ab [expr {$b eq "@mc_rail" ? "reg_trip" : $b}]
    set cv {}; set must {}
    foreach cn $cols {
        if {[dict exists $aborted $cn] && ($b eq "*" || [dict exists $aborted $cn $ab])} continue
        # (the laid-out area is read only in the run that judges it: should_measure)
        # (if, not expr's ?: : expr would read a value 'nan' as a number and fail on it)
        lappend cv $cn [if {$b eq "@layout_area" && ![should_measure $r]} { string cat } else { rowvalue $r $cn }]
        if {[should_measure $r] && [ran_at $b $cn]} { lappend must $cn }
    }
    set jc [pv::judge_columns $r $cv $must]
    set nf [llength [dict get $jc failed]]
    incr fails $nf
    lappend failed {*}[dict get $jc failed]
    lappend held {*}[dict get $jc held]
    # the cause of a failure that the table's '!' does not tell: a value that is not a finite
    # number, a value that could not be had
    foreach {cn v} $cv {
        set j [dict get $jc cells $cn]
        if {$j eq "FAIL" && ![pv::finite $v]} { lappend causes "[dict get $r id] $cn: [pv::judge_why $r $v]" }
        if {$j eq "FAIL" && $b eq "@sta"} { lappend causes "$cn: [lindex [pv::sta_verdict $r] 1]" }
        if {$j eq "MISSING" && [info exists nmwhy([dict get $r id],$cn)]} { lappend causes "[dict get $r id] $cn: not measured: $nmwhy([dict get $r id],$cn)" }
    }
    # (Monte Carlo statistics over the finite values; the others failed above)
    set vals [lmap {cn v} $cv {expr {$v ne "" && [pv::finite $v] ? $v : [continue]}}]
    if {$opt(-mc) == 0} {
        foreach cn $cols {
            if {![dict exists $jc cells $cn]} { append line [format "%-11s" abort]; continue }
            set j [dict get $jc cells $cn]; set v [dict get $cv $cn]
            append line [format "%-11s" [switch -- $j { MISSING { string cat n/m! } {NOT MEASURED} { string cat n/m } FAIL { string cat [fmt $v] ! } default { fmt $v } }]]
        }
    } elseif {$opt(-mc) > 0} {
        if {![llength $vals]} { append line [expr {$nf ? "n/m! ($nf seeds not measured)" : "n/m"}]; puts $line; continue }
        set st [pv::mc_stats $vals]
        append line [format "%-4d %-11s %-11s %-11s %-11s %d" [dict get $st n] [fmt [dict get $st mean]] [fmt [dict get $st sigma]] \
            [fmt [dict get $st min]] [fmt [dict get $st max]] $nf]
    }
    puts $line
    incr rows_shown
}
puts "(! = outside our limit; n/m! = not measured where its bench ran: a failure; n/m = its bench did not run here)"
foreach c $causes { puts "FAIL $c" }
# the control logic's static timing at each Liberty corner (the rows above: the worst of them)
if {[llength [lsearch -all -inline -index 0 [lmap r $spec {list [dict get $r bench]}] @sta]] && [should_measure [dict create bench @sta]]} {
    puts "static timing of the control logic (digital/sta, OpenSTA; period [dict get $pv::conditions sta_period] s):"
    dict for {c rr} [pv::sta_results] {
        if {![dict size $rr]} { puts "  $c: failed"; continue }
        puts [format "  %-14s setup slack %8.3f ns   hold slack %8.3f ns   critical path %6.3f ns" $c \
            [expr {[dict get $rr setup_slack]*1e9}] [expr {[dict get $rr hold_slack]*1e9}] [expr {[dict get $rr crit_path_delay]*1e9}]]
    }
}
puts ""
puts "worst stress per bench and run (device, pair, value, limit on its side, time), then each device class held"
puts "at its own rating (spec/spec.txt, @class_ and @stress_ lines): devices, its worst and margin, violations:"
foreach sr $stressrep {
    lassign $sr key s
    lassign [dict get $s worst] p pair v l t
    puts [format "  %-28s %-32s %-5s %8.3f V (limit %g) at %.3g s, %d violations" $key $p $pair $v $l $t [llength [dict get $s violations]]]
    set cls {}
    dict for {c d} [dict get $s classes] {
        lassign [dict get $d worst] cp cpair cv cl
        # margin: the worst's distance to the limit on its side (negative past it)
        set mg [expr {[pv::finite $cv] && [pv::finite $cl] ? [format %.3f [expr {abs($cl) - abs($cv)}]] : "none"}]
        lappend cls [format "%s %d devices (worst %s %s %.3f V of %g, margin %s V, %d violations)" $c [dict get $d devices] $cp $cpair $cv $cl $mg [dict get $d violations]]
    }
    puts "      classes held: [join $cls {; }]"
    foreach vv [lrange [dict get $s violations] 0 4] { puts "      VIOLATION $vv" }
}
# ---- cross-checks: each row that spec/xcheck.txt names, against its second measurement
source [file join $here xcheck.tcl]
set xtab [dict get [xc::read_table] rows]
# second values: column -> bench -> name -> value; the stress worst case of each run
set sec [dict create]
set sworst [dict create]
foreach j $jobs {
    lassign $j key dir
    lassign [split $key /] b cn
    if {[dict exists $aborted $cn $b]} continue
    set sdir [expr {$opt(-remeasure) ne "" ? [source_dir $b $cn] : $dir}]
    dict set sec $cn $b [xc::second $b $sdir]
    if {$opt(-remeasure) eq ""} { dict set sworst $cn $b [dict create main [xc::stress_second $dir] 1v8 [xc::stress_second $dir 1v8]] }
}
# the second i_supply gets the same gate-level logic current as the row (the cross-check holds
# the closed loop's own part; ctrl_supply's i_logic has its own second)
dict for {cn il} $ilogic {
    if {[dict exists $sec $cn hvgen_reg i_supply]} {
        set x [dict get $sec $cn hvgen_reg i_supply]
        # (a term that is not a finite number leaves the sum not one: the comparison fails, named)
        if {[pv::finite $x] && [pv::finite $il]} { set x [expr {$x + $il}] } elseif {[pv::finite $x]} { set x $il }
        dict set sec $cn hvgen_reg i_supply $x
    }
}
# the second value of a row's measurement: the Monte Carlo rail is the seed's trip (second) plus
# the loop's overshoot at tt 27 C from the seconds of the form run before (xsummary.txt)
proc second_of {e cn} {
    set b [dict get $e bench]; set m [dict get $e name]
    if {[dict exists $::sec $cn $b $m]} { return [dict get $::sec $cn $b $m] }
    return ""
}
set xlines {}
proc xline {id cn p s tol v why} {
    lappend ::xlines [list $id $cn $p $s $tol $v $why]
    if {$v ne "PASS"} { incr ::fails; lappend ::failed [list xc.$id $cn [if {$p eq ""} { string cat n/m } else { set p }]] }
}
set xnom ""
foreach r $spec {
    set id [dict get $r id]
    if {![dict exists $xtab $id]} continue
    set e [dict get $xtab $id]
    set b [dict get $r bench]
    if {$b eq "*"} {
        # stress (group main) and stress_1v8 (group 1v8): the worst pair of the group in each run
        # that holds devices of it, recomputed from its two terminal waveforms
        set grp [expr {$id eq "stress_1v8" ? "1v8" : "main"}]
        dict for {cn bb} $sworst {
            dict for {bn ww} $bb {
                set w [dict get $ww $grp]
                set p ""; set s ""; set why ""; set nviol 0
                if {[catch {pv::read_stress [file join $bdir $bn $cn stress.txt]} st]} { set why $st } else {
                    if {[dict get $st groups $grp devices] == 0} continue
                    set p [lindex [dict get $st groups $grp worst] 2]
                    set nviol [llength [dict get $st groups $grp violations]]
                }
                if {[dict exists $w error]} { set why [dict get $w error] } else { set s [dict get $w value] }
                lassign [xc::compare $p $s $e] v tol w2
                if {$why eq ""} { set why $w2 }
                # the count agrees with the recomputed worst case: none over its limit <=> 0
                if {$v eq "PASS" && (($nviol == 0) != ([lindex [pv::stress_ratio $s [dict get $w limit]] 0] <= 1))} {
                    set v FAIL; set why "the recomputed worst case ([format %.4g $s] V, limit [dict get $w limit]) disagrees with $nviol violations"
                }
                # one comparison a run: the column names the bench too (column/bench)
                xline $id $cn/$bn $p $s $tol $v "[expr {[dict exists $w path] ? "[dict get $w path] [dict get $w pair]: " : ""}]$why"
            }
        }
        continue
    }
    if {$b eq "@mc_rail"} {
        if {!($opt(-mc) > 0 && "reg_trip" in $benches)} continue
        # the nominal overshoot's second: hv_reg's and reg_err's seconds at tt 27 C of a form
        if {$xnom eq ""} {
            foreach form {typ short full full_fast} {
                set xs [xc::read_xsummary [file join $opt(-build) runs $form xsummary.txt]]
                foreach rid {hv_reg reg_err} {
                    if {![dict exists $xnom $rid] && [dict exists $xs $rid tt_27]} { dict set xnom $rid [lindex [dict get $xs $rid tt_27] 1] }
                }
            }
        }
        set ee [dict get $xtab reg_err]
        foreach cn $cols {
            if {[dict exists $aborted $cn reg_trip]} continue
            set p [rowvalue $r $cn]
            set s ""
            set re [second_of $ee $cn]
            if {[pv::finite $re] && [dict exists $xnom hv_reg] && [dict exists $xnom reg_err]
                && [pv::finite [dict get $xnom hv_reg]] && [pv::finite [dict get $xnom reg_err]]} {
                set s [expr {$re - [dict get $xnom reg_err] + [dict get $xnom hv_reg]}]
            }
            lassign [xc::compare $p $s $e] v tol why
            xline $id $cn $p $s $tol $v $why
        }
        continue
    }
    if {$b in {@layout_area @footprint}} {
        # once a run (column 'layout'), in a run that judges the laid-out area (should_measure of
        # @layout_area: a run on the extracted core, in CI short_rc, started after the layout flow
        # has built the core), on the files of the extracted core's folder: there a GDS, bounding
        # box or extracted netlist that is missing or garbled fails the cross-check, named. Other
        # runs do not read the layout (it may be being rebuilt beside them).
        if {![should_measure [dict create bench @layout_area measure pv_pump_core]]} continue
        set c0 [lindex $cols 0]
        set p [rowvalue $r $c0]
        set why [expr {[info exists nmwhy($id,$c0)] ? "$nmwhy($id,$c0);" : ""}]
        if {[catch {expr {$b eq "@layout_area" ? [xc::area_core_second $coredir] : [xc::area_est_second $coredir]}} s]} { append why " $s;"; set s "" }
        lassign [xc::compare $p $s $e] v tol w2
        xline $id layout $p $s $tol $v [string trim "$why $w2"]
        continue
    }
    if {[string match @* $b] || $b ni $benches} continue
    set pcs {}
    foreach cn $cols {
        if {[dict exists $aborted $cn $b] || ![ran_at $b $cn]} continue
        lappend pcs $cn [rowvalue $r $cn] [second_of $e $cn]
    }
    foreach x [xc::compare_columns $pcs $e] {
        lassign $x cn p s v tol why
        if {$s eq "" && [info exists xc::why([file join $bdir [dict get $e bench] $cn])]} {
            append why ": $xc::why([file join $bdir [dict get $e bench] $cn])"
        }
        xline $id $cn $p $s $tol $v $why
    }
}
if {[llength $xlines]} {
    puts ""
    puts "cross-checks (spec/xcheck.txt: the bench's figure against a second, independent measurement):"
    puts [format "  %-10s %-19s %-13s %-13s %-11s %-11s %s" row column figure second difference tolerance verdict]
    foreach x $xlines {
        lassign $x id cn p s tol v why
        set d [expr {[pv::finite $p] && [pv::finite $s] ? [format %.3g [expr {$s - $p}]] : "-"}]
        puts [format "  %-10s %-19s %-13s %-13s %-11s %-11s %s" $id $cn [fmt $p] [fmt $s] $d [fmt $tol] \
            [expr {$v eq "PASS" ? "ok" : "FAIL ($why)"}]]
    }
}
# the comparisons of this run, merged into the form's earlier ones: row column figure second tolerance verdict
set xf [file join $bdir xsummary.txt]
set xall [xc::read_xsummary $xf]
foreach x $xlines { lassign $x id cn p s tol v; dict set xall $id $cn [list $p $s $tol $v] }
set f [open $xf w]
dict for {id cc} $xall { dict for {cn x} $cc { puts $f [list $id $cn {*}[lmap y $x {if {$y eq ""} { string cat - } else { set y }}]] } }
close $f

# rows outside their limit and rows within it: id column value
foreach {name l} [list fails.txt $failed held.txt $held] {
    set f [open [file join $bdir $name] w]
    foreach x $l { puts $f $x }
    close $f
}
# machine-readable summary (column bench name value) of every bench run in this form so far:
# this run's results replace those of the same bench and column
set sf [file join $bdir summary.txt]
set all [pv::read_summary $sf]
dict for {cn bb} $res { dict for {b r} $bb { dict set all $cn $b $r } }
set f [open $sf w]
dict for {cn bb} $all { dict for {b r} $bb { dict for {m v} $r { puts $f "$cn $b $m $v" } } }
close $f
puts ""
puts "$tag: [llength $jobs] runs in $wall s wall; $fails limit failures; $bad runs without results"
exit [expr {$fails || $bad ? 1 : 0}]
