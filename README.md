# peakvolt

```sh
make          # set-up, hand analysis, pump netlist, benches at typical (tt, 27 C), specification table
make test     # set-up, then every test: gates at their limits, digital, layout, driver, short-form benches, the unmet list
```

Both commands install what is missing on a fresh machine of the `chip` kind (`tools/setup.sh`:
make, Tcl, gnuplot and git from Debian's packages; ngspice, Icarus, Verilator, Yosys, Magic,
netgen, KLayout and the sky130A kit at `$PDK_ROOT`, default `/opt/pdk`, come with the machine
and are checked). Generated files go to `build/`. CI (`.ci/run`) runs the set-up, then
`make test`, and ends with the unmet list and the count.

**Status:** each block's sign-off (its rows at the 15 corners and over its Monte Carlo, both DRC
decks, LVS, its rows after RC extraction) is computed from the evidence by `tools/blocks.tcl`
from `spec/blocks.txt`; every test run prints the verdicts (`block ...` lines) and the datasheet's
section "Blocks and their sign-off" tabulates them. What is not met or not built is in ONE list,
`spec/shortfalls.txt` (printed by `tclsh tools/unmet.tcl`, by every test run and by CI).

peakvolt is an on-chip high-voltage actuation tile for SKY130: a regulated Dickson charge pump
with a 9 V high rail (HV) and a 4.5 V intermediate rail (MID), stacked level shifters and a 2x2
high-voltage switch matrix driving on-chip capacitors. The requirements are those of the product
requirements document; the reference documents (the thesis 'Fully Integrated BiCMOS High-Voltage
Driver Circuits for On-Chip RF-MEMS Switch Matrices' and three papers) are cited by title and
section.

## Layout of the repository

| folder | what |
|---|---|
| `spec/spec.txt` | the specification table: the single source for the checker, the hand analysis and the datasheet (the requirements' figure, our limit, reason, bench, measurement), and the conditions the harness uses (stress limits, corners, temperatures, supplies, load, Monte Carlo seeds) |
| `spec/shortfalls.txt` | the unmet list: every figure not met and everything of the requirements not built yet (`id \| kind \| where \| best \| cause`) |
| `spec/blocks.txt` | the blocks, each with its cell, netlist, layout script, benches and Monte Carlo bench; `tools/blocks.tcl` computes each block's sign-off from it (see "Blocks and sign-off") |
| `analysis/hand_analysis.tcl` | the hand analysis of the pump (plain `tclsh`): stages, losses, capacitors, area, current, start-up, ripple; confirms or revises each row of the requirements' table |
| `pump/params.tcl` | pump parameters: one source for the netlist generator, the hand analysis and (later) the layout |
| `pump/gen_pump.tcl` | generates `pump/pump_core.spice`, the pump netlist IP (committed) |
| `pump/bench/` | ngspice control-script benches of the pump |
| `layout/` | the layout flow of every block: the Magic Tcl library, the Magic driver, LVS with the port-order wrapper, the layout check, the job runner with patched copies, one entry point `tclsh layout/check.tcl` (`layout/README.md`); output in `build/layout/<job>/` |
| `pump/layout/` | Magic Tcl layout of the pump core, one cell per file, and its checks (`pump/layout/README.md`) |
| `hvgen/hvgen.spice` | the regulated generator: bandgap reference, capacitive divider, comparator, level shifters, HV discharge, `peakvolt_hvgen` |
| `hvgen/bench/` | closed-loop benches (control logic in d_cosim or as its gate-level netlist), reference/comparator, regulation threshold |
| `driver/` | stacked level shifter and 2x2 switch matrix; `driver/layout/` the level shifter's layout and its checks (`driver/README.md`) |
| `*/reports/` | the blocks' committed sign-off reports: a run's rows at the 15 corners or over the Monte Carlo, with its command, commit and the md5 of the sources it ran on |
| `tests/faults/`, `tests/cases/*.patch` | planted faults (deliberate test bugs) and gate cases just inside a limit, each a patch applied to a copy of the repository |
| `tools/datasheet.tcl` | writes `docs/datasheet.md` and its plots from the measured results |
| `tools/pv.tcl` | harness library: spec reader, netlist flattener, stress check, the job runner (machine-wide slots, the costliest job first, a progress line a minute) |
| `tools/costs.txt` | each kind of job's expected seconds on one core: the order in which the slots serve waiting jobs |
| `tools/slot.tcl` | runs one command in a machine-wide slot (the digital suite under the test runner) |
| `tools/run.tcl` | runs the benches at a corner form and prints the table |
| `tools/blocks.tcl` | the blocks' sign-off: writes a block's report from a run, and computes each block's verdict |
| `tools/cells.tcl` | the kit's standard cells as built: extracted by Magic from copies of the kit's layouts, each held against the kit's netlist in netgen; the logic's wiring estimate |
| `tools/unmet.tcl` | prints the unmet list with a count per kind |
| `digital/` | Verilog control (serial select register, clock gating, regulation loop), Icarus tests, d_cosim benches, synthesis, the gate-level view `pv_ctrl_gl.spice` and its supply bench, static timing `digital/sta/` (see `digital/README.md`) |
| `tests/` | test runner (`tests/run_tests.tcl`) and the cases the project writes itself (`tests/cases/`) |

## The pump core netlist IP

`pump/pump_core.spice`, `.subckt pv_pump_core VDD3V3 VSS EN HV MID`:

- `VDD3V3` 3.3 V supply, also the pump input; `VSS` ground; `EN` enable at 3.3 V level (low: the
  ring oscillator stops and both clock phases are held low).
- `HV` the high rail (rectified from the last stage, with an on-chip reservoir to ground);
  `MID` the plate of the MID reservoir, which sits between MID and HV, so MID follows HV's burst
  ripple and HV-MID stays steady; MID therefore also moves with any dip of HV. The core has no DC
  path to MID: the generator's `pv_midreg` sets its level (below); the core alone leaves MID
  where the reservoir's charge puts it.
- Devices: `sky130_fd_pr__pfet_g5v0d10v5`, `sky130_fd_pr__nfet_g5v0d10v5`,
  `sky130_fd_pr__cap_mim_m3_1` stacked over `sky130_fd_pr__cap_mim_m3_2`. Sizes in um:
  simulate with `.option scale=1u` and `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`.
- Regenerate after changing `pump/params.tcl`: `tclsh pump/gen_pump.tcl` (a test fails when the
  committed netlist differs from what the parameters make). `-set name=value` writes a variant
  elsewhere (`-o file`) to try a parameter (`tools/run.tcl -set` runs the benches on such a
  variant); planted faults are patches (`tests/faults/`), not parameters.
- The core is open-loop: it pumps while `EN` is high. Do not run it open-loop unloaded: its
  open-circuit rail (`v_oc`, extrapolated by `pump_load` from its 9.4 and 9.0 V points on the
  schematic netlist: 13.60 V at tt 27 C, 17.66 V at tt 125 C, the most of the 15 corners;
  `tclsh tools/run.tcl -form full -bench pump_load -tag pump_full` at 831098d, the report
  `pump/reports/pv_pump_core_full.txt`; 13.18 and 15.91 V before, while the MID tap still loaded
  stage 2) exceeds the ratings. The regulated
  generator below uses `pv_pump_ext VDD3V3 VSS EN PH1 PH2 CK HV MID`, the same stages with the
  ring clock brought out (`CK`) and the phase requests (`PH1`, `PH2`, 3.3 V level) brought in.

## The regulated generator `peakvolt_hvgen`

`hvgen/hvgen.spice` (include `pump/pump_core.spice` beside it):

```spice
.subckt peakvolt_hvgen VDD3V3 VDD1V8 VSS EN HV MID CKO CMPO PH1I PH2I DRSTI
```

- `VDD3V3` 3.3 V clock supply and pump input, `VDD1V8` 1.8 V logic supply, `VSS` ground,
  `EN` enable at 1.8 V logic level, `HV` the 9 V rail, `MID` the intermediate rail.
- The control logic (`digital/pv_ctrl.v`: regulation loop, clock gating, serial register) sits
  outside the subcircuit, as a d_cosim instance in the bench or as synthesised cells in the
  tile, on the 1.8 V logic pins: `CKO` (ring clock) -> `pv_ctrl.clk`, `CMPO` (1 = HV below
  target) -> `pv_ctrl.cmp`, `pv_ctrl.phi1/phi2` -> `PH1I/PH2I`, `pv_ctrl.div_rst` -> `DRSTI`;
  the same `EN` drives `pv_ctrl.en`. `hvgen/bench/hvgen_reg.sp` is the worked example (its
  `ctrl` model, then `hvgen/bench/ctrl_bridge.inc`; or, as built, the gate-level
  `digital/pv_ctrl_gl.spice` with the kit's cell library, `hvgen/bench/ctrl_gl.inc`):

```spice
.model ctrl d_cosim(simulation="digital/build/pv_ctrl/pv_ctrl.so")   ; make -C digital cosim
AADC [cko rst_n sclk strobe en cmpo sdi] [dclk drst dsclk dstb den dcmp dsdi] adcb
ACTL [dclk drst dsclk dstb den dcmp dsdi]
+    [dphi1 dphi2 drun ddivrst dready dsdo dsel3 dsel2 dsel1 dsel0 drt1 drt0 dot1 dot0] ctrl
ADAC [dphi1 dphi2 ddivrst dready] [ph1i ph2i drsti ready] dacb
```

- Regulation: a capacitive divider (series MIM stack over a parallel one) brings HV down to the
  1.18 V bandgap reference (the divider's design value; `vref` 1.18 V at tt 27 C in the
  datasheet's full form, `tools/run.tcl -form full -skip ctrl_supply` at 55ecc18); a PMOS-input comparator tells the loop whether to pump; the loop
  gates the pump's phases cycle by cycle. The divider has no DC path: its tap is grounded while
  `EN` is low and the control holds `div_rst` (after its reset, at power-up), when `HV` is also
  discharged (cascode from HV to ground with its gate on MID), and released with `HV` at 0 V. The
  control's periodic refresh (`div_rst` while `EN` is high) only pauses the pump: resetting the
  tap with HV up would move the regulation point. When `EN` falls the ring stops, and with it the
  control's clock: `div_rst` stays low (the closed loop with a tail after EN's fall), so the tap
  is not grounded again; it follows HV down through the divider. Keep `EN` low until HV has
  discharged before re-enabling: `t_hvdis` (HV below 0.5 V after EN falls, with VDD3V3 at
  -10 %) is held to 5 us, the requirements' figure for an electrode's discharge, since a
  selected electrode falls with HV. MID is held at or above VDD3V3 - Vt meanwhile (`XDM` in
  `pv_hvdis`), so that the cascode keeps its gate drive while HV falls.
- MID: `pv_midreg` sets the level of the pump core's MID reservoir (which sits between MID and
  HV, so MID follows HV's burst ripple). A clamp (a long PMOS) sinks a steady current
  (about 280 nA, the reference's PTAT current mirrored up to HV) that a PMOS mirror feeds into MID
  from HV; the clamp's gate sits on a capacitive divider of HV (reset with the HV divider's tap
  while `EN` is low), so MID = alpha*HV + Vsg: MID no longer follows VDD3V3 (the former clamp,
  gate on VDD3V3, gave VDD3V3 + Vsg), and at that current the clamp runs near its
  zero-temperature-coefficient point. A wide start-up clamp on a second divider tap holds MID
  while HV rises and stays off while regulating. Over a few microseconds MID follows HV one to one
  (the reservoir), so MID at the supply's steps (rows `mid_lo`, `mid_hi`) carries HV's own move
  on top of its level. The full form at a548072 (`tclsh tools/run.tcl -form full -bench
  hvgen_reg,ref_cmp,reg_trip,div_droop,ctrl_supply,pump_load -tag full`, the report
  `hvgen/reports/peakvolt_hvgen_full.txt`): MID 4.380-4.562 V while regulating and 4.283-4.649 V
  at the supply's steps, HV-MID's peak to peak 10.6-20.7 mV over the row's one refresh cycle
  (the most at ss -40 C, where MID is still settling from its start-up clamp in the window) and
  up to 25.4 mV over two (tt 125 C: the cross-check's window holds an event after a refresh that
  the row's does not; unmet list, xc.rip_rails). The current is a compromise: more
  settles MID faster but lets more of HV's burst ripple through and loads HV, which at the
  supply's -10 % end at -40 C the pump barely carries (unmet list, `hv_lo_dc`). Why the former
  MID rippled: its tap on pump stage 2 delivered its charge in
  each burst of the pump and the clamp took it away between bursts, a step of HV-MID of Q/Cmid
  at every burst. Measured in the closed loop of commit 333ce2c with 0 V sense sources on the
  tap and the clamp (a copy of the netlists, `hvgen_reg`'s deck to 45 us, after the 2nd
  refresh): 39 fC a burst at tt 27 C (6 bursts in 30.5-40.7 us), 95 fC at ff 125 C (5 bursts in
  34.1-44.9 us; tap and clamp 44 nA each), where the clamp is strongest and MID sits lowest under
  stage 2; 25 and 59 mV on the 1.6 pF reservoir, against HV-MID's 34 and 59 mV peak to peak over
  the same windows. Now both currents that cross MID are steady.
- Power-up: `EN` must rise at least 10 us after `VDD3V3` is up. The tap is released when `EN`
  rises, and its zero includes the comparator's input charge at that instant, which depends on
  whether the reference and its bias have settled (the figures of this item and the next two:
  the full form, `tclsh tools/run.tcl -form full`, before and after the change of commit a442a68,
  as its message records). Released at 1 us (the reference then took
  1.2-1.7 us), `reg_trip` and `div_droop` saw the divider ratio spread by 1.3 % over the
  corners and the threshold at sf 125 C 0.11 V lower; released after settling, the ratio
  spreads by 0.13 %. The reference now carries a 1.8 pF filter (below); the row `t_ref`
  (`ref_cmp`: VDD3V3 ramped in 1 us, from its 90 % point to VREF's last exit from +-0.5 mV of
  its DC value) holds its settling to the 10 us that EN waits; the benches raise `EN` at 10 us.
- The reference is filtered (1.8 pF from VREF to VSS): without it VREF rose 11 mV above its
  settled value during the benches' 0.5 us ramp of `VDD3V3` to 3.63 V and fell 23 mV below it on
  the ramp to 2.97 V, at every corner, and the loop followed (0.08 and 0.18 V on HV).
- The regulated average sits above the comparator's trip by the packets the loop lets through
  after the trip (0.10-0.23 V over the corners), so the divider places the trip at 8.88 V, 0.12 V
  below 9.0 V; `reg_err` is the trip's error against 8.88 V.
- The tap's only leak is its reset switch, and a leaking tap is pumped back up by HV: the
  regulation point drifts by I_leak/(C_tap*ratio). With the switch's far side grounded it
  drifted 266 V/s at tt 125 C and 1810 V/s at sf 125 C (`div_droop` at the full form,
  `tclsh tools/run.tcl -form full -bench div_droop`, before the change of commit 0a42b94, as its
  message records), out of the band within a millisecond. The switch's far side is therefore held at `VREF` while `EN` is high (the
  tap sits near `VREF`, so the switch sees Vgs = -VREF and Vds near 0). `div_droop` then
  measured about 3 V/s at every corner (the same run after the change, commit 0a42b94), which is the simulator's own floor (the decks'
  `rshunt`); the hold time below that floor (junction and MIM leakage) is for measurement.

## Benches, corners and the table

```sh
tclsh tools/run.tcl -form typ      # tt 27 C
tclsh tools/run.tcl -form short    # tt 27 C, ss -40 C, ff 125 C (CI)
tclsh tools/run.tcl -form rc       # the corners at which CI runs the extracted netlists (same three)
tclsh tools/run.tcl -form full     # tt ff ss fs sf at -40, 27, 125 C (sign-off)
tclsh tools/run.tcl -bench pump_ol -form short
tclsh tools/run.tcl -bench reg_trip -mc 40 -mccorner tt_mm     # Monte Carlo, seeds 1..40, mismatch
tclsh tools/run.tcl -bench reg_trip -mc 40 -mccorner mc_mm     # process and mismatch
tclsh layout/check.tcl                                         # the layout flow: every block's cells, faults and gates
tclsh tools/run.tcl -form rc -bench pump_load,drv_lsflip -extracted build/layout/pv_pump_core/pv_pump_core_rc.spice \
    -extracted build/layout/pv_lshift/pv_lshift_rc.spice -tag short_rc   # the extracted cells in place of their schematics
tclsh tools/blocks.tcl report lshift lshift_full full          # a block's report from a run (full, mc_tt_mm, mc_mc_mm)
tclsh tools/blocks.tcl verdict                                 # every block's sign-off from the evidence in build/ and the reports
tclsh tools/run.tcl -bench div_droop -corners tt_125 -patch tests/faults/div_hold_grounded.patch   # a planted fault: a patch on a copy
tclsh tools/run.tcl -bench ctrl_supply -corners tt_27 -cells kit   # the logic on the kit's schematic cells, no wiring
tclsh tools/run.tcl -form full -tag full -reuse full_gen -reuse-bench hvgen_reg,pump_load   # judge an earlier run's folders as this run's
tclsh tools/datasheet.tcl                                      # docs/datasheet.md from build/runs/*
```

Every bench is an ngspice control script beside the cell it tests (`<cell>/bench/<name>.sp`). It
measures with `meas`/`let` and writes `name value` lines to `result.txt`; the harness builds the
deck (corner, temperature, seed), runs the jobs in parallel (`PV_JOBS` sets how many, default
`nproc`; the costliest first, by `tools/costs.txt`; a progress line a minute with the runs done
and each running run's simulated time), collects the numbers and holds each against
`spec/spec.txt`. Per-run folders, decks and
logs are under `build/runs/<form>/<bench>/<corner>_<temp>/`.

The forms' corners and temperatures, the stress limits, the supplies, the load, the Monte
Carlo seeds and the closed loop's step start at each corner are the `@` lines of
`spec/spec.txt`; the harness reads them there, and the tests compare them with what the runs
actually used (the decks' `.lib` corner, `.temp` and seed, the benches' supply sources and
load, the closed loop's load step and end). A row whose bench ran but gave no value (a `meas` that found
nothing) prints `n/m!` and fails like a row outside its limit.

The Monte Carlo runs only the threshold bench; the row `hv_reg_mc` holds the requirements' 8.6-9.4 V
on each seed's regulated rail, taken as its trip plus the loop's overshoot above its trip at
tt 27 C without mismatch (the closed loop's `vhv` less the trip bench's `hv_trip`, from a form
run before the Monte Carlo).

The short form uses ss at -40 C and ff at 125 C as its extremes rather than the requirements' example (their CI section)
(ss/125, ff/-40): the pump's weakest point is the slow, cold corner (highest thresholds: least
clock amplitude and most switch drop), and its highest gain, rail stress and ripple are at the
fast, hot corner.

### The control logic in the figures

The closed loop runs the control logic one of two ways (`tools/run.tcl -ctrl`, the bench's CTRL
token):

- `cosim` (default, CI and the forms): `pv_ctrl` in d_cosim, zero delay and zero current. Its
  current comes from `digital/bench/ctrl_supply.sp`, the synthesised logic
  (`digital/pv_ctrl_gl.spice`) on its own 1.8 V source, clocked by the pump's ring oscillator at
  the same corner through the generator's clock path (row `i_logic`: the logic's own current and
  what the clock path draws to drive its clock net); the harness adds it to the loop's `i_supply`
  at the same column and prints both parts, and `i_supply` is not measured where `ctrl_supply`
  did not run. The logic is simulated as it will be built: the kit's cells as Magic extracts
  them from the kit's layouts (diffusion areas and parasitic capacitance), each net of the logic
  with the wiring estimate `@pin_wire` a fan-in pin and the clock net with `@ck_wire`
  (`tools/cells.tcl`: the layouts are copied into `build/cells/`, extracted there once for a set
  of cells, and each extracted cell is held against the kit's netlist in netgen before any
  bench uses it; nothing is written under `$PDK_ROOT`, which the test runs check). `tools/run.tcl
  -cells kit` simulates the kit's schematic cell netlist without wiring instead: CI runs
  `ctrl_supply` so at tt 27 C (run `kitcells`) as the lower bound of `i_logic`.
- `gl`: the gate-level netlist itself in the loop on VDD1V8 (`hvgen/bench/ctrl_gl.inc`, no
  XSPICE device, so ngspice keeps its `trtol` of 7); `i_supply` is then the true sum of VDD3V3
  and VDD1V8. The logic's 1706 MOSFETs (its 122 cells in the kit's cell netlist) make this loop slow: about 120 s a simulated microsecond
  on an idle core (with KLU, ngspice's sparse solver, which halves the logic's time) and
  200-350 s on a loaded machine, against about 19 s for the d_cosim loop there (its reference
  run, `tclsh tools/run.tcl -corners tt_27 -bench hvgen_reg -ctrl gl -tag gl_tt -def TEND=32u`,
  at 28b93de, 627925f and 5acaacf: 5291 s on one loaded core at 627925f, 3449 s at 5acaacf, as
  their messages record); a whole run
  (65-82 us at the short form's corners, 89 us at the others) takes hours a corner, so it is a
  sign-off run. Its reference at tt 27 C runs to the
  end of the first refresh cycle: `tclsh tools/run.tcl -corners tt_27 -bench hvgen_reg -ctrl gl
  -tag gl_tt -def TEND=32u`, then `tclsh tools/glref.tcl` keeps its figures over that cycle
  (`xc::hvgen_window`) in `tests/cases/gl_loop_tt27.txt` with the md5 of each input; the tests
  refuse that file once an input has changed, and hold CI's d_cosim loop against it on the same
  window (rails, ripple, start-up, `i_supply` of the two methods, and the control's refresh
  timing).

The logic's clock. The ring's 3.3 V clock reaches the logic through `pv_ckout` in
`hvgen/hvgen.spice`: `pv_ls_dn` (two thick-oxide inverters on VDD1V8), then the kit's
`sky130_fd_sc_hd__clkbuf_4`, into the logic's 12 clock pins (26 before the clock gating of
`digital/reg_loop.v`) and the wiring estimate `@ck_wire`;
the comparator's decision likewise through `pv_cmpout` (`pv_ls_dn`, then the kit's `buf_2`).
`pv_ls_dn` alone gave the clock net edges beyond the 1.5 ns for which the cells are
characterised (their Liberty's `max_transition`). The row `tr_clk` (`ctrl_supply`) holds the
edge at the clock pins against the least `max_transition` of those pins in the Liberty files of
`@lib_corners`, read from the files (`tools/pv.tcl`, `pv::liberty_max_transition`); the planted
patch `tests/faults/ckbuf_removed.patch` (applied to a copy by `tools/run.tcl -patch`) removes
the buffer and must fail it in CI, at ss -40 C: with the gated logic's 12 clock pins and
`@ck_wire` 35 fF, `pv_ls_dn` alone gives 1.64 ns there, and 1.41 ns at tt 27 C, inside the
limit (`tools/run.tcl -bench ctrl_supply -corners <column> -patch
tests/faults/ckbuf_removed.patch -def CSTOP=0.7u` at 4efd257, the patch then in `hvgen/faults/`). The static timing takes the clock's latency and transition,
and the `cmp` pin's transition, from ngspice at each of its corners (`digital/sta/clock.sp`).

The counting check (`digital/bench/count.tcl`) replays a `ctrl_supply` run's own clock, reset,
enable and comparator waveforms on the RTL in Icarus and compares the counters and the divider
reset, clock by clock; CI runs it on the short form's 28 first clocks at each corner. It found
(the gate-level loop's reference run above and `ctrl_supply` with `tclsh digital/bench/count.tcl`,
at 9e70b18, as its message records) that the gate-level logic's miscounting (its refresh 233 clocks after the release instead of
257 in the loop; alone, its counter's LSB rising 155 times in 296 clocks) is the simulator's:
at ngspice's default `trtol` 7, and at 4, the time steps are too coarse for the kit's flops and
they flip between clock edges; at 3, 2 and 1 the same netlist counts like its RTL (16 clocks at
tt 27 C). `ctrl_supply` therefore runs at `trtol` 2. The gate-level loop still runs at 7 (at 2
it is several times slower: the run that timed it is not recorded with its command and commit), so its refresh
timing is not the logic's: with the clock-gated logic (122 cells) on the cells as extracted it
released the divider once, at 10.34 us, and never refreshed it by 32 us in the reference run
above at 5acaacf, and never released it by 32 us in the same run at 5912eee, whose decks and
inputs differ only by a comment of the pump's netlist and by the order in which Magic wrote the
same extracted cells' elements (the cells are extracted again in each checkout): at this `trtol`
the outcome moves with such numerical noise (the ungated logic on the schematic cells stopped at
the release), and the loop has
no refresh cycle to compare (`tests/cases/gl_loop_tt27.txt` says so on its
`@failed` line; unmet list, `gl.t_a` and the comparisons after it). That reference is stale since
the generator's netlist and the closed loop's bench changed (the MID hold of `pv_hvdis`, the
capacitors of `pv_ls_dn`, EN's fall after the steps): its run again, started at b2e45f3, had
reached 13.9 of its 32 us after 46 minutes, about 600 s of a core a simulated microsecond once the
pump ran, and was stopped unfinished; the test refuses the file as a listed miss (unmet list,
`gl.ref_stale`) until it is run to its end. On the kit's schematic
cell netlist the check failed at ff 125 C at every `trtol`: at the first clock edge the FSM's
OFF flop fell and its INIT flop, whose D comes from the OFF flop through one gate, took the new
value, a hold race between schematic cells, which run about twice as fast as their Liberty. On
the cells as extracted from their layouts (diffusion areas, parasitic capacitance, the wiring
estimate) the same bench counts like the RTL at ff 125 C as at tt 27 and ss -40 C (28 clocks,
CI's short form, `tclsh tools/run.tcl -form short -bench hvgen_reg,ctrl_supply` and `count.tcl`,
at 284d5fc, as its message records). The sign-off form (`tools/run.tcl -bench ctrl_supply -def CSTOP=<stop>`,
then `count.tcl -clocks 535`: two refreshes) on the schematic cells is in the datasheet's
section on the logic's clock. With the buffer removed (the planted patch) the logic
still counts like its RTL over 535 clocks at tt 27 C and `trtol` 2 (the same commands with
`-patch tests/faults/ckbuf_removed.patch`, at fab856d, as its message records): the check does
not catch that fault, the row `tr_clk` does.

Static timing of the logic (`digital/sta/`: OpenSTA on the synthesised netlist at the Liberty
corners `@sta_corners`, clock period 1/max(`f_clk`)) gives the rows `sta_setup` and `sta_hold`,
the worst over the corners; every form's run computes them (build/sta/).

### Stress check

A line `*@stress` in a bench's control block is replaced by the harness with measurements of
every device in the flattened circuit (it parses the bench and its includes, the kit's standard
cells included, schematic or as extracted; nothing is listed by hand). Each device is held at its
own class's rating, from the `@class_` and `@stress_` lines of `spec/spec.txt`:

| class | devices | pairs and limits |
|---|---|---|
| 5v0 | `nfet_g5v0d10v5`, `pfet_g5v0d10v5` (our circuits) | \|Vgs\| 5.5 V, \|Vds\| 10.5 V (requirements), \|Vgd\|, \|Vbs\| 5.5 V; PMOS n-well to substrate 11.0 V |
| 1v8n, 1v8p | `nfet_01v8`, `special_nfet_01v8`, `pfet_01v8`, `pfet_01v8_hvt` (inside the kit's standard cells: the control logic, the generator's clock and comparator buffers) | \|Vgs\|, \|Vgd\|, \|Vds\| 1.95 V; Vbs and Vbd within -1.95..+0.3 V (NMOS) and -0.1..+1.95 V (PMOS); PMOS n-well 11.0 V (SKY130 device details, "1.8V NMOS FET", "1.8V PMOS FET", "1.8V high-VT PMOS FET") |
| mim | `cap_mim_m3_1`, `cap_mim_m3_2` | \|V\| 5.0 V a layer (the kit validates the MIM models from 0 to 5 V only) |
| pnp | `pnp_05v5_W0p68L0p68` (the reference) | \|Vce\|, \|Vbe\| 5.0 V (SKY130 device details, "Bipolar (PNP)") |
| res | `res_xhigh_po` (the reference) | \|Vr0 - Vr1\| 5.0 V ("P- poly precision resistors"; its body terminal has no rating there) |

A kit device of no class, or an instance of a cell that no parsed netlist defines (a missing or
garbled cell netlist), stops the deck's build with an error naming it. The worst device, terminal
pair, value and time are printed per run, then each class with its device count, its worst pair
and its violations (`classes held: ...`); the run's summary keeps them (`stress_n_<class>`,
`stress_worst_<class>`). Violations of the kit cells' 1.8 V devices fail the row `stress_1v8`,
those of every other class the row `stress`.
A deck of more than 1000 devices (the gate-level logic: each 1.8 V MOSFET of the kit adds three
internal body nodes) saves only the vectors its control block names, the stress lines' nodes
included (`.save`): with all 6000 vectors kept, every control line's lookup scanned them all
and the closed loop's time points would not fit in memory (the runs that timed this are not
recorded with a command and commit, so their figures are left out here). What is saved does not change what is computed.

