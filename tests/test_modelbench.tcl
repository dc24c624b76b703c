# test_modelbench.tcl: the model bench's deck procs without ngspice (scripts/modelbench.tcl).
#   tclsh tests/test_modelbench.tcl     (from the project's root)
# Known answers: dq_bit's port list as the decks wire it (and a changed list, a renamed sign
# net, an open h2 loop in dq_bit, a moved slicer output, a missing dq_eq fail); the static map
# both ways; the threshold session's sets on mock slicers (the library's procs replaced): h1 codes 0 1 4 16 63
# (1.8 mV a code), the trims at code 4, the predictions of each code from the code before it on a stated
# design curve (the change at the code before, scaled, per slicer and sign), a code set without full scale
# or out of order and a trim code outside the set failing; the session's
# trim controls (slicers 0, 2 at +8 with s = 1, 1, 3 at -8 with s = 0: magnitude bit 3 alone)
# and the trim's predicted thresholds (the step of 3.3 mV a value at the slicer input
# times 8, down for 0 and 2, up for 1 and 3, through a map of slope 0.25: 105.6 mV at the
# generator; a magnitude of 0 or 32 fails); the h2 sweep's states and PWL points; the JSON
# writer refusing a NaN; deck K's reading; the block results as mb::blocks composes them (the
# runs replaced by a stub that writes their tables); the fit's figures read by name; dev/h1_curve.tcl's
# range (0, then FIRST .. LAST; a FIRST of 0, a LAST below it or past full scale failing) and its table on
# the mocks.
set root [pwd]
source [file join $root tests harness.tcl]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts lanemeas.tcl]
source [file join $root scripts modelbench.tcl]
set ::env(SIGNOFF_VDD) 1.2

# --- dq_bit's ports --------------------------------------------------------------------
set dq ""
foreach n {dq_bit dq_eq} { set f [open [file join $root circuits $n.spice] r]; append dq [read $f] \n; close $f }
check "the DQ bit on disk: 6 tap bits, 5 trim bits" { mb::check_ports_text $dq } {6 5}
check "expected ports: 4 tap bits put h1s after h1c3" { lrange [mb::expected_ports 4 5] 4 9 } {h1c0 h1c1 h1c2 h1c3 h1s h1sb}
fails "a port list without h1s fails" { mb::check_ports_text [string map {" h1s h1sb " " "} $dq] } "*port list*"
fails "h2c5 moved before h2c4 fails" { mb::check_ports_text [string map {"h2c4 h2c5" "h2c5 h2c4"} $dq] } "*port list*"
fails "the h2 DAC's sign nets renamed fail" { mb::check_ports_text [string map {"xh2 h2sg h2sgb" "xh2 sg2 sg2b"} $dq] } "*xh2*"
fails "the loop's sign not closed in dq_bit fails" { mb::check_ports_text [string map {"cal_en fsel fval dh2 dh2b de" "cal_en fsel fval hs hsb de"} $dq] } "*h2sg*"
fails "no dq_eq fails" { mb::check_ports_text [string map {".subckt dq_eq" ".subckt other"} $dq] } "*no .subckt dq_eq*"
fails "slicer outputs renamed fail" { mb::check_ports_text [string map {"clke clko s0 s1 s2 s3" "clke clko r0 r1 r2 r3"} $dq] } "*xcore*"
fails "no dq_bit at all fails" { mb::check_ports_text "* nothing\n.subckt other a b\n.ends" } "*no .subckt dq_bit*"
set tiny ".subckt dq_bit a\n+ b c\n* comment\nx1 a b foo\n.ends"
check "subckt: continuation lines and comments" { mb::subckt $tiny dq_bit } {{a b c} {{x1 a b foo}}}

