* trim_dac: offset trim of one StrongARM slicer, sign and 5-bit magnitude, static.
* It uses tap_dac's private cell file (circuits/tap_dac_cell.spice, subckt tap_dac_cell) with its own sizes:
* the same cell fits, and one cell is verified for both DACs.
* Topology: as tap_dac without the low-swing driver: ib enters a reference stack (rppd from the ib pin = vcas
* to vbn, a 16-unit cascode over a 16-unit long-L source), five cells of k = 1, 2, 4, 8, 16 units copy ib/16
* per unit; the sign is static, so the steering gates take full CMOS levels from two inverters (gp = s,
* gn = not s) and need no positive-feedback driver.
* Cascoded: the slicer's jkp/jkn ports (sources of dfe_core's isolation cascodes, 0.6 to 0.8 V) move during
* the evaluation, and the cascode keeps the trim current flat while they move (it also lets the cell be the
* tap_dac one unchanged).
* Ports: s        in, sign, CMOS level, static: s = 1 sinks from outp, s = 0 from outn
*        c0..c4   in, magnitude (c0 = LSB), CMOS levels, static
*        outp, outn out, currents sunk (analog; slicer nodes jkp/jkn)
*        ib       in, bias current from bias_gen (nominal 20 uA; the pin sits at 0.66 V); LSB = ib/16
*        vdd, vss supplies
* Sizes:
*   reference 16 units: LSB = ib/16 = 1.25 uA at 20 uA; full code 31 x 1.25 = 38.75 uA.
*   unit source W 1u L 6u: 1.25 uA at Vgs 0.42 V; area 6 um2 -> sigma(Vt) = 3.9/sqrt(6) = 1.6 mV, about
*     1.5 % per unit -> sigma(DNL) at 15 -> 16 about sqrt(31) x 1.5 % = 0.08 LSB (by hand, not simulated).
*   unit cascode W 1u L 0.5u ng 2: 1.25 uA at Vgs about 0.37 V; rppd 0.5u x 22u (11.6 kohm): 0.23 V from
*     vcas to vbn, source drains at 0.29 V.
*   steering switches 0.15u (cells 0..2), 0.3u (cell 3), 0.6u (cell 4): at most 33 uA/um (the MSB), and
*     1.35 um per side keeps the output capacitance under 5 fF.
*   inverters at minimum size: they drive five static gate pairs.  Wire loads cw_outp/cw_outn 5 um (1 fF).
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
* Measured (schematic figures from benches/blocks/trim_dac_tb.sp at the typical corner, 25 C, 1.2 V, on
* 2026-12-18; ib = 20.49 uA, 500 ohm rppd loads):
*   LSB 1.285 uA (= ib/16 within 0.3 %); full code +-39.8 uA; largest step 1.287 uA, smallest 1.283 uA;
*   compliance -0.11 % at 0.5 V; output capacitance 4.4 fF (conducting side), 2.0 fF (off side);
*   current from vdd below 0.001 uA (static CMOS only).
.include tap_dac_cell.spice
.subckt trim_dac s c0 c1 c2 c3 c4 outp outn ib vdd vss
* bias: ib -> vcas, rppd to vbn, reference cascode (16 units) over reference source (16 units)
XRb ib vbn vss rppd w=0.5u l=22u b=0 m=1
XMrc vbn ib nr vss sg13_lv_nmos w=1u l=0.5u ng=2 m=16
XMrs nr vbn vss vss sg13_lv_nmos w=1u l=6u ng=1 m=16
* static sign: gp = s (buffered), gn = not s, full CMOS levels
XMi1p sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMi1n sb s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMi2p sbuf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMi2n sbuf sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XC0 outp outn sbuf sb c0 vbn ib vdd vss tap_dac_cell k=1 wsw=0.15u nsw=1 wu=1u lu=6u wc=1u lc=0.5u
XC1 outp outn sbuf sb c1 vbn ib vdd vss tap_dac_cell k=2 wsw=0.15u nsw=1 wu=1u lu=6u wc=1u lc=0.5u
XC2 outp outn sbuf sb c2 vbn ib vdd vss tap_dac_cell k=4 wsw=0.15u nsw=1 wu=1u lu=6u wc=1u lc=0.5u
XC3 outp outn sbuf sb c3 vbn ib vdd vss tap_dac_cell k=8 wsw=0.3u nsw=2 wu=1u lu=6u wc=1u lc=0.5u
XC4 outp outn sbuf sb c4 vbn ib vdd vss tap_dac_cell k=16 wsw=0.6u nsw=4 wu=1u lu=6u wc=1u lc=0.5u
cw_outp outp vss 1f
cw_outn outn vss 1f
.ends trim_dac
