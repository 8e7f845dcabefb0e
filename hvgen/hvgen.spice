* peakvolt regulated high-voltage generator: reference, capacitive divider, comparator,
* level shifters and the externally gated pump core (pump/pump_core.spice, included by
* the user beside this file). Sizes in um: simulate with .option scale=1u.
* Devices: sky130_fd_pr g5v0d10v5 MOSFETs, pnp_05v5, res_xhigh_po, cap_mim_m3_1/_2, and two
* standard cells of the kit by reference, sky130_fd_sc_hd__clkbuf_4 (pv_ckout) and
* sky130_fd_sc_hd__buf_2 (pv_cmpout): include the kit's cell library beside this file,
*   .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- bandgap reference
* Self-biased PTAT cell: XM4/XM5 force V(e1) = V(a2), so R1 carries Vt*ln(8)/R1;
* XM3 copies it into R2 + Q3: VREF = Vbe + (R2/R1)*Vt*ln(8), about 1.2 V, flat in
* temperature. PB biases the comparator. The start-up inverter pulls PB low (turning the
* mirror on) while VREF is below ~0.8 V.
.subckt pv_bgr VDD VSS VREF PB
XM1 ng PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1
XM2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1
XM3 VREF PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1
* VREF filter: 1.8 pF to VSS. Without it VREF rose 11 mV above its settled value during the
* benches' 0.5 us supply ramp to 3.63 V and fell 23 mV below it on the ramp to 2.97 V (every
* corner), which the loop turned into 0.08 and 0.18 V on HV; with it both stay below 1 mV.
* It slows the reference's settling after power-up: within 0.5 mV by 6.2 us at every corner
* (EN waits 10 us).
XCVR VREF VSS pv_cap_par side=21.2
XM4 ng ng e1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1
XM5 PB ng a2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1
XR1 a2 e2 VSS sky130_fd_pr__res_xhigh_po w=1 l=27
XQ1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2A VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2B VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2C VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2D VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2E VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2F VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2G VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2H VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XR2 VREF e3 VSS sky130_fd_pr__res_xhigh_po w=1 l=203
XQ3 VSS VSS e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
* start-up: the inverter XMSP/XMSN must hold su near 0 once VREF is up, at every corner and
* supply. With XMSN 0.42/1 it did not at fs -40 C (weak NMOS at 1.18 V gate, PMOS at 2.4 V):
* su rose to 0.95 V at VDD 3.63 V, XMS pulled extra current from PB and VREF rose with the
* supply (0.074 V/V; the loop then regulated HV to 10.1 V). XMSN 2/1 keeps su below 0.04 V
* (2.9-3.7 V, all 15 corners) and the cell still starts from a 1 us and a 100 us ramp.
XMSP su VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1
XMSN su VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
XMS PB su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
.ends pv_bgr

* ---------------------------------------------------------------- comparator
* PMOS-input comparator (input common mode ~1.2 V), tail from the reference's PB.
* OUT (3.3 V level) is high when INP < INN, i.e. the divided rail is below the reference.
* Two gain stages, then one inverter: the first stage (XMA/XMB into the mirror XMC/XMD, tail XMT
* = 2 Iptat) drives the common-source XME against the current source XMF (PB), whose output o1
* swings rail to rail and drives XI2. XMF (1/1) carries about Iptat (as the reference's diode XM2,
* 8/8, up to its shorter channel) and limits the second stage's crowbar to it.
* While regulating, the tap's ripple is a few tens of mV, a few times the first stage's linear
* span: with an inverter in place of XME/XMF (the earlier cell) nb sat inside that inverter's
* conducting window much of the time, and its crowbar current dominated the comparator's supply
* (8-31 uA against 3-6 uA now, for a triangle of +-10 mV and +-30 mV around VREF at tt 27, ss -40,
* ff -40 and ff 125 C; 38 uA at ff 125 C with the input held 50 mV below VREF).
* XME is small (0.42/1) so that nb, whose swing the first stage's small current slews, sees little
* gate and Miller capacitance: with XME 2/2 and XMF 8/8 the output fell only when the input, rising
* at 0.1 V/us as the tap does in a pump burst, was 11-14 mV past VREF (tt 27, ss -40, ff 125 C;
* the inverter-output cell: -2 to +4 mV), the bursts ran longer and the rails' ripple doubled
* (tt 27 C: 64 mV against 34 mV). With 0.42/1 and 1/1: 2.4-5.3 mV. The second stage's own offset
* reaches the input divided by the first stage's gain.
.subckt pv_cmp INP INN PB OUT VDD VSS
XMT t PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1
XMA na INN t t sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
XMB nb INP t t sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
XMC na na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMD nb na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMF o1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
XME o1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
XI2 o1 OUT VDD VSS pv_inv wn=1 wp=2 l=0.5
.ends pv_cmp

