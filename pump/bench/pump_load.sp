* pump_load: open-loop load line of the pump core. HV is forced by the instrument VHV
* (ideal source) at 9.4 and then 9.0 V; the current the pump pushes into it is the load it
* can carry at that rail voltage, and the line through the two points gives the output
* resistance and the open-circuit rail. (A third point at 8.6 V, which only those two
* figures used, took a quarter of the run.) The clock frequency and the supply current are
* measured with the pump running continuously.
* Second measurements (pump/bench/xcheck.tcl): every figure again from the waveforms
* (wave.txt); meas.raw holds the vectors the measurement lines use (tools/run.tcl -remeasure).
.include {PUMPNET}
* power-up: VDD3V3 ramps from 0, so every node (also the floating middle plate of
* the series MIM stacks) starts from rest, as in silicon
VDD  vdd 0 pwl(0 0 100n 3.3)
VEN  en 0 pwl(0 0 200n 0 201n 3.3)
X1   vdd 0 en hvp mid pv_pump_core
VHV  hvp 0 pwl(0 0 100n 2.5 200n 2.5 1.2u 9.4 8u 9.4 8.01u 9.0 12u 9.0)
.control
set num_threads=1
tran 5n 12u
meas tran i94 avg i(vhv) from=5u to=8u
meas tran i90 avg i(vhv) from=10u to=12u
meas tran ivdd90 avg i(vdd) from=10u to=12u
* the clock: phase PHI1 inside the core (bench token PHI1: x1.phi1 on the schematic; on an extracted
* netlist the net carries its layout path, which tools/run.tcl finds)
meas tran tper trig v({PHI1}) val=1.65 rise=20 targ v({PHI1}) val=1.65 rise=60
let f_clk = 40/tper
let i_out_94 = i94
let i_out_90 = i90
* output resistance from the slope and the open-circuit voltage it implies
let r_out = (9.4-9.0)/(i90-i94)
let v_oc = 9.4 + i94*r_out
* efficiency at HV = 9.0 V and against the ideal Dickson, which draws (N+1)*Iout
let eff_90 = 9.0*i90/(3.3*(-ivdd90))
let eff_rel_90 = ({STAGES}+1)*i90/(-ivdd90)
echo i_out_94 $&i_out_94 > result.txt
echo i_out_90 $&i_out_90 >> result.txt
echo r_out $&r_out >> result.txt
echo v_oc $&v_oc >> result.txt
echo eff_90 $&eff_90 >> result.txt
echo eff_rel_90 $&eff_rel_90 >> result.txt
echo f_clk $&f_clk >> result.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vhv) i(vdd) v({PHI1}) v(mid)
write meas.raw i(vhv) i(vdd) v({PHI1}) v(mid)
*@stress
.endc
.end
