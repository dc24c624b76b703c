# slicer_jk_thresh_tb: one StrongARM slicer of dfe_core with its real h1 tap_dac and trim_dac on its jk ports;
# its threshold (at the slicer input) found by bisection, per corner, h1 code, trim value and clock duty.
#   tclsh benches/blocks/slicer_jk_thresh_tb.tcl RUNDIR ?CIRCUITS? ?SET? ?CYCLES?   (from the project's root)
#   tclsh benches/blocks/slicer_jk_thresh_tb.tcl test                     (the arithmetic's own tests)
# SET: lin (default: h1 codes 0 1 2 31 32 62 63 with the trim at 0, and the trim at -31 and +31 with h1 at
# 0, three corners: the h1 linearity proxy and the trim's reach), duty (the slow corner, h1 at 63 beside the
# trim at -31 on the same port, clock duty 45, 50 and 55 %), or both.
# The deck: dfe_core_strongarm (ports inp inn xp xn clk clkb q vdd vss) from CIRCUITS, its inputs from bench
# sources (common mode 0.98 V, differential vdif) through 500 ohm rppd (the summing nodes' loads), clock and
# its complement at 1 GHz through real inverters (50 ps source edges, 50 ohm), q loaded by 13 fF; on the jkn
# port a tap_dac (fsw=8, static driver, sign 1: sinks from its outp = jkn, as the +h1 slicers) at the h1 code,
# its outn on jkp; a trim_dac with s = 0 for negative trim values (sinks from its outn = jkn) and s = 1 for
# positive ones (outp = jkp); 25 uA and 20 uA of bias with 1 Mohm each. Each bisection step is a fresh
# operating point and CYCLES clock cycles (default 4) with the input held; q after the last rising edge says
# whether vdif lies above the threshold (q = 1) or below. 14 steps over -320 .. +320 mV: 0.04 mV resolution (the
# duty set alone: 16 steps over -640 .. +640 mV, 0.02 mV).
# Printed: a line a threshold (corner, code, trim, duty, threshold in mV at the slicer input), then for each
# corner the h1 steps (0 to 1, 1 to 2, 31 to 32, 62 to 63), the mean step (range / 63) and the largest
# listed step over the mean; the trim's reach (thresholds at -31 and +31 against trim 0); the duty set's
# thresholds against 50 %.
# Runs (schematic, 2026-12-20, 4 cycles a step; thresholds at the slicer input, typ / slow / fast):
#   circuits of 2026-12-19 (PMOS diode, 1:1 NMOS copy on the integration node): h1 range 106.3 / 145.2 /
#     91.6 mV; steps 0-1 5.70 / 5.82 / 2.85 mV, 1-2 2.73 / 3.24 / 5.78 mV, 31-32 1.56 / 2.11 / 1.33 mV,
#     62-63 1.68 / 2.54 / 1.64 mV (largest over mean 3.38 / 2.53 / 3.98); trim -31 / +31: +96.7 / -94.2,
#     +131.8 / -130.0, +83.8 / -80.6 mV;
#     slow, h1 63 beside trim -31: 348.0 mV at 50 % duty, +0.37 mV at 45 %, +0.92 mV at 55 %
#   the steered 8:1 port mirror (dfe_core_jkport with its steering pair on clk / clkb): h1 range 18.1 /
#     22.2 / 23.4 mV, 31-32 -0.16 mV at typ; trim -31 / +31: +18.9 / -17.1, +23.4 / -22.2, +22.0 / -19.6 mV;
#     duty +1.35 / +0.94 mV (45 / 55 % against 50 %)
source [file join [file dirname [info script]] .. .. scripts ngspice.tcl]
namespace eval sjt {
    variable corners {
        typ  {mos_tt res_typ cap_typ 25 1.2}
        slow {mos_ss res_wcs cap_wcs 105 1.14}
        fast {mos_ff res_bcs cap_bcs 0 1.26}
    }
    variable steps 14
    variable span 0.32
    # each step's transient: the decision read after the last of its rising clock edges
    variable ncyc 4
}

