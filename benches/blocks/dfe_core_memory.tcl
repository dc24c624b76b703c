# dfe_core_memory.tcl: the slicers' memory and the h2 tap in the loop, a block bench of dfe_core.
#
#   tclsh benches/blocks/dfe_core_memory.tcl [loop] [h2code=N]     the memory mode
#   tclsh benches/blocks/dfe_core_memory.tcl delivery h2code=N       the h2 tap in the loop
#                                               (from the project's root, through signoff:
#                                                $SIGNOFF_HEADER, $SIGNOFF_NETLIST, ...)
#   loop: the h2 DAC's sign from the equaliser's own unroll_mux (dh2/dh2b), as dq_bit wires the
#   loop; without it the bench holds the h2 sign at 1; h2code=N: the h2 DAC at code N (default 0)
#   delivery: two sessions at h2 code N (1 to 63): the sign held by bench sources, then from the loop
#
# What it measures. The memory mode: a slicer's threshold after a 1 at one bit of its four-bit
# history against after 0s, every DAC at code 0 (or the h2 DAC at h2code=N), for each history
# term; then the slicer's clock to q at 5 mV beyond its threshold. The delivery mode: the h2
# tap's value in the loop (its sign from unroll_mux) against its value with the sign held by
# bench sources, at one code.
#
# Surroundings (benches/threshold.tcl, thr::deck kind eq): the product's equaliser
# (circuits/dq_eq.spice: gm_deg, the h2 tap_dac, four h1 tap_dacs and four trim_dacs at code 0,
# dfe_core, unroll_mux with fsel = 0) driven from the pad through 40 ohm into 200 fF of pad,
# VREF through 200 ohm; bias_gen from the bench reference; clocks at 1 GHz with 40 ps edges
# through 50 ohm. With `loop` the equaliser's h2 sign inputs take its own dh2/dh2b (as
# circuits/dq_bit.spice wires them); without it bench sources hold the sign. dfe_core is its
# extraction where the configuration gives it a layout key (signoff/lane.toml does).
#
# The history. Bits are the decisions in time order, 0.5 ns apart, alternately of the even
# slicers (0, 1: clke) and the odd ones (2, 3: clko); a counted decision is bit n, of one
# phase, and
#   b[n-1]  the other phase's last decision (0.5 ns before)
#   b[n-2]  the slicer's own last decision (1 ns before); in the loop also the h2 sign at the
#           edge (unroll_mux's dh2 holds, just before each edge, the decision two bits back)
#   b[n-3]  the other phase's decision before that; in the loop the h2 sign until the other
#           phase's edge 0.5 ns before the count, where it changes to b[n-2]
#   b[n-4]  the slicer's own decision before last (in the loop the sign at b[n-2]'s edge)
# The primed search. Slots (one decision each) come in frames of five: four primes, one for
# each of b[n-4] .. b[n-1], then the count (thr::finder_*'s ramp, the condition's threshold).
# A frame of five is odd, so the counts fall alternately on the even and the odd phase, and
# slicers 0 and 2 are measured in one transient. A prime is a level a multiple of A (20 mV at
# the pad, 10 mV at the slicer input) above or below the primed phase's reference ramp (the
# all-0s condition's), so its decision is known; every prime is read back (both slicers of its
# phase), and a count whose four primes did not all come out as asked does not count. Each
# slicer's ramps are taken in turn (so that a slow drift of the session falls on all alike).
# The conditions, {b[n-4] b[n-3] b[n-2] b[n-1]} in units of A:
#   base {-1 -1 -1 -1}, own1 {-1 -1 +1 -1}, oth1 {-1 -1 -1 +1}, h2s1 {-1 +1 -1 -1},
#   ownlv {-1 -1 -3 -1}, othlv {-1 -1 -1 -3}, h2slv {-1 -3 -1 -1}
# A prime's level reaches the counted sample as well (gm_deg's step response and the summing
# nodes' settling): the lv conditions move a prime by 2A with its decision kept at 0, which
# measures that level part, and the decision part is the shift after a 1 less it (mem::parts).
# Each ramp rises by 1, then 0.25, then 0.1 mV at the pad (the last bracket is +-0.05 mV at the
# pad); after each count the next frame sets the history again, so the finder's parked clock
# after a 1 is not needed: mem::drive clears it (the one change to threshold.tcl's finder,
# made here). Speed (mem::speed), in the same session after the search, in the same frames:
# clock (50 %) to q (50 %) of slicers 0 and 2 at 5 mV (slicer input) beyond the threshold of
# the history they follow, q rising after an own 0 and falling after an own 1, twice each, q
# read up to 960 ps after the edge (after the next slot's stop).
#
# The delivery mode (argument delivery, h2code=N): two sessions at h2 code N, the held sign's
# first, whose gain both take (mem::held_gain). The loop's: the sign from unroll_mux,
# conditions base, own1 and ownlv (b[n-2] 0 and 1, every other bit 0): h2 in the loop is half
# the own decision part. The held one's: the sign from bench sources, set right after the count
# before each frame, which then starts with two guard slots (frames of seven, still odd) so that
# the count lies 3 ns after the sign's step; conditions hs1 and hs0 (sign 1 and 0, after 0s),
# every frame's primes set from the lower of the two ramps, so that both signs' frames put the
# same levels on the pad: h2 held is half the change between the signs (as the taps bench takes
# a tap's value, there with the sign held for the whole ramp). The delivery is the loop's value
# over the held one's.
#
# Figures, at the slicer input (v(sump) - v(sumn)): a pad threshold's shift times the
# pad-to-summing-node gain (thr::gain, from two operating points of the session's deck, or of
# the held deck for a loop session above code 0: mem::held_gain); each
# the worse of slicers 0 and 2 (the larger magnitude, sign kept; for the delivery the lower):
#   memory_own_mv        T(own1) - T(base) less the own prime's level part
#   memory_other_mv      T(oth1) - T(base) less the other prime's level part
#   memory_h2sign_mv     T(h2s1) - T(base) less the b[n-3] prime's level part (b[n-3] differs
#                        from b[n-2]: in the loop the h2 sign changes before the count's edge)
#   memory_*_raw_mv      the shifts as measured (level part in)
#   memory_*_level_mv    the level parts (a prime 2A higher, decision 0)
#   clk_q_rise_ps, clk_q_fall_ps                clock to q, the slower of the two slicers
#   h2_delivery_pct      h2 in the loop over h2 held, the slicer with the lower ratio
#   h2_loop_mv, h2_held_mv                      that slicer's two values
# Each slicer's values and thresholds are printed in the log and written to memory_table.txt in
# $SIGNOFF_DIR. Any failure (a ramp that does not end, a garbled decision, a missing file, a
# failed measure) prints no figure and exits 1.
# Figures (dfe_core extracted, `signoff sim` on a copy of signoff/lane.toml with this bench, as
# `make memory` writes it, two runs side by side, 2026-12-21; slicers 0 / 2, at the slicer input):
#   memory, loop, code 0 (commit d190bc1): slow, own -1.178 / -1.203 mV, other -0.777 / -0.752,
#     b[n-3] +0.301 / +0.226, clock to q 591 / 683 ps (rising / falling); typical, own -0.331 /
#     -0.331, other -0.992 / -0.992, b[n-3] +0.127 / +0.127, clock to q 403 / 469 ps
#   memory, the sign held at 1, code 0 (commit a77a122): slow, own -0.276, other -0.702, b[n-3]
#     +0.050 (both slicers); typical, own -0.076, other -1.044 / -1.095, b[n-3] 0.000
#   delivery (commit a77a122), delivered over held: slow, code 5 7.6 / 5.2 %, code 20 23.9 / 23.2 %;
#     typical, code 7 91.1 / 89.5 %, code 20 93.5 / 92.4 %
#   (signoff/pending: slicer_memory, h2_loop_delivery; docs/design-notes.md)
# Cost (the same runs: user CPU of the whole signoff sim, extraction included, at a load of about
# 4): the memory mode 468 to 563 slots (0.23 to 0.28 us of transient), 366 to 489 CPU s, 6 to 8
# minutes on the wall clock; the delivery mode two sessions of 198 to 293 slots, 405 to 465 CPU s,
# 7 to 8 minutes.
# Tests: tests/test_dfe_core_memory.tcl (a mock slicer pair, no ngspice).

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