* ---------------------------------------------------------------- level shifters
* 1.8 V logic -> 3.3 V: cross-coupled PMOS, NMOS pull-downs driven by IN and its
* complement (inverter on VDD18); OUT follows IN.
.subckt pv_ls_up IN OUT VDD18 VDD33 VSS
XI IN inb VDD18 VSS pv_inv wn=1 wp=2 l=0.5
XN1 o1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XN2 o2 inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XP1 o1 o2 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1
XP2 o2 o1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1
XB1 o2 o3 VDD33 VSS pv_inv wn=1 wp=2 l=0.5
XB2 o3 OUT VDD33 VSS pv_inv wn=1 wp=2 l=0.5
.ends pv_ls_up

* 3.3 V -> 1.8 V logic: two inverters on VDD18 (thick-oxide devices take the 3.3 V input).
* OUT drives a kit cell's 1.8 V input (the clock and comparator buffers). On VDD18 the thick-oxide
* devices leave a dead band: at ss -40 C neither device of XI2 conducts while its input is
* between about 0.7 and 1.0 V, OUT floats through that part of each edge, and XI2's gate-drain
* coupling kicked it 0.2-0.25 V past the rails (row stress_1v8 at ss -40 C: the clock buffer's
* input devices to |Vgs| 2.03 V against their 1.95 V in ctrl_supply, the buffers' devices in the
* closed loop too). XCP and XCN, gate capacitors on OUT (each inverted on one side of the swing,
* about 5 fF at ss -40 C), take the kick.
.subckt pv_ls_dn IN OUT VDD18 VSS
XI1 IN o1 VDD18 VSS pv_inv wn=1 wp=2 l=0.5
XI2 o1 OUT VDD18 VSS pv_inv wn=1 wp=2 l=0.5
XCP VDD18 OUT VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
XCN VSS OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
.ends pv_ls_dn

