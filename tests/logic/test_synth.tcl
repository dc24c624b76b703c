# tests/logic/test_synth.tcl: synthesises all of rtl/ with yosys (read_slang, hierarchy -check -top rx_byte,
# proc, then checks) and fails on a latch, a multiply-driven net or an unknown module; the same check on small
# inputs with a known answer (tests/logic/cases/) shows that it finds each of them and fails when it cannot run.
#   tclsh tests/logic/test_synth.tcl      prints "N passed, N failed", exits 1 on a failure
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests harness.tcl]

# synth_problems FILES TOP ?PARAMS?: the problems yosys finds in the design, as a sorted list of
# {latch, logic loop, multiple drivers, unknown module}; an error when yosys cannot run or fails otherwise.
# A latch is a $dlatch (or $sr) cell after proc; read_slang turns an incomplete always_comb into a
# combinational loop instead, which check reports as a logic loop: both are latches to this test.
proc synth_problems {files top {params {}}} {
    global root
    if {[auto_execok yosys] eq ""} { error "yosys is not on PATH" }
    foreach f $files {
        if {![file readable $f]} { error "no such file: $f" }
    }
    set dir [file join $root build logic synth]
    file mkdir $dir
    set gopts ""
    foreach {k v} $params { append gopts " -G $k=$v" }
    set ys [file join $dir $top.ys]
    set log [file join $dir $top.log]
    set fh [open $ys w]
    puts $fh "read_slang [join $files { }] --top $top$gopts"
    puts $fh "hierarchy -check -top $top"
    puts $fh "proc"
    puts $fh "select -list t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr %u"
    puts $fh "tee -o [file join $dir $top.latches] select -count t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr %u"
    puts $fh "check"
    close $fh
    file delete -force $log
    set rc [catch {exec yosys -q -l $log -s $ys 2>@1} out]
    if {![file exists $log]} { error "yosys wrote no log: $out" }
    set fh [open $log r]; set text [read $fh]; close $fh
    set found {}
    if {[regexp -nocase {unknown module|is not part of the design|module .* not found} $text]} {
        lappend found "unknown module"
    }
    if {$rc != 0 && $found eq ""} { error "yosys failed: [string range $out 0 400]" }
    if {$rc == 0} {
        if {![regexp {(\d+) objects} $text -> nlatch]} { error "no latch count in the yosys log" }
        if {$nlatch > 0} { lappend found latch }
        if {[regexp {found logic loop} $text]} { lappend found "logic loop" }
        if {[regexp {multiple conflicting drivers} $text]} { lappend found "multiple drivers" }
        if {![regexp {Found and reported (\d+) problems} $text -> nprob]} { error "no check result in the yosys log" }
        if {$nprob > 0 && $found eq ""} { error "check found $nprob problems of another kind" }
    }
    return [lsort $found]
}

set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set cases [file join $root tests logic cases]

check "rtl/ as rx_byte: no latch, no multiple driver, no unknown module" {synth_problems $rtl rx_byte} {}
check "rtl/ as rx_byte with H1_BITS = H2_BITS = 5 (the default is 6)" {synth_problems $rtl rx_byte {H1_BITS 5 H2_BITS 5}} {}
check "known answer: a clean design" {synth_problems [list $cases/good_small.sv] good_small} {}
check "known answer: an incomplete always_comb" {synth_problems [list $cases/bad_latch.sv] bad_latch} {{logic loop}}
check "known answer: always @* and always_latch latches" {
    set f [file join $root build logic synth l2.sv]
    set fh [open $f w]
    puts $fh "module l2 (input logic en, input logic d, output logic q);\n  always @* if (en) q = d;\nendmodule"
    close $fh
    synth_problems [list $f] l2
} {latch}
check "known answer: two drivers" {synth_problems [list $cases/bad_multidrive.sv] bad_multidrive} {{multiple drivers}}
check "known answer: an unknown module" {synth_problems [list $cases/bad_unknown.sv] bad_unknown} {{unknown module}}
fails "a missing file fails" {synth_problems [list $cases/no_such_file.sv] x} "no such file*"
fails "a syntax error fails" {
    set f [file join $root build logic synth garbled.sv]
    set fh [open $f w]; puts $fh "module garbled (input a; endmodule"; close $fh
    synth_problems [list $f] garbled
} "yosys failed*"
done
