* reg_trip: regulation threshold of divider + reference + comparator, and comparator offset
* The instrument VHV (ideal ramp) stands in for the pump: the divider is initialised with
* HV at 0 (reset and discharge switches on), then HV ramps slowly through 9 V. The HV at
* which the comparator says "above target" is the regulation threshold; its distance
* from 9.0 V is the regulation error (divider ratio, reference, comparator offset).
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
VDD  vdd 0 pwl(0 0 200n 3.3)
VRST rst 0 pwl(0 3.3 1u 3.3 1.01u 0)
* EN (3.3 V): rises after RST/DIS has fallen, as in peakvolt_hvgen
VENR enr 0 pwl(0 0 1.05u 0 1.06u 3.3)
VHV  hv 0 pwl(0 0 1.5u 0 3u 8.0 23u 10.0)
XBG  vdd 0 vref pb pv_bgr
XDIV hv tap rst rst enr vref 0 pv_div
XCMP tap vref pb out vdd 0 pv_cmp
* a second comparator on the same reference, ramped directly: its input offset
VIN  inp 0 pwl(0 0 3u 1.0 23u 1.4)
XCO  inp vref pb out2 vdd 0 pv_cmp
.control
tran 5n 23u
meas tran hv_trip find v(hv) when v(out)=1.65 fall=1 td=3.1u
let reg_err = hv_trip - 9.0
meas tran vref avg v(vref) from=3u to=23u
meas tran in_trip find v(inp) when v(out2)=1.65 fall=1 td=3.1u
let offset = in_trip - vref
meas tran tap_trip find v(tap) when v(out)=1.65 fall=1 td=3.1u
let ratio = tap_trip/hv_trip
echo hv_trip $&hv_trip > result.txt
echo reg_err $&reg_err >> result.txt
echo vref $&vref >> result.txt
echo offset $&offset >> result.txt
echo ratio $&ratio >> result.txt
*@stress
.endc
.end
