* dfe_core: the current-domain DFE summer (summing-node loads) and four StrongARM slicers
*
* Topology: two rppd loads from vdd to the summing nodes sump/sumn, which gm_deg (drains) and the h2
* tap_dac (outputs) pull on; four dfe_core_strongarm slicers share the summing nodes as inputs.
* Slicers 0 (even, +h1) and 1 (even, -h1) evaluate while clke is high, 2 (odd, +h1) and 3 (odd, -h1)
* while clko is high. The first tap is loop-unrolled: the h1 and trim currents are sunk from each
* slicer's jk ports, which end in diode-connected PMOS inside the slicer (DC nodes); a mirror pair (sized 1:1,
* compressive in use: dfe_core_strongarm.spice) copies each port's current out of the slicer's integration node (drain of its input pair), so the
* DACs neither see the evaluation nor load the integration nodes.
* No bias input: nothing inside needs one (the summing common mode sits at 0.98 V with the loads alone,
* so no PMOS current source beside the loads is needed; the slicers are clocked, their ports fed by the
* DACs). An earlier cut took 20 uA from bias_gen into a diode that biased nothing; pin and diode are gone.
*
* Ports
*   sump, sumn  inout  analog, summing nodes (loads inside, about 0.98 V common mode at 0.88 mA of
*               gm_deg current); slicer k gives qk = 1 when v(sump) - v(sumn) > Vth_k
*   jkp, jkn    inout  analog (k = 0..3), slicer k's DC ports for the h1 tap_dac and trim_dac outputs
*               (current sinks): about vdd - |Vtp| with no current, 0.61 V at the slow corner with
*               75 uA; a current sunk from jkp lowers Vth_k, from jkn raises it
*   clke, clko  in   CMOS 1 GHz complements; clke rising samples the even bits, clko rising the odd bits;
*               each clock drives two slicers' tails (12u) and reset PMOS (2 x 3u + 2 x 1.5u): about
*               55 fF of gate a clock (estimate; the previous cut about 31 fF)
*   q0 .. q3    out  CMOS slicer decisions, each held from its clock's rising edge plus the resolution
*               time to the next; loaded by unroll_mux (about 8 fF each)
*   vdd, vss    supply
*
* Sizes
*   xrlp, xrln  rppd w=2u l=3.6u : R = 260 x 3.6/2.006 + 2 x 17.5 = 502 ohm (500 ohm measured), so 5 uA
*               of tap current moves v(sump) - v(sumn) by 2.5 mV; 0.44 mA in 2 um is 0.22 mA/um
*   slicers     see dfe_core_strongarm.spice
* Junction areas and perimeters: as/ad/ps/pd are left at 0, so the kit model computes them from w and ng.
* The jk and q wires to the DACs and to unroll_mux are counted in the benches' loads, not here.
*
* Figures (schematic, 2026-12-19, the slicer of this cut; corners typ = tt/res_typ/cap_typ 1.2 V 25 C,
* slow = ss/res_wcs/cap_wcs 1.14 V 105 C, fast = ff/res_bcs/cap_bcs 1.26 V 0 C):
*   threshold shift per uA (one slicer with its real 6-bit tap_dac and trim_dac on the ports, real
*     bias_gen, inputs through 500 ohm; scratch deck, +-1.5 mV a shift), average from code 0:
*       typ   jkn +1.32 (19.3 uA), +1.15 (38.7 uA), +1.04 mV/uA (76.1 uA); jkp -1.32, -1.15 mV/uA
*       slow  jkn +1.71 (19.0 uA), +1.54 (38.0 uA);                      jkp -1.81, -1.57 mV/uA
*       fast  jkn +1.10 (19.5 uA), +0.85 (76.8 uA);                      jkp -1.05 mV/uA
*     compressive and monotonic; jkp and jkn agree within the resolution. In dfe_core with gm_deg on the
*     summing nodes the loop needed about 1.12 times these (dfe_loop_tb, h1 code 16).
*   DAC port at the slow corner, h1 code 63 on one port: 0.605 to 0.607 V through the clock period, MSB
*     cell tail 0.404 V, 74.75 uA flat (the previous cut with isolation cascodes: 0.07 to 0.29 V, tail
*     0.10 to 0.21 V, 56.7 uA on average for 79 uA)
*   threshold at code 0 with the real DACs (same deck): +0.5 mV typ, +1.5 mV slow, +0.5 mV fast (+-1 mV)
*   resolution, clock edge (50 %) to q (50 %), q rising / falling, overdrive beyond the measured
*     threshold (same deck, code 0): typ 5 mV 237 / 257 ps, 50 mV 180 / 200 ps; slow 5 mV 349 / 368 ps,
*     50 mV 258 / 284 ps (the previous cut, dfe_core_res_tb: typ 307 / 341 and 220 / 245 ps, slow
*     449 / 490 and 318 / 344 ps)
*   the unrolled loop closed (benches/blocks/dfe_loop_tb.sp: gm_deg, this block, real h1 / trim / h2
*     DACs, bias_gen, unroll_mux, deser28; thresholds found by the bench's own ramp, h1 code 16, 32 bits;
*     DAC and bias files of 09:15 UTC): typ, 8 mV beyond the picked slicer's threshold: errors 0;
*     slow, 5 mV: errors 0; fast, 8 mV: 5 errors (bits after which the -h1 slicer had decided 1: the
*     memory below, larger in the loop); de/do settled 682 / 764 / 635 ps after their sampling edge
*     (typ / slow / fast) against the 1000 ps at which their latch closes (margin 318 / 236 / 365 ps);
*     dh2 settled 305 / 141 / 364 ps before the edge it serves; typ with 5 mV: 5 errors of the same kind
*   hold window (one slicer, 5 mV input, an opposing 80 mV step at the inputs): the step changes the
*     decision up to 60 ps after the clock edge at typ (not from 80 ps on) and up to 80 ps at slow (not
*     from 100 ps on); dh2 changes about 195 ps (typ) and 335 ps (slow) after the other phase's edge
*   current from vdd: about 105 uA a slicer at 1 GHz with no DAC current at typ (the previous cut about
*     108 uA); each uA sunk at a port costs 2 uA more in the mirror (diode branch and copy)
*   offset from mismatch (one slicer, ports at 10 fF, no DAC, inputs through 500 ohm, mos_tt_mismatch /
*     mos_ss_mismatch, seeds 1 to 16 by .option seed, threshold from a 3 mV-step ramp, +-1.5 mV):
*     sigma 6.75 mV (mean -1.5 mV, worst 16.5 mV) at typ, 7.42 mV (mean -1.1, worst 16.5) at slow;
*     fast not run. The previous cut: 13.2 mV typ, 12.0 mV slow (40 seeds). A trim range of
*     4.5 sigma is +-30.4 mV typ, +-33.4 mV slow at the slicer input (about 26 uA at 1.15 mV/uA typ,
*     22 uA at 1.54 mV/uA slow).
*   memory (benches/blocks/dfe_core_memory.tcl, 2026-12-20, slicers 0 and 2, code 0, level parts
*     removed, slicer input): the threshold after the slicer's own 1 less that after its own 0, and
*     after the other phase's last 1 less after its 0: typ -0.18 / -0.31 mV, slow 0.00 / -0.03 mV
*     with the h2 sign held; with the h2 sign from unroll_mux (dq_bit's loop) slow -2.13 / +0.48 mV
*     (the h2 DAC's sign changes while a decision near the threshold still regenerates). The
*     previous slicer cut: typ +2.62 / +1.48 mV, slow +2.08 / +1.95 mV (same bench, h2 from the mux).
*     These are the schematic's, from frames that left b[n-3] free. On the drawn block's extraction with
*     the four-bit history (make memory MEMORY_ARGS=loop, 2026-12-21; README, signoff/pending
*     slicer_memory): own -1.18 / -1.20 mV and other phase -0.78 / -0.75 mV at slow, -0.33 and -0.99 mV at
*     typical; clock to q at 5 mV 591 / 683 ps at slow, 403 / 469 ps at typical.
.subckt dfe_core sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 vdd vss
* summing loads
xrlp vdd sump vss rppd w=2u l=3.6u b=0 m=1
xrln vdd sumn vss rppd w=2u l=3.6u b=0 m=1
* slicers: 0 even +h1, 1 even -h1, 2 odd +h1, 3 odd -h1
xs0 sump sumn j0p j0n clke q0 vdd vss dfe_core_strongarm
xs1 sump sumn j1p j1n clke q1 vdd vss dfe_core_strongarm
xs2 sump sumn j2p j2n clko q2 vdd vss dfe_core_strongarm
xs3 sump sumn j3p j3n clko q3 vdd vss dfe_core_strongarm
* No wire loads here: the block is drawn (layout/dfe_core.py, signoff/dfe_core.toml), whose LVS takes no
* ideal element. The estimates it had (sump, sumn 16 fF; clke, clko 12 fF) stand in circuits/dq_eq.spice
* while the lane's benches simulate this schematic; the extraction gives sump / sumn 37.0 fF and clke / clko
* 29.5 fF of wiring (the second drawing; Magic, capacitance only, 2026-12-20; docs/blocks.md).
.ends dfe_core
