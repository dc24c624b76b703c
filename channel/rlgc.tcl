# channel/rlgc.tcl: every per-unit-length and lumped value of the DRAM read channel, with its source.
#
# Sourced by channel/gen_channel.tcl. Values are SI (ohm/m, H/m, F/m, m). The channel is the project's
# own model of the specification's route (40 ohm trace; 25 mm of controller package, 90 mm of board,
# a 3 mm via stub, a connector, a 15 mm branch to each of two ranks with 1 pF of DRAM pin capacitance,
# the idle rank parked at 240 ohm, 200 fF of controller pad and ESD). No field solver was run: the
# geometry below is an assumed stackup, and each figure is either a closed-form formula from it or an
# assumed material value, as its comment says. No compliance with any standard is claimed.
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
    variable c0  299792458.0
    variable mu0 [expr {4.0e-7 * acos(-1)}]
    variable rho_cu 1.72e-8        ;# annealed copper at 20 C, ohm m
    variable pi [expr {acos(-1)}]

    # ---- lumped values of the specification ---------------------------------------------------
    variable c_pad    200e-15      ;# the specification's controller pad and ESD figure (200 fF)
    variable c_dram   1e-12        ;# the specification's DRAM pin capacitance, each rank (1 pF)
    variable r_idle   240.0        ;# the specification's idle-rank parking, to VDDQ (240 ohm)

    # ---- lengths (m) ------------------------------------------------------------------------------
    variable len_pkg    25e-3      ;# the specification's controller package length
    variable len_board  90e-3      ;# the specification's board length; gen_channel.tcl takes 89..91 mm
    variable len_stub   3e-3       ;# the specification's via stub
    variable len_con    4e-3       ;# connector, assumed: a 4 mm pin section (about 1.3 nH, 0.4 pF)
    variable len_branch 15e-3      ;# the specification's branch to each rank
    variable seg_max    2e-3       ;# longest ladder segment: 13.9 ps on the board, a 60 ps edge spans 4

    # ---- section stackups -------------------------------------------------------------------------
    # Each section: z0 (ohm), eps (effective permittivity), w t (trace width and thickness, m),
    # rq (rms copper roughness, m), tand (loss tangent), kl kc (coupling to each adjacent line),
    # stripline 1 when Pozar's stripline formula gives the skin resistance, else rskin_1g is given.
    variable sec
    # Controller package: stripline in a build-up substrate. er 3.4 and tan d 0.012 are assumed values
    # for an epoxy build-up film (published grades span about 0.005 to 0.02); 33 um x 15 um copper is
    # what a 40 ohm stripline needs between planes about 75 um apart (b derived below); semi-additive
    # plated copper is smooth (Rq 0.4 um, assumed). Package pitch is tight: kl 0.10, kc 0.07 (assumed).
    dict set sec pkg {z0 40.0 eps 3.4 w 33e-6 t 15e-6 rq 0.4e-6 tand 0.012 kl 0.10 kc 0.07 stripline 1}
    # Board and the two rank branches: FR-4 stripline. er 4.3 and tan d 0.020 at 1 GHz are the usual
    # figures for plain FR-4 (assumed); 100 um (4 mil) wide, 17.5 um (half-ounce) copper; standard
    # electrodeposited foil, Rq 2.0 um (assumed). Spacing 2w to each neighbour: kl = kc = 0.04 (assumed).
    dict set sec brd {z0 40.0 eps 4.3 w 100e-6 t 17.5e-6 rq 2.0e-6 tand 0.020 kl 0.04 kc 0.04 stripline 1}
    # Via stub: the unused 3 mm of a plated through-hole, 0.25 mm drill, 25 um plating, as a 45 ohm
    # line (a typical barrel-to-antipad figure, assumed) in FR-4 (er 4.3, tan d 0.020). R_dc from the
    # plating ring; skin: Rs / (pi d) for the barrel, doubled for the return path (assumed). Adjacent
    # vias: kl 0.05, kc 0.03 (assumed).
    dict set sec via {z0 45.0 eps 4.3 w 0 t 0 rq 0 tand 0.020 kl 0.05 kc 0.03 stripline 0
                      d 0.25e-3 plating 25e-6}
    # Connector: a 4 mm pin as a 55 ohm short line, eps_eff 3.0 (pin in a plastic housing, partly air),
    # so about 1.3 nH and 0.4 pF (typical of a memory-module connector pin, assumed). Pin alloy about
    # 7e-8 ohm m over a 0.3 mm x 0.2 mm section; skin Rs / perimeter, doubled for the return; housing
    # tan d 0.005. Pins couple more than traces: kl 0.15, kc 0.08 (assumed).
    dict set sec con {z0 55.0 eps 3.0 w 0.3e-3 t 0.2e-3 rq 0 tand 0.005 kl 0.15 kc 0.08 stripline 0
                      rho 7e-8}

    # Fitting bands (Hz) for gen_channel.tcl.
    variable skin_band {10e6 10e9}
    variable diel_band {100e6 10e9}
    variable diel_poles {100e6 1e9 10e9}   ;# corner frequencies of the dielectric R-C branches
    variable skin_nsec 3                   ;# parallel R-L sections in each loss cell's series branch
    variable loss_every 3                  ;# segments per loss cell (6 mm at most: 0.1 dB at 1 GHz)
}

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
