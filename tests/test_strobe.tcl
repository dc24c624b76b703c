# test_strobe.tcl: known answers for the strobe bench's measurements (benches/strobe.tcl):
# the unwrap of delays taken modulo the clock period, the range and step figures, the pairing
# of DQS and clke edges; and the bench's failure when an input is missing.
#   tclsh tests/test_strobe.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
source [file join $root benches strobe.tcl]

set T 1e-9
# --- unwrap: a line of 15 ps a code from 960 ps crosses the period at code 3
set line {}
for {set k 0} {$k < 64} {incr k} { lappend line [expr {960e-12 + 15e-12 * $k}] }
set ph [lmap x $line {strobe::phase $x $T}]
check "phase wraps past the period" {format %.1f [expr {[lindex $ph 3] * 1e12}]} 5.0
set u [strobe::unwrap $ph $T]
near "unwrapped delay at code 63" {lindex $u end} [expr {960e-12 + 63 * 15e-12}] 1e-15
near "range of the line" {lindex [strobe::figures $u] 0} 945e-12 1e-15
near "largest step of the line" {lindex [strobe::figures $u] 1} 15e-12 1e-16
near "smallest step of the line" {lindex [strobe::figures $u] 2} 15e-12 1e-16
# a delay line that spans more than a period (the slow corner): 25 ps a code from 700 ps
set long {}
for {set k 0} {$k < 64} {incr k} { lappend long [strobe::phase [expr {700e-12 + 25e-12 * $k}] $T] }
near "range beyond one period" {lindex [strobe::figures [strobe::unwrap $long $T]] 0} 1575e-12 1e-15
# falling delays unwrap downward (a swapped code order shows as a negative range)
set down [lreverse $ph]
near "falling delays give a negative range" {lindex [strobe::figures [strobe::unwrap $down $T]] 0} -945e-12 1e-15
near "falling delays: smallest step negative" {lindex [strobe::figures [strobe::unwrap $down $T]] 2} -15e-12 1e-16

# --- figures: unequal steps, the largest and the smallest early and late
near "largest step, first" {lindex [strobe::figures {0 30e-12 40e-12 50e-12 50e-12}] 1} 30e-12 1e-16
near "largest step, last" {lindex [strobe::figures {0 10e-12 20e-12 20e-12 50e-12}] 1} 30e-12 1e-16
near "smallest step, first" {lindex [strobe::figures {0 -2e-12 10e-12 20e-12 30e-12}] 2} -2e-12 1e-16
near "smallest step, last" {lindex [strobe::figures {0 10e-12 20e-12 30e-12 28e-12}] 2} -2e-12 1e-16
near "range, code 63 less code 0" {lindex [strobe::figures {100e-12 110e-12 130e-12}] 0} 30e-12 1e-16

# --- garbled or missing input
fails "unwrap: one delay" {strobe::unwrap {0.5e-9} $T} "*at least two*"
fails "unwrap: not a number" {strobe::unwrap {0.1e-9 abc 0.2e-9} $T} "*not a number*"
fails "unwrap: a delay beyond the period" {strobe::unwrap {0.1e-9 1.2e-9} $T} "*outside one period*"
fails "unwrap: a negative delay" {strobe::unwrap {0.1e-9 -0.1e-9} $T} "*outside one period*"
fails "unwrap: ambiguous step" {strobe::unwrap {0.1e-9 0.45e-9} $T} "*quarter period*"
fails "unwrap: no period" {strobe::unwrap {0.1e-9 0.2e-9} 0} "*positive*"
fails "figures: empty" {strobe::figures {}} "*at least two*"
fails "figures: garbled" {strobe::figures {1e-12 x}} "*not a number*"

# --- pairing of edges: DQS edges every ns from 0.13 ns, clke 2.2 ns later (the first 40 ps late)
set src {}; set clk {}
for {set k 0} {$k < 12} {incr k} { lappend src [expr {0.13e-9 + $k * 1e-9}] }
for {set k 0} {$k < 9} {incr k} { lappend clk [expr {[lindex $src $k] + 2.2e-9 + ($k == 0 ? 40e-12 : 0)}] }
set dl [strobe::pair_edges $src $clk $T]
check "one delay per clke edge" {llength $dl} 9
near "first edge late" {lindex $dl 0} 2.24e-9 1e-15
near "later edges" {lindex $dl 5} 2.2e-9 1e-15
fails "a lost clke edge" {strobe::pair_edges $src [lreplace $clk 4 4] $T} "*not one period*"
fails "a clke edge before the strobe" {strobe::pair_edges $src [linsert $clk 0 0.05e-9] $T} "*before the first DQS edge*"
fails "no clke edge" {strobe::pair_edges $src {} $T} "*no DQS or no clke*"

