# Static timing of `pv_ctrl` (`digital/sta/`)

```
make -C digital synth
tclsh digital/sta/run_sta.tcl -corner ss_n40C_1v60 -out digital/build/sta/ss_n40C_1v60 [-sdc FILE] [-netlist FILE] [-clock FILE]
```

- `pv_ctrl.sdc` holds the constraints, each with its reason. `clk` runs at 25 ns (1/max(`f_clk`)) with a 50 % waveform. Setup uncertainty is 1.25 ns: duty cycle plus jitter, because half-period paths exist. The serial interface has its own clocks (`sclk` is assumed to be at most 10 MHz). `cmp` drives only the first flop of its synchroniser (`sta.tcl` checks this). `cmp` and `rst_n` are asynchronous, so they are timed for setup/recovery with an input delay of 0, and hold/removal are false paths.
- `sta.tcl` is the OpenSTA script. `run_sta.tcl` is its tclsh wrapper. Outputs are `sta.rpt`, `result.txt` (in seconds) and `path.txt`.
- `clock.sp` is run by `run_sta.tcl` at each corner (ngspice, the corner's process and temperature, VDD1V8 at the Liberty's voltage, VDD3V3 3.3 V at tt, −10 % at ss and +10 % at ff). It drives the logic's clock net through the generator's clock path `pv_ckout` (`pv_ls_dn` and the kit's `clkbuf_4`) and its `cmp` pin through `pv_cmpout` (`pv_ls_dn` and the kit's `buf_2`), loaded by the gate-level logic itself and the wiring estimate `@ck_wire`. Its figures become the corner's `clock.sdc`, read after `pv_ctrl.sdc`: the clock's source latency (ring to clock pins) and transition at the pins, each edge, and the transition at the `cmp` pin. Nothing of them is typed in the SDC. The result is kept in `digital/build/sta/clock_<corner>/` while the md5 of its inputs is unchanged.
- The clock gates (`reg_loop.v`: two `sky130_fd_sc_hd__dlclkp_1`, the Liberty's clock-gating integrated cell): the clock is ideal up to the clock net's 12 pins (latency and transition from `clock.sp`) and propagated from each gate's `CLK` pin on (`pv_ctrl.sdc`, `set_propagated_clock`), so the flops behind a gate get their clock the gate's Liberty delay later (group A's gate, 10 flops: 0.537 ns at ss −40 °C and 0.189 ns at ff −40 °C on a launching clock, with the late derate; group B's, 6 flops: 0.395 and 0.133 ns on a capturing clock, with the early derate; `sta.rpt` of the runs under Results, commit cd7b89f), and the hold checks of the paths from the ungated flops into them see it. `sta.tcl` gives the port `clk` the clock's transition at the pins, edge by edge, for the gates' input slew. Each gate's `GATE` is timed against the rise of its `CLK` (setup and hold, as OpenSTA's clock-gating check end-points): part of the worst slacks, and written apart in `result.txt` as `gating_setup_slack` and `gating_hold_slack`. The gated nets carry no wiring here (nor does any net of the logic); by hand, with their wiring estimate as a load (`@pin_wire` a pin), the worst hold slack at ff −40 °C stays the synchroniser's 0.126 ns, and the worst into a gated flop reads 0.136 ns (`pcnt[1]` on `clk` into group B's `pcnt[3]`; 0.191 ns without the loads). That run, at commit cd7b89f: `sta -no_init -no_splash -exit` on a script that does `read_liberty` of the ff_n40C_1v95 Liberty, `read_verilog digital/build/pv_ctrl_gl.v`, `link_design pv_ctrl`, `read_sdc digital/sta/pv_ctrl.sdc`, `read_sdc` of the `clock.sdc` that `run_sta.tcl` wrote at that corner, then `report_checks -path_delay min -to` the `D` pins of the flops on each gated net (`-group_path_count 3 -endpoint_path_count 1`) and `report_worst_slack -min`, then `set_load 0.015 [get_nets u_loop.clk_a]` and `set_load 0.009 [get_nets u_loop.g_b.clk_b]` (pF), `report_worst_slack -min` and `report_checks -path_delay min -group_path_count 3`.
- `run_sta.tcl` stops with an error when a clock or `cmp` figure is missing, when a buffer's input or the clock at its pins is beyond the Liberty's `max_transition` (OpenSTA does not check an ideal clock's transition), and `sta.tcl` when any pin's transition is (`report_check_types -max_slew`). `sta.tcl` writes `inuse.txt`: the latencies and transitions as OpenSTA applied them, which the tests compare with the bench's figures.
- `run_sta.tcl` also stops, naming the cause and leaving no `result.txt`, on an empty `-sdc` or `-netlist` file, a missing Liberty, `sta` or `ngspice` not in `PATH`, an SDC without the clock `clk`, and a `result.txt` without one of its six figures or with one that is not a finite number (`pv::sta_read` in `tools/pv.tcl`, the reader of the `@sta` rows too). `sta.tcl` chooses its worst figures (the longest flop-to-flop path, the clock gates' least slack, the critical setup path) with the procs of `worst.tcl`, which the tests feed planted pairs.
- `pv::sta_results` (`tools/pv.tcl`) runs `make -C digital synth` first every time: when it fails, every corner's rows fail with "synthesis failed: ..." and no corner is timed on a stale netlist; a corner whose run fails keeps its cause (`pv::sta_why`, printed). `pv::sta_worst` gives the least of a figure over the corners and the corner it is at.
- `ls_delay.sp` measures the `pv_ls_up` delay: 0.80 ns at ss −40 °C and 1.05 ns at ss 125 °C (rising output; falling 0.75 and 0.73 ns), which gives an output delay of 1.2 ns (`echo 'source digital/sta/xcheck.tcl; puts [stx::ls build/sta/ls_ss_<t> ss <t>]' | tclsh` with `<t>` -40 and 125, commit cd7b89f).
- `xcheck.tcl` and `xcheck_path.sp` are the independent ngspice check of the longest flop-to-flop path.
- Corners, derates and period are the conditions `@sta_corners`, `@sta_derate` and `@sta_period` in `spec/spec.txt`. The rows are `sta_setup` and `sta_hold`.

## Results (netlist of this synthesis, 25 ns)

`tclsh digital/sta/run_sta.tcl -corner <c> -out build/sta/<c>` at each corner of `@sta_corners`, after `make -C digital synth`, at commit cd7b89f (the netlist of this synthesis, 122 cells, the clock-gated `reg_loop`, and its clock path; each clock bench run afresh); the digital suite's run at the same commit (`PV_JOBS=2 make -C digital test`) gave the same setup and hold slacks and clock figures:

| corner | setup slack | hold slack | gates' GATE: setup / hold slack | clock at the pins: latency rise / fall, transition rise / fall | cmp transition rise / fall |
|---|---|---|---|---|---|
| ss_n40C_1v60 | 8.318 ns | 0.627 ns | 20.046 / 1.021 ns | 0.658 / 0.973 ns, 0.261 / 0.138 ns | 0.359 / 0.121 ns |
| ss_100C_1v60 | 8.504 ns | 0.606 ns | 20.187 / 0.999 ns | 0.604 / 0.908 ns, 0.207 / 0.166 ns | 0.273 / 0.140 ns |
| ff_n40C_1v95 | 9.118 ns | 0.126 ns | 21.107 / 0.258 ns | 0.259 / 0.510 ns, 0.142 / 0.077 ns | 0.178 / 0.075 ns |

Earlier netlists, the digital suite (`PV_JOBS=2 make -C digital test`, whose static timing is `run_sta.tcl` at each corner) re-run at their commits: before the clock gating (commit 7b3f605, 26 clock pins), setup 8.287 / 8.480 / 9.100 ns and hold 0.659 / 0.633 / 0.134 ns in the same order, clock transition at the pins 0.410 / 0.192 ns (rise / fall) at ss −40 °C; the gated 120-cell netlist (commit 87b4ad2), setup 8.304 / 8.489 / 9.110 ns and hold 0.643 / 0.619 / 0.130 ns. The worst hold path at ff −40 °C is the synchroniser's (`sync[0]` to `sync[1]`, both on `clk`) in all three. Into a gated flop, the by-hand OpenSTA run of the clock gates' item above, without its two `set_load` lines (commit cd7b89f), gives 0.188 ns for `pcnt[6]` into itself behind B's gate and 0.191 ns for `pcnt[1]` on `clk` into B's `pcnt[3]` and `pcnt[2]`.

The slack figures include the 1.05/0.95 derates and 1.25 ns of setup uncertainty. The minimum period lies between P − 2·slack and P − slack, depending on whether the worst path is a half-period or a full-period path. The tests check both ends with a patched copy of `pv_ctrl.sdc` given to `run_sta.tcl -sdc` (section 5 of `tests/run_tests.tcl`): `tests/faults/digital_sta_period_past_limit.patch` 0.05 ns below P − 2·slack and `tests/faults/digital_sta_period_below_crit_path.patch` below the critical path's delay must give a negative setup slack, `tests/cases/digital_sta_period_inside_limit.patch` 0.05 ns above P − slack must not; the hold check likewise with the hold uncertainty 0.02 ns past and inside the hold slack at ff −40 °C (`tests/faults/digital_sta_hold_uncertainty_past.patch`, `tests/cases/digital_sta_hold_uncertainty_inside.patch`). Each patch holds a fixed number, which the tests hold against the limit from the slack of the same run (`digital/README.md`, Tests; `tclsh digital/tests/sta_patches.tcl` writes them again). Before the clock buffer (`pv_ctrl.sdc` as it was before commit 9e70b18) the SDC carried 1.7 / 1.0 ns of clock transition, typed from an ss −40 °C figure of `pv_ls_dn` alone.

## Cross-check (ngspice)

At ss −40 °C the longest flop-to-flop path is `cnt[0]` → nor3 → o22ai → a311oi → o21ba → D (`cnt[0]` behind group A's clock gate: measured from the clock at its clock pin, the gate's delay left out). In the digital suite (`PV_JOBS=2 make -C digital test`, commit cd7b89f), on the netlist synthesised without the fault variants (122 cells), STA gives 3.440 ns without derate (its clock's 0.261 ns transition from `clock.sp`), and the simulation 2.805 ns (−18 %) with the kit's cells extracted from their layouts by magic at run time. The same suite re-run at earlier commits: on the 120-cell netlist (commit 87b4ad2), `cnt[0]` → or4b → and3 → a311oi → o21ba → D, 4.033 ns against 3.245 ns (−20 %); before the clock gating (commit 7b3f605), `cnt[0]` → or4b → and3 → a2111o → mux2i → D, 4.253 ns against 3.437 ns (−19 %). With the kit's schematic netlist `sky130_fd_sc_hd.spice` instead, the same path simulates in 1.857 ns against STA's 3.440 ns (−46 %) (`echo 'source digital/sta/xcheck.tcl; puts [stx::run build/sta/xc_kit build/sta/ss_n40C_1v60/path.txt 0.2613 kit]' | tclsh` after the ss −40 °C run under Results, commit cd7b89f). That netlist has no diffusion areas and no wiring capacitance, so it runs about 1.85 times faster than the Liberty; clock-to-Q alone is 0.50 ns there against 0.98 ns in the Liberty (1.03 ns in `sta.rpt`, with the late derate) and 0.89 ns on the extracted cells. A check on that netlist could therefore not catch a factor of 2, so the test uses the extracted cells with a ±35 % tolerance.

## What 125 °C leaves

The kit has no 125 °C Liberty. The three corners cover:

- slow/cold at 1.60 V: the slowest Liberty for this logic;
- slow/hot at 100 °C, 1.60 V;
- fast/cold at 1.95 V: hold.

They do not cover the tile's 125 °C corner, 1.8 V ±10 % exactly (1.62 V vs 1.60 V), or fs/sf.

At 1.60 V the ss cells show temperature inversion: the longest path is faster hot than cold.

- Liberty: the longest flop-to-flop path without the late derate (`path.txt` of the runs under Results, commit cd7b89f), 3.44 ns at −40 °C and 3.03 ns at 100 °C (there another path from the same `cnt[0]`), a ratio of 0.88.
- ngspice on the extracted cells, the −40 °C path with its clock edge (0.261 ns) at ss, 1.60 V: 2.80 ns at −40 °C, 2.42 ns at 100 °C and 2.37 ns at 125 °C (`echo 'source digital/sta/xcheck.tcl; set d [file normalize build/sta/xc_temp]; puts "-40 [stx::run $d build/sta/ss_n40C_1v60/path.txt 0.2613]"; foreach t {100 125} { stx::ngspice $d xcheck_path.sp ".lib $stx::pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n.include $d/cells/cells_ext.spice\n.temp $t\n.param vdd=1.6" xcheck.result; puts "$t [exec cat $d/xcheck.result]" }' | tclsh`, by hand, after the runs under Results, commit cd7b89f).

So 125 °C is about 2 % faster than 100 °C at ss, and the cold corner remains the setup limit. Hold is limited by ff at cold, and is if anything better hot.

Two analog parts do get slower at 125 °C:

- The level shifter (`pv_ls_up`), already covered: the 1.2 ns output delay is its 125 °C figure.
- The ring clock, which only slows down.

The smallest setup slack, 8.318 ns at ss −40 °C (a third of the period; Results), would still cover a path twice as slow. The 0.126 ns hold slack at ff −40 °C (Results) does not depend on 125 °C.

## Assumptions

- `sclk` is at most 10 MHz, and `strobe` rises at least half an `sclk` period after the last `sclk` edge.
- `en` comes from a clk-domain flop (2 ns input delay), as `reg_loop.v` requires.
- `rst_n` is released with `en` low.
- The clock is one net from the buffer with no skew modelled; its wiring is the estimate `@ck_wire` until the logic is placed and extracted. The two gated clock nets have each one gate as their source, modelled by its Liberty delay without wiring.
- `rst_n`, `en` and `sdi` arrive with at most 1.0 ns transitions (the host's drivers).
- Outputs load 10 fF.
