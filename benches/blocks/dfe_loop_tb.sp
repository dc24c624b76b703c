* dfe_loop_tb: the unrolled first-tap loop closed on transistors, small slicer inputs
*
* What it closes: the pad side of the real gm_deg drives the summing nodes of dfe_core; the four
* StrongARM slicers carry their real h1 tap_dac (static sign, code h1code) and trim_dac (code 0)
* on the jk ports, wired as in circuits/dq_bit.spice; unroll_mux picks by the previous decision and
* gives the h2 sign to a real h2 tap_dac (dynamic driver) on the summing nodes; deser28 loads de/do
* and samples them. bias_gen feeds every block from a 20 uA reference with 1 Mohm in parallel.
* Clocks: 1 GHz complements through 50 ohm into real inverters.
* Stimulus: a PRBS7 (b[n] = b[n-7] xor b[n-6], seed 0x7F, 40 bits, docs/blocks.md) as a channel
* with a cursor and a first post-cursor: at the summing nodes bit n lies ov beyond the threshold of
* the slicer that the loop must pick (thp, the +h1 slicers', after a 1; thm, the -h1 slicers', after
* a 0), so a wrong or late pick gives a wrong bit (the other slicer's threshold is 2 x h1 away).
* The pad level is vref + x/g (g: the pad-to-summing gain of gm_deg into the loads), 60 ps edges,
* 50 ohm; each bit is centred on its sampling edge (bit n is sampled at about 2 ns + n x 0.5 ns).
* Calibration first, in the same deck: with cal = 1 the PRBS source sits at vref and a series ramp
* (vcal, +-cspan at the pad over 70 ns) gives each slicer's threshold (v(sump)-v(sumn) midway between
* the sampling edges of its last 0 and first 1, about +-1 mV) and g (the ramp's slope at the summing
* nodes over that at the pad, printed for information); thp and thm are the means of slicers 0, 2
* and of 1, 3. Then cal = 0, thp and thm are set by alterparam and the loop run follows from a fresh
* operating point. ov is 8 mV: a ramp finds each slicer's threshold after a 0 decision, and after
* a 1 the threshold of the same slicer sits about 3 mV higher (typical corner, one slicer at h1 code 0
* and 16, 2026-12-19: +1.0 / -2.0 mV and 26.5 / 24.5 mV after a 1 / a 0), so 8 mV leaves about 5 mV
* beyond either (with 5 mV the typical corner gave 5 wrong bits of 32, every one a bit after a 1 on
* the -h1 slicer's side). g is a parameter, the gain at the bit rate, which is below the static one (gm_deg's
* level-shift divider): 0.445 typical (static 0.509), 0.466 slow, 0.41 fast, read from the summing
* voltages of this bench's loop run at each corner on 2026-12-19 (set g by corner; a wrong g moves
* every bit's distance from its threshold by (1 - g/g_true) x (thp or thm)).
* Checked for bits 8 .. 39 (32 bits):
*   errors        de (even bits) / do (odd bits) just before the latch that holds bit n closes,
*                 tclose after bit n's sampling edge, against the sent bit
*   deser_errors  deser28's first samplers (a0 on clko, b0 on cke) against the bit dlat clock periods
*                 earlier than the one the edge sampled
*   dh2_errors    dh2 20 ps before bit n's sampling edge against bit n-2
*   loop_margin_ps  least over the bits of (tclose - time from the sampling edge to the last 50 %
*                 crossing of de/do before tclose): the time the loop has left; settle_ps the most
*   h2_margin_ps  least over the bits of (sampling edge - last dh2 crossing before it)
* A failed measure leaves its sentinel (-1): the bench then prints FAIL lines and no figure.
*   ngspice -b dfe_loop_tb.sp   (from benches/blocks, with the kit's .spiceinit and PDK=ihp-sg13g2)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/gm_deg.spice
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/dfe_core.spice
.include ../../circuits/tap_dac.spice
.include ../../circuits/trim_dac.spice
.include ../../circuits/bias_gen.spice
.include ../../circuits/unroll_mux_inv.spice
.include ../../circuits/unroll_mux_tgmux.spice
.include ../../circuits/unroll_mux_mlatch.spice
.include ../../circuits/unroll_mux.spice
.include ../../circuits/deser28_inv.spice
.include ../../circuits/deser28_dffr.spice
.include ../../circuits/deser28.spice
.temp 25
.param vdd=1.2 vddq=1.2
.param vref=0.887 ov=0.008 cal=1 cspan=0.16 thp=0.03 thm=-0.03 g=0.445
* the four PRBS levels: bit 1 / 0 after a 1 (the +h1 slicers, threshold thp) and after a 0 (the -h1
* slicers, thm), ov beyond the threshold; all at vref while cal = 1
.param lv11={vref+(1-cal)*(thp+ov)/g} lv01={vref+(1-cal)*(thp-ov)/g}
.param lv10={vref+(1-cal)*(thm+ov)/g} lv00={vref+(1-cal)*(thm-ov)/g}
* h1 code (6 bits, LSB first) for the four h1 DACs, h2 code for the h2 DAC
.param h1b0=0 h1b1=0 h1b2=0 h1b3=0 h1b4=1 h1b5=0
.param h2b0=0 h2b1=0 h2b2=0 h2b3=0 h2b4=0 h2b5=0

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
xbg iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vddb vss bias_gen
xdqsl ib_dqs vss vss rppd w=0.5u l=22u b=0 m=1
* codes and static controls through 1 kohm (a logic output)
vh1c0 h1c0s 0 {h1b0*vdd}
vh1c1 h1c1s 0 {h1b1*vdd}
vh1c2 h1c2s 0 {h1b2*vdd}
vh1c3 h1c3s 0 {h1b3*vdd}
vh1c4 h1c4s 0 {h1b4*vdd}
vh1c5 h1c5s 0 {h1b5*vdd}
rh1c0 h1c0s h1c0 1k
rh1c1 h1c1s h1c1 1k
rh1c2 h1c2s h1c2 1k
rh1c3 h1c3s h1c3 1k
rh1c4 h1c4s h1c4 1k
rh1c5 h1c5s h1c5 1k
vh2c0 h2c0s 0 {h2b0*vdd}
vh2c1 h2c1s 0 {h2b1*vdd}
vh2c2 h2c2s 0 {h2b2*vdd}
vh2c3 h2c3s 0 {h2b3*vdd}
vh2c4 h2c4s 0 {h2b4*vdd}
vh2c5 h2c5s 0 {h2b5*vdd}
rh2c0 h2c0s h2c0 1k
rh2c1 h2c1s h2c1 1k
rh2c2 h2c2s h2c2 1k
rh2c3 h2c3s h2c3 1k
rh2c4 h2c4s h2c4 1k
rh2c5 h2c5s h2c5 1k
vhi hi 0 {vdd}
rhi hi ctl1 1k
rlo vss ctl0 1k
vrst rsts 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rsts rstb 1k
* clocks: clke rises near 2 ns + k ns, clko near 2.5 ns + k ns
vck ckin 0 pulse({vdd} 0 1.98n 50p 50p 450p 1n)
vckb ckinb 0 pulse(0 {vdd} 1.98n 50p 50p 450p 1n)
rck ckin cki 50
rckb ckinb ckib 50
xie1 clke cki vddb vddb sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xie2 clke cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xio1 clko ckib vddb vddb sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xio2 clko ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* clock wires from the strobe path: 100 um each
cw_clke clke 0 20f
cw_clko clko 0 20f
* the pad: PRBS7 levels (generated once by a short script, bits listed in .control)
vpad padsrc padmid pwl(0 {lv00} 1.7500e-09 {lv00} 4.7200e-09 {lv00} 4.7800e-09 {lv10} 5.2200e-09 {lv10} 
+ 5.2800e-09 {lv01} 5.7200e-09 {lv01} 5.7800e-09 {lv00} 7.7200e-09 {lv00} 7.7800e-09 {lv10} 
+ 8.2200e-09 {lv10} 8.2800e-09 {lv11} 8.7200e-09 {lv11} 8.7800e-09 {lv01} 9.2200e-09 {lv01} 
+ 9.2800e-09 {lv00} 1.0720e-08 {lv00} 1.0780e-08 {lv10} 1.1220e-08 {lv10} 1.1280e-08 {lv01} 
+ 1.1720e-08 {lv01} 1.1780e-08 {lv10} 1.2220e-08 {lv10} 1.2280e-08 {lv01} 1.2720e-08 {lv01} 
+ 1.2780e-08 {lv00} 1.3720e-08 {lv00} 1.3780e-08 {lv10} 1.4220e-08 {lv10} 1.4280e-08 {lv11} 
+ 1.5720e-08 {lv11} 1.5780e-08 {lv01} 1.6220e-08 {lv01} 1.6280e-08 {lv00} 1.6720e-08 {lv00} 
+ 1.6780e-08 {lv10} 1.7220e-08 {lv10} 1.7280e-08 {lv01} 1.7720e-08 {lv01} 1.7780e-08 {lv00} 
+ 1.8720e-08 {lv00} 1.8780e-08 {lv10} 1.9220e-08 {lv10} 1.9280e-08 {lv01} 1.9720e-08 {lv01} 
+ 1.9780e-08 {lv10} 2.0220e-08 {lv10} 2.0280e-08 {lv11} 2.0720e-08 {lv11} 2.0780e-08 {lv01} 
+ 2.1220e-08 {lv01} 2.1280e-08 {lv00} )
* calibration ramp in series (cal = 1): -cspan to +cspan at the pad from 6 ns to 76 ns
vcal padmid 0 pwl(0 {-cal*cspan} 6n {-cal*cspan} 76n {cal*cspan})
rpad padsrc inp 50
vvref vr 0 {vref}
rvref vr inn 50

* ---- the loop, wired as circuits/dq_bit.spice ----
xgm inp inn sump sumn ib_gm vss vdd vss gm_deg
xh2 dh2 dh2b ctl0 h2c0 h2c1 h2c2 h2c3 h2c4 h2c5 sump sumn ib_h2 vdd vss tap_dac
xh1s0 ctl1 ctl0 ctl1 h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j0n j0p ib_h1 vdd vss tap_dac
xh1s1 ctl1 ctl0 ctl1 h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j1p j1n ib_h1 vdd vss tap_dac
xh1s2 ctl1 ctl0 ctl1 h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j2n j2p ib_h1 vdd vss tap_dac
xh1s3 ctl1 ctl0 ctl1 h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j3p j3n ib_h1 vdd vss tap_dac
xtr0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j0p j0n ib_trim vdd vss trim_dac
xtr1 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j1p j1n ib_trim vdd vss trim_dac
xtr2 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j2p j2n ib_trim vdd vss trim_dac
xtr3 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 j3p j3n ib_trim vdd vss trim_dac
xcore sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko s0 s1 s2 s3 vdd vss dfe_core
xmux s0 s1 s2 s3 clke clko ctl0 ctl0 de do dh2 dh2b vdd vss unroll_mux
xdes de do clke clko rstb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd vss deser28
* wires of dq_bit: summing nodes 40 um, j nets 15 um, q nets 25 um
cw_sump sump vss 8f
cw_sumn sumn vss 8f
* dfe_core's own wiring estimates, as circuits/dq_eq.spice carries them while the lane runs on dfe_core's schematic
cw_core_sump sump vss 16f
cw_core_sumn sumn vss 16f
cw_core_clke clke vss 12f
cw_core_clko clko vss 12f
cw_j0p j0p vss 3f
cw_j0n j0n vss 3f
cw_j1p j1p vss 3f
cw_j1n j1n vss 3f
cw_j2p j2p vss 3f
cw_j2n j2n vss 3f
cw_j3p j3p vss 3f
cw_j3n j3n vss 3f
cw_s0 s0 vss 5f
cw_s1 s1 vss 5f
cw_s2 s2 vss 5f
cw_s3 s3 vss 5f
* word outputs into the logic: 5 fF each
cw0 w0 0 5f
cw1 w1 0 5f
cw2 w2 0 5f
cw3 w3 0 5f
cw4 w4 0 5f
cw5 w5 0 5f
cw6 w6 0 5f
cw7 w7 0 5f
cwk wclk 0 10f

.control
set num_threads=1
* ---- calibration run (cal = 1) ----
tran 2p 78n 0 20p
meas tran vsup find v(vdd) at=1n
let vthc = 0.5*vsup
let vd = v(sump)-v(sumn)
let vi = v(inp)-v(inn)
let th = vector(4)
let ncal = 0
let k = 0
while k < 4
  let tq = -1
  if k = 0
    meas tran tq when v(s0)=$&vthc rise=1 from=8n
  end
  if k = 1
    meas tran tq when v(s1)=$&vthc rise=1 from=8n
  end
  if k = 2
    meas tran tq when v(s2)=$&vthc rise=1 from=8n
  end
  if k = 3
    meas tran tq when v(s3)=$&vthc rise=1 from=8n
  end
  let vt = 99
  if tq gt 0
    * the sampling edge before the flip (clke rises about 0.02 ns after each whole ns, clko 0.52 ns),
    * and the midpoint between it and the edge before
    let ph = 0.02e-9
    if k gt 1
      let ph = 0.52e-9
    end
    let te = floor((tq - ph)*1e9)*1e-9 + ph
    let tt = te - 0.5n
    meas tran vt find vd at=$&tt
  end
  if vt gt 9
    let ncal = ncal + 1
    echo "FAIL: calibration found no threshold for slicer $&k"
  end
  let th[k] = vt
  let k = k + 1
end
let vd1 = 99
let vd2 = 99
let vi1 = 99
let vi2 = 99
meas tran vd1 find vd at=20n
meas tran vd2 find vd at=60n
meas tran vi1 find vi at=20n
meas tran vi2 find vi at=60n
let gv = (vd2 - vd1)/(vi2 - vi1)
let thpv = (th[0] + th[2])/2
let thmv = (th[1] + th[3])/2
let th_mv = th*1000
echo "thresholds (mV): $&th_mv"
set thps = "$&thpv"
set thms = "$&thmv"
set gs = "$&gv"
set ncals = "$&ncal"
alterparam cal=0
alterparam thp=$thps
alterparam thm=$thms
reset
* ---- the loop run (cal = 0) ----
tran 2p 23n 0 10p
echo "calibration: thp = $thps V, thm = $thms V, static gain $gs (the run uses g), failures $ncals"
meas tran vsup find v(vdd) at=1n
let vth = 0.5*vsup
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
* tcl: from the sampling edge to the closing of the latch that holds the bit (unroll_mux: one clock
* period); dl: deser28 samples a bit that many clock periods after its own edge
let tcl = 1n
let dl = 1
let nerr = 0
let nderr = 0
let nherr = 0
let nfail = 0
let worst = 0
let margin = 1
let hmargin = 1
let n = 8
while n lt 40
  let k = floor(n/2)
  let kk = k + 1
  let par = n - 2*k
  let te = -1
  if par eq 0
    meas tran te when v(clke)=$&vth rise=$&kk from=1.5n
  else
    meas tran te when v(clko)=$&vth rise=$&kk from=1.5n
  end
  if te lt 0
    let nfail = nfail + 1
    echo "FAIL: no sampling edge for bit $&n"
  else
    let tc = te + tcl - 30p
    let ta = te + 50p
    let tb = te + tcl
    let vq = -1
    let ts = -1
    if par eq 0
      meas tran vq find v(de) at=$&tc
      meas tran ts when v(de)=$&vth cross=LAST from=$&ta to=$&tb
    else
      meas tran vq find v(do) at=$&tc
      meas tran ts when v(do)=$&vth cross=LAST from=$&ta to=$&tb
    end
    let dq = vq gt vth
    if vq lt -0.5
      let nfail = nfail + 1
      echo "FAIL: no de/do value for bit $&n"
    end
    if dq ne bits[n]
      let nerr = nerr + 1
      echo "wrong bit $&n: $&dq expected bits[$&n]"
    end
    if ts gt 0
      let tset = ts - te
      if tset gt worst
        let worst = tset
      end
      if (tcl - tset) lt margin
        let margin = tcl - tset
      end
    end
    * deser28's first sampler: a0 (de on clko) / b0 (do on cke), read 430 ps after the edge after te
    let td = te + 930p
    let va = -1
    if par eq 0
      meas tran va find v(xdes.a0) at=$&td
    else
      meas tran va find v(xdes.b0) at=$&td
    end
    let m = n - 2*dl
    if va lt -0.5
      let nfail = nfail + 1
      echo "FAIL: no deser28 sampler value for bit $&n"
    end
    if (va gt vth) ne bits[m]
      let nderr = nderr + 1
      echo "deser sampler wrong at bit $&n"
    end
    * h2 sign just before the edge, and its last change before it
    let th = te - 20p
    let vh = -1
    meas tran vh find v(dh2) at=$&th
    if vh lt -0.5
      let nfail = nfail + 1
      echo "FAIL: no dh2 value for bit $&n"
    end
    if (vh gt vth) ne bits[n-2]
      let nherr = nherr + 1
      echo "h2 sign wrong at bit $&n"
    end
    let tha = te - 500p
    let thl = -1
    meas tran thl when v(dh2)=$&vth cross=LAST from=$&tha to=$&te
    if thl gt 0
      if (te - thl) lt hmargin
        let hmargin = te - thl
      end
    end
  end
  let n = n + 1
end
let settle_ps = worst*1e12
let loop_margin_ps = margin*1e12
let h2_margin_ps = hmargin*1e12
echo "bits = 32"
echo "errors = $&nerr"
echo "deser_errors = $&nderr"
echo "dh2_errors = $&nherr"
let nfail = nfail + $ncals
echo "measure_failures = $&nfail"
print settle_ps loop_margin_ps h2_margin_ps
meas tran idd avg i(vdd) from=6n to=22n
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
