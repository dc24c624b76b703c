# stand_in_ngspice.tcl: a stand-in for `ngspice -p DECK` (pipe mode) that answers the threshold
# library's commands (benches/threshold.tcl) as a DQ bit with known slicer thresholds would, so
# that a bench runs whole with known answers and nothing is simulated. Run by a test through a
# file `ngspice` first on PATH that execs `tclsh tests/stand_in_ngspice.tcl "$@"`
# (tests/test_offset_main.tcl, tests/test_taps_main.tcl).
#   STANDIN_MODEL  lane (the offset bench's deck: dq_eq_core with the h1 DACs, h1 code and sign,
#                  trims and cal_en, no DRAM driver or pick), eq (the taps bench's deck: dq_eq, the
#                  h2 sign held by bench sources) or core (the offset bench's mode core: dq_eq_core,
#                  trims and cal_en only, no h1 DAC)
#   STANDIN_CASE   normal; reach (slicer 2's offset 250 mV: beyond the trim); garbled (a short
#                  decision line); die (the process ends at its 41st stop)
# What it reads of the deck: every control source `v_NODE NODE_s 0 dc V` (its start value), the
# clock clke's pulse (its first edge and period) and the level sources vle, vlo, vvref. What it
# answers: `alter` of those sources; `stop when v(tnow) > T` with the next `echo @@q ...` (the
# decisions at the last sampling edge before T: clke's for slicers 0 and 1, clko's for 2 and 3,
# each decided once an edge, at the level of its phase: le or lo); `echo @@g ...` (an operating
# point: pad minus VREF and sump minus sumn); any other `echo TEXT` (TEXT, as ngspice does); quit.
# Anything else is taken as ngspice would take it silently. An unknown source is an error line.
#
# The slicers (volts; a threshold is pad minus VREF; a decision is 1 above it):
#   lane: pad - VREF = 0.98 (generator - VREF's source); sump - sumn = 0.48 (pad - VREF) + 2 mV;
#        threshold OFF(k) + A(k) (c - 10) / 18 + s 3.9 mV c - v 5.5 mV, c the h1 code, s = +1 for
#        slicers 0 and 2 at h1 sign 1 (-1 for 1 and 3; all swapped at sign 0), v the signed trim
#        value; OFF = 15.2, -21.7, 9.3, -4.1 mV, A = 0.8, 5.6, -1.1, 0.3 mV; in the calibration
#        mode (cal_en 1) the input is zero: 1 when the threshold lies below 0; a calibration step
#        whose generator is not at VDDQ is an error line. The deck must hold no DRAM or pick control.
#        STANDIN_FIRST=1: the first decision of each slicer after a fresh operating point (clock 0)
#        in the calibration mode is the opposite of its true one (a bench must read the second).
#   core: pad - VREF = 0.98 (generator - VREF's source); sump - sumn = 0.51 (pad - VREF) + 1 mV;
#        threshold OFF(k) - v 7 mV, v the signed trim value; OFF = 9.1, -17.3, 4.2, -26.6 mV; in
#        the calibration mode (cal_en 1) the input is zero and the slicer decides as at a level
#        of +2 mV: 1 when the threshold lies below 2 mV; a calibration step whose generator is
#        not at VDDQ (the pad where the termination holds it) is an error line. The deck must hold
#        no h1 control.
#   eq:  pad - VREF = generator - VREF's source; sump - sumn = 0.5 (pad - VREF);
#        threshold OFF(k) + s1 H1(k, c1) + s2 H2(k, c2), c1 the h1 code and c2 the h2 code, s1 as
#        s above, s2 = +1 at h2 sign 1 (h2sg), OFF = 3.0, 1.0, -2.0, 0.5 mV; tables (mV) A for
#        slicers 0 and 1, B for 2 and 3 (swapped with STANDIN_SWAP=1):
#          h2 A: 0.3 + 1.05 c, 3.0 more at code 63     h2 B: -0.6 + 1.1 c, 0.7 more from 32, 0.8 less from 48
#          h1 A: 0.9 + 2.9 c, 1.5 more from code 16    h1 B: 0.2 + 3.0 c, 2.6 less at code 63
fconfigure stdout -buffering line
set model [expr {[info exists ::env(STANDIN_MODEL)] ? $::env(STANDIN_MODEL) : "bit"}]
set case [expr {[info exists ::env(STANDIN_CASE)] ? $::env(STANDIN_CASE) : "normal"}]
set swap [expr {[info exists ::env(STANDIN_SWAP)] && $::env(STANDIN_SWAP)}]
if {$model ni {lane eq core}} { puts "Error: stand-in: model '$model' is not lane, eq or core"; exit 1 }
set first_wrong [expr {[info exists ::env(STANDIN_FIRST)] && $::env(STANDIN_FIRST)}]

