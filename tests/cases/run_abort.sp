* run-status unit case (planted): an aborted transient. A voltage-controlled switch shorts
* its own control node through 1 kohm with no capacitance: the node has no continuous
* solution once it crosses the threshold, and ngspice stops with "Timestep too small". It
* keeps the vectors up to the abort, so the measurement below still writes a number (0.6 V):
* the harness must report the run as aborted, not that number.
V1 in 0 pwl(0 0 5n 1)
R1 in a 1k
S1 a 0 a 0 swm
.model swm sw(vt=0.5 vh=0.1 ron=1 roff=1e9)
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