# --- the fixture: the dq_bit instance has one node a port -------------------------------
set tmp [file join $root build modelbench test_tmp]
file mkdir $tmp
set f [open [file join $tmp h.spice] w]; puts $f "* empty"; close $f
# the cells' netlist holds dfe_core's schematic (the threshold session reads how it names the slicers' nodes)
file copy -force [file join $root circuits dfe_core.spice] [file join $tmp n.spice]
array set ::env [list SIGNOFF_HEADER [file join $tmp h.spice] SIGNOFF_NETLIST [file join $tmp n.spice] SIGNOFF_CORNER typ SIGNOFF_VDDQ 1.2]
proc xdq_nodes {clocks h2} {
    set l [mb::fixture $::root t $clocks 5 $h2 6 5]
    set x [lsearch -inline -regexp $l {^xdq }]
    return [expr {[llength [regexp -all -inline {\S+} $x]] - 2}]
}
check "fixture: the dq_bit line has a node for each of its [llength [mb::expected_ports 6 5]] ports (static)" { xdq_nodes static 0 } [llength [mb::expected_ports 6 5]]
check "fixture: the same with deck A's h2 sweep" { xdq_nodes static hx } [llength [mb::expected_ports 6 5]]
check "fixture: h1 code 5 sets bits 0 and 2" {
    set l [mb::fixture $::root t clocked 5 0 6 5]
    lmap i {0 1 2 3 4 5} {expr {[lsearch -exact $l "v_h1c$i h1c${i}_s 0 dc {vdd}"] >= 0}}
} {1 0 1 0 0 0}
check "fixture: the nodes of the dq_bit line follow the port order" {
    set l [mb::fixture $::root t static 0 0 6 5]
    set x [regexp -all -inline {\S+} [lsearch -inline -regexp $l {^xdq }]]
    set ok 1
    foreach node [lrange $x 1 end-1] port [mb::expected_ports 6 5] {
        # the bench names its nodes after the ports, except the word outputs and the supplies
        if {$node ne $port && ![regexp {^(dq[0-7]|0)$} $node] && $port ni {vss}} { set ok "$node for $port" }
    }
    set ok
} 1
fails "fixture: a missing header fails" { set ::env(SIGNOFF_HEADER) /nonexistent/h.spice; mb::fixture $::root t static 0 0 6 5 } "*missing file*"
set ::env(SIGNOFF_HEADER) [file join $tmp h.spice]
fails "fixture: unknown clocks fail" { mb::fixture $::root t running 0 0 6 5 } "*neither static nor clocked*"

# --- the static map ------------------------------------------------------------------------
set dc [dict create vg {0.0 0.1 0.2 0.3} vsum {-0.05 -0.025 0.0 0.025}]
near "map: slicer input 0 at generator 0.2" { mb::gen_for_sum $dc 0.0 } 0.2 1e-12
near "map: generator 0.15 gives -12.5 mV" { mb::sum_for_gen $dc 0.15 } -0.0125 1e-12
near "map: there and back" { mb::sum_for_gen $dc [mb::gen_for_sum $dc 0.01] } 0.01 1e-12
fails "map: outside the table fails" { mb::gen_for_sum $dc 0.1 } "*outside*"
fails "map: generator outside fails" { mb::sum_for_gen $dc 0.5 } "*outside*"
fails "map: a falling map fails" { mb::gen_for_sum [dict create vg {0 0.1 0.2} vsum {0 -0.01 0.01}] 0.005 } "*does not rise*"

# --- the session's trim phase -----------------------------------------------------------------
set tc [mb::trim_ctl 8 5]
check "trim controls: signs 1 0 1 0" { lmap k {0 1 2 3} {dict get $tc t${k}s} } {1 0 1 0}
check "trim controls: 8 is bit 3 alone, on every slicer" { lmap k {0 1 2 3} {lmap i {0 1 2 3 4} {dict get $tc t${k}c$i}} } {{0 0 0 1 0} {0 0 0 1 0} {0 0 0 1 0} {0 0 0 1 0}}
check "trim controls: 4 slicers x (sign + 5 bits)" { dict size $tc } 24
check "trim controls: 5 sets bits 0 and 2" { lmap i {0 1 2 3 4} {dict get [mb::trim_ctl 5 5] t1c$i} } {1 0 1 0 0}
fails "trim controls: 0 fails" { mb::trim_ctl 0 5 } "*above 0*"
fails "trim controls: 32 on 5 bits fails" { mb::trim_ctl 32 5 } "*above 0*"
fails "trim controls: a garbled magnitude fails" { mb::trim_ctl 8x 5 } "*above 0*"
set dcl [dict create vg {-1.0 1.0} vsum {-0.25 0.25}]
set pt [mb::predict_trim $dcl {0.1 0.1 -0.2 -0.2} 8]
near "trim prediction: slicer 0 down by 8 x 3.3 mV / 0.25" { lindex $pt 0 } [expr {0.1 - 0.1056}] 1e-9
near "trim prediction: slicer 1 up by the same" { lindex $pt 1 } [expr {0.1 + 0.1056}] 1e-9
near "trim prediction: slicer 2 down" { lindex $pt 2 } [expr {-0.2 - 0.1056}] 1e-9
near "trim prediction: slicer 3 up" { lindex $pt 3 } [expr {-0.2 + 0.1056}] 1e-9
fails "trim prediction: a threshold off the map fails" { mb::predict_trim $dcl {0.1 0.1 -0.2 5.0} 8 } "*outside*"

