// reg_loop_ungated.v -- the ungated reference for the equivalence check (tests/equiv.tcl): reg_loop.v as it was before clock gating (commit 7b3f605), kept verbatim below this line less its planted-fault branch (the fault is a patch now, tests/faults/digital_reg_loop_run_follows_cmp.patch at the repository's top).
// reg_loop.v -- peakvolt regulation loop control
//
// Ports (declaration order = d_cosim port order):
//   clk      in   free-running oscillator clock (ungated; it must keep
//                 running while en=1, and for >= 1 edge after en falls,
//                 otherwise use rst_n), all logic on the RISING edge
//   rst_n    in   asynchronous active-low reset
//   en       in   loop enable; sampled on clk (quasi-static control that
//                 must meet setup to clk, e.g. from serial_reg/pad via a
//                 synchroniser upstream)
//   cmp      in   comparator decision, 1 = rail below target (pump needed).
//                 ASYNCHRONOUS to clk: it passes through a 2-flop
//                 synchroniser (cmp_s), so the decision the loop acts on is
//                 2 to 3 clk periods old. Metastability settling time of one
//                 clk period is assumed sufficient (clk <= ~100 MHz).
//   run      out  registered pump request to clk_gate (1 = pump)
//   div_rst  out  registered; 1 = hold the capacitive divider tap shorted to
//                 its reference level. High in reset/OFF, for N_INIT clocks
//                 after enable, and for N_REF clocks every refresh period.
//   ready    out  registered; goes high at the first regulation sample with
//                 cmp_s = 0 (rail reached target) after start-up; sticky
//                 until en falls or reset.
//
// Sequence (clock edges counted from the first edge that samples en=1):
//   INIT   N_INIT edges : div_rst=1, run=0
//   BLANK  N_BLANK edges: div_rst=0, run=0 (synchroniser flushes the stale
//                         comparator decision taken with the tap in reset)
//   REG    2**K edges   : div_rst=0, run <= cmp_s each edge, ready set
//   PRE    1 edge       : div_rst=0, run=0 (guard: clk_gate finishes the
//                         phi1/phi2 pair in flight before the tap is reset)
//   REF    N_REF edges  : div_rst=1, run=0 (pump paused during refresh)
//   then BLANK, REG, PRE, REF, BLANK, REG ... while en=1.
// run and div_rst are never high together, and with clk_gate no phi pulse
// occurs while div_rst=1 (en=1). When en falls div_rst rises at once; a
// phi pair already started in clk_gate still completes. In reset / en=0: run=0,
// div_rst=1, ready=0 (safe: pump stopped, divider held).
module reg_loop #(
    parameter N_INIT  = 8,   // divider reset clocks at start-up (>= 1)
    parameter K       = 8,   // refresh period 2**K clocks of regulation
    parameter N_REF   = 2,   // divider refresh clocks (>= 1)
    parameter N_BLANK = 2    // blanking clocks after any divider reset (>= 1)
) (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire cmp,
    output reg  run,
    output reg  div_rst,
    output reg  ready
);
    localparam S_OFF = 3'd0, S_INIT = 3'd1, S_BLANK = 3'd2, S_REG = 3'd3, S_REF = 3'd4, S_PRE = 3'd5;
    localparam CMAX = (N_INIT > N_REF) ? ((N_INIT > N_BLANK) ? N_INIT : N_BLANK)
                                       : ((N_REF > N_BLANK) ? N_REF : N_BLANK);
    localparam CW = (CMAX > 1) ? $clog2(CMAX) : 1;   // short counter width
    localparam [K-1:0] PMAX = {K{1'b1}};
    /* verilator lint_off WIDTHTRUNC */
    localparam [CW-1:0] C_INIT = N_INIT - 1, C_REF = N_REF - 1, C_BLANK = N_BLANK - 1;
    /* verilator lint_on WIDTHTRUNC */

    reg [1:0]    sync;                        // 2-flop synchroniser
    wire         cmp_s = sync[1];
    reg [2:0]    state;
    reg [CW-1:0] cnt;
    reg [K-1:0]  pcnt;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], cmp};

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_OFF; cnt <= {CW{1'b0}}; pcnt <= {K{1'b0}};
            run <= 1'b0; div_rst <= 1'b1; ready <= 1'b0;
        end else if (!en) begin
            state <= S_OFF; cnt <= {CW{1'b0}}; pcnt <= {K{1'b0}};
            run <= 1'b0; div_rst <= 1'b1; ready <= 1'b0;
        end else begin
            run <= 1'b0;
            case (state)
            S_OFF: begin
                state <= S_INIT; cnt <= C_INIT; div_rst <= 1'b1;
            end
            S_INIT, S_REF: begin
                div_rst <= 1'b1;
                if (cnt == 0) begin
                    state <= S_BLANK; cnt <= C_BLANK; div_rst <= 1'b0;
                end else
                    cnt <= cnt - 1'b1;
            end
            S_BLANK: begin
                div_rst <= 1'b0;
                if (cnt == 0) begin
                    state <= S_REG; pcnt <= {K{1'b0}};
                    run <= cmp_s;
                    if (!cmp_s) ready <= 1'b1;
                end else
                    cnt <= cnt - 1'b1;
            end
            S_REG: begin
                if (pcnt == PMAX) begin
                    state <= S_PRE;           // run=0, divider not yet reset
                end else begin
                    pcnt <= pcnt + 1'b1;
                    run <= cmp_s;
                    if (!cmp_s) ready <= 1'b1;
                end
            end
            S_PRE: begin
                state <= S_REF; cnt <= C_REF; div_rst <= 1'b1;
            end
            default: begin
                state <= S_OFF; div_rst <= 1'b1;
            end
            endcase
        end
    end
endmodule
