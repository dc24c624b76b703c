# The slicers' jk-port mirrors: attempts at a 1:1 copy from 2 to 200 uA (schematic, 2026-12-20)

Target (the project's, for the drawn block): the current sunk from a StrongARM integration node over the
current sunk at its jk port within 3 % (0.97 to 1.03) from 2 to 200 uA at all three corners, the integration
nodes within 20 mV of vdd before the clock edge with the full port current (full h1 beside the full trim,
about 190 uA) at the slow corner, a threshold at 45 % and 55 % clock duty within 1 mV of that at 50 %, with the
slicer's speed kept (clock to q at 5 mV within about 10 %). Not met; the circuit in circuits/ is the mirror
of 2026-12-19 (PMOS diode at the port, PMOS copy into an NMOS diode held by a MIM capacitor, a lone NMOS copy
of W 4u L 0.3u on the integration node).

## The mirror as it is (circuits/dfe_core_strongarm.spice)
- A DC copy of the mirror with the integration node held: ratio 2.63 at 2 uA (typical); the other currents
  were not rerun in that copy (the clocked figures below show the same compression). Cause: the
  diode and its copy sit at very different drain voltages, and this kit's NMOS shift their threshold with the
  drain even when long: 1.5 times the current at 2 uA between 0.3 V and 1.0 V of drain at L 2u, 1.18 times at
  L 5u; the PMOS are much flatter (about 2 % at L 2u over 0.6 V of drain).
- Clocked, one slicer with its real tap_dac (fsw 8) and trim_dac on its ports, inputs through the 500 ohm
  summing loads (benches/blocks/slicer_jk_thresh_tb.tcl, 4 clocks a bisection step, at the slicer input,
  typical / slow / fast): h1 range at code 63 106.3 / 145.2 / 91.6 mV; steps 0-1 5.70 / 5.82 / 2.85 mV,
  31-32 1.56 / 2.11 / 1.33 mV; largest listed step over the mean step 3.38 / 2.53 / 3.98 (target 1.5); trim at
  -31 / +31: +96.7 / -94.2, +131.8 / -130.0, +83.8 / -80.6 mV.
- Precharge and duty at slow with the full h1 beside the full trim on one port (benches/blocks/trim_port_tb.sp):
  the loaded integration node peaks at 0.976 V (vdd 1.14 V) and lies 202 mV below vdd 40 ps before the clock
  edge (the sink draws the port current through the 3 um reset PMOS); yet the threshold moves only +0.37 mV
  at 45 % duty and +0.92 mV at 55 % against 50 % (348.0 mV; slicer_jk_thresh_tb duty set): the duty row of
  the target is met, the precharge row is not.

## Attempt 1: a steered 8:1 mirror with drain-matched NMOS stacks
- Built (a copy of the slicer): PMOS port diode of 8 units and a copy of 1 unit (unit W 32u L 2u), so the NMOS
  stack carries I/8; the NMOS diode stack (bottom 16u/2u, cascode 8u/0.5u, a wider top 32u/0.3u on the same
  gate) puts the diode's and the copy's bottom drains at equal voltage; an output stack of 8 units; an NMOS
  steering pair 8u/0.13u on the output's drain, to the integration node while the slicer's clock is high and
  to vdd while the complementary clock is high; tap_dac's h1 switches 8 times wider, trim_dac's twice.
- Figures: DC ratio 0.976 to 1.026 at all corners (integration node at vdd or 0.8 V alike); port 0.595 V at
  slow with the full h1 beside the full trim (0.518 V before); MSB cascodes 114 / 119 mV (tap_dac / trim_dac);
  the loaded integration node at vdd 40 ps before the edge at slow.
- Why it missed: clock to q at about 4.5 mV 331 / 353 ps against 223 / 247 ps (typical), supply 2.06 against
  1.30 mA; and clocked, the full h1 moved the threshold only 18.1 / 22.2 / 23.4 mV (typical / slow / fast)
  against 106 / 145 / 92 mV. Cause: the node behind the steering switch sits at vdd - Vgs (0.48 V at slow with
  the full h1, about 0.7 V with no current); once the integration node falls below it, 60 to 100 ps into the
  evaluation, it joins the integration node through the switch with 256 um of cascode drain on it, and its
  charge flows in (158 uA into the node over the first 100 ps, against 100 uA to be sunk). A DC bench that holds
  the integration node cannot see this.

## Attempt 2: the same aim with the node behind the switch small, or no steering
- Tried (copies, clock to q from benches/blocks/dfe_core_res_tb.sp at about 4.8 mV, typical; DC ratio the
  worst over 2 to 200 uA at three corners):
  - steering gates held at vdd - 0.17 V by a stiff level, strong drivers: 337 / 360 ps (as slow as attempt 1);
  - steering gates lifted through a MIM coupling capacitor: fast only while the gates had not risen (0.67 V
    in the window, the copy off); with stronger drivers 272 / 314 ps and a ratio of 0.877 (slow);
  - the node behind the switch small (output top 8 x 4u, switches 6u): 261 / 283 ps, ratio 0.964 to 1.040;
    8 x 2u and 4u switches: 249 / 272 ps, 0.938 to 1.042; it still joins the integration node;
  - no steering, a 32 um cascode top on the integration node: 238 / 261 ps, ratio 0.971 to 1.044; clocked,
    the integration node falling to 0 V every cycle drags the cascode's inner nodes, which recover at the
    copied current's pace: the full h1 moved the threshold 38.2 mV after 4 clocks and 51.2 mV after 30
    (typical), still settling.
- Why it missed: every arrangement with a switched or cascode node between the integration node and its sink
  either joins the integration node inside the evaluation or is disturbed when the node falls to 0 V; only a
  lone sink with its gate held on a MIM capacitor (the mirror as it is) behaves in the clocked slicer.

## Attempt 3: the lone sink kept, its NMOS reference's drain held near vdd by a loop
- Why the DC ratio cannot reach 3 % with a lone NMOS sink in this kit (one sink, gate fixed, typical; the
  current at 0.8 V and at vdd of drain over that at 1.0 V): W 4u L 0.3u (the present sink) 0.868 / 1.122 at
  2 uA and 0.903 / 1.089 at 20 uA; L 1u 0.923 / 1.070 and 0.964 / 1.032; L 5u 0.949 / 1.046 and 0.977 / 1.020;
  the slow and fast corners alike. The integration node's mean drain voltage lies between those two points, so
  wherever the reference's drain is held, both cannot land within 3 %: that takes a spread under 6 %, about
  L 10 um or more. A reference that follows the sink's drain up to vdd leaves no headroom for the PMOS copy
  that feeds it. The present PMOS port diode and copy (L 0.13u) are a large error of their own: at 2 uA the
  copy, its drain near the NMOS diode, carries 1.76 times the port diode's current (typical).
- Built (a copy of the slicer; both ports alike): PMOS port diode and copy W 48u L 0.5u (ng 12; were 16u/0.13u);
  the NMOS reference W 3.5u L 0.3u with its drain about 0.87 to 1.15 V instead of at its gate; a PMOS W 16u
  L 0.13u (ng 4, its own well, gate on the port) from the reference's drain to the sink's gate node closes the
  loop, and an NMOS W 0.15u L 2u bleeds that node; the lone sink (W 4u L 0.3u) and its 8 x 8 um MIM as they
  are. Estimated area about twice the present mirrors (nothing drawn).
- Figures (schematic, 2026-12-20; DC ratio min..max over 2 to 200 uA with the sink's drain at 0.8 V | at vdd):
  typical 0.889-1.020 | 1.098-1.148 (present 1.020-2.815 | 1.102-3.567), slow 0.972-1.054 | 1.121-1.209
  (present 0.935-2.544 | 0.997-3.119), fast 0.830-1.008 | 1.097-1.115 (present 1.128-3.305 | 1.230-4.272).
  Clocked (benches/blocks/slicer_jk_thresh_tb.tcl, codes 0 1 2 31 32 62 63, trim 0), the largest listed h1 step
  over the mean step 1.21 / 1.44 / 1.11 at 30 clocks a step (typical / slow / fast; mean steps 1.576 / 2.501 /
  1.201 mV at the slicer input; 1.21 / 1.40 / 1.13 at 4 clocks) against 1.87 / 1.62 / 1.97 for the present
  mirror at 4 clocks a step on the same day (the figures of 3.38 / 2.53 / 3.98 above were taken on the circuit
  before commit c73095e, the latch's second inverters; the cause of the difference was not looked into); h1
  range at code 63 99.3 / 157.6 / 75.7 mV (present 107.7 mV typical). The curve
  now bends the other way (the top step the largest; slow's margin to 1.5 is small). At slow, codes 1 and 2
  after 100 clocks lie 0.12 mV below their 30-clock figures. Clock to q at about 4.9 mV (typical) 249.4 /
  287.3 ps and at 4.3 mV (slow) 354.3 / 405.0 ps, the same as the present mirror (benches/blocks/dfe_core_res_tb.sp,
  no port current; fast not run). Precharge at slow with about 190 uA on one port: the loaded integration node
  245 mV below vdd 40 ps before the edge (present 202 mV): worse, since the sink copies about 1.12 times the
  port current near vdd; the port at 0.535 V (0.518 V now). A port carrying 2 to 3 uA settles slowly (the
  loop pulls the gate node down only through the bleed: at slow it moved from 0.2245 to 0.2313 V over 29 ns);
  a filter before the sink's gate made it slower (tens of ns), and was dropped.
- The taps bench over every code on a copy of the product with this mirror (`make -j3 taps-full TAPS_PARTS=2` on
  commit 4f407a7's tree with the mirror applied, 2026-12-20, 266 CPU minutes for the three corners, two sessions
  a corner, about 8 processes on the 8 cores; input-referred, slicer 0 / slicer 2, typical / slow / fast): h1 at
  code 63 167.3 / 166.8, 232.5 / 232.3, 141.5 / 141.8 mV (row: at least 120); h1's largest step 3.80 / 3.55,
  4.80 / 5.05, 3.30 / 3.55 mV (at most 8), smallest 1.55 / 2.04, 1.30 / 2.85, 1.80 / 1.05 mV; the largest step
  over the mean step 1.43 / 1.34, 1.30 / 1.37, 1.47 / 1.58 (target 1.5; each step from two thresholds found to
  +-0.25 mV, and over two steps at a time at most 1.41); h2 at code 63 67.0 / 67.6, 72.6 / 73.3, 62.5 / 62.6 mV,
  largest step 1.60 to 1.85 mV, smallest 0.10 mV (fast, slicer 2) to 0.85 mV. Every taps row is met at every
  corner; h1 steepens with the code (its mean step over codes 32 to 63 is 17 to 22 % above that over 0 to 31).
- The offset bench on the product with this mirror (`signoff sim signoff/lane.toml offset --corner
  slow_1p14V_105C --samples 2`, the mirror applied to circuits/, 2026-12-20): sample 2 stopped in its first
  threshold run (untrimmed, h1 code 10) with "a parked decision (far below the threshold) was 1". A replay of
  that session's commands with the gate nodes saved: after the transient's operating point the sink's gate node
  moves about 1 mV a ns and has not settled after 10 ns (slicer 0's nbp 0.3817 V at 0.2 ns, 0.3850 at 2 ns,
  0.3911 at 10 ns; slicer 2's 0.3783, 0.3754, 0.3689 V). Cause: the loop drives the gate node up through xa
  but down only through the bleed (about 0.1 uA into 97 fF, about 1 mV a ns), so the integration node's kicks
  through the sink's gate-drain capacitance, whose size follows the slicer's decisions, are rectified into a
  slow, decision-dependent shift of the sink's current: a memory of tens of ns that the block benches (30 clocks
  a step, a fixed history) and the taps bench did not show. Sample 1 and the lane were stopped there.
- Not run: the trim's reach and the duty set with this mirror, the fast corner of the speed bench, mismatch.
- Why it missed: the DC ratio (above) and the precharge; the largest h1 step at fast, slicer 2, lies 1.58 times
  the mean step, above the target 1.5 by less than the bench's resolution. It meets the clocked step target on the block
  bench at three corners and every taps row over every code with the slicer's speed kept, but its gate node slews
  one way only (above): the offset bench on the whole bit failed on it, so it is not adopted.

## What follows
- Kept from the attempts: the DAC side of the headroom. tap_dac's steering switches 8 times wider in the h1 use
  (parameter fsw) and its reference rppd 17u in place of 22u, trim_dac's switches twice as wide and its rppd 19u:
  with the mirror as it is (port 0.517 V at slow, full h1 beside full trim) every cell's cascode keeps 135 to
  162 mV (tap_dac) and 126 to 139 mV (trim_dac) of drain-source (benches/blocks/trim_port_tb.sp, 2026-12-20).
- Open (signoff/pending: port_mirror_ratio, slicer_precharge): a copy whose sink's current does not depend on
  its drain while that drain is the integration node, judged with the clocked bench
  (benches/blocks/slicer_jk_thresh_tb.tcl, 30 or more clocks a step where a design has cascode inner nodes).
  Three attempts are recorded; the DC ratio of 3 % needs a sink of about L 10 um or more in this kit (attempt 3),
  and the precharge within 20 mV a sink that does not draw the port current through the reset PMOS (attempts 1
  and 2 steered it and failed in the clocked slicer). Attempt 3's mirror meets the clocked step target (1.5) on
  the block bench at three corners and every taps row over every code, but its gate node, pulled down only by a
  bleed, drifts for tens of ns with the decisions and stopped the offset bench; it is not adopted. A gate node
  driven both ways (a bleed fed back by a matched source into the reference's drain, or an amplifier) is the
  known lead; with three attempts recorded, the row stays pending until the rest of the specification is built.
