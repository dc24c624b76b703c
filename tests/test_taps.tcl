# test_taps.tcl: known answers for the taps bench's own arithmetic (benches/taps.tcl): its code
# sets, the figures from whatever codes were measured, the predictions that place the ramps,
# a part's table, and the measuring loop against mock slicers (no ngspice).
#   tclsh tests/test_taps.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::thr_no_main 1
source [file join $root benches taps.tcl]

# --- code sets
set ci [taps::mode_codes ci]
check "CI's set: 20 codes" {llength $ci} 20
check "CI's set: symmetric under c -> 63 - c" {lsort -integer [lmap c $ci {expr {63 - $c}}]} [lsort -integer $ci]
check "CI's set passes the pairing's check" {taps::check_codes $ci} $ci
check "CI's set: its steps, the carries at lightest and heaviest instance and the LSB beside them" {taps::adjacent_pairs $ci} \
    {{0 1} {1 2} {2 3} {3 4} {7 8} {15 16} {31 32} {47 48} {55 56} {59 60} {60 61} {61 62} {62 63}}
check "CI's set holds the 11 carries at their lightest and heaviest instance" {
    set p [taps::adjacent_pairs $ci]
    llength [lmap x {{0 1} {1 2} {3 4} {7 8} {15 16} {31 32} {47 48} {55 56} {59 60} {61 62} {62 63}} { expr {$x in $p ? 1 : [continue]} }]
} 11
check "full set: 64 codes, 63 steps" {list [llength [taps::mode_codes full]] [llength [taps::adjacent_pairs [taps::mode_codes full]]]} {64 63}
fails "a mode not known" {taps::mode_codes some} "*not ci or full*"
fails "a set that is not symmetric" {taps::check_codes {0 1 2 61 63}} "*1 is in the set but 62 is not*"
fails "a set without code 63" {taps::check_codes {0 1 62}} "*code 63 is not in the set*"
fails "a set with a repeat" {taps::check_codes {0 0 63 63}} "*repeats*"
fails "a set with a code out of range" {taps::check_codes {0 63 64}} "*not 0 to 63*"
check "parts: three contiguous runs that cover every code once" {
    set all {}
    foreach k {0 1 2} { lappend all {*}[taps::part_codes [taps::mode_codes full] $k 3] }
    expr {$all eq [taps::mode_codes full]}
} 1
check "parts: part 0 of 2 of CI's set ends at 32 (the carry 31-32 within one session)" {taps::part_codes $ci 0 2} {0 1 2 3 4 7 8 15 16 31 32}
check "parts: part 1 of 2 of CI's set" {taps::part_codes $ci 1 2} {47 48 55 56 59 60 61 62 63}
check "parts: no step of CI's set crosses a cut, for 2 to 4 parts" {
    set bad 0
    foreach n {2 3 4} {
        set seen {}
        for {set k 0} {$k < $n} {incr k} {
            set p [taps::part_codes $ci $k $n]
            foreach c $p { if {[expr {$c + 1}] in $ci && [expr {$c + 1}] ni $p} { incr bad } }
            lappend seen {*}$p
        }
        if {$seen ne $ci} { incr bad }
    }
    set bad
} 0
check "parts: a cut moves to the nearer gap, in both directions" {
    list [taps::part_codes {0 1 2 3 10 11 12 13 14 15} 0 2] [taps::part_codes {0 1 2 3 4 5 10 11 12 13} 0 2]
} {{0 1 2 3} {0 1 2 3 4 5}}

