# lanecalc.tcl: the lane bench's arithmetic, apart from the waveform measurements
# (scripts/lanemeas.tcl). Product code with its own tests (tests/test_lanecalc.tcl).
# Every proc raises an error on input it cannot judge; none returns a default in place
# of a figure.
#   lanecalc::edge_bit TE APERTURE T0 DELTA UI the bit that a sampling edge at TE takes
#   lanecalc::sample_times EDGES APERTURE T0 DELTA UI FIRST STOP   one sampling time per bit FIRST..STOP-1
#   lanecalc::word_bases CLKE WCLK APERTURE T0 DELTA UI DEPTH GAP PARITY  the bit that q0 of each word holds
#   lanecalc::read_power T CURRENTS VOLTS TA TB  power drawn from the supplies named
#   lanecalc::transitions V A1 A2 POSITIONS    count of each (victim, neighbour 1, neighbour 2) edge combination
#   lanecalc::shift_distance A V POSITIONS SHIFTS  fewest bits in which A differs from V shifted by any of SHIFTS
#   lanecalc::stat_cpu TEXT TICKS              CPU seconds of a process and its reaped children, from /proc/PID/stat
#   lanecalc::cpu_now FILE                     the same read from FILE (/proc/self/stat), or "" where it can't be read
#   lanecalc::cpu_known X ...                  1 when every X is a number (a CPU reading), else 0
#   lanecalc::strobe_plan CODES FIRST WINDOW SETTLE PERIOD  when one run sets and reads each strobe code
#   lanecalc::strobe_delay TA TB TREAD PERIOD TOL  a code's delay, its edge checked against the one a period before
namespace eval lanecalc {}

proc lanecalc::_num {who args} {
    foreach x $args {
        if {![string is double -strict $x]} { error "lanecalc: $who: '$x' is not a number" }
    }
}

# A clock edge at TE samples the summing node at TE + APERTURE; bit n leaves the DRAM at
# T0 + n UI and its cursor reaches the summing node DELTA later. So the edge takes the
# bit whose cursor lies nearest its sampling instant.
proc lanecalc::edge_bit {te aperture t0 delta ui} {
    lanecalc::_num edge_bit $te $aperture $t0 $delta $ui
    if {$ui <= 0} { error "lanecalc: edge_bit: the UI must be positive" }
    return [expr {int(round(($te + $aperture - $t0 - $delta) / $ui))}]
}

# EDGES: the rising edges of clke and clko, in any order. Returns {times bits}: the
# sampling instants (edge + APERTURE) of the bits FIRST .. STOP - 1, in order, one each;
# any other count is an error (an edge missing, or two on one bit).
proc lanecalc::sample_times {edges aperture t0 delta ui first stop} {
    set ts {}; set idx {}
    foreach e [lsort -real $edges] {
        set n [lanecalc::edge_bit $e $aperture $t0 $delta $ui]
        if {$n < $first || $n >= $stop} continue
        lappend ts [expr {$e + $aperture}]; lappend idx $n
    }
    set want {}
    for {set i $first} {$i < $stop} {incr i} { lappend want $i }
    if {$idx ne $want} {
        error "lanecalc: the sampling edges do not fall one a bit on bits $first to [expr {$stop - 1}] ([llength $idx] edges for [llength $want] bits)"
    }
    return [list $ts $idx]
}

