* deser28: 2:8 deserialiser of the half-rate decisions, word clock clke/4 (250 MHz).
*
* Function (docs/blocks.md, timing section): de is sampled on the rising edge of clko,
* do on the rising edge of clke; wclk = clke/4 after rstb (active low, asynchronous)
* is released; on each rising edge of wclk, q0..q7 take eight consecutive decisions
* in time order, q0 the earliest (even, odd, even, ...), and hold them for 4 ns.
*
* Topology (static CMOS, every storage element a deser28_dffr with async reset):
*   clock buffers: clko -> 0.4u/0.8u -> 2u/4u -> cko; clke -> same -> cke. Equal
*     delays, so (cko, cke) is the complementary pair of every flip-flop (~130 ps
*     after the port edges).
*   samplers: a0 <- de on cko rising; b0 <- do on cke rising.
*   4+4 register in the cko domain: a1..a4 shift a0; b1..b4 shift b0 (b1 retimes the
*     odd bit from the clke to the clko domain).
*   divider: two-stage Johnson counter on cke (d1 <- NOT d2, d2 <- d1), reset to 00;
*     wckb = NOT d2, wclk = NOT wckb, period 4 clke cycles, 50 % duty. wclk rises
*     0.40 ns after a clke edge (0.57 ns at the slow corner), while everything the
*     word register reads is clocked by cko and changes ~0.75 ns after that edge
*     (clock buffer + clock-to-q after the clko edge); hold margin ~0.3 ns at every
*     corner, setup margin ~0.7 ns (estimated from the measured delays).
*   word register on wclk: q0 = a4, q1 = b4, q2 = a3, q3 = b3, q4 = a2, q5 = b2,
*     q6 = a1, q7 = b1. With e[j] the even decision of the clke edge at T - 2 ns and
*     o[j] the odd one that follows it, the wclk edge after clke edge T loads
*     e[j-3], o[j-3], ..., e[j], o[j]: the newest eight bits that are complete in the
*     cko domain (the odd bit sampled at T itself is not, so a0 and b0 are the
*     samplers and a1..a4, b1..b4 the 4+4 register). Words follow each other with no
*     gap and no overlap.
*   rstb: two inverters (0.5u/1u, 2u/4u) to rb, which drives the 20 flip-flops.
*   After rstb rises, wclk first rises on the second clke edge; the bits sampled
*   before the release read as 0 in the first word.
*
* Ports (order as docs/blocks.md):
*   de, do  in  CMOS decisions from unroll_mux (valid ~260 ps after their clock
*           edge, held until the next edge of the same clock)
*   clke, clko in CMOS 1 GHz complementary clocks (one inverter input each, ~2 fF)
*   rstb    in  CMOS, active-low asynchronous reset of the divider and all registers
*   q0..q7  out CMOS word, q0 earliest, change ~0.12 ns after wclk rises, ~5 fF load
*   wclk    out CMOS 250 MHz word clock, ~5 fF load
*   vdd vss supply 1.2 V core, ground
*
* Sizes (L = 0.13u; flip-flop sizes in deser28_dffr.spice):
*   clock buffers, first stage 0.4u/0.8u: ~2 fF on clke/clko; second stage 2u/4u
*     drives 12 flip-flops x 1.5 um of TG gates (~27 fF) + 50 um wire (10 fF):
*     fan-out ~4.
*   wckb inverter 1u/2u: drives the word register's clkb (8 x 1.5 um, ~18 fF), the
*     divider's d1 input and the wclk inverter (fan-out ~4).
*   wclk inverter 2u/4u: 8 x 1.5 um of TG gates (~18 fF) + 5 fF port load + 40 um
*     wire (8 fF).
*   rb buffer 2u/4u: 40 NAND inputs (0.45u P + 0.6u or 0.4u N) ~55 fF + 60 um wire;
*     static except at reset.
*   word flip-flop output drivers 0.8u/1.6u: 5 fF logic load + 20 um wire.
* Estimated wire loads (0.2 fF/um, lower metal): cw_* capacitors below.
* as/ad/ps/pd are left at 0 in every device: the kit model computes the junction areas
* and perimeters from w and ng.
*
* Figures: schematic figures from benches/blocks/deser28_tb.sp at the typical corner
* (mos_tt, res_typ, cap_typ, 1.2 V, 25 C) on 2026-12-18, 50 % to 50 %:
*   errors = 0 over 16 words (128 bit checks, each at two times in its 4 ns),
*   wclk_errors = 0, reset_errors = 0 (two resets, outputs and wclk low)
*   clke to wclk 404 ps, wclk to word bit 120 ps, clko to cko (sampling) 128 ps,
*   wclk period 4.000 ns
*   supply current 248 uA (298 uW) with 1 GHz clocks and PRBS data
* Other corners, same bench: 0 C and 105 C: all checks 0, 248 / 250 uA; slow
* (mos_ss, res_wcs, cap_wcs, 1.14 V, 105 C): all checks 0, clke to wclk 567 ps,
* 231 uA; fast (mos_ff, res_bcs, cap_bcs, 1.26 V, 0 C): all checks 0, clke to wclk
* 300 ps, 268 uA. The hold margin of the word register (~0.3 ns) is estimated from
* these delays, not measured by a sweep.
*
.subckt deser28 de do clke clko rstb q0 q1 q2 q3 q4 q5 q6 q7 wclk vdd vss
* clock and reset buffers
Xbo1 clko cob vdd vss deser28_inv wn=0.4u wp=0.8u
Xbo2 cob  cko vdd vss deser28_inv wn=2u   wp=4u
Xbe1 clke ceb vdd vss deser28_inv wn=0.4u wp=0.8u
Xbe2 ceb  cke vdd vss deser28_inv wn=2u   wp=4u
Xr1  rstb rst vdd vss deser28_inv wn=0.5u wp=1u
Xr2  rst  rb  vdd vss deser28_inv wn=2u   wp=4u
* samplers
Xa0  de  cko cke rb a0 vdd vss deser28_dffr
Xb0  do  cke cko rb b0 vdd vss deser28_dffr
* 4+4 register, cko domain
Xa1  a0  cko cke rb a1 vdd vss deser28_dffr
Xa2  a1  cko cke rb a2 vdd vss deser28_dffr
Xa3  a2  cko cke rb a3 vdd vss deser28_dffr
Xa4  a3  cko cke rb a4 vdd vss deser28_dffr
Xb1  b0  cko cke rb b1 vdd vss deser28_dffr
Xb2  b1  cko cke rb b2 vdd vss deser28_dffr
Xb3  b2  cko cke rb b3 vdd vss deser28_dffr
Xb4  b3  cko cke rb b4 vdd vss deser28_dffr
* divide by 4 (Johnson counter) and word clock
Xd1  wckb cke cko rb d1 vdd vss deser28_dffr
Xd2  d1   cke cko rb d2 vdd vss deser28_dffr
Xw1  d2   wckb vdd vss deser28_inv wn=1u wp=2u
Xw2  wckb wclk vdd vss deser28_inv wn=2u wp=4u
* word register
Xq0  a4 wclk wckb rb q0 vdd vss deser28_dffr wno=0.8u wpo=1.6u
Xq1  b4 wclk wckb rb q1 vdd vss deser28_dffr wno=0.8u wpo=1.6u
Xq2  a3 wclk wckb rb q2 vdd vss deser28_dffr wno=0.8u wpo=1.6u
Xq3  b3 wclk wckb rb q3 vdd vss deser28_dffr wno=0.8u wpo=1.6u
Xq4  a2 wclk wckb rb q4 vdd vss deser28_dffr wno=0.8u wpo=1.6u
Xq5  b2 wclk wckb rb q5 vdd vss deser28_dffr wno=0.8u wpo=1.6u
Xq6  a1 wclk wckb rb q6 vdd vss deser28_dffr wno=0.8u wpo=1.6u
Xq7  b1 wclk wckb rb q7 vdd vss deser28_dffr wno=0.8u wpo=1.6u
* estimated wire loads
cw_cko  cko  vss 10f  ; 50 um clock spine, 12 flip-flops
cw_cke  cke  vss 10f  ; 50 um
cw_wclk wclk vss 8f   ; 40 um, 8 flip-flops and the port
cw_wckb wckb vss 8f   ; 40 um
cw_rb   rb   vss 12f  ; 60 um, 20 flip-flops
cw_a1   a1   vss 4f   ; 20 um: shift register bit also read by the word register
cw_a2   a2   vss 4f   ; 20 um
cw_a3   a3   vss 4f   ; 20 um
cw_a4   a4   vss 4f   ; 20 um
cw_b1   b1   vss 4f   ; 20 um
cw_b2   b2   vss 4f   ; 20 um
cw_b3   b3   vss 4f   ; 20 um
cw_b4   b4   vss 4f   ; 20 um
cw_q0   q0   vss 4f   ; 20 um to the port
cw_q1   q1   vss 4f   ; 20 um
cw_q2   q2   vss 4f   ; 20 um
cw_q3   q3   vss 4f   ; 20 um
cw_q4   q4   vss 4f   ; 20 um
cw_q5   q5   vss 4f   ; 20 um
cw_q6   q6   vss 4f   ; 20 um
cw_q7   q7   vss 4f   ; 20 um
.ends deser28
