* div_droop: the capacitive divider's ratio and the droop of its tap (junction leakage).
* The divider has no DC path: its tap is grounded while EN is low (RST and DIS high), then
* released with HV at 0. The instrument VHV (ideal source) stands in for the regulated rail:
* it ramps HV to 9.0 V and holds it for 2 ms. The comparator's input (pv_cmp, biased from the
* bandgap as in the generator) hangs on the tap as in peakvolt_hvgen, so its gate and the
* reset NMOS's drain junction are the tap's leakage paths.
*   ratio      tap/HV just after the ramp (19 us)
*   ratio_err  ratio against the drawn capacitor ratio Ctop/(Ctop+Cbot) (1 and 4 fF/um^2)
*   tap_droop  fall of the tap over the 2 ms hold (V)
*   hv_drift   the regulation point's drift this causes, referred to HV (V/s): the loop
*              holds the tap at VREF, so a tap that droops by d is pumped up by d/ratio
* gmin (the conductance ngspice puts across every junction to help convergence, 1e-12 S by
* default) would alone leak 1.2 pA from the tap; it is not silicon, so this bench lowers it.
* What remains at every corner (about 0.5 pA, 3 V/s on HV) is the harness's rshunt (1e13 ohm
* from every node, for the series stacks' floating plates): the simulator's floor.
* Second measurements (hvgen/bench/xcheck.tcl): the ratio as the incremental slope of the tap
* against HV over the ramp (a fit) against tap/HV at 19 us; the drift from a fitted slope of
* the tap over the whole hold against the two-point difference.
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
VDD  vdd 0 pwl(0 0 200n 3.3)
VRST rst 0 pwl(0 3.3 10u 3.3 10.01u 0)
* EN (3.3 V): rises after RST/DIS has fallen, as in peakvolt_hvgen
VENR enr 0 pwl(0 0 10.05u 0 10.06u 3.3)
VHV  hv 0 pwl(0 0 10.5u 0 12u 9.0)
XBG  vdd 0 vref pb pv_bgr
* the reset switch's far side held at vref (tests/faults/div_hold_grounded.patch grounds it: a
* planted leak that hv_drift must catch at tt 125 C)
XDIV hv tap rst rst enr vref 0 pv_div
XCMP tap vref pb out vdd 0 pv_cmp
.option gmin=1e-15
.control
set num_threads=1
tran 50n 2.019m 0 2u
meas tran tap0 find v(tap) at=19u
meas tran tap1 find v(tap) at=2.019m
let ratio = tap0/9.0
* pv_div's XCT (series stack) and XCB (parallel stack) sides, read from hvgen.spice by run.tcl
let ratio_drawn = ({DIVCT}*{DIVCT}*1)/({DIVCT}*{DIVCT}*1 + {DIVCB}*{DIVCB}*4)
let ratio_err = ratio/ratio_drawn - 1
let tap_droop = tap0 - tap1
let hv_drift = tap_droop/ratio/2.0e-3
echo ratio $&ratio > result.txt
echo ratio_err $&ratio_err >> result.txt
echo tap_droop $&tap_droop >> result.txt
echo hv_drift $&hv_drift >> result.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(hv) v(tap)
*@stress
.endc
.end