# The deserialiser's pipeline (docs/blocks.md, timing; circuits/deser28.spice): the word
# clock's rising edge that follows clke edge T loads, in q0 .. q7, the even decision of
# the clke edge DEPTH periods before T (DEPTH = 5), the odd one after it, and so on to
# the odd decision of the clko edge 1.5 periods before T. CLKE: clke rising edges (sorted);
# WCLK: word clock rising edges (sorted). Each word clock edge must follow its clke edge
# by GAP = {lo hi} (seconds; the deserialiser's clke-to-wclk delay, 0.30 to 0.57 ns over
# the corners, lies well inside 0.1 to 0.9 ns), else which clke edge it follows is not
# clear. Returns a list of {twclk n0}: n0 is the bit in q0, by lanecalc::edge_bit of the
# clke edge that sampled it; its parity must be PARITY, the logic's bit slip modulo 2 (0:
# clke samples the even bits; 1: the strobe is one UI off, clke samples the odd bits and
# the logic's gearbox slips its words by one bit), else the lane and the logic disagree
# on which UI the strobe samples. Words whose q0 edge lies before the first clke edge
# are left out; the rest must follow each other 8 bits apart.
proc lanecalc::word_bases {clke wclk aperture t0 delta ui depth gap parity} {
    lassign $gap lo hi
    lanecalc::_num word_bases $lo $hi
    if {$parity ni {0 1}} { error "lanecalc: word_bases: parity '$parity' is not 0 or 1" }
    if {[llength $clke] < $depth + 2} { error "lanecalc: word_bases: only [llength $clke] clke edges" }
    if {![llength $wclk]} { error "lanecalc: word_bases: no word clock edge" }
    set out {}
    foreach tw $wclk {
        set k [expr {[lsearch -real -sorted -bisect $clke $tw]}]
        if {$k < 0} continue
        if {[lindex $clke $k] == $tw} { incr k -1 }
        if {$k < 0} continue
        set d [expr {$tw - [lindex $clke $k]}]
        if {$d < $lo || $d > $hi} {
            error "lanecalc: word clock edge at $tw comes [format %.1f [expr {$d * 1e12}]] ps after its clke edge, outside [expr {$lo * 1e12}] to [expr {$hi * 1e12}] ps"
        }
        set k0 [expr {$k - $depth}]
        if {$k0 < 0} continue
        set n0 [lanecalc::edge_bit [lindex $clke $k0] $aperture $t0 $delta $ui]
        if {$n0 % 2 != $parity} {
            set want [expr {$parity ? "odd" : "even"}]; set got [expr {$n0 % 2 ? "odd" : "even"}]
            error "lanecalc: the clke edge at [lindex $clke $k0] takes bit $n0, an $got bit, where the logic's bit slip says $want"
        }
        if {[llength $out] && $n0 != [lindex $out end 1] + 8} {
            error "lanecalc: words do not follow 8 bits apart (bit [lindex $out end 1], then $n0)"
        }
        lappend out [list $tw $n0]
    }
    if {![llength $out]} { error "lanecalc: word_bases: no word after $depth clke edges" }
    return $out
}

# Power drawn from supply sources: CURRENTS a dict name -> waveform of the current
# through the source (ngspice's i(vname): positive from its + node through it to its
# - node, so a supply that delivers power shows a negative current), VOLTS a dict name ->
# the source's voltage. Returns the sum of -V x (average current over TA .. TB), watts.
proc lanecalc::read_power {t currents volts ta tb} {
    if {![dict size $volts]} { error "lanecalc: read_power: no supply named" }
    set p 0.0
    dict for {name v} $volts {
        if {![dict exists $currents $name]} { error "lanecalc: read_power: no current for $name" }
        lanecalc::_num read_power $v
        set p [expr {$p - $v * [meas::average $t [dict get $currents $name] $ta $tb]}]
    }
    return $p
}

# V, A1, A2: bit streams (the victim's and its two neighbours'), POSITIONS: the bits n
# whose boundary (between bit n - 1 and bit n) counts. Returns a dict of the eight
# combinations where all three switch at once, as r/f for victim, neighbour 1,
# neighbour 2 (rrr rrf rfr rff frr frf ffr fff), each with its count (0 when it never
# occurs).
proc lanecalc::transitions {v a1 a2 positions} {
    set out {}
    foreach a {r f} { foreach b {r f} { foreach c {r f} { dict set out $a$b$c 0 } } }
    foreach n $positions {
        if {$n < 1 || $n >= [llength $v] || $n >= [llength $a1] || $n >= [llength $a2]} {
            error "lanecalc: transitions: boundary $n outside the streams"
        }
        set key {}
        foreach s [list $v $a1 $a2] {
            set p [lindex $s [expr {$n - 1}]]; set q [lindex $s $n]
            if {$p ni {0 1} || $q ni {0 1}} { error "lanecalc: transitions: bit '$p' or '$q' is not 0 or 1" }
            if {$p == $q} { set key {}; break }
            append key [expr {$q ? "r" : "f"}]
        }
        if {$key ne ""} { dict incr out $key }
    }
    return $out
}

# Fewest bits, over the shifts S in SHIFTS, in which A(n) differs from V(n - S) for n in
# POSITIONS (every n - S must lie in V). Returns {distance shift}.
proc lanecalc::shift_distance {a v positions shifts} {
    if {![llength $positions] || ![llength $shifts]} { error "lanecalc: shift_distance: nothing to compare" }
    set best {}
    foreach s $shifts {
        set d 0
        foreach n $positions {
            set m [expr {$n - $s}]
            if {$m < 0 || $m >= [llength $v] || $n >= [llength $a]} { error "lanecalc: shift_distance: bit $n, shift $s outside the streams" }
            if {[lindex $a $n] != [lindex $v $m]} { incr d }
        }
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $s] }
    }
    return $best
}

