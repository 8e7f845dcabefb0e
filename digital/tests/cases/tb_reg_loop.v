// tb_reg_loop.v -- self-checking unit test of reg_loop (RTL or gate level)
// An arithmetic reference model (clock count since enable -> phase) is
// compared with run/div_rst/ready after every clock edge. cmp changes
// asynchronously (off the clock edges) with random dwell times, en drops and
// async resets are randomised (fixed seed). Parameters may be overridden with
// -DP_N_INIT=.. -DP_K=.. -DP_N_REF=.. -DP_N_BLANK=.. (the DUT must have been
// built with the same values; gate level uses the defaults).
`timescale 1ns/1ps
`ifndef P_N_INIT
 `define P_N_INIT 8
`endif
`ifndef P_K
 `define P_K 8
`endif
`ifndef P_N_REF
 `define P_N_REF 2
`endif
`ifndef P_N_BLANK
 `define P_N_BLANK 2
`endif
module tb_reg_loop;
    localparam N_INIT = `P_N_INIT, K = `P_K, N_REF = `P_N_REF, N_BLANK = `P_N_BLANK;
    localparam P = 1 << K;
    reg clk = 0, rst_n = 0, en = 0, cmp = 0;
    wire run, div_rst, ready;
    integer seed, errors, checks, i, j, t, u, v, nref, nready, nrun;
    reg ts0, ts1, cs;                    // model synchroniser
    reg e_run, e_div, e_ready;
    real t_rst;                          // time of last rst_n edge

`ifdef GATE_LEVEL
    reg_loop dut (
`else
    reg_loop #(.N_INIT(N_INIT), .K(K), .N_REF(N_REF), .N_BLANK(N_BLANK)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
        .run(run), .div_rst(div_rst), .ready(ready));

    always #5 clk = ~clk;

    task err(input [511:0] what);
    begin errors = errors + 1; if (errors < 20) $display("ERROR t=%0t %0s", $time, what); end
    endtask

    // reference model, evaluated at each rising edge from pre-edge values
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t = -1; ts0 = 0; ts1 = 0; e_run = 0; e_div = 1; e_ready = 0;
        end else begin
            cs = ts1; ts1 = ts0; ts0 = cmp;
            if (!en) begin
                t = -1; e_run = 0; e_div = 1; e_ready = 0;
            end else begin
                t = t + 1; e_run = 0; e_div = 0;
                if (t < N_INIT) e_div = 1;
                else begin
                    u = t - N_INIT;
                    if (u >= N_BLANK) begin
                        v = (u - N_BLANK) % (P + 1 + N_REF + N_BLANK);
                        if (v < P) begin
                            e_run = cs;
                            if (!cs) e_ready = 1;
                        end else if (v == P) begin
                            ;                    // guard clock before refresh
                        end else if (v < P + 1 + N_REF) begin
                            e_div = 1;
                            if (v == P + 1) nref = nref + 1;
                        end
                    end
                end
            end
        end
    end

    // compare 2 ns after each edge (gate-level flops have unit delay)
    always @(rst_n) t_rst = $realtime;
    always @(posedge clk) begin
        #2;
        if ($realtime - t_rst >= 1.5) begin   // let gate-level async reset settle
        checks = checks + 1;
        if (run !== e_run || div_rst !== e_div || ready !== e_ready) begin
            err("mismatch");
            if (errors < 20) $display("   got run=%b div_rst=%b ready=%b exp %b %b %b (t=%0d)",
                                      run, div_rst, ready, e_run, e_div, e_ready, t);
        end
        if (run & div_rst) err("run while divider in reset");
        end
    end
    always @(posedge ready) nready = nready + 1;
    always @(posedge run) nrun = nrun + 1;

    initial begin
        t_rst = -100.0; seed = 32'h5eed_0001; errors = 0; checks = 0; nref = 0; nready = 0; nrun = 0;
        #12.3;
        checks = checks + 1;
        if (run !== 0 || div_rst !== 1 || ready !== 0) err("reset state");
        rst_n = 1;
        // directed start-up: rail low for a while, then reaches target
        en = 1; cmp = 1;
        repeat (N_INIT + N_BLANK + 40) @(posedge clk);
        checks = checks + 1;
        if (ready !== 0) err("ready before rail reached target");
        if (nrun == 0) err("never pumped with rail low");
        #3.3 cmp = 0;
        repeat (4) @(posedge clk); #2;
        checks = checks + 1;
        if (ready !== 1 || run !== 0) err("ready/run after target reached");
        // full refresh cycles with a bang-bang comparator
        for (i = 0; i < 3 * (P + 1 + N_REF + N_BLANK); i = i + 1) begin
            @(posedge clk); #3.3; cmp = ($random(seed) & 1);
        end
        // randomised: async cmp changes, en drops, resets
        for (i = 0; i < 300; i = i + 1) begin
            j = ($random(seed) & 63) + 1;
            repeat (j) begin
                #(($random(seed) & 7) + 1.0);
                if (($random(seed) & 3) == 0) cmp = ~cmp;
            end
            case ($random(seed) & 31)
                0: begin en = 0; #(($random(seed) & 63) + 1); en = 1; end
                1: begin rst_n = 0; #(($random(seed) & 15) + 1); rst_n = 1; end
                default: ;
            endcase
        end
        repeat (3) @(posedge clk); #3;
        if (nref == 0 || nready == 0) err("refresh or ready never exercised");
        if (errors == 0) $display("PASS reg_loop (%0d checks, %0d refreshes, %0d ready rises)", checks, nref, nready);
        else             $display("FAIL reg_loop (%0d errors / %0d checks)", errors, checks);
        $finish(0);
    end
endmodule