# --- deck A's h2 sweep --------------------------------------------------------------------
check "h2 codes for 6 bits" { mb::h2_codes 6 } {0 21 42 63}
check "h2 codes for 5 bits" { mb::h2_codes 5 } {0 10 21 31}
check "h2 states: up at sign 0, down at sign 1" { mb::h2_states 6 } {{0 0} {21 0} {42 0} {63 0} {63 1} {42 1} {21 1} {0 1}}
check "h2 pwl: held at 10 j, ramped from 10 j + 2 to 10 (j + 1) - 2" { mb::h2_pwl {0 1.2 0} } {0 0 2 0 8 1.2 10 1.2 12 1.2 18 0 20 0 22 0}
set tab [dict create hxv {0 10 20 30 40 50 60 70} sign {0 0 0 0 1.2 1.2 1.2 1.2} vsum {1 2 3 4 5 6 7 8}]
check "h2 table: the states' rows" { mb::h2_table $tab 6 } {code {0 21 42 63 63 42 21 0} sign {0 0 0 0 1.2 1.2 1.2 1.2} vsum {1 2 3 4 5 6 7 8}}
fails "h2 table: a sign that was not forced fails" { mb::h2_table [dict replace $tab sign {0 0 0 0 0 1.2 1.2 1.2}] 6 } "*forced h2 sign*"
fails "h2 table: a missing row fails" { mb::h2_table [dict create hxv {0 10 20} sign {0 0 0} vsum {1 2 3}] 6 } "*no row*"

