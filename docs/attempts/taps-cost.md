# The taps bench's cost: attempts (helper "taps", 2026-12-19, schematic)

Target: about 10 CPU minutes a corner (the place the specification's bench list gives it).
Measured before: about 45 CPU minutes a corner (typical only), thresholds scattering 1 to 2 mV
with the searches' decision history.

What bounds it. The deck (benches/threshold.tcl thr::deck) holds about 745 PSP devices, of which
580 are the five tap DACs and four trim DACs; one clock of the 1 GHz transient costs 2.5 to 3.7 CPU s
(80 accepted time points a clock at a 20 ps largest step, about 12.7 ms a Newton iteration; the
higher figure with decisions near the threshold, which regenerate slowly), and a fresh operating
point 3.6 s. The rows need every code of both taps: 64 codes x 3 thresholds (PP, PM, MP: see the
bench's header) x 2 slicers. At one clock a threshold and both phases in parallel that is already
192 clocks, about 10 minutes, before any search, restart or settling clock.

## Attempt 1: the bench as rebuilt (consistent history, pairing of h1 at 63 - c with h2 at c)
- Changed: thresholds from ramps that count only decisions after 0s (thr::finder_*), three
  thresholds a code instead of four (h1 at code 63 - c and h2 at code c in one run, h2's sign
  changed in the run), one fresh operating point for h1 + and one for h1 -.
- Figures: 15 to 19 clocks a code (run 1: a parked clock, the PP ramp, a parked clock for the h2
  sign, the PM ramp; run 2: a parked clock and the MP ramp), a session's first code about 60
  clocks (coarse stages). 72.1 (typical), 79.6 (slow), 75.9 (fast) CPU minutes a corner, 1149,
  1241 and 1123 clocks (signoff sim, 2026-12-19, one session).
- Why it missed: the history rule costs parked clocks after every 1 and a repeated level where the
  other phase has just decided 1; every threshold still needs two to four counted decisions.

## Attempt 2: a larger time step (tmax 50 ps instead of 20 ps)
- Figures: 1396 instead of 1929 accepted time points for 24 clocks, 72 instead of 90 CPU s, the
  same 48 decisions (typical, code 0). In a three-code run ngspice ended at the third fresh
  operating point's first time step (no error line, the session closed): not usable as it stands.

## Attempt 3: KLU (.option klu)
- Figures: the fresh operating point of a code change failed with "singular matrix" (at
  n.xh2.xc5.xmswn with tmax 20 ps, at n.xgm.xrd.nr1 with 50 ps); the project's pipe treats that
  line as an error. Not usable (the notes know it for an HBT operating point; here it is the MOS deck).

## What would reach the target (not done; for the lead)
- A smaller deck: the h1 and trim DACs of the two slicers that are not measured are 2 x 127 of the
  745 devices; they load only those slicers' ports, and the bench only needs those slicers'
  decisions constant. Whether that still "loads every block with its real next stage" is the
  lead's call; it would give about 1.5x.
- The bench as a make target (the specification: "longer sweeps are make targets whose results
  are recorded"), with CI holding the rows by a shorter run, for instance codes 0, 1, 62, 63 and
  the carries 15/16, 31/32, 47/48 of both taps (least, most and the steps most likely to fail), is
  not the row's definition (every adjacent step) and needs the lead's decision.
