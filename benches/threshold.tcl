# threshold.tcl: the slicer-threshold search shared by the taps and offset benches
# (benches/taps.tcl, benches/offset.tcl).
#
#   source benches/threshold.tcl
#
# The deck (thr::deck) holds gm_deg, dfe_core (summing loads, four slicers), the h2
# tap_dac, four h1 tap_dacs and four trim_dacs, each with its own code and sign sources,
# and bias_gen, as circuits/dq_bit.spice wires them. The pad is driven from a bench
# generator through 40 ohm into the specification's 200 fF of pad and ESD, against VREF
# from its 6-bit code through 200 ohm; a threshold is a pad level minus VREF's source.
#
# The pad generator is a mux of two bench levels, le and lo: le is on the pad from
# 100 ps after each odd sampling edge to 100 ps after the next even edge (so around every
# even sample), lo around every odd sample. One ngspice session (pipe mode) runs one
# transient, stopped 470 ps after every sampling edge: the stop reads the decision of the
# decision that the other phase took 970 ps before (a slicer near its threshold may take
# over 450 ps to resolve; its latch holds the decision until its next edge) and sets this
# phase's level for its next sample while the other level is on the pad. So each phase
# takes one decision a clock, read one clock later: each phase runs two searches
# (thr::search_*) on alternate clocks, driven by the caller.
# Decision history: a slicer's threshold after its own 1 (1 ns before) and after a 1 of the
# other phase's slicers (0.5 ns before) lies 4 to 5.5 mV higher at the pad than after 0s
# (typical, code 0; decisions 1.5 ns back and the pad's level 0.5 ns back do not move it;
# design notes). thr::search_* counts every decision and so finds a mixture (the offset
# bench's threshold searches, whose row has room for it); thr::finder_* (the taps bench)
# counts only decisions that follow a 0 of the slicer's own and of the other phase's
# measured slicer, so its thresholds are taken after 0s.
#
# The arithmetic (search steps, threshold from decisions, tap values and their figures,
# the worst of several slicers) is plain Tcl without ngspice, tested in tests/test_threshold.tcl.

namespace eval thr {
    variable tclk 1e-9          ;# clock period (DQS at 1 GHz)
    variable t0 1e-9            ;# first rising edge of clke
    variable tedge 40e-12       ;# clock and generator edges
    variable tread 470e-12      ;# the stop after a sampling edge
    variable vref_code 31       ;# VREF = VDDQ x (0.600 + 0.0045 x code)
    variable tmax 20e-12        ;# the transient's largest time step (50 ps and KLU both failed: docs/attempts/taps-cost.md)
}

proc thr::fail {msg} {
    error "threshold: $msg"
}

proc thr::fmt {x} { return [format %.9g $x] }

# --- arithmetic --------------------------------------------------------------------

# A search for one threshold. P: predicted level; W: first step away from the
# prediction (doubled each time the threshold is still not bracketed); RES: done when the
# lowest level that gave 1 and the highest that gave 0 are RES apart or closer.
# Decision 1 means the input was above the threshold.
proc thr::search_new {p w res {maxn 24}} {
    foreach x [list $p $w $res] { if {![string is double -strict $x]} { thr::fail "search_new: '$x' is not a number" } }
    if {$w <= 0 || $res <= 0} { thr::fail "search_new: step and resolution must be positive" }
    return [dict create p $p w $w res $res lo {} hi {} hist {} maxn $maxn]
}

proc thr::search_next {s} {
    set lo [dict get $s lo]; set hi [dict get $s hi]
    if {$lo eq "" && $hi eq ""} { return [dict get $s p] }
    if {$hi eq ""} { return [expr {$lo + [dict get $s w]}] }
    if {$lo eq ""} { return [expr {$hi - [dict get $s w]}] }
    return [expr {0.5 * ($lo + $hi)}]
}

proc thr::search_update {s level d} {
    if {![string is double -strict $level]} { thr::fail "search_update: level '$level' is not a number" }
    if {$d ne "0" && $d ne "1"} { thr::fail "search_update: decision '$d' is not 0 or 1" }
    set lo [dict get $s lo]; set hi [dict get $s hi]
    # still unbracketed on the side it moved to: the next step away is twice as long
    if {$d && $lo eq "" && $hi ne "" && $level < $hi} { dict set s w [expr {2 * [dict get $s w]}] }
    if {!$d && $hi eq "" && $lo ne "" && $level > $lo} { dict set s w [expr {2 * [dict get $s w]}] }
    if {$d} {
        if {$hi eq "" || $level < $hi} { dict set s hi $level }
    } else {
        if {$lo eq "" || $level > $lo} { dict set s lo $level }
    }
    dict lappend s hist [list $level $d]
    if {[llength [dict get $s hist]] > [dict get $s maxn]} {
        thr::fail "search did not converge in [dict get $s maxn] decisions (decisions: [dict get $s hist])"
    }
    return $s
}

