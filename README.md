# Read-DFE lane: the read side of one DRAM data slice on IHP SG13G2

Product IP: the read side of one DQ bit of a DRAM data slice, a half-rate 2 Gb/s receiver in the style of a
DDR5 read path, on IHP SG13G2 1.2 V CMOS, at transistor level in hand-written ngspice SPICE. Its equaliser
is a current-domain decision-feedback equaliser: a source-degenerated NMOS transconductor turns the pad
voltage against VREF into a differential current; a binary cascoded current-steering DAC, driven by
low-swing positive-feedback switch drivers, subtracts the second tap at the summing nodes; the first tap is
loop-unrolled on four StrongARM slicers, two per half-rate phase, offset by +h1 and -h1 through the same kind
of DAC, and a mux picks on the previous decision. Around it: the 40 ohm rppd termination, an offset trim DAC
per slicer, the DQS receiver and switched-load delay into the half-rate clocks, a 2:8 deserialiser, and the
two-segment pseudo-open-drain write driver held in high impedance during reads. The equaliser (the
transconductor, the tap and trim DACs, the summer and slicers, the mux) is one subcircuit,
`circuits/dq_eq.spice`, that `dq_bit` and the taps, offset and model benches share; under `cal_en` (the
offset calibration's input mode) a PMOS joins the transconductor's two input dividers, so the slicers see
zero input while the pad sits where the read leaves it (at VDDQ, termination on, both drivers off).

Beside the bit: the byte-lane SystemVerilog logic (`rtl/`: read FIFOs and gearboxes on the deserialisers' word
clocks, PRBS7 generators and checkers, two-sign offset calibration with a time-out, tap training by code
search, margin scan, registers) with a cocotb bench that closes its loops around the model, and the NumPy
statistical-eye model (`model/`: the channel in scikit-rf from the same per-unit-length values as the ngspice
ladder, the front end, taps, offsets, strobe table and the slicers' sampling instant fitted to block
simulations at the corner, margin maps for the eight pins of the byte). The lane bench fits the model at its
corner, lets the logic (RTL in Icarus) train a pin on it, and runs the transistor lane with the codes the
logic found. The summer and its four slicers (`dfe_core`) are drawn in KLayout from the kit's PCells
(`layout/dfe_core.py`, picture in `docs/img/dfe_core_layout.png`), DRC and LVS clean
(`signoff/dfe_core.toml`); the lane's benches simulate that block's extraction (its layout key in
`signoff/lane.toml`; the schematic's wiring estimates gone from `circuits/dq_eq.spice`). The datasheet is `docs/datasheet.md` (its results table, `docs/results.md`, generated from a
sign-off run's folder by `scripts/datasheet_results.py`). Not built yet: the OpenROAD flow; `signoff/pending`
lists it, and every row not met.

The logic's size (yosys generic `synth -flatten` of rx_byte as `tests/logic/test_synth.tcl` runs it, 2026-12-22):
28,566 cells and 6,691 flip-flops, at most 32 gate levels into a register (33,640 cells, 7,179 flip-flops and 39
levels before the smaller calibration, zones, gearbox slip and resets of `docs/blocks.md`); the eight read FIFOs
(2,048 bits) and the margin map (1,152 bits) are flip-flops. The aim for the flow, about 12,000 cells and 2,000
flip-flops, is not reached; the flow has not run on this logic.

## Block diagram

```
 bench: DRAM model          bench: channel ladder        IP: dq_bit (circuits/dq_bit.spice)
 34 ohm POD, 60 ps edges -- pkg 25 mm, board 90 mm, -- PAD(200 fF) -+- odt40 (40 ohm rppd to VDDQ, on)
 PRBS7 on DQ (seeded PWL),   via stub 3 mm, connector,    |          +- pod_wdrv (high impedance)
 PRBS9, PRBS11 aggressors,   2 x 15 mm, 1 pF, idle        |          +- gm_deg(pad, VREF, cal_en) ==I==> dfe_core summing nodes <== tap_dac h2 (sign d[n-2])
 DQS edge-aligned, preamble  rank at 240 ohm              |                                     4 StrongARM: +h1/-h1 even, +h1/-h1 odd
 VREF = f(6-bit code)        (coupled RLGC, skin and      |                                     <== tap_dac h1 x4, trim_dac x4 (jk ports: PMOS diodes, mirrors)
                              dielectric branches)        |          unroll_mux --de,do--> deser28 --8 bits, wclk 250 MHz--> rtl/rx_byte (run on the model)
 DQS_t/DQS_c ---- own copy of the route ------------- 2 PADs, odt40 x2 -> dqs_rx -> dqs_dly(6-bit code) -> clke, clko to the byte's 8 DQ bits (circuits/dqs_path.spice)
                                                           bias_gen: one 20 uA reference in, every block's bias out
```

Leaf blocks are one `.subckt` a file in `circuits/` (ports, widths, polarities and timing in
`docs/blocks.md`); each header gives its topology, the reason for each size and its bench figures.

## Results

Run S (`/usr/bin/time -v bash .ci/run` on a fresh clone of commit cfb74a3 with an empty HOME, 8 cores of the faster
kind (AMD EPYC, 16 MiB of L3), other model-bench runs beside it on up to 3 cores for its first 18 minutes,
2026-12-22; exit 0, 46.6 minutes on the wall clock and 314 CPU minutes (user 18,752 s, system 83 s); the lane's
configuration SIGNOFF OPEN, its three flow rows open; the drawn block's SIGNOFF PASS) is the run of the lane's and
the logic bench's rows below, with the training on the stretched axis and the smaller logic; it gave run Q's
figure for every other row. Run R (commit 8e7c4d2, before the smaller logic; exit 0, 46.7 minutes on the wall clock
and 314 CPU minutes on that kind with one low-priority process beside it) trained the same codes at typical and
other trims and VREF at slow and fast (below). Neither run's cost is set against the slower kind (ci_time stands on
run Q).

The byte's runs (2026-12-23, a working tree of this change on 8 cores of an Intel Xeon at 2.0 GHz, other runs beside
them): one strobe path clocks the byte's eight DQ bits, and the lane and strobe benches now load clke and clko with
them (the simulated bit and seven more as its MIM equivalent; docs/design-notes.md, the strobe path sized for one DQ
bit). `signoff sim signoff/lane.toml strobe --corner typ_1p20V_25C,slow_1p14V_105C,fast_1p26V_0C -j 3` and
`signoff sim signoff/lane.toml lane --corner C` at the three corners (slow after the training's trim-offset
measure, below) gave the lane's and the strobe bench's rows below; the other rows' benches do not hold the strobe
path. With the byte on the clocks the lane's PRBS runs took 1,963 / 1,784 / 2,050 CPU s (typical / slow / fast;
the lane 3,279 / 3,256 / 3,321 CPU s in all; typical and fast side by side on a machine loaded to 6 to 14, slow on
one loaded to about 3), the strobe bench about 870 CPU s a corner (loaded to 6 to 14).

