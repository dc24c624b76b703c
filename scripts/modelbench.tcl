# modelbench.tcl: the block simulations that the model bench (`tclsh benches/lane.tcl model`)
# fits the statistical model's front end to, at the corner that signoff gives, and the model
# bench's pieces. Procs only: sourcing this file runs nothing.
#
#   source scripts/ngspice.tcl; source scripts/lanemeas.tcl; source scripts/modelbench.tcl
#   mb::check_ports ROOT           ;# dq_bit's port list as these decks wire it, or an error
#   mb::dcac_deck ROOT DIR NT NM   ;# deck A: op, .ac, the pad's dc sweep, the h2 sweep
#   mb::dcac_read DIR NT           ;# its tables as a dict of lists
#   mb::thr_session ROOT DIR NT NM DC CODES TRIM_H1 ;# slicer thresholds at the h1 codes CODES, then
#                                  ;# the trims at h1 code TRIM_H1 (pipe mode, the threshold library
#                                  ;# of benches/threshold.tcl; mb::session_open, mb::h1_sets)
#   mb::json DICT                  ;# the block results as JSON for model/fitbench.py
#   mb::kick_deck ROOT DIR NT NM   ;# deck K: the summing-node differential at the sampling instant
#   mb::kick_read DIR              ;# its means per level: before the edges and at the sampling instant
#   mb::blocks ROOT DIR ?EXTRA?    ;# decks A and K, the threshold session: the block results (a dict);
#                                  ;# deck K and EXTRA's runs beside deck A and the session
#   mb::fit DIR BLOCKS             ;# blocks.json, the fit and the eye (model/fitbench.py): params.json
#   mb::figures OUT                ;# the fit's output checked, for printing
# The model bench's top is benches/lane.tcl (mode model), which adds the strobe table.
#
# Every deck instantiates dq_bit (circuits/dq_bit.spice: the real loads of every node) with
# bias_gen, the cells from $SIGNOFF_NETLIST and the corner from $SIGNOFF_HEADER. The pad is
# driven from a bench generator through 40 ohm into the specification's 200 fF of pad and
# ESD; VREF comes from its 6-bit code (31) through 200 ohm with 2 pF of bench decoupling;
# every CMOS control is a bench source through 1 kohm, as in the lane (benches/lane.tcl).
#
# What is measured and what is inferred:
#   deck A (one batch run, Sparse 1.3, clocks static low: the slicers held in precharge):
#     - .ac, 10 MHz to 30 GHz: v(sump) - v(sumn) against v(pad) (the front end from the pad to
#       the summing nodes: fitted to a gain, a real zero and a pole pair, with its delay taken
#       out, in model/fitbench.py), and the DQ bit's admittance at the pad (the generator's
#       current less the bench's 200 fF): its conductance (the termination) and capacitance
#       (termination, write driver, gm_deg's input, the pad wire), which the model adds to the
#       route's pad capacitance;
#     - a dc sweep of the generator: v(pad) - v(vref) and v(sump) - v(sumn), the static map
#       from a generator level to the slicer input (the thresholds below are found as
#       generator levels and read through it); its slope at VREF checks the ac gain;
#     - the h2 tap: one dc sweep through its codes 0, 21, 42 and 63 at one sign, then the same
#       codes at the other (mb::h2_codes, mb::h2_states): the tap's value at a code is half the
#       change of v(sump) - v(sumn) between the signs. The sign nets dh2/dh2b are
#       unroll_mux's outputs inside dq_bit, forced here by bench sources on the nets xdq.dh2
#       and xdq.dh2b (the h2 DAC's driver sees the levels the mux gives it in use);
#       mb::check_ports fails if dq_bit no longer names those nets so.
#   the threshold session (one pipe-mode session, clocks at 1 GHz through 50 ohm, the loop
#     closed as in use, h2 at code 0, the deserialiser held in reset; the threshold library of
#     benches/threshold.tcl, mb::thr_session): the four slicers' thresholds after 0s (each
#     counted decision follows a 0 of the slicer and of the other phase's measured slicer: the
#     slicers' memory of their own and the other phase's last decisions does not enter), each
#     set from a fresh operating point, first at h1 code 0 (the slicers' systematic offsets: no
#     mismatch in this bench), then at h1 codes 5, 16 and 63 (mb::h1_codes: the h1 tap's change
#     from code 0 on each side, which the model interpolates linearly between these codes; the
#     tap compresses over its codes through the jk-port mirrors, so a straight line from code 5
#     put the model's h1 at code 22 10 to 12 mV above the transistors'; the set was chosen on the
#     session's own thresholds at every code, dev/h1_curve.tcl: README, the model's first tap; each
#     step of the binary DAC is the taps bench's), then, h1 back at code 5 (mb::trim_h1), with
#     the trims of slicers 0 and 2 at +8
#     (s = 1, current on jkp, threshold down) and of slicers 1 and 3 at -8 (s = 0, on jkn,
#     threshold up): the trim step per value on each port side, a straight line over 8 values,
#     each on the port that does not carry that slicer's h1 (as at the calibration's crossings,
#     where the trim opposes h1); then the trims at full scale (+-31 with 5 bits), the same
#     sides: the trim's reach, where its current falls off from the straight line.
#   The strobe table (the strobe path's clke edge at every eighth code) is the lane script's
#   (benches/lane.tcl), run before these (one run stepping the code) and added to the block results before the fit.
#   Not run: the slicer's aperture (its box-car width stays the parameter set's; the eye is
#   over the sampling phase, so the aperture's time does not enter it).
# Cost, measured (typical corner, 2026-12-19, `/usr/bin/time -v signoff sim ... model`): about
# 45 CPU s deck A (op, ac and parsing 11 s, the gmin stepping at each change of h2 code about
# 2.4 s each); the session with the bisection it had then took 39 clocks (363 CPU s for the
# whole bench with the strobe table and deck K). On the threshold library the session took 61 to
# 70 clocks (typical corner, 2026-12-20) and the whole bench 251 to 477 CPU s (the strobe table
# 47 and 100 s of it: the higher figures on a loaded machine). With the h1 codes 0, 5, 16 and 63
# (2026-12-21, dfe_core extracted, `signoff sim signoff/lane.toml model`, the bench before and
# after side by side on a machine loaded to about 5 to 7): 149 clocks and 389 CPU s for the
# session at typical against 99 clocks before (about 228 CPU s); the whole bench 511 against 355
# CPU s (550 against 404 side by side on a quiet machine, commit 9270e44 against e9ff966); at slow 148
# clocks, 322 CPU s (README, the model's first tap).

# the threshold library (its procs only) and lanecalc::stat_cpu (mb::cpu)
source [file join [file dirname [file dirname [file normalize [info script]]]] benches threshold.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts lanecalc.tcl]

