# test_lanemeas.tcl: known answers for the lane's measurements (scripts/lanemeas.tcl)
# and for reading ngspice's tables (scripts/ngspice.tcl).
#   tclsh tests/test_lanemeas.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root scripts lanemeas.tcl]
source [file join $root scripts ngspice.tcl]

proc lin {a b n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o [expr {$a + ($b - $a) * $i / double($n - 1)}] }; return $o }

# --- crossings: a triangle 0 -> 1 -> 0 over 0..2 s crosses 0.25 rising at 0.25, falling at 1.75
set t [lin 0 2 201]
set v [lmap x $t {expr {$x <= 1 ? $x : 2 - $x}}]
near "rising crossing time" {lindex [meas::crossings $t $v 0.25 rise] 0} 0.25 1e-9
near "falling crossing time" {lindex [meas::crossings $t $v 0.25 fall] 0} 1.75 1e-9
check "one crossing each way" {list [llength [meas::crossings $t $v 0.25 rise]] [llength [meas::crossings $t $v 0.25 fall]]} {1 1}
fails "unknown direction" {meas::crossings $t $v 0.5 up} "*rise or fall*"
fails "unequal lengths" {meas::crossings $t [lrange $v 1 end] 0.5 rise} "*against*"

# --- interpolation and average
near "interpolated value" {lindex [meas::at {0 1 2} {0 10 30} {1.5}] 0} 20.0 1e-9
fails "time outside the waveform" {meas::at {0 1 2} {0 10 30} {3}} "*outside*"
near "average of a ramp" {meas::average $t $t 0.0 2.0} 1.0 1e-9
near "average over part of a ramp" {meas::average $t $t 0.5 1.0} 0.75 1e-9
near "average of the triangle" {meas::average $t $v 0.0 2.0} 0.5 1e-4
fails "empty window" {meas::average $t $t 1.0 1.0} "*empty*"

# --- words: wclk rises at 0.1, 4.1, 8.1, 12.1 ns; word k changes 50 ps after edge k; q0 first
set ts [lin 0 16e-9 1601]
set wbits {{1 0 0 0 1 1 0 1} {0 1 1 1 0 0 1 0} {1 1 0 0 1 0 1 1}}
set wclk [lmap x $ts {expr {$x >= 1e-10 && fmod($x - 1e-10, 4e-9) < 2e-9 ? 1.2 : 0.0}}]
set q {}
foreach i {0 1 2 3 4 5 6 7} {
    lappend q [lmap x $ts {
        set k [expr {int(floor(($x - 1.5e-10) / 4e-9))}]
        expr {$k >= 0 && $k < 3 ? 1.2 * [lindex $wbits $k $i] : 0.0}
    }]
}
set w [meas::word_bits $ts $wclk $q 0.6]
check "three whole words read" {llength $w} 3
check "bits of the first word in q0..q7 order" {lindex $w 0 1} {1 0 0 0 1 1 0 1}
check "bits of the third word" {lindex $w 2 1} {1 1 0 0 1 0 1 1}
near "word edge time" {lindex $w 1 0} 4.1e-9 2e-11
fails "seven outputs" {meas::word_bits $ts $wclk [lrange $q 0 6] 0.6} "*eight*"

