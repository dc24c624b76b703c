# test_lane_prbs.tcl: known answers for the lane bench's PRBS figures (benches/lane.tcl:
# lane::received, lane::prbs_measure, lane::prbs, and lane::main's printed figures with its
# model, training and comparison parts stubbed), on synthetic waveform tables written as the
# PRBS deck's wrdata writes them (prbsK/prbs.txt), the simulation replaced by a stub of
# ngs::run_parallel that writes those tables. Nothing is simulated.
#   tclsh tests/test_lane_prbs.tcl     (from the project's root)
# The synthetic lane (lane::t0 = 10 ns, UI 500 ps, the aperture of 37 ps, the cursor DELTA =
# 317 ps after a bit leaves the DRAM):
#   clke rises 280 ps after each even bit leaves (so it samples that bit at 317 ps), clko 280 ps
#   after each odd bit, 40 ps edges, from 2.28 ns;
#   wclk rises 400 ps after every fourth clke edge from the one of bit 0, and each of its words
#   holds, in q0 .. q7, the bits from the one that the clke edge six periods (12 bits) earlier
#   sampled: the word loaded 10.68 + 2m ns holds bits 2m - 12 ..; the first word after reset
#   plus 8 ns (14 ns) is m = 4, so the received stream starts at bit -4, the bit being sent at
#   that word is 9 and the latency is 13 bits; three bits of the compared ones are flipped;
#   sump - sumn is flat for 150 ps around each sampling instant, at a value set by the bit and
#   the one before it (a 1 after a 0 +60 mV, after a 1 +90 mV; a 0 after a 0 -80 mV, after a 1
#   -40 mV: eyes of 140 mV after a 0 and 130 mV after a 1), with outliers placed per case;
#   the supply currents are constant over the compared bits and three times larger outside.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::lane_library 1
source [file join $root benches lane.tcl]

set tmp [file join $root build tests lane_prbs]
file delete -force $tmp
file mkdir $tmp
set f [open [file join $tmp header.spice] w]; puts $f "* a header (not simulated)"; close $f
set f [open [file join $tmp cells.spice] w]; puts $f "* the cells (not simulated)"; close $f
array set ::env [list SIGNOFF_HEADER [file join $tmp header.spice] SIGNOFF_NETLIST [file join $tmp cells.spice] \
    SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD 1.2 SIGNOFF_VDDQ 1.1 SIGNOFF_DIR $tmp]

set ::delta 317e-12
# the synthetic lane's case: flipped stream positions, outliers {position value}, currents (A,
# inside the compared bits) of vvdd_dq, vvdd_dqs, vvddq_io for each segment
set ::syn(flips) {57 58 201}
set ::syn(outliers) {}
set ::syn(currents) {{-2.5e-3 -1.0e-3 -0.4e-3}}
set ::syn(words_from) 0     ;# the first word clock edge (m = 4 j from this m)
set ::syn(tend) {}          ;# the table's end (empty: the deck's tstop)
set ::syn(gap) 0.4e-9       ;# the word clock's edge after its clke edge
set ::syn(clk_from) -16     ;# the clocks' first edge, in bits from bit 0

# the sample value of a bit B after a bit P
proc level_of {p b} { return [lindex {-0.080 0.060 -0.040 0.090} [expr {2 * $p + $b}]] }
# a clock of period P (high the first half) whose rising 50 % points lie at TFIRST + k P, 40 ps
# edges, low before its first
proc clk {t tfirst p} {
    set r 20e-12
    set y [expr {$t - $tfirst}]
    if {$y < -$r} { return 0.0 }
    set x [expr {$y - $p * floor(($y + $r) / $p)}]
    if {$x < $r} { return [expr {0.5 + $x / (2 * $r)}] }
    if {$x < $p / 2 - $r} { return 1.0 }
    if {$x < $p / 2 + $r} { return [expr {0.5 - ($x - $p / 2) / (2 * $r)}] }
    return 0.0
}

