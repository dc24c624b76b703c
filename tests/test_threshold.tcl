# test_threshold.tcl: known answers for the threshold library (benches/threshold.tcl) and the
# offset bench's own arithmetic and calibration pass (benches/offset.tcl), with no ngspice: the
# session's procs are replaced by mock slicers with a memory.
#   tclsh tests/test_threshold.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::thr_no_main 1
source [file join $root benches offset.tcl]

# --- threshold from decisions
check "threshold: middle of the highest 0 and the lowest 1" {thr::threshold {{1.0 0} {3.0 1} {2.0 1} {1.5 0}}} {1.75 0.25}
check "threshold: the order of the decisions does not matter" {thr::threshold {{2.0 1} {1.5 0} {3.0 1} {1.0 0}}} {1.75 0.25}
fails "threshold: every decision 1" {thr::threshold {{1.0 1} {2.0 1}}} "*every decision was 1*"
fails "threshold: every decision 0" {thr::threshold {{1.0 0} {2.0 0}}} "*every decision was 0*"
fails "threshold: a 0 well above a 1" {thr::threshold {{1.0 1} {2.0 0}} 0.1} "*lies*above a 1*"
near "threshold: a 0 just above a 1 within the tolerance" {lindex [thr::threshold {{1.0 1} {1.05 0}} 0.1] 0} 1.025 1e-12
fails "threshold: garbled decision" {thr::threshold {{1.0 x} {2.0 1}}} "*not 0 or 1*"
fails "threshold: garbled level" {thr::threshold {{abc 0} {2.0 1}}} "*not a number*"
fails "threshold: missing input" {thr::threshold {}} "*no decisions*"

