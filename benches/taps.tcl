# taps.tcl: the taps bench. Both tap DACs, input-referred (pad minus VREF), on the product's
# equaliser (circuits/dq_eq.spice: gm_deg, the summing loads, the four slicers, the real DACs
# and unroll_mux as the slicers' load; benches/threshold.tcl writes the deck, runs the ngspice
# session and finds each threshold).
#
#   tclsh benches/taps.tcl                 CI's mode: the code set below (signoff runs it so)
#   tclsh benches/taps.tcl full            every code 0 to 63 (make taps-full)
#   tclsh benches/taps.tcl full --parts N  the same, the codes split over N sessions side by
#                                          side (N = 1, 2, 3 or 4; one thread each)
# (from the project's root). Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR,
# $SIGNOFF_VDD, $SIGNOFF_VDDQ, $SIGNOFF_CORNER.
#
# Code set (CI's mode): {0 1 2 3 4 7 8 15 16 31 32 47 48 55 56 59 60 61 62 63}. Both DACs are
# binary-weighted, so each step between adjacent codes is the carry into one bit, and the
# steps into a bit differ only by the cells that are on beside it: the step is measured at
# the bit's lightest instance (2^k - 1 to 2^k: 0-1, 1-2, 3-4, 7-8, 15-16, 31-32) and at its
# heaviest (63 - 2^k to 64 - 2^k: 62-63, 61-62, 59-60, 55-56, 47-48), where the port carries
# the most current and its compliance bites. The set also holds 2-3 and 60-61 (the LSB beside
# bit 1 off and on), so the step figures are the largest and smallest of 13 of the 63 steps;
# least is code 0 and most code 63, as in the full sweep. The set is symmetric under
# c -> 63 - c, so the pairing below (h2 at c, h1 at 63 - c in one run) keeps both taps on the
# same 20 codes. The full mode measures every code and every one of the 63 steps.
#
# A tap's value at code c is half the change of a slicer's threshold, as pad minus VREF,
# between the tap's two signs at that code, on that one slicer (the other tap's sign held),
# so the slicer's own offset cancels and what code 0 leaves shows.
#
# Decision history. A slicer's threshold moves with the decisions just before it: its own
# previous decision (1 ns before) and the other phase's last one (0.5 ns before); in the
# circuit of 2026-12-19 each lifted it by about 4 to 5.5 mV at the pad after a 1 (typical, code
# 0), and decisions 1.5 ns back and the pad's level 0.5 ns back did not move it; after the latch
# and reset changes of 2026-12-20 the memory bench gave -0.18 mV (own) and -0.31 mV (other
# phase) at the slicer input (schematic, typical, code 0; design notes). Every threshold here is taken
# after 0s: from a ramp (thr::finder_*) whose counted decisions each follow a decision 0 of
# the same slicer and a decision 0 of the other phase's measured slicer. The ramp rises
# 0.5 mV a clock from a start below a prediction; the first 1 right above a counted 0 gives
# the threshold within a bracket of +-0.25 mV (between sessions one code's thresholds repeat
# only to about +-0.8 mV, cause not found: docs/attempts/taps-cost.md). A measured slicer
# parks 15 mV below its ramp (decision 0) after any 1 and once its threshold is found, so
# the other phase's ramp goes on after 0s. A prediction only places the ramp's start (and
# picks its coarse stages); the threshold is the ramp's bracket whatever the prediction.
#
# Predictions (taps::predict), from the codes the session has measured: by superposition,
# T(c) = T(a) + T(c - a) - T(0) for a code a whose bits are a part of c's (both DACs are
# binary in c: h2 at c, h1 at 63 - c, the bitwise complement); a power of two from the bit
# below, T(2^k) = T(0) + 2 (T(2^(k-1)) - T(0)); otherwise a straight line through the last
# four measured codes; in CI's mode a superposition or a power of two corrected by the series'
# last superposition residual. The PM ramp is placed from this code's PP threshold less twice
# the predicted h2 (PM = PP - 2 h2(c)), which cancels the error common to the two; the MP ramp
# from this code's PM and the slicer's offset at the code measured last (MP = 2 offset - PM:
# PM + MP = 2 offset, h1 and h2 cancel; the offset moves by 0.3 mV a code or less). Every ramp
# from a prediction starts 0.75 mV below it and, from a 1 with no 0 below, jumps 1 mV down
# (doubling). A session's first PP takes coarse stages (8, 2 mV) from 8 mV below its design
# guess, its first MP (at - PM, the offset unknown) a 2 mV stage from 6 mV below, a line over a
# gap the coarse stages from 48 mV below. In the full mode a part after the first warms up on
# the code before its share.
#
# Codes. One run (fresh operating point: a code change kicks the DACs' shared bias lines
# for tens of ns) a code c and h1 sign: the h2 DAC at code c, the one h1 code of the four h1
# DACs at 63 - c, so that no threshold lies beyond about the h1 tap's full scale at the pad
# (h1 and h2 both at one code put thresholds at 0.38 V, beyond gm_deg's linear range). Three
# thresholds a slicer (slicers 0 and 2, the +h1 slicers of the even and odd phase):
#   PP  h1 sign + (threshold up), h2 sign + (threshold up)
#   PM  h1 +, h2 - (the same run: the h2 sign changes 100 ps after an odd sample, one
#       parked clock; its dynamic driver settles in 149 ps)
#   MP  h1 -, h2 + (a second run)
# h2(c) = (PP - PM) / 2 and h1(63 - c) = (PP - MP) / 2, each on one slicer. So h1 at code 63
# is measured with h2 at code 0, and h2 at 63 with h1 at 0. The deck is the product's
# equaliser (circuits/dq_eq.spice, benches/threshold.tcl), whose four h1 DACs share one code
# and one sign: slicers 1 and 3 (the -h1 slicers, not measured) take the other side of the
# same h1 in every run, as in use: with h1 sign + they sit h1 below the measured slicers (and
# decide 1 at the measured levels), with h1 sign - h1 above (and decide 0). (Until
# 2026-12-20 the bench's own deck gave slicers 1 and 3 their own h1 DACs, held at code 63
# with the sign that raised them: its h1 at code 63 read 174.3 mV at the typical corner
# against 181.5 mV here on the same netlist. The other slicers' decisions and port currents
# kick the shared summing nodes at the sampling instant, and the -h1 slicer's flip between the
# two h1 runs widens the tap as it does in use; design notes.) Every trim at code 0.
# A decision is the sign of the slicer's regenerating nodes 470 ps after its clock edge.
#
# Figures (taps::figures, from whatever codes were measured): each tap's least (magnitude
# at code 0), most (at code 63), largest and smallest step over the mode's adjacent pairs,
# the worse of the two slicers for each; code 0, code 63 or a pair missing is an error.
# Writes taps_table.txt (every threshold) and taps_ramps.txt (each ramp's prediction,
# result and decisions) in $SIGNOFF_DIR. On any failure it prints no figure and exits 1.
# Cost (dfe_core's extraction, one session, one thread, KLU): CI's mode took 450 clocks and 739
# CPU s at the typical corner, 454 and 715 at the slow one, 460 and 804 at the fast one
# (`/usr/bin/time -v signoff sim signoff/lane.toml taps --corner C`, 2026-12-21, commit 3687f04's
# benches with the KLU and ramp changes of docs/attempts/ci-time.md attempts 12 and 13, user plus
# system time of the whole command, fresh operating points included, on a machine loaded to about
# 6 by other runs: 1.6 to 1.75 CPU s a clock); 624 and 787 CPU s at slow and typical at a load of 1
# to 5 (a session's CPU moves by about 10 % with the machine's state); before those changes 522 to
# 548 clocks and 907 to 985 CPU s at a load of about 6. With every prediction exact the loop would
# take about 300 clocks (replayed on mock slicers at the measured thresholds). Before, on the
# bench's own deck with 10 fF for unroll_mux (2026-12-19, docs/attempts/taps-cost.md, attempt 4):
# 432 to 519 clocks; the full mode 1123 to 1241 clocks and 72 to 80 CPU minutes a corner before
# the predictions above.

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

