# Attempts: a circuit fault that moves a row of the model (pending key fault_circuit_model)

The issue asks for a planted circuit slip that a model row catches, for instance a slip in gm_deg's
degeneration resistor caught by the statistical-eye rows (model bench, slow corner: at least 0.3 UI and
25 mV; the product gives 0.744 UI and 240.4 mV, model estimate). signoff counts a fault as caught only when
the row prints a figure past its limit; a bench that stops with no figure is an error, not a catch.
All runs below: 2026-12-19, schematic, `signoff sim signoff/lane.toml model --corner slow_1p14V_105C` on a
patched copy of the tree (the helper "faults"), and offline fits of those runs' block tables with the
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

Analysis: the eye rows sit far below this lane's eye (25 mV against 240 mV at the slow corner), and the
fit's sanity bounds (gain at least 0.2 V/V, pole pair at least 1 GHz, misfit at most 3 %) reject every front
end that would close the eye before the eye reaches the rows; slicer offsets are trimmed and the tap codes
are the model's best, so no other block result moves the eye that far. Another kind of slip, or a row on
the fit's own acceptance, would be needed; neither is built. The key stays in signoff/pending.
