# Read-DFE lane: datasheet

The read side of one DRAM data slice (eight DQ bits and one DQS) in the style of a DDR5 read path: a half-rate
2 Gb/s receiver a DQ bit, on IHP SG13G2 1.2 V CMOS, at transistor level (ngspice), with the byte-lane logic in
synthesisable SystemVerilog and a NumPy statistical model. Every figure here says where it comes from: the
schematic, the drawn block's extraction, or the model (an estimate). A transistor run of 254 compared bits shows
the lane working at a corner; it proves no error rate. A rate from the model is an estimate that assumes 1 mV rms
Gaussian noise at the slicer inputs and 8 ps rms strobe jitter, independent equiprobable bits and correct past
decisions.

Status: sign-off is OPEN (`signoff run`, last whole run: run Q, below); `signoff/pending` lists every row and part
not met or not built. Not built yet: the logic's OpenROAD flow (the three flow rows). The lane's configuration
simulates dfe_core's extraction; the margin maps, the training's place and the DFE study below are from the model
bench's parameter sets of 2026-12-22 (dfe_core extracted; `signoff sim signoff/lane.toml model --corner C`).

## What it does
- Receives DQ at 2 Gb/s from the DRAM through the package, a 90 mm board route and the 200 fF pad, terminated by
  40 ohm to VDDQ (rppd), and samples it with two clock phases at 1 GHz (clke, clko) from the forwarded DQS through
  a receiver and a 6-bit switched-load delay line.
- Equalises with a current-domain decision-feedback equaliser: a degenerated NMOS transconductor (pad against
  VREF) into summing loads; h2 subtracted by a binary cascoded current-steering DAC (6 bits, low-swing
  positive-feedback switch drivers), h1 loop-unrolled on four StrongARM slicers (+h1 and -h1 on each phase, the
  same kind of DAC), a mux picking on the previous decision; an offset trim DAC per slicer (sign + 5 bits).
- Deserialises 2:8 (deser28) onto the DQS-derived word clock, 250 MHz; the logic crosses each pin's words in a
  read FIFO to the controller's 125 MHz clock, checks PRBS7, calibrates the slicer offsets (two h1 signs, a
  time-out), trains h1 and h2 by code search, scans the margin (VREF code by strobe code), both also on a
  stretched axis (VREF with a common trim offset) that reaches the eye's top and bottom, checks read alignment
  on the DRAM's training pattern and slips bits.
- Writes through a two-segment pseudo-open-drain driver, held in high impedance during reads.

## Block diagram

```
 DQ pad --+-- odt40 (40 ohm rppd to VDDQ, switched)
 (200 fF) +-- pod_wdrv (2 segments, high impedance in reads)
          +-- gm_deg (pad - VREF) ==current==> dfe_core: summing loads, 4 StrongARM slicers (+h1/-h1 even, odd)
                                       ^ tap_dac h2 (sign d[n-2])   ^ tap_dac h1 x4, trim_dac x4 (jk ports)
              unroll_mux (picks on d[n-1]) --de, do--> deser28 --8 bits on wclk (250 MHz)--> rx_byte (rtl/)
 DQS_t/c pads -- odt40 x2 -- dqs_rx -- dqs_dly (6-bit code, byte drivers) -- clke, clko (1 GHz) -> the eight DQ bits
 bias_gen: one 20 uA reference in, every block's bias out
 rx_byte: read FIFO per pin (wclk -> clk125) -> PRBS7 check, offset_cal, tap_train, margin_scan, read_align, regs
```

The blocks, their ports, polarities and timing: `docs/blocks.md`; one subcircuit a file in `circuits/`.

## Pins and modes (one DQ bit, `circuits/dq_bit.spice`)
- Analog: `pad` (DQ), `vref` (from the 6-bit VREF code: 0.600 VDDQ + 0.0045 VDDQ a code), `clke clko` (the
  delayed DQS phases).