namespace eval mb {
    variable ui 500e-12
    variable tclk 1e-9          ;# DQS at 1 GHz
    variable tedge 40e-12       ;# clock and generator edges
    variable t0 2e-9            ;# first rising edge of clke in the session
    variable vref_code 31
    variable rgen 40            ;# generator source resistance (ohm)
    variable h1_codes {0 5 16 63} ;# the session's h1 codes (mb::thr_session; README, the model's first tap)
    variable trim_h1 5          ;# the h1 code of the session's trim sets (one of h1_codes)
    # the threshold session's DQ bit (mb::session_open): front, dq_bit with its deser28 instance
    # replaced by deser28's measured input load (the offset bench's front deck; deser28 is held in
    # reset in this session and is two stages past the slicers), Sparse 1.3; whole, the whole
    # dq_bit under KLU, as before 2026-12-22 (docs/attempts/ci-time.md)
    variable session_bit front
    variable trim_value 8       ;# the session's trim magnitude (slicers 0, 2 at +8, 1, 3 at -8)
    # the dc sweep: generator within +-gen_span/2 of its VREF level; +-0.6 V reaches about +-0.15 V at
    # the slicer input, beyond the h1 tap's thresholds at code 63 (about +-110 mV at the slow corner,
    # which +-0.4 V, +0.096 V there, did not reach; design notes)
    variable gen_span 1.2
    variable gen_step 20e-3
}

proc mb::fail {msg} { error "modelbench: $msg" }

proc mb::fmt {x} { return [format %.9g $x] }

proc mb::env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { mb::fail "\$$name is not set (run the bench through signoff)" }
    return $env($name)
}

proc mb::num {who args} {
    foreach x $args { if {![ngs::finite $x]} { mb::fail "$who: '$x' is not a finite number" } }
}

proc mb::bits_of {code n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($code >> $i) & 1}] }
    return $out
}

# --- dq_bit's port list ------------------------------------------------------------------
# The port list these decks wire, for NT tap bits (h1c0.., h2c0..) and NM trim bits.
proc mb::expected_ports {nt nm} {
    set p {pad vref clke clko}
    for {set i 0} {$i < $nt} {incr i} { lappend p h1c$i }
    lappend p h1s h1sb
    for {set i 0} {$i < $nt} {incr i} { lappend p h2c$i }
    foreach k {0 1 2 3} {
        lappend p t${k}s
        for {set i 0} {$i < $nm} {incr i} { lappend p t${k}c$i }
    }
    lappend p odt_en cal_en wr_d wr_oe wr_seg0 wr_seg1 fsel fval rstb q0 q1 q2 q3 q4 q5 q6 q7 wclk
    lappend p ib_gm ib_h1 ib_h2 ib_trim vdd vddq vddq_odt vss
    return $p
}

# Reads the .subckt line of NAME (with its + continuations) from TEXT: {ports body-lines}.
proc mb::subckt {text name} {
    set lines [split $text \n]
    set i 0; set n [llength $lines]
    while {$i < $n} {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" [lindex $lines $i] -> rest]} break
        incr i
    }
    if {$i >= $n} { mb::fail "no .subckt $name" }
    set ports [regexp -all -inline {\S+} $rest]
    incr i
    while {$i < $n && [regexp {^\+\s*(.*)$} [lindex $lines $i] -> more]} { lappend ports {*}[regexp -all -inline {\S+} $more]; incr i }
    set body {}
    while {$i < $n && ![regexp -nocase {^\.ends} [lindex $lines $i]]} {
        set l [lindex $lines $i]
        if {![regexp {^\s*\*} $l] && [string trim $l] ne ""} { lappend body $l }
        incr i
    }
    if {[lsearch -regexp $ports {=}] >= 0} { mb::fail "$name: parameters on the .subckt line are not expected" }
    return [list $ports $body]
}

# Checks circuits/dq_bit.spice and circuits/dq_eq.spice (the equaliser it instantiates) against
# what the decks wire: dq_bit's port list exactly (tap width from the number of h1c ports, the
# same for h2); its equaliser xeq, whose h2 sign inputs h2sg/h2sgb are the nets dh2/dh2b that
# its own unroll_mux drives (forced in deck A); inside dq_eq the h2 DAC xh2 on h2sg/h2sgb, the
# mux driving dh2, and the summing nodes sump/sumn and slicer outputs s0..s3 of xcore (read by
# name as xdq.xeq.*). Returns {tapbits trimbits}. A port-list change is an error here, not a
# silently miswired deck.
proc mb::check_ports {root} {
    set text ""
    foreach n {dq_bit dq_eq} {
        set f [file join $root circuits $n.spice]
        if {![file readable $f]} { mb::fail "missing file $f" }
        set fh [open $f r]; append text [read $fh] \n; close $fh
    }
    return [mb::check_ports_text $text]
}

proc mb::check_ports_text {text} {
    lassign [mb::subckt $text dq_bit] ports body
    set nt [llength [lsearch -all -regexp $ports {^h1c[0-9]+$}]]
    set nm [llength [lsearch -all -regexp $ports {^t0c[0-9]+$}]]
    if {$nt < 1 || $nm < 1} { mb::fail "dq_bit: no h1 code or trim ports in its port list" }
    set want [mb::expected_ports $nt $nm]
    if {$ports ne $want} { mb::fail "dq_bit: its port list ($ports) is not the one the model bench wires ($want)" }
    # the equaliser: its h2 sign inputs on dh2 dh2b, which its own mux outputs drive
    lassign [mb::subckt $text dq_eq] eports ebody
    set xeq [mb::joined $body xeq]
    if {$xeq eq "" || [lindex $xeq end] ne "dq_eq"} { mb::fail "dq_bit: no instance xeq of dq_eq" }
    set nodes [lrange $xeq 1 end-1]
    if {[llength $nodes] != [llength $eports]} { mb::fail "dq_bit: xeq has [llength $nodes] nodes for the [llength $eports] ports of dq_eq" }
    foreach p {h2sg h2sgb dh2 dh2b} want {dh2 dh2b dh2 dh2b} {
        set i [lsearch -exact $eports $p]
        if {$i < 0 || [lindex $nodes $i] ne $want} { mb::fail "dq_bit: dq_eq's $p is not on the net $want ([expr {$i < 0 ? "no such port" : [lindex $nodes $i]}])" }
    }
    # inside dq_eq: the h2 DAC, the mux, the core
    set h2 [mb::joined $ebody xh2]
    if {[lrange $h2 1 2] ne {h2sg h2sgb} || [lindex $h2 end] ne "tap_dac"} { mb::fail "dq_eq: xh2 is not 'xh2 h2sg h2sgb ... tap_dac' ($h2)" }
    if {[lsearch -exact $h2 sump] < 0 || [lsearch -exact $h2 sumn] < 0} { mb::fail "dq_eq: xh2 does not drive sump and sumn ($h2)" }
    set mux [lsearch -inline -regexp $ebody {\munroll_mux\s*$}]
    if {$mux eq "" || [lsearch -exact [regexp -all -inline {\S+} $mux] dh2] < 0} { mb::fail "dq_eq: no unroll_mux instance driving dh2" }
    set cw [mb::joined $ebody xcore]
    if {[lrange $cw 1 2] ne {sump sumn} || [lrange $cw 13 16] ne {s0 s1 s2 s3} || [lindex $cw end] ne "dfe_core"} {
        mb::fail "dq_eq: xcore is not 'xcore sump sumn j0p .. j3n clke clko s0 s1 s2 s3 ... dfe_core' ($cw)"
    }
    return [list $nt $nm]
}

