// tap_train: h1 and h2 of every pin by code search on the PRBS7 checkers' errors.
//
// What it does. First the checkers lock at the codes in the registers (relock, then LOCK_WAIT cycles). Then h1:
// every pin takes the same candidate code c, from 0 to the highest, and at each code every pin's VREF code steps
// over v_lo .. v_hi at the strobe code in the register (the operating point), one word a cycle. A point takes
// one word, or DWELL words (H1_DWELL for h1, H2_DWELL for h2) where it lies near the eye's edges: at the first
// code of a sweep every point, at a later code the points within DWELL_M VREF codes of the lower or the upper
// edges that the previous code showed over the pins (its lowest and highest passing points, the lowest and the
// highest of them over the pins that had one). A point passes for a pin when every word it takes (counted lat
// cycles after it is driven: the loop from a code to the checker) has no error; N(c), the pin's passing points,
// is its eye's height in VREF codes at that tap code. Each code is ranked by the mean of N over the codes
// c - K .. c + K that exist (K = H1_HALF for h1, H2_HALF for h2; at the ends of the code range the window is cut
// and the mean is over the codes it holds); a pin's tap is the middle of the longest run of consecutive codes
// with the highest mean: (first + last) / 2 of that run, rounded down (an even run gives the lower of its two
// middle codes), and of two or more runs of the same length the lowest. With dwell the driver waits at each
// code's end until the recorder has taken the code's last word and the zones' pass has taken the eight pins'
// edges of that code, one pin a cycle (8 cycles: the next code's zones come from it), and the recorder then
// waits lat cycles again. h2
// follows h1 the same way with h1 at its trained code. During h1 the other tap and the trims stay as the
// registers hold them (h2 at its register value), during h2 h1 is at its trained value. At the end done = 1
// and load = 1 for one cycle with the results on h1 and h2; VREF goes back to the registers' values.
// Why the eye's height: the model's best taps are those that maximise the eye's height at the operating phase,
// and the height is the span of VREF codes with no error. Each of the unrolled eye's two edges moves inward on
// either side of the best code (the +h1 pair sets one bound, the -h1 pair the other, and each is V-shaped in
// h1), so one edge inside the VREF range is enough.
// Why more words at the edges and a mean over codes for h2 (H2_DWELL = 4, H2_HALF = 2): N counts whole VREF
// steps (about 2.7 mV at the slicer input). h1's step (2.2 mV) is about one step, and N moves by about one a
// code on each edge: one word a point and N itself rank it (H1_DWELL = 1, H1_HALF = 0). h2's step (0.555 mV) is
// a fifth of a VREF step, and near its best the eye's height falls by about a third of a VREF code a code; an
// edge point passes or fails at random (the 1 mV rms noise, and which 16 bits of the PRBS7's 127 a word holds),
// so with one word a point N was as likely to be off by one at a code as at its neighbours, and the first and
// the last code of the highest N lay far apart (a run of the logic bench: 1 1 2 1 2 0 4 3 over the eight pins
// against the model's best of 1). Four words (64 bits, half the PRBS7 period) at the points near the edges
// make an edge point pass only where the eye is open to most patterns, so N(c) falls with the code as the
// height does; the mean over five codes (2.8 mV of h2, one VREF step) adds the codes' partial passes, and,
// the window being symmetric, keeps the peak of a V-shaped height where it is. Interior points pass and far
// points fail with one word as with four, and cost one cycle. (Tried and not used: the total of errors over
// the sweep as a tie-break; beyond the edges it counts the words' patterns and the loop's error propagation,
// and its minimum lay near h2 code 10 against the model's best of 1, on the model; and the mean alone, with
// one word a point, still gave h2 4 on a pin of that run.)
// Why the longest run: the codes with the highest mean can lie in separate runs, and the middle of the first
// and the last of them can then fall between the runs, on a code that is not among the best (best codes 0 to 2
// and 9 gave 4); the middle of a run is always one of the best codes.
// Where the eye is taller than the VREF range (64 codes of about 2.7 mV at the slicer input) on both sides,
// N is 64 for several codes and so is the mean, and the search gives the middle of those codes: there the taps
// leave the eye open whichever code they take, and the error count cannot tell them apart. The pins' points
// are recorded side by side; a pin that never locks sees 16 errors a word everywhere, so N = 0 for every code,
// and it ends at the middle code; its lock status shows in regs (and it sets no zone).
// The rank: one engine ranks the eight pins in turn, a pin a cycle, in three pipelined stages (the window's
// sum, an adder tree of pairs; the sum times 60 / codes, as the sum shifted twice and added or subtracted; the
// comparison with the pin's best and the runs), so that no path holds the
// whole rank step: the window shifts a cycle after a code's last point (the shift registered), and the rank is
// done 10 cycles after the shift. A code's window shifts again no
// earlier than its next code's points (at least 16 a code in a sweep of 16 VREF codes or more); a narrower
// sweep (TRAIN_VHI - TRAIN_VLO below 15, modulo 64) makes the driver wait at each code's end until the rank is
// done, the recorder then waiting lat cycles again, as with dwell; the flush steps and the tap's end wait for
// the rank too. The codes found are the same as with eight pins ranked side by side in one cycle.
// Time: h1 64 x 64 cycles plus lat; h2 64 x 64, plus 3 cycles for each point in the zones, plus about lat + 9
// a code for the wait (the zones' pass, then the recorder's lat), plus the ranks of the last codes (about 10
// cycles each, at h1's end and at each of h2's K flush steps and its end): about 7,150 cycles; at most 4 x 64 x
// 64 should the zones cover every point (pins whose edges lie far apart). (The whole training took 10,817 cycles
// in the logic bench's train_cal and 10,667 in benches/train_pin.py with the ranks in one cycle and the zones
// found in the code's last cycle; the rank engine adds about 45, the zones' pass about 8 a code of h2: the
// logic bench's regs case's short training went from 3,218 to 3,785 cycles with it, its stretch case's from
// 19,916 to 20,396.)
// Stretch mode (stretch = 1 at the start, MODE.stretch; held for the search): where the eye is taller than the VREF
// range, N = 64 for many codes and the search cannot rank them; in stretch mode each candidate code sweeps the
// stretched code u (7 bits) from {0, v_lo} to {1, v_hi} (0 .. 127 at the registers' reset values) instead of VREF,
// one word a point as above (DWELL words in the edge zones, which are in u): at u every pin's four trims take the
// common offset (trim_s, STRETCH's magnitude; drive_trim = 1, rx_byte drives them) with VREF = u[5:0], the sign
// S_LO (1, the sign that moves a pin's window up in VREF codes; margin_scan's header) for u[6] = 0 and the other
// for u[6] = 1. An eye whose window at no offset is [a, b] in VREF codes passes at u in [a + S1, 64 + b - S0] (S1,
// S0 the offset's shifts, about 31 codes each at M = 31, model), so N, the passing points over u (0 .. 128), is
// the eye's height in VREF codes plus a constant, with both edges inside u up to about 127 codes of height. The
// rank, the longest run, the dwell zones (their edges in u) and h2's window mean work on that N unchanged; the
// trims of the registers are not touched (train_go clears them, rx_byte). A narrow sweep is one of fewer than 16
// points of u. Outside stretch mode the search is the one above, cycle for cycle.
// Time in stretch mode: twice the points a code, estimated at about 2 x 6,650 + 500 = 13,800 cycles (h1 64 x 128;
// h2 64 x 128 plus 3 a zone point and the waits); at most 4 x 64 x 128 should the zones cover every point. The logic
// bench's stretch case measured 19,823 and 19,916 cycles (two runs, at its strobe code 61, every pin's eye there
// taller than the VREF range) before the zones' pass and 20,396 with it, more than the estimate.
// Widths: H1_BITS and H2_BITS are the tap DACs' code widths (6 and 6 by default, the DQ bit's DACs); N is 0 to
// 128 (8 bits: 64 points of VREF, 128 of u in stretch mode); H1_HALF and H2_HALF 0 to 2 (a window of at most
// five codes); the window's sum is 0 to 640 (10 bits) and the rank compares sum x 60 / (codes in the window), an
// integer (60 is a multiple of 1 to 5), 0 to 7,680 (13 bits); H1_DWELL and H2_DWELL 1 to 4 (a 2-bit word count);
// the points driven and recorded, the edges and the zones 7 bits (u; the VREF code in its low 6 bits outside
// stretch mode), the zones' pass a 3-bit pin index; VREF and strobe 6 bits; the runs' first and last codes CW
// bits (the wider tap's code width), and one bit a pin for a run in progress. (Stretch mode widened N from 7
// bits, the sum from 9, the score from 12, the points, edges and zones from 6.)
// Storage (924 flip-flops in yosys synth at the default widths): per pin this code's N (8 bits), the window's
// five N (40), the best rank (13), the longest run's first and last code and the present run's first (3 x CW),
// a run-in-progress bit, the code's highest passing point (7), the trained h1 (H1_BITS) and the point's flags
// (2); over the pins the zones (4 x 7), the first passes' lowest and highest point so far (2 x 7), the rank
// engine's stages and the sweep's counters. h2's result is read from the runs kept (mid), with no copy; a code's
// N goes into the window from npass itself, in the cycle after its last point.
module tap_train #(
    parameter int H1_BITS   = 6,
    parameter int H2_BITS   = 6,
    parameter int LOCK_WAIT = 24,
    parameter int H1_HALF   = 0,     // h1's window: c - 0 .. c + 0
    parameter int H2_HALF   = 2,     // h2's window: c - 2 .. c + 2
    parameter int H1_DWELL  = 1,     // words a point near the edges, h1
    parameter int H2_DWELL  = 4,     // and h2 (1 to 4)
    parameter int DWELL_M   = 2      // the edge zones: the last code's edges, this many VREF codes either side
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
    input  logic                 stretch,    // MODE.stretch, taken at the start: the stretched axis u
    output logic                 busy,
    output logic                 done,       // set at the end, cleared by start
    output logic                 load,       // one cycle: take h1, h2 into the registers
    output logic                 relock,     // to the checkers
    output logic                 drive_vref, // the search drives every pin's VREF
    output logic [5:0]           vref,
    output logic                 drive_trim, // stretch mode: the search drives every pin's trims (rx_byte: {trim_s,
    output logic                 trim_s,     //   STRETCH}) with the sign of the point, in the cycle of its VREF code
    output logic [8*H1_BITS-1:0] h1,
    output logic [8*H2_BITS-1:0] h2
);
    localparam int CW = (H1_BITS > H2_BITS) ? H1_BITS : H2_BITS;
    // the trim sign that moves a pin's window in VREF codes up (margin_scan's header; tests/test_stretch_sign.py)
    localparam logic S_LO = 1'b1;

    typedef enum logic [2:0] {S_IDLE, S_LOCK, S_SWEEP, S_FLUSH, S_TAPEND, S_FINISH} state_t;
    state_t st;

    logic          tap;                  // 0: h1, 1: h2
    logic [CW-1:0] last;                 // the tap's highest code
    logic [CW-1:0] dc, rc;               // the driven and the recorded candidate code
    logic          sq;                   // this search's mode: 1 the stretched axis
    logic [6:0]    ds, rs;               // the driven and the recorded point: u in stretch mode, else the VREF code
    logic [6:0]    u_lo, u_hi;           // the sweep's first and last point
    logic          rec_on, drv_end;
    logic [4:0]    wcnt;                 // lock wait, then the lag of the recorder
    logic [7:0]    npass [8];            // passing points of this code (0..128); in the cycle after a code's last
                                         //   point still that code's, which the window takes then (sh_new_q)
    logic          sh_q, sh_new_q;       // the window's shift a cycle after a code's last point or a flush step
                                         //   (registered: it enables some 300 registers), and whether it takes a code
    logic [7:0]    nh [8][5];            // N of the last five codes ranked into the window, [0] the newest
    logic [4:0]    nv;                   // which of nh hold a code (the same for every pin)
    logic [CW-1:0] ctr;                  // the code the next rank is for (the window's centre)
    logic [1:0]    fcnt;                 // the ranks left after the last code
    logic [12:0]   best [8];
    logic [1:0]    dcnt, rcnt;           // the driver's and the recorder's word within a point
    logic          drv_wait;             // the driver waits at a code's end for the recorder (the zones)
    logic          narrow;               // fewer than 16 VREF points a code: the driver waits at each code's end
    logic          wait_mode;            //   for the rank engine too (a rank takes 11 cycles)
    logic          rec_hold;             // the recorder took the code's last point and waits: for the zones' pass
                                         //   (dwell) and, narrow, for the rank engine
    logic          zp_on;                // the zones' pass: the pins' edges taken in turn, one a cycle
    logic [2:0]    zp_p;
    logic [7:0]    pclean;               // every word of this point clean so far, per pin
    logic [7:0]    fany;                 // a passing point seen in this code, per pin
    logic [6:0]    fhi [8];              // this code's highest passing point, per pin
    logic [6:0]    alo_min, alo_max;     // this code's lower edges (first passing points) so far, over the pins
    logic          zfirst, zvalid;       // the first code of a sweep (no zones yet); zones known
    logic [6:0]    zlo_min, zlo_max;     // the last code's lower edges over the pins
    logic [6:0]    zhi_min, zhi_max;     // and upper edges
    logic [CW-1:0] blo [8];              // the longest run of codes at the best rank so far, first and last
    logic [CW-1:0] bhi [8];
    logic [CW-1:0] clo [8];              // the first code of the run that the last ranked code is in
    logic [7:0]    con;                  // the last code ranked was at the best rank (its run goes on), per pin
    logic [H1_BITS-1:0] h1_t [8];        // trained h1 (h2's is the middle of the runs kept, mid, below)
    logic [CW:0]   mid [8];              // the middle of each pin's longest run (at the end: h2's result)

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
            else                               h2[H2_BITS*p +: H2_BITS] = H2_BITS'(mid[p]);
        end
    end
    assign drive_vref = busy && st == S_SWEEP;
    assign vref       = ds[5:0];
    assign drive_trim = drive_vref && sq;
    assign trim_s     = ds[6] ? ~S_LO : S_LO;
    // the sweep's points: v_lo .. v_hi (modulo 64), or in stretch mode u from {0, v_lo} to {1, v_hi}
    assign u_lo = {1'b0, v_lo};
    assign u_hi = {sq, v_hi};
    function automatic logic [6:0] u_next(input logic [6:0] u, input logic s);
        return s ? u + 7'd1 : {1'b0, u[5:0] + 6'd1};
    endfunction
    logic [6:0] span;                    // points in the sweep less one
    assign span = sq ? u_hi - u_lo : {1'b0, v_hi - v_lo};

    // the passing points of this code including the present word
    // the words a point takes: DWELL at the first code and in the zones around the last code's edges, else one
    logic [2:0] dwell_n;
    logic       stall_en;
    assign dwell_n  = tap ? 3'(H2_DWELL) : 3'(H1_DWELL);
    assign stall_en = (dwell_n > 3'd1);
    assign narrow    = (span < 7'd15);
    assign wait_mode = stall_en || narrow;
    function automatic logic in_zone(input logic [6:0] v, input logic first, input logic valid,
                                     input logic [6:0] a0, input logic [6:0] a1, input logic [6:0] b0,
                                     input logic [6:0] b1);
        logic [7:0] vm;
        vm = {1'b0, v} + 8'(DWELL_M);
        return first || (valid && ((vm >= {1'b0, a0} && {1'b0, v} <= {1'b0, a1} + 8'(DWELL_M)) ||
                                   (vm >= {1'b0, b0} && {1'b0, v} <= {1'b0, b1} + 8'(DWELL_M))));
    endfunction
    logic [2:0] dw_d, dw_r;
    assign dw_d = (stall_en && in_zone(ds, zfirst, zvalid, zlo_min, zlo_max, zhi_min, zhi_max)) ? dwell_n : 3'd1;
    assign dw_r = (stall_en && in_zone(rs, zfirst, zvalid, zlo_min, zlo_max, zhi_min, zhi_max)) ? dwell_n : 3'd1;
    logic pt_end;                        // the recorder takes a point's last word
    assign pt_end = rec_on && ({1'b0, rcnt} + 3'd1 >= dw_r);
    // a point passes for a pin when every word it took is clean
    logic [7:0] pass_now;
    logic [7:0] n_now [8];
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            pass_now[p] = pclean[p] && (errw[5*p +: 5] == 5'd0);
            n_now[p]    = (sh_new_q ? 8'd0 : npass[p]) + (pass_now[p] ? 8'd1 : 8'd0);
        end
    end
    // at a code's end, with dwell: the zones of the next code, from this code's edges (the pins with a passing
    // point, fany): the lowest and highest of the pins' lower and upper edges, a pin without a passing point left
    // out (127 for a minimum, 0 for a maximum, as the empty result); the upper edges taken one pin a cycle after
    // the code's last point (the zones' pass, zp_on: 8 cycles, while the driver and the recorder wait)
    // The lower edges need no pass: a pin's lower edge is the point of its first pass, so the lowest and the
    // highest of them over the pins are the lowest and the highest point at which some pin passed for the first
    // time in the code, kept as the points come (alo_min, alo_max, with this point's in alo_min_nx, alo_max_nx).
    logic [6:0] zp_hi, alo_min_nx, alo_max_nx;
    logic       lo_new;                  // a pin's first pass in this code at this point
    assign zp_hi      = fhi[zp_p];
    assign lo_new     = pt_end && ((pass_now & ~fany) != 8'd0);
    assign alo_min_nx = (lo_new && rs < alo_min) ? rs : alo_min;
    assign alo_max_nx = (lo_new && rs > alo_max) ? rs : alo_max;

    // the window of the next rank: N of this code (sweep) or no code (flush) shifted in, the centre at [K]
    logic [1:0]  half;
    logic        shift_now;              // the window shifts next cycle (a code's last point, or a flush step)
    logic        in_new;                 // the entry shifted in holds a code
    logic [4:0]  nv_nx;
    logic [7:0]  nh_nx [8][5];
    logic [4:0]  wsel;                   // the entries of the window that hold a code
    logic [2:0]  wcodes;
    logic [5:0]  wmul;
    logic        rk_active;              // the rank engine is busy (below)
    logic        flush_go;               // a flush step this cycle
    assign half      = tap ? 2'(H2_HALF) : 2'(H1_HALF);
    assign flush_go  = (st == S_FLUSH) && !rk_active;
    assign shift_now = (st == S_SWEEP && pt_end && rs == u_hi) || flush_go;
    assign in_new    = (st == S_SWEEP);
    assign nv_nx     = {nv[3:0], sh_new_q};
    always_comb begin
        wcodes = 3'd0;
        for (int j = 0; j < 5; j++) begin
            wsel[j] = (j <= 2 * half) && nv_nx[j];
            if (wsel[j]) wcodes = wcodes + 3'd1;
        end
        case (wcodes)
            3'd1:    wmul = 6'd60;
            3'd2:    wmul = 6'd30;
            3'd3:    wmul = 6'd20;
            3'd4:    wmul = 6'd15;
            3'd5:    wmul = 6'd12;
            default: wmul = 6'd0;
        endcase
        for (int p = 0; p < 8; p++) begin
            nh_nx[p][0] = sh_new_q ? npass[p] : 8'd0;
            for (int j = 1; j < 5; j++) nh_nx[p][j] = nh[p][j-1];
        end
    end
    // the centre's entry holds a code: a rank for ctr
    logic rank_now;
    assign rank_now = sh_q && nv_nx[half];

    // The rank engine: one pin a cycle, pins 0 to 7 in turn, in three pipelined stages (A: the window's sum of
    // pin rk_p; B: the sum times 60 / (codes in the window); C: the comparison with the pin's best and the runs).
    // It starts at a rank (the window just shifted: nh and nv hold it) and is idle 10 cycles later; the next
    // shift (and the registered shift before it) waits for it (wide sweeps have at least 16 points a code, narrow ones wait at each code's end, the
    // flush and the tap's end wait). Stage C takes the pin at the head of the ring of per-pin results (best,
    // blo, bhi, clo, con at [0]) and puts it back at the tail, so that after the eight pins every pin is in its
    // own place again.
    logic          rk_on;                // stage A has a pin
    logic [2:0]    rk_p;
    logic [4:0]    rk_sel;               // the window's entries in the rank, and its factor
    logic [5:0]    rk_mul;
    logic [CW-1:0] rk_ctr;               // the code ranked
    logic          sa_v, sb_v;           // stages B and C have a pin
    logic [9:0]    sa_sum;
    logic [12:0]   sb_score;
    assign rk_active = sh_q || rk_on || sa_v || sb_v;
    logic [9:0]    ra_sum;
    // sum x m for the window's factor m (60, 30, 20, 15 or 12) as two shifted copies of the sum, added or taken
    function automatic logic [12:0] mul60(input logic [9:0] x, input logic [5:0] m);
        logic [12:0] a, b;
        case (m)
            6'd60:   begin a = 13'(x) << 6; b = -(13'(x) << 2); end
            6'd30:   begin a = 13'(x) << 5; b = -(13'(x) << 1); end
            6'd20:   begin a = 13'(x) << 4; b = 13'(x) << 2; end
            6'd15:   begin a = 13'(x) << 4; b = -13'(x); end
            6'd12:   begin a = 13'(x) << 3; b = 13'(x) << 2; end
            default: begin a = 13'd0; b = 13'd0; end
        endcase
        return a + b;
    endfunction
    logic [7:0] ra_e [5];
    always_comb begin
        for (int j = 0; j < 5; j++) ra_e[j] = rk_sel[j] ? nh[rk_p][j] : 8'd0;
        ra_sum = (10'(ra_e[0]) + 10'(ra_e[1])) + (10'(ra_e[2]) + 10'(ra_e[3])) + 10'(ra_e[4]);
    end
    // stage C on the head of the ring: the pin's best, its longest run and its present run after this code
    logic [12:0]   c_best;
    logic [CW-1:0] c_blo, c_bhi, c_clo;
    logic          c_con;
    always_comb begin
        c_best = best[0];
        c_blo  = blo[0];
        c_bhi  = bhi[0];
        c_clo  = clo[0];
        c_con  = con[0];
        // a new best rank starts a run (and the longest); a code at the best rank goes on with the run the last
        // code was in, or starts one; a run longer than the kept one, not one as long, replaces it (the lowest
        // of equal runs stays); a code below the best ends the run
        if (rk_ctr == '0 || sb_score > best[0]) begin
            c_best = sb_score;
            c_blo  = rk_ctr;
            c_bhi  = rk_ctr;
            c_clo  = rk_ctr;
            c_con  = 1'b1;
        end else if (sb_score == best[0]) begin
            c_con = 1'b1;
            if (!con[0]) c_clo = rk_ctr;
            else if (rk_ctr - clo[0] > bhi[0] - blo[0]) begin
                c_blo = clo[0];
                c_bhi = rk_ctr;
            end
        end else begin
            c_con = 1'b0;
        end
    end

    // the middle of the longest run of codes with the most passing points (rounded down)
    always_comb begin
        for (int p = 0; p < 8; p++) mid[p] = ({1'b0, blo[p]} + {1'b0, bhi[p]}) >> 1;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            tap     <= 1'b0;
            dc      <= '0;
            rc      <= '0;
            sq      <= 1'b0;
            ds      <= 7'd0;
            rs      <= 7'd0;
            rec_on  <= 1'b0;
            drv_end <= 1'b0;
            wcnt    <= 5'd0;
            busy    <= 1'b0;
            done    <= 1'b0;
            load    <= 1'b0;
            relock  <= 1'b0;
            nv      <= 5'd0;
            ctr     <= '0;
            fcnt    <= 2'd0;
            dcnt    <= 2'd0;
            rcnt    <= 2'd0;
            drv_wait <= 1'b0;
            rec_hold <= 1'b0;
            zp_on   <= 1'b0;
            zp_p    <= 3'd0;
            sh_q    <= 1'b0;
            sh_new_q <= 1'b0;
            rk_on   <= 1'b0;
            sa_v    <= 1'b0;
            sb_v    <= 1'b0;
            pclean  <= 8'hFF;
            fany    <= 8'h00;
            zfirst  <= 1'b1;
            alo_min <= 7'd127;
            alo_max <= 7'd0;
            zvalid  <= 1'b0;
            zlo_min <= 7'd0;
            zlo_max <= 7'd0;
            zhi_min <= 7'd0;
            zhi_max <= 7'd0;
            for (int p = 0; p < 8; p++) begin
                npass[p] <= 8'd0;
                h1_t[p] <= '0;
            end
        end else begin
            load   <= 1'b0;
            relock <= 1'b0;
            case (st)
                S_IDLE: if (start) begin
                    sq     <= stretch;
                    busy   <= 1'b1;
                    done   <= 1'b0;
                    relock <= 1'b1;
                    tap    <= 1'b0;
                    wcnt   <= 5'd0;
                    st     <= S_LOCK;
                end
                S_LOCK: begin
                    if (wcnt == 5'(LOCK_WAIT)) begin
                        wcnt    <= 5'd0;
                        dc      <= '0;
                        rc      <= '0;
                        ds      <= u_lo;
                        rs      <= u_lo;
                        rec_on  <= 1'b0;
                        drv_end <= 1'b0;
                        nv      <= 5'd0;
                        ctr     <= '0;
                        dcnt    <= 2'd0;
                        rcnt    <= 2'd0;
                        drv_wait <= 1'b0;
                        rec_hold <= 1'b0;
                        zp_on   <= 1'b0;
                        pclean  <= 8'hFF;
                        fany    <= 8'h00;
                        zfirst  <= 1'b1;
                        alo_min <= 7'd127;
                        alo_max <= 7'd0;
                        zvalid  <= 1'b0;
                        for (int p = 0; p < 8; p++) npass[p] <= 8'd0;
                        st <= S_SWEEP;
                    end else wcnt <= wcnt + 5'd1;
                end
                S_SWEEP: begin
                    // driver: one word a cycle, dw_d words a point, VREF inner, code outer; holds the last point;
                    // with dwell (stall_en) it waits at each code's end until the recorder has taken that code
                    // and the zones' pass is done (the zones of the next code come from it)
                    if (!drv_end && !drv_wait) begin
                        if ({1'b0, dcnt} + 3'd1 < dw_d) dcnt <= dcnt + 2'd1;
                        else begin
                            dcnt <= 2'd0;
                            if (ds == u_hi) begin
                                if (dc == last) drv_end <= 1'b1;
                                else if (wait_mode) drv_wait <= 1'b1;
                                else begin
                                    dc <= dc + 1'b1;
                                    ds <= u_lo;
                                end
                            end else ds <= u_next(ds, sq);
                        end
                    end
                    if (drv_wait && rec_hold && !zp_on && !(narrow && rk_active)) begin
                        drv_wait <= 1'b0;
                        rec_hold <= 1'b0;
                        dc       <= dc + 1'b1;
                        ds       <= u_lo;
                    end
                    // recorder: the same sequence, lat cycles later (after a driver's wait, lat cycles again)
                    if (!rec_on && !rec_hold) begin
                        if (wcnt + 5'd1 >= 5'(lat)) rec_on <= 1'b1;
                        wcnt <= wcnt + 5'd1;
                    end
                    if (rec_on && !pt_end) begin
                        rcnt <= rcnt + 2'd1;
                        for (int p = 0; p < 8; p++) pclean[p] <= pass_now[p];
                    end
                    if (pt_end) begin
                        rcnt   <= 2'd0;
                        pclean <= 8'hFF;
                        for (int p = 0; p < 8; p++) if (pass_now[p]) fany[p] <= 1'b1;
                        alo_min <= alo_min_nx;
                        alo_max <= alo_max_nx;
                        if (rs == u_hi) begin
                            alo_min <= 7'd127;
                            alo_max <= 7'd0;
                            for (int p = 0; p < 8; p++) npass[p] <= n_now[p];   // the window takes it next
                            zfirst  <= 1'b0;
                            if (wait_mode) begin
                                rec_on <= 1'b0;
                                wcnt   <= 5'd0;
                            end
                            if (wait_mode && rc != last) rec_hold <= 1'b1;
                            // with dwell the zones' pass follows (fany kept for it), else fany clears now
                            if (stall_en && rc != last) begin
                                zp_on   <= 1'b1;
                                zp_p    <= 3'd0;
                                zvalid  <= 1'b0;
                                zlo_min <= alo_min_nx;
                                zlo_max <= alo_max_nx;
                                zhi_min <= 7'd127;
                                zhi_max <= 7'd0;
                            end else fany <= 8'h00;
                            if (rc == last) begin
                                fcnt <= half;
                                if (half == 2'd0) st <= S_TAPEND;
                                else              st <= S_FLUSH;
                            end else begin
                                rc <= rc + 1'b1;
                                rs <= u_lo;
                            end
                        end else begin
                            rs <= u_next(rs, sq);
                            for (int p = 0; p < 8; p++) npass[p] <= n_now[p];
                        end
                    end
                    // the zones' pass: pin zp_p's edges into the minima and maxima; fany clears at its end
                    if (zp_on) begin
                        if (fany[zp_p]) begin
                            zvalid <= 1'b1;
                            if (zp_hi < zhi_min) zhi_min <= zp_hi;
                            if (zp_hi > zhi_max) zhi_max <= zp_hi;
                        end
                        zp_p <= zp_p + 3'd1;
                        if (zp_p == 3'd7) begin
                            zp_on <= 1'b0;
                            fany  <= 8'h00;
                        end
                    end
                end
                S_FLUSH: if (!rk_active) begin
                    // the last K codes' ranks, their windows cut at the top (each once the last rank is done)
                    if (fcnt == 2'd1) st <= S_TAPEND;
                    fcnt <= fcnt - 2'd1;
                end
                S_TAPEND: if (!rk_active) begin
                    if (!tap) for (int p = 0; p < 8; p++) h1_t[p] <= H1_BITS'(mid[p]);
                    if (!tap) begin
                        tap     <= 1'b1;
                        dc      <= '0;
                        rc      <= '0;
                        ds      <= u_lo;
                        rs      <= u_lo;
                        rec_on  <= 1'b0;
                        drv_end <= 1'b0;
                        wcnt    <= 5'd0;
                        nv      <= 5'd0;
                        ctr     <= '0;
                        dcnt    <= 2'd0;
                        rcnt    <= 2'd0;
                        drv_wait <= 1'b0;
                        rec_hold <= 1'b0;
                        zp_on   <= 1'b0;
                        pclean  <= 8'hFF;
                        fany    <= 8'h00;
                        zfirst  <= 1'b1;
                        alo_min <= 7'd127;
                        alo_max <= 7'd0;
                        zvalid  <= 1'b0;
                        for (int p = 0; p < 8; p++) npass[p] <= 8'd0;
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
            // the ranking window's valid flags shift at each code's last point and at each flush step; a rank
            // for the centre code once it holds one
            sh_q     <= shift_now;
            sh_new_q <= shift_now && in_new;
            // the cycle after a code's last point: the window takes npass, which restarts from 0 (a point
            // recorded in that cycle counts from 0 in n_now)
            if (sh_new_q && !(st == S_SWEEP && pt_end))
                for (int p = 0; p < 8; p++) npass[p] <= 8'd0;
            if (sh_q) nv <= nv_nx;
            if (rank_now) ctr <= ctr + 1'b1;
            // the rank engine's control
            if (rank_now) rk_on <= 1'b1;
            else if (rk_on && rk_p == 3'd7) rk_on <= 1'b0;
            sa_v <= rk_on;
            sb_v <= sa_v;
        end
    end

    // Registers with no reset: each is written before it is read in a search (the upper edges fhi with the
    // first passing point of a code, the window nh where nv marks it valid, the pins' best rank and runs at
    // the first rank of a search, code 0, and the rank engine's stages at a rank).
    always_ff @(posedge clk) begin
        if (st == S_SWEEP && pt_end)
            for (int p = 0; p < 8; p++)
                if (pass_now[p]) fhi[p] <= rs;
        // the ranking window: shifts a cycle after each code's last point and each flush step
        if (sh_q)
            for (int p = 0; p < 8; p++)
                for (int j = 0; j < 5; j++) nh[p][j] <= nh_nx[p][j];
        if (rank_now) begin
            rk_p   <= 3'd0;
            rk_sel <= wsel;
            rk_mul <= wmul;
            rk_ctr <= ctr;
        end else if (rk_on) rk_p <= rk_p + 3'd1;
        sa_sum   <= ra_sum;
        sb_score <= mul60(sa_sum, rk_mul);
        if (sb_v) begin
            for (int p = 0; p < 7; p++) begin
                best[p] <= best[p+1];
                blo[p]  <= blo[p+1];
                bhi[p]  <= bhi[p+1];
                clo[p]  <= clo[p+1];
            end
            best[7] <= c_best;
            blo[7]  <= c_blo;
            bhi[7]  <= c_bhi;
            clo[7]  <= c_clo;
            con     <= {c_con, con[7:1]};
        end
    end
endmodule
