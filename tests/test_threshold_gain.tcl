# test_threshold_gain.tcl: known answers for the threshold library's operating points
# (benches/threshold.tcl: thr::op_at, thr::level_map, thr::gain), on a tiny deck of ideal
# elements run by ngspice in pipe mode (scripts/ngspice.tcl), whose maps follow by arithmetic
# (to the six digits that ngspice's echo gives):
#   the generator (a mux of le and lo, as the bench decks have it) drives the pad through
#   34 ohm against a 50 ohm termination to 1.2 V: pad = (50 gen + 34 x 1.2) / 84, so the pad
#   moves 50/84 = 0.5952 V a volt of the generator;
#   VREF from 0.8874 V (code 31 at VDDQ 1.2 V) through 200 ohm (no DC current);
#   the summing nodes of xeq: sump - sumn = 0.7 (pad - VREF) + 4 mV, a gain of 0.7 with an
#   offset, so that a gain read as d/u in place of the change of d over the change of u
#   reads 1.1 at +-10 mV and fails.
# Then a garbled or missing answer, a pad that does not move, a falling pad and a gain beyond
# the guard must fail, on the session's command stub answering as such a deck would.
#   tclsh tests/test_threshold_gain.tcl    (from the project's root; one ngspice at a time)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

set ::env(SIGNOFF_VDDQ) 1.2
set ::env(SIGNOFF_VDD) 1.2
set vr [expr {1.2 * (0.600 + 0.0045 * 31)}]
set tmp [file join $root build tests threshold_gain]
file delete -force $tmp
file mkdir $tmp

# the deck; GAIN and OFFSET of the summing nodes, SLOPE_SIGN -1 swaps the pad's drive (a
# generator that pulls the pad down)
proc write_deck {file gain offset {slope_sign 1}} {
    global vr
    set g [open $file w]
    puts $g "* known-answer deck of tests/test_threshold_gain.tcl (ideal elements only)"
    puts $g "vle le 0 dc [thr::fmt $vr]"
    puts $g "vlo lo 0 dc [thr::fmt $vr]"
    puts $g "vsel sel 0 dc 0"
    puts $g "bgen gen 0 v = v(lo) + (v(le) - v(lo)) * v(sel)"
    if {$slope_sign > 0} {
        puts $g "rgen gen pad 34"
    } else {
        puts $g "bneg genn 0 v = 2.4 - v(gen)"
        puts $g "rgen genn pad 34"
    }
    puts $g "rterm pad vtt 50"
    puts $g "vvtt vtt 0 dc 1.2"
    puts $g "vvref vref_s 0 dc [thr::fmt $vr]"
    puts $g "rvref vref_s vref 200"
    puts $g "cvref vref 0 2p"
    puts $g "xeq pad vref eqstub"
    puts $g ".subckt eqstub pad vref"
    puts $g "bsump sump 0 v = 0.9 + [expr {$gain / 2.0}] * (v(pad) - v(vref)) + $offset"
    puts $g "bsumn sumn 0 v = 0.9 - [expr {$gain / 2.0}] * (v(pad) - v(vref))"
    puts $g ".ends eqstub"
    puts $g ".end"
    close $g
    return $file
}
# the pad minus VREF for a generator level G (the deck's arithmetic)
proc pad_u {g} { global vr; return [expr {(50.0 * $g + 34.0 * 1.2) / 84.0 - $vr}] }

proc session {name gain offset {slope_sign 1}} {
    global tmp
    set run [file join $tmp $name]
    file mkdir $run
    set thr::prefix xeq
    set thr::level_a 1.0; set thr::level_b {}
    thr::open_session [write_deck [file join $run deck.sp] $gain $offset $slope_sign] $run
}

