* two device classes in one deck, each held at its own rating: a 5 V NMOS with 5.4 V on its gate
* (inside @stress_gs 5.5 V) and a 1.8 V NMOS with 2.0 V on its gate (past @stress_1v8_gs 1.95 V).
* tests/run_tests.tcl builds it through the harness: the check must name the 1.8 V device's gate
* and nothing of the 5 V device (a check that held both at one limit would pass or fail both).
XH5 h5_d h5_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
V1 h5_d 0 1
V2 h5_g 0 5.4
XL18 l18_d l18_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
V3 l18_d 0 1
V4 l18_g 0 2.0
.control
set num_threads=1
tran 1n 20n
echo done 1 > result.txt
*@stress
.endc
.end