# Writes segment K's table FILE for its bits VBITS (stream positions O on): the waveforms above.
proc write_table {file k vbits o} {
    global delta syn
    set t0 $lane::t0; set ui $lane::ui; set ap $lane::aperture
    set vdd 1.2
    set settle $lane::settle
    set stop [expr {$settle + [lindex $lane::segbits $k]}]
    set nb [llength $vbits]
    set tend [expr {$syn(tend) ne "" ? $syn(tend) : $t0 + $nb * $ui}]
    # the sample values by stream position
    set vals {}
    for {set n 0} {$n < $nb} {incr n} {
        set p [expr {$n ? [lindex $vbits [expr {$n - 1}]] : 0}]
        lappend vals [level_of $p [lindex $vbits $n]]
    }
    foreach {pos v} [concat {*}$syn(outliers)] {
        set n [expr {$pos - $o}]
        if {$n >= 0 && $n < $nb} { lset vals $n $v }
    }
    # the words: word j loaded at tw0 + 4 j ns holds bits 8 j - 12 .. (local positions)
    set tw0 [expr {$t0 + $delta - $ap + $syn(gap) + 2 * $syn(words_from) * $ui}]
    set nw [expr {int(($tend - $tw0) / 4e-9) + 2}]
    set words {}
    for {set j 0} {$j < $nw} {incr j} {
        set n0 [expr {8 * $j + 2 * $syn(words_from) - 12}]
        set w {}
        for {set i 0} {$i < 8} {incr i} {
            set n [expr {$n0 + $i}]
            set b [expr {$n >= 0 && $n < $nb ? [lindex $vbits $n] : 0}]
            if {($n + $o) in $syn(flips) && $n >= $settle && $n < $stop} { set b [expr {!$b}] }
            lappend w $b
        }
        lappend words $w
    }
    lassign [lindex $syn(currents) $k] idq idqs iio
    set ta [expr {round(($t0 + $settle * $ui) * 1e12)}]
    set tb [expr {round(($t0 + $stop * $ui) * 1e12)}]
    set te0 [expr {$t0 + $delta - $ap + $syn(clk_from) * $ui}]
    set g [open $file w]
    puts $g " time v(xdq.xeq.sump) v(xdq.xeq.sumn) v(clke) v(clko) v(wclk) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) i(vvdd_dq) i(vvdd_dqs) i(vvddq_io)"
    set nrow [expr {round($tend * 1e12) / 10}]
    for {set i 0} {$i <= $nrow} {incr i} {
        set tp [expr {10 * $i}]
        set t [expr {$tp * 1e-12}]
        # sump - sumn: flat around each sampling instant, linear between
        set x [expr {($t - $t0 - $delta) / $ui}]
        set n [expr {int(floor($x))}]
        set dt [expr {($x - $n) * $ui}]
        set va [expr {$n >= 0 && $n < $nb ? [lindex $vals $n] : 0.0}]
        set vb [expr {$n + 1 >= 0 && $n + 1 < $nb ? [lindex $vals [expr {$n + 1}]] : 0.0}]
        if {$dt <= 150e-12} { set vd $va } elseif {$dt >= $ui - 150e-12} { set vd $vb } else {
            set vd [expr {$va + ($vb - $va) * ($dt - 150e-12) / ($ui - 300e-12)}]
        }
        set ce [expr {$vdd * [clk $t $te0 1e-9]}]
        set co [expr {$vdd * [clk $t [expr {$te0 + $ui}] 1e-9]}]
        set wc [expr {$vdd * [clk $t $tw0 4e-9]}]
        set j [expr {int(floor(($t - 30e-12 - $tw0) / 4e-9))}]
        set q [expr {$j < 0 ? {0 0 0 0 0 0 0 0} : [lindex $words $j]}]
        set in [expr {$tp >= $ta && $tp <= $tb}]
        set cur [lmap c [list $idq $idqs $iio] {expr {$in ? $c : 3.0 * $c}}]
        puts $g "${tp}e-12 [format %.9g [expr {0.6 + $vd / 2}]] [format %.9g [expr {0.6 - $vd / 2}]] [format %.6g $ce] [format %.6g $co] [format %.6g $wc] [join [lmap b $q {expr {$b ? $vdd : 0.0}}] { }] [join $cur { }]"
    }
    close $g
}

