# Tap and strobe training by eye height: a model study (2026-12-21)

Every figure here is a **model estimate** (model/stateye.py): the statistical eye at the slicer input with
1 mV rms Gaussian noise, 8 ps rms strobe jitter, the 1e-12 contour, independent equiprobable bits, correct
past decisions, a linear front end, the two neighbours' far-end crosstalk, on each corner's parameter set
fitted by the model bench in run O (`.ci/run` on commit 13673af, 2026-12-21; the folders
`build/signoff/lane/spec/lane/<corner>/params.json` and `codes.json` of that run, pin 3 at 90 mm). No
transistor circuit was simulated for this page, and no RTL was run or changed: the "rule" rows are an
emulation on the model of what a changed logic would count.

## Why (signoff/pending: tap_training_phase)
At taps 0 the eye at the slicer input is about 230 to 250 mV tall at its best phase, taller than the VREF
range (64 codes: 175 mV at typical, 166 mV slow, 180 mV fast). An error count over VREF codes cannot rank tap
codes where both edges lie outside the range, so benches/train_pin.py trains the taps at a strobe code
where both edges lie inside it (near the eye's left edge: strobe 20 at typical in run O) and then places the
strobe at the eye's horizontal centre. Both choices are made away from the place of the tallest eye.

## Method (dev/train_study.py)
- **logic**: the height at the strobe code's phase (`Eye.strobe_phase`, the model bench's strobe table less
  the pin's pulse centre), the worse of the even and odd slicer pairs' U - L (`Eye.bounds`), at the logic's
  h1, h2, strobe and trims from codes.json; the width is the eye's width over the phases at those taps
  (`Eye.stateye`).
- **best**: the highest such height over h1 0..63, h2 0..63 and strobe 0..63 (262,144 points), trims
  calibrated (`Eye.calibrated_trims`), among the strobe codes that keep a horizontal margin on each side: a
  common decision level open at the 1e-12 contour for both pairs at every phase within +-MARGIN of the strobe's
  phase (2 ps grid, the ends rounded outward). MARGIN = 7 x 8 ps + 2 x the corner's largest strobe-table step:
  87.1 ps (typical), 106.0 ps (slow), 75.6 ps (fast).
- **rule**: the emulated training. Tap training runs with the trims cleared; the rule sweeps VREF 0..63 at three
  common trim offsets on all four slicers of a pin: -31 (s = 0, mag 31: thresholds raised), 0, +31 (s = 1,
  mag 31: lowered). A VREF point passes where the model's margin (`Eye.margins`) is positive. At each offset
  the window is the longest run of passing codes; an edge strictly inside the range (lowest code above 0,
  highest below 63) is moved onto the offset-0 axis by the offset's shift in whole VREF codes (the trim's
  change at 31 over a VREF step: +29 / -29 typical, +38 / -39 slow, +27 / -27 fast, so the stretched range is
  333, 365 and 331 mV); the height is the highest upper edge less the lowest lower edge plus one, in VREF
  codes (an edge seen at no offset counts at the stretched range's end). The script checks that an edge seen
  at two offsets maps onto one code (within 2), which a wrong sign or shift fails. The sequence, in passes:
  (1) a margin scan at the taps so far (0, 0 at first) gives each strobe row's stretched window; the training
  strobe is the tallest row among those whose +-ROWS neighbouring rows (ROWS = ceil(MARGIN / strobe step): 6,
  5 and 8) exist and share an open level; (2) h1 at that strobe (h2 at its value so far), each code ranked by
  the stretched height, the middle of the longest run of the best; then h2 the same way, ranked by the mean
  over five codes as rtl/tap_train.sv does; (3) a scan at the trained taps picks the strobe by the rule of
  (1). The rule's codes are then scored as the best's (trims calibrated). Two passes were run; the second gave
  the first one's codes at every corner.

## Results (model estimates; 1 mV rms noise, 8 ps rms jitter, 1e-12; run O's parameter sets)
Command: `PDK=ihp-sg13g2 python3 dev/train_study.py --case $O/typ_1p20V_25C/params.json $O/typ_1p20V_25C/codes.json --case $O/fast_1p26V_0C/params.json $O/fast_1p26V_0C/codes.json`
and the same with `--case` for slow_1p14V_105C, side by side (`O` the lane's results folder of run O's sign-off, `build/signoff/lane/spec/lane` in its clone),
dev/train_study.py at commit e30d09a, 2026-12-21; 375 (typical), 382 (slow) and 356 (fast) CPU s, two
processes at once on the shared machine.

| corner | logic's codes h1 h2 strobe (phase) | height, width | best h1 h2 strobe (phase) | height, width | rule h1 h2 strobe (phase) | height, width | best less rule |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 32 6 29 (-42.3 ps) | 144.8 mV, 0.748 UI | 1 5 5 (+87.7 ps) | 247.5 mV, 0.744 UI | 2 4 37 (+81.8 ps) | 246.4 mV, 0.748 UI | 1.1 mV |
| slow_1p14V_105C | 23 6 20 (-34.9 ps) | 158.7 mV, 0.744 UI | 1 7 4 (+68.4 ps) | 242.0 mV, 0.736 UI | 2 6 44 (+58.0 ps) | 238.8 mV, 0.740 UI | 3.2 mV |
| fast_1p26V_0C | 35 6 25 (-34.5 ps) | 130.7 mV, 0.744 UI | 2 5 37 (+83.0 ps) | 234.4 mV, 0.740 UI | 1 3 38 (+92.8 ps) | 233.5 mV, 0.740 UI | 0.9 mV |

- The logic's codes lie 102.7, 83.3 and 103.7 mV below the best (typical, slow, fast). Its strobe lies 35 to
  42 ps before the pulse centre; the best lies 68 to 88 ps after it, with h1 at 1 or 2 (the post-cursor there
  is small) against the logic's 23 to 35.
- Without the horizontal margin the best is the same at typical and fast (the first candidate checked kept
  the margin); at slow it is h1 0 h2 5 strobe 25 (+89.9 ps, 248.9 mV), which does not keep 106 ps a side (56
  candidates checked, in falling height, before one did).
- The rule's strobe keeps the margin at every corner, and the rule comes within 1.1 / 3.2 / 0.9 mV of the best,
  inside the 5 mV target **on this emulation, where a point passes at the 1e-12 contour**.

### The pass contour: where the emulation is not yet the logic
The logic's points pass when a 16-bit word (64 bits with dwell) has no error: its window edges lie near a BER
of 1e-2, not 1e-12. The same rule with its points passing at other contours (`--rule-ber B --no-best`,
commit 3b66cc5, 2026-12-21, the three corners in one process each, 14 to 17 CPU s a corner; scores still at
1e-12):

| rule's pass contour | typical h1 h2 strobe: height | slow | fast |
|---|---|---|---|
| 1e-12 (table above) | 2 4 37 (+81.8 ps): 246.4 mV | 2 6 44 (+58.0 ps): 238.8 mV | 1 3 38 (+92.8 ps): 233.5 mV |
| 1e-6 | 0 4 38 (+97.3 ps): 244.6 mV, margin not kept | 0 5 45 (+82.3 ps): 244.5 mV, margin not kept | 0 3 39 (+102.6 ps): 226.8 mV |
| 1e-3 | 0 4 6 (+103.0 ps): 237.6 mV, margin not kept | 0 4 5 (+92.8 ps): 248.2 mV, margin not kept | 0 4 39 (+102.6 ps): 226.5 mV |
| 1e-2 | 0 4 6 (+103.0 ps): 237.6 mV, margin not kept | 0 4 5 (+92.8 ps): 248.2 mV, margin not kept | 0 4 39 (+102.6 ps): 226.5 mV |

("margin not kept": the strobe's phase does not keep the 1e-12 horizontal margin of the method.) At the
contours a word count can reach, the rule's strobe moves 10 to 35 ps later, past the 1e-12 margin at typical
and slow, and at fast 7.6 to 7.9 mV below the best (at typical 2.9 to 9.9 mV below it as well as past the margin): the target of 5 mV is **not** met there. The rows'
neighbour check at a high-BER contour sees a wider eye than the 1e-12 eye; the rule needs either a wider
margin in rows for the contour it counts at, or the strobe placed from both horizontal edges of the stretched
rows (not tried here).

## What the logic would need (a plan, not done)
- **tap_train**: a stretched mode (a MODE bit). For each candidate code, three VREF sweeps, one per common trim
  offset (the engine drives every pin's four trims at -31, 0, +31 as it drives VREF now, without writing the
  TRIM registers; train_go still clears them). Per pin and offset it records the window (longest run of
  passing codes: lowest and highest, as margin_scan records a row) instead of the count N; the stretched
  height is max over offsets with hi < 63 of (hi + shift) less min over offsets with lo > 0 of (lo + shift)
  plus one, an edge seen at no offset taken at the stretched range's end; the rank compares those heights (h1
  unwindowed, h2's mean over five codes, as now). The shifts (in VREF codes, 27 to 39 over the corners in the
  model, so a register value fitted once is not enough) are measured per pin before the search: an edge seen at
  offsets 0 and +-31 at taps 0 gives the difference of its codes; no edge seen at two offsets fails the
  training with a flag. Cost: three times the present sweeps (h1 about 3 x 64 x 64 = 12,288 cycles) plus
  the dwell at the edges.
- **margin_scan**: the same stretched mode for each strobe row (three sweeps a row, about 3 x 4096 cycles
  plus the settle words), each row's record the stretched lower and upper edge (signed, 8 bits: -39 .. 102 in
  the model) and the height; the best row the tallest among the rows whose +-SCAN_HROWS neighbours all exist
  and share an open level (max lower <= min upper), the middle of the first run of equal heights.