# --- the figures from a known table. Tap values (V) by code on slicers 0 and 2:
#   h2, slicer 0: 0.25 mV + 1.0 mV a code, 1.5 mV more from code 32 (step 31-32: 2.5 mV)
#   h2, slicer 2: -0.5 mV + 1.1 mV a code, 0.9 mV less from code 56 (step 55-56: 0.2 mV)
#   h1, slicer 0: 0.75 mV + 2.8 mV a code, 2.0 mV more from code 16 (step 15-16: 4.8 mV)
#   h1, slicer 2: 0.1 mV + 3.0 mV a code, 2.5 mV less from code 62 (step 61-62: 0.5 mV)
# so h2: least 0.5 (slicer 2), most 64.75 (slicer 0), step 2.5, least step 0.2 mV;
#    h1: least 0.75 (slicer 0), most 179.15 (slicer 0), step 4.8, least step 0.5 mV.
proc h2a {c} { expr {0.25e-3 + 1.0e-3 * $c + ($c >= 32 ? 1.5e-3 : 0)} }
proc h2b {c} { expr {-0.5e-3 + 1.1e-3 * $c + ($c >= 56 ? -0.9e-3 : 0)} }
proc h1a {k} { expr {0.75e-3 + 2.8e-3 * $k + ($k >= 16 ? 2.0e-3 : 0)} }
proc h1b {k} { expr {0.1e-3 + 3.0e-3 * $k + ($k >= 62 ? -2.5e-3 : 0)} }
# rows {c PP0 PM0 MP0 PP2 PM2 MP2 clocks} around offsets of 3 and -2 mV: PP = off + h1 + h2,
# PM = off + h1 - h2, MP = off - h1 + h2, with h1 at code 63 - c and h2 at code c
proc rows_of {codes ha hb ga gb} {
    set rows {}
    foreach c $codes {
        set k [expr {63 - $c}]
        set r [list $c]
        foreach h2 [list [$ha $c] [$hb $c]] h1 [list [$ga $k] [$gb $k]] off {0.003 -0.002} {
            lappend r [expr {$off + $h1 + $h2}] [expr {$off + $h1 - $h2}] [expr {$off - $h1 + $h2}]
        }
        lappend r 14
        lappend rows $r
    }
    return $rows
}
set full [taps::mode_codes full]
set rows [rows_of $ci h2a h2b h1a h1b]
set pairs [taps::adjacent_pairs $ci]
set f [taps::figures $rows $pairs]
near "figures: h2 least, the larger magnitude at code 0 (slicer 2)" {lindex [dict get $f h2] 0} 0.5e-3 1e-9
near "figures: h2 most, the smaller at code 63 (slicer 0)" {lindex [dict get $f h2] 1} 64.75e-3 1e-9
near "figures: h2 step, the largest (31-32 on slicer 0)" {lindex [dict get $f h2] 2} 2.5e-3 1e-9
near "figures: h2 least step, the smallest (55-56 on slicer 2)" {lindex [dict get $f h2] 3} 0.2e-3 1e-9
near "figures: h1 least (code 0, from the row of code 63)" {lindex [dict get $f h1] 0} 0.75e-3 1e-9
near "figures: h1 most (code 63, from the row of code 0)" {lindex [dict get $f h1] 1} 179.15e-3 1e-9
near "figures: h1 step (15-16 on slicer 0, from the rows of 47 and 48)" {lindex [dict get $f h1] 2} 4.8e-3 1e-9
near "figures: h1 least step (61-62 on slicer 2, from the rows of 1 and 2)" {lindex [dict get $f h1] 3} 0.5e-3 1e-9
set f2 [taps::figures [rows_of $ci h2b h2a h1b h1a] $pairs]
check "figures: the slicers swapped give the same worst figures" {
    expr {abs([lindex [dict get $f2 h2] 0] - 0.5e-3) < 1e-9 && abs([lindex [dict get $f2 h2] 1] - 64.75e-3) < 1e-9 &&
          abs([lindex [dict get $f2 h1] 2] - 4.8e-3) < 1e-9 && abs([lindex [dict get $f2 h1] 3] - 0.5e-3) < 1e-9}
} 1
set f3 [taps::figures [lreverse $rows] $pairs]
check "figures: the rows in any order" {expr {$f3 eq $f}} 1
set ff [taps::figures [rows_of $full h2a h2b h1a h1b] [taps::adjacent_pairs $full]]
check "figures: the full sweep of the same table gives the same figures" {
    expr {[lmap x [concat [dict get $ff h1] [dict get $ff h2]] {format %.9f $x}] eq [lmap x [concat [dict get $f h1] [dict get $f h2]] {format %.9f $x}]}
} 1
# a jump between codes 5 and 6 (not measured in CI's set) is not a step of CI's figures:
# only steps between adjacent measured codes are taken
proc h2j {c} { expr {[h2a $c] + ($c >= 6 ? 10e-3 : 0)} }
near "figures: no step taken across a gap (4 to 7)" {lindex [dict get [taps::figures [rows_of $ci h2j h2b h1a h1b] $pairs] h2] 2} 2.5e-3 1e-9
near "figures: the full sweep sees that jump" {lindex [dict get [taps::figures [rows_of $full h2j h2b h1a h1b] [taps::adjacent_pairs $full]] h2] 2} 11e-3 1e-9
# a swapped sign (PP and PM exchanged in every row) makes h2 negative: most is then negative
near "figures: PP and PM swapped give a negative h2 most" {
    set sw [lmap r $rows { lreplace $r 1 2 [lindex $r 2] [lindex $r 1] }]
    lindex [dict get [taps::figures $sw $pairs] h2] 1
} -64.75e-3 1e-9
# --- a missing code or a garbled table fails
fails "figures: code 0 missing (h2 at 0, h1 at 63)" {taps::figures [lrange $rows 1 end] $pairs} "*code*not measured*"
fails "figures: code 63 missing" {taps::figures [lrange $rows 0 end-1] $pairs} "*code*not measured*"
fails "figures: a listed pair's code missing (31)" {taps::figures [lmap r $rows { expr {[lindex $r 0] == 31 ? [continue] : $r} }] $pairs} "*step 31-32 listed but code 3? not measured*"
fails "figures: a step not between adjacent codes" {taps::figures $rows {{4 7}}} "*not between adjacent codes*"
fails "figures: no steps" {taps::figures $rows {}} "*no steps*"
fails "figures: no rows" {taps::figures {} $pairs} "*no rows*"
fails "figures: a code measured twice" {taps::figures [concat $rows [lrange $rows 3 3]] $pairs} "*measured twice*"
fails "figures: a garbled value" {taps::figures [lreplace $rows 2 2 [lreplace [lindex $rows 2] 3 3 x]] $pairs} "*garbled row*"
fails "figures: a NaN" {taps::figures [lreplace $rows 2 2 [lreplace [lindex $rows 2] 3 3 nan]] $pairs} "*garbled row*"
fails "figures: a short row" {taps::figures [lreplace $rows 2 2 [lrange [lindex $rows 2] 0 6]] $pairs} "*garbled row*"
fails "figures: a code out of range" {taps::figures [lreplace $rows 2 2 [lreplace [lindex $rows 2] 0 0 64]] $pairs} "*garbled row*"
set tmp [file join $root build tests]
file mkdir $tmp
set g [open [file join $tmp taps_part.txt] w]; foreach r [lrange $rows 0 2] { puts $g $r }; close $g
check "part file: read back" {llength [taps::read_part [file join $tmp taps_part.txt]]} 3
set g [open [file join $tmp taps_part.txt] w]; puts $g "0 1 2 3 x 5 6 7"; close $g
fails "part file: a garbled row" {taps::read_part [file join $tmp taps_part.txt]} "*garbled row*"
set g [open [file join $tmp taps_part.txt] w]; puts $g "0 1 2 3 4 5 6 7 8 9"; close $g
fails "part file: a row of another layout" {taps::read_part [file join $tmp taps_part.txt]} "*garbled row*"
set g [open [file join $tmp taps_part.txt] w]; puts $g "0 \{1 2 3"; close $g
fails "part file: an unbalanced brace" {taps::read_part [file join $tmp taps_part.txt]} "*garbled row*"
set g [open [file join $tmp taps_part.txt] w]; close $g
fails "part file: empty" {taps::read_part [file join $tmp taps_part.txt]} "*no rows*"
fails "part file: missing" {taps::read_part [file join $tmp no_such_part.txt]} "*missing*"

