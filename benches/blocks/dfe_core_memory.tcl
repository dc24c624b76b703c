# dfe_core_memory.tcl: the slicers' memory, a block bench of dfe_core.
#
#   tclsh benches/blocks/dfe_core_memory.tcl [loop] [h2code=N]
#                                               (from the project's root, through signoff:
#                                                $SIGNOFF_HEADER, $SIGNOFF_NETLIST, ...)
#   loop: the h2 DAC's sign from the equaliser's own unroll_mux (dh2/dh2b), as dq_bit wires the loop;
#   without it the bench holds the h2 sign; h2code=N: the h2 DAC at code N (default 0)
#
# What it measures: a slicer's threshold after its own previous decision 1 against after 0,
# and after the other phase's last decision 1 against after 0, every DAC at code 0; then the
# slicer's clock to q at 5 mV beyond its threshold.
#
# Surroundings (benches/threshold.tcl, thr::deck, plus unroll_mux): gm_deg on the summing
# nodes driven from the pad through 40 ohm into 200 fF of pad, VREF through 200 ohm; dfe_core
# with its four slicers; the h2 tap_dac, four h1 tap_dacs and four trim_dacs at code 0 on
# their nodes and ports; bias_gen from 20 uA with 1 Mohm beside it; unroll_mux as the slicers'
# load (fsel = 0: it picks by the previous decisions, as in use) with its h2 sign driving the
# h2 DAC, as circuits/dq_bit.spice wires them; clocks at 1 GHz with 40 ps edges through 50 ohm.
# (A thr::deck that holds the equaliser subcircuit dq_eq is taken as it is: unroll_mux inside,
# the h2 sign held by the bench.)
#
# The primed search. The decisions are taken in slots, alternately by the even slicers (0,
# 1: clke) and the odd slicers (2, 3: clko), 0.5 ns apart. Slots come in threes: slot 3m primes
# the phase that decides in slot 3m + 2 (its own previous decision), slot 3m + 1 primes the
# other phase (its last decision before slot 3m + 2), and slot 3m + 2 is the counted decision
# of a ramp (thr::finder_*). A prime is a level a multiple of A (20 mV at the pad, 10 mV at the
# slicer input) above or below the primed phase's threshold, so its decisions are known; every
# prime is read back (both slicers of its phase), and a counted decision whose primes did not
# come out as asked does not count. The counted slots fall alternately on the even and the odd
# phase, so slicer 0 (even) and slicer 2 (odd) are measured in one transient. Each slicer has
# five ramps, taken in turn (so that a slow drift of the session falls on all alike), named by
# {own prime, other prime} in units of A:
#   base {-1 -1}, own1 {+1 -1}, ownlv {-3 -1}, oth1 {-1 +1}, othlv {-1 -3}
# A prime's level reaches the counted sample as well (gm_deg's step response and the summing
# nodes' settling, 250 ps after the pad's level changed): ownlv and othlv move a prime by 2A
# with its decision kept at 0, which measures that level part, and the decision part is the
# shift after a 1 less it (mem::parts).
# Each ramp rises by 1, then 0.25, then 0.1 mV at the pad (the last bracket is +-0.05 mV at the
# pad); after each counted decision the next prime sets the history again, so the finder's
# parked clock after a 1 is not needed: mem::drive clears it (the one change to threshold.tcl's
# finder, made here).
# Speed (mem::speed), in the same session after the search: clock (50 %) to q (50 %) of slicers
# 0 and 2 at 5 mV (slicer input) beyond the threshold of the history they follow, q rising after
# an own 0 and falling after an own 1, twice each.
# Figures, at the slicer input (v(sump) - v(sumn)): a pad threshold's shift times the
# pad-to-summing-node gain (thr::gain, from two operating points); each the worse of slicers 0
# and 2 (the larger magnitude, sign kept):
#   memory_own_mv        T(own1) - T(base) less the own prime's level part
#   memory_other_mv      T(oth1) - T(base) less the other prime's level part
#   memory_own_raw_mv, memory_other_raw_mv      the shifts as measured (level part in)
#   memory_own_level_mv, memory_other_level_mv  the level parts (a prime 2A higher, decision 0)
#   clk_q_rise_ps, clk_q_fall_ps                clock to q, the slower of the two slicers
# Each slicer's values and thresholds are printed in the log and written to memory_table.txt in
# $SIGNOFF_DIR. Any failure (a ramp that does not end, a garbled decision, a missing file, a
# failed measure) prints no figure and exits 1. Cost: 290 to 400 slots (0.15 to 0.2 us of
# transient) and 6 to 11 minutes on the wall clock a corner on a loaded machine (2026-12-20).
# Tests: tests/test_dfe_core_memory.tcl (a mock slicer pair, no ngspice).

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root benches threshold.tcl]

