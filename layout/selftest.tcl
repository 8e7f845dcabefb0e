# The layout flow's readers and verdicts judged on planted inputs (test code: layout/check.tcl
# sources it after layout/flow.tcl and runs these after the blocks' own checks). Each case is a
# PASS/FAIL line "gate readers: ...": a report removed, emptied, cut or garbled, a tool missing
# from PATH, one bad item among good ones (one deck of two, one pin, one port, one device), a cell
# script missing from a copy of the repository. What a verdict would print is taken with
# lf::capture (kept, not counted) and the case passes only when the verdict fails and its detail
# names the cause.

# a folder of the built job src copied to build/layout/<name> (emptied first); returns it
proc lf::st_copy {src name} {
    set d [dir $name]
    file delete -force $d; file mkdir $d
    foreach f [glob -nocomplain -directory [dir $src] -types f *] { file copy $f $d }
    return $d
}
proc lf::st_write {f text} { set h [open $f w]; puts -nonewline $h $text; close $h }
# the captured line of cell_clean (job, top) whose name starts with check (drc_magic, drc_klayout,
# lvs, layout_check): {ok detail}, or {"" "no such line"}
proc lf::st_line {lines check} {
    foreach l $lines { lassign $l ok name det; if {[string match "$check *" $name]} { return [list $ok $det] } }
    return [list "" "no '$check' line"]
}
# a case: the verdict check of cell_clean on job fails and its detail matches the pattern why
# (a regexp naming the cause); every other check named in others passes
proc lf::st_clean_fails {name job top check why {others {}}} {
    set lines [capture { cell_clean $job $top }]
    lassign [st_line $lines $check] ok det
    set good [expr {$ok eq "0" && [regexp -nocase -- $why $det]}]
    set bad {}
    foreach o $others { lassign [st_line $lines $o] k d; if {$k ne "1"} { set good 0; lappend bad "$o: '$k' $d" } }
    res $good "gate readers: $name" "($check gave [expr {$ok eq "1" ? "PASS" : ($ok eq "0" ? "FAIL" : "nothing")}] '$det', the cause must match '$why'[expr {[llength $bad] ? "; the other checks must pass: [join $bad {; }]" : ""}])"
}

