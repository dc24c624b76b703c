# Blocks and ports of the read-DFE lane

One DQ bit is built at transistor level; the byte lane (eight DQ, one DQS) is served by the logic and the model. Leaf blocks are one file each, `circuits/NAME.spice`, one `.subckt NAME` with these ports in this order (buses as numbered scalar ports, LSB first: `h1c0 h1c1 ...`). A port list may grow where the circuit needs it; the change and its reason go into the project's own copy of this page, `docs/blocks.md`. A leaf may be built of private subcircuits (the StrongARM slicer inside `dfe_core`, a current cell inside `tap_dac`), each in a file of its own that the leaf's `schematic` list names. Only leaves are signoff cells; the levels above (`dq_bit`, `dqs_path`) are plain netlists that decks `.include`.

```
 bench: DRAM model          bench: channel             IP: dq_bit (one DQ)                                    logic: rx_byte
 34 ohm POD, 60 ps edges -- pkg 25 mm, board 90 mm, -- PAD(200 fF) -+- odt40 ---- VDDQ
 PRBS7 on DQ, DQS forwarded  stub 3 mm, connector,      |           +- pod_wdrv   (high impedance in reads)
 edge-aligned; aggressors    2 x 15 mm, 1 pF, 240 ohm   |           +- gm_deg(pad, VREF) ==I==> dfe_core: summing nodes <== tap_dac (h2, sign d[n-2])
 VREF = f(6-bit code)        (coupled RLGC ladder)      |                                       4 StrongARM: +h1/-h1 even, +h1/-h1 odd
                                                        |                                       <== tap_dac (h1) x4, trim_dac x4
                                                        |           unroll_mux --de,do--> deser28 --8 b @ 250 MHz--> gearbox 8:16, PRBS7 check,
 DQS_t/DQS_c ---- same channel ---------------------- 2 PADs, odt40 x2 -> dqs_rx -> dqs_dly(code) -> clke, clko    offset cal, tap training, margin scan
                                                        bias_gen: one reference current in, every block's bias out
```

## Conventions
- Supplies: `vdd` 1.2 V core, `vddq` 1.2 V I/O (termination, write driver, pads), `vss`. Corner values come from `{vdd}` and `{vddq}`.
- Controls are CMOS levels, 0 or vdd. Codes are unsigned binary unless a port says sign.
- DQS runs at 1 GHz for 2 Gb/s. `clke` (delayed DQS rising edge) samples even bits, `clko` (falling edge) odd bits.
- VREF (bench source): VREF = VDDQ x (0.600 + 0.0045 x code), code 0 to 63; code 31 gives 0.887 V at 1.2 V.
- Bias: `bias_gen` takes one reference current `iref` (bench, 20 uA into a real source impedance) and gives each block its own current input `ib*`; no ideal source sits between blocks.

