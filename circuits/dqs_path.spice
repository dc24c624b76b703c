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
* dqs_dly 20 um -> 4 fF; clke and clko run along the byte to its eight DQ bits, 150 um a bit
* (1,200 um) -> 240 fF each;
* bias lines 200 um -> 40 fF each (they carry DC).
* clke and clko clock the byte: the eight DQ bits' clock inputs (each bit's dfe_core, four slicers,
* unroll_mux and deser28) and the wire above, about 1.04 / 1.02 / 1.09 pF on each clock at typical /
* slow / fast, which dqs_dly's byte drivers are sized for. One bit's clock inputs (dfe_core
* extracted) give the edge times of a kit MIM of 8.0 / 7.5 / 8.7 um a side (benches/strobe.tcl,
* strobe::load); with the byte drivers and the other seven bits beside it as such MIMs, the real bit
* against its equivalent moves the clock edges by at most 0.19 ps (tclsh benches/strobe.tcl clkload
* on the lane bench's cells, the three corners, 2026-12-23). The strobe and lane benches load the
* clocks with the byte so: one DQ bit (or its equivalent) and seven equivalents.
* Strobe bench (benches/strobe.tcl under signoff sim, schematic, 2026-12-23; route from the DRAM
* model, a 4-period DQS preamble, the byte as above; delay from the DQS edge at the DRAM's source to
* clke, which includes about 957 ps of route):
*                         typical     slow        fast
*   delay at code 0       2297.0 ps   2788.8 ps   1988.9 ps
*   delay at code 63      3270.7 ps   4325.1 ps   2603.4 ps
*   range (63 less 0)     973.73 ps   1536.27 ps  614.47 ps
*   largest step          15.85 ps    25.43 ps    10.07 ps
*   smallest step         14.93 ps    22.64 ps    9.32 ps
*   clock swing           103.5 %     103.6 %     103.1 % of vdd (highest less lowest value)
*   clko after clke       508 to 512  512 to 526  495 to 498 ps (rising edges, codes 0 and 63)
*   first edge after the static start, against the edge after 4 periods: +42.0 / +34.5 / +46.9 ps at
*   code 0; the edge after 4 periods moves by at most 1.8 / 3.3 / 2.0 ps when the preamble grows to
*   10 periods, code 63 less code 0 by at most 1.75 ps (slow).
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
cw_clke clke vss 240f
cw_clko clko vss 240f
cw_ibgm ib_gm vss 40f
cw_ibh1 ib_h1 vss 40f
cw_ibh2 ib_h2 vss 40f
cw_ibtrim ib_trim vss 40f
.ends dqs_path
