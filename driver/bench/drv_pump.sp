* drv_pump: 2x2 matrix powered by the pump core (pump-powered form of the pattern bench)
* Pump core as in pump/bench/pump_ol.sp: ideal XSPICE comparator at 9.00 V gating EN (instrument
* standing in for the regulation loop), 2 pF on HV. The matrix draws HV and MID from the pump;
* MID's level is set as in the generator, by pv_midreg (hvgen/hvgen.spice) biased from the
* generator's reference, enabled from the start (the bench's HV and MID start at rest).
* Power-up: VDD3V3 0->3.3 V in 100 ns, EN at 200 ns, VDD1V8 1..1.5 us, pump start-up ~10 us.
* Select (1.8 V PWL instruments): cell 0 at 20 us, all four at 30 us, none at 40 us, end 50 us.
* Results: hv_min/hv_max and mid_min/mid_max while the cells switch (20..50 us), hv_pre (HV just
* before the first selection), dmid_max (HV-MID), hv_dip = hv_pre - hv_min (hv_dip1: one cell switching at 20 us,
* hv_dip3: three more cells at 30 us), the recovery time of
* HV to 8.6 V after the all-select, cell-0 rise time and discharge, output highs at phase ends.
.include {PUMPNET}
.include {ROOT}/driver/driver.spice
.include {ROOT}/hvgen/hvgen.spice
VDD  vdd 0 pwl(0 0 100n 3.3)
VENS ens 0 pwl(0 0 200n 0 201n 3.3)
AHI  [hv] [hvd] acmp
.model acmp adc_bridge(in_low=8.9999 in_high=9.0)
AENS [ens] [ensd] alog
.model alog adc_bridge(in_low=1.6 in_high=1.7)
AINV hvd hvdn dinv
.model dinv d_inverter
AEN  [hvdn ensd] en_d dand
.model dand d_and
ADRV [en_d] [en] adrv
.model adrv dac_bridge(out_low=0 out_high=3.3 t_rise=2n t_fall=2n)
X1   vdd 0 en hv mid pv_pump_core
XBG  vdd 0 vref pb pv_bgr
XMR  hv mid pb vdd 0 0 vdd 0 pv_midreg
XCL  hv 0 pv_cap_ser side=44.72
V18  v18 0 pwl(0 0 1u 0 1.5u 1.8)
VS0  s0 0 pwl(0 0 20u 0 20.01u 1.8 40u 1.8 40.01u 0)
VS1  s1 0 pwl(0 0 30u 0 30.01u 1.8 40u 1.8 40.01u 0)
VS2  s2 0 pwl(0 0 30u 0 30.01u 1.8 40u 1.8 40.01u 0)
VS3  s3 0 pwl(0 0 30u 0 30.01u 1.8 40u 1.8 40.01u 0)
XM   s0 s1 s2 s3 o0 o1 o2 o3 hv mid v18 0 pv_matrix2x2
.control
set num_threads=1
set noaskquit
tran 2n 50u
meas tran hv_pre avg v(hv) from=18u to=19.9u
meas tran hv_min min v(hv) from=20u to=50u
meas tran hv_min1 min v(hv) from=20u to=29.9u
meas tran hv_min3 min v(hv) from=30u to=39.9u
meas tran hv_max max v(hv) from=20u to=50u
meas tran mid_min min v(mid) from=20u to=50u
meas tran mid_max max v(mid) from=20u to=50u
let dm = v(hv) - v(mid)
meas tran dmid_max max dm from=1u to=50u
let hv_dip = hv_pre - hv_min
let hv_dip1 = hv_pre - hv_min1
let hv_dip3 = hv_pre - hv_min3
let t_rec = 1
meas tran t_rec when v(hv)=8.6 rise=1 td=30.01u
let t_rec = t_rec - 30u
meas tran t10 when v(o0)=0.9 rise=1 td=20u
meas tran t90 when v(o0)=8.1 rise=1 td=20u
let t_rise0 = t90 - t10
meas tran td0 when v(o0)=0.5 fall=1 td=40u
let t_dis0 = td0 - 40u
meas tran vo0_1 find v(o0) at=29.8u
meas tran vo3_2 find v(o3) at=39.8u
meas tran vo_off max v(o0) from=49u to=50u
meas tran vo_pre max v(o3) from=0 to=29.9u
echo hv_pre $&hv_pre > result.txt
echo hv_min $&hv_min >> result.txt
echo hv_max $&hv_max >> result.txt
echo hv_dip $&hv_dip >> result.txt
echo hv_dip1 $&hv_dip1 >> result.txt
echo hv_dip3 $&hv_dip3 >> result.txt
echo mid_min $&mid_min >> result.txt
echo mid_max $&mid_max >> result.txt
echo dmid_max $&dmid_max >> result.txt
echo t_rec $&t_rec >> result.txt
echo t_rise0 $&t_rise0 >> result.txt
echo t_dis0 $&t_dis0 >> result.txt
echo vo0_sel1 $&vo0_1 >> result.txt
echo vo3_all $&vo3_2 >> result.txt
echo vo_off $&vo_off >> result.txt
echo vo3_idle $&vo_pre >> result.txt
*@stress
.endc
.end
