* peakvolt driver release: stacked level shifter, cascoded push-pull switch cell, 2x2 matrix.
* Devices: sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5 (w, l in um with .option scale=1u),
* MIM cap_mim_m3_1 stacked in series with cap_mim_m3_2. No ideal elements.
* Rails: the driver's window, HV 8.6..9.4 V, MID 4.0..5.0 V, HV-MID 3.5..5.0 V (spec/spec.txt:
* @drv_hv, @drv_mid, @drv_dmid, with their reasons), VDD1V8 logic, VSS ground.
* Every HV-side device is protected by MID: no gate sees more than HV-MID or MID,
* no n-well/p-well body is more than HV-MID away from its source.
* NMOS bodies are all at VSS (plain p-substrate), PMOS n-wells at HV or at their own source.

* ---------------------------------------------------------------- 1.8 V logic (own 5 V gates)
* pv_dinv in out VDD VSS : inverter
.subckt pv_dinv in out VDD VSS wn=1 wp=2 l=0.5
XMN out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XMP out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} nf=1 ad={wp*0.5} as={wp*0.5} pd={2*wp+1} ps={2*wp+1}
.ends pv_dinv

* pv_dnor2 a b y VDD VSS : y = not(a or b)
.subckt pv_dnor2 a b y VDD VSS wn=1 wp=4 l=0.5
XMNA y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XMNB y b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XMPA p1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} nf=1 ad={wp*0.5} as={wp*0.5} pd={2*wp+1} ps={2*wp+1}
XMPB y b p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} nf=1 ad={wp*0.5} as={wp*0.5} pd={2*wp+1} ps={2*wp+1}
.ends pv_dnor2

* pv_dnand2 a b y VDD VSS : y = not(a and b)
.subckt pv_dnand2 a b y VDD VSS wn=2 wp=2 l=0.5
XMNA y a x VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XMNB x b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XMPA y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} nf=1 ad={wp*0.5} as={wp*0.5} pd={2*wp+1} ps={2*wp+1}
XMPB y b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} nf=1 ad={wp*0.5} as={wp*0.5} pd={2*wp+1} ps={2*wp+1}
.ends pv_dnand2

* series MIM stack (met5 | met4 floating | met3): a = met5, b = met3; ~1 fF/um^2
.subckt pv_dcap_ser a b side=10
XC1 m b sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC2 a m sky130_fd_pr__cap_mim_m3_2 w={side} l={side}
.ends pv_dcap_ser

* ---------------------------------------------------------------- level shifter
* pv_lshift IN INB GP GPB HV MID VDD1V8 VSS
*   IN, INB : 1.8 V inputs. IN=1 (INB=0) sets GP low (~MID+|Vtp|, output PMOS on);
*             INB=1 resets GP to HV (output PMOS off). IN=INB=0 (logic unpowered) keeps the state.
*             At each flip the input that turns on must rise before the other falls and both stay
*             high until the flip is over (tens of ns: pv_swin gives one to three stages of its
*             delay line): a branch released while the other swings its drain by HV floats and is
*             coupled below ground, past the cascodes' gate rating at MID's top end
*             (driver/README.md, section Rail window).
*   GP      : gate drive of the high-side output PMOS, HV..MID domain; GPB its complement.
*   Stack per branch: latch PMOS (HV) | clamp PMOS (gate MID, keeps GP/GPB >= MID+|Vtp|) |
*   cascode NMOS (gate MID) | input NMOS (gate IN/INB). Static current: leakage only.
*   Steady state: the floor diodes (w=wf, l=0.5) out-leak the clamp PMOS (w=wc, l=lc) in
*   subthreshold, so the low node settles at ~MID, not below (latch PMOS |Vgs| <= HV-MID+0.3).
*   Power-up without logic supply: floor diodes (PMOS, MID->GP/GPB) keep both nodes >= MID-|Vtp|
*   while HV/MID ramp, and the series MIM CX couples GP to HV so the latch resolves to
*   GP=HV (output off) by construction, not by chance.
*   Params: wl latch PMOS width, ll its length, cx side (um).
.subckt pv_lshift IN INB GP GPB HV MID VDD1V8 VSS wl=1 ll=2 wn=4 wc=1 lc=1 wf=4 cx=6
XPLA GP GPB HV HV sky130_fd_pr__pfet_g5v0d10v5 w={wl} l={ll} nf=1 ad={wl*0.5} as={wl*0.5} pd={2*wl+1} ps={2*wl+1}
XPLB GPB GP HV HV sky130_fd_pr__pfet_g5v0d10v5 w={wl} l={ll} nf=1 ad={wl*0.5} as={wl*0.5} pd={2*wl+1} ps={2*wl+1}
XPCA za MID GP HV sky130_fd_pr__pfet_g5v0d10v5 w={wc} l={lc} nf=1 ad={wc*0.5} as={wc*0.5} pd={2*wc+1} ps={2*wc+1}
XPCB zb MID GPB HV sky130_fd_pr__pfet_g5v0d10v5 w={wc} l={lc} nf=1 ad={wc*0.5} as={wc*0.5} pd={2*wc+1} ps={2*wc+1}
XNCA za MID sa VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XNCB zb MID sb VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XNIA sa IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XNIB sb INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
XPFA GP GP MID HV sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5 nf=1 ad={wf*0.5} as={wf*0.5} pd={2*wf+1} ps={2*wf+1}
XPFB GPB GPB MID HV sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5 nf=1 ad={wf*0.5} as={wf*0.5} pd={2*wf+1} ps={2*wf+1}
XCX HV GP pv_dcap_ser side={cx}
* cascode-source clamps: when an input NMOS is off, the fast drain edge of its cascode couples
* the floating source above MID; a PMOS diode (source = that node, gate = drain = MID) returns
* it to <= MID+|Vtp| (n-well at MID). It conducts only above MID, where no DC path exists: no static current.
XPKA MID MID sa MID sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XPKB MID MID sb MID sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
.ends pv_lshift