namespace eval taps {
    # CI's code set: every carry of the binary DACs at its lightest and heaviest instance
    variable ci_codes {0 1 2 3 4 7 8 15 16 31 32 47 48 55 56 59 60 61 62 63}
    variable delta 0.5e-3       ;# the ramp's last step (V at the pad a clock)
    variable start 0.75e-3      ;# a fine ramp starts this far below its prediction
    variable jump 1e-3          ;# and goes this far down (doubled each time) from a 1 with no 0 below
    # first-code guesses (typical corner, design values): tap steps at the pad, volts a code
    variable guess_h2 1.1e-3
    variable guess_h1 2.8e-3
    variable keys {PP0 PM0 MP0 PP2 PM2 MP2}
    variable residual 1         ;# superpositions corrected by the last residual (CI's mode)
    variable ramps {}           ;# the session's ramps: {code key kind prediction threshold decisions}
}
# the first clock edge 0.3 ns after the operating point (the deck starts in reset)
set thr::t0 0.3e-9
# KLU in place of Sparse 1.3 (docs/attempts/ci-time.md, attempt 12): 7.7 % less CPU a clock on this
# deck, every figure the same at the typical corner; the operating points keep ngspice's plain
# Newton try first (no noopiter)
set thr::deck_options {{.option klu}}

