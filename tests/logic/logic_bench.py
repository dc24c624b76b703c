"""The byte-lane logic bench: cocotb 2.1.0 on Icarus 13, rx_byte with the statistical model in the loop.

Each pin's 8-bit words come from the model (model/pinmodel.py, class PinModel) at the codes rx_byte drives at
that moment, and every code rx_byte drives goes back into the model. Timing of the loop (benches/rxloop.py): the
bench reads the codes at each falling edge of clk125 (plus 1 ns), gives them to the models and hands two 8-bit
words of each pin to the deserialisers' stand-in (benches/rxloop_top.sv), which sends them on the pin's own word
clock (250 MHz, each pin at its own skew, rxloop.SKEW_PS, all moved by the strobe delay); rx_byte's read FIFO
pairs them back into one 16-bit word, so both halves of a 125 MHz word were decided with the same codes. A code
an engine drives in cycle k reaches the checker's error count in cycle k + 12: the reset value of LOOP_LAT (8 of
the 12 the read FIFO's). The strobe output steps one code a cycle (rtl/rx_byte.sv): after a STROBE write the bench
waits until it has arrived (RxLoop.write_strobe).

Cases (each starts from reset with fresh models of fixed seeds; each counts its failed checks; every wait is
bounded by a cycle count, and a wait that runs out is a failed check). They run cheap ones first, in the order regs,
cal_fail, cal_reach, latency, prbs, fifo, align, train_cal, scan, stretch (tests/logic/run_cocotb.py, CASES); a case that fails a check ends
the run, the cases after it writing "not run" (the verdict is known; LOGIC_BENCH_ALL=1 runs every case). The
model's margin maps and best taps are kept by their inputs for the whole run (MEMO), as the cases ask for the same
ones at the same codes:
  regs        register writes and reads (CAL_H1's reset value 10 and its width too), read-only registers, the
              outputs that follow the registers; one
              command at a time (rtl/regs.sv, CTRL and ALIGN_STATUS[2] refused), with the checkers locked at good
              codes and three errors injected on every pin (so that a relock or a clear shows): CTRL writes of
              0x27 (train, cal, scan and align together), 0x03, 0x18 (relock and err_clear), 0 and align_go
              with an unused bit set start no engine, leave the checkers locked and their totals, and set the
              flag; with the alignment check running (an engine that drives no code), train_go, scan_go, relock,
              err_clear and a write of each kind of code register (STROBE, VREF, H1, H2, TRIM, SLIP_LO, CAL_H1) are
              refused: no engine starts, the checkers keep their lock and totals, the register and the codes
              out keep their values, the flag is set; align_go then scan_go on two consecutive cycles starts
              the check alone; a start taken clears the flag; idle, relock, err_clear and each code write are
              taken with the flag left at 0 (the codes out follow, the slip reaches the gearboxes); MODE held
              under a running engine (mode_held), with the stand-in's counting pattern in place of the model:
              a short tap training with the calibration it starts and the alignment check, each with MODE
              written (every bit flipped, rd_hold 1) on every cycle from its start to its end, and the margin
              scan's first 64 cycles the same way, leave MODE, odt_en and wr_oe as they were, deser_rstb at 1,
              the read side running and every pin's words in order (none lost, repeated or garbled: the FIFOs
              never reset), and set the flag; after the check's end MODE.rd_hold written 1 idle is taken
              (deser_rstb 0, the read side stopped) with the flag left at 0, and written back to 0 the read path
              runs again
  latency     the loop's latency, measured, against LOOP_LAT's reset value: from the cycle cal_en rises (a
              calibration's start: zero input at the slicers, so every word after it fails the locked checkers; a
              code applied in one step, as the strobe is not) to the first error counted
  prbs        PRBS7 lock on every pin, zero errors, an exact count of injected errors, no lock on idle
  fifo        the read FIFOs with the word clocks asynchronous to clk125: the stand-in sends a counting pattern
              (8-bit word n = 37 p + n mod 256 on pin p) and the bench checks every 16-bit word at the FIFO's output
              (rx_byte's word_raw; lanecheck.count_faults): with the eight wclks at +250 ppm and then -250 ppm
              (FIFO_PPM; each way the phase drifts 20.8 ns, more than two clk125 periods), unequal skews (rxloop.
              SKEW_PS, then reversed) and 300 ps of sinusoidal phase wander, over 10,400 words a pin each way
              (FIFO_WORDS) no word lost, repeated or garbled, every pin's first word the deserialiser's third and
              fourth words, RDPATH running with no FIFO flag; first 500 words at 0 ppm, where the fill each side
              sees must leave the sizing's room (rtl/gearbox.sv: the read side sees at least 5 entries before a
              read, the write side at most 11 of 16 before a write); each run after a restart of the read path through
              MODE.rd_hold (deser_rstb seen low). Negative controls at +-20,000 ppm (beyond the FIFO's depth): the
              overflow (then underflow) flag set on every pin and lost (repeated) words found on every pin
  train_cal   tap training then the two-sign offset calibration (the order of offset_cal's header), at a
              strobe code where the taps matter (see train_strobe): h1 within one code and h2 within two
              (H2_TOL) of the model's best at the search's conditions; every slicer's trim code within one
              code of the two-sign midpoint of the model's noise-free crossings at the calibration's h1
              (lanecheck.two_sign_code), and exactly that code where the midpoint lies more than a quarter code
              (ROUND_CLEAR) from a rounding boundary; its residual against the offset with h1 taken out
              (PinModel.cal_offset_mv) a figure; a one-pass calibration would land more than two steps off;
              the trims at their reset value during training; h1 during calibration the clamp, min(trained,
              CAL_H1) per pin with CAL_H1 at its reset value 10 (at least one pin trained above it, so that the
              clamp acts), throughout; the trained h1 on the outputs and in the registers after it; both h1
              signs driven at both picks, h1_sign = 1 outside calibration; then the calibration again
              (CTRL.cal_go) at the trained taps with CAL_H1 written between the pins' trained codes (some pins
              above it, some at or below: the minimum told from CAL_H1 itself and from no clamp) and the 32
              slicers' offsets spread over -8 .. +12 mV, so that the midpoints' fractions spread: h1 the clamp
              throughout and the trained h1 back after it; the same two trim checks on every slicer, at least
              12 of them exact and at least 4 of those rounded up in magnitude (where a truncated midpoint
              would be one low)
  cal_fail    one slicer's offset beyond the trim range and one stuck slicer: cal_timeout, exactly those two
              flagged and at the reset value, the other 30 calibrated, no hang (a slicer flagged in its first
              pass is not swept in its second, so the two cost two phases' time-outs)
  cal_reach   the calibration at h1 28 (H1 and CAL_H1 written 28) with pin 4's slicer 0 needing a lowering trim
              between the model's reach at +31 (the trim's law: the step to 8 values, then the straight line to
              the reach the model bench measures) and 31 steps: cal_timeout, exactly that slicer flagged and at the
              reset value, the other 31 within one code of the two-sign midpoint on the law (a linear trim would
              have reached it)
  scan        the margin scan (pin 0, pin 7, all pins) against the model's map at the scan's own conditions
              (Lane.scan_model): no point off by more than 2 codes from the model's edge; SCAN_BEST's row and
              window length exactly as the rule of rtl/margin_scan.sv gives them from the scan's own rows, and
              within 2 codes of the rule on the model's map (lanecheck.best_window); SCAN_ERRS within ERRS_TOL of
              the models' own bit errors (against the PRBS7 they send, at their slip) in the words the scan
              counts, the masked pins' sum saturating at 65535 (lanecheck.scan_point_errors; Lane._word keeps the
              count); scan_us, the simulated time of the whole-byte scan
  align       the read-alignment check (rtl/read_align.sv) with every pin's DRAM sending its read-training
              pattern (PinModel's "pattern"): its results read 0 after reset; at a strobe code that the model
              says samples the burst's even bits on every pin (PinModel.slip 0; the eye open there at VREF 31) it
              reads every pin aligned; at a code one UI off (slip 1, the eye as open) PRBS7 locks on every pin with
              no error (the slip it cannot see), and the check reads every pin slipped by 1, none aligned; there,
              with pins 2 and 5 garbled (400 mV rms of noise against an eye of about 250 mV: the eye closes) and
              pin 7 sending PRBS7 instead, it reads those three no match (shift 0) and the other five slipped by 1;
              the bit slip (gearbox, SLIP_LO/HI, CTRL.slip_apply): the slips read 0 after reset and a slip_apply
              before any check changes none; slip_apply after the garbled check sets the five matched pins to 1
              and keeps the others at 0, which then read shift 1 (the pins restored) and the five aligned; a second
              slip_apply brings all to 1, and one with no new check changes nothing; then every pin reads aligned
              (the second pass reads shift 0) and PRBS7 counts no error in 200 words; at a code a clock period off
              (the model's slip 2) it reads shift 1 through slip 1, slip_apply gives 2, the check reads aligned and
              PRBS7 no error; unequal slips written read back, a slip_apply after the write changes nothing, the
              check reads 2 - slip (mod 16) on each pin, and slip_apply brings every pin to 2, aligned again. A
              swapped slip direction (slip - shift, or the word taken later instead of earlier) fails the case
  stretch     the stretched axis (MODE.stretch, STRETCH): STRETCH's reset value 31 and width, MODE.stretch 0 after
              reset; pin 0's margin scan at taps 0 unstretched (no trim driven) and stretched, both started with
              the strobe output at 0: the same cycles (STRETCH_SCAN_CYCLES), the 32 trims one code at magnitude
              STRETCH in every point, the points reaching the model as u = 0, 2, .., 126 in order on every row,
              the rows in u exactly the rule on the counted words (the rows where the strobe crosses a UI boundary
              left out), against the model's map on u within STRETCH_SCAN_TOL (a listed miss, stretch_map_edges),
              SCAN_BEST, SCAN_ERRS; a STRETCH
              write under the scan refused; then the stretched tap training at a strobe code where the unstretched
              N saturates at 64 (stretch_strobe): its first code sweeps u = 0 .. 127, a MODE write under it refused,
              the trims the registers' again after it, each pin's h1 and h2 against the model's pick on the
              stretched N (lanecheck.tap_rank)
Results go to the JSON-lines file $LOGIC_RESULTS, one line a case; tests/logic/run_cocotb.py sums them.
"""
import json
import os
import sys

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

ROOT = os.environ["LOGIC_ROOT"]
RESULTS = os.environ["LOGIC_RESULTS"]
STANDIN = os.environ.get("LOGIC_BENCH_STANDIN") == "1"
# A case that fails ends the run: the cases after it are not run (each says so in its line of results), since the
# bench's verdict is known; LOGIC_BENCH_ALL=1 runs every case whatever fails (development).
RUN_ALL = os.environ.get("LOGIC_BENCH_ALL") == "1"

sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
import lanecheck  # noqa: E402  (the bench's arithmetic, tested by tests/logic/test_lanecheck.py)


def load_model():
    """PinModel and the typical parameters; the real model or, only with LOGIC_BENCH_STANDIN=1, the stand-in."""
    ppath = os.path.join(ROOT, "model", "params_default.json")
    if STANDIN:
        from standin_pinmodel import PinModel
        params = json.load(open(ppath)) if os.path.isfile(ppath) else {"h1_bits": 5, "h2_bits": 5}
        return PinModel, params
    mpath = os.path.join(ROOT, "model", "pinmodel.py")
    if not os.path.isfile(mpath):
        raise RuntimeError(f"the model is missing: {mpath}")
    if not os.path.isfile(ppath):
        raise RuntimeError(f"the model's parameters are missing: {ppath}")
    sys.path.insert(0, ROOT)
    from model.pinmodel import PinModel
    with open(ppath) as fh:
        params = json.load(fh)
    return PinModel, params


# register addresses (rtl/regs.sv)
A_ID, A_CTRL, A_MODE, A_STATUS = 0x00, 0x01, 0x02, 0x03
A_CAL_TIMEOUT, A_LOOP_LAT, A_CAL_WORDS, A_STROBE = 0x04, 0x05, 0x06, 0x07
A_CAL_FAIL_LO, A_CAL_FAIL_HI, A_SCAN_MASK, A_SCAN_SEL = 0x08, 0x09, 0x0A, 0x0B
A_SCAN_LOHI, A_SCAN_N, A_SCAN_BEST, A_SCAN_ERRS = 0x0C, 0x0D, 0x0E, 0x0F
A_VREF, A_H1, A_H2, A_TRIM, A_ERRCNT = 0x10, 0x18, 0x20, 0x28, 0x48
A_TRAIN_VLO, A_TRAIN_VHI = 0x50, 0x51
A_ALIGN_STATUS, A_ALIGN_MATCH, A_ALIGN_SHIFT_LO, A_ALIGN_SHIFT_HI = 0x52, 0x53, 0x54, 0x55
A_SLIP_LO, A_SLIP_HI, A_CAL_H1, A_RDPATH = 0x56, 0x57, 0x58, 0x59
M_RD_HOLD = 8               # MODE[3]: the read path held
RD_RUN, RD_OVF, RD_UDF = 1, 8, 16     # RDPATH bits: [0] run, [3] overflow, [4] underflow, [15:8] per pin
C_TRAIN, C_CAL, C_SCAN, C_RELOCK, C_ERRCLR = 1, 2, 4, 8, 16
C_ALIGN, C_SLIP_APPLY = 32, 64
AL_DONE, AL_BUSY, AL_REFUSED = 1, 2, 4    # ALIGN_STATUS bits: [2] refused (a command or code write not taken)
S_CAL_DONE, S_CAL_TIMEOUT, S_TRAIN_DONE, S_SCAN_DONE = 1, 2, 4, 8
LAT_RESET = 12              # LOOP_LAT's reset value (rx_byte LAT_RESET): the loop of this bench, the read FIFO included
CAL_H1_RESET = 10           # CAL_H1's reset value: the code at which the offset bench calibrates (benches/offset.tcl)
CAL_REACH_H1 = 28           # case cal_reach's h1 and CAL_H1: the largest h1 the training gave at any corner (run E)
# h2's tolerance in codes against the model's best: with 6-bit DACs the h2 step is 0.555 mV at the slicer input
# (model bench, typical), under the 1 mV rms noise, so the eye's height in VREF codes changes by one only every few
# h2 codes; the logic's h2 search takes four words a point near the edges and ranks by a five-code mean
# (rtl/tap_train.sv) and lands within one code over the seeds tried (before that, one word a point: up to three
# codes off); two codes are 1.1 mV. (It was one code of 2.56 mV with the 5-bit DACs.) h1 (2.2 mV a code) stays
# within one code.
H2_TOL = 2
# the calibration's trim is checked exact where the noise-free midpoint of its two crossings lies more than this
# from a rounding boundary (a half code): each crossing is taken in half steps (rtl/offset_cal.sv), so the
# midpoint the logic rounds is a quarter code apart from the noise-free one at most, noise aside
ROUND_CLEAR = 0.25
# the words a margin-scan row's first point is held before its one counted word (rtl/margin_scan.sv, SETTLE)
SCAN_SETTLE = 3
# SCAN_ERRS against the models' own bit errors: the checker counts against its generator, which takes up a new
# phase (a strobe row across a UI boundary) only at the first error-free word of the row
ERRS_TOL = 0.02


