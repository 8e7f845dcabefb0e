# peakvolt cross-checks: every reported figure measured a second, independent way.
#
# The benches measure with ngspice 'meas'/'let' lines; this file measures the same figures
# again with code that shares nothing with them: waveform figures are recomputed from the
# bench's own waveform files (wrdata: own reader, own crossing search with linear
# interpolation, own trapezoid average, own extremes), and the figures of the small benches
# come from a second analysis in the same deck (a DC sweep against a transient, an AC or a
# fit against a two-point difference) evaluated here. spec/xcheck.txt names, for each row
# of spec/spec.txt, the second measurement, its tolerance and the sign of the quantity.
#
# Contract of a bench's second measurement: proc xc::bench_<bench> {dir} returns a dict
# measure-name -> value (the names of spec.txt's 'measure' column) computed from the files
# that the bench wrote into its run folder dir. A name it cannot compute is left out (the
# comparison then fails as 'no second value').
# Used by tools/run.tcl (after every run), tests/run_tests.tcl and tools/datasheet.tcl.
package require Tcl 8.6
namespace eval xc {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable table [file join $root spec xcheck.txt]
}

# ---------------------------------------------------------------- the table
# spec/xcheck.txt: 'row | second | tolerance | sign | how'
#   second     <bench>:<name>  the value xc::bench_<bench> computes under <name>
#   tolerance  'abs A', 'rel R' or 'abs A rel R': |primary - second| <= max(A, R*|primary|)
#   sign       + (the quantity is positive: primary and second must be > 0), 0+ (>= 0),
#              - (negative), +- (either sign is physical; the row bounds both sides)
#   how        the method in words (printed in the datasheet)
# '@hand | row | lo hi | how' lines: the hand analysis's prediction of a row, whose ratio to
# the simulated value at tt 27 C must lie in lo..hi.
# Returns dict rows -> row -> dict(second bench name tol_abs tol_rel sign how), hand -> row -> dict(lo hi how)
proc xc::read_table {{file ""}} {
    variable table
    if {$file eq ""} { set file $table }
    set rows [dict create]; set hand [dict create]
    if {[catch {open $file} f]} { error "cross-check table $file: cannot be read: $f" }
    set n 0
    while {[gets $f l] >= 0} {
        incr n
        if {[regexp {^\s*(#|$)} $l]} continue
        set c [lmap x [split $l |] {string trim $x}]
        if {[lindex $c 0] eq "@hand"} {
            if {[llength $c] != 4} { error "$file:$n: expected '@hand | row | lo hi | how'" }
            lassign $c - id band how
            if {[llength $band] != 2 || ![finite [lindex $band 0]] || ![finite [lindex $band 1]]
                || [lindex $band 0] >= [lindex $band 1]} { close $f; error "$file:$n: band must be 'lo hi' (finite numbers) with lo < hi, not '$band'" }
            if {[dict exists $hand $id]} { error "$file:$n: @hand $id given twice" }
            dict set hand $id [dict create lo [lindex $band 0] hi [lindex $band 1] how $how]
            continue
        }
        # four fields, then the method in words (which may hold '|')
        if {[llength $c] < 5} { error "$file:$n: expected 'row | second | tolerance | sign | how', got [llength $c] columns" }
        lassign $c id second tol sign
        set how [string trim [join [lrange [split $l |] 4 end] |]]
        if {[dict exists $rows $id]} { error "$file:$n: row $id given twice" }
        if {![regexp {^(\w+):(\w+)$} $second -> b m]} { error "$file:$n: second must be <bench>:<name>, not '$second'" }
        set ta 0.0; set tr 0.0
        set w [regexp -all -inline {\S+} $tol]
        if {![llength $w] || [llength $w] % 2} { error "$file:$n: tolerance must be 'abs A', 'rel R' or 'abs A rel R'" }
        foreach {k v} $w {
            if {![finite $v] || $v < 0} { close $f; error "$file:$n: tolerance '$v' is not a finite number >= 0" }
            switch -- $k { abs { set ta $v } rel { set tr $v } default { error "$file:$n: tolerance kind '$k' (abs or rel)" } }
        }
        if {$ta == 0 && $tr == 0} { error "$file:$n: a zero tolerance" }
        if {$sign ni {+ 0+ - +-}} { error "$file:$n: sign must be +, 0+, - or +-, not '$sign'" }
        if {$how eq ""} { error "$file:$n: row $id: say how the second value is measured" }
        dict set rows $id [dict create second $second bench $b name $m tol_abs $ta tol_rel $tr sign $sign how $how]
    }
    close $f
    if {![dict size $rows]} { error "$file: no cross-check line (an empty table)" }
    return [dict create rows $rows hand $hand]
}

# a finite number written in decimal (nan, inf, 1e400, words are not)
proc xc::finite {v} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $v]} { return 0 }
    expr {abs(double($v)) <= 1.7976931348623157e308}
}
# One comparison: primary (the bench's meas), second (this file's), an entry of the table.
# Returns {verdict tolerance why}: verdict PASS or FAIL.
proc xc::compare {primary second e} {
    if {$primary eq ""} { return [list FAIL "" "no primary value"] }
    if {$second eq ""} { return [list FAIL "" "no second value"] }
    # every comparison with NaN is false: a value that is not a finite number fails
    foreach v [list $primary $second] w {primary second} {
        if {![finite $v]} { return [list FAIL "" "the $w value '$v' is not a finite number"] }
    }
    set tol [expr {max([dict get $e tol_abs], [dict get $e tol_rel]*abs($primary))}]
    switch -- [dict get $e sign] {
        + { if {$primary <= 0 || $second <= 0} { return [list FAIL $tol "sign: must be > 0"] } }
        0+ { if {$primary < 0 || $second < 0} { return [list FAIL $tol "sign: must be >= 0"] } }
        - { if {$primary >= 0 || $second >= 0} { return [list FAIL $tol "sign: must be < 0"] } }
    }
    if {abs($primary - $second) > $tol} { return [list FAIL $tol "differ by more than the tolerance"] }
    return [list PASS $tol ""]
}
# A row's comparisons at each column of a run (tools/run.tcl): pcs is a list {column primary
# second ...}, e the row's entry of the table. Returns one {column primary second verdict
# tolerance why} a column, in the order given (xc::compare at each).
proc xc::compare_columns {pcs e} {
    set out {}
    foreach {cn p s} $pcs {
        lassign [compare $p $s $e] v tol why
        lappend out [list $cn $p $s $v $tol $why]
    }
    return $out
}

# ---------------------------------------------------------------- waveform files
# A file written by ngspice's wrdata with wr_singlescale and wr_vecnames: a header line of
# vector names (the scale first), then one line of numbers a point. Returns a dict
# name -> list of values (names as written, lower case); an error when the file is missing,
# empty or ragged.
proc xc::read_wave {file} {
    if {![file exists $file]} { error "no waveform file $file" }
    set f [open $file]; set data [read $f]; close $f
    set nl [string first \n $data]
    set names [string tolower [regexp -all -inline {\S+} [string range $data 0 $nl]]]
    set nc [llength $names]
    set nums [regexp -all -inline {\S+} [string range $data $nl end]]
    if {$nc < 2 || [llength $nums] < 2*$nc} { error "waveform file $file is empty" }
    if {[llength $nums] % $nc} { error "waveform file $file: [llength $nums] values for $nc names (a ragged line)" }
    # one column a pass: lmap over rows of nc values, keeping the i-th
    set vars [lmap n $names {string cat c[incr k]}]
    set out [dict create]
    set i 0
    foreach n $names {
        dict set out $n [lmap $vars $nums [list set [lindex $vars $i]]]
        incr i
    }
    return $out
}
# the column of a waveform (error naming the file's columns when absent)
proc xc::col {w name} {
    if {![dict exists $w $name]} { error "waveform has no vector $name (it has: [dict keys $w])" }
    return [dict get $w $name]
}
# index of the first point with t >= t0 (binary search; t ascending)
proc xc::index {t t0} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {[lindex $t $hi] < $t0} { return [expr {$hi + 1}] }
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] < $t0} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}
# value at time t0, linear between points
proc xc::at {t v t0} {
    set i [index $t $t0]
    if {$i >= [llength $t]} { return [lindex $v end] }
    if {$i == 0} { return [lindex $v 0] }
    set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
    set va [lindex $v [expr {$i-1}]]; set vb [lindex $v $i]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb-$va)*($t0-$ta)/($tb-$ta)}]
}
# the points of a window t0..t1, with the values at both ends interpolated: {ts vs}
proc xc::window {t v t0 t1} {
    if {$t1 <= $t0} { error "window $t0..$t1 is empty" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} { error "window $t0..$t1 outside the waveform ([lindex $t 0]..[lindex $t end])" }
    # the points strictly inside, then both ends interpolated
    set i0 [index $t $t0]; set i1 [index $t $t1]
    if {[lindex $t $i0] == $t0} { incr i0 }
    set ts [concat [list $t0] [lrange $t $i0 [expr {$i1-1}]] [list $t1]]
    set vs [concat [list [at $t $v $t0]] [lrange $v $i0 [expr {$i1-1}]] [list [at $t $v $t1]]]
    return [list $ts $vs]
}
# time average over t0..t1 (trapezoid rule)
proc xc::mean {t v t0 t1} {
    lassign [window $t $v $t0 $t1] ts vs
    set s 0.0
    set tp [lindex $ts 0]; set vp [lindex $vs 0]
    foreach ti [lrange $ts 1 end] vi [lrange $vs 1 end] {
        set s [expr {$s + 0.5*($vi+$vp)*($ti-$tp)}]
        set tp $ti; set vp $vi
    }
    return [expr {$s/($t1-$t0)}]
}
proc xc::top {t v t0 t1} { lassign [window $t $v $t0 $t1] ts vs; tcl::mathfunc::max {*}$vs }
proc xc::bottom {t v t0 t1} { lassign [window $t $v $t0 $t1] ts vs; tcl::mathfunc::min {*}$vs }
# the greatest and the least of a list of numbers; an error for an empty list or an item that is
# not a number (NaN included: tcl::mathfunc::max and min refuse it)
proc xc::greatest {values} {
    if {![llength $values]} { error "no value to take the greatest of" }
    tcl::mathfunc::max {*}$values
}
proc xc::least {values} {
    if {![llength $values]} { error "no value to take the least of" }
    tcl::mathfunc::min {*}$values
}
# the greatest magnitude |v| over t0..t1 (the points of the window)
proc xc::top_abs {t v t0 t1} {
    lassign [window $t $v $t0 $t1] ts vs
    greatest [lmap x $vs {expr {abs($x)}}]
}
# a running worst: the entry key of the dict in the caller's variable dictVar becomes value when
# value is greater; a value that is not a number (NaN, empty) is an error, never passed over
proc xc::keep_greatest {dictVar key value} {
    upvar 1 $dictVar d
    if {![string is double -strict $value] || $value != $value} { error "$key: '$value' is not a number" }
    if {$value > [dict get $d $key]} { dict set d $key $value }
}
# the n-th crossing of level in direction dir (rise or fall) after tmin, linear between
# points; "" when there is none
proc xc::crossing {t v level dir {n 1} {tmin 0}} {
    set i [index $t $tmin]
    if {$i == 0} { set i 1 }
    set k 0
    set len [llength $t]
    for {} {$i < $len} {incr i} {
        set va [lindex $v [expr {$i-1}]]; set vb [lindex $v $i]
        set hit [expr {$dir eq "rise" ? ($va < $level && $vb >= $level) : ($va > $level && $vb <= $level)}]
        if {!$hit} continue
        set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
        set tc [expr {$ta + ($level-$va)*($tb-$ta)/($vb-$va)}]
        if {$tc < $tmin} continue
        if {[incr k] == $n} { return $tc }
    }
    return ""
}
# every crossing of level, in one pass: a list of {time dir}, dir 1 rising and 0 falling, linear
# between points
proc xc::crossings {t v level} {
    set out {}
    set va [lindex $v 0]; set ta [lindex $t 0]
    foreach tb [lrange $t 1 end] vb [lrange $v 1 end] {
        if {($va < $level && $vb >= $level) || ($va > $level && $vb <= $level)} {
            lappend out [list [expr {$ta + ($level-$va)*($tb-$ta)/($vb-$va)}] [expr {$vb > $va}]]
        }
        set va $vb; set ta $tb
    }
    return $out
}
# the time of v's last falling crossing of level after tmin and up to tmax (linear between points):
# when a signal last came down through level; tmax itself when v is still above level at the last
# point up to tmax; "" when it never was above it there
proc xc::last_fall {t v level tmin tmax} {
    set last ""
    foreach c [crossings $t $v $level] { lassign $c tc up; if {$tc > $tmin && $tc <= $tmax && !$up} { set last $tc } }
    # the last point up to tmax
    set i [index $t $tmax]
    if {$i >= [llength $t] || [lindex $t $i] > $tmax} { incr i -1 }
    if {$i >= 0 && [lindex $v $i] > $level} { set last $tmax }
    return $last
}
# element-wise a - b
proc xc::sub {a b} { lmap x $a y $b {expr {$x - $y}} }
# least-squares slope of v against t over t0..t1 (the points of the window)
proc xc::slope {t v t0 t1} {
    lassign [window $t $v $t0 $t1] ts vs
    set n [llength $ts]
    set st 0.0; set sv 0.0
    foreach x $ts y $vs { set st [expr {$st+$x}]; set sv [expr {$sv+$y}] }
    set mt [expr {$st/$n}]; set mv [expr {$sv/$n}]
    set sxy 0.0; set sxx 0.0
    foreach x $ts y $vs { set sxy [expr {$sxy+($x-$mt)*($y-$mv)}]; set sxx [expr {$sxx+($x-$mt)**2}] }
    return [expr {$sxy/$sxx}]
}

