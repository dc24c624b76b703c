# taps.tcl: the taps bench. Both tap DACs over every code, input-referred (pad minus
# VREF), with gm_deg, the summing loads, the four slicers and the real DACs in place
# (benches/threshold.tcl writes the deck and runs the ngspice session).
#
#   tclsh benches/taps.tcl          (from the project's root; signoff runs it so)
#
# Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_VDDQ.
# A tap's value at code c is half the change of a slicer's threshold, as pad minus VREF,
# between the tap's two signs at that code, on that one slicer, so the slicer's own offset
# cancels and what code 0 leaves shows.
#
# Method. Two runs of clocks a code, each from a fresh operating point (a code change
# kicks the DACs' shared bias lines, which take tens of ns to settle): the h2 DAC at code c
# (the h1 DACs at 0), then the h1 DACs of slicers 0 (even phase) and 2 (odd phase), both
# +h1 slicers, at code c (h2 at 0); slicers 1 and 3's h1 DACs and the four trims at code 0.
# (A first cut kept both taps at code c in one run: the thresholds then reached 0.38 V at
# the pad, beyond gm_deg's linear range, and slicer 0's h2 came out flat above code 20.)
# In a run:
#   - one clock of start-up, its decisions unused;
#   - two segments, each a search on slicer 0 and one on slicer 2 at one sign, one
#     decision a clock: A+ and A- (h2 sign + and -) in the h2 run, B+ and B- (the two h1
#     DACs' signs + and -) in the h1 run; a sign changes 100 ps after an odd sample, and the clocks after
#     a change go unused: one after h2's (its low-swing dynamic driver), three after h1's
#     (its static drive; switched clock by clock, its rail-to-rail steering gates kicked the
#     slicer ports, which took longer than a clock to recover; design notes).
# Both phases so look for thresholds near each other at every clock: a large step of the
# pad just before a sample (as alternating the signs clock by clock gave) kicks VREF
# through gm_deg's input and moved the threshold that followed (h2 at code 32 came out
# 30.7 mV on the slicer sampling 250 ps after an 85 mV step and 38.2 mV on the other). Each search starts at a level
# predicted from the codes already measured (a straight line through the last four), steps
# 0.5 mV away from it and doubles the step until a 0 and a 1 bracket the threshold, then
# halves: done when a 0 and a 1 lie 0.5 mV apart or closer, so a threshold is known to
# +-0.25 mV and a step between codes to +-0.5 mV. A decision is the sign of the slicer's
# regenerating nodes 470 ps after its clock edge (the sign that its latch then takes).
# The codes are run in two ngspice sessions side by side (0 to 31 and 32 to 63), each
# started by this script as a child (tclsh benches/taps.tcl --part K).
# Figures: each tap's least (magnitude at code 0), most (at code 63), largest and smallest
# step, the worse of the two slicers for each (h2 on slicers 0 and 2; h1 on the DACs of
# slicers 0 and 2). Writes taps_table.txt (every threshold) in $SIGNOFF_DIR. On any
# failure it prints no figure and exits 1.

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

namespace eval taps {
    variable ncode 64
    variable res 0.5e-3         ;# bracket width (V at the pad)
    variable maxclk 40          ;# clocks a block at most (twice that for a session's first)
    # first-block guesses (typical corner, design values): tap step at the pad, volts a code
    variable guess_h2 1.4e-3
    variable guess_h1 4.0e-3
}

proc taps::fail {msg} {
    catch {thr::close_session}
    puts stderr "taps: $msg"
    exit 1
}