# Listed misses: checks of the bench that the logic does not meet yet, each with its reason. They run and are
# reported (run_cocotb.py prints "listed_misses = N" and each miss), but do not count in failures; each stands in
# signoff/pending too (logic_cal_exact, logic_stretch_map). A check that names a key not here is an error.
LISTED_MISSES = {
    "stretch_map_edges": "the stretched scan's rows against the statistical eye's contour (the model's map at the "
                         "contour where a 16-bit word passes half the time, independent bits): at the eye's top and "
                         "bottom, which only the stretched axis reaches, a PRBS7 word holds some of the channel's "
                         "patterns and not others, so points up to two beyond the contour passed in 0.3 to 99.7 % "
                         "of words (pin 0's word model, 300 sweeps a row, 2026-12-22); the rows equal the rule on "
                         "the counted words exactly (checked); a reference from the words' own patterns is not "
                         "built (signoff/pending: logic_stretch_map)",
    "spread_exact": "offset_cal places each crossing to a half step from its counts (rtl/offset_cal.sv), so the "
                    "midpoint it rounds lies up to a quarter code from the noise-free one before noise; with the "
                    "model's 1 mV of noise a slicer whose midpoint lies just over a quarter code from a rounding "
                    "boundary can round the other way (signoff/pending: logic_cal_exact)",
}


class Case:
    """Counts the failed checks of one case and writes its line of results."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = 0
        self.notes = []
        self.figures = {}
        self.missed = {}

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failed += 1
            self.notes.append(what)
            cocotb.log.warning("FAILED check [%s]: %s", self.name, what)
        return ok

    def check_listed(self, key, ok, what):
        """A check that stands in LISTED_MISSES under KEY: run and reported, a miss not counted as a failure."""
        if key not in LISTED_MISSES:
            raise KeyError(f"no listed miss '{key}'")
        self.checks += 1
        m = self.missed.setdefault(key, {"checks": 0, "missed": 0, "notes": []})
        m["checks"] += 1
        if not ok:
            m["missed"] += 1
            m["notes"].append(what)
            cocotb.log.warning("listed miss [%s, %s]: %s", self.name, key, what)
        return ok

    def write(self):
        with open(RESULTS, "a") as fh:
            fh.write(json.dumps({"case": self.name, "checks": self.checks, "failed": self.failed,
                                 "notes": self.notes[:40], "figures": self.figures,
                                 "listed": {k: dict(v, notes=v["notes"][:10], reason=LISTED_MISSES[k])
                                            for k, v in self.missed.items()}}) + "\n")
        cocotb.log.info("case %s: %d checks, %d failed", self.name, self.checks, self.failed)

    def not_run(self):
        """True, with this case's line of results saying so, when an earlier case of the run failed a check (and
        LOGIC_BENCH_ALL is not 1); each case calls it first and returns at once when it is True."""
        if RUN_ALL or not os.path.isfile(RESULTS):
            return False
        with open(RESULTS) as fh:
            failed = lanecheck.first_failed(fh.readlines())
        if failed is None:
            return False
        with open(RESULTS, "a") as fh:
            fh.write(json.dumps({"case": self.name, "not_run": f"case {failed} failed"}) + "\n")
        cocotb.log.info("case %s: not run (case %s failed)", self.name, failed)
        return True


sys.path.insert(0, os.path.join(ROOT, "benches"))
from rxloop import RxLoop, SKEW_PS, WCLK_PERIOD_FS  # noqa: E402  (the loop that benches/train_pin.py runs too)

# the fifo case: the word clocks' frequency offset and the words checked at it each way (rtl/rx_byte.sv sizes the
# read FIFO for 16,000 words at 250 ppm; 10,400 words drift by 2.6 entries, 20.8 ns: the phase against clk125 goes
# round more than twice), the wander of their phase, and the negative controls' offset and words (beyond the FIFO's
# reach: 16 entries of drift against about 5 of room)
FIFO_PPM, FIFO_WORDS = 250, 10400
FIFO_WANDER_PS, FIFO_WANDER_NS = 300, 20000
FIFO_CONTROL_PPM, FIFO_CONTROL_WORDS = 20000, 800


# The model's margin maps and best taps, kept by their inputs for the whole run: the cases ask for the same ones at
# the same codes (good_codes after each reset, the pass maps at the good codes), and each takes about a second.
MEMO = lanecheck.Memo()


def model_key(what, m):
    """The memo's key for WHAT of model M: everything a margin map or the best taps depend on (the model's kind,
    pin, parameter set, codes and the four offsets, a fault's included)."""
    return (what, type(m).__name__, m.pin, m.p, m.codes, [m.offset_mv(k) for k in range(4)])


class Lane(RxLoop):
    """rx_byte with eight PinModels in the loop, its clocks, reset and register bus (benches/rxloop.py)."""

    def __init__(self, dut, seed):
        PinModel, params = load_model()
        super().__init__(dut, PinModel, params, seed)
        # the bits each pin's model has decided so far (word8 is called here alone), and, when a list, the record
        # of the models' own bit errors against the PRBS7 they send: one entry a cycle, appended by a hook
        self.nbits = [0] * 8
        self.tally = None

    def _word(self):
        """The eight pins' next 8-bit words (RxLoop._word); with a record open, each word's bit errors against the
        lane's PRBS7 at the model's slip (decision n samples sent bit n + slip) go into the cycle's entry."""
        rec = self.tally[-1] if self.tally else None
        w = 0
        for p, m in enumerate(self.models):
            x = m.word8() & 0xFF
            if rec is not None:
                rec[2][p] += lanecheck.prbs7_errors(x, self.nbits[p] + m.slip())
            self.nbits[p] += 8
            w |= x << (8 * p)
        return w

    async def wait_status(self, bits, max_cycles):
        """Polls STATUS until all of bits are set; False when max_cycles run out."""
        return await self.poll_status(bits, max_cycles, gap=4) is not None

    async def wait_locked(self, mask, max_cycles):
        start = self.cycle
        while self.cycle - start < max_cycles:
            if ((await self.read(A_STATUS)) >> 8) & mask == mask:
                return True
        return False

    def trim_steps_mv(self):
        return lanecheck.trim_steps_mv(self.params, self.models[0])

    def trim_law(self):
        return lanecheck.trim_law(self.params, self.models[0])

    async def calibrate_timed_out(self, c):
        """Starts the offset calibration (CTRL.cal_go) and waits for its end, bounded by three phases' time-outs;
        checks that it ended and that STATUS shows the time-out; returns CAL_FAIL (32 bits, slicer 4p + k)."""
        tmo = await self.read(A_CAL_TIMEOUT)
        await self.write(A_CTRL, C_CAL)
        finished = await self.wait_status(S_CAL_DONE, 3 * tmo + 2000)
        c.check(finished, f"calibration ends within {3 * tmo + 2000} cycles (no hang)")
        st = await self.read(A_STATUS)
        c.check(bool(st & S_CAL_TIMEOUT), "cal_timeout set")
        return (await self.read(A_CAL_FAIL_LO)) | ((await self.read(A_CAL_FAIL_HI)) << 16)

    def pass_map(self, p):
        m = self.models[p]
        return MEMO.get(model_key("pass_map", m), lambda: lanecheck.pass_map(m.margin_map()))

    def best_taps(self, p):
        """Pin p's model's best (h1, h2) at the codes it holds now (PinModel.best_taps)."""
        m = self.models[p]
        return MEMO.get(model_key("best_taps", m), m.best_taps)

    def scan_model(self, p):
        """A model of pin p for the scan's own conditions: no strobe jitter (word8 has none) and the contour at
        the error rate where a point of 16 bits passes half the time, 1 - 0.5 ** (1 / 16) = 0.042 (the map of
        the specification's 1e-12 contour with 8 ps of jitter is what the datasheet gives; a scan of one word a
        point cannot resolve it)."""
        q = dict(self.params, jitter_ps_rms=0.0, ber=1.0 - 0.5 ** (1.0 / 16.0))
        return type(self.models[p])(q, p, 0)

    def scan_map(self, p):
        """The model's pass map for the scan's conditions, at the codes rx_byte drives now."""
        m = self.scan_model(p)
        m.set_codes(**self.pin_codes(self.codes, p))
        return MEMO.get(model_key("pass_map", m), lambda: lanecheck.pass_map(m.margin_map()))


async def good_codes(lane):
    """Sets each pin's h1, h2 to the model's best and the strobe to the middle of the byte's common window at
    the register VREF; returns the strobe code."""
    import numpy as np
    maps = [lane.pass_map(p) for p in range(8)]
    common = np.logical_and.reduce(maps)
    s = lanecheck.best_strobe(common, 31)
    if not await lane.write_strobe(s):
        raise RuntimeError(f"good_codes: the strobe output did not reach {s} within 80 cycles")
    for p in range(8):
        h1, h2 = lane.best_taps(p)
        await lane.write(A_H1 + p, h1)
        await lane.write(A_H2 + p, h2)
    await lane.cycles(8)
    return s


def train_strobe(lane):
    """The strobe code for the tap-training case, where the taps matter and the search can see them: the
    earliest sampling phase (the strobe codes sampling before pin 0's pulse centre, earliest first, where the
    first post-cursor is largest) whose eye at the model's best taps, as the search sees it (the scan's
    conditions: no jitter, the contour where a 16-bit point passes half the time; trims at their reset value,
    as in training), has at least one of its edges inside the VREF range (a failing VREF code beyond it:
    lowest passing code 1 or more, or highest 62 or less; each edge of the unrolled eye moves away from the best code on either side of it, so one
    edge is enough for the search) and is at least 16 codes tall, and whose best h1 leaves the two-sign
    calibration in the trim's range (each pass must reach the offset plus the h1 tap of either sign, with
    one trim step to spare, at every pin's model offsets). (Nearer the pulse centre the eye at the best
    taps is taller than the VREF range, about 175 mV at the slicer input, and no error count over VREF can
    rank the tap codes; earlier, h1 outgrows the trim.) Returns (code, the eye's passing VREF codes there,
    the best taps there) or (None, None, None)."""
    q = lane.scan_model(0)
    steps = lane.trim_steps_mv()
    reach = lanecheck.trim_reach_mv(lane.trim_law()) - max(steps)
    off = max(abs(m.offset_mv(k)) for m in lane.models for k in range(4))
    base = dict(vref=31, h1=0, h2=0, trim_sign=[0] * 4, trim_mag=[0] * 4, fsel=0, fval=0, cal_en=0)
    early = sorted((s for s in range(64) if q.eye.strobe_phase(s) < 0.0), key=q.eye.strobe_phase)
    for s in early:
        q.set_codes(strobe=s, **base)
        h1, h2 = q.best_taps()
        if max(abs(q.tap_mv(k, h1, g)) for k in range(4) for g in (0, 1)) + off > reach:
            continue
        q.set_codes(strobe=s, **dict(base, h1=h1, h2=h2))
        mc = q.margin_column()
        if mc.shape != (64,) or not np.all(np.isfinite(mc)):
            raise ValueError("the model's margin column is not 64 finite numbers")
        col = mc > 0.0
        if not col.any():
            continue
        lo, hi = int(col.argmax()), 63 - int(col[::-1].argmax())
        if (lo >= 1 or hi <= 62) and hi - lo + 1 >= 16:
            return s, hi - lo + 1, (h1, h2)
    return None, None, None


