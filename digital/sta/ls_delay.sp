* ls_delay.sp -- the generator's shifters that take the control logic's outputs, for the SDC's
* output delays (digital/sta/pv_ctrl.sdc). Run by stx::ls (digital/sta/xcheck.tcl), e.g.
*   echo 'source digital/sta/xcheck.tcl; puts [stx::ls digital/build/sta/ls ss -40]' | tclsh
* in a run folder it fills with .spiceinit (the kit's spinit + num_threads=1) and sim.inc (.lib
* of the kit's models at the corner, .temp, .include of pump/pump_core.spice and
* hvgen/hvgen.spice by absolute path).
* Parameters VDL (logic supply) and VDH (clock supply) are set in sim.inc.
* pv_ls_up (1.8 V -> 3.3 V, hvgen.spice XLS1/XLS2/XLSR): delay from IN 50 % to OUT 50 %, both
* edges, into 10 fF (the phase generator's input, estimated), input edges 0.3 ns. (The clock
* and cmp inputs of the logic: digital/sta/clock.sp, run at every STA corner by run_sta.tcl.)
.include sim.inc
VL vl 0 {VDL}
VH vh 0 {VDH}
VIN in 0 pwl(0 0 2n 0 2.3n {VDL} 22n {VDL} 22.3n 0)
XU in out vl vh 0 pv_ls_up
CU out 0 10f
.control
* one thread per ngspice run (ngspice otherwise starts two OpenMP threads)
set num_threads=1
tran 10p 40n
let l2 = v(vl)[0]/2
let h2 = v(vh)[0]/2
meas tran up_r trig v(in) val=$&l2 rise=1 targ v(out) val=$&h2 rise=1
meas tran up_f trig v(in) val=$&l2 fall=1 targ v(out) val=$&h2 fall=1
echo ls_up_rise $&up_r > result.txt
echo ls_up_fall $&up_f >> result.txt
quit
.endc
.end
