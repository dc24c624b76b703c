# tests/logic/test_synth.tcl: the logic's static checks, each also run on small inputs with a known answer
# (tests/logic/cases/) to show that it finds what it looks for and fails when it cannot run:
#   1. yosys (read_slang, hierarchy -check -top rx_byte, proc, then checks) on all of rtl/: fails on a latch, a
#      multiply-driven net or an unknown module;
#   2. yosys's full `synth -top rx_byte` of rtl/ (read_slang built in, no plugin), then `check -assert`, and the
#      flip-flops it keeps (more than the margin scan's 1,216 of row storage alone); and the clock plan in the
#      netlist (docs/blocks.md, "Clocking and reset"): the flip-flops by clock edge and asynchronous clear (the
#      census): only clk125's rising edge and the eight wclks' falling edges clock anything; on each wclk 256
#      memory bits, 29 write-side flip-flops cleared by its reset synchroniser's output (the pair flag, the low
#      byte, the binary and Gray write pointers, the read pointer's two synchroniser stages, the overflow flag:
#      30, less the Gray pointer's top bit, which equals the binary one's and which yosys merges) and the
#      synchroniser's two, cleared by rstb_w; on clk125 only rst_n's synchroniser (two) has an asynchronous
#      clear; a gearbox with its write side on wclk's rising edge must show in the census;
#   3. the Verilator lint of rtl/ (`verilator --lint-only -Wall`, top rx_byte, at H1_BITS = H2_BITS = 6 and 5) with
#      the waivers of tests/logic/lint_waivers.vlt: three findings, each waived on its file and message (prbs7_chk's
#      unconnected generator state; tap_train's 2-bit index into a 5-bit window and the window's unread oldest
#      flag); without the waivers it reads exactly those three.
# A missing file, a syntax error or a tool that is not on PATH is an error, never a pass.
#   tclsh tests/logic/test_synth.tcl      prints "N passed, N failed", exits 1 on a failure
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests harness.tcl]

# inputs_ready TOOL FILES: an error unless TOOL is on PATH and every one of FILES is readable; returns the
# folder the runs write in (build/logic/synth)
proc inputs_ready {tool files} {
    global root
    if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    foreach f $files {
        if {![file readable $f]} { error "no such file: $f" }
    }
    set dir [file join $root build logic synth]
    file mkdir $dir
    return $dir
}

