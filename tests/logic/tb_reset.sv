// tb_reset: the reset test of rx_byte in Icarus. rst_n is held low for 6 clk125 cycles with every input at a
// known value (rx_word, reg_addr, reg_wdata 0, reg_we 0, the eight wclks 0), then released; as deser28 does, each
// pin's wclk starts toggling (250 MHz, each pin at its own skew) only after deser_rstb rises, and q (rx_word, a
// known pattern) changes 0.12 ns after each of its rising edges. Every output bit of rx_byte is checked for X or Z
// in the last cycle of reset, 1 cycle after the release and 20 cycles after it, and 60 cycles after it with
// reg_addr at RDPATH (0x59), so that reg_rdata shows the read path's flags. Prints "reset_unknowns = N", N the
// largest count of unknown output bits at those four points, and "reset_rdpath = 0xV" (RDPATH read then; bit 0 =
// the read FIFOs run).
// Before that, the counter is run on a vector with four known unknown bits and must count 4 (else $fatal).
// Test bench only: its clocks use delays; the RTL has none.
`timescale 1ns / 1ps
module tb_reset;
    parameter int H1_BITS = 6;
    parameter int H2_BITS = 6;
    localparam int NOUT = 32 + 160 + 8 * H1_BITS + 8 * H2_BITS + 48 + 8 + 6 + 5 + 16 + 3 + 1;

    logic clk125 = 1'b1, rst_n = 1'b0;
    logic [7:0]  wclk = '0;
    logic [63:0] rx_word = '0;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [31:0] trim_sign;
    logic [159:0] trim_mag;
    logic [8*H1_BITS-1:0] h1;
    logic [8*H2_BITS-1:0] h2;
    logic [47:0] vref;
    logic [7:0]  h1_sign;
    logic [5:0]  strobe;
    logic cal_en, odt_en, wr_oe, fsel, fval, cal_done, cal_timeout, train_done, deser_rstb;
    logic [15:0] reg_rdata;

    always #4 clk125 = ~clk125;

    // the deserialisers' word clocks: from the release on, pin p's edges at 2 ns steps, skewed by 0.3 p ns
    for (genvar p = 0; p < 8; p++) begin : g_w
        initial begin
            wait (deser_rstb === 1'b1);
            #(1.0 + 0.3 * p);
            forever begin
                wclk[p] = 1'b1;
                rx_word[8*p +: 8] <= #0.12 rx_word[8*p +: 8] + 8'd1;
                #2 wclk[p] = 1'b0;
                #2;
            end
        end
    end

    rx_byte #(.H1_BITS(H1_BITS), .H2_BITS(H2_BITS)) dut (
        .wclk(wclk), .clk125(clk125), .rst_n(rst_n), .rx_word(rx_word), .deser_rstb(deser_rstb),
        .trim_sign(trim_sign), .trim_mag(trim_mag), .h1(h1), .h2(h2), .vref(vref), .h1_sign(h1_sign), .strobe(strobe),
        .cal_en(cal_en), .odt_en(odt_en), .wr_oe(wr_oe), .fsel(fsel), .fval(fval),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .cal_done(cal_done), .cal_timeout(cal_timeout), .train_done(train_done)
    );

    wire [NOUT-1:0] outs = {trim_sign, trim_mag, h1, h2, vref, h1_sign, strobe, cal_en, odt_en, wr_oe, fsel, fval,
                            reg_rdata, cal_done, cal_timeout, train_done, deser_rstb};

    function automatic int unknowns(input logic [NOUT-1:0] v);
        int n = 0;
        for (int i = 0; i < NOUT; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    int worst = 0, n;
    logic [NOUT-1:0] probe;
    initial begin
        probe = '0;
        probe[0] = 1'bx; probe[5] = 1'bz; probe[NOUT-1] = 1'bx; probe[NOUT/2] = 1'bz;
        if (unknowns(probe) != 4) $fatal(1, "tb_reset: the unknown-bit counter counts %0d of 4", unknowns(probe));
        repeat (6) @(posedge clk125);
        #6;                                   // inside the last reset cycle
        n = unknowns(outs); if (n > worst) worst = n;
        @(negedge clk125); rst_n = 1'b1;
        @(posedge clk125); #1;
        n = unknowns(outs); if (n > worst) worst = n;
        repeat (20) @(posedge clk125); #1;
        n = unknowns(outs); if (n > worst) worst = n;
        reg_addr = 8'h59;
        repeat (40) @(posedge clk125); #1;
        n = unknowns(outs); if (n > worst) worst = n;
        $display("reset_unknowns = %0d", worst);
        $display("reset_rdpath = 0x%04h", reg_rdata);
        $finish;
    end
endmodule
