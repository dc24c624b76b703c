* dq_bit: one DQ bit of the read-DFE lane (a level above the leaf cells, included by decks).
*
* Topology (docs/blocks.md):
*   pad -+- odt40 (40 ohm to vddq_odt, en = odt_en)
*        +- pod_wdrv (held in high impedance while wr_oe = 0)
*        +- dq_eq (circuits/dq_eq.spice: gm_deg, the h2 and h1 tap_dacs, the trim_dacs, dfe_core,
*           unroll_mux), its h2 sign h2sg/h2sgb from its own unroll_mux's dh2/dh2b (the second
*           tap's loop), its decisions de, do -> deser28 -> q0..q7, wclk
*   cal_en: the offset calibration's input mode (gm_deg's input dividers joined inside dq_eq: the
*        slicers see zero differential input with the pad where the read leaves it, at VDDQ with
*        the termination on and both drivers off)
*
* Ports: pad (DQ pad, vddq domain); vref (bench VREF); clke clko (half-rate clocks from
* dqs_path); codes h1c0..5, h1s, h1sb (h1 sign and its complement, 1 and 0 in use),
* h2c0..5, t0s t0c0..4 .. t3s t3c0..4 (CMOS, static); odt_en, cal_en,
* wr_d, wr_oe, wr_seg0, wr_seg1, fsel, fval, rstb (CMOS modes); q0..q7 wclk (word out);
* ib_gm ib_h1 ib_h2 ib_trim (bias currents in, from bias_gen); vdd (core),
* vddq (write driver), vddq_odt (the termination's own vddq pin, brought out apart so a
* bench can leave the termination's power out of the read energy), vss.
*
* Estimated wire loads (0.2 fF/um, lower metal): pad to odt40, pod_wdrv and gm_deg: 60 um ->
* 12 fF; the equaliser's own in circuits/dq_eq.spice; de, do and dh2/dh2b in unroll_mux.spice.
.include dq_eq.spice
.subckt dq_bit pad vref clke clko
+ h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 h1s h1sb h2c0 h2c1 h2c2 h2c3 h2c4 h2c5
+ t0s t0c0 t0c1 t0c2 t0c3 t0c4 t1s t1c0 t1c1 t1c2 t1c3 t1c4
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t3s t3c0 t3c1 t3c2 t3c3 t3c4
+ odt_en cal_en wr_d wr_oe wr_seg0 wr_seg1 fsel fval rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 wclk
+ ib_gm ib_h1 ib_h2 ib_trim vdd vddq vddq_odt vss
xodt pad vddq_odt vss odt_en odt40
xwdrv pad vddq vss wr_d wr_oe wr_seg0 wr_seg1 pod_wdrv
xeq pad vref clke clko h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 h1s h1sb h2c0 h2c1 h2c2 h2c3 h2c4 h2c5
+ t0s t0c0 t0c1 t0c2 t0c3 t0c4 t1s t1c0 t1c1 t1c2 t1c3 t1c4
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t3s t3c0 t3c1 t3c2 t3c3 t3c4
+ cal_en fsel fval dh2 dh2b de do dh2 dh2b ib_gm ib_h1 ib_h2 ib_trim vdd vss dq_eq
xdes de do clke clko rstb q0 q1 q2 q3 q4 q5 q6 q7 wclk vdd vss deser28
cw_pad pad vss 12f
.ends dq_bit