# the simulation's stub: each PRBS job's table written as its deck would have it run
proc ngs::run_parallel {jobs} {
    set logs {}
    foreach job $jobs {
        lassign $job deck run log
        if {![file readable $deck]} { error "stub: no deck $deck" }
        if {![regexp {prbs(\d+)$} $run -> k]} { error "stub: job $run is not a PRBS segment" }
        set o [lindex [lane::offsets] $k]
        set nb [expr {$lane::settle + [lindex $lane::segbits $k] + [lane::tail $::delta]}]
        set vbits [lrange [lindex [lane::streams [expr {$o + $nb}]] 0] $o end]
        write_table [file join $run prbs.txt] $k $vbits $o
        set g [open [file join $run $log] w]; puts $g "stub"; close $g
        lappend logs [file join $run $log]
    }
    return $logs
}

set codes [dict create h1 19 h2 6 trim_sign {0 0 0 0} trim_mag {0 0 0 0} vref 32 strobe 30 slip 0 h1_sign 1]
set stream [lindex [lane::streams 400] 0]
# a compared position with a 1 after a 0, and one with a 0 after a 1, for the outliers
proc first_pattern {p b from} {
    for {set n $from} {$n < 290} {incr n} { if {[lindex $::stream [expr {$n - 1}]] == $p && [lindex $::stream $n] == $b} { return $n } }
    error "no pattern"
}
set pos01 [first_pattern 0 1 100]
set pos10 [first_pattern 1 0 220]

# --- lane::received on one segment's table
set lane::segbits {254}
set nb [expr {40 + 254 + [lane::tail $delta]}]
file mkdir [file join $tmp r]
write_table [file join $tmp r prbs.txt] 0 [lrange $stream 0 [expr {$nb - 1}]] 0
set d [ngs::read_table [file join $tmp r prbs.txt] [linsert [lane::prbs_vecs] 0 time]]
set t [dict get $d time]
lassign [runs "received: runs" {lane::received $t $d $delta 0} {{} {} {}}] rx first lat
check "received: the bit being sent at the first word after reset (bit 9)" {set first} 9
check "received: the latency, 13 bits (the first word holds bits -4 to 3)" {set lat} 13
check "received: the words' bits in order, bits 0 to 39 of the stream after the first word's four before 0" {lrange $rx 4 43} [lrange $stream 0 39]
check "received: the flipped bit 57 received flipped" {expr {[lindex $rx [expr {57 + 4}]] != [lindex $stream 57]}} 1
check "received: a whole number of words" {expr {[llength $rx] % 8}} 0
fails "received: the logic's bit slip odd where clke samples the even bits" {lane::received $t $d $delta 1} "*bit slip says odd*"
set dn [dict map {k v} $d { lrange $v 0 1500 }]
fails "received: a table that ends before the reset plus 8 ns has no word" {lane::received [dict get $dn time] $dn $delta 0} "*no word after reset*"
# clocks that start late (the first clke edge at 14.28 ns, bit 8's): the words of 14.68 and
# 18.68 ns follow fewer than seven clke edges, so word_bases leaves them out; the first placed
# word (22.68 ns) holds bits 12 to 19 and the bit being sent then is 25: the same latency, the
# received stream from bit 12
set ::syn(clk_from) 8
file mkdir [file join $tmp late]
write_table [file join $tmp late prbs.txt] 0 [lrange $stream 0 [expr {$nb - 1}]] 0
set ::syn(clk_from) -16
set dl [ngs::read_table [file join $tmp late prbs.txt] [linsert [lane::prbs_vecs] 0 time]]
lassign [runs "received, clocks from bit 8: runs" {lane::received [dict get $dl time] $dl $delta 0} {{} {} {}}] rxl firstl latl
check "received, clocks from bit 8: the first placed word's bit and the latency" {list $firstl $latl} {25 13}
check "received, clocks from bit 8: the stream from bit 12, the words word_bases left out not in it" {lrange $rxl 0 31} [lrange $stream 12 43]
# the clke edge 12 bits before: the cursor placed one UI later shifts which bit each edge takes
fails "received: a cursor one UI off puts clke on the odd bits" {lane::received $t $d [expr {$delta + $lane::ui}] 0} "*bit slip says even*"

