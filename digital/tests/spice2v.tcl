# spice2v.tcl -- reads a gate-level SPICE view (digital/pv_ctrl_gl.spice) back as a structural
# Verilog netlist, so that the view itself (not the Yosys netlist it was written from) runs the
# RTL's Icarus test. Pins are connected by NAME, taken from the kit's SPICE cell headers (an
# independent path from gl2spice.tcl's writing); power pins are dropped (functional models).
# Buses: ports name_<i> are gathered into name[msb:0]. Sourced by run_tests.tcl.
proc spice2v {spicefile vfile} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set fh [open $lib]; set t [read $fh]; close $fh
    foreach {- name pins} [regexp -all -line -inline {^\.subckt\s+(\S+)\s+(.*)$} $t] {
        set pinorder($name) [string trim $pins]
    }
    set fh [open $spicefile]; set t [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $t " " t
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $t -> top ports]} { error "$spicefile: no .subckt" }
    set ports [lrange $ports 0 end-2]   ;# less VPWR VGND
    # buses
    set plist {}; array set width {}
    foreach p $ports {
        if {[regexp {^(.*)_(\d+)$} $p -> b i] && [lsearch -glob $ports ${b}_*] >= 0 && [llength [lsearch -all -regexp $ports "^${b}_\\d+\$"]] > 1} {
            if {![info exists width($b)]} { lappend plist $b; set width($b) 0 }
            set width($b) [expr {max($width($b), $i + 1)}]
        } else { lappend plist $p }
    }
    set driven {}
    set body {}
    foreach l [split $t \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $l -> iname rest]} continue
        set toks $rest
        set cell [lindex $toks end]
        set nodes [lrange $toks 0 end-1]
        if {![info exists pinorder($cell)]} { error "$spicefile: $cell is not a kit cell" }
        if {[llength $nodes] != [llength $pinorder($cell)]} { error "$spicefile: X$iname has [llength $nodes] nodes, $cell has [llength $pinorder($cell)] pins" }
        set conns {}
        foreach p $pinorder($cell) n $nodes {
            if {$p in {VPWR VGND VPB VNB}} continue
            # a port driven by a cell's output pin is an output of the module
            if {$p in {X Y Q Q_N HI LO COUT SUM GCLK}} { dict set driven [regsub {_\d+$} $n {}] 1; dict set driven $n 1 }
            if {$n eq "VPWR"} { set n "1'b1" } elseif {$n eq "VGND"} { set n "1'b0" } \
            elseif {[regexp {^(.*)_(\d+)$} $n -> b i] && [info exists width($b)]} { set n "$b\[$i\]" } \
            else { set n "\\$n " }
            lappend conns ".$p\($n\)"
        }
        append body "  $cell u$iname ([join $conns {, }]);\n"
    }
    # wires: every node that is not a port
    set wires {}
    foreach {- n} [regexp -all -inline {\.\w+\(\\(\S+) \)} $body] { if {$n ni $ports} { dict set wires $n 1 } }
    set fh [open $vfile w]
    puts $fh "// read back from [file tail $spicefile] by spice2v.tcl"
    puts $fh "module $top ([join $plist {, }]);"
    # direction: a port that a cell's output pin drives is an output, every other an input
    foreach p $plist {
        set rng [expr {[info exists width($p)] ? "\[[expr {$width($p) - 1}]:0\] " : ""}]
        puts $fh "  [expr {[dict exists $driven $p] ? "output" : "input"}] $rng$p;"
    }
    foreach n [dict keys $wires] { puts $fh "  wire \\$n ;" }
    puts -nonewline $fh $body
    puts $fh "endmodule"
    close $fh
}
