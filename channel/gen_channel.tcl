# channel/gen_channel.tcl: writes the coupled RLGC ladder of the DRAM read channel.
#
#   tclsh channel/gen_channel.tcl ?-board_mm 90? ?-outdir channel?
#
# Reads every value from channel/rlgc.txt (through channel/rlgc.tcl) and writes two subcircuits:
#   route_dq.spice   .subckt route_dq pad_a1 pad_v pad_a2 dram_a1 dram_v dram_a2 vddq vss
#                    three coupled lines (aggressor 1, victim, aggressor 2; the victim in the middle)
#   route_dqs.spice  .subckt route_dqs pad_t pad_c dram_t dram_c vddq vss
#                    the DQS pair's own copy of the route (two coupled lines)
# Each line: pad (200 fF) - package - board - via (3 mm open stub) - connector - tee, and from the tee
# a branch to the active rank (pin at dram_*, 1 pF) and a branch to the idle rank (1 pF, 240 ohm to
# vddq, inside). The committed files are generated at the default 90 mm; -board_mm (89 to 91, the
# specification's spread across the byte) and -outdir make a variant elsewhere.
#
# Ladder. Each section is cut into ceil(len / 2 mm) segments (13.9 ps on the board: a 60 ps edge
# spans four). Every segment has its external inductance L (coupled to the adjacent lines' L by a K
# element) and, pi form, its shunt C to vss and C_m to each adjacent line (half a segment at each end
# of a section, so a junction gets half from each side). To keep the node count lean the losses are
# lumped in loss cells of up to three segments (6 mm, about 0.1 dB at 1 GHz on the board): a cell's
# series branch adds
#   R_dc - (R1 || L1) - (R2 || L2) - (R3 || L3)
# in its middle segment, where the parallel R-L sections, with corners in a geometric series, make R
# grow from R_dc as sqrt(f) (with roughness) from 10 MHz to 10 GHz; their inductance is the
# conductor's internal inductance, which falls with frequency (the segment L is the nominal L less
# the internal part at 1 GHz, so Z0 and delay are nominal at 1 GHz; below about 50 MHz the fit's
# internal inductance runs up to 25 % of L on the board and 46 % in the package, about twice a DC
# estimate, which raises Z0 there and matters little at 2 Gb/s). The cell's dielectric loss is three series R-C branches
# to vss at one node, with corners 0.1, 1 and 10 GHz, giving G = 2 pi f C tan_delta within a few
# percent from 0.1 to 10 GHz (the branches' extra capacitance below 1 GHz is the dielectric's
# dispersion; C_g is set so that the total at 1 GHz is C).
# Approximations: no mutual resistance (proximity effect) and no loss in C_m; the loss of C_m is
# carried by the ground branches, which are fitted to the whole C.

set here [file dirname [file normalize [info script]]]
source [file join $here rlgc.tcl]

set board_mm 90.0
set outdir $here
foreach {k v} $argv {
    switch -- $k {
        -board_mm { set board_mm $v }
        -outdir   { set outdir $v }
        default   { puts stderr "gen_channel: unknown option $k"; exit 2 }
    }
}
if {![string is double -strict $board_mm] || $board_mm < 89.0 || $board_mm > 91.0} {
    puts stderr "gen_channel: -board_mm must be 89 to 91 (the specification's spread), got $board_mm"
    exit 2
}
set rlgc::len_board [expr {$board_mm * 1e-3}]
set PI [expr {acos(-1)}]

