* ctrl_supply: the control logic's own supply current, gate level (digital/pv_ctrl_gl.spice, kit
* cells sky130_fd_sc_hd on its own 1.8 V source VLOG), clocked as in the generator: the pump's
* ring oscillator (pv_ring on VDD3V3, this corner's frequency) through pv_ls_dn; its phase and
* divider-reset outputs load the generator's level shifters (pv_ls_up) as in peakvolt_hvgen.
* The closed-loop bench hvgen_reg runs the logic in d_cosim (zero current): tools/run.tcl adds
* this bench's i_logic to its i_supply at the same corner (the gate-level closed loop,
* hvgen_reg with tools/run.tcl -ctrl gl, measures the same sum directly; a test compares the
* two at tt).
* Stimulus: EN at 0.2 us; the comparator's decision (an instrument) high half of the time, 0.5 us
* on and 0.5 us off from 0 us, as in regulation where the loop pumps in bursts of a few tens of
* clocks. Window: 1-2 us, the comparator's second whole period, high then low; with the ring at
* 19-36 MHz it holds 19-36 clocks of regulation (the loop leaves its 8 + 2 start clocks by
* 0.8 us) and no refresh of the divider (after 2^8 clocks). (The window was 1.5-2.5 us, the same
* pattern 0.5 us later, in a run 20 % longer: i_logic moved -1.5 % at tt 27 C, +0.4 % at ss
* -40 C and -10.8 % at ff 125 C, where the cells' leakage is most of it: that the leakage
* follows the states the flops hold in the window is the likely cause, not checked.)
* The logic's 1900 MOSFETs dominate the run (to 2.5 us it took 381, 593 and 346 s at tt 27,
* ss -40 and ff 125 C on two cores; CI runs all three): KLU (the sparse solver of ngspice)
* halves its time against the default one (tt: 128 s against 263 s for 2 us, i_logic within
* 0.8 %).
* Under this clock (pv_ls_dn's 1.3/0.9 ns edges at tt) the gate-level logic does not count like
* its RTL (unmet list, gl.t_a); every flop is still clocked every cycle, which sets most of the
* current.
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
.include {ROOT}/digital/pv_ctrl_gl.spice
.include {SCLIB}
.options klu
VDD3 vdd3 0 3.3
VDD1 vdd1 0 1.8
VLOG vlog 0 1.8
VEN  en 0 pwl(0 0 0.2u 0 0.201u 1.8)
VRST rst_n 0 pwl(0 1.8 20n 1.8 30n 0 60n 0 70n 1.8)
VCMP cmpo 0 pulse(0 1.8 0u 1n 1n 0.499u 1u)
VSCLK sclk 0 0
VSTB  strobe 0 0
VSDI  sdi 0 0
XLSE en en3 vdd1 vdd3 0 pv_ls_up
XRING en3 ck vdd3 0 pv_ring
XLCK ck cko vdd1 0 pv_ls_dn
XCTL cko rst_n sclk strobe en cmpo sdi ph1i ph2i run drsti ready sdo sel3 sel2 sel1 sel0
+    rt1 rt0 ot1 ot0 vlog 0 pv_ctrl
XLS1 ph1i ph1 vdd1 vdd3 0 pv_ls_up
XLS2 ph2i ph2 vdd1 vdd3 0 pv_ls_up
XLSR drsti drst vdd1 vdd3 0 pv_ls_up
.control
tran 1n 2u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(cko) v(ph1i) v(ph2i) v(drsti) i(vlog)
meas tran ilog avg i(vlog) from=1u to=2u
let i_logic = -ilog
* the clock frequency over the window: 15 rising edges of the logic's clock
meas tran tck0 when v(cko)=0.9 rise=1 td=1u
meas tran tck1 when v(cko)=0.9 rise=16 td=1u
let f_logic = 15/(tck1 - tck0)
* the loop's activity: the first phase pulse in the window (PH1I rising)
meas tran tph0 when v(ph1i)=0.9 rise=1 td=1u
echo i_logic $&i_logic > result.txt
echo f_logic $&f_logic >> result.txt
echo t_ph1 $&tph0 >> result.txt
*@stress
.endc
.end
