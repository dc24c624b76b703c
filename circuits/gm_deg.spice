* gm_deg: source-degenerated NMOS transconductor, pad voltage against VREF into a differential current
*
* Topology: each input first goes through a compensated divider to vdd that halves its distance
* from vdd (level shift up): inp -- xr1p (R) -- gp -- xr2p (R) -- vdd, with xc1p from inp to gp
* across the upper resistor and xc2p from gp to vss (C1 = C2 + the pair's gate capacitance, so
* the capacitive ratio equals the resistive one and the division is flat in frequency);
* gp = (inp + vdd)/2, and gn = (inn + vdd)/2 from the same network on the VREF side.
* Calibration input: under cal a PMOS switch (xcal) joins gp and gn, so the pair sees zero
* differential input whatever the pad does, and its own offset is calibrated with the slicers'.
* Then an NMOS differential pair (xm1 on gp, xm2 on gn), one NMOS tail current source under each
* source (xmt1, xmt2), an rppd degeneration resistor between the two sources (xrd) with a MIM
* capacitor across it (xcs, a zero that offsets the summing nodes' pole), and an NMOS diode (xmb)
* that ends the ib current and biases both tails. The drains go straight to the summing nodes of
* dfe_core (no cascode).
* Why the divider: with the pad at its low level (0.50 V at the slow corner with the termination
* at res_wcs, against VREF 0.843 V) an NMOS gate on the pad itself put the source near 0 V, the
* inp-side tail left saturation and the gain expanded by 19.5 % (large signal) and 61 %
* (incremental) at vd = -0.35 V (design notes). Halved toward vdd, the gate stays at 0.82 V or
* more, the source at 0.27 V or more, and both tails stay saturated over the whole pad swing.
* Differential transconductance from the pads: Gm = d(i_outn - i_outp)/d(v(inp) - v(inn))
*   = k x 2 / (R + 2/gm), with k = 1/2 the divider ratio.
*
* Ports
*   inp   in   analog, pad side (0.50 to 1.26 V over the corners), top of the pad-side divider
*   inn   in   analog, VREF side (about 0.887 V), top of the VREF-side divider
*   outp  out  current into the summing node sump; it is the drain on the inn side, so that
*              v(outp) - v(outn) across the loads rises with v(inp) - v(inn)
*   outn  out  current into the summing node sumn; drain on the inp side
*   ib    in   bias current, 20 uA flowing in (bias_gen ib_gm), ended in the diode xmb
*   cal   in   CMOS, static: 1 = calibration input mode, the two divider midpoints gp, gn joined
*              (zero differential at the pair, whatever the pad: in a read calibration the pad
*              sits at VDDQ, termination on, both drivers off); 0 = normal
*   vdd   supply, the bottom of both dividers (about 8 uA from vdd on each side at the middle of
*              the swing); the pair's DC current still comes through the dfe_core summing loads
*   vss   ground, NMOS bodies, the dividers' lower capacitors
*
* Sizes
*   xr1p, xr2p, xr1n, xr2n  rppd w=1u l=77u : R = 260 x 77/1.012 + 2 x 35 = 19.85 kohm each (kit
*        width offset counted twice, see the kit notes), so the VREF side draws
*        (1.2 - 0.887)/39.7k = 7.9 uA, 1.6 mV across the lane's 200 ohm VREF source (a -1.6 mV
*        offset at the pad, one third of a VREF code; the pad side, about 20 ohm, 0.3 mV); equal
*        resistors, so the ratio k = 1/2 holds over the resistor corners
*   xc2p, xc2n  cap_cmim 12.55u x 12.55u : 1.5 x 157.5 + 0.04 x 50.2 = 238.3 fF, large beside the
*        gate (about 80 fF, not bootstrapped alike at every frequency), so its share of the
*        capacitive ratio is small; 11 fF less than before the calibration switch, whose junctions
*        (about 11 fF on each midpoint) take its place: the gain at 101 MHz against 1 MHz is
*        0.5080 / 0.5128 with the switch, as 0.5079 / 0.5128 without it and 12.85 um (typical,
*        .ac scratch deck into the 500 ohm loads, 2026-12-20)
*   xc1p, xc1n  cap_cmim 14.8u x 14.8u : 330.9 fF = C2 + 81 fF of gate capacitance (from the
*        bench's 300 MHz gain against DC); the pad sees C1 in series with C2 + gate, about 165 fF;
*        divider corner (R/2)(C1 + C2 + Cg) = 9.9k x 0.66p = 6.6 ns
*   xcal  PMOS w=20u (10 x 2u) l=0.13u, gate calb : joins gp and gn under cal. The two
*        midpoints sit 0.156 V apart with the pad at VDDQ and VREF at 0.887 V, each behind R/2 =
*        9.9 kohm, so the switch's on-resistance (about 108 ohm) leaves 0.156 x 108 / 19.9k =
*        0.85 mV between the gates: 0.87 mV at the summing nodes in cal mode (typical; 10u: 1.73,
*        40u: 0.44 mV), a systematic part of the calibrated offset that the offset row carries.
*        PMOS because the midpoints sit at 1.04 to 1.2 V (an NMOS with its gate at vdd is off
*        there); off (gate at vdd) it adds only its junctions, equal on both midpoints.
*   xci1, xci2  inverter cal -> calb at minimum size (one static gate)
*   xmb  w=4u (2 x 2u) l=0.5u : diode at 20 uA; L = 0.5u for mirror output resistance and matching
*   xmt1, xmt2  w=86u (43 x 2u) l=0.5u : 43/2 = 21.5 x 20 uA = 430 uA each, 0.88 mA in all (883 uA
*        measured), which keeps the summing nodes at 0.98 V through the 500 ohm loads; W/L = 172 keeps
*        Vdsat near 0.12 V, far below the 0.27 V that the source keeps at the lowest pad level
*   xm1, xm2  w=60u (30 x 2u) l=0.13u : about 7 uA/um, moderate inversion, gm about 4.5 mS each
*        with the body effect at a 0.48 V source (2/gm about 0.45 kohm)
*   xrd  w=2u l=3.7u : R = 260 x 3.7/2.012 + 2 x 17.5 = 513 ohm; k x 2/(0.513k + 0.45k) = 1.04 mS
*        (1.02 mS measured); 2 um wide for matching; peak signal current 0.18 mA, far below 1.2 mA/um
*   xcs  cap_cmim 10.5u x 10.5u : 167 fF across R, zero at 1/(2 pi x 513 x 167f x 2) = 0.93 GHz
*        against the loads' pole and the pole of the source nodes: +0.5 dB at 1 GHz and +1.5 dB at
*        2.5 GHz into the loads (the previous cut: +0.3 and +1.1 dB), step 10-90 % in 45 ps
* Junction areas and perimeters: as/ad/ps/pd are left at 0, so the kit model computes them from w and ng.
* Input-referred offset: the pair's mismatch counts twice at the pad (k = 1/2); sigma(Vth) of one
*   device 3.9 mV um / sqrt(7.8 um^2) = 1.4 mV, so about 2.8 mV x sqrt(2) = 4 mV at the pad from the
*   pair (estimate from the kit's mismatch figures, not simulated); the slicer trims take it.
*
* Figures (schematic, benches/blocks/gm_deg_tb.sp into the dfe_core loads, VREF at code 31 of the
* corner's VDDQ, 2026-12-19; typical tt / res_typ / cap_typ 1.2 V 25 C; slow ss / wcs / wcs 1.14 V
* 105 C; fast ff / bcs / bcs 1.26 V 0 C):
*                                              typical    slow       fast
*   Gm at vd = 0 (mS)                          1.020      0.913      1.119
*     (the cut before the dividers: 1.014, 0.910, 1.109; it moved by less than 1 %)
*   v(sump) - v(sumn) / vd (V/V)               0.510      0.504      0.507
*   inn at VREF, inp moving (the use in dq_bit), vd = -0.35 V / +0.35 V:
*     large-signal gain change (%)             -0.9/-1.2  -0.4/-1.4  -1.2/-1.3
*     incremental Gm change (%)                -3.0/-3.7  -1.9/-4.1  -3.6/-4.2
*     (the cut before: +4.4 and +33 % at -0.35 V typical, +19.5 and +61 % slow, +1.0 and +6.8 %
*     fast with VREF 0.887 V at 1.26 V)
*   symmetric inputs about VREF, +-0.35 V (%)   -1.0       -0.8       -1.2
*   gain at 300 MHz against DC (%)             -0.5       +1.7       -2.6   (MIM corner against
*                                                                        the gate capacitance)
*   ac into the loads, dB against 10 MHz, at 1 / 2.5 / 4 / 10 GHz:
*                                         +0.4/+1.3/+1.1/-2.7  +0.8/+1.7/+1.4/-3.0  +0.1/+0.7/+0.7/-2.5
*   input capacitance at inp, 2 GHz (fF)       170        184        156
*   summing nodes' common mode (V)             0.979      0.906      1.046
*   pad step 0.55 V to 1.2 V (typical; 0.337 V below VREF to 0.313 V above at the others), 60 ps
*     edges, 50 ohm: step 329 mV, 10-90 % 46 ps, within 1 % 52 ps after the input edge's midpoint
*     (typical; slow 46 / 52 ps, fast 46 / 53 ps)
*   current through the summing loads 883 / 846 / 946 uA; from vdd into the dividers about 16 uA
.subckt gm_deg inp inn outp outn ib cal vdd vss
* level-shifting compensated dividers: gp = (inp + vdd)/2, gn = (inn + vdd)/2
xr1p inp gp vss rppd w=1u l=77u b=0 m=1
xr2p gp vdd vss rppd w=1u l=77u b=0 m=1
xc1p inp gp cap_cmim w=14.8u l=14.8u
xc2p gp vss cap_cmim w=12.55u l=12.55u
xr1n inn gn vss rppd w=1u l=77u b=0 m=1
xr2n gn vdd vss rppd w=1u l=77u b=0 m=1
xc1n inn gn cap_cmim w=14.8u l=14.8u
xc2n gn vss cap_cmim w=12.55u l=12.55u
* bias and tails
xmb ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xmt1 s1 ib vss vss sg13_lv_nmos w=86u l=0.5u ng=43 m=1
xmt2 s2 ib vss vss sg13_lv_nmos w=86u l=0.5u ng=43 m=1
* input pair: the inp side drain is outn, the inn side drain is outp
xm1 outn gp s1 vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
xm2 outp gn s2 vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
* degeneration and its high-frequency bypass
xrd s1 s2 vss rppd w=2u l=3.7u b=0 m=1
xcs s1 s2 cap_cmim w=10.5u l=10.5u
* calibration input: with cal = 1 a PMOS joins the two divider midpoints (zero differential at the
* pair's gates); calb = not cal
xci1 calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xci2 calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcal gp calb gn vdd sg13_lv_pmos w=20u l=0.13u ng=10 m=1
* estimated wires: divider nodes to the gates, 20 um each
cw_gp gp vss 4f
cw_gn gn vss 4f
.ends gm_deg
