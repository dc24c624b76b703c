# threshold.tcl: the slicer-threshold library of the taps, offset and model benches
# (benches/taps.tcl, benches/offset.tcl, scripts/modelbench.tcl) and of the block benches that
# reuse its session.
#
#   source scripts/ngspice.tcl; source benches/threshold.tcl
#
# One meaning of a threshold. A slicer's threshold moves with the decisions taken just before
# it: its own previous decision (1 ns before) and the other phase's last one (0.5 ns before).
# In the circuit of 2026-12-19 each lifted it by about 4 to 5.5 mV at the pad after a 1
# (typical, code 0); after the latch and reset changes of 2026-12-20 the memory bench
# (benches/blocks/dfe_core_memory.tcl, schematic, typical, code 0) gave -0.18 mV (own) and
# -0.31 mV (other phase) at the slicer input, more with the h2 sign from unroll_mux at the slow
# corner (design notes; signoff/pending: slicer_memory). So a threshold here is always the one "after 0s": it is taken only from decisions whose two
# preceding decisions (the slicer's own previous one, and the last decision of the slicer the
# other phase was measuring) were both 0, a parked clock (a level far below the threshold)
# forcing that 0 where needed. The search is a ramp (thr::finder_*): it rises from a start
# below a prediction, in coarse stages then fine ones; the first counted 1 right above a
# counted 0 at the last stage brackets the threshold (its middle, +-half the last step). A
# prediction only places the start; the result is the bracket whatever the prediction.
# thr::measure runs several slicers' ramps in one transient, the even phase (slicers 0, 1)
# and the odd phase (2, 3) side by side, one slicer at a time in each phase, the lower
# predicted threshold first (so that the slicer measured second decided 0 at the first one's
# levels).
#
# The decks (thr::deck). Both instantiate the product's own netlist:
#   kind eq  (the taps bench, block benches): circuits/dq_eq.spice (gm_deg, the h2 and four
#            h1 tap_dacs, four trim_dacs, dfe_core, unroll_mux), instance xeq, wired to its
#            port list as circuits/dq_bit.spice wires it, except the h2 DAC's sign h2sg/h2sgb,
#            which bench sources hold (in dq_bit unroll_mux's dh2/dh2b drive it); de, do
#            loaded by deser28's input capacitance, dh2, dh2b by the h2 DAC's sign inputs
#            (measured: see thr::deck). The pad is driven from a bench generator through
#            40 ohm into the specification's 200 fF of pad and ESD (plus dq_bit's 12 fF of
#            pad wire); a level is the generator minus VREF's source (pad minus VREF).
#   kind bit (block benches): circuits/dq_bit.spice (instance xdq: odt40, pod_wdrv, the
#            equaliser, deser28, the h2 loop closed inside), the pad driven by the DRAM model
#            with an output enable (benches/dram_model.spice, dram_pod_oe: 34 ohm from the
#            generator, an ideal switch in the bench model) into the 200 fF, the termination
#            on; a level is pad minus VREF, set through the map from the generator to the pad
#            that thr::level_map measures at two operating points.
#   (thr::front_lines, which the model bench's threshold session uses, scripts/modelbench.tcl
#            mb::fixture: dq_bit's subcircuit as circuits/dq_bit.spice has it, every other line
#            unchanged, written into the deck as dq_bit_front, with its deser28 instance replaced by
#            deser28's measured input load: de and do each loaded by a kit MIM of deser28's input
#            capacitance with its sampler open, clke and clko by one of its clock inputs'. deser28 is
#            two stages past the slicers and 416 of the bit's 1,338 MOS devices. Until 2026-12-22 the
#            lane's offset bench ran this front deck, a deck kind of its own here.)
#   kind core (the drawn block's own offset bench, signoff/dfe_core.toml, and with the h1 DACs in
#            the lane's, benches/offset.tcl): the equaliser's own
#            netlist without its five tap_dacs and its unroll_mux (thr::core_lines: dq_eq's
#            subcircuit as circuits/dq_eq.spice has it, every other line unchanged, written into
#            the deck as dq_eq_core): gm_deg on the summing nodes, the four trim_dacs at the jk
#            ports, dfe_core and dq_eq's wire estimates between them; kit MIMs of the measured
#            loads of the left-out blocks on their nets (the h2 DAC's outputs on the summing
#            nodes, each h1 DAC's on its slicer's jk ports, unroll_mux's inputs on s0 .. s3:
#            thr::core_sides), bench rppds on bias_gen's ib_h1 and ib_h2 outputs; no h1 or h2
#            current (h1 and h2 at code 0), no pick, no decisions out. The pad as in the eq deck
#            (40 ohm from the generator, 200 fF, 12 fF of pad wire), a level through the level
#            map (thr::level_map, as the bit deck). Cells that $SIGNOFF_NETLIST does not hold
#            (the drawn block's configuration lists dfe_core alone) come from their schematics,
#            circuits/NAME.spice. With thr::core_h1 1 (the lane's offset bench) the four h1
#            tap_dacs stay in, their lines as dq_eq has them (fed by bias_gen's ib_h1, which then
#            takes no bench rppd; the h1 code and sign are controls): only the h2 tap_dac and
#            unroll_mux are left out, their loads as above. 688 MOS devices on the schematics
#            against the front deck's 922: about 0.7 of its CPU a clock (the lane's offset bench,
#            2026-12-22; docs/attempts/ci-time.md, attempt 24).
# All: bias_gen fed by the bench reference of benches/bias_ref.spice (the one feed of every
# bench), clocks at 1 GHz through 50 ohm with 40 ps edges, VREF from its 6-bit code through
# 200 ohm with 2 pF of bench decoupling, every CMOS control a bench source through 1 kohm.
#
# The session (one ngspice in pipe mode, scripts/ngspice.tcl): one transient, stopped 470 ps
# after every sampling edge. The pad generator is a mux of two bench levels, le and lo: le is
# on the pad from about 270 ps after each odd sampling edge to 270 ps after the next even one
# (around every even sample), lo around every odd sample. The stop after an edge reads that
# edge's decisions (the sign of each slicer's regenerating nodes: a slicer near its threshold
# may take over 450 ps to resolve, and its latch output was stale then; design notes) and sets
# that phase's level for its next sample, while the other level is on the pad. thr::restart
# ends a transient; the next one starts from a fresh operating point (a DAC code change kicks
# its shared bias lines for tens of ns; design notes).
#
# The arithmetic (the ramp, the history rule, a threshold from decisions, tap values, the
# worst of several slicers, trim codes, the level map) and thr::measure's loop are tested
# without ngspice in tests/test_threshold.tcl.