# The words of instance NAME in BODY (a subckt's lines, + continuations joined), or "".
proc mb::joined {body name} {
    set out {}
    set in 0
    foreach l $body {
        if {[regexp {^\+\s*(.*)$} $l -> more]} { if {$in} { lappend out {*}[regexp -all -inline {\S+} $more] }; continue }
        if {$in} break
        if {[lindex [regexp -all -inline {\S+} $l] 0] eq $name} { set in 1; set out [regexp -all -inline {\S+} $l] }
    }
    return $out
}

# --- the fixture ------------------------------------------------------------------------
proc mb::vref {} {
    variable vref_code
    return [expr {[mb::env SIGNOFF_VDDQ] * (0.600 + 0.0045 * $vref_code)}]
}

# The generator level that puts the pad near VREF with the termination at 40 ohm (a start:
# the decks read the pad itself).
proc mb::gen0 {} {
    return [expr {2.0 * [mb::vref] - [mb::env SIGNOFF_VDDQ]}]
}

proc mb::ctl {node level} {
    return [list "v_$node ${node}_s 0 dc [expr {$level ? {{vdd}} : 0}]" "r_$node ${node}_s $node 1k"]
}

# The deck's fixed part. CLOCKS: static (both low) or clocked (1 GHz complements from T0);
# H1, H2: the h1 and h2 codes (sources v_h1cI, v_h2cI, altered by the decks' control); H2
# "hx": deck A's h2 sweep (mb::h2_sources).
proc mb::fixture {root title clocks h1 h2 nt nm {bit whole}} {
    set root [file normalize $root]
    variable tclk; variable tedge; variable t0; variable rgen
    set h [mb::env SIGNOFF_HEADER]
    set n [mb::env SIGNOFF_NETLIST]
    foreach f [list $h $n [file join $root circuits dq_bit.spice] [file join $root circuits dq_eq.spice] [file join $root benches bias_ref.spice]] { if {![file readable $f]} { mb::fail "missing file $f" } }
    if {$bit ni {whole front}} { mb::fail "fixture: bit '$bit' is neither whole nor front" }
    set l [list "* $title (written by scripts/modelbench.tcl; corner [mb::env SIGNOFF_CORNER])" ".include $h" ".include $n" ".include [file join $root circuits dq_bit.spice]"]
    if {$bit eq "front"} {
        # dq_bit with its deser28 instance replaced by deser28's measured input load (the offset
        # bench's front deck, benches/threshold.tcl thr::front_lines): no reset, word outputs or
        # word clock
        lassign [thr::front_lines [file join $root circuits dq_bit.spice] [file join $root circuits deser28.spice] $thr::front_sides] fports flines
        lappend l {*}$flines
    }
    lappend l "vvdd vdd 0 {vdd}" "vvddq vddq 0 {vddq}" "vvddq_odt vddq_odt 0 {vddq}"
    lappend l ".include [file join $root benches bias_ref.spice]"
    lappend l "* the bench's reference current into bias_gen (benches/bias_ref.spice, shared by every bench)" "xiref iref bias_ref"
    lappend l "xbias iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd 0 bias_gen"
    lappend l "* ib_dqs feeds the strobe path in the lane: here a bench rppd" "xrl_dqs ib_dqs 0 0 rppd w=1u l=20u b=0 m=1"
    if {$clocks eq "static"} {
        lappend l "* clocks static low: the slicers in precharge" "vcke ckes 0 dc 0" "rcke ckes clke 50" "vcko ckos 0 dc 0" "rcko ckos clko 50"
    } elseif {$clocks eq "clocked"} {
        set tp [expr {$tclk / 2 - $tedge}]
        lappend l "* 1 GHz complements, real edges, through 50 ohm"
        lappend l "vcke ckes 0 pulse(0 {vdd} [mb::fmt $t0] [mb::fmt $tedge] [mb::fmt $tedge] [mb::fmt $tp] [mb::fmt $tclk])" "rcke ckes clke 50"
        lappend l "vcko ckos 0 pulse({vdd} 0 [mb::fmt $t0] [mb::fmt $tedge] [mb::fmt $tedge] [mb::fmt $tp] [mb::fmt $tclk])" "rcko ckos clko 50"
    } else { mb::fail "fixture: clocks '$clocks' is neither static nor clocked" }
    # the generator: level le around the even samples, lo around the odd ones (sel = 1
    # from 350 ps before each even edge to 150 ps after it); static: sel = 0, so lo alone
    set g0 [mb::gen0]
    set tw [expr {$t0 - 350e-12}]
    set pw [expr {$tclk / 2 - $tedge}]
    lappend l "vle le 0 dc [mb::fmt $g0]" "vlo lo 0 dc [mb::fmt $g0] ac 1"
    if {$clocks eq "clocked"} {
        lappend l "vsel sel 0 pulse(0 1 [mb::fmt $tw] [mb::fmt $tedge] [mb::fmt $tedge] [mb::fmt $pw] [mb::fmt $tclk])"
    } else { lappend l "vsel sel 0 dc 0" }
    lappend l "bgen gen 0 v = v(lo) + (v(le) - v(lo)) * v(sel)"
    lappend l "* $rgen ohm source, the specification's 200 fF of pad and ESD" "rgen gen pad $rgen" "cpad pad 0 200f"
    lappend l "* VREF from its 6-bit code through 200 ohm, with 2 pF of bench decoupling" "vvref vref_s 0 dc [mb::fmt [mb::vref]]" "rvref vref_s vref 200" "cvref vref 0 2p"
    # codes
    set hp {}; set h2p {}
    set c1 [mb::bits_of $h1 $nt]
    for {set i 0} {$i < $nt} {incr i} {
        lappend l {*}[mb::ctl h1c$i [lindex $c1 $i]]
        lappend hp h1c$i
        lappend h2p h2c$i
    }
    if {$h2 eq "hx"} {
        lappend l {*}[mb::h2_sources $nt]
    } else {
        set c2 [mb::bits_of $h2 $nt]
        for {set i 0} {$i < $nt} {incr i} { lappend l {*}[mb::ctl h2c$i [lindex $c2 $i]] }
    }
    lappend l {*}[mb::ctl h1s 1] {*}[mb::ctl h1sb 0]
    set tp {}
    foreach k {0 1 2 3} {
        lappend l {*}[mb::ctl t${k}s 0]; lappend tp t${k}s
        for {set i 0} {$i < $nm} {incr i} { lappend l {*}[mb::ctl t${k}c$i 0]; lappend tp t${k}c$i }
    }
    if {$bit eq "whole"} {
        foreach {node v} {odt_en 1 cal_en 0 wr_d 0 wr_oe 0 wr_seg0 1 wr_seg1 1 fsel 0 fval 0 rstb 0} { lappend l {*}[mb::ctl $node $v] }
        lappend l "xdq pad vref clke clko [join $hp { }] h1s h1sb [join $h2p { }] [join $tp { }] odt_en cal_en wr_d wr_oe wr_seg0 wr_seg1 fsel fval rstb dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wclk ib_gm ib_h1 ib_h2 ib_trim vdd vddq vddq_odt 0 dq_bit"
        lappend l "* the logic's inputs load the word outputs: about 5 fF each"
        foreach q {dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wclk} { lappend l "cl_$q $q 0 5f" }
    } else {
        foreach {node v} {odt_en 1 cal_en 0 wr_d 0 wr_oe 0 wr_seg0 1 wr_seg1 1 fsel 0 fval 0} { lappend l {*}[mb::ctl $node $v] }
        # the same nodes as the whole bit's line, for the ports that dq_bit_front keeps
        set want [concat pad vref clke clko $hp h1s h1sb $h2p $tp odt_en cal_en wr_d wr_oe wr_seg0 wr_seg1 fsel fval ib_gm ib_h1 ib_h2 ib_trim vdd vddq vddq_odt vss]
        if {$fports ne $want} { mb::fail "fixture: dq_bit_front's ports are not the ones wired here: $fports" }
        lappend l "xdq [join [lreplace $want end end 0] { }] dq_bit_front"
    }
    return $l
}