# --- the ramp finder with a consistent history. A mock pair of slicers (phases e and o)
# whose threshold after its own previous 1 lies OWN higher and after the other phase's last
# 1 OTHER higher: the finder must return the threshold after 0s, not a mixture.
proc mock_pair {te to own other fe fo {nmax 200}} {
    set pe {}; set po {}
    for {set n 0} {$n < $nmax} {incr n} {
        if {[thr::finder_done $fe] && [thr::finder_done $fo]} break
        foreach ph {e o} {
            set f [set f$ph]
            set w [thr::finder_want $f]
            set lv [expr {$w eq "park" ? [thr::finder_level $f] - 15e-3 : $w}]
            if {$ph eq "e"} { set my $pe; set ot $po; set t $te } else { set my $po; set ot $pe; set t $to }
            set th [expr {$t + ($my eq "1" ? $own : 0) + ($ot eq "1" ? $other : 0)}]
            set d [expr {$lv > $th}]
            set f [thr::finder_update $f $w $d [thr::valid_history $my $ot]]
            set f$ph $f
            if {$ph eq "e"} { set pe $d } else { set po $d }
        }
    }
    return [list [thr::finder_result $fe] [thr::finder_result $fo] $n]
}
set r [mock_pair 3.1e-3 2.9e-3 5e-3 4e-3 [thr::finder_new 3.0e-3 {0.5e-3} 0.75e-3] [thr::finder_new 3.0e-3 {0.5e-3} 0.75e-3]]
near "finder: threshold after 0s (even), memory of +5 / +4 mV ignored" {lindex $r 0 0} 3.1e-3 0.25e-3
near "finder: threshold after 0s (odd)" {lindex $r 1 0} 2.9e-3 0.25e-3
check "finder: the halfwidth is half the last step" {lindex $r 0 1} 0.00025
check "finder: close prediction, few clocks" {expr {[lindex $r 2] <= 6}} 1
set r [mock_pair -40.3e-3 61.7e-3 5e-3 4e-3 [thr::finder_new 0.0 {8e-3 2e-3 0.5e-3} 48e-3 120] [thr::finder_new 0.0 {8e-3 2e-3 0.5e-3} 48e-3 120]]
near "finder: far below the prediction (jumps down, then stages)" {lindex $r 0 0} -40.3e-3 0.25e-3
near "finder: far above the prediction (coarse, then stages)" {lindex $r 1 0} 61.7e-3 0.25e-3
set r [mock_pair 1.0e-3 1.2e-3 -3e-3 6e-3 [thr::finder_new 2.5e-3 {0.5e-3} 0.75e-3] [thr::finder_new 0.0 {0.5e-3} 0.75e-3]]
near "finder: memory of the other sign, prediction too high" {lindex $r 0 0} 1.0e-3 0.25e-3
near "finder: memory of the other sign, prediction too low" {lindex $r 1 0} 1.2e-3 0.25e-3
# one slicer alone (its own memory only), the finder returned
proc mock_one {t own f} {
    set p {}; set n 0
    while {![thr::finder_done $f]} {
        if {[incr n] > 500} { error "mock: the finder did not finish in 500 decisions" }
        set w [thr::finder_want $f]; set lv [expr {$w eq "park" ? [thr::finder_level $f] - 15e-3 : $w}]
        set d [expr {$lv > $t + ($p eq "1" ? $own : 0)}]
        set f [thr::finder_update $f $w $d [expr {$p eq "0"}]]; set p $d
    }
    return $f
}
set f [mock_one -10.1e-3 5e-3 [thr::finder_new 0.0 {0.5e-3} 1.25e-3]]
near "finder: a close ramp 10 mV above its threshold (jumps, then a coarser climb back)" {lindex [thr::finder_result $f] 0} -10.1e-3 0.25e-3
check "finder: the climb back takes a quarter of the jump a step (11 levels asked, the first without history; 16 at 0.5 mV)" {llength [lsearch -all -index 0 -not [dict get $f hist] park]} 11
proc mock_norule {t own} {
    set f [thr::finder_new 0.0 {0.5e-3} 0.75e-3]; set p {}; set n 0
    while {![thr::finder_done $f]} {
        if {[incr n] > 500} { error "mock: the finder did not finish in 500 decisions" }
        set w [thr::finder_want $f]; set lv [expr {$w eq "park" ? [thr::finder_level $f] - 15e-3 : $w}]
        set d [expr {$lv > $t + ($p eq "1" ? $own : 0)}]
        set f [thr::finder_update $f $w $d 1]; set p $d
    }
    return [lindex [thr::finder_result $f] 0]
}
near "finder: a park after each 1 keeps its own history even with every decision counted" {mock_norule 0.4e-3 5e-3} 0.4e-3 0.25e-3
check "finder: validity needs both earlier decisions 0" {list [thr::valid_history 0 0] [thr::valid_history 1 0] [thr::valid_history 0 1] [thr::valid_history {} 0]} {1 0 0 0}
# a start 40 mV above the threshold whose first decisions do not count (the other phase's last was 1):
# the parks come out 1 too, and the finder goes down until a park is 0, then finds the threshold after 0s
proc mock_parked {t nbad} {
    set f [thr::finder_new 0.0 {2e-3 0.5e-3} 6e-3]; set p {}; set k 0; set n 0
    while {![thr::finder_done $f]} {
        if {[incr n] > 500} { error "mock: the finder did not finish in 500 decisions" }
        set w [thr::finder_want $f]; set lv [expr {$w eq "park" ? [thr::finder_level $f] - 15e-3 : $w}]
        set d [expr {$lv > $t}]
        set f [thr::finder_update $f $w $d [expr {$p eq "0" && [incr k] > $nbad}]]; set p $d
    }
    return $f
}
set f [mock_parked -46.3e-3 1]
near "finder: parked 1s go down by the jump, then the threshold after 0s" {lindex [thr::finder_result $f] 0} -46.3e-3 0.25e-3
check "finder: it went through a parked 1" {expr {[lsearch -exact [dict get $f hist] {park 1 0}] >= 0}} 1
near "finder: parked 1s, a threshold 120 mV below the start" {lindex [thr::finder_result [mock_parked -125.9e-3 2]] 0} -125.9e-3 0.25e-3
# (the loops below end by their count: a finder that never fails returns, and the test fails)
fails "finder: a slicer stuck at 1 fails after six parked 1s" {
    set f [thr::finder_new 0.0 {0.5e-3} 0.75e-3]
    set f [thr::finder_update $f -0.75e-3 1 0]
    for {set i 0} {$i < 20} {incr i} { set f [thr::finder_update $f park 1 0] }
} "*parked decision was 1 six times*"
fails "finder: a parked 1 below a threshold already found is an error" {
    set f [thr::finder_new 0.0 {0.5e-3} 0.75e-3]
    set f [thr::finder_update $f -0.75e-3 0 1]
    set f [thr::finder_update $f -0.25e-3 1 1]
    thr::finder_update $f park 1 1
} "*below the threshold found*"
fails "finder: garbled decision" {thr::finder_update [thr::finder_new 0.0 {0.5e-3} 0.75e-3] -0.75e-3 x 1} "*not 0 or 1*"
fails "finder: garbled validity" {thr::finder_update [thr::finder_new 0.0 {0.5e-3} 0.75e-3] -0.75e-3 0 maybe} "*not 0 or 1*"
fails "finder: a level not asked for" {thr::finder_update [thr::finder_new 0.0 {0.5e-3} 0.75e-3] 0.1 0 1} "*not the one asked*"
fails "finder: no result before the threshold is found" {thr::finder_result [thr::finder_new 0.0 {0.5e-3} 0.75e-3]} "*not found yet*"
fails "finder: garbled prediction" {thr::finder_new abc {0.5e-3} 0.75e-3} "*not a number*"
fails "finder: a step of zero" {thr::finder_new 0.0 {0} 0.75e-3} "*not a positive*"
fails "finder: no step" {thr::finder_new 0.0 {} 0.75e-3} "*no ramp steps*"
fails "finder: a limit on decisions (a slicer that never decides 1)" {
    set f [thr::finder_new 0.0 {0.5e-3} 0.75e-3 10]
    for {set i 0} {$i < 100} {incr i} { set w [thr::finder_want $f]; set f [thr::finder_update $f $w 0 1] }
} "*did not find the threshold*"
check "ramps: the fine step of every kind is 0.5 mV" {lmap k {close near medium wide} {expr {[lindex [thr::ramp $k] 0 end] * 1e3}}} {0.5 0.5 0.5 0.5}
near "ramps: a wide ramp starts 48 mV below" {lindex [thr::ramp wide] 1} 48e-3 1e-15
check "ramps: scaled by 4 (the model bench's generator), a 2 mV fine step" {lmap x [lindex [thr::ramp medium 4] 0] {expr {round($x * 1e4)}}} {80 20}
fails "ramps: a scale of 0" {thr::ramp close 0} "*not a positive*"
fails "ramps: a kind not known" {thr::ramp loose} "*not close, near, medium or wide*"
check "finder_for: starts below the prediction by its kind's start" {thr::finder_level [thr::finder_for 0.010 medium]} 0.004

# --- tap value: half the change between the signs (catches a factor of 2 and a swapped sign)
check "tap value" {thr::tap_value 10.0 -6.0} 8.0
check "tap value, signs swapped, is negative" {thr::tap_value -6.0 10.0} -8.0
fails "tap value: garbled" {thr::tap_value 1.0 {}} "*not a number*"

# --- worst magnitude of four, in both orders
check "worst of four" {thr::worst_abs {1.0 -5.0 3.0 4.9}} {5.0 1}
check "worst of four, other order" {thr::worst_abs {4.9 3.0 -5.0 1.0}} {5.0 2}
check "worst of four, the largest last" {thr::worst_abs {-1.0 2.0 3.0 -7.5}} {7.5 3}
fails "worst: no values" {thr::worst_abs {}} "*no values*"
fails "worst: garbled" {thr::worst_abs {1.0 two}} "*not a number*"

