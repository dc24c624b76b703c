# lanemeas.tcl: the lane's own measurements, on waveforms read from ngspice tables.
# Product code with its own tests (tests/test_lanemeas.tcl). Every proc raises an error
# on input it cannot judge (empty, unequal lengths, no crossing, too few bits); it never
# returns a default in place of a figure.
#   meas::crossings T V LEVEL DIR   times where V crosses LEVEL, DIR rise or fall (linear)
#   meas::at T V TIMES              V interpolated at each of TIMES
#   meas::average T V T1 T2         time average of V over [T1, T2] (trapezoids)
#   meas::word_bits T WCLK Q LEVEL  bits of the deserialiser's words, sampled mid-word
#   meas::align TX RX LAT FIRST SETTLE STOP WINDOW  errors at the latency LAT, checked against its neighbours
#   meas::inner_eye V BITS FIRST    conditioned inner eye of samples V of bits BITS
#   meas::pulse T V TBIT UI NPOST   cursor time and pulse response at the cursor and after
namespace eval meas {}

proc meas::_check {t v} {
    if {[llength $t] < 2} { error "meas: fewer than two points" }
    if {[llength $t] != [llength $v]} { error "meas: [llength $t] times against [llength $v] values" }
}

proc meas::crossings {t v level dir} {
    meas::_check $t $v
    if {$dir ni {rise fall}} { error "meas: direction must be rise or fall, not $dir" }
    set out {}
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$dir eq "rise" && $v0 < $level && $v1 >= $level ||
            $dir eq "fall" && $v0 > $level && $v1 <= $level} {
            lappend out [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $out
}

# Values at the sorted TIMES, by linear interpolation; a time outside the waveform is an error.
proc meas::at {t v times} {
    meas::_check $t $v
    set out {}
    set n [llength $t]
    set i 0
    foreach x $times {
        if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "meas: time $x outside the waveform" }
        if {$i > 0 && $x < [lindex $t $i]} { set i 0 }
        while {$i < $n - 2 && [lindex $t [expr {$i + 1}]] < $x} { incr i }
        set ta [lindex $t $i]; set tb [lindex $t [expr {$i + 1}]]
        set va [lindex $v $i]; set vb [lindex $v [expr {$i + 1}]]
        lappend out [expr {$tb == $ta ? $vb : $va + ($vb - $va) * ($x - $ta) / double($tb - $ta)}]
    }
    return $out
}

proc meas::average {t v t1 t2} {
    meas::_check $t $v
    if {!($t2 > $t1)} { error "meas: empty averaging window $t1 to $t2" }
    if {$t1 < [lindex $t 0] || $t2 > [lindex $t end]} { error "meas: averaging window outside the waveform" }
    lassign [meas::at $t $v [list $t1]] va
    set sum 0.0; set tp $t1; set vp $va
    foreach x $t y $v {
        if {$x <= $t1} continue
        if {$x >= $t2} break
        set sum [expr {$sum + 0.5 * ($vp + $y) * ($x - $tp)}]
        set tp $x; set vp $y
    }
    lassign [meas::at $t $v [list $t2]] vb
    set sum [expr {$sum + 0.5 * ($vp + $vb) * ($t2 - $tp)}]
    return [expr {$sum / ($t2 - $t1)}]
}

# The deserialiser changes q0..q7 on the rising edge of wclk; each word is read half
# way to the next rising edge. Q is a list of eight waveforms (q0 first). Returns a list
# of {time bits} with bits q0..q7 as 0/1, q0 the earliest bit of the word.
proc meas::word_bits {t wclk q level} {
    if {[llength $q] != 8} { error "meas: need eight outputs, got [llength $q]" }
    set edges [meas::crossings $t $wclk $level rise]
    if {[llength $edges] < 2} { error "meas: fewer than two word clock edges" }
    set mids {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] { lappend mids [expr {0.5 * ($a + $b)}] }
    set cols {}
    foreach qi $q { lappend cols [meas::at $t $qi $mids] }
    set words {}
    for {set w 0} {$w < [llength $mids]} {incr w} {
        set bits {}
        foreach c $cols { lappend bits [expr {[lindex $c $w] > $level ? 1 : 0}] }
        lappend words [list [lindex $edges $w] $bits]
    }
    return $words
}