# --- lane::prbs_measure on that table (segment 0 of one)
file mkdir [file join $tmp prbs0]
file copy -force [file join $tmp r prbs.txt] [file join $tmp prbs0 prbs.txt]
set vb [lrange $stream 0 [expr {$nb - 1}]]
lassign [runs "prbs_measure: runs" {lane::prbs_measure $tmp 0 $vb $delta 0} {{} {} {} {} {} {} {} {} {}}] e n l ts vs p l2 e2 n2
check "prbs_measure: three errors (the flipped bits)" {set e} 3
check "prbs_measure: 254 bits compared" {set n} 254
check "prbs_measure: the latency, 13 bits" {set l} 13
check "prbs_measure: one sampling instant a compared bit" {llength $ts} 254
near "prbs_measure: the first at bit 40's cursor (10 ns + 40 UI + 317 ps)" {lindex $ts 0} [expr {10e-9 + 40 * 500e-12 + 317e-12}] 1e-15
near "prbs_measure: the last at bit 293's" {lindex $ts end} [expr {10e-9 + 293 * 500e-12 + 317e-12}] 1e-15
check "prbs_measure: the slicer input sump - sumn at each, by the bit and the one before" {
    set bad 0
    foreach v $vs nn [lane::_range 40 293] { if {abs($v - [level_of [lindex $stream [expr {$nn - 1}]] [lindex $stream $nn]]) > 1e-9} { incr bad } }
    set bad
} 0
near "prbs_measure: read power over the compared bits, 1.2 x 2.5 + 1.2 x 1.0 + 1.1 x 0.4 mW" {set p} 4.64e-3 1e-12
check "prbs_measure: the closest other latency is another one, with many more errors" {expr {$l2 != 13 && $l2 >= 13 - 16 && $l2 <= 13 + 16 && $e2 > 3 + $n2 / 4}} 1
fails "prbs_measure: a missing table" {lane::prbs_measure [file join $tmp none] 0 $vb $delta 0} "*no output table*"
file mkdir [file join $tmp prbs3]
set g [open [file join $tmp r prbs.txt] r]; set text [read $g]; close $g
set lines [split $text \n]
set g [open [file join $tmp prbs3 prbs.txt] w]; puts -nonewline $g [join [lreplace $lines 9000 9000 [string map {0.6 nan} [lindex $lines 9000]]] \n]; close $g
set lane::segbits {0 0 0 254}
fails "prbs_measure: a NaN in the table" {lane::prbs_measure $tmp 3 $vb $delta 0} "*not a finite number*"
set g [open [file join $tmp prbs3 prbs.txt] w]; puts -nonewline $g [join [lreplace $lines 0 0 [string map {v(clko) v(clk)} [lindex $lines 0]]] \n]; close $g
fails "prbs_measure: a column missing" {lane::prbs_measure $tmp 3 $vb $delta 0} "*column v(clko) missing*"
# a table that ends within the compared bits
set g [open [file join $tmp prbs3 prbs.txt] w]; puts -nonewline $g [join [lrange $lines 0 14000] \n]; close $g
fails "prbs_measure: a run that ends before its compared bits do" {lane::prbs_measure $tmp 3 $vb $delta 0} "prbs segment 3: *"
set lane::segbits {254}