# synth_problems FILES TOP ?PARAMS?: the problems yosys finds in the design, as a sorted list of
# {latch, logic loop, multiple drivers, unknown module}; an error when yosys cannot run or fails otherwise.
# A latch is a $dlatch (or $sr) cell after proc; read_slang turns an incomplete always_comb into a
# combinational loop instead, which check reports as a logic loop: both are latches to this test.
proc synth_problems {files top {params {}}} {
    set dir [inputs_ready yosys $files]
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

# 1. the checks after proc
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

# synth_full FILES TOP ?NETLIST?: yosys's full synth of TOP, then check -assert; returns the number of flip-flops
# kept (and writes the netlist, write_verilog -noattr, to NETLIST when given). An error when a file is missing,
# yosys is not on PATH, or yosys fails (check -assert finding a problem among them).
proc synth_full {files top {netlist ""}} {
    set dir [inputs_ready yosys $files]
    set ys [file join $dir $top.full.ys]
    set log [file join $dir $top.full.log]
    set nff [file join $dir $top.full.ff]
    file delete -force $log $nff
    if {$netlist ne ""} { file delete -force $netlist }
    set fh [open $ys w]
    puts $fh "read_slang [join $files { }] --top $top"
    puts $fh "hierarchy -check -top $top"
    puts $fh "synth -top $top"
    puts $fh "check -assert"
    puts $fh "tee -q -o $nff select -count t:\$_*DFF*"
    if {$netlist ne ""} { puts $fh "write_verilog -noattr $netlist" }
    close $fh
    if {[catch {exec yosys -q -l $log -s $ys 2>@1} out]} {
        set why ""
        if {[file exists $log]} {
            set fh [open $log r]; set text [read $fh]; close $fh
            regexp {Found and reported (\d+) problems} $text -> n
            if {[info exists n]} { set why " (check found $n problems)" }
        }
        error "yosys synth failed$why: [string range $out 0 300]"
    }
    if {![file exists $nff]} { error "yosys wrote no flip-flop count" }
    set fh [open $nff r]; set text [read $fh]; close $fh
    if {![regexp {(\d+) objects} $text -> n]} { error "no flip-flop count in yosys's output: $text" }
    return $n
}

# lint FILES TOP ?WAIVE? ?PARAMS?: the Verilator lint (-Wall) of TOP, with the waiver file when WAIVE is 1; the
# sorted list of the warning kinds it reports ({} when clean). An error when a file is missing, verilator is not
# on PATH, or verilator reports an error (a syntax error, a missing module) rather than warnings alone.
proc lint {files top {waive 1} {params {}}} {
    global root
    set vlt [file join $root tests logic lint_waivers.vlt]
    set args [list --lint-only -Wall --top-module $top]
    if {$waive} { lappend files $vlt }
    inputs_ready verilator $files
    foreach {k v} $params { lappend args -G$k=$v }
    set rc [catch {exec verilator {*}$args {*}$files 2>@1} out]
    set kinds {}
    foreach line [split $out \n] {
        if {[regexp {^%Warning-([A-Z0-9_]+):} $line -> k]} { lappend kinds $k }
    }
    set errors [regexp -all -line {^%Error(?!: Exiting due to \d+ warning)} $out]
    if {$errors > 0 || ($rc != 0 && $kinds eq {})} { error "verilator failed: [string range $out 0 300]" }
    if {$rc == 0 && $kinds ne {}} { error "verilator reported warnings and passed: [string range $out 0 300]" }
    return [lsort -unique $kinds]
}

# census NETLIST: the flip-flops of a netlist written by yosys (write_verilog -noattr: one always block a flip-flop)
# by their clock edge and asynchronous clear, a dict {"EDGE CLOCK ?EDGE CLEAR?" count} with the nets' names as
# written (backslashes and spaces dropped); an error when the file is missing or holds no flip-flop
proc census {netlist} {
    if {![file readable $netlist]} { error "no such file: $netlist" }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*always @\((.*)\)\s*$} $line -> sens]} continue
        set key [lmap e [split $sens ,] { string map {"\\" "" " " ""} [string trim $e] }]
        set key [lmap e $key { regsub {^(posedge|negedge)} $e {\1 } }]
        dict incr out [join $key " / "]
    }
    if {[dict size $out] == 0} { error "no flip-flop in $netlist" }
    return $out
}
# the census less clk125's plain flip-flops (their number follows the engines), sorted by key
proc census_planned {c} {
    set out {}
    foreach k [lsort [dict keys $c]] {
        if {$k ne "posedge clk125"} { lappend out $k [dict get $c $k] }
    }
    return $out
}
set want [dict create "posedge clk125 / negedge rst_n" 2]
foreach p {0 1 2 3 4 5 6 7} {
    dict set want "negedge wclk\[$p\]" 256
    dict set want "negedge wclk\[$p\] / negedge g_pin\[$p\].u_gb.wrs\[1\]" 29
    dict set want "negedge wclk\[$p\] / negedge rstb_w" 2
}
set want_census [census_planned $want]

