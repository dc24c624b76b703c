# test_dfe_core_memory.tcl: known answers for the slicer-memory bench's search and arithmetic
# (benches/blocks/dfe_core_memory.tcl), with no ngspice: a mock pair of phases whose
# thresholds move with their own previous decision, the other phase's last decision and the
# levels of the two slots before.
#   tclsh tests/test_dfe_core_memory.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::mem_no_main 1
source [file join $root benches blocks dfe_core_memory.tcl]

# The mock: phase p's measured slicer has threshold BASE(p) + OWN x (its previous decision) +
# OTHER x (the other phase's last decision) + ISI1 x (the level of the slot before) + ISI2 x
# (the level two slots before); its partner decides the same unless SPLIT (then the partner
# always decides 0).
proc mock_new {base0 base1 own other isi1 isi2 {split 0}} {
    global mk
    array unset mk
    array set mk [list base0 $base0 base1 $base1 own $own other $other isi1 $isi1 isi2 $isi2 split $split]
    set mk(pend0) {}; set mk(pend1) {}
}
proc mock_setlev {p lv} { set ::mk(pend$p) $lv }
proc mock_decide {s} {
    global mk
    set p [expr {$s % 2}]
    set lv $mk(pend$p)
    if {$lv eq ""} { error "mock: no level for slot $s" }
    set mk(lev$s) $lv
    set t $mk(base$p)
    foreach {k n} {own 2 other 1} {
        set j [expr {$s - $n}]
        if {[info exists mk(dec$j)] && $mk(dec$j)} { set t [expr {$t + $mk($k)}] }
    }
    foreach {k n} {isi1 1 isi2 2} {
        set j [expr {$s - $n}]
        if {[info exists mk(lev$j)]} { set t [expr {$t + $mk($k) * $mk(lev$j)}] }
    }
    set mk(th$s) $t
    set d [expr {$lv > $t ? 1 : 0}]
    set mk(dec$s) $d
    return [list $d [expr {$mk(split) ? 0 : $d}]]
}
proc mock_parts {args} {
    mock_new {*}$args
    lassign [mem::drive mock_setlev mock_decide 0.0] fd n
    return [mem::parts [mem::thresholds $fd] 0.5]
}

# memory alone (no level part): +5 mV own, +3 mV other at the pad, gain 0.5
set r [mock_parts 1.3e-3 -0.7e-3 5e-3 3e-3 0 0]
near "mock: own decision part, slicer 0 (2.5 mV at the input)" {dict get $r 0 own} 2.5e-3 0.1e-3
near "mock: other decision part, slicer 2 (1.5 mV)" {dict get $r 1 other} 1.5e-3 0.1e-3
near "mock: no level part" {dict get $r 0 own_level} 0.0 0.1e-3
# a level part alone (5 % of the slot before, 1 % of two before, pad to pad): no memory
set r [mock_parts 0.4e-3 0.9e-3 0 0 0.05 0.01]
near "mock: levels alone give no own decision part" {dict get $r 0 own} 0.0 0.1e-3
near "mock: levels alone give no other decision part" {dict get $r 1 other} 0.0 0.1e-3
# other prime 2A = 40 mV higher -> 2 mV higher threshold (5 %) -> 1 mV at the input
near "mock: the other prime's level part (5 % of 2A, times the gain)" {dict get $r 0 other_level} 1.0e-3 0.1e-3
near "mock: the raw other shift holds the level part" {dict get $r 0 other_raw} 1.0e-3 0.1e-3
near "mock: the own prime's level part (1 % of 2A, times the gain)" {dict get $r 1 own_level} 0.2e-3 0.1e-3
# both, opposite signs: the decision parts come back with their signs
set r [mock_parts 0.0 0.0 -4e-3 2e-3 0.04 -0.02]
near "mock: a negative own part" {dict get $r 0 own} -2.0e-3 0.1e-3
near "mock: the other part beside a level part" {dict get $r 1 other} 1.0e-3 0.1e-3
near "mock: the raw other shift is decision plus level" {dict get $r 1 other_raw} [expr {1.0e-3 + 0.5 * 0.04 * 0.04}] 0.1e-3
fails "mock: primes that do not come out as asked never count" {mock_parts 0.0 0.0 0 0 0 0 1} "*did not find the threshold*"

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
proc mock_speed {args} {
    mock_new {*}$args
    lassign [mem::drive mock_setlev mock_decide 0.0] fd n
    return [mem::speed mock_setlev mock_decide mock_measure [mem::thresholds $fd] 0.5 $n]
}
set r [mock_speed 1.3e-3 -0.7e-3 5e-3 3e-3 0 0]
near "speed: rising, slicer 0, at the base threshold plus the overdrive" {dict get $r 0 rise} 200e-12 1e-15
near "speed: falling, slicer 2, at the after-1 threshold less the overdrive" {dict get $r 1 fall} 230e-12 1e-15
fails "speed: a clock to q out of range fails" {
    mock_new 0 0 0 0 0 0
    lassign [mem::drive mock_setlev mock_decide 0.0] fd n
    mem::speed mock_setlev mock_decide {apply {{s p d} {return 0.7e-9}}} [mem::thresholds $fd] 0.5 $n
} "*not between 0 and 500 ps*"