namespace eval mem {
    variable prime 20e-3        ;# a prime's distance from the primed slicer's ramp (V at the pad)
    variable deltas {1e-3 0.25e-3 0.1e-3}  ;# the ramps' stages (V at the pad a decision)
    variable start 4e-3         ;# a ramp starts this far below its prediction
    variable warm 8             ;# the first frame's first slot (the slots before it are fillers)
    variable guards 2           ;# guard slots before the primes where a frame holds the h2 sign
    variable h2guess 1.1e-3     ;# the h2 tap a code at the pad, for the ramps' starts alone
    variable overdrive 5e-3     ;# the speed's overdrive beyond the threshold (V at the slicer input)
    variable mode memory        ;# memory, or delivery (argument delivery)
    variable loop 0             ;# 1: the h2 sign from unroll_mux (argument loop)
    variable h2code 0           ;# the h2 DAC's code (argument h2code=N)
}
# the arguments (an unknown one is an error)
proc mem::args {argv} {
    set mem::loop 0; set mem::h2code 0; set mem::mode memory
    foreach a $argv {
        if {$a eq "loop"} {
            set mem::loop 1
        } elseif {$a eq "delivery"} {
            set mem::mode delivery
        } elseif {[regexp {^h2code=([0-9]{1,2})$} $a -> c] && [scan $c %d] <= 63} {
            set mem::h2code [scan $c %d]
        } else {
            mem::fail "argument '$a' is not loop, delivery or h2code=0..63"
        }
    }
    if {$mem::mode eq "delivery"} {
        if {$mem::loop} { mem::fail "delivery runs the loop's sign and the held one itself: 'loop' is not given with it" }
        if {$mem::h2code < 1} { mem::fail "delivery needs h2code=1..63" }
    }
}
# the first clock edge 0.3 ns after the operating point (the deck starts in reset)
set thr::t0 0.3e-9

proc mem::fail {msg} {
    error "memory: $msg"
}

# --- the deck ------------------------------------------------------------------------

