# test_lane_streams.tcl: the lane bench's streams and framing (benches/lane.tcl, read as a
# library: nothing is simulated).
#   tclsh tests/test_lane_streams.tcl
# The victim's PRBS7 and the neighbours' streams must make the worst crosstalk happen:
# within the compared bits, all eight combinations of the victim and both neighbours
# switching at one bit boundary; and no neighbour may equal a shift of the victim within
# the latency check's reach.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root
set ::lane_library 1
source [file join $root benches lane.tcl]

set pos [lane::compared_positions]
check "254 compared bits, stream positions 40 to 293" {list [llength $pos] [lindex $pos 0] [lindex $pos end]} {254 40 293}
check "the run compares the row's 254 bits" {tcl::mathop::+ {*}$lane::segbits} 254
check "every segment starts at an even stream position" {lmap o [lane::offsets] {expr {$o % 2}}} [lrepeat [llength $lane::segbits] 0]
check "segments, if any, follow one another" {
    set save $lane::segbits; set lane::segbits {128 126}
    set r [lane::offsets]; set lane::segbits $save; set r
} {0 128}

lassign [lane::streams 400] v a1 a2
check "victim is PRBS7 from seed 0x01" {expr {$v eq [prbs7_bits 0x01 400]}} 1
set tr [lanecalc::transitions $v $a1 $a2 $pos]
foreach k {rrr rrf rfr rff frr frf ffr fff} {
    check "combination $k (victim, neighbour 1, neighbour 2) occurs in the compared bits" {expr {[dict get $tr $k] >= 1}} 1
}
# by hand from the first compared boundaries, to tie the counts to the streams: the count of
# boundaries where all three switch equals the sum of the eight
check "the eight counts add up to the boundaries where all three switch" {
    set n 0
    foreach i $pos {
        if {[lindex $v $i] != [lindex $v [expr {$i - 1}]] && [lindex $a1 $i] != [lindex $a1 [expr {$i - 1}]] && [lindex $a2 $i] != [lindex $a2 [expr {$i - 1}]]} { incr n }
    }
    expr {$n == [tcl::mathop::+ {*}[dict values $tr]]}
} 1
# the old seeds 0x55 and 0x2A of PRBS7 missed combinations (they are the victim shifted by 13
# and 14 bits): the check must see that
check "PRBS7 neighbours (seeds 0x55, 0x2A) miss combinations" {
    set t [lanecalc::transitions $v [prbs7_bits 0x55 400] [prbs7_bits 0x2A 400] $pos]
    expr {[tcl::mathfunc::min {*}[dict values $t]] == 0}
} 1

# no neighbour equals a shift of the victim within the latency check's reach: every shift
# from -80 to 40 bits (the pipeline's latency lies near 12, the check looks 16 either way)
# differs in at least a quarter of the compared bits
set shifts {}
for {set s -80} {$s <= 40} {incr s} { lappend shifts $s }
foreach a [list $a1 $a2] name {1 2} {
    check "neighbour $name is no shift of the victim" {expr {[lindex [lanecalc::shift_distance $a $v $pos $shifts] 0] >= 254 / 4}} 1
}
check "the neighbours are no shift of each other" {expr {[lindex [lanecalc::shift_distance $a1 $a2 $pos $shifts] 0] >= 254 / 4}} 1
check "the old PRBS7 neighbour is the victim delayed by 13 bits" {lanecalc::shift_distance [prbs7_bits 0x55 400] $v $pos $shifts} {0 13}
check "the bench's own check passes" {dict size [lane::check_streams]} 8

# the tail covers the pipeline: a cursor 1 ns after the bit leaves the DRAM gives
# 2 x DEPTH + 8 + ceil(1.9 ns / 0.5 ns) + 1 = 25 bits with the pipeline's DEPTH of 6
check "pipeline depth" {set lane::depth} 6
check "tail for a 1 ns cursor delay" {lane::tail 1e-9} 25
check "tail grows with the cursor delay" {expr {[lane::tail 2e-9] - [lane::tail 1e-9]}} 2
# the preamble: data start after NPRE toggles of the strobe
check "first data bit after the preamble" {expr {abs($lane::t0 - ($lane::tstart + 2 * $lane::npre * $lane::ui)) < 1e-18}} 1
check "the deserialiser's reset is released inside the preamble" {expr {$lane::trst > $lane::tstart && $lane::trst < $lane::t0}} 1
# the strobe table's one run (lane::strobe_plan, lane::dqs_inst with a schedule, lane::strobe_parse)
set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_CORNER) typ_1p20V_25C
set pl [lane::strobe_plan $lane::coarse]
check "strobe table: one reading a code" {llength $pl} 9
near "strobe table: the first reading 7 ns after bit 8 (21 ns)" {lindex $pl 0 2} 21e-9 1e-18
near "strobe table: code 63 read last, at 77 ns" {lindex $pl end 2} 77e-9 1e-18
check "strobe table: every reading on a DQS rising edge (t0 + whole periods)" {lsort -unique [lmap x $pl {expr {round(([lindex $x 2] - $lane::t0) / 1e-10) % 10}}]} 0
set l [lane::dqs_inst {{0 0} {8 15.5e-9} {16 22.5e-9}}]
check "strobe schedule: bit 3 (code 8) up at 15.5 ns, down at 22.5 ns" {lindex $l [lsearch -glob $l "vd3 *"]} "vd3 sd3_s 0 PWL(0 0 1.55e-08 0 1.555e-08 1.2 2.25e-08 1.2 2.255e-08 0)"
check "strobe schedule: bit 4 (code 16) only from 22.5 ns" {lindex $l [lsearch -glob $l "vd4 *"]} "vd4 sd4_s 0 PWL(0 0 1.55e-08 0 1.555e-08 0 2.25e-08 0 2.255e-08 1.2)"
check "strobe schedule: a plain code stays a static source" {lindex [lane::dqs_inst 8] 3} "vd3 sd3_s 0 {vdd}\nrd3 sd3_s sd3 1k"
check "the strobe path carries the byte's other seven DQ bits (the corner's equivalent)" {lrange [lane::dqs_inst 8] end-1 end} {{xclbe clke 0 cap_cmim w=8.0u l=8.0u m=7} {xclbo clko 0 cap_cmim w=8.0u l=8.0u m=7}}
set tl [file join $root build tests strobe_parse]
file mkdir $tl
proc strobe_log {lines} {
    global tl
    set f [open [file join $tl strobe.log] w]; puts $f [join $lines \n]; close $f
    return [file join $tl strobe.log]
}
set good [lmap c {0 8} {set x "strobe_code $c [expr {370e-12 + $c * 15e-12}] [expr {370.1e-12 + $c * 15e-12}]"}]
set tab [lane::strobe_parse [strobe_log $good] {0 8}]
near "strobe parse: code 0's delay (the later edge)" {dict get $tab 0} 370.1e-12 1e-17
near "strobe parse: code 8's delay" {dict get $tab 8} 490.1e-12 1e-17
fails "strobe parse: a code not settled (0.8 ps a period)" {lane::strobe_parse [strobe_log [list [lindex $good 0] "strobe_code 8 490e-12 490.8e-12"]] {0 8}} "*not settled*"
fails "strobe parse: a code missing" {lane::strobe_parse [strobe_log [lrange $good 0 0]] {0 8}} "*no clke edges for code 8*"
fails "strobe parse: a garbled delay" {lane::strobe_parse [strobe_log [list [lindex $good 0] "strobe_code 8 nan 490e-12"]] {0 8}} "*no clke edges for code 8*"
done