# --- the threshold session on the threshold library (its session procs replaced by mock
# slicers whose thresholds follow the controls: offsets, +-1.8 mV a code of h1 at the slicer
# input, +-4.1 mV a trim value, through a map of slope 0.25 from the generator)
set ::mk_ctl {}
proc thr::open_session {deck rundir} { set ::mk_deck $deck; thr::sess_init }
proc thr::close_session {} { incr ::mk_closed }
proc thr::restart {} { incr ::mk_restarts; thr::fresh }
proc thr::set_ctl {d} { set ::mk_ctl [dict merge $::mk_ctl $d] }
proc mk_code {p n} { set c 0; for {set i 0} {$i < $n} {incr i} { if {[dict exists $::mk_ctl $p$i] && [dict get $::mk_ctl $p$i]} { incr c [expr {1 << $i}] } }; return $c }
proc thr::measure {jobs args} {
    set h1 [mk_code h1c 6]
    set res {}
    foreach j $jobs {
        lassign $j key k f
        set tv 0
        if {[dict exists $::mk_ctl t${k}s]} { set tv [expr {([dict get $::mk_ctl t${k}s] ? 1 : -1) * [mk_code t${k}c 5]}] }
        set sum [expr {[lindex {0.5e-3 -0.3e-3 0.2e-3 0.1e-3} $k] + ($k in {0 2} ? 1 : -1) * 1.8e-3 * $h1 - 4.1e-3 * $tv}]
        set g [expr {$sum / 0.25 + 0.2}]
        lappend ::mk_preds [list $key [dict get $f p0] [dict get $f kind]]
        dict set f done 1; dict set f th [list $g 0.001]
        dict set res $key $f
    }
    return [list $res 7]
}
set ::env(SIGNOFF_VDDQ) 1.2
set dcl [dict create vg {-1.0 1.0} vsum {-0.3 0.2}]
set ::mk_preds {}; set ::mk_restarts 0; set ::mk_closed 0
# a stated design curve of the h1 tap (mV at the slicer input) for the predictions
set mb::h1_design {0 0.0 1 2.0 4 7.0 16 25.0 63 90.0}
near "design curve: code 10 between 4 and 16, 7 + 6 x 18/12" {mb::h1_design_mv 10} 16.0 1e-12
near "design curve: a listed code" {mb::h1_design_mv 63} 90.0 1e-12
fails "design curve: code 64 lies outside it" {mb::h1_design_mv 64} "*outside*"
set r [mb::thr_session $::root $tmp 6 5 $dcl {0 1 4 16 63} 4]
proc gens {r c} { lmap x [dict get $r h1 $c] {format %.4f $x} }
check "session: code 0, the four offsets (generator levels)" {gens $r 0} {0.2020 0.1988 0.2008 0.2004}
check "session: h1 code 1, +-1.8 mV at the slicer input" {gens $r 1} {0.2092 0.1916 0.2080 0.1932}
check "session: h1 code 63, +-113.4 mV at the slicer input" {gens $r 63} {0.6556 -0.2548 0.6544 -0.2532}
check "session: the codes measured" {dict keys [dict get $r h1]} {0 1 4 16 63}
check "session: trims +8 on 0 and 2 (down), -8 on 1 and 3 (up), at h1 code 4" {lmap x [dict get $r trim] {format %.4f $x}} {0.0996 0.3012 0.0984 0.3028}
check "session: trims at full scale, +31 on 0 and 2 (down), -31 on 1 and 3 (up)" {lmap x [dict get $r full] {format %.4f $x}} {-0.2776 0.6784 -0.2788 0.6800}
check "session: seven fresh operating points, one session closed, 49 clocks" {list $::mk_restarts $::mk_closed [dict get $r clocks]} {7 1 49}
check "session: the trim sets with h1 back at code 4" {lmap i {0 1 2 3 4 5} {dict get $::mk_ctl h1c$i}} {0 0 1 0 0 0}
check "session: the code-0 ramps from the level of a zero slicer input, near" {lassign [lindex $::mk_preds 0] a b c; list $a [format %.4f $b] $c} {s0 0.2000 near}
proc pred {i} { lassign [lindex $::mk_preds $i] a b c; list $a [format %.6f $b] $c }
check "session: code 1's ramps from the design change at code 1 (2 mV up on slicer 0)" {pred 4} [list s0 [format %.6f [expr {(0.5e-3 + 2.0e-3) / 0.25 + 0.2}]] $mb::h1_kind]
check "session: ... and 2 mV down on slicer 1" {pred 5} [list s1 [format %.6f [expr {(-0.3e-3 - 2.0e-3) / 0.25 + 0.2}]] $mb::h1_kind]
check "session: code 4's ramps from code 1's change (1.8 mV) scaled by 7 / 2, slicer 0 up" {pred 8} [list s0 [format %.6f [expr {(0.5e-3 + 1.8e-3 * 3.5) / 0.25 + 0.2}]] $mb::h1_kind]
check "session: ... slicer 3 down" {pred 11} [list s3 [format %.6f [expr {(0.1e-3 - 1.8e-3 * 3.5) / 0.25 + 0.2}]] $mb::h1_kind]
check "session: code 16's from code 4's change (7.2 mV) scaled by 25 / 7, slicer 2 up" {pred 14} [list s2 [format %.6f [expr {(0.2e-3 + 7.2e-3 * 25.0 / 7.0) / 0.25 + 0.2}]] $mb::h1_kind]
check "session: the trim ramps from code 4's thresholds and the step of 3.3 mV (0 and 2 down by 8 x 3.3 mV)" {format %.4f [lindex $::mk_preds 20 1]} [format %.4f [expr {(0.5e-3 + 7.2e-3 - 8 * 3.3e-3) / 0.25 + 0.2}]]
check "session: the full-scale ramps from the +-8 step over 23 more values, times 0.8, medium" {
    lassign [lindex $::mk_preds 24] a b c; list $a [format %.4f $b] $c
} [list s0 [format %.4f [expr {((7.7e-3 - 32.8e-3) - 4.1e-3 * 23 * 0.8) / 0.25 + 0.2}]] medium]
fails "session: codes without full scale fail" {mb::thr_session $::root $tmp 6 5 $dcl {0 1 4 16} 4} "*full scale 63*"
fails "session: codes out of order fail" {mb::thr_session $::root $tmp 6 5 $dcl {0 4 1 16 63} 4} "*rising*"
fails "session: codes without 0 fail" {mb::thr_session $::root $tmp 6 5 $dcl {1 4 16 63} 4} "*from 0*"
fails "session: a trim code outside the codes fails" {mb::thr_session $::root $tmp 6 5 $dcl {0 1 4 16 63} 5} "*not one of*"
fails "predict_code: a code not above the code before fails" {mb::predict_code $dcl {0.2 0.2 0.2 0.2} {0.2 0.2 0.2 0.2} 4 4} "*0 <= CP < CODE*"
check "session: the deck reads the slicers inside dq_bit's equaliser" {
    set g [open $::mk_deck r]; set t [read $g]; close $g
    list [regexp {v\(xdq\.xeq\.xcore\.xs3\.an\)} $t] [regexp {xiref iref bias_ref} $t] [regexp {(?n)^xdq .* dq_bit_front$} $t]
} {1 1 1}
check "session: the front deck: dq_bit without its deser28 (MIMs on de, do and the clocks), under Sparse" {
    set g [open $::mk_deck r]; set t [read $g]; close $g
    list [regexp {(?n)^\.subckt dq_bit_front } $t] [regexp {(?n)^xdes .*deser28$} $t] [regexp -all {(?n)^xcl_des_(de|do|clke|clko) } $t] [regexp -nocase {(?n)^\.option.*klu} $t]
} {1 0 4 0}
check "fixture: the whole bit keeps its deser28 and word loads" {
    set l [mb::fixture $::root t clocked 0 0 6 5 whole]
    list [llength [lsearch -all -regexp $l {^cl_dq[0-7] }]] [llength [lsearch -all -regexp $l {^xdq .* dq_bit$}]]
} {8 1}
check "fixture: the front bit's line has a node for each port of dq_bit_front, vss on ground" {
    set l [mb::fixture $::root t clocked 0 0 6 5 front]
    set x [regexp -all -inline {\S+} [lsearch -inline -regexp $l {^xdq }]]
    list [llength $x] [lindex $x end-1] [lindex $x end] [expr {"rstb" in $x}] [llength [lsearch -all -regexp $l {^cl_dq}]]
} [list [expr {[llength [mb::expected_ports 6 5]] - 10 + 2}] 0 dq_bit_front 0 0]
fails "fixture: a bit neither whole nor front fails" {mb::fixture $::root t clocked 0 0 6 5 half} "*neither whole nor front*"

# --- JSON ----------------------------------------------------------------------------------
check "json: numbers, lists, nested dicts and names" { mb::json [dict create a 1.5 b {1 2} c [dict create d {3 4}] e typ_1p20V_25C] } "\{\n  \"a\": 1.5,\n  \"b\": \[1, 2\],\n  \"c\": \{\n    \"d\": \[3, 4\]\n  \},\n  \"e\": \"typ_1p20V_25C\"\n\}"
fails "json: a nan in a list fails" { mb::json [dict create a {1 nan}] } "*not a finite*"
fails "json: a quote fails" { mb::json [dict create a "x\"y"] } "*cannot write*"