proc mb::write {file lines} {
    set f [open $file w]; puts $f [join $lines \n]; close $f
}

# --- deck A: op, ac, the generator's dc sweep, the h2 sweep -------------------------------
# The h2 codes of deck A: 0, the even bits alone (21 for six bits), the odd bits alone (42)
# and the full code (63): every bit on in some code, each code a change of sign of every
# bit from the one before. (Every change of code costs the operating point a gmin-stepping
# pass, about 2.4 CPU s on this deck, so not all 64 codes are run; the taps bench runs them.)
proc mb::h2_codes {nt} {
    set ev 0; set od 0
    for {set i 0} {$i < $nt} {incr i} { if {$i % 2} { incr od [expr {1 << $i}] } else { incr ev [expr {1 << $i}] } }
    return [lsort -integer -unique [list 0 $ev $od [expr {(1 << $nt) - 1}]]]
}

# The states of deck A's h2 sweep, {code sign} in order: the codes upwards at sign 0, the
# sign flipped once at the full code, the codes downwards at sign 1 (one flip of the h2
# driver's positive feedback in the whole sweep).
proc mb::h2_states {nt} {
    set out {}
    set cs [mb::h2_codes $nt]
    foreach c $cs { lappend out [list $c 0] }
    foreach c [lreverse $cs] { lappend out [list $c 1] }
    return $out
}

# The PWL points (hx, value) of one control along the states: VALS its value in each state.
proc mb::h2_pwl {vals} {
    set pts {}
    set j 0
    foreach v $vals {
        if {$j > 0} { lappend pts [expr {10 * $j - 2}] $v }
        lappend pts [expr {10 * $j}] $v [expr {10 * $j + 2}] $v
        incr j
    }
    return $pts
}

# Deck A's h2 controls: the code bits through 1 kohm (behavioural bench sources that follow
# the swept node hx), and the sign forced on unroll_mux's outputs dh2 (and dh2b, its
# complement) inside dq_bit.
proc mb::h2_sources {nt} {
    set vdd [mb::env SIGNOFF_VDD]
    set st [mb::h2_states $nt]
    set l [list "vhx hx 0 dc 0"]
    for {set i 0} {$i < $nt} {incr i} {
        set vals [lmap x $st {expr {(([lindex $x 0] >> $i) & 1) ? $vdd : 0}}]
        lappend l "b_h2c$i h2c${i}_s 0 v = pwl(v(hx), [join [mb::h2_pwl $vals] {, }])" "r_h2c$i h2c${i}_s h2c$i 1k"
    }
    set vals [lmap x $st {expr {[lindex $x 1] ? $vdd : 0}}]
    lappend l "bfh2 xdq.dh2 0 v = pwl(v(hx), [join [mb::h2_pwl $vals] {, }])" "bfh2b xdq.dh2b 0 v = {vdd} - v(xdq.dh2)"
    return $l
}

proc mb::dcac_deck {root dir nt nm} {
    variable gen_span; variable gen_step; variable rgen
    set run [file join $dir dcac]
    file mkdir $run
    set l [mb::fixture $root "model bench deck A: front end ac, pad load, dc map, h2 tap" static 0 hx $nt $nm]
    # Sparse 1.3 (no klu) and plain Newton first: the dc sweeps continue from point to point
    set g0 [mb::gen0]
    set ga [expr {$g0 - $gen_span / 2}]; set gb [expr {$g0 + $gen_span / 2}]
    set vdd [mb::env SIGNOFF_VDD]
    lappend l ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend l "op" "echo mb_op [mb::fmt 0] \$&v(xdq.xeq.sump) \$&v(xdq.xeq.sumn) \$&v(pad) \$&v(vref)"
    lappend l "ac dec 20 10e6 30e9"
    lappend l "let fr = real(frequency)" "let hs = (v(xdq.xeq.sump) - v(xdq.xeq.sumn)) / v(pad)"
    lappend l "let ypad = (v(gen) - v(pad)) / $rgen / v(pad) - j(1) * 2 * pi * frequency * 200e-15"
    lappend l "let hre = real(hs)" "let him = imag(hs)" "let yre = real(ypad)" "let yim = imag(ypad)"
    lappend l "wrdata [file join $run ac.txt] fr hre him yre yim"
    lappend l "dc vlo [mb::fmt $ga] [mb::fmt $gb] [mb::fmt $gen_step]"
    lappend l "let vg = v(lo)" "let vpad = v(pad) - v(vref)" "let vsum = v(xdq.xeq.sump) - v(xdq.xeq.sumn)"
    lappend l "wrdata [file join $run dcpad.txt] vg vpad vsum"
    # h2: one dc sweep of a bench node hx through the states (code, sign) of mb::h2_states,
    # each held at hx = 10 j and ramped to the next over 10 j + 2 .. 10 j + 8, so that every
    # point continues from the one before (no operating point from scratch between codes)
    set st [mb::h2_states $nt]
    set last [expr {10 * ([llength $st] - 1)}]
    lappend l "dc vhx 0 $last 1"
    lappend l "let hxv = v(hx)" "let sign = v(xdq.dh2)" "let vsum = v(xdq.xeq.sump) - v(xdq.xeq.sumn)"
    lappend l "wrdata [file join $run h2.txt] hxv sign vsum"
    lappend l ".endc" ".end"
    set deck [file join $run dcac.sp]
    mb::write $deck $l
    return [list $deck $run dcac.log]
}

