# lane.tcl: the lane bench. One DQ bit and the strobe path on transistors, PRBS7 at
# 2 Gb/s from the DRAM bench model through the channel ladder, bits compared at the
# deserialiser's outputs.
#
#   tclsh benches/lane.tcl          (from the project's root; signoff runs it so)
#
# It reads the corner from signoff: $SIGNOFF_HEADER (models, temperature, vdd, vddq),
# $SIGNOFF_NETLIST (the leaf cells), $SIGNOFF_DIR (its run folder), $SIGNOFF_VDDQ.
# Plain decks written here, each run by ngspice in a folder of its own under $SIGNOFF_DIR:
#   1. pulse (pulse/): the whole lane with one 1 among 0s, taps at code 0; gives the pulse
#      response at the summing node (cursor time at the middle of its half-height width,
#      p0 to p3 there and one, two, three UI later) and, from it, the h1 and h2
#      codes. Until the logic exists these codes come from this run, and the trims stay
#      at code 0. Beside it, the strobe table's coarse pass (strobe_coarse/): the strobe
#      path alone (route, odt40 x2, dqs_rx, dqs_dly, bias_gen) at every eighth delay code,
#      the time of the clke rising edge at each.
#   2. strobe_fine/: every code within four of the best coarse code; the strobe code
#      picked puts the clke edge (plus the slicer's aperture) on the pulse's cursor.
#   3. prbs0/ to prbs2/: the whole lane, PRBS7 on the victim, other seeds on the two
#      neighbours, the strobe forwarded edge-aligned; the run is cut into three segments
#      simulated side by side (see lane::prbs_deck), each with 40 settling bits and 86
#      bits compared at the deserialiser's outputs, 258 in all.
# Prints: errors, bits, inner_eye_mv, energy_pj_per_bit (and lines with no '=' that
# say what it found). On any ngspice error, missing file or unparsed line it prints no
# figure and exits 1.

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts lanemeas.tcl]
source [file join $root scripts prbs.tcl]

namespace eval lane {
    # The bit period, the DRAM's edges, and the run's framing.
    variable ui 500e-12
    variable tr 60e-12
    variable t0 2e-9            ;# start of bit 0 at the DRAM
    variable settle 40          ;# bits let settle before any is compared
    variable ncompare 254       ;# bits compared at least (the row asks 254)
    variable latmin 4           ;# latency window searched, in bits
    variable latmax 60
    # Seeds of the PRBS7 streams: victim and the two neighbours.
    variable seed_v 0x01
    variable seed_a1 0x55
    variable seed_a2 0x2A
    # VREF = VDDQ x (0.600 + 0.0045 x code); code 31 is 0.887 V at 1.2 V.
    variable vref_code 31
    # Tap steps used to turn the pulse response into codes (design values of the
    # blocks, schematic, typical corner; see circuits/tap_dac.spice and
    # circuits/dfe_core.spice): the h2 step at the summing node and the h1 step
    # referred to the slicer input, in volts a code.
    variable lsb_h2 2.5e-3
    variable lsb_h1 7.2e-3
    # Where in the clock edge the StrongARM takes its sample: the summing voltage is
    # read, and the strobe is aimed, this long after the 50% crossing of the clock at
    # the slicers. Measured (schematic, typical corner, 2026-12-19) with
    # benches/blocks/dfe_core_aperture_tb.sp: a full-swing step at the summing nodes is
    # seen when it crosses zero up to 30 to 35 ps (falling) or 38 to 43 ps (rising) after
    # the edge; 37 ps is the middle.
    variable aperture 37e-12
}

proc lane::fail {msg} {
    puts stderr "lane: $msg"
    exit 1
}

proc lane::env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { lane::fail "\$$name is not set (run the lane through signoff)" }
    return $env($name)
}

proc lane::fmt {x} { return [format %.6g $x] }

