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

- Aggressors never made the worst crosstalk: the PRBS7 seeds 0x55 and 0x2A were the victim's stream
  delayed by 13 and 14 bits, so some of the eight ways the three pins can switch together never occurred,
  and both shifts lay inside the latency search. Fix: PRBS9 and PRBS11 on the neighbours; every one of the
  eight combinations occurs over the compared bits (tests/test_lane_streams.tcl, and the bench checks it
  before simulating).
- The latency was searched over 57 values and the fewest errors won. Fix: it is pinned to the pipeline
  (the wclk edge after clke edge T holds in q0 the even bit that the clke edge five periods before T
  sampled); every other latency within 16 bits must be a quarter of its bits worse, and all 254 bits must
  be compared.
- A NaN in a table read as a 0 bit: Tcl's `string is double` takes nan, inf and 1e400. Fix: ngs::finite in
  ngs::read_table and the strobe parser, with tests.
- Two segments of 127 bits would have shown the PRBS7 pattern (period 127) twice on one half-rate phase.
  Fix: even offsets, segments of 128 and 126 compared bits.
- The strobe table wraps inside itself (delays modulo the 1 ns period: code 56 read 96 ps); a linear
  interpolation across the wrap would be wrong. Fix: unwrap first (lanecalc::unwrap).