@cocotb.test()
async def regs(dut):
    c = Case("regs")
    if c.not_run():
        return
    lane = Lane(dut, 100)
    await lane.start()
    c.check(await lane.read(A_ID) == 0x4C42, "ID reads 0x4C42")
    c.check(await lane.read(A_LOOP_LAT) == LAT_RESET, "LOOP_LAT reset value")
    c.check(await lane.read(A_MODE) == 0b011, "MODE reset value (cal_after_train, odt_en)")
    c.check(await lane.read(A_CAL_TIMEOUT) == 2048, "CAL_TIMEOUT reset value")
    c.check(await lane.read(A_CAL_H1) == CAL_H1_RESET, f"CAL_H1 reset value {CAL_H1_RESET}")
    c.check((await lane.read(A_STATUS)) & 0xFF == 0x80, "STATUS after reset (only bit 7, the h1 sign, set)")
    c.check(int(dut.h1_sign.value) == 0xFF, "the h1_sign outputs are 1 after reset")
    m1 = (1 << lane.h1_bits) - 1
    m2 = (1 << lane.h2_bits) - 1
    want = {}
    for p in range(8):
        want[A_VREF + p] = (10 + 7 * p) & 63
        want[A_H1 + p] = (3 * p + 1) & m1
        want[A_H2 + p] = (29 - 3 * p) & m2
    for j in range(32):
        want[A_TRIM + j] = ((j % 3 == 0) << 5) | ((7 * j + 3) % 32)
    want[A_STROBE] = 45
    want[A_CAL_TIMEOUT] = 0x1234
    want[A_SCAN_MASK] = 0x5A
    want[A_MODE] = 0b110
    want[A_TRAIN_VLO] = 5
    want[A_TRAIN_VHI] = 50
    want[A_SLIP_LO] = 0x9C3E
    want[A_SLIP_HI] = 0x12F7
    want[A_CAL_H1] = 23 & m1
    for a, v in want.items():
        await lane.write(a, v)
    await lane.write(A_STATUS, 0xFFFF)        # read only
    await lane.write(A_ERRCNT + 2, 0x1111)    # read only (it counts the model's bits meanwhile)
    for a, v in want.items():
        got = await lane.read(a)
        c.check(got == v, f"register 0x{a:02X} reads {got:#x}, wrote {v:#x}")
    c.check((await lane.read(A_STATUS)) & 0x7F == 0, "STATUS ignores a write")
    c.check(await lane.read(A_ERRCNT + 2) != 0x1111, "ERRCNT ignores a write")
    c.check(await lane.read(0xFF) == 0, "an unused address reads 0")
    await lane.write(A_CAL_H1, 0xFFE5)
    got = await lane.read(A_CAL_H1)
    c.check(got == 0xFFE5 & m1, f"CAL_H1 keeps its {lane.h1_bits} bits: wrote 0xFFE5, reads {got:#x}")
    await lane.cycles(3)
    codes = lane.codes
    for p in range(8):
        pc = lane.pin_codes(codes, p)
        c.check(pc["vref"] == want[A_VREF + p], f"pin {p} vref output")
        c.check(pc["h1"] == want[A_H1 + p], f"pin {p} h1 output")
        c.check(pc["h2"] == want[A_H2 + p], f"pin {p} h2 output")
        for k in range(4):
            t = want[A_TRIM + 4 * p + k]
            c.check(pc["trim_sign"][k] == t >> 5 and pc["trim_mag"][k] == t & 31, f"pin {p} slicer {k} trim")
    c.check(pc["strobe"] == 45, "strobe output")
    c.check(int(dut.odt_en.value) == 1 and int(dut.wr_oe.value) == 1, "odt_en, wr_oe follow MODE")
    c.check(pc["cal_en"] == 0 and pc["fsel"] == 0, "cal_en and fsel low outside calibration")
    c.check(not (await lane.read(A_ALIGN_STATUS)) & AL_REFUSED, "no write refused so far (every one idle)")
    await one_command(c, lane, dut)
    await mode_held(c, lane, dut)
    c.write()


async def one_command(c, lane, dut):
    """The regs case's second half: one command at a time, and no code write under a running engine (rtl/regs.sv:
    CTRL, ALIGN_STATUS[2] refused). The codes back at their reset values, then the good codes, the checkers locked
    and three errors injected on every pin, so that a relock (lock dropped, totals 0) or a clear (totals 0) shows."""
    engines = ("train_busy", "cal_busy", "scan_busy", "align_busy")
    seen = {"busy": set(), "unlocked": 0}

    def watch(ln):
        for name in engines:
            if int(getattr(ln.rx, name).value):
                seen["busy"].add(name)
        if int(ln.rx.locked.value) != 0xFF:
            seen["unlocked"] += 1
    lane.hooks.append(watch)

    def reset_seen():
        seen["busy"] = set()
        seen["unlocked"] = 0

    async def refused():
        return bool((await lane.read(A_ALIGN_STATUS)) & AL_REFUSED)

    async def errcnts():
        return [await lane.read(A_ERRCNT + p) for p in range(8)]

    async def align_done(max_cycles=200):
        start = lane.cycle
        while lane.cycle - start < max_cycles:
            if (await lane.read(A_ALIGN_STATUS)) & AL_DONE:
                return True
        return False

    async def clear_flag(what):
        """A start taken (align_go) clears the flag: the check run to its end, the flag read 0."""
        await lane.write(A_CTRL, C_ALIGN)
        c.check(await align_done(), f"{what}: the alignment check ends within 200 cycles")
        c.check(not await refused(), f"{what}: the flag reads 0 after a start taken (align_go)")

    async def inject(what):
        """Three errors on every pin (one per word), counted: every total reads 3."""
        for m in lane.models:
            m.inject_errors([37, 78, 119])
        await lane.cycles(24)
        n = await errcnts()
        c.check(n == [3] * 8, f"{what}: three errors injected on every pin, the totals read {n}")
        return n == [3] * 8

    # the codes at their reset values, the slips 0 (so that the model's maps are the ones the later cases ask for,
    # kept in MEMO); then the good codes, the checkers locked, errors counted
    await lane.write(A_STROBE, 0)
    for p in range(8):
        await lane.write(A_VREF + p, 31)
        await lane.write(A_H1 + p, 0)
        await lane.write(A_H2 + p, 0)
    for j in range(32):
        await lane.write(A_TRIM + j, 0)
    await lane.write_slips([0] * 8)
    await good_codes(lane)
    await lane.write(A_CTRL, C_RELOCK)
    c.check(await lane.wait_locked(0xFF, 200), "commands: all pins lock at the good codes")
    await lane.cycles(16)
    await lane.write(A_CTRL, C_ERRCLR)
    await lane.cycles(8)
    await inject("commands")

    # 1. CTRL writes that are not one command, idle: nothing starts, nothing clears, the flag set
    for cmd, what in ((0x27, "train, cal, scan and align together"), (0x03, "train and cal"),
                      (0x18, "relock and err_clear"), (0x00, "no bit"), (0x0120, "align_go and an unused bit")):
        await clear_flag(f"CTRL {cmd:#06x}")
        before = await errcnts()
        reset_seen()
        await lane.write(A_CTRL, cmd)
        await lane.cycles(48)
        c.check(not seen["busy"], f"CTRL {cmd:#06x} ({what}) starts no engine (busy: {sorted(seen['busy'])})")
        c.check(seen["unlocked"] == 0, f"CTRL {cmd:#06x} ({what}): the checkers stay locked "
                                       f"({seen['unlocked']} cycles not)")
        after = await errcnts()
        c.check(all(a >= b > 0 for a, b in zip(after, before)),
                f"CTRL {cmd:#06x} ({what}): the totals kept ({before} before, {after} after)")
        c.check(await refused(), f"CTRL {cmd:#06x} ({what}): the refused flag set")

    # 2. under a running engine (the alignment check: it drives no code), each refused and flagged
    async def under_align(what, addr, value):
        """Starts the alignment check and writes VALUE at ADDR while it runs; checks that the check runs, that the
        start cleared the flag, that the write fell while it ran, and that the flag is set at its end."""
        await lane.write(A_CTRL, C_ALIGN)
        st0 = await lane.read(A_ALIGN_STATUS)
        c.check(st0 & AL_BUSY and not st0 & AL_REFUSED,
                f"{what}: the check runs and its start cleared the flag (ALIGN_STATUS {st0:#x})")
        await lane.write(addr, value)
        c.check(int(lane.rx.align_busy.value) == 1, f"{what}: the write fell while the check ran")
        c.check(await align_done(), f"{what}: the alignment check ends within 200 cycles")
        c.check(await refused(), f"{what}: the refused flag set")

    for cmd, what, eng in ((C_TRAIN, "train_go", "train_busy"), (C_SCAN, "scan_go", "scan_busy"),
                           (C_CAL, "cal_go", "cal_busy")):
        reset_seen()
        await under_align(f"{what} during the alignment check", A_CTRL, cmd)
        await lane.cycles(8)
        c.check(eng not in seen["busy"] and seen["busy"] == {"align_busy"},
                f"{what} during the alignment check starts nothing (busy: {sorted(seen['busy'])})")
    # two starts on consecutive cycles: the first one's pulse counts as running
    reset_seen()
    await FallingEdge(dut.clk125)
    dut.reg_addr.value = A_CTRL
    dut.reg_wdata.value = C_ALIGN
    dut.reg_we.value = 1
    await FallingEdge(dut.clk125)
    dut.reg_wdata.value = C_SCAN
    await FallingEdge(dut.clk125)
    dut.reg_we.value = 0
    c.check(await align_done(), "align_go then scan_go a cycle later: the check ends within 200 cycles")
    await lane.cycles(8)
    c.check(seen["busy"] == {"align_busy"}, f"align_go then scan_go a cycle later: the check alone runs "
                                            f"(busy: {sorted(seen['busy'])})")
    c.check(await refused(), "align_go then scan_go a cycle later: the refused flag set")
    for cmd, what in ((C_RELOCK, "relock"), (C_ERRCLR, "err_clear")):
        before = await errcnts()
        reset_seen()
        await under_align(f"{what} during the alignment check", A_CTRL, cmd)
        after = await errcnts()
        c.check(seen["unlocked"] == 0, f"{what} during the alignment check: the checkers stay locked "
                                       f"({seen['unlocked']} cycles not)")
        c.check(all(a >= b > 0 for a, b in zip(after, before)),
                f"{what} during the alignment check: the totals kept ({before} before, {after} after)")

    # the same commands idle: taken, the flag left at 0
    await clear_flag("relock idle")
    reset_seen()
    await lane.write(A_CTRL, C_RELOCK)
    c.check(await lane.wait_locked(0xFF, 200), "relock idle: all pins lock again")
    c.check(seen["unlocked"] > 0, "relock idle: the checkers dropped their lock")
    n = await errcnts()
    c.check(n == [0] * 8, f"relock idle: the totals read 0 ({n})")
    c.check(not await refused(), "relock idle: the flag stays 0")
    await lane.cycles(16)
    if await inject("err_clear idle"):
        await lane.write(A_CTRL, C_ERRCLR)
        await lane.cycles(4)
        n = await errcnts()
        c.check(n == [0] * 8, f"err_clear idle: the totals read 0 ({n})")
        c.check(not await refused(), "err_clear idle: the flag stays 0")

    # 3. code writes under the running check: dropped (register and codes out), flagged; idle: taken
    m1 = (1 << lane.h1_bits) - 1
    m2 = (1 << lane.h2_bits) - 1
    writes = []
    for addr, what, mask in ((A_STROBE, "STROBE", 63), (A_VREF + 2, "VREF pin 2", 63), (A_H1 + 4, "H1 pin 4", m1),
                             (A_H2 + 6, "H2 pin 6", m2), (A_TRIM + 9, "TRIM pin 2 slicer 1", 63),
                             (A_SLIP_LO, "SLIP_LO", 0xFFFF), (A_CAL_H1, "CAL_H1", m1)):
        old = await lane.read(addr)
        new = (old ^ 0x25) & mask if addr != A_SLIP_LO else old ^ 0x0500
        writes.append((addr, what, old, new))
    for addr, what, old, new in writes:
        await lane.cycles(4)
        codes0, slip0 = lane.codes, int(lane.rx.slip.value)
        await under_align(f"{what} written during the alignment check", addr, new)
        got = await lane.read(addr)
        c.check(got == old, f"{what} written during the alignment check: reads {got:#x}, kept {old:#x} "
                            f"(wrote {new:#x})")
        await lane.cycles(4)
        c.check(lane.codes == codes0 and int(lane.rx.slip.value) == slip0,
                f"{what} written during the alignment check: the codes out and the slips unchanged")
    for addr, what, old, new in writes:
        await clear_flag(f"{what} written idle")
        codes0, slip0 = lane.codes, int(lane.rx.slip.value)
        await lane.write(addr, new)
        got = await lane.read(addr)
        c.check(got == new, f"{what} written idle: reads {got:#x}, wrote {new:#x}")
        await lane.cycles(4)
        if addr != A_CAL_H1:            # CAL_H1 reaches the outputs only while the calibration runs
            c.check(lane.codes != codes0 or int(lane.rx.slip.value) != slip0,
                    f"{what} written idle: the codes out or the slips follow")
        c.check(not await refused(), f"{what} written idle: the flag stays 0")
        await lane.write(addr, old)
    lane.hooks.remove(watch)


# mode_held: engine runs with MODE written on every cycle. The VREF range of the short tap training (16 codes: the
# least that takes no wait at each code's end, rtl/tap_train.sv) and the calibration's time-out (a few trim steps a
# phase) keep the training and the calibration it starts to about 3,200 cycles; the counting pattern has no eye, so
# no result of theirs is checked. The margin scan (about 4,400 cycles) is written under for its first
# HELD_SCAN_CYCLES cycles only (its start, lock wait and first points) and left running at the case's end.
HELD_VLO, HELD_VHI, HELD_CAL_TIMEOUT = 24, 39, 64
HELD_MAX_CYCLES = {"train_go": 6000, "align_go": 400}
HELD_SCAN_CYCLES = 64


