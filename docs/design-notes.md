# Design notes: failures met while building the lane, each with its cause and fix

Short notes, newest last. Figures are schematic unless a note says otherwise; each names its bench.

## Channel (channel/, benches/channel_ac.sp)
- The loss network in every 2 mm segment gave about 4,700 unknowns and 0.55 ms a Newton iteration. Cause: a
  skin and dielectric ladder per segment. Fix: the loss is lumped once per three segments (6 mm); |S21| stays
  within 0.1 dB of the per-segment ladder up to 5 GHz at half the cost.
- Skin resistance from the trace perimeter alone (no return planes, no roughness) put the loss at 1 GHz at
  3.5 to 3.7 dB. Cause: the return current's loss in the planes was left out. Fix: the stripline conductor-loss
  formula (trace and both planes) with a roughness factor, 1.6 times higher.
- The skin sections' internal inductance raised Z0 to 41 to 42 ohm at 1 GHz (4.40 dB). Fix: the segment
  inductance is reduced by the internal part at 1 GHz; the delay then matches a closed-form cascade.
- A `.meas ... when` on the pulse peak failed "out of interval". Fix: `min_at`/`max_at` instead.
- Open: the loss at 1 GHz is 4.28 dB (benches/channel_ac.sp), inside the test's 4 to 6 dB band for the
  specification's "about 5 dB" but below 5 with the values thought plausible; the pulse response at the pad
  has small post-cursors (h1 about -0.5 %, h2 about +1.4 % of the swing).

## Lane bench (benches/lane.tcl)
- The lane was first closed with behavioural stand-ins of every leaf (dev/standins.spice, development only,
  never a signoff cell): zero errors in 272 bits with the channel ladder, which brought up the deck writer,
  the strobe table, the pulse run and the bit comparison before any transistor block was in.
- With tap_dac, trim_dac and bias_gen swapped in (the rest stand-ins), the lane still gave zero errors in 272
  bits, but ran in 11 minutes against 2 with stand-ins alone.
- Lane speed. The first transistor lanes ran at 11 to 15 CPU s per ns with `.option interp` and a largest
  step equal to the 2 to 4 ps output step. Trying larger steps with interp kept, and gear integration,
  gave summing voltages of tens of volts from about 1 ns on. Cause: in ngspice 45, `interp` with a largest
  step above the output step writes one row per time point at the output step's times (4,645 rows ending at
  9.3 ns for a 22 ns run, none rejected): the rows, not the circuit, were wrong. Fix: no interp; output at the
  simulator's time points (the measurements interpolate), output step 5 ps, largest step 10 ps,
  trapezoidal. On the pulse deck with every block on transistors: 110 CPU s against 342 s at 2 ps, within
  0.7 mV rms (6.6 mV at the worst edge) of the summing voltage and 2.1 ps of the clock edges. Gear at 10 ps
  was slower (131 s) and further off (1.8 mV rms).
- Lane time-out. The first run of the lane bench with every leaf on transistors (`signoff sim
  signoff/lane.toml lane --corner typ_1p20V_25C`, 2026-12-18) did not finish in the bench's 30 minutes: its
  one PRBS deck of 330 bits ran at about 14 CPU s per simulated ns (about 7 s a bit) and was at 77 ns of
  167 when it was stopped. `rusage all` on the first 5 ns of that deck: 7,657 equations (1,464 PSP MOS,
  96 MIM, 29 rppd beside the channel ladders), 78 % of the transient time in device load, about 125 time
  points per ns at 2.6 iterations each. On its first 12 ns: reltol 2e-3 gained 8 %, trtol 15 8 %, both 14 %,
  KLU and a 20 ps largest step each lost 5 %, gear 20 %; no tolerance was loosened. Fix: the PRBS run cut
  into three segments simulated side by side, one ngspice each, each from power-up with the stream's own
  40 bits before its compared bits as its settling bits (so every compared bit follows the same bits as in
  one long run); the pulse run shortened to 32 bits and run beside the strobe table's coarse pass; the
  fine pass within four codes of the coarse pick.
- 28 errors in 258 bits with a 260 mV eye. The first complete lane run at the typical corner (three
  segments, 2026-12-19) gave errors = 28, bits = 258, inner_eye_mv = 259.69. Every error was a 0 read as 1
  with a 1 on both sides of it; a rerun of the first 54 bits with the slicer outputs saved showed the +h1
  slicers (0 and 2) reading 1 at -100 to -110 mV and the -h1 slicers right. Cause: the h1 and trim DACs
  sink their currents straight from the StrongARM integration nodes, and a tap_dac's conducting side
  carries 9.8 fF against 5.1 fF on its off side, on nodes of about 10 fF of their own; dfe_core_tb had
  loaded each jk port with equal capacitance and so never saw it. With the DACs wired and coded as in
  the lane (benches/blocks/dfe_core_dacload_tb.sp, every code 0) the four thresholds were -114, +34, -117
  and +37 mV, beyond the trim's +-43 mV. Fix: an isolation cascode (NMOS 2u, gate at vdd) between each
  integration node and its jk port; the same bench then gave -6.0, -1.1, -3.3 and -3.3 mV (+-2.5 mV).