Run Q (`/usr/bin/time -v bash .ci/run`, sampled by `dev/ci_cpu.py`, on a fresh clone of commit 08a12b8 with an
empty HOME, 8 cores of the slower kind (AMD EPYC at 2.0 GHz, 8 MiB of L3), nothing else running, 2026-12-22; exit 0;
the lane's configuration SIGNOFF OPEN, its three flow rows open; the drawn block's SIGNOFF PASS, its locked row at
the three corners) is the run of the table below: every row at each corner is in `docs/results.md` and
`docs/results-dfe_core.md` (generated from its folders by `scripts/datasheet_results.py`). The clone of run Q lay
where no `../shared` stood beside it, so signoff's lock check read "not applicable" there; `signoff lock` in the
working tree of the same commit gave LOCK PASS. Run Q gave every figure of run P (commit 73d8854, 2026-12-21) to the
last digit but these: slow slicer 0's trim (0, 1) against (0, 0), with the slow lane's inner eye 193.03 against
193.01 mV, its model error 1.18 against 1.19 % and its read energy 3.438 against 3.434 pJ/bit (the model's threshold
session now runs on the DQ bit with deser28's input load in its place: `docs/attempts/ci-time.md`, attempt 20); and
the lane's offsets, whose bench now runs the equaliser without its h2 tap_dac and unroll_mux (their measured loads as
kit MIMs), so that ngspice draws other mismatch samples from the same seeds (attempt 24). dfe_core is simulated from
its extraction in every bench that holds it, every other block from its schematic; figures are the transistors'
unless the row says model. A run of 254 bits shows the lane working; it proves no error rate.

