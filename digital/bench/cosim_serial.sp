* cosim_serial.sp -- peakvolt serial_reg co-simulation bench (ngspice + d_cosim)
*
* Run from a run folder that holds:
*   serial_reg.so  built by vlnggen from digital/serial_reg.v (make -C digital cosim)
*   pdk.inc        written at run time by tests/run_tests.tcl: .lib of
*                  $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt and
*                  .include of the sky130_fd_sc_hd cell spice (not committed)
*   .spiceinit     copy of $PDK_ROOT/sky130A/libs.tech/combined/spinit
*   ngspice -b cosim_serial.sp   -> writes cosim_serial.result
*
* Stimulus: 1.8 V PWL sources -> adc_bridge -> serial_reg (Verilator model)
* -> dac_bridge -> one transistor-level sky130_fd_sc_hd__inv_1 per output bit.
* Word 8'hA6 = osc_trim 2'b10, reg_trim 2'b10, sel 4'b0110, shifted MSB first
* (bits at sclk rising edges 20,40,..,160 ns), strobe 180..190 ns.
* Checks: at 175 ns (word shifted, NOT strobed) every output is still 0, so
* every inverter output is high; at 250 ns the inverter outputs are the
* inverse of the word; sdo = word bit 7 = 1 before the strobe.
* The result file gets one line per measured node and a final PASS/FAIL.

.include pdk.inc
.param vdd=1.8
vdd vdd 0 {vdd}

* --- digital stimulus (1.8 V logic) ---
* rst_n starts high and is pulsed low: Verilator only sees an async reset
* on a real falling edge (two-state, registers start at 0)
vrst  rst_n  0 pwl(0 1.8 2n 1.8 2.1n 0 6n 0 6.1n 1.8)
vsclk sclk   0 pwl(0 0
+ 20n 0 20.1n 1.8 30n 1.8 30.1n 0   40n 0 40.1n 1.8 50n 1.8 50.1n 0
+ 60n 0 60.1n 1.8 70n 1.8 70.1n 0   80n 0 80.1n 1.8 90n 1.8 90.1n 0
+ 100n 0 100.1n 1.8 110n 1.8 110.1n 0 120n 0 120.1n 1.8 130n 1.8 130.1n 0
+ 140n 0 140.1n 1.8 150n 1.8 150.1n 0 160n 0 160.1n 1.8 170n 1.8 170.1n 0)
* sdi: 1 0 1 0 0 1 1 0, each bit set 10 ns before its sclk edge
vsdi  sdi    0 pwl(0 0 10n 0 10.1n 1.8 30n 1.8 30.1n 0 50n 0 50.1n 1.8
+ 70n 1.8 70.1n 0 110n 0 110.1n 1.8 150n 1.8 150.1n 0)
vstb  strobe 0 pwl(0 0 180n 0 180.1n 1.8 190n 1.8 190.1n 0)

.model adcb adc_bridge(in_low=0.9 in_high=0.9)
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n)
.model dut d_cosim(simulation="./serial_reg.so")

aadc [sclk strobe rst_n sdi] [d_sclk d_strobe d_rst_n d_sdi] adcb
* port order = declaration order; buses MSB first
adut [d_sclk d_strobe d_rst_n d_sdi]
+    [d_sdo d_sel3 d_sel2 d_sel1 d_sel0 d_rt1 d_rt0 d_ot1 d_ot0] dut
adac [d_sdo d_sel3 d_sel2 d_sel1 d_sel0 d_rt1 d_rt0 d_ot1 d_ot0]
+    [sdo sel3 sel2 sel1 sel0 rt1 rt0 ot1 ot0] dacb

* --- transistor-level standard cells: one inverter per latched bit ---
xi0 sel0 0 0 vdd vdd y_sel0 sky130_fd_sc_hd__inv_1
xi1 sel1 0 0 vdd vdd y_sel1 sky130_fd_sc_hd__inv_1
xi2 sel2 0 0 vdd vdd y_sel2 sky130_fd_sc_hd__inv_1
xi3 sel3 0 0 vdd vdd y_sel3 sky130_fd_sc_hd__inv_1
xi4 rt0  0 0 vdd vdd y_rt0  sky130_fd_sc_hd__inv_1
xi5 rt1  0 0 vdd vdd y_rt1  sky130_fd_sc_hd__inv_1
xi6 ot0  0 0 vdd vdd y_ot0  sky130_fd_sc_hd__inv_1
xi7 ot1  0 0 vdd vdd y_ot1  sky130_fd_sc_hd__inv_1
cl0 y_sel0 0 5f
cl1 y_sel1 0 5f
cl2 y_sel2 0 5f
cl3 y_sel3 0 5f
cl4 y_rt0 0 5f
cl5 y_rt1 0 5f
cl6 y_ot0 0 5f
cl7 y_ot1 0 5f

.control
* one thread per ngspice run (ngspice otherwise starts two OpenMP threads)
set num_threads=1
set noaskquit
tran 0.1n 260n
* expected word A6: bit order ot1 ot0 rt1 rt0 sel3 sel2 sel1 sel0 = 1 0 1 0 0 1 1 0
let nerr = 0
let nchk = 0
* each measured vector is set outside its window before its meas: a meas that finds nothing
* keeps that value and fails its check (never a silent pass)
echo "# node time_ns volts expected_level" > cosim_serial.result
* before strobe: all latched outputs 0 -> inverter outputs high
foreach node y_sel0 y_sel1 y_sel2 y_sel3 y_rt0 y_rt1 y_ot0 y_ot1
  let vpre = -1
  meas tran vpre find v($node) at=175n
  let nchk = nchk + 1
  if vpre < 1.6
    let nerr = nerr + 1
  end
  echo "$node 175 $&vpre high" >> cosim_serial.result
end
let vsdo = -1
meas tran vsdo find v(sdo) at=175n
let nchk = nchk + 1
if vsdo < 1.6
  let nerr = nerr + 1
end
echo "sdo 175 $&vsdo high" >> cosim_serial.result
* after strobe: inverter outputs = NOT word bit
set hinodes = ( y_sel0 y_sel3 y_rt0 y_ot0 )
set lonodes = ( y_sel1 y_sel2 y_rt1 y_ot1 )
foreach node $hinodes
  let vpost = -1
  meas tran vpost find v($node) at=250n
  let nchk = nchk + 1
  if vpost < 1.6
    let nerr = nerr + 1
  end
  echo "$node 250 $&vpost high" >> cosim_serial.result
end
foreach node $lonodes
  let vpost = 99
  meas tran vpost find v($node) at=250n
  let nchk = nchk + 1
  if vpost > 0.2
    let nerr = nerr + 1
  end
  echo "$node 250 $&vpost low" >> cosim_serial.result
end
if nerr = 0
  echo "PASS cosim_serial $&nchk checks" >> cosim_serial.result
else
  echo "FAIL cosim_serial $&nerr of $&nchk checks failed" >> cosim_serial.result
end
quit
.endc
.end