namespace eval mem {
    variable prime 20e-3        ;# a prime's distance from the primed slicer's ramp (V at the pad)
    variable deltas {1e-3 0.25e-3 0.1e-3}  ;# the ramps' stages (V at the pad a decision)
    variable start 4e-3         ;# a ramp starts this far below its prediction
    variable maxslots 900       ;# slots (0.5 ns each) before the bench gives up
    variable overdrive 5e-3     ;# the speed's overdrive beyond the threshold (V at the slicer input)
    variable loop 0             ;# 1: the h2 sign from unroll_mux (argument loop)
    variable h2code 0           ;# the h2 DAC's code (argument h2code=N)
}
# the arguments (an unknown one is an error)
proc mem::args {argv} {
    set mem::loop 0; set mem::h2code 0
    foreach a $argv {
        if {$a eq "loop"} { set mem::loop 1 } elseif {[regexp {^h2code=([0-9]+)$} $a -> c] && $c <= 63} { set mem::h2code $c } else { mem::fail "argument '$a' is not loop or h2code=0..63" }
    }
}
# the first clock edge 0.3 ns after the operating point (the deck starts in reset)
set thr::t0 0.3e-9

proc mem::fail {msg} {
    error "memory: $msg"
}

# --- the deck ------------------------------------------------------------------------

