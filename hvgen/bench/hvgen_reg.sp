* hvgen_reg: regulated generator with its control logic (d_cosim or gate level) - start-up, rails, ripple,
* supply, then load steps (1 -> 0 -> 10 -> 1 uA) and line steps (VDD3V3 3.3 -> 3.63 -> 2.97 V).
* One transient carries both parts so that the start-up (half of the run's time points: the
* pump runs without pause) is simulated once; the two parts were separate benches until the
* CI time on two cores forced this (see README, "CI time").
*   0 - 10 us  supplies up (VDD3V3 in 100 ns), EN low: the reference (filtered, 1.8 pF) and the
*              comparator's bias settle (within 0.5 mV by 6.2 us at every corner) before EN
*              releases the divider's tap, whose zero includes the comparator's input charge
*              at that instant (README, power-up)
*  10 - TS     EN at 10 us: start-up into 2 pF and 1 uA, then regulation. The control refreshes
*              the divider every 261 clocks (2^8 of regulation, 1 guard, 2 of reset, 2 of
*              blanking; 7.3-14 us over the corners), and the loop's figures repeat with that
*              period: a window that is not a whole number of refresh cycles aliases (an 8 us
*              window read the ripple 24.7-34.4 mV and the supply current 62.6-68.1 uA at tt/27
*              from one refresh cycle to the next). The steady-state figures are therefore
*              measured over one whole refresh cycle, from the 2nd to the 3rd refresh after EN
*              (the rising edges of DRSTI; settling criterion: the loop has run at least 528
*              clocks, 15-28 us, since EN: start-up ends within 7 us at every corner and MID
*              within about 13 us); the cross-check (hvgen/bench/xcheck.tcl) measures them
*              again over two whole cycles (2nd to 4th refresh), which also shows they have
*              settled. The 4th refresh comes by 66.5 us at the slowest clock (18.6 MHz, ss 125 C).
*              TS, the token {TSTEP}, is set by tools/run.tcl for each corner from the spec's
*              condition @tstep: after the 4th refresh at that corner (69 us at a corner it does
*              not name). A window that does not end before the load step is not measured (n/m).
*  TS - TS+12  load released (1 -> 0 uA at TS), 10 uA overload (TS+3 to TS+7 us), back to 1 uA
*  TS+12 - +20 VDD3V3 +10 % (TS+12.5 to TS+16 us) and -10 % (TS+16.5 to TS+20 us)
*  TS+20 - end EN falls at TS+20 us ({TSTOP}), the supply still at -10 % (the discharge's least
*              drive), and the load current stops with it (the 2 pF stay): HV's discharge to
*              @hv_safe (row t_hvdis); the run ends @hvdis_win later ({TEND}), past the row's limit
* HV loaded by 2 pF (kit MIM) and {ILOAD}; pv_ctrl (digital/pv_ctrl.v, through Verilator or as
* its gate-level netlist) closes the loop: ring clock in, comparator in, phase requests out.
* Waveforms: wave.txt (the cross-check's input) and meas.raw (the vectors every measurement line
* uses: tools/run.tcl -remeasure runs the measurement lines again on them, with planted faults).
.include {PUMPNET}
.include {ROOT}/hvgen/hvgen.spice
.include {SCLIB}
VDD3 vdd3 0 pwl(0 0 100n 3.3 {TSTEP+12u} 3.3 {TSTEP+12.5u} 3.63 {TSTEP+16u} 3.63 {TSTEP+16.5u} 2.97)
VDD1 vdd1 0 pwl(0 0 100n 1.8)
VEN  en 0 pwl(0 0 10u 0 10.01u 1.8 {TSTOP} 1.8 {TSTOP+10n} 0)
VRST rst_n 0 pwl(0 1.8 150n 1.8 160n 0 200n 0 210n 1.8)
X1   vdd3 vdd1 0 en hv mid cko cmpo ph1i ph2i drsti peakvolt_hvgen
* 2 pF load on HV: pv_cap_ser side 44.72 um (1 fF/um^2)
XCL  hv 0 pv_cap_ser side=44.72
IL   hv 0 pwl(0 0 10u 0 10.1u {ILOAD} {TSTEP} {ILOAD} {TSTEP+10n} 0 {TSTEP+3u} 0 {TSTEP+3.01u} 10u {TSTEP+7u} 10u {TSTEP+7.01u} {ILOAD} {TSTOP} {ILOAD} {TSTOP+10n} 0)
* ---- control logic: the CTRL token on the line below this comment is set by tools/run.tcl -ctrl:
*   cosim (default)  pv_ctrl in d_cosim (the 'ctrl' model, then ctrl_bridge.inc), bridged at
*                    1.8 V logic levels: zero delay, zero current; run.tcl adds the logic's
*                    current from the gate-level bench digital/bench/ctrl_supply.sp (same corner)
*   gl               the synthesised netlist (digital/pv_ctrl_gl.spice on the kit's cells as
*                    tools/run.tcl -cells gives them, with its wiring estimate) on vdd1
*                    (ctrl_gl.inc): i_supply is then the true sum of VDD3V3 and VDD1V8
{CTRL}
.control
set num_threads=1
* The d_cosim devices make ngspice lower the transient's trtol from 7 to 1 for the whole circuit;
* xtrtol sets it instead. At 4, tt 27 C (tools/run.tcl -corners tt_27), the loop took about 37 %
* less CPU and its figures stayed within their cross-check tolerances of trtol 1 (vhv +0.5 mV, vmid
* +0.8 mV, rip_rails 34.3 against 34.6 mV, t_start +0.19 %, i_supply -1.2 %, vhv_peak +0.6 mV,
* hv_min_line -3.7 mV), all but hv_max_0u (+36 mV; 11 mV at xtrtol 2): the overshoot after the
* load's release depends on where in a burst the release falls, which any change of the step
* times moves as well (README, "CI time").
set xtrtol=4
* TSTOP is TSTEP + 20u and TEND is TSTOP + @hvdis_win (tools/run.tcl); the gate-level loop's
* reference at tt (tools/glref.tcl) may stop after the first refresh cycle (-def TEND=32u): the
* figures after it are then not measured
tran 5n {TEND}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(hv) v(mid) v(drsti) v(ready) i(vdd3) i(vdd1)
write meas.raw v(hv) v(mid) v(drsti) v(ready) i(vdd3) i(vdd1)
meas tran t_cross when v(hv)=8.1 rise=1
let t_start = t_cross - 10.005u
meas tran t_rdy when v(ready)=0.9 rise=1
let t_ready = t_rdy - 10.005u
* the steady-state window: the 2nd to the 3rd refresh after EN (DRSTI rising), before the
* load step at TS
meas tran t_ref2 when v(drsti)=0.9 rise=2 td=10.1u
meas tran t_ref3 when v(drsti)=0.9 rise=3 td=10.1u
let t_win = t_ref3 - t_ref2
if t_ref3 < {TSTEP}
  meas tran vhv avg v(hv) from=$&t_ref2 to=$&t_ref3
  meas tran vhv_max max v(hv) from=$&t_ref2 to=$&t_ref3
  meas tran vhv_min min v(hv) from=$&t_ref2 to=$&t_ref3
  meas tran vmid avg v(mid) from=$&t_ref2 to=$&t_ref3
  let dmid = v(hv) - v(mid)
  meas tran dmid_avg avg dmid from=$&t_ref2 to=$&t_ref3
  meas tran rip_rails pp dmid from=$&t_ref2 to=$&t_ref3
  meas tran i3 avg i(vdd3) from=$&t_ref2 to=$&t_ref3
  meas tran i1 avg i(vdd1) from=$&t_ref2 to=$&t_ref3
  let i_supply = -(i3 + i1)
  let i_vdd3 = -i3
  let i_vdd1 = -i1
