* the stress check inside the kit's standard cells: sky130_fd_sc_hd__clkbuf_4 (the generator's
* clock buffer) on a 1.8 V supply, its input driven to {VIN} (harness token, set by the test with
* -def VIN=...). The cell's devices are 1.8 V devices (@class_1v8): its input NMOS sees VIN on its
* gate, so VIN 1.94 V passes and 1.96 V must fail on a device inside the cell (@stress_1v8_gs
* 1.95 V), whether {SCLIB} is the kit's schematic cell netlist (tools/run.tcl -cells kit) or the
* cells as Magic extracts them from the kit's layouts (-cells ext).
.include {SCLIB}
VDD vdd 0 1.8
VIN in 0 pwl(0 0 5n 0 6n {VIN})
XB in 0 0 vdd vdd out sky130_fd_sc_hd__clkbuf_4
CL out 0 10f
.control
set num_threads=1
tran 10p 20n
meas tran vout find v(out) at=19n
echo vout $&vout > result.txt
*@stress
.endc
.end
