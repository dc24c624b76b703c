# test_dfe_core_memory.tcl: known answers for the slicer-memory bench's search and arithmetic
# (benches/blocks/dfe_core_memory.tcl), with no ngspice: a mock pair of phases whose
# thresholds move with the decisions and levels of the slots before, and with a held h2 sign.
#   tclsh tests/test_dfe_core_memory.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::mem_no_main 1
source [file join $root benches blocks dfe_core_memory.tcl]

# The mock: phase p's measured slicer has threshold base(p) + own x d[s-2] (its own last
# decision) + other x d[s-1] (the other phase's last) + third x d[s-3] + tog x (d[s-3] != d[s-2])
# + isi1 x lev[s-1] + isi2 x lev[s-2] + isi3 x lev[s-3] (the levels of the slots before) +
# h2 x (2 sign - 1) (the held h2 sign, which takes effect LAG slots after the slot it was set
# after); its partner decides the same unless split (then the partner always decides 0).
# failk K: every K-th prime that lies 0.7 A or more above its threshold comes out 0 on both
# slicers (a prime that came out wrong; mk(nfail) counts them).
proc mock_new {args} {
    global mk
    array unset mk
    array set mk {base0 0 base1 0 own 0 other 0 third 0 tog 0 isi1 0 isi2 0 isi3 0 h2 0 lag 0 split 0 failk 0}
    foreach {k v} $args {
        if {![info exists mk($k)]} { error "mock: no option $k" }
        set mk($k) $v
    }
    set mk(pend0) {}; set mk(pend1) {}
    set mk(last) -1; set mk(sign) 1; set mk(signfrom) 0; set mk(oldsign) 1
    set mk(nhigh) 0; set mk(nfail) 0; set mk(nsign) 0
}
proc mock_setlev {p lv} { set ::mk(pend$p) $lv }
proc mock_setsign {s} {
    global mk
    set mk(oldsign) [mock_sign_at [expr {$mk(last) + 1}]]
    set mk(sign) $s
    set mk(signfrom) [expr {$mk(last) + 1 + $mk(lag)}]
    incr mk(nsign)
}
proc mock_sign_at {s} {
    global mk
    return [expr {$s >= $mk(signfrom) ? $mk(sign) : $mk(oldsign)}]
}
proc mock_decide {s} {
    global mk
    set p [expr {$s % 2}]
    set lv $mk(pend$p)
    if {$lv eq ""} { error "mock: no level for slot $s" }
    set mk(lev$s) $lv
    set t $mk(base$p)
    foreach {k n} {own 2 other 1 third 3} {
        set j [expr {$s - $n}]
        if {[info exists mk(dec$j)] && $mk(dec$j)} { set t [expr {$t + $mk($k)}] }
    }
    set a [expr {$s - 3}]; set b [expr {$s - 2}]
    if {[info exists mk(dec$a)] && [info exists mk(dec$b)] && $mk(dec$a) != $mk(dec$b)} { set t [expr {$t + $mk(tog)}] }
    foreach {k n} {isi1 1 isi2 2 isi3 3} {
        set j [expr {$s - $n}]
        if {[info exists mk(lev$j)]} { set t [expr {$t + $mk($k) * $mk(lev$j)}] }
    }
    set t [expr {$t + $mk(h2) * (2 * [mock_sign_at $s] - 1)}]
    set mk(th$s) $t
    set d [expr {$lv > $t ? 1 : 0}]
    if {$mk(failk) > 0 && $lv - $t >= 0.7 * $mem::prime} {
        incr mk(nhigh)
        if {$mk(nhigh) % $mk(failk) == 0} { set d 0; incr mk(nfail) }
    }
    set mk(dec$s) $d
    set mk(last) $s
    return [list $d [expr {$mk(split) ? 0 : $d}]]
}
# the memory mode's figures on the mock (gain 0.5)
proc mock_parts {args} {
    mock_new {*}$args
    lassign [mem::drive mock_setlev mock_decide 0.0] fd n
    return [mem::parts [mem::thresholds $fd] 0.5]
}