### Tests and the unmet list

`make test` (`tests/run_tests.tcl`) runs: unit tests of the harness (spec reader, checker,
netlist flattener, stress check through ngspice, netlist generator up to date); every gate at
its limit, a case just past it that must fail and one just inside that must pass: every bound
of every row of the table, every stress pair (|Vgs|, |Vgd|, |Vds|, |Vbs|, n-well, each MIM
layer) in both polarities through ngspice (`tests/cases/stress_limits.sp` 0.1 V inside, and a
copy with `tests/faults/stress_limits_past.patch` 0.1 V past), every pair of the 1.8 V, PNP and
resistor classes on each side of its bound (`tests/cases/stress_classes.sp` 0.01 V inside, a copy
with `tests/faults/stress_classes_past.patch` 0.01 V past), a 5 V gate at 5.4 V beside a 1.8 V
gate at 2.0 V in one deck (`stress_mixed.sp`: only the second fails), a kit cell's input 0.01 V
inside and past 1.95 V on the kit's schematic cells and on the cells as extracted
(`stress_cells.sp`: the violation is named inside the cell), the cells' netlist missing, a
cell removed, a model garbled or a device line cut short (each an error), a row not measured,
and in the layout suite Magic and KLayout met1 spacing (0.135/0.140 um), LVS with pin labels
swapped, LVS on every laid-out cell with one device's W and separately its L 1.5 times netgen's
tolerance past it, wider and narrower (0.5 times inside), and with two ports swapped in a
`.subckt` line (both DRC decks clean), the n-tap well tie and one side of the guard ring removed,
and the core area gate (141.43/141.42 um squares); no fault switch in the product
(`tests/fault_switches.tcl`, with a switch planted by a patch that it must find); the harness against the spec's
conditions; the unmet list's reader and truth check (planted entries that name things that
exist); the digital
suite (`make -C digital test`), the layout suite (`layout/check.tcl`: for the pump's and the
level shifter's cells DRC on both decks, LVS with the ports in order, layout check, planted
layout faults, RC extraction), the driver suite (`driver/check.tcl`),
the closed loop (`hvgen_reg`) at the short form, the fast benches (`ref_cmp`, `reg_trip`,
`div_droop`) at all 15 corners, an 8-seed mismatch Monte Carlo, the pump load line on the
extracted layout, the divider with its reset switch's far side grounded (a planted leak that
`hv_drift` must catch at tt 125 C), and the requirements' planted fault: one pump capacitor, C4, halved in area. The
fault is drawn in a patched copy of the layout (`tests/faults/pump_core_half_c4.patch`, job `fault_core_half_c4`: LVS must report
the property error), extracted like the good core, and the pump load line is run on that
extracted netlist at ss/-40 C, where the pump has the least headroom; the test fails unless
the table catches it through `iout_90` (output current at 9.0 V below twice the 1 uA load).
On the schematic netlist the fault is not caught: the schematic pump has far more headroom
than the extracted one, and the table is held on the extracted pump.