## Leaf blocks (circuits)
| block | function | ports |
|---|---|---|
| odt40 | 40 ohm rppd termination to VDDQ, switched | pad vddq vss en |
| pod_wdrv | two-segment pseudo-open-drain write driver; high impedance while oe = 0 | pad vddq vss d oe seg0 seg1 |
| gm_deg | source-degenerated NMOS transconductor: pad against VREF into differential current; `cal` = 1 joins its two input dividers (zero differential input: the offset calibration's input mode) | inp inn outp outn ib cal vdd vss |
| dfe_core | the summer (summing-node loads) and four StrongARM slicers with their output latches; the block to be drawn | sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 ib vdd vss |
| tap_dac | binary cascoded current-steering DAC, low-swing positive-feedback switch drivers; sign from `sg`/`sgb` | sg sgb c0 .. cN outp outn ib vdd vss |
| trim_dac | offset trim DAC of one slicer, sign and magnitude | s c0 .. cM outp outn ib vdd vss |
| unroll_mux | per phase, picks the +h1 or -h1 slicer by the previous decision; gives the h2 sign d[n-2]; `fsel`/`fval` force the pick for calibration | q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss |
| dqs_rx | differential DQS receiver to CMOS | inp inn out outb ib vdd vss |
| dqs_dly | switched-load delay line into the half-rate clocks | in d0 .. dK clke clko vdd vss |
| deser28 | 2:8 deserialiser, word clock 250 MHz | de do clke clko rstb q0 .. q7 wclk vdd vss |
| bias_gen | bias distribution from one reference current | iref ib_gm ib_h1 ib_h2 ib_trim ib_core ib_dqs vdd vss |

Slicer k of `dfe_core`: 0 = even +h1, 1 = even -h1, 2 = odd +h1, 3 = odd -h1; `jkp/jkn` take its h1 and trim currents. Widths N, M, K are the design's, chosen so the rows hold at every corner (15 steps of 8 mV give exactly 120 mV: a 4-bit first tap has no room).

Levels above (not cells): `dq_eq` (the equaliser: gm_deg, five tap_dac, four trim_dac, dfe_core, unroll_mux; the h2 DAC's sign as inputs `h2sg`/`h2sgb`), `dq_bit` (odt40, pod_wdrv, dq_eq with its h2 loop closed from unroll_mux's `dh2`/`dh2b`, deser28) and `dqs_path` (two odt40, dqs_rx, dqs_dly, bias_gen). The taps, offset and model benches instantiate `dq_eq` or `dq_bit`, so they measure the product's netlist.

Port changes from the list above, with their reasons:
- `gm_deg` gained `cal` (before `vdd`), and `dq_bit` gained `cal_en` (after `odt_en`): the offset calibration needs zero differential input at the slicers while the pad sits where a read calibration leaves it (termination on, both drivers off: the pad at VDDQ, about 0.3 V above VREF); under `cal` a PMOS joins gm_deg's two divider midpoints. It leaves about 0.87 mV at the summing nodes (typical, schematic), which the calibrated offset carries.

## Logic (SystemVerilog, rtl/)
| module | function |
|---|---|
| rx_byte | top: eight pins and one DQS; register bus at 125 MHz |
| gearbox | 8:16 per pin, 250 MHz words in, 125 MHz words out, twice: as the deserialiser's word boundary gives them (to offset_cal) and slipped by the pin's bit slip, 0 to 15 bits (to the checker and read_align) |
| prbs7_gen, prbs7_chk | PRBS7 on 16-bit words; the checker locks and counts errors, and takes up a slip (a bit dropped or repeated) |
| offset_cal | per slicer, two-sign: force the pick, hold the pad at VREF with h1 on the ports, step the trim code to the decision's change at each h1 sign, set the middle of the two crossings; a time-out and a failure flag |
| tap_train | h1 and h2 per pin by code search on the checker's errors: each code ranked by its eye height in VREF codes (points with no error); for h2 four words a point near the last code's edges and the mean over five codes |
| margin_scan | steps the VREF code and the strobe delay, records the error count at each point (each row's first point held until a slip across a UI boundary has settled) |
| read_align | read alignment: with the DRAM sending its read-training pattern, compares a number of captured 16-bit words per pin with the pattern at every bit shift; per pin aligned, slipped by k UI, or no match |
| regs | codes, modes, status, scan and alignment results, the pins' bit slips (set from the alignment check by `CTRL.slip_apply`, or written) |

rx_byte ports: in `clk250 clk125 rst_n rx_word[63:0]` (eight pins of 8 bits, pin 0 in the low byte); out, for each pin, the trim codes of its four slicers, its h1, h2 and VREF codes and its h1 sign `h1_sign[p]` (to the DQ bit's `h1s`/`h1sb`), and for the byte the strobe delay code and the modes `cal_en odt_en wr_oe fsel fval`; the register bus `reg_addr[7:0] reg_wdata[15:0] reg_we reg_rdata[15:0]`; status `cal_done cal_timeout train_done`. Outputs are packed vectors, pin 0 lowest.

## Logic (the project's choices)
- `rx_byte` parameters `H1_BITS` and `H2_BITS` (6 and 6 by default, the DQ bit's 6-bit tap DACs; the logic bench
  runs at the widths of the model's parameter set, model/params_default.json, now 6 and 6; the reset test runs at
  H1_BITS 5 and 6, the synthesis test at 6 and at 5), `LAT_RESET` (4: cycles from a code change to the error
  count of its first word). Every output is a flip-flop. The register map is in `rtl/regs.sv`'s header.
- `h1_sign` (one per pin, all eight the same): 1 after reset and in use, 0 only in the offset calibration's
  pass-B phases; it reads back as STATUS[7].
- Clocks: `clk125` = `clk250` / 2 with rising edges aligned; the gearbox's two 8-bit words cross on a timed
  path (4 ns of setup), no synchroniser.
- Training order: `CTRL.train_go` clears the trims, then tap training (per pin, for each h1 code the VREF
  codes with no error at the register's strobe; the middle of the codes with the most; then h2 the same way,
  but with four words at each point near the previous code's eye edges and each code ranked by the mean over
  five codes, since an h2 step is a fifth of a VREF step),
  then the two-sign offset calibration with h1 and h2 at the trained codes (`MODE.cal_after_train`, reset 1).
- Offset calibration (`rtl/offset_cal.sv`), two-sign, the offset bench's algorithm: zero input at the slicers under `cal_en` (gm_deg's two input dividers joined, the pad left at VDDQ),
  the h1 current on the slicers' ports at the trained code, the pick forced (`fsel` = 1); four phases: `fval` = 1
  (slicers 0 and 2) with `h1_sign` = 1 (pass A), then 0 (pass B), then `fval` = 0 (slicers 1 and 3) the same. In
  each phase the trim steps from -31 to +31, `LOOP_LAT` cycles then the majority over `CAL_WORDS` words a step; a
  slicer's pass ends at the first majority 1 after a majority 0; its crossing c (half steps) lies between the
  two codes, placed by the ones counted at both (the bench's c = V - 1/2 unless the counts put it nearer a
  code); the trim set is round((c_A + c_B) / 2). A phase ends on `CAL_TIMEOUT` cycles with `cal_timeout` and its
  slicers not done flagged; a slicer flagged in pass A is not swept in pass B. The midpoint is taken in codes, as
  the bench takes it: where the trim's steps differ by sign (the model bench measures them: 3.18 and 3.33 mV a
  value at the slicer input, typical) and the two crossings lie either side of zero, the midpoint in mV is off by
  |c_B| (step0 - step1) / 2 (under 1 mV at h1 22, model). Each pass must reach the offset plus h1: h1 x 2.23 mV
  + |offset| within 31 x 3.18 = 98 mV (model, typical, a step measured at trim value 8 and taken as linear; on
  the transistors the shift per uA falls as the port's current grows, and the reach is 71 to 79 mV at the typical
  corner and 68 to 76 mV at the fast one, circuits/trim_dac.spice) bounds the h1 at which the calibration can run.
- Read alignment (`rtl/read_align.sv`, `CTRL.align_go`, results at 0x52 to 0x55): the strobe code decides which
  UI clke samples, and a code one UI off gives the same eye with every bit of the words slipped by one UI, which
  the self-synchronising PRBS7 checker cannot see. So the DRAM sends a read-training pattern whose place in the
  burst is known, and the logic compares what it captured with it. The pattern (the project's choice, found by
  a search over 16-bit words, not taken from a standard): 16 bits, bit 0 first, 0010100010110111 (16'hED14 with
  bit 0 the LSB), repeated with period 16 from the burst's first bit, which falls on bit 0 of a gearbox word
  when clke samples the burst's even bits with the word boundary of reset; eight 1s, runs of at most three, and
  each of its 15 rotations differs from it in at least 8 bits, so a slip reads as itself. The check waits
  `LOOP_LAT` cycles, then compares 32 consecutive words of every pin with the pattern at each shift k = 0..15
  (the word read k UI late: word bit i = pattern bit (i + k) mod 16): a pin matches at k when all 32 words equal
  that rotation. Per pin: aligned (shift 0), slipped by k (1: one UI late, 15: one UI early), or no match (the
  eye closed, bits in error, or no pattern). It drives no code: the strobe and VREF stay at the registers'.
- Bit slip (`rtl/gearbox.sv`, SLIP_LO/HI at 0x56, 0x57, `CTRL.slip_apply`): per pin, 0 to 15 bits; the gearbox
  keeps the word before too, and the word the checker and the alignment check see starts SLIP bits earlier in
  the deserialiser's stream (bit i = deserialiser bit 16j - SLIP + i; slip 0 adds no latency). The logic sets
  it from its own finding: `CTRL.slip_apply` adds each pin's shift from the last alignment check to its slip
  (modulo 16) on the pins that matched, once a check (a second apply, or one after a SLIP write, does nothing
  until the next check ends). A check reads a pin slipped by k UI through slip s as shift k - s, so after the
  apply a second check reads shift 0, at any strobe code whose eye the pattern can be read in: one UI off
  (shift 1) and a clock period off (shift 2) alike. Offset calibration keeps the deserialiser's own word (its
  even bits are clke's: it tells the slicers apart by bit parity). The transistor lane has no logic: it
  compares the deserialiser's bits, whatever the slip (see benches/lane.tcl).
- PRBS7 checker and slips: a strobe step across a UI boundary drops or repeats a bit; locked, a word with errors
  whose self-synchronising check is clean (a valid PRBS7 stretch at another phase) reloads the checker's
  generator, so a slip costs the word at it and the next; the margin scan holds each row's first point three
  words longer before it counts (34.3 us for the whole map at 125 MHz, plus the loop and the lock).
- Training sequence for a user (`benches/train_pin.py`, on the model): a margin scan at taps 0 (the pin alone);
  tap training at the middle of the longest run of strobe rows whose window lies inside the VREF range (where
  the eye is taller than the VREF range, about 175 mV at the slicer input, no error count can rank tap codes);
  the two-sign calibration; a second scan; the read alignment: the DRAM in its training-pattern mode, the
  logic's check at every strobe code whose row has a window (the pin's VREF at that window's middle), read from
  its registers; the strobe at the eye's centre among all codes with a window (the code farthest from the
  rows outside the eye, a code whose eye is seen whole before one at a range end), VREF at that row's window;
  there the check again, `CTRL.slip_apply`, and a second check that must read the pin aligned; the DRAM back to
  PRBS7 and a PRBS7 check. `scripts/plot_training.py` draws its trace (docs/img/training_trace.png).