# The searches of one block. KEYS: A0+ A0- A2+ A2- (h2 on slicers 0, 2), B0+ ... (h1).
proc taps::new_searches {hist c cfirst} {
    variable res; variable guess_h2; variable guess_h1
    set srch {}
    foreach part {A B} guess [list $guess_h2 $guess_h1] {
        foreach sl {0 2} {
            foreach sg {+ -} {
                set k $part$sl$sg
                set h [dict get $hist $k]
                if {[llength $h] == 0} {
                    set p [expr {($sg eq "+" ? 1 : -1) * $c * $guess}]
                    set w [expr {max(2e-3, 0.3 * $c * $guess)}]
                } elseif {[llength $h] == 1} {
                    set p [expr {[lindex $h 0] + ($sg eq "+" ? 1 : -1) * $guess}]
                    set w [expr {max(1e-3, 0.5 * $guess)}]
                } else {
                    set p [thr::predict $h]; set w $res
                }
                dict set srch $k [thr::search_new $p $w $res]
            }
        }
    }
    return $srch
}

proc taps::all_done {srch pat} {
    foreach k [dict keys $srch $pat*] { if {![thr::search_done [dict get $srch $k]]} { return 0 } }
    return 1
}

proc taps::level_of {s} {
    variable res
    if {[thr::search_done $s]} { return [lindex [thr::threshold [dict get $s hist] $res] 0] }
    return [thr::search_next $s]
}

# The signs a clock's plan gives: h2 sign, h1 sign (of slicers 0 and 2's DACs). Plans:
# A and H (h2 sign by the plan, h1 +), B and G (h2 +, h1 sign by the plan); H and G are
# clocks whose decisions are not used.
proc taps::signs_of {plan} {
    lassign $plan part sg
    set b [expr {$sg eq "+" ? 1 : 0}]
    if {$part in {A H}} { return [list $b 1] }
    if {$part in {B G}} { return [list 1 $b] }
    thr::fail "unknown plan '$plan'"
}

proc taps::apply_signs {plan} {
    lassign [taps::signs_of $plan] s2 s1
    thr::set_ctl [dict create h2sg $s2 h2sgb [expr {!$s2}] h1sg0 $s1 h1sg0b [expr {!$s1}] h1sg2 $s1 h1sg2b [expr {!$s1}]]
}

# The segments of a run, in order, and the clocks between them (their decisions unused):
# one after a change of the h2 sign (the low-swing dynamic driver), three after a change
# of the h1 signs (the static drive, whose rail-to-rail gates kick the slicer ports).

