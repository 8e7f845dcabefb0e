# synth.tcl -- map peakvolt digital control to sky130_fd_sc_hd (Yosys Tcl mode)
# Run from digital/:  yosys -c synth.tcl   (or: make synth)
# Each module is synthesised separately at its default parameters, plus the
# flattened top pv_ctrl. Writes gate-level netlists build/<mod>_gl.v (and their
# JSON, build/<mod>_gl.json), and the report reports/synth.txt (cells + area).
# The gate-level fault checks run this script in a patched copy of the repository
# (tests/run_tests.tcl, tests/faults/digital_*.patch).
# The clock gate pv_icg (pv_icg.v, a behavioural latch and AND for simulation) is kept as a
# black box and each instance retyped to the kit's integrated clock gate
# sky130_fd_sc_hd__dlclkp_1 (same pin names CLK GATE GCLK), referenced, not copied.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build reports
set rpt reports/synth.txt
set fh [open $rpt w]
puts $fh "peakvolt digital control -- Yosys synthesis to sky130_fd_sc_hd (tt_025C_1v80)"
puts $fh "module        cells   area_um2"
close $fh

set mods {
    serial_reg {serial_reg.v}
    clk_gate   {clk_gate.v}
    reg_loop   {pv_icg.v reg_loop.v}
    pv_ctrl    {serial_reg.v clk_gate.v pv_icg.v reg_loop.v pv_ctrl.v}
}
set summary {}
foreach {top srcs} $mods {
    design -reset
    foreach s $srcs { read_verilog $s }
    if {"pv_icg.v" in $srcs} { blackbox pv_icg }
    synth -top $top -flatten
    dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
    abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
    opt_clean -purge
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    setundef -zero
    if {"pv_icg.v" in $srcs} { chtype -map pv_icg sky130_fd_sc_hd__dlclkp_1 }
    # short instance names (_<n>_) instead of abc's source-line names
    yosys rename -enumerate
    write_verilog -noattr build/${top}_gl.v
    write_json build/${top}_gl.json
    tee -q -o build/${top}_stat.txt stat -liberty $lib
    # pull the totals out of the stat report
    set f [open build/${top}_stat.txt r]; set txt [read $f]; close $f
    # (a report whose totals are not found stops the synthesis: never a '?' in synth.txt)
    set cells ""; set area ""
    regexp -line {^\s*(\d+)\s+[\d.Ee+-]+\s+cells\s*$} $txt -> cells
    regexp -line {Number of cells:\s+(\d+)} $txt -> cells
    regexp {Chip area for (?:top )?module[^:]*:\s+([\d.]+)} $txt -> area
    if {$cells eq "" || $area eq ""} { error "synth.tcl: no cell count or chip area of $top in build/${top}_stat.txt" }
    set fh [open $rpt a]
    puts $fh [format "%-12s %6s %10s" $top $cells $area]
    close $fh
}
set fh [open $rpt a]
puts $fh "\nper-cell breakdown (stat -liberty):"
foreach {top srcs} $mods {
    set f [open build/${top}_stat.txt r]; set txt [read $f]; close $f
    puts $fh "== $top ==\n$txt"
}
close $fh