proc thr::search_done {s} {
    set lo [dict get $s lo]; set hi [dict get $s hi]
    if {$lo eq "" || $hi eq ""} { return 0 }
    return [expr {$hi - $lo <= [dict get $s res] * (1 + 1e-9)}]
}

# A ramp finder: one threshold with a consistent decision history. The slicer's threshold
# moves with the decisions taken just before it (its own previous decision, 1 ns before, and
# the other phase's last, 0.5 ns before, each about +4 to +5.5 mV at the pad after a 1:
# design notes), so a search whose own steps alternate 0 and 1 finds a mixture. This
# finder takes a threshold only from decisions whose two preceding decisions (the slicer's
# own previous one and the other phase's measured slicer's last one) were 0: the threshold
# "after 0s". It ramps the level up by DELTAS(i) a clock from P - START; a valid 1 right
# above a valid 0 at the last stage brackets the threshold (the middle, +-delta/2); at an
# earlier stage it moves to the next (finer) stage from that 0. A valid 1 with no valid 0
# just below (the start was too high) goes down by JUMP (doubled each time). After any 1
# the slicer must first take a decision 0 (a parked clock, far below) before a decision
# counts again; a decision that does not count repeats its level.
#   thr::finder_new P DELTAS START ?MAXN?   -> finder
#   thr::finder_want F                      -> "park" or a level (volts) for the next slot
#   thr::finder_update F WANT D VALID       -> finder (WANT: what finder_want gave)
#   thr::finder_done F, thr::finder_result F -> {threshold halfwidth}
proc thr::finder_new {p deltas start {maxn 80}} {
    foreach x [list $p $start] { if {![string is double -strict $x]} { thr::fail "finder_new: '$x' is not a number" } }
    if {![llength $deltas]} { thr::fail "finder_new: no ramp steps" }
    foreach d $deltas { if {![string is double -strict $d] || $d <= 0} { thr::fail "finder_new: ramp step '$d' is not a positive number" } }
    return [dict create L [expr {$p - $start}] deltas $deltas i 0 lo {} jump [expr {4.0 * [lindex $deltas 0]}] \
        park 0 done 0 th {} n 0 maxn $maxn hist {}]
}

proc thr::finder_want {f} {
    if {[dict get $f done] || [dict get $f park]} { return park }
    return [dict get $f L]
}

proc thr::finder_done {f} { return [dict get $f done] }

proc thr::finder_result {f} {
    if {![dict get $f done]} { thr::fail "finder_result: the threshold is not found yet" }
    return [dict get $f th]
}

# The level of the finder's next decision (what a parked level is measured from).
proc thr::finder_level {f} {
    if {[dict get $f done]} { return [lindex [dict get $f th] 0] }
    return [dict get $f L]
}

proc thr::finder_update {f want d valid} {
    if {$d ne "0" && $d ne "1"} { thr::fail "finder_update: decision '$d' is not 0 or 1" }
    if {$valid ne "0" && $valid ne "1"} { thr::fail "finder_update: validity '$valid' is not 0 or 1" }
    dict lappend f hist [list $want $d $valid]
    if {$want eq "park"} {
        if {$d} { thr::fail "a parked decision (far below the threshold) was 1 (decisions: [lrange [dict get $f hist] end-6 end])" }
        dict set f park 0
        return $f
    }
    if {[dict get $f done]} { return $f }
    if {![string is double -strict $want] || abs($want - [dict get $f L]) > 1e-12} { thr::fail "finder_update: level '$want' is not the one asked for" }
    dict incr f n
    if {[dict get $f n] > [dict get $f maxn]} { thr::fail "the ramp did not find the threshold in [dict get $f maxn] decisions (last: [lrange [dict get $f hist] end-6 end])" }
    set L [dict get $f L]
    set dl [lindex [dict get $f deltas] [dict get $f i]]
    if {!$valid} {
        # the decision does not count: the same level again, after a parked clock if it was 1
        if {$d} { dict set f park 1 }
        return $f
    }
    if {!$d} {
        dict set f lo $L
        dict set f L [expr {$L + $dl}]
        return $f
    }
    set lo [dict get $f lo]
    dict set f park 1
    if {$lo ne "" && abs(($L - $dl) - $lo) <= 1e-9 * max(1.0, abs($dl)) + 1e-15} {
        if {[dict get $f i] == [llength [dict get $f deltas]] - 1} {
            dict set f done 1
            dict set f th [list [expr {$L - 0.5 * $dl}] [expr {0.5 * $dl}]]
            return $f
        }
        dict incr f i
        dict set f L [expr {$lo + [lindex [dict get $f deltas] [dict get $f i]]}]
        return $f
    }
    # a 1 with no valid 0 just below: the start was too high
    dict set f L [expr {$L - [dict get $f jump]}]
    dict set f jump [expr {2.0 * [dict get $f jump]}]
    dict set f lo {}
    return $f
}