# RX is the received bit stream, RX(j) for j = 0.. : RX(j) is compared with TX(j + FIRST - LAT),
# where FIRST is the index of the transmitted bit that was sent when RX(0) was written, so
# LAT counts bits between sending and receiving. LAT is the pipeline's latency, given, not
# searched. Only TX indices >= SETTLE and below STOP count, and every one of them must be
# compared at LAT (the full count, STOP - SETTLE). The latencies within WINDOW of LAT are
# compared too, as a check that the comparison tells latencies apart: each must give at
# least a quarter of its compared bits more errors than LAT does ("close" is less than
# that; a wrong latency on a PRBS gives about half its bits in error), and must compare
# at least half of STOP - SETTLE bits; otherwise it is an error.
# Returns {errors bits lat lat2 errors2 bits2}: the figures at LAT and at the other
# latency closest to failing the check.
proc meas::align {tx rx lat first settle stop window} {
    if {![llength $tx] || ![llength $rx]} { error "meas: empty bit stream" }
    if {$stop > [llength $tx]} { error "meas: stop $stop is past the [llength $tx] bits sent" }
    if {$stop <= $settle} { error "meas: no bit between settle $settle and stop $stop" }
    if {![string is integer -strict $window] || $window < 1} { error "meas: latency check window must be a positive integer, got '$window'" }
    set full [expr {$stop - $settle}]
    set res {}
    foreach l [meas::_range [expr {$lat - $window}] [expr {$lat + $window}]] {
        set e 0; set n 0
        set j 0
        foreach r $rx {
            set i [expr {$j + $first - $l}]
            incr j
            if {$i < $settle || $i >= $stop} continue
            if {$r ni {0 1}} { error "meas: received bit '$r' is not 0 or 1" }
            incr n
            if {$r != [lindex $tx $i]} { incr e }
        }
        dict set res $l [list $e $n]
    }
    lassign [dict get $res $lat] e0 n0
    if {$n0 != $full} { error "meas: only $n0 of the $full bits to compare were received at latency $lat" }
    # the other latency nearest to passing for the given one: least 4 (e - e0) - n
    set second {}; set slack {}
    dict for {l en} $res {
        if {$l == $lat} continue
        lassign $en e n
        if {2 * $n < $full} { error "meas: latency $l compares only $n bits, fewer than half of $full: the received stream is too short for the latency check" }
        set x [expr {4 * ($e - $e0) - $n}]
        if {$slack eq "" || $x < $slack} { set slack $x; set second [list $l $e $n] }
    }
    if {$slack < 0} {
        lassign $second l e n
        error "meas: latency is ambiguous: latency $l gives $e errors in $n bits against $e0 at the pipeline's latency $lat (close: less than a quarter of the bits apart)"
    }
    return [list $e0 $n0 $lat {*}$second]
}

proc meas::_range {a b} { set r {}; for {set i $a} {$i <= $b} {incr i} { lappend r $i }; return $r }

