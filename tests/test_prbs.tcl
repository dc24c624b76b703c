# test_prbs.tcl: PRBS7 bits and the PWL sources of scripts/prbs.tcl.
#   tclsh tests/test_prbs.tcl
# The first 16 bits for seed 0x7F were worked out by hand from b[n] = b[n-7] xor b[n-6] with the
# seed as b[-7..-1] = 1111111: b0..b5 = 0 (each a xor of two seed ones), b6 = b0 ^ b[-1] = 1,
# b7..b11 = 0, b12 = b6 ^ b5 = 1, b13 = b7 ^ b6 = 1, b14 = b15 = 0.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root scripts prbs.tcl]

set ui 500e-12
set tr 60e-12
set eps 1e-18

# ---- bits --------------------------------------------------------------------------------------
check "seed 0x7F: first 16 bits (typed in from the hand recurrence)" {
    join [prbs7_bits 0x7F 16] ""
} 0000001000001100
proc smallest_period {bits} {
    set n [llength $bits]
    for {set p 1} {$p <= $n / 2} {incr p} {
        set ok 1
        for {set i 0} {$i + $p < $n} {incr i} {
            if {[lindex $bits $i] != [lindex $bits [expr {$i + $p}]]} { set ok 0; break }
        }
        if {$ok} { return $p }
    }
    return 0
}
foreach seed {0x7F 0x01 0x35} {
    set b [prbs7_bits $seed 381]
    check "seed $seed: period is exactly 127" {smallest_period $b} 127
    check "seed $seed: 64 ones in a period" {tcl::mathop::+ {*}[lrange $b 0 126]} 64
}
check "different seeds give shifted, not equal, sequences" {
    expr {[prbs7_bits 0x7F 127] ne [prbs7_bits 0x01 127]}
} 1
# PRBS9 and PRBS11, worked out by hand the same way from all-ones seeds:
# PRBS9, b[n] = b[n-9] xor b[n-5]: b0..b4 = 0 (pairs of seed ones), b5 = b[-4] ^ b0 = 1, b6..b8 = 1,
#   b9 = b0 ^ b4 = 0, b10 = b1 ^ b5 = 1, b11..b14 = 1.
# PRBS11, b[n] = b[n-11] xor b[n-9]: b0..b8 = 0, b9 = b[-2] ^ b0 = 1, b10 = 1, b11..b17 = 0 (b0..b6
#   against b2..b8), b18 = b7 ^ b9 = 1, b19..b21 = 1, b22 = b11 ^ b13 = 0.
check "PRBS9 seed 0x1FF: first 15 bits (typed in from the hand recurrence)" {join [prbs_bits 9 0x1FF 15] ""} 000001111011111
check "PRBS11 seed 0x7FF: first 23 bits (typed in from the hand recurrence)" {join [prbs_bits 11 0x7FF 23] ""} 00000000011000000011110
check "PRBS7 through prbs_bits is prbs7_bits" {expr {[prbs_bits 7 0x35 200] eq [prbs7_bits 0x35 200]}} 1
foreach {order seed period} {9 0x1FF 511 11 0x2AA 2047} {
    set b [prbs_bits $order $seed [expr {2 * $period + 20}]]
    check "PRBS$order: period is exactly $period" {smallest_period $b} $period
    check "PRBS$order: [expr {($period + 1) / 2}] ones in a period" {tcl::mathop::+ {*}[lrange $b 0 [expr {$period - 1}]]} [expr {($period + 1) / 2}]
}
# a PRBS9 stream is no shift of a PRBS7 stream: over 254 bits every shift of PRBS7 differs from it
# in at least a quarter of the bits
check "PRBS9 is no shift of PRBS7" {
    set a [prbs_bits 9 0x1FF 254]; set v [prbs7_bits 0x01 254]
    set worst 254
    for {set s 0} {$s < 127} {incr s} {
        set d 0
        for {set i 0} {$i < 127} {incr i} { if {[lindex $a $i] != [lindex $v [expr {$i + $s}]]} { incr d } }
        set worst [expr {min($worst, $d)}]
    }
    expr {$worst >= 32}
} 1
fails "PRBS order 8 is refused" {prbs_bits 8 1 10} "*7, 9 or 11*"
fails "PRBS9 seed 512 is refused" {prbs_bits 9 512 10} "*nonzero 9-bit*"
fails "PRBS11 seed 0 is refused" {prbs_bits 11 0 10} "*nonzero 11-bit*"
fails "seed 0 is refused" {prbs7_bits 0 10} "*nonzero 7-bit*"
fails "seed 128 is refused" {prbs7_bits 128 10} "*nonzero 7-bit*"
fails "seed -1 is refused" {prbs7_bits -1 10} "*nonzero 7-bit*"
fails "garbled seed is refused" {prbs7_bits 0x7G 10} "*nonzero 7-bit*"
check "seed 127 is accepted" {llength [prbs7_bits 127 5]} 5

