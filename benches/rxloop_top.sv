// rxloop_top: the simulation top of the loop that benches/rxloop.py runs (the logic bench, tests/logic/logic_bench.py,
// and the lane's training entry, benches/train_pin.py): rx_byte (instance u_rx) and a stand-in of the byte's eight
// deser28 with their word clocks. Test bench only (delays, real numbers); not part of rtl/.
//
// The stand-in of pin p, as deser28 (docs/blocks.md, timing): while deser_rstb is low its wclk and q are 0; from
// the first rising edge of clk125 after deser_rstb rises (time t0) its wclk toggles every half period, the edge
// e at t0 + 1 ns + skew_p + d(strobe) + e x period / 2 + wander(t), with d(s) = 614 + 922 s / 63 ps the strobe
// delay at the code rx_byte drives now (the DQS delay line's range, blocks.md: 614 to 1536 ps; the stand-in moves
// every wclk with it), skew_p pin p's skew (skew_ps), period the word clock's period (period_fs: 4,000,000 fs is
// 250 MHz, clk125 x 2 exactly; another value is a frequency offset) and wander(t) = wander_ps sin(2 pi t /
// wander_ns), a drift of the phase of all eight. q (rx_word[8p +: 8]) takes its next word 0.12 ns after each rising
// edge of wclk (deser28's clock to q).
// The words: with count_mode[p] = 0, the loop's words: at each rising edge of clk125 from t0 on, the 16 bits of
// pin p in push ([16p +: 16], bit 0 the earliest; the loop writes them 1 ns after the falling edge before) go
// into a queue of 8-bit words, low byte first, and each rising edge of wclk takes the next; an edge that finds the
// queue empty sends 0 and sets underrun[p] (sticky: a fault of the bench, which the benches check). With
// count_mode[p] = 1, pin p sends a counting pattern instead: word n = (37 p + n) mod 256 from the first edge on
// (words 0 and 1 are the ones the read FIFO's write side lets pass while its reset synchroniser is released).
// Bench-side taps of rx_byte's internal signals are reached through u_rx.
`timescale 1ns / 1ps
module rxloop_top #(
    parameter int H1_BITS   = 6,
    parameter int H2_BITS   = 6
) (
    input  logic                 clk125,
    input  logic                 rst_n,
    input  logic [127:0]         push,
    input  logic [7:0]           count_mode,
    input  logic [127:0]         skew_ps,     // pin p at [16p +: 16]
    input  logic [31:0]          period_fs,
    input  logic [31:0]          wander_ps,
    input  logic [31:0]          wander_ns,
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_we,
    output logic [7:0]           wclk,
    output logic [63:0]          rx_word,
    output logic [7:0]           underrun,
    output logic                 deser_rstb,
    output logic [31:0]          trim_sign,
    output logic [159:0]         trim_mag,
    output logic [8*H1_BITS-1:0] h1,
    output logic [8*H2_BITS-1:0] h2,
    output logic [47:0]          vref,
    output logic [7:0]           h1_sign,
    output logic [5:0]           strobe,
    output logic                 cal_en,
    output logic                 odt_en,
    output logic                 wr_oe,
    output logic                 fsel,
    output logic                 fval,
    output logic [15:0]          reg_rdata,
    output logic                 cal_done,
    output logic                 cal_timeout,
    output logic                 train_done
);
    rx_byte #(.H1_BITS(H1_BITS), .H2_BITS(H2_BITS)) u_rx (
        .wclk(wclk), .clk125(clk125), .rst_n(rst_n), .rx_word(rx_word), .deser_rstb(deser_rstb),
        .trim_sign(trim_sign), .trim_mag(trim_mag), .h1(h1), .h2(h2), .vref(vref), .h1_sign(h1_sign),
        .strobe(strobe), .cal_en(cal_en), .odt_en(odt_en), .wr_oe(wr_oe), .fsel(fsel), .fval(fval),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .cal_done(cal_done), .cal_timeout(cal_timeout), .train_done(train_done)
    );

    localparam real PI = 3.14159265358979;

    for (genvar p = 0; p < 8; p++) begin : g_deser
        logic       wc = 1'b0;
        logic [7:0] q = 8'd0;
        logic [7:0] qm [64];
        logic [7:0] cnt;
        logic       started = 1'b0, ur = 1'b0;
        int         qh = 0, qt = 0;
        real        t0, tn;
        longint     e;
        assign wclk[p]          = wc;
        assign rx_word[8*p +: 8] = q;
        assign underrun[p]      = ur;

        // the queue's input, and the start time
        always @(posedge clk125) begin
            if (deser_rstb !== 1'b1) begin
                started = 1'b0;
                qh = 0;
                qt = 0;
            end else begin
                if (!started) begin
                    t0 = $realtime;
                    started = 1'b1;
                end
                qm[qt % 64] = push[16*p +: 8];
                qm[(qt + 1) % 64] = push[16*p + 8 +: 8];
                qt = qt + 2;
            end
        end

        // the word clock and q
        always begin
            wc = 1'b0;
            q = 8'd0;
            wait (started === 1'b1);
            e = 0;
            cnt = 8'(37 * p);
            while (deser_rstb === 1'b1) begin
                tn = t0 + 1.0 + real'(skew_ps[16*p +: 16]) / 1000.0 + (614.0 + 922.0 * real'(strobe) / 63.0) / 1000.0
                     + real'(e) * real'(period_fs) / 2.0e6
                     + real'(wander_ps) / 1000.0 * $sin(2.0 * PI * $realtime / real'(wander_ns));
                if (tn > $realtime) #(tn - $realtime);
                if (deser_rstb === 1'b1) begin
                    wc = !wc;
                    if (wc) begin
                        if (count_mode[p]) begin
                            q <= #0.12 cnt;
                            cnt = cnt + 8'd1;
                        end else if (qh < qt) begin
                            q <= #0.12 qm[qh % 64];
                            qh = qh + 1;
                        end else begin
                            q <= #0.12 8'd0;
                            ur = 1'b1;
                        end
                    end
                end
                e = e + 1;
            end
            wait (started === 1'b0);
        end
    end
endmodule
