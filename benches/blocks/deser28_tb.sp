* deser28_tb: 2:8 deserialiser, word check after reset, timing and supply current
*
* What it does: one deser28 on the kit's transistors. de and do carry a 140-bit PRBS7
* (x^7 + x^6 + 1, seed 0x5a) timed as unroll_mux outputs: bit n is decided at
* t_n = 1 ns + n x 0.5 ns (even n on clke, odd on clko) and its output changes at
* t_n + 260 ps (the ~110 ps q-to-de of unroll_mux after the slicers' 150 ps), held
* until t_n + 1.26 ns; 50 ps edges, 500 ohm source. Clocks 1 GHz, complementary,
* 50 ps edges, 100 ohm. rstb is low until 5.25 ns and again from 45.25 to 47.25 ns
* (1 kohm source), released mid-phase.
* Expected: wclk rises after the clke edges at T = 7, 11, ..., 43 ns and 49, 53, ...,
* 69 ns (the second clke edge after each release, then every 4 ns); the word after
* edge T holds bits 2j-6 .. 2j+1, j = T/1ns - 3, in q0..q7; bits that entered the
* samplers before a release read 0. Checked: each q at T + 1.0 ns and T + 4.3 ns
* (the word changes 0.4-0.75 ns after T over the corners, and must then hold 4 ns;
* 45.1 ns for the word that the second reset clears) -> errors (a wrong bit counted
* once); wclk low at T - 0.05 ns and high at T + 1.0 ns -> wclk_errors; q0..q7 and wclk low
* at 5.0 ns and 47.0 ns (reset) -> reset_errors.
* Loads: q0..q7 and wclk: a 1u/2u kit inverter each (~4.5 fF, the logic's input).
* Current: average from the DUT's own supply over 11-43 ns (1 GHz clocks, PRBS data).
* The de/do PWL lines and the expected words were generated once by a short script
* from the PRBS above and pasted here.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/deser28_inv.spice
.include ../../circuits/deser28_dffr.spice
.include ../../circuits/deser28.spice
.temp 25
.param vdd=1.2 vddq=1.2

VDDD  vddd 0 {vdd}
VDDL  vddl 0 {vdd}

* clocks: 1 GHz, complementary, 50 ps edges, 100 ohm source
VCE  sclke 0 PULSE(0 {vdd} 0.975n 50p 50p 0.45n 1n)
VCO  sclko 0 PULSE({vdd} 0 0.975n 50p 50p 0.45n 1n)
RCE  sclke clke 100
RCO  sclko clko 100

* reset, active low
VRS  srstb 0 PWL(0 0 5.225n 0 5.275n {vdd} 45.225n {vdd} 45.275n 0 47.225n 0 47.275n {vdd})
RRS  srstb rstb 1k

* decisions, as unroll_mux outputs, 500 ohm source
VDE sde 0 PWL(
+ 0 0 1.2350n 0 1.2850n {vdd} 2.2350n {vdd} 2.2850n 0 3.2350n 0
+ 3.2850n {vdd} 6.2350n {vdd} 6.2850n 0 8.2350n 0 8.2850n {vdd} 10.2350n {vdd}
+ 10.2850n 0 12.2350n 0 12.2850n {vdd} 13.2350n {vdd} 13.2850n 0 14.2350n 0
+ 14.2850n {vdd} 15.2350n {vdd} 15.2850n 0 16.2350n 0 16.2850n {vdd} 17.2350n {vdd}
+ 17.2850n 0 18.2350n 0 18.2850n {vdd} 25.2350n {vdd} 25.2850n 0 31.2350n 0
+ 31.2850n {vdd} 32.2350n {vdd} 32.2850n 0 37.2350n 0 37.2850n {vdd} 39.2350n {vdd}
+ 39.2850n 0 43.2350n 0 43.2850n {vdd} 44.2350n {vdd} 44.2850n 0 45.2350n 0
+ 45.2850n {vdd} 46.2350n {vdd} 46.2850n 0 49.2350n 0 49.2850n {vdd} 53.2350n {vdd}
+ 53.2850n 0 55.2350n 0 55.2850n {vdd} 56.2350n {vdd} 56.2850n 0 59.2350n 0
+ 59.2850n {vdd} 60.2350n {vdd} 60.2850n 0 61.2350n 0 61.2850n {vdd} 63.2350n {vdd}
+ 63.2850n 0 65.2350n 0 65.2850n {vdd} 68.2350n {vdd} 68.2850n 0 69.2350n 0
+ 69.2850n {vdd} 70.2350n {vdd} 70.2850n 0
+ )
VDO sdo 0 PWL(
+ 0 0 1.7350n 0 1.7850n {vdd} 4.7350n {vdd} 4.7850n 0 5.7350n 0
+ 5.7850n {vdd} 6.7350n {vdd} 6.7850n 0 7.7350n 0 7.7850n {vdd} 8.7350n {vdd}
+ 8.7850n 0 10.7350n 0 10.7850n {vdd} 15.7350n {vdd} 15.7850n 0 16.7350n 0
+ 16.7850n {vdd} 17.7350n {vdd} 17.7850n 0 21.7350n 0 21.7850n {vdd} 24.7350n {vdd}
+ 24.7850n 0 27.7350n 0 27.7850n {vdd} 28.7350n {vdd} 28.7850n 0 30.7350n 0
+ 30.7850n {vdd} 31.7350n {vdd} 31.7850n 0 33.7350n 0 33.7850n {vdd} 35.7350n {vdd}
+ 35.7850n 0 36.7350n 0 36.7850n {vdd} 38.7350n {vdd} 38.7850n 0 39.7350n 0
+ 39.7850n {vdd} 40.7350n {vdd} 40.7850n 0 41.7350n 0 41.7850n {vdd} 43.7350n {vdd}
+ 43.7850n 0 44.7350n 0 44.7850n {vdd} 48.7350n {vdd} 48.7850n 0 49.7350n 0
+ 49.7850n {vdd} 51.7350n {vdd} 51.7850n 0 54.7350n 0 54.7850n {vdd} 56.7350n {vdd}
+ 56.7850n 0 57.7350n 0 57.7850n {vdd} 58.7350n {vdd} 58.7850n 0 60.7350n 0
+ 60.7850n {vdd} 61.7350n {vdd} 61.7850n 0 62.7350n 0 62.7850n {vdd} 65.7350n {vdd}
+ 65.7850n 0 66.7350n 0 66.7850n {vdd} 69.7350n {vdd} 69.7850n 0
+ )
RDE  sde de 500
RDO  sdo do 500

* DUT
xdut de do clke clko rstb q0 q1 q2 q3 q4 q5 q6 q7 wclk vddd 0 deser28

* loads: the logic's inputs as kit inverters
XL0n l0 q0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL0p l0 q0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL1n l1 q1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL1p l1 q1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL2n l2 q2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL2p l2 q2 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL3n l3 q3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL3p l3 q3 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL4n l4 q4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL4p l4 q4 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL5n l5 q5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL5p l5 q5 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL6n l6 q6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL6p l6 q6 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL7n l7 q7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL7p l7 q7 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XLwn lw wclk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLwp lw wclk vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.control
set num_threads=1
tran 5p 74n 0 10p
meas tran vsup find v(vddd) at=1n
let vth = 0.5*vsup
* --- timing: clke edge to wclk, wclk to a word bit, clock buffer delay
meas tran tck_wclk trig v(clke) val=$&vth rise=1 td=10.9n targ v(wclk) val=$&vth rise=1 td=10.9n
meas tran tw_q6 trig v(wclk) val=$&vth rise=1 td=6.9n targ v(q6) val=$&vth rise=1 td=6.9n
meas tran tclk_buf trig v(clko) val=$&vth rise=1 td=10.4n targ v(xdut.cko) val=$&vth rise=1 td=10.4n
meas tran tw_period trig v(wclk) val=$&vth rise=1 td=10.9n targ v(wclk) val=$&vth rise=2 td=10.9n
* --- supply current over 11-43 ns
meas tran idd_avg avg i(VDDD) from=11n to=43n
let idd_ua = -idd_avg*1e6
let pwr_uw = idd_ua*vsup
print tck_wclk*1e12 tw_q6*1e12 tclk_buf*1e12 tw_period*1e9
print idd_ua pwr_uw
set vthv = $&vth
* --- word check on the uniform grid of linearize (the tran step)
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(wclk)
let vth = $vthv
let ts = time[1] - time[0]
compose wt values 7 11 15 19 23 27 31 35 39 43 49 53 57 61 65 69
* second check time of each word: T + 4.3 ns, or just before the second reset
compose wh values 11.3 15.3 19.3 23.3 27.3 31.3 35.3 39.3 43.3 45.1 53.3 57.3 61.3 65.3 69.3 73.3
compose ex0 values 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 0
compose ex1 values 0 0 1 1 0 1 0 1 1 0 0 0 0 0 1 1
compose ex2 values 0 0 0 0 1 1 0 1 0 0 0 1 0 0 1 1
compose ex3 values 0 1 1 0 0 1 1 0 0 1 0 1 0 1 0 0
compose ex4 values 0 1 1 1 1 1 0 0 0 0 0 1 0 0 1 1
compose ex5 values 0 0 1 1 0 0 0 0 1 0 0 1 1 0 1 1
compose ex6 values 1 1 0 0 1 0 0 0 1 0 0 1 1 1 0 1
compose ex7 values 1 0 1 0 1 0 0 1 1 1 1 0 1 0 1 1
let nerr = 0
let nwerr = 0
let nrerr = 0
let nw = length(wt)
let k = 0
while k lt nw
  let ta = floor((wt[k]*1e-9 + 1.0e-9)/ts + 0.5)
  let tb = floor(wh[k]*1e-9/ts + 0.5)
  let tl = floor((wt[k]*1e-9 - 0.05e-9)/ts + 0.5)
  let qa = unitvec(8)
  let qb = unitvec(8)
  let qa[0] = v(q0)[ta] gt vth
  let qb[0] = v(q0)[tb] gt vth
  let qa[1] = v(q1)[ta] gt vth
  let qb[1] = v(q1)[tb] gt vth
  let qa[2] = v(q2)[ta] gt vth
  let qb[2] = v(q2)[tb] gt vth
  let qa[3] = v(q3)[ta] gt vth
  let qb[3] = v(q3)[tb] gt vth
  let qa[4] = v(q4)[ta] gt vth
  let qb[4] = v(q4)[tb] gt vth
  let qa[5] = v(q5)[ta] gt vth
  let qb[5] = v(q5)[tb] gt vth
  let qa[6] = v(q6)[ta] gt vth
  let qb[6] = v(q6)[tb] gt vth
  let qa[7] = v(q7)[ta] gt vth
  let qb[7] = v(q7)[tb] gt vth
  let ev = unitvec(8)
  let ev[0] = ex0[k]
  let ev[1] = ex1[k]
  let ev[2] = ex2[k]
  let ev[3] = ex3[k]
  let ev[4] = ex4[k]
  let ev[5] = ex5[k]
  let ev[6] = ex6[k]
  let ev[7] = ex7[k]
  let i = 0
  while i lt 8
    if (qa[i] ne ev[i]) or (qb[i] ne ev[i])
      let nerr = nerr + 1
      let twk = wt[k]
      let xa = qa[i]
      let xb = qb[i]
      let xe = ev[i]
      echo "wrong bit q$&i in the word after $&twk ns: $&xa $&xb expected $&xe"
    end
    let i = i + 1
  end
  if (v(wclk)[tl] gt vth) or (v(wclk)[ta] lt vth)
    let nwerr = nwerr + 1
    let twk = wt[k]
    echo "wclk wrong around $&twk ns"
  end
  let k = k + 1
end
* reset: all outputs low
compose tr values 5.0 47.0
let k = 0
while k lt 2
  let ir = floor(tr[k]*1e-9/ts + 0.5)
  let s = (v(q0)[ir] gt vth) + (v(q1)[ir] gt vth) + (v(q2)[ir] gt vth) + (v(q3)[ir] gt vth)
  let s = s + (v(q4)[ir] gt vth) + (v(q5)[ir] gt vth) + (v(q6)[ir] gt vth) + (v(q7)[ir] gt vth)
  let s = s + (v(wclk)[ir] gt vth)
  let nrerr = nrerr + s
  let k = k + 1
end
echo "words = $&nw"
echo "errors = $&nerr"
echo "wclk_errors = $&nwerr"
echo "reset_errors = $&nrerr"
.endc
.end
