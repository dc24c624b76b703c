# The offset bench at the fast corner, sample 7 (2026-12-19, schematic)

Row: offset.trimmed_mv <= 12 mV (8 mismatch samples, three corners). In the CI check of
2026-12-19 the fast corner's sample 7 gave no figure: a slicer decided 1 at the most negative trim.

## Analysis (no change; fast_1p26V_0C, mos_ff_mismatch, seed 7, h1 code 10, gain pad to
## summing nodes 0.5112 V/V; thresholds in mV at the pad, slicers 0 1 2 3; probe
## build/offset-probe/probe_off.tcl, the offset bench's own searches)
| trim value | h1 sign 1 | h1 sign 0 |
|---|---|---|
| 0 | 14.75 -28.25 -8.75 -18.75 | -51.25 38.25 -75.75 47.25 |
| -31 (most negative, threshold up) | 79.65 48.15 56.15 56.65 | 24.65 112.65 **-4.85** 120.65 |
| +31 | -67.15 -96.65 -88.15 -88.65 | -119.65 -41.65 -143.15 -25.15 |
- The failing pass is the h1-sign-0 pass (not sign 1, as signoff/pending had it): slicer 2's
  threshold at the most negative trim is -4.85 mV, so at zero input it decides 1.
- Slicer 2: offset -42.25 mV at the pad (-21.6 mV at the slicer input), h1 at code 10 33.5 mV at the
  pad (17.1 mV at the slicer); at h1 sign 0 its threshold is -75.75 mV.
- The trim's reach at this corner is +65 to +76 mV (to -31) and -67 to -82 mV (to +31) at the pad,
  that is +-33 to +-42 mV at the slicer input: about half the +-68 mV at the slicer that
  circuits/trim_dac.spice's header gives for the fast corner (its step of "2.2 mV at the slicer
  fast" is about 1.07 mV measured here: 2.1 mV a value at the pad).
- So the bench is right: the two-sign calibration needs a reach of |offset| + h1(code 10), 38.7 mV
  at the slicer for this sample, and the trim has 36 mV on that side.

## Attempt 1 (on a copy of the netlist, circuits/ untouched): trim LSB ib/9 instead of ib/14
- Changed: trim_dac's reference stack 9 units instead of 14 (XMrc, XMrs m = 9), so each unit (and
  the bleed) is ib/9, 1.56 times the step (build/offset-probe/patch_trim9/cells.spice).
- Figures (same sample, probe): trim 0: 12.75 -26.75 -9.75 -20.25 | -50.25 36.75 -74.25 46.25;
  -31: 113.15 90.65 84.15 86.15 | 59.15 144.65 **26.65** 146.15; +31: -104.65 -136.65 -120.15
  -112.65 | -157.65 -78.65 -182.15 -59.65. Reach +94 to +117 and -92 to -117 mV at the pad.
- The offset bench (the committed algorithm) on the copy, fast sample 7: trims -5 2 -14 4,
  untrimmed -9.58 2.56 -21.47 6.65 mV, trimmed 1.60 -2.59 4.28 -2.20 mV at the slicer input:
  untrimmed_mv 21.47, trimmed_mv 4.28 (met). 518 CPU s.
- Not run: the other samples and corners with the copy; the port's compliance with a full trim of
  69 uA beside a full h1 of 98 uA (167 uA through the port diode, slow corner; the header's 118 uA
  case was 0.05 V above 0.61 V); the trim's step is 1.56 times larger (about 1.6 mV at the slicer at
  fast, still far under the 12 mV row).

