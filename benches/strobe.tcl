# strobe.tcl: the strobe bench. The strobe path on transistors over every delay code 0 to 63:
# the DRAM model drives DQS_t/DQS_c through the strobe's route (channel/route_dqs.spice) into
# the two pads with odt40 each, dqs_rx, dqs_dly and bias_gen (circuits/dqs_path.spice); clke
# and clko carry the byte's eight DQ bits' clock inputs, each bit as a measured MIM equivalent
# (below), and dqs_path's wire along the byte.
#
#   tclsh benches/strobe.tcl           the bench (signoff runs it so, from the project's root)
#   tclsh benches/strobe.tcl clkload   by hand, with the same SIGNOFF_* variables: measures the
#                                      DQ bit's clock-input charge and compares the strobe edges
#                                      into the real DQ bit with those into the MIM equivalent
#
# It reads the corner from signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR,
# $SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_VDDQ.
#
# The strobe: DQS_t rests low and DQS_c high (driven) until t0, then toggles at 1 GHz with the
# DRAM's 60 ps edges (0 to 100 %, linear ramps; 48 ps 10-90 %). The first edges through the path
# are not settled (the receiver's first edge comes about 40 ps late, and at the slow corner the
# loaded delay line's swing is not complete within a half period, so its edges creep for some
# cycles), so, as a DDR5 read forwards a preamble before its data, the measured edge is the one
# that follows NPRE = 4 clock periods of toggling (8 transitions, the longest DDR5 read
# preamble): the clke rising edge caused by the DQS rising edge after them. The delay is the
# time from that DQS edge's 50 % point at the DRAM's source to the clke rising edge's 50 % point.
#
#   1. settle0/, settle63/ (one deck each, run one after the other): 11 clock periods, every clke edge. The
#      k-th clke rising edge belongs to the k-th DQS rising edge (the edges are counted; each
#      interval must be one period). The bench fails unless the edge after NPRE periods is
#      within 5 ps of the edges after NPRE + 2, + 4 and + 6 periods, and code 63 less code 0
#      within 3 ps of its value after NPRE + 6 (the measured edge, and the range, no longer
#      move when the preamble grows). These runs also give the delay at codes 0 and 63, which
#      places each code's window in the sweep, and the DRAM's edge.
#   2. sweep/ (one deck, so the bench runs one ngspice at a time): every code 0 to 63 from a fresh operating point (alterparam, then
#      reset), each run just long enough for its measured edge, which is found in a window from
#      0.4 periods before to 0.15 periods after the delay interpolated from step 1.
# Each delay is taken modulo the 1 ns period (the clock's phase against the strobe) and
# unwrapped over the codes, so that it grows with the code (strobe::unwrap); the windows'
# absolute delays must agree with the unwrapped ones.
# Prints range_ps (code 63 less code 0), step_ps (largest step between adjacent codes),
# least_step_ps (smallest); from the settle runs, after the preamble, clk_swing_pct (the smaller
# of clke's and clko's swings, highest less lowest value, as a share of vdd, the worse of codes 0
# and 63) and clko_lag_err_ps (how far clko's rising edge lies from half a period after clke's,
# at its farthest over the edges of both runs; strobe::clock_shape); and lines with no '=' that
# say what it found (the slowest 20-80 % clock edge among them). On any ngspice error, missing
# file or unparsed line it prints no figure and exits 1.
# Cost (schematic; `/usr/bin/time -v signoff sim signoff/lane.toml strobe --corner C`, 2026-12-21,
# on a machine loaded to about 6 by other runs): 339 / 327 / 309 CPU s at typical / slow / fast and
# 104 MB, each run saving only the vectors it reads (every node of every code's run was kept before:
# 345 CPU s and 1,009 MB at typical beside it). The 64 transients are most of it; the operating points
# are about 6 % and the reloads that alterparam needs about 8 % (docs/attempts/ci-time.md, attempt 14).
# With the byte on the clocks (dqs_dly's byte drivers, the seven bits' MIMs): 2,619 CPU s for the three
# corners side by side (`signoff sim ... --corner typ,slow,fast -j 3`, 2026-12-23, a machine loaded to 6 to 14;
# another kind of machine than the figures above).

set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts prbs.tcl]
source [file join $root scripts lanemeas.tcl]
# the DQ bit's port map (clkload mode), from the pad_ac bench; its main does not run when sourced
source [file join $root benches pad_ac.tcl]