# thr::deck's lines with unroll_mux added as the slicers' load (when the deck has none):
# its h2 sign drives the h2 DAC (in place of the bench's static sign), fsel = 0, and the q
# wires at dq_bit's 5 fF (thr::deck's 10 fF stood for the mux's inputs too). A deck that holds
# the equaliser subcircuit (dq_eq: unroll_mux inside, the h2 sign from the bench) is taken as
# it is, its slicer outputs probed inside it. The clocks and the two measured slicers' outputs
# are added to the .save line. An anchor line that is not found is an error.
proc mem::deck {title} {
    variable qnodes
    set l [thr::deck $title {}]
    set eq [lsearch -regexp $l {^xeq .* dq_eq\s*$}]
    if {$eq >= 0 || [lsearch -regexp $l {unroll_mux\s*$}] >= 0} {
        if {$eq < 0} { mem::fail "deck: unroll_mux is in thr::deck's deck outside dq_eq: its slicer outputs are not known here" }
        set qnodes {xeq.s0 xeq.s2}
        set out {}; set nsave 0; set nloop 0; set nh2c 0
        # with the argument `loop` the equaliser's h2 sign comes from its own unroll_mux (dh2/dh2b into
        # h2sg/h2sgb, as circuits/dq_bit.spice wires it): the bench's sign sources and the stand-in loads
        # of the h2 sign inputs are dropped (the DAC itself loads dh2/dh2b); h2code=N puts the h2 DAC at
        # code N (bit k of N on h2c<k>)
        variable loop; variable h2code
        foreach line $l {
            if {$loop} {
                if {[regexp {^(v_h2sg|r_h2sg|v_h2sgb|r_h2sgb|cl_dh2|cl_dh2b) } $line]} { incr nloop; continue }
                if {[regexp {^xeq } $line]} {
                    set w [split $line " "]
                    set i [lsearch -exact $w h2sg]; set j [lsearch -exact $w h2sgb]
                    if {$i < 0 || $j < 0} { mem::fail "deck: no h2sg/h2sgb on the xeq line" }
                    lset w $i dh2; lset w $j dh2b
                    set line [join $w " "]
                    incr nloop
                }
            }
            if {$h2code > 0 && [regexp {^v_h2c([0-9]+) (h2c[0-9]+_s) 0 dc 0$} $line -> k nd]} {
                if {($h2code >> $k) & 1} { set line "v_h2c$k $nd 0 dc {vdd}"; incr nh2c }
            }
            if {[regexp {^\.save } $line]} { append line " v(clke) v(clko) v(xeq.s0) v(xeq.s2)"; incr nsave }
            lappend out $line
        }
        if {$nsave != 1} { mem::fail "deck: no .save line in thr::deck's deck" }
        if {$h2code > 0 && $nh2c < 1} { mem::fail "deck: h2code=$h2code set no code line" }
        if {$loop && $nloop != 7} { mem::fail "deck: closing the h2 loop changed $nloop lines, not 7" }
        return $out
    }
    set qnodes {q0 q2}
    set out {}
    set nh2 0; set nq 0; set nsave 0
    foreach line $l {
        if {[regexp {^xh2 h2sg h2sgb (.*tap_dac)$} $line -> rest]} {
            set line "xh2 dh2 dh2b $rest"
            incr nh2
        }
        if {[regexp {^cw_q([0-3]) q[0-3] 0 10f$} $line -> k]} {
            set line "cw_q$k q$k 0 5f"
            incr nq
        }
        if {[regexp {^\.save } $line]} {
            append line " v(clke) v(clko)"
            incr nsave
        }
        if {$line eq ".end"} {
            lappend out "* unroll_mux as the slicers' load (fsel = 0: the pick by the previous decisions);"
            lappend out "* its dh2/dh2b drive the h2 DAC's sign, as in circuits/dq_bit.spice"
            lappend out {*}[thr::ctl fsel 0] {*}[thr::ctl fval 0]
            lappend out "xmux q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss unroll_mux"
            lappend out "* deser28's sampler inputs (one inverter each, about 2 fF) on de and do"
            lappend out "cde de 0 2f" "cdo do 0 2f"
        }
        lappend out $line
    }
    if {$nh2 != 1} { mem::fail "deck: the h2 DAC's line was not found once in thr::deck's deck ($nh2)" }
    if {$nsave != 1} { mem::fail "deck: no .save line in thr::deck's deck" }
    if {$nq != 4} { mem::fail "deck: the q wire loads were not found in thr::deck's deck ($nq of 4)" }
    return $out
}

# --- the primed search (plain Tcl; tests/test_dfe_core_memory.tcl drives it with a mock) ---

# The conditions of a session VARIANT: name -> {b[n-4] b[n-3] b[n-2] b[n-1]} (a prime each, in
# units of the prime distance A: +1 a decision 1, -1 and -3 a decision 0), and for the held
# sign a fifth element, the h2 sign held through the frame.
#   memory  the history terms: base (all 0s), own1 (b[n-2] = 1, the slicer's own last
#           decision; in the loop it is also the h2 sign at the edge), oth1 (b[n-1] = 1, the
#           other phase's last), h2s1 (b[n-3] = 1 against b[n-2] = 0: in the loop the h2 sign
#           before the one at the edge), each with its level part (the prime 2A lower, its
#           decision kept at 0: ownlv, othlv, h2slv)
#   loop    the h2 tap with the sign from the loop: base and own1 (b[n-2] 0 and 1), ownlv
#   held    the h2 tap with the sign from bench sources: hs1 and hs0, after 0s
# A prime's level reaches the counted sample as well (gm_deg's step response and the summing
# nodes' settling: about 2.6 % of the other prime's level at the slicer input at the sampling
# edge, typical, 2026-12-20), and that part is measured apart from the decision by moving a
# prime from -A to -3A, which keeps its decision 0.
proc mem::conditions {{variant memory}} {
    switch -- $variant {
        memory { return {base {-1 -1 -1 -1} own1 {-1 -1 1 -1} ownlv {-1 -1 -3 -1} oth1 {-1 -1 -1 1} othlv {-1 -1 -1 -3} h2s1 {-1 1 -1 -1} h2slv {-1 -3 -1 -1}} }
        loop { return {base {-1 -1 -1 -1} own1 {-1 -1 1 -1} ownlv {-1 -1 -3 -1}} }
        held { return {hs1 {-1 -1 -1 -1 1} hs0 {-1 -1 -1 -1 0}} }
        default { mem::fail "conditions: variant '$variant' is not memory, loop or held" }
    }
}

# The terms of a variant's conditions: {name the condition with a 1 the condition with the prime 2A lower}.
proc mem::terms {{variant memory}} {
    switch -- $variant {
        memory { return {{own own1 ownlv} {other oth1 othlv} {h2sign h2s1 h2slv}} }
        loop { return {{own own1 ownlv}} }
        default { mem::fail "terms: variant '$variant' has none" }
    }
}

