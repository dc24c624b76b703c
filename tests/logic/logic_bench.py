"""The byte-lane logic bench: cocotb 2.1.0 on Icarus 13, rx_byte with the statistical model in the loop.

Each pin's 8-bit words come from the model (model/pinmodel.py, class PinModel) at the codes rx_byte drives at
that moment, and every code rx_byte drives goes back into the model. Timing of the loop: the bench reads the
codes at each falling edge of clk125 (plus 1 ns), gives them to the models and drives the first 8-bit word of
each pin; 8 ns later, after the next rising edge, it drives the second word with the same codes. The gearbox
pairs those two words into one 16-bit word (the word sampled at a clk250 edge that coincides with a clk125 edge
is the low byte), so both halves of a 125 MHz word were decided with the same codes. A code an engine drives in
cycle k reaches the checker's error count in cycle k + 4: the reset value of LOOP_LAT.

Cases (each starts from reset with fresh models of fixed seeds; each counts its failed checks; every wait is
bounded by a cycle count, and a wait that runs out is a failed check):
  regs        register writes and reads, read-only registers, the outputs that follow the registers
  latency     the loop's latency, measured, against LOOP_LAT's reset value
  prbs        PRBS7 lock on every pin, zero errors, an exact count of injected errors, no lock on idle
  train_cal   tap training then offset calibration (the order of offset_cal's header), at a strobe code
              where the taps matter (see train_strobe): h1 and h2 within one code of the model's best, every
              slicer within one trim step of the model's offset, the trims at their reset value during
              training and h1 at the trained code during calibration
  cal_fail    one slicer's offset beyond the trim range and one stuck slicer: cal_timeout, exactly those two
              flagged and at the reset value, the other 30 calibrated, no hang
  scan        the margin scan (pin 0, pin 7, all pins) against the model's map at the scan's own conditions
              (Lane.scan_model): no point off by more than 2 codes from the model's edge; scan_us, the
              simulated time of the whole-byte scan
Results go to the JSON-lines file $LOGIC_RESULTS, one line a case; tests/logic/run_cocotb.py sums them.
"""
import json
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = os.environ["LOGIC_ROOT"]
RESULTS = os.environ["LOGIC_RESULTS"]
STANDIN = os.environ.get("LOGIC_BENCH_STANDIN") == "1"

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
C_TRAIN, C_CAL, C_SCAN, C_RELOCK, C_ERRCLR = 1, 2, 4, 8, 16
S_CAL_DONE, S_CAL_TIMEOUT, S_TRAIN_DONE, S_SCAN_DONE = 1, 2, 4, 8
LAT_RESET = 4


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


