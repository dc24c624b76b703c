# h1_curve.tcl: the model bench's threshold session (scripts/modelbench.tcl, mb::h1_sets) at
# every h1 code of a range: the first tap's whole curve on the DQ bit, in the frame of the model
# bench's session (thresholds after 0s, generator levels read through deck A's static map), from
# which the session's h1 codes were chosen (README, the model's first tap). A one-off measurement,
# not a bench of CI: it is run by signoff sim on a configuration that adds it as a bench,
#   [[bench]] name = "h1curve", command = "tclsh dev/h1_curve.tcl FIRST LAST", every leaf in cell
# (two ranges side by side took 31 and 32 minutes at typical, 2026-12-21).
# Code 0 first, then FIRST .. LAST upwards (1 <= FIRST <= LAST <= full scale). Writes
# $SIGNOFF_DIR/h1curve.txt, a row a code: the code, the four slicers' thresholds at the slicer input
# (V) and as generator levels (V); the session's clocks in its header. Sourced with ::h1_curve_library
# set, it defines h1curve::main and runs nothing (tests/test_modelbench.tcl).
set root [pwd]
if {![llength [info commands mb::h1_sets]]} {
    source [file join $root scripts ngspice.tcl]
    source [file join $root scripts lanemeas.tcl]
    source [file join $root scripts modelbench.tcl]
}
namespace eval h1curve {}

# The codes of a range: 0, then FIRST .. LAST; an error unless 1 <= FIRST <= LAST <= FULL.
proc h1curve::codes {first last full} {
    if {![string is integer -strict $first] || ![string is integer -strict $last] || $first < 1 || $last < $first || $last > $full} {
        error "h1_curve: FIRST '$first' and LAST '$last' must satisfy 1 <= FIRST <= LAST <= $full"
    }
    set codes [list 0]
    for {set c $first} {$c <= $last} {incr c} { lappend codes $c }
    return $codes
}

proc h1curve::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh dev/h1_curve.tcl FIRST LAST" }
    lassign [mb::check_ports $::root] nt nm
    set codes [h1curve::codes {*}$argv [expr {(1 << $nt) - 1}]]
    set dir [mb::env SIGNOFF_DIR]
    ngs::run_parallel [list [mb::dcac_deck $::root $dir $nt $nm]]
    set dc [dict get [mb::dcac_read $dir $nt] dcpad]
    mb::session_open $::root $dir $nt $nm "h1 curve: slicer thresholds at h1 codes [join $codes {, }]"
    if {[catch {mb::h1_sets $dc $codes $nt} r]} { catch {thr::close_session}; error $r }
    thr::close_session
    lassign $r th clocks
    set f [open [file join $dir h1curve.txt] w]
    puts $f "# code sum0 sum1 sum2 sum3 gen0 gen1 gen2 gen3 (V; dev/h1_curve.tcl, corner [mb::env SIGNOFF_CORNER], $clocks clocks)"
    foreach c $codes {
        set g [dict get $th $c]
        set sums [lmap x $g {mb::sum_for_gen $dc $x}]
        puts $f "$c [join [lmap x $sums {format %.6e $x}] { }] [join [lmap x $g {format %.6e $x}] { }]"
        puts "h1 curve: code $c, slicer input (mV) [join [lmap x $sums {format %.3f [expr {$x * 1e3}]}] { }]"
    }
    close $f
    puts "h1 curve: [llength $codes] sets, $clocks clocks"
}

if {![info exists ::h1_curve_library]} {
    if {[catch {h1curve::main $argv} m]} { puts stderr "h1_curve: $m"; exit 1 }
}
