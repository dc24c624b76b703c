# ngspice.tcl: the procs that every simulation script of the project uses to run ngspice.
#   source scripts/ngspice.tcl
#   ngs::prepare RUNDIR        ;# RUNDIR/.spiceinit: the kit's OSDI loads and model path, one thread
#   ngs::run DECK RUNDIR       ;# ngspice -b DECK in RUNDIR; error unless it ran clean
#   ngs::run_parallel JOBS     ;# several decks side by side, each in its own folder
#   ngs::start JOBS / ngs::wait H ;# the same, started and waited for apart
#   ngs::stop H                ;# ends a handle's runs that have not ended (a caller's error path)
#   ngs::read_table FILE NAMES ;# a wrdata file written with wr_singlescale and wr_vecnames
#   ngs::pipe_open ARR DECK RUNDIR / ngs::pipe_cmd ARR CMDS / ngs::pipe_close ARR ?FINAL?
#                              ;# a long-lived ngspice in pipe mode (searches that pick their
#                              ;# next step from the last decisions); ARR names the caller's
#                              ;# session array (fully qualified), its log RUNDIR/session.log
# A run fails on any line of the log that ngspice marks as an error, on a failed
# measure, and on a missing output; the caller then prints no figure.
namespace eval ngs {}

proc ngs::prepare {rundir} {
    global env
    file mkdir $rundir
    # This machine's environment names another kit in PDK; the kit's .spiceinit builds
    # its paths from PDK, so it is set here for every run.
    set env(PDK) ihp-sg13g2
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { error "ngspice: \$PDK_ROOT is not set: it names the folder that holds the kit (ihp-sg13g2)" }
    set kitinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kitinit]} { error "ngspice: no kit .spiceinit at $kitinit" }
    set f [open $kitinit r]; set init [read $f]; close $f
    set f [open [file join $rundir .spiceinit] w]
    puts $f $init
    puts $f "set num_threads=1"
    close $f
}

proc ngs::run {deck rundir {log run.log}} {
    return [lindex [ngs::run_parallel [list [list $deck $rundir $log]]] 0]
}

# Runs several decks side by side, each `ngspice -b DECK` in its own RUNDIR (one thread
# each), and waits for all of them. JOBS is a list of {deck rundir log}. Error unless
# every one ran clean; returns the logs' paths. ngs::start starts them and returns a
# handle; ngs::wait waits for a handle's runs (so that a caller can work meanwhile).
proc ngs::run_parallel {jobs} {
    return [ngs::wait [ngs::start $jobs]]
}

proc ngs::start {jobs} {
    foreach job $jobs {
        set deck [file normalize [lindex $job 0]]
        if {![file readable $deck]} { error "ngspice: no deck $deck" }
    }
    set pipes {}
    foreach job $jobs {
        lassign $job deck rundir log
        ngs::prepare $rundir
        set deck [file normalize $deck]
        set logp [file join [file normalize $rundir] $log]
        set here [pwd]
        cd $rundir
        # a pipeline opened for writing (ngspice reads no input in batch mode), so
        # that its output can go to the log; close waits for it and reports its exit
        set rc [catch {open [list | ngspice -b $deck >& $logp] w} ch]
        cd $here
        if {$rc} {
            foreach p $pipes { catch {close [lindex $p 0]} }
            error "ngspice: could not start on $deck: $ch"
        }
        lappend pipes [list $ch $deck $logp]
    }
    return $pipes
}

# Ends the runs of a handle from ngs::start that are still going (a caller that fails while they
# run), and closes their pipes; their logs stay. Returns the number of processes that were still
# running (not ended: /proc/PID/stat present and its state not Z) and were signalled.
proc ngs::stop {pipes} {
    set n 0
    foreach p $pipes {
        set ch [lindex $p 0]
        foreach id [pid $ch] {
            if {[ngs::running $id] && ![catch {exec kill $id}]} { incr n }
        }
        catch {close $ch}
    }
    return $n
}

# Whether process ID is running: its /proc/ID/stat readable and its state (the field after the
# command name in parentheses) not Z (ended, not yet waited for).
proc ngs::running {id} {
    if {[catch {set f [open /proc/$id/stat r]; set t [read $f]; close $f}]} { return 0 }
    set r [string last ")" $t]
    if {$r < 0} { return 0 }
    return [expr {[lindex [string range $t [expr {$r + 1}] end] 0] ne "Z"}]
}

proc ngs::wait {pipes} {
    set errs {}; set logs {}
    foreach p $pipes {
        lassign $p ch deck logp
        fconfigure $ch -blocking 1
        set rc [catch {close $ch}]
        lappend logs $logp
        set bad [ngs::bad_lines $logp]
        if {$rc || [llength $bad]} {
            lappend errs "ngspice failed on [file tail $deck] (exit [expr {$rc ? {non-zero} : 0}]): [join [lrange $bad 0 4] { | }] (log $logp)"
        }
    }
    if {[llength $errs]} { error [join $errs "; "] }
    return $logs
}