- **regs**: SCAN_HROWS (the horizontal margin in strobe rows; 6 / 5 / 8 codes for 87 / 106 / 76 ps on the
  model, so set by the user from the strobe step); the trim offset magnitude (31 here); the measured shifts per
  pin, read only; SCAN_LOHI and SCAN_BEST widened for signed stretched edges and heights; a flag for a shift not
  measured.
- **sequence** (benches/train_pin.py or a user's): a stretched scan at taps 0, the training strobe its best
  row; tap training there; a stretched scan at the trained taps, the strobe its best row; one pass was enough
  on the model. The trained h1 here is 1 or 2, so offset calibration's clamp (CAL_H1 = 10) does not bite.
- **before any of it**: the pass contour. The emulation meets the 5 mV target only where points pass at the
  1e-12 contour; with the words a point takes now the rule's strobe lands late (above). The margin in rows,
  or more words at the edge points, must be sized for the contour the logic counts at, and that shown on the
  model first.

## Not done
- No RTL, bench or model file changed; no logic bench or lane run.
- The split of the logic's loss into the strobe's place and the taps' part (the logic's taps at the best
  strobe, the best taps at the logic's strobe) was not computed for run O.
- The RTL's own pass/fail statistics (16-bit words, dwell, the PRBS7's patterns) were not emulated; only the
  contour of a chosen BER.
