* tap_dac: 5-bit binary-weighted cascoded current-steering DAC with a sign, for the DFE taps (h1, h2).
* Style: current-steering D/A converter with a differential low-swing positive-feedback switch driver, after
* Su, "Design of High-Speed Low-Power Analog CMOS Decision Feedback Equalizers", Chapter 4 (Section 4.2).
* Topology: ib enters a reference stack (rppd from the ib pin = vcas down to vbn, a 4-unit cascode whose gate
* is the ib pin, over a 4-unit long-L source whose gate is vbn); five cells (tap_dac_cell, k = 1, 2, 4, 8, 16
* units, each unit an m of the same source and cascode, so the ratios match) copy ib/4 per unit; each cell's
* current is steered by an NMOS pair into outp or outn, its gates driven by one low-swing driver (tap_dac_drv);
* a code bit turns its cell on or off through the cascode gate.
* One driver per DAC: every cell takes the same sign at the same moment, so one driver keeps all edges
* aligned and costs one tail; drivers per cell would only pay if the code bits toggled (they are static).
* Ports: sg, sgb  in, sign, CMOS levels, may toggle every 500 ps: sg = 1 sinks from outp, sg = 0 from outn
*        c0..c4   in, code (c0 = LSB, weight 2^i), CMOS levels, static; ci = 1 enables cell i
*        outp, outn out, currents sunk (analog; summing nodes at 0.9..1.0 V or slicer nodes jkp/jkn)
*        ib       in, bias current from bias_gen (nominal 20 uA; the pin sits at 0.70 V); LSB = ib/4
*        vdd, vss supplies
* Sizes (one line of arithmetic each; units in tap_dac_cell.spice):
*   reference 4 units: LSB = ib/4 = 5 uA at 20 uA; full code 31 x 5 uA = 155 uA.
*   rppd 0.5u x 22u: 44 sq x 260 + 140 = 11.6 kohm; 20 uA x 11.6 kohm = 0.23 V from vcas (0.70 V) to vbn
*     (0.47 V), which puts the source drains at 0.30 V (source Vov about 0.17 V: saturated) and the cascode
*     drains need only about 0.4 V, so the outputs comply down to 0.5 V.
*   steering switches 0.15u x 2^i, L 0.13u (33 uA/um in every cell): all tails sit at 0.47 V, and the
*     total 4.65 um per side keeps the output capacitance near 10 fF.
*   DNL from mismatch: 1.4 % per unit (tap_dac_cell) -> sigma(DNL) at 15 -> 16 = sqrt(31) x 1.4 % = 0.08 LSB
*     by hand; a 12-sample run with mos_tt_mismatch (seed 12345, scratch deck, not a project bench) gave
*     rms 0.12 LSB and worst 0.21 LSB at that step.
*   wire loads: cw_outp/cw_outn 10 um (2 fF), cw_gp/cw_gn 25 um (5 fF), cw_tail 8 um per cell (1.6 fF).
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
* Measured (schematic figures from benches/blocks/tap_dac_tb.sp at the typical corner, 25 C, 1.2 V, on
* 2026-12-18; ib = 20.49 uA, the bench's 20 uA plus its 1 Mohm in parallel; 500 ohm rppd loads):
*   LSB 5.123 uA (= ib/4 within 0.03 %); full code +158.8 uA (sg = 1) and -158.8 uA (sg = 0);
*   largest step 5.128 uA, smallest 5.117 uA (DNL +0.001/-0.001 LSB, no mismatch); code 0: 0.01 uA.
*   sign toggle at full code: 2 % settling 110 ps after the sg edge (both directions).
*   compliance: -0.23 % at 0.5 V, -1.0 % at 0.4 V (against 1.0 V).  Output capacitance at 1 GHz, 0.95 V:
*   9.8 fF on the conducting side, 5.1 fF on the off side.  Current from vdd: 164 uA (the driver), any code;
*   the output current (up to 159 uA) comes from the loads and ib from bias_gen.
.include tap_dac_cell.spice
.include tap_dac_drv.spice
.subckt tap_dac sg sgb c0 c1 c2 c3 c4 outp outn ib vdd vss
* bias: ib -> vcas, rppd to vbn, reference cascode (4 units) over reference source (4 units)
XRb ib vbn vss rppd w=0.5u l=22u b=0 m=1
XMrc vbn ib nr vss sg13_lv_nmos w=2u l=0.5u ng=2 m=4
XMrs nr vbn vss vss sg13_lv_nmos w=1.5u l=3u ng=1 m=4
XDRV sg sgb gp gn vbn ib vdd vss tap_dac_drv kt=32 rl=5.7u wx=2u
XC0 outp outn gp gn c0 vbn ib vdd vss tap_dac_cell k=1 wsw=0.15u nsw=1
XC1 outp outn gp gn c1 vbn ib vdd vss tap_dac_cell k=2 wsw=0.3u nsw=1
XC2 outp outn gp gn c2 vbn ib vdd vss tap_dac_cell k=4 wsw=0.6u nsw=2
XC3 outp outn gp gn c3 vbn ib vdd vss tap_dac_cell k=8 wsw=1.2u nsw=4
XC4 outp outn gp gn c4 vbn ib vdd vss tap_dac_cell k=16 wsw=2.4u nsw=8
* estimated wire loads (0.2 fF/um, lower metal)
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_gp gp vss 5f
cw_gn gn vss 5f
.ends tap_dac