# The h2 states from deck A's sweep table (hxv sign vsum): the rows at hx = 10 j, each
# checked against its state's sign. Returns {code {..} sign {..} vsum {..}}, a row a state.
proc mb::h2_table {tab nt} {
    set vdd [mb::env SIGNOFF_VDD]
    set hx [dict get $tab hxv]; set sg [dict get $tab sign]; set vs [dict get $tab vsum]
    set code {}; set sign {}; set vsum {}
    set j 0
    foreach s [mb::h2_states $nt] {
        lassign $s c b
        set i [lsearch -real -exact $hx [expr {10.0 * $j}]]
        if {$i < 0} {
            set i -1
            for {set k 0} {$k < [llength $hx]} {incr k} { if {abs([lindex $hx $k] - 10.0 * $j) < 1e-6} { set i $k; break } }
        }
        if {$i < 0} { mb::fail "deck A: no row of the h2 sweep at hx = [expr {10 * $j}] (code $c, sign $b)" }
        set d [lindex $sg $i]
        if {abs($d - ($b ? $vdd : 0.0)) > 1e-6} { mb::fail "deck A: the forced h2 sign is $d V at code $c, not [expr {$b ? $vdd : 0}]" }
        lappend code $c; lappend sign [expr {$b ? $vdd : 0}]; lappend vsum [lindex $vs $i]
        incr j
    }
    return [dict create code $code sign $sign vsum $vsum]
}

# {code sign vsum} (lists of numbers, volts, siemens, hertz).
proc mb::dcac_read {dir nt} {
    set run [file join $dir dcac]
    set out {}
    set ac [ngs::read_table [file join $run ac.txt] {fr hre him yre yim}]
    dict set out ac [dict create f [dict get $ac fr] hre [dict get $ac hre] him [dict get $ac him] yre [dict get $ac yre] yim [dict get $ac yim]]
    if {[llength [dict get $ac fr]] < 20} { mb::fail "deck A: the ac table has [llength [dict get $ac fr]] rows" }
    set dc [ngs::read_table [file join $run dcpad.txt] {vg vpad vsum}]
    dict set out dcpad $dc
    dict set out h2 [mb::h2_table [ngs::read_table [file join $run h2.txt] {hxv sign vsum}] $nt]
    return $out
}

# The generator level at which the static map (vg -> vsum, rising) gives VSUM, by linear
# interpolation; an error outside the table.
proc mb::gen_for_sum {dc vsum} {
    set g [dict get $dc vg]; set s [dict get $dc vsum]
    mb::num gen_for_sum $vsum
    for {set i 1} {$i < [llength $g]} {incr i} {
        set s0 [lindex $s [expr {$i - 1}]]; set s1 [lindex $s $i]
        if {$s1 <= $s0} { mb::fail "the static map from the generator to the summing nodes does not rise at [lindex $g $i] V" }
        if {$vsum >= $s0 && $vsum <= $s1} {
            set g0 [lindex $g [expr {$i - 1}]]; set g1 [lindex $g $i]
            return [expr {$g0 + ($vsum - $s0) / ($s1 - $s0) * ($g1 - $g0)}]
        }
    }
    mb::fail "the slicer input [mb::fmt $vsum] V lies outside the static map ([lindex $s 0] to [lindex $s end] V)"
}

# --- the threshold session (the threshold library of benches/threshold.tcl) ---------------
# Levels in this session are generator levels (the fixture's 40 ohm source into the pad and
# the termination: about twice the pad's swing, four times the slicer input's), so the
# library's ramps are scaled by GEN_SCALE: a fine step of 2 mV at the generator, about 0.5 mV
# at the slicer input, as the bracket before; a parked phase sits 30 mV of generator below its
# ramp (the slicer's memory was up to 5.5 mV at the pad, 11 mV of generator, in the circuit of
# 2026-12-19; design notes).
variable mb::gen_scale 4.0
variable mb::gen_park 30e-3

# Closes the session (the library's).
proc mb::close_session {} { thr::close_session }

# The thresholds of the four slicers (generator levels) from a fresh operating point at the
# controls set now: PREDS, KIND place each ramp (thr::ramp at mb::gen_scale). Returns
# {thresholds clocks}.
proc mb::session_thresholds {preds kind} {
    variable gen_scale
    thr::restart
    set jobs {}
    foreach k {0 1 2 3} p $preds { lappend jobs [list s$k $k [thr::finder_for $p $kind $gen_scale]] }
    lassign [thr::measure $jobs] r n
    return [list [lmap k {0 1 2 3} {lindex [thr::finder_result [dict get $r s$k]] 0}] $n]
}

# The session's deck written and the threshold library's session opened on it (its clocks from
# mb::t0, the generator levels as they are, parks of mb::gen_park, NT tap and NM trim bits). TITLE
# names the deck. Returns the run folder.
proc mb::session_open {root dir nt nm title} {
    variable t0; variable gen_park
    set run [file join $dir session]
    file mkdir $run
    variable session_bit
    set l [mb::fixture $root $title clocked 0 0 $nt $nm $session_bit]
    if {$session_bit eq "whole"} {
        # KLU, and gmin stepping first for the operating point (as benches/lane.tcl, whose first
        # plain Newton pass met a singular matrix under KLU)
        lappend l ".option klu noopiter"
    }
    # the front deck keeps ngspice's Sparse 1.3 (under KLU its operating points met a singular
    # matrix at a trim cell's noise node at the fast corner: docs/attempts/ci-time.md, attempt 7)
    set thr::prefix xdq.xeq
    # the slicers' node names as the netlist has them (schematic or flat extraction)
    set thr::sep [thr::core_sep [thr::env SIGNOFF_NETLIST]]
    lappend l {*}[thr::probe_lines] ".end"
    set deck [file join $run session.sp]
    mb::write $deck $l
    # the library's session on this deck: its clocks from T0, generator levels as they are
    set thr::t0 $t0
    set thr::level_a 1.0; set thr::level_b 0.0
    set thr::park $gen_park
    set thr::tap_bits $nt; set thr::trim_bits $nm
    thr::open_session $deck $run
    return $run
}

# The session's h1 codes: ascending integers from 0 to full scale 2^NT - 1, or an error.
proc mb::check_codes {codes nt} {
    set full [expr {(1 << $nt) - 1}]
    if {[llength $codes] < 2} { mb::fail "h1 codes '$codes': two or more are needed" }
    set last -1
    foreach c $codes {
        if {![string is integer -strict $c] || $c <= $last} { mb::fail "h1 codes '$codes' must be rising integers" }
        set last $c
    }
    if {[lindex $codes 0] != 0 || $last != $full} { mb::fail "h1 codes '$codes' must run from 0 to full scale $full" }
    return $codes
}

