# test_lane_inputs.tcl: the lane bench must fail, and print no figure, when an input is
# missing or its simulation fails.
#   tclsh tests/test_lane_inputs.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
set dir [file join $root build tests lane_inputs]
file delete -force $dir
file mkdir $dir
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set f [open $dir/header.spice w]
puts $f "* typical corner, as signoff writes it"
foreach {lib sec} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} { puts $f ".lib $kit/$lib $sec" }
puts $f ".temp 25\n.param vdd=1.2\n.param vddq=1.2"
close $f
set f [open $dir/garbled.spice w]; puts $f "* a netlist with a broken cell"; puts $f ".subckt odt40 pad vddq vss en"; puts $f "x1 pad vddq nosuchcell"; puts $f ".ends odt40"; close $f

proc run_lane {header netlist rundir} {
    global env root
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) $rundir
    set env(SIGNOFF_CORNER) typ_1p20V_25C
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_VDDQ) 1.2
    set rc [catch {exec tclsh [file join $root benches lane.tcl] 2>@1} out]
    set figures [regexp -all -line {^\s*(errors|bits|inner_eye_mv|energy_pj_per_bit)\s*=} $out]
    return [list [expr {$rc ? 1 : 0}] $figures]
}
cd $root
check "missing header: exit 1, no figure" {run_lane $dir/none.spice $dir/garbled.spice $dir/run1} {1 0}
check "missing netlist: exit 1, no figure" {run_lane $dir/header.spice $dir/none.spice $dir/run2} {1 0}
check "ngspice error in a cell: exit 1, no figure" {run_lane $dir/header.spice $dir/garbled.spice $dir/run3} {1 0}
unset env(SIGNOFF_HEADER)
check "run outside signoff: exit 1, no figure" {
    set rc [catch {exec tclsh [file join $root benches lane.tcl] 2>@1} out]
    list [expr {$rc ? 1 : 0}] [regexp -all -line {^\s*errors\s*=} $out]
} {1 0}
done