# The points of a pwl source in a deck (the run folder's deck.sp): {t v t v ...}, numbers with
# SPICE suffixes evaluated; error when the source is not there.
proc xc::si {s} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnumk]?)[a-z]*$} $s -> m u]} { error "not a number: $s" }
    return [expr {$m * [dict get {"" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $u]]}]
}
proc xc::pwl {deckfile src} {
    set f [open $deckfile]; set txt [read $f]; close $f
    set txt [regsub -all {\n\+} $txt " "]
    if {![regexp -nocase -line "^$src\\s+\\S+\\s+\\S+\\s+pwl\\s*\\((\[^)\]*)\\)" $txt -> pts]} { error "$deckfile: no pwl source $src" }
    return [lmap x [regexp -all -inline {\S+} $pts] {si $x}]
}
# times at which a pwl leaves value a for value b (start of each such ramp)
proc xc::pwl_steps {pts a b} {
    set out {}
    set tp ""; set vp ""
    foreach {t v} $pts {
        if {$vp ne "" && abs($vp-$a) <= 1e-9*max(1.0,abs($a)) && abs($v-$b) <= 1e-9*max(1.0,abs($b))} { lappend out $tp }
        set tp $t; set vp $v
    }
    return $out
}

# A run's comparisons as run.tcl writes them (xsummary.txt: row column figure second tolerance
# verdict; '-' = none): dict row -> column -> {figure second tolerance verdict}
proc xc::read_xsummary {file {d {}}} {
    if {![file exists $file]} { return $d }
    set f [open $file]
    while {[gets $f l] >= 0} {
        if {[llength $l] < 6} continue
        lassign $l id cn p s tol v
        dict set d $id $cn [lmap y [list $p $s $tol $v] {if {$y eq "-"} { string cat } else { set y }}]
    }
    close $f
    return $d
}