# The frames of conditions CONDS: {G L}, G guard slots before the four primes and the count
# (mem::guards when a condition holds the h2 sign, else none) and L = G + 5 slots a frame.
# L is odd, so the counted slots fall alternately on the even and the odd phase.
proc mem::layout {conds} {
    variable guards
    set g 0
    dict for {c h} $conds {
        if {[llength $h] ni {4 5}} { mem::fail "conditions: '$c' is '$h', not four primes and a held sign or none" }
        foreach m [lrange $h 0 3] { if {$m ni {-3 -1 1}} { mem::fail "conditions: '$c' has a prime '$m', not -3, -1 or 1" } }
        if {[llength $h] == 5} {
            if {[lindex $h 4] ni {0 1}} { mem::fail "conditions: '$c' holds the h2 sign '[lindex $h 4]', not 0 or 1" }
            set g $guards
        }
    }
    if {$g % 2} { mem::fail "layout: $g guard slots make the frames even: one phase would take every count" }
    return [list $g [expr {$g + 5}]]
}

# The reference conditions of CONDS: those with every prime -A (base; the held session's hs1
# and hs0). A frame's primes and the fillers are set from the lowest of their ramps in the
# primed phase, so that with a held sign both signs' frames put the same levels on the pad (the
# primes' level parts then cancel in the tap's value) and a prime at -A lies below both
# thresholds.
proc mem::refs {conds} {
    set out {}
    dict for {r h} $conds { if {[lrange $h 0 3] eq {-1 -1 -1 -1}} { lappend out $r } }
    if {![llength $out]} { mem::fail "conditions: none with every prime -A" }
    return $out
}

# The role of slot S in frames of L slots with G guards, the first frame starting at slot F0:
# {w {}} before it; else {ROLE FS}, FS the frame's first slot and ROLE g (a guard), 0 .. 3
# (the prime of b[n-4], b[n-3], b[n-2], b[n-1] of the frame's count) or 4 (the count).
# The phase of slot S: 0 even, 1 odd.
proc mem::role {s f0 g l} {
    if {$s < $f0} { return {w {}} }
    set r [expr {($s - $f0) % $l}]
    set fs [expr {$s - $r}]
    if {$r < $g} { return [list g $fs] }
    return [list [expr {$r - $g}] $fs]
}
proc mem::phase {s} { return [expr {$s % 2}] }

# --- the frames' engine ---
# Runs slots from S1 on, in frames of CONDS (mem::layout) from slot F0: each frame's count
# takes the condition that {*}PICK PHASE gives for its phase ("" for none: the frame's slots
# are then fillers), its primes are set from the lowest {*}REF PHASE R of the references R
# (mem::refs) plus the prime's multiple of A, its count's level is {*}LEVEL PHASE C, and after the
# count {*}COUNT S PHASE C D OK is called (D the measured slicer's decision, OK 1 when the
# four primes before it came out as asked on both slicers of their phases); a true result
# ends the run, as does a true result of {*}AFTER S (if given), called after every slot. A
# frame whose condition holds the h2 sign has it set by {*}SETSIGN SIGN right after the count
# before the frame (its guard slots run while the DAC settles). SETLEV and DECIDE as in
# mem::drive. The level of slot S1 is set already when PRESET is 1. Fillers
# (warm-up, guards, the slots of a frame with no count) lie A below the lowest reference of
# their phase. Returns the slots run from slot 0 (S1 plus those run here), or -1 when LIMIT
# slots did not end it.
proc mem::engine {setlev decide setsign conds s1 f0 limit preset pick level ref count {after {}}} {
    variable E
    array unset E
    lassign [mem::layout $conds] g l
    array set E [list f0 $f0 g $g l $l conds $conds pick $pick level $level ref $ref cond {} want {} got {} frame {} held {} refs [mem::refs $conds]]
    for {set n [expr {$s1 + $preset}]} {$n < $s1 + 2} {incr n} { {*}$setlev [mem::phase $n] [mem::slot_level $n] }
    for {set s $s1} {$s < $s1 + $limit} {incr s} {
        set d [{*}$decide $s]
        if {[llength $d] != 2 || [lindex $d 0] ni {0 1} || [lindex $d 1] ni {0 1}} { mem::fail "slot $s: garbled decisions '$d'" }
        if {[dict exists $E(want) $s]} { dict set E(got) $s $d }
        if {[dict exists $E(cond) $s]} {
            set ok 1
            for {set j [expr {$s - 4}]} {$j < $s} {incr j} {
                if {![dict exists $E(got) $j] || [dict get $E(got) $j] ne [lrepeat 2 [dict get $E(want) $j]]} { set ok 0 }
            }
            if {[{*}$count $s [mem::phase $s] [dict get $E(cond) $s] [lindex $d 0] $ok]} { return [expr {$s + 1}] }
        }
        if {$after ne "" && [{*}$after $s]} { return [expr {$s + 1}] }
        # the held h2 sign of a frame that starts at the next slot, set after the count before it
        set nx [expr {$s + 1}]
        if {[dict exists $E(frame) $nx] && [dict get $E(frame) $nx] ne ""} {
            set hs [lrange [dict get $conds [dict get $E(frame) $nx]] 4 end]
            if {$hs ne "" && $hs ne $E(held)} {
                if {$setsign eq ""} { mem::fail "slot $nx: a frame holds the h2 sign and the bench sets none" }
                {*}$setsign $hs
                set E(held) $hs
            }
        }
        set n [expr {$s + 2}]
        {*}$setlev [mem::phase $n] [mem::slot_level $n]
    }
    return -1
}