# A PWL source line from a list of time-value pairs.
proc lane::pwl_line {name node pts} {
    set body {}
    foreach {t v} $pts { lappend body "[lane::fmt $t] [lane::fmt $v]" }
    return "$name $node 0 PWL([join $body { }])"
}

# Static CMOS control: a bench source through 1 kohm.
proc lane::ctl {name node level} {
    return "v$name ${node}_s 0 [expr {$level ? {{vdd}} : 0}]\nr$name ${node}_s $node 1k"
}

proc lane::bits_of {code n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($code >> $i) & 1}] }
    return $out
}

# The deck's fixed part: header, cells, levels above, channel, DRAM, supplies, bias.
proc lane::deck_head {title} {
    variable ::root
    set h [lane::env SIGNOFF_HEADER]
    set n [lane::env SIGNOFF_NETLIST]
    foreach f [list $h $n] { if {![file readable $f]} { lane::fail "missing file $f" } }
    set lines [list "* $title (written by benches/lane.tcl; corner [lane::env SIGNOFF_CORNER])"]
    lappend lines ".include $h" ".include $n"
    foreach f {circuits/dq_bit.spice circuits/dqs_path.spice channel/route_dq.spice channel/route_dqs.spice benches/dram_model.spice} {
        set p [file join $::root $f]
        if {![file readable $p]} { lane::fail "missing file $f" }
        lappend lines ".include $p"
    }
    return $lines
}

# The strobe path with its sources; DQS edge-aligned with bit 0 at t0.
proc lane::strobe_src {nbits} {
    variable ui; variable tr; variable t0
    set vq [lane::env SIGNOFF_VDDQ]
    set pt [strobe_pwl $nbits $ui $tr 0 $vq $t0]
    set pc [strobe_pwl $nbits $ui $tr $vq 0 $t0]
    set l {}
    lappend l [lane::pwl_line vdqst sdt $pt] [lane::pwl_line vdqsc sdc $pc]
    lappend l "xdrvt drv_t sdt vddq_dram 0 dram_pod" "xdrvc drv_c sdc vddq_dram 0 dram_pod"
    lappend l "xchs dqs_t dqs_c drv_t drv_c vddq_dram 0 route_dqs"
    return $l
}

proc lane::supplies {} {
    return [list \
        "vvdd_dq vdd_dq 0 {vdd}" "vvdd_dqs vdd_dqs 0 {vdd}" "vvddq_io vddq_io 0 {vddq}" \
        "vvddq_odt vddq_odt 0 {vddq}" "vvddq_dram vddq_dram 0 {vddq}" \
        "* reference current: 20 uA with 1 Mohm beside it (docs/blocks.md)" \
        "iiref 0 iref 20u" "riref iref 0 1meg"]
}

# DCODE is the strobe delay code, or "param": then bit i of the code is the parameter
# sdv$i (volts), for the strobe table's alterparam steps.
proc lane::dqs_inst {dcode} {
    set l {}
    if {$dcode eq "param"} {
        for {set i 0} {$i < 6} {incr i} { lappend l "vd$i sd${i}_s 0 {sdv$i}" "rd$i sd${i}_s sd$i 1k" }
        lappend l ".param [join [lmap i {0 1 2 3 4 5} {set x sdv$i=0}] { }]"
    } else {
        set d [lane::bits_of $dcode 6]
        for {set i 0} {$i < 6} {incr i} { lappend l [lane::ctl d$i sd$i [lindex $d $i]] }
    }
    lappend l [lane::ctl odten odt_en 1]
    lappend l "xdqs dqs_t dqs_c sd0 sd1 sd2 sd3 sd4 sd5 odt_en iref clke clko ib_gm ib_h1 ib_h2 ib_trim ib_core vdd_dqs vddq_odt 0 dqs_path"
    return $l
}

