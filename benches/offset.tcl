# offset.tcl: the offset bench. The four slicers' offsets at the slicer input before and
# after the trim that the two-sign offset calibration finds, on the transistors of the DQ bit's
# equaliser with mismatch (signoff runs this once a sample, SIGNOFF_SEED set and the _mismatch
# model sections loaded; benches/threshold.tcl writes the deck, runs the ngspice session and
# finds each threshold).
#
#   tclsh benches/offset.tcl        (from the project's root; signoff runs it so)
#   tclsh benches/offset.tcl core   the drawn block alone (mode core, below; signoff/dfe_core.toml)
#
# Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_VDDQ.
# Deck (thr::deck, kind core with thr::core_h1 1): circuits/dq_eq.spice's own lines less its h2
# tap_dac and unroll_mux: gm_deg on the summing nodes, the four h1 tap_dacs (xh1s0 .. xh1s3 with
# h1s/h1sb and the h1 code, fed by bias_gen's ib_h1) and the four trim_dacs at the jk ports,
# dfe_core (its extraction where the cell has a layout key) and dq_eq's wire estimates; the h2
# DAC's outputs (3.9 fF on each summing node) and unroll_mux's inputs (19.8 fF on s0 .. s3) as kit
# MIMs of their measured loads (thr::core_sides), ib_h2 on a bench rppd (thr::core_ib_loads);
# bias_gen from the benches' one reference (benches/bias_ref.spice); the pad from the generator
# through 40 ohm into the specification's 200 fF of pad and ESD and dq_bit's 12 fF of pad wire;
# VREF from its code 31 through 200 ohm; the generator's select a smooth wave (thr::select). A
# level is pad minus VREF, through the map from the generator that two operating points give
# (thr::level_map). 688 MOS devices on the schematics (the DQ bit less deser28, the deck before:
# 922; it also held odt40, pod_wdrv in high impedance, the DRAM driver, the h2 DAC at code 0 and
# unroll_mux, none of which sets a slicer's offset here): the two decks compared without mismatch
# at the three corners in docs/attempts/ci-time.md (the lane's offset bench on the core deck).
#
# A slicer's offset at h1 code C is the middle of its two thresholds with the h1 sign + and -
# (h1s = 1 and 0: the DQ bit's one sign swaps all four slicers), times the pad-to-summing-node
# gain (two operating points, thr::gain): the h1 current is on the port in both, so the middle
# is the slicer's threshold with h1 taken out, the trim's gain what it is in use. Every
# threshold is taken after 0s (thr::measure: each counted decision follows a 0 of the slicer
# and of the other phase's measured slicer), from a fresh operating point at its codes.
#   untrimmed: h1 at the calibration's code 10, every trim 0;
#   trimmed: the calibration's trims, at h1 code 10 and at h1 code 35 (the largest h1 the
#     training gave at any corner: 32 / 23 / 35 typical / slow / fast in the lane's run O, with
#     the model's first tap as a table over h1 codes; 21 / 18 / 28 in run E, with a straight line).
# The ramps (off::ramp): the untrimmed thresholds at h1 sign 1 from the design h1 (a wide ramp of
# two stages, 6 then 1 mV, from 30 mV below: fewer 1s, each of which costs the other phase a
# decision); every other one a close ramp (1 mV steps from 2.5 mV below its prediction): the
# untrimmed at sign 0 from sign 1 less twice the design h1 (off::h1_guess over the gain); the
# trimmed at the calibration's code from the untrimmed middle moved by the trim (its value times
# its step from the two passes, off::gain_two) and the untrimmed h1 times its compression by the
# trim current (off::h1_trimmed), sign 0 from sign 1 as measured; at the second code from the
# first code's middle and h1 times the design ratio, sign 0 about the first code's middle. In each
# run the second slicer of a phase is placed from the thresholds found before it in that run
# (off::place_job): the one unknown of its prediction (h1, h1's compression, the ratio of the two
# codes' h1) fitted to the slicers done. A prediction only places a ramp's start.
#
# The calibration (rtl/offset_cal.sv, in its order): the calibration input mode throughout:
# cal_en = 1 (gm_deg's divider midpoints joined: zero differential at the slicers), the pad
# held at VDDQ by the generator through its 40 ohm (as the lane's 40 ohm termination to VDDQ
# holds it with pod_wdrv and the DRAM driver in high impedance), h1 at code 10. Four phases:
# slicers 0 and 2 with h1 sign 1 (pass A), then 0 (pass B), while slicers 1 and 3 sit at the
# trim's reset value; then slicers 1 and 3, passes A and B, while 0 and 2 hold their final trims
# (the logic's pick, fsel/fval, drives only unroll_mux, which this deck does not hold). A pass
# finds the first trim value V (signed, s = 1 lowering the threshold) whose decision is 1 right
# above a value whose decision is 0, as the logic's sweep from -31 up does; its crossing is
# c = V - 1/2 (the logic's middle case); the trim set is round((c_A + c_B) / 2), half away from
# zero, so h1 cancels. Each pass sweeps the pair as the logic does (off::cal_sweep, below): both
# slicers at one trim value until one is done, which then holds its V (the logic's nearer code)
# while the other steps on, so each slicer's partner in the other phase, whose last decision a
# near-threshold decision follows (the slicers' memory), stands where the logic's would. The
# bench does not visit every value from -31: it starts at the lower prediction less 1 (V
# predicted from the untrimmed threshold at that sign less the calibration mode's zero,
# off::cal_shift, over the trim's step, off::trim_sum over the gain) and jumps to the lowest
# value a slicer not done asks for, which finds the logic's V wherever the decisions rise with
# the trim value. (An earlier cut put each slicer at its own prediction, so the partner stood
# where the logic's would not: on the drawn block alone one slicer took a trim one value off the
# logic's; docs/design-notes.md.) Each decision comes from a fresh operating point at its codes
# (a trim code change kicks the trim's bias for tens of ns): the slicer's second decision at
# that code, after its first there (the logic counts 8 or more decisions a step, each after the
# one before at that step; the bench takes one).
# Cost (dfe_core's extraction, one thread; `/usr/bin/time -v signoff sim signoff/lane.toml offset
# --corner C --samples 2 -j 1`, 2026-12-22, a machine loaded to 3 to 12 by other runs): 666 CPU s a
# sample at the slow corner against 1,041 for the bench before on the DQ bit's front deck beside it
# (10.6 and 11.6 minutes on the wall clock a sample against 18.5 and 16.2); 546 at the typical one
# (9.0 and 9.4 minutes) against 803 before, earlier at a higher load; without mismatch 377 / 477 / 402
# CPU s at typical / slow / fast against 674 / 761 / 800. 94 to 162 clocks of threshold runs and 8
# to 20 calibration operating points a sample; the deck about 0.65 to 0.7 of the front deck's CPU a
# clock. docs/attempts/ci-time.md, attempt 24.
# Prints untrimmed_mv and trimmed_mv: the worst magnitude over the four slicers (and, trimmed,
# over both h1 codes), mV at the slicer input. Writes offset_table.txt, offset_cal.txt (the
# calibration's decisions) and offset_ramps.txt (each threshold's prediction and decisions) in
# $SIGNOFF_DIR. On any failure it prints no figure and exits 1.
#
# Mode core: the same offsets on dfe_core alone with its neighbours that set its offset
# (thr::deck kind core: dfe_core as the configuration gives it, its extraction where the cell has
# a layout key; gm_deg on the summing nodes and the four trim_dacs at the jk ports as schematics;
# bias_gen from the bench reference; the left-out h1 and h2 tap_dacs and unroll_mux as kit MIMs
# of their measured loads; the pad from the generator through 40 ohm into 200 fF, VREF through
# 200 ohm). h1 at code 0 (no h1 DAC), so a slicer's offset is its one threshold after 0s (pad
# minus VREF, from a fresh operating point at its trims) times the pad-to-summing-node gain:
#   untrimmed: every trim 0; trimmed: the calibration's trims.
# The calibration in the calibration input mode (cal_en = 1; the pad held at VDDQ by the
# generator through its 40 ohm, as the lane's 40 ohm termination holds it with both drivers off),
# in the logic's order: slicers 0 and 2, then 1 and 3 with 0 and 2 at their final trims. Each
# pair as the logic sweeps it (off::cal_sweep: both at one trim value until one is done, which
# then holds its first value with decision 1, so that each slicer's decision follows its
# partner's as in the logic); pass B (h1 sign 0) equals pass A here (off::calibrate_core), so the
# trim is round(V - 1/2), half away from zero. Prints untrimmed_mv and trimmed_mv, the worst
# magnitude over the four slicers (mV at the slicer input); writes offset_table.txt,
# offset_cal.txt and offset_ramps.txt as above.

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

