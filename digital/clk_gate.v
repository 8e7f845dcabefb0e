// clk_gate.v -- peakvolt glitch-free gating of the ring-oscillator clock
//
// Ports (declaration order = d_cosim port order):
//   clk    in   free-running oscillator clock (~50 % duty)
//   rst_n  in   asynchronous active-low reset
//   en     in   tile enable (any timing)
//   run    in   pump request from reg_loop (any timing)
//   phi1   out  gated clock, high during clk-HIGH half periods: phi1 = clk & e1
//   phi2   out  gated complement, high during clk-LOW half periods: phi2 = ~clk & e2
//
// Enables: e1 is a flop sampling req = en & run on the FALLING edge of clk,
// so e1 only changes while clk is low and phi1 = clk & e1 cannot be cut or
// started in the middle of a high phase. e2 is a flop sampling e1 on the
// RISING edge of clk, so it changes only while ~clk is low; phi2 likewise
// has only full-width pulses. Because e2 follows e1, pulses always come in
// complete pairs: phi1 high phase, then phi2 high phase. When req drops,
// at most one more pair is issued and both phases then rest LOW (safe state:
// pump stopped). Latency req->first phi1 pulse: up to 1 clk period.
// The two phases here are complementary, not non-overlapping; the
// non-overlap gap is made by the analog phase generator after this block.
// Asynchronous reset forces e1 = e2 = 0 and hence both phases low
// immediately (may truncate a pulse; reset is not a normal stop).
module clk_gate (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire run,
    output wire phi1,
    output wire phi2
);
    wire req = en & run;
    reg  e1, e2;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) e1 <= 1'b0;
        else        e1 <= req;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) e2 <= 1'b0;
        else        e2 <= e1;

    assign phi1 =  clk & e1;
    assign phi2 = ~clk & e2;
endmodule
