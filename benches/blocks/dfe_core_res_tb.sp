* dfe_core_res_tb: resolution time, kickback and supply current of dfe_core
* The pad side of gm_deg is a square wave (4 ns period, 50 ps edges, 50 ohm) against VREF, with edges
* 250 ps before the clke rising edges, so each slicer's decision changes every 2 ns. Two runs: about
* 5 mV and about 50 mV at the summing nodes (the figure printed is the measured v(sump)-v(sumn)).
* Resolution: clock rising edge (50 %) to qk (50 %), rising and falling. Kickback: peak-to-peak of the
* differential and the common-mode summing voltage over one clock period with the input held.
* Figures (schematic, typical as written here: tt / res_typ / cap_typ, 1.2 V, 25 C; `tclsh
* scripts/spice_run.tcl benches/blocks/dfe_core_res_tb.sp RUNDIR`, 2026-12-22, commit 5215444, 87 CPU s):
*                                             run 1        run 2
*   input, v(sump) - v(sumn) held             4.89 mV      49.6 mV
*   resolution, q0 rising / falling           244 / 282 ps 188 / 227 ps
*   resolution, q2 rising / falling           246 / 284 ps 189 / 227 ps
*   kickback, differential / common mode pp   6.4 / 45.8 mV 17.4 / 46.5 mV
*   left of it at the next sampling instant   0.005 mV     -0.004 mV
*   current from vdd (dfe_core, gm_deg)       1296 uA      1271 uA
* Before, on the previous slicer cut (circuits/dfe_core.spice quotes it): 307 / 341 ps at 5 mV and
* 220 / 245 ps at 50 mV. The slicer has changed since (the cuts of 2026-12-19 and 2026-12-20); that
* header's own resolution figures (237 / 257 and 180 / 200 ps) are from another deck (the real DACs on
* the ports, overdrive beyond the measured threshold), not from this one.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/gm_deg.spice
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/dfe_core.spice
.temp 25
.param vdd=1.2 vddq=1.2
.param vref=0.887 vamp=0.0098
.param i0p=0 i0n=0 i1p=0 i1n=0 i2p=0 i2n=0 i3p=0 i3n=0

* ---- sources ----
vdd vdd 0 {vdd}
* the clock inverters have their own supply so that the dfe_core current is read alone
vddb vddb 0 {vdd}
* gm_deg's bias current, 20 uA, 1 Mohm source impedance (dfe_core has no bias input)
iibg 0 ibg 20u
ribg ibg 0 1meg
* 1 GHz complementary clocks, 50 ps edges, 50 ohm, into real inverters
vck ckin 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vckb ckinb 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rck ckin cki 50
rckb ckinb ckib 50
xie1 clke cki vddb vddb sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xie2 clke cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xio1 clko ckib vddb vddb sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xio2 clko ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* other clock loads outside dfe_core (latches, deserialiser), about 10 fF each
xcle clke 0 cap_cmim w=2.5u l=2.5u
xclo clko 0 cap_cmim w=2.5u l=2.5u
* square wave on the pad side: rises at 2 ns + k 4 ns, VREF on the other side, 50 ohm each
vpad pad 0 pulse({vref-vamp} {vref+vamp} 2n 50p 50p 1.95n 4n)
rpad pad inp 50
vvref vr 0 {vref}
rvref vr inn 50

* ---- DUT: gm_deg drives the summing nodes of dfe_core ----
xgm inp inn sump sumn ibg 0 vdd 0 gm_deg
* dfe_core from its own supply (its summing loads carry the gm_deg current); gm_deg vdd is tied to it
xdut sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 vdd 0 dfe_core