async def mode_held(c, lane, dut):
    """The regs case's last part: MODE held under a running engine (rtl/regs.sv: a MODE write while an engine runs
    is dropped and sets ALIGN_STATUS[2]), so that MODE.rd_hold cannot reset the read FIFOs under one. The stand-in
    sends its counting pattern (benches/rxloop_top.sv; no model) after a restart of the read path idle (MODE
    written idle, taken), and the bench records every pin's 16-bit words at the FIFO's output (word_raw) from then
    on. Each run is started by its CTRL write and followed at once, on every cycle, by a write of MODE with all
    four bits flipped (rd_hold 1, cal_after_train 0, odt_en 0, wr_oe 1): tap training with the calibration it
    starts (MODE.cal_after_train 1), written under from the go pulse through the training, the cycle between it
    and the calibration, the calibration and the cycle its trims load, until cal_done rises; the alignment check
    until its done flag rises; then, after the idle checks below, the margin scan for its first HELD_SCAN_CYCLES
    cycles. Each: the engines ran (training and calibration both; the scan still running at the last write), MODE
    reads its old value, odt_en and wr_oe never moved, deser_rstb never fell, the read side never stopped, the
    flag is set; over the runs no word lost, repeated or garbled on any pin (the FIFOs never reset). Between the
    check and the scan, idle, after the engines' end: MODE.rd_hold written 1 is taken (MODE reads it, deser_rstb
    falls, RDPATH stops) with the flag left at 0, and written back to 0 the read path runs again."""
    mode = 0b011                    # cal_after_train 1, odt_en 1, wr_oe 0, rd_hold 0 (MODE's reset value)
    flipped = mode ^ 0xF
    seen = {"busy": set(), "rstb_low": 0, "run_low": 0, "pins_moved": 0, "on": False, "prev": False,
            "w": [[] for _ in range(8)], "cycles": 0}

    def watch(ln):
        for name in ("train_busy", "cal_busy", "scan_busy", "align_busy"):
            if int(getattr(ln.rx, name).value):
                seen["busy"].add(name)
        if seen["on"]:
            seen["cycles"] += 1
            seen["rstb_low"] += int(ln.dut.deser_rstb.value) == 0
            seen["run_low"] += int(ln.rx.rd_run.value) == 0
            seen["pins_moved"] += (int(ln.dut.odt_en.value), int(ln.dut.wr_oe.value)) != (1, 0)
            if seen["prev"]:
                v = int(ln.rx.word_raw.value)
                for p in range(8):
                    seen["w"][p].append((v >> (16 * p)) & 0xFFFF)
        seen["prev"] = int(ln.rx.rd_run.value) == 1

    async def refused():
        return bool((await lane.read(A_ALIGN_STATUS)) & AL_REFUSED)

    async def clear_flag(what):
        """A start taken (align_go) clears the flag; the check run to its end."""
        await lane.write(A_CTRL, C_ALIGN)
        start, ended = lane.cycle, False
        while not ended and lane.cycle - start < 200:
            ended = bool((await lane.read(A_ALIGN_STATUS)) & AL_DONE)
        c.check(ended, f"{what}: the alignment check ends within 200 cycles")
        c.check(not await refused(), f"{what}: the flag reads 0 after a start taken (align_go)")

    async def held_run(cmd, what, want, done=None, cycles=None):
        """Starts an engine (CTRL CMD) and writes MODE flipped on every cycle from the next one on (the start's
        go pulse first) until DONE() reads 1 (bounded by HELD_MAX_CYCLES) or for CYCLES cycles; then checks the
        run: the engines WANT seen busy, MODE kept, the pins and the read path untouched, the flag set."""
        if await refused():
            await clear_flag(f"before {what}")
        seen["busy"] = set()
        rstb0, run0, moved0 = seen["rstb_low"], seen["run_low"], seen["pins_moved"]
        await FallingEdge(dut.clk125)
        dut.reg_addr.value = A_CTRL
        dut.reg_wdata.value = cmd
        dut.reg_we.value = 1
        await FallingEdge(dut.clk125)
        dut.reg_addr.value = A_MODE
        dut.reg_wdata.value = flipped
        n, limit = 0, cycles if cycles is not None else HELD_MAX_CYCLES[what]
        while n < limit:
            await FallingEdge(dut.clk125)
            n += 1
            if done is not None and done():
                break
        dut.reg_we.value = 0
        if done is not None:
            c.check(n < limit, f"{what} under MODE writes: the run ends within {limit} cycles ({n})")
            c.figures[f"mode_held_{what}_cycles"] = n
        c.check(seen["busy"] == want, f"{what} under MODE writes: the engines that ran {sorted(seen['busy'])}, "
                                      f"want {sorted(want)}")
        got = await lane.read(A_MODE)
        c.check(got == mode, f"{what}: MODE written on every cycle of the run reads {got:#x}, kept {mode:#x} "
                             f"(wrote {flipped:#x})")
        c.check(seen["pins_moved"] == moved0, f"{what}: odt_en and wr_oe kept through the run "
                                              f"({seen['pins_moved'] - moved0} cycles moved)")
        c.check(seen["rstb_low"] == rstb0, f"{what}: deser_rstb stayed 1 through the run "
                                           f"({seen['rstb_low'] - rstb0} cycles low)")
        c.check(seen["run_low"] == run0, f"{what}: the read side ran through the run "
                                         f"({seen['run_low'] - run0} cycles stopped)")
        c.check(await refused(), f"{what}: MODE written during the run: the refused flag set")

    def words_in_order(what):
        """Every pin's words recorded so far: one a cycle, none lost, repeated or garbled."""
        faults = [lanecheck.count_faults(w, 0) if w else None for w in seen["w"]]
        c.check(all(f is not None and f["words"] + 8 >= seen["cycles"] for f in faults),
                f"{what}: a word read on every pin each cycle ({[f and f['words'] for f in faults]} words, "
                f"{seen['cycles']} cycles)")
        bad = {p: f for p, f in enumerate(faults) if f and (f["repeated"] or f["lost"] or f["garbled"])}
        c.check(not bad, f"{what}: no word lost, repeated or garbled on any pin, the FIFOs never reset ({bad})")

    lane.feed = False
    lane.set_wclks(count=0xFF)
    await lane.write(A_TRAIN_VLO, HELD_VLO)
    await lane.write(A_TRAIN_VHI, HELD_VHI)
    await lane.write(A_CAL_TIMEOUT, HELD_CAL_TIMEOUT)
    await lane.write(A_MODE, mode)
    got = await lane.read(A_MODE)
    c.check(got == mode, f"MODE written idle: reads {got:#x}, wrote {mode:#x}")
    await lane.cycles(2)
    c.check((int(dut.odt_en.value), int(dut.wr_oe.value)) == (1, 0), "MODE written idle: odt_en, wr_oe follow")
    c.check(await lane.restart_read_path(), "MODE.rd_hold 1 then 0 idle: the read path runs again (counting)")
    lane.hooks.append(watch)
    seen["on"] = True
    # (cal_done clears only when a calibration starts: none ran since reset, so it reads 0 before the run)
    c.check(int(lane.rx.cal_done.value) == 0, "train_go: cal_done reads 0 before the run")
    await held_run(C_TRAIN, "train_go", {"train_busy", "cal_busy"}, done=lambda: int(lane.rx.cal_done.value))
    # (the check's done flag clears at its start, before the first cycle the loop reads it)
    await held_run(C_ALIGN, "align_go", {"align_busy"}, done=lambda: int(lane.rx.align_dn.value))
    rd = await lane.read(A_RDPATH)
    c.check(rd & 0xFF1F == RD_RUN | 4, f"after the held runs: RDPATH {rd:#06x}: running, released, no FIFO "
                                      f"over- or underflowed")
    words_in_order("training, calibration and the alignment check under MODE writes")

    # idle, after the engines' end: MODE taken, rd_hold holds the read path, the flag left at 0
    seen["on"] = False
    await clear_flag("MODE written after the runs")
    await lane.write(A_MODE, mode | M_RD_HOLD)
    got = await lane.read(A_MODE)
    c.check(got == mode | M_RD_HOLD, f"MODE.rd_hold written idle after the runs: reads {got:#x}")
    await lane.cycles(4)
    c.check(int(dut.deser_rstb.value) == 0, "MODE.rd_hold written idle after the runs: deser_rstb 0")
    rd = await lane.read(A_RDPATH)
    c.check(not rd & RD_RUN, f"MODE.rd_hold written idle after the runs: the read side stopped (RDPATH {rd:#06x})")
    c.check(not await refused(), "MODE written idle after the runs: the flag stays 0")
    await lane.write(A_MODE, mode)
    c.check(await lane.wait_read_path(100), "MODE.rd_hold written back to 0: the read path runs again")

    # the margin scan's start under MODE writes (its whole run is not waited for)
    seen["w"], seen["cycles"], seen["on"] = [[] for _ in range(8)], 0, True
    await held_run(C_SCAN, "scan_go", {"scan_busy"}, cycles=HELD_SCAN_CYCLES)
    c.check(int(lane.rx.scan_busy.value) == 1, f"scan_go: the scan still runs after {HELD_SCAN_CYCLES} cycles "
                                               f"of MODE writes and the reads after them")
    words_in_order("the margin scan's start under MODE writes")
    seen["on"] = False
    lane.hooks.remove(watch)


@cocotb.test()
async def cal_fail(dut):
    c = Case("cal_fail")
    if c.not_run():
        return
    lane = Lane(dut, 500)
    await lane.start()
    step = max(lane.trim_steps_mv())
    steps = lane.trim_law()
    m2 = lane.models[2]
    offs = [m2.offset_mv(k) for k in range(4)]
    # ten steps beyond the trim's reach at +-31 on either side
    offs[1] = max(lanecheck.trim_shift_mv(steps, 0, 31), lanecheck.trim_shift_mv(steps, 1, 31)) + 10 * step
    m2.set_fault(offset_mv=offs)
    lane.models[5].set_fault(stuck={2: 1})
    bad = {4 * 2 + 1, 4 * 5 + 2}
    fail = await lane.calibrate_timed_out(c)
    c.check(int(dut.cal_timeout.value) == 1, "the cal_timeout output set")
    c.check(fail == sum(1 << j for j in bad), f"exactly the two bad slicers flagged (fail {fail:#010x})")
    for p in range(8):
        for k in range(4):
            t = await lane.read(A_TRIM + 4 * p + k)
            if 4 * p + k in bad:
                c.check(t == 0, f"pin {p} slicer {k} (bad) left at the reset value, reads {t:#x}")
            else:
                res = lanecheck.residual_mv(lane.models[p].cal_offset_mv(k), t >> 5, t & 31, steps)
                c.check(abs(res) <= step, f"pin {p} slicer {k}: residual {res:.2f} mV")
    c.write()


@cocotb.test()
async def cal_reach(dut):
    c = Case("cal_reach")
    if c.not_run():
        return
    lane = Lane(dut, 501)
    await lane.start()
    law = lane.trim_law()
    steps = lane.trim_steps_mv()
    step = max(steps)
    h1 = CAL_REACH_H1
    # pin 4's slicer 0 needs a lowering trim, in its pass A (h1 sign 1), between the law's reach at +31 and what
    # 31 of its steps would give: beyond the trim as the model has it (the step to 8 values, then the straight line
    # to the reach that the model bench measures), within it if the trim were linear
    m4 = lane.models[4]
    reach, linear = lanecheck.trim_shift_mv(law, 0, 31), 31 * steps[0]
    need = 0.5 * (reach + linear)
    c.figures["reach_mv"] = round(reach, 3)
    c.figures["linear_mv"] = round(linear, 3)
    c.check(linear - reach > 2 * step, f"the law's reach ({reach:.2f} mV) lies more than two steps below 31 steps "
                                       f"({linear:.2f} mV): the need, midway, a step or more from each, so that this "
                                       f"case tells the two apart")
    offs = [m4.offset_mv(k) for k in range(4)]
    offs[0] = m4.tap_mv(0, h1, 1) - need
    m4.set_fault(offset_mv=offs)
    for p in range(8):
        await lane.write(A_H1 + p, h1)
    await lane.write(A_CAL_H1, h1)
    await lane.cycles(8)
    fail = await lane.calibrate_timed_out(c)
    c.check(fail == 1 << (4 * 4 + 0), f"exactly pin 4's slicer 0 flagged, beyond the trim's reach at h1 {h1} "
                                      f"(fail {fail:#010x})")
    for p in range(8):
        for k in range(4):
            t = await lane.read(A_TRIM + 4 * p + k)
            if (p, k) == (4, 0):
                c.check(t == 0, f"pin 4 slicer 0 left at the reset value, reads {t:#x}")
                continue
            m = lane.models[p]
            want = lanecheck.two_sign_code(m.offset_mv(k), m.tap_mv(k, h1, 1), m.tap_mv(k, h1, 0), law)
            got = lanecheck.signed_code(t >> 5, t & 31)
            c.check(want is not None and abs(got - want) <= 1,
                    f"pin {p} slicer {k}: trim code {got:+d} within one of the two-sign midpoint {want} at h1 {h1} "
                    f"on the trim's law")
    c.write()


@cocotb.test()
async def latency(dut):
    c = Case("latency")
    if c.not_run():
        return
    lane = Lane(dut, 200)
    await lane.start()
    await good_codes(lane)
    await lane.write(A_CTRL, C_RELOCK)
    c.check(await lane.wait_locked(0xFF, 200), "all pins lock at the good codes")
    # the code change: cal_en (offset calibration's start, CTRL.cal_go): with the transconductor's input at zero the
    # slicers decide on their offsets and the trim (from -31), so every word after it is constant and fails the
    # locked checkers. A code applied in one step is needed: the strobe steps one code a cycle (rtl/rx_byte.sv)
    rec = {"t_out": None, "t_err": None}

    def hook(ln):
        if rec["t_out"] is None and ln.pin_codes(ln.codes, 0)["cal_en"] == 1:
            rec["t_out"] = ln.cycle
        if rec["t_out"] is not None and rec["t_err"] is None and int(ln.rx.errw.value) != 0:
            rec["t_err"] = ln.cycle
    lane.hooks.append(hook)
    await lane.cycles(8)
    c.check(int(lane.rx.errw.value) == 0, "no error at the good codes before the change")
    await lane.write(A_CTRL, C_CAL)
    await lane.cycles(24)
    ok = rec["t_out"] is not None and rec["t_err"] is not None
    c.check(ok, "cal_en rose and errors followed within 24 cycles")
    if ok:
        measured = rec["t_err"] - rec["t_out"] + 1
        c.figures["loop_latency_cycles"] = measured
        c.check(measured == LAT_RESET, f"loop latency {measured} cycles against LOOP_LAT {LAT_RESET}")
    c.write()


