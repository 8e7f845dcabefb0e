* stress check unit case: one HV nfet whose gate is driven to 3.0 V for 10 ns (inside every
* rating), and a MIM layer from the gate to a 0.8 V node. tests/faults/stress_gate_6v.patch drives
* the gate to 6.0 V in a copy: the MIM then sees 5.2 V (over 5.0 V, but by less than the gate is
* over 5.5 V, so the gate stays the worst case)
XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
VD d 0 1.0
VM m 0 0.8
VG g 0 pwl(0 0 10n 0 11n 3.0 20n 3.0 21n 0)
XC m g sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.control
set num_threads=1
tran 0.1n 30n
echo done 1 > result.txt
*@stress
.endc
.end