# The level of slot N (engine state mem::E), the frame planned at its first slot.
proc mem::slot_level {n} {
    variable E; variable prime
    lassign [mem::role $n $E(f0) $E(g) $E(l)] r fs
    set pn [mem::phase $n]
    if {$fs ne "" && $n == $fs} {
        set k [expr {$n + $E(l) - 1}]
        set c [{*}$E(pick) [mem::phase $k]]
        if {$c ne "" && ![dict exists $E(conds) $c]} { mem::fail "frame at slot $n: condition '$c' is not one of the session's" }
        dict set E(frame) $n $c
        if {$c ne ""} { dict set E(cond) $k $c }
    }
    if {$r in {0 1 2 3}} {
        set c [dict get $E(frame) $fs]
        if {$c ne ""} {
            set m [lindex [dict get $E(conds) $c] $r]
            dict set E(want) $n [expr {$m > 0 ? 1 : 0}]
            return [expr {[mem::ref_level $pn] + $m * $prime}]
        }
    } elseif {$r eq "4" && [dict exists $E(cond) $n]} {
        return [{*}$E(level) $pn [dict get $E(cond) $n]]
    }
    return [expr {[mem::ref_level $pn] - $prime}]
}

# The lowest reference level of phase P (engine state mem::E).
proc mem::ref_level {p} {
    variable E
    set lo {}
    foreach rc $E(refs) {
        set v [{*}$E(ref) $p $rc]
        if {$lo eq "" || $v < $lo} { set lo $v }
    }
    return $lo
}

# --- the search ---
# Runs the primed search. SETLEV is a command prefix called as {*}SETLEV PHASE LEVEL (the pad
# level, minus VREF, for the next slot of that phase), DECIDE as {*}DECIDE S, which runs slot
# S and returns the decisions of phase(S)'s two slicers {measured partner} (slicer 0 and 1 in
# the even phase, 2 and 3 in the odd). PRED: the predicted threshold (V at the pad), one for
# all or a dict condition -> prediction. SETSIGN: {*}SETSIGN SIGN holds the h2 sign (for
# conditions that hold one). CONDS: the conditions (mem::conditions). Returns {finders slots}:
# dict phase -> dict condition -> finder, and the slots run.
proc mem::drive {setlev decide pred {setsign {}} {conds {}}} {
    variable deltas; variable start; variable warm; variable D
    if {$conds eq ""} { set conds [mem::conditions] }
    set names [dict keys $conds]
    array unset D
    set D(fd) {}; set D(rr) {0 0}; set D(names) $names
    foreach p {0 1} {
        foreach c $names {
            set p0 [expr {[string is double -strict $pred] ? $pred : [dict get $pred $c]}]
            dict set D(fd) $p $c [thr::finder_new $p0 $deltas $start 60]
        }
    }
    lassign [mem::layout $conds] g l
    # beyond every ramp's 60 decisions (thr::finder_update fails first)
    set limit [expr {$warm + 61 * 2 * [llength $names] * $l}]
    set n [mem::engine $setlev $decide $setsign $conds 0 $warm $limit 0 mem::d_pick mem::d_level mem::d_ref mem::d_count]
    if {$n < 0} {
        set left {}
        foreach q {0 1} { foreach c $names { if {![thr::finder_done [dict get $D(fd) $q $c]]} { lappend left "$q/$c: [lrange [dict get $D(fd) $q $c hist] end-3 end]" } } }
        mem::fail "the ramps did not finish in $limit slots (left: [join $left {; }])"
    }
    return [list $D(fd) $n]
}
# the search's callbacks: the next unfinished condition of a phase in turn (so that a slow
# drift of the session falls on all alike), its ramp's level, a reference's level, a count
proc mem::d_pick {p} {
    variable D
    set k0 [lindex $D(rr) $p]
    set nc [llength $D(names)]
    for {set i 0} {$i < $nc} {incr i} {
        set k [expr {($k0 + $i) % $nc}]
        set c [lindex $D(names) $k]
        if {![thr::finder_done [dict get $D(fd) $p $c]]} { lset D(rr) $p [expr {$k + 1}]; return $c }
    }
    return ""
}
proc mem::d_level {p c} {
    variable D
    set w [thr::finder_want [dict get $D(fd) $p $c]]
    if {$w eq "park"} { mem::fail "ramp $p/$c asked for a parked clock" }
    return $w
}
proc mem::d_ref {p r} { variable D; return [thr::finder_level [dict get $D(fd) $p $r]] }
proc mem::d_count {s p c d ok} {
    variable D
    set f [dict get $D(fd) $p $c]
    set f [thr::finder_update $f [thr::finder_want $f] $d $ok]
    # the next prime sets the history again: no parked clock (the change to thr::finder_*)
    dict set f park 0
    dict set D(fd) $p $c $f
    foreach q {0 1} { foreach n $D(names) { if {![thr::finder_done [dict get $D(fd) $q $n]]} { return 0 } } }
    return 1
}

# The thresholds (V at the pad) of the finders: dict phase -> dict condition -> threshold.
proc mem::thresholds {fd} {
    set th {}
    dict for {p cs} $fd { dict for {c f} $cs { dict set th $p $c [lindex [thr::finder_result $f] 0] } }
    return $th
}

# The predictions of a session's conditions (V at the pad), for the ramps' starts alone: the
# h2 tap at CODE (mem::h2guess a code) raises a threshold whose h2 sign at the edge is 1 and
# lowers one whose sign is 0; the sign is the held one (a fifth element), else in the loop
# (LOOP 1) b[n-2]'s decision, else the held deck's 1.
proc mem::predictions {conds code loop} {
    variable h2guess
    set out {}
    dict for {c h} $conds {
        if {[llength $h] == 5} { set s [lindex $h 4] } elseif {$loop} { set s [expr {[lindex $h 2] > 0}] } else { set s 1 }
        dict set out $c [expr {(2 * $s - 1) * $h2guess * $code}]
    }
    return $out
}

