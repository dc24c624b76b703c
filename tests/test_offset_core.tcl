# test_offset_core.tcl: known answers for the drawn block's own offset bench (benches/offset.tcl
# core, signoff/dfe_core.toml): the core deck's netlist and wiring (benches/threshold.tcl,
# thr::core_lines and thr::deck kind core), the calibration's sweep in the logic's order
# (off::cal_sweep against a brute-force sweep from -31 on mock slicers whose decision follows
# their partner's), the figure (the worst magnitude, both orders, a sign), and the bench run
# whole as signoff runs it (`tclsh benches/offset.tcl core`) on a stand-in ngspice
# (tests/stand_in_ngspice.tcl, model core). Nothing is simulated.
#   tclsh tests/test_offset_core.tcl     (from the project's root)
# The stand-in's block (volts): pad - VREF = 0.98 (generator - VREF's source); sump - sumn =
# 0.51 (pad - VREF) + 1 mV (the gain 0.51); slicer k's threshold OFF(k) - v 7 mV (v its signed
# trim value), OFF = 9.1, -17.3, 4.2, -26.6 mV; in the calibration mode a decision is 1 when the
# threshold lies below +2 mV. So (arithmetic): untrimmed offsets OFF x 0.51 = 4.641, -8.823,
# 2.142, -13.566 mV (worst 13.566, slicer 3); first values with decision 1 floor((OFF - 2 mV) /
# 7 mV) + 1 = 2, -2, 1, -4; trims round(V - 1/2), half away from zero: 2, -3, 1, -5; trimmed
# thresholds -4.9, 3.7, -2.8, 8.4 mV, offsets -2.499, 1.887, -1.428, 4.284 mV (worst 4.284, slicer
# 3). The thresholds come from ramps of 1 mV last step: each offset is known to +-0.26 mV.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::thr_no_main 1
source [file join $root benches offset.tcl]

set tmp [file join $root build tests offset_core]
file delete -force $tmp
file mkdir [file join $tmp bin]
proc write_file {name text} { set g [open [file join $::tmp $name] w]; puts $g $text; close $g; return [file join $::tmp $name] }
set cdir [file join $root circuits]
set sides {sum_outp 1.56 sum_outn 1.57 jk_outp 3.24 jk_outn 3.09 q0 3.58 q1 3.59 q2 3.6 q3 3.61}

# --- the core deck's netlist from the product's own dq_eq (thr::core_lines)
lassign [runs "core: the product's dq_eq taken apart" {thr::core_lines [file join $cdir dq_eq.spice] [file join $cdir dfe_core.spice] [file join $cdir tap_dac.spice] [file join $cdir unroll_mux.spice] $sides} {{} {} {}}] cports clines ccells
check "core: the ports left, in dq_eq's order (no tap codes, signs, pick, decisions or h1/h2 bias)" {set cports} \
    {pad vref clke clko t0s t0c0 t0c1 t0c2 t0c3 t0c4 t1s t1c0 t1c1 t1c2 t1c3 t1c4 t2s t2c0 t2c1 t2c2 t2c3 t2c4 t3s t3c0 t3c1 t3c2 t3c3 t3c4 cal_en ib_gm ib_trim vdd vss}