# --- the level map (generator = a u + b): the bit deck's DRAM driver into the termination
# halves the generator's swing at the pad (0.54 x), an offset of 0.46 VDDQ
set m [thr::map_from 0.847 0.1202 0.927 0.1635]
near "level map: slope, 1 / 0.541" {lindex $m 0} [expr {0.08 / 0.0433}] 1e-9
near "level map: the generator for a pad at VREF" {lindex $m 1} [expr {0.847 - 0.1202 * 0.08 / 0.0433}] 1e-9
near "level map: the same from the other order" {lindex [thr::map_from 0.927 0.1635 0.847 0.1202] 1} [expr {0.847 - 0.1202 * 0.08 / 0.0433}] 1e-9
near "level map: a 1:1 map (the eq deck's 40 ohm into the pad)" {lindex [thr::map_from 0.8 -0.087 0.9 0.013] 0} 1.0 1e-9
fails "level map: a pad that does not follow" {thr::map_from 0.8 0.1 0.9 0.1} "*did not follow*"
fails "level map: a pad that falls (a swapped sign)" {thr::map_from 0.8 0.1 0.9 0.05} "*outside 0.05 to 1.05*"
fails "level map: a gain of 2" {thr::map_from 0.8 0.1 0.9 0.3} "*outside 0.05 to 1.05*"
fails "level map: garbled" {thr::map_from 0.8 nan 0.9 0.3} "*not a finite*"

# --- a stop's output line
check "stop: decisions from the regenerating nodes and the latch outputs" {thr::parse_stop "1.77e-09 0.8 -0.9 1e-3 -2e-3 1.19 0.01 0.7 0.5" 1.77e-9 0.6} {1 0 1 0 1 0 1 0}
fails "stop: a short line" {thr::parse_stop "1.77e-09 0.8 -0.9 1e-3" 1.77e-9 0.6} "*garbled*"
fails "stop: a nan" {thr::parse_stop "1.77e-09 nan -0.9 1e-3 -2e-3 1.19 0.01 0.7 0.5" 1.77e-9 0.6} "*not a finite*"
fails "stop: stopped before its time" {thr::parse_stop "1.70e-09 0.8 -0.9 1e-3 -2e-3 1.19 0.01 0.7 0.5" 1.77e-9 0.6} "*before*"
check "stop: a time read to echo's 6 digits just past the stop (18.77 ns)" {thr::parse_stop "1.877e-08 0.8 -0.9 1e-3 -2e-3 1.19 0.01 0.7 0.5" [expr {0.3e-9 + 18e-9 + 0.47e-9}] 0.6} {1 0 1 0 1 0 1 0}
fails "stop: 1 ps before its time at 18.77 ns" {thr::parse_stop "1.876e-08 0.8 -0.9 1e-3 -2e-3 1.19 0.01 0.7 0.5" 1.877e-08 0.6} "*before*"

# --- port lists and instances
set tmp [file join $root build tests threshold]
file mkdir $tmp
set g [open [file join $tmp sub.spice] w]
puts $g "* a test subckt\n.subckt blk pad vref h1c0 h1c1\n+ t0s t0c0 x_y vdd vss\nm1 a b c d e\n.ends blk"
close $g
check "ports: continuation lines joined" {thr::subckt_ports [file join $tmp sub.spice] blk} {pad vref h1c0 h1c1 t0s t0c0 x_y vdd vss}
check "widths: tap and trim bits from a port list" {thr::widths {h1c0 h1c1 h1c2 t0c0 t0c1}} {3 2}
fails "ports: no such subckt" {thr::subckt_ports [file join $tmp sub.spice] other} "*no .subckt other*"
fails "ports: a missing file" {thr::subckt_ports [file join $tmp none.spice] blk} "*missing file*"
check "instance: each port on its node, renamed where asked" {thr::instance xb blk {pad vref q0 vdd} {pad vref q? vdd} {pad} {q0 dq0}} {xb pad vref dq0 vdd blk}
fails "instance: a port the bench does not know" {thr::instance xb blk {pad vref x_y vdd} {pad vref vdd} {pad} {}} "*port x_y is not one the bench*"
fails "instance: a port the bench needs is gone" {thr::instance xb blk {vref vdd} {pad vref vdd} {pad} {}} "*no port pad*"
# the slicers' node names: the schematic's subcircuits against a flat extraction
proc write_net {name text} { set g [open [file join $::tmp $name] w]; puts $g $text; close $g; return [file join $::tmp $name] }
set nh [write_net hier.spice ".subckt dfe_core sump sumn vdd vss\nxs0 sump sumn a b c q0 vdd vss dfe_core_strongarm\n.ends dfe_core"]
set nf [write_net flat.spice "* extracted\n.subckt dfe_core sump sumn vdd vss\nX0 xs0_ap xs0_an xs0_xpi vss sg13_lv_nmos w=1u l=0.13u\nC1 xs0_ap vss 1f\n.ends"]
check "core names: the schematic's slicers are subcircuits (xs0.ap)" {thr::core_sep $nh} .
check "core names: a flat extraction names them xs0_ap" {thr::core_sep $nf} _
check "core names: a node at the prefix, both ways" {
    set thr::prefix xdq.xeq; set thr::sep _; set a [thr::core_node 2 an]; set thr::sep .; list $a [thr::core_node 2 an]
} {xdq.xeq.xcore.xs2_an xdq.xeq.xcore.xs2.an}
set thr::prefix xeq
fails "core names: a netlist with no dfe_core" {thr::core_sep [write_net nocore.spice ".subckt other a b\n.ends"]} "*no .subckt dfe_core*"
fails "core names: a dfe_core that is both" {thr::core_sep [write_net both.spice ".subckt dfe_core a b\nxs1 a b dfe_core_strongarm\nC1 xs0_ap 0 1f\n.ends"]} "*neither*"
fails "core names: a dfe_core that is neither" {thr::core_sep [write_net nei.spice ".subckt dfe_core a b\nC1 a 0 1f\n.ends"]} "*neither*"
fails "core names: a dfe_core with no .ends" {thr::core_sep [write_net noend.spice ".subckt dfe_core a b\nC1 xs0_ap 0 1f"]} "*no .ends*"
fails "core names: a missing netlist" {thr::core_sep [file join $tmp gone.spice]} "*missing file*"
set eq_ports [thr::subckt_ports [file join $root circuits dq_eq.spice] dq_eq]
check "the equaliser on disk: 6 tap bits, 5 trim bits" {thr::widths $eq_ports} {6 5}
check "the equaliser on disk: its h2 sign and decisions are ports" {lmap p {h2sg h2sgb de do dh2 dh2b cal_en} {expr {$p in $eq_ports}}} {1 1 1 1 1 1 1}
check "the DQ bit on disk: calibration mode and the termination are ports" {set bp [thr::subckt_ports [file join $root circuits dq_bit.spice] dq_bit]; lmap p {cal_en odt_en wr_oe rstb} {expr {$p in $bp}}} {1 1 1 1}

