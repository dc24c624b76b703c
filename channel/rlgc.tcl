# channel/rlgc.tcl: the formulas of the DRAM read channel's per-unit-length values.
#
# Sourced by channel/gen_channel.tcl. Every number (lengths, stackups, lumped values, fitting bands)
# is read from channel/rlgc.txt, with its source there; model/rlgc.py reads the same file and
# applies the same formulas. Values are SI (ohm/m, H/m, F/m, m). The channel is the project's
# own model of the specification's route (40 ohm trace; 25 mm of controller package, 90 mm of board,
# a 3 mm via stub, a connector, a 15 mm branch to each of two ranks with 1 pF of DRAM pin capacitance,
# the idle rank parked at 240 ohm, 200 fF of controller pad and ESD). No field solver was run: the
# geometry in channel/rlgc.txt is an assumed stackup, and each figure is either a closed-form formula
# from it or an assumed material value, as its comment there says. No compliance with any standard is claimed.
#
# Formulas used (all evaluated in this file, so a changed input changes every figure that follows):
#   L = Z0 sqrt(eps_eff) / c0,  C = sqrt(eps_eff) / (Z0 c0)     (lossless-line relations)
#   R_dc = rho / (w t)                                             (signal trace only)
#   stripline spacing b from Z0 = 60/sqrt(er) ln(4b / (0.67 pi (0.8w + t)))   (the common closed-form
#     approximation for a centred stripline with a thick strip, solved for b)
#   smooth-copper skin resistance at 1 GHz, trace plus both return planes, from the stripline
#     conductor attenuation of Pozar, "Microwave Engineering", section on stripline (Wheeler's rule):
#     alpha_c = 2.7e-3 Rs er Z0 / (30 pi (b - t)) * A,  A = 1 + 2w/(b-t) + (b+t)/(pi (b-t)) ln((2b-t)/t)
#     R_skin(1 GHz) = 2 Z0 alpha_c;  R_skin(f) = R_skin(1 GHz) sqrt(f / 1 GHz)
#   surface roughness: Hammerstad factor K(f) = 1 + (2/pi) atan(1.4 (Rq/delta)^2)
#   target R(f) = sqrt(R_dc^2 + (K(f) R_skin(f))^2), fitted by gen_channel.tcl with R-L sections
#   dielectric: G(f) = 2 pi f C tan_delta (constant loss tangent), fitted with series R-C branches
#   coupling: Lm = kl L to each adjacent line (a K element), Cm = kc C to each adjacent line.
#     kl = kc in a homogeneous stripline (no far-end crosstalk); the package and connector are given
#     kl > kc (inhomogeneous, some far-end crosstalk). The k values are assumed, not solved.

# What these values give (schematic ladder, ngspice-45, benches/channel_ac.sp, run on 2026-12-18):
#   |S21| with 40 ohm at both ends: 4.28 dB down at 1 GHz, 11.7 dB at 2 GHz, 0.93 dB at 10 MHz (the
#   idle rank's 240 ohm and the DC resistance); the notch of the idle rank's branch is near 1.75 GHz.
#   A closed-form cascade of the same values (exact lossy lines, run once in numpy, not kept) gave
#   4.25 dB at 1 GHz, 1.94 dB with the idle rank's branch removed and 2.31 dB with lossless lines:
#   about 2.3 dB of the loss at 1 GHz comes from the idle rank's branch (0.7 dB of it the DC load of
#   its 240 ohm) and about 1.9 dB from the lines. Typical values do not reach the specification's
#   "about 5 dB"; they land 0.7 dB under it. Crosstalk, one aggressor driven: -38 dB near and far end
#   at 1 GHz, far end -31 dB at 3 GHz.
# Not modelled: temperature (copper's +0.39 %/K would add about 0.15 dB at 1 GHz at 105 C, from the
# closed-form cascade), dispersion of er beyond what the dielectric branches imply, and the package
# and board vias other than the 3 mm stub.

namespace eval rlgc {
    variable pi [expr {acos(-1)}]
    variable mu0 [expr {4.0e-7 * acos(-1)}]   ;# permeability of vacuum (the classical definition)
    variable sec [dict create]
}

