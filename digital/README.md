# peakvolt digital control (`digital/`)

Synthesizable Verilog-2005 for the tile's control: serial select register,
pump clock gating and regulation loop, plus a top `pv_ctrl` that ngspice
loads as one `d_cosim` model. Icarus is used only for the stand-alone unit
tests; in the tile benches the logic runs inside ngspice through Verilator.

```
make -C digital test    # everything; last stdout line "N passed, N failed", exit != 0 on failure
make -C digital synth   # Yosys -> sky130_fd_sc_hd, reports/synth.txt, netlists in build/
make -C digital cosim   # vlnggen shared objects in build/
make -C digital clean
```

Tools: iverilog 13, Verilator 5.046 (through ngspice's `vlnggen` script),
ngspice 45, Yosys 0.69, tclsh 8.6. `PDK_ROOT` defaults to `/opt/pdk`
(sky130A). PDK files are read from `$PDK_ROOT` at run time and never copied.
Everything generated (`.so`, netlists, logs, result files) goes to `build/`,
which git ignores.

## Modules and ports

Port lists are in declaration order, which is also the `d_cosim` port
order (see "Port order" below). Buses are MSB first.

### `serial_reg.v`: serial select register (8 bits)

| port | dir | meaning |
|---|---|---|
| `sclk` | in | shift clock, rising edge |
| `strobe` | in | latch strobe: the shift word goes to the outputs on its rising edge |
| `rst_n` | in | async active-low reset: shift register and outputs go to 0 |
| `sdi` | in | serial data in |
| `sdo` | out | shift-register bit 7, for read-back or chaining |
| `sel[3:0]` | out | one bit per 2x2 switch-matrix cell |
| `reg_trim[1:0]` | out | regulation trim |
| `osc_trim[1:0]` | out | oscillator trim |

Bit order: bits are shifted in MSB first. Word = `{osc_trim[1:0], reg_trim[1:0], sel[3:0]}`.
For example, `osc_trim=10, reg_trim=01, sel=0011` is sent as 1,0,0,1,0,0,1,1 and then strobed.
The outputs change only on a strobe edge or on reset, never while shifting.
After reset every output is 0. Keep `strobe` low while `sclk` toggles.

### `clk_gate.v`: glitch-free gating of the oscillator clock

| port | dir | meaning |
|---|---|---|
| `clk` | in | free-running ring-oscillator clock |
| `rst_n` | in | async active-low reset: both phases low at once |
| `en` | in | enable (any timing) |
| `run` | in | pump request from `reg_loop` (any timing) |
| `phi1` | out | `clk & e1`: high in clk-high half periods |
| `phi2` | out | `~clk & e2`: high in clk-low half periods |

`e1` is a flop that samples `en & run` on the falling edge of clk. `e2` is a flop that samples `e1` on the rising edge.
So each enable changes only while its own phase is low. There are no runt pulses, and pulses always come in complete pairs, phi1 then phi2.
When the request drops, at most one more pair is issued, and then both phases rest LOW. That is the safe state.
The two phases are complementary. The non-overlap gap is made by the analog phase generator downstream.

### `reg_loop.v`: regulation loop

Parameters: `N_INIT=8` (divider reset clocks at start-up), `K=8` (refresh every 2^K regulation clocks), `N_REF=2` (refresh clocks), `N_BLANK=2` (blanking after any divider reset).

| port | dir | meaning |
|---|---|---|
| `clk` | in | ungated oscillator clock (or a slower sample clock), rising edge |
| `rst_n` | in | async active-low reset |
| `en` | in | loop enable, sampled on clk |
| `cmp` | in | comparator, 1 = high rail below target; asynchronous |
| `run` | out | registered pump request to `clk_gate` |
| `div_rst` | out | registered: 1 = divider tap held at its reference level |
| `ready` | out | registered: the rail has reached target since enable (sticky) |

Sequence, counted in clk edges from the first edge that samples `en=1`:

1. INIT for `N_INIT` edges: `div_rst=1`, `run=0`.
2. BLANK for `N_BLANK` edges: `run=0`. This lets the stale decision, taken while the tap was in reset, leave the synchroniser.
3. REG for 2^K edges: `run <= cmp_s`, and `ready` is set at the first sample with `cmp_s=0`.
4. PRE for 1 edge: `run=0`. This lets `clk_gate` finish the pair in flight.
5. REF for `N_REF` edges: `div_rst=1`, pump paused.
6. Back to BLANK, then REG, and so on while `en=1`.

`run` and `div_rst` are never high together. In the full `pv_ctrl`, no phi pulse happens while `div_rst=1` (with `en=1`). Reset or `en=0` gives `run=0`, `div_rst=1`, `ready=0`.

Timing assumptions:

- `cmp` goes through a 2-flop synchroniser, so the loop acts on a decision that is 2 to 3 clocks old. One clock period is assumed to be enough for metastability to settle.
- `en` is quasi-static and must meet setup to `clk`.
- `clk` must keep running while `en=1`, and for at least one edge after `en` falls. Otherwise use `rst_n`.
- Refresh while the rail is high resets the tap to its reference level. The analog divider/reference design must make that level correct at the regulated rail. That choice is analog, not something this logic decides.

Clock gating (the logic's supply current: the ring clocks it all the time, and in REG, almost all of it, only `pcnt`, `run`, the synchroniser and once `ready` change). Every register takes the same next value as in the ungated loop; two groups are clocked through an integrated clock gate (`pv_icg`, the kit's `sky130_fd_sc_hd__dlclkp_1` in the netlists) only on the edges at which they may change:

| group | registers | gate enable |
|---|---|---|
| A | `state`, `cnt`, `div_rst` | `!en \| state != REG \| pcnt == PMAX` |
| B (only for K > 2) | `pcnt[K-1:2]` | `!en \| state != REG \| pcnt[1:0] == 2'b11` |
| on `clk` | `sync`, `run`, `ready`, `pcnt[1:0]` | - |

An enable that is 1 where nothing changes is harmless; one that is 0 where a register changes is a bug. `tests/equiv.tcl` proves the gated loop equal to the ungated one (`tests/reg_loop_ungated.v`, the loop as it was before the gating) at every port and register, every clock (see Tests). `ready` stays on `clk`: its D is two gates from the synchroniser's `cmp_s`, a short hold path behind a gate's delay, and behind B's gate it saved 0.8 % of `i_logic` while the worst hold slack at ff −40 °C fell from 0.130 to 0.109 ns (`reg_loop.v`'s header gives the figures; runs of the netlists of that time, before the present synthesis: `tclsh tools/run.tcl -corners tt_27,ff_-40,ss_-40 -bench ctrl_supply` at commit 0a64563 with `ready` behind B's gate and at commit 203c83a with it on `clk`; `tclsh digital/sta/run_sta.tcl -corner ff_n40C_1v95` at commit 0a64563 for the 0.109 ns; `PV_JOBS=2 make -C digital test` at commit 87b4ad2, the 120-cell netlist with `ready` on `clk`, re-run now, for the 0.130 ns; the present netlist's is 0.126 ns, `sta/README.md`). The clock net `clk` has 12 pins (26 before): the 8 flops on it (`sync`, `pcnt[1:0]`, `run`, `ready`, and `clk_gate`'s two), the two phase gates of `clk_gate` and the two gates' `CLK`.

`ctrl_supply` (`tclsh tools/run.tcl -corners tt_27,ff_-40,ss_-40 -bench ctrl_supply`, the kit's cells extracted from their layouts, `@ck_wire` 50 fF as before), before the gating (commit 7b3f605) and with it (commit 203c83a, whose netlist commit 1da9ac3 kept: 120 cells). These are runs of that earlier netlist: the present synthesis (122 cells, see Synthesis) has not been run in `ctrl_supply`, so its `i_logic` and `tr_clk` are not measured here.

| column | `i_logic` before | `i_logic` gated | `tr_clk` before | `tr_clk` gated |
|---|---|---|---|---|
| tt_27 | 23.64 uA | 14.82 uA | 0.304 ns | 0.230 ns |
| ff_-40 | 32.70 uA | 20.52 uA (over the 20 uA limit) | 0.304 ns | 0.230 ns |
| ss_-40 | 28.45 uA | 17.99 uA | 0.375 ns | 0.288 ns |

### `pv_icg.v`: integrated clock gate

Ports `CLK`, `GATE`, `GCLK`, named and ordered as the kit's `sky130_fd_sc_hd__dlclkp_1`: a latch transparent while `CLK` is low holds `GATE`, and `GCLK = CLK & latch`, so `GCLK` has only whole high phases of `CLK`. Icarus and Verilator simulate this model; `synth.tcl` keeps it a black box and retypes each instance to `sky130_fd_sc_hd__dlclkp_1` (referenced, not copied), whose Liberty marks it a clock-gating integrated cell, so OpenSTA times `GATE` against `CLK` (`sta/`).

### `pv_ctrl.v`: top

Inputs: `clk, rst_n, sclk, strobe, en, cmp, sdi` (7).
Outputs: `phi1, phi2, run, div_rst, ready, sdo, sel[3:0], reg_trim[1:0], osc_trim[1:0]` (14 bits).
It has the same parameters as `reg_loop`. `run` is brought out for observation.

## Using `pv_ctrl` in an ngspice bench (d_cosim)

Build: `make -C digital cosim` produces `digital/build/pv_ctrl/pv_ctrl.so`. `bench/cosim_pv_ctrl.sp` is a working example of the instance below. Under the hood it copies the `.v` files into the build folder, removes any stale `inputs.h`/`*_obj_dir`, and runs
`ngspice -b /usr/local/share/ngspice/scripts/vlnggen -- --build-jobs 2 --top-module pv_ctrl pv_ctrl.v serial_reg.v clk_gate.v pv_icg.v reg_loop.v`.
Add `-GK=4` etc. for other parameters.

```spice
.model adcb adc_bridge(in_low=0.9 in_high=0.9)            ; 1.8 V logic in
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.model ctrl d_cosim(simulation="./pv_ctrl.so")
aadc [clk rst_n sclk strobe en cmp sdi] [dclk drst dsclk dstb den dcmp dsdi] adcb
actl [dclk drst dsclk dstb den dcmp dsdi]
+    [dphi1 dphi2 drun ddivrst dready dsdo dsel3 dsel2 dsel1 dsel0 drt1 drt0 dot1 dot0] ctrl
adac [dphi1 dphi2 ddivrst] [phi1 phi2 div_rst] dacb
```

- Port order: `d_cosim` takes the port order that Verilator writes into its generated header. Verilator lists inputs used as clocks or async resets first, and with them any port that feeds a clock gate's enable (`en`, already fifth; an output that did, as `ready` in a variant with `ready` behind group B's gate, moved to the front of the outputs). All modules here therefore declare their edge-sensitive inputs first, so declaration order equals `d_cosim` order. `make test` checks this against the generated `inputs.h`/`outputs.h`. If you add ports, keep that rule.
- Verilator is two-state and starts every register at 0. An async reset acts only on a real falling edge. Start `rst_n` high and pulse it low, as `bench/cosim_serial.sp` does, or the reset values are never exercised.
- Keep `adc_bridge` thresholds at mid-supply (0.9 V). Drive transistor-level `sky130_fd_sc_hd` cells from `dac_bridge` outputs at 1.8 V.
- In the run folder, put a copy of `$PDK_ROOT/sky130A/libs.tech/combined/spinit` as `.spiceinit`, and `.lib …/sky130.lib.spice tt` and `.include …/sky130_fd_sc_hd.spice` by absolute path. `tests/run_tests.tcl` writes these into `pdk.inc` at run time.

`bench/cosim_serial.sp` is the worked example. PWL sources drive `serial_reg.so` through `adc_bridge`. `dac_bridge` outputs drive 8 transistor-level `sky130_fd_sc_hd__inv_1` (tt models). It shifts in 0xA6 and checks at 175 ns that, before the strobe, all outputs are still 0 (inverters high) and `sdo`=1. After the strobe it checks at 250 ns that the inverter outputs are the inverted word. That is 17 measurements, written to `cosim_serial.result`, with PASS/FAIL on the last line. The planted fault is the same bench run on the build of a copy of the repository with `tests/faults/digital_serial_reg_shift_through.patch` applied, where outputs follow the shift register. It must report FAIL.

## The gate-level view (`pv_ctrl_gl.spice`) and the logic's current

`make -C digital glspice` writes `pv_ctrl_gl.spice` (committed): the synthesised `pv_ctrl`
(Yosys onto sky130_fd_sc_hd, `synth.tcl`, instance names `_<n>_` from `rename -enumerate`) as
one subcircuit of kit standard cells, called by name, with each cell's pin order read from the
kit's own SPICE library (`gl2spice.tcl` over Yosys's JSON netlist). No cell is copied: a deck
includes `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` beside it.

