# cells.tcl -- the kit's standard cells as they are built, for the benches that simulate the
# control logic (sourced by tools/run.tcl and digital/sta/xcheck.tcl).
#
#   cells::build dir files   the sky130_fd_sc_hd cells instantiated in the netlists <files>,
#                            extracted by Magic from the kit's layouts into <dir>: the layouts are
#                            copied there first (nothing is written under $PDK_ROOT), extracted
#                            once, written twice: dir/cells_ext.spice (simulation: diffusion areas
#                            and every parasitic capacitance, cthresh 0; each subcircuit with the
#                            kit netlist's pin order) and dir/lvs/<cell>.spice (LVS: devices
#                            only). Each cell is then held against the kit's cell netlist in
#                            netgen (the kit's own set-up, sky130A_setup.tcl): a cell that does
#                            not match uniquely, or has property errors, is an error, and so is a
#                            cell whose pins differ from the kit's. Returns dir/cells_ext.spice.
#   cells::wire in out cpin  a copy of the gate-level netlist <in> (one .subckt, kit cells) with
#                            the wiring estimate: every net but the clock 'clk' and the supplies
#                            gets cpin (F) a fan-in pin it reaches (C to VGND; the clock net's
#                            wiring is the bench's own, spec @ck_wire).
#   cells::lvs_verdict file  "" when netgen's report <file> says the circuits match uniquely with
#                            no property error, else the reason.
namespace eval cells {
    variable lib sky130_fd_sc_hd
}
proc cells::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "PDK_ROOT is not set or has no sky130A"
    }
    return $::env(PDK_ROOT)
}
proc cells::kitnet {} {
    variable lib
    return [file join [pdk] sky130A libs.ref $lib spice $lib.spice]
}
# pin order of every cell of the kit's netlist: dict cell -> pins
proc cells::kitpins {} {
    variable pins
    if {[info exists pins]} { return $pins }
    set f [open [kitnet]]; set t [read $f]; close $f
    set pins [dict create]
    foreach {- c p} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*?)\s*$} $t] { dict set pins $c $p }
    return $pins
}
# the kit cells that the netlists instantiate (an X line that ends with the cell's name)
proc cells::used {files} {
    variable lib
    set names {}
    foreach file $files {
        set f [open $file]; set t [read $f]; close $f
        lappend names {*}[regexp -all -inline -line "^X\\S*\\s.*\\s(${lib}__\\w+)\\s*$" $t]
    }
    set out {}
    foreach {- n} $names { lappend out $n }
    return [lsort -unique $out]
}
proc cells::readfile {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}
proc cells::extract {dir names} {
    variable lib
    set mag [file join [pdk] sky130A libs.ref $lib mag]
    set rc [file join [pdk] sky130A libs.tech magic sky130A.magicrc]
    file delete -force $dir
    file mkdir [file join $dir mag] [file join $dir lvs] [file join $dir sim]
    set kp [kitpins]
    set L {}
    foreach c $names {
        if {![dict exists $kp $c]} { error "cell $c is not in the kit's netlist [kitnet]" }
        set src [file join $mag $c.mag]
        if {![file exists $src]} { error "no layout of $c in $mag" }
        if {[regexp -line {^use } [readfile $src]]} { error "$c.mag has subcells: not a flat kit cell" }
        file copy $src [file join $dir mag $c.mag]
        lappend L "load $c" "select top cell" "extract all" \
            "ext2spice lvs" "ext2spice subcircuit top on" "ext2spice -o ../lvs/$c.spice" \
            "ext2spice format ngspice" "ext2spice cthresh 0" "ext2spice rthresh infinite" \
            "ext2spice subcircuit top on" "ext2spice -o ../sim/$c.spice"
    }
    lappend L "quit -noprompt"
    set f [open [file join $dir mag extract.tcl] w]; puts $f [join $L \n]; close $f
    set h [pwd]; cd [file join $dir mag]
    set rcode [catch {exec magic -dnull -noconsole -rcfile $rc extract.tcl > magic.log 2>@1} e]
    cd $h
    if {$rcode && ![file exists [file join $dir mag magic.log]]} { error "magic did not run: $e" }
    set out [list "* the kit's cells extracted from its layouts by Magic (tools/cells.tcl): generated"]
    foreach c $names {
        foreach k {lvs sim} {
            if {![file exists [file join $dir $k $c.spice]]} { error "magic wrote no $k netlist of $c (see $dir/mag/magic.log)" }
        }
        set t [readfile [file join $dir sim $c.spice]]
        if {![regexp -line {^\.subckt\s+(\S+)\s+(.*?)\s*$} $t -> sc sp] || $sc ne $c} { error "$c: no .subckt $c in its extracted netlist" }
        set kpins [dict get $kp $c]
        if {[lsort $sp] ne [lsort $kpins]} { error "$c: extracted pins {$sp} are not the kit's {$kpins}" }
        set body [lsearch -all -inline -regexp [split $t \n] {^[XC+]}]
        if {![llength [lsearch -all -regexp $body {^X}]]} { error "$c: no device in its extracted netlist" }
        lappend out ".subckt $c $kpins" {*}$body ".ends $c"
    }
    set f [open [file join $dir cells_ext.spice] w]; puts $f [join $out \n]; close $f
    return [file join $dir cells_ext.spice]
}
proc cells::lvs_verdict {file} {
    if {![file exists $file]} { return "no netgen report $file" }
    set t [readfile $file]
    if {![regexp {Final result:\s*\n?\s*Circuits match uniquely\.} $t]} {
        if {[regexp {Final result:\s*\n?\s*([^\n]+)} $t -> r]} { return "netgen: $r" }
        return "netgen: no final result"
    }
    if {[regexp {Property errors were found} $t] || [regexp -nocase {There were property errors} $t]} { return "netgen: property errors" }
    if {[regexp {Cell pin lists .* altered} $t] || [regexp {Top level cell failed pin matching} $t]} { return "netgen: pins do not match" }
    return ""
}
# netgen LVS of each extracted cell (dir/lvs/<cell>.spice) against the kit's netlist:
# dict cell -> "" (match) or the reason
proc cells::lvs {dir names {kit ""}} {
    if {$kit eq ""} { set kit [kitnet] }
    set setup [file join [pdk] sky130A libs.tech netgen sky130A_setup.tcl]
    set v [dict create]
    foreach c $names {
        set rep [file join $dir lvs $c.out]
        file delete -force $rep
        catch {exec netgen -batch lvs "[file join $dir lvs $c.spice] $c" "$kit $c" $setup $rep > [file join $dir lvs $c.log] 2>@1}
        dict set v $c [lvs_verdict $rep]
    }
    return $v
}
proc cells::build {dir files} {
    set names [used $files]
    if {![llength $names]} { error "no kit cell in $files" }
    set out [extract $dir $names]
    set bad {}
    dict for {c why} [lvs $dir $names] { if {$why ne ""} { lappend bad "$c: $why" } }
    if {[llength $bad]} { error "extracted cells that do not match the kit's netlist: [join $bad {; }] (reports in $dir/lvs)" }
    return $out
}
# the gate-level netlist with a wiring estimate on every net: cpin a fan-in pin
proc cells::wire {in out cpin} {
    variable lib
    set kp [kitpins]
    set t [readfile $in]
    if {[regexp -all -line {^\.subckt } $t] != 1} { error "$in: want one .subckt" }
    set fan [dict create]
    foreach l [split $t \n] {
        if {![regexp {^X\S*\s+(.*\S)\s+(\S+)\s*$} $l -> nets cell]} continue
        if {![dict exists $kp $cell]} { error "$in: $cell is not a kit cell" }
        set pins [dict get $kp $cell]
        if {[llength $pins] != [llength $nets]} { error "$in: $cell has [llength $pins] pins, the line has [llength $nets] nets: $l" }
        foreach p $pins n $nets {
            # fan-in pins: every pin but the outputs (GCLK: the clock gate's) and the supplies
            if {$p in {VPWR VGND VPB VNB X Y Q Q_N GCLK}} continue
            dict incr fan $n
        }
    }
    set C {}
    foreach n [lsort [dict keys $fan]] {
        if {$n in {clk VPWR VGND}} continue
        lappend C "CW_$n $n VGND [format %.4g [expr {$cpin * [dict get $fan $n]}]]"
    }
    if {![llength $C]} { error "$in: no net to load" }
    set head "* wiring estimate: [format %.3g $cpin] F a fan-in pin on each net but clk (tools/cells.tcl cells::wire)"
    if {![regsub -line {^\.ends\M.*$} $t "$head\n[join $C \n]\n&" t]} { error "$in: no .ends" }
    set f [open $out w]; puts -nonewline $f $t; close $f
    return $out
}
