* dqs_path: the strobe path and the bias of the lane (a level above the leaf cells).
*
* Topology (docs/blocks.md):
*   dqs_t, dqs_c pads -- odt40 each (40 ohm to vddq_odt, en = odt_en) --
*   dqs_rx (differential to CMOS) -- dqs_dly (switched-load delay, code d0..d5) --
*   clke (delayed DQS rising edge: even bits), clko (its complement: odd bits)
*   bias_gen: the bench's iref in; ib_gm ib_h1 ib_h2 ib_trim out to dq_bit,
*   ib_dqs to dqs_rx.
* Ports: dqs_t dqs_c (pads, vddq domain); d0..d5 (strobe delay code, CMOS); odt_en;
* iref (bench reference current in); clke clko (out); ib_gm ib_h1 ib_h2 ib_trim
* (bias out); vdd vddq_odt vss.
* Estimated wire loads: pads to odt40 and dqs_rx 50 um -> 10 fF each; dqs_rx out to
* dqs_dly 20 um -> 4 fF; clke and clko run 150 um to the DQ bit -> 30 fF each;
* bias lines 200 um -> 40 fF each (they carry DC).
* The DQ bit's clock inputs (dfe_core's four slicers, unroll_mux, deser28) take 95.0 / 85.3 /
* 104.9 fC an edge on each of clke and clko at the typical / slow / fast corner (79 / 75 / 83 fF
* of charge at vdd); the edge times into them equal those into a MIM of 66.6 fF at typical
* (6.61 um square), 66.5 fF at slow (6.3 um, cap_wcs) and 68.4 fF at fast (7.06 um, cap_bcs),
* within 0.4 ps at codes 0 and 63 (1.3 ps at slow); the lane's strobe table's 60.5 fF came
* 1.5 ps early at typical (tclsh benches/strobe.tcl clkload, schematic, 2026-12-19). The strobe
* bench (benches/strobe.tcl) loads the clocks with those MIM equivalents.
* Strobe bench (benches/strobe.tcl under signoff sim, schematic, 2026-12-19; route from the DRAM
* model, a 4-period DQS preamble, the MIM equivalents above; delay from the DQS edge at the DRAM's
* source to clke, which includes about 957 ps of route):
*                         typical     slow        fast
*   delay at code 0       2204.4 ps   2662.3 ps   1918.5 ps
*   delay at code 63      3178.1 ps   4198.4 ps   2532.8 ps
*   range (63 less 0)     973.75 ps   1536.13 ps  614.30 ps
*   largest step          15.84 ps    25.54 ps    9.95 ps
*   smallest step         14.82 ps    22.61 ps    9.34 ps
*   first edge after the static start, against the edge after 4 periods: +42 ps / +34 ps /
*   +47 ps at code 0; the edge after 4 periods moves by at most 1.9 / 3.3 / 2.0 ps when the
*   preamble grows to 10 periods, code 63 less code 0 by at most 1.74 ps (slow).
*   At the slow corner, code 63, the first DQS pulse after the static start does not reach clke
*   (design notes): a read needs its preamble there.
.subckt dqs_path dqs_t dqs_c d0 d1 d2 d3 d4 d5 odt_en iref clke clko
+ ib_gm ib_h1 ib_h2 ib_trim vdd vddq_odt vss
xodt_t dqs_t vddq_odt vss odt_en odt40
xodt_c dqs_c vddq_odt vss odt_en odt40
xbias iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd vss bias_gen
xrx dqs_t dqs_c dqsr dqsrb ib_dqs vdd vss dqs_rx
xdly dqsr d0 d1 d2 d3 d4 d5 clke clko vdd vss dqs_dly
cw_dqst dqs_t vss 10f
cw_dqsc dqs_c vss 10f
cw_dqsr dqsr vss 4f
cw_dqsrb dqsrb vss 4f
cw_clke clke vss 30f
cw_clko clko vss 30f
cw_ibgm ib_gm vss 40f
cw_ibh1 ib_h1 vss 40f
cw_ibh2 ib_h2 vss 40f
cw_ibtrim ib_trim vss 40f
.ends dqs_path
