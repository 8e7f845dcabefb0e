# worst.tcl -- the choosing step of digital/sta/sta.tcl's worst figures, apart from OpenSTA so
# that the tests (digital/tests/run_tests.tcl) feed it planted pairs: sourced by sta.tcl (inside
# OpenSTA) and by the tests (tclsh). Each takes a list of {item value} pairs and returns the pair
# chosen, {item value}: the first of equal values. An empty list, or a value that is not a
# finite number (NaN, Inf, text), is an error naming the item: never a silent choice.
#   stw::greatest pairs   the greatest value (sta.tcl: the longest flop-to-flop path of clk)
#   stw::least pairs      the least value (sta.tcl: the clock gates' worst slack, the critical
#                         path's check)
namespace eval stw {}
proc stw::greatest {pairs} { pick $pairs > }
proc stw::least {pairs} { pick $pairs < }
proc stw::finite {v} { expr {[string is double -strict $v] && ![catch {expr {abs($v) < 1e30}} ok] && $ok} }
proc stw::pick {pairs op} {
    if {![llength $pairs]} { error "nothing to choose from (no item)" }
    set have 0
    foreach p $pairs {
        if {[llength $p] != 2} { error "not an {item value} pair: '$p'" }
        lassign $p item v
        if {![finite $v]} { error "$item: '$v' is not a finite number" }
        if {!$have || ($op eq ">" ? $v > $bv : $v < $bv)} { set have 1; set best $item; set bv $v }
    }
    list $best $bv
}
