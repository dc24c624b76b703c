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
| dfe_core | the summer (summing-node loads) and four StrongARM slicers with their output latches; the block to be drawn | sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 vdd vss (no bias input: nothing inside needs one) |
| tap_dac | binary cascoded current-steering DAC, low-swing positive-feedback switch drivers; sign from `sg`/`sgb` | sg sgb c0 .. cN outp outn ib vdd vss |
| trim_dac | offset trim DAC of one slicer, sign and magnitude | s c0 .. cM outp outn ib vdd vss |
| unroll_mux | per phase, picks the +h1 or -h1 slicer by the previous decision; gives the h2 sign d[n-2]; `fsel`/`fval` force the pick for calibration | q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss |
| dqs_rx | differential DQS receiver to CMOS | inp inn out outb ib vdd vss |
| dqs_dly | switched-load delay line into the half-rate clocks | in d0 .. dK clke clko vdd vss |
| deser28 | 2:8 deserialiser, word clock 250 MHz | de do clke clko rstb q0 .. q7 wclk vdd vss |
| bias_gen | bias distribution from one reference current | iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd vss |

Slicer k of `dfe_core`: 0 = even +h1, 1 = even -h1, 2 = odd +h1, 3 = odd -h1; `jkp/jkn` take its h1 and trim currents. Widths N, M, K are the design's, chosen so the rows hold at every corner (15 steps of 8 mV give exactly 120 mV: a 4-bit first tap has no room).

Levels above (not cells): `dq_eq` (the equaliser: gm_deg, five tap_dac, four trim_dac, dfe_core, unroll_mux; the h2 DAC's sign as inputs `h2sg`/`h2sgb`), `dq_bit` (odt40, pod_wdrv, dq_eq with its h2 loop closed from unroll_mux's `dh2`/`dh2b`, deser28) and `dqs_path` (two odt40, dqs_rx, dqs_dly, bias_gen). The taps, offset and model benches instantiate `dq_eq` or `dq_bit`, so they measure the product's netlist.

Port changes from the list above, with their reasons:
- `gm_deg` gained `cal` (before `vdd`), and `dq_bit` gained `cal_en` (after `odt_en`): the offset calibration needs zero differential input at the slicers while the pad sits where a read calibration leaves it (termination on, both drivers off: the pad at VDDQ, about 0.3 V above VREF); under `cal` a PMOS joins gm_deg's two divider midpoints. It leaves about 0.87 mV at the summing nodes (typical, schematic), which the calibrated offset carries.