check "core: the cells it instantiates" {set ccells} {gm_deg trim_dac dfe_core}
set body [thr::subckt_body [file join $cdir dq_eq.spice] dq_eq]
check "core: every line of dq_eq but its tap_dacs and unroll_mux, as it is" {
    set want [lmap st $body { expr {[regexp {tap_dac|unroll_mux} $st] ? [continue] : $st} }]
    expr {[lrange $clines 3 [expr {2 + [llength $want]}]] eq $want}
} 1
check "core: no tap_dac or unroll_mux instance left" {llength [lsearch -all -regexp $clines {^x.*\s(tap_dac|unroll_mux)(\s|$)}]} 0
proc mims {lines} { set d {}; foreach l $lines { if {[regexp {^(xcl_\S+) (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u$} $l -> n a b w w2]} { dict set d $n [list $a $b $w] } }; return $d }
set m [mims $clines]
check "core: the h2 DAC's outputs on the summing nodes (sump from outp, sumn from outn)" {list [dict get $m xcl_xh2_outp] [dict get $m xcl_xh2_outn]} {{sump vss 1.56} {sumn vss 1.57}}
check "core: each h1 DAC's on-side output (outp at sign 1) on its slicer's port: j0n, j1p, j2n, j3p" \
    {lmap k {0 1 2 3} {dict get $m xcl_xh1s${k}_outp}} {{j0n vss 3.24} {j1p vss 3.24} {j2n vss 3.24} {j3p vss 3.24}}
check "core: and the off-side output on the other port: j0p, j1n, j2p, j3n" \
    {lmap k {0 1 2 3} {dict get $m xcl_xh1s${k}_outn}} {{j0p vss 3.09} {j1n vss 3.09} {j2p vss 3.09} {j3n vss 3.09}}
check "core: unroll_mux's inputs on s0 .. s3 (dfe_core's q0 .. q3), each its own side" \
    {lmap k {0 1 2 3} {dict get $m xcl_xmux_q$k}} {{s0 vss 3.58} {s1 vss 3.59} {s2 vss 3.6} {s3 vss 3.61}}
check "core: fourteen stand-ins in all" {dict size $m} 14
check "core: dfe_core's instance kept as dq_eq wires it" {lsearch -inline $clines xcore*} {xcore sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko s0 s1 s2 s3 vdd vss dfe_core}
check "core: the subcircuit's frame" {list [lindex $clines 2] [lindex $clines end]} [list ".subckt dq_eq_core [join $cports { }]" ".ends dq_eq_core"]
fails "core: a side missing" {thr::core_lines [file join $cdir dq_eq.spice] [file join $cdir dfe_core.spice] [file join $cdir tap_dac.spice] [file join $cdir unroll_mux.spice] [dict remove $sides q2]} "*no MIM side for q2*"
fails "core: a side under the kit's least MIM" {thr::core_lines [file join $cdir dq_eq.spice] [file join $cdir dfe_core.spice] [file join $cdir tap_dac.spice] [file join $cdir unroll_mux.spice] [dict replace $sides jk_outn 1.0]} "*at least 1.14*"
fails "core: a garbled side" {thr::core_lines [file join $cdir dq_eq.spice] [file join $cdir dfe_core.spice] [file join $cdir tap_dac.spice] [file join $cdir unroll_mux.spice] [dict replace $sides sum_outp 2x]} "*at least 1.14*"
fails "core: a missing dq_eq" {thr::core_lines [file join $tmp gone.spice] [file join $cdir dfe_core.spice] [file join $cdir tap_dac.spice] [file join $cdir unroll_mux.spice] $sides} "*missing file*"
# synthetic equalisers that the bench must refuse
set dfe [file join $cdir dfe_core.spice]; set tdac [file join $cdir tap_dac.spice]; set umux [file join $cdir unroll_mux.spice]
set head ".subckt dq_eq pad vref clke clko h1c0 t0s t0c0 sg sgb ib vdd vss"
set core_line "xcore sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko s0 s1 s2 s3 vdd vss dfe_core"
set mux_line "xmux s0 s1 s2 s3 clke clko a b de do dh2 dh2b vdd vss unroll_mux"
fails "core: a tap_dac on nets that are neither the summing nodes nor jk ports" {
    thr::core_lines [write_file e1.spice "$head\n$core_line\n$mux_line\nxh1 sg sgb vdd h1c0 h1c0 h1c0 h1c0 h1c0 h1c0 j0n x9 ib vdd vss tap_dac fsw=8\n.ends"] $dfe $tdac $umux $sides
} "*neither dfe_core's summing nodes nor its jk ports*"
fails "core: the summing nodes swapped on the h2 DAC" {
    thr::core_lines [write_file e2.spice "$head\n$core_line\n$mux_line\nxh2 sg sgb vss h1c0 h1c0 h1c0 h1c0 h1c0 h1c0 sumn sump ib vdd vss tap_dac\n.ends"] $dfe $tdac $umux $sides
} "*neither*"
fails "core: two unroll_mux instances" {
    thr::core_lines [write_file e3.spice "$head\n$core_line\n$mux_line\n$mux_line\nxh2 sg sgb vss h1c0 h1c0 h1c0 h1c0 h1c0 h1c0 sump sumn ib vdd vss tap_dac\n.ends"] $dfe $tdac $umux $sides
} "*2 unroll_mux instances*"
fails "core: no dfe_core instance" {
    thr::core_lines [write_file e4.spice "$head\n$mux_line\nxh2 sg sgb vss h1c0 h1c0 h1c0 h1c0 h1c0 h1c0 sump sumn ib vdd vss tap_dac\n.ends"] $dfe $tdac $umux $sides
} "*0 dfe_core instances*"
fails "core: a tap_dac instance with a node short" {
    thr::core_lines [write_file e5.spice "$head\n$core_line\n$mux_line\nxh2 sg sgb vss h1c0 h1c0 h1c0 h1c0 h1c0 sump sumn ib vdd vss tap_dac\n.ends"] $dfe $tdac $umux $sides
} "*13 nodes for tap_dac's 14 ports*"
fails "core: no dq_eq in the file" {thr::core_lines [write_file e6.spice ".subckt other a\n.ends"] $dfe $tdac $umux $sides} "*no .subckt dq_eq*"
check "core: a synthetic equaliser's stand-ins by its own nets" {
    lassign [thr::core_lines [write_file e7.spice "$head\n$core_line\n$mux_line\nxh2 sg sgb vss h1c0 h1c0 h1c0 h1c0 h1c0 h1c0 sump sumn ib vdd vss tap_dac\nxh1 sg sgb vdd h1c0 h1c0 h1c0 h1c0 h1c0 h1c0 j2p j3n ib vdd vss tap_dac fsw=8\n.ends"] $dfe $tdac $umux $sides] p l
    list $p [dict get [mims $l] xcl_xh1_outp] [dict get [mims $l] xcl_xh1_outn]
} {{clke clko vdd vss} {j2p vss 3.24} {j3n vss 3.09}}

# --- the whole core deck (thr::deck kind core) on the drawn block's netlist alone
set hdr [write_file header.spice "* a header (not simulated)"]
set flat [write_file flat.spice "* extracted\n.subckt dfe_core sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 vdd vss\nX0 xs0_ap xs0_an xs0_xpi vss sg13_lv_nmos w=1u l=0.13u\n.ends"]
array set env [list SIGNOFF_HEADER $hdr SIGNOFF_NETLIST $flat SIGNOFF_VDD 1.2 SIGNOFF_VDDQ 1.2 SIGNOFF_CORNER typ_1p20V_25C]
set dk [runs "deck: written" {thr::deck "t" {} core}]
check "deck: the cells the netlist lacks come from their schematics, dfe_core from the netlist" \
    {lmap l [lsearch -all -inline $dk .include*] {file tail [lindex $l 1]}} {header.spice flat.spice gm_deg.spice trim_dac.spice bias_gen.spice bias_ref.spice}
check "deck: the equaliser's instance, each port on its own node" {lsearch -inline $dk {xeq *}} "xeq [join $cports { }] dq_eq_core"
check "deck: the core subcircuit inside" {expr {[lsearch -exact $dk ".subckt dq_eq_core [join $cports { }]"] >= 0}} 1
check "deck: a control for each trim bit and cal_en, none for h1, h2 or the pick" \
    {list [llength [lsearch -all -regexp $dk {^v_t[0-3](s|c[0-4]) }]] [llength [lsearch -all -regexp $dk {^v_cal_en }]] [llength [lsearch -all -regexp $dk {^v_(h1|h2|fsel|fval|dram)}]]} {24 1 0}
check "deck: the trim width from the port list, and no tap width" {list $thr::tap_bits $thr::trim_bits} {0 5}
check "deck: bias_gen's ib_h1 and ib_h2 on their bench rppds" {lmap p {ib_h1 ib_h2} {lindex [lsearch -inline $dk "xrl_$p *"] 1}} {ib_h1 ib_h2}
check "deck: the pad through 40 ohm into 200 fF and 12 fF, VREF through 200 ohm" {lmap x {"rgen gen pad 40" "cpad pad 0 200f" "cw_pad pad 0 12f" "rvref vref_s vref 200"} {expr {$x in $dk}}} {1 1 1 1}
check "deck: the slicers' nodes at the equaliser's path, flat names" {list $thr::prefix [thr::core_node 3 an] [regexp {v\(xeq\.s2\) v\(xeq\.xcore\.xs2_ap\)} [lsearch -inline $dk .save*]]} {xeq xeq.xcore.xs3_an 1}
set both [write_file both.spice "[exec cat $flat]\n.subckt gm_deg inp inn outp outn ib cal vdd vss\n.ends"]
set env(SIGNOFF_NETLIST) $both
check "deck: a cell that the netlist holds is not included again" {lmap l [lsearch -all -inline [thr::deck t {} core] .include*] {file tail [lindex $l 1]}} {header.spice both.spice trim_dac.spice bias_gen.spice bias_ref.spice}
set env(SIGNOFF_NETLIST) [write_file nocore.spice "* no dfe_core\n.subckt other a\n.ends"]
fails "deck: a netlist with no dfe_core" {thr::deck t {} core} "*no .subckt dfe_core*"
set env(SIGNOFF_NETLIST) $flat
fails "deck: the core deck with an h2 sign" {thr::deck t {h2sg {dc 1}} core} "*own loop*"
fails "deck: an unknown kind" {thr::deck t {} cores} "*not eq, bit or core*"
fails "widths: h1 ports where the deck has no h1 DAC" {thr::widths {h1c0 t0c0} 0} "*no h1 DAC*"
check "widths: no h1 ports where the deck has no h1 DAC" {thr::widths {t0c0 t0c1 t0c2} 0} {0 3}
fails "schematic: a cell with none" {thr::schematic_of no_such_cell} "*no schematic circuits/no_such_cell.spice*"

# --- the controls of the core mode
set off::kind core
check "ctl: the core deck's controls are the trims and cal_en" {off::ctl 1 0 1 {-2 0 3 0} 1} [dict merge [thr::trims_ctl {-2 0 3 0}] {cal_en 1}]
fails "ctl: an h1 code where the core deck has no h1 DAC" {off::ctl 0 10 1 {0 0 0 0} 0} "*no h1 DAC*"
set off::kind core_h1
set thr::tap_bits 6
check "ctl: the lane's deck in the calibration mode: h1 code 10, sign 0, the trims, cal_en, no pick or DRAM driver" {set d [off::ctl 1 10 0 {-2 0 3 0} 1]; list [dict get $d cal_en] [dict get $d h1s] [dict get $d h1sb] [dict get $d h1c1] [dict get $d h1c3] [dict exists $d fsel] [dict exists $d dram_oe] [dict get $d t0s]} {1 0 1 1 1 0 0 0}
check "ctl: the lane's deck in the normal mode at h1 code 35, sign 1" {set d [off::ctl 0 35 1 {0 0 0 0} 1]; list [dict get $d cal_en] [dict get $d h1s] [dict get $d h1c0] [dict get $d h1c1] [dict get $d h1c5]} {0 1 1 1 1}
set off::kind front
fails "ctl: a deck neither core_h1 nor core" {off::ctl 0 0 1 {0 0 0 0} 0} "*not core_h1 or core*"

# --- the figure: the worst magnitude of the four, in any order and either sign
check "figure: the worst of unequal values (a negative one largest)" {off::figures_core {1e-3 -5e-3 3e-3 2e-3} {0.5e-3 1e-3 -4e-3 2e-3}} {0.005 0.004}
check "figure: the same values in the other order" {off::figures_core {2e-3 3e-3 -5e-3 1e-3} {2e-3 -4e-3 1e-3 0.5e-3}} {0.005 0.004}
check "figure: a positive one largest" {off::figures_core {1e-3 -2e-3 6e-3 2e-3} {-1e-3 7e-3 -4e-3 2e-3}} {0.006 0.007}
fails "figure: three values" {off::figures_core {1e-3 2e-3 3e-3} {1e-3 2e-3 3e-3 4e-3}} "*not four values*"
fails "figure: a garbled value" {off::figures_core {1e-3 x 3e-3 4e-3} {1e-3 2e-3 3e-3 4e-3}} "*not a number*"
check "trim from one pass (pass B = pass A): round(V - 1/2), half away from zero" {lmap v {2 1 0 -1 -4 31 -30} {off::trim_from $v $v}} {2 1 -1 -2 -5 31 -31}
near "prediction of a trimmed threshold: raised by a negative trim" {off::predict_core -0.0165 -3 0.0075} 0.006 1e-12

# --- the calibration's sweep against the logic's (mocks of the deck's controls and decisions)
# Mock slicers, volts at the slicer's own zero (the calibration mode's input): slicer k decides 1
# when OFF(k) - 7 mV v(k) + M(k) d(p) lies below 0, d(p) the decision of its partner in the other
# phase at the same step (slicer 2 follows slicer 0 by 2 mV; the others none), v the trim value.
# Slicer 2 at v = 1 lies 1 mV below its zero with slicer 0 at 0 and 1 mV above it with slicer 0
# at 1: the logic, sweeping both at one value, finds it at 1; a step that put slicer 0 at its own
# crossing (3) meanwhile would find 2.
set mock_off {20e-3 -9e-3 6e-3 12e-3}
set mock_mem {0 0 2e-3 0}
set mock_partner {2 3 0 1}
proc mock_vals {ctl} {
    lmap k {0 1 2 3} {
        set m 0
        for {set i 0} {$i < 5} {incr i} { if {[dict get $ctl t${k}c$i]} { incr m [expr {1 << $i}] } }
        expr {[dict get $ctl t${k}s] ? $m : -$m}
    }
}
proc mock_decide {vals} {
    # slicer 0 and 1 first (the even phase), then 2 and 3, which follow them
    set d {0 0 0 0}
    foreach k {0 1 2 3} {
        set p [lindex $::mock_partner $k]
        set dp [expr {$k >= 2 ? [lindex $d $p] : 0}]
        lset d $k [expr {[lindex $::mock_off $k] - 7e-3 * [lindex $vals $k] + [lindex $::mock_mem $k] * $dp < 0}]
    }
    return $d
}
set ::mock_log {}
set ::mock_lv {}
set ::mock_first_wrong 0
proc thr::set_ctl {ctl} { set ::mock_ctl $ctl }
# with ::mock_first_wrong 1, the first clock after the fresh operating point decides the opposite
# of every true decision (the slicers start from the operating point's state); the later ones true
proc thr::decide_fresh {nclk {lv 0.0}} {
    lappend ::mock_lv $lv
    set ::mock_nclk $nclk
    set vals [mock_vals $::mock_ctl]
    if {[dict get $::mock_ctl cal_en] ne "1"} { error "mock: a calibration step outside the calibration mode" }
    lappend ::mock_log $vals
    set d [mock_decide $vals]
    set out [lrepeat $nclk $d]
    if {$::mock_first_wrong} { lset out 0 [lmap x $d {expr {!$x}}] }
    return $out
}
# the logic: from -31 up, every slicer of the pair not done at the same value, a done one holding its V
proc logic_sweep {group others} {
    set done {}
    for {set t -31} {$t <= 31} {incr t} {
        set vals $others
        foreach k $group { lset vals $k [expr {[dict exists $done $k] ? [dict get $done $k] : $t}] }
        set d [mock_decide $vals]
        foreach k $group { if {![dict exists $done $k] && [lindex $d $k] && $t > -31} { dict set done $k $t } }
        if {[dict size $done] == [llength $group]} { return $done }
    }
    error "logic sweep did not finish"
}
set off::kind core; set off::h1cal 0; set off::cal_level 0.3063; set off::steps {}; set off::ops 0
set want [logic_sweep {0 2} {0 0 0 0}]
check "sweep: the logic's V of slicers 0 and 2 on the mock (2 follows its partner)" {list [dict get $want 0] [dict get $want 2]} {3 1}
set got [runs "sweep: pass A of 0 and 2" {off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 3 2 1} "slicers 0 2 pass A"} {0 {} 2 {}}]
check "sweep: the bench finds the logic's V from exact predictions" {list [dict get $got 0] [dict get $got 2]} {3 1}
check "sweep: at every step the slicers not done share one value, a done one holds its V, 1 and 3 at their trims" {
    set bad {}
    foreach vals $::mock_log { if {[lindex $vals 1] != 0 || [lindex $vals 3] != 0} { lappend bad $vals } }
    list $bad [lindex $::mock_log 0] [lindex $::mock_log 1] [lindex $::mock_log end]
} {{} {0 0 0 0} {1 0 1 0} {3 0 1 0}}
check "sweep: each step's pad at the calibration level" {lsort -unique $::mock_lv} 0.3063
set ::mock_log {}
set got [runs "sweep: pass A of 0 and 2, predictions off" {off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 -4 2 6} "slicers 0 2 pass A"} {0 {} 2 {}}]
check "sweep: the logic's V from predictions far off either way" {list [dict get $got 0] [dict get $got 2]} {3 1}
set ::mock_log {}
set got [runs "sweep: pass A of 1 and 3" {off::cal_sweep {1 3} 1 0 {3 0 1 0} {1 -1 3 2} "slicers 1 3 pass A"} {1 {} 3 {}}]
check "sweep: slicers 1 and 3 with 0 and 2 held at their trims" {list [dict get $got 1] [dict get $got 3] [lsort -unique [lmap v $::mock_log {list [lindex $v 0] [lindex $v 2]}]]} {-1 2 {{3 1}}}
check "sweep: the same as the logic's for 1 and 3" {logic_sweep {1 3} {3 0 1 0}} {1 -1 3 2}
# the decision read is the second after each fresh operating point (the first follows the operating
# point's state): with every first decision the opposite of the true one, the same V as the logic's
set ::mock_log {}
set ::mock_first_wrong 1
set got [runs "sweep: pass A of 0 and 2, the first decision after each operating point wrong" {off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 3 2 1} "slicers 0 2 pass A"} {0 {} 2 {}}]
check "sweep: the second decision after each operating point read, the logic's V (3 and 1)" {list [dict get $got 0] [dict get $got 2]} {3 1}
set got [runs "sweep: pass A of 1 and 3, the first decision wrong" {off::cal_sweep {1 3} 1 0 {3 0 1 0} {1 -1 3 2} "slicers 1 3 pass A"} {1 {} 3 {}}]
check "sweep: the same for 1 and 3 (-1 and 2)" {list [dict get $got 1] [dict get $got 3]} {-1 2}
check "sweep: two clocks asked at each step" {set ::mock_nclk} 2
set ::mock_first_wrong 0
# the calibration whole (off::calibrate_core): slicers 1 and 3 swept with 0 and 2 at their final
# trims, as the logic holds them. Here slicer 3 follows slicer 0 (+2 mV after its 1): slicer 0 at its
# final trim 3 decides 1 (20 - 21 mV), at reset 0 (20 mV); so slicer 3 (12.5 mV) first decides 1 at
# 3 (14.5 - 21) behind slicer 0's final trim, at 2 (12.5 - 14) behind its reset: trims 3 against 2
set keep_mem $mock_mem; set keep_partner $mock_partner; set keep_off $mock_off; set keep_g $off::trim_guess
set mock_off {20e-3 -9e-3 6e-3 12.5e-3}
set mock_mem {0 0 2e-3 2e-3}
set mock_partner {2 3 0 0}
set off::trim_guess 7e-3
set w02 [logic_sweep {0 2} {0 0 0 0}]
set fin [list [off::trim_from [dict get $w02 0] [dict get $w02 0]] 0 [off::trim_from [dict get $w02 2] [dict get $w02 2]] 0]
check "calibrate: the logic's trims of 0 and 2 on this mock (3 and 1)" {set fin} {3 0 1 0}
set w13 [logic_sweep {1 3} $fin]
check "calibrate: the logic's V of 1 and 3 behind 0 and 2 at their trims (-1 and 3), and behind them at reset 3's V is 2" \
    {list [dict get $w13 1] [dict get $w13 3] [dict get [logic_sweep {1 3} {0 0 0 0}] 3]} {-1 3 2}