proc sjt::bits {code n} {
    set b {}
    for {set i 0} {$i < $n} {incr i} { lappend b [expr {($code >> $i) & 1 ? "ctl1" : "ctl0"}] }
    return $b
}

# The .subckt line of NAME in FILE (as a list of words); error if absent.
proc sjt::subckt_line {file name} {
    set f [open $file r]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt $name *" $line]} { return [string map {= " = "} $line] }
    }
    error "slicer_jk_thresh: no .subckt $name in $file"
}

# One deck: the threshold of one {corner code trim duty} by bisection.
proc sjt::deck {corner circ code trim duty} {
    variable corners; variable steps; variable span; variable ncyc
    lassign [dict get $corners $corner] mos res cap temp vdd
    set c [file normalize $circ]
    set tstop [format %.2fn [expr {$ncyc + 0.2}]]
    set tq [format %.2fn [expr {$ncyc + 0.15}]]
    set pw [format %.0fp [expr {$duty * 10.0 - 50}]]
    set d "* slicer_jk_thresh_tb at $corner, h1 $code, trim $trim, duty $duty %\n"
    append d ".lib cornerMOSlv.lib $mos\n.lib cornerRES.lib $res\n.lib cornerCAP.lib $cap\n.temp $temp\n"
    # 1 Tohm from every node to ground: some of the search's operating points otherwise meet a singular
    # matrix (recovered by gmin stepping, which the run's checks count as a failure)
    append d ".option rshunt=1e12\n"
    foreach f {dfe_core_strongarm tap_dac trim_dac} { append d ".include [file join $c $f.spice]\n" }
    append d ".param vdd=$vdd vcm=0.98 vdif=0\n"
    append d "vdd vdd 0 {vdd}\nvss vss 0 0\nvbb vbb 0 {vdd}\n"
    append d "iih vbb ibh 25u\nrih vbb ibh 1meg\niit vbb ibt 20u\nrit vbb ibt 1meg\n"
    append d "vhi hi 0 {vdd}\nrhi hi ctl1 1k\nrlo vss ctl0 1k\n"
    append d "vinp sp 0 {vcm+vdif/2}\nvinn sn 0 {vcm-vdif/2}\n"
    append d "xrp sp inp vss rppd w=2u l=3.6u b=0 m=1\nxrn sn inn vss rppd w=2u l=3.6u b=0 m=1\n"
    append d "vck ckin 0 pulse({vdd} 0 0.2n 50p 50p $pw 1n)\nrck ckin cki 50\n"
    append d "xi1 clk cki vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1\nxi2 clk cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1\n"
    append d "vckb ckinb 0 pulse(0 {vdd} 0.2n 50p 50p $pw 1n)\nrckb ckinb ckib 50\n"
    append d "xi3 clkb ckib vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1\nxi4 clkb ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1\n"
    append d "xclb clkb 0 cap_cmim w=2.5u l=2.5u\nxcl clk 0 cap_cmim w=2.5u l=2.5u\n"
    # the slicer's port list and tap_dac's parameters as the circuit files give them: a slicer without the
    # clkb port (the cut before the steered port mirrors) and a tap_dac without fsw are instanced as they are
    set sl [sjt::subckt_line [file join $c dfe_core_strongarm.spice] dfe_core_strongarm]
    set tl [sjt::subckt_line [file join $c tap_dac.spice] tap_dac]
    set ck [expr {"clkb" in $sl ? "clk clkb" : "clk"}]
    set fsw [expr {[string match "*fsw=*" $tl] ? " fsw=8" : ""}]
    append d "xs inp inn jp jn $ck q vdd vss dfe_core_strongarm\nxcq q 0 cap_cmim w=2.9u l=2.9u\ncwp jp 0 3f\ncwn jn 0 3f\n"
    append d "xh1 ctl1 ctl0 ctl1 [join [sjt::bits $code 6]] jn jp ibh vdd vss tap_dac$fsw\n"
    append d "xtr [expr {$trim > 0 ? "ctl1" : "ctl0"}] [join [sjt::bits [expr {abs($trim)}] 5]] jp jn ibt vdd vss trim_dac\n"
    # the search's own vectors live in the const plot; each step's tran plot is read, then destroyed
    append d ".control\nset num_threads=1\nsetplot const\nlet lo = -$span\nlet hi = $span\nlet i = 0\n"
    append d "while i < $steps\n  let mid = (lo + hi) / 2\n  alterparam vdif = \$&mid\n  reset\n  tran 10p $tstop\n"
    append d "  let qv = -1\n  meas tran qv find v(q) at=$tq\n  set qs = \"\$&qv\"\n  setplot const\n  destroy all\n  let qq = \$qs\n"
    append d "  if qq < -0.5\n    echo \"SJT_ERROR no q\"\n  end\n"
    append d "  if qq > $vdd / 2\n    let hi = mid\n  else\n    let lo = mid\n  end\n  let i = i + 1\nend\n"
    append d "let thr = (lo + hi) / 2\necho \"SJT $corner $code $trim $duty \$&thr\"\n.endc\n.end\n"
    return $d
}

