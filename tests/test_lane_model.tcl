# test_lane_model.tcl: known answers for the lane bench's side of its comparison with the model
# (benches/lane.tcl: lane::lanecmp_parse, lane::model_error_pct).
#   tclsh tests/test_lane_model.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
set ::lane_library 1
cd $root
source [file join $root benches lane.tcl]

set good {lanecmp code h1 9
lanecmp code h2 3
lanecmp code vref 30
lanecmp code strobe 12
lanecmp code h1_sign 1
lanecmp code slip 1
lanecmp code trim_sign 0 1 0 1
lanecmp code trim_mag 1 2 3 4
lanecmp cursor_ps 1523.5
lanecmp phase_ps -12.25
lanecmp eye_mv 201.5
lanecmp eye_after_0_mv 210
lanecmp eye_after_1_mv 201.5
lanecmp eye_before_edge_mv 238.0
lanecmp sample_gain 0.87
lanecmp sample_pull_mv 2.7
lanecmp bits 254}
lassign [lane::lanecmp_parse $good 254] c r
check "lanecmp parse: the trims in slicer order" {dict get $c trim_mag} {1 2 3 4}
check "lanecmp parse: the strobe code" {dict get $c strobe} 12
near "lanecmp parse: the cursor" {dict get $r cursor_ps} 1523.5 1e-9
near "lanecmp parse: the eye" {dict get $r eye_mv} 201.5 1e-9
fails "lanecmp parse: a bit count other than the lane's" {lane::lanecmp_parse $good 256} "*254 bits*"
fails "lanecmp parse: an unparsed line" {lane::lanecmp_parse "$good\nlanecmp eye_mv = 3" 254} "*unparsed*"
fails "lanecmp parse: a non-finite value" {lane::lanecmp_parse [string map {"eye_mv 201.5" "eye_mv nan"} $good] 254} "*finite*"
fails "lanecmp parse: the eye missing" {lane::lanecmp_parse [string map {"lanecmp eye_mv 201.5\n" ""} $good] 254} "*no eye_mv*"
fails "lanecmp parse: three trims" {lane::lanecmp_parse [string map {"trim_mag 1 2 3 4" "trim_mag 1 2 3"} $good] 254} "*trim_mag*"
check "lanecmp parse: the slip" {dict get $c slip} 1
fails "lanecmp parse: the slip missing" {lane::lanecmp_parse [string map {"lanecmp code slip 1\n" ""} $good] 254} "*slip*"
fails "lanecmp parse: the strobe code missing" {lane::lanecmp_parse [string map {"lanecmp code strobe 12\n" ""} $good] 254} "*strobe*"

# |model - lane| / lane, in percent: 180 against 200 is 10 %, 220 against 200 also 10 % (both orders);
# 200 against 180 is 11.1 % (the lane's eye is the reference, not the model's)
near "model error: model below the lane" {lane::model_error_pct 180 200} 10.0 1e-9
near "model error: model above the lane" {lane::model_error_pct 220 200} 10.0 1e-9
near "model error: the lane is the reference" {lane::model_error_pct 200 180} 11.1111 1e-3
near "model error: a factor of 2 is 100 %" {lane::model_error_pct 400 200} 100.0 1e-9
fails "model error: a closed lane eye" {lane::model_error_pct 10 -5} "*closed*"
fails "model error: garbled" {lane::model_error_pct 1x 200} "*not a number*"

done