Rows that miss their limit are printed failing in every table and in the datasheet. The unmet
list, `spec/shortfalls.txt`, holds every figure not met (kind `figure`: row, column, run, best
figure, cause), the recorded attempts at them (`attempt`), and everything of the requirements not built
yet (`not built`: the file, layout cell, circuit, planted fault, row or bench that will hold
it). A bench run passes in the tests only when every row it failed or did not measure is listed
for that run; a listed figure that holds again, or a `not built` entry whose file, cell,
circuit, fault, row or bench now exists, fails the tests; and every row of the table must have a
value at each short-form corner in some run of the test (the Monte Carlo row at each seed) or be
listed. The stress row is listed only for a run that CI does not make (the pump-powered driver
bench, run tag `drv_pump`): in CI's own runs a stress violation is always a failure. The list is
printed in full, with a count per kind, just before the count line.

### Blocks and sign-off

`spec/blocks.txt` names each block (the level shifter `pv_lshift`, the pump core, the generator,
the control logic, the switch matrix) with its netlist, layout script, benches and Monte Carlo
bench. `tools/blocks.tcl` computes its verdict from four pieces of evidence, each judged against
`spec/spec.txt` when it is read, never typed: its rows at the 15 corners (a committed report of
its last full-form run, `<block>/reports/<cell>_full.txt`), its Monte Carlo (reports
`<cell>_mc_tt_mm.txt` and `<cell>_mc_mc_mm.txt`, seeds 1..`@mc_seeds`), its layout in CI's own
layout flow (Magic drc(full) 0, KLayout 0, LVS a unique match with ports in order and no
property error, the layout check, its area row), and its rows on the RC-extracted layout in CI's
own run `short_rc`. A report names its command and commit and the md5 of the block's netlist and
benches; once one of them changes the report counts for nothing until the run is made again
(`tclsh tools/run.tcl -form full -bench <benches> -tag <tag>`, `-mc 40 -mccorner tt_mm|mc_mm`,
then `tclsh tools/blocks.tcl report <block> <tag> full|mc_tt_mm|mc_mc_mm`). The tests print
every verdict and require each piece that does not hold to be on the unmet list as
`block <cell> <piece>` (and each such entry to name a piece that does not hold); the datasheet
prints the verdicts (`tclsh tools/datasheet.tcl -only blocks` after a test run).