# The DQ bit with its controls, the victim's and the neighbours' DRAM drivers and route.
proc lane::dq_inst {vbits a1bits a2bits h1 h2} {
    variable ui; variable tr; variable t0; variable vref_code
    set vq [lane::env SIGNOFF_VDDQ]
    set l {}
    lappend l [lane::pwl_line vdv sdv [nrz_pwl $vbits $ui $tr 0 $vq $t0]]
    lappend l [lane::pwl_line vda1 sda1 [nrz_pwl $a1bits $ui $tr 0 $vq $t0]]
    lappend l [lane::pwl_line vda2 sda2 [nrz_pwl $a2bits $ui $tr 0 $vq $t0]]
    lappend l "xdrvv drv_v sdv vddq_dram 0 dram_pod" "xdrva1 drv_a1 sda1 vddq_dram 0 dram_pod" "xdrva2 drv_a2 sda2 vddq_dram 0 dram_pod"
    lappend l "xch pad_a1 pad pad_a2 drv_a1 drv_v drv_a2 vddq_dram 0 route_dq"
    lappend l "* the neighbours' pads end in 40 ohm to VDDQ at the controller (bench)"
    lappend l "rta1 pad_a1 vddq_dram 40" "rta2 pad_a2 vddq_dram 40"
    lappend l "* VREF from its 6-bit code, through 200 ohm, with 2 pF of bench decoupling"
    lappend l "vvref vref_s 0 {vddq*(0.600+0.0045*$vref_code)}" "rvref vref_s vref 200" "cvref vref 0 2p"
    set c1 [lane::bits_of $h1 5]; set c2 [lane::bits_of $h2 5]
    for {set i 0} {$i < 5} {incr i} {
        lappend l [lane::ctl h1c$i h1c$i [lindex $c1 $i]] [lane::ctl h2c$i h2c$i [lindex $c2 $i]]
    }
    set tports {}
    foreach k {0 1 2 3} {
        lappend l [lane::ctl t${k}s t${k}s 0]
        lappend tports t${k}s
        for {set i 0} {$i < 5} {incr i} { lappend l [lane::ctl t${k}c$i t${k}c$i 0]; lappend tports t${k}c$i }
    }
    foreach {n v} {wr_d 0 wr_oe 0 wr_seg0 1 wr_seg1 1 fsel 0 fval 0} { lappend l [lane::ctl $n $n $v] }
    lappend l "vrstb rstb_s 0 PWL(0 0 [lane::fmt [expr {$t0 + 4e-9}]] 0 [lane::fmt [expr {$t0 + 4.1e-9}]] {vdd})" "rrstb rstb_s rstb 1k"
    lappend l "xdq pad vref clke clko h1c0 h1c1 h1c2 h1c3 h1c4 h2c0 h2c1 h2c2 h2c3 h2c4 [join $tports { }] odt_en wr_d wr_oe wr_seg0 wr_seg1 fsel fval rstb dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wclk ib_gm ib_h1 ib_h2 ib_trim ib_core vdd_dq vddq_io vddq_odt 0 dq_bit"
    lappend l "* the logic's inputs load the word outputs: about 5 fF each"
    foreach q {dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wclk} { lappend l "cl_$q $q 0 5f" }
    return $l
}

proc lane::write {file lines} {
    set f [open $file w]; puts $f [join $lines \n]; close $f
}