set deck [lindex $argv end]
if {[catch {open $deck r} fh]} { puts "Error: stand-in: no deck $deck"; exit 1 }
set text [read $fh]; close $fh
set ctl {}
foreach line [split $text \n] {
    if {[regexp {^v_(\S+) \S+ 0 dc (\S+)$} $line -> n v]} { dict set ctl $n [expr {$v ne "0"}] }
    if {[regexp {^vcke ckes 0 pulse\(0 \S+ (\S+) \S+ \S+ \S+ (\S+)\)$} $line -> t0 per]} { set ::t0 $t0; set ::per $per }
    if {[regexp {^vle le 0 dc (\S+)$} $line -> v]} { set ::le $v }
    if {[regexp {^vlo lo 0 dc (\S+)$} $line -> v]} { set ::lo $v }
    if {[regexp {^vvref vref_s 0 dc (\S+)$} $line -> v]} { set ::vref $v }
}
set need [dict get {lane {h1s h1sb cal_en t0s h1c0 t3c4} eq {h1s h1sb h2sg h2sgb h2c0 h2c5 h1c5 t0s} core {cal_en t0s t0c0 t3s t3c4}} $model]
foreach n $need { if {![dict exists $ctl $n]} { puts "Error: stand-in: the deck has no control $n"; exit 1 } }
if {$model eq "lane"} {
    foreach n {dram_oe fsel fval} { if {[dict exists $ctl $n]} { puts "Error: stand-in: the lane deck has a control $n"; exit 1 } }
}
if {$model eq "core"} {
    foreach n {h1s h1sb h1c0 dram_oe fsel fval} { if {[dict exists $ctl $n]} { puts "Error: stand-in: the core deck has a control $n"; exit 1 } }
    if {![regexp -line {^vvddq\s} $text] && ![info exists ::env(SIGNOFF_VDDQ)]} { puts "Error: stand-in: no VDDQ"; exit 1 }
}
foreach v {t0 le lo vref} { if {![info exists ::$v]} { puts "Error: stand-in: the deck has no $v"; exit 1 } }

proc code {p n} { global ctl; set c 0; for {set i 0} {$i < $n} {incr i} { if {[dict get $ctl $p$i]} { incr c [expr {1 << $i}] } }; return $c }
proc h1sign {k} {
    global ctl
    if {[dict get $ctl h1sb] == [dict get $ctl h1s]} { return -code error "h1s and h1sb alike" }
    return [expr {([dict get $ctl h1s] ? 1 : -1) * ($k in {0 2} ? 1 : -1)}]
}
proc h2A {c} { expr {(0.3 + 1.05 * $c + ($c == 63 ? 3.0 : 0)) * 1e-3} }
proc h2B {c} { expr {(-0.6 + 1.1 * $c + ($c >= 32 ? 0.7 : 0) + ($c >= 48 ? -0.8 : 0)) * 1e-3} }
proc h1A {c} { expr {(0.9 + 2.9 * $c + ($c >= 16 ? 1.5 : 0)) * 1e-3} }
proc h1B {c} { expr {(0.2 + 3.0 * $c + ($c == 63 ? -2.6 : 0)) * 1e-3} }
proc thresh {k} {
    global ctl model case swap
    if {$model eq "core"} {
        set off [lindex {9.1e-3 -17.3e-3 4.2e-3 -26.6e-3} $k]
        if {$case eq "reach" && $k == 2} { set off 0.25 }
        set v [expr {([dict get $ctl t${k}s] ? 1 : -1) * [code t${k}c 5]}]
        return [expr {$off - $v * 7e-3}]
    }
    if {$model eq "lane"} {
        set off [lindex {15.2e-3 -21.7e-3 9.3e-3 -4.1e-3} $k]
        if {$case eq "reach" && $k == 2} { set off 0.25 }
        set c [code h1c 6]
        set v [expr {([dict get $ctl t${k}s] ? 1 : -1) * [code t${k}c 5]}]
        return [expr {$off + [lindex {0.8e-3 5.6e-3 -1.1e-3 0.3e-3} $k] * ($c - 10) / 18.0 + [h1sign $k] * 3.9e-3 * $c - $v * 5.5e-3}]
    }
    if {[dict get $ctl h2sgb] == [dict get $ctl h2sg]} { return -code error "h2sg and h2sgb alike" }
    set t [expr {($k < 2) != $swap ? "A" : "B"}]
    set s2 [expr {[dict get $ctl h2sg] ? 1 : -1}]
    return [expr {[lindex {3.0e-3 1.0e-3 -2.0e-3 0.5e-3} $k] + [h1sign $k] * [h1$t [code h1c 6]] + $s2 * [h2$t [code h2c 6]]}]
}
# pad minus VREF for a generator level
proc u_of {gen} {
    global model
    if {$model in {lane core}} { return [expr {0.98 * ($gen - $::vref)}] }
    return [expr {$gen - $::vref}]
}

