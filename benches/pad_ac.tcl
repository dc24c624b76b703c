# pad_ac.tcl: the pad_ac bench. Small-signal return loss at the DQ pad, referred to
# 40 ohm, 0.1 to 2 GHz, with the termination untrimmed (odt40 as drawn, en = 1).
#
#   tclsh benches/pad_ac.tcl          (from the project's root; signoff runs it so)
#
# It reads the corner from signoff: $SIGNOFF_HEADER (models, temperature, vdd, vddq),
# $SIGNOFF_NETLIST (the leaf cells), $SIGNOFF_DIR (its run folder), $SIGNOFF_VDD,
# $SIGNOFF_VDDQ, $SIGNOFF_CORNER.
# The deck: the whole DQ bit (circuits/dq_bit.spice) as the lane has it, so the pad carries
# odt40 (en = 1), pod_wdrv in high impedance (oe = 0), the transconductor's input with its
# summing-node loads, and the pad wire; the specification's 200 fF of pad and ESD are added
# at the pad as the channel model adds them (the kit's bondpad model is empty). The bias comes
# from bias_gen (20 uA with 1 Mohm, as in the lane), VREF from its code-31 source through
# 200 ohm with 2 pF; the clocks are held (clke low, clko high), every code at 0.
# The port: a source with 40 ohm in series at the pad, ac 1 V. With it,
#   gamma = (Z - 40)/(Z + 40) = 2 v(pad) - 1, return loss = -20 log10 |gamma|.
# The pad is biased at its three levels of a read: low (the DRAM's 34 ohm pulling against
# the 40 ohm termination, vddq x 34/74), VREF, and high (vddq); the port's DC value is
# 2 V - vddq for a pad level V against a 40 ohm termination. Each level is its own operating
# point (alterparam, then reset) in one run.
# Prints return_loss_db: the smallest return loss over 0.1 to 2 GHz and over the three levels
# (and lines with no '=' that say where). On any ngspice error, missing file or unparsed line
# it prints no figure and exits 1.

set root [pwd]
source [file join $root scripts ngspice.tcl]

namespace eval padac {
    variable fmin 1e8
    variable fmax 2e9
    variable zref 40.0
    variable vref_code 31
    # the DQ bit's ports and what each is tied to: a node name, or a static CMOS level
    # (ctl:0 / ctl:1, a bench source through 1 kohm), or an output load (out: 5 fF, as the
    # lane loads the word outputs). A port not listed here fails the bench.
}

proc padac::fail {msg} {
    puts stderr "pad_ac: $msg"
    exit 1
}

proc padac::env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { padac::fail "\$$name is not set (run the bench through signoff)" }
    return $env($name)
}

# The port list of a .subckt NAME in FILE (continuation lines joined).
proc padac::subckt_ports {file name} {
    if {![file readable $file]} { error "missing file $file" }
    set f [open $file r]; set text [read $f]; close $f
    set lines [split $text \n]
    set ports {}
    set on 0
    foreach line $lines {
        if {!$on} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> rest]} {
                set on 1
                lappend ports {*}[regexp -all -inline {\S+} $rest]
            }
        } elseif {[regexp {^\+(.*)$} $line -> rest]} {
            lappend ports {*}[regexp -all -inline {\S+} $rest]
        } else {
            break
        }
    }
    if {!$on} { error "no .subckt $name in $file" }
    # parameters (name=value) are not ports
    set out {}
    foreach p $ports { if {![string match *=* $p]} { lappend out $p } }
    return $out
}

# What each DQ-bit port is tied to in this bench. Returns a list of {port net kind level}.
proc padac::port_map {ports} {
    set out {}
    foreach p $ports {
        switch -regexp -- $p {
            {^pad$}      { lappend out [list $p pad node {}] }
            {^vref$}     { lappend out [list $p vref node {}] }
            {^vdd$}      { lappend out [list $p vdd node {}] }
            {^vddq$}     { lappend out [list $p vddq_io node {}] }
            {^vddq_odt$} { lappend out [list $p vddq_odt node {}] }
            {^vss$}      { lappend out [list $p 0 node {}] }
            {^ib_(gm|h1|h2|trim|core)$} { lappend out [list $p $p node {}] }
            {^clke$}     { lappend out [list $p clke ctl 0] }
            {^clko$}     { lappend out [list $p clko ctl 1] }
            {^odt_en$}   { lappend out [list $p odt_en ctl 1] }
            {^cal_en$}   { lappend out [list $p cal_en ctl 0] }
            {^wr_oe$}    { lappend out [list $p wr_oe ctl 0] }
            {^wr_d$}     { lappend out [list $p wr_d ctl 0] }
            {^wr_seg[01]$} { lappend out [list $p $p ctl 1] }
            {^rstb$}     { lappend out [list $p rstb ctl 1] }
            {^fsel$}     { lappend out [list $p fsel ctl 0] }
            {^fval$}     { lappend out [list $p fval ctl 0] }
            {^h1s$}      { lappend out [list $p h1s ctl 1] }
            {^h1sb$}     { lappend out [list $p h1sb ctl 0] }
            {^h[12]c[0-9]+$} { lappend out [list $p $p ctl 0] }
            {^t[0-3]s$}  { lappend out [list $p $p ctl 0] }
            {^t[0-3]c[0-9]+$} { lappend out [list $p $p ctl 0] }
            {^q[0-7]$}   { lappend out [list $p w$p out {}] }
            {^wclk$}     { lappend out [list $p wclk out {}] }
            default      { error "the DQ bit has a port '$p' that this bench does not know how to tie" }
        }
    }
    return $out
}