## Logic (SystemVerilog, rtl/)
| module | function |
|---|---|
| rx_byte | top: eight pins and one DQS; register bus at 125 MHz; the reset synchroniser, deser28's rstb, the read path's start and the strobe code's steps (see "Clocking and reset") |
| gearbox | per pin, the read FIFO and 8:16: 8-bit words in on the pin's wclk (falling edge), 16 entries of 16 bits with Gray pointers, 125 MHz words out on clk125, twice: as the deserialiser's word boundary gives them (to offset_cal) and slipped by the pin's bit slip, 0 to 15 bits (to the checker and read_align) |
| prbs7_gen, prbs7_chk | PRBS7 on 16-bit words; the checker locks and counts errors, and takes up a slip (a bit dropped or repeated) |
| offset_cal | per slicer, two-sign: force the pick, hold the pad at VREF with h1 on the ports, step the trim code to the decision's change at each h1 sign, set the middle of the two crossings; a time-out and a failure flag |
| tap_train | h1 and h2 per pin by code search on the checker's errors: each code ranked by its eye height in VREF codes (points with no error), the middle of the longest run of best codes; for h2 four words a point near the last code's edges and the mean over five codes |
| margin_scan | steps the VREF code and the strobe delay, records the error count at each point (each row's first point held until a slip across a UI boundary has settled) |
| read_align | read alignment: with the DRAM sending its read-training pattern, compares a number of captured 16-bit words per pin with the pattern at every bit shift; per pin aligned, slipped by k UI, or no match |
| regs | codes, modes, status, scan and alignment results, the pins' bit slips (set from the alignment check by `CTRL.slip_apply`, or written), offset calibration's h1 clamp (CAL_H1); one command at a time and no code or MODE write while an engine runs (refused, flagged at `ALIGN_STATUS[2]`) |

rx_byte ports: in `wclk[7:0] clk125 rst_n rx_word[63:0]` (the eight deser28 word clocks and words, pin p's wclk at
bit p and its 8 bits at `[8p +: 8]`; `rst_n` asynchronous); out `deser_rstb` (the eight deser28's `rstb`), and, for each pin, the trim codes of its four slicers, its h1, h2 and VREF codes and its h1 sign `h1_sign[p]` (to the DQ bit's `h1s`/`h1sb`), and for the byte the strobe delay code and the modes `cal_en odt_en wr_oe fsel fval`; the register bus `reg_addr[7:0] reg_wdata[15:0] reg_we reg_rdata[15:0]`; status `cal_done cal_timeout train_done`. Outputs are packed vectors, pin 0 lowest.

## Logic (the project's choices)
- `rx_byte` parameters `H1_BITS` and `H2_BITS` (6 and 6 by default, the DQ bit's 6-bit tap DACs; the logic bench
  runs at the widths of the model's parameter set, model/params_default.json, now 6 and 6; the reset test runs at
  H1_BITS 5 and 6, the synthesis test at 6 and at 5), `LAT_RESET` (12: cycles from a code change to the error
  count of its first word in the logic bench's loop, about 8 of them the read FIFO's). Every output is a flip-flop. The register map is in `rtl/regs.sv`'s header.
- `h1_sign` (one per pin, all eight the same): 1 after reset and in use, 0 only in the offset calibration's
  pass-B phases; it reads back as STATUS[7].
- Commands and code writes (`rtl/regs.sv`): a CTRL write is one command, exactly one of its bits [6:0] (train_go,
  cal_go, scan_go, relock, err_clear, align_go, slip_apply) and no other bit, taken only while no engine runs
  (tap training, calibration, margin scan, alignment check: from the cycle a start is taken to the cycle its
  results load, so the cycle between training's end and the calibration it starts counts as running). Writes of
  the code registers (STROBE, VREF, H1, H2, TRIM, SLIP_LO/HI, CAL_H1) and of MODE while an engine runs are
  dropped (a MODE write whole: `rd_hold` would put the deserialisers and the read FIFOs in reset under the engine,
  `cal_after_train` is read at training's end, `odt_en` and `wr_oe` change the pad under the words it counts). A
  CTRL write of two or more bits, of none or of an unused bit, a command while an engine runs (relock and
  err_clear included) and a dropped code or MODE write do nothing and set the sticky refused flag,
  `ALIGN_STATUS[2]` (STATUS's 16 bits are taken); it stays set until reset or the next start taken (train_go,
  cal_go, scan_go, align_go), as a start clears the engines' done flags; reading it does not clear it. The other
  registers (CAL_TIMEOUT, LOOP_LAT, CAL_WORDS, SCAN_MASK, SCAN_SEL, TRAIN_VLO/VHI) take writes at any time.
- Clocks: the eight deser28 word clocks and `clk125` are asynchronous; each pin's words cross in its read FIFO
  (see "Clocking and reset" below).
- Size (for the flow, `flow/`): the engines share what they can without changing a result. tap_train records
  every pin's points side by side but ranks the eight pins in turn, one a cycle, in three pipelined stages (sum,
  times 60 / codes, comparison with the pin's best; 11 cycles a rank from a code's end, about 45 cycles more
  a training; a sweep of fewer than 16 VREF codes waits at each code's end for the rank). offset_cal decides per pin and parity (16
  units: a phase sweeps one slicer of each), the pass-A crossing kept per unit; read_align keeps, per pin, the
  rotation its first word matched and whether every word since matched the same one (a word is at most one
  rotation) instead of a flag for each of the 16 shifts. Pipelined for the slow corner: tap_train's window
  shifts a cycle after a code's last point (the shift registered: it enables some 300 registers); offset_cal
  registers each unit's ones at t and t - 1 during the measurement, so that the decision's crossing and
  midpoint start from a register; the margin scan registers the masked error sum before the row's record (the
  scan one cycle longer) and writes a row into the map a cycle after its last point (the last row with done).
  Registers that are written before they are read (the engines' working values) have no reset; outputs, registers and states keep theirs. The
  flip-flops of the library all have an asynchronous reset pin, so each still gets a tie cell in the flow.
  Results (codes, map, registers) are those of the engines side by side: checked by running both versions on
  the same random inputs (tap_train at VREF sweeps of 1 to 64 codes, offset_cal with failing and timed-out
  slicers, margin_scan, prbs7_chk with errors and slips), and by the logic bench. Two timings moved by a
  cycle: the margin scan ends a cycle later, and a checker's error total (ERRCNT) follows its words by a
  cycle (a word's errors are registered before they are added; a clear or relock acts on the same words).
  Counts (yosys's `synth`, then dfflibmap and abc on the typical Liberty, hierarchy kept): 27,407 cells with
  4,733 flip-flops, 468,000 um2 (margin_scan 5,731 with its 1,216 map bits, offset_cal 6,722, tap_train 5,382,
  regs 2,653, read_align 1,241, a checker 274, a gearbox 200), against 34,145 cells with 4,744 flip-flops
  before (margin_scan 5,631, offset_cal 9,131, tap_train 8,827, read_align 1,598, a checker 307, a gearbox
  254); these counts are of the RTL before the read FIFOs (the gearbox then a 250 MHz shift register on a clock
  related to clk125; the FIFO of a pin is larger and is not counted yet). The pipeline registers cost about 850 cells (26,563 without them). The margin map stays a register file (64 rows of 19 bits, read at any row): without its reset, with a written flag a row, it
  came to more cells, not fewer.
- Size, with the read FIFOs (2026-12-22; yosys's generic `synth -top rx_byte` as tests/logic/test_synth.tcl runs
  it, flattened, and with read_slang's `--keep-hierarchy` for the counts a module): 33,640 cells with 7,179
  flip-flops before the changes below, 28,540 with 6,691 after (a module, before and after, cells / flip-flops: the
  eight gearboxes 9,034 / 2,728 and 8,166 / 2,728, offset_cal 6,640 / 739 and 3,636 / 456, tap_train 4,858 / 1,072
  and 3,611 / 924, margin_scan 4,642 / 1,364 and 4,576 / 1,307, regs 2,947 / 465 and 2,775 / 465, rx_byte 1,703 /
  357 and 1,523 / 357; the checkers and read_align unchanged). The changes: the gearbox's bit slip a 4-bit shift of
  its two entries, and, added after the counts above, its dout and dslip without reset (flattened, 2,379 to 2,123
  flip-flops with a synchronous reset, 28,566 cells); the margin map without reset (a count of the rows written
  since reset reads an unwritten row as one with no passing point) and its n kept modulo 64 (64 only with the whole
  row passing); the scan's masked error sum a tree of pairs; tap_train's zones after a code's last point, the lower
  edges kept as the points come and the upper ones taken one pin a cycle (8 cycles a code of h2: the logic bench's
  stretched training 19,916 to 20,396 cycles, its regs case's short one 3,218 to 3,785), the window's sum a tree of
  pairs and its score two shifted sums, h2's result read from the runs kept, a code's N taken into the window from
  npass; offset_cal's decisions four units a cycle in four lanes of a two-stage pipeline (five cycles a step
  instead of one), each lane taking its unit's S and comparisons, the codes it finds kept in the TRIM registers
  (written when found, the slicers not calibrated cleared at its end; while it runs TRIM reads the codes found so
  far), and rx_byte told which slicers take the sweep's code or 0 rather than given every slicer's code.
  offset_cal's changes left the logic bench's train_cal figures as they were; tap_train's moved h2 on two pins (by
  one and two codes, within the case's H2_TOL of 2; with the zones' pass its points take other words). Logic depth
  (gate levels into a register, flattened): 39 before (tap_train's zones, offset_cal's codes held), 32 after (the
  TRIM registers from offset_cal's midpoint); tap_train's rank step 31 (the window's sum), 24 (the score) and 17
  (the comparison) before, 28, 24 and 17 after. The target of about 12,000 cells and 2,000 flip-flops is not
  reached: the read FIFOs' memories (2,048 bits and about 4,000 cells of read multiplexers) and the map (1,152 bits
  and about 2,300 cells) alone are above the flip-flop figure, so it needs them out of flip-flops (a memory macro
  or latches) besides smaller engines.
- Flow (`flow/`; `tclsh flow/flow.tcl OUTDIR`, the work folder outside the repository): OpenROAD-flow-scripts
  as installed ($FLOW_HOME, platform ihp-sg13g2) on rtl/ with `flow/config.mk` and `flow/constraint.sdc`:
  yosys's built-in read_slang, ABC's area script at 8 ns, ABC's buffers removed at the floorplan, a 940 um die
  (61 to 63 % of the core after the floorplan), global placement routability-driven only, repairs at CORNERS = slow
  fast with 0.6 ns of setup and 0.15 ns of hold margin, the kit's settings of `signoff help closing` (clock-tree
  clusters of 8, buffer distance 100 um, tracks 0.48 x 0.42, layer adjustment 0.3, fill cells without decaps).
  The SDC: see "Clocking and reset" below; the register bus and rst_n 2.0 ns after clk125, outputs 2.0 ns
  before clk125 with 5 fF. Then
  OpenSTA on 6_final.odb with its SPEF, slow_1p08V_125C and fast_1p32V_m40C one at a time, with a 5 % derate
  (`flow/sta_corner.tcl`); it prints setup_slack_ns, hold_slack_ns, route_violations, the cell counts and the
  flow's CPU time, and fails with no figure when a stage or a report is missing.
  Runs so far, on the RTL before the read FIFOs (its SDC then had clk250 and clk125 on a common edge; the SDC
  now follows "Clocking and reset" below and has not been through the flow; NUM_CORES=4, OR_SEED 1, two flows
  sharing four cores, so the CPU times below are upper bounds; none ran to its end, so the script's figures
  exist for no run yet):
  - An RTL without the pipeline registers above, margins 0.4 / 0.1 ns: 41,987 cells out of synthesis (ABC's
    buffers included; about 10,000 of them removed at the floorplan), 4,488 tie cells, 497,000 um2 placed.
    CPU by stage: synthesis 42 s, floorplan 35 s, placement 405 s (global placement 234 s), CTS 214 s (168
    hold buffers), global route 911 s (pin access 199 s of wall time on 4 threads), then detailed routing's pin
    access again and its first pass: 16,831 violations (Metal2: 7,592 shorts, 4,065 spacing, 2,612 recheck;
    Metal3 1,960), 65 CPU minutes for that pass alone (28 minutes of wall time); stopped there. Wire: Metal2
    644 mm, Metal3 653 mm, Metal4 158 mm, Metal5 55 mm. On the
    global-routed design with a 5 % derate: setup -0.25 ns at slow_1p08V_125C (95 endpoints: offset_cal's
    codes held 62, the map's row write 20, tap_train's window shift 6, regs 6), +2.98 ns at fast; hold +0.20 ns slow, +0.02 ns fast (the
    gearbox's crossing). Those three paths are what the pipeline registers above take.
  - This RTL, margins 0.6 / 0.15 ns: 42,852 cells out of synthesis, 4,731 tie cells, 513,000 um2 (63 % of the
    core); 227 hold buffers at CTS; 1,924 CPU s to the end of global routing (global route 1,121 s); stopped
    there. On the global-routed design with a 5 % derate: setup -0.23 ns at slow_1p08V_125C (TNS -1.78 ns, all
    on offset_cal's codes held, fz: from CAL_WORDS through the derived 3 N, 5 N and half, fanned out to the 16
    units, to the crossing and the midpoint), +2.97 ns at fast; hold +0.24 ns slow, +0.07 ns fast.
  So the flow as set up here takes well over the 20 CPU minutes aimed at on 4 cores (27 CPU minutes before
  detailed routing in the first run); the largest costs measured are pin access, which runs twice, and
  detailed routing, on about 40,000 instances at CTS (an eighth of them tie cells), whose first pass leaves
  most of its violations on Metal2. Not tried yet: one tie cell for several flip-flops (repair_tie_fanout
  -max_fanout), another die size or density, other layer adjustments; and for timing, offset_cal's 3 N, 5 N
  and half registered (they follow CAL_WORDS, a setting).
- Training order: `CTRL.train_go` clears the trims, then tap training (per pin, for each h1 code the VREF
  codes with no error at the register's strobe; the middle of the longest run of consecutive codes with the
  most (rounded down; the lowest of equal runs); then h2 the same way,
  but with four words at each point near the previous code's eye edges and each code ranked by the mean over
  five codes, since an h2 step is a fifth of a VREF step),
  then the two-sign offset calibration with h2 at the trained code and h1 clamped, min(trained, CAL_H1) per pin
  (`MODE.cal_after_train`, reset 1; CAL_H1 reset 10).
- CAL_H1 (0x58, `[H1_BITS-1:0]`, reset 10): while offset calibration runs, each pin's h1 output is
  min(its H1 register, CAL_H1); the H1 registers keep the trained codes, which the outputs take again at the
  calibration's end. 10 is the code at which the offset bench calibrates (benches/offset.tcl, `off::h1cal`).
  The minimum rather than CAL_H1 itself: a pin trained below CAL_H1 is within the trim's reach as it is, and its
  trim is then found at the h1 current in use; only the pins whose h1 the trim cannot carry are moved.
- Offset calibration (`rtl/offset_cal.sv`), two-sign, the offset bench's algorithm: zero input at the slicers under `cal_en` (gm_deg's two input dividers joined, the pad left at VDDQ),
  the h1 current on the slicers' ports at min(trained, CAL_H1), the pick forced (`fsel` = 1); four phases: `fval` = 1
  (slicers 0 and 2) with `h1_sign` = 1 (pass A), then 0 (pass B), then `fval` = 0 (slicers 1 and 3) the same. In
  each phase the trim steps from -31 to +31, `LOOP_LAT` cycles then the majority over `CAL_WORDS` words a step; a
  slicer's pass ends at the first majority 1 after a majority 0; its crossing c (half steps) lies between the
  two codes, placed by the ones counted at both (the bench's c = V - 1/2 unless the counts put it nearer a
  code); the trim set is round((c_A + c_B) / 2). A phase ends on `CAL_TIMEOUT` cycles with `cal_timeout` and its
  slicers not done flagged; a slicer flagged in pass A is not swept in pass B. The midpoint is taken in codes, as
  the bench takes it: where the trim's steps differ by sign (the model bench measures them: 3.18 and 3.33 mV a
  value at the slicer input, typical) and the two crossings lie either side of zero, the midpoint in mV is off by
  |c_B| (step0 - step1) / 2 (under 1 mV at h1 22, model). Each pass must reach the offset plus h1: h1 x 2.23 mV
  + |offset| within the trim's reach (the model bench measures it at full scale, on the port without that
  slicer's h1: 86.5 mV at the typical corner, 0.83 of 31 steps of 3.36 mV, schematic, 2026-12-21; the model's
  trim follows the step to 8 values, then a straight line to it; with the h1 current on the same port the shift
  per uA falls further, and the reach is 71 to 79 mV at the typical corner and 68 to 76 mV at the fast one,
  circuits/trim_dac.spice) bounds the h1 at which the calibration can run:
  hence the clamp CAL_H1 (the trained h1 was up to 28 in CI run E; signoff/pending cal_h1_range).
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

## Clocking and reset (rtl/rx_byte.sv, rtl/gearbox.sv)
Domains. `clk125`, the controller's clock (125 MHz): the register bus, every engine, the checkers, the FIFOs' read
sides and every output. `wclk[p]`, p = 0..7: pin p's deser28 word clock, the delayed, forwarded DQS divided by 4
(250 MHz), with q (`rx_word[8p +: 8]`) changing on its rising edge and held 4 ns; it toggles only while the DQS
does and after `rstb` rises. The eight wclks share one dqs_dly (the strobe moves all eight together: 614 to 1536
ps over the 64 codes) and differ by their routes and the DQ bits' places (skew, up to 1.5 ns assumed); against
`clk125` they are mesochronous in use (the DQS is the DRAM's copy of the controller's clock) and are treated as
asynchronous: the logic bench runs them 250 ppm off in either direction with a wandering phase.

Crossings, all in `gearbox` (one per pin; nothing else crosses):
- wclk[p] to clk125: the FIFO's memory (16 entries of 16 bits, written on wclk's falling edge, read only at entries
  the read side has seen written), the write pointer in Gray code through two clk125 flip-flops, and the write
  side's sticky overflow flag through two clk125 flip-flops.
- clk125 to wclk[p]: the read pointer in Gray code through two flip-flops on wclk's falling edge; the reset of the
  write side (below).
- q into the write side: captured on the falling edge of wclk, opposite the rising edge that launches it (about
  1.9 ns of setup and 2 ns of hold against deser28's 0.12 ns clock to q, whatever the q-to-wclk route skew).
  Two consecutive words make one entry, the earlier in the low byte (the gearbox's 8:16); the bit slip
  is applied on the read side, from the entry read and the one before it.

FIFO depth: 16 entries a pin; the read side starts when all eight FIFOs hold 5 entries as it sees them
(`FIFO_START`), then reads one entry a cycle from all eight at once. The read side sees the write pointer 2 to 3
entries late, the write side the read pointer up to 1 late, and a Gray pointer caught changing reads one entry
either way: at the logic bench's skews and 0 ppm the read side sees 6 or 7 entries before each read and the write
side 8 or 9 before each write (case fifo; over its 10,400 words at +-250 ppm, 4 to 9 and 6 to 12). The strobe's 922
ps (0.12 of an 8 ns entry) and the pin skew (0.19 entry: the pins' fills differ by one at most) move an entry
across a sampling edge at most, so underflow and overflow each lie at least 4 entries away: 16,000 words at 250
ppm, and any length with mesochronous clocks. The bench checks 10,400 words each way at 250 ppm, and that 20,000
ppm (beyond the FIFO's reach) is flagged and seen as lost or repeated words. A FIFO that over- or underflowed sets
its flag in `RDPATH` (0x59) until the read path restarts.

Reset and its release, in order:
1. `rst_n` (asynchronous, active low) clears a two-flip-flop synchroniser on `clk125` at once; every `clk125`
   register takes its reset at the next `clk125` edge (the clock runs in reset; the engines' resets are
   synchronous to it): the codes at their reset values (strobe 0), `deser_rstb` 0.
2. `deser_rstb` 0 holds the eight deser28 (dividers and registers cleared: wclk and q stop at 0), clears each
   FIFO's write-side reset synchroniser asynchronously (through `rstb_w`, a second flip-flop of the same value,
   so that no net is both a reset and data) and holds the FIFOs' read side in reset.
3. The synchroniser releases `clk125`'s reset at the second `clk125` edge after `rst_n` rises.
4. `RSTB_WAIT` (3) cycles later `deser_rstb` rises, unless `MODE.rd_hold` (MODE[3]) is 1. One flip-flop drives all
   eight deser28, so with the DQS quiet (before the first read) their dividers start on the same clke edge and
   the entries of one index hold the same DQS time on every pin; released while the DQS toggles, a divider may
   start one clke edge late and its pin's words move by 2 UI, which the read alignment and the bit slip take up.
5. A wclk domain has a clock only while the DQS toggles: its reset synchroniser (two falling-edge flip-flops) is
   released by the first two falling edges of its wclk after `deser_rstb` rises, and its write side takes the
   deserialiser's third word first (the first two may hold bits from before the release). The first entry so
   holds the third and fourth words on every pin.
6. The read side starts (`RDPATH[0]` = 1) when every FIFO holds 5 entries as it sees them; at the logic bench's
   skews, 16 `clk125` cycles after `rst_n` rises.
`MODE.rd_hold` written 1 then 0 restarts the read path from step 4 (a restart re-centres the FIFOs and clears
their flags). A MODE write is taken only while no engine runs (see "Logic"), so no hold starts or ends under
one.

Strobe code update: a jump of the delay line's code while the DQS runs moves the edges in flight by up to 922 ps,
more than a clke half period, so a clke or wclk pulse could be lost or cut short. The strobe output therefore
moves one code a `clk125` cycle towards the code asked for (STROBE, or the scan's while it drives): each step
moves every edge by one delay step at most (about 15 ps, 25 ps at the slow corner), no pulse is lost or made,
and the FIFOs' fill moves by 0.003 entry a step. While `deser_rstb` is 0 (reset or `MODE.rd_hold`) the code asked
for is taken at once. `RDPATH[1]` reads 1 while the output is still stepping; a user waits for it to read 0
after a STROBE write before starting an engine (the benches do: `RxLoop.write_strobe`), and the margin scan waits
for the output to reach code 0 before its first row (its rows then step one code each).

Loop latency: the read FIFO adds about 8 cycles (its fill) to the loop from a code to the checker's count: 12 in
the logic bench (`LOOP_LAT`'s reset value, `LAT_RESET`; case latency). Where the wclks' edges fall against
clk125's when the read side starts moves the cycle in which an entry is first seen, so another phase may give one
cycle more (not measured over phases); LOOP_LAT is to be set to the largest.

Constraints a flow needs (written from the crossings above; not yet run through the flow):
- Clocks: `create_clock -period 4` on each `wclk[p]` (eight clocks, each its own tree) and
  `create_clock -period 8 clk125`; a wclk first, since the platform's ABC takes the first `-period` in the file as
  its target and the fastest clock must come first (the clk125 logic is then synthesised for 4 ns: safe, at some
  area).
- Relation: asynchronous. No `set_clock_groups` (OpenSTA then ignores a `set_max_delay` on the same paths,
  ../shared/notes/flow-orfs.md): instead `set_false_path -hold` between `clk125` and each `wclk[p]` both ways, and
  on each crossing a `set_max_delay -ignore_clock_latency` from the launching to the first receiving flip-flops:
  `*u_gb.wgray*` to `*u_gb.wg1*` and `*u_gb.rgray*` to `*u_gb.rg1*` at 4 ns (under a wclk period, so that the Gray
  pointer's bits arrive within one change of each other), `*u_gb.mem*` to `*u_gb.dout*` and `*u_gb.dslip*` at
  8 ns (an entry is read at least two `clk125` cycles after it is written), `*u_gb.ovf_w*` to `*u_gb.ovf_s*`
  at 8 ns; `set_false_path -setup` for every other path between the clocks (there should be none: a path the
  report then shows is a design error).
- The write side's reset: `rstb_w` into the asynchronous clears of `*u_gb.wrs*` is a false path (its release is
  synchronised by `wrs` itself); `*u_gb.wrs[1]*` into the write side's clears is timed (recovery and removal) on
  the falling edge of its wclk.
- Inputs: `rx_word[8p +: 8]` with `set_input_delay -clock wclk[p]` (deser28's clock to q plus the route, about
  0.12 ns to 0.3 ns, from the rising edge; the capture is on the falling edge); `rst_n` asynchronous (a false path
  into the synchroniser's clears); the register bus against `clk125`.
- Outputs: the codes against `clk125`; `deser_rstb` into deser28's asynchronous `rstb` a false path (released
  with the DQS quiet, step 4).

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
  (four `trim_dac`, 20 uA each: the trim LSB is ib/7 = 2.86 uA); `ib_gm`, `ib_h2`, `ib_dqs` 20 uA each (`dfe_core` has no bias input). The diodes of the sharing instances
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
- `clke` and `clko` come from one `dqs_dly` for the byte and drive the eight DQ bits' clock inputs (each bit's
  `dfe_core`, `unroll_mux` and `deser28`; a bit is worth a kit MIM of 8.0 / 7.5 / 8.7 um a side in edge time at
  typical / slow / fast) and about 240 fF of wire along the byte (`dqs_path`): about 1.04 / 1.02 / 1.09 pF a
  clock, through `dqs_dly`'s three-stage byte drivers (N 40u / P 88u last). The lane and strobe benches simulate
  one DQ bit (or its equivalent) and load the clocks with the other seven as their equivalents.
- `deser28`: samples `de` on the rising edge of `clko` and `do` on the rising edge of `clke`, at the latch's
  opening, one period after the bit's own half period; `wclk` = `clke`/4
  (250 MHz) after `rstb` (active low) is released; `q0 .. q7` change on the rising edge of `wclk` and hold for
  4 ns; within a word `q0` is the earliest bit (even, odd, even, ...). The eight deser28 of the byte take their
  `rstb` from the logic's `deser_rstb` and their `wclk` and `q` go to the logic's read FIFOs, which capture `q` on
  `wclk`'s falling edge ("Clocking and reset").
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

## The drawn block: dfe_core
`layout/dfe_core.py` draws the summer's two rppd loads and the four slicers from the kit's PCells
(`make layout` writes `build/layout/dfe_core.gds`, never committed; `make plots` draws `docs/img/dfe_core_layout.png`).
`signoff run signoff/dfe_core.toml` (2026-12-20): DRC 0 errors (the kit's KLayout deck; density and antenna rules
not run), LVS matched (Magic and netgen, 186 devices with the dummies; netgen counts 184 on each side since the ib diode went, signoff run of 2026-12-21), 192.56 x 44.16 um = 8,503 um2 (the
first drawing: 203.44 x 50.87 um); the layout's fault (`tests/faults/dfe_core_missing_via.patch`, slicer 0's sump
feed without its Via3) fails LVS. The lane's benches simulate the extraction (signoff/lane.toml's layout key for dfe_core, 2026-12-21; the
schematic's wiring estimates in circuits/dq_eq.spice are gone).

Wiring capacitance, the schematic's estimate against the extraction (Magic, capacitance only, the sum of every C
line on the net, the part to vss or the largest coupling in brackets; the four slicers alike and each p/n twin
within 0.03 fF; `signoff extract`, 2026-12-20). The first drawing ran every net on a Metal4 track across the
whole slicer; the present one keeps the regeneration and integration nodes local to their devices:

| node | estimate (schematic) | first drawing | present drawing |
|---|---|---|---|
| sump, sumn | 16 fF each | 40.86, 40.93 fF (6.35 between them) | 37.01, 37.07 fF (29.8 to vss, 5.92 between them) |
| clke, clko | 12 fF each | 64.41 fF each | 29.53 fF each (17.5 to vss; 0.76 to each of its slicers' tail nodes) |
| xpi, xni (integration nodes) | 1 fF each | 12.59, 12.57 fF (1.70 between them) | 7.94, 7.95 fF (4.0 to vss, 0.97 between them) |
| ap, an (regeneration nodes) | 1 fF each | 16.45 fF each (4.70 between them) | 4.79, 4.81 fF (0.89 between them) |
| bp, bn | (none) | 17.3 fF | 15.51, 15.48 fF |
| s, sb (SR latch) | (none) | 23.3 fF | 19.75, 19.74 fF |
| jNp, jNn (jk ports) | 3 fF each (in dq_eq) | 7.73 fF each | 7.43 fF each (4.86 to vdd, 1.92 to nbp/nbn) |
| qN | (in unroll_mux's load) | 6.46 fF | 4.47 fF |
| nbp, nbn (beside the 97 fF MIM) | (none) | 18.0 fF | 14.63 fF (0.73 to the clock, each alike) |

The systematic offset of each slicer, no mismatch, typical corner, slicer input (the offset bench with
`--samples 0`, `signoff sim signoff/lane.toml offset`, 2026-12-20), slicers 0 / 1 / 2 / 3:

| | untrimmed (h1 code 10) | trimmed at h1 10 | trimmed at h1 28 |
|---|---|---|---|
| schematic, no wiring | 0.38 / 0.38 / 0.38 / 0.38 mV | 3.98 / 3.96 / 3.72 / 3.96 mV | 3.98 / 3.96 / 3.98 / 3.96 mV |
| extraction of the first drawing | 0.38 / 0.89 / 0.64 / 0.13 mV | 0.76 / 4.34 / 3.83 / 0.51 mV | 0.25 / 3.83 / 4.34 / 1.02 mV |
| extraction of the present drawing, the block alone (its own bench), h1 code 0 | untrimmed at h1 0: -1.78 / -1.78 / -1.78 / -1.78 mV | trimmed at h1 0: +2.80 / +2.80 / +2.80 / +2.80 mV (trims -1) | (no h1 DAC in this bench) |

(The trimmed figures lie near one trim step from zero where the calibration input mode's own residual puts the
crossing: the untrimmed offsets here are under half a step.) The last row: `signoff sim signoff/dfe_core.toml offset
--corner typ_1p20V_25C --samples 0` (commit 5ae6d01, 2026-12-21), extraction, no mismatch, signed (a threshold
above zero positive). There the calibration input mode's zero lies between trims -1 and 0 (decision 0 at -1, 1 at
0); with no h1 the logic's two passes find the same crossing, c = -1/2, and its rounding, half away from zero,
takes -1: one step of the trim at code 0 (about 4.6 mV at the slicer input, the port mirrors' first step, their
largest), which with the calibration mode's common part (below) leaves +2.80 mV against -1.78 mV untrimmed. On the first drawing's extraction a slicer at the
slow corner did not resolve 1 to 2 mV within its half period (design notes). On the present one, the offset
bench at the slow corner, mismatch sample 2 (the sample that had stopped): untrimmed 20.85 mV, trimmed 4.34 mV,
all 24 thresholds found (`signoff sim` on a copy of signoff/lane.toml with dfe_core's layout key, 2026-12-20).

### The drawn block's own offset bench (signoff/dfe_core.toml, row offset_trimmed_drawn)
`benches/offset.tcl core` on the deck kind `core` of `benches/threshold.tcl`: the equaliser's own netlist
(`circuits/dq_eq.spice`, its lines as they are, written into the deck as `dq_eq_core` by `thr::core_lines`) without
its five tap_dacs and its unroll_mux: dfe_core as the configuration gives it (its extraction, the layout key),
gm_deg on the summing nodes and the four trim_dacs at the jk ports as schematics, dq_eq's wire estimates between
them (8 fF on each summing node, 3 fF on each jk port, 5 fF on each slicer output), bias_gen from the benches'
reference (`benches/bias_ref.spice`). The left-out blocks' loads stand in as kit MIMs (cap_cmim; their values move
-9.7 / +9.7 % at cap_bcs / cap_wcs), measured on the schematics, no mismatch, at the three corners (2026-12-21;
`thr::core_sides` has the method):

| stand-in | on | measured (typical / slow / fast) | MIM |
|---|---|---|---|
| an h1 tap_dac at code 0 (fsw 8, static driver), sign 1 | the slicer's port on the conducting switch's side (j0n, j1p, j2n, j3p) | 16.18 / 16.21 / 16.11 fF (.ac at 1 GHz, the port's DC voltage) | 3.24 um, 16.26 fF |
| the same | the other port | 14.53 / 14.79 / 14.17 fF | 3.09 um, 14.82 fF |
| the h2 tap_dac at code 0 (dynamic driver), the mean of its two signs | each summing node | 3.89 / 3.91 / 3.88 fF | 1.56 um, 3.90 fF |
| unroll_mux's input, the pick passing it to the h2 sign (the larger state) | q0 .. q3 | charge a rising edge over vdd, within 150 ps of it: 19.27 / 18.72 / 19.76 fF (7.6 to 8.2 fF where the pick does not pass it) | 3.58 um, 19.80 fF |

bias_gen's ib_h1 and ib_h2 outputs, which feed the left-out DACs' reference stacks, end in bench rppds sized to hold
them where those stacks held them at typical (0.656 and 0.589 V). The pad is driven from the generator through
40 ohm into the specification's 200 fF and 12 fF of pad wire, VREF through 200 ohm with 2 pF, the clocks at 1 GHz
through 50 ohm with 40 ps edges, every control through 1 kohm; a level is pad minus VREF through the level map.
h1 is at code 0 (no h1 DAC): a slicer's offset is its one threshold after 0s (a ramp of 1 mV last step at the
pad, about +-0.26 mV at the slicer input) times the pad-to-summing gain. The calibration runs in the calibration
input mode (cal_en = 1; the generator at VDDQ through its 40 ohm holds the pad where the lane's 40 ohm
termination holds it with both drivers off), in the logic's order and sweep (rtl/offset_cal.sv): slicers 0 and 2,
both at one trim value until one is done, which then holds its first value with decision 1, then 1 and 3 with 0
and 2 at their trims; pass B (h1 sign 0) meets the same circuit as pass A here, so the trim is round(V - 1/2),
half away from zero.

Figures (extraction, 8 mismatch samples a corner; `signoff sim signoff/dfe_core.toml offset --corner C --samples 8
-j 4`, commit 5ae6d01, 2026-12-21, one corner after the other; samples 1 and 2 at typical gave the same figures
with `--samples 2 -j 2` before them), mV at the slicer input:

| corner | trimmed, worst (sample) | trimmed, least to greatest sample | trimmed, mean / sd of the 32 | untrimmed, worst | untrimmed, mean / sd of the 32 | CPU s a sample |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 5.33 (8) | 2.61 to 5.33 | +1.77 / 2.25 | 23.32 | -1.35 / 8.83 | 64 |
| slow_1p14V_105C | 6.23 (6) | 2.71 to 6.23 | +1.82 / 2.87 | 22.99 | -1.49 / 8.76 | 61 |
| fast_1p26V_0C | 5.12 (6) | 2.08 to 5.12 | +2.25 / 2.19 | 26.15 | -1.52 / 10.71 | 63 |

Every sample meets the row's 12 mV. These figures are of `signoff run signoff/dfe_core.toml` by hand (2026-12-21), when
the locked row named no corners and the configuration added a row of its own (offset_trimmed_drawn_corners) with the
same figure and bar at the three corners; the renewed lock (2026-12-22) names the three corners in the row itself,
and the project's row is gone. The trimmed offsets lean positive by about +2 mV, the calibration input mode's
common part that the lane's offset bench shows too (design notes, run M), plus the rounding above. A sample took 56
to 68 clocks of threshold runs and 5 to 9 calibration operating points; its CPU (the user time of the whole signoff
sim over its 8 samples, 490 to 512 CPU s a corner, four runs side by side on a machine loaded to 4 to 6 with
other runs; 2.2 minutes on the wall clock a corner) is dominated by its transients: of one sample's
61 s (typical sample 1 by hand at a load of 4) the 134 stops took 49.5 s (0.74 s a clock), the 8 fresh transients
with their operating points 8.6 s, the level map's and gain's operating points 2 s. At the typical corner
without mismatch (the row above) a run took 46 CPU s. `signoff run signoff/dfe_core.toml` holds the row at the typical
corner alone (its locked row names no corners, and signoff runs a mismatch row at the typical corner): with `-j 4`
the whole configuration (DRC, LVS, extraction, the 8 typical samples, the layout fault) took 443 CPU s and 2.0
minutes on the wall clock, SIGNOFF PASS (commit 5ae6d01, 2026-12-21); the slow and fast rows of the table are
`signoff sim`'s.
What was tried for its cost is in `docs/attempts/ci-time.md` (attempt 17).

