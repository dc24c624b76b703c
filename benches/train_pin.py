#!/usr/bin/env python3
"""The training entry for the lane: the byte's whole training sequence, as a user of the IP runs it, on rx_byte
(RTL, Icarus 13, cocotb 2.1.0) with eight PinModels (model/pinmodel.py) in the loop; the codes of one pin out.

    python3 benches/train_pin.py --params PARAMS.json --pin P --board-mm L --seed S --work DIR --out CODES.json

PARAMS: a model parameter set fitted at a corner (model/frontend.py checks it; its h1_bits and h2_bits give
rx_byte's H1_BITS and H2_BITS, its trim_bits must be the logic's 5); pin P's board length is replaced by L mm.
Pin p's model is seeded S + p. The sequence (every wait bounded by a cycle count; a wait that runs out fails):
  1. margin scan with the taps and trims at their reset value (0), pin P alone in SCAN_MASK, unstretched: the 64
     strobe rows, each row's window in VREF codes;
  2. the common trim offset: the same scan with pin P's four TRIM registers at (S_LO, M), then at (1 - S_LO, M),
     M = 31; the window's shifts S1 (up) and S0 (down) in VREF codes, each the median over the rows whose edge lies
     inside the range in both scans (measure_shifts; fewer than three rows, or a shift not positive, fails). Where
     a shift exceeds 32 codes (the two halves of the stretched axis would leave codes between them untested) M
     becomes M x 32 / the larger shift, rounded down (reduced_mag), and the two scans run again, at most twice
     (the trim's first steps are its largest, so a smaller M can still shift a code over); a shift still over 32
     fails. Then MODE.stretch = 1 and STRETCH = M: tap
     training and the margin scan sweep the stretched code u (rtl/regs.sv: u below 64 at the trims (S_LO, M), at
     or above 64 at (1 - S_LO, M), VREF u mod 64), which reaches both edges of an eye about 2 x S taller than the
     VREF range;
  3. the training strobe from a stretched scan at taps 0 (pick_half): the tallest row (hi - lo in u) among those
     whose rows within HALF codes either side all have a window and share an open level at least OPEN u codes
     tall, OPEN the specification's 50 mV of conditioned inner eye at the slicer inputs over the VREF code's step
     there (open_codes; at the one-word contour an eye crossing still passes 5 or so points, so a bare shared
     level does not see it: design notes). HALF = the horizontal
     margin, 7 sigma of the specification's 8 ps rms strobe jitter plus two of the strobe table's largest steps,
     plus (7.03 - 1.72) x 8 ps, the jitter's part of the distance from the 1e-12 contour to where a one-word scan
     point passes half the time, over the table's mean step, rounded up (rows_half). The VREF registers at the
     middle of that row's window, at offset 0 (centre_vref). Why: where the eye is tallest the taps matter most,
     and the eye is about 250 mV tall there against the VREF range's 175 mV (docs/attempts/training-eye-height.md);
  4. tap training there (CTRL.train_go, stretched: h1, the middle of the longest run of codes with the most
     passing u points; then h2, ranked by the mean over five neighbouring codes, with four words a point near the
     eye's edges: rtl/tap_train.sv's header), then, started by the logic itself at the end of training
     (MODE.cal_after_train = 1), the two-sign offset calibration with h2 at the trained code and each pin's h1 at
     min(trained, CAL_H1), the logic's clamp (rtl/offset_cal.sv; CAL_H1 at its reset value 10, the code at which
     the offset bench calibrates: each pass must reach the offset plus h1), the trained h1 on the outputs after it;
     the h1 driven on pin P during the calibration must be that one code; it must end with no time-out and none
     of pin P's slicers flagged;
  5. a stretched margin scan at the trained codes (pin P alone); then the read alignment: the DRAM sends its
     read-training pattern (PinModel's "pattern"; a controller would put the DRAM in that mode), and at every
     strobe code whose row has a window, with pin P's VREF at the middle of that window (at offset 0), the logic's
     check (CTRL.align_go, rtl/read_align.sv) tells whether pin P's words hold the burst at shift 0 (aligned),
     slipped by k UI, or no match, read from its registers (a code one UI off gives the same eye with every bit
     slipped by one UI, which the PRBS7 checker cannot see), recorded per code; the strobe register at the tallest
     row with the margin (pick_half, as in 3), pin P's VREF at the middle of its window; there the logic's check
     again, CTRL.slip_apply (each pin that matched adds its shift to its bit slip, SLIP_LO/HI: the logic sets it
     from its own finding), and a second check, which must read pin P aligned (else the training fails); the DRAM
     back to PRBS7;
  6. a PRBS7 check: relock, pin P locked, its error count cleared, then CHECK_WORDS words of 16 bits counted.
Writes CODES.json: {"pin", "board_mm", "h1", "h2", "h1_sign", "trim_sign": [4], "trim_mag": [4], "vref",
"strobe", "slip" (pin P's bit slip, 0..15: the UI by which the logic's gearbox re-aligns its words), "model_errors",
"model_bits", "trace": [...]}, pin P's codes as the logic's registers hold them at
the end, read over the register bus (h1_sign from STATUS[7]); trace: the steps (the scans' rows, in VREF codes
unstretched and in u stretched, the shifts and their scans, the tap search's passing u points per code of pin P
as the bench saw them, the trims, the alignment check's reading and VREF per strobe code with the slip set and
the reading after it, the PRBS check). Prints lines
without '=' saying what it did. Exits non-zero and writes no CODES.json on any failure (a wait run out, pin P
not locked or with errors, a calibration failure on pin P, a missing file, a parameter set PinModel rejects).
Every figure is a model figure (the RTL around the statistical model), not a transistor figure.
"""
import argparse
import json
import os
import resource
import shutil
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK_WORDS = 2000          # words of the final PRBS7 check (16 bits each: 32,000 bits)
LAT = 12                    # LOOP_LAT's reset value: cycles from a code change to its first word's error count

