* hvgen_reg: regulated generator with its control logic (d_cosim) - start-up, rails, ripple,
* supply, then load steps (1 -> 0 -> 10 -> 1 uA) and line steps (VDD3V3 3.3 -> 3.63 -> 2.97 V).
* One transient carries both parts so that the start-up (half of the run's time points: the
* pump runs without pause) is simulated once; the two parts were separate benches until the
* CI time on two cores forced this (see README, "CI time").
*   0 - 10 us  supplies up (VDD3V3 in 100 ns), EN low: the reference (filtered, 1.8 pF) and the
*              comparator's bias settle (within 0.5 mV by 6.2 us at every corner) before EN
*              releases the divider's tap, whose zero includes the comparator's input charge
*              at that instant (README, power-up)
*  10 - 41.5   EN at 10 us: start-up into 2 pF and 1 uA, steady state measured over 33.5-41.5 us:
*              MID follows HV through its reservoir (MID to HV) and settles on its clamp more
*              slowly than HV (the ramp of HV couples charge into MID at start-up).
* 41.5 - 53.5  load released (1 -> 0 uA at 41.5 us), 10 uA overload (44.5-48.5 us), back to 1 uA
* 53.5 - 61.5  VDD3V3 +10 % (54-57.5 us) and -10 % (58-61.5 us)
* HV loaded by 2 pF (kit MIM) and {ILOAD}; pv_ctrl (digital/pv_ctrl.v through Verilator) closes the
* loop: ring clock in, comparator in, phase requests out.
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
VDD3 vdd3 0 pwl(0 0 100n 3.3 53.5u 3.3 54u 3.63 57.5u 3.63 58u 2.97)
VDD1 vdd1 0 pwl(0 0 100n 1.8)
VEN  en 0 pwl(0 0 10u 0 10.01u 1.8)
VRST rst_n 0 pwl(0 1.8 150n 1.8 160n 0 200n 0 210n 1.8)
X1   vdd3 vdd1 0 en hv mid cko cmpo ph1i ph2i drsti peakvolt_hvgen
* 2 pF load on HV: pv_cap_ser side 44.72 um (1 fF/um^2)
XCL  hv 0 pv_cap_ser side=44.72
IL   hv 0 pwl(0 0 10u 0 10.1u {ILOAD} 41.5u {ILOAD} 41.51u 0 44.5u 0 44.51u 10u 48.5u 10u 48.51u {ILOAD})
* ---- control logic: pv_ctrl in d_cosim, bridged at 1.8 V logic levels (ctrl_bridge.inc)
.model ctrl d_cosim(simulation="{CTRLSO}")
.include {ROOT}/hvgen/bench/ctrl_bridge.inc
.control
tran 5n 61.5u
meas tran t_cross when v(hv)=8.1 rise=1
let t_start = t_cross - 10.005u
meas tran t_rdy when v(ready)=0.9 rise=1
let t_ready = t_rdy - 10.005u
meas tran vhv avg v(hv) from=33.5u to=41.5u
meas tran vhv_max max v(hv) from=33.5u to=41.5u
meas tran vhv_min min v(hv) from=33.5u to=41.5u
meas tran vhv_pk max v(hv) from=0 to=41.5u
meas tran vmid avg v(mid) from=33.5u to=41.5u
let dmid = v(hv) - v(mid)
meas tran dmid_avg avg dmid from=33.5u to=41.5u
meas tran rip_rails pp dmid from=33.5u to=41.5u
meas tran i3 avg i(vdd3) from=33.5u to=41.5u
meas tran i1 avg i(vdd1) from=33.5u to=41.5u
let i_supply = -(i3 + i1)
let i_vdd3 = -i3
let i_vdd1 = -i1
* load released (1 -> 0 uA at 41.5 us): overshoot
meas tran hv_max_0u max v(hv) from=41.5u to=44.5u
* 10 uA (44.5-48.5 us): the pump's capability at the rail; droop
meas tran hv_min_10u min v(hv) from=44.5u to=48.5u
* back to 1 uA at 48.5 us: recovery into the band (0 when HV is already in it then: a
* strong pump climbs back above 8.6 V while still carrying the 10 uA, and 'when' finds no rise)
meas tran hv_39 find v(hv) at=48.5u
if hv_39 >= 8.6
  let t_recover = 0
else
  meas tran t_rec when v(hv)=8.6 rise=1 td=48.5u
  let t_recover = t_rec - 48.5u
end
meas tran hv_max_rec max v(hv) from=48.5u to=53.5u
* line: VDD3V3 +10 % (54-57.5 us) and -10 % (58-61.5 us)
meas tran hv_hi_line avg v(hv) from=55.5u to=57.5u
meas tran hv_lo_line avg v(hv) from=59.5u to=61.5u
meas tran mid_hi_line avg v(mid) from=55.5u to=57.5u
meas tran mid_lo_line avg v(mid) from=59.5u to=61.5u
meas tran hv_max_line max v(hv) from=53.5u to=61.5u
meas tran hv_min_line min v(hv) from=53.5u to=61.5u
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
echo hv_max_0u $&hv_max_0u >> result.txt
echo hv_min_10u $&hv_min_10u >> result.txt
echo t_recover $&t_recover >> result.txt
echo hv_max_rec $&hv_max_rec >> result.txt
echo hv_hi_line $&hv_hi_line >> result.txt
echo hv_lo_line $&hv_lo_line >> result.txt
echo mid_hi_line $&mid_hi_line >> result.txt
echo mid_lo_line $&mid_lo_line >> result.txt
echo hv_max_line $&hv_max_line >> result.txt
echo hv_min_line $&hv_min_line >> result.txt
* waveforms for the datasheet plots (build folder only)
wrdata wave.txt v(hv) v(mid)
*@stress
.endc
.end
