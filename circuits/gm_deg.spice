* gm_deg: source-degenerated NMOS transconductor, pad voltage against VREF into a differential current
*
* Topology: NMOS differential pair (xm1 on inp, xm2 on inn), one NMOS tail current source under each
* source (xmt1, xmt2), an rppd degeneration resistor between the two sources (xrd), and an NMOS diode
* (xmb) that ends the ib current and biases both tails. The drains go straight to the summing nodes of
* dfe_core (no cascode: at inp = 1.2 V the inp-side drain has about 0.3 V of Vds left).
* Differential transconductance Gm = d(i_outn - i_outp)/d(v(inp) - v(inn)) = 2 / (R + 2/gm).
*
* Ports
*   inp   in   analog, pad side (0.55 to 1.2 V), gate of xm1
*   inn   in   analog, VREF side (about 0.887 V), gate of xm2
*   outp  out  current into the summing node sump; it is the drain on the inn side, so that
*              v(outp) - v(outn) across the loads rises with v(inp) - v(inn)
*   outn  out  current into the summing node sumn; drain on the inp side
*   ib    in   bias current, 20 uA flowing in (bias_gen ib_gm), ended in the diode xmb
*   vdd   supply, not connected inside in this cut (NMOS only; the DC current comes from the
*              dfe_core summing loads); kept for the port list of docs/blocks.md
*   vss   ground and NMOS bodies
*
* Sizes
*   xmb  w=8u (4 x 2u) l=0.5u : diode at 20 uA; L = 0.5u for mirror output resistance and matching
*   xmt1, xmt2  w=180u (90 x 2u) l=0.5u : 90/4 = 22.5 x 20 uA = 450 uA each, 0.9 mA in all (about 440 uA
*        each measured, at Vds 0.34 V); W/L = 360 keeps Vdsat near 0.1 V, so the tail on the inp side
*        still conducts when inp = 0.537 V puts its source near 0.1 V
*   xm1, xm2  w=60u (30 x 2u) l=0.13u : about 7 uA/um, moderate inversion, Vgs about 0.55 V at 440 uA
*        (source 0.34 V at VREF), gm about 10 mS each, so 2/gm = 0.2 kohm is small against R
*   xrd  w=2u l=13.5u : R = 260 x 13.5/2.006 + 2 x 17.5 = 1.78 kohm, Gm = 2/(1.78k + 0.2k) = 1.01 mS;
*        2 um wide for matching; peak signal current 0.2 mA, far below 1.2 mA/um
* Junction areas and perimeters: as/ad/ps/pd are left at 0, so the kit model computes them from w and ng.
*
* Figures (schematic, from benches/blocks/gm_deg_tb.sp into the dfe_core loads at the typical corner,
* tt / res_typ / cap_typ, 1.2 V, 25 C, on 2026-12-18):
*   Gm = 1.014 mS at vd = 0; v(sump) - v(sumn) = 0.507 x vd
*   inn at VREF, inp moving (the use in dq_bit): large-signal gain +4.4 % at vd = -0.35 V, -2.2 % at
*     +0.35 V; the incremental Gm rises by 33 % in the last 50 mV below vd = -0.3 V (inp-side tail
*     entering triode) and falls by 5 % at +0.35 V
*   symmetric inputs about VREF: -0.43 % at +-0.35 V
*   ac into the loads: -5.9 dB (0.507) flat to 1 GHz, +1.3 dB peaking near 3 GHz from the source-node
*     capacitance across R, -3 dB at 27 GHz
*   pad step 0.55 V to 1.2 V, 60 ps edges, 50 ohm: 343 mV at the summing nodes, 10-90 % 39 ps,
*     within 1 % of the final value 36 ps after the input edge's midpoint
*   current: 878 uA (drawn through the dfe_core summing loads), 0 from vdd
.subckt gm_deg inp inn outp outn ib vdd vss
xmb ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
xmt1 s1 ib vss vss sg13_lv_nmos w=180u l=0.5u ng=90 m=1
xmt2 s2 ib vss vss sg13_lv_nmos w=180u l=0.5u ng=90 m=1
* input pair: the inp side drain is outn, the inn side drain is outp
xm1 outn inp s1 vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
xm2 outp inn s2 vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
xrd s1 s2 vss rppd w=2u l=13.5u b=0 m=1
.ends gm_deg
