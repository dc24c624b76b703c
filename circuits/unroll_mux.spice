* unroll_mux: half-rate loop-unrolled first-tap selection of the DFE, static CMOS.
*
* Function:
*   de  = (do ? q0 : q1) through a latch transparent while clko is high (clke low), that is through
*         the half period after the even slicers' evaluation; it holds while clko is low
*   do  = (de ? q2 : q3) through a latch transparent while clke is high, held while clke is low
*   fsel = 1: both picks use fval instead of the previous decision (offset calibration)
*   dh2 = (clko ? he : ho), the sign of the second tap, from the unlatched picks he = (do ? q0 : q1)
*         and ho = (de ? q2 : q3): just before each sampling edge it holds the decision two bits back;
*         dh2b = NOT dh2.
* Timing: the even slicers sample bit n at t_n (clke rising) and resolve within the clke-high half
*   period; the de latch opens at t_n + 500 ps (clko rising), when q0/q1 and the select do (bit n-1,
*   latched at t_n + 500 ps) are settled, and closes at t_n + 1000 ps. So the loop has a whole clock
*   period from the sampling edge to the latch's closing (slicer resolution + mux), against half a
*   period when the latch was transparent while its own slicers evaluated (that cut missed it at the
*   slow corner: 581 to 646 ps at 5 mV against 500 ps). The cost is one clock period of latency:
*   deser28 samples de on clko rising and do on clke rising, at the latch's opening, and so takes
*   bit n at t_n + 1500 ps (one period later than before), with the latch's clock-to-output as hold
*   margin. The h2 sign is taken before the latch (he/ho hold bit n from the slicers' resolution on,
*   selected while the other phase samples), so it does not wait for the latch.
*
* Topology, per phase (even shown; odd is the mirror with q2/q3, clke and de):
*   sel_e  = fsel ? fval : do,  sel_eb = fsel ? NOT fval : dob   (unroll_mux_tgmux,
*            transmission gates: with fsel = 0 the decision reaches the select
*            through one always-on TG, no added gate stage)
*   de     = sel_e ? q0 : q1 while clko = 1, held while clko = 0  (unroll_mux_mlatch:
*            the clock gates the select, so q passes only a tristate-inverter mux and
*            the output inverter; a clocked keeper holds the mux node)
*   deb    = NOT de (inside the mux-latch), feeds the other phase's sel_ob
* h2 sign: he = sel_e ? q0 : q1, ho = sel_o ? q2 : q3 (TG muxes, unlatched), heb/hob their
* complements; hb = clko ? heb : hob, h = clko ? he : ho (TG muxes on the clocks), then
* dh2 = NOT hb, dh2b = NOT h.
* The mux-latches and h2 muxes use clko as the complement of clke (no local clock
* inverters, no added clock delay): the block expects clke and clko complementary
* within a few tens of ps, as dqs_dly gives them.
* fsel and fval are static controls: after fval changes, the pick settles within
* ~250 ps (offset_cal should ignore the first decisions after a change).
*
* Ports (order as docs/blocks.md):
*   q0 q1   in  CMOS, even slicers +h1 / -h1, valid after clke rises plus the resolution, held 1 ns
*   q2 q3   in  CMOS, odd slicers +h1 / -h1, likewise after clko rises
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
*   unlatched h2 picks (Xhe, Xho) TG 1u/1u: each passes a slicer output (2u/1u inverter) into
*     one h2 TG and a 0.5u/1u inverter (~4 fF); the slicer outputs carry one TG drain more.
*   h2 TGs N 1u / P 2u: the wider PMOS passes the rising level as fast as the NMOS
*     passes the falling one (measured 120 ps against 80 ps clock-to-dh2 with 1u/1u).
*   h2 output inverters 1.5u/3u: 10 fF tap_dac gate load plus 40 um wire (8 fF).
* Estimated wire loads (0.2 fF/um, lower metal): cw_* capacitors below.
* as/ad/ps/pd are left at 0 in every device: the kit model computes the junction areas
* and perimeters from w and ng.
*
* Figures: schematic, 2026-12-19, this cut.
*   In the closed loop (benches/blocks/dfe_loop_tb.sp: gm_deg, dfe_core, real h1 / trim / h2
*   DACs, bias_gen, deser28; thresholds from the bench's own ramp, 32 bits): deser28 sampler errors 0
*   (one period later) and dh2 errors 0 wherever the slicers decided right; errors 0 at typ (8 mV
*   beyond the picked threshold) and slow (5 mV), 5 at fast (8 mV; the slicers' memory, see
*   dfe_core.spice); de/do settled 682 / 764 / 635 ps after the sampling edge (typ / slow / fast),
*   318 / 236 / 365 ps before the latch closes; dh2 settled 305 / 141 / 364 ps before the edge it
*   serves (the latched h2 sign of the first swapped version left 3 ps at slow, 14 of 32 signs wrong).
*   benches/blocks/unroll_mux_tb.sp (slicer outputs as 500 ohm PWL sources 150 ps after their clock):
*   pattern errors 0 over 128 bits at typ, slow and fast; dh2 errors 0 in the unrolled bits 10-95;
*   q-to-de with the latch open 118 / 107 ps (rise / fall) typ, 159 / 142 slow, 94 / 80 fast;
*   clock-to-de from the opening edge (clko rising) 153 / 138 ps typ, 210 / 185 slow, 117 / 105 fast
*   (the same figures for do within 5 ps); supply current 147 uA typ, 139 slow, 159 fast (2 Gb/s).
*   In the forced region, where the bench changes fval every bit, the h2 sign follows fval late
*   (2 wrong at typ, 8 at slow): fval is static in use.
.subckt unroll_mux q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss
* calibration force: local complements of the static controls
Xfi   fsel fselb vdd vss unroll_mux_inv wn=0.5u wp=1u
Xvi   fval fvalb vdd vss unroll_mux_inv wn=2u wp=4u
* even phase: select = fsel ? fval : do, then the mux-latch transparent on clke
Xsme  fval do fsel fselb sel_e vdd vss unroll_mux_tgmux
Xsmeb fvalb dob fsel fselb sel_eb vdd vss unroll_mux_tgmux
Xle   q0 q1 sel_e sel_eb clko clke de deb vdd vss unroll_mux_mlatch
* odd phase: select = fsel ? fval : de, mux-latch transparent on clko
Xsmo  fval de fsel fselb sel_o vdd vss unroll_mux_tgmux
Xsmob fvalb deb fsel fselb sel_ob vdd vss unroll_mux_tgmux
Xlo   q2 q3 sel_o sel_ob clke clko do dob vdd vss unroll_mux_mlatch
* second-tap sign: TG muxes on the clocks (the decisions are settled before the
* edge), then the output inverters
* the unlatched picks: he = sel_e ? q0 : q1 and ho = sel_o ? q2 : q3 hold the decision from the
* slicers' resolution on, half a period before the latch passes it, and their complements
Xhe   q0 q1 sel_e sel_eb he vdd vss unroll_mux_tgmux
Xho   q2 q3 sel_o sel_ob ho vdd vss unroll_mux_tgmux
Xhei  he heb vdd vss unroll_mux_inv wn=0.5u wp=1u
Xhoi  ho hob vdd vss unroll_mux_inv wn=0.5u wp=1u
Xhm1  heb hob clko clke hb vdd vss unroll_mux_tgmux wn=1u wp=2u
Xhi1  hb dh2 vdd vss unroll_mux_inv wn=1.5u wp=3u
Xhm2  he ho clko clke h vdd vss unroll_mux_tgmux wn=1u wp=2u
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
cw_he    he    vss 2f   ; 10 um
cw_ho    ho    vss 2f   ; 10 um
cw_heb   heb   vss 1f   ; 5 um
cw_hob   hob   vss 1f   ; 5 um
cw_h     h     vss 1f   ; 5 um
cw_dh2   dh2   vss 8f   ; 40 um: to the h2 tap_dac sign input
cw_dh2b  dh2b  vss 8f   ; 40 um
.ends unroll_mux