### CI time

CI must end within 60 minutes, on a machine that may have only two cores (the requirements'
CI section). CI's time is a figure, measured on two cores (`taskset -c 0,1` on a larger machine,
clean clone, empty HOME, `CI=true bash .ci/run`), not a gate in the tests: a run's seconds
depend on the machine and its load. While it is over 60 minutes it is on the unmet list
(`ci <seconds>`).

**Measured, within the limit on a quiet host, not with room for busy neighbours:** `CI=true bash
.ci/run` on a clean clone of 83278a1, empty HOME, `taskset -c 0,1`, the machine's other six cores
idle (2026-12-18): **963 passed, 0 failed, 7 listed misses in 43 min 13 s** (the test runner
2592 s), 5120 CPU seconds of the test runner's steps, 1.98 of the 2 cores busy. The closed loop's
short form (hvgen_reg and ctrl_supply at three corners) took 2712 CPU s, the layout flow 301 s,
the driver's check 294 s, the extracted run 305 s, the harness's own tests 137 s. The same run
on a clean clone of cd7b89f, beside two other workers on the machine's other cores, took
53 min 42 s (4849 CPU s, 1.50 of the 2 cores busy). Over the 40 minutes that leave room for busy
neighbours (about 60 % more CPU, which would bring it past 60 minutes): on the unmet list as
`ci.busy`. Earlier: ac8ed90, 445 passed in 34 min 11 s, 4021 CPU s, 1.96 cores busy; f6e2f61,
366 passed in 39 min (2339 s), 4598 CPU s; f926d5c, 75 min 14 s with four to six other
simulations on the other cores; d04b713, 59 min 13 s; 71a52c7, 65 min 40 s.

