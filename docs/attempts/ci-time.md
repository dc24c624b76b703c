# CI's cost: attempts at 160 CPU minutes (schematic, 2026-12-20 to 21)

Target (the project's, for a two-core machine): `.ci/run` on a fresh clone at most 160 CPU minutes, so that the
drawn block's runs keep it under about 200 and a two-core machine finishes within CI's 120 minutes; each bench's
`minutes` holding on two cores; no check removed or loosened. The specification's aim is 30 minutes on the wall
clock (signoff/pending: ci_time).

## Where the time goes
`signoff run` on signoff/lane.toml runs, in its rows' order: the lane at three corners, pad_ac, the offset bench
24 times (8 mismatch samples at each of three corners, as the specification's rows ask), the taps bench at three
corners, the strobe bench, the model bench, the logic bench, then the two faults' reruns. The own tests (`make
tests`) come first.

What bounds each bench (schematic, one thread a run):
- Offset: a sample is the whole DQ bit's deck (about 1,300 PSP devices: the equaliser's 855 and deser28's 416),
  about 3.3 CPU s a 1 ns clock on a quiet machine; 130 to 175 clocks of threshold runs (run I) (24 thresholds: four
  slicers at two h1 signs, untrimmed at h1 10, trimmed at h1 10 and 28, each after a fixed history of 0s, two
  slicers of a phase one after the other) and 9 to 16 calibration steps (a fresh operating point and two clocks
  each, as the trim's code change kicks its bias for tens of ns), and 19 to 26 operating points in all. Floor
  with this method, an estimate: about 100 clocks and 20 operating points, about 400 CPU s a sample, 160 CPU
  minutes for the 24.
- Lane: one transistor run of the whole lane, 40 settling bits and 254 compared (782 CPU s at typical by hand on a
  lightly loaded machine), the model's block runs (299 CPU s) and the training in Icarus (112 CPU s): about 20 CPU
  minutes a corner quiet.
- Taps: 421 to 485 clocks of the equaliser's deck (2.2 to 3.7 CPU s a clock) over CI's 20 codes (replayed
  figures in docs/attempts/taps-cost.md): 18.7 and 26.3 CPU minutes at typical and slow by hand.
Their floors add to about 280 CPU minutes before the model, strobe, pad_ac and logic benches and the own tests.

## Attempt 1: the lane's one segment, the offset bench's predicted starts (commits 9d4339e, 712553a)
- Changed: one PRBS segment of the lane in place of two (the strobe table in one run); every offset threshold's
  ramp starts at its predicted threshold; a calibration pass takes two decisions at the predicted crossing and
  steps only on a miss; the logic bench runs its cheap cases first and stops at the first failure.
- Figures: the typical lane 1,196 CPU s by hand on a lightly loaded machine (3,418 before, two segments); in run H
  (`.ci/run` on commit 79a7658, 2026-12-20) the three lanes 122 CPU minutes and the offset bench 530 to 1,360 CPU s
  a sample on a machine loaded past its 8 cores; the whole run about 600 CPU minutes (estimated from its shares).
- Why it missed: commit 712553a itself put the offset bench on the whole DQ bit (3.3 against 2.2 CPU s a
  clock), every threshold after a fixed history, and the trimmed thresholds at two h1 codes: the bench grew from
  3 to 5.5 CPU minutes a sample to 12 to 19.

## Attempt 2: the offset bench with deser28 held in reset
- Tried on a copy (the offset bench by hand on typical sample 1, rstb = 0 in the bit deck, beside the bench as it
  is on the same machine at the same time, 2026-12-20): 741 CPU s against 803 (7.7 % less; both
  on a machine with about 8 processes on its 8 cores), the same figures to the last digit (untrimmed 18.852 mV,
  trimmed 3.238 mV) and the same 130 clocks of threshold runs: deser28's 416 devices are in the deck either way, and a
  quiet deserialiser saves little.
- Not adopted either way: in reset deser28's input is another load (0.63 fF with its sampler closed against 3.59
  fF open), and the logic reads the calibration's decisions through the running deserialiser.

## Attempt 3: a larger time step (tmax 40 ps in place of 20 ps, the threshold library)
- Tried on a copy (the offset bench by hand on typical sample 1, 2026-12-20): ngspice ended at the third fresh
  transient's first time step, with no error line (the session closed), as at 50 ps in docs/attempts/taps-cost.md;
  not usable. KLU failed before (the same record).

## Attempt 4: the wall clock's tail (2026-12-20)
- Seen in run I's folders (each run's start and end from its files' times): signoff starts the benches in the
  rows' order, so the three taps runs (29 to 33 minutes each) started 58 to 75 minutes in and were the only
  work left from 79 to 103 minutes (5 of the 8 cores idle), and the faults' reruns began only after them.
- Tried: the taps bench in two sessions side by side (`benches/taps.tcl ci --parts 2`; the cut between codes 32
  and 47, so that every step is taken within one session). Typical: 18.2 minutes on the wall clock against 29 to
  33, 33.2 CPU minutes (about 10 % more: the second session starts without the codes that its predictions build
  on), every row met. Slow: h2's smallest step -0.338 mV (55 to 56, in the second session), against 0.60 mV in
  run I's one session: the row h2_monotonic missed. Not adopted: h2's smallest true step is a few tenths of a mV,
  within the bench's resolution (each threshold +-0.25 mV), and a second session's cold start moved it below 0.
- Adopted: `make test` runs the own tests beside the sign-off (make -j2), and the sign-off's configurations
  side by side (the drawn block's DRC, LVS and extraction take seconds): the own tests' 5 minutes leave the
  wall clock's path. Run J (commit 65653f7, 2026-12-20), which would have measured it, was stopped after 37
  minutes when two rows had failed (design notes); the own tests had passed by then (23 of 23 files), and the
  drawn block's configuration ended SIGNOFF OPEN beside the lane's run.

## Attempt 5: KLU in the threshold decks, with the 1 Tohm shunts (2026-12-20)
- Tried on a copy (the offset bench by hand, typical sample 8, on dfe_core's extraction, `.option rshunt=1e12
  klu noopiter` as the lane's decks have it): the first operating point stopped with "singular matrix" at a PSP
  noise node (n.xdq.xeq.xcore.x157.nsg13_lv_pmos#NOI); not usable, as in the taps bench's attempt without the
  shunts (docs/attempts/taps-cost.md).

## Attempt 6: the offset bench's operating points straight to gmin stepping, gminfactor 100 (2026-12-21)
- Measured first (typical sample 1 by hand, ngspice's own `rusage all` at every restart, the process's CPU
  before and after each command): 886 CPU s, of which the 20 operating points 244 s (28 %; 18,637 Newton
  iterations, 266 to 2,808 each), the 140 clocks' transients 624 s (70 %; 51,663 iterations over 13,584 time
  points, 3.8 a point, 85 % of the run in device evaluation), the deck's load about 5 s; slow sample 1: the
  operating points 258 of 923 s. With ngspice's defaults (`optran 1 1 1 100n 10u 0`) the plain Newton try
  fails at most operating points of this deck, and the dynamic gmin stepping after it takes many iterations.
- Changed: the offset bench's session sets `optran 0 1 1 100n 10u 0` and `option gminfactor=100` (no plain
  try first, gmin a hundred times smaller a step); true gmin stepping, source stepping, the transient
  operating point and the bench's retry (`optran 0 0 0 1n 2u 0`) stay (benches/offset.tcl, thr::optran_default).
- Figures before and after, identical to the last digit: typical sample 1 untrimmed 19.365 mV, trimmed 3.281
  mV; slow sample 1 untrimmed 16.749 mV, trimmed 4.901 mV; offset_table.txt, offset_cal.txt and
  offset_ramps.txt identical, the clocks (140 and 156) and calibration steps (10 and 14) too. Typical sample 8
  ran through without its retry (18.526 and 4.308 mV; no run before it at the same time to compare with).
- Iterations: the operating points 18,637 to 5,414 at typical, 23,489 to 8,004 at slow; the transients'
  unchanged (51,663 to 51,671, 57,275 to 57,240).
- CPU: typical sample 1 side by side on a machine loaded past its 8 cores, 1,178 to 947 CPU s (-19.6 %); by
  the iteration counts about -19 % at typical and -18 % at slow. Adopted.
- Not usable: gminfactor 1000 (514 to 3,322 iterations, gmin stepping failing more often); a start from the
  last solution (`wrnodev` writes a nodeset file, and a nodeset needs the deck reloaded: 3.8 to 4.8 CPU s, more
  than an operating point now costs); no two successive operating points share codes and levels.
- What bounds it now: the transients, about 83 time points a ns (the stimulus's breakpoints, against 50 from
  tmax), which the method fixes.
- The same setting on the taps bench (a copy, `signoff sim signoff/lane.toml taps --corner slow_1p14V_105C`,
  2026-12-21): every figure the same as run K's, 1,772 CPU s against run K's 1,769 (its processes sampled):
  no saving there (its sessions take few fresh operating points); not adopted.
- On dfe_core's extraction (a copy with the layout key, typical sample 8 by hand, 2026-12-21): untrimmed 5.030
  mV, trimmed 4.611 mV, the same as with ngspice's defaults (2026-12-20), 1,136 CPU s against 1,325.

## Attempt 7: the offset bench on the DQ bit with deser28's input load in its place (2026-12-21)
- Changed: the offset bench's deck (thr::deck, kind front) is circuits/dq_bit.spice's own subcircuit with its
  one deser28 instance replaced by kit MIMs of deser28's measured input capacitance (de and do 3.71 fF, the
  larger of its two sampler states, 3.69 to 3.70 fF measured at the three corners; clke and clko 2.13 fF, the
  kit's least MIM, against 1.54 to 1.86 fF measured; .ac at 1 GHz of deser28 alone, rstb 1). 922 MOS devices
  against 1,338; the draws of mismatch of every other device are the same (deser28 was dq_bit's last line).
- Compared, each pair side by side (`signoff sim signoff/lane.toml offset --corner C --samples 2 -j 2`, dfe_core's
  extraction; the whole bit's deck on the tree of commit 3687f04 against the front deck with the select of
  attempt 10):
  - typical samples 1 and 2: the same trims and untrimmed offsets to the last digit; 9 of 32 trimmed
    thresholds one 1 mV step apart, trimmed offsets within 0.26 mV; worst trimmed 2.807 / 2.833 mV both;
  - slow samples 1 and 2: the same trims; sample 1 the same but one threshold a step apart; sample 2 untrimmed
    within a step, but trimmed thresholds at h1 code 10 and 28 up to 7 mV apart at the pad with the same trims:
    slicer 0's trimmed offset at h1 10 3.85 against 2.07 mV, slicer 2's at 28 2.76 against 4.07 mV at the slicer
    input; worst trimmed 4.04 against 4.58 mV (design notes);
  - fast samples 1 and 2: the same trims; offsets within 0.77 mV; worst trimmed 4.836 against 4.845 mV.
  - CPU of each pair: slow 691 against 1,233 s, fast 701 against 1,075 s.
- Adopted: the row's verdict holds either way with the same margin (worst trimmed 2.8 to 4.8 mV against 12 mV),
  and the deck costs 0.56 to 0.68 of the whole bit's.
- Tried in the model bench's threshold session and deck K as well (mb::fixture with the same front): at slow
  (`signoff sim signoff/lane.toml model --corner slow_1p14V_105C` side by side) the block simulations 196
  against 282 CPU s, the session's thresholds within 1.07 mV at the slicer input (one or two of its 2 mV
  generator steps), deck K's levels within 0.01 mV, the statistical eye 0.744 UI and 248.13 against 248.46 mV;
  but under the model decks' KLU with noopiter, deck K's operating point met "singular matrix" at PSP noise
  nodes at typical and fast (the first CI run of it, on commit 40c2fc5, 2026-12-21: two lanes gave no figure),
  and at fast the session's every operating point met it at one trim cell's noise node
  (n.xdq.xeq.xtr0.xc0.xmtg_n), the retry too. Not adopted there: the model decks keep the whole bit.

## Attempt 8: KLU in the offset bench's front deck (2026-12-21)
- Tried (`.option klu`, no noopiter): at typical samples 1 and 2 the same tables to the last digit, 615 against
  657 CPU s; at slow sample 2 an operating point of the level map (thr::op_at, not the first stop, which
  retries) stopped on "singular matrix" at an rppd's inner node (xtr0.xrb.nr1#i1). Not adopted; thr::klu stays
  0 for it.

## Attempt 9: smooth clock edges in the threshold decks (2026-12-21)
- Tried: the clocks and the generator's select as B sources of time with tanh(k sin) edges of the PULSE
  edges' 50 % instants and 10-90 % times (no breakpoints). A deck of 20.3 ns took 1,055 time points against
  1,745 (30.3 against 39.0 CPU s). On the offset bench (typical samples 1 and 2) the untrimmed thresholds moved
  by up to 5 mV at the pad and two trims by one value: the clock edge's shape moves the slicers' thresholds.
  Not adopted.

## Attempt 10: the generator's select alone as a smooth wave (2026-12-21)
- Changed (thr::select smooth, the offset bench): the select switches the pad's level 230 ps before the next
  sampling edge, with the clocks still PULSE sources. The 20.3 ns deck: 1,344 time points, 32.7 CPU s. On the
  offset bench at typical samples 1 and 2 side by side: the same trims; one of 48 thresholds a 1 mV step apart
  (sample 1) in one of two runs; 560 against 621 CPU s. Adopted for the offset bench.

## Attempt 11: bisection in place of the ramps (2026-12-21)
- Tried (a bisection finder on a 1 mV grid from the prediction, windows 32, 8 and 4 mV): each decision 1 costs
  a parked clock of its own phase and makes the other phase's next decision not count (the history rule), so a
  search that takes half 1s loses most of what its fewer decisions gain; typical sample 2 took more stops (386
  against about 300). Not adopted: the staged ramps climb through 0s and take one 1 a stage.

## Attempt 12: KLU in the taps bench's deck (2026-12-21, dfe_core's extraction)
- Changed on a copy: `.option klu` in the taps deck after the 1 Tohm shunts (a parameter the bench sets,
  thr::deck_options in benches/threshold.tcl; its default adds nothing), the operating points keeping ngspice's
  plain Newton try (no noopiter).
- Figures (`/usr/bin/time -v signoff sim signoff/lane.toml taps --corner typ_1p20V_25C`, the tree of commit
  3687f04 with and without the option, side by side on a machine loaded to about 6 by other runs): 855.8 against
  953.3 CPU s, 533 against 548 clocks, 1.61 against 1.74 CPU s a clock (-7.7 %). Every figure the same (h1 0.125 /
  174.28 / 5.30 / 2.05, h2 0.25 / 67.30 / 1.60 / 0.85 mV); 118 of the 120 thresholds the same, MP of slicer 0 at
  code 8 1.5 mV higher (-148.20 against -149.70 mV: at -149.45 mV the slicer decided 1 at 7.8 ns under Sparse 1.3
  and 0 under KLU, and its ramp went on to -147.95) and MP of slicer 2 at code 32 0.5 mV higher. No singular
  matrix in any of the six KLU sessions run here (typical three times, slow twice, fast once, 40 operating points
  each; all 40 went through dynamic gmin stepping, as under Sparse). The Sparse session repeated the baseline run
  before it (the same command, tree and corner) to the last digit. Adopted (benches/taps.tcl).

## Attempt 13: the taps bench's ramps placed closer (2026-12-21, dfe_core's extraction)
- Measured first: the floor of the method. The bench's loop replayed against mock slicers at the thresholds of
  a measured table (the header's memory: +5 mV after the slicer's own 1, +4 mV after the other phase's) with
  every prediction exact takes 300 clocks for CI's 20 codes (15 a code: a parked clock, three decisions and one
  repeated after the other phase's last 1, in each of three segments); the bench's predictions took 467 (typical
  table) and 471 (slow) on the same mock, 548 and 536 in the sessions themselves. Mean misses, both tables:
  PP 0.71 mV, PM 0.28 mV (PP less twice a superposed h2), MP 1.72 mV (PP less twice a superposed h1).
- Changed (benches/taps.tcl; the method unchanged: every threshold the bracket of a 0.5 mV ramp after 0s):
  MP from this code's PM and the slicer's offset at the code measured last (PM + MP = 2 offset: mean miss 0.69
  mV); the last superposition's residual also on a power of two's prediction; every ramp from a prediction 0.75
  mV below it (the dbl and guess kinds were 1.25 mV below), jumping 1 mV down from a 1 with no 0 below (the
  library's four steps, 2 mV, before); a session's first PP from 8 mV below its design guess (was 48 mV), its
  first MP a 2 mV stage from 6 mV below (was the coarse stages from 48 mV below). Replayed on the same mock
  with thresholds jittered +-0.25 mV (five seeds, both tables): 396 clocks a session against 469. Tried there
  and dropped: a parallelogram superposition with the least curvature product, with and without a fitted
  curvature (PP 0.87 to 0.95 mV, MP 1.99 to 2.28 mV); the residual scaled by the product (PP 0.72 to 1.41 mV);
  MP directly from its own series (1.15 mV), or from an offset fitted over the codes (0.72 mV); starts of 0.25,
  0.5 and 1.0 mV (403 to 453 clocks against 402 at 0.75 mV); jumps of 0.5 and 1.5 mV (418 and 433 against 418
  at 1 mV, before the start change).
- Figures with attempt 12's KLU (the same command at each corner, 2026-12-21; before: the tree of commit
  3687f04; every pair on the same machine at a load of 5 to 6, fast side by side, typical and slow 40 minutes
  apart), mV input-referred, h1 least / most / step / least step, h2 the same:

  | corner | clocks | CPU s | h1 | h2 |
  |---|---|---|---|---|
  | typ_1p20V_25C before | 548 | 953.6 | 0.125 / 174.28 / 5.30 / 2.05 | 0.25 / 67.30 / 1.60 / 0.85 |
  | typ_1p20V_25C after | 450 | 739.4 | 0.125 / 174.28 / 5.55 / 2.30 | 0.25 / 67.55 / 1.35 / 0.60 |
  | slow_1p14V_105C before | 536 | 906.7 | 0.375 / 222.78 / 6.55 / 3.05 | 0.25 / 72.80 / 1.60 / 0.85 |
  | slow_1p14V_105C after | 454 | 715.1 | 0.625 / 222.53 / 6.05 / 3.05 | 0.25 / 73.05 / 1.60 / 0.60 |
  | fast_1p26V_0C before | 522 | 984.8 | 0.375 / 166.28 / 5.55 / 2.05 | 0.25 / 62.30 / 1.35 / 0.60 |
  | fast_1p26V_0C after | 460 | 804.1 | 0.125 / 166.28 / 5.55 / 2.05 | 0.00 / 62.80 / 1.35 / 0.85 |

  Every taps row met at the three corners. The predictions alone (Sparse, typical, beside the run with KLU):
  461 clocks, 822.7 CPU s. Run again an hour later at a load of 1 to 5, the same figures to the last digit:
  623.8 CPU s (10.4 minutes) at slow, 786.7 (13.1) at typical: one session's CPU moves by about 10 % with the
  machine's state, either way.
- The bench's own repeat, for comparison: the bench before (commit 3687f04) with only its ramps' start moved
  from 0.75 to 1.0 mV below the predictions (slow, beside the fast runs): 0.375 / 222.65 / 6.925 / 2.925 and
  0.125 / 72.55 / 1.60 / 0.725 mV, the figures within 0.375 mV of the bench's, its tap values within 0.875 mV
  and its thresholds within 1.75 mV. The changes above moved a figure by 0.5 mV at most (h1's largest step at
  slow, 6.55 to 6.05, step 0-1 in both; h2 at code 63 at fast, 62.30 to 62.80), a tap value by 1.0 mV and a
  threshold by 2.0 mV at most (MP of slicer 2 at code 1, fast); KLU alone moved one by 1.5 mV at typical. h2's
  smallest step, the fragile row, read 0.60 mV at typical and slow after (0.85 before; 0.725 in the repeat;
  0.60 in run I's session). Adopted.

## Attempt 14: the strobe bench's 64 operating points and its saved vectors (2026-12-21)
- Measured first, on 8 codes of the sweep's deck by hand (ngspice -b, typical, decks of the operating points
  alone and of the reloads alone beside the sweep's): a code's operating point 217 Newton iterations of gmin
  stepping (about 0.3 CPU s), the `reset` that alterparam needs 0.41 CPU s (the deck's reload), the 7 ns
  transient about 4.3 CPU s (about 130 time points a ns at a 10 ps largest step): of the sweep's 64 codes the
  operating points are about 6 %, the reloads about 8 %, the transients the rest.
- A .nodeset of code 0's operating point (written by `wrnodev`, its `.ic` lines made `.nodeset`) with the plain
  Newton try back (no noopiter): 5 to 14 iterations an operating point (the 8 operating points 1.1 against
  2.4 CPU s), every delay the same to the last digit; the 8-code sweep 40.3 against 39.8 CPU s side by side
  (the saving, about 3 % of the bench, lost in the load's noise); not adopted (it needs a run before the sweep
  and a file between them). gminfactor 100: 330 iterations an operating point against 217; not adopted. KLU:
  every delay the same, 41.9 against 40.6 CPU s (one after the other), 581 iterations an operating point; not
  adopted. `alter` of the code's sources in place of alterparam and reset: delays 1.5 to 2.2 ps apart from the
  bench's and 73.6 against 40.6 CPU s; not usable.
- Adopted: `save v(clke)` (and v(sdt) in the settle runs) before each transient (ngspice kept every node of
  every code's run: 1.0 GB at the sweep's end). Side by side at typical (`signoff sim signoff/lane.toml strobe`,
  the tree of commit 3687f04 with and without it, a load of about 6): 338.9 against 345.2 CPU s, 104 MB against
  1,009 MB, the figures the same to the last digit (973.75 / 15.86 / 14.76 ps); at slow 326.7 CPU s (370.1
  before, not side by side), 1536.1 / 25.53 / 22.61 ps, the same as before; at fast 309.4 CPU s, 614.45 / 9.95 /
  9.38 ps, the same as before (420.4 CPU s, later, beside the lane bench). The bench was already under 8 CPU
  minutes a corner on this machine (about 6 under a load of 6): its cost is its 64 transients, which the method
  fixes.

## Attempt 15: the model bench's threshold session, each slicer's partner placed from it (2026-12-21)
- Measured first (`/usr/bin/time -v signoff sim signoff/lane.toml model --corner C`, the tree of commit
  3687f04): the session took 99 and 96 clocks of the whole DQ bit's deck at typical and slow, about 255 of the
  bench's 400 CPU s at typical (from its files' times; the strobe table 52 s, decks A and K 33 and 58 s side by
  side). Its ramps started from design values (h1 2.2 mV a code, the trim 3.3 mV a value, the full-scale trim
  0.8 of the straight line) with 8 mV stages at the generator: the misses, at the generator, -6 to -2 mV at code
  0, -5 to +7 at code 5, -19 to +13 with the trims at 8, -17 to +17 at full scale. The two slicers of a phase
  are taken one after the other, each from its own design prediction; replayed on mock slicers at the two
  runs' thresholds, 96 and 92 clocks.
- Tried (scripts/modelbench.tcl, mb::session_thresholds, commit 92db1b8, reverted in a7dd3ee; every threshold
  still the bracket of a ramp after 0s): two calls of thr::measure in each fresh transient, the slicer of each
  phase with the lower prediction first (the order one call took), then its partner placed from it: at code 0 at
  the first one's threshold (close ramp), at code 5 moved from its code-0 threshold by 0.91 times the first
  one's move the other way (the +h1 and -h1 steps, 2.098 and 2.302 mV a code at typical), with the trims by the
  first one's move from code 5, the other way (near ramps); the code-5 ramps of the first slicers near in
  place of medium; the operating points straight to dynamic gmin stepping at gminfactor 100 (attempt 6's
  setting; the deck already had noopiter). Replayed: 71 and 75 clocks. Also tried on the mock and dropped: the
  trim predictions scaled by the measured h1 step over its design value (70 and 73), a full-scale compression
  of 0.75 or 0.7 (70 / 72 and 68 / 77 against 71 / 75).
- Figures, side by side with the bench before (the same command, a load of about 5): typical 74 against 99
  clocks, 308.9 against 348.0 CPU s; slow 76 against 96 clocks, 271.7 against 309.6 CPU s (-11 and -12 %).
  stateye_width_ui 0.744 and stateye_height_mv 245.76 at typical, the same as before; at slow 0.744 and 248.50 mV
  against 248.46. The fit moved within the session's repeat: at slow the -h1 step 2.626 against 2.467 mV a code
  and the raising trim step 3.765 against 3.699 mV a value, where the bench before with only its code-5 ramps'
  start moved (h1's design value 2.5 in place of 2.2 mV a code, the same day) gave 2.607 and 3.832 with the same
  eye (0.744, 248.46 mV); in one session the four slicers' code-0 thresholds, alike in the circuit, lay up to
  1.07 mV apart at the slicer input (two brackets).
- Why it was not adopted: the lane bench runs the same model part. At typical (`signoff sim signoff/lane.toml
  lane --corner typ_1p20V_25C`, commit 89ce206) the logic, trained on the moved fit, chose h2 5 where the tree
  before chose 7 (h1 22, trims 1, VREF 33, strobe 29 alike), and the PRBS deck's operating point then failed
  under the bench's rules (design notes, lane bench); with gminfactor 100 in that deck the lane met every row at
  typical and slow (1,193 and 1,129 CPU s against 1,392 at typical the same day for the tree before, of which
  the model part 362 against 431), but at the fast corner the model session's own first operating point failed
  at gminfactor 100 (dynamic and true gmin stepping, singular matrix in trim_dac 0's cell 0, twice). A session
  whose thresholds move by its own repeat moves the lane's trained codes, and the lane's operating points are
  not robust to that yet; the session stays as it was until they are.

## Attempt 16: the benches' start order (2026-12-21)
- Tried: signoff/lane.toml's [[bench]] entries put longest-first (the lanes, taps, strobe, model and logic before
  the offset samples), so that no long run starts last. In the CI run on commit 40c2fc5 signoff still started
  the runs in the order of the locked rows (lane, pad_ac, the 24 offset samples, taps, strobe, model, logic; a
  configuration of three toy benches gave the same order whatever their entries' order): the taps, started
  27.5 minutes in, were the last long runs. Not kept (the entries are back in their order).

## Attempt 17: the drawn block's own offset bench (2026-12-21, dfe_core's extraction)
- Target (the project's): at most 150 CPU s a sample at typical on a quiet machine, at most 40 CPU minutes for the
  configuration in CI (24 samples if it ran 8 at each corner; signoff run holds its row at the typical corner, 8
  samples: the whole configuration took 443 CPU s with -j 4, 2026-12-21). Built on the deck kind core (dfe_core with gm_deg, the trim_dacs and bias_gen;
  about a third of the front deck's devices), h1 at code 0: 8 thresholds a sample against the lane bench's 24.
- Measured (`signoff sim signoff/dfe_core.toml offset --corner C --samples 8 -j 4`, commit 5ae6d01, a load of 4 to
  6): 512 / 490 / 503 CPU s for 8 samples at typical / slow / fast, 61 to 64 a sample; 56 to 68 clocks of threshold
  runs and 5 to 9 calibration operating points. Of typical sample 1's 61 CPU s (the bench run outside signoff on
  that sample's header and netlist, `/usr/bin/time -v`, each ngspice command timed by a wrapper; the bench's code
  of commit fb532eb, the same as 5ae6d01's): the 134 stops 49.5 s (0.74 s a clock), the 8 fresh transients with their operating points 8.6 s, the
  level map's and gain's 4 operating points 2.0 s. Without mismatch, 46 CPU s.
- KLU (`.option klu` in the deck, thr::deck_options; no noopiter): every figure, trim and threshold the same to the
  last digit; typical sample 1 58.2 against 61.1 CPU s (side by side), slow samples 1 and 2 56.6 / 59.8 against
  58.2 / 60.1 (all four side by side): -5, -2.7 and -0.5 %, within what the load moves a run. Not adopted: the saving
  is within the noise, and KLU met a singular matrix at slow on the front deck (attempt 8).
- A .nodeset of the mode's first solution: not tried; all of a sample's operating points together take about 15 %
  of it (above), so they bound what it could save.
- The logic's pass B (h1 sign 0) at h1 code 0: not simulated (the deck's controls are the same as in pass A: the h1
  sign drives only the h1 DACs, which the deck does not hold). Checked once, the bench's first version with pass B
  simulated (typical sample 2, outside signoff, on a copy): the same first values in both passes, 8 against 4 calibration operating
  points, 61.5 against 52.4 CPU s.
- The prediction of the trim's step at h1 code 0 (off::trim_guess_core, 7.5 mV at the pad a value, against the lane
  bench's 6.0 at code 10): 6.6 to 8.6 mV a value measured over the first 1 to 4 values (typical samples 1 and 2);
  with the logic's sweep (design notes) both predictions gave the same trims; the trimmed thresholds moved by one
  1 mV ramp step at the pad (0.25 mV at the slicer input) with the prediction, as a threshold moves with its time
  in the run. Kept at 7.5: one calibration operating point fewer at typical samples 1 and 2 (6 against 7; 58.3
  and 59.2 against 60.3 and 60.8 CPU s, side by side).
- Not tried, as the bench is within both targets at this load (about 25 CPU minutes for 24 samples): the
  second slicer of a phase placed from the first one's threshold (attempt 15's idea); the quiet-machine figure was
  not measured (another run shared the machine throughout).

## Attempt 18: the model session's h1 codes (2026-12-21, dfe_core's extraction)
- The model's first tap became a table over the session's h1 codes (README, the model's first tap). Each code
  is one set of the four slicers from a fresh operating point, about 23 to 26 clocks with the medium ramps
  (the session's own thresholds at every code, dev/h1_curve.tcl, typical: 1,586 clocks for 65 sets, 3,803 CPU s
  in two parts side by side). The sets weighed against that curve, the worst error of the linear table over
  codes 5 to 30 (+h1 / -h1): 0, 5, 63 (one set more than before): 2.39 / 2.41 mV; 0, 5, 16, 63 (two):
  0.68 / 0.82 mV; 0, 1, 4, 16, 63 (three): 0.65 / 0.82 mV, its code 1 changing nothing there; 0, 5, 12, 24, 63
  (three): 0.37 / 0.54 mV. Adopted: 0, 5, 16, 63 (its code 5 keeps the trims where they were); the errors of
  the sets with more codes lie within the curve's own repeat (slicers 0 and 2 differ by up to 1 mV at a code).
  Measured cost, the model bench before and after side by side at typical: 99 and 149 clocks, 355 and 511 CPU s
  for the bench; at fast 97 and 137 clocks; at slow 148 clocks after; the lane at typical 1,220 and 1,317 CPU s
  (its model part 337 and 448), one after the other. Not tried: near ramps (about half the clocks of a
  medium one) at codes 16 and 63: their predictions (the change at the code before, scaled by the design curve)
  missed each pair's mean by -0.8 to +1.5 mV at typical, and a near ramp that starts above its threshold
  costs a jump.

## The extraction's cost (2026-12-20)
The lane's benches on dfe_core's extraction (a copy of signoff/lane.toml with the layout key): the offset bench's
typical sample 8 took 1,325 CPU s for 156 clocks of threshold runs and 12 calibration operating points; the
schematic's, 907 CPU s for 138 and 10 (both by hand, about six runs on the 8 cores): 7.9 against 6.1 CPU s a
clock or operating point, 1.29 times. With the lane and taps benches alike (the strobe, pad_ac and logic benches
do not hold dfe_core), CI would take about 880 CPU minutes against run I's 693, past 120 minutes on the wall
clock even on 8 cores (run I: 107). So signoff/lane.toml kept dfe_core's schematic until CI's cost fell;
attempt 6 (about 20 % off the offset bench's sample, 2026-12-21) about pays for the offset bench's 1.29, the lane
and taps benches on the extraction cost about what they do on the schematic (the lane at typical 2,241 CPU s
against 2,214 to 2,301; the taps at slow 1,705 CPU s), and signoff/lane.toml now has dfe_core's layout key.

## What follows
CI measured in run I (`/usr/bin/time -v bash .ci/run` on a fresh clone of commit 4f407a7, 8 cores, 2026-12-20):
693 CPU minutes and 107 minutes on the wall clock; the offset bench 441 CPU minutes (17 to 20 a sample), the lanes
105, taps 90, strobe 34, the rest about 25 (README). The fix of that commit (a nodeset on the slicers that evaluate
at the operating point) was for a failure, not for cost: at typical the operating points that fell through dynamic
gmin stepping were 1 to 9 a sample in run I against 2 to 5 in a run of the same 8 samples before it. The
floors above show that 160 CPU minutes is out of reach while the offset rows run 24 samples of the whole DQ
bit's transistors with every threshold after a fixed history, and the lane and taps rows run at three corners; the row stays in signoff/pending (ci_time) with the measured figure.

## Run O: CI with both configurations (2026-12-21)
- `/usr/bin/time -v bash .ci/run` on a fresh clone of commit 13673af, empty HOME, 8 cores, nothing else running:
  49:17 on the wall clock, 345 CPU minutes, exit 0. The drawn block's configuration (its offset bench at typical, 8
  samples, 13.6 CPU minutes) ended 4.2 minutes in; the lane's 49.3 minutes in. The bench shares are in the README.
- The tail: the taps (13.8 to 14.2 minutes a corner) start 30 to 34 minutes in, after the lanes (28.5 to 30.3
  minutes), since signoff starts runs in the locked rows' order (attempt 16). With the same CPU the run could not
  end before about 43 minutes (345 CPU minutes over 8 cores), so the order costs at most about 6 minutes here.

## 2026-12-22: CI on the slower machine (issue "CI that lands on a slower machine")
The machine of these runs: 8 cores, AMD EPYC at 2.0 GHz, 8 MiB of L3 shared by the 8 cores, the kind on which
commit 6d7497b's CI took 129 minutes and 784 CPU minutes (its lanes timed out). Its speed by one reference:
`/usr/bin/time -v signoff sim signoff/lane.toml taps --corner typ_1p20V_25C` on a clone of commit 6d7497b took 1,696
CPU s (28.3 CPU minutes) and 28:13 on the wall clock (2026-12-22; alone for its first 10 minutes, then beside
other runs at a load of up to 12), against 12.4 CPU minutes in run P's CI: 2.28 times. Its figures were run P's to
the last digit (h1 0.125 / 174.28 / 5.55 / 2.30, h2 0.25 / 67.30 / 1.60 / 0.85 mV). Target: CI's CPU at most half of
6d7497b's on this kind (about 392 CPU minutes) and at most 60 minutes on the wall clock.

### Attempt 19: the model part's strobe table and deck K beside deck A and the threshold session
- Changed (scripts/modelbench.tcl mb::blocks, benches/lane.tcl lane::model_part): deck K and the lane's strobe table
  start first and run beside deck A and then the threshold session, which needs only deck A's static map; they are
  waited for after it (ngs::stop ends them if the session fails). Before, the strobe table ran alone, then decks A
  and K side by side, then the session. The same decks and the same figures; at most three ngspice at once for
  the first minutes of a lane or model run.
- A wall-clock lever, not a CPU one: the model bench at slow (`signoff sim signoff/lane.toml model --corner
  slow_1p14V_105C -j 1`, commit 6e6ce7e) gave the figures of run P to the last digit (0.744 UI, 248.459 mV; the
  session's h1 table +h1 11.940, 32.245, 109.359 and -h1 13.275, 33.336, 111.896 mV, as in the README) in 15:57 on
  the wall clock and 1,202 CPU s at a load of 5 to 7. Adopted.

### Attempt 20: the threshold session on the front deck (the DQ bit with deser28's input load in its place)
- Changed (scripts/modelbench.tcl, mb::session_bit front): the session's DQ bit is the offset bench's front deck
  (thr::front_lines: dq_bit with its deser28 instance replaced by kit MIMs of deser28's measured input load; deser28
  is held in reset in this session, two stages past the slicers), 922 MOS devices against 1,338, under Sparse 1.3
  (under KLU the front deck's operating points met a singular matrix at a trim cell's noise node at the fast corner:
  attempt 7). Decks A and K keep the whole bit.
- Measured at slow, the two trees (commit 6e6ce7e and the change on it) one after the other, `signoff sim
  signoff/lane.toml model --corner slow_1p14V_105C -j 1` (2026-12-22):

  | | whole bit, KLU (load 5 to 7) | front deck, Sparse (load 10 to 14) |
  |---|---|---|
  | session clocks; CPU s | 148; 876 | 151; 676 |
  | model part; the bench's CPU s | 1,193; 1,202 | 988; 995 |
  | +h1 at codes 5, 16, 63 (mV at the slicer input) | 11.940, 32.245, 109.359 | 12.206, 32.940, 109.754 |
  | -h1 at codes 5, 16, 63 | 13.275, 33.336, 111.896 | 13.008, 33.173, 111.907 |
  | thresholds at code 0 | -0.533, -1.598, -1.598, -1.598 | -1.065, -1.598, -1.598, -1.598 |
  | trim step lower / raise (mV a value) | 3.8664 / 3.8318 | 3.8664 / 3.6988 |
  | statistical eye (model) | 0.744 UI, 248.459 mV | 0.744 UI, 248.459 mV |

  The session's thresholds moved by at most 0.70 mV at the slicer input (1.4 of its 0.5 mV brackets), within its
  own repeat (the four slicers' code-0 thresholds, alike in the circuit, lie up to 1.07 mV apart in one session;
  attempt 7 saw 1.07 mV between the two decks at slow); the eye did not move. CPU: the session -23 %, the bench
  -17 %, on a more loaded machine (so the saving is if anything larger). Adopted for the model bench; the lane
  runs the same model part, whose fit moves by the same amounts: its trained codes and the PRBS run at the three
  corners are in attempt 21 below.

### Attempt 21: the lane at the three corners with attempts 19 and 20
- Run: `/usr/bin/time -v signoff sim signoff/lane.toml lane --corner C -j 1` at the three corners side by side on a
  clone of commit fe3e664 (its time-out raised for the run), 2026-12-22, a load of 7 to 9 (other runs beside).
- The logic's codes are run P's but one: slow slicer 0's trim (0, 1) against (0, 0), the session's code-0
  threshold of slicer 0 having moved 0.53 mV (attempt 20). typical h1 32, h2 6, trims (0, 1) x 4, VREF 33, strobe 29;
  slow 23, 6, (0, 1) x 4, 31, 20; fast 35, 6, (0, 1) x 4, 36, 25.
- Figures (transistors, dfe_core extracted), typical / slow / fast: 0 errors in 254 bits at each; inner eye 181.98 /
  193.03 / 176.02 mV (run P 181.98 / 193.01 / 176.02); model error 0.53 / 1.18 / 10.02 % (0.53 / 1.19 / 10.02); read
  energy 4.085 / 3.438 / 4.490 pJ/bit (4.085 / 3.434 / 4.490). Attempt 20 adopted for the lane too.
- Cost on this machine (the lane's own lines; CPU s): model part 1,095 / 1,068 / 1,074 (the session 739 / 743 / 711),
  training 178 / 212 / 209, the PRBS run 1,949 / 1,880 / 2,050; the lane 3,224 / 3,162 / 3,336 CPU s and 51.7 / 51.1 /
  53.8 minutes on the wall clock. The PRBS run is 60 % of a lane and the lane alone is near CI's 60-minute target
  here: the lane's wall time is the next lever (the channel, attempt 23 below).

### Attempt 22: the two configurations one after the other
- Changed (Makefile, `make signoff`): `signoff run` on signoff/dfe_core.toml, then on signoff/lane.toml, each with
  every core, in place of both side by side (which ran 17 to 19 processes on 8 cores in 6d7497b's CI on this kind,
  each ngspice at 43 % of a core, and let the lanes hit their 75-minute time-out); the own tests still run beside
  the first. A configuration not in the Makefile's list fails the target.
- Weighed first on a model of the run (processor sharing over 8 cores, the benches' measured costs, 8 % lost to
  each process over the cores): one after the other, the drawn block's first, came within a minute or two of side
  by side and of every split of signoff's -j tried (6 and 2, 7 and 1), as the run's wall time is its CPU over the
  cores; it keeps the processes at the cores' number.
- Run Q (below): the drawn block's configuration ended 10.0 minutes in, the lane's started then; `uptime` read a load
  of 8.0 to 8.2 through the lane's configuration (dev/ci_cpu.py's samples once saw 16 processes runnable, the
  lanes' model parts starting three ngspice each). Adopted.

### Attempt 23: a vector-fitted channel in the lane's PRBS run, and its largest step at 20 ps (2026-12-22)
The lane's PRBS run (one ngspice transient of the DQ bit and the strobe path, 170 ns) is about two thirds of
the lane's CPU, at 131 time points a ns against 80 in the offset deck. Tried: the RLGC ladders
(channel/route_dq.spice, channel/route_dqs.spice) replaced by vector-fitted macromodels with the delay as a
lossless T line, and separately the PRBS deck's largest step at 20 ps in place of 10 ps. Neither is adopted.

What was tried (on a copy of the project; not kept, as it is not adopted: a generator channel/fit_channel.py with
its outputs route_dq_fit.spice and route_dqs_fit.spice, the ladders' subcircuit names and ports, and a test of
them). It fitted the ladder's own S-parameters from an ngspice .ac of the ladder (not model/channel.py's network:
the ladder is what the decks run, and the same code serves both routes) with scikit-rf's VectorFitting at 40 ohm,
the delay taken out (the through impulse's 10 % point less 50 ps: 652 ps) and put back as 1 ohm T lines (rel=10)
behind the rational part, in a state-space subcircuit whose states were scaled to their contribution. The lumped
elements at the pins stayed real elements as the ladder writes them (the pads' 200 fF, the pin capacitances, the
idle rank's 240 ohm to VDDQ); the fit held its DC point exactly. Passivity of the delayed model (T lines in) was
sampled from DC to 200 GHz and enforced by residue perturbation. The lane's PRBS deck took the fitted routes or
the ladder by a choice in benches/lane.tcl (the strobe table, and so the model and the training, kept the
ladder), and its largest step by another (10 ps, at most 20 ps); the test held the fitted files to the ladder at
the errors below and failed on a missing or garbled file.

What the fit reached (schematic ladder, ngspice-45, 2026-12-22):
- The whole route as one 9-port (pads, DRAM pins, idle-rank pins; a first try on model/channel.py's network of
  the ladder's cells, not committed): 40 pole pairs took 15 minutes and missed the ladder's S by up to 0.09
  (reflections; the far-end crosstalk by 0.005 of its 0.013), not passive (1.65 at 24 GHz). The reflections
  carry the echoes of the 1.8 ns round trip, which common poles over 81 entries do not follow.
- Cut at the via nodes: part p (package and board, 6 ports) fits its through path within 7e-4 to 1e-2 with
  41 pole pairs, but its reflections within only 0.13 at 10 GHz. Fitted to 15 GHz with no window it was within
  1e-3 in band on model/channel.py's network, but 1.75 out of band (22 GHz, the ladder's own .ac), where the
  perturbation diverged. Part f (stub,
  connector, tee, branches, 9 ports): nearly lossless, its largest singular value within a few 1e-3 of 1 over
  the band; with 50 pole pairs 1.027 at 0.54 GHz, not made passive. So the model tried fits part p only
  (480 states, 2,916 output sources for route_dq) and keeps part f as the ladder's own elements.
- That route against the ladder, 10 MHz to 10 GHz, 40 ohm at every end: S21 (victim) within 0.69 dB and 2.98
  degrees to 5 GHz, 0.77 dB and 6.9 degrees to 10 GHz (-4.63 dB against -4.28 dB at 1 GHz); the far-end crosstalk
  within 5.8 dB where it is above -60 dB. The pad's pulse (34 ohm driver, one 500 ps bit) against the FFT of the
  ladder's transfer: within 16.3 mV (peak 558.9 against 561.9 mV, same time), the settled swing within 0.34 mV
  (the ladder's own transient is within 0.67 mV of that FFT). Not good enough for the lane.

Time points, the channel alone (the DQ route with its three 34 ohm drivers, 200 random bits at 2 Gb/s, 40 ohm
at the pads, 102 ns, KLU; a stand-in for the PRBS deck, 2026-12-22), time points a ns at tmax 10 / 20 ps:
a 1 ohm and 1 pF stand-in for the route 110 / 60 (the floor the sources' breakpoints and the largest step
set); three ideal T lines (rel=10) 110 / 60 (rel=1: 2,491 at 20 ps); the ladder 126 / 121; package and board
fitted, the rest the ladder 123 / 113; the rest of the ladder alone (package and board as 1 ohm) 114 at 20 ps.
So at 10 ps no channel model can take more than 13 % of the points, the ladder's short branch, stub and connector
sections keep most of its demand, and a smooth model pays only with the largest step at 20 ps.

The lane at typical, side by side (figures from the transistors, dfe_core extracted; the base run is `/usr/bin/time
-v signoff sim signoff/lane.toml lane --corner typ_1p20V_25C -j 1` on commit 6bab813 (the lane before attempts 19 and 20), 05:10 to 06:17; each variant is
its PRBS deck, prbs0/prbs.sp of that run, with only the route includes or the tran line changed (and `rusage
all` added), run alone by
`ngspice -b` beside the others, its table measured by the lane's own procs (lane::prbs with the run's codes and
model; on the base run's table they give its figures to the last digit); the machine's load 7 to 11 throughout,
other runs beside them):

| PRBS run | time points (a ns) | CPU s | errors, bits | inner_eye_mv | model_error_pct | energy_pj_per_bit | summing voltages at the 254 instants against the base |
|---|---|---|---|---|---|---|---|
| ladder, tmax 10 ps (the base run, in its lane, 05:43 to 06:17) | 22,265 (131) | 2,019 | 0, 254 | 181.98 | 0.53 | 4.085 | |
| ladder, tmax 20 ps (05:57 to 06:34) | 21,893 (129) | 2,163 | 0, 254 | 181.68 | 0.69 | 4.085 | max 1.44 mV, rms 0.44 mV |
| fitted package and board, tmax 10 ps (06:17 to 06:49) | 21,683 (128) | 1,880 | 0, 254 | 174.55 | 4.81 | 4.084 | max 12.36 mV, rms 6.66 mV; clock edges up to 6.0 ps |

The base run's codes (h1 32, h2 6, trims (0,1) x4, VREF 33, strobe 29, slip 1) and figures are run P's to the
last digit: the lane repeats exactly at the same deck, so its own repeat is nil, and a deck change that moves
the inner eye by 0.3 mV or the model error by 0.16 points is past it. The base lane took 3,609 CPU s (67.7
minutes on the wall clock): model part 1,350, training 239, PRBS run 2,019.

Not adopted. The largest step at 20 ps does not pay on the ladder (1.7 % fewer points, 4.6 iterations a point,
7 % more CPU beside the base) and moves the inner eye by 0.3 mV. The fitted model as it stands misses the
ladder's S21 by up to 0.7 dB and its pulse by 16 mV, and keeps the ladder's short sections, which hold most of
the time points: 2.6 % fewer points and 7 % less CPU than the base (the load fell from about 7 to 3 in its last
minutes, so part of that is the machine), while the inner eye fell by 7.4 mV and the model error rose to 4.81 %
(the route_dqs model of that run was an earlier fit, the via nodes' shunts outside part p). What would be needed: a fit of the short sections that stays passive (their
singular values lie within 1e-3 of 1; a fit in Y or with the pin capacitances inside may help), reflections
of the package and board within about 1e-3, and then the run at tmax 20 ps, where the channel-only figures
put the ceiling (60 points a ns against 121 for the ladder) — the transistors' own demand (the offset deck's 80
a ns) sets the real floor. Slow and fast were not run.

### Attempt 24: the lane's offset bench on the core deck with the h1 DACs, fewer clocks a sample (2026-12-22, dfe_core's extraction)
- Target (the issue's): a lane offset sample at most about 40 % of the bench's CPU at commit 6f474e6 (the front
  deck: the DQ bit less deser28, 922 MOS devices), every row met with margin, the figures within the bench's repeat
  without mismatch.
- Changed (benches/threshold.tcl, benches/offset.tcl):
  - The deck: thr::deck kind core with thr::core_h1 1: circuits/dq_eq.spice's own lines less its h2 tap_dac and
    unroll_mux (thr::core_lines keeps the four h1 tap_dacs where dq_eq has them, fed by bias_gen's ib_h1, which
    then takes no bench rppd; the h2 DAC's and unroll_mux's measured loads as the core deck has them): 688 MOS
    devices on the schematics. The pad from the generator through 40 ohm; the calibration input mode the core
    deck's (the generator at VDDQ through its 40 ohm). signoff/lane.toml's offset `cell` list: gm_deg,
    dfe_core, tap_dac, trim_dac, bias_gen.
  - The ramps: the untrimmed thresholds at h1 sign 1 a two-stage wide ramp (6 then 1 mV from 30 mV below, in
    place of 8, 2, 1 mV from 40 mV below: each 1 costs the other phase a decision under the history rule);
    every other threshold a close ramp (1 mV from 2.5 mV below) where three sets had medium ones (3 then 1 mV
    from 6 mV below). Replayed on mock slicers (thr::measure, four slicers, no memory): the wide set 30.2
    against 36.7 clocks with offsets of 12 mV sigma; a set with predictions 3 mV off 16.9 clocks close against
    22.0 medium.
  - The predictions (only a ramp's start or a sweep's first value follows them): the second slicer of each
    phase placed from the thresholds found before it in the same run (thr::measure's new PLACE, off::place_job:
    h1, h1's trimmed compression or the ratio of the two codes' h1 fitted to the slicers done); the trimmed
    thresholds at code 10 from the untrimmed middle moved by the trim (off::predict_trimmed_u: the calibration
    mode's zero sits about 3 mV from the normal mode's middle, which the crossing-based prediction missed) with
    h1's compression 0.95 (0.953 measured at typical without mismatch); h1 at the summing nodes over the gain
    (off::h1_guess); the calibration's first values from the untrimmed threshold less the calibration mode's
    zero over the trim's step at the summing nodes over the gain (off::cal_shift, off::trim_sum).
  - The method is the same: every threshold the bracket of a ramp after 0s with a 1 mV last step, each
    calibration decision the second after a fresh operating point at its codes, the logic's order and sweep.
- Without mismatch (the plain corner sections: `signoff sim signoff/lane.toml offset --corner C --samples 0
  -j 1`, the bench before on the tree of commit 6f474e6, after on commit 9319041, one ngspice each, two at a
  time on a machine loaded to 4 to 16 by other runs, 2026-12-22). Thresholds mV at the pad, offsets mV at the
  slicer input; "alike" is the bench's own repeat in the same run: slicers 0 and 2, 1 and 3, the same circuit
  without mismatch, differ by up to that much:

  | corner | bench | worst untrimmed / trimmed | trims | clocks / calibration operating points | CPU s | largest difference from before: thresholds / offsets | alike: thresholds / offsets |
  |---|---|---|---|---|---|---|---|
  | typ_1p20V_25C | before | 1.910 / 1.783 | -1 -1 -1 -1 | 133 / 8 | 674.1 | | 1.38 / 0.51 |
  | typ_1p20V_25C | after | 2.037 / 1.718 | -1 -1 -1 -1 | 94 / 8 | 377.3 | 1.65 / 0.57 | 1.00 / 0.25 |
  | slow_1p14V_105C | before | 2.131 / 3.008 | -1 -1 -1 -1 | 159 / 9 | 760.8 | | 7.03 / 1.50 |
  | slow_1p14V_105C | after | 2.507 / 2.444 | -1 -1 -1 -1 | 127 / 10 | 477.0 | 7.22 / 0.79 | 4.60 / 0.40 |
  | fast_1p26V_0C | before | 2.663 / 4.343 | -2 -2 -2 -2 | 132 / 10 | 799.6 | | 1.00 / 0.51 |
  | fast_1p26V_0C | after | 2.785 / 4.308 | -2 -2 -2 -2 | 98 / 8 | 401.8 | 2.51 / 0.54 | 1.00 / 0.51 |

  The first values with decision 1 are the same at each corner (5 / -6 for slicers 0 and 2 and -6 / 5 for 1
  and 3 at typical and slow, 5 / -7 and -7 / 5 at fast), so are the trims. At fast the new deck's h1 at the
  pad is about 1 to 1.5 % larger (every threshold 0.5 to 1.5 mV further out at both signs, 2.5 mV at code 35),
  which the middles cancel: the offsets within 0.54 mV, the repeat's 0.51. At slow the trimmed thresholds at code 35 lie up to 7 mV apart between alike slicers
  in both decks (the bench's known spread there, attempt 7), and the decks' differences lie within it. The deck
  alone (commit 94dedc0, the old ramps but the second slicer placed) at typical: 126 clocks, 8 operating
  points, 455.0 CPU s, every threshold within 1.08 mV and every offset within 0.27 mV of the bench before.
- With mismatch (`/usr/bin/time -v signoff sim signoff/lane.toml offset --corner C --samples 2 -j 1 --out ...`;
  the new deck draws other circuits from the same seeds, so the samples compare by their spread and worst):

  | corner | bench | untrimmed_mv | trimmed_mv | clocks / operating points a sample | CPU s for 2 samples (a sample) | wall a sample | load |
  |---|---|---|---|---|---|---|---|
  | typ_1p20V_25C | before (05:10 to 05:39) | 5.235, 10.718 | 3.575, 4.681 | 136 / 17, 143 / 13 | 1,606.6 (803) | 14.6, 14.1 min | 0.7 to 16 |
  | typ_1p20V_25C | after (06:28 to 06:47) | 14.666, 22.154 | 2.997, 2.187 | 130 / 18, 144 / 20 | 1,091.0 (546) | 9.0, 9.4 min | 3 to 7 |
  | slow_1p14V_105C | before (05:56 to 06:31) | 4.899, 11.023 | 3.015, 5.374 | 172 / 14, 161 / 14 | 2,081.5 (1,041) | 18.5, 16.2 min | 6 to 12 |
  | slow_1p14V_105C | after (06:05 to 06:28, beside it) | 13.867, 21.574 | 4.921, 4.369 | 157 / 18, 162 / 17 | 1,332.7 (666) | 10.6, 11.6 min | 6 to 12 |

  Every trimmed figure within the row's 12 mV with the margin of before; the untrimmed spread of the new draws
  lies within CI's (24.39 / 23.78 / 28.92 mV worst of 8 in run P).
- Replayed on mock slicers at the thresholds and first values of the measured tables (the bench's loop and
  ramps with ngspice's answers replaced, no memory; clocks / calibration operating points, before against
  after, the same circuit each): typical samples 1 and 2 131 / 17 against 111 / 16, 139 / 13 against 115 / 12;
  slow samples of the bench before 152 / 14 against 131 / 18, 135 / 14 against 127 / 15; the new deck's
  samples (larger offsets, trims to -9) typical 143 / 19 against 127 / 18, 146 / 18 against 142 / 20, slow
  153 / 18 against 152 / 18, 147 / 20 against 145 / 17; without mismatch 125 / 8 against 100 / 8 (typical),
  138 / 9 against 116 / 10 (slow), 126 / 10 against 98 / 8 (fast). So the clocks fall by about a sixth where the
  predictions hold (typical, and without mismatch) and hardly at slow with large offsets, where h1 at the pad is
  45 mV (the typical-based guess 38) and h1's compression falls with the trim's magnitude (0.86 to 0.94 against
  the 0.95 taken).
- CPU: after against before, a sample: with mismatch 0.64 at slow side by side, 0.68 at typical (not side by
  side: the pair before ran at loads up to 16); without mismatch 0.56 / 0.63 / 0.50 at typical / slow / fast (not
  side by side). The deck alone costs about 0.65 to 0.7 of the front deck a clock (688 against 922 devices).
  The target of 40 % is missed: the clocks fall by 0 to 20 % with mismatch, by a fifth to a quarter without. For
  CI's 24 samples at the fast machine's 4.3 to 10.5 CPU minutes a sample before, about 3 to 7 after.
- Not taken, measured only on the replay: the slow corner's own values for the predictions (h1 2.25 mV at the
  summing nodes a code, the trim's step 4.07 mV there): slow replays 131 / 18 to 119 / 15, 127 / 15 to 116 / 13,
  152 / 18 to 142 / 19, 145 / 17 to 138 / 19, 116 / 10 to 101 / 8 (about -8 %); the trim step learned from pass A
  for pass B (as the bench before did): 72 against 69 calibration operating points over six tables, not worth
  it. Not tried: the h1 sign switched inside a running transient (thr::measure's SWITCH; it would save three
  fresh operating points a sample, about 2 %, and needs its own check that the jk ports settle); the level map's
  two operating points on this deck, where the pad equals the generator at DC (about 1 %).
- Adopted: the deck and the ramps and predictions above (commits 94dedc0, af2344d, 9319041).

### Attempt 25: looser time-step and Newton tolerances in the threshold decks
- Tried on copies (thr::deck_options, the drawn block's offset bench: `signoff sim signoff/dfe_core.toml offset
  --corner typ_1p20V_25C --samples 2 -j 2`, commit 4c6bf36's tree, the three side by side, a load of about 6,
  2026-12-22): `.option trtol=20` (ngspice's 7) and, apart, `.option reltol=2e-3` (1e-3).
- CPU for the two samples: 282.0 s (as it is), 277.7 s (trtol 20), 278.3 s (reltol 2e-3): no saving beyond the
  noise. The time points of these decks follow the sources' breakpoints and the largest step, not the truncation
  error. Thresholds moved: sample 1's slicer 1 untrimmed -16.5 mV at the pad as it is against -20.5 mV with either
  option (slicer 3 -15.5 against -19.5 mV), its trims by one value; the worst trimmed offsets 5.13 against 4.69 and
  4.28 mV. Not adopted.

### Run Q: CI on this machine with attempts 19 to 24 (2026-12-22)
- `/usr/bin/time -v python3 dev/ci_cpu.py --out ... --every 5 -- bash .ci/run` on a fresh clone of commit 08a12b8, empty
  HOME, nothing else running: 88.6 minutes on the wall clock and 657.5 CPU minutes, exit 0; the lane's configuration
  SIGNOFF OPEN (the three flow rows), the drawn block's SIGNOFF PASS. (The clone lay with no ../shared beside it, so
  signoff's lock check read not applicable; `signoff lock` on the same commit: LOCK PASS.)
- Against 6d7497b's CI on this kind (129 minutes, 784 CPU minutes): 0.69 of its wall time, 0.84 of its CPU. The
  targets (60 minutes, about 392 CPU minutes) are missed; the shares by bench are in the README and in
  signoff/pending ci_time. The CPU is the lane's offset bench (239 minutes, 24 samples), the lanes (164), the taps
  (97), the drawn block's offset bench (65) and the strobe bench (40); the wall time is the CPU over the 8 cores
  (82 minutes) and a tail of 6 (the strobe runs, ordered after the offset samples by the locked rows).
- What half would need, from the figures above: the lane's offset bench at about 4 CPU minutes a sample (it takes
  7.6 to 12.4; its method's floor, every threshold the bracket of a 1 mV ramp after 0s from a fresh operating point
  at its codes and each calibration step two clocks from one, is about 100 clocks of the 688-device deck, about 6
  to 7 CPU minutes here) and the lanes' PRBS run at about half (its time points, 131 a ns, are set by the channel
  ladder's short stub, connector and branch sections, attempt 23; a passive fit of those with a 20 ps step would
  bring it toward the transistors' own 80 a ns). Not tried in this round: the taps deck without unroll_mux (its
  measured load as kit MIMs, 12 % of the deck's devices; the fragile h2_monotonic row, 0.6 mV at slow, is the risk),
  a nodeset of each mode's first solution in the offset benches (their operating points are about 6 % of a sample),
  the drawn block's offset bench with the lane bench's placed second slicer, and the logic bench's cal_fail before
  regs (its fault's rerun, about a minute).

### The logic bench's cost of the MODE hold in the regs case (2026-12-22)
- What changed: rtl/regs.sv refuses a MODE write while an engine runs, and the logic bench's regs case checks it
  (design notes, "MODE held while an engine runs"): with the stand-in's counting pattern, MODE written on every
  cycle of a short tap training and its calibration (3,218 cycles), an alignment check (47) and the margin scan's
  first 64 cycles. A cost, not a lever: no figure of a row moves.
- Measured side by side (`/usr/bin/time -v signoff sim signoff/lane.toml logic -j 1`, commit 04d0cba against
  6f474e6, 2026-12-22, `uptime` load 8 to 13 on 8 cores): the whole bench 577 against 526 CPU s, 10.1 against
  9.3 minutes on the wall clock; the regs case 89.7 against 59.4 s of wall time (cocotb's results); the other cases
  within 3 to 7 % of each other (the load). The planted fault's rerun (offset_cal_no_timeout) now fails in the
  regs case (its calibration ends only by the time-out): 89.6 CPU s, about what regs and cal_fail cost before it
  (59.4 + 31.9 s side by side).
- Not taken: the scan's whole run under the writes (about 4,400 cycles, 22 to 31 CPU s more in two trial runs at
  a load of about 17). Possible: cal_fail before regs in the cases' order (tests/logic/run_cocotb.py, CASES) would
  bring the planted fault's rerun to cal_fail's own cost (about 30 s here), the verdict unchanged; not tried.
- Note for the time-outs: the machine of these runs is of the slower kind (AMD EPYC, 8 MiB of L3, 8 cores); there
  the logic bench took 9.3 to 10.1 minutes at a load of 8 to 13 against its `minutes = 20`, and at the 43 % of a
  core that CI's 17 to 19 processes leave each, its 526 to 577 CPU s would take 20 to 22 minutes (an estimate
  from these runs), before and after this change alike.
