// gearbox: 8:16 for one pin, with the pin's bit slip; 8-bit words at 250 MHz in (the deserialiser's word clock),
// 16-bit words at 125 MHz out, twice: dout as the deserialiser gave them, dslip slipped by SLIP bits.
//
// Clock crossing: clk125 = clk250 / 2 with rising edges aligned (one source, related clocks; no synchroniser).
// In the clk250 domain a four-word shift register takes din at every edge (w0 the newest, w3 the oldest). At
// each clk125 edge the output registers take their bits from {w0, w1, w2, w3}: all four were written at clk250
// edges at least half a clk125 period earlier (4 ns of setup, a full clk250 period) and change again only at
// this same edge, so the crossing is an ordinary single-edge path between related clocks with a same-edge hold
// check, timed by the flow.
// Which two 250 MHz words pair up is fixed by the clock phase alone: the word sampled at a clk250 edge that
// coincides with a clk125 edge is the low (earlier) byte, the one sampled at the next, mid-cycle edge the high
// byte. dout bit 0 is the earliest bit (din bit 0 of the earlier word): dout = {w0, w1}, deserialiser bits 16j
// to 16j + 15 of word j.
// The bit slip: dslip bit i = deserialiser bit 16j - SLIP + i, taken from the 32 bits {w0, w1, w2, w3} (the
// word and the one before it): dslip = {w0, w1, w2, w3}[16 - SLIP +: 16]. SLIP 0: dslip = dout, no added
// latency; SLIP k: the word starts k bits earlier in the stream, so that words read k UI late (read_align's
// shift k) read aligned after it. A change of SLIP repeats (up) or drops (down) bits once, like a strobe step.
// dout (the deserialiser's own word boundary, whose even bits are clke's) feeds offset calibration, which
// tells the slicers apart by bit parity; dslip feeds the checkers and the read-alignment check.
// Widths: 8 bits in is deser28's word (q0 .. q7), 16 out the logic's word at 125 MHz, SLIP 4 bits (0 to 15,
// read_align's shifts).
module gearbox (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        rst_n,    // synchronous, active low, in both domains
    input  logic [7:0]  din,
    input  logic [3:0]  slip,     // clk125 domain (a register)
    output logic [15:0] dout,
    output logic [15:0] dslip
);
    logic [7:0]  w0, w1, w2, w3;
    logic [31:0] win;
    assign win = {w0, w1, w2, w3};

    always_ff @(posedge clk250) begin
        if (!rst_n) begin
            w0 <= 8'd0;
            w1 <= 8'd0;
            w2 <= 8'd0;
            w3 <= 8'd0;
        end else begin
            w0 <= din;
            w1 <= w0;
            w2 <= w1;
            w3 <= w2;
        end
    end

    always_ff @(posedge clk125) begin
        if (!rst_n) begin
            dout  <= 16'd0;
            dslip <= 16'd0;
        end else begin
            dout  <= {w0, w1};
            dslip <= win[5'd16 - 5'(slip) +: 16];
        end
    end
endmodule