namespace eval strobe {
    variable ui 500e-12
    variable period 1e-9
    variable tr 60e-12          ;# DRAM edge, 0 to 100 %
    variable t0 0.1e-9          ;# first DQS rising edge starts here
    variable npre 4             ;# clock periods of preamble before the measured edge
    variable grow {2 4 6}       ;# the settle check: the edges this many periods later
    variable settle_tol 5e-12   ;# largest move of one edge when the preamble grows
    variable range_tol 3e-12    ;# largest move of code 63 less code 0 when it grows
    variable settle_periods 11  ;# length of the settle runs, in periods, plus the longest delay
    variable dmax 6e-9          ;# longest delay the settle runs can see
    variable vref_code 31
    # The DQ bit's clock inputs (dfe_core's four slicers, unroll_mux, deser28), as MIM on each
    # clock: the side of a square cap_cmim per corner, sized so that the clke and clko edges into
    # it come when they do into the real DQ bit with dfe_core extracted (tclsh benches/strobe.tcl
    # clkload on a copy whose cells.spice holds dfe_core's extraction, each corner, 2026-12-20):
    # the DQ bit takes 116.8 / 112.6 / 121.2 fF of charge an edge at typical / slow / fast (79.2 /
    # 74.8 / 83.3 on the schematic with its wiring estimates, whose sides were 6.61 / 6.3 / 7.06 um),
    # much of it late in the edge (the slicers' clock devices turning on), so the MIM that gives
    # the same edge time is smaller; these sides meet the edges within 1.3 ps.
    # The table holds {clke_side_um clko_side_um}.
    # One strobe path clocks the byte's eight DQ bits (docs/blocks.md): the benches simulate one
    # DQ bit (or its equivalent) and load clke and clko with the other OTHER_BITS bits' clock
    # inputs, each bit as this equivalent (strobe::byte_lines); the wire along the byte to the
    # eight bits is dqs_path's own estimate.
    variable other_bits 7
    variable load {
        typ_1p20V_25C   {8.0 8.0}
        slow_1p14V_105C {7.5 7.5}
        fast_1p26V_0C   {8.7 8.7}
    }
}

proc strobe::fail {msg} {
    puts stderr "strobe: $msg"
    exit 1
}

proc strobe::env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { strobe::fail "\$$name is not set (run the bench through signoff)" }
    return $env($name)
}

proc strobe::fmt {x} { return [format %.6g $x] }

# ---- measurement code (tests/test_strobe.tcl) -----------------------------------------------

# Delays taken modulo PERIOD (each in [0, PERIOD)), one a code in code order, unwrapped: each
# step between adjacent codes is brought into (-PERIOD/2, PERIOD/2] by whole periods. A step
# whose size lies beyond a quarter period cannot be told from its neighbour a period away, and
# is an error, as are fewer than two delays, a value that is not a number or lies outside
# [0, PERIOD), and a period that is not positive.
proc strobe::unwrap {d period} {
    if {![string is double -strict $period] || !($period > 0)} { error "unwrap: period must be a positive number, got '$period'" }
    if {[llength $d] < 2} { error "unwrap: need at least two delays, got [llength $d]" }
    foreach x $d {
        if {![string is double -strict $x]} { error "unwrap: '$x' is not a number" }
        if {$x < 0 || $x >= $period} { error "unwrap: delay $x lies outside one period \[0, $period)" }
    }
    set out [list [lindex $d 0]]
    set acc [lindex $d 0]
    foreach a [lrange $d 0 end-1] b [lrange $d 1 end] {
        set s [expr {$b - $a}]
        if {$s > $period / 2.0} { set s [expr {$s - $period}] }
        if {$s <= -$period / 2.0} { set s [expr {$s + $period}] }
        if {abs($s) > $period / 4.0} { error "unwrap: a step of [format %.4g $s] lies beyond a quarter period (ambiguous)" }
        set acc [expr {$acc + $s}]
        lappend out $acc
    }
    return $out
}

# Range (last less first), largest and smallest step between adjacent entries of a delay
# list in code order. At least two numbers.
proc strobe::figures {u} {
    if {[llength $u] < 2} { error "figures: need at least two delays, got [llength $u]" }
    foreach x $u { if {![string is double -strict $x]} { error "figures: '$x' is not a number" } }
    set steps [lmap a [lrange $u 0 end-1] b [lrange $u 1 end] {expr {$b - $a}}]
    return [list [expr {[lindex $u end] - [lindex $u 0]}] [tcl::mathfunc::max {*}$steps] [tcl::mathfunc::min {*}$steps]]
}

# The delay modulo PERIOD, in [0, PERIOD).
proc strobe::phase {x period} {
    set y [expr {fmod($x, $period)}]
    if {$y < 0} { set y [expr {$y + $period}] }
    if {$y >= $period} { set y 0.0 }
    return $y
}

# Pairs each DQS rising edge (times SRC) with the clke rising edge it causes (times CLK): the
# k-th clke edge after the first DQS edge belongs to the k-th DQS edge. Every clke interval
# must be one PERIOD within a quarter period, and no clke edge may precede the first DQS edge.
# Returns the delays, one per clke edge.
proc strobe::pair_edges {src clk period} {
    if {![llength $src] || ![llength $clk]} { error "pair: no DQS or no clke edge" }
    if {[lindex $clk 0] <= [lindex $src 0]} { error "pair: a clke edge comes before the first DQS edge" }
    foreach a [lrange $clk 0 end-1] b [lrange $clk 1 end] {
        if {abs($b - $a - $period) > $period / 4.0} { error "pair: clke interval [format %.4g [expr {$b - $a}]] s is not one period (an edge lost or added)" }
    }
    if {[llength $clk] > [llength $src]} { error "pair: more clke edges than DQS edges" }
    return [lmap s [lrange $src 0 [expr {[llength $clk] - 1}]] c $clk {expr {$c - $s}}]
}

