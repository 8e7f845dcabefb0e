// pv_icg.v -- peakvolt integrated clock gate (behaviour of sky130_fd_sc_hd__dlclkp_1)
//
// Ports (names and order of the kit's cell):
//   CLK   in   free-running clock
//   GATE  in   enable; it only needs to be settled before CLK rises (it may change while
//              CLK is high, and may glitch while CLK is low)
//   GCLK  out  gated clock: GCLK = CLK & l, where l is a latch that is transparent while CLK
//              is low and holds GATE from the moment CLK rises. So GCLK has only whole high
//              phases of CLK: the clock edges of the flops behind it are those of CLK at
//              which GATE was 1 just before the edge.
//
// Simulation only: Icarus (unit tests, the counting check) and Verilator (the d_cosim model)
// run this model. Synthesis (synth.tcl) keeps the module as a black box and retypes every
// instance to the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_1, whose Liberty marks
// it a clock-gating integrated cell (latch_posedge), so OpenSTA times GATE against CLK.
module pv_icg (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);
    reg l;
    /* verilator lint_off LATCH */
    always @*
        if (!CLK) l = GATE;
    /* verilator lint_on LATCH */
    assign GCLK = CLK & l;
endmodule