# --- the memory mode: each history term alone, with its sign, at the slicer input (gain 0.5)
# memory alone (no level part): +5 mV own, +3 mV other, -2 mV b[n-3] at the pad
set r [mock_parts base0 1.3e-3 base1 -0.7e-3 own 5e-3 other 3e-3 third -2e-3]
near "mock: own decision part, slicer 0 (2.5 mV at the input)" {dict get $r 0 own} 2.5e-3 0.1e-3
near "mock: own decision part, slicer 2" {dict get $r 1 own} 2.5e-3 0.1e-3
near "mock: other decision part, slicer 2 (1.5 mV)" {dict get $r 1 other} 1.5e-3 0.1e-3
near "mock: other decision part, slicer 0" {dict get $r 0 other} 1.5e-3 0.1e-3
near "mock: the b\[n-3\] part, slicer 0 (-1 mV, its sign kept)" {dict get $r 0 h2sign} -1.0e-3 0.1e-3
near "mock: the b\[n-3\] part, slicer 2" {dict get $r 1 h2sign} -1.0e-3 0.1e-3
near "mock: no level part" {dict get $r 0 own_level} 0.0 0.1e-3
near "mock: no level part of b\[n-3\]" {dict get $r 1 h2sign_level} 0.0 0.1e-3
# the h2 sign's change from b[n-3] to b[n-2] (+4 mV at the pad when they differ): a 1 at b[n-2]
# or at b[n-3] in a history of 0s makes them differ, so both terms hold it; the other phase's does not
set r [mock_parts base0 0.2e-3 base1 0.5e-3 tog 4e-3 other -3e-3]
near "mock: b\[n-3\] against b\[n-2\]: the h2 sign's term (2 mV)" {dict get $r 0 h2sign} 2.0e-3 0.1e-3
near "mock: the own term holds the change as well" {dict get $r 1 own} 2.0e-3 0.1e-3
near "mock: the other phase's term does not (-1.5 mV)" {dict get $r 1 other} -1.5e-3 0.1e-3
# a level part alone (5 % of the slot before, 1 % of two before, 3 % of three before, pad to pad): no memory
set r [mock_parts base0 0.4e-3 base1 0.9e-3 isi1 0.05 isi2 0.01 isi3 0.03]
near "mock: levels alone give no own decision part" {dict get $r 0 own} 0.0 0.1e-3
near "mock: levels alone give no other decision part" {dict get $r 1 other} 0.0 0.1e-3
near "mock: levels alone give no b\[n-3\] decision part" {dict get $r 1 h2sign} 0.0 0.1e-3
# other prime 2A = 40 mV higher -> 2 mV higher threshold (5 %) -> 1 mV at the input
near "mock: the other prime's level part (5 % of 2A, times the gain)" {dict get $r 0 other_level} 1.0e-3 0.1e-3
near "mock: the raw other shift holds the level part" {dict get $r 0 other_raw} 1.0e-3 0.1e-3
near "mock: the own prime's level part (1 % of 2A, times the gain)" {dict get $r 1 own_level} 0.2e-3 0.1e-3
near "mock: the b\[n-3\] prime's level part (3 % of 2A, times the gain)" {dict get $r 0 h2sign_level} 0.6e-3 0.1e-3
# both, opposite signs: the decision parts come back with their signs
set r [mock_parts own -4e-3 other 2e-3 third 1.2e-3 isi1 0.04 isi2 -0.02 isi3 0.02]
near "mock: a negative own part" {dict get $r 0 own} -2.0e-3 0.1e-3
near "mock: the other part beside a level part" {dict get $r 1 other} 1.0e-3 0.1e-3
near "mock: the b\[n-3\] part beside a level part" {dict get $r 0 h2sign} 0.6e-3 0.1e-3
near "mock: the raw other shift is decision plus level" {dict get $r 1 other_raw} [expr {1.0e-3 + 0.5 * 0.04 * 0.04}] 0.1e-3
# a prime that came out wrong does not count: every third prime above its threshold comes out 0,
# so that count's history is all 0s (its threshold 5 mV lower); counted, it would pull the ramp
set r [mock_parts own 5e-3 other 3e-3 third -2e-3 failk 3]
check "mock: primes did come out wrong" {expr {$mk(nfail) > 5}} 1
near "mock: with wrong primes left out, the own part (2.5 mV)" {dict get $r 0 own} 2.5e-3 0.1e-3
near "mock: with wrong primes left out, the other part (1.5 mV)" {dict get $r 1 other} 1.5e-3 0.1e-3
near "mock: with wrong primes left out, the b\[n-3\] part (-1 mV)" {dict get $r 0 h2sign} -1.0e-3 0.1e-3
fails "mock: primes that do not come out as asked never count" {mock_parts split 1} "*did not find the threshold*"
fails "mock: a prime that always comes out wrong never counts" {mock_parts own 5e-3 failk 1} "*did not find the threshold*"

