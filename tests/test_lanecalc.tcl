# test_lanecalc.tcl: known answers for the lane bench's arithmetic (scripts/lanecalc.tcl).
#   tclsh tests/test_lanecalc.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root scripts lanemeas.tcl]
source [file join $root scripts lanecalc.tcl]

set ui 500e-12
set per 1e-9

# --- edge to bit: t0 10 ns, cursor 950 ps after the bit leaves, aperture 37 ps
# bit 12 leaves at 16 ns, its cursor at 16.95 ns, so its edge sits at 16.913 ns
check "edge bit: on the aim" {lanecalc::edge_bit 16.913e-9 37e-12 10e-9 950e-12 $ui} 12
check "edge bit: 200 ps early still bit 12" {lanecalc::edge_bit 16.713e-9 37e-12 10e-9 950e-12 $ui} 12
check "edge bit: 200 ps late still bit 12" {lanecalc::edge_bit 17.113e-9 37e-12 10e-9 950e-12 $ui} 12
check "edge bit: one UI later is bit 13" {lanecalc::edge_bit 17.413e-9 37e-12 10e-9 950e-12 $ui} 13
# the aperture and the cursor delay move the bit the right way: a larger delay is an earlier bit
check "edge bit: cursor 500 ps later is bit 11" {lanecalc::edge_bit 16.913e-9 37e-12 10e-9 1450e-12 $ui} 11
check "edge bit: aperture 500 ps longer is bit 13" {lanecalc::edge_bit 16.913e-9 537e-12 10e-9 950e-12 $ui} 13
check "edge bit: a later t0 is an earlier bit" {lanecalc::edge_bit 16.913e-9 37e-12 11e-9 950e-12 $ui} 10

# --- sampling times: clke edges at 10.913 + k ns (even bits), clko 0.5 ns after (odd)
set clke {}; set clko {}
for {set k 0} {$k < 20} {incr k} { lappend clke [expr {10.913e-9 + $k * 1e-9}]; lappend clko [expr {11.413e-9 + $k * 1e-9}] }
lassign [lanecalc::sample_times [concat $clko $clke] 37e-12 10e-9 950e-12 $ui 4 10] ts idx
check "sample times: one a bit, in order" {set idx} {4 5 6 7 8 9}
near "sample times: bit 4 at its edge plus the aperture" {lindex $ts 0} 12.95e-9 1e-15
near "sample times: bit 5 (clko)" {lindex $ts 1} 13.45e-9 1e-15
fails "sample times: an edge missing" {lanecalc::sample_times [lreplace $clke 3 3] 37e-12 10e-9 950e-12 $ui 4 10} "*one a bit*"
fails "sample times: two edges on one bit" {lanecalc::sample_times [concat $clke $clke] 37e-12 10e-9 950e-12 $ui 4 8} "*one a bit*"

