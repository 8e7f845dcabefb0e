# peakvolt test runner, part: every gate's input removed, emptied, cut short or garbled, and the
# tool it needs missing. A check that cannot run fails, and its message names the cause: each
# test here requires the failure (an error, a FAIL verdict, a run without results) AND that the
# message says why (string match on its text). Test names: input.<gate>.<what was done>.
# Sourced by tests/run_tests.tcl (its check and raises procs; the globals root, cases, build,
# spec, here); the files it plants live in build/tests/inputs.
set ibuild [file join $build inputs]
file delete -force $ibuild
file mkdir $ibuild
# a file of the planted inputs with this text (binary: written as given); returns its path
proc input_file {name text} {
    set f [file join $::ibuild $name]
    file mkdir [file dirname $f]
    set h [open $f w]; fconfigure $h -translation binary; puts -nonewline $h $text; close $h
    return $f
}
# the error message of a script run in the caller ("" when it does not raise)
proc input_err {script} {
    if {[catch {uplevel 1 $script} e] == 1} { return $e }
    return ""
}
# check: the script raises, and its message matches every pattern (string match)
proc raises_named {name script args} {
    set e [uplevel 1 [list input_err $script]]
    set ok [expr {$e ne ""}]
    foreach p $args { if {![string match $p $e]} { set ok 0 } }
    check $name $ok "(message: '[string range $e 0 400]'; want [join $args { and }])"
}
# the text of a real file of the repository
proc input_text {rel} { set h [open [file join $::root $rel]]; set t [read $h]; close $h; return $t }
# that text with its first line matching the regexp re replaced by line (the line number, 1 on)
proc input_replace {text re line} {
    set L [split $text \n]
    set i [lsearch -regexp $L $re]
    if {$i < 0} { error "input_replace: no line matches $re" }
    return [list [join [lreplace $L $i $i $line] \n] [expr {$i + 1}]]
}

# ---- the checker: a value that is not a finite number fails its row, named; the datasheet's
# worst value of a row is then that value. (the limits themselves: gate.spec_rows_at_limits)
set bad {}
foreach id {hv_reg iout_90 i_ls} {
    set r [pv::spec_row $spec $id]
    foreach v {nan NaN -nan inf -inf Inf 1e400 9.0.1 abc 0x10 {9.0 1}} {
        if {[pv::judge $r $v] ne "FAIL"} { lappend bad "$id '$v': [pv::judge $r $v]" }
        if {![string match "not a finite number '$v'" [pv::judge_why $r $v]]} { lappend bad "$id '$v': why '[pv::judge_why $r $v]'" }
    }
    # a finite value inside the row's limits still passes (the control)
    set in [expr {[dict get $r min] ne "" && [dict get $r max] ne "" ? ([dict get $r min]+[dict get $r max])/2.0 : [dict get $r min] ne "" ? [dict get $r min]*1.5 : [dict get $r max]*0.5}]
    if {[pv::judge $r $in] ne "PASS" || [pv::judge_why $r $in] ne ""} { lappend bad "$id $in inside: [pv::judge $r $in]" }
}
check input.judge.nan [expr {![llength $bad]}] $bad
set r [pv::spec_row $spec hv_reg]
set wbad {}
foreach vals {{9.0 nan 8.9} {nan 9.0 8.9} {9.0 8.9 inf}} {
    set w [pv::worst $r $vals]
    if {$w ni {nan inf} || [pv::judge $r $w] ne "FAIL"} { lappend wbad "$vals -> '$w'" }
}
if {[pv::worst $r {9.0 8.7}] != 8.7} { lappend wbad "{9.0 8.7} -> [pv::worst $r {9.0 8.7}]" }
check input.worst.nan [expr {![llength $wbad]}] $wbad

