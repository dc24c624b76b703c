// offset_cal: offset calibration of the 32 slicers of the byte (four a pin), with a time-out and a failure flag.
//
// What it does. With cal_en = 1 the pad is held at VREF, so each slicer decides on its own offset plus its trim.
// The pick is forced (fsel = 1): phase 0 with fval = 1 calibrates the +h1 slicers 0 (even bits) and 2 (odd
// bits) of every pin, phase 1 with fval = 0 the -h1 slicers 1 and 3; the 16 slicers of a phase run side by side.
// In a phase the trim code steps, as a signed value t = (sign ? +mag : -mag), from the most negative (-31) to
// the most positive (+31). At each step it waits lat cycles (the loop from the trim code to the gearbox word),
// then counts the slicer's decisions over nwords words (8 decisions a word: the pin's even or odd bits) and
// takes the majority. A slicer is done at the first step whose majority is 1 after a step whose majority was 0
// (the decision's change). Its trim stays at whichever of the two codes either side of the change lies nearer
// the point where the slicer says 1 half the time: the code of the change when the ones counted at the two
// codes add up to no more than the decisions of one step (8 nwords), the code before it otherwise. (Taking the
// first majority alone lands late: at the code just past the 50 % point a majority of 1 comes only about half
// the time, and the trim then often sits more than one step off.) A sweep that reaches +31 with slicers not
// done starts again from -31 for them (noise may have hidden the change), and only the time-out ends that:
// timeout_lim cycles after the phase began, the phase stops, timeout is set and every slicer of the phase not
// done is flagged in fail and left at the trim's reset value (sign 0, magnitude 0). A slicer whose offset lies beyond
// the trim range (its decision never changes) or that is stuck therefore fails, and the rest of the byte is
// still calibrated. At the end, done = 1 and load = 1 for one cycle with the results on trim_sign and trim_mag
// (regs takes them into the trim registers).
//
// Start condition and order (a choice the analog offset bench mirrors): start comes from regs, either from the
// command bit CTRL.cal_go or, with the mode bit MODE.cal_after_train = 1 (its reset value), from the end of tap
// training. The order of the byte's training is: tap training first, with the trims at their reset value (the
// full sequence clears them when it starts); then this calibration, with h1 and h2 held at the trained codes
// (this block does not touch them). The trim is so found with the h1 current at its trained value in the
// slicer's ports, where the trim's gain is what it is in use. The pad is held at VREF, so the analog side must
// keep the h1 offset itself out of the decision during cal_en (how is the DAC design's, and the offset bench
// follows the same steps: force the pick, hold the pad at VREF, step sign and magnitude from -31 to +31, find
// the first change of the majority from 0 to 1, keep the nearer of the two codes either side of it); the model
// decides sign(offset + trim + noise) with cal_en = 1.
//
// Widths: trim sign + 5-bit magnitude (+-31 steps) is trim_dac's code; 16 bits of time-out reach 524 us at
// 125 MHz; lat (4 bits) up to 15 cycles of loop; nwords (3 bits) 1 to 7 words, that is 8 to 56 decisions a
// step, so that one noisy decision does not stop the sweep.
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
    output logic [31:0]  trim_sign,    // slicer 4p+k at bit 4p+k
    output logic [159:0] trim_mag      // slicer 4p+k at [5(4p+k) +: 5]
);
    typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_MEAS, S_DECIDE, S_PHEND, S_FINISH} state_t;
    state_t st;

    logic        phase;           // 0: slicers 0 and 2 (fval 1), 1: slicers 1 and 3 (fval 0)
    logic signed [5:0] t;         // the sweep's signed trim, -31 .. +31
    logic [3:0]  cnt;
    logic [15:0] tmo;
    logic [31:0] dn, armed;       // per slicer: done; has seen a majority of 0
    logic [31:0] fz_sign;
    logic [159:0] fz_mag;
    logic [5:0]  acc_e [8];       // ones among the even (odd) decisions of pin p in this step
    logic [5:0]  acc_o [8];
    logic [5:0]  prv_e [8];       // the same at the step before
    logic [5:0]  prv_o [8];
    logic [2:0]  nw;
    logic [5:0]  half;            // majority 1 when acc > 4 nwords
    logic        t_sign;
    logic [4:0]  t_mag;
    logic [31:0] active;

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

    always_comb begin
        for (int p = 0; p < 8; p++)
            for (int k = 0; k < 4; k++)
                active[4*p+k] = ((k % 2) == 1) == phase;
    end

    // the codes the slicers see: a done slicer keeps its found code, the slicers of the phase take the sweep,
    // the rest stay at the reset value
    always_comb begin
        for (int j = 0; j < 32; j++) begin
            if (busy && dn[j]) begin
                trim_sign[j]      = fz_sign[j];
                trim_mag[5*j +: 5] = fz_mag[5*j +: 5];
            end else if (busy && active[j]) begin
                trim_sign[j]      = t_sign;
                trim_mag[5*j +: 5] = t_mag;
            end else if (!busy && dn[j]) begin
                trim_sign[j]      = fz_sign[j];
                trim_mag[5*j +: 5] = fz_mag[5*j +: 5];
            end else begin
                trim_sign[j]      = 1'b0;
                trim_mag[5*j +: 5] = 5'd0;
            end
        end
    end

    assign cal_en = busy;
    assign fsel   = busy;
    assign fval   = busy && !phase;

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

    logic phase_done, timed_out;
    assign phase_done = ((dn & active) == active);
    assign timed_out  = (tmo >= timeout_lim);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            phase   <= 1'b0;
            t       <= -6'sd31;
            cnt     <= 4'd0;
            tmo     <= 16'd0;
            dn      <= 32'd0;
            armed   <= 32'd0;
            fz_sign <= 32'd0;
            fz_mag  <= 160'd0;
            busy    <= 1'b0;
            done    <= 1'b0;
            timeout <= 1'b0;
            fail    <= 32'd0;
            load    <= 1'b0;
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
                    phase   <= 1'b0;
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
                            if (active[4*p+k] && !dn[4*p+k]) begin
                                if (((k < 2) ? acc_e[p] : acc_o[p]) > half) begin
                                    if (armed[4*p+k]) begin
                                        dn[4*p+k] <= 1'b1;
                                        if (7'((k < 2) ? acc_e[p] : acc_o[p]) + 7'((k < 2) ? prv_e[p] : prv_o[p])
                                                > 7'({half, 1'b0})) begin
                                            fz_sign[4*p+k]         <= tp_sign;
                                            fz_mag[5*(4*p+k) +: 5] <= tp_mag;
                                        end else begin
                                            fz_sign[4*p+k]         <= t_sign;
                                            fz_mag[5*(4*p+k) +: 5] <= t_mag;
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
                        armed <= armed & ~active;   // a new sweep must see a 0 again before its change
                    end else t <= t + 6'sd1;
                    st <= S_SETTLE;
                    if (phase_done) st <= S_PHEND;
                    if (timed_out)  st <= S_PHEND;
                end
                S_PHEND: begin
                    // a phase ends when all its slicers are done, or by the time-out
                    if (!phase_done) begin
                        timeout <= 1'b1;
                        fail    <= fail | (active & ~dn);
                    end
                    if (phase) st <= S_FINISH;
                    else begin
                        phase <= 1'b1;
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
