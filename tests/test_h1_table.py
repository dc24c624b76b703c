"""test_h1_table.py: the first tap as a table interpolated between its codes (model/frontend.py h1_tap_mv,
check_h1_table, h1_code_for; model/stateye.py Eye.thresholds; model/pinmodel.py PinModel.tap_mv; frontend.fit's
h1 block), with known answers.
    python3 tests/test_h1_table.py
Known answers, by hand: the table codes 0 1 4 16 63, plus 0 2 8 20 50 mV, minus 0 3 9 30 60 mV:
  - at code 10 (between 4 and 16): plus 8 + 6 x 12/12 = 14.0, minus 9 + 6 x 21/12 = 19.5; so a factor of 2
    (28 or 7), the sides swapped (19.5 for plus) or a code off by one (13.0 or 15.0 at 9 or 11) all fail at
    1e-9; at code 40: plus 20 + 24 x 30/47, minus 30 + 24 x 30/47; at listed codes the listed values; 0 at 0;
  - slicers 0 and 2 take +plus and 1 and 3 -minus at h1 sign 1, swapped at sign 0 (PinModel.tap_mv), and
    Eye.thresholds holds the same taps less the offsets;
  - h1_code_for: the mean of the sides is 16.75 at 10 and 18.125 at 11, so 17 mV is code 10 and 18 mV code 11;
  - a table missing code 0 or full scale, codes out of order, a side one value short, 0.5 mV at code 0, a
    falling side, an extra key, a code 4.0 and the old h1_step_mv all fail; so do a side 2, code 64, -1 and 2.5;
  - frontend.fit: shifts given out of order with an offset at code 0 come back as the table above.
"""
import copy
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import frontend, stateye  # noqa: E402
from model.checks import check, done, fails, near  # noqa: E402
from model.pinmodel import PinModel  # noqa: E402

BASE = frontend.load()
TABLE = {"code": [0, 1, 4, 16, 63], "plus": [0.0, 2.0, 8.0, 20.0, 50.0], "minus": [0.0, 3.0, 9.0, 30.0, 60.0]}
P = frontend.check(dict(copy.deepcopy(BASE), h1_bits=6, h1_tap_mv=TABLE, slicer_offset_mv=[1.0, -2.0, 0.5, 0.0]))

# ---- the interpolation ---------------------------------------------------------------------------
near("plus at code 10: 8 + 6 x 12/12", lambda: frontend.h1_tap_mv(P, 0, 10), 14.0, 1e-9)
near("minus at code 10: 9 + 21 x 6/12", lambda: frontend.h1_tap_mv(P, 1, 10), 19.5, 1e-9)
near("plus at code 9 (the code below): 13", lambda: frontend.h1_tap_mv(P, 0, 9), 13.0, 1e-9)
near("plus at code 11 (the code above): 15", lambda: frontend.h1_tap_mv(P, 0, 11), 15.0, 1e-9)
near("plus at code 40: 20 + 24 x 30/47", lambda: frontend.h1_tap_mv(P, 0, 40), 20.0 + 24 * 30 / 47, 1e-9)
near("minus at code 40: 30 + 24 x 30/47", lambda: frontend.h1_tap_mv(P, 1, 40), 30.0 + 24 * 30 / 47, 1e-9)
near("minus at code 2: 3 + 6 x 1/3", lambda: frontend.h1_tap_mv(P, 1, 2), 5.0, 1e-9)
check("the listed codes give the listed values", lambda: [frontend.h1_tap_mv(P, s, c) for s in (0, 1) for c in TABLE["code"]],
      TABLE["plus"] + TABLE["minus"])
check("code 0 gives 0 on both sides", lambda: (frontend.h1_tap_mv(P, 0, 0), frontend.h1_tap_mv(P, 1, 0)), (0.0, 0.0))
check("the table rises over every code on both sides", lambda: all(
    frontend.h1_tap_mv(P, s, c + 1) > frontend.h1_tap_mv(P, s, c) for s in (0, 1) for c in range(63)), True)
fails("side 2 fails", lambda: frontend.h1_tap_mv(P, 2, 5), "side")
fails("code 64 fails", lambda: frontend.h1_tap_mv(P, 0, 64), "code")
fails("code -1 fails", lambda: frontend.h1_tap_mv(P, 0, -1), "code")
fails("code 2.5 fails", lambda: frontend.h1_tap_mv(P, 0, 2.5), "code")

# ---- the model's taps ---------------------------------------------------------------------------
m = PinModel(P, 0, seed=1)
check("tap, sign 1 at code 10: +14 on 0 and 2, -19.5 on 1 and 3", lambda: [m.tap_mv(k, 10, 1) for k in range(4)],
      [14.0, -19.5, 14.0, -19.5])
check("tap, sign 0 at code 10: the ports swapped", lambda: [m.tap_mv(k, 10, 0) for k in range(4)], [-19.5, 14.0, -19.5, 14.0])
eye = stateye.Eye(P)
check("the eye's thresholds at code 10: the taps less the offsets", lambda: [round(x, 9) for x in eye.thresholds(10)],
      [13.0, -17.5, 13.5, -19.5])