# ---- results (result.txt of a run folder): pv::read_results and pv::run_status
set d [file join $ibuild run]
file mkdir $d
input_file run/log.txt "Circuit: planted\nNo. of Data Rows : 10\n"
file delete -force [file join $d result.txt]
set why [pv::run_status $d 0]
check input.results.removed [string match "run aborted: no result.txt" $why] $why
input_file run/result.txt ""
set why [pv::run_status $d 0]
check input.results.empty [string match "run aborted: result.txt is empty" $why] $why
# a line cut short in its number ('1.2e' of '1.2e-06') does not parse
input_file run/result.txt "va 1.0\nvb 1.2e\n"
set why [pv::run_status $d 0]
check input.results.truncated [string match "run aborted: result.txt line 2 does not parse: 'vb 1.2e'*" $why] $why
set bad {}
foreach {line pat} [list "vhv 9.0 junk" "*'vhv 9.0 junk'*" "vhv 9.0.1" "*'vhv 9.0.1'*" "9.0" "*'9.0'*" \
        "vhv 1,5" "*'vhv 1,5'*" "\x00\xff\x01\x02 9" "*(binary)*" "vhv {9.0" "*'vhv {9.0'*"] {
    input_file run/result.txt "va 1.0\n$line\nvc 2.0\n"
    set why [pv::run_status $d 0]
    if {![string match "run aborted: result.txt line 2 does not parse: $pat" $why]} { lappend bad "[list $line]: $why" }
    set e [input_err {pv::read_results [file join $d result.txt]}]
    if {![string match "*result.txt:2: does not parse*" $e]} { lappend bad "[list $line]: read_results: '$e'" }
}
check input.results.garbled [expr {![llength $bad]}] $bad
# nan and inf are kept (the row then fails as not a finite number), the run is complete; a
# failed measurement (the name alone, or 'failed') stays not measured, as before
input_file run/result.txt "va nan\nvb -inf\nvc 2.5e-06\nvd\nve failed\n"
set r [pv::read_results [file join $d result.txt]]
set why [pv::run_status $d 0]
check input.results.nan [expr {$why eq "" && [dict get $r va] eq "nan" && [dict get $r vb] eq "-inf" && [dict get $r vc] == 2.5e-06
    && ![dict exists $r vd] && ![dict exists $r ve]
    && [pv::judge [pv::spec_row $spec hv_reg] [dict get $r va]] eq "FAIL"}] "(status '$why', values $r)"
# through tools/run.tcl: the nan row fails, its cause printed and in fails.txt; the run whose
# result.txt has a line that does not parse is without results, the line named
set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_inputs.txt] \
    -bench [file join $cases run_nan.sp],[file join $cases run_garbled.sp] -corners tt_27 -build $build -tag inputs 2>@1} out]
set fl [read_pairs [file join $build runs inputs fails.txt]]
check input.results.nan_in_the_table [expr {$rc != 0 && [regexp -line {^vn_nan .* nan!\s*$} $out]
    && [regexp -line {^FAIL vn_nan tt_27: not a finite number 'nan'$} $out] && [regexp -line {^va_nan .* 1\s*$} $out]
    && [lsearch $fl {vn_nan tt_27}] >= 0}] "(exit $rc, fails.txt: $fl)\n$out"
check input.results.garbled_run_without_results [expr {$rc != 0
    && [regexp -line {^ERROR run_garbled/tt_27: run aborted: result.txt line 2 does not parse: 'vg 9.0 junk'} $out]
    && [regexp -line {^vg_garb .* abort\s*$} $out] && [regexp {1 limit failures; 1 runs without results} $out]}] "(exit $rc)\n$out"

# ---- the tool missing: ngspice not on PATH (a PATH that holds the shell alone): the run fails,
# its status names ngspice as not found
set nd [file join $ibuild nospice]
set bin [file join $ibuild nobin]
file mkdir $bin
file delete -force [file join $bin sh]
file link -symbolic [file join $bin sh] [auto_execok sh]
pv::build_deck [file join $cases run_good.sp] $nd tt 27
set path0 $::env(PATH)
set ::env(PATH) $bin
set err [catch {pv::run_jobs [list [list nospice $nd]]} st]
set ::env(PATH) $path0
set why [expr {$err ? $st : [pv::run_status $nd [dict get $st nospice rc]]}]
check input.bench.no_tool [expr {!$err && [dict get $st nospice rc] != 0 && [string match "run aborted: ngspice not found (not on PATH)*" $why]}] $why

