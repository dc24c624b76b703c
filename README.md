# Read-DFE lane: the read side of one DRAM data slice on IHP SG13G2

Product IP: the read side of one DQ bit of a DRAM data slice, a half-rate 2 Gb/s receiver in the style of a
DDR5 read path, on IHP SG13G2 1.2 V CMOS, at transistor level in hand-written ngspice SPICE. Its equaliser
is a current-domain decision-feedback equaliser: a source-degenerated NMOS transconductor turns the pad
voltage against VREF into a differential current; a binary cascoded current-steering DAC, driven by
low-swing positive-feedback switch drivers, subtracts the second tap at the summing nodes; the first tap is
loop-unrolled on four StrongARM slicers, two per half-rate phase, offset by +h1 and -h1 through the same kind
of DAC, and a mux picks on the previous decision. Around it: the 40 ohm rppd termination, an offset trim DAC
per slicer, the DQS receiver and switched-load delay into the half-rate clocks, a 2:8 deserialiser, and the
two-segment pseudo-open-drain write driver held in high impedance during reads.

The byte-lane SystemVerilog logic, the NumPy statistical-eye model, the block benches of the other rows
and the layout are not built yet: `signoff/pending` lists them, and every row not met.

## Block diagram

```
 bench: DRAM model          bench: channel ladder        IP: dq_bit (circuits/dq_bit.spice)
 34 ohm POD, 60 ps edges -- pkg 25 mm, board 90 mm, -- PAD(200 fF) -+- odt40 (40 ohm rppd to VDDQ, on)
 PRBS7 on DQ (seeded PWL),   via stub 3 mm, connector,    |          +- pod_wdrv (high impedance)
 two aggressors, DQS         2 x 15 mm, 1 pF, idle        |          +- gm_deg(pad, VREF) ==I==> dfe_core summing nodes <== tap_dac h2 (sign d[n-2])
 forwarded edge-aligned      rank at 240 ohm              |                                     4 StrongARM: +h1/-h1 even, +h1/-h1 odd
 VREF = f(6-bit code)        (coupled RLGC, skin and      |                                     <== tap_dac h1 x4, trim_dac x4 (via isolation cascodes)
                              dielectric branches)        |          unroll_mux --de,do--> deser28 --8 bits, wclk 250 MHz--> (logic: not built)
 DQS_t/DQS_c ---- own copy of the route ------------- 2 PADs, odt40 x2 -> dqs_rx -> dqs_dly(6-bit code) -> clke, clko   (circuits/dqs_path.spice)
                                                           bias_gen: one 20 uA reference in, every block's bias out
```

Leaf blocks are one `.subckt` a file in `circuits/` (ports, widths, polarities and timing in
`docs/blocks.md`); each header gives its topology, the reason for each size and its bench figures.

## Results

Every figure below is from the schematic (no block is drawn yet, so nothing is extracted) and none
from a model (the statistical model is not built yet). The lane figures are printed by the `lane` bench
(`benches/lane.tcl`) under `signoff`; their run is named in each row.

| figure | typical | slow | fast | limit (specification) | source and run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, bits compared | 0 of 258 | 0 of 258 | 0 of 258 | 0 errors; at least 254 bits after 40 settling bits | schematic, lane bench, run A |
| conditioned inner eye at the slicer inputs, differential | 224.9 mV | 214.0 mV | 205.6 mV | at least 50 mV at the slow corner, summer and slicers extracted | schematic, lane bench, run A |
| read energy, termination excluded | 3.42 pJ/bit | 3.48 pJ/bit | 4.40 pJ/bit | at most 9 pJ/bit at the typical corner | schematic, lane bench, run A |
| pulse response at the summing node (p0, p1, p2 at the cursor) | 248.8, 28.1, 10.3 mV | 253.3, 37.2, 14.1 mV | 257.2, 26.1, 9.6 mV | (none; gives the tap codes) | schematic, the lane's pulse run, run A |
| tap codes from the pulse run (h1, h2), strobe code | 2, 2; 0 (aim off by 15.6 ps) | 3, 3; 21 (10.7 ps) | 2, 2; 26 (8.2 ps) | (none; trims stay at code 0) | the same run |
| route loss at 1 GHz (channel ladder) | 4.28 dB | | | "about 5 dB"; held by `tests/test_channel.tcl` to 4 to 6 dB | ladder, `benches/channel_ac.sp`, `make tests`, 2026-12-18 |

Run A, 2026-12-19: `signoff sim signoff/lane.toml lane --corner typ_1p20V_25C,slow_1p14V_105C,fast_1p26V_0C`
at commit 4b5fdf0 gave the typical and fast columns; its slow run stopped in the strobe table (its 8 UI
runs ended before the first clock edge at codes 56 and 63, design notes), and the slow column is
`signoff sim signoff/lane.toml lane --corner slow_1p14V_105C` with the 12 UI strobe table of commit
3a8a019 (the same circuits). The table's length moved the typical corner's strobe pick from code 0 to
code 63, either side of the delay line's gap (design notes); CI's `signoff run` repeats all three corners
at every landing with the table as it is now: see "CI run" below. A run of 258 bits shows the lane
working; it proves no error rate.

CI run, 2026-12-19: `.ci/run` on a fresh clone with an empty HOME at commit 2892ccf (the circuits and
benches of this commit; what came after it changed the pending list and the docs), `signoff run
signoff/lane.toml` with every leaf on transistors, schematic figures:

| corner | errors / bits | inner eye | read energy | codes h1, h2; strobe (aim off) |
|---|---|---|---|---|
| typ_1p20V_25C | 0 / 258 | 208.4 mV | 4.715 pJ/bit | 2, 2; 63 (10.1 ps) |
| slow_1p14V_105C | 0 / 258 | 182.0 mV | 4.248 pJ/bit | 3, 3; 60 (13.3 ps) |
| fast_1p26V_0C | 0 / 258 | 219.2 mV | 4.438 pJ/bit | 2, 2; 28 (0.4 ps) |

