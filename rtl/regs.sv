// regs: the byte lane's registers on the register bus (125 MHz): codes, modes, status and scan results.
//
// Bus: reg_we = 1 writes reg_wdata at reg_addr at the clock edge; reg_rdata gives the register at reg_addr one
// cycle later (registered). Unused addresses read 0; read-only registers ignore writes.
// Map (reset values in brackets; p = pin 0..7, k = slicer 0..3):
//   0x00 ID           16'h4C42, read only
//   0x01 CTRL         write 1 to start: [0] train_go (tap training), [1] cal_go (offset calibration),
//                     [2] scan_go (margin scan), [3] relock (the checkers), [4] err_clear (the checkers' totals),
//                     [5] align_go (the read-alignment check at the present codes, read_align), [6] slip_apply
//                     (every pin that matched in the last alignment check adds its shift to its bit slip,
//                     modulo 16; pins with no match keep theirs; it acts once a check: a second slip_apply, or
//                     one after a write of SLIP_LO/HI, before the next check's end does nothing); reads 0.
//                     A CTRL write is one command: exactly one of bits [6:0] set and every other bit 0; it is
//                     taken only while no engine runs. Any other CTRL write (two or more bits, none, an unused
//                     bit), or any command while an engine runs (relock and err_clear included), does nothing
//                     and sets ALIGN_STATUS[2] (refused).
//   0x02 MODE         [0] cal_after_train [1]: offset calibration starts when tap training ends;
//                     [1] odt_en [1]; [2] wr_oe [0] (the write driver stays in high impedance in reads);
//                     [3] rd_hold [0]: 1 holds the read path (deser_rstb low: the eight deserialisers and the read
//                     FIFOs in reset, the strobe code taken at once); written back to 0 it restarts it (rx_byte).
//                     [4] stretch [0]: 1 makes tap training and the margin scan sweep the stretched axis u (0..127:
//                     every pin's four trims at a common offset of magnitude STRETCH and a sign set by u[6], VREF =
//                     u[5:0]; rx_byte's header), so that they see both edges of an eye taller than the VREF range.
//                     A MODE write while an engine runs is dropped (all five bits) and sets ALIGN_STATUS[2]
//                     (refused; see below)
//   0x03 STATUS       [0] cal_done [1] cal_timeout [2] train_done [3] scan_done [4] cal busy [5] train busy
//                     [6] scan busy [7] the h1 sign driven (h1_sign: 1 outside calibration)
//                     [15:8] checker locked, pin p at bit 8+p; read only (its 16 bits are taken: the refused
//                     flag reads at ALIGN_STATUS[2])
//   0x04 CAL_TIMEOUT  cycles a calibration phase may take [2048]
//   0x05 LOOP_LAT     [3:0] cycles from a code change to the error count of its first word [LAT_RESET]
//   0x06 CAL_WORDS    [2:0] words counted a trim step [2]
//   0x07 STROBE       [5:0] the byte's strobe delay code [0]
//   0x08 CAL_FAIL_LO  slicers not calibrated, bit 4p+k for pins 0..3; read only
//   0x09 CAL_FAIL_HI  the same for pins 4..7 (bit 4(p-4)+k); read only
//   0x0A SCAN_MASK    [7:0] pins the margin scan counts [8'hFF]
//   0x0B SCAN_SEL     [5:0] the strobe row read at 0x0C, 0x0D [0]
//   0x0C SCAN_LOHI    [6:0] lowest, [14:8] highest code of row SCAN_SEL's window (its longest run of passing
//                     points): the stretched code u (0..127) when the last scan ran in stretch mode, the VREF code
//                     (0..63) otherwise; read only
//   0x0D SCAN_N       [6:0] passing points of row SCAN_SEL; read only
//   0x0E SCAN_BEST    [5:0] the strobe row with the longest window, [14:8] its length; read only
//   0x0F SCAN_ERRS    errors over the last scan, saturating; read only
//   0x10+p VREF       [5:0] [31] (0.887 V at VDDQ = 1.2 V)
//   0x18+p H1         [H1_BITS-1:0] [0]
//   0x20+p H2         [H2_BITS-1:0] [0]
//   0x28+4p+k TRIM    [5] sign, [4:0] magnitude [0, 0]; while offset calibration runs, a slicer's code found so
//                     far (its pass-A code, then its midpoint), else its value before; at its end the codes found,
//                     0 for a slicer not calibrated
//   0x48+p ERRCNT     the checker's error total of pin p since its last clear or relock; read only
//   0x50 TRAIN_VLO    [5:0] lowest VREF code of the tap search [0]
//   0x51 TRAIN_VHI    [5:0] highest VREF code of the tap search [63]; in stretch mode the search's u runs from
//                     {0, TRAIN_VLO} to {1, TRAIN_VHI} (0..127 at the reset values)
//   0x52 ALIGN_STATUS [0] align_done (set at the check's end, cleared by align_go) [1] align busy
//                     [2] refused: sticky, set by a CTRL write not taken (see CTRL) or by a write of a code register,
//                     of MODE or of STRETCH while an engine runs, cleared by reset and by the next start taken (train_go,
//                     cal_go, scan_go or align_go, as the engines' done flags are); read only
//   0x53 ALIGN_MATCH  [7:0] pin p aligned (the training pattern at shift 0) at bit p, [15:8] pin p matched the
//                     pattern at some shift at bit 8+p (no match: 0); read only, 0 after reset
//   0x54 ALIGN_SHIFT_LO  [4p+3:4p] pin p's shift (k UI late; 15 is one UI early), pins 0..3; read only
//   0x55 ALIGN_SHIFT_HI  the same for pins 4..7 ([4(p-4)+3:4(p-4)]); read only
//   0x56 SLIP_LO      [4p+3:4p] pin p's bit slip (gearbox: its checked words start that many bits earlier in the
//                     deserialiser's stream), pins 0..3 [0]; set by slip_apply from the alignment check (the
//                     logic's own finding) or written
//   0x57 SLIP_HI      the same for pins 4..7 ([4(p-4)+3:4(p-4)]) [0]
//   A check's shifts are read through the slip set at the check: a pin slipped by k UI with slip s reads shift
//   k - s (mod 16), so slip_apply's s + shift is k, and a second check at the same codes reads shift 0.
//   0x58 CAL_H1       [H1_BITS-1:0] [10] the h1 clamp of offset calibration: while it runs each pin's h1 output
//                     is min(H1 of the pin, CAL_H1) (offset_cal's header); the H1 registers keep the trained
//                     codes, which the outputs take again at its end. 10 is the code at which the offset bench
//                     calibrates (benches/offset.tcl, off::h1cal)
//   0x59 RDPATH       the read path (rx_byte's header), read only: [0] run (the read FIFOs give words), [1] strobe
//                     stepping (the strobe output has not reached the code asked for), [2] deser_rstb (the
//                     deserialisers released), [3] a FIFO overflowed, [4] a FIFO underflowed, [15:8] pin p's FIFO
//                     over- or underflowed at bit 8+p; the flags are sticky until the read path's restart
//                     (MODE.rd_hold) or reset
//   0x5A STRETCH      [4:0] the magnitude M of the common trim offset in stretch mode (MODE.stretch) [31]; held
//                     like MODE and the codes (a write while an engine runs is dropped and sets ALIGN_STATUS[2])
//
// Code registers (STROBE, VREF, H1, H2, TRIM, SLIP_LO/HI, CAL_H1: the codes the lane's analog side and gearboxes use)
// are not written while an engine runs: the write is dropped and refused set. An engine runs from the cycle its
// start is taken (its go pulse) to the cycle its results load (busy_any, the go pulses, train_load, cal_load),
// which covers the cycle between tap training's end and the calibration it starts (MODE.cal_after_train).
// MODE is held the same way, the whole write dropped and refused set: rd_hold would put the deserialisers and the
// read FIFOs in reset under the engine (every pin's words lost, the FIFOs restarted, the checkers' counts and so
// the engine's results taken from no data), cal_after_train is read at training's end, odt_en and wr_oe
// change the pad's load and drive under the words the engine counts, and stretch, with STRETCH (held too), sets
// the axis the engine sweeps and the trims it drives.
// The other registers (limits, SCAN_MASK, SCAN_SEL, TRAIN_VLO/VHI) take writes at any time.
// The engines' results come in through the load inputs: tap_train's h1 and h2, offset_cal's fail flags; offset_cal
// writes each slicer's TRIM register when it finds its code (its pass-A code, then its midpoint; the slicer is
// driven from it while held, rx_byte), and at its end (load) clears the slicers it did not calibrate. train_go
// clears the trims to their reset value, so that tap training always runs with untrimmed slicers and the
// calibration follows it (the order offset_cal's header gives).
// Widths: addresses 8 bits (0x00 .. 0x5A used), data 16 bits; each field's width is that of the code it holds.
module regs #(
    parameter int H1_BITS   = 6,
    parameter int H2_BITS   = 6,
    parameter int LAT_RESET = 12
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_we,
    output logic [15:0]          reg_rdata,
    // engine control
    output logic                 train_go,
    output logic                 cal_go,
    output logic                 scan_go,
    output logic                 relock,
    output logic                 err_clear,
    output logic                 align_go,
    output logic [31:0]          slip,       // pin p's bit slip at [4p +: 4]
    input  logic                 busy_any,
    // registers out
    output logic                 mode_cal_after_train,
    output logic                 odt_en,
    output logic                 wr_oe,
    output logic                 rd_hold,    // MODE[3]
    output logic                 stretch,    // MODE[4]
    output logic [4:0]           stretch_mag, // STRETCH (0x5A)
    output logic [15:0]          cal_timeout_lim,
    output logic [3:0]           loop_lat,
    output logic [2:0]           cal_words,
    output logic [5:0]           strobe_r,
    output logic [7:0]           scan_mask,
    output logic [5:0]           scan_sel,
    output logic [5:0]           train_vlo,
    output logic [5:0]           train_vhi,
    output logic [47:0]          vref_r,
    output logic [8*H1_BITS-1:0] h1_r,
    output logic [H1_BITS-1:0]   cal_h1_r,   // CAL_H1: offset calibration's h1 clamp
    output logic [8*H2_BITS-1:0] h2_r,
    output logic [31:0]          trim_sign_r,
    output logic [159:0]         trim_mag_r,
    // engine results
    input  logic                 cal_load,
    input  logic [31:0]          cal_wen,    // offset_cal: write slicer j's TRIM with
    input  logic [23:0]          cal_wcode,  //   {sign, magnitude} at [6 ((j / 2) mod 4) +: 6]
    input  logic                 train_load,
    input  logic [8*H1_BITS-1:0] train_h1,
    input  logic [8*H2_BITS-1:0] train_h2,
    // status and results in
    input  logic [15:0]          status,
    input  logic [15:0]          rdpath,     // RDPATH (0x59)
    input  logic [31:0]          cal_fail,
    input  logic [6:0]           scan_lo,
    input  logic [6:0]           scan_hi,
    input  logic [6:0]           scan_n,
    input  logic [5:0]           scan_best,
    input  logic [6:0]           scan_best_n,
    input  logic [15:0]          scan_errs,
    input  logic [127:0]         errcnt,     // pin p at [16p +: 16]
    input  logic                 align_done,
    input  logic                 align_busy,
    input  logic [7:0]           align_ok,   // pin p aligned
    input  logic [7:0]           align_match,
    input  logic [31:0]          align_shift // pin p at [4p +: 4]
);
    logic wr;

    // one command at a time, and no code or MODE write under a running engine
    logic       running, ctrl_wr, ctrl_one, code_addr, held_addr, refuse, refused;
    logic [6:0] cmd;
    assign running   = busy_any | train_go | cal_go | scan_go | align_go | train_load | cal_load;
    assign cmd       = reg_wdata[6:0];
    assign ctrl_wr   = reg_we && reg_addr == 8'h01;
    assign ctrl_one  = cmd != 7'd0 && (cmd & (cmd - 7'd1)) == 7'd0 && reg_wdata[15:7] == 9'd0;
    assign code_addr = reg_addr == 8'h07 || (reg_addr >= 8'h10 && reg_addr <= 8'h47)
                       || reg_addr == 8'h56 || reg_addr == 8'h57 || reg_addr == 8'h58;
    // the registers an engine's run holds: the codes, MODE and STRETCH
    assign held_addr = code_addr || reg_addr == 8'h02 || reg_addr == 8'h5A;
    assign refuse    = reg_we && ((reg_addr == 8'h01 && (!ctrl_one || running)) || (held_addr && running));
    // the register writes taken: every write but CTRL's and a refused one
    assign wr        = reg_we && reg_addr != 8'h01 && !refuse;

    // slip_apply: once a check. used is set by an apply or a SLIP write and cleared when a check ends (align_done
    // rising), so an apply acts only on a finding read through the slip that is set now.
    logic slip_apply, align_used, align_done_q, slip_wr;
    assign slip_wr = wr && (reg_addr == 8'h56 || reg_addr == 8'h57);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            train_go  <= 1'b0;
            cal_go    <= 1'b0;
            scan_go   <= 1'b0;
            relock    <= 1'b0;
            err_clear <= 1'b0;
            align_go  <= 1'b0;
            slip_apply <= 1'b0;
        end else begin
            train_go   <= ctrl_wr && !refuse && cmd[0];
            cal_go     <= ctrl_wr && !refuse && cmd[1];
            scan_go    <= ctrl_wr && !refuse && cmd[2];
            relock     <= ctrl_wr && !refuse && cmd[3];
            err_clear  <= ctrl_wr && !refuse && cmd[4];
            align_go   <= ctrl_wr && !refuse && cmd[5];
            slip_apply <= ctrl_wr && !refuse && cmd[6];
        end
    end

    // refused: sticky; a start taken clears it (a refusal and a start taken never fall in one write)
    always_ff @(posedge clk) begin
        if (!rst_n)
            refused <= 1'b0;
        else if (refuse)
            refused <= 1'b1;
        else if (ctrl_wr && (cmd[0] || cmd[1] || cmd[2] || cmd[5]))
            refused <= 1'b0;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            mode_cal_after_train <= 1'b1;
            odt_en          <= 1'b1;
            wr_oe           <= 1'b0;
            rd_hold         <= 1'b0;
            stretch         <= 1'b0;
            stretch_mag     <= 5'd31;
            cal_timeout_lim <= 16'd2048;
            loop_lat        <= 4'(LAT_RESET);
            cal_words       <= 3'd2;
            strobe_r        <= 6'd0;
            scan_mask       <= 8'hFF;
            scan_sel        <= 6'd0;
            train_vlo       <= 6'd0;
            train_vhi       <= 6'd63;
            vref_r          <= {8{6'd31}};
            h1_r            <= '0;
            cal_h1_r        <= H1_BITS'(10);
            h2_r            <= '0;
            trim_sign_r     <= 32'd0;
            trim_mag_r      <= 160'd0;
            slip            <= 32'd0;
            align_used      <= 1'b1;
            align_done_q    <= 1'b0;
        end else begin
            align_done_q <= align_done;
            if (wr) begin
                case (reg_addr)
                    8'h02: begin
                        mode_cal_after_train <= reg_wdata[0];
                        odt_en <= reg_wdata[1];
                        wr_oe  <= reg_wdata[2];
                        rd_hold <= reg_wdata[3];
                        stretch <= reg_wdata[4];
                    end
                    8'h04: cal_timeout_lim <= reg_wdata;
                    8'h05: loop_lat  <= reg_wdata[3:0];
                    8'h06: cal_words <= reg_wdata[2:0];
                    8'h07: strobe_r  <= reg_wdata[5:0];
                    8'h0A: scan_mask <= reg_wdata[7:0];
                    8'h0B: scan_sel  <= reg_wdata[5:0];
                    8'h50: train_vlo <= reg_wdata[5:0];
                    8'h51: train_vhi <= reg_wdata[5:0];
                    8'h56: slip[15:0]  <= reg_wdata;
                    8'h57: slip[31:16] <= reg_wdata;
                    8'h58: cal_h1_r    <= reg_wdata[H1_BITS-1:0];
                    8'h5A: stretch_mag <= reg_wdata[4:0];
                    default: ;
                endcase
                for (int p = 0; p < 8; p++) begin
                    if (reg_addr == 8'(8'h10 + p)) vref_r[6*p +: 6] <= reg_wdata[5:0];
                    if (reg_addr == 8'(8'h18 + p)) h1_r[H1_BITS*p +: H1_BITS] <= reg_wdata[H1_BITS-1:0];
                    if (reg_addr == 8'(8'h20 + p)) h2_r[H2_BITS*p +: H2_BITS] <= reg_wdata[H2_BITS-1:0];
                end
                for (int j = 0; j < 32; j++) begin
                    if (reg_addr == 8'(8'h28 + j)) begin
                        trim_sign_r[j]       <= reg_wdata[5];
                        trim_mag_r[5*j +: 5] <= reg_wdata[4:0];
                    end
                end
            end
            // engine results and the order's reset of the trims (after the bus, so that they win)
            if (train_go) begin
                trim_sign_r <= 32'd0;
                trim_mag_r  <= 160'd0;
            end
            for (int j = 0; j < 32; j++)
                if (cal_wen[j]) {trim_sign_r[j], trim_mag_r[5*j +: 5]} <= cal_wcode[6*((j/2)%4) +: 6];
            if (train_load) begin
                h1_r <= train_h1;
                h2_r <= train_h2;
            end
            // the bit slip from the alignment check's finding (the pins that matched)
            if (align_done && !align_done_q) align_used <= 1'b0;
            if (slip_wr) align_used <= 1'b1;
            if (slip_apply && align_done && !align_used && !slip_wr) begin
                align_used <= 1'b1;
                for (int p = 0; p < 8; p++)
                    if (align_match[p]) slip[4*p +: 4] <= slip[4*p +: 4] + align_shift[4*p +: 4];
            end
        end
    end

    // read mux, registered
    logic [15:0] rd, fail_lo, fail_hi, shift_lo, shift_hi;
    assign fail_lo  = cal_fail[15:0];
    assign fail_hi  = cal_fail[31:16];
    assign shift_lo = align_shift[15:0];
    assign shift_hi = align_shift[31:16];
    always_comb begin
        rd = 16'd0;
        case (reg_addr)
            8'h00: rd = 16'h4C42;
            8'h02: rd = {11'd0, stretch, rd_hold, wr_oe, odt_en, mode_cal_after_train};
            8'h03: rd = status;
            8'h04: rd = cal_timeout_lim;
            8'h05: rd = {12'd0, loop_lat};
            8'h06: rd = {13'd0, cal_words};
            8'h07: rd = {10'd0, strobe_r};
            8'h08: rd = fail_lo;
            8'h09: rd = fail_hi;
            8'h0A: rd = {8'd0, scan_mask};
            8'h0B: rd = {10'd0, scan_sel};
            8'h0C: rd = {1'b0, scan_hi, 1'b0, scan_lo};
            8'h0D: rd = {9'd0, scan_n};
            8'h0E: rd = {1'b0, scan_best_n, 2'd0, scan_best};
            8'h0F: rd = scan_errs;
            8'h50: rd = {10'd0, train_vlo};
            8'h51: rd = {10'd0, train_vhi};
            8'h52: rd = {13'd0, refused, align_busy, align_done};
            8'h53: rd = {align_match, align_ok};
            8'h54: rd = shift_lo;
            8'h55: rd = shift_hi;
            8'h56: rd = slip[15:0];
            8'h57: rd = slip[31:16];
            8'h58: rd = 16'(cal_h1_r);
            8'h59: rd = rdpath;
            8'h5A: rd = {11'd0, stretch_mag};
            default: ;
        endcase
        for (int p = 0; p < 8; p++) begin
            if (reg_addr == 8'(8'h10 + p)) rd = {10'd0, vref_r[6*p +: 6]};
            if (reg_addr == 8'(8'h18 + p)) rd = 16'(h1_r[H1_BITS*p +: H1_BITS]);
            if (reg_addr == 8'(8'h20 + p)) rd = 16'(h2_r[H2_BITS*p +: H2_BITS]);
            if (reg_addr == 8'(8'h48 + p)) rd = errcnt[16*p +: 16];
        end
        for (int j = 0; j < 32; j++)
            if (reg_addr == 8'(8'h28 + j)) rd = {10'd0, trim_sign_r[j], trim_mag_r[5*j +: 5]};
    end

    always_ff @(posedge clk) begin
        if (!rst_n) reg_rdata <= 16'd0;
        else        reg_rdata <= rd;
    end
endmodule
