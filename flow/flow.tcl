#!/usr/bin/env tclsh
# flow/flow.tcl: rx_byte (rtl/) through the stock OpenROAD-flow-scripts flow on ihp-sg13g2, then the sign-off
# STA of the routed design at the slow and the fast corner with a 5 % derate, one corner loaded at a time.
#   tclsh flow/flow.tcl OUTDIR      OUTDIR: the flow's work folder, outside the repository
# Settings: flow/config.mk (die, corners, margins, the kit's routing settings), flow/constraint.sdc (clocks and
# port budgets), flow/sta_corner.tcl (the STA). NUM_CORES from the environment (4 if unset); OR_SEED 1.
# Prints, when every stage ran and every report it reads is there:
#   synth_cells = N        cells of the synthesised netlist (yosys's stat, ABC's buffers included)
#   final_instances = N    instances of 6_final.odb (fill and tap cells included)
#   flow_cpu_s = X         user + system CPU time of the make run (/usr/bin/time -v); flow_wall_s = X
#   setup_slack_ns = X     worst setup slack over slow_1p08V_125C and fast_1p32V_m40C, derate 5 %
#   hold_slack_ns = Y      worst hold slack over the same
#   route_violations = N   detailed routing's violations left (5_route_drc.rpt)
# Exits 1 with no figure when a stage fails or a report is missing.
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}
proc slurp {f} {
    if {![file readable $f]} { fail "missing report: $f" }
    set fh [open $f r]; set t [read $fh]; close $fh
    return $t
}

if {[llength $argv] != 1} { fail "usage: tclsh flow/flow.tcl OUTDIR" }
set out [file normalize [lindex $argv 0]]
if {$out eq $root || [string first "$root/" "$out/"] == 0} { fail "OUTDIR must lie outside the repository" }
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold OpenROAD-flow-scripts' Makefile"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
if {![file executable /usr/bin/time]} { fail "/usr/bin/time is missing" }
set cores 4
if {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne ""} { set cores $env(NUM_CORES) }
set config [file join $root flow config.mk]
foreach f [list $config [file join $root flow constraint.sdc] [file join $root flow sta_corner.tcl]] {
    if {![file readable $f]} { fail "missing file: $f" }
}
file mkdir $out
set mk [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$out \
            NUM_CORES=$cores OR_SEED=1]

# the flow, synthesis to the final report
set log [file join $out flow.log]
set tv [file join $out flow.time]
puts "flow: make ... finish (log $log)"
if {[catch {exec /usr/bin/time -v -o $tv {*}$mk finish >& $log} msg]} {
    fail "the flow failed (see $log): [string range $msg 0 300]"
}
set t [slurp $tv]
if {![regexp {User time \(seconds\): ([0-9.]+)} $t -> usr] || ![regexp {System time \(seconds\): ([0-9.]+)} $t -> sys]
    || ![regexp {Elapsed \(wall clock\) time[^:]*: ([0-9:.]+)} $t -> wall]} {
    fail "no CPU time in $tv"
}
set ws 0.0
foreach part [split $wall :] { set ws [expr {$ws * 60 + $part}] }

set base [file join $out results ihp-sg13g2 rx_byte base]
set reps [file join $out reports ihp-sg13g2 rx_byte base]
set logs [file join $out logs ihp-sg13g2 rx_byte base]

# cells after synthesis
set st [slurp [file join $reps synth_stat.txt]]
if {![regexp {(\d+)\s+[0-9.Ee+-]+\s+cells} $st -> ncell] && ![regexp {Number of cells:\s+(\d+)} $st -> ncell]} {
    fail "no cell count in synth_stat.txt"
}

# detailed routing's violations: the DRC report lists one "violation type" line each; the router's log gives the
# count of its last iteration, which must agree
set drc [file join $reps 5_route_drc.rpt]
set nviol [regexp -all -line {violation type:} [slurp $drc]]
set rl [slurp [file join $logs 5_2_route.log]]
set lognv [regexp -all -inline {Number of violations = (\d+)} $rl]
if {$lognv eq ""} { fail "no violation count in 5_2_route.log" }
if {[lindex $lognv end] != $nviol} { fail "5_route_drc.rpt lists $nviol violations, the router's log [lindex $lognv end]" }

# the sign-off STA: slow and fast, each alone, 5 % derate
set libs [exec {*}$mk print-SLOW_LIB_FILES print-FAST_LIB_FILES]
if {![regexp {SLOW_LIB_FILES: (\S+)} $libs -> slow] || ![regexp {FAST_LIB_FILES: (\S+)} $libs -> fast]} {
    fail "no corner Liberty from the platform"
}
set setup ""; set hold ""
foreach {corner lib} [list slow $slow fast $fast] {
    set env(LIB) $lib
    set env(ODB) [file join $base 6_final.odb]
    set env(SDC) [file join $base 6_final.sdc]
    set env(SPEF) [file join $base 6_final.spef]
    set env(DERATE) 0.05
    foreach f [list $env(ODB) $env(SDC) $env(SPEF) $lib] { if {![file readable $f]} { fail "missing: $f" } }
    set slog [file join $out sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow sta_corner.tcl] >& $slog} msg]} {
        fail "the STA at $corner failed (see $slog)"
    }
    set s [slurp $slog]
    if {![regexp -line {^setup_ns = (\S+)$} $s -> su] || ![regexp -line {^hold_ns = (\S+)$} $s -> ho]
        || ![string is double -strict $su] || ![string is double -strict $ho]} {
        fail "no slack in $slog"
    }
    if {![regexp -line {^instances = (\d+)$} $s -> ninst]} { fail "no instance count in $slog" }
    puts "flow: $corner: setup $su ns, hold $ho ns"
    if {$setup eq "" || $su < $setup} { set setup $su }
    if {$hold eq "" || $ho < $hold} { set hold $ho }
}

puts "synth_cells = $ncell"
puts "final_instances = $ninst"
puts "flow_cpu_s = [format %.0f [expr {$usr + $sys}]]"
puts "flow_wall_s = [format %.0f $ws]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $nviol"
