# test_ngspice_pipe.tcl: the pipe to ngspice (scripts/ngspice.tcl, ngs::pipe_cmd) against a
# stand-in process (a tclsh script written here) that answers as ngspice's pipe mode does: it
# echoes what it is asked to echo, and on a command "fail" prints two error lines, an unknown
# vector's error and the rest of that command's output before the marker.
#   tclsh tests/test_ngspice_pipe.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root scripts ngspice.tcl]

# its files under build/, as the other Tcl tests keep theirs (cleared first, removed at the end)
set dir [file join $root build tests ngspice_pipe]
file delete -force $dir
file mkdir $dir
set fake [file join $dir fake_ngspice.tcl]
set f [open $fake w]
puts $f {
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    if {[regexp {^echo (.*)$} $line -> t]} { puts $t; continue }
    if {$line eq "fail"} {
        puts "Error: Transient op failed, timestep too small"
        puts "Error: The operating point could not be simulated successfully."
        puts "Warning from checkvalid: vector x is not available or has zero length."
        puts "Error: RHS \" v(x)\" invalid"
        continue
    }
    if {$line eq "quit"} { exit 0 }
    if {$line eq "die"} { exit 0 }
    puts "ran $line"
}
}
close $f

proc open_fake {} {
    global fake dir
    set ch [open [list | [info nameofexecutable] $fake 2>@1] r+]
    fconfigure $ch -buffering line -blocking 1
    set ::pt(ch) $ch
    set ::pt(mark) 0
    set ::pt(log) [open [file join $dir session.log] w]
}

open_fake
check "pipe: a command's output up to its marker" {ngs::pipe_cmd ::pt "alpha\nbeta"} {{ran alpha} {ran beta}}
fails "pipe: a command that fails raises its first error line" {ngs::pipe_cmd ::pt "fail\nlet a = 1"} "ngspice: Error: Transient op failed, timestep too small"
check "pipe: after a failure the next command reads only its own output" {ngs::pipe_cmd ::pt "gamma"} {{ran gamma}}
fails "pipe: a singular matrix's warning alone is an error" {ngs::pipe_cmd ::pt "echo Warning: singular matrix:  check node x"} "ngspice: Warning: singular matrix*"
check "pipe: and the session goes on" {ngs::pipe_cmd ::pt "delta"} {{ran delta}}
fails "pipe: the process ending before the marker is an error" {ngs::pipe_cmd ::pt "die"} "ngspice ended*"
# the process has ended for certain now: the write itself fails (a broken pipe), which is the
# same error (the line above meets it too when the process ends before the marker is written)
after 300
fails "pipe: a command to a process that has ended is an error" {ngs::pipe_cmd ::pt "alpha"} "ngspice ended*"
ngs::pipe_close ::pt
open_fake
fails "pipe: an error and then the process ending is the error" {ngs::pipe_cmd ::pt "fail\ndie"} "ngspice: Error: Transient op failed*(and ngspice ended)"
catch {ngs::pipe_close ::pt}
file delete -force $dir
done