| figure | typical | slow | fast | limit (specification) | source and run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s with the logic's codes, bits compared after 40 settling bits | 0 of 254 | 0 of 254 | 0 of 254 | 0 errors in at least 254 bits | transistors, dfe_core extracted, the byte's eight DQ bits on the strobe path's clocks, lane bench, the byte's runs |
| conditioned inner eye at the slicer inputs, differential, at the sampling instant | 238.33 mV | 244.93 mV | 223.34 mV | at least 50 mV at the slow corner, summer and slicers extracted | dfe_core extracted, lane bench, the byte's runs (run S, one DQ bit on the clocks: 238.71 / 241.75 / 220.06 mV) |
| the model's conditioned eye for the same bits and codes; its error against the lane | 239.7 mV; 0.58 % | 236.6 mV; 3.39 % | 245.2 mV; 9.79 % | at most 20 % | model fitted at the corner (lane bench), the byte's runs (run S: 0.27 / 3.46 / 10.29 %) |
| read energy, termination excluded | 5.709 pJ/bit | 5.263 pJ/bit | 6.387 pJ/bit | at most 9 pJ/bit at the typical corner (stretch) | transistors, dfe_core extracted, lane bench, the byte's runs: the DQ bit and the whole strobe path, which now drives the byte's eight bits' clocks (run S, one bit on the clocks: 3.920 / 3.294 / 4.316 pJ/bit) |
| the logic's codes: h1, h2; trims (sign, magnitude) of slicers 0 to 3; VREF; strobe; bit slip | 0, 4; (0,1) (0,1) (0,1) (0,1); 35; 32; 1 | 0, 5; (0,0) (0,1) (0,1) (0,1); 31; 39; 3 | 0, 5; (0,1) (0,1) (0,1) (0,1); 39; 31; 0 | (none) | rtl/ in Icarus around the model fitted at the corner (benches/train_pin.py, pin 3 on 90 mm, the stretched axis), the byte's runs |
| where strobe samples, from the pulse centre | +89.2 ps | +52.9 ps | +88.6 ps | (none) | model, the strobe table fitted at the corner by the lane bench, the byte's runs |
| pad return loss to 40 ohm, 0.1 to 2 GHz, termination untrimmed | 17.42 dB | 16.11 dB | 17.18 dB | at least 12 dB | transistors, dfe_core extracted, pad_ac bench, run Q |
| slicer offset after trim, worst of four and of h1 codes 10 and 35 (calibrated at 10 in the calibration input mode) | 4.492 mV | 6.468 mV | 4.231 mV | at most 12 mV at the slicer input, 8 mismatch samples | transistors, dfe_core extracted, the equaliser with its h2 tap_dac and unroll_mux as their measured loads, offset bench, run Q (8 samples a corner; run P on the DQ bit with deser28's input load, other draws: 5.531 / 6.274 / 5.741 mV) |
| slicer offset before trim, worst of four (h1 code 10) | 22.15 mV | 21.57 mV | 25.52 mV | reported (stretch) | run Q (run P: 24.39 / 23.78 / 28.92 mV) |
| slicer offset after trim on the drawn block alone, worst of four at h1 code 0 | 5.328 mV (before trim 23.32 mV) | 6.226 mV (23.00 mV) | 5.124 mV (26.14 mV) | at most 12 mV at the slicer input, 8 mismatch samples | dfe_core extracted, gm_deg and the trim_dacs as schematics, the drawn block's offset bench, run Q: the locked row at its three corners (run P's figures, then of a project row at the three corners) |
| strobe delay range, largest step, smallest step | 973.73 ps; 15.85, 14.93 ps | 1536.27 ps; 25.43, 22.64 ps | 614.47 ps; 10.07, 9.32 ps | at least 550 ps (fast) and 600 ps (slow); steps at most 30 ps, at least 0 | transistors, strobe bench with the byte's eight DQ bits on the clocks, the byte's runs (run Q, one bit: 973.75 / 1536.14 / 614.45 ps) |
| the clocks with the byte on them: the smaller swing of clke and clko; clko's rising edge after clke's (codes 0 and 63) | 103.54 %; 508.4 to 511.5 ps | 103.65 %; 511.8 to 525.7 ps | 103.07 %; 494.8 to 497.9 ps | the project's: at least 95 % of vdd; within 30 ps of 500 ps | transistors, strobe bench, the byte's runs |
| statistical eye at 1e-12, width and height | 0.744 UI, 245.76 mV | 0.744 UI, 248.46 mV | 0.740 UI, 233.00 mV | at least 0.3 UI and 25 mV at the slow corner | model estimate (1 mV rms noise, 8 ps rms strobe jitter) fitted to the model bench's block runs on dfe_core's extraction: slow run Q (its threshold session on the bit with deser28's input load); typical and fast `signoff sim signoff/lane.toml model --corner C` on commit 9270e44's model bench, 2026-12-21 |
| first tap: at code 0, at code 63, largest step, smallest step | 0.125, 174.28, 5.55, 2.30 mV | 0.625, 222.53, 6.80, 3.05 mV | 0.125, 166.28, 5.55, 2.05 mV | at most 8; at least 120; at most 8; at least 0 (input-referred) | transistors, dfe_core extracted, taps bench on dq_eq (20 codes, 13 of the 63 steps), run Q |
| second tap: at code 0, at code 63, largest step, smallest step | 0.25, 67.30, 1.60, 0.85 mV | 0.25, 72.80, 2.35, 0.60 mV | 0, 62.80, 1.35, 0.85 mV | at most 4; at least 60; at most 4; at least 0 | the same runs |
| logic bench: failed checks; outputs unknown after reset; margin-scan time | 0; 0; 34.872 us | | | 0; 0; 50 us (stretch) | logic bench (RTL around the model, Icarus), run S (listed misses: signoff/pending logic_cal_exact, logic_stretch_map) |
| route loss at 1 GHz (channel ladder) | 4.28 dB | | | "about 5 dB"; held by `tests/test_channel.tcl` to 4 to 6 dB | ladder, `benches/channel_ac.sp`, `make tests`, 2026-12-18 |

The taps' thresholds repeat between sessions only to about +-0.8 mV (steps to about +-1 mV; design notes). The
full sweep of every code (`make taps-full`, `docs/taps-full.md`) is of commit 29c1e41's circuits and the old taps
bench; it was not rerun on the present slicer, DACs and bench. That file is a generated record of that run, kept as
it is; the next `make taps-full` regenerates it in the present form: each corner's `signoff sim` output copied as it
printed it (its figures and each row's verdict are signoff sim's; nothing in the project judges a row) and the
bench's table. On a copy with the port mirror of
`docs/attempts/port-mirrors.md`, attempt 3, the full sweep met every taps row at the three corners
(2026-12-20); that mirror is not adopted (its gate node drifts with the decisions and stopped the offset bench).

How the lane gets its codes: at its corner the lane bench runs the model bench's block simulations (deck A: the
front end's ac, the pad load, the h2 tap; deck K: the summing nodes at the sampling instant with the slicers
clocking; the threshold session: the slicers' clocked thresholds after a fixed history at h1 codes 0, 5, 16
and 63 and, at h1 code 5, with the trims at +-8 and +-31; before them the strobe path's clke edge at every eighth code, one run stepping the
code), fits the model, and runs `benches/train_pin.py`: rx_byte in Icarus
with eight pins of that model in the loop runs a margin scan at taps 0, two more with the pin's trims at a common
offset of each sign (the window's shift in VREF codes: 29 at typical and 27 to 28 at fast at magnitude 31; where a
shift exceeds 32 codes the magnitude falls in proportion and the scans run again, at most twice: at slow 38 at 31,
33 at 26, 31 to 32 at 25, the byte's runs), then
sets MODE.stretch: tap training and the margin scan sweep the stretched code u (0..127: VREF u mod 64, every trim
at the offset's one sign below 64 and the other above), which reaches both edges of the eye (about 250 mV at the
slicer input against the VREF range's 175 mV). The training strobe is the tallest row of the stretched scan at taps
0 whose rows within the horizontal margin (7 sigma of the 8 ps jitter, two strobe steps and the jitter's part of
the distance from the 1e-12 contour to the one-word points' contour, rounded up to whole rows) share a window of
the specification's 50 mV inner eye; there the tap training, then the two-sign offset calibration (started by
the logic at the end of training; the logic holds h1 at most at code 10 for it, CAL_H1), a second stretched scan,
the read alignment (the DRAM sends a fixed 16-bit training pattern; `rtl/read_align.sv` compares the words at
every bit shift and reads each strobe code aligned, slipped by k UI or no match), the final strobe by the same
rule on the second scan, VREF at the middle of its window, the pin's bit slip set by the logic from its own check
(a second check then reads it aligned), and a PRBS7 check on the model (0 errors in 31,984 bits). Its codes drive the transistor lane, which takes the slip's parity from
them: with an odd slip clke samples the odd bits, and the lane fails if its own edges say otherwise. The model's conditioned eye for the lane's
own bit runs (the neighbours' crosstalk in) is given at the sampling instant, where the slicers' kickback
scales the summing nodes' differential by 0.8748 / 0.8906 / 0.9447 and pulls it -0.29 / -0.39 / +0.04 mV
(typical / slow / fast, deck K, runs M and O alike); before the clock edge it is the static map's.

The model's first tap (`model/frontend.py`, h1_tap_mv): the tap compresses over its codes through the slicers'
jk-port mirrors (`signoff/pending`: port_mirror_ratio), so the model holds each side's threshold change from code
0 (+h1: slicers 0 and 2, the threshold raised; -h1: slicers 1 and 3, lowered; each pair's mean) at the session's
codes 0, 5, 16 and 63 and interpolates linearly between them; it was a straight line through codes 0 and 5. The
set was chosen on the whole curve: the session's own thresholds at every code 0 to 63 at the typical corner
(`dev/h1_curve.tcl`, two parts side by side through `signoff sim` on a configuration that adds it as a bench,
dfe_core extracted, commit e9ff966's circuits, 2026-12-21; 3,803 CPU s). There the change from code 0 at the
slicer input is 2.46 / 2.97 mV at code 1 (+h1 / -h1), 10.33 / 10.88 at 5, 27.37 / 28.04 at 16, 35.53 / 36.22 at 22
and 88.21 / 89.40 at 63. The straight line from code 5 lay 9.9 / 11.7 mV above the curve at code 22 and up to
15.9 / 18.8 mV above it over codes 5 to 30; the table on codes 0, 5, 16 and 63 lies within 0.68 / 0.82 mV of it
over codes 5 to 30, 0.50 / 0.65 mV over 18 to 28 (where the training lands) and 1.02 mV at worst over every code
(codes 1 to 4), about the curve's own repeat (slicers 0 and 2 differ by up to 1 mV at one code; a threshold moves
with its time in the run, design notes). Codes 0, 1, 4, 16 and 63 gave about the same worst error over codes 5 to 30
(0.65 / 0.82 mV) with one set more; one code between 0 and 63 (the best, 9) 1.4 mV; three (the best, 0, 6, 12, 22 and 63) 0.41
mV; code 5 stays, so the trims are measured where they were. The session's tables (the model bench, dfe_core
extracted, `/usr/bin/time -v signoff sim signoff/lane.toml model --corner C`, 2026-12-21; typical on commit 9270e44
beside the same bench on commit e9ff966, on a quiet machine; slow and fast on commit 9270e44's benches and model in
its working tree before the commit, on a machine loaded to about 5 to 7; mV at the slicer input):

| corner | +h1 at codes 5, 16, 63 | -h1 at codes 5, 16, 63 | session clocks; the bench's CPU s | statistical eye (model) |
|---|---|---|---|---|
| typical | 10.355, 27.808, 87.862 | 11.375, 28.178, 90.057 | 149 (before: 99); 550 (before: 404) | 0.744 UI, 245.76 mV (before: the same) |
| slow | 11.940, 32.245, 109.359 | 13.275, 33.336, 111.896 | 148; 431 | 0.744 UI, 248.46 mV (run M: the same) |
| fast | 10.372, 26.849, 83.924 | 10.372, 26.849, 83.922 | 137 (before: 97); 412 (before: 348, not side by side) | 0.740 UI, 233.00 mV (before: the same) |

The model bench's figures do not move: its eye's best taps are h1 0 (h2 3 or 4) at every corner. The lane at the
typical corner (`signoff sim signoff/lane.toml lane --corner typ_1p20V_25C`, 2026-12-21, before on commit e9ff966
and after on commit 9270e44's benches and model in its working tree before the commit, one after the other): the logic now trains h1 32 in place of 22 (h2 6 in place of
7; trims, VREF 33 and strobe 29 unchanged): the model's h1 at code 32 (48.3 / 49.2 mV) is about what the straight
line of the run before gave at 22 (46.2 / 50.6). The PRBS run gave 0 errors in 254 bits before and after; the inner eye 181.98 mV
(182.74 before), the model's conditioned eye 182.9 mV (183.9), model_error_pct 0.53 % (0.64 %), read energy 4.085
pJ/bit (3.992); the lane took 1,317 CPU s (1,220 before; its model part 448 against 337). The logic bench on the
renewed `model/params_default.json` gave 0 failures, 0 reset unknowns and 34.872 us of scan (`signoff sim
signoff/lane.toml logic`, 2026-12-21; the same as run M). CI's cost: the session runs in the model bench and in
each of the three lanes, 40 to 50 clocks more a run (two sets), 111 to 161 CPU s more a run (the lane at typical
111; the model bench at typical side by side with the one before it 146 on a quiet machine and 156 on one loaded to
5 to 7): about 7 to 11 CPU minutes more for CI (an estimate from these runs). Run O (below) ran the lanes at the
three corners with the table: the logic trained h1 32 / 23 / 35 (typical / slow / fast; run M 22 / 19 / 21), h2 6 at
each, and the lane carried PRBS7 with 0 errors in 254 bits at each corner. The offset bench's second h1 code, 28
when it was the largest trained h1, is 35 since run O (below; run P ran it).

Where the training lands (`signoff/pending`: tap_training_phase). On the stretched axis the logic trains the
taps and places the strobe where the eye is tallest, within the margin. Its codes and their statistical-eye height
against the model's best under the same margin (7 x 8 ps plus two strobe steps a side), model estimates at 1e-12
with 1 mV rms noise and 8 ps rms strobe jitter, pin 3 at 90 mm: the parameter sets and codes of the byte's runs'
lanes (above; benches/train_pin.py, pin 3, 90 mm, seed 1), the heights from `python3 dev/train_study.py --case
PARAMS CODES`; run S's (one DQ bit on the strobe path's clocks, its strobe table earlier: by 117 ps at slow) beside
them:

| corner | the logic's h1, h2, strobe (phase from the pulse centre) | height | the model's best under the margin | short by | run S's logic | run Q's logic (before the stretched axis) |
|---|---|---|---|---|---|---|
| typical | 0, 4, 32 (+89.2 ps) | 243.4 mV | 247.4 mV (h1 1, h2 4, strobe 32, +89.2 ps) | 4.0 mV | 0, 5, 37: 239.8 mV, 7.7 short | 144.8 mV (h1 32, h2 6, strobe 29) |
| slow | 0, 5, 39 (+52.9 ps) | 219.8 mV | 245.8 mV (h1 1, h2 6, strobe 61, +74.5 ps) | 26.0 mV | 1, 5, 23: 209.4 mV, 33.0 short | 157.6 mV (h1 23, h2 6, strobe 20) |
| fast | 0, 5, 31 (+88.6 ps) | 229.5 mV | 234.2 mV (h1 1, h2 6, strobe 31, +88.6 ps) | 4.7 mV | 1, 5, 36: 224.1 mV, 10.3 short | 130.4 mV (h1 35, h2 6, strobe 25) |

The target, within 5 mV of the best at every corner, is met at typical and fast in the byte's runs and missed at
slow. At slow the strobe's steps (24.3 ps) and the margin rounded up to whole rows (7 rows, 170 ps against 148.8
ps) leave the training at +52.9 ps, where the eye is 26 mV lower than at the best row the margin allows. What was
tried, each as a model estimate: `docs/attempts/training-eye-height.md`. Each training (one pin, eight pins of the
model in the loop) took 296 to 436 CPU s in the byte's runs (the slow one measuring the trim offset three times).
The lanes carried PRBS7 on those codes with 0 errors in 254 bits a corner on the transistors (inner eye 238.33 /
244.93 / 223.34 mV).

CI's cost, measured (run Q, above: `/usr/bin/time -v python3 dev/ci_cpu.py --out ... --every 5 -- bash .ci/run` on a
fresh clone of commit 08a12b8, empty HOME, 8 cores of the slower kind, nothing else running, 2026-12-22): **88.6
minutes on the wall clock (1:28:38) and 657.5 CPU minutes** (user 39,228 s, system 225 s); exit 0. The machine's speed
by one reference: `signoff sim signoff/lane.toml taps --corner typ_1p20V_25C` on a clone of commit 6d7497b took 28.3
CPU minutes there (1,696 s; 2026-12-22, alone for its first 10 minutes, then beside other runs at a load of up to
12), against 12.4 in run P's CI and 28.6 alone on the machine where 6d7497b's own CI took 129 minutes and 784 CPU
minutes (its lanes timed out): this machine is of that kind, 2.28 times run P's per CPU second. Against 6d7497b on
this kind, run Q is 0.84 of its CPU (the target was 0.5, about 392 CPU minutes) and 0.69 of its wall time (the
target was at most 60 minutes): both missed (`signoff/pending` ci_time; the levers and their figures in
`docs/attempts/ci-time.md`, attempts 19 to 25). `make test` runs the own tests beside the two configurations, which
run one after the other, each with every core: the drawn block's (`signoff run signoff/dfe_core.toml`: DRC, LVS,
extraction, its layout fault and its offset bench's 24 samples, 8 a corner) ended 10.0 minutes in, the lane's 88.6
minutes in. Each bench's share, from its processes sampled every 5 s (`dev/ci_cpu.py`; 651 of the 657.5 CPU minutes
attributed, the rest short processes; a load of about 8 throughout):

