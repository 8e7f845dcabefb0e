#!/usr/bin/env tclsh
# Driver release checks: tclsh driver/check.tcl
#   1. drv_pattern + drv_lsflip at the short form (tt 27, ss -40, ff 125) against spec/spec.txt
#      (every measured row and the stress check of every device must pass)
#   2. the requirements' planted fault: level-shifter GP pull-up widened 30x
#      (tests/faults/lshift_pullup_wide.patch, applied by tools/run.tcl -patch to a copy of the
#      repository), pattern bench drv_pattern at tt 27: the pattern checks must catch it (output
#      never reaches HV -> t_sw / v_hi fail)
#   3. Monte Carlo of the flip margin, tt_mm, seeds 1..8 (driver/mc.tcl) must pass
#   4. the same MC on the planted fault (mc.tcl -patch, seeds 1..2) must fail
# Prints "PASS name" / "FAIL name detail" per check; last line "N passed, N failed"; exit 1 on failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set npass 0; set nfail 0
proc result {ok name {detail ""}} {
    if {$ok} { puts "PASS $name"; incr ::npass } else { puts "FAIL $name $detail"; incr ::nfail }
}
proc run {args} {
    # returns {rc output}
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc $out]
}
# rows of a run.tcl table that failed ('!') and the "runs without results" count
proc table_fails {out} {
    set f {}
    foreach l [split $out \n] {
        if {[regexp {^(\S+)\s.*\d!} $l -> id]} { lappend f $id }
    }
    return $f
}
proc no_results {out} {
    if {[regexp {(\d+) runs without results} $out -> n]} { return $n }
    return -1
}

# the Verilog serial register as a d_cosim model
if {![file exists [file join $root digital build cosim serial_reg.so]]} {
    lassign [run make -C [file join $root digital] cosim] rc out
    if {$rc} { puts $out }
}

# 1. pattern bench, short form
set spec [file join $root spec spec.txt]
lassign [run tclsh tools/run.tcl -spec $spec -form short -bench drv_pattern,drv_lsflip -build build/drv_check] rc out
puts $out
set f [table_fails $out]
result [expr {$rc == 0 && [llength $f] == 0 && [no_results $out] == 0}] drv_pattern_short "rc=$rc failed rows: $f"

# 2. planted fault: the same rows of the pattern bench on a copy of the repository with the patch
# (tools/run.tcl -patch; the copy links the repository's built d_cosim models)
set fault [file join tests faults lshift_pullup_wide.patch]
lassign [run tclsh tools/run.tcl -spec $spec -form typ -bench drv_pattern -patch $fault -build [file join $root build drv_check_fault]] rc out
set f [table_fails $out]
puts "planted fault ($fault), failed rows: $f"
set caught [expr {$rc != 0 && [no_results $out] == 0 && ("t_sw" in $f || "v_hi" in $f)}]
if {!$caught} { puts $out }
result $caught drv_pullup_fault_caught "rc=$rc failed rows: $f (t_sw or v_hi must fail)"
# the patched run loaded its logic: the copy's deck names the serial register's d_cosim model under
# the copy (src/, {ROOT}), the file is there (the copy links the repository's built models), and
# the run gave results (a model that does not load stops ngspice before any result)
set fdir [file join $root build drv_check_fault runs typ_changed drv_pattern tt_27]
set so ""
if {![catch {open [file join $fdir deck.sp]} h]} { regexp {simulation="([^"]+serial_reg\.so)"} [read $h] -> so; close $h }
set src [file join $root build drv_check_fault runs typ_changed src]
set loaded [expr {$so ne "" && [string first $src/ $so] == 0 && [file exists $so]
    && [file exists [file join $fdir result.txt]] && [file size [file join $fdir result.txt]] > 0 && [no_results $out] == 0}]
result $loaded drv_patched_run_loads_its_logic "(d_cosim model '$so', copy $src)"

# 3. Monte Carlo flip margin
lassign [run tclsh [file join $here mc.tcl] -seeds 1..8] rc out
puts $out
result [expr {$rc == 0}] drv_mc_flip_margin [lindex [split $out \n] end]

# 4. Monte Carlo on the planted fault: must fail
lassign [run tclsh [file join $here mc.tcl] -seeds 1..2 -patch $fault] rc out
puts $out
set last [lindex [split $out \n] end]
result [expr {$rc == 1 && [string match "mc flip_margin*FAIL" $last]}] drv_mc_fault_caught $last

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