# --- the real session: the map first, as the offset bench takes them
session ideal 0.7 0.004
set g1 [expr {$vr - 40e-3}]
set a [runs "op_at: level 0 runs" {thr::op_at 0.0} {0 0}]
near "op_at: level 0 with the eq deck's map (the generator at VREF's source): the pad" {lindex $a 0} [pad_u $vr] 1e-6
near "op_at: and the summing nodes, 0.7 of it plus the 4 mV offset" {lindex $a 1} [expr {0.7 * [pad_u $vr] + 0.004}] 1e-6
set a [runs "op_at: level 12.3 mV runs" {thr::op_at 0.0123} {0 0}]
near "op_at: level 12.3 mV, the pad" {lindex $a 0} [pad_u [expr {$vr + 0.0123}]] 1e-6
near "op_at: level 12.3 mV, the summing nodes" {lindex $a 1} [expr {0.7 * [pad_u [expr {$vr + 0.0123}]] + 0.004}] 1e-6
set m [runs "level_map: runs on the ideal deck" {thr::level_map} {0 0}]
near "level_map: a = 84 / 50 (the pad follows 50/84 of the generator)" {lindex $m 0} 1.68 1e-5
near "level_map: b, the generator that puts the pad at VREF" {lindex $m 1} [expr {(84.0 * $vr - 34.0 * 1.2) / 50.0}] 1e-6
check "level_map: sets the library's map" {list [format %.4f $thr::level_a] [format %.5f $thr::level_b]} [list [format %.4f 1.68] [format %.5f [expr {(84.0 * $vr - 34.0 * 1.2) / 50.0}]]]
near "op_at through the map: a level of -7.5 mV puts the pad 7.5 mV below VREF" {lindex [thr::op_at -7.5e-3] 0} -7.5e-3 1e-6
near "op_at through the map: +23 mV" {lindex [thr::op_at 23e-3] 0} 23e-3 1e-6
near "gain: pad to summing nodes, 0.7 V/V" {thr::gain} 0.7 2e-4
near "gain: other step (25 mV)" {thr::gain 25e-3} 0.7 2e-4
# the levels are left at 0 (the pad at VREF) after it
set out [thr::cmd "op\nlet lx = v(pad) - v(vref)\necho @@lx \$&lx\ndestroy all"]
near "gain: leaves both levels at 0 (the pad at VREF)" {lindex [lsearch -inline -regexp $out {^@@lx }] 1} 0.0 1e-6
thr::close_session

# the gain before any map (the eq deck's own: the generator is VREF's source plus the level)
session unmapped 0.7 0.004
near "gain with the eq deck's 1:1 map: still 0.7 V/V" {thr::gain} 0.7 2e-4
thr::close_session

# a deck of gain 1.4 (twice the one above) reads 1.4: a doubled gain is not 0.7
session double 1.4 0.0
near "gain: a deck of twice the gain reads 1.4" {thr::gain} 1.4 4e-4
thr::close_session

# beyond the guard (0.1 to 2), both sides, and a negative gain (the summing nodes swapped)
session high 3.0 0.0
fails "gain: 3 V/V is outside the guard" {thr::gain} "*outside 0.1 to 2*"
thr::close_session
session negative -0.7 0.0
fails "gain: summing nodes swapped (-0.7) is outside the guard" {thr::gain} "*outside 0.1 to 2*"
thr::close_session
session falling 0.7 0.0 -1
fails "level_map: a pad that falls as the generator rises fails" {thr::level_map} "*outside 0.05 to 1.05*"
thr::close_session

# a missing answer: the summing nodes are not in the deck under that name
session missing 0.7 0.0
set thr::prefix xnone
fails "op_at: summing nodes missing from the deck fail" {thr::op_at 0.0} "threshold: ngspice: *"
set thr::prefix xeq
thr::close_session

# --- the session's command stub, answering as a deck would: garbled, short, missing answers
rename thr::cmd thr::cmd_real
set ::answer {}
proc thr::cmd {c} {
    if {[string match "op*" $c]} { return $::answer }
    return {}
}
set thr::level_a 1.0; set thr::level_b 0.0
set ::answer {{@@g 0.01 0.007}}
check "stub: an answer as the deck gives it" {thr::op_at 0.0} {0.01 0.007}
set ::answer {{@@g nan 0.007}}
fails "op_at: a NaN answer fails" {thr::op_at 0.0} "*no operating point read*"
set ::answer {{@@g 0.01}}
fails "op_at: a short answer fails" {thr::op_at 0.0} "*no operating point read*"
set ::answer {{@@g 0.01 0.007 0.2}}
fails "op_at: a long answer fails" {thr::op_at 0.0} "*no operating point read*"
set ::answer {{some other line}}
fails "op_at: no answer fails" {thr::op_at 0.0} "*no operating point read*"
set ::answer {}
fails "op_at: an empty answer fails" {thr::op_at 0.0} "*no operating point read*"
fails "level_map: no answer fails" {thr::level_map} "*no operating point read*"
fails "gain: no answer fails" {thr::gain} "*no operating point read*"
set ::answer {{@@g 0.01 0.007}}
fails "gain: a pad that does not move fails" {thr::gain} "*did not move*"
fails "level_map: a pad that does not move fails" {thr::level_map} "*did not follow*"
rename thr::cmd {}
rename thr::cmd_real thr::cmd

file delete -force $tmp
done
