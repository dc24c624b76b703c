* dq_eq: the equaliser of one DQ bit (a level above the leaf cells, not a cell): gm_deg, the h2 and
* h1 tap_dacs, the four trim_dacs, dfe_core (summing loads and four StrongARM slicers) and
* unroll_mux, wired as the DQ bit uses them. circuits/dq_bit.spice instantiates it beside the pad's
* blocks (odt40, pod_wdrv) and deser28, and closes the second tap's loop from unroll_mux's dh2/dh2b
* back to h2sg/h2sgb. The offset, taps and model benches instantiate this same subcircuit (or
* dq_bit itself), so that what they measure is the product's netlist with the slicers loaded by the
* real unroll_mux; a bench that needs a held h2 sign drives h2sg/h2sgb itself.
*
* Topology (docs/blocks.md):
*   pad, vref -> gm_deg ==> summing nodes sump/sumn of dfe_core (under cal_en, gm_deg's two input
*        dividers are joined, so the slicers see zero differential input: the offset calibration's
*        input mode, with the pad wherever the read leaves it)
*   h2:  tap_dac xh2 sinks from sump (h2sg = 1) or sumn (h2sg = 0), code h2c0..h2c5, its driver in
*        the low-swing dynamic mode (st = vss: the sign toggles every bit)
*   h1:  four tap_dac, code h1c0..h1c5, drivers in the static mode (st = vdd, no driver current),
*        one static sign h1s/h1sb for all four: with h1s = 1 (use) slicers 0 and 2 (+h1) get the
*        current on jkn (threshold up), slicers 1 and 3 (-h1) on jkp (threshold down); h1s = 0 swaps
*        every slicer's sign (the offset calibration's second pass)
*   trim: one trim_dac a slicer, sign tks, magnitude tkc0..tkc4 (k = 0..3)
*   dfe_core s0..s3 -> unroll_mux -> de, do (to deser28 in dq_bit), dh2, dh2b (the h2 sign)
*
* Ports: pad (the DQ pad, vddq domain, gm_deg's input); vref (VREF); clke clko (half-rate clocks);
* codes h1c0..5, h1s, h1sb, h2c0..5, t0s t0c0..4 .. t3s t3c0..4 (CMOS, static); cal_en (CMOS, 1 =
* calibration input mode); fsel, fval (CMOS, the forced pick of unroll_mux); h2sg, h2sgb (in, the h2
* DAC's sign: dh2/dh2b in dq_bit); de, do (out, decisions); dh2, dh2b (out, unroll_mux's h2 sign);
* ib_gm ib_h1 ib_h2 ib_trim (bias currents in, from bias_gen); vdd, vss.
*
* Estimated wire loads between blocks (0.2 fF/um, lower metal): the summing nodes run 40 um from
* gm_deg and the h2 DAC into dfe_core -> 8 fF each (dfe_core carries its own inner wiring); j nets
* 15 um -> 3 fF; s0..s3 to unroll_mux 25 um -> 5 fF. The wires of de, do (to deser28 and back) and
* dh2/dh2b (to the h2 DAC) are in circuits/unroll_mux.spice.
.subckt dq_eq pad vref clke clko
+ h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 h1s h1sb h2c0 h2c1 h2c2 h2c3 h2c4 h2c5
+ t0s t0c0 t0c1 t0c2 t0c3 t0c4 t1s t1c0 t1c1 t1c2 t1c3 t1c4
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t3s t3c0 t3c1 t3c2 t3c3 t3c4
+ cal_en fsel fval h2sg h2sgb de do dh2 dh2b
+ ib_gm ib_h1 ib_h2 ib_trim vdd vss
xgm pad vref sump sumn ib_gm cal_en vdd vss gm_deg
xh2 h2sg h2sgb vss h2c0 h2c1 h2c2 h2c3 h2c4 h2c5 sump sumn ib_h2 vdd vss tap_dac
* h1: with h1s = 1, +h1 slicers 0 and 2 take the current on jkn, -h1 slicers 1 and 3 on jkp
xh1s0 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j0n j0p ib_h1 vdd vss tap_dac fsw=8
xh1s1 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j1p j1n ib_h1 vdd vss tap_dac fsw=8
xh1s2 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j2n j2p ib_h1 vdd vss tap_dac fsw=8
xh1s3 h1s h1sb vdd h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 j3p j3n ib_h1 vdd vss tap_dac fsw=8
xtr0 t0s t0c0 t0c1 t0c2 t0c3 t0c4 j0p j0n ib_trim vdd vss trim_dac
xtr1 t1s t1c0 t1c1 t1c2 t1c3 t1c4 j1p j1n ib_trim vdd vss trim_dac
xtr2 t2s t2c0 t2c1 t2c2 t2c3 t2c4 j2p j2n ib_trim vdd vss trim_dac
xtr3 t3s t3c0 t3c1 t3c2 t3c3 t3c4 j3p j3n ib_trim vdd vss trim_dac
xcore sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko s0 s1 s2 s3 vdd vss dfe_core
xmux s0 s1 s2 s3 clke clko fsel fval de do dh2 dh2b vdd vss unroll_mux
cw_sump sump vss 8f
cw_sumn sumn vss 8f
* dfe_core's own wiring is its extraction's (the lane's configuration has its layout key; the estimates its
* schematic carried before it was drawn, 16 fF on each summing node and 12 fF on each clock, are gone; the
* extraction gives 37.0 fF and 29.5 fF: docs/blocks.md); the wires above and below are dq_eq's own, between
* the blocks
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
.ends dq_eq
