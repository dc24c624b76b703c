* dqs_rx: differential DQS receiver to CMOS (IHP SG13G2, ngspice)
*
* Topology: NMOS differential pair (inp, inn) with a mirrored tail, PMOS diode loads
*   (nodes a, b), and a symmetric push-pull output stage built from mirrors:
*     op: pulled up by 2 x I(a side) (PMOS mirror of a), pulled down by 2 x I(b side)
*         (PMOS mirror of b into an NMOS diode, mirrored by an NMOS)  -> op high when
*         v(inp) > v(inn);
*     om: the same with a and b exchanged                          -> om high when
*         v(inn) > v(inp).
*   Each output slews with the same current up and down, so the duty cycle survives.
*   op and om are buffered by two inverters each (out, outb); weak cross-coupled
*   inverters between the first inverter outputs pull out and outb into step.
* Ports:
*   inp   input   vddq domain, DQS_t pad (0.55 V to 1.2 V; common mode 0.85 to 0.9 V)
*   inn   input   vddq domain, DQS_c pad
*   out   output  CMOS (vdd), high when v(inp) > v(inn); drives dqs_dly
*   outb  output  CMOS (vdd), complement of out
*   ib    input   bias current, 20 uA flowing into the block (from bias_gen)
*   vdd   supply  1.2 V core
*   vss   supply  ground
* Sizes:
*   XMB/XMT nmos w=2u l=0.5u, m=1 / m=8: tail = 8 x 20 uA = 160 uA; long L for the
*        mirror's output resistance; Vdsat about 0.15 V, below the 0.3 V tail node
*        at 0.85 V input common mode.
*   XM1/XM2 nmos w=8u l=0.13u: 80 uA each, gm/ID about 12 -> gm about 1 mS; full
*        switching at about +-0.15 V differential.
*   XPA/XPB pmos diodes w=4u l=0.13u: |Vgs| about 0.65 V at 80 uA, 1/gm about 1 kohm
*        with about 25 fF -> pole about 6 GHz.
*   XPA2/XPB2 (to op/om) w=8u: current gain 2, 160 uA into about 15 fF -> about
*        10 V/ns at op/om. XPA1/XPB1 (to the NMOS diodes) w=4u, 80 uA.
*   XNA/XNB nmos diodes w=2u, XNA2/XNB2 mirror outputs w=4u: gain 2 on the down side.
*   inverters N 1u / P 2.2u then N 2u / P 4.4u (fan-out about 2.5 into dqs_dly's
*        N 1.5u / P 3.3u input); cross-coupled N 0.3u / P 0.66u.
* Current from vdd: 160 uA (pair) + 2 x 80 uA (diode branches) + 2 x 160 uA
*   (outputs at balance) = about 640 uA, plus the inverters' switching current.
* Junction areas and perimeters: as/ad/ps/pd left at 0, the kit model computes them
* from w and ng.
* Measured (schematic, typical corner, bench benches/blocks/dqs_rx_tb.sp, 2026-12-18;
* pads 40 ohm to vddq with 200 fF, 40 ohm sources with 150 ps edges, 1 GHz):
*   pads 0.55 to 1.2 V: delay 233 ps (out rising) / 242 ps (falling) from the input
*   crossing; duty cycle of out 50.96 %; out/outb skew 9.6 ps.
*   +-0.15 V differential at common mode 0.85 / 0.875 / 0.9 V: delay 267 to 275 ps,
*   duty 50.61 to 50.63 %, skew 6.1 to 6.3 ps.
*   delay spread over the four cases 42 ps; current from vdd 600 to 670 uA.
* In the strobe path (benches/strobe.tcl, route from the DRAM model, schematic, 2026-12-19): after a
*   static start (DQS_t low, DQS_c high for longer than the route's settling) the first rising
*   edge comes 36 to 39 ps later than the next (pad crossing to out, 310 against 271 ps at the
*   typical corner, 349 against 313 ps at the slow corner); the later edges creep by 2.5 to 3 ps
*   more over ten periods, following the route's slow settling at the pads.
.subckt dqs_rx inp inn out outb ib vdd vss
* bias: ib ends in a diode, tail mirrors it x8
XMB ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMT t ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8
* input pair
XM1 a inp t vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 b inn t vss sg13_lv_nmos w=8u l=0.13u ng=4
* PMOS diode loads
XPA a a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XPB b b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* mirrors of a: up to op (x2), into the NMOS diode na (x1)
XPA2 op a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPA1 na a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* mirrors of b: up to om (x2), into the NMOS diode nb (x1)
XPB2 om b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPB1 nb b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* NMOS diodes and their x2 mirror outputs: b side pulls op down, a side pulls om down
XNA na na vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XNB nb nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XNB2 op nb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XNA2 om na vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* first inverters: xp = not op, xm = not om
XI1P xp op vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
XI1N xp op vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XJ1P xm om vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
XJ1N xm om vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* weak cross-coupled pair between xp and xm
XK1P xp xm vdd vdd sg13_lv_pmos w=0.66u l=0.13u ng=1
XK1N xp xm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XK2P xm xp vdd vdd sg13_lv_pmos w=0.66u l=0.13u ng=1
XK2N xm xp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* output inverters: out = not xp (= op buffered), outb = not xm
XI2P out xp vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2
XI2N out xp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XJ2P outb xm vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2
XJ2N outb xm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* estimated wires: input pads to the pair 100 um each (upper metal, 0.1 fF/um),
* op/om 10 um, outputs to dqs_dly 50 um
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_op op vss 2f
cw_om om vss 2f
cw_out out vss 10f
cw_outb outb vss 10f
.ends dqs_rx
