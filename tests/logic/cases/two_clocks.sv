// Test input of tests/logic/test_synth.tcl (written for it): two clocks, as rx_byte's read FIFO has them: a
// two-flip-flop chain on the falling edge of wclk, cleared asynchronously, and one flip-flop on clk that takes it.
module two_clocks (input logic clk, input logic wclk, input logic arst_n, input logic d, output logic q);
    logic [1:0] s;
    always_ff @(negedge wclk or negedge arst_n) begin
        if (!arst_n) s <= 2'b00;
        else         s <= {s[0], d};
    end
    always_ff @(posedge clk) q <= s[1];
endmodule
