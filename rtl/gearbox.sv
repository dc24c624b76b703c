// gearbox: 8:16 for one pin; 8-bit words at 250 MHz in (the deserialiser's word clock), 16-bit words at
// 125 MHz out.
//
// Clock crossing: clk125 = clk250 / 2 with rising edges aligned (one source, related clocks; no synchroniser).
// In the clk250 domain a two-word shift register takes din at every edge (w0 the newest, w1 the one before).
// At each clk125 edge the output register takes {w0, w1}: both were written at the clk250 edge half a clk125
// period earlier (4 ns of setup, a full clk250 period) and change again only at this same edge, so the crossing
// is an ordinary single-edge path between related clocks with a same-edge hold check, timed by the flow.
// Which two 250 MHz words pair up is fixed by the clock phase alone: the word sampled at a clk250 edge that
// coincides with a clk125 edge is the low (earlier) byte, the one sampled at the next, mid-cycle edge the high
// byte. dout bit 0 is the earliest bit (din bit 0 of the earlier word).
// Widths: 8 bits in is deser28's word (q0 .. q7), 16 out the logic's word at 125 MHz.
module gearbox (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        rst_n,    // synchronous, active low, in both domains
    input  logic [7:0]  din,
    output logic [15:0] dout
);
    logic [7:0] w0, w1;

    always_ff @(posedge clk250) begin
        if (!rst_n) begin
            w0 <= 8'd0;
            w1 <= 8'd0;
        end else begin
            w0 <= din;
            w1 <= w0;
        end
    end

    always_ff @(posedge clk125) begin
        if (!rst_n) dout <= 16'd0;
        else        dout <= {w0, w1};
    end
endmodule
