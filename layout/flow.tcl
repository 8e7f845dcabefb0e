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
    # lf::capture: the lines of lf::res kept (capture 1), not printed nor counted
    variable capture 0
    variable captured {}
    # jobs queued without the layout check (-lcheck none): nolcheck(<job>) 1
    variable nolcheck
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
    variable root; variable rc; variable kdrc; variable nsetup; variable queue; variable nolcheck
    array set o {-steps "drc lvs" -schargs {} -patch {} -lcheck {}}
    foreach {k v} $args {
        if {![info exists o($k)]} { error "lf::job $job: unknown option $k" }
        set o($k) $v
    }
    set d [dir $job]
    file delete -force $d
    file mkdir $d
    unset -nocomplain nolcheck($job)
    if {$o(-lcheck) eq "none"} { set nolcheck($job) 1 }
    # the cell's own script and the block's netlist must be there: one missing is a failed check
    # that names it, and the job is not run (every check of it then fails, its readers giving
    # this cause from job.why), never a job dropped in silence
    foreach {what f} [list "cell script" [file join $cells $top.tcl] netlist $net] {
        if {![file exists [file join $root $f]]} {
            set why "$what $f missing: $top not built in job $job[expr {[llength $o(-patch)] ? " (patches [join [lmap p $o(-patch) {file tail $p}] {, }] not applied)" : ""}], so its DRC, LVS, ports and layout check were not checked"
            set h [open [file join $d job.why] w]; puts $h $why; close $h
            res 0 "job $job: $what $f present" "($why)"
            return $d
        }
    }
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
    # the drawn cell's job was not run (its cell script missing): that is this job's cause too
    if {[file exists [file join [dir $from] job.why]]} { file copy -force [file join [dir $from] job.why] $d }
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