# Steps: output at the simulator's own time points (no .option interp: in ngspice 45,
# interp with a largest step above the output step wrote rows with wrong times), a
# largest internal step of 10 ps. On the pulse deck with every block on transistors this
# ran in 110 CPU s against 342 s at 2 ps, within 0.7 mV rms (6.6 mV at the worst edge)
# of the summing voltage and 2.1 ps of the clock edges (design notes).
proc lane::control {tstop tstep vecs table} {
    return [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [lane::fmt $tstep] [lane::fmt $tstop] 0 10e-12" "wrdata $table [join $vecs { }]" ".endc" ".end"]
}

# --- 1. strobe: time of the clke rising edge for the delay codes asked --------------
# The deck steps through CODES by alterparam inside one run; its table gives, for each code,
# the delay of the clke rising edge from the DQS rising edge of bit 8 at the DRAM (only
# its value modulo the 1 ns clock period is used). The run is 12 UI long: at the slow
# corner the first clke edge at the high codes comes over 3 ns after the first DQS edge,
# and an 8 UI run (measuring after bit 4) ended before it at codes 56 and 63.
proc lane::strobe_deck {dir codes tag} {
    variable ui; variable t0
    set lines [lane::deck_head "lane strobe table"]
    lappend lines {*}[lane::supplies] {*}[lane::strobe_src 16]
    # The strobe path's load stands in for the DQ bit's clock inputs: 60 fF of MIM on
    # each clock (estimate; the pulse run's edge at code 0 corrects for the difference).
    lappend lines {*}[lane::dqs_inst param]
    lappend lines "xclde clke 0 cap_cmim w=6.3u l=6.3u" "xcldo clko 0 cap_cmim w=6.3u l=6.3u"
    # a dummy DQ bias load: the bias outputs end in diodes in the DQ bit; here in rppd
    foreach b {ib_gm ib_h1 ib_h2 ib_trim ib_core} { lappend lines "xrl_$b $b 0 0 rppd w=1u l=20u b=0 m=1" }
    set ctl [list ".control" "set num_threads=1"]
    foreach code $codes {
        set d [lane::bits_of $code 6]
        # each code from a fresh operating point: alterparam, then reset (at the fast
        # corner, code 48's operating point started from code 40's last time point failed
        # to converge)
        for {set i 0} {$i < 6} {incr i} { lappend ctl "alterparam sdv$i = [expr {[lindex $d $i] ? [lane::env SIGNOFF_VDD] : 0}]" }
        lappend ctl "reset"
        lappend ctl "tran 5p [lane::fmt [expr {$t0 + 12 * $ui}]] 0 10p"
        # the clke rising edge after the DQS rising edge of bit 8 at the DRAM
        lappend ctl "meas tran tc$code when v(clke)=[expr {[lane::env SIGNOFF_VDD] / 2.0}] rise=1 from=[lane::fmt [expr {$t0 + 8 * $ui}]]"
        lappend ctl "echo strobe_code $code \$&tc$code"
    }
    lappend ctl ".endc" ".end"
    lappend lines {*}$ctl
    set run [file join $dir strobe_$tag]
    file mkdir $run
    set deck [file join $run strobe_$tag.sp]
    lane::write $deck $lines
    return [list $deck $run strobe_$tag.log]
}

proc lane::strobe_parse {log codes} {
    variable ui; variable t0
    set f [open $log r]; set text [read $f]; close $f
    set out {}
    foreach code $codes {
        if {![regexp -line "^strobe_code $code (\\S+)\\s*\$" $text -> t] || ![string is double -strict $t]} {
            lane::fail "strobe table: no clke edge for code $code (see $log)"
        }
        dict set out $code [expr {$t - ($t0 + 8 * $ui)}]
    }
    return $out
}

# The codes of the coarse pass: every eighth code and the last.
variable lane::coarse {0 8 16 24 32 40 48 56 63}

# The code whose clke edge, corrected by CORR, lies nearest TARGET modulo the clock period:
# TAB holds the coarse pass; every code within four of its best is then run (on a
# straight line the best code lies within four, half a coarse step, of the nearest coarse
# code; a bent line can put it further, and the bench prints how far off its aim it is).
proc lane::strobe_pick {dir tab target corr0} {
    set corr [lane::wrap [expr {$corr0 - [dict get $tab 0]}]]
    lassign [lane::nearest $tab $target $corr] c
    set fine {}
    foreach k [lane::_range [expr {max(0, $c - 4)}] [expr {min(63, $c + 4)}]] { if {![dict exists $tab $k]} { lappend fine $k } }
    if {[llength $fine]} {
        set job [lane::strobe_deck $dir $fine fine]
        set log [lindex [ngs::run_parallel [list $job]] 0]
        set tab [dict merge $tab [lane::strobe_parse $log $fine]]
    }
    lassign [lane::nearest $tab $target $corr] c dd
    return [list $c $dd $tab $corr]
}

proc lane::nearest {tab target corr} {
    set best {}; set bestd {}
    foreach c [lsort -integer [dict keys $tab]] {
        set dd [expr {abs([lane::wrap [expr {[dict get $tab $c] + $corr - $target}]])}]
        if {$bestd eq "" || $dd < $bestd} { set best $c; set bestd $dd }
    }
    return [list $best $bestd]
}

proc lane::_range {a b} { set r {}; for {set i $a} {$i <= $b} {incr i} { lappend r $i }; return $r }

# --- 2. pulse: the front end's pulse response ---------------------------------------
# One 1 at bit 24 among 0s, taps at code 0, the strobe at code DCODE; 32 bits in all, the
# last 8 after the 1 (its cursor and three post-cursors lie within 3 ns of it).
variable lane::pulse_nb 32
variable lane::pulse_kb 24

proc lane::pulse_deck {dir dcode} {
    variable ui; variable t0; variable pulse_nb; variable pulse_kb
    set nb $pulse_nb
    set vbits [lrepeat $nb 0]; lset vbits $pulse_kb 1
    set quiet [lrepeat $nb 0]
    set lines [lane::deck_head "lane pulse response"]
    lappend lines {*}[lane::supplies] {*}[lane::strobe_src $nb] {*}[lane::dqs_inst $dcode] {*}[lane::dq_inst $vbits $quiet $quiet 0 0]
    set run [file join $dir pulse]
    set table [file join $run pulse.txt]
    set tstop [expr {$t0 + $nb * $ui}]
    lappend lines {*}[lane::control $tstop 5e-12 {v(xdq.sump) v(xdq.sumn) v(clke)} $table]
    file mkdir $run
    set deck [file join $run pulse.sp]
    lane::write $deck $lines
    return [list $deck $run pulse.log]
}

# Returns: cursor time from the bit's start at the DRAM, p0 to p3 (differential, at the
# summing node), and the delay of the clke edge before the cursor from its DQS edge.
proc lane::pulse_measure {dir} {
    variable ui; variable t0; variable pulse_kb
    set d [ngs::read_table [file join $dir pulse pulse.txt] {time v(xdq.sump) v(xdq.sumn) v(clke)}]
    set t [dict get $d time]
    set vd [lmap a [dict get $d v(xdq.sump)] b [dict get $d v(xdq.sumn)] {expr {$a - $b}}]
    set tbit [expr {$t0 + $pulse_kb * $ui}]
    # base: eight UI (four clock periods) earlier, in the run of 0s. The cursor is the
    # middle of the pulse's half-height width, not its peak: the pulse rises in two steps
    # about 150 ps apart (seen in the eye at the typical corner; a reflection, as the two
    # 15 mm rank branches are about 200 ps there and back), so its peak comes late in the
    # eye: aimed at the peak, the typical corner's eye crossed zero 400 ps before and
    # 100 ps after its sampling point.
    lassign [meas::pulse $t $vd $tbit $ui 3 [expr {8 * $ui}] 3e-9 centre] tc p0 p1 p2 p3
    # the clke rising edge nearest before the cursor at this strobe code, for the
    # difference between the strobe table's load and the DQ bit's
    set edges [meas::crossings $t [dict get $d v(clke)] [expr {[lane::env SIGNOFF_VDD] / 2.0}] rise]
    set k [lsearch -real -sorted -bisect $edges $tc]
    if {$k < 0} { lane::fail "pulse run: no clke edge before the cursor" }
    set ek [lindex $edges $k]
    # delay of that edge from the DQS edge at the DRAM that starts its even bit
    set m [expr {round(floor(($ek - $t0) / (2 * $ui)))}]
    set edelay [expr {$ek - ($t0 + 2 * $m * $ui)}]
    return [list [expr {$tc - $tbit}] $p0 $p1 $p2 $p3 $edelay]
}

# --- 3. prbs ------------------------------------------------------------------------
# The PRBS run is cut into NSEG segments simulated side by side, one ngspice each. The
# three streams (victim and neighbours) are each one long PRBS7 stream; segment k sends
# the stream's bits from position k x SEGBITS on, starting from power-up: its first 40
# bits, which settle the lane, are the very bits that precede its compared bits in the
# stream, so each compared bit follows the same bits as in one long run (the circuit's
# state after 40 bits from power-up is taken as settled, as in one long run). Segment k
# compares its bits 40 to 40 + SEGBITS - 1 (stream positions 40 + k x SEGBITS on), and
# runs TAIL bits more so that they come out of the deserialiser. SEGBITS is even, so a
# stream bit meets the same half-rate phase in every segment.
variable lane::nseg 3
variable lane::segbits 86       ;# 3 x 86 = 258 bits compared, at least the 254 asked
# TAIL covers a latency up to 24 bits and a word; a longer latency leaves compared bits
# unread, and the bits figure then falls short of 258.
variable lane::tail 32

proc lane::prbs_deck {dir k dcode h1 h2} {
    variable ui; variable t0; variable settle; variable segbits; variable tail
    variable seed_v; variable seed_a1; variable seed_a2
    set nb [expr {$settle + $segbits + $tail}]
    set o [expr {$k * $segbits}]
    set n [expr {$o + $nb}]
    set vbits [lrange [prbs7_bits $seed_v $n] $o end]
    set a1 [lrange [prbs7_bits $seed_a1 $n] $o end]
    set a2 [lrange [prbs7_bits $seed_a2 $n] $o end]
    set lines [lane::deck_head "lane PRBS7 at 2 Gb/s, segment $k (stream bits $o to [expr {$n - 1}])"]
    lappend lines {*}[lane::supplies] {*}[lane::strobe_src $nb] {*}[lane::dqs_inst $dcode] {*}[lane::dq_inst $vbits $a1 $a2 $h1 $h2]
    set run [file join $dir prbs$k]
    file mkdir $run
    lappend lines {*}[lane::control [expr {$t0 + $nb * $ui}] 5e-12 [lane::prbs_vecs] [file join $run prbs.txt]]
    set deck [file join $run prbs.sp]
    lane::write $deck $lines
    return [list [list $deck $run prbs.log] $vbits]
}

proc lane::prbs_vecs {} {
    return {v(xdq.sump) v(xdq.sumn) v(clke) v(clko) v(wclk) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) i(vvdd_dq) i(vvdd_dqs) i(vvddq_io)}
}