set ::mock_log {}
lassign [runs "calibrate: the core calibration on the mock" {off::calibrate_core $mock_off} {{} {}}] trims vv
check "calibrate: the first values with decision 1 are the logic's" {set vv} [list [dict get $w02 0] [dict get $w13 1] [dict get $w02 2] [dict get $w13 3]]
check "calibrate: the trims (3 -2 1 3: slicer 3 swept behind slicer 0's final trim)" {set trims} {3 -2 1 3}
check "calibrate: every step of 1 and 3 with 0 and 2 at their final trims" {
    lsort -unique [lmap v $::mock_log { expr {[lindex $v 1] == 0 && [lindex $v 3] == 0 ? [continue] : [list [lindex $v 0] [lindex $v 2]]} }]
} {{3 1}}
set mock_mem $keep_mem; set mock_partner $keep_partner; set mock_off $keep_off; set off::trim_guess $keep_g
set mock_off {0.25 -9e-3 6e-3 12e-3}
fails "sweep: a slicer beyond the trim's reach" {off::cal_sweep {0 2} 1 1 {0 0 0 0} {0 31 2 1} "slicers 0 2 pass A"} "*beyond the trim's range*"
set mock_off {20e-3 -9e-3 6e-3 12e-3}
rename thr::decide_fresh {}
rename thr::set_ctl {}
source [file join $root benches threshold.tcl]
set off::kind core_h1; set off::h1cal 10; set off::cal_level 0.0