namespace eval thr {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tclk 1e-9          ;# clock period (DQS at 1 GHz)
    variable t0 1e-9            ;# first rising edge of clke
    variable tedge 40e-12       ;# clock and generator edges
    variable tread 470e-12      ;# the stop after a sampling edge
    variable vref_code 31       ;# VREF = VDDQ x (0.600 + 0.0045 x code)
    variable tmax 20e-12        ;# the transient's largest time step (50 ps and KLU both failed: docs/attempts/taps-cost.md)
    variable park 15e-3         ;# a parked phase's level below its ramp (V, in level units)
    # the transient operating point alone, 1 ns steps for 2 us (an operating point's second
    # try, thr::first_stop); ngspice's defaults (all four methods: a plain Newton try, dynamic and
    # true gmin stepping, source stepping, the transient operating point at 100 ns steps for 10 us);
    # and the session's setting (thr::open_session sends it where it is not ngspice's; a bench may
    # set another before it opens the session; the offset bench does, its measured iterations and
    # CPU seconds beside it in benches/offset.tcl), which comes back after a retry
    variable optran_retry {optran 0 0 0 1n 2u 0}
    variable optran_ngspice {optran 1 1 1 100n 10u 0}
    variable optran_default $optran_ngspice
    variable prefix xeq         ;# the equaliser's instance path in the open deck (set by thr::deck)
    variable sep .              ;# "." in dfe_core's schematic, "_" in its flat extraction (thr::core_sep)
    variable tap_bits 6         ;# the tap and trim widths (set by thr::deck from the port list)
    variable trim_bits 5
    variable level_a 1.0        ;# a level v goes to the generator sources as level_a * v + level_b
    variable level_b {}         ;# (empty: VREF's source, for the eq deck)
    # the eq deck's capacitive stand-ins (schematic, typical, .ac at 1 GHz of the blocks alone,
    # 2026-12-20): deser28's de (do) input in reset 0.63 fF with its sampler closed, 3.59 fF
    # with it open (the larger taken); the h2 tap_dac's sign inputs sg 5.85 fF, sgb 8.84 fF at
    # one sign (the two swap with the sign; their mean on each). The real deser28 held in reset
    # in place of its capacitance (416 more MOS devices beside the eq deck's 855) moved no
    # threshold of slicers 0 and 2 by more than one 0.5 mV ramp step at h1 codes 0 and 63, both
    # signs (typical, 2026-12-20): it does not reach the slicers through de and do
    variable c_deser 3.6e-15
    variable c_h2sign 7.3e-15
    # the front deck's stand-in for deser28 (thr::front_lines): square cap_cmim sides. deser28 alone
    # (schematic with its wiring estimates, .ac at 1 GHz, rstb = 1, both clock states; typical /
    # slow / fast, 2026-12-21): de and do 0.61 to 0.66 fF with the sampler closed, 3.692 /
    # 3.698 / 3.702 fF open, the larger taken: 1.52 um gives 3.71 fF (1.5 fF/um2 and 0.04 fF/um
    # of edge); clke and clko 1.54 to 1.86 fF, below the kit's least MIM side (1.14 um, 2.13 fF),
    # which they take
    variable front_sides {de 1.52 do 1.52 clke 1.14 clko 1.14}
    # the core deck's stand-ins (kind core: dq_eq without its five tap_dacs and unroll_mux,
    # thr::core_lines): square cap_cmim sides (um; 1.5 fF/um2 and 0.04 fF/um of edge, checked by
    # .ac of the kit's MIM: +-9.7 % at cap_wcs / cap_bcs). Measured on the schematics, no mismatch,
    # at the three corners (2026-12-21), each output held by a DC source at its net's voltage in the
    # core deck's own operating point (jk ports 0.872 / 0.819 / 0.977 V, summing nodes 0.982 /
    # 0.912 / 1.047 V, typical / slow / fast), .ac at 1 GHz, one output excited at a time, the DACs
    # fed by bias_gen from the bench reference as in the lane:
    #   an h1 tap_dac (fsw 8, static driver, code 0) at h1 sign 1, the sign in use: the output whose
    #     steering switch is on (outp) 16.18 / 16.21 / 16.11 fF, the other (outn) 14.53 / 14.79 /
    #     14.17 fF (the two swap at sign 0); the largest taken: 3.24 um (16.26 fF), 3.09 um (14.82)
    #   the h2 tap_dac (fsw 1, dynamic driver, code 0), whose sign toggles every bit: outp 3.94 /
    #     3.96 / 3.93 fF at sign 1 and 3.84 / 3.86 / 3.83 at sign 0 (outn the other way round); the
    #     mean of the two signs, the largest: 1.56 um (3.90 fF) on each
    #   unroll_mux's inputs q0 .. q3 (unroll_mux alone clocked at 1 GHz through 50 ohm with 40 ps
    #     edges, de and do on deser28's stand-in, dh2, dh2b on 7.3 fF, the pick forced both ways): the
    #     charge an ideal source driving q delivers from 100 ps before to 150 ps after its 40 ps edge,
    #     300 ps after its own clock's edge, less the same window with q held, over vdd: 18.0 to 19.8
    #     fF where unroll_mux's pick passes that q into its h2 pick (he, ho), 7.6 to 8.2 fF where it
    #     does not (q0 and q2, q1 and q3 alike); the larger state at its largest (rising, fast): 3.58
    #     um (19.80 fF) on each. (A window to 500 ps also holds the next clock edge, at which the h2
    #     mux charges its output from the passed q: 37 to 41 fF, a load of the clock's, not the edge's.)
    variable core_sides {sum_outp 1.56 sum_outn 1.56 jk_outp 3.24 jk_outn 3.09 q0 3.58 q1 3.58 q2 3.58 q3 3.58}
    # bias_gen's ib_h1 and ib_h2 outputs, which feed the left-out DACs' reference stacks in the lane:
    # a bench rppd each (um of length, 1 um wide), sized at typical to hold the output where the four
    # h1 stacks (0.656 V) and the h2 stack (0.589 V) held it in the same .ac decks' operating point
    # (slow 0.715 / 0.638 V, fast 0.595 / 0.535 V); bias_gen's outputs are cascoded, so the other
    # outputs do not see the difference
    variable core_ib_loads {ib_h1 26.2 ib_h2 118.5}
    # the core deck with dq_eq's four h1 tap_dacs in (1: the lane's offset bench sets it before
    # thr::deck; thr::core_lines): their lines as dq_eq has them, fed by bias_gen's ib_h1, which then
    # takes no bench rppd; the h2 tap_dac and unroll_mux stay out, their loads as above
    variable core_h1 0
    # the generator's select, which a bench may set before thr::deck (the offset bench sets it;
    # the taps bench keeps the default):
    #   select  pulse: the generator's select (which of the two levels is on the pad) is a
    #           PULSE source with linear 40 ps edges, like the clocks (each corner a breakpoint,
    #           where ngspice cuts its step: about 85 time points a ns at tmax 20 ps); smooth: the
    #           same wave as a bench B source of time with tanh(k sin) edges of the same 50 %
    #           instants and 10-90 % time (thr::smooth_src; no breakpoints: about 66 time points
    #           a ns). The select switches the pad 230 ps before the next sampling edge, where
    #           the pad's level has settled. The clocks stay PULSE sources: with smooth clock
    #           edges too (about 52 time points a ns) the untrimmed thresholds moved by up to
    #           5 mV at the pad (docs/attempts/ci-time.md)
    variable select pulse
    variable smooth_k 10.93     ;# tanh(k sin): 10-90 % in 32 ps at 1 GHz, as the 40 ps linear edge
    # more option lines that a bench puts in its deck after the shunts (thr::deck); none here, so
    # that every bench's solver is its own choice (the taps bench sets KLU: benches/taps.tcl)
    variable deck_options {}
}

proc thr::fail {msg} {
    error "threshold: $msg"
}

proc thr::fmt {x} { return [format %.9g $x] }

# --- the ramp finder ---------------------------------------------------------------------
# One threshold with a fixed history. It ramps the level up by DELTAS(i) a clock from
# P - START; a valid 1 right above a valid 0 at the last stage brackets the threshold (the
# middle, +-delta/2); at an earlier stage it moves to the next (finer) stage from that 0. A
# valid 1 with no valid 0 just below (the start was too high) goes down by JUMP (doubled each
# time), and climbs back from there at a quarter of the jump a step where that is coarser than
# the stage it is in. After any 1 the slicer must first take a decision 0 (a parked clock, far
# below) before a decision counts again; a decision that does not count repeats its level. A
# parked decision of 1 (the threshold lies even below the park) goes down by JUMP as well.
#   thr::finder_new P DELTAS START ?MAXN?   -> finder
#   thr::finder_want F                      -> "park" or a level (volts) for the next slot
#   thr::finder_update F WANT D VALID       -> finder (WANT: what finder_want gave)
#   thr::finder_done F, thr::finder_result F -> {threshold halfwidth}
proc thr::finder_new {p deltas start {maxn 80}} {
    foreach x [list $p $start] { if {![string is double -strict $x]} { thr::fail "finder_new: '$x' is not a number" } }
    if {![llength $deltas]} { thr::fail "finder_new: no ramp steps" }
    foreach d $deltas { if {![string is double -strict $d] || $d <= 0} { thr::fail "finder_new: ramp step '$d' is not a positive number" } }
    return [dict create L [expr {$p - $start}] deltas $deltas i 0 lo {} jump [expr {4.0 * [lindex $deltas 0]}] \
        park 0 parkones 0 done 0 th {} n 0 maxn $maxn hist {}]
}

proc thr::finder_want {f} {
    if {[dict get $f done] || [dict get $f park]} { return park }
    return [dict get $f L]
}

proc thr::finder_done {f} { return [dict get $f done] }

proc thr::finder_result {f} {
    if {![dict get $f done]} { thr::fail "finder_result: the threshold is not found yet" }
    return [dict get $f th]
}

# The level of the finder's next decision (what a parked level is measured from).
proc thr::finder_level {f} {
    if {[dict get $f done]} { return [lindex [dict get $f th] 0] }
    return [dict get $f L]
}

proc thr::finder_update {f want d valid} {
    if {$d ne "0" && $d ne "1"} { thr::fail "finder_update: decision '$d' is not 0 or 1" }
    if {$valid ne "0" && $valid ne "1"} { thr::fail "finder_update: validity '$valid' is not 0 or 1" }
    dict lappend f hist [list $want $d $valid]
    if {$want eq "park"} {
        if {$d} {
            # the threshold lies below the parked level (a start too high whose first decisions did
            # not count): down by the jump, as for a valid 1 with no 0 below it, and park again there.
            # A finder that is done, or six parked 1s in a row (a slicer stuck at 1), is an error.
            if {[dict get $f done]} { thr::fail "a parked decision (below the threshold found) was 1 (decisions: [lrange [dict get $f hist] end-6 end])" }
            dict incr f parkones
            if {[dict get $f parkones] > 6} { thr::fail "a parked decision was 1 six times in a row (decisions: [lrange [dict get $f hist] end-6 end])" }
            return [thr::finder_down $f [lindex [dict get $f deltas] [dict get $f i]]]
        }
        dict set f park 0
        dict set f parkones 0
        return $f
    }
    if {[dict get $f done]} { return $f }
    if {![string is double -strict $want] || abs($want - [dict get $f L]) > 1e-12} { thr::fail "finder_update: level '$want' is not the one asked for" }
    dict incr f n
    if {[dict get $f n] > [dict get $f maxn]} { thr::fail "the ramp did not find the threshold in [dict get $f maxn] decisions (last: [lrange [dict get $f hist] end-6 end])" }
    set L [dict get $f L]
    set dl [lindex [dict get $f deltas] [dict get $f i]]
    if {!$valid} {
        # the decision does not count: the same level again, after a parked clock if it was 1
        if {$d} { dict set f park 1 }
        return $f
    }
    if {!$d} {
        dict set f lo $L
        dict set f L [expr {$L + $dl}]
        return $f
    }
    set lo [dict get $f lo]
    dict set f park 1
    if {$lo ne "" && abs(($L - $dl) - $lo) <= 1e-9 * max(1.0, abs($dl)) + 1e-15} {
        if {[dict get $f i] == [llength [dict get $f deltas]] - 1} {
            dict set f done 1
            dict set f th [list [expr {$L - 0.5 * $dl}] [expr {0.5 * $dl}]]
            return $f
        }
        dict incr f i
        dict set f L [expr {$lo + [lindex [dict get $f deltas] [dict get $f i]]}]
        return $f
    }
    # a 1 with no valid 0 just below: the start was too high
    return [thr::finder_down $f $dl]
}

