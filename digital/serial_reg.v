// serial_reg.v -- peakvolt serial select register (8 bits)
//
// Ports (declaration order = d_cosim port order; edge-sensitive inputs are
// declared first because Verilator lists clock/reset inputs first):
//   sclk      in   shift clock, data sampled on the RISING edge
//   strobe    in   latch strobe; shift word copied to outputs on its RISING edge
//   rst_n     in   asynchronous active-low reset (shift reg and outputs -> 0)
//   sdi       in   serial data in
//   sdo       out  serial data out = shift-register bit 7 (the bit that leaves
//                  the chain on the next sclk); chain sdo to the next sdi, or
//                  read back: after 8 further clocks the word shifted in
//                  appears on sdo MSB first.
//   sel[3:0]  out  one bit per 2x2 switch-matrix cell (1 = cell on)
//   reg_trim[1:0]  regulation trim code
//   osc_trim[1:0]  oscillator trim code
//
// Bit order: the word is shifted MSB FIRST. After 8 sclk rising edges the
// first bit sent sits in bit 7. Word layout:
//   bit 7..6 = osc_trim[1:0]
//   bit 5..4 = reg_trim[1:0]
//   bit 3..0 = sel[3:0]
// e.g. to load osc_trim=2'b10, reg_trim=2'b01, sel=4'b0011 send
//   1,0,0,1,0,0,1,1 (first to last), then pulse strobe.
//
// Latched outputs change only on the strobe rising edge (or reset), never
// while shifting. Keep strobe low while sclk toggles and sclk stable around
// the strobe edge (strobe is a separate clock domain; user sequencing).
// At reset every output is 0 (all cells off, trims at code 0).
module serial_reg (
    input  wire       sclk,
    input  wire       strobe,
    input  wire       rst_n,
    input  wire       sdi,
    output wire       sdo,
    output wire [3:0] sel,
    output wire [1:0] reg_trim,
    output wire [1:0] osc_trim
);
    reg [7:0] shreg;
    reg [7:0] latched;

    always @(posedge sclk or negedge rst_n)
        if (!rst_n) shreg <= 8'h00;
        else        shreg <= {shreg[6:0], sdi};

    always @(posedge strobe or negedge rst_n)
        if (!rst_n) latched <= 8'h00;
        else        latched <= shreg;

    assign sdo = shreg[7];
    assign {osc_trim, reg_trim, sel} = latched;
endmodule
