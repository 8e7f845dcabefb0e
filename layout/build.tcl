# Magic batch driver of the layout flow (every block): build one top cell from the cell scripts
# of its block, then write GDS, run drc(full), extract (LVS netlist, optional RC netlist).
# usage: PV_TOP=cell PV_OUT=dir PV_CELLS=<block>/layout PV_NET=<block netlist> \
#        [PV_STEPS="drc lvs rc mag"] \
#        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
# The extracted netlist's .subckt line: in the port order the cell script declares
# (pv::ports(<cell>)), else in the order of the block netlist's .subckt line (PV_NET).
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools pv.tcl]
source [file join $here lib.tcl]
source [file join $here lvs.tcl]
foreach v {PV_TOP PV_OUT PV_CELLS} {
    if {![info exists env($v)]} { puts stderr "build.tcl: $v is not set"; quit -noprompt }
}
foreach f [lsort [glob -nocomplain [file join $env(PV_CELLS) pv_*.tcl]]] { source $f }
set top $env(PV_TOP)
set out [file normalize $env(PV_OUT)]
set net [expr {[info exists env(PV_NET)] ? $env(PV_NET) : ""}]
set steps [expr {[info exists env(PV_STEPS)] ? $env(PV_STEPS) : "drc lvs"}]
file mkdir $out
cd $out

pv::make $top
load $top
select top cell
set bb [box values]
set f [open $top.bbox w]
puts $f "bbox_um [expr {[lindex $bb 0]/200.0}] [expr {[lindex $bb 1]/200.0}] [expr {[lindex $bb 2]/200.0}] [expr {[lindex $bb 3]/200.0}]"
close $f
if {"mag" in $steps} { writeall force }
# cells with isolated p-wells (deep n-well) are extracted from a flattened copy:
# a generator device cell's body is the global substrate in hierarchical extraction,
# so the p-well inside the deep n-well would not reach it (cell scripts set pv::flatx)
set xtop $top
if {[info exists pv::flatx($top)] && ("lvs" in $steps || "rc" in $steps)} {
    set xtop ${top}_xflat
    flatten $xtop
    load $xtop
}
if {"lvs" in $steps} {
    extract all
    ext2spice lvs
    ext2spice -o $top.spice
}
if {"rc" in $steps} {
    # parasitic netlist: coupling and area capacitance (cthresh 0) and, through
    # extresist on the (flattened) cell, the wiring resistance of every net
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 1
    extresist all
    ext2spice lvs
    ext2spice cthresh 0 rthresh 0
    ext2spice extresist on
    ext2spice -o ${top}_rc.spice
    ext2spice extresist off
}
# the flattened copy's netlist carries the cell's own name; the top subckt's ports are put in
# the order the cell script declares (pv::ports), else in the block netlist's order (so that a
# bench can instantiate the extracted netlist in place of the schematic one)
set sports {}
if {[info exists pv::ports($top)]} {
    set sports $pv::ports($top)
} elseif {$net ne ""} {
    # a netlist named and not readable: nothing is written (every check of the cell then fails,
    # naming this line of magic.log), never ports taken silently in the extracted order
    if {[catch {open $net} h]} { puts stderr "build.tcl: error: the netlist $net cannot be read ($h)"; file delete $top.spice ${top}_rc.spice; quit -noprompt }
    foreach line [split [read $h] \n] {
        # (the ports, not the parameter defaults name=value)
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $top} {
            set sports [lmap t [lrange $line 2 end] {expr {[string first = $t] >= 0 ? [continue] : $t}}]
        }
    }
    close $h
}
foreach f [list $top.spice ${top}_rc.spice] {
    if {![file exists $f]} continue
    set h [open $f]; set t [read $h]; close $h
    if {$xtop ne $top} { regsub -all -- "${xtop}" $t $top t }
    set out {}
    foreach line [split $t \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $top && [llength $sports]} {
            if {[lsort [lrange $line 2 end]] eq [lsort $sports]} {
                set line ".subckt $top [join $sports]"
            } elseif {[info exists pv::ports($top)]} {
                # the layout's pins are not the ports its script declares (e.g. two pins shorted):
                # the line is left as extracted, for LVS and the port-order check to reject
                puts stderr "build.tcl: $top: extracted ports '[lrange $line 2 end]', declared '$sports'"
            }
        }
        lappend out $line
    }
    set t [join $out \n]
    # the devices oriented like the schematic's (layout/lvs.tcl)
    if {$net ne "" && [llength $out]} {
        # the devices' sizes not read from the netlist: the netlist is left unwritten (a failure
        # naming this cause), never written silently without its orientation
        if {[catch {pv::devsizes $net $top} devs]} { puts stderr "build.tcl: error: $f: the devices of $top not read from $net: $devs"; file delete $f; quit -noprompt }
        lassign [pv::orient_devices $t $top $devs] t nsw
        puts "build.tcl: $f: $nsw device(s) written with drain and source exchanged, as in the schematic"
    }
    set h [open $f w]; puts -nonewline $h $t; close $h
}
load $top
# GDS after extraction (written first, the GDS once made the same Magic run's extraction lose
# the generator cells' NMOS devices)
gds write $top.gds
if {"drc" in $steps} {
    # checked on a flattened copy: the kit generators' device cells (guard 0)
    # carry no well ties of their own; the ties are drawn by the parent cell,
    # so a per-cell hierarchical count would report them out of context.
    flatten ${top}_drcflat
    load ${top}_drcflat
    drc style drc(full)
    drc euclidean on
    select top cell
    drc check
    drc catchup
    set n [drc listall count total]
    set f [open $top.magic_drc w]
    puts $f "total $n"
    foreach {why boxes} [drc listall why] { puts $f "[llength $boxes] $why [lrange $boxes 0 2]" }
    close $f
    load $top
}
puts "build $top done"
quit -noprompt
