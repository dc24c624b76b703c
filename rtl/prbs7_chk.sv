// prbs7_chk: PRBS7 checker on one pin's 16-bit words at 125 MHz; it locks, then counts errors.
//
// Unlocked, it predicts every received bit from the seven received before it (b[n] = b[n-7] xor b[n-6], the
// convention of prbs7_gen) and locks after LOCK_WORDS words in a row with no mispredicted bit and a nonzero
// history (an idle, all-zero stream satisfies the recurrence and must not lock). On locking, its prbs7_gen takes
// the last seven received bits as its state and from then on gives the expected word on its own, so an error
// in the received stream counts once (a self-synchronising check would count it three times) and a bad stretch
// does not disturb the count after it. It stays locked until relock (the engines ask for it at their start).
// A slip (the strobe stepped across a UI boundary, so the sampler dropped or repeated a bit: the stream goes on as
// a valid PRBS7 at another phase) would make every later word fail against the generator: so, locked, a word
// with errors against the generator whose self-synchronising check is clean (no mispredicted bit, nonzero
// history: the last 23 bits received are a PRBS7 stretch) reloads the generator from the received history, as
// the lock does. That word's errors are counted (the word at the slip itself has mispredicted bits and counts
// too), so a slip costs the one or two words around it and no more. A single bit in error always mispredicts in
// its own word, so it never reloads; all-0 words (zero history) and all-1 words (every bit mispredicted) never do.
// err_word: the errors of the last word (0 to 16); a word seen unlocked counts as 16, so that a pin that never
// locked never passes a search or a scan. err_total: errors counted while locked since the last clear or
// relock, saturating at 16'hFFFF; it follows the words by one cycle (a word's errors are registered, then
// added, for timing), and a clear or relock takes effect on the same words as without that cycle.
// Widths: 5 bits hold 0 to 16 errors a word; 16 bits of total serve the exact-count check and a long window.
module prbs7_chk #(
    parameter int LOCK_WORDS = 2
) (
    input  logic        clk,
    input  logic        rst_n,     // synchronous, active low
    input  logic [15:0] din,       // the gearbox's word, bit 0 the earliest
    input  logic        relock,    // drop lock and search again
    input  logic        clr,       // clear err_total
    output logic        locked,
    output logic [4:0]  err_word,
    output logic [15:0] err_total
);
    logic [6:0]  hist, hist_next;   // the last seven received bits, hist[6] the oldest
    logic        mispredict;        // a self-synchronising misprediction in din (any of its 16 bits)
    logic [1:0]  good;              // words in a row with none
    logic [15:0] expected;
    logic [4:0]  errs;
    logic        lock_now, resync;
    logic        tot_clr;           // the total, a cycle behind the words: clear it (relock or clr)
    logic [4:0]  tot_add;           //   or add these errors (a locked word's)
    logic [16:0] tot_sum;           //   the sum, its carry the saturation
    assign tot_sum = {1'b0, err_total} + 17'(tot_add);

    // self-synchronising check of word d after history r: {history after d, a bit mispredicted}
    function automatic logic [7:0] selfsync(input logic [6:0] r, input logic [15:0] d);
        logic [6:0] h;
        logic       m;
        h = r;
        m = 1'b0;
        for (int i = 0; i < 16; i++) begin
            if (d[i] != (h[6] ^ h[5])) m = 1'b1;
            h = {h[5:0], d[i]};
        end
        return {h, m};
    endfunction

    assign {hist_next, mispredict} = selfsync(hist, din);

    always_comb begin
        errs = 5'd0;
        for (int i = 0; i < 16; i++)
            if (din[i] != expected[i]) errs = errs + 5'd1;
    end

    assign lock_now = !locked && (!mispredict) && (hist_next != 7'd0)
                      && (good == 2'(LOCK_WORDS - 1));
    assign resync = locked && (errs != 5'd0) && (!mispredict) && (hist_next != 7'd0);

    prbs7_gen u_gen (
        .clk  (clk),
        .rst_n(rst_n),
        .load (lock_now | resync),
        .seed (hist_next),
        .adv  (locked),
        .word (expected),
        .state()
    );

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            hist      <= 7'd0;
            good      <= 2'd0;
            locked    <= 1'b0;
            err_word  <= 5'd16;
            err_total <= 16'd0;
            tot_clr   <= 1'b0;
            tot_add   <= 5'd0;
        end else begin
            hist <= hist_next;
            // the total: this word's clear or errors, taken one cycle later (a registered add)
            tot_clr <= relock || clr;
            tot_add <= (!relock && locked && !clr) ? errs : 5'd0;
            if (tot_clr)        err_total <= 16'd0;
            else if (tot_sum[16]) err_total <= 16'hFFFF;
            else                err_total <= tot_sum[15:0];
            if (relock) begin
                locked    <= 1'b0;
                good      <= 2'd0;
                err_word  <= 5'd16;
            end else if (!locked) begin
                err_word <= 5'd16;
                if (lock_now) begin
                    locked <= 1'b1;
                    good   <= 2'd0;
                end else if (!mispredict && hist_next != 7'd0) begin
                    good <= good + 2'd1;
                end else begin
                    good <= 2'd0;
                end
            end else begin
                err_word <= errs;
            end
        end
    end
endmodule
