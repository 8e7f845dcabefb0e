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
//
// Clock gating (power: the logic is clocked by the ring all the time, and in REG, almost all
// of it, only pcnt, run, sync and once ready change). Every register takes the same next
// value as in the ungated loop (tests/reg_loop_ungated.v; tests/equiv.tcl proves the two
// equal at every port and register, clock by clock); two groups are clocked through an
// integrated clock gate (pv_icg, the kit's sky130_fd_sc_hd__dlclkp_1), only on the clock
// edges at which their registers may change:
//   A: state, cnt, div_rst        enable  !en | state != REG | pcnt == PMAX
//   B: pcnt[K-1:2] (K > 2 only)   enable  !en | state != REG | pcnt[1:0] == 2'b11
// sync, run, ready and pcnt[1:0] stay on clk. ready, set once after enable, could join a group
// with the enable term !cmp_s & !ready, but its D is two gates from the synchroniser's cmp_s, a
// short hold path behind a gate's delay. Tried (sta/run_sta.tcl at ff -40 C; ctrl_supply,
// tclsh tools/run.tcl -corners tt_27,ff_-40,ss_-40 -bench ctrl_supply): in A, 0.064 ns of hold
// slack (-0.037 ns with the gated net loaded by hand with its wiring estimate, @pin_wire a pin);
// in B (0a64563), 0.109 ns (0.044 ns), and i_logic 14.70 / 20.36 / 17.86 uA at tt 27 / ff -40 /
// ss -40 C against 14.82 / 20.52 / 17.99 uA with ready on clk (203c83a, 1da9ac3): 0.8 % of
// i_logic for the worst hold slack at ff -40 C falling from 0.130 to 0.109 ns (from 0.110 to
// 0.044 ns with the wiring estimate), so ready stays on clk. Reset is asynchronous to every
// register as before.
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

    localparam PL = (K > 2) ? 2 : K;            // pcnt bits on the ungated clock

    reg [1:0]    sync;                        // 2-flop synchroniser
    wire         cmp_s = sync[1];
    reg [2:0]    state;
    reg [CW-1:0] cnt;
    /* verilator lint_off MULTIDRIVEN */
    reg [K-1:0]  pcnt;                        // [PL-1:0] on clk, the rest on group B's clock
    /* verilator lint_on MULTIDRIVEN */

    // ---- next state of every register (the ungated loop's sequence)
    reg [2:0]    state_d;
    reg [CW-1:0] cnt_d;
    reg [K-1:0]  pcnt_d;
    reg          run_d, div_rst_d, ready_d;
    always @* begin
        state_d = state; cnt_d = cnt; pcnt_d = pcnt;
        run_d = run; div_rst_d = div_rst; ready_d = ready;
        if (!en) begin
            state_d = S_OFF; cnt_d = {CW{1'b0}}; pcnt_d = {K{1'b0}};
            run_d = 1'b0; div_rst_d = 1'b1; ready_d = 1'b0;
        end else begin
            run_d = 1'b0;
            case (state)
            S_OFF: begin
                state_d = S_INIT; cnt_d = C_INIT; div_rst_d = 1'b1;
            end
            S_INIT, S_REF: begin
                div_rst_d = 1'b1;
                if (cnt == 0) begin
                    state_d = S_BLANK; cnt_d = C_BLANK; div_rst_d = 1'b0;
                end else
                    cnt_d = cnt - 1'b1;
            end
            S_BLANK: begin
                div_rst_d = 1'b0;
                if (cnt == 0) begin
                    state_d = S_REG; pcnt_d = {K{1'b0}};
                    run_d = cmp_s;
                    if (!cmp_s) ready_d = 1'b1;
                end else
                    cnt_d = cnt - 1'b1;
            end
            S_REG: begin
                if (pcnt == PMAX) begin
                    state_d = S_PRE;          // run=0, divider not yet reset
                end else begin
                    pcnt_d = pcnt + 1'b1;
                    run_d = cmp_s;
                    if (!cmp_s) ready_d = 1'b1;
                end
            end
            S_PRE: begin
                state_d = S_REF; cnt_d = C_REF; div_rst_d = 1'b1;
            end
            default: begin
                state_d = S_OFF; div_rst_d = 1'b1;
            end
            endcase
        end
    end

    // ---- the gated clocks: an enable may be 1 where nothing changes, never 0 where something does
    wire in_reg = (state == S_REG);
    wire gate_a = !en || !in_reg || (pcnt == PMAX);
    wire clk_a;
    pv_icg u_icg_a (.CLK(clk), .GATE(gate_a), .GCLK(clk_a));

    // ---- registers
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync <= 2'b00; run <= 1'b0; ready <= 1'b0; pcnt[PL-1:0] <= {PL{1'b0}};
        end else begin
            sync <= {sync[0], cmp}; run <= run_d; ready <= ready_d; pcnt[PL-1:0] <= pcnt_d[PL-1:0];
        end

    always @(posedge clk_a or negedge rst_n)
        if (!rst_n) begin
            state <= S_OFF; cnt <= {CW{1'b0}}; div_rst <= 1'b1;
        end else begin
            state <= state_d; cnt <= cnt_d; div_rst <= div_rst_d;
        end

    generate if (K > PL) begin : g_b
        wire gate_b = !en || !in_reg || (&pcnt[PL-1:0]);
        wire clk_b;
        pv_icg u_icg_b (.CLK(clk), .GATE(gate_b), .GCLK(clk_b));
        always @(posedge clk_b or negedge rst_n)
            if (!rst_n) pcnt[K-1:PL] <= {(K-PL){1'b0}};
            else        pcnt[K-1:PL] <= pcnt_d[K-1:PL];
    end endgenerate
endmodule
