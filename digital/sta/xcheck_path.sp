* xcheck_path.sp -- ngspice cross-check of the static timing: the clk domain's longest
* flop-to-flop path of pv_ctrl at ss, -40 C, 1.60 V, with the kit's transistor-level cells.
* Run by digital/sta/xcheck.tcl (stx::run) as `ngspice -b deck.sp` in a run folder holding
* .spiceinit (the kit's spinit + num_threads=1), sim.inc (.lib of the kit's models at ss, the
* kit's cell netlist by absolute path, .temp -40, .param vdd=1.6) and path.inc (generated from
* STA's path.txt: clock source vck on node ck, the launching flop's D source, the path's cells
* with sensitised side inputs, the fan-out loads, the capturing flop; node n0 = launch Q,
* node dend = the capturing flop's D).
* Measured from the active (measured) clock edge's 50 % point, the 3rd crossing of ck:
*   t_q  launch flop clock-to-Q,   t_d  arrival at the capturing flop's D.
.include sim.inc
vsup vdd 0 {vdd}
.include path.inc
.control
* one thread per ngspice run (ngspice otherwise starts two OpenMP threads)
set num_threads=1
tran 10p 24n
let vh = v(vdd)[0]/2
meas tran t_q trig v(ck) val=$&vh cross=3 targ v(n0) val=$&vh cross=1 td=10n
meas tran t_d trig v(ck) val=$&vh cross=3 targ v(dend) val=$&vh cross=1 td=10n
echo t_q $&t_q > xcheck.result
echo t_d $&t_d >> xcheck.result
quit
.endc
.end