namespace eval off {
    variable h1cal 10           ;# the calibration's h1 code (the logic's CAL_H1 reset value, rtl/regs.sv)
    variable h1codes {10 35}    ;# the trimmed thresholds' h1 codes
    variable h1_guess 1.9e-3    ;# h1 at the summing nodes per code up to code 10 (h1 at the pad
                                ;# times the gain: 18.98 and 19.0 mV at code 10, typical without
                                ;# and with mismatch, 2026-12-22; only predictions follow it)
    variable h1_trimmed 0.95     ;# h1 with the trim on the ports over h1 untrimmed, code 10 (the
                                ;# same runs: 0.87 to 0.95; only predictions follow it)
    variable h1_ratio 2.9       ;# h1(35) / h1(10), trimmed: 2.87 typical without mismatch, 2.88 to 3.0
                                ;# with (2026-12-22); only predictions follow it
    variable trim_sum 3.45e-3   ;# the trim's step at the summing nodes, volts a value (its step at the
                                ;# pad times the gain: 3.45 mV typical without mismatch, 3.16 to 3.54
                                ;# with, 2026-12-22); only the calibration's predictions follow it
    variable cal_shift 3e-3     ;# the calibration input mode's zero less the normal mode's middle, at
                                ;# the pad (typical without mismatch, 2026-12-22: the trimmed middle
                                ;# 3 mV where the crossings put 0); only predictions follow it
    variable trim_guess 6.0e-3  ;# trim step at the pad, volts a value: trim_dac's LSB of ib/7 (2.86 uA)
                                ;# typical; only the first pass's predictions follow it
    variable cal_clocks 2       ;# clocks from a calibration step's operating point; the last is read
    variable steps {}           ;# the calibration's record: {phase slicer value decision}
    variable ops 0              ;# the calibration's operating points
    variable clocks 0           ;# the threshold runs' clocks
    variable ramps {}           ;# each threshold: {h1 code, sign, slicer, ramp, prediction, threshold, decisions}
    variable trim_guess_core 7.5e-3 ;# the same at h1 code 0 (mode core), where the port mirrors' first
                                ;# steps are their largest: 6.6 to 8.6 mV a value over the first 1 to 4
                                ;# values, typical samples 1 and 2 (2026-12-21); only predictions follow it
    variable kind core_h1       ;# the deck (off::ctl): core_h1 (the lane's: the core deck with the h1
                                ;# DACs, off::main) or core (the drawn block alone)
    variable cal_level 0.0      ;# the pad generator's level during a calibration step (level units)
}