# The clocks' shape over the window [T1, T2] of one run (T, VE for clke, VO for clko, the
# supply VDD, the clock PERIOD). Returns {swing rise lag}:
#   swing  the smaller of clke's and clko's swings (highest less lowest value in the window),
#          as a share of VDD
#   rise   the slowest 20-80 % edge of either clock, rising or falling: each 20 % (80 %)
#          crossing to the next 80 % (20 %) crossing of the same direction
#   lag    each clke rising crossing of VDD/2 to the clko rising crossing that follows it (every
#          clke edge in the window with a clko edge after it in the window), the one farthest
#          from PERIOD/2, less PERIOD/2 (signed)
# An edge that crosses 20 % but not 80 % has no 20-80 % time: rise is then "" (no figure; the
# swing says why). A window with no clke edge followed by a clko edge, fewer than two samples in
# the window, a supply or period that is not positive, or an empty or garbled waveform is an error.
proc strobe::clock_shape {t ve vo vdd period t1 t2} {
    foreach {n x} [list vdd $vdd period $period] {
        if {![string is double -strict $x] || !($x > 0)} { error "clock shape: $n must be a positive number, got '$x'" }
    }
    if {!($t2 > $t1)} { error "clock shape: the window \[$t1, $t2\] is empty" }
    set wt {}; set we {}; set wo {}
    foreach a $t e $ve o $vo {
        if {![string is double -strict $a] || ![string is double -strict $e] || ![string is double -strict $o]} { error "clock shape: a sample is not a number ('$a' '$e' '$o')" }
        if {$a >= $t1 && $a <= $t2} { lappend wt $a; lappend we $e; lappend wo $o }
    }
    if {[llength $wt] < 2} { error "clock shape: fewer than two samples in the window" }
    set swing {}
    foreach v [list $we $wo] {
        lappend swing [expr {([tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]) / $vdd}]
    }
    set swing [tcl::mathfunc::min {*}$swing]
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set rise 0.0
    foreach v [list $we $wo] {
        foreach {dir a b} [list rise $lo $hi fall $hi $lo] {
            set ca [meas::crossings $wt $v $a $dir]
            set cb [meas::crossings $wt $v $b $dir]
            foreach x $ca {
                set y ""
                foreach z $cb { if {$z > $x} { set y $z; break } }
                # the next crossing of A after X: an edge that never reaches B ends there
                set nx ""
                foreach z $ca { if {$z > $x} { set nx $z; break } }
                if {$y eq "" && $nx eq ""} { continue }
                if {$y eq "" || ($nx ne "" && $nx < $y)} { set rise ""; break }
                set rise [expr {max($rise, $y - $x)}]
            }
            if {$rise eq ""} { break }
        }
        if {$rise eq ""} { break }
    }
    set half [expr {$vdd / 2.0}]
    set ce [meas::crossings $wt $we $half rise]
    set co [meas::crossings $wt $wo $half rise]
    set lag ""
    foreach x $ce {
        set y ""
        foreach z $co { if {$z > $x} { set y $z; break } }
        if {$y eq ""} { continue }
        set d [expr {$y - $x - $period / 2.0}]
        if {$lag eq "" || abs($d) > abs($lag)} { set lag $d }
    }
    if {$lag eq ""} { error "clock shape: no clke rising edge with a clko rising edge after it in the window" }
    return [list $swing $rise $lag]
}

# The clocks' figures from the shapes (strobe::clock_shape) of the settle runs, SHAPES a dict code ->
# {swing rise lag}, PERIOD the clock period. Returns {lines figures}: a line with no '=' for each
# code, in code order, and the two figure lines, clk_swing_pct (the smallest swing, in % of vdd) and
# clko_lag_err_ps (the largest |lag|, in ps). No shape, or a shape that is not three values with a
# numeric swing and lag, is an error.
proc strobe::clock_figures {shapes period} {
    if {![dict size $shapes]} { error "clock figures: no shape" }
    set lines {}; set swing ""; set lag ""
    foreach c [lsort -integer [dict keys $shapes]] {
        set sh [dict get $shapes $c]
        if {[llength $sh] != 3} { error "clock figures: code $c's shape '$sh' is not {swing rise lag}" }
        lassign $sh sw ri lg
        foreach x [list $sw $lg] { if {![string is double -strict $x]} { error "clock figures: code $c: '$x' is not a number" } }
        if {$swing eq "" || $sw < $swing} { set swing $sw }
        if {$lag eq "" || abs($lg) > abs($lag)} { set lag $lg }
        set rtext [expr {$ri eq "" ? "no 20-80 % edge time (an edge stops between 20 and 80 %)" : "slowest 20-80 % edge [format %.1f [expr {$ri * 1e12}]] ps"}]
        lappend lines "at code $c after the preamble: swing [format %.1f [expr {$sw * 100}]] % of vdd (the smaller of clke and clko), $rtext, clko rising [format %.1f [expr {($lg + $period / 2.0) * 1e12}]] ps after clke at its farthest from half a period"
    }
    return [list $lines [list "clk_swing_pct = [format %.2f [expr {$swing * 100}]]" "clko_lag_err_ps = [format %.2f [expr {abs($lag) * 1e12}]]"]]
}

