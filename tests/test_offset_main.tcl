# test_offset_main.tcl: known answers for the offset bench as a whole (benches/offset.tcl: its
# untrimmed thresholds, the calibration, the trimmed thresholds at h1 codes 10 and 35, the
# offsets, the files and the printed figures), run as signoff runs it (`tclsh
# benches/offset.tcl`), its ngspice session answered by a stand-in: an `ngspice` first on PATH
# that runs tests/stand_in_ngspice.tcl (model lane), which answers the threshold library's
# pipe-mode commands as a DQ bit with known slicer thresholds would. Nothing is simulated.
#   tclsh tests/test_offset_main.tcl     (from the project's root)
# The stand-in's DQ bit (volts):
#   pad - VREF = 0.54 (generator - 0.8312); sump - sumn = 0.48 (pad - VREF) + 2 mV (the gain 0.48);
#   slicer k's threshold, as pad minus VREF: OFF(k) + A(k, c) + s H(c) - v G, with OFF = 15.2,
#   -21.7, 9.3, -4.1 mV, A(k, c) = a(k) (c - 10) / 18 (a = 0.8, 5.6, -1.1, 0.3 mV: 0 at code 10,
#   a at code 28, 25/18 a at code 35), H(c) = 3.9 mV a code of h1, s = +1 for slicers 0 and 2 at h1 sign 1 (-1 for 1
#   and 3, all swapped at sign 0), v the signed trim value (positive lowers it), G = 5.5 mV a value;
#   a decision is 1 when the slicer's phase level lies above the threshold; in the calibration
#   input mode (cal_en 1, the DRAM off, the pick forced) the input is zero: 1 when the threshold
#   lies below 0.
# So (arithmetic): untrimmed offsets OFF x 0.48 = 7.296, -10.416, 4.464, -1.968 mV (worst
# 10.416); first values with decision 1 at sign 1: floor((OFF + s H(10)) / G) + 1 = 10, -11, 9,
# -7, at sign 0: -4, 4, -5, 7; trims round((V1 + V0 - 1) / 2), half away from zero: 3, -4, 2,
# -1; trimmed offsets (OFF + A - trim G) x 0.48: at code 10 -0.624, 0.144, -0.816, 0.672 mV, at
# code 35 -0.091, 3.877, -1.549, 0.872 mV (worst 3.877, slicer 1 at code 35). The thresholds
# come from ramps of 1 mV last step, so each offset is known to +-0.24 mV at the slicer input.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root

set tmp [file join $root build tests offset_main]
file delete -force $tmp
file mkdir [file join $tmp bin]
set f [open [file join $tmp header.spice] w]; puts $f "* a header (not simulated)"; close $f
file copy -force [file join $root circuits dfe_core.spice] [file join $tmp cells.spice]

# --- the stand-in ngspice (tests/stand_in_ngspice.tcl, its model lane), first on PATH
set fake [file join $tmp bin ngspice]
set f [open $fake w]
puts $f "#!/bin/sh\nexec [info nameofexecutable] [file join $here stand_in_ngspice.tcl] \"\$@\""
close $f
file attributes $fake -permissions 0755

