# The offset bench at the fast corner, sample 7 (helper "taps", 2026-12-19, schematic)

Row: offset.trimmed_mv <= 12 mV (8 mismatch samples, three corners). In the CI check of
2026-12-19 the fast corner's sample 7 gave no figure: a slicer decided 1 at the most negative trim.

## Analysis (no change; fast_1p26V_0C, mos_ff_mismatch, seed 7, h1 code 10, gain pad to
## summing nodes 0.5112 V/V; thresholds in mV at the pad, slicers 0 1 2 3; probe
## build/taps-helper/probe_off.tcl, the offset bench's own searches)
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
  the bleed) is ib/9, 1.56 times the step (build/taps-helper/patch_trim9/cells.spice).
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