# --- lane::prbs: the deck written, the stub's table, the figures (one segment)
set ::syn(outliers) [list [list $pos01 0.045] {30 -0.2} {296 -0.2}]
lassign [runs "prbs: runs" {lane::prbs $tmp $codes $delta} [lrepeat 10 {}]] errors nbits lat eye eye0 eye1 epb p near tail
check "prbs: errors" {set errors} 3
check "prbs: bits" {set nbits} 254
check "prbs: latency" {set lat} 13
near "prbs: the conditioned eye after a 0, 45 mV (the outlier at bit $pos01) + 80 mV" {set eye0} 0.125 1e-9
near "prbs: after a 1, 90 - 40 mV" {set eye1} 0.130 1e-9
near "prbs: the inner eye, the smaller (after a 0); bits 30 and 296, outside the compared ones, not counted" {set eye} 0.125 1e-9
near "prbs: read power" {set p} 4.64e-3 1e-12
near "prbs: energy a bit, the read power times one UI (2.32 pJ)" {set epb} 2.32e-12 1e-20
check "prbs: the tail, 2 x 6 + 8 + ceil((317 ps + 0.9 ns) / UI) + 1 bits" {set tail} [expr {12 + 8 + 3 + 1}]
check "prbs: the closest other latency {lat errors bits errors-at-13 segment}" {list [expr {[lindex $near 0] != 13}] [lindex $near 3] [lindex $near 4]} {1 3 0}
set g [open [file join $tmp eye_samples.txt] r]; set es [split [string trim [read $g]] \n]; close $g
check "prbs: eye_samples.txt, a header and a line a compared bit" {llength $es} 255
check "prbs: its line of bit $pos01: time, value, bit, previous bit, segment" {
    set x [lindex $es [expr {$pos01 - 40 + 1}]]
    list [format %.4f [expr {[lindex $x 0] * 1e9}]] [format %.6f [lindex $x 1]] [lindex $x 2] [lindex $x 3] [lindex $x 4]
} [list [format %.4f [expr {10 + $pos01 * 0.5 + 0.317}]] 0.045000 1 0 0]
check "prbs: the deck sends the stream's bits to the victim" {
    set g [open [file join $tmp prbs0 prbs.sp] r]; set dk [read $g]; close $g
    list [regexp {PRBS7 at 2 Gb/s, segment 0 \(stream bits 0 to 317\)} $dk] [regexp {(?n)^vdv sdv 0 PWL} $dk]
} {1 1}