# --- word bases: clke edges at 10.913 + k ns sample even bit 2k (as above); the word clock
# rises 400 ps after every fourth clke edge, from edge 6 on. The word after clke edge k
# holds in q0 the bit of edge k - 5: bit 2 (k - 5).
set wclk {}
for {set k 6} {$k < 20} {incr k 4} { lappend wclk [expr {10.913e-9 + $k * 1e-9 + 400e-12}] }
set wb [lanecalc::word_bases $clke $wclk 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 0]
check "word bases: q0 bit of each word, 8 apart" {lmap w $wb {lindex $w 1}} {2 10 18 26}
near "word bases: word clock time kept" {lindex $wb 0 0} [expr {10.913e-9 + 6e-9 + 400e-12}] 1e-15
check "word bases: depth 4 puts q0 two bits later" {lmap w [lanecalc::word_bases $clke $wclk 37e-12 10e-9 950e-12 $ui 4 {0.1e-9 0.9e-9} 0] {lindex $w 1}} {4 12 20 28}
# a word clock edge before the fifth clke edge has no q0 edge yet: left out
set wearly [linsert $wclk 0 [expr {10.913e-9 + 2e-9 + 400e-12}]]
check "word bases: a word before DEPTH clke edges is left out" {lmap w [lanecalc::word_bases $clke $wearly 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 0] {lindex $w 1}} {2 10 18 26}
fails "word bases: word clock too soon after clke" {lanecalc::word_bases $clke [lmap x $wclk {expr {$x - 350e-12}}] 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 0} "*outside*"
fails "word bases: word clock too late after clke" {lanecalc::word_bases $clke [lmap x $wclk {expr {$x + 550e-12}}] 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 0} "*outside*"
fails "word bases: a word skipped" {lanecalc::word_bases $clke [lreplace $wclk 1 1] 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 0} "*8 bits apart*"
fails "word bases: clke on odd bits, the slip even" {lanecalc::word_bases $clke $wclk 37e-12 10e-9 1450e-12 $ui 5 {0.1e-9 0.9e-9} 0} "*an odd bit*slip says even*"
# the strobe one UI later (delta 1450 ps): clke takes bit 2k - 1, q0 of each word the odd bit 2 (k - 5) - 1
check "word bases: clke on odd bits, the slip odd" {lmap w [lanecalc::word_bases $clke $wclk 37e-12 10e-9 1450e-12 $ui 5 {0.1e-9 0.9e-9} 1] {lindex $w 1}} {1 9 17 25}
fails "word bases: clke on even bits, the slip odd" {lanecalc::word_bases $clke $wclk 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 1} "*an even bit*slip says odd*"
fails "word bases: a parity that is not 0 or 1" {lanecalc::word_bases $clke $wclk 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 2} "*parity*"
fails "word bases: no word clock" {lanecalc::word_bases $clke {} 37e-12 10e-9 950e-12 $ui 5 {0.1e-9 0.9e-9} 0} "*no word clock*"

# --- read power: a supply at 1.2 V delivering 2 mA shows i(v) = -2 mA; one at 1.1 V
# delivering 1 mA, then 3 mA: power 2.4 mW + 1.1 x 2 mW
set t {0 1e-9 2e-9}
set cur [dict create a {-2e-3 -2e-3 -2e-3} b {-1e-3 -3e-3 -3e-3}]
near "read power: sign and sum" {lanecalc::read_power $t $cur [dict create a 1.2 b 1.1] 0 2e-9} [expr {2.4e-3 + 1.1 * 2.5e-3}] 1e-12
near "read power: a source that takes current counts negative" {lanecalc::read_power $t [dict create a {1e-3 1e-3 1e-3}] [dict create a 1.2] 0 2e-9} -1.2e-3 1e-12
near "read power: over part of the run" {lanecalc::read_power $t $cur [dict create b 1.1] 1e-9 2e-9} 3.3e-3 1e-12
fails "read power: a supply without current" {lanecalc::read_power $t $cur [dict create c 1.2] 0 2e-9} "*no current*"
fails "read power: none named" {lanecalc::read_power $t $cur {} 0 2e-9} "*no supply*"

# --- transitions: the eight combinations
set v  {0 1 0 1 0 1 0 1 0 1 1}
set a1 {0 1 0 0 1 1 0 0 1 1 1}
set a2 {0 1 1 0 1 0 0 1 1 0 0}
# boundaries 1..9: 1 rrr, 2 fff... worked by hand:
# n=1: v 0>1 r, a1 0>1 r, a2 0>1 r -> rrr
# n=2: v f, a1 f, a2 1>1 none
# n=3: v r, a1 0>0 none
# n=4: v f, a1 r, a2 r -> frr
# n=5: v r, a1 1>1 none
# n=6: v f, a1 f, a2 0>0 none
# n=7: v r, a1 0>0 none
# n=8: v f, a1 r, a2 1>1 none
# n=9: v r, a1 1>1 none
# n=10: v 1>1 none
set tr [lanecalc::transitions $v $a1 $a2 {1 2 3 4 5 6 7 8 9 10}]
check "transitions: counts" {list [dict get $tr rrr] [dict get $tr frr] [dict get $tr fff] [dict size $tr]} {1 1 0 8}
check "transitions: only the boundaries asked" {dict get [lanecalc::transitions $v $a1 $a2 {2 3}] rrr} 0
check "transitions: falling victim, rising neighbours is frr, not rff" {list [dict get [lanecalc::transitions {1 0} {0 1} {0 1} {1}] frr] [dict get [lanecalc::transitions {1 0} {0 1} {0 1} {1}] rff]} {1 0}
check "transitions: neighbour order kept (r f vs f r)" {list [dict get [lanecalc::transitions {0 1} {0 1} {1 0} {1}] rrf] [dict get [lanecalc::transitions {0 1} {0 1} {1 0} {1}] rfr]} {1 0}
fails "transitions: boundary 0 has no bit before it" {lanecalc::transitions $v $a1 $a2 {0}} "*outside*"
fails "transitions: garbled bit" {lanecalc::transitions {0 x} {0 1} {0 1} {1}} "*not 0 or 1*"