How the test runner spends the cores:

- After the harness's own unit tests every part is a step, a shell command in the background
  with its output in `build/tests/steps/<name>.out`. Before the unmet list CI prints a time
  table: each step's start, wall time and CPU time (its shell's and everything the shell waited
  for: ngspice, Magic, netgen, KLayout, Yosys), and the totals. While steps run, the runner
  prints one progress line every 5 minutes (the running steps and each one's last progress
  line); `tools/run.tcl` prints one a minute (runs done of all, each running run's simulated
  time against its end), which is what `make` shows.
- Every job takes a machine-wide slot (`PV_SLOTDIR`, as many as cores): the ngspice runs of
  every bench and suite, the layout flow's chains (Magic, netgen, KLayout, layout check a cell)
  and the digital suite as one job (`tools/slot.tcl`). The machine never runs more jobs than
  it has cores, and no core idles while a job waits. A free slot goes to the costliest job
  waiting (`tools/costs.txt`, expected seconds of one core; equal costs first come, first
  served): the closed loop's three corners start first, then the layout jobs that the
  extracted benches wait for, then the gate-level logic's supply bench, the extracted load
  line, and the short runs around them.
- All steps start together: the closed loop first (its jobs are queued before the others
  start), the suites, the fast benches and the divider fault beside it; the extracted load
  line and the halved-C4 fault as soon as the layout flow has extracted the core; the Monte
  Carlo and the planted measurement faults as soon as the closed loop has ended.

