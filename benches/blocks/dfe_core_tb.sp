* dfe_core_tb: slicer thresholds and threshold shift per uA sunk from jkp / jkn
* The pad side of gm_deg ramps slowly (about 1 mV/ns at the summing nodes, one decision per slicer per ns)
* against VREF; each slicer's threshold is v(sump)-v(sumn) half a clock period before the sampling edge
* that first gives qk = 1 (the midpoint of the last 0 and the first 1 decision, +-0.5 mV); the edge is
* found from the flip time, so the resolution time does not enter (it must stay under one clock period).
* Three runs: A no current; B 20 uA from j0p, 20 uA from j1n, 100 uA from j2p, 100 uA from j3n;
* C the mirror image (j0n, j1p, j2n, j3p). Shifts are taken against each slicer's own run-A threshold.
* Figures (schematic, typical as written here: tt / res_typ / cap_typ, 1.2 V, 25 C, no mismatch; `tclsh
* scripts/spice_run.tcl benches/blocks/dfe_core_tb.sp RUNDIR`, 2026-12-22, commit 5215444, 733 CPU s):
*   thresholds with no port current: -0.40, -0.40, +0.15, +0.15 mV (slicers 0 to 3; +-0.5 mV)
*   shift per uA, 20 uA (slicers 0, 1): jkp -1.53, jkn +1.58 mV/uA (-30.5 / +31.7 mV)
*   shift per uA, 100 uA (slicers 2, 3): jkp -1.13, jkn +1.12 mV/uA (-113.4 / +112.2 mV)
*   (slicers 0 and 1, and 2 and 3, give the same figures to the last digit: one circuit, one input)
* The design notes' figures from this deck (thresholds within +-0.5 mV of zero, about 1.1 mV/uA, jkp and
* jkn 13 % apart at 20 uA) are of the first slicer cuts; the thresholds still hold, the shifts moved: the
* jk ports now end in PMOS diodes with a 1:1 mirror out of the integration node (circuits/dfe_core.spice,
* compressive with current: 1.53 to 1.58 mV/uA at 20 uA, 1.12 to 1.13 at 100 uA, 4 % apart at 20 uA).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/gm_deg.spice
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/dfe_core.spice
.temp 25
.param vdd=1.2 vddq=1.2
.param vref=0.887 vspan=0.33 tramp=320n
.param i0p=0 i0n=0 i1p=0 i1n=0 i2p=0 i2n=0 i3p=0 i3n=0

* ---- sources ----
vdd vdd 0 {vdd}
* gm_deg's bias current, 20 uA, 1 Mohm source impedance (dfe_core has no bias input)
iibg 0 ibg 20u
ribg ibg 0 1meg
* 1 GHz complementary clocks, 50 ps edges, 50 ohm, into real inverters
vck ckin 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vckb ckinb 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rck ckin cki 50
rckb ckinb ckib 50
xie1 clke cki vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xie2 clke cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xio1 clko ckib vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xio2 clko ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* other clock loads outside dfe_core (latches, deserialiser), about 10 fF each
xcle clke 0 cap_cmim w=2.5u l=2.5u
xclo clko 0 cap_cmim w=2.5u l=2.5u
* slow input ramp on the pad side, VREF on the other, 50 ohm each
vpad pad 0 pwl(0 {vref-vspan} 5n {vref-vspan} {5n+tramp} {vref+vspan})
rpad pad inp 50
vvref vr 0 {vref}
rvref vr inn 50

* ---- DUT: gm_deg drives the summing nodes of dfe_core ----
xgm inp inn sump sumn ibg 0 vdd 0 gm_deg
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
* one transient and the four thresholds; a failed measure prints FAIL (sentinels are set before each)
let run = 0
let vthA = vector(4)
let vthB = vector(4)
let vthC = vector(4)
while run < 3
  if run = 1
    alterparam i0p=20u
    alterparam i1n=20u
    alterparam i2p=100u
    alterparam i3n=100u
    reset
  end
  if run = 2
    alterparam i0p=0
    alterparam i1n=0
    alterparam i2p=0
    alterparam i3n=0
    alterparam i0n=20u
    alterparam i1p=20u
    alterparam i2n=100u
    alterparam i3p=100u
    reset
  end
  tran 10p 330n
  let vd = v(sump)-v(sumn)
  let res = vector(4)
  let k = 0
  while k < 4
    let tq = -1
    if k = 0
      meas tran tq when v(q0)=0.6 rise=1 from=5n
    end
    if k = 1
      meas tran tq when v(q1)=0.6 rise=1 from=5n
    end
    if k = 2
      meas tran tq when v(q2)=0.6 rise=1 from=5n
    end
    if k = 3
      meas tran tq when v(q3)=0.6 rise=1 from=5n
    end
    let vt = 99
    if tq > 0
      * the sampling edge before the flip: clke rises at about 0.27 ns + k ns, clko at 0.77 ns + k ns
      let ph = 0.27e-9
      if k > 1
        let ph = 0.77e-9
      end
      let te = floor((tq - ph)*1e9)*1e-9 + ph
      let tt = te - 0.5n
      meas tran vt find vd at=$&tt
    end
    let res[k] = vt
    let k = k + 1
  end
  if run = 0
    let vthA = res
  end
  if run = 1
    let vthB = res
  end
  if run = 2
    let vthC = res
  end
  let run = run + 1
end
* figures: thresholds in mV (99000 = the slicer never gave a 1: FAIL), shifts in mV per uA
* (a shift is positive when the threshold rises)
let vth0_mv = vthA[0]*1000
let vth1_mv = vthA[1]*1000
let vth2_mv = vthA[2]*1000
let vth3_mv = vthA[3]*1000
print vth0_mv vth1_mv vth2_mv vth3_mv
let shift0_j0p_20u = (vthB[0]-vthA[0])/20e-6*1e-3
let shift1_j1n_20u = (vthB[1]-vthA[1])/20e-6*1e-3
let shift2_j2p_100u = (vthB[2]-vthA[2])/100e-6*1e-3
let shift3_j3n_100u = (vthB[3]-vthA[3])/100e-6*1e-3
let shift0_j0n_20u = (vthC[0]-vthA[0])/20e-6*1e-3
let shift1_j1p_20u = (vthC[1]-vthA[1])/20e-6*1e-3
let shift2_j2n_100u = (vthC[2]-vthA[2])/100e-6*1e-3
let shift3_j3p_100u = (vthC[3]-vthA[3])/100e-6*1e-3
print shift0_j0p_20u shift1_j1p_20u shift2_j2p_100u shift3_j3p_100u
print shift0_j0n_20u shift1_j1n_20u shift2_j2n_100u shift3_j3n_100u
.endc
.end
