// margin_scan: the byte's margin map, VREF code (0..63) by strobe code (0..63), from the PRBS7 checkers' errors.
//
// What it does. The checkers first lock at the register codes (relock, then LOCK_WAIT cycles). Then one point a
// cycle, VREF inner and strobe outer: every pin takes the same VREF code v and the byte the strobe code s; the
// error count of the word that point gives (lat cycles later: the loop from a code to the checker) is summed
// over the pins in mask. A point passes when that sum is 0. One word a point, 16 bits a pin. Each row's first
// point is held SETTLE words longer and only its last word counts: a strobe step across a UI boundary makes the
// sampler drop or repeat a bit, and the checker needs the word at the slip and the one after it to take up the
// new phase (prbs7_chk's header; SETTLE = 3 covers a slip anywhere in a word). So the whole map takes 4096 +
// 64 x SETTLE cycles (34.3 us at 125 MHz) plus the loop, the lock, the strobe's steps to code 0 and one cycle
// (the masked error sum is registered before the recorder takes it; a row's record goes into the map a cycle after
// its last point, the last row's with done: both for timing, the results the same). It records, for each strobe
// code, the eye's window: the longest run of consecutive passing VREF codes (its lowest and highest code; with 16
// bits a point, a point near the eye's edge where a few percent of the bits fail passes now and then, and the
// longest run is not moved by such a stray pass outside the eye), and the number of passing VREF codes in the row
// (n, at least the run's length; a row with no passing point has lo = 63, hi = 0, n = 0); the strobe row with the
// longest window (the middle of the first run of such rows), and the total error count of the scan. A single pin
// in mask gives that pin's map; all eight give the byte's common window. At the end the codes go back to the
// registers' values and done = 1. Rows are read through sel.
// The strobe output steps one code a cycle towards the code driven (rx_byte's header: no jump of the delay line
// while the DQS runs), so after the lock the scan drives strobe 0 with VREF 63 (as at a row's end) until strobe_at
// says the output has reached it, and only then starts the sweep at VREF 0; row to row the code steps by one.
// Stretch mode (stretch = 1 at the start, MODE.stretch; held for the scan): a row's 64 points are the stretched
// codes u = 0, 2, 4, .., 126 (point i is u = 2i), one word each as above (the row's first point held SETTLE words),
// so the scan takes the same cycles as the unstretched one. At u every pin's four trims take the common offset
// (trim_s, mag) with drive_trim = 1 (rx_byte drives them, mag from STRETCH) and VREF = u[5:0]: u[6] = 0 the sign
// S_LO, u[6] = 1 the other. S_LO = 1, the sign that moves a pin's window in VREF codes up: the trim's sign 1
// lowers the slicers' thresholds, and a VREF code up lowers the signal against them (model/pinmodel.py's header;
// held by tests/test_stretch_sign.py on PinModel: at trims (1, 31) the window moves up by about 31 codes, at
// (0, 31) down by about 32). An eye whose window at no offset is [a, b] in VREF codes (beyond 0..63 where it is
// taller than the range) passes at u in [a + S1, 64 + b - S0] (S1, S0 the offset's shifts in VREF codes), one
// run: both edges inside the axis for an eye up to 64 + S1 + S0 codes tall. The row's record is then in u: lo
// and hi of the longest run of passing points (even codes), n the passing points (0..64, each two codes of u); a
// row with no passing point reads lo = 127, hi = 0, n = 0. The ramp to strobe 0 drives the row's end point
// (u = 126). The record's axis is that of the last scan started (read through sel).
// Storage: per row 6 + 6 + 6 bits (the window's lowest and highest point index, in either mode, and n modulo 64:
// n = 64 only where every point passed, so that the window is the whole row, lo 0 and hi 63, and n is read as 64
// there), 64 rows (1,152 flip-flops, no reset), a count of the rows written since reset (7 bits: a row not yet
// written reads as a row with no passing point, lo 63, hi 0, n 0, as after reset) and the mode bit; a full map of
// error counts (4096 points x 8 pins) would be some 160,000 and is the model's to give.
// Widths: VREF and strobe codes are 6 bits, the point index 6 bits, u 7 bits (the row's lo and hi out); n is 0
// to 64 (7 bits); the total 16 bits, saturating.
module margin_scan #(
    parameter int LOCK_WAIT = 24,
    parameter int SETTLE    = 3     // words a row's first point is held before it counts
) (
    input  logic        clk,
    input  logic        rst_n,       // synchronous, active low
    input  logic        start,       // one-cycle pulse
    input  logic [3:0]  lat,
    input  logic [7:0]  mask,        // pins that count
    input  logic [39:0] errw,        // the checkers' errors of the last word, pin p at [5p +: 5]
    input  logic [5:0]  sel,         // the row read out
    input  logic        strobe_at,   // the strobe output equals the code driven (rx_byte)
    input  logic        stretch,     // MODE.stretch, taken at the start: the stretched axis u
    output logic        busy,
    output logic        done,        // set at the end, cleared by start
    output logic        relock,
    output logic        drive,       // the scan drives vref and strobe (the registers' values otherwise)
    output logic [5:0]  vref,        // the VREF code driven on every pin while busy
    output logic [5:0]  strobe,      // the strobe code driven while busy
    output logic        drive_trim,  // stretch mode: the scan drives every pin's trims (rx_byte: {trim_s, STRETCH})
    output logic        trim_s,      //   with this sign, in the cycle of the VREF code of the same point
    output logic [6:0]  row_lo,      // row sel: the window's lowest code (u in stretch mode, else VREF)
    output logic [6:0]  row_hi,      //          the window's highest code
    output logic [6:0]  row_n,       //          passing points in the row
    output logic [5:0]  best_row,    // strobe row with the longest window
    output logic [6:0]  best_n,      // that window's length
    output logic [15:0] total        // errors over the scan (masked pins)
);
    // the trim sign that moves a pin's window in VREF codes up (the header; tests/test_stretch_sign.py)
    localparam logic S_LO = 1'b1;

    typedef enum logic [2:0] {S_IDLE, S_LOCK, S_RAMP, S_SWEEP, S_FINISH} state_t;
    state_t st;
    logic        sq;                     // this scan's mode: 1 the stretched axis

    logic [5:0]  dv, ds, rv, rs;
    logic        rec_on, drv_end;
    logic [4:0]  wcnt;
    logic [1:0]  dhold, rskip;           // the driver's hold of a row's first point; the recorder's words to skip
    logic [5:0]  lo_m [64];
    logic [5:0]  hi_m [64];
    logic [5:0]  n_m  [64];               // n modulo 64 (see the header)
    logic [5:0]  run_st;                 // the row being recorded: start and length of the present run,
    logic [6:0]  run_len;                //   start and length of its longest run, passing points
    logic [5:0]  win_lo;
    logic [6:0]  win_len;
    logic [6:0]  cur_n;
    logic        in_best;                // still in the first run of best rows
    logic [5:0]  run_lo;
    logic [6:0]  nrows;                  // rows written since reset (0 .. 64): a row not yet written reads as empty
    logic [17:0] rd_m;                   // row sel as stored: n modulo 64, hi, lo
    logic        rd_ok;
    logic [6:0]  rd_n;

    // point dv: VREF dv, or in stretch mode u = 2 dv (VREF u[5:0] = {dv[4:0], 0}, the trims' sign from u[6] = dv[5])
    assign drive      = (st == S_SWEEP) || (st == S_RAMP);
    assign vref       = sq ? {dv[4:0], 1'b0} : dv;
    assign drive_trim = drive && sq;
    assign trim_s     = dv[5] ? ~S_LO : S_LO;
    assign strobe     = ds;
    assign rd_ok      = {1'b0, sel} < nrows;
    assign rd_m       = rd_ok ? {n_m[sel], hi_m[sel], lo_m[sel]} : {6'd0, 6'd0, 6'd63};
    assign rd_n       = (rd_m[11:0] == {6'd63, 6'd0}) ? 7'd64 : {1'b0, rd_m[17:12]};
    assign row_n      = rd_n;
    assign row_lo     = !sq ? {1'b0, rd_m[5:0]} : ((rd_n == 7'd0) ? 7'd127 : {rd_m[5:0], 1'b0});
    assign row_hi     = !sq ? {1'b0, rd_m[11:6]} : {rd_m[11:6], 1'b0};

    // the masked pins' errors of a word, registered (no reset: read only by the recorder, which starts a cycle
    // after its first word is in): the recorder takes each point one cycle after the word's errors arrive
    logic [8:0] esum_c, esum;
    logic [4:0] em [8];                  // the masked pins' counts, summed as a tree of pairs
    logic [5:0] e2 [4];
    logic [6:0] e4 [2];
    always_comb begin
        for (int p = 0; p < 8; p++) em[p] = mask[p] ? errw[5*p +: 5] : 5'd0;
        for (int i = 0; i < 4; i++) e2[i] = 6'(em[2*i]) + 6'(em[2*i+1]);
        for (int i = 0; i < 2; i++) e4[i] = 7'(e2[2*i]) + 7'(e2[2*i+1]);
        esum_c = 9'(e4[0]) + 9'(e4[1]);
    end
    always_ff @(posedge clk) esum <= esum_c;
    logic pass;
    assign pass = (esum == 9'd0);

    // the row's record including the present point
    logic [5:0] nst, nwlo;
    logic [6:0] nlen, nwlen, nn;
    always_comb begin
        nst   = run_st;
        nlen  = 7'd0;
        nwlo  = win_lo;
        nwlen = win_len;
        nn    = cur_n;
        if (pass) begin
            nst  = (run_len == 7'd0) ? rv : run_st;
            nlen = run_len + 7'd1;
            nn   = cur_n + 7'd1;
            if (nlen > win_len) begin
                nwlo  = nst;
                nwlen = nlen;
            end
        end
    end
    logic       rw_v;                    // a row's record to write into the map this cycle: its row,
    logic [5:0] rw_row, rw_lo;           //   window's lowest code and length, passing points
    logic [6:0] rw_len, rw_n;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st       <= S_IDLE;
            sq       <= 1'b0;
            dv       <= 6'd0;
            ds       <= 6'd0;
            rv       <= 6'd0;
            rs       <= 6'd0;
            rec_on   <= 1'b0;
            drv_end  <= 1'b0;
            wcnt     <= 5'd0;
            dhold    <= 2'd0;
            rskip    <= 2'd0;
            busy     <= 1'b0;
            done     <= 1'b0;
            relock   <= 1'b0;
            rw_v     <= 1'b0;
            rw_row   <= 6'd0;
            rw_lo    <= 6'd0;
            rw_len   <= 7'd0;
            rw_n     <= 7'd0;
            run_st   <= 6'd0;
            run_len  <= 7'd0;
            win_lo   <= 6'd0;
            win_len  <= 7'd0;
            cur_n    <= 7'd0;
            best_row <= 6'd0;
            best_n   <= 7'd0;
            in_best  <= 1'b0;
            run_lo   <= 6'd0;
            total    <= 16'd0;
            nrows    <= 7'd0;
        end else begin
            relock <= 1'b0;
            rw_v   <= 1'b0;
            case (st)
                S_IDLE: if (start) begin
                    sq     <= stretch;
                    busy   <= 1'b1;
                    done   <= 1'b0;
                    relock <= 1'b1;
                    wcnt   <= 5'd0;
                    st     <= S_LOCK;
                end
                S_LOCK: begin
                    if (wcnt == 5'(LOCK_WAIT)) begin
                        dv <= 6'd63;
                        ds <= 6'd0;
                        st <= S_RAMP;
                    end else wcnt <= wcnt + 5'd1;
                end
                S_RAMP: begin
                    if (strobe_at) begin
                        wcnt     <= 5'd0;
                        dv       <= 6'd0;
                        ds       <= 6'd0;
                        rv       <= 6'd0;
                        rs       <= 6'd0;
                        rec_on   <= 1'b0;
                        drv_end  <= 1'b0;
                        dhold    <= 2'(SETTLE);
                        rskip    <= 2'(SETTLE);
                        run_st   <= 6'd0;
                        run_len  <= 7'd0;
                        win_lo   <= 6'd0;
                        win_len  <= 7'd0;
                        cur_n    <= 7'd0;
                        best_row <= 6'd0;
                        best_n   <= 7'd0;
                        in_best  <= 1'b0;
                        total    <= 16'd0;
                        st       <= S_SWEEP;
                    end
                end
                S_SWEEP: begin
                    if (!drv_end) begin
                        if (dhold != 2'd0) dhold <= dhold - 2'd1;
                        else if (dv == 6'd63) begin
                            if (ds == 6'd63) drv_end <= 1'b1;
                            else begin
                                ds    <= ds + 6'd1;
                                dv    <= 6'd0;
                                dhold <= 2'(SETTLE);
                            end
                        end else dv <= dv + 6'd1;
                    end
                    if (!rec_on) begin
                        // the point driven lat cycles back (at least one), its errors registered once more
                        if (wcnt >= ((lat == 4'd0) ? 5'd1 : 5'(lat))) rec_on <= 1'b1;
                        wcnt <= wcnt + 5'd1;
                    end
                    if (rec_on && rskip != 2'd0) rskip <= rskip - 2'd1;   // the row's first point settling
                    else if (rec_on) begin
                        if (total > 16'hFFFF - 16'(esum)) total <= 16'hFFFF;
                        else total <= total + 16'(esum);
                        if (rv == 6'd63) begin
                            // the row's record, written into the map a cycle later (below)
                            rw_v    <= 1'b1;
                            rw_row  <= rs;
                            rw_lo   <= nwlo;
                            rw_len  <= nwlen;
                            rw_n    <= nn;
                            run_st  <= 6'd0;
                            run_len <= 7'd0;
                            win_lo  <= 6'd0;
                            win_len <= 7'd0;
                            cur_n   <= 7'd0;
                            if (rs == 6'd63) st <= S_FINISH;
                            else begin
                                rs    <= rs + 6'd1;
                                rv    <= 6'd0;
                                rskip <= 2'(SETTLE);
                            end
                        end else begin
                            run_st  <= nst;
                            run_len <= nlen;
                            win_lo  <= nwlo;
                            win_len <= nwlen;
                            cur_n   <= nn;
                            rv      <= rv + 6'd1;
                        end
                    end
                end
                S_FINISH: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    st   <= S_IDLE;
                end
                default: st <= S_IDLE;
            endcase
            // the last row's record: the map's row, and the best row (the middle of the first run of rows with
            // the longest window); the last row's lands with done
            if (rw_v) begin
                if (!nrows[6]) nrows <= nrows + 7'd1;
                if (rw_len > best_n) begin
                    best_n   <= rw_len;
                    best_row <= rw_row;
                    run_lo   <= rw_row;
                    in_best  <= 1'b1;
                end else if (rw_len == best_n && in_best && rw_len != 7'd0) begin
                    best_row <= 6'((7'(run_lo) + 7'(rw_row)) >> 1);
                end else begin
                    in_best  <= 1'b0;
                end
            end
        end
    end
    // the map: no reset (a row reads as empty until nrows counts it written; every scan writes rows 0 .. 63 in order)
    always_ff @(posedge clk) begin
        if (rw_v) begin
            lo_m[rw_row] <= (rw_n == 7'd0) ? 6'd63 : rw_lo;
            hi_m[rw_row] <= (rw_n == 7'd0) ? 6'd0  : 6'(7'(rw_lo) + rw_len - 7'd1);
            n_m[rw_row]  <= rw_n[5:0];
        end
    end
endmodule
