# test_threshold.tcl: known answers for the arithmetic of the taps and offset benches
# (benches/threshold.tcl, benches/taps.tcl, benches/offset.tcl), with no ngspice.
#   tclsh tests/test_threshold.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::thr_no_main 1
source [file join $root benches taps.tcl]
source [file join $root benches offset.tcl]

# A search driven by a slicer with a known threshold T: decision 1 when the level is above.
proc run_search {T p w res} {
    set s [thr::search_new $p $w $res]
    while {![thr::search_done $s]} {
        set l [thr::search_next $s]
        set s [thr::search_update $s $l [expr {$l > $T}]]
    }
    return $s
}

# --- threshold from decisions
check "threshold: middle of the highest 0 and the lowest 1" {thr::threshold {{1.0 0} {3.0 1} {2.0 1} {1.5 0}}} {1.75 0.25}
check "threshold: the order of the decisions does not matter" {thr::threshold {{2.0 1} {1.5 0} {3.0 1} {1.0 0}}} {1.75 0.25}
fails "threshold: every decision 1" {thr::threshold {{1.0 1} {2.0 1}}} "*every decision was 1*"
fails "threshold: every decision 0" {thr::threshold {{1.0 0} {2.0 0}}} "*every decision was 0*"
fails "threshold: a 0 well above a 1" {thr::threshold {{1.0 1} {2.0 0}} 0.1} "*lies*above a 1*"
near "threshold: a 0 just above a 1 within the tolerance" {lindex [thr::threshold {{1.0 1} {1.05 0}} 0.1] 0} 1.025 1e-12
fails "threshold: garbled decision" {thr::threshold {{1.0 x} {2.0 1}}} "*not 0 or 1*"
fails "threshold: garbled level" {thr::threshold {{abc 0} {2.0 1}}} "*not a number*"
fails "threshold: missing input" {thr::threshold {}} "*no decisions*"

# --- the search: converges on a known threshold from a good and from a poor prediction
set s [run_search 7.3e-3 7.0e-3 0.5e-3 0.25e-3]
near "search from a close prediction" {lindex [thr::threshold [dict get $s hist]] 0} 7.3e-3 0.125e-3
check "search from a close prediction takes two or three decisions" {expr {[llength [dict get $s hist]] <= 3}} 1
set s [run_search -41.7e-3 0.0 2e-3 0.25e-3]
near "search from far (expanding, then halving)" {lindex [thr::threshold [dict get $s hist]] 0} -41.7e-3 0.125e-3
check "search from far takes fewer than 14 decisions" {expr {[llength [dict get $s hist]] < 14}} 1
fails "search: garbled decision" {thr::search_update [thr::search_new 0 1e-3 1e-4] 0.0 2} "*not 0 or 1*"
fails "search: a limit on decisions" {
    set s [thr::search_new 0 1e-3 1e-9 5]
    for {set i 0} {$i < 10} {incr i} { set l [thr::search_next $s]; set s [thr::search_update $s $l [expr {$l > 0.3e-3}]] }
} "*did not converge*"