set dec {0 0 0 0}
set tstop 0
set lastedge -1
set stops 0
while {[gets stdin line] >= 0} {
    set line [string trim $line]
    if {$line eq "quit"} { exit 0 }
    if {[regexp {^alter (\S+) dc = (\S+)$} $line -> src v]} {
        if {$src eq "vle"} { set ::le $v } elseif {$src eq "vlo"} { set ::lo $v } elseif {[regexp {^v_(\S+)$} $src -> n] && [dict exists $ctl $n]} {
            dict set ctl $n [expr {$v > 0.3}]
        } else { puts "Error: stand-in: no source $src" }
        continue
    }
    if {[regexp {^stop when v\(tnow\) > (\S+)$} $line -> t]} { set tstop $t; continue }
    if {$line eq "destroy all"} { set dec {0 0 0 0}; set lastedge -1; continue }
    if {[string match "echo @@g *" $line]} {
        if {abs($::le - $::lo) > 1e-12} { puts "Error: stand-in: an operating point with two levels"; continue }
        set u [u_of $::le]
        puts "@@g [format %.6g $u] [format %.6g [dict get [dict create lane [expr {0.48 * $u + 0.002}] eq [expr {0.5 * $u}] core [expr {0.51 * $u + 0.001}]] $model]]"
        continue
    }
    if {[string match "echo @@q *" $line]} {
        if {$case eq "garbled"} { puts "@@q $tstop 1 0"; continue }
        if {$case eq "die" && [incr stops] > 40} { exit 0 }
        # the last sampling edge before the stop: even index clke's (slicers 0, 1), odd clko's (2, 3)
        set e [expr {int(floor(($tstop - $::t0) / ($::per / 2.0)))}]
        if {$e != $lastedge && $e >= 0} {
            set lastedge $e
            set cal [expr {$model in {lane core} && [dict get $ctl cal_en]}]
            if {$cal && (abs($::le - $::env(SIGNOFF_VDDQ)) > 1e-3 || abs($::lo - $::env(SIGNOFF_VDDQ)) > 1e-3)} { puts "Error: stand-in: a calibration step with the generator at $::le / $::lo, not at VDDQ"; continue }
            set z [expr {$model eq "core" ? 2e-3 : 0.0}]
            set u [u_of [expr {$e % 2 ? $::lo : $::le}]]
            if {[catch {foreach k [expr {$e % 2 ? {2 3} : {0 1}}] { lset dec $k [expr {$cal ? [thresh $k] < $z : $u > [thresh $k]}] }} m]} { puts "Error: stand-in: $m"; continue }
            if {$cal && $first_wrong && $e < 2} { foreach k [expr {$e % 2 ? {2 3} : {0 1}}] { lset dec $k [expr {![lindex $dec $k]}] } }
        }
        puts "@@q [format %.12g [expr {$tstop + 1e-12}]] [join [lmap d $dec {expr {$d ? 0.5 : -0.5}}] { }] [join [lmap d $dec {expr {$d ? 1.2 : 0.0}}] { }]"
        continue
    }
    if {[regexp {^echo (.*)$} $line -> t]} { puts $t; continue }
}