| configuration: bench | runs | CPU minutes | CPU minutes a run | wall minutes a run | minutes into the run (first start to last end) |
|---|---|---|---|---|---|
| lane: offset | 24 samples | 239.3 | 7.6 to 12.4 | 7.6 to 12.4 | 10.1 to 80.3 |
| lane: lane | 3 corners | 164.3 | 51.2 to 56.9 | 49.9 to 55.3 | 10.1 to 65.4 |
| lane: taps | 3 corners | 96.7 | 30.4 to 33.1 | 32.3 to 35.2 | 10.1 to 45.3 |
| dfe_core: offset | 24 samples | 65.2 | 2.3 to 3.3 | 2.6 to 3.5 | 0.2 to 9.9 |
| lane: strobe | 3 corners | 40.2 | 13.2 to 13.9 | 13.3 to 14.1 | 72.4 to 86.5 |
| lane: model | slow | 16.6 | 16.6 | 14.7 | 10.1 to 24.8 |
| lane: logic | 1 | 7.5 | 7.5 | 7.4 | 74.1 to 81.5 |
| lane: pad_ac | 3 corners | 6.3 | 1.1 to 3.1 | 1.1 to 3.0 | 74.6 to 79.9 |
| lane: the faults' reruns (pad_ac x 3, logic) | 4 | 6.6 | 1.0 to 2.0 | 1.0 to 2.0 | 86.6 to 88.6 |
| the own tests, the drawn block's DRC, LVS, extraction and fault, signoff itself | | 8.5 | | | 0.1 to 9.1 |