# ---- decks -----------------------------------------------------------------------------

proc strobe::bits_of {code n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($code >> $i) & 1}] }
    return $out
}

proc strobe::pwl_line {name node pts} {
    set body {}
    foreach {t v} $pts { lappend body "[strobe::fmt $t] [strobe::fmt $v]" }
    return "$name $node 0 PWL([join $body { }])"
}

# LOAD: "mim" (the equivalent), "mimdq" (the equivalent, and the DQ bit on the bias outputs
# with its clocks held), or "dqbit" (the real DQ bit on both clocks, through 0 V
# sources vse/vso for its charge); in each, the byte's other seven DQ bits on the clocks
# (strobe::byte_lines). NPER: clock periods of toggling in the source.
proc strobe::deck_lines {title load nper} {
    variable ui; variable tr; variable t0; variable vref_code
    variable ::root
    set h [strobe::env SIGNOFF_HEADER]
    set n [strobe::env SIGNOFF_NETLIST]
    foreach f [list $h $n] { if {![file readable $f]} { strobe::fail "missing file $f" } }
    set vq [strobe::env SIGNOFF_VDDQ]
    set l [list "* $title (written by benches/strobe.tcl; corner [strobe::env SIGNOFF_CORNER])" ".include $h" ".include $n"]
    set files {circuits/dqs_path.spice channel/route_dqs.spice benches/dram_model.spice}
    if {$load in {dqbit mimdq}} { lappend files circuits/dq_bit.spice }
    foreach f $files {
        set p [file join $::root $f]
        if {![file readable $p]} { strobe::fail "missing file $f" }
        lappend l ".include $p"
    }
    lappend l "vvdd vdd 0 {vdd}" "vvddq_odt vddq_odt 0 {vddq}" "vvddq_dram vddq_dram 0 {vddq}"
    lappend l "* every operating point here needs gmin stepping: go to it at once (saves about 0.5 s a code)" ".option noopiter"
    lappend l "* reference current: 20 uA with 1 Mohm beside it (docs/blocks.md)" "iiref 0 iref 20u" "riref iref 0 1meg"
    set nb [expr {2 * $nper}]
    lappend l [strobe::pwl_line vdqst sdt [strobe_pwl $nb $ui $tr 0 $vq $t0]]
    lappend l [strobe::pwl_line vdqsc sdc [strobe_pwl $nb $ui $tr $vq 0 $t0]]
    lappend l "xdrvt drv_t sdt vddq_dram 0 dram_pod" "xdrvc drv_c sdc vddq_dram 0 dram_pod"
    lappend l "xchs dqs_t dqs_c drv_t drv_c vddq_dram 0 route_dqs"
    for {set i 0} {$i < 6} {incr i} { lappend l "vd$i sd${i}_s 0 {sdv$i}" "rd$i sd${i}_s sd$i 1k" }
    lappend l ".param [join [lmap i {0 1 2 3 4 5} {set x sdv$i=0}] { }]"
    lappend l "vodt odt_s 0 {vdd}" "rodt odt_s odt_en 1k"
    set cn {clke clko}
    if {$load in {mim mimdq}} {
        set tab [strobe::load_sides]
        lappend l "xdqs dqs_t dqs_c sd0 sd1 sd2 sd3 sd4 sd5 odt_en iref clke clko ib_gm ib_h1 ib_h2 ib_trim vdd vddq_odt 0 dqs_path"
        lassign $tab se so
        lappend l "* the DQ bit's clock inputs as their measured MIM equivalent (strobe::load)"
        lappend l "xclde clke 0 cap_cmim w=${se}u l=${se}u" "xcldo clko 0 cap_cmim w=${so}u l=${so}u"
        if {$load eq "mim"} {
            lappend l "* the bias outputs end in dummy rppd loads (the DQ bit's diodes are not here)"
            foreach b {ib_gm ib_h1 ib_h2 ib_trim} { lappend l "xrl_$b $b 0 0 rppd w=1u l=20u b=0 m=1" }
        } else {
            lappend l "* the DQ bit on the bias outputs, its clocks held (clke low, clko high)"
            lappend l {*}[strobe::dqbit_lines static]
        }
    } elseif {$load eq "dqbit"} {
        lappend l "xdqs dqs_t dqs_c sd0 sd1 sd2 sd3 sd4 sd5 odt_en iref clke_p clko_p ib_gm ib_h1 ib_h2 ib_trim vdd vddq_odt 0 dqs_path"
        lappend l "vse clke_p clke 0" "vso clko_p clko 0"
        lappend l {*}[strobe::dqbit_lines real]
        # the other seven bits before the 0 V sources, which so measure the one DQ bit alone
        set cn {clke_p clko_p}
    } else {
        error "unknown load '$load'"
    }
    lappend l {*}[strobe::byte_lines {*}$cn]
    return $l
}

