* dq_bit: one DQ bit of the read-DFE lane (a level above the leaf cells, included by decks).
*
* Topology (docs/blocks.md):
*   pad -+- odt40 (40 ohm to vddq_odt, en = odt_en)
*        +- pod_wdrv (held in high impedance while wr_oe = 0)
*        +- gm_deg (pad against vref) ==> summing nodes sump/sumn of dfe_core
*   h2:  tap_dac xh2 sinks from sump (dh2 = 1) or sumn (dh2 = 0), code h2c0..h2c5, its
*        driver in the low-swing dynamic mode (st = vss: the sign toggles every bit)
*   h1:  four tap_dac, code h1c0..h1c5, drivers in the static mode (st = vdd, no driver
*        current), one static sign h1s/h1sb for all four: with h1s = 1 (use) slicers 0 and 2
*        (+h1) get the current on jkn (threshold up), slicers 1 and 3 (-h1) on jkp (threshold
*        down); h1s = 0 swaps every slicer's sign (the offset calibration's second pass)
*   trim: one trim_dac a slicer, sign tks, magnitude tkc0..tkc4 (k = 0..3)
*   dfe_core q0..q3 -> unroll_mux -> de, do -> deser28 -> q0..q7, wclk
*
* Ports: pad (DQ pad, vddq domain); vref (bench VREF); clke clko (half-rate clocks from
* dqs_path); codes h1c0..5, h1s, h1sb (h1 sign and its complement, 1 and 0 in use),
* h2c0..5, t0s t0c0..4 .. t3s t3c0..4 (CMOS, static); odt_en,
* wr_d, wr_oe, wr_seg0, wr_seg1, fsel, fval, rstb (CMOS modes); q0..q7 wclk (word out);
* ib_gm ib_h1 ib_h2 ib_trim ib_core (bias currents in, from bias_gen); vdd (core),
* vddq (write driver), vddq_odt (the termination's own vddq pin, brought out apart so a
* bench can leave the termination's power out of the read energy), vss.
*
* Estimated wire loads between blocks (0.2 fF/um, lower metal):
*   pad to odt40, pod_wdrv and gm_deg: 60 um -> 12 fF; the summing nodes run 40 um from
*   gm_deg and the h2 DAC into dfe_core -> 8 fF each (dfe_core carries its own inner
*   wiring); j nets 15 um -> 3 fF; q0..q3 to unroll_mux 25 um -> 5 fF. The wires of de, do
*   (to deser28 and back) and dh2/dh2b (to the h2 DAC) are in circuits/unroll_mux.spice.
.subckt dq_bit pad vref clke clko
+ h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 h1s h1sb h2c0 h2c1 h2c2 h2c3 h2c4 h2c5
+ t0s t0c0 t0c1 t0c2 t0c3 t0c4 t1s t1c0 t1c1 t1c2 t1c3 t1c4
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t3s t3c0 t3c1 t3c2 t3c3 t3c4
+ odt_en wr_d wr_oe wr_seg0 wr_seg1 fsel fval rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 wclk
+ ib_gm ib_h1 ib_h2 ib_trim ib_core vdd vddq vddq_odt vss
xodt pad vddq_odt vss odt_en odt40
xwdrv pad vddq vss wr_d wr_oe wr_seg0 wr_seg1 pod_wdrv
xgm pad vref sump sumn ib_gm vdd vss gm_deg
xh2 dh2 dh2b vss h2c0 h2c1 h2c2 h2c3 h2c4 h2c5 sump sumn ib_h2 vdd vss tap_dac
* h1: with h1s = 1, +h1 slicers 0 and 2 take the current on jkn, -h1 slicers 1 and 3 on jkp
xh1s0 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j0n j0p ib_h1 vdd vss tap_dac
xh1s1 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j1p j1n ib_h1 vdd vss tap_dac
xh1s2 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j2n j2p ib_h1 vdd vss tap_dac
xh1s3 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j3p j3n ib_h1 vdd vss tap_dac
xtr0 t0s t0c0 t0c1 t0c2 t0c3 t0c4 j0p j0n ib_trim vdd vss trim_dac
xtr1 t1s t1c0 t1c1 t1c2 t1c3 t1c4 j1p j1n ib_trim vdd vss trim_dac
xtr2 t2s t2c0 t2c1 t2c2 t2c3 t2c4 j2p j2n ib_trim vdd vss trim_dac
xtr3 t3s t3c0 t3c1 t3c2 t3c3 t3c4 j3p j3n ib_trim vdd vss trim_dac
xcore sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko s0 s1 s2 s3 ib_core vdd vss dfe_core
xmux s0 s1 s2 s3 clke clko fsel fval de do dh2 dh2b vdd vss unroll_mux
xdes de do clke clko rstb q0 q1 q2 q3 q4 q5 q6 q7 wclk vdd vss deser28
cw_pad pad vss 12f
cw_sump sump vss 8f
cw_sumn sumn vss 8f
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
.ends dq_bit
