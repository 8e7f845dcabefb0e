// tb_serial_reg.v -- self-checking unit test of serial_reg (RTL or gate level)
// Directed + randomised ($random, fixed seed). Final line: PASS/FAIL serial_reg
`timescale 1ns/1ps
module tb_serial_reg;
    reg sclk = 0, sdi = 0, strobe = 0, rst_n = 0;
    wire sdo;
    wire [3:0] sel;
    wire [1:0] reg_trim, osc_trim;
    integer seed, errors, checks, i, n, b;
    reg [7:0] m_sh, m_out, w;          // reference model
    reg allow;                         // output change permitted now

    serial_reg dut (.sclk(sclk), .sdi(sdi), .strobe(strobe), .rst_n(rst_n),
                    .sdo(sdo), .sel(sel), .reg_trim(reg_trim), .osc_trim(osc_trim));

    wire [7:0] outs = {osc_trim, reg_trim, sel};

    // any output change outside a strobe/reset window is an error
    always @(outs) if (!allow && $time > 0) begin
        errors = errors + 1;
        $display("ERROR t=%0t outputs changed outside strobe: %b", $time, outs);
    end

    task check(input [7:0] exp_out, input [255:0] what);
    begin
        checks = checks + 1;
        if (outs !== exp_out || sdo !== m_sh[7]) begin
            errors = errors + 1;
            $display("ERROR t=%0t %0s: outs=%b exp=%b sdo=%b exp=%b",
                     $time, what, outs, exp_out, sdo, m_sh[7]);
        end
    end
    endtask

    task shift_bit(input bit_in);
    begin
        sdi = bit_in; #3 sclk = 1; #5 sclk = 0; #2;
        m_sh = {m_sh[6:0], bit_in};
        check(m_out, "while shifting");
    end
    endtask

    task do_strobe;
    begin
        allow = 1; #1 strobe = 1; #4 strobe = 0; #3 allow = 0; #1;
        m_out = m_sh;
        check(m_out, "after strobe");
    end
    endtask

    task do_reset;
    begin
        allow = 1; rst_n = 0; #5 rst_n = 1; #3 allow = 0; #1;
        m_sh = 0; m_out = 0;
        check(8'h00, "after reset");
    end
    endtask

    task load(input [7:0] word);
    begin
        for (b = 7; b >= 0; b = b - 1) shift_bit(word[b]);
        do_strobe;
    end
    endtask

    initial begin
        seed = 32'h5eed_0003; errors = 0; checks = 0; allow = 1;
        m_sh = 0; m_out = 0;
        #5; check(8'h00, "in reset");
        do_reset;
        // directed words, field mapping checked explicitly
        load(8'b10_01_0011);
        checks = checks + 1;
        if (osc_trim !== 2'b10 || reg_trim !== 2'b01 || sel !== 4'b0011) begin
            errors = errors + 1; $display("ERROR field mapping %b %b %b", osc_trim, reg_trim, sel);
        end
        load(8'hFF); load(8'h00); load(8'hA5); load(8'h5A);
        for (i = 0; i < 4; i = i + 1) begin       // one-hot select, each cell in turn
            load(8'h01 << i);
            checks = checks + 1;
            if (sel !== (4'b1 << i)) begin errors = errors + 1; $display("ERROR one-hot %0d", i); end
        end
        // read-back: shift 8 more bits, sdo shows the previous word MSB first
        load(8'hC6);
        w = 0;
        for (b = 7; b >= 0; b = b - 1) begin
            w[b] = sdo; shift_bit(1'b0);
        end
        checks = checks + 1;
        if (w !== 8'hC6) begin errors = errors + 1; $display("ERROR read-back %h", w); end
        // reset in the middle of a shift
        shift_bit(1); shift_bit(1); do_reset;
        // randomised: random bit counts, random strobes, occasional resets
        for (i = 0; i < 300; i = i + 1) begin
            n = ($random(seed) & 15);
            for (b = 0; b < n; b = b + 1) shift_bit($random(seed));
            if ($random(seed) & 1) do_strobe;
            if (($random(seed) & 31) == 0) do_reset;
        end
        if (errors == 0) $display("PASS serial_reg (%0d checks)", checks);
        else             $display("FAIL serial_reg (%0d errors / %0d checks)", errors, checks);
        $finish(0);
    end
endmodule
