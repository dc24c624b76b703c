// rx_byte: the byte lane's logic, eight DQ pins and one DQS: read FIFOs and gearboxes, PRBS7 checkers, offset
// calibration, tap training, margin scan, the read-alignment check and the registers.
//
// Clocks (docs/blocks.md, "Clocking and reset"): each pin's deserialiser (deser28) gives 8-bit words q on its own
// word clock wclk[p] (the delayed, forwarded DQS divided by 4, 250 MHz; rx_word[8p +: 8] changes on wclk[p]'s rising
// edge); everything else runs on clk125, the controller's clock. The eight wclks and clk125 are asynchronous to each
// other; the only crossings are each pin's read FIFO (gearbox: Gray-coded pointers, two flip-flops each way) and
// the reset release of the FIFOs' write sides.
// Data path: a gearbox per pin takes the pin's words on the falling edge of its wclk, pairs them into 16-bit
// entries of a 16-entry read FIFO and gives 16-bit words at 125 MHz on clk125 (its header says how), twice: as the
// deserialiser's word boundary gives them (word_raw, to offset calibration, which tells the slicers apart by bit
// parity) and slipped by the pin's bit slip (word16, SLIP_LO/HI: to the checkers, the read-alignment check, and
// through the checkers' error counts to tap training and the margin scan); a prbs7_chk per pin counts errors.
// The read side starts when every pin's FIFO holds FIFO_START entries as the read side sees them, then takes one
// entry a cycle from all eight at once, so that the eight pins' words of one clk125 cycle are the deserialisers'
// words of one DQS time (the eight deserialisers start together: deser_rstb below).
// FIFO depth: 16 entries a pin, the read side's start at FIFO_START = 5 entries seen; the sizing (the strobe range,
// the skew between the eight wclks, the pointer synchronisers and the bench's ppm offset) is in rtl/gearbox.sv's
// header. A FIFO that over- or underflowed is flagged (RDPATH, 0x59) until a restart (MODE.rd_hold written 1 then
// 0, or reset).
// Reset: rst_n (asynchronous, active low) goes through a two-flip-flop synchroniser on clk125 (asserted at once,
// released at the second clk125 edge after rst_n rises); every clk125 register takes its reset at the next clk125
// edge (the clock runs in reset). deser_rstb, the eight deser28's rstb (one flip-flop of clk125 for the byte, so
// that all eight dividers start at the same clke edge when it rises with the DQS quiet), is low in reset and
// while MODE.rd_hold = 1, and rises RSTB_WAIT cycles after the synchronised reset's release (the strobe output
// at its reset code by then). Each FIFO's write side has its own synchroniser on its wclk (falling edge), cleared
// asynchronously while deser_rstb is low; since wclk toggles only after deser28's rstb rises, its first two
// falling edges release it, and the write side takes its first word at the third (the deserialiser's third word;
// its first two hold bits from before the release). The FIFOs' read side is held in reset while deser_rstb is
// low, and starts again as above after it rises: MODE.rd_hold 1 then 0 restarts the whole read path (regs takes
// a MODE write only while no engine runs, so a hold neither starts nor ends under one).
// Strobe code: a jump of the delay line's code while the DQS runs moves the edges in flight by up to 922 ps, more
// than a clke half period (500 ps): a clke or wclk pulse may be lost or shortened below what deser28's divider
// and the FIFO's write side can take. So the strobe output steps by one code a clk125 cycle towards the code asked
// for (STROBE or the scan's), each step moving every edge by at most one delay step (about 15 ps typical, 25 ps
// at the slow corner, under 5 % of a half period: no pulse is lost, made, or shortened by more than that step);
// while deser_rstb is low (the deserialisers and FIFOs held) the code asked for is taken at once. RDPATH[1] reads 1
// while the output has not reached the code asked for; the margin scan waits for it before its first row.
// Codes out: the registers' values, except while an engine runs: offset_cal drives the trims, h1 (clamped:
// min(H1, CAL_H1) per pin, offset_cal's header) and cal_en, fsel, fval; tap_train drives h1, h2 and every pin's
// VREF; margin_scan drives every pin's VREF and the strobe; in stretch mode both also drive the trims.
// Stretch mode (MODE.stretch = 1; the magnitude M in STRETCH, 0x5A, 31 at reset): where the eye at the slicer
// input is taller than the VREF range (64 codes, about 175 mV; at 2 Gb/s about 250 mV at its best phase, model),
// tap training and the margin scan sweep a stretched code u of 7 bits instead of VREF: at each point every pin's
// 32 trim outputs take {trim_s, M}, the engine's sign (u[6] = 0: the sign that moves a pin's window up in VREF
// codes, 1; u[6] = 1: the other), with VREF = u[5:0], registered in the same cycle as that point's VREF code.
// The common offset moves a pin's window by about 27 to 39 VREF codes at M = 31 (model), so an eye taller than
// the range passes over one run of u with both its edges inside (margin_scan's header). What it costs: tap
// training sweeps 128 points a code instead of 64 (about 20,400 cycles in the logic bench's stretch case, against
// about 7,150 estimated unstretched; tap_train's header); the margin scan takes 64 points of u a row (the even
// ones), the same time as unstretched (4,327 cycles from busy to idle in both modes in that case), each
// point two codes of u apart; the trims of the registers and of offset_cal stay untouched, and train_go still
// clears the TRIM registers (only the outputs take the common offset while an engine drives them).
// Every output is a flip-flop (codes reach the analog side glitch-free, and are known from the first edge of
// reset: the reset test holds that). Outputs are packed vectors, pin 0 lowest:
//   trim_sign[4p+k], trim_mag[5(4p+k) +: 5]  slicer k of pin p (0 even +h1, 1 even -h1, 2 odd +h1, 3 odd -h1)
//   h1[H1_BITS p +: H1_BITS], h2[H2_BITS p +: H2_BITS], vref[6p +: 6], h1_sign[p]; strobe (the byte's)
// h1_sign[p] goes to pin p's h1s (1: the +h1 slicers' threshold up, the sign in use; 0: all four swapped); it is
// 1 except in offset calibration's pass-B phases (offset_cal's header), the same for every pin, and reads back as
// STATUS[7].
// Order of training (offset_cal's header): CTRL.train_go clears the trims and runs tap training; at its end
// the two-sign offset calibration starts (MODE.cal_after_train = 1, the reset value) with h2 at the trained
// code and h1 at min(trained, CAL_H1), the trained h1 on the outputs again after it. Read alignment
// (read_align, CTRL.align_go): with the DRAM sending its read-training pattern, the check at the present codes
// tells per pin whether the words hold the burst at shift 0 (clke samples the burst's even bits), slipped by
// k UI, or no match; CTRL.slip_apply then adds each matched pin's shift to its bit slip
// (regs), so that its words read aligned at any strobe code with a window. benches/train_pin.py runs a whole
// sequence (scan, taps, calibration, scan, the alignment check over the strobe codes, the final strobe at the
// eye's centre with its slip applied, PRBS check).
// Widths: H1_BITS and H2_BITS are parameters (6 and 6 by default: the DQ bit's 6-bit tap DACs); trims sign + 5
// bits; VREF 6 bits per pin; strobe 6 bits per byte; register bus 8-bit address, 16-bit data.
module rx_byte #(
    parameter int H1_BITS   = 6,
    parameter int H2_BITS   = 6,
    parameter int LAT_RESET = 12   // the loop of the logic bench (see regs LOOP_LAT), the read FIFO's time included
) (
    input  logic [7:0]           wclk,       // the eight deser28 word clocks, pin p at [p]
    input  logic                 clk125,     // the controller's clock
    input  logic                 rst_n,      // asynchronous, active low (synchronised here)
    input  logic [63:0]          rx_word,    // pin p's deser28 q at [8p +: 8], in wclk[p]'s domain
    output logic                 deser_rstb, // the eight deser28's rstb (active low), a flip-flop of clk125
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
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_we,
    output logic [15:0]          reg_rdata,
    output logic                 cal_done,
    output logic                 cal_timeout,
    output logic                 train_done
);
    localparam int FIFO_AW    = 4;     // 16 entries a pin (the header gives the sizing)
    localparam int FIFO_START = 5;     // entries every pin's FIFO holds, as the read side sees them, at the start
    localparam int RSTB_WAIT  = 3;     // cycles from the synchronised reset's release to deser_rstb's

    // ---- reset: the synchroniser of clk125 (asserted asynchronously, released synchronously)
    logic [1:0] rst_sync;
    logic       rst_c;                 // the clk125 domain's reset, active low
    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_c = rst_sync[1];

    // the deserialisers' release: deser_rstb (the port) and its copy rstb_w, which clears the FIFOs' write-side
    // synchronisers (the same value; a separate flip-flop, so that no net is both a reset and data)
    logic       rd_hold, rstb_w, rd_rst_n, rd_run, strobe_busy;
    logic [1:0] rstb_cnt;
    always_ff @(posedge clk125) begin
        if (!rst_c) begin
            rstb_cnt   <= 2'd0;
            deser_rstb <= 1'b0;
            rstb_w     <= 1'b0;
        end else begin
            if (rstb_cnt != 2'(RSTB_WAIT)) rstb_cnt <= rstb_cnt + 2'd1;
            deser_rstb <= rstb_cnt == 2'(RSTB_WAIT) && !rd_hold;
            rstb_w     <= rstb_cnt == 2'(RSTB_WAIT) && !rd_hold;
        end
    end
    assign rd_rst_n = rst_c & deser_rstb;     // the FIFOs' read side: held while the deserialisers are

    // ---- data path
    logic [127:0] word16, word_raw;
    logic [31:0]  slip;
    logic [7:0]   locked, fifo_ready, fifo_udf, fifo_ovf;
    logic [39:0]  errw;
    logic [127:0] errcnt;
    logic         relock_any, err_clear;

    for (genvar p = 0; p < 8; p++) begin : g_pin
        logic [FIFO_AW:0] fill;
        gearbox #(.AW(FIFO_AW)) u_gb (
            .wclk      (wclk[p]),
            .wrst_src_n(rstb_w),
            .din       (rx_word[8*p +: 8]),
            .clk125    (clk125),
            .rst_n     (rd_rst_n),
            .ren       (rd_run),
            .slip      (slip[4*p +: 4]),
            .rfill     (fill),
            .dout      (word_raw[16*p +: 16]),
            .dslip     (word16[16*p +: 16]),
            .underflow (fifo_udf[p]),
            .overflow  (fifo_ovf[p])
        );
        assign fifo_ready[p] = fill >= (FIFO_AW + 1)'(FIFO_START);
        prbs7_chk u_chk (
            .clk      (clk125),
            .rst_n    (rst_c),
            .din      (word16[16*p +: 16]),
            .relock   (relock_any),
            .clr      (err_clear),
            .locked   (locked[p]),
            .err_word (errw[5*p +: 5]),
            .err_total(errcnt[16*p +: 16])
        );
    end

    // ---- registers
    logic        train_go, cal_go, scan_go, relock_reg, align_go;
    logic        align_busy, align_dn;
    logic [7:0]  align_ok, align_match;
    logic [31:0] align_shift;
    logic        mode_cal_after_train, odt_en_r, wr_oe_r;
    logic [15:0] cal_timeout_lim;
    logic [3:0]  loop_lat;
    logic [2:0]  cal_words;
    logic [5:0]  strobe_r, scan_sel, train_vlo, train_vhi;
    logic [7:0]  scan_mask;
    logic [47:0] vref_r;
    logic [8*H1_BITS-1:0] h1_r, train_h1, cal_h1_out;
    logic [H1_BITS-1:0]   cal_h1_r;
    logic [8*H2_BITS-1:0] h2_r, train_h2;
    logic [31:0]  trim_sign_r, cal_fail, cal_wen, cal_ovr, cal_swp;
    logic [159:0] trim_mag_r;
    logic [5:0]   cal_tcode;
    logic [23:0]  cal_wcode;
    logic        cal_busy, cal_dn, cal_tmo, cal_load, cal_en_c, fsel_c, fval_c, h1s_c;
    logic        train_busy, train_dn, train_load, train_relock, train_drive, train_dtrim, train_ts;
    logic [5:0]  train_vref;
    logic        scan_busy, scan_dn, scan_relock, scan_drive, scan_dtrim, scan_ts;
    logic        stretch;
    logic [4:0]  stretch_mag;
    logic [5:0]  scan_vref, scan_strobe, scan_best;
    logic [6:0]  scan_lo, scan_hi;
    logic [6:0]  scan_n, scan_best_n;
    logic [15:0] scan_errs, status;

    assign status = {locked, h1_sign[0], scan_busy, train_busy, cal_busy, scan_dn, train_dn, cal_tmo, cal_dn};

    // the read side's start: all eight FIFOs at once
    always_ff @(posedge clk125) begin
        if (!rd_rst_n)          rd_run <= 1'b0;
        else if (&fifo_ready)   rd_run <= 1'b1;
    end
    logic [15:0] rdpath;
    assign rdpath = {fifo_udf | fifo_ovf, 3'd0, |fifo_udf, |fifo_ovf, deser_rstb, strobe_busy, rd_run};

    regs #(.H1_BITS(H1_BITS), .H2_BITS(H2_BITS), .LAT_RESET(LAT_RESET)) u_regs (
        .clk(clk125), .rst_n(rst_c),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .train_go(train_go), .cal_go(cal_go), .scan_go(scan_go), .relock(relock_reg), .err_clear(err_clear),
        .align_go(align_go), .slip(slip),
        .busy_any(cal_busy | train_busy | scan_busy | align_busy),
        .mode_cal_after_train(mode_cal_after_train), .odt_en(odt_en_r), .wr_oe(wr_oe_r), .rd_hold(rd_hold),
        .stretch(stretch), .stretch_mag(stretch_mag),
        .cal_timeout_lim(cal_timeout_lim), .loop_lat(loop_lat), .cal_words(cal_words),
        .strobe_r(strobe_r), .scan_mask(scan_mask), .scan_sel(scan_sel),
        .train_vlo(train_vlo), .train_vhi(train_vhi),
        .vref_r(vref_r), .h1_r(h1_r), .cal_h1_r(cal_h1_r), .h2_r(h2_r),
        .trim_sign_r(trim_sign_r), .trim_mag_r(trim_mag_r),
        .cal_load(cal_load), .cal_wen(cal_wen), .cal_wcode(cal_wcode),
        .train_load(train_load), .train_h1(train_h1), .train_h2(train_h2),
        .status(status), .rdpath(rdpath), .cal_fail(cal_fail),
        .scan_lo(scan_lo), .scan_hi(scan_hi), .scan_n(scan_n),
        .scan_best(scan_best), .scan_best_n(scan_best_n), .scan_errs(scan_errs),
        .errcnt(errcnt),
        .align_done(align_dn), .align_busy(align_busy), .align_ok(align_ok), .align_match(align_match),
        .align_shift(align_shift)
    );

    // ---- engines
    offset_cal #(.H1_BITS(H1_BITS)) u_cal (
        .clk(clk125), .rst_n(rst_c),
        .start(cal_go | (mode_cal_after_train & train_load)),
        .timeout_lim(cal_timeout_lim), .lat(loop_lat), .nwords(cal_words),
        .din(word_raw), .h1_reg(h1_r), .cal_h1(cal_h1_r),
        .busy(cal_busy), .done(cal_dn), .timeout(cal_tmo), .fail(cal_fail), .load(cal_load),
        .cal_en(cal_en_c), .fsel(fsel_c), .fval(fval_c), .h1_sign(h1s_c), .h1(cal_h1_out),
        .ovr(cal_ovr), .swp(cal_swp), .t_code(cal_tcode), .tw_en(cal_wen), .tw_code(cal_wcode)
    );

    tap_train #(.H1_BITS(H1_BITS), .H2_BITS(H2_BITS)) u_train (
        .clk(clk125), .rst_n(rst_c),
        .start(train_go), .lat(loop_lat), .v_lo(train_vlo), .v_hi(train_vhi),
        .h1_reg(h1_r), .h2_reg(h2_r), .errw(errw), .stretch(stretch),
        .busy(train_busy), .done(train_dn), .load(train_load), .relock(train_relock),
        .drive_vref(train_drive), .vref(train_vref), .drive_trim(train_dtrim), .trim_s(train_ts),
        .h1(train_h1), .h2(train_h2)
    );

    margin_scan u_scan (
        .clk(clk125), .rst_n(rst_c),
        .start(scan_go), .lat(loop_lat), .mask(scan_mask), .errw(errw), .sel(scan_sel),
        .strobe_at(strobe == scan_strobe), .stretch(stretch),
        .busy(scan_busy), .done(scan_dn), .relock(scan_relock), .drive(scan_drive),
        .vref(scan_vref), .strobe(scan_strobe), .drive_trim(scan_dtrim), .trim_s(scan_ts),
        .row_lo(scan_lo), .row_hi(scan_hi), .row_n(scan_n),
        .best_row(scan_best), .best_n(scan_best_n), .total(scan_errs)
    );

    read_align u_align (
        .clk(clk125), .rst_n(rst_c),
        .start(align_go), .lat(loop_lat), .din(word16),
        .busy(align_busy), .done(align_dn), .aligned(align_ok), .match(align_match), .shift(align_shift)
    );

    assign relock_any = relock_reg | train_relock | scan_relock;

    // ---- the strobe code asked for, and the output's step towards it (one code a cycle while the deserialisers
    // run; at once while they are held)
    logic [5:0] strobe_req;
    assign strobe_req  = scan_drive ? scan_strobe : strobe_r;
    assign strobe_busy = strobe != strobe_req;

    // ---- outputs, registered
    always_ff @(posedge clk125) begin
        if (!rst_c) begin
            trim_sign   <= 32'd0;
            trim_mag    <= 160'd0;
            h1          <= '0;
            h2          <= '0;
            vref        <= {8{6'd31}};
            h1_sign     <= 8'hFF;
            strobe      <= 6'd0;
            cal_en      <= 1'b0;
            odt_en      <= 1'b1;
            wr_oe       <= 1'b0;
            fsel        <= 1'b0;
            fval        <= 1'b0;
            cal_done    <= 1'b0;
            cal_timeout <= 1'b0;
            train_done  <= 1'b0;
        end else begin
            // the stretched axis: every pin's four trims at the engine's common offset {trim_s, STRETCH}
            if (scan_dtrim || train_dtrim) begin
                trim_sign <= {32{scan_dtrim ? scan_ts : train_ts}};
                trim_mag  <= {32{stretch_mag}};
            end else begin
                // the TRIM registers, but for the slicers that offset calibration sweeps (its code) or has not
                // reached (0)
                for (int j = 0; j < 32; j++) begin
                    trim_sign[j]       <= cal_ovr[j] ? (cal_swp[j] & cal_tcode[5]) : trim_sign_r[j];
                    trim_mag[5*j +: 5] <= cal_ovr[j] ? (cal_swp[j] ? cal_tcode[4:0] : 5'd0) : trim_mag_r[5*j +: 5];
                end
            end
            h1          <= train_busy ? train_h1 : cal_h1_out;   // offset_cal's h1: h1_r outside it
            h2          <= train_busy ? train_h2 : h2_r;
            vref        <= scan_drive ? {8{scan_vref}} : (train_drive ? {8{train_vref}} : vref_r);
            if (!deser_rstb || strobe == strobe_req) strobe <= strobe_req;
            else if (strobe < strobe_req)             strobe <= strobe + 6'd1;
            else                                      strobe <= strobe - 6'd1;
            h1_sign     <= {8{h1s_c}};
            cal_en      <= cal_en_c;
            odt_en      <= odt_en_r;
            wr_oe       <= wr_oe_r;
            fsel        <= fsel_c;
            fval        <= fval_c;
            cal_done    <= cal_dn;
            cal_timeout <= cal_tmo;
            train_done  <= train_dn;
        end
    end
endmodule
