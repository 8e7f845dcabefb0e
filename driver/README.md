# peakvolt driver: stacked level shifter and 2x2 HV switch matrix

```sh
make -C digital cosim                 # the serial register as a d_cosim model (check.tcl does it if missing)
tclsh driver/check.tcl                # pattern bench short form, planted fault, Monte Carlo; last line "N passed, N failed"
tclsh tools/run.tcl -form short -bench drv_pattern,drv_lsflip
tclsh tools/run.tcl -form short -bench drv_pump -tag drv_pump   # slow: about 10 min a corner on one core (at 5912eee)
tclsh driver/mc.tcl -seeds 1..8       # flip margin, tt_mm mismatch, fixed seeds
tclsh driver/gen_benches.tcl          # regenerates bench/drv_pattern.sp and bench/drv_lsflip.sp from the window
```

The benches run at the vertices of the driver's rail window (below): every vertex in the full
form and the sign-off Monte Carlo, two of them in the other forms (`-def WINk=` adds vertex k,
`-def WINk=*` leaves it out).

## Files

| file | what |
|---|---|
| `driver.spice` | `pv_lshift`, `pv_swin` (the switch cell's input logic), `pv_swcell`, `pv_matrix2x2` (+ 1.8 V gates `pv_dinv`, `pv_dnor2`, `pv_dnand2`, series MIM `pv_dcap_ser`); pin order in the comments |
| `bench/drv_pattern.sp` | pattern bench (generated): a 2x2 matrix at each window vertex, ideal rails, select word through `digital/serial_reg.v` in d_cosim |
| `bench/drv_lsflip.sp` | stand-alone level shifter (generated) at each window vertex: flip margin and static HV current with the inputs in the switch cell's order, and a second shifter driven through the cell's input logic `pv_swin` (corners and MC) |
| `bench/drv_pump.sp` | pump-powered form: `pv_pump_core` + ideal-comparator instrument + 2 pF, matrix on its rails |
| `gen_benches.tcl`, `mc.tcl`, `check.tcl` | bench generator, Monte Carlo driver, check entry point |
| `layout/pv_lshift.tcl` | the level shifter's layout (Magic Tcl), every size read from `driver.spice` |
| `layout/checks.tcl` | the level shifter in the layout flow (`tclsh layout/check.tcl -blocks driver`): its cell, planted faults and gate cases |
| `reports/` | sign-off reports: `pv_lshift_full.txt` (15 corners), `pv_lshift_mc_tt_mm.txt`, `pv_lshift_mc_mc_mm.txt` (40 seeds each), `pv_matrix2x2_full.txt` (the pattern bench at 15 corners) |

## Circuits

- **pv_lshift** `IN INB GP GPB HV MID VDD1V8 VSS`: cross-coupled PMOS latch at HV (l=2), per branch
  a clamp PMOS (gate MID, n-well at HV) that stops the low node at ~MID, a cascode NMOS (gate
  MID) and an input NMOS (1.8 V). No DC path in either state: static HV current is leakage.
  Protection devices: floor diodes (PMOS, MID -> GP/GPB) hold the low node at >= MID - |Vtp| at
  power-up and out-leak the clamp so the node settles at ~MID; PMOS diodes (MID -> cascode source)
  stop the floating cascode sources from being coupled above MID. Defined power-up: a series MIM
  (18 fF) couples GP to HV, so with the logic unpowered (IN=INB=0) the latch resolves to GP=HV,
  output PMOS off; with the logic powered, SEL=0 resets it. The requirements' planted fault
  (the GP pull-up widened so that the shifter cannot flip) is no parameter of the netlist but a
  patch, `tests/faults/lshift_pullup_wide.patch`, applied to a copy of the repository.
  Its inputs must come make-before-break (the input that turns on rises while the other is
  still high; see the rail window below): `pv_swin` gives them so.
- **pv_swin** `SEL PD IN INB VDD1V8 VSS`: a delay line of four long-channel inverters (l=8);
  IN = SEL one stage later (a strong inverter on the first tap), INB = nand(SEL, SELD) and
  PD = nor(SEL, SELD), SELD the last tap. Selection: PD falls at once, IN rises one stage later,
  INB falls four stages later; deselection: INB rises at once, IN falls one stage later, PD rises
  four stages later. The output stack is break-before-make, the shifter's inputs
  make-before-break (both high for about three stages at selection, one at deselection).
- **pv_swcell** `SEL OUT HV MID VDD1V8 VSS`: `pv_swin`, `pv_lshift`, and the output stack PMOS
  (gate GP) | PMOS cascode (gate MID) | OUT | NMOS cascode (gate MID) | NMOS (gate PD, 1.8 V, w=1
  l=4: limits the falling dV/dt so the cascode node stays within ratings).
- **pv_matrix2x2** `SEL0..3 OUT0..3 HV MID VDD1V8 VSS`: four cells, each with a 1 pF series MIM
  load (side 31.6 um) on chip.
- The driver uses no VDD3V3; the cascodes are biased from MID only. NMOS bodies at VSS.

## Level shifter layout (`layout/pv_lshift.tcl`)

Magic Tcl, one file, every device size read from `driver.spice` (`pv::devsizes`); only
spacings are typed. Floor plan, bottom to top: the four NMOS (XNIA, XNCA, XNCB, XNIB) in one
p-tap ring, with the MID n-well (XPKB, XPKA sharing their MID drain strip, n-tap tie ring on MID,
its own guard ring) at the right; above them the HV n-well (n-tap tie ring on HV, p-tap guard
ring) with the six HV-body PMOS in four columns (XPFA | XPLA over XPCA | XPLB over XPCB | XPFB);
the series MIM stack XCX (met3 = GP, met4 the floating middle plate, met5 = HV) over the HV well.
Straps across the full width for abutment (met2): VDD1V8 at the top edge (a feed-through: no
device uses it), HV, MID, VSS at the bottom edge; GP and GPB on met2 to the right edge, IN and INB
the input NMOS's gate contacts (met1, bottom). Ports in the order of the `.subckt` line, declared
by the script (`pv::ports`); the internal nets za, zb, sa, sb carry labels, so the extracted
netlist names them and its devices are oriented like the schematic's.

Measured by CI's own run on a clean clone of a669111 (`CI=true bash .ci/run`, 8 cores), and the
same again by CI's run at 56368d3 (the cell unchanged; its RC netlist again 194 resistors and 152
capacitors, za-zb 0.90 fF, GP-zb 0.57 fF, sa-sb 0.34 fF):

