"""Own tests of the logic bench's arithmetic (tests/logic/lanecheck.py), with known answers.
    python3 tests/logic/test_lanecheck.py      prints "N passed, N failed", exits 1 on a failure"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanecheck as lc  # noqa: E402

passed = 0
failed = 0


def check(name, fn, expected=None, raises=None):
    global passed, failed
    try:
        got = fn()
    except Exception as e:  # noqa: BLE001
        ok = raises is not None and isinstance(e, raises)
        detail = f"raised {type(e).__name__}: {e}"
    else:
        ok = raises is None and (np.array_equal(got, expected) if isinstance(expected, np.ndarray)
                                 else got == expected)
        detail = f"got {got!r}, expected {expected!r}" if raises is None else "did not raise"
    if ok:
        passed += 1
        print(f"ok   {name}")
    else:
        failed += 1
        print(f"FAIL {name}: {detail}")


# residual: sign 1 adds its step, sign 0 subtracts its own
check("residual, sign 1 adds", lambda: lc.residual_mv(-10.0, 1, 7, (1.5, 1.0)), 0.5)
check("residual, sign 0 subtracts", lambda: lc.residual_mv(10.0, 0, 7, (1.0, 1.5)), -0.5)
check("residual, the steps not swapped", lambda: lc.residual_mv(0.0, 1, 4, (2.0, 3.0)), 8.0)
check("residual, step counts once (a factor of 2 fails)", lambda: lc.residual_mv(0.0, 0, 4, (2.0, 3.0)), -12.0)
check("residual, magnitude 32 out of range", lambda: lc.residual_mv(0.0, 1, 32, (1.0, 1.0)), raises=ValueError)
# the two-sign calibration's code: crossings in codes, their middle
check("trim code of +6 mV at 2 mV (sign 1)", lambda: lc.trim_code_of_mv(6.0, (2.0, 3.0)), 3.0)
check("trim code of -6 mV at 3 mV (sign 0)", lambda: lc.trim_code_of_mv(-6.0, (2.0, 3.0)), -2.0)
check("two-sign code, symmetric steps: h1 cancels, the offset stays (-5 mV at 1 mV: +5)",
      lambda: lc.two_sign_code(-5.0, 20.0, -20.0, (1.0, 1.0)), 5)
check("two-sign code, the sign of the offset not swapped (+5 mV: -5)",
      lambda: lc.two_sign_code(5.0, 20.0, -20.0, (1.0, 1.0)), -5)
check("two-sign code, crossings +12.5 and -7.5 codes give +3 (2.5 rounded away from zero)",
      lambda: lc.two_sign_code(0.0, 25.0, -15.0, (2.0, 2.0)), 3)
check("two-sign code, crossings +12.5 and -5.0 codes (steps 2 and 3) give +4",
      lambda: lc.two_sign_code(0.0, 25.0, -15.0, (2.0, 3.0)), 4)
check("two-sign code, a crossing beyond 31 codes: None", lambda: lc.two_sign_code(0.0, 70.0, -10.0, (2.0, 2.0)), None)
check("signed code", lambda: (lc.signed_code(1, 7), lc.signed_code(0, 7), lc.signed_code(0, 0)), (7, -7, 0))
check("signed code, magnitude 32 fails", lambda: lc.signed_code(1, 32), raises=ValueError)
check("trim steps from a pair", lambda: lc.trim_steps_mv({"trim_step_mv": [1.93, 1.79]}), (1.93, 1.79))
check("trim steps from one number", lambda: lc.trim_steps_mv({"trim_step_mv": 1.25}), (1.25, 1.25))
check("trim step missing fails", lambda: lc.trim_steps_mv({"h1_bits": 5}), raises=KeyError)
check("trim step garbled fails", lambda: lc.trim_steps_mv({"trim_step_mv": float("nan")}), raises=ValueError)
check("trim step negative fails", lambda: lc.trim_steps_mv({"trim_step_mv": [1.0, -1.0]}), raises=ValueError)
check("trim step of three fails", lambda: lc.trim_steps_mv({"trim_step_mv": [1.0, 1.0, 1.0]}), raises=ValueError)

# pass map
m = np.full((64, 64), -1.0)
m[20:40, 10:30] = 3.0
check("pass map: opening above zero passes", lambda: int(lc.pass_map(m).sum()), 400)
check("pass map: zero opening fails", lambda: bool(lc.pass_map(np.zeros((64, 64))).any()), False)
check("pass map: wrong shape fails", lambda: lc.pass_map(np.zeros((64, 63))), raises=ValueError)
bad = m.copy(); bad[3, 3] = np.nan
check("pass map: NaN fails", lambda: lc.pass_map(bad), raises=ValueError)

# strobe picks: the longest run wins in either order
pm = np.zeros((64, 64), dtype=bool)
pm[31, 2:6] = True          # run of 4
pm[31, 40:50] = True        # run of 10
check("best strobe: longer run second", lambda: lc.best_strobe(pm, 31), 44)
pm2 = np.zeros((64, 64), dtype=bool)
pm2[31, 2:12] = True
pm2[31, 40:44] = True
check("best strobe: longer run first", lambda: lc.best_strobe(pm2, 31), 6)
check("best strobe: none passes fails", lambda: lc.best_strobe(np.zeros((64, 64), bool), 31), raises=ValueError)
check("early columns: first half of each run", lambda: lc.early_columns(pm, 31), [2, 3, 40, 41, 42, 43, 44])
check("worst strobe: none fails gives None", lambda: lc.worst_strobe(np.zeros((64, 64), bool), 31), None)

# scan rows against a model map
model = np.zeros((64, 64), dtype=bool)
model[20:40, 10:30] = True
rows = [(20, 39, 20) if 10 <= s < 30 else (63, 0, 0) for s in range(64)]
check("scan equal to the model", lambda: lc.compare_rows(rows, model), (0, 0))
rows1 = [(21, 40, 20) if 10 <= s < 30 else (63, 0, 0) for s in range(64)]
check("scan one code off, within tolerance", lambda: lc.compare_rows(rows1, model, tol=2), (0, 0))
rows4 = [(24, 43, 20) if 10 <= s < 30 else (63, 0, 0) for s in range(64)]
check("scan four codes off, beyond tolerance", lambda: lc.compare_rows(rows4, model, tol=2)[0] > 0, True)
rows_s = [(20, 39, 20) if 14 <= s < 34 else (63, 0, 0) for s in range(64)]
check("scan four strobe codes off, beyond tolerance", lambda: lc.compare_rows(rows_s, model, tol=2)[0] > 0, True)
rows_bad = list(rows); rows_bad[15] = (20, 39, 7)
check("inconsistent row counted", lambda: lc.compare_rows(rows_bad, model)[1], 1)
rows_holes = list(rows); rows_holes[15] = (20, 39, 23)
check("a row with passes outside its window is consistent", lambda: lc.compare_rows(rows_holes, model), (0, 0))
rows_bad2 = list(rows); rows_bad2[0] = (0, 0, 0)
check("empty row with lo, hi not at 63, 0 counted", lambda: lc.compare_rows(rows_bad2, model)[1], 1)
check("too few rows fails", lambda: lc.compare_rows(rows[:63], model), raises=ValueError)

# the memo of the model's pure results: one call a key, the key by content
calls = []
memo = lc.Memo()
def _f(x):
    calls.append(x)
    return np.array([x, 2 * x])
check("memo: first call computes", lambda: memo.get({"pin": 1, "codes": [3, 4]}, lambda: _f(1)).tolist(), [1, 2])
check("memo: same content, keys in another order, no new call",
      lambda: (memo.get({"codes": [3, 4], "pin": 1}, lambda: _f(99)).tolist(), len(calls)), ([1, 2], 1))
check("memo: unequal codes in one order", lambda: memo.get({"pin": 1, "codes": [4, 3]}, lambda: _f(5)).tolist(), [5, 10])
check("memo: and in the other", lambda: memo.get({"pin": 1, "codes": [3, 4]}, lambda: _f(7)).tolist(), [1, 2])
check("memo: another pin is another key", lambda: memo.get({"pin": 2, "codes": [3, 4]}, lambda: _f(3)).tolist(), [3, 6])
check("memo: calls and hits counted", lambda: (len(calls), memo.misses, memo.hits), (3, 3, 2))
def _mutate():
    a = memo.get({"pin": 1, "codes": [3, 4]}, lambda: _f(0))
    a[0] = 1000
    return memo.get({"pin": 1, "codes": [3, 4]}, lambda: _f(0)).tolist()
check("memo: a returned array is a copy (changing it changes no kept result)", _mutate, [1, 2])
check("memo: a float offset that differs in the last digit is another key",
      lambda: lc.freeze([1.0, 0.1 + 0.2]) == lc.freeze([1.0, 0.3]), False)
check("memo: arrays by shape and values", lambda: lc.freeze(np.zeros((2, 3))) == lc.freeze(np.zeros((3, 2))), False)
check("memo: numpy and Python numbers alike", lambda: lc.freeze([np.int64(3), np.float64(0.5)]) == lc.freeze([3, 0.5]), True)
check("memo: a key that cannot be read fails", lambda: memo.get({"model": object()}, lambda: 1), raises=TypeError)

# the first failed case of a run's results (a failed case ends the run)
ok_line = '{"case": "regs", "checks": 132, "failed": 0, "notes": [], "figures": {}}'
bad_line = '{"case": "cal_fail", "checks": 36, "failed": 4, "notes": ["x"], "figures": {}}'
bad2_line = '{"case": "latency", "checks": 4, "failed": 1, "notes": ["y"], "figures": {}}'
skip_line = '{"case": "prbs", "not_run": "case cal_fail failed"}'
check("first failed: none failed", lambda: lc.first_failed([ok_line, ""]), None)
check("first failed: the failed case", lambda: lc.first_failed([ok_line, bad_line, skip_line]), "cal_fail")
check("first failed: two failed, in one order", lambda: lc.first_failed([bad_line, bad2_line]), "cal_fail")
check("first failed: and in the other", lambda: lc.first_failed([bad2_line, bad_line]), "latency")
check("first failed: no lines", lambda: lc.first_failed([]), None)
check("first failed: a garbled line fails", lambda: lc.first_failed([ok_line, '{"case": "x", "fail']), raises=ValueError)
check("first failed: a line with no count fails", lambda: lc.first_failed(['{"case": "x", "checks": 3}']), raises=ValueError)
check("first failed: a line naming no case fails", lambda: lc.first_failed(['{"failed": 0}']), raises=ValueError)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
