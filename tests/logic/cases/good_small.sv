// Test input of tests/logic/test_synth.tcl (written for it): a clean flip-flop and mux, no problem to find.
module good_small (input logic clk, input logic rst_n, input logic s, input logic a, input logic b,
                   output logic q);
    always_ff @(posedge clk) begin
        if (!rst_n) q <= 1'b0;
        else        q <= s ? a : b;
    end
endmodule