# --- deck K's reading: clocks of 1 ns from 2 ns (clko half a period later), the differential at
# LEVEL before each rising edge and 0.8 LEVEL - 3 mV from 10 to 100 ps after it; four levels of 4 ns
proc kick_waves {levels} {
    set t {}; set vd {}; set ce {}; set co {}
    for {set i 0} {$i <= 18000} {incr i} {
        set x [expr {$i * 1e-12}]
        lappend t $x
        set k [expr {min(3, max(0, int(floor(($x - 2e-9 + 0.25e-9) / 4e-9))))}]
        set lv [lindex $levels $k]
        # phase within the half period after the last rising edge of either clock
        set ph [expr {fmod($x - 2e-9 + 10e-9, 0.5e-9)}]
        set v $lv
        if {$x > 2e-9 && $ph > 10e-12 && $ph < 100e-12} { set v [expr {0.8 * $lv - 3e-3 * ($lv > 0 ? 1 : -1)}] }
        lappend vd $v
        set pe [expr {fmod($x - 2e-9 + 10e-9, 1e-9)}]
        lappend ce [expr {$x >= 2e-9 && $pe < 0.5e-9 ? 1.2 : 0.0}]
        lappend co [expr {$x >= 2e-9 && $pe >= 0.5e-9 ? 1.2 : 0.0}]
    }
    return [list $t $vd $ce $co]
}
lassign [kick_waves {-0.1 -0.025 0.025 0.1}] kt kv kce kco
set kr [mb::kick_measure $kt $kv $kce $kco 0.6 4 4e-9 2e-9 37e-12]
check "deck K: the levels before the edges" {lmap x [dict get $kr before] {format %.4f $x}} {-0.1000 -0.0250 0.0250 0.1000}
check "deck K: at the sampling instant, 0.8 v less 3 mV toward zero" {lmap x [dict get $kr sampled] {format %.4f $x}} {-0.0770 -0.0170 0.0170 0.0770}
# the instant read 120 ps after the edge lies outside the kick: the levels themselves
set kr2 [mb::kick_measure $kt $kv $kce $kco 0.6 4 4e-9 2e-9 120e-12]
check "deck K: read after the kick, the levels" {lmap x [dict get $kr2 sampled] {format %.4f $x}} {-0.1000 -0.0250 0.0250 0.1000}
fails "deck K: a level window with too few edges" {mb::kick_measure $kt $kv $kce $kco 0.6 5 4e-9 2e-9 37e-12} "*clock edges*"

# --- mb::blocks: decks A and K and the threshold session composed into the block results. The
# runs' stub writes deck A's tables (the ac: H = 0.5 - j 0.01 i, Y = 1 mS i + j 2 uS at row i;
# the static map of slope 0.25 through generator 0.2 V, the session mock's; the h2 sweep's states
# with vsum 0.01 x the state's index, each sign forced as the state's) and deck K's waveforms
# (kick_waves above); the session is the mock above (offsets, +-1.8 mV a code of h1, 4.1 mV a
# trim value at the slicer input).
proc ngs::run_parallel {jobs} {
    set logs {}
    foreach job $jobs {
        lassign $job deck run log
        if {![file readable $deck]} { error "stub: no deck $deck" }
        switch -- [file tail $run] {
            dcac {
                set g [open [file join $run ac.txt] w]
                puts $g " fr hre him yre yim"
                for {set i 0} {$i < 25} {incr i} { puts $g "[expr {1e7 * (1 + $i)}] 0.5 [expr {-0.01 * $i}] [expr {1e-3 * $i}] 2e-6" }
                close $g
                set g [open [file join $run dcpad.txt] w]
                puts $g " vg vpad vsum"
                for {set i -10} {$i <= 10} {incr i} { set vg [expr {0.1 * $i}]; puts $g "$vg [expr {0.5 * ($vg - 0.2)}] [expr {0.25 * ($vg - 0.2)}]" }
                close $g
                set g [open [file join $run h2.txt] w]
                puts $g " hxv sign vsum"
                set j 0
                foreach st [mb::h2_states 6] {
                    set sg [expr {[lindex $st 1] ? 1.2 : 0.0}]
                    puts $g "[expr {10 * $j}] $sg [expr {0.01 * $j}]"
                    if {$j < 7} { puts $g "[expr {10 * $j + 5}] 0.6 0.0" }
                    incr j
                }
                close $g
            }
            kick {
                set g [open [file join $run kick.txt] w]
                puts $g " time vd v(clke) v(clko)"
                foreach x $::kt v $::kv a $::kce b $::kco { puts $g "$x $v $a $b" }
                close $g
            }
            default { error "stub: a run not known: $run" }
        }
        set g [open [file join $run $log] w]; puts $g "stub"; close $g
        lappend logs [file join $run $log]
    }
    return $logs
}
# ngs::start runs the stub at once and records the order of the runs (a started run's name with
# "start", a run waited for with "wait", deck A's with "run", the session's first restart with
# "session"); a run named extra stands for the lane's strobe table (a log, no table)
set ::runlog {}
rename ngs::run_parallel ngs::run_stub
proc ngs::run_parallel {jobs} {
    foreach j $jobs { lappend ::runlog "run [file tail [lindex $j 1]]" }
    return [ngs::run_stub $jobs]
}
proc ngs::start {jobs} {
    set logs {}
    foreach j $jobs {
        lassign $j deck run log
        lappend ::runlog "start [file tail $run]"
        if {[file tail $run] eq "extra"} {
            file mkdir $run; set g [open [file join $run $log] w]; puts $g "stub"; close $g
            lappend logs [file join $run $log]
        } else { lappend logs {*}[ngs::run_stub [list $j]] }
    }
    return [list stubbed $logs]
}
proc ngs::wait {h} { lappend ::runlog "wait [llength [lindex $h 1]]"; return [lindex $h 1] }
proc ngs::stop {h} { lappend ::runlog "stop [llength [lindex $h 1]]"; return 0 }
set ::mk_ctl {}; set ::mk_preds {}; set ::mk_restarts 0; set ::mk_closed 0
set mb::h1_codes {0 5 63}; set mb::trim_h1 5
set xdeck [file join $tmp extra.sp]; set g [open $xdeck w]; puts $g "* stub"; close $g
rename thr::restart thr::restart_counted
proc thr::restart {} { lappend ::runlog restart; thr::restart_counted }
set bl [runs "blocks: runs on the stub runs" {mb::blocks $::root $tmp [list [list $xdeck [file join $tmp extra] extra.log]]} {}]
check "blocks: deck K and the extra run started first, deck A run, the session's five sets, then both waited for" \
    {set ::runlog} {{start kick} {start extra} {run dcac} restart restart restart restart restart {wait 2}}
