`timescale 1ns/1ps
// tb_tap_rank: known-answer bench of rtl/tap_train's ranking (run by tests/logic/test_tap_rank.py, which writes
// the table SPANS_FILE and the answers). The checkers' errors come from a table: for each tap (h1, h2), pin and
// candidate code, the span of VREF codes whose words pass, and a count of 'flaky' codes above it whose words fail
// one cycle in four (a point near the eye's edge that one word may pass and four words fail).
// The VREF sweep is VLO .. VHI (0 .. 63 unless the test defines them). With STRETCH = 1 the engine sweeps the
// stretched axis and the spans are in u (0..127): u = VREF + 64 where it drives the trims' sign 0 (the sign that
// moves the window down), u = VREF where it drives sign 1.
`ifndef STRETCH
`define STRETCH 0
`endif
`ifndef VLO
`define VLO 0
`endif
`ifndef VHI
`define VHI 63
`endif
module tb_tt;
    logic clk = 0, rst_n = 0, start = 0;
    always #4 clk = ~clk;
    logic [39:0] errw;
    logic busy, done, load, relock, drive_vref, drive_trim, trim_s;
    logic [5:0] vref;
    logic [47:0] h1, h2;
    tap_train #(.H1_BITS(6), .H2_BITS(6), .H2_DWELL(`H2DW)) u (.clk(clk), .rst_n(rst_n), .start(start), .lat(4'd4), .v_lo(6'(`VLO)),
        .v_hi(6'(`VHI)), .h1_reg(48'd0), .h2_reg(48'd0), .errw(errw), .stretch(1'(`STRETCH)), .busy(busy),
        .done(done), .load(load), .relock(relock), .drive_vref(drive_vref), .vref(vref), .drive_trim(drive_trim),
        .trim_s(trim_s), .h1(h1), .h2(h2));
    int flat [0:2*8*64*3-1];
    int cyc = 0;
    always @(posedge clk) cyc <= cyc + 1;
    initial begin
        int fd;
        fd = $fopen(`SPANS_FILE, "r");
        if (fd == 0) begin $display("NO TABLE"); $finish; end
        $fclose(fd);
        $readmemh(`SPANS_FILE, flat);
    end
    // the loop: codes driven in cycle k give their errors in cycle k + 4 (3 stages here + the register)
    logic [39:0] pipe [3];
    always @(posedge clk) begin
        logic [39:0] e;
        int pt;                          // the point driven: VREF, or u in stretch mode
        pt = (drive_trim && !trim_s) ? 64 + int'(vref) : int'(vref);
        for (int p = 0; p < 8; p++) begin
            int t, c, l, h;
            t = u.tap;
            c = t ? h2[6*p +: 6] : h1[6*p +: 6];
            l = flat[((t * 8 + p) * 64 + c) * 3];
            h = flat[((t * 8 + p) * 64 + c) * 3 + 1];
            // flaky points above h: a word fails one cycle in four
            e[5*p +: 5] = (drive_vref && ((pt >= l && pt <= h) ||
                           (pt > h && pt <= h + flat[((t * 8 + p) * 64 + c) * 3 + 2] && cyc % 4 != 0))) ? 5'd0 : 5'd3;
        end
        pipe[0] <= e; pipe[1] <= pipe[0]; pipe[2] <= pipe[1]; errw <= pipe[2];
    end
    initial begin
        errw = '0;
        repeat (4) @(posedge clk);
        #1 rst_n = 1;
        @(posedge clk); #1 start = 1; @(posedge clk); #1 start = 0;
        repeat (`STRETCH ? 48000 : 24000) begin
            @(posedge clk);
            if (load) begin
                for (int p = 0; p < 8; p++) $display("pin %0d h1 %0d h2 %0d", p, h1[6*p +: 6], h2[6*p +: 6]);
                $finish;
            end
        end
        $display("TIMEOUT");
        $finish;
    end
endmodule
