// Test input of tests/logic/test_synth.tcl (written for it): a latch, which the synthesis check must find.
module bad_latch (input logic en, input logic d, output logic q);
    always_comb if (en) q = d;
endmodule