# --- predictions (they place the ramps; known answers)
set h [dict create 0 1.0 1 1.5 2 2.25 4 3.0]
check "predict: superposition, 3 = 2 + 1" {taps::predict $h 3 0.1} {2.75 sup}
check "predict: a power of two from the bit below, 8 = 0 + 2 (4 - 0)" {taps::predict $h 8 0.1} {5.0 dbl}
check "predict: superposition takes the largest part, 6 = 4 + 2" {taps::predict $h 6 0.1} {4.25 sup}
check "predict: one point, the guessed slope" {taps::predict {10 2.0} 12 -0.5} {1.0 guess}
check "predict: nothing measured" {taps::predict {} 5 0.1} {{} none}
near "predict: a line through the last four, next code" {lindex [taps::predict {20 1.0 21 2.0 22 3.0 23 4.0} 24 0] 0} 5.0 1e-9
check "predict: a line's kind next to the last code" {lindex [taps::predict {20 1.0 21 2.0 22 3.0 23 4.0} 24 0] 1} line
near "predict: a line over a gap uses the codes' values" {lindex [taps::predict {20 1.0 22 2.0} 30 0] 0} 6.0 1e-9
check "predict: a line's kind over a gap" {lindex [taps::predict {20 1.0 22 2.0} 30 0] 1} gap
# the last superposition's residual carried over (CI's mode): 3 = 2 + 1 measured 0.5 above its
# superposition, so 7 = 4 + 3 is placed 0.5 above its own (7.5 + 0.5); the full mode leaves it off
set hr [dict create 0 0.0 1 1.0 2 2.0 3 3.5 4 4.0]
check "predict: a superposition corrected by the last residual" {taps::predict $hr 7 0.1} {8.0 sup}
check "predict: the same without the correction (full mode)" {set taps::residual 0; set r [taps::predict $hr 7 0.1]; set taps::residual 1; set r} {7.5 sup}
check "predict: no residual before a first superposition" {taps::predict {0 0.0 1 1.0 2 2.5} 3 0.1} {3.5 sup}
check "predict: a power of two corrected by the last superposition's residual (8 = 0 + 2 (4 - 0), +0.5 from 3 = 2 + 1)" {taps::predict $hr 8 0.1} {8.5 dbl}
check "predict: the same without the correction (full mode)" {set taps::residual 0; set r [taps::predict $hr 8 0.1]; set taps::residual 1; set r} {8.0 dbl}
check "predict: a series' first MP from its PM (MP = 2 offset - PM, at - PM, the mirror ramp)" {taps::predict_key MP0 0 {} {PP0 0.2 PM0 0.19}} {-0.19 mirror}
near "predict: PM from this code's PP less twice the predicted h2" {
    set r [rows_of {0 1} h2a h2b h1a h1b]
    set pp [expr {0.003 + [h1a 61] + [h2a 2]}]
    lindex [taps::predict_key PM0 2 $r [dict create PP0 $pp]] 0
} [expr {0.003 + [h1a 61] + [h2a 2] - 2 * (2 * [h2a 1] - [h2a 0])}] 1e-12
# MP = 2 offset - PM: the rows' offsets are 3 mV (slicer 0) and -2 mV (slicer 2), so with this
# code's PM at 50 mV, MP is 2 (-2) - 50 = -54 mV on slicer 2 (not -50 + 4, 54 or -52)
near "predict: MP from this code's PM and the slicer's offset at the last code (2 o - PM)" {
    lindex [taps::predict_key MP2 2 [rows_of {0 1} h2a h2b h1a h1b] [dict create PP2 0.1 PM2 0.05]] 0
} -0.054 1e-12
check "predict: MP's kind from the offset" {lindex [taps::predict_key MP0 2 [rows_of {0 1} h2a h2b h1a h1b] [dict create PP0 0.1 PM0 0.05]] 1} offset
# the offset of the code measured last, in the order measured: slicer 0's offset 3 mV at code 0
# and 1 mV at code 1 (PM and MP both 2 mV lower), rows in either order
set rlast [rows_of {0 1} h2a h2b h1a h1b]
lset rlast 1 2 [expr {[lindex $rlast 1 2] - 0.002}]
lset rlast 1 3 [expr {[lindex $rlast 1 3] - 0.002}]
near "predict: MP from the offset of the code measured last (code 1: 1 mV)" {lindex [taps::predict_key MP0 2 $rlast {PP0 0.1 PM0 0.05}] 0} -0.048 1e-12
near "predict: MP from the offset of the code measured last (code 0: 3 mV)" {lindex [taps::predict_key MP0 2 [lreverse $rlast] {PP0 0.1 PM0 0.05}] 0} -0.044 1e-12
fails "predict: MP before this code's PM" {taps::predict_key MP0 2 $rlast {PP0 0.1}} "*before PM0*"
fails "predict: PM before its PP" {taps::predict_key PM0 3 {} {}} "*before PP0*"
check "ramp: a good prediction gets the fine ramp alone" {lmap x [lindex [taps::ramp_of sup] 0] {expr {$x * 1e3}}} {0.5}
check "ramp: a first code's PP gets the coarse stages, from 8 mV below" {lmap x [lrange [taps::ramp_of none] 0 1] {lmap y $x {expr {$y * 1e3}}}} {{8.0 2.0 0.5} 8.0}
check "ramp: a first code's MP (the offset unknown) a 2 mV stage from 6 mV below" {lmap x [lrange [taps::ramp_of mirror] 0 1] {lmap y $x {expr {$y * 1e3}}}} {{2.0 0.5} 6.0}
check "ramp: a line over a gap the coarse stages from 48 mV below" {lmap x [lrange [taps::ramp_of gap] 0 1] {lmap y $x {expr {$y * 1e3}}}} {{8.0 2.0 0.5} 48.0}
check "ramp: every prediction from measured codes the fine ramp from 0.75 mV below" {lsort -unique [lmap k {sup dbl line guess off offset} {lmap y [lrange [taps::ramp_of $k] 0 1] {expr {$y * 1e3}}}]} {{0.5 0.75}}
check "finders: a fine ramp jumps 1 mV down from a 1 with no 0 below, a coarse one the library's four steps" {
    set r [rows_of {0 1} h2a h2b h1a h1b]
    list [lmap f [taps::finders PP 2 $r {}] {expr {[dict get $f jump] * 1e3}}] [lmap f [taps::finders PP 0 {} {}] {expr {[dict get $f jump] * 1e3}}]
} {{1.0 1.0} {32.0 32.0}}
fails "ramp: a kind not known" {taps::ramp_of what} "*kind*"

