"""The logic bench's arithmetic (tests/logic/logic_bench.py), kept apart so that it has tests of its own
(tests/logic/test_lanecheck.py): trim residuals, pass maps, strobe picks, the scan's comparison with the model's
map, the memo of the model's results and the run's first failed case."""
import json

import numpy as np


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


def residual_mv(offset_mv, sign, mag, steps_mv):
    """The slicer's offset left after its trim: offset + trim, the trim +mag steps (of the sign-1 step) with
    sign = 1 (it lowers the threshold, acting as a positive input) and -mag steps (of the sign-0 step) with
    sign = 0. steps_mv: (with sign 1, with sign 0)."""
    if sign not in (0, 1) or not (0 <= mag <= 31):
        raise ValueError(f"trim code sign {sign} magnitude {mag} out of range")
    up, down = steps_mv
    return float(offset_mv) + (mag * float(up) if sign else -mag * float(down))


def trim_code_of_mv(mv, steps_mv):
    """The continuous signed trim code whose trim is MV (mV; positive lowers the threshold, in steps of the sign-1
    step, negative raises it, in steps of the sign-0 step). steps_mv: (with sign 1, with sign 0)."""
    up, down = (float(x) for x in steps_mv)
    return float(mv) / up if mv >= 0 else float(mv) / down


def two_sign_code(offset_mv, tap_a_mv, tap_b_mv, steps_mv):
    """The signed trim code the two-sign calibration gives a noise-free slicer (rtl/offset_cal.sv,
    benches/offset.tcl): each pass's crossing is the continuous code where offset + trim - tap = 0 (tap_a with
    h1 sign 1, tap_b with sign 0), and the trim is the middle of the two crossings in codes, rounded (half away
    from zero); None when a crossing lies beyond +-31 (the calibration fails there)."""
    ca = trim_code_of_mv(tap_a_mv - offset_mv, steps_mv)
    cb = trim_code_of_mv(tap_b_mv - offset_mv, steps_mv)
    if abs(ca) > 31 or abs(cb) > 31:
        return None
    m = (ca + cb) / 2.0
    return int(np.sign(m) * np.floor(abs(m) + 0.5))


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
