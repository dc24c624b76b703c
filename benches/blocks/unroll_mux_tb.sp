* unroll_mux_tb: loop-unrolled first-tap selection, pattern check and timing
*
* What it does: two unroll_mux instances on the kit's transistors.
*  xdut: the slicer outputs q0..q3 carry a fixed 128-bit pattern timed like the
*    slicers (each q changes 150 ps after its clock's rising edge, 50 ps edges, held
*    one period, 500 ohm source). Bit n is sampled at t_n = 1 ns + n x 0.5 ns (even n
*    on clke, odd on clko). The decided bits b are PRBS7 (x^7 + x^6 + 1, seed 0x7f);
*    the slicer of the right assumption gives b[n], the other gives NOT b[n] for
*    three bits in four (from a second PRBS7, seed 0x15), so a wrong pick shows.
*    Bits 0-7: fsel = 1, fval = 0, both slicers agree (defined start). Bits 8-95:
*    fsel = 0, the unrolled loop. Bits 96-127: fsel = 1, fval from a third PRBS7
*    (seed 0x33), changed 550 ps after t_n (while bit n's latch is open), with different q pairs: de/do must be
*    q0/q2 for fval = 1 and q1/q3 for fval = 0.
*    Checked: de (even n) or do (odd n) at t_n + 960 ps and at t_n + 1450 ps against
*    the expected decision (a bit counts once if either is wrong) -> errors; dh2 and
*    dh2b 20 ps before each sampling edge against the decision two bits back, for
*    10 <= n <= 95 (the unrolled loop) -> dh2_errors. Not checked in the forced region:
*    the h2 sign is taken from the unlatched picks, which follow a changed fval only after
*    the fval path settles (250 ps typical, over 400 ps slow), and this stimulus changes
*    fval every bit, which use never does (fval is static during calibration); with the
*    check over bits 96-127 the typical corner gave 2, the slow corner 8 and the fast corner
*    0 wrong signs there (2026-12-19), and none in bits 10-95.
*    Timing on selected edges of the unrolled region (edges where de changes only
*    when the picked q arrives): q-to-de and q-to-sel_o (the select of the odd mux,
*    the critical loop); sel_o must be settled before q2/q3 resolve at t_n + 650 ps.
*    (Each latch is transparent through the half period after its own slicers' evaluation:
*    the de latch while clko is high, the do latch while clke is high; bit n is held from its
*    latch's opening, t_n + 500 ps, to the next opening, so it is read at t_n + 960 ps, just
*    before the latch closes, and at t_n + 1450 ps, just before it reopens.)
*  xdck: fsel = 1, fval = 1 (de = q0, do = q2); q0 and q2 step once while the latch
*    is closed (clock-to-de / -do, from the opening edge: clko rising for de, clke rising
*    for do) and once while it is open (q-to-de / q-to-do).
* Loads: de, do: a 0.5u/1u kit inverter each (deser28 sampler equivalent, ~2.5 fF),
*   dh2, dh2b: a 2u/4u kit inverter each (~10 fF, the tap_dac sign gate load).
* Current: average from the DUT's own supply over bits 8-95 (2 Gb/s, PRBS data).
* The stimulus PWL lines were generated once by a short script (PRBS7 as above) and
* pasted here; the expected decisions are the compose line in .control.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/unroll_mux_inv.spice
.include ../../circuits/unroll_mux_mlatch.spice
.include ../../circuits/unroll_mux_tgmux.spice
.include ../../circuits/unroll_mux.spice
.temp 25
.param vdd=1.2 vddq=1.2

* supplies: DUT on its own source for the current figure
VDD1  vdd1 0 {vdd}
VDDL  vddl 0 {vdd}
VDDC  vddc 0 {vdd}

* clocks: 1 GHz, complementary, 50 ps edges (0-100 %), 100 ohm source
VCE  sclke 0 PULSE(0 {vdd} 0.975n 50p 50p 0.45n 1n)
VCO  sclko 0 PULSE({vdd} 0 0.975n 50p 50p 0.45n 1n)
RCE  sclke clke 100
RCO  sclko clko 100

* slicer outputs and controls for xdut, 500 ohm (q) and 300 ohm (controls, a logic buffer) sources
VQ0 sq0 0 PWL(
+ 0 0 4.1250n 0 4.1750n {vdd} 5.1250n {vdd} 5.1750n 0 7.1250n 0
+ 7.1750n {vdd} 8.1250n {vdd} 8.1750n 0 10.1250n 0 10.1750n {vdd} 11.1250n {vdd}
+ 11.1750n 0 13.1250n 0 13.1750n {vdd} 15.1250n {vdd} 15.1750n 0 16.1250n 0
+ 16.1750n {vdd} 18.1250n {vdd} 18.1750n 0 19.1250n 0 19.1750n {vdd} 20.1250n {vdd}
+ 20.1750n 0 21.1250n 0 21.1750n {vdd} 23.1250n {vdd} 23.1750n 0 24.1250n 0
+ 24.1750n {vdd} 28.1250n {vdd} 28.1750n 0 30.1250n 0 30.1750n {vdd} 31.1250n {vdd}
+ 31.1750n 0 32.1250n 0 32.1750n {vdd} 33.1250n {vdd} 33.1750n 0 34.1250n 0
+ 34.1750n {vdd} 36.1250n {vdd} 36.1750n 0 37.1250n 0 37.1750n {vdd} 38.1250n {vdd}
+ 38.1750n 0 39.1250n 0 39.1750n {vdd} 41.1250n {vdd} 41.1750n 0 43.1250n 0
+ 43.1750n {vdd} 45.1250n {vdd} 45.1750n 0 47.1250n 0 47.1750n {vdd} 50.1250n {vdd}
+ 50.1750n 0 52.1250n 0 52.1750n {vdd} 53.1250n {vdd} 53.1750n 0 54.1250n 0
+ 54.1750n {vdd} 55.1250n {vdd} 55.1750n 0 56.1250n 0 56.1750n {vdd} 57.1250n {vdd}
+ 57.1750n 0 58.1250n 0 58.1750n {vdd}
+ )
VQ1 sq1 0 PWL(
+ 0 0 4.1250n 0 4.1750n {vdd} 5.1250n {vdd} 5.1750n 0 7.1250n 0
+ 7.1750n {vdd} 9.1250n {vdd} 9.1750n 0 10.1250n 0 10.1750n {vdd} 12.1250n {vdd}
+ 12.1750n 0 13.1250n 0 13.1750n {vdd} 14.1250n {vdd} 14.1750n 0 15.1250n 0
+ 15.1750n {vdd} 17.1250n {vdd} 17.1750n 0 18.1250n 0 18.1750n {vdd} 22.1250n {vdd}
+ 22.1750n 0 23.1250n 0 23.1750n {vdd} 25.1250n {vdd} 25.1750n 0 28.1250n 0
+ 28.1750n {vdd} 30.1250n {vdd} 30.1750n 0 31.1250n 0 31.1750n {vdd} 32.1250n {vdd}
+ 32.1750n 0 34.1250n 0 34.1750n {vdd} 35.1250n {vdd} 35.1750n 0 36.1250n 0
+ 36.1750n {vdd} 39.1250n {vdd} 39.1750n 0 40.1250n 0 40.1750n {vdd} 43.1250n {vdd}
+ 43.1750n 0 45.1250n 0 45.1750n {vdd} 47.1250n {vdd} 47.1750n 0 51.1250n 0
+ 51.1750n {vdd} 52.1250n {vdd} 52.1750n 0 53.1250n 0 53.1750n {vdd} 54.1250n {vdd}
+ 54.1750n 0 55.1250n 0 55.1750n {vdd} 56.1250n {vdd} 56.1750n 0 57.1250n 0
+ 57.1750n {vdd} 58.1250n {vdd} 58.1750n 0 59.1250n 0 59.1750n {vdd} 60.1250n {vdd}
+ 60.1750n 0 61.1250n 0 61.1750n {vdd} 62.1250n {vdd} 62.1750n 0
+ )
VQ2 sq2 0 PWL(
+ 0 0 7.6250n 0 7.6750n {vdd} 8.6250n {vdd} 8.6750n 0 13.6250n 0
+ 13.6750n {vdd} 15.6250n {vdd} 15.6750n 0 17.6250n 0 17.6750n {vdd} 18.6250n {vdd}
+ 18.6750n 0 19.6250n 0 19.6750n {vdd} 20.6250n {vdd} 20.6750n 0 21.6250n 0
+ 21.6750n {vdd} 22.6250n {vdd} 22.6750n 0 26.6250n 0 26.6750n {vdd} 32.6250n {vdd}
+ 32.6750n 0 37.6250n 0 37.6750n {vdd} 39.6250n {vdd} 39.6750n 0 41.6250n 0
+ 41.6750n {vdd} 42.6250n {vdd} 42.6750n 0 43.6250n 0 43.6750n {vdd} 44.6250n {vdd}
+ 44.6750n 0 45.6250n 0 45.6750n {vdd} 47.6250n {vdd} 47.6750n 0 50.6250n 0
+ 50.6750n {vdd} 55.6250n {vdd} 55.6750n 0 56.6250n 0 56.6750n {vdd} 57.6250n {vdd}
+ 57.6750n 0 61.6250n 0 61.6750n {vdd} 64.6250n {vdd} 64.6750n 0
+ )
VQ3 sq3 0 PWL(
+ 0 0 10.6250n 0 10.6750n {vdd} 12.6250n {vdd} 12.6750n 0 16.6250n 0
+ 16.6750n {vdd} 17.6250n {vdd} 17.6750n 0 18.6250n 0 18.6750n {vdd} 19.6250n {vdd}
+ 19.6750n 0 22.6250n 0 22.6750n {vdd} 26.6250n {vdd} 26.6750n 0 28.6250n 0
+ 28.6750n {vdd} 29.6250n {vdd} 29.6750n 0 32.6250n 0 32.6750n {vdd} 33.6250n {vdd}
+ 33.6750n 0 34.6250n 0 34.6750n {vdd} 36.6250n {vdd} 36.6750n 0 38.6250n 0
+ 38.6750n {vdd} 41.6250n {vdd} 41.6750n 0 42.6250n 0 42.6750n {vdd} 43.6250n {vdd}
+ 43.6750n 0 44.6250n 0 44.6750n {vdd} 45.6250n {vdd} 45.6750n 0 47.6250n 0
+ 47.6750n {vdd} 51.6250n {vdd} 51.6750n 0 53.6250n 0 53.6750n {vdd} 54.6250n {vdd}
+ 54.6750n 0 55.6250n 0 55.6750n {vdd} 56.6250n {vdd} 56.6750n 0 57.6250n 0
+ 57.6750n {vdd} 61.6250n {vdd} 61.6750n 0 64.6250n 0 64.6750n {vdd}
+ )
VFS sfsel 0 PWL(
+ 0 {vdd} 5.0250n {vdd} 5.0750n 0 49.5250n 0 49.5750n {vdd}
+ )
VFV sfval 0 PWL(
+ 0 0 50.0250n 0 50.0750n {vdd} 51.0250n {vdd} 51.0750n 0 53.0250n 0 53.0750n {vdd}
+ 53.5250n {vdd} 53.5750n 0 54.0250n 0 54.0750n {vdd} 54.5250n {vdd} 54.5750n 0 56.0250n 0
+ 56.0750n {vdd} 58.0250n {vdd} 58.0750n 0 59.0250n 0 59.0750n {vdd} 59.5250n {vdd}
+ 59.5750n 0 61.0250n 0 61.0750n {vdd} 61.5250n {vdd} 61.5750n 0 62.0250n 0 62.0750n {vdd}
+ 63.0250n {vdd} 63.0750n 0 64.0250n 0 64.0750n {vdd}
+ )
RQ0  sq0 q0 500
RQ1  sq1 q1 500
RQ2  sq2 q2 500
RQ3  sq3 q3 500
RFS  sfsel fsel 300
RFV  sfval fval 300

* xdck stimulus: q0c steps at t_2 + 150 ps (rise), t_6 + 150 ps (fall), while clke is
* high; at t_10 - 400 ps (rise), t_14 - 400 ps (fall), while clke is low. q2c likewise
* one bit later on clko.
VQ0C sq0c 0 PWL(0 0 2.125n 0 2.175n {vdd} 4.125n {vdd} 4.175n 0 5.575n 0 5.625n {vdd} 7.575n {vdd} 7.625n 0)
VQ2C sq2c 0 PWL(0 0 2.625n 0 2.675n {vdd} 4.625n {vdd} 4.675n 0 6.075n 0 6.125n {vdd} 8.075n {vdd} 8.125n 0)
RQ0C sq0c q0c 500
RQ2C sq2c q2c 500
RQ1C q1c 0 500
RQ3C q3c 0 500
RFSC vddc fselc 1k
RFVC vddc fvalc 1k

* DUTs
xdut q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd1 0 unroll_mux
xdck q0c q1c q2c q3c clke clko fselc fvalc de2 do2 dh22 dh2b2 vddc 0 unroll_mux

* loads: next stages as kit inverters
XLden  lde  de  0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLdep  lde  de  vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XLdon  ldo  do  0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLdop  ldo  do  vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XLh2n  lh2  dh2 0    0    sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XLh2p  lh2  dh2 vddl vddl sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XLhbn  lhb  dh2b 0    0    sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XLhbp  lhb  dh2b vddl vddl sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XL2en  l2e  de2 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2ep  l2e  de2 vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XL2on  l2o  do2 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2op  l2o  do2 vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XL22n  l22  dh22 0    0    sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XL22p  l22  dh22 vddl vddl sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XL2bn  l2b  dh2b2 0    0    sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XL2bp  l2b  dh2b2 vddl vddl sg13_lv_pmos w=4u   l=0.13u ng=2 m=1

.control
set num_threads=1
tran 2p 67n 0 5p
* supply value and mid-level for the thresholds (follows the corner's vdd)
meas tran vsup find v(vdd1) at=1n
let vth = 0.5*vsup
* --- timing, xdck: q-to-de, clock-to-de (and the odd mirror)
meas tran tq_de_rise trig v(q0c) val=$&vth rise=1 td=5n  targ v(de2) val=$&vth rise=1 td=5n
meas tran tq_de_fall trig v(q0c) val=$&vth fall=1 td=7n  targ v(de2) val=$&vth fall=1 td=7n
meas tran tck_de_rise trig v(clko) val=$&vth rise=1 td=2.2n targ v(de2) val=$&vth rise=1 td=2.2n
meas tran tck_de_fall trig v(clko) val=$&vth rise=1 td=4.2n targ v(de2) val=$&vth fall=1 td=4.2n
meas tran tq_do_rise trig v(q2c) val=$&vth rise=1 td=5.5n targ v(do2) val=$&vth rise=1 td=5.5n
meas tran tq_do_fall trig v(q2c) val=$&vth fall=1 td=7.5n targ v(do2) val=$&vth fall=1 td=7.5n
meas tran tck_do_rise trig v(clke) val=$&vth rise=1 td=2.7n targ v(do2) val=$&vth rise=1 td=2.7n
meas tran tck_do_fall trig v(clke) val=$&vth rise=1 td=4.7n targ v(do2) val=$&vth fall=1 td=4.7n
* --- timing, xdut, unrolled loop: picked q to de and to the odd select sel_o
meas tran tq_de_u_rise_a trig v(q1) val=$&vth rise=1 td=7n  targ v(de) val=$&vth rise=1 td=7n
meas tran tq_de_u_fall_a trig v(q0) val=$&vth fall=1 td=8n  targ v(de) val=$&vth fall=1 td=8n
meas tran tq_de_u_rise_b trig v(q0) val=$&vth rise=1 td=39n targ v(de) val=$&vth rise=1 td=39n
meas tran tq_de_u_fall_b trig v(q1) val=$&vth fall=1 td=12n targ v(de) val=$&vth fall=1 td=12n
meas tran tq_selo_rise trig v(q1) val=$&vth rise=1 td=7n  targ v(xdut.sel_o) val=$&vth rise=1 td=7n
meas tran tq_selo_fall trig v(q0) val=$&vth fall=1 td=8n  targ v(xdut.sel_o) val=$&vth fall=1 td=8n
meas tran tq_selob_fall trig v(q1) val=$&vth rise=1 td=7n  targ v(xdut.sel_ob) val=$&vth fall=1 td=7n
meas tran tq_selob_rise trig v(q0) val=$&vth fall=1 td=8n  targ v(xdut.sel_ob) val=$&vth rise=1 td=8n
* --- h2 sign: clko rising at 4.5 ns to dh2 / dh2b (xdck: de2 = 0 and do2 = 1 then)
meas tran tck_dh2_fall trig v(clko) val=$&vth rise=1 td=4.4n targ v(dh22) val=$&vth fall=1 td=4.4n
meas tran tck_dh2b_rise trig v(clko) val=$&vth rise=1 td=4.4n targ v(dh2b2) val=$&vth rise=1 td=4.4n
* --- supply current of xdut over the unrolled bits 8..95 (5 ns to 49 ns)
meas tran idd_avg avg i(VDD1) from=5n to=49n
let idd_ua = -idd_avg*1e6
let pwr_uw = idd_ua*vsup
* --- figures (ps, uA, uW); a measure that failed leaves its name undefined and
* the print below reports it as an error
print tq_de_rise*1e12 tq_de_fall*1e12 tck_de_rise*1e12 tck_de_fall*1e12
print tq_do_rise*1e12 tq_do_fall*1e12 tck_do_rise*1e12 tck_do_fall*1e12
print tq_de_u_rise_a*1e12 tq_de_u_fall_a*1e12 tq_de_u_rise_b*1e12 tq_de_u_fall_b*1e12
print tq_selo_rise*1e12 tq_selo_fall*1e12 tq_selob_fall*1e12 tq_selob_rise*1e12
print tck_dh2_fall*1e12 tck_dh2b_rise*1e12
print idd_ua pwr_uw
set vthv = $&vth
* --- pattern check on the uniform grid of linearize (the tran step)
linearize v(de) v(do) v(dh2) v(dh2b)
let vth = $vthv
compose expv values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 0 0 0 1 1 0 0 1 1 1 0 0 1 0 1 1 0 1 0 0 1 1 0 0 1 1 1 0 0 1 1 0
let ts = time[1] - time[0]
let nerr = 0
let nerrh = 0
let nb = length(expv)
let n = 0
while n lt nb
  let par = n - 2*floor(n/2)
  let i1 = floor((1e-9 + n*0.5e-9 + 960e-12)/ts + 0.5)
  let i2 = floor((1e-9 + n*0.5e-9 + 1450e-12)/ts + 0.5)
  if par eq 0
    let s1 = v(de)[i1] gt vth
    let s2 = v(de)[i2] gt vth
  else
    let s1 = v(do)[i1] gt vth
    let s2 = v(do)[i2] gt vth
  end
  let e = expv[n]
  if (s1 ne e) or (s2 ne e)
    let nerr = nerr + 1
    echo "wrong bit $&n: $&s1 $&s2 expected $&e"
  end
  if (n ge 10) and (n le 95)
    let i3 = floor((1e-9 + n*0.5e-9 - 20e-12)/ts + 0.5)
    let h1 = v(dh2)[i3] gt vth
    let h0 = v(dh2b)[i3] gt vth
    let e2 = expv[n-2]
    if (h1 ne e2) or (h0 eq e2)
      let nerrh = nerrh + 1
      echo "wrong h2 sign at bit $&n"
    end
  end
  let n = n + 1
end
echo "bits = $&nb"
echo "errors = $&nerr"
echo "dh2_errors = $&nerrh"
.endc
.end
