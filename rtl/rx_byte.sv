// rx_byte: the byte lane's logic, eight DQ pins and one DQS: gearboxes, PRBS7 checkers, offset calibration,
// tap training, margin scan, the read-alignment check and the registers.
//
// Data path: each pin's deserialiser gives 8-bit words at 250 MHz (rx_word, pin p at [8p +: 8], bit 0 the
// earliest); a gearbox per pin makes 16-bit words at 125 MHz (its header says how it crosses the related
// clocks), twice: as the deserialiser's word boundary gives them (word_raw, to offset calibration, which tells
// the slicers apart by bit parity) and slipped by the pin's bit slip (word16, SLIP_LO/HI: to the checkers, the
// read-alignment check, and through the checkers' error counts to tap training and the margin scan); a
// prbs7_chk per pin counts errors. Everything but the gearboxes' input side runs on clk125.
// Codes out: the registers' values, except while an engine runs: offset_cal drives the trims and cal_en,
// fsel, fval; tap_train drives h1, h2 and every pin's VREF; margin_scan drives every pin's VREF and the strobe.
// Every output is a flip-flop (codes reach the analog side glitch-free, and are known from the first edge of
// reset: the reset test holds that). Outputs are packed vectors, pin 0 lowest:
//   trim_sign[4p+k], trim_mag[5(4p+k) +: 5]  slicer k of pin p (0 even +h1, 1 even -h1, 2 odd +h1, 3 odd -h1)
//   h1[H1_BITS p +: H1_BITS], h2[H2_BITS p +: H2_BITS], vref[6p +: 6], h1_sign[p]; strobe (the byte's)
// h1_sign[p] goes to pin p's h1s (1: the +h1 slicers' threshold up, the sign in use; 0: all four swapped); it is
// 1 except in offset calibration's pass-B phases (offset_cal's header), the same for every pin, and reads back as
// STATUS[7].
// Order of training (offset_cal's header): CTRL.train_go clears the trims and runs tap training; at its end
// the two-sign offset calibration starts (MODE.cal_after_train = 1, the reset value) with h1 and h2 at the
// trained codes. Read alignment (read_align, CTRL.align_go): with the DRAM sending its read-training pattern, the
// check at the present codes tells per pin whether the words hold the burst at shift 0 (clke samples the burst's
// even bits), slipped by k UI, or no match; CTRL.slip_apply then adds each matched pin's shift to its bit slip
// (regs), so that its words read aligned at any strobe code with a window. benches/train_pin.py runs a whole
// sequence (scan, taps, calibration, scan, the alignment check over the strobe codes, the final strobe at the
// eye's centre with its slip applied, PRBS check).
// Reset: rst_n synchronous, active low, sampled by both clocks.
// Widths: H1_BITS and H2_BITS are parameters (6 and 6 by default: the DQ bit's 6-bit tap DACs); trims sign + 5
// bits; VREF 6 bits per pin; strobe 6 bits per byte; register bus 8-bit address, 16-bit data.
module rx_byte #(
    parameter int H1_BITS   = 6,
    parameter int H2_BITS   = 6,
    parameter int LAT_RESET = 4    // the loop of the logic bench (see regs LOOP_LAT)
) (
    input  logic                 clk250,
    input  logic                 clk125,
    input  logic                 rst_n,
    input  logic [63:0]          rx_word,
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
    // ---- data path
    logic [127:0] word16, word_raw;
    logic [31:0]  slip;
    logic [7:0]   locked;
    logic [39:0]  errw;
    logic [127:0] errcnt;
    logic         relock_any, err_clear;

    for (genvar p = 0; p < 8; p++) begin : g_pin
        gearbox u_gb (
            .clk250(clk250),
            .clk125(clk125),
            .rst_n (rst_n),
            .din   (rx_word[8*p +: 8]),
            .slip  (slip[4*p +: 4]),
            .dout  (word_raw[16*p +: 16]),
            .dslip (word16[16*p +: 16])
        );
        prbs7_chk u_chk (
            .clk      (clk125),
            .rst_n    (rst_n),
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
    logic [8*H1_BITS-1:0] h1_r, train_h1;
    logic [8*H2_BITS-1:0] h2_r, train_h2;
    logic [31:0]  trim_sign_r, cal_sign, cal_fail;
    logic [159:0] trim_mag_r, cal_mag;
    logic        cal_busy, cal_dn, cal_tmo, cal_load, cal_en_c, fsel_c, fval_c, h1s_c;
    logic        train_busy, train_dn, train_load, train_relock, train_drive;
    logic [5:0]  train_vref;
    logic        scan_busy, scan_dn, scan_relock, scan_drive;
    logic [5:0]  scan_vref, scan_strobe, scan_lo, scan_hi, scan_best;
    logic [6:0]  scan_n, scan_best_n;
    logic [15:0] scan_errs, status;

    assign status = {locked, h1_sign[0], scan_busy, train_busy, cal_busy, scan_dn, train_dn, cal_tmo, cal_dn};

    regs #(.H1_BITS(H1_BITS), .H2_BITS(H2_BITS), .LAT_RESET(LAT_RESET)) u_regs (
        .clk(clk125), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .train_go(train_go), .cal_go(cal_go), .scan_go(scan_go), .relock(relock_reg), .err_clear(err_clear),
        .align_go(align_go), .slip(slip),
        .busy_any(cal_busy | train_busy | scan_busy | align_busy),
        .mode_cal_after_train(mode_cal_after_train), .odt_en(odt_en_r), .wr_oe(wr_oe_r),
        .cal_timeout_lim(cal_timeout_lim), .loop_lat(loop_lat), .cal_words(cal_words),
        .strobe_r(strobe_r), .scan_mask(scan_mask), .scan_sel(scan_sel),
        .train_vlo(train_vlo), .train_vhi(train_vhi),
        .vref_r(vref_r), .h1_r(h1_r), .h2_r(h2_r), .trim_sign_r(trim_sign_r), .trim_mag_r(trim_mag_r),
        .cal_load(cal_load), .cal_sign(cal_sign), .cal_mag(cal_mag),
        .train_load(train_load), .train_h1(train_h1), .train_h2(train_h2),
        .status(status), .cal_fail(cal_fail),
        .scan_lo(scan_lo), .scan_hi(scan_hi), .scan_n(scan_n),
        .scan_best(scan_best), .scan_best_n(scan_best_n), .scan_errs(scan_errs),
        .errcnt(errcnt),
        .align_done(align_dn), .align_busy(align_busy), .align_ok(align_ok), .align_match(align_match),
        .align_shift(align_shift)
    );

    // ---- engines
    offset_cal u_cal (
        .clk(clk125), .rst_n(rst_n),
        .start(cal_go | (mode_cal_after_train & train_load)),
        .timeout_lim(cal_timeout_lim), .lat(loop_lat), .nwords(cal_words),
        .din(word_raw),
        .busy(cal_busy), .done(cal_dn), .timeout(cal_tmo), .fail(cal_fail), .load(cal_load),
        .cal_en(cal_en_c), .fsel(fsel_c), .fval(fval_c), .h1_sign(h1s_c),
        .trim_sign(cal_sign), .trim_mag(cal_mag)
    );

    tap_train #(.H1_BITS(H1_BITS), .H2_BITS(H2_BITS)) u_train (
        .clk(clk125), .rst_n(rst_n),
        .start(train_go), .lat(loop_lat), .v_lo(train_vlo), .v_hi(train_vhi),
        .h1_reg(h1_r), .h2_reg(h2_r), .errw(errw),
        .busy(train_busy), .done(train_dn), .load(train_load), .relock(train_relock),
        .drive_vref(train_drive), .vref(train_vref), .h1(train_h1), .h2(train_h2)
    );

    margin_scan u_scan (
        .clk(clk125), .rst_n(rst_n),
        .start(scan_go), .lat(loop_lat), .mask(scan_mask), .errw(errw), .sel(scan_sel),
        .busy(scan_busy), .done(scan_dn), .relock(scan_relock), .drive(scan_drive),
        .vref(scan_vref), .strobe(scan_strobe),
        .row_lo(scan_lo), .row_hi(scan_hi), .row_n(scan_n),
        .best_row(scan_best), .best_n(scan_best_n), .total(scan_errs)
    );

    read_align u_align (
        .clk(clk125), .rst_n(rst_n),
        .start(align_go), .lat(loop_lat), .din(word16),
        .busy(align_busy), .done(align_dn), .aligned(align_ok), .match(align_match), .shift(align_shift)
    );

    assign relock_any = relock_reg | train_relock | scan_relock;

    // ---- outputs, registered
    always_ff @(posedge clk125) begin
        if (!rst_n) begin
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
            trim_sign   <= cal_busy ? cal_sign : trim_sign_r;
            trim_mag    <= cal_busy ? cal_mag  : trim_mag_r;
            h1          <= train_busy ? train_h1 : h1_r;
            h2          <= train_busy ? train_h2 : h2_r;
            vref        <= scan_drive ? {8{scan_vref}} : (train_drive ? {8{train_vref}} : vref_r);
            strobe      <= scan_drive ? scan_strobe : strobe_r;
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