# --- the command line: a mode not known or a bad part count stops before any simulation
fails "command line: a mode not known" {exec tclsh benches/taps.tcl fast} "*usage*"
fails "command line: parts out of range" {exec tclsh benches/taps.tcl full --parts 9} "*--parts '9'*"

# --- the deck: the product's equaliser with KLU after the 1 Tohm shunts (the bench's option);
# the library's own default adds no option line
set dk [file join $tmp deck_test]
file mkdir $dk
set g [open [file join $dk h.spice] w]; puts $g "* empty"; close $g
file copy -force [file join $root circuits dfe_core.spice] [file join $dk n.spice]
array set env [list SIGNOFF_HEADER [file join $dk h.spice] SIGNOFF_NETLIST [file join $dk n.spice] SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD 1.2 SIGNOFF_VDDQ 1.2]
set dl [thr::deck "taps bench" {}]
check "deck: KLU right after the shunts, once" {list [lsearch -all -exact $dl ".option klu"] [expr {[lsearch -exact $dl ".option klu"] - [lsearch -exact $dl ".option rshunt=1e12"]}]} [list [lsearch -exact $dl ".option klu"] 1]
check "deck: no noopiter (the operating points keep ngspice's plain Newton try)" {llength [lsearch -all -regexp $dl {noopiter}]} 0
set keepo $thr::deck_options
set thr::deck_options {}
check "deck: the library's default adds no option line" {lsearch -all -regexp [thr::deck "taps bench" {}] {^\.option} } [lsearch -all -regexp $dl {^\.option rshunt}]
set thr::deck_options $keepo

