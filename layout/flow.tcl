# The layout flow of every block: its jobs and how their results are read. Sourced by
# layout/check.tcl, the one entry point, and by each block's layout/checks.tcl (which lists the
# block's cells, planted faults and gates through these procedures).
#
# A job builds one cell in its own folder, build/layout/<job>/, as one chain of commands:
#   Magic (layout/build.tcl): the cell from its block's scripts, its GDS, drc(full) on a flattened
#     copy (<cell>.magic_drc), the LVS netlist (<cell>.spice) and, with step rc, the RC netlist
#     (<cell>_rc.spice: coupling and area capacitance, cthresh 0, and extresist's resistance);
#   the schematic: layout/sch.tcl, the cell flattened from its block's netlist with parameters
#     expanded (sch.spice), and layout/lvs.tcl's port-order wrapper on both netlists;
#   netgen LVS of the wrappers (comp.out); KLayout's sky130A_mr.drc with feol, beol, offgrid, seal
#     and floating_met (kl.lyrdb); the layout check (layout/layout_check.tcl: lcheck.log, lcheck.rc).
# A job of a planted fault or of a gate case may name patches: they are applied to a copy of the
# repository's tracked files (build/layout/<job>/src, tools/pv.tcl's pv::patched_copy), and every
# command of the chain, the scripts included, is that copy's. The jobs run through the harness's
# runner (pv::run_cmds): at most -jobs at once, or in the machine-wide slots of the test runner.
namespace eval lf {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    variable kdrc [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc]
    variable mtech [file join $pdk sky130A libs.tech magic sky130A.tech]
    variable nsetup [file join $pdk sky130A libs.tech netgen sky130A_setup.tcl]
    variable build [file join $root build layout]
    variable queue {}
    variable npass 0
    variable nfail 0
    # met1 spacing as the decks name it: Magic's "drc listall why" text "Metal1 spacing < 0.14um
    # (met1.2)" and the KLayout report's category 'm1.2'
    variable m1_magic_rule "(met1.2)"
    variable m1_klayout_rule "m1.2"
}
source [file join $lf::root tools pv.tcl]
source [file join $lf::root layout lvs.tcl]

proc lf::slurp {f} { if {[file exists $f]} { set h [open $f]; set t [read $h]; close $h; return $t }; return "" }
proc lf::shq {s} { return "'[string map {' '\\''} $s]'" }
proc lf::dir {job} { variable build; return [file join $build $job] }

# queue a job: cell top of the block whose cell scripts are in folder cells and whose netlist is
# net (both relative to the repository's top). Options:
#   -steps "drc lvs rc"  Magic's steps (default drc lvs)
#   -schargs {..}        parameter values of layout/sch.tcl (a cell drawn at other values than
#                        its netlist's defaults)
#   -patch {files}       patches applied to a copy of the repository for this job
#   -lcheck {opts}       options of the layout check (-stages, -wells); "none": no layout check
proc lf::job {job top cells net args} {
    variable root; variable rc; variable kdrc; variable nsetup; variable queue
    array set o {-steps "drc lvs" -schargs {} -patch {} -lcheck {}}
    foreach {k v} $args {
        if {![info exists o($k)]} { error "lf::job $job: unknown option $k" }
        set o($k) $v
    }
    set d [dir $job]
    file delete -force $d
    file mkdir $d
    set src $root
    if {[llength $o(-patch)]} {
        # a patch that does not apply: no job (every check of it then fails on its missing files)
        if {[catch {pv::patched_copy [file join $d src] $o(-patch)} src]} { res 0 "job $job: patch applies" "($src)"; return $d }
    }
    set net [file join $src $net]
    set sh "PV_TOP=$top PV_OUT=[list $d] PV_CELLS=[list [file join $src $cells]] PV_NET=[list $net] PV_STEPS=[shq $o(-steps)] magic -dnull -noconsole -rcfile [list $rc] [list [file join $src layout build.tcl]] > magic.log 2>&1"
    append sh " ; tclsh [list [file join $src layout sch.tcl]] [list $net] $top sch.spice $o(-schargs) > sch.log 2>&1"
    append sh " ; tclsh [list [file join $src layout lvs.tcl]] $top.spice $top lay.spice > lvsw.log 2>&1"
    append sh " ; netgen -batch lvs \"lay.spice pvw_$top\" \"sch.spice pvw_$top\" [list $nsetup] comp.out -json > netgen.log 2>&1"
    append sh " ; klayout -b -rd input=$top.gds -rd top_cell=$top -rd report=kl.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=1 -rd floating_met=1 -r [list $kdrc] > kl.log 2>&1"
    if {$o(-lcheck) ne "none"} {
        append sh " ; tclsh [list [file join $src layout layout_check.tcl]] $top.gds $top [list $net] $o(-lcheck) > lcheck.log 2>&1; echo \$? > lcheck.rc"
    }
    lappend queue [list $job $d $sh]
    return $d
}
# netgen only: the extracted netlist of an already built job (from: its job, whose layout is not
# drawn again) against the schematic of a copy of the repository with patches applied (a damaged
# netlist: a device's W or L, a subckt's ports); schargs as lf::job's. A patch that does not
# apply: no job (its checks then fail on the missing report).
proc lf::lvs_job {job top from net patches {schargs {}}} {
    variable root; variable nsetup; variable queue
    set d [dir $job]
    file delete -force $d
    file mkdir $d
    if {[catch {pv::patched_copy [file join $d src] $patches} src]} { res 0 "job $job: patch applies" "($src)"; return $d }
    set sh "tclsh [list [file join $src layout sch.tcl]] [list [file join $src $net]] $top sch.spice $schargs > sch.log 2>&1"
    append sh " ; tclsh [list [file join $src layout lvs.tcl]] [list [file join [dir $from] $top.spice]] $top lay.spice > lvsw.log 2>&1"
    append sh " ; netgen -batch lvs \"lay.spice pvw_$top\" \"sch.spice pvw_$top\" [list $nsetup] comp.out -json > netgen.log 2>&1"
    lappend queue [list $job $d $sh]
}
# run the queued jobs (at most n at once, or in the test runner's machine-wide slots)
proc lf::run_all {n} {
    variable queue
    set ::env(PV_JOBS) $n
    pv::run_cmds $queue
    set queue {}
}

