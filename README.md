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

Beside the bit: the byte-lane SystemVerilog logic (`rtl/`: gearbox, PRBS7 generators and checkers,
offset calibration with a time-out, tap training by code search, margin scan, registers) with a cocotb
bench that closes its loops around the model, and the NumPy statistical-eye model (`model/`: the channel
in scikit-rf from the same per-unit-length values as the ngspice ladder, the front end fitted to block
simulations at the corner, margin maps for the eight pins of the byte). Not built yet: the logic's codes
driving the transistor lane, the lane's comparison with the model, the OpenROAD flow, the layout and the
datasheet; `signoff/pending` lists them, and every row not met.

## Block diagram

```
 bench: DRAM model          bench: channel ladder        IP: dq_bit (circuits/dq_bit.spice)
 34 ohm POD, 60 ps edges -- pkg 25 mm, board 90 mm, -- PAD(200 fF) -+- odt40 (40 ohm rppd to VDDQ, on)
 PRBS7 on DQ (seeded PWL),   via stub 3 mm, connector,    |          +- pod_wdrv (high impedance)
 PRBS9, PRBS11 aggressors,   2 x 15 mm, 1 pF, idle        |          +- gm_deg(pad, VREF) ==I==> dfe_core summing nodes <== tap_dac h2 (sign d[n-2])
 DQS edge-aligned, preamble  rank at 240 ohm              |                                     4 StrongARM: +h1/-h1 even, +h1/-h1 odd
 VREF = f(6-bit code)        (coupled RLGC, skin and      |                                     <== tap_dac h1 x4, trim_dac x4 (jk ports: PMOS diodes, 1:1 mirrors)
                              dielectric branches)        |          unroll_mux --de,do--> deser28 --8 bits, wclk 250 MHz--> rtl/rx_byte (run on the model)
 DQS_t/DQS_c ---- own copy of the route ------------- 2 PADs, odt40 x2 -> dqs_rx -> dqs_dly(6-bit code) -> clke, clko   (circuits/dqs_path.spice)
                                                           bias_gen: one 20 uA reference in, every block's bias out
```

Leaf blocks are one `.subckt` a file in `circuits/` (ports, widths, polarities and timing in
`docs/blocks.md`); each header gives its topology, the reason for each size and its bench figures.

## Results

Every figure below is from the schematic (no block is drawn yet, so nothing is extracted) or, where the
row says so, from the model (an estimate). Run B is `.ci/run` on a fresh clone with an empty HOME at commit
b234c39, 2026-12-19 (`signoff run signoff/lane.toml`, every leaf on transistors); run C is `signoff sim
signoff/lane.toml lane --corner slow_1p14V_105C` and `... fast_1p26V_0C` by hand on the same circuits and
benches, 2026-12-19. A run of 254 bits shows the lane working; it proves no error rate.

| figure | typical | slow | fast | limit (specification) | source and run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, bits compared after 40 settling bits | 0 of 254 | 0 of 254 | 0 of 254 | 0 errors in at least 254 bits | schematic, lane bench, run B (and run C at slow and fast, the same figures) |
| conditioned inner eye at the slicer inputs, differential | 207.2 mV | 219.0 mV | 210.2 mV | at least 50 mV at the slow corner, summer and slicers extracted | schematic, lane bench, run B |
| read energy, termination excluded | 3.08 pJ/bit | 3.98 pJ/bit | 4.09 pJ/bit | at most 9 pJ/bit at the typical corner (stretch) | schematic, lane bench, run B |
| pulse response at the summing node (p0, p1, p2 at the cursor) | 228.2, 25.3, 9.1 mV | 223.5, 18.8, 9.0 mV | 250.5, 23.9, 10.0 mV | (none; gives the tap codes) | schematic, the lane's pulse run, run B |
| codes from the pulse run: h1, h2; strobe (aim off) | 7, 7; 0 (12.0 ps) | 5, 7; 63 (4.6 ps) | 7, 8; 29 (0.3 ps) | (none; trims at code 0) | the same run |
| pad return loss to 40 ohm, 0.1 to 2 GHz, termination untrimmed | 17.40 dB | 16.09 dB | 17.18 dB | at least 12 dB | schematic, pad_ac bench, run B |
| slicer offset after trim, worst of four, 8 mismatch samples | 4.11 mV (8 of 8) | 5.03 mV (8 of 8) | 5.56 mV (7 of 8: sample 7 gave no figure, see signoff/pending) | at most 12 mV at the slicer input | schematic, offset bench, run B |
| slicer offset before trim, worst of four, 8 samples | 18.77 mV | 18.15 mV | 21.71 mV (7 samples) | reported (stretch) | the same run |
| strobe delay range, largest step, smallest step | 973.75 ps; 15.84, 14.82 ps | 1536.13 ps; 25.54, 22.61 ps | 614.30 ps; 9.95, 9.34 ps | at least 550 ps (fast) and 600 ps (slow); steps at most 30 ps, at least 0 | schematic, strobe bench, run B |
| statistical eye at 1e-12, width and height | 0.744 UI, 250.4 mV (by hand, after run B) | 0.744 UI, 240.4 mV | 0.744 UI, 254.4 mV (by hand, after run B) | at least 0.3 UI and 25 mV at the slow corner | model estimate (1 mV rms noise, 8 ps rms strobe jitter) fitted to the model bench's block runs, run B |
| logic bench: failed checks; outputs unknown after reset; margin-scan time | 0; 0; 33.0 us | | | 0; 0; 50 us (stretch) | logic bench (RTL around the model, Icarus), run B |
| first tap, second tap (taps bench) | see signoff/pending | not run | not run | 0 to 120 mV in steps of at most 8 mV; 0 to 60 mV in steps of at most 4 mV; monotonic | the taps bench, by hand, typical only |
| route loss at 1 GHz (channel ladder) | 4.28 dB | | | "about 5 dB"; held by `tests/test_channel.tcl` to 4 to 6 dB | ladder, `benches/channel_ac.sp`, `make tests`, 2026-12-18 |