# --- shift distance: a is v delayed by 3 bits, with one bit flipped
set v [list 0 1 1 0 1 0 0 0 1 1 1 0 1 0 1 1 0 0 1 0]
set a [concat {1 1 1} [lrange $v 0 end-3]]
lset a 12 [expr {1 - [lindex $a 12]}]
check "shift distance: finds the shift and the one flip" {lanecalc::shift_distance $a $v {5 6 7 8 9 10 11 12 13 14 15} {0 1 2 3 4}} {1 3}
check "shift distance: without that shift it is larger" {expr {[lindex [lanecalc::shift_distance $a $v {5 6 7 8 9 10 11 12 13 14 15} {0 1 2 4}] 0] > 1}} 1
fails "shift distance: a shift past the stream" {lanecalc::shift_distance $a $v {5 6} {-30}} "*outside*"
fails "shift distance: nothing" {lanecalc::shift_distance $a $v {} {1}} "*nothing*"

# --- CPU from /proc/PID/stat: utime 250, stime 50, cutime 1200, cstime 30 ticks at 100 a second
set st "4242 (tclsh) S 1 4242 4242 0 -1 4194304 100 0 0 0 250 50 1200 30 20 0 1 0 7540 3366912 420"
near "stat cpu: the four fields summed" {lanecalc::stat_cpu $st 100} 15.3 1e-9
near "stat cpu: 1000 ticks a second" {lanecalc::stat_cpu $st 1000} 1.53 1e-9
# a command name with a space and parentheses: the fields count from the last ')'
set st2 "17 (a (b) c) R 1 17 17 0 -1 0 0 0 0 0 7 3 90 0 20 0 1 0 1 1 1"
near "stat cpu: a name with spaces and parentheses" {lanecalc::stat_cpu $st2 100} 1.0 1e-9
# unequal fields in both orders: the children's time counts as much as the process's own
near "stat cpu: own and children's time swapped" {lanecalc::stat_cpu "1 (x) S 1 1 1 0 -1 0 0 0 0 0 1200 30 250 50 20" 100} 15.3 1e-9
fails "stat cpu: a line cut short" {lanecalc::stat_cpu "4242 (tclsh) S 1 4242 4242 0 -1 4194304 100 0 0 0 250 50" 100} "*fewer than 15*"
fails "stat cpu: no command name" {lanecalc::stat_cpu "4242 tclsh S 1" 100} "*no command name*"
fails "stat cpu: a garbled count" {lanecalc::stat_cpu "1 (x) S 1 1 1 0 -1 0 0 0 0 0 12x 30 250 50 20" 100} "*tick count*"
fails "stat cpu: no clock rate" {lanecalc::stat_cpu $st 0} "*positive*"
# --- the same read from a file (lanecalc::cpu_now): the stat line above in a file, at this machine's
# clock rate; "" (no error) where the file is missing or garbled, as on a machine without /proc
set cdir [file join $root build tests lanecalc_cpu]
file delete -force $cdir; file mkdir $cdir
set g [open [file join $cdir stat] w]; puts $g $st; close $g
set g [open [file join $cdir garbled] w]; puts $g "4242 (tclsh) S 1"; close $g
set tck [string trim [exec getconf CLK_TCK]]
near "cpu now: the file's four fields at the machine's clock rate" {lanecalc::cpu_now [file join $cdir stat]} [expr {1530.0 / $tck}] 1e-9
check "cpu now: a missing file gives no reading, and no error" {lanecalc::cpu_now [file join $cdir none]} ""
check "cpu now: a garbled file gives no reading" {lanecalc::cpu_now [file join $cdir garbled]} ""
check "cpu known: numbers" {lanecalc::cpu_known 1.5 0 12} 1
check "cpu known: one empty reading among them" {lanecalc::cpu_known 1.5 "" 12} 0
check "cpu known: the empty reading first" {lanecalc::cpu_known "" 1.5} 0
file delete -force $cdir
# --- the strobe table in one run: codes 0, 8, 16 read at 14 ns, 21 ns, 28 ns, set 5.5 ns before
set pl [lanecalc::strobe_plan {0 8 16} 14e-9 7e-9 5.5e-9 1e-9]
check "strobe plan: one entry a code, in order" {lmap x $pl {lindex $x 0}} {0 8 16}
check "strobe plan: the first code held from time 0" {lindex $pl 0 1} 0.0
near "strobe plan: code 8 read at 21 ns" {lindex $pl 1 2} 21e-9 1e-18
near "strobe plan: code 8 set at 15.5 ns" {lindex $pl 1 1} 15.5e-9 1e-18
near "strobe plan: code 16 set at 22.5 ns (after code 8's reading edge, at most 22 ns)" {lindex $pl 2 1} 22.5e-9 1e-18
fails "strobe plan: a change within a period of the reading" {lanecalc::strobe_plan {0 8} 14e-9 7e-9 0.9e-9 1e-9} "*check edge*"
fails "strobe plan: the next change within a period of a reading" {lanecalc::strobe_plan {0 8} 14e-9 6e-9 5.5e-9 1e-9} "*within a period*"
fails "strobe plan: a window of 6.5 periods" {lanecalc::strobe_plan {0 8} 14e-9 6.5e-9 4e-9 1e-9} "*whole number*"
fails "strobe plan: code 64" {lanecalc::strobe_plan {0 64} 14e-9 7e-9 5.5e-9 1e-9} "*0..63*"
fails "strobe plan: no code" {lanecalc::strobe_plan {} 14e-9 7e-9 5.5e-9 1e-9} "*no code*"
# --- a code's delay: read at 21 ns, edges 370 ps after 20 ns and 370.2 ps after 21 ns
near "strobe delay: the later edge's delay" {lanecalc::strobe_delay 20.370e-9 21.3702e-9 21e-9 1e-9 0.5e-12} 370.2e-12 1e-16
fails "strobe delay: 0.8 ps apart is not settled" {lanecalc::strobe_delay 20.370e-9 21.3708e-9 21e-9 1e-9 0.5e-12} "*not settled*"
fails "strobe delay: the other way, 0.8 ps early" {lanecalc::strobe_delay 20.3708e-9 21.370e-9 21e-9 1e-9 0.5e-12} "*not settled*"
# across the period's wrap: 999.9 ps after 20 ns, then 0.2 ps after 21 ns (0.3 ps apart)
near "strobe delay: across the wrap" {lanecalc::strobe_delay 20.9999e-9 21.0002e-9 21e-9 1e-9 0.5e-12} 0.2e-12 1e-16
fails "strobe delay: an edge before its reading time" {lanecalc::strobe_delay 20.370e-9 20.9e-9 21e-9 1e-9 0.5e-12} "*not the first*"
fails "strobe delay: an edge a period and more late" {lanecalc::strobe_delay 20.370e-9 22.2e-9 21e-9 1e-9 0.5e-12} "*not the first*"
fails "strobe delay: garbled" {lanecalc::strobe_delay x 21.37e-9 21e-9 1e-9 0.5e-12} "*not a number*"
done