- Under KLU the first Newton pass of the operating point met a "singular matrix" warning (a PSP noise node
  in unroll_mux on the pulse deck, odt40's switch node on the strobe table); gmin stepping then converged,
  but the bench counts the warning as a failure and stopped. Fix: `.option klu noopiter` (the operating
  point starts with gmin stepping); on the pulse deck KLU matched Sparse to 5 digits in every figure
  (summing voltage within 1.2 mV at worst, clock edges within 0.02 ps) at 132 CPU s against 168.
- The strobe path settles slowly: the first clke edge came 44 to 47 ps late, 2.2 to 2.5 ps off its settled
  time after 4 DQS toggles and 0.7 ps after 8. Fix: an 8-toggle DQS preamble before the first data bit in
  every deck of the lane, as a DDR5 read forwards one.
- Lane cost: 15.9 CPU s per compared bit before; 8.26 after KLU, two segments side by side in place of
  three, a 24-bit tail derived from the pipeline and a strobe fine pass of one to three interpolated codes
  in place of nine (typical corner, 2026-12-19, /usr/bin/time -v signoff sim ... lane).
- The PRBS deck's operating point fails at h2 code 5 (typical, 2026-12-21, `signoff sim signoff/lane.toml lane
  --corner typ_1p20V_25C` on commit 89ce206, whose model session placed its thresholds otherwise, so that the
  logic trained h2 5 where the tree before it trained 7): under `klu noopiter` dynamic gmin stepping failed, true
  gmin stepping met "singular matrix" at a PSP noise node of gm_deg (xgm.xm2) and in the h2 driver's resistor
  (xh2.xdrv.xrn), and source stepping converged; the bench counts the warnings as a failure and printed no
  figure. The operating point alone by hand (`op`): 1,927 iterations at h2 code 5; 1,273 by dynamic gmin
  stepping at code 7. Cause: that operating point's dynamic gmin stepping at ngspice's factor of 10. Fix tried,
  not installed: `.option gminfactor=100` in the PRBS deck (lane::control) converged at h2 code 5 in 459
  iterations (at 7 in 1,484), and the lane at typical and slow with it met every row (0 errors in 254 bits,
  180.85 and 193.61 mV, model error 0.61 and 0.22 %); but gminfactor 100 made the model session's first
  operating point fail at the fast corner (dynamic and true gmin stepping both, singular matrix in trim_dac
  0's cell 0), so the PRBS deck needs it checked at the fast corner first. Open: a trained h2 code of 5 at
  typical stops the lane bench.

## The model bench (benches/lane.tcl model, scripts/modelbench.tcl, model/fitbench.py)
- The slicers' early differential (ap - an when their common mode reaches 1.6 V) crossed zero at +0.45 mV
  while the decision stayed 1 down to -9 mV: the regeneration phase carries an offset of its own, so the
  bench's thresholds come from full clocked decisions (bisection on the decisions in one session).
- Two real poles fitted the front end to 5.7 % rms up to 10 GHz, against its +1.44 dB peak near 2.6 GHz.
  Fix: a real zero and a pole pair with the 6.5 ps delay taken out: 2.2 % up to 20 GHz.
- The DQ bit loads the pad with 319 to 349 fF beside the specification's 200 fF of pad and ESD, which the
  model's channel lacked. Fix: the measured pad capacitance enters the model (pad_extra_ff).
- Every change of h2 code in a dc sweep of the DQ bit took a gmin-stepping pass (about 2.4 CPU s), and with
  `noopiter` every dc point did; 20 sign-flip transitions took 97 s. Fix: Sparse with plain Newton first,
  four codes and one sign flip.
- A top-level source on a hierarchical net (xdq.dh2) drives that net in ngspice 45: the h2 sign is forced
  so, with the DAC's real driver behind it.
- The model's first tap was a straight line through the session's thresholds at h1 codes 0 and 5, while the
  tap compresses over its codes through the slicers' jk-port mirrors: on the session's own thresholds at every
  code (dev/h1_curve.tcl, typical, dfe_core extracted, commit e9ff966's circuits, 2026-12-21) the change from
  code 0 is 10.33 / 10.88 mV at code 5 (+h1 / -h1 at the slicer input), 35.53 / 36.22 at 22 and 88.21 / 89.40
  at 63, and the line from code 5 lay 9.9 / 11.7 mV above it at code 22 (the training's codes lie about 18 to
  32). Cause: the straight line from code 5. Fix: the session measures codes 0, 5, 16 and 63 and the model
  interpolates each side linearly between them (h1_tap_mv, model/frontend.py): within 0.68 / 0.82 mV of the
  curve over codes 5 to 30, about the curve's own repeat. The logic trained h1 32 in place of 22 at typical
  and the lane kept 0 errors in 254 bits, model_error_pct 0.53 % against 0.64 % (`signoff sim
  signoff/lane.toml lane --corner typ_1p20V_25C`, 2026-12-21; README, the model's first tap).
- With the session at h1 code 63 the model bench stopped at the slow corner: "the slicer input 0.103262956 V
  lies outside the static map (-1.16245036e-01 to 9.62654374e-02 V)" (`signoff sim signoff/lane.toml model
  --corner slow_1p14V_105C`, 2026-12-21): the +h1 slicers' predicted threshold at code 63 (their h1 there is
  about 110 mV at the slicer input) lay past the top of deck A's generator sweep. Cause: the sweep's +-0.4 V
  about the generator's VREF level (about +-0.1 V at the slicer input; the map is straight over it, slope
  0.266 at slow). Fix: +-0.6 V (mb::gen_span 1.2; the same 20 mV steps, so the points near VREF and the
  typical tables are unchanged); the bench then ran at the three corners.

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

## The model (model/, tests/test_model.py, tests/test_model_channel.py)
- A single uniform line with the ladder's per-metre Z(f) and Y(f) ran 1 % high and 10 ps late against the
  ngspice ladder's pulse. Cause: the ladder's discrete cells and its coupling. Fix: the model cascades the
  ladder's own cells (2 mm segments, loss lumped per three), coupled over three lines; it then matches the
  ladder's pulse to 0.02 % rms of its peak (tests/cases/channel_pulse_ref.txt, 89, 90 and 91 mm).
- The eye width came out short: the phase window was centred on the best-height phase, and the pulse's peak
  comes about 100 ps after its half-height centre. Fix: a window of 1.5 UI about the centre.
- `rlgc::load` called twice failed with "section given twice". Fix: it resets its section table on each call.
- A Tcl script fed to tclsh on standard input exits 0 after an error, so a test saw no failure. Fix: the
  tests run the scripts from a file.
- scipy's matrix exponential on batched 6 x 6 chain matrices took 12 s. Fix: eigen-decomposition of Z Y.
- The bathtub bottoms out near 1e-16: that is the FFT's rounding, not a figure.

## The logic (rtl/, tests/logic/, benches/logic.tcl)
- Trims one step late: taking the first majority of 1s put the trim up to 2.1 mV off against a 1.3 mV step
  (development stand-in model): at the first code past the 50 % point a majority of 1s comes only about half
  the time. Fix: offset_cal keeps the nearer of the two codes either side of the change, by the decision
  counts; worst residual 1.1 mV on the model.
- Tap search on errors summed over a strobe sweep was 1 to 3 codes off the model's best: the errors come from
  the eye's edges and the taps' optimum moves with the phase. Fix: tap_train searches on the eye's height in
  VREF codes at the operating strobe.
- The margin scan's map differed from the model's 1e-12 map in 209 to 304 points: a 16-bit point sees the eye
  at a few percent error rate, the model's word8 has no jitter, and stray passes appear near the edges. Fix:
  the bench compares with the model's map at the scan's own conditions, and the scan records the longest
  passing run of each row.
- Requiring both eye edges inside the VREF range left no usable training strobe. Each edge is V-shaped in h1
  about the best code, so one edge is enough.
- read_slang turns a latching `always_comb` into a combinational loop, not a `$dlatch`, so a latch count alone
  missed it. Fix: the synthesis test counts logic loops as latches.
- Icarus warned "constant selects ... not fully supported" on locals inside `always_comb`. Fix: functions.

## gm_deg headroom, pad_ac, strobe (benches/blocks/gm_deg_tb.sp, benches/pad_ac.tcl, benches/strobe.tcl)
- gm_deg expanded at the slow corner: with VREF at 0.843 V the old circuit gave +19.49 % large-signal and
  +60.9 % incremental gain at vd = -0.35 V (confirmed on gm_deg_tb). Cause: the NMOS gate sat on the pad,
  whose low level is 0.50 V at the slow corner; the source fell to about 0 V and the inp-side tail went
  into triode. Fix: a compensated divider on each input that halves its distance from vdd (2 x 19.85 kohm
  rppd, 331 fF across the upper one, 250 fF to vss), and the pair's Gm doubled behind it (degeneration
  1.78 kohm -> 513 ohm, tails 86u/0.5u); the gain now holds within -0.4 to -1.4 % (large signal) and -1.9
  to -4.2 % (incremental) at +-0.35 V at all three corners, Gm 0.913 / 1.020 / 1.119 mS (slow / typical /
  fast), within 1 % of before.
- Without a capacitor across the new degeneration resistor the response was -2.4 dB at 4 GHz and the step
  took 96 to 108 ps. Fix: 167 fF of MIM across it (a zero near 0.93 GHz); step 46 ps 10-90 %.
- Open: the divider's high-frequency ratio against its DC ratio moves with the capacitor corner, +1.7 % at
  the slow corner and -2.6 % at the fast one at 300 MHz, a slow tail of 6.6 ns.
- The strobe path's first edges: the receiver's first edge comes 36 to 39 ps late, then creeps 2.5 to 3 ps
  with the route's slow settling; at the slow corner, code 63, the delay-line stages do not finish their
  swing within a half period and the first pulse narrows from 463 to 165 ps and is lost. Bench fix: a
  4-period preamble in the strobe bench (the measured edge moves at most 1.9 / 3.3 / 2.0 ps and the range
  at most 1.74 ps when it grows to 10 periods). Open: dqs_dly's stages need faster edges at full load.
- The strobe bench's edge pairing was a period off at the slow corner where the first pulse is lost, so its
  windows missed codes 26 to 54. Fix: each code's window follows the previous code's measured delay.
- A MIM sized by the clock inputs' charge (95 fC an edge, 79 fF at the typical corner) made the edges 3.1 ps
  late: the slicers' clock devices take most of their charge late in the edge. Fix: the strobe bench's MIM
  equivalent is sized by edge time (66.6 / 66.5 / 68.4 fF), within 0.4 ps of the real DQ bit's edges at
  typical and fast and 1.3 ps at slow (strobe.tcl clkload, run by hand).

## Slicers, jk ports and the unrolled loop (benches/blocks/dfe_loop_tb.sp, dfe_core_dacload_tb.sp, unroll_mux_tb.sp)
- h1 DAC compliance at the slicer: with a real tap_dac on a jk port the isolation cascode followed the
  integration node down in every evaluation (port 0.07 to 0.29 V at the slow corner, code 63; the MSB cell's
  tail 0.10 to 0.21 V; 56.7 uA on average for 79 uA nominal). A wider cascode with a self-timed gate and a
  clamp was tried first: the port still reached 0.18 V, because the reverse conduction came before the gate
  turned off. Fix: each jk port ends in a diode-connected PMOS (a DC node), and a 1:1 PMOS-to-NMOS mirror
  sinks the same current from the integration node; the port then sits at 0.605 to 0.607 V, the tail at
  0.404 V, and the DAC gives 74.75 uA flat through the clock period. jkp and jkn now agree; the shift is
  compressive and monotonic (typical 1.32 mV/uA over the first 19 uA, about 0.95 beyond).
- The unrolled loop at the slow corner: a latch transparent only while its own slicers evaluate left half a
  period for slicer and mux, which the slow corner cannot meet. Fix: a faster slicer (tail 12u, input pair
  6u/0.15u, regeneration pair 3u; 5 mV resolution 349 / 368 ps at the slow corner against 449 / 490) and the
  latches moved to the half period after their slicers' evaluation, which gives a full period (loop margin
  318 ps typical, 236 ps slow, 365 ps fast, dfe_loop_tb) at the cost of one clock period of latency.
- After that swap, the h2 sign taken from the latched de/do was late at the slow corner (3 ps of margin, 14 of
  32 signs wrong). Fix: dh2 from unlatched picks (he, ho); margin 305 / 141 / 364 ps.
- Slicer offset: sigma 6.75 mV (typical) and 7.42 mV (slow) over 16 seeds with the 3 um regeneration pair,
  against 13.2 and 12.0 mV before.
- Hold window: an opposing 80 mV step still moves a 5 mV decision up to 60 ps (typical) and 80 ps (slow)
  after the clock edge; dh2 changes about 195 ps (typical) and 335 ps (slow) after the other phase's edge, so
  the h2 step cannot reach the other phase's decision.
- The loop bench's hand-set thresholds and a static gain were off: gm_deg's gain at the bit rate is about 12 %
  under its static 0.509 (its input divider's capacitive and resistive ratios differ), so the bench finds
  each slicer's threshold by a ramp first and takes the gain per corner.
- Open: a slicer's threshold after a 1 is about 3 mV above its threshold after a 0 (one-slicer bench, typical
  and fast, codes 0 and 16), present at code 0, so not the port mirrors; in the closed loop at the fast corner
  it is more than 8 mV, and dfe_loop_tb gives 5 wrong bits of 32 with the input 8 mV beyond the threshold
  (typical with 5 mV: 5 of 32). The cause is not found.

## Tap DACs, trim, the taps and offset benches (benches/taps.tcl, benches/offset.tcl, benches/threshold.tcl)
- Both taps missed their rows as first built: the h2 step was the DAC's 5.12 uA LSB over Gm, 4.67 to 5.50 mV
  input-referred over the corners against at most 4 mV, and the h1 step through the slicer 11.7 to 19.7 mV
  against 8 mV. Fix: 6-bit DACs with an ib/16 LSB (1.285 uA at the typical corner; h2 about 1.1 mV a code
  input-referred, model bench's dc sweep), ib_h1 at 25 uA a DAC (an h1 LSB of 1.56 uA), so that 63 codes
  still reach the 120 mV and 60 mV rows over the slicer's spread.
- The four h1 DACs each burned a 164 uA positive-feedback driver for a static sign. Fix: a port `st` on
  tap_dac: st = 1 switches the driver's tail off and puts full CMOS levels on the steering gates (under
  0.002 uA at every corner); the h2 DAC keeps the low-swing driver, now with a 100 uA tail (sign settles in
  149 ps against 110 before).
- With every DAC on a slicer port at code 0 the port floated and the threshold moved 5.6 mV with recent
  decisions. Fix: trim_dac bleeds one unit from each output.
- The latch output q, read 470 ps after the edge, was stale near the threshold (it resolved after the clock
  fell). Fix: the benches read the sign of the slicer's regenerating nodes.
- Cheaper DAC cells (a series code switch, or a dump switch to vdd) moved the code-0 threshold from +1.3 mV to
  -30 to -39 mV, with drift. Fix: the cell with the code switch on the cascode gate stays.
- Turning on cell 5 (code 31 to 32) lifted the DAC's cascode bias by about 160 mV and left 10 mV of error 15 ns
  later. Fix: the benches start each code from a fresh operating point.
- Toggling the static h1 sign every clock kicked the ports (h1 at code 2 read 3.5 and 14.1 mV on the two
  slicers), and an h2 sign alternating every clock kicked VREF through the large pad steps (30.7 and
  38.2 mV at code 32). Fix: a static sign per segment, with three settling clocks; h1 and h2 in separate runs
  (both at one code put thresholds at 0.38 V at the pad, beyond gm_deg's linear range).
- ngspice refused `stop when time = ...` before a new `tran` ("in the past"). Fix: stop on a node that equals
  time.
- The trim's gain with the DACs on the ports was about 1.95 mV/uA at the slicer, not the 1.45 the header had.
  Fix: trim LSB ib/14 (1.47 uA), and a range of about 4.5 sigma of the new slicer's 6.75 / 7.42 mV.
- Offset calibration at zero input: a +h1 slicer flips at offset + h1, so one pass would cancel h1 along
  with the offset. Fix (offset bench): calibrate with h1 at its trained code once with each h1 sign and set
  the trim to the midpoint; this also calibrates with the h1 current on the ports. The logic does not run
  this algorithm yet (signoff/pending, offset_cal_two_signs).
- Open: the taps bench's thresholds scatter by 1 to 2 mV with each search's decision history (the slicer's
  memory, above) and with pad steps coupling into VREF through gm_deg's input dividers; at the typical
  corner it gave h2 steps from -0.6 to 4.15 mV where the DAC's own steps are uniform to 0.002 LSB. It costs
  about 45 CPU minutes a corner, so it is not in signoff/lane.toml yet.
- Open: in the CI check of 2026-12-19 (run B, .ci/run at commit b234c39) the offset bench gave no figure at
  the fast corner, sample 7: slicer 2 still decided 1 at the most negative trim in the calibration's
  h1-sign-1 pass. The two-sign calibration runs with the h1 current on the port, so the trim must reach the
  slicer's offset plus h1 (code 10 in the bench), and at the fast corner its range is about +-68 mV at the
  slicer input; the other 23 samples trimmed to 5.56 mV or less. Not analysed further in this stop.

## The lane trained by the logic (benches/lane.tcl, model/lanecmp.py, model/fitbench.py)
- The model bench kept the strobe's delay per code from the typed parameter set, and the lane aimed its strobe
  with a pulse run of its own. Fix: the strobe table (clke edge at every eighth code and 63, the DQ bit's clock
  inputs as the strobe bench's measured MIM equivalent) runs beside the model bench's block runs, and the fit
  turns it into each code's sampling instant after the bit leaves the DRAM (strobe_sample_ps), with the front
  end's fitted delay (fe_delay_ps) taken off. Check at the typical corner (schematic, 2026-12-19): the model puts
  strobe code 0 14.5 ps after the 90 mm pulse's centre, against 15.6 ps that the first lane's pulse run gave;
  the model's cursor lies 1255.0 ps after the bit leaves the DRAM against the pulse run's 1262.4 ps, and its
  code-0 clke edge 5 ps before the real DQ bit's (the MIM equivalent against the real clock inputs).
- The model's main cursor is larger than the transistors': 255.3 mV at the 90 mm pulse's centre against
  228.2 mV in the first lane's pulse run (typical; p1 25.3 against 25.3 mV, p2 9.0 against 9.1 mV). The
  model's front end is the small-signal fit with the slicers held in precharge; cause not found (the
  slicers' clocked input load and the front end's large-signal gain over the pulse's swing are candidates).
  It enters model_error_pct directly.
- The model picks its sampling phase modulo one UI, so the first lane trained on it chose strobe code 38 at
  the typical corner, 100 ps after a pulse centre, but one UI late: clke then samples the odd bits and every
  bit of the words slips by one UI, which a self-synchronising PRBS check cannot see (the lane bench stopped:
  "the clke edge ... takes bit -3, an odd bit"). Fix: the model tells from the strobe table's absolute timing
  which codes make clke sample its own bit (Eye.strobe_aligned: 32 of 64 codes at the typical corner, in two
  windows), and the training takes its strobe among those. The logic itself has no step that finds the UI
  (a known pattern with its place in the burst); that stays open (signoff/pending: read_alignment).
- The lane's conditioned eye came out 223.1 mV at the typical corner against the model's 275.0 mV (23 %, over the
  row's 20 %; stand-in codes at strobe 5, by hand, 2026-12-19). Cause: the lane reads the summing nodes at the
  sampling instant (the clock edge plus the 37 ps aperture), where the slicers' kickback (their input pairs'
  drains falling, the other phase's integration nodes precharging) pulls the differential toward zero; just before
  the edge it equals the static map (within 0.65 mV), at the instant it is 0.896 of it less 2.65 mV (typical,
  four held levels from -103 to +100 mV). The model's decisions are in the frame before the edge (the thresholds
  are measured there), so only its comparison with the lane changes. Fix: the model bench's deck K (clocked, four
  held levels) measures the scale and pull at the corner, and the model gives its conditioned eye at the
  sampling instant as k E - 2 c (model/lanecmp.py). The slicer's own decision is not affected by this reading.
- The logic's training at the fast corner ended in a calibration time-out of all 32 slicers (the lane bench, by
  hand, 2026-12-19). Cause: the taps are trained where the eye's edges lie inside the VREF range, about 150 ps
  before the pulse centre, where h1 comes out large (29 at fast), and the two-sign calibration must reach the
  offset plus h1 in each pass, beyond the trim's 31 steps. Fix: benches/train_pin.py calibrates with each pin's h1
  held at most at code 10 (the offset bench's code) and writes the trained h1 back after it; the trained taps'
  phase stays open (signoff/pending: tap_training_phase, cal_h1_range).
- The final strobe at the slow corner came out 157 ps before the pulse centre: the scan's best row (the middle of
  the first run of longest windows) was taken among the aligned codes, whose run was cut at the aligned window's
  end, and where the eye is taller than the VREF range every row inside it has the whole range. Fix: the strobe
  is the aligned code farthest from the eye's horizontal edges (rows whose window is under half the longest; the
  ends of the code range count as inside): code 63 at typical (-11.6 ps), 63 at slow (+7.2 ps), 25 at fast (-31.4 ps),
  model phases. At the typical corner the aligned eye's centre lies at the ends of the strobe's range (code 0
  samples 14.5 ps after it, code 63 11.6 ps before), so the typical corner has the least strobe headroom of the
  three; the strobe path's base delay is not centred on it.

## The taps and offset benches, second pass (benches/taps.tcl, benches/offset.tcl, benches/threshold.tcl)
- The taps bench's thresholds scattered by 1 to 2 mV. Cause: a slicer's threshold moves with its own previous
  decision (+5.5 mV at the pad after a 1) and with the other phase's last decision (+3 to +4 mV), and the
  bisection mixed both histories. Fix: every threshold is found by a ramp that counts only the decisions that
  follow a 0 of the same slicer and a 0 of the other phase's measured slicer (thr::finder_*); the h2 steps between
  adjacent codes are now 0.43 to 2.9 mV at all corners (standard deviation 0.17 to 0.29 mV), against -0.6 to
  4.15 mV before. Its cost is 72 to 80 CPU minutes a corner (about 580 of the deck's 745 devices are the nine
  DACs, 2.5 to 3.7 CPU s a 1 ns clock, 192 thresholds a slicer); a 50 ps largest step and KLU both failed
  (docs/attempts/taps-cost.md), so the bench stays out of CI.
- The taps bench's h1 values came out about 7 mV high. Cause: slicers 1 and 3, which the h1 run does not
  measure, follow the DQ bit's one h1 sign, so their decisions and port currents flipped with the measured sign.
  Fix: their signs and trims held fixed for both signs (h1 at code 0: 7.18 to 0.25 mV at the fast corner).
- A fresh operating point in the threshold deck stopped on "singular matrix" at an off DAC cell's tail node
  (typical, h1 code 58). Fix: `.option rshunt=1e12` in the deck (benches/threshold.tcl).
- The offset bench's fast sample 7 (no figure). Cause: the trim reaches only +-33 to +-42 mV at the slicer input,
  half of trim_dac's header figure, against that sample's offset plus h1 at code 10 (38.7 mV) in the h1-sign-0
  pass. Fix, tried on a netlist copy only: the trim's LSB at ib/9 (reach x 1.56) trims the sample to 4.28 mV; not
  in the circuit yet (signoff/pending: offset_trimmed).
- The slicer's memory. Cause: the SR latch after the StrongARM keeps the decision, and its pull-up devices have
  their gates on the regeneration nodes, whose load so depends on the latch's state (the integration nodes, jk
  ports and mirror gates are equal after a 1 and after a 0). A second inverter driving those pull-ups (a netlist
  copy) removed the own-decision part; about 2 mV of the other phase's is left, not traced (signoff/pending:
  slicer_memory).
- The offset bench now reads each calibration step one clock after the pad was held 20 mV below VREF (a known 0),
  where the logic's calibration sees the pad at VREF throughout: with the memory above, their crossings may
  differ by about one trim value.
- In CI (run D) the offset bench's typical sample 7 also gave no figure (slicer 2 beyond the trim's reach in the
  h1-sign-0 pass, -70.75 mV at the pad), where run B's bench had trimmed it: reading each step after a known 0
  moves the crossing by the slicer's memory, and that sample sits at the trim's edge. Cause and fix as for fast
  sample 7: the trim's range (signoff/pending: offset_trimmed).

## Read alignment (rtl/read_align.sv, model/pinmodel.py, benches/train_pin.py)
- The model took the strobe's phase modulo one UI, so a strobe code one UI off handed the logic the same words as
  an aligned one: no logic could be tested for alignment, and the training took its final strobe from the model's
  strobe table (Eye.strobe_aligned). Fix: PinModel decides bit n + slip, slip the UI the code's sampling instant
  lies in (Eye.strobe_ui, from the table or the straight line, counted from the even UI of code 0 at reset): at an
  odd slip every bit of the words is one UI late, and a strobe step across a UI boundary drops a bit (up) or
  repeats one (down).
- With that model the PRBS7 checker, which after locking follows its own generator, counted every word after a
  UI boundary as errors: in the logic bench's scan case 1,280 to 1,287 of 4,096 points differed from the model's
  map (model, development run, 2026-12-19). Fix: locked, a word with errors whose self-synchronising check is clean
  reloads the generator (a slip costs the word at it and the next), and the margin scan holds each row's first
  point three words before it counts (without the hold: 2 points off, the row after the jump from the register
  strobe to code 0); the whole-byte scan 33.0 -> 34.5 us.
- The logic's read alignment: the DRAM sends a 16-bit read-training pattern (0010100010110111, bit 0 first,
  every rotation at least 8 bits from it), burst-aligned; read_align compares 32 words per pin at every shift and
  reports aligned, slipped by k, or no match; train_pin checks every strobe code with a window and takes the
  final strobe among the aligned ones. Typical, params_default, pin 3: aligned 0-13, slipped by 1 at 14-45, by 2 at
  47-63, no match at 46; strobe 0 taken.
- Near a UI boundary the bit decided is not the one the sampling instant names: with the trained h1 (22-23, about
  51 mV at the slicer) the DFE opens the next bit's eye at codes 14 and 15 (+232 and +248 ps from the pulse
  centre), where the model's eye of the labelled bit is closed (-30 and -54 mV at the checked VREF); the logic
  reads them slipped by 1. Eye.strobe_aligned and the statistical eye at the wrapped phase do not show that eye;
  the training follows the logic's reading.
- Codes read slipped by an even k (clke on an even bit, the word boundary a clock period off) were not used: the
  logic had no bit slip (see the next section).

## The trim's range (circuits/trim_dac.spice, benches/blocks/trim_port_tb.sp, benches/offset.tcl)
- The trim's reach was short at the fast corner. Cause: an LSB of ib/14, and a threshold shift per
  uA that is lowest at the fast corner and falls as a port's current grows (±33 to 42 mV at the slicer
  input, while the two-sign calibration needs |offset| + h1(10) on each side). Fix: LSB ib/7 by
  doubling each cell's units, with the unit and the reference unchanged. Reach 68 to 75 mV at the fast
  corner; the port stays 57 mV above the cells' knee with the full trim beside the full h1 at the slow
  corner.
- The trimmed offsets lean positive (mean +1.1 to +2.4 mV, up to 6.3 mV, where rounding alone
  allows about 1.6 mV). Cause: the calibration's decisions are read after 0s from a fresh operating
  point, and the trimmed thresholds come from searches with mixed histories. The +h1 slicers cross
  early in the first pass (crossing steps of 7 to 12.5 mV at the pad against 4.4 to 4.7 mV static).
  This is related to slicer_memory. Not fixed.
- The loaded side's integration node precharges only to 0.98 V (the other side 1.2 V) with 190 uA
  on one port at the slow corner (trim_port_tb). The reset PMOS xr1/xr2 are 3u. Nothing fails from it;
  it is one cause of the compressive shift per uA.

## Bit slip (rtl/gearbox.sv, rtl/regs.sv, benches/train_pin.py)
- The training took its final strobe only among the codes the logic read aligned (typical, model defaults: codes
  0 to 13, about 0.43 UI of the range), so it sampled off the eye's centre whenever the aligned window did not
  hold it. Fix: a bit slip per pin in the gearbox (0 to 15 bits: the checked word starts SLIP bits earlier in the
  deserialiser's stream; slip 0 adds no latency), set by the logic from its own check (CTRL.slip_apply: slip +=
  shift on the matched pins, once a check); offset calibration keeps the unslipped word (it tells the slicers
  apart by bit parity). Logic bench, case align: at a code one UI off and at one a clock period off, after the
  apply a second check reads shift 0 and PRBS7 counts no error; reversing the slip (slip - shift, or the word
  taken later) fails 10 checks (model, 2026-12-19).
- The final strobe is now the eye's centre among all codes with a window; best_aligned_row prefers a code whose
  eye is seen whole (a row outside the eye on both sides): without that, with every code a candidate, it took
  code 63, whose distance to the crossing (16) is only a bound at the range's end, over the whole eye's centre
  (29, 14). Typical, params_default, pin 3, 90 mm: strobe 29, slip 1 (was strobe 0); model margin at VREF 31
  68.2 mV (72.1 at code 0), 11.5 codes from the nearer horizontal edge of the model's map (9.5 at code 0).
- The transistor lane bench places the deserialiser's words by the clke edge's timing and required that edge to
  sample an even bit (lanecalc::word_bases): at a code slipped by an odd k, as the new pick is, it stopped with
  "an odd bit". Fix: the lane takes the pin's slip from the logic's codes (codes.json, through model/lanecmp.py)
  and requires the bit parity that the slip gives (odd slip: clke samples the odd bits), so a lane and a logic
  that disagree on which UI the strobe samples still fail.

## The taps bench in CI (benches/taps.tcl, 20 codes; make taps-full)
- h1's increments shrink with code. Slow corner, full sweep: 5.8 to 6.0 mV at 0-1, 4.9 to 5.5 at 1-2, about 4 to 4.9 up to code 4, and 2.4 to 4 elsewhere (LSB about 3 mV). The largest h1 step is 0-1 at every corner, not a carry. Cause: not checked; one candidate is the jk ports' PMOS-diode loads, whose incremental resistance falls as their current grows. Fix: none needed (5.97 against at most 8).
- Thresholds repeat only to about ±0.8 mV between sessions. CI's slow table against the first full sweep, on the 20 shared codes: up to 1.66 mV (PM of slicer 2 at code 61), tap values up to 0.91 mV. Two ±0.25 mV brackets allow 0.5. So a step figure is good to about ±1 mV. Cause: not found. Candidates: bias settling in a run's first tens of ns after the fresh operating point, the other phase's level, older decisions at this corner. Fix: open.
- A session's first code read h2 about 0.7 mV high in a full sweep in parts. Code 42: 51 clocks of coarse ramps. Fix: the warm-up code. After it, the step 41-42 reads 1.57 to 1.67 mV (was 2.10), still a little above its neighbours.
- ngspice's "Warning: singular matrix" at xh2.xc2.tail at a fresh operating point (slow, code 27), with dynamic gmin stepping then converging. The project's pipe treats the line as an error. Fix in the taps bench: one restart with the parks 1 mV lower. The `rshunt` line in the deck does not prevent it.
- A threshold also moves with its time in the run (2026-12-21, typical, dfe_core's extraction, the taps session of commit 3687f04 and the same with KLU). At code 8's MP run both sessions had the same decisions up to 7.8 ns; there, at -149.45 mV after 0s, slicer 0 decided 1 under Sparse 1.3 (threshold read -149.70 mV) and 0 under KLU, and under KLU 0 again at -148.95 and -148.45 mV at 8.8 and 9.8 ns, each after 0s (threshold read -148.20 mV): the threshold lay near -149.45 mV at 7.8 ns and above -148.45 mV two clocks later. In code 1's MP run slicers 0 and 2 decided 1 at -174.75 mV at 1.8 and 2.3 ns (after a 1, which lifts a threshold), and slicer 0 decided 0 there at 3.8 ns after 0s (threshold read -174.00 mV); the run's first, parked clock decided 1 15 mV below the ramp in several MP runs. So ramps that finish sooner or later move thresholds by up to 2 mV and figures by up to 0.5 mV (docs/attempts/ci-time.md, attempts 12 and 13). Cause: not established; a candidate is the bias lines settling from the operating point, where no slicer switches, to the clocked state. Fix: open (the repeat above stands).

## The model bench and a slow front end (scripts/modelbench.tcl; the circuit fault that a model row catches)
- A front end with a slow tail (gm_deg's divider capacitors at a tenth of their sides: a 160 MHz pole at the slow
  corner) closes the model's eye, but the model bench stops with no figure: its clocked decks read levels before
  the tail settles (the threshold session's h1 step 11.93 mV against the fit's 10 mV bound; deck K 6.38 mV from
  the static map against 3 mV). Fix tried on a copy (not installed): count a decision only when the summing
  nodes 20 ps before the edge lie within 3 mV of the static map, deck K held 6 ns and read from 3.5 ns; the
  product's figures unchanged, but the slipped copy then stopped on the slicers' memory (below).
- The slicers' memory against held levels. Cause: on a level held for several clocks a slicer's threshold follows
  its own last decisions by 2.5 mV or more at the slicer input (the SR latch's state-dependent load), so a 0.5 mV
  bracket meets "a 0 above a 1". Fix: searches on held levels must fix the decision history before each counted
  decision (as the taps bench does), or the memory must go (signoff/pending: slicer_memory).
- The summing nodes 20 ps before a clock edge lie up to 2.96 mV from the static map at the slow corner (0.43 mV
  typical, 0.93 mV fast) after the decisions flip (kickback and the h2 sign): the floor of any settle check on
  that node.

## The logic's h2 search (rtl/tap_train.sv, tests/logic/test_tap_rank.py)
- h2 search was noise-limited (logic bench, train_cal, pin 6: h2 4 against the model's best 1).
  - Cause: tap_train ranked each code by N, the passing VREF points, with one 16-bit word a point. h2's step
    (0.555 mV) is a fifth of a VREF step, and near its best the eye's height falls by only about 0.3 to 0.5 VREF
    code a code. An edge point passes or fails with the noise and with which 16 of the PRBS7's 127 bits its word
    holds. So N had plateaus several codes wide, and the middle of the first and last codes of the highest N
    moved with the noise. A change of the trim step, which changes how much noise earlier cases draw, was enough
    to tip one pin over.
  - Fix: for h2, four words at the points within two VREF codes of the previous code's edges (every point at the
    first code), and each code ranked by the mean of N over five codes (the window cut at the ends). h1 is
    unchanged.
  - Result (RTL on the model, typical): h2 within 1 code of the best on 24 of 24 pins over three seeds, against
    3 codes off with the old rule. Training takes about 10.8k cycles instead of 8.2k.
  - Rejected: the error total over the sweep as a tie-break. On the model its minimum lies near h2 code 10
    against a best of 1: beyond the edges it counts patterns and error propagation, not height.
  - The known-answer test of the ranking (tests/logic/test_tap_rank.py) first let a missing table through
    ($readmemh warns and leaves zeros): the bench now stops when its table does not open.

## The logic's tap pick: the longest run of best codes (rtl/tap_train.sv, 2026-12-20)
- The pick could fall off the best codes. Cause: the tap was the middle of the first and the last code with the
  highest rank; with best codes in separate runs that middle lies between them (test_tap_rank's 'noisy' h1
  profile: best codes 0 to 2 and 9 gave 4, not a best code). Fix: the middle of the longest run of consecutive
  best codes, (first + last) / 2 rounded down, the lowest of equal runs; two registers a pin more (the open
  run's first code and whether it is open). test_tap_rank has profiles with two and three runs of different
  lengths and one with two equal runs; it fails 10 of its 46 checks on the old RTL, 2 with ties going to the
  upper run, 12 with an even run's middle rounded up.
- Result: benches/train_pin.py (pin 3, 90 mm, seed 1) on the model bench's parameters of each corner gives the
  same codes with either rule (h1, h2, strobe, VREF, trims: typical 19, 6, 30, 32, all 0; slow 16, 5, 20, 32,
  all 0; fast 22, 9, 25, 32, all 0), and the logic bench the same figures (0 failures, scan_us 34.544,
  reset_unknowns 0; train_cal's h1 and h2 of every pin unchanged).

## One command at a time (rtl/regs.sv, 2026-12-20)
- Cause: each CTRL bit made its own go pulse, and only the starts were gated, by busy_any: one write of 0x27
  started tap training, calibration, margin scan and the alignment check together (the logic bench's regs case
  on the old regs.sv: all four engines busy after that write). relock and err_clear were not gated at all, and
  the code registers took writes under a running engine. busy_any also rose a cycle after the go pulse (align_go
  then scan_go on the next cycle started both) and was low in the cycle between tap training's end and the
  calibration it starts.
- Fix (rtl/regs.sv alone, the map's addresses unchanged): a CTRL write is one command, exactly one of bits [6:0]
  and no other bit, taken only when no engine runs; an engine runs from the cycle its start is taken (its go
  pulse) to the cycle its results load (busy_any, the go pulses, train_load, cal_load). relock, err_clear and
  writes of STROBE, VREF, H1, H2, TRIM, SLIP_LO/HI and CAL_H1 (the calibration's clamp, added beside it) are
  dropped while one runs. Anything not taken sets a
  sticky refused flag at ALIGN_STATUS[2] (STATUS's 16 bits are all used); reset and the next start taken clear
  it, as a start clears the done flags.
- Result: the logic bench's regs case has 270 checks (132 before; CTRL 0x27, 0x03, 0x18, 0 and an unused bit
  idle; train_go, scan_go, cal_go, relock, err_clear and one write of each code register during an alignment
  check; two starts on consecutive cycles; the same commands and writes idle), 0 failed; on the old regs.sv 73
  fail, with the busy term lacking the go pulses 47, with SLIP left writable 4. The other cases' figures are the
  same as before (failures 0, scan_us 34.544, reset_unknowns 0); run side by side, 168 CPU s against 153.
  With CAL_H1 among the code writes tested, the regs case has 283 checks, 0 failed (the logic bench, 2026-12-21).
  test_synth 24 passed, test_reset 7 passed. benches/train_pin.py (typ_1p20V_25C, pin 3, 90 mm, seed 1) writes
  the same codes.json as before, trace included: h1 19, h2 6, strobe 30, VREF 32, trims 0, slip 1 (it writes no
  code and gives no command while an engine runs).

## The equaliser core before the drawing (2026-12-20; schematic)
- Slicer memory, own part. Cause: the SR latch's pull-up PMOS (xsu, xsbu) had their gates on the regeneration
  nodes ap/an, so the load on those nodes followed the latch's state: a slicer's threshold after its own 1 lay
  +2.62 mV (typical) and +2.08 mV (slow) at the slicer input above that after a 0 (benches/blocks/
  dfe_core_memory.tcl, code 0). Fix: second inverters (from bp, bn) drive the pull-ups: -0.18 / 0.00 mV.
- Slicer memory, the other phase's part. Cause: when clke rises clko falls, so the other phase's slicers reset
  while this phase evaluates; in the slicer whose regeneration node was low, its integration node recharges
  through it (xm3) while the other side's does not, and that slicer's input pair puts a 4.7 mV differential
  kick on the shared summing nodes 60 to 80 ps after the edge (typical), its sign the other slicer's decision
  (+1.48 mV typical, +1.95 mV slow). Fix: the regeneration nodes' reset PMOS (xr3, xr4) 1.9u in place of 1.5u, so
  each regeneration node recharges at the pace of its integration node (-0.31 / -0.03 mV). The balance moves
  about -2.7 mV per um of xr3/xr4 (+1.04 mV at 1.5u, -3.05 mV at 3u) and is a ratio to xr1/xr2 (about 0.63 of
  their width): a change of either must rerun the memory bench. Tried and dropped: an ap-an equaliser PMOS
  (-1.58 mV), xpi-xni PMOS (+0.76 mV) or NMOS (+1.14 mV) equalisers, a tail-node precharge PMOS (+3.7 / +6.4 mV).
- The memory bench's own error: a pad level leaks about 2.6 % into the next sample at the slicer input (gm_deg's
  step response), 0.25 to 0.5 mV for a 10 mV prime, so a threshold after a 1 against after a 0 mixed level and
  decision. Fix: each prime is also moved by 2A with its decision kept, and that level part is subtracted.
- Open: with the h2 sign from unroll_mux (as dq_bit wires it) at the slow corner the own part is -2.13 mV
  (slicer 0; -0.70 mV slicer 2): the h2 DAC's sign changes about 335 ps after the edge, while a decision near the
  threshold still regenerates, and its driver kicks the summing nodes even at code 0. In benches/blocks/
  dfe_loop_tb.sp at slow with 5 mV beyond the picked threshold this costs 1 error in 32 bits (0 with the
  previous slicer, whose latch memory had the opposite sign); loop margin 233 ps (235 before). The same bench
  cannot test 1 mV: its pad steps of about 160 mV leave more than 1 mV of gm_deg's step response at the next
  sample (14 errors, every one a bit after a transition). signoff/pending: slicer_memory.
- The slicer's speed with the new latch drive (the memory bench, 5 mV beyond the threshold): 350 / 403 ps
  (q rising / falling) at slow against 329 / 378 ps for the previous latch in the same bench (+6.4 / +6.6 %);
  247 / 286 ps at typical.
- Port mirrors, the drain dependence. This kit's NMOS shift their threshold with the drain even when long (1.5
  times the current at 2 uA between 0.3 V and 1.0 V of drain at L 2u, 1.18 times at L 5u), so an NMOS diode and
  its copy on the integration node cannot match at any length; the PMOS are much flatter (about 2 % at L 2u over
  0.6 V). Two designs that matched the drains were tried; neither works in the clocked slicer (next notes,
  docs/attempts/port-mirrors.md). signoff/pending: port_mirror_ratio.
- A steered port mirror (sink to the integration node while the clock is high, to vdd while it is low). Cause
  of its failure: the node behind the steering switch sits at vdd - Vgs (0.48 V at slow with the full h1, about
  0.7 V with none) and joins the integration node through the switch once that node falls below it, 60 to
  100 ps into the evaluation: its charge flows in (158 uA into the node over the first 100 ps against 100 uA to
  be sunk), the full h1 moved the threshold only 18 to 23 mV, and the slicer was 48 % slower. A DC bench that
  holds the integration node cannot see it. Fix: none found; check any port mirror with the clocked bench
  benches/blocks/slicer_jk_thresh_tb.tcl (30 or more clocks a step where a design has cascode inner nodes).
- A port mirror whose reference's drain a loop holds near vdd (docs/attempts/port-mirrors.md, attempt 3). It met
  the clocked step target and every taps row, but on the whole bit's offset bench (slow) a parked decision came
  out 1. Cause: the loop pulls the sink's gate node up through a PMOS but down only through a 0.1 uA bleed into
  its 97 fF, so the integration node's kicks through the sink's gate-drain capacitance are rectified into a
  drift of about 1 mV a ns that follows the decisions (slicer 0's gate 0.382 to 0.391 V over 10 ns from the
  operating point). The block benches, which step the code with a fixed history, did not show it. Fix: not
  adopted; a gate node in a mirror must be driven both ways, and a mirror is judged on the offset bench too.
- A cascode on the integration node without steering. Cause of its failure: the integration node falls to 0 V
  every cycle and drags the cascode's inner node, which recovers at the copied current's pace: the full h1 moved
  the threshold 38.2 mV after 4 clocks and 51.2 mV after 30 (typical), still settling.
- The h1 DAC's MSB cascode in triode (32 mV of drain-source with the full h1 beside the full trim at slow).
  Cause: the steering switch (1.2 um for 49 uA) dropped 157 mV and the reference rppd put the cascode's source
  at 0.39 V. Fix: the h1 use's switches 8 times wider (tap_dac's fsw), tap_dac's reference rppd 17u (was 22u),
  trim_dac's switches twice as wide and its rppd 19u: 135 to 162 mV (tap_dac) and 126 to 139 mV (trim_dac) on
  every cascode (benches/blocks/trim_port_tb.sp). The port itself stays at 0.517 V: the mirror is unchanged.
- Precharge with the full port current: the loaded integration node peaks at 0.976 V at slow (vdd 1.14 V), the
  sink drawing the port current through the 3 um reset PMOS; the threshold moves only +0.37 / +0.92 mV at 45 /
  55 % clock duty against 50 % (slicer_jk_thresh_tb, slow, h1 at 63 beside the trim at -31 on one port). Not
  fixed (signoff/pending: slicer_precharge): the fixes tried (steering) are the mirrors' above.

## Cost of the lane and the logic bench (2026-12-20)
### Lane bench (benches/lane.tcl)
- Lane cost, two segments. Each of the two PRBS segments ran its own 16 UI preamble, 40 settling bits
  and 26-bit tail beside its 128 or 126 compared bits: 418 UI simulated for 254 compared bits. Fix: one
  segment of 40 settling bits and 254 compared bits (336 UI). Run side by side at the same codes (typical
  corner, 2026-12-20): segment 0 of two 511 CPU s (210 UI), the one segment 824 CPU s (336 UI), 2.45 CPU s
  a UI both; the PRBS part about 19 % less. The whole lane then took 1,196 CPU s, 4.70 a compared bit,
  on a lightly loaded machine (1,784 CPU s, 7.02 a bit, with 7 of 8 cores busy), every row held (0 errors
  in 254 bits, inner eye 181.94 mV, model error 5.70 %, 3.845 pJ/bit).
- CPU seconds on this shared machine follow its load by up to 1.5 times: the same PRBS deck took 1,180
  CPU s with 7 of 8 cores busy and 782 s with 3. Fix: costs compared only between runs made side by side.
- The PRBS decks kept every node and branch at every time point (no save): 1.05 GB per segment of
  210 UI. Fix: `save` of the vectors written; 158 MB for the one segment of 336 UI, the same CPU a UI.
- Strobe table. Each code ran from an operating point of its own, 16 ns a code (97 CPU s for 9 codes
  at the typical corner), and its reading, 12 periods after power-up, lay 0.4 to 0.6 ps (typical),
  0.3 to 1.9 ps (slow, code 63 the most) and 0.4 to 0.6 ps (fast) after the settled edge. Fix: one run
  steps the code (bench sources, 50 ps edges), each code read 5.5 ns after its change, 7 ns apart, the
  first at 21 ns, each reading checked against the edge a period before (within 0.05 ps at typical and
  slow, 0.17 ps at fast; the bench fails beyond 0.5 ps): 78 ns in all, 53 CPU s side by side with the
  old table's 97. The old fast-corner failure (code 48's operating point from code 40's last time point)
  cannot recur: the run has one operating point.

### Logic bench (tests/logic/, benches/logic.tcl, benches/rxloop.py)
- The cases asked the model for the same margin maps and best taps again after each reset (good_codes in
  four cases, the pass maps at the good codes in three; about a second each). Fix: a memo keyed by
  content (pin, parameter set, codes, offsets; lanecheck.Memo). The loop gave all eight pins new codes
  when any code changed (0.16 ms a pin); fix: only the pins whose own codes changed. The clocks were
  toggled by a Python task at each edge; fix: cocotb's C clock (impl "gpi"). Results identical to the
  last digit (cases, scan maps, the training's codes and trace); side by side 211 to 176 CPU s (the
  training 116 to 114).
- The planted fault's rerun ran all seven cases though its verdict was known after cal_fail. Fix: the
  cases run cheap ones first (regs, cal_fail, latency, prbs, align, train_cal, scan) and a failed case
  ends the run, the later cases reported not run (LOGIC_BENCH_ALL=1 runs them all): 222 to 36 CPU s, the
  fault still caught (4 failed checks in cal_fail).
- Icarus spent about 80 % of rx_byte's simulation time in read_align's
  `eq` (128 comparisons against rot(k), a function with a 16-step loop, at every change of din, that is
  every cycle, whether a check runs or not): 4,000 cycles of rx_byte alone with a scan running took
  17.6 CPU s, 3.3 s with read_align stubbed, 4.3 s with the rotations as a constant table (a localparam
  built from rot()). On a copy of the tree with that table, run side by side with the tree as it is, the
  logic bench took 113 CPU s against 189 and the training 68 s against 120, every result identical. Fix:
  rtl/read_align.sv holds the rotations as that constant (ROTS); the function is the same.

## The benches built from the product's netlist (benches/threshold.tcl, taps.tcl, offset.tcl, scripts/modelbench.tcl; 2026-12-20)
- One threshold meaning. The benches found thresholds three ways (bisections that counted every decision in
  the offset bench and the model bench's session, a ramp after 0s in the taps bench), and the taps and offset
  decks wired gm_deg, the DACs and dfe_core by hand with 10 fF in place of unroll_mux. Fix: one library
  (thr::finder_*, thr::measure) in which every counted decision follows a 0 of the slicer and of the other
  phase's measured slicer (a parked clock forces it where needed); the taps deck instantiates
  circuits/dq_eq.spice (the h2 sign from bench sources, the real unroll_mux as the slicers' load, de/do loaded
  by deser28's measured input, 3.6 fF: with the real deser28 held in reset no threshold moved by more than one
  0.5 mV step at h1 codes 0 and 63), the offset deck circuits/dq_bit.spice itself; both are wired from the
  subcircuit's own port list, and a port the bench does not know is an error.
- The taps bench's h1 range below a single-slicer deck's. Cause: the slicers share the summing nodes, and the
  other slicers' decisions and port currents kick them at the sampling instant. The old bench held slicers 1
  and 3 far away at code 63 on one fixed sign; in the product the -h1 partner flips its decision between the two
  h1 runs, which widens h1 by about 11 mV. h1 at code 63 at the pad, typical, netlist of 2026-12-19: the old
  bench's set-up 173.4 mV, the product's 181.65 mV; slicer 0 evaluating alone 169.4 mV, slicers 0 and 1 180.4
  mV, slicers 0 and 2 164.15 mV; a single-slicer deck with an ideal 500 ohm drive and gain 0.5, 187.65 mV (the
  real summing nodes take about 7 % off at the slicer input, not traced further; 100 fF more a summing node
  takes 1.8 % off); 20.5 uA of reference in place of 19.3 uA adds 3.4 %. At slow: the product 220.3, slicer 0
  alone 203.0, the single deck 222.2 mV. Fix: the bench measures the product's configuration. A single-slicer
  figure of 202.2 / 267.0 mV (typical / slow) from a deck that is not in the repository is not traced.
- The first h1 step with the product's one h1 sign read 6.05 / 7.05 mV (typical / slow) against 5.30 / 5.80
  mV with the partners held far: at code 0 both slicers of a phase sit at one threshold, so the partner's kick
  switches on between codes 0 and 1 (5.55 / 6.55 mV after the slicer and DAC changes of this date; the row's
  8 mV holds).
- A session hang on a numparam error. A deck whose subcircuit call passes a parameter that the netlist lacks
  (fsw=8 against an older tap_dac) makes `ngspice -p` ask "Run Spice anyway? y/n"; the session's own
  commands answered the prompt and it then hung until signoff's time-out. Also, ngs::pipe_open resolved a
  relative deck path after changing into the run folder, and ngspice's "No such file or directory" was not
  caught. Fix: the benches pass absolute paths. (The prompt itself is not yet caught as an error.)
- The offset bench's cost. On the whole DQ bit (about 3.3 CPU s a clock against 2.2 for the equaliser's deck),
  with every decision after a fixed history (parked clocks and discarded decisions) and the trimmed offsets at
  two h1 codes, a sample costs 744 CPU s at typical and 1,157 CPU s at slow (128 to 169 clocks of threshold
  runs and 9 to 12 calibration operating points), against 3 to 5.5 CPU minutes before; the calibration's
  passes take two decisions at the predicted crossing and step only on a miss. Open (signoff/pending: ci_time).
- The calibration's decision per step: the bench takes one decision a trim step where the logic takes the
  majority of 8 or more, and always the middle crossing case, so a trim may land half a step off (the trimmed
  offsets lean positive by up to about 3 mV).
- A fresh operating point that failed. In run H the offset bench's typical sample 8 stopped at 07:25: a
  calibration step's fresh operating point failed (dynamic and true gmin stepping, source stepping and
  ngspice's transient operating point all failed, "Transient op failed, timestep too small"), so that sample
  printed no figure; CI failed on it (exit 2). A retry with ten times the operating point's iterations and steps
  (commit e21496b) never ran: the pipe had stopped reading at the failed command's first error line, and the
  retry's first command read that command's last error line. Cause, found on the same sample (signoff sim
  offset --corner typ_1p20V_25C --samples 8, then that step's deck and controls alone, 2026-12-20): the deck's
  odd clock is high at time 0, so slicers 2 and 3 evaluate at the operating point; in the calibration mode (no
  input) with the trim at the crossing, the evaluating slicer's regeneration nodes sit near the balanced point,
  where Newton's steps do not settle. Tried: both clocks low at the operating point (that step then converged at
  the first dynamic gmin stepping, but the level map's operating points fell through to ngspice's transient
  operating point: every latch after the slicers undriven); a reset of the circuit before a retry (the same
  failure after ngspice's reset, replaying the session's commands); a nodeset of a decision 0 on slicers 2 and
  3 (the deck's first operating point failed). Fix: a nodeset of a decision 1 on slicers 2 and 3 (ap at 0 V, an
  at vdd), with which that step's operating point and the deck's first one converged at the first dynamic gmin
  stepping; the retry is removed (a failed operating point ends the bench).
- The model's front-end fit on dfe_core's extraction (by hand, a copy of signoff/lane.toml with the layout key,
  2026-12-20): the lane bench at typical ("no stable fit") and the model bench at fast (the summing pole at
  9,418 GHz, outside its bounds) stopped in it. Cause: the extraction's front end peaks less (|H| 0.537 at 2 GHz
  over 0.504 at 0.1 GHz, typical; the schematic's 0.574), and the fit's Sanathanan-Koerner iteration
  (model/fitbench.py, fit_rational) settles there on a first-order solution (no zero; the second pole's
  coefficient near 0 or below it) at every delay tried. Fix (2026-12-21): the fit is the least squares of the
  complex misfit over all five parameters (G, zero, pole pair, damping, delay; Levenberg-Marquardt, fit_lsq),
  started from the linear fit's best and a fixed grid of starts. On the two extraction runs' blocks
  (python3 -m model.fitbench, by hand): typical zero 1.48 GHz, pole pair 3.35 GHz, damping 1.21, misfit 1.61 %;
  fast 1.81 GHz, 3.83 GHz, 1.21, 1.85 %. On run K's schematic blocks the misfit fell (typical 2.10 % to
  1.92 %) and the model's conditioned eye at run K's codes moved by +0.5 to +0.9 mV (model.lanecmp on run K's
  streams, 2026-12-21). Test: tests/test_model_fitbench.py (the typical extraction's response in
  tests/cases/fe_ac_dfe_core_extracted_typ.txt, on which the linear fit alone fails at every delay).
- The same sample failed again in the landing CI run of commit 2b944e8 (2026-12-20, exit 2 after 6,256 s: the
  row offset_trimmed had 23 of its 24 samples): typical sample 8 stopped at another calibration step (slicers 1
  and 3, fval 0, at h1 sign 0) with "Transient op failed, timestep too small" (ngspice: "trouble with node
  iref"), the same four methods failing in turn. Replayed on copies (the bench by hand with that sample's seed,
  2026-12-20): on the schematic it stopped at that step after 617 CPU s; on dfe_core's extraction the same seed
  ran through (its devices draw their mismatch in another order). With both clocks low at the operating point
  (no slicer evaluating) the schematic's sample ran through (untrimmed 18.52 mV, trimmed 4.31 mV, 907 CPU s),
  but the extraction's stopped at another such step: the slicers were not the cause. That step's deck and
  controls alone (`op` in batch): dynamic and true gmin stepping, spice3 gmin stepping with 50 steps, source
  stepping with 50 steps, gmin 1e-10 and itl1 1,000 all failed, and ngspice's transient operating point at its
  defaults (100 ns steps for 10 us) had not ended after minutes; the transient operating point alone at 1 ns
  steps for 2 us (`optran 0 0 0 1n 2u 0`) converged, under `op` and under the bench's `tran`. Fix
  (benches/threshold.tcl, thr::first_stop): an operating point that fails so is taken once more by the
  transient operating point alone at those steps, ngspice's defaults set again after it (a second failure
  still ends the bench); the deck's clocks are as before. Its first replay stopped at the retry's first
  command: the pipe (scripts/ngspice.tcl) raised its error at the failed command's first error line and left
  the rest of that command's output, error lines among it, to the next command. The pipe now reads a failed
  command's output to its marker before it raises the first error line. Tests: tests/test_threshold.tcl (a
  failed operating point once: the same thresholds, the two commands in order; twice: fails; another error:
  fails at once), tests/test_ngspice_pipe.tcl (the pipe against a stand-in process: after a failed command the
  next one reads only its own output). With both, the sample ran through, its step's second try converging
  (untrimmed 18.54 mV, trimmed 4.31 mV, 961 CPU s; by hand, and the same in run K, .ci/run on commit 93b6353).
- benches/blocks/slicer_jk_thresh_tb.tcl read its SET argument only when given exactly three arguments, so a run
  with CYCLES (four arguments) ran the lin set whatever SET said (found running the mirror's third attempt,
  2026-12-20). Fix: SET is read whenever three or more arguments are given.

## The drawn block (dfe_core, layout/dfe_core.py; DRC and LVS by signoff run signoff/dfe_core.toml, 2026-12-20)
- DRC Cnt.g and Cnt.d (96): the gate contacts were wider than the 0.13 and 0.15 um poly fingers. Fix: the poly
  bar is widened by 0.07 um around each contact.
- DRC M4.c1 (8): only the first vss shield level of each channel was drawn, so a Metal4 track ended unshielded
  within the rule's reach. Fix: shields at every level.
- DRC M1.b (12): notches between the Metal1 rails and the ptap1/ntap1 metal. Fix: rails 0.64 um (NMOS rows) and
  0.94 um (PMOS rows) tall, so they hold the tap metal.
- DRC V1.b (8): two Via1 0.03 um apart on the supply straps. Fix: one via.
- DRC V3.a (6): Via3 of one net from the rows above and below overlapped. Fix: the script's placement check counts
  same-net vias as clashes too.
- DRC LU.a, NW.b1, NBL.d and floating wells in LVS: PMOS pushed outside the row's n-well. Fix: the n-well follows
  its row's devices.
- DRC M4.b (2): the MIM's via stack pad touched the next Metal4 track. Fix: a Metal5 stack and one Via4.
- DRC pSD.b (2) on the guard ring, pSD.b and EXTB.b (5) between the two rppd loads: too close. Fix: wider gaps.
- LVS, 21 NMOS against 19 and 22 PMOS against 20: the script drew a port mirror that the schematic no longer held.
  Fix: the script reads circuits/dfe_core_strongarm.spice and draws the cut it finds.
- LVS, clke, clko and vss shorted: the dummy feeds' Metal4 stubs in the gaps touched the full-width clock tracks.
  Fix: the stubs stop 0.4 um short.
- LVS refused the schematic's wire estimates (cw_* capacitors, ideal elements). Fix: they are gone from
  dfe_core's schematic; every bench of signoff/lane.toml simulates the extraction instead (layout key).
- Extraction, the first cut (no check failed): xpi / xni 15.85 / 14.13 fF, ap / an 22.35 / 21.53 fF, sump / sumn
  141 / 145 fF, and the clock coupled 0.12 fF to nbp against 0.55 fF to nbn. Cause: tracks with unequal
  neighbours, risers of one net only, unshielded tree tracks and a clock feed on one side. Fix: symmetric track
  neighbours, each riser run on to its twin's level, vss shields 0.71 um beside the tree, clock tracks across the
  whole slicer: xpi / xni 12.59 / 12.57 fF, ap / an 16.45 / 16.45 fF, sump / sumn 40.86 / 40.93 fF; the clock
  couples 0.31 fF to nbp and 0.41 fF to nbn (each slicer's clock feed is on its n side).
- The wire estimates of the schematic were far below the drawing: sump / sumn 16 fF estimated against 40.9 fF,
  clke / clko 12 against 64.4, xpi / xni 1 against 12.6, ap / an 1 against 16.5 (4.7 fF of it between ap and an,
  which a regenerating pair sees twice). The clocks' load: the DQ bit with the extraction takes 151.1 fF of
  charge a clock edge at the slow corner against 74.8 fF on the schematic (`tclsh benches/strobe.tcl clkload`
  on the lane bench's netlists, 2026-12-20), so the strobe bench's MIM equivalent (strobe::load, sized on the
  schematic) made the edges 20.7 ps early against it; it is resized when the lane takes the extraction.
- The first drawing's slicer is too slow. Cause: the channel style runs every net, ap, an, xpi and xni too, on a
  Metal4 track across the whole slicer (about 47 um), so the regeneration nodes carry 16.45 fF each and couple
  4.70 fF to each other. On the extraction, the offset bench at the slow corner (sample 2, 2026-12-20) read
  decisions 1 to 2 mV from the threshold still unresolved 470 ps after the clock edge (an - ap between -0.77 and
  +0.82 V, where a resolved one is 1.14 V) and a parked decision, 15 mV below the threshold, came out 1 (the SR
  latch keeps the last decision when ap and an do not separate before the reset). Fix: a second floorplan
  (each regeneration NMOS facing its PMOS across a 1.7 um gap that carries ap and an, the input pair directly
  under xm3/xm4, the reset PMOS and first inverters in the same columns, one clock track a slicer): ap / an 4.79
  / 4.81 fF (0.89 fF between them), xpi / xni 7.94 fF, clke / clko 29.5 fF, the block 8,503 um2 against 10,349.
  On its extraction the same offset sample at slow found all its thresholds (trimmed 4.34 mV). Left: ap/an and
  xpi/xni above the schematic's 1 fF; what remains of the ap-an coupling is each column's drain wire beside its
  gate stub (a vss shield between the tracks took 0.44 fF off the coupling but put 1.8 fF more on each to vss).
- The second floorplan draws xm1/xm2 as 2 fingers of 3 um and xr1/xr2 as 2 of 1.5 um, where the schematic
  had 3 of 2 um and 1 of 3 um; LVS compares the total width, so it passed. The schematic took the drawn
  finger counts (ng 2) for CI run J and gave them back (above, the h2 sign's kick): it keeps 3 x 2 um and 1 x
  3 um, with which its benches were run; the extraction carries the drawn ones. The input pair's islands A B | A B keep the slicer its own mirror image with A and B
  exchanged (each twin net the same wire), at the cost of a common centroid: the pair's centroids lie one
  finger pitch (1.71 um) apart, so a gradient along the row gives a systematic offset that the mismatch runs do
  not hold; the trim covers it.
- The h2 sign's kick (slicer_memory, own part at slow, -1.83 mV with the h2 sign from unroll_mux). Cause: in
  tap_dac the steering lines gp and gn couple through the switches' gate-drain overlap into outp only and outn
  only; unroll_mux drives dh2 through the weak heb/hob inverters and dh2b not, so after a 1 then a 0 gp falls
  245 to 281 ps and gn rises 282 to 328 ps after the edge, and sump - sumn took -4.1 to -4.75 mV at 296 to
  340 ps, while the slicer that had just sampled was still regenerating (|an - ap| reached 0.6 V only at 341
  to 357 ps; slow, code 0, probe decks). Fix: in tap_dac an NMOS dummy on each output with its gate on the
  opposite steering line (W half the switches' 2.55 um: its two overlaps match their one), so the kick is
  common mode (the differential at most 0.18 mV up to 340 ps): own part +0.075 / +0.050 mV at slow. Cost: 2 %
  settling after a sign edge at full code 47 ps longer (247 ps), 2 fF more on each output; the lane at slow 0
  errors in 254 bits (copies). Not adopted: in CI run J (with the dummies and the input pair's schematic at the
  drawn 2 x 3 um) the lane bench at the fast corner stopped in its model fit (the front end's rms misfit 3.28 %
  against the fit's sanity bound of 3 %; 2.40 % with neither, signoff sim model at fast on a copy); the two were
  not separated. Retiming the sign instead: no window was found at slow (the sampled slicer resolves until
  350 to 400 ps, and the DAC needs about 200 ps before the edge at 500 ps). A first form with the dummies at
  m = 0 in the h1 use left their internal nodes with no DC path (tap_dac_tb's operating point failed).
- CI run J (.ci/run on a fresh clone of commit 65653f7, 2026-12-20) stopped after 37 minutes by hand, when it
  had failed: the lane at the fast corner (the model fit above) and the offset bench's slow samples 1 and 3
  ("a parked decision (far below the threshold) was 1"; in run I every sample gave figures). Cause of the
  second (sample 1 replayed on copies): the untrimmed thresholds at h1 sign 0 start from sign 1 less twice the
  design h1, which at slow and with a sample's offset can lie more than the park (15 mV) above the threshold;
  when the first decision there does not count (the other phase's last was 1), the finder parks 15 mV lower,
  and a parked 1 was an error. With the inner 1 fF estimates back, or the finger counts and tap_dac as before,
  that sample passed the point, so the circuits only moved the start. Fix (benches/threshold.tcl): a parked 1
  means the threshold lies below the park: the finder goes down by its jump as for a start too high (six parked
  1s in a row, or a parked 1 below a threshold already found, are still errors); a run that never parks a 1 is
  unchanged.

## The calibration's h1 clamp (rtl/offset_cal.sv, rtl/regs.sv, benches/train_pin.py; 2026-12-20)
- Cause: after reset (MODE.cal_after_train = 1) offset_cal ran the two-sign calibration with h1 at the trained
  code, 16 to 22 on the model at the three corners and up to 28 in run E, where the transistors' trim cannot
  reach the slicer's offset plus h1 (cal_h1_range); only benches/train_pin.py held h1 at most at 10 in software,
  and the logic bench passed at the trained h1 because the model's trim is linear.
- Fix: a register CAL_H1 (0x58, H1_BITS bits, reset 10, the offset bench's calibration code off::h1cal); while
  offset_cal runs each pin's h1 output is min(H1 of the pin, CAL_H1), and the H1 registers are not written, so
  the outputs take the trained codes again at its end. The minimum rather than CAL_H1 itself: a pin trained
  below 10 is within reach as it is and is then trimmed at the h1 current in use. train_pin.py runs the logic's
  own order (CTRL.train_go, the calibration started by the logic) with no h1 written by software.
- Result: benches/logic.tcl failures = 0 (train_cal 129 checks; regs 135), reset_unknowns = 0,
  tests/logic/test_synth.tcl 24 passed. On copies of rtl/ the case train_cal fails 34 checks with the clamp
  taken out (h1 and, through the model's unequal h1 steps, every trim), 1 with CAL_H1 itself driven as h1
  (the pin below CAL_H1 in the second calibration) and 2 with the clamp left on the outputs after the
  calibration. train_pin.py (pin 3, 90 mm, seed 1) on the typical, slow
  and fast parameter sets gives the same codes as with the software clamp: h1 19 / 16 / 22, h2 6 / 5 / 9,
  strobe 30 / 20 / 25, VREF 32, trims 0, slip 1 / 2 / 2, 0 errors in 31,984 bits; the second scan's rows move by
  1 to 3 codes at their edges, since the calibration now starts a few cycles earlier and the model's noise
  falls on other words. Left: the trim found at h1 10 leaves the asymmetric part of h1 above 10 untrimmed in use
  ((h1 - 10)(step+ - step-) / 2 at the slicer input; about 4 mV at h1 32 on the logic bench's model), and the
  model does not saturate the trim (cal_h1_range).

## The clock and reset plan (rtl/gearbox.sv, rtl/rx_byte.sv, benches/rxloop_top.sv; 2026-12-21)
- Cause: rtl/gearbox.sv took the words on a clk250 that rx_byte shared with clk125 (clk125 = clk250 / 2, one
  source), while each pin's words come from its own deser28 on its own wclk (the delayed DQS divided by 4, its
  phase moved by the strobe's 614 to 1536 ps, the pin's route and the DQ bit's place); rst_n had no synchroniser
  and nothing released deser28's rstb.
- Fix: a read FIFO per pin inside gearbox (16 entries of 16 bits, written on wclk's falling edge, opposite the
  rising edge that launches q; Gray pointers through two flip-flops each way; the 8:16 pairing on the write side,
  the bit slip on the read side); the read side of all eight starts together when each holds 5 entries as it
  sees them. rx_byte: a reset synchroniser on clk125, deser_rstb (one flip-flop for the byte) released 3 cycles
  after it and held by MODE.rd_hold (MODE[3]), a write-side synchroniser per wclk cleared by a copy of it, the
  strobe output stepping one code a cycle towards the code asked for (at once while deser_rstb is 0), and RDPATH
  (0x59) with the read path's state and the FIFOs' sticky flags. margin_scan waits for the strobe to reach code
  0 before its first row (a state S_RAMP, its input strobe_at). The loop from a code to the checker's count is
  12 cycles (LAT_RESET; 4 before).
- Bench: benches/rxloop_top.sv, the simulation top of both RxLoop benches, holds a stand-in of the eight deser28
  (each wclk at its own skew, all moved by the strobe delay; a frequency offset and a phase wander settable;
  the loop's words or a counting pattern); the strobe writes wait for the output (RxLoop.write_strobe); the
  latency case measures the loop from cal_en's rise (a code applied in one step); the new case fifo.
- Result: `PDK=ihp-sg13g2 tclsh benches/logic.tcl` failures = 0, scan_us = 34.864, reset_unknowns = 0 (237 to
  299 CPU s over three runs on the shared machine; the listed miss spread_exact 1 of 17, pin 2 slicer 0); case
  fifo: no word lost, repeated or garbled in 10,400 words a pin at +250 and at -250 ppm with 300 ps of wander
  and unequal skews; at 0 ppm the read side sees 6 or 7 entries before each read, the write side 8 or 9 of 16
  before each write; at +-20,000 ppm the flags are set and lost (repeated) words found on every pin. On copies
  of rtl/: the write side on wclk's rising edge fails the case (every run's first word one word off), FIFO_START
  2 fails 1 (the fill seen at 0 ppm 3 to 4); the census of tests/logic/test_synth.tcl finds a rising-edge write
  side. Left: the crossings' constraints (docs/blocks.md) are not in a flow script and not checked by STA; a
  simulation shows no metastability, so a pointer that is not Gray-coded would pass the bench; the one-code
  strobe step is argued from the delay step, not simulated on dqs_dly and deser28.
- The calibration's reach (2026-12-21): the model took the trim as linear (31 x 3.18 = 98 mV at the typical
  corner), so no model or logic bench could fail a calibration that the transistors fail. Fix: the model bench
  measures the trim at full scale as well (+-31, the same ports as at +-8, the trim opposing h1 as at the
  calibration's crossings: 86.5 / 86.3 mV lowering / raising at the typical corner, 0.83 of the straight line;
  schematic, `signoff sim signoff/lane.toml model --corner typ_1p20V_25C`), and the model's trim follows the
  step to 8 values, then a straight line to that reach (model/frontend.py trim_shift_mv), in PinModel, the
  statistical eye, the calibrated trims and the logic bench's arithmetic; the logic bench's case cal_reach
  calibrates at h1 28 with one slicer needing a trim between the reach and 31 steps and finds exactly that slicer
  flagged. The calibration runs at min(trained h1, CAL_H1), reset 10 (rtl/offset_cal.sv). What stays: the trim
  found at h1 10 leaves the asymmetric part of h1 above code 10, (h1 - 10) (step+ - step-) / 2 at the slicer
  input, untrimmed in use; the offset bench's trimmed offsets at h1 28 carry it (offset_trimmed, met).
- The model against the lane on dfe_core's extraction at the fast corner (2026-12-21, by hand: signoff sim on a
  copy of signoff/lane.toml with the layout key): 0 errors in 254 bits, but model_error 19.53 % against the row's
  20 % (the model 209.9 mV at the sampling instant, the lane 175.6 mV). Read off the lane's own waveforms
  (prbs0/prbs.txt, the summing-node differential at each compared bit's instant less 57, 37 and 20 ps): the
  transistors' inner eye just before the clock edge is 171.7 to 177.6 mV at fast and 181.4 to 187.5 mV at
  typical, where the model puts 222.3 and 210.0 mV before the edge; run K's schematic at fast: 161.3 to 178.5 mV
  against the model's 222.0. So the model's eye before the edge is 13 % (typical) to 25 % (fast) too tall, and
  deck K's kickback scale (0.8748 at typical, 0.9447 at fast, static levels) brings it near the lane at typical
  only; the lane shows little kickback at the instant (its eye at the instant within 5 mV of that before the
  edge). Cause not established. Not compression in the front end: the dc sweep's slope (run K's blocks.json)
  lies within 1.5 % of its value at VREF out to +-100 mV at the slicer input at typical and fast. Found: the
  model's channel kept the specification's 40 ohm of termination, where the DQ bit's rppd termination, as the
  model bench's pad admittance fit reads it, is 35.42 ohm at fast, 39.84 at typical and 44.93 at slow (run K);
  the pad's swing follows the divider of the 34 ohm driver into it. Fix: the model's channel takes the fitted
  termination (odt_ohm; model/channel.py, Route z_odt). On the same blocks and codes (model.fitbench, then
  model.lanecmp on the runs' streams, 2026-12-21): model against the lane 8.98 / 4.53 / 8.64 % (typical / slow /
  fast) on run K's schematic runs against 8.82 / 9.98 / 17.21 %, and 0.64 / 10.64 % on the extraction's typical
  and fast runs against 0.84 / 19.53 %. The lane's configuration then takes dfe_core's extraction.
- The landing CI of commit 94d396e failed (exit 2 after 5,770 s) on tests/test_ngspice_pipe.tcl: the case "the
  process ending before the marker" met "error writing ...: broken pipe" when the stand-in process had ended
  before the command's lines were written, so scripts/ngspice.tcl raised the write's error in place of "ngspice
  ended". Fix (2026-12-21): a failed write is kept in the log and the output read to its end, so the error is
  "ngspice ended" either way; a case with the process ended for certain (300 ms later) fails on the old code.
- The logic's fault patch (tests/faults/offset_cal_no_timeout.patch) applied to offset_cal.sv with its sixteen
  decision units only with fuzz (its context named the old per-slicer arm flags). Fix: the patch made again
  against the present file; `git apply --check` takes it, and on a copy the logic bench's cal_fail case fails on
  it (4 checks, 2026-12-21).
- Three own tests failed once the default parameter set carried the trim's reach (2026-12-21, make tests): a
  fitted set kept the base set's reach where its blocks had none (now dropped: the reach belongs to the steps
  it was measured with), and two tests that state linear trim steps inherited the default reach (they now take
  the trim as linear explicitly); test_modelbench expected three threshold sets where there are four.

## The offset bench's deck without deser28 (benches/threshold.tcl kind front, benches/offset.tcl; 2026-12-21)
- The offset bench now runs dq_bit's own netlist with its deser28 instance replaced by deser28's measured input
  load (kit MIMs: de and do 3.71 fF, clke and clko 2.13 fF; deser28 alone measured 3.69 to 3.70 fF on de and do
  with its sampler open, 0.61 to 0.66 fF closed, 1.54 to 1.86 fF on the clocks, .ac at 1 GHz at the three
  corners). One whole pair of samples at each corner against the whole bit (dfe_core extracted, side by side,
  `signoff sim signoff/lane.toml offset --corner C --samples 2 -j 2`): the trims are the same in all six samples;
  at typical and fast every offset lies within 0.77 mV at the slicer input; at slow sample 2 the trimmed
  thresholds, at the same trims, moved by up to 7 mV at the pad: slicer 0's trimmed offset at h1 code 10 3.85
  against 2.07 mV, slicer 2's at code 28 2.76 against 4.07 mV (worst of the sample 4.04 against 4.58 mV; limit
  12). The select of the generator was not the cause (the whole bit with the smooth select gave the whole bit's
  figures to the last digit; the front deck with the PULSE select gave the front deck's). Cause not established.
  de and do are not only deser28's inputs: in unroll_mux each also sets the other phase's select mux (Xsmo,
  Xsme), whose output steers the h2 sign (dh2, dh2b), and at slow a near-threshold decision still regenerates
  while the h2 DAC's sign moves (signoff/pending slicer_memory), so the timing of de and do, which deser28's
  sampler loads by 0.6 or 3.7 fF with the clock, reaches a slicer's decision. The front deck's constant load is
  the larger of the two. Kept: the row's verdict and margin hold on both decks at every corner, and the deck
  costs 0.56 to 0.68 of the whole bit's a sample (docs/attempts/ci-time.md, attempt 7).
- With smooth clock edges as well (tanh edges of the same 50 % instants and 10-90 % times), the untrimmed
  thresholds moved by up to 5 mV at the pad at typical: the shape of the clock edge, not only its instant and
  slope, moves the slicers' thresholds (attempt 9); the clocks stay PULSE sources.
- A first run of the front deck with the smooth select stopped with "the transient stopped at 1.877e-08, before
  1.877e-08": ngspice's echo gives the time to 6 digits, and with fewer breakpoints a stop landed within that
  rounding of its time. Fix: thr::parse_stop allows 1e-5 of the stop's time (a test at 18.77 ns, and one that a
  stop 1 ps early still fails).
- KLU on the front deck met a singular matrix at an rppd's inner node in a level-map operating point at slow
  (attempt 8): the offset bench keeps ngspice's default solver.

## Before the drawing's second pass: the port mirror and the h2 remedy chosen (2026-12-21)
- The jk-port mirror: the present mirror (circuits/dfe_core_strongarm.spice: the PMOS diode at the port, its
  PMOS copy into an NMOS diode held by a MIM, a lone NMOS copy on the integration node) is kept for the drawn
  block. Reasons: every taps row is met with it over CI's code set at three corners (run L, 2026-12-21); the
  candidate of docs/attempts/port-mirrors.md attempt 3, which met the clocked step target, has a sink gate
  node pulled down only by a 0.1 uA bleed, which drifted about 1 mV a ns with the decisions and gave a parked
  decision 1 on the whole bit's offset bench at slow; a gate node must be driven both ways. Left: its DC
  ratio (signoff/pending port_mirror_ratio, three attempts) and the compression of h1 over its codes, which the
  model's h1 does not follow yet (the model bench fits h1 as a straight line from codes 0 and 5; signoff/pending
  model_h1_compression).
- The h2 sign's kick (slicer_memory): the remedy chosen is outside dfe_core, the neutralising NMOS dummies in
  tap_dac that made the kick common mode on a copy (the own part at slow +0.075 / +0.050 mV, the lane at slow 0
  errors in 254 bits; design notes above), to be taken after the drawing once the model bench's front-end fit
  at the fast corner holds its 3 % bound with them (it read 3.28 % with the dummies and the wider input pair
  together, CI run J). Per-phase summing nodes, which would change dfe_core and so the drawing, are not taken.

## The bench code's own tests (benches/, scripts/modelbench.tcl, tests/; 2026-12-21)
- The procs that compose the printed figures had no test: thr::gain, thr::op_at and thr::level_map (the
  pad-to-summing gain that scales every offset and memory figure: a doubled gain stayed inside its guard of 0.1
  to 2 V/V), off::main, lane::prbs, lane::prbs_measure, lane::received, taps::main, mb::blocks; mb::figures counted
  lines, not names. Planted slips there (a doubled gain or energy, code 28's offsets from code 10's thresholds,
  sumn - sump, a latency two bits off, the last taps step dropped) passed every own test. Fix: known-answer tests
  for each (tests/test_threshold_gain.tcl on an ideal deck in pipe mode, tests/test_lane_prbs.tcl on synthetic
  waveform tables, tests/test_taps_main.tcl and tests/test_offset_main.tcl on a stand-in ngspice,
  tests/stand_in_ngspice.tcl, that answers as a DQ bit with known thresholds, the benches run whole); mb::figures
  reads each of its two figures by name, once. The mutants run on a copy and what caught each:
  docs/attempts/bench-mutants.md.
- Two loops of tests/test_threshold.tcl (`while 1` around a finder that must fail) hung under a slip that took
  the finder's limit away, where they should fail. Fix: every finder loop in that file ends by a count.
- taps::verdicts and taps::report read signoff sim's verdict lines and failed on a row not met, and a test
  checked that parser on a made-up log: a wrapper of the sign-off command. Fix: both removed with the test;
  `make taps-full` copies each corner's signoff sim output as it printed it and the bench's table into
  docs/taps-full.md, and fails on signoff sim's own exit code.

## The slicers' four-bit history and the h2 tap in the loop (benches/blocks/dfe_core_memory.tcl; 2026-12-21)
Every figure here is from dfe_core's extraction (gm_deg, the DACs, bias_gen and unroll_mux as schematics), `signoff sim`
on a copy of signoff/lane.toml with the memory bench added (as `make memory` writes it), one run a corner, two
runs side by side; slicers 0 / 2, at the slicer input. Runs: the memory mode at commit d190bc1, the delivery mode
and the held-sign memory mode at a77a122; the probe decks are the memory mode's own deck with fixed levels.
- The memory bench left b[n-3] to chance. Cause: its frames of three slots (own prime, other prime, count) put the
  previous frame's count, a decision near the threshold, three bits before each count; in the loop b[n-3] is the
  h2 sign until the other phase's edge 0.5 ns before the count. Fix: frames of five, a prime for each of b[n-4]
  .. b[n-1] and then the count (odd, so the counts still alternate between the phases), and a third term, b[n-3]
  = 1 against 0s (in the loop the sign then changes before the count's edge), each with its level part.
- The bench as it stood stopped on the extraction at both corners (`measure mq1 ... out of interval`, its
  speed segment, commit ef3c05f). Cause: a slicer's q came later than the slot's stop, 470 ps after the edge.
  Fix: the clock to q is read after the next slot's stop (q up to 960 ps after the edge).
- The slicers' clock to q at 5 mV beyond the threshold, rising / falling: 591 / 683 ps at slow and 403 / 469 ps
  at typical (the memory mode), against 350 / 403 and 247 / 286 ps on the schematic (2026-12-20). Cause (a probe
  deck at slow, the even phase deciding 1 0 1 0, the odd phase 0): ap falls through vdd / 2 117 ps after the
  clock, bp 334 ps, sb 489 ps, q 595 ps; the drawn wiring of bp / bn (15.5 fF) and s / sb (19.7 fF, docs/blocks.md)
  hangs on the 1u / 0.5u inverters and the 1u SR drivers, which the schematic left unloaded. Not fixed here (the
  latch's drive or the drawing).
- Memory, the h2 sign from the loop, code 0: slow, own (b[n-2]) -1.178 / -1.203 mV, other phase (b[n-1]) -0.777 /
  -0.752, b[n-3] against b[n-2] +0.301 / +0.226; typical, own -0.331 / -0.331, other -0.992 / -0.992, b[n-3]
  +0.127 / +0.127 (level parts at most 0.40 mV, the other prime's; brackets +-0.05 mV at the pad). With the sign
  held at 1 (same bench, no `loop`): slow, own -0.276 / -0.276, other -0.702 / -0.702, b[n-3] +0.050 / +0.050;
  typical, own -0.076 / -0.076, other -1.044 / -1.095, b[n-3] 0.000 / 0.000. So the loop's sign adds about -0.9 mV
  to the own part at slow (the sign's kick, the cause found on the schematic: tap_dac's steering lines couple into
  one output each) and +0.25 to the b[n-3] part; the other phase's part (up to -1.1 mV at typical, -0.56 on the
  schematic) is the slicers' own, with the held sign as with the loop's, in line with the reset balance of the
  earlier note, whose nodes the extraction loads (ap / an 4.8 fF, xpi / xni 7.9 fF against 1 fF estimates; not
  probed here). signoff/pending: slicer_memory.
- The h2 tap in the loop (the delivery mode: half the threshold change between b[n-2] = 1 and 0 through
  unroll_mux, the other bits 0, against half the change between the held signs): slow, code 5 0.213 / 0.150 of
  2.820 / 2.883 mV (7.6 / 5.2 %), code 20 2.694 / 2.632 of 11.279 / 11.342 mV (23.9 / 23.2 %); typical, code 7
  3.375 / 3.375 of 3.706 / 3.769 mV (91.1 / 89.5 %), code 20 9.996 / 10.060 of 10.697 / 10.888 mV (93.5 / 92.4 %).
  Cause at slow: the sign that serves the edge of bit n + 2 is bit n's q, picked through unroll_mux's he, and dh2
  goes through heb and hb before its inverter; with q at about 590 ps that path has not switched when clke rises
  at the edge it serves and turns the h2 mux over to the other phase. In the probe deck at slow dh2 peaked at 0.20 V
  (vdd 1.14 V), and dh2b fell through vdd / 2 only 80 ps before the edge and rose again 123 ps after it; at
  typical dh2 rose 232 ps before the edge and fell 160 ps after it. Not fixed here (a faster latch, or the sign
  picked from an earlier node). signoff/pending: h2_loop_delivery.
- The loop deck's gain from its own operating points was wrong above code 0 (0.199 V/V at slow, code 5, and 0.900
  at typical, code 7, against 0.501 and 0.509 from the held deck; the first delivery runs). Cause: at the
  operating point the loop's h2 sign follows the slicers' and unroll_mux's DC latch states, which differed between
  the two points, and the h2 current moved sump - sumn with them. Fix: a loop session above code 0 takes the held
  deck's gain at the same code (mem::held_gain; the delivery mode runs the held session first). The delivery's
  ratio does not depend on the gain.
- The first CI run with the front deck in the model bench's decks as well (`.ci/run` on a fresh clone of commit
  40c2fc5, 2026-12-21) failed: at typical and fast the lane bench stopped on deck K ("ngspice failed on kick.sp":
  "Warning: singular matrix" at PSP noise nodes, n.xdq.xeq.xtr0.xc0.xmtg_n among them, under the model decks' KLU
  with noopiter), and a model bench at fast by hand then stopped in the threshold session at the same trim cell's
  noise node at every operating point, its retry too. The whole bit's decks had met none in run L. Cause not
  established (the front's MIM nodes change the matrix that KLU orders; not pursued). Fix: the model bench's decks keep the whole DQ bit;
  only the offset bench, which keeps ngspice's default solver, takes the front (docs/attempts/ci-time.md,
  attempt 7).

## The calibration input mode's common offset (run M, 2026-12-21)
- In the calibration input mode (cal_en = 1: gm_deg's two divider midpoints joined, the pad at VDDQ through the
  termination, no source on it) a slicer's zero is not exactly the normal mode's: the trimmed offsets, taken after
  the calibration in the normal mode, carry a part common to the four slicers. Over run M's 24 offset samples the
  32 trimmed offsets of a corner at h1 code 10 average +1.77 / +1.93 / +2.08 mV at the slicer input (typical /
  slow / fast; standard deviation 1.76 / 2.47 / 2.09 mV; at h1 code 28 +1.57 / +1.75 / +2.04 mV), against an
  untrimmed mean of -2.2 to -2.5 mV. Two sources are likely, neither measured apart here: the cal switch's
  on-resistance between the divider midpoints, and the VREF-side divider current through the VREF source's
  200 ohm, which a read sees and the calibration mode does not. The order of work absorbs the common part: the
  logic calibrates first and sets VREF afterwards, in its second margin scan (benches/train_pin.py, rtl/), and
  +2 mV at the slicer input is about 4 mV at the pad, under one VREF code of 5.4 mV. What it does not absorb is
  the slicer-to-slicer part (the standard deviation above), which the offset rows hold.
- scripts/modelbench.tcl's fit call lost the `@` of its `2>@1` in a merge (a text substitution over the merged
  files used `@` as a placeholder and deleted every `@` after it; commit e039f0d to 1d83338, so run M ran with it):
  `2>1` sent model/fitbench.py's standard error to a file named 1 in the project's root, so a failed fit's error
  no longer carried the fit's own message; the figures, read from its standard output, were not touched. Found
  reading the change again (2026-12-21). Fix: `2>@1` again, and a test of mb::fit on block results the fit
  rejects (its message must reach the error, and no file may appear in the working folder); the test fails on
  the slip.

## dfe_core's bias pin (2026-12-21)
- dfe_core had a port `ib` that ended in a diode-connected NMOS (xmb, 2u / 0.5u): nothing inside used it. It
  cost 20 uA from bias_gen's output ib_core (about 24 uW at typical, from the strobe path's vdd, so outside the
  DQ bit's measured supplies), a port of the drawn block, a wire through dq_eq and dq_bit and a device in the
  layout. Cause: an early cut planned a PMOS current source beside the summing loads; the loads alone set the
  summing common mode (0.98 V), so the source was never built and the pin stayed. Fix: the pin, the diode,
  bias_gen's ib_core output (its two PMOS) and every wire to it are gone; the specification's block table
  (dfe_core without a bias input, bias_gen without ib_core) now holds as written. The drawn block keeps its
  bottom vss rail and substrate taps; signoff run signoff/dfe_core.toml after `make layout` (2026-12-21): DRC,
  LVS, pex and the layout fault pass, area 8,503.4 um2 as before.

## The drawn block's own offset bench (benches/offset.tcl core, signoff/dfe_core.toml; 2026-12-21)
- The bench's first version took each pair's calibration as the lane's offset bench takes it (off::cal_pass: each
  slicer of the pair at its own predicted value, both decided at each step). At typical sample 1 (`signoff sim
  signoff/dfe_core.toml offset --corner typ_1p20V_25C --samples 2 -j 2`, that version, not committed) slicer 2
  got trim -3 where the logic's sweep gives -2, trimmed offset 5.56 against 1.52 mV. Cause: at trim -2 slicer 2
  lay within about a millivolt of its zero in the calibration mode, where its decision follows the other phase's
  last one 0.5 ns before (the slicers' memory, signoff/pending slicer_memory); that step had its partner, slicer 0,
  at its own crossing (trim 1, deciding 1), where the logic, which steps both at one value, has it at -2 deciding 0.
  The same sample by hand with another prediction of the trim's step gave -2. Fix: the core mode sweeps each pair
  as the logic does (off::cal_sweep: both at one trim value until one is done, which then holds its first value
  with decision 1); with it the trims were the same under both predictions (typical samples 1 and 2, by hand), and
  a test holds the sweep to a brute-force sweep from -31 on mock slicers whose decision follows their partner's
  (tests/test_offset_core.tcl). The lane's offset bench (benches/offset.tcl on the DQ bit's front) took each
  pass the same way, so it now sweeps as well (off::cal_pass is gone). Both ways side by side on the same eight
  mismatch samples at typical (`signoff sim signoff/lane.toml offset --corner typ_1p20V_25C --samples 8 -j 4`,
  dfe_core extracted, commit 289bf80 against its tree with the sweep, committed as 578b442, 2026-12-21): 2 of the 32 trims moved by one
  value (sample 6 slicer 2: -2 to -1; sample 7 slicer 0: -3 to -2), worst trimmed offset 5.531 against 5.597 mV
  (untrimmed 24.387 mV in both), calibration operating points 12 to 22 a sample against 9 to 15, user time of the
  eight samples 2,522 against 2,164 CPU s (+17 %, at a load of about 7).
- With h1 at code 0 the trimmed offset can exceed the untrimmed one: with no mismatch at typical -1.78 mV untrimmed,
  +2.80 mV trimmed (docs/blocks.md, the drawn block). Cause: with no h1 both passes of the logic find the same
  crossing, c = V - 1/2, always half a step from a code, and the logic rounds it half away from zero; so the trim
  lands half a step from the crossing's middle, on the code whose decision in the calibration mode was 0 for a
  crossing at or below zero, and the trim's first step is its largest (about 4.6 mV at the slicer input: the port
  mirrors' compression). Not a failure (every sample meets 12 mV, at most 6.23 mV); at the calibration's code 10
  the two crossings differ and their middle falls on a code as often as between two.

## MODE held while an engine runs (rtl/regs.sv, tests/logic/logic_bench.py; 2026-12-22)
- Cause: MODE took writes at any time, so `MODE.rd_hold` written during tap training (or a calibration, margin
  scan or alignment check) held deser_rstb low under the engine: the eight deserialisers and the read FIFOs in
  reset, the read side stopped, the engine counting errors on no words, and the FIFOs restarted when rd_hold
  went back to 0. On the old regs.sv the new regs case shows it: with MODE written on every cycle of a training
  deser_rstb stayed low for the whole run and the calibration never started (the write had also taken
  cal_after_train to 0).
- Fix (rtl/regs.sv alone, the map's addresses and fields unchanged): MODE joins the registers an engine's run
  holds. A MODE write while an engine runs (the same `running` as the code registers': busy_any, the go pulses,
  train_load, cal_load) is dropped whole (all four bits: cal_after_train is read at training's end, odt_en and
  wr_oe change the pad under the words the engine counts) and sets the refused flag. The flag is the map's one
  refused flag, ALIGN_STATUS[2], sticky (not clear-on-read): STATUS has no free bit, and a refused MODE write is
  one more write not taken, as a dropped code write is; reset and the next start taken clear it.
- Test: the regs case's last part (mode_held), with the stand-in's counting pattern in place of the model, so that
  every pin's words at the FIFO's output can be checked in order. MODE is written with every bit flipped (rd_hold
  1) on every cycle from the cycle after the start's write: through a short tap training (TRAIN_VLO/VHI 24 to 39)
  and the calibration it starts (CAL_TIMEOUT 64) until cal_done rises (3,218 cycles: the go pulse, the cycle
  between training and calibration, the trims' load), through an alignment check until its done flag rises (47
  cycles), and over the margin scan's first 64 cycles (its whole 4,400 cost 22 to 31 CPU s more in two trial runs
  at a load of about 17; the scan is left running at the case's end). Each: MODE, odt_en and wr_oe unchanged,
  deser_rstb never low, the read side never stopped, the flag set; every pin's words one a cycle, none lost,
  repeated or garbled. After the check's end an idle write of rd_hold is taken (deser_rstb 0, RDPATH stopped, the
  flag left at 0) and the read path restarts when it is written back. 322 checks in the regs case (283 before), 0
  failed. The same case on the old regs.sv: 22 failed; with MODE refused only on busy_any: 19 failed (the go
  pulse's cycle lets the write through); with the go pulses but not train_load and cal_load: 11 failed (the cycle
  between training and calibration lets it through: deser_rstb low for 139 cycles, 2,958 of 3,207 words recorded).
- Run: `signoff sim signoff/lane.toml logic -j 1` on commit 04d0cba, side by side with the same command on commit
  6f474e6 (2026-12-22, load about 8 to 13 on 8 cores): failures 0, reset_unknowns 0, scan_us 34.872 (the same as
  before), the listed miss spread_exact 0 of 14; the regs case 89.7 s of wall time against 59.4 s, the whole
  bench 577 CPU s against 526 (10.1 against 9.3 minutes). The planted fault (offset_cal_no_timeout) still
  applies and fails the bench, now already in the regs case: the calibration under the MODE writes, which the
  counting pattern lets end only by its time-out, never ends (11 failed, the later cases not run; 89.6 CPU s, the
  same command on a copy with the fault); cal_fail alone on that copy (LOGIC_BENCH_ONLY=cal_fail) fails 4 checks
  as before. `make tests`: 32 test files passed (test_synth 29 checks, test_reset 11).

## The model bench past its time-out on the slower machine (signoff/lane.toml; 2026-12-22)
- Cause: `minutes = 20` was set from runs on the faster kind of machine (6.4 to 8.7 minutes there). On the slower
  kind (AMD EPYC at 2.0 GHz, 8 MiB of L3), at a load of 10 to 14, the model bench at slow (commit 6e6ce7e) had
  finished its block simulations and was in its fit when signoff stopped it at 20 minutes; the same bench with a
  larger time-out took 15:57 at a load of 5 to 7. 6d7497b's CI on that kind lost its three lanes the same way (75
  minutes).
- Fix: every bench's time-out set to at least three times its wall time in run Q's CI on the slower kind (the lane
  180 minutes against 55.3, the model 60 against 14.7, the rest in signoff/lane.toml), and the configurations run
  one after the other so that no more simulations run than there are cores (docs/attempts/ci-time.md, attempt 22).
  The CI run of commit a14c986 on the same kind (2026-12-24) took 63.5, 45.2 and 22.4 minutes on the wall clock
  for the lane, taps and model benches, over a third of 180, 120 and 60: those time-outs are now 200, 140 and 70.
  The logic bench took 11.8, 13.8 and 16.0 minutes in three CI runs that day, over a third of 40: its time-out is now 60.

## A vector-fitted route not passive in its short sections (the lane's PRBS run; 2026-12-22)
- Cause: the route's stub, connector and branch sections are nearly lossless (their largest singular value within
  a few 1e-3 of 1 over the band); a vector fit of them with 50 pole pairs reached 1.027 at 0.54 GHz, and the
  residue perturbation did not bring it to 1. Fitted alone, the package and board missed the ladder's reflections
  by up to 0.13 at 10 GHz, and the lane's inner eye fell by 7.4 mV at typical.
- Fix: none adopted; the PRBS run keeps the ladder (docs/attempts/ci-time.md, attempt 23). The short sections hold
  most of the ladder's time points (about 120 a ns at a 20 ps step against 60 for a smooth route), so a passive fit
  of them is what a cheaper PRBS run would need.

## The slicer's aperture moved (benches/blocks/dfe_core_aperture_tb.sp; 2026-12-22)
- Seen: rerun on the present slicer (schematic, typical, commit 5215444), the aperture block bench gives 23 to 27 ps
  (falling) and 24 to 29 ps (rising) after the clock edge, about 26 ps; on 2026-12-19 it gave 30 to 35 and 38 to 43
  ps, whose middle (37 ps) the lane and the model bench still read the summing nodes at.
- Cause: not measured; the slicer's latch and reset changed on 2026-12-20. Not fixed: the instant is to be
  measured on dfe_core's extraction before it moves (signoff/pending: slicer_aperture).

## The training's strobe past its margin at slow (benches/train_pin.py, pick_half; 2026-12-22)
- Seen: the first run of the stretched training (train_pin on the model bench's parameter set at slow, pin 3 at 90
  mm, seed 1; the set's model bench gave the same eye as run Q's) put the strobe at code 25, +89.9 ps after the
  pulse centre, where the model's 1e-12 eye keeps less than its 106 ps margin on the right side (dev/train_study.py
  --case, model estimate); 0 errors in 31,984 bits on the model there.
- Cause: the rule asked the rows within 7 codes (170 ps) either side to share one open level, but at the contour a
  one-word point counts (4.3e-2) the eye's crossing rows 31 and 32 still passed 5 points (u 60 to 68 and 62 to 70),
  so the crossing looked open and every row qualified; the tallest, 25, lies 6.5 rows from the crossing.
- Fix: the rows within the margin must share a window of the specification's 50 mV inner eye at the slicer inputs
  (open_codes: 19 to 20 u codes at the three corners), which a crossing does not hold; on the same scans' rows the
  pick moves to 23 at slow and stays within a code at typical and fast (the runs after the fix: README, training).

## A fitted parameter set that described another (model/fitbench.py; 2026-12-22)
- Seen: the params.json that the model bench fitted at slow and at fast carried the base set's `_comment` ("typed
  by hand ... at the typical corner") and `_sources` (the typical corner's gain 0.5072 V/V among them), beside
  their own fitted figures.
- Cause: the fit starts from the base set (model/params_default.json) and overwrote the figures only.
- Fix: the fit writes its own comment (generated, by model/fitbench.py, at its corner) and its notes as the sources
  (tests/test_model_fitbench.py holds both).

## The stretched scan against the statistical contour (tests/logic/logic_bench.py, case stretch; 2026-12-22)
- Seen: the first runs of the case missed 7 of its checks against the model's map (1 point, 5 rows by 4 u codes,
  the best window 52 points against 50), while the rows equalled the rule on the counted words exactly.
- Cause: the map is the statistical eye's contour where a 16-bit word passes half the time with independent bits;
  at the eye's top and bottom, which only the stretched axis reaches, a PRBS7 word holds some of the channel's
  patterns and not others, so points up to two beyond the contour passed in 0.3 to 99.7 % of words (pin 0's word
  model, 300 sweeps a row). The unstretched scan's edges lay near the eye's crossings, where the contour holds.
- Fix: none in the logic; the exact check on the counted words gates the case and the map checks are a listed
  miss (stretch_map_edges; signoff/pending logic_stretch_map) until a reference from the words' own patterns is built.

## The lane's PRBS deck at h2 code 0 (dev/lane_codes.tcl; 2026-12-22)
- Seen: the lane's PRBS run with h1 0, h2 0 at strobe 37 (typical, run R's folder) ended with its data written
  but its log holding "singular matrix: check node xdq.xeq.xh2.xc3.tail" (six warnings in the operating point), so
  the deck's reader (scripts/ngspice.tcl) failed it; at strobe 38 with the same taps, and at h2 5, no warning.
- Cause (read from circuits/tap_dac_cell.spice, not simulated apart): at code 0 every h2 cell's code switch is
  off, so each cell's cascode drain `tail` hangs on the off cascode and the steering pair with only its 1.6 fF
  wire capacitor; the operating point's gmin steps found it singular. The lane never ran h2 at 0 before (the
  logic trained 4 to 9 in the runs the README records).
- Not fixed: a leak on the tail or the op's options would be the lever; the sign-off benches do not run the lane at
  h2 code 0 (the taps bench runs code 0 on its own deck without the warning).

## The strobe path sized for one DQ bit, not the byte (circuits/dqs_dly.spice, benches/strobe.tcl, benches/lane.tcl; 2026-12-23)
- Seen: one dqs_dly clocks the byte's eight DQ bits (docs/blocks.md), but its output inverters (N 6u / P 13.2u)
  were sized for 80 fF, and every bench loaded clke and clko with one bit: the lane bench with one dq_bit, the
  strobe bench and the lane's strobe table with one bit's MIM equivalent, the block bench with 60 fF; dqs_path's
  wire estimate was 30 fF, to one bit. With the byte on the clocks (the simulated bit and seven more as the same
  MIM, 240 fF of wire along the byte), the old output stage at slow: in a probe deck like the block bench's
  (2026-12-23) clke and clko swung only 0.24 to 0.87 V of 1.14 V, with 20-80 % edges of about 340 ps (typical:
  0.12 to 1.02 V, 369 ps); the lane bench at slow (`signoff sim signoff/lane.toml lane --corner slow_1p14V_105C`,
  the benches with the byte, the old circuit) stopped in its strobe table: code 8's clke edge moved 0.74 ps in a
  period (at most 0.5), so every lane row at slow had no figure. An earlier run of the lane's PRBS deck at slow
  with the same load on the old stage (one extracted bit, the seven as MIMs; codes h1 1, h2 7, strobe 39, VREF 31)
  gave no word: deser28's word clock stopped after its first edge, and none of the 254 bits came out.
- Cause: deser28 takes clke and clko as each flip-flop's complementary clock pair; with clke's high time cut
  short and clko late, the pair no longer holds and its Johnson divider stops.
- Fix: the benches load the clocks with the byte (strobe::byte_lines: seven MIMs of one bit's equivalent a clock
  beside the simulated bit; dqs_path's wire 240 fF), and dqs_dly ends each path in a three-stage tapered byte
  driver (N 4u / 12u / 40u, P 2.2 times), after the keeper-aligned pair e2/o2, whose sizes and the line's stay.
  Into the byte's 1.02 to 1.09 pF a clock its 20-80 % edges are 65 / 89 / 50 ps (typical / slow / fast, strobe
  bench), about what the old stage gave into one bit; both clocks swing 103 to 104 % of vdd (highest less lowest:
  a few tens of mV past each rail), clko rises 495 to 526 ps after clke. The strobe rows move by at most 0.13 ps
  of range and 0.17 ps of step. The strobe bench's new rows clock_swing (at least 95 %) and clock_half_period
  (clko within 30 ps of half a period after clke) fail on the old stage. With the new drivers the real bit and its
  MIM equivalent, seven more beside it, give the same clock edges within 0.19 ps (clkload, three corners), and
  the bit takes 116.9 fF of charge an edge at typical, as before.
- Cost: dqs_dly draws 5.1 to 6.0 mA at code 0 against 2.2 to 2.5 (the byte's clocks, 2 x 1.04 pF at 1 GHz, are
  about 3 mW of it at typical); the lane's read energy, which charges the whole strobe path to its one bit, is
  5.709 pJ/bit at typical against 3.920.
- Found beside it: the training's trim offset at slow. With the strobe table about 117 ps later, the training's
  measure of the trim offset's shift at slow came out 33 codes at magnitude 26 (31 x 32 / 38), one over the 32
  that the stretched axis allows, and the training failed (the model's own shift there is 32.8 codes: the trim's
  first eight steps are its largest, so the shift falls slower than the magnitude). Fix: benches/train_pin.py
  measures at most twice more, each at the magnitude in proportion (reduced_mag); at slow 25 gives 32 and 31.
