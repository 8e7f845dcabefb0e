# pump/layout: Magic Tcl layout of the pump core

```sh
tclsh layout/check.tcl -blocks pump ?-jobs N?    # everything below; last line "N passed, N failed"
```

One cell per script (`pv_<cell>.tcl`, each defines `pv::make_pv_<cell>`), reading
`pump/params.tcl`; `checks.tcl` lists the pump's cells, planted faults and gates for the layout
flow of every block (`layout/`: the shared helpers `lib.tcl`, the Magic batch driver
`build.tcl`, the flat schematic `sch.tcl` and port-order wrapper `lvs.tcl` netgen compares
with, the layout check `layout_check.tcl`; `layout/README.md`). Output goes to
`build/layout/<job>/` (not committed).

| cell | what |
|---|---|
| `pv_cap_par`, `pv_cap_ser` | stacked MIM (cap_mim_m3_1 under cap_mim_m3_2), parallel / series |
| `pv_cts`, `pv_cts_mid` | Shin CTS stage: shared n-well, n-tap well-tie ring, deep n-well, p-tap guard ring |
| `pv_inv`, `pv_nand2`, `pv_nor3` | logic gates in one abutting row frame |
| `pv_ring` | NAND + ring inverters (L from params) + output inverter; m1/m2 only |
| `pv_phgen` | input inverters, NOR3 pair, driver chains; NMOS pull-ups XMU1/XMU2 each in an isolated p-well (p-tap body ring = PHI) inside one deep n-well (n-well ring and middle strip with n-tap bars on VDD), pull-downs beside it, one p-tap guard ring around both |
| `pv_pump_stages` | band: XCMID, XTMID, XMCL (own n-well, n-tap ring, guard ring), XCRES; three rows of stages (CTS + capacitor), node runs on met2 under each capacitor, clock rails on met2 per row, risers on met3 at the edges |
| `pv_pump_core` | pv_phgen at the bottom, pv_ring + clock inverter above it under XCRES (its met3 plate is VSS), pv_pump_stages above; pins VDD3V3 VSS EN HV MID |

Cells with isolated p-wells (`pv_phgen`, `pv_pump_stages`, `pv_pump_core`, marked by
`pv::flatx`) are extracted from a flattened copy (a generator device's body is the global
substrate in hierarchical extraction); the netlist keeps the cell's name and the
schematic's port order.

Checks per cell: Magic drc(full), KLayout `sky130A_mr.drc` (feol, beol, offgrid, seal,
floating_met), netgen
LVS against the flat schematic (unique match, no property errors, pins), the layout check
(pv_cts*, pv_phgen, pv_pump_stages, pv_pump_core: every stage has its deep n-well, n-tap
ring and guard ring, the number of stages and of pull-ups in deep n-well equals the
schematic's, each pull-up has its body ring, n-well ring with n-tap tie and guard ring),
the core area against the specification's 0.02 mm^2 (row area_core), and the RC netlist
`build/layout/pv_pump_core/pv_pump_core_rc.spice` (`.subckt pv_pump_core VDD3V3 VSS EN HV MID`,
coupling/area capacitance with `cthresh 0`, resistance from `extresist` on the flattened
core). Planted faults (must be caught): pv_cts mis-sized / short / open / spacing / no
guard ring / no deep n-well (and the gate cases below: spacing at the rule, pins swapped,
no well tie, guard ring with one side missing); core: pull-up mis-sized (LVS property error), PHI1-PHI2
short, MID tap opened (LVS), met1 spacing cut (both DRC decks), one stage's guard ring
deleted and the pull-ups' deep n-well deleted (layout check). The requirements' planted fault, stage capacitor C4 drawn with half its
area (`fault_core_half_c4`), must give an LVS property error; it is also RC-extracted
(`build/layout/fault_core_half_c4/pv_pump_core_rc.spice`) and `tests/run_tests.tcl` runs the pump
load line on it at ss/-40 C, where the table must fail.

Not yet as the level shifter's: the pump's cells do not declare their port order
(`pv::ports`), so `layout/build.tcl` writes their extracted ports in the schematic's order and
the LVS port-order wrapper passes them by construction (a swap in a `.subckt` line of
`pump/pump_core.spice` is not caught); their planted faults are switches inside the cell scripts
(`PV_FAULT`), not patches; the W property case is 3 times netgen's tolerance past it, on W only,
and the pin case swaps labels. The unmet list names what is missing (`fault.pump_*`).

Gates at their limits (`gate ... (past) fails` must be rejected, `gate ... (inside) passes`
must be accepted; a PASS line means the gate did what it should):

| gate | past (must fail) | inside (must pass) |
|---|---|---|
| DRC met1 spacing, each deck | pv_cts `spacing=0.135`: met1 patch one 0.005 um grid step under the rule; Magic `drc listall why` must list `(met1.2)`, the KLayout report category `'m1.2'` | `spacing=0.140`: no met1.2 / m1.2 error and the cell clean in both decks |
| LVS pins | `fault_pin_swap`: pv_cts with labels a and b exchanged; netgen must reach its final result and report a pin-matching failure or a mismatch | the as-drawn pv_cts |
| LVS W property | netgen only, `build/layout/pv_cts/pv_cts.spice` against `layout/sch.tcl pump/pump_core.spice pv_cts ... -scalew XM 1+3t` (property error on w) | `-scalew XM 1+0.5t` (unique match) |
| layout check | `fault_no_welltie` (n-tap well-tie ring removed: "n-tap well-tie ring missing"), `fault_guard_gap` (south bar of the p-tap guard ring removed: "guard ring missing on side(s) s") | the as-drawn pv_cts |
| core area | synthetic `build/layout/gate_area_past/pv_pump_core.bbox`, a square rounded up to 0.01 um over the limit (141.43 um) | `build/layout/gate_area_inside/...`, rounded down (141.42 um) |

The limits are read, not typed: met1 spacing from the kit's decks (`sky130A_mr.drc` m1.2 and
`sky130A.tech` met1.2, which must agree), netgen's W tolerance t of
`sky130_fd_pr__pfet_g5v0d10v5` from `sky130A_setup.tcl` (0.01), the area limit from
`spec/spec.txt` row `area_core`, column max (the core's own area check uses the same proc,
`area_gate`, through `pv::layout_area` with a file argument). The spacing patch carries an
mcon so that it is not floating met1 (with `floating_met` KLayout flags a floating patch as
`m1.x` whatever the gap); the pump core's `core_spacing` patch is floating, so the DRC fault
checks count the met1 spacing rule itself, not all items. `layout/sch.tcl <netlist> <subckt> ... -scalew <device>
<factor>` scales one device's W in the flat schematic (device path as in pump_core.spice,
dots between levels, e.g. `XM` or `XST.XT4.XM`; an unknown device is an error).

The RC netlist uses the schematic's conventions (sizes in um: `.option scale=1u`), so a
bench can include it in place of `pump/pump_core.spice`.
