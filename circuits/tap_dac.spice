* tap_dac: 6-bit binary-weighted cascoded current-steering DAC with a sign, for the DFE taps (h1, h2).
* Style: current-steering D/A converter with a differential low-swing positive-feedback switch driver, after
* Su, "Design of High-Speed Low-Power Analog CMOS Decision Feedback Equalizers", Chapter 4 (Section 4.2).
* Topology: ib enters a reference stack (rppd from the ib pin = vcas down to vbn, a 16-unit cascode whose gate
* is the ib pin, over a 16-unit long-L source whose gate is vbn); six cells (tap_dac_cell, k = 1, 2, 4, 8, 16,
* 32 units, each unit an m of the same source and cascode, so the ratios match) copy ib/16 per unit; each
* cell's current is steered by an NMOS pair into outp or outn, its gates driven by one driver (tap_dac_drv);
* a code bit turns its cell on or off through the cascode gate.
* One driver per DAC: every cell takes the same sign at the same moment. With st = 0 it is the low-swing
* positive-feedback driver (the h2 DAC, whose sign toggles every bit); with st = 1 it gives static CMOS
* levels and draws no current (the h1 DACs, whose sign is static).
* Parameter: fsw, the steering switches' width factor (1 for h2, 8 for h1; see Sizes).
* Ports: sg, sgb  in, sign, CMOS levels: sg = 1 sinks from outp, sg = 0 from outn (may toggle every 500 ps
*                 with st = 0; static with st = 1)
*        st       in, driver mode, CMOS, static: 0 low-swing dynamic (h2), 1 static CMOS, no driver current (h1)
*        c0..c5   in, code (c0 = LSB, weight 2^i), CMOS levels, static; ci = 1 enables cell i
*        outp, outn out, currents sunk (analog; summing nodes at 0.9..1.0 V or slicer ports jkp/jkn)
*        ib       in, bias current from bias_gen (20 uA for h2, 25 uA for each h1 DAC; the pin sits at about
*                 0.66 V at 20 uA); LSB = ib/16
*        vdd, vss supplies
* Sizes (one line of arithmetic each; units in tap_dac_cell.spice):
*   reference 16 units: LSB = ib/16 = 1.25 uA at 20 uA; full code 63 x 1.25 uA = 78.75 uA.
*   h2: 1.25 uA / Gm (1.01 mS) = 1.24 mV input-referred a step, 63 steps = 78 mV (rows: step at most 4 mV,
*     range at least 60 mV); the corners move Gm by about +-8 %, which both rows hold with room.
*   h1: ib_h1 = 25 uA a DAC (bias_gen), LSB 1.56 uA: the taps bench gave 1.7 mV a code input-referred
*     with 0.94 uA (107 mV at code 63, typical), so about 2.8 mV a code with 1.56 uA (178.8 mV at code 63
*     typical, 177.7 fast, two-code checks): rows step at most 8 mV, range at least 120 mV; six bits give
*     the room for the slicer's gain spread over the corners that five lack.
*   rppd 0.5u x 17u: 34 sq x 260 + 140 = 9.0 kohm; 25 uA x 9.0 kohm = 0.23 V (h1; 0.18 V at the h2's 20 uA)
*     from vcas to vbn, which puts the source drains near 0.34 V at the slow corner (saturated: the long-L
*     source needs about 0.1 V) and leaves the cascodes their drain-source (below); 22u (0.29 V at 25 uA)
*     left the h1 MSB cascode 84 mV with the full h1 beside the full trim (trim_port_tb, slow, 2026-12-20).
*   steering switches 0.15u (cells 0..2), 0.3u, 0.6u, 1.2u (cells 3..5: 33 uA/um) in the h2 use (fsw = 1):
*     2.55 um per side keeps the output capacitance on the summing nodes and the driver's gate lines small.
*   parameter fsw (default 1, the h2 use): every steering-switch width times fsw. The h1 use takes fsw = 8:
*     its sign is static (gates at vdd and vss) and its outputs are the slicers' DC ports, so the wider
*     switches cost no speed; the conducting switch drops about 40 mV at the MSB (49 uA) at the slow corner
*     with the port at 0.517 V, against 157 mV at fsw = 1.
*   headroom (benches/blocks/trim_port_tb.sp, slow corner, schematic, 2026-12-20: one slicer, this DAC at code
*     63 with fsw = 8 beside trim_dac at full code on one port, about 192 uA, the port at 0.517 V): every
*     cell's cascode keeps 135 to 162 mV of drain-source (cells 5..0; 84 to 107 mV with the 22u rppd, and
*     32 mV at the MSB with fsw = 1 and 22u); knee (1 % below the current at 1.0 V) 0.370 V, 147 mV under the port.
*   DNL from mismatch: 1.3 % per unit (tap_dac_cell) -> sigma(DNL) at 31 -> 32 = sqrt(63) x 1.3 % = 0.10 LSB
*     (by hand, not simulated for this size).
*   wire loads: cw_outp/cw_outn 10 um (2 fF), cw_gp/cw_gn 25 um (5 fF), cw_tail 8 um per cell (1.6 fF).
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
* Measured (schematic, benches/blocks/tap_dac_tb.sp, 2026-12-19; ib = 20.5 uA, the bench's 20 uA plus its
* 1 Mohm; 500 ohm rppd loads; typical tt/typ/typ 1.2 V 25 C, slow ss/wcs/wcs 1.14 V 105 C, fast ff/bcs/bcs
* 1.26 V 0 C):                                typical     slow        fast
*   LSB (uA)                                   1.285       1.275       1.295
*   full code, sg = 1 and sg = 0 (uA)          +-80.99     +-80.37     +-81.59
*   largest / smallest step (uA)               1.286/1.283 1.277/1.269 1.296/1.293   (no mismatch)
*   compliance at 0.5 V / 0.4 V against 1.0 V  -0.11/-0.32 % -0.32/-0.97 % -0.53/-6.6 %
*   output capacitance at 0.95 V, full code, on / off side (fF)  7.3/3.8  7.2/3.8  8.0/3.9
*   st = 0 (dynamic): current from vdd 102.8 uA (typical), any code; sign toggle at full code, 2 % settling
*     149 ps after the sg edge (typical), 186 ps (fast); gates at vdd and 0.66 V (typical)
*   st = 1 (static): current from vdd below 0.002 uA at every corner; gates at vdd and 0 V
*   the output current comes from the loads and ib from bias_gen.
* Taps bench (benches/taps.tcl, typical corner, 2026-12-19, h1 at 15 uA a DAC): h2 0 / 1.25 mV at code 0
*   (slicers 0 / 2), 64.7 / 66.6 mV at code 63; h1 0 mV at code 0, 111.1 / 107.4 mV at code 63; steps as
*   measured, with the bench's threshold noise: h2 -0.6 to 4.15 mV, h1 -0.29 to 6.77 mV (see the report).
*   h1 at code 63 with 25 uA a DAC (two-code runs): 178.8 mV typical, 177.7 mV fast; h2 at 63: 67.5 / 65.0.
* Design notes (2026-12-19): two other cells were tried in the taps bench's deck and put back (see
*   tap_dac_cell.spice); a code change kicks vcas through the cascode gate that the code switches, which
*   moves every cell's current for tens of ns after a change of many cells (the taps and offset benches
*   start each code from a fresh operating point for that reason).
.include tap_dac_cell.spice
.include tap_dac_drv.spice
.subckt tap_dac sg sgb st c0 c1 c2 c3 c4 c5 outp outn ib vdd vss fsw=1
* bias: ib -> vcas, rppd to vbn, reference cascode (16 units) over reference source (16 units)
XRb ib vbn vss rppd w=0.5u l=17u b=0 m=1
XMrc vbn ib nr vss sg13_lv_nmos w=1u l=0.5u ng=2 m=16
XMrs nr vbn vss vss sg13_lv_nmos w=1u l=6u ng=1 m=16
XDRV sg sgb st gp gn vbn ib vdd vss tap_dac_drv kt=80 rl=8u wx=2u
XC0 outp outn gp gn c0 vbn ib vdd vss tap_dac_cell k=1 wsw={fsw*0.15u} nsw=1
XC1 outp outn gp gn c1 vbn ib vdd vss tap_dac_cell k=2 wsw={fsw*0.15u} nsw=1
XC2 outp outn gp gn c2 vbn ib vdd vss tap_dac_cell k=4 wsw={fsw*0.15u} nsw=1
XC3 outp outn gp gn c3 vbn ib vdd vss tap_dac_cell k=8 wsw={fsw*0.3u} nsw=2
XC4 outp outn gp gn c4 vbn ib vdd vss tap_dac_cell k=16 wsw={fsw*0.6u} nsw=4
XC5 outp outn gp gn c5 vbn ib vdd vss tap_dac_cell k=32 wsw={fsw*1.2u} nsw=8
* estimated wire loads (0.2 fF/um, lower metal)
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_gp gp vss 5f
cw_gn gn vss 5f
.ends tap_dac
