"""The byte-lane logic bench: cocotb 2.1.0 on Icarus 13, rx_byte with the statistical model in the loop.

Each pin's 8-bit words come from the model (model/pinmodel.py, class PinModel) at the codes rx_byte drives at
that moment, and every code rx_byte drives goes back into the model. Timing of the loop: the bench reads the
codes at each falling edge of clk125 (plus 1 ns), gives them to the models and drives the first 8-bit word of
each pin; 8 ns later, after the next rising edge, it drives the second word with the same codes. The gearbox
pairs those two words into one 16-bit word (the word sampled at a clk250 edge that coincides with a clk125 edge
is the low byte), so both halves of a 125 MHz word were decided with the same codes. A code an engine drives in
cycle k reaches the checker's error count in cycle k + 4: the reset value of LOOP_LAT.

Cases (each starts from reset with fresh models of fixed seeds; each counts its failed checks; every wait is
bounded by a cycle count, and a wait that runs out is a failed check). They run cheap ones first, in the order regs,
cal_fail, latency, prbs, align, train_cal, scan (tests/logic/run_cocotb.py, CASES); a case that fails a check ends
the run, the cases after it writing "not run" (the verdict is known; LOGIC_BENCH_ALL=1 runs every case). The
model's margin maps and best taps are kept by their inputs for the whole run (MEMO), as the cases ask for the same
ones at the same codes:
  regs        register writes and reads, read-only registers, the outputs that follow the registers
  latency     the loop's latency, measured, against LOOP_LAT's reset value
  prbs        PRBS7 lock on every pin, zero errors, an exact count of injected errors, no lock on idle
  train_cal   tap training then the two-sign offset calibration (the order of offset_cal's header), at a
              strobe code where the taps matter (see train_strobe): h1 within one code and h2 within two
              (H2_TOL) of the model's best at the search's conditions; every slicer's trim code within one
              code of the two-sign midpoint of the model's noise-free crossings at the trained h1
              (lanecheck.two_sign_code), its residual against the offset with h1 taken out
              (PinModel.cal_offset_mv) a figure; a one-pass calibration would land more than two steps off;
              the trims at their reset value during training, h1 at the trained code during calibration,
              both h1 signs driven at both picks, h1_sign = 1 outside calibration
  cal_fail    one slicer's offset beyond the trim range and one stuck slicer: cal_timeout, exactly those two
              flagged and at the reset value, the other 30 calibrated, no hang (a slicer flagged in its first
              pass is not swept in its second, so the two cost two phases' time-outs)
  scan        the margin scan (pin 0, pin 7, all pins) against the model's map at the scan's own conditions
              (Lane.scan_model): no point off by more than 2 codes from the model's edge; scan_us, the
              simulated time of the whole-byte scan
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
Results go to the JSON-lines file $LOGIC_RESULTS, one line a case; tests/logic/run_cocotb.py sums them.
"""
import json
import os
import sys

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time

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
A_SLIP_LO, A_SLIP_HI = 0x56, 0x57
C_TRAIN, C_CAL, C_SCAN, C_RELOCK, C_ERRCLR = 1, 2, 4, 8, 16
S_CAL_DONE, S_CAL_TIMEOUT, S_TRAIN_DONE, S_SCAN_DONE = 1, 2, 4, 8
LAT_RESET = 4
# h2's tolerance in codes against the model's best: with 6-bit DACs the h2 step is 0.555 mV at the slicer input
# (model bench, typical), under the 1 mV rms noise, so the eye's height in VREF codes changes by one only every few
# h2 codes; the logic's h2 search takes four words a point near the edges and ranks by a five-code mean
# (rtl/tap_train.sv) and lands within one code over the seeds tried (before that, one word a point: up to three
# codes off); two codes are 1.1 mV. (It was one code of 2.56 mV with the 5-bit DACs.) h1 (2.2 mV a code) stays
# within one code.
H2_TOL = 2