# ---- small linear algebra ---------------------------------------------------------------------
# Least squares: rows of A and the vector b; returns x minimising |A x - b| (normal equations).
proc lsq {A b} {
    set n [llength [lindex $A 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set M($i,$j) 0.0 }
    }
    foreach row $A bi $b {
        for {set i 0} {$i < $n} {incr i} {
            set ai [lindex $row $i]
            for {set j 0} {$j < $n} {incr j} {
                set M($i,$j) [expr {$M($i,$j) + $ai * [lindex $row $j]}]
            }
            set M($i,$n) [expr {$M($i,$n) + $ai * $bi}]
        }
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs($M($r,$c)) > abs($M($p,$c))} { set p $r }
        }
        if {abs($M($p,$c)) < 1e-300} { error "lsq: singular system" }
        if {$p != $c} {
            for {set j 0} {$j <= $n} {incr j} {
                set t $M($c,$j); set M($c,$j) $M($p,$j); set M($p,$j) $t
            }
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {$M($r,$c) / $M($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set M($r,$j) [expr {$M($r,$j) - $f * $M($c,$j)}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {$M($i,$n) / $M($i,$i)}] }
    return $x
}

proc logspace {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$a * pow($b / $a, double($i) / ($n - 1))}]
    }
    return $out
}

# ---- skin-effect fit --------------------------------------------------------------------------
# Series impedance per metre: R_dc + j w L + sum_k (j w L_k R_k) / (R_k + j w L_k), w_k = R_k / L_k.
# Re part: R_dc + sum_k R_k x^2 / (1 + x^2), x = w / w_k: linear in R_k once the corners are fixed.
# The corners are scanned (first corner and ratio); the set with the least worst relative error and
# every R_k > 0 wins. Returns {maxerr {f1 f2 f3} {R1 R2 R3}} per metre.
proc skin_real {rdc fk rk f} {
    set r $rdc
    foreach fc $fk rc $rk {
        set x2 [expr {($f / $fc) ** 2}]
        set r [expr {$r + $rc * $x2 / (1.0 + $x2)}]
    }
    return $r
}
proc fit_skin {d} {
    lassign $rlgc::skin_band fa fb
    set fs [logspace $fa $fb 31]
    set rdc [dict get $d rdc]
    set best {}
    foreach f1 $rlgc::skin_f1 {
        foreach ratio $rlgc::skin_ratio {
            set fk {}
            for {set k 0} {$k < $rlgc::skin_nsec} {incr k} { lappend fk [expr {$f1 * $ratio ** $k}] }
            set A {}; set b {}
            foreach f $fs {
                set tg [rlgc::r_target $d $f]
                set row {}
                foreach fc $fk {
                    set x2 [expr {($f / $fc) ** 2}]
                    lappend row [expr {$x2 / (1.0 + $x2) / $tg}]
                }
                lappend A $row
                lappend b [expr {($tg - $rdc) / $tg}]
            }
            set rk [lsq $A $b]
            set ok 1
            foreach r $rk { if {$r <= 0} { set ok 0 } }
            if {!$ok} continue
            set err 0.0
            foreach f $fs {
                set e [expr {abs([skin_real $rdc $fk $rk $f] / [rlgc::r_target $d $f] - 1.0)}]
                if {$e > $err} { set err $e }
            }
            if {$best eq {} || $err < [lindex $best 0]} { set best [list $err $fk $rk] }
        }
    }
    if {$best eq {}} { error "fit_skin: no fit with positive sections" }
    return $best
}

# ---- dielectric fit ---------------------------------------------------------------------------
# Branch k: C_k in series with R_k, tau_k = R_k C_k = 1 / (2 pi f_k). Its conductance is
# C_k w (w tau_k) / (1 + (w tau_k)^2). With C_k = a_k C tan_delta, G = w C tan_delta needs
# sum_k a_k (w tau_k) / (1 + (w tau_k)^2) = 1 over the band: one fit serves every section.
proc diel_shape {ak f} {
    set s 0.0
    foreach a $ak fp $rlgc::diel_poles {
        set wt [expr {$f / $fp}]
        set s [expr {$s + $a * $wt / (1.0 + $wt * $wt)}]
    }
    return $s
}
proc fit_diel {} {
    lassign $rlgc::diel_band fa fb
    set A {}; set b {}
    foreach f [logspace $fa $fb 21] {
        set row {}
        foreach fp $rlgc::diel_poles {
            set wt [expr {$f / $fp}]
            lappend row [expr {$wt / (1.0 + $wt * $wt)}]
        }
        lappend A $row; lappend b 1.0
    }
    set ak [lsq $A $b]
    set err 0.0
    foreach f [logspace $fa $fb 21] {
        set e [expr {abs([diel_shape $ak $f] - 1.0)}]
        if {$e > $err} { set err $e }
    }
    return [list $err $ak]
}