# The finder F's level down by its jump (the threshold lies below it), DL the present stage's
# step. The climb back from there takes a quarter of the jump a step where that is coarser than
# this stage's (a stage put in before it), so that it takes about four steps before the finer
# stages; the next jump is twice as long.
proc thr::finder_down {f dl} {
    set J [dict get $f jump]
    dict set f L [expr {[dict get $f L] - $J}]
    if {0.25 * $J > $dl * (1 + 1e-9)} {
        set i [dict get $f i]
        set ds [dict get $f deltas]
        dict set f deltas [concat [lrange $ds 0 [expr {$i - 1}]] [expr {0.25 * $J}] [lrange $ds $i end]]
    }
    dict set f jump [expr {2.0 * $J}]
    dict set f lo {}
    return $f
}

# The ramps the benches use, by how well the threshold is predicted: {deltas start maxn},
# in volts of the level at SCALE 1 (the pad: a fine step of 0.5 mV, about 0.25 mV at the slicer
# input); a deck whose levels are another node's (the model bench's generator, about twice the
# pad's swing) scales them.
#   close   within about 1 mV (a superposition, a trimmed threshold from its calibration)
#   near    within about 2 mV (a power of two from the bit below, a one-point slope)
#   medium  within about 8 mV (the other h1 sign from a design tap value)
#   wide    anything within about -50 .. +60 mV (a first code, an untrimmed offset)
proc thr::ramp {kind {scale 1.0}} {
    switch -- $kind {
        close { set r [list {0.5e-3} 0.75e-3 60] }
        near { set r [list {0.5e-3} 1.25e-3 60] }
        medium { set r [list {2e-3 0.5e-3} 6e-3 80] }
        wide { set r [list {8e-3 2e-3 0.5e-3} 48e-3 120] }
        default { thr::fail "ramp: kind '$kind' is not close, near, medium or wide" }
    }
    if {![string is double -strict $scale] || $scale <= 0} { thr::fail "ramp: scale '$scale' is not a positive number" }
    lassign $r d st n
    return [list [lmap x $d {expr {$x * $scale}}] [expr {$st * $scale}] $n]
}

# A finder for a prediction P (volts) of KIND (thr::ramp) at SCALE.
proc thr::finder_for {p kind {scale 1.0}} {
    lassign [thr::ramp $kind $scale] deltas start maxn
    set f [thr::finder_new $p $deltas $start $maxn]
    dict set f kind $kind
    dict set f p0 $p
    return $f
}

# A decision counts when the two decisions just before it were both 0: the slicer's own
# previous one (OWN) and the other phase's measured slicer's last one (OTHER); an unknown
# one ("" at the start of a transient) does not count.
proc thr::valid_history {own other} {
    return [expr {$own eq "0" && $other eq "0"}]
}

# The threshold from a list of {level decision} pairs: the middle between the highest
# level that gave 0 and the lowest that gave 1. Returns {threshold halfwidth}. A 0 above a
# 1 is the slicer's metastable band and is taken as the bracket when it is no wider than
# TOL; wider, or no level on one side, is an error.
proc thr::threshold {hist {tol 0}} {
    set lo {}; set hi {}
    if {![llength $hist]} { thr::fail "threshold: no decisions" }
    foreach pair $hist {
        if {[llength $pair] != 2} { thr::fail "threshold: '$pair' is not a level and a decision" }
        lassign $pair l d
        if {![string is double -strict $l]} { thr::fail "threshold: level '$l' is not a number" }
        if {$d ne "0" && $d ne "1"} { thr::fail "threshold: decision '$d' is not 0 or 1" }
        if {$d} { if {$hi eq "" || $l < $hi} { set hi $l } } else { if {$lo eq "" || $l > $lo} { set lo $l } }
    }
    if {$lo eq ""} { thr::fail "threshold: every decision was 1 (the threshold lies below [thr::fmt $hi])" }
    if {$hi eq ""} { thr::fail "threshold: every decision was 0 (the threshold lies above [thr::fmt $lo])" }
    if {$lo > $hi + $tol} { thr::fail "threshold: a 0 at [thr::fmt $lo] lies [thr::fmt [expr {$lo - $hi}]] above a 1 at [thr::fmt $hi]" }
    return [list [expr {0.5 * ($lo + $hi)}] [expr {0.5 * abs($hi - $lo)}]]
}

# A tap's value at a code: half the change of the threshold between the tap's two signs,
# TP at the sign that raises the threshold and TM at the other.
proc thr::tap_value {tp tm} {
    foreach x [list $tp $tm] { if {![string is double -strict $x]} { thr::fail "tap_value: '$x' is not a number" } }
    return [expr {0.5 * ($tp - $tm)}]
}

# The worst (largest) magnitude of several values, with its index.
proc thr::worst_abs {vals} {
    if {![llength $vals]} { thr::fail "worst_abs: no values" }
    set w {}; set k {}
    set i 0
    foreach v $vals {
        if {![string is double -strict $v]} { thr::fail "worst_abs: '$v' is not a number" }
        if {$w eq "" || abs($v) > $w} { set w [expr {abs($v)}]; set k $i }
        incr i
    }
    return [list $w $k]
}

# Sign-magnitude trim: the list of {s magnitude} from the most negative value to the most
# positive (s = 0 raises the threshold, s = 1 lowers it; s = 1 with magnitude 0 is the
# same current as s = 0 with 0 and is left out).
proc thr::trim_sequence {bits} {
    set n [expr {(1 << $bits) - 1}]
    set out {}
    for {set m $n} {$m >= 0} {incr m -1} { lappend out [list 0 $m] }
    for {set m 1} {$m <= $n} {incr m} { lappend out [list 1 $m] }
    return $out
}

# The signed value of a trim code: -m for s = 0, +m for s = 1.
proc thr::trim_value {s m} { return [expr {$s ? $m : -$m}] }

# The trim code {s m} of a signed value.
proc thr::trim_code {v} {
    if {![string is integer -strict $v]} { thr::fail "trim_code: '$v' is not an integer" }
    return [expr {$v >= 0 ? [list 1 $v] : [list 0 [expr {-$v}]]}]
}

# The level map from two operating points: the generator's source at G1 and G2 gave U1 and
# U2 (pad minus VREF). Returns {a b}: a level u goes to the source as a u + b.
proc thr::map_from {g1 u1 g2 u2} {
    foreach x [list $g1 $u1 $g2 $u2] { if {![ngs::finite $x]} { thr::fail "level map: '$x' is not a finite number" } }
    if {abs($u2 - $u1) < 1e-9 || abs($g2 - $g1) < 1e-9} { thr::fail "level map: the pad did not follow the generator ($g1 -> $u1, $g2 -> $u2)" }
    set s [expr {($u2 - $u1) / ($g2 - $g1)}]
    if {$s < 0.05 || $s > 1.05} { thr::fail "level map: the pad moves [thr::fmt $s] V a volt of the generator, outside 0.05 to 1.05" }
    return [list [expr {1.0 / $s}] [expr {$g1 - $u1 / $s}]]
}

# --- the deck ----------------------------------------------------------------------------

proc thr::env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { thr::fail "\$$name is not set (run the bench through signoff)" }
    return $env($name)
}

proc thr::bits_of {code n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($code >> $i) & 1}] }
    return $out
}

# The VREF source's value (volts).
proc thr::vref {} {
    variable vref_code
    return [expr {[thr::env SIGNOFF_VDDQ] * (0.600 + 0.0045 * $vref_code)}]
}

# A static CMOS control: a bench source through 1 kohm (altered by thr::set_ctl).
proc thr::ctl {node level} {
    return [list "v_$node ${node}_s 0 dc [expr {$level ? {{vdd}} : 0}]" "r_$node ${node}_s $node 1k"]
}

# The port list of .subckt NAME in FILE (its + continuation lines joined). Parameters on the
# .subckt line (NAME=VALUE) are an error, or with PARAMS 1 left out of the list.
proc thr::subckt_ports {file name {params 0}} {
    if {![file readable $file]} { thr::fail "missing file $file" }
    set f [open $file r]; set lines [split [read $f] \n]; close $f
    set ports {}; set in 0
    foreach l $lines {
        if {$in} {
            if {[regexp {^\+\s*(.*)$} $l -> more]} { lappend ports {*}[regexp -all -inline {\S+} $more]; continue }
            break
        }
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $l -> rest]} { set in 1; set ports [regexp -all -inline {\S+} $rest] }
    }
    if {!$in} { thr::fail "no .subckt $name in $file" }
    if {$params} { set ports [lsearch -all -inline -not -glob $ports *=*] }
    if {[lsearch -regexp $ports {=}] >= 0} { thr::fail "$name: parameters on the .subckt line are not expected" }
    return $ports
}

# The statements of the body of .subckt NAME in FILE, in order, each with its + continuation
# lines joined; comments and blank lines left out. No complete .subckt NAME, or a continuation
# before any statement, is an error.
proc thr::subckt_body {file name} {
    if {![file readable $file]} { thr::fail "missing file $file" }
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set body {}; set in 0
    foreach l $lines {
        if {!$in} { if {[regexp -nocase "^\\.subckt\\s+$name\\s" $l]} { set in 1 }; continue }
        if {$in == 1} { if {[regexp {^\+} $l]} continue; set in 2 }
        if {[regexp -nocase {^\.ends} $l]} { set in 3; break }
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        if {[regexp {^\+\s*(.*)$} $l -> more]} {
            if {![llength $body]} { thr::fail "$name: a continuation line before any statement" }
            lset body end "[lindex $body end] $more"
        } else { lappend body [string trim $l] }
    }
    if {$in != 3} { thr::fail "no complete .subckt $name in $file" }
    return $body
}

