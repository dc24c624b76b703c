# offset.tcl: the offset bench. The four slicers' offsets at the slicer input before and
# after the trim that the offset calibration finds, on the transistors, with mismatch
# (signoff runs this once a sample, SIGNOFF_SEED set and the _mismatch model sections
# loaded), h1 at a trained code (benches/threshold.tcl writes the deck and runs the
# ngspice session).
#
#   tclsh benches/offset.tcl        (from the project's root; signoff runs it so)
#
# Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_VDDQ.
# Deck: as the taps bench (gm_deg, dfe_core, the h2 DAC at code 0, four h1 DACs at code
# H1 = 10, about 14 mV at the slicer, what this channel's pulse response asks of h1 with
# the 6-bit DAC at 1.56 uA a code; four trim DACs, 31 values each way of ib/7 = 2.86 uA, about
# 3 mV a value at the slicer input), pad against VREF through the bench's 40 ohm and 200 ohm.
#
# A slicer's offset is the middle of its two thresholds with the h1 sign + and - (h1s = 1
# and 0 on all four h1 DACs, as dq_bit's one h1 sign pin gives): the h1 current is on the
# port in both, so the middle is the slicer's threshold with h1 taken out and the trim gain
# what it is in use; times the pad-to-summing-node gain (measured here from two operating
# points), it is the offset at the slicer input.
#
# The calibration (the same steps as the logic's offset_cal; see the report of this
# bench's author and docs/blocks.md): pad at VREF (zero input); for each h1 sign p in
# (1, 0): every trim at the most negative code (s = 0, magnitude 31), a decision each
# slicer must give 0; then the trim code stepped up one value at a time (-31 .. -1, 0,
# +1 .. +31, s = 1 lowering the threshold), each step settled before the slicer's decision
# is read, to the first value V_p at which the decision is 1 (none: the calibration fails).
# The bench starts each step from a fresh operating point at its code (a code change kicks
# the trim's bias for tens of ns), holds the pad 20 mV below VREF for the first clock and
# reads the decision at zero input on the second, so every decision read follows a 0 of its
# own slicer and of the other phase (the slicer's threshold moves 4 to 5.5 mV at the pad
# after a 1: design notes); the logic, which sees the pad at VREF throughout, reads
# whatever its slicer's last decisions leave. The crossing lies half a step below:
# c_p = V_p - 1/2. The trim set is round((c_1 + c_0) / 2), the middle of the two signs'
# crossings, so h1 cancels. The bench steps all four slicers at once (each trim moves only
# its own slicer); the logic takes two at a time through the forced pick. One shortcut,
# stated: after the decision 0 at the most negative value, the bench starts stepping some
# values below the value predicted from the untrimmed threshold (after a decision 0 there as
# well), since every value below a 0 gives 0 (the threshold falls with the trim value):
# four below in the h1-sign-1 pass (from a typical trim step), two below in the h1-sign-0
# pass (from each slicer's trim step measured in the first pass, off::gains_from), which
# also predicts the trimmed thresholds.
# Prints untrimmed_mv and trimmed_mv: the worst magnitude over the four slicers, mV at the
# slicer input. Writes offset_table.txt in $SIGNOFF_DIR. On any failure it prints no
# figure and exits 1.

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

namespace eval off {
    variable h1code 10
    variable res 0.5e-3         ;# bracket width of the threshold searches (V at the pad)
    variable pre 20e-3          ;# the pad this far below VREF on the clock before a step's decision
    variable maxclk 120         ;# clocks a search phase at most
    variable trim_guess 6.0e-3  ;# trim step at the pad, volts a value: trim_dac's LSB of ib/7 (2.86 uA),
                                ;# typical, measured here (2026-12-19: 2.5 to 9.8, most 5 to 7 mV a value in
                                ;# the first sample's crossings); only the start values follow it
}

# the first clock edge 0.3 ns after each fresh operating point (the deck starts in reset)
set thr::t0 0.3e-9

