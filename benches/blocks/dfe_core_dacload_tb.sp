* dfe_core_dacload_tb: the four slicers' thresholds against h1 code with the real DACs on every jk port
* The h1 tap_dacs (6-bit, static sign driver st = 1, sign 1) and the trim_dacs (code 0, sign 0) are
* wired as in circuits/dq_bit.spice: the +h1 slicers 0 and 2 take their h1 current on jkn, the -h1
* slicers 1 and 3 on jkp. Slicers 0 and 1 share code A (h1 DACs 0 and 1), slicers 2 and 3 code B, so
* one run gives a threshold at +code and -code for two codes. All DACs and gm_deg are biased by the
* real bias_gen (iref 20 uA, 1 Mohm in parallel). The pad side of gm_deg ramps over 150 ns against VREF
* (about 2 mV/ns at the summing nodes at the default span, one decision per slicer per ns); a threshold
* is v(sump)-v(sumn) half a clock period before the sampling edge that first gives qk = 1 (+-1 mV).
* The h1 DAC currents of slicers 0 and 2 are read through 0 V sources (vm0, vm2).
* Figures printed: threshold_slicer k mv, the h1 currents ua0/ua2, and the shift per uA against the
* code-0 thresholds given as parameters th0..th3 (from a run at codes A = B = 0).
* Run at the typical corner on 2026-12-19 (DAC and bias files of 09:15 UTC, codes A = 16, B = 63, th0..th3
* at 0): h1 currents 14.53 and 57.19 uA; thresholds +19.8, -23.1, +69.6, -72.9 mV (slicers 0..3), that is
* a common -1.65 mV and +-21.4 mV at 14.53 uA (1.48 mV/uA), +-71.3 mV at 57.19 uA (1.25 mV/uA); 368 s of
* CPU. (Its shift line then printed mV/uA x 1000, since corrected.) Slow and fast not run.
*   ngspice -b dfe_core_dacload_tb.sp   (from benches/blocks, with the kit's .spiceinit and PDK set)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/gm_deg.spice
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/dfe_core.spice
.include ../../circuits/tap_dac.spice
.include ../../circuits/trim_dac.spice
.include ../../circuits/bias_gen.spice
.temp 25
.param vdd=1.2
.param vref=0.887 vspan=0.3 tramp=150n
* code A (slicers 0, 1) and code B (slicers 2, 3), 6 bits LSB first; code-0 thresholds in V
.param a0=0 a1=0 a2=0 a3=0 a4=1 a5=0
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1
.param th0=0 th1=0 th2=0 th3=0
.csparam th0={th0} th1={th1} th2={th2} th3={th3}

vdd vdd 0 {vdd}
vss vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
xbg iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd vss bias_gen
xdqsl ib_dqs vss vss rppd w=0.5u l=22u b=0 m=1
* the h2 DAC on the summing nodes, code 0 (its output capacitance and its bias)
xh2 vss vdd vss vss vss vss vss vss vss sump sumn ib_h2 vdd vss tap_dac
* codes through 1 kohm
va0 ca0s 0 {a0*vdd}
va1 ca1s 0 {a1*vdd}
va2 ca2s 0 {a2*vdd}
va3 ca3s 0 {a3*vdd}
va4 ca4s 0 {a4*vdd}
va5 ca5s 0 {a5*vdd}
vb0 cb0s 0 {b0*vdd}
vb1 cb1s 0 {b1*vdd}
vb2 cb2s 0 {b2*vdd}
vb3 cb3s 0 {b3*vdd}
vb4 cb4s 0 {b4*vdd}
vb5 cb5s 0 {b5*vdd}
ra0 ca0s ca0 1k
ra1 ca1s ca1 1k
ra2 ca2s ca2 1k
ra3 ca3s ca3 1k
ra4 ca4s ca4 1k
ra5 ca5s ca5 1k
rb0 cb0s cb0 1k
rb1 cb1s cb1 1k
rb2 cb2s cb2 1k
rb3 cb3s cb3 1k
rb4 cb4s cb4 1k
rb5 cb5s cb5 1k
vhi hi 0 {vdd}
rhi hi ctl1 1k
rlo vss ctl0 1k
* 1 GHz complementary clocks, 50 ps edges, 50 ohm, into real inverters
vck ckin 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vckb ckinb 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rck ckin cki 50
rckb ckinb ckib 50
xie1 clke cki vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xie2 clke cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xio1 clko ckib vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xio2 clko ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* unroll_mux and deser28 clock loads, about 10 fF each
xcle clke 0 cap_cmim w=2.5u l=2.5u
xclo clko 0 cap_cmim w=2.5u l=2.5u
vpad pad 0 pwl(0 {vref-vspan} 5n {vref-vspan} {5n+tramp} {vref+vspan})
rpad pad inp 50
vvref vr 0 {vref}
rvref vr inn 50

xgm inp inn sump sumn ib_gm 0 vdd 0 gm_deg
xdut sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 vdd 0 dfe_core
* h1 DACs as in dq_bit (sign 1): +h1 slicers on jkn, -h1 slicers on jkp
xh1s0 ctl1 ctl0 ctl1 ca0 ca1 ca2 ca3 ca4 ca5 j0nm j0p ib_h1 vdd vss tap_dac
vm0 j0n j0nm 0
xh1s1 ctl1 ctl0 ctl1 ca0 ca1 ca2 ca3 ca4 ca5 j1p j1n ib_h1 vdd vss tap_dac
xh1s2 ctl1 ctl0 ctl1 cb0 cb1 cb2 cb3 cb4 cb5 j2nm j2p ib_h1 vdd vss tap_dac
vm2 j2n j2nm 0
xh1s3 ctl1 ctl0 ctl1 cb0 cb1 cb2 cb3 cb4 cb5 j3p j3n ib_h1 vdd vss tap_dac
xtr0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j0p j0n ib_trim vdd vss trim_dac
xtr1 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j1p j1n ib_trim vdd vss trim_dac
xtr2 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j2p j2n ib_trim vdd vss trim_dac
xtr3 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j3p j3n ib_trim vdd vss trim_dac
* wires of dq_bit: 3 fF on each jk port, 8 fF on each summing node, 5 fF on each q, plus the
* unroll_mux input (about 8 fF)
cw_j0p j0p 0 3f
cw_j0n j0n 0 3f
cw_j1p j1p 0 3f
cw_j1n j1n 0 3f
cw_j2p j2p 0 3f
cw_j2n j2n 0 3f
cw_j3p j3p 0 3f
cw_j3n j3n 0 3f
cw_sump sump 0 8f
cw_sumn sumn 0 8f
xcq0 q0 0 cap_cmim w=2.9u l=2.9u
xcq1 q1 0 cap_cmim w=2.9u l=2.9u
xcq2 q2 0 cap_cmim w=2.9u l=2.9u
xcq3 q3 0 cap_cmim w=2.9u l=2.9u

.control
set num_threads=1
tran 10p 160n 0 10p
let vd = v(sump)-v(sumn)
let ua0 = 0
let ua2 = 0
meas tran ua0 avg i(vm0) from=5n to=155n
meas tran ua2 avg i(vm2) from=5n to=155n
let ua0 = ua0*1e6
let ua2 = ua2*1e6
print ua0 ua2
let th = vector(4)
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
  let th[k] = vt
  let k = k + 1
end
* shift per uA against the code-0 thresholds (parameters th0..th3); 99 V marks a slicer that never gave 1
let g0 = (th[0] - th0) / ua0 * 1e3
let g1 = (th[1] - th1) / ua0 * 1e3
let g2 = (th[2] - th2) / ua2 * 1e3
let g3 = (th[3] - th3) / ua2 * 1e3
echo "shift per uA (mV/uA): slicer 0 on jkn, 1 on jkp (code A), 2 on jkn, 3 on jkp (code B)"
print g0 g1 g2 g3
.endc
.end