# --- the measuring loop against mock slicers (thr::run_to and the session replaced). Each
# slicer's threshold: its offset, +-h1 (its DAC's code and sign), +-h2, and a memory as the
# circuit of 2026-12-19 had it (+5 mV after its own 1, +4 mV after the other phase's 1); binary DACs with
# weights off their ideal ratios. The loop must return the thresholds after 0s, so every tap
# value within +-0.25 mV of the mock's, on CI's codes and in few clocks.
namespace eval mock {
    variable ctl {}; variable le 0; variable lo 0; variable pe 0; variable po 0; variable last {0 0 0 0 0 0 0 0}
    variable w1 {2.99e-3 5.49e-3 11.7e-3 22.4e-3 47.2e-3 90.0e-3}
    variable w2 {1.08e-3 2.05e-3 4.4e-3 8.2e-3 17.3e-3 32.9e-3}
    variable off {0 3.1e-3 2 -2.2e-3}; variable own 5e-3; variable oth 4e-3; variable clocks 0
}
proc mock::dac {w code} { set s 0.0; foreach b [thr::bits_of $code 6] x $w { set s [expr {$s + $b * $x}] }; return $s }
proc mock::code_of {prefix} { variable ctl; set c 0; for {set i 0} {$i < 6} {incr i} { if {[dict get $ctl $prefix$i]} { incr c [expr {1 << $i}] } }; return $c }
proc mock::thr {sl} {
    variable ctl; variable w1; variable w2; variable off
    # the product's one h1 code and sign: slicers 0 and 2 +h1, 1 and 3 -h1 with h1s = 1
    if {[dict get $ctl h1sb] != ![dict get $ctl h1s]} { error "mock: h1s and h1sb not complements" }
    set s1 [expr {([dict get $ctl h1s] ? 1 : -1) * ($sl in {0 2} ? 1 : -1)}]
    set s2 [expr {[dict get $ctl h2sg] ? 1 : -1}]
    return [expr {[dict get $off $sl] + $s1 * [mock::dac $w1 [mock::code_of h1c]] + $s2 * [mock::dac $w2 [mock::code_of h2c]]}]
}
proc thr::restart {} { set mock::pe 0; set mock::po 0; thr::fresh }
proc thr::set_ctl {d} { set mock::ctl [dict merge $mock::ctl $d] }
proc thr::set_level {ph v} { if {$ph eq "e"} { set mock::le $v } else { set mock::lo $v } }
proc thr::open_session {args} { thr::sess_init }
proc thr::close_session {args} {}
proc thr::deck {args} { return {} }
proc thr::run_to {t} {
    set n [expr {($t - $thr::t0 - $thr::tread) / $thr::tclk}]
    set r [expr {round($n * 2) / 2.0}]
    if {abs($n - $r) > 1e-3} { return $mock::last }
    if {$r == floor($r)} {
        incr mock::clocks
        set th [expr {[mock::thr 0] + ($mock::pe ? $mock::own : 0) + ($mock::po ? $mock::oth : 0)}]
        set d [expr {$mock::le > $th}]; set mock::pe $d; lset mock::last 0 $d
    } else {
        set th [expr {[mock::thr 2] + ($mock::po ? $mock::own : 0) + ($mock::pe ? $mock::oth : 0)}]
        set d [expr {$mock::lo > $th}]; set mock::po $d; lset mock::last 2 $d
    }
    return $mock::last
}
set mrows [taps::run_codes $ci $tmp]
check "mock loop: every code of CI's set measured, in order" {lmap r $mrows {lindex $r 0}} $ci
set worst 0.0
foreach tap {h2 h1} w [list $mock::w2 $mock::w1] {
    foreach d [taps::tap_values $mrows $tap] {
        dict for {c v} $d { set worst [expr {max($worst, abs($v - [mock::dac $w $c]))}] }
    }
}
check "mock loop: every tap value within 0.25 mV of the mock's (memory excluded)" {expr {$worst <= 0.25e-3 + 1e-9}} 1
set nclk [tcl::mathop::+ {*}[lmap r $mrows {lindex $r 7}]]
check "mock loop: the clocks counted in the rows are the clocks run" {expr {$nclk == $mock::clocks}} 1
check "mock loop: CI's set in fewer than 400 clocks (432 with the predictions before 2026-12-21, 371 with these)" {expr {$nclk < 400}} 1
near "mock loop: h2 most from the loop's table" {lindex [dict get [taps::figures $mrows [taps::adjacent_pairs $ci]] h2] 1} [mock::dac $mock::w2 63] 0.25e-3
# a fresh operating point that warns of a singular matrix: the run is started once more
rename thr::run_to mock_run_to
set ::flaky 0
proc thr::run_to {t} {
    if {$::flaky > 0 && abs($t - [thr::t_even 0]) < 1e-15} {
        incr ::flaky -1
        error "threshold: ngspice: Warning: singular matrix:  check nodes xh2.xc2.tail and vvss#branch"
    }
    mock_run_to $t
}
set r0 [taps::measure_code 63 [lrange $mrows 0 end-1]]
set ::flaky 1
set r1 [taps::measure_code 63 [lrange $mrows 0 end-1]]
check "singular matrix at an operating point: started once more, the same thresholds" {expr {[lrange $r1 0 6] eq [lrange $r0 0 6]}} 1
set ::flaky 2
fails "singular matrix twice at one operating point: the bench fails" {taps::measure_code 63 [lrange $mrows 0 end-1]} "*singular matrix*"
set ::flaky 0
rename thr::run_to {}
rename mock_run_to thr::run_to
set env(SIGNOFF_DIR) $tmp
set taps::ramps {}
taps::child ci 1 2
check "mock loop: a later part writes its own codes only (its warm-up code dropped)" {lmap r [taps::read_part [file join $tmp part1.txt]] {lindex $r 0}} [taps::part_codes $ci 1 2]
check "mock loop: and its ramps without the warm-up's" {
    set g [open [file join $tmp part1.ramps] r]; set t [read $g]; close $g
    expr {[regexp -line {^32 } $t] == 0 && [regexp -line {^47 PP0 } $t] == 1}
} 1
set taps::residual 1

done