# The front deck's DQ bit (the model bench's session): the .subckt dq_bit of FILE (circuits/dq_bit.spice) as
# the lines of a subcircuit dq_bit_front, every line of its body as it is but the one deser28
# instance, whose place takes a kit MIM on each of that instance's nets de, do, clke and clko
# (its first four nodes, by deser28's own port order in DFILE) of the side SIDES gives (a dict
# port -> um); the ports that only the deser28 instance used (its reset and word outputs) leave
# the port list. Returns {ports lines}. No dq_bit, no deser28 instance or two of them, a
# deser28 port order other than de do clke clko first, or a side missing is an error.
proc thr::front_lines {file dfile sides} {
    foreach f [list $file $dfile] { if {![file readable $f]} { thr::fail "missing file $f" } }
    set dports [thr::subckt_ports $dfile deser28]
    if {[lrange $dports 0 3] ne {de do clke clko}} { thr::fail "deser28's ports begin '[lrange $dports 0 3]', not de do clke clko" }
    set ports [thr::subckt_ports $file dq_bit]
    set body [thr::subckt_body $file dq_bit]
    set keep {}; set des {}
    foreach st $body {
        set w [regexp -all -inline {\S+} $st]
        if {[string match -nocase x* [lindex $w 0]] && [lindex $w end] eq "deser28"} { lappend des $w } else { lappend keep $st }
    }
    if {[llength $des] != 1} { thr::fail "dq_bit holds [llength $des] deser28 instances, not one" }
    set des [lindex $des 0]
    if {[llength $des] != [llength $dports] + 2} { thr::fail "dq_bit's deser28 instance has [expr {[llength $des] - 2}] nodes for deser28's [llength $dports] ports" }
    set used {}
    foreach st $keep { foreach w [lrange [regexp -all -inline {\S+} $st] 1 end] { dict set used $w 1 } }
    set fports [lmap p $ports {expr {[dict exists $used $p] ? $p : [continue]}}]
    set vss [lindex $des end-1]
    set out [list "* dq_bit with its deser28 instance replaced by deser28's measured input load (benches/threshold.tcl," \
                 "* thr::front_lines, from [file tail $file]; every other line as it is)" ".subckt dq_bit_front [join $fports { }]"]
    lappend out {*}$keep
    foreach p {de do clke clko} net [lrange $des 1 4] {
        if {![dict exists $sides $p]} { thr::fail "front_lines: no MIM side for deser28's $p" }
        set a [dict get $sides $p]
        if {![string is double -strict $a] || $a < 1.14} { thr::fail "front_lines: MIM side '$a' um for $p is not a number of at least 1.14 um" }
        lappend out "xcl_des_$p $net $vss cap_cmim w=${a}u l=${a}u"
    }
    lappend out ".ends dq_bit_front"
    return [list $fports $out]
}

# The subcircuits that the instance lines (x...) of LINES name, each once, in order of first use.
proc thr::cells_used {lines} {
    set out {}
    foreach st $lines {
        set w [regexp -all -inline {\S+} $st]
        if {![string match -nocase x* [lindex $w 0]]} continue
        set c [lindex [lsearch -all -inline -not -glob [lrange $w 1 end] *=*] end]
        if {$c ni $out} { lappend out $c }
    }
    return $out
}

# Whether the netlist FILE defines .subckt NAME.
proc thr::defines {file name} {
    if {![file readable $file]} { thr::fail "missing file $file" }
    set f [open $file r]; set t [read $f]; close $f
    return [regexp -nocase -line "^\\.subckt\\s+${name}(\\s|\$)" $t]
}

# A cell's schematic, circuits/NAME.spice, which must define .subckt NAME; a kit device (the
# MOS, resistor and MIM subcircuits of the header) is no cell and is not asked for.
proc thr::schematic_of {name} {
    variable root
    set f [file join $root circuits $name.spice]
    if {![file readable $f]} { thr::fail "no schematic circuits/$name.spice for the cell $name, which the netlist does not hold" }
    if {![thr::defines $f $name]} { thr::fail "circuits/$name.spice does not define .subckt $name" }
    return $f
}

# The core deck's equaliser (kind core): the .subckt dq_eq of FILE (circuits/dq_eq.spice) as the
# lines of a subcircuit dq_eq_core, every line of its body as it is but its tap_dac instances and
# its one unroll_mux instance, whose places take kit MIMs (to that instance's last node, vss) of
# their measured loads, the side of each (um) from SIDES:
#   a tap_dac whose outputs (outp, outn by tap_dac's port order in TFILE) are the nets on
#     dfe_core's ports sump and sumn (by dfe_core's port order in CFILE; the h2 DAC) takes
#     sum_outp and sum_outn on them; one whose outputs are two of dfe_core's jk ports (j0p ..
#     j3n; an h1 DAC) takes jk_outp and jk_outn;
#   unroll_mux (MFILE) takes q0 .. q3 on the nets of its inputs q0 .. q3.
# With H1 1 the h1 DACs (the tap_dacs on jk ports) stay, their lines as they are and where they
# are (so that the kept devices are drawn in dq_eq's order), and take no stand-in: the lane's
# offset bench, which needs h1 at codes 10 and 35. The ports that only the removed instances used
# (the tap codes and signs, the h1 and h2 bias inputs, the forced pick, the decisions) leave the
# port list. No dq_eq, no dfe_core instance or two, no unroll_mux instance or two, a tap_dac whose
# outputs are neither, with H1 1 no h1 DAC, a port order other than the one named, or a side
# missing or under the kit's least (1.14 um) is an error. Returns {ports lines cells}, CELLS the
# subcircuits that the kept lines instantiate.
proc thr::core_lines {file cfile tfile mfile sides {h1 0}} {
    foreach f [list $file $cfile $tfile $mfile] { if {![file readable $f]} { thr::fail "missing file $f" } }
    set cports [thr::subckt_ports $cfile dfe_core]
    set tports [thr::subckt_ports $tfile tap_dac 1]
    set mports [thr::subckt_ports $mfile unroll_mux]
    if {[lrange $mports 0 3] ne {q0 q1 q2 q3}} { thr::fail "unroll_mux's ports begin '[lrange $mports 0 3]', not q0 q1 q2 q3" }
    set io [lsearch -exact $tports outp]; set in [lsearch -exact $tports outn]
    if {$io < 0 || $in < 0} { thr::fail "tap_dac has no ports outp and outn" }
    foreach p {sump sumn} { if {$p ni $cports} { thr::fail "dfe_core has no port $p" } }
    if {$h1 ne "0" && $h1 ne "1"} { thr::fail "core_lines: h1 '$h1' is not 0 or 1" }
    set ports [thr::subckt_ports $file dq_eq]
    set body [thr::subckt_body $file dq_eq]
    # dfe_core's instance first (the tap_dacs are told apart by its nets)
    set core {}
    foreach st $body {
        set w [regexp -all -inline {\S+} $st]
        if {[string match -nocase x* [lindex $w 0]] && [lindex [lsearch -all -inline -not -glob [lrange $w 1 end] *=*] end] eq "dfe_core"} { lappend core $w }
    }
    if {[llength $core] != 1} { thr::fail "dq_eq holds [llength $core] dfe_core instances, not one" }
    set core [lindex $core 0]
    if {[llength $core] != [llength $cports] + 2} { thr::fail "dq_eq's dfe_core instance has [expr {[llength $core] - 2}] nodes for dfe_core's [llength $cports] ports" }
    # dfe_core's net at each of its ports
    set cnet {}
    foreach p $cports n [lrange $core 1 end-1] { dict set cnet $p $n }
    set jk [lmap p $cports {expr {[regexp {^j[0-3][pn]$} $p] ? [dict get $cnet $p] : [continue]}}]
    set keep {}; set mux {}; set caps {}; set ntaps 0; set nh1 0
    foreach st $body {
        set w [regexp -all -inline {\S+} $st]
        set sub [lindex [lsearch -all -inline -not -glob [lrange $w 1 end] *=*] end]
        if {![string match -nocase x* [lindex $w 0]]} { lappend keep $st; continue }
        switch -- $sub {
            tap_dac {
                incr ntaps
                set nodes [lrange [lsearch -all -inline -not -glob [lrange $w 1 end] *=*] 0 end-1]
                if {[llength $nodes] != [llength $tports]} { thr::fail "dq_eq's tap_dac [lindex $w 0] has [llength $nodes] nodes for tap_dac's [llength $tports] ports" }
                set op [lindex $nodes $io]; set on [lindex $nodes $in]
                if {$op eq [dict get $cnet sump] && $on eq [dict get $cnet sumn]} {
                    set place sum
                } elseif {$op in $jk && $on in $jk} {
                    set place jk
                } else { thr::fail "dq_eq's tap_dac [lindex $w 0] has its outputs on $op and $on: neither dfe_core's summing nodes nor its jk ports" }
                if {$place eq "jk" && $h1} { incr nh1; lappend keep $st; continue }
                lappend caps [list [lindex $w 0] outp $op ${place}_outp [lindex $nodes end]] [list [lindex $w 0] outn $on ${place}_outn [lindex $nodes end]]
            }
            unroll_mux { lappend mux $w }
            default { lappend keep $st }
        }
    }
    if {[llength $mux] != 1} { thr::fail "dq_eq holds [llength $mux] unroll_mux instances, not one" }
    if {!$ntaps} { thr::fail "dq_eq holds no tap_dac instance" }
    if {$h1 && !$nh1} { thr::fail "dq_eq holds no h1 tap_dac (a tap_dac on dfe_core's jk ports) to keep" }
    set mux [lindex $mux 0]
    set mnodes [lrange [lsearch -all -inline -not -glob [lrange $mux 1 end] *=*] 0 end-1]
    if {[llength $mnodes] != [llength $mports]} { thr::fail "dq_eq's unroll_mux instance has [llength $mnodes] nodes for unroll_mux's [llength $mports] ports" }
    foreach p {q0 q1 q2 q3} net [lrange $mnodes 0 3] { lappend caps [list [lindex $mux 0] $p $net $p [lindex $mnodes end]] }
    set used {}
    foreach st $keep { foreach w [lrange [regexp -all -inline {\S+} $st] 1 end] { dict set used $w 1 } }
    set cports_out [lmap p $ports {expr {[dict exists $used $p] ? $p : [continue]}}]
    set what [expr {$h1 ? "its h2 tap_dac and unroll_mux instances" : "its tap_dac and unroll_mux instances"}]
    set out [list "* dq_eq with $what replaced by their measured loads (benches/threshold.tcl," \
                 "* thr::core_lines, from [file tail $file]; every other line as it is)" ".subckt dq_eq_core [join $cports_out { }]"]
    lappend out {*}$keep
    foreach c $caps {
        lassign $c inst port net key vss
        if {![dict exists $sides $key]} { thr::fail "core_lines: no MIM side for $key ($inst's $port)" }
        set a [dict get $sides $key]
        if {![string is double -strict $a] || $a < 1.14} { thr::fail "core_lines: MIM side '$a' um for $key is not a number of at least 1.14 um" }
        lappend out "xcl_[string tolower $inst]_$port $net $vss cap_cmim w=${a}u l=${a}u"
    }
    lappend out ".ends dq_eq_core"
    return [list $cports_out $out [thr::cells_used $keep]]
}

