# taps.tcl: the taps bench. Both tap DACs over every code, input-referred (pad minus
# VREF), with gm_deg, the summing loads, the four slicers and the real DACs in place
# (benches/threshold.tcl writes the deck and runs the ngspice session).
#
#   tclsh benches/taps.tcl          (from the project's root; signoff runs it so)
#   TAPS_SCATTER=C tclsh benches/taps.tcl   (development: code C measured again from
#                                   several ramp starts, to show the scatter that is left)
#
# Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_VDDQ.
# A tap's value at code c is half the change of a slicer's threshold, as pad minus VREF,
# between the tap's two signs at that code, on that one slicer (the other tap's sign held),
# so the slicer's own offset cancels and what code 0 leaves shows.
#
# Decision history. A slicer's threshold moves with the decisions just before it: its own
# previous decision (1 ns before) and the other phase's last one (0.5 ns before) each lift
# it by about 4 to 5.5 mV at the pad after a 1 (typical, code 0); decisions 1.5 ns back and
# the pad's level 0.5 ns back do not move it (design notes). Every threshold here is taken
# after 0s: from a ramp (thr::finder_*) whose counted decisions each follow a decision 0 of
# the same slicer and a decision 0 of the other phase's measured slicer. The ramp rises
# 0.5 mV a clock from 0.75 mV below a prediction (a straight line through the codes
# already measured; coarser stages of 8 and 2 mV at a session's first codes); the first 1
# right above a counted 0 gives the threshold, +-0.25 mV (so a step between codes is known
# to +-0.5 mV). A measured slicer parks 15 mV below its ramp (decision 0) after any 1 and
# once its threshold is found, so the other phase's ramp goes on after 0s.
#
# Codes. One run (fresh operating point: a code change kicks the DACs' shared bias lines
# for tens of ns) a code c and h1 sign: the h2 DAC at code c, the h1 DACs of slicers 0 and
# 2 (the +h1 slicers, even and odd phase, the two measured) at code 63 - c, so that no
# threshold lies beyond about the h1 tap's full scale at the pad (h1 and h2 both at one
# code put thresholds at 0.38 V, beyond gm_deg's linear range). Three thresholds a slicer:
#   PP  h1 sign + (threshold up), h2 sign + (threshold up)
#   PM  h1 +, h2 - (the same run: the h2 sign changes 100 ps after an odd sample, one
#       parked clock; its dynamic driver settles in 149 ps)
#   MP  h1 -, h2 + (a second run)
# h2(c) = (PP - PM) / 2 and h1(63 - c) = (PP - MP) / 2, each on one slicer. So h1 at code 63
# is measured with h2 at code 0, and h2 at 63 with h1 at 0. Slicers 1 and 3 (the -h1
# slicers, not measured) keep their h1 DACs at code 63 with the sign that raises their
# thresholds and their trims at the most negative value (also up) in every run, so their
# thresholds lie above every measured level and their decisions stay 0 (checked at every
# clock), the same beside both h1 signs of the measured slicers. (The first full sweeps, of
# 2026-12-19, gave slicers 1 and 3 dq_bit's one h1 sign, so that they decided 1 in the h1 +
# runs and 0 in the h1 - runs: that lifted every h1 value by about 7 mV, 7.2 mV at code 0
# where 0.25 mV is the value with the far slicers held alike; see the report.) The four
# trims of the measured slicers at code 0.
# A decision is the sign of the slicer's regenerating nodes 470 ps after its clock edge.
# Figures: each tap's least (magnitude at code 0), most (at code 63), largest and smallest
# step, the worse of the two slicers for each. Writes taps_table.txt (every threshold) in
# $SIGNOFF_DIR. On any failure it prints no figure and exits 1.
# Cost (2026-12-19, schematic, one session): 1123 to 1241 clocks and 72 to 80 CPU minutes a
# corner (docs/attempts/taps-cost.md); TAPS_PARTS=2 or 4 splits the codes over sessions side
# by side (each part's first code takes the coarse stages, about 60 clocks).

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

namespace eval taps {
    variable ncode 64
    variable delta 0.5e-3       ;# the ramp's last step (V at the pad a clock)
    variable start 1.0e-3       ;# the ramp starts this far below the prediction
    variable park 15e-3         ;# a parked slicer's level below its ramp
    variable nparts 1           ;# sessions side by side ($TAPS_PARTS)
    # first-code guesses (typical corner, design values): tap steps at the pad, volts a code
    variable guess_h2 1.1e-3
    variable guess_h1 2.8e-3
    variable keys {PP0 PM0 MP0 PP2 PM2 MP2}
}
# the first clock edge 0.3 ns after the operating point (the deck starts in reset)
set thr::t0 0.3e-9