# thr::deck's lines with unroll_mux added as the slicers' load (when the deck has none):
# its h2 sign drives the h2 DAC (in place of the bench's static sign), fsel = 0, and the q
# wires at dq_bit's 5 fF (thr::deck's 10 fF stood for the mux's inputs too). A deck that holds
# the equaliser subcircuit (dq_eq: unroll_mux inside, the h2 sign from the bench) is taken as
# it is, its slicer outputs probed inside it. The clocks and the two measured slicers' outputs
# are added to the .save line. An anchor line that is not found is an error.
proc mem::deck {title} {
    variable qnodes
    set l [thr::deck $title {}]
    set eq [lsearch -regexp $l {^xeq .* dq_eq\s*$}]
    if {$eq >= 0 || [lsearch -regexp $l {unroll_mux\s*$}] >= 0} {
        if {$eq < 0} { mem::fail "deck: unroll_mux is in thr::deck's deck outside dq_eq: its slicer outputs are not known here" }
        set qnodes {xeq.s0 xeq.s2}
        set out {}; set nsave 0; set nloop 0; set nh2c 0
        # with the argument `loop` the equaliser's h2 sign comes from its own unroll_mux (dh2/dh2b into
        # h2sg/h2sgb, as circuits/dq_bit.spice wires it): the bench's sign sources and the stand-in loads
        # of the h2 sign inputs are dropped (the DAC itself loads dh2/dh2b); h2code=N puts the h2 DAC at
        # code N (bit k of N on h2c<k>)
        variable loop; variable h2code
        foreach line $l {
            if {$loop} {
                if {[regexp {^(v_h2sg|r_h2sg|v_h2sgb|r_h2sgb|cl_dh2|cl_dh2b) } $line]} { incr nloop; continue }
                if {[regexp {^xeq } $line]} {
                    set w [split $line " "]
                    set i [lsearch -exact $w h2sg]; set j [lsearch -exact $w h2sgb]
                    if {$i < 0 || $j < 0} { mem::fail "deck: no h2sg/h2sgb on the xeq line" }
                    lset w $i dh2; lset w $j dh2b
                    set line [join $w " "]
                    incr nloop
                }
            }
            if {$h2code > 0 && [regexp {^v_h2c([0-9]+) (h2c[0-9]+_s) 0 dc 0$} $line -> k nd]} {
                if {($h2code >> $k) & 1} { set line "v_h2c$k $nd 0 dc {vdd}"; incr nh2c }
            }
            if {[regexp {^\.save } $line]} { append line " v(clke) v(clko) v(xeq.s0) v(xeq.s2)"; incr nsave }
            lappend out $line
        }
        if {$nsave != 1} { mem::fail "deck: no .save line in thr::deck's deck" }
        if {$h2code > 0 && $nh2c < 1} { mem::fail "deck: h2code=$h2code set no code line" }
        if {$loop && $nloop != 7} { mem::fail "deck: closing the h2 loop changed $nloop lines, not 7" }
        return $out
    }
    set qnodes {q0 q2}
    set out {}
    set nh2 0; set nq 0; set nsave 0
    foreach line $l {
        if {[regexp {^xh2 h2sg h2sgb (.*tap_dac)$} $line -> rest]} {
            set line "xh2 dh2 dh2b $rest"
            incr nh2
        }
        if {[regexp {^cw_q([0-3]) q[0-3] 0 10f$} $line -> k]} {
            set line "cw_q$k q$k 0 5f"
            incr nq
        }
        if {[regexp {^\.save } $line]} {
            append line " v(clke) v(clko)"
            incr nsave
        }
        if {$line eq ".end"} {
            lappend out "* unroll_mux as the slicers' load (fsel = 0: the pick by the previous decisions);"
            lappend out "* its dh2/dh2b drive the h2 DAC's sign, as in circuits/dq_bit.spice"
            lappend out {*}[thr::ctl fsel 0] {*}[thr::ctl fval 0]
            lappend out "xmux q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss unroll_mux"
            lappend out "* deser28's sampler inputs (one inverter each, about 2 fF) on de and do"
            lappend out "cde de 0 2f" "cdo do 0 2f"
        }
        lappend out $line
    }
    if {$nh2 != 1} { mem::fail "deck: the h2 DAC's line was not found once in thr::deck's deck ($nh2)" }
    if {$nsave != 1} { mem::fail "deck: no .save line in thr::deck's deck" }
    if {$nq != 4} { mem::fail "deck: the q wire loads were not found in thr::deck's deck ($nq of 4)" }
    return $out
}

# --- the primed search (plain Tcl; tests/test_dfe_core_memory.tcl drives it with a mock) ---

# The conditions: name -> {own prime, other prime}, each in units of the prime distance A
# (+1: a decision 1, -1 and -3: a decision 0). The decision parts are taken with the level
# parts removed: a prime's level reaches the counted sample as well (gm_deg's step response
# and the summing nodes' settling: about 2.6 % of the other prime's level at the slicer input
# at the sampling edge, typical, 2026-12-20), and that part is measured apart from the
# decision by moving a prime from -A to -3A, which keeps its decision 0.
proc mem::conditions {} {
    return {base {-1 -1} own1 {1 -1} ownlv {-3 -1} oth1 {-1 1} othlv {-1 -3}}
}

# The role of slot S in its frame: 0 primes the phase of slot S + 2 (own), 1 primes the other
# phase of slot S + 1, 2 is the counted decision. The phase of slot S: 0 even, 1 odd.
proc mem::role {s} { return [expr {$s % 3}] }
proc mem::phase {s} { return [expr {$s % 2}] }