class Lane:
    """rx_byte with eight PinModels in the loop, its clocks, reset and register bus."""

    def __init__(self, dut, seed):
        self.dut = dut
        PinModel, self.params = load_model()
        self.h1_bits = int(self.params["h1_bits"])
        self.h2_bits = int(self.params["h2_bits"])
        self.models = [PinModel(self.params, p, seed + p) for p in range(8)]
        self.last = None
        self.codes = None
        self.cycle = 0
        self.hooks = []

    async def start(self):
        d = self.dut
        d.rst_n.value = 0
        d.rx_word.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        Clock(d.clk250, 4, unit="ns").start()
        Clock(d.clk125, 8, unit="ns").start()
        for _ in range(6):
            await RisingEdge(d.clk125)
        await Timer(1, unit="ns")
        d.rst_n.value = 1
        cocotb.start_soon(self._loop())
        await self.cycles(4)

    def read_codes(self):
        d = self.dut
        return (int(d.vref.value), int(d.strobe.value), int(d.h1.value), int(d.h2.value),
                int(d.trim_sign.value), int(d.trim_mag.value), int(d.fsel.value), int(d.fval.value),
                int(d.cal_en.value))

    def pin_codes(self, codes, p):
        vref, strobe, h1, h2, ts, tm, fsel, fval, cal_en = codes
        m1 = (1 << self.h1_bits) - 1
        m2 = (1 << self.h2_bits) - 1
        return dict(vref=(vref >> (6 * p)) & 63, strobe=strobe,
                    h1=(h1 >> (self.h1_bits * p)) & m1, h2=(h2 >> (self.h2_bits * p)) & m2,
                    trim_sign=[(ts >> (4 * p + k)) & 1 for k in range(4)],
                    trim_mag=[(tm >> (5 * (4 * p + k))) & 31 for k in range(4)],
                    fsel=fsel, fval=fval, cal_en=cal_en)

    async def _loop(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk125)
            await Timer(1, unit="ns")
            self.cycle += 1
            codes = self.read_codes()
            if codes != self.last:
                for p in range(8):
                    self.models[p].set_codes(**self.pin_codes(codes, p))
                self.last = codes
            self.codes = codes
            for h in self.hooks:
                h(self)
            w = 0
            for p in range(8):
                w |= (self.models[p].word8() & 0xFF) << (8 * p)
            d.rx_word.value = w
            await RisingEdge(d.clk125)
            await Timer(1, unit="ns")
            w = 0
            for p in range(8):
                w |= (self.models[p].word8() & 0xFF) << (8 * p)
            d.rx_word.value = w

    async def cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.clk125)

    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk125)
        d.reg_addr.value = addr
        d.reg_wdata.value = data & 0xFFFF
        d.reg_we.value = 1
        await FallingEdge(d.clk125)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk125)
        d.reg_addr.value = addr
        await RisingEdge(d.clk125)
        await FallingEdge(d.clk125)
        return int(d.reg_rdata.value)

    async def wait_status(self, bits, max_cycles):
        """Polls STATUS until all of bits are set; False when max_cycles run out."""
        start = self.cycle
        while self.cycle - start < max_cycles:
            if (await self.read(A_STATUS)) & bits == bits:
                return True
            await self.cycles(4)
        return False

    async def wait_locked(self, mask, max_cycles):
        start = self.cycle
        while self.cycle - start < max_cycles:
            if ((await self.read(A_STATUS)) >> 8) & mask == mask:
                return True
        return False

    def trim_steps_mv(self):
        return lanecheck.trim_steps_mv(self.params, self.models[0])

    def pass_map(self, p):
        return lanecheck.pass_map(self.models[p].margin_map())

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
        return lanecheck.pass_map(m.margin_map())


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
        h1, h2 = lane.models[p].best_taps()
        await lane.write(A_H1 + p, h1)
        await lane.write(A_H2 + p, h2)
    await lane.cycles(8)
    return s


def train_strobe(lane):
    """The strobe code for the tap-training case: on the early side of pin 0's eye (h1 and h2 at 0, VREF 31),
    the code with the largest best h1 (the model's, at the specification's contour) whose eye at those best taps,
    as the search sees it (the scan's conditions: no jitter, the contour where a 16-bit point passes half the
    time), has at least one of its edges inside the VREF range (lowest passing code above 2 or highest below
    61; each edge of the unrolled eye moves away from the best code on either side of it, so one edge is
    enough for the search) and is at least 16 codes tall. Returns (code, the eye's passing VREF codes there)
    or (None, None)."""
    m = lane.models[0]
    q = lane.scan_model(0)
    base = dict(vref=31, h1=0, h2=0, trim_sign=[0] * 4, trim_mag=[0] * 4, fsel=0, fval=0, cal_en=0)
    m.set_codes(strobe=0, **base)
    h0 = lanecheck.pass_map(m.margin_map())
    pick = (None, None, -1)
    for s in lanecheck.early_columns(h0, 31):
        m.set_codes(strobe=s, **base)
        h1, h2 = m.best_taps()
        if h1 <= pick[2]:
            continue
        q.set_codes(strobe=s, **dict(base, h1=h1, h2=h2))
        col = lanecheck.pass_map(q.margin_map())[:, s]
        if not col.any():
            continue
        lo, hi = int(col.argmax()), 63 - int(col[::-1].argmax())
        if (lo > 2 or hi < 61) and hi - lo + 1 >= 16:
            pick = (s, hi - lo + 1, h1)
    lane.last = None          # the loop gives the models the codes again
    return pick[0], pick[1]


