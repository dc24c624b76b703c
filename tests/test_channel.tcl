# test_channel.tcl: the channel ladder and its ac bench.
#   tclsh tests/test_channel.tcl
# Runs benches/channel_ac.sp through scripts/spice_run.tcl (run folders under build/tests/channel/).
# The specification says the route is "about 5 dB down at 1 GHz"; this test reads that as
# 5 dB +- 1 dB: it fails unless 4.0 <= loss_1ghz_db <= 6.0, and fails when the bench's output is
# missing or cannot be parsed. Also checked: the parser on good, missing and garbled text; the
# bench's S21 arithmetic on two stand-in routes with a known answer (a through connection, 0 dB,
# and a 40 ohm series resistor, 20 log10(3/2) = 3.52 dB: a lost factor of 2 would read 6.02 dB
# more); the committed route files against a fresh run of the generator; the generator's range
# check on the board length.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root scripts ngspice.tcl]
set work [file join $root build tests channel]
file delete -force $work
file mkdir $work

# Reads "name = number" lines; every name must be present once with a finite number.
proc parse_figures {text names} {
    set out {}
    foreach n $names {
        set hits [regexp -all -inline -line "^\\s*[string map {. \\.} $n]\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $hits] == 0} { error "figure $n missing" }
        if {[llength $hits] > 2} { error "figure $n printed more than once" }
        set v [lindex $hits 1]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "figure $n is not a number: '$v'"
        }
        dict set out $n $v
    }
    return $out
}

# Runs a copy of the bench deck whose route include points at ROUTEFILE; returns the output text.
proc run_bench {name routefile} {
    global root work
    set dir [file join $work $name]
    file mkdir [file join $dir deck] [file join $dir channel]
    file copy -force $routefile [file join $dir channel route_dq.spice]
    file copy -force [file join $root benches channel_ac.sp] [file join $dir deck channel_ac.sp]
    file copy -force [file join $root benches dram_model.spice] [file join $dir deck dram_model.spice]
    return [exec tclsh [file join $root scripts spice_run.tcl] [file join $dir deck channel_ac.sp] [file join $dir run] 2>@1]
}

set names {loss_1ghz_db loss_2ghz_db}

# ---- the parser -------------------------------------------------------------------------------
check "parser: good text" {parse_figures "x\nloss_1ghz_db = 4.5\nloss_2ghz_db = 11\n" $names} {loss_1ghz_db 4.5 loss_2ghz_db 11}
fails "parser: missing figure" {parse_figures "loss_1ghz_db = 4.5\n" $names} "*loss_2ghz_db missing*"
fails "parser: garbled figure" {parse_figures "loss_1ghz_db = 4.5x\nloss_2ghz_db = 11\n" $names} "*not a number*"
fails "parser: nan" {parse_figures "loss_1ghz_db = nan\nloss_2ghz_db = 11\n" $names} "*not a number*"
fails "parser: empty" {parse_figures "" $names} "*missing*"

# ---- known answers for the bench arithmetic ----------------------------------------------------
set f [open [file join $work through.spice] w]
puts $f ".subckt route_dq pad_a1 pad_v pad_a2 dram_a1 dram_v dram_a2 vddq vss"
puts $f "r1 pad_a1 dram_a1 1m\nr2 pad_v dram_v 1m\nr3 pad_a2 dram_a2 1m\n.ends route_dq"
close $f
set f [open [file join $work series40.spice] w]
puts $f ".subckt route_dq pad_a1 pad_v pad_a2 dram_a1 dram_v dram_a2 vddq vss"
puts $f "r1 pad_a1 dram_a1 40\nr2 pad_v dram_v 40\nr3 pad_a2 dram_a2 40\n.ends route_dq"
close $f
near "known: through connection is 0 dB" {
    dict get [parse_figures [run_bench through [file join $work through.spice]] $names] loss_1ghz_db
} 0.0 0.01
near "known: 40 ohm series is 3.52 dB" {
    dict get [parse_figures [run_bench series40 [file join $work series40.spice]] $names] loss_1ghz_db
} [expr {20 * log10(1.5)}] 0.01

# ---- the committed route files are what the generator writes ----------------------------------
set gdir [file join $work gen]
check "generator output matches the committed files" {
    exec tclsh [file join $root channel gen_channel.tcl] -outdir $gdir
    set same {}
    foreach n {route_dq.spice route_dqs.spice} {
        set a [open [file join $root channel $n]]; set ta [read $a]; close $a
        set b [open [file join $gdir $n]]; set tb [read $b]; close $b
        lappend same [expr {$ta eq $tb}]
    }
    set same
} {1 1}
fails "generator rejects an 88 mm board" {
    exec tclsh [file join $root channel gen_channel.tcl] -board_mm 88 -outdir $gdir
} "*89 to 91*"

# ---- the channel -------------------------------------------------------------------------------
set rc [catch {run_bench route [file join $root channel route_dq.spice]} out]
check "channel bench runs clean" {set rc} 0
set figs {}
check "channel bench prints its figures" {
    set figs [parse_figures $out $names]
    llength $figs
} 4
if {[dict size $figs]} {
    set l1 [dict get $figs loss_1ghz_db]
    puts "     loss_1ghz_db = $l1, loss_2ghz_db = [dict get $figs loss_2ghz_db]"
    check "loss at 1 GHz is 5 dB +- 1 dB (the specification's 'about 5 dB')" {
        expr {$l1 >= 4.0 && $l1 <= 6.0}
    } 1
}
check "sweep table covers 0.01 to 5 GHz" {
    set t [ngs::read_table [file join $work route run channel_ac.dat] {frequency s21db}]
    set fr [dict get $t frequency]
    list [expr {abs([lindex $fr 0] - 1e7) < 1}] [expr {abs([lindex $fr end] - 5e9) < 1e3}] [expr {[llength $fr] > 200}]
} {1 1 1}
done
