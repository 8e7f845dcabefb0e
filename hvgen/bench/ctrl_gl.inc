* ctrl_gl.inc: the control logic as it will be built, for the closed-loop bench (hvgen_reg.sp):
* the synthesised pv_ctrl (digital/pv_ctrl_gl.spice, kit standard cells sky130_fd_sc_hd) on the
* bench's VDD1V8 (node vdd1), so that I(VDD1) carries the logic's own current. No XSPICE device.
* The including deck also includes the logic's netlist and the kit's cells as tools/run.tcl
* gives them (-cells ext: extracted from the kit's layouts, each net with the wiring estimate
* @pin_wire; -cells kit: the kit's schematic cells).
* Instruments: the serial register's inputs held low. KLU (sparse solver): the logic's 1900
* MOSFETs dominate the run, and KLU halves its time (digital/bench/ctrl_supply.sp).
* Nodes used: cko rst_n en cmpo (in), ph1i ph2i drsti ready (out).
VSCLK sclk 0 0
VSTB  strobe 0 0
VSDI  sdi 0 0
XCTL cko rst_n sclk strobe en cmpo sdi ph1i ph2i run drsti ready sdo sel3 sel2 sel1 sel0
+    rt1 rt0 ot1 ot0 vdd1 0 pv_ctrl
.options klu
* Time steps: ngspice's default trtol (7; no d_cosim device lowers it in this form of the loop).
* At trtol 7 and 4 the gate-level logic alone (digital/bench/ctrl_supply.sp) miscounts from its
* first clocks, at 3, 2 and 1 it counts like its RTL (16 clocks at tt 27 C; the counting check
* digital/bench/count.tcl), so this loop's refresh timing is the simulator's, not the logic's
* (unmet list, gl.t_a). With trtol 2 the loop took about 12 minutes of a core a simulated
* microsecond on a loaded machine, 4 to 5 hours to the end of its second refresh cycle: not run.
* tools/run.tcl adds the clock net's wiring estimate on cko (spec/spec.txt @ck_wire).