# A decision counts when the two decisions just before it were both 0: the slicer's own
# previous one (OWN) and the other phase's measured slicer's last one (OTHER); an unknown
# one ("" at the start of a transient) does not count.
proc thr::valid_history {own other} {
    return [expr {$own eq "0" && $other eq "0"}]
}

# The threshold from a list of {level decision} pairs: the middle between the highest
# level that gave 0 and the lowest that gave 1. Returns {threshold halfwidth}. A 0 above a
# 1 is the slicer's metastable band and is taken as the bracket when it is no wider than
# TOL; wider, or no level on one side, is an error.
proc thr::threshold {hist {tol 0}} {
    set lo {}; set hi {}
    if {![llength $hist]} { thr::fail "threshold: no decisions" }
    foreach pair $hist {
        if {[llength $pair] != 2} { thr::fail "threshold: '$pair' is not a level and a decision" }
        lassign $pair l d
        if {![string is double -strict $l]} { thr::fail "threshold: level '$l' is not a number" }
        if {$d ne "0" && $d ne "1"} { thr::fail "threshold: decision '$d' is not 0 or 1" }
        if {$d} { if {$hi eq "" || $l < $hi} { set hi $l } } else { if {$lo eq "" || $l > $lo} { set lo $l } }
    }
    if {$lo eq ""} { thr::fail "threshold: every decision was 1 (the threshold lies below [thr::fmt $hi])" }
    if {$hi eq ""} { thr::fail "threshold: every decision was 0 (the threshold lies above [thr::fmt $lo])" }
    if {$lo > $hi + $tol} { thr::fail "threshold: a 0 at [thr::fmt $lo] lies [thr::fmt [expr {$lo - $hi}]] above a 1 at [thr::fmt $hi]" }
    return [list [expr {0.5 * ($lo + $hi)}] [expr {0.5 * abs($hi - $lo)}]]
}

# A tap's value at a code: half the change of the threshold between the tap's two signs,
# TP at the sign that raises the threshold and TM at the other.
proc thr::tap_value {tp tm} {
    foreach x [list $tp $tm] { if {![string is double -strict $x]} { thr::fail "tap_value: '$x' is not a number" } }
    return [expr {0.5 * ($tp - $tm)}]
}

# The worst (largest) magnitude of several values, with its index.
proc thr::worst_abs {vals} {
    if {![llength $vals]} { thr::fail "worst_abs: no values" }
    set w {}; set k {}
    set i 0
    foreach v $vals {
        if {![string is double -strict $v]} { thr::fail "worst_abs: '$v' is not a number" }
        if {$w eq "" || abs($v) > $w} { set w [expr {abs($v)}]; set k $i }
        incr i
    }
    return [list $w $k]
}

# Sign-magnitude trim: the list of {s magnitude} from the most negative value to the most
# positive (s = 0 raises the threshold, s = 1 lowers it; s = 1 with magnitude 0 is the
# same current as s = 0 with 0 and is left out).
proc thr::trim_sequence {bits} {
    set n [expr {(1 << $bits) - 1}]
    set out {}
    for {set m $n} {$m >= 0} {incr m -1} { lappend out [list 0 $m] }
    for {set m 1} {$m <= $n} {incr m} { lappend out [list 1 $m] }
    return $out
}

# The signed value of a trim code: -m for s = 0, +m for s = 1.
proc thr::trim_value {s m} { return [expr {$s ? $m : -$m}] }