# ---- build ------------------------------------------------------------------------------------
set D [rlgc::derive]
set skinfit [dict create]
foreach s [dict keys $D] { dict set skinfit $s [fit_skin [dict get $D $s]] }
lassign [fit_diel] dielerr AK

proc g {v} { return [format %.6g $v] }

# Element writer with pi-form shunt accumulation. Globals: body (netlist lines), CG, CK, CM.
proc add {line} { global body; lappend body $line }
proc shunt {node dnode w d dl} {
    # node takes C_g; dnode, the node of its loss cell, takes the dielectric branches.
    # w: 0.5 at a section end, 1 inside. d: derived section dict.
    global CG CK AK PI
    set c [dict get $d c]
    set td [dict get $d tand]
    set cdisp 0.0
    set k 0
    foreach a $AK fp $rlgc::diel_poles {
        set ck [expr {$a * $c * $td}]
        set cdisp [expr {$cdisp + $ck / (1.0 + (1e9 / $fp) ** 2)}]
        if {![info exists CK($dnode,$k)]} { set CK($dnode,$k) 0.0 }
        set CK($dnode,$k) [expr {$CK($dnode,$k) + $w * $ck * $dl}]
        incr k
    }
    # total C at 1 GHz = C_g + n C_m + branches; C_m is added by mutual below, subtracted here.
    if {![info exists CG($node)]} { set CG($node) 0.0 }
    set CG($node) [expr {$CG($node) + $w * ($c - $cdisp) * $dl}]
}
proc mutual {na nb w d dl} {
    global CG CM
    set cm [expr {[dict get $d kc] * [dict get $d c] * $w * $dl}]
    set key "$na $nb"
    if {![info exists CM($key)]} { set CM($key) 0.0 }
    set CM($key) [expr {$CM($key) + $cm}]
    set CG($na) [expr {$CG($na) - $cm}]
    set CG($nb) [expr {$CG($nb) - $cm}]
}

