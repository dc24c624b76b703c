* dfe_core_dacload_tb: the four slicers' thresholds with their real h1 and trim DACs on the jk ports,
* wired and coded as in the lane (circuits/dq_bit.spice): h1 DACs at sign 1 with outputs crossed for the
* +h1 slicers 0 and 2, trims at sign 0; every code 0, so no DAC current flows and a threshold away from 0
* is what the DACs' capacitance does to the slicer. The pad side of gm_deg ramps over 60 ns against
* VREF (about 5 mV/ns at the summing nodes, one decision per slicer per ns); a threshold is
* v(sump)-v(sumn) half a clock period before the sampling edge that first gives qk = 1 (+-2.5 mV).
*   ngspice -b dfe_core_dacload_tb.sp   (from benches/blocks, with the kit's .spiceinit and PDK set)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/gm_deg.spice
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/dfe_core.spice
.include ../../circuits/tap_dac.spice
.include ../../circuits/trim_dac.spice
.temp 25
.param vdd=1.2
.param vref=0.887 vspan=0.3 tramp=60n

vdd vdd 0 {vdd}
vss vss 0 0
* bias currents with 1 Mohm each: gm_deg and dfe_core 20 uA, the four h1 DACs 80 uA, the four trims 80 uA
iibg 0 ibg 20u
ribg ibg 0 1meg
iibc 0 ibc 20u
ribc ibc 0 1meg
iibh 0 ibh 80u
ribh ibh 0 1meg
iibt 0 ibt 80u
ribt ibt 0 1meg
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
vpad pad 0 pwl(0 {vref-vspan} 5n {vref-vspan} {5n+tramp} {vref+vspan})
rpad pad inp 50
vvref vr 0 {vref}
rvref vr inn 50

xgm inp inn sump sumn ibg vdd 0 gm_deg
xdut sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 ibc vdd 0 dfe_core
* the DACs as in dq_bit, every code bit at 0 (tied to vss)
xh1s0 vdd vss vss vss vss vss vss j0n j0p ibh vdd vss tap_dac
xh1s1 vdd vss vss vss vss vss vss j1p j1n ibh vdd vss tap_dac
xh1s2 vdd vss vss vss vss vss vss j2n j2p ibh vdd vss tap_dac
xh1s3 vdd vss vss vss vss vss vss j3p j3n ibh vdd vss tap_dac
xtr0 vss vss vss vss vss vss j0p j0n ibt vdd vss trim_dac
xtr1 vss vss vss vss vss vss j1p j1n ibt vdd vss trim_dac
xtr2 vss vss vss vss vss vss j2p j2n ibt vdd vss trim_dac
xtr3 vss vss vss vss vss vss j3p j3n ibt vdd vss trim_dac
* wires of dq_bit: 3 fF on each jk port, 5 fF on each q (unroll_mux input about 5 fF more)
cw_j0p j0p 0 3f
cw_j0n j0n 0 3f
cw_j1p j1p 0 3f
cw_j1n j1n 0 3f
cw_j2p j2p 0 3f
cw_j2n j2n 0 3f
cw_j3p j3p 0 3f
cw_j3n j3n 0 3f
xcsp sump 0 cap_cmim w=2.5u l=2.5u
xcsn sumn 0 cap_cmim w=2.5u l=2.5u
xcq0 q0 0 cap_cmim w=2.5u l=2.5u
xcq1 q1 0 cap_cmim w=2.5u l=2.5u
xcq2 q2 0 cap_cmim w=2.5u l=2.5u
xcq3 q3 0 cap_cmim w=2.5u l=2.5u

.control
set num_threads=1
tran 10p 70n 0 10p
let vd = v(sump)-v(sumn)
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
    let ph = 0.27e-9
    if k > 1
      let ph = 0.77e-9
    end
    let te = floor((tq - ph)*1e9)*1e-9 + ph
    let tt = te - 0.5n
    meas tran vt find vd at=$&tt
  end
  let vth_mv = vt*1000
  echo threshold_slicer $&k mv $&vth_mv
  let k = k + 1
end
.endc
.end