# ---- a report removed, empty, cut or garbled; one bad item among good ones; the tools missing
# from PATH. job: a built cell's job (clean in every check); top: its cell; plus the driver's
# built planted jobs named below. jobs: how many jobs at once (the tool cases build the cell)
proc lf::selftest2 {job top jobs} {
    variable build; variable queue
    set st selftest2
    # as built: clean in all four checks
    set d [st_copy $job $st]
    set lines [capture { cell_clean $st $top }]
    res [expr {[llength $lines] == 4 && [llength [lsearch -all -index 0 $lines 1]] == 4}] "gate readers: $job as built passes all four checks of cell_clean" "($lines)"

    # ---- Magic drc(full)
    set f [file join $d $top.magic_drc]
    st_write $f ""
    st_clean_fails "Magic report empty fails naming it" $st $top drc_magic {report \S+\.magic_drc empty} {drc_klayout lvs layout_check}
    st_write $f "total 0"
    st_clean_fails "Magic report cut mid-line (no end of line) fails naming it" $st $top drc_magic {cut mid-line} {drc_klayout lvs}
    set one "total 2\n8 Metal1 spacing < 0.14um (met1.2) {-855 -1217 -847 -1189} {-827 -1225 -819 -1217} {-827 -1289 -819 -1225}\n"
    st_write $f [string range $one 0 [expr {[string first "\{-827" $one] + 5}]]
    st_clean_fails "Magic report cut inside a rule line fails naming it" $st $top drc_magic {cut mid-line|unreadable line} {drc_klayout lvs}
    st_write $f "total 2\n"
    st_clean_fails "Magic report with a total and no rule line (cut) fails naming it" $st $top drc_magic {lists no rule} {drc_klayout lvs}
    st_write $f "8 Metal1 spacing < 0.14um (met1.2)\n"
    st_clean_fails "Magic report without its total fails naming it" $st $top drc_magic {no 'total N'} {drc_klayout lvs}
    st_write $f "total 1\n1 Metal1 spacing < 0.14um (met1.2) {0 0 10 10}\n"
    st_clean_fails "Magic with one error (met1.2), KLayout clean: drc_magic fails naming met1.2, drc_klayout passes" $st $top drc_magic {1 errors: met1\.2: 1 box} {drc_klayout lvs layout_check}
    file copy -force [file join [dir $job] $top.magic_drc] $f
    file delete $f
    st_clean_fails "Magic report removed fails naming it" $st $top drc_magic {no report \S+\.magic_drc} {drc_klayout lvs}
    file copy -force [file join [dir $job] $top.magic_drc] $f

    # ---- KLayout
    set f [file join $d kl.lyrdb]
    set kl [slurp $f]
    st_write $f ""
    st_clean_fails "KLayout report empty fails naming it" $st $top drc_klayout {kl\.lyrdb empty} {drc_magic lvs}
    st_write $f "DRC finished: 0 errors\n</report-database>\n"
    st_clean_fails "KLayout report not XML fails naming it" $st $top drc_klayout {not a KLayout XML report} {drc_magic lvs}
    st_write $f [string range $kl 0 [expr {[string first "<items>" $kl] + 7}]]
    st_clean_fails "KLayout report cut inside its items fails naming it" $st $top drc_klayout {cut} {drc_magic lvs}
    set item "  <item>\n   <tags/>\n   <category>'m1.2'</category>\n   <cell>$top</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment/>\n   <image/>\n   <values>\n    <value>edge-pair: (0,0;0,0.4)/(0.1,0.4;0.1,0)</value>\n   </values>\n  </item>\n"
    set with1 [string map [list " <items>\n" " <items>\n$item"] $kl]
    st_write $f [string map [list "  </item>\n" ""] $with1]
    st_clean_fails "KLayout report with an item not closed fails naming it" $st $top drc_klayout {garbled} {drc_magic lvs}
    st_write $f $with1
    st_clean_fails "KLayout with one item (m1.2), Magic clean: drc_klayout fails naming m1.2, drc_magic passes" $st $top drc_klayout {1 items: m1\.2: 1 item} {drc_magic lvs layout_check}
    file delete $f
    st_clean_fails "KLayout report removed fails naming it" $st $top drc_klayout {no report kl\.lyrdb} {drc_magic lvs}
    st_write $f $kl
    set g [file join $d $top.gds]
    file rename $g $g.keep
    st_clean_fails "KLayout on a GDS removed fails naming it" $st $top drc_klayout {no GDS} {drc_magic lvs}
    st_write $g ""
    st_clean_fails "KLayout on an empty GDS fails naming it" $st $top drc_klayout {GDS \S+ empty or cut \(0 bytes\)} {drc_magic lvs}
    file rename -force $g.keep $g

    # ---- netgen LVS
    set f [file join $d comp.out]
    set co [slurp $f]
    st_write $f ""
    st_clean_fails "LVS report empty fails naming it" $st $top lvs {comp\.out empty} {drc_magic drc_klayout}
    st_write $f [string range $co 0 [expr {[string first "Final result" $co] + 14}]]
    st_clean_fails "LVS report cut inside its final result fails" $st $top lvs {fail} {drc_magic drc_klayout}
    # one pin of eight failing to match in the cell's pin table, the final result left as a match
    set pin1 [regsub -line {^(IN +)\|in( +)$} $co {\1|inb **Mismatch**}]
    st_write $f $pin1
    st_clean_fails "LVS with one pin of eight mismatched under a unique match fails naming the pin (IN)" $st $top lvs {pin mismatch: IN \(schematic inb\)} {drc_magic drc_klayout}
    # netgen's "altered to match" and failed pin matching, the pins otherwise equal
    st_write $f [regsub {Cell pin lists are equivalent\.} $co {Cell pin lists for pv_lshift and pv_lshift altered to match.}]
    st_clean_fails "LVS with a pin list altered to match fails naming it" $st $top lvs {altered to match} {drc_magic drc_klayout}
    # a netgen-ran job of the driver with two ports swapped (its report as netgen wrote it)
    set pf [file join [dir fault_lshift_ports] comp.out]
    st_write $f [slurp $pf]
    st_clean_fails "LVS of the ports-swapped job fails naming its pins (p3, p4)" $st $top lvs {pin mismatch: p3 \(schematic p4\), p4 \(schematic p3\)|pin mismatch: p4 \(schematic p3\), p3 \(schematic p4\)} {drc_magic drc_klayout}
    # a property error on one device of fourteen (the widened XNIA of the planted W job)
    set wf [file join [dir fault_lshift_w_past] comp.out]
    set wt [slurp $wf]
    st_write $f $wt
    lassign [lvs_read $d] l why
    res [expr {$l eq "property" && [regexp {property error: xnia w \(layout 4\.06, schematic 4\)} $why]}] \
        "gate readers: LVS with a property error on one device of fourteen gives 'property' naming it (xnia w)" "(LVS '$l': $why)"
    # the property error's lines garbled or cut: never a match
    foreach {what text} [list \
        "its value line garbled" [regsub {w circuit1: } $wt {w circ#it1: }] \
        "its device line garbled" [regsub {vs\. sky130_fd_pr__nfet_g5v0d10v5:xnia:} $wt {vs. sky130_fd_pr__nfet_g5v0d10v5-xnia}] \
        "every property phrase garbled" [string map {"with property errors" "with prop#rty errors" "had property errors" "had prop#rty errors" "circuit1:" "circ#it1:"} $wt] \
        "cut after the property error" [string range $wt 0 [expr {[string first "cutoff=" $wt] + 3}]]] {
        st_write $f $text
        lassign [lvs_read $d] l why
        res [expr {$l ne "match"}] "gate readers: LVS report with a property error, $what, is never a match" "(LVS gave '$l': $why)"
    }
    file delete $f
    st_clean_fails "LVS report removed fails naming it" $st $top lvs {no comp\.out} {drc_magic drc_klayout}
    st_write $f $co

    # ---- the layout check
    set rf [file join $d lcheck.rc]; set lf [file join $d lcheck.log]
    set lg [slurp $lf]
    file delete $rf
    st_clean_fails "layout check without lcheck.rc fails naming it" $st $top layout_check {no lcheck\.rc} {drc_magic lvs}
    st_write $rf "0x\n"
    st_clean_fails "layout check with lcheck.rc garbled fails naming it" $st $top layout_check {lcheck\.rc garbled} {drc_magic lvs}
    st_write $rf "0\n"
    st_write $lf ""
    st_clean_fails "layout check exit 0 with lcheck.log empty fails naming it" $st $top layout_check {lcheck\.log empty} {drc_magic lvs}
    st_write $lf [lindex [split $lg \n] 0]
    st_clean_fails "layout check exit 0 with lcheck.log cut before its summary fails naming it" $st $top layout_check {no summary line} {drc_magic lvs}
    st_write $lf "$lg\nFAIL n-well 1: p-tap guard ring missing\n"
    st_clean_fails "layout check exit 0 with a FAIL line fails naming it" $st $top layout_check {guard ring missing} {drc_magic lvs}
    st_write $lf $lg
    set r [catch {exec tclsh [file join $lf::root layout layout_check.tcl] [file join $d $top.gds] $top [file join $d nosuch.spice] -wells} m]
    res [expr {$r && [string match "*no netlist*nosuch.spice*" $m]}] "gate readers: layout check with its netlist missing fails naming it" "(exit [expr {$r ? "non-zero" : 0}]: $m)"
    set other [file join $d other.spice]
    st_write $other ".subckt pv_other a b\n.ends\n"
    set r [catch {exec tclsh [file join $lf::root layout layout_check.tcl] [file join $d $top.gds] $top $other -wells} m]
    res [expr {$r && [string match "*no .subckt $top in the netlist*" $m]}] "gate readers: layout check against a netlist without the cell's subckt fails naming it" "(exit [expr {$r ? "non-zero" : 0}]: $m)"

    # ---- a planted LVS job's verdict (lf::lvs_caught): LVS alone must catch it; one DRC error in
    # one deck, or the layout check failing, means it is not caught
    set cj selftest2_caught
    set cd [st_copy fault_lshift_w_past $cj]
    set l0 [capture { lvs_caught $cj $top property "w" }]
    res [expr {[lindex $l0 0 0] eq "1"}] "gate readers: a planted W job as built counts as caught by LVS alone" "($l0)"
    set mf [file join $cd $top.magic_drc]; set mk [slurp $mf]
    st_write $mf "total 1\n1 Metal1 spacing < 0.14um (met1.2) {0 0 10 10}\n"
    set l1 [capture { lvs_caught $cj $top property "w" }]
    res [expr {[lindex $l1 0 0] eq "0" && [string match "*Magic 1 errors: met1.2*" [lindex $l1 0 2]]}] \
        "gate readers: a planted LVS job with one Magic error (KLayout clean) is not caught, naming Magic's met1.2" "($l1)"
    st_write $mf $mk
    set kf [file join $cd kl.lyrdb]; set kk [slurp $kf]
    st_write $kf [string map [list " <items>\n" " <items>\n$item"] $kk]
    set l2 [capture { lvs_caught $cj $top property "w" }]
    res [expr {[lindex $l2 0 0] eq "0" && [string match "*KLayout 1 items: m1.2*" [lindex $l2 0 2]]}] \
        "gate readers: a planted LVS job with one KLayout item (Magic clean) is not caught, naming KLayout's m1.2" "($l2)"
    st_write $kf $kk
    st_write [file join $cd lcheck.rc] "1\n"
    st_write [file join $cd lcheck.log] "FAIL n-well 1: p-tap guard ring missing\nlayout check $top: 0 pump stage(s), 1 failure(s)\n"
    set l3 [capture { lvs_caught $cj $top property "w" }]
    res [expr {[lindex $l3 0 0] eq "0" && [string match "*layout check: layout check exit 1*" [lindex $l3 0 2]]}] \
        "gate readers: a planted LVS job whose layout check exits 1 is not caught, naming it" "($l3)"
    file delete [file join $cd lcheck.rc]
    set l4 [capture { lvs_caught $cj $top property "w" }]
    res [expr {[lindex $l4 0 0] eq "0" && [string match "*no lcheck.rc*" [lindex $l4 0 2]]}] \
        "gate readers: a planted LVS job whose layout check left no exit status is not caught, naming it" "($l4)"

    # ---- the port order: one port of eight renamed, and one moved, in the extracted .subckt line
    set pj selftest2_ports
    set pd [st_copy $job $pj]
    set sp [file join $pd $top.spice]; set spt [slurp $sp]
    set ports [pv::subckt_ports $spt $top]
    set l0 [capture { ports_match $pj $top driver/driver.spice }]
    res [expr {[lindex $l0 0 0] eq "1" && [llength $ports] == 8}] "gate readers: ports of $job as built are the schematic's" "($l0)"
    set p7 [lindex $ports 6]
    st_write $sp [regsub -line "^(\\.subckt $top .*) $p7 " $spt "\\1 ${p7}X "]
    set l1 [capture { ports_match $pj $top driver/driver.spice }]
    res [expr {[lindex $l1 0 0] eq "0" && [string match "*port 7: extracted '${p7}X', schematic '$p7'*" [lindex $l1 0 2]] && [regexp -all {port \d+:} [lindex $l1 0 2]] == 1}] \
        "gate readers: one port of eight renamed in the extracted .subckt line fails naming it (port 7)" "($l1)"
    set moved [linsert [lreplace $ports 2 2] end [lindex $ports 2]]
    st_write $sp [regsub -line "^\\.subckt $top .*\$" $spt ".subckt $top [join $moved]"]
    set l2 [capture { ports_match $pj $top driver/driver.spice }]
    res [expr {[lindex $l2 0 0] eq "0" && [string match "*port 3: extracted '[lindex $ports 3]', schematic '[lindex $ports 2]'*" [lindex $l2 0 2]]}] \
        "gate readers: one port ([lindex $ports 2]) moved to the end of the extracted .subckt line fails naming where" "($l2)"
    file delete $sp
    set l3 [capture { ports_match $pj $top driver/driver.spice }]
    res [expr {[lindex $l3 0 0] eq "0" && [string match "*no .subckt $top in*" [lindex $l3 0 2]]}] \
        "gate readers: ports with the extracted netlist removed fail naming it" "($l3)"

    # ---- the tools missing from PATH: the cell built for real with PATH stripped of magic, and
    # of netgen and KLayout; each reader names the tool
    set saved $queue; set queue {}
    set cases {}
    foreach {tj drop} {selftest2_nomagic {magic} selftest2_nonk {netgen klayout}} {
        set bin [file join $build ${tj}_bin]
        file delete -force $bin; file mkdir $bin
        foreach p [split $::env(PATH) :] {
            foreach x [glob -nocomplain -directory $p -types {f l} *] {
                set n [file tail $x]
                if {$n in $drop || [file exists [file join $bin $n]] || [file isdirectory $x] || ![file executable $x]} continue
                file link -symbolic [file join $bin $n] $x
            }
        }
        set jd [job $tj $top driver/layout driver/driver.spice -steps "drc lvs" -lcheck -wells]
        lset queue end 2 "PATH=[list $bin]; export PATH; [lindex $queue end 2]"
        lappend cases $tj $jd
    }
    run_all $jobs
    set queue $saved
    set dm [dict get $cases selftest2_nomagic]
    lassign [magic_read $dm $top] n why
    res [expr {$n < 0 && [string match "*magic not found on PATH*" $why]}] "gate readers: Magic with magic missing from PATH fails naming it" "($n: $why)"
    lassign [klayout_read $dm $top] n why
    res [expr {$n < 0 && [string match "*no GDS*magic not found on PATH*" $why]}] "gate readers: KLayout with no GDS (magic missing from PATH) fails naming it" "($n: $why)"
    set dn [dict get $cases selftest2_nonk]
    lassign [magic_read $dn $top] n why
    lassign [klayout_read $dn $top] k kwhy
    res [expr {$n == 0 && $k < 0 && [string match "*klayout not found on PATH*" $kwhy]}] "gate readers: KLayout with klayout missing from PATH fails naming it (Magic, on PATH, clean)" "(magic $n; klayout $k: $kwhy)"
    lassign [lvs_read $dn] l why
    res [expr {$l ne "match" && [string match "*netgen not found on PATH*" $why]}] "gate readers: LVS with netgen missing from PATH fails naming it" "($l: $why)"
    lassign [lcheck_read $dn $top] ok why
    res $ok "gate readers: the layout check of the cell built without netgen and KLayout passes (the stripped PATH keeps tclsh)" "($why)"
    build_nonet $top driver/layout
}

# Magic's driver (layout/build.tcl) with the block's netlist unreadable: it writes no netlist,
# GDS or report, and magic.log names the netlist (never ports or devices taken silently as
# extracted)
proc lf::build_nonet {top cells} {
    variable root; variable rc
    set bd [dir selftest2_nonet]
    file delete -force $bd; file mkdir $bd
    set nn [file join $bd nosuch.spice]
    catch {exec sh -c "cd [shq $bd] && PV_TOP=$top PV_OUT=[shq $bd] PV_CELLS=[shq [file join $root $cells]] PV_NET=[shq $nn] PV_STEPS='drc lvs' magic -dnull -noconsole -rcfile [shq $rc] [shq [file join $root layout build.tcl]] > magic.log 2>&1 < /dev/null"}
    lassign [magic_read $bd $top] n why
    set left [glob -nocomplain -tails -directory $bd $top.spice $top.gds]
    res [expr {$n < 0 && [string match "*build.tcl: error*nosuch.spice*" $why] && ![llength $left]}] \
        "gate readers: Magic's driver with the block's netlist unreadable writes no netlist nor GDS and fails naming it" "(magic $n: $why; written: $left)"
}

# ---- a cell script or the block's netlist missing: on a copy of the repository without it, the
# block's queue (nothing is built) prints a FAIL naming the file for each job it leaves unrun (the
# cell's own and every planted job of that cell; for the netlist, every job) and queues none of
# them; every other job is queued. A script that another cell's script reads (pump/layout/pv_cts.tcl
# in pv_pump_stages.tcl): that cell's job, run on the copy, fails its Magic check naming the file.
proc lf::script_selftest {block jobs} {
    set cases [dict get {
        pump {pump/layout/pv_pump_core.tcl {} pump/layout/pv_cts.tcl pv_pump_core pump/pump_core.spice {}}
        driver {driver/layout/pv_lshift.tcl {} driver/driver.spice {}}
    } $block]
    foreach {f dep} $cases { script_case $block $f $dep $jobs }
}
proc lf::script_case {block s dep jobs} {
    variable root; variable build; variable queue
    set copy [file join $build selftest_missing_[string map {/ _ . _} $s]]
    file delete -force $copy
    foreach f [pv::tracked_files] {
        if {![file exists [file join $root $f]]} continue
        file mkdir [file dirname [file join $copy $f]]
        file copy [file join $root $f] [file join $copy $f]
    }
    file delete [file join $copy $s]
    set cell [file rootname [file tail $s]]
    set isnet [string match *.spice $s]
    set saved [list $root $build $queue]
    set root $copy; set build [file join $copy build layout]; set queue {}
    set c [catch { set lines [capture { lf::${block}::queue }] } e]
    set q $queue
    # the jobs of that cell: the cell's own and each planted job on it (every job: the netlist)
    set want {}; set others {}
    if {$block eq "pump"} {
        foreach {x a} $lf::pump::cells { if {$isnet || $x eq $cell} { lappend want $x } else { lappend others $x } }
        foreach {name x patch exp} $lf::pump::faults { if {$isnet || $x eq $cell} { lappend want $name } else { lappend others $name } }
    } else {
        lappend want pv_lshift
        foreach {name patch exp} $lf::driver::cases { lappend want $name }
    }
    set named {}; set other {}
    if {!$c} {
        foreach l $lines {
            lassign $l ok name det
            if {!$ok && [regexp {^job (\S+): (cell script|netlist) (\S+) present$} $name -> j - sc] && $sc eq $s && [string match "*$s missing*" $det]} { lappend named $j } else { lappend other $l }
        }
    }
    set queued [lmap x $q {lindex $x 0}]
    set leak [lmap j $want {expr {$j in $queued ? $j : [continue]}}]
    set lost [lmap j $others {expr {$j in $queued ? [continue] : $j}}]
    # a cell whose script reads the missing one: its job run on the copy names the file
    set dline ""
    if {!$c && $dep ne ""} {
        set queue [lmap x $q {expr {[lindex $x 0] eq $dep ? $x : [continue]}}]
        run_all $jobs
        set dline [lindex [st_line [capture { cell_clean $dep $dep 0 }] drc_magic] 1]
    }
    lassign $saved root build queue
    if {$c} { res 0 "gate readers: $s missing: the $block queue fails naming it" "(the queue raised: $e)"; return }
    res [expr {[lsort $named] eq [lsort $want] && ![llength $other] && ![llength $leak] && ![llength $lost]}] \
        "gate readers: $s missing: the $block queue fails naming it for [expr {$isnet ? "every job" : "$cell and its planted job(s)"}] ([llength $want]), queues none of them and every other job ([llength $others])" \
        "(named for: [lsort $named]; expected: [lsort $want]; other lines: $other; queued anyway: $leak; other jobs not queued: $lost)"
    if {$dep ne ""} {
        res [expr {[string match "*[file tail $s]*" $dline] && [string match "*unreadable*" $dline]}] \
            "gate readers: $s missing: the job of $dep, whose script reads it, fails Magic naming it" "(drc_magic: '$dline')"
    }
}