# --- the DRAM edge: a linear ramp of 60 ps 0-100 % (two edges; the second is measured)
set t {}; set v {}
foreach {a b} {0 0  100e-12 0  160e-12 1.2  600e-12 1.2  660e-12 0  1100e-12 0  1160e-12 1.2  1500e-12 1.2} { lappend t $a; lappend v $b }
set ts {}; set vs {}
for {set i 0} {$i <= 1500} {incr i} { set x [expr {$i * 1e-12}]; lappend ts $x; lappend vs [lindex [meas::at $t $v [list $x]] 0] }
near "10-90 % of a 60 ps ramp" {strobe::edge_times $ts $vs 0.12 1.08 1} 48e-12 1e-14
near "1-99 % of a 60 ps ramp" {expr {[strobe::edge_times $ts $vs 0.012 1.188 1] / 0.98}} 60e-12 1e-14
fails "no such edge" {strobe::edge_times $ts $vs 0.12 1.08 2} "*no rising edge 2*"

# --- the clocks' shape (strobe::clock_shape): trapezoids on a 0.5 ps grid, 1 ns period.
# A clock that rises from LO to HI in TRR from T0 + k ns, holds HI to half a period, falls in TRF.
proc trap {x t0 lo hi trr trf} {
    if {$x < $t0} { return $lo }
    set p [expr {fmod($x - $t0, 1e-9)}]
    if {$p < $trr} { return [expr {$lo + ($hi - $lo) * $p / $trr}] }
    if {$p < 0.5e-9} { return $hi }
    if {$p < 0.5e-9 + $trf} { return [expr {$hi - ($hi - $lo) * ($p - 0.5e-9) / $trf}] }
    return $lo
}
# clke from 0.2 ns, clko DO later than half a period after it; each {lo hi trr trf}
proc clocks {e o do} {
    set t {}; set ve {}; set vo {}
    for {set i 0} {$i <= 16000} {incr i} {
        set x [expr {$i * 0.5e-12}]
        lappend t $x
        lappend ve [trap $x 0.2e-9 {*}$e]
        lappend vo [trap $x [expr {0.7e-9 + $do}] {*}$o]
    }
    return [list $t $ve $vo]
}
set full {0 1.2 100e-12 100e-12}
lassign [clocks $full $full 0] t ve vo
set sh [strobe::clock_shape $t $ve $vo 1.2 1e-9 2e-9 7.9e-9]
near "shape: full swing" {lindex $sh 0} 1.0 1e-9
near "shape: a 100 ps ramp is 60 ps from 20 to 80 %" {lindex $sh 1} 60e-12 0.05e-12
near "shape: clko half a period after clke" {lindex $sh 2} 0 0.05e-12
lassign [clocks $full $full 40e-12] t ve vo
near "shape: clko 540 ps after clke" {lindex [strobe::clock_shape $t $ve $vo 1.2 1e-9 2e-9 7.9e-9] 2} 40e-12 0.05e-12
lassign [clocks $full $full -40e-12] t ve vo
near "shape: clko 460 ps after clke (the sign)" {lindex [strobe::clock_shape $t $ve $vo 1.2 1e-9 2e-9 7.9e-9] 2} -40e-12 0.05e-12
# a low swing: 0 to 0.94 V on 1.14 V (82.46 %), on either clock; its ramp of 100 ps crosses
# 20 % and 80 % of 1.14 V at 24.26 and 97.02 ps (72.77 ps)
set part {0 0.94 100e-12 100e-12}
lassign [clocks $part {0 1.14 100e-12 100e-12} 0] t ve vo
set sh [strobe::clock_shape $t $ve $vo 1.14 1e-9 2e-9 7.9e-9]
near "shape: clke's low swing" {lindex $sh 0} [expr {0.94 / 1.14}] 1e-9
near "shape: clke's low swing, its 20-80 % time" {lindex $sh 1} 72.77e-12 0.05e-12
lassign [clocks {0 1.14 100e-12 100e-12} $part 0] t ve vo
near "shape: clko's low swing" {lindex [strobe::clock_shape $t $ve $vo 1.14 1e-9 2e-9 7.9e-9] 0} [expr {0.94 / 1.14}] 1e-9
lassign [clocks {0.15 1.14 100e-12 100e-12} {0 1.14 100e-12 100e-12} 0] t ve vo
near "shape: a low that does not reach 0" {lindex [strobe::clock_shape $t $ve $vo 1.14 1e-9 2e-9 7.9e-9] 0} [expr {0.99 / 1.14}] 1e-9
# the slowest edge, on either clock and either direction
lassign [clocks {0 1.2 100e-12 100e-12} {0 1.2 200e-12 100e-12} 0] t ve vo
near "shape: clko's slow rise" {lindex [strobe::clock_shape $t $ve $vo 1.2 1e-9 2e-9 7.9e-9] 1} 120e-12 0.05e-12
lassign [clocks {0 1.2 100e-12 200e-12} {0 1.2 100e-12 100e-12} 0] t ve vo
near "shape: clke's slow fall" {lindex [strobe::clock_shape $t $ve $vo 1.2 1e-9 2e-9 7.9e-9] 1} 120e-12 0.05e-12
# an edge that stops at 70 %: no 20-80 % time
lassign [clocks {0 0.84 100e-12 100e-12} $full 0] t ve vo
check "shape: an edge that stops at 70 % has no 20-80 % time" {lindex [strobe::clock_shape $t $ve $vo 1.2 1e-9 2e-9 7.9e-9] 1} ""
# the lag farthest from half a period, early or late, either order
lassign [clocks $full $full 5e-12] t ve vo
set vo2 {}; set vo3 {}
foreach x $t y $vo {
    lappend vo2 [expr {$x > 4.6e-9 && $x < 5.2e-9 ? [trap $x [expr {0.7e-9 + 30e-12}] {*}$full] : $y}]
    lappend vo3 [expr {$x > 4.6e-9 && $x < 5.2e-9 ? [trap $x [expr {0.7e-9 - 30e-12}] {*}$full] : $y}]
}
near "shape: one late clko edge among +5 ps ones" {lindex [strobe::clock_shape $t $ve $vo2 1.2 1e-9 2e-9 7.9e-9] 2} 30e-12 0.05e-12
near "shape: one early clko edge among +5 ps ones" {lindex [strobe::clock_shape $t $ve $vo3 1.2 1e-9 2e-9 7.9e-9] 2} -30e-12 0.05e-12
# garbled or missing input
fails "shape: a garbled sample" {strobe::clock_shape {0 1e-9 2e-9} {0 x 1} {1 0 1} 1.2 1e-9 0 2e-9} "*not a number*"
fails "shape: an empty window" {strobe::clock_shape $t $ve $vo 1.2 1e-9 3e-9 3e-9} "*empty*"
fails "shape: no sample in the window" {strobe::clock_shape $t $ve $vo 1.2 1e-9 9e-9 10e-9} "*fewer than two samples*"
fails "shape: no clko edge" {strobe::clock_shape $t $ve [lrepeat [llength $t] 0.0] 1.2 1e-9 2e-9 7.9e-9} "*no clke rising edge with a clko*"
fails "shape: no supply" {strobe::clock_shape $t $ve $vo 0 1e-9 2e-9 7.9e-9} "*vdd must be a positive*"
fails "shape: no period" {strobe::clock_shape $t $ve $vo 1.2 {} 2e-9 7.9e-9} "*period must be a positive*"