# the first clock edge 0.3 ns after each fresh operating point (the deck starts in reset)
set thr::t0 0.3e-9
# (the sparse solver KLU, thr::klu, gave the same figures to the last digit at typical, 6 % cheaper,
# but at slow sample 2 an operating point of the level map met a singular matrix at an rppd's inner
# node under it, 2026-12-21: not taken; docs/attempts/ci-time.md)
# the generator's select as a smooth wave (thr::select): the same trims and thresholds but one of 48 a
# 1 mV step apart (typical samples 1 and 2 side by side, 2026-12-21), 10 % less CPU
set thr::select smooth
# Every fresh operating point goes straight to dynamic gmin stepping (optran's first flag 0: no
# plain Newton try first) with gmin a hundred times smaller a step (gminfactor 100 in place of
# ngspice's 10); true gmin stepping, source stepping and the transient operating point follow as
# ngspice's defaults have them, and the retry of thr::first_stop stays. With ngspice's defaults an
# operating point of this deck took 266 to 2,808 iterations (the plain try failing at most).
# Measured (the bench by hand on copies, 2026-12-21; iterations as ngspice counts them, the
# transients' 51,663 to 51,671 iterations at typical and 57,240 to 57,275 at slow alike in all):
#   typical sample 1, 20 operating points: 18,637 iterations (244 of the sample's 886 CPU s) with
#     ngspice's defaults; 11,306 straight to gmin stepping; 5,414 (234 to 293 each) with gminfactor 100
#   slow sample 1, 24 operating points: 23,489 (258 of 923 CPU s); 20,618; 8,004 (294 to 429 each)
# with the same thresholds, trims, calibration decisions and ramps to the last digit each time. Where
# their node voltages were compared (five operating points of typical sample 1, `op` in batch), the
# operating points differ only in latches that each run's first, parked clock overwrites (the
# deserialiser's flip-flops, the h2 sign and its DAC's tails, the slicers' regeneration nodes).
set thr::optran_default "optran 0 1 1 100n 10u 0\noption gminfactor=100"

proc off::fail {msg} {
    catch {thr::close_session}
    puts stderr "offset: $msg"
    exit 1
}

# --- arithmetic (plain Tcl, tests/test_threshold.tcl) -----------------------------------

# The sign of slicer K's h1 with h1s = 1: +1 for slicers 0 and 2, -1 for 1 and 3.
proc off::h1_sign_of {k} { return [expr {$k in {0 2} ? 1 : -1}] }

# The deck's controls (a dict node -> bit, thr::set_ctl) for the normal input mode (CAL 0) or the
# calibration input mode (CAL 1) at h1 code CODE, h1 sign SIGN, trims TRIMS (four signed values)
# and the forced pick FVAL. The lane's deck (core_h1: the core deck with the h1 DACs): the h1 code
# and sign, the trims and cal_en (no DRAM driver or unroll_mux: FVAL drives nothing there). The
# core deck holds no h1 DAC, DRAM driver or unroll_mux: the trims and cal_en alone, and an h1 code
# other than 0 is an error (the h1 sign and the pick drive nothing there).
proc off::ctl {cal code sign trims fval} {
    variable kind
    if {$cal ne "0" && $cal ne "1"} { thr::fail "ctl: mode '$cal' is not 0 or 1" }
    if {$kind eq "core"} {
        if {$code != 0} { thr::fail "ctl: the core deck has no h1 DAC (h1 code $code asked for)" }
        return [dict merge [thr::trims_ctl $trims] [dict create cal_en $cal]]
    }
    if {$kind ne "core_h1"} { thr::fail "ctl: deck '$kind' is not core_h1 or core" }
    return [dict merge [thr::h1_ctl $code $sign] [thr::trims_ctl $trims] [dict create cal_en $cal]]
}

# The predicted first value with decision 1 (signed trim value) for an untrimmed threshold T
# (pad minus VREF) and a trim step G at the pad (volts a value, a positive value lowering the
# threshold): the least integer above T / G, within -30 .. 31.
proc off::predict_v {t g} {
    foreach x [list $t $g] { if {![string is double -strict $x]} { thr::fail "predict_v: '$x' is not a number" } }
    if {$g <= 0} { thr::fail "predict_v: trim step '$g' is not positive" }
    set v [expr {int(floor($t / $g)) + 1}]
    return [expr {max(-30, min(31, $v))}]
}

# One pass's next trim value for a slicer from its decisions so far (TESTED: a dict value ->
# decision): {done V} at the lowest tested 1 whose value below gave 0, else {next V}: one
# below the lowest 1, or, with no 1 yet, one above the highest 0. A 1 at -31 or a 0 at +31
# lies beyond the trim's range: an error.
proc off::cal_next {tested} {
    if {![dict size $tested]} { thr::fail "cal_next: no decision yet" }
    set lo1 {}; set hi0 {}
    dict for {v d} $tested {
        if {![string is integer -strict $v] || $v < -31 || $v > 31} { thr::fail "cal_next: trim value '$v' is not -31 to 31" }
        if {$d ne "0" && $d ne "1"} { thr::fail "cal_next: decision '$d' is not 0 or 1" }
        if {$d} { if {$lo1 eq "" || $v < $lo1} { set lo1 $v } } else { if {$hi0 eq "" || $v > $hi0} { set hi0 $v } }
    }
    if {$lo1 ne ""} {
        if {[dict exists $tested [expr {$lo1 - 1}]]} { return [list done $lo1] }
        if {$lo1 == -31} { thr::fail "the decision is 1 at the most negative trim (-31): the slicer's offset plus h1 lies beyond the trim's range" }
        return [list next [expr {$lo1 - 1}]]
    }
    if {$hi0 == 31} { thr::fail "the decision is 0 at the most positive trim (+31): the slicer's offset plus h1 lies beyond the trim's range" }
    return [list next [expr {$hi0 + 1}]]
}

