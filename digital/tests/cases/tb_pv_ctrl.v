// tb_pv_ctrl.v -- integration test of the pv_ctrl top (RTL or gate level)
// Serial load + read of the selects, then the closed loop with a random
// (fixed seed) comparator: no phi pulse while div_rst=1, phi pulses in pairs,
// both phases low when stopped, pumping only when the loop requested it,
// selects/trims stable while the loop runs, the divider refreshed every
// 2^K + 1 + N_REF + N_BLANK = 261 clocks (the default parameters) while enabled
// (the refresh counter's every bit). Final line: PASS/FAIL pv_ctrl
`timescale 1ns/1ps
module tb_pv_ctrl;
    reg clk = 0, rst_n = 0, en = 0, cmp = 0, sclk = 0, sdi = 0, strobe = 0;
    wire phi1, phi2, run, div_rst, ready, sdo;
    wire [3:0] sel;
    wire [1:0] reg_trim, osc_trim;
    integer seed, errors, checks, i, b, p1, p2, nrun_cyc, nrefr;
    real t_refr;

    pv_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .sclk(sclk), .sdi(sdi),
                 .strobe(strobe), .phi1(phi1), .phi2(phi2), .run(run), .div_rst(div_rst),
                 .ready(ready), .sdo(sdo), .sel(sel), .reg_trim(reg_trim), .osc_trim(osc_trim));

    always #5 clk = ~clk;
    wire [7:0] word = {osc_trim, reg_trim, sel};

    task err(input [511:0] what);
    begin errors = errors + 1; if (errors < 20) $display("ERROR t=%0t %0s", $time, what); end
    endtask

    always @(posedge phi1) begin
        checks = checks + 1; p1 = p1 + 1;
        if (div_rst === 1'b1 && en) err("phi1 pulse while divider in reset");
        if (p1 != p2 + 1) err("phi1 pulses not paired");
    end
    always @(posedge phi2) begin
        checks = checks + 1; p2 = p2 + 1;
        if (div_rst === 1'b1 && en) err("phi2 pulse while divider in reset");
        if (p1 != p2) err("phi2 without phi1");
    end
    // a phi1 pulse needs run=1 at most 2 clk edges earlier
    reg [2:0] run_hist;
    always @(posedge clk) run_hist <= {run_hist[1:0], run};
    always @(posedge phi1) #0.5 if (run_hist == 3'b000 && run == 1'b0) err("phi1 without request");
    always @(word) if ($time > 0 && !strobe && rst_n) err("select word changed without strobe");
    // refresh: while en stays high, div_rst rises every 261 clocks (2610 ns)
    always @(posedge div_rst) if (en && rst_n) begin
        checks = checks + 1;
        if (nrefr > 0 && ($realtime - t_refr < 2609.5 || $realtime - t_refr > 2610.5)) err("refresh period");
        nrefr = nrefr + 1; t_refr = $realtime;
    end

    task send(input [7:0] w);
    begin
        for (b = 7; b >= 0; b = b - 1) begin sdi = w[b]; #7 sclk = 1; #7 sclk = 0; end
        #3 strobe = 1; #5 strobe = 0; #3;
        checks = checks + 1;
        if (word !== w) err("serial load");
    end
    endtask

    initial begin
        seed = 32'h5eed_0004; errors = 0; checks = 0; p1 = 0; p2 = 0; run_hist = 0; nrefr = 0; t_refr = 0.0;
        #12.3;
        checks = checks + 1;
        if (phi1 | phi2 | run | ready | (word != 0) | !div_rst) err("reset state");
        rst_n = 1;
        send(8'b10_01_0100);
        // start-up, rail low
        en = 1; cmp = 1;
        repeat (8) @(posedge clk);
        checks = checks + 1; if (p1 != 0) err("pumped during divider init");
        repeat (40) @(posedge clk);
        checks = checks + 1; if (p1 < 30) err("not pumping at start-up");
        // random comparator over several refresh periods
        for (i = 0; i < 1500; i = i + 1) begin
            @(posedge clk); #3.3;
            if (($random(seed) & 7) == 0) cmp = ~cmp;
        end
        checks = checks + 1; if (!ready) err("never became ready");
        checks = checks + 1; if (nrefr < 5) err("fewer than 5 refreshes in 1548 clocks");
        // rail above target: pump must stop with both phases low
        cmp = 0; repeat (6) @(posedge clk); #1;
        checks = checks + 1; if (run) err("still requesting");
        p1 = 0; p2 = 0; repeat (20) @(posedge clk); #1;
        checks = checks + 1; if (p1 != 0 || phi1 || phi2) err("not stopped low");
        // new selection while running, then disable
        cmp = 1; send(8'b01_10_0001);
        en = 0; repeat (4) @(posedge clk); #1;
        checks = checks + 1; if (phi1 | phi2 | run | ready | !div_rst) err("disable state");
        if (errors == 0) $display("PASS pv_ctrl (%0d checks)", checks);
        else             $display("FAIL pv_ctrl (%0d errors / %0d checks)", errors, checks);
        $finish(0);
    end
endmodule