# One section of all lines: sec name, parameter set, per-line from/to nodes, length.
proc section {sname pset labels from to len} {
    global D skinfit
    set d [dict get $D $pset]
    set n [expr {int(ceil($len / $rlgc::seg_max - 1e-9))}]
    set dl [expr {$len / $n}]
    lassign [dict get $skinfit $pset] err fk rk
    # external L: the nominal L less the sections' internal inductance at 1 GHz, so that, as for C,
    # the line has its nominal Z0 and delay at 1 GHz
    set lint 0.0
    foreach fc $fk rc $rk { set lint [expr {$lint + $rc / (2.0 * acos(-1) * $fc) / (1.0 + (1e9 / $fc) ** 2)}] }
    set l0 [expr {([dict get $d l] - $lint) * $dl}]
    set rdc [expr {[dict get $d rdc] * $dl}]
    add "* section $sname ($pset): [g [expr {$len * 1e3}]] mm in $n segments of [g [expr {$dl * 1e3}]] mm"
    foreach L $labels f $from t $to {
        for {set j 0} {$j <= $n} {incr j} {
            if {$j == 0} { set nd($L,$j) $f } elseif {$j == $n} { set nd($L,$j) $t } else { set nd($L,$j) "${sname}_${L}_$j" }
        }
    }
    # Loss cells: segments are grouped by up to rlgc::loss_every; each group's series loss network
    # (R_dc and the R-L sections of all its segments) sits in its middle segment, and its dielectric
    # branches at that segment's far node. Every segment keeps its own L, C and coupling.
    set ngrp [expr {int(ceil(double($n) / $rlgc::loss_every))}]
    for {set j 1} {$j <= $n} {incr j} {
        set grp($j) [expr {($j - 1) * $ngrp / $n}]
        lappend members($grp($j)) $j
    }
    set grp(0) 0
    for {set m 0} {$m < $ngrp} {incr m} {
        set cnt($m) [llength $members($m)]
        set lossseg($m) [lindex $members($m) [expr {$cnt($m) / 2}]]
    }
    add "*   loss cells: $ngrp (R_dc, skin R-L sections and dielectric R-C branches lumped per cell)"
    foreach L $labels {
        for {set j 1} {$j <= $n} {incr j} {
            set a $nd($L,[expr {$j - 1}])
            set base "${sname}_${L}_${j}"
            set m $grp($j)
            if {$lossseg($m) != $j} {
                add "L${base} $a $nd($L,$j) [g $l0]"
                continue
            }
            set c $cnt($m)
            add "R${base} $a ${base}x0 [g [expr {$rdc * $c}]]"
            add "L${base} ${base}x0 ${base}x1 [g $l0]"
            set prev "${base}x1"
            set k 0
            foreach fc $fk rc $rk {
                incr k
                set next [expr {$k == [llength $fk] ? $nd($L,$j) : "${base}x[expr {$k + 1}]"}]
                set rs [expr {$rc * $dl * $c}]
                set ls [expr {$rs / (2.0 * acos(-1) * $fc)}]
                add "R${base}s$k $prev $next [g $rs]"
                add "L${base}s$k $prev $next [g $ls]"
                set prev $next
            }
        }
        for {set j 0} {$j <= $n} {incr j} {
            set dnode $nd($L,$lossseg($grp($j)))
            shunt $nd($L,$j) $dnode [expr {($j == 0 || $j == $n) ? 0.5 : 1.0}] $d $dl
        }
    }
    # coupling between adjacent lines
    set kl [dict get $d kl]
    for {set i 0} {$i < [llength $labels] - 1} {incr i} {
        set La [lindex $labels $i]; set Lb [lindex $labels [expr {$i + 1}]]
        for {set j 1} {$j <= $n} {incr j} {
            add "K${sname}_${La}${Lb}_$j L${sname}_${La}_$j L${sname}_${Lb}_$j [g $kl]"
        }
        for {set j 0} {$j <= $n} {incr j} {
            mutual $nd($La,$j) $nd($Lb,$j) [expr {($j == 0 || $j == $n) ? 0.5 : 1.0}] $d $dl
        }
    }
}