# A row's comparisons over the columns of a run (dict column -> {figure second tolerance
# verdict}, as xc::read_xsummary gives them): {n nfail q}, q the largest |second - figure| /
# tolerance over the columns that have all three (0.0 for none). The datasheet's cross-check cell.
proc xc::tally {cc} {
    set n 0; set nf 0; set q 0.0
    dict for {cn x} $cc {
        lassign $x p s tol v
        incr n
        if {$v ne "PASS"} { incr nf }
        if {$p ne "" && $s ne "" && $tol ne "" && $tol > 0} { set q [expr {max($q, abs($s-$p)/$tol)}] }
    }
    return [list $n $nf $q]
}

# The comparison that differs most: items is a list of {key figure second tolerance}; returns
# {key q} of the item with the largest |second - figure| / tolerance (the first of equals) among
# those that have all three and a tolerance > 0, {"" ""} when none has. The datasheet's column
# "largest difference" over the columns and forms of a row.
proc xc::largest {items} {
    set best ""; set bq -1
    foreach x $items {
        lassign $x key p s tol
        if {$p eq "" || $s eq "" || $tol eq "" || $tol <= 0} continue
        set q [expr {abs($s - $p)/$tol}]
        if {$q > $bq} { set bq $q; set best $key }
    }
    return [expr {$bq < 0 ? [list "" ""] : [list $best $bq]}]
}