* ---------------------------------------------------------------- switch cell
* pv_swin SEL PD IN INB VDD1V8 VSS : the switch cell's input logic (1.8 V)
*   A delay line of four long-channel inverters gives SEL one stage later (IN, through a strong
*   inverter from the first tap) and four stages later (SELD, the last tap):
*     IN = SEL after one stage, INB = nand(SEL, SELD), PD = nor(SEL, SELD).
*   Selection: PD falls at once, IN rises one stage later, INB falls after four stages.
*   Deselection: INB rises at once, IN falls one stage later, PD rises after four stages.
*   Break-before-make of the output stack: the pull-down is released before the shifter is set,
*   and the shifter is reset before the pull-down comes on. Make-before-break of the shifter's
*   inputs: IN and INB are both high for about three stages at selection and one at deselection,
*   so the branch being released is still held by its input NMOS while the other branch swings its
*   drain by HV. Released at once, that branch's cascode nodes would float and be coupled below
*   ground (to the NMOS junction, about -0.6 V), and MID minus that node would exceed the 5 V
*   devices' gate rating at MID's top end. The nand's devices (l=1) rise INB in a few ns, so
*   the shifter's branch that pulls at deselection swings its drain slowly enough that its
*   coupling into GP moves the output PMOS little (row i_shoot).
*   Params: ld delay-line channel length.
.subckt pv_swin SEL PD IN INB VDD1V8 VSS ld=8
XD1 SEL d1 VDD1V8 VSS pv_dinv wn=0.5 wp=1 l={ld}
XD2 d1 d2 VDD1V8 VSS pv_dinv wn=0.5 wp=1 l={ld}
XD3 d2 d3 VDD1V8 VSS pv_dinv wn=0.5 wp=1 l={ld}
XD4 d3 seld VDD1V8 VSS pv_dinv wn=0.5 wp=1 l={ld}
XPD SEL seld PD VDD1V8 VSS pv_dnor2 wn=2 wp=4
XNA SEL seld INB VDD1V8 VSS pv_dnand2 wn=1 wp=1 l=1
XIN d1 IN VDD1V8 VSS pv_dinv wn=2 wp=4
.ends pv_swin

* pv_swcell SEL OUT HV MID VDD1V8 VSS
*   SEL  : 1.8 V select bit (1 = OUT driven to HV, 0 = OUT pulled to VSS)
*   OUT  : electrode (load outside the cell)
*   Output stack: PMOS (HV, gate GP) | PMOS cascode (gate MID) | OUT | NMOS cascode (gate MID) |
*   NMOS (gate PD, 1.8 V). Input logic pv_swin (above): break-before-make of the stack,
*   make-before-break of the shifter's inputs.
*   Params: wo output width.
.subckt pv_swcell SEL OUT HV MID VDD1V8 VSS wo=4
XIL SEL pd in inb VDD1V8 VSS pv_swin
XLS in inb gp gpb HV MID VDD1V8 VSS pv_lshift
XP1 a gp HV HV sky130_fd_pr__pfet_g5v0d10v5 w={wo} l=0.5 nf=1 ad={wo*0.5} as={wo*0.5} pd={2*wo+1} ps={2*wo+1}
XP2 OUT MID a a sky130_fd_pr__pfet_g5v0d10v5 w={wo} l=0.5 nf=1 ad={wo*0.5} as={wo*0.5} pd={2*wo+1} ps={2*wo+1}
* floor diode: keeps the cascode node a >= MID-|Vtp| when the output falls (P1 gate-drain)
XPFO a a MID HV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XPKC MID MID c MID sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XN2 OUT MID c VSS sky130_fd_pr__nfet_g5v0d10v5 w={wo} l=0.5 nf=1 ad={wo*0.5} as={wo*0.5} pd={2*wo+1} ps={2*wo+1}
XN1 c pd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
.ends pv_swcell

* ---------------------------------------------------------------- 2x2 matrix
* pv_matrix2x2 SEL0 SEL1 SEL2 SEL3 OUT0 OUT1 OUT2 OUT3 HV MID VDD1V8 VSS
*   cell k drives OUTk from SELk; each OUTk carries its on-chip 1 pF electrode stand-in
*   (series MIM stack, side 31.6 um, 1 fF/um^2; each layer sees OUT/2 <= 4.7 V).
.subckt pv_matrix2x2 SEL0 SEL1 SEL2 SEL3 OUT0 OUT1 OUT2 OUT3 HV MID VDD1V8 VSS
XS0 SEL0 OUT0 HV MID VDD1V8 VSS pv_swcell
XS1 SEL1 OUT1 HV MID VDD1V8 VSS pv_swcell
XS2 SEL2 OUT2 HV MID VDD1V8 VSS pv_swcell
XS3 SEL3 OUT3 HV MID VDD1V8 VSS pv_swcell
XL0 OUT0 VSS pv_dcap_ser side=31.6
XL1 OUT1 VSS pv_dcap_ser side=31.6
XL2 OUT2 VSS pv_dcap_ser side=31.6
XL3 OUT3 VSS pv_dcap_ser side=31.6
.ends pv_matrix2x2