# The figures from the thresholds TH (dict phase -> dict condition -> threshold, V at the pad)
# and the pad-to-summing gain G, per measured slicer (phase 0: slicer 0, phase 1: slicer 2),
# at the slicer input:
#   own, other          the decision parts: T(1) - T(-A) less the level part T(-A) - T(-3A)
#   own_raw, other_raw  T(1) - T(-A) as measured (level part in)
#   own_level, other_level  the level parts, T(-A) - T(-3A) (a prime 2A higher, decision 0)
# Returns dict phase -> dict figure -> value (V at the slicer input).
proc mem::parts {th g} {
    if {![string is double -strict $g] || $g <= 0} { mem::fail "parts: gain '$g' is not a positive number" }
    set out {}
    foreach p {0 1} {
        if {![dict exists $th $p]} { mem::fail "parts: no thresholds for phase $p" }
        foreach c [dict keys [mem::conditions]] {
            if {![dict exists $th $p $c]} { mem::fail "parts: phase $p has no threshold '$c'" }
            set v [dict get $th $p $c]
            if {![string is double -strict $v]} { mem::fail "parts: threshold $p $c '$v' is not a number" }
            set T($c) $v
        }
        foreach k {own oth} n {own other} {
            set raw [expr {$T(${k}1) - $T(base)}]
            set lev [expr {$T(base) - $T(${k}lv)}]
            dict set out $p $n [expr {$g * ($raw - $lev)}]
            dict set out $p ${n}_raw [expr {$g * $raw}]
            dict set out $p ${n}_level [expr {$g * $lev}]
        }
    }
    return $out
}

# The worst (largest magnitude, sign kept) of one figure over the two measured slicers.
proc mem::worst {parts name} {
    set vals [lmap p {0 1} { dict get $parts $p $name }]
    lassign [thr::worst_abs $vals] w k
    return [lindex $vals $k]
}

# Runs the primed search. SETLEV is a command prefix called as {*}SETLEV PHASE LEVEL (the pad
# level, minus VREF, for the next slot of that phase), DECIDE as {*}DECIDE S, which runs slot
# S and returns the decisions of phase(S)'s two slicers {measured partner} (slicer 0 and 1 in
# the even phase, 2 and 3 in the odd). P0: the predicted threshold (V at the pad). Returns
# {finders slots}: dict phase -> dict condition -> finder, and the slots run.
proc mem::drive {setlev decide p0 {warm 8}} {
    variable prime; variable deltas; variable start; variable maxslots
    set conds [mem::conditions]
    set names [dict keys $conds]
    set fd {}
    foreach p {0 1} { foreach c $names { dict set fd $p $c [thr::finder_new $p0 $deltas $start 60] } }
    set rr {0 0}
    set cond {}          ;# counted slot -> condition
    set want {}          ;# prime slot -> the decision asked for
    set got {}           ;# prime slot -> the decisions it gave
    set level {}         ;# slot -> level set
    # slots 0 and 1: warm-up primes at the prediction minus A
    foreach s {0 1} {
        dict set level $s [expr {$p0 - $prime}]
        {*}$setlev [mem::phase $s] [dict get $level $s]
    }
    for {set s 0} {$s < $maxslots} {incr s} {
        set d [{*}$decide $s]
        if {[llength $d] != 2 || [lindex $d 0] ni {0 1} || [lindex $d 1] ni {0 1}} { mem::fail "slot $s: garbled decisions '$d'" }
        set p [mem::phase $s]
        if {[dict exists $want $s]} { dict set got $s $d }
        if {[dict exists $cond $s]} {
            set c [dict get $cond $s]
            set f [dict get $fd $p $c]
            set ok [expr {[dict get $got [expr {$s - 2}]] eq [lrepeat 2 [dict get $want [expr {$s - 2}]]] &&
                          [dict get $got [expr {$s - 1}]] eq [lrepeat 2 [dict get $want [expr {$s - 1}]]]}]
            set f [thr::finder_update $f [dict get $level $s] [lindex $d 0] $ok]
            # the next prime sets the history again: no parked clock (the change to thr::finder_*)
            dict set f park 0
            dict set fd $p $c $f
        }
        set done 1
        foreach q {0 1} { foreach c $names { if {![thr::finder_done [dict get $fd $q $c]]} { set done 0 } } }
        if {$done} { return [list $fd [expr {$s + 1}]] }
        # the level of slot S + 2 (the next of this phase)
        set n [expr {$s + 2}]
        set pn [mem::phase $n]
        switch [mem::role $n] {
            0 {
                # primes the count at N + 2 (same phase): pick its condition, unfinished first
                set c {}
                if {$n >= $warm} {
                    for {set i 0} {$i < [llength $names]} {incr i} {
                        set k [expr {([lindex $rr $pn] + $i) % [llength $names]}]
                        if {![thr::finder_done [dict get $fd $pn [lindex $names $k]]]} { set c [lindex $names $k]; lset rr $pn [expr {$k + 1}]; break }
                    }
                }
                if {$c eq ""} { set m -1 } else { dict set cond [expr {$n + 2}] $c; set m [lindex [dict get $conds $c] 0] }
            }
            1 {
                # primes the other phase for the count at N + 1
                set cn [expr {$n + 1}]
                set m [expr {[dict exists $cond $cn] ? [lindex [dict get $conds [dict get $cond $cn]] 1] : -1}]
            }
            2 {
                set m {}
            }
        }
        if {$m eq ""} {
            if {[dict exists $cond $n]} {
                set lv [thr::finder_want [dict get $fd $pn [dict get $cond $n]]]
            } else {
                set lv [expr {[thr::finder_level [dict get $fd $pn base]] - $prime}]
            }
        } else {
            set lv [expr {[thr::finder_level [dict get $fd $pn base]] + $m * $prime}]
            dict set want $n [expr {$m > 0 ? 1 : 0}]
        }
        dict set level $n $lv
        {*}$setlev $pn $lv
    }
    set left {}
    foreach q {0 1} { foreach c $names { if {![thr::finder_done [dict get $fd $q $c]]} { lappend left "$q/$c: [lrange [dict get $fd $q $c hist] end-3 end]" } } }
    mem::fail "the ramps did not finish in $maxslots slots (left: [join $left {; }])"
}

