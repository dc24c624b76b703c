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
# the trim's law (trim_law): the steps to 8 values, then a straight line to the reach at 31
LAW = {"trim_bits": 5, "trim_step_mv": [3.0, 2.0], "trim_reach_mv": [60.0, 50.0], "trim_step_at": 8}
check("law: residual at sign 1, 8 values, 8 x 3.0", lambda: round(lc.residual_mv(0.0, 1, 8, LAW), 9), 24.0)
check("law: residual at sign 1, 31 values, the reach 60", lambda: round(lc.residual_mv(0.0, 1, 31, LAW), 9), 60.0)
check("law: residual at sign 0, 20 values, -(16 + 12 x 34 / 23)", lambda: round(lc.residual_mv(0.0, 0, 20, LAW), 9),
      round(-(16.0 + 12 * 34.0 / 23), 9))
check("law: the code of +42.78 mV is 20 (the inverse)", lambda: round(lc.trim_code_of_mv(24.0 + 12 * 36.0 / 23, LAW), 9), 20.0)
check("law: the code of -10 mV is -5 (below the knee, the sign-0 step)", lambda: round(lc.trim_code_of_mv(-10.0, LAW), 9), -5.0)
# crossings at 8 + 26 x 23 / 36 = 24.611 and -(8 + 4 x 23 / 34) = -10.706: the middle 6.953, code 7
# (the steps taken as linear would give 50 / 3 = 16.67 and -10: code 3)
check("law: the two-sign code where both crossings lie in the bent part: offset 0, taps 50 and -20 mV",
      lambda: lc.two_sign_code(0.0, 50.0, -20.0, LAW), 7)
check("law: and with the steps alone (linear), code 3", lambda: lc.two_sign_code(0.0, 50.0, -20.0, (3.0, 2.0)), 3)
check("law: the reach is the lesser side's change at 31", lambda: lc.trim_reach_mv(LAW), 50.0)
check("law: a pair of steps reaches 31 steps of the lesser", lambda: lc.trim_reach_mv((3.0, 2.0)), 62.0)
class _Own:
    def trim_step_mv(self):
        return (1.5, 2.5)


PD = {"trim_bits": 5, "trim_step_mv": [3.0, 2.0], "trim_reach_mv": [60.0, 50.0], "trim_step_at": 8}
check("trim_law: from the parameters, their reach", lambda: lc.trim_law(PD)["trim_reach_mv"], [60.0, 50.0])
check("trim_law: a model with its own steps gives a linear law of them",
      lambda: sorted(lc.trim_law(PD, _Own()).items()), [("trim_bits", 5), ("trim_step_mv", [1.5, 2.5])])
check("trim_law: a reach below the change at 8 values fails",
      lambda: lc.trim_law(dict(PD, trim_reach_mv=[20.0, 50.0])), raises=ValueError)
check("trim_law: a reach without trim_step_at fails",
      lambda: lc.trim_law({"trim_bits": 5, "trim_step_mv": [3.0, 2.0], "trim_reach_mv": [60.0, 50.0]}), raises=ValueError)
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
check("two-sign midpoint, not rounded: crossings +12.5 and -7.5 codes give +2.5",
      lambda: lc.two_sign_midpoint(0.0, 25.0, -15.0, (2.0, 2.0)), 2.5)
check("two-sign midpoint, steps 2 and 3: +12.5 and -5.0 give +3.75",
      lambda: lc.two_sign_midpoint(0.0, 25.0, -15.0, (2.0, 3.0)), 3.75)
check("two-sign midpoint, the offset's sign not swapped (+4 mV at 1 mV, taps +-20: -4)",
      lambda: lc.two_sign_midpoint(4.0, 20.0, -20.0, (1.0, 1.0)), -4.0)
check("two-sign midpoint, a crossing beyond 31 codes: None",
      lambda: lc.two_sign_midpoint(0.0, 70.0, -10.0, (2.0, 2.0)), None)
check("rounding margin: 1.8 lies 0.3 from 1.5", lambda: round(lc.rounding_margin(1.8), 9), 0.3)
check("rounding margin: -2.1 lies 0.4 from -2.5", lambda: round(lc.rounding_margin(-2.1), 9), 0.4)
check("rounding margin: 3.5 on the boundary", lambda: lc.rounding_margin(3.5), 0.0)
check("rounding margin: an integer 0.5 away", lambda: lc.rounding_margin(-4.0), 0.5)
check("rounding margin: NaN fails", lambda: lc.rounding_margin(float("nan")), raises=ValueError)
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

