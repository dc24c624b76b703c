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
- The model bench's threshold session and deck K take the same front (mb::fixture, front): at slow
  (`signoff sim signoff/lane.toml model --corner slow_1p14V_105C` side by side) the block simulations 196
  against 282 CPU s, the session's thresholds within 1.07 mV at the slicer input (one or two of its 2 mV
  generator steps), deck K's levels within 0.01 mV, the statistical eye 0.744 UI and 248.13 against 248.46 mV.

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
