# The blocks of peakvolt and the evidence that signs each off (spec/blocks.txt). A block is signed
# off when four pieces of evidence hold:
#   full    its rows at the 15 corners of the sign-off form (@corners x @temps of spec/spec.txt):
#           a committed report of its last full-form run, every row of the block inside its limit
#           at every column and no stress violation;
#   mc      its Monte Carlo (when the block names a Monte Carlo bench): committed reports of the
#           fixed-seed runs with mismatch (tt_mm) and with process and mismatch (mc_mm), seeds
#           1..@mc_seeds, the Monte Carlo bench's rows inside their limits at every seed and no
#           stress violation;
#   layout  its layout from CI's own layout flow (build/layout/<cell>/): Magic drc(full) 0,
#           KLayout sky130A_mr.drc 0, netgen LVS a unique match with pins and no property error,
#           the layout check passed;
#   rc      its rows on the RC-extracted layout from CI's own run (run tag short_rc, the @form_rc
#           columns), inside their limits, no stress violation.
# A report (tools/blocks.tcl report ...) names the command and commit of its run and the md5 of
# the block's netlist and benches it ran on; a report whose md5 differ from the files as they are
# is stale and counts for nothing. Limits are read from spec/spec.txt when the verdict is made,
# never from the report.
#   tclsh tools/blocks.tcl report <block> <run tag> full|mc_tt_mm|mc_mc_mm   write a report
#     (full_rc: the full form on RC-extracted layouts, evidence the datasheet prints beside the
#     verdict's pieces; its report names the md5 of each extracted cell's layout script too)
#   tclsh tools/blocks.tcl verdict                                          print every verdict
namespace eval bk {
    variable pieces {full mc layout rc}
    # a folder that holds every report in place of the blocks' reports/ folders (the tests' planted
    # reports); "" for the committed ones
    variable reportdir ""
}
if {[info procs ::pv::read_spec] eq ""} { source [file join [file dirname [file normalize [info script]]] pv.tcl] }
set bk::table [file join $pv::root spec blocks.txt]

