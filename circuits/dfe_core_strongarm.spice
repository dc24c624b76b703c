* dfe_core_strongarm: one StrongARM slicer with its SR latch and output inverter (private to dfe_core)
*
* Topology: clocked NMOS tail (xmt), NMOS input pair (xm1 on inp, xm2 on inn) whose drains xpi/xni are
* the integration nodes, cross-coupled inverters (xm3..xm6) on ap/an, four reset PMOS (xr1..xr4) that
* pull xpi, xni, ap, an to vdd while clk is low.
* Port mirrors: each port (xp, xn), where the h1 and trim DACs sink their currents, ends in a
* diode-connected PMOS (xpd1/xpd2), so the port is a DC node and the DAC outputs never move with the
* evaluation; a PMOS copy (xpm1/xpm2) feeds an NMOS diode (xnd1/xnd2, nodes nbp/nbn, held by a MIM
* capacitor each), and an NMOS copy (xns1/xns2) sinks the same current from the integration node
* (sized 1:1:1, but not 1:1 in use: the diodes and their copies sit at different drain voltages, so
* the copy at the integration node sinks 1.02 to 2.82 times the port's current over 2 to 200 uA in a DC
* copy with that node at 0.8 V, the most at 2 uA (typical, 2026-12-20), and the h1 tap is compressive: its
* largest listed step 1.87 / 1.62 / 1.97 times its mean step, typical / slow / fast, clocked, 4 clocks a
* step, benches/blocks/slicer_jk_thresh_tb.tcl, 2026-12-20; docs/attempts/port-mirrors.md, signoff/pending:
* port_mirror_ratio). The copies on both sides are the same devices whatever the DAC codes, so the integration
* nodes carry equal capacitance in every state; the DACs' own capacitance (which differs with their
* sign) stays on the DC ports.
* Output stage: each of ap/an drives one small inverter (bp, bn) and nothing else; a second inverter on
* each (cp from bp, cn from bn) drives the latch's pull-ups, so no device whose capacitance follows the
* latch's state has its gate on ap/an. The SR latch (s, sb) is driven on both sides without stacked
* gates: s is pulled up while cp is low (ap low) and pulled down while bn is high (an low), sb the mirror
* image, and a weak cross-coupled keeper holds s/sb through the reset. q = not sb; a dummy inverter on s
* equals the loads.
* Decision: inp > inn drains xpi faster, ap falls, s goes high, q = 1.
*
* Ports
*   inp, inn  in   analog, summing nodes (about 0.98 V common mode), gates of xm1 / xm2
*   xp        inout  analog, DC port (jkp of dfe_core): a current sunk here is copied (compressively, above) out of xm1's
*             drain and acts as a positive input; the port sits at vdd - Vsg(PMOS diode), about 0.6 V
*             at the slow corner with 75 uA, near vdd - |Vtp| with no current
*   xn        inout  analog, DC port (jkn of dfe_core): a current sunk here raises the threshold
*   clk       in   CMOS clock, evaluates while high, resets while low
*   q         out  CMOS, 1 when v(inp) - v(inn) exceeded the threshold at the last rising clk edge; it
*                  holds until the next rising edge plus the resolution time
*   vdd, vss  supply
*
* Sizes (L = 0.13u unless given)
*   xmt  w=12u (6 x 2u) : tail; with the 6u pair it sets the integration current (slow corner, 5 mV:
*        349 / 368 ps against 449 / 490 ps for the 6u tail and 3u pair of the previous cut)
*   xm1, xm2  w=6u (3 x 2u; drawn as 2 x 3u, which LVS takes: it compares the total width) l=0.15u : sigma(dVth) of the pair = 1.41 x 3.9 mV um / sqrt(6 x 0.15 um2)
*        = 5.8 mV (the previous 3u pair: 8.2 mV)
*   xm3, xm4 (NMOS) w=3u (2 x 1.5u) : the regeneration pair that set the old slicer's offset
*        (1u: sigma(dVth) of the pair 1.41 x 3.9 / sqrt(0.13) = 15.3 mV; 3u: 8.8 mV); input-referred it
*        is divided by the integration gain; 3u also regenerates faster with the larger tail
*   xm5, xm6 (PMOS) w=3u (2 x 1.5u) : 1.41 x 2.2 / sqrt(0.39) = 5.0 mV of pair mismatch
*   Offset arithmetic: the input pair's 5.8 mV adds in quadrature to the latch pairs' 8.8 and 5.0 mV,
*        each divided by the gain from the input to the latch at the moment it regenerates; the
*        16-seed mismatch runs gave 6.75 mV (typ) and 7.42 mV (slow) in all, so the latch pairs add
*        about 3 mV (typ) and the pair is now the larger part. (The previous header compared the
*        8.2 mV of its pair alone with the trim range and called it 7 sigma; with the measured 13.2 mV
*        of that slicer the same +-56 mV was 4.2 sigma.)
*   xpd1/xpd2, xpm1/xpm2 (PMOS) w=16u (8 x 2u) : port diode and its copy; 75 uA at Vsg 0.53 V at the
*        slow corner keeps the port at 0.61 V, above the DACs' 0.5 V compliance; with the full h1 (98.5 uA,
*        6-bit tap_dac) beside the full trim (91.6 uA, trim_dac's LSB ib/7), 190 uA, the port sits at
*        0.518 V, 57 mV above the DAC cells' 1 % knee (benches/blocks/trim_port_tb.sp, slow, 2026-12-19)
*   xnd1/xnd2, xns1/xns2  w=4u (2 x 2u) l=0.3u : NMOS diode and the sink on the integration node; the
*        sink stays saturated down to about 0.3 V of drain, below the 0.7 V where the latch takes over;
*        L 0.3u for matching (sigma(dVth) 3.9 / sqrt(1.2) = 3.6 mV, about 1 % of the copied current)
*   xcd1, xcd2  cap_cmim 8u x 8u : 1.5 x 64 + 0.04 x 32 = 97 fF on nbp/nbn against the kick of the
*        integration node through the sink's gate-drain capacitance (measured 20 mV p-p at slow)
*   xr1, xr2  w=3u (drawn as 2 x 1.5u) : hold xpi/xni near vdd in reset while the sink draws the port current (measured
*        1.05 V at the slow corner with 75 uA)
*   xr3, xr4  w=1.9u : reset of ap/an, sized so that the discharged a-node recharges with its
*        integration node: then the cross-coupled NMOS (xm3/xm4) carry almost no current in the reset
*        and xpi/xni recharge alike whatever the slicer decided. A slicer of one phase resets while the
*        other phase's slicers evaluate (clko falls as clke rises), and xpi/xni recharging unequally kick
*        the shared summing nodes through the input pair (4.7 mV differential, 60 to 80 ps after the edge,
*        typical, with 1.5u): the other phase's threshold then followed this slicer's decision. Measured
*        (memory bench, typical): the other phase's part +1.04 mV at 1.5u, -3.05 mV at 3u (the a-node then
*        leads and pushes xpi), -2.7 mV per um; 1.9u gives -0.31 mV (typical), -0.03 mV (slow, h2 sign
*        static). The null is a ratio to xr1/xr2 (3u) and to the a-nodes' load: a change of either
*        moves it, so xr3/xr4 follow xr1/xr2 (about 0.63 of their width) and the memory bench is run again
*   xia, xib  PMOS 1u / NMOS 0.5u : the only load on ap/an (stateless: their outputs follow ap/an alone)
*   xic, xid  PMOS 1u / NMOS 0.5u : second inverters, each drives one pull-up (1 um of gate) plus wire;
*        with the pull-ups' gates on ap/an (the previous cut) the threshold after the slicer's own 1 lay
*        2.62 mV (slicer input) above that after a 0, typical; with these -0.18 mV
*   xsu, xsd, xsbu, xsbd  w=1u : latch drivers; xk1..xk4 w=0.3u l=0.2u : keeper, about 1/5 of a driver
*   xo1, xo2  PMOS 2u / NMOS 1u : drives about 5 fF of unroll_mux input plus wire
*   Wiring: the schematic carried 1 fF on each of xpi, xni, ap, an (5 um of lower metal) before the block
*        was drawn; the drawing's extraction (layout/dfe_core.py; Magic, capacitance only, 2026-12-20) gives
*        xpi / xni 7.94 fF and ap / an 4.8 fF each (0.89 fF between ap and an); the first drawing's 12.6 and
*        16.5 fF left a slicer at the slow corner unresolved within its half period at 1 to 2 mV (docs/blocks.md)
* Junction areas and perimeters: as/ad/ps/pd are left at 0, so the kit model computes them from w and ng.
* Design notes: a NAND SR latch fed straight from ap/an put a state-dependent load on them and gave
* 8.6 mV of hysteresis (the inverters and the unstacked latch removed it). The previous cut took the DAC
* currents through isolation cascodes (NMOS, gate at vdd) straight from the integration nodes: the
* nodes fall to ground in every evaluation, so the port followed them (0.07 to 0.29 V at the slow corner
* with 79 uA), the DAC's cells left saturation and the DAC sank 57 uA on average for 79 uA; the port
* mirrors hold the port at DC (0.605 to 0.607 V and 74.75 uA flat through the period, same bench).
* The slicer's memory (2026-12-20): its pull-up PMOS had their gates on ap/an, so the load on the
* regeneration nodes followed the latch's state (own previous decision: +2.62 mV typical); and the other
* phase's reset kicked the summing nodes during this phase's evaluation (+1.48 mV typical, +1.95 mV slow,
* decision parts). The second inverters and the a-node reset sized to track the integration nodes remove
* both (figures below). Tried and dropped: an ap-an equaliser PMOS in the reset (-1.58 mV: it makes the
* a-nodes lead, as a wider xr3/xr4 does), a PMOS or an NMOS (clock inverted) xpi-xni equaliser (+0.76 and
* +1.14 mV: too weak at one end of the swing against the a-node's charge), a PMOS precharging the tail
* node (+3.7 mV at 1.5u, +6.4 mV at 4u).
* Figures (schematic, 2026-12-20; benches/blocks/dfe_core_memory.tcl: gm_deg from the pad through 40 ohm
* and 200 fF, dfe_core's four slicers, real h1/h2/trim DACs at code 0, bias_gen, unroll_mux as the load;
* each threshold from a ramp after primed decisions, +-0.05 mV at the pad; level parts removed):
*   h2 sign held static (the equaliser's deck):
*     typical: own -0.18 / -0.15 mV, other phase -0.31 / -0.31 mV (slicers 0 / 2, slicer input)
*     slow:    own  0.00 / -0.05 mV, other phase -0.03 / -0.03 mV
*   h2 sign from unroll_mux's dh2 (as in dq_bit), h2 at code 0:
*     typical: own -0.18 / -0.15 mV, other phase -0.31 / -0.31 mV
*     slow:    own -2.13 / -0.70 mV, other phase +0.48 / +0.05 mV: the h2 DAC's sign changes about 335 ps
*     after the edge, while a decision near the threshold is still regenerating at the slow corner
*     (not a part of this block; docs/design-notes.md: the h2 sign's kick)
*   after the 1 fF wire estimates left this schematic, the loop mode (make memory MEMORY_ARGS=loop, on
*     copies, 2026-12-20): slow own -1.830 / -0.577, other +0.050 / -0.251 mV; typical own -0.255 / -0.076,
*     other -0.560 / -0.484 mV (the reset's balance moved with the a-nodes' load); these frames left
*     b[n-3] free: on the drawn block's extraction with the four-bit history (2026-12-21) own -1.18 / -1.20,
*     other -0.78 / -0.75 mV at slow (dfe_core.spice's header, signoff/pending slicer_memory)
*   clock (50 %) to q (50 %) at 5 mV beyond the threshold, q rising / falling (same bench, worse of
*     slicers 0 and 2): typical 247 / 286 ps, slow 350 / 403 ps (the previous cut, same bench: slow 329 /
*     378 ps)
*   the unrolled loop (benches/blocks/dfe_loop_tb.sp on copies, h1 code 16, 32 bits): slow, 5 mV beyond
*     the picked slicer's threshold: 1 error (bit 14, a 0 after two 1s; the previous cut, same run: 0),
*     loop margin 233 ps (previous cut 235 ps); 1 mV beyond, slow and typical: 14 of 32 wrong, every bit
*     that differs from the bit before it, none other: the bench's pad steps (about 160 mV) leave more
*     than 1 mV of gm_deg's step response at the next sample, so that bench cannot test 1 mV
* Other figures: see dfe_core.spice.
.subckt dfe_core_strongarm inp inn xp xn clk q vdd vss
* clocked tail
xmt t clk vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
* input pair: xpi is the drain of the inp device
xm1 xpi inp t vss sg13_lv_nmos w=6u l=0.15u ng=3 m=1
xm2 xni inn t vss sg13_lv_nmos w=6u l=0.15u ng=3 m=1
* port p: PMOS diode at the port, PMOS copy into an NMOS diode, NMOS copy sinking from xpi
xpd1 xp xp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xpm1 nbp xp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xnd1 nbp nbp vss vss sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xns1 xpi nbp vss vss sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xcd1 nbp vss cap_cmim w=8u l=8u
* port n: the same on the xni side
xpd2 xn xn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xpm2 nbn xn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xnd2 nbn nbn vss vss sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xns2 xni nbn vss vss sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xcd2 nbn vss cap_cmim w=8u l=8u
* cross-coupled inverters: ap falls when inp wins
xm3 ap an xpi vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xm4 an ap xni vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xm5 ap an vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xm6 an ap vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
* reset (xr3/xr4: the a-nodes recharge with the integration nodes; see the header)
xr1 xpi clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xr2 xni clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xr3 ap clk vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
xr4 an clk vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
* A-node inverters: the same load on ap and an in every cycle, whatever the latch holds
xia1 bp ap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xia2 bp ap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xib1 bn an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xib2 bn an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* second inverters: the latch's pull-ups are driven from these, not from ap/an
xic1 cp bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xic2 cp bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xid1 cn bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xid2 cn bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* SR latch driven on both sides (no stacked gates): s is pulled up while cp is low (ap low) and pulled
* down while bn is high (an low); sb the mirror image; a weak cross-coupled keeper holds them through the reset
xsu s cp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsd s bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsbu sb cn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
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
* No wire loads here (the drawn block's LVS takes no ideal element; its extraction carries the wiring).
.ends dfe_core_strongarm
