# CI's cost: attempts at 160 CPU minutes (schematic, 2026-12-20)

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
- Why it missed: the same issue put the offset bench on the whole DQ bit (3.3 against 2.2 CPU s a clock), every
  threshold after a fixed history, and the trimmed thresholds at two h1 codes: the bench grew from 3 to 5.5 CPU
  minutes a sample to 12 to 19.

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

## What follows
CI measured in run I (`/usr/bin/time -v bash .ci/run` on a fresh clone of commit 4f407a7, 8 cores, 2026-12-20):
693 CPU minutes and 107 minutes on the wall clock; the offset bench 441 CPU minutes (17 to 20 a sample), the lanes
105, taps 90, strobe 34, the rest about 25 (README). The fix of that commit (a nodeset on the slicers that evaluate
at the operating point) was for a failure, not for cost: at typical the operating points that fell through dynamic
gmin stepping were 1 to 9 a sample in run I against 2 to 5 in a run of the same 8 samples before it. The
floors above show that 160 CPU minutes is out of reach while the offset rows run 24 samples of the whole DQ
bit's transistors with every threshold after a fixed history, and the lane and taps rows run at three corners; the row stays in signoff/pending (ci_time) with the measured figure.