# --- alignment at a given latency: rx is tx delayed by 17 bits with three bits flipped
# past settling; the latency is given (the pipeline's), and its neighbours within the
# window must be a quarter of their bits worse
set tx {}
set s 0x5A
for {set i 0} {$i < 300} {incr i} {
    set b [expr {(($s >> 6) ^ ($s >> 5)) & 1}]
    set s [expr {(($s << 1) | $b) & 0x7F}]
    lappend tx $b
}
set first 30
set lat 17
set rx {}
for {set j 0} {$j < 250} {incr j} { lappend rx [lindex $tx [expr {$j + $first - $lat}]] }
foreach j {60 100 101} { lset rx $j [expr {1 - [lindex $rx $j]}] }
# sent bits 40 to 229 are received at rx 27 to 216 (all within the 250)
check "errors and bits at the given latency" {lrange [meas::align $tx $rx 17 $first 40 230 8] 0 2} {3 190 17}
check "the closest other latency is a neighbour with about half its bits wrong" {
    lassign [meas::align $tx $rx 17 $first 40 230 8] e n l l2 e2 n2
    expr {abs($l2 - 17) <= 8 && $l2 != 17 && $e2 > 60 && $e2 < 130 && $n2 >= 95}
} 1
# a flip before the settling bits does not count
set rx2 $rx; lset rx2 5 [expr {1 - [lindex $rx2 5]}]
check "flips before settling not counted" {lindex [meas::align $tx $rx2 17 $first 40 230 8] 0} 3
# with STOP, only sent bits 40 to STOP - 1 count: the flips sit at sent bits 73, 113, 114
check "stop at 114 counts sent bits 40 to 113" {lrange [meas::align $tx $rx 17 $first 40 114 8] 0 2} {2 74 17}
check "stop at 110 counts sent bits 40 to 109" {lrange [meas::align $tx $rx 17 $first 40 110 8] 0 2} {1 70 17}
# a latency one off is far worse than its neighbour 17: the check fails, in either direction
fails "latency one short of the bits' is refused" {meas::align $tx $rx 16 $first 40 230 8} "*ambiguous*latency 17 gives 3 errors*"
fails "latency one past the bits' is refused" {meas::align $tx $rx 18 $first 40 230 8} "*ambiguous*latency 17 gives 3 errors*"
# close: another latency within a quarter of its bits of the given one's errors. A stream
# of period 4 (0011...) makes latency 17 + 4 exact too.
set p4 [lrepeat 75 0 0 1 1]
set rx4 {}
for {set j 0} {$j < 250} {incr j} { lappend rx4 [lindex $p4 [expr {$j + $first - $lat}]] }
fails "a stream that repeats within the window is ambiguous" {meas::align $p4 $rx4 17 $first 40 230 8} "*ambiguous*"
check "a window that stops short of the repeat passes" {lrange [meas::align $p4 $rx4 17 $first 40 230 3] 0 2} {0 190 17}
# full count: every bit from SETTLE to STOP must be received at the latency
fails "fewer bits received than asked for" {meas::align $tx [lrange $rx 0 199] 17 $first 40 230 8} "*only 173 of the 190*"
fails "too short for the check's shifts" {meas::align $tx [lrange $rx 0 216] 17 $first 40 230 200} "*fewer than half*"
fails "stop past the bits sent" {meas::align $tx $rx 17 $first 40 301 8} "*past*"
fails "empty stream" {meas::align $tx {} 17 $first 40 230 8} "*empty*"
fails "garbled bit" {meas::align $tx [lreplace $rx 70 70 x] 17 $first 40 230 8} "*not 0 or 1*"
fails "constant stream is ambiguous" {meas::align [lrepeat 300 1] [lrepeat 250 1] 17 $first 40 230 8} "*ambiguous*"
fails "no window" {meas::align $tx $rx 17 $first 40 230 0} "*window*"

# --- conditioned inner eye: v = a (2b - 1) + h (2p - 1) + the group's own spread
proc eye_case {a h e0 e1} {
    # after a 0 the 1s sit lowest at a - h - e0/... : build so that eye after 0 is e0, after 1 is e1
    set v {}; set bits {}
    set pat {0 1 1 0 1 0 0 1 1 1 0 0 0 1 0 1}
    foreach b $pat { lappend bits $b }
    for {set n 0} {$n < [llength $bits]} {incr n} {
        set b [lindex $bits $n]
        set p [expr {$n ? [lindex $bits [expr {$n - 1}]] : 0}]
        set e [expr {$p ? $e1 : $e0}]
        lappend v [expr {$h * (2 * $p - 1) + ($b ? $e / 2.0 : -$e / 2.0)}]
    }
    return [meas::inner_eye $v $bits 1]
}
check "inner eye: the smaller group wins (after 0)" {eye_case 0.1 0.03 0.15 0.2} {0.15 0.15 0.2}
check "inner eye: the smaller group wins (after 1)" {eye_case 0.1 0.03 0.2 0.15} {0.15 0.2 0.15}
check "inner eye: closed eye is negative" {lindex [meas::inner_eye {0 0.1 -0.1 0.05 -0.2 0.3} {0 0 1 1 0 1} 1] 0} -0.2
fails "inner eye: a group without both bits" {meas::inner_eye {0 0.1 0.1 0.1} {0 1 1 1} 1} "*never precedes*"
fails "inner eye: unequal lengths" {meas::inner_eye {0 0.1} {0} 0} "*against*"

