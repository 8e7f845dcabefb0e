* input unit case (planted): the run completes, va is measured, and the bench writes vn as nan
* (as ngspice prints a measurement of nothing divided by nothing). Every comparison with NaN is
* false: the row vn must fail, named 'not a finite number', never pass its limits.
V1 in 0 pwl(0 0 5n 1)
R1 in a 1k
XM1 d a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
VD d 0 1.0
.control
set num_threads=1
tran 0.1n 10n
meas tran va max v(a)
echo va $&va > result.txt
echo vn nan >> result.txt
*@stress
.endc
.end