- Magic `drc(full)` 0, KLayout `sky130A_mr.drc` (feol, beol, offgrid, seal, floating_met) 0,
  netgen "Circuits match uniquely" with the port-order wrapper, no property error; the layout
  check (`-wells`): 2 n-wells, each with its tie ring and guard ring, the NMOS in their ring.
- Area: Magic's bounding box 12.13 x 13.815 um = 167.6 um^2; the GDS's extent is larger by the
  `hvi` marker Magic writes around the thick-oxide devices and taps (about 0.21 um on the left,
  right and top: 12.55 x 14.21 um from KLayout, measured on the working tree of a669111).
- RC netlist (`build/layout/pv_lshift/pv_lshift_rc.spice`, flat, `ext2spice cthresh 0 rthresh 0`,
  `extresist`): resistance on VSS, MID, HV, GP, GPB, IN and INB (194 resistors); the short
  straps of za, zb, sa and sb carry none (extresist found them below its tolerance). 152
  capacitors; among them 4.6 fF from GP to the MIM's middle plate and 4.1 fF from that plate
  to HV: Magic's met3-met4 and met4-met5 overlap over the MIM area, in parallel with each 72 fF
  MIM layer (about 6 % counted twice; left in).
- On the extracted cell, at the five window vertices and the 15 corners (the reports
  `reports/pv_lshift_full_rc.txt` and `reports/pv_matrix2x2_full_rc.txt`: `tclsh tools/run.tcl
  -form full -bench drv_lsflip,drv_pattern -extracted build/layout/pv_lshift/pv_lshift_rc.spice
  -tag driver_full_rc` at 0ae33f4, each cell's shifter extracted): every row of both benches
  holds at every corner, no stress violation; flip margin 0.646 V at fs -40 C the least (the
  schematic's 0.648 V), static HV current 6.3 nA at sf 125 C the most (6.2 nA). The worst of each
  class over both benches: 5 V devices 5.448 V (the switch cell's output PMOS P1, Vgd, at w4, ss
  125 C, as on the schematic), MIM 4.702 V (the electrode stand-in's layers); of the shifters'
  own devices 5.172 V (XPCB, Vgd, in the shifter driven through `pv_swin` at w2, sf -40 C; 0.33 V
  under the rating) and 2.08 V on CX's layers. Before the input logic changed, the pattern bench
  on the same extracted cell reached 5.596 V in the shifter (section Rail window). CI runs
  `drv_lsflip` on the extracted cell at the rc form's three corners and its two vertices (run
  `short_rc`), the blocks' rc piece.

- Sign-off runs (`reports/`, at the window's five vertices): the full form, `tclsh
  tools/run.tcl -form full -bench drv_lsflip -tag lshift_full` at 0ae33f4, holds at all 15
  corners (flip_mrg 0.648 V at fs -40 C the least, i_ls 6.2 nA at sf 125 C the most); the Monte
  Carlo, `tclsh tools/run.tcl -bench drv_lsflip -mc 40 -mccorner tt_mm|mc_mm` at 0ae33f4, holds
  at all 40 seeds of each. The verdict (`tools/blocks.tcl`) signs the block off; the tests print
  it.

Planted on copies (`tests/faults/`, each caught in CI's layout suite): XNIA's W and XPLA's L
1.5 times netgen's tolerance past the netlist's (LVS property error, DRC clean), GP and GPB
swapped in the `.subckt` line (LVS fails through the port-order wrapper), net sa opened and the
za-zb short (LVS fails), a met1 strap at 0.135 um (Magic met1.2 and KLayout m1.2), the HV well's
guard ring, its tie ring and the NMOS ring removed (the layout check names each); the gate cases
at 0.5 times the tolerance and at 0.140 um pass (`tests/cases/`). The requirements' widened
pull-up (`tests/faults/lshift_pullup_wide.patch`, XPLA 30 times wider) fails `flip_mrg` (-1: no
flip) and `i_ls` (220 uA) at tt 27 C (`tclsh tools/run.tcl -bench drv_lsflip -corners tt_27
-patch tests/faults/lshift_pullup_wide.patch -tag lshift_pullup_fault` at 5912eee, CI's run of
the same name).

## Rail window

The driver is built for one window of its two rails, stated once in `spec/spec.txt` with its
reasons (`@drv_hv`, `@drv_mid`, `@drv_dmid`): **HV 8.6..9.4 V, MID 4.0..5.0 V, HV-MID 3.5..5.0 V**.

- HV: the generator's band, held while regulating (rows `hv_min`, `hv_max` with the start-up
  overshoot, `hv_0u`, `hv_line`, `hv_line_x`) and while cells switch (`hv_sw_min`, `hv_sw_max`).
- MID: the generator's rows hold 4.2..4.8 V (`mid_reg`; `mid_sw_min`, `mid_sw_max` while cells
  switch); the window adds 0.2 V at each end, because MID is a clamp that follows VDD3V3 one to one
  and is seen outside that band (unmet list: `mid_reg` at fs and ff 125 C, `mid_sw_max`). MID's
  start-up peak (5.35..5.93 V in `hvgen_reg` before HV is up) lies outside the window and is on the
  unmet list (`stress.drv_pump`).
- HV-MID: rows `dmid` and `dmid_sw`. The latch and output PMOS see HV-MID on their gates plus the
  low node's excursion below MID; 5.0 V leaves that excursion 0.5 V of the 5.5 V rating. 3.5 V
  does not cut inside the other ends (8.6 - 5.0 = 3.6 V).

Its vertices (`pv::drv_window`), the rails of the benches: w1 8.6/4.0, w2 8.6/5.0, w3 9.0/4.0,
w4 9.4/4.4, w5 9.4/5.0 (HV/MID, V). The full form and the sign-off Monte Carlo run all five;
the typical, short and rc forms and CI's Monte Carlo run `@drv_win_short`, w2 and w4, so that CI
keeps the pattern bench at two matrices as before: w2 has the least gate drive of the output
stack and MID at its top (the cascodes' gate stress from a released branch grows with MID), w4
HV-MID at its top with HV at its top (the most gate stress of the latch and output PMOS, and the
strongest latch against the input branch).

**The released branch (finding and fix).** At each flip one input branch turns on and swings its
drain (za or zb) by the whole HV, while the other is released. With complementary inputs (the
switch cell's logic before `pv_swin`: IN = not INB) the released branch's input NMOS is off
during that swing, its cascode nodes (sa with za, or sb with zb) float, and the extracted
layout's coupling (za-zb 0.90 fF, GP-zb 0.57 fF, sa-sb 0.34 fF in `pv_lshift_rc.spice`) takes them
down to the NMOS junction, about -0.6 V. MID minus that node is then over the 5 V devices' 5.5 V
gate rating at MID's top end: on the sources of 5e4ff33 (its `pv_swcell`; `tools/run.tcl` as at
772e8e8, which links the d_cosim models into the copy), `tclsh tools/run.tcl -form full -bench
drv_pattern -extracted build/layout/pv_lshift/pv_lshift_rc.spice` gave 40 violations at each of
the ten -40 and 27 C corners, worst 5.596 V at fs -40 C (XNCB, Vgd, matrix at HV 8.6 / MID 5.0),
and 5.436..5.455 V at 125 C. The fix removes the float: `pv_swin` raises the input that turns on
while the other is still high, and releases that one only stages later, so the branch being
released is held by its input NMOS until the other branch's drain has swung. The layout is
unchanged (its coupling no longer reaches a floating node); the cell's area is the same
(12.13 x 13.815 um, Magic's bounding box).

## Results

Pattern bench and flip bench at the short form's corners, from the blocks' full-form reports
(`reports/pv_matrix2x2_full.txt`: `tclsh tools/run.tcl -form full -bench drv_pattern -tag
matrix_full` at 76c0a4b; `reports/pv_lshift_full.txt`: `tclsh tools/run.tcl -form full -bench
drv_lsflip -tag lshift_full` at 0ae33f4; the two commits have the same netlist and pattern bench),
worst over the five window vertices, all cells, all 6 phases:

| figure | tt 27 | ss -40 | ff 125 | limit |
|---|---|---|---|---|
| rise 10-90 % into 1 pF | 57.9 ns | 78.7 ns | 44.7 ns | 2 us |
| fall 10-90 % | 755 ns | 697 ns | 834 ns | 2 us |
| discharge below 0.5 V, from strobe | 1.01 us | 0.94 us | 1.10 us | 5 us |
| HV - selected output at phase end | 0 | 0 | 1 uV | 50 mV |
| deselected output | 1.9 uV | 1.3 uV | 31 uV | 50 mV |
| unselected cell while others switch | 4.8 uV | 3.1 uV | 32 uV | 0.1 V |
| outputs at power-up (HV first, 1.8 V later) | 61 mV | 59 mV | 64 mV | 0.5 V |
| static HV current per cell | 0.60 nA | 0.62 nA | 4.6 nA | 10 nA |
| peak current of the opposite output device | 0.58 uA | 0.55 uA | 0.60 uA | 1 uA |
| level-shifter flip margin (1.8 V - trip) | 0.84 V | 0.71 V | 1.01 V | >= 0.3 V |
| level-shifter static HV current | 0.42 nA | 0.43 nA | 4.4 nA | 10 nA |
| stress violations (every device) | 0 | 0 | 0 | 0 |
| worst 5 V device, pattern bench (the same run's stress report) | P1 Vgd 5.24 V | P1 Vgd 5.08 V | P1 Vgd 5.41 V | 5.5 V |

Over all 15 corners: flip margin 0.648 V at fs -40 C the least, static HV current 6.2 nA at sf
125 C the most; no stress violation in either bench. The 5 V class's worst of the pattern bench is
the output PMOS P1 of the switch cell at vertex w4 (HV-MID 5.0 V), Vgd 5.448 V at ss 125 C, 52
mV under the rating: its drain (the cascode node between P1 and P2) is pulled below MID when the
output falls and is held by the floor diode XPFO only at MID - |Vtp|; this is the switch cell's
output stack, not the shifter.

Rise time and flip margin moved with the change of the input logic (the figures at 5912eee: rise
39.7 / 50.3 / 33.0 ns, flip margin 0.83 / 0.71 / 0.99 V): IN now comes from the delay line's
first tap and the flip margin is measured with the inputs in the switch cell's order, at five
rail pairs instead of one.

The "opposite device" current is the largest current in the off device of the stack during an
edge (N1 while rising, P1 while falling). It is the charge of the cascode node and junctions
(~0.6 uA for ns), not a through-path: PD is released before the shifter is set, and the shifter is
reset before PD comes on.

Monte Carlo of the flip bench at 27 C, seeds 1..40, at all five window vertices (the reports
`reports/pv_lshift_mc_tt_mm.txt` and `reports/pv_lshift_mc_mc_mm.txt`: `tclsh tools/run.tcl
-bench drv_lsflip -mc 40 -mccorner tt_mm|mc_mm -tag lshift_mc_tt_mm|lshift_mc_mc_mm` at
0ae33f4): flip margin 0.825..0.847 V with mismatch (tt_mm) and 0.824..0.846 V with process and
mismatch (mc_mm), static HV current at most 0.42 nA (tt_mm) and 0.44 nA (mc_mm), no stress
violation.

Planted fault on the input logic (`tests/faults/swin_no_overlap.patch`: `pv_swin` with IN the
inverse of INB again, the make-before-break removed; a deliberate test bug on a copy of the
repository): on the extracted shifter at ss -40 C, `tclsh tools/run.tcl -corners ss_-40 -bench
drv_lsflip -extracted build/layout/pv_lshift/pv_lshift_rc.spice -patch
tests/faults/swin_no_overlap.patch` (CI's run `swin_overlap_fault`, at CI's two vertices) gave
10 violations, all in the shifter driven through `pv_swin` at w2 (MID 5.0 V), worst 5.574 V
(XNCB, Vgd, at the selection) and none at w4 (at 772e8e8; the bench has gained only printed
lines since). CI requires the stress row to fail with every violation at a vertex whose MID is the window's top.

Planted fault (`tests/faults/lshift_pullup_wide.patch`: XPLA, the GP pull-up, 30 times wider
than its netlist width, `w={30*wl}` with its areas and perimeters to match; a deliberate test bug
on a copy of the repository, `tools/run.tcl -patch`): the shifter never flips (the figures of
this paragraph: `tclsh driver/check.tcl` at 5912eee, its runs `tools/run.tcl -form typ -bench
drv_pattern -patch tests/faults/lshift_pullup_wide.patch` and `mc.tcl -patch`; the outputs' peaks
read from that run's waveform file; the pattern bench then had two matrices, XA at HV 9.4 / MID
4.4 V and XB at HV 8.6 / MID 5.0 V, and the switch cell its input logic before `pv_swin`;
`check.tcl` runs both again in CI, on the current benches). On the pattern
bench at tt 27 C (`tools/run.tcl -form typ -bench drv_pattern -patch ...`) the selected outputs
stay at 0 (v_hi 9.408 V, limit 0.05 V), the rise, fall and discharge checks find no edge (t_sw, t_sw_f,
t_dis fail), static HV current rises to 220.6 uA per cell, and all eight outputs rise while
VDD1V8 ramps (to 5.6 V in XA, 8.6 V in XB, at 3.26 us: v_pwrup fails); the MC run (`mc.tcl
-patch`) reports flip margin -1 (no flip). `check.tcl` requires both to fail (on the pattern bench:
t_sw or v_hi). The pattern bench's d_cosim model is built, not tracked, so the copy has none:
`check.tcl` adds a second patch, written at run time, that points the copy's bench at the
repository's `digital/build/cosim/serial_reg.so`.

Pump-powered form (`drv_pump`, short form; the matrix is the only HV load besides the 2 pF), on
the pump core as at 5912eee and the switch cell before `pv_swin` (not run since) (`tclsh tools/run.tcl -form short -bench drv_pump -tag drv_pump` at 5912eee,
1820 s for the three corners on one core; the same figures as the datasheet's section on the
pump's rails; it is not run in CI). Limits of `mid_sw_min/max` are the requirements' 4.2/4.8 V:

| figure | tt 27 | ss -40 | ff 125 |
|---|---|---|---|
| HV before switching | 9.001 V | 9.000 V | 9.006 V |
| HV minimum, one cell selected (dip) | 7.687 V (1.314 V) | 7.652 V (1.348 V) | 7.729 V (1.277 V) |
| HV minimum, three more cells at once (dip) | 6.226 V (2.775 V) | 6.187 V (2.813 V) | 6.268 V (2.738 V) |
| HV back above 8.6 V after that | 2.74 us | 4.20 us | 2.11 us |
| HV maximum | 9.023 V | 9.011 V | 9.043 V |
| MID min..max while cells switch | 1.816..4.974 V | 1.817..4.831 V | 1.940..5.099 V |
| HV-MID maximum (from 1 us) | 4.700 V | 4.633 V | 4.740 V |
| cell 0 rise 10-90 % / discharge | 311 ns / 0.952 us | 478 ns / 0.888 us | 230 ns / 1.044 us |
| stress violations | 40 | 0 | 40 |

The HV dip is charge sharing: each 1 pF electrode charged to 9 V takes 9 pC from a rail holding
about 5.8 pF (3.8 pF reservoir in the core + 2 pF load); the pump's few uA cannot refill it within
the edge. MID now falls with HV (its reservoir sits between MID and HV) and lower still, to 1.8 V.
The stress violations are MID's start-up overshoot, before any cell is selected: the shifter's
cascode NMOS and clamp PMOS have their gates on MID and their other terminal near 0 V, and see
MID itself, 5.553 V at 3.34 us (tt) and 5.839 V at 3.34 us (ff) (the same run's stress report). Every failing figure is on the
unmet list (`spec/shortfalls.txt`); the decision (one electrode at a time, current-limited edges)
is open.

The full 15-corner form of the pattern bench at the five window vertices (`tclsh tools/run.tcl
-form full -bench drv_pattern -tag matrix_full` at 76c0a4b, 15 runs in 808 s on eight cores beside
other runs) holds every row at every corner with no stress violation; its report is
`reports/pv_matrix2x2_full.txt`.