# ---------------------------------------------------------------- stress: the worst case again
# The harness's stress lines (tools/pv.tcl, pv::stress_control) name the worst pair of a run
# (STRESSWORST path pair in stress.txt) and write its two terminal waveforms to
# stress_worst.txt. Here its value is recomputed from those waveforms: the difference of the
# two columns at every point, the one that is the largest fraction of the limit on its own side
# (a magnitude, or a signed range lo:hi as the 1.8 V devices' Vbs), with its sign. Returns dict
# path pair value limit, or dict error.
proc xc::stress_second {dir {group main}} {
    set sf [file join $dir stress.txt]
    if {![file exists $sf]} { return [dict create error "no stress.txt"] }
    set f [open $sf]; set txt [read $f]; close $f
    # the group of classes: main (row stress: STRESSWORST, stress_worst.txt) or 1v8 (row
    # stress_1v8, the kit cells' 1.8 V devices: STRESSWORST_1V8, stress_worst_1v8.txt)
    lassign [expr {$group eq "1v8" ? {STRESSWORST_1V8 stress_worst_1v8.txt} : {STRESSWORST stress_worst.txt}}] key wf
    if {![regexp -line "^$key (\\S+) (\\S+)\\s*\$" $txt -> path pair] || $path eq "none"} { return [dict create error "no $key line"] }
    set lim ""
    foreach l [split $txt \n] { if {[lindex $l 0] eq "STRESS" && [lindex $l 1] eq $path && [lindex $l 3] eq $pair} { set lim [lindex $l 4] } }
    if {$lim eq ""} { return [dict create error "worst pair $path $pair has no STRESS line"] }
    # the limit: a magnitude L or a signed range lo:hi (each side judged against its own bound),
    # read as the harness reads it (pv::limit_range)
    if {[catch {pv::limit_range $lim "worst pair $path $pair: limit"} r]} { return [dict create error $r] }
    lassign $r lo hi
    if {[catch {read_wave [file join $dir $wf]} w]} { return [dict create error $w] }
    set names [dict keys $w]
    if {[llength $names] != 3} { return [dict create error "$wf has [llength $names] columns, not 3"] }
    set best 0.0
    set br -1.0
    foreach a [dict get $w [lindex $names 1]] b [dict get $w [lindex $names 2]] {
        set d [expr {$a - $b}]
        set r [expr {$d >= 0 ? $d / $hi : $d / $lo}]
        if {$r > $br} { set br $r; set best $d }
    }
    return [dict create path $path pair $pair value $best limit $lim]
}

# ---------------------------------------------------------------- the benches' second measurements
# second values of a run: xc::bench_<bench> if it exists; {} otherwise. Errors become an
# empty dict and a message in ::xc::why($dir).
proc xc::second {bench dir} {
    variable why
    if {[info procs ::xc::bench_$bench] eq ""} { return {} }
    if {[catch {bench_$bench $dir} d]} { set why($dir) $d; return {} }
    return $d
}
# each block's second measurements live beside its benches: <block>/bench/xcheck.tcl
foreach f [lsort [glob -nocomplain [file join $xc::root * bench xcheck.tcl]]] { source $f }