# ---- PWL checks ----------------------------------------------------------------------------------
proc increasing {pts} {
    set last -1.0
    foreach {t v} $pts {
        if {$t <= $last} { return 0 }
        set last $t
    }
    return 1
}
# Level of a PWL at time t (linear interpolation).
proc pwl_at {pts t} {
    set pt {}; set pv {}
    foreach {tt vv} $pts {
        if {$tt >= $t} {
            if {$pt eq {}} { return $vv }
            return [expr {$pv + ($vv - $pv) * ($t - $pt) / ($tt - $pt)}]
        }
        set pt $tt; set pv $vv
    }
    return $pv
}
# Every change of level must be a ramp of exactly tr starting on a bit boundary t0 + k ui.
proc edges_ok {pts tr ui t0} {
    set pt {}; set pv {}
    foreach {t v} $pts {
        if {$pt ne {} && $v != $pv} {
            if {abs(($t - $pt) - $tr) > 1e-15} { return "ramp [expr {$t - $pt}] at $pt" }
            set k [expr {($pt - $t0) / $ui}]
            if {abs($k - round($k)) > 1e-6} { return "edge at $pt is off the bit grid" }
        }
        set pt $t; set pv $v
    }
    return ok
}

set bits [prbs7_bits 0x7F 40]
set t0 1e-9
set d [nrz_pwl $bits $ui $tr 0.0 1.2 $t0]
check "nrz: times strictly increasing" {increasing $d} 1
check "nrz: every edge a $tr s ramp on the bit grid" {edges_ok $d $tr $ui $t0} ok
check "nrz: level at each bit's centre is its bit (0 -> v0, 1 -> v1)" {
    set bad 0
    set k 0
    foreach b $bits {
        set v [pwl_at $d [expr {$t0 + ($k + 0.5) * $ui}]]
        if {abs($v - ($b ? 1.2 : 0.0)) > 1e-9} { incr bad }
        incr k
    }
    set bad
} 0
check "nrz: edge midpoint half-way (ramp starts at the boundary)" {
    # bit 6 is the first 1 of seed 0x7F: rising edge from t0 + 6 ui
    format %.3f [pwl_at $d [expr {$t0 + 6 * $ui + $tr / 2}]]
} 0.600
check "nrz: ends at t0 + n ui" {expr {abs([lindex $d end-1] - ($t0 + 40 * $ui)) < $eps}} 1
check "nrz: swapped levels invert the data" {
    format %.3f [pwl_at [nrz_pwl $bits $ui $tr 1.2 0.0 $t0] [expr {$t0 + 6.5 * $ui}]]
} 0.000
check "nrz at t0 = 0: strictly increasing" {increasing [nrz_pwl {1 0 1 1 0} $ui $tr 0 1 0]} 1
fails "nrz: ramp longer than a bit is refused" {nrz_pwl {0 1} $ui 600e-12 0 1 0} "*tr_s < ui_s*"
fails "nrz: a bit that is not 0 or 1 is refused" {nrz_pwl {0 2 1} $ui $tr 0 1 0} "*0 or 1*"
fails "nrz: garbled time is refused" {nrz_pwl {0 1} 5x $tr 0 1 0} "*must be a number*"