* ---- loads ----
* h2 tap_dac output capacitance on the summing nodes, about 10 fF each
xcsp sump 0 cap_cmim w=2.5u l=2.5u
xcsn sumn 0 cap_cmim w=2.5u l=2.5u
* unroll_mux input on each q, about 5 fF
xcq0 q0 0 cap_cmim w=1.8u l=1.8u
xcq1 q1 0 cap_cmim w=1.8u l=1.8u
xcq2 q2 0 cap_cmim w=1.8u l=1.8u
xcq3 q3 0 cap_cmim w=1.8u l=1.8u
* current sinks on the jk ports: a cascoded kit NMOS mirror (about 10 fF at its drain)
* plus 10 fF for the second DAC on the same port
vcas vcas 0 0.75
.subckt tb_isink out vcas vss iset=0
ir 0 g {iset}
xd g g vss vss sg13_lv_nmos w=10u l=0.5u ng=5 m=1
xm m g vss vss sg13_lv_nmos w=10u l=0.5u ng=5 m=1
xc out vcas m vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
xcx out vss cap_cmim w=2.5u l=2.5u
.ends tb_isink
xk0p j0p vcas 0 tb_isink iset={i0p}
xk0n j0n vcas 0 tb_isink iset={i0n}
xk1p j1p vcas 0 tb_isink iset={i1p}
xk1n j1n vcas 0 tb_isink iset={i1n}
xk2p j2p vcas 0 tb_isink iset={i2p}
xk2n j2n vcas 0 tb_isink iset={i2n}
xk3p j3p vcas 0 tb_isink iset={i3p}
xk3n j3n vcas 0 tb_isink iset={i3n}

.control
set num_threads=1
let run = 0
while run < 2
  if run = 1
    alterparam vamp=0.098
    reset
  end
  tran 2p 16n
  let vd = v(sump)-v(sumn)
  let vc = (v(sump)+v(sumn))/2
  * input held from 10 ns to 12 ns (high); clke rises near 10.25 and 11.25 ns, clko near 10.75 and 11.75 ns
  let vin_mv = 0
  meas tran vin_mv avg vd from=11.15n to=11.2n
  let vin_mv = vin_mv*1000
  let tres_q0_rise = -1
  let tres_q0_fall = -1
  let tres_q2_rise = -1
  let tres_q2_fall = -1
  meas tran tres_q0_rise trig v(clke) val=0.6 td=10n rise=1 targ v(q0) val=0.6 td=10n rise=1
  meas tran tres_q0_fall trig v(clke) val=0.6 td=12n rise=1 targ v(q0) val=0.6 td=12n fall=1
  meas tran tres_q2_rise trig v(clko) val=0.6 td=10n rise=1 targ v(q2) val=0.6 td=10n rise=1
  meas tran tres_q2_fall trig v(clko) val=0.6 td=12n rise=1 targ v(q2) val=0.6 td=12n fall=1
  let tres_q0_rise_ps = tres_q0_rise*1e12
  let tres_q0_fall_ps = tres_q0_fall*1e12
  let tres_q2_rise_ps = tres_q2_rise*1e12
  let tres_q2_fall_ps = tres_q2_fall*1e12
  let kd_max = 0
  let kd_min = 0
  let kc_max = 0
  let kc_min = 0
  meas tran kd_max max vd from=10.9n to=11.9n
  meas tran kd_min min vd from=10.9n to=11.9n
  meas tran kc_max max vc from=10.9n to=11.9n
  meas tran kc_min min vc from=10.9n to=11.9n
  let kick_diff_pp_mv = (kd_max-kd_min)*1000
  let kick_cm_pp_mv = (kc_max-kc_min)*1000
  * left of the kick at the next sampling instant: vd just before the clko edge against vd before the clke edge
  let v1 = 0
  let v2 = 0
  meas tran v1 find vd at=11.2n
  meas tran v2 find vd at=11.7n
  let kick_resid_mv = (v2-v1)*1000
  let idd = 0
  meas tran idd avg i(vdd) from=8n to=16n
  let idd_core_ua = -idd*1e6
  print vin_mv tres_q0_rise_ps tres_q0_fall_ps tres_q2_rise_ps tres_q2_fall_ps
  print kick_diff_pp_mv kick_cm_pp_mv kick_resid_mv idd_core_ua
  let run = run + 1
end
.endc
.end