# The figures from the thresholds TH (dict phase -> dict condition -> threshold, V at the pad)
# and the pad-to-summing gain G, per measured slicer (phase 0: slicer 0, phase 1: slicer 2),
# at the slicer input, for each term {name one lv} of TERMS (mem::terms):
#   name           the decision part: T(one) - T(base) less the level part T(base) - T(lv)
#   name_raw       T(one) - T(base) as measured (level part in)
#   name_level     the level part, T(base) - T(lv) (a prime 2A higher, decision 0)
# Returns dict phase -> dict figure -> value (V at the slicer input).
proc mem::parts {th g {terms {}}} {
    if {$terms eq ""} { set terms [mem::terms] }
    if {![string is double -strict $g] || $g <= 0} { mem::fail "parts: gain '$g' is not a positive number" }
    set out {}
    foreach p {0 1} {
        if {![dict exists $th $p]} { mem::fail "parts: no thresholds for phase $p" }
        array unset T
        foreach c [concat base {*}[lmap t $terms {lrange $t 1 2}]] {
            if {![dict exists $th $p $c]} { mem::fail "parts: phase $p has no threshold '$c'" }
            set v [dict get $th $p $c]
            if {![string is double -strict $v]} { mem::fail "parts: threshold $p $c '$v' is not a number" }
            set T($c) $v
        }
        foreach t $terms {
            lassign $t n one lv
            set raw [expr {$T($one) - $T(base)}]
            set lev [expr {$T(base) - $T($lv)}]
            dict set out $p $n [expr {$g * ($raw - $lev)}]
            dict set out $p ${n}_raw [expr {$g * $raw}]
            dict set out $p ${n}_level [expr {$g * $lev}]
        }
    }
    return $out
}

# The worst (largest magnitude, sign kept) of one figure over the two measured slicers.
proc mem::worst {parts name} {
    set vals [lmap p {0 1} { dict get $parts $p $name }]
    lassign [thr::worst_abs $vals] w k
    return [lindex $vals $k]
}

# The h2 tap in the loop against the held sign, per measured slicer, at the slicer input:
# TL the loop session's thresholds (base, own1, ownlv), GL its gain; TH the held session's
# (hs1, hs0), GH its gain. Returns dict phase -> {loop held ratio}: loop, half the own decision
# part (the threshold change between the two h2 signs that b[n-2] sets through unroll_mux, the
# level part out); held, half the change between the held signs; ratio, loop over held. A
# held value that is not positive (the tap's sign raises the threshold) is an error.
proc mem::delivery {tl gl th gh} {
    set lp [mem::parts $tl $gl [mem::terms loop]]
    if {![string is double -strict $gh] || $gh <= 0} { mem::fail "delivery: gain '$gh' is not a positive number" }
    set out {}
    foreach p {0 1} {
        foreach c {hs1 hs0} {
            if {![dict exists $th $p $c]} { mem::fail "delivery: the held session has no threshold $p $c" }
            if {![string is double -strict [dict get $th $p $c]]} { mem::fail "delivery: held threshold $p $c '[dict get $th $p $c]' is not a number" }
        }
        set held [expr {$gh * [thr::tap_value [dict get $th $p hs1] [dict get $th $p hs0]]}]
        if {$held <= 1e-6} { mem::fail "delivery: slicer phase $p's held h2 value [thr::fmt $held] V is not positive" }
        set loop [expr {0.5 * [dict get $lp $p own]}]
        dict set out $p [dict create loop $loop held $held ratio [expr {$loop / $held}]]
    }
    return $out
}

# The measured slicer (phase) with the lower delivery ratio, and its figures.
proc mem::delivery_worst {dv} {
    set r0 [dict get $dv 0 ratio]; set r1 [dict get $dv 1 ratio]
    foreach r [list $r0 $r1] { if {![string is double -strict $r]} { mem::fail "delivery: ratio '$r' is not a number" } }
    set p [expr {$r1 < $r0 ? 1 : 0}]
    return [list $p [dict get $dv $p]]
}

# The speed after the search: clock to q of each measured slicer at OVERDRIVE beyond its
# threshold, q rising (own previous 0, level T(base) + overdrive) and falling (own previous 1,
# level T(own1) - overdrive), every other prime 0, each twice, in frames as the search's, in
# the same session from slot S1 (the first slot after the search; slot S1's level is set).
# TH: dict phase -> dict condition -> threshold (V at the pad); G: the gain. MEASURE is a
# command prefix called as {*}MEASURE S PHASE DIR (DIR rise or fall) after slot S + 1 ran (so
# that the transient holds the 0.97 ns after slot S's edge: a q later than the slot's own stop
# is still seen), returning the delay (s). A prime that did not come out as asked, or a counted
# decision that is not the one its level asks, is an error. Returns dict phase -> dict
# {rise fall} -> the mean delay (s).
proc mem::speed {setlev decide measure th g s1} {
    variable overdrive; variable S
    set od [expr {$overdrive / $g}]
    array unset S
    set S(queue) {}; set S(lv) {}
    foreach p {0 1} {
        dict set S(queue) $p {rise fall rise fall}
        dict set S(lv) $p rise [expr {[dict get $th $p base] + $od}]
        dict set S(lv) $p fall [expr {[dict get $th $p own1] - $od}]
    }
    set S(th) $th; set S(res) {}; set S(left) 8; set S(measure) $measure; set S(pending) {}
    set conds {rise {-1 -1 -1 -1} fall {-1 -1 1 -1}}
    set n [mem::engine $setlev $decide {} $conds $s1 [expr {$s1 + 1}] 60 1 mem::s_pick mem::s_level mem::s_ref mem::s_count mem::s_after]
    if {$n < 0} { mem::fail "speed: $S(left) of 8 measurements not taken in 60 slots" }
    set out {}
    foreach p {0 1} {
        foreach dir {rise fall} {
            set v [expr {[dict exists $S(res) $p/$dir] ? [dict get $S(res) $p/$dir] : {}}]
            if {[llength $v] != 2} { mem::fail "speed: [llength $v] measurements for phase $p $dir, not 2" }
            dict set out $p $dir [expr {([lindex $v 0] + [lindex $v 1]) / 2.0}]
        }
    }
    return $out
}
proc mem::s_pick {p} {
    variable S
    set q [dict get $S(queue) $p]
    if {![llength $q]} { return "" }
    dict set S(queue) $p [lrange $q 1 end]
    return [lindex $q 0]
}
proc mem::s_level {p c} { variable S; return [dict get $S(lv) $p $c] }
proc mem::s_ref {p r} { variable S; return [dict get $S(th) $p base] }
proc mem::s_count {s p c d ok} {
    variable S
    if {!$ok} { mem::fail "speed, slot $s: a prime before it did not come out as asked" }
    set e [expr {$c eq "rise" ? 1 : 0}]
    if {$d != $e} { mem::fail "speed, slot $s: the decision at [thr::fmt [dict get $S(lv) $p $c]] V was $d, not $e" }
    set S(pending) [list $s $p $c]
    return 0
}
# after slot S: the clock to q of the count at slot S - 1; done when all eight are taken
proc mem::s_after {s} {
    variable S
    if {[llength $S(pending)] && [lindex $S(pending) 0] == $s - 1} {
        lassign $S(pending) sc p c
        set S(pending) {}
        set t [{*}$S(measure) $sc $p $c]
        if {![string is double -strict $t] || $t <= 0 || $t > 0.95e-9} { mem::fail "speed, slot $sc: clock to q '$t' is not between 0 and 950 ps" }
        dict lappend S(res) $p/$c $t
        incr S(left) -1
    }
    return [expr {$S(left) == 0}]
}

