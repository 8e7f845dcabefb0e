* run status unit case: a d_cosim model whose shared object does not exist. ngspice goes on and
* simulates without it, and the measurement below writes a number; the harness must call the
* run aborted (the closed loop once ran so, its control logic missing, and rows bounded on one
* side passed on the dead rail)
.model nosuch d_cosim(simulation="./no_such_model.so")
AX [a] [b] nosuch
.model adcb adc_bridge(in_low=0.4 in_high=0.6)
AB [vin] [a] adcb
VIN vin 0 pwl(0 0 10n 1)
R1 vin 0 1k
.control
set num_threads=1
tran 1n 20n
meas tran vmax max v(vin)
echo vmax $&vmax > result.txt
.endc
.end
