# layout: the layout flow of every block

```sh
tclsh layout/check.tcl ?-jobs N? ?-blocks pump,driver?   # last line "N passed, N failed"
```

Each block keeps its cells beside its netlist, one Magic Tcl script a cell (`<block>/layout/pv_<cell>.tcl`,
each defining `pv::make_pv_<cell>`), and a `checks.tcl` that lists the block's cells, planted faults
and gates through the procedures of `flow.tcl`. Everything else is shared here:

| file | what |
|---|---|
| `check.tcl` | the one entry point: sources each block's `checks.tcl`, runs its jobs (through the harness's runner `pv::run_cmds`: at most N at once, or in the test runner's machine-wide slots), prints a PASS or FAIL line a check |
| `flow.tcl` | a job (`lf::job`): one cell built and checked in `build/layout/<job>/`; with `-patch` on a copy of the repository with patches applied (`build/layout/<job>/src`, `pv::patched_copy`), every script of the chain the copy's; the readers of the reports (Magic, KLayout, netgen, layout check) and their own gates on planted reports (`lf::selftest`); a netgen-only job (`lf::lvs_job`) of a patched copy's schematic against a cell as drawn; the port-order check (`lf::ports_match`: the extracted `.subckt` line's ports, in order, are the schematic's); limits read from the kit (met1 spacing, netgen's W and L tolerance) |
| `selftest.tcl` | the readers' own gates beyond `lf::selftest` (`check.tcl` runs them, lines "gate readers: ..."): each report removed, emptied, cut or garbled, the GDS missing or empty, the layout check's exit status and log missing, garbled or cut; one bad item among good ones (one deck of two, one pin, one port, one device, a planted LVS job spoiled by one deck or the layout check); the cell built for real with `magic`, then `netgen` and `klayout`, missing from PATH; each block's queue on a copy of the repository without a cell script or its netlist |
| `lib.tcl` | the Magic Tcl library: rectangles, pins, net labels, vias, the kit's device generators, tap bars and rings, the MIM stack, the logic-row frame; `pv::devsizes` reads every device's size from the block's netlist |
| `build.tcl` | the Magic batch driver: builds the cell, writes its GDS, runs `drc(full)` on a flattened copy, extracts the LVS netlist and, with step rc, the RC netlist (`ext2spice cthresh 0 rthresh 0`, `extresist` on the flattened cell when the script sets `pv::flatx`); writes the ports in the order the cell script declares (`pv::ports`), else the netlist's; orients each extracted MOSFET's drain and source like the schematic's where the nets carry its names (`pv::orient_devices`, `lvs.tcl`) |
| `sch.tcl` | the flat, parameter-expanded schematic of a subckt that netgen compares with (parameter values as `name=value`, e.g. a capacitor cell's side) |
| `lvs.tcl` | the port-order wrapper (`pvw_<cell>`, instantiating the cell by position in both netlists: netgen matches a top cell's pins by name, so without it two ports swapped in a `.subckt` line still "match uniquely") and the device orientation |
| `layout_check.tcl` | reads the GDS: `-stages` every pump stage's deep n-well, well-tie ring and guard ring; `-wells` every n-well's n-tap tie ring inside and p-tap guard ring outside, one n-well a p-channel body net of the netlist, the n-channel devices inside a p-tap ring; always the pull-ups' isolated p-wells. A GDS that is missing or cut short fails |
| `snapshot.py` | a PNG of a cell's layout (KLayout with the kit's layer colours), for the datasheet |

A job's chain: Magic (`build.tcl`) → `sch.tcl` → `lvs.tcl` (the wrapper on the extracted netlist)
→ netgen (`sky130A_setup.tcl`, the wrappers `pvw_<cell>`: comp.out) → KLayout `sky130A_mr.drc`
with feol, beol, offgrid, seal and floating_met (kl.lyrdb) → the layout check (lcheck.log,
lcheck.rc). A cell is clean when Magic counts 0, KLayout lists no item, netgen's final result
is "Circuits match uniquely" with no property error and no pin mismatch, and the layout check
exits 0 with its summary line in its log. A report that is missing, empty, cut or garbled, or a
tool not found on PATH, fails, the line naming the cause; a cell whose script (or whose block's
netlist) is missing fails every job of it by name, none of them is dropped. A planted LVS fault must leave both DRC decks and the layout check clean and fail LVS
alone; a patch that does not apply is a failed check, never a skipped one.

Planted faults and gate cases are patches (`tests/faults/*.patch` must be caught,
`tests/cases/*.patch` just inside a limit must pass), applied to a copy of the repository; no
script of the flow or of a cell has a fault switch (`tests/fault_switches.tcl` scans for one in
CI). Every laid-out cell's LVS is damaged in two more ways: one device's W, and separately its L,
1.5 times netgen's tolerance past it, wider and narrower (LVS must report a property error on w
or l; at half the tolerance it must still match), and two ports swapped in a `.subckt` line (LVS
must fail). The pump's cells take these in their schematic (`pump/pump_core.spice`, patches
written by `tests/lvs_patches.tcl`, netgen-only jobs against the cells as drawn); the level
shifter's W and L cases are drawn in its layout (`driver/layout/pv_lshift.tcl`).