```spice
.subckt pv_ctrl clk rst_n sclk strobe en cmp sdi phi1 phi2 run div_rst ready sdo sel_3 sel_2 sel_1 sel_0
+ reg_trim_1 reg_trim_0 osc_trim_1 osc_trim_0 VPWR VGND
```

The tests check that the committed view is what this synthesis writes, and read it back into
Verilog by pin names (`tests/spice2v.tcl`, from the kit's SPICE headers, an independent path) to
run the RTL's own Icarus test on it; one flop's D grounded in the view must fail that test.

- `bench/ctrl_supply.sp` (a harness bench: `tclsh tools/run.tcl -bench ctrl_supply`): the
  view on its own 1.8 V source, clocked by the pump's ring oscillator at the corner's frequency
  through the generator's clock path `pv_ckout` (`pv_ls_dn` and the kit's `clkbuf_4`) into its
  12 clock pins and the wiring estimate `@ck_wire` (35 fF for the 12 pins; 50 fF for the 26 pins
  before the clock gating), its outputs loading the generator's level
  shifters, the comparator's decision a 50 % pattern; ngspice's `trtol` 2 (at 7 and 4 the
  kit's flops flip between clock edges). Rows `i_logic` (with the clock path's current for
  driving the clock net; `tools/run.tcl` adds it to the closed loop's `i_supply` at the same
  corner) and `tr_clk` (the edge at the clock pins, against the Liberty's `max_transition`).
- `bench/count.tcl`: the counting check. The RTL in Icarus (`bench/count_tb.v`) replays a
  `ctrl_supply` run's own clock, reset, enable and comparator crossings; the counters and the
  divider reset of the two must agree at every one of the first N falling clock edges
  (`tclsh digital/bench/count.tcl -clocks N <run folder>`; CI: 28 clocks of the short form, the
  sign-off form 535 clocks, two refreshes). The view in the loop itself: `tools/run.tcl -ctrl gl`
  (`hvgen/bench/ctrl_gl.inc`), slow: 2911 s on one core for 32 µs at tt 27 °C (`tclsh tools/run.tcl -corners tt_27 -bench hvgen_reg -ctrl gl -tag gl_tt -def TSTOP=32u`, commit 5912eee), the logic being 122 cells, 1706 MOSFETs in the kit's cell netlist (counted from `pv_ctrl_gl.spice` and that netlist; README, "The control logic in the figures").
- The kit's cell netlist carries no diffusion areas and no wiring: the timing cross-check's
  path simulated on it ran about 1.85 times as fast as the Liberty (`sta/README.md`), so their
  switched capacitance, and `i_logic`, are on the low side; the hand analysis's Liberty estimate
  sits above it (its `@hand` band in `spec/xcheck.txt`).
- Static timing: `sta/` (OpenSTA at the Liberty corners nearest the spec's extremes; rows
  `sta_setup`, `sta_hold`).

## Tests (`make -C digital test`)

Testbenches are in `tests/cases/`. Each one is self-checking and uses directed plus `$random` stimulus with a fixed seed. Each prints `PASS <module>` or `FAIL <module>` last. `tests/run_tests.tcl` (Tcl) runs the 142 checks below (the last: nothing under `$PDK_ROOT` changed by the suite):

| group | checks |
|---|---|
| RTL | serial_reg, clk_gate, reg_loop (defaults + two corner parameter sets), pv_ctrl (with the refresh every 261 clocks, which also catches a lost counter bit in the gate-level view); each on its patched copy (see below), which must FAIL (12) |
| equivalence | `tests/equiv.tcl` (SymbiYosys, `abc pdr`, `multiclock on`): a Yosys miter of the gated `reg_loop` and the ungated reference `tests/reg_loop_ungated.v` with the same inputs, every output and the registers `sync`, `state`, `cnt`, `pcnt` asserted equal at every step from reset (the gates' latches and the asynchronous reset simulated as written, one step a clock phase), proved for every reachable state, at the defaults and the two corner parameter sets (3); planted on copies of `reg_loop.v`: group A's enable without `pcnt == PMAX` and group B's waiting for `pcnt[2]` too must FAIL with a trace from reset (2). By hand: `tclsh digital/tests/equiv.tcl -top pv_ctrl`, the two tops at all their outputs (PASS in 92 s wall with `-out build/equiv_pv_ctrl`, commit cd7b89f, on the shared 8-core host) |
| gate level | the 4 Yosys netlists with `primitives.v` + `sky130_fd_sc_hd.v` (`-DFUNCTIONAL -DUNIT_DELAY=#1`), nominal, and the netlists `synth.tcl` writes in the patched copies, which must FAIL (8) |
| cosim | port order of serial_reg.so and pv_ctrl.so (2); `bench/cosim_serial.sp` nominal (1) and on the patched copy's build, must FAIL (1); `bench/cosim_pv_ctrl.sp` smoke of the whole top (div_rst release, first phi1, ready, stop) nominal (1) and on the patched copy's build, must FAIL (1); the smoke bench with EN held low must FAIL (1) |
| gate-level view | `pv_ctrl_gl.spice` up to date with the synthesis (1); read back into Verilog it passes `tb_pv_ctrl` (1); one flop's D grounded in it must FAIL (1) |
| static timing's inputs, readers and worst values | run_sta.tcl with one input broken at ss −40 °C, each must exit 1 with no `result.txt` and a message naming the cause: the SDC removed, empty, a line garbled (an option misspelt), every clock removed (4); the netlist empty, cut in half (2); the corner's Liberty missing and cut to a third (a kit of links in `build/`) (2); `sta` missing from `PATH` (1); a stand-in `sta` writing `result.txt` missing, empty, without `hold_slack`, without `gating_hold_slack`, a slack not a number, NaN, infinite (7); `pv::sta_read` on such files (6) and on a complete one (1); `pv::sta_results` in a copy with garbled RTL and a stale netlist in place: every corner "synthesis failed", none timed (1); a corner whose run fails carries its cause (1); the spec's `@sta` rows (1) with `pv::sta_cache` planted: one corner 1 ps past the limit among good ones fails naming it, 1 ps inside passes, each corner, setup and hold (12), the least of two unequal corners in both orders (4), a failed corner and a NaN leave the row not measured naming them (4); `sta/worst.tcl` (the choosing step of `sta.tcl`): the longest of two paths and the least of two slacks in both orders (4), one clock gate 1 ps past or inside 0 among good ones named (6), an empty list, NaN or text refused (3); the in-use comparison with one figure 0.2 ps past its 0.1 ps on either side named, 0.05 ps passes (18); every deck of `bench/` and `sta/` sets `num_threads=1` in its control block (1), a deck without it fails that check (1); `make test` stops, naming the step, when `synth` or `cosim` fails (2) |
| static timing | SDC period, derates against the spec (2); setup and hold slack >= 0 at the 3 corners (3) and the corners run (1); no clock or cmp figure typed in the SDC (1); at each corner the clock latencies and transitions and the cmp transition in use equal `sta/clock.sp`'s ngspice figures (3), and a clock.sdc with the clock's rise and fall transitions swapped fails that comparison (1); the clock's rise, its fall and cmp's rise transition each 0.01 ns past the Liberty's 1.5 ns fail the run, naming their pins and no other (the clock gates' `CLK`, the one `D` that cmp drives) (3), all three 0.01 ns inside pass (1); clock periods on both sides of the minimum (3) and hold uncertainties on both sides of the hold slack (2), each a patch of `sta/pv_ctrl.sdc` (see below); bad corner, missing netlist and missing clock constraints refused (3); ngspice cross-check of the longest path and a doubled figure caught (2) |

A build step that fails (`synth`, `cosim`) stops `make test` before any check runs, with a non-zero status and a message naming the step and its log (`build/prep_synth.log`, `build/prep_cosim.log`).

Planted faults: patches in `tests/faults/` at the repository's top (unified diffs, `patch -p1` from the top), never built into these sources. Each says in its first lines that it is a deliberate test bug, what it breaks and which checks must catch it. `tests/run_tests.tcl` copies the repository's tracked files into `build/faults/<module>/`, applies the patch there with `patch -p1 --batch --forward --fuzz=0` and runs the checks in the copy's `digital/` (its own `build/`, its own `synth.tcl` and `Makefile`). A patch that no longer applies fails every check of its copy; nothing is skipped.

- `digital_serial_reg_shift_through.patch`: the strobe leaks shift data. Outputs follow the shift register. Caught by the RTL, gate-level and `cosim_serial` checks of `serial_reg`.
- `digital_clk_gate_raw_request.patch`: gating uses the raw request with no flop, which produces runt pulses. Caught by the RTL and gate-level checks of `clk_gate`.
- `digital_reg_loop_run_follows_cmp.patch`: `run` follows the comparator in every state, so the pump runs during divider reset. Caught by the RTL checks of `reg_loop` (defaults and the two corner parameter sets) and its gate-level check.
- `pv_ctrl`'s copy (`build/faults/pv_ctrl/`) carries all three; its RTL, gate-level and `cosim_pv_ctrl` checks must FAIL.

The static timing's cases at their limits are patches of `sta/pv_ctrl.sdc` too, written by `tests/sta_patches.tcl`: `tests/faults/digital_sta_period_below_crit_path.patch` (0.98 times the critical path's delay), `tests/faults/digital_sta_period_past_limit.patch` (0.05 ns below P − 2·slack) and `tests/faults/digital_sta_hold_uncertainty_past.patch` (the hold uncertainty raised by the hold slack plus 0.02 ns) must give a negative slack; `tests/cases/digital_sta_period_inside_limit.patch` (0.05 ns above P − slack) and `tests/cases/digital_sta_hold_uncertainty_inside.patch` (raised by the hold slack less 0.02 ns) must not. Each is timed on its copy with `sta/run_sta.tcl -sdc <the copy's SDC>`. A patch holds a fixed number while the measured slack moves with the design, so the check also reads the number back and fails, naming the patch, unless it still lies on its side of the limit computed from the slack the same run measured, no farther from it than twice the distance it was written at (0.10 ns for the periods written 0.05 ns from P − 2·slack and P − slack, 4 % of the critical path's delay for the one written 2 % below it, 0.04 ns for the hold uncertainties written 0.02 ns from theirs). After a change that moves the slack: `make -C digital test`, then `tclsh digital/tests/sta_patches.tcl` writes all five again from that run.

A fault check passes only if the faulty build's own test prints FAIL. A compile error, a build error or a patch that does not apply does not count.

Time of the whole suite (`PV_JOBS=2 make -C digital test`, commit cd7b89f, 142 passed, on an 8-core host shared with other work, load average up to 9 during the runs, the suite's builds at `--build-jobs 2`): 2 min 18 s from a clean `build/` (the synthesis and vlnggen builds in the tree and in the planted copies, and the clock bench `sta/clock.sp` once a Liberty corner), 1 min 22 s for a re-run. The clock bench is kept in `build/sta/clock_<corner>/` while its inputs are unchanged; with it removed, `tclsh digital/sta/run_sta.tcl -corner <c> -out build/sta/<c>` took 15 to 16 s a corner including that ngspice run (same commit). Earlier timings of the suite are not kept: their runs' commits were not recorded.

On failure, the last stdout line is still `N passed, N failed`. Make then adds its own `make: *** … Error 1` on stderr, and the exit status is 2.

## Synthesis (`make -C digital synth`)

`synth.tcl` runs in Yosys Tcl mode with these steps: `synth -flatten`, `dfflibmap`, `abc -liberty`, `hilomap`, and `stat -liberty`. The liberty file is `sky130_fd_sc_hd__tt_025C_1v80.lib`. The `lpflow_*` isolation cells are excluded with `-dont_use`.

Each module is synthesised at its default parameters. The netlists go to `build/<mod>_gl.v`, and the full report is in `reports/synth.txt`. Yosys's result depends on what the same process read and synthesised before, not on the sources alone: with the fault variants gone from `synth.tcl`, `pv_ctrl` came out with 122 cells instead of 120 from the same logic (`reports/synth.txt`, which `make -C digital synth` writes, as committed at commit 1da9ac3, 120 cells, and at commit 3446f3b, 122), and `pv_ctrl_gl.spice` was written again from it.

The table is `reports/synth.txt` (`make -C digital synth`); the synthesis of `PV_JOBS=2 make -C digital test` at commit cd7b89f wrote it again unchanged. Flops count the `dfrtp`, `dfrtn` and `dfstp` cells, not the two clock gates (`dlclkp`).

| module | cells | flops | area (µm²) |
|---|---|---|---|
| serial_reg | 16 | 16 | 400.4 |
| clk_gate | 5 | 2 | 68.8 |
| reg_loop | 99 | 22 | 1053.5 |
| pv_ctrl (flattened) | 122 | 40 | 1517.7 |
