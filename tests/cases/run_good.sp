* run-status unit case: the same circuit as run_abort.sp with the switch's control node
* taken from the source instead of the switched node; it runs to the end (va = 1 V).
V1 in 0 pwl(0 0 5n 1)
R1 in a 1k
S1 a 0 in 0 swm
.model swm sw(vt=2.0 vh=0.1 ron=1 roff=1e9)
XM1 d a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
VD d 0 1.0
.control
set num_threads=1
tran 0.1n 30n
meas tran va max v(a)
echo va $&va > result.txt
*@stress
.endc
.end