Against 6d7497b's on this kind (the review's run, CPU minutes): the lane's offset bench 239 against about 370 (its
samples took 13.4 to 17.4 CPU minutes a sample here, by hand side by side: attempt 24), the lanes 164 against about
180 (3,609 CPU s at typical by hand), the model bench 17 against 20; the taps, strobe and the drawn block's bench are
as they were (the taps 30 to 33 CPU minutes a corner in CI against 28.3 alone: the eight runs share the 8 MiB of
L3). The wall time is the CPU over the 8 cores (82 minutes) and a tail of 6: signoff starts the runs in the locked
rows' order, and the strobe bench's three runs, after the 24 offset samples, start 72 minutes in. The lane's
time-outs: each bench's `minutes` is at least three times its longest wall time in run Q and in three CI runs on
a machine of this kind on 2026-12-24 (fresh clones, empty HOME, 8 cores, AMD EPYC with 8 MiB of L3, nothing else
running; commit 6d7497b's taps bench at typical alone there 18.5 CPU minutes, run after the first): the longest
walls of run Q / the three runs against the time-out are lane 55.3 / 63.5 against 200, taps 35.2 / 45.2 against
140, offset 12.4 / 16.5 against 60, model 14.7 / 22.4 against 70, strobe 14.1 / 16.4 against 60, logic 7.4 / 16.0
against 60, pad_ac 3.0 / 2.6 against 20, the drawn block's offset 3.5 / 4.4 against 20 (walls from `dev/ci_cpu.py`'s
samples, every 5 s). The three runs, each exit 0: commit a14c986 96.7 minutes on the wall clock and 716 CPU
minutes, commit 8854855 97.0 and 709, commit 781a944 102.1 and 744; the last one's CPU by bench (737 minutes
attributed): the lane's offset bench 246 (24 samples), the lanes 180 (59.8 to 60.3 a corner), taps 99, the drawn
block's offset bench 77, strobe 48, the own tests and short processes 39, model 17, logic 16, the faults' reruns 9,
pad_ac 6; the longest bench is the lane, 56.5 to 63.5 minutes on the wall clock a corner. All three missed
ci_time, as run Q did.
Run P (commit 73d8854, 2026-12-21, on a faster machine: 47 minutes and 329 CPU minutes, both configurations side by
side) is the last run on the other kind; run O (commit 13673af) 49 minutes and 345 CPU minutes, run M (commit
1d83338) 39 and 279, run L (commit 8467c6d) 113 and 729, all on that kind.
The offset bench's second h1 code is 35, the largest h1 the training gave in run O (32 / 23 / 35 at typical / slow
/ fast; 28 before, the largest in run E); the bench takes as many thresholds as before. Since the training
moved to the stretched axis the logic trains h1 0 or 1 on the lane's 90 mm board (run R), so the bench's codes 10
and 35 lie above what the lane trains; they stand for longer boards, whose larger post-cursor trains a larger h1
(not run).
The read energy follows the strobe code (the delay line's switched loads).

What the DFE buys (model estimates, 90 mm, 1 mV rms noise and 8 ps rms strobe jitter, 1e-12; `python3 -m
model.stateye --params PARAMS --board-mm 90 --h1 H1 --h2 H2 --strobe S --dfe-study` on the parameter sets and codes
of the table above, the byte's runs, 2026-12-23): the taps at 0 against the logic's taps, each at its best strobe
phase and at the logic's strobe:

| corner (the logic's h1, h2, strobe) | cursors c0 / c1 / c2 at the strobe (mV) | taps 0: best over phase / at the strobe | the logic's taps: best over phase / at the strobe | conditioned eye, taps 0 / the logic's |
|---|---|---|---|---|
| typical (0, 4, 32) | 284.1 / -1.4 / 5.1 | 242.8 / 239.0 mV | 246.5 / 243.5 mV | 274.2 / 278.6 mV |
| slow (0, 5, 39) | 280.5 / 3.4 / 6.7 | 245.1 / 217.0 mV | 249.1 / 223.0 mV | 266.2 / 272.2 mV |
| fast (0, 5, 31) | 272.3 / 0.8 / 4.9 | 229.5 / 224.4 mV | 233.2 / 229.5 mV | 260.4 / 264.6 mV |

On the lane's 90 mm board the strobe lies where the first post-cursor is small (-1.4 to 3.4 mV), so h1 trains to
0 and the taps buy about 4 mV at the best phase (h2's part) and 4 to 6 mV at the logic's strobe. On 250 mm
(the same command's second part) c1 is 45 to 60 mV at the same strobe codes, and these taps (trained on 90 mm) buy
4 to 6 mV at the best phase; a longer board would train a larger h1 (not run).

On the transistors (typical corner only, one DQ bit on the strobe path's clocks, before the byte's load; not rerun
with it; `tclsh dev/lane_codes.tcl RUNDIR CODES.json OUT`: the lane bench's own
PRBS run, 254 bits after 40 settling bits, on run R's typical corner folder, with codes edited by hand from the
logic's, 2026-12-22): at strobe 38 (+97.3 ps, the model's best code for either set of taps: statistical-eye
height 242.45 mV with the taps at 0, 243.70 mV with the logic's) the lane gave 0 errors and a conditioned inner eye
of 236.18 mV with the taps at 0 (the model's conditioned eye 238.2 mV) against 239.54 mV with the logic's h1 0,
h2 5 (239.6 mV); at the logic's strobe 37, 238.71 mV with its taps (run R). The taps at 0 at strobe 37 did not run:
ngspice's operating point warned of a singular matrix at the h2 DAC's cell tails (design notes). Slow and fast
were not run.

![route loss](docs/img/channel_loss.png) ![eye at the slicer inputs, typical corner](docs/img/eye_typ_1p20V_25C.png)

![statistical eye, bathtub and the byte's common window at the slow corner (model estimate)](docs/img/stateye_slow_1p14V_105C.png)

![training trace of the lane's pin at the typical corner (model figures)](docs/img/training_trace.png)

The statistical eye, its bathtub and the byte's common window (VREF code by strobe code, the smallest margin
of the eight pins at 1e-12) at the slow corner: a model estimate with 1 mV rms noise, 8 ps rms strobe jitter
and the two neighbours' crosstalk, from the parameters that run B's model bench fitted at that corner
(`python3 scripts/plot_stateye.py --params build/signoff/lane/spec/model/slow_1p14V_105C/params.json --out
docs/img/stateye_slow_1p14V_105C.png`); its strobe codes are the typed line of that parameter set, not the
strobe table the model bench now fits (the figure is not redrawn in this commit). The training trace is the
typical corner's training above (`python3 scripts/plot_training.py CODES.json --run ... --best "1,5,5,247.5"
--ours-mv 239.8 --out docs/img/training_trace.png`, 2026-12-22): the stretched scan at taps 0 drawn in VREF codes
at offset 0 with the training strobe and its margin, the tap search over the 128 stretched codes, the trims,
the stretched scan at the trained codes with the point chosen and the model's best strobe.

The route is mild for a DDR5-style read (4.28 dB at 1 GHz). The eye plot is from the first lane (run A, before
the repairs; `scripts/plot_eye.py`), folded on the sampling edges plus the slicer's aperture and coloured by
the previous bit; the pulse rises in two steps about 150 ps apart.

Block figures (schematic, their block benches in `benches/blocks/`, 2026-12-18 and 19; each block's header
has the rest):

| block | figure |
|---|---|
| `odt40` | 40.15 ohm at 0.55 V, 40.04 ohm at 0.88 V (pad to VDDQ), typical; 43.4 / 36.9 ohm at the resistor corners (untrimmed) |
| `gm_deg` | Gm 0.913 / 1.020 / 1.119 mS (slow / typical / fast); gain within -0.4 to -1.4 % (large signal) and -1.9 to -4.2 % (incremental) at +-0.35 V; step 46 ps 10-90 %; 156 to 184 fF at the pad |
| `dfe_core` | threshold shift 1.32 mV/uA (typical, first 19 uA; 1.71 slow, 1.10 fast), compressive and monotonic, jkp and jkn alike (the port mirrors: largest listed h1 step 1.87 times the mean step, typical; 1.62 slow, 1.97 fast; clocked, 4 clocks a step, `slicer_jk_thresh_tb`, schematic, 2026-12-20); jk ports held at 0.61 V (slow, 75 uA), 0.517 V with the full h1 beside the full trim; memory with the four-bit history and the h2 sign from unroll_mux, on the extraction: after its own 1 (two bits back) -1.18 / -1.20 mV (slow, slicers 0 / 2) and -0.33 mV (typical), after the other phase's last 1 -0.75 to -0.99 mV, at the slicer input (`make memory MEMORY_ARGS=loop`, 2026-12-21); clock to q at 5 mV 403 / 469 ps (typical), 591 / 683 ps (slow) on the extraction, 247 / 286 and 350 / 403 ps on the schematic (the memory bench, 2026-12-21 and 20); offset sigma 6.75 mV (typical), 7.42 mV (slow), 16 seeds (previous latch) |
| `tap_dac` | 6 bits, LSB 1.285 uA (ib/16) typical, 1.275 slow, 1.295 fast; steps within 1.269 to 1.296 uA; h2 sign settles in 149 ps (2 %); static sign (h1) draws under 0.002 uA (the previous cut's figures); in the h1 use (switches 8 times wider, reference rppd 17u) every cascode keeps 135 mV or more with the full h1 beside the full trim at slow (`trim_port_tb`, 2026-12-20) |
| `trim_dac` | sign and 5 bits, LSB 2.938 uA (ib/7), full code 91.1 uA (typical), one unit (ib/14) bled from each side; with its switches twice as wide and its rppd 19u every cascode keeps 126 mV or more beside the full h1 at slow (`trim_port_tb`, 2026-12-20) |
| `unroll_mux` | loop margin against 1000 ps: 318 ps typical, 236 slow, 365 fast (dfe_loop_tb); q to de 118 / 107 ps (typical) with the latch open |
| `dqs_rx` | 233 / 242 ps from the pad crossing, duty cycle 50.96 % |
| `dqs_dly` | into the byte's eight DQ bits and their wire (about 1.04 pF a clock; 8 kit MIMs of one bit's equivalent and 240 fF in the block bench, 2026-12-23): range 974.70 ps, steps 14.87 to 15.69 ps, crossing skew at most 4.1 ps, 5.49 / 7.65 mA at codes 0 / 63 (typical); the byte drivers' 20-80 % edges 65 / 89 / 50 ps in the strobe path (typical / slow / fast); see the strobe rows |
| `deser28` | clke to wclk 404 ps, wclk to word 120 ps; 0 errors over 16 words |
| `pod_wdrv` | pull-down 33.4 / 37.0 ohm at 0.55 / 0.88 V; in high impedance 2.1 nA and 147 fF at the pad |

Known limits, not results: on dfe_core's extraction a slicer's clock to q at 5 mV beyond its threshold is 591 /
683 ps at slow and 403 / 469 ps at typical (rising / falling; 350 / 403 and 247 / 286 ps on the schematic), the
drawn wiring on the regeneration and latch nodes being the likely cause, and at slow unroll_mux's h2 sign has not
switched when the edge it serves comes: in the loop the second tap delivers 5 to 8 % of its held-sign value at
code 5 and 23 to 24 % at code 20 at slow, 89 to 94 % at typical (`make memory MEMORY_ARGS='delivery h2code=N'`,
extracted dfe_core, 2026-12-21; signoff/pending: h2_loop_delivery; the taps rows measure the held sign); with
the four-bit history controlled, a slicer's threshold after a 1 two bits back moves -1.2 mV at the slicer input at
slow with the loop's h2 sign (-0.28 mV with the sign held) and after the other phase's last 1 -0.75 to -1.1 mV at
slow and typical (signoff/pending: slicer_memory; neutralising dummies in tap_dac, which cured the h2 sign's kick
on a copy, are the remedy chosen for after the drawing); the jk-port mirrors are compressive (port_mirror_ratio) and the
loaded integration node precharges to 0.976 V at slow with the full port current, though the threshold moves
under 1 mV between 45 and 55 % clock duty (slicer_precharge); with h1 at code 23
(the training's) the trim leaves room for a slicer offset of 38 to 49 mV at the slicer input, 3.4 to 5.1 sigma of
the offset bench's spread, so the logic calibrates with h1 at most at code 10 (min(trained, CAL_H1), CAL_H1 reset 10; signoff/pending: cal_h1_range); gm_deg's input
divider has a 6.6 ns tail of +1.7 to -2.6 % with the capacitor corner; the calibration input mode leaves a part
common to the four slicers, which every calibrated offset carries: the 32 trimmed offsets of a corner average +1.77
/ +1.93 / +2.08 mV at the slicer input (typical / slow / fast, standard deviation 1.8 / 2.5 / 2.1 mV; h1 code 10,
run M), about 3.5 to 4 mV at the pad, three quarters of a VREF code (5.4 mV), which the logic's order of work
absorbs: the second margin scan, after the calibration, sets VREF (design notes).

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, installed on this kind of machine
(`signoff help`). Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which is the list of what is not met yet. The configuration is
`signoff/lane.toml`, which includes the locked `signoff/lane.limits.toml` (the specification's corners and
rows) and names every leaf block as a cell with its schematic, and the benches below; and
`signoff/dfe_core.toml`, the drawn block's (the locked `signoff/dfe_core.limits.toml`: its DRC with the kit's
KLayout deck, its LVS and extraction by Magic and netgen, and one row, the offset after trim on the extracted block
alone, with its own offset bench, the last line of the table below, at the three corners). `make test` builds the GDS
from the script first, and runs the own tests beside the two configurations, which run one after the other (the
drawn block's first), each with every core:

| bench | what it runs | rows |
|---|---|---|
| `lane` (`benches/lane.tcl`) | the model part below, the logic trained on that model (`benches/train_pin.py`), then the whole bit and the strobe path on transistors with the logic's codes, PRBS7 from the DRAM model through the channel (one segment: 40 settling bits, 254 compared), and the model's conditioned eye for the same bits (`model/lanecmp.py`) | prbs_errors_typical, prbs_errors, prbs_bits, inner_eye, model_agreement, read_energy |
| `model` (`benches/lane.tcl model`, `scripts/modelbench.tcl`, `model/fitbench.py`) | on the DQ bit: the front end (.ac), h2 (dc) and the summing nodes at the sampling instant (deck K) on the whole bit, the slicer thresholds at h1 codes 0, 5, 16 and 63 and with the trims on the bit with deser28's measured input load in its place (the same threshold library as the taps and offset benches), the strobe table at the corner (the strobe table and deck K beside deck A and the threshold session), the model fitted to them, the statistical eye | stateye_width, stateye_height |
| `pad_ac` (`benches/pad_ac.tcl`) | the whole DQ bit at the pad, .ac against 40 ohm, termination untrimmed | return_loss |
| `strobe` (`benches/strobe.tcl`) | the strobe path over every delay code, after a 4-period preamble, the byte's eight DQ bits on its clocks (one bit's MIM equivalent each); the clocks' swing and clko's place against clke at codes 0 and 63 | strobe_range_fast, strobe_range_slow, strobe_step, strobe_monotonic; the project's clock_swing and clock_half_period |
| `offset` (`benches/offset.tcl`, `benches/threshold.tcl` kind core with its h1 DACs) | the equaliser's own netlist (`circuits/dq_eq.spice`) without its h2 tap_dac and unroll_mux, their measured loads as kit MIMs: gm_deg, the four h1 tap_dacs, the four trim_dacs, dfe_core (extracted), bias_gen; the pad from the generator through 40 ohm into 200 fF; with mismatch, 8 samples a corner: the untrimmed thresholds at h1 code 10, the two-sign calibration in the logic's order and sweep in the calibration input mode (cal_en = 1, the pad held at VDDQ through the 40 ohm) at h1 code 10, then the trimmed offsets at h1 codes 10 and 35 (the largest h1 the training gave in run O); every threshold after a fixed history (the slicer's own and the other phase's last decisions 0) | offset_trimmed, offset_untrimmed |
| `taps` (`benches/taps.tcl`, `benches/threshold.tcl`) | the equaliser as `dq_bit` holds it (`circuits/dq_eq.spice`: gm_deg, the real DACs, dfe_core, unroll_mux as the slicers' load; the h2 sign from bench sources); each slicer's threshold after 0s at both signs of each tap, at 20 codes that hold every carry of the binary DACs at its lightest and heaviest code (13 of the 63 steps); every code is `make taps-full` (results in `docs/taps-full.md`) | h1_least, h1_most, h1_step, h1_monotonic, h2_least, h2_most, h2_step, h2_monotonic |
| `logic` (`benches/logic.tcl`) | the logic around the model (cocotb on Icarus) and the reset test | logic_bench, logic_reset, scan_time |
| `offset` of `signoff/dfe_core.toml` (`benches/offset.tcl core`, `benches/threshold.tcl` kind core) | dfe_core's extraction alone with gm_deg on its summing nodes, its four trim_dacs and bias_gen as schematics, the left-out h1 and h2 tap_dacs and unroll_mux as kit MIMs of their measured loads (`docs/blocks.md`, the drawn block), with mismatch, 8 samples a corner: h1 at code 0, each slicer's threshold after 0s untrimmed, the calibration in the calibration input mode in the logic's order and sweep, the trimmed threshold; 61 to 64 CPU s a sample by hand (2026-12-21, under a load of 4 to 6), 51 to 72 in run P; the locked row runs at the three corners (24 samples) | offset_trimmed_drawn |

Three faults are planted: the layout's (`tests/faults/dfe_core_missing_via.patch`, slicer 0's sump feed
drawn without its Via3) must fail the drawn block's LVS; the logic's
(`tests/faults/offset_cal_no_timeout.patch`, an offset calibration whose time-out never fires) must fail
logic_bench, and a circuit slip (`tests/faults/odt40_leg_width.patch`, the termination's legs drawn 1 um wide
in place of 2 um, about 75 ohm) must fail return_loss at every corner (9.33 / 8.23 / 10.58 dB with it, by hand
on a patched copy). No circuit slip that moves a row of the model with a figure was found: the one that closes
the model's eye (gm_deg's divider capacitors at a tenth of their sides) stops the model bench's clocked decks
with no figure, which is an error, not a catch (seven attempts in `docs/attempts/fault_circuit_model.md`;
`signoff/pending`: fault_circuit_model).

`inner_eye` asks for the summer and slicers extracted from a layout: the lane's configuration simulates
dfe_core's extraction (193.05 mV at slow in run M; run K's 187.95 mV was the schematic's).

## Use

Set-up on a fresh machine of this kind (ngspice 45, the kit under `$PDK_ROOT` and `signoff` come with it):

    git clone <this repository> lane && cd lane
    bash .ci/setup

The lane at the typical corner (one bench, one corner: 22 to 24 CPU minutes in run M, about as long on the wall
clock; 2026-12-21):

    make lane CORNER=typ_1p20V_25C

Any other bench at one corner, for instance the model bench at the slow corner:

    make sim BENCH=model CORNER=slow_1p14V_105C

Block benches while designing (not in CI): `make memory CORNER=...` (the slicers' memory with a four-bit
history, `benches/blocks/dfe_core_memory.tcl`; `MEMORY_ARGS=loop` takes the h2 sign from unroll_mux, `MEMORY_ARGS='delivery
h2code=N'` the h2 tap in the loop against its held sign), `tclsh benches/blocks/slicer_jk_thresh_tb.tcl RUNDIR` (one slicer's
threshold over h1 codes, trims and clock duty), the plain decks of `benches/blocks/` (`tclsh
scripts/spice_run.tcl DECK RUNDIR`).

The model alone (seconds; model estimates): `python3 -m model.stateye` (statistical eye with the typed
typical parameters), `python3 -m model.margin` (the eight pins' margin maps and the byte's common window),
`python3 scripts/plot_stateye.py` (eye contours and bathtub).

The tests, as CI runs them (the GDS built from `layout/`, then the own tests beside `signoff run` whole on each
`signoff/*.toml`, the configurations one after the other; 88.6 minutes on 8 cores of the slower kind in run Q):

    make test

`make` alone lists every target. `.ci/run` is what CI runs: it installs what it uses, runs `make test` and
prints `signoff/pending`.

The logic bench also runs checks that the logic does not meet yet, as listed misses (`LISTED_MISSES` in
`tests/logic/logic_bench.py`, each with its reason): each is printed with its misses and not counted in the bench's
`failures`, and each stands in `signoff/pending` (logic_cal_exact; logic_stretch_map: the stretched scan's rows
against the statistical contour at the eye's top and bottom, where a PRBS7 word's patterns decide).

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | the leaf blocks, one `.subckt` a file, and the levels above (`dq_eq`, the equaliser the benches share; `dq_bit`; `dqs_path`) |
| `channel/` | the route's values, one source for both (`rlgc.txt`), the formulas (`rlgc.tcl`), the generator and the generated ladders |
| `benches/` | the lane and model bench (`lane.tcl`), the lane's training entry (`train_pin.py`), pad_ac, strobe, offset, taps (with `threshold.tcl`, the one threshold library), logic, the DRAM model, the benches' bias reference (`bias_ref.spice`), the channel's `.ac` bench; `blocks/` the block benches used while designing |
| `model/` | the statistical model (its README lists the files): channel in scikit-rf, front end and its fit, statistical eye, margin maps, the pin model the logic bench runs on |
| `rtl/` | the byte-lane logic (SystemVerilog) |
| `scripts/` | running ngspice, the lane's measurements and arithmetic, the model bench's decks, the PRBS sources, plots |
| `tests/` | the own tests (Tcl and Python), `tests/logic/` the logic's synthesis, reset and arithmetic tests and its cocotb bench, `tests/cases/` inputs the project wrote, `tests/faults/` the planted faults |
| `layout/` | the drawn block's layout script (`dfe_core.py`; `make layout` writes the GDS to `build/layout/`) |
| `signoff/` | the sign-off configurations (the lane's, the drawn block's), the locked limits, the pending list |
| `docs/` | the project's copy of the block page with its choices, design notes, `attempts/` (the records of rows and items tried and not met), images |
| `dev/` | the behavioural stand-ins used to bring the lane up (development only, never a signoff cell); `h1_curve.tcl`, the model bench's threshold session at every h1 code of a range (a one-off measurement, not a CI bench) |
