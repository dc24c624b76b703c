# lane.tcl: the lane bench and the model bench, one script. One DQ bit and the strobe path
# on transistors, PRBS7 at 2 Gb/s from the DRAM bench model through the channel ladder, bits
# compared at the deserialiser's outputs, with the codes that the byte-lane logic found on
# the model fitted at the same corner.
#
#   tclsh benches/lane.tcl          the lane bench (from the project's root; signoff runs it so)
#   tclsh benches/lane.tcl model    the model bench: its first part alone
#
# It reads the corner from signoff: $SIGNOFF_HEADER (models, temperature, vdd, vddq),
# $SIGNOFF_NETLIST (the leaf cells), $SIGNOFF_DIR (its run folder), $SIGNOFF_VDDQ.
# Every deck is a read burst: the strobe toggles for a preamble of NPRE clock periods
# (8, 8 ns) before the first data bit, as a DDR5 read's DQS preamble does, so that the
# strobe path has settled when the first data bit arrives (lane::npre). Plain decks
# written here, each run by ngspice (one thread) in a folder of its own under $SIGNOFF_DIR:
#   1. The model (both benches): the strobe table (strobe_coarse/: the strobe path alone,
#      route, odt40 x2, dqs_rx, dqs_dly, bias_gen, the byte's eight DQ bits' clock inputs as
#      their MIM equivalent, in one run that steps the delay code through every eighth code
#      and 63, the time of the clke rising edge at each), then
#      the block simulations of scripts/modelbench.tcl (decks A and K, the threshold
#      session). The model (model/fitbench.py) is fitted to them, params.json; the model
#      bench prints its statistical eye and stops there. The lane prints each part's CPU
#      time (lane::cpu).
#   2. Training (lane): the byte-lane logic (rtl/, in Icarus under cocotb,
#      benches/train_pin.py) trains one pin, its board the lane's 90 mm, with eight pins
#      of that corner's model in the loop: taps, then offset calibration, then the margin
#      scan's VREF and strobe; its codes (h1, h2, the four trims, VREF, strobe) are the
#      lane's. No code comes from a transistor run.
#   3. The model's conditioned eye for the bits the lane sends at those codes, and where its
#      cursor lies (model/lanecmp.py); the cursor places the lane's bits in time.
#   4. prbs0/: the whole lane, PRBS7 on the victim, PRBS9 and PRBS11 on the two
#      neighbours, the strobe forwarded edge-aligned; one run (one segment, lane::segbits)
#      of 40 settling bits and 254 bits compared at the deserialiser's outputs, at the
#      latency that the pipeline gives (lane::depth), not one searched for.
# Prints (lane): errors, bits, inner_eye_mv, model_error_pct (the model's conditioned eye
# against the lane's, |model - lane| / lane in percent, same codes and bits),
# energy_pj_per_bit; (model): stateye_width_ui, stateye_height_mv; and lines with no '='
# that say what it found. On any ngspice error, missing file, unparsed line or non-finite
# value it prints no figure and exits 1.
#
# Library use: with ::lane_library set before `source benches/lane.tcl`, the procs are
# defined and nothing runs (tests/test_lane_streams.tcl).

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts lanemeas.tcl]
source [file join $root scripts prbs.tcl]
source [file join $root scripts lanecalc.tcl]
source [file join $root scripts modelbench.tcl]
# the DQ bit's clock-input equivalent (strobe::load_sides); its main does not run when sourced
source [file join $root benches strobe.tcl]

