# harness.tcl: the project's small test harness for Tcl tests.
#   check NAME SCRIPT EXPECTED      passes when SCRIPT returns EXPECTED
#   near NAME SCRIPT VALUE TOL      passes when |result - VALUE| <= TOL
#   fails NAME SCRIPT PATTERN       passes when SCRIPT raises an error matching PATTERN
#   runs NAME SCRIPT ?DEFAULT?      passes when SCRIPT returns; returns its result, or DEFAULT
#                                   after an error (so the checks after it still run, and fail)
#   done                            prints "N passed, N failed" and exits 1 on a failure
set ::h_pass 0
set ::h_fail 0
proc h_report {ok name detail} {
    if {$ok} { incr ::h_pass; puts "ok   $name" } else { incr ::h_fail; puts "FAIL $name: $detail" }
}
proc check {name script expected} {
    if {[catch {uplevel 1 $script} r]} { h_report 0 $name "error: $r"; return }
    h_report [expr {$r eq $expected}] $name "got {$r}, expected {$expected}"
}
proc near {name script value tol} {
    if {[catch {uplevel 1 $script} r]} { h_report 0 $name "error: $r"; return }
    if {![string is double -strict $r]} { h_report 0 $name "not a number: $r"; return }
    h_report [expr {abs($r - $value) <= $tol}] $name "got $r, expected $value +- $tol"
}
proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} r]} { h_report 0 $name "no error (returned {$r})"; return }
    h_report [string match -nocase $pattern $r] $name "error {$r} does not match {$pattern}"
}
proc runs {name script {default {}}} {
    if {[catch {uplevel 1 $script} r]} { h_report 0 $name "error: $r"; return $default }
    h_report 1 $name ""
    return $r
}
proc done {} {
    puts "$::h_pass passed, $::h_fail failed"
    exit [expr {$::h_fail ? 1 : 0}]
}