# --- the session ---------------------------------------------------------------------

proc mem::set_level {phase v} { thr::set_level [expr {$phase ? "o" : "e"}] $v }

# The held h2 sign (the held session): h2sg = S, h2sgb its complement, bench sources.
proc mem::set_sign {s} { thr::set_ctl [dict create h2sg $s h2sgb [expr {!$s}]] }

# Runs slot S (even slot 2n: to 470 ps after clke edge n; odd slot 2n + 1: after clko edge n)
# and returns the decisions of its phase's two slicers.
proc mem::decide {s} {
    set n [expr {$s / 2}]
    if {$s % 2 == 0} {
        set q [thr::run_to [thr::t_even $n]]
        return [lrange $q 0 1]
    }
    set q [thr::run_to [thr::t_odd $n]]
    return [lrange $q 2 3]
}

# Clock (50 %) to q (50 %) of slot S's measured slicer (slicer 0 on clke, slicer 2 on clko),
# q rising or falling (DIR), read from the session's transient after the next slot's stop
# (its q up to 960 ps after the edge; it holds its decision until its next edge at 1 ns).
proc mem::clk_to_q {s phase dir} {
    variable nmeas
    incr nmeas
    set te [expr {$thr::t0 + $s * $thr::tclk / 2.0}]
    set half [expr {[thr::env SIGNOFF_VDD] / 2.0}]
    set ck [expr {$phase ? "clko" : "clke"}]
    variable qnodes
    set q [lindex $qnodes $phase]
    set c "meas tran mc$nmeas when v($ck)=$half rise=1 from=[thr::fmt [expr {$te - 100e-12}]] to=[thr::fmt [expr {$te + 150e-12}]]"
    append c "\nmeas tran mq$nmeas when v($q)=$half $dir=1 from=[thr::fmt $te] to=[thr::fmt [expr {$te + $thr::tclk / 2.0 + $thr::tread - 10e-12}]]"
    append c "\necho @@s \$&mc$nmeas \$&mq$nmeas"
    foreach line [thr::cmd $c] {
        if {[regexp {^@@s (\S+) (\S+)\s*$} $line -> a b]} {
            if {![string is double -strict $a] || ![string is double -strict $b]} { mem::fail "clock to q: garbled '$line'" }
            return [expr {$b - $a}]
        }
    }
    mem::fail "clock to q: nothing read at slot $s"
}
set mem::nmeas 0
set mem::qnodes {q0 q2}

# One session in DIR/NAME: the deck of the present arguments (mem::loop, mem::h2code), the
# gain (GAIN if given, else from the deck's own operating points), the search on CONDS
# (SETSIGN for a held sign) and, with SPEED 1, the speed after it. Returns a dict: gain, th
# (thresholds), fd (finders), slots, speed.
proc mem::session {dir name title conds setsign speed {gain {}}} {
    set run [file join $dir $name]
    file mkdir $run
    set deck [file join $run memory.sp]
    set f [open $deck w]; puts $f [join [mem::deck $title] \n]; close $f
    thr::open_session $deck $run
    set g [expr {$gain eq "" ? [thr::gain] : $gain}]
    lassign [mem::drive mem::set_level mem::decide [mem::predictions $conds $mem::h2code $mem::loop] $setsign $conds] fd nslots
    set th [mem::thresholds $fd]
    set out [dict create gain $g th $th fd $fd slots $nslots speed {}]
    if {$speed} { dict set out speed [mem::speed mem::set_level mem::decide mem::clk_to_q $th $g $nslots] }
    thr::close_session
    return $out
}

# The gain pad to summing nodes for a loop session at an h2 code above 0, from the held deck's
# operating points at the same code (DIR/NAME; no transient): at the loop deck's operating
# points the h2 sign follows the slicers' and unroll_mux's DC latch states, which may differ
# between the two points, and the h2 current then moves sump - sumn with them (at code 5,
# slow, the loop deck's own points gave 0.199 V/V against 0.501 from the held deck; at code 7,
# typical, 0.900 against 0.509; 2026-12-21). At code 0 the DAC carries no current and the loop
# deck's own points serve (0.5013 slow, 0.5089 typical).
proc mem::held_gain {dir name} {
    variable loop
    set keep $loop
    set loop 0
    set run [file join $dir $name]
    file mkdir $run
    set deck [file join $run memory.sp]
    set f [open $deck w]; puts $f [join [mem::deck "slicer memory bench, the gain with the h2 sign held"] \n]; close $f
    set loop $keep
    thr::open_session $deck $run
    set g [thr::gain]
    thr::close_session
    return $g
}

