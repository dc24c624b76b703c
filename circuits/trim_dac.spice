* trim_dac: offset trim of one StrongARM slicer, sign and 5-bit magnitude, static.
* It uses tap_dac's private cell file (circuits/tap_dac_cell.spice, subckt tap_dac_cell) with its own sizes:
* the same cell fits, and one cell is verified for both DACs.
* Topology: as tap_dac without the switch driver: ib enters a reference stack (rppd from the ib pin = vcas
* to vbn, a 14-unit cascode over a 14-unit long-L source); each unit copies ib/14, and the five cells have
* 2, 4, 8, 16 and 32 units, so the LSB is two units, ib/7; the sign is static, so the steering gates take
* full CMOS levels from two inverters (gp = s, gn = not s) and need no positive-feedback driver.
* Bleeds: one unit (ib/14, half an LSB) is always sunk from each output, unsteered and equal on both, so
* that a slicer port never floats: with every DAC on a port at code 0 the isolation cascode's source
* floated, its voltage followed the slicer's recent decisions, and the threshold moved with the history
* by up to 5.6 mV (benches/taps.tcl's searches, typical corner, 2026-12-19, design notes).
* Cascoded: the cascode keeps the trim current flat against the port's voltage (it also lets the cell be
* the tap_dac one unchanged).
* Ports: s        in, sign, CMOS level, static: s = 1 sinks from outp, s = 0 from outn
*        c0..c4   in, magnitude (c0 = LSB), CMOS levels, static
*        outp, outn out, currents sunk (analog; slicer nodes jkp/jkn)
*        ib       in, bias current from bias_gen (nominal 20 uA); LSB = ib/7
*        vdd, vss supplies
* Sizes:
*   LSB ib/7 = 2.86 uA at 20 uA (full code 31 x 2.86 = 88.6 uA), chosen from the reach the two-sign
*     calibration needs at the fast corner, where a uA moves the threshold least: |offset| + h1 at the
*     calibration's code 10 on each side, that is 4.5 sigma of the slicer's mismatch offset (4.5 x 6.75 mV
*     typical = 30 mV; 7.42 mV sigma slow, dfe_core_strongarm.spice) plus its systematic offset (a few mV)
*     plus h1(10) (17.1 mV at the slicer input at the fast corner, docs/attempts/offset-fast-sample7.md):
*     about 50 mV at the slicer input (with the offset bench's own spread, sigma 11.4 mV at the fast corner,
*     below, 4.5 sigma plus 2.9 mV is 54.2 mV of own offset: the measured ends allow 54.4 mV, no margin
*     left at the fast corner). The previous LSB of ib/14 reached only +-33 to +-42 mV at the fast
*     corner (the shift per uA falls as the port's current grows); ib/9 on a netlist copy reached 46 to
*     57 mV; ib/7 is the next step with the same unit. A larger LSB (3 units, 3 ib/14) left the port only
*     33 mV above the h1 DAC's knee at the slow corner (benches/blocks/trim_port_tb.sp on a copy,
*     2026-12-19), against 57 mV at ib/7.
*   units kept at the previous unit's size and current (1.43 uA in W 1.15u L 6u, Vgs about 0.42 V): the
*     larger LSB takes twice the units, not more current a unit, so the cells' overdrive and knee stay
*     where they were; sigma(Vt) = 3.9/sqrt(6.9) = 1.5 mV, about 1.2 % a unit, so sigma(DNL) at 15 -> 16
*     about sqrt(62) x 1.2 % / 2 = 0.05 LSB (by hand, not simulated).
*   bleeds one unit (1.43 uA) a side: enough to hold the port (about 25 kohm); more would only add to the
*     port's current.
*   unit cascode W 1.15u L 0.5u ng 2; rppd 0.5u x 19u (38 sq x 260 + 140 = 10.0 kohm): 0.20 V from vcas to
*     vbn at 20 uA (22u, 0.23 V, left the MSB cascode 101 mV with the full trim beside the full h1).
*   steering switches 0.3u, 0.6u, 1u ng 2 (cells 0..2), 2u ng 4, 4u ng 8 (cells 3, 4): 9.5 to 11.4 uA/um, twice
*     the widths of the previous cut (static gates, DC ports: no speed cost).
*   headroom (benches/blocks/trim_port_tb.sp, slow corner, schematic, 2026-12-20: the full trim beside the h1
*     tap_dac at code 63 on one slicer port, the port at 0.517 V): every cell's cascode keeps 126 to 139 mV of
*     drain-source; knee (1 % below the current at 1.0 V) 0.359 V. The measured figures below the sizes are
*     of the previous cut's switch widths and rppd, except where a line says otherwise.
*   inverters at minimum size: they drive five static gate pairs.  Wire loads cw_outp/cw_outn 5 um (1 fF).
* Measured (schematic, benches/blocks/trim_dac_tb.sp, 2026-12-19; ib = 20.5 uA; 500 ohm rppd loads; corners
* as in tap_dac.spice; the differential current, so the equal bleeds cancel):
*                                              typical     slow        fast
*   LSB (uA)                                   2.938       2.913       2.959
*   full code, s = 1 (uA)                      +91.08      +90.39      +91.74
*   largest / smallest step (uA)               2.940/2.934 2.917/2.908 2.961/2.955   (no mismatch)
*   compliance at 0.5 V / 0.4 V against 1.0 V  -0.11/-0.30 % -0.36/-1.06 % -0.16/-0.29 %
*   output capacitance at 0.95 V, full code, on / off side (fF)  11.2/4.5  13.7/4.6  10.9/4.4
*   current from vdd below 0.001 uA (static CMOS only).
* The slicer's port at full trim beside full h1 (schematic, benches/blocks/trim_port_tb.sp, slow corner,
* 2026-12-19: one dfe_core StrongARM slicer clocked at 1 GHz, inputs through 500 ohm toggling +-350 mV,
* tap_dac at code 63 and this DAC at full code sinking from the same jkn port, 25 uA and 20 uA of bias):
*   the port at 0.518 to 0.519 V through the clock period (the other port 0.815 V); h1 98.54 uA against
*   99.12 uA static (-0.58 %), trim 91.55 uA against 91.81 uA (-0.28 %, with the bleed); the cells'
*   1 % knees 0.461 V (tap_dac) and 0.406 V (this DAC), so the port sits 57 mV above the higher;
*   largest cells' source node 0.331 V (tap_dac) and 0.312 V (this DAC), cascode drains 0.362 and 0.374 V.
*   The loaded side's integration node precharges only to 0.98 V (the other 1.2 V) with 190 uA drawn.
* Reach (schematic, the offset bench's deck and searches, no mismatch, h1 code 10 on the ports, thresholds
* at trim values 0, -31 and +31 of all four slicers at both h1 signs; a probe script run by signoff sim,
* 2026-12-19), at the slicer input:
*   fast   +67.9 to +75.5 mV up (to -31), -68.7 to -75.0 mV down (to +31); the calibration's passes need
*          a trimmed threshold past zero at both ends: the untrimmed thresholds at -31 and +31 lie at least
*          107.5 mV (pad) = 54.4 mV (slicer input) from zero, so a slicer's own offset may be 54 mV with
*          h1 at code 10 (8 sigma of the slicer alone's 6.75 mV, 4.8 sigma of the offset bench's 11.4 mV
*          at this corner, below; the previous LSB: about 20 mV)
*   typical +71.4 to +78.5 mV up, -71.6 to -77.5 mV down; the ends lie at least 115.0 mV (pad) = 58.5 mV
*          (slicer input) from zero
*   slow   +87.0 to +95.6 mV up, -88.0 to -94.3 mV down; the ends at least 142.0 mV (pad) = 71.1 mV
*   With h1 at code 23 (the training's h1) the reach is the same within 1 mV and the ends lie at least
*   78.5 / 98.5 / 75.5 mV (pad) from zero, typical / slow / fast: a slicer's own offset may be 39.9 /
*   49.3 / 38.2 mV at the slicer input. Against these: the offset bench's 32 slicers a corner (8 mismatch
*   samples, 2026-12-19) spread with a sigma of 10.4 / 9.6 / 11.4 mV at the slicer input (the slicer
*   alone, dfe_core_strongarm.spice: 6.75 / 7.42 mV typical / slow; the rest is the summing node's and the
*   DACs' mismatch, partly common to a sample's four slicers) about a mean of +2.9 mV.
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
.include tap_dac_cell.spice
.subckt trim_dac s c0 c1 c2 c3 c4 outp outn ib vdd vss
* bias: ib -> vcas, rppd to vbn, reference cascode (14 units) over reference source (14 units); each cell
* unit copies ib/14, and cell i has 2^(i+1) units, so the LSB is ib/7
XRb ib vbn vss rppd w=0.5u l=19u b=0 m=1
XMrc vbn ib nr vss sg13_lv_nmos w=1.15u l=0.5u ng=2 m=14
XMrs nr vbn vss vss sg13_lv_nmos w=1.15u l=6u ng=1 m=14
* static sign: gp = s (buffered), gn = not s, full CMOS levels
XMi1p sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMi1n sb s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMi2p sbuf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMi2n sbuf sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XC0 outp outn sbuf sb c0 vbn ib vdd vss tap_dac_cell k=2 wsw=0.3u nsw=1 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC1 outp outn sbuf sb c1 vbn ib vdd vss tap_dac_cell k=4 wsw=0.6u nsw=1 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC2 outp outn sbuf sb c2 vbn ib vdd vss tap_dac_cell k=8 wsw=1u nsw=2 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC3 outp outn sbuf sb c3 vbn ib vdd vss tap_dac_cell k=16 wsw=2u nsw=4 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC4 outp outn sbuf sb c4 vbn ib vdd vss tap_dac_cell k=32 wsw=4u nsw=8 wu=1.15u lu=6u wc=1.15u lc=0.5u
* bleeds: one unit (ib/14, half an LSB) always on from each output (not steered), so that neither slicer
* port floats
XMbps nbp vbn vss vss sg13_lv_nmos w=1.15u l=6u ng=1 m=1
XMbpc outp ib nbp vss sg13_lv_nmos w=1.15u l=0.5u ng=2 m=1
XMbns nbn vbn vss vss sg13_lv_nmos w=1.15u l=6u ng=1 m=1
XMbnc outn ib nbn vss sg13_lv_nmos w=1.15u l=0.5u ng=2 m=1
cw_outp outp vss 1f
cw_outn outn vss 1f
.ends trim_dac
