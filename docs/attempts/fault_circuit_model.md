# Attempts: a circuit fault that moves a row of the model (pending key fault_circuit_model)

The aim (signoff/pending: fault_circuit_model): a planted circuit slip that a model row catches, for
instance a slip in gm_deg's degeneration resistor caught by the statistical-eye rows (model bench, slow
corner: at least 0.3 UI and 25 mV; the product gives 0.744 UI and 240.4 mV, model estimate). signoff counts
a fault as caught only when the row prints a figure past its limit; a bench that stops with no figure is an error, not a catch.
All runs below: 2026-12-19, schematic, `signoff sim signoff/lane.toml model --corner slow_1p14V_105C` on a
patched copy of the tree, and offline fits of those runs' block tables with the
project's model/fitbench.py (model estimates).

1. **gm_deg's degeneration resistor at l=37u (a dropped decimal point in 3.7u).** The bench stopped in the
   threshold search (a 0 decision at a generator level above a 1) and printed no figure. Fitted offline, the
   front end's gain was 0.130 V/V (product 0.506), which the fit's sanity bound (0.2) rejects; with the bounds
   set aside the eye would still be 47.6 mV and 0.712 UI: the degeneration's bypass capacitor keeps the
   high-frequency gain, so the eye stays above the rows.
2. **The same resistor at w=1u (R doubled).** The threshold session's first operating point stopped on a
   singular-matrix warning (no figure); offline, the fit's misfit (3.18 %) exceeds its 3 % bound; the eye
   would be 154.8 mV with the bounds set aside.
3. **Capacitance added on the summing nodes (a wire or a device drawn on the wrong net), screened from deck
   A's ac.** Up to 1050 fF a node the fit accepts it and the eye is still 85.6 mV and 0.620 UI; from
   1100 fF the fit's 1 GHz pole bound rejects it; about 1.8 pF a node would fail both rows (11.8 mV,
   0.208 UI with the bounds set aside).

Attempts 4 to 6 and the bench experiment below: 2026-12-19, schematic, `signoff sim signoff/lane.toml model
--corner slow_1p14V_105C` on patched copies of the tree (commit 2cfdad8 with the working tree's uncommitted
edits of the time), and offline fits of their block tables with the project's
model/fitbench.py (model estimates). The product on the same bench: 0.744 UI and 240.388 mV.

4. **gm_deg's four divider capacitors with sides a tenth of their value (1.48 um and 1.285 um for 14.8 and
   12.85 um, a decimal point slipped): each MIM about a hundredth, the divider no longer compensated.** The
   front end's fit takes it: 0.5014 V/V (the dc sweep's slope 0.5014), zero 1.56 GHz, real poles 0.159 and
   9.2 GHz (pole pair 1.21 GHz, damping 3.87), misfit 0.20 %. The bench stopped with no figure: slicer 0's
   h1 step 11.93 mV a code (bound 10; product 2.30) and deck K's levels before the edges 6.38 mV from the
   static map (bound 3; product 1.06). Both come from the slow pole in the clocked decks: the threshold
   session sets each phase's generator level every clock and the pad alternates between the even and the
   odd level every UI, so a slicer sees its own probe mixed with the other phase's; deck K reads its levels
   from 1.5 ns after each change, where a 1 ns tail has not yet settled. Offline, with the product's clocked
   results in place of these (the slip touches neither the slicers nor the DACs): 0.044 UI and 1.97 mV.
5. **gm_deg's tail sources at w=8.6u instead of 86u (a dropped digit: a tenth of the tail current).** The
   bench stopped with no figure: the fit found no stable form (no delay gave a stable pole pair with a
   left-half-plane zero); the front end is 0.177 V/V (dc slope 0.1774), under the 0.2 gain bound, and flat within
   1.5 dB up to 10 GHz (0.149 V/V there). A miss even with the bounds set aside: about 75 mV (model estimate,
   the gain with two stand-in poles at 8 and 30 GHz, not a fit).
