# Static timing of `pv_ctrl` (`digital/sta/`)

```
make -C digital synth
tclsh digital/sta/run_sta.tcl -corner ss_n40C_1v60 -out digital/build/sta/ss_n40C_1v60 [-period NS]
```

- `pv_ctrl.sdc` holds the constraints, each with its reason. `clk` runs at 25 ns (1/max(`f_clk`)) with a 50 % waveform. Setup uncertainty is 1.25 ns: duty cycle plus jitter, because half-period paths exist. The serial interface has its own clocks (`sclk` is assumed to be at most 10 MHz). `cmp` drives only the first flop of its synchroniser (`sta.tcl` checks this). `cmp` and `rst_n` are asynchronous, so they are timed for setup/recovery with an input delay of 0, and hold/removal are false paths.
- `sta.tcl` is the OpenSTA script. `run_sta.tcl` is its tclsh wrapper. Outputs are `sta.rpt`, `result.txt` (in seconds) and `path.txt`.
- `ls_delay.sp` measures, in ngspice, the generator's interface cells that the SDC uses:
  - `pv_ls_up` delay: 0.80 ns at ss −40 °C and 1.05 ns at ss 125 °C, which gives an output delay of 1.2 ns.
  - The clock's 20-80 % transition through `pv_ls_dn` into 43 fF: 1.68 ns rising and 0.77 ns falling at ss −40 °C.
- `xcheck.tcl` and `xcheck_path.sp` are the independent ngspice check of the longest flop-to-flop path.
- Corners, derates and period are the conditions `@sta_corners`, `@sta_derate` and `@sta_period` in `spec/spec.txt`. The rows are `sta_setup` and `sta_hold`.

## Results (netlist of this synthesis, 25 ns)

| corner | setup slack | hold slack | critical path (its delay) |
|---|---|---|---|
| ss_n40C_1v60 | 8.20 ns | 0.82 ns | e2 → nor2b → `phi2`, half period (1.85 ns) |
| ss_100C_1v60 | 8.39 ns | 0.79 ns | `en` → and2 → e1, half period (2.67 ns incl. 2 ns input delay) |
| ff_n40C_1v95 | 9.06 ns | 0.16 ns | (2.31 ns); hold: synchroniser flop → flop |

The slack figures include the 1.05/0.95 derates and 1.25 ns of setup uncertainty. The minimum period lies between P − 2·slack and P − slack, depending on whether the worst path is a half-period or a full-period path. The tests check both ends with a planted period (section 5 of `tests/run_tests.tcl`).

## Cross-check (ngspice)

At ss −40 °C the longest flop-to-flop path is `cnt[0]` → or4b → and3 → a2111o → mux2i → D. STA gives 4.73 ns without derate. The simulation gets 3.82 ns (−19 %) with the kit's cells extracted from their layouts by magic at run time. With the kit's schematic netlist `sky130_fd_sc_hd.spice` it gets 2.48 ns (−47 %). That netlist has no diffusion areas and no wiring capacitance, so it runs about 1.9 times faster than the Liberty. Every stage is about 2 times faster, and clock-to-Q alone is 0.84 vs 1.48 ns. A check on that netlist could therefore not catch a factor of 2, so the test uses the extracted cells with a ±35 % tolerance.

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
- The clock is one net with no skew modelled. Its transition (1.7/1.0 ns) is the ss figure, used at every corner.
- Outputs load 10 fF.