@cocotb.test()
async def prbs(dut):
    c = Case("prbs")
    if c.not_run():
        return
    lane = Lane(dut, 300)
    await lane.start()
    await good_codes(lane)
    await lane.write(A_CTRL, C_RELOCK)
    c.check(await lane.wait_locked(0xFF, 200), "all eight checkers lock")
    await lane.cycles(16)
    await lane.write(A_CTRL, C_ERRCLR)
    await lane.cycles(200)
    for p in range(8):
        n = await lane.read(A_ERRCNT + p)
        c.check(n == 0, f"pin {p}: {n} errors in 200 words at the good codes")
    await lane.write(A_CTRL, C_ERRCLR)
    await lane.cycles(4)
    injected = []
    for p in range(8):
        pos = [37 + 41 * i for i in range(p + 1)]          # p + 1 errors, never two in one word
        lane.models[p].inject_errors(pos)
        injected.append(len(pos))
    await lane.cycles(120)
    for p in range(8):
        n = await lane.read(A_ERRCNT + p)
        c.check(n == injected[p], f"pin {p}: counted {n} errors, injected {injected[p]}")
    lane.models[3].set_source("idle")
    await lane.cycles(LAT_RESET + 4)          # the idle words at the checker (the loop's latency) before the relock
    await lane.write(A_CTRL, C_RELOCK)
    await lane.cycles(64)
    st = await lane.read(A_STATUS)
    c.check(((st >> 8) & 0xFF) == 0xF7, f"idle pin 3 does not lock, the others do (locked {st >> 8:#x})")
    c.write()


@cocotb.test()
async def fifo(dut):
    c = Case("fifo")
    if c.not_run():
        return
    lane = Lane(dut, 800)
    lane.feed = False               # no model: the stand-in sends a counting pattern
    await lane.start()
    got = {"on": False, "prev": False, "w": [[] for _ in range(8)], "fill": [], "wfill": []}
    gbs = [lane.rx.g_pin[p].u_gb for p in range(8)]

    def gray2bin(g):
        b = 0
        while g:
            b ^= g
            g >>= 1
        return b

    def hook(ln):
        if got["on"] and got["prev"]:
            v = int(ln.rx.word_raw.value)
            for p in range(8):
                got["w"][p].append((v >> (16 * p)) & 0xFFFF)
            # the fill each side sees: the read side's (rfill, before the next read) and the write side's (its
            # pointer less its copy of the read pointer), pin by pin
            got["fill"].append([int(g.rfill.value) for g in gbs])
            got["wfill"].append([(int(g.wbin.value) - gray2bin(int(g.rg2.value))) % 32 for g in gbs])
        got["prev"] = int(ln.rx.rd_run.value) == 1
    lane.hooks.append(hook)
    mode = await lane.read(A_MODE)

    async def run(what, ppm, nwords, skews):
        """The read path held, the word clocks set (PPM > 0: faster than clk125 x 2), the path restarted; the FIFO
        outputs from its first read on, NWORDS words and a few; returns (RDPATH, the faults of each pin)."""
        await lane.write(A_MODE, mode | M_RD_HOLD)
        await lane.cycles(8)
        c.check(int(dut.deser_rstb.value) == 0, f"{what}: MODE.rd_hold holds the deserialisers (deser_rstb 0)")
        lane.set_wclks(skew_ps=skews, period_fs=round(WCLK_PERIOD_FS / (1.0 + ppm * 1e-6)),
                       wander_ps=FIFO_WANDER_PS, wander_ns=FIFO_WANDER_NS, count=0xFF)
        got["w"] = [[] for _ in range(8)]
        got["fill"], got["wfill"] = [], []
        got["on"] = True
        await lane.write(A_MODE, mode)
        started = await lane.wait_read_path(100)
        c.check(started, f"{what}: the read path runs again within 100 cycles of the release")
        await lane.cycles(nwords + 4)
        got["on"] = False
        rd = await lane.read(A_RDPATH)
        faults = [lanecheck.count_faults(got["w"][p], (37 * p + 2) & 255) if got["w"][p] else None
                  for p in range(8)]
        c.check(all(f is not None and f["words"] >= nwords for f in faults),
                f"{what}: at least {nwords} words read on every pin ({[f and f['words'] for f in faults]})")
        c.check(all(f is not None and f["first_ok"] for f in faults),
                f"{what}: every pin's first word holds the deserialiser's third and fourth words (37 p + 2, + 3)")
        fills = [[min(min(x) for x in got[k]), max(max(x) for x in got[k])] if got[k] else [None, None]
                 for k in ("fill", "wfill")]
        c.figures[f"fifo_{ppm:+d}ppm_fill_seen_read_write_min_max"] = fills
        return rd, faults, fills

    drift_ns = FIFO_WORDS * 8.0 * FIFO_PPM * 1e-6
    c.figures["fifo_phase_drift_ns"] = round(drift_ns, 3)
    c.check(drift_ns >= 8.0, f"the word clocks' phase drifts through a whole clk125 period and more ({drift_ns} ns)")
    for ppm, skews, nwords in ((0, SKEW_PS, 500), (FIFO_PPM, SKEW_PS, FIFO_WORDS),
                               (-FIFO_PPM, tuple(reversed(SKEW_PS)), FIFO_WORDS)):
        what = f"word clocks at {ppm:+d} ppm, skews {list(skews)} ps, {FIFO_WANDER_PS} ps of wander"
        rd, faults, fills = await run(what, ppm, nwords, skews)
        if ppm == 0:
            # the sizing (rtl/gearbox.sv): at least 4 entries of room each way, and one for a Gray pointer caught
            # changing: the read side sees 5 or more before each read, the write side 11 or fewer of 16
            c.check(fills[0][0] is not None and fills[0][0] >= 5 and fills[1][1] <= 11,
                    f"{what}: the fill seen before a read {fills[0]}, before a write {fills[1]}: at least 5 "
                    f"and at most 11 of 16")
        bad = {p: f for p, f in enumerate(faults) if f and (f["repeated"] or f["lost"] or f["garbled"])}
        c.figures[f"fifo_{ppm:+d}ppm_rdpath"] = rd
        c.check(not bad, f"{what}: no word lost, repeated or garbled ({bad})")
        c.check(rd & 0xFF1F == RD_RUN | 4, f"{what}: RDPATH {rd:#06x}: running, released, no FIFO over- or "
                                         f"underflowed")
    # the negative controls: offsets the FIFO cannot hold, flagged and seen by the check
    for ppm, flag, kind in ((FIFO_CONTROL_PPM, RD_OVF, "lost"), (-FIFO_CONTROL_PPM, RD_UDF, "repeated")):
        what = f"control, word clocks at {ppm:+d} ppm"
        rd, faults, _ = await run(what, ppm, FIFO_CONTROL_WORDS, SKEW_PS)
        n = [f[kind] if f else 0 for f in faults]
        c.figures[f"fifo_control_{ppm:+d}ppm_rdpath_{kind}"] = [rd, n]
        c.check(rd & flag and rd >> 8 == 0xFF, f"{what}: RDPATH {rd:#06x} flags the {kind} words on every pin")
        c.check(all(k > 0 for k in n), f"{what}: the check finds {kind} words on every pin ({n})")
    c.write()


def aligned_codes(lane, slip):
    """The strobe codes where every pin's model words are slipped by SLIP UI (PinModel.slip) and every pin passes
    at VREF 31 (the model's map at the specification's contour, the codes set now), and the middle of their
    longest run (None when there is none)."""
    common = np.logical_and.reduce([lane.pass_map(p) for p in range(8)])
    ok = np.array([bool(common[31, s]) and all(m.slip(s) == slip for m in lane.models) for s in range(64)])
    if not ok.any():
        return [], None
    return [int(s) for s in np.nonzero(ok)[0]], lanecheck.best_strobe(ok[None, :].repeat(64, 0), 31)


@cocotb.test()
async def align(dut):
    c = Case("align")
    if c.not_run():
        return
    lane = Lane(dut, 700)
    await lane.start()
    st = await lane.read(A_ALIGN_STATUS)
    m0 = await lane.read(A_ALIGN_MATCH)
    sh0 = (await lane.read(A_ALIGN_SHIFT_LO)) | (await lane.read(A_ALIGN_SHIFT_HI))
    c.check(st == 0 and m0 == 0 and sh0 == 0, f"the alignment registers read 0 after reset ({st:#x}, {m0:#x}, {sh0:#x})")
    sl0 = await lane.read_slips()
    c.check(sl0 == [0] * 8, f"the bit slips read 0 after reset ({sl0})")
    await lane.write(A_ALIGN_MATCH, 0xFFFF)           # read only
    c.check(await lane.read(A_ALIGN_MATCH) == 0, "ALIGN_MATCH ignores a write")
    await lane.apply_slip()
    sl0 = await lane.read_slips()
    c.check(sl0 == [0] * 8, f"slip_apply before any check changes no slip ({sl0})")
    await good_codes(lane)
    codes0, s_al = aligned_codes(lane, 0)
    codes1, s_off = aligned_codes(lane, 1)
    codes2, s_per = aligned_codes(lane, 2)
    c.check(s_al is not None and s_off is not None and s_per is not None,
            "the model has open codes at slip 0, 1 and 2 on every pin")
    if s_al is None or s_off is None or s_per is None:
        c.write()
        return
    c.figures["aligned_code"] = s_al
    c.figures["one_ui_off_code"] = s_off
    c.figures["clock_period_off_code"] = s_per
    async def prbs_clean(what):
        lane.set_sources("prbs7")
        await lane.cycles(LAT_RESET + 4)      # the PRBS7 words at the checkers before the relock
        await lane.write(A_CTRL, C_RELOCK)
        c.check(await lane.wait_locked(0xFF, 200), f"{what}: PRBS7 locks on every pin")
        await lane.cycles(16)
        await lane.write(A_CTRL, C_ERRCLR)
        await lane.cycles(200)
        errs = [await lane.read(A_ERRCNT + p) for p in range(8)]
        c.check(errs == [0] * 8, f"{what}: PRBS7 counts no error in 200 words (errors {errs})")
        lane.set_sources("pattern")

    # the premise: at the code one UI off PRBS7 locks with no error on every pin; then the DRAM sends its
    # read-training pattern
    c.check(await lane.write_strobe(s_off), f"the strobe output reaches {s_off}")
    await prbs_clean(f"at the code one UI off ({s_off})")
    for s, slip, what in ((s_al, 0, "aligned"), (s_off, 1, "one UI off")):
        c.check(await lane.write_strobe(s), f"the strobe output reaches {s}")
        await lane.cycles(8)
        r = await lane.read_alignment()
        c.check(r is not None, f"the check at code {s} ({what}) ends within 400 cycles")
        if r is None:
            continue
        ok, match, shifts = r
        c.figures[f"code_{s}_aligned_matched_shifts"] = [ok, match, shifts]
        want = [lane.models[p].slip() for p in range(8)]
        c.check(want == [slip] * 8, f"the model slips every pin by {slip} at code {s} ({want})")
        c.check(match == 0xFF, f"code {s} ({what}): every pin matches the pattern (matched {match:#04x})")
        c.check(ok == (0xFF if slip == 0 else 0), f"code {s} ({what}): aligned pins {ok:#04x}")
        c.check(shifts == want, f"code {s} ({what}): shifts {shifts} against the model's slips {want}")
    # garbled: pins 2 and 5 in 400 mV rms of noise (the eye closes), pin 7 sending PRBS7; at the code one UI off
    noise0 = {p: lane.models[p].p["noise_mv_rms"] for p in (2, 5)}
    for p in (2, 5):
        lane.models[p].p["noise_mv_rms"] = 400.0
    lane.set_sources("prbs7", [7])
    await lane.cycles(8)
    r = await lane.read_alignment()
    c.check(r is not None, "the check with garbled pins ends within 400 cycles")
    if r is not None:
        ok, match, shifts = r
        c.figures["garbled_aligned_matched_shifts"] = [ok, match, shifts]
        c.check(match == 0x5B and ok == 0, f"pins 2, 5 (noise) and 7 (PRBS7) no match, the others matched "
                                            f"(matched {match:#04x}, aligned {ok:#04x})")
        c.check(shifts == [1, 1, 0, 1, 1, 0, 1, 0], f"shifts {shifts}: 1 on the pins that match, 0 on those that do not")

    async def check_align(key, what, want_ok, want_shifts):
        await lane.cycles(8)
        r = await lane.read_alignment()
        c.check(r is not None, f"{what}: the check ends within 400 cycles")
        if r is None:
            return False
        ok, match, shifts = r
        c.figures[f"{key}_aligned_matched_shifts"] = [ok, match, shifts]
        c.check(match == 0xFF and ok == want_ok and shifts == want_shifts,
                f"{what}: aligned {ok:#04x} (want {want_ok:#04x}), matched {match:#04x}, shifts {shifts} "
                f"(want {want_shifts})")
        return ok == want_ok and shifts == want_shifts


    # the bit slip from the logic's own finding (CTRL.slip_apply), still at the code one UI off: the garbled
    # check's finding first (pins that did not match keep slip 0), then the pins restored
    sl = await lane.apply_slip()
    c.check(sl == [1, 1, 0, 1, 1, 0, 1, 0], f"slip_apply after the garbled check: slips {sl} (matched pins 1, "
                                            f"the others kept at 0)")
    for p in (2, 5):
        lane.models[p].p["noise_mv_rms"] = noise0[p]
    lane.set_sources("pattern", [7])
    await check_align("ui_off_pins257_unslipped", "one UI off, slips 1 but pins 2 5 7", 0x5B,
                      [0, 0, 1, 0, 0, 1, 0, 1])
    sl = await lane.apply_slip()
    c.check(sl == [1] * 8, f"slip_apply: every pin's slip 1 (slips {sl})")
    sl = await lane.apply_slip()
    c.check(sl == [1] * 8, f"a second slip_apply with no new check changes nothing (slips {sl})")
    await check_align("ui_off_slipped", "one UI off, slipped", 0xFF, [0] * 8)
    await prbs_clean(f"code {s_off} one UI off, slip 1")
    # a clock period off (two UI): read through slip 1 it reads shift 1; through slip 0, shift 2
    c.check(await lane.write_strobe(s_per), f"the strobe output reaches {s_per}")
    await lane.cycles(8)
    want = [lane.models[p].slip() for p in range(8)]
    c.check(want == [2] * 8, f"the model slips every pin by 2 at code {s_per} ({want})")
    await check_align("period_off_through_slip1", "a clock period off through slip 1", 0, [1] * 8)
    sl = await lane.apply_slip()
    c.check(sl == [2] * 8, f"slip_apply at the code a clock period off: slips {sl}, want 2 on every pin")
    await check_align("period_off_slipped", "a clock period off, slipped", 0xFF, [0] * 8)
    await prbs_clean(f"code {s_per} a clock period off, slip 2")
    # unequal slips written: each pin reads 2 - slip (mod 16); slip_apply brings every one to 2
    mixed = [0, 1, 3, 2, 15, 14, 7, 5]
    await lane.write_slips(mixed)
    sl = await lane.read_slips()
    c.check(sl == mixed, f"SLIP_LO/HI read back {sl}, wrote {mixed}")
    await lane.apply_slip()
    sl = await lane.read_slips()
    c.check(sl == mixed, f"slip_apply after a SLIP write and before a new check changes nothing (slips {sl})")
    await check_align("period_off_through_mixed", "a clock period off through unequal slips", 1 << 3,
                      [(2 - k) % 16 for k in mixed])
    sl = await lane.apply_slip()
    c.check(sl == [2] * 8, f"slip_apply from unequal slips: {sl}, want 2 on every pin")
    await check_align("period_off_slipped_again", "a clock period off, slipped again", 0xFF, [0] * 8)
    c.write()


