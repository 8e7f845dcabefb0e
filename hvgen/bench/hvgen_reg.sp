* hvgen_reg: regulated generator with its control logic (d_cosim) - start-up, rails, ripple,
* supply, then load steps (1 -> 0 -> 10 -> 1 uA) and line steps (VDD3V3 3.3 -> 3.63 -> 2.97 V).
* One transient carries both parts so that the start-up (half of the run's time points: the
* pump runs without pause) is simulated once; the two parts were separate benches until the
* CI time on two cores forced this (see README, "CI time").
*   0 - 32 us  start-up into 2 pF and 1 uA, steady state measured over 24-32 us: MID follows HV
*              through its reservoir (MID to HV) and settles on its clamp more slowly than HV
*              (the ramp of HV couples charge into MID at start-up).
*  32 - 44 us  load released (1 -> 0 uA at 32 us), 10 uA overload (35-39 us), back to 1 uA
*  44 - 52 us  VDD3V3 +10 % (44.5-48 us) and -10 % (48.5-52 us)
* HV loaded by 2 pF (kit MIM) and {ILOAD}; pv_ctrl (digital/pv_ctrl.v through Verilator) closes the
* loop: ring clock in, comparator in, phase requests out.
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
VDD3 vdd3 0 pwl(0 0 100n 3.3 44u 3.3 44.5u 3.63 48u 3.63 48.5u 2.97)
VDD1 vdd1 0 pwl(0 0 100n 1.8)
VEN  en 0 pwl(0 0 500n 0 510n 1.8)
VRST rst_n 0 pwl(0 1.8 150n 1.8 160n 0 200n 0 210n 1.8)
X1   vdd3 vdd1 0 en hv mid cko cmpo ph1i ph2i drsti peakvolt_hvgen
* 2 pF load on HV: pv_cap_ser side 44.72 um (1 fF/um^2)
XCL  hv 0 pv_cap_ser side=44.72
IL   hv 0 pwl(0 0 500n 0 600n {ILOAD} 32u {ILOAD} 32.01u 0 35u 0 35.01u 10u 39u 10u 39.01u {ILOAD})
* ---- control logic: pv_ctrl in d_cosim, bridged at 1.8 V logic levels (ctrl_bridge.inc)
.model ctrl d_cosim(simulation="{CTRLSO}")
.include {ROOT}/hvgen/bench/ctrl_bridge.inc
.control
tran 5n 52u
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
* load released (1 -> 0 uA at 32 us): overshoot
meas tran hv_max_0u max v(hv) from=32u to=35u
* 10 uA (35-39 us): the pump's capability at the rail; droop
meas tran hv_min_10u min v(hv) from=35u to=39u
* back to 1 uA at 39 us: recovery into the band (0 when HV is already in it at 39 us: a
* strong pump climbs back above 8.6 V while still carrying the 10 uA, and 'when' finds no rise)
meas tran hv_39 find v(hv) at=39u
if hv_39 >= 8.6
  let t_recover = 0
else
  meas tran t_rec when v(hv)=8.6 rise=1 td=39u
  let t_recover = t_rec - 39u
end
meas tran hv_max_rec max v(hv) from=39u to=44u
* line: VDD3V3 +10 % (44.5-48 us) and -10 % (48.5-52 us)
meas tran hv_hi_line avg v(hv) from=46u to=48u
meas tran hv_lo_line avg v(hv) from=50u to=52u
meas tran mid_hi_line avg v(mid) from=46u to=48u
meas tran mid_lo_line avg v(mid) from=50u to=52u
meas tran hv_max_line max v(hv) from=44u to=52u
meas tran hv_min_line min v(hv) from=44u to=52u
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
