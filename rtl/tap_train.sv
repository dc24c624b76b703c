// tap_train: h1 and h2 of every pin by code search on the PRBS7 checkers' errors.
//
// What it does. First the checkers lock at the codes in the registers (relock, then LOCK_WAIT cycles). Then h1:
// every pin takes the same candidate code c, from 0 to the highest, and at each code every pin's VREF code steps
// over v_lo .. v_hi, one point a cycle, at the strobe code in the register (the operating point). A point passes
// for a pin when the word it gives (counted lat cycles after it is driven: the loop from a code to the checker)
// has no error; N(c), the pin's passing VREF points, is its eye's height in VREF codes at that tap code. A pin's
// h1 is the middle of the codes with the largest N (the first and the last such code). h2 follows the same way
// with h1 at its trained code. During h1 the other tap and the trims stay as the registers hold them (h2 at its
// register value), during h2 h1 is at its trained value. At the end done = 1 and load = 1 for one cycle with the
// results on h1 and h2; VREF goes back to the registers' values.
// Why the eye's height: the model's best taps are those that maximise the eye's height at the operating phase,
// and the height is the span of VREF codes with no error. Each of the unrolled eye's two edges moves inward on
// either side of the best code (the +h1 pair sets one bound, the -h1 pair the other, and each is V-shaped in
// h1), so one edge inside the VREF range is enough. Where the eye is taller than the VREF range (64 codes of
// about 2.7 mV at the slicer input) on both sides, N is 64 for several codes and the search gives the middle
// of those codes: there the taps leave the eye open whichever code they take, and the error count cannot tell
// them apart. The pins run side by side; a pin that never locks sees 16 errors a word everywhere, so N = 0 for every
// code, and it ends at the middle code; its lock status shows in regs.
// Widths: H1_BITS and H2_BITS are the tap DACs' code widths (6 and 6 by default, the DQ bit's DACs; a sweep of
// 64 codes takes 64 x 64 points, 4,096 cycles, a tap at the full VREF range); N is 0 to 64 (7 bits); VREF and
// strobe 6 bits.
module tap_train #(
    parameter int H1_BITS   = 6,
    parameter int H2_BITS   = 6,
    parameter int LOCK_WAIT = 24
) (
    input  logic                 clk,
    input  logic                 rst_n,      // synchronous, active low
    input  logic                 start,      // one-cycle pulse
    input  logic [3:0]           lat,        // cycles from a code change to its first word's error count
    input  logic [5:0]           v_lo,       // VREF sweep, lowest and highest code
    input  logic [5:0]           v_hi,
    input  logic [8*H1_BITS-1:0] h1_reg,
    input  logic [8*H2_BITS-1:0] h2_reg,
    input  logic [39:0]          errw,       // the checkers' errors of the last word, pin p at [5p +: 5]
    output logic                 busy,
    output logic                 done,       // set at the end, cleared by start
    output logic                 load,       // one cycle: take h1, h2 into the registers
    output logic                 relock,     // to the checkers
    output logic                 drive_vref, // the search drives every pin's VREF
    output logic [5:0]           vref,
    output logic [8*H1_BITS-1:0] h1,
    output logic [8*H2_BITS-1:0] h2
);
    localparam int CW = (H1_BITS > H2_BITS) ? H1_BITS : H2_BITS;

    typedef enum logic [2:0] {S_IDLE, S_LOCK, S_SWEEP, S_TAPEND, S_FINISH} state_t;
    state_t st;

    logic          tap;                  // 0: h1, 1: h2
    logic [CW-1:0] last;                 // the tap's highest code
    logic [CW-1:0] dc, rc;               // the driven and the recorded candidate code
    logic [5:0]    ds, rs;               // the driven and the recorded VREF code
    logic          rec_on, drv_end;
    logic [4:0]    wcnt;                 // lock wait, then the lag of the recorder
    logic [6:0]    npass [8];            // passing VREF points of this code
    logic [6:0]    best [8];
    logic [CW-1:0] blo [8];
    logic [CW-1:0] bhi [8];
    logic [H1_BITS-1:0] h1_t [8];        // trained h1
    logic [H2_BITS-1:0] h2_t [8];

    assign last = tap ? CW'((1 << H2_BITS) - 1) : CW'((1 << H1_BITS) - 1);

    // codes driven: during h1 the candidate on h1 and the register h2; during h2 the trained h1 and the candidate
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            if (busy && st == S_SWEEP && !tap) h1[H1_BITS*p +: H1_BITS] = H1_BITS'(dc);
            else if (busy && tap)              h1[H1_BITS*p +: H1_BITS] = h1_t[p];
            else if (busy)                     h1[H1_BITS*p +: H1_BITS] = h1_reg[H1_BITS*p +: H1_BITS];
            else                               h1[H1_BITS*p +: H1_BITS] = h1_t[p];
            if (busy && st == S_SWEEP && tap)  h2[H2_BITS*p +: H2_BITS] = H2_BITS'(dc);
            else if (busy)                     h2[H2_BITS*p +: H2_BITS] = h2_reg[H2_BITS*p +: H2_BITS];
            else                               h2[H2_BITS*p +: H2_BITS] = h2_t[p];
        end
    end
    assign drive_vref = busy && st == S_SWEEP;
    assign vref       = ds;

    // the passing points of this code including the present word
    logic [6:0] n_now [8];
    always_comb begin
        for (int p = 0; p < 8; p++) n_now[p] = npass[p] + ((errw[5*p +: 5] == 5'd0) ? 7'd1 : 7'd0);
    end

    // the middle of the codes with the most passing points
    logic [CW:0] mid [8];
    always_comb begin
        for (int p = 0; p < 8; p++) mid[p] = ({1'b0, blo[p]} + {1'b0, bhi[p]}) >> 1;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            tap     <= 1'b0;
            dc      <= '0;
            rc      <= '0;
            ds      <= 6'd0;
            rs      <= 6'd0;
            rec_on  <= 1'b0;
            drv_end <= 1'b0;
            wcnt    <= 5'd0;
            busy    <= 1'b0;
            done    <= 1'b0;
            load    <= 1'b0;
            relock  <= 1'b0;
            for (int p = 0; p < 8; p++) begin
                npass[p] <= 7'd0;
                best[p]  <= 7'd0;
                blo[p]  <= '0;
                bhi[p]  <= '0;
                h1_t[p] <= '0;
                h2_t[p] <= '0;
            end
        end else begin
            load   <= 1'b0;
            relock <= 1'b0;
            case (st)
                S_IDLE: if (start) begin
                    busy   <= 1'b1;
                    done   <= 1'b0;
                    relock <= 1'b1;
                    tap    <= 1'b0;
                    wcnt   <= 5'd0;
                    for (int p = 0; p < 8; p++) h1_t[p] <= h1_reg[H1_BITS*p +: H1_BITS];
                    st     <= S_LOCK;
                end
                S_LOCK: begin
                    if (wcnt == 5'(LOCK_WAIT)) begin
                        wcnt    <= 5'd0;
                        dc      <= '0;
                        rc      <= '0;
                        ds      <= v_lo;
                        rs      <= v_lo;
                        rec_on  <= 1'b0;
                        drv_end <= 1'b0;
                        for (int p = 0; p < 8; p++) begin
                            npass[p] <= 7'd0;
                            best[p]  <= 7'd0;
                            blo[p]  <= '0;
                            bhi[p]  <= '0;
                        end
                        st <= S_SWEEP;
                    end else wcnt <= wcnt + 5'd1;
                end
                S_SWEEP: begin
                    // driver: one point a cycle, VREF inner, code outer; holds the last point
                    if (!drv_end) begin
                        if (ds == v_hi) begin
                            if (dc == last) drv_end <= 1'b1;
                            else begin
                                dc <= dc + 1'b1;
                                ds <= v_lo;
                            end
                        end else ds <= ds + 6'd1;
                    end
                    // recorder: the same sequence, lat cycles later
                    if (!rec_on) begin
                        if (wcnt + 5'd1 >= 5'(lat)) rec_on <= 1'b1;
                        wcnt <= wcnt + 5'd1;
                    end
                    if (rec_on) begin
                        if (rs == v_hi) begin
                            for (int p = 0; p < 8; p++) begin
                                npass[p] <= 7'd0;
                                if (rc == '0 || n_now[p] > best[p]) begin
                                    best[p] <= n_now[p];
                                    blo[p]  <= rc;
                                    bhi[p]  <= rc;
                                end else if (n_now[p] == best[p]) begin
                                    bhi[p]  <= rc;
                                end
                            end
                            if (rc == last) st <= S_TAPEND;
                            else begin
                                rc <= rc + 1'b1;
                                rs <= v_lo;
                            end
                        end else begin
                            rs <= rs + 6'd1;
                            for (int p = 0; p < 8; p++) npass[p] <= n_now[p];
                        end
                    end
                end
                S_TAPEND: begin
                    for (int p = 0; p < 8; p++) begin
                        if (!tap) h1_t[p] <= H1_BITS'(mid[p]);
                        else      h2_t[p] <= H2_BITS'(mid[p]);
                    end
                    if (!tap) begin
                        tap     <= 1'b1;
                        dc      <= '0;
                        rc      <= '0;
                        ds      <= v_lo;
                        rs      <= v_lo;
                        rec_on  <= 1'b0;
                        drv_end <= 1'b0;
                        wcnt    <= 5'd0;
                        for (int p = 0; p < 8; p++) begin
                            npass[p] <= 7'd0;
                            best[p]  <= 7'd0;
                            blo[p]  <= '0;
                            bhi[p]  <= '0;
                        end
                        st <= S_SWEEP;
                    end else st <= S_FINISH;
                end
                S_FINISH: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    load <= 1'b1;
                    st   <= S_IDLE;
                end
                default: st <= S_IDLE;
            endcase
        end
    end
endmodule