# Parses SJT lines into a dict {corner code trim duty} -> threshold (V); errors on garbled lines,
# SJT_ERROR lines, or a threshold at the search's bounds (outside the range).
proc sjt::parse {text} {
    variable span
    set out {}
    foreach line [split $text \n] {
        if {[string match "SJT_ERROR*" $line]} { error "slicer_jk_thresh: $line" }
        if {![string match "SJT *" $line]} continue
        if {[llength $line] != 6} { error "slicer_jk_thresh: garbled line '$line'" }
        lassign $line - c code trim duty th
        foreach v [list $code $trim $duty $th] {
            if {![string is double -strict $v]} { error "slicer_jk_thresh: '$v' is not a number in '$line'" }
        }
        if {abs(abs($th) - $span) < 0.001} { error "slicer_jk_thresh: threshold at the search's bound in '$line'" }
        dict set out [list $c $code $trim $duty] $th
    }
    return $out
}

# h1 figures of one corner from thresholds at codes 0 1 2 31 32 62 63 (trim 0, duty 50): the listed steps,
# the mean step (range / 63) and the largest listed step over the mean (steps taken as absolute values).
proc sjt::h1fig {res corner} {
    foreach k {0 1 2 31 32 62 63} {
        set key [list $corner $k 0 50]
        if {![dict exists $res $key]} { error "slicer_jk_thresh: no threshold for $key" }
        set t($k) [dict get $res $key]
    }
    set steps [list [expr {$t(1) - $t(0)}] [expr {$t(2) - $t(1)}] [expr {$t(32) - $t(31)}] [expr {$t(63) - $t(62)}]]
    set range [expr {$t(63) - $t(0)}]
    set mean [expr {$range / 63.0}]
    if {$mean == 0} { error "slicer_jk_thresh: no h1 range at $corner" }
    set big 0
    foreach s $steps { if {abs($s) > $big} { set big [expr {abs($s)}] } }
    return [list $range $mean $steps [expr {$big / abs($mean)}]]
}

proc sjt::test {} {
    set t ""
    foreach {k v} {0 0.001 1 0.004 2 0.0065 31 0.0800 32 0.0830 62 0.158 63 0.1603} { append t "SJT a $k 0 50 $v\n" }
    set r [sjt::parse $t]
    lassign [sjt::h1fig $r a] range mean steps ratio
    if {abs($range - 0.1593) > 1e-9} { error "test: range" }
    if {abs($ratio - 0.003 / (0.1593 / 63)) > 1e-9} { error "test: the largest step must be the first (3 mV)" }
    # the same with the largest step last: the order must not matter
    set t2 [string map {"SJT a 63 0 50 0.1603" "SJT a 63 0 50 0.1640"} $t]
    lassign [sjt::h1fig [sjt::parse $t2] a] - mean2 - ratio2
    if {abs($ratio2 - 0.006 / $mean2) > 1e-9} { error "test: the largest step must be the last (6 mV)" }
    if {![catch {sjt::parse "SJT a 0 0 50 x"}]} { error "test: a garbled line must fail" }
    if {![catch {sjt::parse "SJT a 0 0 50 0.31999"}]} { error "test: a threshold at the bound must fail" }
    if {![catch {sjt::parse "SJT_ERROR no q"}]} { error "test: a missing decision must fail" }
    if {![catch {sjt::h1fig [sjt::parse "SJT a 0 0 50 0.001"] a}]} { error "test: a missing code must fail" }
    puts "slicer_jk_thresh_tb tests: 6 of 6 passed"
}

