* dqs_dly: switched-load delay line from the DQS receiver into the half-rate clocks
* (IHP SG13G2, ngspice)
*
* Topology: an input inverter, then 16 identical CMOS inverter stages; each stage output
*   carries six binary-weighted switched-capacitor banks (dqs_dly_bank: MIM capacitor,
*   bottom-plate NMOS switch to vss driven by code bit dk, keeper driven by the inverted
*   bit), bank k = 2^k unit cells. Every stage carries the same load, and stages
*   alternate between rising and falling edges, so both edges of the strobe are delayed
*   alike and the duty cycle survives. Bottom-plate switching gives the switch its full
*   gate drive on both edges and leaves no charge memory between cycles.
*   After the 17 inversions (x = not in) the line splits: clke through five inverters,
*   clko through an always-on transmission gate (standing in for one inverter's delay)
*   and four inverters; weak cross-coupled inverters between the two paths' first two
*   nodes pull the complementary clocks into step, and each path ends in a three-stage
*   tapered driver for the byte's clock distribution.
* Ports:
*   in     input   CMOS (vdd), strobe from dqs_rx out, 1 GHz
*   d0..d5 input   CMOS code bits, d0 the LSB; static while sampling
*   clke   output  CMOS, in delayed (same polarity); drives the byte's eight DQ bits' clock
*          inputs and their wire, about 1.05 pF (below)
*   clko   output  CMOS, complement of clke; drives the same
*   vdd    supply  1.2 V core
*   vss    supply  ground
* Sizes:
*   16 stages: at code 63 each stage carries 63 units (about 140 fF) plus about
*        40 fF of its own; spreading the range over 16 stages keeps each stage's edges
*        well inside the 500 ps half period at the slow corner (with 12 stages and
*        weaker inverters the slow corner lost the first strobe pulse after a pause).
*   stage inverter N 4.8u / P 10.6u (dqs_dly_stage): with the 2.24 fF unit cell this
*        gives about 15.5 ps per code over the 16 stages at the typical corner, so
*        the fast corner (about 0.63 x typical) keeps more than 550 ps of range.
*   input inverter N 1.5u / P 3.3u: a small load for dqs_rx out.
*   unit cell (dqs_dly_bank): MIM 1.17u x 1.17u = 2.24 fF, switch N 0.3u, keeper 0.15u.
*   code inverters N 0.5u / P 1u: static loads only (the keeper gates).
*   the transmission gate N 1u / P 2.2u matches the first inverter (N 1u / P 2.2u); the
*        second inverters N 2u / P 4.4u and the keepers are as they were for one DQ bit.
*   byte driver, each path: N 4u / P 8.8u, N 12u / P 26.4u, N 40u / P 88u (P/N 2.2, a
*        fan-out of about 3 a stage). Its load is the byte: one strobe path clocks eight
*        DQ bits (docs/blocks.md), each bit's clock inputs (dfe_core's four slicers,
*        unroll_mux, deser28) worth a MIM of 97 / 94 / 103 fF on each clock at typical /
*        slow / fast (benches/strobe.tcl, strobe::load, on dfe_core's extraction), plus
*        dqs_path's 240 fF of wire along the byte and 20 fF here: about 1.04 / 1.02 / 1.09
*        pF. The 40u / 88u stage drives it with 20-80 % edges of 65 / 89 / 50 ps (the strobe
*        bench below), about what the old N 6u / P 13.2u output gave into one DQ bit (61 / 84
*        / 46 ps in a probe deck like the block bench's with one bit's MIM and 30 fF of wire,
*        2026-12-23), so the slicers' clocks keep the edges they had.
*        Sized for one bit (80 fF), the old output stage gave the byte 0.24 to 0.87 V of
*        swing at the slow corner, and deser28's divider stopped (docs/design-notes.md).
* Junction areas and perimeters: as/ad/ps/pd left at 0, the kit model computes them
* from w and ng.
* Measured (schematic, bench benches/blocks/dqs_dly_tb.sp, 2026-12-23; 1 GHz from a CMOS inverter,
* all 64 codes; on each clock the byte: 8 kit MIMs of 8.0 um a side (the DQ bit's equivalent at
* typical) and 240 fF of wire; the slow and fast runs on copies with the corner's models, supply,
* temperature and MIM side, 7.5 and 8.7 um):
*                       typical       slow          fast
*   delay in -> clke at code 0        1061.8 ps     1507.1 ps     784.7 ps
*   range (63 less 0)   974.70 ps     1540.65 ps    615.77 ps
*   steps               14.87 to 15.69 ps  23.02 to 25.39 ps  9.43 to 9.85 ps (monotonic)
*   clke/clko crossing skew at most 4.1 / 6.2 / 4.2 ps; duty cycle of clke 50.58 to 50.72 % /
*   50.53 to 50.91 % / 50.38 to 50.52 % (input 50.13 to 50.20 %)
*   current from vdd at code 0 / 63: 5.49 / 7.65 mA, 5.10 / 7.30 mA, 5.97 / 8.00 mA (the clocks'
*   share about 2.5 mA at typical: 2 x 1.04 pF x 1.2 V x 1 GHz)
* In the strobe path (benches/strobe.tcl under signoff sim, schematic, 2026-12-23; route, dqs_rx,
*   the byte's eight DQ bits' clock inputs as their MIM equivalent and dqs_path's wire): range
*   973.73 / 1536.27 / 614.47 ps, steps 14.93 to 15.85 / 22.64 to 25.43 / 9.32 to 10.07 ps at
*   typical / slow / fast; clock swing 103.5 / 103.6 / 103.1 % of vdd (highest less lowest), the
*   slowest 20-80 % edge 64.9 / 89.0 / 49.9 ps, clko rising 508.4 to 511.5 / 511.8 to 525.7 /
*   494.8 to 497.9 ps after clke at codes 0 and 63.
*   At the slow corner, code 63, the stages' swing does not complete within a half period: after a
*   static start the first edge through the line takes 80 ps longer than in steady state and the
*   next 190 ps less, so the first pulse narrows from 463 ps to 165 ps at the last stage and is
*   lost before clke; later edges creep by about 3 ps over six periods (design notes).
.subckt dqs_dly in d0 d1 d2 d3 d4 d5 clke clko vdd vss
* input buffer
XIP n0 in vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
XIN n0 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* inverted code bits for the bank keepers
XCB0P db0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB0N db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCB1P db1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB1N db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCB2P db2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB2N db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCB3P db3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB3N db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCB4P db4 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB4N db4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCB5P db5 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB5N db5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 16 loaded stages
XS1 n0 n1 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS2 n1 n2 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS3 n2 n3 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS4 n3 n4 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS5 n4 n5 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS6 n5 n6 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS7 n6 n7 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS8 n7 n8 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS9 n8 n9 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS10 n9 n10 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS11 n10 n11 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS12 n11 n12 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS13 n12 n13 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS14 n13 n14 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS15 n14 n15 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
XS16 n15 x d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss dqs_dly_stage
* x = not in (17 inversions). Split: E path 5 inverters -> clke = in;
* O path transmission gate (always on, matches one inverter) + 4 inverters -> clko = not in
XE1P e1 x vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
XE1N e1 x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XTGN x vdd o1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XTGP x vss o1 vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
XE2P e2 e1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
XE2N e2 e1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XO2P o2 o1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
XO2N o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* byte driver: three tapered inverters each path
XE3P e3 e2 vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=2
XE3N e3 e2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XE4P e4 e3 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=4
XE4N e4 e3 vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XE5P clke e4 vdd vdd sg13_lv_pmos w=88u l=0.13u ng=16
XE5N clke e4 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XO3P o3 o2 vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=2
XO3N o3 o2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XO4P o4 o3 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=4
XO4N o4 o3 vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XO5P clko o4 vdd vdd sg13_lv_pmos w=88u l=0.13u ng=16
XO5N clko o4 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* cross-coupled weak inverters pull the complementary nodes into step
XK1P o1 e1 vdd vdd sg13_lv_pmos w=0.66u l=0.13u ng=1
XK1N o1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XK2P e1 o1 vdd vdd sg13_lv_pmos w=0.66u l=0.13u ng=1
XK2N e1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XK3P o2 e2 vdd vdd sg13_lv_pmos w=1.32u l=0.13u ng=1
XK3N o2 e2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XK4P e2 o2 vdd vdd sg13_lv_pmos w=1.32u l=0.13u ng=1
XK4N e2 o2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* estimated wires: the byte drivers to dqs_path's clock wire, 100 um each
cw_clke clke vss 20f
cw_clko clko vss 20f
.ends dqs_dly