@cocotb.test()
async def train_cal(dut):
    c = Case("train_cal")
    if c.not_run():
        return
    lane = Lane(dut, 400)
    await lane.start()
    # the operating strobe: where the taps matter and the eye's height stays inside the VREF range
    s_train, n_best, _ = train_strobe(lane)
    c.check(s_train is not None, "the model has a strobe code where the taps matter and the eye fits VREF")
    if s_train is None:
        c.write()
        return
    c.figures["train_strobe"] = s_train
    c.figures["model_eye_vref_codes_at_best"] = n_best
    c.check(await lane.write_strobe(s_train), f"the strobe output reaches {s_train}")
    await lane.cycles(8)
    # the model's best taps at the search's own conditions (PinModel of the scan's conditions: no jitter, the
    # 16-bit contour), trims at their reset value as in training; the specification's contour (1e-12, 8 ps
    # of jitter) for the record: at this early phase its jitter moves the best h1 by a few 2.2 mV codes
    best, best_spec = [], []
    for p in range(8):
        q = lane.scan_model(p)
        q.set_codes(**lane.pin_codes(lane.codes, p))
        best.append(q.best_taps())
        best_spec.append(lane.models[p].best_taps())
    c.figures["pin0_model_best_at_1e-12_with_jitter"] = list(best_spec[0])
    seen = {"trim_in_train": 0, "h1_in_cal": None, "fval": set(), "h1s_cal": set(), "h1s_out": 0, "h1s_split": 0}

    def hook(ln):
        b_train = int(ln.rx.train_busy.value)
        vref, strobe, h1, h2, ts, tm, fsel, fval, cal_en, h1s = ln.codes
        if b_train and (ts or tm):
            seen["trim_in_train"] += 1
        if h1s not in (0, 0xFF):
            seen["h1s_split"] += 1
        if not cal_en and h1s != 0xFF:
            seen["h1s_out"] += 1
        if cal_en:
            seen["h1s_cal"].add((fval, h1s))
            seen["fval"].add(fval)
            if seen["h1_in_cal"] is None:
                seen["h1_in_cal"] = h1
            elif seen["h1_in_cal"] != h1:
                seen["h1_in_cal"] = -1
    lane.hooks.append(hook)
    cal_h1 = await lane.read(A_CAL_H1)
    c.check(cal_h1 == CAL_H1_RESET, f"CAL_H1 at its reset value {CAL_H1_RESET} for the training (reads {cal_h1})")
    await lane.write(A_CTRL, C_TRAIN)
    # the search's worst case (rtl/tap_train.sv's header): h1 64 x 64, h2 4 x 64 x 64, the waits: about 21,000
    c.check(await lane.wait_status(S_TRAIN_DONE, 24000), "tap training ends within 24000 cycles")
    c.check(await lane.wait_status(S_CAL_DONE, 8000), "offset calibration follows and ends within 8000 cycles")
    st = await lane.read(A_STATUS)
    c.check(not (st & S_CAL_TIMEOUT), "no calibration time-out")
    fail = (await lane.read(A_CAL_FAIL_LO)) | ((await lane.read(A_CAL_FAIL_HI)) << 16)
    c.check(fail == 0, f"no slicer flagged (fail {fail:#010x})")
    h1_out = []
    for p in range(8):
        h1 = await lane.read(A_H1 + p)
        h2 = await lane.read(A_H2 + p)
        h1_out.append(h1)
        c.figures[f"pin{p}_h1_h2"] = [h1, h2, best[p][0], best[p][1]]
        c.check(abs(h1 - best[p][0]) <= 1, f"pin {p}: h1 {h1} against the model's best {best[p][0]} "
                                           f"(the search's conditions)")
        c.check(abs(h2 - best[p][1]) <= H2_TOL, f"pin {p}: h2 {h2} against the model's best {best[p][1]} "
                                                f"(the search's conditions), within {H2_TOL} codes")
    # the calibration's h1: the clamp min(trained, CAL_H1) per pin
    h1c = [min(h, CAL_H1_RESET) for h in h1_out]
    c.figures["h1_during_calibration"] = h1c
    c.check(any(h > CAL_H1_RESET for h in h1_out), f"at least one pin trained above CAL_H1 {CAL_H1_RESET}, so that "
                                                   f"the clamp acts (trained {h1_out})")
    step = max(lane.trim_steps_mv())
    steps = lane.trim_law()
    worst = 0.0
    worst_code = 0
    one_pass = None
    n_clear = 0
    for p in range(8):
        for k in range(4):
            t = await lane.read(A_TRIM + 4 * p + k)
            m = lane.models[p]
            off = m.cal_offset_mv(k, h1c[p])
            ta, tb = m.tap_mv(k, h1c[p], 1), m.tap_mv(k, h1c[p], 0)
            want = lanecheck.two_sign_code(m.offset_mv(k), ta, tb, steps)
            got = lanecheck.signed_code(t >> 5, t & 31)
            mid = lanecheck.two_sign_midpoint(m.offset_mv(k), ta, tb, steps)
            clear = mid is not None and lanecheck.rounding_margin(mid) > ROUND_CLEAR
            n_clear += clear
            c.check(want is not None and abs(got - want) <= (0 if clear else 1),
                    f"pin {p} slicer {k}: trim code {got:+d} against the two-sign midpoint {want} of the model's "
                    f"noise-free crossings ({mid if mid is None else round(mid, 3)}, h1 {h1c[p]} in calibration; "
                    f"{'exact' if clear else 'within one'})")
            if want is not None:
                worst_code = max(worst_code, abs(got - want))
            # the residual against the offset with h1 taken out, mV (a figure: the midpoint is taken in codes, as
            # the offset bench takes it, and the model's trim steps differ by sign, so it is not zero)
            res = lanecheck.residual_mv(off, t >> 5, t & 31, steps)
            worst = max(worst, abs(res))
            # how far a one-pass calibration (h1 sign 1 alone, cancelling offset and tap together) would land
            # from the two-sign target: the tap less the middle of its two signs
            d1 = abs(ta - 0.5 * (ta + tb))
            one_pass = d1 if one_pass is None else min(one_pass, d1)
    c.figures["worst_trim_code_off_the_midpoint"] = worst_code
    c.figures["slicers_checked_exact"] = n_clear
    c.figures["worst_residual_mv_against_the_offset_with_h1_out"] = round(worst, 3)
    c.figures["one_pass_residual_mv_least"] = round(one_pass, 3)
    c.check(one_pass > 2 * step, f"the calibration's h1 makes a one-pass calibration miss by more than two steps "
                                 f"({one_pass:.2f} mV), so this case tells the two-sign midpoint from one pass")
    c.check(seen["trim_in_train"] == 0, f"trims at their reset value during training "
                                        f"({seen['trim_in_train']} cycles not)")
    def packed(codes):
        return sum(h << (lane.h1_bits * p) for p, h in enumerate(codes))

    def unpacked(v):
        if v is None:
            return "no calibration cycle"
        if v < 0:
            return "more than one value"
        return [(v >> (lane.h1_bits * p)) & ((1 << lane.h1_bits) - 1) for p in range(8)]
    c.check(seen["h1_in_cal"] == packed(h1c), f"h1 throughout calibration the clamp min(trained, CAL_H1) {h1c} "
                                             f"(seen {unpacked(seen['h1_in_cal'])})")
    await lane.cycles(3)
    h1_after = [lane.pin_codes(lane.codes, p)["h1"] for p in range(8)]
    c.check(h1_after == h1_out, f"the trained h1 on the outputs after calibration ({h1_after}, trained {h1_out})")
    c.check(seen["fval"] == {0, 1}, "calibration forced both picks")
    c.check(seen["h1s_cal"] == {(1, 0xFF), (1, 0), (0, 0xFF), (0, 0)},
            f"calibration drove both h1 signs at both picks (seen {sorted(seen['h1s_cal'])})")
    c.check(seen["h1s_out"] == 0, f"h1_sign = 1 outside calibration ({seen['h1s_out']} cycles not)")
    c.check(seen["h1s_split"] == 0, "every pin's h1_sign the same")
    c.check(((await lane.read(A_STATUS)) >> 7) & 1 == 1, "STATUS[7] reads the h1 sign 1 after calibration")

    # the calibration again (CTRL.cal_go) at the trained taps, with the 32 slicers' offsets spread over -8 .. +12 mV
    # (a golden-ratio sequence, so that the midpoints' fractions spread too): the trim exact wherever the
    # noise-free midpoint lies more than ROUND_CLEAR codes from a rounding boundary, within one code elsewhere.
    # The clamp both ways: the pin with the lowest trained h1 (lo) gets lo - 4 in its H1 register and CAL_H1 is
    # written lo - 2, so that pin keeps its register's code and the other seven are clamped to CAL_H1
    lo_h = min(h1_out)
    p_lo = h1_out.index(lo_h)
    c.check(lo_h >= 4, f"the lowest trained h1 {lo_h} leaves room for a code 4 below it")
    h1_set2 = [max(lo_h - 4, 0) if p == p_lo else h for p, h in enumerate(h1_out)]
    cal2 = max(lo_h - 2, 0)
    h1c2 = [min(h, cal2) for h in h1_set2]
    c.figures["spread_h1_registers_cal_h1_h1_during_calibration"] = [h1_set2, cal2, h1c2]
    await lane.write(A_H1 + p_lo, h1_set2[p_lo])
    await lane.write(A_CAL_H1, cal2)
    c.check(await lane.read(A_CAL_H1) == cal2, f"CAL_H1 reads {cal2} as written")
    seen["h1_in_cal"] = None
    spread = [[-8.0 + 20.0 * (((4 * p + k) * 0.6180339887) % 1.0) for k in range(4)] for p in range(8)]
    for p in range(8):
        lane.models[p].set_fault(offset_mv=spread[p])
    await lane.write(A_CTRL, C_CAL)
    c.check(await lane.wait_status(S_CAL_DONE, 8000), "the calibration with spread offsets ends within 8000 cycles")
    c.check(seen["h1_in_cal"] == packed(h1c2), f"spread offsets, CAL_H1 {cal2}: h1 throughout calibration "
                                              f"{unpacked(seen['h1_in_cal'])}, want {h1c2}")
    await lane.cycles(3)
    h1_after = [lane.pin_codes(lane.codes, p)["h1"] for p in range(8)]
    c.check(h1_after == h1_set2, f"spread offsets: the H1 registers' codes on the outputs after calibration "
                                 f"({h1_after}, registers {h1_set2})")
    fail = (await lane.read(A_CAL_FAIL_LO)) | ((await lane.read(A_CAL_FAIL_HI)) << 16)
    c.check(fail == 0 and not ((await lane.read(A_STATUS)) & S_CAL_TIMEOUT),
            f"spread offsets: no slicer flagged, no time-out (fail {fail:#010x})")
    n_clear, n_up, worst_clear = 0, 0, 0
    for p in range(8):
        h1 = await lane.read(A_H1 + p)
        c.check(h1 == h1_set2[p], f"spread offsets: pin {p}'s H1 register still {h1_set2[p]} (reads {h1})")
        for k in range(4):
            t = await lane.read(A_TRIM + 4 * p + k)
            m = lane.models[p]
            ta, tb = m.tap_mv(k, h1c2[p], 1), m.tap_mv(k, h1c2[p], 0)
            mid = lanecheck.two_sign_midpoint(m.offset_mv(k), ta, tb, steps)
            want = lanecheck.two_sign_code(m.offset_mv(k), ta, tb, steps)
            got = lanecheck.signed_code(t >> 5, t & 31)
            clear = mid is not None and lanecheck.rounding_margin(mid) > ROUND_CLEAR
            if clear:
                n_clear += 1
                n_up += (abs(mid) % 1.0) > 0.5            # where a midpoint truncated, not rounded, is one low
                worst_clear = max(worst_clear, abs(got - want))
            what = (f"spread offsets, pin {p} slicer {k} (offset {m.offset_mv(k):+.2f} mV): trim code {got:+d} "
                    f"against {want} (midpoint {mid if mid is None else round(mid, 3)}")
            c.check(want is not None and abs(got - want) <= 1, what + "; within one)")
            if clear:
                c.check_listed("spread_exact", got == want, what + "; exact)")
    c.figures["spread_slicers_checked_exact"] = n_clear
    c.figures["spread_exact_slicers_rounded_up"] = n_up
    c.figures["spread_worst_exact_code_off"] = worst_clear
    c.check(n_clear >= 12 and n_up >= 4, f"spread offsets: {n_clear} slicers checked exact ({n_up} of them rounded "
                                         f"up in magnitude), at least 12 and 4 wanted")
    c.write()


