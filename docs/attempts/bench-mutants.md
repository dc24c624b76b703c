# Attempts: mutants planted on a copy of the bench code, and what the own tests catch

A record of what was run (2026-12-21), not a part of the product. Each mutant is one exact text replacement in
one file of a copy of the tree (its files as committed, without .git and build/); in that copy every file of the
Makefile's TESTS list was run (`tclsh FILE` from the copy's root, one file at a time; the files that start
ngspice, on tiny decks or up to a deck's first error, are tests/test_channel.tcl, test_lanemeas.tcl (two side by
side for a moment), test_lane_inputs.tcl, test_pad_ac.tcl and test_threshold_gain.tcl), and a mutant counts as
caught by each file that exits non-zero. Python and logic tests (PYTESTS, LOGICTESTS) were not run on the
mutants: none of them reads the Tcl bench code. The line is the mutated line's in the tree of the run. No mutant was run through
signoff or on a real simulation of the lane, the offset or the taps benches.

## The record: 49 mutants on commit dd09bc4 (15:14 to 15:26 UTC, 11.5 minutes on the wall clock)
All 49 caught. "first" names the first check of the file that failed.

| mutant | file:line | caught by |
|---|---|---|
| thr::gain: the pad-to-summing gain doubled | benches/threshold.tcl:646 | test_threshold_gain.tcl: 4 checks, first "gain: pad to summing nodes, 0.7 V/V"; test_offset_main.tcl: 6 checks, first "untrimmed_mv: the worst of 7.296, -10.416, 4.464, -1.968 mV" |
| thr::gain: d / u at one point in place of the change of d over the change of u | benches/threshold.tcl:646 | test_threshold_gain.tcl: 3 checks, first "gain: pad to summing nodes, 0.7 V/V"; test_offset_main.tcl: 6 checks, first "untrimmed_mv: the worst of 7.296, -10.416, 4.464, -1.968 mV" |
| thr::op_at: pad minus VREF read as VREF minus pad (a sign swapped) | benches/threshold.tcl:618 | test_threshold_gain.tcl: 15 checks, first "op_at: level 0 with the eq deck's map (the generator at VREF's source): the pad" |
| thr::op_at: the summing nodes read as sumn - sump | benches/threshold.tcl:618 | test_threshold_gain.tcl: 7 checks, first "op_at: and the summing nodes, 0.7 of it plus the 4 mV offset" |
| thr::level_map: the two operating points' pads swapped (a sign) | benches/threshold.tcl:634 | test_threshold_gain.tcl: 8 checks, first "level_map: runs on the ideal deck"; test_offset_main.tcl: 5 checks, first "offset bench on the stand-in: exit 0" |
| thr::level_map: the generator's step taken twice as large (the slope halved) | benches/threshold.tcl:634 | test_threshold_gain.tcl: 6 checks, first "level_map: a = 84 / 50 (the pad follows 50/84 of the generator)"; test_offset_main.tcl: 7 checks, first "untrimmed_mv: the worst of 7.296, -10.416, 4.464, -1.968 mV" |
| thr::gain: the levels not put back to 0 after it | benches/threshold.tcl:643 | test_threshold_gain.tcl: 1 check, first "gain: leaves both levels at 0 (the pad at VREF)" |
| thr::finder_update: a slicer stuck at 1 never fails (the loop that hung before) | benches/threshold.tcl:149 | test_threshold.tcl: 1 check, first "finder: a slicer stuck at 1 fails after six parked 1s" |
| lane::prbs: energy a bit doubled | benches/lane.tcl:563 | test_lane_prbs.tcl: 3 checks, first "prbs: energy a bit, the read power times one UI (2.32 pJ)" |
| lane::prbs_measure: the slicer input read as sumn - sump | benches/lane.tcl:513 | test_lane_prbs.tcl: 15 checks, first "prbs_measure: the slicer input sump - sumn at each, by the bit and the one before" |
| lane::received: the latency two bits off | benches/lane.tcl:488 | test_lane_prbs.tcl: 23 checks, first "received: the latency, 13 bits (the first word holds bits -4 to 3)" |
| lane::received: the bit being sent at the first word two bits off (latency and alignment with it) | benches/lane.tcl:487 | test_lane_prbs.tcl: 8 checks, first "received: the bit being sent at the first word after reset (bit 9)" |
| lane::prbs_measure: the read power's window starts 8 bits early | benches/lane.tcl:518 | test_lane_prbs.tcl: 6 checks, first "prbs_measure: read power over the compared bits, 1.2 x 2.5 + 1.2 x 1.0 + 1.1 x 0.4 mW" |
| lane::prbs_measure: the I/O supply's power at VDD in place of VDDQ | benches/lane.tcl:524 | test_lane_prbs.tcl: 6 checks, first "prbs_measure: read power over the compared bits, 1.2 x 2.5 + 1.2 x 1.0 + 1.1 x 0.4 mW" |
| lane::prbs: the segments' read power averaged without their bits' weights | benches/lane.tcl:557 | test_lane_prbs.tcl: 2 checks, first "two segments: the read power weighted by the segments' bits" |
| lane::prbs: the eye's bits one position off its samples | benches/lane.tcl:554 | test_lane_prbs.tcl: 11 checks, first "prbs: runs" |
| lane::prbs: the errors of the last segment only | benches/lane.tcl:543 | test_lane_prbs.tcl: 1 check, first "two segments" |
| lane::received: the words before the reset plus 8 ns kept | benches/lane.tcl:477 | test_lane_prbs.tcl: 4 checks, first "received: the bit being sent at the first word after reset (bit 9)" |
| taps::main: the last taps step (62-63) dropped | benches/taps.tcl:499 | test_taps_main.tcl: 8 checks, first "main, CI's codes, one session: h2 least, most, step, least step (mV)" |
| taps::figures: least takes the smaller of the two slicers (the better, not the worse) | benches/taps.tcl:227 | test_taps.tcl: 3 checks, first "figures: h2 least, the larger magnitude at code 0 (slicer 2)"; test_taps_main.tcl: 7 checks, first "main, CI's codes, one session: h2 least, most, step, least step (mV)" |
| taps::tap_values: h1's sign swapped | benches/taps.tcl:192 | test_taps.tcl: 5 checks, first "figures: h1 most (code 63, from the row of code 0)"; test_taps_main.tcl: 7 checks, first "main: h1 least, most, step, least step (mV)" |
| taps::write_table: h1's two slicers' columns swapped in the table | benches/taps.tcl:489 | test_taps_main.tcl: 1 check, first "main: a row's thresholds and tap values (code 63: PP0, PM0, MP0; h2 on slicer 0, h1 at code 0 on slicer 2)" |
| taps::child: a later part's warm-up code not dropped | benches/taps.tcl:450 | test_taps.tcl: 1 check, first "mock loop: a later part writes its own codes only (its warm-up code dropped)"; test_taps_main.tcl: 8 checks, first "main, two sessions, swapped: runs" |
| taps (top level): a figure printed twice | benches/taps.tcl:561 | test_taps_main.tcl: 3 checks, first "whole bench: each once" |
| taps (top level): most printed from least | benches/taps.tcl:562 | test_taps_main.tcl: 2 checks, first "whole bench: h1_most_mv (the stand-in's 185.1 mV)" |
| off::main: code 28's offsets taken from code 10's thresholds | benches/offset.tcl:357 | test_offset_main.tcl: 2 checks, first "trimmed_mv: the worst over codes 10 and 28 (slicer 1 at code 28, 2.832 mV)" |
| off::main: the gain doubled | benches/offset.tcl:325 | test_offset_main.tcl: 6 checks, first "untrimmed_mv: the worst of 7.296, -10.416, 4.464, -1.968 mV" |
| off::main: untrimmed offsets from sign 1's thresholds alone (h1 not cancelled) | benches/offset.tcl:332 | test_offset_main.tcl: 2 checks, first "untrimmed_mv: the worst of 7.296, -10.416, 4.464, -1.968 mV" |
| offset (top level): trimmed_mv printed from the untrimmed figure | benches/offset.tcl:386 | test_offset_main.tcl: 1 check, first "trimmed_mv: the worst over codes 10 and 28 (slicer 1 at code 28, 2.832 mV)" |
| offset (top level): a figure printed twice | benches/offset.tcl:385 | test_offset_main.tcl: 1 check, first "one line a figure, no other '='" |
| mb::figures: a repeated figure accepted | scripts/modelbench.tcl:725 | test_modelbench.tcl: 2 checks, first "figures: one figure printed twice (two lines, the other missing)" |
| mb::figures: an unknown figure name accepted | scripts/modelbench.tcl:724 | test_modelbench.tcl: 2 checks, first "figures: an unknown figure name" |
| mb::blocks: code 5's slicer inputs from code 0's thresholds | scripts/modelbench.tcl:690 | test_modelbench.tcl: 1 check, first "blocks: h1 code 5, +-9 mV about them" |
| mb::blocks: deck K's levels before the edges and at the sampling instant swapped | scripts/modelbench.tcl:698 | test_modelbench.tcl: 1 check, first "blocks: deck K's levels before the edges and at the sampling instant" |
| mb::blocks: the front end's real and imaginary parts swapped | scripts/modelbench.tcl:695 | test_modelbench.tcl: 1 check, first "blocks: the front end's ac, real and imaginary parts" |
| lane::prbs: the latency check's report takes the segment farthest from failing, not the closest | benches/lane.tcl:545 | test_lane_prbs.tcl: 1 check, first "two segments: the report is the segment nearest to failing, {lat errors bits errors-at-13 segment}" |
| lane::tail: one bit more of tail | benches/lane.tcl:405 | test_lane_streams.tcl: 1 check, first "tail for a 1 ns cursor delay"; test_lane_prbs.tcl: 2 checks, first "prbs: the tail, 2 x 6 + 8 + ceil((317 ps + 0.9 ns) / UI) + 1 bits" |
| lane::received: one word more than word_bases placed | benches/lane.tcl:483 | test_lane_prbs.tcl: 1 check, first "received, clocks from bit 8: the stream from bit 12, the words word_bases left out not in it" |
| taps::figures: most takes the larger of the two slicers (the better) | benches/taps.tcl:228 | test_taps.tcl: 4 checks, first "figures: h2 most, the smaller at code 63 (slicer 0)"; test_taps_main.tcl: 8 checks, first "main, CI's codes, one session: h2 least, most, step, least step (mV)" |
| mb::blocks: the trim value recorded twice what the session set | scripts/modelbench.tcl:691 | test_modelbench.tcl: 1 check, first "blocks: the trim values" |
| thr::gain: the pad's change taken with its sign swapped | benches/threshold.tcl:644 | test_threshold_gain.tcl: 5 checks, first "gain: pad to summing nodes, 0.7 V/V"; test_offset_main.tcl: 5 checks, first "offset bench on the stand-in: exit 0" |
| mb::kick_deck: deck K writes sumn - sump (a deck's own text) | scripts/modelbench.tcl:640 | test_modelbench.tcl: 1 check, first "decks: deck K's differential is sump - sumn, written with the clocks" |
| off::main: the untrimmed sign-0 thresholds taken at h1 sign 1 | benches/offset.tcl:331 | test_offset_main.tcl: 5 checks, first "offset bench on the stand-in: exit 0" |
| lane::prbs_measure: the sampling instant twice the aperture after the edge | benches/lane.tcl:510 | test_lane_prbs.tcl: 3 checks, first "prbs_measure: the first at bit 40's cursor (10 ns + 40 UI + 317 ps)" |
| taps::main: the rows of the first part alone read | benches/taps.tcl:521 | test_taps_main.tcl: 7 checks, first "main, two sessions, swapped: runs" |
| lane::received: the words from the reset plus 4 ns | benches/lane.tcl:477 | test_lane_prbs.tcl: 4 checks, first "received: the bit being sent at the first word after reset (bit 9)" |
| lane::main: energy_pj_per_bit printed doubled | benches/lane.tcl:725 | test_lane_prbs.tcl: 1 check, first "main: energy_pj_per_bit" |
| lane::main: inner_eye_mv printed from the eye after a 1 | benches/lane.tcl:723 | test_lane_prbs.tcl: 1 check, first "main: inner_eye_mv" |
| lane::main: the model's error taken over the model's eye, not the lane's | benches/lane.tcl:715 | test_lane_prbs.tcl: 1 check, first "main: model_error_pct, |130 - 125| / 125" |

## The runs before it, and what each miss brought
- Commit 719cf83 (35 mutants, the first 35 above): 33 caught; missed: taps (top level) a figure printed twice,
  and most printed from least. The tests then exercised taps::main with stand-in part sessions but not the
  script's own printing. Fix: tests/test_taps_main.tcl runs `tclsh benches/taps.tcl` whole on the stand-in
  ngspice (tests/stand_in_ngspice.tcl) and reads its eight printed figures by name (commit e702656).
- Commit e702656 (42 mutants): 39 caught; missed: lane::prbs's latency-check report taken from the segment
  farthest from failing (one segment, or two whose report was not checked); lane::received taking one word more
  than word_bases placed (the synthetic clocks started early enough that word_bases placed every word, so the
  mutant changed nothing); deck K writing sumn - sump (a deck's own text, which no test read). Fix: the
  two-segment case checks the report against each segment measured alone, a case with clocks that start late
  (words that word_bases leaves out), and a check that the model bench's decks read sump - sumn (commit 89dfe21).
- Commit 89dfe21 (46 mutants): all caught. Commit 26b7bad (49, with three on lane::main's printed figures, which
  a new test of lane::main with its model, training and comparison parts stubbed covers): all caught; in that run
  five catches were a test file stopping at an uncaught error rather than a failed check. Fix: the new tests'
  top-level calls go through the harness's `runs` (a call whose error is a failed check; commit dd09bc4).

## What the mutants do not reach
- The decks' text beyond the summing nodes' sign of the model bench (the lane's PRBS deck, deck A's ac and
  sweeps, the threshold deck): only a real simulation tells a wrong node or source there; the benches run under
  signoff do.
- The threshold library's ramps and thr::measure were mutated here only through thr::finder_update's limit; they
  have their own tests (tests/test_threshold.tcl, tests/test_taps.tcl), not rerun against mutants of theirs here.
- lane::model_part, lane::train and lane::model_compare (stubbed in the lane::main test; the fit and the training
  are Python and Icarus runs with tests of their own).