# spec/blocks.txt: 'block | cell | netlist | layout | benches | mc'; a list of dicts. An error on
# a line that does not parse, a block given twice, a netlist that does not define its cell, or a
# bench that no row of the specification names.
proc bk::read_table {file spec} {
    set out {}
    set h [open $file]; set n 0
    set names {}
    set benches [lsort -unique [lmap r $spec {dict get $r bench}]]
    while {[gets $h l] >= 0} {
        incr n
        if {[regexp {^\s*(#|$)} $l]} continue
        set c [lmap x [split $l |] {string trim $x}]
        if {[llength $c] != 6} { close $h; error "$file:$n: expected 'block | cell | netlist | layout | benches | mc'" }
        lassign $c b cell net lay bl mc
        if {$b in $names} { close $h; error "$file:$n: block $b given twice" }
        lappend names $b
        set nf [file join $pv::root $net]
        if {![file exists $nf] || ![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" [pv::tracked_text $net]]} {
            close $h; error "$file:$n: $net does not define .subckt $cell"
        }
        foreach x [concat $bl [expr {$mc eq "-" ? "" : $mc}]] {
            if {$x ni $benches} { close $h; error "$file:$n: no row of the specification has bench $x" }
        }
        lappend out [dict create block $b cell $cell netlist $net layout $lay benches $bl mc $mc]
    }
    close $h
    return $out
}
proc bk::get {table b} {
    foreach x $table { if {[dict get $x block] eq $b} { return $x } }
    error "no block $b in spec/blocks.txt"
}
# the rows of the specification that are the block's: those of its benches, and its cell's
# laid-out area ('@layout_area <cell>'); the stress row is judged apart (the violation count of
# every bench of the run)
proc bk::rows {spec blk} {
    lmap r $spec {
        set b [dict get $r bench]
        expr {$b in [dict get $blk benches] || ($b eq "@layout_area" && [dict get $r measure] eq [dict get $blk cell]) ? $r : [continue]}
    }
}
# the sources a report was made on: the block's netlist and its benches' decks (paths from the top)
proc bk::sources {blk} {
    set out [list [dict get $blk netlist]]
    foreach b [lsort -unique [concat [dict get $blk benches] [expr {[dict get $blk mc] eq "-" ? "" : [dict get $blk mc]}]]] {
        set f [glob -nocomplain -directory $pv::root */bench/$b.sp]
        if {[llength $f] != 1} { error "bench $b: [llength $f] decks" }
        lappend out [string range [lindex $f 0] [string length $pv::root]+1 end]
    }
    return $out
}
# does a bench include the kit's standard cells (its deck's {SCLIB})?
proc bk::kitcells {b} {
    set f [glob -nocomplain -directory $pv::root */bench/$b.sp]
    if {[llength $f] != 1} { return 1 }
    set h [open [lindex $f 0]]; set t [read $h]; close $h
    return [string match "*{SCLIB}*" $t]
}
# a plain decimal number (no NaN, no Inf, no word)
proc bk::isnum {v} { regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v }
proc bk::md5 {f} { package require md5; string tolower [md5::md5 -hex -file [file join $pv::root $f]] }
# the report of a block for a form: <netlist's folder>/reports/<cell>_<form>.txt
proc bk::report_path {blk form} {
    variable reportdir
    set d [expr {$reportdir ne "" ? $reportdir : [file join $pv::root [file dirname [dict get $blk netlist]] reports]}]
    file join $d [dict get $blk cell]_$form.txt
}

# write the report of run <tag> (build/runs/<tag>: its summary.txt and command.txt) for the block
proc bk::write_report {spec blk tag form} {
    set d [file join $pv::root build runs $tag]
    set sum [pv::read_summary [file join $d summary.txt]]
    if {![dict size $sum]} { error "run $tag: no summary.txt in $d" }
    set cmd ""; set commit ""
    if {![catch {open [file join $d command.txt]} h]} {
        regexp -line {^command (.*)$} [read $h] -> cmd; seek $h 0; regexp -line {^commit (\S+)} [read $h] -> commit; close $h
    }
    if {$cmd eq "" || $commit eq ""} { error "run $tag: no command.txt naming its command and commit" }
    set benches [lsort -unique [concat [dict get $blk benches] [expr {[dict get $blk mc] eq "-" ? "" : [dict get $blk mc]}]]]
    set o [list "# [dict get $blk cell], [dict get $blk block] block: form $form, run $tag (tools/blocks.tcl report; judged against spec/spec.txt when read)" \
        "@command $cmd" "@commit $commit"]
    foreach f [sources $blk] { lappend o "@md5 $f [md5 $f]" }
    # a run on RC-extracted layouts (-extracted <cell>_rc.spice): the layout script of each such
    # cell too (the extracted netlist is built from it, not tracked)
    foreach {- x} [regexp -all -inline {\-extracted (\S+)} $cmd] {
        if {![regexp {^(.+)_rc\.spice$} [file tail $x] -> c]} { error "run $tag: -extracted $x is no <cell>_rc.spice" }
        set lay ""
        foreach b [read_table $bk::table $spec] { if {[dict get $b cell] eq $c && [dict get $b layout] ne "-"} { set lay [dict get $b layout] } }
        if {$lay eq ""} { error "run $tag: extracted cell $c has no layout script in spec/blocks.txt" }
        lappend o "@md5 $lay [md5 $lay]"
    }
    set n 0
    foreach cn [lsort -dictionary [dict keys $sum]] {
        dict for {b vals} [dict get $sum $cn] {
            if {$b ni $benches} continue
            # the conditions the run's deck used at this column: its corner (.lib), temperature, seed
            lassign [pv::deck_conditions [file join $d $b $cn]] lib temp seed
            if {$lib eq "" || $temp eq "" || $seed eq ""} { error "run $tag: no deck with its corner, temperature and seed for $b at $cn" }
            lappend o "@deck $cn $b $lib $temp $seed"
            dict for {m v} $vals { lappend o "$cn $b $m $v"; incr n }
        }
    }
    if {!$n} { error "run $tag holds no result of the benches [join $benches ,]" }
    set f [report_path $blk $form]
    file mkdir [file dirname $f]
    set h [open $f w]; puts $h [join $o \n]; close $h
    return $f
}
# read a report: dict command commit md5 {file md5 ...} res {column -> bench -> name -> value};
# an error on a line that does not parse or a value that is not a number
proc bk::read_report {file} {
    set h [open $file]; set t [read $h]; close $h
    set r [dict create command "" commit "" md5 {} res {} deck {}]
    set n 0
    foreach l [split $t \n] {
        incr n
        if {[regexp {^\s*(#|$)} $l]} continue
        if {[regexp {^@command (.+)$} $l -> v]} { dict set r command $v; continue }
        if {[regexp {^@commit (\S+)$} $l -> v]} { dict set r commit $v; continue }
        if {[regexp {^@md5 (\S+) ([0-9a-fA-F]{32})$} $l -> f m]} { dict set r md5 $f [string tolower $m]; continue }
        if {[regexp {^@deck (\S+) (\S+) (\S+) (\S+) (\d+)$} $l -> cn b lib temp seed]} { dict set r deck $cn $b [list $lib $temp $seed]; continue }
        if {[llength $l] != 4 || ![isnum [lindex $l 3]]} {
            error "$file:$n: want 'column bench name value', not '$l'"
        }
        dict set r res {*}$l
    }
    if {[dict get $r command] eq "" || [dict get $r commit] eq ""} { error "$file: no @command or @commit line" }
    return $r
}
# the problems of a result set at the given columns: each row of the block outside its limit or
# not measured there (a value that is not a number is not measured), each column with a stress
# violation or none counted; empty when all hold
proc bk::problems {rows res cols benches} {
    set out {}
    foreach cn $cols {
        if {![dict exists $res $cn]} { lappend out "$cn: no results"; continue }
        foreach r $rows {
            if {[dict get $r bench] eq "@layout_area"} continue
            set v [pv::row_value $r $res $cn ""]
            if {$v ne "" && ![isnum $v]} { set v "" }
            set j [pv::judge $r $v]
            if {$j ne "PASS"} { lappend out "[dict get $r id] $cn: [expr {$v eq "" ? "not measured" : "$v outside [dict get $r min]..[dict get $r max]"}]" }
        }
        foreach b $benches {
            if {![dict exists $res $cn $b stress_violations]} { lappend out "stress $cn $b: not counted"; continue }
            set s [dict get $res $cn $b stress_violations]
            if {![isnum $s] || $s != 0} { lappend out "stress $cn $b: $s violations" }
            # the kit cells' 1.8 V devices (row stress_1v8): counted by every run since the check
            # held each device class at its own rating; a run without the count is of a bench
            # without kit cells (reports made before then), unless the bench includes them
            if {[dict exists $res $cn $b stress_1v8_violations]} {
                set s [dict get $res $cn $b stress_1v8_violations]
                if {![isnum $s] || $s != 0} { lappend out "stress_1v8 $cn $b: $s violations" }
            } elseif {[kitcells $b]} {
                lappend out "stress_1v8 $cn $b: not counted"
            }
        }
    }
    return $out
}
# a committed report as evidence: {ok why}; stale when an md5 differs from the file as it is or a
# source of the block is not named
proc bk::report_piece {rows blk form cols benches {conds {}}} {
    set f [report_path $blk $form]
    set rel [expr {[string first $pv::root/ $f] == 0 ? [string range $f [string length $pv::root]+1 end] : $f}]
    if {![file exists $f]} { return [list 0 "no report $rel"] }
    if {[catch {read_report $f} r]} { return [list 0 $r] }
    foreach s [sources $blk] {
        if {![dict exists $r md5 $s]} { return [list 0 "$rel: made without $s"] }
        if {[dict get $r md5 $s] ne [md5 $s]} { return [list 0 "$rel is stale: $s changed since its run"] }
    }
    # the conditions each column ran at, as its deck had them: conds is column -> {corner temp seed}
    foreach cn $cols {
        foreach b $benches {
            if {![dict exists $conds $cn]} continue
            set got [expr {[dict exists $r deck $cn $b] ? [dict get $r deck $cn $b] : "none"}]
            if {$got ne [dict get $conds $cn]} { return [list 0 "$rel: $b at $cn ran at corner, temperature, seed '$got', not '[dict get $conds $cn]'"] }
        }
    }
    set p [problems $rows [dict get $r res] $cols $benches]
    if {[llength $p]} { return [list 0 "$rel: [join [lrange $p 0 4] {; }][expr {[llength $p] > 5 ? " (and [expr {[llength $p]-5}] more)" : ""}]"] }
    return [list 1 "$rel ([llength $cols] columns, commit [string range [dict get $r commit] 0 6])"]
}
# the verdict of one block: dict piece -> {ok why} for full mc layout rc, and signed 0/1.
# ctx: layout <folder of the layout flow's jobs> rc <summary of the extracted run> (CI's own)
proc bk::verdict {spec blk ctx} {
    set rows [rows $spec $blk]
    set c $pv::conditions
    set full {}; set fc {}
    foreach p [dict get $c corners] { foreach t [dict get $c temps] { lappend full ${p}_$t; dict set fc ${p}_$t [list $p $t 1] } }
    set v [dict create]
    dict set v full [report_piece $rows $blk full $full [dict get $blk benches] $fc]
    if {[dict get $blk mc] eq "-"} {
        dict set v mc [list 1 "no Monte Carlo: no row of the block depends on matching"]
    } else {
        set seeds {}; set ct {}; set cm {}
        for {set i 1} {$i <= [dict get $c mc_seeds]} {incr i} {
            lappend seeds s$i
            dict set ct s$i [list tt_mm [dict get $c mc_temp] $i]; dict set cm s$i [list mc_mm [dict get $c mc_temp] $i]
        }
        set mrows [lmap r $rows {expr {[dict get $r bench] eq [dict get $blk mc] ? $r : [continue]}}]
        set a [report_piece $mrows $blk mc_tt_mm $seeds [dict get $blk mc] $ct]
        set b [report_piece $mrows $blk mc_mc_mm $seeds [dict get $blk mc] $cm]
        dict set v mc [list [expr {[lindex $a 0] && [lindex $b 0]}] "[lindex $a 1]; [lindex $b 1]"]
    }
    set cell [dict get $blk cell]
    if {[dict get $blk layout] eq "-"} {
        dict set v layout [list 0 "not laid out"]
    } else {
        set d [file join [dict get $ctx layout] $cell]
        if {[info procs ::lf::lvs] eq ""} { source [file join $pv::root layout flow.tcl] }
        set m [lf::magic_drc $d $cell]; set k [lf::klayout_drc $d $cell]; set l [lf::lvs $d]
        lassign [lf::lcheck $d] lc
        set ok [expr {$m == 0 && $k == 0 && $l eq "match" && $lc eq "0"}]
        set why "Magic drc(full) $m, KLayout $k, LVS $l, layout check exit '$lc'"
        # the cell's laid-out area, where a row of the block holds it
        foreach r $rows {
            if {[dict get $r bench] ne "@layout_area"} continue
            # (a bounding box missing or garbled: not measured, its cause named)
            if {[catch {pv::layout_area $cell [file join $d $cell.bbox]} a]} { set nmw ": $a"; set a "" } else { set nmw "" }
            if {[pv::judge $r $a] ne "PASS"} { set ok 0 }
            append why ", [dict get $r id] [expr {$a eq "" ? "not measured$nmw" : [format %.5f $a]}] [dict get $r unit] (limit [dict get $r max])"
        }
        dict set v layout [list $ok $why]
    }
    set rs [pv::read_summary [dict get $ctx rc]]
    set rcols [lmap x [dict get $pv::forms rc] {join $x _}]
    set p [problems $rows $rs $rcols [dict get $blk benches]]
    dict set v rc [list [expr {![llength $p]}] [expr {[llength $p] ? [join [lrange $p 0 4] {; }] : "[llength $rcols] columns on the extracted layout"}]]
    dict set v signed [expr {[lindex [dict get $v full] 0] && [lindex [dict get $v mc] 0] && [lindex [dict get $v layout] 0] && [lindex [dict get $v rc] 0]}]
    return $v
}
# CI's own evidence: the layout flow's folder and the extracted run's summary
proc bk::ci_context {} {
    dict create layout [file join $pv::root build layout] rc [file join $pv::root build runs short_rc summary.txt]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set spec [pv::read_spec $pv::specfile]
    set table [bk::read_table $bk::table $spec]
    switch -- [lindex $argv 0] {
        report {
            lassign $argv - b tag form
            if {$form ni {full mc_tt_mm mc_mc_mm full_rc}} { puts stderr "usage: tclsh tools/blocks.tcl report <block> <run tag> full|mc_tt_mm|mc_mc_mm|full_rc"; exit 2 }
            if {[catch {bk::write_report $spec [bk::get $table $b] $tag $form} f]} { puts stderr $f; exit 1 }
            puts "wrote $f"
        }
        verdict {
            foreach blk $table {
                set v [bk::verdict $spec $blk [bk::ci_context]]
                puts "[dict get $blk block] ([dict get $blk cell]): [expr {[dict get $v signed] ? "signed off" : "not signed off"}]"
                foreach p $bk::pieces { puts "  $p: [expr {[lindex [dict get $v $p] 0] ? "ok" : "MISSING"}] [lindex [dict get $v $p] 1]" }
            }
        }
        default { puts stderr "usage: tclsh tools/blocks.tcl report ...|verdict"; exit 2 }
    }
}