# ---- results: a PASS or FAIL line for each check, counted
proc lf::res {ok name {detail ""}} {
    variable npass; variable nfail
    if {$ok} { puts "PASS $name"; incr npass } else { puts "FAIL $name $detail"; incr nfail }
}
# Magic drc(full): the error count, -1 when the report is missing or has no total
proc lf::magic_drc {d top} {
    if {![regexp {total (\d+)} [slurp [file join $d $top.magic_drc]] -> n]} { return -1 }
    return $n
}
# KLayout: the item count, -1 when the report is missing or cut, or the GDS is missing or empty
# (an empty GDS gives an empty report: not a pass)
proc lf::klayout_drc {d {top ""}} {
    if {$top ne ""} {
        set g [file join $d $top.gds]
        if {![file exists $g] || [file size $g] < 1000} { return -1 }
    }
    set t [slurp [file join $d kl.lyrdb]]
    if {$t eq "" || ![string match *</report-database>* [string trim $t]]} { return -1 }
    return [regexp -all {<item>} $t]
}
# errors of one rule: Magic (boxes of the "why" lines naming the rule) and KLayout (items of the
# category); -1 when the deck's output is missing
proc lf::magic_rule {d top rule} {
    set t [slurp [file join $d $top.magic_drc]]
    if {![regexp {total (\d+)} $t]} { return -1 }
    set n 0
    foreach line [split $t \n] {
        if {[regexp {^(\d+) (.*)$} $line -> k why] && [string first $rule $why] >= 0} { incr n $k }
    }
    return $n
}
proc lf::klayout_rule {d top rule} {
    if {[klayout_drc $d $top] < 0} { return -1 }
    return [regexp -all "<category>'[string map {. \\.} $rule]'</category>" [slurp [file join $d kl.lyrdb]]]
}
# LVS verdict from netgen's report: match (final result "Circuits match uniquely", no property
# error, no pin mismatch), property, or "fail <final result>" ("fail no final result" when netgen
# did not reach one: a missing or cut report is never a match)
proc lf::lvs {d} {
    set t [slurp [file join $d comp.out]]
    if {$t eq ""} { return "fail no comp.out" }
    if {![regexp {Final result: ([^\n]*)} $t -> fin]} { return "fail no final result" }
    set prop [regexp -nocase {property error|properties mismatch|with property errors|There were property errors} $t]
    if {[string match "Circuits match uniquely*" $fin] && ![string match "*failed pin matching*" $t] && ![regexp {\*\*Mismatch\*\*} $t] && !$prop} { return "match" }
    if {$prop} { return "property" }
    return "fail $fin"
}
# layout check: {rc log}; rc "" when it did not run
proc lf::lcheck {d} { list [string trim [slurp [file join $d lcheck.rc]]] [string trim [slurp [file join $d lcheck.log]]] }
# the four checks of a laid-out cell: both DRC decks clean, LVS a unique match with pins and no
# property error, the layout check passed (unless lcheck is 0)
proc lf::cell_clean {job top {lcheck 1}} {
    set d [dir $job]
    set n [magic_drc $d $top]
    res [expr {$n == 0}] "drc_magic $top" "($n errors, see build/layout/$job/$top.magic_drc)"
    set k [klayout_drc $d $top]
    res [expr {$k == 0}] "drc_klayout $top" "($k items, see build/layout/$job/kl.lyrdb)"
    set l [lvs $d]
    res [expr {$l eq "match"}] "lvs $top" "($l, see build/layout/$job/comp.out)"
    if {$lcheck} {
        lassign [lcheck $d] r lg
        res [expr {$r eq "0"}] "layout_check $top" "($lg)"
    }
}
# a planted LVS fault: LVS alone catches it, the cell staying clean in both DRC decks and in the
# layout check (where the job ran it). want: property (a property error) or fail (netgen ran to
# its final result and did not match); ok: a further condition of the caller (e.g. the property
# named); from: the job whose drawn layout netgen compared (a netgen-only job), whose DRC and
# layout check are the ones judged
proc lf::lvs_caught {job top want name {ok 1} {from ""}} {
    set d [dir $job]
    set dl [dir [expr {$from eq "" ? $job : $from}]]
    set l [lvs $d]
    set drc [list [magic_drc $dl $top] [klayout_drc $dl $top]]
    set r [expr {[file exists [file join $dl lcheck.rc]] ? [lindex [lcheck $dl] 0] : "0"}]
    set hit [expr {$want eq "property" ? $l eq "property" : [string match "fail *" $l] && $l ne "fail no comp.out" && $l ne "fail no final result"}]
    res [expr {$hit && $ok && $drc eq {0 0} && $r eq "0"}] $name \
        "(LVS gave '$l', expected [expr {$want eq "property" ? "a property error" : "a failure"}]; DRC magic/klayout [join $drc /] and layout check exit '$r' must be clean: see build/layout/$job)"
}
# the ports of the extracted .subckt line of a built job (its <top>.spice), in order, against the
# schematic's .subckt line in net (of the repository, or of the copy src); 1 when they are the
# same. report: write a PASS/FAIL line
proc lf::ports_match {job top net {src ""} {report 1}} {
    variable root
    set lay [pv::subckt_ports [slurp [file join [dir $job] $top.spice]] $top]
    set sch [pv::subckt_ports [slurp [file join [expr {$src eq "" ? $root : $src}] $net]] $top]
    set ok [expr {$lay ne "" && $lay eq $sch}]
    if {$report} { res $ok "ports $top extracted in the schematic's order" "(extracted '$lay', $net '$sch')" }
    return $ok
}