@cocotb.test()
async def regs(dut):
    c = Case("regs")
    lane = Lane(dut, 100)
    await lane.start()
    c.check(await lane.read(A_ID) == 0x4C42, "ID reads 0x4C42")
    c.check(await lane.read(A_LOOP_LAT) == LAT_RESET, "LOOP_LAT reset value")
    c.check(await lane.read(A_MODE) == 0b011, "MODE reset value (cal_after_train, odt_en)")
    c.check(await lane.read(A_CAL_TIMEOUT) == 2048, "CAL_TIMEOUT reset value")
    c.check((await lane.read(A_STATUS)) & 0x7F == 0, "STATUS after reset")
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
async def latency(dut):
    c = Case("latency")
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


@cocotb.test()
async def train_cal(dut):
    c = Case("train_cal")
    lane = Lane(dut, 400)
    await lane.start()
    # the operating strobe: where the taps matter and the eye's height stays inside the VREF range
    s_train, n_best = train_strobe(lane)
    c.check(s_train is not None, "the model has a strobe code where the taps matter and the eye fits VREF")
    if s_train is None:
        c.write()
        return
    c.figures["train_strobe"] = s_train
    c.figures["model_eye_vref_codes_at_best"] = n_best
    await lane.write(A_STROBE, s_train)
    await lane.cycles(8)
    best = [lane.models[p].best_taps() for p in range(8)]     # trims at their reset value, as in training
    q0 = lane.scan_model(0)
    q0.set_codes(**lane.pin_codes(lane.codes, 0))
    c.figures["pin0_model_best_at_the_search_conditions"] = list(q0.best_taps())
    seen = {"trim_in_train": 0, "h1_in_cal": None, "fval": set()}

    def hook(ln):
        b_train = int(ln.dut.train_busy.value)
        vref, strobe, h1, h2, ts, tm, fsel, fval, cal_en = ln.codes
        if b_train and (ts or tm):
            seen["trim_in_train"] += 1
        if cal_en:
            seen["fval"].add(fval)
            if seen["h1_in_cal"] is None:
                seen["h1_in_cal"] = h1
            elif seen["h1_in_cal"] != h1:
                seen["h1_in_cal"] = -1
    lane.hooks.append(hook)
    await lane.write(A_CTRL, C_TRAIN)
    c.check(await lane.wait_status(S_TRAIN_DONE, 12000), "tap training ends within 12000 cycles")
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
        c.check(abs(h1 - best[p][0]) <= 1, f"pin {p}: h1 {h1} against the model's best {best[p][0]}")
        c.check(abs(h2 - best[p][1]) <= 1, f"pin {p}: h2 {h2} against the model's best {best[p][1]}")
    steps = lane.trim_steps_mv()
    step = max(steps)
    worst = 0.0
    for p in range(8):
        for k in range(4):
            t = await lane.read(A_TRIM + 4 * p + k)
            res = lanecheck.residual_mv(lane.models[p].offset_mv(k), t >> 5, t & 31, steps)
            worst = max(worst, abs(res))
            c.check(abs(res) <= step, f"pin {p} slicer {k}: offset {lane.models[p].offset_mv(k):.2f} mV, "
                                      f"trim {t:#x}, residual {res:.2f} mV against one step {step:.2f} mV")
    c.figures["worst_residual_mv"] = round(worst, 3)
    c.check(seen["trim_in_train"] == 0, f"trims at their reset value during training "
                                        f"({seen['trim_in_train']} cycles not)")
    trained = 0
    for p in range(8):
        trained |= h1_out[p] << (lane.h1_bits * p)
    c.check(seen["h1_in_cal"] == trained, "h1 at the trained codes throughout calibration")
    c.check(seen["fval"] == {0, 1}, "calibration forced both picks")
    c.write()


@cocotb.test()
async def cal_fail(dut):
    c = Case("cal_fail")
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
                res = lanecheck.residual_mv(lane.models[p].offset_mv(k), t >> 5, t & 31, steps)
                c.check(abs(res) <= step, f"pin {p} slicer {k}: residual {res:.2f} mV")
    c.write()


@cocotb.test()
async def scan(dut):
    c = Case("scan")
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