# window lengths and the best row (rtl/margin_scan.sv's rule: the middle of the first run of longest windows)
wm = np.zeros((64, 64), dtype=bool)
wm[10:30, 5] = True                      # 20
wm[40:45, 5] = True                      # 5 more in the column: the longest run counts
wm[0:64, 20:27] = True                   # 64 in seven rows 20 .. 26
wm[0:64, 40:50] = True                   # 64 again, later: not the first run
wl = lc.window_lengths(wm)
check("window lengths: the longest run of a column", lambda: (wl[5], wl[0], wl[20], wl[26], wl[27]), (20, 0, 64, 64, 0))
check("window lengths: wrong shape fails", lambda: lc.window_lengths(np.zeros((63, 64), bool)), raises=ValueError)
check("best window: the middle of the first run of longest rows (20 .. 26: 23), not its end or the later run",
      lambda: lc.best_window(wl), (23, 64))
check("best window: an even run's middle rounds down (rows 8 .. 11: 9)",
      lambda: lc.best_window([0] * 8 + [30] * 4 + [29] * 52), (9, 30))
check("best window: a longer window later wins", lambda: lc.best_window([40] * 10 + [41] + [0] * 53), (10, 41))
check("best window: all empty gives (0, 0)", lambda: lc.best_window([0] * 64), (0, 0))
check("best window: 63 lengths fail", lambda: lc.best_window([1] * 63), raises=ValueError)
check("row lengths: hi - lo + 1, an empty row 0",
      lambda: lc.row_lengths([(3, 10, 9)] + [(63, 0, 0)] * 63)[:2], [8, 0])
check("row lengths: lo above hi fails", lambda: lc.row_lengths([(10, 3, 9)] + [(63, 0, 0)] * 63), raises=ValueError)

# the lane's PRBS7 and the bit errors of a word against it
check("PRBS7: from seven 1s it starts 0000001 0000011", lambda: lc.PRBS7_BITS[:14], [0] * 6 + [1] + [0] * 5 + [1, 1])
check("PRBS7: 127 bits, 64 ones", lambda: (len(lc.PRBS7_BITS), sum(lc.PRBS7_BITS)), (127, 64))
check("PRBS7: b[m] = b[m-7] xor b[m-6] around the period",
      lambda: all(lc.PRBS7_BITS[m % 127] == lc.PRBS7_BITS[(m - 7) % 127] ^ lc.PRBS7_BITS[(m - 6) % 127]
                  for m in range(127)), True)
check("PRBS7 errors: bits 0 .. 7 sent (0b01000000) received so: none", lambda: lc.prbs7_errors(0b01000000, 0), 0)
check("PRBS7 errors: all 0s against bits 0 .. 7: one", lambda: lc.prbs7_errors(0, 0), 1)
check("PRBS7 errors: the inverse: eight", lambda: lc.prbs7_errors(0b10111111, 0), 8)
check("PRBS7 errors: bits 6 .. 13 (0b11000001), a period later", lambda: lc.prbs7_errors(0b11000001, 6 + 127), 0)
check("PRBS7 errors: a negative bit index fails", lambda: lc.prbs7_errors(0, -1), raises=ValueError)
check("PRBS7 errors: a 9-bit word fails", lambda: lc.prbs7_errors(256, 0), raises=ValueError)

# the scan's counted words from a record of the cycles (settle 3: four cycles at VREF 0, the last counts)
def _sweep(settle=3, pre=5, post=4, err=lambda v, s, j: [v + s, 0, 0, 0, 0, 0, 0, 1]):
    e = [(31, 20, [9] * 8)] * pre
    for s in range(64):
        for j in range(64 + settle):
            v = max(0, j - settle)
            e.append((v, s, err(v, s, j)))
    return e + [(63, 63, [7] * 8)] * post
pe = lc.scan_point_errors(_sweep(), 3)
check("scan point errors: each point's counted word", lambda: (int(pe[5, 7, 0]), int(pe[63, 63, 0]), int(pe[0, 9, 7])),
      (12, 126, 1))