The lane's tap codes still come from its own pulse run (h1 = p1 / 2 over the h1 step, h2 = p2 / 2 over the
h2 step, design values of 1.8 and 0.625 mV a code at the summing node) and its strobe code from its own
strobe table; the four trims stay at code 0. The logic trains a pin on the model (logic bench), but its
codes do not drive the lane yet (`prbs_errors_with_logic_codes` in `signoff/pending`).

The lane's cost, measured: 8.3 CPU seconds per compared bit at the typical and slow corners
(`/usr/bin/time -v signoff sim signoff/lane.toml lane --corner ...`, 2026-12-19: user 2,093 s at the typical
corner on the tree of 08:06, 2,116 s at the slow corner in run C, 2,394 s at the fast corner in run C with the
machine fully loaded; each for the pulse run, the strobe table (9 or 10 coarse codes and 1 to 3 fine) and two
PRBS segments, 254 bits compared; 18 to 22 minutes on the wall clock with two cores). The issue's aim of 6 CPU s
a compared bit is not met: the pulse run and the strobe table leave the lane deck only once the logic's codes
drive it. It was 15.9 CPU s a compared bit before KLU (`.option klu noopiter`,
the same figures to five digits on the pulse deck), two PRBS segments of 128 and 126 compared bits in place
of three, a tail derived from the pipeline's latency and an interpolated strobe pick (design notes).

