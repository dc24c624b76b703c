"""The logic bench's arithmetic (tests/logic/logic_bench.py), kept apart so that it has tests of its own
(tests/logic/test_lanecheck.py): trim residuals, pass maps, strobe picks, the scan's comparison with the model's
map, the read FIFO's counting pattern, the memo of the model's results and the run's first failed case."""
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model.stateye import prbs7  # noqa: E402  (the project's PRBS7)


def trim_steps_mv(params, model=None):
    """The trim's steps in mV at the slicer input, (with sign 1, with sign 0), from the model's parameters
    (trim_step_mv: one number for both signs or a pair); no default: missing or garbled fails."""
    if model is not None and hasattr(model, "trim_step_mv") and callable(model.trim_step_mv):
        v = model.trim_step_mv()
    else:
        if "trim_step_mv" not in params:
            raise KeyError("the model's parameters give no trim step (trim_step_mv)")
        v = params["trim_step_mv"]
    pair = [v, v] if isinstance(v, (int, float)) else list(v)
    if len(pair) != 2:
        raise ValueError(f"trim step {v!r}: one number or a pair expected")
    out = tuple(float(x) for x in pair)
    if not all(x > 0.0 and np.isfinite(x) for x in out):
        raise ValueError(f"trim step {v!r} mV is not positive")
    return out


def trim_law(params, model=None):
    """The trim's law as the model has it, for residual_mv and trim_code_of_mv: the parameters' trim_bits,
    trim_step_mv and, where the set has them, trim_reach_mv and trim_step_at (the model's trim follows the step
    to trim_step_at values, then a straight line to the reach at full scale: model/frontend.py trim_shift_mv);
    a model with its own trim_step_mv() (the stand-in) gives a linear law of those steps. Missing or garbled
    fails (model.frontend.check)."""
    from model import frontend
    steps = trim_steps_mv(params, model)
    law = {"trim_bits": params.get("trim_bits", 5), "trim_step_mv": list(steps)}
    own = model is not None and hasattr(model, "trim_step_mv") and callable(model.trim_step_mv)
    if not own:
        for k in ("trim_reach_mv", "trim_step_at"):
            if k in params:
                law[k] = params[k]
    # the check of the whole set (the defaults for the rest; their own trim keys left out)
    full = {k: v for k, v in frontend.load().items() if k not in ("trim_reach_mv", "trim_step_at")}
    full.update(law)
    frontend.check(full)
    return law


def trim_shift_mv(steps_mv, side, mag):
    """The trim's change (mV, positive) at magnitude MAG on SIDE (0: sign 1, lowering; 1: sign 0, raising), for a
    pair of steps (linear) or a law (trim_law)."""
    if isinstance(steps_mv, dict):
        from model import frontend
        return frontend.trim_shift_mv(steps_mv, side, mag)
    return mag * float(steps_mv[side])


def residual_mv(offset_mv, sign, mag, steps_mv):
    """The slicer's offset left after its trim: offset + trim, the trim +mag steps (of the sign-1 step) with
    sign = 1 (it lowers the threshold, acting as a positive input) and -mag steps (of the sign-0 step) with
    sign = 0. steps_mv: (with sign 1, with sign 0), or a law (trim_law: the steps, then towards the reach)."""
    if sign not in (0, 1) or not (0 <= mag <= 31):
        raise ValueError(f"trim code sign {sign} magnitude {mag} out of range")
    return float(offset_mv) + (trim_shift_mv(steps_mv, 0, mag) if sign else -trim_shift_mv(steps_mv, 1, mag))


def trim_code_of_mv(mv, steps_mv):
    """The continuous signed trim code whose trim is MV (mV; positive lowers the threshold, in steps of the sign-1
    step, negative raises it, in steps of the sign-0 step). steps_mv: (with sign 1, with sign 0), or a law
    (trim_law: the inverse of its piecewise line)."""
    if isinstance(steps_mv, dict):
        from model import frontend
        return frontend.trim_value_of(steps_mv, 0, float(mv)) if mv >= 0 else -frontend.trim_value_of(steps_mv, 1, -float(mv))
    up, down = (float(x) for x in steps_mv)
    return float(mv) / up if mv >= 0 else float(mv) / down


def trim_reach_mv(steps_mv):
    """The trim's change at full scale (31) on the side that reaches least, mV: a pair of steps (linear) or a law."""
    return min(trim_shift_mv(steps_mv, 0, 31), trim_shift_mv(steps_mv, 1, 31))


