# Static timing of `pv_ctrl` (`digital/sta/`)

```
make -C digital synth
tclsh digital/sta/run_sta.tcl -corner ss_n40C_1v60 -out digital/build/sta/ss_n40C_1v60 [-period NS]
```

- `pv_ctrl.sdc` holds the constraints, each with its reason. `clk` runs at 25 ns (1/max(`f_clk`)) with a 50 % waveform. Setup uncertainty is 1.25 ns: duty cycle plus jitter, because half-period paths exist. The serial interface has its own clocks (`sclk` is assumed to be at most 10 MHz). `cmp` drives only the first flop of its synchroniser (`sta.tcl` checks this). `cmp` and `rst_n` are asynchronous, so they are timed for setup/recovery with an input delay of 0, and hold/removal are false paths.
- `sta.tcl` is the OpenSTA script. `run_sta.tcl` is its tclsh wrapper. Outputs are `sta.rpt`, `result.txt` (in seconds) and `path.txt`.
- `clock.sp` is run by `run_sta.tcl` at each corner (ngspice, the corner's process and temperature, VDD1V8 at the Liberty's voltage, VDD3V3 3.3 V at tt, −10 % at ss and +10 % at ff). It drives the logic's clock net through the generator's clock path `pv_ckout` (`pv_ls_dn` and the kit's `clkbuf_4`) and its `cmp` pin through `pv_cmpout` (`pv_ls_dn` and the kit's `buf_2`), loaded by the gate-level logic itself and the wiring estimate `@ck_wire`. Its figures become the corner's `clock.sdc`, read after `pv_ctrl.sdc`: the clock's source latency (ring to clock pins) and transition at the pins, each edge, and the transition at the `cmp` pin. Nothing of them is typed in the SDC. The result is kept in `digital/build/sta/clock_<corner>/` while the md5 of its inputs is unchanged.
- `run_sta.tcl` stops with an error when a clock or `cmp` figure is missing, when a buffer's input or the clock at its pins is beyond the Liberty's `max_transition` (OpenSTA does not check an ideal clock's transition), and `sta.tcl` when any pin's transition is (`report_check_types -max_slew`). `sta.tcl` writes `inuse.txt`: the latencies and transitions as OpenSTA applied them, which the tests compare with the bench's figures.
- `ls_delay.sp` measures the `pv_ls_up` delay: 0.80 ns at ss −40 °C and 1.05 ns at ss 125 °C, which gives an output delay of 1.2 ns.
- `xcheck.tcl` and `xcheck_path.sp` are the independent ngspice check of the longest flop-to-flop path.
- Corners, derates and period are the conditions `@sta_corners`, `@sta_derate` and `@sta_period` in `spec/spec.txt`. The rows are `sta_setup` and `sta_hold`.

## Results (netlist of this synthesis, 25 ns)

`make -C digital test` (the digital suite), this commit's netlist and clock path:

| corner | setup slack | hold slack | clock at the pins: latency rise / fall, transition rise / fall | cmp transition rise / fall |
|---|---|---|---|---|
| ss_n40C_1v60 | 8.29 ns | 0.66 ns | 0.757 / 1.022 ns, 0.410 / 0.192 ns | 0.501 / 0.156 ns |
| ss_100C_1v60 | 8.48 ns | 0.63 ns | 0.679 / 0.967 ns, 0.322 / 0.246 ns | 0.380 / 0.183 ns |
| ff_n40C_1v95 | 9.10 ns | 0.13 ns | 0.311 / 0.536 ns, 0.219 / 0.111 ns | 0.249 / 0.094 ns |

The slack figures include the 1.05/0.95 derates and 1.25 ns of setup uncertainty. The minimum period lies between P − 2·slack and P − slack, depending on whether the worst path is a half-period or a full-period path. The tests check both ends with a planted period (section 5 of `tests/run_tests.tcl`). Before the clock buffer the SDC carried 1.7 / 1.0 ns of clock transition, typed from an ss −40 °C figure of `pv_ls_dn` alone.

## Cross-check (ngspice)

At ss −40 °C the longest flop-to-flop path is `cnt[0]` → or4b → and3 → a2111o → mux2i → D. In the digital suite of this commit STA gives 4.25 ns without derate (from the clock at the launching flop, its 0.41 ns transition from `clock.sp`), and the simulation 3.44 ns (−19 %) with the kit's cells extracted from their layouts by magic at run time. An earlier run with the kit's schematic netlist `sky130_fd_sc_hd.spice` gave 2.48 ns against an STA figure of 4.73 ns (−47 %). That netlist has no diffusion areas and no wiring capacitance, so it runs about 1.9 times faster than the Liberty. Every stage is about 2 times faster, and clock-to-Q alone is 0.84 vs 1.48 ns. A check on that netlist could therefore not catch a factor of 2, so the test uses the extracted cells with a ±35 % tolerance.

## What 125 °C leaves

The kit has no 125 °C Liberty. The three corners cover:

- slow/cold at 1.60 V: the slowest Liberty for this logic;
- slow/hot at 100 °C, 1.60 V;
- fast/cold at 1.95 V: hold.

They do not cover the tile's 125 °C corner, 1.8 V ±10 % exactly (1.62 V vs 1.60 V), or fs/sf.

At 1.60 V the ss cells show temperature inversion: the longest path is faster hot than cold.

- Liberty: 4.96 ns at −40 °C and 4.40 ns at 100 °C, a ratio of 0.89.
- ngspice on the extracted cells: 3.82 ns at −40 °C, 3.31 ns at 100 °C and 3.24 ns at 125 °C.

So 125 °C is about 2 % faster than 100 °C at ss, and the cold corner remains the setup limit. Hold is limited by ff at cold, and is if anything better hot.

Two analog parts do get slower at 125 °C:

- The level shifter (`pv_ls_up`), already covered: the 1.2 ns output delay is its 125 °C figure.
- The ring clock, which only slows down.

The smallest setup slack, 8.2 ns (a third of the period), would still cover a path twice as slow. The 0.16 ns hold slack at ff −40 °C does not depend on 125 °C.

## Assumptions

- `sclk` is at most 10 MHz, and `strobe` rises at least half an `sclk` period after the last `sclk` edge.
- `en` comes from a clk-domain flop (2 ns input delay), as `reg_loop.v` requires.
- `rst_n` is released with `en` low.
- The clock is one net from the buffer with no skew modelled; its wiring is the estimate `@ck_wire` until the logic is placed and extracted.
- `rst_n`, `en` and `sdi` arrive with at most 1.0 ns transitions (the host's drivers).
- Outputs load 10 fF.