proc sjt::main {argv} {
    if {[lindex $argv 0] eq "test"} { sjt::test; return }
    variable ncyc
    if {[llength $argv] < 1 || [llength $argv] > 4} { puts stderr "usage: tclsh benches/blocks/slicer_jk_thresh_tb.tcl RUNDIR ?CIRCUITS? ?lin|duty|both? ?CYCLES?"; exit 2 }
    if {[llength $argv] == 4} {
        set ncyc [lindex $argv 3]
        if {![string is integer -strict $ncyc] || $ncyc < 2} { error "slicer_jk_thresh: CYCLES must be an integer of at least 2" }
    }
    set rundir [lindex $argv 0]
    set circ [expr {[llength $argv] >= 2 ? [lindex $argv 1] : "circuits"}]
    set set [expr {[llength $argv] >= 3 ? [lindex $argv 2] : "lin"}]
    set cases {}
    if {$set in {lin both}} {
        foreach c {typ slow fast} {
            foreach k {0 1 2 31 32 62 63} { lappend cases [list $c $k 0 50] }
            lappend cases [list $c 0 -31 50] [list $c 0 31 50]
        }
    }
    if {$set in {duty both}} {
        foreach du {45 50 55} { lappend cases [list slow 63 -31 $du] }
    }
    if {![llength $cases]} { error "slicer_jk_thresh: unknown set '$set'" }
    # the duty set's thresholds (the full h1 beside the trim's full reach) may lie beyond 320 mV
    variable span; variable steps
    if {$set eq "duty"} { set span 0.64; set steps 16 }
    set jobs {}
    foreach cs $cases {
        lassign $cs c k tr du
        set dir [file join $rundir [join [list $c h$k t$tr d$du] _]]
        file mkdir $dir
        set f [open [file join $dir th.sp] w]; puts -nonewline $f [sjt::deck $c $circ $k $tr $du]; close $f
        lappend jobs [list [file join $dir th.sp] $dir run.log]
    }
    set text ""
    foreach {a b} $jobs {
        set js [list $a]; if {$b ne ""} { lappend js $b }
        foreach log [ngs::run_parallel $js] { set f [open $log r]; append text [read $f]; close $f }
    }
    set res [sjt::parse $text]
    if {[dict size $res] != [llength $cases]} { error "slicer_jk_thresh: [dict size $res] thresholds for [llength $cases] cases" }
    foreach key [dict keys $res] { puts [format "%-5s h1 %2d trim %3d duty %d %%: threshold %8.3f mV" {*}$key [expr {[dict get $res $key] * 1e3}]] }
    if {$set in {lin both}} {
        foreach c {typ slow fast} {
            lassign [sjt::h1fig $res $c] range mean steps ratio
            puts [format "%-5s h1 range %.2f mV, mean step %.3f mV, steps 0-1 1-2 31-32 62-63: %s mV, largest over mean %.2f" \
                $c [expr {$range * 1e3}] [expr {$mean * 1e3}] [join [lmap s $steps {format %.3f [expr {$s * 1e3}]}] " "] $ratio]
            set t0 [dict get $res [list $c 0 0 50]]
            puts [format "%-5s trim reach: -31 %+.2f mV, +31 %+.2f mV (against trim 0)" $c \
                [expr {([dict get $res [list $c 0 -31 50]] - $t0) * 1e3}] [expr {([dict get $res [list $c 0 31 50]] - $t0) * 1e3}]]
        }
    }
    if {$set in {duty both}} {
        set t50 [dict get $res {slow 63 -31 50}]
        foreach du {45 55} {
            puts [format "slow  duty %d %% against 50 %%: %+.3f mV" $du [expr {([dict get $res [list slow 63 -31 $du]] - $t50) * 1e3}]]
        }
    }
}
sjt::main $argv