# --- controls
check "code controls: 5 of 6 bits" {thr::code_ctl h1c 5 6} {h1c0 1 h1c1 0 h1c2 1 h1c3 0 h1c4 0 h1c5 0}
fails "code controls: 64 on 6 bits" {thr::code_ctl h1c 64 6} "*not one of 6 bits*"
check "h1 controls: code 28, sign 0" {thr::h1_ctl 28 0} {h1c0 0 h1c1 0 h1c2 1 h1c3 1 h1c4 1 h1c5 0 h1s 0 h1sb 1}
check "trim controls: -5 raises (s 0), +3 lowers (s 1)" {set d [thr::trims_ctl {-5 3 0 31}]; list [dict get $d t0s] [dict get $d t0c0] [dict get $d t0c2] [dict get $d t1s] [dict get $d t1c1] [dict get $d t3c4]} {0 1 1 1 1 1}
fails "trim controls: beyond 5 bits" {thr::trims_ctl {0 0 32 0}} "*beyond the 5-bit*"
fails "trim controls: three values" {thr::trims_ctl {0 0 0}} "*not four values*"

# --- thr::measure against mock slicers. Each slicer k has a threshold TH(k) at the pad, plus
# OWN after its own previous 1 and OTHER after a 1 of slicer OREF(k) of the other phase at its
# last sample. The session's procs are replaced (the mock reads the levels it is given).
namespace eval mock {
    variable th {0 0 0 0}; variable own 5e-3; variable other 0.0; variable oref {2 3 0 1}
    variable le 0; variable lo 0; variable prev {0 0 0 0}; variable stops 0; variable singular 0
    variable opfail 0; variable cmds {}
}
# the session's own commands (the operating point's second try) are recorded, not sent
proc thr::cmd {c} { lappend mock::cmds $c; return {} }
proc thr::set_level {ph v} { if {$ph eq "e"} { set mock::le $v } else { set mock::lo $v } }
proc thr::restart {} { set mock::prev {0 0 0 0}; thr::fresh }
proc thr::run_to {t} {
    incr mock::stops
    if {$mock::singular > 0} { incr mock::singular -1; error "threshold: ngspice: Warning: singular matrix:  check nodes x" }
    if {$mock::opfail > 0} { incr mock::opfail -1; error "threshold: ngspice: Error: Transient op failed, timestep too small" }
    set n [expr {($t - $thr::t0 - $thr::tread) / $thr::tclk}]
    set r [expr {round($n * 2) / 2.0}]
    if {abs($n - $r) > 1e-3} { return [concat $mock::prev $mock::prev] }
    set ks [expr {$r == floor($r) ? {0 1} : {2 3}}]
    set lv [expr {$r == floor($r) ? $mock::le : $mock::lo}]
    set old $mock::prev
    foreach k $ks {
        set t0 [expr {[lindex $mock::th $k] + ([lindex $old $k] ? $mock::own : 0) + ([lindex $old [lindex $mock::oref $k]] ? $mock::other : 0)}]
        lset mock::prev $k [expr {$lv > $t0}]
    }
    return [concat $mock::prev $mock::prev]
}
thr::sess_init
proc run_measure {th preds kinds {order sorted} {own 5e-3} {other 0.0} {oref {2 3 0 1}}} {
    set mock::th $th; set mock::own $own; set mock::other $other; set mock::oref $oref
    thr::restart
    set jobs {}
    foreach k {0 1 2 3} p $preds kd $kinds { if {$p ne ""} { lappend jobs [list s$k $k [thr::finder_for $p $kd]] } }
    lassign [thr::measure $jobs {} $order] r n
    return [list [lmap k {0 1 2 3} {expr {[dict exists $r s$k] ? [lindex [thr::finder_result [dict get $r s$k]] 0] : {}}}] $n]
}
proc within {got want tol} {
    foreach a $got b $want { if {$b eq ""} continue; if {abs($a - $b) > $tol} { return "$a for $b" } }
    return 1
}
# four slicers at +-h1 about small offsets; the own memory of +5 mV: the thresholds after 0s
set th4 {0.0312 -0.0287 0.0275 -0.0331}
lassign [run_measure $th4 {0.030 -0.030 0.030 -0.030} {near near near near}] got n
check "measure: four slicers, two a phase, the after-0s thresholds within the bracket" {within $got $th4 0.25e-3} 1
check "measure: four slicers from close predictions in under 24 clocks" {expr {$n < 24}} 1
lassign [run_measure $th4 {0.030 -0.030 0.030 -0.030} {near near near near} given] got n
check "measure: the higher slicer of each phase first (its partner's own 1s do not count)" {within $got $th4 0.25e-3} 1
lassign [run_measure [lreverse $th4] {-0.030 0.030 -0.030 0.030} {near near near near}] got n
check "measure: the same thresholds on the other slicers" {within $got [lreverse $th4] 0.25e-3} 1
lassign [run_measure {0.0123 0.5 -0.0417 0.5} {0.0 {} 0.0 {}} {wide {} wide {}}] got n
check "measure: a wide ramp from either side of its prediction, one slicer a phase" {within $got {0.0123 {} -0.0417 {}} 0.25e-3} 1
# PLACE: each phase's second job placed from what was found before it (a callback that records what
# it was given and returns a finder at a known prediction), the thresholds still the brackets
set ::placed {}
proc place_mock {res key k f} {
    lappend ::placed [list $key $k [lsort [dict keys $res]] [dict get $f p0]]
    # the partner's threshold in this phase, from the slicer done in it: the second's from the first's
    set j [expr {$k < 2 ? 1 - $k : 5 - $k}]
    set t [lindex [thr::finder_result [dict get $res s$j]] 0]
    return [thr::finder_for [expr {$t + ($k in {0 2} ? 0.060 : -0.060)}] close]
}
proc run_placed {th preds kinds place} {
    set mock::th $th; set mock::own 5e-3; set mock::other 0.0; set mock::oref {2 3 0 1}
    thr::restart
    set jobs {}
    foreach k {0 1 2 3} p $preds kd $kinds { lappend jobs [list s$k $k [thr::finder_for $p $kd]] }
    lassign [thr::measure $jobs {} sorted {} $place] r n
    return [list [lmap k {0 1 2 3} {lindex [thr::finder_result [dict get $r s$k]] 0}] $n [lmap k {0 1 2 3} {dict get $r s$k p0}]]
}
lassign [run_placed $th4 {0.030 -0.030 0.030 -0.030} {medium medium medium medium} {}] got nplain
lassign [run_placed $th4 {0.030 -0.030 0.030 -0.030} {near medium near medium} place_mock] got n p0
check "measure, placed: the thresholds within the bracket" {within $got $th4 0.25e-3} 1
check "measure, placed: called once a phase, for its second job (the higher: 0 and 2), the first's job done" {lsort [lmap x $::placed {lrange $x 0 1}]} {{s0 0} {s2 2}}
check "measure, placed: each got the job's own finder and the jobs done (its phase's first among them)" {
    set bad {}
    foreach x $::placed { lassign $x key k done p; if {$p != 0.030 || ($k == 0 && "s1" ni $done) || ($k == 2 && "s3" ni $done)} { lappend bad $x } }
    set bad
} {}
check "measure, placed: the placed finders ran (their predictions from the first ones' thresholds)" \
    {list [format %.4f [lindex $p0 0]] [format %.4f [lindex $p0 2]]} [list [format %.4f [expr {[lindex $got 1] + 0.060}]] [format %.4f [expr {[lindex $got 3] + 0.060}]]]