# The other seven DQ bits of the byte on the clock nets CE and CO: the MIM equivalent of one
# bit's clock inputs at this corner (strobe::load), OTHER_BITS of them on each clock (m = 7).
proc strobe::byte_lines {{ce clke} {co clko}} {
    variable other_bits
    lassign [strobe::load_sides] se so
    return [list "* the byte's other $other_bits DQ bits' clock inputs, each as one bit's MIM equivalent (strobe::load)" \
        "xclbe $ce 0 cap_cmim w=${se}u l=${se}u m=$other_bits" "xclbo $co 0 cap_cmim w=${so}u l=${so}u m=$other_bits"]
}

proc strobe::load_sides {} {
    variable load
    set c [strobe::env SIGNOFF_CORNER]
    if {![dict exists $load $c]} { strobe::fail "no clock-load equivalent for corner $c (run 'tclsh benches/strobe.tcl clkload' there)" }
    return [dict get $load $c]
}

# The real DQ bit on the clocks: every port tied as the pad_ac bench ties it (codes 0, write
# driver off, termination on), the pad held 0.1 V above VREF through 20 ohm, VREF as in the lane.
proc strobe::dqbit_lines {clocks} {
    variable vref_code
    variable ::root
    set map [padac::port_map [padac::subckt_ports [file join $::root circuits dq_bit.spice] dq_bit]]
    set l [list "vvddq_io vddq_io 0 {vddq}"]
    lappend l "vvref vref_s 0 {vddq*(0.600+0.0045*$vref_code)}" "rvref vref_s vref 200" "cvref vref 0 2p"
    lappend l "vpad pad_s 0 {vddq*(0.600+0.0045*$vref_code)+0.1}" "rpad pad_s pad 20"
    set conn {}
    foreach m $map {
        lassign $m port net kind level
        if {$port in {clke clko} && $clocks eq "real"} { lappend conn $port; continue }
        if {$port in {clke clko}} { set net dq_$port }
        lappend conn $net
        if {$kind eq "ctl"} {
            lappend l "vc_$port ${net}_s 0 [expr {$level ? {{vdd}} : 0}]" "rc_$port ${net}_s $net 1k"
        } elseif {$kind eq "out"} {
            lappend l "cl_$port $net 0 5f"
        }
    }
    lappend l "xdq [join $conn { }] dq_bit"
    return $l
}

proc strobe::write {file lines} {
    set f [open $file w]; puts $f [join $lines \n]; close $f
}

proc strobe::code_params {code} {
    set l {}
    set vdd [strobe::env SIGNOFF_VDD]
    foreach b [strobe::bits_of $code 6] i {0 1 2 3 4 5} { lappend l "alterparam sdv$i = [expr {$b ? $vdd : 0}]" }
    lappend l "reset"
    return $l
}

# Step 1: one code, 13 periods plus the longest delay; every clke edge, and the DRAM's edge.
proc strobe::settle_deck {dir code} {
    variable t0; variable period; variable settle_periods; variable dmax
    set run [file join $dir settle$code]
    file mkdir $run
    set nper [expr {$settle_periods + int(ceil($dmax / $period)) + 1}]
    set l [strobe::deck_lines "strobe settle run, code $code" mim $nper]
    set tstop [expr {$t0 + $settle_periods * $period + $dmax}]
    lappend l ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend l {*}[strobe::code_params $code]
    lappend l "save v(clke) v(clko) v(sdt)" "tran 5p [strobe::fmt $tstop] 0 10p"
    lappend l "wrdata [file join $run settle.txt] v(clke) v(clko) v(sdt)"
    lappend l "echo settle_done $code" ".endc" ".end"
    set deck [file join $run settle.sp]
    strobe::write $deck $l
    return [list $deck $run settle.log]
}

# The time between the K-th rising crossings of LO and HI.
proc strobe::edge_times {t v lo hi k} {
    set a [lindex [meas::crossings $t $v $lo rise] $k]
    set b [lindex [meas::crossings $t $v $hi rise] $k]
    if {$a eq "" || $b eq ""} { error "edge: no rising edge $k between [strobe::fmt $lo] and [strobe::fmt $hi] V" }
    return [expr {$b - $a}]
}