# The instance line of subckt NAME with ports PORTS, each port on the bench node of the same
# name (MAP renames some: a dict port -> node). Every port must be one the bench drives or
# loads (KNOWN), and every port in REQUIRED must be there: a port list the bench does not know
# is an error here, not a silently miswired deck.
proc thr::instance {inst name ports known required map} {
    foreach p $required { if {$p ni $ports} { thr::fail "$name: no port $p (the bench wires it)" } }
    set nodes {}
    foreach p $ports {
        set known_p 0
        foreach pat $known { if {[string match $pat $p]} { set known_p 1; break } }
        if {!$known_p} { thr::fail "$name: port $p is not one the bench drives or loads" }
        lappend nodes [expr {[dict exists $map $p] ? [dict get $map $p] : $p}]
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} { thr::fail "$name: a port repeats in its list" }
    return "$inst [join $nodes { }] $name"
}

# How the netlist FILE names a node N inside slicer K of dfe_core, seen from dfe_core: the
# schematic holds the slicers as subcircuits (xsK.N); the drawn block's extraction is flat, its
# nets named xsK_N (signoff: x1/n becomes x1_n). Returns the separator, "." or "_"; a netlist
# with no dfe_core, or whose dfe_core is neither, is an error.
proc thr::core_sep {file} {
    if {![file readable $file]} { thr::fail "missing file $file" }
    set f [open $file r]; set lines [split [read $f] \n]; close $f
    set in 0; set hier 0; set flat 0
    foreach l $lines {
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+dfe_core\s} $l]} { set in 1 }
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set in 2; break }
        if {[regexp -nocase {^x\S*\s.*\sdfe_core_strongarm(\s|$)} $l]} { set hier 1 }
        if {[regexp {(^|\s)xs0_ap(\s|$)} $l]} { set flat 1 }
    }
    if {$in == 0} { thr::fail "no .subckt dfe_core in $file" }
    if {$in == 1} { thr::fail "dfe_core in $file has no .ends" }
    if {$hier && !$flat} { return . }
    if {$flat && !$hier} { return _ }
    thr::fail "dfe_core in $file is neither the schematic (slicer subcircuits) nor a flat extraction (net xs0_ap)"
}

# Slicer K's node N (ap, an, ...) at the equaliser's path thr::prefix, as thr::deck found the
# netlist (thr::core_sep).
proc thr::core_node {k n} {
    variable prefix; variable sep
    return "$prefix.xcore.xs$k$sep$n"
}

# The tap and trim widths from a port list: {tap bits, trim magnitude bits}.
proc thr::widths {ports {h1 1}} {
    set nt [llength [lsearch -all -regexp $ports {^h1c[0-9]+$}]]
    set nm [llength [lsearch -all -regexp $ports {^t0c[0-9]+$}]]
    if {$nm < 1 || ($h1 && $nt < 1)} { thr::fail "no h1 code or trim ports in the port list" }
    if {!$h1 && $nt} { thr::fail "h1 code ports in a port list that has no h1 DAC" }
    return [list $nt $nm]
}

# A bench B source NAME from node NODE to ground holding V0 until the wave starts, then the
# wave of a PULSE(V0 V1 TD 40p 40p 460p 1n) with its linear edges replaced by smooth ones:
# V0 + (V1 - V0) (1 + tanh(k sin(2 pi (time - TD - 20 ps) / 1 ns))) / 2, k thr::smooth_k, so
# that each edge crosses 50 % where the PULSE edge does (TD + 20 ps, then every half period)
# and rises 10-90 % in 32 ps as the 40 ps linear edge does; before TD - 250 ps it holds V0
# (the wave sits within 1e-9 of V0 there, so the switch-over is continuous). A B source of time
# sets no breakpoints. V0, V1 as the deck writes them (numbers or {vdd}).
proc thr::smooth_src {name node v0 v1 td} {
    variable tclk; variable tedge; variable smooth_k
    if {abs($tedge - 40e-12) > 1e-15 || abs($tclk - 1e-9) > 1e-15} { thr::fail "smooth_src: its k is for 40 ps edges at 1 GHz" }
    if {![string is double -strict $td]} { thr::fail "smooth_src: delay '$td' is not a number" }
    set tm [thr::fmt [expr {$td + 0.5 * $tedge}]]
    set tg [thr::fmt [expr {$td - 250e-12}]]
    set w "($v0) + (($v1) - ($v0)) * 0.5 * (1 + tanh([thr::fmt $smooth_k] * sin(2 * pi * (time - $tm) / [thr::fmt $tclk])))"
    return "$name $node 0 v = time < $tg ? ($v0) : $w"
}

