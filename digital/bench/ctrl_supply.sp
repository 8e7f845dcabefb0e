* ctrl_supply: the control logic's own supply current and its clock, gate level
* (digital/pv_ctrl_gl.spice, kit cells sky130_fd_sc_hd on its own 1.8 V source VLOG), as it will
* be built: the kit's cells as extracted from their layouts (diffusion areas and parasitic
* capacitance; tools/run.tcl's default, -cells ext) and each net of the logic loaded with the
* wiring estimate @pin_wire a fan-in pin ({CTRLNET}, the committed netlist with the wiring added
* by tools/cells.tcl); with -cells kit, the kit's schematic cells and no wiring (the lower bound
* of the logic's current). Clocked as in the generator: the pump's ring oscillator (pv_ring on
* VDD3V3, this corner's frequency) through the generator's clock path pv_ckout (pv_ls_dn, then
* the kit's clkbuf_4) into the logic's clock net, loaded by its 12 clock pins (26 before the clock gating of reg_loop.v) and the wiring estimate @ck_wire ({CKWIRE});
* its phase and divider-reset outputs load the generator's level shifters (pv_ls_up) as in
* peakvolt_hvgen.
* i_logic: what the logic adds to the generator's supplies: VLOG, plus the clock path's extra
* current for driving the clock net. The closed loop hvgen_reg runs the logic in d_cosim (zero
* current, its clock path unloaded), and tools/run.tcl adds this bench's i_logic to its i_supply
* at the same corner. So the clock path runs twice here, from the same ring: XCK on VCK driving
* the logic, and its unloaded twin XCK0 on VCK0; i_logic = I(VLOG) + I(VCK) - I(VCK0). (The
* gate-level closed loop, hvgen_reg with tools/run.tcl -ctrl gl, measures the sum directly; a
* test compares the two at tt.)
* tr_clk: the 20-80 % transition at the clock pins (20 % and 80 % of VDD1V8: the Liberty's slew
* thresholds), the slower of 8 rising and 8 falling edges from 0.5 us; a lost edge leaves it
* unmeasured.
* The counting check (digital/bench/count.tcl) replays this run's clock and inputs on the RTL
* in Icarus and compares the counter bits and the divider reset, clock by clock: the waveform
* file holds them.
* Stimulus: EN at 0.2 us; the comparator's decision (an instrument) high half of the time, 0.5 us
* on and 0.5 us off from 0 us, as in regulation where the loop pumps in bursts of a few tens of
* clocks. Window of i_logic: 1-2 us, the comparator's second whole period, high then low; with
* the ring at 19-36 MHz it holds 19-36 clocks of regulation (the loop leaves its 8 + 2 start
* clocks by 0.8 us) and no refresh of the divider (after 2^8 clocks). The run ends at {CSTOP}
* (2 us; longer for the counting check's sign-off form, which needs two refreshes: about 540
* clocks after EN). (The window was 1.5-2.5 us, the same pattern 0.5 us later, in a run 20 %
* longer: i_logic moved -1.5 % at tt 27 C, +0.4 % at ss -40 C and -10.8 % at ff 125 C, where
* the cells' leakage is most of it: that the leakage follows the states the flops hold in the
* window is the likely cause, not checked.)
* The logic's 1900 MOSFETs dominate the run: KLU (the sparse solver of ngspice) halves its time
* against the default one (tt: 128 s against 263 s for 2 us, i_logic within 0.8 %).
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
.include {CTRLNET}
.include {SCLIB}
.options klu trtol=2
VDD3 vdd3 0 3.3
VDD1 vdd1 0 1.8
VLOG vlog 0 1.8
VCK  vck 0 1.8
VCK0 vck0 0 1.8
VEN  en 0 pwl(0 0 30n 0 31n 1.8)
VRST rst_n 0 pwl(0 1.8 5n 1.8 6n 0 20n 0 21n 1.8)
VCMP cmpo 0 pulse(0 1.8 0.6u 1n 1n 0.499u 1u)
VSCLK sclk 0 0
VSTB  strobe 0 0
VSDI  sdi 0 0
XLSE en en3 vdd1 vdd3 0 pv_ls_up
XRING en3 ck vdd3 0 pv_ring
XCK  ck cko vck 0 pv_ckout
CKW  cko 0 {CKWIRE}
XCK0 ck ck0 vck0 0 pv_ckout
XCTL cko rst_n sclk strobe en cmpo sdi ph1i ph2i run drsti ready sdo sel3 sel2 sel1 sel0
+    rt1 rt0 ot1 ot0 vlog 0 pv_ctrl
XLS1 ph1i ph1 vdd1 vdd3 0 pv_ls_up
XLS2 ph2i ph2 vdd1 vdd3 0 pv_ls_up
XLSR drsti drst vdd1 vdd3 0 pv_ls_up
.control
* one thread per ngspice run (ngspice otherwise starts two OpenMP threads)
set num_threads=1
tran 1n {CSTOP}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(cko) v(ph1i) v(ph2i) v(drsti) i(vlog) i(vck) i(vck0) v(rst_n) v(en) v(cmpo) v(xctl.u_loop_pcnt_0) v(xctl.u_loop_pcnt_1) v(xctl.u_loop_pcnt_2) v(xctl.u_loop_pcnt_3) v(xctl.u_loop_pcnt_4) v(xctl.u_loop_pcnt_5) v(xctl.u_loop_pcnt_6) v(xctl.u_loop_pcnt_7) v(xctl.u_loop_cnt_0) v(xctl.u_loop_cnt_1) v(xctl.u_loop_cnt_2)
* (a measurement that fails leaves its vector as set before it: 1 A marks it lost, and a lost
* term, or a run that ends before the window does, leaves i_logic unmeasured)
let ilog = 1
let ick = 1
let ick0 = 1
meas tran ilog avg i(vlog) from=0.6u to=1.6u
meas tran ick avg i(vck) from=0.6u to=1.6u
meas tran ick0 avg i(vck0) from=0.6u to=1.6u
* (a window past the run's end is lost too: ngspice's avg would clip it)
let ilost = (ilog ge 1) + (ick ge 1) + (ick0 ge 1) + (vecmax(time) lt 1.6e-6)
let i_logic = -(ilog + ick - ick0)
* the clock frequency over the window: 15 rising edges of the logic's clock
meas tran tck0 when v(cko)=0.9 rise=1 td=0.6u
meas tran tck1 when v(cko)=0.9 rise=16 td=0.6u
let f_logic = 15/(tck1 - tck0)
* the loop's activity: the first phase pulse in the window (PH1I rising)
meas tran tph0 when v(ph1i)=0.9 rise=1 td=0.6u
echo f_logic $&f_logic > result.txt
echo t_ph1 $&tph0 >> result.txt
if ilost eq 0
  echo i_logic $&i_logic >> result.txt
end
* ---- tr_clk: the slower edge, 20-80 % (rising) and 80-20 % (falling), of 8 of each from 0.3 us.
* Each edge is found by its 50 % crossing (the k-th after 0.3 us) and measured from 8 ns before
* that, so that the start time never splits an edge into two; a lost crossing leaves the row
* unmeasured.
let trlo = 0.2*1.8
let trhi = 0.8*1.8
let trk = 1
let trmax = 0
let trlost = 0
while trk le 8
  let tmr = -1
  let tmf = -1
  meas tran tmr when v(cko)=0.9 rise=$&trk td=0.3u
  meas tran tmf when v(cko)=0.9 fall=$&trk td=0.3u
  if tmr le 0
    let trlost = 1
  end
  if tmf le 0
    let trlost = 1
  end
  let txr = tmr - 8n
  let txf = tmf - 8n
  let trr = -1
  let trf = -1
  meas tran trr trig v(cko) val=$&trlo rise=1 td=$&txr targ v(cko) val=$&trhi rise=1 td=$&txr
  meas tran trf trig v(cko) val=$&trhi fall=1 td=$&txf targ v(cko) val=$&trlo fall=1 td=$&txf
  if trr le 0
    let trlost = 1
  end
  if trf le 0
    let trlost = 1
  end
  if trr gt trmax
    let trmax = trr
  end
  if trf gt trmax
    let trmax = trf
  end
  let trk = trk + 1
end
if trlost eq 0
  echo tr_clk $&trmax >> result.txt
end
* ---- tr_clk end
*@stress
.endc
.end