# --- the ramp finder with a consistent history. A mock pair of slicers (phases e and o)
# whose threshold after its own previous 1 lies OWN higher and after the other phase's last
# 1 OTHER higher: the finder must return the threshold after 0s, not a mixture.
proc mock_pair {te to own other fe fo {nmax 200}} {
    set pe {}; set po {}
    for {set n 0} {$n < $nmax} {incr n} {
        if {[thr::finder_done $fe] && [thr::finder_done $fo]} break
        foreach ph {e o} {
            set f [set f$ph]
            set w [thr::finder_want $f]
            set lv [expr {$w eq "park" ? [thr::finder_level $f] - 15e-3 : $w}]
            if {$ph eq "e"} { set my $pe; set ot $po; set t $te } else { set my $po; set ot $pe; set t $to }
            set th [expr {$t + ($my eq "1" ? $own : 0) + ($ot eq "1" ? $other : 0)}]
            set d [expr {$lv > $th}]
            set f [thr::finder_update $f $w $d [thr::valid_history $my $ot]]
            set f$ph $f
            if {$ph eq "e"} { set pe $d } else { set po $d }
        }
    }
    return [list [thr::finder_result $fe] [thr::finder_result $fo] $n]
}
set r [mock_pair 3.1e-3 2.9e-3 5e-3 4e-3 [thr::finder_new 3.0e-3 {0.5e-3} 0.75e-3] [thr::finder_new 3.0e-3 {0.5e-3} 0.75e-3]]
near "finder: threshold after 0s (even), memory of +5 / +4 mV ignored" {lindex $r 0 0} 3.1e-3 0.25e-3
near "finder: threshold after 0s (odd)" {lindex $r 1 0} 2.9e-3 0.25e-3
check "finder: the halfwidth is half the last step" {lindex $r 0 1} 0.00025
check "finder: close prediction, few clocks" {expr {[lindex $r 2] <= 6}} 1
set r [mock_pair -40.3e-3 61.7e-3 5e-3 4e-3 [thr::finder_new 0.0 {8e-3 2e-3 0.5e-3} 48e-3 120] [thr::finder_new 0.0 {8e-3 2e-3 0.5e-3} 48e-3 120]]
near "finder: far below the prediction (jumps down, then stages)" {lindex $r 0 0} -40.3e-3 0.25e-3
near "finder: far above the prediction (coarse, then stages)" {lindex $r 1 0} 61.7e-3 0.25e-3
set r [mock_pair 1.0e-3 1.2e-3 -3e-3 6e-3 [thr::finder_new 2.5e-3 {0.5e-3} 0.75e-3] [thr::finder_new 0.0 {0.5e-3} 0.75e-3]]
near "finder: memory of the other sign, prediction too high" {lindex $r 0 0} 1.0e-3 0.25e-3
near "finder: memory of the other sign, prediction too low" {lindex $r 1 0} 1.2e-3 0.25e-3
# the same search with no history rule (every decision counted) lands elsewhere: the rule matters
proc mock_norule {t own} {
    set f [thr::finder_new 0.0 {0.5e-3} 0.75e-3]; set p {}
    while {![thr::finder_done $f]} {
        set w [thr::finder_want $f]; set lv [expr {$w eq "park" ? [thr::finder_level $f] - 15e-3 : $w}]
        set d [expr {$lv > $t + ($p eq "1" ? $own : 0)}]
        set f [thr::finder_update $f $w $d 1]; set p $d
    }
    return [lindex [thr::finder_result $f] 0]
}
near "finder: a park after each 1 keeps its own history even with every decision counted" {mock_norule 0.4e-3 5e-3} 0.4e-3 0.25e-3
check "finder: validity needs both earlier decisions 0" {list [thr::valid_history 0 0] [thr::valid_history 1 0] [thr::valid_history 0 1] [thr::valid_history {} 0]} {1 0 0 0}
fails "finder: a parked decision of 1 is an error" {
    set f [thr::finder_new 0.0 {0.5e-3} 0.75e-3]
    set f [thr::finder_update $f -0.75e-3 1 1]
    thr::finder_update $f park 1 1
} "*parked decision*was 1*"
fails "finder: garbled decision" {thr::finder_update [thr::finder_new 0.0 {0.5e-3} 0.75e-3] -0.75e-3 x 1} "*not 0 or 1*"
fails "finder: garbled validity" {thr::finder_update [thr::finder_new 0.0 {0.5e-3} 0.75e-3] -0.75e-3 0 maybe} "*not 0 or 1*"
fails "finder: a level not asked for" {thr::finder_update [thr::finder_new 0.0 {0.5e-3} 0.75e-3] 0.1 0 1} "*not the one asked*"
fails "finder: no result before the threshold is found" {thr::finder_result [thr::finder_new 0.0 {0.5e-3} 0.75e-3]} "*not found yet*"
fails "finder: garbled prediction" {thr::finder_new abc {0.5e-3} 0.75e-3} "*not a number*"
fails "finder: a step of zero" {thr::finder_new 0.0 {0} 0.75e-3} "*not a positive*"
fails "finder: no step" {thr::finder_new 0.0 {} 0.75e-3} "*no ramp steps*"
fails "finder: a limit on decisions (a slicer that never decides 1)" {
    set f [thr::finder_new 0.0 {0.5e-3} 0.75e-3 10]
    while 1 { set w [thr::finder_want $f]; set f [thr::finder_update $f $w 0 1] }
} "*did not find the threshold*"