# --- lane::prbs in two segments (128 and 126 bits), each with its own read power; the eye
# after a 1 the smaller this time (an outlier of a 0 after a 1 in segment 1)
set lane::segbits {128 126}
set ::syn(outliers) [list [list $pos10 -0.030]]
set ::syn(currents) {{-2.5e-3 -1.0e-3 -0.4e-3} {-5.0e-3 -1.0e-3 -0.4e-3}}
set ::syn(flips) {41 170 171 293}
lassign [runs "two segments: runs" {lane::prbs $tmp $codes $delta} [lrepeat 10 {}]] errors nbits lat eye eye0 eye1 epb p near tail
check "two segments: errors of both" {set errors} 4
check "two segments: bits of both" {set nbits} 254
check "two segments: one latency" {set lat} 13
near "two segments: the eye after a 0" {set eye0} 0.140 1e-9
near "two segments: after a 1, 90 mV less the outlier's -30 mV (bit $pos10, segment 1)" {set eye1} 0.120 1e-9
near "two segments: the inner eye, the smaller (after a 1)" {set eye} 0.120 1e-9
near "two segments: the read power weighted by the segments' bits" {set p} [expr {(128 * 4.64e-3 + 126 * (4.64e-3 + 1.2 * 2.5e-3)) / 254}] 1e-12
near "two segments: energy a bit" {set epb} [expr {500e-12 * (128 * 4.64e-3 + 126 * (4.64e-3 + 1.2 * 2.5e-3)) / 254}] 1e-20
set g [open [file join $tmp eye_samples.txt] r]; set es [split [string trim [read $g]] \n]; close $g
check "two segments: eye samples of both, segment 1 from bit 168" {list [llength $es] [lindex $es 128 4] [lindex $es 129 4]} {255 0 1}
# the latency check's report: the segment whose closest other latency lies nearest to failing
# (the least errors there beyond its own), each segment's figures from its own table
set segs {}
foreach k {0 1} {
    set o [lindex [lane::offsets] $k]
    set vbk [lrange [lindex [lane::streams [expr {$o + 40 + [lindex $lane::segbits $k] + $tail}]] 0] $o end]
    lassign [runs "two segments: segment $k measured alone" {lane::prbs_measure $tmp $k $vbk $delta 0} [lrepeat 9 0]] ek - - - - - l2k e2k n2k
    lappend segs [list $k $l2k $e2k $n2k $ek [expr {$e2k - $ek}]]
}
set closest [lindex [lsort -integer -index 5 $segs] 0]
check "two segments: the segments' closest other latencies lie apart (the case tells them apart)" {expr {[lindex $segs 0 5] != [lindex $segs 1 5]}} 1
check "two segments: the report is the segment nearest to failing, {lat errors bits errors-at-13 segment}" {set near} [list [lindex $closest 1] [lindex $closest 2] [lindex $closest 3] [lindex $closest 4] [lindex $closest 0]]
# the segments' pipelines must agree
set ::syn(words_from) 0
rename write_table write_table_real
proc write_table {file k vbits o} { set ::syn(words_from) [expr {$k ? 4 : 0}]; write_table_real $file $k $vbits $o; set ::syn(words_from) 0 }
check "two segments: the second's words a word later, the same latency" {lindex [lane::prbs $tmp $codes $delta] 2} 13
# the second's word clock 0.8 ns after its clke edge (within the gap, but the bit being sent
# at each word one later): latency 14 against 13
proc write_table {file k vbits o} { set ::syn(gap) [expr {$k ? 0.8e-9 : 0.4e-9}]; write_table_real $file $k $vbits $o; set ::syn(gap) 0.4e-9 }
fails "two segments: pipelines that differ by a bit fail" {lane::prbs $tmp $codes $delta} "*different latencies (13 14 bits)*"
rename write_table {}
rename write_table_real write_table
set lane::segbits {254}