# One segment's figures: errors, bits compared, latency, the differential slicer input
# at each compared bit's sampling edge (bits 40 to 40 + SEGBITS - 1, in order), and
# the read power over those bits.
proc lane::prbs_measure {dir k vbits delta} {
    variable ui; variable t0; variable settle; variable segbits; variable latmin; variable latmax
    variable aperture
    set stop [expr {$settle + $segbits}]
    set d [ngs::read_table [file join $dir prbs$k prbs.txt] [linsert [lane::prbs_vecs] 0 time]]
    set t [dict get $d time]
    set half [expr {[lane::env SIGNOFF_VDD] / 2.0}]

    # bits at the deserialiser's outputs against those sent
    set q {}
    foreach i {0 1 2 3 4 5 6 7} { lappend q [dict get $d v(dq$i)] }
    set words [meas::word_bits $t [dict get $d v(wclk)] $q $half]
    # words from the third after reset (the divider and the registers have filled)
    set trst [expr {$t0 + 4.1e-9}]
    set rx {}; set first {}
    foreach w $words {
        lassign $w tw bits
        if {$tw < $trst + 8e-9} continue
        if {$first eq ""} { set first [expr {int(floor(($tw - $t0) / $ui))}] }
        lappend rx {*}$bits
    }
    if {$first eq ""} { lane::fail "prbs segment $k: no word after reset" }
    lassign [meas::align $vbits $rx $latmin $latmax $first $settle $stop] errors nbits lat

    # the differential slicer input at each sampling edge of a compared bit
    set te [lsort -real [concat [meas::crossings $t [dict get $d v(clke)] $half rise] [meas::crossings $t [dict get $d v(clko)] $half rise]]]
    set ts {}; set idx {}
    foreach e $te {
        set x [expr {$e + $aperture}]
        set n [expr {round(($x - $t0 - $delta) / $ui)}]
        if {$n < $settle || $n >= $stop || $x > [lindex $t end]} continue
        lappend ts $x; lappend idx $n
    }
    if {$idx ne [lane::_range $settle [expr {$stop - 1}]]} {
        lane::fail "prbs segment $k: the sampling edges do not fall one a compared bit ([llength $idx] edges for $segbits bits)"
    }
    set vd [lmap a [dict get $d v(xdq.sump)] b [dict get $d v(xdq.sumn)] {expr {$a - $b}}]
    set vs [meas::at $t $vd $ts]

    # read power: the DQ bit (core and write driver supplies) and the strobe path,
    # termination excluded (its vddq pin has a source of its own), over the compared bits
    set ta [expr {$t0 + $settle * $ui}]
    set tb [expr {$t0 + $stop * $ui}]
    if {$tb > [lindex $t end]} { lane::fail "prbs segment $k: the run ends before its compared bits do" }
    set vdd [lane::env SIGNOFF_VDD]; set vddq [lane::env SIGNOFF_VDDQ]
    set p 0.0
    foreach {src v} [list i(vvdd_dq) $vdd i(vvdd_dqs) $vdd i(vvddq_io) $vddq] {
        set p [expr {$p - $v * [meas::average $t [dict get $d $src] $ta $tb]}]
    }
    return [list $errors $nbits $lat $ts $vs $p]
}

