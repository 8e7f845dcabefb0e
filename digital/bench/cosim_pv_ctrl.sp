* cosim_pv_ctrl.sp -- smoke bench of the whole pv_ctrl d_cosim model
* Run folder: pv_ctrl.so (make -C digital cosim), then ngspice -b cosim_pv_ctrl.sp
* Digital-only: 100 MHz clk, en at 20 ns, comparator says "rail low" until
* 600 ns. Expected (defaults N_INIT=8, N_BLANK=2): first clk edge sampling en
* at 25 ns, div_rst falls after 8 edges (~105 ns), first phi1 rises at the
* clk edge after run (~135 ns), ready ~2-3 edges after cmp falls (~625 ns),
* pump stopped (phi1, phi2 low, no pulses) by 700 ns. Result file:
* cosim_pv_ctrl.result, last line PASS/FAIL.
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.model ctrl d_cosim(simulation="./pv_ctrl.so")
vclk  clk    0 pulse(0 1.8 5n 0.1n 0.1n 4.9n 10n)
vrst  rst_n  0 pwl(0 1.8 2n 1.8 2.1n 0 6n 0 6.1n 1.8)
vsclk sclk   0 0
vstb  strobe 0 0
ven   en     0 pwl(0 0 20n 0 20.1n 1.8)
vcmp  cmp    0 pwl(0 1.8 600n 1.8 600.1n 0)
vsdi  sdi    0 0
aadc [clk rst_n sclk strobe en cmp sdi] [dclk drst dsclk dstb den dcmp dsdi] adcb
actl [dclk drst dsclk dstb den dcmp dsdi]
+    [dphi1 dphi2 drun ddivrst dready dsdo dsel3 dsel2 dsel1 dsel0 drt1 drt0 dot1 dot0] ctrl
adac [dphi1 dphi2 ddivrst dready] [phi1 phi2 div_rst ready] dacb
.control
* one thread per ngspice run (ngspice otherwise starts two OpenMP threads)
set num_threads=1
set noaskquit
tran 0.5n 800n
let nerr = 0
* a meas that finds nothing keeps the vector's earlier value: each starts outside its window,
* so a measurement that finds nothing fails its check (never a silent pass)
let tdiv = -1
let tphi = -1
let trdy = -1
let p1max = 99
let p2max = 99
let p1pre = 99
meas tran tdiv when v(div_rst)=0.9 fall=1
meas tran tphi when v(phi1)=0.9 rise=1
meas tran trdy when v(ready)=0.9 rise=1
meas tran p1max max v(phi1) from=700n to=800n
meas tran p2max max v(phi2) from=700n to=800n
meas tran p1pre max v(phi1) from=0 to=120n
if tdiv < 100n | tdiv > 115n
  let nerr = nerr + 1
end
if tphi < 130n | tphi > 145n
  let nerr = nerr + 1
end
if trdy < 615n | trdy > 640n
  let nerr = nerr + 1
end
if p1max > 0.2 | p2max > 0.2 | p1pre > 0.2
  let nerr = nerr + 1
end
echo "tdiv_s $&tdiv" > cosim_pv_ctrl.result
echo "tphi1_s $&tphi" >> cosim_pv_ctrl.result
echo "tready_s $&trdy" >> cosim_pv_ctrl.result
echo "phi_max_after_stop $&p1max $&p2max before_init_end $&p1pre" >> cosim_pv_ctrl.result
if nerr = 0
  echo "PASS cosim_pv_ctrl 4 checks" >> cosim_pv_ctrl.result
else
  echo "FAIL cosim_pv_ctrl $&nerr of 4 checks failed" >> cosim_pv_ctrl.result
end
quit
.endc
.end
