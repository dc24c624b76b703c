"""test_stretch_sign.py: the trim sign of the stretched axis (rtl/tap_train.sv, rtl/margin_scan.sv: S_LO), taken
from the model, not from reasoning. S_LO is the trim sign that moves a pin's window in VREF codes up; on u < 64
every pin's four trims take (S_LO, M), on u >= 64 (not S_LO, M), so that the two halves of u reach the eye's two
edges. PinModel (model/pinmodel.py, the default parameter set that the logic bench loads) at strobe codes where
the window at no trim lies inside the VREF range (lowest passing code at least 1, highest at most 62) with all
four trims at (1, 31) and at (0, 31):
  - sign 1 moves the window's lower edge up, and by the trim's shift in VREF codes (frontend.trim_shift_mv on
    its lowering side over the VREF step at the slicer input, about 31 codes) within 2 codes; sign 0 moves the
    upper edge down by its own shift within 2 codes (a factor of 2 or a swapped sign fails either);
  - S_LO in both RTL files equals the sign found (the localparam read from the text: a file without it, or two
    files that disagree, fail).
A missing model, parameter set or RTL file is a failure, never a skip.
    python3 tests/test_stretch_sign.py      prints "N passed, N failed", exits 1 on a failure"""
import json
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

passed = 0
failed = 0


def check(name, ok, detail=""):
    global passed, failed
    passed += bool(ok)
    failed += not ok
    print(f"{'ok  ' if ok else 'FAIL'} {name}" + ("" if ok else f": {detail}"))


def window(col):
    """(lowest, highest) passing VREF code of a margin column, or None when none passes."""
    c = np.asarray(col) > 0.0
    if c.shape != (64,):
        raise ValueError(f"a margin column of 64 codes expected, got shape {c.shape}")
    if not c.any():
        return None
    return int(c.argmax()), 63 - int(c[::-1].argmax())


def windows(m, s, mag):
    """The window at strobe code s with all four trims at (0, 0), (1, mag) and (0, mag)."""
    out = []
    for ts, tm in ((0, 0), (1, mag), (0, mag)):
        m.set_codes(vref=31, strobe=s, h1=0, h2=0, trim_sign=[ts] * 4, trim_mag=[tm] * 4, fsel=0, fval=0, cal_en=0)
        out.append(window(m.margin_column()))
    return out


def rtl_s_lo(path):
    """S_LO of an RTL file: the value of `localparam logic S_LO = 1'bX;` (exactly one), else an error."""
    with open(path) as fh:
        text = fh.read()
    found = re.findall(r"localparam\s+logic\s+S_LO\s*=\s*1'b([01])\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{os.path.relpath(path, ROOT)}: {len(found)} definitions of S_LO")
    return int(found[0])


def sign_from_model(params, pin, mag):
    """The sign that moves the window up, from PinModel: the strobe codes whose window at no trim lies inside
    1..62 and at least 8 codes tall; at each, the lower edge's shift at (1, mag) and the upper edge's at (0, mag)
    (a window pushed off the range counts as no edge). Returns (sign, rows, expected shifts)."""
    from model import frontend
    from model.pinmodel import PinModel
    m = PinModel(params, pin, 0)
    vstep = float(m.eye.y_dc(0) - m.eye.y_dc(1))          # mV at the slicer input a VREF code up (the level falls)
    if not vstep > 0.0:
        raise ValueError(f"a VREF code up should lower the level (y_dc(0) - y_dc(1) = {vstep})")
    want_up = frontend.trim_shift_mv(params, 0, mag) / vstep    # sign 1 lowers the threshold by this (mV)
    want_dn = frontend.trim_shift_mv(params, 1, mag) / vstep    # sign 0 raises it by this
    rows = []
    for s in range(64):
        w0, w1, w2 = windows(m, s, mag)
        if w0 is None or w0[0] < 1 or w0[1] > 62 or w0[1] - w0[0] < 7:
            continue
        rows.append((s, w0, w1, w2))
    return rows, want_up, want_dn


with open(os.path.join(ROOT, "model", "params_default.json")) as fh:
    PARAMS = json.load(fh)
MAG = 31

rows, want_up, want_dn = sign_from_model(PARAMS, 0, MAG)
check("the model has strobe codes whose window lies inside 1..62 (at least 4)", len(rows) >= 4, f"{len(rows)} found")
check(f"the trim's shifts at magnitude {MAG} are 20 to 45 VREF codes (the premise: {want_up:.1f} up, "
      f"{want_dn:.1f} down)", 20.0 <= want_up <= 45.0 and 20.0 <= want_dn <= 45.0)
up, dn = [], []
for s, w0, w1, w2 in rows:
    # sign 1: the lower edge moves up by the shift (the window may be cut at 63 above)
    if w1 is not None and w0[0] + round(want_up) <= 60:
        up.append((abs(w1[0] - w0[0] - want_up), s, w0, w1))
    # sign 0: the upper edge moves down by its shift (the window may be cut at 0 below)
    if w2 is not None and w0[1] - round(want_dn) >= 3:
        dn.append((abs(w0[1] - w2[1] - want_dn), s, w0, w2))
check("both edges' shifts seen at 2 strobe codes or more", len(up) >= 2 and len(dn) >= 2, f"{len(up)}, {len(dn)}")
if up:
    d, s, w0, w1 = max(up)
    check(f"trims (1, {MAG}) move the lower edge up by {want_up:.1f} codes within 2 at {len(up)} strobe codes "
          f"(worst: strobe {s}, {w0} -> {w1})", d <= 2.0)
if dn:
    d, s, w0, w2 = max(dn)
    check(f"trims (0, {MAG}) move the upper edge down by {want_dn:.1f} codes within 2 at {len(dn)} strobe codes "
          f"(worst: strobe {s}, {w0} -> {w2})", d <= 2.0)
s_lo = 1          # what the model gives when every check above passes: sign 1 moves the window up

for name in ("tap_train.sv", "margin_scan.sv"):
    path = os.path.join(ROOT, "rtl", name)
    try:
        got = rtl_s_lo(path)
        check(f"rtl/{name}: S_LO = {got}, the model's sign that moves the window up ({s_lo})", got == s_lo)
    except (OSError, ValueError) as e:
        check(f"rtl/{name}: S_LO readable", False, str(e))

# the reader's own known answers: a file with no S_LO, and one with two, fail
import tempfile  # noqa: E402
with tempfile.TemporaryDirectory() as d:
    for text, what in (("module x; endmodule\n", "no S_LO"),
                       ("localparam logic S_LO = 1'b1;\nlocalparam logic S_LO = 1'b0;\n", "two S_LO")):
        p = os.path.join(d, "x.sv")
        with open(p, "w") as fh:
            fh.write(text)
        try:
            rtl_s_lo(p)
            check(f"a file with {what} fails", False, "no error")
        except ValueError:
            check(f"a file with {what} fails", True)
    try:
        rtl_s_lo(os.path.join(d, "missing.sv"))
        check("a missing RTL file fails", False, "no error")
    except OSError:
        check("a missing RTL file fails", True)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
