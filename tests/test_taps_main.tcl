# test_taps_main.tcl: known answers for the taps bench's figures as taps::main composes them
# (benches/taps.tcl: its part sessions as child processes, their part files, the rows, the
# figures, the table), against a stubbed session: each child is a stand-in script that sources
# benches/taps.tcl and answers every threshold from known tap tables (thr::measure replaced: the
# threshold of slicer 0 or 2 is its offset +- h1 at the h1 code +- h2 at the h2 code, by the
# signs the controls set, exact), then runs taps::child as the bench's own child does; then the
# whole bench as signoff runs it (`tclsh benches/taps.tcl`: its printed figures), its ngspice
# answered by tests/stand_in_ngspice.tcl from the same tables. No ngspice is run.
#   tclsh tests/test_taps_main.tcl     (from the project's root)
# The tables (mV; h2 at code c, h1 at code k), chosen so that every figure comes from one place:
#   h2, table A: 0.3 + 1.05 c, 3.0 more at code 63 (the last step, 62-63, 4.05: the largest)
#   h2, table B: -0.6 + 1.1 c, 0.7 more from code 32, 0.8 less from code 48 (step 47-48 0.3: the smallest)
#   h1, table A: 0.9 + 2.9 k, 1.5 more from code 16 (step 15-16 4.4: the largest)
#   h1, table B: 0.2 + 3.0 k, 2.6 less at code 63 (the last step, 62-63, 0.4: the smallest)
# slicer 0 on tables A, slicer 2 on B (swapped in a second run: the same figures):
#   h2: least 0.6 (|code 0| of B), most 68.6 (code 63 of B, below A's 69.45), step 4.05, least step 0.3
#   h1: least 0.9 (A), most 185.1 (A, below B's 186.6), step 4.4, least step 0.4
# A second set (TAPS_STUB_TABLES=first) puts both taps' extreme step at 0-1, the step the design
# notes name as h1's largest at every corner:
#   h2, table A: 0.3 + 1.05 c, 0.75 less from code 1 (step 0-1 0.3: the smallest); table B: -0.6 + 1.1 c
#   h1, table A: 0.9 + 2.9 k, 2.9 more from code 1 (step 0-1 5.8: the largest); table B: 0.2 + 3.0 k
#   h2: least 0.6 (B), most 65.7 (A, below B's 68.7), step 1.1 (B), least step 0.3 (A's 0-1)
#   h1: least 0.9 (A), most 186.5 (A, below B's 189.2), step 5.8 (A's 0-1), least step 2.9 (A)
# (without the 0-1 step: h2's least step 1.05 and h1's step 3.0)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::thr_no_main 1
source [file join $root benches taps.tcl]

set tmp [file join $root build tests taps_main]
file delete -force $tmp
file mkdir $tmp
set ::env(SIGNOFF_DIR) $tmp
set ::env(SIGNOFF_CORNER) typ_1p20V_25C

