// offset_cal: two-sign offset calibration of the 32 slicers of the byte (four a pin), with a time-out and a
// failure flag.
//
// What it does. With cal_en = 1 the DQ bit joins gm_deg's two input dividers (zero input at the slicers, the pad left at VDDQ), so each slicer decides on its own offset, its trim and
// its h1 current, which stays on the slicer's ports at the trained code: the +h1 slicers' threshold is +h1, the
// -h1 slicers' -h1 with h1_sign = 1 (the sign in use), and the other way round with h1_sign = 0 (the DQ bit's one
// h1 sign pin swaps all four). A single pass would cancel h1 along with the offset. So every slicer is found twice,
// once at each h1 sign, and its trim is the middle of the two crossings, where h1 cancels and the asymmetric part
// of h1 (its jkn and jkp steps differ) goes into the trim, so that the +h1 and -h1 thresholds sit symmetrically
// about the slicer's own zero. The offset bench (benches/offset.tcl) runs the same algorithm on the transistors.
// Four phases, each a sweep: the pick is forced (fsel = 1)
//   phase 0: fval = 1 (slicers 0 and 2, even and odd +h1 slicers), pass A: h1_sign = 1
//   phase 1: fval = 1, pass B: h1_sign = 0
//   phase 2: fval = 0 (slicers 1 and 3), pass A: h1_sign = 1
//   phase 3: fval = 0, pass B: h1_sign = 0
// the 16 slicers of a phase side by side. In a phase the trim code steps, as a signed value t = (sign ? +mag :
// -mag), from the most negative (-31) to the most positive (+31). At each step it waits lat cycles (the loop from
// the trim code to the gearbox word), then counts the slicer's decisions over nwords words (8 decisions a word:
// the pin's even or odd bits) and takes the majority. A slicer's pass is done at the first step whose majority is 1
// after a step whose majority was 0 (the decision's change, as the bench's first value V deciding 1). Its crossing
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
// stuck therefore fails, and the rest of the byte is still calibrated. At the end, done = 1 and load = 1 for one
// cycle with the results on trim_sign and trim_mag (regs takes them into the trim registers).
//
// Start condition and order (a choice the analog offset bench mirrors): start comes from regs, either from the
// command bit CTRL.cal_go or, with the mode bit MODE.cal_after_train = 1 (its reset value), from the end of tap
// training. The order of the byte's training is: tap training first, with the trims at their reset value (the
// full sequence clears them when it starts); then this calibration, with h1 and h2 held at the trained codes
// (this block does not touch them). The trim is so found with the h1 current at its trained value in the
// slicer's ports, where the trim's gain is what it is in use. The model (model/pinmodel.py) decides
// sign(offset + trim - tap(h1, h1_sign) + noise) with cal_en = 1.
// h1_sign is 1 outside calibration and in the pass-A phases, 0 in the pass-B phases (rx_byte registers it).
//
// Widths: trim sign + 5-bit magnitude (+-31 steps) is trim_dac's code; crossings in half steps -62 .. +62 (7 bits
// signed); 16 bits of time-out reach 524 us at 125 MHz; lat (4 bits) up to 15 cycles of loop; nwords (3 bits) 1
// to 7 words, that is 8 to 56 decisions a step, so that one noisy decision does not stop the sweep.
module offset_cal (
    input  logic         clk,
    input  logic         rst_n,        // synchronous, active low
    input  logic         start,        // one-cycle pulse
    input  logic [15:0]  timeout_lim,  // cycles a phase may take
    input  logic [3:0]   lat,          // cycles from a trim change to its first word at din
    input  logic [2:0]   nwords,       // words counted a step (0 is taken as 1)
    input  logic [127:0] din,          // the eight pins' gearbox words, pin p at [16p +: 16]
    output logic         busy,
    output logic         done,         // set at the end, cleared by start
    output logic         timeout,      // a phase ended by the time-out (sticky until start)
    output logic [31:0]  fail,         // slicer 4p+k not calibrated (sticky until start)
    output logic         load,         // one cycle: take trim_sign, trim_mag into the registers
    output logic         cal_en,
    output logic         fsel,
    output logic         fval,
    output logic         h1_sign,      // the h1 sign the DQ bits take (1 outside calibration)
    output logic [31:0]  trim_sign,    // slicer 4p+k at bit 4p+k
    output logic [159:0] trim_mag      // slicer 4p+k at [5(4p+k) +: 5]
);
    typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_MEAS, S_DECIDE, S_PHEND, S_FINISH} state_t;
    state_t st;

    logic [1:0]  phase;           // [1]: 0 slicers 0 and 2 (fval 1), 1 slicers 1 and 3 (fval 0); [0]: pass B
    logic signed [5:0] t;         // the sweep's signed trim, -31 .. +31
    logic [3:0]  cnt;
    logic [15:0] tmo;
    logic [31:0] dn, armed;       // per slicer, this pass: done; has seen a majority of 0
    logic [31:0] fin;             // per slicer: both passes done, the midpoint set
    logic [31:0] fz_sign;
    logic [159:0] fz_mag;
    logic signed [6:0] ca [32];   // pass A's crossing, half steps
    logic [5:0]  acc_e [8];       // ones among the even (odd) decisions of pin p in this step
    logic [5:0]  acc_o [8];
    logic [5:0]  prv_e [8];       // the same at the step before
    logic [5:0]  prv_o [8];
    logic [2:0]  nw;
    logic [5:0]  half;            // majority 1 when acc > 4 nwords
    logic        t_sign;
    logic [4:0]  t_mag;
    logic [31:0] active, elig;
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

    // the slicers of this phase; in pass B those not flagged in pass A
    always_comb begin
        for (int p = 0; p < 8; p++)
            for (int k = 0; k < 4; k++)
                active[4*p+k] = ((k % 2) == 1) == phase[1];
        elig = pass_b ? (active & ~fail) : active;
    end

    // the codes the slicers see: a done or finished slicer keeps its code, the slicers of the phase take the
    // sweep, the rest stay at the reset value
    always_comb begin
        for (int j = 0; j < 32; j++) begin
            if (busy && (dn[j] || fin[j])) begin
                trim_sign[j]       = fz_sign[j];
                trim_mag[5*j +: 5] = fz_mag[5*j +: 5];
            end else if (busy && elig[j]) begin
                trim_sign[j]       = t_sign;
                trim_mag[5*j +: 5] = t_mag;
            end else if (!busy && fin[j]) begin
                trim_sign[j]       = fz_sign[j];
                trim_mag[5*j +: 5] = fz_mag[5*j +: 5];
            end else begin
                trim_sign[j]       = 1'b0;
                trim_mag[5*j +: 5] = 5'd0;
            end
        end
    end

    assign cal_en  = busy;
    assign fsel    = busy;
    assign fval    = busy && !phase[1];
    assign h1_sign = !(busy && pass_b);

    // ones among the even and odd bits of each pin's word
    logic [3:0] ones_e [8];
    logic [3:0] ones_o [8];
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            ones_e[p] = 4'd0;
            ones_o[p] = 4'd0;
            for (int b = 0; b < 8; b++) begin
                ones_e[p] = ones_e[p] + 4'(din[16*p + 2*b]);
                ones_o[p] = ones_o[p] + 4'(din[16*p + 2*b + 1]);
            end
        end
    end

    // the crossing of this step's change in half steps, per pin and parity (see the header), and the midpoint
    logic [8:0] s4 [8][2];        // 4 S: four times the ones at t and t - 1
    logic [8:0] n3, n5;           // 3 N and 5 N, N = 8 nwords
    logic signed [6:0] c2 [8][2];
    assign n3 = 9'(24 * nw);
    assign n5 = 9'(40 * nw);
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            s4[p][0] = {(7'(acc_e[p]) + 7'(prv_e[p])), 2'b00};
            s4[p][1] = {(7'(acc_o[p]) + 7'(prv_o[p])), 2'b00};
            for (int q = 0; q < 2; q++) begin
                if (s4[p][q] > n5)      c2[p][q] = 7'(2 * t) - 7'sd2;
                else if (s4[p][q] < n3) c2[p][q] = 7'(2 * t);
                else                    c2[p][q] = 7'(2 * t) - 7'sd1;
            end
        end
    end
    // round((c_A + c_B) / 2) from the half-step crossings, half away from zero as the bench's Tcl round():
    // (2c_A + 2c_B + 2) >>> 2 for a sum of 0 or more, its mirror below; within -31 .. +31
    function automatic logic signed [5:0] midpoint(input logic signed [6:0] a, input logic signed [6:0] b);
        logic signed [8:0] s, r;
        s = 9'(a) + 9'(b);
        if (s >= 9'sd0) r = (s + 9'sd2) >>> 2;
        else            r = -((-s + 9'sd2) >>> 2);
        if (r > 9'sd31) r = 9'sd31;
        if (r < -9'sd31) r = -9'sd31;
        return 6'(r);
    endfunction

    logic phase_done, timed_out;
    assign phase_done = ((dn & elig) == elig);
    assign timed_out  = (tmo >= timeout_lim);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            phase   <= 2'd0;
            t       <= -6'sd31;
            cnt     <= 4'd0;
            tmo     <= 16'd0;
            dn      <= 32'd0;
            armed   <= 32'd0;
            fin     <= 32'd0;
            fz_sign <= 32'd0;
            fz_mag  <= 160'd0;
            busy    <= 1'b0;
            done    <= 1'b0;
            timeout <= 1'b0;
            fail    <= 32'd0;
            load    <= 1'b0;
            for (int j = 0; j < 32; j++) ca[j] <= 7'sd0;
            for (int p = 0; p < 8; p++) begin
                acc_e[p] <= 6'd0;
                acc_o[p] <= 6'd0;
                prv_e[p] <= 6'd0;
                prv_o[p] <= 6'd0;
            end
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
                    dn      <= 32'd0;
                    armed   <= 32'd0;
                    fin     <= 32'd0;
                    phase   <= 2'd0;
                    t       <= -6'sd31;
                    cnt     <= 4'd0;
                    tmo     <= 16'd0;
                    st      <= S_SETTLE;
                end
                S_SETTLE: begin
                    for (int p = 0; p < 8; p++) begin
                        acc_e[p] <= 6'd0;
                        acc_o[p] <= 6'd0;
                    end
                    if (phase_done || timed_out) st <= S_PHEND;
                    else if (cnt >= lat) begin
                        cnt <= 4'd0;
                        st  <= S_MEAS;
                    end else cnt <= cnt + 4'd1;
                end
                S_MEAS: begin
                    for (int p = 0; p < 8; p++) begin
                        acc_e[p] <= acc_e[p] + 6'(ones_e[p]);
                        acc_o[p] <= acc_o[p] + 6'(ones_o[p]);
                    end
                    if (timed_out) st <= S_PHEND;
                    else if (cnt + 4'd1 >= 4'(nw)) begin
                        cnt <= 4'd0;
                        st  <= S_DECIDE;
                    end else cnt <= cnt + 4'd1;
                end
                S_DECIDE: begin
                    for (int p = 0; p < 8; p++) begin
                        for (int k = 0; k < 4; k++) begin
                            if (elig[4*p+k] && !dn[4*p+k]) begin
                                if (((k < 2) ? acc_e[p] : acc_o[p]) > half) begin
                                    if (armed[4*p+k]) begin
                                        dn[4*p+k] <= 1'b1;
                                        if (!pass_b) begin
                                            ca[4*p+k] <= c2[p][k / 2];
                                            if (7'((k < 2) ? acc_e[p] : acc_o[p]) + 7'((k < 2) ? prv_e[p] : prv_o[p])
                                                    > 7'({half, 1'b0})) begin
                                                fz_sign[4*p+k]         <= tp_sign;
                                                fz_mag[5*(4*p+k) +: 5] <= tp_mag;
                                            end else begin
                                                fz_sign[4*p+k]         <= t_sign;
                                                fz_mag[5*(4*p+k) +: 5] <= t_mag;
                                            end
                                        end else begin
                                            fin[4*p+k] <= 1'b1;
                                            fz_sign[4*p+k] <= midpoint(ca[4*p+k], c2[p][k / 2]) > 6'sd0;
                                            fz_mag[5*(4*p+k) +: 5] <=
                                                (midpoint(ca[4*p+k], c2[p][k / 2]) < 6'sd0)
                                                    ? 5'(-midpoint(ca[4*p+k], c2[p][k / 2]))
                                                    : 5'(midpoint(ca[4*p+k], c2[p][k / 2]));
                                        end
                                    end
                                end else begin
                                    armed[4*p+k] <= 1'b1;
                                end
                            end
                        end
                    end
                    for (int p = 0; p < 8; p++) begin
                        prv_e[p] <= acc_e[p];
                        prv_o[p] <= acc_o[p];
                    end
                    // the next step: from +31 back to -31 for the slicers not done; only the time-out ends that
                    if (t == 6'sd31) begin
                        t <= -6'sd31;
                        armed <= armed & ~elig;     // a new sweep must see a 0 again before its change
                    end else t <= t + 6'sd1;
                    st <= S_SETTLE;
                    if (phase_done) st <= S_PHEND;
                    if (timed_out)  st <= S_PHEND;
                end
                S_PHEND: begin
                    // a phase ends when all its slicers are done, or by the time-out
                    if (!phase_done) begin
                        timeout <= 1'b1;
                        fail    <= fail | (elig & ~dn);
                    end
                    if (phase == 2'd3) st <= S_FINISH;
                    else begin
                        phase <= phase + 2'd1;
                        dn    <= dn & ~elig;        // the next pass of these slicers starts afresh
                        armed <= armed & ~elig;
                        t     <= -6'sd31;
                        cnt   <= 4'd0;
                        tmo   <= 16'd0;
                        st    <= S_SETTLE;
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
endmodule