# Measures codes CODES; returns a list of rows {c A0+ A0- A2+ A2- B0+ B0- B2+ B2- clocks}.
proc taps::run_codes {codes run} {
    variable maxclk; variable res
    set deck [file join $run taps.sp]
    set f [open $deck w]; puts $f [join [thr::deck "taps bench" {}] \n]; close $f
    thr::open_session $deck $run
    set keys {A0+ A0- A2+ A2- B0+ B0- B2+ B2-}
    set hist {}
    foreach k $keys { dict set hist $k {} }
    set rows {}
    set cfirst [lindex $codes 0]
    foreach c $codes {
      set srch [taps::new_searches $hist $c $cfirst]
      set nclk 0
      # two runs a code, each from a fresh operating point: h2 at code c with the h1 DACs at
      # 0 (segments A+ A-), then the h1 DACs of slicers 0 and 2 at code c with h2 at 0 (B+ B-),
      # so that every threshold stays within gm_deg's linear range
      foreach half {A B} segments [list {A+ A-} {B+ B-}] gaps [list {1} {3}] {
        if {!($c == $cfirst && $half eq "A")} { thr::restart }
        set ch [expr {$half eq "A" ? $c : 0}]
        set c1 [expr {$half eq "B" ? $c : 0}]
        thr::set_ctl [dict merge [thr::code_ctl h2c $ch 6] [thr::code_ctl h10c $c1 6] [thr::code_ctl h12c $c1 6]]
        set lim [expr {$c == $cfirst ? 2 * $maxclk : $maxclk}]
        # the plan of each clock: {part sign}; clock 0 starts up, the first segment from clock 1
        set plan [dict create 0 [list [expr {$half eq "A" ? "H" : "G"}] +]]
        for {set n 1} {$n <= $lim} {incr n} { dict set plan $n [list $half +] }
        set seg 0
        taps::apply_signs [dict get $plan 0]
        set lev [dict create e 0.0 o 0.0]
        set done 0
        for {set n 0} {$n < $lim} {incr n} {
            lassign [dict get $plan $n] part sg
            # even stop: this clock's even decision; the even level for the next clock
            set q [thr::run_to [thr::t_even $n]]
            if {$part in {A B}} {
                set k ${part}0$sg
                set s [dict get $srch $k]
                if {![thr::search_done $s]} { dict set srch $k [thr::search_update $s [dict get $lev e] [lindex $q 0]] }
            }
            lassign [dict get $plan [expr {$n + 1}]] np nsg
            if {$np in {A B}} {
                dict set lev e [taps::level_of [dict get $srch ${np}0$nsg]]
                thr::set_level e [dict get $lev e]
            }
            # 100 ps after the odd edge: the signs of the next clock
            thr::run_to [expr {[thr::t_odd $n] - $thr::tread + 100e-12}]
            taps::apply_signs [dict get $plan [expr {$n + 1}]]
            # odd stop: this clock's odd decision; the odd level for the next clock
            set q [thr::run_to [thr::t_odd $n]]
            if {$part in {A B}} {
                set k ${part}2$sg
                set s [dict get $srch $k]
                if {![thr::search_done $s]} { dict set srch $k [thr::search_update $s [dict get $lev o] [lindex $q 2]] }
            }
            set cur [lindex $segments $seg]
            if {"$part$sg" eq $cur && [taps::all_done $srch [string index $cur 0]?[string index $cur 1]]} {
                incr seg
                if {$seg == [llength $segments]} { set done 1; break }
                # the next clock keeps this segment's signs (already set): a gap; then the
                # gap's other clocks at the next segment's signs, then the next segment
                set nxt [lindex $segments $seg]
                set np [string index $nxt 0]; set nsg [string index $nxt 1]
                set g [lindex $gaps [expr {$seg - 1}]]
                dict set plan [expr {$n + 1}] [list [expr {$part eq "A" ? "H" : "G"}] $sg]
                for {set m 2} {$m <= $g} {incr m} { dict set plan [expr {$n + $m}] [list [expr {$np eq "A" ? "H" : "G"}] $nsg] }
                for {set m [expr {$g + 1}]} {$n + $m <= $lim} {incr m} { dict set plan [expr {$n + $m}] [list $np $nsg] }
            }
            lassign [dict get $plan [expr {$n + 1}]] np nsg
            if {$np in {A B}} {
                dict set lev o [taps::level_of [dict get $srch ${np}2$nsg]]
                thr::set_level o [dict get $lev o]
            }
        }
        if {!$done} {
            set st {}
            dict for {k v} $srch { lappend st "$k: [lrange [dict get $v hist] end-5 end]" }
            thr::fail "code $c: the searches did not finish in $lim clocks ([join $st {; }])"
        }
        incr nclk [expr {$n + 1}]
      }
        set row [list $c]
        foreach k $keys {
            lassign [thr::threshold [dict get [dict get $srch $k] hist] $res] th
            dict lappend hist $k $th
            lappend row $th
        }
        lappend row $nclk
        lappend rows $row
    }
    thr::close_session
    return $rows
}

# A child: measures its half of the codes and writes the rows to part<K>.txt.
proc taps::child {k} {
    variable ncode
    set dir [thr::env SIGNOFF_DIR]
    set half [expr {$ncode / 2}]
    set codes {}
    for {set c [expr {$k * $half}]} {$c < ($k + 1) * $half} {incr c} { lappend codes $c }
    set run [file join $dir part$k]
    file mkdir $run
    set rows [taps::run_codes $codes $run]
    set f [open [file join $dir part$k.txt] w]
    foreach r $rows { puts $f $r }
    close $f
}

proc taps::read_part {file} {
    if {![file readable $file]} { thr::fail "missing $file" }
    set f [open $file r]; set rows {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 10} { close $f; thr::fail "garbled row in $file: $line" }
        foreach v $line { if {![string is double -strict $v]} { close $f; thr::fail "garbled row in $file: $line" } }
        lappend rows $line
    }
    close $f
    return $rows
}

