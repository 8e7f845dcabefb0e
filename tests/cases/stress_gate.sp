* stress check unit case: one HV nfet whose gate is driven to {VG} V for 10 ns, and a MIM
* layer from gate to drain (0.5 V), which sees VG - 0.5 V
XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
VD d 0 0.5
VG g 0 pwl(0 0 10n 0 11n {VG} 20n {VG} 21n 0)
XC d g sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.control
tran 0.1n 30n
echo done 1 > result.txt
*@stress
.endc
.end