rename thr::restart {}
rename thr::restart_counted thr::restart
proc mvs {l} { lmap x $l {format %.2f [expr {$x * 1e3}]} }
set th [expr {[dict exists $bl thresholds] ? [dict get $bl thresholds] : {}}]
check "blocks: the h1 codes of the session and the trims' code" {list [dict get $th code] [dict get $th trim_h1]} {{0 5 63} 5}
check "blocks: slicer 0 at codes 0, 5 and 63 (mV at the slicer input)" {mvs [dict get $th sum s0]} {0.50 9.50 113.90}
check "blocks: slicer 1 at the codes, +-1.8 mV a code down" {mvs [dict get $th sum s1]} {-0.30 -9.30 -113.70}
check "blocks: slicers 2 and 3 at code 5" {list [mvs [lindex [dict get $th sum s2] 1]] [mvs [lindex [dict get $th sum s3] 1]]} {9.20 -8.90}
check "blocks: the trims +-8 (4.1 mV a value) on top" {mvs [dict get $th sumt]} {-23.30 23.50 -23.60 23.90}
check "blocks: the trims at full scale, 31" {mvs [dict get $th sumf]} {-117.60 117.80 -117.90 118.20}
check "blocks: the generator levels beside them (code 0: 0.2 V + 4 x the slicer input)" {lmap k {0 1 2 3} {format %.4f [lindex [dict get $th gen s$k] 0]}} {0.2020 0.1988 0.2008 0.2004}
check "blocks: the trim values" {list [dict get $th trim] [dict get $th full]} {8 31}
check "blocks: the static map as deck A wrote it" {lmap x [lrange [dict get $bl dcpad vsum] 0 1] {format %.4f $x}} {-0.3000 -0.2750}
check "blocks: the front end's ac, real and imaginary parts" {list [lindex [dict get $bl fe_ac hre] 3] [lindex [dict get $bl fe_ac him] 3] [lindex [dict get $bl fe_ac f] 3]} {0.5 -0.03 40000000.0}
check "blocks: the pad's admittance, conductance and susceptance" {list [lindex [dict get $bl pad_y yre] 3] [lindex [dict get $bl pad_y yim] 3]} {0.003 2e-6}
check "blocks: the h2 states" {list [dict get $bl h2 code] [lmap x [dict get $bl h2 vsum] {format %.2f $x}]} {{0 21 42 63 63 42 21 0} {0.00 0.01 0.02 0.03 0.04 0.05 0.06 0.07}}
check "blocks: deck K's levels before the edges and at the sampling instant" {list [mvs [dict get $bl kick before]] [mvs [dict get $bl kick sampled]]} {{-100.00 -25.00 25.00 100.00} {-77.00 -17.00 17.00 77.00}}
check "blocks: deck K's generator levels and the aperture" {list [lmap x [dict get $bl kick gen] {format %.4f [expr {$x - [mb::gen0]}]}] [format %.1f [expr {[dict get $bl kick aperture_s] * 1e12}]]} {{-0.4000 -0.1000 0.1000 0.4000} 37.0}
check "blocks: the corner, VDDQ and the widths" {list [dict get $bl corner] [dict get $bl vddq_v] [dict get $bl tap_bits] [dict get $bl trim_bits]} {typ 1.2 6 5}
check "blocks: one session, closed" {list $::mk_restarts $::mk_closed} {5 1}
check "blocks: the thresholds as JSON: a dict of the four slicers' lists" {
    set j [mb::json [dict create thresholds $th]]
    list [regexp {"sum": \{\s*"s0": \[0.0005} $j] [regexp {"code": \[0, 5, 63\]} $j]
} {1 1}
# the threshold session's CPU (mb::cpu, a cost for the log, no figure): read from mb::stat_file; where
# that can't be read (no /proc) no reading, the session's line without it, and the bench goes on
set sdir [file join $tmp stat]; file mkdir $sdir
set g [open [file join $sdir stat] w]; puts $g "4242 (tclsh) S 1 4242 4242 0 -1 4194304 100 0 0 0 250 50 1200 30 20 0 1 0 7540 3366912 420"; close $g
set keep_stat $mb::stat_file
set mb::stat_file [file join $sdir stat]
near "cpu: read from the stat file (1530 ticks)" {mb::cpu} [expr {1530.0 / [string trim [exec getconf CLK_TCK]]}] 1e-9
set mb::stat_file [file join $sdir none]
check "cpu: no stat file, no reading and no error" {mb::cpu} ""
set note_r [dict create clocks 149 cpu_s 388.6]
check "session note: its CPU s where read" {regexp {; 389 CPU s$} [mb::session_note $note_r {0 5 16 63} 5]} 1
dict set note_r cpu_s ""
check "session note: no reading, no CPU in it and no '='" {
    set t [mb::session_note $note_r {0 5 16 63} 5]
    list [regexp {CPU} $t] [string first = $t] [regexp {^model: threshold session: 149 clocks of 1 ns} $t]
} {0 -1 1}
# the whole block results on the stub runs with no stat file: the same results, the line without CPU
proc capture {script} {
    rename ::puts ::puts_real
    set ::printed {}
    proc ::puts {args} { if {[llength $args] == 1} { append ::printed [lindex $args 0] \n; return } else { puts_real {*}$args } }
    set rc [catch {uplevel #0 $script} r]
    rename ::puts {}
    rename ::puts_real ::puts
    if {$rc} { error $r }
    return $r
}
set ::mk_ctl {}; set ::mk_preds {}; set ::mk_restarts 0; set ::mk_closed 0
set bl2 [runs "blocks, no stat file: runs" {capture {mb::blocks $::root $tmp}} {}]
check "blocks, no stat file: the same thresholds" {expr {[dict exists $bl2 thresholds] && [dict get $bl2 thresholds] eq $th}} 1
check "blocks, no stat file: the session's line, no CPU in it, no '=' line printed" {
    list [regexp -line {^model: threshold session: .*at the generator\)$} $::printed] [regexp {CPU} $::printed] [regexp -line {=} $::printed]
} {1 0 0}
set mb::stat_file [file join $sdir stat]
set ::mk_ctl {}; set ::mk_preds {}; set ::mk_restarts 0; set ::mk_closed 0
runs "blocks, a stat file that does not move: runs" {capture {mb::blocks $::root $tmp}} {}
check "blocks, a stat file that does not move: the session's 0 CPU s" {regexp -line {^model: threshold session: .*; 0 CPU s$} $::printed} 1
set mb::stat_file $keep_stat
# a session that fails ends the runs still going (ngs::stop) and its error goes on, with no wait
set ::runlog {}
rename thr::restart thr::restart_mock
proc thr::restart {} { error "mock: the session failed" }
fails "blocks: a failing session fails the blocks" {mb::blocks $::root $tmp} "*mock: the session failed*"
check "blocks: ... after ending deck K, not waiting for it" {lrange $::runlog 0 end} {{start kick} {run dcac} {stop 1}}
rename thr::restart {}
rename thr::restart_mock thr::restart
# the decks that mb::blocks wrote read the slicer input as sump minus sumn, as the lane does
proc deck_text {f} { set g [open $f r]; set t [read $g]; close $g; return $t }
set dka [deck_text [file join $tmp dcac dcac.sp]]
set dkk [deck_text [file join $tmp kick kick.sp]]
check "decks: deck A's transfer, its static map and its h2 sweep read sump - sumn" {
    list [regexp -all {v\(xdq\.xeq\.sump\) - v\(xdq\.xeq\.sumn\)} $dka] [regexp -all {sumn\) - v\(} $dka]
} {3 0}
check "decks: deck A's generator sweep spans 0.6 V either side of its VREF level, in 20 mV steps" {
    regexp -line {^dc vlo (\S+) (\S+) (\S+)$} $dka -> ga gb gs
    list [format %.4f [expr {[mb::gen0] - $ga}]] [format %.4f [expr {$gb - [mb::gen0]}]] $gs
} {0.6000 0.6000 0.02}
check "decks: deck K's differential is sump - sumn, written with the clocks" {
    list [regexp -line {^let vd = v\(xdq\.xeq\.sump\) - v\(xdq\.xeq\.sumn\)$} $dkk] [regexp -line {^wrdata \S+kick\.txt vd v\(clke\) v\(clko\)$} $dkk]
} {1 1}

# --- mb::figures: the fit's figures by name, each once
set fit "fit: front end rms 1.2 %\nstateye_width_ui = 0.744\nstateye_height_mv = 240.4"
check "figures: both figures once, the text returned as it is" {mb::figures $fit} $fit
check "figures: in the other order" {mb::figures "stateye_height_mv = 240.4\nstateye_width_ui = 0.744"} "stateye_height_mv = 240.4\nstateye_width_ui = 0.744"
fails "figures: the width missing" {mb::figures "fit: x\nstateye_height_mv = 240.4"} "*printed no stateye_width_ui*"
fails "figures: the height missing" {mb::figures "stateye_width_ui = 0.744"} "*printed no stateye_height_mv*"
fails "figures: one figure printed twice (two lines, the other missing)" {mb::figures "stateye_width_ui = 0.744\nstateye_width_ui = 0.744"} "*stateye_width_ui twice*"
fails "figures: both and one of them again" {mb::figures "$fit\nstateye_height_mv = 240.4"} "*stateye_height_mv twice*"
fails "figures: an unknown figure name" {mb::figures "$fit\nstateye_area = 3"} "*does not have*stateye_area*"
fails "figures: an unknown name in place of one" {mb::figures "stateye_width_ui = 0.744\nstateye_heigth_mv = 240.4"} "*does not have*"
fails "figures: a value that is not a number" {mb::figures "stateye_width_ui = nan\nstateye_height_mv = 240.4"} "*not a finite number*"
fails "figures: a line with an '=' that is no figure" {mb::figures "$fit\nrms=3"} "*unexpected line*"
fails "figures: nothing printed" {mb::figures ""} "*printed no*"

# --- dev/h1_curve.tcl: the session at every code of a range, on the mock slicers and the stub runs above
# (1.8 mV a code of h1 at the slicer input): code 0, then 1 to 3, written as a table
set ::h1_curve_library 1
source [file join $root dev h1_curve.tcl]
check "h1 curve: the codes of a range, 0 first" {h1curve::codes 2 5 63} {0 2 3 4 5}
fails "h1 curve: FIRST 0 fails" {h1curve::codes 0 5 63} "*1 <= FIRST*"
fails "h1 curve: LAST below FIRST fails" {h1curve::codes 5 2 63} "*1 <= FIRST*"
fails "h1 curve: LAST past full scale fails" {h1curve::codes 1 64 63} "*<= 63*"
fails "h1 curve: a garbled code fails" {h1curve::codes 1 x 63} "*LAST 'x'*"
fails "h1 curve: one argument fails" {h1curve::main {1}} "*usage*"
set cdir [file join $tmp curve]; file mkdir $cdir
set ::env(SIGNOFF_DIR) $cdir
set ::mk_ctl {}; set ::mk_restarts 0; set ::mk_closed 0
runs "h1 curve: codes 0 to 3 on the mock slicers" {h1curve::main {1 3}} {}
set rows {}
set g [open [file join $cdir h1curve.txt] r]
foreach line [split [read $g] \n] { if {$line ne "" && ![string match "#*" $line]} { lappend rows $line } }
close $g
check "h1 curve: a row a code" {lmap r $rows {lindex $r 0}} {0 1 2 3}
check "h1 curve: code 3, slicers 0 to 3 at the slicer input (mV)" {lmap x [lrange [lindex $rows 3] 1 4] {format %.2f [expr {$x * 1e3}]}} {5.90 -5.70 5.60 -5.30}
check "h1 curve: code 3's generator levels (0.2 V + 4 x the slicer input)" {lmap x [lrange [lindex $rows 3] 5 8] {format %.4f $x}} {0.2236 0.1772 0.2224 0.1788}
check "h1 curve: four fresh operating points, the session closed" {list $::mk_restarts $::mk_closed} {4 1}

# --- the fit: model/fitbench.py's own message reaches the error (its standard error is read with
# its output), and no file is written in the working folder (the project's root) by a redirection
set fdir [file join $tmp fit]; file mkdir $fdir
set before [lsort [glob -nocomplain -directory [pwd] -tails *]]
fails "fit: block results the fit rejects fail with the fit's own message" {mb::fit $fdir [dict create corner typ_1p20V_25C]} "*fitbench: fit: block results: vddq_v missing*"
check "fit: nothing new in the working folder" {lsort [glob -nocomplain -directory [pwd] -tails *]} $before

done