The strobe picks differ from run A's (typical 63 against 0, slow 60 against 21): the strobe table now
starts every code from a fresh operating point, and at the slow corner, where the delay line spans more
than a clock period, two codes reach the aim a period apart. The read energy follows the strobe code
(dqs_dly's switched loads): 3.42 pJ/bit at code 0 and 4.72 pJ/bit at code 63 at the typical corner. The
whole CI run took 31 minutes on the wall clock on 8 cores.

The lane's cost, measured: 15.9 CPU seconds per compared bit at the typical corner (`/usr/bin/time -v
signoff sim signoff/lane.toml lane --corner typ_1p20V_25C` on 2026-12-19 at the working tree just before
commit 4b5fdf0, whose decks differed only in the strobe aim: user time 4,113 s for the pulse run, the
strobe table and three PRBS segments; 258 bits compared and 506 lane bits simulated in all, about 8.1 CPU
s per simulated bit; 27 minutes on the wall clock with the segments side by side). The strobe table's
runs are 12 UI long since, not 8, about 2 % more.

![route loss](docs/img/channel_loss.png) ![eye at the slicer inputs, typical corner](docs/img/eye_typ_1p20V_25C.png)

The route is mild for a DDR5-style read (4.28 dB at 1 GHz): at the typical corner the pulse response's
first post-cursor is 11 % of its cursor and the second 4 %, so the taps take codes 2 and 2 of 31. The eye
(from the typical corner's run in run A, `scripts/plot_eye.py`) is folded on the sampling edges plus the
slicer's 37 ps aperture, coloured by the previous bit; the pulse rises in two steps about 150 ps apart.

Block figures at the typical corner (schematic, their block benches in `benches/blocks/`, 2026-12-18 and
19; each block's header has the rest and the slow and fast figures where they were run):

| block | figure |
|---|---|
| `odt40` | 40.15 ohm at 0.55 V, 40.04 ohm at 0.88 V (pad to VDDQ); 9.1 fF at the pad |
| `gm_deg` | Gm 1.014 mS; 0.507 V/V into the summing loads |
| `dfe_core` | thresholds at code 0 with the lane's DAC wiring -6.0 to -1.1 mV; 1.39 to 1.50 mV/uA at the jk ports; resolution 220 to 245 ps at 50 mV; aperture 30 to 43 ps after the clock edge |
| `tap_dac` | LSB 5.12 uA (ib/4), full code 158.8 uA, DNL within 0.001 LSB (no mismatch) |
| `trim_dac` | LSB 1.285 uA (ib/16), full code 39.8 uA |
| `dqs_rx` | 233 / 242 ps from the pad crossing, duty cycle 50.96 % |
| `dqs_dly` | range 975 ps over 64 codes, steps 14.9 to 15.7 ps, monotonic; slow 1541 ps (steps to 25.4 ps), fast 616 ps |
| `unroll_mux` | q to de 102 to 116 ps (target under 100 ps: missed) |
| `deser28` | clke to wclk 404 ps, wclk to word 120 ps; 0 errors over 16 words |
| `pod_wdrv` | pull-down 33.4 / 37.0 ohm at 0.55 / 0.88 V; in high impedance 2.1 nA and 147 fF at the pad |

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, installed on this kind of machine
(`signoff help`). Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which is the list of what is not met yet. The configuration is
`signoff/lane.toml`, which includes the locked `signoff/lane.limits.toml` (the specification's corners and
rows) and names every leaf block as a cell with its schematic, and the bench `lane` (`benches/lane.tcl`).

Until the logic exists, the lane's tap codes come from a pulse-response run of the lane's own front end at
the same corner, and the strobe delay code from its own strobe-table run; the four trims stay at code 0.
`signoff` judges the row `prbs_errors` by its figure, which is 0 at every corner with those codes, so the
row shows as met, and a pending row under it would itself be a failure. The specification asks for the
codes that the logic found, so the row is met only with the pulse run's codes: `signoff/pending` says so
under the project's key `prbs_errors_with_logic_codes` until the logic trains the lane. Likewise
`inner_eye` is met on the schematic (214.0 mV at the slow corner, run A), while the specification asks for
the summer and slicers extracted from a layout; the key `inner_eye_extracted` stands for what is left.

## Use

Set-up on a fresh machine of this kind (ngspice 45, the kit under `$PDK_ROOT` and `signoff` come with it):

    git clone <this repository> lane && cd lane
    bash .ci/setup --plots

The lane at the typical corner (one bench, one corner: about 70 CPU minutes, 27 minutes on the wall clock
with three cores):

    make lane CORNER=typ_1p20V_25C

The tests, as CI runs them (the own tests, then `signoff run` whole on each `signoff/*.toml`):

    make test

`make` alone lists every target. `.ci/run` is what CI runs: it installs what it uses, runs `make test` and
prints `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | the leaf blocks, one `.subckt` a file, and the two levels above (`dq_bit`, `dqs_path`) |
| `channel/` | the route's per-unit-length values (`rlgc.tcl`), its generator and the generated ladders |
| `benches/` | the lane bench (`lane.tcl`), the DRAM model, the channel's `.ac` bench; `blocks/` the block benches used while designing |
| `scripts/` | running ngspice, the lane's measurements, the PRBS source, plots |
| `tests/` | the own tests of the measurement code, the PRBS source, the channel loss and the lane's failure paths |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/` | the project's copy of the block page with its choices, design notes, images |
| `dev/` | the behavioural stand-ins used to bring the lane up (development only, never a signoff cell) |