check "measure, placed: fewer clocks than the medium ramps unplaced" {expr {$n < $nplain}} 1
proc place_done {res key k f} { return [dict get $res [lindex [dict keys $res] 0]] }
fails "measure, placed: a placed finder that is done already" {run_placed $th4 {0.030 -0.030 0.030 -0.030} {near near near near} place_done} "*placed job*no finder that is still to run*"
proc place_garbled {res key k f} { return garbled }
fails "measure, placed: a garbled finder" {run_placed $th4 {0.030 -0.030 0.030 -0.030} {near near near near} place_garbled} "*placed job*"
# the other phase's memory: +4 mV after a 1 of the slicer the other phase measures, its partner far
lassign [run_measure {0.0031 0.5 0.0029 0.5} {0.003 {} 0.003 {}} {close {} close {}} sorted 5e-3 4e-3 {2 3 0 1}] got n
check "measure: own +5 mV and other phase +4 mV ignored (after 0s)" {within $got {0.0031 {} 0.0029 {}} 0.25e-3} 1
check "measure: a close prediction takes few clocks" {expr {$n <= 8}} 1
# an operating point that warns of a singular matrix once: started once more
set mock::singular 1
lassign [run_measure $th4 {0.030 -0.030 0.030 -0.030} {near near near near}] got n
check "measure: a singular matrix at the operating point, started once more, the same thresholds" {within $got $th4 0.25e-3} 1
set mock::singular 2
fails "measure: a singular matrix twice fails" {run_measure $th4 {0.030 -0.030 0.030 -0.030} {near near near near}} "*singular matrix*"
set mock::singular 0
# an operating point that fails outright once: started once more by the transient operating
# point alone, ngspice's defaults set again after it
set mock::opfail 1; set mock::cmds {}
lassign [run_measure $th4 {0.030 -0.030 0.030 -0.030} {near near near near}] got n
check "measure: a failed operating point, started once more, the same thresholds" {within $got $th4 0.25e-3} 1
check "measure: the second try's commands: the transient operating point alone, then the defaults" {set mock::cmds} [list $thr::optran_retry $thr::optran_default]
check "measure: the second try takes 1 ns steps for 2 us with gmin and source stepping off" {set thr::optran_retry} {optran 0 0 0 1n 2u 0}
check "offset bench: its session's operating points go straight to gmin stepping at gminfactor 100, the other methods at ngspice's defaults" {set thr::optran_default} "optran 0 1 1 100n 10u 0\noption gminfactor=100"
check "ngspice's own operating point setting" {set thr::optran_ngspice} {optran 1 1 1 100n 10u 0}
# the session's setting is sent when the session opens, and only where it is not ngspice's own
rename ngs::pipe_open ngs::pipe_open_real
proc ngs::pipe_open {arr deck rundir} {}
set mock::cmds {}
thr::open_session deck.sp .
check "session: a bench's operating point setting sent once the session is open" {set mock::cmds} [list "optran 0 1 1 100n 10u 0\noption gminfactor=100"]
set keep $thr::optran_default
set thr::optran_default $thr::optran_ngspice
set mock::cmds {}
thr::open_session deck.sp .
check "session: ngspice's own setting not sent" {set mock::cmds} {}
set thr::optran_default $keep
rename ngs::pipe_open {}
rename ngs::pipe_open_real ngs::pipe_open
set mock::opfail 2; set mock::cmds {}
fails "measure: a failed operating point twice fails" {run_measure $th4 {0.030 -0.030 0.030 -0.030} {near near near near}} "*Transient op failed*after 'optran 0 0 0 1n 2u 0'*"
set mock::opfail 0
# any other error at the operating point ends the bench at once
proc thr::run_to_other {t} { error "threshold: ngspice: Error: no such vector" }
rename thr::run_to thr::run_to_mock; rename thr::run_to_other thr::run_to
fails "measure: another error at the operating point fails at once" {run_measure $th4 {0.030 -0.030 0.030 -0.030} {near near near near}} "*no such vector*"
rename thr::run_to thr::run_to_other; rename thr::run_to_mock thr::run_to
# a second call continuing the transient: its first clock parked, the switch run in it
set mock::th {0.020 0.5 0.018 0.5}
thr::restart
lassign [thr::measure [list [list a 0 [thr::finder_for 0.020 close]] [list b 2 [thr::finder_for 0.018 close]]]] r1 n1
set ::switched 0
set mock::th {0.010 0.5 0.008 0.5}
lassign [thr::measure [list [list a 0 [thr::finder_for 0.010 close]] [list b 2 [thr::finder_for 0.008 close]]] {set ::switched 1}] r2 n2
check "measure: a continued transient runs its switch and finds the new thresholds" {list $::switched [within [list [lindex [thr::finder_result [dict get $r2 a]] 0] [lindex [thr::finder_result [dict get $r2 b]] 0]] {0.010 0.008} 0.25e-3]} {1 1}
fails "measure: no jobs" {thr::measure {}} "*no jobs*"
fails "measure: a key twice" {thr::measure [list [list a 0 [thr::finder_for 0 close]] [list a 1 [thr::finder_for 0 close]]]} "*key a twice*"
fails "measure: a slicer not 0 to 3" {thr::measure [list [list a 4 [thr::finder_for 0 close]]]} "*not 0 to 3*"
fails "measure: a job without a finder" {thr::measure [list [list a 0 {x 1}]]} "*no finder*"
fails "measure: an order not known" {thr::measure [list [list a 0 [thr::finder_for 0 close]]] {} random} "*not sorted or given*"
fails "measure: a slicer that never decides 1 (its ramp's limit)" {
    thr::restart; set mock::th {5.0 5.0 5.0 5.0}
    thr::measure [list [list a 0 [thr::finder_for 0 close]]]
} "*did not find the threshold*"

