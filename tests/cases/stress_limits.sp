* stress check at its limits: one device (or MIM) a case, each with ONE terminal pair driven to
* the value of its parameter and every other pair of it well inside its limit, no junction forward
* biased. The values below are 0.1 V inside each limit of the spec's conditions (@stress_gs 5.5,
* @stress_gd 5.5, @stress_ds 10.5, @stress_bs 5.5, @stress_well 11.0, @stress_mim 5.0 V): no
* violation anywhere. tests/run_tests.tcl builds it through the harness as it is, and a copy with
* tests/faults/stress_limits_past.patch, which moves every value 0.1 V past its limit (each device
* must then show a violation of exactly its pair, with the sign given). The test checks each
* value against the limit, so a limit changed in the spec without this deck fails it.
* Parameters (lower case: SPICE parameters, not harness tokens): vgs vgd vds vbs vw vm.
* Pins: nfet/pfet d g s b; MIM c0 c1. Names: x<pair><p|n> (p: positive, n: negative).
.param vgs=5.4 vgd=5.4 vds=10.4 vbs=5.4 vw=10.9 vm=4.9
* Vgs +: g high, source and body low, drain at 1 V (Vgd = vgs-1)
XGSP gsp_d gsp_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
V1 gsp_d 0 1
V2 gsp_g 0 {vgs}
* Vgs -: source high, gate low, drain 1 V below the source, body at 2 V (Vbs = 2-vgs)
XGSN gsn_d 0 gsn_s gsn_b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
V3 gsn_s 0 {vgs}
V4 gsn_d 0 {vgs-1}
V5 gsn_b 0 2
* Vgd +: g high, drain and body low, source at 1 V
XGDP 0 gdp_g gdp_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
V6 gdp_g 0 {vgd}
V7 gdp_s 0 1
* Vgd -: drain high, gate low, source 1 V below the drain, body at 2 V
XGDN gdn_d 0 gdn_s gdn_b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
V8 gdn_d 0 {vgd}
V9 gdn_s 0 {vgd-1}
V10 gdn_b 0 2
* Vds + (nfet): drain high, source and body low, gate at 5.2 V (Vgd = 5.2-vds, inside)
XDSP dsp_d dsp_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
V11 dsp_d 0 {vds}
V12 dsp_g 0 5.2
* Vds - (pfet): source and body (n-well) high, drain low, gate at 5.2 V
XDSN 0 dsn_g dsn_s dsn_s sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
V13 dsn_s 0 {vds}
V14 dsn_g 0 5.2
* Vbs + (pfet): body high, source, drain and gate low
XBSP 0 0 0 bsp_b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
V15 bsp_b 0 {vbs}
* Vbs - (nfet): source, drain and gate high, body low
XBSN bsn_s bsn_s bsn_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
V16 bsn_s 0 {vbs}
* n-well to substrate + and -: every terminal of the pfet at the well's voltage
XWP wp wp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
V17 wp 0 {vw}
XWN wn wn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
V18 wn 0 {-vw}
* MIM layer + and -
XMP mp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
V19 mp 0 {vm}
XMN 0 mn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
V20 mn 0 {vm}
.control
set num_threads=1
tran 1n 20n
echo done 1 > result.txt
*@stress
.endc
.end
