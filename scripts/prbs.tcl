# scripts/prbs.tcl: PRBS7 data and the forwarded strobe as PWL point lists for the lane benches.
# Sourced by the lane script; tested by tests/test_prbs.tcl.
#
#   prbs7_bits seed n                       n bits of PRBS7, x^7 + x^6 + 1, from a 7-bit nonzero seed
#   prbs_bits order seed n                  n bits of PRBS7 (x^7 + x^6 + 1), PRBS9 (x^9 + x^5 + 1) or
#                                           PRBS11 (x^11 + x^9 + 1), ORDER 7, 9 or 11, same convention
#   nrz_pwl bits ui_s tr_s v0 v1 t0_s       NRZ data: bit 0 -> v0, bit 1 -> v1
#   strobe_pwl nbits ui_s tr_s v0 v1 t0_s ?npre?
#                                           DQS_t, edge-aligned with the data (DQS_c: swap v0 and v1),
#                                           with NPRE toggles (clock periods) of preamble before t0_s
#
# PRBS7 convention (the logic's prbs7_gen and prbs7_chk must use the same one): the register holds the
# last seven bits, r6 the oldest, r0 the newest; the seed is the register before the first bit. Each
# step makes b = r6 xor r5, that is b[n] = b[n-7] xor b[n-6], shifts it in at r0 and outputs it. The
# period is 127 bits with 64 ones. Seed 0x7F (all ones) gives 0000001000001100 ... first.
# PRBS9 and PRBS11 follow the same rule with their own taps: b[n] = b[n-9] xor b[n-5] (period 511,
# 256 ones) and b[n] = b[n-11] xor b[n-9] (period 2047, 1024 ones); the seed is the register (ORDER
# bits, the oldest bit its highest) before the first bit. Their streams are not shifts of a PRBS7
# stream (another period), so they serve as aggressors that never repeat the victim's pattern.
#
# PWL convention: a list of time value pairs (seconds, volts) for a SPICE pwl() source. An edge is a
# linear ramp that starts at the bit boundary and lasts tr_s from 0 to 100 % (so its 10-90 % time is
# 0.8 tr_s); data and strobe use the same rule, so their edges stay aligned. The first bit starts at
# t0_s; before it the data rests at its first bit's level. The strobe rests at v0 and rises at
# t0_s, or, with a preamble of NPRE toggles, at t0_s - 2 NPRE ui_s, and toggles on from there (a rise
# at every even bit boundary, as a DDR5 read preamble does before its first data bit); it keeps the
# same phase, so the data's bits still meet its edges one for one. The last point is at t0_s + n ui_s.

proc prbs7_bits {seed n} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
        error "prbs7_bits: seed must be a nonzero 7-bit value (1 to 127), got '$seed'"
    }
    return [prbs_bits 7 $seed $n]
}

# The taps of each polynomial x^ORDER + x^K + 1: b[n] = b[n-ORDER] xor b[n-K].
proc prbs_bits {order seed n} {
    set taps {7 6 9 5 11 9}
    if {![dict exists $taps $order]} { error "prbs_bits: order must be 7, 9 or 11, got '$order'" }
    set k [dict get $taps $order]
    set mask [expr {(1 << $order) - 1}]
    if {![string is integer -strict $seed] || $seed < 1 || $seed > $mask} {
        error "prbs_bits: seed must be a nonzero $order-bit value (1 to $mask), got '$seed'"
    }
    if {![string is integer -strict $n] || $n < 0} {
        error "prbs_bits: bit count must be a non-negative integer, got '$n'"
    }
    # register bit j holds b[n-1-j]: b[n-ORDER] is bit ORDER-1, b[n-K] bit K-1
    set hi [expr {$order - 1}]; set lo [expr {$k - 1}]
    set r $seed
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set b [expr {(($r >> $hi) ^ ($r >> $lo)) & 1}]
        set r [expr {(($r << 1) | $b) & $mask}]
        lappend out $b
    }
    return $out
}

# Shared checks of the timing arguments.
proc prbs_check_timing {who ui_s tr_s t0_s} {
    foreach {name v} [list ui_s $ui_s tr_s $tr_s t0_s $t0_s] {
        if {![string is double -strict $v]} { error "$who: $name must be a number, got '$v'" }
    }
    if {$ui_s <= 0 || $tr_s <= 0 || $tr_s >= $ui_s} {
        error "$who: need 0 < tr_s < ui_s, got ui_s $ui_s tr_s $tr_s"
    }
    if {$t0_s < 0} { error "$who: t0_s must be >= 0, got $t0_s" }
}

# Levels (one per bit) to PWL points; init is the level before t0_s.
proc prbs_levels_pwl {levels ui_s tr_s t0_s init} {
    set pts {}
    set cur $init
    if {$t0_s > 0} { lappend pts 0 $cur }
    set k 0
    foreach lv $levels {
        set tb [expr {$t0_s + $k * $ui_s}]
        if {$pts eq {}} {
            lappend pts [format %.12g $tb] $cur
        }
        if {$lv != $cur} {
            if {[format %.12g $tb] ne [lindex $pts end-1]} { lappend pts [format %.12g $tb] $cur }
            lappend pts [format %.12g [expr {$tb + $tr_s}]] $lv
            set cur $lv
        }
        incr k
    }
    set tend [format %.12g [expr {$t0_s + [llength $levels] * $ui_s}]]
    if {$tend > [lindex $pts end-1]} { lappend pts $tend $cur }
    return $pts
}

proc nrz_pwl {bits ui_s tr_s v0 v1 t0_s} {
    prbs_check_timing nrz_pwl $ui_s $tr_s $t0_s
    if {[llength $bits] == 0} { error "nrz_pwl: no bits" }
    set levels {}
    foreach b $bits {
        if {$b ne "0" && $b ne "1"} { error "nrz_pwl: bits must be 0 or 1, got '$b'" }
        lappend levels [expr {$b ? $v1 : $v0}]
    }
    return [prbs_levels_pwl $levels $ui_s $tr_s $t0_s [lindex $levels 0]]
}

proc strobe_pwl {nbits ui_s tr_s v0 v1 t0_s {npre 0}} {
    prbs_check_timing strobe_pwl $ui_s $tr_s $t0_s
    if {![string is integer -strict $nbits] || $nbits < 1} {
        error "strobe_pwl: nbits must be a positive integer, got '$nbits'"
    }
    if {![string is integer -strict $npre] || $npre < 0} {
        error "strobe_pwl: npre must be a non-negative integer, got '$npre'"
    }
    set ts [expr {$t0_s - 2 * $npre * $ui_s}]
    if {$ts < -1e-15} { error "strobe_pwl: the preamble of $npre toggles would start before time 0 (t0_s $t0_s)" }
    set ts [expr {max(0.0, $ts)}]
    set levels {}
    for {set k 0} {$k < $nbits + 2 * $npre} {incr k} { lappend levels [expr {$k % 2 == 0 ? $v1 : $v0}] }
    return [prbs_levels_pwl $levels $ui_s $tr_s $ts $v0]
}