# Returns: errors, bits, latency, inner eye, the eyes after a 0 and after a 1, energy a
# bit, read power.
proc lane::prbs {dir dcode h1 h2 delta} {
    variable ui; variable settle; variable nseg; variable segbits; variable seed_v
    set jobs {}; set streams {}
    for {set k 0} {$k < $nseg} {incr k} {
        lassign [lane::prbs_deck $dir $k $dcode $h1 $h2] job vbits
        lappend jobs $job; lappend streams $vbits
    }
    ngs::run_parallel $jobs
    set errors 0; set nbits 0; set lats {}; set ts {}; set vs {}; set ps {}; set segs {}
    for {set k 0} {$k < $nseg} {incr k} {
        lassign [lane::prbs_measure $dir $k [lindex $streams $k] $delta] e n lat tk vk p
        incr errors $e; incr nbits $n; lappend lats $lat; lappend ps $p
        lappend ts {*}$tk; lappend vs {*}$vk; lappend segs {*}[lrepeat [llength $tk] $k]
    }
    if {[llength [lsort -unique $lats]] != 1} { lane::fail "prbs: the segments found different latencies ($lats bits)" }
    # conditioned inner eye over the compared bits of all segments, which are stream
    # positions 40 to 40 + NSEG x SEGBITS - 1 in order; each sample's previous bit is the
    # stream's bit before it
    set stream [prbs7_bits $seed_v [expr {$settle + $nseg * $segbits}]]
    set bits [lrange $stream [expr {$settle - 1}] end]
    lassign [meas::inner_eye [linsert $vs 0 0.0] $bits 1] eye eye0 eye1
    set p [expr {[tcl::mathop::+ {*}$ps] / $nseg}]
    # the eye's samples, for the plot (scripts/plot_eye.py)
    set f [open [file join $dir eye_samples.txt] w]
    puts $f "# written by benches/lane.tcl: time_s vdiff_V bit prev_bit segment (time within the segment's run, prbsK/prbs.txt)"
    foreach x $ts v $vs b [lrange $bits 1 end] pb [lrange $bits 0 end-1] k $segs { puts $f "$x $v $b $pb $k" }
    close $f
    return [list $errors $nbits [lindex $lats 0] $eye $eye0 $eye1 [expr {$p * $ui}] $p]
}

