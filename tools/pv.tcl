# peakvolt bench harness library (Tcl 8.6).
#   spec table reader, SPICE netlist parser and flattener, stress-check generator,
#   parallel ngspice runner, result collector and checker.
# Used by tools/run.tcl and tests/run_tests.tcl.
package require Tcl 8.6
namespace eval pv {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable lib  [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    variable spinit [file join $pdk sky130A libs.tech combined spinit]
    variable specfile [file join $root spec spec.txt]
    variable unmetfile [file join $root spec shortfalls.txt]
    # the tree whose files the benches read ({ROOT}): the repository, or a patched copy of it
    # (tools/run.tcl -patch, a planted design fault)
    variable benchroot $root
}

# ---------------------------------------------------------------- conditions
# The '@name | value | unit | what' lines of spec/spec.txt: dict name -> value.
proc pv::read_conditions {file} {
    set c [dict create]
    set f [open $file]
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {![regexp {^\s*@(\w+)\s*\|(.*)$} $line -> k rest]} continue
        set cols [lmap x [split $rest |] {string trim $x}]
        if {[llength $cols] < 3} { error "$file:$n: expected '@name | value | unit | what'" }
        if {[dict exists $c $k]} { error "$file:$n: condition @$k given twice" }
        dict set c $k [lindex $cols 0]
    }
    close $f
    return $c
}
# A stress limit: a magnitude L (the value must lie in -L..L) or a signed range lo:hi with
# lo < 0 < hi. Returns {lo hi}; an error naming where on anything else.
proc pv::limit_range {l {where "stress limit"}} {
    if {[finite $l]} {
        if {$l <= 0} { error "$where: '$l' is not > 0" }
        return [list [expr {-$l}] $l]
    }
    if {[regexp {^([^:]+):([^:]+)$} $l -> lo hi] && [finite $lo] && [finite $hi]} {
        if {!($lo < 0 && $hi > 0)} { error "$where: range '$l' does not hold 0 strictly inside" }
        return [list $lo $hi]
    }
    error "$where: '$l' is neither a magnitude nor a range lo:hi"
}
# A range lo:hi of two finite numbers with lo < hi: {lo hi}; an error naming where otherwise.
proc pv::range {r where} {
    if {[regexp {^([^:]+):([^:]+)$} $r -> lo hi] && [finite $lo] && [finite $hi] && $lo < $hi} {
        return [list [expr {double($lo)}] [expr {double($hi)}]]
    }
    error "$where: '$r' is not a range lo:hi with lo < hi"
}
# a rail pair {HV MID} rounded to 1 mV: the form in which window vertices are compared
proc pv::mv_pair {h m} { list [expr {round($h*1000)/1000.0}] [expr {round($m*1000)/1000.0}] }
# The driver's rail window: HV in hv, MID in mid, HV-MID in dmid (each {lo hi}). Its vertices
# (the polygon of the box hv x mid cut by the two bounds of HV-MID), each {HV MID} rounded to
# 1 mV, ordered by HV and then MID. An empty window is an error.
proc pv::window_vertices {hv mid dmid} {
    lassign $hv h0 h1; lassign $mid m0 m1; lassign $dmid d0 d1
    set eps 1e-9
    set in [list apply {{h m h0 h1 m0 m1 d0 d1 eps} {
        expr {$h >= $h0-$eps && $h <= $h1+$eps && $m >= $m0-$eps && $m <= $m1+$eps
              && $h-$m >= $d0-$eps && $h-$m <= $d1+$eps}
    }}]
    set cand {}
    foreach h [list $h0 $h1] { foreach m [list $m0 $m1] { lappend cand [list $h $m] } }
    foreach d [list $d0 $d1] {
        foreach h [list $h0 $h1] { lappend cand [list $h [expr {$h - $d}]] }
        foreach m [list $m0 $m1] { lappend cand [list [expr {$m + $d}] $m] }
    }
    set v {}
    foreach c $cand {
        lassign $c h m
        if {![{*}$in $h $m $h0 $h1 $m0 $m1 $d0 $d1 $eps]} continue
        set p [mv_pair $h $m]
        if {$p ni $v} { lappend v $p }
    }
    if {[llength $v] < 3} { error "driver window HV $h0..$h1 V, MID $m0..$m1 V, HV-MID $d0..$d1 V: empty (vertices: $v)" }
    return [lsort -real -index 0 [lsort -real -index 1 $v]]
}
# The driver's window from the conditions (@drv_hv, @drv_mid, @drv_dmid): its vertices as
# pv::window_vertices gives them
proc pv::drv_window {{c ""}} {
    if {$c eq ""} { set c $::pv::conditions }
    foreach k {drv_hv drv_mid drv_dmid} {
        if {![dict exists $c $k]} { error "spec: condition @$k missing (the driver's rail window)" }
        set r($k) [range [dict get $c $k] "@$k"]
    }
    return [window_vertices $r(drv_hv) $r(drv_mid) $r(drv_dmid)]
}
# The vertices of the driver's window that the typical, short and rc forms run the pattern
# bench at (@drv_win_short, HV:MID pairs): each must be a vertex of the window
proc pv::drv_win_short {{c ""}} {
    if {$c eq ""} { set c $::pv::conditions }
    if {![dict exists $c drv_win_short]} { error "spec: condition @drv_win_short missing" }
    set w [drv_window $c]
    set out {}
    foreach p [dict get $c drv_win_short] {
        if {![regexp {^([^:]+):([^:]+)$} $p -> h m] || ![finite $h] || ![finite $m]} { error "@drv_win_short: '$p' is not HV:MID" }
        set q [mv_pair $h $m]
        if {$q ni $w} { error "@drv_win_short: $p is not a vertex of the driver's window ($w)" }
        lappend out $q
    }
    if {![llength $out]} { error "@drv_win_short: no vertex" }
    return $out
}
# The bench tokens {WINk} of the driver's benches (drv_pattern, drv_lsflip: the lines of window
# vertex k start with it): "" for a vertex the run covers, "*" (a comment line) for one it leaves
# out. all 1: every vertex (the full form, the sign-off Monte Carlo); 0: @drv_win_short's.
proc pv::win_defs {all} {
    set w [drv_window]
    set sh [drv_win_short]
    set d {}
    set k 0
    foreach v $w { incr k; lappend d WIN$k [expr {$all || $v in $sh ? "" : "*"}] }
    return $d
}
# stress limits (V) and corner forms, from the conditions of the specification table:
#   limits: pair -> limit (gs ds gd bs: MOSFET terminal pairs, well: n-well to substrate,
#   mim: each MIM layer); forms: name -> {{corner temp} ...} (full: every corner at every
#   temperature, tt at 27 C first)
#   classes: kit model (without sky130_fd_pr__) -> device class (the @class_<class> lines);
#   climits: class -> pair -> limit, a magnitude (5.5) or a signed range lo:hi (-1.95:0.3), the
#   pairs each class is held on (pv::stress_pairs); limits: the 5 V class's, with mim and well
proc pv::load_conditions {} {
    variable specfile; variable conditions; variable limits; variable forms; variable classes
    variable climits
    set conditions [read_conditions $specfile]
    set limits [dict create]
    foreach k {gs ds gd bs mim well} { dict set limits $k [dict get $conditions stress_$k] }
    set classes [dict create]
    foreach k [lsort [dict keys $conditions class_*]] {
        foreach m [string tolower [dict get $conditions $k]] {
            if {[dict exists $classes $m]} { error "spec: model $m is named by @class_[dict get $classes $m] and @$k" }
            dict set classes $m [string range $k 6 end]
        }
    }
    set c $conditions
    set climits [dict create \
        5v0 [dict create gs [dict get $c stress_gs] gd [dict get $c stress_gd] ds [dict get $c stress_ds] \
                bs [dict get $c stress_bs] well [dict get $c stress_well]] \
        1v8n [dict create gs [dict get $c stress_1v8_gs] gd [dict get $c stress_1v8_gd] ds [dict get $c stress_1v8_ds] \
                bs [dict get $c stress_1v8_bsn] bd [dict get $c stress_1v8_bsn]] \
        1v8p [dict create gs [dict get $c stress_1v8_gs] gd [dict get $c stress_1v8_gd] ds [dict get $c stress_1v8_ds] \
                bs [dict get $c stress_1v8_bsp] bd [dict get $c stress_1v8_bsp] well [dict get $c stress_well]] \
        mim [dict create mim [dict get $c stress_mim]] \
        pnp [dict create ce [dict get $c stress_pnp] be [dict get $c stress_pnp]] \
        res [dict create rr [dict get $c stress_res]]]
    dict for {cl pl} $climits { dict for {pair l} $pl { limit_range $l "@stress limit of $cl $pair" } }
    set full {{tt 27}}
    foreach c [dict get $conditions corners] {
        foreach t [dict get $conditions temps] {
            if {"$c $t" ne "tt 27"} { lappend full [list $c $t] }
        }
    }
    set forms [dict create full $full]
    foreach {f k} {typ form_typ short form_short rc form_rc} {
        dict set forms $f [lmap x [dict get $conditions $k] {
            if {![regexp {^(\w+)_(-?\d+)$} $x -> pc pt]} { error "spec: bad corner '$x' in @$k" }
            list $pc $pt
        }]
    }
}

# ---------------------------------------------------------------- spec table
proc pv::num {s} {
    set s [string trim $s]
    if {$s eq "-" || $s eq ""} { return "" }
    if {![finite $s]} { error "spec: '$s' is not a finite number" }
    return $s
}
# Is v a finite number written in decimal (as ngspice and the tables write them: 1.5, -2e-06)?
# NaN, inf, -inf, a number past the double range (1e400), hexadecimal and any other text are not.
proc pv::finite {v} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $v]} { return 0 }
    expr {abs(double($v)) <= 1.7976931348623157e308}
}
# Is v a spelling of a value that is not finite (nan, -nan, inf, -inf, infinity; any case)? Such
# a value from a bench is kept, so that its row fails as not a finite number.
proc pv::nonfinite_word {v} { regexp -nocase {^[-+]?(nan|inf|infinity)$} [string trim $v] }
# (the conditions are read once the readers above exist)
pv::load_conditions
# A limit of the table: a number, '-' (none), or 'liberty:<net>': the least max_transition that
# the kit's Liberty files give the pins of that net of the gate-level logic (liberty_max_transition).
proc pv::limit {s} {
    if {[regexp {^liberty:(\w+)$} [string trim $s] -> net]} { return [liberty_max_transition $net] }
    return [num $s]
}

