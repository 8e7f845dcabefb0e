# pump/layout: Magic Tcl layout of the pump core

```sh
tclsh pump/layout/check.tcl ?-jobs N?     # everything below; last line "N passed, N failed"
```

One cell per script (`pv_<cell>.tcl`, each defines `pv::make_pv_<cell>`), all reading
`pump/params.tcl`; shared helpers in `lib.tcl`; `build.tcl` is the Magic batch driver
(build, extraction, GDS, drc(full) on a flattened copy); `sch.tcl` writes the flat
schematic netgen compares with; `layout_check.tcl` reads the GDS. Output goes to
`build/<cell>/` (not committed).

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

Checks per cell: Magic drc(full), KLayout `sky130A_mr.drc` (feol, beol, offgrid), netgen
LVS against the flat schematic (unique match, no property errors, pins), the layout check
(pv_cts*, pv_phgen, pv_pump_stages, pv_pump_core: every stage has its deep n-well, n-tap
ring and guard ring, the number of stages and of pull-ups in deep n-well equals the
schematic's, each pull-up has its body ring, n-well ring with n-tap tie and guard ring),
the core area against the brief's 0.02 mm^2, and the RC netlist
`build/pv_pump_core/pv_pump_core_rc.spice` (`.subckt pv_pump_core VDD3V3 VSS EN HV MID`,
coupling/area capacitance with `cthresh 0`, resistance from `extresist` on the flattened
core). Planted faults (must be caught): pv_cts mis-sized / short / open / spacing / no
guard ring / no deep n-well; core: pull-up mis-sized (LVS property error), PHI1-PHI2
short, MID tap opened (LVS), met1 spacing cut (both DRC decks), one stage's guard ring
deleted and the pull-ups' deep n-well deleted (layout check). The brief's fault, stage capacitor C4 drawn with half its
area (`fault_core_half_c4`), must give an LVS property error; it is also RC-extracted
(`build/fault_core_half_c4/pv_pump_core_rc.spice`) and `tests/run_tests.tcl` runs the pump
load line on it at ss/-40 C, where the table must fail.

The RC netlist uses the schematic's conventions (sizes in um: `.option scale=1u`), so a
bench can include it in place of `pump/pump_core.spice`.
