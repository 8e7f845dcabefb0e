* ctrl_bridge.inc: the control logic (digital/pv_ctrl.v through Verilator, d_cosim) bridged to
* peakvolt_hvgen's 1.8 V logic pins, for the closed-loop bench (hvgen_reg.sp).
* Instruments: ideal bridges at 1.8 V logic levels, the serial register's inputs held low.
* Nodes used: cko rst_n en cmpo (in), ph1i ph2i drsti ready (out).
* The including deck defines the model 'ctrl' (.model ctrl d_cosim(simulation=".../pv_ctrl.so")):
* tools/run.tcl writes both lines in place of the bench's {CTRL} token (-ctrl cosim).
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
VSCLK sclk 0 0
VSTB  strobe 0 0
VSDI  sdi 0 0
AADC [cko rst_n sclk strobe en cmpo sdi] [dclk drst dsclk dstb den dcmp dsdi] adcb
ACTL [dclk drst dsclk dstb den dcmp dsdi]
+    [dphi1 dphi2 drun ddivrst dready dsdo dsel3 dsel2 dsel1 dsel0 drt1 drt0 dot1 dot0] ctrl
ADAC [dphi1 dphi2 ddivrst dready] [ph1i ph2i drsti ready] dacb