# ---------------------------------------------------------------- Liberty limits
# The pins of one net of a gate-level SPICE view (default digital/pv_ctrl_gl.spice: instances of
# the kit's cells, '<name> <nodes> <cell>'), as {cell pin} pairs; each pin's name is its position
# in the cell's .subckt line of the kit's SPICE library. Errors on a missing file, cell or net.
proc pv::net_pins {net {glfile ""}} {
    variable root; variable pdk
    if {$glfile eq ""} { set glfile [file join $root digital pv_ctrl_gl.spice] }
    set sc [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $sc]; set t [read $f]; close $f
    foreach {- name pins} [regexp -all -line -inline {^\.subckt\s+(\S+)\s+(.*)$} $t] { set order($name) [string trim $pins] }
    set f [open $glfile]; set t [read $f]; close $f
    set out {}
    foreach l [split [string map [list "\n+" " "] $t] \n] {
        if {![regexp {^\s*[xX]\S*\s+(.*\S)\s*$} $l -> rest]} continue
        set w [regexp -all -inline {\S+} $rest]
        set cell [lindex $w end]; set nodes [lrange $w 0 end-1]
        if {![info exists order($cell)]} { error "$glfile: cell $cell is not in the kit's library $sc" }
        if {[llength $nodes] != [llength $order($cell)]} { error "$glfile: $cell has [llength $nodes] nodes, the kit's cell [llength $order($cell)] pins" }
        foreach n $nodes p $order($cell) { if {$n eq $net} { lappend out [list $cell $p] } }
    }
    if {![llength $out]} { error "$glfile: no pin on net $net" }
    return [lsort -unique $out]
}
# One Liberty file's max_transition of a cell's pin, in seconds: the pin's own attribute, else the
# library's default_max_transition; the library's time_unit converts. Errors on a missing cell,
# pin or attribute.
proc pv::liberty_pin_max_transition {libtext file cell pin} {
    if {![regexp {time_unit\s*:\s*"1(ns|ps|us)"} $libtext -> tu]} { error "$file: no time_unit" }
    set scale [dict get {ns 1e-9 ps 1e-12 us 1e-6} $tu]
    set i [string first "cell (\"$cell\")" $libtext]
    if {$i < 0} { error "$file: no cell $cell" }
    set iend [string first "cell (\"" $libtext [expr {$i + 6}]]
    if {$iend < 0} { set iend [string length $libtext] }
    set j [string first "pin (\"$pin\")" $libtext $i]
    if {$j < 0 || $j > $iend} { error "$file: cell $cell has no pin $pin" }
    set jend [string first "pin (\"" $libtext [expr {$j + 5}]]
    if {$jend < 0 || $jend > $iend} { set jend $iend }
    set body [string range $libtext $j $jend]
    # the pin's own attributes (its first nesting level), not those of its timing arcs
    set flat ""; set depth 0
    foreach ch [split $body ""] {
        if {$ch eq "\{"} { incr depth; continue }
        if {$ch eq "\}"} { incr depth -1; continue }
        if {$depth == 1} { append flat $ch }
    }
    if {[regexp {(?:^|[;\s])max_transition\s*:\s*([^;\s]+)\s*;} $flat -> v]} {
    } elseif {![regexp {default_max_transition\s*:\s*([^;\s]+)\s*;} $libtext -> v]} {
        error "$file: no max_transition for $cell/$pin and no default_max_transition"
    }
    if {![string is double -strict $v] || $v <= 0} { error "$file: max_transition '$v' of $cell/$pin is not a positive number" }
    return [expr {$v * $scale}]
}
# The least max_transition (s) over the Liberty files (default: sky130_fd_sc_hd at the corners of
# the condition @lib_corners) and over the pins of a net of the gate-level logic.
proc pv::liberty_max_transition {net {libs ""} {glfile ""}} {
    variable pdk; variable conditions; variable libmt
    set key [list $net $libs $glfile]
    if {[info exists libmt($key)]} { return $libmt($key) }
    if {$libs eq ""} {
        set libs [lmap c [dict get $conditions lib_corners] {file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$c.lib}]
    }
    if {![llength $libs]} { error "no Liberty file for the limit of net $net" }
    set pins [net_pins $net $glfile]
    set least ""
    foreach lf $libs {
        if {[catch {open $lf} f]} { error "Liberty $lf: $f" }
        set t [read $f]; close $f
        foreach cp $pins {
            set v [liberty_pin_max_transition $t $lf {*}$cp]
            if {$least eq "" || $v < $least} { set least $v }
        }
    }
    set libmt($key) $least
    return $least
}

