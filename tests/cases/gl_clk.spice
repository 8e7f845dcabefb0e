* fixture for tests/run_tests.tcl: two of the kit's cells with a pin on net clk (by reference)
.subckt fixture clk d rst q y VPWR VGND
X1 clk d rst VGND VGND VPWR VPWR q sky130_fd_sc_hd__dfrtp_1
X2 clk q VGND VGND VPWR VPWR y sky130_fd_sc_hd__and2_0
.ends fixture