# Reads channel/rlgc.txt (or FILE) into the namespace: each "NAME VALUE ..." line sets variable NAME
# (a scalar for one value, a list for several), each "section NAME key value ..." line adds a section
# dict to rlgc::sec in file order. Every value must be a number, every name appear once, and every
# name the generator uses be present, or it is an error.
proc rlgc::load {{file {}}} {
    variable sec
    if {$file eq {}} { set file [file join [file dirname [file normalize [info script]]] rlgc.txt] }
    if {![file readable $file]} { error "rlgc: cannot read $file" }
    set f [open $file r]; set text [read $f]; close $f
    set sec [dict create]
    set seen {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set i [string first # $line]
        if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {[lindex $w 0] eq "section"} {
            set name [lindex $w 1]
            set kv [lrange $w 2 end]
            if {$name eq {} || [llength $kv] % 2} { error "rlgc: line $n of $file: a section needs a name and key value pairs" }
            if {[dict exists $sec $name]} { error "rlgc: line $n of $file: section $name given twice" }
            set d [dict create]
            foreach {k v} $kv {
                if {![string is double -strict $v]} { error "rlgc: line $n of $file: $name $k is not a number: '$v'" }
                if {[dict exists $d $k]} { error "rlgc: line $n of $file: $name $k given twice" }
                dict set d $k $v
            }
            dict set sec $name $d
            continue
        }
        set name [lindex $w 0]
        set vals [lrange $w 1 end]
        if {![llength $vals]} { error "rlgc: line $n of $file: $name has no value" }
        foreach v $vals {
            if {![string is double -strict $v]} { error "rlgc: line $n of $file: $name is not a number: '$v'" }
        }
        if {$name in $seen} { error "rlgc: line $n of $file: $name given twice" }
        lappend seen $name
        variable $name
        set $name [expr {[llength $vals] == 1 ? [lindex $vals 0] : $vals}]
    }
    foreach name {c0 rho_cu c_pad c_dram r_idle len_pkg len_board len_stub len_con len_branch seg_max
                  skin_band diel_band diel_poles skin_nsec loss_every skin_f1 skin_ratio} {
        if {$name ni $seen} { error "rlgc: $file lacks $name" }
    }
    foreach s {pkg brd via con} {
        if {![dict exists $sec $s]} { error "rlgc: $file lacks section $s" }
    }
}
rlgc::load

# Skin depth in copper (m).
proc rlgc::delta {f {rho {}}} {
    variable mu0; variable rho_cu; variable pi
    if {$rho eq {}} { set rho $rho_cu }
    return [expr {sqrt($rho / ($pi * $f * $mu0))}]
}

# Derives L, C, R_dc, R_skin(1 GHz) and b for every section; returns a dict of dicts.
proc rlgc::derive {} {
    variable sec; variable c0; variable mu0; variable rho_cu; variable pi
    set out [dict create]
    dict for {name p} $sec {
        dict with p {}
        set l [expr {$z0 * sqrt($eps) / $c0}]
        set c [expr {sqrt($eps) / ($z0 * $c0)}]
        set rs1g [expr {sqrt($pi * 1e9 * $mu0 * $rho_cu)}]
        set b 0.0
        if {$stripline} {
            set rdc [expr {$rho_cu / ($w * $t)}]
            set b [expr {exp($z0 * sqrt($eps) / 60.0) * 0.67 * $pi * (0.8 * $w + $t) / 4.0}]
            set a [expr {1.0 + 2.0 * $w / ($b - $t) + ($b + $t) / ($pi * ($b - $t)) * log((2.0 * $b - $t) / $t)}]
            set alpha [expr {2.7e-3 * $rs1g * $eps * $z0 / (30.0 * $pi * ($b - $t)) * $a}]
            set rskin [expr {2.0 * $z0 * $alpha}]
        } elseif {$name eq "via"} {
            set rdc [expr {$rho_cu / ($pi * $d * $plating)}]
            set rskin [expr {2.0 * $rs1g / ($pi * $d)}]
        } else {
            set rdc [expr {$rho / ($w * $t)}]
            set rskin [expr {2.0 * sqrt($pi * 1e9 * $mu0 * $rho) / (2.0 * ($w + $t))}]
        }
        dict set out $name [dict merge $p [dict create l $l c $c rdc $rdc rskin1g $rskin b $b]]
    }
    return $out
}

# Target series resistance per metre at frequency f for a derived section dict.
proc rlgc::r_target {d f} {
    variable pi
    set rdc [dict get $d rdc]
    set rq [dict get $d rq]
    set k 1.0
    if {$rq > 0} {
        set dl [delta $f]
        set k [expr {1.0 + 2.0 / $pi * atan(1.4 * ($rq / $dl) ** 2)}]
    }
    set rs [expr {[dict get $d rskin1g] * sqrt($f / 1e9) * $k}]
    return [expr {sqrt($rdc ** 2 + $rs ** 2)}]
}
