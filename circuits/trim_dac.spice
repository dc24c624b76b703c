* trim_dac: offset trim of one StrongARM slicer, sign and 5-bit magnitude, static.
* It uses tap_dac's private cell file (circuits/tap_dac_cell.spice, subckt tap_dac_cell) with its own sizes:
* the same cell fits, and one cell is verified for both DACs.
* Topology: as tap_dac without the switch driver: ib enters a reference stack (rppd from the ib pin = vcas
* to vbn, a 14-unit cascode over a 14-unit long-L source), five cells of k = 1, 2, 4, 8, 16 units copy ib/14
* per unit; the sign is static, so the steering gates take full CMOS levels from two inverters (gp = s,
* gn = not s) and need no positive-feedback driver.
* Bleeds: one unit (ib/9) is always sunk from each output, unsteered and equal on both, so that a slicer
* port never floats: with every DAC on a port at code 0 the isolation cascode's source floated, its voltage
* followed the slicer's recent decisions, and the threshold moved with the history by up to 5.6 mV
* (benches/taps.tcl's searches, typical corner, 2026-12-19, design notes).
* Cascoded: the slicer's jkp/jkn ports (sources of dfe_core's isolation cascodes, 0.6 to 0.8 V) move during
* the evaluation, and the cascode keeps the trim current flat while they move (it also lets the cell be the
* tap_dac one unchanged).
* Ports: s        in, sign, CMOS level, static: s = 1 sinks from outp, s = 0 from outn
*        c0..c4   in, magnitude (c0 = LSB), CMOS levels, static
*        outp, outn out, currents sunk (analog; slicer nodes jkp/jkn)
*        ib       in, bias current from bias_gen (nominal 20 uA); LSB = ib/14
*        vdd, vss supplies
* Sizes:
*   reference 14 units: LSB = ib/14 = 1.43 uA at 20 uA; full code 31 x 1.43 = 44.3 uA; bleeds 1.43 uA a side
*     (one unit each, so the port is held with about 25 kohm).
*   range: the offset bench measured 8.7 mV at the pad (4.4 mV at the slicer input) for one step of 2.28 uA
*     at the typical corner (about 1.95 mV/uA with the DACs on the ports, not the 1.45 of dfe_core_tb); at
*     1.43 uA a step is about 2.8 mV at the slicer (3.8 slow, 2.2 fast from the 1.37x / 0.78x gain spread),
*     +-86 mV typical, +-68 fast against 4.5 sigma plus the systematic offset (13.2 mV x 4.5 + 6 = 65 mV):
*     well under the 12 mV row a step, and the calibration lands within one step.
*     Measured since (offset bench's searches, fast corner, mismatch sample 7, h1 code 10 on the ports,
*     2026-12-19, docs/attempts/offset-fast-sample7.md): the reach is +-65 to +-82 mV at the pad, +-33 to
*     +-42 mV at the slicer input (a step of about 1.07 mV at the slicer), half the estimate above; it does
*     not cover offset plus h1 in every sample of the two-sign calibration (signoff/pending: offset_trimmed);
*     an LSB of ib/9 was tried on a netlist copy only.
*   unit source W 1.15u L 6u: 1.43 uA at Vgs about 0.42 V (the tap_dac unit's current density); area
*     6.9 um2 -> sigma(Vt) = 3.9/sqrt(6.9) = 1.5 mV, about 1.2 % per unit -> sigma(DNL) at 15 -> 16 about
*     sqrt(31) x 1.2 % = 0.07 LSB (by hand, not simulated).
*   unit cascode W 1.15u L 0.5u ng 2; rppd 0.5u x 22u (11.6 kohm): 0.23 V from vcas to vbn.
*   steering switches 0.15u (cells 0, 1), 0.3u, 0.5u, 1u (cells 2..4): at most 36 uA/um, and 2.1 um per side
*     keeps the output capacitance near 5 fF.
*   inverters at minimum size: they drive five static gate pairs.  Wire loads cw_outp/cw_outn 5 um (1 fF).
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
* Measured (schematic, benches/blocks/trim_dac_tb.sp, 2026-12-19; ib = 20.5 uA; 500 ohm rppd loads; corners
* as in tap_dac.spice; the differential current, so the equal bleeds cancel):
*                                              typical     slow        fast
*   LSB (uA)                                   1.469       1.457       1.480
*   full code, s = 1 (uA)                      +45.54      +45.19      +45.88
*   largest / smallest step (uA)               1.470/1.464 1.459/1.446 1.481/1.475   (no mismatch)
*   compliance at 0.5 V / 0.4 V against 1.0 V  -0.12/-0.30 % -0.36/-1.03 % -0.17/-0.30 %
*   output capacitance at 0.95 V, full code, on / off side (fF)  6.3/3.3  6.9/3.4  6.4/3.3
*   current from vdd below 0.001 uA (static CMOS only).
.include tap_dac_cell.spice
.subckt trim_dac s c0 c1 c2 c3 c4 outp outn ib vdd vss
* bias: ib -> vcas, rppd to vbn, reference cascode (14 units) over reference source (14 units)
XRb ib vbn vss rppd w=0.5u l=22u b=0 m=1
XMrc vbn ib nr vss sg13_lv_nmos w=1.15u l=0.5u ng=2 m=14
XMrs nr vbn vss vss sg13_lv_nmos w=1.15u l=6u ng=1 m=14
* static sign: gp = s (buffered), gn = not s, full CMOS levels
XMi1p sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMi1n sb s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMi2p sbuf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMi2n sbuf sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XC0 outp outn sbuf sb c0 vbn ib vdd vss tap_dac_cell k=1 wsw=0.15u nsw=1 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC1 outp outn sbuf sb c1 vbn ib vdd vss tap_dac_cell k=2 wsw=0.15u nsw=1 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC2 outp outn sbuf sb c2 vbn ib vdd vss tap_dac_cell k=4 wsw=0.3u nsw=1 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC3 outp outn sbuf sb c3 vbn ib vdd vss tap_dac_cell k=8 wsw=0.5u nsw=2 wu=1.15u lu=6u wc=1.15u lc=0.5u
XC4 outp outn sbuf sb c4 vbn ib vdd vss tap_dac_cell k=16 wsw=1u nsw=4 wu=1.15u lu=6u wc=1.15u lc=0.5u
* bleeds: one unit always on from each output (not steered), so that neither slicer port floats
XMbps nbp vbn vss vss sg13_lv_nmos w=1.15u l=6u ng=1 m=1
XMbpc outp ib nbp vss sg13_lv_nmos w=1.15u l=0.5u ng=2 m=1
XMbns nbn vbn vss vss sg13_lv_nmos w=1.15u l=6u ng=1 m=1
XMbnc outn ib nbn vss sg13_lv_nmos w=1.15u l=0.5u ng=2 m=1
cw_outp outp vss 1f
cw_outn outn vss 1f
.ends trim_dac