proc padac::fmt {x} { return [format %.6g $x] }

proc padac::deck {dir} {
    variable ::root; variable zref; variable vref_code
    set h [padac::env SIGNOFF_HEADER]
    set n [padac::env SIGNOFF_NETLIST]
    foreach f [list $h $n] { if {![file readable $f]} { padac::fail "missing file $f" } }
    set dqb [file join $::root circuits dq_bit.spice]
    set map [padac::port_map [padac::subckt_ports $dqb dq_bit]]
    set vdd [padac::env SIGNOFF_VDD]
    set vq [padac::env SIGNOFF_VDDQ]
    set l [list "* pad_ac: return loss at the DQ pad against 40 ohm (written by benches/pad_ac.tcl; corner [padac::env SIGNOFF_CORNER])"]
    lappend l ".include $h" ".include $n" ".include $dqb"
    lappend l "vvdd vdd 0 {vdd}" "vvddq_io vddq_io 0 {vddq}" "vvddq_odt vddq_odt 0 {vddq}"
    lappend l "* bias: bias_gen from 20 uA with 1 Mohm beside it (docs/blocks.md); ib_dqs into a dummy rppd"
    lappend l "iiref 0 iref 20u" "riref iref 0 1meg"
    lappend l "xbias iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd 0 bias_gen"
    lappend l "xrl_ib_dqs ib_dqs 0 0 rppd w=1u l=20u b=0 m=1"
    lappend l "* VREF from its 6-bit code, through 200 ohm, with 2 pF of bench decoupling (as in the lane)"
    lappend l "vvref vref_s 0 {vddq*(0.600+0.0045*$vref_code)}" "rvref vref_s vref 200" "cvref vref 0 2p"
    lappend l "* the specification's pad and ESD capacitance, as the channel model adds it"
    lappend l "cpad pad 0 200f"
    lappend l "* the 40 ohm port: DC value vp (sets the pad's level), ac 1 V"
    lappend l ".param vp=0" "vport port_s 0 dc {vp} ac 1" "rport port_s pad [padac::fmt $zref]"
    set conn {}
    foreach m $map {
        lassign $m port net kind level
        lappend conn $net
        if {$kind eq "ctl"} {
            lappend l "vc_$port ${net}_s 0 [expr {$level ? {{vdd}} : 0}]" "rc_$port ${net}_s $net 1k"
        } elseif {$kind eq "out"} {
            lappend l "cl_$port $net 0 5f"
        }
    }
    lappend l "xdq [join $conn { }] dq_bit"
    # the pad's three levels: low, VREF, high; the port's DC value for each
    set vlo [expr {$vq * 34.0 / 74.0}]
    set vre [expr {$vq * (0.600 + 0.0045 * $vref_code)}]
    set levels [list low $vlo vref $vre high $vq]
    lappend l ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    foreach {name v} $levels {
        set vp [expr {2.0 * $v - $vq}]
        lappend l "alterparam vp = [padac::fmt $vp]" "reset"
        lappend l "op" "let vpad_dc = v(pad)" "echo pad_dc $name \$&vpad_dc"
        lappend l "ac dec 100 50meg 3g"
        lappend l "let gam = 2*v(pad) - 1" "let rl = -db(gam)" "let zre = real(v(pad)*[padac::fmt $zref]/(1 - v(pad)))" "let zim = imag(v(pad)*[padac::fmt $zref]/(1 - v(pad)))"
        lappend l "wrdata [file join $dir rl_$name.txt] rl zre zim"
        lappend l "echo ac_done $name"
    }
    lappend l ".endc" ".end"
    set deck [file join $dir pad_ac.sp]
    set f [open $deck w]; puts $f [join $l \n]; close $f
    return [list $deck $levels]
}

