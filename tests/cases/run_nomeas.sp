* not-measured unit case (planted): the run completes, va is measured, but vx's meas looks for
* a crossing the waveform never makes (v(a) stays below 1 V), so vx has no value: the harness
* must fail row vx ('n/m!', listed in fails.txt), never pass it.
V1 in 0 pwl(0 0 5n 1)
R1 in a 1k
XM1 d a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
VD d 0 1.0
.control
set num_threads=1
tran 0.1n 10n
meas tran va max v(a)
meas tran vx when v(a)=5 rise=1
echo va $&va > result.txt
echo vx $&vx >> result.txt
*@stress
.endc
.end
