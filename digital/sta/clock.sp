* clock.sp -- the control logic's clock and comparator inputs as the generator drives them, for
* the static timing at one Liberty corner (digital/sta/run_sta.tcl runs it and writes the
* figures into the corner's clock.sdc, which digital/sta/sta.tcl reads after pv_ctrl.sdc).
* run_sta.tcl fills the run folder with .spiceinit (the kit's spinit, num_threads=1) and sim.inc:
* the kit's models at the corner's process (.lib), .temp, the parameters VDL (VDD1V8) and VDH
* (VDD3V3) and CKW (the clock net's wiring estimate, spec/spec.txt @ck_wire), and the
* includes of pump/pump_core.spice, hvgen/hvgen.spice, digital/pv_ctrl_gl.spice and the kit's
* cell library.
*  1. The clock: a 3.3 V clock (the ring's, 0.5 ns edges) through the generator's clock path
*     pv_ckout (pv_ls_dn and the kit's clkbuf_4, hvgen/hvgen.spice) into the logic's clock net:
*     the gate-level logic's own 12 clock pins (held in reset, so that only the clock moves)
*     and CKW. Latency: the ring clock's 50 % to the pins' 50 %, each edge (set_clock_latency
*     -source); of it, the buffer's own delay (its input's 50 % to the pins'). Transition: 20-80 %
*     of VDL at the pins, each edge (set_clock_transition; the Liberty's slew thresholds).
*     The buffer's input (pv_ls_dn's output): its 20-80 % transition, each edge, which
*     run_sta.tcl holds against the buffer's own Liberty max_transition.
*  2. The comparator's decision: pv_cmpout (hvgen.spice XLCM: pv_ls_dn and the kit's buf_2) from
*     a 3.3 V clock into the logic's cmp pin (one flop's D) and CKW, the clock net's estimate,
*     taken for this shorter route: its 20-80 % transition, each edge (set_input_transition on
*     cmp), and that of the buffer's input.
.include sim.inc
VL  vl 0 {VDL}
VH  vh 0 {VDH}
VCK ck 0 pulse(0 {VDH} 1n 0.5n 0.5n 5n 20n)
VCM cm 0 pulse(0 {VDH} 1n 0.5n 0.5n 5n 20n)
XCK ck cko vl 0 pv_ckout
CKW cko 0 {CKW}
XCM cm cmpo vl 0 pv_cmpout
CCW cmpo 0 {CKW}
VRST rst_n 0 0
VEN en 0 0
VZ z 0 0
XCTL cko rst_n z z en cmpo z ph1i ph2i run drsti ready sdo sel3 sel2 sel1 sel0
+    rt1 rt0 ot1 ot0 vl 0 pv_ctrl
.control
* one thread per ngspice run (ngspice otherwise starts two OpenMP threads)
set num_threads=1
tran 50p 10n
let l2 = v(vl)[0]/2
let l20 = v(vl)[0]*0.2
let l80 = v(vl)[0]*0.8
let h2 = v(vh)[0]/2
meas tran lat_r trig v(ck) val=$&h2 rise=1 targ v(cko) val=$&l2 rise=1
meas tran lat_f trig v(ck) val=$&h2 fall=1 targ v(cko) val=$&l2 fall=1
meas tran buf_r trig v(xck.ckd) val=$&l2 rise=1 targ v(cko) val=$&l2 rise=1
meas tran buf_f trig v(xck.ckd) val=$&l2 fall=1 targ v(cko) val=$&l2 fall=1
meas tran tr_r trig v(cko) val=$&l20 rise=1 targ v(cko) val=$&l80 rise=1
meas tran tr_f trig v(cko) val=$&l80 fall=1 targ v(cko) val=$&l20 fall=1
meas tran ki_r trig v(xck.ckd) val=$&l20 rise=1 targ v(xck.ckd) val=$&l80 rise=1
meas tran ki_f trig v(xck.ckd) val=$&l80 fall=1 targ v(xck.ckd) val=$&l20 fall=1
meas tran mi_r trig v(xcm.cmd) val=$&l20 rise=1 targ v(xcm.cmd) val=$&l80 rise=1
meas tran mi_f trig v(xcm.cmd) val=$&l80 fall=1 targ v(xcm.cmd) val=$&l20 fall=1
meas tran cm_r trig v(cmpo) val=$&l20 rise=1 targ v(cmpo) val=$&l80 rise=1
meas tran cm_f trig v(cmpo) val=$&l80 fall=1 targ v(cmpo) val=$&l20 fall=1
echo ck_lat_rise $&lat_r > result.txt
echo ck_lat_fall $&lat_f >> result.txt
echo ck_buf_rise $&buf_r >> result.txt
echo ck_buf_fall $&buf_f >> result.txt
echo ck_tr_rise $&tr_r >> result.txt
echo ck_tr_fall $&tr_f >> result.txt
echo ckbuf_in_tr_rise $&ki_r >> result.txt
echo ckbuf_in_tr_fall $&ki_f >> result.txt
echo cmpbuf_in_tr_rise $&mi_r >> result.txt
echo cmpbuf_in_tr_fall $&mi_f >> result.txt
echo cmp_tr_rise $&cm_r >> result.txt
echo cmp_tr_fall $&cm_f >> result.txt
quit
.endc
.end