# register addresses (rtl/regs.sv)
A_CTRL, A_STATUS, A_STROBE, A_CAL_H1 = 0x01, 0x03, 0x07, 0x58
ALIGN_WAIT = 8              # cycles from a strobe or VREF write to the alignment check's start (it then waits LOOP_LAT)
A_CAL_FAIL_LO, A_CAL_FAIL_HI, A_SCAN_MASK, A_SCAN_SEL = 0x08, 0x09, 0x0A, 0x0B
A_SCAN_LOHI, A_SCAN_N, A_SCAN_BEST = 0x0C, 0x0D, 0x0E
A_VREF, A_H1, A_H2, A_TRIM, A_ERRCNT = 0x10, 0x18, 0x20, 0x28, 0x48
A_MODE, A_STRETCH = 0x02, 0x5A
M_STRETCH = 16              # MODE[4]: tap training and the margin scan on the stretched axis u (rtl/regs.sv)
S_LO = 1                    # the trim sign that moves a pin's window to higher VREF codes (u below 64)
MAG_FULL = 31               # the trim's full magnitude
SHIFT_MAX = 32              # the largest shift (VREF codes) at which u's two halves still meet
SHIFT_TRIES = 3             # measurements of the shifts: at MAG_FULL, then at most twice at a smaller magnitude
Q_WORD = 1.72               # Q of 0.69 / 16 = 4.3e-2: a one-word point (16 bits) passes half the time there
JITTER_PS = 8.0             # the specification's strobe jitter, rms (the estimate's assumption)
INNER_EYE_MV = 50.0         # the specification's conditioned inner eye at the slicer inputs (at least, mV)
VREF_STEP = 0.0045          # the VREF code's step, a fraction of VDDQ (model/pinmodel.py's conventions)
C_TRAIN, C_CAL, C_SCAN, C_RELOCK, C_ERRCLR = 1, 2, 4, 8, 16
S_CAL_DONE, S_CAL_TIMEOUT, S_TRAIN_DONE, S_SCAN_DONE = 1, 2, 4, 8


class TrainError(RuntimeError):
    pass


# ---- the command line ------------------------------------------------------------------------------------
def load_params(path, pin, board_mm):
    """The parameter set with pin P's board length replaced, checked by the model (TrainError otherwise)."""
    sys.path.insert(0, ROOT)
    from model import frontend
    if not os.path.isfile(path):
        raise TrainError(f"no parameter file {path}")
    try:
        with open(path) as fh:
            raw = json.load(fh)
    except (OSError, json.JSONDecodeError) as e:
        raise TrainError(f"the parameter file {path} cannot be read as JSON: {e}") from e
    if not isinstance(raw, dict) or not isinstance(raw.get("pin_board_mm"), list) or len(raw["pin_board_mm"]) != 8:
        raise TrainError(f"the parameter file {path} has no list of eight pin_board_mm")
    raw = dict(raw)
    raw["pin_board_mm"] = list(raw["pin_board_mm"])
    raw["pin_board_mm"][pin] = float(board_mm)
    try:
        p = frontend.check(raw)
    except frontend.ParamError as e:
        raise TrainError(f"the model rejects the parameter set: {e}") from e
    if p["trim_bits"] != 5:
        raise TrainError(f"trim_bits {p['trim_bits']}: the logic's trims are sign + 5 bits")
    return raw, p


def code_ranges(codes):
    """'0-15, 48-63' for a sorted list of codes."""
    out, i = [], 0
    while i < len(codes):
        j = i
        while j + 1 < len(codes) and codes[j + 1] == codes[j] + 1:
            j += 1
        out.append(f"{codes[i]}" if i == j else f"{codes[i]}-{codes[j]}")
        i = j + 1
    return ", ".join(out)