end
* the peak from EN to the load step, start-up included
meas tran vhv_pk max v(hv) from=0 to={TSTEP}
* load released (1 -> 0 uA at TS): overshoot
meas tran hv_max_0u max v(hv) from={TSTEP} to={TSTEP+3u}
* 10 uA (TS+3 to TS+7 us): the pump's capability at the rail; droop
meas tran hv_min_10u min v(hv) from={TSTEP+3u} to={TSTEP+7u}
* back to 1 uA at TS+7 us: recovery into the band (0 when HV is already in it then: a
* strong pump climbs back above 8.6 V while still carrying the 10 uA, and 'when' finds no rise)
meas tran hv_39 find v(hv) at={TSTEP+7u}
if hv_39 >= 8.6
  let t_recover = 0
else
  meas tran t_rec when v(hv)=8.6 rise=1 td={TSTEP+7u}
  let t_recover = t_rec - {TSTEP+7u}
end
meas tran hv_max_rec max v(hv) from={TSTEP+7u} to={TSTEP+12u}
* line: VDD3V3 +10 % (TS+12.5 to TS+16 us) and -10 % (TS+16.5 to TS+20 us)
meas tran hv_hi_line avg v(hv) from={TSTEP+14u} to={TSTEP+16u}
meas tran hv_lo_line avg v(hv) from={TSTEP+18u} to={TSTEP+20u}
meas tran mid_hi_line avg v(mid) from={TSTEP+14u} to={TSTEP+16u}
meas tran mid_lo_line avg v(mid) from={TSTEP+18u} to={TSTEP+20u}
let dmid_s = v(hv) - v(mid)
meas tran dmid_hi_line avg dmid_s from={TSTEP+14u} to={TSTEP+16u}
meas tran dmid_lo_line avg dmid_s from={TSTEP+18u} to={TSTEP+20u}
meas tran hv_max_line max v(hv) from={TSTEP+12u} to={TSTEP+20u}
meas tran hv_min_line min v(hv) from={TSTEP+12u} to={TSTEP+20u}
* HV's discharge after EN falls (its middle at TSTOP + 5 ns): the last point above {HVSAFE};
* a rail still above it at the run's end gives the whole window, past the row's limit
let hvup = (v(hv) gt {HVSAFE}) * (time gt {TSTOP})
let t_hvlast = vecmax(time * hvup)
if t_hvlast > {TSTOP}
  let t_hvdis = t_hvlast - {TSTOP+5n}
else
  let t_hvdis = 0
end
echo t_start $&t_start > result.txt
echo t_ready $&t_ready >> result.txt
echo t_ref2 $&t_ref2 >> result.txt
echo t_win $&t_win >> result.txt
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
echo dmid_hi_line $&dmid_hi_line >> result.txt
echo dmid_lo_line $&dmid_lo_line >> result.txt
echo hv_max_line $&hv_max_line >> result.txt
echo hv_min_line $&hv_min_line >> result.txt
echo t_hvdis $&t_hvdis >> result.txt
*@stress
.endc
.end