# --- the h2 tap in the loop: the sign at the edge is b[n-2] (an own term of 2 h2 at code C) and
# held by the bench (h2 x (2 sign - 1)); both per slicer at the input, gain 0.5 (loop) and 0.6 (held)
proc mock_loop {args} {
    mock_new {*}$args
    set c [mem::conditions loop]
    lassign [mem::drive mock_setlev mock_decide [mem::predictions $c 5 1] {} $c] fd n
    return [mem::thresholds $fd]
}
proc mock_held {args} {
    mock_new {*}$args
    set c [mem::conditions held]
    lassign [mem::drive mock_setlev mock_decide [mem::predictions $c 5 0] mock_setsign $c] fd n
    return [mem::thresholds $fd]
}
# loop: h2 6 mV at the pad (own 12 mV) beside a level part; held: 5 mV at the pad, the sign
# taking effect 5 slots after it is set (after the two guards and four primes: the count, two
# slots after the guards, follows it)
set tl [mock_loop base0 1e-3 base1 -2e-3 own 12e-3 isi2 0.02 other 1e-3]
set th [mock_held base0 1e-3 base1 -2e-3 h2 5e-3 lag 5 isi2 0.02 other 1e-3]
check "held: the sign was set at frame boundaries" {expr {$mk(nsign) > 4}} 1
set dv [mem::delivery $tl 0.5 $th 0.6]
near "delivery: the loop's h2, slicer 0 (half the own decision part: 3 mV)" {dict get $dv 0 loop} 3.0e-3 0.05e-3
near "delivery: the held h2, slicer 2 (5 mV x 0.6)" {dict get $dv 1 held} 3.0e-3 0.05e-3
near "delivery: the ratio (100 %)" {dict get $dv 1 ratio} 1.0 0.03
set th [mock_held base0 1e-3 base1 -2e-3 h2 8e-3 lag 1]
set dv [mem::delivery $tl 0.5 $th 0.5]
near "delivery: 3 of 4 mV delivered (75 %)" {dict get $dv 0 ratio} 0.75 0.03
# without the guards the count at lag 5 takes the sign before the switch: the held value is lost
set mem::guards 0
set th [mock_held h2 5e-3 lag 5]
check "held: no guards, a sign that lags 5 slots comes out wrong (the guards are what the test above holds)" {expr {abs(0.5 * ([dict get $th 0 hs1] - [dict get $th 0 hs0]) - 5e-3) > 1e-3 || abs(0.5 * ([dict get $th 1 hs1] - [dict get $th 1 hs0]) - 5e-3) > 1e-3}} 1
set mem::guards 2
# the arithmetic on known thresholds
set tl {0 {base 0.0 own1 10e-3 ownlv -1e-3} 1 {base 1e-3 own1 9e-3 ownlv 1e-3}}
set th {0 {hs1 5e-3 hs0 -5e-3} 1 {hs1 6e-3 hs0 -4e-3}}
set dv [mem::delivery $tl 0.5 $th 0.5]
near "delivery: loop = g ((T1 - T0) - (T0 - Tlv)) / 2" {dict get $dv 0 loop} 2.25e-3 1e-12
near "delivery: held = g (Ths1 - Ths0) / 2" {dict get $dv 0 held} 2.5e-3 1e-12
near "delivery: ratio, slicer 2" {dict get $dv 1 ratio} 0.8 1e-9
check "delivery: the lower ratio is the worst" {lindex [mem::delivery_worst $dv] 0} 1
check "delivery: the other order" {lindex [mem::delivery_worst {0 {ratio 0.7 loop 1 held 2} 1 {ratio 0.9 loop 1 held 2}}] 0} 0
check "delivery: the worst's figures" {dict get [lindex [mem::delivery_worst {0 {ratio 0.95 loop 1 held 2} 1 {ratio 0.85 loop 3 held 4}}] 1] loop} 3
fails "delivery: a held tap of the wrong sign" {mem::delivery $tl 0.5 {0 {hs1 -5e-3 hs0 5e-3} 1 {hs1 6e-3 hs0 -4e-3}} 0.5} "*not positive*"
fails "delivery: a missing held threshold" {mem::delivery $tl 0.5 {0 {hs1 5e-3} 1 {hs1 6e-3 hs0 -4e-3}} 0.5} "*no threshold 0 hs0*"
fails "delivery: a garbled held threshold" {mem::delivery $tl 0.5 {0 {hs1 x hs0 0} 1 {hs1 6e-3 hs0 -4e-3}} 0.5} "*not a number*"
fails "delivery: a missing loop threshold" {mem::delivery {0 {base 0 own1 1e-3} 1 {base 0 own1 0 ownlv 0}} 0.5 $th 0.5} "*no threshold 'ownlv'*"
fails "delivery: a garbled gain" {mem::delivery $tl 0.5 $th -1} "*not a positive number*"
fails "delivery: a garbled ratio" {mem::delivery_worst {0 {ratio x} 1 {ratio 0.9}}} "*not a number*"
fails "held: a frame that holds the sign with no way to set it" {mock_new; mem::drive mock_setlev mock_decide 0.0 {} [mem::conditions held]} "*sets none*"
check "predictions: the loop's own 1 raises, its 0s lower" {dict map {c v} [mem::predictions [mem::conditions loop] 10 1] {format %.4f $v}} {base -0.0110 own1 0.0110 ownlv -0.0110}
check "predictions: the held signs" {dict map {c v} [mem::predictions [mem::conditions held] 2 0] {format %.4f $v}} {hs1 0.0022 hs0 -0.0022}

