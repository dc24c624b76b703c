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

# --- tap value: half the change between the signs (catches a factor of 2 and a swapped sign)
check "tap value" {thr::tap_value 10.0 -6.0} 8.0
check "tap value, signs swapped, is negative" {thr::tap_value -6.0 10.0} -8.0
fails "tap value: garbled" {thr::tap_value 1.0 {}} "*not a number*"

# --- a tap's figures: least, most, largest and smallest step
set tf [thr::tap_figures {0.1 1.3 2.5 3.9 5.0}]
near "tap figures: least" {lindex $tf 0} 0.1 1e-12
near "tap figures: most" {lindex $tf 1} 5.0 1e-12
near "tap figures: largest step" {lindex $tf 2} 1.4 1e-12
near "tap figures: smallest step" {lindex $tf 3} 1.1 1e-12
near "tap figures catch a step down" {lindex [thr::tap_figures {0.0 1.2 1.1 2.4}] 3} -0.1 1e-12
fails "tap figures: one value" {thr::tap_figures {1.0}} "*at least two*"
fails "tap figures: garbled" {thr::tap_figures {1.0 x 2.0}} "*not a number*"

# --- worst magnitude of four, in both orders
check "worst of four" {thr::worst_abs {1.0 -5.0 3.0 4.9}} {5.0 1}
check "worst of four, other order" {thr::worst_abs {4.9 3.0 -5.0 1.0}} {5.0 2}
check "worst of four, the largest last" {thr::worst_abs {-1.0 2.0 3.0 -7.5}} {7.5 3}
fails "worst: no values" {thr::worst_abs {}} "*no values*"
fails "worst: garbled" {thr::worst_abs {1.0 two}} "*not a number*"

# --- the taps bench's figures: the worse of the two slicers, whichever it is
proc rows_of {h2a h2b h1a h1b} {
    set rows {}
    for {set c 0} {$c < 64} {incr c} {
        # thresholds +-v around an offset, so that the tap value is v
        set r [list $c]
        foreach v [list [lindex $h2a $c] [lindex $h2b $c] [lindex $h1a $c] [lindex $h1b $c]] off {0.003 -0.002 0.004 -0.001} {
            lappend r [expr {$off + $v}] [expr {$off - $v}]
        }
        lappend r 10
        lappend rows $r
    }
    return $rows
}
set lin1 {}; set lin2 {}; set lin3 {}
for {set c 0} {$c < 64} {incr c} {
    lappend lin1 [expr {1e-3 * $c}]
    lappend lin2 [expr {1.2e-3 * $c + 0.5e-3}]
    lappend lin3 [expr {3e-3 * $c}]
}
set f [taps::figures [rows_of $lin1 $lin2 $lin3 $lin3]]
near "taps: h2 least is the larger of the two slicers'" {lindex [dict get $f h2] 0} 0.5e-3 1e-12
near "taps: h2 most is the smaller" {lindex [dict get $f h2] 1} 63e-3 1e-12
near "taps: h2 step is the larger" {lindex [dict get $f h2] 2} 1.2e-3 1e-12
near "taps: h2 least step is the smaller" {lindex [dict get $f h2] 3} 1e-3 1e-12
set f [taps::figures [rows_of $lin2 $lin1 $lin3 $lin3]]
near "taps: the same with the slicers swapped (least)" {lindex [dict get $f h2] 0} 0.5e-3 1e-12
near "taps: the same with the slicers swapped (most)" {lindex [dict get $f h2] 1} 63e-3 1e-12
near "taps: h1 most" {lindex [dict get $f h1] 1} 189e-3 1e-12
fails "taps: a code missing" {taps::figures [lrange [rows_of $lin1 $lin2 $lin3 $lin3] 1 end]} "*63 codes measured*"
set tmp [file join [pwd] build tests]
file mkdir $tmp
set g [open [file join $tmp taps_part.txt] w]; puts $g "0 1 2 3 x 5 6 7 8 9"; close $g
fails "taps: a garbled row" {taps::read_part [file join $tmp taps_part.txt]} "*garbled row*"
fails "taps: a missing part" {taps::read_part [file join $tmp no_such_part.txt]} "*missing*"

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

# --- prediction: a straight line through the last four
near "predict: a line" {thr::predict {1.0 2.0 3.0 4.0}} 5.0 1e-9
near "predict: the last four only" {thr::predict {100.0 1.0 2.0 3.0 4.0}} 5.0 1e-9
near "predict: one point" {thr::predict {2.5}} 2.5 1e-12
fails "predict: nothing" {thr::predict {}} "*no earlier*"

done