# 2. the full synthesis
set netlist [file join $root build logic synth rx_byte.net.v]
check "rtl/ as rx_byte: full synth and check -assert, more than 1216 flip-flops kept" {
    expr {[synth_full $rtl rx_byte $netlist] > 1216}
} 1
check "rtl/ as rx_byte: the clock plan's census (clk125 rising, the eight wclks falling, the asynchronous clears)" {
    census_planned [census $netlist]
} $want_census
check "rtl/ as rx_byte: clk125's rising edge clocks the rest" {
    expr {[dict get [census $netlist] "posedge clk125"] > 1216}
} 1
check "known answer: the census of two clocks (two falling-edge flip-flops cleared, one rising)" {
    synth_full [list $cases/two_clocks.sv] two_clocks [file join $root build logic synth two_clocks.net.v]
    census [file join $root build logic synth two_clocks.net.v]
} [dict create "negedge wclk / negedge arst_n" 2 "posedge clk" 1]
check "known answer: gearbox alone, its q captured on the rising edge instead, shows rising wclk flip-flops" {
    set dir [file join $root build logic synth rising]
    file delete -force $dir
    file mkdir $dir
    set fh [open [file join $root rtl gearbox.sv] r]; set text [read $fh]; close $fh
    if {[string first "negedge wclk" $text] < 0} { error "gearbox.sv has no negedge wclk" }
    set fh [open [file join $dir gearbox.sv] w]
    puts -nonewline $fh [string map {"negedge wclk" "posedge wclk"} $text]
    close $fh
    synth_full [list [file join $dir gearbox.sv]] gearbox [file join $dir gearbox.net.v]
    lsort [dict keys [census [file join $dir gearbox.net.v]]]
} {{posedge clk125} {posedge wclk} {posedge wclk / negedge wrs[1]} {posedge wclk / negedge wrst_src_n}}
fails "the census: a missing netlist fails" {census [file join $root build logic synth no_such.net.v]} "no such file*"
check "known answer: a clean flip-flop and mux synthesises to one flip-flop" {
    synth_full [list $cases/good_small.sv] good_small
} 1
fails "known answer: two drivers fail check -assert" {synth_full [list $cases/bad_multidrive.sv] bad_multidrive} \
    "yosys synth failed (check found *"
fails "known answer: an unknown module fails the full synthesis" {synth_full [list $cases/bad_unknown.sv] bad_unknown} \
    "yosys synth failed*"
set rtl_less [lsearch -all -inline -not $rtl */margin_scan.sv]
fails "rtl/ less margin_scan.sv: the full synthesis fails" {synth_full $rtl_less rx_byte} "yosys synth failed*"
fails "the full synthesis: a missing file fails" {synth_full [concat $rtl [list $cases/no_such_file.sv]] rx_byte} \
    "no such file*"

# 3. the Verilator lint
check "rtl/ as rx_byte: Verilator -Wall clean with the three waivers" {lint $rtl rx_byte} {}
check "rtl/ as rx_byte with H1_BITS = H2_BITS = 5: Verilator -Wall clean with the waivers" {
    lint $rtl rx_byte 1 {H1_BITS 5 H2_BITS 5}
} {}
check "rtl/ without the waivers: exactly the three waived kinds" {lint $rtl rx_byte 0} \
    {PINCONNECTEMPTY UNUSEDSIGNAL WIDTHEXPAND}
check "known answer: a clean design lints clean" {lint [list $cases/good_small.sv] good_small} {}
check "known answer: an unread signal and a cut width, the waivers on" {lint [list $cases/bad_lint.sv] bad_lint} \
    {UNUSEDSIGNAL WIDTHTRUNC}
fails "rtl/ less margin_scan.sv: the lint fails" {lint $rtl_less rx_byte} "verilator failed*"
fails "the lint: a missing file fails" {lint [concat $rtl [list $cases/no_such_file.sv]] rx_byte} "no such file*"
fails "the lint: an unknown module fails" {lint [list $cases/bad_unknown.sv] bad_unknown} "verilator failed*"
fails "the lint: a syntax error fails" {
    set f [file join $root build logic synth garbled.sv]
    set fh [open $f w]; puts $fh "module garbled (input a; endmodule"; close $fh
    lint [list $f] garbled
} "verilator failed*"
done