- The lane's aperture figure (the time after the clock's 50 % crossing at which the slicer takes its
  sample) was a 15 ps estimate. Measured with benches/blocks/dfe_core_aperture_tb.sp (a full-swing step
  swept across the clke edge, 5 ps apart): the decision flips when the summing voltage crosses zero 47 ps
  (falling) and 50 ps (rising) after the edge, before the cascodes were added; the lane now uses the
  figure measured with them.
- Strobe aimed late in the eye. With the cascodes in, the typical corner gave 0 errors in 258 bits and a
  231 mV inner eye, but its eye plot showed the data crossing zero 400 ps before and 100 ps after the
  sampling point: the strobe was aimed at the pulse response's peak, and the pulse rises in two steps
  about 150 ps apart, so its peak comes late. Fix: the cursor is the middle of the pulse's half-height
  width (meas::pulse ... centre), 116 ps before the peak at the typical corner; there p1 is 28 mV and p2
  10 mV of a 249 mV p0 (against 0.8 and 0 mV at the peak), so the taps now take codes of their own.
- Strobe table too short at the slow corner. In run A (README) the slow corner's lane stopped in the strobe
  table: at codes 56 and 63 no clke edge came between bit 4 and the end of its 8 UI run. Cause: at the slow
  corner the first clke edge comes 2.7 ns after the first DQS edge at code 0 and 1.3 ns later at code
  56. Fix: 12 UI runs, the edge taken after bit 8 (the delays are used modulo the clock period).