# the stand-in child: the bench's own child (taps::child) on a stubbed session
set stub [file join $tmp taps_child_stub.tcl]
set g [open $stub w]
puts $g [string map [list @ROOT@ $root] {
set ::thr_no_main 1
cd {@ROOT@}
source benches/taps.tcl
proc h2A {c} { expr {(0.3 + 1.05 * $c + ($c == 63 ? 3.0 : 0)) * 1e-3} }
proc h2B {c} { expr {(-0.6 + 1.1 * $c + ($c >= 32 ? 0.7 : 0) + ($c >= 48 ? -0.8 : 0)) * 1e-3} }
proc h1A {k} { expr {(0.9 + 2.9 * $k + ($k >= 16 ? 1.5 : 0)) * 1e-3} }
proc h1B {k} { expr {(0.2 + 3.0 * $k + ($k == 63 ? -2.6 : 0)) * 1e-3} }
if {[info exists ::env(TAPS_STUB_TABLES)] && $::env(TAPS_STUB_TABLES) eq "first"} {
    proc h2A {c} { expr {(0.3 + 1.05 * $c - ($c >= 1 ? 0.75 : 0)) * 1e-3} }
    proc h2B {c} { expr {(-0.6 + 1.1 * $c) * 1e-3} }
    proc h1A {k} { expr {(0.9 + 2.9 * $k + ($k >= 1 ? 2.9 : 0)) * 1e-3} }
    proc h1B {k} { expr {(0.2 + 3.0 * $k) * 1e-3} }
} elseif {[info exists ::env(TAPS_STUB_TABLES)]} {
    error "stub: tables '$::env(TAPS_STUB_TABLES)' not known"
}
set ::swap [expr {[info exists ::env(TAPS_STUB_SWAP)] && $::env(TAPS_STUB_SWAP)}]
set ::ctl {}
proc code_of {p} { set c 0; for {set i 0} {$i < 6} {incr i} { if {[dict get $::ctl $p$i]} { incr c [expr {1 << $i}] } }; return $c }
proc th_of {sl} {
    set t [expr {($sl == 0) != $::swap ? "A" : "B"}]
    set s1 [expr {[dict get $::ctl h1s] ? 1 : -1}]
    set s2 [expr {[dict get $::ctl h2sg] ? 1 : -1}]
    if {[dict get $::ctl h1sb] != ![dict get $::ctl h1s] || [dict get $::ctl h2sgb] != ![dict get $::ctl h2sg]} { error "stub: a sign and its complement disagree" }
    set off [expr {$sl == 0 ? 3.0e-3 : -2.0e-3}]
    return [expr {$off + $s1 * [h1$t [code_of h1c]] + $s2 * [h2$t [code_of h2c]]}]
}
proc thr::deck {args} { return {* stub deck} }
proc thr::open_session {args} { thr::sess_init }
proc thr::close_session {args} {}
proc thr::restart {} { thr::fresh }
proc thr::set_ctl {d} { set ::ctl [dict merge $::ctl $d] }
proc thr::measure {jobs {switch {}} args} {
    if {$switch ne ""} { uplevel #0 $switch }
    set res {}
    foreach j $jobs {
        lassign $j key k f
        if {$k ni {0 2}} { error "stub: slicer $k measured" }
        dict set f done 1
        dict set f th [list [th_of $k] 0.25e-3]
        dict set f hist {{a 0 1} {b 0 1} {c 1 1}}
        dict set res $key $f
    }
    return [list $res 7]
}
lassign $argv - mode k n
if {[info exists ::env(TAPS_STUB_FAIL)] && $::env(TAPS_STUB_FAIL) == $k} { taps::fail "stub: part $k failed" }
if {[catch {taps::child $mode $k $n} r]} { taps::fail $r }
if {[info exists ::env(TAPS_STUB_DROP)] && $::env(TAPS_STUB_DROP) == $k} {
    set f [open [file join $::env(SIGNOFF_DIR) part$k.txt] r]; set rows [split [string trim [read $f]] \n]; close $f
    set f [open [file join $::env(SIGNOFF_DIR) part$k.txt] w]; puts $f [join [lrange $rows 0 end-1] \n]; close $f
}
exit 0
}]
close $g

# taps::main runs `tclsh [info script] --part MODE K N` for each part: here the stand-in
proc run_main {mode nparts {envs {}}} {
    foreach {k v} $envs { set ::env($k) $v }
    set keep [info script]
    info script $::stub
    set rc [catch {taps::main $mode $nparts} r]
    info script $keep
    foreach {k v} $envs { unset ::env($k) }
    if {$rc} { error $r }
    return $r
}
proc mv {figs tap} { lmap x [dict get $figs $tap] {format %.4f [expr {$x * 1e3}]} }

set r [runs "main, CI's codes, one session: runs" {run_main ci 1} {h1 {0 0 0 0} h2 {0 0 0 0}}]
check "main, CI's codes, one session: h2 least, most, step, least step (mV)" {mv $r h2} {0.6000 68.6000 4.0500 0.3000}
check "main: h1 least, most, step, least step (mV)" {mv $r h1} {0.9000 185.1000 4.4000 0.4000}
set g [open [file join $tmp taps_table.txt] r]; set tab [split [string trim [read $g]] \n]; close $g
check "main: the table holds a row a code, in order, after its three lines of header" {lmap x [lrange $tab 3 end] {lindex $x 0}} [taps::mode_codes ci]
check "main: a row's thresholds and tap values (code 63: PP0, PM0, MP0; h2 on slicer 0, h1 at code 0 on slicer 2)" {
    set x [lindex $tab end]
    lmap v [list [lindex $x 1] [lindex $x 2] [lindex $x 3] [lindex $x 8] [lindex $x 11]] {format %.4f [expr {$v * 1e3}]}
} [list [format %.4f [expr {3.0 + 0.9 + 69.45}]] [format %.4f [expr {3.0 + 0.9 - 69.45}]] [format %.4f [expr {3.0 - 0.9 + 69.45}]] 69.4500 0.2000]
check "main: the clocks, 7 a segment, three segments a code" {tcl::mathop::+ {*}[lmap x [lrange $tab 3 end] {lindex $x 7}]} [expr {20 * 3 * 7}]
set g [open [file join $tmp taps_ramps.txt] r]; set ramps [split [string trim [read $g]] \n]; close $g
check "main: the ramps file, six ramps a code" {llength [lrange $ramps 1 end]} 120

set r2 [runs "main, two sessions, swapped: runs" {run_main ci 2 {TAPS_STUB_SWAP 1}} {h1 {0 0 0 0} h2 {0 0 0 0}}]
check "main, two sessions, the slicers' tables swapped: the same h2 figures" {mv $r2 h2} {0.6000 68.6000 4.0500 0.3000}
check "main, two sessions, swapped: the same h1 figures" {mv $r2 h1} {0.9000 185.1000 4.4000 0.4000}
# the 0-1 step (h1's largest at every corner, design notes) is one of CI's steps: the extreme step
# of both taps there
set r01 [runs "main, CI's codes, both taps' extreme step at 0-1: runs" {run_main ci 1 {TAPS_STUB_TABLES first}} {h1 {0 0 0 0} h2 {0 0 0 0}}]
check "main, the extreme steps at 0-1: h2 least, most, step, least step (0.3 at 0-1)" {mv $r01 h2} {0.6000 65.7000 1.1000 0.3000}
check "main, the extreme steps at 0-1: h1 least, most, step (5.8 at 0-1), least step" {mv $r01 h1} {0.9000 186.5000 5.8000 2.9000}
set rf [runs "main, every code, three sessions: runs" {run_main full 3} {h1 {0 0 0 0} h2 {0 0 0 0}}]
check "main, every code, three sessions: h2 figures" {mv $rf h2} {0.6000 68.6000 4.0500 0.3000}
check "main, every code, three sessions: h1 figures" {mv $rf h1} {0.9000 185.1000 4.4000 0.4000}
set g [open [file join $tmp taps_table.txt] r]; set tab [split [string trim [read $g]] \n]; close $g
check "main, every code: 64 rows" {llength [lrange $tab 3 end]} 64

fails "main: a part that fails fails the bench, with its log's last line" {run_main ci 2 {TAPS_STUB_FAIL 1}} "*part1.log: taps: stub: part 1 failed*"
fails "main: a part that leaves out a code fails the bench" {run_main ci 2 {TAPS_STUB_DROP 0}} "*codes measured*not the mode's*"
fails "main: a mode not known" {run_main some 1} "*not ci or full*"

# --- the whole bench, as signoff runs it (`tclsh benches/taps.tcl`): its own part sessions on the
# threshold library, ngspice answered by tests/stand_in_ngspice.tcl (model eq: the same tables,
# slicer 0 on A and 2 on B, offsets 3.0 and -2.0 mV), first on PATH. The ramps bracket each
# threshold within +-0.25 mV, so a tap value within 0.25 mV and a step within 0.5 mV.
file mkdir [file join $tmp bin]
set g [open [file join $tmp bin ngspice] w]
puts $g "#!/bin/sh\nexec [info nameofexecutable] [file join $here stand_in_ngspice.tcl] \"\$@\""
close $g
file attributes [file join $tmp bin ngspice] -permissions 0755
set g [open [file join $tmp header.spice] w]; puts $g "* a header (not simulated)"; close $g
file copy -force [file join $root circuits dfe_core.spice] [file join $tmp cells.spice]
proc run_bench {dir args} {
    global env tmp root
    set keep $env(PATH)
    set env(PATH) "[file join $tmp bin]:$env(PATH)"
    array set env [list SIGNOFF_HEADER [file join $tmp header.spice] SIGNOFF_NETLIST [file join $tmp cells.spice] \
        SIGNOFF_DIR $dir SIGNOFF_VDD 1.2 SIGNOFF_VDDQ 1.2 STANDIN_MODEL eq]
    set rc [catch {exec tclsh [file join $root benches taps.tcl] {*}$args 2>@1} out]
    set env(PATH) $keep
    set env(SIGNOFF_DIR) $tmp
    return [list $rc $out]
}
proc printed {out} {
    set d {}
    foreach {- n v} [regexp -all -line -inline {^(\w+) = (\S+)$} $out] { dict lappend d $n $v }
    return $d
}
set want {h1_least_mv 0.9 h1_most_mv 185.1 h1_step_mv 4.4 h1_least_step_mv 0.4 h2_least_mv 0.6 h2_most_mv 68.6 h2_step_mv 4.05 h2_least_step_mv 0.3}
lassign [run_bench [file join $tmp whole]] rc out
check "whole bench, CI's mode: exit 0" {set rc} 0
set pr [printed $out]
check "whole bench: the eight figures, each printed once, in the bench's order" {dict keys $pr} [dict keys $want]
check "whole bench: each once" {lsort -unique [lmap {n v} $pr {llength $v}]} 1
foreach {n w} $want {
    near "whole bench: $n (the stand-in's $w mV)" {dict get $pr $n} $w 0.5
}
lassign [run_bench [file join $tmp whole_bad] full --parts 7] rc out
check "whole bench: a part count out of range prints no figure" {list $rc [dict size [printed $out]]} {1 0}

file delete -force $tmp
done