# --- lane::main: the printed figures composed from the parts (the model part, the training and
# the model's comparison replaced by stubs that return what they would; the PRBS run as above,
# one segment; the model's conditioned eye 130 mV against the lane's 125 mV: 4 %); then with the eye
# after a 1 the smaller (120 mV against 140 after a 0: 8.33 %)
set lane::segbits {254}
set ::syn(outliers) [list [list $pos01 0.045]]
set ::syn(currents) {{-2.5e-3 -1.0e-3 -0.4e-3}}
set ::syn(flips) {57 58 201}
proc lane::model_part {dir} { return [list "fit: a line of the fit\nstateye_width_ui = 0.7\nstateye_height_mv = 200" [file join $dir params.json]] }
proc lane::train {dir params} { return [file join $dir codes.json] }
proc lane::model_compare {dir params codesfile} {
    return [list $::codes [dict create cursor_ps 317.0 phase_ps 1.5 eye_mv 130.0 eye_after_0_mv 131.0 eye_after_1_mv 135.0 \
        eye_before_edge_mv 150.0 sample_gain 0.87 sample_pull_mv 2.7 bits 254]]
}
proc lane::fail {msg} { error "lane: $msg" }
# lane::main's printed text (its lines with one argument to puts) and its error, "" when none
proc run_main {} {
    rename ::puts ::puts_real
    set ::printed {}
    proc ::puts {args} { if {[llength $args] == 1} { append ::printed [lindex $args 0] \n; return } else { puts_real {*}$args } }
    set rc [catch {lane::main} m]
    rename ::puts {}
    rename ::puts_real ::puts
    return [expr {$rc ? $m : ""}]
}
proc printed_fig {name} { if {![regexp -line "^$name = (\\S+)\$" $::printed -> v]} { return "no $name" }; return $v }
check "main: runs" {run_main} ""
check "main: errors" {printed_fig errors} 3
check "main: bits" {printed_fig bits} 254
check "main: inner_eye_mv" {printed_fig inner_eye_mv} 125.00
check "main: model_error_pct, |130 - 125| / 125" {printed_fig model_error_pct} 4.00
check "main: energy_pj_per_bit" {printed_fig energy_pj_per_bit} 2.320
check "main: five figures, each once; the fit's figures not printed in the lane" {llength [regexp -all -line -inline {^\w+ = } $::printed]} 5
check "main: the fit's other lines printed" {regexp -line {^fit: a line of the fit$} $::printed} 1
# the eye after a 1 the smaller (an outlier of a 0 after a 1: 90 mV less its -30 mV, 120 mV; after
# a 0 140 mV): the figures from the eye after a 1, the model's error against it
set ::syn(outliers) [list [list $pos10 -0.030]]
check "main, the eye after a 1 the smaller: runs" {run_main} ""
check "main, the eye after a 1 the smaller: the PRBS line's two eyes" {regexp -line {conditioned eye 140\.0 mV after a 0, 120\.0 mV after a 1;} $::printed} 1
check "main, the eye after a 1 the smaller: inner_eye_mv, 120 (not the 140 after a 0)" {printed_fig inner_eye_mv} 120.00
check "main, the eye after a 1 the smaller: model_error_pct, |130 - 120| / 120 (not / 140: 7.14)" {printed_fig model_error_pct} 8.33
check "main, the eye after a 1 the smaller: the comparison line" {regexp -line {^lane: model against transistors, conditioned inner eye: 130\.0 mV against 120\.0 mV$} $::printed} 1
# the parts' CPU (lane::cpu, a cost line, no figure) from lane::stat_file: a file that does not move
# gives 0 a part and its total as the rest (the time before the first part) and in all; where it can't be read (no /proc) the line says so, the same five
# figures are printed and nothing else with an '='
set g [open [file join $tmp stat] w]; puts $g "4242 (tclsh) S 1 4242 4242 0 -1 4194304 100 0 0 0 250 50 1200 30 20 0 1 0 7540 3366912 420"; close $g
set keep_stat $lane::stat_file
set lane::stat_file [file join $tmp stat]
set cpu_total [format %.0f [expr {1530.0 / [string trim [exec getconf CLK_TCK]]}]]
check "main, a stat file that does not move: runs" {run_main} ""
check "main, a stat file that does not move: 0 CPU s a part, its total in all" {
    regexp -line "^lane: CPU s by part \\(this script and the runs it waited for\\): model part 0, training 0, model comparison 0, PRBS run 0, the rest $cpu_total; $cpu_total in all," $::printed
} 1
set lane::stat_file [file join $tmp no_stat]
check "main, no stat file: runs" {run_main} ""
check "main, no stat file: the CPU line says it was not read" {regexp -line {^lane: CPU s by part: not read \(\S+no_stat unreadable\)$} $::printed} 1
check "main, no stat file: the five figures and no other '=' line" {lmap l [regexp -all -line -inline {^.*=.*$} $::printed] {lindex $l 0}} {errors bits inner_eye_mv model_error_pct energy_pj_per_bit}
check "main, no stat file: inner_eye_mv as before" {printed_fig inner_eye_mv} 120.00
set lane::stat_file $keep_stat

file delete -force $tmp
done