# Conditioned inner eye: V(n) is the differential slicer input sampled for bit n, BITS(n)
# the bit sent. For each value of the previous bit the eye is the lowest sample of a 1
# less the highest sample of a 0; the inner eye is the smaller of the two. Bits before
# FIRST are not counted. Each group must hold both a 0 and a 1.
proc meas::inner_eye {v bits first} {
    if {[llength $v] != [llength $bits]} { error "meas: [llength $v] samples against [llength $bits] bits" }
    foreach g {0 1} { foreach b {0 1} { set lo($g,$b) {}; set hi($g,$b) {} } }
    for {set n [expr {max($first, 1)}]} {$n < [llength $v]} {incr n} {
        set g [lindex $bits [expr {$n - 1}]]
        set b [lindex $bits $n]
        set x [lindex $v $n]
        if {$lo($g,$b) eq "" || $x < $lo($g,$b)} { set lo($g,$b) $x }
        if {$hi($g,$b) eq "" || $x > $hi($g,$b)} { set hi($g,$b) $x }
    }
    set eyes {}
    foreach g {0 1} {
        if {$lo($g,1) eq "" || $hi($g,0) eq ""} { error "meas: previous bit $g never precedes both a 0 and a 1" }
        lappend eyes [expr {$lo($g,1) - $hi($g,0)}]
    }
    return [list [tcl::mathfunc::min {*}$eyes] {*}$eyes]
}

# Pulse response P(t) = V(t) - V(t - BASE) where BASE is a whole number of clock
# periods (the run before the pulse repeats itself, so clock ripple cancels). The peak is
# the largest P in [TBIT, TBIT + WINDOW]. AIM says where the cursor is: "peak" there;
# "centre" half way between the crossings of half the peak before and after it (the
# middle of the pulse's half-height width: before the peak on a pulse that rises slowly,
# after it on one that falls slowly). Returns {tcursor p0 p1 ... pNPOST}, the response at
# the cursor and at each later UI. Both half-height crossings must lie in the window.
proc meas::pulse {t v tbit ui npost base window {aim peak}} {
    meas::_check $t $v
    if {$aim ni {peak centre}} { error "meas: aim '$aim' is neither peak nor centre" }
    set tp {}
    foreach x $t { if {$x >= $tbit && $x <= $tbit + $window} { lappend tp $x } }
    if {[llength $tp] < 3} { error "meas: no samples in the pulse window" }
    set vb [meas::at $t $v [lmap x $tp {expr {$x - $base}}]]
    set va [meas::at $t $v $tp]
    set pp [lmap a $va b $vb {expr {$a - $b}}]
    set pk -1e99; set ik -1; set i 0
    foreach p $pp {
        if {$p > $pk} { set pk $p; set ik $i }
        incr i
    }
    set tk [lindex $tp $ik]
    if {$aim eq "centre"} {
        if {$pk <= 0} { error "meas: the pulse has no positive peak" }
        set h [expr {$pk / 2.0}]
        set tlo {}; set thi {}
        for {set i $ik} {$i > 0} {incr i -1} {
            set p1 [lindex $pp $i]; set p0 [lindex $pp [expr {$i - 1}]]
            if {$p0 < $h && $p1 >= $h} {
                set x0 [lindex $tp [expr {$i - 1}]]; set x1 [lindex $tp $i]
                set tlo [expr {$x0 + ($h - $p0) / ($p1 - $p0) * ($x1 - $x0)}]
                break
            }
        }
        for {set i $ik} {$i < [llength $pp] - 1} {incr i} {
            set p0 [lindex $pp $i]; set p1 [lindex $pp [expr {$i + 1}]]
            if {$p0 >= $h && $p1 < $h} {
                set x0 [lindex $tp $i]; set x1 [lindex $tp [expr {$i + 1}]]
                set thi [expr {$x0 + ($p0 - $h) / ($p0 - $p1) * ($x1 - $x0)}]
                break
            }
        }
        if {$tlo eq "" || $thi eq ""} { error "meas: the pulse does not cross half its peak on both sides within the window" }
        set tk [expr {($tlo + $thi) / 2.0}]
    }
    set times {}
    for {set k 0} {$k <= $npost} {incr k} { lappend times [expr {$tk + $k * $ui}] }
    set out [list $tk]
    foreach a [meas::at $t $v $times] b [meas::at $t $v [lmap x $times {expr {$x - $base}}]] {
        lappend out [expr {$a - $b}]
    }
    return $out
}