- Typical corner, strobe at the gap of the delay line: the aim falls 15.6 ps before code 0's edge, in the
  42 ps of the 1 ns period that the 958 ps from code 0 to code 63 (the lane's strobe table) do not reach;
  the lane takes code 0. A range of a
  full period at the typical corner is left to the strobe bench's work (its rows are pending).
- Strobe table at the fast corner: in the first CI run (fresh clone, 2026-12-19) the fast corner's strobe
  table stopped at code 48: its operating point, which ngspice started from code 40's last time point
  after `alter`, failed to converge (gmin and source stepping failed). With 8 UI runs the same codes had
  converged. Fix: each code's sources are parameters, set by `alterparam` and followed by `reset`, so
  every code starts from a fresh operating point, as the first one did; the fast table then ran clean.
- The strobe table's length does move its picks a little: at the typical corner, code 0's edge came 40 ps
  earlier after bit 8 than after bit 4 (the strobe path was still settling in its first 4 ns), and the
  pick moved from code 0 to code 63, the other side of the delay line's gap (both about 15 ps off the aim).
  The read energy follows the strobe code: 3.42 pJ/bit at code 0 and 4.72 pJ/bit at code 63 (dqs_dly's
  switched loads).

## tap_dac, trim_dac, bias_gen (benches/blocks/tap_dac_tb.sp, trim_dac_tb.sp, bias_gen_tb.sp)
- A slow resistive-load switch driver let the steering pair's common source follow the slowly rising gate;
  the current overshot about 7 % and took 430 ps to settle. Fix: PMOS pull-ups driven by the CMOS sign inputs
  give a high crossing point, with a 164 uA driver tail.
- Diode PMOS loads at 40 uA gave slow edges and a low crossing; the cascode node dipped to 0.2 V and the
  current overshot 60 %. Fix: rppd loads and a larger tail.
- The cascode gate behind its code switch was kicked through the cascode's gate-source capacitance and took
  about 1 ns to recover. Fix: the high crossing point (the node no longer dips), and the cascode drain shares
  fingers (ng = 2) to halve its capacitance.
- bias_gen's NMOS mirror had 0.29 V across it against 0.47 V on its input diode (-4 %). Fix: a cascoded
  mirror, wider PMOS and a smaller rppd (-1.6 % left at the slow corner).
- trim_dac's 10 uA cell with a 0.15 um switch lost 4 % of a step at the slow corner. Fix: cells 3 and 4
  widened to 0.3 and 0.6 um.
- Open: at the slow corner the tap_dac output moves -1.3 % at 0.5 V (aim 1 %), and its output capacitance is
  11.0 fF (aim about 10). Each of the four h1 DACs burns its 164 uA driver for a static sign (0.66 mA in all).

## gm_deg, dfe_core (benches/blocks/gm_deg_tb.sp, dfe_core_tb.sp, dfe_core_res_tb.sp)
- A NAND SR latch fed straight from the StrongARM outputs gave 8.6 mV of threshold hysteresis: its stacked
  NMOS loaded the two outputs differently with the state it held. Fix: each output drives one small inverter,
  and the latch has no stacked gates; thresholds back within +-0.5 mV of zero.
- A NOR latch made q fall 85 ps later than it rose. Fix: the latch drives each side directly with a weak
  keeper; resolution at 5 mV went from 371/457 ps to 304/336 ps.
- gm_deg's gain expanded 11 % at -0.35 V with inn held at VREF: the inp-side source fell to about 0.08 V and
  its tail left saturation. Fix: tails of W/L = 360 and a 60 um input pair (+4.4 %).
- The first slicer (2 um input pair) gave about 1.35 mV a uA of injected current. Fix: 3 um pair and 6 um
  tail, about 1.1 mV/uA, so the h1 DAC's 5 uA step is about 5.5 mV at the slicer input.
- Taking the flip time less a fixed delay as the sampling instant made the bench's threshold depend on the
  resolution time. Fix: the bench finds the sampling edge and takes the midpoint between the last 0 and the
  first 1.
- Open: the threshold shift per uA differs by about 13 % between jkp and jkn at 20 uA; it rises about 25 %
  from 25 C to 105 C; the slicers resolve a 5 mV input in 304 to 336 ps, which leaves about 160 ps of the
  500 ps clock phase for the mux.

## unroll_mux, deser28 (benches/blocks/unroll_mux_tb.sp, deser28_tb.sp)
- A mux, then a transmission-gate latch, then an inverter took 140 to 190 ps from q to de (the kit's FO4 is
  66 ps). Fix: the mux and latch merged, with clock-gated enables: 100 to 116 ps.
- The select force as a mux and an inverter put two more stages in the loop (q to select 320 to 350 ps).
  Fix: transmission-gate select muxes: 141 to 208 ps.
- A changed fval settled in over 250 ps (over 400 ps at the slow corner). Fix: its inverter upsized; fval is
  static in use.
- The h2 sign's transmission gates at 1u/1u passed the rising edge slowly (120 ps against 80 ps). Fix: PMOS
  widened to 2 um.
- A word clock taken from clke raced the odd sampler, which also runs on clke. Fix: the odd bit is retimed
  into the clko domain and the word register reads only clko-domain bits.
- The word check at T + 0.7 ns failed at the slow corner, where the word changes at T + 0.74 ns. Fix: checks
  at T + 1.0 ns and T + 4.3 ns.
- ngspice's control language takes `>` and `<` in `let` and `while` as redirections: use gt, lt.
- `scripts/ngspice.tcl` took the bench line `errors = 0` for an ngspice error (pattern `^\s*error`). Fix:
  the pattern needs a whole word (`error\M`).
- Open: q to de is 102 to 116 ps and clock to de 137 to 150 ps at the typical corner, against an aim of 100.

## dqs_dly, dqs_rx, odt40, pod_wdrv (benches/blocks/dqs_dly_tb.sp, dqs_rx_tb.sp, odt40_tb.sp, pod_wdrv_tb.sp)
- The switched capacitor nodes of dqs_dly floated while their switch was off, and the operating point failed
  (NaN) with 8 or more stages. Fix: a keeper on each bank, driven by the inverted code bit.
- With the switch between the stage output and its capacitor, it passed only up to vdd - Vt; the charge then
  depended on the previous cycle, so the first pulse after a pause narrowed at every stage and was lost at
  codes of 56 and above. Fix: the switch on the capacitor's ground side (full gate drive on both edges).
- With 12 weaker stages the edges were too slow at the slow corner and the first pulse was lost at codes of
  56 and above. Fix: 16 stronger stages.
- The hand estimate of 0.69 RC a stage came out about 2 times low (it ignores the slow input edges in the
  chain). Fix: sized from the bench.
- The write driver's NMOS resistance climbed with drain voltage (36 to 50 ohm from 0.55 to 1.2 V). Fix:
  larger devices and a trimmed series rppd; still 43 ohm at 1.2 V, 33.4 ohm at the 0.55 V low level.
- Open: odt40 is 43.4 ohm at res_wcs and 36.9 ohm at res_bcs (untrimmed rppd); its pad capacitance is
  200 fF with the termination off (the switch's drains seen through the resistor); no mismatch run on
  dqs_rx or dqs_dly; dqs_dly draws 2.2 to 4.3 mA.