# The deck (a list of lines). KIND: eq (circuits/dq_eq.spice, instance xeq), bit
# (circuits/dq_bit.spice, instance xdq) or core (dq_eq without its tap_dacs and unroll_mux, or
# with its h1 tap_dacs in under thr::core_h1, instance xeq; see the header). SIGNS (eq only): a dict "h2sg ->
# dc 0|1" or a PULSE spec for h2sg (h2sgb gets the complement); not given, dc 1. Sets
# thr::prefix (the equaliser's path), thr::tap_bits, thr::trim_bits and, for eq, the level map.
proc thr::deck {title signs {kind eq}} {
    variable tclk; variable t0; variable tedge; variable root; variable prefix
    variable level_a; variable level_b; variable tap_bits; variable trim_bits
    variable c_deser; variable c_h2sign; variable sep; variable deck_options
    variable core_sides; variable core_h1
    if {$kind ni {eq bit core}} { thr::fail "deck: kind '$kind' is not eq, bit or core" }
    dict for {node spec} $signs { if {$node ne "h2sg"} { thr::fail "deck: sign '$node' is not one the deck holds (only h2sg, in the eq deck)" } }
    if {$kind ne "eq" && [dict size $signs]} { thr::fail "deck: the $kind deck's h2 sign is its own loop's" }
    set pad_kind [expr {$kind in {eq core} ? "eq" : "bit"}]
    set h [thr::env SIGNOFF_HEADER]
    set n [thr::env SIGNOFF_NETLIST]
    set top [file join $root circuits [expr {$kind in {eq core} ? "dq_eq.spice" : "dq_bit.spice"}]]
    if {$kind eq "core"} {
        set cdir [file join $root circuits]
        lassign [thr::core_lines $top [file join $cdir dfe_core.spice] [file join $cdir tap_dac.spice] [file join $cdir unroll_mux.spice] $core_sides $core_h1] fports flines cells
        # the cells that the netlist does not hold (the drawn block's configuration lists dfe_core
        # alone) come from their schematics
        set top {}
        foreach c [concat $cells bias_gen] {
            if {$c eq "dfe_core"} continue
            if {![thr::defines $n $c]} { lappend top [thr::schematic_of $c] }
        }
    }
    set bref [file join $root benches bias_ref.spice]
    set dram [file join $root benches dram_model.spice]
    foreach f [list $h $n {*}$top $bref $dram] { if {![file readable $f]} { thr::fail "missing file $f" } }
    set sep [thr::core_sep $n]
    set vdd [thr::env SIGNOFF_VDD]
    set l [list "* $title (written by benches/threshold.tcl; corner [thr::env SIGNOFF_CORNER])" ".include $h" ".include $n"]
    foreach f $top { lappend l ".include $f" }
    lappend l ".include $bref"
    if {$pad_kind eq "bit"} { lappend l ".include $dram" }
    if {$kind eq "core"} { lappend l {*}$flines }
    # 1 Tohm from every node to ground (1 pA a volt): a DAC cell that is off leaves its tail
    # node held by one steering switch only, and a fresh operating point's gmin stepping
    # once found the matrix singular there (xh1s2.xc4.tail, typical corner, h1 code 58)
    lappend l ".option rshunt=1e12"
    lappend l {*}$deck_options
    lappend l "vvdd vdd 0 {vdd}" "vvss vss 0 0"
    if {$pad_kind eq "bit"} { lappend l "vvddq vddq 0 {vddq}" "vvddq_odt vddq_odt 0 {vddq}" }
    lappend l "* the bench's reference current into bias_gen (benches/bias_ref.spice, shared by every bench)" "xiref iref bias_ref"
    lappend l "xbias iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd vss bias_gen"
    lappend l "* ib_dqs feeds the strobe path in the lane: here a bench rppd" "xrl_dqs ib_dqs 0 0 rppd w=1u l=20u b=0 m=1"
    if {$kind eq "core"} {
        # ib_h1 and ib_h2 feed the h1 and h2 tap_dacs' reference stacks in the lane; where the core
        # deck leaves those DACs out (ib_h2 always, ib_h1 unless thr::core_h1 keeps the h1 DACs):
        # bench rppds that hold each output near the stacks' pin voltage (thr::core_ib_loads)
        variable core_ib_loads
        foreach p {ib_h1 ib_h2} {
            if {$p in $fports} continue
            if {![dict exists $core_ib_loads $p]} { thr::fail "deck: no bench load for bias_gen's $p" }
            lappend l "xrl_$p $p 0 0 rppd w=1u l=[dict get $core_ib_loads $p]u b=0 m=1"
        }
    }
    # clocks: 1 GHz complements, real edges through 50 ohm
    set tp [expr {$tclk / 2 - $tedge}]
    set vr [thr::vref]
    set tw [expr {$t0 + $tclk / 2 + 250e-12}]
    set pw [expr {$tclk / 2 - $tedge}]
    variable select
    if {$select ni {pulse smooth}} { thr::fail "deck: select '$select' is not pulse or smooth" }
    lappend l "vcke ckes 0 pulse(0 {vdd} [thr::fmt $t0] [thr::fmt $tedge] [thr::fmt $tedge] [thr::fmt $tp] [thr::fmt $tclk])" "rcke ckes clke 50"
    lappend l "vcko ckos 0 pulse({vdd} 0 [thr::fmt $t0] [thr::fmt $tedge] [thr::fmt $tedge] [thr::fmt $tp] [thr::fmt $tclk])" "rcko ckos clko 50"
    # the pad generator: le around the even samples, lo around the odd ones
    lappend l "vle le 0 dc [thr::fmt $vr]" "vlo lo 0 dc [thr::fmt $vr]"
    if {$select eq "pulse"} {
        lappend l "vsel sel 0 pulse(0 1 [thr::fmt $tw] [thr::fmt $tedge] [thr::fmt $tedge] [thr::fmt $pw] [thr::fmt $tclk])"
    } else {
        lappend l [thr::smooth_src bsel sel 0 1 $tw]
    }
    lappend l "bgen gen 0 v = v(lo) + (v(le) - v(lo)) * v(sel)"
    if {$pad_kind eq "eq"} {
        lappend l "* 40 ohm source, the specification's 200 fF of pad and ESD, dq_bit's 12 fF of pad wire" "rgen gen pad 40" "cpad pad 0 200f" "cw_pad pad 0 12f"
    } else {
        lappend l "* the DRAM model with its output enable (34 ohm from the generator), the specification's 200 fF of pad and ESD"
        lappend l {*}[thr::ctl dram_oe 1] "xdram pad gen dram_oe vddq 0 dram_pod_oe" "cpad pad 0 200f"
    }
    lappend l "* VREF from its 6-bit code through 200 ohm, with 2 pF of bench decoupling" "vvref vref_s 0 dc [thr::fmt $vr]" "rvref vref_s vref 200" "cvref vref 0 2p"
    # the controls: every port that is a code, a sign or a mode, at its start value
    set ports [expr {$kind eq "core" ? $fports : [thr::subckt_ports $top [expr {$kind eq "eq" ? "dq_eq" : "dq_bit"}]]}]
    lassign [thr::widths $ports [expr {$kind ne "core" || $core_h1}]] tap_bits trim_bits
    set start [dict create h1s 1 h1sb 0 cal_en 0 fsel 0 fval 0 odt_en 1 wr_d 0 wr_oe 0 wr_seg0 1 wr_seg1 1 rstb 1]
    foreach p $ports {
        if {[regexp {^(h1c|h2c)[0-9]+$|^t[0-3]s$|^t[0-3]c[0-9]+$} $p]} {
            lappend l {*}[thr::ctl $p 0]
        } elseif {[dict exists $start $p]} {
            lappend l {*}[thr::ctl $p [dict get $start $p]]
        }
    }
    set known {pad vref clke clko h1c* h1s h1sb h2c* t?s t?c* cal_en fsel fval ib_gm ib_h1 ib_h2 ib_trim vdd vss}
    if {$kind eq "eq"} {
        set spec [expr {[dict exists $signs h2sg] ? [dict get $signs h2sg] : "dc 1"}]
        if {[lindex $spec 0] eq "dc"} {
            set b [lindex $spec 1]
            if {$b ne "0" && $b ne "1"} { thr::fail "deck: h2sg 'dc $b' is not dc 0 or dc 1" }
            lappend l {*}[thr::ctl h2sg $b] {*}[thr::ctl h2sgb [expr {!$b}]]
        } else {
            lappend l "v_h2sg h2sg_s 0 $spec" "r_h2sg h2sg_s h2sg 1k"
            lappend l "b_h2sgb h2sgb_s 0 v = {vdd} - v(h2sg_s)" "r_h2sgb h2sgb_s h2sgb 1k"
        }
        lappend l [thr::instance xeq dq_eq $ports [concat $known h2sg h2sgb de do dh2 dh2b] {pad vref clke clko h2sg h2sgb de do dh2 dh2b cal_en} {}]
        lappend l "* de, do: deser28's input capacitance at the larger of its two clock states (thr::c_deser);"
        lappend l "* dh2, dh2b: the h2 tap_dac's sign inputs, which they drive in dq_bit (thr::c_h2sign)"
        lappend l "cl_de de 0 [thr::fmt $c_deser]" "cl_do do 0 [thr::fmt $c_deser]" "cl_dh2 dh2 0 [thr::fmt $c_h2sign]" "cl_dh2b dh2b 0 [thr::fmt $c_h2sign]"
        set prefix xeq
        set level_a 1.0; set level_b {}
    } elseif {$kind eq "bit"} {
        set words {q0 dq0 q1 dq1 q2 dq2 q3 dq3 q4 dq4 q5 dq5 q6 dq6 q7 dq7}
        lappend l [thr::instance xdq dq_bit $ports [concat $known odt_en wr_d wr_oe wr_seg0 wr_seg1 rstb q? wclk vddq vddq_odt] {pad vref clke clko cal_en odt_en wr_oe rstb} $words]
        lappend l "* the logic's inputs load the word outputs: about 5 fF each"
        foreach q {dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wclk} { lappend l "cl_$q $q 0 5f" }
        set prefix xdq.xeq
    } else {
        # no h2 code, h2 sign or pick and no decisions: the left-out DACs' and unroll_mux's loads sit
        # inside dq_eq_core; the h1 code and sign and ib_h1 where the h1 DACs stay in (thr::core_h1)
        set ck {pad vref clke clko t?s t?c* cal_en ib_gm ib_trim vdd vss}
        set cr {pad vref clke clko cal_en ib_gm ib_trim}
        if {$core_h1} { lappend ck h1c* h1s h1sb ib_h1; lappend cr h1c0 h1s h1sb ib_h1 }
        lappend l [thr::instance xeq dq_eq_core $ports $ck $cr {}]
        set prefix xeq
        set level_a 1.0; set level_b {}
    }
    # clko is high at time 0, so slicers 2 and 3 evaluate at the operating point; in the
    # calibration mode (no input) with the trim at the crossing their regeneration nodes sit
    # near the balanced point, where gmin and source stepping and ngspice's transient
    # operating point failed (the offset bench, typical corner, sample 8, 2026-12-20;
    # design notes). A nodeset starts them regenerated as a decision 1 (ap low, an high), one
    # of the two states that a slicer evaluating at DC holds whatever its input (its
    # integration nodes have fallen to about 0 V, so the input pair no longer acts); with it,
    # that step's operating point and the deck's first one converged at the first dynamic
    # gmin stepping (the nodeset of a decision 0 failed the deck's first one). The first
    # clock of every call is parked, so no counted decision follows that state.
    lappend l ".nodeset [join [lmap k {2 3} {set x "v([thr::core_node $k ap])=0 v([thr::core_node $k an])=[thr::fmt $vdd]"}] { }]"
    lappend l {*}[thr::probe_lines]
    lappend l ".end"
    return $l
}

# The deck's lines for the session's stops and reads: a node that equals the time (a stop on
# time itself set before a new transient lies in the previous one's past) and the saved
# vectors, at the equaliser's path thr::prefix.
proc thr::probe_lines {} {
    variable prefix
    set p $prefix
    set l [list "* a node that equals the time (1 V a second), for the session's stops" "vtnow tnow 0 pwl(0 0 1 1)"]
    lappend l ".save v(tnow) v(pad) v(vref) v($p.sump) v($p.sumn) [join [lmap k {0 1 2 3} {set x "v($p.s$k) v([thr::core_node $k ap]) v([thr::core_node $k an])"}] { }]"
    return $l
}

# --- the session -------------------------------------------------------------------------

# Opens ngspice in pipe mode on DECK in RUNDIR (with the kit's .spiceinit, one thread;
# scripts/ngspice.tcl, ngs::pipe_open), then sets the session's operating point methods
# (thr::optran_default) where they are not ngspice's own.
proc thr::open_session {deck rundir} {
    variable sess; variable optran_default; variable optran_ngspice
    if {[catch {ngs::pipe_open ::thr::sess $deck $rundir} r]} { thr::fail $r }
    thr::sess_init
    if {$optran_default ne $optran_ngspice} { thr::cmd $optran_default }
}