# The trim code {s m} of a signed value.
proc thr::trim_code {v} {
    if {![string is integer -strict $v]} { thr::fail "trim_code: '$v' is not an integer" }
    return [expr {$v >= 0 ? [list 1 $v] : [list 0 [expr {-$v}]]}]
}

# --- the deck ----------------------------------------------------------------------

proc thr::env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { thr::fail "\$$name is not set (run the bench through signoff)" }
    return $env($name)
}

proc thr::bits_of {code n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($code >> $i) & 1}] }
    return $out
}

# The vref source's value (volts).
proc thr::vref {} {
    variable vref_code
    return [expr {[thr::env SIGNOFF_VDDQ] * (0.600 + 0.0045 * $vref_code)}]
}

# A static CMOS control: a bench source through 1 kohm (altered by thr::set_ctl).
proc thr::ctl {node level} {
    return [list "v_$node ${node}_s 0 dc [expr {$level ? {{vdd}} : 0}]" "r_$node ${node}_s $node 1k"]
}

# SIGNS is a dict: sign node -> "dc 0|1" or a PULSE for sg (the complement gets the
# inverse), nodes h2sg, h1sg0 .. h1sg3; any node not given is static at 1 (as in use).
proc thr::deck {title signs} {
    variable tclk; variable t0; variable tedge
    set h [thr::env SIGNOFF_HEADER]
    set n [thr::env SIGNOFF_NETLIST]
    foreach f [list $h $n] { if {![file readable $f]} { thr::fail "missing file $f" } }
    set vdd [thr::env SIGNOFF_VDD]
    set l [list "* $title (written by benches/threshold.tcl; corner [thr::env SIGNOFF_CORNER])" ".include $h" ".include $n"]
    # 1 Tohm from every node to ground (1 pA a volt): a DAC cell that is off leaves its tail
    # node held by one steering switch only, and a fresh operating point's gmin stepping
    # once found the matrix singular there (xh1s2.xc4.tail, typical corner, h1 code 58)
    lappend l ".option rshunt=1e12"
    lappend l "vvdd vdd 0 {vdd}" "vvss vss 0 0"
    lappend l "* reference current: 20 uA with 1 Mohm beside it (docs/blocks.md)" "iiref 0 iref 20u" "riref iref 0 1meg"
    lappend l "xbias iref ib_gm ib_h1 ib_h2 ib_trim ib_core ib_dqs vdd vss bias_gen"
    lappend l "* ib_dqs feeds the strobe path in the lane: here a bench rppd" "xrl_dqs ib_dqs 0 0 rppd w=1u l=20u b=0 m=1"
    # clocks: 1 GHz complements, real edges through 50 ohm
    set tp [expr {$tclk / 2 - $tedge}]
    lappend l "vcke ckes 0 pulse(0 {vdd} [thr::fmt $t0] [thr::fmt $tedge] [thr::fmt $tedge] [thr::fmt $tp] [thr::fmt $tclk])" "rcke ckes clke 50"
    lappend l "vcko ckos 0 pulse({vdd} 0 [thr::fmt $t0] [thr::fmt $tedge] [thr::fmt $tedge] [thr::fmt $tp] [thr::fmt $tclk])" "rcko ckos clko 50"
    # the pad generator: le around the even samples, lo around the odd ones
    set vr [thr::vref]
    set tw [expr {$t0 + $tclk / 2 + 250e-12}]
    set pw [expr {$tclk / 2 - $tedge}]
    lappend l "vle le 0 dc [thr::fmt $vr]" "vlo lo 0 dc [thr::fmt $vr]"
    lappend l "vsel sel 0 pulse(0 1 [thr::fmt $tw] [thr::fmt $tedge] [thr::fmt $tedge] [thr::fmt $pw] [thr::fmt $tclk])"
    lappend l "bgen gen 0 v = v(lo) + (v(le) - v(lo)) * v(sel)"
    lappend l "* 40 ohm source, the specification's 200 fF of pad and ESD" "rgen gen pad 40" "cpad pad 0 200f"
    lappend l "* VREF from its 6-bit code through 200 ohm, with 2 pF of bench decoupling" "vvref vref_s 0 dc [thr::fmt $vr]" "rvref vref_s vref 200" "cvref vref 0 2p"
    # codes and signs
    foreach node {h2sg h1sg0 h1sg1 h1sg2 h1sg3} {
        set spec [expr {[dict exists $signs $node] ? [dict get $signs $node] : "dc 1"}]
        if {[lindex $spec 0] eq "dc"} {
            set b [lindex $spec 1]
            lappend l {*}[thr::ctl $node $b] {*}[thr::ctl ${node}b [expr {!$b}]]
        } else {
            lappend l "v_$node ${node}_s 0 $spec" "r_$node ${node}_s $node 1k"
            lappend l "b_${node}b ${node}b_s 0 v = {vdd} - v(${node}_s)" "r_${node}b ${node}b_s ${node}b 1k"
        }
    }
    for {set i 0} {$i < 6} {incr i} {
        lappend l {*}[thr::ctl h2c$i 0]
        foreach k {0 1 2 3} { lappend l {*}[thr::ctl h1${k}c$i 0] }
    }
    foreach k {0 1 2 3} {
        lappend l {*}[thr::ctl t${k}s 0]
        for {set i 0} {$i < 5} {incr i} { lappend l {*}[thr::ctl t${k}c$i 0] }
    }
    # the blocks, wired as in circuits/dq_bit.spice (h1 DACs: +h1 slicers 0 and 2 on jkn)
    lappend l "xgm pad vref sump sumn ib_gm vss vdd vss gm_deg"
    lappend l "xh2 h2sg h2sgb vss [join [lmap i {0 1 2 3 4 5} {set x h2c$i}] { }] sump sumn ib_h2 vdd vss tap_dac"
    foreach k {0 1 2 3} o {{j0n j0p} {j1p j1n} {j2n j2p} {j3p j3n}} {
        lappend l "xh1s$k h1sg$k h1sg${k}b vdd [join [lmap i {0 1 2 3 4 5} {set x h1${k}c$i}] { }] $o ib_h1 vdd vss tap_dac"
        lappend l "xtr$k t${k}s [join [lmap i {0 1 2 3 4} {set x t${k}c$i}] { }] j${k}p j${k}n ib_trim vdd vss trim_dac"
    }
    lappend l "xcore sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 ib_core vdd vss dfe_core"
    lappend l "* wire loads as in circuits/dq_bit.spice; unroll_mux's inputs about 5 fF more on each q"
    lappend l "cw_pad pad 0 12f" "cw_sump sump 0 8f" "cw_sumn sumn 0 8f"
    foreach k {0 1 2 3} { lappend l "cw_j${k}p j${k}p 0 3f" "cw_j${k}n j${k}n 0 3f" "cw_q$k q$k 0 10f" }
    lappend l "* a node that equals the time (1 V a second), for the session's stops (a stop on time"
    lappend l "* itself set before a new transient lies in the previous one's past)" "vtnow tnow 0 pwl(0 0 1 1)"
    lappend l ".save v(tnow) v(sump) v(sumn) v(q0) v(q1) v(q2) v(q3) [join [lmap k {0 1 2 3} {set x "v(xcore.xs$k.ap) v(xcore.xs$k.an)"}] { }]"
    lappend l ".end"
    return $l
}

