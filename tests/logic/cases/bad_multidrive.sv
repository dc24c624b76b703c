// Test input of tests/logic/test_synth.tcl (written for it): a net with two drivers, which the check must find.
module bad_multidrive (input logic a, input logic b, output logic y);
    assign y = a;
    assign y = b;
endmodule
