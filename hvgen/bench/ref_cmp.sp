* ref_cmp: bandgap reference over supply and temperature, its settling at power-up, comparator
* trip point and delay
* Second measurements (hvgen/bench/xcheck.tcl, spec/xcheck.txt): the reference from the DC
* sweep against the transient average; the line sensitivity from transient steps of VDD3V3
* (28-44 us) against the DC sweep's secant; the settling from the waveform (its own band search,
* interpolated); the comparator delay from the waveforms.
* Power-up: VDD3V3 ramps from 0 to 3.3 V in 1 us. t_ref is the time from VDD3V3 crossing 90 %
* (2.97 V) to VREF's last exit from +-{REFBAND} around its settled value (the DC operating point
* at 3.3 V), searched up to 12 us: until then the comparator has not tripped (its input ramp
* crosses VREF after 12.6 us for any VREF inside the row vref's limits; the trip kicks VREF by
* about 0.6 mV), and a reference still outside the band at 12 us gives 11.1 us, past the row's
* 10 us. The generator's enable must not rise before it (README, power-up; row t_ref).
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
* VDD3V3 steps +10 % (28.5 us) and -10 % (36.5 us) after the comparator's measurements: the
* transient line sensitivity (second measurement of line_reg)
VDD  vdd 0 pwl(0 0 1u 3.3 28u 3.3 28.5u 3.63 36u 3.63 36.5u 2.97)
XBG  vdd 0 vref pb pv_bgr
* comparator input: slow ramp across VREF (10-20 us, after the filtered reference has settled),
* then steps of +-50 mV around it
VIN  inp 0 pwl(0 0 8u 1.0 10u 1.0 20u 1.6 21u 1.0 22u 1.0 22.001u {VSTEPHI} 25u {VSTEPHI} 25.001u {VSTEPLO})
XCMP inp vref pb out vdd 0 pv_cmp
.control
set num_threads=1
* reference against the clock supply (3.3 V +-10 %) and temperature, DC
dc vdd 2.97 3.63 0.33
let vr = v(vref)
let line_reg = (vr[2]-vr[0])/0.66
let vref_dc = vr[1]
set vrefdc = $&vref_dc
echo vref_dc $&vref_dc > result.txt
echo line_reg $&line_reg >> result.txt
set wr_singlescale
set wr_vecnames
wrdata refdc.txt v(vref)
* temperature dependence: from the corner runs (tt at -40, 27, 125 C in the full form)
tran 5n 44u
meas tran vref_avg avg v(vref) from=16u to=20u
meas tran vtrip find v(inp) when v(out)=1.65 fall=1 td=10.1u
let offset = vtrip - vref_avg
meas tran td_fall trig v(inp) val={VSTEPMID} rise=1 td=21.5u targ v(out) val=1.65 fall=1 td=21.5u
meas tran td_rise trig v(inp) val={VSTEPMID} fall=1 td=24.5u targ v(out) val=1.65 rise=1 td=24.5u
meas tran i_ref avg i(vdd) from=16u to=20u
let i_ref = -i_ref
* settling at power-up: the last point outside the band around the DC value, up to 12 us
meas tran t_vddup when v(vdd)=2.97 rise=1
let dref = abs(v(vref) - $vrefdc)
let t_lastout = vecmax(time * (dref gt {REFBAND}) * (time le 12u))
let t_ref = t_lastout - t_vddup
echo vref $&vref_avg >> result.txt
echo offset $&offset >> result.txt
echo td_cmp_fall $&td_fall >> result.txt
echo td_cmp_rise $&td_rise >> result.txt
echo i_ref_cmp $&i_ref >> result.txt
echo t_ref $&t_ref >> result.txt
wrdata wave.txt v(vref) v(inp) v(out)
*@stress
.endc
.end
