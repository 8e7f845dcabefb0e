* shadowing gate unit case: the measurement vector 'va' has the name of the node va, so every
* line after it (the stress lines, a wrdata) would read the scalar instead of the waveform;
* the harness must refuse the bench
V1 va 0 pwl(0 0 10n 1)
XM1 va va 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.control
set num_threads=1
tran 1n 20n
meas tran va avg v(va) from=10n to=20n
echo va $&va > result.txt
*@stress
.endc
.end
