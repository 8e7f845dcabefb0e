* input unit case (planted): the run completes, but its bench writes a line that does not parse
* (a value followed by a word): the run must count as without results, the line named.
V1 in 0 pwl(0 0 5n 1)
R1 in a 1k
XM1 d a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
VD d 0 1.0
.control
set num_threads=1
tran 0.1n 10n
meas tran va max v(a)
echo va $&va > result.txt
echo vg 9.0 junk >> result.txt
*@stress
.endc
.end