# --- pulse response: a base of -0.3, ripple of period 1 ns, plus a pulse with cursor at 13.2 ns
# The pulse in UI U from its cursor: rises from 0 at U = -1 to 0.2 at 0, then 0.08, 0.03 and
# 0 one, two and three UI on. SIGN = -1 mirrors it in time.
# The wave rests at a base of -0.3 (a summing node's differential offset) plus the ripple:
# a pulse response that added the base in place of taking it off, or left it in, is off
# by 0.6 or 0.3.
proc pulse_wave {ts sign} {
    lmap x $ts {
        set r [expr {-0.3 + 0.01 * sin(2 * 3.14159265358979 * $x / 1e-9)}]
        set u [expr {$sign * ($x - 13.2e-9) / 0.5e-9}]
        set p [expr {$u < -1 ? 0 : ($u < 0 ? 0.2 * (1 + $u) : ($u < 1 ? 0.2 - 0.12 * $u : ($u < 2 ? 0.08 - 0.05 * ($u - 1) : ($u < 3 ? 0.03 * (3 - $u) : 0))))}]
        expr {$r + $p}
    }
}
set tp [lin 0 20e-9 10001]
set vp [pulse_wave $tp 1]
set pr [meas::pulse $tp $vp 12e-9 0.5e-9 3 4e-9 3e-9]
near "cursor time" {lindex $pr 0} 13.2e-9 5e-12
near "p0" {lindex $pr 1} 0.2 1e-3
near "p1" {lindex $pr 2} 0.08 1e-3
near "p2" {lindex $pr 3} 0.03 1e-3
near "p3" {lindex $pr 4} 0.0 1e-3
fails "no samples in the window" {meas::pulse $tp $vp 30e-9 0.5e-9 3 4e-9 3e-9} "*no samples*"
# centre aim: a fast rise and a slow fall; half height 0.1 is crossed at u = -0.5 and u = 5/6,
# so the cursor is at u = 1/6 (13.2833 ns, after the peak), where p0 = 0.18, p1 = 0.07167,
# p2 = 0.025, p3 = 0
set pc [meas::pulse $tp $vp 12e-9 0.5e-9 3 4e-9 3e-9 centre]
near "centre: cursor time" {lindex $pc 0} 13.28333e-9 5e-12
near "centre: p0" {lindex $pc 1} 0.18 1e-3
near "centre: p1" {lindex $pc 2} 0.07167 1e-3
near "centre: p2" {lindex $pc 3} 0.025 1e-3
# the same pulse mirrored in time (slow rise, fast fall): crossings at 12.7833 and 13.45 ns,
# the centre at 13.1167 ns, before the peak
set vm [pulse_wave $tp -1]
near "centre of the mirrored pulse" {lindex [meas::pulse $tp $vm 10e-9 0.5e-9 0 4e-9 5e-9 centre] 0} 13.11667e-9 5e-12
fails "centre: the window ends before the pulse falls to half" {meas::pulse $tp $vp 12e-9 0.5e-9 3 4e-9 1.5e-9 centre} "*half its peak*"
fails "an unknown aim" {meas::pulse $tp $vp 12e-9 0.5e-9 3 4e-9 3e-9 middle} "*neither*"

# --- ngspice tables: good, garbled, short, missing
set dir [file join $root build tests lanemeas]
file mkdir $dir
set f [open $dir/good.txt w]; puts $f " time v(a) v(b)"; puts $f " 0 1 2"; puts $f " 1e-9 3 4"; close $f
check "table read" {dict get [ngs::read_table $dir/good.txt {time v(b)}] v(b)} {2 4}
set f [open $dir/garbled.txt w]; puts $f " time v(a)"; puts $f " 0 1"; puts $f " 1e-9 nan?"; close $f
fails "garbled value" {ngs::read_table $dir/garbled.txt {time v(a)}} "*not a finite number*"
# NaN and infinities, which Tcl's number test takes, are refused (a NaN would read as a 0 bit)
foreach {name bad} {nan nan NaN NaN -nan -nan inf inf -inf -inf Inf Inf overflow 1e400 hex 0x10} {
    set f [open $dir/bad_$name.txt w]; puts $f " time v(a)"; puts $f " 0 1"; puts $f " 1e-9 $bad"; close $f
    fails "value $bad refused" [list ngs::read_table $dir/bad_$name.txt {time v(a)}] "*'$bad' is not a finite number*"
}
check "finite numbers in ngspice's forms accepted" {
    set f [open $dir/forms.txt w]; puts $f " time v(a)"; puts $f " 0.000000e+00 -1.5e-03"; puts $f " 1e-9 +2"; puts $f " 2e-9 .5"; close $f
    dict get [ngs::read_table $dir/forms.txt {time v(a)}] v(a)
} {-1.5e-03 +2 .5}
set f [open $dir/short.txt w]; puts $f " time v(a)"; puts $f " 0 1"; puts $f " 1e-9"; close $f
fails "short row" {ngs::read_table $dir/short.txt {time v(a)}} "*fields*"
fails "missing column" {ngs::read_table $dir/good.txt {time v(c)}} "*missing*"
fails "missing file" {ngs::read_table $dir/none.txt {time}} "*no output table*"
set f [open $dir/empty.txt w]; puts $f " time v(a)"; close $f
fails "no rows" {ngs::read_table $dir/empty.txt {time v(a)}} "*no data rows*"

