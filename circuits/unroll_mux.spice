* unroll_mux: half-rate loop-unrolled first-tap selection of the DFE, static CMOS.
*
* Function (docs/blocks.md, timing section):
*   de  = (do ? q0 : q1) through a latch transparent while clke is high
*   do  = (de ? q2 : q3) through a latch transparent while clko is high
*   fsel = 1: both picks use fval instead of the previous decision (offset calibration)
*   dh2 = (clko ? de : do), the sign of the second tap: just before each sampling edge it
*         holds the decision two bits back; dh2b = NOT dh2.
*
* Topology, per phase (even shown; odd is the mirror with q2/q3, clko and de):
*   sel_e  = fsel ? fval : do,  sel_eb = fsel ? NOT fval : dob   (unroll_mux_tgmux,
*            transmission gates: with fsel = 0 the decision reaches the select
*            through one always-on TG, no added gate stage)
*   de     = sel_e ? q0 : q1 while clke = 1, held while clke = 0  (unroll_mux_mlatch:
*            the clock gates the select, so q passes only a tristate-inverter mux and
*            the output inverter; a clocked keeper holds the mux node)
*   deb    = NOT de (inside the mux-latch), feeds the other phase's sel_ob
* h2 sign: hb = clko ? deb : dob, h = clko ? de : do (TG muxes on the clocks: the
* decisions are settled before the edge), then dh2 = NOT hb, dh2b = NOT h, the same
* two stages for both outputs.
* The mux-latches and h2 muxes use clko as the complement of clke (no local clock
* inverters, no added clock delay): the block expects clke and clko complementary
* within a few tens of ps, as dqs_dly gives them.
* fsel and fval are static controls: after fval changes, the pick settles within
* ~250 ps (offset_cal should ignore the first decisions after a change).
*
* Ports (order as docs/blocks.md):
*   q0 q1   in  CMOS, even slicers +h1 / -h1, valid ~150 ps after clke rises, held 1 ns
*   q2 q3   in  CMOS, odd slicers +h1 / -h1, valid ~150 ps after clko rises
*   clke    in  CMOS 1 GHz clock, even phase; clko in, its complement
*   fsel    in  static CMOS: 1 = force the pick to fval; fval in, static CMOS
*   de      out CMOS even decision (to deser28 and the odd select), ~15 fF
*   do      out CMOS odd decision (to deser28 and the even select)
*   dh2     out CMOS h2 sign (tap_dac sg), ~10 fF gate load; dh2b out, its complement (sgb)
*   vdd vss supply 1.2 V core, ground
*
* Sizes (L = 0.13u everywhere; the mux-latch sizes are in unroll_mux_mlatch.spice):
*   fsel inverter 0.5u/1u: static control, drives four TG gates (~5 fF).
*   fval inverter 2u/4u: drives two select TGs into ~10 fF of enable gates each, so
*     a changed fval settles within ~250 ps (1u/2u took over 400 ps at the slow corner).
*   select TGs 1u/1u: ~2 kohm into the ~10 fF enable-gate load of one mux-latch
*     (~20 ps); larger ones loaded de more than they sped up the select.
*   h2 TGs N 1u / P 2u: the wider PMOS passes the rising level as fast as the NMOS
*     passes the falling one (measured 120 ps against 80 ps clock-to-dh2 with 1u/1u).
*   h2 output inverters 1.5u/3u: 10 fF tap_dac gate load plus 40 um wire (8 fF).
* Estimated wire loads (0.2 fF/um, lower metal): cw_* capacitors below.
* as/ad/ps/pd are left at 0 in every device: the kit model computes the junction areas
* and perimeters from w and ng.
*
* Figures: schematic figures from benches/blocks/unroll_mux_tb.sp at the typical
* corner (mos_tt, res_typ, cap_typ, 1.2 V, 25 C) on 2026-12-18, 50 % to 50 %:
*   pattern: errors = 0 over 128 bits (8 forced, 88 unrolled, 32 forced by fval),
*            dh2_errors = 0 over 118 sampling edges
*   q-to-de (latch open): 114 ps rising, 102 ps falling; 104-116 ps on four
*            unrolled-loop edges; same for q-to-do. Target was under 100 ps: missed.
*   clock-to-de (data already there): 150 ps rising, 137 ps falling (not in the
*            loop: the slicers resolve 150 ps after the clock)
*   q-to-sel_o 141-154 ps, q-to-sel_ob 197-208 ps: the other phase's select is
*            settled ~290 ps before its slicers resolve (500 ps after these)
*   clko-to-dh2 110 ps (falling), clko-to-dh2b 82 ps (rising)
*   supply current 177 uA (212 uW) at 2 Gb/s PRBS data, 1 GHz clocks
* Other corners, same bench: 0 C and 105 C: errors 0, q-to-de 101-121 ps; slow
* (mos_ss, res_wcs, cap_wcs, 1.14 V, 105 C): errors 0, q-to-de 138-157 ps,
* clock-to-de 186-209 ps, q-to-sel_ob 289 ps (211 ps to spare), 149 uA; fast
* (mos_ff, res_bcs, cap_bcs, 1.26 V, 0 C): errors 0, q-to-de 76-91 ps, 206 uA.
*
.subckt unroll_mux q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss
* calibration force: local complements of the static controls
Xfi   fsel fselb vdd vss unroll_mux_inv wn=0.5u wp=1u
Xvi   fval fvalb vdd vss unroll_mux_inv wn=2u wp=4u
* even phase: select = fsel ? fval : do, then the mux-latch transparent on clke
Xsme  fval do fsel fselb sel_e vdd vss unroll_mux_tgmux
Xsmeb fvalb dob fsel fselb sel_eb vdd vss unroll_mux_tgmux
Xle   q0 q1 sel_e sel_eb clke clko de deb vdd vss unroll_mux_mlatch
* odd phase: select = fsel ? fval : de, mux-latch transparent on clko
Xsmo  fval de fsel fselb sel_o vdd vss unroll_mux_tgmux
Xsmob fvalb deb fsel fselb sel_ob vdd vss unroll_mux_tgmux
Xlo   q2 q3 sel_o sel_ob clko clke do dob vdd vss unroll_mux_mlatch
* second-tap sign: TG muxes on the clocks (the decisions are settled before the
* edge), then the output inverters
Xhm1  deb dob clko clke hb vdd vss unroll_mux_tgmux wn=1u wp=2u
Xhi1  hb dh2 vdd vss unroll_mux_inv wn=1.5u wp=3u
Xhm2  de do clko clke h vdd vss unroll_mux_tgmux wn=1u wp=2u
Xhi2  h dh2b vdd vss unroll_mux_inv wn=1.5u wp=3u
* estimated wire loads
cw_de    de    vss 6f   ; 30 um: to deser28, odd select mux, h2 mux
cw_do    do    vss 6f   ; 30 um
cw_deb   deb   vss 2f   ; 10 um: local to the h2 mux
cw_dob   dob   vss 2f   ; 10 um
cw_sel_e  sel_e  vss 2f   ; 10 um
cw_sel_eb sel_eb vss 2f   ; 10 um
cw_sel_o  sel_o  vss 2f   ; 10 um
cw_sel_ob sel_ob vss 2f   ; 10 um
cw_hb    hb    vss 1f   ; 5 um
cw_h     h     vss 1f   ; 5 um
cw_dh2   dh2   vss 8f   ; 40 um: to the h2 tap_dac sign input
cw_dh2b  dh2b  vss 8f   ; 40 um
.ends unroll_mux