# --- the speed segment: its counted levels lie the overdrive (5 mV at the input, 10 mV at the
# pad with the gain 0.5) beyond the threshold of the history they follow; the mock's clock to q
# is 200 ps rising and 230 ps falling at that distance, and garbage elsewhere
proc mock_measure {s p dir} {
    global mk
    set dist [expr {$mk(lev$s) - $mk(th$s)}]
    set want [expr {$dir eq "rise" ? 10e-3 : -10e-3}]
    if {abs($dist - $want) > 0.2e-3} { return -1 }
    return [expr {$dir eq "rise" ? 200e-12 : 230e-12}]
}
proc mock_speed_with {measure args} {
    mock_new {*}$args
    lassign [mem::drive mock_setlev mock_decide 0.0] fd n
    return [mem::speed mock_setlev mock_decide $measure [mem::thresholds $fd] 0.5 $n]
}
proc mock_speed {args} { return [mock_speed_with mock_measure {*}$args] }
set r [mock_speed base0 1.3e-3 base1 -0.7e-3 own 5e-3 other 3e-3 third 1e-3]
near "speed: rising, slicer 0, at the base threshold plus the overdrive" {dict get $r 0 rise} 200e-12 1e-15
near "speed: falling, slicer 2, at the after-1 threshold less the overdrive" {dict get $r 1 fall} 230e-12 1e-15
fails "speed: a clock to q out of range fails" {
    mock_new
    lassign [mem::drive mock_setlev mock_decide 0.0] fd n
    mem::speed mock_setlev mock_decide {apply {{s p d} {return 0.97e-9}}} [mem::thresholds $fd] 0.5 $n
} "*not between 0 and 950 ps*"
# the clock to q is read after the next slot has run (a q later than the slot's stop is seen)
proc mock_measure_late {s p dir} {
    if {$::mk(last) != $s + 1} { return -1 }
    return [mock_measure $s $p $dir]
}
set r [mock_speed_with mock_measure_late own 5e-3]
near "speed: read after the next slot" {dict get $r 0 fall} 230e-12 1e-15
fails "speed: a prime that came out wrong fails" {
    mock_new own 5e-3
    lassign [mem::drive mock_setlev mock_decide 0.0] fd n
    set ::mk(failk) 1
    mem::speed mock_setlev mock_decide mock_measure [mem::thresholds $fd] 0.5 $n
} "*did not come out as asked*"

