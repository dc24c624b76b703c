"""test_pinmodel_h1sign.py: known answers of PinModel's h1 sign and calibration mode (model/pinmodel.py), on a
parameter set of its own (the default set's channel with unequal h1 and trim steps typed here, so that a swapped
sign, port or step shows).
    python3 tests/test_pinmodel_h1sign.py      prints "N passed, N failed", exits 1 on a failure"""
import copy
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
import lanecheck  # noqa: E402
from model import frontend  # noqa: E402
from model.pinmodel import PinModel  # noqa: E402

passed = 0
failed = 0


def check(name, fn, expected, tol=None):
    global passed, failed
    try:
        got = fn()
        ok = (abs(got - expected) <= tol) if tol is not None else got == expected
        detail = f"got {got!r}, expected {expected!r}" + (f" within {tol}" if tol is not None else "")
    except Exception as e:  # noqa: BLE001
        ok, detail = False, f"raised {type(e).__name__}: {e}"
    passed += ok
    failed += not ok
    print(f"{'ok  ' if ok else 'FAIL'} {name}" + ("" if ok else f": {detail}"))


def fails(name, fn, word):
    global passed, failed
    try:
        fn()
        ok, detail = False, "no error"
    except ValueError as e:
        ok, detail = word in str(e), f"raised {e}"
    passed += ok
    failed += not ok
    print(f"{'ok  ' if ok else 'FAIL'} {name}" + ("" if ok else f": {detail}"))


P = copy.deepcopy(frontend.load())
# h1: 3.0 mV a code on the plus side, 2.0 on the minus side, a straight table from code 0 to full scale
P.update(h1_bits=6, h2_bits=6, trim_bits=5, h1_tap_mv={"code": [0, 63], "plus": [0.0, 189.0], "minus": [0.0, 126.0]},
         trim_step_mv=[1.5, 2.5],
         slicer_offset_mv=[4.0, -3.0, 1.0, -6.0], noise_mv_rms=0.5)
# the stated steps taken as linear over every code (the default set's reach belongs to its own steps)
P.pop("trim_reach_mv", None)
P.pop("trim_step_at", None)
m = PinModel(P, 2, seed=5)
CODES = dict(vref=31, strobe=0, h1=10, h2=0, trim_sign=[0] * 4, trim_mag=[0] * 4, fsel=0, fval=0, cal_en=0)

# the tap thresholds: +h1 x 3.0 (jkn) on 0 and 2 and -h1 x 2.0 (jkp) on 1 and 3 with sign 1; swapped with sign 0
check("tap, sign 1: slicers 0..3 at h1 10", lambda: [m.tap_mv(k, 10, 1) for k in range(4)], [30.0, -20.0, 30.0, -20.0])
check("tap, sign 0: the ports swapped", lambda: [m.tap_mv(k, 10, 0) for k in range(4)], [-20.0, 30.0, -20.0, 30.0])
m.set_codes(**CODES)
check("h1_sign defaults to 1", lambda: m.codes["h1_sign"], 1)
check("thresholds with sign 1 are the eye's", lambda: m._thr, m.eye.thresholds(10, [0] * 4, [0] * 4, m._offsets))
m.set_codes(**dict(CODES, h1_sign=0))
check("thresholds with sign 0: swapped taps less offset", lambda: [round(x, 9) for x in m._thr],
      [-24.0, 33.0, -21.0, 36.0])
fails("h1_sign 2 fails", lambda: m.set_codes(**dict(CODES, h1_sign=2)), "h1_sign")

# the offset the two-sign midpoint cancels: offset less the middle of the two taps
check("cal_offset_mv, slicer 0 at h1 10: 4 - (30 - 20) / 2 = -1", lambda: m.cal_offset_mv(0, 10), -1.0)
check("cal_offset_mv, slicer 1 at h1 10: -3 - (-20 + 30) / 2 = -8", lambda: m.cal_offset_mv(1, 10), -8.0)
check("cal_offset_mv at h1 0 is the offset", lambda: m.cal_offset_mv(3, 0), -6.0)


def ones(mm, k_parity, nwords=40):
    """Fraction of ones among the even (0) or odd (1) decisions."""
    bits = []
    for _ in range(nwords):
        w = mm.word8()
        bits += [(w >> i) & 1 for i in range(k_parity, 8, 2)]
    return float(np.mean(bits))


# calibration mode: h1 stays on the ports; slicer 0 (pick 1, even bits) decides sign(4 + trim - tap + noise)
cal = dict(CODES, cal_en=1, fsel=1, fval=1)
m.set_codes(**dict(cal, h1_sign=1))
check("cal, sign 1, trim 0: slicer 0 sees 4 - 30 < 0 and says 0", lambda: ones(m, 0), 0.0)
m.set_codes(**dict(cal, h1_sign=0))
check("cal, sign 0, trim 0: slicer 0 sees 4 + 20 > 0 and says 1", lambda: ones(m, 0), 1.0)
m.set_codes(**dict(cal, h1=0))
check("cal, h1 0: slicer 0 says 1 (offset +4)", lambda: ones(m, 0), 1.0)


def crossing(mm, k, sign):
    """The first signed trim code from -31 at which slicer k's majority is 1 (sweep as offset_cal does)."""
    fval = 1 if k in (0, 2) else 0
    for t in range(-31, 32):
        ts = [0] * 4
        tm = [0] * 4
        ts[k], tm[k] = (1, t) if t > 0 else (0, -t)
        mm.set_codes(**dict(CODES, cal_en=1, fsel=1, fval=fval, h1_sign=sign, trim_sign=ts, trim_mag=tm))
        if ones(mm, k // 2, 8) > 0.5:
            return t
    return None


# slicer 0: pass A needs trim +26 mV (code +17.3 at 1.5), pass B -24 mV (code -9.6 at 2.5)
check("pass A crossing of slicer 0: first 1 at code 18", lambda: crossing(m, 0, 1), 18, 1)
check("pass B crossing of slicer 0: first 1 at code -9", lambda: crossing(m, 0, 0), -9, 1)
check("the two-sign code of slicer 0 (noise-free): round((17.33 - 9.6) / 2) = 4",
      lambda: lanecheck.two_sign_code(4.0, 30.0, -20.0, (1.5, 2.5)), 4)
m.set_codes(**CODES)
check("cal_trims aims at cal_offset_mv: slicer 0 -1 mV -> s 1 mag 1 (1.5 mV steps)",
      lambda: (m.cal_trims(10)[0][0], m.cal_trims(10)[1][0]), (1, 1))

# margin_column is margin_map's column
m.set_codes(**dict(CODES, strobe=5, h1=3, h2=2))
mp = m.margin_map()
check("margin_column(5) equals margin_map()[:, 5]", lambda: float(np.abs(m.margin_column() - mp[:, 5]).max()), 0.0,
      1e-9)
check("margin_column(40) equals margin_map()[:, 40]", lambda: float(np.abs(m.margin_column(40) - mp[:, 40]).max()),
      0.0, 1e-9)
fails("margin_column(64) fails", lambda: m.margin_column(64), "strobe")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