# --- the printed figures from the two settle runs' shapes (strobe::clock_figures): the smaller swing
# and the farthest lag, whichever code has them, in % and ps
proc figs {shapes} { lindex [strobe::clock_figures $shapes 1e-9] 1 }
check "figures: both lines, once each, in order" {figs {0 {1.03 60e-12 8e-12} 63 {1.02 61e-12 -12e-12}}} {{clk_swing_pct = 102.00} {clko_lag_err_ps = 12.00}}
check "figures: the smaller swing at code 0" {lindex [figs {0 {0.82 60e-12 1e-12} 63 {1.03 60e-12 1e-12}}] 0} "clk_swing_pct = 82.00"
check "figures: the smaller swing at code 63" {lindex [figs {0 {1.03 60e-12 1e-12} 63 {0.82 60e-12 1e-12}}] 0} "clk_swing_pct = 82.00"
check "figures: the farther lag early (negative) at code 0" {lindex [figs {0 {1.0 60e-12 -25e-12} 63 {1.0 60e-12 11e-12}}] 1} "clko_lag_err_ps = 25.00"
check "figures: the farther lag late at code 63" {lindex [figs {0 {1.0 60e-12 -11e-12} 63 {1.0 60e-12 25.71e-12}}] 1} "clko_lag_err_ps = 25.71"
check "figures: a code's line gives clko's place after clke in ps" {string match "*clko rising 525.7 ps after clke*" [lindex [strobe::clock_figures {63 {1.0 89e-12 25.7e-12}} 1e-9] 0 0]} 1
check "figures: a code with no 20-80 % time says so" {string match "*no 20-80 % edge time*" [lindex [strobe::clock_figures {0 {0.7 {} 1e-12}} 1e-9] 0 0]} 1
fails "figures: no shape" {strobe::clock_figures {} 1e-9} "*no shape*"
fails "figures: a shape of two values" {strobe::clock_figures {0 {1.0 1e-12}} 1e-9} "*not {swing rise lag}*"
fails "figures: a garbled swing" {strobe::clock_figures {0 {x 60e-12 1e-12}} 1e-9} "*not a number*"