# --- trim codes and the calibration's arithmetic
set seq [thr::trim_sequence 5]
check "trim sequence: 63 values" {llength $seq} 63
check "trim sequence: from the most negative" {lindex $seq 0} {0 31}
check "trim sequence: to the most positive" {lindex $seq end} {1 31}
check "trim code of -5" {thr::trim_code -5} {0 5}
check "trim code of +7" {thr::trim_code 7} {1 7}
fails "trim code: garbled" {thr::trim_code 2.5} "*not an integer*"
check "trim from the two crossings" {off::trim_from 5 -3} 1
check "trim from the two crossings, negative, half away from zero" {off::trim_from -2 -6} -5
check "trim from the two crossings, exact" {off::trim_from 4 2} 3
fails "trim from: garbled" {off::trim_from 4 x} "*not an integer*"
near "offset from the two thresholds and the gain" {off::offset_of 0.030 -0.010 0.5} 0.005 1e-12
near "offset, signs of h1 swapped, is the same" {off::offset_of -0.010 0.030 0.5} 0.005 1e-12
fails "offset: garbled" {off::offset_of 0.03 {} 0.5} "*not a number*"
check "predicted crossing: 20 mV at 6 mV a value, first 1 at 4" {off::predict_v 0.020 0.006} 4
check "predicted crossing: -20 mV, first 1 at -3" {off::predict_v -0.020 0.006} -3
check "predicted crossing: a step twice as large halves it" {off::predict_v 0.020 0.012} 2
check "predicted crossing: held within the range" {off::predict_v 0.5 0.006} 31
fails "predicted crossing: a step of 0" {off::predict_v 0.02 0} "*not positive*"
check "calibration step: 0 at 3, 1 at 4: done at 4" {off::cal_next {3 0 4 1}} {done 4}
check "calibration step: a 1 at V - 1 steps down" {off::cal_next {3 1}} {next 2}
check "calibration step: a 0 at V steps up" {off::cal_next {3 0 4 0}} {next 5}
check "calibration step: the lowest 1 above a 0, in any order" {off::cal_next {6 1 2 1 1 0 5 0}} {done 2}
fails "calibration step: a 1 at the most negative value" {off::cal_next {-31 1}} "*most negative trim*"
fails "calibration step: a 0 at the most positive value" {off::cal_next {31 0}} "*most positive trim*"
fails "calibration step: garbled" {off::cal_next {3 x}} "*not 0 or 1*"
fails "calibration step: no decision" {off::cal_next {}} "*no decision*"
set gs [off::gains_from {0.020 -0.030 0.004 0.011} {5 -5 1 3} 5.5e-3]
near "trim gains: slicer 0 (20 mV over 4.5 values)" {lindex $gs 0} [expr {0.020 / 4.5}] 1e-12
near "trim gains: a crossing too near 0 takes the median" {lindex $gs 2} [expr {0.5 * (0.020 / 4.5 + 0.030 / 5.5)}] 1e-12
check "trim gains: none measurable gives the guess" {lmap x [off::gains_from {0.001 0.002} {1 0} 5.5e-3] {expr {$x == 5.5e-3}}} {1 1}
near "trim gain from both passes: 60 mV over 10 values" {off::gain_two 0.035 -0.025 7 -3 0.009} 0.006 1e-12
near "trim gain from both passes, in the other order" {off::gain_two -0.025 0.035 -3 7 0.009} 0.006 1e-12
check "trim gain from both passes: crossings too close take the fallback" {off::gain_two 0.01 0.0 2 0 0.009} 0.009
check "figures: worst untrimmed, worst trimmed over both codes" {off::figures {0.001 -0.018 0.004 0.002} {10 {0.001 0.002 -0.003 0.0} 28 {0.001 -0.0061 0.002 0.001}}} {0.018 0.0061}
check "figures: the codes in the other order" {off::figures {0.001 -0.018 0.004 0.002} {28 {0.001 -0.0061 0.002 0.001} 10 {0.001 0.002 -0.003 0.0}}} {0.018 0.0061}
fails "figures: three slicers" {off::figures {0.001 0.002 0.003} {10 {0 0 0 0}}} "*not four*"
fails "figures: no trimmed offsets" {off::figures {0.001 0.002 0.003 0.004} {}} "*no trimmed*"