* The logic's clock: the ring's 3.3 V clock through pv_ls_dn, then the kit's clock buffer
* sky130_fd_sc_hd__clkbuf_4 on VDD18 into the control logic's clock net (12 clock pins, 26.6 fF
* in the tt Liberty, since reg_loop's clock gating: 26 and 46.9 fF before; its wiring @ck_wire).
* pv_ls_dn alone drives that net with rising edges (20-80 %) beyond the 1.5 ns the cells are characterised for
* (the Liberty's max_transition). The edge at the clock pins is the row tr_clk
* (digital/bench/ctrl_supply.sp; at the static timing's corners digital/sta/clock.sp).
.subckt pv_ckout IN OUT VDD18 VSS
XLD IN ckd VDD18 VSS pv_ls_dn
XCB ckd VSS VSS VDD18 VDD18 OUT sky130_fd_sc_hd__clkbuf_4
.ends pv_ckout

* The comparator's decision into the logic: pv_ls_dn, then the kit's buffer
* sky130_fd_sc_hd__buf_2, for the same reason: pv_ls_dn alone gave the logic's cmp pin (one
* flop's D and its route) 2.0 ns rising edges at ss -40 C, 1.60 V (digital/sta/clock.sp).
.subckt pv_cmpout IN OUT VDD18 VSS
XLD IN cmd VDD18 VSS pv_ls_dn
XCB cmd VSS VSS VDD18 VDD18 OUT sky130_fd_sc_hd__buf_2
.ends pv_cmpout

* ---------------------------------------------------------------- divider, discharge
* Capacitive divider HV -> TAP: Ctop (series stack, sees HV - TAP) over Cbot (parallel
* stack) with the comparator's input and the reset switch's junction; TAP = HV*Ctop/Csum.
* The tap is shorted to ground only while both RST (the control's div_rst) and DIS (the
* generator disabled, HV being discharged) are high: a reset with HV up would set the
* divider's zero at that HV and the loop would then pump HV to twice it. So the tap is
* initialised while EN is low, and the control's periodic refresh only pauses the pump.
* The tap has no DC path, so whatever leaks from it moves the regulation point: a tap that
* droops by d is pumped back up by d/ratio on HV. The reset switch XMR is the leak: with
* its far side (x) at ground and Vgs = 0 it carried about 40 pA at tt 125 C (HV drifted up
* by 0.27 V/ms, 1.8 V/ms at sf 125 C; div_droop bench). So XMR is switched by DIS alone and
* its far side is held at VREF by XMH while EN is high: the tap sits near VREF, XMR sees
* Vgs = -VREF and Vds near 0, and only its drain junction leaks. XMD1/XMD2 ground x only
* while RST and DIS are both high (EN low), so a refresh with EN high never loads VREF.
* EN must rise only after DIS has fallen (the generator delays it by three inverters): the
* tap is never tied to VREF while HV is low.
.subckt pv_div HV TAP RST DIS EN VREF VSS
XCT TAP HV pv_cap_ser side=12.29
XCB TAP VSS pv_cap_par side=15.37
XMR TAP DIS x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMH VREF EN x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMD1 x RST y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMD2 y DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
.ends pv_div

* HV (and through it the divider) discharged while ENB (3.3 V) is high: cascode with its
* gate on MID keeps every device under 5.5 V gate stress while HV is up.
* XDM holds MID at or above VDD - Vt (a diode-connected NMOS from VDD, off while MID sits on its
* clamp above VDD). Without it MID, whose reservoir sits between MID and HV, fell with HV when EN
* fell (to 1.1 V within 0.5 us, then 0.37 V), the cascode's gate lost its drive and HV crept down
* at about 0.1 V/us in XD1's subthreshold: 1.73 V at tt 27 C and 1.60 V at ss -40 C 30 us after EN
* fell, below 0.5 V only after 21.6 us at ff 125 C (the closed loop with EN falling at 30 us and
* its 1 uA load left on, before this device). Held at VDD - Vt, the cascode conducts until HV is
* down (row t_hvdis). Its gate sits on VDD, not on ENB: MID
* overshoots to 5.9 V at start-up (ff 125 C), 5.9 V from a gate at 0 V would be past the 5.5 V
* rating, 2.6 V from VDD is not; and with EN high MID never falls to VDD - Vt.
.subckt pv_hvdis HV MID ENB VDD VSS
XD1 HV MID x VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XD2 x ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XDM MID VDD VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
.ends pv_hvdis

* ---------------------------------------------------------------- MID
* pv_midreg sets MID's DC level; the pump core's MID reservoir (between MID and HV) makes MID
* follow HV's burst ripple, so that HV-MID stays steady. Both currents that cross MID are steady:
*  - XB6 feeds I_s (about 280 nA at tt 27 C) into MID from HV: the reference's PTAT current (PB)
*    mirrored by XB1 (about 50 nA) into the NMOS mirror XB2/XB3, through the cascode XB4 (gate on
*    MID) into the PMOS mirror XB5/XB6 at HV (1:5.625). XB7 (with its well switched to the higher
*    of m6 and MID by XB7A/XB7B, as a stage switch of the pump) passes it on to MID and blocks the
*    reverse path: while EN is low MID sits above HV (held at VDD3V3 - Vt by pv_hvdis's XDM), and
*    XB6's drain junction would charge HV from MID before the divider's tap is released.
*  - the clamp XMC (0.525/20, one device: two in series left their middle node floating while EN
*    is low, and the transient drove it to -9 V at power-up) sinks it from MID to ground. Its
*    gate g is a capacitive divider of HV (XCGA over XCGB, alpha about 0.32), so
*    MID = alpha*HV + Vsg(I_s). At I_s the clamp runs near its zero-temperature-coefficient
*    point (moderate inversion, Vsg about 1.8 V), so Vsg spreads by process (about 0.3 V over
*    the 15 corners, a DC point at g = 2.70 V) but not much with temperature; a subthreshold
*    clamp (0.5/8) spreads by 0.37 V, most of it temperature.
*    Its transconductance sets two things that pull apart: how fast MID settles after start-up
*    (Cmid*Vov/(2*I_s), about 2.3 us), which is what HV-MID's ripple row reads at -40 C (MID comes
*    down from the start-up clamp's level, about 0.5 V above its own, inside the window), and how
*    much of HV's burst ripple it lets into HV-MID (the clamp sees (1 - alpha) of it), which is
*    what the row reads at 125 C. pv_midreg alone (a scratch bench: HV a source replaying the
*    closed loop's HV of each corner, the reference for PB, pv_hvdis and the reservoir), I_s and
*    the clamp's width scaled together so that Vsg stays: at 220 nA HV-MID's peak to peak over
*    the row's window was 40 mV at ss -40 C and 19 mV at ff 125 C (14 corners); at 280 nA 21 and
*    20 mV (23 mV at most, ff 27 C; the 8 corners that were worst at the other currents); at
*    330 nA 18 and 22 mV (24 mV at most, ff 27 C; 14 corners); at 440 nA 11 and 26 mV (5 corners).
*    The current comes from HV, which the pump must carry: the scratch bench's HV current was
*    215, 237 and 262 nA at ss -40 C for 220, 280 and 330 nA (tt 27 C: 241, 272, 305 nA), and in
*    the closed loop at ss -40 C HV's least value over the supply's -10 % step (row hv_line) was
*    8.644 V with 220 nA (full form) and 8.591 V with 330 nA (short form): HV is falling there,
*    the pump cannot carry the load at that supply (unmet list, hv_lo_dc). 280 nA is the
*    compromise.
*  - the start-up clamp XMS (8/1, gate g2 = alpha2*HV, alpha2 about 0.47) holds MID near
*    g2 + Vsg while HV rises and drags MID up through the reservoir (about 3 uA at the end of the
*    ramp); while regulating it stays below its threshold (g2 is set so that it stays off at the
*    tops of MID's ripple at 125 C, where it leaks most: with alpha2 about 0.44 the scratch bench
*    above read 23 mV at ff 125 C against 19 mV, though MID's start-up peak came down).
* Each divider's tap is grounded while EN is low (with the HV divider's reset: RST = div_rst and
* ENB), when HV is at 0 V, and held off through XGR/XGR2 with its far side at VDD3V3 (XGH) while
* EN is high, so that their junctions only leak. The clamps are switched off with EN (XME), so
* that they do not fight XDM while HV discharges. The former MID (a rectified tap on pump stage 2
* and a clamp PMOS with its gate on VDD3V3) put MID at VDD3V3 + Vsg, which followed VDD3V3 one to
* one, and the tap's charge arrived in each burst and left through the clamp between bursts: a
* step of HV-MID of Q/Cmid at every burst (the ripple, 53-65 mV at 125 C).
.subckt pv_midreg HV MID PB EN ENB RST VDD VSS
XCGA g HV pv_cap_ser side=17
XCGB g VSS pv_cap_par side=12.31
XCHA g2 HV pv_cap_ser side=12
XCHB g2 VSS pv_cap_par side=6.37
XGR g ENB xg VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XGR2 g2 ENB xg VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XGH xg ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XGD1 xg RST yg VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XGD2 yg ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMC cd g MID MID sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 nf=1
XMS cd g2 MID MID sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XME cd EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XB1 b1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1
XB2 b1 b1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
XB3 b3 b1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
XB4 hb MID b3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
XB5 hb hb HV HV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1
XB6 m6 hb HV HV sky130_fd_pr__pfet_g5v0d10v5 w=2.3625 l=16 nf=1
XB7 MID MID m6 w7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1
XB7A w7 MID m6 w7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XB7B w7 m6 MID w7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
.ends pv_midreg

* ---------------------------------------------------------------- the generator
* peakvolt_hvgen: pins VDD3V3 VDD1V8 VSS EN HV MID (the IP's pins), then the interface
* to the control logic (1.8 V logic levels, see README):
*   CKO   out  pump ring clock, to pv_ctrl clk (buffered for the logic's clock net: pv_ckout)
*   CMPO  out  comparator decision, 1 = HV below target, to pv_ctrl cmp (buffered: pv_cmpout)
*   PH1I  in   phase request 1 from pv_ctrl phi1
*   PH2I  in   phase request 2 from pv_ctrl phi2
*   DRSTI in   divider reset from pv_ctrl div_rst
.subckt peakvolt_hvgen VDD3V3 VDD1V8 VSS EN HV MID CKO CMPO PH1I PH2I DRSTI
XLSE EN en3 VDD1V8 VDD3V3 VSS pv_ls_up
XLS1 PH1I ph1 VDD1V8 VDD3V3 VSS pv_ls_up
XLS2 PH2I ph2 VDD1V8 VDD3V3 VSS pv_ls_up
XLSR DRSTI drst VDD1V8 VDD3V3 VSS pv_ls_up
XENB en3 enb3 VDD3V3 VSS pv_inv wn=1 wp=2 l=0.5
XP VDD3V3 VSS en3 ph1 ph2 ck HV MID pv_pump_ext
XLCK ck CKO VDD1V8 VSS pv_ckout
XBG VDD3V3 VSS vref pb pv_bgr
XEND1 enb3 end1 VDD3V3 VSS pv_inv wn=1 wp=2 l=2
XEND2 end1 end2 VDD3V3 VSS pv_inv wn=1 wp=2 l=2
XEND3 end2 en3d VDD3V3 VSS pv_inv wn=1 wp=2 l=2
XDIV HV tap drst enb3 en3d vref VSS pv_div
XCMP tap vref pb cmp3 VDD3V3 VSS pv_cmp
XLCM cmp3 CMPO VDD1V8 VSS pv_cmpout
XDIS HV MID enb3 VDD3V3 VSS pv_hvdis
XMID HV MID pb en3 enb3 drst VDD3V3 VSS pv_midreg
.ends peakvolt_hvgen