# The trim value from the two signs' first values that gave 1 (V1, V0): the middle of the
# two crossings, each half a step below its first 1, rounded half away from zero.
proc off::trim_from {v1 v0} {
    foreach v [list $v1 $v0] { if {![string is integer -strict $v]} { thr::fail "trim_from: '$v' is not an integer" } }
    set c [expr {(($v1 - 0.5) + ($v0 - 0.5)) / 2.0}]
    set r [expr {$c >= 0 ? int(floor($c + 0.5)) : -int(floor(-$c + 0.5))}]
    return [expr {max(-31, min(31, $r))}]
}

# The trim's step at the pad (volts a value) of each slicer from its first pass: its
# untrimmed threshold TH over its crossing (first value V less one half), where the crossing
# lies 3 or more values from 0; the others take the median of those, or GUESS if none.
proc off::gains_from {th flips guess} {
    set g {}; set ok {}
    foreach t $th v $flips {
        foreach x [list $t $v] { if {![string is double -strict $x]} { thr::fail "gains_from: '$x' is not a number" } }
        set c [expr {$v - 0.5}]
        if {abs($c) >= 3 && $t / $c > 0} { lappend g [expr {$t / $c}]; lappend ok [expr {$t / $c}] } else { lappend g {} }
    }
    if {![llength $ok]} { return [lrepeat [llength $th] $guess] }
    set ok [lsort -real $ok]
    set n [llength $ok]
    set med [expr {$n % 2 ? [lindex $ok [expr {$n / 2}]] : 0.5 * ([lindex $ok [expr {$n / 2 - 1}]] + [lindex $ok [expr {$n / 2}]])}]
    return [lmap x $g { expr {$x eq "" ? $med : $x} }]
}

# The trim's step at the pad from both passes of one slicer: the change of its untrimmed
# threshold between the h1 signs (T1 - T0) over that of its crossings (V1 - V0), which the
# calibration mode's own zero does not move; where the crossings lie under 3 values apart,
# FALLBACK.
proc off::gain_two {t1 t0 v1 v0 fallback} {
    foreach x [list $t1 $t0 $v1 $v0 $fallback] { if {![string is double -strict $x]} { thr::fail "gain_two: '$x' is not a number" } }
    if {abs($v1 - $v0) < 3 || ($t1 - $t0) / double($v1 - $v0) <= 0} { return $fallback }
    return [expr {($t1 - $t0) / double($v1 - $v0)}]
}

# A slicer's offset from its two thresholds (h1 sign 1 and 0), as pad minus VREF, times the
# pad-to-summing-node gain: volts at the slicer input.
proc off::offset_of {t1 t0 gain} {
    foreach x [list $t1 $t0 $gain] { if {![string is double -strict $x]} { thr::fail "offset_of: '$x' is not a number" } }
    return [expr {0.5 * ($t1 + $t0) * $gain}]
}

# The figures from the offsets: untrimmed (four values) and trimmed (a dict h1 code -> four
# values): {untrimmed worst, trimmed worst over every code}, magnitudes.
proc off::figures {un tr} {
    if {[llength $un] != 4} { thr::fail "figures: untrimmed offsets '$un' are not four values" }
    if {![dict size $tr]} { thr::fail "figures: no trimmed offsets" }
    set all {}
    dict for {c vals} $tr {
        if {[llength $vals] != 4} { thr::fail "figures: trimmed offsets at code $c '$vals' are not four values" }
        lappend all {*}$vals
    }
    return [list [lindex [thr::worst_abs $un] 0] [lindex [thr::worst_abs $all] 0]]
}

# The ramps of this bench (thr::finder_new), with a last step of 1 mV at the pad (a bracket of
# +-0.5 mV, about +-0.26 mV at the slicer input, where the row's limit is 12 mV): {deltas start}
# by how well a threshold is predicted.
#   wide    an untrimmed threshold (the offset unknown, sigma about 15 mV at the pad)
#   medium  within several mV (the other h1 sign from a design h1, the second h1 code)
#   close   within about 3 mV (the trimmed thresholds at the calibration's code, from its
#           crossings; the second code's other sign about the first code's middle)
proc off::ramp {kind} {
    switch -- $kind {
        wide { return {{8e-3 2e-3 1e-3} 40e-3 100} }
        wide2 { return {{6e-3 1e-3} 30e-3 100} }
        medium { return {{3e-3 1e-3} 6e-3 80} }
        close { return {{1e-3} 2.5e-3 60} }
    }
    thr::fail "offset ramp: kind '$kind' is not wide, wide2, medium or close"
}

# The predicted trimmed thresholds (pad minus VREF) at the calibration's code, h1 sign 1 and 0, of a
# slicer from its untrimmed thresholds T1, T0 (its normal mode's middle and h1), its trim value V
# and the trim's step G (a positive value lowering the threshold): the middle moved by V G, the h1
# times KAPPA (its compression by the trim current).
proc off::predict_trimmed_u {t1 t0 v g kappa} {
    foreach x [list $t1 $t0 $v $g $kappa] { if {![string is double -strict $x]} { thr::fail "predict_trimmed_u: '$x' is not a number" } }
    set m [expr {0.5 * ($t1 + $t0) - $v * $g}]
    set h [expr {$kappa * 0.5 * ($t1 - $t0)}]
    return [list [expr {$m + $h}] [expr {$m - $h}]]
}