# The smallest of Y over the band [FMIN, FMAX] of a sampled curve (F ascending), with Y
# interpolated linearly in log f at the band's edges. Returns {ymin f_at_min}. The band
# must lie inside the samples and hold at least two of them; every value must be a number.
proc padac::worst_in_band {f y fmin fmax} {
    if {[llength $f] != [llength $y]} { error "band: [llength $f] frequencies against [llength $y] values" }
    if {[llength $f] < 2} { error "band: fewer than two points" }
    if {![string is double -strict $fmin] || ![string is double -strict $fmax] || !($fmin > 0) || !($fmax > $fmin)} {
        error "band: need 0 < fmin < fmax, got '$fmin' '$fmax'"
    }
    set prev {}
    foreach x $f v $y {
        if {![string is double -strict $x] || ![string is double -strict $v]} { error "band: '$x $v' is not a pair of numbers" }
        if {$x <= 0} { error "band: frequency $x is not positive" }
        if {$prev ne "" && $x <= $prev} { error "band: frequencies are not ascending at $x" }
        set prev $x
    }
    if {$fmin < [lindex $f 0] || $fmax > [lindex $f end]} {
        error "band: [padac::fmt $fmin] to [padac::fmt $fmax] Hz is not inside the samples ([lindex $f 0] to [lindex $f end])"
    }
    set inside 0
    foreach x $f { if {$x >= $fmin && $x <= $fmax} { incr inside } }
    if {$inside < 2} { error "band: fewer than two samples inside the band" }
    set best {}; set fbest {}
    foreach edge [list $fmin $fmax] {
        set v [padac::interp_log $f $y $edge]
        if {$best eq "" || $v < $best} { set best $v; set fbest $edge }
    }
    foreach x $f v $y {
        if {$x < $fmin || $x > $fmax} continue
        if {$v < $best} { set best $v; set fbest $x }
    }
    return [list $best $fbest]
}

proc padac::interp_log {f y x} {
    set n [llength $f]
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $f $i]; set b [lindex $f [expr {$i + 1}]]
        if {$x >= $a && $x <= $b} {
            set ya [lindex $y $i]; set yb [lindex $y [expr {$i + 1}]]
            if {$b == $a} { return $ya }
            set u [expr {(log($x) - log($a)) / (log($b) - log($a))}]
            return [expr {$ya + $u * ($yb - $ya)}]
        }
    }
    error "band: $x Hz outside the samples"
}

proc padac::main {} {
    variable fmin; variable fmax
    set dir [padac::env SIGNOFF_DIR]
    file mkdir $dir
    set rc [catch {
        lassign [padac::deck $dir] deck levels
        set log [ngs::run $deck $dir pad_ac.log]
        set fl [open $log r]; set text [read $fl]; close $fl
        set worst {}; set where {}
        foreach {name v} $levels {
            if {![regexp -line "^ac_done $name\\s*\$" $text]} { error "the ac run at the $name level did not finish (see $log)" }
            if {![regexp -line "^pad_dc $name (\\S+)\\s*\$" $text -> vdc] || ![string is double -strict $vdc]} {
                error "no operating point at the $name level (see $log)"
            }
            set d [ngs::read_table [file join $dir rl_$name.txt] {frequency rl zre zim}]
            set f [dict get $d frequency]
            lassign [padac::worst_in_band $f [dict get $d rl] $fmin $fmax] rl fat
            set z2 [padac::interp_log $f [dict get $d zre] $fmax]
            set x2 [padac::interp_log $f [dict get $d zim] $fmax]
            set z01 [padac::interp_log $f [dict get $d zre] $fmin]
            # the pad's capacitance at 2 GHz from the admittance 1/Z
            set den [expr {$z2 * $z2 + $x2 * $x2}]
            set cpad [expr {-$x2 / $den / (2 * acos(-1) * $fmax)}]
            set gpad [expr {$z2 / $den}]
            puts "pad_ac: pad at [format %.3f $vdc] V ($name): least return loss [format %.2f $rl] dB at [format %.3g $fat] Hz; at 2 GHz the pad is [format %.1f [expr {1.0 / $gpad}]] ohm in parallel with [format %.1f [expr {$cpad * 1e15}]] fF; [format %.2f $z01] ohm at 0.1 GHz"
            if {$worst eq "" || $rl < $worst} { set worst $rl; set where "$name level, [format %.3g $fat] Hz" }
        }
        puts "pad_ac: the least return loss is at the $where"
    } msg]
    if {$rc} { padac::fail $msg }
    puts "return_loss_db = [format %.2f $worst]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    padac::main
}