# The session's own state: no transient yet, no decision known.
proc thr::sess_init {} {
    variable sess
    set sess(started) 0
    set sess(stops) 0
    set sess(clock) 0
    set sess(prev) {{} {} {} {}}
    set sess(levels) [dict create e {} o {}]
    set sess(retries) 0
}

proc thr::close_session {} { ngs::pipe_close ::thr::sess {{rusage totcputime}} }

# Sends the command lines CMDS and returns ngspice's output up to a marker. Any line
# that ngspice marks as an error ends the bench.
proc thr::cmd {cmds} {
    if {[catch {ngs::pipe_cmd ::thr::sess $cmds} r]} { thr::fail $r }
    return $r
}

# The decisions of one stop's output line "@@q time d0 d1 d2 d3 q0 q1 q2 q3" (d: an minus ap
# of each slicer, q: its latch output): {d0 d1 d2 d3 q0 q1 q2 q3}, each 0 or 1. T: the stop's
# time; HALF: vdd / 2.
proc thr::parse_stop {rest t half} {
    set vals [regexp -all -inline {\S+} $rest]
    if {[llength $vals] != 9} { thr::fail "garbled decisions '$rest'" }
    foreach v $vals { if {![ngs::finite $v]} { thr::fail "decision '$v' is not a finite number" } }
    set tt [lindex $vals 0]
    # ngspice's echo gives the time to 6 digits: a stop just past T may read a hair below it
    if {$tt < $t * (1 - 1e-5)} { thr::fail "the transient stopped at [thr::fmt $tt], before [thr::fmt $t]" }
    set out {}
    foreach v [lrange $vals 1 4] { lappend out [expr {$v > 0}] }
    foreach v [lrange $vals 5 8] { lappend out [expr {$v > $half}] }
    return $out
}

# Runs the transient on to time T and returns, for slicers 0 .. 3, the decision as the
# sign of its regenerating nodes (1 when an lies above ap, which the latch takes as
# q = 1) and the latch output, each 0 or 1: {d0 d1 d2 d3 q0 q1 q2 q3}.
proc thr::run_to {t} {
    variable sess; variable tmax; variable prefix
    set c "delete all\nstop when v(tnow) > [thr::fmt $t]"
    if {!$sess(started)} {
        append c "\ntran 10p 100u 0 [thr::fmt $tmax]"
        set sess(started) 1
    } else {
        append c "\nresume"
    }
    append c "\nlet nn = length(time)\nlet tt = time\[nn-1\]"
    set e "echo @@q \$&tt"
    foreach k {0 1 2 3} {
        append c "\nlet dd$k = v([thr::core_node $k an])\[nn-1\] - v([thr::core_node $k ap])\[nn-1\]"
        append e " \$&dd$k"
    }
    foreach k {0 1 2 3} { append c "\nlet qq$k = v($prefix.s$k)\[nn-1\]"; append e " \$&qq$k" }
    append c "\n$e"
    set out [thr::cmd $c]
    incr sess(stops)
    set half [expr {[thr::env SIGNOFF_VDD] / 2.0}]
    foreach line $out {
        if {[regexp {^@@q (.*)$} $line -> rest]} { return [thr::parse_stop $rest $t $half] }
    }
    thr::fail "no decisions read at [thr::fmt $t] (output: [join [lrange $out end-5 end] { | }])"
}

# Ends the transient: the next run_to starts a new one from a fresh operating point (so a
# code change needs no settling: a binary DAC's code change kicks its shared bias lines,
# which take tens of ns to settle; design notes).
proc thr::restart {} {
    variable sess
    thr::cmd "destroy all"
    thr::fresh
}

# The session's state for a fresh transient.
proc thr::fresh {} {
    variable sess
    set sess(started) 0
    set sess(clock) 0
    set sess(prev) {{} {} {} {}}
    set sess(levels) [dict create e {} o {}]
}

# An operating point with both levels at V (level units): {v(pad) - v(vref), v(sump) - v(sumn)}.
proc thr::op_at {v} {
    variable prefix
    thr::set_level e $v; thr::set_level o $v
    set out [thr::cmd "op\nlet gu = v(pad) - v(vref)\nlet gd = v($prefix.sump) - v($prefix.sumn)\necho @@g \$&gu \$&gd\ndestroy all"]
    foreach line $out {
        if {[regexp {^@@g (\S+) (\S+)\s*$} $line -> u d] && [ngs::finite $u] && [ngs::finite $d]} { return [list $u $d] }
    }
    thr::fail "no operating point read at level [thr::fmt $v] (output: [join [lrange $out end-3 end] { | }])"
}

# The map from a level (pad minus VREF) to the generator's sources, from two operating points
# with the sources at VREF's source -+ DV (the bit deck: the DRAM driver and the termination
# divide the generator). Sets thr::level_a and thr::level_b; returns them.
proc thr::level_map {{dv 40e-3}} {
    variable level_a; variable level_b
    set vr [thr::vref]
    set level_a 1.0; set level_b 0.0
    lassign [thr::op_at [expr {$vr - $dv}]] u1
    lassign [thr::op_at [expr {$vr + $dv}]] u2
    lassign [thr::map_from [expr {$vr - $dv}] $u1 [expr {$vr + $dv}] $u2] level_a level_b
    return [list $level_a $level_b]
}

# The gain from the pad (minus VREF) to the summing nodes, v(sump) - v(sumn), from two
# operating points with the pad at -+ DV (the levels are left at 0 after).
proc thr::gain {{dv 10e-3}} {
    set a [thr::op_at [expr {-$dv}]]
    set b [thr::op_at $dv]
    thr::set_level e 0.0; thr::set_level o 0.0
    set du [expr {[lindex $b 0] - [lindex $a 0]}]
    if {abs($du) < 1e-6} { thr::fail "gain: the pad did not move between the two operating points" }
    set g [expr {([lindex $b 1] - [lindex $a 1]) / $du}]
    if {$g <= 0.1 || $g > 2} { thr::fail "gain: pad to summing nodes [thr::fmt $g] V/V, outside 0.1 to 2" }
    return $g
}

# Sets static controls: a dict node -> 0|1, applied at once (alter of their sources).
proc thr::set_ctl {ctl} {
    set vdd [thr::env SIGNOFF_VDD]
    set c {}
    dict for {node b} $ctl {
        if {$b ne "0" && $b ne "1"} { thr::fail "control $node: '$b' is not 0 or 1" }
        lappend c "alter v_$node dc = [expr {$b ? $vdd : 0}]"
    }
    if {[llength $c]} { thr::cmd [join $c \n] }
}

# The controls of a code: dict of node -> bit for PREFIX0 .. PREFIX(n-1).
proc thr::code_ctl {prefix code n} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $n)} { thr::fail "code '$code' is not one of $n bits" }
    set d {}
    set i 0
    foreach b [thr::bits_of $code $n] { dict set d $prefix$i $b; incr i }
    return $d
}

# The controls of the one h1 code and sign (H1S: 1 in use, 0 swaps every slicer's h1).
proc thr::h1_ctl {code h1s} {
    variable tap_bits
    set d [thr::code_ctl h1c $code $tap_bits]
    dict set d h1s $h1s; dict set d h1sb [expr {!$h1s}]
    return $d
}

# The controls of four signed trim values (thr::trim_code).
proc thr::trims_ctl {vals} {
    variable trim_bits
    if {[llength $vals] != 4} { thr::fail "trims: '$vals' is not four values" }
    set d {}
    foreach k {0 1 2 3} v $vals {
        lassign [thr::trim_code $v] s m
        if {$m >= (1 << $trim_bits)} { thr::fail "trim value $v beyond the $trim_bits-bit magnitude" }
        dict set d t${k}s $s
        set d [dict merge $d [thr::code_ctl t${k}c $m $trim_bits]]
    }
    return $d
}

# Sets a level for the even (le) or odd (lo) phase: pad minus VREF (volts) through the level map.
proc thr::set_level {phase v} {
    variable level_a; variable level_b; variable sess
    if {$phase ni {e o}} { thr::fail "set_level: phase '$phase' is not e or o" }
    set b [expr {$level_b eq "" ? [thr::vref] : $level_b}]
    set src [expr {$phase eq "e" ? "vle" : "vlo"}]
    thr::cmd "alter $src dc = [thr::fmt [expr {$level_a * $v + $b}]]"
}

# thr::set_level, recorded (thr::measure reads the odd level a call before it left).
proc thr::put_level {phase v} {
    variable sess
    thr::set_level $phase $v
    dict set sess(levels) $phase $v
}

# Times of the stops of cycle N: after the even and after the odd sampling edge.
proc thr::t_even {n} { variable t0; variable tclk; variable tread; return [expr {$t0 + $n * $tclk + $tread}] }
proc thr::t_odd {n} { variable t0; variable tclk; variable tread; return [expr {$t0 + ($n + 0.5) * $tclk + $tread}] }

# The phase of slicer K: e (0, 1) or o (2, 3).
proc thr::phase_of {k} {
    if {$k ni {0 1 2 3}} { thr::fail "slicer '$k' is not 0 to 3" }
    return [expr {$k < 2 ? "e" : "o"}]
}