proc off::fail {msg} {
    catch {thr::close_session}
    puts stderr "offset: $msg"
    exit 1
}

proc off::set_h1_sign {p} {
    set d {}
    foreach k {0 1 2 3} { dict set d h1sg$k $p; dict set d h1sg${k}b [expr {!$p}] }
    thr::set_ctl $d
}

proc off::set_trims {vals} {
    set d {}
    foreach k {0 1 2 3} v $vals {
        lassign [thr::trim_code $v] s m
        if {$m > 31} { thr::fail "trim value $v beyond the 5-bit magnitude" }
        dict set d t${k}s $s
        dict for {n b} [thr::code_ctl t${k}c $m 5] { dict set d $n $b }
    }
    thr::set_ctl $d
}

# Thresholds of the four slicers from a fresh start: PRED (pad, volts) and W are the four
# searches' predictions and first steps. Slicers 0 and 1 share the even phase (alternate
# clocks), 2 and 3 the odd one. Returns the four thresholds.
proc off::thresholds {pred w} {
    variable res; variable maxclk
    thr::restart
    set srch {}
    foreach k {0 1 2 3} p $pred ww $w { lappend srch [thr::search_new $p $ww $res 30] }
    set lev [dict create e 0.0 o 0.0]
    for {set n 0} {$n < $maxclk} {incr n} {
        set a [expr {$n % 2}]            ;# even slicer of this clock: 0 or 1
        set b [expr {2 + $n % 2}]        ;# odd slicer: 2 or 3
        set q [thr::run_to [thr::t_even $n]]
        if {$n >= 1} {
            set s [lindex $srch $a]
            if {![thr::search_done $s]} { lset srch $a [thr::search_update $s [dict get $lev e] [lindex $q $a]] }
        }
        set s [lindex $srch [expr {1 - $a}]]
        dict set lev e [expr {[thr::search_done $s] ? [lindex [thr::threshold [dict get $s hist] $res] 0] : [thr::search_next $s]}]
        thr::set_level e [dict get $lev e]
        set q [thr::run_to [thr::t_odd $n]]
        if {$n >= 1} {
            set s [lindex $srch $b]
            if {![thr::search_done $s]} { lset srch $b [thr::search_update $s [dict get $lev o] [lindex $q $b]] }
        }
        set all 1
        foreach s $srch { if {![thr::search_done $s]} { set all 0 } }
        if {$all} break
        set s [lindex $srch [expr {5 - $b}]]
        dict set lev o [expr {[thr::search_done $s] ? [lindex [thr::threshold [dict get $s hist] $res] 0] : [thr::search_next $s]}]
        thr::set_level o [dict get $lev o]
    }
    if {!$all} { thr::fail "threshold searches did not finish in $maxclk clocks" }
    return [lmap s $srch { lindex [thr::threshold [dict get $s hist] $res] 0 }]
}

# The decisions of the four slicers at zero input with trims VALS, from a fresh start (a
# start at a code stands for a settled step to it: a code change kicks the trim's bias for
# tens of ns): clock 0 with the pad PRE below VREF, clock 1 at zero input, read. So each
# decision read follows a decision 0 of its own slicer and of the other phase's slicers (a
# slicer's threshold lies 4 to 5.5 mV higher at the pad after its own 1 or the other
# phase's: design notes), wherever the calibration steps (below its first 1 every
# threshold lies above -PRE). Returns {decisions clock-0-decisions clocks}.
proc off::decide_fresh {vals} {
    variable pre
    thr::restart
    off::set_trims $vals
    thr::set_level e [expr {-$pre}]; thr::set_level o [expr {-$pre}]
    set q [thr::run_to [thr::t_even 0]]
    set d0 [lrange $q 0 1]
    thr::set_level e 0.0
    set q [thr::run_to [thr::t_odd 0]]
    lappend d0 {*}[lrange $q 2 3]
    thr::set_level o 0.0
    set q [thr::run_to [thr::t_even 1]]
    set d [lrange $q 0 1]
    set q [thr::run_to [thr::t_odd 1]]
    lappend d {*}[lrange $q 2 3]
    return [list $d $d0 2]
}

