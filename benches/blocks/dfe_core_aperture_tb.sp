* dfe_core_aperture_tb: when, against its clock edge, a StrongARM slicer of dfe_core takes its sample.
* The pad side of gm_deg steps between the lane's two long-run levels (0.65 V and 1.2 V, VREF 0.887 V)
* with a 120 ps ramp; the step's time is swept across one clke rising edge, one run a time. For each run
* the bench prints tau, the time from the clke edge (50 %) to the zero crossing of v(sump)-v(sumn), and q0,
* the even +h1 slicer's decision on that edge (read 0.95 ns after it). The aperture is the tau at which
* the decision flips: a step that crosses zero before it is seen, one that crosses after it is not.
* Both step directions: dir=1 falls (1 to 0), dir=0 rises. Taps and trims carry no current (code 0).
*   ngspice -b dfe_core_aperture_tb.sp   (from benches/blocks, with the kit's .spiceinit and PDK set)
* Figures (schematic, typical as written here: tt / res_typ / cap_typ, 1.2 V, 25 C; `tclsh
* scripts/spice_run.tcl benches/blocks/dfe_core_aperture_tb.sp RUNDIR`, 2026-12-22, commit 5215444,
* 393 CPU s): the falling step is seen up to tau = 22.97 ps and not from 27.43 ps; the rising step up
* to 24.41 ps and not from 28.88 ps (the 5 ps grid): an aperture of about 23 to 27 ps (falling) and 24 to
* 29 ps (rising) after the clke edge, about 26 ps in the middle. It moved: on 2026-12-19 this deck gave
* 30 to 35 ps (falling) and 38 to 43 ps (rising) (benches/lane.tcl, whose 37 ps aperture, mb::aperture,
* is that run's middle), 8 to 14 ps later than now. Cause not checked; the slicer's latch and reset
* changed on 2026-12-20 (design notes). Those figures and these are the schematic's; the lane runs
* dfe_core's extraction, whose aperture this deck does not measure.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/gm_deg.spice
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/dfe_core.spice
.temp 25
.param vdd=1.2
.param vref=0.887 vlo=0.65 vhi=1.2 ts=4n dir=1
.param va={dir*vhi+(1-dir)*vlo} vb={dir*vlo+(1-dir)*vhi}

* ---- sources ----
vdd vdd 0 {vdd}
iibg 0 ibg 20u
ribg ibg 0 1meg
* 1 GHz complementary clocks, 50 ps edges, 50 ohm, into real inverters (as dfe_core_tb)
vck ckin 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vckb ckinb 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rck ckin cki 50
rckb ckinb ckib 50
xie1 clke cki vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xie2 clke cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xio1 clko ckib vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xio2 clko ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xcle clke 0 cap_cmim w=2.5u l=2.5u
xclo clko 0 cap_cmim w=2.5u l=2.5u
* the step on the pad side, VREF on the other, 50 ohm each
vpad pad 0 pwl(0 {va} {ts} {va} {ts+120p} {vb})
rpad pad inp 50
vvref vr 0 {vref}
rvref vr inn 50

* ---- DUT ----
xgm inp inn sump sumn ibg 0 vdd 0 gm_deg
xdut sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 vdd 0 dfe_core

* ---- loads (as dfe_core_tb): h2 DAC on the summing nodes, unroll_mux on each q, DAC drains on jk ----
xcsp sump 0 cap_cmim w=2.5u l=2.5u
xcsn sumn 0 cap_cmim w=2.5u l=2.5u
xcq0 q0 0 cap_cmim w=1.8u l=1.8u
xcq1 q1 0 cap_cmim w=1.8u l=1.8u
xcq2 q2 0 cap_cmim w=1.8u l=1.8u
xcq3 q3 0 cap_cmim w=1.8u l=1.8u
.subckt tb_jload out vss
xcx out vss cap_cmim w=3.5u l=3.5u
.ends tb_jload
xk0p j0p 0 tb_jload
xk0n j0n 0 tb_jload
xk1p j1p 0 tb_jload
xk1n j1n 0 tb_jload
xk2p j2p 0 tb_jload
xk2n j2n 0 tb_jload
xk3p j3p 0 tb_jload
xk3n j3n 0 tb_jload

.control
set num_threads=1
let d = 1
while d >= 0
  alterparam dir = $&d
  let k = 0
  while k < 29
    * ramps that start 4.156 ns on, 5 ps apart: zero crossings from about 20 ps before to
    * 120 ps after the clke edge near 4.27 ns (a first sweep, 25 ps apart over -115 to
    * +685 ps, flipped between 34 and 58 ps in both directions and nowhere else)
    let tsv = 4.156e-9 + k*5e-12
    alterparam ts = $&tsv
    reset
    tran 5p 5.4n 0 5p
    let vd = v(sump)-v(sumn)
    meas tran tc when v(clke)=0.6 rise=1 from=4n
    if d = 1
      meas tran tx when vd=0 fall=1 from=3.5n
    else
      meas tran tx when vd=0 rise=1 from=3.5n
    end
    let tq = tc + 0.95n
    meas tran vq find v(q0) at=$&tq
    let tau_ps = (tx - tc)*1e12
    echo aperture_point dir $&d tau_ps $&tau_ps q0_v $&vq
    let k = k + 1
  end
  let d = d - 1
end
.endc
.end