# --- tap value: half the change between the signs (catches a factor of 2 and a swapped sign)
check "tap value" {thr::tap_value 10.0 -6.0} 8.0
check "tap value, signs swapped, is negative" {thr::tap_value -6.0 10.0} -8.0
fails "tap value: garbled" {thr::tap_value 1.0 {}} "*not a number*"

# --- worst magnitude of four, in both orders
check "worst of four" {thr::worst_abs {1.0 -5.0 3.0 4.9}} {5.0 1}
check "worst of four, other order" {thr::worst_abs {4.9 3.0 -5.0 1.0}} {5.0 2}
check "worst of four, the largest last" {thr::worst_abs {-1.0 2.0 3.0 -7.5}} {7.5 3}
fails "worst: no values" {thr::worst_abs {}} "*no values*"
fails "worst: garbled" {thr::worst_abs {1.0 two}} "*not a number*"

# (the taps bench's own figures, predictions and loop: tests/test_taps.tcl)

# --- trim codes and the calibration's arithmetic
set seq [thr::trim_sequence 5]
check "trim sequence: 63 values" {llength $seq} 63
check "trim sequence: from the most negative" {lindex $seq 0} {0 31}
check "trim sequence: to the most positive" {lindex $seq end} {1 31}
check "trim sequence: signed values rise one a step" {
    set ok 1; set prev -32
    foreach c $seq { set v [thr::trim_value {*}$c]; if {$v != $prev + 1} { set ok 0 }; set prev $v }
    set ok
} 1
check "trim code of -5" {thr::trim_code -5} {0 5}
check "trim code of +7" {thr::trim_code 7} {1 7}
fails "trim code: garbled" {thr::trim_code 2.5} "*not an integer*"
check "trim from the two crossings" {off::trim_from 5 -3} 1
check "trim from the two crossings, negative, half away from zero" {off::trim_from -2 -6} -5
check "trim from the two crossings, exact" {off::trim_from 4 2} 3
fails "trim from: garbled" {off::trim_from 4 x} "*not an integer*"
near "offset from the two thresholds and the gain" {off::offset_of 0.030 -0.010 0.5} 0.005 1e-12
near "offset, signs of h1 swapped, is the same" {off::offset_of -0.010 0.030 0.5} 0.005 1e-12
fails "offset: garbled" {off::offset_of 0.03 {} 0.5} "*not a number*"

# --- the trim's step from the first calibration pass (threshold over crossing)
set g [off::gains_from {0.020 -0.030 0.004 0.011} {5 -5 1 3} 5.5e-3]
near "trim gains: slicer 0 (20 mV over 4.5 values)" {lindex $g 0} [expr {0.020 / 4.5}] 1e-12
near "trim gains: slicer 1, negative side" {lindex $g 1} [expr {0.030 / 5.5}] 1e-12
near "trim gains: a crossing too near 0 takes the median" {lindex $g 2} [expr {0.5 * (0.020 / 4.5 + 0.030 / 5.5)}] 1e-12
check "trim gains: none measurable gives the guess" {lmap x [off::gains_from {0.001 0.002} {1 0} 5.5e-3] {expr {$x == 5.5e-3}}} {1 1}
near "trim gains: a crossing of the wrong sign is not used" {lindex [off::gains_from {0.020 0.010} {-5 4} 5.5e-3] 0} [expr {0.010 / 3.5}] 1e-12
fails "trim gains: garbled" {off::gains_from {0.02 x} {5 5} 5.5e-3} "*not a number*"

done