# One calibration pass at the present h1 sign: returns the four first values that gave 1.
# TH: the untrimmed thresholds at this sign (pad, volts), for the start values.
# GAINS: the trim's step at the pad (volts a value) of each slicer, for the start values;
# MARGIN: how many values below the predicted crossing the stepping starts; P: the h1 sign.
proc off::cal_pass {th gains margin p} {
    # every trim at the most negative value: each decision must be 0
    lassign [off::decide_fresh {-31 -31 -31 -31}] d
    foreach k {0 1 2 3} dk $d {
        if {$dk} { thr::fail "slicer $k decides 1 at the most negative trim in the h1-sign-$p pass: its offset plus h1 (untrimmed threshold [format %.2f [expr {[lindex $th $k] * 1e3}]] mV at the pad) lies beyond the trim's range" }
    }
    # the start values: MARGIN below the predicted crossing, where each decision must be 0
    set start [lmap t $th g $gains { expr {max(-31, min(27, int(floor($t / $g)) - $margin))} }]
    for {set tries 0} {1} {incr tries} {
        if {$tries > 8} { thr::fail "no start value with decision 0 found" }
        lassign [off::decide_fresh $start] d
        set again 0
        foreach k {0 1 2 3} { if {[lindex $d $k]} { lset start $k [expr {max(-31, [lindex $start $k] - 8)}]; set again 1 } }
        if {!$again} break
    }
    # step up, one value a step, each from a fresh operating point at its code (a settled
    # step: a code change kicks the trim's bias, which takes tens of ns to settle), to the
    # first decision 1
    set cur $start
    set flip {{} {} {} {}}
    for {set step 0} {$step < 64} {incr step} {
        foreach k {0 1 2 3} { if {[lindex $flip $k] eq ""} { lset cur $k [expr {[lindex $cur $k] + 1}] } }
        foreach v $cur { if {$v > 31} { thr::fail "a slicer gave no decision 1 up to the most positive trim: its offset is beyond the trim's range" } }
        lassign [off::decide_fresh $cur] d d0
        foreach k {0 1 2 3} {
            if {[lindex $flip $k] eq "" && [lindex $d0 $k]} { thr::fail "slicer $k decided 1 with the pad [format %.0f [expr {$off::pre * 1e3}]] mV below VREF at trim [lindex $cur $k], before its first 1 at zero input" }
        }
        set all 1
        foreach k {0 1 2 3} {
            if {[lindex $flip $k] eq "" && [lindex $d $k]} { lset flip $k [lindex $cur $k] }
            if {[lindex $flip $k] eq ""} { set all 0 }
        }
        if {$all} break
    }
    if {!$all} { thr::fail "calibration steps did not finish" }
    return $flip
}

# The trim's step at the pad (volts a value) of each slicer from the first pass: its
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

# The trim value from the two signs' first values that gave 1 (V1, V0): the middle of the
# two crossings, each half a step below its first 1, rounded half away from zero.
proc off::trim_from {v1 v0} {
    foreach v [list $v1 $v0] { if {![string is integer -strict $v]} { thr::fail "trim_from: '$v' is not an integer" } }
    set c [expr {(($v1 - 0.5) + ($v0 - 0.5)) / 2.0}]
    set r [expr {$c >= 0 ? int(floor($c + 0.5)) : -int(floor(-$c + 0.5))}]
    return [expr {max(-31, min(31, $r))}]
}

# A slicer's offset from its two thresholds (h1 sign 1 and 0), as pad minus VREF, times the
# pad-to-summing-node gain: volts at the slicer input.
proc off::offset_of {t1 t0 gain} {
    foreach x [list $t1 $t0 $gain] { if {![string is double -strict $x]} { thr::fail "offset_of: '$x' is not a number" } }
    return [expr {0.5 * ($t1 + $t0) * $gain}]
}