# The four slicers' thresholds (generator levels) at each h1 code of CODES (rising, 0 first), in
# the session open now, each set from a fresh operating point: code 0's ramps from the level of a
# zero slicer input (DC: deck A's static map), kind near; each further code's from the code
# before it moved as mb::predict_code says, kind mb::h1_kind. Returns {codes {t0 t1 t2 t3} ...
# clocks N}: a dict of the codes' thresholds and the clocks they took.
proc mb::h1_sets {dc codes nt} {
    variable h1_kind
    set out [dict create]
    set clocks 0
    set th0 {}; set thp {}; set cp 0
    foreach c $codes {
        thr::set_ctl [thr::code_ctl h1c $c $nt]
        if {$c == 0} {
            set g0 [mb::gen_for_sum $dc 0.0]
            lassign [mb::session_thresholds [lrepeat 4 $g0] near] th n
            set th0 $th
        } else {
            if {$th0 eq ""} { mb::fail "h1 sets: code $c before code 0" }
            lassign [mb::session_thresholds [mb::predict_code $dc $th0 $thp $cp $c] $h1_kind] th n
        }
        dict set out $c $th
        incr clocks $n
        set thp $th; set cp $c
    }
    return [list $out $clocks]
}

# The thresholds of the four slicers as generator levels, each set from a fresh operating point
# in one pipe-mode session of the DQ bit (the h2 loop closed in dq_bit at code 0, the deserialiser
# in reset), by the threshold library: every threshold after 0s (each counted decision follows a
# 0 of the slicer and of the other phase's measured slicer), slicers 0 and 1 on the even phase and
# 2 and 3 on the odd one, side by side. First at each h1 code of CODES (mb::h1_sets: 0, then
# upwards to full scale). Then, h1 at code TRIM_H1 (one of CODES), the trims at +-TRIM
# (mb::trim_ctl: slicers 0, 2 at +TRIM, 1, 3 at -TRIM), from the code-TRIM_H1 thresholds moved by
# the design value of the trim step (mb::predict_trim). Last, the trims at full scale (2^NM - 1,
# the same signs), from the +-TRIM thresholds moved by the step they showed over the further
# values, compressed (mb::predict_full).
# Returns {h1 {code {t0 t1 t2 t3} ...} trim {t0 t1 t2 t3} full {t0 t1 t2 t3} clocks N cpu_s S}
# (cpu_s: the session's ngspice, read once it has ended; "" where the CPU can't be read).
proc mb::thr_session {root dir nt nm dc codes trim_h1} {
    variable trim_value
    mb::check_codes $codes $nt
    if {$trim_h1 ni $codes} { mb::fail "the trims' h1 code $trim_h1 is not one of the session's h1 codes ($codes)" }
    set cpu0 [mb::cpu]
    mb::session_open $root $dir $nt $nm "model bench: slicer thresholds at h1 codes [join $codes {, }] and the trims"
    set result {}
    lassign [mb::h1_sets $dc $codes $nt] h1 clocks
    dict set result h1 $h1
    # h1 at TRIM_H1 and the trims
    thr::set_ctl [dict merge [thr::code_ctl h1c $trim_h1 $nt] [mb::trim_ctl $trim_value $nm]]
    set thc [dict get $h1 $trim_h1]
    lassign [mb::session_thresholds [mb::predict_trim $dc $thc $trim_value] medium] th n
    dict set result trim $th
    incr clocks $n
    # the trims at full scale (the trim's reach)
    set full [expr {(1 << $nm) - 1}]
    thr::set_ctl [mb::trim_ctl $full $nm]
    lassign [mb::session_thresholds [mb::predict_full $dc $thc $th $trim_value $full] medium] th n
    dict set result full $th
    incr clocks $n
    dict set result clocks $clocks
    thr::close_session
    set cpu1 [mb::cpu]
    dict set result cpu_s [expr {[lanecalc::cpu_known $cpu0 $cpu1] ? $cpu1 - $cpu0 : ""}]
    return $result
}

# The CPU seconds of this process and its reaped children (lanecalc::cpu_now on mb::stat_file),
# or "" where /proc can't be read: a cost for the log, not a figure; the session's line then
# leaves it out (mb::session_note) and the bench goes on.
variable mb::stat_file /proc/self/stat
proc mb::cpu {} {
    variable stat_file
    return [lanecalc::cpu_now $stat_file]
}

# The threshold session's log line from its result R (mb::thr_session), its h1 CODES and the
# trims' width NM: its clocks, and its CPU seconds where they were read (none otherwise).
proc mb::session_note {r codes nm} {
    set cpu [dict get $r cpu_s]
    set text "model: threshold session: [dict get $r clocks] clocks of 1 ns for four slicers at h1 codes [join $codes {, }], then at h1 code $mb::trim_h1 the trims +-$mb::trim_value and +-[expr {(1 << $nm) - 1}] (thresholds after 0s, brackets of +-[format %.2f [expr {0.25 * $mb::gen_scale}]] mV at the generator)"
    if {[lanecalc::cpu_known $cpu]} { append text "; [format %.0f $cpu] CPU s" }
    return $text
}

# The design curve of the h1 tap (mV at the slicer input, the mean of its two sides, the change
# from code 0) at the typical corner, linear between its codes: {code mV ...}. From the session's
# own thresholds at every code 0 to 63 (dev/h1_curve.tcl, dfe_core extracted, typical, 2026-12-21;
# README, the model's first tap). Only where the ramps start follows it.
variable mb::h1_design {0 0.0 1 2.71 5 10.61 16 27.71 32 48.86 63 88.81}
# the ramp of every h1 code after 0 (thr::ramp)
variable mb::h1_kind medium

proc mb::h1_design_mv {code} {
    variable h1_design
    set prev {}
    foreach {c v} $h1_design {
        if {$code == $c} { return $v }
        if {$prev ne "" && $code < $c} {
            lassign $prev pc pv
            return [expr {$pv + ($code - $pc) * ($v - $pv) / double($c - $pc)}]
        }
        set prev [list $c $v]
    }
    mb::fail "h1 design curve: code $code lies outside its codes"
}

# Predicted thresholds at CODE (generator levels), from the code-0 thresholds TH0 and those at the
# code measured last, CP, THP (CP = 0: TH0 again): the change that each slicer showed from code 0
# to CP, scaled by the design curve from CP to CODE (mb::h1_design_mv; from code 0, the design
# change itself), up for the +h1 slicers 0 and 2, down for 1 and 3, read through the static map.
# Only where the ramps start follows it.
proc mb::predict_code {dc th0 thp cp code} {
    if {![string is integer -strict $code] || ![string is integer -strict $cp] || $cp < 0 || $code <= $cp} {
        mb::fail "predict_code: codes '$cp' and '$code' are not 0 <= CP < CODE"
    }
    set dn [expr {[mb::h1_design_mv $code] * 1e-3}]
    set out {}
    foreach k {0 1 2 3} sg {1 -1 1 -1} {
        set s0 [mb::sum_for_gen $dc [lindex $th0 $k]]
        if {$cp == 0} {
            set m $dn
        } else {
            set m [expr {$sg * ([mb::sum_for_gen $dc [lindex $thp $k]] - $s0) * $dn / ([mb::h1_design_mv $cp] * 1e-3)}]
        }
        lappend out [mb::gen_for_sum $dc [expr {$s0 + $sg * $m}]]
    }
    return $out
}