proc taps::fail {msg} {
    catch {thr::close_session}
    puts stderr "taps: $msg"
    exit 1
}

# --- code sets and arithmetic (plain Tcl, tests/test_taps.tcl) ---------------------------

# The codes of a mode: ci (the set above) or full (0 to 63).
proc taps::mode_codes {mode} {
    variable ci_codes
    switch -- $mode {
        ci { return $ci_codes }
        full { set out {}; for {set c 0} {$c < 64} {incr c} { lappend out $c }; return $out }
    }
    thr::fail "mode '$mode' is not ci or full"
}

# The steps a code set holds: every pair {c c+1} of codes both in the set.
proc taps::adjacent_pairs {codes} {
    set out {}
    foreach c [lsort -integer -unique $codes] { if {[expr {$c + 1}] in $codes} { lappend out [list $c [expr {$c + 1}]] } }
    return $out
}

# A code set the pairing can measure: codes 0 to 63, no repeat, holding 0 and 63, and
# symmetric under c -> 63 - c (h1 at 63 - c is measured beside h2 at c).
proc taps::check_codes {codes} {
    if {![llength $codes]} { thr::fail "no codes" }
    foreach c $codes { if {![string is integer -strict $c] || $c < 0 || $c > 63} { thr::fail "code '$c' is not 0 to 63" } }
    if {[llength [lsort -unique $codes]] != [llength $codes]} { thr::fail "a code repeats in {$codes}" }
    foreach c {0 63} { if {$c ni $codes} { thr::fail "code $c is not in the set" } }
    foreach c $codes { if {[expr {63 - $c}] ni $codes} { thr::fail "code $c is in the set but [expr {63 - $c}] is not (the pairing needs both)" } }
    return $codes
}

# The codes of part K of N: contiguous runs of the mode's codes. Each cut sits at the place
# nearest its even share where the codes on its two sides are not adjacent (c and c + 1), so
# that every step the set holds is taken within one session (thresholds repeat between sessions
# only to about +-0.8 mV); of two such places equally near, the later (a later part also
# measures its warm-up code); where every neighbour is adjacent (the full mode) at the even share.
proc taps::part_cut {codes j n} {
    set m [llength $codes]
    set ideal [expr {($j * $m) / $n}]
    if {$j <= 0} { return 0 }
    if {$j >= $n} { return $m }
    set best {}
    for {set i 1} {$i < $m} {incr i} {
        if {[lindex $codes $i] == [lindex $codes [expr {$i - 1}]] + 1} continue
        if {$best eq "" || abs($i - $ideal) <= abs($best - $ideal)} { set best $i }
    }
    if {$best eq ""} { return $ideal }
    return $best
}
proc taps::part_codes {codes k n} {
    set a [taps::part_cut $codes $k $n]
    set b [expr {[taps::part_cut $codes [expr {$k + 1}] $n] - 1}]
    if {$b < $a} { thr::fail "part $k of $n of {$codes} holds no code" }
    return [lrange $codes $a $b]
}