# ---- limits read from the kit, never typed
# met1 spacing: KLayout rule m1.2 and Magic rule met1.2 in the kit's decks (they must agree); ""
# when either is not found
proc lf::m1_space_limit {} {
    variable kdrc; variable mtech
    set k ""; set m ""
    regexp {\.space\(([0-9.]+)[^)]*\)\.output\("m1\.2"} [slurp $kdrc] -> k
    regexp -line {^\s*spacing\s+allm1\S*\s+\S+\s+(\d+)\s.*\(met1\.2\)} [slurp $mtech] -> m
    if {$k eq "" || $m eq ""} { return "" }
    if {abs($k - $m/1000.0) > 1e-9} { return "" }
    return $k
}
# netgen's tolerance on a device's w or l (key), from the kit's setup file; "" when not found
proc lf::netgen_tol {dev key} {
    variable nsetup
    # the setup file lists devices ("lappend devices <name>") after "set devices {}" and then sets
    # their properties, "property ... tolerance {w T} {l T} ..."
    foreach blk [lrange [split [string map [list "set devices \{\}" \x01] [slurp $nsetup]] \x01] 1 end] {
        if {![regexp -line "^\\s*lappend devices [string map {. \\.} $dev]\\s*\$" $blk]} continue
        if {[regexp "tolerance\[^\n\]*\\{$key (\[0-9.eE+-\]+)\\}" $blk -> t]} { return $t }
    }
    return ""
}

