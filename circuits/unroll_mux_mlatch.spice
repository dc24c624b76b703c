* unroll_mux_mlatch: 2:1 mux merged with a D latch, private part of unroll_mux.
*   q = s ? a : b while clk = 1 (transparent), held while clk = 0;  qb = NOT q.
* Ports: a, b (data in: the slicer outputs), s, sb (select in, complementary),
*   clk, clkb (clock in, complementary), q, qb (out), vdd, vss.
* Topology: the clock gates the select instead of a TG in the data path, so the
*   data (which arrive last, ~150 ps after the clock) pass only two gates:
*     ea  = NOR(clkb, sb) = clk & s     eab = NAND(clk, s)
*     eb  = NOR(clkb, s)  = clk & sb    ebb = NAND(clk, sb)
*     me  = NOT a via a tristate inverter enabled by ea/eab, NOT b via one enabled
*           by eb/ebb (data devices next to me, enable devices next to the rails);
*           both are off while clk = 0
*     keeper: a clocked inverter me = NOT q, on while clk = 0 (C2MOS feedback)
*     q = NOT me (output driver), qb = NOT q
* Sizes (L = 0.13u everywhere):
*   data and enable devices of the mux: N 1.5u, P 4u; the two-high stacks drive
*     like a 0.75u/2u inverter (P wider than 2x N: with 3u the de fall was the
*     slower edge, 113 ps against 105 ps); data gate load on a, b ~8 fF each.
*   NAND enables: P 1u (parallel), N 1.5u (two-high); each drives one 4u PMOS
*     enable gate (~6 fF).
*   NOR enables: P 2u (two-high), N 0.5u (parallel); drive one 1.5u NMOS gate
*     (~2.3 fF).
*   keeper: N 0.3u, P 0.5u two-high: only holds me while the mux is off.
*   q driver N 2u / P 4u: drives de or do, ~18 fF (deser28 sampler, the other
*     phase's select, the h2 muxes, qb inverter, ~30 um wire).
*   qb inverter N 1u / P 2u: drives the other phase's select TG (~10 fF of enable
*     gates behind it) and an h2 TG; 0.5u/1u made sel_ob ~35 ps later.
* as/ad/ps/pd are left at 0: the kit model computes junction areas from w and ng.
.subckt unroll_mux_mlatch a b s sb clk clkb q qb vdd vss
* enables, the clock device next to the output
XMnap1 eab clk xna vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMnap2 xna s   vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMpap1 eab clk vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMpap2 eab s   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMnbp1 ebb clk xnb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMnbp2 xnb sb  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMpbp1 ebb clk vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMpbp2 ebb sb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMpan1 ea  clkb xpa vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1
XMpan2 xpa sb   vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1
XMnan1 ea  clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMnan2 ea  sb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMpbn1 eb  clkb xpb vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1
XMpbn2 xpb s    vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1
XMnbn1 eb  clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMnbn2 eb  s    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* tristate mux into me
XMpa1 pa  eab vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XMpa2 me  a   pa  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XMna2 me  a   na  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMna1 na  ea  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMpb1 pb  ebb vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XMpb2 me  b   pb  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XMnb2 me  b   nb  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMnb1 nb  eb  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* keeper, on while clk = 0
XMpk1 pk  q    vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMpk2 me  clk  pk  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMnk2 me  clkb nk  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMnk1 nk  q    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* output driver and complement
XMqn  q  me vss vss sg13_lv_nmos w=2u  l=0.13u ng=1 m=1
XMqp  q  me vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2 m=1
XMbn  qb q  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMbp  qb q  vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1
.ends unroll_mux_mlatch