# A table row: {c PP0 PM0 MP0 PP2 PM2 MP2 clocks}; an error unless it is one.
proc taps::check_row {r} {
    if {[llength $r] != 8} { thr::fail "garbled row (not 8 fields): $r" }
    lassign $r c
    if {![string is integer -strict $c] || $c < 0 || $c > 63} { thr::fail "garbled row (code '$c'): $r" }
    foreach v [lrange $r 1 6] { if {![ngs::finite $v]} { thr::fail "garbled row ('$v' is not a number): $r" } }
    if {![string is integer -strict [lindex $r 7]]} { thr::fail "garbled row (clocks '[lindex $r 7]'): $r" }
    return $r
}

# A tap's values on the two slicers from the rows: TAP h2 gives dict code -> value at c
# (PP - PM) / 2, h1 at 63 - c (PP - MP) / 2. Returns {dict slicer 0} {dict slicer 2}.
proc taps::tap_values {rows tap} {
    set out {}
    foreach sl {0 1} {
        set b [expr {1 + 3 * $sl}]
        set d {}
        foreach r $rows {
            set c [lindex $r 0]
            if {$tap eq "h2"} {
                dict set d $c [thr::tap_value [lindex $r $b] [lindex $r [expr {$b + 1}]]]
            } else {
                dict set d [expr {63 - $c}] [thr::tap_value [lindex $r $b] [lindex $r [expr {$b + 2}]]]
            }
        }
        lappend out $d
    }
    return $out
}

# The figures from the rows of whatever codes were measured (any order) and PAIRS, the
# steps {a a+1} the mode lists: for each tap, least (magnitude at code 0, the larger of the
# two slicers), most (at code 63, the smaller), step and least step (the largest and the
# smallest of the listed steps over both slicers). Only steps between adjacent codes are
# taken; code 0, code 63 or a listed pair missing, a repeated code or a garbled row is an
# error. Returns {h1 {least most step least_step} h2 {...}}.
proc taps::figures {rows pairs} {
    if {![llength $rows]} { thr::fail "no rows" }
    if {![llength $pairs]} { thr::fail "no steps listed" }
    set seen {}
    foreach r $rows {
        taps::check_row $r
        set c [lindex $r 0]
        if {$c in $seen} { thr::fail "code $c measured twice" }
        lappend seen $c
    }
    foreach p $pairs {
        if {[llength $p] != 2 || ![string is integer -strict [lindex $p 0]] || ![string is integer -strict [lindex $p 1]]} { thr::fail "step '$p' is not two codes" }
        if {[lindex $p 1] != [lindex $p 0] + 1} { thr::fail "step '$p' is not between adjacent codes" }
    }
    set out {}
    foreach tap {h1 h2} {
        set least {}; set most {}; set smax {}; set smin {}
        foreach d [taps::tap_values $rows $tap] {
            foreach c {0 63} { if {![dict exists $d $c]} { thr::fail "$tap: code $c not measured" } }
            set l [expr {abs([dict get $d 0])}]
            set m [dict get $d 63]
            if {$least eq "" || $l > $least} { set least $l }
            if {$most eq "" || $m < $most} { set most $m }
            foreach p $pairs {
                lassign $p a b
                foreach x $p { if {![dict exists $d $x]} { thr::fail "$tap: step $a-$b listed but code $x not measured" } }
                set st [expr {[dict get $d $b] - [dict get $d $a]}]
                if {$smax eq "" || $st > $smax} { set smax $st }
                if {$smin eq "" || $st < $smin} { set smin $st }
            }
        }
        dict set out $tap [list $least $most $smax $smin]
    }
    return $out
}

# A prediction of a series' value at code C from HIST (dict code -> value at the codes
# measured before, in the order measured) and SLOPE (a guess, volts a code, for a series with
# one point). Returns {value kind}; kind: sup (superposition), dbl (a power of two from the
# bit below), line (the last four, C next to the last), gap (the same over a gap), guess, none.
# In CI's mode a superposition is corrected by the residual of the series' last one (the
# value measured less its superposition, which gm_deg's curvature makes systematic): on the
# tables of 2026-12-19 that halved the mean miss of the PP and MP predictions; in the full
# mode (each code next to the last) it is left off.
proc taps::predict {hist c slope} {
    variable residual
    lassign [taps::predict_raw $hist $c $slope] p kind
    if {$kind ni {sup dbl} || !$residual} { return [list $p $kind] }
    set have [dict keys $hist]
    for {set i [expr {[llength $have] - 1}]} {$i >= 1} {incr i -1} {
        set x [lindex $have $i]
        set before [dict filter $hist script {k v} { expr {[lsearch -exact [lrange $have 0 [expr {$i - 1}]] $k] >= 0} }]
        lassign [taps::predict_raw $before $x $slope] q qk
        if {$qk eq "sup"} { return [list [expr {$p + [dict get $hist $x] - $q}] $kind] }
    }
    return [list $p $kind]
}

