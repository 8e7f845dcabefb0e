# peakvolt layout library: procedures shared by the Magic Tcl cell scripts of every block
# (pump/layout, driver/layout, ...). Sourced inside Magic (sky130A tech) by layout/build.tcl,
# after tools/pv.tcl (its netlist reader). Units: um. A cell script defines
# pv::make_<cell>; a block's parameters are read by its own cell scripts.
namespace eval pv {
    variable here [file dirname [file normalize [info script]]]
    variable defs
    array set defs {}
}

# The devices of a subcircuit of a netlist, flattened with its parameters expanded (tools/pv.tcl):
# dict of device path (lower case, dots between levels, e.g. xpla, xcx.xc1) ->
# {model <kit model> w <um> l <um> nf <n> nodes {pin net ...}}. A layout script takes every size
# from here, so that the layout cannot drift from its netlist.
proc pv::devsizes {netfile sub} {
    set subs [parse_files [list $netfile]]
    set sub [string tolower $sub]
    if {![dict exists $subs $sub]} { error "devsizes: no subckt $sub in $netfile" }
    set ports [dict get $subs $sub ports]
    set map {}
    foreach p $ports { dict set map $p $p }
    set out {}
    foreach d [flatten $subs $sub "" $map [eval_params [dict get $subs $sub defaults] {}]] {
        lassign $d path model pm pv
        set e [dict create model $model nodes $pm]
        foreach k {w l nf} {
            if {![dict exists $pv $k]} { if {$k eq "nf"} { dict set e nf 1 }; continue }
            set v [dict get $pv $k]
            if {![string is double -strict $v]} { error "devsizes: $path $k = '$v' is not a number" }
            dict set e $k $v
        }
        dict set out [string tolower $path] $e
    }
    return $out
}
# one size of one device of a devsizes dict (an error when it is not there)
proc pv::dsz {devs path key} {
    if {![dict exists $devs $path $key]} { error "no $key for device $path" }
    return [dict get $devs $path $key]
}
proc pv::fmt {v} { return [format %.3fum $v] }
proc pv::bx {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
}
# paint one or more layers in a rectangle
proc pv::rect {layers x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    foreach l $layers { paint $l }
}
proc pv::erase_rect {layers x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    foreach l $layers { erase $l }
}
# pin: a label on paint of this cell, made a port
proc pv::pin {name layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}
# a label naming an internal net (not a port): the extracted netlists then carry the netlist's
# net name, which orients the extracted devices like the schematic's (layout/build.tcl)
proc pv::netname {name layer x y} {
    bx [expr {$x-0.01}] [expr {$y-0.01}] [expr {$x+0.01}] [expr {$y+0.01}]
    label $name c $layer
}
# start a fresh cell for editing
proc pv::newcell {name} {
    variable cur $name
    load $name -silent
    box 0 0 0 0
    return $name
}
# a kit device generator cell (created once per parameter set) -> cell def name
proc pv::devdef {gen args} {
    variable defs
    set key [list $gen {*}$args]
    if {[info exists defs($key)]} { return $defs($key) }
    variable cur
    load pv_scratch -silent
    box 0 0 0 0
    set inst pvtmp[incr ::pv::tmpn]
    magic::gencell sky130::$gen $inst {*}$args
    set d [instance list celldef $inst]
    load $cur
    set defs($key) $d
    return $d
}
set ::pv::tmpn 0
# place a cell with its origin at x,y (orient: 0 90 180 270 h v ...)
proc pv::place {def x y {orient 0}} {
    bx $x $y $x $y
    if {$orient eq "0"} {
        getcell $def child 0 0
    } else {
        getcell $def $orient child 0 0
    }
}