def q_of(ber):
    """Q such that the Gaussian tail beyond Q is BER."""
    from statistics import NormalDist
    return -NormalDist().inv_cdf(ber)


def rows_half(table_ps, ber, jitter_ps=JITTER_PS, q_count=Q_WORD):
    """The horizontal margin in strobe rows a side: 7 sigma (at BER, 7.03 at 1e-12) of the strobe jitter plus two
    of the delay line's largest steps, plus the jitter's part of the distance between the scan's pass contour (a
    one-word point: Q_WORD) and BER's, over the line's mean step, rounded up. TABLE_PS: the delay of each strobe
    code (ps, 64 codes, increasing), which a controller knows from its delay line."""
    if len(table_ps) != 64 or any(not b > a for a, b in zip(table_ps, table_ps[1:])):
        raise TrainError("the strobe table must hold 64 increasing delays")
    steps = [b - a for a, b in zip(table_ps, table_ps[1:])]
    margin = q_of(ber) * jitter_ps + 2 * max(steps)
    extra = (q_of(ber) - q_count) * jitter_ps
    mean = (table_ps[-1] - table_ps[0]) / 63.0
    return int(-(-(margin + extra) // mean)), margin, extra


def open_codes(params, inner_mv=INNER_EYE_MV):
    """The common window (u codes) that the rows within the margin must share: INNER_MV at the slicer inputs over
    the VREF code's step there, 1000 x gm_gain x VDDQ x VREF_STEP mV (the front end's gain on the pad's VREF
    step), rounded up. A gain or VDDQ not positive fails."""
    g, v = float(params.get("gm_gain", 0.0)), float(params.get("vddq_v", 0.0))
    if not (g > 0.0 and v > 0.0):
        raise TrainError(f"the parameter set's gm_gain {g} and vddq_v {v} must be positive")
    return int(-(-inner_mv // (1000.0 * g * v * VREF_STEP)))


def pick_half(rows, half, open_min=0):
    """The strobe code from a stretched scan's rows [lo, hi, n] (u codes): the tallest window (hi - lo) among the
    rows whose rows within HALF codes either side all exist (inside 0..63), all have a window and share an open
    level OPEN_MIN u codes tall or more (the smallest hi less the largest lo; 0: one level); the middle (rounded
    down) of the first run of the tallest. None when no row qualifies."""
    ok = [r[2] > 0 and r[1] >= r[0] for r in rows]
    hgt = [-1] * 64
    for c in range(half, 64 - half):
        nb = range(c - half, c + half + 1)
        if all(ok[j] for j in nb) and min(rows[j][1] for j in nb) - max(rows[j][0] for j in nb) >= open_min:
            hgt[c] = rows[c][1] - rows[c][0]
    top = max(hgt)
    if top < 0:
        return None
    first = hgt.index(top)
    last = first
    while last + 1 < 64 and hgt[last + 1] == top:
        last += 1
    return (first + last) // 2


def median_int(xs):
    xs = sorted(xs)
    return xs[len(xs) // 2]


def measure_shifts(rows0, rows_up, rows_dn, min_rows=3):
    """The common trim offset's window shifts in VREF codes, from an unstretched scan at offset 0 (ROWS0) and two
    at the offsets (ROWS_UP: sign S_LO, which moves the window up; ROWS_DN: the other sign), taps the same: S1, the
    median of (lo_up - lo0) over the rows whose lower edges lie strictly inside the range at both; S0, the
    median of (hi0 - hi_dn) over the rows whose upper edges do. A shift seen on fewer than MIN_ROWS rows, or not
    positive, fails."""
    def inside(r, k):
        return r[2] > 0 and 0 < r[k] < 63
    up = [ru[0] - r0[0] for r0, ru in zip(rows0, rows_up) if inside(r0, 0) and inside(ru, 0)]
    dn = [r0[1] - rd[1] for r0, rd in zip(rows0, rows_dn) if inside(r0, 1) and inside(rd, 1)]
    if len(up) < min_rows or len(dn) < min_rows:
        raise TrainError(f"the trim's shift seen on {len(up)} rows up and {len(dn)} down (at least {min_rows} each)")
    s1, s0 = median_int(up), median_int(dn)
    if s1 <= 0 or s0 <= 0:
        raise TrainError(f"the trim's shifts {s1} (sign {S_LO}) and {s0} (sign {1 - S_LO}) are not positive: "
                         f"the trim's sign or the scan is wrong")
    return s1, s0


def reduced_mag(mag, shift):
    """The smaller common trim magnitude to measure again when the larger window shift SHIFT (VREF codes) at
    magnitude MAG exceeds SHIFT_MAX: MAG x SHIFT_MAX / SHIFT, rounded down. The trim's first steps are its
    largest, so the shift falls slower than the magnitude and the smaller magnitude can still measure a code
    over (hence SHIFT_TRIES). A magnitude below 2, or a shift within SHIFT_MAX, fails."""
    if mag < 2 or shift <= SHIFT_MAX:
        raise TrainError(f"no smaller magnitude to try: magnitude {mag}, shift {shift} (at most {SHIFT_MAX})")
    return (mag * SHIFT_MAX) // shift


def to_vref(u, s1, s0):
    """The offset-0 VREF code of a stretched code u: u - S1 in u's lower half, u - 64 + S0 in its upper half."""
    return u - s1 if u < 64 else u - 64 + s0


def centre_vref(row, s1, s0):
    """The VREF code (0..63) at the middle of a stretched row's window, at offset 0."""
    v = (to_vref(row[0], s1, s0) + to_vref(row[1], s1, s0)) // 2
    return min(63, max(0, v))


def main(argv=None):
    ap = argparse.ArgumentParser(description="train one pin of the byte on the model (RTL + PinModel)")
    ap.add_argument("--params", required=True)
    ap.add_argument("--pin", type=int, required=True)
    ap.add_argument("--board-mm", type=float, required=True)
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    t_cpu = time.process_time()
    out = os.path.abspath(a.out)
    if os.path.exists(out):
        os.remove(out)              # no stale codes survive a failed run
    try:
        if not 0 <= a.pin <= 7:
            raise TrainError(f"pin {a.pin}: 0..7")
        raw, p = load_params(os.path.abspath(a.params), a.pin, a.board_mm)
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise TrainError(f"{tool} is not on PATH")
        try:
            import cocotb
            from cocotb_tools.runner import get_runner
        except ImportError as e:
            raise TrainError(f"cocotb is not installed: {e}") from e
        if cocotb.__version__ != "2.1.0":
            raise TrainError(f"cocotb {cocotb.__version__}, the bench is pinned to 2.1.0")
        work = os.path.abspath(a.work)
        os.makedirs(work, exist_ok=True)
        ppath = os.path.join(work, "params_pin.json")
        with open(ppath, "w") as fh:
            json.dump(raw, fh, indent=1)
        result = os.path.join(work, "result.json")
        if os.path.exists(result):
            os.remove(result)
        conf = os.path.join(work, "conf.json")
        with open(conf, "w") as fh:
            json.dump({"params": ppath, "pin": a.pin, "board_mm": a.board_mm, "seed": a.seed,
                       "result": result, "words": CHECK_WORDS}, fh)
        print(f"train_pin: pin {a.pin}, board {a.board_mm:g} mm, seed {a.seed}, parameters {a.params} "
              f"(corner {p.get('corner', 'not given')}, h1 {p['h1_bits']} bits, h2 {p['h2_bits']} bits)")
        # rtl/ under the bench's top (benches/rxloop_top.sv: rx_byte and the eight deser28's stand-in)
        sources = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                         if f.endswith(".sv")) + [os.path.join(ROOT, "benches", "rxloop_top.sv")]
        if not os.path.isfile(sources[-1]):
            raise TrainError(f"missing file {sources[-1]}")
        runner = get_runner("icarus")
        build = os.path.join(work, "sim_build")
        try:
            runner.build(sources=sources, hdl_toplevel="rxloop_top", build_dir=build,
                         parameters={"H1_BITS": p["h1_bits"], "H2_BITS": p["h2_bits"]}, timescale=("1ns", "1ps"),
                         always=True, log_file=os.path.join(work, "build.log"))
        except (SystemExit, Exception) as e:  # noqa: BLE001
            raise TrainError(f"the RTL did not build ({e}); see {os.path.join(work, 'build.log')}") from e
        xml = os.path.join(work, "results.xml")
        env = {"TRAIN_PIN_CONF": conf, "PYTHONPATH": os.pathsep.join([os.path.join(ROOT, "benches"), ROOT,
                                                                      os.environ.get("PYTHONPATH", "")])}
        try:
            runner.test(test_module="train_pin", hdl_toplevel="rxloop_top", build_dir=build, test_dir=work,
                        extra_env=env, seed=a.seed, results_xml=xml, log_file=os.path.join(work, "sim.log"),
                        timescale=("1ns", "1ps"))
        except (SystemExit, Exception) as e:  # noqa: BLE001
            raise TrainError(f"the simulation did not run to its end ({e}); see {os.path.join(work, 'sim.log')}") from e
        if not os.path.isfile(result):
            raise TrainError(f"the simulation wrote no result; see {os.path.join(work, 'sim.log')}")
        with open(result) as fh:
            res = json.load(fh)
        for line in res.get("log", []):
            print(f"train_pin: {line}")
        if not res.get("ok"):
            raise TrainError(f"the training failed: {res.get('why', 'no reason given')}")
        codes = res["codes"]
        with open(out, "w") as fh:
            json.dump(codes, fh, indent=1)
        kids = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = time.process_time() - t_cpu + kids.ru_utime + kids.ru_stime
        print(f"train_pin: pin {a.pin}: h1 {codes['h1']}, h2 {codes['h2']}, h1 sign {codes['h1_sign']}, trims "
              f"{[(s, m) for s, m in zip(codes['trim_sign'], codes['trim_mag'])]} (sign, magnitude), VREF "
              f"{codes['vref']}, strobe {codes['strobe']}; {codes['model_errors']} errors in {codes['model_bits']} "
              f"bits on the model")
        print(f"train_pin: wrote {out}; CPU time {cpu:.1f} s (this process and the simulator)")
        return 0
    except TrainError as e:
        print(f"train_pin: FAILED: {e}", file=sys.stderr)
        if os.path.exists(out):
            os.remove(out)
        return 1


# ---- the cocotb side (imported by the simulator with TRAIN_PIN_CONF set) --------------------------------
if os.environ.get("TRAIN_PIN_CONF"):
    import cocotb

    sys.path.insert(0, os.path.join(ROOT, "benches"))
    from rxloop import RxLoop

    class Lane(RxLoop):
        """rx_byte with eight PinModels in the loop (benches/rxloop.py, the logic bench's loop)."""

        def __init__(self, dut, conf):
            sys.path.insert(0, ROOT)
            from model.pinmodel import PinModel
            with open(conf["params"]) as fh:
                params = json.load(fh)
            super().__init__(dut, PinModel, params, int(conf["seed"]))

        async def wait_status(self, bits, max_cycles, what):
            n = await self.poll_status(bits, max_cycles, gap=4)
            if n is None:
                raise TrainError(f"{what}: not done within {max_cycles} cycles")
            return n

        async def strobe_to(self, code):
            """STROBE written and the strobe output stepped to it (rx_byte steps one code a cycle)."""
            if not await self.write_strobe(code):
                raise TrainError(f"the strobe output did not reach {code} within 80 cycles")

        async def set_trims(self, pin, sign, mag):
            for k in range(4):
                await self.write(A_TRIM + 4 * pin + k, (sign << 5) | mag)

        async def scan(self, pin, what):
            await self.write(A_SCAN_MASK, 1 << pin)
            await self.write(A_CTRL, C_SCAN)
            await self.wait_status(S_SCAN_DONE, 6000, what)
            rows = await self.scan_rows()
            b = await self.read(A_SCAN_BEST)
            return rows, b & 63, (b >> 8) & 127

    _params_cache = {}

    def params_of(conf):
        """The parameter set the bench runs on: its BER (the specification's contour) and its strobe table, the
        delay of each code, which a controller knows from its delay line (strobe_sample_ps, the model bench's
        table; a set without one, such as model/params_default.json, gives the straight line of strobe_t0_ps
        and strobe_step_ps that the model then uses)."""
        if "p" not in _params_cache:
            with open(conf["params"]) as fh:
                p = json.load(fh)
            if "strobe_sample_ps" not in p:
                if "strobe_step_ps" not in p:
                    raise TrainError("the parameter set has no strobe table and no strobe_step_ps")
                p = dict(p, strobe_sample_ps=[float(p.get("strobe_t0_ps", 0.0)) + c * float(p["strobe_step_ps"])
                                              for c in range(64)])
            if "ber" not in p:
                raise TrainError("the parameter set has no ber")
            _params_cache["p"] = p
        return _params_cache["p"]

    def inside_run(rows):
        """(first, last) strobe codes of the longest run of consecutive codes whose window has both edges inside
        the VREF range (0 < lo, hi < 63, n > 0; the first such run on a tie), or None."""
        best, i = None, 0
        inside = [r[2] > 0 and r[0] > 0 and r[1] < 63 for r in rows]
        while i < 64:
            if inside[i]:
                j = i
                while j + 1 < 64 and inside[j + 1]:
                    j += 1
                if best is None or j - i > best[1] - best[0]:
                    best = (i, j)
                i = j + 1
            else:
                i += 1
        return best

    @cocotb.test()
    async def train(dut):
        with open(os.environ["TRAIN_PIN_CONF"]) as fh:
            conf = json.load(fh)
        pin = int(conf["pin"])
        log, trace = [], []
        res = {"ok": False, "log": log}
        try:
            lane = Lane(dut, conf)
            await lane.start()
            # 1. the first scan, taps and trims at their reset value, unstretched
            rows1, best1, n1 = await lane.scan(pin, "the first margin scan")
            if n1 == 0:
                raise TrainError(f"the first margin scan found no passing point on pin {pin}")
            log.append(f"first margin scan (taps 0, trims 0, unstretched): best row {best1} (window of {n1} VREF codes)")
            trace.append({"step": "scan_taps0", "rows": rows1, "best_row": best1})
            # 2. the common trim offset's shifts: the same scan with pin P's four trims at (S_LO, M), then at
            # (1 - S_LO, M); M the full magnitude unless a shift exceeds SHIFT_MAX, then smaller and measured again
            mag = MAG_FULL
            for attempt in range(SHIFT_TRIES):
                await lane.set_trims(pin, S_LO, mag)
                rows_up, _, _ = await lane.scan(pin, "the scan at the upward trim offset")
                await lane.set_trims(pin, 1 - S_LO, mag)
                rows_dn, _, _ = await lane.scan(pin, "the scan at the downward trim offset")
                await lane.set_trims(pin, 0, 0)
                s1, s0 = measure_shifts(rows1, rows_up, rows_dn)
                log.append(f"trim offset {mag}: the window moves {s1} VREF codes up (sign {S_LO}) and {s0} down")
                if max(s1, s0) <= SHIFT_MAX or attempt == SHIFT_TRIES - 1:
                    break
                mag = reduced_mag(mag, max(s1, s0))
            if max(s1, s0) > SHIFT_MAX:
                raise TrainError(f"the trim's shifts {s1}, {s0} exceed {SHIFT_MAX} codes at magnitude {mag}")
            trace.append({"step": "shifts", "mag": mag, "s1": s1, "s0": s0, "rows_up": rows_up, "rows_dn": rows_dn})
            # the stretched axis from here on: MODE.stretch, STRETCH = mag
            mode = await lane.read(A_MODE)
            await lane.write(A_MODE, mode | M_STRETCH)
            await lane.write(A_STRETCH, mag)
            half, margin_ps, extra_ps = rows_half(params_of(conf)["strobe_sample_ps"], params_of(conf)["ber"])
            open_min = open_codes(params_of(conf))
            # 2b. the stretched scan at taps 0: the training strobe, the tallest row with the margin
            rows1s, _, n1s = await lane.scan(pin, "the stretched margin scan at taps 0")
            s_train = pick_half(rows1s, half, open_min)
            if s_train is None:
                raise TrainError(f"no row of the stretched scan at taps 0 keeps +-{half} rows of common window "
                                 f"{open_min} u codes tall")
            v_c = centre_vref(rows1s[s_train], s1, s0)
            log.append(f"stretched margin scan (taps 0, trim offset {mag}): training strobe {s_train}, the tallest row "
                       f"({rows1s[s_train][1] - rows1s[s_train][0]} u codes, u {rows1s[s_train][0]} to "
                       f"{rows1s[s_train][1]}) whose +-{half} rows share a window of {open_min} u codes or more "
                       f"({margin_ps:.1f} ps + {extra_ps:.1f} ps for the one-word points' contour); VREF {v_c}")
            trace.append({"step": "scan_taps0_stretched", "rows": rows1s, "half": half, "open_min": open_min,
                          "margin_ps": margin_ps,
                          "extra_ps": extra_ps, "train_strobe": s_train, "vref": v_c})
            await lane.strobe_to(s_train)
            for p in range(8):
                await lane.write(A_VREF + p, v_c)
            await lane.cycles(8)
            # 3. tap training, then the two-sign calibration; the search as the bench sees it on pin P
            seen = []

            def hook(ln):
                pc = ln.pin_codes(ln.codes, pin)
                e = (int(ln.rx.errw.value) >> (5 * pin)) & 31
                # the point as the stretched code u: the VREF code, plus 64 at the downward trim offset
                u = pc["vref"] + (64 if pc["trim_mag"][0] and pc["trim_sign"][0] != S_LO else 0)
                seen.append((int(ln.rx.u_train.tap.value), int(ln.rx.u_train.drive_vref.value), pc["h1"],
                             pc["h2"], u, e, pc["cal_en"], pc["h1_sign"]))
            lane.hooks.append(hook)
            # the logic's own order at its reset values: tap training, then (MODE.cal_after_train = 1) the
            # calibration with h1 clamped to CAL_H1 by the logic
            cal_h1 = await lane.read(A_CAL_H1)
            await lane.write(A_CTRL, C_TRAIN)
            # the search's worst case on the stretched axis: h1 64 x 128 cycles, h2 4 x 64 x 128 should its edge
            # zones cover every point, and the waits (about 42,000; rtl/tap_train.sv's header)
            t_train = await lane.wait_status(S_TRAIN_DONE, 48000, "tap training")
            t_cal = await lane.wait_status(S_CAL_DONE, 8000, "the offset calibration after training")
            lane.hooks.remove(hook)
            h1_cal_seen = sorted({x[2] for x in seen if x[6]})
            st = await lane.read(A_STATUS)
            fail = (await lane.read(A_CAL_FAIL_LO)) | ((await lane.read(A_CAL_FAIL_HI)) << 16)
            if st & S_CAL_TIMEOUT or (fail >> (4 * pin)) & 15:
                raise TrainError(f"the offset calibration failed (time-out {bool(st & S_CAL_TIMEOUT)}, slicers "
                                 f"flagged {fail:#010x}): a crossing beyond the trim's range at the calibration's h1")
            if fail:
                log.append(f"note: the calibration flagged slicers of other pins ({fail:#010x})")
            # the search's passing points (stretched codes u) per code: the word lat - 1 loop cycles after its codes
            # (each point once: the driver holds the last point while the recorder catches up; where the h2
            # search takes four words a point near the eye's edges this keeps the point's last word, so a point
            # that the logic failed on an earlier word may show here as passed: a trace, not the logic's count)
            points = {}
            for i in range(len(seen) - (LAT - 1)):
                tap, drv, h1c, h2c, vr, _, _, _ = seen[i]
                if drv:
                    points[(tap, h2c if tap else h1c, vr)] = int(seen[i + LAT - 1][5] == 0)
            npass = {"h1": {}, "h2": {}}
            for (tap, code, vr), ok in points.items():
                d = npass["h2" if tap else "h1"]
                d[code] = d.get(code, 0) + ok
            h1 = await lane.read(A_H1 + pin)
            h2 = await lane.read(A_H2 + pin)
            if h1_cal_seen != [min(h1, cal_h1)]:
                raise TrainError(f"pin {pin}'s h1 during the calibration was {h1_cal_seen}, not min(trained {h1}, "
                                 f"CAL_H1 {cal_h1})")
            trims = [await lane.read(A_TRIM + 4 * pin + k) for k in range(4)]
            cal_signs = sorted({(x[7]) for x in seen if x[6]})
            log.append(f"tap training at strobe {s_train}: h1 {h1}, h2 {h2} ({t_train} cycles); two-sign offset "
                       f"calibration after it with h1 at {h1_cal_seen[0]} (CAL_H1 {cal_h1}; {t_cal} cycles, h1 signs driven {cal_signs}): trims "
                       f"{[(t >> 5, t & 31) for t in trims]} (sign, magnitude)")
            trace.append({"step": "taps", "strobe": s_train, "h1": h1, "h2": h2,
                          "h1_search": sorted([c, n] for c, n in npass["h1"].items()),
                          "h2_search": sorted([c, n] for c, n in npass["h2"].items())})
            trace.append({"step": "offset_cal", "h1": h1, "h1_cal": h1_cal_seen[0], "cal_h1_reg": cal_h1, "trim_sign": [t >> 5 for t in trims],
                          "trim_mag": [t & 31 for t in trims], "h1_signs_driven": cal_signs})
            # 4. the second scan at the trained codes, stretched
            rows2, scan_best2, n2 = await lane.scan(pin, "the second margin scan")
            if n2 == 0:
                raise TrainError(f"the second margin scan found no passing point on pin {pin}")
            # the read alignment: the DRAM sends its read-training pattern; at each strobe code with a window,
            # pin P's VREF at the window's middle (at offset 0), the logic's check
            lane.set_sources("pattern")
            reading, aligned, vrefs = [], [], []
            for sc in range(64):
                lo, hi, n = rows2[sc]
                if n == 0:
                    reading.append(None)
                    vrefs.append(None)
                    continue
                await lane.strobe_to(sc)
                vrefs.append(centre_vref(rows2[sc], s1, s0))
                await lane.write(A_VREF + pin, vrefs[-1])
                await lane.cycles(ALIGN_WAIT)
                r = await lane.read_alignment()
                if r is None:
                    raise TrainError(f"the read-alignment check at strobe {sc} did not end within 400 cycles")
                ok, match, shifts = r
                if (ok >> pin) & 1:
                    aligned.append(sc)
                reading.append(shifts[pin] if (match >> pin) & 1 else -1)
            slipped = {}
            for sc, k in enumerate(reading):
                if k is not None and k > 0:
                    slipped.setdefault(k, []).append(sc)
            nomatch = [sc for sc, k in enumerate(reading) if k == -1]
            log.append(f"read alignment (the logic's check, the DRAM's training pattern): pin {pin} aligned at strobe "
                       f"codes {code_ranges(aligned) or 'none'}; "
                       + "; ".join(f"slipped by {k} at {code_ranges(v)}" for k, v in sorted(slipped.items()))
                       + (f"; no match at {code_ranges(nomatch)}" if nomatch else "")
                       + "; codes with no window not checked")
            # the final strobe: the tallest row with the margin, as the training strobe (the bit slip re-aligns
            # the words at any code with a window)
            best2 = pick_half(rows2, half, open_min)
            if best2 is None:
                raise TrainError(f"no row of the second scan keeps +-{half} rows of common window {open_min} u codes "
                                 f"tall")
            if best2 != scan_best2:
                log.append(f"the scan's own best row is {scan_best2} (its longest window); the strobe taken is "
                           f"{best2}, the tallest row with the margin")
            lo, hi, _ = rows2[best2]
            v_f = centre_vref(rows2[best2], s1, s0)
            await lane.strobe_to(best2)
            await lane.write(A_VREF + pin, v_f)
            log.append(f"second margin scan (trained codes, stretched): strobe {best2}, its window {hi - lo} u codes "
                       f"(u {lo} to {hi}); VREF {v_f}")
            trace.append({"step": "scan_trained", "rows": rows2, "best_row": best2, "strobe": best2, "vref": v_f,
                          "half": half, "open_min": open_min, "s1": s1, "s0": s0})
            # the bit slip at the final codes, from the logic's own check (CTRL.slip_apply), and a second check
            await lane.cycles(ALIGN_WAIT)
            r = await lane.read_alignment()
            if r is None:
                raise TrainError(f"the read-alignment check at the final strobe {best2} did not end within 400 cycles")
            ok, match, shifts = r
            if not (match >> pin) & 1:
                raise TrainError(f"the read-alignment check finds no pattern on pin {pin} at the final strobe {best2}")
            k_found = shifts[pin]
            slips = await lane.apply_slip(ALIGN_WAIT)
            r = await lane.read_alignment()
            if r is None:
                raise TrainError(f"the second read-alignment check at strobe {best2} did not end within 400 cycles")
            ok2, match2, shifts2 = r
            if not (ok2 >> pin) & 1:
                raise TrainError(f"pin {pin} is not aligned after its bit slip {slips[pin]} at strobe {best2} (matched "
                                 f"{(match2 >> pin) & 1}, shift {shifts2[pin]})")
            log.append(f"bit slip at strobe {best2}: the logic's check read pin {pin} slipped by {k_found}; slip_apply "
                       f"set its slip to {slips[pin]}; a second check reads it aligned")
            trace.append({"step": "read_align", "shift": reading, "vref": vrefs, "aligned": aligned, "final_strobe": best2,
                          "final_shift": k_found, "slip": slips[pin], "after_slip_shift": shifts2[pin]})
            lane.set_sources("prbs7")
            # 5. the PRBS7 check (its words at the checker, LAT cycles on, before the relock)
            await lane.cycles(LAT + 4)
            await lane.write(A_CTRL, C_RELOCK)
            start = lane.cycle
            while not ((await lane.read(A_STATUS)) >> (8 + pin)) & 1:
                if lane.cycle - start > 400:
                    raise TrainError(f"pin {pin} did not lock within 400 cycles at the final codes")
            await lane.cycles(16)
            await lane.write(A_CTRL, C_ERRCLR)
            c0 = lane.cycle
            await lane.cycles(int(conf["words"]))
            errors = await lane.read(A_ERRCNT + pin)
            words = lane.cycle - c0 - 2          # the clear lands a cycle after its write, the read samples one before
            st = await lane.read(A_STATUS)
            locked = (st >> (8 + pin)) & 1
            bits = 16 * words
            log.append(f"PRBS7 check at the final codes: pin {pin} {'locked' if locked else 'NOT locked'}, {errors} "
                       f"errors in {bits} bits ({words} words of 16) on the model")
            trace.append({"step": "prbs", "locked": locked, "errors": errors, "bits": bits})
            if not locked or errors:
                raise TrainError(f"pin {pin}: locked {locked}, {errors} errors in {bits} bits")
            strobe = await lane.read(A_STROBE)
            vref = await lane.read(A_VREF + pin)
            slip_end = (await lane.read_slips())[pin]
            h1s = (await lane.read(A_STATUS) >> 7) & 1
            res["codes"] = {"pin": pin, "board_mm": float(conf["board_mm"]), "h1": h1, "h2": h2, "h1_sign": h1s,
                            "trim_sign": [t >> 5 for t in trims], "trim_mag": [t & 31 for t in trims],
                            "vref": vref, "strobe": strobe, "slip": slip_end, "model_errors": errors,
                            "model_bits": bits,
                            "trace": trace}
            res["ok"] = True
        except TrainError as e:
            res["why"] = str(e)
        with open(conf["result"], "w") as fh:
            json.dump(res, fh)


if __name__ == "__main__":
    sys.exit(main())
