* reg_trip: regulation threshold of divider + reference + comparator, and comparator offset
* The instrument VHV (ideal ramp) stands in for the pump: the divider is initialised with
* HV at 0 (reset and discharge switches on), then HV ramps slowly through 9 V. The HV at
* which the comparator says "above target" is the regulation threshold; its distance
* from the design trip (8.88 V, below) is the regulation error (divider ratio, reference,
* comparator offset).
* Second measurements (hvgen/bench/xcheck.tcl): the threshold from the waveforms; the offset
* of the second comparator from a DC sweep of its input (its trip against VREF's DC value).
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
VDD  vdd 0 pwl(0 0 200n 3.3)
VRST rst 0 pwl(0 3.3 10u 3.3 10.01u 0)
* EN (3.3 V): rises after RST/DIS has fallen, as in peakvolt_hvgen
VENR enr 0 pwl(0 0 10.05u 0 10.06u 3.3)
VHV  hv 0 pwl(0 0 10.5u 0 12u 8.0 32u 10.0)
XBG  vdd 0 vref pb pv_bgr
XDIV hv tap rst rst enr vref 0 pv_div
XCMP tap vref pb out vdd 0 pv_cmp
* a second comparator on the same reference, ramped directly up and down (20 mV/us): its input
* offset is the mean of the two trips less VREF. On one ramp the trip lags the static one by
* the comparator's delay (about 2 mV at every corner: measured on the rising ramp alone the
* offset read 1.6-2.2 mV above the DC sweep's); the two ramps lag in opposite senses.
VIN  inp 0 pwl(0 0 8u 1.0 28u 1.4 48u 1.0)
XCO  inp vref pb out2 vdd 0 pv_cmp
.control
set num_threads=1
* the second comparator's trip in DC (VDD3V3 at 3.3 V): second measurement of its offset
dc vin 1.05 1.35 0.0002 vdd 3.3 3.3 1
set wr_singlescale
set wr_vecnames
wrdata tripdc.txt v(out2) v(vref)
tran 5n 48u
meas tran hv_trip find v(hv) when v(out)=1.65 fall=1 td=12.1u
* the design trip: 8.88 V. The loop's average sits above its trip by the packets it lets
* through after the comparator trips (0.10-0.23 V over the 15 corners, hvgen_reg with the
* trip near 9.0 V), so the divider (XCT side 12.29 um) places the trip 0.12 V below 9.0 V
* and the regulated average near 9.0 V; reg_err is the trip's error against that design value.
let reg_err = hv_trip - 8.88
meas tran vref_avg avg v(vref) from=8u to=28u
meas tran in_trip find v(inp) when v(out2)=1.65 fall=1 td=8.1u
meas tran in_trip_dn find v(inp) when v(out2)=1.65 rise=1 td=28.1u
let offset = (in_trip + in_trip_dn)/2 - vref_avg
meas tran tap_trip find v(tap) when v(out)=1.65 fall=1 td=12.1u
let ratio = tap_trip/hv_trip
echo hv_trip $&hv_trip > result.txt
echo reg_err $&reg_err >> result.txt
echo vref $&vref_avg >> result.txt
echo offset $&offset >> result.txt
echo ratio $&ratio >> result.txt
wrdata wave.txt v(hv) v(out) v(inp) v(out2) v(vref)
*@stress
.endc
.end