proc taps::fail {msg} {
    catch {thr::close_session}
    puts stderr "taps: $msg"
    exit 1
}

# The finder for series KEY (PP0 ...) at the next code, from the thresholds HIST of that
# series at the codes before (in order) and the code C.
proc taps::finder_for {key hist c} {
    variable delta; variable start; variable guess_h1; variable guess_h2
    set kind [string range $key 0 1]
    set n [llength $hist]
    if {$n == 0} {
        # h1 at code 63 - c, h2 at code c
        set a [expr {$guess_h1 * (63 - $c)}]
        set b [expr {$guess_h2 * $c}]
        set p [dict get [dict create PP [expr {$a + $b}] PM [expr {$a - $b}] MP [expr {-$a + $b}]] $kind]
        return [thr::finder_new $p [list 8e-3 2e-3 $delta] 48e-3 120]
    }
    if {$n == 1} {
        set s [dict get [dict create PP [expr {-$guess_h1 + $guess_h2}] PM [expr {-$guess_h1 - $guess_h2}] MP [expr {$guess_h1 + $guess_h2}]] $kind]
        return [thr::finder_new [expr {[lindex $hist 0] + $s}] [list 2e-3 $delta] 4e-3 60]
    }
    return [thr::finder_new [thr::predict $hist] [list $delta] $start 60]
}

# The park level of a phase: below its finder's next level.
proc taps::park_level {f} {
    variable park
    return [expr {[thr::finder_level $f] - $park}]
}

# The controls of one run: h2 at code C with sign H2S, h1 DACs 0 and 2 at 63 - C with the
# sign H1S (1: slicers 0 and 2 up); slicers 1 and 3 (not measured) with their h1 DACs at code
# 63 and the sign that raises their thresholds (sg = 0: jkn) and their trims at the most
# negative value (also up), the same in every run, so that both h1 signs of the measured
# slicers are taken beside the same far slicers (their decisions 0, their port currents on the
# same side).
proc taps::controls {c h1s h2s} {
    set d [thr::code_ctl h2c $c 6]
    foreach k {0 2} { set d [dict merge $d [thr::code_ctl h1${k}c [expr {63 - $c}] 6]] }
    foreach k {1 3} { set d [dict merge $d [thr::code_ctl h1${k}c 63 6] [thr::code_ctl t${k}c 31 5]]; dict set d t${k}s 0 }
    foreach k {0 2} { dict set d h1sg$k $h1s; dict set d h1sg${k}b [expr {!$h1s}] }
    foreach k {1 3} { dict set d h1sg$k 0; dict set d h1sg${k}b 1 }
    dict set d h2sg $h2s; dict set d h2sgb [expr {!$h2s}]
    return $d
}

# One run from a fresh operating point: code C, h1 sign H1S, segments SEGS (a list of
# {key h2sign}, e.g. {{PP 1} {PM 0}}), finders FIND (dict key -> {finder slicer 0, finder
# slicer 2} for each segment's key). Returns {dict key -> {threshold0 threshold2} clocks}.
proc taps::run {c h1s segs find} {
    variable sess_fresh
    if {!$sess_fresh} { thr::restart }
    set sess_fresh 0
    set far 0
    set seg 0
    lassign [lindex $segs 0] key h2s
    thr::set_ctl [taps::controls $c $h1s $h2s]
    lassign [dict get $find $key] fe fo
    # clock 0: both phases parked (no decision before it), at the lower of the two levels
    # (the first even sample still sees the odd level)
    set lv [expr {min([taps::park_level $fe], [taps::park_level $fo])}]
    thr::set_level e $lv; thr::set_level o $lv
    set we park; set wo park
    set pe {}; set po {}
    set switch_at -1
    set out {}
    set lim [expr {[dict get $fe maxn] + [dict get $fo maxn] + 40}]
    for {set n 0} {$n < $lim} {incr n} {
        set q [thr::run_to [thr::t_even $n]]
        set d0 [lindex $q 0]
        if {$n >= 1 && [lindex $q 1] != $far} { thr::fail "code $c $key: slicer 1 decided [lindex $q 1] at clock $n, not $far (its threshold is not far)" }
        set fe [thr::finder_update $fe $we $d0 [thr::valid_history $pe $po]]
        set pe $d0
        # the even level of the next clock
        if {$switch_at == $n + 1} { set we park } else { set we [thr::finder_want $fe] }
        if {$we eq "park"} { set lv [taps::park_level $fe] } else { set lv $we }
        thr::set_level e $lv
        if {$switch_at == $n} {
            # 100 ps after the odd edge: the next segment's h2 sign
            thr::run_to [expr {[thr::t_odd $n] - $thr::tread + 100e-12}]
            thr::set_ctl [dict create h2sg $h2s h2sgb [expr {!$h2s}]]
        }
        set q [thr::run_to [thr::t_odd $n]]
        set d2 [lindex $q 2]
        if {$n >= 1 && [lindex $q 3] != $far} { thr::fail "code $c $key: slicer 3 decided [lindex $q 3] at clock $n, not $far (its threshold is not far)" }
        set fo [thr::finder_update $fo $wo $d2 [thr::valid_history $po $pe]]
        set po $d2
        if {$switch_at < $n && [thr::finder_done $fe] && [thr::finder_done $fo]} {
            dict set out $key [list [lindex [thr::finder_result $fe] 0] [lindex [thr::finder_result $fo] 0]]
            incr seg
            if {$seg == [llength $segs]} break
            # the next segment: one clock parked (both phases below the new ramps), with the
            # h2 sign changed 100 ps after its odd sample
            lassign [lindex $segs $seg] key h2s
            lassign [dict get $find $key] fe fo
            set switch_at [expr {$n + 1}]
            # (the even level of that clock is already set: the old ramp's park, below the
            # old threshold, which the even sample still sees)
            set we park
        }
        if {$switch_at == $n + 1} { set wo park } else { set wo [thr::finder_want $fo] }
        if {$wo eq "park"} { set lv [taps::park_level $fo] } else { set lv $wo }
        thr::set_level o $lv
    }
    if {$seg < [llength $segs]} {
        thr::fail "code $c $key: the ramps did not finish in $lim clocks (slicer 0: [lrange [dict get $fe hist] end-5 end]; slicer 2: [lrange [dict get $fo hist] end-5 end])"
    }
    return [list $out [expr {$n + 1}]]
}

