* nested subckt, continuation lines, parameters, global ground
.subckt inner a b w=1
XM1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
XC a
+ b sky130_fd_pr__cap_mim_m3_1 w={2*w} l=3
.ends inner
.subckt outer p q
XI1 p mid inner w=4
XI2 mid q inner
.ends
X1 n1 n2 outer
.control
set num_threads=1
* not a netlist line: X9 a b c
.endc