# --- ngspice runs: an error in the deck must fail the run
set f [open $dir/bad.sp w]; puts $f "bad deck"; puts $f "r1 1 0 1k"; puts $f "x1 1 0 nosuchcell"; puts $f ".control"; puts $f "op"; puts $f ".endc"; puts $f ".end"; close $f
fails "ngspice error fails the run" {ngs::run $dir/bad.sp $dir/run_bad} "*ngspice failed*"
set f [open $dir/meas.sp w]; puts $f "failing measure"; puts $f "v1 1 0 pulse(0 1 1n 1n 1n 1n 4n)"; puts $f "r1 1 0 1k"; puts $f ".control"; puts $f "tran 0.1n 3n"; puts $f "meas tran tx when v(1)=0.5 rise=5"; puts $f ".endc"; puts $f ".end"; close $f
fails "a failed measure fails the run" {ngs::run $dir/meas.sp $dir/run_meas} "*ngspice failed*"
fails "a missing deck fails" {ngs::run $dir/none.sp $dir/run_none} "*no deck*"
# side by side: two clean decks give their two logs; one bad deck among clean ones fails
# the lot and is named
set f [open $dir/good.sp w]; puts $f "clean deck"; puts $f "v1 1 0 1"; puts $f "r1 1 0 1k"; puts $f ".control"; puts $f "op"; puts $f "echo clean_run_done"; puts $f ".endc"; puts $f ".end"; close $f
check "two clean decks side by side" {
    set logs [ngs::run_parallel [list [list $dir/good.sp $dir/par_a a.log] [list $dir/good.sp $dir/par_b b.log]]]
    set n 0
    foreach l $logs { set f [open $l r]; if {[string match "*clean_run_done*" [read $f]]} { incr n }; close $f }
    list [llength $logs] $n
} {2 2}
fails "a bad deck among clean ones fails and is named" {ngs::run_parallel [list [list $dir/good.sp $dir/par_c c.log] [list $dir/bad.sp $dir/par_d d.log]]} "*failed on bad.sp*"
fails "a missing deck among clean ones fails" {ngs::run_parallel [list [list $dir/good.sp $dir/par_e e.log] [list $dir/none.sp $dir/par_f f.log]]} "*no deck*"
# ngs::stop ends a run that has not ended (a long transient of an RC: about a minute of CPU
# unstopped) and leaves no ngspice of it behind; a run that has ended is not signalled
set f [open $dir/long.sp w]; puts $f "long deck"; puts $f "v1 1 0 sin(0 1 1g)"; puts $f "r1 1 2 1k"; puts $f "c1 2 0 1p"; puts $f ".control"; puts $f "tran 1p 100u"; puts $f ".endc"; puts $f ".end"; close $f
check "stop: a running deck is signalled and gone" {
    set h [ngs::start [list [list $dir/long.sp $dir/run_long long.log]]]
    after 300
    set ids [pid [lindex $h 0 0]]
    set before [llength [lmap id $ids {expr {[ngs::running $id] ? $id : [continue]}}]]
    set n [ngs::stop $h]
    after 300
    list $before $n [llength [lmap id $ids {expr {[ngs::running $id] ? $id : [continue]}}]]
} {1 1 0}
check "stop: a run that has ended is not signalled" {
    set h [ngs::start [list [list $dir/good.sp $dir/run_ended g.log]]]
    set ids [pid [lindex $h 0 0]]
    # up to 200 looks 50 ms apart for the short run to end
    for {set i 0} {$i < 200 && [ngs::running [lindex $ids 0]]} {incr i} { after 50 }
    list [ngs::running [lindex $ids 0]] [ngs::stop $h]
} {0 0}
check "running: no such process" {ngs::running 999999999} 0

done