proc run_offset {case dir} {
    global env root tmp
    set keep $env(PATH)
    set env(PATH) "[file join $tmp bin]:$env(PATH)"
    array set env [list SIGNOFF_HEADER [file join $tmp header.spice] SIGNOFF_NETLIST [file join $tmp cells.spice] \
        SIGNOFF_DIR $dir SIGNOFF_VDD 1.2 SIGNOFF_VDDQ 1.2 SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_SEED 1 STANDIN_MODEL lane STANDIN_CASE $case]
    set rc [catch {exec tclsh [file join $root benches offset.tcl] 2>@1} out]
    set env(PATH) $keep
    return [list $rc $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { error "no $name printed" }
    return $v
}

lassign [run_offset normal [file join $tmp normal]] rc out
check "offset bench on the stand-in: exit 0" {set rc} 0
near "untrimmed_mv: the worst of 7.296, -10.416, 4.464, -1.968 mV" {fig $out untrimmed_mv} 10.416 0.25
near "trimmed_mv: the worst over codes 10 and 35 (slicer 1 at code 35, 3.877 mV)" {fig $out trimmed_mv} 3.877 0.25
check "printed: the gain, the trims" {regexp {offset: gain pad to summing nodes 0.4800 V/V; trims 3 -4 2 -1;} $out} 1
check "one line a figure, no other '='" {llength [regexp -all -line -inline {=} $out]} 2
set g [open [file join $tmp normal offset_table.txt] r]; set tab [read $g]; close $g
set rows [lmap l [split [string trim $tab] \n] { expr {[string index $l 0] eq "#" ? [continue] : $l} }]
check "table: a row a slicer" {lmap r $rows {lindex $r 0}} {0 1 2 3}
check "table: the first values with decision 1 at sign 1 and 0, and the trims" {lmap r $rows {lrange $r 4 6}} {{10 -4 3} {-11 4 -4} {9 -5 2} {-7 7 -1}}
check "table: the untrimmed offsets (mV at the slicer input)" {
    set bad {}
    foreach r $rows want {7.296 -10.416 4.464 -1.968} { if {abs([lindex $r 3] * 1e3 - $want) > 0.25} { lappend bad "[lindex $r 0]: [lindex $r 3]" } }
    set bad
} {}
check "table: the trimmed offsets at code 10 and at code 35, each from its own code's thresholds" {
    set bad {}
    foreach r $rows w10 {-0.624 0.144 -0.816 0.672} w35 {-0.091 3.877 -1.549 0.872} {
        if {abs([lindex $r 10] * 1e3 - $w10) > 0.25 || abs([lindex $r 13] * 1e3 - $w35) > 0.25} { lappend bad "[lindex $r 0]: [lindex $r 10] [lindex $r 13]" }
    }
    set bad
} {}
check "table: the untrimmed thresholds at sign 1 and 0, OFF +- 39 mV (pad minus VREF)" {
    set bad {}
    foreach r $rows off {15.2 -21.7 9.3 -4.1} s {1 -1 1 -1} {
        if {abs([lindex $r 1] * 1e3 - ($off + $s * 39)) > 0.5 || abs([lindex $r 2] * 1e3 - ($off - $s * 39)) > 0.5} { lappend bad [lindex $r 0] }
    }
    set bad
} {}
check "table: the trimmed thresholds at code 35 lie H(35) = 136.5 mV about their middle" {
    set bad {}
    foreach r $rows s {1 -1 1 -1} { if {abs(0.5 * ([lindex $r 11] - [lindex $r 12]) * 1e3 - $s * 136.5) > 0.5} { lappend bad [lindex $r 0] } }
    set bad
} {}
check "table: the gain and the level map in its header" {regexp {pad-to-summing gain 0.4800 V/V; level map: generator = 1.0204 x \(pad - VREF\) \+ 0.8874 V} $tab} 1
check "files: the calibration's decisions and the ramps written" {
    list [file exists [file join $tmp normal offset_cal.txt]] [llength [lrange [split [string trim [read [set g [open [file join $tmp normal offset_ramps.txt] r]]]] \n] 1 end]] [close $g]
} {1 24 {}}

# the calibration reads each step's second decision after its fresh operating point: a stand-in whose
# first decision there is the opposite of the true one (STANDIN_FIRST) gives the same trims
set env(STANDIN_FIRST) 1
lassign [run_offset normal [file join $tmp first]] rc out
unset env(STANDIN_FIRST)
check "the first decision after each calibration operating point wrong: the same trims" {list $rc [regexp {; trims 3 -4 2 -1;} $out]} {0 1}

# --- failures print no figure and exit 1
lassign [run_offset reach [file join $tmp reach]] rc out
check "a slicer beyond the trim's reach: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out]} {1 0}
check "and it says so" {regexp {beyond the trim's range} $out} 1
lassign [run_offset garbled [file join $tmp garbled]] rc out
check "a garbled answer from ngspice: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {garbled decisions} $out]} {1 0 1}
lassign [run_offset die [file join $tmp die]] rc out
check "ngspice ending in the session: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {ngspice ended} $out]} {1 0 1}
set keep $env(SIGNOFF_NETLIST)
set g [open [file join $tmp nocore.spice] w]; puts $g "* no dfe_core"; close $g
set env(SIGNOFF_NETLIST) [file join $tmp nocore.spice]
file rename [file join $tmp cells.spice] [file join $tmp cells.keep]
file copy [file join $tmp nocore.spice] [file join $tmp cells.spice]
lassign [run_offset normal [file join $tmp nocore]] rc out
check "a netlist with no dfe_core: exit 1, no figure" {list $rc [regexp -line {^\w+_mv =} $out] [regexp {no .subckt dfe_core} $out]} {1 0 1}
file delete [file join $tmp cells.spice]
file rename [file join $tmp cells.keep] [file join $tmp cells.spice]

file delete -force $tmp
done
