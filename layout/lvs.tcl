# The LVS port-order wrapper of the layout flow. netgen matches a top cell's pins by name, so two
# ports swapped in a cell's .subckt line still "match uniquely"; a parent that instantiates the
# cell by position does not. Both netlists that netgen compares get this parent: pvw_<cell>, whose
# port k is the cell's k-th port in that netlist's own .subckt line. netgen compares the cell, then
# the wrapper: ports in another order leave the wrappers unmatched.
namespace eval pv {}
proc pv::lvs_wrapper {cell ports} {
    set p {}
    for {set k 1} {$k <= [llength $ports]} {incr k} { lappend p p$k }
    return "* port-order wrapper (layout/lvs.tcl)\n.subckt pvw_$cell [join $p]\nXpvw [join $p] $cell\n.ends pvw_$cell"
}
# the ports of a cell's .subckt line in a netlist file's text ("" when the line is not there)
proc pv::subckt_ports {text cell} {
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lmap t [lrange $line 2 end] {expr {[string first = $t] >= 0 ? [continue] : $t}}]
        }
    }
    return ""
}
# usage: tclsh layout/lvs.tcl in.spice cell out.spice: a copy of an extracted netlist with the
# wrapper appended (an error when the cell's .subckt line is not in it)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv in cell out
    if {[catch {open $in} h]} { puts stderr "lvs.tcl: no netlist $in"; exit 1 }
    set t [read $h]; close $h
    set ports [pv::subckt_ports $t $cell]
    if {$ports eq ""} { puts stderr "lvs.tcl: no .subckt $cell in $in"; exit 1 }
    set h [open $out w]; puts $h $t; puts $h [pv::lvs_wrapper $cell $ports]; close $h
}

# Orient the extracted MOSFETs of a cell like its schematic's. Magic names a device's two
# diffusion terminals in no particular order; the harness's stress check reads the netlist's
# source (|Vbs| against the body), so an extracted device written drain-for-source would be held
# to the wrong junction. A device line of the top subckt ('X<n> d g s b <model> ... w= l=') is
# written with its d and s exchanged (with ad/as and pd/ps) when a schematic device of the same
# model, W, L, gate and body nets has its source on the extracted drain's net or its drain on the
# extracted source's net, and none has them the other way. Nets compare by name without
# extresist's suffixes (GP.t1 is GP); a device whose terminals carry no schematic name (an
# unlabelled internal net) is left as Magic wrote it. devs: pv::devsizes of the schematic cell.
# Returns {text swapped}.
proc pv::orient_devices {text top devs} {
    proc base {n} { string tolower [regsub {(\.[tn][0-9]+)+$} $n ""] }
    set out {}; set in 0; set n 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set in [expr {[lindex $w 1] eq $top}] }
        if {[string tolower [lindex $w 0]] eq ".ends"} { set in 0 }
        if {$in && [string match X* [lindex $w 0]] && [string match *fet* [lindex $w 5]]} {
            lassign $w name d g s b model
            set p {}
            foreach t [lrange $w 6 end] { if {[regexp {^(\w+)=(.*)$} $t -> k v]} { dict set p $k $v } }
            set swap 0; set keep 0
            dict for {path e} $devs {
                if {[dict get $e model] ne $model || ![dict exists $p w] || ![dict exists $p l]} continue
                if {abs([dict get $e w] - [dict get $p w]) > 1e-6 || abs([dict get $e l] - [dict get $p l]) > 1e-6} continue
                set nd [dict get $e nodes]
                if {[dict get $nd g] ne [base $g] || [dict get $nd b] ne [base $b]} continue
                if {[dict get $nd s] eq [base $d] || [dict get $nd d] eq [base $s]} { incr swap }
                if {[dict get $nd s] eq [base $s] || [dict get $nd d] eq [base $d]} { incr keep }
            }
            if {$swap && !$keep} {
                set q [lmap t [lrange $w 6 end] {string map {ad= as= as= ad= pd= ps= ps= pd=} $t}]
                set line [join [list $name $s $g $d $b $model {*}$q]]
                incr n
            }
        }
        lappend out $line
    }
    return [list [join $out \n] $n]
}
