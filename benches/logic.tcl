#!/usr/bin/env tclsh
# benches/logic.tcl: the command bench `logic` of signoff/lane.toml. The byte-lane SystemVerilog logic (rtl/)
# around the statistical model, and the reset test, both in Icarus Verilog:
#   1. tests/logic/run_cocotb.py: the cocotb 2.1.0 bench (tests/logic/logic_bench.py) with model/pinmodel.py in
#      the loop; gives the failed checks of its cases and the whole-byte margin scan's simulated time;
#   2. tests/logic/tb_reset.sv: rx_byte held in reset, then released, with every input at a known value; counts
#      the output bits that are X or Z (with H1_BITS = 5 and 6, the widths the first tap may take).
# Prints, when everything ran:
#   failures = N         failed checks of the cocotb cases
#   scan_us = X          the byte-lane margin scan's simulated time (VREF x strobe, 4096 points), model
#   reset_unknowns = N   output bits unknown after reset (the larger of the two widths)
# A cocotb case that fails a check ends the cocotb run (tests/logic/run_cocotb.py): failures = N then counts the
# cases run, and scan_us is not printed when the scan case was not run (its row then has no figure and fails).
# Exits 1 and prints no figure when anything cannot run: no simulator, no cocotb, the model missing, a compile
# error, a crash, a case that wrote no result. Works in $SIGNOFF_DIR (else build/logic/bench). No transistor
# corner bears on it (signoff/lane.toml says so).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out [file join $root build logic bench]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set out $env(SIGNOFF_DIR) }
set out [file normalize $out]
file mkdir $out

proc fail {msg} {
    puts stderr "logic bench: $msg"
    exit 1
}

foreach tool {iverilog vvp python3} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
foreach f [list model/pinmodel.py model/params_default.json tests/logic/run_cocotb.py tests/logic/tb_reset.sv] {
    if {![file readable [file join $root $f]]} { fail "missing file: $f" }
}
set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $rtl] == 0} { fail "no RTL in rtl/" }

# 1. the cocotb bench
if {[catch {exec python3 [file join $root tests logic run_cocotb.py] [file join $out cocotb] 2>@1} text]} {
    puts $text
    fail "the cocotb bench did not run to its end"
}
set failures ""
set scan_us ""
set scan_not_run 0
foreach line [split $text \n] {
    if {[regexp {^failures = (\d+)$} $line -> failures]} continue
    if {[regexp {^scan_us = ([0-9.]+)$} $line -> scan_us]} continue
    if {[string match "note: scan_us not measured:*" $line]} { set scan_not_run 1 }
    puts $line
}
if {$failures eq ""} { fail "the cocotb bench printed no failures" }
# scan_us may be missing only when a failed case ended the run before the scan
if {$scan_us eq "" && !($scan_not_run && $failures > 0)} { fail "the cocotb bench printed no scan_us" }

# 2. the reset test, at both widths of h1
set worst -1
foreach h1 {5 6} {
    set vvp [file join $out reset_h1_$h1.vvp]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -P tb_reset.H1_BITS=$h1 -o $vvp \
                    [file join $root tests logic tb_reset.sv] {*}$rtl 2>@1} msg]} {
        fail "the reset test did not compile (H1_BITS = $h1): $msg"
    }
    if {[catch {exec vvp -n $vvp 2>@1} msg]} { fail "the reset test did not run (H1_BITS = $h1): $msg" }
    if {![regexp -line {^reset_unknowns = (\d+)$} $msg -> n]} {
        fail "the reset test printed no count (H1_BITS = $h1): $msg"
    }
    puts "reset test, H1_BITS = $h1: $n unknown output bits"
    if {$n > $worst} { set worst $n }
}

puts "failures = $failures"
if {$scan_us ne ""} { puts "scan_us = $scan_us" }
puts "reset_unknowns = $worst"