What each change to the benches bought (CPU seconds of one run; tt 27 C unless said; "loaded":
on an 8-core machine running 10-20 other simulations at the same time, so compare within a row):

| change | measured | figures | taken |
|---|---|---|---|
| KLU (ngspice's sparse solver) | closed loop to 30 us: 537 s against 630 s (loaded); extracted load line 299 s against about 510 s (loaded); schematic load line 94 s against 105 s; pattern bench of the driver 128 s both; reference, threshold and divider benches 10 % slower | i_out_90 4.876 uA, eff_rel 0.2954, f_clk 21.04 MHz both ways | for decks of 50 devices or more (harness) |
| save only what the control block reads | closed loop to 30 us: 577 s against 630 s (loaded); ngspice's memory at 25 us 0.24 GB against 0.73 GB | the same lines read the same vectors | every deck that does not choose its own `save` (harness) |
| xtrtol 4 in the closed loop (ngspice lowers trtol from 7 to 1 for the whole circuit when a d_cosim device is in it; xtrtol sets it instead) | whole run (89 us): about 37 % less (loaded, 80 us: 1091 s against about 1760 s) | tt 27 C against trtol 1: vhv +0.5 mV, vmid +0.8 mV, rip_rails 34.3 against 34.6 mV, t_start +0.19 %, i_supply -1.2 %, vhv_peak +0.6 mV, hv_min_line -3.7 mV, hv_max_0u +36 mV (tolerance 5 mV: the overshoot after the load's release depends on where in a burst the release falls); ff 125 C: vmid 4.197 against 4.206 V (on the unmet list, mid_reg.ff_125) | yes |
| xtrtol 2, xtrtol 7 | xtrtol 2: about 18 % less (loaded, 81 us); xtrtol 7: no clear gain over 4 (855 s to 73 us on one core beside other runs, against 832 s for the whole 74 us at xtrtol 4 in the two-core rehearsal) | xtrtol 2: hv_max_0u +11 mV | no |
| the load and line steps after the 4th refresh at each corner (`@tstep`), not at 69 us for all | the run ends at 72, 65 and 82 us at tt 27, ss -40 and ff 125 C instead of 89 us: 17, 24 and 7 us of the ring's 79 us after EN | the steady-state window is the same; the step rows move with the instant of the release (hv_max_0u above) | yes |
| a shorter refresh period (the control's K) | not run | a change of the design (RTL, synthesis, the gate-level view and its loop, static timing), not of the bench | no |
| the steady state and the steps as two decks side by side | not run | the start-up (about a sixth of a run) twice: more CPU, less wall only where cores idle, which they do not | no |
| the logic as an XSPICE digital model instead of d_cosim | a profile of the running closed loop (`perf`, 30 s): 0.16 % of its samples in the co-simulation (pv_ctrl.so and the digital code models), 87 % in ngspice itself and 11 % in the math library | an XSPICE model lowers trtol the same way | no |
| a larger maximum step (tran's tmax 20 ns instead of 5 ns) | closed loop to 14 us: 172 s against 170 s; extracted load line 572 s against about 510 s (loaded): the steps between edges are 0.2-0.4 ns anyway | - | no |
| the load line without its 8.6 V point (ends at 12 us, not 16 us) | a quarter fewer time points (75 % of the extracted run's points lie before 12 us) | i_out_94, i_out_90, eff_rel and f_clk of the extracted pump within 0.05 % (the same waveform to 12 us); r_out and v_oc now from the 9.4 and 9.0 V points | yes |
| the gate-level logic's supply bench, window 1-2 us instead of 1.5-2.5 us | a fifth less simulated time | i_logic -1.5 % at tt, +0.4 % at ss -40 C, -10.8 % at ff 125 C (the cells' leakage, most of the current there, likely follows the flops' states; not checked) | yes |
| the same bench with tmax 5 ns | no less (to 1 us: 145 s against 134 s, loaded) | - | no |
| xtrtol 4 in the driver's pattern bench | not measured cleanly: beside other runs it took longer than the rehearsal's runs, not less | within 1.5 % (i_shoot; the rest within 0.7 %) | no |

The time table of d04b713's run (seconds; `start` from the runner's start; a step's wall time ends
when the runner noticed its end, so the closed loop's shows 3436 s where its run ended at about
2170 s: the runner waited for the suites first, which later commits changed):

| step | start | wall | CPU | what |
|---|---|---|---|---|
| harness | 0 | 125 | 76 | the harness's unit tests and gates (this process; beside the closed loop) |
| cosim | 1 | 30 | 51 | the control logic's d_cosim model |
| short | 31 | 3436 | 3967 | the closed loop (hvgen_reg, ngspice's own time: 893, 1205 and 703 s at tt 27, ss -40, ff 125 C) and the gate-level logic's supply (ctrl_supply: 376, 505, 331 s) |
| digital | 125 | 2693 | 60 | the digital suite, one slot |
| layout | 125 | 2693 | 349 | the layout flow's checks, faults and gates |
| driver | 125 | 3342 | 629 | the driver's benches, fault and Monte Carlo |
| full_fast | 125 | 3342 | 628 | reference, threshold, divider at 15 corners; schematic load line at tt |
| div_fault | 125 | 3342 | 10 | the divider-leak fault |
| short_rc | 1265 | 2202 | 718 | the extracted load line at three corners (217, 343, 189 s) |
| short_rc_fault | 1287 | 2180 | 280 | the halved-C4 fault, extracted, ss -40 C (278 s) |
| mc_tt_mm | 3467 | 77 | 112 | 8-seed Monte Carlo of the threshold |
| xc_* (5) | 3467 | 83 | 31 | the closed loop's measurement lines on its stored waveforms, four planted measurement faults |
| total | | 3551 | 6917 | |

Budget (d04b713; f926d5c's 8635 CPU seconds are about 72 minutes on two cores): CI's two-core
time is its CPU time over two: about 58 minutes of the 60. Of the 6917 CPU
seconds the closed loop takes about 2800 (three corners), the gate-level logic's supply bench
about 1200, the extracted load line and its fault about 1030, the driver and the fast
benches about 630 each, the layout flow 350, the rest under 400. There is no room for the
layout release (the level shifter's layout flow, the LVS damage cases, the extracted
generator's closed loop, which alone would add about one closed-loop corner's CPU per corner)
on two cores until CI's CPU time falls. Measured but not taken above: none would buy much.
Not tried, and what each would change: a shorter refresh period of the control (K = 7 instead
of 8: the 4th refresh 10-14 us after EN sooner, about a fifth of the closed loop's CPU; a
change of the design and its gate-level view), merging the extracted netlist's sub-ohm
resistors (1317 resistors from 1.2 mOhm up: a smaller matrix for the load line; a change of
the extraction), the driver's four parts side by side instead of one after the other (its
pattern bench, fault and Monte Carlo: they end last today).

### Cross-checks: every figure measured twice

Each figure that the tables and the datasheet print is measured a second way that shares no
code with the bench's `meas` line, and the two are compared after every run (`tools/run.tcl`
prints a "cross-checks" table after the stress report; a comparison outside its tolerance fails
like a row outside its limit, as `xc.<row>` in the run's `fails.txt`). `spec/xcheck.txt` names,
for each row of `spec/spec.txt`, the second measurement, its tolerance
(`|figure - second| <= max(abs, rel x |figure|)`), the sign the quantity must have (`+` > 0,
`0+` >= 0, `+-` either: a supply current is positive into the circuit) and the method in words.
The second measurements live beside the benches (`hvgen/bench/xcheck.tcl`,
`pump/bench/xcheck.tcl`, `driver/bench/xcheck.tcl`) and use `tools/xcheck.tcl` (its own reader
of `wrdata` files, crossing search, trapezoid average, extremes, least-squares slope):

- waveform figures (rails, ripple, start-up, supply current, load and line steps, HV's discharge
  after EN falls, transition and discharge times, the load line, the clock) are recomputed from
  the bench's own waveform file, with the stimulus times read from the deck's sources, not from
  the `meas` lines;
- the small benches' figures come from a second analysis in the same deck: the reference from
  its DC sweep against the transient's average; the reference's settling at power-up by its own
  band search on the waveform, interpolated (the bench: the last point outside the band); the line sensitivity from transient supply steps
  against the DC secant; the comparator offset from a DC sweep of its input against the up and
  down ramps; the divider ratio as the fitted slope of the tap against HV over the ramp against
  tap/HV at one instant; the drift from a fit over the whole hold against two points;
- the stress rows: the harness writes the worst pair's two terminal waveforms of each group of
  classes (`stress_worst.txt` for the row `stress`, `stress_worst_1v8.txt` for the kit cells'
  1.8 V devices, row `stress_1v8`) and its value is recomputed from them, as a fraction of the
  limit on its own side; the violation count must agree with it (none <=> the recomputed worst
  within its limit);
- the layout rows: the core's bounding box read by KLayout from the GDS against Magic's, the
  footprint estimate summed over the devices Magic extracted against the schematic's;
- the hand analysis (`analysis/hand_analysis.tcl`) writes its predictions to
  `build/analysis/predictions.txt`; the tests print each beside the simulated figure at tt 27 C
  with their ratio, which must lie in the row's band (`@hand` lines of `spec/xcheck.txt`).

Windows that do not alias: the control refreshes the divider every 261 ring clocks (7.1-15.0 us
over the corners: `f_clk` from 36.8 MHz at ff -40 C to 17.4 MHz at ss 125 C, `tclsh tools/run.tcl -form full -bench pump_load -tag pump_full` at 5912eee) and the loop's figures repeat with that period, so an 8 us window read a
different ripple and supply current at tt/27 from one refresh cycle to the next (that run is not
recorded with its command and commit: its figures are left out). `hvgen_reg` measures its steady-state figures over one whole refresh cycle, from the 2nd to
the 3rd rising edge of `DRSTI` after EN (settling criterion: the loop has run 528 clocks since EN;
start-up ends within 7.5 us everywhere: `t_start` 7.43 us at ss -40 C the most, in the
datasheet's full form, `tools/run.tcl -form full -skip ctrl_supply` at 55ecc18, ss -40 and
ss 125 C run again with 4dbcd23's `@tstep`, as the datasheet's header names them), and the cross-check measures them over two whole cycles
(2nd to 4th refresh): a loop still settling, or a window that aliases, leaves the tolerance. The
load step comes after the 4th refresh: at the short form's corners at the spec's `@tstep` (52,
45 and 62 us at tt 27, ss -40 and ff 125 C), at 69 us at the others, set after the 4th refresh at
the slowest clock (ss 125 C). A start set before
the 4th refresh leaves the steady-state rows not measured, a failure.

The tests prove the cross-checks can fail: four planted measurement faults (the supply current's
sign flipped, `max` written `min` in the rail's peak, the start-up time doubled: the closed
loop's measurement lines run again on its stored waveforms, `tools/run.tcl -remeasure short
-patch`, `tests/faults/xc_sign_flipped.patch`, `xc_min_for_max.patch`, `xc_doubled.patch`; the
comparator delay measured on the falling edge instead of the rising one,
`xc_rise_fall_swapped.patch`)
each hold their row's limit and fail their cross-check; the stress worst case with its maximum
and minimum exchanged fails its own. Every tolerance is checked at its limit (just past fails,
just inside passes, both sides, and the sign), and at every comparison made in CI a doubled or
sign-flipped figure must fail it. A bench whose measurement vector has a node's name is refused
(`meas tran vref ...` hid the node `vref` from every later line, the stress lines included: the
reference's and the threshold bench's stress check read a constant there until this release).

### Bench instruments

Ideal sources are instruments and live in benches only. `pump_ol` closes the loop with an ideal
XSPICE comparator at 9.00 V driving `EN`, standing in for the regulation loop until it exists;
`pump_load` forces HV with an ideal source to measure the pump's output current at 9.4, 9.0 and
8.6 V. The series MIM stacks have a floating middle plate: the benches ramp `VDD3V3` from 0 so
every node starts from rest, and the decks carry `.option rshunt=1e13` (a simulator option, not
a circuit element, 1 pA at 10 V) to give that plate a DC path. They integrate with `method=gear`:
the default trapezoidal rule rang on floating series nodes of the NOR3 gates and showed false
stress peaks. With `rshunt=1e14` the closed-loop bench `hvgen_reg` aborted at ss/27 ("timestep
too small" at 1.6 us, on the node between the divider's two series reset NMOS); with `1e13` it
runs to the end and the tt/27 figures move only in the fifth digit (`hvgen_reg` at ss 27 and
tt 27 C in `tools/run.tcl`, before and after the change of commit 91780c1, as its message
records).