# The rows of a specification table (spec/spec.txt); an error naming the file (and line) when it
# is missing, holds no row, or a row does not parse (not 10 columns, a kind other than req or
# ours, an id or bench missing, a limit that is not a finite number).
proc pv::read_spec {file} {
    set rows {}
    if {[catch {open $file} f]} { error "specification table $file: cannot be read: $f" }
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[regexp {^\s*(#|@|$)} $line]} continue
        set c [lmap x [split $line |] {string trim $x}]
        if {[llength $c] != 10} { close $f; error "$file:$n: expected 10 columns, got [llength $c]: '$line'" }
        lassign $c id fig req min max unit reason bench meas kind
        if {$kind ni {req ours}} { close $f; error "$file:$n: kind must be req or ours, not '$kind'" }
        if {$id eq "" || $bench eq "" || $meas eq ""} { close $f; error "$file:$n: a row needs an id, a bench and a measure" }
        if {[catch {list [limit $min] [limit $max]} lims]} { close $f; error "$file:$n: row $id: $lims" }
        lappend rows [dict create id $id figure $fig req $req min [lindex $lims 0] max [lindex $lims 1] \
            unit $unit reason $reason bench $bench measure $meas kind $kind]
    }
    close $f
    if {![llength $rows]} { error "$file: no row (an empty specification table)" }
    return $rows
}

# ---------------------------------------------------------------- the unmet list
# spec/shortfalls.txt: one entry a line, 'id | kind | where | best | cause'.
#   kind figure     a figure outside its limit; where = 'row column run' (column: a corner
#                   such as ss_-40, or a Monte Carlo seed such as s20; run: the run's tag)
#   kind attempt    a recorded attempt at a listed figure; where = the figure's 'row column run'
#   kind not built  something of the requirements not built yet; where is one of
#                   file <path>            a file of the repository (absent while not built)
#                   cell <name>            a layout: no tracked file '.../layout/.../<name>.*'
#                   subckt <name>          a circuit: no tracked netlist defines it
#                   fault <name>           a planted fault: no tests/faults/<name>.patch and no
#                                          tracked Tcl script names it
#                   row <row> <col|*> <run>  a row not measured in that run
#                   bench <bench> <run>    a bench not run in that run
#                   xcheck <row>           a row without a second measurement (no line for it
#                                          in spec/xcheck.txt)
#                   block <cell> <piece>   a piece of a block's sign-off evidence that does not
#                                          hold (full, mc, layout or rc: tools/blocks.tcl)
#   kind survivor   a device fault of a random fault draw that no check caught; where =
#                   'survivor <name>', the fault kept as tests/survivors/<name>.patch
# A figure's row may be 'xc.<row>': the row's cross-check failed in that column and run.
# A figure's where may be 'ci <seconds>': CI's own run time, on two cores, over the limit.
# Returns a list of dicts (id kind where best cause line); errors on a malformed entry.
proc pv::read_unmet {file} {
    set out {}
    set f [open $file]
    set n 0
    set ids {}
    while {[gets $f l] >= 0} {
        incr n
        if {[regexp {^\s*(#|$)} $l]} continue
        # four fields, then the cause (which may hold '|')
        if {![regexp {^([^|]*)\|([^|]*)\|([^|]*)\|([^|]*)\|(.*)$} $l -> id kind where best cause]} {
            error "$file:$n: expected 'id | kind | where | best | cause'"
        }
        foreach v {id kind where best cause} { set $v [string trim [set $v]] }
        if {$id eq "" || [regexp {\s} $id]} { error "$file:$n: bad id '$id'" }
        if {$id in $ids} { error "$file:$n: id $id given twice" }
        lappend ids $id
        if {$kind ni {figure attempt {not built} survivor}} { error "$file:$n: kind must be figure, attempt, not built or survivor, not '$kind'" }
        if {$cause eq ""} { error "$file:$n: entry $id has no cause" }
        set w [regexp -all -inline {\S+} $where]
        if {$kind eq "figure" && [lindex $w 0] eq "ci"} {
            # CI's own run time over the specification's limit: 'ci <limit in s>', written while
            # CI's time measured on two cores (README, "CI time") is over it
            if {[llength $w] != 2 || ![string is integer -strict [lindex $w 1]]} { error "$file:$n: CI's time is 'ci <seconds>', not '$where'" }
        } elseif {$kind eq "survivor"} {
            # a survivor of a random fault draw: 'survivor <name>', its patch tests/survivors/<name>.patch
            if {[llength $w] != 2 || [lindex $w 0] ne "survivor"} { error "$file:$n: a survivor's where is 'survivor <name>', not '$where'" }
        } elseif {$kind in {figure attempt}} {
            if {[llength $w] != 3} { error "$file:$n: a $kind's where is 'row column run', not '$where'" }
        } else {
            set ok [switch -- [lindex $w 0] {
                file - cell - subckt - fault - xcheck { expr {[llength $w] == 2} }
                row { expr {[llength $w] == 4} }
                bench { expr {[llength $w] == 3} }
                block { expr {[llength $w] == 3 && [lindex $w 2] in {full mc layout rc}} }
                default { expr 0 }
            }]
            if {!$ok} { error "$file:$n: a 'not built' where is file|cell|subckt|fault|xcheck <name>, row <row> <col> <run>, bench <bench> <run> or block <cell> full|mc|layout|rc, not '$where'" }
        }
        lappend out [dict create id $id kind $kind where $w best $best cause $cause line $n]
    }
    close $f
    return $out
}
# The (row column run) triples of the figures the list names as outside their limit or not
# measured: every 'figure' entry, and every 'not built' row entry (column '*' = any).
proc pv::unmet_triples {entries} {
    set out {}
    foreach e $entries {
        set w [dict get $e where]
        switch -- [dict get $e kind] {
            figure { lappend out $w }
            {not built} { if {[lindex $w 0] eq "row"} { lappend out [lrange $w 1 3] } }
        }
    }
    return $out
}
# Is (row column run) on the list? ('*' in a listed column matches any column; run '*' asks
# for any run)
proc pv::listed {triples row col run} {
    foreach t $triples {
        lassign $t r c u
        if {$r eq $row && ($u eq $run || $run eq "*") && ($c eq $col || $c eq "*")} { return 1 }
    }
    return 0
}
# One line per entry and a count per kind, as CI prints them before its count line.
proc pv::format_unmet {entries} {
    set L {}
    set count [dict create figure 0 attempt 0 {not built} 0 survivor 0]
    foreach e $entries { dict incr count [dict get $e kind] }
    lappend L "unmet list (spec/shortfalls.txt): [llength $entries] entries: [dict get $count figure] figure, [dict get $count {not built}] not built, [dict get $count attempt] attempt, [dict get $count survivor] survivor"
    foreach e $entries {
        lappend L [format "  %-26s %-9s %-40s %-16s %s" [dict get $e id] [dict get $e kind] \
            [join [dict get $e where]] [dict get $e best] [dict get $e cause]]
    }
    return $L
}

# The row of a table with this id; "" when there is none.
proc pv::spec_row {spec id} {
    foreach r $spec { if {[dict get $r id] eq $id} { return $r } }
    return ""
}

# ---------------------------------------------------------------- results
# A run's summary (tools/run.tcl: lines "column bench name value"), merged into the dict res
# (column -> bench -> name -> value); res unchanged when the file does not exist. A line that is
# not four words with a number (or a spelling of nan/inf, kept so that its row fails as not
# finite) as the value is an error naming the file, the line and its text.
proc pv::read_summary {file {res {}}} {
    if {![file exists $file]} { return $res }
    set f [open $file]
    set n 0
    while {[gets $f l] >= 0} {
        incr n
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        lassign $w cn b m v
        if {[llength $w] != 4 || ![regexp {^[\w.+-]+$} $cn] || ![regexp {^[\w.+-]+$} $b] || ![regexp {^\w+$} $m]
            || !([finite $v] || [nonfinite_word $v])} {
            close $f
            error "$file:$n: does not parse: '[string range $l 0 199]' (want 'column bench name value' with a numeric value)"
        }
        dict set res $cn $b $m $v
    }
    close $f
    return $res
}
# result file: lines "name value"; later lines win. A line with the name alone, or the name and
# 'failed', is a measurement that failed in the bench (ngspice's echo of a vector that its meas
# did not make): the name gets no value (its row is then not measured). A value that spells nan or
# inf is kept (its row then fails as not finite). Any other line (a value that is not a number,
# words after the value, a number without a name, a binary garble) is an error naming the file,
# the line and its text (pv::run_status: the run is without results).
proc pv::read_results {file} {
    set r [dict create]
    if {![file exists $file]} { return $r }
    set f [open $file]
    fconfigure $f -encoding binary
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set ok [regexp {^[A-Za-z_]\w*$} [lindex $w 0]]
        if {$ok && [llength $w] == 2 && ([finite [lindex $w 1]] || [nonfinite_word [lindex $w 1]])} {
            dict set r [lindex $w 0] [lindex $w 1]
        } elseif {!($ok && ([llength $w] == 1 || ([llength $w] == 2 && [string tolower [lindex $w 1]] eq "failed")))} {
            close $f
            set t [string range $line 0 119]
            if {[regexp {[^\x20-\x7e\t\r]} $t]} { set t "[regsub -all {[^\x20-\x7e]} $t ?] (binary)" }
            return -code error -errorcode [list PV RESULTS $n] "$file:$n: does not parse: '$t' (want a name and a numeric value, or the name alone for a failed measurement)"
        }
    }
    close $f
    return $r
}

# check one value against a row: returns PASS, FAIL or NOT MEASURED. A value that is not a finite
# number (nan, inf, a word) FAILS: every comparison with NaN is false, so it would pass any limit.
proc pv::judge {row value} {
    if {$value eq ""} { return "NOT MEASURED" }
    if {![finite $value]} { return FAIL }
    set min [dict get $row min]; set max [dict get $row max]
    if {$min ne "" && $value < $min} { return FAIL }
    if {$max ne "" && $value > $max} { return FAIL }
    return PASS
}
# Why a value fails its row: "" when it passes or is not measured, else the cause.
proc pv::judge_why {row value} {
    if {$value eq ""} { return "" }
    if {![finite $value]} { return "not a finite number '$value'" }
    set min [dict get $row min]; set max [dict get $row max]
    if {$min ne "" && $value < $min} { return "below its min $min" }
    if {$max ne "" && $value > $max} { return "above its max $max" }
    return ""
}

# The worst of a row's values: the one closest to (or furthest past) one of its limits (for a row
# with a min only, the least; a max only, the greatest); "" for none. The datasheet's worst column.
# A value that is not a finite number (nan, inf) is the worst (the first such one).
proc pv::worst {row vals} {
    set mn [dict get $row min]; set mx [dict get $row max]
    set best ""; set bm ""
    foreach v $vals {
        # a value that is not a finite number fails its row: it is the worst
        if {![finite $v]} { return $v }
        set m 1e99
        if {$mn ne ""} { set m [expr {min($m, $v-$mn)}] }
        if {$mx ne ""} { set m [expr {min($m, $mx-$v)}] }
        if {$bm eq "" || $m < $bm} { set bm $m; set best $v }
    }
    return $best
}

# A row held against its limits at each column of a run (tools/run.tcl's table): cv is a list
# {column value ...} ("" = no value there), must the columns where the row should have been
# measured (its bench ran there): a missing value there is a failure. Returns a dict
#   cells   column -> PASS, FAIL, MISSING (no value where it must have one: a failure) or
#           NOT MEASURED (no value, none expected)
#   failed  {{id column value} ...} the columns that fail, in the order given (value n/m when
#           missing): the lines of a run's fails.txt
#   held    {{id column value} ...} the columns that pass: the lines of held.txt
proc pv::judge_columns {row cv {must {}}} {
    set id [dict get $row id]
    set cells [dict create]; set failed {}; set held {}
    foreach {cn v} $cv {
        set j [judge $row $v]
        if {$j eq "NOT MEASURED" && $cn in $must} { set j MISSING }
        dict set cells $cn $j
        # (if, not expr's ?: : expr would read a value 'nan' as a number and fail on it)
        if {$j in {FAIL MISSING}} { lappend failed [list $id $cn [if {$j eq "MISSING"} { string cat n/m } else { set v }]] }
        if {$j eq "PASS"} { lappend held [list $id $cn $v] }
    }
    return [dict create cells $cells failed $failed held $held]
}
# The statistics of a row's values over Monte Carlo seeds (at least one value): dict n mean
# sigma (sample standard deviation, 0.0 for one value) min max. tools/run.tcl's Monte Carlo
# table and the datasheet's print them.
proc pv::mc_stats {vals} {
    set n [llength $vals]
    if {!$n} { error "no values for the statistics over seeds" }
    set mean [expr {[tcl::mathop::+ {*}$vals]/double($n)}]
    set var 0.0
    foreach v $vals { set var [expr {$var + ($v-$mean)**2}] }
    set sd [expr {$n > 1 ? sqrt($var/($n-1)) : 0.0}]
    return [dict create n $n mean $mean sigma $sd min [tcl::mathfunc::min {*}$vals] max [tcl::mathfunc::max {*}$vals]]
}

# ---------------------------------------------------------------- netlist parser
# Parse SPICE text into subckts: dict name -> {ports {...} params {...} insts {{name node.. model params}}}
# Top level is subckt "" . Continuation lines ('+') are joined; comments dropped.
proc pv::parse_spice {text {subs {}}} {
    set lines {}
    foreach l [split $text \n] {
        set l [string trimright $l]
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        if {[string index [string trimleft $l] 0] eq "+"} {
            set last [lindex $lines end]
            lset lines end "$last [string range [string trimleft $l] 1 end]"
        } else {
            lappend lines $l
        }
    }
    set cur ""
    if {![dict exists $subs ""]} { dict set subs "" [dict create ports {} insts {} defaults {}] }
    set inctl 0
    foreach l $lines {
        set l [string tolower [regsub {\s*;.*$} $l ""]]
        set w [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $l =]]
        set k [lindex $w 0]
        if {$k eq ".control"} { set inctl 1; continue }
        if {$k eq ".endc"} { set inctl 0; continue }
        if {$inctl} continue
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            set ports {}; set defaults {}
            foreach t [lrange $w 2 end] {
                if {[string first = $t] < 0} { lappend ports $t } else { lappend defaults $t }
            }
            dict set subs $cur [dict create ports $ports insts {} defaults $defaults]
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {[string index $k 0] eq "x"} {
            set nodes {}; set params {}
            foreach t [lrange $w 1 end] {
                if {[string first = $t] >= 0} { lappend params $t } else { lappend nodes $t }
            }
            set model [lindex $nodes end]
            dict with subs $cur { lappend insts [list $k [lrange $nodes 0 end-1] $model $params] }
        }
    }
    return $subs
}

# Flatten from the top: returns list of leaf devices {path model {pin node ...} {param value ...}}
# where nodes use ngspice's flattened names (x1.xm1.node) and leaves are sky130_fd_pr__
# models. Instance parameters are evaluated (numbers, {expressions} of the enclosing
# subckt's parameters).
proc pv::leaf_pins {model} {
    switch -glob -- $model {
        *fet_* { return {d g s b} }
        *cap_mim* { return {c0 c1} }
        *res_* { return {r0 r1 b} }
        *pnp_* - *npn_* { return {c b e} }
        default { return "" }
    }
}
# Instance (or default) parameters name=value of plist, with the names of scope (the enclosing
# subckt's parameters) replaced by their values: a value is a number, a SPICE number with a scale
# suffix (kept as written: 1e+06u, as the kit's cell netlists give widths), or an expression that
# evaluates to a finite number. Anything else is an error naming the parameter, its expression
# and where (the instance or the subckt's defaults): no netlist of the repository has a
# parameter whose value is not numeric, and one that does not evaluate (an unknown name, a typo)
# would otherwise be carried on as text.
proc pv::eval_params {plist scope {where ""}} {
    set out {}
    foreach t $plist {
        set eq [string first = $t]
        set k [string range $t 0 [expr {$eq-1}]]
        set e0 [string trim [string range $t [expr {$eq+1}] end] "{}'"]
        set e $e0
        dict for {n v} $scope { set e [regsub -all "\\m$n\\M" $e $v] }
        if {[finite $e]} {
            set v [string trim $e]
        } elseif {[si $e] ne ""} {
            set v $e
        } elseif {[regexp {[][$\\;]} $e] || [catch {expr $e} v] || ![finite $v]} {
            error "parameter $k = '$e0'[expr {$e ne $e0 ? " ('$e')" : ""}][expr {$where ne "" ? " of $where" : ""}] does not evaluate to a number[expr {[info exists v] && $v ne $e ? ": $v" : ""}]"
        }
        dict set out $k $v
        unset -nocomplain v
    }
    return $out
}
proc pv::flatten {subs {sub ""} {prefix ""} {map {}} {scope {}}} {
    set out {}
    # the subckt's own defaults under the scope given (a subckt flattened from its own top
    # without a scope still has its parameters)
    if {$sub ne "" && [dict exists $subs $sub defaults]} {
        set scope [dict merge [eval_params [dict get $subs $sub defaults] {} "the defaults of subckt $sub"] $scope]
    }
    foreach inst [dict get $subs $sub insts] {
        lassign $inst name nodes model params
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set gn {}
        foreach n $nodes {
            if {[dict exists $map $n]} { lappend gn [dict get $map $n] } \
            elseif {$n eq "0" || $n eq "gnd" || $prefix eq ""} { lappend gn $n } \
            else { lappend gn "$prefix.$n" }
        }
        set pv [eval_params $params $scope "instance $path ($model)[expr {$sub ne "" ? " in subckt $sub" : ""}]"]
        if {[dict exists $subs $model]} {
            set ports [dict get $subs $model ports]
            if {[llength $ports] != [llength $gn]} {
                error "instance $path of $model: [llength $gn] nodes for [llength $ports] ports"
            }
            set m {}
            foreach p $ports n $gn { dict set m $p $n }
            set sc [dict merge [eval_params [dict get $subs $model defaults] {} "the defaults of subckt $model"] $pv]
            lappend out {*}[flatten $subs $model $path $m $sc]
        } elseif {[string match sky130_fd_pr__* $model]} {
            set pins [leaf_pins $model]
            if {$pins eq ""} { error "device $path: unknown kit device $model (add its pins to pv::leaf_pins)" }
            if {[llength $pins] != [llength $gn]} { error "device $path ($model): wrong pin count" }
            set pm {}
            foreach p $pins n $gn { dict set pm $p $n }
            lappend out [list $path $model $pm $pv]
        } else {
            # every instance is a subckt the parsed files define (ours, or the kit's standard
            # cells from their netlist) or a kit device: a cell whose netlist is missing or
            # garbled would otherwise leave its devices out of the stress check unseen
            error "instance $path: $model is neither a subckt of the parsed netlists nor a kit device (sky130_fd_pr__*)"
        }
    }
    return $out
}
proc pv::parse_files {files} {
    set subs {}
    foreach f $files { set g [open $f]; set subs [parse_spice [read $g] $subs]; close $g }
    return $subs
}
# Silicon footprint estimate of a subckt from its flattened devices (um^2):
# MIM: (side + 2*1.0 um enclosure/spacing)^2 per stack (layers stacked share it);
# MOSFET (g5v0d10v5): (w/nf + 2*0.9) * nf*(l + 1.4) incl. diffusion and contacts,
# times 2.0 for the n-well/guard-ring spacing of the HV rules.
proc pv::footprint {subs top} {
    set devs [flatten [dict merge $subs [dict create "" [dict create ports {} defaults {} \
        insts [list [list xtop [dict get $subs $top ports] $top {}]]]]]]
    set mim 0.0; set fet 0.0; set stacks {}
    foreach d $devs {
        lassign $d path model pm pv
        if {[string match *cap_mim_m3_2 $model]} continue
        if {[string match *cap_mim* $model]} {
            set mim [expr {$mim + ([dict get $pv w]+2.0)*([dict get $pv l]+2.0)}]
        } elseif {[string match *fet* $model]} {
            set nf [expr {[dict exists $pv nf] ? [dict get $pv nf] : 1}]
            set fet [expr {$fet + 2.0*([dict get $pv w]/$nf + 1.8)*$nf*([dict get $pv l]+1.4)}]
        }
    }
    return [dict create mim $mim fet $fet total [expr {$mim+$fet}] ndev [llength $devs]]
}

# ---------------------------------------------------------------- stress check
# The device class of a leaf device's model (spec @class_ lines), as the stress check holds it:
# 5v0, 1v8n, 1v8p (the 1.8 V class by channel type), mim, pnp, res. An error for a kit device
# whose model no class names: it is never passed unchecked.
proc pv::device_class {path model} {
    variable classes
    set m [string tolower [regsub -nocase {^sky130_fd_pr__} $model ""]]
    if {![dict exists $classes $m]} {
        error "device $path: model $model is of no device class the stress check knows (spec/spec.txt, @class_ lines)"
    }
    set cl [dict get $classes $m]
    if {$cl eq "1v8"} { append cl [expr {[string match *pfet* $m] ? "p" : "n"}] }
    return $cl
}
# For each leaf device, the terminal pairs and their limit: {pair node_a node_b limit}, the pair's
# value being v(a) - v(b). The pairs and limits are its class's (spec @class_ and @stress_ lines).
proc pv::stress_pairs {dev} {
    variable climits
    lassign $dev path model pm pv
    set cl [device_class $path $model]
    set lims [dict get $climits $cl]
    set out {}
    foreach {pair a b} {gs g s gd g d ds d s bs b s bd b d well b 0 mim c0 c1 ce c e be b e rr r0 r1} {
        if {![dict exists $lims $pair]} continue
        if {$pair eq "well" && ![string match *pfet* $model]} continue
        set na [expr {$a eq "0" ? 0 : [dict get $pm $a]}]
        set nb [expr {$b eq "0" ? 0 : [dict get $pm $b]}]
        lappend out [list $pair $na $nb [dict get $lims $pair]]
    }
    return $out
}
proc pv::vexpr {a b} {
    if {$b eq "0" || $b eq "gnd"} { return "v($a)" }
    if {$a eq "0" || $a eq "gnd"} { return "-v($b)" }
    return "v($a)-v($b)"
}
# ngspice control lines that measure max/min of each pair over the transient and append
# "STRESS path class pair limit max min time" lines to stress.txt: the device's class (5v0, 1v8n,
# 1v8p, mim, pnp, res), its pair's limit as the spec gives it (a magnitude, or a signed range
# lo:hi), the pair's greatest and least value, and the time of the value nearest or furthest past
# its limit (tran analyses).
proc pv::stress_control {devs} {
    set L {}
    set i 0
    # the worst pair of each group of classes (its value as a fraction of the limit on its side:
    # the 1.8 V devices of the kit's cells, group 1v8, row stress_1v8; every other class, group
    # main, row stress) is tracked as the lines run, and its two terminal waveforms are written to
    # stress_worst.txt and stress_worst_1v8.txt (STRESSWORST and STRESSWORST_1V8 lines in
    # stress.txt name them): the cross-check (tools/xcheck.tcl, xc::stress_second) recomputes
    # each value from them
    foreach g {{} 8} {
        lappend L "let stw$g = -1" "set stwa$g = stz" "set stwb$g = stz" "set stwn$g = none" "set stwq$g = none"
    }
    set L [linsert $L 0 "let stz = 0*time"]
    foreach dev $devs {
        set cl [device_class [lindex $dev 0] [lindex $dev 1]]
        set g [expr {[string match 1v8* $cl] ? "8" : ""}]
        foreach p [stress_pairs $dev] {
            lassign $p pair a b lim
            if {$a eq $b} continue
            incr i
            lassign [limit_range $lim] lo hi
            lappend L "let stv = [vexpr $a $b]"
            lappend L "let stx = vecmax(stv)"
            lappend L "let stn = vecmin(stv)"
            # stk: the value as a fraction of the limit on its own side
            if {[finite $lim]} {
                lappend L "let stk = abs(stv)/$lim"
            } else {
                lappend L "let stk = (stv ge 0)*stv/$hi + (stv lt 0)*stv/($lo)"
            }
            lappend L "let str = vecmax(stk)"
            lappend L "let stt = vecmax(time * (stk ge (str - 1e-7)))"
            lappend L "echo STRESS [lindex $dev 0] $cl $pair $lim \$&stx \$&stn \$&stt >> stress.txt"
            set va [expr {$a in {0 gnd} ? "stz" : "v($a)"}]
            set vb [expr {$b in {0 gnd} ? "stz" : "v($b)"}]
            lappend L "if str > stw$g" "let stw$g = str" "set stwa$g = \"$va\"" \
                "set stwb$g = \"$vb\"" "set stwn$g = \"[lindex $dev 0]\"" "set stwq$g = $pair" "end"
        }
    }
    lappend L "echo STRESSWORST \$stwn \$stwq >> stress.txt" "echo STRESSWORST_1V8 \$stwn8 \$stwq8 >> stress.txt" \
        "set wr_singlescale" "set wr_vecnames" "wrdata stress_worst.txt \$stwa \$stwb" "wrdata stress_worst_1v8.txt \$stwa8 \$stwb8"
    return [join $L \n]
}
# The group of a device class: the kit cells' 1.8 V devices (row stress_1v8) or the rest (row
# stress)
proc pv::stress_group {cl} { expr {[string match 1v8* $cl] ? "1v8" : "main"} }
# A pair's value v against its limit lim (a magnitude or lo:hi): {ratio bound}, ratio = v as a
# fraction of the bound on its own side (> 1: past it), bound = that bound's magnitude
proc pv::stress_ratio {v lim} {
    lassign [limit_range $lim] lo hi
    if {$v >= 0} { return [list [expr {$v / $hi}] $hi] }
    return [list [expr {$v / $lo}] [expr {-$lo}]]
}
# Read stress.txt; returns dict: count (pairs), violations, worst {path pair value limit time} (the
# value nearest or furthest past its limit, as a fraction of the limit on its side; limit: that
# bound's magnitude), classes: class -> {devices N worst {...} violations N}, groups: main|1v8 ->
# {devices N worst {...} wr ratio violations {...}} (pv::stress_group: the rows stress and
# stress_1v8). An error naming the
# cause when the file is missing, holds no STRESS line, or a STRESS line does not have its eight
# fields (STRESS path class pair limit max min time) with a known class, a valid limit and finite
# numbers (a line cut short, a word, nan).
proc pv::read_stress {file} {
    variable climits
    set viol {}
    set worst ""
    set wr -1
    set n 0
    set cls [dict create]
    set pclass [dict create]
    if {![file exists $file]} { error "no stress output $file: the bench did not run its stress check" }
    set f [open $file]
    set ln 0
    while {[gets $f l] >= 0} {
        incr ln
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "STRESS"} continue
        incr n
        if {[llength $w] != 8} { close $f; error "$file:$ln: a STRESS line with [llength $w] fields, not 8 (STRESS path class pair limit max min time): '[string range $l 0 199]'" }
        lassign $w - path cl pair lim mx mn tm
        if {![dict exists $climits $cl]} { close $f; error "$file:$ln: $path: device class '$cl' is not one of [dict keys $climits]" }
        foreach k {mx mn tm} what {max min time} {
            if {![finite [set $k]]} { close $f; error "$file:$ln: $path $pair: its $what '[set $k]' is not a finite number" }
        }
        if {[catch {limit_range $lim "$file:$ln: $path $pair: its limit"} e]} { close $f; error $e }
        lassign [stress_ratio $mx $lim] rx bx
        lassign [stress_ratio $mn $lim] rn bn
        if {$rx >= $rn} { set r $rx; set sv $mx; set b $bx } else { set r $rn; set sv $mn; set b $bn }
        set item [list $path $pair $sv $b $tm]
        if {![dict exists $cls $cl]} { dict set cls $cl [dict create devices {} worst "" wr -1 violations 0] }
        dict set cls $cl devices $path 1
        dict set pclass $path $cl
        if {$r > [dict get $cls $cl wr]} { dict set cls $cl wr $r; dict set cls $cl worst $item }
        if {$rx > 1 || $rn > 1} { dict set cls $cl violations [expr {[dict get $cls $cl violations] + 1}] }
        if {$r > $wr} { set wr $r; set worst $item }
        if {$rx > 1 || $rn > 1} { lappend viol $item }
    }
    close $f
    if {$n == 0} { error "stress output $file is empty" }
    set classes [dict create]
    # each group of classes (pv::stress_group): its devices, worst item and violations
    set groups [dict create main [dict create devices 0 worst "" wr -1 violations {}] 1v8 [dict create devices 0 worst "" wr -1 violations {}]]
    dict for {cl d} $cls {
        dict set classes $cl [dict create devices [dict size [dict get $d devices]] worst [dict get $d worst] violations [dict get $d violations]]
        set g [stress_group $cl]
        dict set groups $g devices [expr {[dict get $groups $g devices] + [dict size [dict get $d devices]]}]
        if {[dict get $d wr] > [dict get $groups $g wr]} { dict set groups $g wr [dict get $d wr]; dict set groups $g worst [dict get $d worst] }
    }
    foreach v $viol {
        set g [stress_group [dict get $pclass [lindex $v 0]]]
        dict set groups $g violations [concat [dict get $groups $g violations] [list $v]]
    }
    return [dict create count $n violations $viol worst $worst classes $classes groups $groups]
}

# ---------------------------------------------------------------- deck building
# The conditions a run folder's deck used: {corner temperature seed}, "" when it has no deck.
# The corner is the .lib section's name; the kit's process draw 'mc' with its mismatch switch on
# (.param MC_MM_SWITCH=1) is the corner mc_mm. A value the deck lacks is "".
proc pv::deck_conditions {dir} {
    set f [file join $dir deck.sp]
    if {![file exists $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h
    set lib ""; set temp ""; set seed ""
    regexp -line {^\.lib \S+ (\S+)$} $t -> lib
    regexp -line {^\.temp (\S+)$} $t -> temp
    regexp -line {seed=(\d+)} $t -> seed
    if {[regexp -line {^\.param MC_MM_SWITCH=1$} $t] && ![string match *_mm $lib]} { append lib _mm }
    return [list $lib $temp $seed]
}
# Build a run folder with .spiceinit and deck.sp for bench file at corner/temp/seed.
# Bench text: a circuit with a .control block; a line '*@stress' in the control
# block is replaced with the stress measurements of all devices in the circuit.
# Includes are written as '.include <path>' relative to the repo root in the bench
# with the token {ROOT}.
# A run folder with its .spiceinit; returns the bench's text with its tokens substituted.
proc pv::run_folder {benchfile rundir defs} {
    variable benchroot; variable spinit
    file mkdir $rundir
    file copy -force $spinit [file join $rundir .spiceinit]
    # one thread per run: ngspice starts two OpenMP threads for device evaluation unless
    # num_threads is set (OMP_NUM_THREADS is not read). The runner already fills every core
    # with runs, so a second, spin-waiting thread per run only oversubscribes the machine.
    set h [open [file join $rundir .spiceinit] a]; puts $h "set num_threads=1"; close $h
    set f [open $benchfile]; set btxt [read $f]; close $f
    set btxt [string map [list {{ROOT}} $benchroot] $btxt]
    # a token with an offset, {NAME+3u} or {NAME-0.5u}, is the token's number plus the offset
    # (the closed loop's step times after its per-corner start, {TSTEP}); a token whose value
    # is not a number cannot take one
    set out ""
    set i 0
    foreach {m k sg off} [regexp -all -inline -indices {\{([A-Z][A-Z0-9_]*)([+-])([0-9.]+[a-z]*)\}} $btxt] {
        set name [string range $btxt {*}$k]
        set base [expr {[dict exists $defs $name] ? [si [dict get $defs $name]] : ""}]
        set o [si [string range $btxt {*}$off]]
        if {$base eq "" || $o eq ""} { error "$benchfile: token [string range $btxt {*}$m]: {$name} is not a number here" }
        append out [string range $btxt $i [expr {[lindex $m 0]-1}]] [format %.10g [expr {[string range $btxt {*}$sg] eq "+" ? $base + $o : $base - $o}]]
        set i [expr {[lindex $m 1]+1}]
    }
    set btxt "$out[string range $btxt $i end]"
    foreach {k v} $defs { set btxt [string map [list "{$k}" $v] $btxt] }
    # a token no definition replaced would reach ngspice as text: refuse it here, named
    set left [lsort -unique [regexp -all -inline {\{[A-Z][A-Z0-9_]*\}} $btxt]]
    if {[llength $left]} { error "$benchfile: bench token(s) [join $left {, }] not set" }
    return $btxt
}
# The lines of a bench's .control block (without .control and .endc); "" when it has none.
proc pv::control_lines {btxt} {
    set i0 [string first "\n.control" [string tolower $btxt]]; set i1 [string first "\n.endc" [string tolower $btxt]]
    if {$i0 < 0 || $i1 < $i0} { return "" }
    return [lrange [split [string range $btxt $i0 $i1] \n] 2 end-1]
}
proc pv::build_deck {benchfile rundir corner temp {seed 1} {defs {}}} {
    variable lib
    set btxt [run_folder $benchfile $rundir $defs]
    # parse the bench and every included netlist for the stress check
    set incs [lmap {- inc} [regexp -all -inline -line {^\s*\.include\s+(\S+)} $btxt] {set inc}]
    set subs [parse_spice $btxt [parse_files $incs]]
    set devs [flatten $subs]
    # a measurement vector named like a node hides that node's waveform from every later line
    # (v(vref) after 'meas tran vref ...' is the scalar): the stress lines and the waveform
    # files would read a constant. Refuse such a bench.
    set nodes {}
    foreach inst [dict get $subs "" insts] { lappend nodes {*}[lindex $inst 1] }
    set i0 [string first "\n.control" [string tolower $btxt]]
    # the nodes of the bench's own sources and elements (the netlist before its control block)
    foreach l [split [string tolower [string range $btxt 0 [expr {$i0 < 0 ? "end" : $i0}]]] \n] {
        if {[regexp {^\s*[virc]\S*\s+(\S+)\s+(\S+)} $l -> a b]} { lappend nodes $a $b }
    }
    foreach l [control_lines [string tolower $btxt]] {
        if {[regexp {^\s*meas\S*\s+\S+\s+(\S+)} $l -> v] || [regexp {^\s*let\s+([^\s=\[]+)\s*=} $l -> v]} {
            if {$v in $nodes && $v ni {0 gnd}} { error "$benchfile: measurement vector '$v' has the name of a node: it hides v($v) from the lines after it (rename the vector)" }
        }
    }
    set stress [stress_control $devs]
    set btxt [string map [list "*@stress" $stress] $btxt]
    # A deck that does not choose its own saved vectors (no 'save' line in its control block)
    # saves only what its control block reads: every v(..) and i(..) its measurement, waveform
    # and stress lines name. With every vector kept, the gate-level logic (1706 MOSFETs, each
    # with three internal body nodes of the kit's 1.8 V models: 6000 vectors) made each control
    # line's vector lookup scan them all (the stress lines of ctrl_supply took 6.5 min, 50 s
    # with this), and the closed loop held 1.5 GB at 45 us of its (then) 89 us and
    # took 8 % longer to 30 us. Saving selects what is stored, not how it is computed.
    if {![llength [lsearch -all -regexp [control_lines $btxt] {^\s*save\s}]]} {
        set want {}
        foreach {v} [regexp -all -inline -nocase {\m[vi]\([^()]+\)} [join [control_lines $btxt] \n]] {
            dict set want [string tolower $v] 1
        }
        set sv {}
        set k 0
        foreach v [dict keys $want] {
            if {$k % 16 == 0} { lappend sv "\n+" }
            lappend sv $v
            incr k
        }
        set i0 [string first "\n.control" [string tolower $btxt]]
        set btxt "[string range $btxt 0 $i0].save[join $sv { }]\n[string range $btxt [expr {$i0 + 1}] end]"
    }
    set lines [split $btxt \n]
    set title [lindex $lines 0]
    # rshunt: 10 Tohm from every node to ground, a simulator option (not a circuit
    # element) that gives the floating middle plate of series MIM stacks a DC path,
    # as their junction-free leakage does in silicon (1 pA at 10 V). At 100 Tohm the
    # closed loop aborted at ss/27 ('Timestep too small' at 1.6 us, on the node between
    # the divider's two series reset NMOS, floating while both are off); at 10 Tohm it
    # completes and the tt/27 figures of hvgen_reg move in the fifth digit.
    # method=gear: the default trapezoidal rule rings on floating series-PMOS nodes of
    # the NOR3 gates (+-2 V spikes, a false stress violation at tt/125 and fs/27);
    # gear damps that numerical ringing.
    # klu: ngspice's KLU sparse solver for a deck of 50 devices or more. The same answers to
    # four digits (the extracted load line at tt 27 C: i_out_90 4.876 uA either way) in less
    # time: the RC-extracted pump 42 % less CPU, the closed loop 15 %, the schematic load line
    # 10 %, the gate-level logic half; the pattern bench of the driver the same; but the
    # reference, threshold and divider benches (15-25 devices) 8 % more, so they keep the default.
    # corner mc_mm: process and mismatch Monte Carlo (the kit's mc section draws process
    # only; its mismatch switch is turned on after it)
    set libsec [expr {$corner eq "mc_mm" ? "mc" : $corner}]
    set deck "$title\n.lib $lib $libsec\n"
    if {$corner eq "mc_mm"} { append deck ".param MC_MM_SWITCH=1\n" }
    append deck ".temp $temp\n.option scale=1u seed=$seed rshunt=1e13 method=gear[expr {[llength $devs] >= 50 ? " klu" : ""}]\n"
    append deck [join [lrange $lines 1 end] \n]
    set g [open [file join $rundir deck.sp] w]; puts $g $deck; close $g
    file delete -force [file join $rundir result.txt] [file join $rundir stress.txt]
    return [llength $devs]
}

# A deck that measures stored waveforms instead of simulating (tools/run.tcl -remeasure): the
# bench's control block with its tokens substituted, less its analyses, waveform writes and
# stress check, after 'load raw'. The bench's measurement lines run unchanged on the stored
# vectors (a bench that writes meas.raw writes every vector its measurement lines use).
proc pv::build_remeasure_deck {benchfile rundir raw {defs {}}} {
    set ctl [control_lines [run_folder $benchfile $rundir $defs]]
    if {![llength $ctl]} { error "$benchfile: no .control block" }
    set keep {}
    foreach l $ctl {
        if {[regexp -nocase {^\s*(tran|dc|ac|op|noise|wrdata|write|\*@stress)(\s|$)} $l]} continue
        lappend keep $l
    }
    # (ngspice -b refuses a deck without a circuit, and one without an analysis: one grounded
    # source stands in for the circuit, and the control block quits when it is done)
    set deck "remeasure [file tail $benchfile] on $raw\nVremeasure remeasure_node 0 0\n.control\nload $raw\n[join $keep \n]\nquit 0\n.endc\n.end\n"
    set g [open [file join $rundir deck.sp] w]; puts -nonewline $g $deck; close $g
    file delete -force [file join $rundir result.txt] [file join $rundir stress.txt]
}

# ---------------------------------------------------------------- parallel runner
proc pv::ncpu {} {
    if {[info exists ::env(PV_JOBS)]} { return $::env(PV_JOBS) }
    if {![catch {exec nproc} n]} { return $n }
    return 2
}
# A SPICE number with its scale suffix as a plain number (89u -> 8.9e-05); "" when it is none.
proc pv::si {v} {
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*$} $v -> m u]} {
        if {![string is double -strict $m]} { return "" }
        return [expr {$m * [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $u]]}]
    }
    return ""
}
# The expected cost of a job in seconds of one core: the first glob of tools/costs.txt (or of
# the file PV_COSTS names) that matches the job's folder (its absolute path); 10 s when none
# does. The slots serve the costliest waiting job first, so that the longest runs start first
# and never wait behind short ones. A line that does not parse is an error.
proc pv::job_cost {dir} {
    variable root; variable costs
    if {![info exists costs]} {
        set f [expr {[info exists ::env(PV_COSTS)] ? $::env(PV_COSTS) : [file join $root tools costs.txt]}]
        set h [open $f]; set t [read $h]; close $h
        set c {}
        set n 0
        foreach l [split $t \n] {
            incr n
            if {[regexp {^\s*(#|$)} $l]} continue
            if {[llength $l] != 2 || ![string is double -strict [lindex $l 1]] || [lindex $l 1] < 0} { error "$f:$n: want '<glob> <seconds>', not '$l'" }
            lappend c {*}$l
        }
        set costs $c
    }
    foreach {g s} $costs { if {[string match $g $dir]} { return $s } }
    return 10
}
# Machine-wide job slots, shared by every runner that sees the same PV_SLOTDIR (the test
# runner sets it, so that runs started side by side never put more jobs on the machine than
# PV_SLOTS, default ncpu): a job takes a slot by creating slot<i> there (atomic, O_EXCL) and
# gives it back by deleting it. Waiting jobs hold tickets, q.<rank>.<microseconds>.<pid>.<n>,
# whose names sort by cost, the costliest first (rank = 999999999 - cost), then in the order
# they were queued over all runners: the first slot that frees goes to the costliest job
# waiting, and among equal costs to the first queued. Slots and tickets of a process that is
# gone are cleared. Without PV_SLOTDIR each runner has its own ncpu slots.
proc pv::slotdir {} { expr {[info exists ::env(PV_SLOTDIR)] ? $::env(PV_SLOTDIR) : ""} }
proc pv::nslots {} {
    if {[info exists ::env(PV_SLOTS)]} { return $::env(PV_SLOTS) }
    if {![catch {exec nproc} n]} { return $n }
    return 2
}
# Is the process that holds a slot or ticket file (its pid inside) alive? A process that is gone
# or a zombie is not. A file that cannot be read or holds no pid (being written) is taken as alive
# for 3 looks in a row, then as left by a process that died while writing it: a waiting runner
# never waits for it forever.
proc pv::_alive {f} {
    variable unread
    if {[catch {set h [open $f]; set p [string trim [read $h]]; close $h}] || ![string is integer -strict $p]} {
        if {![file exists $f]} { unset -nocomplain unread($f); return 0 }
        if {[incr unread($f)] < 3} { return 1 }
        unset -nocomplain unread($f)
        return 0
    }
    unset -nocomplain unread($f)
    if {[catch {open /proc/$p/stat} h]} { return 0 }
    set st [read $h]; close $h
    expr {[lindex [split [string trim [string range $st [string last ")" $st]+2 end]]] 0] ne "Z"}
}
proc pv::ticket {{cost 10}} {
    variable nticket
    if {![info exists nticket]} { set nticket 0 }
    set rank [expr {999999999 - min(999999999, max(0, int($cost)))}]
    set f [file join [slotdir] [format "q.%09d.%020d.%08d.%06d" $rank [clock microseconds] [pid] [incr nticket]]]
    set h [open $f w]; puts $h [pid]; close $h
    return $f
}
# a slot for the ticket if it is the first waiting and a slot is free: the slot's file, else ""
proc pv::slot_take {ticket} {
    set d [slotdir]
    foreach q [lsort [glob -nocomplain -directory $d q.*]] {
        if {$q eq $ticket} break
        if {![_alive $q]} { file delete -force $q; continue }
        return ""
    }
    for {set i 0} {$i < [nslots]} {incr i} {
        set f [file join $d slot$i]
        if {[file exists $f] && ![_alive $f]} { file delete -force $f }
        if {![catch {open $f {WRONLY CREAT EXCL}} h]} { puts $h [pid]; close $h; file delete -force $ticket; return $f }
    }
    return ""
}
# cmds: list of {key dir command}: runs each shell command in its folder, at most ncpu at once
# (with PV_SLOTDIR, only in a machine-wide slot), the costliest first (pv::job_cost of its
# folder; equal costs in the order given). Returns key -> {rc 0|1 secs s out text}. progress,
# when given, is called with the done count and the running keys and folders once a minute
# while jobs run, to print one line.
proc pv::run_cmds {cmds {progress ""}} {
    variable pending
    variable running 0
    variable done [dict create]
    variable tickets {}
    variable live [dict create]
    set max [ncpu]
    set pending [lsort -decreasing -real -index 3 [lmap c $cmds {list {*}[lrange $c 0 2] [job_cost [lindex $c 1]]}]]
    if {[slotdir] ne ""} {
        file mkdir [slotdir]
        foreach c $pending { lappend tickets [ticket [lindex $c 3]] }
    }
    proc ::pv::_start {slot} {
        variable pending; variable running; variable live
        lassign [lindex $pending 0] key dir cmd
        set pending [lrange $pending 1 end]
        set t0 [clock milliseconds]
        # the shell waits for the command and then prints its exit status: the pipe reaches
        # end-of-file only when the command has ended (with 'exec cmd > log' the pipe closed
        # at once, and the blocking close waited for that one run while free slots stayed empty)
        set ch [open |[list sh -c "cd '$dir' && { $cmd ; } 2>&1; echo rc=\$?"] r]
        fconfigure $ch -blocking 0
        incr running
        dict set live $key $dir
        fileevent $ch readable [list ::pv::_done $ch $key $t0 "" $slot]
    }
    proc ::pv::_done {ch key t0 acc slot} {
        variable running; variable done; variable live
        append acc [read $ch]
        if {![eof $ch]} { fileevent $ch readable [list ::pv::_done $ch $key $t0 $acc $slot]; return }
        fconfigure $ch -blocking 1
        # failed: the pipe failed, or the shell printed no status or a non-zero one
        set rc [expr {[catch {close $ch}] || ![regexp {rc=(\d+)\s*$} $acc -> n] || $n != 0}]
        regsub {rc=\d+\s*$} $acc "" acc
        incr running -1
        dict unset live $key
        if {$slot ne ""} { file delete -force $slot }
        dict set done $key [dict create rc $rc secs [expr {([clock milliseconds]-$t0)/1000.0}] out $acc]
        set ::pv::tick 1
    }
    set nextp [expr {[clock seconds] + 60}]
    set total [llength $pending]
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $max} {
            if {[slotdir] eq ""} { _start ""; continue }
            set slot [slot_take [lindex $tickets 0]]
            if {$slot eq ""} break
            set tickets [lrange $tickets 1 end]
            _start $slot
        }
        # waiting for a slot or a job: look again in a second
        set aid [after 1000 {set ::pv::tick 1}]
        vwait ::pv::tick
        after cancel $aid
        if {$progress ne "" && [clock seconds] >= $nextp && $running} {
            {*}$progress [dict size $done] $total $live
            set nextp [expr {[clock seconds] + 60}]
        }
    }
    return $done
}
# The simulated time an ngspice run has reached (the last 'Reference value' of its log.txt)
# and the end of its transient (its deck's tran line): {reached tstop}, either "" when unknown.
proc pv::sim_reached {dir} {
    set reached ""; set tstop ""
    if {![catch {open [file join $dir log.txt]} h]} {
        seek $h 0 end
        seek $h [expr {max(0, [tell $h] - 600)}]
        set t [read $h]; close $h
        foreach l [split [string map [list \r \n] $t] \n] { if {[regexp {Reference value\s*:\s*(\S+)} $l -> v]} { set reached $v } }
    }
    if {![catch {open [file join $dir deck.sp]} h]} {
        set t [read $h]; close $h
        if {[regexp -line -nocase {^\s*tran\s+\S+\s+(\S+)} $t -> ts]} { set tstop [si $ts] }
    }
    return [list $reached $tstop]
}
# One progress line of ngspice runs: runs done of the total, and each running one's simulated
# time against its transient's end.
proc pv::sim_progress {ndone total live} {
    set parts {}
    dict for {key dir} $live {
        lassign [sim_reached $dir] r ts
        lappend parts [expr {$r ne "" && $ts ne "" ? [format "%s %.1f of %.4g us" $key [expr {$r*1e6}] [expr {$ts*1e6}]] : "$key"}]
    }
    puts "progress: $ndone of $total runs done; running: [join $parts {, }]"
    flush stdout
}
# jobs: list of {key rundir}; runs ngspice -b deck.sp in each (pv::run_cmds), printing a
# progress line a minute; returns key -> {rc secs}.
proc pv::run_jobs {jobs} {
    pv::run_cmds [lmap j $jobs {list {*}$j "OMP_NUM_THREADS=1 ngspice -b deck.sp > log.txt 2>&1"}] pv::sim_progress
}

# Did the run in dir (ngspice exit: rc from run_jobs, 0 = clean) produce a measurement?
# Returns "" for a complete run, else the reason it has no results: the first line of
# log.txt that tells of an aborted analysis (ngspice keeps the vectors up to the abort, so the
# bench's measurements would still write numbers over the partial waveform) or of a
# co-simulation model that did not load (the transient then runs without the control logic, and
# rows bounded on one side passed on its dead rail), a
# non-zero exit status (ngspice not found on PATH named as such), or a result.txt that is
# missing, empty, holds no numeric value or has a line that does not parse (pv::read_results).
# A single measurement that failed in a complete run (its line has no value) is not an
# abort: that row stays "not measured", as before; a value nan or inf is kept and its row fails
# as not a finite number.
proc pv::run_status {dir {rc 0}} {
    set log [file join $dir log.txt]
    set first ""
    if {[file exists $log]} {
        set f [open $log]
        while {[gets $f l] >= 0} {
            if {[regexp -nocase {timestep too small|simulation\(s\) aborted|doAnalyses:|fatal error|\mmemory exhausted|segmentation fault|core dumped|failed to load simulation binary} $l]} {
                # ngspice's progress lines end in a carriage return, not a new line
                set first [string trim [regsub {^.*\r} [string trimright $l \r] ""]]; break
            }
        }
        close $f
    } else {
        return "run aborted: no log.txt"
    }
    if {$first ne ""} { return "run aborted: $first" }
    if {$rc != 0} {
        set f [open $log]
        set err ""
        while {[gets $f l] >= 0} {
            # the shell could not start ngspice (not on PATH): its own message in log.txt
            if {[regexp -nocase {ngspice: (command )?not found|ngspice: No such file|can't execute 'ngspice'} $l]} {
                close $f
                return "run aborted: ngspice not found (not on PATH): [string trim $l]"
            }
            if {$err eq "" && [regexp -nocase {^\s*error} $l]} { set err ": [string trim $l]" }
        }
        close $f
        return "run aborted: ngspice exited with an error status$err"
    }
    set res [file join $dir result.txt]
    if {![file exists $res]} { return "run aborted: no result.txt" }
    if {[file size $res] == 0} { return "run aborted: result.txt is empty" }
    if {[catch {read_results $res} r opts]} {
        set ec [dict get $opts -errorcode]
        set line [expr {[lindex $ec 0] eq "PV" && [lindex $ec 1] eq "RESULTS" ? [lindex $ec 2] : "?"}]
        return "run aborted: result.txt line $line does not parse: [regsub {^.*?:\d+: does not parse: } $r {}]"
    }
    if {[dict size $r] == 0} { return "run aborted: result.txt holds no numeric value" }
    return ""
}

# Area of a laid-out cell (mm^2) from the bounding box the layout flow writes
# (build/layout/<cell>/<cell>.bbox: "bbox_um x0 y0 x1 y1"). An optional file reads that
# bounding-box file instead (the pump's area gate, pump/layout/checks.tcl). An error naming the
# cause when the file is missing (the layout flow has not built the cell), empty, not that one
# line, or a coordinate is not a finite number, or the box is empty.
proc pv::layout_area {cell {file ""}} {
    variable root
    set f [expr {$file ne "" ? $file : [file join $root build layout $cell $cell.bbox]}]
    if {![file exists $f]} { error "no bounding box $f: the layout flow has not built $cell" }
    set h [open $f]; set t [read $h]; close $h
    set w [regexp -all -inline {\S+} $t]
    if {![llength $w]} { error "bounding box $f is empty" }
    if {[llength $w] != 5 || [lindex $w 0] ne "bbox_um"} { error "bounding box $f: want 'bbox_um x0 y0 x1 y1', not '[string range [string trim $t] 0 119]'" }
    lassign $w - x0 y0 x1 y1
    foreach v [list $x0 $y0 $x1 $y1] { if {![finite $v]} { error "bounding box $f: '$v' is not a finite number" } }
    if {$x1 <= $x0 || $y1 <= $y0} { error "bounding box $f: an empty box ($x0 $y0 $x1 $y1)" }
    return [expr {($x1-$x0)*($y1-$y0)*1e-6}]
}

# The static timing of the control logic (digital/sta/run_sta.tcl, OpenSTA on the synthesised
# netlist) at each Liberty corner of the conditions' @sta_corners, run once a process into
# build/sta/<corner>: corner -> {setup_slack s hold_slack s period s crit_path_delay s ...}. A
# corner without its figures has no entries (its rows are then not measured, a failure where
# they should have been) and its reason in sta_why (corner -> reason), printed: the synthesis
# failed ("synthesis failed: ..."; no corner is timed on a stale or absent netlist), run_sta.tcl
# failed, or its result.txt is missing, empty, or lacks a finite figure. The netlist comes from
# make -C digital synth, run every time (make rebuilds it when its sources changed). A test may
# set sta_cache (and sta_why) to planted figures before the first call.
proc pv::sta_results {} {
    variable root; variable conditions; variable sta_cache; variable sta_why
    if {[info exists sta_cache]} {
        if {![info exists sta_why]} { set sta_why [dict create] }
        return $sta_cache
    }
    set sta_cache [dict create]
    set sta_why [dict create]
    set dig [file join $root digital]
    set syn ""
    # (runs of tools/run.tcl side by side: one synthesis at a time)
    file mkdir [file join $dig build]
    set lock [expr {[auto_execok flock] ne "" ? [list flock [file join $dig build synth.lock]] : ""}]
    if {[catch {exec {*}$lock make -C $dig synth 2>@1} msg]} {
        set syn "synthesis failed (make -C digital synth): [join [lrange [split [string trim $msg] \n] end-5 end] { | }]"
    } elseif {![file exists [file join $dig build pv_ctrl_gl.v]]} {
        set syn "synthesis failed: make -C digital synth wrote no digital/build/pv_ctrl_gl.v"
    }
    foreach c [dict get $conditions sta_corners] {
        if {$syn ne ""} {
            set r {}; set why $syn
        } else {
            lassign [sta_corner $c [file join $root build sta $c]] r why
        }
        dict set sta_cache $c $r
        if {$why ne ""} {
            dict set sta_why $c $why
            puts "static timing at $c failed: $why"
        }
    }
    return $sta_cache
}
# One corner's static timing into folder out: {figures ""}, or {{} reason}.
proc pv::sta_corner {c out} {
    variable root
    if {[catch {exec tclsh [file join $root digital sta run_sta.tcl] -corner $c -out $out} msg]} {
        return [list {} "run_sta.tcl -corner $c: [string trim $msg]"]
    }
    if {[catch {sta_read [file join $out result.txt]} r]} { return [list {} $r] }
    return [list $r ""]
}
# (a timing figure is finite as digital/sta/worst.tcl says: stw::finite, shared with sta.tcl)
source [file join $pv::root digital sta worst.tcl]
# The figures of a run_sta.tcl result.txt: setup_slack, hold_slack, period and crit_path_delay
# must each be there and finite; an error naming the file and the cause otherwise (a missing or
# empty file, a figure missing, not a number, NaN or infinite).
proc pv::sta_read {file} {
    if {![file exists $file]} { error "no $file" }
    if {[file size $file] == 0} { error "$file is empty" }
    if {[catch {read_results $file} r]} { error "$file: $r" }
    foreach k {setup_slack hold_slack period crit_path_delay} {
        if {![dict exists $r $k]} { error "$file has no $k (a line '$k <seconds>')" }
        set v [dict get $r $k]
        if {![stw::finite $v]} {
            error "$file: $k '$v' is not a finite number"
        }
    }
    return $r
}
# The worst (least) of figure m over the corners of sta_results: {value corner ""}, the first
# corner of the least value; {"" corner reason} when a corner has no such figure (the reason
# names the corner and why), {"" "" reason} when there is no corner.
proc pv::sta_worst {m} {
    variable sta_why
    set res [sta_results]
    if {![dict size $res]} { return [list "" "" "static timing: no corner (@sta_corners)"] }
    set v ""; set wc ""
    dict for {c rr} $res {
        if {![dict exists $rr $m]} {
            set why [expr {[info exists sta_why] && [dict exists $sta_why $c] ? [dict get $sta_why $c] : "no $m in its result"}]
            return [list "" $c "static timing at $c: $why"]
        }
        set x [dict get $rr $m]
        if {![stw::finite $x]} {
            return [list "" $c "static timing at $c: $m '$x' is not a finite number"]
        }
        if {$v eq "" || $x < $v} { set v $x; set wc $c }
    }
    return [list $v $wc ""]
}
# The verdict of an @sta row and its detail, naming the corner: {PASS|FAIL|"NOT MEASURED" detail}
proc pv::sta_verdict {r} {
    set m [dict get $r measure]
    lassign [sta_worst $m] v c why
    if {$v eq ""} { return [list "NOT MEASURED" "[dict get $r id]: not measured: $why"] }
    set j [judge $r $v]
    return [list $j "[dict get $r id]: worst $m [format %.4g $v] s at $c (limits [dict get $r min] .. [dict get $r max]): $j"]
}

# The hand analysis's predictions (build/analysis/predictions.txt, analysis/hand_analysis.tcl:
# '<row> <value in SI units>' a line): dict row -> value. An error naming the cause when the file
# is missing (the hand analysis has not run), empty, or a line is not a row's name and a finite
# number, or names a row twice.
proc pv::read_predictions {file} {
    if {![file exists $file]} { error "no predictions $file: the hand analysis (analysis/hand_analysis.tcl) has not written them" }
    set h [open $file]
    set pred [dict create]
    set n 0
    while {[gets $h l] >= 0} {
        incr n
        if {[regexp {^\s*(#|$)} $l]} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 2 || ![regexp {^[A-Za-z_]\w*$} [lindex $w 0]] || ![finite [lindex $w 1]]} {
            close $h
            error "$file:$n: does not parse: '[string range $l 0 119]' (want '<row> <finite number>')"
        }
        if {[dict exists $pred [lindex $w 0]]} { close $h; error "$file:$n: row [lindex $w 0] predicted twice" }
        dict set pred {*}$w
    }
    close $h
    if {![dict size $pred]} { error "predictions $file hold no line (empty)" }
    return $pred
}

# The value of a spec row in one column of a result set (column -> bench -> name -> value):
# the sum over every bench for the stress row ('*'), the layout bounding box ('@layout_area'),
# the netlist footprint of the pump ('@footprint', from netlist file pumpnet), the worst static
# timing slack of the control logic over its Liberty corners ('@sta'), else the bench's
# measurement; "" when it was not measured there. The layout's bounding box that is missing or
# does not parse is an error naming the cause (pv::layout_area).
proc pv::row_value {r res cn pumpnet} {
    set b [dict get $r bench]; set m [dict get $r measure]
    switch -- $b {
        * {
            if {![dict exists $res $cn]} { return "" }
            set v 0
            dict for {bb rr} [dict get $res $cn] { if {[dict exists $rr $m]} { set v [expr {$v + [dict get $rr $m]}] } }
            return $v
        }
        @layout_area { return [layout_area $m] }
        @mc_rail {
            # the regulated rail of a Monte Carlo seed: its trip plus the loop's overshoot
            # at that corner without mismatch (tools/run.tcl writes it as reg_trip's hv_rail)
            if {[dict exists $res $cn reg_trip $m]} { return [dict get $res $cn reg_trip $m] }
            return ""
        }
        @footprint {
            set fp [footprint [parse_files $pumpnet] pv_pump_core]
            return [expr {[dict get $fp total]*1e-6}]
        }
        @sta {
            # the control logic's static timing: the worst (least) over the Liberty corners
            # @sta_corners (pv::sta_worst, which names its corner); "" when a corner has none
            # (sta_results printed why)
            return [lindex [sta_worst $m] 0]
        }
    }
    if {[dict exists $res $cn $b $m]} { return [dict get $res $cn $b $m] }
    return ""
}

# ---------------------------------------------------------------- the kit left as it is
# A snapshot of a folder tree (the process kit, $PDK_ROOT): one line a file or folder, its path,
# type, size and modification time, sorted. Nothing the project runs may write under the kit; a
# test takes one before and one after. An error when the folder is missing or find fails.
proc pv::tree_snapshot {dir} {
    if {![file isdirectory $dir]} { error "no folder $dir" }
    set out [exec find $dir -printf "%P %y %s %T@\n"]
    set l [lsort [split [string trim $out] \n]]
    if {[llength $l] < 2} { error "find listed nothing under $dir" }
    return $l
}
# what changed between two snapshots: a list of "+ line" (new or changed), "- line" (gone or
# changed); empty when they are the same
proc pv::tree_diff {a b} {
    set A [dict create]; foreach l $a { dict set A $l 1 }
    set B [dict create]; foreach l $b { dict set B $l 1 }
    set d {}
    foreach l $a { if {![dict exists $B $l]} { lappend d "- $l" } }
    foreach l $b { if {![dict exists $A $l]} { lappend d "+ $l" } }
    return $d
}

# ---------------------------------------------------------------- the unmet list kept true
# Tracked files of the repository (git ls-files; all files under root when it is not a git
# checkout), relative paths.
proc pv::tracked_files {} {
    variable root
    if {![catch {exec git -C $root ls-files} out]} { return [split [string trim $out] \n] }
    set out {}
    set dirs [list $root]
    while {[llength $dirs]} {
        set d [lindex $dirs 0]; set dirs [lrange $dirs 1 end]
        foreach f [glob -nocomplain -directory $d *] {
            if {[file isdirectory $f]} { if {[file tail $f] ni {build .git}} { lappend dirs $f } } \
            else { lappend out [string range $f [string length $root]+1 end] }
        }
    }
    return $out
}
# A copy of the repository's tracked files in folder dest (emptied first) with planted design
# faults applied: each a unified diff (paths from the repository's top, a/ and b/ prefixes)
# applied with 'patch' and no fuzz (every context line must match: a patch whose context has
# drifted could otherwise land in the wrong place). A patch that does not apply is an error
# (nothing is judged on a copy it did not change). Returns dest.
proc pv::patched_copy {dest patches} {
    variable root
    file delete -force $dest
    foreach f [tracked_files] {
        # (a tracked file deleted in the working tree is not copied)
        if {![file exists [file join $root $f]]} continue
        file mkdir [file dirname [file join $dest $f]]
        file copy [file join $root $f] [file join $dest $f]
    }
    foreach p $patches {
        if {[catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -r - -d $dest -i [file normalize $p]} e]} {
            error "patch $p does not apply: $e"
        }
    }
    return $dest
}
# The text of a tracked file, read once per process (the truth check reads every netlist and
# script once for all entries, not once an entry)
proc pv::tracked_text {f} {
    variable root; variable ttext
    if {![info exists ttext($f)]} { set h [open [file join $root $f]]; set ttext($f) [read $h]; close $h }
    return $ttext($f)
}
# Does the thing a 'not built' entry (file, cell, subckt or fault) names exist now? Returns the
# evidence (a path) when it does, "" when it does not; row and bench entries are judged against
# the runs (tests/run_tests.tcl) and return "" here.
proc pv::built_evidence {where tracked} {
    variable root
    lassign $where form name
    switch -- $form {
        file { return [expr {[file exists [file join $root $name]] ? $name : ""}] }
        cell {
            foreach f $tracked {
                if {[regexp "(^|/)layout/(.*/)?[string map {. \\.} $name](\\.|/)" $f]} { return $f }
            }
        }
        subckt {
            foreach f $tracked {
                if {![regexp {\.(spice|sp|cir|inc|cdl)$} $f]} continue
                if {[regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $name](\\s|$)" [tracked_text $f]]} { return $f }
            }
        }
        xcheck {
            set xf [file join $root spec xcheck.txt]
            if {[file exists $xf]} {
                set h [open $xf]; set t [read $h]; close $h
                if {[regexp -line "^\\s*[string map {. \\.} $name]\\s*\\|" $t]} { return spec/xcheck.txt }
            }
        }
        fault {
            # a patch of that name in tests/faults, or a Tcl script that names it
            foreach f $tracked {
                if {$f eq "tests/faults/$name.patch"} { return $f }
                if {![string match *.tcl $f]} continue
                if {[regexp "\\m[string map {. \\.} $name]\\M" [tracked_text $f]]} { return $f }
            }
        }
    }
    return ""
}
# Print the unmet list (used by the test runner and by .ci/run when the runner died early).
proc pv::print_unmet {} {
    variable unmetfile
    if {[catch {read_unmet $unmetfile} e]} { puts "unmet list unreadable: $e"; return }
    foreach l [format_unmet $e] { puts $l }
}