# --- the arithmetic: known thresholds (pad, V), gain 0.5
set th {0 {base 1.0e-3 own1 6.0e-3 ownlv 0.5e-3 oth1 4.0e-3 othlv -1.0e-3 h2s1 0.0 h2slv 1.5e-3}
        1 {base 0.0 own1 1.0e-3 ownlv 0.0 oth1 0.0 othlv 0.0 h2s1 0.0 h2slv 0.0}}
set r [mem::parts $th 0.5]
near "parts: own = g ((T1 - T0) - (T0 - Tlv))" {dict get $r 0 own} 2.25e-3 1e-12
near "parts: other" {dict get $r 0 other} 0.5e-3 1e-12
near "parts: b\[n-3\], a negative part" {dict get $r 0 h2sign} -0.25e-3 1e-12
near "parts: own raw" {dict get $r 0 own_raw} 2.5e-3 1e-12
near "parts: other level" {dict get $r 0 other_level} 1.0e-3 1e-12
near "parts: b\[n-3\] level" {dict get $r 0 h2sign_level} -0.25e-3 1e-12
check "parts: the loop's terms alone" {lsort [dict keys [dict get [mem::parts {0 {base 0 own1 1 ownlv 0} 1 {base 0 own1 1 ownlv 0}} 0.5 [mem::terms loop]] 0]]} {own own_level own_raw}
check "worst: the larger magnitude of the two slicers, sign kept" {format %.4g [mem::worst {0 {own -3e-3} 1 {own 2e-3}} own]} -0.003
check "worst: the other order" {format %.4g [mem::worst {0 {own 2e-3} 1 {own -3e-3}} own]} -0.003
check "worst: positive larger" {format %.4g [mem::worst {0 {own 1e-3} 1 {own 4e-3}} own]} 0.004
fails "parts: a missing condition" {mem::parts {0 {base 0 own1 0 ownlv 0 oth1 0 othlv 0 h2s1 0} 1 {base 0 own1 0 ownlv 0 oth1 0 othlv 0 h2s1 0 h2slv 0}} 0.5} "*no threshold 'h2slv'*"
fails "parts: a missing phase" {mem::parts {0 {base 0 own1 0 ownlv 0 oth1 0 othlv 0 h2s1 0 h2slv 0}} 0.5} "*no thresholds for phase 1*"
fails "parts: a garbled threshold" {mem::parts {0 {base x own1 0 ownlv 0 oth1 0 othlv 0 h2s1 0 h2slv 0} 1 {base 0 own1 0 ownlv 0 oth1 0 othlv 0 h2s1 0 h2slv 0}} 0.5} "*not a number*"
fails "parts: a garbled gain" {mem::parts $th 0} "*not a positive number*"
fails "drive: garbled decisions" {mem::drive mock_setlev {apply {{s} {return {1 x}}}} 0.0} "*garbled decisions*"

