# spice_run.tcl: run one ngspice deck by hand, outside signoff, in its own run folder.
#   tclsh scripts/spice_run.tcl DECK RUNDIR
# RUNDIR gets the kit's .spiceinit with one solver thread (scripts/ngspice.tcl); the
# deck's own .include paths count from the deck's folder, as ngspice does. Prints the
# log; exits non-zero when ngspice reports an error.
source [file join [file dirname [info script]] ngspice.tcl]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/spice_run.tcl DECK RUNDIR"
    exit 2
}
lassign $argv deck rundir
set rc [catch {ngs::run $deck $rundir} msg]
set log [file join $rundir run.log]
if {[file readable $log]} { set f [open $log r]; puts -nonewline [read $f]; close $f }
if {$rc} { puts stderr "spice_run: $msg"; exit 1 }
