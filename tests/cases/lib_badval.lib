/* fixture for tests/run_tests.tcl: a Liberty file of two kit cells, with made-up limits */
library (fixture_badval) {
    time_unit : "1ns";
    default_max_transition : 1.5000000000;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0017880000;
            clock : "true";
            timing () {
                max_transition : 0.1000000000;
            }
            max_transition : fast;
        }
        pin ("D") {
            max_transition : 1.5000000000;
        }
    }
    cell ("sky130_fd_sc_hd__and2_0") {
        pin ("A") {
            capacitance : 0.0015000000;
        }
    }
}