# --- the frames: four primes and the count, guards where the sign is held; odd lengths
check "layout: memory frames of 5, no guards" {mem::layout [mem::conditions memory]} {0 5}
check "layout: the held sign's frames of 7 (two guards)" {mem::layout [mem::conditions held]} {2 7}
fails "layout: a prime that is not -3, -1 or 1" {mem::layout {a {-1 -1 2 -1}}} "*not -3, -1 or 1*"
fails "layout: a held sign that is not 0 or 1" {mem::layout {a {-1 -1 -1 -1 2}}} "*not 0 or 1*"
fails "layout: a condition of three primes" {mem::layout {a {-1 -1 -1}}} "*not four primes*"
fails "layout: an even frame" {set mem::guards 1; mem::layout [mem::conditions held]} "*even*"
set mem::guards 2
check "roles: warm-up, then prime b\[n-4\] .. b\[n-1\], count" {lmap s {7 8 9 10 11 12 13} {lindex [mem::role $s 8 0 5] 0}} {w 0 1 2 3 4 0}
check "roles: two guards first where the sign is held" {lmap s {8 9 10 14 15} {lindex [mem::role $s 8 2 7] 0}} {g g 0 4 g}
check "roles: the frame's first slot" {lindex [mem::role 13 8 0 5] 1} 13
check "phases: the counts alternate" {lmap s {12 17 22 27} {mem::phase $s}} {0 1 0 1}
check "references: the conditions with every prime -A" {list [mem::refs [mem::conditions memory]] [mem::refs [mem::conditions held]]} {base {hs1 hs0}}
fails "references: none" {mem::refs {a {-1 1 -1 -1}}} "*none with every prime -A*"
fails "conditions: an unknown variant" {mem::conditions nope} "*not memory, loop or held*"