# The figures from the rows of every code (in order): the worse of the two slicers for each.
# Returns {h1 {least most step least_step} h2 {...}}.
proc taps::figures {rows} {
    variable ncode
    if {[llength $rows] != $ncode} { thr::fail "[llength $rows] codes measured, not $ncode" }
    set i 0
    foreach r $rows { if {[lindex $r 0] != $i} { thr::fail "code [lindex $r 0] where $i was expected" }; incr i }
    set out {}
    foreach tap {h2 h1} cols {{1 2 3 4} {5 6 7 8}} {
        set figs {}
        foreach {cp cm} $cols {
            set vals [lmap r $rows { thr::tap_value [lindex $r $cp] [lindex $r $cm] }]
            lassign [thr::tap_figures $vals] least most step lstep
            lappend figs [list [expr {abs($least)}] $most $step $lstep]
        }
        lassign $figs a b
        dict set out $tap [list [expr {max([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
            [expr {max([lindex $a 2], [lindex $b 2])}] [expr {min([lindex $a 3], [lindex $b 3])}]]
    }
    return $out
}

proc taps::main {} {
    global argv
    set dir [thr::env SIGNOFF_DIR]
    file mkdir $dir
    # the two halves side by side, each a child process of this script
    set kids {}
    foreach k {0 1} {
        file delete [file join $dir part$k.txt]
        set log [file join $dir part$k.log]
        set ch [open [list | tclsh [info script] --part $k >& $log] w]
        lappend kids [list $ch $log]
    }
    set errs {}
    foreach kid $kids {
        lassign $kid ch log
        fconfigure $ch -blocking 1
        if {[catch {close $ch} m]} {
            set f [open $log r]; set t [read $f]; close $f
            lappend errs "[file tail $log]: [string trim [lindex [split [string trim $t] \n] end]]"
        }
    }
    if {[llength $errs]} { thr::fail [join $errs "; "] }
    set rows [concat [taps::read_part [file join $dir part0.txt]] [taps::read_part [file join $dir part1.txt]]]
    set f [open [file join $dir taps_table.txt] w]
    puts $f "# written by benches/taps.tcl, corner [thr::env SIGNOFF_CORNER]: code; thresholds (V, pad minus VREF): slicer 0 at h2 +, h2 -;"
    puts $f "# slicer 2 at h2 +, h2 -; slicer 0 at h1 +, h1 -; slicer 2 at h1 +, h1 -; clocks in the block; then h2 on slicers 0 and 2, h1 on DACs 0 and 2 (V)"
    set nclk 0
    foreach r $rows {
        incr nclk [lindex $r 9]
        puts $f "$r [thr::tap_value [lindex $r 1] [lindex $r 2]] [thr::tap_value [lindex $r 3] [lindex $r 4]] [thr::tap_value [lindex $r 5] [lindex $r 6]] [thr::tap_value [lindex $r 7] [lindex $r 8]]"
    }
    close $f
    puts "taps: $nclk clocks in 64 blocks (two sessions side by side); threshold resolution +-[format %.3f [expr {$taps::res / 2 * 1e3}]] mV at the pad"
    return [taps::figures $rows]
}

# (a script that sets ::thr_no_main first gets the procs alone, for tests and development)
if {[info exists ::thr_no_main]} return
if {[lindex $argv 0] eq "--part"} {
    if {[catch {taps::child [lindex $argv 1]} r]} { taps::fail $r }
    exit 0
}
if {[catch {taps::main} r]} { taps::fail $r }
foreach tap {h1 h2} {
    lassign [dict get $r $tap] least most step lstep
    puts "${tap}_least_mv = [format %.3f [expr {$least * 1e3}]]"
    puts "${tap}_most_mv = [format %.3f [expr {$most * 1e3}]]"
    puts "${tap}_step_mv = [format %.3f [expr {$step * 1e3}]]"
    puts "${tap}_least_step_mv = [format %.3f [expr {$lstep * 1e3}]]"
}