# --- the session ------------------------------------------------------------------------

# The four thresholds (pad minus VREF) at h1 code CODE, sign SIGN and trims TRIMS from a fresh
# operating point in the normal input mode; PREDS and KINDS place each slicer's ramp
# (off::ramp). MODEL, if given (a dict: A, B four values each, kind a ramp kind), places the
# second slicer of each phase from the thresholds found before it in the same run
# (off::place_job): its prediction A(k) + B(k) r, r fitted to the slicers done. Returns the four
# thresholds.
proc off::thresholds {code sign trims preds kinds {model {}}} {
    variable clocks
    thr::restart
    thr::set_ctl [off::ctl 0 $code $sign $trims 0]
    set jobs {}
    foreach k {0 1 2 3} p $preds kd $kinds {
        lassign [off::ramp $kd] deltas start maxn
        set f [thr::finder_new $p $deltas $start $maxn]
        dict set f p0 $p
        dict set f kind $kd
        lappend jobs [list s$k $k $f]
    }
    if {[dict size $model]} {
        foreach x {A B kind} { if {![dict exists $model $x]} { thr::fail "thresholds: the placing model has no $x" } }
        lassign [thr::measure $jobs {} sorted {} [list off::place_job $model]] r n
    } else {
        lassign [thr::measure $jobs] r n
    }
    incr clocks $n
    variable ramps
    foreach k {0 1 2 3} {
        set f [dict get $r s$k]
        lappend ramps [list $code $sign $k [dict get $f kind] [thr::fmt [dict get $f p0]] [thr::fmt [lindex [thr::finder_result $f] 0]] [llength [dict get $f hist]]]
    }
    return [lmap k {0 1 2 3} {lindex [thr::finder_result [dict get $r s$k]] 0}]
}

# The finder of a slicer placed from the thresholds found so far in its run (thr::measure's PLACE):
# with MODEL's A and B (four values each: slicer k's threshold is A(k) + B(k) r, one unknown r for
# the run), r is the mean of (T(j) - A(j)) / B(j) over the slicers j done (RES: key sj -> finder,
# those whose B is 0 left out), and slicer K's ramp (MODEL's kind, off::ramp) starts from A(K) +
# B(K) r. With no slicer done to fit r, F as it is. The finder's kind reads KIND+placed.
proc off::place_job {model res key k f} {
    foreach x {A B} {
        if {[llength [dict get $model $x]] != 4} { thr::fail "place_job: $x '[dict get $model $x]' is not four values" }
        foreach v [dict get $model $x] { if {![string is double -strict $v]} { thr::fail "place_job: $x value '$v' is not a number" } }
    }
    set rs {}
    dict for {kk ff} $res {
        if {![regexp {^s([0-3])$} $kk -> j]} { thr::fail "place_job: job '$kk' is not s0 to s3" }
        set b [lindex [dict get $model B] $j]
        if {abs($b) < 1e-12} continue
        lappend rs [expr {([lindex [thr::finder_result $ff] 0] - [lindex [dict get $model A] $j]) / $b}]
    }
    if {![llength $rs]} { return $f }
    set r [expr {[tcl::mathop::+ {*}$rs] / double([llength $rs])}]
    set p [expr {[lindex [dict get $model A] $k] + [lindex [dict get $model B] $k] * $r}]
    set kd [dict get $model kind]
    lassign [off::ramp $kd] deltas start maxn
    set g [thr::finder_new $p $deltas $start $maxn]
    dict set g p0 $p
    dict set g kind $kd+placed
    return $g
}

# The calibration (see the header). TU: a dict sign -> the four untrimmed thresholds; GAIN: the
# pad-to-summing-node gain. Each pass's first values predicted from the untrimmed threshold at its
# sign less the calibration mode's zero (off::cal_shift), over the trim's step at the pad
# (off::trim_sum over GAIN). Returns {trims, V at sign 1, V at sign 0} (each a list over the four
# slicers).
proc off::calibrate {tu gain} {
    variable trim_sum; variable cal_shift
    foreach x [list $gain $trim_sum $cal_shift] { if {![string is double -strict $x]} { thr::fail "calibrate: '$x' is not a number" } }
    if {$gain <= 0} { thr::fail "calibrate: gain '$gain' is not positive" }
    set g [expr {$trim_sum / $gain}]
    set trims {0 0 0 0}
    set v1 {{} {} {} {}}; set v0 {{} {} {} {}}
    foreach group {{0 2} {1 3}} fval {1 0} tag {{0 2} {1 3}} {
        # pass A, h1 sign 1; pass B, h1 sign 0
        foreach sign {1 0} pass {A B} {
            set pred [dict create]
            foreach k $group { dict set pred $k [off::predict_v [expr {[lindex [dict get $tu $sign] $k] - $cal_shift}] $g] }
            set r [off::cal_sweep $group $sign $fval $trims $pred "slicers $tag pass $pass"]
            foreach k $group { if {$sign} { lset v1 $k [dict get $r $k] } else { lset v0 $k [dict get $r $k] } }
        }
        foreach k $group { lset trims $k [off::trim_from [lindex $v1 $k] [lindex $v0 $k]] }
    }
    return [list $trims $v1 $v0]
}

