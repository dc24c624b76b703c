// Test input of tests/logic/test_synth.tcl (written for it): an instance of a module that does not exist.
module bad_unknown (input logic a, output logic y);
    no_such_module u_x (.a(a), .y(y));
endmodule