# --- the arithmetic: known thresholds (pad, V), gain 0.5
set th {0 {base 1.0e-3 own1 6.0e-3 ownlv 0.5e-3 oth1 4.0e-3 othlv -1.0e-3}
        1 {base 0.0 own1 1.0e-3 ownlv 0.0 oth1 0.0 othlv 0.0}}
set r [mem::parts $th 0.5]
near "parts: own = g ((T1 - T0) - (T0 - Tlv))" {dict get $r 0 own} 2.25e-3 1e-12
near "parts: other" {dict get $r 0 other} 0.5e-3 1e-12
near "parts: own raw" {dict get $r 0 own_raw} 2.5e-3 1e-12
near "parts: other level" {dict get $r 0 other_level} 1.0e-3 1e-12
check "worst: the larger magnitude of the two slicers, sign kept" {format %.4g [mem::worst {0 {own -3e-3} 1 {own 2e-3}} own]} -0.003
check "worst: the other order" {format %.4g [mem::worst {0 {own 2e-3} 1 {own -3e-3}} own]} -0.003
check "worst: positive larger" {format %.4g [mem::worst {0 {own 1e-3} 1 {own 4e-3}} own]} 0.004
fails "parts: a missing condition" {mem::parts {0 {base 0 own1 0 ownlv 0 oth1 0} 1 {base 0 own1 0 ownlv 0 oth1 0 othlv 0}} 0.5} "*no threshold 'othlv'*"
fails "parts: a missing phase" {mem::parts {0 {base 0 own1 0 ownlv 0 oth1 0 othlv 0}} 0.5} "*no thresholds for phase 1*"
fails "parts: a garbled threshold" {mem::parts {0 {base x own1 0 ownlv 0 oth1 0 othlv 0} 1 {base 0 own1 0 ownlv 0 oth1 0 othlv 0}} 0.5} "*not a number*"
fails "parts: a garbled gain" {mem::parts $th 0} "*not a positive number*"
fails "drive: garbled decisions" {mem::drive mock_setlev {apply {{s} {return {1 x}}}} 0.0} "*garbled decisions*"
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
fails "arguments: an unknown one fails" {mem::args {lop}} "*not loop or h2code*"
fails "arguments: a code out of range fails" {mem::args {h2code=64}} "*not loop or h2code*"
rename thr::deck {}
rename thr_deck_real thr::deck

check "roles: prime own, prime other, count" {lmap s {0 1 2 3 4 5} {mem::role $s}} {0 1 2 0 1 2}
check "phases: even, odd" {lmap s {0 1 2 3} {mem::phase $s}} {0 1 0 1}
done
