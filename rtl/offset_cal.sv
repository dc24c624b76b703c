// offset_cal: two-sign offset calibration of the 32 slicers of the byte (four a pin), with a time-out and a
// failure flag.
//
// What it does. With cal_en = 1 the DQ bit joins gm_deg's two input dividers (zero input at the slicers, the pad left
// at VDDQ), so each slicer decides on its own offset, its trim and its h1 current, which stays on the slicer's ports at
// the calibration's h1 code (the clamp below): the +h1 slicers' threshold is +h1, the -h1 slicers' -h1 with h1_sign = 1
// (the sign in use), and the other way round with h1_sign = 0 (the DQ bit's one h1 sign pin swaps all four). A single
// pass would cancel h1 along with the offset. So every slicer is found twice, once at each h1 sign, and its trim is the
// middle of the two crossings, where h1 cancels and the asymmetric part of h1 (its jkn and jkp steps differ) goes into
// the trim, so that the +h1 and -h1 thresholds sit symmetrically about the slicer's own zero. The offset bench
// (benches/offset.tcl) runs the same algorithm on the transistors.
// Four phases, each a sweep: the pick is forced (fsel = 1)
//   phase 0: fval = 1 (slicers 0 and 2, even and odd +h1 slicers), pass A: h1_sign = 1
//   phase 1: fval = 1, pass B: h1_sign = 0
//   phase 2: fval = 0 (slicers 1 and 3), pass A: h1_sign = 1
//   phase 3: fval = 0, pass B: h1_sign = 0
// the 16 slicers of a phase side by side. In a phase the trim code steps, as a signed value t = (sign ? +mag :
// -mag), from the most negative (-31) to the most positive (+31). At each step it waits lat cycles (the loop from
// the trim code to the gearbox word), then counts the slicer's decisions over nwords words (8 decisions a word:
// the pin's even or odd bits) and takes the majority (the 16 slicers' counts side by side, their decisions four
// a cycle in a two-stage pipeline: a step's decision takes five cycles). A slicer's pass is done at the first
// step whose majority is 1 after a step whose majority was 0 (the decision's change, as the bench's first value V
// deciding 1). Its crossing
// c (in half steps, 2c an integer) lies between t - 1 and t: with S the ones counted at t and t - 1 together and
// N = 8 nwords the decisions of one step, 2c = 2t - 2 when S > 5N/4 (the 50 % point near t - 1), 2t when S < 3N/4
// (near t), else 2t - 1 (the bench's c = V - 1/2). The trim set is round((c_A + c_B) / 2), half away from
// zero, the bench's round((c_1 + c_0) / 2). During pass A a done slicer holds the nearer of
// the two codes either side of its change; at the end of its pass B it takes the midpoint, which it holds from
// then on.
// A sweep that reaches +31 with slicers not done starts again from -31 for them (noise may have hidden the change),
// and only the time-out ends that: timeout_lim cycles after the phase began, the phase stops, timeout is set and
// every slicer of the phase not done is flagged in fail and left at the trim's reset value (sign 0, magnitude 0).
// A slicer flagged in its pass A is not swept again in its pass B (so one bad slicer costs one time-out, not two).
// A slicer whose crossing lies beyond the trim range in either pass (its decision never changes there) or that is
// stuck therefore fails, and the rest of the byte is still calibrated. The codes found are kept in the TRIM
// registers (regs): each slicer's is written there when found (tw_en, tw_code: its pass-A code, then its
// midpoint), and rx_byte drives a slicer from its TRIM register while it is held (ovr 0); at the end, done = 1 and
// load = 1 for one cycle, which clears the TRIM registers of the slicers not calibrated to the reset value.
//
// Start condition and order (a choice the analog offset bench mirrors): start comes from regs, either from the
// command bit CTRL.cal_go or, with the mode bit MODE.cal_after_train = 1 (its reset value), from the end of tap
// training. The order of the byte's training is: tap training first, with the trims at their reset value (the
// full sequence clears them when it starts); then this calibration, with h2 at the trained code and h1 clamped.
// The h1 clamp: while busy, each pin's h1 output is min(h1_reg of the pin, cal_h1), h1_reg the H1 register (the
// trained code) and cal_h1 the register CAL_H1 (reset 10); otherwise h1 = h1_reg. Why: each pass must reach the
// slicer's offset plus h1 with the trim, and on the transistors the trim's reach at the slicer input (68 to 79
// mV, typical and fast) leaves too little room for the offset at the trained codes (up to 28; signoff/pending
// cal_h1_range); at code 10 the offset bench (benches/offset.tcl) calibrates and measures the trimmed offsets.
// The minimum, not CAL_H1 itself: where the trained h1 is below CAL_H1 the pass reaches it anyway, and the trim
// is then found with the h1 current in use in the slicer's ports (the trim's gain and the h1 steps' asymmetry
// as in use); only the pins whose h1 the trim cannot carry are moved. The H1 registers are not written: the
// outputs take the trained codes again when busy falls. The clamp follows the registers combinationally (a
// write to H1 or CAL_H1 during the calibration takes effect at once); started from the end of tap training
// the H1 registers hold the trained codes from the cycle busy rises. h2 is not touched. The model
// (model/pinmodel.py) decides sign(offset + trim - tap(h1, h1_sign) + noise) with cal_en = 1.
// h1_sign is 1 outside calibration and in the pass-A phases, 0 in the pass-B phases (rx_byte registers it).
//
// Widths: h1 H1_BITS a pin (the parameter of rx_byte), CAL_H1 the same; trim sign + 5-bit magnitude (+-31
// steps) is trim_dac's code; crossings in half steps -62 .. +62 (7 bits signed); S, the ones at t and t - 1,
// 0 .. 112 (7 bits, not kept: a lane keeps where its unit's crossing lies, 2 bits, S > 2 half and the majority,
// 1 bit each); S_DECIDE's cycle 3 bits (0 .. 4); 16 bits of time-out reach 524 us at 125 MHz; lat (4 bits) up
// to 15 cycles of loop; nwords (3 bits) 1 to 7 words, that is 8 to 56 decisions a step, so that one noisy
// decision does not stop the sweep.
// Storage: per unit the step's count and the one before (6 + 6 bits), the pass-A crossing (7), done and armed
// (2); per lane (four) the crossing's place, pass A's choice and the majority (4); per slicer finished and fail
// (2); the codes found are kept in the TRIM registers (regs), not here.
module offset_cal #(
    parameter int H1_BITS = 6
) (
    input  logic         clk,
    input  logic         rst_n,        // synchronous, active low
    input  logic         start,        // one-cycle pulse
    input  logic [15:0]  timeout_lim,  // cycles a phase may take
    input  logic [3:0]   lat,          // cycles from a trim change to its first word at din
    input  logic [2:0]   nwords,       // words counted a step (0 is taken as 1)
    input  logic [127:0] din,          // the eight pins' gearbox words, pin p at [16p +: 16]
    input  logic [8*H1_BITS-1:0] h1_reg, // the H1 registers (the trained codes), pin p at [H1_BITS p +: H1_BITS]
    input  logic [H1_BITS-1:0]   cal_h1, // CAL_H1: the clamp
    output logic         busy,
    output logic         done,         // set at the end, cleared by start
    output logic         timeout,      // a phase ended by the time-out (sticky until start)
    output logic [31:0]  fail,         // slicer 4p+k not calibrated (sticky until start)
    output logic         load,         // one cycle, the end (the slicers not calibrated cleared: tw_en)
    output logic         cal_en,
    output logic         fsel,
    output logic         fval,
    output logic         h1_sign,      // the h1 sign the DQ bits take (1 outside calibration)
    output logic [8*H1_BITS-1:0] h1,   // busy: min(h1_reg, cal_h1) per pin; else h1_reg
    output logic [31:0]  ovr,          // slicer j (4p+k) sees the sweep's code or 0, not its TRIM register
    output logic [31:0]  swp,          //   the sweep's code, t_code (else 0)
    output logic [5:0]   t_code,       // the sweep's code {sign, magnitude}
    output logic [31:0]  tw_en,        // write slicer j's TRIM register this cycle: its code found, or 0 at load
    output logic [23:0]  tw_code       //   with lane (j / 2) mod 4's code {sign, magnitude} at [6i +: 6] (below)
);
    typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_MEAS, S_DECIDE, S_PHEND, S_FINISH} state_t;
    state_t st;

    // The decisions of a phase are counted per pin and parity, 16 side by side, and decided four units a cycle
    // (four lanes, two stages: five cycles of S_DECIDE a step): unit u = 2p + q (q 0: the even
    // bits, slicers 0 and 1; q 1: the odd bits, slicers 2 and 3) serves slicer 4p + 2q + phase[1], the one of
    // the pin and parity that the phase sweeps. A slicer's done and armed flags and its pass-A crossing are
    // needed only while its two passes run (phases 0 and 1 for slicers 0 and 2, phases 2 and 3 for 1 and 3), so
    // they are kept per unit; the finished and the fail flags per slicer. The codes held are written into the
    // TRIM registers (regs) when found (tw_en, tw_code), which the slicers see while they are held (ovr 0).
    logic [1:0]  phase;           // [1]: 0 slicers 0 and 2 (fval 1), 1 slicers 1 and 3 (fval 0); [0]: pass B
    logic signed [5:0] t;         // the sweep's signed trim, -31 .. +31
    logic [3:0]  cnt;
    logic [15:0] tmo;
    logic [15:0] dn_u, armed_u;   // per unit, this pass: done; has seen a majority of 0
    logic [31:0] fin;             // per slicer: both passes done, the midpoint set
    logic signed [6:0] ca [16];   // per unit: pass A's crossing, half steps
    logic [5:0]  acc [16];        // per unit: ones among pin p's even (q 0) or odd (q 1) decisions in this step
    logic [5:0]  prv [16];        // the same at the step before
    logic [2:0]  nw;
    logic [5:0]  half;            // majority 1 when acc > 4 nwords
    logic        t_sign;
    logic [4:0]  t_mag;
    logic [31:0] active, elig, dn;
    logic [15:0] elig_u;
    logic [15:0] fnow;            // per unit: its pass's change this cycle (S_DECIDE)
    logic [2:0]  dg;              // S_DECIDE's cycle, 0 .. 4: group dg's S taken (dg < 4), group dg - 1 decided
    logic [1:0]  dg2;             //   (dg > 0), four units a group (units 4 g .. 4 g + 3)
    logic        pass_b;

    assign pass_b = phase[0];
    assign nw   = (nwords == 3'd0) ? 3'd1 : nwords;
    assign half = {1'b0, nw, 2'b00};
    assign t_sign = (t > 0);
    assign t_mag  = (t < 0) ? 5'(-t) : 5'(t);
    logic signed [5:0] tp;        // the code before t
    logic        tp_sign;
    logic [4:0]  tp_mag;
    assign tp      = t - 6'sd1;
    assign tp_sign = (tp > 0);
    assign tp_mag  = (tp < 0) ? 5'(-tp) : 5'(tp);

    // the slicers of this phase; in pass B those not flagged in pass A; a slicer's done flag is its unit's
    always_comb begin
        for (int p = 0; p < 8; p++)
            for (int k = 0; k < 4; k++) begin
                active[4*p+k] = ((k % 2) == 1) == phase[1];
                dn[4*p+k]     = active[4*p+k] && dn_u[2*p + k/2];
            end
        elig = pass_b ? (active & ~fail) : active;
        for (int u = 0; u < 16; u++) elig_u[u] = elig[2*u + 32'(phase[1])];
    end

    // the codes the slicers see (rx_byte: ovr ? (swp ? t_code : 0) : TRIM): while busy a done or finished slicer
    // keeps its code (its TRIM register, written when it was found), the slicers of the phase take the sweep,
    // the rest stay at the reset value; outside calibration every slicer its TRIM register
    assign ovr    = {32{busy}} & ~(dn | fin);
    assign swp    = elig;
    assign t_code = {t_sign, t_mag};

    assign cal_en  = busy;
    assign fsel    = busy;
    assign fval    = busy && !phase[1];
    assign h1_sign = !(busy && pass_b);

    // the h1 clamp (see the header)
    always_comb begin
        for (int p = 0; p < 8; p++)
            h1[H1_BITS*p +: H1_BITS] = (busy && h1_reg[H1_BITS*p +: H1_BITS] > cal_h1)
                                       ? cal_h1 : h1_reg[H1_BITS*p +: H1_BITS];
    end

    // ones among the even (q 0) and odd (q 1) bits of each pin's word
    logic [3:0] ones [16];
    always_comb begin
        for (int u = 0; u < 16; u++) begin
            ones[u] = 4'd0;
            for (int b = 0; b < 8; b++) ones[u] = ones[u] + 4'(din[16*(u/2) + 2*b + (u%2)]);
        end
    end

    // The decision of a step: four lanes, one group of four units a cycle, in two stages (S_DECIDE's five
    // cycles). Stage 1 (cycle dg, group dg) takes lane i's unit's S, the ones at t and t - 1, and registers what
    // the decision reads of it: dq, where the crossing lies (2c = 2t - dq: dq 2 when 4S > 5N, 0 when 4S < 3N,
    // else 1), sa, S > 2 half (pass A's code: t - 1 when set, else t), and maj, the step's majority. Stage 2
    // (cycle dg, group dg - 1) decides: the unit's change (fnow), its crossing c2 and its code.
    logic [6:0] s_c [4];
    logic [8:0] s4 [4];           // 4 S: four times the ones at t and t - 1
    logic [8:0] n3, n5;           // 3 N and 5 N, N = 8 nwords
    logic [1:0] dq [4];           // stage 1's results, per lane
    logic [3:0] sa_q, maj_q;
    logic signed [6:0] c2 [4];    // per lane: the crossing of unit 4 dg2 + i
    logic signed [6:0] t2, t2m1, t2m2;    // 2t, 2t - 1, 2t - 2, for every unit
    assign n3   = 9'(24 * nw);
    assign n5   = 9'(40 * nw);
    assign t2   = 7'(2 * t);
    assign t2m1 = t2 - 7'sd1;
    assign t2m2 = t2 - 7'sd2;
    assign dg2 = 2'(dg - 3'd1);
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            logic [3:0] ua;
            ua     = {dg[1:0], 2'(i)};
            s_c[i] = 7'(acc[ua]) + 7'(prv[ua]);
            s4[i]  = {s_c[i], 2'b00};
            c2[i]  = (dq[i] == 2'd2) ? t2m2 : ((dq[i] == 2'd0) ? t2 : t2m1);
        end
        for (int u = 0; u < 16; u++)
            fnow[u] = (st == S_DECIDE) && dg != 3'd0 && (2'(u / 4) == dg2) && elig_u[u] && !dn_u[u] && maj_q[u % 4]
                      && armed_u[u];
    end

    // round((c_A + c_B) / 2) from the half-step crossings, half away from zero as the bench's Tcl round(), as
    // sign and magnitude: s = 2c_A + 2c_B, magnitude (|s| + 2) >> 2 (within 31: |s| is at most 124), sign 1 when
    // s is positive and the magnitude not 0
    function automatic logic [5:0] midpoint(input logic signed [6:0] a, input logic signed [6:0] b);
        logic signed [7:0] s;
        logic [7:0] m;
        s = 8'(a) + 8'(b);
        m = ((s < 0) ? 8'(-s) : 8'(s)) + 8'd2;
        m = m >> 2;
        if (m > 8'd31) m = 8'd31;
        return {(s > 0) && (m != 8'd0), 5'(m)};
    endfunction

    logic phase_done, timed_out;
    assign phase_done = ((dn_u & elig_u) == elig_u);
    assign timed_out  = (tmo >= timeout_lim);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            phase   <= 2'd0;
            t       <= -6'sd31;
            cnt     <= 4'd0;
            tmo     <= 16'd0;
            dn_u    <= 16'd0;
            armed_u <= 16'd0;
            fin     <= 32'd0;
            dg      <= 3'd0;
            busy    <= 1'b0;
            done    <= 1'b0;
            timeout <= 1'b0;
            fail    <= 32'd0;
            load    <= 1'b0;
        end else begin
            load <= 1'b0;
            if (st != S_IDLE && st != S_PHEND && st != S_FINISH && tmo != 16'hFFFF)
                tmo <= tmo + 16'd1;
            case (st)
                S_IDLE: if (start) begin
                    busy    <= 1'b1;
                    done    <= 1'b0;
                    timeout <= 1'b0;
                    fail    <= 32'd0;
                    dn_u    <= 16'd0;
                    armed_u <= 16'd0;
                    fin     <= 32'd0;
                    phase   <= 2'd0;
                    t       <= -6'sd31;
                    cnt     <= 4'd0;
                    tmo     <= 16'd0;
                    st      <= S_SETTLE;
                end
                S_SETTLE: begin
                    if (phase_done || timed_out) st <= S_PHEND;
                    else if (cnt >= lat) begin
                        cnt <= 4'd0;
                        st  <= S_MEAS;
                    end else cnt <= cnt + 4'd1;
                end
                S_MEAS: begin
                    if (timed_out) st <= S_PHEND;
                    else if (cnt + 4'd1 >= 4'(nw)) begin
                        cnt <= 4'd0;
                        st  <= S_DECIDE;
                    end else cnt <= cnt + 4'd1;
                end
                S_DECIDE: begin
                    // stage 2: the units of group dg - 1
                    for (int u = 0; u < 16; u++)
                        if (dg != 3'd0 && 2'(u / 4) == dg2 && elig_u[u] && !dn_u[u]) begin
                            if (maj_q[u % 4]) begin
                                if (armed_u[u]) begin
                                    dn_u[u] <= 1'b1;
                                    if (pass_b) fin[2*u + 32'(phase[1])] <= 1'b1;
                                end
                            end else begin
                                armed_u[u] <= 1'b1;
                            end
                        end
                    dg <= (dg == 3'd4) ? 3'd0 : dg + 3'd1;
                    // after the last group, the next step: from +31 back to -31 for the slicers not done; only the
                    // time-out ends that
                    if (dg == 3'd4) begin
                        if (t == 6'sd31) begin
                            t <= -6'sd31;
                            armed_u <= 16'd0;       // a new sweep must see a 0 again before its change
                        end else t <= t + 6'sd1;
                        st <= S_SETTLE;
                        if (phase_done) st <= S_PHEND;
                        if (timed_out)  st <= S_PHEND;
                    end
                end
                S_PHEND: begin
                    // a phase ends when all its slicers are done, or by the time-out
                    if (!phase_done) begin
                        timeout <= 1'b1;
                        fail    <= fail | (elig & ~dn);
                    end
                    if (phase == 2'd3) st <= S_FINISH;
                    else begin
                        phase   <= phase + 2'd1;
                        dn_u    <= 16'd0;           // the next pass starts afresh
                        armed_u <= 16'd0;
                        t       <= -6'sd31;
                        cnt     <= 4'd0;
                        tmo     <= 16'd0;
                        st      <= S_SETTLE;
                    end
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

    // Registers with no reset, each written before it is read: the step's counts (cleared in S_SETTLE), stage 1's
    // results (read by stage 2 a cycle later), the
    // step before (read only from a pass's second step on, where armed can be set) and the pass-A crossing (read
    // in pass B of the slicers that passed A).
    always_ff @(posedge clk) begin
        if (st == S_SETTLE)
            for (int u = 0; u < 16; u++) acc[u] <= 6'd0;
        if (st == S_MEAS)
            for (int u = 0; u < 16; u++) acc[u] <= acc[u] + 6'(ones[u]);
        if (st == S_DECIDE) begin
            // stage 1 (its results read by stage 2 the next cycle only)
            for (int i = 0; i < 4; i++) begin
                dq[i]    <= (s4[i] > n5) ? 2'd2 : ((s4[i] < n3) ? 2'd0 : 2'd1);
                sa_q[i]  <= s_c[i] > 7'({half, 1'b0});
                maj_q[i] <= acc[{dg[1:0], 2'(i)}] > half;
            end
            for (int u = 0; u < 16; u++) begin
                if (dg == 3'd4) prv[u] <= acc[u];   // stage 1 has read the step before of every group
                if (fnow[u] && !pass_b) ca[u] <= c2[u % 4];
            end
        end
    end

    // the codes found, into the TRIM registers: at a unit's change its slicer's (2u + phase[1], unit u = 2p + q
    // serving slicer 4p + 2q + phase[1]) code, pass A the nearer of the two codes either side of the change,
    // pass B the midpoint; at load 0 into every slicer not calibrated (a pass failed)
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            logic [3:0] ua;
            ua = {dg2, 2'(i)};
            if (load)          tw_code[6*i +: 6] = 6'd0;
            else if (pass_b)   tw_code[6*i +: 6] = midpoint(ca[ua], c2[i]);
            else if (sa_q[i])  tw_code[6*i +: 6] = {tp_sign, tp_mag};
            else               tw_code[6*i +: 6] = {t_sign, t_mag};
        end
        for (int j = 0; j < 32; j++)
            tw_en[j] = (fnow[j/2] && (j % 2) == 32'(phase[1])) || (load && !fin[j]);
    end
endmodule