# ---- the readers' own gates, on planted inputs beside a finished job (layout/check.tcl runs them
# after the blocks): a report removed, cut or garbled is never a pass. job: a built cell's job.
proc lf::selftest {job top} {
    variable build
    set src [dir $job]
    set d [file join $build selftest]
    file delete -force $d; file mkdir $d
    foreach f [glob -nocomplain -directory $src -types f *] { file copy $f $d }
    # as built: the readers pass it
    set ok0 [expr {[lvs $d] eq "match" && [magic_drc $d $top] == 0 && [klayout_drc $d $top] == 0}]
    res $ok0 "gate readers: $job as built reads clean" "(LVS '[lvs $d]', magic [magic_drc $d $top], klayout [klayout_drc $d $top])"
    # netgen's report cut before its final result, then removed
    set t [slurp [file join $d comp.out]]
    set h [open [file join $d comp.out] w]; puts -nonewline $h [string range $t 0 [expr {[string first "Final result" $t] - 1}]]; close $h
    res [expr {[lvs $d] eq "fail no final result"}] "gate readers: LVS report cut before its final result fails" "([lvs $d])"
    file delete [file join $d comp.out]
    res [expr {[lvs $d] eq "fail no comp.out"}] "gate readers: LVS report missing fails" "([lvs $d])"
    # Magic's report without its total, KLayout's cut, each deck's report missing
    set h [open [file join $d $top.magic_drc] w]; puts $h "garbled"; close $h
    res [expr {[magic_drc $d $top] < 0}] "gate readers: Magic report without its total fails" "([magic_drc $d $top])"
    file delete [file join $d $top.magic_drc]
    res [expr {[magic_drc $d $top] < 0}] "gate readers: Magic report missing fails" "([magic_drc $d $top])"
    set t [slurp [file join $d kl.lyrdb]]
    set h [open [file join $d kl.lyrdb] w]; puts -nonewline $h [string range $t 0 [expr {[string length $t]/2}]]; close $h
    res [expr {[klayout_drc $d $top] < 0}] "gate readers: KLayout report cut fails" "([klayout_drc $d $top])"
    file delete [file join $d kl.lyrdb]
    res [expr {[klayout_drc $d $top] < 0}] "gate readers: KLayout report missing fails" "([klayout_drc $d $top])"
    # the layout check on a missing GDS, and on a GDS cut in half; and on the GDS as built against
    # a netlist whose XPKB has a body net of its own (three body nets for two n-wells)
    set lc [file join $lf::root layout layout_check.tcl]
    set net [file join $lf::root driver driver.spice]
    set t [slurp $net]
    set n3 [file join $d bodies.spice]
    set h [open $n3 w]; puts -nonewline $h [regsub -line {^(XPKB MID MID sb) MID } $t {\1 NWX }]; close $h
    set r0 [catch {exec tclsh $lc [file join $d $top.gds] $top $n3 -wells} m0]
    res [expr {$r0 && [regexp {2 n-well\(s\) found, the schematic's p-channel devices have 3 body net} $m0]}] \
        "gate readers: layout check with one body net more in the netlist than n-wells fails" "([string trim $m0])"
    set r1 [catch {exec tclsh $lc [file join $d nosuch.gds] $top $net -wells} m1]
    set g [file join $d $top.gds]
    set h [open $g rb]; set b [read $h]; close $h
    set h [open $g wb]; puts -nonewline $h [string range $b 0 [expr {[string length $b]/2}]]; close $h
    set r2 [catch {exec tclsh $lc $g $top $net -wells} m2]
    res [expr {$r1 && $r2}] "gate readers: layout check on a missing or cut GDS fails" "(missing: [lindex [split $m1 \n] 0]; cut: [lindex [split $m2 \n] 0])"
    # a patch that does not apply: no copy is judged
    set p [file join $d garbled.patch]
    set h [open $p w]; puts $h "--- a/driver/driver.spice\n+++ b/driver/driver.spice\n@@ -1,1 +1,1 @@\n-no such line\n+nor this"; close $h
    res [expr {[catch {pv::patched_copy [file join $d src] [list $p]} e] && [string match "*does not apply*" $e]}] \
        "gate readers: a patch that does not apply is refused" "($e)"
}