# --- the session -------------------------------------------------------------------

# Opens ngspice in pipe mode on DECK in RUNDIR (with the kit's .spiceinit, one thread;
# scripts/ngspice.tcl, ngs::pipe_open).
proc thr::open_session {deck rundir} {
    variable sess
    if {[catch {ngs::pipe_open ::thr::sess $deck $rundir} r]} { thr::fail $r }
    set sess(started) 0
    set sess(stops) 0
}

proc thr::close_session {} { ngs::pipe_close ::thr::sess }

# Sends the command lines CMDS and returns ngspice's output up to a marker. Any line
# that ngspice marks as an error ends the bench.
proc thr::cmd {cmds} {
    if {[catch {ngs::pipe_cmd ::thr::sess $cmds} r]} { thr::fail $r }
    return $r
}

# Runs the transient on to time T and returns, for slicers 0 .. 3, the decision as the
# sign of its regenerating nodes (1 when an lies above ap, which the latch takes as
# q = 1) and the latch output q, each 0 or 1: {d0 d1 d2 d3 q0 q1 q2 q3}.
proc thr::run_to {t} {
    variable sess; variable tmax
    set c "delete all\nstop when v(tnow) > [thr::fmt $t]"
    if {!$sess(started)} {
        append c "\ntran 10p 100u 0 [thr::fmt $tmax]"
        set sess(started) 1
    } else {
        append c "\nresume"
    }
    append c "\nlet nn = length(time)\nlet tt = time\[nn-1\]"
    set e "echo @@q \$&tt"
    foreach k {0 1 2 3} {
        append c "\nlet dd$k = v(xcore.xs$k.an)\[nn-1\] - v(xcore.xs$k.ap)\[nn-1\]\nlet qq$k = v(q$k)\[nn-1\]"
        append e " \$&dd$k"
    }
    foreach k {0 1 2 3} { append e " \$&qq$k" }
    append c "\n$e"
    set out [thr::cmd $c]
    incr sess(stops)
    set half [expr {[thr::env SIGNOFF_VDD] / 2.0}]
    foreach line $out {
        if {[regexp {^@@q (.*)$} $line -> rest]} {
            set vals [regexp -all -inline {\S+} $rest]
            if {[llength $vals] != 9} { thr::fail "garbled decisions '$line'" }
            set tt [lindex $vals 0]
            foreach v $vals { if {![string is double -strict $v]} { thr::fail "decision '$v' is not a number" } }
            if {$tt < $t} { thr::fail "the transient stopped at [thr::fmt $tt], before [thr::fmt $t]" }
            set out {}
            foreach v [lrange $vals 1 4] { lappend out [expr {$v > 0}] }
            foreach v [lrange $vals 5 8] { lappend out [expr {$v > $half}] }
            return $out
        }
    }
    thr::fail "no decisions read at [thr::fmt $t] (output: [join [lrange $out end-5 end] { | }])"
}