# The same without the correction.
proc taps::predict_raw {hist c slope} {
    if {![dict size $hist]} { return {{} none} }
    set have [lsort -integer [dict keys $hist]]
    if {[dict exists $hist 0]} {
        set t0 [dict get $hist 0]
        foreach a [lreverse $have] {
            if {$a == 0 || $a >= $c || ($a & $c) != $a} continue
            set b [expr {$c - $a}]
            if {[dict exists $hist $b]} { return [list [expr {[dict get $hist $a] + [dict get $hist $b] - $t0}] sup] }
        }
        if {$c > 1 && ($c & ($c - 1)) == 0 && [dict exists $hist [expr {$c / 2}]]} {
            return [list [expr {$t0 + 2.0 * ([dict get $hist [expr {$c / 2}]] - $t0)}] dbl]
        }
    }
    set below [lmap a $have { expr {$a < $c ? $a : [continue]} }]
    if {![llength $below]} { set below $have }
    if {[llength $below] == 1} {
        set a [lindex $below 0]
        return [list [expr {[dict get $hist $a] + $slope * ($c - $a)}] guess]
    }
    set xs [lrange $below end-3 end]
    set m [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs {
        set y [dict get $hist $x]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set k [expr {($m * $sxy - $sx * $sy) / ($m * $sxx - $sx * $sx)}]
    set a0 [expr {($sy - $k * $sx) / $m}]
    return [list [expr {$a0 + $k * $c}] [expr {$c - [lindex $xs end] == 1 ? "line" : "gap"}]]
}

# The ramp of a prediction's kind: {deltas start maxn}. A prediction from measured codes (sup,
# dbl, line, guess, off, offset) gets the fine ramp alone; a line over a gap the coarse stages
# from 48 mV below; a session's first PP (none: the design guess, which missed by -6 to +43 mV on
# the tables of 2026-12-21) the coarse stages from 8 mV below (a start too high costs a jump
# down, a start too low a coarse step a clock); a session's first MP (mirror: at - PM, the
# offset unknown) a 2 mV stage from 6 mV below.
proc taps::ramp_of {kind} {
    variable delta; variable start
    switch -- $kind {
        sup - dbl - line - guess - off - offset { return [list [list $delta] $start 60] }
        gap { return [list [list 8e-3 2e-3 $delta] 48e-3 120] }
        none { return [list [list 8e-3 2e-3 $delta] 8e-3 120] }
        mirror { return [list [list 2e-3 $delta] 6e-3 80] }
    }
    thr::fail "ramp_of: kind '$kind'"
}

# The prediction for series KEY (PP0 ... MP2) at code C from the session's ROWS before it
# and NOW, the thresholds already found at C (dict key -> value). Returns {value kind}.
proc taps::predict_key {key c rows now} {
    variable guess_h1; variable guess_h2; variable keys
    set kind [string range $key 0 1]
    set sl [string index $key 2]
    set col [expr {1 + [lsearch -exact $keys $key]}]
    if {$kind eq "PP"} {
        set h {}
        foreach r $rows { dict set h [lindex $r 0] [lindex $r $col] }
        lassign [taps::predict $h $c [expr {$guess_h2 - $guess_h1}]] p k
        if {$k eq "none"} { set p [expr {$guess_h1 * (63 - $c) + $guess_h2 * $c}] }
        return [list $p $k]
    }
    if {![dict exists $now PP$sl]} { thr::fail "predict_key: $key before PP$sl at code $c" }
    set pp [dict get $now PP$sl]
    if {$kind eq "PM"} {
        # PM = PP - 2 h2(c), h2 by row code c from the rows' (PP - PM) / 2 (binary in c)
        set h {}
        foreach r $rows { dict set h [lindex $r 0] [thr::tap_value [lindex $r [expr {$col - 1}]] [lindex $r $col]] }
        lassign [taps::predict $h $c $guess_h2] v k
        # h2 at a first code: a guess, close at code 0 (the DAC off)
        if {$k eq "none"} { set v [expr {$guess_h2 * $c}]; set k [expr {$c == 0 ? "off" : "guess"}] }
        return [list [expr {$pp - 2.0 * $v}] $k]
    } else {
        # MP: PM + MP = 2 offset (the h1 and h2 terms cancel), so MP = 2 offset - PM, from this
        # code's PM and the slicer's offset (PM + MP) / 2 at the code measured last, which moves
        # by 0.3 mV a code or less (on the tables of 2026-12-21 its mean miss was 0.69 mV, that of
        # PP less twice a superposed h1 1.72 mV); at a session's first code at - PM (the mirror
        # ramp: the offset unknown)
        if {![dict exists $now PM$sl]} { thr::fail "predict_key: $key before PM$sl at code $c" }
        set pm [dict get $now PM$sl]
        if {![llength $rows]} { return [list [expr {-$pm}] mirror] }
        set r [lindex $rows end]
        set o [expr {0.5 * ([lindex $r [expr {$col - 1}]] + [lindex $r $col])}]
        return [list [expr {2.0 * $o - $pm}] offset]
    }
}

# The controls of one run: h2 at code C with sign H2S, the one h1 code 63 - C of the four h1
# DACs with the one sign H1S (1: slicers 0 and 2 up, 1 and 3 down, as in use; 0 swaps all
# four), every trim at 0 (no mismatch in this bench).
proc taps::controls {c h1s h2s} {
    set d [thr::code_ctl h2c $c 6]
    set d [dict merge $d [thr::h1_ctl [expr {63 - $c}] $h1s] [thr::trims_ctl {0 0 0 0}]]
    dict set d h2sg $h2s; dict set d h2sgb [expr {!$h2s}]
    return $d
}

# The two finders {slicer 0, slicer 2} of segment KIND (PP, PM or MP) at code C, placed
# from the session's ROWS and NOW (the thresholds found at C so far, dict key -> value).
proc taps::finders {kind c rows now} {
    variable jump
    set out {}
    foreach sl {0 2} {
        lassign [taps::predict_key $kind$sl $c $rows $now] p k
        lassign [taps::ramp_of $k] deltas st maxn
        set f [thr::finder_new $p $deltas $st $maxn]
        # a fine ramp's jump down from a 1 with no 0 below: taps::jump (the library's default is four
        # fine steps; its misses are mostly within 1 mV here, so a shorter jump climbs back sooner)
        if {[llength $deltas] == 1} { dict set f jump $jump }
        dict set f kind $k
        dict set f p0 $p
        lappend out $f
    }
    return $out
}

# The record of a finished ramp: {code key kind prediction threshold decisions}.
proc taps::ramp_record {c key f} {
    return [list $c $key [dict get $f kind] [thr::fmt [dict get $f p0]] [thr::fmt [lindex [thr::finder_result $f] 0]] [llength [dict get $f hist]]]
}

# One run from a fresh operating point: code C, h1 sign H1S, segments SEGS (a list of
# {kind h2sign}, e.g. {{PP 1} {PM 0}}); each segment's finders are placed when it starts,
# from ROWS and the thresholds found before it (NOW, dict key -> value, PP0 ... MP2), and
# measured by thr::measure (slicer 0 on the even phase, slicer 2 on the odd one); a later
# segment continues the transient, its h2 sign changed 100 ps after the odd sample of its
# first, parked clock. Returns {NOW with this run's thresholds, clocks}.
proc taps::run {c h1s segs rows now} {
    variable sess_fresh; variable ramps
    if {!$sess_fresh} { thr::restart }
    set sess_fresh 0
    set nclk 0
    set first 1
    foreach s $segs {
        lassign $s key h2s
        lassign [taps::finders $key $c $rows $now] fe fo
        set jobs [list [list ${key}0 0 $fe] [list ${key}2 2 $fo]]
        if {$first} {
            thr::set_ctl [taps::controls $c $h1s $h2s]
            lassign [thr::measure $jobs] r n
        } else {
            lassign [thr::measure $jobs [list thr::set_ctl [dict create h2sg $h2s h2sgb [expr {!$h2s}]]]] r n
        }
        foreach sl {0 2} {
            set f [dict get $r $key$sl]
            dict set now $key$sl [lindex [thr::finder_result $f] 0]
            lappend ramps [taps::ramp_record $c $key$sl $f]
        }
        incr nclk $n
        set first 0
    }
    return [list $now $nclk]
}

# Measures code C after the session's ROWS. Returns the row {c PP0 PM0 MP0 PP2 PM2 MP2 clocks}.
proc taps::measure_code {c rows} {
    variable keys
    lassign [taps::run $c 1 {{PP 1} {PM 0}} $rows {}] now n1
    lassign [taps::run $c 0 {{MP 1}} $rows $now] now n2
    set row [list $c]
    foreach k $keys { lappend row [dict get $now $k] }
    lappend row [expr {$n1 + $n2}]
    return $row
}

# Measures codes CODES (in order) in one session in RUN; returns the rows.
proc taps::run_codes {codes run} {
    variable sess_fresh
    set deck [file join $run taps.sp]
    set f [open $deck w]; puts $f [join [thr::deck "taps bench" {}] \n]; close $f
    thr::open_session $deck $run
    set sess_fresh 1
    set rows {}
    foreach c $codes { lappend rows [taps::measure_code $c $rows] }
    thr::close_session
    return $rows
}

# A child: measures its share (part K of N) of the mode's codes and writes the rows to
# part<K>.txt and its ramps to part<K>.ramps. A part after the first measures the code before
# its share first and drops it (a warm-up): so its first code's ramps start from a prediction,
# as in one session, and not from the coarse stages of a session's first code (in the first
# full sweep in three parts, of 2026-12-19, the first codes 21 and 42 stood out as h2 steps of
# 1.60 and 2.10 mV among 0.6 to 1.35: docs/attempts/taps-cost.md).
proc taps::child {mode k n} {
    variable ramps; variable residual
    set residual [expr {$mode eq "ci"}]
    set dir [thr::env SIGNOFF_DIR]
    set all [taps::mode_codes $mode]
    set codes [taps::part_codes $all $k $n]
    set warm {}
    if {$k > 0} { set warm [lindex $all [expr {[lsearch -exact $all [lindex $codes 0]] - 1}]] }
    set run [file join $dir part$k]
    file mkdir $run
    set rows [taps::run_codes [concat $warm $codes] $run]
    if {$warm ne ""} {
        set rows [lrange $rows 1 end]
        set ramps [lmap r $ramps { expr {[lindex $r 0] == $warm ? [continue] : $r} }]
    }
    set f [open [file join $dir part$k.txt] w]
    foreach r $rows { puts $f $r }
    close $f
    set f [open [file join $dir part$k.ramps] w]
    foreach r $ramps { puts $f $r }
    close $f
}

# The rows of a part's file (each checked: taps::check_row).
proc taps::read_part {file} {
    if {![file readable $file]} { thr::fail "missing $file" }
    set f [open $file r]; set text [read $f]; close $f
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} { thr::fail "garbled row in $file: $line" }
        if {[catch {taps::check_row $line} m]} { thr::fail "$file: $m" }
        lappend rows $line
    }
    if {![llength $rows]} { thr::fail "no rows in $file" }
    return $rows
}