class Case:
    """Counts the failed checks of one case and writes its line of results."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = 0
        self.notes = []
        self.figures = {}

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failed += 1
            self.notes.append(what)
            cocotb.log.warning("FAILED check [%s]: %s", self.name, what)
        return ok

    def write(self):
        with open(RESULTS, "a") as fh:
            fh.write(json.dumps({"case": self.name, "checks": self.checks, "failed": self.failed,
                                 "notes": self.notes[:40], "figures": self.figures}) + "\n")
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
from rxloop import RxLoop  # noqa: E402  (the loop that benches/train_pin.py runs too)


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
    await lane.write(A_STROBE, s)
    await lane.cycles(2)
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
    reach = 31 * min(steps) - max(steps)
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
    c.write()


@cocotb.test()
async def cal_fail(dut):
    c = Case("cal_fail")
    if c.not_run():
        return
    lane = Lane(dut, 500)
    await lane.start()
    steps = lane.trim_steps_mv()
    step = max(steps)
    m2 = lane.models[2]
    offs = [m2.offset_mv(k) for k in range(4)]
    offs[1] = 41 * step                       # ten steps beyond the trim's +-31
    m2.set_fault(offset_mv=offs)
    lane.models[5].set_fault(stuck={2: 1})
    bad = {4 * 2 + 1, 4 * 5 + 2}
    tmo = await lane.read(A_CAL_TIMEOUT)
    await lane.write(A_CTRL, C_CAL)
    finished = await lane.wait_status(S_CAL_DONE, 3 * tmo + 2000)
    c.check(finished, f"calibration ends within {3 * tmo + 2000} cycles (no hang)")
    st = await lane.read(A_STATUS)
    c.check(bool(st & S_CAL_TIMEOUT), "cal_timeout set")
    c.check(int(dut.cal_timeout.value) == 1, "the cal_timeout output set")
    fail = (await lane.read(A_CAL_FAIL_LO)) | ((await lane.read(A_CAL_FAIL_HI)) << 16)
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
async def latency(dut):
    c = Case("latency")
    if c.not_run():
        return
    lane = Lane(dut, 200)
    await lane.start()
    s_good = await good_codes(lane)
    await lane.write(A_CTRL, C_RELOCK)
    c.check(await lane.wait_locked(0xFF, 200), "all pins lock at the good codes")
    import numpy as np
    common_fail = np.logical_and.reduce([~lane.pass_map(p) for p in range(8)])
    s_bad = lanecheck.worst_strobe(common_fail, 31)
    c.check(s_bad is not None, "the model has a strobe code where every pin fails at VREF 31")
    if s_bad is None:
        c.write()
        return
    rec = {"t_out": None, "t_err": None}

    def hook(ln):
        if rec["t_out"] is None and ln.pin_codes(ln.codes, 0)["strobe"] == s_bad:
            rec["t_out"] = ln.cycle
        if rec["t_out"] is not None and rec["t_err"] is None and int(ln.dut.errw.value) != 0:
            rec["t_err"] = ln.cycle
    lane.hooks.append(hook)
    await lane.cycles(8)
    await lane.write(A_STROBE, s_bad)
    await lane.cycles(24)
    ok = rec["t_out"] is not None and rec["t_err"] is not None
    c.check(ok, "the strobe output changed and errors followed within 24 cycles")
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
    await lane.cycles(4)
    await lane.write(A_CTRL, C_RELOCK)
    await lane.cycles(64)
    st = await lane.read(A_STATUS)
    c.check(((st >> 8) & 0xFF) == 0xF7, f"idle pin 3 does not lock, the others do (locked {st >> 8:#x})")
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
        await lane.cycles(8)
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
    await lane.write(A_STROBE, s_off)
    await prbs_clean(f"at the code one UI off ({s_off})")
    for s, slip, what in ((s_al, 0, "aligned"), (s_off, 1, "one UI off")):
        await lane.write(A_STROBE, s)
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
    await lane.write(A_STROBE, s_per)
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
    await lane.write(A_STROBE, s_train)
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
        b_train = int(ln.dut.train_busy.value)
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
    steps = lane.trim_steps_mv()
    step = max(steps)
    worst = 0.0
    worst_code = 0
    one_pass = None
    for p in range(8):
        for k in range(4):
            t = await lane.read(A_TRIM + 4 * p + k)
            m = lane.models[p]
            off = m.cal_offset_mv(k, h1_out[p])
            ta, tb = m.tap_mv(k, h1_out[p], 1), m.tap_mv(k, h1_out[p], 0)
            want = lanecheck.two_sign_code(m.offset_mv(k), ta, tb, steps)
            got = lanecheck.signed_code(t >> 5, t & 31)
            c.check(want is not None and abs(got - want) <= 1,
                    f"pin {p} slicer {k}: trim code {got:+d} against the two-sign midpoint {want} of the model's "
                    f"noise-free crossings (h1 {h1_out[p]})")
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
    c.figures["worst_residual_mv_against_the_offset_with_h1_out"] = round(worst, 3)
    c.figures["one_pass_residual_mv_least"] = round(one_pass, 3)
    c.check(one_pass > 2 * step, f"the trained h1 makes a one-pass calibration miss by more than two steps "
                                 f"({one_pass:.2f} mV), so this case tells the two-sign midpoint from one pass")
    c.check(seen["trim_in_train"] == 0, f"trims at their reset value during training "
                                        f"({seen['trim_in_train']} cycles not)")
    trained = 0
    for p in range(8):
        trained |= h1_out[p] << (lane.h1_bits * p)
    c.check(seen["h1_in_cal"] == trained, "h1 at the trained codes throughout calibration")
    c.check(seen["fval"] == {0, 1}, "calibration forced both picks")
    c.check(seen["h1s_cal"] == {(1, 0xFF), (1, 0), (0, 0xFF), (0, 0)},
            f"calibration drove both h1 signs at both picks (seen {sorted(seen['h1s_cal'])})")
    c.check(seen["h1s_out"] == 0, f"h1_sign = 1 outside calibration ({seen['h1s_out']} cycles not)")
    c.check(seen["h1s_split"] == 0, "every pin's h1_sign the same")
    c.check(((await lane.read(A_STATUS)) >> 7) & 1 == 1, "STATUS[7] reads the h1 sign 1 after calibration")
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
        b = int(ln.dut.scan_busy.value)
        if b and rec["rise"] is None:
            rec["rise"] = get_sim_time("ns")
        if not b and rec["rise"] is not None and rec["fall"] is None:
            rec["fall"] = get_sim_time("ns")
    import numpy as np
    for mask in (0x01, 0x80, 0xFF):
        await lane.write(A_SCAN_MASK, mask)
        if mask == 0xFF:
            lane.hooks.append(hook)
        await lane.write(A_CTRL, C_SCAN)
        ok = await lane.wait_status(S_SCAN_DONE, 6000)
        c.check(ok, f"scan (mask {mask:#04x}) ends within 6000 cycles")
        if not ok:
            continue
        rows = []
        for s in range(64):
            await lane.write(A_SCAN_SEL, s)
            lohi = await lane.read(A_SCAN_LOHI)
            n = await lane.read(A_SCAN_N)
            rows.append((lohi & 63, (lohi >> 8) & 63, n))
        pins = [p for p in range(8) if mask >> p & 1]
        model = np.logical_and.reduce([lane.scan_map(p) for p in pins])
        np.savez(os.path.join(os.path.dirname(RESULTS), f"scan_{mask:02x}.npz"), rows=np.array(rows),
                 model=model)
        bad, incons = lanecheck.compare_rows(rows, model, tol=2)
        c.figures[f"scan_{mask:02x}_points_off"] = bad
        c.check(incons == 0, f"mask {mask:#04x}: {incons} rows whose lo, hi, n cannot be")
        c.check(bad == 0, f"mask {mask:#04x}: {bad} points differ from the model's map beyond 2 codes "
                          f"of its edge")
    if rec["rise"] is not None and rec["fall"] is not None:
        c.figures["scan_us"] = (rec["fall"] - rec["rise"]) / 1000.0
    c.check("scan_us" in c.figures, "the whole-byte scan's time was measured")
    c.write()
