* pump_ol: pump core with an ideal regulating instrument - start-up, rails, ripple, supply current
* HV loaded by 2 pF (kit MIM, series stack) and 1 uA. The bench instrument (ideal XSPICE
* comparator at 9.00 V and a 2 ns-edge driver) pulls EN low above the target, standing in
* for the regulation loop of release 1 part 2; it keeps the open-loop pump inside its ratings.
* MID is not measured: the core alone has no DC path to it (the generator's pv_midreg sets it).
.include {PUMPNET}
* power-up: VDD3V3 ramps from 0, so every node (also the floating middle plate of
* the series MIM stacks) starts from rest, as in silicon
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
* 2 pF load on HV: pv_cap_ser side 44.72 um (1 fF/um^2)
XCL  hv 0 pv_cap_ser side=44.72
* the load starts with the pump, so the DC operating point has every node at rest
IL   hv 0 pwl(0 0 200n 0 300n 1u)
.control
set num_threads=1
tran 5n 30u
* start-up to 90 % of the 9.0 V target, from EN rising at 200 ns
meas tran t_cross when v(hv)=8.1 rise=1
let t_start = t_cross - 200n
meas tran vhv avg v(hv) from=22u to=30u
meas tran rip_hv pp v(hv) from=22u to=30u
meas tran i_vdd avg i(vdd) from=22u to=30u
let i_vdd = -i_vdd
let eff = vhv*1e-6/(3.3*i_vdd)
echo t_start $&t_start > result.txt
echo vhv $&vhv >> result.txt
echo rip_hv $&rip_hv >> result.txt
echo i_vdd $&i_vdd >> result.txt
echo eff $&eff >> result.txt
*@stress
.endc
.end