# ---- the run's summary (pv::read_summary): a line that is not 'column bench name value' fails
set bad {}
foreach line {"tt_27 pump_load i_out_90" "tt_27 pump_load i_out_90 2e-6 x" "tt_27 pump_load i_out_90 2e-6x" "tt_27 pump_load i_out_90 9.0.1"} {
    set f [input_file summary.txt "tt_27 pump_load f_clk 2.5e7\n$line\n"]
    set e [input_err {pv::read_summary $f}]
    if {![string match "*summary.txt:2: does not parse: '$line'*" $e]} { lappend bad "[list $line]: '$e'" }
}
check input.summary.garbled [expr {![llength $bad]}] $bad
set f [input_file summary.txt "tt_27 pump_load f_clk nan\n"]
set s [pv::read_summary $f]
check input.summary.nan [expr {[dict get $s tt_27 pump_load f_clk] eq "nan"
    && [pv::judge [pv::spec_row $spec f_clk] [pv::row_value [pv::spec_row $spec f_clk] $s tt_27 ""]] eq "FAIL"}] $s
# (a summary that does not exist is no result: the rows are not measured)
set s [pv::read_summary [file join $ibuild nosuch summary.txt]]
check input.summary.removed [expr {[dict size $s] == 0 && [pv::judge [pv::spec_row $spec f_clk] [pv::row_value [pv::spec_row $spec f_clk] $s tt_27 ""]] eq "NOT MEASURED"}] $s