proc strobe::settle_measure {dir code} {
    variable period; variable npre; variable grow; variable settle_tol
    set d [ngs::read_table [file join $dir settle$code settle.txt] {time v(clke) v(clko) v(sdt)}]
    set t [dict get $d time]
    set vdd [strobe::env SIGNOFF_VDD]; set vq [strobe::env SIGNOFF_VDDQ]
    set src [meas::crossings $t [dict get $d v(sdt)] [expr {$vq / 2.0}] rise]
    set clk [meas::crossings $t [dict get $d v(clke)] [expr {$vdd / 2.0}] rise]
    set dl [strobe::pair_edges $src $clk $period]
    set kmax [expr {$npre + [lindex $grow end]}]
    if {[llength $dl] <= $kmax} { error "settle run, code $code: only [llength $dl] clke edges, fewer than [expr {$kmax + 1}] (delay longer than the run allows?)" }
    set ref [lindex $dl $npre]
    set moves {}
    foreach g $grow {
        set m [expr {[lindex $dl [expr {$npre + $g}]] - $ref}]
        lappend moves $m
        if {abs($m) > $settle_tol} { error "settle run, code $code: the edge after [expr {$npre + $g}] periods is [format %.2f [expr {$m * 1e12}]] ps from the one after $npre (more than [format %.1f [expr {$settle_tol * 1e12}]] ps): the preamble is too short" }
    }
    # DRAM edge at its source (the bench's PWL behind the 34 ohm): 10-90 % and 1-99 %, so
    # 0-100 % = (1-99 %) / 0.98 for a linear ramp
    set k $npre
    set sv [dict get $d v(sdt)]
    set s1090 [strobe::edge_times $t $sv [expr {0.1 * $vq}] [expr {0.9 * $vq}] $k]
    set s0199 [strobe::edge_times $t $sv [expr {0.01 * $vq}] [expr {0.99 * $vq}] $k]
    # the clocks' shape from a quarter period before the measured clke edge to the run's end
    set tm [lindex $clk $npre]
    set shape [strobe::clock_shape $t [dict get $d v(clke)] [dict get $d v(clko)] $vdd $period [expr {$tm - $period / 4.0}] [lindex $t end]]
    return [list $dl $moves [list $s1090 [expr {$s0199 / 0.98}]] $shape]
}

# Step 2: every code in order, each from a fresh operating point; D0 the delay of code 0's
# measured edge (from its settle run). Each code's window starts 0.4 periods before and ends
# 0.15 periods after the delay of the code before it, so the measured edge is always the one
# caused by the DQS edge after NPRE periods, with no guess of the line's range (the delay grows
# by at most 30 ps a code when the rows hold). The windows are computed by ngspice's control
# language from the code before (in the const plot, which every run's plot can read).
proc strobe::sweep_deck {dir d0 codes} {
    variable t0; variable period; variable npre; variable tr
    set run [file join $dir sweep]
    file mkdir $run
    # the source toggles long enough for a delay of D0 + 50 ps a code
    set dlast [expr {$d0 + 50e-12 * [llength $codes]}]
    set nper [expr {$npre + int(ceil($dlast / $period)) + 2}]
    set l [strobe::deck_lines "strobe sweep, codes [lindex $codes 0] to [lindex $codes end]" mim $nper]
    set vdd [strobe::env SIGNOFF_VDD]
    set tref [expr {$t0 + $npre * $period + $tr / 2.0}]
    lappend l ".control" "set num_threads=1"
    lappend l "let dprev = [strobe::fmt $d0]" "let tm = 0" "let ts = 0"
    foreach code $codes {
        lappend l {*}[strobe::code_params $code]
        lappend l "let const.tm = [strobe::fmt $tref] + const.dprev - [strobe::fmt [expr {0.4 * $period}]]"
        lappend l "let const.ts = [strobe::fmt $tref] + const.dprev + [strobe::fmt [expr {0.15 * $period}]]"
        lappend l "save v(clke)" "tran 5p \$&const.ts 0 10p"
        lappend l "meas tran tc$code when v(clke)=[strobe::fmt [expr {$vdd / 2.0}]] rise=1 from=\$&const.tm"
        lappend l "echo strobe_code $code \$&tc$code"
        lappend l "let const.dprev = tc$code - [strobe::fmt $tref]"
    }
    lappend l "echo sweep_done" ".endc" ".end"
    set deck [file join $run sweep.sp]
    strobe::write $deck $l
    return [list [list $deck $run sweep.log] $tref]
}

proc strobe::sweep_parse {log codes} {
    set f [open $log r]; set text [read $f]; close $f
    if {![regexp -line {^sweep_done\s*$} $text]} { error "the sweep did not finish (see $log)" }
    set out {}
    foreach code $codes {
        if {![regexp -line "^strobe_code $code (\\S+)\\s*\$" $text -> t] || ![string is double -strict $t]} {
            error "sweep: no clke edge for code $code (see $log)"
        }
        dict set out $code $t
    }
    return $out
}