check("the eye's thresholds at code 0: minus the offsets", lambda: eye.thresholds(0), [-1.0, 2.0, -0.5, 0.0])
near("cal_offset_mv at code 10: the offset less the middle of +14 and -19.5", lambda: m.cal_offset_mv(0, 10), 1.0 - (14.0 - 19.5) / 2, 1e-9)
check("h1_code_for: 17 mV (means 16.75 at 10, 18.125 at 11) is code 10", lambda: frontend.h1_code_for(P, 17.0), 10)
check("h1_code_for: 18 mV is code 11", lambda: frontend.h1_code_for(P, 18.0), 11)
check("h1_code_for: 0 mV is code 0, 1000 mV full scale", lambda: (frontend.h1_code_for(P, 0.0), frontend.h1_code_for(P, 1000.0)), (0, 63))


# ---- garbled or missing tables fail ---------------------------------------------------------------
def with_table(**kw):
    t = copy.deepcopy(TABLE)
    t.update(kw)
    return dict(copy.deepcopy(BASE), h1_bits=6, h1_tap_mv=t)


fails("a table without full scale (code 63 missing) fails", lambda: frontend.check(
    with_table(code=[0, 1, 4, 16], plus=[0, 2, 8, 20], minus=[0, 3, 9, 30])), "full scale")
fails("a table without code 0 fails", lambda: frontend.check(
    with_table(code=[1, 4, 16, 63], plus=[0, 8, 20, 50], minus=[0, 9, 30, 60])), "from 0")
fails("codes out of order fail", lambda: frontend.check(with_table(code=[0, 4, 1, 16, 63])), "rise")
fails("a code given twice fails", lambda: frontend.check(with_table(code=[0, 4, 4, 16, 63])), "rise")
fails("a side one value short fails", lambda: frontend.check(with_table(plus=[0.0, 2.0, 8.0, 20.0])), "one a code")
fails("a side not 0 at code 0 fails", lambda: frontend.check(with_table(plus=[0.5, 2.0, 8.0, 20.0, 50.0])), "0 at code 0")
fails("a falling side fails", lambda: frontend.check(with_table(minus=[0.0, 3.0, 9.0, 8.0, 60.0])), "rise")
fails("a NaN in a side fails", lambda: frontend.check(with_table(minus=[0.0, 3.0, float("nan"), 30.0, 60.0])), "numbers")
fails("a code 4.0 (not an integer) fails", lambda: frontend.check(with_table(code=[0, 1, 4.0, 16, 63])), "integers")
fails("an extra key fails", lambda: frontend.check(dict(with_table(), h1_tap_mv=dict(TABLE, step=[1.0]))), "code, plus and minus")
fails("a table for 5 bits with 6-bit codes fails", lambda: frontend.check(dict(with_table(), h1_bits=5)), "full scale 31")
fails("the old straight line h1_step_mv beside the table fails", lambda: frontend.check(
    dict(with_table(), h1_step_mv=[2.0, 2.0])), "h1_step_mv")
p = copy.deepcopy(BASE)
del p["h1_tap_mv"]
fails("no table fails", lambda: frontend.check(p), "h1_tap_mv missing")
check("a table that the check took is cleaned to floats and ints", lambda: frontend.check(
    with_table(plus=[0, 2, 8, 20, 50]))["h1_tap_mv"]["plus"], [0.0, 2.0, 8.0, 20.0, 50.0])

# ---- frontend.fit's h1 block: the shifts less code 0's, in code order ---------------------------------
fit = frontend.fit({"h1": {"code": [63, 0, 4, 1, 16], "plus_mv": [50.5, 0.5, 8.5, 2.5, 20.5],
                           "minus_mv": [59.0, -1.0, 8.0, 2.0, 29.0]}}, dict(copy.deepcopy(BASE), h1_bits=6))
check("fit: the table's codes in order", lambda: fit["h1_tap_mv"]["code"], [0, 1, 4, 16, 63])
check("fit: plus less its code-0 shift", lambda: [round(x, 9) for x in fit["h1_tap_mv"]["plus"]], TABLE["plus"])
check("fit: minus less its code-0 shift", lambda: [round(x, 9) for x in fit["h1_tap_mv"]["minus"]], TABLE["minus"])
fails("fit: without code 0 fails", lambda: frontend.fit({"h1": {"code": [1, 4, 16, 63], "plus_mv": [2, 8, 20, 50],
                                                                "minus_mv": [3, 9, 30, 60]}}, BASE), "code 0")
fails("fit: a side one value short fails", lambda: frontend.fit({"h1": {"code": [0, 1, 4, 16, 63], "plus_mv": [0, 2, 8, 20],
                                                                        "minus_mv": [0, 3, 9, 30, 60]}}, BASE), "plus_mv")
done()