# Writes the table FILE (what: words for its first line) from ROWS; returns the clocks.
proc taps::write_table {file what rows} {
    lassign [taps::tap_values $rows h2] h2a h2b
    lassign [taps::tap_values $rows h1] h1a h1b
    set f [open $file w]
    puts $f "# written by benches/taps.tcl ($what): code c; thresholds (V, pad minus VREF,"
    puts $f "# after 0s) of slicer 0 at PP (h1 + at code 63-c, h2 + at code c), PM (h1 +, h2 -), MP (h1 -, h2 +), the same for slicer 2;"
    puts $f "# clocks of the code's two runs; then h2 at code c on slicers 0 and 2, h1 at code 63-c on DACs 0 and 2 (V)"
    set nclk 0
    foreach r [lsort -integer -index 0 $rows] {
        set c [lindex $r 0]
        incr nclk [lindex $r 7]
        set k [expr {63 - $c}]
        puts $f "$r [thr::fmt [dict get $h2a $c]] [thr::fmt [dict get $h2b $c]] [thr::fmt [dict get $h1a $k]] [thr::fmt [dict get $h1b $k]]"
    }
    close $f
    return $nclk
}

# The bench: MODE's codes in NPARTS sessions (children of this script, side by side), the
# tables written, the figures returned.
proc taps::main {mode nparts} {
    set codes [taps::check_codes [taps::mode_codes $mode]]
    set pairs [taps::adjacent_pairs $codes]
    set dir [thr::env SIGNOFF_DIR]
    file mkdir $dir
    set kids {}
    for {set k 0} {$k < $nparts} {incr k} {
        file delete [file join $dir part$k.txt] [file join $dir part$k.ramps]
        set log [file join $dir part$k.log]
        set ch [open [list | tclsh [info script] --part $mode $k $nparts >& $log] w]
        lappend kids [list $ch $log]
    }
    set errs {}
    foreach kid $kids {
        lassign $kid ch log
        fconfigure $ch -blocking 1
        if {[catch {close $ch} m]} {
            set f [open $log r]; set t [read $f]; close $f
            lappend errs "[file tail $log]: [string trim [lindex [split [string trim $t] \n] end]]"
        }
    }
    if {[llength $errs]} { thr::fail [join $errs "; "] }
    set rows {}
    set ramps {}
    for {set k 0} {$k < $nparts} {incr k} {
        lappend rows {*}[taps::read_part [file join $dir part$k.txt]]
        set f [open [file join $dir part$k.ramps] r]; append ramps [read $f]; close $f
    }
    set got [lsort -integer [lmap r $rows {lindex $r 0}]]
    if {$got ne [lsort -integer $codes]} { thr::fail "codes measured {$got}, not the mode's {$codes}" }
    set figs [taps::figures $rows $pairs]
    set nclk [taps::write_table [file join $dir taps_table.txt] "$mode mode, $nparts session(s), corner [thr::env SIGNOFF_CORNER]" $rows]
    set f [open [file join $dir taps_ramps.txt] w]
    puts $f "# written by benches/taps.tcl: code, series, prediction kind, predicted threshold (V), threshold found (V), decisions (clocks of that phase)"
    puts -nonewline $f $ramps
    close $f
    puts "taps: $mode mode, [llength $codes] codes {$codes}, $nclk clocks in [expr {2 * [llength $codes]}] runs ($nparts session(s)); thresholds after 0s, brackets of +-[format %.3f [expr {$taps::delta / 2 * 1e3}]] mV at the pad"
    if {$mode eq "ci"} {
        puts "taps: note: the step figures are the largest and smallest of [llength $pairs] of the 63 steps ([join [lmap p $pairs {join $p -}] {, }]):"
        puts "taps: note: binary-weighted cells, each step the carry into one bit, measured at its lightest and heaviest instance (the heaviest where the port's compliance bites); every step: make taps-full"
    }
    return $figs
}