# ---- the specification table (pv::read_spec), on copies of spec/spec.txt
set st [input_text spec/spec.txt]
raises_named input.spec.removed {pv::read_spec [file join $ibuild nosuch spec.txt]} "*nosuch/spec.txt*cannot be read*"
raises_named input.spec.empty {pv::read_spec [input_file spec_empty.txt ""]} "*spec_empty.txt: no row*"
# (conditions and comments but no row: empty as a table)
raises_named input.spec.no_rows {pv::read_spec [input_file spec_norows.txt [join [lsearch -all -inline -regexp [split $st \n] {^\s*(#|@|$)}] \n]]} "*spec_norows.txt: no row*"
lassign [input_replace $st {^hv_reg\s*\|} {hv_reg    | High rail, regulated, 1 uA into 2 pF      | 9.0 V +-0.4 V | 8.6  | 9.4}] t n
raises_named input.spec.truncated {pv::read_spec [input_file spec_cut.txt $t]} "*spec_cut.txt:$n: expected 10 columns, got 5*"
lassign [input_replace $st {^hv_reg\s*\|} {hv_reg    | High rail, regulated, 1 uA into 2 pF      | 9.0 V +-0.4 V | 8.6  | 9.4V   | V   | | hvgen_reg | vhv | req}] t n
raises_named input.spec.garbled {pv::read_spec [input_file spec_9.4V.txt $t]} "*spec_9.4V.txt:$n: row hv_reg: *'9.4V' is not a finite number*"
lassign [input_replace $st {^hv_reg\s*\|} {hv_reg    | High rail, regulated, 1 uA into 2 pF      | 9.0 V +-0.4 V | nan  | 9.4   | V   | | hvgen_reg | vhv | req}] t n
raises_named input.spec.nan {pv::read_spec [input_file spec_nan.txt $t]} "*spec_nan.txt:$n: row hv_reg: *'nan' is not a finite number*"
lassign [input_replace $st {^hv_reg\s*\|} {hv_reg    | High rail, regulated, 1 uA into 2 pF      | 9.0 V +-0.4 V | 8.6  | 9.4   | V   | | hvgen_reg | vhv | reqx}] t n
raises_named input.spec.garbled_kind {pv::read_spec [input_file spec_kind.txt $t]} "*spec_kind.txt:$n: kind must be req or ours*"
check input.spec.as_committed [expr {![catch {pv::read_spec [input_file spec_copy.txt $st]} x] && [llength $x] == [llength $spec]}] $x

# ---- stress output (pv::read_stress)
set sl "STRESS x1.xm1 5v0 gs 5.5 3.3 -0.2 1.5e-08"
raises_named input.stress.removed {pv::read_stress [file join $ibuild nosuch stress.txt]} "no stress output *nosuch/stress.txt*"
raises_named input.stress.empty {pv::read_stress [input_file stress_empty.txt ""]} "stress output *stress_empty.txt is empty"
raises_named input.stress.truncated {pv::read_stress [input_file stress_cut.txt "$sl\nSTRESS x1.xm2 5v0 gs 5.5 3.3\n"]} "*stress_cut.txt:2: a STRESS line with 6 fields, not 8*"
raises_named input.stress.garbled {pv::read_stress [input_file stress_word.txt "$sl\nSTRESS x1.xm2 5v0 gs 5.5 3.3 abc 1e-9\n"]} "*stress_word.txt:2: x1.xm2 gs: its min 'abc' is not a finite number*"
raises_named input.stress.nan {pv::read_stress [input_file stress_nan.txt "$sl\nSTRESS x1.xm2 5v0 gs 5.5 nan -0.1 1e-9\n"]} "*stress_nan.txt:2: x1.xm2 gs: its max 'nan' is not a finite number*"
raises_named input.stress.garbled_limit {pv::read_stress [input_file stress_lim.txt "STRESS x1.xm2 5v0 gs 0 1.0 -0.1 1e-9\n"]} "*stress_lim.txt:1: x1.xm2 gs: its limit: '0' is not > 0*"
raises_named input.stress.garbled_range {pv::read_stress [input_file stress_rng.txt "STRESS x1.xm2 1v8n bs 0.3:-1.95 0.1 -0.1 1e-9\n"]} "*stress_rng.txt:1: x1.xm2 bs: its limit: range '0.3:-1.95' does not hold 0 strictly inside*"
raises_named input.stress.range_word {pv::read_stress [input_file stress_rngw.txt "STRESS x1.xm2 1v8n bs -1.95:abc 0.1 -0.1 1e-9\n"]} "*stress_rngw.txt:1: x1.xm2 bs: its limit: '-1.95:abc' is neither a magnitude nor a range lo:hi*"
raises_named input.stress.unknown_class {pv::read_stress [input_file stress_cls.txt "STRESS x1.xm2 nokit gs 5.5 1.0 -0.1 1e-9\n"]} "*stress_cls.txt:1: x1.xm2: device class 'nokit' is not one of*"
set s [pv::read_stress [input_file stress_ok.txt "$sl\nSTRESS x1.xm2 5v0 ds 10.5 10.6 0.0 2e-08\nSTRESS x1.xm3 1v8n bs -1.95:0.3 0.31 -0.2 2e-08\nSTRESSWORST x1.xm2 ds\n"]]
check input.stress.as_written [expr {[dict get $s count] == 3 && [llength [dict get $s violations]] == 2 && [lindex [dict get $s worst] 0] eq "x1.xm3"
    && [dict get $s classes 5v0 devices] == 2 && [dict get $s classes 1v8n devices] == 1 && [dict get $s classes 5v0 violations] == 1}] $s

# ---- the cross-check table (xc::read_table), on copies of spec/xcheck.txt; a comparison whose
# second value is missing or not finite fails
if {[info procs ::xc::read_table] eq ""} { source [file join $root tools xcheck.tcl] }
set xt [input_text spec/xcheck.txt]
raises_named input.xcheck.removed {xc::read_table [file join $ibuild nosuch xcheck.txt]} "*nosuch/xcheck.txt*cannot be read*"
raises_named input.xcheck.empty {xc::read_table [input_file xcheck_empty.txt ""]} "*xcheck_empty.txt: no cross-check line*"
lassign [input_replace $xt {^hv_reg\s*\|} {hv_reg | hvgen_reg:vhv | abs 0.01}] t n
raises_named input.xcheck.truncated {xc::read_table [input_file xcheck_cut.txt $t]} "*xcheck_cut.txt:$n: expected 'row | second | tolerance | sign | how', got 3 columns*"
lassign [input_replace $xt {^hv_reg\s*\|} {hv_reg | hvgen_reg:vhv | rel 5% | + | garbled}] t n
raises_named input.xcheck.garbled {xc::read_table [input_file xcheck_tol.txt $t]} "*xcheck_tol.txt:$n: tolerance '5%' is not a finite number*"
lassign [input_replace $xt {^hv_reg\s*\|} {hv_reg | hvgen_reg:vhv | abs nan | + | garbled}] t n
raises_named input.xcheck.nan {xc::read_table [input_file xcheck_nan.txt $t]} "*xcheck_nan.txt:$n: tolerance 'nan' is not a finite number*"
lassign [input_replace $xt {^@hand\s*\|} {@hand | i_supply | 0.75 nan | garbled band}] t n
raises_named input.xcheck.garbled_band {xc::read_table [input_file xcheck_band.txt $t]} "*xcheck_band.txt:$n: band must be 'lo hi'*"
set e [dict create tol_abs 0.01 tol_rel 0.0 sign +-]
set cbad {}
foreach {p s want pat} {1.0 "" FAIL "no second value" "" 1.0 FAIL "no primary value" 1.0 nan FAIL "the second value 'nan' is not a finite number"
                        nan 1.0 FAIL "the primary value 'nan' is not a finite number" 1.0 inf FAIL "*not a finite number" 1.0 1.005 PASS ""} {
    lassign [xc::compare $p $s $e] v tol why
    if {$v ne $want || ![string match $pat $why]} { lappend cbad "[list $p $s]: $v ($why)" }
}
check input.xcheck.second_missing_or_nan [expr {![llength $cbad]}] $cbad

# ---- the hand analysis's predictions (pv::read_predictions)
raises_named input.predictions.removed {pv::read_predictions [file join $ibuild nosuch predictions.txt]} "no predictions *nosuch/predictions.txt*hand analysis*"
raises_named input.predictions.empty {pv::read_predictions [input_file pred_empty.txt ""]} "predictions *pred_empty.txt hold no line*"
raises_named input.predictions.truncated {pv::read_predictions [input_file pred_cut.txt "i_supply 5.3e-05\nt_start\n"]} "*pred_cut.txt:2: does not parse: 't_start'*"
raises_named input.predictions.garbled {pv::read_predictions [input_file pred_word.txt "i_supply 5.3e-05x\n"]} "*pred_word.txt:1: does not parse: 'i_supply 5.3e-05x'*"
raises_named input.predictions.nan {pv::read_predictions [input_file pred_nan.txt "i_supply nan\n"]} "*pred_nan.txt:1: does not parse: 'i_supply nan'*"
raises_named input.predictions.twice {pv::read_predictions [input_file pred_twice.txt "i_supply 5e-05\ni_supply 6e-05\n"]} "*pred_twice.txt:2: row i_supply predicted twice*"
set p [pv::read_predictions [input_file pred_ok.txt "i_supply 5.30499e-05\nmid_reg 4.45\n"]]
check input.predictions.as_written [expr {[dict get $p i_supply] == 5.30499e-05 && [dict get $p mid_reg] == 4.45}] $p

# ---- the laid-out area (pv::layout_area) and the row @layout_area
raises_named input.area.removed {pv::layout_area pv_pump_core [file join $ibuild nosuch pv_pump_core.bbox]} "no bounding box *nosuch/pv_pump_core.bbox: the layout flow has not built pv_pump_core"
raises_named input.area.empty {pv::layout_area pv_pump_core [input_file bbox_empty.bbox ""]} "bounding box *bbox_empty.bbox is empty"
raises_named input.area.truncated {pv::layout_area pv_pump_core [input_file bbox_cut.bbox "bbox_um 0 0 10\n"]} "bounding box *bbox_cut.bbox: want 'bbox_um x0 y0 x1 y1', not 'bbox_um 0 0 10'"
raises_named input.area.garbled {pv::layout_area pv_pump_core [input_file bbox_word.bbox "bbox_um 0 0 1O0 100\n"]} "bounding box *bbox_word.bbox: '1O0' is not a finite number"
raises_named input.area.nan {pv::layout_area pv_pump_core [input_file bbox_nan.bbox "bbox_um 0 0 nan 100\n"]} "bounding box *bbox_nan.bbox: 'nan' is not a finite number"
check input.area.as_written [expr {abs([pv::layout_area pv_pump_core [input_file bbox_ok.bbox "bbox_um -3.6 -5.4 131.63 140.52\n"]] - 135.23*145.92e-6) < 1e-9}]
# the row's value through pv::row_value: a cell the layout flow has not built is an error naming it
set ar [dict merge [pv::spec_row $spec area_core] [dict create measure pv_nosuch_cell]]
raises_named input.area.row_removed {pv::row_value $ar {} tt_27 ""} "no bounding box *pv_nosuch_cell.bbox: the layout flow has not built pv_nosuch_cell"
# through tools/run.tcl on an extracted core (a planted folder with its RC netlist, an empty
# pv_pump_core subckt, beside the small bench run_good.sp): the row and its cross-check are
# judged there; the bounding box missing and garbled fail, named; just past the limit fails and
# just inside passes (the limit of spec/spec.txt's area_core: squares on the 0.01 um grid)
set amax [dict get [pv::spec_row $spec area_core] max]
set s0 [expr {sqrt($amax*1e6)}]
set ports [dict get [pv::parse_files [list [file join $root pump pump_core.spice]]] pv_pump_core ports]
foreach {cse bbox} [list removed "" garbled "bbox_um 0 0 1O0 100\n" \
        past [format "bbox_um 0.0 0.0 %.2f %.2f\n" [expr {ceil($s0*100)/100.0}] [expr {ceil($s0*100)/100.0}]] \
        inside [format "bbox_um 0.0 0.0 %.2f %.2f\n" [expr {floor($s0*100)/100.0}] [expr {floor($s0*100)/100.0}]]] {
    set cd [file join $ibuild core_$cse]
    input_file core_$cse/pv_pump_core_rc.spice ".subckt pv_pump_core [join $ports]\n.ends pv_pump_core\n"
    if {$bbox ne ""} { input_file core_$cse/pv_pump_core.bbox $bbox }
    set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_area.txt] -bench [file join $cases run_good.sp] \
        -corners tt_27 -build $build -tag area_$cse -extracted [file join $cd pv_pump_core_rc.spice] 2>@1} out]
    set fl [read_pairs [file join $build runs area_$cse fails.txt]]
    switch -- $cse {
        removed {
            check input.area.run_removed [expr {$rc != 0 && [regexp -line {^area_core .* n/m!\s*$} $out]
                && [regexp -line {^FAIL area_core tt_27: not measured: no bounding box .*core_removed/pv_pump_core.bbox: the layout flow has not built pv_pump_core$} $out]
                && [regexp -line {^  area_core\s+layout .*FAIL \(no bounding box .*; no .*core_removed/pv_pump_core.gds} $out]
                && [lsearch $fl {area_core tt_27}] >= 0 && [lsearch $fl {xc.area_core layout}] >= 0}] "(exit $rc, fails.txt: $fl)\n$out"
        }
        garbled {
            check input.area.run_garbled [expr {$rc != 0 && [regexp -line {^area_core .* n/m!\s*$} $out]
                && [regexp -line {^FAIL area_core tt_27: not measured: bounding box .*: '1O0' is not a finite number$} $out]
                && [lsearch $fl {area_core tt_27}] >= 0}] "(exit $rc, fails.txt: $fl)\n$out"
        }
        past {
            check input.area.run_past_the_limit_fails [expr {$rc != 0 && [regexp -line {^area_core .* 0\.02\d*!\s*$} $out]
                && [lsearch $fl {area_core tt_27}] >= 0}] "(exit $rc, fails.txt: $fl)\n$out"
        }
        inside {
            # (the row passes; its cross-check still fails here: the planted folder has no GDS)
            check input.area.run_inside_the_limit_passes [expr {[regexp -line {^area_core .* 0\.02\s*$} $out]
                && [lsearch $fl {area_core tt_27}] < 0 && [lsearch $fl {xc.area_core layout}] >= 0}] "(exit $rc, fails.txt: $fl)\n$out"
        }
    }
}
# a run not on the extracted core does not read the layout: the row is not judged there (n/m)
set rc [catch {exec tclsh [file join $root tools run.tcl] -spec [file join $cases spec_area.txt] -bench [file join $cases run_good.sp] \
    -corners tt_27 -build $build -tag area_none 2>@1} out]
check input.area.not_judged_without_an_extracted_core [expr {$rc == 0 && [regexp -line {^area_core .* n/m\s*$} $out]
    && ![regexp -line {^  area_core\s+layout} $out]}] "(exit $rc)\n$out"

# ---- parameters of the netlists (pv::eval_params through pv::flatten): an expression that does
# not evaluate is an error naming the parameter, its expression and the instance; SPICE numbers
# with a scale suffix stay as written
set nl ".subckt cell a b w=2\nXM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w={wq*2} l=0.5\n.ends\nX1 n1 n2 cell w=3\n"
raises_named input.params.garbled {pv::flatten [pv::parse_spice $nl]} "parameter w = 'wq\\*2'*of instance x1.xm1 (sky130_fd_pr__nfet_g5v0d10v5) in subckt cell does not evaluate*"
set nl ".subckt cell a b w=2,5\nXM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5\n.ends\nX1 n1 n2 cell\n"
raises_named input.params.garbled_default {pv::flatten [pv::parse_spice $nl]} "parameter w = '2,5' of the defaults of subckt cell does not evaluate*"
set nl ".subckt cell a b w=2\nXM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w={w/0} l=0.5\n.ends\nX1 n1 n2 cell\n"
raises_named input.params.nan {pv::flatten [pv::parse_spice $nl]} "parameter w = 'w/0'*does not evaluate*"
set nl ".subckt cell a b w=2\nXM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w={w*2} l=0.5u\n.ends\nX1 n1 n2 cell w=3\n"
set dv [pv::flatten [pv::parse_spice $nl]]
check input.params.as_written [expr {[dict get [lindex $dv 0 3] w] == 6 && [dict get [lindex $dv 0 3] l] eq "0.5u"}] $dv
# every netlist of the repository flattens, each subckt from its own top (as layout/sch.tcl and
# the layout check read them), with the netlists it instantiates from (the generator uses the
# pump's cells; the generator and the gate-level logic the kit's standard cells): an instance of
# a subckt that none of them defines is an error (pv::flatten), never a cell left out unseen
set fbad {}
set kitsc [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach {net deps} [list pump/pump_core.spice {} hvgen/hvgen.spice [list [file join $root pump pump_core.spice] $kitsc] \
        driver/driver.spice {} digital/pv_ctrl_gl.spice [list $kitsc]] {
    set subs [pv::parse_files [concat $deps [list [file join $root $net]]]]
    set own [dict keys [pv::parse_files [list [file join $root $net]]]]
    set keys [lmap k $own {expr {$k eq "" ? [continue] : $k}}]
    foreach sub $keys {
        set map {}; foreach p [dict get $subs $sub ports] { dict set map $p $p }
        if {[catch {pv::flatten $subs $sub "" $map [pv::eval_params [dict get $subs $sub defaults] {}]} e]} { lappend fbad "$net $sub: $e" }
        if {[catch {pv::flatten $subs $sub "" $map} e]} { lappend fbad "$net $sub (no scope): $e" }
    }
}
check input.params.every_netlist_flattens [expr {![llength $fbad]}] $fbad
# alone, the generator's netlist names cells it does not define: refused, naming one
raises_named input.params.undefined_cell_refused {pv::flatten [pv::parse_files [list [file join $root hvgen hvgen.spice]]] peakvolt_hvgen} "*is neither a subckt of the parsed netlists nor a kit device*"

# ---- machine-wide slots (pv::slot_take): a ticket left empty by a runner that died while
# writing it is waited for a bounded number of looks (3), then cleared; one with a live pid
# is waited for
set sd [file join $ibuild slots]
file mkdir $sd
set env0 [expr {[info exists ::env(PV_SLOTDIR)] ? $::env(PV_SLOTDIR) : ""}]
set ::env(PV_SLOTDIR) $sd
set h [open [file join $sd q.000000000.00000000000000000000.00000000.000000] w]; close $h
set mine [pv::ticket 10]
set looks 0
while {[set sl [pv::slot_take $mine]] eq "" && $looks < 10} { incr looks }
check input.slots.empty_ticket_cleared [expr {$sl ne "" && $looks == 2}] "(slot '$sl' after $looks looks)"
if {$sl ne ""} { file delete -force $sl }
set h [open [file join $sd q.000000000.00000000000000000000.00000000.000000] w]; puts $h [pid]; close $h
set mine [pv::ticket 10]
set looks 0
while {[set sl [pv::slot_take $mine]] eq "" && $looks < 5} { incr looks }
check input.slots.live_ticket_waited_for [expr {$sl eq "" && $looks == 5}] "(slot '$sl' after $looks looks)"
if {$env0 eq ""} { unset ::env(PV_SLOTDIR) } else { set ::env(PV_SLOTDIR) $env0 }
file delete -force $sd

# ---- a step whose shell dies without writing its status: the runner's waits (step_poll, used
# by step_wait, the wait for the closed loop's queue and layout_chain_done) end after a bounded
# count of polls (dead_polls) once its process is gone, and step_wait fails naming the step
set pf [file join $ibuild sleeper.pid]
file delete -force $pf
step_start input_dead "a step killed" "sleep 1000 & echo \$! > [q $pf]; wait"
set pid [dict get $steps input_dead pid]
for {set i 0} {$i < 50 && ![file exists $pf]} {incr i} { after 100 }
set spid ""
if {![catch {open $pf} h]} { set spid [string trim [read $h]]; close $h }
catch {exec kill -9 $pid}
if {$spid ne ""} { catch {exec kill -9 $spid} }
set t0 [clock milliseconds]
set st [step_poll input_dead 100]
set ms [expr {[clock milliseconds] - $t0}]
check input.steps.dead_step_poll_ends [expr {$st eq "dead" && $ms < 100*($dead_polls + 5)}] "(poll gave '$st' after $ms ms)"
set t0 [clock milliseconds]
lassign [step_wait input_dead] rc out
set ms [expr {[clock milliseconds] - $t0}]
check input.steps.dead_step_wait_fails [expr {$rc == 1 && [string match "step input_dead died without an exit status" $out] && $ms < 1000*($dead_polls + 3)}] "(rc $rc, '$out', $ms ms)"
# (a live step is polled until its condition: the control)
step_start input_live "a live step" "sleep 3"
set st [step_poll input_live 100 {expr {[incr ::input_n] >= 5}}]
check input.steps.live_step_polled [expr {$st eq "met"}] $st
lassign [step_wait input_live] rc out
check input.steps.live_step_waited_for [expr {$rc == 0}] "(rc $rc, $out)"
dict unset steps input_dead
dict unset steps input_live
