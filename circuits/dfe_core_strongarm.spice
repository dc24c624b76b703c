* dfe_core_strongarm: one StrongARM slicer with its SR latch and output inverter (private to dfe_core)
*
* Topology: clocked NMOS tail (xmt), NMOS input pair (xm1 on inp, xm2 on inn) whose drains xpi/xni are
* the integration nodes, cross-coupled inverters (xm3..xm6) on ap/an, four reset PMOS (xr1..xr4) that
* pull xpi, xni, ap, an to vdd while clk is low. The ports xp/xn, where the h1 and trim DACs sink their
* currents, reach the integration nodes through common-gate NMOS (xc1, xc2, gates at vdd), so that the
* DACs' capacitance, which differs with their sign, stays off the integration nodes.
* Each of ap/an drives one small inverter (bp, bn) and one PMOS gate; the SR latch (s, sb) is driven on both sides without stacked
* gates: s is pulled up while ap is low and pulled down while bn is high, sb the mirror image, and a weak
* cross-coupled keeper holds s/sb through the reset. q = not sb; a dummy inverter on s equals the loads.
* Decision: inp > inn drains xp faster, ap falls, s goes high, q = 1.
*
* Ports
*   inp, inn  in   analog, summing nodes (about 0.98 V common mode), gates of xm1 / xm2
*   xp        inout  analog, source of xc1 (jkp of dfe_core), about 0.6 to 0.8 V: a current sunk here is
*             drawn from xm1's drain and acts as a positive input
*   xn        inout  analog, source of xc2 (jkn of dfe_core): a current sunk here raises the threshold
*   clk       in   CMOS clock, evaluates while high, resets while low
*   q         out  CMOS, 1 when v(inp) - v(inn) exceeded the threshold at the last rising clk edge; it
*                  holds until the next rising edge plus the resolution time
*   vdd, vss  supply
*
* Sizes (L = 0.13u unless given)
*   xmt  w=6u (3 x 2u) : tail; with the input pair it sets the threshold shift per uA sunk from xp/xn
*        (1.39 to 1.50 mV/uA measured with the isolation cascodes, 1.0 to 1.1 without: 31 x 5 uA gives
*        about 225 mV, above the 155 mV wanted)
*   xm1, xm2  w=3u l=0.15u : sigma(dVth) of the pair = 1.41 x 3.9 mV um / sqrt(3 x 0.15 um2) = 8.2 mV,
*        against a trim range of 31 x 1.25 uA x 1.45 mV/uA = +-56 mV (7 sigma)
*   xm3, xm4 (NMOS) and xm5, xm6 (PMOS) w=1u : small, so that ap/an carry little capacitance
*   xc1, xc2  w=2u : isolation cascodes, gates at vdd; 2 um carries the 194 uA of full h1 plus full trim
*        at about 0.55 V of Vgs, so the ports sit near 0.65 V, inside the DACs' compliance (0.5 V). Without
*        them a tap_dac's conducting side (9.8 fF) and off side (5.1 fF) sat on the integration nodes
*        (about 10 fF of their own), and in the lane's wiring (h1 at sign 1, outputs crossed for the +h1
*        slicers; trims at sign 0) the thresholds at code 0 were -114, +34, -117 and +37 mV
*        (benches/blocks/dfe_core_dacload_tb.sp); with them -6.0, -1.1, -3.3, -3.3 mV (+-2.5 mV).
*   xr1, xr2  w=2u : hold xpi/xni near vdd in reset while the h1 and trim DACs sink up to about 0.2 mA
*        (estimated Ron about 1 kohm at Vgs = -1.2 V, so about 0.1 V at 100 uA)
*   xr3, xr4  w=1u : reset of ap/an
*   xia, xib  PMOS 1u / NMOS 0.5u : the only stateful load on ap/an is a stateless inverter, so ap/an see
*        the same capacitance in every cycle whatever the latch holds (see the hysteresis note below)
*   xsu, xsd, xsbu, xsbd  w=1u : latch drivers; xk1..xk4 w=0.3u l=0.2u : keeper, about 1/5 of a driver
*   xo1, xo2  PMOS 2u / NMOS 1u : drives about 5 fF of unroll_mux input plus wire in about 30 ps
*   cw_* : estimated wire loads, 5 um of lower metal each at 0.2 fF/um
* Junction areas and perimeters: as/ad/ps/pd are left at 0, so the kit model computes them from w and ng.
* Design note: a NAND SR latch fed straight from ap/an put a state-dependent load on them (the stacked
* NMOS's channel is tied to ground or floats, depending on the latch state) and gave 8.6 mV of hysteresis;
* the inverters and the unstacked latch removed it (threshold within +-0.5 mV of 0).
* Figures: see dfe_core.spice.
.subckt dfe_core_strongarm inp inn xp xn clk q vdd vss
* clocked tail
xmt t clk vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1
* input pair: xpi is the drain of the inp device; isolation cascodes from the ports xp/xn
xm1 xpi inp t vss sg13_lv_nmos w=3u l=0.15u ng=1 m=1
xm2 xni inn t vss sg13_lv_nmos w=3u l=0.15u ng=1 m=1
xc1 xpi vdd xp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xc2 xni vdd xn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* cross-coupled inverters: ap falls when inp wins
xm3 ap an xpi vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm4 an ap xni vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm5 ap an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm6 an ap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* reset
xr1 xpi clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xr2 xni clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xr3 ap clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xr4 an clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* A-node inverters: the same load on ap and an in every cycle, whatever the latch holds
xia1 bp ap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xia2 bp ap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xib1 bn an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xib2 bn an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* SR latch driven on both sides (no stacked gates): s is pulled up while ap is low and pulled down while
* bn is high (an low); sb the mirror image; a weak cross-coupled keeper holds them through the reset
xsu s ap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsd s bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsbu sb an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsbd sb bp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xk1 s sb vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
xk2 s sb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
xk3 sb s vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
xk4 sb s vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
* output inverter from sb (q = s), dummy inverter on s for equal latch loads
xo1 q sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xo2 q sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd1 qd s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd2 qd s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* estimated wire loads: 5 um of lower metal each, 0.2 fF/um
cw_xp xpi vss 1f
cw_xn xni vss 1f
cw_ap ap vss 1f
cw_an an vss 1f
.ends dfe_core_strongarm