# ---------------------------------------------------------------- vias
# stacked via from layer a to layer b centred at x,y (size s = cut-region side)
proc pv::via {from to x y {sx 0.32} {sy 0.32}} {
    set order {li m1 m2 m3 m4 m5}
    set cut {li mcon m1 via1 m2 via2 m3 via3 m4 via4}
    set i [lsearch $order $from]; set j [lsearch $order $to]
    if {$i > $j} { lassign [list $i $j] j i }
    for {set k $i} {$k < $j} {incr k} {
        set c [lindex {mcon via1 via2 via3 via4} $k]
        set m [lindex {0.17 0.26 0.32 0.32 1.18} $k]
        set hx [expr {max($sx,$m)/2.0}]; set hy [expr {max($sy,$m)/2.0}]
        # via4 needs a larger m5 pad
        rect $c [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    }
}

# ---------------------------------------------------------------- MIM stack
# cap_mim_m3_1 under cap_mim_m3_2, both the kit generators, side x side um, centred near the
# origin: met3 = m3_1's bottom plate, met4 = the shared plate, met5 = m3_2's top plate. m3_2 is
# rotated 180 degrees so that its bottom-plate contact strip lies opposite the m3_1 bottom-plate
# strip (met4). Returns the half side.
proc pv::capstack {side} {
    set mx [expr {max(70.0, $side+1)}]
    set c1 [devdef sky130_fd_pr__cap_mim_m3_1 w $side l $side wmax $mx lmax $mx]
    set c2 [devdef sky130_fd_pr__cap_mim_m3_2 w $side l $side wmax $mx lmax $mx]
    # capm centre of m3_1 sits at x=-0.73 of its cell, capm2 of m3_2 at x=-1.345;
    # capm2 is set 0.25 um left so it keeps 1.34 um (cap2m.11) from the met4 strip
    place $c1 0.73 0
    place $c2 -1.595 0 180
    return [expr {$side/2.0}]
}
# ---------------------------------------------------------------- MOSFET geometry
# Device drawn by the kit generator with guard 0, origin at its centre.
# type n|p, w per finger, l, nf. Returns a dict of pin geometry (um, relative).
proc pv::mosgeo {type w l nf} {
    set p [expr {$l + 0.29}]
    set g {}
    set sd {}
    for {set k 0} {$k <= $nf} {incr k} { lappend sd [expr {($k - $nf/2.0)*$p}] }
    set gx {}
    for {set j 0} {$j < $nf} {incr j} { lappend gx [expr {($j - ($nf-1)/2.0)*$p}] }
    set off [expr {$type eq "n" ? 0.16 : 0.205}]
    dict set g sd $sd
    dict set g gx $gx
    dict set g hw [expr {$w/2.0}]
    dict set g gy0 [expr {$w/2.0 + $off}]
    dict set g gy1 [expr {$w/2.0 + $off + 0.23}]
    dict set g ghw [expr {($l - 0.04)/2.0}]
    dict set g dhw [expr {$nf/2.0*$p + 0.145}]
    return $g
}
proc pv::mos {type x y w l nf {orient 0}} {
    set gen [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set d [devdef $gen w $w l $l nf $nf guard 0]
    place $d $x $y $orient
    return [mosgeo $type $w $l $nf]
}

# build a cell by name: its script's pv::make_<cell>
proc pv::make {top} {
    if {[info procs ::pv::make_$top] eq ""} { error "unknown cell $top (no pv::make_$top in the cell scripts)" }
    make_$top
}

# ---------------------------------------------------------------- taps and rings
# a tap bar (HV tap, type n = n-well tie, p = substrate/p-well tie) with licon, li,
# mcon and met1 along its length. Bar given by its outer rectangle (>= 0.6 wide).
proc pv::tapbar {t x1 y1 x2 y2} {
    set diff [expr {$t eq "n" ? "mvnsubdiff" : "mvpsubdiff"}]
    set cont [expr {$t eq "n" ? "mvnsc" : "mvpsc"}]
    rect $diff $x1 $y1 $x2 $y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    if {abs($x2-$x1) >= abs($y2-$y1)} {
        rect $cont [expr {$x1+0.2}] [expr {$cy-0.085}] [expr {$x2-0.2}] [expr {$cy+0.085}]
        rect li [expr {$x1+0.13}] [expr {$cy-0.17}] [expr {$x2-0.13}] [expr {$cy+0.17}]
        rect mcon [expr {$x1+0.2}] [expr {$cy-0.085}] [expr {$x2-0.2}] [expr {$cy+0.085}]
        rect m1 [expr {$x1+0.1}] [expr {$cy-0.2}] [expr {$x2-0.1}] [expr {$cy+0.2}]
    } else {
        rect $cont [expr {$cx-0.085}] [expr {$y1+0.2}] [expr {$cx+0.085}] [expr {$y2-0.2}]
        rect li [expr {$cx-0.17}] [expr {$y1+0.13}] [expr {$cx+0.17}] [expr {$y2-0.13}]
        rect mcon [expr {$cx-0.085}] [expr {$y1+0.2}] [expr {$cx+0.085}] [expr {$y2-0.2}]
        rect m1 [expr {$cx-0.2}] [expr {$y1+0.1}] [expr {$cx+0.2}] [expr {$y2-0.1}]
    }
}
# a closed tap ring with outer box x1 y1 x2 y2 and width wd
proc pv::ring {t x1 y1 x2 y2 {wd 0.6}} {
    tapbar $t $x1 $y1 $x2 [expr {$y1+$wd}]
    tapbar $t $x1 [expr {$y2-$wd}] $x2 $y2
    tapbar $t $x1 $y1 [expr {$x1+$wd}] $y2
    tapbar $t [expr {$x2-$wd}] $y1 $x2 $y2
}
# via1 with the met1/met2 pads it needs (0.26 x 0.32 region), centre x,y
proc pv::v1 {x y {dir v}} {
    if {$dir eq "v"} { set hx 0.13; set hy 0.16 } else { set hx 0.16; set hy 0.13 }
    rect {m1 m2} [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 (met2-met3) with pads, centre x,y
proc pv::v2 {x y} {
    rect {m2 m3} [expr {$x-0.25}] [expr {$y-0.2}] [expr {$x+0.25}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# ---------------------------------------------------------------- logic-cell frame
# Gates on VDD3V3 are drawn in one row frame so that cells abut: NMOS centred at
# y=0 (fingers <= 4 um), PMOS centred at y=yp, p-tap VSS rail at the bottom, n-tap
# VDD rail at the top inside the n-well. Gate inputs: vertical met1 from the NMOS
# top gate contact to the PMOS bottom gate contact. Outputs on met2.
namespace eval pv {
    variable F
    array set F {fmax 4.0 yp 7.0 vss0 -4.4 vss1 -3.8 vdd0 10.0 vdd1 10.6 nw0 4.2 nw1 11.2}
}
proc pv::nf_for {w} { variable F; return [expr {int(ceil($w/$F(fmax) - 1e-9))}] }
# NMOS/PMOS of a logic cell: gate contact on the side facing the other row only
proc pv::lmos {type x w l nf} {
    variable F
    set gen [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set wf [expr {double($w)/$nf}]
    if {$type eq "n"} {
        set d [devdef $gen w $wf l $l nf $nf guard 0 topc 1 botc 0]
        # the generator centres its bounding box: without the bottom contacts the
        # diffusion centre sits 0.155 um (n) / 0.18 um (p) off the cell origin
        place $d $x 0.155
    } else {
        set d [devdef $gen w $wf l $l nf $nf guard 0 topc 0 botc 1]
        place $d $x [expr {$F(yp)-0.18}]
    }
    return [mosgeo $type $wf $l $nf]
}
# strip k of a device at x: to a rail (met1 straight down/up)
proc pv::torail {type x0 g k} {
    variable F
    set x [expr {$x0 + [lindex [dict get $g sd] $k]}]
    if {$type eq "n"} {
        rect m1 [expr {$x-0.115}] [expr {($F(vss0)+$F(vss1))/2.0}] [expr {$x+0.115}] 0
    } else {
        rect m1 [expr {$x-0.115}] $F(yp) [expr {$x+0.115}] [expr {($F(vdd0)+$F(vdd1))/2.0}]
    }
}
# x of strip k, y centre of the row
proc pv::sx {x0 g k} { return [expr {$x0 + [lindex [dict get $g sd] $k]}] }
proc pv::rowy {type} { variable F; return [expr {$type eq "n" ? 0.0 : $F(yp)}] }
# join two strips of the same row (same net) with a met1 box inside the diffusion height
proc pv::joinstrips {type xa xb g} {
    set y [rowy $type]
    set h [expr {min([dict get $g hw], 0.5)}]
    rect m1 [expr {$xa-0.115}] [expr {$y-$h}] [expr {$xb+0.115}] [expr {$y+$h}]
}
# gate line: NMOS top contacts (all fingers) to PMOS bottom contacts, returns x
proc pv::gateline {x0 gn gp} {
    variable F
    set ghn [dict get $gn ghw]; set ghp [dict get $gp ghw]
    set gxn [dict get $gn gx]; set gxp [dict get $gp gx]
    # bars over the contacts of all fingers
    rect m1 [expr {$x0+[lindex $gxn 0]-$ghn}] [dict get $gn gy0] [expr {$x0+[lindex $gxn end]+$ghn}] [dict get $gn gy1]
    rect m1 [expr {$x0+[lindex $gxp 0]-$ghp}] [expr {$F(yp)-[dict get $gp gy1]}] [expr {$x0+[lindex $gxp end]+$ghp}] [expr {$F(yp)-[dict get $gp gy0]}]
    set x [expr {$x0+[lindex $gxn 0]}]
    rect m1 [expr {$x-0.15}] [dict get $gn gy0] [expr {$x+0.15}] [expr {$F(yp)-[dict get $gp gy0]}]
    return $x
}
# rails, wells and pins VDD/VSS over x range
proc pv::frame {x0 x1} {
    variable F
    tapbar p $x0 $F(vss0) $x1 $F(vss1)
    tapbar n [expr {$x0+0.4}] $F(vdd0) [expr {$x1-0.4}] $F(vdd1)
    # full-width met1 rails so that abutted cells share them
    rect m1 $x0 [expr {($F(vss0)+$F(vss1))/2.0-0.2}] $x1 [expr {($F(vss0)+$F(vss1))/2.0+0.2}]
    rect m1 $x0 [expr {($F(vdd0)+$F(vdd1))/2.0-0.2}] $x1 [expr {($F(vdd0)+$F(vdd1))/2.0+0.2}]
    rect nwell $x0 $F(nw0) $x1 $F(nw1)
    set yv [expr {($F(vss0)+$F(vss1))/2.0}]
    set yd [expr {($F(vdd0)+$F(vdd1))/2.0}]
    pin VSS m1 [expr {$x0+0.2}] [expr {$yv-0.2}] [expr {$x0+0.6}] [expr {$yv+0.2}]
    pin VDD m1 [expr {$x0+0.2}] [expr {$yd-0.2}] [expr {$x0+0.6}] [expr {$yd+0.2}]
}
# pin on the gate line
proc pv::gpin {name x} {
    variable F
    variable pins
    set pins($::pv::cur,$name) [list in $x]
    set y [expr {$F(yp)/2.0}]
    pin $name m1 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
}
# output: via1 on every listed strip (NMOS row at y=0, PMOS row at y=yp), met2
# rows to a met2 vertical at xr (right edge of the cell, clear of the gate lines)
proc pv::outnet {name nx px xr} {
    variable F
    variable pins
    foreach x $nx { v1 $x 0 }
    foreach x $px { v1 $x $F(yp) }
    if {[llength $nx]} { rect m2 [tcl::mathfunc::min {*}$nx] -0.13 [expr {$xr+0.13}] 0.13 }
    if {[llength $px]} { rect m2 [tcl::mathfunc::min {*}$px] [expr {$F(yp)-0.13}] [expr {$xr+0.13}] [expr {$F(yp)+0.13}] }
    set y0 [expr {[llength $nx] ? 0 : $F(yp)}]
    set y1 [expr {[llength $px] ? $F(yp) : 0}]
    rect m2 [expr {$xr-0.13}] -0.13 [expr {$xr+0.13}] [expr {$F(yp)+0.13}]
    set y [expr {$F(yp)/2.0}]
    pin $name m2 [expr {$xr-0.13}] [expr {$y-0.2}] [expr {$xr+0.13}] [expr {$y+0.2}]
    set pins($::pv::cur,$name) [list out $xr]
    return $xr
}
# device pitch within a row
proc pv::dpitch {l nf} { return [expr {$nf*($l+0.29) + 0.29 + 1.4}] }

# ---------------------------------------------------------------- rows and tracks
# place logic cells (built by make_inv/make_nand2/make_nor3, widths in pv::width)
# abutted left to right from x0; returns the list of their x origins
proc pv::row {cells x0} {
    set xs {}
    foreach c $cells {
        place $c $x0 0
        lappend xs $x0
        set x0 [expr {$x0 + $::pv::width($c)}]
    }
    return $xs
}
# gate-line input of a logic cell at origin x: x of its gate line
proc pv::gx {cell x {which in}} { return [expr {$x + [lindex $::pv::pins($cell,$which) 1]}] }
# met2 output vertical of a logic cell at origin x
proc pv::ox {cell x {which out}} { return [expr {$x + [lindex $::pv::pins($cell,$which) 1]}] }
# a met3 track at y joining points {x kind}: kind g = met1 gate line (via1+via2),
# o = met2 output vertical (via2)
proc pv::track {y pts} {
    set xs {}
    foreach p $pts {
        lassign $p x k
        if {$k eq "g"} { v1 $x $y }
        v2 $x $y
        lappend xs $x
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {$y-0.15}] [expr {[tcl::mathfunc::max {*}$xs]+0.25}] [expr {$y+0.15}]
}
# output vertical (met2) of one cell to the gate line of the next, met2 at y
proc pv::hop {xo xg y} {
    v1 $xg $y
    rect m2 [expr {$xo-0.13}] [expr {$y-0.13}] [expr {$xg+0.13}] [expr {$y+0.13}]
}