# Measures code C; HIST: dict key -> thresholds at the codes before. Returns the row
# {c PP0 PM0 MP0 PP2 PM2 MP2 clocks}.
proc taps::measure_code {c hist} {
    set find {}
    foreach kind {PP PM MP} {
        dict set find $kind [list [taps::finder_for ${kind}0 [dict get $hist ${kind}0] $c] [taps::finder_for ${kind}2 [dict get $hist ${kind}2] $c]]
    }
    lassign [taps::run $c 1 {{PP 1} {PM 0}} $find] r1 n1
    lassign [taps::run $c 0 {{MP 1}} $find] r2 n2
    set r [dict merge $r1 $r2]
    set row [list $c]
    foreach sl {0 1} { foreach kind {PP PM MP} { lappend row [lindex [dict get $r $kind] $sl] } }
    lappend row [expr {$n1 + $n2}]
    return $row
}

proc taps::empty_hist {} {
    variable keys
    set h {}
    foreach k $keys { dict set h $k {} }
    return $h
}

proc taps::add_row {hist row} {
    variable keys
    foreach k $keys v [lrange $row 1 6] { dict lappend hist $k $v }
    return $hist
}

# Measures codes CODES (in order) in one session in RUN; returns the rows.
proc taps::run_codes {codes run} {
    variable sess_fresh
    set deck [file join $run taps.sp]
    set f [open $deck w]; puts $f [join [thr::deck "taps bench" {}] \n]; close $f
    thr::open_session $deck $run
    set sess_fresh 1
    set hist [taps::empty_hist]
    set rows {}
    foreach c $codes {
        set row [taps::measure_code $c $hist]
        set hist [taps::add_row $hist $row]
        lappend rows $row
    }
    thr::close_session
    return $rows
}

# Development: the scatter that is left. Codes C-3 .. C for the predictions, then code C
# again from ramp starts 0.75 (as in the bench), 1.25, 2.25 mV below the prediction (the
# same 0.5 mV grid, other decision sequences) and 0.75 mV above it (the ramp starts too
# high and jumps). Writes scatter.txt.
proc taps::scatter {c} {
    variable start
    set dir [thr::env SIGNOFF_DIR]
    set run [file join $dir scatter]; file mkdir $run
    set deck [file join $run taps.sp]
    set f [open $deck w]; puts $f [join [thr::deck "taps bench, scatter" {}] \n]; close $f
    thr::open_session $deck $run
    variable sess_fresh 1
    set hist [taps::empty_hist]
    for {set k [expr {$c - 3}]} {$k <= $c} {incr k} { set hist [taps::add_row $hist [taps::measure_code $k $hist]] }
    set hist0 {}
    dict for {k v} $hist { dict set hist0 $k [lrange $v 0 end-1] }
    set out {}
    foreach s {0.75e-3 1.25e-3 2.25e-3 -0.75e-3} {
        set start $s
        lappend out [list $s {*}[taps::measure_code $c $hist0]]
    }
    thr::close_session
    set g [open [file join $dir scatter.txt] w]
    puts $g "# code $c measured again; ramp start below the prediction (V), code, PP0 PM0 MP0 PP2 PM2 MP2 (V, pad), clocks"
    foreach r $out { puts $g $r }
    close $g
    return $out
}

