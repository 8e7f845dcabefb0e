// count_tb.v -- the RTL of pv_ctrl (digital/pv_ctrl.v) driven by the events of a gate-level run,
// for the counting check (digital/bench/count.tcl).
//   vvp <sim> +events=FILE +out=FILE
// FILE of events: one line each, "<time in ps> <input> <value>", time ascending; input 0 = clk,
// 1 = rst_n, 2 = en, 3 = cmp (the 50 % crossings of the ngspice run's waveforms). sclk, strobe
// and sdi stay low, as in the bench. At every falling edge of clk after time 0 the testbench
// writes "<time in ps> <pcnt, MSB first> <cnt, MSB first> <div_rst>": the counters and the
// divider reset that the rising edge before it left, the same instants at which count.tcl
// samples the gate-level waveforms.
`timescale 1ps/1ps
module count_tb;
    reg clk = 1'b0, rst_n = 1'b1, en = 1'b0, cmp = 1'b0;
    wire phi1, phi2, run, div_rst, ready, sdo;
    wire [3:0] sel;
    wire [1:0] reg_trim, osc_trim;
    pv_ctrl dut (.clk(clk), .rst_n(rst_n), .sclk(1'b0), .strobe(1'b0), .en(en), .cmp(cmp),
        .sdi(1'b0), .phi1(phi1), .phi2(phi2), .run(run), .div_rst(div_rst), .ready(ready),
        .sdo(sdo), .sel(sel), .reg_trim(reg_trim), .osc_trim(osc_trim));

    reg [1023:0] evf, outf;
    integer fi, fo, r, id, v, nev;
    reg [63:0] t;
    initial begin
        if (!$value$plusargs("events=%s", evf) || !$value$plusargs("out=%s", outf)) begin
            $display("count_tb: ERROR usage: vvp sim +events=FILE +out=FILE");
            $finish;
        end
        fi = $fopen(evf, "r");
        fo = $fopen(outf, "w");
        if (fi == 0 || fo == 0) begin
            $display("count_tb: ERROR cannot open %0s or %0s", evf, outf);
            $finish;
        end
        nev = 0;
        r = $fscanf(fi, "%d %d %d\n", t, id, v);
        while (r == 3) begin
            if (t < $time) begin
                $display("count_tb: ERROR event %0d at %0d ps before the current time %0t", nev, t, $time);
                $finish;
            end
            #(t - $time);
            case (id)
                0: clk = v[0];
                1: rst_n = v[0];
                2: en = v[0];
                3: cmp = v[0];
                default: begin $display("count_tb: ERROR event %0d: no input %0d", nev, id); $finish; end
            endcase
            nev = nev + 1;
            r = $fscanf(fi, "%d %d %d\n", t, id, v);
        end
        if (!$feof(fi)) begin
            $display("count_tb: ERROR unparsed line after event %0d", nev);
            $finish;
        end
        #1;
        $fclose(fo);
        $display("count_tb: DONE %0d events", nev);
        $finish;
    end
    always @(negedge clk)
        if ($time > 0) $fdisplay(fo, "%0d %b %b %b", $time, dut.u_loop.pcnt, dut.u_loop.cnt, div_rst);
endmodule