# The thresholds (V at the pad) of the finders: dict phase -> dict condition -> threshold.
proc mem::thresholds {fd} {
    set th {}
    dict for {p cs} $fd { dict for {c f} $cs { dict set th $p $c [lindex [thr::finder_result $f] 0] } }
    return $th
}

# The speed after the search: clock to q of each measured slicer at OVERDRIVE beyond its
# threshold, q rising (own previous 0, level T(base) + overdrive) and falling (own previous 1,
# level T(own1) - overdrive), the other phase's last decision 0, each twice, in the same
# session from slot S1 (the first slot after the search; slot S1's level is set). TH: dict
# phase -> dict condition -> threshold (V at the pad); G: the gain. MEASURE is a command
# prefix called as {*}MEASURE S PHASE DIR (DIR rise or fall) after slot S ran, returning the
# delay (s). Returns dict phase -> dict {rise fall} -> the mean delay (s).
proc mem::speed {setlev decide measure th g s1} {
    variable prime; variable overdrive
    set od [expr {$overdrive / $g}]
    set queue {}
    foreach p {0 1} {
        set b [dict get $th $p base]; set o [dict get $th $p own1]
        set r [list rise -1 -1 [expr {$b + $od}]]
        set f [list fall 1 -1 [expr {$o - $od}]]
        dict set queue $p [list $r $f $r $f]
    }
    set cond {}; set want {}; set got {}; set res {}
    set filler [list [expr {[dict get $th 0 base] - $prime}] [expr {[dict get $th 1 base] - $prime}]]
    {*}$setlev [mem::phase [expr {$s1 + 1}]] [lindex $filler [mem::phase [expr {$s1 + 1}]]]
    set left 8
    for {set s $s1} {$s < $s1 + 60} {incr s} {
        set d [{*}$decide $s]
        if {[llength $d] != 2 || [lindex $d 0] ni {0 1} || [lindex $d 1] ni {0 1}} { mem::fail "speed, slot $s: garbled decisions '$d'" }
        set p [mem::phase $s]
        if {[dict exists $want $s]} { dict set got $s $d }
        if {[dict exists $cond $s]} {
            lassign [dict get $cond $s] dir mo mt lv
            foreach j [list [expr {$s - 2}] [expr {$s - 1}]] {
                if {[dict get $got $j] ne [lrepeat 2 [dict get $want $j]]} { mem::fail "speed, slot $s: the prime at slot $j gave '[dict get $got $j]', not [dict get $want $j]" }
            }
            set e [expr {$dir eq "rise" ? 1 : 0}]
            if {[lindex $d 0] != $e} { mem::fail "speed, slot $s: the decision at [thr::fmt $lv] V was [lindex $d 0], not $e" }
            set t [{*}$measure $s $p $dir]
            if {![string is double -strict $t] || $t <= 0 || $t > 0.5e-9} { mem::fail "speed, slot $s: clock to q '$t' is not between 0 and 500 ps" }
            dict lappend res $p/$dir $t
            incr left -1
            if {!$left} break
        }
        set n [expr {$s + 2}]
        set pn [mem::phase $n]
        set lv [lindex $filler $pn]
        switch [mem::role $n] {
            0 {
                set q [dict get $queue $pn]
                if {[llength $q]} {
                    dict set cond [expr {$n + 2}] [lindex $q 0]
                    dict set queue $pn [lrange $q 1 end]
                    set m [lindex $q 0 1]
                    set lv [expr {[dict get $th $pn base] + $m * $prime}]
                    dict set want $n [expr {$m > 0 ? 1 : 0}]
                }
            }
            1 {
                set cn [expr {$n + 1}]
                if {[dict exists $cond $cn]} {
                    set m [lindex [dict get $cond $cn] 2]
                    set lv [expr {[dict get $th $pn base] + $m * $prime}]
                    dict set want $n [expr {$m > 0 ? 1 : 0}]
                }
            }
            2 {
                if {[dict exists $cond $n]} { set lv [lindex [dict get $cond $n] 3] }
            }
        }
        {*}$setlev $pn $lv
    }
    if {$left} { mem::fail "speed: $left of 8 measurements not taken by slot $s" }
    set out {}
    foreach p {0 1} {
        foreach dir {rise fall} {
            set v [dict get $res $p/$dir]
            if {[llength $v] != 2} { mem::fail "speed: [llength $v] measurements for phase $p $dir, not 2" }
            dict set out $p $dir [expr {([lindex $v 0] + [lindex $v 1]) / 2.0}]
        }
    }
    return $out
}

