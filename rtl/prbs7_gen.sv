// prbs7_gen: PRBS7 (x^7 + x^6 + 1) on 16-bit words at 125 MHz.
//
// The register holds the last seven bits of the stream, state[6] the oldest (b[n-7]) and state[0] the newest
// (b[n-1]); each bit is b[n] = b[n-7] xor b[n-6], shifted in at state[0]. This is the convention of the lane's
// PRBS source (the stream the DRAM bench model sends): seed 7'h7F gives 0000001000001100 first.
// word is the next 16 bits from the present state, bit 0 the earliest; with adv = 1 the state moves on by those
// 16 bits at the clock edge; with load = 1 the state takes seed (load wins).
// Widths: 7 bits of state is the polynomial's order; 16 bits a word is the gearbox's output word at 125 MHz.
// Used by prbs7_chk as its reference once it has locked.
module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,     // synchronous, active low: state to 7'h7F
    input  logic        load,
    input  logic [6:0]  seed,
    input  logic        adv,
    output logic [15:0] word,
    output logic [6:0]  state
);
    logic [6:0] next_state;

    // the next 16 bits from state r, bit 0 the earliest, and the state after them: {state, word}
    function automatic logic [22:0] step16(input logic [6:0] r);
        logic [6:0]  s;
        logic [15:0] w;
        s = r;
        w = 16'd0;
        for (int i = 0; i < 16; i++) begin
            w[i] = s[6] ^ s[5];
            s    = {s[5:0], w[i]};
        end
        return {s, w};
    endfunction

    assign {next_state, word} = step16(state);

    always_ff @(posedge clk) begin
        if (!rst_n)     state <= 7'h7F;
        else if (load)  state <= seed;
        else if (adv)   state <= next_state;
    end
endmodule