# Predicted thresholds with the trims at full scale FULL (generator levels): the +-T ones (THT)
# moved on by the step they showed from the code-CODE ones (THC) over the further FULL - T
# values, times mb::trim_compress (the trim's current falls off towards full scale: this session
# measured 85.8 mV at 31 against 31 x 3.36 mV from the step at 8, 0.82 of the straight line, at the
# typical corner on the schematic, `signoff sim signoff/lane.toml model`, 2026-12-21). Only where
# the ramps start (kind medium) follows it.
variable mb::trim_compress 0.8
proc mb::predict_full {dc thc tht t full} {
    variable trim_compress
    if {![string is integer -strict $t] || ![string is integer -strict $full] || $t < 1 || $full <= $t} {
        mb::fail "predict_full: trims '$t' and '$full' are not 1 <= T < FULL"
    }
    set out {}
    foreach k {0 1 2 3} {
        set sc [mb::sum_for_gen $dc [lindex $thc $k]]
        set st [mb::sum_for_gen $dc [lindex $tht $k]]
        lappend out [mb::gen_for_sum $dc [expr {$st + ($st - $sc) / $t * ($full - $t) * $trim_compress}]]
    }
    return $out
}

# The trim controls of the session: slicers 0 and 2 at +T (s = 1: current on jkp, threshold
# down), 1 and 3 at -T (s = 0: on jkn, threshold up); a dict node -> 0/1 over t<k>s and the
# NM magnitude bits t<k>c<i>.
proc mb::trim_ctl {t nm} {
    if {![string is integer -strict $t] || $t < 1 || $t >= (1 << $nm)} { mb::fail "trim_ctl: trim '$t' is not a magnitude of $nm bits above 0" }
    set d {}
    foreach k {0 1 2 3} s {1 0 1 0} {
        dict set d t${k}s $s
        foreach b [mb::bits_of $t $nm] i [lrange {0 1 2 3 4 5 6 7} 0 [expr {$nm - 1}]] { dict set d t${k}c$i $b }
    }
    return $d
}

# Predicted thresholds with the trims (generator levels): the code-CODE ones moved by the value
# of the trim step at the slicer input (trim_dac's LSB of ib/7: 3.33 and 3.30 mV a value,
# lowering and raising, this session at the typical corner, 2026-12-20), down for slicers 0
# and 2, up for 1 and 3, read through the static map. Only where the ramps start follows it.
variable mb::trim_design_v 3.3e-3
proc mb::predict_trim {dc thc t} {
    variable trim_design_v
    set out {}
    foreach k {0 1 2 3} sg {-1 1 -1 1} {
        set s0 [mb::sum_for_gen $dc [lindex $thc $k]]
        lappend out [mb::gen_for_sum $dc [expr {$s0 + $sg * $t * $trim_design_v}]]
    }
    return $out
}

proc mb::sum_for_gen {dc g} {
    set gs [dict get $dc vg]; set s [dict get $dc vsum]
    mb::num sum_for_gen $g
    for {set i 1} {$i < [llength $gs]} {incr i} {
        set a [lindex $gs [expr {$i - 1}]]; set b [lindex $gs $i]
        if {$g >= $a && $g <= $b} {
            set sa [lindex $s [expr {$i - 1}]]; set sb [lindex $s $i]
            return [expr {$sa + ($g - $a) / ($b - $a) * ($sb - $sa)}]
        }
    }
    mb::fail "the generator level [mb::fmt $g] V lies outside the static map ([lindex $gs 0] to [lindex $gs end] V)"
}

# --- results to JSON --------------------------------------------------------------------
# A dict whose values are numbers, lists of numbers, strings or dicts of them, as JSON.
proc mb::json {d {ind ""}} {
    set parts {}
    dict for {k v} $d {
        lappend parts "$ind  \"$k\": [mb::json_value $v "$ind  "]"
    }
    return "\{\n[join $parts ",\n"]\n$ind\}"
}

proc mb::json_value {v ind} {
    if {[ngs::finite $v]} { return $v }
    if {[llength $v] > 1 && [llength $v] % 2 == 0 && [regexp {^[A-Za-z_]} [lindex $v 0]] && ![ngs::finite [lindex $v 0]]} {
        # a dict (keys are names)
        return [mb::json $v $ind]
    }
    if {[llength $v] >= 1 && [ngs::finite [lindex $v 0]]} {
        foreach x $v { if {![ngs::finite $x]} { mb::fail "json: '$x' in a list of numbers is not a finite number" } }
        return "\[[join $v {, }]\]"
    }
    if {[regexp {^[-A-Za-z0-9_ .:/+()]*$} $v]} { return "\"$v\"" }
    mb::fail "json: cannot write '$v'"
}

# --- deck K: the summing-node differential as the slicers take it ------------------------
# With the slicers clocking, the differential at the summing nodes just before a clock edge is
# the static map's, but at the sampling instant (the edge plus the slicers' aperture) it is
# pulled toward zero by the slicers' kickback (their input pairs' drains falling, the other
# phase's integration nodes precharging), about 13 % and 2.7 mV at the typical corner
# (schematic, 2026-12-19). The lane bench reads its eye at that instant, so the model scales
# its conditioned eye by this (model/fitbench.py fit_kick). Deck K: clocked as in the
# session, h1 and h2 at code 0, the deserialiser in reset, the generator held at four levels
# (mb::kick_levels, about -100, -25, +25 and +100 mV at the slicer input), KICK_HOLD each
# from T0, each change a quarter period before a clke edge; one batch transient.
variable mb::kick_levels {-0.4 -0.1 0.1 0.4}
variable mb::kick_hold 4e-9
variable mb::aperture 37e-12

proc mb::kick_deck {root dir nt nm} {
    variable kick_levels; variable kick_hold; variable t0; variable tclk; variable tedge
    set run [file join $dir kick]
    file mkdir $run
    set l [mb::fixture $root "model bench deck K: the summing-node differential at the sampling instant" clocked 0 0 $nt $nm]
    set g0 [mb::gen0]
    set pts [list 0 [mb::fmt [expr {$g0 + [lindex $kick_levels 0]}]]]
    for {set i 1} {$i < [llength $kick_levels]} {incr i} {
        set tc [expr {$t0 + $i * $kick_hold - $tclk / 4}]
        lappend pts [mb::fmt $tc] [mb::fmt [expr {$g0 + [lindex $kick_levels [expr {$i - 1}]]}]]
        lappend pts [mb::fmt [expr {$tc + $tedge}]] [mb::fmt [expr {$g0 + [lindex $kick_levels $i]}]]
    }
    set pwl "PWL([join $pts { }])"
    set il [lsearch -regexp $l {^vle }]; set io [lsearch -regexp $l {^vlo }]
    if {$il < 0 || $io < 0} { mb::fail "deck K: the fixture's generator sources are not where expected" }
    lset l $il "vle le 0 $pwl"
    lset l $io "vlo lo 0 $pwl"
    set tstop [expr {$t0 + [llength $kick_levels] * $kick_hold}]
    lappend l ".option klu noopiter"
    lappend l ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend l "tran 5p [mb::fmt $tstop] 0 10p"
    lappend l "let vd = v(xdq.xeq.sump) - v(xdq.xeq.sumn)"
    lappend l "wrdata [file join $run kick.txt] vd v(clke) v(clko)"
    lappend l ".endc" ".end"
    set deck [file join $run kick.sp]
    mb::write $deck $l
    return [list $deck $run kick.log]
}