@cocotb.test()
async def scan(dut):
    c = Case("scan")
    if c.not_run():
        return
    lane = Lane(dut, 600)
    await lane.start()
    await good_codes(lane)
    rec = {"rise": None, "fall": None}

    def hook(ln):
        b = int(ln.rx.scan_busy.value)
        if b and rec["rise"] is None:
            rec["rise"] = get_sim_time("ns")
        if not b and rec["rise"] is not None and rec["fall"] is None:
            rec["fall"] = get_sim_time("ns")
    def record(ln):
        if ln.tally is not None:
            pc = ln.pin_codes(ln.codes, 0)
            ln.tally.append((pc["vref"], pc["strobe"], [0] * 8))
    lane.hooks.append(record)
    for mask in (0x01, 0x80, 0xFF):
        await lane.write(A_SCAN_MASK, mask)
        if mask == 0xFF:
            lane.hooks.append(hook)
        lane.tally = []
        await lane.write(A_CTRL, C_SCAN)
        ok = await lane.wait_status(S_SCAN_DONE, 6000)
        tally, lane.tally = lane.tally, None
        c.check(ok, f"scan (mask {mask:#04x}) ends within 6000 cycles")
        if not ok:
            continue
        rows = [tuple(r) for r in await lane.scan_rows()]
        pins = [p for p in range(8) if mask >> p & 1]
        model = np.logical_and.reduce([lane.scan_map(p) for p in pins])
        np.savez(os.path.join(os.path.dirname(RESULTS), f"scan_{mask:02x}.npz"), rows=np.array(rows),
                 model=model)
        bad, incons = lanecheck.compare_rows(rows, model, tol=2)
        c.figures[f"scan_{mask:02x}_points_off"] = bad
        c.check(incons == 0, f"mask {mask:#04x}: {incons} rows whose lo, hi, n cannot be")
        c.check(bad == 0, f"mask {mask:#04x}: {bad} points differ from the model's map beyond 2 codes "
                          f"of its edge")
        # the best row and its window (SCAN_BEST): the rule of rtl/margin_scan.sv on the scan's own rows, exact;
        # on the model's map, within the map's 2 codes of edge tolerance
        sb = await lane.read(A_SCAN_BEST)
        b_row, b_n = sb & 63, (sb >> 8) & 127
        r_row, r_n = lanecheck.best_window(lanecheck.row_lengths(rows)) if incons == 0 else (None, None)
        m_row, m_n = lanecheck.best_window(lanecheck.window_lengths(model))
        c.figures[f"scan_{mask:02x}_best_row_n_rows_model"] = [b_row, b_n, r_row, r_n, m_row, m_n]
        c.check((b_row, b_n) == (r_row, r_n), f"mask {mask:#04x}: SCAN_BEST row {b_row} length {b_n}, the scan's "
                                              f"own rows give row {r_row} length {r_n}")
        c.check(abs(b_n - m_n) <= 2, f"mask {mask:#04x}: the best window {b_n} codes, the model's {m_n} (within 2)")
        c.check(abs(b_row - m_row) <= 2, f"mask {mask:#04x}: the best row {b_row}, the model's {m_row} (within 2)")
        # the error total (SCAN_ERRS): the models' own bit errors in the words the scan counts, masked pins,
        # saturating at 0xFFFF
        errs = await lane.read(A_SCAN_ERRS)
        try:
            pe = lanecheck.scan_point_errors(tally, SCAN_SETTLE)
        except ValueError as e:
            c.check(False, f"mask {mask:#04x}: the models did not see the sweep's codes in order ({e})")
            continue
        truth = int(pe[:, :, pins].sum())
        want = min(truth, 0xFFFF)
        c.figures[f"scan_{mask:02x}_errs_model_errs"] = [errs, truth]
        c.check(truth > 0, f"mask {mask:#04x}: the models' words hold errors in the scan (a premise)")
        c.check(abs(errs - want) <= ERRS_TOL * want,
                f"mask {mask:#04x}: SCAN_ERRS {errs} against the models' {truth} bit errors in the counted words "
                f"(saturating at 65535; within {ERRS_TOL:.0%})")
    if rec["rise"] is not None and rec["fall"] is not None:
        c.figures["scan_us"] = (rec["fall"] - rec["rise"]) / 1000.0
    c.check("scan_us" in c.figures, "the whole-byte scan's time was measured")
    c.write()


# ---- the stretched axis (MODE.stretch, STRETCH: rtl/rx_byte.sv, rtl/tap_train.sv, rtl/margin_scan.sv) -------------
A_STRETCH = 0x5A            # STRETCH: [4:0] the common trim magnitude M
M_STRETCH = 16              # MODE[4] stretch
STRETCH_M_RESET = 31        # STRETCH's reset value
# the trim sign that moves a pin's window in VREF codes up, the lower half of u (the RTL's S_LO; tests/
# test_stretch_sign.py holds both RTL files to it and it to PinModel)
S_LO = 1
# the stretched scan against the model's map on the point axis (point i is u = 2i): one point (two codes of u),
# in u and in strobe. A point takes one word of 16 bits and the model's contour is where such a word passes half
# the time, so a point next to an edge passes or fails at random (a stray pass); the next point out is two codes
# of u (about 5.6 mV at the slicer input, twice the noise's reach at 1 mV rms) beyond it and fails. (In the runs
# of this case on 2026-12-22 that did not hold at every row: pin 0's word model passed points outside the
# statistical eye's contour in 0.3 % to 19 % of its words, and at row 13 its edge lay two points outside; the
# checks against the map below failed there, while the rows matched the counted words exactly: listed,
# stretch_map_edges.)
STRETCH_SCAN_TOL = 1
# the scan's time in stretch mode against the unstretched scan's, cycles (the same 64 points a row: 0 expected;
# the registered start and end may move by a cycle)
STRETCH_SCAN_CYCLES = 2
# the stretched training's strobe: the unstretched N (passing VREF codes) saturates at 64 for at least this many h1
# codes there, so that the old training could not rank them
STRETCH_SAT = 8
# h1's tolerance against the model's pick on the stretched N: near the best h1 the stretched N changes by one or two
# points a code and holds its maximum for one to three codes, and each of the two edges' points passes or fails at
# random with one word a point (H1_DWELL = 1), so the logic's N is the model's within about one point at each
# edge and its maximum may move by two codes along a flat top; h2 keeps H2_TOL (four words a point near the edges
# and a five-code mean, rtl/tap_train.sv)
STRETCH_H1_TOL = 2


def stretch_cols(q, codes, mag):
    """The pass columns over VREF of model Q at CODES (vref, strobe, h1, h2, fsel, fval, cal_en) with every trim at
    (S_LO, MAG) and at (not S_LO, MAG): the two halves of the stretched axis."""
    out = []
    for sign in (S_LO, 1 - S_LO):
        q.set_codes(**dict(codes, trim_sign=[sign] * 4, trim_mag=[mag] * 4))
        mc = q.margin_column()
        if mc.shape != (64,) or not np.all(np.isfinite(mc)):
            raise ValueError("the model's margin column is not 64 finite numbers")
        out.append(mc > 0.0)
    return out


def stretch_curve(q, strobe, mag, tap, fixed):
    """The model's stretched N (passing points over u = 0..127, as the engine counts them) over the 64 codes of
    TAP ("h1" or "h2") at STROBE, the other tap at FIXED; and the lowest and highest passing u at each code."""
    n, edges = [], []
    for code in range(64):
        taps = dict(h1=code, h2=fixed) if tap == "h1" else dict(h1=fixed, h2=code)
        a, b = stretch_cols(q, dict(vref=31, strobe=strobe, fsel=0, fval=0, cal_en=0, **taps), mag)
        n.append(lanecheck.stretched_n(a, b))
        u = np.concatenate([a, b])
        edges.append((int(u.argmax()), 127 - int(u[::-1].argmax())) if u.any() else None)
    return n, edges


def stretch_strobe(lane, mag):
    """The strobe code for the stretched training: the earliest sampling phase before pin 0's pulse centre where,
    at h2 0 (the register's code during the h1 sweep) and untrimmed slicers, the unstretched eye is taller than
    the VREF range at STRETCH_SAT h1 codes or more (N = 64 there: the unstretched training cannot rank them),
    while on the stretched axis, at the h1 code the model's stretched N picks (tap_rank), the eye is taller than
    64 points and both its edges lie inside u (lowest passing u at least 1, highest at most 126), and that pick
    leaves codes on both sides (4 to 59). Returns (code, h1 codes saturated, the pick, its N, its edges) or Nones."""
    q = lane.scan_model(0)
    base = dict(vref=31, h2=0, fsel=0, fval=0, cal_en=0, trim_sign=[0] * 4, trim_mag=[0] * 4)
    early = sorted((s for s in range(64) if q.eye.strobe_phase(s) < 0.0), key=q.eye.strobe_phase)
    for s in early:
        sat = 0
        for h1 in range(64):
            q.set_codes(strobe=s, h1=h1, **base)
            sat += int((q.margin_column() > 0.0).sum()) == 64
        if sat < STRETCH_SAT:
            continue
        n, edges = stretch_curve(q, s, mag, "h1", 0)
        h1 = lanecheck.tap_rank(n, 0)
        if edges[h1] and n[h1] > 64 and edges[h1][0] >= 1 and edges[h1][1] <= 126 and 4 <= h1 <= 59:
            return s, sat, h1, n[h1], edges[h1]
    return None, None, None, None, None


