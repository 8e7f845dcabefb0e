* hvgen_step: regulated generator under load steps (1 -> 0 -> 10 -> 1 uA) and line steps
* (VDD3V3 3.3 -> 3.63 -> 2.97 V): droop, overshoot, recovery. Control logic as in hvgen_reg.
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
VDD3 vdd3 0 pwl(0 0 100n 3.3 24u 3.3 24.5u 3.63 28u 3.63 28.5u 2.97)
VDD1 vdd1 0 pwl(0 0 100n 1.8)
VEN  en 0 pwl(0 0 500n 0 510n 1.8)
VRST rst_n 0 pwl(0 1.8 150n 1.8 160n 0 200n 0 210n 1.8)
X1   vdd3 vdd1 0 en hv mid cko cmpo ph1i ph2i drsti peakvolt_hvgen
XCL  hv 0 pv_cap_ser side=44.72
IL   hv 0 pwl(0 0 500n 0 600n 1u 12u 1u 12.01u 0 15u 0 15.01u 10u 19u 10u 19.01u 1u)
* ---- control logic: pv_ctrl in d_cosim, bridged at 1.8 V logic levels (ctrl_bridge.inc)
.model ctrl d_cosim(simulation="{CTRLSO}")
.include {ROOT}/hvgen/bench/ctrl_bridge.inc
.control
tran 5n 32u
* load released (1 -> 0 uA at 12 us): overshoot
meas tran hv_max_0u max v(hv) from=12u to=15u
* 10 uA (15-19 us): the pump's capability at the rail; droop
meas tran hv_min_10u min v(hv) from=15u to=19u
* back to 1 uA at 19 us: recovery into the band (0 when HV is already in it at 19 us: a
* strong pump climbs back above 8.6 V while still carrying the 10 uA, and 'when' finds no rise)
meas tran hv_19 find v(hv) at=19u
if hv_19 >= 8.6
  let t_recover = 0
else
  meas tran t_rec when v(hv)=8.6 rise=1 td=19u
  let t_recover = t_rec - 19u
end
meas tran hv_max_rec max v(hv) from=19u to=24u
* line: VDD3V3 +10 % (24.5-28 us) and -10 % (28.5-32 us)
meas tran hv_hi_line avg v(hv) from=26u to=28u
meas tran hv_lo_line avg v(hv) from=30u to=32u
meas tran mid_hi_line avg v(mid) from=26u to=28u
meas tran mid_lo_line avg v(mid) from=30u to=32u
meas tran hv_max_line max v(hv) from=24u to=32u
meas tran hv_min_line min v(hv) from=24u to=32u
echo hv_max_0u $&hv_max_0u > result.txt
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