# The lines of a log that ngspice marks as an error (a missing log is one).
proc ngs::bad_lines {log} {
    if {![file readable $log]} { return [list "no log $log"] }
    set f [open $log r]; set text [read $f]; close $f
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|\merror:|failed!|aborted|timestep too small|singular matrix} $line]} {
            lappend bad $line
        }
    }
    return $bad
}

# A decimal number that is finite: nan, inf, an overflow (1e400) and hex are refused
# (Tcl's `string is double` takes them all, and a NaN would then read as a 0 bit).
proc ngs::finite {v} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} { return 0 }
    return [expr {abs(double($v)) <= 1.7976931348623157e308}]
}

# Reads a wrdata table (first line: vector names, then one row of numbers a time step).
# Returns a dict: name -> list of values. Every name asked for must be present and every
# row complete and every value a finite decimal number (ngs::finite), or it is an error.
proc ngs::read_table {file names} {
    if {![file readable $file]} { error "ngspice: no output table $file" }
    set f [open $file r]
    set head [gets $f]
    set cols [regexp -all -inline {\S+} $head]
    set idx {}
    foreach n $names {
        set i [lsearch -exact $cols $n]
        if {$i < 0} { close $f; error "ngspice: column $n missing from $file (has: $cols)" }
        lappend idx $i
    }
    set ncol [llength $cols]
    foreach n $names { set data($n) {} }
    set row 1
    while {[gets $f line] >= 0} {
        incr row
        set vals [regexp -all -inline {\S+} $line]
        if {![llength $vals]} continue
        if {[llength $vals] != $ncol} { close $f; error "ngspice: row $row of $file has [llength $vals] fields, not $ncol" }
        foreach n $names i $idx {
            set v [lindex $vals $i]
            if {![ngs::finite $v]} { close $f; error "ngspice: row $row of $file: '$v' is not a finite number" }
            lappend data($n) $v
        }
    }
    close $f
    if {$row < 3} { error "ngspice: $file holds no data rows" }
    set out {}
    foreach n $names { dict set out $n $data($n) }
    return $out
}

# --- ngspice in pipe mode ----------------------------------------------------------------
# A search that decides each step from the decisions before it (a threshold by bisection)
# drives one ngspice (`ngspice -p DECK`) through its control language: stop, alter, resume.
# ARR is the fully qualified name of the caller's session array (for instance ::thr::sess);
# it holds ch (the pipe), mark (the last marker) and log (the session's log), and the caller
# may keep its own keys in it. Every command and every line ngspice answers goes to the log.

proc ngs::pipe_open {arr deck rundir} {
    upvar #0 $arr s
    ngs::prepare $rundir
    set here [pwd]
    cd $rundir
    set rc [catch {open [list | ngspice -p [file normalize $deck] 2>@1] r+} ch]
    cd $here
    if {$rc} { error "ngspice: could not start on $deck: $ch" }
    fconfigure $ch -buffering line -blocking 1
    set s(ch) $ch
    set s(mark) 0
    set s(log) [open [file join $rundir session.log] w]
    # a first command, which reads the deck's load
    ngs::pipe_cmd $arr {echo loaded}
}

# Sends the command lines CMDS and returns ngspice's output up to a marker echoed after
# them. A line that ngspice marks as an error (and an unknown vector, a singular matrix or a
# step too small), or the end of its output, is an error: the first such line is the error's
# message, and the rest of the command's output, up to its marker, is read into the log
# first, so that the session's next command reads only its own output.
proc ngs::pipe_cmd {arr cmds} {
    upvar #0 $arr s
    set ch $s(ch)
    incr s(mark)
    set m "@@mark$s(mark)@@"
    # A process that has ended takes no more input: the write's error (a broken pipe) is kept
    # and its output so far is read below, so that the error says that ngspice ended.
    set werr {}
    if {[catch {
        foreach c [split $cmds \n] { if {[string trim $c] ne ""} { puts $s(log) "> $c"; puts $ch $c } }
        puts $ch "echo $m"
        flush $ch
    } werr]} { puts $s(log) "(write failed: $werr)" }
    set out {}
    set err {}
    while 1 {
        if {[catch {gets $ch line} n] || $n < 0} {
            if {$err ne ""} { error "ngspice: $err (and ngspice ended)" }
            error "ngspice ended (output so far: [join [lrange $out end-5 end] { | }])"
        }
        puts $s(log) $line
        if {[string first $m $line] >= 0 && ![string match "*echo $m*" $line]} break
        lappend out $line
        if {$err eq "" && [regexp -nocase {^\s*(error|fatal)\M|\merror:|failed!|aborted|timestep too small|singular matrix|no such vector|undefined} $line]} {
            set err $line
        }
    }
    if {$err ne ""} { error "ngspice: $err" }
    return $out
}

# Ends the session: the command lines FINAL (for instance "rusage totcputime"), quit, the
# rest of its output into the log. Nothing to do when no session is open.
proc ngs::pipe_close {arr {final {}}} {
    upvar #0 $arr s
    if {![info exists s(ch)]} return
    catch { foreach c $final { puts $s(ch) $c }; puts $s(ch) quit; flush $s(ch) }
    catch { while {[gets $s(ch) line] >= 0} { puts $s(log) $line } }
    catch {close $s(ch)}
    catch {close $s(log)}
    unset s
}
