// Test input of tests/logic/test_synth.tcl (written for it): a signal never read and a value cut to a narrower
// width, which the Verilator lint must find; yosys builds it.
module bad_lint (input logic clk, input logic [7:0] a, output logic [3:0] y);
    logic [7:0] spare;
    assign spare = a;
    always_ff @(posedge clk) y <= a;
endmodule
