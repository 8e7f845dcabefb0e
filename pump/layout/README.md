# pump/layout: Magic Tcl layout of the pump core

```sh
tclsh layout/check.tcl -blocks pump ?-jobs N?    # everything below; last line "N passed, N failed"
```

One cell per script (`pv_<cell>.tcl`, each defines `pv::make_pv_<cell>`), reading
`pump/params.tcl`; `checks.tcl` lists the pump's cells, planted faults and gates for the layout
flow of every block (`layout/`: the shared procedures `lib.tcl`, the Magic batch driver
`build.tcl`, the flat schematic `sch.tcl` and port-order wrapper `lvs.tcl` netgen compares
with, the layout check `layout_check.tcl`; `layout/README.md`). Output goes to
`build/layout/<job>/` (not committed).

| cell | what |
|---|---|
| `pv_cap_par`, `pv_cap_ser` | stacked MIM (cap_mim_m3_1 under cap_mim_m3_2), parallel / series |
| `pv_cts` | Shin CTS stage: shared n-well, n-tap well-tie ring, deep n-well, p-tap guard ring |
| `pv_inv`, `pv_nand2`, `pv_nor3` | logic gates in one abutting row frame |
| `pv_ring` | NAND + ring inverters (L from params) + output inverter; m1/m2 only |
| `pv_phgen` | input inverters, NOR3 pair, driver chains; NMOS pull-ups XMU1/XMU2 each in an isolated p-well (p-tap body ring = PHI) inside one deep n-well (n-well ring and middle strip with n-tap bars on VDD), pull-downs beside it, one p-tap guard ring around both |
| `pv_pump_stages` | band: XCMID with the MID pin's riser on its node stack, XCRES; three rows of stages (CTS + capacitor), node runs on met2 under each capacitor, clock rails on met2 per row, risers on met3 at the edges |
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
core). Each cell declares its port order (`pv::ports`); the extracted `.subckt` line is held
to the schematic's (`ports <cell> extracted in the schematic's order`).

Planted faults are patches applied to a copy of the repository (`tests/faults/`, each opening
with what it breaks and which check must catch it); none is a switch in a cell script:

| patch | cell | caught by |
|---|---|---|
| `pump_cts_w_halved` | pv_cts, XM at half its W | LVS alone (property error) |
| `pump_cts_short`, `pump_cts_open` | pv_cts, a met2 short of a and b; XMBB's gate link cut | LVS alone |
| `pump_cts_spacing` | pv_cts, met1 0.10 um from the guard ring | both DRC decks (met1.2, m1.2) |
| `pump_cts_no_guard`, `pump_cts_no_dnw`, `pump_cts_no_welltie`, `pump_cts_guard_gap` | pv_cts without its guard ring, deep n-well, well-tie ring, the guard ring's south bar | the layout check, naming what is missing |
| `pump_cts_labels_swapped` | pv_cts, pin labels a and b exchanged | LVS alone, on its pins |
| `pump_core_pullup_halved` | the phase generator's pull-ups at half their W | LVS alone (property error) |
| `pump_core_short`, `pump_core_open_mid` | PHI1-PHI2 risers bridged; the MID tap switch unconnected | LVS alone |
| `pump_core_spacing` | met1 0.10 um from the VSS spine | both DRC decks |
| `pump_core_no_guard`, `pump_core_no_dnw` | stage XT4 without its guard ring; the pull-ups' deep n-well deleted | the layout check |
| `pump_core_half_c4` | the requirements' planted fault: stage capacitor C4 at half its area | LVS (property error), and on its RC netlist (`build/layout/fault_core_half_c4/pv_pump_core_rc.spice`) `tests/run_tests.tcl` runs the pump load line at ss/-40 C, where the table must fail |

LVS is damaged two more ways on every cell, in a copy of `pump/pump_core.spice` against the cell
as drawn (netgen-only jobs; `tests/lvs_patches.tcl` writes the patches, and the flow requires the
committed ones to be what it writes now): one device's W, and separately its L, 1.5 times
netgen's tolerance past it, wider and narrower (`tests/faults/lvs_<subckt>_<device>_*.patch`, a
property error on w or l), with the cases at 0.5 times the tolerance on pv_cts and pv_pump_core
(`tests/cases/lvs_*_inside.patch`, a unique match); and the first two ports of each cell's
`.subckt` line swapped (`tests/faults/lvs_<cell>_ports.patch`: LVS fails through the port-order
wrapper; pv_cts's swap also fails pv_pump_core's LVS, whose stages instantiate it by position).
The device is one that the cell holds once: XC1 of the capacitors, XM of the switch, XMN or
XMNA of the gates, the output inverter XCK of the ring (its wn, and its l, which sets the L of
its two devices), XMU1 of the phase generator (also for the core); the stages hold no device of
their own (only switches and capacitors), so their patches change XM of the switch, in each of
the nine.

Gates at their limits (`... (past) fails` must be rejected, `... (inside) passes` must be
accepted; a PASS line means the gate did what it should):

| gate | past (must fail) | inside (must pass) |
|---|---|---|
| DRC met1 spacing, each deck | `tests/faults/pump_cts_spacing_past.patch`: met1 one 0.005 um grid step under the rule (0.135 um); Magic `drc listall why` must list `(met1.2)`, the KLayout report category `'m1.2'` | `tests/cases/pump_cts_spacing_inside.patch`: at the rule (0.140 um), both decks clean; the flow reads each patch's gap and holds it to the kit's rule |
| LVS pins | `pump_cts_labels_swapped`: netgen must reach its final result and report a pin-matching failure or a mismatch | the as-drawn pv_cts |
| LVS W and L | the `lvs_*` patches above, 1.5x the tolerance | the `_inside` patches, 0.5x |
| layout check | `pump_cts_no_welltie` ("n-tap well-tie ring missing"), `pump_cts_guard_gap` ("guard ring missing on side(s) s") | the as-drawn pv_cts |
| core area | synthetic `build/layout/gate_area_past/pv_pump_core.bbox`, a square rounded up to 0.01 um over the limit (141.43 um) | `build/layout/gate_area_inside/...`, rounded down (141.42 um) |

The limits are read, not typed: met1 spacing from the kit's decks (`sky130A_mr.drc` m1.2 and
`sky130A.tech` met1.2, which must agree), netgen's W and L tolerances from `sky130A_setup.tcl`
(0.01 for the g5v0d10v5 devices and the MIM capacitors), the area limit from `spec/spec.txt` row
`area_core`, column max (the core's own area check uses the same proc, `area_gate`, through
`pv::layout_area` with a file argument). The spacing patches carry an mcon so that they are not
floating met1 (with `floating_met` KLayout flags a floating patch as `m1.x` whatever the gap);
the pump core's spacing patch is floating, so the DRC fault checks count the met1 spacing rule
itself, not all items.

The RC netlist uses the schematic's conventions (sizes in um: `.option scale=1u`), so a
bench can include it in place of `pump/pump_core.spice`.