# placing a slicer from those found: threshold A + B r with one r; two done give r 0.040 and 0.042
set pm [dict create A {0.010 -0.020 0.005 0.001} B {-2.0 2.0 -2.0 2.0} kind close]
set pres [dict create s1 [dict create done 1 th {0.064 0.0005}] s2 [dict create done 1 th {-0.075 0.0005}]]
set pf [off::place_job $pm $pres s3 3 [thr::finder_new 0.0 {3e-3 1e-3} 6e-3 80]]
near "place: slicer 3 from r = 0.041 (the mean of slicer 1's 0.042 and slicer 2's 0.040): 0.001 + 2 x 0.041" {dict get $pf p0} 0.083 1e-12
set pres [dict create s1 [dict create done 1 th {0.100 0.0005}]]
near "place: one slicer done, r = (0.100 + 0.020) / 2 = 0.060; slicer 0 at 0.010 - 2 x 0.060" {dict get [off::place_job $pm $pres s0 0 [thr::finder_new 0.0 {1e-3} 2.5e-3 60]] p0} -0.110 1e-12
check "place: the placed ramp is the model's kind (close: 1 mV from 2.5 mV below)" {list [dict get $pf kind] [expr {[dict get $pf deltas] * 1e3}] [format %.4f [dict get $pf L]]} {close+placed 1.0 0.0805}
set f0 [thr::finder_new 0.0 {1e-3} 2.5e-3 60]
check "place: nothing done, the finder as it was" {expr {[off::place_job $pm {} s0 0 $f0] eq $f0}} 1
check "place: a slicer whose B is 0 gives no r" {expr {[off::place_job [dict replace $pm B {0 0 0 1.0}] $pres s0 0 $f0] eq $f0}} 1
fails "place: three values of A" {off::place_job [dict replace $pm A {0 0 0}] $pres s0 0 $f0} "*not four values*"
fails "place: a garbled B" {off::place_job [dict replace $pm B {0 x 0 0}] $pres s0 0 $f0} "*not a number*"
check "offset ramps: a last step of 1 mV" {lmap k {wide wide2 medium close} {expr {round([lindex [off::ramp $k] 0 end] * 1e4)}}} {10 10 10 10}
fails "offset ramps: a kind not known" {off::ramp near} "*not wide, wide2, medium or close*"
# trimmed prediction from the untrimmed thresholds: 45.8 and -33.0 mV (middle 6.4 mV, h1 39.4 mV), trim 1 at
# 6 mV a value (the middle to 0.4 mV), h1 times 0.9 (35.46 mV)
check "trimmed prediction: the middle moved by the trim, h1 compressed" {lmap x [off::predict_trimmed_u 0.0458 -0.0330 1 0.006 0.9] {format %.5f $x}} {0.03586 -0.03506}
# a trim of the other sign moves the middle up; no compression leaves h1 whole
check "trimmed prediction: trim -2 moves the middle up by 12 mV" {lmap x [off::predict_trimmed_u 0.0458 -0.0330 -2 0.006 1.0] {format %.5f $x}} {0.05780 -0.02100}
check "trimmed prediction: a -h1 slicer (sign 1 below)" {lmap x [off::predict_trimmed_u -0.0330 0.0458 1 0.006 0.9] {format %.5f $x}} {-0.03506 0.03586}
fails "trimmed prediction: garbled" {off::predict_trimmed_u 0.04 x 1 0.006 0.9} "*not a number*"

# --- a calibration pass against mock slicers: slicer k decides 1 at trim value v when its
# offset OFF(k) less v x G lies below zero (G: 6 mV a value), so its V is floor(OFF / G) + 1
proc thr::set_ctl {d} { foreach {n b} $d { dict set ::mctl $n $b } }
proc thr::decide_fresh {nclk {lv 0}} {
    incr ::mops
    set ds {}
    foreach k {0 1 2 3} {
        set v [expr {[dict get $::mctl t${k}s] ? 1 : -1}]
        set m 0; for {set i 0} {$i < 5} {incr i} { incr m [expr {[dict get $::mctl t${k}c$i] << $i}] }
        lappend ds [expr {[lindex $::moff $k] - $v * $m * 0.006 < 0}]
    }
    return [lrepeat $nclk $ds]
}
set ::mctl {}; set ::mops 0
set ::moff {0.0412 0 -0.0177 0}
set off::steps {}
# the sweep from the lower prediction less 1 (-3): both 0; -2 (both there): slicer 2 done; 6 and 7 for slicer 0
check "calibration sweep: from good predictions, four steps for the pair" {list [off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 7 2 -2} A] $::mops} {{2 -2 0 7} 4}
set ::mops 0
check "calibration sweep: predictions 2 high and 3 low, the same crossings" {list [dict get [off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 9 2 -5} A] 0] [dict get [off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 9 2 -5} A] 2]} {7 -2}
fails "calibration sweep: a slicer beyond the trim's reach" {set ::moff {0.5 0 0 0}; off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 30 2 1} A} "*beyond the trim's range*"