# A session's thresholds into the open table file F.
proc mem::table {f name conds r} {
    puts $f "# session $name: gain pad to summing nodes [format %.4f [dict get $r gain]] V/V; [dict get $r slots] slots"
    foreach p {0 1} {
        dict for {c m} $conds {
            set fr [dict get $r fd $p $c]
            puts $f "$name $p $c {$m} [join [thr::finder_result $fr] { }] [llength [dict get $fr hist]]"
        }
    }
}

proc mem::mv {x} { return [format %.3f [expr {1e3 * $x}]] }

# The bench: the memory mode (one session, the search and the speed) or the delivery mode
# (the loop's session, then the held sign's). Returns {memory PARTS} or {delivery DV}.
proc mem::main {} {
    variable mode; variable h2code; variable loop
    set dir [thr::env SIGNOFF_DIR]
    file mkdir $dir
    set tf [open [file join $dir memory_table.txt] w]
    puts $tf "# written by the slicer-memory bench, corner [thr::env SIGNOFF_CORNER]; mode $mode, h2 code $h2code[expr {$mode eq {memory} ? [expr {$loop ? {, the h2 sign from the loop} : {, the h2 sign held at 1}}] : {}}]"
    puts $tf "# session, phase (0: slicer 0, 1: slicer 2), condition {b\[n-4\] b\[n-3\] b\[n-2\] b\[n-1\] in units of $mem::prime V at the pad ?held h2 sign?}, threshold (V at the pad), half bracket, decisions"
    if {$mode eq "memory"} {
        set conds [mem::conditions memory]
        set g [expr {$loop && $h2code > 0 ? [mem::held_gain $dir session_gain] : {}}]
        set r [mem::session $dir session "slicer memory bench" $conds {} 1 $g]
        mem::table $tf session $conds $r
        close $tf
        set th [dict get $r th]
        set parts [mem::parts $th [dict get $r gain]]
        foreach p {0 1} { foreach e {rise fall} { dict set parts $p clk_q_$e [dict get $r speed $p $e] } }
        foreach p {0 1} sl {0 2} {
            puts "memory: slicer $sl: thresholds at the pad (mV): [join [lmap c [dict keys $conds] {format %s=%s $c [mem::mv [dict get $th $p $c]]}] {, }]"
            puts "memory: slicer $sl at the slicer input (mV): [join [lmap n {own own_raw own_level other other_raw other_level h2sign h2sign_raw h2sign_level} {format %s=%s $n [mem::mv [dict get $parts $p $n]]}] {, }]"
        }
        foreach p {0 1} sl {0 2} {
            puts "memory: slicer $sl clock to q at [format %.0f [expr {$mem::overdrive * 1e3}]] mV beyond its threshold (slicer input): rising [format %.1f [expr {1e12 * [dict get $parts $p clk_q_rise]}]] ps, falling [format %.1f [expr {1e12 * [dict get $parts $p clk_q_fall]}]] ps"
        }
        puts "memory: gain pad to summing nodes [format %.4f [dict get $r gain]] V/V, [dict get $r slots] slots of 0.5 ns, brackets +-[format %.3f [expr {[lindex $mem::deltas end] / 2 * 1e3}]] mV at the pad"
        return [list memory $parts]
    }
    # the held sign first: its gain serves the loop's session too (mem::held_gain)
    set loop 0
    set ch [mem::conditions held]
    set rh [mem::session $dir session_held "h2 delivery bench, the h2 sign held" $ch mem::set_sign 0]
    mem::table $tf session_held $ch $rh
    set loop 1
    set cl [mem::conditions loop]
    set rl [mem::session $dir session_loop "h2 delivery bench, the h2 sign from the loop" $cl {} 0 [dict get $rh gain]]
    mem::table $tf session_loop $cl $rl
    close $tf
    set dv [mem::delivery [dict get $rl th] [dict get $rl gain] [dict get $rh th] [dict get $rh gain]]
    set lp [mem::parts [dict get $rl th] [dict get $rl gain] [mem::terms loop]]
    foreach p {0 1} sl {0 2} {
        puts "delivery: slicer $sl at h2 code $h2code (slicer input, mV): loop [mem::mv [dict get $dv $p loop]] (own change [mem::mv [dict get $lp $p own_raw]], its level part [mem::mv [dict get $lp $p own_level]]), held [mem::mv [dict get $dv $p held]], delivered [format %.1f [expr {100 * [dict get $dv $p ratio]}]] %"
    }
    puts "delivery: gain pad to summing nodes [format %.4f [dict get $rh gain]] V/V (the held session's, both sessions); [dict get $rh slots] (held) and [dict get $rl slots] (loop) slots of 0.5 ns"
    return [list delivery $dv]
}

if {[info exists ::mem_no_main]} return
if {[catch {mem::args $::argv; mem::main} r]} {
    catch {thr::close_session}
    puts stderr "dfe_core_memory: $r"
    exit 1
}
lassign $r kind r
if {$kind eq "memory"} {
    foreach n {own other h2sign own_raw other_raw h2sign_raw own_level other_level h2sign_level} {
        puts "memory_${n}_mv = [mem::mv [mem::worst $r $n]]"
    }
    foreach dir {rise fall} {
        puts "clk_q_${dir}_ps = [format %.1f [expr {1e12 * max([dict get $r 0 clk_q_$dir], [dict get $r 1 clk_q_$dir])}]]"
    }
} else {
    lassign [mem::delivery_worst $r] p w
    puts "h2_delivery_pct = [format %.1f [expr {100 * [dict get $w ratio]}]]"
    puts "h2_loop_mv = [mem::mv [dict get $w loop]]"
    puts "h2_held_mv = [mem::mv [dict get $w held]]"
}
