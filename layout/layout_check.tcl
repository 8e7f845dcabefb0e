#!/usr/bin/env tclsh
# Layout check of the layout flow (every block): reads a GDS (the layout itself, not the drawing
# scripts) and confirms the rings and ties the schematic's devices need:
#   -stages  around every pump stage (each instance of pv_cts, or the cell itself
#            when it is the top; at least one, as many as the netlist has): its deep n-well, an
#            n-tap ring (well tie) closing around the stage's n-well inside it, and a p-tap guard
#            ring closing around the n-well outside it;
#   -wells   every n-well (each n-well rectangle not inside another) with an n-tap ring inside
#            it and a p-tap guard ring outside it, as many n-wells as the netlist's p-channel
#            devices have body nets, every p-diffusion inside an n-well, and the n-channel
#            devices on the substrate inside a closed p-tap ring;
#   always   every n-channel device whose body is not VSS (the pump's pull-ups) in an isolated
#            p-well: body ring, deep n-well with its n-well ring and tie, guard ring; as many as
#            the netlist has.
# A ring counts as present when, on each of the four sides of the box it surrounds, the tap
# shapes of the right type in a band along that side cover the full side.
# usage: tclsh layout/layout_check.tcl file.gds top netlist ?-stages? ?-wells?
# Prints a FAIL line for each missing ring, a summary last; exit 1 on any failure, and when
# the GDS, its top cell or the netlist cannot be read.
namespace eval gds {}
# ---- minimal GDSII reader: structures with boundaries/boxes and srefs/arefs
proc gds::real8 {b} {
    binary scan $b cu1cu7 e m
    set sign [expr {$e & 0x80 ? -1 : 1}]
    set exp [expr {($e & 0x7f) - 64}]
    set mant 0.0
    foreach byte $m { set mant [expr {$mant*256.0 + $byte}] }
    return [expr {$sign * $mant / pow(2,56) * pow(16,$exp)}]
}
proc gds::read {file} {
    variable S
    set f [open $file rb]; set data [::read $f]; close $f
    set pos 0; set n [string length $data]
    set cur ""; set el ""
    array unset S
    set S(dbu) 0.001
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucucu len rt dt
        if {$len < 4} break
        if {$pos + $len > $n} { error "$file: cut in the middle of a record" }
        set body [string range $data [expr {$pos+4}] [expr {$pos+$len-1}]]
        incr pos $len
        switch -- $rt {
            3 { set S(dbu) [real8 [string range $body 8 15]] }
            6 { set cur [string trimright $body "\0"]; lappend S(cells) $cur; set S($cur,b) {}; set S($cur,r) {} }
            8 - 45 { set el [dict create kind b layer 0 dt 0] }
            9 - 12 { set el [dict create kind x] }
            10 { set el [dict create kind s name "" mag 1.0 angle 0.0 refl 0] }
            11 { set el [dict create kind a name "" mag 1.0 angle 0.0 refl 0] }
            13 { dict set el layer [expr {[binary scan $body S v] ? $v : 0}] }
            14 - 46 { binary scan $body S v; dict set el dt $v }
            18 { dict set el name [string trimright $body "\0"] }
            26 { binary scan $body Su v; dict set el refl [expr {($v & 0x8000) != 0}] }
            27 { dict set el mag [real8 $body] }
            28 { dict set el angle [real8 $body] }
            19 { binary scan $body SS c r; dict set el cols $c; dict set el rows $r }
            16 { binary scan $body I* xy; dict set el xy $xy }
            17 {
                if {$el ne "" && $cur ne ""} {
                    set k [dict get $el kind]
                    if {$k eq "b"} { lappend S($cur,b) $el } elseif {$k in {s a}} { lappend S($cur,r) $el }
                }
                set el ""
            }
            7 { set cur "" }
            4 { set S(endlib) 1 }
        }
    }
    # a file cut short has no ENDLIB record: not a layout to pass
    if {![info exists S(endlib)]} { error "$file: no ENDLIB record (cut short?)" }
}
# transform point by (refl, angle, dx, dy)
proc gds::xf {x y t} {
    lassign $t refl ang dx dy
    if {$refl} { set y [expr {-$y}] }
    switch -- [expr {int(round($ang)) % 360}] {
        0 { set X $x; set Y $y }
        90 { set X [expr {-$y}]; set Y $x }
        180 { set X [expr {-$x}]; set Y [expr {-$y}] }
        270 { set X $y; set Y [expr {-$x}] }
    }
    return [list [expr {$X+$dx}] [expr {$Y+$dy}]]
}
proc gds::compose {t1 t2} {
    # apply t1 (inner) then t2 (outer)
    lassign $t1 r1 a1 dx1 dy1
    lassign $t2 r2 a2 dx2 dy2
    lassign [xf $dx1 $dy1 $t2] nx ny
    set r [expr {$r1 ^ $r2}]
    set a [expr {$r2 ? (360 - $a1 + $a2) : ($a1 + $a2)}]
    return [list $r [expr {fmod($a,360)}] $nx $ny]
}
# flat list of {layer dt x1 y1 x2 y2} (bounding boxes of boundaries) of cell under t
proc gds::flat {cell t {filter {}}} {
    variable S
    set out {}
    foreach e $S($cell,b) {
        set key "[dict get $e layer]/[dict get $e dt]"
        if {$filter ne "" && [lsearch $filter $key] < 0} continue
        set xs {}; set ys {}
        foreach {x y} [dict get $e xy] { lassign [xf $x $y $t] X Y; lappend xs $X; lappend ys $Y }
        lappend out [list $key [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    foreach r $S($cell,r) {
        lassign [dict get $r xy] x y
        set tr [compose [list [dict get $r refl] [dict get $r angle] $x $y] $t]
        lappend out {*}[flat [dict get $r name] $tr $filter]
    }
    return $out
}
# stages: {cellname transform} for every instance of pv_cts* under top
proc gds::stages {cell t} {
    variable S
    set out {}
    if {[string match pv_cts* $cell]} { return [list [list $cell $t]] }
    foreach r $S($cell,r) {
        lassign [dict get $r xy] x y
        set tr [compose [list [dict get $r refl] [dict get $r angle] $x $y] $t]
        lappend out {*}[stages [dict get $r name] $tr]
    }
    return $out
}
# does the union of intervals cover [a,b]?
proc covers {ivs a b} {
    set ivs [lsort -real -index 0 $ivs]
    set reach $a
    foreach iv $ivs {
        lassign $iv lo hi
        if {$lo > $reach + 1} { break }
        if {$hi > $reach} { set reach $hi }
    }
    return [expr {$reach >= $b - 1}]
}
# ring of tap rects around box (x1 y1 x2 y2) in a band [din,dout] from the box edge
# (positive = outside). Returns list of missing sides.
proc ring_missing {taps box din dout} {
    lassign $box x1 y1 x2 y2
    set miss {}
    foreach side {s n w e} {
        set ivs {}
        foreach r $taps {
            lassign $r k a b c d
            switch $side {
                s { set lo [expr {$y1-$dout}]; set hi [expr {$y1-$din}]; set in [expr {$d > $lo && $b < $hi}]; set iv [list $a $c] }
                n { set lo [expr {$y2+$din}]; set hi [expr {$y2+$dout}]; set in [expr {$d > $lo && $b < $hi}]; set iv [list $a $c] }
                w { set lo [expr {$x1-$dout}]; set hi [expr {$x1-$din}]; set in [expr {$c > $lo && $a < $hi}]; set iv [list $b $d] }
                e { set lo [expr {$x2+$din}]; set hi [expr {$x2+$dout}]; set in [expr {$c > $lo && $a < $hi}]; set iv [list $b $d] }
            }
            if {$in} { lappend ivs $iv }
        }
        # the ring side must span the n-well side (less the corner band)
        if {$side in {s n}} { set ok [covers $ivs [expr {$x1+abs($din)}] [expr {$x2-abs($din)}]] } \
        else { set ok [covers $ivs [expr {$y1+abs($din)}] [expr {$y2-abs($din)}]] }
        if {!$ok} { lappend miss $side }
    }
    return $miss
}
# the taps split by type: {n-taps p-taps}; a tap is an n-tap when its centre lies in an nsdm shape
proc tap_types {taps nsd} {
    set nt {}; set pt {}
    foreach r $taps {
        lassign $r k a b c d
        set cx [expr {($a+$c)/2.0}]; set cy [expr {($b+$d)/2.0}]
        set isn 0
        foreach q $nsd { if {[inside [list x $cx $cy $cx $cy] [lrange $q 1 4]]} { set isn 1; break } }
        if {$isn} { lappend nt $r } else { lappend pt $r }
    }
    return [list $nt $pt]
}
proc inside {r box} {
    lassign $r k a b c d; lassign $box x1 y1 x2 y2
    expr {$a >= $x1 && $c <= $x2 && $b >= $y1 && $d <= $y2}
}

lassign $argv file top netfile
set opts [lrange $argv 3 end]
foreach o $opts { if {$o ni {-stages -wells}} { puts "FAIL unknown option $o"; exit 1 } }
if {$netfile eq "" || ![file exists $netfile]} { puts "FAIL no netlist '$netfile'"; exit 1 }
if {[catch {gds::read $file} e]} { puts "FAIL cannot read $file: $e"; exit 1 }
if {![info exists gds::S($top,b)]} { puts "FAIL no cell $top in $file"; exit 1 }
set u [expr {1.0/($gds::S(dbu)*1e9)}]  ;# database units per nm
set um [expr {1000.0*$u}]
set fails 0
set stages [gds::stages $top {0 0.0 0 0}]
if {"-stages" in $opts && ![llength $stages]} { puts "FAIL no pump stage (pv_cts*) found in $top"; exit 1 }
set nst 0
foreach st $stages {
    lassign $st cell t
    incr nst
    # layers: 64/20 nwell, 65/44 tap, 93/44 nsdm, 94/20 psdm, 65/20 diff
    set sh [gds::flat $cell $t {64/20 65/44 93/44 94/20 65/20 64/18}]
    set nw {}; set taps {}; set nsd {}; set psd {}; set diff {}; set sdnw {}
    foreach r $sh {
        switch [lindex $r 0] {
            64/20 { lappend nw $r } 65/44 { lappend taps $r } 93/44 { lappend nsd $r }
            94/20 { lappend psd $r } 65/20 { lappend diff $r } 64/18 { lappend sdnw $r }
        }
    }
    # deep n-well under the stage: one deep n-well shape holding all its diffusions
    set okd [expr {[llength $diff] > 0}]
    foreach r $diff {
        set in 0
        foreach q $sdnw { if {[inside $r [lrange $q 1 4]]} { set in 1; break } }
        if {!$in} { set okd 0 }
    }
    if {!$okd} { puts "FAIL stage $nst ($cell): deep n-well missing under the stage"; incr fails }
    # the stage's n-well: the largest n-well shape of the cell
    set best ""; set ba 0
    foreach r $nw { lassign $r k a b c d; set ar [expr {double($c-$a)*($d-$b)}]; if {$ar > $ba} { set ba $ar; set best [lrange $r 1 4] } }
    if {$best eq ""} { puts "FAIL stage $nst ($cell): no n-well"; incr fails; continue }
    lassign [tap_types $taps $nsd] nt pt
    # every p-diffusion of the stage inside the n-well
    foreach r $diff { if {![inside $r $best]} { puts "FAIL stage $nst ($cell): diffusion outside the n-well"; incr fails } }
    # well tie: n-tap ring inside the n-well, 0.2..3 um in from its edge
    set m [ring_missing $nt $best [expr {-3*$um}] [expr {-int(0.2*$um)}]]
    if {[llength $m]} { puts "FAIL stage $nst ($cell): n-tap well-tie ring missing on side(s) $m"; incr fails }
    # guard ring: p-tap ring outside the n-well, 0.5..4 um out
    set m [ring_missing $pt $best [expr {int(0.5*$um)}] [expr {4*$um}]]
    if {[llength $m]} { puts "FAIL stage $nst ($cell): p-tap guard ring missing on side(s) $m"; incr fails }
}
# ---- expected counts from the schematic (the block's netlist)
proc sch_subckts {} {
    set f [open $::netfile]
    set t [read $f]; close $f
    set cur ""; set S {}
    foreach line [split $t \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq ".subckt"} { set cur [lindex $w 1]; dict set S $cur {}; continue }
        if {[lindex $w 0] eq ".ends"} { set cur ""; continue }
        if {$cur ne "" && [string match X* [lindex $w 0]]} { dict lappend S $cur $w }
    }
    return $S
}
set S [sch_subckts]
# the top cell must be a subckt of the netlist: its expected counts (stages, isolated pull-ups,
# body nets) come from it, and a top not found there would expect none and pass unchecked
if {![dict exists $S $top]} { puts "FAIL no .subckt $top in the netlist $netfile"; exit 1 }
# instances of subckt $sub below $top in the schematic hierarchy (counts)
proc sch_count {S top pred} {
    set n 0
    if {![dict exists $S $top]} { return 0 }
    foreach w [dict get $S $top] {
        if {[{*}$pred $w]} { incr n }
        foreach x $w { if {[dict exists $S $x] && ![string match *=* $x]} { incr n [sch_count $S $x $pred] } }
    }
    return $n
}
proc is_stage {w} { expr {[lsearch -regexp $w {^pv_cts$}] >= 0} }
# an NMOS whose body is not VSS needs an isolated p-well (the phgen pull-ups)
proc is_isonmos {w} {
    expr {[lsearch $w sky130_fd_pr__nfet_g5v0d10v5] == 5 && [lindex $w 4] ne "VSS"}
}
set nst_exp [sch_count $S $top is_stage]
if {$nst_exp > 0 && $nst != $nst_exp} {
    puts "FAIL $nst pump stage(s) found, the schematic has $nst_exp"; incr fails
}
# ---- pull-ups in isolated p-wells (deep n-well): every n-diffusion inside a deep
# n-well must have: the n-well ring over the deep n-well edge with an n-tap well tie,
# a p-tap ring (body tie) around it inside, and a p-tap guard ring outside the deep
# n-well; and there must be as many as the schematic has such devices.
set niso_exp [sch_count $S $top is_isonmos]
if {$niso_exp > 0} {
    set sh [gds::flat $top {0 0.0 0 0} {64/18 64/20 65/44 93/44 65/20}]
    set dnw {}; set nw {}; set taps {}; set nsd {}; set diff {}
    foreach r $sh {
        switch [lindex $r 0] {
            64/18 { lappend dnw $r } 64/20 { lappend nw $r } 65/44 { lappend taps $r }
            93/44 { lappend nsd $r } 65/20 { lappend diff $r }
        }
    }
    lassign [tap_types $taps $nsd] nt pt
    set niso 0
    foreach r $diff {
        # n-diffusion (in nsdm), not in an n-well
        lassign $r k a b c d
        set cx [expr {($a+$c)/2.0}]; set cy [expr {($b+$d)/2.0}]
        set isn 0
        foreach q $nsd { if {[inside $r [lrange $q 1 4]]} { set isn 1; break } }
        if {!$isn} continue
        set innw 0
        foreach q $nw { if {[inside $r [lrange $q 1 4]]} { set innw 1; break } }
        if {$innw} continue
        set box ""
        foreach q $dnw { if {[inside $r [lrange $q 1 4]]} { set box [lrange $q 1 4]; break } }
        if {$box eq ""} continue
        incr niso
        set db [lrange $r 1 4]
        set m [ring_missing $pt $db [expr {int(0.2*$um)}] [expr {3*$um}]]
        if {[llength $m]} { puts "FAIL pull-up $niso: p-tap body ring missing on side(s) $m"; incr fails }
        set m [ring_missing $nw $box [expr {-int(1.0*$um)}] [expr {int(0.35*$um)}]]
        if {[llength $m]} { puts "FAIL pull-up $niso: n-well ring over the deep n-well edge missing on side(s) $m"; incr fails }
        set m [ring_missing $nt $box [expr {-3*$um}] [expr {int(0.4*$um)}]]
        if {[llength $m]} { puts "FAIL pull-up $niso: n-tap well tie of the deep n-well missing on side(s) $m"; incr fails }
        set m [ring_missing $pt $box [expr {int(0.5*$um)}] [expr {4*$um}]]
        if {[llength $m]} { puts "FAIL pull-up $niso: p-tap guard ring around the deep n-well missing on side(s) $m"; incr fails }
    }
    if {$niso != $niso_exp} {
        puts "FAIL $niso pull-up(s) in an isolated p-well (deep n-well) found, the schematic has $niso_exp"
        incr fails
    }
    puts "layout check $top: $niso pull-up(s) in deep n-well"
}
# ---- -wells: every n-well with its tie and guard rings, one n-well a p-channel body net, the
# n-channel devices inside a p-tap ring
if {"-wells" in $opts} {
    source [file join [file dirname [file normalize [info script]]] .. tools pv.tcl]
    set subs [pv::parse_files [list $netfile]]
    set ports [dict get $subs [string tolower $top] ports]
    set map {}; foreach p $ports { dict set map $p $p }
    set bodies {}
    foreach dv [pv::flatten $subs [string tolower $top] "" $map] {
        lassign $dv path model pm
        if {[string match *pfet* $model] && [dict get $pm b] ni $bodies} { lappend bodies [dict get $pm b] }
    }
    set sh [gds::flat $top {0 0.0 0 0} {64/20 65/44 93/44 94/20 65/20 64/18}]
    set nw {}; set taps {}; set nsd {}; set psd {}; set diff {}; set dnw {}
    foreach r $sh {
        switch [lindex $r 0] {
            64/20 { lappend nw $r } 65/44 { lappend taps $r } 93/44 { lappend nsd $r }
            94/20 { lappend psd $r } 65/20 { lappend diff $r } 64/18 { lappend dnw $r }
        }
    }
    # the wells: n-well rectangles inside no other (a device's own n-well shape lies inside its well)
    set wells {}
    foreach r $nw {
        set sub 0
        foreach q $nw { if {[lrange $q 1 4] ne [lrange $r 1 4] && [inside $r [lrange $q 1 4]]} { set sub 1; break } }
        if {!$sub} { lappend wells [lrange $r 1 4] }
    }
    set wells [lsort -unique $wells]
    lassign [tap_types $taps $nsd] nt pt
    set k 0
    foreach w $wells {
        incr k
        set m [ring_missing $nt $w [expr {-3*$um}] [expr {-int(0.2*$um)}]]
        if {[llength $m]} { puts "FAIL n-well $k: n-tap well-tie ring missing on side(s) $m"; incr fails }
        set m [ring_missing $pt $w [expr {int(0.5*$um)}] [expr {4*$um}]]
        if {[llength $m]} { puts "FAIL n-well $k: p-tap guard ring missing on side(s) $m"; incr fails }
    }
    if {[llength $wells] != [llength $bodies]} {
        puts "FAIL [llength $wells] n-well(s) found, the schematic's p-channel devices have [llength $bodies] body net(s) ([join $bodies {, }])"
        incr fails
    }
    # diffusions: p-type (in psdm) inside an n-well; n-type outside the n-wells (the n-channel
    # devices), whose bounding box a closed p-tap ring surrounds (0.2 to 5 um out)
    set nbox {}
    foreach r $diff {
        set isp 0
        foreach q $psd { if {[inside $r [lrange $q 1 4]]} { set isp 1; break } }
        set inw 0
        foreach w $wells { if {[inside $r $w]} { set inw 1; break } }
        if {$isp && !$inw} { puts "FAIL p-diffusion at [lrange $r 1 4] outside every n-well"; incr fails }
        if {!$isp && !$inw} {
            lassign $r kk a b c d
            if {$nbox eq ""} { set nbox [list $a $b $c $d] } else {
                lassign $nbox x1 y1 x2 y2
                set nbox [list [expr {min($x1,$a)}] [expr {min($y1,$b)}] [expr {max($x2,$c)}] [expr {max($y2,$d)}]]
            }
        }
    }
    if {$nbox ne ""} {
        set m [ring_missing $pt $nbox [expr {int(0.2*$um)}] [expr {5*$um}]]
        if {[llength $m]} { puts "FAIL n-channel devices: p-tap ring missing on side(s) $m"; incr fails }
    }
    puts "layout check $top: [llength $wells] n-well(s) with tie and guard rings checked"
}
puts "layout check $top: $nst pump stage(s), $fails failure(s)"
exit [expr {$fails ? 1 : 0}]