# --- the deck: unroll_mux added with its h2 sign on the h2 DAC, the q wires at 5 fF, clocks saved
# (on the lines of thr::deck's deck that the bench edits, so that the test needs no kit files)
rename thr::deck thr_deck_real
proc thr::deck {title signs} {
    set l {"* t" "xh2 h2sg h2sgb vss h2c0 h2c1 h2c2 h2c3 h2c4 h2c5 sump sumn ib_h2 vdd vss tap_dac"}
    foreach k {0 1 2 3} { lappend l "cw_q$k q$k 0 10f" }
    lappend l ".save v(tnow) v(q0)" ".end"
    return $l
}
set env(SIGNOFF_VDD) 1.2
set dk [mem::deck test]
check "deck: one unroll_mux, picking by the decisions" {llength [lsearch -all -regexp $dk {^xmux q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss unroll_mux$}]} 1
check "deck: the h2 DAC's sign from dh2" {llength [lsearch -all -regexp $dk {^xh2 dh2 dh2b }]} 1
check "deck: q wires at 5 fF" {llength [lsearch -all -regexp $dk {^cw_q[0-3] q[0-3] 0 5f$}]} 4
check "deck: fsel held at 0" {lsearch -inline -regexp $dk {^v_fsel }} "v_fsel fsel_s 0 dc 0"
check "deck: the clocks saved" {regexp {v\(clke\) v\(clko\)} [lsearch -inline -regexp $dk {^\.save }]} 1
check "deck: the deck ends once" {list [lindex $dk end] [llength [lsearch -all -exact $dk .end]]} {.end 1}
check "deck: the measured outputs" {set mem::qnodes} {q0 q2}
proc thr::deck {title signs} { return {"* t" "xh2 h2sg h2sgb vss c0 tap_dac" ".save v(x)" ".end"} }
fails "deck: a deck without the q wire loads fails" {mem::deck test} "*q wire loads were not found*"
proc thr::deck {title signs} { return {"* t" "cw_q0 q0 0 10f" ".end"} }
fails "deck: a deck without the h2 DAC fails" {mem::deck test} "*h2 DAC's line was not found*"
proc thr::deck {title signs} { return {"* t" "xeq a b c dq_eq" ".save v(x)" ".end"} }
check "deck: the equaliser subcircuit is taken as it is, its outputs probed" {list [llength [mem::deck test]] $mem::qnodes} {4 {xeq.s0 xeq.s2}}
proc thr::deck {title signs} { return {"* t" "xmux a b unroll_mux" ".save v(x)" ".end"} }
fails "deck: unroll_mux outside dq_eq fails" {mem::deck test} "*outside dq_eq*"
# the h2 loop closed (argument loop) and the h2 code (h2code=N) on an equaliser deck
proc thr::deck {title signs} {
    return {"* t" "v_h2c0 h2c0_s 0 dc 0" "v_h2c1 h2c1_s 0 dc 0" "v_h2c2 h2c2_s 0 dc 0" "v_h2sg h2sg_s 0 dc {vdd}" "r_h2sg h2sg_s h2sg 1k" "v_h2sgb h2sgb_s 0 dc 0" "r_h2sgb h2sgb_s h2sgb 1k" "xeq pad vref h2sg h2sgb de do dh2 dh2b vdd vss dq_eq" "cl_dh2 dh2 0 7.3f" "cl_dh2b dh2b 0 7.3f" ".save v(x)" ".end"}
}
mem::args {loop h2code=5}
set dk [mem::deck test]
check "loop: the equaliser's h2 sign inputs on dh2, dh2b" {lsearch -inline -regexp $dk {^xeq }} "xeq pad vref dh2 dh2b de do dh2 dh2b vdd vss dq_eq"
check "loop: the bench's sign sources and stand-in loads gone" {llength [lsearch -all -regexp $dk {^(v_h2sg|r_h2sg|v_h2sgb|r_h2sgb|cl_dh2|cl_dh2b) }]} 0
check "h2code=5: bits 0 and 2 high, bit 1 low" {lmap k {0 1 2} {lsearch -inline -regexp $dk "^v_h2c$k "}} {{v_h2c0 h2c0_s 0 dc {vdd}} {v_h2c1 h2c1_s 0 dc 0} {v_h2c2 h2c2_s 0 dc {vdd}}}
mem::args {}
check "no arguments: the h2 sign held, code 0" {list [llength [lsearch -all -regexp [mem::deck test] {^v_h2sg }]] [lsearch -inline -regexp [mem::deck test] {^v_h2c0 }]} {1 {v_h2c0 h2c0_s 0 dc 0}}
proc thr::deck {title signs} { return {"* t" "v_h2sg h2sg_s 0 dc {vdd}" "xeq pad vref h2sg h2sgb dq_eq" ".save v(x)" ".end"} }
mem::args loop
fails "loop: a deck whose h2 loop lines are not all there fails" {mem::deck test} "*changed 2 lines, not 7*"
proc thr::deck {title signs} { return {"* t" "xeq pad vref dq_eq" ".save v(x)" ".end"} }
fails "loop: an equaliser line without h2sg fails" {mem::deck test} "*no h2sg/h2sgb*"
mem::args h2code=4
proc thr::deck {title signs} { return {"* t" "v_h2c0 h2c0_s 0 dc 0" "xeq pad vref dq_eq" ".save v(x)" ".end"} }
fails "h2code: a code whose bits reach no line fails" {mem::deck test} "*set no code line*"
mem::args {}
fails "arguments: an unknown one fails" {mem::args {lop}} "*not loop, delivery or h2code*"
fails "arguments: a code out of range fails" {mem::args {h2code=64}} "*not loop, delivery or h2code*"
check "arguments: delivery at a code" {mem::args {delivery h2code=07}; list $mem::mode $mem::h2code $mem::loop} {delivery 7 0}
fails "arguments: delivery at code 0 fails" {mem::args {delivery}} "*needs h2code=1..63*"
fails "arguments: delivery with loop fails" {mem::args {delivery loop h2code=5}} "*not given with it*"
mem::args {}
check "arguments: none, the memory mode" {list $mem::mode $mem::h2code $mem::loop} {memory 0 0}
rename thr::deck {}
rename thr_deck_real thr::deck

done
