* dfe_core: the current-domain DFE summer (summing-node loads) and four StrongARM slicers
*
* Topology: two rppd loads from vdd to the summing nodes sump/sumn, which gm_deg (drains) and the h2
* tap_dac (outputs) pull on; four dfe_core_strongarm slicers share the summing nodes as inputs.
* Slicers 0 (even, +h1) and 1 (even, -h1) evaluate while clke is high, 2 (odd, +h1) and 3 (odd, -h1)
* while clko is high. The first tap is loop-unrolled: the h1 and trim currents are sunk from each
* slicer's integration nodes (drains of its input pair) through an isolation cascode each, at the ports
* jkp/jkn, not from the summing nodes.
* ib ends in an NMOS diode: no block inside needs a bias in this cut (the summing common mode sits at
* 0.98 V with the loads alone, so no PMOS current source beside the loads is needed).
*
* Ports
*   sump, sumn  inout  analog, summing nodes (loads inside, about 0.98 V common mode at 0.88 mA of
*               gm_deg current); slicer k gives qk = 1 when v(sump) - v(sumn) > Vth_k
*   jkp, jkn    inout  analog (k = 0..3), slicer k's isolation-cascode sources, for the h1 tap_dac and
*               trim_dac outputs (current sinks), at about 0.6 to 0.8 V; a current sunk from jkp lowers
*               Vth_k, from jkn raises it
*   clke, clko  in   CMOS 1 GHz complements; clke rising samples the even bits, clko rising the odd bits
*   q0 .. q3    out  CMOS slicer decisions, each held from its clock's rising edge plus the resolution
*               time to the next; loaded by unroll_mux (about 5 fF each)
*   ib          in   bias current, 20 uA flowing in (bias_gen ib_core), ended in the diode xmb
*   vdd, vss    supply
*
* Sizes
*   xrlp, xrln  rppd w=2u l=3.6u : R = 260 x 3.6/2.006 + 2 x 17.5 = 502 ohm (500 ohm measured), so 5 uA
*               of tap current moves v(sump) - v(sumn) by 2.5 mV; 0.44 mA in 2 um is 0.22 mA/um
*   xmb         w=2u l=0.5u : diode for 20 uA
*   slicers     see dfe_core_strongarm.spice
* Junction areas and perimeters: as/ad/ps/pd are left at 0, so the kit model computes them from w and ng.
* The jk and q wires to the DACs and to unroll_mux are counted in the benches' loads, not here.
*
* Figures (schematic, typical corner tt / res_typ / cap_typ, 1.2 V, 25 C, on 2026-12-19, slicers with
* their isolation cascodes; benches benches/blocks/dfe_core_tb.sp, dfe_core_res_tb.sp,
* dfe_core_aperture_tb.sp, dfe_core_dacload_tb.sp and gm_deg_tb.sp, summing nodes driven by gm_deg, 10 fF
* of h2 DAC on each summing node):
*   threshold with no current, about 18 fF on each jk port (dfe_core_tb): -0.7 mV (slicers 0, 1),
*                    -1.5 mV (2, 3), +-0.5 mV resolution
*   threshold with the real h1 and trim DACs on the jk ports, wired and coded as in the lane, codes 0
*                    (dfe_core_dacload_tb): -6.0, -1.1, -3.3, -3.3 mV (+-2.5 mV resolution); before
*                    the cascodes -114, +34, -117, +37 mV (design notes)
*   threshold shift, current sunk from jkp: -1.50 mV/uA at 20 uA and at 100 uA
*                    current sunk from jkn: +1.39 mV/uA at 20 uA, +1.45 mV/uA at 100 uA
*   aperture (dfe_core_aperture_tb): a full-swing step is seen when the summing voltage crosses zero up
*                    to 30 to 35 ps (falling) or 38 to 43 ps (rising) after the clke edge (50 %)
*   resolution time, clock edge (50 %) to qk (50 %): 5 mV input 307 ps (q rising) / 341 ps (falling);
*                    50 mV input 220 ps / 245 ps
*   kickback on the summing nodes over one clock period: differential 1.7 mV p-p (5 mV input) and
*                    7.4 mV p-p (50 mV input), common mode 36 mV p-p; about 0.1 mV of it is left
*                    at the next sampling edge
*   summing node: within 1 % of a 343 mV step 36 ps after the input edge (gm_deg_tb, before the cascodes)
*   current from vdd: 1.30 to 1.32 mA, of which 0.88 mA is the gm_deg current through the loads and about
*                    0.43 mA the four slicers at 1 GHz (no DAC current)
.subckt dfe_core sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 ib vdd vss
* summing loads
xrlp vdd sump vss rppd w=2u l=3.6u b=0 m=1
xrln vdd sumn vss rppd w=2u l=3.6u b=0 m=1
* ib ends in a diode (nothing else needs a bias here)
xmb ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* slicers: 0 even +h1, 1 even -h1, 2 odd +h1, 3 odd -h1
xs0 sump sumn j0p j0n clke q0 vdd vss dfe_core_strongarm
xs1 sump sumn j1p j1n clke q1 vdd vss dfe_core_strongarm
xs2 sump sumn j2p j2n clko q2 vdd vss dfe_core_strongarm
xs3 sump sumn j3p j3n clko q3 vdd vss dfe_core_strongarm
* estimated wire loads: summing nodes 80 um to four slicers, gm_deg and the h2 DAC; clocks 60 um
cw_sump sump vss 16f
cw_sumn sumn vss 16f
cw_clke clke vss 12f
cw_clko clko vss 12f
.ends dfe_core