proc lane::wrap {x} {
    variable ui
    set p [expr {2 * $ui}]
    set y [expr {fmod($x, $p)}]
    if {$y >= $ui} { set y [expr {$y - $p}] }
    if {$y < -$ui} { set y [expr {$y + $p}] }
    return $y
}

proc lane::clamp_code {x n} { return [expr {max(0, min((1 << $n) - 1, int(round($x))))}] }

proc lane::main {} {
    variable ui; variable aperture; variable lsb_h1; variable lsb_h2; variable coarse
    variable latmin; variable latmax; variable nseg; variable segbits
    variable ncompare
    set dir [lane::env SIGNOFF_DIR]
    file mkdir $dir
    if {$nseg * $segbits < $ncompare} { lane::fail "the segments compare [expr {$nseg * $segbits}] bits, fewer than $ncompare" }
    if {$segbits % 2} { lane::fail "segbits must be even" }
    set rc [catch {
        # the pulse run and the strobe table's coarse pass side by side
        set logs [ngs::run_parallel [list [lane::pulse_deck $dir 0] [lane::strobe_deck $dir $coarse coarse]]]
        lassign [lane::pulse_measure $dir] delta p0 p1 p2 p3 edelay0
        set tab [lane::strobe_parse [lindex $logs 1] $coarse]
        # aim the clke edge (plus the slicer's aperture) at the cursor; the strobe
        # table's clock load differs from the DQ bit's, so it is corrected at code 0
        set target [expr {$delta - $aperture}]
        lassign [lane::strobe_pick $dir $tab $target $edelay0] best bestd table corr
        set h1 [lane::clamp_code [expr {$p1 / 2.0 / $lsb_h1}] 5]
        set h2 [lane::clamp_code [expr {$p2 / 2.0 / $lsb_h2}] 5]
        puts "lane: strobe delay [format %.1f [expr {[dict get $table 0] * 1e12}]] ps at code 0, [format %.1f [expr {[dict get $table 63] * 1e12}]] ps at code 63 (strobe table, this corner; [dict size $table] codes run)"
        puts "lane: pulse response at the summing node: cursor [format %.1f [expr {$delta * 1e12}]] ps after the bit leaves the DRAM, p0 [format %.1f [expr {$p0 * 1e3}]] mV, p1 [format %.1f [expr {$p1 * 1e3}]] mV, p2 [format %.1f [expr {$p2 * 1e3}]] mV, p3 [format %.1f [expr {$p3 * 1e3}]] mV"
        puts "lane: codes from the pulse run: strobe $best (aim off by [format %.1f [expr {$bestd * 1e12}]] ps), h1 $h1, h2 $h2; trims at 0"
        lassign [lane::prbs $dir $best $h1 $h2 $delta] errors nbits lat eye eye0 eye1 epb p
        puts "lane: $nseg segments of $segbits compared bits; latency $lat bits in each (window $latmin to $latmax); conditioned eye [format %.1f [expr {$eye0 * 1e3}]] mV after a 0, [format %.1f [expr {$eye1 * 1e3}]] mV after a 1; read power [format %.2f [expr {$p * 1e3}]] mW"
    } msg]
    if {$rc} { lane::fail $msg }
    puts "errors = $errors"
    puts "bits = $nbits"
    puts "inner_eye_mv = [format %.2f [expr {$eye * 1e3}]]"
    puts "energy_pj_per_bit = [format %.3f [expr {$epb * 1e12}]]"
}

lane::main