6. **Only the pad side's upper divider capacitor xc1p at sides 1.48 um (one line of attempt 4's slip).** The
   threshold session stopped (a 0 at a generator level above a 1). Fitted offline: 0.4993 V/V, misfit
   0.12 %, real poles 40 MHz and 6.8 GHz (pole pair 0.53 GHz): below the fit's 1 GHz pole bound and below
   the 0.1 GHz that the parameter schema (model/frontend.py) allows any pole, so reconsidering the fit's
   bound would not let the model take it either.

7. **Attempt 4's slip on a model bench whose clocked decks wait for settled levels** (
   2026-12-19, a proposed scripts/modelbench.tcl kept in build/, not installed): the threshold session reads the
   summing-node differential 20 ps before each clock edge and counts a phase's decision only within 3 mV of
   deck A's static map (a miss holds the level another clock, then one level on both phases until settled;
   more than 16 misses on a level fail the bench); deck K holds each level 6 ns and reads it from 3.5 ns. The
   product's figures were unchanged at all three corners (0.744 UI; 250.35 / 240.388 / 254.4 mV, no read
   rejected; deck K's gain and pull within 1 %). On the patched copy (slow) deck K passed (0.98 mV from the
   map) but the session stopped on "a 0 above a 1": on levels held for several clocks a slicer's threshold
   follows its own last decisions (slicer 2 decided 1 at -1.14 mV after a 0 and 0 at +1.41 mV after 1s), the
   slicer's memory (signoff/pending: slicer_memory), which attempt 4's experiment had passed only by widening
   the search's consistency check to five brackets. Not installed: no catch, and the product at slow came
   within 0.04 mV of the 3 mV tolerance. A catch needs held-level searches that fix the decision history
   before each counted decision (as the taps bench does), or a slicer without the memory.

Bench experiment (a copy of scripts/modelbench.tcl, not a change to the product): the threshold session
with one probe level on both phases, held 6 clocks and read at the group's last edges, the four searches
probing by turns (and the search's consistency margin raised to five brackets, as the slicer's 3 mV
memory shows under held levels), and deck K held 8 ns a level and read from 5 ns after each change. The
product prints 0.744 UI and 240.388 mV on it (deck K within 0.40 mV; 186 clocks in the session against
22); attempt 4's patch prints 0.012 UI and 0.324 mV, both rows failed with figures (front end as in
attempt 4; h1 steps 2.57 and 2.86 mV a code; deck K within 0.26 mV). The bench took about 15 CPU min
against about 4.5.

Analysis: the eye rows sit far below this lane's eye (25 mV against 240 mV at the slow corner). Within the
fit's bounds only a front end whose pulse has a tail beyond the second cursor closes the model's eye (a
gain of 0.2 V/V alone leaves 88.9 mV; offsets are trimmed, the tap codes are the model's best, the pad
capacitance barely moves it: 236.2 mV at its 1000 fF bound), and the fit's form describes such a tail well
(attempt 4: misfit 0.20 %). What stops it is the bench's clocked decks, which assume a front end settled
within a clock: deck K's check bounds the tail between 1.5 and 3.7 ns directly. For the fitted form with
the zero at 1.56 GHz and the fast pole at 9.2 GHz, at 0.5 V/V (model estimates): slow pole 0.159 GHz, deck
K residual 6.4 mV, eye 0.052 UI and 2.2 mV; 0.20 GHz, 3.5 mV, 0.368 UI and 39.6 mV; 0.25 GHz, 1.8 mV,
0.560 UI and 71.0 mV: the check's 3 mV comes before the rows. The residual scales with the gain and the
rows do not, so a window exists near 0.3 V/V and a 0.2 GHz slow pole (eye 0.312 UI and 19.5 mV, deck K
about 2.1 mV, and the threshold session, emulated on that linear front end, h1 steps of 4.0 to 7.4 mV a
code: inside their bounds though about 2.5 times the true ones, which no check of the fit notices); no
single plausible slip was found there (the divider's ratio is resistive, so its slips keep the gain at
0.5 and put the pole at 160 MHz or below; the gain slips keep the band wide). With clocked decks that
settle, attempt 4's slip is caught with figures (the experiment above); on the bench as committed it is
not. No bound of the fit was changed. The key stays in signoff/pending.