@cocotb.test()
async def stretch(dut):
    c = Case("stretch")
    if c.not_run():
        return
    lane = Lane(dut, 700)
    await lane.start()
    mag = STRETCH_M_RESET
    # the registers: STRETCH's reset value and width, MODE.stretch's reset value, idle writes taken
    got = await lane.read(A_STRETCH)
    c.check(got == STRETCH_M_RESET, f"STRETCH reads its reset value {STRETCH_M_RESET} (reads {got})")
    mode0 = await lane.read(A_MODE)
    c.check(mode0 & M_STRETCH == 0, f"MODE.stretch 0 after reset (MODE reads {mode0:#x})")
    await lane.write(A_STRETCH, 0xFFE7)
    got = await lane.read(A_STRETCH)
    c.check(got == 0x07, f"STRETCH holds 5 bits: 0xFFE7 written reads {got:#x}, 0x07 wanted")
    await lane.write(A_STRETCH, mag)
    c.check(await lane.read(A_STRETCH) == mag, f"STRETCH written {mag} idle reads {mag}")
    c.check(not (await lane.read(A_ALIGN_STATUS)) & AL_REFUSED, "idle STRETCH writes not refused")

    # what the outputs carry each cycle: (cycle, scan busy, train busy, vref, strobe, trim signs, trim magnitudes),
    # pin 0's codes and whether the 32 trims are one code
    log = {"on": False, "rows": []}

    def hook(ln):
        if not log["on"]:
            return
        vref, strobe, h1, h2, ts, tm, fsel, fval, cal_en, h1s = ln.codes
        uniform = ts in (0, (1 << 32) - 1) and all(((tm >> (5 * j)) & 31) == (tm & 31) for j in range(32))
        log["rows"].append((ln.cycle, int(ln.rx.scan_busy.value), int(ln.rx.train_busy.value), vref & 63, strobe,
                            ts & 1, tm & 31, uniform))

    def record(ln):
        # the scan's tally on the point axis: point i (u = 2i) from VREF and the trims' sign; an odd u is
        # recorded as 100 + u, no point, so that the check of the sequence below fails on it (a point index
        # alone would take u = 2i + 1 for point i)
        if ln.tally is not None:
            pc = ln.pin_codes(ln.codes, 0)
            u = lanecheck.stretch_u(pc["vref"], pc["trim_sign"][0], S_LO)
            ln.tally.append((u // 2 if u % 2 == 0 else 100 + u, pc["strobe"], [0] * 8))
    lane.hooks += [hook, record]

    def busy_span(rows, k):
        on = [r[0] for r in rows if r[k]]
        return (on[0], on[-1]) if on else None

    # (c) first the unstretched scan of pin 0 at taps 0 (its time, and no trim driven outside stretch mode)
    await lane.write(A_SCAN_MASK, 0x01)
    log.update(on=True, rows=[])
    await lane.write(A_CTRL, C_SCAN)
    c.check(await lane.wait_status(S_SCAN_DONE, 6000), "the unstretched scan ends within 6000 cycles")
    log["on"] = False
    plain = busy_span(log["rows"], 1)
    c.check(all(r[5] == 0 and r[6] == 0 for r in log["rows"]),
            "outside stretch mode the scan drives no trim (the registers' 0, 0 throughout)")

    # (a) the stretched scan of pin 0 at taps 0, with (d) a STRETCH write under it
    await lane.write(A_MODE, mode0 | M_STRETCH)
    got = await lane.read(A_MODE)
    c.check(got == mode0 | M_STRETCH, f"MODE.stretch written 1 idle: MODE reads {got:#x}")
    # the unstretched scan started with the strobe output at 0 (its reset value); after it the output steps back
    # from 63 one code a cycle, and a scan started before it arrives waits for it in its ramp (27 cycles in the
    # first run of this case), which (c) would count as the stretched scan's own: start this one from 0 too
    c.check(await lane.write_strobe(0), "the strobe output back at 0 before the stretched scan")
    log.update(on=True, rows=[])
    lane.tally = []
    await lane.write(A_CTRL, C_SCAN)
    await lane.cycles(40)
    await lane.write(A_STRETCH, 9)
    got = await lane.read(A_STRETCH)
    c.check(got == mag, f"(d) a STRETCH write (9) under the running scan dropped: reads {got}, {mag} wanted")
    c.check(bool((await lane.read(A_ALIGN_STATUS)) & AL_REFUSED), "(d) the STRETCH write under the scan refused")
    ok = await lane.wait_status(S_SCAN_DONE, 6000)
    log["on"] = False
    tally, lane.tally = lane.tally, None
    c.check(ok, "the stretched scan ends within 6000 cycles")
    rows_log = log["rows"]
    stretched = busy_span(rows_log, 1)
    c.check(all(r[7] for r in rows_log), "the 32 trims one code in every cycle of the stretched scan")
    n_m = sum(1 for r in rows_log if r[1] and r[6] == mag)
    c.check(n_m >= 64 * (64 + SCAN_SETTLE), f"the trims at magnitude {mag} in {n_m} cycles of the scan, "
                                           f"{64 * (64 + SCAN_SETTLE)} at least (every point)")
    c.check(all(r[6] in (0, mag) for r in rows_log if r[1]), f"the trims at magnitude 0 or {mag} alone in the scan")
    # (c) the scan's time
    if plain and stretched:
        dp, ds_ = plain[1] - plain[0], stretched[1] - stretched[0]
        c.figures["stretch_scan_cycles_plain_stretched"] = [dp, ds_]
        c.figures["stretch_scan_us"] = round(ds_ * 8e-3, 3)
        c.check(abs(ds_ - dp) <= STRETCH_SCAN_CYCLES, f"(c) the stretched scan takes {ds_} cycles, the unstretched "
                                                      f"{dp} (within {STRETCH_SCAN_CYCLES})")
    else:
        c.check(False, "(c) both scans' busy spans seen")
    if ok:
        rows_u = [tuple(r) for r in await lane.scan_rows()]
        rows, incons = lanecheck.stretched_rows(rows_u)
        # the model's map on the point axis at the scan's conditions, taps 0
        q = lane.scan_model(0)
        maps = []
        for sign in (S_LO, 1 - S_LO):
            q.set_codes(vref=31, strobe=0, h1=0, h2=0, trim_sign=[sign] * 4, trim_mag=[mag] * 4, fsel=0, fval=0,
                        cal_en=0)
            maps.append(lanecheck.pass_map(q.margin_map()))
        pm = lanecheck.stretch_point_map(*maps)
        q.set_codes(vref=31, strobe=0, h1=0, h2=0, trim_sign=[0] * 4, trim_mag=[0] * 4, fsel=0, fval=0, cal_en=0)
        plain_map = lanecheck.pass_map(q.margin_map())
        # kept for a look afterwards: the rows read, the model's maps, and each cycle's (point, strobe, pin 0's bit
        # errors in the word the models gave)
        np.savez(os.path.join(os.path.dirname(RESULTS), "stretch_scan.npz"), rows_u=np.array(rows_u), model=pm,
                 plain=plain_map, tally=np.array([(t[0], t[1], t[2][0]) for t in tally], dtype=int).reshape(-1, 3))
        bad, incons2 = lanecheck.compare_rows(rows, pm, tol=STRETCH_SCAN_TOL)
        c.figures["stretch_scan_points_off"] = bad
        c.check(incons == 0 and incons2 == 0, f"the stretched scan: {incons} rows whose lo, hi, n in u cannot be")
        c.check_listed("stretch_map_edges", bad == 0, f"the stretched scan: {bad} points differ from the model's "
                                                      f"map on u beyond {STRETCH_SCAN_TOL} point of its edge")
        # each row's lo and hi in u against the model's window on u, where the model's eye is open at that row and
        # at both neighbours (4 points or more), so that the strobe's own edge does not count
        mlen = lanecheck.window_lengths(pm)
        worst, n_rows, both = 0, 0, 0
        for s in range(64):
            if min(mlen[max(0, s - 1):s + 2]) < 4:
                continue
            runs = lanecheck._runs(pm[:, s])
            st, ln_ = max(runs, key=lambda r: (r[1], -r[0]))
            lo_m, hi_m = 2 * st, 2 * (st + ln_ - 1)
            lo, hi, n = rows_u[s]
            n_rows += 1
            d = max(abs(lo - lo_m), abs(hi - hi_m))
            worst = max(worst, d)
            c.check_listed("stretch_map_edges", d <= 2 * STRETCH_SCAN_TOL,
                           f"stretched row {s}: lo, hi {lo}, {hi} in u against the model's {lo_m}, {hi_m} (within "
                           f"{2 * STRETCH_SCAN_TOL})")
            # the premise: rows where the eye is taller than the VREF range unstretched and has both edges in u
            if plain_map[:, s].all() and lo_m >= 2 and hi_m <= 124:
                both += 1
        c.figures["stretch_scan_rows_compared_worst_u"] = [n_rows, worst]
        c.figures["stretch_scan_rows_taller_than_vref_both_edges_in_u"] = both
        c.check(both >= 4, f"{both} rows where the unstretched eye fills the VREF range and the stretched one has "
                           f"both edges inside u (at least 4: the premise)")
        # SCAN_BEST: the rule on the scan's own rows exactly; on the model's map within one point
        sb = await lane.read(A_SCAN_BEST)
        b_row, b_n = sb & 63, (sb >> 8) & 127
        r_row, r_n = lanecheck.best_window(lanecheck.row_lengths(rows)) if incons == 0 else (None, None)
        m_row, m_n = lanecheck.best_window(mlen)
        c.figures["stretch_best_row_n_rows_model"] = [b_row, b_n, r_row, r_n, m_row, m_n]
        c.check((b_row, b_n) == (r_row, r_n), f"stretched SCAN_BEST row {b_row} length {b_n} points, the scan's own "
                                              f"rows give row {r_row} length {r_n}")
        c.check_listed("stretch_map_edges", abs(b_n - m_n) <= STRETCH_SCAN_TOL,
                       f"stretched best window {b_n} points, the model's {m_n} (within {STRETCH_SCAN_TOL})")
        c.check(b_n > 32, f"the stretched best window ({b_n} points) longer than the VREF range (32 points)")
        # SCAN_ERRS: the model's own bit errors in the counted words, the points taken in order on u
        errs = await lane.read(A_SCAN_ERRS)
        try:
            pe = lanecheck.scan_point_errors(tally, SCAN_SETTLE)
            # the rows exactly as the rule gives them from the words the scan counted (pin 0's model's own bit
            # errors in each point's counted word), no tolerance, on every row but those where the strobe steps
            # across a UI boundary (the model's slip changes from the row before): there the checker takes up the
            # new phase only at the first clean words after a failing stretch (rtl/prbs7_chk.sv: a reload needs 23
            # clean bits received, and the reloading word counts), so a row whose first points fail loses one or
            # two passing points at its lower edge against the model's truth (rows 16 and 48, in the first run
            # of this check); elsewhere nothing but the recording lies between the two.
            # (The comparisons with the model's map above hold the words against the statistical eye's contour
            # too: pin 0's word model alone, swept as the scan sweeps, passed points outside that contour in 0.3 %
            # to 19 % of its words at rows 13, 20, 26 and 55, and passed u = 48 at row 13 in 99.7 %, two points
            # outside the contour's edge at 52; by hand, 300 sweeps a row.)
            want_rows = lanecheck.point_rows(pe[:, :, 0] == 0)
            slip_rows = [s for s in range(1, 64) if q.eye.strobe_ui(s) != q.eye.strobe_ui(s - 1)]
            off_rows = [s for s in range(64) if rows[s] != want_rows[s] and s not in slip_rows]
            c.figures["stretch_scan_rows_off_words_slip_rows"] = [len(off_rows), slip_rows]
            c.check(incons == 0 and not off_rows and len(slip_rows) <= 4,
                    f"the stretched rows against the rule on the counted words: rows {off_rows[:8]} differ "
                    f"(first: {[(rows[s], want_rows[s]) for s in off_rows[:2]]}; {len(slip_rows)} slip rows left "
                    f"out, 4 at most)")
            truth = int(pe[:, :, [0]].sum())
            want = min(truth, 0xFFFF)
            c.figures["stretch_scan_errs_model_errs"] = [errs, truth]
            c.check(truth > 0, "the model's words hold errors in the stretched scan (a premise)")
            c.check(abs(errs - want) <= ERRS_TOL * want, f"stretched SCAN_ERRS {errs} against the model's {truth} "
                                                         f"bit errors in the counted words (within {ERRS_TOL:.0%})")
        except ValueError as e:
            c.check(False, f"the stretched scan's points did not reach the model as u = 0, 2, .., 126 in order "
                           f"on every row ({e})")

    # (b) the stretched tap training at a strobe where the unstretched eye fills the VREF range
    s_tr, sat, h1_0, n_0, e_0 = stretch_strobe(lane, mag)
    c.check(s_tr is not None, f"the model has a strobe code where the unstretched N saturates at 64 for "
                              f"{STRETCH_SAT} h1 codes or more and the stretched eye has both edges in u")
    if s_tr is None:
        c.write()
        return
    c.figures["stretch_train_strobe_h1_codes_saturated_pick_n_edges"] = [s_tr, sat, h1_0, n_0, list(e_0)]
    c.check(await lane.write_strobe(s_tr), f"the strobe output reaches {s_tr}")
    mode_tr = (mode0 & ~1) | M_STRETCH          # no calibration after training: the taps alone
    await lane.write(A_MODE, mode_tr)
    await lane.cycles(8)
    log.update(on=True, rows=[])
    await lane.write(A_CTRL, C_TRAIN)
    await lane.cycles(40)
    await lane.write(A_MODE, mode_tr & ~M_STRETCH)
    got = await lane.read(A_MODE)
    c.check(got == mode_tr, f"(d) a MODE write (stretch 0) under the running training dropped: MODE reads {got:#x}, "
                            f"{mode_tr:#x} wanted")
    c.check(bool((await lane.read(A_ALIGN_STATUS)) & AL_REFUSED), "(d) the MODE write under the training refused")
    # the search's worst case (rtl/tap_train.sv's header, stretch mode): h1 64 x 128, h2 4 x 64 x 128, the waits
    ok = await lane.wait_status(S_TRAIN_DONE, 44000)
    log["on"] = False
    c.check(ok, "the stretched training ends within 44000 cycles")
    rows_log = log["rows"]
    span = busy_span(rows_log, 2)
    if span:
        c.figures["stretch_train_cycles"] = span[1] - span[0]
    drv = [r for r in rows_log if r[2] and r[6] == mag]
    c.check(all(r[7] for r in rows_log), "the 32 trims one code in every cycle of the stretched training")
    c.check(all(r[6] in (0, mag) for r in rows_log if r[2]), f"the trims at magnitude 0 or {mag} alone in training")
    first = [lanecheck.stretch_u(r[3], r[5], S_LO) for r in drv[:128]]
    c.check(first == list(range(128)), f"the training's first code sweeps u = 0 .. 127 in order, one word a point "
                                       f"(seen {first[:4]} .. {first[-4:]}, {len(first)} points)")
    await lane.cycles(3)
    pc = lane.pin_codes(lane.codes, 0)
    c.check(pc["trim_sign"] == [0] * 4 and pc["trim_mag"] == [0] * 4,
            f"after training the trims are the registers' again (0, 0): {pc['trim_sign']}, {pc['trim_mag']}")
    if ok:
        for p in range(8):
            h1 = await lane.read(A_H1 + p)
            h2 = await lane.read(A_H2 + p)
            q = lane.scan_model(p)
            n1, _ = stretch_curve(q, s_tr, mag, "h1", 0)
            w1 = lanecheck.tap_rank(n1, 0)
            # h2 is swept with h1 at the trained code (the engine's), so the model's h2 is taken there
            n2, _ = stretch_curve(q, s_tr, mag, "h2", h1)
            w2 = lanecheck.tap_rank(n2, 2)
            c.figures[f"stretch_pin{p}_h1_h2_model"] = [h1, h2, w1, w2, n1[w1], n2[w2]]
            c.check(abs(h1 - w1) <= STRETCH_H1_TOL, f"pin {p}: stretched h1 {h1} against the model's pick {w1} on the "
                                                    f"stretched N (within {STRETCH_H1_TOL})")
            c.check(abs(h2 - w2) <= H2_TOL, f"pin {p}: stretched h2 {h2} against the model's pick {w2} on the "
                                            f"stretched N at h1 {h1} (within {H2_TOL})")
    c.write()