# --- the whole calibration against mock slicers with h1 on: slicer k's threshold at zero input
# is OFF(k) + s(k) x H1 - v x 6 mV, s(k) = +1 for 0 and 2 with h1s = 1 (-1 for 1 and 3), swapped
# with h1s = 0; it decides 1 below zero. In the calibration input mode (cal_en 1) only, on the lane's
# deck (kind core_h1: no DRAM driver or pick controls).
set off::kind core_h1
proc thr::decide_fresh {nclk {lv 0}} {
    incr ::mops
    if {[dict get $::mctl cal_en] != 1} { error "mock: cal_en is [dict get $::mctl cal_en], not 1, in the calibration" }
    foreach n {dram_oe fsel fval} { if {[dict exists $::mctl $n]} { error "mock: a control $n on the lane's deck" } }
    set ds {}
    foreach k {0 1 2 3} {
        set v [expr {[dict get $::mctl t${k}s] ? 1 : -1}]
        set m 0; for {set i 0} {$i < 5} {incr i} { incr m [expr {[dict get $::mctl t${k}c$i] << $i}] }
        set sg [expr {([dict get $::mctl h1s] ? 1 : -1) * ($k in {0 2} ? 1 : -1)}]
        lappend ds [expr {[lindex $::moff $k] + $sg * 0.039 - $v * $m * 0.006 < 0}]
    }
    lappend ::mphases [list $::mphase_pair [dict get $::mctl h1s] [lmap k {0 1 2 3} {expr {([dict get $::mctl t${k}s] ? 1 : -1) * (([dict get $::mctl t${k}c0]) + 2 * [dict get $::mctl t${k}c1] + 4 * [dict get $::mctl t${k}c2] + 8 * [dict get $::mctl t${k}c3] + 16 * [dict get $::mctl t${k}c4])}}]]
    return [lrepeat $nclk $ds]
}
# the pair a pass calibrates (1: slicers 0 and 2, 0: 1 and 3), recorded from each sweep's call
rename off::cal_sweep off::cal_sweep_real
proc off::cal_sweep {group args} { set ::mphase_pair [expr {$group eq {0 2}}]; return [off::cal_sweep_real $group {*}$args] }
set ::mctl {}; set ::mops 0; set ::mphases {}; set off::steps {}
set ::moff {0.0152 -0.0211 0.0265 -0.0037}
# the untrimmed thresholds a normal-mode run would give (offset +- h1)
set tu [dict create 1 [lmap o $::moff k {0 1 2 3} {expr {$o + ($k in {0 2} ? 1 : -1) * 0.039}}] 0 [lmap o $::moff k {0 1 2 3} {expr {$o - ($k in {0 2} ? 1 : -1) * 0.039}}]]
# the gain that puts the trim's step at the pad at 6 mV (the mock's), the calibration mode's zero at the middle (the mock's)
set off::cal_shift 0.0
lassign [off::calibrate $tu [expr {$off::trim_sum / 6e-3}]] trims v1 v0
# slicer 0: 54.2 mV at sign 1 crosses at 9.03 (V 10), -23.8 mV at sign 0 at -3.97 (V -3): trim
# round((9.5 - 3.5) / 2) = 3; slicer 1: -60.1 mV, -10.02 (V -10), 17.9 mV, 2.98 (V 3): -4; slicer 2:
# 10.92 (V 11), -2.08 (V -2): 4; slicer 3: -7.12 (V -7), 5.88 (V 6): -1
check "calibration: the first values with decision 1 at sign 1" {set v1} {10 -10 11 -7}
check "calibration: at sign 0" {set v0} {-3 3 -2 6}
check "calibration: the trims, the middle of the two crossings" {set trims} {3 -4 4 -1}
check "calibration: the logic's order: slicers 0 and 2 at h1 sign 1, then 0; then 1 and 3" {lsort -unique [lmap x $::mphases {lrange $x 0 1}]} {{0 0} {0 1} {1 0} {1 1}}
check "calibration: phases in order A0 B0 A1 B1" {set o {}; foreach x $::mphases { set p [lrange $x 0 1]; if {[lindex $o end] ne $p} { lappend o $p } }; set o} {{1 1} {1 0} {0 1} {0 0}}
check "calibration: slicers 1 and 3 at the reset trim while 0 and 2 calibrate" {lsort -unique [lmap x $::mphases {expr {[lindex $x 0] == 1 ? [lmap k {1 3} {lindex $x 2 $k}] : [continue]}}]} {{0 0}}
check "calibration: 0 and 2 at their final trims while 1 and 3 calibrate" {lsort -unique [lmap x $::mphases {expr {[lindex $x 0] == 0 ? [lmap k {0 2} {lindex $x 2 $k}] : [continue]}}]} {{3 4}}
# the sweep (both slicers of a pair at one value until one is done) from the predictions: three or
# four decisions a pass here, where the pair's first values lie 1 to 3 apart
check "calibration: from the untrimmed thresholds, 14 operating points in all" {set ::mops} 14
set off::cal_shift 3e-3
fails "calibration: a garbled gain" {off::calibrate $tu x} "*not a number*"
fails "calibration: a gain of 0" {off::calibrate $tu 0.0} "*not positive*"

done