# The bench's records in DIR: offset_ramps.txt (each threshold's ramp) and offset_cal.txt (the
# calibration's decisions in order); NOTE goes into their first lines after the script's name.
proc off::write_records {dir note} {
    variable ramps; variable steps; variable ops
    set f [open [file join $dir offset_ramps.txt] w]
    puts $f "# written by benches/offset.tcl$note: each threshold's h1 code, h1 sign, slicer, ramp, prediction (V), threshold found (V), decisions asked (parks included)"
    foreach x $ramps { puts $f $x }
    close $f
    set f [open [file join $dir offset_cal.txt] w]
    puts $f "# written by benches/offset.tcl$note: the calibration's decisions in order: phase, slicer, trim value, decision ($ops operating points)"
    foreach x $steps { puts $f $x }
    close $f
}

# Writes the deck of KIND (thr::deck) titled TITLE as NAME in $SIGNOFF_DIR/session and opens the
# threshold library's session on it; returns $SIGNOFF_DIR.
proc off::open_deck {name title kind} {
    set dir [thr::env SIGNOFF_DIR]
    file mkdir $dir
    set run [file join $dir session]
    file mkdir $run
    set deck [file join $run $name]
    set f [open $deck w]; puts $f [join [thr::deck $title {} $kind] \n]; close $f
    thr::open_session $deck $run
    return $dir
}

proc off::main {} {
    variable h1cal; variable h1codes; variable h1_guess; variable h1_ratio; variable trim_guess
    variable steps; variable ops; variable clocks; variable ramps; variable kind; variable cal_level
    set kind core_h1
    set thr::core_h1 1
    set dir [off::open_deck offset.sp "offset bench" core]
    thr::set_ctl [off::ctl 0 $h1cal 1 {0 0 0 0} 0]
    thr::level_map
    set gain [thr::gain]
    # the calibration's pad: the generator at VDDQ through its 40 ohm, where the lane's 40 ohm
    # termination to VDDQ holds the pad with both drivers off
    set cal_level [expr {([thr::env SIGNOFF_VDDQ] - $thr::level_b) / $thr::level_a}]
    # untrimmed thresholds at both h1 signs: sign 1 from the design h1 (the offset unknown: a
    # wide ramp), sign 0 from sign 1 less twice the design h1
    set h1p [expr {$h1cal * $h1_guess / $gain}]
    set tu [dict create]
    dict set tu 1 [off::thresholds $h1cal 1 {0 0 0 0} [lmap k {0 1 2 3} {expr {[off::h1_sign_of $k] * $h1p}}] [lrepeat 4 wide2]]
    # (the second slicer of each phase from the h1 that the slicers done gave: off::place_job)
    set m [dict create A [dict get $tu 1] B [lmap k {0 1 2 3} {expr {-2.0 * [off::h1_sign_of $k]}}] kind close]
    dict set tu 0 [off::thresholds $h1cal 0 {0 0 0 0} [lmap k {0 1 2 3} t [dict get $tu 1] {expr {$t - 2.0 * [off::h1_sign_of $k] * $h1p}}] [lrepeat 4 close] $m]
    set un [lmap a [dict get $tu 1] b [dict get $tu 0] { off::offset_of $a $b $gain }]
    # the calibration
    lassign [off::calibrate $tu $gain] trims v1 v0
    # the trim's step of each slicer from its two passes (the table's record)
    set g0 [off::gains_from [dict get $tu 1] $v1 $trim_guess]
    set g [lmap k {0 1 2 3} { off::gain_two [lindex [dict get $tu 1] $k] [lindex [dict get $tu 0] $k] [lindex $v1 $k] [lindex $v0 $k] [lindex $g0 $k] }]
    # trimmed thresholds: at the calibration's code about zero (the trim's aim) by the untrimmed
    # h1 less its compression by the trim current, sign 0 from sign 1 less twice that h1; at the
    # second code from the first one's h1 scaled by the design ratio, sign 0 from sign 1 about
    # the first code's trimmed middle
    set tt [dict create]
    variable h1_trimmed
    set pt [lmap k {0 1 2 3} { off::predict_trimmed_u [lindex [dict get $tu 1] $k] [lindex [dict get $tu 0] $k] [lindex $trims $k] [lindex $g $k] $h1_trimmed }]
    # (the second slicer of each phase with the h1's compression that the slicers done gave)
    set m [dict create A [lmap x $pt {expr {0.5 * ([lindex $x 0] + [lindex $x 1])}}] B [lmap a [dict get $tu 1] b [dict get $tu 0] {expr {0.5 * ($a - $b)}}] kind close]
    dict set tt $h1cal 1 [off::thresholds $h1cal 1 $trims [lmap x $pt {lindex $x 0}] [lrepeat 4 close] $m]
    # sign 0 from sign 1 as measured, less twice the predicted h1
    # (the second slicer of each phase with the h1's compression that the slicers done gave)
    set m [dict create A [dict get $tt $h1cal 1] B [lmap x $pt { expr {[lindex $x 1] - [lindex $x 0]} }] kind close]
    dict set tt $h1cal 0 [off::thresholds $h1cal 0 $trims [lmap t [dict get $tt $h1cal 1] x $pt { expr {$t - ([lindex $x 0] - [lindex $x 1])} }] [lrepeat 4 close] $m]
    foreach c [lrange $h1codes 1 end] {
        set a1 [dict get $tt $h1cal 1]; set a0 [dict get $tt $h1cal 0]
        set pred [lmap x $a1 y $a0 { expr {0.5 * ($x + $y) + $h1_ratio * 0.5 * ($x - $y)} }]
        # (the second slicer of each phase with the ratio of h1 that the slicers done gave)
        set m [dict create A [lmap x $a1 y $a0 { expr {0.5 * ($x + $y)} }] B [lmap x $a1 y $a0 { expr {0.5 * ($x - $y)} }] kind close]
        dict set tt $c 1 [off::thresholds $c 1 $trims $pred [lrepeat 4 close] $m]
        set pred [lmap x $a1 y $a0 z [dict get $tt $c 1] { expr {($x + $y) - $z} }]
        dict set tt $c 0 [off::thresholds $c 0 $trims $pred [lrepeat 4 close]]
    }
    thr::close_session
    set tr [dict create]
    foreach c $h1codes { dict set tr $c [lmap a [dict get $tt $c 1] b [dict get $tt $c 0] { off::offset_of $a $b $gain }] }
    set f [open [file join $dir offset_table.txt] w]
    puts $f "# written by benches/offset.tcl, corner [thr::env SIGNOFF_CORNER], seed '[expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]'; pad-to-summing gain [format %.4f $gain] V/V; level map: generator = [format %.4f $thr::level_a] x (pad - VREF) + [format %.4f $thr::level_b] V"
    puts $f "# slicer; untrimmed (h1 code $h1cal): thresholds at h1 sign 1 and 0 (V, pad minus VREF), offset (V, slicer input); first values with decision 1 at sign 1 and 0; trim value; trim step (V at the pad a value);"
    puts $f "# then for each h1 code of {$h1codes}: trimmed thresholds at sign 1 and 0, trimmed offset"
    foreach k {0 1 2 3} {
        set row [list $k [lindex [dict get $tu 1] $k] [lindex [dict get $tu 0] $k] [lindex $un $k] [lindex $v1 $k] [lindex $v0 $k] [lindex $trims $k] [thr::fmt [lindex $g $k]]]
        foreach c $h1codes { lappend row [lindex [dict get $tt $c 1] $k] [lindex [dict get $tt $c 0] $k] [lindex [dict get $tr $c] $k] }
        puts $f $row
    }
    close $f
    off::write_records $dir ""
    puts "offset: gain pad to summing nodes [format %.4f $gain] V/V; trims [join $trims { }]; $ops calibration operating points, $clocks clocks of threshold runs"
    puts "offset: offsets untrimmed [join [lmap x $un {format %.2f [expr {$x * 1e3}]}] { }] mV; trimmed [join [lmap c $h1codes {format "at h1 %d: %s" $c [join [lmap x [dict get $tr $c] {format %.2f [expr {$x * 1e3}]}] { }]}] {; }] mV (slicers 0 to 3, slicer input)"
    return [off::figures $un $tr]
}