def two_sign_code(offset_mv, tap_a_mv, tap_b_mv, steps_mv):
    """The signed trim code the two-sign calibration gives a noise-free slicer (rtl/offset_cal.sv,
    benches/offset.tcl): each pass's crossing is the continuous code where offset + trim - tap = 0 (tap_a with
    h1 sign 1, tap_b with sign 0), and the trim is the middle of the two crossings in codes, rounded (half away
    from zero); None when a crossing lies beyond +-31 (the calibration fails there)."""
    m = two_sign_midpoint(offset_mv, tap_a_mv, tap_b_mv, steps_mv)
    if m is None:
        return None
    return int(np.sign(m) * np.floor(abs(m) + 0.5))


def two_sign_midpoint(offset_mv, tap_a_mv, tap_b_mv, steps_mv):
    """The middle of a noise-free slicer's two crossings in codes, not rounded (two_sign_code rounds it); None
    when a crossing lies beyond +-31."""
    ca = trim_code_of_mv(tap_a_mv - offset_mv, steps_mv)
    cb = trim_code_of_mv(tap_b_mv - offset_mv, steps_mv)
    if abs(ca) > 31 or abs(cb) > 31:
        return None
    return (ca + cb) / 2.0


def rounding_margin(m):
    """How far the code M lies from the nearest rounding boundary (a half-integer), 0 to 0.5 codes."""
    if not np.isfinite(m):
        raise ValueError(f"code {m!r} is not finite")
    return abs((abs(float(m)) % 1.0) - 0.5)


def signed_code(sign, mag):
    """A trim code (sign, magnitude) as the signed value the calibration sweeps: +mag with sign 1, -mag with 0."""
    if sign not in (0, 1) or not (0 <= mag <= 31):
        raise ValueError(f"trim code sign {sign} magnitude {mag} out of range")
    return mag if sign else -mag


def pass_map(m):
    """Boolean [VREF code, strobe code] map of the points that pass, from the model's margin map (eye opening in
    mV: a point passes where it is above zero)."""
    a = np.asarray(m, dtype=float)
    if a.shape != (64, 64):
        raise ValueError(f"margin map of shape {a.shape}, expected (64, 64) VREF x strobe")
    if not np.all(np.isfinite(a)):
        raise ValueError("margin map holds NaN or inf")
    return a > 0.0


def _runs(row):
    """(start, length) of each run of True in a 1-D boolean array."""
    out = []
    i = 0
    n = len(row)
    while i < n:
        if row[i]:
            j = i
            while j < n and row[j]:
                j += 1
            out.append((i, j - i))
            i = j
        else:
            i += 1
    return out


def _middle_of_longest(row):
    runs = _runs(row)
    if not runs:
        return None
    start, length = max(runs, key=lambda r: (r[1], -r[0]))
    return start + (length - 1) // 2


def best_strobe(common, vref):
    """The strobe code in the middle of the longest run of passing strobe codes at VREF code vref."""
    s = _middle_of_longest(np.asarray(common, dtype=bool)[vref, :])
    if s is None:
        raise ValueError(f"no strobe code passes at VREF code {vref}")
    return s


def worst_strobe(common_fail, vref):
    """The strobe code in the middle of the longest run where every pin fails at VREF code vref, or None."""
    return _middle_of_longest(np.asarray(common_fail, dtype=bool)[vref, :])