## Model (model/)
NumPy statistical eye from pulse responses of the same channel ladder in scikit-rf, with front-end gain, bandwidth, tap steps, slicer offset and delay steps fitted to block simulations at the corner; 1 mV rms noise and 8 ps rms strobe jitter at the slicer; margin maps (VREF code by strobe delay) for the eight pins and the byte's common window.

# The project's choices (added to the page above)

These fix the widths, polarities, bias currents and timing that the blocks agree on. A block that needs
another port or level changes this section first, with the reason.

## Widths
- `tap_dac`: N = 5, so codes `c0 .. c5` (6 bits, 0 to 63), LSB = ib/16. Both taps use it. h2 (ib 20 uA, LSB
  1.25 uA): 1.25 uA / Gm (1.0 mS) = about 1.25 mV a step input-referred, 63 steps about 79 mV (rows: step at
  most 4 mV, range at least 60 mV, with the corners' +-10 % of Gm). h1 (ib 25 uA, LSB 1.56 uA): about 2.8 mV
  a step input-referred, 178.8 mV at code 63 at the typical corner and 177.7 mV at the fast one (taps
  bench); rows: step at most 8 mV, range at least 120 mV: six bits give the room that five lack. A port `st` sets its switch driver: 0 low-swing
  positive-feedback (h2, whose sign toggles every bit), 1 static CMOS with no driver current (h1).
- `trim_dac`: sign `s` and M = 4, so magnitude `c0 .. c4` (5 bits): +-31 steps of ib/7 (2.86 uA at 20 uA,
  two units of ib/14), +-89 uA. The two-sign calibration needs, on each side, the slicer's offset plus h1 at
  the calibration's code: 4.5 sigma (about 30 mV) plus a few mV of systematic offset plus h1(10) (17 mV at
  the slicer input at the fast corner), about 50 mV; ib/14 reached only 33 to 42 mV at the fast corner.
  Measured reach with h1 at code 10 (offset bench's deck, no mismatch): 68 to 75 mV at the slicer input at
  the fast corner each way (circuits/trim_dac.spice gives all corners); at full trim beside full h1 on one
  port (190 uA) the port stays 57 mV above the DAC cells' knee at the slow corner
  (benches/blocks/trim_port_tb.sp). One unit (ib/14, 1.43 uA) is always sunk from each output, so that a
  slicer port never floats.
- `dqs_dly`: K = 5, so codes `d0 .. d5` (6 bits): 63 steps of about 15.5 ps at the typical corner (the fast
  corner's steps are about 0.63 times as long, so 12 ps would give only about 480 ps there). Five bits cannot
  serve both strobe rows: 550 ps at the fast corner needs steps of at least 17.7 ps over 31 codes, and the
  slow corner's steps, about 1.6 times longer, would then break the 30 ps step row. The delay at code 0 is
  about 1 ns (0.7 to 1.4 ns over the corners), longer than a UI: the strobe's timing is offset plus code x
  step, modulo the 1 ns strobe period.

## Bias (`bias_gen` and every `ib*` port)
- The bench feeds `iref` = 20 uA into `bias_gen` through a real source impedance (1 Mohm in parallel).
- Every `ib*` port is a current that flows INTO the block from a PMOS mirror output of `bias_gen`; the block
  ends it in a diode-connected NMOS (or a cascode reference stack) of its own to `vss` and mirrors from there,
  the pin at 0.4 to 0.8 V. Nominal 20 uA for each instance.
- A port that serves several instances carries their sum: `ib_h1` 100 uA (four `tap_dac`, 25 uA each: the h1
  LSB is ib/16 = 1.56 uA), `ib_trim` 80 uA
  (four `trim_dac`, 20 uA each: the trim LSB is ib/7 = 2.86 uA); `ib_gm`, `ib_h2`, `ib_core`, `ib_dqs` 20 uA each. The diodes of the sharing instances
  stand in parallel and split it.

## Polarities
- `gm_deg`: its `vdd` is the bottom of its two input dividers (each input's distance from vdd is halved
  before the pair's gate; about 16 uA from vdd); the pair's DC current comes through the summing loads of
  dfe_core. `outp` and `outn` are named by the voltage they make across the summing loads: v(outp) - v(outn)
  rises with v(inp) - v(inn). So `outp` is the drain on the `inn` side.
- `dfe_core`: `sump`/`sumn` are the summing nodes, loads inside. Slicer k gives `qk` = 1 when
  v(sump) - v(sumn) > Vth_k. A current sunk from `jkp` lowers Vth_k (it acts as a positive input);
  a current sunk from `jkn` raises it. The jk ports end in diode-connected PMOS inside each slicer (DC nodes,
  about vdd - |Vtp| with no current, 0.61 V at the slow corner with 75 uA); a mirror sized 1:1 copies the current
  out of the integration node (compressively in use: about 2.6 times at 2 uA, circuits/dfe_core_strongarm.spice), so the DACs' capacitance does not reach the integration nodes and their
  outputs do not move with the evaluation.
- `tap_dac`: code bit ci = 1 enables cell i of weight 2^i. With `sg` = 1 (`sgb` = 0) the enabled current is sunk
  from `outp`, with `sg` = 0 from `outn`. LSB current = ib / 16: h2 1.25 uA (ib 20 uA), 0.63 mV at the 500 ohm
  summing loads; h1 1.56 uA (ib 25 uA), about 1.4 mV at the slicer input through a slicer's jk port (typical
  corner, taps bench). `st` = 0: the low-swing driver (gates at vdd and vdd - 0.5 V, about 100 uA from vdd); `st` = 1: static
  CMOS gates, no current from vdd.
- `trim_dac`: with `s` = 1 the current is sunk from `outp`, with `s` = 0 from `outn`; LSB current = ib / 7 (two units); one
  unit (ib / 14, half an LSB) is always sunk from each of `outp` and `outn` (equal, not steered).
- h1 wiring in `dq_bit`: the four h1 `tap_dac` take `st` = vdd (static drive) and one sign from the port pair
  `h1s`/`h1sb` (`sg`/`sgb`). With `h1s` = 1 (in use) slicers 0 and 2 (+h1) get their current on `jkn` (threshold
  up), slicers 1 and 3 (-h1) on `jkp` (threshold down); `h1s` = 0 swaps all four (the offset calibration's
  second pass).
- h2 wiring: `tap_dac` `outp` to `sump`, `outn` to `sumn`, `sg` = `dh2`, `sgb` = `dh2b`, `st` = vss: a previous-but-one
  decision of 1 takes h2 off v(sump) - v(sumn).

## Timing (DQS at 1 GHz, UI 500 ps)
- `clke` rises to sample even bits, `clko` (its complement) rises to sample odd bits. Slicers 0 and 1 evaluate
  while `clke` is high, slicers 2 and 3 while `clko` is high; each `qk` holds its decision until its clock's next
  rising edge plus the resolution time.
- `unroll_mux`: `de` = (`do` ? `q0` : `q1`) through a latch transparent while `clko` is high (the half period
  after its slicers' evaluation: the loop has a full clock period from the sampling edge to the latch
  closing); `do` = (`de` ? `q2` : `q3`) through a latch transparent while `clke` is high. With `fsel` = 1 the
  pick is `fval` instead of the previous decision. `dh2` = (`clko` ? `he` : `ho`), with `he` = (`do` ? `q0` :
  `q1`) and `ho` = (`de` ? `q2` : `q3`) unlatched: at each sampling edge it holds the decision two bits back.
  `dh2b` is its complement.
- `deser28`: samples `de` on the rising edge of `clko` and `do` on the rising edge of `clke`, at the latch's
  opening, one period after the bit's own half period; `wclk` = `clke`/4
  (250 MHz) after `rstb` (active low) is released; `q0 .. q7` change on the rising edge of `wclk` and hold for
  4 ns; within a word `q0` is the earliest bit (even, odd, even, ...).
- Latency: the `wclk` edge that follows `clke` edge T holds in `q0` the even bit that the `clke` edge six
  periods before T sampled (benches/lane.tcl, lane::depth).

## Bench-side interfaces
- `route_dq pad_a1 pad_v pad_a2 dram_a1 dram_v dram_a2 vddq vss` and `route_dqs pad_t pad_c dram_t dram_c vddq
  vss` (channel/, generated): the two-rank route with the DRAM pin and idle-rank loads and the controller's
  200 fF inside.
- `dram_pod out vin vddq vss` (benches/dram_model.spice): 34 ohm from the bench's PWL `vin` (0 or VDDQ).
- PRBS (scripts/prbs.tcl): PRBS7 b[n] = b[n-7] xor b[n-6] on the victim; the lane's neighbours carry PRBS9
  (b[n] = b[n-9] xor b[n-5]) and PRBS11 (b[n] = b[n-11] xor b[n-9]); the seed is the register before the first
  bit; seed 0x7F starts 0000001000001100. PWL edges are linear ramps of 60 ps from 0 to 100 % (48 ps from 10 to
  90 %) from the bit boundary. The forwarded DQS toggles 8 times (a preamble) before the first data bit.