## Attempt 2 (2026-12-19, schematic): trim LSB ib/7 in circuits/trim_dac.spice
- Changed: trim_dac's cells take 2, 4, 8, 16 and 32 units of ib/14 (the reference stack keeps its 14
  units, each unit its size and current), so the LSB is ib/7 = 2.86 uA at 20 uA (2.94 uA measured with
  the block bench's 20.5 uA) and the full code 89 uA; the steering switches twice as wide; the bleeds one
  unit (ib/14) a side as before. Chosen over ib/9 (46 to 57 mV of reach at the fast corner in attempt 1,
  short of the about 50 mV that 4.5 sigma plus the systematic offset plus h1 at code 10 asks) and over
  three units (3 ib/14), whose full code beside a full h1 left the jk port 33 mV above the h1 DAC's 1 %
  knee at the slow corner against 57 mV with ib/7 (benches/blocks/trim_port_tb.sp, new: a clocked
  dfe_core slicer with a real tap_dac at code 63 and trim_dac at full code on one port; the h1 and trim
  currents within -0.58 % and -0.28 % of their static values).
- Reach (a probe with the offset bench's deck and searches, no mismatch, h1 code 10; signoff sim on a copy
  of the configuration with the probe as a bench; mV at the slicer input): fast 67.9 to 75.5 each way
  (ib/14: 33 to 42), typical 71.4 to 78.5, slow 87.0 to 95.6. The thresholds at trim -31 and +31 lie at
  least 54.4 / 58.5 / 71.1 mV (fast / typical / slow, slicer input) from zero: the room for a slicer's own
  offset in both calibration passes.
- The offset bench (`signoff sim signoff/lane.toml offset --corner C --out build/trim/off_C`, 8 samples,
  seeds 1 to 8) met the row at every corner: trimmed_mv worst 6.09 mV typical (sample 8), 4.69 mV slow
  (sample 5), 6.33 mV fast (sample 2), at most 12; fast sample 7 (attempt 1's case) untrimmed 21.60 mV,
  trimmed 5.04 mV; untrimmed_mv up to 18.17 / 18.03 / 22.09 mV. Per sample (figures from the benches'
  logs; elapsed seconds a sample from its deck's writing to its log's end, one ngspice thread at 97 to 98 % of a core, other runs beside):
| corner | sample | untrimmed_mv | trimmed_mv | trims (slicers 0..3) | untrimmed / trimmed offsets, mV at the slicer input | elapsed s |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 17.56 | 2.66 | -6 -4 1 -2 | -17.56 -8.02 4.20 -4.07 / 1.11 2.66 0.31 2.63 | 214 |
| typ_1p20V_25C | 2 | 8.81 | 3.93 | 2 -1 -4 -2 | 5.87 -2.55 -8.81 -2.55 / -1.17 2.12 3.37 3.93 | 230 |
| typ_1p20V_25C | 3 | 12.02 | 2.26 | 3 5 4 2 | 10.10 12.02 9.20 3.71 / 1.06 -0.36 -0.96 -2.26 | 236 |
| typ_1p20V_25C | 4 | 18.17 | 3.37 | 6 1 4 4 | 18.17 4.57 7.62 10.93 / 1.62 1.74 -3.37 0.22 | 213 |
| typ_1p20V_25C | 5 | 11.59 | 2.82 | 3 4 -2 0 | 8.50 11.59 -3.48 0.39 / 0.12 0.14 2.82 0.39 | 224 |
| typ_1p20V_25C | 6 | 18.17 | 3.10 | 4 6 0 6 | 15.42 17.42 1.88 18.17 / 2.24 2.05 3.10 0.64 | 323 |
| typ_1p20V_25C | 7 | 18.13 | 4.59 | -4 -1 -8 3 | -6.94 -0.90 -18.13 7.46 / 4.59 2.37 1.27 -0.60 | 334 |
| typ_1p20V_25C | 8 | 18.15 | 6.09 | -4 1 -6 6 | -11.89 4.63 -13.39 18.15 / 2.26 0.60 6.09 -0.40 | 221 |
| slow_1p14V_105C | 1 | 16.51 | 4.29 | -6 -3 1 -1 | -16.51 -6.51 4.13 -4.25 / 4.29 3.50 -0.06 0.46 | 215 |
| slow_1p14V_105C | 2 | 7.31 | 3.69 | 1 -1 -3 -1 | 5.17 -1.76 -7.31 -2.14 / 0.34 3.69 3.30 1.96 | 224 |
| slow_1p14V_105C | 3 | 11.36 | 2.29 | 2 4 3 2 | 8.59 11.36 8.84 4.67 / 2.05 -1.70 -0.31 -2.29 | 238 |
| slow_1p14V_105C | 4 | 17.30 | 2.76 | 5 1 3 4 | 17.30 4.89 7.27 10.03 / -0.67 1.85 -2.76 -2.09 | 211 |
| slow_1p14V_105C | 5 | 8.75 | 4.69 | 1 2 -2 0 | 5.45 8.75 -3.30 0.76 / 2.58 2.44 4.69 0.86 | 318 |
| slow_1p14V_105C | 6 | 17.60 | 1.88 | 3 5 1 6 | 14.13 16.36 2.48 17.60 / 1.65 1.19 -0.94 -1.88 | 305 |
| slow_1p14V_105C | 7 | 16.70 | 4.50 | -3 -1 -6 2 | -5.69 -2.66 -16.70 7.59 / 4.50 2.25 3.01 -0.95 | 318 |
| slow_1p14V_105C | 8 | 18.03 | 3.63 | -3 1 -4 6 | -8.64 3.83 -12.84 18.03 / 2.53 0.29 3.63 -2.10 | 317 |
| fast_1p26V_0C | 1 | 18.86 | 4.57 | -7 -6 0 -2 | -18.86 -10.38 2.91 -4.18 / 1.68 4.57 1.77 2.57 | 235 |
| fast_1p26V_0C | 2 | 7.99 | 6.33 | 1 -2 -5 -3 | 6.85 -3.04 -7.99 -4.31 / 2.46 4.17 6.33 4.96 | 266 |
| fast_1p26V_0C | 3 | 14.85 | 2.22 | 4 5 5 1 | 10.79 14.85 10.15 4.19 / 0.04 2.22 -1.76 1.44 | 184 |
| fast_1p26V_0C | 4 | 22.09 | 3.13 | 7 2 4 4 | 22.09 4.67 9.84 10.73 / 3.13 -0.07 -0.87 0.95 | 176 |
| fast_1p26V_0C | 5 | 14.85 | 4.86 | 4 6 -3 0 | 11.26 14.85 -5.50 0.51 / 0.91 -0.41 4.86 0.61 | 233 |
| fast_1p26V_0C | 6 | 17.53 | 5.82 | 4 6 -1 6 | 16.29 17.53 0.99 17.29 / 2.61 3.58 5.82 0.35 | 275 |
| fast_1p26V_0C | 7 | 21.60 | 5.04 | -5 0 -10 2 | -9.33 2.56 -21.60 7.28 / 5.04 1.60 2.83 1.90 | 321 |
| fast_1p26V_0C | 8 | 15.41 | 5.61 | -5 0 -6 6 | -13.92 4.10 -13.67 15.41 / 3.46 3.73 5.61 -0.80 | 301 |
- Seen in these runs: the trimmed offsets lean positive (mean +1.3 / +1.1 / +2.4 mV typical / slow /
  fast, up to +6.3 mV, where the rounding of one 2.4 to 3.2 mV step allows 1.6 mV): in the first
  pass the +h1 slicers (0, 2) often give their first 1 earlier than their continuously searched
  threshold predicts (a crossing step of 7 to 12.5 mV at the pad against 4.4 to 4.7 from the reach),
  so the calibration's decisions (each read after 0s from a fresh operating point) and the trimmed
  thresholds (searches with mixed decision histories) disagree by a few mV, as in the slicer_memory
  item. Not studied further.
- Spread of the 32 untrimmed offsets a corner (8 samples x 4 slicers): sigma 10.4 / 9.6 / 11.4 mV
  (typical / slow / fast), mean +2.9 mV; within a sample about 8.7 / 7.9 / 9.5 mV a slicer, and a part
  common to the sample's four slicers (summing node and gm_deg). Against this sigma the fast corner's
  54.4 mV of room is 4.8 sigma, just over the 4.5 sigma plus the 2.9 mV mean (54.2 mV); against the
  slicer-alone sigma (6.75 mV typical) it is 8 sigma.
- h1 at code 23 (the training's h1, the same probe): the reach is unchanged within 1 mV, and the room
  for a slicer's own offset is 39.9 / 49.3 / 38.2 mV (typical / slow / fast): 5.7 sigma of the slicer
  alone (its typical 6.75 mV) at the fast corner, but 3.4 sigma of the offset bench's 11.4 mV there.
- Met: offset_trimmed at all three corners, 8 samples each. Not run: more samples, the lane bench with
  the new trim_dac, the taps bench with it.
