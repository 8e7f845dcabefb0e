# equiv.tcl -- formal equivalence of the clock-gated regulation loop (reg_loop.v with its clock
# gates pv_icg.v) and its ungated reference (tests/reg_loop_ungated.v, the loop as it was before
# the gating), with SymbiYosys (sby) and Yosys. Sourced by tests/run_tests.tcl; also runs alone:
#   tclsh digital/tests/equiv.tcl ?-top reg_loop|pv_ctrl? ?-params {N_INIT 8 K 8 N_REF 2 N_BLANK 2}?
#         ?-out DIR?
# The miter (Yosys 'miter -equiv') drives both designs with the same inputs and asserts, at
# every step, that every output is equal; at -top reg_loop (the suite's) the registers sync,
# state, cnt and pcnt of both are exposed as outputs too, so they are compared as well. Time is
# sby's 'multiclock on': Yosys's clk2fflogic turns each flop and the gates' latches into logic on
# one global step, so the clock gates (latch transparent while CLK is low, GCLK = CLK & latch)
# and the asynchronous reset are simulated as they are written. Assumed: reset low at the first
# step, clk toggling at every step (one step a clock phase); rst_n, en, cmp (and at pv_ctrl sclk,
# strobe, sdi) free at every step. Engine: abc pdr, a proof for every reachable state (no bound):
# PASS is the proof, FAIL comes with a trace from reset that makes an assertion fail (the step
# where it does; two steps a clock). -top pv_ctrl compares the two tops (the gated loop inside
# pv_ctrl against the ungated one) at all their 14 output bits: about 90 s (run by hand, not in
# the suite; the loop alone takes a second).
# A check that cannot run (no sby, a Yosys error, an edit that does not apply, a time-out) gives
# ERROR or UNKNOWN, never PASS.
namespace eval eqv {
    variable tests [file dirname [file normalize [info script]]]
    variable digital [file dirname $tests]
}

# the text of a file
proc eqv::readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc eqv::writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# text with old replaced by new exactly once (an error otherwise)
proc eqv::subst1 {text old new what} {
    set n 0; set i -1
    while {[set i [string first $old $text [expr {$i + 1}]]] >= 0} { incr n }
    if {$n != 1} { error "$what: '$old' found $n times, want once" }
    return [string map [list $old $new] $text]
}

