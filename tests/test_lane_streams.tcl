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
done