# The first stop of a fresh transient (its operating point and clock 0), both phases at LV.
# ngspice's "Warning: singular matrix" at the operating point's first Newton try (a DAC cell
# that is off leaves a tail node held by one steering switch; dynamic gmin stepping then
# converges) ends the session's command as an error (scripts/ngspice.tcl); the transient is
# then started once more, from an operating point with both levels 1 mV lower (a parked level
# is any level far below the ramps). An operating point that fails outright (dynamic and true
# gmin stepping, source stepping and ngspice's transient operating point at its defaults of
# 100 ns steps for 10 us: "Transient op failed, timestep too small"; the offset bench's
# calibration steps, typical corner, sample 8, 2026-12-20, on the schematic and on dfe_core's
# extraction at different steps) is taken once more by the transient operating point alone at
# 1 ns steps for 2 us (thr::optran_retry), which converged on both of those steps; the session's
# setting (thr::optran_default) comes back after it. A second failure, or any other, ends the bench.
proc thr::first_stop {lv} {
    variable sess; variable optran_retry; variable optran_default
    thr::put_level e $lv; thr::put_level o $lv
    if {![catch {thr::run_to [thr::t_even 0]} q]} { set sess(started) 1; return $q }
    if {[string match "*singular matrix*" $q]} {
        # the failed command's output was read to its end (ngs::pipe_cmd)
        thr::restart
        incr sess(retries)
        puts stderr "threshold: the operating point warned of a singular matrix ($q); started once more, levels 1 mV lower"
        set lv [expr {$lv - 1e-3}]
        thr::put_level e $lv; thr::put_level o $lv
        set q [thr::run_to [thr::t_even 0]]
        set sess(started) 1
        return $q
    }
    if {![string match "*Transient op failed*" $q]} { error $q $::errorInfo }
    thr::restart
    incr sess(retries)
    puts stderr "threshold: the operating point failed ($q); started once more with the transient operating point alone ($optran_retry)"
    thr::cmd $optran_retry
    if {[catch {thr::run_to [thr::t_even 0]} q]} { error "$q (after '$optran_retry')" $::errorInfo }
    thr::cmd $optran_default
    set sess(started) 1
    return $q
}

# --- thresholds of several slicers in one transient ----------------------------------------
# JOBS: a list of {key slicer finder} (a finder from thr::finder_new or thr::finder_for).
# Each phase (e: slicers 0, 1; o: 2, 3) takes its jobs one at a time, the lower predicted
# threshold first (ORDER sorted; given: the order of JOBS), the two phases side by side.
# The call's first clock is parked for both phases (no decision counted); on a fresh
# transient it starts from an operating point with both levels parked; in a running one
# (after an earlier call) SWITCH, if given, is run 100 ps after that clock's odd sample
# (a control changed while both phases are parked: the h2 sign of the taps bench). Every
# counted decision follows the history of thr::valid_history: the measured slicer's own
# previous decision and the last decision of the slicer the other phase was measuring then
# (of both its slicers, if that phase has had no job). A parked phase sits thr::park below
# its finder's level; a phase whose jobs are done, below its last threshold. CHECK, if given,
# is called at every stop with the phase, the clock and the four decisions (a bench's own
# checks). PLACE, if given, is called as {*}PLACE RES KEY K F when a phase takes its next job (not
# its first), RES the jobs done so far (dict key -> finder), KEY, K, F that job's: it returns the
# finder that the job runs (a prediction placed from the thresholds found, or F), which must be
# one still to run. Returns {dict key -> finder (done), clocks}.
proc thr::measure {jobs {switch {}} {order sorted} {check {}} {place {}}} {
    variable sess; variable park; variable tread
    if {![llength $jobs]} { thr::fail "measure: no jobs" }
    set queue(e) {}; set queue(o) {}
    set keys {}
    foreach j $jobs {
        if {[llength $j] != 3} { thr::fail "measure: job '$j' is not {key slicer finder}" }
        lassign $j key k f
        if {$key in $keys} { thr::fail "measure: key $key twice" }
        lappend keys $key
        if {[catch {dict get $f L}] || [dict get $f done]} { thr::fail "measure: job $key has no finder that is still to run" }
        lappend queue([thr::phase_of $k]) [list $key $k $f]
    }
    if {$order eq "sorted"} {
        foreach ph {e o} { set queue($ph) [lsort -real -index 3 [lmap j $queue($ph) {concat $j [thr::finder_level [lindex $j 2]]}]] }
        foreach ph {e o} { set queue($ph) [lmap j $queue($ph) {lrange $j 0 2}] }
    } elseif {$order ne "given"} { thr::fail "measure: order '$order' is not sorted or given" }
    # a level far below every job: the parked level of a phase that has no job
    set lowest {}
    foreach j $jobs { set x [expr {[thr::finder_level [lindex $j 2]] - $park}]; if {$lowest eq "" || $x < $lowest} { set lowest $x } }
    set res [dict create]
    foreach ph {e o} {
        # cur: the job whose level is on the pad at the phase's next sample; lastref: the
        # slicer(s) whose decision at the phase's last sample the other phase's history reads
        set cur($ph) {}
        set lastref($ph) [expr {$ph eq "e" ? {0 1} : {2 3}}]
        set lastpark($ph) $lowest
        set want($ph) park
        if {[llength $queue($ph)]} {
            set cur($ph) [lindex $queue($ph) 0]; set queue($ph) [lrange $queue($ph) 1 end]
            set lastref($ph) [lindex $cur($ph) 1]
        }
    }
    set n0 $sess(clock)
    set fresh [expr {!$sess(started)}]
    # the call's first clock: both phases parked
    foreach ph {e o} { set lv($ph) [expr {$cur($ph) eq "" ? $lowest : [thr::finder_level [lindex $cur($ph) 2]] - $park}] }
    set lim 40
    foreach j $jobs { incr lim [expr {2 * [dict get [lindex $j 2] maxn] + 8}] }
    for {set n $n0} {$n < $n0 + $lim} {incr n} {
        foreach ph {e o} {
            if {$ph eq "e"} {
                if {$n == $n0 && $fresh} {
                    set q [thr::first_stop [expr {min($lv(e), $lv(o))}]]
                } else {
                    if {$n == $n0} {
                        # a running transient: this clock's even level was set by the call
                        # before (a park); the odd one below both the old and the new park
                        set old [dict get $sess(levels) o]
                        thr::put_level o [expr {$old eq "" ? $lv(o) : min($old, $lv(o))}]
                    }
                    set q [thr::run_to [thr::t_even $n]]
                }
            } else {
                set q [thr::run_to [thr::t_odd $n]]
            }
            if {$check ne ""} { {*}$check $ph $n [lrange $q 0 3] }
            # feed this phase's finder (not on the call's first, parked clock)
            set oph [expr {$ph eq "e" ? "o" : "e"}]
            if {$cur($ph) ne ""} {
                lassign $cur($ph) key k f
                set lastref($ph) $k
                if {$n > $n0} {
                    set ds [lmap r $lastref($oph) {lindex $sess(prev) $r}]
                    set other [expr {"" in $ds ? "" : ("1" in $ds ? 1 : 0)}]
                    set f [thr::finder_update $f $want($ph) [lindex $q $k] [thr::valid_history [lindex $sess(prev) $k] $other]]
                    if {[thr::finder_done $f]} {
                        dict set res $key $f
                        set lastpark($ph) [expr {[lindex [thr::finder_result $f] 0] - $park}]
                        set cur($ph) {}
                        if {[llength $queue($ph)]} {
                            set cur($ph) [lindex $queue($ph) 0]; set queue($ph) [lrange $queue($ph) 1 end]
                            if {$place ne ""} {
                                lassign $cur($ph) nkey nk nf
                                set nf [{*}$place $res $nkey $nk $nf]
                                if {[catch {dict get $nf L}] || [dict get $nf done]} { thr::fail "measure: the placed job $nkey has no finder that is still to run" }
                                set cur($ph) [list $nkey $nk $nf]
                            }
                        }
                    } else {
                        set cur($ph) [list $key $k $f]
                    }
                }
            }
            foreach k [expr {$ph eq "e" ? {0 1} : {2 3}}] { lset sess(prev) $k [lindex $q $k] }
            if {$ph eq "o" && $cur(e) eq "" && $cur(o) eq "" && ![llength $queue(e)] && ![llength $queue(o)]} {
                set sess(clock) [expr {$n + 1}]
                return [list $res [expr {$n - $n0 + 1}]]
            }
            # this phase's level for its next sample
            if {$cur($ph) eq ""} {
                set want($ph) park
                thr::put_level $ph $lastpark($ph)
            } else {
                set f [lindex $cur($ph) 2]
                set want($ph) [thr::finder_want $f]
                thr::put_level $ph [expr {$want($ph) eq "park" ? [thr::finder_level $f] - $park : $want($ph)}]
            }
            if {$ph eq "e" && $n == $n0 && !$fresh && $switch ne ""} {
                thr::run_to [expr {[thr::t_odd $n] - $tread + 100e-12}]
                uplevel 1 $switch
            }
        }
    }
    set left {}
    foreach ph {e o} { if {$cur($ph) ne ""} { lappend left "[lindex $cur($ph) 0]: [lrange [dict get [lindex $cur($ph) 2] hist] end-5 end]" } }
    thr::fail "measure: the ramps did not finish in $lim clocks ([join $left {; }])"
}

# The decisions of NCLK clocks from a fresh operating point at the controls set now, both
# levels at LV: a list, one {d0 d1 d2 d3} a clock (the even slicers' from the even stop, the
# odd ones' from the odd stop of the same clock).
proc thr::decide_fresh {nclk {lv 0.0}} {
    variable sess
    thr::restart
    set out {}
    for {set n 0} {$n < $nclk} {incr n} {
        set qe [expr {$n == 0 ? [thr::first_stop $lv] : [thr::run_to [thr::t_even $n]]}]
        set qo [thr::run_to [thr::t_odd $n]]
        lappend out [concat [lrange $qe 0 1] [lrange $qo 2 3]]
    }
    set sess(clock) $nclk
    return $out
}