check("scan point errors: the total of one pin", lambda: int(pe[:, :, 0].sum()), 64 * 64 * 63)
pe0 = lc.scan_point_errors(_sweep(err=lambda v, s, j: [100 if (v == 0 and j < 3) else 0] * 8), 3)
check("scan point errors: the settling words of a row's first point do not count", lambda: int(pe0.sum()), 0)
pe1 = lc.scan_point_errors(_sweep(err=lambda v, s, j: [5 if (v == 0 and j == 3) else 0] * 8), 3)
check("scan point errors: the last word of a row's first point counts", lambda: int(pe1[0, :, 2].sum()), 5 * 64)
short = _sweep(post=0)[:-1]
check("scan point errors: a record that stops short fails", lambda: lc.scan_point_errors(short, 3), raises=ValueError)
skipped = _sweep()
del skipped[5 + 67 * 10 + 30]
check("scan point errors: a point missing fails", lambda: lc.scan_point_errors(skipped, 3), raises=ValueError)
check("scan point errors: a record with no sweep fails",
      lambda: lc.scan_point_errors([(31, 20, [0] * 8)] * 5000, 3), raises=ValueError)
check("scan point errors: another settle fails", lambda: lc.scan_point_errors(_sweep(), 2), raises=ValueError)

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

# the read FIFO's counting pattern: entry n = (low + 1, low), low = first + 2n (mod 256)
def _count(first, n):
    return [((((first + 2 * i + 1) & 255) << 8) | ((first + 2 * i) & 255)) for i in range(n)]
clean = _count(37 * 3 + 2, 300)           # wraps through 255
check("counting pattern: a clean run", lambda: lc.count_faults(clean, 37 * 3 + 2),
      {"words": 300, "first_ok": True, "repeated": 0, "lost": 0, "garbled": 0})
check("counting pattern: a first word one entry late is not the first",
      lambda: lc.count_faults(clean[1:], 113)["first_ok"], False)
check("counting pattern: the bytes of a pair swapped are garbled",
      lambda: lc.count_faults(clean[:5] + [((clean[5] & 255) << 8) | (clean[5] >> 8)] + clean[6:], 113)["garbled"], 1)
check("counting pattern: a word read twice", lambda: lc.count_faults(clean[:10] + clean[9:], 113)["repeated"], 1)
check("counting pattern: three words lost at one place",
      lambda: lc.count_faults(clean[:10] + clean[13:], 113), {"words": 297, "first_ok": True, "repeated": 0,
                                                              "lost": 3, "garbled": 0})
check("counting pattern: one 8-bit word lost mid-run (the pairing one word off after it): one odd step, garbled",
      lambda: lc.count_faults(clean[:10] + _count(113 + 21, 20), 113),
      {"words": 30, "first_ok": True, "repeated": 0, "lost": 0, "garbled": 1})
check("counting pattern: paired one word off from the start: the first word is not the first",
      lambda: lc.count_faults(_count(114, 20), 113)["first_ok"], False)
check("counting pattern: no words fails", lambda: lc.count_faults([], 0), raises=ValueError)
check("counting pattern: a 17-bit word fails", lambda: lc.count_faults([0x10000], 0), raises=ValueError)

# the stretched axis: u of a point, the scan's point map, N over u, the rows on the point axis, the taps' rank
check("stretch u: the sign S_LO is the lower half", lambda: lc.stretch_u(17, 1, 1), 17)
check("stretch u: the other sign the upper", lambda: lc.stretch_u(17, 0, 1), 81)
check("stretch u: with S_LO 0 the halves trade", lambda: (lc.stretch_u(17, 0, 0), lc.stretch_u(17, 1, 0)), (17, 81))
check("stretch u: VREF 64 fails", lambda: lc.stretch_u(64, 1, 1), raises=ValueError)
_ML = np.zeros((64, 64), bool); _ML[40:64, 3] = True; _ML[41, 5] = True
_MH = np.zeros((64, 64), bool); _MH[0:11, 3] = True; _MH[1, 5] = True
_PM = lc.stretch_point_map(_ML, _MH)
check("stretch map: strobe 3 passes at the points of u 40..62 and 64..74 (even u)",
      lambda: [int(i) for i in np.nonzero(_PM[:, 3])[0]], list(range(20, 32)) + list(range(32, 38)))
