* dqs_path: the strobe path and the bias of the lane (a level above the leaf cells).
*
* Topology (docs/blocks.md):
*   dqs_t, dqs_c pads -- odt40 each (40 ohm to vddq_odt, en = odt_en) --
*   dqs_rx (differential to CMOS) -- dqs_dly (switched-load delay, code d0..d5) --
*   clke (delayed DQS rising edge: even bits), clko (its complement: odd bits)
*   bias_gen: the bench's iref in; ib_gm ib_h1 ib_h2 ib_trim ib_core out to dq_bit,
*   ib_dqs to dqs_rx.
* Ports: dqs_t dqs_c (pads, vddq domain); d0..d5 (strobe delay code, CMOS); odt_en;
* iref (bench reference current in); clke clko (out); ib_gm ib_h1 ib_h2 ib_trim ib_core
* (bias out); vdd vddq_odt vss.
* Estimated wire loads: pads to odt40 and dqs_rx 50 um -> 10 fF each; dqs_rx out to
* dqs_dly 20 um -> 4 fF; clke and clko run 150 um to the DQ bit -> 30 fF each;
* bias lines 200 um -> 40 fF each (they carry DC).
.subckt dqs_path dqs_t dqs_c d0 d1 d2 d3 d4 d5 odt_en iref clke clko
+ ib_gm ib_h1 ib_h2 ib_trim ib_core vdd vddq_odt vss
xodt_t dqs_t vddq_odt vss odt_en odt40
xodt_c dqs_c vddq_odt vss odt_en odt40
xbias iref ib_gm ib_h1 ib_h2 ib_trim ib_core ib_dqs vdd vss bias_gen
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
cw_ibcore ib_core vss 40f
.ends dqs_path
