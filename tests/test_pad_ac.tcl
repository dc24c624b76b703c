# test_pad_ac.tcl: known answers for the pad_ac bench's measurements (benches/pad_ac.tcl): the
# worst return loss over a band, the DQ bit's port list and how each port is tied; and the
# bench's failure when an input is missing or its simulation fails.
#   tclsh tests/test_pad_ac.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
source [file join $root benches pad_ac.tcl]

# frequencies 10 MHz to 10 GHz, 50 a decade
set f {}
for {set i 0} {$i <= 150} {incr i} { lappend f [expr {1e7 * pow(10, $i / 50.0)}] }
# a 40 ohm termination with 1 pF beside it, against 40 ohm: |gamma| = x/sqrt(4 + x^2), x = w R C;
# at 2 GHz x = 0.5027, return loss 12.26 dB, the worst of 0.1 to 2 GHz (it falls with f)
set pi [expr {acos(-1)}]
set rl [lmap x $f {set g [expr {2 * $pi * $x * 40 * 1e-12}]; expr {-20 * log10($g / sqrt(4 + $g * $g))}}]
near "RC load: worst return loss at the band's top" {lindex [padac::worst_in_band $f $rl 1e8 2e9] 0} 12.26 0.01
near "RC load: worst at 2 GHz" {lindex [padac::worst_in_band $f $rl 1e8 2e9] 1} 2e9 1
# rising with f: the worst is at the band's bottom (interpolated between samples)
set up [lmap x $f {expr {10 + 5 * log10($x / 1e7)}}]
near "rising curve: worst at 0.1 GHz" {lindex [padac::worst_in_band $f $up 1e8 2e9] 0} 15.0 1e-9
near "rising curve: worst at 0.1 GHz (where)" {lindex [padac::worst_in_band $f $up 1e8 2e9] 1} 1e8 1
# a dip inside the band, and one outside it that must not count
set dip [lmap x $f {expr {abs($x - 5.0118723e8) < 1e6 ? 9.5 : ($x > 3e9 ? 1.0 : 20.0)}}]
near "dip inside the band" {lindex [padac::worst_in_band $f $dip 1e8 2e9] 0} 9.5 1e-9
near "a dip above the band does not count" {lindex [padac::worst_in_band $f [lmap x $f {expr {$x > 3e9 ? 1.0 : 20.0}}] 1e8 2e9] 0} 20.0 1e-9
# falling in f, band read in the other order of values
near "falling curve: worst at the top" {lindex [padac::worst_in_band $f [lreverse $up] 1e8 2e9] 0} [expr {10 + 5 * log10(1e10 / 2e9)}] 1e-9

fails "unequal lengths" {padac::worst_in_band $f [lrange $rl 1 end] 1e8 2e9} "*against*"
fails "band beyond the samples" {padac::worst_in_band $f $rl 1e8 2e10} "*not inside the samples*"
fails "garbled value" {padac::worst_in_band {1e8 1e9 2e9} {10 nan? 12} 1e8 2e9} "*not a pair of numbers*"
fails "frequencies not ascending" {padac::worst_in_band {1e8 2e9 1e9} {10 11 12} 1e8 2e9} "*not ascending*"
fails "empty band" {padac::worst_in_band {1e8 2e9} {10 11} 2e9 1e8} "*fmin < fmax*"
fails "no samples" {padac::worst_in_band {} {} 1e8 2e9} "*fewer than two*"

# --- the DQ bit's ports: a continued .subckt line, a parameter, an unknown port
set dir [file join $root build tests pad_ac_inputs]
file delete -force $dir
file mkdir $dir
set fh [open $dir/sub.spice w]
puts $fh "* test\n.subckt dq_bit pad vref clke\n+ clko h1c0 h1c5 h1s\n+ q0 wclk ib_gm vdd vss w=1\nx1 a b c\n.ends dq_bit"
close $fh
check "ports across continuation lines" {padac::subckt_ports $dir/sub.spice dq_bit} {pad vref clke clko h1c0 h1c5 h1s q0 wclk ib_gm vdd vss}
fails "no such subckt" {padac::subckt_ports $dir/sub.spice nosuch} "*no .subckt nosuch*"
check "controls and outputs tied" {lmap m [padac::port_map {pad clke clko h1c5 h1s q0 odt_en wr_oe}] {lrange $m 2 3}} {{node {}} {ctl 0} {ctl 1} {ctl 0} {ctl 1} {out {}} {ctl 1} {ctl 0}}
fails "an unknown port fails" {padac::port_map {pad newport}} "*newport*"
check "the project's DQ bit has only known ports" {llength [padac::port_map [padac::subckt_ports [file join $root circuits dq_bit.spice] dq_bit]]} [llength [padac::subckt_ports [file join $root circuits dq_bit.spice] dq_bit]]

# --- the bench: missing or broken inputs fail with exit 1 and print no figure
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set fh [open $dir/header.spice w]
foreach {lib sec} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} { puts $fh ".lib $kit/$lib $sec" }
puts $fh ".temp 25\n.param vdd=1.2\n.param vddq=1.2"
close $fh
set fh [open $dir/garbled.spice w]; puts $fh "* a netlist with a broken cell\n.subckt odt40 pad vddq vss en\nx1 pad vddq nosuchcell\n.ends odt40"; close $fh
proc run_pad {header netlist rundir} {
    global env root
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) $rundir
    set env(SIGNOFF_CORNER) typ_1p20V_25C
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_VDDQ) 1.2
    set rc [catch {exec tclsh [file join $root benches pad_ac.tcl] 2>@1} out]
    return [list [expr {$rc ? 1 : 0}] [regexp -all -line {^\s*return_loss_db\s*=} $out]]
}
check "missing header: exit 1, no figure" {run_pad $dir/none.spice $dir/garbled.spice $dir/run1} {1 0}
check "missing netlist: exit 1, no figure" {run_pad $dir/header.spice $dir/none.spice $dir/run2} {1 0}
check "ngspice error in a cell: exit 1, no figure" {run_pad $dir/header.spice $dir/garbled.spice $dir/run3} {1 0}
done