# --- the drawn block alone (mode core) ------------------------------------------------------

# One calibration pass of slicers GROUP (0 2 or 1 3) as the logic sweeps it: every slicer of the
# pair that is not done at the one trim value T of the step, a done one holding its V (the first
# value with decision 1 above a 0), the others at TRIMS. So at every step each slicer's partner
# in the other phase, whose last decision comes 0.5 ns before the slicer's own (a near-threshold
# decision moves with it: the slicers' memory), stands where the logic's would, at T deciding 0
# below its crossing or at its V deciding 1. The logic sweeps T from -31 up; the bench starts at
# the lower prediction less 1 (PRED: a dict slicer -> predicted V) and takes, after each step,
# the lowest value that a slicer not done asks for (off::cal_next's next value, or, while a slicer
# has decided only 0s, its prediction less 1 where that lies higher), which finds the logic's V
# wherever the decisions rise with the trim value. Returns a dict slicer -> V.
proc off::cal_sweep {group sign fval trims pred tag} {
    variable h1cal; variable cal_clocks; variable steps; variable ops; variable cal_level
    set tested [dict create]; set done [dict create]
    foreach k $group { dict set tested $k {} }
    set t [expr {[tcl::mathfunc::min {*}[lmap k $group {dict get $pred $k}]] - 1}]
    for {set step 0} {$step < 64} {incr step} {
        if {$t < -31 || $t > 31} { thr::fail "$tag: the sweep left the trim's range at $t" }
        set cur $trims
        foreach k $group { lset cur $k [expr {[dict exists $done $k] ? [dict get $done $k] : $t}] }
        thr::set_ctl [off::ctl 1 $h1cal $sign $cur $fval]
        set ds [lindex [thr::decide_fresh $cal_clocks $cal_level] end]
        incr ops
        set want {}
        foreach k $group {
            if {[dict exists $done $k]} continue
            set d [lindex $ds $k]
            lappend steps [list $tag $k $t $d]
            set tk [dict get $tested $k]; dict set tk $t $d; dict set tested $k $tk
            if {[catch {off::cal_next $tk} nx]} { thr::fail "slicer $k, $tag (h1 sign $sign): $nx" }
            lassign $nx what x
            if {$what eq "done"} { dict set done $k $x; continue }
            set zeros [expr {"1" ni [dict values $tk]}]
            if {$zeros && [dict get $pred $k] - 1 > $x} { set x [expr {[dict get $pred $k] - 1}] }
            lappend want $x
        }
        if {[dict size $done] == [llength $group]} { return $done }
        set t [tcl::mathfunc::min {*}$want]
    }
    thr::fail "$tag: the calibration did not finish in 64 steps"
}