# A child: measures its share of the codes and writes the rows to part<K>.txt.
proc taps::child {k} {
    variable ncode; variable nparts
    set dir [thr::env SIGNOFF_DIR]
    set n [expr {$ncode / $nparts}]
    set codes {}
    for {set c [expr {$k * $n}]} {$c < ($k + 1) * $n} {incr c} { lappend codes $c }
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
        if {[llength $line] != 8} { close $f; thr::fail "garbled row in $file: $line" }
        foreach v $line { if {![string is double -strict $v]} { close $f; thr::fail "garbled row in $file: $line" } }
        lappend rows $line
    }
    close $f
    return $rows
}

# The tap values from the rows of every code (in order): dict h2 -> {slicer 0 values by
# code} {slicer 2 values}, h1 likewise (h1 at code k from the row of code 63 - k).
proc taps::values {rows} {
    variable ncode
    if {[llength $rows] != $ncode} { thr::fail "[llength $rows] codes measured, not $ncode" }
    set i 0
    foreach r $rows { if {[lindex $r 0] != $i} { thr::fail "code [lindex $r 0] where $i was expected" }; incr i }
    set out {}
    foreach sl {0 1} {
        set b [expr {1 + 3 * $sl}]
        dict lappend out h2 [lmap r $rows { thr::tap_value [lindex $r $b] [lindex $r [expr {$b + 1}]] }]
        dict lappend out h1 [lreverse [lmap r $rows { thr::tap_value [lindex $r $b] [lindex $r [expr {$b + 2}]] }]]
    }
    return $out
}

# The figures: the worse of the two slicers for each. Returns {h1 {least most step
# least_step} h2 {...}}.
proc taps::figures {rows} {
    set v [taps::values $rows]
    set out {}
    foreach tap {h2 h1} {
        set figs {}
        foreach vals [dict get $v $tap] {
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
    variable nparts; variable ncode
    set dir [thr::env SIGNOFF_DIR]
    file mkdir $dir
    set kids {}
    for {set k 0} {$k < $nparts} {incr k} {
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
    set rows {}
    for {set k 0} {$k < $nparts} {incr k} { lappend rows {*}[taps::read_part [file join $dir part$k.txt]] }
    set v [taps::values $rows]
    set f [open [file join $dir taps_table.txt] w]
    puts $f "# written by benches/taps.tcl, corner [thr::env SIGNOFF_CORNER]: code c; thresholds (V, pad minus VREF, after 0s) of slicer 0 at"
    puts $f "# PP (h1 + at code 63-c, h2 + at code c), PM (h1 +, h2 -), MP (h1 -, h2 +), the same for slicer 2; clocks of the code's two runs;"
    puts $f "# then h2 at code c on slicers 0 and 2, h1 at code 63-c on DACs 0 and 2 (V)"
    set nclk 0
    foreach r $rows {
        set c [lindex $r 0]
        incr nclk [lindex $r 7]
        set k [expr {63 - $c}]
        puts $f "$r [lindex [dict get $v h2] 0 $c] [lindex [dict get $v h2] 1 $c] [lindex [dict get $v h1] 0 $k] [lindex [dict get $v h1] 1 $k]"
    }
    close $f
    puts "taps: $nclk clocks in [expr {2 * $ncode}] runs ($nparts session(s)); thresholds after 0s, +-[format %.3f [expr {$taps::delta / 2 * 1e3}]] mV at the pad"
    return [taps::figures $rows]
}

# (a script that sets ::thr_no_main first gets the procs alone, for tests and development)
if {[info exists ::thr_no_main]} return
if {[info exists ::env(TAPS_PARTS)] && $::env(TAPS_PARTS) ne ""} {
    if {$::env(TAPS_PARTS) ni {1 2 4}} { taps::fail "TAPS_PARTS '$::env(TAPS_PARTS)' is not 1, 2 or 4" }
    set taps::nparts $::env(TAPS_PARTS)
}
if {[lindex $argv 0] eq "--part"} {
    if {[catch {taps::child [lindex $argv 1]} r]} { taps::fail $r }
    exit 0
}
if {[info exists ::env(TAPS_SCATTER)] && $::env(TAPS_SCATTER) ne ""} {
    if {[catch {taps::scatter $::env(TAPS_SCATTER)} r]} { taps::fail $r }
    foreach x $r { puts $x }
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