# TEXT: a line of /proc/PID/stat (Linux, proc(5)); TICKS: clock ticks a second (getconf
# CLK_TCK). Returns the CPU seconds of the process and of its children that it has waited
# for (utime + stime + cutime + cstime, fields 14 to 17). The command name, field 2, stands
# in parentheses and may itself hold spaces or parentheses, so the fields are counted from
# the last ')'.
proc lanecalc::stat_cpu {text ticks} {
    if {![string is integer -strict $ticks] || $ticks <= 0} { error "lanecalc: stat_cpu: clock ticks '$ticks' is not a positive integer" }
    set e [string last ")" $text]
    if {$e < 0} { error "lanecalc: stat_cpu: no command name in '$text'" }
    set f [regexp -all -inline {\S+} [string range $text [expr {$e + 1}] end]]
    # after ')': field 3 (state) is index 0, so fields 14 to 17 are indices 11 to 14
    if {[llength $f] < 15} { error "lanecalc: stat_cpu: [llength $f] fields after the command name, fewer than 15" }
    set sum 0
    foreach x [lrange $f 11 14] {
        if {![string is integer -strict $x] || $x < 0} { error "lanecalc: stat_cpu: '$x' is not a tick count" }
        incr sum $x
    }
    return [expr {$sum / double($ticks)}]
}

# The CPU seconds of this process and of its reaped children, from FILE (/proc/self/stat) and
# getconf CLK_TCK, or "" where either can't be read or parsed (a machine without /proc). For cost
# lines in a bench's log, never a figure: a caller prints a reading only when it has one
# (lanecalc::cpu_known) and goes on without it.
proc lanecalc::cpu_now {file} {
    if {[catch {
        set f [open $file r]; set text [read $f]; close $f
        lanecalc::stat_cpu $text [string trim [exec getconf CLK_TCK]]
    } r]} { return "" }
    return $r
}

# 1 when every argument is a number (CPU readings that can be printed), else 0.
proc lanecalc::cpu_known {args} {
    foreach x $args { if {![string is double -strict $x]} { return 0 } }
    return 1
}

# The strobe table in one transient: the delay code steps through CODES. The first is held from time 0 and read at
# FIRST; code j (j >= 1) is set at FIRST + j WINDOW - SETTLE and read at FIRST + j WINDOW. Reading a code at T takes
# the first clke rising edge after T, and checks it against the first after T - PERIOD (lanecalc::strobe_delay): so
# a code must be set more than a PERIOD before its reading (SETTLE > PERIOD: its check edge too comes after the
# change), and the next code must change after this code's reading edge, which comes within a PERIOD of its reading
# time (WINDOW - SETTLE > PERIOD). WINDOW is a whole number of periods, so that every reading time lies on a DQS
# rising edge when FIRST does. Returns a list of {code tset tread}, tset 0 for the first code.
proc lanecalc::strobe_plan {codes first window settle period} {
    lanecalc::_num strobe_plan $first $window $settle $period
    if {![llength $codes]} { error "lanecalc: strobe_plan: no code" }
    foreach c $codes { if {![string is integer -strict $c] || $c < 0 || $c > 63} { error "lanecalc: strobe_plan: code '$c' is not 0..63" } }
    if {$period <= 0 || $first <= $period} { error "lanecalc: strobe_plan: the period must be positive and the first reading more than a period from time 0" }
    if {!($settle > $period)} { error "lanecalc: strobe_plan: a code set [expr {$settle * 1e9}] ns before its reading, not more than a period: its check edge would come before the change" }
    if {!($window - $settle > $period)} { error "lanecalc: strobe_plan: the next code would change within a period of a reading (window [expr {$window * 1e9}] ns, settle [expr {$settle * 1e9}] ns)" }
    set n [expr {$window / $period}]
    if {abs($n - round($n)) > 1e-6} { error "lanecalc: strobe_plan: the window is not a whole number of periods" }
    set out {}
    set j 0
    foreach c $codes {
        set tr [expr {$first + $j * $window}]
        lappend out [list $c [expr {$j ? $tr - $settle : 0.0}] $tr]
        incr j
    }
    return $out
}

# A code's delay from its reading time TREAD: TB, the first clke rising edge after TREAD, less TREAD; TA, the first
# after TREAD - PERIOD, must give the same delay within TOL (modulo the period: the two edges a period apart), or
# the code had not settled: an error.
proc lanecalc::strobe_delay {ta tb tread period tol} {
    lanecalc::_num strobe_delay $ta $tb $tread $period $tol
    set da [expr {$ta - ($tread - $period)}]
    set db [expr {$tb - $tread}]
    foreach d [list $da $db] { if {$d <= 0 || $d > $period} { error "lanecalc: strobe_delay: an edge [expr {$d * 1e12}] ps after its reading time is not the first after it" } }
    set x [expr {fmod($db - $da + 1.5 * $period, $period) - 0.5 * $period}]
    if {abs($x) > $tol} {
        error "lanecalc: strobe_delay: the edge read at [expr {$tread * 1e9}] ns is [format %.2f [expr {$x * 1e12}]] ps from the one a period before (at most [expr {$tol * 1e12}] ps): not settled"
    }
    return $db
}