def early_columns(pm, vref):
    """The strobe codes of the first half of each run of passing codes at VREF code vref (sampling early in the
    eye, where the next bit's cursor is largest)."""
    out = []
    for start, length in _runs(np.asarray(pm, dtype=bool)[vref, :]):
        out.extend(range(start, start + (length + 1) // 2))
    return out


def rows_to_map(rows):
    """The scan's rows (lo, hi, n for each strobe code: the window, the longest run of passing VREF codes, and
    the row's passing points) as a boolean [VREF, strobe] map of the windows, and the number of rows whose
    three numbers cannot be (n below the window's length, lo above hi, an empty row not at 63, 0)."""
    if len(rows) != 64:
        raise ValueError(f"{len(rows)} rows, expected 64")
    m = np.zeros((64, 64), dtype=bool)
    bad = 0
    for s, (lo, hi, n) in enumerate(rows):
        if n == 0:
            if (lo, hi) != (63, 0):
                bad += 1
            continue
        if not (0 <= lo <= hi <= 63) or n < hi - lo + 1 or n > 64:
            bad += 1
            continue
        m[lo:hi + 1, s] = True
    return m, bad


def compare_rows(rows, model, tol=2):
    """Points where the scan and the model's pass map differ, counting only those with no model edge within tol
    codes (in VREF and in strobe); and the scan's inconsistent rows."""
    logic, bad_rows = rows_to_map(rows)
    mod = np.asarray(model, dtype=bool)
    if mod.shape != (64, 64):
        raise ValueError(f"model map of shape {mod.shape}, expected (64, 64)")
    off = 0
    for v, s in zip(*np.nonzero(logic != mod)):
        nb = mod[max(0, v - tol):v + tol + 1, max(0, s - tol):s + tol + 1]
        if nb.all() or not nb.any():
            off += 1
    return off, bad_rows


def window_lengths(pm):
    """The length of the longest run of passing VREF codes in each strobe column of a [VREF, strobe] boolean map
    (the window the margin scan records, rtl/margin_scan.sv), 64 numbers."""
    a = np.asarray(pm, dtype=bool)
    if a.shape != (64, 64):
        raise ValueError(f"map of shape {a.shape}, expected (64, 64)")
    return [max([n for _, n in _runs(a[:, s])], default=0) for s in range(64)]


def row_lengths(rows):
    """The window lengths of the scan's rows (lo, hi, n): hi - lo + 1, or 0 for an empty row (n = 0)."""
    if len(rows) != 64:
        raise ValueError(f"{len(rows)} rows, expected 64")
    out = []
    for lo, hi, n in rows:
        if n == 0:
            out.append(0)
        elif 0 <= lo <= hi <= 63:
            out.append(hi - lo + 1)
        else:
            raise ValueError(f"row ({lo}, {hi}, {n}): lo above hi")
    return out


def best_window(lengths):
    """The scan's best row from the 64 window lengths, as rtl/margin_scan.sv defines it: the middle (rounded down)
    of the first run of consecutive rows whose window is the longest; (row, length), (0, 0) when every window is
    empty."""
    if len(lengths) != 64:
        raise ValueError(f"{len(lengths)} lengths, expected 64")
    best = max(lengths)
    if best <= 0:
        return 0, 0
    start = lengths.index(best)
    end = start
    while end + 1 < 64 and lengths[end + 1] == best:
        end += 1
    return (start + end) // 2, best


def _prbs7_words():
    """The lane's PRBS7 as the pins' models send it (model.stateye.prbs7 from state 0x7F, the generator
    model/pinmodel.py runs), bit m = 0 first: its 127 bits and the 8-bit word from each bit on."""
    seq = [int(x) for x in prbs7(127, 0x7F)]
    words = [sum(seq[(j + i) % 127] << i for i in range(8)) for j in range(127)]
    return seq, words


PRBS7_BITS, _PRBS7_WORD8 = _prbs7_words()


def prbs7_errors(word8, m):
    """Bits of the 8-bit word WORD8 (bit 0 the earliest) that differ from the lane's PRBS7 sent bits m .. m + 7."""
    if not isinstance(m, (int, np.integer)) or m < 0:
        raise ValueError(f"bit index {m!r}: a non-negative integer expected")
    if not 0 <= int(word8) <= 255:
        raise ValueError(f"word {word8!r} is not 8 bits")
    return (int(word8) ^ _PRBS7_WORD8[int(m) % 127]).bit_count()


def scan_point_errors(entries, settle):
    """The bit errors of the word that each point of the margin scan counts, from a record of the cycles as the
    pins' models saw them: ENTRIES, one a cycle in order, (VREF code, strobe code, [errors of the cycle's 16 bits
    for each of the 8 pins]), from before the sweep to after it. The sweep (rtl/margin_scan.sv) starts at the
    first cycle at VREF 0, strobe 0 and takes, for each strobe code s from 0 to 63, SETTLE + 1 cycles at VREF 0
    (only the last counts) and one at each VREF code 1 .. 63. Returns an int array [VREF, strobe, pin]; raises
    ValueError when the record does not hold that sequence of codes."""
    per_row = 64 + settle
    start = next((i for i, e in enumerate(entries) if e[0] == 0 and e[1] == 0), None)
    if start is None:
        raise ValueError("the record holds no cycle at VREF 0, strobe 0 (no sweep)")
    if len(entries) < start + 64 * per_row:
        raise ValueError(f"the record holds {len(entries) - start} cycles from the sweep's start, "
                         f"{64 * per_row} expected")
    out = np.zeros((64, 64, 8), dtype=int)
    for s in range(64):
        for j in range(per_row):
            v, s_got, errs = entries[start + s * per_row + j]
            want = (max(0, j - settle), s)
            if (v, s_got) != want:
                raise ValueError(f"cycle {j} of row {s} of the sweep at codes {(v, s_got)}, expected {want}")
            if j >= settle:
                if len(errs) != 8:
                    raise ValueError(f"{len(errs)} pins' errors in a cycle, expected 8")
                out[j - settle, s] = errs
    return out


def count_faults(words, first_low):
    """The faults in one pin's 16-bit words as read from its read FIFO while its deserialiser stand-in sends a
    counting pattern (benches/rxloop_top.sv: 8-bit word n = (first + n) mod 256, two words an entry, the earlier
    low): WORDS in read order, FIRST_LOW the low byte the first word must hold. A good word holds (high, low) =
    (low + 1, low) mod 256 and the next good word's low byte is 2 more. Returns a dict: words (read), first_ok (the
    first word is (FIRST_LOW + 1, FIRST_LOW)), repeated (a word whose low byte equals the last one's: read again),
    lost (entries skipped: a low byte 2k more than the last one's, k > 1, counts k - 1), garbled (a word whose two
    bytes do not follow each other, or a step that is odd or of 128 or more: a word that is no entry of the
    pattern). Raises ValueError on an empty list or a word that is not 16 bits."""
    words = [int(w) for w in words]
    if not words:
        raise ValueError("count_faults: no words")
    if any(not 0 <= w <= 0xFFFF for w in words):
        raise ValueError("count_faults: a word is not 16 bits")
    out = {"words": len(words), "first_ok": words[0] == ((((first_low + 1) & 255) << 8) | (first_low & 255)),
           "repeated": 0, "lost": 0, "garbled": 0}
    last = None
    for w in words:
        lo, hi = w & 255, w >> 8
        if hi != (lo + 1) & 255:
            out["garbled"] += 1
            continue
        if last is not None:
            d = (lo - last) % 256
            if d == 0:
                out["repeated"] += 1
            elif d % 2 or d >= 128:
                out["garbled"] += 1
            elif d > 2:
                out["lost"] += d // 2 - 1
        last = lo
    return out


def freeze(obj):
    """A hashable copy of OBJ for a memo's key, equal exactly when the contents are equal: dicts (keys sorted),
    lists and tuples (in order), numpy arrays (shape and values) and scalars (numbers, strings, None). Anything
    else raises TypeError: a key that cannot be read is no key."""
    if isinstance(obj, dict):
        return ("dict", tuple(sorted((str(k), freeze(v)) for k, v in obj.items())))
    if isinstance(obj, (list, tuple)):
        return ("seq", tuple(freeze(v) for v in obj))
    if isinstance(obj, np.ndarray):
        return ("nd", obj.shape, tuple(freeze(v) for v in obj.ravel().tolist()))
    if isinstance(obj, np.generic):
        return obj.item()
    if obj is None or isinstance(obj, (bool, int, float, str)):
        return obj
    raise TypeError(f"freeze: cannot key on a {type(obj).__name__}")


class Memo:
    """Results of pure functions of the model (margin maps, best taps), kept by their inputs: get(key, fn) returns
    fn() the first time a key is asked for and the kept result after (a copy, for arrays). The key must hold
    everything the result depends on (the pin, the parameter set, the codes, the offsets)."""

    def __init__(self):
        self._kept = {}
        self.hits = 0
        self.misses = 0

    def get(self, key, fn):
        k = freeze(key)
        if k in self._kept:
            self.hits += 1
        else:
            self.misses += 1
            self._kept[k] = fn()
        v = self._kept[k]
        return v.copy() if isinstance(v, np.ndarray) else v


def first_failed(lines):
    """The name of the first case that failed a check, from the run's lines of results (JSON, one a case, as
    logic_bench's Case.write gives them; lines of cases not run carry no count), or None. A line that is not such
    a result raises ValueError: the run's state cannot be judged from it."""
    for line in lines:
        if not line.strip():
            continue
        try:
            r = json.loads(line)
        except json.JSONDecodeError as e:
            raise ValueError(f"a line of results is not JSON: {line[:60]!r}") from e
        if not isinstance(r, dict) or not isinstance(r.get("case"), str):
            raise ValueError(f"a line of results names no case: {line[:60]!r}")
        if "not_run" in r:
            continue
        n = r.get("failed")
        if not isinstance(n, int) or isinstance(n, bool) or n < 0:
            raise ValueError(f"case {r['case']}: no count of failed checks")
        if n > 0:
            return r["case"]
    return None


# ---- the stretched axis (MODE.stretch: rtl/tap_train.sv, rtl/margin_scan.sv, rtl/rx_byte.sv) ----------------------
def stretch_u(vref, sign, s_lo):
    """The stretched code u (0..127) of a point driven at VREF code VREF with every trim's sign SIGN: VREF on the
    half of sign S_LO (u < 64), VREF + 64 on the other."""
    for name, v, top in (("vref", vref, 63), ("sign", sign, 1), ("s_lo", s_lo, 1)):
        if not isinstance(v, (int, np.integer)) or isinstance(v, bool) or not 0 <= int(v) <= top:
            raise ValueError(f"stretch_u: {name} must be 0..{top}, got {v!r}")
    return int(vref) + (0 if int(sign) == int(s_lo) else 64)


def stretch_point_map(map_lo, map_hi):
    """The [point, strobe] pass map of a stretched margin scan (point i is u = 2i) from the two [VREF, strobe] pass
    maps at the trims' common offset: MAP_LO at the sign S_LO (u < 64: point i at VREF 2i), MAP_HI at the other
    (point 32 + j at VREF 2j)."""
    lo = np.asarray(map_lo, dtype=bool)
    hi = np.asarray(map_hi, dtype=bool)
    if lo.shape != (64, 64) or hi.shape != (64, 64):
        raise ValueError(f"maps of shape {lo.shape} and {hi.shape}, expected (64, 64)")
    return np.concatenate([lo[0::2, :], hi[0::2, :]], axis=0)


def stretched_n(col_lo, col_hi):
    """A stretched sweep's passing points over u = 0..127 (N, 0..128) from the two pass columns over VREF (64 each)
    at the sign S_LO (u < 64) and at the other (u >= 64)."""
    a = np.asarray(col_lo, dtype=bool)
    b = np.asarray(col_hi, dtype=bool)
    if a.shape != (64,) or b.shape != (64,):
        raise ValueError(f"columns of shape {a.shape} and {b.shape}, expected (64,)")
    return int(a.sum() + b.sum())


def stretched_rows(rows):
    """A stretched scan's rows (lo, hi in u, n points, as SCAN_LOHI and SCAN_N give them) as rows on the point axis
    (lo / 2, hi / 2, n; an empty row, which reads (127, 0, 0), as (63, 0, 0)), for rows_to_map and compare_rows;
    and the number of rows that cannot be (an odd lo or hi, one beyond 0..126, lo above hi, n below the window's
    points or above 64, an empty row not at 127, 0), which are given as empty."""
    if len(rows) != 64:
        raise ValueError(f"{len(rows)} rows, expected 64")
    out, bad = [], 0
    for lo, hi, n in rows:
        if n == 0:
            bad += (lo, hi) != (127, 0)
            out.append((63, 0, 0))
        elif lo % 2 or hi % 2 or not 0 <= lo <= hi <= 126 or not (hi - lo) // 2 + 1 <= n <= 64:
            bad += 1
            out.append((63, 0, 0))
        else:
            out.append((lo // 2, hi // 2, n))
    return out, bad


def point_rows(passes):
    """The rows a margin scan records from its points' verdicts: PASSES a boolean [point, strobe] array (64 x 64;
    a point passes when the counted word of every masked pin is clean), each strobe row's (lo, hi, n) as
    rtl/margin_scan.sv keeps them: the longest run of passing points (the lowest of equal runs, as its strict
    'longer than' keeps the first), n the passing points; a row with none (63, 0, 0)."""
    a = np.asarray(passes)
    if a.shape != (64, 64) or a.dtype != bool:
        raise ValueError(f"point_rows: a boolean map of shape (64, 64) expected, got {a.dtype} {a.shape}")
    out = []
    for s in range(64):
        runs = _runs(a[:, s])
        if not runs:
            out.append((63, 0, 0))
            continue
        st, ln = max(runs, key=lambda r: (r[1], -r[0]))
        out.append((st, st + ln - 1, int(a[:, s].sum())))
    return out


def tap_rank(n, half):
    """Tap training's pick from N over the candidate codes (rtl/tap_train.sv's header): each code ranked by the
    mean of N over codes c - HALF .. c + HALF that exist (sum x 60 // codes, the engine's integer scale), the middle
    (first + last) // 2 of the longest run of consecutive codes at the highest rank, the lowest of equal runs."""
    n = [int(x) for x in n]
    if not n or any(x < 0 for x in n):
        raise ValueError("tap_rank: N must be a non-empty list of counts >= 0")
    if half not in (0, 1, 2):
        raise ValueError(f"tap_rank: half must be 0, 1 or 2, got {half!r}")
    last = len(n) - 1
    score = []
    for c in range(len(n)):
        a, b = max(0, c - half), min(last, c + half)
        score.append(sum(n[a:b + 1]) * 60 // (b - a + 1))
    top = max(score)
    runs = _runs(np.array([s == top for s in score]))
    start, length = max(runs, key=lambda r: (r[1], -r[0]))
    return start + (length - 1) // 2
