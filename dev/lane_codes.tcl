# lane_codes.tcl: the transistor lane's PRBS run (benches/lane.tcl, parts 3 and 4) at codes given by hand, on
# a corner whose lane bench has run: what the DFE buys on the transistors (the taps at 0 beside the logic's).
# A development script, not a sign-off bench: the lane bench itself always runs the logic's codes.
#
#   tclsh dev/lane_codes.tcl RUNDIR CODES.json OUTDIR      (from the project's root)
#
# RUNDIR: a lane bench's corner folder of a finished run (build/signoff/lane/spec/lane/CORNER, named by its
# corner: its header.spice, whose .param lines give VDD and VDDQ, cells.spice, params.json); CODES.json: a codes file as benches/train_pin.py writes it (h1,
# h2, trim_sign, trim_mag, vref, strobe, h1_sign, slip), edited by hand; OUTDIR: a new folder for the decks.
# The procedures are the lane bench's own (benches/lane.tcl sourced as a library): the model's conditioned
# eye at those codes (model/lanecmp.py), then the whole lane on transistors, PRBS7 with the two neighbours,
# 254 bits compared at the pipeline's latency. Prints the lane bench's figure lines (errors, bits,
# inner_eye_mv, model_error_pct, energy_pj_per_bit) and exits 1 on any failure, as the bench does.
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh dev/lane_codes.tcl RUNDIR CODES.json OUTDIR"
    exit 2
}
lassign $argv rundir codesfile outdir
foreach f [list [file join $rundir header.spice] [file join $rundir cells.spice] [file join $rundir params.json] $codesfile] {
    if {![file readable $f]} { puts stderr "lane_codes: missing file $f"; exit 1 }
}
if {[file exists $outdir]} { puts stderr "lane_codes: $outdir exists (give a new folder)"; exit 1 }
set fh [open [file join $rundir header.spice]]; set head [read $fh]; close $fh
if {![regexp -line {^\.param vddq=(\S+)} $head -> vddq]} { puts stderr "lane_codes: no .param vddq in header.spice"; exit 1 }
if {![regexp -line {^\.param vdd=(\S+)} $head -> vdd]} { puts stderr "lane_codes: no .param vdd in header.spice"; exit 1 }
file mkdir $outdir
set ::env(SIGNOFF_HEADER) [file normalize [file join $rundir header.spice]]
set ::env(SIGNOFF_NETLIST) [file normalize [file join $rundir cells.spice]]
set ::env(SIGNOFF_DIR) [file normalize $outdir]
set ::env(SIGNOFF_VDDQ) $vddq
set ::env(SIGNOFF_VDD) $vdd
set ::env(SIGNOFF_CORNER) [file tail [file normalize $rundir]]
set ::lane_library 1
source [file join [pwd] benches lane.tcl]

set params [file normalize [file join $rundir params.json]]
set dir [file normalize $outdir]
if {[catch {
    lassign [lane::model_compare $dir $params [file normalize $codesfile]] codes mc
    puts "lane_codes: codes h1 [dict get $codes h1], h2 [dict get $codes h2], trims [dict get $codes trim_sign] / [dict get $codes trim_mag], VREF [dict get $codes vref], strobe [dict get $codes strobe], slip [dict get $codes slip]; the model: strobe [format %+.1f [dict get $mc phase_ps]] ps from the pulse centre, conditioned eye [format %.1f [dict get $mc eye_mv]] mV (model figure)"
    set delta [expr {[dict get $mc cursor_ps] * 1e-12}]
    lassign [lane::prbs $dir $codes $delta] errors nbits lat eye eye0 eye1 epb p near tail
    set merr [lane::model_error_pct [dict get $mc eye_mv] [expr {$eye * 1e3}]]
} msg]} {
    puts stderr "lane_codes: $msg"
    exit 1
}
puts "errors = $errors"
puts "bits = $nbits"
puts "inner_eye_mv = [format %.2f [expr {$eye * 1e3}]]"
puts "model_error_pct = [format %.2f $merr]"
puts "energy_pj_per_bit = [format %.3f [expr {$epb * 1e12}]]"