- Pins other than pin 3 (90 mm) were not studied.

## The rule at the contour a word count reaches (2026-12-22)
Every figure in this section is a **model estimate** (model/stateye.py, 1 mV rms noise, 8 ps rms strobe jitter,
scored at 1e-12 under the horizontal margin of the method above), on the parameter sets that run Q fitted
(`.ci/run` on commit 08a12b8, 2026-12-22; each corner's `build/signoff/lane/spec/lane/<corner>/params.json` and
`codes.json`, pin 3 at 90 mm). Command: `PDK=ihp-sg13g2 python3 dev/train_study.py --case PARAMS CODES
--count-ber 4.3e-2 [--tap-words W] [--scan-words 8] [--closure] [--ideal-edges] --no-best --passes 2` (one process
a corner, 60 to 120 CPU s each; the best from a run with the best's search, 1,015 to 1,061 CPU s a corner, three
processes at once). No RTL was run for this section; the "u rule" is the emulation of what the stretched logic
counts (rtl/tap_train.sv and rtl/margin_scan.sv with MODE.stretch; benches/train_pin.py's sequence): the
stretched code u (VREF u mod 64, all four trims at (1, M) below 64 and at (0, M) above), M the largest magnitude
whose shifts stay at most 32 codes (31 at typical and fast, 25 at slow); the scan's rows on the even u (one word
a point: the contour 4.3e-2, where a 16-bit word passes half the time); the strobe the tallest row whose
neighbouring rows within the margin share a window, the margin 7 x 8 ps plus two of the table's largest steps
plus (7.03 - 1.72) x 8 ps = 42.5 ps (the jitter's part of the distance between the two contours); the taps ranked
by the passing points over all 128 u.

| variant | typical h1 h2 strobe: height | slow | fast |
|---|---|---|---|
| the logic's codes in run Q | 32 6 29 (-42.3 ps): 144.8 mV | 23 6 20 (-34.9 ps): 157.6 mV | 35 6 25 (-34.5 ps): 130.4 mV |
| the model's best under the margin | 1 5 5 (+87.7 ps): 247.5 mV | 2 5 4 (+68.4 ps): 242.4 mV | 2 5 37 (+83.0 ps): 234.4 mV |
| 1. the earlier rule at 4e-2, rows widened by 42.5 ps | 0 4 37: 238.7 mV (-8.8) | 0 5 44: 227.6 mV (-14.8) | 0 4 38: 230.9 mV (-3.5) |
| 2. u rule, whole rows, taps at one word (built) | 1 5 36 (+66.2 ps): 233.2 mV (-14.3) | 0 5 44 (+58.0 ps): 227.6 mV (-14.8) | 0 5 38 (+92.8 ps): 231.9 mV (-2.5) |
| 3. as 2, taps at 4 words a point | 1 5 36: 233.2 mV (-14.3) | 1 5 44: 232.6 mV (-9.8) | 0 5 38: 231.9 mV (-2.5) |
| 4. as 2, taps at 8 words (every PRBS7 pattern) | 1 6 36: 234.2 mV (-13.3) | 1 5 44: 232.6 mV (-9.8) | 0 5 38: 231.9 mV (-2.5) |
| 5. as 4, the margin by the interpolated closure | 0 4 38 (+97.3 ps): margin not kept | 0 4 45 (+82.3 ps): margin not kept | 0 5 38: 231.9 mV |
| 6. as 4, the rows at 8 words too, extra 35.9 ps | 0 5 37 (+81.8 ps): 239.8 mV (-7.7) | 1 5 44: 232.6 mV (-9.8) | 0 5 38: 231.9 mV (-2.5) |
| 7. as 6, the rows qualified by the 1e-12 margin itself (an upper bound) | 0 5 5 (+87.7 ps): 243.5 mV (-4.0) | 0 5 4 (+68.4 ps): 235.7 mV (-6.7) | 0 5 38: 231.9 mV (-2.5) |

(The emulated taps at 8 words are the 1e-12 contour with the noise and jitter at Q(5.4e-3) / Q(1e-12) = 0.362 of
theirs: every pattern of PRBS7 seen, the Gaussian parts at the contour that 128 bits reach.)

- Every variant that keeps the margin lies 80 to 100 mV above the logic's codes of run Q; none lies within 5 mV
  of the best at typical and slow. Variant 2 is what the logic and benches/train_pin.py now do.
- Why the last 8 to 15 mV are hard: the best lies where the margin's right side just holds (its next strobe code
  fails it), and the height climbs 0.6 to 0.8 mV a ps towards it (typical, h1 1 h2 6: 234.2 mV at +66.2 ps, 245.0
  at +81.8, 247.2 at +87.7, margin lost at +97.3). To be within 5 mV the rule must place the strobe within about
  8 ps of that boundary: a fraction of a strobe step (15.5 ps typical, 24.3 ps slow), judged from an edge
  measured at a contour 40 to 60 ps wider than the 1e-12 one. Variant 5 shows that the jitter's part alone (42.5
  ps) leaves the pick 10 to 25 ps too late: the rest of the distance is the channel's patterns that a PRBS7 word
  rarely holds, and the model's independent bits at 1e-12 hold every pattern of every cursor, which PRBS7's 127
  bits do not. Even with the edges exact (variant 7) the taps ranked at the contour a count reaches choose h1 0
  against the best's 1 or 2 (6.7 mV at slow): the jitter at 7 sigma moves the phase where the post-cursor is
  sampled, and a count at 2.5 sigma does not see it.