set s [strobe_pwl 8 $ui $tr 0.0 1.2 $t0]
check "strobe: times strictly increasing" {increasing $s} 1
check "strobe: every edge a $tr s ramp on the bit grid" {edges_ok $s $tr $ui $t0} ok
check "strobe: rises at each even bit, falls at each odd bit" {
    set out {}
    for {set k 0} {$k < 8} {incr k} {
        set before [pwl_at $s [expr {$t0 + $k * $ui - 1e-12}]]
        set after [pwl_at $s [expr {$t0 + $k * $ui + $tr}]]
        lappend out [expr {$after > $before ? "r" : "f"}]
    }
    join $out ""
} rfrfrfrf
check "strobe: period 1 ns (two bits)" {
    expr {abs([pwl_at $s [expr {$t0 + 0.5 * $ui}]] - [pwl_at $s [expr {$t0 + 2.5 * $ui}]]) < 1e-9 &&
          abs([pwl_at $s [expr {$t0 + 1.5 * $ui}]]) < 1e-9}
} 1
check "strobe_c (v0, v1 swapped) is the complement" {
    set c [strobe_pwl 8 $ui $tr 1.2 0.0 $t0]
    set bad 0
    for {set i 0} {$i < 200} {incr i} {
        set t [expr {$i * 25e-12}]
        if {abs([pwl_at $s $t] + [pwl_at $c $t] - 1.2) > 1e-9} { incr bad }
    }
    set bad
} 0
check "strobe edges line up with data edges (same grid, same ramp)" {
    # data edge of bit 6 (rising) and strobe edge at bit 6 (rising, even bit) share their start
    set sd [pwl_at $d [expr {$t0 + 6 * $ui + 20e-12}]]
    set ss [pwl_at [strobe_pwl 40 $ui $tr 0.0 1.2 $t0] [expr {$t0 + 6 * $ui + 20e-12}]]
    expr {abs($sd - $ss) < 1e-9}
} 1
fails "strobe: zero bits refused" {strobe_pwl 0 $ui $tr 0 1 0} "*positive integer*"

# ---- the preamble: 3 toggles before t0 = 5 ns, so the strobe rests low until 2 ns and rises at
# 2, 3, 4 ns, then at t0 and on, as without a preamble
set t0p 5e-9
set sp [strobe_pwl 8 $ui $tr 0.0 1.2 $t0p 3]
check "preamble: times strictly increasing" {increasing $sp} 1
check "preamble: every edge a $tr s ramp on the bit grid" {edges_ok $sp $tr $ui $t0p} ok
check "preamble: low before its first rise" {expr {[pwl_at $sp 1.99e-9] == 0.0 && [lindex $sp 0] == 0}} 1
check "preamble: rises at 2 ns, falls at 2.5 ns, then toggles" {
    set out {}
    for {set k 0} {$k < 6} {incr k} {
        set tb [expr {2e-9 + $k * $ui}]
        lappend out [expr {[pwl_at $sp [expr {$tb + $tr}]] > [pwl_at $sp [expr {$tb - 1e-12}]] ? "r" : "f"}]
    }
    join $out ""
} rfrfrf
check "preamble: six edges before t0, then as without it" {
    set n 0; set pv 0.0
    foreach {t v} $sp { if {$t <= $t0p && $v != $pv} { incr n }; set pv $v }
    list $n [expr {[lrange $sp [lsearch -exact $sp [format %.12g $t0p]] end] eq [lrange [strobe_pwl 8 $ui $tr 0.0 1.2 $t0p] [lsearch -exact [strobe_pwl 8 $ui $tr 0.0 1.2 $t0p] [format %.12g $t0p]] end]}]
} {6 1}
check "preamble: ends at t0 + n ui" {expr {abs([lindex $sp end-1] - ($t0p + 8 * $ui)) < $eps}} 1
fails "preamble: would start before time 0" {strobe_pwl 8 $ui $tr 0 1 1e-9 2} "*before time 0*"
fails "preamble: negative count" {strobe_pwl 8 $ui $tr 0 1 1e-9 -1} "*non-negative*"
done
