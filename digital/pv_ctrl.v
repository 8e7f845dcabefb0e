// pv_ctrl.v -- peakvolt tile digital control, top level (one d_cosim model)
//
// Port order (= d_cosim port order; buses MSB first):
//   inputs : clk, rst_n, sclk, strobe, en, cmp, sdi            (7 bits)
//   (edge-sensitive inputs first: Verilator, and so d_cosim, lists inputs
//   used as clocks/async resets before the others; declaring them first
//   keeps declaration order == d_cosim order. tests/run_tests.tcl checks
//   the generated header against this list.)
//   outputs: phi1, phi2, run, div_rst, ready, sdo,
//            sel[3:0], reg_trim[1:0], osc_trim[1:0]             (14 bits)
//
//   clk      free-running ring-oscillator clock (ungated)
//   rst_n    asynchronous active-low reset of everything
//   en       tile enable (quasi-static, synchronous to clk)
//   cmp      comparator decision (1 = high rail below target), asynchronous
//   sclk/sdi/strobe  serial select interface, see serial_reg.v
//   phi1/phi2  gated two-phase pump clock (both LOW when stopped), clk_gate.v
//   run      pump request from the loop (observation)
//   div_rst  divider tap reset, reg_loop.v
//   ready    rail reached regulation once since enable
//   sdo      serial out (read-back / chaining)
//   sel      2x2 switch-matrix cell selects; reg_trim, osc_trim: trim codes
//
// Submodules: serial_reg (u_sr), reg_loop (u_loop), clk_gate (u_cg).
// The trims are plain outputs for the analog blocks (divider and oscillator).
module pv_ctrl #(
    parameter N_INIT  = 8,
    parameter K       = 8,
    parameter N_REF   = 2,
    parameter N_BLANK = 2
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       sclk,
    input  wire       strobe,
    input  wire       en,
    input  wire       cmp,
    input  wire       sdi,
    output wire       phi1,
    output wire       phi2,
    output wire       run,
    output wire       div_rst,
    output wire       ready,
    output wire       sdo,
    output wire [3:0] sel,
    output wire [1:0] reg_trim,
    output wire [1:0] osc_trim
);
    serial_reg u_sr (
        .sclk(sclk), .sdi(sdi), .strobe(strobe), .rst_n(rst_n),
        .sdo(sdo), .sel(sel), .reg_trim(reg_trim), .osc_trim(osc_trim)
    );

    reg_loop #(.N_INIT(N_INIT), .K(K), .N_REF(N_REF), .N_BLANK(N_BLANK)) u_loop (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
        .run(run), .div_rst(div_rst), .ready(ready)
    );

    clk_gate u_cg (
        .clk(clk), .en(en), .run(run), .rst_n(rst_n),
        .phi1(phi1), .phi2(phi2)
    );
endmodule