- At slow the strobe's steps (24.3 ps) leave three codes near the best phase (codes 4, 24 and 44 at +68.4, +65.2
  and +58.0 ps); the rows' margin rounded up to whole rows (7 rows, 170 ps against 148.6 ps) keeps the rule off
  code 24 (242.1 mV with h1 2 h2 5), and code 4 has no rows below it.
- Not tried: a bathtub on the Q scale at the chosen level (long counts at two or three strobe codes beyond each
  edge, extrapolated to Q 7.03), for the strobe's margin and for the taps' rank; it needs the logic or the
  training sequence to count about 1,000 words a point at a few points, and its agreement with the model's
  independent-bit contour is bounded by what PRBS7 holds.

## The built rule, run on the RTL (2026-12-22)
The stretched axis built in rtl/ (MODE.stretch, STRETCH; rtl/tap_train.sv, rtl/margin_scan.sv, rtl/rx_byte.sv) and
benches/train_pin.py's sequence (variant 2 above), run: `python3 benches/train_pin.py --params PARAMS --pin 3
--board-mm 90 --seed 1` (rx_byte in Icarus with eight PinModels), PARAMS from `signoff sim signoff/lane.toml model
--corner C` on commit e09d794's circuits (2026-12-22; statistical eyes 245.76 / 248.46 / 233.00 mV, as run Q's
model bench gave), the heights from `python3 dev/train_study.py --case PARAMS CODES --no-best` (model estimates,
1 mV rms noise, 8 ps rms jitter, 1e-12, margin 7 x 8 ps plus two strobe steps a side). The best under the margin
is that of the table above (run Q's parameter sets give the same eyes).

| attempt | typical | slow | fast |
|---|---|---|---|
| 8. the rule as built: rows within the margin share one open level | 0 5 37 (+81.8 ps): 239.8 mV (-7.7) | 0 4 25 (+89.9 ps): 248.0 mV, margin not kept | 1 5 37 (+83.0 ps): 230.4 mV (-4.0) |
| 9. as 8, the rows within the margin share 50 mV at the slicer inputs (built) | 0 5 37 (+81.8 ps): 239.8 mV (-7.7) | 1 5 23 (+40.2 ps): 212.5 mV (-29.9) | 1 5 37 (+83.0 ps): 230.4 mV (-4.0) |
| 9 emulated (`--count-ber 4.3e-2 --passes 2`) | 1 5 36 (+66.2 ps): 233.2 mV | 1 6 23 (+40.2 ps): 213.7 mV | 0 5 37 (+83.0 ps): 226.2 mV |

- Attempt 8 at slow: at the one-word contour the eye's crossing rows (31 and 32) still passed 5 points (u 60 to 68
  and 62 to 70), so every row's margin looked clear and the tallest row, 25, was taken 6.5 rows from the crossing;
  the model's 1e-12 eye keeps less than the 106 ps margin on its right there (design notes). 0 errors in 31,984
  bits on the model at those codes.
- Attempt 9 asks the rows within the margin to share the specification's 50 mV inner eye (19, 20 and 18 u codes at
  typical, slow and fast), which no crossing row holds. At typical and fast the pick is unchanged; at slow row 24
  (+65.2 ps) has the crossing 7 rows away, row 4 has no rows below it, and rows 23 and 44 tie at 104 u codes (the
  first run is taken). The emulation gives the same slow pick (213.7 against 212.5 mV); at typical and fast the
  logic's one-word counts placed the strobe a code later than the emulation and gained 4 to 7 mV.
- The target of 5 mV is met at fast only. At slow what would reach it is a finer horizontal measure than whole rows
  of 24.3 ps: the closing phase between rows (variant 5 above lost the margin, its edge measured at the one-word
  contour) or long counts near the edges (not tried; above). The tie between rows one UI apart (23 and 44, 517.8 ps
  of delay apart, so 17.8 ps apart in the eye) is not broken by the scan's heights, which are the same.
- Each training took 157 to 189 CPU s (the process and the simulator).

Attempt 9 on the smaller logic (run S: `.ci/run` on commit cfb74a3, 2026-12-22, the lanes' own training on the
same parameter files): typical 0 5 37, 239.8 mV (the same codes); slow 1 5 23 with slicer 1's trim (0, 1) against
(0, 0) and VREF 31 against 33, 209.4 mV (-33.0); fast 1 5 36 (+73.2 ps), 224.1 mV (-10.3) against 37's 230.4. The
logic's other timing (tap_train's zones a pin a cycle, offset_cal's five-cycle steps) gave other one-word outcomes
in the scans, and at fast the pick moved by one strobe code: the rule's pick is itself uncertain by a code where
two rows' heights lie within a point of each other.