# --- the bench whole, as signoff runs it, on the stand-in ngspice (model core), first on PATH
file copy -force [file join $root circuits dfe_core.spice] [file join $tmp cells.spice]
set fake [file join $tmp bin ngspice]
set f [open $fake w]
puts $f "#!/bin/sh\nexec [info nameofexecutable] [file join $here stand_in_ngspice.tcl] \"\$@\""
close $f
file attributes $fake -permissions 0755
proc run_core {case dir {args_ core}} {
    global env root tmp
    set keep $env(PATH)
    set env(PATH) "[file join $tmp bin]:$env(PATH)"
    array set env [list SIGNOFF_HEADER [file join $tmp header.spice] SIGNOFF_NETLIST [file join $tmp cells.spice] \
        SIGNOFF_DIR $dir SIGNOFF_VDD 1.2 SIGNOFF_VDDQ 1.2 SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_SEED 1 STANDIN_MODEL core STANDIN_CASE $case]
    set rc [catch {exec tclsh [file join $root benches offset.tcl] {*}$args_ 2>@1} out]
    set env(PATH) $keep
    return [list $rc $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { error "no $name printed" }
    return $v
}
lassign [run_core normal [file join $tmp normal]] rc out
check "core bench on the stand-in: exit 0" {set rc} 0
near "untrimmed_mv: the worst of 4.641, -8.823, 2.142, -13.566 mV" {fig $out untrimmed_mv} 13.566 0.26
near "trimmed_mv: the worst of -2.499, 1.887, -1.428, 4.284 mV (slicer 3)" {fig $out trimmed_mv} 4.284 0.26
check "printed: the gain, the trims" {regexp {offset: gain pad to summing nodes 0.5100 V/V; trims 2 -3 1 -5;} $out} 1
check "one line a figure, no other '='" {llength [regexp -all -line -inline {=} $out]} 2
set tab [runs "table: written" {set g [open [file join $tmp normal offset_table.txt] r]; set t [read $g]; close $g; set t}]
set rows [lmap l [split [string trim $tab] \n] { expr {[string index $l 0] eq "#" ? [continue] : $l} }]
check "table: a row a slicer" {lmap r $rows {lindex $r 0}} {0 1 2 3}
check "table: the first values with decision 1 and the trims" {lmap r $rows {lrange $r 3 4}} {{2 2} {-2 -3} {1 1} {-4 -5}}
check "table: the untrimmed and trimmed offsets (mV at the slicer input)" {
    set bad {}
    foreach r $rows wu {4.641 -8.823 2.142 -13.566} wt {-2.499 1.887 -1.428 4.284} {
        if {abs([lindex $r 2] * 1e3 - $wu) > 0.26 || abs([lindex $r 7] * 1e3 - $wt) > 0.26} { lappend bad "[lindex $r 0]: [lindex $r 2] [lindex $r 7]" }
    }
    set bad
} {}
check "table: the thresholds, pad minus VREF (untrimmed OFF, trimmed OFF - trim x 7 mV)" {
    set bad {}
    foreach r $rows off {9.1 -17.3 4.2 -26.6} tr {2 -3 1 -5} {
        if {abs([lindex $r 1] * 1e3 - $off) > 0.5 || abs([lindex $r 6] * 1e3 - ($off - 7 * $tr)) > 0.5} { lappend bad [lindex $r 0] }
    }
    set bad
} {}
check "table: the gain and the level map in its header" {regexp {pad-to-summing gain 0.5100 V/V; level map: generator = 1.0204 x \(pad - VREF\) \+ 0.8874 V} $tab} 1
check "files: the calibration's decisions and the eight ramps" {
    set g [open [file join $tmp normal offset_ramps.txt] r]; set n [llength [lrange [split [string trim [read $g]] \n] 1 end]]; close $g
    list [file exists [file join $tmp normal offset_cal.txt]] $n
} {1 8}

# --- failures print no figure and exit 1
lassign [run_core reach [file join $tmp reach]] rc out
check "a slicer beyond the trim's reach: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {beyond the trim's range} $out]} {1 0 1}
lassign [run_core garbled [file join $tmp garbled]] rc out
check "a garbled answer from ngspice: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {garbled decisions} $out]} {1 0 1}
lassign [run_core die [file join $tmp die]] rc out
check "ngspice ending in the session: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {ngspice ended} $out]} {1 0 1}
lassign [run_core normal [file join $tmp badarg] {core extra}] rc out
check "an unknown argument: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {usage} $out]} {1 0 1}
set keep $env(SIGNOFF_VDDQ)
unset env(SIGNOFF_VDDQ)
set env(PATH) "[file join $tmp bin]:$env(PATH)"
set rc [catch {exec tclsh [file join $root benches offset.tcl] core 2>@1} out]
check "no VDDQ given: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {SIGNOFF_VDDQ is not set} $out]} {1 0 1}
set env(SIGNOFF_VDDQ) $keep
file rename [file join $tmp cells.spice] [file join $tmp cells.keep]
write_file cells.spice "* no dfe_core"
lassign [run_core normal [file join $tmp nocore]] rc out
check "a netlist with no dfe_core: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {no .subckt dfe_core} $out]} {1 0 1}
file delete [file join $tmp cells.spice]
file rename [file join $tmp cells.keep] [file join $tmp cells.spice]
# the lane's deck under the core mode's stand-in: it has h1 controls and a DRAM driver, which the stand-in refuses
set env(STANDIN_MODEL) core
lassign [run_core normal [file join $tmp lanedeck] {}] rc out
check "the lane's mode on a core stand-in fails (its deck holds h1 controls)" {list $rc [regexp -line {^\w+_mv =} $out]} {1 0}

file delete -force $tmp
done
