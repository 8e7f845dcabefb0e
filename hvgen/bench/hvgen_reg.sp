* hvgen_reg: regulated generator with its control logic (d_cosim) - rails, ripple, start-up, supply
* Steady state is measured over 24-32 us: MID follows HV through its reservoir (MID to HV) and
* settles on its clamp more slowly than HV (the ramp of HV couples charge into MID at start-up).
* HV loaded by 2 pF (kit MIM) and {ILOAD}; pv_ctrl (digital/pv_ctrl.v through Verilator) closes the
* loop: ring clock in, comparator in, phase requests out.
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
VDD3 vdd3 0 pwl(0 0 100n 3.3)
VDD1 vdd1 0 pwl(0 0 100n 1.8)
VEN  en 0 pwl(0 0 500n 0 510n 1.8)
VRST rst_n 0 pwl(0 1.8 150n 1.8 160n 0 200n 0 210n 1.8)
X1   vdd3 vdd1 0 en hv mid cko cmpo ph1i ph2i drsti peakvolt_hvgen
* 2 pF load on HV: pv_cap_ser side 44.72 um (1 fF/um^2)
XCL  hv 0 pv_cap_ser side=44.72
IL   hv 0 pwl(0 0 500n 0 600n {ILOAD})
* ---- control logic: pv_ctrl in d_cosim, bridged at 1.8 V logic levels (ctrl_bridge.inc)
.model ctrl d_cosim(simulation="{CTRLSO}")
.include {ROOT}/hvgen/bench/ctrl_bridge.inc
.control
tran 5n 32u
meas tran t_cross when v(hv)=8.1 rise=1
let t_start = t_cross - 505n
meas tran t_rdy when v(ready)=0.9 rise=1
let t_ready = t_rdy - 505n
meas tran vhv avg v(hv) from=24u to=32u
meas tran vhv_max max v(hv) from=24u to=32u
meas tran vhv_min min v(hv) from=24u to=32u
meas tran vhv_pk max v(hv) from=0 to=32u
meas tran vmid avg v(mid) from=24u to=32u
let dmid = v(hv) - v(mid)
meas tran dmid_avg avg dmid from=24u to=32u
meas tran rip_rails pp dmid from=24u to=32u
meas tran i3 avg i(vdd3) from=24u to=32u
meas tran i1 avg i(vdd1) from=24u to=32u
let i_supply = -(i3 + i1)
let i_vdd3 = -i3
let i_vdd1 = -i1
echo t_start $&t_start > result.txt
echo t_ready $&t_ready >> result.txt
echo vhv $&vhv >> result.txt
echo vhv_max $&vhv_max >> result.txt
echo vhv_min $&vhv_min >> result.txt
echo vhv_peak $&vhv_pk >> result.txt
echo vmid $&vmid >> result.txt
echo dmid $&dmid_avg >> result.txt
echo rip_rails $&rip_rails >> result.txt
echo i_supply $&i_supply >> result.txt
echo i_vdd3 $&i_vdd3 >> result.txt
echo i_vdd1 $&i_vdd1 >> result.txt
* waveforms for the datasheet plots (build folder only)
wrdata wave.txt v(hv) v(mid)
*@stress
.endc
.end