# From deck K's table: for each level, the mean differential just before the clock edges
# (20 ps before the 50 % point) and at the sampling instant (APERTURE after it), over the
# edges of both clocks from 1.5 ns after the level begins to its end. Returns
# {before {4 values} sampled {4 values}} in volts. Every level needs 4 edges or more.
proc mb::kick_read {dir} {
    variable kick_levels; variable kick_hold; variable t0; variable aperture
    set d [ngs::read_table [file join $dir kick kick.txt] {time vd v(clke) v(clko)}]
    return [mb::kick_measure [dict get $d time] [dict get $d vd] [dict get $d v(clke)] [dict get $d v(clko)] \
                [expr {[mb::env SIGNOFF_VDD] / 2.0}] [llength $kick_levels] $kick_hold $t0 $aperture]
}

proc mb::kick_measure {t vd ce co half n hold t0 aperture} {
    set edges [lsort -real [concat [meas::crossings $t $ce $half rise] [meas::crossings $t $co $half rise]]]
    set before {}; set sampled {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$t0 + $i * $hold + 1.5e-9}]
        set b [expr {$t0 + ($i + 1) * $hold - 0.3e-9}]
        set e [lmap x $edges {expr {$x >= $a && $x <= $b ? $x : [continue]}}]
        if {[llength $e] < 4} { mb::fail "deck K: level $i has [llength $e] clock edges in its window, not 4 or more" }
        set vb [meas::at $t $vd [lmap x $e {expr {$x - 20e-12}}]]
        set vs [meas::at $t $vd [lmap x $e {expr {$x + $aperture}}]]
        lappend before [expr {[tcl::mathop::+ {*}$vb] / double([llength $vb])}]
        lappend sampled [expr {[tcl::mathop::+ {*}$vs] / double([llength $vs])}]
    }
    return [dict create before $before sampled $sampled]
}

# --- The model bench's pieces (its top is benches/lane.tcl, mode model: one script serves
# the model and lane benches) -----------------------------------------------------------
# The block results at the corner (deck A and the threshold session) as a dict for
# model/fitbench.py. The caller may add entries (the lane's strobe table) before mb::fit.
proc mb::blocks {root dir {extra {}}} {
    lassign [mb::check_ports $root] nt nm
    # deck K, and the caller's EXTRA jobs ({deck rundir log} each: the lane's strobe table), run
    # beside deck A and then the threshold session, which reads deck A's static map; deck K's
    # results enter only the fit. Every run here must end clean; on a failure the runs still
    # going are ended (ngs::stop) before the error goes on.
    set bg [ngs::start [concat [list [mb::kick_deck $root $dir $nt $nm]] $extra]]
    if {[catch {
        ngs::run_parallel [list [mb::dcac_deck $root $dir $nt $nm]]
        set dcac [mb::dcac_read $dir $nt]
        set dc [dict get $dcac dcpad]
        # the thresholds (generator levels), then as slicer inputs through the static map
        set codes $mb::h1_codes
        set r [mb::thr_session $root $dir $nt $nm $dc $codes $mb::trim_h1]
    } msg opts]} {
        ngs::stop $bg
        return -options $opts $msg
    }
    ngs::wait $bg
    set kick [mb::kick_read $dir]
    set gen {}; set sum {}
    foreach k {0 1 2 3} {
        set g [lmap c $codes {lindex [dict get $r h1 $c] $k}]
        dict set gen s$k $g
        dict set sum s$k [lmap x $g {mb::sum_for_gen $dc $x}]
    }
    set th [dict create code $codes gen $gen sum $sum trim_h1 $mb::trim_h1 \
        trim $mb::trim_value gent [dict get $r trim] sumt [lmap g [dict get $r trim] {mb::sum_for_gen $dc $g}] \
        full [expr {(1 << $nm) - 1}] genf [dict get $r full] sumf [lmap g [dict get $r full] {mb::sum_for_gen $dc $g}]]
    puts [mb::session_note $r $codes $nm]
    return [dict create corner [mb::env SIGNOFF_CORNER] vddq_v [mb::env SIGNOFF_VDDQ] tap_bits $nt trim_bits $nm \
        fe_ac [dict create f [dict get $dcac ac f] hre [dict get $dcac ac hre] him [dict get $dcac ac him]] \
        pad_y [dict create f [dict get $dcac ac f] yre [dict get $dcac ac yre] yim [dict get $dcac ac yim]] \
        dcpad $dc h2 [dict get $dcac h2] thresholds $th \
        kick [dict create gen [lmap x $mb::kick_levels {expr {[mb::gen0] + $x}}] before [dict get $kick before] \
                  sampled [dict get $kick sampled] aperture_s $mb::aperture]]
}

# Writes BLOCKS to DIR/blocks.json, fits the model and runs its eye (model/fitbench.py), which
# writes DIR/params.json. Returns the fit's output.
proc mb::fit {dir blocks} {
    set bf [file join $dir blocks.json]
    set f [open $bf w]; puts $f [mb::json $blocks]; close $f
    set pf [file join $dir params.json]
    if {[catch {exec python3 -m model.fitbench --blocks $bf --out $pf 2>@1} out]} { error "the fit or the eye failed: $out" }
    if {![file readable $pf]} { error "the fit wrote no $pf" }
    return $out
}

# The fit's output checked: every line of it. A line NAME = VALUE is a figure: NAME must be
# one of the model bench's figures (stateye_width_ui, stateye_height_mv), each exactly once,
# with a finite value; an unknown name, a repeated one or a missing one is an error, so the
# figures are printed only when both are there once. Returns the text to print.
variable mb::figure_names {stateye_width_ui stateye_height_mv}
proc mb::figures {out} {
    variable figure_names
    set seen [dict create]
    foreach line [split $out \n] {
        if {[string first = $line] < 0} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> n v]} { error "unexpected line from the fit: $line" }
        if {$n ni $figure_names} { error "the fit printed a figure the bench does not have: $line" }
        if {[dict exists $seen $n]} { error "the fit printed the figure $n twice" }
        if {![ngs::finite $v]} { error "the figure $n is not a finite number: '$v'" }
        dict set seen $n $v
    }
    foreach n $figure_names {
        if {![dict exists $seen $n]} { error "the fit printed no $n:\n$out" }
    }
    return $out
}