# --- the session ---------------------------------------------------------------------

proc mem::set_level {phase v} { thr::set_level [expr {$phase ? "o" : "e"}] $v }

# Runs slot S (even slot 2n: to 470 ps after clke edge n; odd slot 2n + 1: after clko edge n)
# and returns the decisions of its phase's two slicers.
proc mem::decide {s} {
    set n [expr {$s / 2}]
    if {$s % 2 == 0} {
        set q [thr::run_to [thr::t_even $n]]
        return [lrange $q 0 1]
    }
    set q [thr::run_to [thr::t_odd $n]]
    return [lrange $q 2 3]
}

# Clock (50 %) to q (50 %) of slot S's measured slicer (slicer 0 on clke, slicer 2 on clko),
# q rising or falling (DIR), read from the session's transient after the slot's stop.
proc mem::clk_to_q {s phase dir} {
    variable nmeas
    incr nmeas
    set te [expr {$thr::t0 + $s * $thr::tclk / 2.0}]
    set half [expr {[thr::env SIGNOFF_VDD] / 2.0}]
    set ck [expr {$phase ? "clko" : "clke"}]
    variable qnodes
    set q [lindex $qnodes $phase]
    set c "meas tran mc$nmeas when v($ck)=$half rise=1 from=[thr::fmt [expr {$te - 100e-12}]] to=[thr::fmt [expr {$te + 150e-12}]]"
    append c "\nmeas tran mq$nmeas when v($q)=$half $dir=1 from=[thr::fmt $te] to=[thr::fmt [expr {$te + $thr::tread}]]"
    append c "\necho @@s \$&mc$nmeas \$&mq$nmeas"
    foreach line [thr::cmd $c] {
        if {[regexp {^@@s (\S+) (\S+)\s*$} $line -> a b]} {
            if {![string is double -strict $a] || ![string is double -strict $b]} { mem::fail "clock to q: garbled '$line'" }
            return [expr {$b - $a}]
        }
    }
    mem::fail "clock to q: nothing read at slot $s"
}
set mem::nmeas 0
set mem::qnodes {q0 q2}