Run B took 60 minutes on the wall clock on 8 cores, 362 CPU minutes (user 21,723 s, system 156 s, `/usr/bin/time
-v bash .ci/run`), over the issue's aim of about 30 minutes and 200 CPU minutes: the offset bench's 24 runs
took about 8 CPU minutes each, the lane about 35 a corner. Its verdict was SIGNOFF FAIL, on one item alone:
offset_trimmed at the fast corner, sample 7, where the bench gave no figure (its slicer 2 lay beyond the
trim's reach with the h1 current on the port); that row now stands in `signoff/pending` with its figures, so
the same run gives SIGNOFF OPEN. The logic's fault was caught (faults: 1 of 1). The commit after b234c39
changed no circuit and no bench figure: it moved the pipe-mode ngspice session of the offset, taps and model
benches into `scripts/ngspice.tcl`, after which the model bench (typical) and the offset bench (typical, 2
samples) gave the same figures as before (`signoff sim`, 2026-12-19), and the docs. The statistical-eye
figures at typical and fast are from `signoff sim ... model` by hand (the rows are at the slow corner only,
so run B ran the model bench there alone).

What the DFE buys, from the model (typical parameters typed from the schematic figures, strobe code 0, 1 mV
rms noise and 8 ps rms strobe jitter, 1e-12; `python3 -m model.stateye --dfe-study`, 2026-12-19; model
estimates, not transistor figures):

| board | cursors c0 / c1 / c2 (mV) | taps at code 0: stat-eye height, conditioned eye, width | best taps (h1 3, h2 2): height, conditioned eye, width |
|---|---|---|---|
| 90 mm (this route) | 260 / 21 / 8 | 151.8 mV, 247.5 mV, 0.744 UI | 204.6 mV, 252.8 mV, 0.744 UI |
| 150 mm | 249 / 27 / 9 | 148.1 mV, 233.5 mV, 0.728 UI | 202.1 mV, 241.0 mV, 0.752 UI |
| 250 mm | 235 / 31 / 11 | 143.5 mV, 214.7 mV, 0.624 UI | 193.5 mV, 224.9 mV, 0.752 UI |

At the lane's sampling phase the taps add about 50 mV of statistical-eye height on this route; on the
longer boards they also hold the width. On the transistors the first lane gave 0 errors in 258 bits at the
typical corner with both taps forced to code 0 (a review's run of 2026-12-19 on a copy of its bench, not
repeated here), so this route does not need the taps to carry a short PRBS; the model shows the margin
they buy. The model's conditioned eye at the lane's old codes
(h1 2, h2 2, strobe 0) was 252.8 mV against the first lane's 224.9 mV (+12 %, typical, typed parameters); the
lane's own comparison (model_agreement) is not built yet.

![route loss](docs/img/channel_loss.png) ![eye at the slicer inputs, typical corner](docs/img/eye_typ_1p20V_25C.png)

![statistical eye, bathtub and the byte's common window at the slow corner (model estimate)](docs/img/stateye_slow_1p14V_105C.png)

The statistical eye, its bathtub and the byte's common window (VREF code by strobe code, the smallest margin
of the eight pins at 1e-12) at the slow corner: a model estimate with 1 mV rms noise, 8 ps rms strobe jitter
and the two neighbours' crosstalk, from the parameters that run B's model bench fitted at that corner
(`python3 scripts/plot_stateye.py --params build/signoff/lane/spec/model/slow_1p14V_105C/params.json --out
docs/img/stateye_slow_1p14V_105C.png`). The map's strobe codes are the model's (its delay per code is the
typical figure typed into the parameter set; the model bench does not measure the strobe).

The route is mild for a DDR5-style read (4.28 dB at 1 GHz): at the typical corner the pulse response's
first post-cursor is about 10 % of its cursor and the second 4 %. The eye plot is from the first lane (run
A of 2026-12-19, before this commit's repairs; `scripts/plot_eye.py`), folded on the sampling edges plus the
slicer's aperture and coloured by the previous bit; the pulse rises in two steps about 150 ps apart.

Block figures (schematic, their block benches in `benches/blocks/`, 2026-12-18 and 19; each block's header
has the rest):

| block | figure |
|---|---|
| `odt40` | 40.15 ohm at 0.55 V, 40.04 ohm at 0.88 V (pad to VDDQ), typical; 43.4 / 36.9 ohm at the resistor corners (untrimmed) |
| `gm_deg` | Gm 0.913 / 1.020 / 1.119 mS (slow / typical / fast); gain within -0.4 to -1.4 % (large signal) and -1.9 to -4.2 % (incremental) at +-0.35 V; step 46 ps 10-90 %; 156 to 184 fF at the pad |
| `dfe_core` | threshold shift 1.32 mV/uA (typical, first 19 uA; 1.71 slow, 1.10 fast), compressive and monotonic, jkp and jkn alike; jk ports held at 0.61 V (slow, 75 uA); resolution at 5 mV 237 / 257 ps (typical), 349 / 368 ps (slow); offset sigma 6.75 mV (typical), 7.42 mV (slow), 16 seeds |
| `tap_dac` | 6 bits, LSB 1.285 uA (ib/16) typical, 1.275 slow, 1.295 fast; steps within 1.269 to 1.296 uA; h2 sign settles in 149 ps (2 %); static sign (h1) draws under 0.002 uA |
| `trim_dac` | sign and 5 bits, LSB 1.469 uA (ib/14), full code 45.5 uA, one unit bled from each side |
| `unroll_mux` | loop margin against 1000 ps: 318 ps typical, 236 slow, 365 fast (dfe_loop_tb); q to de 118 / 107 ps (typical) with the latch open |
| `dqs_rx` | 233 / 242 ps from the pad crossing, duty cycle 50.96 % |
| `dqs_dly` | see the strobe rows |
| `deser28` | clke to wclk 404 ps, wclk to word 120 ps; 0 errors over 16 words |
| `pod_wdrv` | pull-down 33.4 / 37.0 ohm at 0.55 / 0.88 V; in high impedance 2.1 nA and 147 fF at the pad |

Known limits, not results: a slicer's threshold after a 1 lies about 3 mV above its threshold after a 0
(more than 8 mV in the closed loop at the fast corner with a small input; cause not found); gm_deg's input
divider has a 6.6 ns tail of +1.7 to -2.6 % with the capacitor corner; the DQ bit has no calibration input
mode (the offset bench holds the pad at VREF with a bench source); the logic's offset calibration runs one
pass, the offset bench two (both h1 signs, the midpoint).

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, installed on this kind of machine
(`signoff help`). Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which is the list of what is not met yet. The configuration is
`signoff/lane.toml`, which includes the locked `signoff/lane.limits.toml` (the specification's corners and
rows) and names every leaf block as a cell with its schematic, and the benches:

| bench | what it runs | rows |
|---|---|---|
| `lane` (`benches/lane.tcl`) | the whole bit and the strobe path on transistors, PRBS7 from the DRAM model through the channel | prbs_errors_typical, prbs_errors, prbs_bits, inner_eye, read_energy (model_agreement: not printed yet) |
| `model` (`benches/lane.tcl model`, `scripts/modelbench.tcl`, `model/fitbench.py`) | the DQ bit's front end (.ac), h2 (dc) and slicer thresholds at two h1 codes at the corner, the model fitted to them, the statistical eye | stateye_width, stateye_height |
| `pad_ac` (`benches/pad_ac.tcl`) | the whole DQ bit at the pad, .ac against 40 ohm, termination untrimmed | return_loss |
| `strobe` (`benches/strobe.tcl`) | the strobe path over every delay code, after a 4-period preamble | strobe_range_fast, strobe_range_slow, strobe_step, strobe_monotonic |
| `offset` (`benches/offset.tcl`, `benches/threshold.tcl`) | gm_deg, dfe_core and the real DACs with mismatch, 8 samples, the two-sign calibration on the transistors | offset_trimmed, offset_untrimmed |
| `logic` (`benches/logic.tcl`) | the logic around the model (cocotb on Icarus) and the reset test | logic_bench, logic_reset, scan_time |

The taps bench (`benches/taps.tcl`) is built but not in the configuration yet: its thresholds scatter by 1
to 2 mV with the search's history, which its step rows cannot bear, and it costs about 45 CPU minutes a
corner (`signoff/pending` has its typical figures). The logic's fault (`tests/faults/offset_cal_no_timeout.patch`,
an offset calibration whose time-out never fires) must fail logic_bench.

The lane's tap and strobe codes come from its own pulse run and strobe table. `signoff` judges the row
`prbs_errors` by its figure, which is 0 at every corner with those codes, so the row shows as met, and a
pending row under it would itself be a failure. The specification asks for the codes that the logic found,
so the project's key `prbs_errors_with_logic_codes` stands in `signoff/pending` until the logic trains the
lane. Likewise `inner_eye` is met on the schematic, while the specification asks for the summer and slicers
extracted from a layout; the key `inner_eye_extracted` stands for what is left.

## Use

Set-up on a fresh machine of this kind (ngspice 45, the kit under `$PDK_ROOT` and `signoff` come with it):

    git clone <this repository> lane && cd lane
    bash .ci/setup --plots

The lane at the typical corner (one bench, one corner: about 35 CPU minutes, 18 to 22 minutes on the wall
clock with two cores):

    make lane CORNER=typ_1p20V_25C

Any other bench at one corner, for instance the model bench at the slow corner:

    make sim BENCH=model CORNER=slow_1p14V_105C

The model alone (seconds; model estimates): `python3 -m model.stateye` (statistical eye with the typed
typical parameters), `python3 -m model.margin` (the eight pins' margin maps and the byte's common window),
`python3 scripts/plot_stateye.py` (eye contours and bathtub).

The tests, as CI runs them (the own tests, then `signoff run` whole on each `signoff/*.toml`):

    make test

`make` alone lists every target. `.ci/run` is what CI runs: it installs what it uses, runs `make test` and
prints `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | the leaf blocks, one `.subckt` a file, and the two levels above (`dq_bit`, `dqs_path`) |
| `channel/` | the route's values, one source for both (`rlgc.txt`), the formulas (`rlgc.tcl`), the generator and the generated ladders |
| `benches/` | the lane and model bench (`lane.tcl`), pad_ac, strobe, offset, taps (with `threshold.tcl`), logic, the DRAM model, the channel's `.ac` bench; `blocks/` the block benches used while designing |
| `model/` | the statistical model (its README lists the files): channel in scikit-rf, front end and its fit, statistical eye, margin maps, the pin model the logic bench runs on |
| `rtl/` | the byte-lane logic (SystemVerilog) |
| `scripts/` | running ngspice, the lane's measurements and arithmetic, the model bench's decks, the PRBS sources, plots |
| `tests/` | the own tests (Tcl and Python), `tests/logic/` the logic's synthesis, reset and arithmetic tests and its cocotb bench, `tests/cases/` inputs the project wrote, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/` | the project's copy of the block page with its choices, design notes, images |
| `dev/` | the behavioural stand-ins used to bring the lane up (development only, never a signoff cell) |
