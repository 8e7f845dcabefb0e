// tb_clk_gate.v -- self-checking unit test of clk_gate (RTL or gate level)
// Checks: every phi1/phi2 pulse is a full clk half period starting and ending
// on a clk edge (no runts), phases never overlap, pulses come in phi1->phi2
// pairs, both phases LOW when stopped/reset, and the cycle behaviour matches a
// reference (req sampled on clk fall for phi1, forwarded on clk rise to phi2).
// en/run change at random times (fixed seed) off the clock edges.
`timescale 1ns/1ps
module tb_clk_gate;
    localparam real HALF = 10.0;
    reg clk = 0, en = 0, run = 0, rst_n = 0;
    wire phi1, phi2;
    integer seed, errors, checks, i, p1, p2, pairs;
    real t1, t2, tclk;
    reg exp1, exp2, trunc;

    clk_gate dut (.clk(clk), .en(en), .run(run), .rst_n(rst_n), .phi1(phi1), .phi2(phi2));

    always #(HALF) clk = ~clk;
    always @(clk) tclk = $realtime;

    task err(input [511:0] what);
    begin errors = errors + 1; $display("ERROR t=%0t %0s", $time, what); end
    endtask

    // pulse shape checks
    always @(posedge phi1) begin
        t1 = $realtime; checks = checks + 1;
        if (tclk != $realtime || clk !== 1'b1) err("phi1 rise not on clk rise");
        if (p1 != p2) err("phi1 pulse before previous phi2");
        p1 = p1 + 1;
    end
    always @(negedge phi1) if (!trunc) begin
        checks = checks + 1;
        if ($realtime - t1 < HALF - 0.01 || $realtime - t1 > HALF + 0.01) err("phi1 runt/width");
    end
    always @(posedge phi2) begin
        t2 = $realtime; checks = checks + 1;
        if (tclk != $realtime || clk !== 1'b0) err("phi2 rise not on clk fall");
        if (p1 != p2 + 1) err("phi2 pulse without preceding phi1");
        p2 = p2 + 1; pairs = pairs + 1;
    end
    always @(negedge phi2) if (!trunc) begin
        checks = checks + 1;
        if ($realtime - t2 < HALF - 0.01 || $realtime - t2 > HALF + 0.01) err("phi2 runt/width");
    end
    always @(posedge (phi1 & phi2)) begin
        #0.05 if (phi1 & phi2) err("phi1/phi2 overlap");
    end

    // reference model: sample points in the middle of each half period
    always @(negedge clk or negedge rst_n)
        if (!rst_n) exp1 <= 0; else exp1 <= en & run;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) exp2 <= 0; else exp2 <= exp1;
    always @(posedge clk) begin
        #(HALF/2); checks = checks + 1;
        if (phi1 !== (exp1 & rst_n) || phi2 !== 1'b0) err("mid-high: phase mismatch");
    end
    always @(negedge clk) begin
        #(HALF/2); checks = checks + 1;
        if (phi2 !== (exp2 & rst_n) || phi1 !== 1'b0) err("mid-low: phase mismatch");
    end

    // random change at a time that is never on a clock edge: all stimulus
    // times are k + 0.3 ns, clock edges at multiples of 10 ns
    task wait_rand;
    begin #((($random(seed) & 32'h7fff) % 60) + 1); end
    endtask

    initial begin
        seed = 32'h5eed_0002; errors = 0; checks = 0; p1 = 0; p2 = 0; pairs = 0; trunc = 0;
        trunc = 1; #45.3; trunc = 0; checks = checks + 1;
        if (phi1 !== 0 || phi2 !== 0) err("not low in reset");
        rst_n = 1;
        // directed: en only, run only, both, stop
        en = 1; #100; run = 1; #200; en = 0; #100;
        checks = checks + 1; if (phi1 | phi2) err("not stopped low (en=0)");
        en = 1; #100; run = 0; #100;
        checks = checks + 1; if (phi1 | phi2) err("not stopped low (run=0)");
        // randomised request changes
        for (i = 0; i < 600; i = i + 1) begin
            wait_rand;
            case ($random(seed) & 3)
                0: en = ~en;
                default: run = ~run;
            endcase
        end
        // asynchronous reset while running: phases forced low (pulse may be cut)
        en = 1; run = 1; #100; trunc = 1; rst_n = 0; p1 = 0; p2 = 0; #1.5; // gate-level flops: 1 ns unit delay
        checks = checks + 1; if (phi1 | phi2) err("not low immediately in reset");
        #48.5; rst_n = 1; #20; trunc = 0;
        en = 0; #60; checks = checks + 1; if (phi1 | phi2 | (p1 != p2)) err("final stop");
        if (errors == 0) $display("PASS clk_gate (%0d checks, %0d pulse pairs)", checks, pairs);
        else             $display("FAIL clk_gate (%0d errors / %0d checks)", errors, checks);
        $finish(0);
    end
endmodule