# --- the byte's other seven DQ bits on the clocks (strobe::byte_lines), from the corner's equivalent
set env(SIGNOFF_CORNER) slow_1p14V_105C
check "byte: seven bits' MIM on clke at slow" {lindex [strobe::byte_lines] 1} "xclbe clke 0 cap_cmim w=7.5u l=7.5u m=7"
check "byte: seven bits' MIM on clko at slow" {lindex [strobe::byte_lines] 2} "xclbo clko 0 cap_cmim w=7.5u l=7.5u m=7"
check "byte: a corner without the equivalent fails" {
    set rc [catch {exec tclsh << "source [file join $root benches strobe.tcl]; set env(SIGNOFF_CORNER) nosuch_corner; strobe::byte_lines" 2>@1} out]
    list $rc [string match "*no clock-load equivalent for corner nosuch_corner*" $out]
} {1 1}

# --- the decks: the seven bits on the clock nets, and before the 0 V sources where the real bit's
# charge is measured (strobe::deck_lines)
set dk [file join $root build tests strobe_decks]
file mkdir $dk
set f [open $dk/empty.spice w]; puts $f "* empty"; close $f
set env(SIGNOFF_HEADER) $dk/empty.spice; set env(SIGNOFF_NETLIST) $dk/empty.spice
set env(SIGNOFF_VDDQ) 1.14; set env(SIGNOFF_CORNER) slow_1p14V_105C
set lm [strobe::deck_lines "test" mim 4]
set lq [strobe::deck_lines "test" dqbit 4]
check "deck mim: the seven bits on clke and clko" {list [expr {"xclbe clke 0 cap_cmim w=7.5u l=7.5u m=7" in $lm}] [expr {"xclbo clko 0 cap_cmim w=7.5u l=7.5u m=7" in $lm}]} {1 1}
check "deck dqbit: the seven bits before the 0 V sources, none on the measured side" {list [expr {"xclbe clke_p 0 cap_cmim w=7.5u l=7.5u m=7" in $lq}] [expr {"xclbo clko_p 0 cap_cmim w=7.5u l=7.5u m=7" in $lq}] [llength [lsearch -all -glob $lq "xclb* clk? *"]]} {1 1 0}

# --- the bench: a missing input fails with exit 1 and prints no figure
set dir [file join $root build tests strobe_inputs]
file delete -force $dir
file mkdir $dir
proc run_strobe {header netlist rundir} {
    global env root
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) $rundir
    set env(SIGNOFF_CORNER) typ_1p20V_25C
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_VDDQ) 1.2
    set rc [catch {exec tclsh [file join $root benches strobe.tcl] 2>@1} out]
    return [list [expr {$rc ? 1 : 0}] [regexp -all -line {^\s*(range_ps|step_ps|least_step_ps)\s*=} $out]]
}
set f [open $dir/netlist.spice w]; puts $f "* empty"; close $f
check "missing header: exit 1, no figure" {run_strobe $dir/none.spice $dir/netlist.spice $dir/run1} {1 0}
check "missing netlist: exit 1, no figure" {run_strobe $dir/netlist.spice $dir/none.spice $dir/run2} {1 0}
check "corner without a clock-load equivalent: exit 1, no figure" {
    set env(SIGNOFF_HEADER) $dir/netlist.spice
    set env(SIGNOFF_NETLIST) $dir/netlist.spice
    set env(SIGNOFF_CORNER) nosuch_corner
    set rc [catch {exec tclsh [file join $root benches strobe.tcl] 2>@1} out]
    list [expr {$rc ? 1 : 0}] [regexp -all -line {^\s*range_ps\s*=} $out] [string match "*no clock-load equivalent*" $out]
} {1 0 1}
done