proc mem::main {} {
    set dir [thr::env SIGNOFF_DIR]
    file mkdir $dir
    set run [file join $dir session]
    file mkdir $run
    set deck [file join $run memory.sp]
    set f [open $deck w]; puts $f [join [mem::deck "slicer memory bench"] \n]; close $f
    thr::open_session $deck $run
    set g [thr::gain]
    lassign [mem::drive mem::set_level mem::decide 0.0] fd nslots
    set th [mem::thresholds $fd]
    set parts [mem::parts $th $g]
    set sp [mem::speed mem::set_level mem::decide mem::clk_to_q $th $g $nslots]
    thr::close_session
    foreach p {0 1} { foreach e {rise fall} { dict set parts $p clk_q_$e [dict get $sp $p $e] } }
    set f [open [file join $dir memory_table.txt] w]
    puts $f "# written by the slicer-memory bench, corner [thr::env SIGNOFF_CORNER]; gain pad to summing nodes [format %.4f $g] V/V; $nslots slots"
    puts $f "# phase (0: slicer 0, 1: slicer 2), condition {own prime, other prime in units of $mem::prime V}, threshold (V at the pad), half bracket, decisions"
    foreach p {0 1} {
        dict for {c m} [mem::conditions] {
            set fr [dict get $fd $p $c]
            puts $f "$p $c {$m} [join [thr::finder_result $fr] { }] [llength [dict get $fr hist]]"
        }
    }
    close $f
    foreach p {0 1} sl {0 2} {
        puts "memory: slicer $sl: thresholds at the pad (mV): [join [lmap c [dict keys [mem::conditions]] {format %s=%.3f $c [expr {1e3 * [dict get $th $p $c]}]}] {, }]"
        puts "memory: slicer $sl at the slicer input (mV): [join [lmap n {own own_raw own_level other other_raw other_level} {format %s=%.3f $n [expr {1e3 * [dict get $parts $p $n]}]}] {, }]"
    }
    foreach p {0 1} sl {0 2} {
        puts "memory: slicer $sl clock to q at [format %.0f [expr {$mem::overdrive * 1e3}]] mV beyond its threshold (slicer input): rising [format %.1f [expr {1e12 * [dict get $sp $p rise]}]] ps, falling [format %.1f [expr {1e12 * [dict get $sp $p fall]}]] ps"
    }
    puts "memory: gain pad to summing nodes [format %.4f $g] V/V, $nslots slots of 0.5 ns, brackets +-[format %.3f [expr {[lindex $mem::deltas end] / 2 * 1e3}]] mV at the pad"
    return $parts
}

if {[info exists ::mem_no_main]} return
if {[catch {mem::args $::argv; mem::main} r]} {
    catch {thr::close_session}
    puts stderr "dfe_core_memory: $r"
    exit 1
}
foreach n {own other own_raw other_raw own_level other_level} {
    puts "memory_${n}_mv = [format %.3f [expr {1e3 * [mem::worst $r $n]}]]"
}
foreach dir {rise fall} {
    puts "clk_q_${dir}_ps = [format %.1f [expr {1e12 * max([dict get $r 0 clk_q_$dir], [dict get $r 1 clk_q_$dir])}]]"
}