# Ends the transient: the next run_to starts a new one from a fresh operating point (so a
# code change needs no settling: a binary DAC's code change kicks its shared bias lines,
# which take tens of ns to settle; design notes).
proc thr::restart {} {
    variable sess
    thr::cmd "destroy all"
    set sess(started) 0
}

# The gain from the pad (minus VREF) to the summing nodes, v(sump) - v(sumn), from two
# operating points with the pad at VREF -+ DV (the levels are left at VREF after).
proc thr::gain {{dv 10e-3}} {
    set v {}
    foreach x [list [expr {-$dv}] $dv] {
        thr::set_level e $x; thr::set_level o $x
        set out [thr::cmd "op\nlet gd = v(sump) - v(sumn)\necho @@g \$&gd\ndestroy all"]
        set got {}
        foreach line $out { if {[regexp {^@@g (\S+)\s*$} $line -> g]} { set got $g } }
        if {![string is double -strict $got]} { thr::fail "gain: no summing-node voltage read (output: [join [lrange $out end-3 end] { | }])" }
        lappend v $got
    }
    thr::set_level e 0.0; thr::set_level o 0.0
    set a [expr {([lindex $v 1] - [lindex $v 0]) / (2.0 * $dv)}]
    if {$a <= 0.1 || $a > 2} { thr::fail "gain: pad to summing nodes [thr::fmt $a] V/V, outside 0.1 to 2" }
    return $a
}

# Sets static controls: a dict node -> 0|1, applied at once (alter of their sources).
proc thr::set_ctl {ctl} {
    set vdd [thr::env SIGNOFF_VDD]
    set c {}
    dict for {node b} $ctl {
        if {$b ne "0" && $b ne "1"} { thr::fail "control $node: '$b' is not 0 or 1" }
        lappend c "alter v_$node dc = [expr {$b ? $vdd : 0}]"
    }
    if {[llength $c]} { thr::cmd [join $c \n] }
}

# The controls of a code: dict of node -> bit for PREFIX0 .. PREFIX(n-1).
proc thr::code_ctl {prefix code n} {
    set d {}
    foreach b [thr::bits_of $code $n] i [lsort -integer [lrange {0 1 2 3 4 5 6 7} 0 [expr {$n - 1}]]] { dict set d $prefix$i $b }
    return $d
}

# Sets a pad level for the even (le) or odd (lo) phase, as pad minus VREF (volts).
proc thr::set_level {phase v} {
    set src [expr {$phase eq "e" ? "vle" : "vlo"}]
    thr::cmd "alter $src dc = [thr::fmt [expr {[thr::vref] + $v}]]"
}

# Times of the stops of cycle N: after the even and after the odd sampling edge.
proc thr::t_even {n} { variable t0; variable tclk; variable tread; return [expr {$t0 + $n * $tclk + $tread}] }
proc thr::t_odd {n} { variable t0; variable tclk; variable tread; return [expr {$t0 + ($n + 0.5) * $tclk + $tread}] }