proc route {subname labels portorder desc} {
    global body CG CK CM outdir board_mm AK
    set body {}
    array unset CG; array unset CK; array unset CM
    array set CG {}; array set CK {}; array set CM {}
    set pad {}; set j1 {}; set via {}; set stub {}; set tee {}; set dram {}; set idle {}
    foreach L $labels {
        lappend pad pad_$L; lappend j1 pb_$L; lappend via via_$L; lappend stub stubend_$L
        lappend tee tee_$L; lappend dram dram_$L; lappend idle idle_$L
    }
    section pkg pkg $labels $pad $j1 $rlgc::len_pkg
    section brd brd $labels $j1 $via $rlgc::len_board
    section stb via $labels $via $stub $rlgc::len_stub
    section con con $labels $via $tee $rlgc::len_con
    section bra brd $labels $tee $dram $rlgc::len_branch
    section brb brd $labels $tee $idle $rlgc::len_branch
    add "* shunt capacitance of the ladder nodes (ground part, mutual part, dielectric R-C branches)"
    foreach node [lsort -dictionary [array names CG]] {
        if {$CG($node) <= 0} { error "negative ground capacitance at $node" }
        add "C_$node $node vss [g $CG($node)]"
        if {![info exists CK($node,0)]} continue
        set k 0
        foreach fp $rlgc::diel_poles {
            set ck $CK($node,$k)
            set rk [expr {1.0 / (2.0 * acos(-1) * $fp * $ck)}]
            add "R_${node}_d$k $node ${node}_d$k [g $rk]"
            add "C_${node}_d$k ${node}_d$k vss [g $ck]"
            incr k
        }
    }
    foreach key [lsort -dictionary [array names CM]] {
        lassign $key a b
        add "CM_${a}_$b $a $b [g $CM($key)]"
    }
    add "* lumped values of the specification"
    foreach L $labels {
        add "* the specification's controller pad and ESD figure (the kit's bondpad model is empty)"
        add "Cpad_$L pad_$L vss [g $rlgc::c_pad]"
        add "Cdram_$L dram_$L vss [g $rlgc::c_dram]"
        add "Cidle_$L idle_$L vss [g $rlgc::c_dram]"
        add "Ridle_$L idle_$L vddq [g $rlgc::r_idle]"
    }
    set nl 0; set nc 0; set nr 0; set nk 0
    foreach ln $body {
        switch -- [string index $ln 0] { L {incr nl} C {incr nc} R {incr nr} K {incr nk} }
    }
    set file [file join $outdir $subname.spice]
    set f [open $file w]
    puts $f "* Generated by channel/gen_channel.tcl from channel/rlgc.tcl: do not edit; change those and regenerate."
    puts $f "* $subname: $desc"
    puts $f "* Board length [g $board_mm] mm. Ports: $portorder"
    puts $f "* Elements: $nr R, $nl L, $nc C, $nk K."
    puts $f ".subckt $subname $portorder"
    foreach ln $body { puts $f $ln }
    puts $f ".ends $subname"
    close $f
    return [list $file $nr $nl $nc $nk]
}

file mkdir $outdir
puts "gen_channel: board [g $board_mm] mm"
dict for {s d} $D {
    lassign [dict get $skinfit $s] err fk rk
    puts [format "  %-4s L %.4g nH/mm  C %.4g pF/mm  Rdc %.4g ohm/m  Rskin(1G) %.4g ohm/m  b %.3g um  R fit corners %s Hz, worst %.1f %%" \
        $s [expr {[dict get $d l] * 1e6}] [expr {[dict get $d c] * 1e9}] [dict get $d rdc] \
        [dict get $d rskin1g] [expr {[dict get $d b] * 1e6}] [join [lmap x $fk {format %.3g $x}] /] [expr {$err * 100}]]
    foreach f {10e6 100e6 1e9 5e9} {
        # internal inductance of the fitted sections: L_k / (1 + x^2), L_k = R_k / w_k
        set lint 0.0
        foreach fc $fk rc $rk {
            set lint [expr {$lint + $rc / (2.0 * acos(-1) * $fc) / (1.0 + ($f / $fc) ** 2)}]
        }
        puts [format "       %-7s R target %8.4g fitted %8.4g ohm/m, internal L %5.1f %% of L" [format %gHz $f] \
            [rlgc::r_target $d $f] [skin_real [dict get $d rdc] $fk $rk $f] [expr {100.0 * $lint / [dict get $d l]}]]
    }
}
puts [format "  dielectric branches at %s Hz: a = %s, worst G error %.1f %% over %s Hz" \
    [join $rlgc::diel_poles /] [join [lmap x $AK {format %.4f $x}] /] [expr {$dielerr * 100}] [join $rlgc::diel_band ..]]
foreach r [list \
    [route route_dq {a1 v a2} "pad_a1 pad_v pad_a2 dram_a1 dram_v dram_a2 vddq vss" \
        "three coupled lines of the DQ route (aggressor 1, victim, aggressor 2; victim in the middle)"] \
    [route route_dqs {t c} "pad_t pad_c dram_t dram_c vddq vss" \
        "the DQS pair's copy of the route (two coupled lines)"]] {
    lassign $r file nr nl nc nk
    puts "  wrote $file: $nr R, $nl L, $nc C, $nk K"
}
