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
*   After the 17 inversions (x = not in) the line splits: clke through three inverters,
*   clko through an always-on transmission gate (standing in for one inverter's delay)
*   and two inverters; weak cross-coupled inverters between the two paths' nodes pull
*   the complementary clocks into step.
* Ports:
*   in     input   CMOS (vdd), strobe from dqs_rx out, 1 GHz
*   d0..d5 input   CMOS code bits, d0 the LSB; static while sampling
*   clke   output  CMOS, in delayed (same polarity); drives about 60 fF
*   clko   output  CMOS, complement of clke; drives about 60 fF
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
*   output inverters N 6u / P 13.2u: 80 fF (60 fF load plus 20 fF wire) in about
*        20 ps; the transmission gate N 1u / P 2.2u matches the first inverter.
* Junction areas and perimeters: as/ad/ps/pd left at 0, the kit model computes them
* from w and ng.
* Measured (schematic, typical corner, bench benches/blocks/dqs_dly_tb.sp, 2026-12-18;
* 1 GHz from a CMOS inverter, 60 fF MIM on each clock, all 64 codes):
*   delay in -> clke (rising) at code 0: 960 ps; range 975 ps (code 63: 1935 ps);
*   steps 14.9 to 15.7 ps, monotonic; clke/clko crossing skew at most 4.7 ps;
*   duty cycle of clke 50.64 to 50.78 % (input 50.13 %).
*   delay (ps) at codes 0:960 8:1082 16:1205 24:1330 32:1453 40:1578 48:1702 56:1826 63:1935
*   slow corner (mos_ss, res_wcs, cap_wcs, 1.14 V, 105 C): code 0 1370 ps, range
*   1541 ps, steps 23.1 to 25.4 ps, skew 6.7 ps, duty 50.56 to 50.95 %.
*   fast corner (mos_ff, res_bcs, cap_bcs, 1.26 V, 0 C): code 0 706 ps, range 616 ps,
*   steps 9.4 to 9.8 ps, skew 3.5 ps, duty 50.30 to 50.44 %.
*   current from vdd at 1 GHz: 2.17 mA at code 0, 4.33 mA at code 63 (typical);
*   2.31 / 4.33 mA at the fast corner.
* In the strobe path (benches/strobe.tcl, schematic, 2026-12-19; route, dqs_rx, the DQ bit's clock
*   inputs as their MIM equivalent of about 67 fF a clock): range 973.75 / 1536.13 / 614.30 ps,
*   steps 14.82 to 15.84 / 22.61 to 25.54 / 9.34 to 9.95 ps at typical / slow / fast.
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
* x = not in (17 inversions). Split: E path 3 inverters -> clke = in;
* O path transmission gate (always on, matches one inverter) + 2 inverters -> clko = not in
XE1P e1 x vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
XE1N e1 x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XTGN x vdd o1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XTGP x vss o1 vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
XE2P e2 e1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
XE2N e2 e1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XO2P o2 o1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
XO2N o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XE3P clke e2 vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=4
XE3N clke e2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XO3P clko o2 vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=4
XO3N clko o2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* cross-coupled weak inverters pull the complementary nodes into step
XK1P o1 e1 vdd vdd sg13_lv_pmos w=0.66u l=0.13u ng=1
XK1N o1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XK2P e1 o1 vdd vdd sg13_lv_pmos w=0.66u l=0.13u ng=1
XK2N e1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XK3P o2 e2 vdd vdd sg13_lv_pmos w=1.32u l=0.13u ng=1
XK3N o2 e2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XK4P e2 o2 vdd vdd sg13_lv_pmos w=1.32u l=0.13u ng=1
XK4N e2 o2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* estimated wires: output buffers to the clock loads, 100 um each
cw_clke clke vss 20f
cw_clko clko vss 20f
.ends dqs_dly