# ---- results: a PASS or FAIL line for each check, counted. Inside lf::capture (the readers' own
# gates judging what a check would print), the lines are kept in lf::captured instead.
proc lf::res {ok name {detail ""}} {
    variable npass; variable nfail; variable capture; variable captured
    if {$capture} { lappend captured [list $ok $name $detail]; return }
    if {$ok} { puts "PASS $name"; incr npass } else { puts "FAIL $name $detail"; incr nfail }
}
# the lines {ok name detail} that script's checks would print, neither printed nor counted
proc lf::capture {script} {
    variable capture; variable captured
    set was $capture; set keep $captured
    set capture 1; set captured {}
    set c [catch {uplevel 1 $script} e opts]
    set out $captured
    set capture $was; set captured $keep
    if {$c == 1} { return -options $opts $e }
    return $out
}
# why a step of a job left no usable report: the job's own note (job.why: e.g. a cell script
# missing, so nothing was built), the tool missing from PATH as the step's log tells ("magic not
# found on PATH"), else the log's first error line, else its last line; the log missing or empty
# is said so
proc lf::log_cause {d tool log} {
    set why [string trim [slurp [file join $d job.why]]]
    if {$why ne ""} { return $why }
    set f [file join $d $log]
    if {![file exists $f]} { return "no $log: $tool did not run" }
    set t [slurp $f]
    if {[string trim $t] eq ""} { return "$log empty: $tool printed nothing" }
    set q [string map {. \\. + \\+} $tool]
    if {[regexp -line "^.*\\m$q: (command )?not found.*\$" $t]} { return "$tool not found on PATH ($log)" }
    foreach line [split $t \n] {
        if {[regexp -nocase {no errors found} $line]} continue
        if {[regexp -nocase {error|invalid command|unknown cell|couldn't|no such file|no netlist|no subckt|cannot|can't|not found|abort|segmentation} $line]} {
            set line [string trim $line]
            # a long line keeps its start and its end (where a missing file is named)
            if {[string length $line] > 300} { set line "[string range $line 0 99] ... [string range $line end-199 end]" }
            return "$log: $line"
        }
    }
    set last [lindex [lmap l [split [string trim $t] \n] {expr {[string trim $l] eq "" ? [continue] : $l}}] end]
    return "$log ends: [string range [string trim $last] 0 199]"
}
# Magic drc(full) (build.tcl's report <top>.magic_drc: "total N" then one line a rule, "<boxes>
# <why> (<rule>) <first boxes>"): {count why}. count -1 when the report is missing, empty,
# without its total, cut (no end of line at its end, a line that is not "<n> <text>" or a box
# list cut open, a total above 0 without a rule line) or the tool did not run; why names the
# cause, or for a count above 0 the rules flagged ("met1.2: 8 box(es)")
proc lf::magic_read {d top} {
    set f [file join $d $top.magic_drc]
    set r "report $top.magic_drc"
    if {![file exists $f]} { return [list -1 "no $r ([log_cause $d magic magic.log])"] }
    set t [slurp $f]
    if {[string trim $t] eq ""} { return [list -1 "$r empty ([log_cause $d magic magic.log])"] }
    if {[string index $t end] ne "\n"} { return [list -1 "$r cut mid-line (its last line has no end)"] }
    if {![regexp {^total (\d+)\n} $t -> n]} { return [list -1 "$r has no 'total N' first line: '[string range [lindex [split $t \n] 0] 0 79]'"] }
    set rules {}
    foreach line [lrange [split [string trimright $t \n] \n] 1 end] {
        if {![info complete $line] || ![regexp {^(\d+) (.*\S)$} $line -> k why]} { return [list -1 "$r has an unreadable line '[string range $line 0 79]'"] }
        set rule [expr {[regexp {\(([^()]+)\)} $why -> x] ? $x : [string range $why 0 59]}]
        lappend rules "$rule: $k box(es)"
    }
    if {$n > 0 && ![llength $rules]} { return [list -1 "$r says total $n but lists no rule (cut)"] }
    if {$n == 0 && [llength $rules]} { return [list -1 "$r says total 0 but lists [llength $rules] rule(s)"] }
    return [list $n [join $rules {; }]]
}
# KLayout (kl.lyrdb, the report database of sky130A_mr.drc): {count why}. count -1 when the GDS
# is missing or empty (an empty GDS gives an empty report: not a pass), the report is missing,
# empty, not KLayout's XML report database, of another top cell, cut (no closing tag, no items
# section, an item not closed) or the tool did not run; why names the cause, or for a count
# above 0 the categories flagged ("m1.2: 1 item(s)")
proc lf::klayout_read {d {top ""}} {
    if {$top ne ""} {
        set g [file join $d $top.gds]
        if {![file exists $g]} { return [list -1 "no GDS $top.gds ([log_cause $d magic magic.log])"] }
        if {[file size $g] < 1000} { return [list -1 "GDS $top.gds empty or cut ([file size $g] bytes)"] }
    }
    set f [file join $d kl.lyrdb]
    if {![file exists $f]} { return [list -1 "no report kl.lyrdb ([log_cause $d klayout kl.log])"] }
    set t [string trim [slurp $f]]
    if {$t eq ""} { return [list -1 "report kl.lyrdb empty ([log_cause $d klayout kl.log])"] }
    if {![string match "<?xml*" $t] || ![regexp {<report-database>} $t]} { return [list -1 "report kl.lyrdb is not a KLayout XML report database: '[string range $t 0 59]'"] }
    if {![string match *</report-database> $t]} { return [list -1 "report kl.lyrdb cut (no closing </report-database>)"] }
    if {![regexp {<items>(.*)</items>} $t -> items] && ![regexp {<items/>} $t]} { return [list -1 "report kl.lyrdb has no items section"] }
    if {$top ne "" && [regexp {<top-cell>([^<]*)</top-cell>} $t -> tc] && $tc ne $top} { return [list -1 "report kl.lyrdb is of top cell '$tc', not $top"] }
    if {![info exists items]} { set items "" }
    set n [regexp -all {<item>} $items]
    if {$n != [regexp -all {</item>} $items]} { return [list -1 "report kl.lyrdb garbled: [regexp -all {<item>} $items] items opened, [regexp -all {</item>} $items] closed"] }
    set cats [dict create]
    foreach c [regexp -all -inline {<category>'?[^<']*'?</category>} $items] {
        regexp {<category>'?([^<']*)'?</category>} $c -> c
        dict incr cats $c
    }
    set nc [tcl::mathop::+ 0 {*}[dict values $cats]]
    if {$nc != $n} { return [list -1 "report kl.lyrdb garbled: $n item(s), $nc with a category"] }
    return [list $n [join [lmap {c k} $cats {format "%s: %d item(s)" $c $k}] {; }]]
}
# Magic drc(full): the error count, -1 when the report cannot be read (lf::magic_read)
proc lf::magic_drc {d top} { lindex [magic_read $d $top] 0 }
# KLayout: the item count, -1 when the report or the GDS cannot be read (lf::klayout_read)
proc lf::klayout_drc {d {top ""}} { lindex [klayout_read $d $top] 0 }
# LVS from netgen's report comp.out: {verdict why}. verdict: match (final result "Circuits match
# uniquely.", every netlist line "Netlists match uniquely.", every pin list "equivalent", no
# property error and no pin mismatch), property (a property error: why names the device and the
# values), or "fail <final result>" ("fail no comp.out" when the report is missing or empty, "fail
# no final result" when netgen did not reach one: a missing, cut or garbled report is never a
# match); why names the cause (the tool missing from PATH, the pins that failed to match)
proc lf::lvs_read {d} {
    set f [file join $d comp.out]
    set t [slurp $f]
    if {[string trim $t] eq ""} {
        set why [expr {[file exists $f] ? "comp.out empty" : "no comp.out"}]
        set c [log_cause $d netgen netgen.log]
        # netgen ran without its inputs: the wrapped netlists' own cause
        foreach {n tool log} {lay.spice tclsh lvsw.log sch.spice tclsh sch.log} {
            if {![string match "*not found on PATH*" $c] && ![file exists [file join $d $n]] && [file exists [file join $d $log]]} { append c "; no $n ([log_cause $d $tool $log])" }
        }
        return [list "fail no comp.out" "$why ($c)"]
    }
    if {![regexp {Final result: ([^\n]*)} $t -> fin]} { return [list "fail no final result" "comp.out has no 'Final result' line (cut or netgen stopped: [log_cause $d netgen netgen.log])"] }
    # netgen writes the result on the line after "Final result: " when the line is empty
    if {[string trim $fin] eq "" && [regexp {Final result: *\n([^\n]*)} $t -> fin2]} { set fin $fin2 }
    set fin [string trim $fin]
    set why {}
    # property errors: "<model>:<n> vs. <model>:<instance>:" then " w circuit1: 4.06   circuit2: 4 ..."
    set props {}
    set dev ""
    foreach line [split $t \n] {
        if {[regexp {^(\S+) vs\. (\S+):\s*$} $line -> a b]} { set dev [lindex [split $b :] end]; continue }
        if {[regexp {^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $line -> k v1 v2]} {
            lappend props "[expr {$dev eq "" ? "a device" : $dev}] $k (layout $v1, schematic $v2)"
        }
    }
    set prop [expr {[llength $props] || [regexp -nocase {property error|properties mismatch|with property errors|There were property errors} $t]}]
    if {$prop} { lappend why "property error: [expr {[llength $props] ? [join [lsort -unique $props] {, }] : {device not named in the report}}]" }
    # pins: "<layout pin> |<schematic pin> **Mismatch**" in a pin table, or no matching pin
    set pins {}
    foreach line [split $t \n] {
        if {[regexp {^(\S+)\s*\|(\S+)\s+\*\*Mismatch\*\*} $line -> a b] && ![string match Number* $line]} { lappend pins "$a (schematic $b)" }
        if {[regexp {^(\S*)\s*\|(\S*).*no matching pin} $line -> a b]} { lappend pins "[expr {$a eq "" ? $b : $a}] (no matching pin)" }
    }
    if {[llength $pins]} { lappend why "pin mismatch: [join $pins {, }]" }
    set odd {}
    foreach line [split $t \n] {
        if {[regexp {^Netlists } $line] && $line ne "Netlists match uniquely." && ![string match "Netlists match uniquely with property errors.*" $line]} { lappend odd $line }
        if {[regexp {^Cell pin lists} $line] && $line ne "Cell pin lists are equivalent."} { lappend odd $line }
        if {[regexp {failed pin matching} $line]} { lappend odd $line }
    }
    if {[llength $odd]} { lappend why "netgen: [join [lsort -unique $odd] {; }]" }
    if {$fin eq "Circuits match uniquely." && ![llength $why]} { return [list match ""] }
    if {$prop} { return [list property [join $why {; }]] }
    return [list "fail $fin" [join $why {; }]]
}
proc lf::lvs {d} { lindex [lvs_read $d] 0 }
# layout check: {rc log}; rc "" when it did not run
proc lf::lcheck {d} { list [string trim [slurp [file join $d lcheck.rc]]] [string trim [slurp [file join $d lcheck.log]]] }
# the layout check's verdict: {ok why}. ok when lcheck.rc is "0" and lcheck.log holds the
# check's summary for top ("layout check <top>: N pump stage(s), 0 failure(s)") and no FAIL line;
# a missing or garbled exit status, an empty or cut log fail with their cause
proc lf::lcheck_read {d {top ""}} {
    set rf [file join $d lcheck.rc]
    set lg [string trim [slurp [file join $d lcheck.log]]]
    if {![file exists $rf]} { return [list 0 "no lcheck.rc: the layout check did not run ([log_cause $d tclsh lcheck.log])"] }
    set r [string trim [slurp $rf]]
    if {![string is integer -strict $r]} { return [list 0 "lcheck.rc garbled: '[string range $r 0 39]' is not an exit status"] }
    if {$lg eq ""} { return [list 0 "lcheck.log empty (exit status $r)"] }
    set fails [regexp -all -inline -line {^FAIL.*$} $lg]
    set sum [regexp -line "^layout check [expr {$top eq "" ? {\S+} : [string map {. \\.} $top]}]: \\d+ pump stage\\(s\\), (\\d+) failure\\(s\\)\$" $lg -> nf]
    if {$r != 0} { return [list 0 "layout check exit $r: [expr {[llength $fails] ? [join $fails {; }] : [log_cause $d tclsh lcheck.log]}]"] }
    if {[llength $fails]} { return [list 0 "layout check exit 0 but: [join $fails {; }]"] }
    if {!$sum} { return [list 0 "lcheck.log has no summary line 'layout check [expr {$top eq "" ? "<cell>" : $top}]: N pump stage(s), N failure(s)' (cut): [string range $lg 0 199]"] }
    if {$nf != 0} { return [list 0 "layout check counted $nf failure(s) but exited 0"] }
    return [list 1 $lg]
}
# errors of one rule: Magic (boxes of the "why" lines naming the rule) and KLayout (items of the
# category); -1 when the deck's report cannot be read (lf::magic_read, lf::klayout_read)
proc lf::magic_rule {d top rule} {
    if {[magic_drc $d $top] < 0} { return -1 }
    set n 0
    foreach line [split [slurp [file join $d $top.magic_drc]] \n] {
        if {[regexp {^(\d+) (.*)$} $line -> k why] && [string first $rule $why] >= 0} { incr n $k }
    }
    return $n
}
proc lf::klayout_rule {d top rule} {
    if {[klayout_drc $d $top] < 0} { return -1 }
    return [regexp -all "<category>'[string map {. \\.} $rule]'</category>" [slurp [file join $d kl.lyrdb]]]
}
# the four checks of a laid-out cell: both DRC decks clean, LVS a unique match with pins and no
# property error, the layout check passed (unless lcheck is 0); each failure names its cause (the
# rule or item flagged, the pin, the device, the report missing or cut, the tool not found)
proc lf::cell_clean {job top {lcheck 1}} {
    set d [dir $job]
    lassign [magic_read $d $top] n why
    res [expr {$n == 0}] "drc_magic $top" "([expr {$n < 0 ? "unreadable: $why" : "$n errors: $why"}]; see build/layout/$job/$top.magic_drc)"
    lassign [klayout_read $d $top] k why
    res [expr {$k == 0}] "drc_klayout $top" "([expr {$k < 0 ? "unreadable: $why" : "$k items: $why"}]; see build/layout/$job/kl.lyrdb)"
    lassign [lvs_read $d] l why
    res [expr {$l eq "match"}] "lvs $top" "($l[expr {$why ne "" ? ": $why" : ""}]; see build/layout/$job/comp.out)"
    if {$lcheck} {
        lassign [lcheck_read $d $top] ok why
        res $ok "layout_check $top" "($why)"
    }
}
# a planted LVS fault: LVS alone catches it, the cell staying clean in both DRC decks and in the
# layout check (where the job ran it: a job queued with -lcheck none has none to judge; any other
# needs its lcheck.rc). want: property (a property error) or fail (netgen ran to its final result
# and did not match); ok: a further condition of the caller (e.g. the property named); from: the
# job whose drawn layout netgen compared (a netgen-only job), whose DRC and layout check are the
# ones judged
proc lf::lvs_caught {job top want name {ok 1} {from ""}} {
    variable nolcheck
    set d [dir $job]
    set fj [expr {$from eq "" ? $job : $from}]
    set dl [dir $fj]
    lassign [lvs_read $d] l lwhy
    lassign [magic_read $dl $top] m mwhy
    lassign [klayout_read $dl $top] k kwhy
    if {[info exists nolcheck($fj)]} {
        set lc 1; set lcwhy "not run for this cell"
    } else {
        lassign [lcheck_read $dl $top] lc lcwhy
    }
    set hit [expr {$want eq "property" ? $l eq "property" : [string match "fail *" $l] && $l ne "fail no comp.out" && $l ne "fail no final result"}]
    set bad {}
    if {$m != 0} { lappend bad "Magic [expr {$m < 0 ? "unreadable: $mwhy" : "$m errors: $mwhy"}]" }
    if {$k != 0} { lappend bad "KLayout [expr {$k < 0 ? "unreadable: $kwhy" : "$k items: $kwhy"}]" }
    if {!$lc} { lappend bad "layout check: $lcwhy" }
    if {!$ok} { lappend bad "the check's own condition not met" }
    res [expr {$hit && $ok && ![llength $bad]}] $name \
        "(LVS gave '$l'[expr {$lwhy ne "" ? " ($lwhy)" : ""}], expected [expr {$want eq "property" ? "a property error" : "a failure"}]; DRC and the layout check must be clean[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]; see build/layout/$job)"
}
# the ports of the extracted .subckt line of a built job (its <top>.spice), in order, against the
# schematic's .subckt line in net (of the repository, or of the copy src); 1 when they are the
# same. report: write a PASS/FAIL line naming each port out of place
proc lf::ports_match {job top net {src ""} {report 1}} {
    variable root
    set lay [pv::subckt_ports [slurp [file join [dir $job] $top.spice]] $top]
    set sch [pv::subckt_ports [slurp [file join [expr {$src eq "" ? $root : $src}] $net]] $top]
    set ok [expr {$lay ne "" && $lay eq $sch}]
    if {$report} {
        set why {}
        if {$lay eq ""} { lappend why "no .subckt $top in build/layout/$job/$top.spice" }
        if {$sch eq ""} { lappend why "no .subckt $top in $net" }
        if {$lay ne "" && $sch ne ""} {
            for {set i 0} {$i < max([llength $lay], [llength $sch])} {incr i} {
                set a [lindex $lay $i]; set b [lindex $sch $i]
                if {$a ne $b} { lappend why "port [expr {$i+1}]: extracted '$a', schematic '$b'" }
            }
        }
        res $ok "ports $top extracted in the schematic's order" "([join $why {; }]; extracted '$lay', $net '$sch')"
    }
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