proc strobe::main {} {
    variable period; variable npre; variable grow; variable tr; variable range_tol; variable settle_tol
    set dir [strobe::env SIGNOFF_DIR]
    file mkdir $dir
    set rc [catch {
        # 1. settle runs at codes 0 and 63, one after the other (one ngspice at a time)
        ngs::run [lindex [strobe::settle_deck $dir 0] 0] [file join $dir settle0] settle.log
        ngs::run [lindex [strobe::settle_deck $dir 63] 0] [file join $dir settle63] settle.log
        lassign [strobe::settle_measure $dir 0] dl0 mv0 edge shape0
        lassign [strobe::settle_measure $dir 63] dl63 mv63 - shape63
        set d0 [lindex $dl0 $npre]; set d63 [lindex $dl63 $npre]
        # the figure itself must not move either: code 63 less code 0 after NPRE and after
        # NPRE + the longest growth
        set g [lindex $grow end]
        set rmove [expr {([lindex $dl63 [expr {$npre + $g}]] - [lindex $dl0 [expr {$npre + $g}]]) - ($d63 - $d0)}]
        if {abs($rmove) > $range_tol} { error "settle runs: code 63 less code 0 moves [format %.2f [expr {$rmove * 1e12}]] ps when the preamble grows by $g periods (more than [format %.1f [expr {$range_tol * 1e12}]] ps)" }
        puts "strobe: settle runs: delay at code 0 [format %.1f [expr {[lindex $dl0 0] * 1e12}]] ps at the first edge, [format %.1f [expr {$d0 * 1e12}]] ps after $npre periods; code 63 [format %.1f [expr {[lindex $dl63 0] * 1e12}]] / [format %.1f [expr {$d63 * 1e12}]] ps"
        puts "strobe: code 63 less code 0 moves [format %+.2f [expr {$rmove * 1e12}]] ps when the preamble grows by $g periods"
        puts "strobe: preamble of $npre clock periods ([expr {2 * $npre}] transitions); the measured edge moves [join [lmap g $grow m $mv0 {format %+.2f [expr {$m * 1e12}]}] {, }] ps (code 0) and [join [lmap g $grow m $mv63 {format %+.2f [expr {$m * 1e12}]}] {, }] ps (code 63) when the preamble grows by [join $grow {, }] periods"
        # the clocks' shape with the byte on them, the worse of codes 0 and 63
        lassign [strobe::clock_figures [dict create 0 $shape0 63 $shape63] $period] clklines clkfigs
        foreach line $clklines { puts "strobe: clocks $line" }
        lassign $edge s1090 s0100
        puts "strobe: DRAM edge at its source (the PWL behind its 34 ohm) [format %.1f [expr {$s0100 * 1e12}]] ps 0-100 %, [format %.1f [expr {$s1090 * 1e12}]] ps 10-90 %"
        # 2. the sweep, every code in order from code 0's delay
        set codes {}
        for {set c 0} {$c < 64} {incr c} { lappend codes $c }
        lassign [strobe::sweep_deck $dir $d0 $codes] job tref
        set log [lindex [ngs::run_parallel [list $job]] 0]
        set tc [strobe::sweep_parse $log $codes]
        set abs [lmap c $codes {expr {[dict get $tc $c] - $tref}}]
        set ph [lmap x $abs {strobe::phase $x $period}]
        set u [strobe::unwrap $ph $period]
        foreach a $abs b $u c $codes {
            if {abs(($a - [lindex $abs 0]) - ($b - [lindex $u 0])) > 1e-13} { error "code $c: the window's delay and the unwrapped one disagree" }
        }
        if {abs([lindex $abs 0] - $d0) > 0.5e-12} { error "code 0: the sweep's delay [format %.2f [expr {[lindex $abs 0] * 1e12}]] ps differs from its settle run's [format %.2f [expr {$d0 * 1e12}]] ps" }
        # the settle run's code 63 counts its edges from the first; where the first DQS pulse
        # does not come through (seen at the slow corner) its count is one period long
        set k63 [expr {round(($d63 - [lindex $abs end]) / $period)}]
        # (the settle run's edge then comes a period later, so it is a little more settled: the
        # two agree within the settle check's tolerance, not exactly)
        if {abs($d63 - $k63 * $period - [lindex $abs end]) > $settle_tol} { error "code 63: the sweep's delay and its settle run's differ by other than whole periods" }
        if {$k63 != 0} { puts "strobe: at code 63 the first [expr {$k63}] DQS pulse(s) after the static start did not come through the delay line (the settle run's edge count is [expr {$k63}] period(s) long)" }
        lassign [strobe::figures $u] range step least
        puts "strobe: delay [format %.1f [expr {[lindex $abs 0] * 1e12}]] ps at code 0, [format %.1f [expr {[lindex $abs end] * 1e12}]] ps at code 63 (from the DQS edge at the DRAM's source)"
        puts "strobe: delays (ps, codes 0 to 63): [join [lmap x $abs {format %.1f [expr {$x * 1e12}]}] { }]"
    } msg]
    if {$rc} { strobe::fail $msg }
    foreach line $clkfigs { puts $line }
    puts "range_ps = [format %.2f [expr {$range * 1e12}]]"
    puts "step_ps = [format %.2f [expr {$step * 1e12}]]"
    puts "least_step_ps = [format %.2f [expr {$least * 1e12}]]"
}