# The calibration on the core deck, in the logic's order (rtl/offset_cal.sv): slicers 0 and 2
# (fval = 1), then 1 and 3 (fval = 0) with 0 and 2 at their final trims, each pair from the
# trim's reset value. At h1 code 0 the logic's pass B (h1 sign 0) meets the same circuit as its
# pass A here (the h1 sign drives only the h1 DACs, which this deck does not hold; the pick
# drives only unroll_mux, which it does not hold either): every control of the deck is the same
# in both passes, so pass B's first value with decision 1 is pass A's, and the trim is
# off::trim_from of that value twice (the middle of two equal crossings, rounded half away from
# zero, as the logic rounds it). TU: the four untrimmed thresholds. Returns {trims, V}.
proc off::calibrate_core {tu} {
    variable trim_guess
    set trims {0 0 0 0}
    set v {{} {} {} {}}
    set g [lrepeat 4 $trim_guess]
    foreach group {{0 2} {1 3}} fval {1 0} tag {{0 2} {1 3}} {
        set pred [dict create]
        foreach k $group { dict set pred $k [off::predict_v [lindex $tu $k] [lindex $g $k]] }
        set a [off::cal_sweep $group 1 $fval $trims $pred "slicers $tag pass A"]
        foreach k $group {
            lset v $k [dict get $a $k]
            lset trims $k [off::trim_from [lindex $v $k] [lindex $v $k]]
        }
        # slicers 1 and 3 start from the trim's step that 0 and 2 showed
        if {$group eq {0 2}} {
            set gs [off::gains_from [lmap k $group {lindex $tu $k}] [lmap k $group {lindex $v $k}] $trim_guess]
            foreach k {1 3} { lset g $k [expr {0.5 * ([lindex $gs 0] + [lindex $gs 1])}] }
        }
    }
    return [list $trims $v]
}

# The predicted trimmed threshold (pad minus VREF) of a slicer from its untrimmed threshold T,
# its trim value V and the trim's step G at the pad (a positive value lowering the threshold).
proc off::predict_core {t v g} {
    foreach x [list $t $v $g] { if {![string is double -strict $x]} { thr::fail "predict_core: '$x' is not a number" } }
    return [expr {$t - $v * $g}]
}

# The figures of the core mode from the untrimmed and trimmed offsets (four values each): {the
# worst untrimmed magnitude, the worst trimmed magnitude}.
proc off::figures_core {un tr} {
    return [off::figures $un [dict create 0 $tr]]
}

proc off::core_main {} {
    variable kind; variable cal_level; variable trim_guess; variable trim_guess_core; variable h1cal
    variable steps; variable ops; variable clocks; variable ramps
    set kind core
    set trim_guess $trim_guess_core
    # the calibration at h1 code 0 (no h1 DAC here)
    set h1cal 0
    set dir [off::open_deck offset_core.sp "offset bench, the drawn block alone" core]
    thr::set_ctl [off::ctl 0 0 1 {0 0 0 0} 0]
    thr::level_map
    set gain [thr::gain]
    # the calibration's pad: the generator at VDDQ through its 40 ohm, where the lane's 40 ohm
    # termination to VDDQ holds the pad with both drivers off
    set cal_level [expr {([thr::env SIGNOFF_VDDQ] - $thr::level_b) / $thr::level_a}]
    # untrimmed thresholds (the offset unknown: a wide ramp about 0)
    set tu [off::thresholds 0 1 {0 0 0 0} {0 0 0 0} [lrepeat 4 wide]]
    set un [lmap t $tu { off::offset_of $t $t $gain }]
    lassign [off::calibrate_core $tu] trims v
    set g [off::gains_from $tu $v $trim_guess]
    # trimmed thresholds, from the untrimmed ones less the trims' steps
    set tt [off::thresholds 0 1 $trims [lmap t $tu x $trims y $g { off::predict_core $t $x $y }] [lrepeat 4 medium]]
    thr::close_session
    set tr [lmap t $tt { off::offset_of $t $t $gain }]
    set f [open [file join $dir offset_table.txt] w]
    puts $f "# written by benches/offset.tcl (mode core: the drawn block alone, h1 code 0), corner [thr::env SIGNOFF_CORNER], seed '[expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]'; pad-to-summing gain [format %.4f $gain] V/V; level map: generator = [format %.4f $thr::level_a] x (pad - VREF) + [format %.4f $thr::level_b] V"
    puts $f "# slicer; untrimmed threshold (V, pad minus VREF), offset (V, slicer input); first value with decision 1; trim value; trim step (V at the pad a value); trimmed threshold, trimmed offset"
    foreach k {0 1 2 3} {
        puts $f [list $k [lindex $tu $k] [lindex $un $k] [lindex $v $k] [lindex $trims $k] [thr::fmt [lindex $g $k]] [lindex $tt $k] [lindex $tr $k]]
    }
    close $f
    off::write_records $dir " (mode core)"
    puts "offset: gain pad to summing nodes [format %.4f $gain] V/V; trims [join $trims { }]; $ops calibration operating points, $clocks clocks of threshold runs"
    puts "offset: offsets untrimmed [join [lmap x $un {format %.2f [expr {$x * 1e3}]}] { }] mV; trimmed [join [lmap x $tr {format %.2f [expr {$x * 1e3}]}] { }] mV (slicers 0 to 3, slicer input, h1 code 0)"
    return [off::figures_core $un $tr]
}

# (a script that sets ::thr_no_main first gets the procs alone, for tests and development)
if {[info exists ::thr_no_main]} return
if {$argv eq {}} {
    set main off::main
} elseif {$argv eq {core}} {
    set main off::core_main
} else { off::fail "usage: tclsh benches/offset.tcl ?core? (got '$argv')" }
if {[catch {$main} r]} { off::fail $r }
lassign $r u t
puts "untrimmed_mv = [format %.3f [expr {$u * 1e3}]]"
puts "trimmed_mv = [format %.3f [expr {$t * 1e3}]]"
