#!/usr/bin/env tclsh
# Write the release datasheet (docs/datasheet.md) and its plots (docs/*.png) from the
# measured results: the specification table with the requirements' figure beside ours, the
# value at every corner that was run, the Monte Carlo statistics, and plots of the
# waveforms the benches wrote. Nothing here is typed in: every number is read from
# build/runs/<form>/summary.txt.
# usage: tclsh tools/datasheet.tcl ?-forms "full mc_tt_mm mc_mc_mm"? ?-out docs? ?-runs text?
#   -runs: a paragraph under the first lines saying which commit made which runs, where the runs
#   of build/runs/ are not all of the checkout's commit (e.g. a form assembled with run.tcl -reuse)
set here [file dirname [file normalize [info script]]]
source [file join $here pv.tcl]
set root $pv::root
array set opt [list -forms "full short typ mc_tt_mm mc_mc_mm short_rc drv_pump" -out [file join $root docs] -only "" -note "" -runs ""]
foreach {k v} $argv { set opt($k) $v }
if {$opt(-only) ni {"" logic_clock blocks stress}} { puts stderr "-only: want logic_clock, blocks or stress"; exit 2 }
if {[catch {exec git -C $root rev-parse --short HEAD} rev]} { set rev unknown }
proc fmt {v} { if {$v eq ""} { return "-" }; if {![pv::finite $v]} { return $v }; return [format %.4g $v] }
# a table cell: the value, marked when outside the row's limit, or n/m
proc cell {r v} {
    set j [pv::judge $r $v]
    expr {$j eq "NOT MEASURED" ? "n/m" : "[fmt $v][expr {$j eq "FAIL" ? " **!**" : ""}]"}
}
# the statistics of a Monte Carlo row's values (at least one): the table cells n | mean | sigma | min | max
proc mc_cells {vals} {
    # (a value that is not a finite number is counted in n, not in the statistics: it fails its row)
    set nv [llength $vals]
    set vals [lmap v $vals {if {![pv::finite $v]} continue; set v}]
    if {![llength $vals]} { return "$nv | - | - | - | -" }
    set st [pv::mc_stats $vals]
    return "$nv | [fmt [dict get $st mean]] | [fmt [dict get $st sigma]] | [fmt [dict get $st min]] | [fmt [dict get $st max]]"
}
# The control logic's clock and counting (the section between its two markers): the edge at the
# clock pins (row tr_clk) and i_logic of every ctrl_supply run, with the generator's clock buffer
# and with it removed (the planted patch tests/faults/ckbuf_removed.patch); the counting check's
# report (count.txt, digital/bench/count.tcl) of each run that has one; the clock figures of the
# static timing. Runs read: build/runs/<tag>/ctrl_supply/<column>.
# (-note: a sentence on where the runs come from, added to the section's first paragraph)
proc logic_clock_section {} {
    global root rev opt
    set o {}
    lappend o "<!-- section logic_clock -->" "## Control logic: its clock and its counting" ""
    lappend o "Made by \`tclsh tools/datasheet.tcl\` at commit $rev from the runs in \`build/runs/\` that hold \`ctrl_supply\` (the table's first column names each): CI's short form (\`short\`), the full form (\`full\`), the planted patch \`ckbuf_fault\` (\`tools/run.tcl -bench ctrl_supply -corners ss_-40 -patch tests/faults/ckbuf_removed.patch -def CSTOP=0.7u\`), and the counting check's sign-off form where it was run (\`count_long*\`: \`tools/run.tcl -bench ctrl_supply -def CSTOP=<stop>\`, then \`tclsh digital/bench/count.tcl -clocks 535 <run folder>\`; none at this commit when the counting table below has no such row). The clock reaches the logic through the generator's \`pv_ckout\` (\`pv_ls_dn\`, then the kit's \`sky130_fd_sc_hd__clkbuf_4\`), loaded by the logic's 12 clock pins (26 before the clock gating of \`digital/reg_loop.v\`) and the wiring estimate \`@ck_wire\` ([fmt [dict get $pv::conditions ck_wire]] F). Limit of \`tr_clk\`: the least Liberty max_transition of the clock pins over \`@lib_corners\`, [fmt [pv::liberty_max_transition clk]] s.[expr {$opt(-note) ne "" ? " $opt(-note)" : ""}]" ""
    lappend o "| run | column | tr_clk (s) | i_logic (A) | clock (MHz) | clock path |" "|---|---|---|---|---|---|"
    set runs {}
    foreach d [lsort [glob -nocomplain -type d [file join $root build runs * ctrl_supply *]]] {
        set tag [file tail [file dirname [file dirname $d]]]
        if {$tag ni {short full ckbuf_fault ckbuf_before} && ![string match count_long* $tag]} continue
        lappend runs $d
        # (the buffer-removed counting run is in the counting table; its edges are ckbuf_fault's)
        if {$tag eq "count_long_fault"} continue
        set r [pv::read_results [file join $d result.txt]]
        set path [expr {[string match *fault* $tag] || $tag eq "ckbuf_before" ? "buffer removed (planted)" : "pv_ckout"}]
        set g [expr {[dict exists $r f_logic] ? [dict get $r f_logic]*1e-6 : ""}]
        lappend o "| $tag | [file tail $d] | [expr {[dict exists $r tr_clk] ? [fmt [dict get $r tr_clk]] : "n/m"}] | [expr {[dict exists $r i_logic] ? [fmt [dict get $r i_logic]] : "n/m"}] | [fmt $g] | $path |"
    }
    lappend o ""
    lappend o "The counting check: the first N falling clock edges of the run, the gate-level counters (pcnt, cnt) and divider reset against the RTL's (Icarus) under the same clock and inputs. Release: the clock of div_rst's first fall; refreshes: each later div_rst pulse, clocks after the release:width in clocks." ""
    lappend o "| run | column | clocks | release (gate level / RTL) | refreshes (gate level / RTL) | verdict |" "|---|---|---|---|---|---|"
    foreach d $runs {
        set f [file join $d count.txt]
        if {![file exists $f]} continue
        set h [open $f]; set t [read $h]; close $h
        set n ""; regexp {the first (\d+) clocks} $t -> n
        set rel "-"; regexp -line {^release\s+(\S+)\s+(\S+)} $t -> a b; if {[info exists a]} { set rel "$a / $b"; unset a b }
        set ref "-"; regexp -line {^refreshes\s+(\S+)\s+(\S+)} $t -> a b; if {[info exists a]} { set ref "$a / $b"; unset a b }
        set v [lindex [split [string trim $t] \n] end]
        set tg [file tail [file dirname [file dirname $d]]]
        lappend o "| $tg[expr {$tg eq "count_long_fault" ? " (buffer removed)" : ""}] | [file tail $d] | $n | $rel | $ref | [string map {| /} $v] |"
    }
    lappend o ""
    lappend o "Static timing's clock (\`digital/sta/clock.sp\` at each Liberty corner, as OpenSTA applied it: \`build/sta/<corner>/inuse.txt\`):" ""
    lappend o "| Liberty corner | latency rise / fall (ns) | transition at the pins rise / fall (ns) | cmp transition rise / fall (ns) | setup / hold slack (ns) |" "|---|---|---|---|---|"
    dict for {c rr} [pv::sta_results] {
        set u [pv::read_results [file join $root build sta $c inuse.txt]]
        if {![dict size $rr] || [dict size $u] < 6} { lappend o "| $c | failed | | | |"; continue }
        set ns {{u k} {format %.3f [expr {[dict get $u $k]*1e9}]}}
        lappend o "| $c | [apply $ns $u ck_lat_rise] / [apply $ns $u ck_lat_fall] | [apply $ns $u ck_tr_rise] / [apply $ns $u ck_tr_fall] | [apply $ns $u cmp_tr_rise] / [apply $ns $u cmp_tr_fall] | [format %.3f [expr {[dict get $rr setup_slack]*1e9}]] / [format %.3f [expr {[dict get $rr hold_slack]*1e9}]] |"
    }
    lappend o "" "<!-- end logic_clock -->" ""
    return $o
}
# The blocks and their sign-off (spec/blocks.txt, tools/blocks.tcl): the verdict of each block
# computed from its committed reports and from the layout flow's folders and the extracted run in
# build/ (CI's own evidence, after 'make test' or the same runs), and the level shifter's own
# figures: its rows at the 15 corners, its Monte Carlo, its rows on the extracted layout beside
# the schematic's, its area and a picture of its layout.
proc verdicts {} {
    global root verdicts_cache
    if {[info exists verdicts_cache]} { return $verdicts_cache }
    source [file join $root tools blocks.tcl]
    set spec [pv::read_spec $pv::specfile]
    set verdicts_cache [lmap blk [bk::read_table $bk::table $spec] {list $blk [bk::verdict $spec $blk [bk::ci_context]]}]
}
proc signed_blocks {} { lmap x [verdicts] {expr {[dict get [lindex $x 1] signed] ? [dict get [lindex $x 0] cell] : [continue]}} }
# the full form's 15 columns, every corner at every temperature, in the spec's order
proc full_cols {} {
    set cols {}
    foreach p [dict get $pv::conditions corners] { foreach t [dict get $pv::conditions temps] { lappend cols ${p}_$t } }
    return $cols
}
# a block's rows at the columns of a report's results res: a markdown table, each row's worst (the
# value closest to its limit) and its value at each column (the laid-out area's row left out)
proc corner_table {rows res cols} {
    set o [list "| id | figure | our limit | worst | [join $cols { | }] |" "|[string repeat ---| [expr {4+[llength $cols]}]]"]
    foreach r $rows {
        if {[dict get $r bench] eq "@layout_area"} continue
        set vals [lmap cn $cols {pv::row_value $r $res $cn ""}]
        lappend o "| [dict get $r id] | [dict get $r figure] | [fmt [dict get $r min]] .. [fmt [dict get $r max]] [dict get $r unit] | [fmt [pv::worst $r [lmap v $vals {if {$v eq ""} continue; set v}]]] | [join [lmap v $vals {cell $r $v}] { | }] |"
    }
    return $o
}
proc blocks_section {} {
    global root rev opt
    set vs [verdicts]
    set spec [pv::read_spec $pv::specfile]
    set table [lmap x $vs {lindex $x 0}]
    set o {}
    lappend o "<!-- section blocks -->" "## Blocks and their sign-off" ""
    set ci ""; catch {set h [open [file join $root build runs short_rc command.txt]]; regexp -line {^commit (\S{7})} [read $h] -> ci; close $h}
    lappend o "Made by \`tclsh tools/datasheet.tcl -only blocks\` at commit $rev from the blocks' committed reports (\`<block>/reports/\`, each naming its command, commit and the md5 of the netlist and benches it ran on; a report whose sources changed since counts for nothing) and from the evidence of a CI run in \`build/\` (\`tclsh tests/run_tests.tcl\`[expr {$ci ne "" ? ", its extracted run at commit $ci" : ""}]): the layout flow's folders \`build/layout/<cell>/\` and the extracted run \`build/runs/short_rc\`. A block is signed off when all four hold (\`spec/blocks.txt\`, \`tools/blocks.tcl\`); a piece that does not hold is on the unmet list as \`block <cell> <piece>\`." ""
    lappend o "| block | cell | 15 corners | Monte Carlo | layout (DRC, LVS, layout check) | extracted | verdict |" "|---|---|---|---|---|---|---|"
    set signed [signed_blocks]
    foreach x $vs {
        lassign $x blk v
        set cells [lmap p $bk::pieces {
            lassign [dict get $v $p] ok why
            expr {$ok ? "holds: [string map {| /} $why]" : "**missing**: [string map {| /} $why]"}
        }]
        lappend o "| [dict get $blk block] | \`[dict get $blk cell]\` | [join $cells { | }] | [expr {[dict get $v signed] ? "**signed off**" : "not signed off"}] |"
    }
    lappend o "" "Signed off: [expr {[llength $signed] ? [join $signed {, }] : "none"}] ([llength $signed] of [llength $table] blocks)." ""
    # the level shifter
    set blk [bk::get $table lshift]
    set rows [bk::rows $spec $blk]
    lappend o "### Stacked level shifter \`pv_lshift\`" ""
    set f [bk::report_path $blk full]
    if {![catch {bk::read_report $f} rep]} {
        set res [dict get $rep res]
        set cols [full_cols]
        lappend o "Rows at the 15 corners (the report \`driver/reports/pv_lshift_full.txt\`: \`[dict get $rep command]\` at commit [string range [dict get $rep commit] 0 6]; worst: the value closest to its limit):" ""
        lappend o {*}[corner_table $rows $res $cols]
        lappend o ""
    } else { lappend o "No full-form report: $rep" "" }
    foreach form {mc_tt_mm mc_mc_mm} {
        if {[catch {bk::read_report [bk::report_path $blk $form]} rep]} { lappend o "No $form report: $rep" ""; continue }
        set res [dict get $rep res]
        lappend o "Monte Carlo, [expr {$form eq "mc_tt_mm" ? "mismatch (tt_mm)" : "process and mismatch (mc_mm)"}], 27 C (\`driver/reports/pv_lshift_$form.txt\`: \`[dict get $rep command]\` at commit [string range [dict get $rep commit] 0 6]):" ""
        lappend o "| id | our limit | n | mean | sigma | min | max | outside limit |" "|---|---|---|---|---|---|---|---|"
        foreach r $rows {
            if {[dict get $r bench] ne [dict get $blk mc]} continue
            set vals [lmap cn [dict keys $res] {set v [pv::row_value $r $res $cn ""]; if {$v eq ""} continue; set v}]
            if {![llength $vals]} { lappend o "| [dict get $r id] | | 0 | | | | | |"; continue }
            set nf [llength [lmap v $vals {expr {[pv::judge $r $v] eq "FAIL" ? 1 : [continue]}}]]
            lappend o "| [dict get $r id] | [fmt [dict get $r min]] .. [fmt [dict get $r max]] [dict get $r unit] | [mc_cells $vals] | $nf |"
        }
        lappend o ""
    }
    set rs [pv::read_summary [file join $root build runs short_rc summary.txt]]
    set full [expr {[catch {bk::read_report [bk::report_path $blk full]} rep] ? {} : [dict get $rep res]}]
    set rcols [lmap x [dict get $pv::forms rc] {join $x _}]
    if {[dict size $rs]} {
        set cmd ""; catch {set h [open [file join $root build runs short_rc command.txt]]; regexp -line {^command (.*)$} [read $h] -> cmd; close $h}
        lappend o "Schematic (the full-form report) against the RC-extracted layout (\`build/layout/pv_lshift/pv_lshift_rc.spice\`: Magic, \`ext2spice cthresh 0 rthresh 0\`, \`extresist\` on the flattened cell; the run \`$cmd\`[expr {$ci ne "" ? " at commit $ci" : ""}]):" ""
        lappend o "| id | our limit | [join [lmap c $rcols {set c "$c sch | $c ext"}] { | }] |" "|[string repeat ---| [expr {2+2*[llength $rcols]}]]"
        foreach r $rows {
            if {[dict get $r bench] eq "@layout_area"} continue
            set c {}
            foreach cn $rcols { lappend c [cell $r [pv::row_value $r $full $cn ""]] [cell $r [pv::row_value $r $rs $cn ""]] }
            lappend o "| [dict get $r id] | [fmt [dict get $r min]] .. [fmt [dict get $r max]] [dict get $r unit] | [join $c { | }] |"
        }
        set sc [lmap cn $rcols {expr {[dict exists $rs $cn drv_lsflip stress_violations] ? [dict get $rs $cn drv_lsflip stress_violations] : "n/m"}}]
        lappend o "" "Stress violations on the extracted layout: [join $sc {, }] at [join $rcols {, }]." ""
    } else { lappend o "No extracted run in build/runs/short_rc: run the tests first." "" }
    # the full form on the extracted layout, at every vertex of the driver's window: the shifter's
    # rows and the pattern bench's (the switch matrix with the extracted shifter in each cell)
    foreach b {lshift matrix} {
        set bb2 [bk::get $table $b]
        set f [bk::report_path $bb2 full_rc]
        set rel [string range $f [string length $root]+1 end]
        if {[catch {bk::read_report $f} rep]} { lappend o "No report $rel: $rep" ""; continue }
        set res [dict get $rep res]
        set cols [full_cols]
        lappend o "[expr {$b eq "lshift" ? "The shifter's rows" : "The pattern bench's rows (the matrix, every cell's shifter extracted)"}] at the 15 corners on the RC-extracted shifter, every vertex of the driver's rail window (\`$rel\`: \`[dict get $rep command]\` at commit [string range [dict get $rep commit] 0 6]):" ""
        lappend o {*}[corner_table [bk::rows $spec $bb2] $res $cols]
        set sv {}
        foreach cn $cols { foreach bn [dict get $bb2 benches] { lappend sv [expr {[dict exists $res $cn $bn stress_violations] ? [dict get $res $cn $bn stress_violations] : "n/m"}] } }
        lappend o "" "Stress violations over those columns: [expr {[lsort -unique $sv] eq {0} ? "none at any of the [llength $sv]" : "[join $sv {, }] (in column order)"}]." ""
        # each device class's worst over the columns (its value nearest the bound on its side)
        set cw {}
        foreach cn $cols {
            foreach bn [dict get $bb2 benches] {
                if {![dict exists $res $cn $bn]} continue
                dict for {m v} [dict get $res $cn $bn] {
                    if {![regexp {^stress_worst_(\w+)$} $m -> cl] || ![dict exists $res $cn $bn stress_bound_$cl]} continue
                    set bd [dict get $res $cn $bn stress_bound_$cl]
                    if {![pv::finite $v] || ![pv::finite $bd] || $bd == 0} continue
                    set q [expr {abs($v/$bd)}]
                    if {![dict exists $cw $cl] || $q > [lindex [dict get $cw $cl] 0]} { dict set cw $cl [list $q $v $bd $cn] }
                }
            }
        }
        if {[dict size $cw]} {
            lappend o "Each device class's worst over those columns: [join [lmap cl [lsort [dict keys $cw]] {lassign [dict get $cw $cl] q v bd cn; format "%s %.3f V of %g (margin %.3f V, %s)" $cl $v $bd [expr {abs($bd)-abs($v)}] $cn}] {; }]." ""
        }
    }
    set bb [file join $root build layout pv_lshift pv_lshift.bbox]
    if {![catch {open $bb} h]} {
        lassign [read $h] - x0 y0 x1 y1; close $h
        set gds [file join $root build layout pv_lshift pv_lshift.gds]
        set png [file join $opt(-out) pv_lshift.png]
        set kl ""
        if {[catch {exec klayout -zz -rd gds=$gds -rd top=pv_lshift -rd png=$png -rd size=480 -r [file join $root layout snapshot.py]} msg]} { set kl "KLayout could not draw it: $msg" }
        set line [format "Area: Magic's bounding box of the cell (\`build/layout/pv_lshift/pv_lshift.bbox\`) %.2f x %.2f um = %.1f um^2" [expr {$x1-$x0}] [expr {$y1-$y0}] [expr {($x1-$x0)*($y1-$y0)}]]
        if {[regexp {\(\d+x\d+ px, ([0-9.]+) x ([0-9.]+) um\)} $msg -> gw gh]} {
            append line [format "; the GDS's (KLayout) %.2f x %.2f um = %.1f um^2, larger by the \`hvi\` marker that Magic writes around the thick-oxide devices and taps beyond its own box." $gw $gh [expr {$gw*$gh}]]
        } else { append line "." }
        lappend o $line ""
        if {$kl eq ""} {
            lappend o "!\[pv_lshift layout\](pv_lshift.png)" "" "The layout (\`layout/snapshot.py\`, KLayout with the kit's layer colours): the four NMOS in their p-tap ring at the bottom left, the MID n-well with XPKA and XPKB at the bottom right, the HV n-well with the six PMOS above them, the MIM stack over the HV n-well." ""
        } else { lappend o $kl "" }
    }
    lappend o "<!-- end blocks -->" ""
    return $o
}
# the whole distance to the requirements: every entry of the unmet list (spec/shortfalls.txt as it
# stands), up to the next section
proc unmet_section {} {
    set signed [signed_blocks]
    set unmet [pv::read_unmet $pv::unmetfile]
    set cnt [dict create figure 0 attempt 0 {not built} 0 survivor 0]
    foreach e $unmet { dict incr cnt [dict get $e kind] }
    set o {}
    lappend o "## What is not met or not built yet (spec/shortfalls.txt)" ""
    lappend o "Signed-off blocks (section \"Blocks and their sign-off\", computed from the evidence): [expr {[llength $signed] ? [join $signed {, }] : "none"}]. A block is signed off when its rows hold at all 15 corners and over its Monte Carlo, it is clean in both DRC decks and LVS, and its rows hold again after RC extraction; the list below says what each block still lacks (entries 'block <cell> <piece>')." ""
    lappend o "[llength $unmet] entries: [dict get $cnt figure] figures outside their limit, [dict get $cnt {not built}] not built, [dict get $cnt attempt] recorded attempts, [dict get $cnt survivor] survivors of a random fault draw." ""
    lappend o "| id | kind | where | best so far | cause |" "|---|---|---|---|---|"
    foreach e $unmet {
        lappend o "| [dict get $e id] | [dict get $e kind] | [join [dict get $e where]] | [dict get $e best] | [string map {| /} [dict get $e cause]] |"
    }
    lappend o ""
    return $o
}
# the unmet list's section of a datasheet's text, as the list stands (it is not a run's)
# the stress check by device class (a form's summary s: column -> bench -> name -> value): each
# bench's devices of each class, the class's worst pair over the form's columns (as a fraction of
# the bound on its side) and its violations summed over the columns
proc stress_section {form s} {
    global rev
    set out {}
    lappend out "<!-- section stress -->" "## Device stress by class ($form form)" ""
    lappend out "Made by \`tclsh tools/datasheet.tcl\` at commit $rev from \`build/runs/$form\`. Every device of every bench, the kit's standard cells included, held at its own class's rating (\`spec/spec.txt\`, @class_ and @stress_ lines; README, \"Stress check\"): 5v0 the 5 V MOSFETs, 1v8n/1v8p the kit cells' 1.8 V MOSFETs (row stress_1v8), mim, pnp, res. Per bench and class: the devices held (the most over the columns), the worst value against the bound on its side, where, and the violations summed over the columns." ""
    lappend out "| bench | class | devices | worst (V) | bound (V) | at | violations | columns |"
    lappend out "|---|---|---|---|---|---|---|---|"
    set sb [dict create]
    dict for {cn bb} $s {
        dict for {b rr} $bb {
            dict for {k v} $rr {
                if {![regexp {^stress_n_(\w+)$} $k -> c]} continue
                foreach x {worst bound viol} { set $x [expr {[dict exists $rr stress_${x}_$c] ? [dict get $rr stress_${x}_$c] : ""}] }
                set q [expr {[pv::finite $worst] && [pv::finite $bound] && $bound > 0 ? abs($worst)/$bound : -1}]
                if {![dict exists $sb $b $c]} { dict set sb $b $c [dict create n 0 q -1 worst "" bound "" at "" viol 0 cols 0] }
                set e [dict get $sb $b $c]
                dict set e n [expr {max([dict get $e n], $v)}]
                if {$q > [dict get $e q]} { dict set e q $q; dict set e worst $worst; dict set e bound $bound; dict set e at $cn }
                dict set e viol [expr {[dict get $e viol] + ($viol eq "" ? 0 : $viol)}]
                dict set e cols [expr {[dict get $e cols] + 1}]
                dict set sb $b $c $e
            }
        }
    }
    foreach b [lsort [dict keys $sb]] {
        foreach c [lsort [dict keys [dict get $sb $b]]] {
            set e [dict get $sb $b $c]
            lappend out "| $b | $c | [dict get $e n] | [fmt [dict get $e worst]] | [fmt [dict get $e bound]] | [dict get $e at] | [expr {[dict get $e viol] ? "**[dict get $e viol]**" : 0}] | [dict get $e cols] |"
        }
    }
    if {![dict size $sb]} { lappend out "| - | no run of this form counted its classes | | | | | | |" }
    lappend out "" "<!-- end stress -->" ""
    return $out
}
proc put_unmet {t} {
    set u0 [string first "## What is not met or not built yet" $t]; set u1 [string first "\n## " $t [expr {$u0 + 5}]]
    if {$u0 < 0 || $u1 < 0} { error "no unmet-list section" }
    return "[string range $t 0 [expr {$u0 - 1}]][join [unmet_section] \n]\n[string range $t [expr {$u1 + 1}] end]"
}
# put a section's lines into a datasheet's text: in place of the section between its markers
# ("<!-- section NAME -->" .. "<!-- end NAME -->"), else before the cross-checks
proc put_section {t name lines} {
    set sec [join $lines \n]
    set a "<!-- section $name -->"; set b "<!-- end $name -->"
    set i0 [string first $a $t]; set i1 [string first $b $t]
    # (the section's own lines end with its end marker and a newline; one blank line follows)
    if {$i0 >= 0 && $i1 > $i0} {
        set rest [string trimleft [string range $t [expr {$i1 + [string length $b]}] end] \n]
        return "[string range $t 0 [expr {$i0 - 1}]]$sec\n$rest"
    }
    if {[set i [string first "## Cross-checks" $t]] >= 0} { return "[string range $t 0 [expr {$i - 1}]]$sec\n[string range $t $i end]" }
    error "no place for the section $name"
}
if {$opt(-only) eq "blocks"} {
    # only the blocks' section and the unmet list (with the signed-off blocks), into the
    # datasheet as it stands; a note under its first lines says which parts are this commit's
    set f [file join $opt(-out) datasheet.md]
    if {[catch {open $f} h]} { puts stderr "no datasheet $f to update"; exit 2 }
    set t [read $h]; close $h
    if {[catch {put_unmet [put_section $t blocks [blocks_section]]} t]} { puts stderr "$f: $t"; exit 2 }
    regsub -line {^<!-- blocks note -->.*\n\n?} $t "" t
    set note "<!-- blocks note -->**The section \"Blocks and their sign-off\" and the unmet list are from commit $rev** (the section names the runs it read); the rest is from the runs its own lines name.\n"
    if {[set i [string first "\n## " $t]] >= 0} { set t "[string range $t 0 $i]$note\n[string range $t [expr {$i + 1}] end]" }
    set h [open $f w]; puts -nonewline $h $t; close $h
    puts "wrote the blocks section of $f (signed off: [expr {[llength [signed_blocks]] ? [join [signed_blocks] {, }] : "none"}])"
    exit 0
}
if {$opt(-only) eq "stress"} {
    # only the stress-by-class section (from the first form that has runs, short before full when
    # the full form is older) and the unmet list, into the datasheet as it stands
    set f [file join $opt(-out) datasheet.md]
    if {[catch {open $f} h]} { puts stderr "no datasheet $f to update"; exit 2 }
    set t [read $h]; close $h
    set s ""
    foreach form {short full} {
        set sf [file join $root build runs $form summary.txt]
        if {[file exists $sf]} { set s [pv::read_summary $sf]; break }
    }
    if {$s eq ""} { puts stderr "no build/runs/short or full summary to read"; exit 2 }
    if {[catch {put_unmet [put_section $t stress [stress_section $form $s]]} t]} { puts stderr "$f: $t"; exit 2 }
    set h [open $f w]; puts -nonewline $h $t; close $h
    puts "wrote the stress section of $f from run $form"
    exit 0
}
if {$opt(-only) eq "logic_clock"} {
    # only this section, into the datasheet as it stands (between its markers, else before the
    # cross-checks)
    set f [file join $opt(-out) datasheet.md]
    if {[catch {open $f} h]} { puts stderr "no datasheet $f to update"; exit 2 }
    set t [read $h]; close $h
    if {[catch {put_unmet [put_section $t logic_clock [logic_clock_section]]} t]} { puts stderr "$f: $t"; exit 2 }
    # the rest of the datasheet is older than this section: say so under its first lines
    regsub -line {^<!-- logic_clock note -->.*\n} $t "" t
    regexp -line {at commit (\S+), on} $t -> old
    set note "<!-- logic_clock note -->**Only the section \"Control logic: its clock and its counting\" and the unmet list are from commit $rev.** The rest is from the runs of commit [expr {[info exists old] ? $old : "unknown"}] (see its first line), before the generator's clock buffer (\`pv_ckout\`) and before \`ctrl_supply\` ran at \`trtol\` 2 and counted the clock path's current: their \`i_logic\` and \`i_supply\` are lower than this commit's (the section's \`i_logic\` column), and their cross-check table is that commit's; the unmet list is this commit's.\n"
    if {[set i [string first "\n## " $t]] >= 0} { set t "[string range $t 0 $i]$note\n[string range $t [expr {$i + 1}] end]" }
    set h [open $f w]; puts -nonewline $h $t; close $h
    puts "wrote the logic_clock section of $f"
    exit 0
}
file mkdir $opt(-out)
set spec [pv::read_spec [file join $root spec spec.txt]]

# summaries: form -> column -> bench -> name -> value
set sum [dict create]
# (a suite's own build folder, e.g. build/drv_check/runs/<form>, is read too)
foreach form $opt(-forms) {
    # (a planted fault's run folder is not a measurement of the design)
    set files [lmap f [glob -nocomplain [file join $root build runs $form summary.txt] \
                   [file join $root build * runs $form summary.txt]] {expr {[string match *fault* $f] ? [continue] : $f}}]
    if {![llength $files]} continue
    set s {}
    foreach f $files { set s [pv::read_summary $f $s] }
    dict set sum $form $s
}
# the cross-checks (tools/run.tcl's xsummary.txt): form -> row -> column -> {figure second tolerance verdict}
source [file join $here xcheck.tcl]
set xtab [dict get [xc::read_table] rows]
set xsum [dict create]
foreach form $opt(-forms) {
    set x {}
    foreach f [glob -nocomplain [file join $root build runs $form xsummary.txt] [file join $root build * runs $form xsummary.txt]] {
        if {![string match *fault* $f]} { set x [xc::read_xsummary $f $x] }
    }
    if {[dict size $x]} { dict set xsum $form $x }
}
# a row's cross-checks in a form: "ok n/n" or "FAIL k of n", with the largest |difference|/tolerance
proc xcell {form id} {
    if {![dict exists $::xsum $form $id]} { return [expr {[dict exists $::xtab $id] ? "not run" : "none"}] }
    lassign [xc::tally [dict get $::xsum $form $id]] n nf q
    return [expr {$nf ? "**FAIL** $nf of $n" : "ok $n/$n ([format %.2f $q] of tol.)"}]
}
proc val {form cn r} {
    if {![dict exists $::sum $form]} { return "" }
    # (a layout not built: the area row is not measured here; the runs judge it)
    if {[catch {pv::row_value $r [dict get $::sum $form] $cn [file join $::root pump pump_core.spice]} v]} { return "" }
    return $v
}
set out {}
lappend out "# peakvolt high-voltage generator: datasheet" ""
lappend out "Generated by \`tools/datasheet.tcl\` from the results in \`build/runs/\` of a checkout at commit $rev, on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." 
if {$opt(-runs) ne ""} { lappend out "" "**The runs.** $opt(-runs)" "" }
lappend out "Limits are from \`spec/spec.txt\`; the requirements' figure stands beside ours. A value marked **!** is outside our limit. n/m: not measured in this release." ""
# every (row, column) outside its limit gets its cause from the unmet list, spec/shortfalls.txt
# (its figure entries: where = row column run): the entry of the same run, else one of another
# run for the same column
set unmet [pv::read_unmet $pv::unmetfile]
set why [dict create]
foreach e $unmet {
    if {[dict get $e kind] ne "figure"} continue
    lassign [dict get $e where] id cn run
    dict set why $id $cn $run "[dict get $e cause] (best so far: [dict get $e best])"
}
proc cause {id cn run} {
    if {![dict exists $::why $id $cn]} { return "cause not yet recorded" }
    set w [dict get $::why $id $cn]
    if {[dict exists $w $run]} { return [dict get $w $run] }
    return [lindex [dict values $w] 0]
}
set corner_form ""
foreach form {full short typ} { if {[dict exists $sum $form]} { set corner_form $form; break } }
if {$corner_form ne ""} {
    set cols [lsort [dict keys [dict get $sum $corner_form]]]
    lappend out "## Specification table, $corner_form form" ""
    lappend out "| id | figure | requirements | our limit | unit | worst | cross-check | [join $cols { | }] |"
    lappend out "|[string repeat ---| [expr {7+[llength $cols]}]]"
    foreach r $spec {
        # the Monte Carlo row has no corner columns (its section is below)
        if {[dict get $r bench] eq "@mc_rail"} continue
        set vals {}
        set cells {}
        foreach cn $cols {
            set v [val $corner_form $cn $r]
            if {$v ne ""} { lappend vals $v }
            lappend cells [cell $r $v]
        }
        set worst [fmt [pv::worst $r $vals]]
        lappend out "| [dict get $r id] | [dict get $r figure] | [dict get $r req] | [fmt [dict get $r min]] .. [fmt [dict get $r max]] | [dict get $r unit] | $worst | [xcell $corner_form [dict get $r id]] | [join $cells { | }] |"
    }
    lappend out ""
    lappend out "Cross-check: each figure measured a second, independent way (\`spec/xcheck.txt\`, section below): ok n/n = the two agreed within the row's tolerance at all n corners (in brackets the largest difference as a fraction of the tolerance)." ""
    set outside {}
    foreach r $spec {
        set id [dict get $r id]
        foreach cn $cols {
            set v [val $corner_form $cn $r]
            if {[pv::judge $r $v] ne "FAIL"} continue
            lappend outside "- $id at $cn: [fmt $v] [dict get $r unit] against [fmt [dict get $r min]] .. [fmt [dict get $r max]]. [cause $id $cn $corner_form]"
        }
    }
    lappend out "### Rows outside their limit ($corner_form form)" ""
    lappend out {*}[expr {[llength $outside] ? $outside : [list "none"]}] ""
    set revs [lmap r $spec {expr {[dict get $r reason] ne "" ? "- [dict get $r id]: [dict get $r reason]" : [continue]}}]
    lappend out "Revised limits: [expr {[llength $revs] ? "" : "none; every row of the requirements' table stands at the requirements' figure."}]" {*}$revs ""
    lappend out {*}[stress_section $corner_form [dict get $sum $corner_form]]
}
# the control logic: the supply current's two parts at each corner, the gate-level loop's
# reference at tt 27 C, and the static timing at each Liberty corner
if {$corner_form ne ""} {
    lappend out "## Control logic: supply current and timing" ""
    lappend out "The closed loop runs the control logic in d_cosim (zero current); \`i_supply\` above is the loop's VDD3V3 + VDD1V8 plus the synthesised logic's own current and what the generator's clock path draws to drive the logic's clock net (\`digital/bench/ctrl_supply.sp\`: \`digital/pv_ctrl_gl.spice\` on 1.8 V, the kit's standard cells as extracted by Magic from the kit's layouts, each held against the kit's netlist in netgen, every net of the logic with the wiring estimate @pin_wire, the clock net with @ck_wire; clocked by the pump's ring at the same corner; row \`i_logic\`). The wiring is an estimate until the logic is placed: the placed and extracted logic is not built yet (unmet list)." ""
    lappend out "| column | i_supply | generator (d_cosim loop) | logic (ctrl_supply) | logic clock (MHz) |" "|---|---|---|---|---|"
    foreach cn [lsort [dict keys [dict get $sum $corner_form]]] {
        set bb [dict get $sum $corner_form $cn]
        set g [expr {[dict exists $bb hvgen_reg i_supply_analog] ? [dict get $bb hvgen_reg i_supply_analog] : ""}]
        set l [expr {[dict exists $bb ctrl_supply i_logic] ? [dict get $bb ctrl_supply i_logic] : ""}]
        set f [expr {[dict exists $bb ctrl_supply f_logic] ? [dict get $bb ctrl_supply f_logic]*1e-6 : ""}]
        set t [expr {[dict exists $bb hvgen_reg i_supply] ? [dict get $bb hvgen_reg i_supply] : ""}]
        lappend out "| $cn | [fmt $t] | [fmt $g] | [fmt $l] | [fmt $f] |"
    }
    lappend out ""
    set glf [file join $root tests cases gl_loop_tt27.txt]
    set cod [file join $root build runs $corner_form hvgen_reg tt_27]
    if {[file exists $glf] && ![catch {xc::cosim_window $cod 1 2} co]} {
        # the reference as the tests read it: '#' comment lines, '@input <file> <md5>' lines (its
        # inputs: a changed one makes it stale), and 'name value' lines
        set gl [dict create]; set changed {}
        set h [open $glf]
        while {[gets $h l] >= 0} {
            if {[lindex $l 0] eq "@input"} {
                package require md5
                set f [file join $root [lindex $l 1]]
                if {![file exists $f] || [md5::md5 -hex -file $f] ne [lindex $l 2]} { lappend changed [lindex $l 1] }
            } elseif {[llength $l] == 2 && [string is double -strict [lindex $l 1]]} { dict set gl {*}$l }
        }
        close $h
        set stale [expr {[llength $changed] ? " **This reference is stale**: its inputs changed since its run ([join $changed {, }]); the tests list it as a miss (unmet list, gl.ref_stale) and do not hold the two together until it is run again." : " The tests hold the two together."}]
        lappend out "The loop with the gate-level logic in place of d_cosim (\`tools/run.tcl -ctrl gl\`, hours a corner, kept in \`tests/cases/gl_loop_tt27.txt\`), against the d_cosim loop of the $corner_form form, both over the first whole refresh cycle after EN (t_a: its start; t_win: its length) by the same code (\`xc::hvgen_window\`), tt 27 C.$stale The gate-level loop runs at ngspice's default trtol, 7, at which the kit's flops flip between clock edges (the counting check, digital/bench/count.tcl): its logic's timing is the simulator's, and a reference whose logic gave no refresh cycle has no figures (its @failed line; on the unmet list, gl.t_a)." ""
        lappend out "| figure | gate-level loop | d_cosim loop (+ ctrl_supply) |" "|---|---|---|"
        foreach m {vhv vmid rip_rails t_start i_supply t_a t_win} {
            set a [expr {[dict exists $gl $m] ? [dict get $gl $m] : ""}]
            set b [expr {[dict exists $co $m] ? [dict get $co $m] : ""}]
            lappend out "| $m | [fmt $a] | [fmt $b] |"
        }
        lappend out ""
    }
    lappend out "Static timing (\`digital/sta\`, OpenSTA on the synthesised netlist, clock period [fmt [dict get $pv::conditions sta_period]] s = 1/max(f_clk), derates [dict get $pv::conditions sta_derate]; no 125 C Liberty exists, see \`digital/sta/README.md\`):" ""
    lappend out "| Liberty corner | setup slack (ns) | hold slack (ns) | critical path (ns) |" "|---|---|---|---|"
    dict for {c rr} [pv::sta_results] {
        if {![dict size $rr]} { lappend out "| $c | failed | | |"; continue }
        lappend out "| $c | [format %.3f [expr {[dict get $rr setup_slack]*1e9}]] | [format %.3f [expr {[dict get $rr hold_slack]*1e9}]] | [format %.3f [expr {[dict get $rr crit_path_delay]*1e9}]] |"
    }
    lappend out ""
}
foreach form {mc_tt_mm mc_mc_mm} {
    if {![dict exists $sum $form]} continue
    set cols [dict keys [dict get $sum $form]]
    lappend out "## Monte Carlo, [expr {$form eq "mc_tt_mm" ? "mismatch (tt_mm)" : "process and mismatch (mc, mismatch on)"}], [llength $cols] fixed seeds, 27 C" ""
    lappend out "| id | figure | our limit | n | mean | sigma | min | max | outside limit |" "|---|---|---|---|---|---|---|---|---|"
    set mcout {}
    foreach r $spec {
        set vals {}; set nf 0
        foreach cn $cols {
            set v [val $form $cn $r]
            if {$v eq ""} continue
            lappend vals $v
            if {[pv::judge $r $v] eq "FAIL"} {
                incr nf
                lappend mcout "- [dict get $r id], seed $cn: [fmt $v] [dict get $r unit]. [cause [dict get $r id] $cn $form]"
            }
        }
        if {![llength $vals] || [dict get $r bench] in {* @footprint @layout_area @sta}} continue
        lappend out "| [dict get $r id] | [dict get $r figure] | [fmt [dict get $r min]] .. [fmt [dict get $r max]] [dict get $r unit] | [mc_cells $vals] | $nf |"
    }
    lappend out "" {*}$mcout
    if {[llength $mcout]} { lappend out "" }
}
# schematic against RC-extracted layout, for the rows the extracted run measured
# (schematic figures from the short form, else from the corner form, which has the same columns)
if {[dict exists $sum short_rc]} {
    set cols [lsort [dict keys [dict get $sum short_rc]]]
    lappend out "## Schematic against extracted layout (short form)" ""
    lappend out "Pump core from \`pump/layout\` (Magic, \`ext2spice cthresh 0 rthresh 0\`, \`extresist\`) in place of the schematic \`pv_pump_core\`." ""
    lappend out "| id | figure | our limit | [join [lmap c $cols {set c "$c sch | $c ext"}] { | }] |"
    lappend out "|[string repeat ---| [expr {3+2*[llength $cols]}]]"
    foreach r $spec {
        set any 0; set cells {}
        foreach cn $cols {
            set a [val short $cn $r]; set b [val short_rc $cn $r]
            if {$a eq "" && $corner_form ne ""} { set a [val $corner_form $cn $r] }
            if {$b ne "" && [dict get $r bench] ni {* @footprint @layout_area @sta}} { set any 1 }
            foreach v [list $a $b] { lappend cells [cell $r $v] }
        }
        if {$any} { lappend out "| [dict get $r id] | [dict get $r figure] | [fmt [dict get $r min]] .. [fmt [dict get $r max]] [dict get $r unit] | [join $cells { | }] |" }
    }
    lappend out ""
}
# the pump-powered driver bench (not run in CI; its own run, tag drv_pump, or the short form)
# (this bench's results alone: its stress row counts this bench's devices only)
set dp [dict create]
foreach form {drv_pump short} {
    if {![dict exists $sum $form]} continue
    dict for {cn bb} [dict get $sum $form] {
        if {[dict exists $bb drv_pump]} { dict set dp $cn drv_pump [dict get $bb drv_pump] }
    }
    if {[dict size $dp]} break
}
if {[dict size $dp]} {
    set cols [lsort [dict keys $dp]]
    lappend out "## Switch matrix on the pump's rails (driver/bench/drv_pump.sp)" ""
    lappend out "The matrix on the pump core's HV and MID (ideal-comparator instrument in place of the loop), one cell then three more selected. Not run in CI; stress counts this bench's devices only." ""
    lappend out "| id | figure | requirements | our limit | unit | [join $cols { | }] |"
    lappend out "|[string repeat ---| [expr {5+[llength $cols]}]]"
    foreach r $spec {
        if {[dict get $r bench] ni {drv_pump *}} continue
        set cells [lmap cn $cols {cell $r [pv::row_value $r $dp $cn ""]}]
        lappend out "| [dict get $r id] | [dict get $r figure] | [dict get $r req] | [fmt [dict get $r min]] .. [fmt [dict get $r max]] | [dict get $r unit] | [join $cells { | }] |"
    }
    lappend out ""
}
# plots from the benches' waveforms (tt 27 C of the richest form that has them)
proc plot {png title wave cols labels {xr ""} {yr ""}} {
    set g [open |gnuplot w]
    puts $g "set terminal png size 800,420; set output '$png'; set title '$title'; set grid"
    puts $g "set xlabel 'time (us)'; set ylabel 'V'; set key bottom right"
    if {$xr ne ""} { puts $g "set xrange \[$xr\]" }
    if {$yr ne ""} { puts $g "set yrange \[$yr\]" }
    set p {}
    foreach c $cols l $labels { lappend p "'$wave' every 5::1 using (\$1*1e6):$c with lines title '$l'" }
    puts $g "plot [join $p ,]"
    close $g
}
set plots {}
foreach form {full short typ} {
    # wave.txt: a header line, then time v(hv) v(mid) ... (hvgen/bench/hvgen_reg.sp)
    set w [file join $root build runs $form hvgen_reg tt_27 wave.txt]
    set r [file join $root build runs $form hvgen_reg tt_27 result.txt]
    if {[file exists $w] && ![dict exists $plots reg]} {
        set rr [pv::read_results $r]
        set t0 [expr {[dict exists $rr t_ref2] ? [dict get $rr t_ref2]*1e6 : 30}]
        set t1 [expr {[dict exists $rr t_win] ? $t0 + [dict get $rr t_win]*1e6 : 40}]
        # the load and line steps start at the run's TSTEP (its deck's IL: the load's fall to 0)
        set ts 69.0
        if {![catch {xc::pwl [file join [file dirname $w] deck.sp] IL} il]} {
            set iload ""
            foreach {a b} $il { if {$b != 0} { set iload $b; break } }
            set t [expr {$iload eq "" ? "" : [lindex [xc::pwl_steps $il $iload 0] 0]}]
            if {$t ne ""} { set ts [expr {$t*1e6}] }
        }
        plot [file join $opt(-out) regulation.png] "HV and MID, start-up (EN at 10 us) and regulation (tt, 27 C, 1 uA, 2 pF)" $w {2 3} {HV MID} [format "0:%g" $ts]
        plot [file join $opt(-out) ripple.png] "Ripple between the rails: HV-MID over the measured refresh cycle (tt, 27 C)" $w {(\$2-\$3)} {HV-MID} [format %.2f:%.2f $t0 $t1]
        plot [file join $opt(-out) steps.png] [format "Load steps 1-0-10-1 uA (%g, %g, %g us), VDD3V3 +-10 %% (%g, %g us), tt 27 C" $ts [expr {$ts+3}] [expr {$ts+7}] [expr {$ts+12.5}] [expr {$ts+16.5}]] $w {2 3} {HV MID} [format "%g:%g" [expr {$ts-2}] [expr {$ts+20}]]
        foreach k {reg ripple step} { dict set plots $k 1 }
    }
}
if {[dict exists $sum $corner_form]} {
    # load line: pump output current at the forced rail, every corner of the form
    file mkdir [file join $root build]
    set dat [file join $root build loadline.dat]
    set h [open $dat w]
    set pl {}
    set i 0
    foreach cn [lsort [dict keys [dict get $sum $corner_form]]] {
        if {![dict exists $sum $corner_form $cn pump_load i_out_94]} continue
        set r [dict get $sum $corner_form $cn pump_load]
        puts $h "# $cn"
        # (the points the bench measured: 9.0 and 9.4 V, and 8.6 V where an older bench gave it)
        foreach v {86 90 94} { if {[dict exists $r i_out_$v]} { puts $h "[expr {[dict get $r i_out_$v]*1e6}] [expr {$v/10.0}]" } }
        puts $h "\n"
        lappend pl "'$dat' index $i using 1:2 with linespoints title '$cn'"
        incr i
    }
    close $h
    if {$i} {
        set g [open |gnuplot w]
        puts $g "set terminal png size 800,420; set output '[file join $opt(-out) loadline.png]'"
        puts $g "set title 'Pump load line, open loop: rail voltage against output current'; set grid"
        puts $g "set xlabel 'output current (uA)'; set ylabel 'HV (V)'; set key outside right"
        puts $g "plot [join $pl ,]"
        close $g
        dict set plots load 1
    }
}
# every row's cross-check: the method, the tolerance, the two values at tt 27 C and where they
# differ most (largest |difference| over tolerance), over every form that ran it
lappend out {*}[logic_clock_section]
lappend out "## Cross-checks: every figure measured twice" ""
lappend out "Each figure of the table is measured a second way that shares no code with the bench's \`meas\` line (\`spec/xcheck.txt\`, \`tools/xcheck.tcl\`, \`*/bench/xcheck.tcl\`): from the bench's own waveform file, or by another analysis in the same deck. Pass: \|figure - second\| <= max(abs, rel x \|figure\|), and both have the row's sign (+: > 0, 0+: >= 0, +-: either)." ""
lappend out "| id | second measurement | tolerance | sign | tt_27: figure / second / difference | largest difference: column (form) figure / second / difference | result |"
lappend out "|---|---|---|---|---|---|---|"
foreach r $spec {
    set id [dict get $r id]
    if {![dict exists $xtab $id]} { lappend out "| $id | none: on the unmet list | | | | | |"; continue }
    set e [dict get $xtab $id]
    set tolt [string trim "[expr {[dict get $e tol_abs] > 0 ? "abs [fmt [dict get $e tol_abs]]" : ""}] [expr {[dict get $e tol_rel] > 0 ? "rel [fmt [dict get $e tol_rel]]" : ""}]"]
    set typ "not run"; set n 0; set nf 0; set items {}
    foreach form $opt(-forms) {
        if {![dict exists $xsum $form $id]} continue
        dict for {cn x} [dict get $xsum $form $id] {
            lassign $x p sv tol v
            incr n; if {$v ne "PASS"} { incr nf }
            set d [expr {$p ne "" && $sv ne "" ? $sv - $p : ""}]
            set txt "[fmt $p] / [fmt $sv] / [fmt $d][expr {$v ne "PASS" ? " **FAIL**" : ""}]"
            if {($cn eq "tt_27" || $cn eq "layout" || ($id eq "stress" && [string match tt_27/* $cn])) && $typ eq "not run"} { set typ "[expr {$cn ne "tt_27" ? "$cn: " : ""}]$txt" }
            lappend items [list "$cn ($form) $txt" $p $sv $tol]
        }
    }
    set wst [lindex [xc::largest $items] 0]
    if {$wst eq ""} { set wst "-" }
    set res [expr {$n ? ($nf ? "**FAIL** $nf of $n" : "ok $n/$n") : "not run"}]
    lappend out "| $id | [string map {| /} [dict get $e how]] | $tolt | [dict get $e sign] | $typ | $wst | $res |"
}
lappend out ""

lappend out {*}[blocks_section]
lappend out {*}[unmet_section]
lappend out "## Plots" ""
foreach {k png t} {reg regulation.png "Start-up and regulation" ripple ripple.png "Ripple between the rails" step steps.png "Load and line steps" load loadline.png "Load line"} {
    if {[dict exists $plots $k]} { lappend out "### $t" "" "!\[$t\]($png)" "" }
}
set h [open [file join $opt(-out) datasheet.md] w]; puts $h [join $out \n]; close $h
puts "wrote [file join $opt(-out) datasheet.md] ([dict size $plots] plots)"