# ---- clkload: the DQ bit's clock inputs against their MIM equivalent (by hand) ------------
# Codes 0 and 63, after NPRE periods: the charge that the real clock inputs take on the clke
# and clko rising and falling edges (from the 0 V sources vse, vso), and the clke edge times
# into the real DQ bit and into the MIM equivalent of the table.
proc strobe::clkload {} {
    variable t0; variable period; variable npre; variable tr
    set dir [file join [strobe::env SIGNOFF_DIR] clkload]
    file mkdir $dir
    set vdd [strobe::env SIGNOFF_VDD]
    set nper [expr {$npre + 7}]
    set tstop [expr {$t0 + ($npre + 6) * $period}]
    set jobs {}
    foreach load {dqbit mimdq mim} {
        set run [file join $dir $load]
        file mkdir $run
        set l [strobe::deck_lines "strobe clock load ($load)" $load $nper]
        lappend l ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
        foreach code {0 63} {
            lappend l {*}[strobe::code_params $code]
            lappend l "tran 5p [strobe::fmt $tstop] 0 10p"
            set vecs "v(clke) v(clko) v(sdt)"
            if {$load eq "dqbit"} { append vecs " i(vse) i(vso)" }
            lappend l "wrdata [file join $run c$code.txt] $vecs"
        }
        lappend l "echo clkload_done" ".endc" ".end"
        strobe::write [file join $run clkload.sp] $l
        lappend jobs [list [file join $run clkload.sp] $run clkload.log]
    }
    # one ngspice at a time
    foreach job $jobs { ngs::run_parallel [list $job] }
    set vq [strobe::env SIGNOFF_VDDQ]
    foreach code {0 63} {
        foreach load {dqbit mimdq mim} {
            set names {time v(clke) v(clko) v(sdt)}
            if {$load eq "dqbit"} { lappend names i(vse) i(vso) }
            set d [ngs::read_table [file join $dir $load c$code.txt] $names]
            set t [dict get $d time]
            set src [meas::crossings $t [dict get $d v(sdt)] [expr {$vq / 2.0}] rise]
            foreach clk {clke clko} {
                foreach dir2 {rise fall} {
                    set e [meas::crossings $t [dict get $d v($clk)] [expr {$vdd / 2.0}] $dir2]
                    set e [lindex $e end-1]
                    dict set res $code $load $clk $dir2 [strobe::phase [expr {$e - [lindex $src 0]}] $period]
                    if {$load eq "dqbit"} {
                        if {$clk eq "clko"} { set i [dict get $d i(vso)] } else { set i [dict get $d i(vse)] }
                        set q [expr {[meas::average $t $i [expr {$e - 0.2e-9}] [expr {$e + 0.25e-9}]] * 0.45e-9}]
                        dict set res $code $load $clk q$dir2 $q
                    }
                }
            }
        }
        foreach clk {clke clko} {
            set qr [dict get $res $code dqbit $clk qrise]; set qf [dict get $res $code dqbit $clk qfall]
            set c [expr {($qr - $qf) / 2.0 / $vdd}]
            set dr [expr {[dict get $res $code mimdq $clk rise] - [dict get $res $code dqbit $clk rise]}]
            set df [expr {[dict get $res $code mimdq $clk fall] - [dict get $res $code dqbit $clk fall]}]
            set br [expr {[dict get $res $code mim $clk rise] - [dict get $res $code mimdq $clk rise]}]
            set ar [dict get $res $code dqbit $clk rise]
            puts "clkload: code $code $clk: the DQ bit takes [format %.2f [expr {$qr * 1e15}]] fC rising, [format %.2f [expr {$qf * 1e15}]] fC falling: [format %.1f [expr {$c * 1e15}]] fF at [strobe::fmt $vdd] V; MIM equivalent against the real clock inputs (the DQ bit on the bias in both): rising edge [format %+.2f [expr {$dr * 1e12}]] ps, falling [format %+.2f [expr {$df * 1e12}]] ps; the bench's rppd bias loads against the DQ bit's: rising edge [format %+.2f [expr {$br * 1e12}]] ps (phase of the real rising edge [format %.1f [expr {$ar * 1e12}]] ps)"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "clkload"} {
        if {[catch {strobe::clkload} msg]} { strobe::fail "clkload: $msg" }
    } else {
        strobe::main
    }
}