proc off::main {} {
    variable h1code; variable trim_guess
    set dir [thr::env SIGNOFF_DIR]
    file mkdir $dir
    set run [file join $dir session]
    file mkdir $run
    set deck [file join $run offset.sp]
    set f [open $deck w]; puts $f [join [thr::deck "offset bench" {}] \n]; close $f
    thr::open_session $deck $run
    set ctl {}
    foreach k {0 1 2 3} { set ctl [dict merge $ctl [thr::code_ctl h1${k}c $h1code 6]] }
    thr::set_ctl $ctl
    off::set_trims {0 0 0 0}
    set gain [thr::gain]
    # untrimmed thresholds at both h1 signs
    set th {}
    foreach p {1 0} {
        off::set_h1_sign $p
        dict set th $p [off::thresholds {0.0 0.0 0.0 0.0} {8e-3 8e-3 8e-3 8e-3}]
    }
    set un [lmap a [dict get $th 1] b [dict get $th 0] { off::offset_of $a $b $gain }]
    # calibration, both h1 signs
    set flips {}
    off::set_h1_sign 1
    dict set flips 1 [off::cal_pass [dict get $th 1] [lrepeat 4 $trim_guess] 4 1]
    set gains [off::gains_from [dict get $th 1] [dict get $flips 1] $trim_guess]
    off::set_h1_sign 0
    dict set flips 0 [off::cal_pass [dict get $th 0] $gains 2 0]
    set trims [lmap a [dict get $flips 1] b [dict get $flips 0] { off::trim_from $a $b }]
    # trimmed thresholds, both signs, predicted from the untrimmed ones and the trim
    off::set_trims $trims
    set tt {}
    foreach p {1 0} {
        off::set_h1_sign $p
        set pred [lmap t [dict get $th $p] v $trims g $gains { expr {$t - $v * $g} }]
        dict set tt $p [off::thresholds $pred {1.5e-3 1.5e-3 1.5e-3 1.5e-3}]
    }
    thr::close_session
    set tr [lmap a [dict get $tt 1] b [dict get $tt 0] { off::offset_of $a $b $gain }]
    set f [open [file join $dir offset_table.txt] w]
    puts $f "# written by benches/offset.tcl, corner [thr::env SIGNOFF_CORNER], seed '[expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]'; pad-to-summing gain [format %.4f $gain] V/V; h1 code $h1code"
    puts $f "# slicer, thresholds at h1 sign 1 and 0 untrimmed (V at the pad), untrimmed offset (V at the slicer input), first values with decision 1 at h1 sign 1 and 0, trim value, thresholds trimmed, trimmed offset"
    foreach k {0 1 2 3} {
        puts $f "$k [lindex [dict get $th 1] $k] [lindex [dict get $th 0] $k] [lindex $un $k] [lindex [dict get $flips 1] $k] [lindex [dict get $flips 0] $k] [lindex $trims $k] [lindex [dict get $tt 1] $k] [lindex [dict get $tt 0] $k] [lindex $tr $k]"
    }
    close $f
    puts "offset: gain pad to summing nodes [format %.4f $gain] V/V; trims [join $trims { }]; offsets untrimmed [join [lmap x $un {format %.2f [expr {$x * 1e3}]}] { }] mV, trimmed [join [lmap x $tr {format %.2f [expr {$x * 1e3}]}] { }] mV (slicers 0 to 3, slicer input)"
    return [list [lindex [thr::worst_abs $un] 0] [lindex [thr::worst_abs $tr] 0]]
}

# (a script that sets ::thr_no_main first gets the procs alone, for tests and development)
if {[info exists ::thr_no_main]} return
if {[catch {off::main} r]} { off::fail $r }
lassign $r u t
puts "untrimmed_mv = [format %.3f [expr {$u * 1e3}]]"
puts "trimmed_mv = [format %.3f [expr {$t * 1e3}]]"