- Codes from the logic: `h1c0..5` (h1), `h1s h1sb` (h1's sign: 1 in use), `h2c0..5` (h2), `t<k>s t<k>c0..4`
  (slicer k's trim: sign, magnitude), `fsel fval` (the mux's pick forced, for calibration), `cal_en` (the
  calibration input mode: gm_deg's dividers joined, zero input at the slicers), `odt_en`, `wr_d wr_oe wr_seg0
  wr_seg1` (the write driver), `rstb` (deser28, released by the logic: `deser_rstb`).
- Out: `dq0..dq7` (the 8-bit word, bit 0 earliest) and `wclk`.
- Bias: `ib_gm ib_h1 ib_h2 ib_trim` from bias_gen; supplies `vdd` (1.2 V core), `vddq` (1.2 V I/O),
  `vddq_odt` (the termination's VDDQ), `vss`.
- Modes: read (termination on, writer off, codes from the logic), offset calibration (`cal_en`, the pick forced,
  the pad left at VDDQ by the termination), write (`wr_oe`).

## Registers (`rtl/regs.sv`, 8-bit addresses, 16-bit data, on clk125)
| address | name | use |
|---|---|---|
| 0x00 | ID | 0x4C42, read only |
| 0x01 | CTRL | one command a write, taken only while no engine runs: train_go, cal_go, scan_go, relock, err_clear, align_go, slip_apply |
| 0x02 | MODE | cal_after_train (reset 1), rd_hold (holds deser_rstb low), stretch (the stretched axis u for training and the scan, reset 0), and the modes; taken only while no engine runs |
| 0x03 | STATUS | done, time-out, busy flags, checkers locked, h1 sign |
| 0x04 to 0x06 | CAL_TIMEOUT, LOOP_LAT, CAL_WORDS | calibration's time-out (2048), loop latency (12), words a trim step (2) |
| 0x07 | STROBE | the byte's strobe delay code (the output steps one code a cycle while the read path runs) |
| 0x08, 0x09 | CAL_FAIL_LO/HI | slicers not calibrated |
| 0x0A to 0x0F | SCAN_MASK, SCAN_SEL, SCAN_LOHI, SCAN_N, SCAN_BEST, SCAN_ERRS | margin scan: pins, row readout (SCAN_LOHI in u, 0..127, after a stretched scan), best row, error total |
| 0x10+p, 0x18+p, 0x20+p | VREF, H1, H2 | pin p's codes |
| 0x28+4p+k | TRIM | pin p, slicer k: sign, magnitude |
| 0x48+p | ERRCNT | pin p's checker error total |
| 0x50, 0x51 | TRAIN_VLO/VHI | the tap search's VREF range (stretched: u from {0, TRAIN_VLO} to {1, TRAIN_VHI}) |
| 0x52 to 0x57 | ALIGN_STATUS, ALIGN_MATCH, ALIGN_SHIFT_LO/HI, SLIP_LO/HI | read alignment, refused flag (sticky: a command, code, MODE or STRETCH write not taken), bit slips |
| 0x58 | CAL_H1 | the calibration's h1 clamp (reset 10) |
| 0x59 | RDPATH | the read path: running, strobe stepping, deser released, FIFO flags |
| 0x5A | STRETCH | the common trim magnitude of the stretched axis (reset 31); taken only while no engine runs |

The bit fields: `rtl/regs.sv`'s header. The training sequence a user runs (scan, the trim offset's shifts, stretched
scan, train, calibrate, stretched scan, align, slip, check): `benches/train_pin.py`. Stretch mode: at the stretched
code u every pin's four trims take a common offset (u below 64 the sign that moves the window up, at or above 64
the other) and VREF is u mod 64, so the search and the scan reach both edges of an eye taller than the VREF range
(about 250 mV at the slicer input against 175 mV).

## Supplies and power
VDD 1.2 V (1.14 to 1.26 V over the corners), VDDQ 1.2 V. Read energy a bit, termination excluded (the lane
bench's supply currents over its PRBS run, the DQ bit and the whole strobe path, whose clocks drive the byte's eight
DQ bits, all charged to the one bit; the byte's runs, 2026-12-23, dfe_core extracted): 5.709 pJ/bit typical, 5.263
slow, 6.387 fast, against the specification's stretch bar of 9 pJ/bit. Of the 11.42 mW at typical the DQ bit's
supply takes 2.51 mW and the strobe path's 8.91 mW (its delay line's byte drivers and the byte's clock load about 3
mW of it); over the byte, eight bits and one strobe path at 16 Gb/s, that is about 1.8 pJ/bit a bit (1.63 slow, 2.04
fast; an estimate from the same currents, leaving out bias_gen's outputs to the seven bits not simulated, about
0.3 mW each). The energy a block inside the DQ bit is not broken down (not built).

## Results
Run Q: `/usr/bin/time -v bash .ci/run` on a fresh clone of commit 08a12b8 (2026-12-22, 8 cores of the slower kind,
88.6 minutes), exit 0: the lane's configuration SIGNOFF OPEN (its three flow rows), the drawn block's SIGNOFF PASS,
with dfe_core extracted (its layout key) and every other block schematic; the offset bench runs the equaliser with
its h2 tap_dac and unroll_mux as their measured loads (kit MIMs). The whole table, every row's figure at each corner with its limit,
followed by signoff's own table of the run with each row's status, is generated from that run's folders:
[results.md](results.md) and, for the drawn block's own configuration, [results-dfe_core.md](results-dfe_core.md)
(`scripts/datasheet_results.py`). The lane's and the strobe bench's rows below are the byte's runs' (2026-12-23,
README: the byte's eight DQ bits on the strobe path's clocks), not run Q's. In short (transistors unless marked):

| row | typical | slow | fast | limit |
|---|---|---|---|---|
| PRBS7 errors, logic's codes, 254 bits compared | 0 | 0 | 0 | 0 |
| conditioned inner eye (mV) | 238.33 | 244.93 | 223.34 | >= 50 at slow, extracted |
| model against transistors (%) | 0.58 | 3.39 | 9.79 | <= 20 |
| read energy, termination excluded, the whole strobe path on the one bit (pJ/bit) | 5.709 | 5.263 | 6.387 | <= 9 at typical (stretch) |
| slicer offset after trim, worst of 8 samples, h1 codes 10 and 35 (mV) | 4.492 | 6.468 | 4.231 | <= 12 |
| slicer offset before trim, worst of 8 (mV, reported) | 22.15 | 21.57 | 25.52 | stretch |
| slicer offset after trim, the drawn block alone, worst of 8 (mV) | 5.328 | 6.226 | 5.124 | <= 12 |
| pad return loss, 0.1 to 2 GHz (dB) | 17.42 | 16.11 | 17.18 | >= 12 |
| strobe range (ps) | 973.7 | 1536.3 | 614.5 | >= 600 slow, >= 550 fast |
| clock swing with the byte on it (% of vdd); clko after clke (ps) | 103.5; 508 to 512 | 103.7; 512 to 526 | 103.1; 495 to 498 | the project's: >= 95; 500 +- 30 |
| statistical eye at 1e-12 (model) | - | 0.744 UI, 248.5 mV | - | >= 0.3 UI, >= 25 mV |
| margin scan time (us, logic bench) | 34.9 | - | - | <= 50 (stretch) |

## Margin maps (model estimates)
The margin at the 1e-12 contour, mV at the slicer input, over the decision level by strobe code (0..63), for each
of the eight pins on its own board length (89 to 91 mm) and the byte's common window. The level axis is the
VREF-equivalent code from -32 to 95 (128 levels): the model's VREF level is linear in the code, codes 0..63 (between
the dashed lines) are the VREF DAC's own, and a code outside them is the level the logic's stretched margin scan
reaches with every pin's trims at a common offset (about -30 to +93 in offset-0 codes), not a DAC code. On 0..63 the
maps are the former VREF-code maps, point for point. Each pin's taps are its model's best at the lane's trained
strobe code, its trims the calibrated ones. Drawn by `python3 scripts/plot_margin.py --params PARAMS --strobe S
--title TEXT --out docs/img/margin_CORNER.png` (TEXT: "byte margin maps, CORNER" and a second line naming the
parameters' run) on the parameter sets the lane bench fitted at each corner with the byte's eight DQ bits on the strobe path's clocks
(`signoff sim signoff/lane.toml lane --corner CORNER`, 2026-12-23: the byte's runs, README), S the strobe code that
`benches/train_pin.py` trained on each set (pin 3 at 90 mm, seed 1): 32 at typical, 39 at slow, 31 at fast. Model
estimates: 1 mV rms noise, 8 ps rms strobe jitter, the neighbours' crosstalk.

On this axis the column through each pin's best point fails both below and above, so the maps hold each pin's
whole vertical margin: both edges of every eye lie inside -32..95 (and inside the stretched scan's levels). The
vertical margin at the best point (the largest margin; the byte's: the common window's largest least margin), its
lowest and highest passing level in codes and in mV at the slicer input from VREF code 0's level, and the opening
between the margin's zero crossings:

| corner | byte common window, points: VREF 0..63 (of 4,096) / levels -32..95 (of 8,192) | byte: best point (level, strobe) | byte: passing levels, codes (mV) | byte opening (mV) | pins' openings (mV) |
|---|---|---|---|---|---|
| typical 1.20 V 25 C | 1,877 / 2,071 | 35, 32 | -9 .. 80 (-24.6 .. +218.3) | 246.2 | 246.3 to 247.5 |
| slow 1.14 V 105 C | 2,196 / 2,497 | 32, 20 | -12 .. 77 (-31.1 .. +199.4) | 235.1 | 235.1 to 242.1 |
| fast 1.26 V 0 C | 1,567 / 1,684 | 37, 31 | -4 .. 78 (-11.2 .. +219.0) | 233.1 | 233.1 to 234.3 |

Every pin's lowest passing level lies below code 0 (-14 to -4) and its highest above 63 (77 to 80): the VREF DAC's
range alone holds neither edge. A code is 2.73 mV at typical, 2.59 at slow, 2.81 at fast. Pin 3's opening (247.2,
237.7 and 234.2 mV) is within 0.3 mV of the statistical eye's height from `python3 -m model.stateye` at the same
taps and strobe (247.5, 237.7, 234.5 mV). At slow the pins' best points lie at strobe 20 (pins 4 to 7 and the
byte), 40 (pins 1 to 3) or 61 (pin 0), in eyes about a UI apart (the strobe's range there is about 3 UI), beside
the trained code 39.

![margin maps, typical](img/margin_typ_1p20V_25C.png)
![margin maps, slow](img/margin_slow_1p14V_105C.png)
![margin maps, fast](img/margin_fast_1p26V_0C.png)

## Eye, bathtub, training, channel, layout
![route loss](img/channel_loss.png) ![eye at the slicer inputs, typical corner, transistors](img/eye_typ_1p20V_25C.png)

![statistical eye, bathtub and common window at the slow corner (model estimate)](img/stateye_slow_1p14V_105C.png)

![training trace, typical corner (model figures)](img/training_trace.png) ![dfe_core layout](img/dfe_core_layout.png)

## Where the training lands and what the DFE buys (model estimates, 90 mm, 1e-12)
The logic's codes on the model fitted at each corner (the byte's runs' lane benches, `signoff sim signoff/lane.toml
lane --corner C`, 2026-12-23; `benches/train_pin.py`, pin 3, seed 1, as those lanes trained them), their height (`dev/train_study.py --case`) against the model's best under
the same margin (7 x 8 ps plus two strobe steps a side), and the taps at 0 against the logic's taps
(`python3 -m model.stateye --params PARAMS --board-mm 90 --h1 H1 --h2 H2 --strobe S --dfe-study`):

| corner (the logic's h1, h2, strobe) | the logic's point | the best under the margin | taps 0: best over phase / at the strobe | the logic's taps: best over phase / at the strobe |
|---|---|---|---|---|
| typical (0, 4, 32) | 243.4 mV | 247.4 mV | 242.8 / 239.0 mV | 246.5 / 243.5 mV |
| slow (0, 5, 39) | 219.8 mV | 245.8 mV | 245.1 / 217.0 mV | 249.1 / 223.0 mV |
| fast (0, 5, 31) | 229.5 mV | 234.2 mV | 229.5 / 224.4 mV | 233.2 / 229.5 mV |

The training reaches within 5 mV of the best at typical (4.0 mV short) and fast (4.7), not at slow (26.0 short: the
strobe's 24.3 ps steps and the margin in whole rows; `signoff/pending`: tap_training_phase). On the 90 mm board, at
the eye's tallest phase the first post-cursor is small, so h1 trains to 0 and the taps buy 4 mV at the best
phase and 4 to 6 mV at the logic's strobe. On the transistor lane at the typical corner, with one DQ bit on the
strobe path's clocks (before the byte's load), strobe 38, the conditioned inner eye was 236.18 mV with the taps at 0
and 239.54 mV with the logic's (`dev/lane_codes.tcl` on run R's folder, 254 bits each, 0 errors; not rerun with
the byte's load; slow and fast not run).

## What each estimate assumes
Model figures assume 1 mV rms Gaussian noise at the slicer inputs, 8 ps rms strobe jitter, independent
equiprobable bits, correct past decisions and a linear front end fitted to block simulations at the corner (the
model bench). The transistor lane compares 254 bits a corner after 40 settling bits (PRBS7, with PRBS9 and PRBS11
on the two neighbours); the logic's training on the model checks 31,984 bits.