# (a script that sets ::thr_no_main first gets the procs alone, for tests and development)
if {[info exists ::thr_no_main]} return
if {[lindex $argv 0] eq "--part"} {
    lassign $argv - mode k n
    if {[catch {taps::child $mode $k $n} r]} { taps::fail $r }
    exit 0
}
set mode ci
set nparts 1
set args $argv
if {[lindex $args 0] in {ci full}} { set mode [lindex $args 0]; set args [lrange $args 1 end] }
if {[lindex $args 0] eq "--parts"} {
    set nparts [lindex $args 1]
    set args [lrange $args 2 end]
    if {$nparts ni {1 2 3 4}} { taps::fail "--parts '$nparts' is not 1, 2, 3 or 4" }
}
if {[llength $args]} { taps::fail "usage: tclsh benches/taps.tcl ?ci|full? ?--parts N? (not '$argv')" }
if {[catch {taps::main $mode $nparts} r]} { taps::fail $r }
foreach tap {h1 h2} {
    lassign [dict get $r $tap] least most step lstep
    puts "${tap}_least_mv = [format %.3f [expr {$least * 1e3}]]"
    puts "${tap}_most_mv = [format %.3f [expr {$most * 1e3}]]"
    puts "${tap}_step_mv = [format %.3f [expr {$step * 1e3}]]"
    puts "${tap}_least_step_mv = [format %.3f [expr {$lstep * 1e3}]]"
}
