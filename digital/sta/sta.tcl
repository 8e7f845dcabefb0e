# sta.tcl -- OpenSTA static timing of pv_ctrl at one Liberty corner.
# Run by digital/sta/run_sta.tcl as `sta -no_init -no_splash -exit sta.tcl`; its inputs come
# in the environment: PV_STA_LIB (Liberty), PV_STA_NET (netlist), PV_STA_SDC, PV_STA_OUT
# (output folder), PV_STA_CLK (the corner's clock.sdc from digital/sta/clock.sp: latency and
# transition of clk, transition of cmp; read after the SDC).
# Writes OUT/sta.rpt (checks and the worst paths), OUT/result.txt (setup_slack, hold_slack,
# period, crit_path_delay, and gating_setup_slack, gating_hold_slack: the clock gates' GATE
# checks, which the first two include; seconds) and OUT/path.txt (the clk domain's longest flop-to-flop
# path, for the ngspice cross-check, digital/sta/xcheck.tcl). Any failure prints
# "sta.tcl: ERROR ..." and leaves no result.txt (run_sta.tcl turns that into exit 1).
proc fail {msg} { puts "sta.tcl: ERROR $msg"; exit 1 }
# the choosing step of the worst figures below (stw::least, stw::greatest; tested apart)
source [file join [file dirname [file normalize [info script]]] worst.tcl]
# the report text of an OpenSTA command (evaluated at global level)
proc capture {cmd} { set ::_cmd $cmd; with_output_to_variable s { uplevel #0 $::_cmd }; return $s }
foreach v {LIB NET SDC OUT CLK} { set $v $::env(PV_STA_$v) }
file delete -force $OUT/result.txt $OUT/path.txt $OUT/inuse.txt

if {[catch {read_liberty $LIB} e]} { fail "Liberty $LIB: $e" }
if {[catch {read_verilog $NET} e]} { fail "netlist $NET: $e" }
if {[catch {link_design pv_ctrl} e] || !$e} { fail "link_design pv_ctrl failed: $e" }
if {[catch {read_sdc $SDC} e]} { fail "SDC $SDC: $e" }
if {[catch {get_clocks clk} e] || ![llength $e]} { fail "SDC $SDC defines no clock clk" }
if {[catch {read_sdc $CLK} e]} { fail "clock constraints $CLK: $e" }

# cmp is asynchronous: the SDC's treatment holds only if it drives one flop's D alone
set loads [get_pins -of_objects [get_nets cmp] -filter "direction == input"]
if {[llength $loads] != 1 || [get_property [lindex $loads 0] lib_pin_name] ne "D"
    || ![string match *df* [get_property [get_cells -of_objects [lindex $loads 0]] ref_name]]} {
    fail "cmp must drive exactly one flop's D (the synchroniser's first flop); it drives [llength $loads] pins"
}

# constraints complete: no unconstrained endpoint, unclocked register, missing I/O delay
set v [capture {check_setup -verbose}]
set rpt [open $OUT/sta.rpt w]
puts $rpt "pv_ctrl static timing\nLiberty $LIB\nnetlist $NET\nSDC     $SDC\nperiod  [get_property [get_clocks clk] period] ns\n"
puts $rpt "---- check_setup\n[expr {$v eq "" ? "(no warnings)" : $v}]"
if {[string match *Warning* $v]} { close $rpt; fail "check_setup: constraints incomplete:\n$v" }

# the clock and cmp figures as OpenSTA applies them (inuse.txt, seconds): the source latency of
# each edge (report_clock_latency), the clock's transition at the clock pins of a path launched
# by each edge (report_checks), the transition at the pin that cmp drives
set inuse {}
set v [capture {report_clock_latency -clock clk -digits 6}]
foreach e {rise fall} {
    if {![regexp "$e -> $e\\s+min\\s+max\\s+(\\S+)\\s+(\\S+)\\s+source latency" $v -> a b] || $a != $b} { close $rpt; fail "no $e source latency of clk in:\n$v" }
    lappend inuse ck_lat_$e [expr {$a*1e-9}]
}
foreach {e opt} {rise -rise_from fall -fall_from} {
    set v [capture "report_checks -path_delay max $opt \[get_clocks clk\] -format full_clock_expanded -fields {slew} -digits 4"]
    if {![regexp -line "^\\s*(\\S+)\\s+\\S+\\s+\\S+\\s+clock clk \\($e edge\\)" $v -> sl]} { close $rpt; fail "no path launched by clk's $e edge" }
    lappend inuse ck_tr_$e [expr {$sl*1e-9}]
}
set l [get_pins -of_objects [get_nets cmp] -filter "direction == input"]
foreach e {rise fall} { lappend inuse cmp_tr_$e [expr {[get_property $l slew_max_$e]*1e-9}] }
set f [open $OUT/inuse.txt w]
foreach {k v} $inuse { puts $f "$k $v" }
close $f
# the clock gates' CLK pins, from which the clock is propagated (pv_ctrl.sdc), see the clock's
# transition at the clock net's pins: the port clk gets the same figures, edge by edge
set_input_transition -rise [expr {[dict get $inuse ck_tr_rise]*1e9}] [get_ports clk]
set_input_transition -fall [expr {[dict get $inuse ck_tr_fall]*1e9}] [get_ports clk]

# no pin beyond its Liberty max_transition (the inputs' transitions of the SDC and clock.sdc
# propagated, and the gated clocks from the clock gates' CLK pins; the ideal clock's transition
# at the clock net's pins is held by run_sta.tcl)
set v [capture {report_check_types -max_slew -violators}]
if {[string match *VIOLATED* $v]} { close $rpt; fail "max_transition violated:\n$v" }
puts $rpt "---- report_check_types -max_slew -violators\n[expr {[string trim $v] eq "" ? "(none)" : $v}]"

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts $rpt "---- worst slacks (ns)"
puts $rpt [capture {report_worst_slack -max; report_worst_slack -min; report_tns}]
# the clock gates' own checks (GATE against the rise of CLK, setup and hold; part of the worst
# slacks above, and reported apart): the worst over the gates
set ::gpins [get_pins -of_objects [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *] -filter "lib_pin_name == GATE"]
if {![llength $::gpins]} { close $rpt; fail "no clock gate (sky130_fd_sc_hd__dlclkp_1) in the netlist" }
set gating {}
set gworst {}
foreach {mm key} {max gating_setup_slack min gating_hold_slack} {
    set pairs {}
    foreach pe [find_timing_paths -path_delay $mm -to $::gpins -group_path_count 100 -endpoint_path_count 1] {
        lappend pairs [list [get_full_name [$pe pin]] [$pe slack]]
    }
    if {![llength $pairs]} { close $rpt; fail "no $mm check at the clock gates' GATE pins" }
    if {[catch {stw::least $pairs} g]} { close $rpt; fail "the clock gates' $mm checks: $g" }
    lassign $g gp w
    lappend gating $key $w
    lappend gworst "$key $w at $gp (of [llength $pairs] gates)"
}
puts $rpt "---- the clock gates' checks: GATE against CLK (worst path of each gate)"
puts $rpt [join $gworst \n]
foreach mm {max min} {
    puts $rpt [capture "report_checks -path_delay $mm -to \$::gpins -endpoint_path_count 1 -group_path_count 10 -format full_clock_expanded -fields {slew cap} -digits 3"]
}
foreach {d n} {max 3 min 3} {
    puts $rpt "---- report_checks -path_delay $d (the $n worst paths of each group)"
    puts $rpt [capture "report_checks -path_delay $d -group_path_count $n -format full_clock_expanded \
        -fields {slew cap input_pins} -digits 3"]
}
# the critical path: the worst setup (or output) check of clk, recovery excluded (a reset
# pin's path has no logic); its data arrival minus its launching clock edge
set cand {}; set pairs {}
foreach pe [find_timing_paths -path_delay max -group_path_count 20 -endpoint_path_count 1 -sort_by_slack] {
    if {[$pe check_role] ne "recovery"} { lappend pairs [list [llength $cand] [$pe slack]] }
    lappend cand $pe
}
if {![llength $pairs]} { close $rpt; fail "no setup path found" }
if {[catch {stw::least $pairs} g]} { close $rpt; fail "the setup paths: $g" }
set crit [lindex $cand [lindex $g 0]]
# (PathEnd objects die at the next report: take what is needed first)
set ::from [[lindex [get_property $crit points] 0] pin]
set ::to [$crit pin]
set arr [$crit data_arrival_time]
set js [capture {report_checks -path_delay max -from $::from -to $::to -format json}]
# launching edge of clk's 50 % waveform at the ring: rise at 0, fall at half the period
if {![regexp {"source_clock": "clk",\s*"source_clock_edge": "(rise|fall)"} $js -> edge]} { close $rpt; fail "the critical path is not launched by clk" }
# (and its source latency: the clock reaches the launching flop that much after the ring's edge)
set launch [expr {($edge eq "fall" ? [get_property [get_clocks clk] period]/2.0e9 : 0.0) + [dict get $inuse ck_lat_$edge]}]
set crit [expr {$arr - $launch}]
puts $rpt "---- the critical (setup) path"
puts $rpt [capture {report_checks -path_delay max -from $::from -to $::to -format full_clock_expanded -fields {slew cap} -digits 3}]

# the clk domain's longest flop-to-flop path (largest D arrival after its launching edge at the
# flop: the ring's edge plus the source latency, and for a flop behind a clock gate the gate's
# delay: the clock's arrival at the flop's clock pin)
# launching edge: the clock's arrival at each flop's clock pin (CLK rising, CLK_N falling), taken
# before the paths are searched (a property query may rebuild the search and free PathEnds)
set ckarr [dict create]
foreach reg [all_registers -clock clk] {
    set ckn [get_pins -of_objects $reg -filter "lib_pin_name == CLK_N"]
    set ckp [get_pins -of_objects $reg -filter "lib_pin_name == CLK"]
    set t0 [expr {[llength $ckn] ? [get_property $ckn arrival_max_fall] : [get_property $ckp arrival_max_rise]}]
    if {![string is double -strict $t0]} { close $rpt; fail "no clock arrival at the clock pin of [get_full_name $reg]" }
    dict set ckarr [get_full_name $reg] [expr {$t0*1e-9}]
}
set cand {}; set pairs {}
foreach pe [find_timing_paths -path_delay max -from [all_registers -clock clk] \
                -to [all_registers -data_pins] -group_path_count 1000 -endpoint_path_count 1] {
    set pts [get_property $pe points]
    set q [[lindex $pts 0] pin]
    set t0 [dict get $ckarr [get_full_name [get_cells -of_objects $q]]]
    lappend pairs [list [llength $cand] [expr {[$pe data_arrival_time] - $t0}]]
    lappend cand [list $pe $t0]
}
if {![llength $pairs]} { close $rpt; fail "no flop-to-flop path of clk (path.txt, the cross-check's input)" }
if {[catch {stw::greatest $pairs} g]} { close $rpt; fail "the flop-to-flop paths of clk: $g" }
lassign $g k bd
lassign [lindex $cand $k] best bt0
puts $rpt "---- the longest flop-to-flop path of clk (cross-checked in ngspice: digital/sta/xcheck.tcl)"
set f [open $OUT/path.txt w]
puts $f "# point: pin cell lib_pin edge arrival(s, after the launching edge); load: net pin cell lib_pin"
puts $f "launch_edge $bt0"
puts $f "arrival $bd"
foreach pt [get_property $best points] {
    set pin [$pt pin]; set inst [get_cells -of_objects $pin]
    puts $f "point [get_full_name $pin] [get_property $inst ref_name] [get_property $pin lib_pin_name] [$pt edge] [expr {[$pt arrival] - $bt0}]"
    if {[get_property $pin direction] eq "output"} {
        set net [get_nets -of_objects $pin]
        foreach l [get_pins -of_objects $net -filter "direction == input"] {
            puts $f "load [get_full_name $net] [get_full_name $l] [get_property [get_cells -of_objects $l] ref_name] [get_property $l lib_pin_name]"
        }
    }
    # side inputs of each cell on the path: the pins of its instance, for sensitisation
    if {[get_property $pin direction] eq "input"} {
        foreach s [get_pins -of_objects $inst -filter "direction == input"] {
            if {$s ne $pin} { puts $f "side [get_full_name $pin] [get_property $s lib_pin_name]" }
        }
    }
}
close $f
set ::from [get_cells -of_objects [[lindex [get_property $best points] 0] pin]]
set ::to [[lindex [get_property $best points] end] pin]
puts $rpt [capture {report_checks -path_delay max -from $::from -to $::to -format full_clock_expanded -fields {slew cap} -digits 3}]
close $rpt

# every figure a finite number (an unconstrained check gives none: never an infinite slack)
foreach {k v} [list setup_slack $setup hold_slack $hold crit_path_delay $crit {*}$gating] {
    if {![stw::finite $v]} { fail "$k '$v' is not a finite number" }
}
set r [open $OUT/result.txt w]
puts $r "setup_slack $setup"
puts $r "hold_slack $hold"
puts $r "period [expr {[get_property [get_clocks clk] period]*1e-9}]"
puts $r "crit_path_delay $crit"
foreach {k v} $gating { puts $r "$k $v" }
close $r
puts "sta.tcl: setup_slack $setup hold_slack $hold crit_path_delay $crit [join $gating]"