# eqv::run dir ?-top reg_loop|pv_ctrl? ?-params {name value ...}? ?-edit {old new}? ?-timeout s?
# writes the sources, the wrapper and the sby file into dir and runs sby there. -edit changes
# the gated reg_loop.v's text (old must occur once): a planted fault, on the copy only.
# Returns a dict: status (PASS, FAIL, UNKNOWN, ERROR), step (the failing step of a FAIL's
# trace, else ""), detail (sby's summary lines or the error).
proc eqv::run {dir args} {
    variable tests; variable digital
    array set o {-top reg_loop -params {N_INIT 8 K 8 N_REF 2 N_BLANK 2} -edit {} -timeout 900}
    foreach {k v} $args {
        if {![info exists o($k)]} { error "eqv::run: unknown option $k" }
        set o($k) $v
    }
    file delete -force $dir
    file mkdir $dir
    if {[catch {
        # the reference: the ungated loop, its module renamed reg_loop_ref
        writef $dir/reg_loop_ref.v [subst1 [readf $tests/reg_loop_ungated.v] "module reg_loop #(" "module reg_loop_ref #(" reg_loop_ungated.v]
        set new [readf $digital/reg_loop.v]
        if {[llength $o(-edit)]} { set new [subst1 $new {*}$o(-edit) "planted edit"] }
        writef $dir/reg_loop.v $new
        file copy $digital/pv_icg.v $dir/pv_icg.v
        set files {reg_loop_ref.v pv_icg.v reg_loop.v}
        set cp "chparam"
        foreach {p v} $o(-params) {
            if {$p ni {N_INIT K N_REF N_BLANK} || ![string is integer -strict $v]} { error "bad parameter $p $v" }
            append cp " -set $p $v"
        }
        switch -- $o(-top) {
            reg_loop {
                set gold reg_loop_ref; set gate reg_loop
                set ins {clk rst_n en cmp}
                set read "read_verilog reg_loop_ref.v\nread_verilog pv_icg.v reg_loop.v\n$cp reg_loop_ref reg_loop\nhierarchy -check\nproc\nflatten reg_loop\n"
                # the registers compared beside the ports
                append read "expose[join [lmap m {reg_loop_ref reg_loop} {join [lmap w {sync state cnt pcnt} {string cat " $m/w:$w"}] ""}] ""]\n"
            }
            pv_ctrl {
                set gold pv_ctrl_ref; set gate pv_ctrl
                set ins {clk rst_n sclk strobe en cmp sdi}
                set top [readf $digital/pv_ctrl.v]
                set top [subst1 $top "module pv_ctrl #(" "module pv_ctrl_ref #(" pv_ctrl.v]
                set top [subst1 $top "    reg_loop #(" "    reg_loop_ref #(" pv_ctrl.v]
                writef $dir/pv_ctrl_ref.v $top
                foreach f {serial_reg.v clk_gate.v pv_ctrl.v} { file copy $digital/$f $dir/$f }
                lappend files pv_ctrl_ref.v serial_reg.v clk_gate.v pv_ctrl.v
                set read "read_verilog reg_loop_ref.v pv_ctrl_ref.v\nread_verilog serial_reg.v clk_gate.v pv_icg.v reg_loop.v pv_ctrl.v\n$cp pv_ctrl_ref pv_ctrl\nhierarchy -check\nproc\nflatten pv_ctrl_ref pv_ctrl\n"
            }
            default { error "-top $o(-top): want reg_loop or pv_ctrl" }
        }
        # the wrapper: the miter's inputs, reset at the first step, clk toggling at every step
        set w "// equiv_top: the miter of $gold and $gate (written by digital/tests/equiv.tcl)\n"
        append w "module equiv_top ([join [lmap i $ins {string cat "input wire " $i}] {, }]);\n"
        append w "    miter m ([join [lmap i $ins {string cat ".in_$i" "(" $i ")"}] {, }]);\n"
        append w "    reg init = 1'b1;\n"
        append w "    always @(\$global_clock) init <= 1'b0;\n"
        append w "    always @* if (init) assume (!rst_n);\n"
        append w "    always @(\$global_clock) if (!init) assume (clk != \$past(clk));\n"
        append w "endmodule\n"
        writef $dir/equiv_top.sv $w
        lappend files equiv_top.sv
        set sby "\[options\]\nmode prove\nmulticlock on\n\n\[engines\]\nabc pdr\n\n\[script\]\n$read"
        append sby "miter -equiv -flatten -make_assert $gold $gate miter\nread_verilog -formal equiv_top.sv\nhierarchy -top equiv_top\nprep -top equiv_top\n\n"
        append sby "\[files\]\n[join $files \n]\n"
        writef $dir/equiv.sby $sby
    } e]} { return [dict create status ERROR step "" detail $e] }
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout $o(-timeout) sby -f equiv.sby 2>@1} out]
    cd $here
    writef $dir/sby.log $out
    set status ERROR
    regexp -line {DONE \((\w+), rc=\d+\)} $out -> status
    set step ""
    if {$status eq "FAIL"} { regexp {failed assertion .* at\s+step (\d+)} $out -> step }
    set det [lsearch -all -inline -regexp [split $out \n] {summary:|DONE|ERROR|rror}]
    if {![llength $det]} { set det [lrange [split $out \n] end-5 end] }
    return [dict create status $status step $step detail [join [lrange $det end-7 end] "\n     "]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set a [list -top reg_loop -params {N_INIT 8 K 8 N_REF 2 N_BLANK 2} -out ""]
    foreach {k v} $argv {
        if {![info exists a($k)]} { puts stderr "usage: equiv.tcl ?-top reg_loop|pv_ctrl? ?-params {N_INIT 8 K 8 N_REF 2 N_BLANK 2}? ?-out DIR?"; exit 2 }
        set a($k) $v
    }
    if {$a(-out) eq ""} { set a(-out) [file join $eqv::digital build equiv $a(-top)] }
    set r [eqv::run $a(-out) -top $a(-top) -params $a(-params)]
    puts "equiv $a(-top) ($a(-params)): [dict get $r status][expr {[dict get $r step] ne "" ? " (trace: step [dict get $r step])" : ""}]\n     [dict get $r detail]"
    exit [expr {[dict get $r status] eq "PASS" ? 0 : 1}]
}