check("stretch map: an odd VREF code is no point", lambda: bool(_PM[:, 5].any()), False)
check("stretch map: the maps not swapped (lower half from MAP_LO)",
      lambda: [int(i) for i in np.nonzero(lc.stretch_point_map(_MH, _ML)[:, 3])[0]], list(range(0, 6)) + list(range(52, 64)))
check("stretch map: a map of the wrong shape fails", lambda: lc.stretch_point_map(_ML[:32], _MH), raises=ValueError)
check("stretched N: 24 + 11 points", lambda: lc.stretched_n(_ML[:, 3], _MH[:, 3]), 35)
check("stretched N: every point of both halves is 128 (past 7 bits)",
      lambda: lc.stretched_n(np.ones(64, bool), np.ones(64, bool)), 128)
check("stretched N: a short column fails", lambda: lc.stretched_n(np.ones(63, bool), np.ones(64, bool)), raises=ValueError)
_SR = [(40, 74, 18)] + [(127, 0, 0)] * 62 + [(0, 126, 64)]
check("stretched rows: u halved, an empty row at (63, 0)", lambda: lc.stretched_rows(_SR),
      ([(20, 37, 18)] + [(63, 0, 0)] * 62 + [(0, 63, 64)], 0))
check("stretched rows: an odd lo, an empty row at (63, 0) and n below the window are inconsistent",
      lambda: lc.stretched_rows([(41, 75, 18), (63, 0, 0), (40, 74, 17)] + [(127, 0, 0)] * 61)[1], 3)
check("stretched rows: 63 rows fail", lambda: lc.stretched_rows(_SR[:63]), raises=ValueError)
_PR = np.zeros((64, 64), dtype=bool)
_PR[2:5, 0] = True                   # row 0: two runs of 3 (2..4, 10..12): the lower
_PR[10:13, 0] = True
_PR[5:7, 1] = True                   # row 1: a run of 2, then the longer 20..23
_PR[20:24, 1] = True
_PR[30:35, 2] = True                 # row 2: the longer run first (30..34), then 40..41
_PR[40:42, 2] = True
_PR[:, 3] = True                     # row 3: every point
check("point rows: the lower of equal runs, n both", lambda: lc.point_rows(_PR)[0], (2, 4, 6))
check("point rows: the longer run second", lambda: lc.point_rows(_PR)[1], (20, 23, 6))
check("point rows: the longer run first", lambda: lc.point_rows(_PR)[2], (30, 34, 7))
check("point rows: every point (0, 63, 64)", lambda: lc.point_rows(_PR)[3], (0, 63, 64))
check("point rows: a row with no passing point (63, 0, 0)", lambda: lc.point_rows(_PR)[4], (63, 0, 0))
check("point rows: the map transposed (strobe first) gives other rows", lambda: lc.point_rows(_PR.T)[2] != (30, 34, 7),
      True)
check("point rows: a 63-point map fails", lambda: lc.point_rows(_PR[:63]), raises=ValueError)
check("point rows: error counts, not verdicts, fail", lambda: lc.point_rows(_PR.astype(int)), raises=ValueError)
check("tap rank: a peak at 3", lambda: lc.tap_rank([70, 72, 75, 80, 76, 71], 0), 3)
check("tap rank: the longest run of the best, not the first", lambda: lc.tap_rank([90, 80, 90, 90, 90, 80], 0), 3)
check("tap rank: two runs as long, the lower, rounded down", lambda: lc.tap_rank([5, 9, 9, 5, 9, 9], 0), 1)
_SPIKE = [60, 60, 100, 60, 60, 60, 90, 90, 90, 90, 90, 60, 60]
check("tap rank: one code, the lone spike at 2", lambda: lc.tap_rank(_SPIKE, 0), 2)
check("tap rank: the mean over five codes, the plateau's middle 8 (450 x 60 / 5)", lambda: lc.tap_rank(_SPIKE, 2), 8)
check("tap rank: the window cut at the ends (codes 8, 9 of a ramp's end: 5400 both, the lower)",
      lambda: lc.tap_rank([80, 80, 100, 60, 60, 60, 90, 90, 90, 90], 2), 8)
check("tap rank: N past 64 ranks (100 above 99)", lambda: lc.tap_rank([99, 100, 99], 0), 1)
check("tap rank: half 3 fails", lambda: lc.tap_rank([1, 2], 3), raises=ValueError)
check("tap rank: no codes fails", lambda: lc.tap_rank([], 0), raises=ValueError)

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