namespace eval lane {
    # The bit period and the DRAM's edges. TR is the bench source's PWL ramp, 60 ps from
    # 0 to 100 % (48 ps from 10 to 90 %), linear, starting at the bit boundary (the
    # specification's 60 ps edges, read as 0 to 100 %); the edge at the DRAM pin is
    # slower, as the 34 ohm driver charges the route's 1 pF of pin capacitance.
    variable ui 500e-12
    variable tr 60e-12
    # The run's framing: the strobe starts toggling at TSTART (the supplies and bias have
    # come up from the operating point at time 0), NPRE clock periods (toggles, each a
    # rise and a fall, two UI) of preamble, then bit 0 of the data at T0. During the
    # preamble the data rest at their first bit's level. The deserialiser's reset is
    # released 4 ns after TSTART, inside the preamble.
    # Eight toggles: the clke edge moves 44 to 47 ps between the first toggle and the
    # second, then creeps (code 0 and code 63, typical corner, schematic, 2026-12-19): it
    # is 2.2 to 2.5 ps from its settled value after 4 toggles and 0.7 ps after 8.
    variable tstart 2e-9
    variable npre 8
    variable t0 [expr {$tstart + 2 * $npre * $ui}]
    variable trst [expr {$tstart + 4e-9}]
    variable settle 40          ;# bits let settle before any is compared
    variable ncompare 254       ;# bits compared at least (the row asks 254)
    # The pipeline's latency (docs/blocks.md, timing; circuits/deser28.spice): the word
    # clock edge that follows clke edge T holds, in q0, the even bit that the clke edge
    # DEPTH = 6 periods before T sampled (the slicer in its clock's high phase, then
    # unroll_mux's latch, transparent in the next half period; deser28 takes de at that
    # latch's opening one period after the bit's own half period, then a1 to a4, one
    # clock period each, read by the word register on the wclk edge 0.30 to 0.57 ns
    # after T; it was 5 before unroll_mux's latches moved to the half period after their
    # slicers' evaluation, design notes). WGAP:
    # where the wclk edge must lie after its clke edge for that edge to be clear. The
    # errors are counted at that latency alone (a window of zero); the latencies within
    # LATCHECK bits of it (two words either way) must give at least a quarter of their
    # bits more errors (meas::align), or the bench fails.
    variable depth 6
    variable wgap {0.1e-9 0.9e-9}
    variable latcheck 16
    # The streams: PRBS7 on the victim, PRBS9 and PRBS11 on the two neighbours: other
    # polynomials, so no neighbour repeats the victim's pattern at any shift, and over
    # the compared bits all eight combinations of victim, neighbour 1 and neighbour 2
    # switching at one bit boundary occur (lane::check_streams; tests/test_lane_streams.tcl).
    variable stream_v  {7 0x01}
    variable stream_a1 {9 0x1FF}
    variable stream_a2 {11 0x2AA}
    # VREF = VDDQ x (0.600 + 0.0045 x code), its code the logic's.
    # The lane's pin: its route is channel/route_dq.spice, 90 mm of board (channel/rlgc.txt);
    # the logic trains pin TRAIN_PIN of the byte's model with that pin's board set to 90 mm.
    variable board_mm 90.0
    variable train_pin 3
    variable train_seed 1
    # Where in the clock edge the StrongARM takes its sample: the summing voltage is
    # read, and the strobe is aimed, this long after the 50% crossing of the clock at
    # the slicers. Measured (schematic, typical corner, 2026-12-19) with
    # benches/blocks/dfe_core_aperture_tb.sp: a full-swing step at the summing nodes is
    # seen when it crosses zero up to 30 to 35 ps (falling) or 38 to 43 ps (rising) after
    # the edge; 37 ps is the middle.
    # (mb::aperture: the model bench's deck K reads the summing nodes at the same instant)
    variable aperture $mb::aperture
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

# CPU seconds so far of this script and of every run it has waited for (ngspice, the fit,
# the training with its Icarus): lane::stat_file, /proc/self/stat (lanecalc::cpu_now). For the
# log of the parts' cost; it is no figure. "" where it can't be read (no /proc): the cost lines
# then say so and the bench goes on.
variable lane::stat_file /proc/self/stat
proc lane::cpu {} {
    variable stat_file
    return [lanecalc::cpu_now $stat_file]
}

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

# The strobe path with its sources; DQS edge-aligned with bit 0 at t0, after the
# preamble of NPRE toggles.
proc lane::strobe_src {nbits} {
    variable ui; variable tr; variable t0; variable npre
    set vq [lane::env SIGNOFF_VDDQ]
    set pt [strobe_pwl $nbits $ui $tr 0 $vq $t0 $npre]
    set pc [strobe_pwl $nbits $ui $tr $vq 0 $t0 $npre]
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

# DCODE is the strobe delay code, or a schedule {{code time} ...} (the strobe table's one
# run, lane::strobe_plan): the first code from time 0, each next one from its time on, each
# bit's source stepping in 50 ps.
proc lane::dqs_inst {dcode} {
    set l {}
    if {![string is integer -strict $dcode]} {
        set vdd [lane::env SIGNOFF_VDD]
        for {set i 0} {$i < 6} {incr i} {
            set pts {}
            foreach x $dcode {
                lassign $x code t
                set v [expr {($code >> $i) & 1 ? $vdd : 0}]
                if {![llength $pts]} { lappend pts 0 $v; continue }
                lappend pts $t [lindex $pts end] [expr {$t + 50e-12}] $v
            }
            lappend l [lane::pwl_line vd$i sd${i}_s $pts] "rd$i sd${i}_s sd$i 1k"
        }
    } else {
        set d [lane::bits_of $dcode 6]
        for {set i 0} {$i < 6} {incr i} { lappend l [lane::ctl d$i sd$i [lindex $d $i]] }
    }
    lappend l [lane::ctl odten odt_en 1]
    lappend l "xdqs dqs_t dqs_c sd0 sd1 sd2 sd3 sd4 sd5 odt_en iref clke clko ib_gm ib_h1 ib_h2 ib_trim vdd_dqs vddq_odt 0 dqs_path"
    # the byte's other seven DQ bits on the clocks (strobe::byte_lines)
    lappend l {*}[strobe::byte_lines]
    return $l
}

# The DQ bit with its controls, the victim's and the neighbours' DRAM drivers and route.
# CODES: a dict of the logic's codes (lane::lanecmp_parse, from model/lanecmp.py): h1, h2, trim_sign and trim_mag (four
# each, slicers 0..3), vref; the tap width from dq_bit's port list (mb::check_ports).
proc lane::dq_inst {vbits a1bits a2bits codes} {
    variable ui; variable tr; variable t0; variable trst
    set vq [lane::env SIGNOFF_VDDQ]
    set l {}
    lappend l [lane::pwl_line vdv sdv [nrz_pwl $vbits $ui $tr 0 $vq $t0]]
    lappend l [lane::pwl_line vda1 sda1 [nrz_pwl $a1bits $ui $tr 0 $vq $t0]]
    lappend l [lane::pwl_line vda2 sda2 [nrz_pwl $a2bits $ui $tr 0 $vq $t0]]
    lappend l "xdrvv drv_v sdv vddq_dram 0 dram_pod" "xdrva1 drv_a1 sda1 vddq_dram 0 dram_pod" "xdrva2 drv_a2 sda2 vddq_dram 0 dram_pod"
    lappend l "xch pad_a1 pad pad_a2 drv_a1 drv_v drv_a2 vddq_dram 0 route_dq"
    lappend l "* the neighbours' pads end in 40 ohm to VDDQ at the controller (bench)"
    lappend l "rta1 pad_a1 vddq_dram 40" "rta2 pad_a2 vddq_dram 40"
    lappend l "* VREF from its 6-bit code (the logic's), through 200 ohm, with 2 pF of bench decoupling"
    lappend l "vvref vref_s 0 {vddq*(0.600+0.0045*[dict get $codes vref])}" "rvref vref_s vref 200" "cvref vref 0 2p"
    lassign [mb::check_ports $::root] tapbits trimbits
    set c1 [lane::bits_of [dict get $codes h1] $tapbits]; set c2 [lane::bits_of [dict get $codes h2] $tapbits]
    set hports {}; set h2ports {}
    for {set i 0} {$i < $tapbits} {incr i} {
        lappend l [lane::ctl h1c$i h1c$i [lindex $c1 $i]] [lane::ctl h2c$i h2c$i [lindex $c2 $i]]
        lappend hports h1c$i; lappend h2ports h2c$i
    }
    # the h1 sign in use: h1s = 1, h1sb = 0 (h1s = 0 swaps every slicer's h1, for the
    # offset calibration)
    lappend l [lane::ctl h1s h1s 1] [lane::ctl h1sb h1sb 0]
    lappend hports h1s h1sb {*}$h2ports
    set tports {}
    foreach k {0 1 2 3} s [dict get $codes trim_sign] m [dict get $codes trim_mag] {
        lappend l [lane::ctl t${k}s t${k}s $s]
        lappend tports t${k}s
        set mb [lane::bits_of $m $trimbits]
        for {set i 0} {$i < $trimbits} {incr i} { lappend l [lane::ctl t${k}c$i t${k}c$i [lindex $mb $i]]; lappend tports t${k}c$i }
    }
    foreach {n v} {cal_en 0 wr_d 0 wr_oe 0 wr_seg0 1 wr_seg1 1 fsel 0 fval 0} { lappend l [lane::ctl $n $n $v] }
    lappend l "vrstb rstb_s 0 PWL(0 0 [lane::fmt $trst] 0 [lane::fmt [expr {$trst + 0.1e-9}]] {vdd})" "rrstb rstb_s rstb 1k"
    lappend l "xdq pad vref clke clko [join $hports { }] [join $tports { }] odt_en cal_en wr_d wr_oe wr_seg0 wr_seg1 fsel fval rstb dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wclk ib_gm ib_h1 ib_h2 ib_trim vdd_dq vddq_io vddq_odt 0 dq_bit"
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
# of the summing voltage and 2.1 ps of the clock edges (design notes). The KLU solver
# (lane::solver) gave the same figures as Sparse 1.3 on the pulse deck (typical corner,
# 2026-12-19: cursor, p0 to p3 and the clke edge equal to 5 digits, the summing voltage
# within 1.2 mV at its worst point and 72 uV rms, the clock edges within 0.02 ps) in
# 132 CPU s against 168 s; no HBT is in the lane, whose operating point can fail under KLU.
# noopiter: the operating point starts with gmin stepping. Under KLU the first plain
# Newton pass of the operating point hit a singular matrix on the pulse deck and the
# strobe table (at a PSP noise node and at odt40's switch node; gmin stepping then
# converged), which the bench counts as a failure; with noopiter neither deck meets it.
proc lane::solver {} { return ".option klu noopiter" }

# Only the vectors written are kept (save): without it ngspice keeps every node and branch
# of the deck at every time point in memory (a PRBS segment of 210 UI held 1.0 GB at its
# end, typical corner, 2026-12-20); what is saved does not change the solution.
proc lane::control {tstop tstep vecs table} {
    return [list [lane::solver] ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $vecs { }]" "tran [lane::fmt $tstep] [lane::fmt $tstop] 0 10e-12" "wrdata $table [join $vecs { }]" ".endc" ".end"]
}

# --- 1. strobe: time of the clke rising edge for the delay codes asked --------------
# One transient steps the delay code through CODES (lanecalc::strobe_plan): the strobe
# starts as in every deck of the lane (NPRE toggles of preamble, then a toggle every bit);
# the first code is held from time 0 and read at bit 8 of the data plus STROBE_WINDOW (at
# 21 ns, after 11 periods of toggling: the path's edges still move by about 0.5 ps between
# bit 8 and then, typical corner, design notes), and each later code is set STROBE_SETTLE
# before its reading, STROBE_WINDOW after the one before. A reading at T is the first clke
# rising edge after T less T: the delay from the start of that DQS rising edge's ramp at
# the DRAM's source (the time origin of the model's pulse too; only its value modulo the
# 1 ns period is used), checked against the edge a period before: the two must agree
# within STROBE_TOL (lanecalc::strobe_delay), or the code had not settled and the bench
# fails. The settle of 5.5 ns lets the check edge's DQS edge enter the delay line at least
# 1.5 ns after the code changed (its DRAM-to-clke delay is at most about 4 ns, slow
# corner, code 63, of which about 1 ns is the route and the receiver). (Each code ran from
# an operating point of its own before, 16 ns a code: 97 CPU s for the 9 codes at the
# typical corner, against 53 s for this run of 78 ns, 2026-12-20; design notes.)
variable lane::strobe_window 7e-9
variable lane::strobe_settle 5.5e-9
variable lane::strobe_tol 0.5e-12

proc lane::strobe_plan {codes} {
    variable ui; variable t0; variable strobe_window; variable strobe_settle
    return [lanecalc::strobe_plan $codes [expr {$t0 + 8 * $ui + $strobe_window}] $strobe_window $strobe_settle [expr {2 * $ui}]]
}

proc lane::strobe_deck {dir codes tag} {
    variable ui; variable t0
    set plan [lane::strobe_plan $codes]
    set per [expr {2 * $ui}]
    set tstop [expr {[lindex $plan end 2] + $per + 0.2e-9}]
    set nbits [expr {int(ceil(($tstop - $t0) / $ui))}]
    set lines [lane::deck_head "lane strobe table"]
    lappend lines {*}[lane::supplies] {*}[lane::strobe_src $nbits]
    # The DQ bit's clock inputs as their MIM equivalent at this corner, measured by the
    # strobe bench (strobe::load: the edges into it come when they do into the real DQ bit,
    # within 0.2 ps with the byte on the clocks; benches/strobe.tcl clkload), beside the
    # byte's other seven (lane::dqs_inst).
    lappend lines {*}[lane::dqs_inst [lmap x $plan {lrange $x 0 1}]]
    lassign [strobe::load_sides] se so
    lappend lines "xclde clke 0 cap_cmim w=${se}u l=${se}u" "xcldo clko 0 cap_cmim w=${so}u l=${so}u"
    # a dummy DQ bias load: the bias outputs end in diodes in the DQ bit; here in rppd
    foreach b {ib_gm ib_h1 ib_h2 ib_trim} { lappend lines "xrl_$b $b 0 0 rppd w=1u l=20u b=0 m=1" }
    lappend lines [lane::solver]
    set half [expr {[lane::env SIGNOFF_VDD] / 2.0}]
    set ctl [list ".control" "set num_threads=1" "save v(clke)" "tran 5p [lane::fmt $tstop] 0 10p"]
    foreach x $plan {
        lassign $x code ts tr
        # the first clke rising edge after the reading time, and after it less a period
        # (echoed as their delays from those times: six digits of a delay, not of a time)
        lappend ctl "meas tran ta$code when v(clke)=$half rise=1 from=[lane::fmt [expr {$tr - $per}]]"
        lappend ctl "meas tran tb$code when v(clke)=$half rise=1 from=[lane::fmt $tr]"
        lappend ctl "let da$code = ta$code - [lane::fmt [expr {$tr - $per}]]" "let db$code = tb$code - [lane::fmt $tr]"
        lappend ctl "echo strobe_code $code \$&da$code \$&db$code"
    }
    lappend ctl ".endc" ".end"
    lappend lines {*}$ctl
    set run [file join $dir strobe_$tag]
    file mkdir $run
    set deck [file join $run strobe_$tag.sp]
    lane::write $deck $lines
    return [list $deck $run strobe_$tag.log]
}

# The table from the run's log: code -> delay (s) from its reading time (lanecalc::strobe_delay).
proc lane::strobe_parse {log codes} {
    variable ui; variable strobe_tol
    set f [open $log r]; set text [read $f]; close $f
    set out {}
    foreach x [lane::strobe_plan $codes] {
        lassign $x code ts tr
        if {![regexp -line "^strobe_code $code (\\S+) (\\S+)\\s*\$" $text -> da db] || ![ngs::finite $da] || ![ngs::finite $db]} {
            error "strobe table: no clke edges for code $code (see $log)"
        }
        set per [expr {2 * $ui}]
        set ta [expr {[lane::fmt [expr {$tr - $per}]] + $da}]; set tb [expr {[lane::fmt $tr] + $db}]
        if {[catch {lanecalc::strobe_delay $ta $tb $tr $per $strobe_tol} d]} { error "strobe table, code $code: $d (see $log)" }
        dict set out $code $d
    }
    return $out
}

# The codes of the coarse pass: every eighth code and the last.
variable lane::coarse {0 8 16 24 32 40 48 56 63}

proc lane::_range {a b} { set r {}; for {set i $a} {$i <= $b} {incr i} { lappend r $i }; return $r }

# --- 4. prbs ------------------------------------------------------------------------
# The PRBS run may be cut into segments simulated side by side, one ngspice each
# (SEGBITS, the bits each compares). The three streams (victim and neighbours) are each
# one long stream; segment k sends the streams' bits from position O_k (the sum of the
# SEGBITS before it) on, after the preamble: its first 40 bits, which settle the lane,
# are the very bits that precede its compared bits in the stream, so each compared bit
# follows the same bits as in one long run (the circuit's state after the preamble and
# 40 bits from power-up is taken as settled, as in one long run). Segment k compares its
# bits 40 to 40 + SEGBITS_k - 1 (stream positions 40 + O_k on), and runs a tail of bits
# more so that they come out of the deserialiser (lane::tail). Every O_k must be even,
# so that a stream bit meets the same half-rate phase as in one long run (the victim's
# PRBS7 has a period of 127: two segments of 127 would show its pattern twice on one
# phase, where one long run shows it once on each).
# One segment of 254 compared bits: a second segment repeats the preamble, the 40
# settling bits and the tail (about 80 UI of about 340), which CI's CPU time cannot spare;
# the run's wall time (one ngspice) is its CPU time. (Two segments of 128 and 126 bits ran
# side by side before: design notes, lane cost.)
variable lane::segbits {254}   ;# 254 bits compared, the 254 asked

proc lane::offsets {} {
    variable segbits
    set o 0; set out {}
    foreach n $segbits { lappend out $o; incr o $n }
    return $out
}

# Bits run after the last compared one. That bit may be q0 of its word, which is loaded
# on the word clock edge DEPTH clock periods (2 DEPTH UI) after the clke edge that sampled
# it plus up to the top of WGAP, and read half way to the next word clock edge, 8 UI on;
# its sampling edge comes DELTA after the bit leaves the DRAM. So the tail is
# 2 DEPTH + 8 + ceil((DELTA + WGAP top) / UI) bits, and one more for the last time point.
# (The latency check's later shifts then reach fewer bits; meas::align counts each on at
# least half the compared bits.)
proc lane::tail {delta} {
    variable ui; variable depth; variable wgap
    lanecalc::_num tail $delta
    return [expr {2 * $depth + 8 + int(ceil(($delta + [lindex $wgap 1]) / $ui)) + 1}]
}

# The three streams, each N bits from stream position 0.
proc lane::streams {n} {
    variable stream_v; variable stream_a1; variable stream_a2
    set out {}
    foreach s [list $stream_v $stream_a1 $stream_a2] { lappend out [prbs_bits {*}$s $n] }
    return $out
}

# The stream positions of the compared bits, in order.
proc lane::compared_positions {} {
    variable settle; variable segbits
    return [lane::_range $settle [expr {$settle + [tcl::mathop::+ {*}$segbits] - 1}]]
}

# The streams' checks, before any simulation: over the compared bits, every one of the
# eight combinations of victim, neighbour 1 and neighbour 2 switching at one bit boundary
# occurs; no neighbour's stream lies within a quarter of the compared bits of the
# victim's shifted by any latency in reach of the latency check (the pipeline's latency
# is under 40 bits, so shifts -80 to 80 are covered). Returns the combinations' counts.
proc lane::check_streams {} {
    variable settle
    set pos [lane::compared_positions]
    lassign [lane::streams [expr {[lindex $pos end] + 81}]] v a1 a2
    set tr [lanecalc::transitions $v $a1 $a2 $pos]
    dict for {k c} $tr { if {$c < 1} { error "streams: the combination $k (victim, neighbour 1, neighbour 2) never occurs in the compared bits" } }
    # shifts -80 to 80, as far as the stream's start allows (n - s >= 0)
    set shifts [lane::_range -80 [expr {min(80, [lindex $pos 0])}]]
    set need [expr {[llength $pos] / 4.0}]
    foreach a [list $a1 $a2] name {1 2} {
        lassign [lanecalc::shift_distance $a $v $pos $shifts] d s
        if {$d < $need} { error "streams: neighbour $name differs from the victim shifted by $s bits in only $d of [llength $pos] compared bits" }
    }
    return $tr
}

proc lane::prbs_deck {dir k codes tail} {
    variable ui; variable t0; variable settle; variable segbits
    set nb [expr {$settle + [lindex $segbits $k] + $tail}]
    set o [lindex [lane::offsets] $k]
    set n [expr {$o + $nb}]
    lassign [lane::streams $n] sv s1 s2
    set vbits [lrange $sv $o end]
    set a1 [lrange $s1 $o end]
    set a2 [lrange $s2 $o end]
    set lines [lane::deck_head "lane PRBS7 at 2 Gb/s, segment $k (stream bits $o to [expr {$n - 1}])"]
    lappend lines {*}[lane::supplies] {*}[lane::strobe_src $nb] {*}[lane::dqs_inst [dict get $codes strobe]] {*}[lane::dq_inst $vbits $a1 $a2 $codes]
    set run [file join $dir prbs$k]
    file mkdir $run
    lappend lines {*}[lane::control [expr {$t0 + $nb * $ui}] 5e-12 [lane::prbs_vecs] [file join $run prbs.txt]]
    set deck [file join $run prbs.sp]
    lane::write $deck $lines
    return [list [list $deck $run prbs.log] $vbits]
}

proc lane::prbs_vecs {} {
    return {v(xdq.xeq.sump) v(xdq.xeq.sumn) v(clke) v(clko) v(wclk) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) i(vvdd_dq) i(vvdd_dqs) i(vvddq_io)}
}

# The received bits: the words from the third after reset (the divider and the registers
# have filled), each placed by the pipeline (lanecalc::word_bases). Returns {rx first
# lat}: the bits in order, the bit being sent when the first word was loaded, and the
# latency in bits (meas::align's terms).
proc lane::received {t d delta parity} {
    variable ui; variable t0; variable trst; variable depth; variable wgap; variable aperture
    set half [expr {[lane::env SIGNOFF_VDD] / 2.0}]
    set q {}
    foreach i {0 1 2 3 4 5 6 7} { lappend q [dict get $d v(dq$i)] }
    set words {}
    foreach w [meas::word_bits $t [dict get $d v(wclk)] $q $half] {
        if {[lindex $w 0] >= $trst + 8e-9} { lappend words $w }
    }
    if {![llength $words]} { error "no word after reset" }
    set clke [meas::crossings $t [dict get $d v(clke)] $half rise]
    set bases [lanecalc::word_bases $clke [lmap w $words {lindex $w 0}] $aperture $t0 $delta $ui $depth $wgap $parity]
    # the words that word_bases placed are the last ones (it leaves out only early words)
    set words [lrange $words end-[expr {[llength $bases] - 1}] end]
    set rx {}
    foreach w $words { lappend rx {*}[lindex $w 1] }
    lassign [lindex $bases 0] tw n0
    set first [expr {int(floor(($tw - $t0) / $ui))}]
    return [list $rx $first [expr {$first - $n0}]]
}

# One segment's figures: errors, bits compared, latency, the differential slicer input
# at each compared bit's sampling edge (bits 40 to 40 + SEGBITS_k - 1, in order), the
# read power over those bits, and the latency check's closest other latency.
proc lane::prbs_measure {dir k vbits delta parity} {
    variable ui; variable t0; variable settle; variable segbits; variable latcheck
    variable aperture
    set stop [expr {$settle + [lindex $segbits $k]}]
    set d [ngs::read_table [file join $dir prbs$k prbs.txt] [linsert [lane::prbs_vecs] 0 time]]
    set t [dict get $d time]
    set half [expr {[lane::env SIGNOFF_VDD] / 2.0}]

    # bits at the deserialiser's outputs against those sent, at the pipeline's latency
    if {[catch {lane::received $t $d $delta $parity} r]} { error "prbs segment $k: $r" }
    lassign $r rx first lat
    if {[catch {meas::align $vbits $rx $lat $first $settle $stop $latcheck} r]} { error "prbs segment $k: $r" }
    lassign $r errors nbits lat lat2 errors2 nbits2

    # the differential slicer input at each sampling edge of a compared bit
    set te [concat [meas::crossings $t [dict get $d v(clke)] $half rise] [meas::crossings $t [dict get $d v(clko)] $half rise]]
    if {[catch {lanecalc::sample_times $te $aperture $t0 $delta $ui $settle $stop} r]} { error "prbs segment $k: $r" }
    lassign $r ts idx
    if {[lindex $ts end] > [lindex $t end]} { error "prbs segment $k: the run ends before its last sampling edge" }
    set vd [lmap a [dict get $d v(xdq.xeq.sump)] b [dict get $d v(xdq.xeq.sumn)] {expr {$a - $b}}]
    set vs [meas::at $t $vd $ts]

    # read power: the DQ bit (core and write driver supplies) and the strobe path,
    # termination excluded (its vddq pin has a source of its own), over the compared bits
    set ta [expr {$t0 + $settle * $ui}]
    set tb [expr {$t0 + $stop * $ui}]
    if {$tb > [lindex $t end]} { error "prbs segment $k: the run ends before its compared bits do" }
    set vdd [lane::env SIGNOFF_VDD]; set vddq [lane::env SIGNOFF_VDDQ]
    set cur {}
    foreach src {i(vvdd_dq) i(vvdd_dqs) i(vvddq_io)} { dict set cur $src [dict get $d $src] }
    set p [lanecalc::read_power $t $cur [dict create i(vvdd_dq) $vdd i(vvdd_dqs) $vdd i(vvddq_io) $vddq] $ta $tb]
    return [list $errors $nbits $lat $ts $vs $p $lat2 $errors2 $nbits2]
}

# Returns: errors, bits, latency, inner eye, the eyes after a 0 and after a 1, energy a
# bit, read power, and the latency check's closest other latency {lat errors bits}.
proc lane::prbs {dir codes delta} {
    variable ui; variable settle; variable segbits
    set nseg [llength $segbits]
    set tail [lane::tail $delta]
    set jobs {}; set streams {}
    for {set k 0} {$k < $nseg} {incr k} {
        lassign [lane::prbs_deck $dir $k $codes $tail] job vbits
        lappend jobs $job; lappend streams $vbits
    }
    ngs::run_parallel $jobs
    set errors 0; set nbits 0; set lats {}; set ts {}; set vs {}; set ps {}; set segs {}; set near {}
    for {set k 0} {$k < $nseg} {incr k} {
        lassign [lane::prbs_measure $dir $k [lindex $streams $k] $delta [expr {[dict get $codes slip] % 2}]] e n lat tk vk p l2 e2 n2
        incr errors $e; incr nbits $n; lappend lats $lat; lappend ps $p
        lappend ts {*}$tk; lappend vs {*}$vk; lappend segs {*}[lrepeat [llength $tk] $k]
        if {$near eq "" || $e2 - $e < [lindex $near 1] - [lindex $near 3]} { set near [list $l2 $e2 $n2 $e $k] }
    }
    if {[llength [lsort -unique $lats]] != 1} { error "prbs: the segments' pipelines give different latencies ($lats bits)" }
    set total [tcl::mathop::+ {*}$segbits]
    if {$nbits != $total} { error "prbs: $nbits bits compared, not $total" }
    # conditioned inner eye over the compared bits of all segments, which are stream
    # positions 40 to 40 + 254 - 1 in order; each sample's previous bit is the stream's
    # bit before it
    set stream [lindex [lane::streams [expr {$settle + $total}]] 0]
    set bits [lrange $stream [expr {$settle - 1}] end]
    lassign [meas::inner_eye [linsert $vs 0 0.0] $bits 1] eye eye0 eye1
    # the read power over all compared bits: each segment's weighted by its bits
    set p [expr {[tcl::mathop::+ {*}[lmap x $ps n $segbits {expr {$x * $n}}]] / double($total)}]
    # the eye's samples, for the plot (scripts/plot_eye.py)
    set f [open [file join $dir eye_samples.txt] w]
    puts $f "# written by benches/lane.tcl: time_s vdiff_V bit prev_bit segment (time within the segment's run, prbsK/prbs.txt)"
    foreach x $ts v $vs b [lrange $bits 1 end] pb [lrange $bits 0 end-1] k $segs { puts $f "$x $v $b $pb $k" }
    close $f
    return [list $errors $nbits [lindex $lats 0] $eye $eye0 $eye1 [expr {$p * $ui}] $p $near $tail]
}

# --- 1. the model: block simulations, the strobe table, the fit ---------------------
# The strobe table and deck K run beside deck A and then the threshold session (mb::blocks,
# which starts them first: the session reads only deck A's static map), so that at most three
# ngspice run at once and the session starts once deck A has ended; the strobe table's delays
# (modulo the 1 ns period) go into the block results, which model/fitbench.py fits. Returns
# the fit's output (checked by mb::figures) and the parameter file's path. (Until 2026-12-22
# the strobe table ran first, alone, then decks A and K side by side, then the session: the
# same decks one after the other.)
proc lane::model_part {dir} {
    variable coarse; variable aperture; variable ui
    set per [expr {2 * $ui}]
    set c0 [lane::cpu]
    set job [lane::strobe_deck $dir $coarse coarse]
    if {[catch {mb::blocks $::root $dir [list $job]} blocks]} {
        catch {mb::close_session}
        error $blocks
    }
    set tab [lane::strobe_parse [file join [lindex $job 1] [lindex $job 2]] $coarse]
    set c1 [lane::cpu]
    if {[lanecalc::cpu_known $c0 $c1]} {
        puts "lane: model part's CPU s: [format %.0f [expr {$c1 - $c0}]] (the strobe table, [llength $coarse] codes in one run, and deck K beside deck A and the threshold session)"
    } else {
        puts "lane: model part's CPU s: not read ($lane::stat_file unreadable)"
    }
    set dl [lmap c $coarse {expr {fmod(fmod([dict get $tab $c], $per) + $per, $per)}}]
    dict set blocks strobe [dict create code $coarse delay_s $dl aperture_s $aperture]
    set out [mb::figures [mb::fit $dir $blocks]]
    return [list $out [file join $dir params.json]]
}

# --- 2. training: the logic on the corner's model --------------------------------------
# benches/train_pin.py runs rx_byte (Icarus, cocotb) with eight pins of the fitted model and
# writes the codes of pin TRAIN_PIN (its board the lane's) to DIR/codes.json, which
# model/lanecmp.py reads and checks. Returns that file's path.
proc lane::train {dir params} {
    variable board_mm; variable train_pin; variable train_seed
    set script [file join $::root benches train_pin.py]
    if {![file readable $script]} { error "missing file benches/train_pin.py" }
    set work [file join $dir train]
    file mkdir $work
    set out [file join $dir codes.json]
    file delete $out
    if {[catch {exec python3 $script --params $params --pin $train_pin --board-mm $board_mm --seed $train_seed \
                    --work $work --out $out 2>@1} text]} {
        error "training failed: $text"
    }
    foreach line [split $text \n] {
        if {[string first = $line] >= 0} { error "training printed an unexpected line: $line" }
        if {[string trim $line] ne ""} { puts "lane: training: $line" }
    }
    if {![file readable $out]} { error "training wrote no $out" }
    return $out
}

# --- 3. the model's side of the comparison ---------------------------------------------
# Each segment's bits as its deck sends them (lane::prbs_deck: stream positions O_k on, the
# data resting at their first bit's level through the preamble, written here as HOLD copies
# of that bit before it; the compared bits and 8 after for their pre-cursors) to
# DIR/streams_K.txt; model/lanecmp.py checks the logic's codes against the parameter set's
# widths and gives them back, with the cursor time and the conditioned eye at those codes
# over the compared bits of all segments. Returns {codes result}: codes a dict (h1 h2
# trim_sign trim_mag vref strobe h1_sign), result a dict (cursor_ps phase_ps eye_mv
# eye_after_0_mv eye_after_1_mv: at the sampling instant, as the lane reads it;
# eye_before_edge_mv: in the decisions' frame; sample_gain sample_pull_mv; bits).
variable lane::hold 64
proc lane::model_compare {dir params codesfile} {
    variable settle; variable segbits; variable board_mm; variable hold
    set total [tcl::mathop::+ {*}$segbits]
    set runs {}
    foreach o [lane::offsets] n $segbits k [lane::_range 0 [expr {[llength $segbits] - 1}]] {
        set sf [file join $dir streams_$k.txt]
        set f [open $sf w]
        puts $f "# written by benches/lane.tcl: segment $k as its deck sends it: victim (PRBS7), neighbour 1 (PRBS9), neighbour 2 (PRBS11) from stream position $o, each after $hold copies of its first bit (the preamble's rest level)"
        foreach st [lane::streams [expr {$o + $settle + $n + 8}]] {
            set b [lrange $st $o end]
            puts $f [join [concat [lrepeat $hold [lindex $b 0]] $b] { }]
        }
        close $f
        lappend runs --run $sf [expr {$hold + $settle}] $n
    }
    if {[catch {exec python3 -m model.lanecmp --params $params --codes $codesfile --board-mm $board_mm {*}$runs 2>@1} text]} {
        error "the model's comparison failed: $text"
    }
    return [lane::lanecmp_parse $text $total]
}

# lanecmp's lines: "lanecmp code NAME V..." (integers) and "lanecmp NAME VALUE" (finite
# numbers); anything else, a missing name or a bit count other than TOTAL is an error.
proc lane::lanecmp_parse {text total} {
    set r [dict create]; set c [dict create]
    foreach line [split $text \n] {
        if {[regexp {^lanecmp code (\w+)((?: \d+)+)$} $line -> k v]} {
            dict set c $k [string trim $v]
        } elseif {[regexp {^lanecmp (\w+) (\S+)$} $line -> k v]} {
            if {![ngs::finite $v]} { error "lanecmp: $k is not a finite number: '$v'" }
            dict set r $k $v
        } elseif {[string trim $line] ne ""} {
            error "lanecmp: unparsed line: $line"
        }
    }
    foreach k {cursor_ps phase_ps eye_mv eye_after_0_mv eye_after_1_mv eye_before_edge_mv sample_gain sample_pull_mv bits} {
        if {![dict exists $r $k]} { error "lanecmp: no $k" }
    }
    foreach {k n} {h1 1 h2 1 vref 1 strobe 1 h1_sign 1 slip 1 trim_sign 4 trim_mag 4} {
        if {![dict exists $c $k] || [llength [dict get $c $k]] != $n} { error "lanecmp: no code $k (or not $n values)" }
    }
    if {[dict get $r bits] != $total} { error "lanecmp: [dict get $r bits] bits evaluated, not $total" }
    return [list $c $r]
}

# The model's error: |model - lane| / lane, in percent, of the conditioned inner eye.
proc lane::model_error_pct {model_mv lane_mv} {
    lanecalc::_num model_error $model_mv $lane_mv
    if {$lane_mv <= 0} { error "the lane's conditioned eye is closed ($lane_mv mV): no agreement to measure" }
    return [expr {100.0 * abs($model_mv - $lane_mv) / $lane_mv}]
}

proc lane::model_main {} {
    set dir [lane::env SIGNOFF_DIR]
    file mkdir $dir
    if {[catch {lane::model_part $dir} r]} { lane::fail "model: $r" }
    puts [lindex $r 0]
}

proc lane::main {} {
    variable ui; variable segbits; variable latcheck; variable ncompare; variable board_mm
    set dir [lane::env SIGNOFF_DIR]
    file mkdir $dir
    set total [tcl::mathop::+ {*}$segbits]
    if {$total < $ncompare} { lane::fail "the segments compare $total bits, fewer than $ncompare" }
    foreach o [lane::offsets] { if {$o % 2} { lane::fail "segment offset $o is odd: its bits would meet the other half-rate phase" } }
    set rc [catch {
        set tr [lane::check_streams]
        puts "lane: streams PRBS7 (victim), PRBS9, PRBS11 (neighbours); all three switching at one boundary over the compared bits (victim, neighbour 1, neighbour 2 rising r or falling f): [join [lmap {k c} $tr {set x "$k $c"}] {, }]"
        set c0 [lane::cpu]
        # 1. the model at this corner
        lassign [lane::model_part $dir] fitout params
        set c1 [lane::cpu]
        foreach line [split $fitout \n] {
            if {[string first = $line] < 0 && [string trim $line] ne ""} { puts $line }
        }
        # 2. the logic trains a pin on it
        set cf [lane::train $dir $params]
        set c2 [lane::cpu]
        # 3. the codes, checked, and the model's prediction for them and these bits
        lassign [lane::model_compare $dir $params $cf] codes mc
        set c3 [lane::cpu]
        puts "lane: codes from the logic (trained on the model at this corner): h1 [dict get $codes h1], h2 [dict get $codes h2], trims (sign magnitude) [join [lmap s [dict get $codes trim_sign] m [dict get $codes trim_mag] {set x "$s $m"}] {, }], VREF [dict get $codes vref], strobe [dict get $codes strobe]"
        set delta [expr {[dict get $mc cursor_ps] * 1e-12}]
        puts "lane: model (fitted at this corner): cursor [format %.1f [dict get $mc cursor_ps]] ps after the bit leaves the DRAM; strobe [dict get $codes strobe] samples [format %+.1f [dict get $mc phase_ps]] ps from the pulse centre; conditioned eye at the sampling instant [format %.1f [dict get $mc eye_mv]] mV ([format %.1f [dict get $mc eye_after_0_mv]] after a 0, [format %.1f [dict get $mc eye_after_1_mv]] after a 1; [format %.1f [dict get $mc eye_before_edge_mv]] mV before the edge, the kickback's scale [format %.4f [dict get $mc sample_gain]] and pull [format %.2f [dict get $mc sample_pull_mv]] mV) over the [dict get $mc bits] compared bits, neighbours' crosstalk in (model figure)"
        # 4. the transistor lane at those codes
        lassign [lane::prbs $dir $codes $delta] errors nbits lat eye eye0 eye1 epb p near tail
        set c4 [lane::cpu]
        lassign $near l2 e2 n2 e2k k2
        set segtext [expr {[llength $segbits] == 1 ? "one segment of $segbits" : "[llength $segbits] segments of [join $segbits { and }]"}]
        puts "lane: $segtext compared bits ($tail bits of tail); latency $lat bits in each, the pipeline's; the closest other latency within $latcheck: $l2 bits, $e2 errors in $n2 bits (segment $k2, $e2k at the pipeline's); conditioned eye [format %.1f [expr {$eye0 * 1e3}]] mV after a 0, [format %.1f [expr {$eye1 * 1e3}]] mV after a 1; read power [format %.2f [expr {$p * 1e3}]] mW"
        set merr [lane::model_error_pct [dict get $mc eye_mv] [expr {$eye * 1e3}]]
        puts "lane: model against transistors, conditioned inner eye: [format %.1f [dict get $mc eye_mv]] mV against [format %.1f [expr {$eye * 1e3}]] mV"
        set c5 [lane::cpu]
        if {[lanecalc::cpu_known $c0 $c1 $c2 $c3 $c4 $c5]} {
            puts "lane: CPU s by part (this script and the runs it waited for): model part [format %.0f [expr {$c1 - $c0}]], training [format %.0f [expr {$c2 - $c1}]], model comparison [format %.0f [expr {$c3 - $c2}]], PRBS run [format %.0f [expr {$c4 - $c3}]], the rest [format %.0f [expr {$c0 + $c5 - $c4}]]; [format %.0f $c5] in all, [format %.2f [expr {$c5 / double($nbits)}]] a compared bit"
        } else {
            puts "lane: CPU s by part: not read ($lane::stat_file unreadable)"
        }
    } msg]
    if {$rc} { lane::fail $msg }
    puts "errors = $errors"
    puts "bits = $nbits"
    puts "inner_eye_mv = [format %.2f [expr {$eye * 1e3}]]"
    puts "model_error_pct = [format %.2f $merr]"
    puts "energy_pj_per_bit = [format %.3f [expr {$epb * 1e12}]]"
}

# `tclsh benches/lane.tcl model` is the model bench (scripts/modelbench.tcl: block simulations
# at the corner, the fit, the statistical eye); with no argument, the lane bench.
if {![info exists ::lane_library]} {
    switch -- [lindex $argv 0] {
        model   { lane::model_main }
        ""      { lane::main }
        default { lane::fail "unknown mode '[lindex $argv 0]' (none for the lane, or model)" }
    }
}
