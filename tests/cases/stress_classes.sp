* stress check at each device class's own limits (spec/spec.txt, @class_ and @stress_ lines): the
* 1.8 V NMOS and PMOS of the kit's standard cells, the PNP and the P- poly resistor. One device a
* case, each with ONE terminal pair driven to the value of its parameter and every other pair of
* it inside its limit. The values below are 0.01 V inside each bound (@stress_1v8_gs, _gd, _ds
* 1.95 V; @stress_1v8_bsn -1.95:0.3 V on Vbs and Vbd of the NMOS; @stress_1v8_bsp -0.1:1.95 V on
* those of the PMOS; @stress_well 11.0 V; @stress_pnp and @stress_res 5.0 V): no violation
* anywhere. tests/run_tests.tcl builds it through the harness as it is, and a copy with
* tests/faults/stress_classes_past.patch, which moves every value 0.01 V past its bound (each
* device must then show a violation of exactly its pair, with the sign given). The test checks
* each value against the harness's limit of that class and pair.
* Parameters (SPICE parameters): v18 (1.8 V gate and channel pairs), nhi/nlo (NMOS body range,
* magnitudes), phi/plo (PMOS body range, magnitudes), vw (n-well), v5 (PNP and resistor).
* Pins: nfet/pfet d g s b; pnp c b e; res r0 r1 b. Names: x<n|p><pair><p|n> (last letter: the
* sign of the value), xq.. the PNP, xr.. the resistor.
.param v18=1.94 nhi=0.29 nlo=1.94 phi=1.94 plo=0.09 vw=10.99 v5=4.99
* ---- 1.8 V NMOS
* Vgs +: gate high, source and body low, drain at 1 V
XNGSP ngsp_d ngsp_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
V1 ngsp_d 0 1
V2 ngsp_g 0 {v18}
* Vgs -: source high, gate low, drain 1 V below the source, body at 1 V
XNGSN ngsn_d 0 ngsn_s ngsn_b sky130_fd_pr__nfet_01v8 w=1 l=0.15
V3 ngsn_s 0 {v18}
V4 ngsn_d 0 {v18-1}
V5 ngsn_b 0 1
* Vgd +: gate high, drain and body low, source at 1 V
XNGDP 0 ngdp_g ngdp_s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
V6 ngdp_g 0 {v18}
V7 ngdp_s 0 1
* Vgd -: drain high, gate low, source 1 V below the drain, body at 1 V
XNGDN ngdn_d 0 ngdn_s ngdn_b sky130_fd_pr__nfet_01v8 w=1 l=0.15
V8 ngdn_d 0 {v18}
V9 ngdn_s 0 {v18-1}
V10 ngdn_b 0 1
* Vds +: drain high, source low, gate at 1 V, body at 0.25 V (Vbd inside -1.95)
XNDSP ndsp_d ndsp_g 0 ndsp_b sky130_fd_pr__nfet_01v8 w=1 l=0.15
V11 ndsp_d 0 {v18}
V12 ndsp_g 0 1
V13 ndsp_b 0 0.25
* Vds -: source high, drain low, gate at 1 V, body at 0.25 V
XNDSN 0 ndsn_g ndsn_s ndsn_b sky130_fd_pr__nfet_01v8 w=1 l=0.15
V14 ndsn_s 0 {v18}
V15 ndsn_g 0 1
V16 ndsn_b 0 0.25
* Vbs + (forward): body up, source and gate low, drain at 1 V
XNBSP nbsp_d 0 0 nbsp_b sky130_fd_pr__nfet_01v8 w=1 l=0.15
V17 nbsp_d 0 1
V18 nbsp_b 0 {nhi}
* Vbs - (reverse): source high, body low, drain and gate at 1 V
XNBSN nbsn_g nbsn_g nbsn_s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
V19 nbsn_s 0 {nlo}
V20 nbsn_g 0 1
* Vbd + (forward): body up, drain and gate low, source at 1 V
XNBDP 0 0 nbdp_s nbdp_b sky130_fd_pr__nfet_01v8 w=1 l=0.15
V21 nbdp_s 0 1
V22 nbdp_b 0 {nhi}
* Vbd - (reverse): drain high, body low, source and gate at 1 V
XNBDN nbdn_d nbdn_g nbdn_g 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
V23 nbdn_d 0 {nlo}
V24 nbdn_g 0 1
* ---- 1.8 V PMOS (high-VT, as in the kit's cells)
* Vgs +: gate high, source low, drain and body at 1 V
XPGSP pgsp_d pgsp_g 0 pgsp_d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V25 pgsp_d 0 1
V26 pgsp_g 0 {v18}
* Vgs -: source and body high, gate low, drain 1 V below the source
XPGSN pgsn_d 0 pgsn_s pgsn_s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V27 pgsn_s 0 {v18}
V28 pgsn_d 0 {v18-1}
* Vgd +: gate high, drain low, source and body at 1 V
XPGDP 0 pgdp_g pgdp_s pgdp_s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V29 pgdp_g 0 {v18}
V30 pgdp_s 0 1
* Vgd -: drain and body high, gate low, source 1 V below the drain
XPGDN pgdn_d 0 pgdn_s pgdn_d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V31 pgdn_d 0 {v18}
V32 pgdn_s 0 {v18-1}
* Vds +: drain high, source low, gate at 1 V, body at 1.9 V (Vbs and Vbd inside -0.1..1.95)
XPDSP pdsp_d pdsp_g 0 pdsp_b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V33 pdsp_d 0 {v18}
V34 pdsp_g 0 1
V35 pdsp_b 0 1.9
* Vds -: source high, drain low, gate at 1 V, body at 1.9 V
XPDSN 0 pdsn_g pdsn_s pdsn_b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V36 pdsn_s 0 {v18}
V37 pdsn_g 0 1
V38 pdsn_b 0 1.9
* Vbs + (reverse): body high, source and gate low, drain at 1 V
XPBSP pbsp_d 0 0 pbsp_b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V39 pbsp_d 0 1
V40 pbsp_b 0 {phi}
* Vbs - (forward): source above the body, drain, gate and body low
XPBSN 0 0 pbsn_s 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V41 pbsn_s 0 {plo}
* Vbd + (reverse): body high, drain and gate low, source at 1 V
XPBDP 0 0 pbdp_s pbdp_b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V42 pbdp_s 0 1
V43 pbdp_b 0 {phi}
* Vbd - (forward): drain above the body, source, gate and body low
XPBDN pbdn_d 0 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V44 pbdn_d 0 {plo}
* n-well to substrate + and -: every terminal of the PMOS at the well's voltage
XPWLP pwlp pwlp pwlp pwlp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V45 pwlp 0 {vw}
XPWLN pwln pwln pwln pwln sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V46 pwln 0 {-vw}
* ---- PNP (c b e): Vce + with the base 0.3 V below the collector (Vbe inside); Vce - with base and
* emitter together; Vbe + (emitter-base reverse); Vbe - (emitter-base forward, a few mA)
XQCEP qcep_c qcep_b 0 sky130_fd_pr__pnp_05v5_W0p68L0p68
V47 qcep_c 0 {v5}
V48 qcep_b 0 {v5-0.3}
XQCEN 0 qcen_e qcen_e sky130_fd_pr__pnp_05v5_W0p68L0p68
V49 qcen_e 0 {v5}
XQBEP 0 qbep_b 0 sky130_fd_pr__pnp_05v5_W0p68L0p68
V50 qbep_b 0 {v5}
XQBEN qben_c 0 qben_e sky130_fd_pr__pnp_05v5_W0p68L0p68
V51 qben_e 0 {v5}
V52 qben_c 0 {v5-1}
* ---- P- poly resistor (r0 r1 b), both signs
XRRRP rrrp 0 0 sky130_fd_pr__res_xhigh_po w=1 l=27
V53 rrrp 0 {v5}
XRRRN 0 rrrn 0 sky130_fd_pr__res_xhigh_po w=1 l=27
V54 rrrn 0 {v5}
.control
set num_threads=1
tran 1n 20n
echo done 1 > result.txt
*@stress
.endc
.end
