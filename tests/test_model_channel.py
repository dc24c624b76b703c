"""test_model_channel.py: the model's channel (model/rlgc.py, model/channel.py) against the ngspice ladder.
    python3 tests/test_model_channel.py
Checks: channel/rlgc.txt is read as channel/rlgc.tcl reads it (good, garbled and missing entries);
the Python derivation and fits give the numbers the Tcl generator prints; the scikit-rf cascade and
the chain-matrix computation agree on one line; the pad's pulse response of the scikit-rf route and
of the coupled route against the ngspice ladder's transient pulse (tests/cases/channel_pulse_ref.txt,
written by model/make_channel_ref.py) at 89, 90 and 91 mm: the cursor (at the reference's peak)
within 3 %, the pulse one UI before and one and two UI after within 2 % of the cursor, the peak time
within 10 ps, the settled swing within 1 % (the coupled route, which has the ladder's coupling too,
is held to 0.5 %, 0.3 % and 5 ps); the comparison itself fails on a pulse scaled by 2 and on a
negated one; |S21| at 1 GHz with 40 ohm at both ends against the ladder's 4.28 dB (benches/channel_ac.sp,
2026-12-18), and the far-end crosstalk at 1 GHz against its -38 dB, within 2 dB; the far-end crosstalk
pulse at the victim's pad against the ladder's (90 mm): within 1 % rms of its peak-to-peak, its
largest excursion at the same time (10 ps) and of the same sign.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import channel, rlgc  # noqa: E402
from model.checks import check, done, fails, near, scratch  # noqa: E402

REF = os.path.join(ROOT, "tests", "cases", "channel_pulse_ref.txt")
UI = 500e-12


TMP = scratch("test_model_channel_")  # write_tmp's files, removed when the test ends


def write_tmp(text):
    fd, path = tempfile.mkstemp(suffix=".txt", dir=TMP)
    with os.fdopen(fd, "w") as f:
        f.write(text)
    return path


# ---- rlgc.txt ---------------------------------------------------------------------------------------
good = open(rlgc.RLGC_TXT).read()
check("rlgc.txt: read, four sections", lambda: sorted(rlgc.load()["sec"]), ["brd", "con", "pkg", "via"])
check("rlgc.txt: a list value", lambda: rlgc.load()["values"]["diel_poles"], [100e6, 1e9, 10e9])
fails("rlgc.txt: garbled value", lambda: rlgc.load(write_tmp(good.replace("c_pad   200e-15", "c_pad   200f"))),
      "not a number")
fails("rlgc.txt: missing entry", lambda: rlgc.load(write_tmp(re.sub(r"(?m)^r_idle.*$", "", good))), "lacks r_idle")
fails("rlgc.txt: missing section", lambda: rlgc.load(write_tmp(re.sub(r"(?m)^section via.*$", "", good))),
      "lacks section via")
fails("rlgc.txt: entry twice", lambda: rlgc.load(write_tmp(good + "\nc_pad 1e-15\n")), "twice")
fails("rlgc.txt: no file", lambda: rlgc.load("/nonexistent/rlgc.txt"), "cannot read")


def tcl_garbled():
    path = write_tmp(good.replace("len_stub   3e-3", "len_stub   3mm"))
    script = write_tmp(f"source {os.path.join(ROOT, 'channel', 'rlgc.tcl')}\nrlgc::load {path}\n")
    r = subprocess.run(["tclsh", script], capture_output=True, text=True)
    if r.returncode == 0:
        return "no error"
    raise RuntimeError(r.stderr)


fails("rlgc.tcl rejects the same garbled value", tcl_garbled, "not a number")

# ---- the generator's printed figures and the Python derivation --------------------------------------
lines = rlgc.Lines()


def gen_figures():
    with tempfile.TemporaryDirectory() as d:
        out = subprocess.run(["tclsh", os.path.join(ROOT, "channel", "gen_channel.tcl"), "-outdir", d],
                             capture_output=True, text=True, check=True).stdout
    figs = {}
    for m in re.finditer(r"^\s+(\w+)\s+L (\S+) nH/mm\s+C (\S+) pF/mm\s+Rdc (\S+) ohm/m\s+Rskin\(1G\) (\S+) ohm/m.*"
                         r"corners (\S+) Hz, worst (\S+) %", out, re.M):
        figs[m.group(1)] = [float(x) for x in m.group(2, 3, 4, 5)] + [[float(x) for x in m.group(6).split("/")],
                                                                         float(m.group(7))]
    return figs


figs = gen_figures()
check("generator prints four sections", lambda: sorted(figs), ["brd", "con", "pkg", "via"])
for s, (l, c, rdc, rsk, corners, worst) in figs.items():
    d = lines.d[s]
    err, fk, rk = lines.skin[s]
    check(f"{s}: L, C, Rdc, Rskin as the generator (4 digits)",
          lambda: [float(f"{x:.4g}") for x in (d["l"] * 1e6, d["c"] * 1e9, d["rdc"], d["rskin1g"])], [l, c, rdc, rsk])
    check(f"{s}: skin-fit corners and worst error as the generator",
          lambda: ([float(f"{x:.3g}") for x in fk], round(err * 100, 1)), (corners, worst))

# ---- two computations of one line --------------------------------------------------------------------
route = channel.Route()
fq = np.array([1e7, 3e8, 1e9, 2e9, 5e9])
near("scikit-rf cascade = chain matrices, one line, uniform lines",
     lambda: np.abs(route.victim_skrf(fq, cells=False) - route.coupled(fq, n=1, cells=False)[:, 0, 0]).max(), 0, 1e-9)
near("scikit-rf cascade = chain matrices, one line, ladder cells",
     lambda: np.abs(route.victim_skrf(fq) - route.coupled(fq, n=1)[:, 0, 0]).max(), 0, 1e-9)
near("|S21| at 1 GHz, 40 ohm both ends, coupled route, against the ladder's 4.28 dB",
     lambda: -20 * np.log10(2 * abs(route.coupled(np.array([1e9]), zs=40.0)[0, 1, 1])), 4.28, 0.1)
near("far-end crosstalk at 1 GHz, one aggressor, against the ladder's -38 dB",
     lambda: 20 * np.log10(2 * abs(route.coupled(np.array([1e9]), zs=40.0)[0, 1, 0])), -38.0, 2.0)


# ---- pulse against the ngspice ladder ----------------------------------------------------------------
def read_ref(path=REF):
    with open(path) as f:
        first = f.readline()
        if "model/make_channel_ref.py" not in first:
            raise ValueError("reference: first line does not name its generator")
        swing, cols, rows = {}, None, []
        for line in f:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] == "swing":
                swing[float(w[1])] = float(w[2])
            elif w[0] == "columns":
                cols = w[1:]
            else:
                rows.append([float(x) for x in w])
    if cols is None or not rows:
        raise ValueError("reference: no table")
    tab = np.array(rows)
    out, xt = {}, None
    for i, c in enumerate(cols[1:]):
        if c == "xa1_90mm_V":
            xt = tab[:, i + 1]
        else:
            out[float(re.match(r"p_(\S+)mm_V", c).group(1))] = tab[:, i + 1]
    if xt is None:
        raise ValueError("reference: no crosstalk column")
    return tab[:, 0], out, swing, xt


def compare(t, ref, model_t, model_v, tol_c, tol_p, tol_t):
    """Cursor at the reference's peak, hm1, h1, h2 at -1, +1, +2 UI, and the peak time; returns the
    list of failures (empty when the model is within the tolerances)."""
    ik = int(np.argmax(ref))
    tk = t[ik]
    mv = np.interp(t, model_t, model_v)
    bad = []
    c_ref, c_mod = ref[ik], mv[ik]
    if abs(c_mod / c_ref - 1) > tol_c:
        bad.append(f"cursor {c_mod:.5f} against {c_ref:.5f}")
    for k in (-1, 1, 2):
        a, b = np.interp(tk + k * UI, t, ref), np.interp(tk + k * UI, t, mv)
        if abs(a - b) > tol_p * c_ref:
            bad.append(f"p{k} {b:.5f} against {a:.5f}")
    tm = t[int(np.argmax(mv))]
    if abs(tm - tk) > tol_t:
        bad.append(f"peak at {tm * 1e12:.1f} ps against {tk * 1e12:.1f} ps")
    return bad


t, refs, swings, xref = read_ref()
check("reference: boards 89, 90, 91 mm", lambda: sorted(refs), [89.0, 90.0, 91.0])
VDDQ = 1.2
for b, p in refs.items():
    r = channel.Route(board_mm=b)
    for method, tols in (("skrf", (0.03, 0.02, 10.5e-12)), ("coupled", (0.005, 0.003, 5.5e-12))):
        pp = channel.PadPulse(r, method=method)
        check(f"{b:g} mm, {method}: pulse against the ladder (tolerances {tols[0]:.1%}, {tols[1]:.1%}, "
              f"{tols[2] * 1e12:.0f} ps)", lambda: compare(t, p / VDDQ, pp.t, pp.v, *tols), [])
        near(f"{b:g} mm, {method}: settled swing within 1 %", lambda: pp.swing * VDDQ / swings[b], 1.0, 0.01)
    if b == 90.0:
        pp = channel.PadPulse(r, method="coupled")
        check("the comparison fails on a pulse scaled by 2",
              lambda: len(compare(t, p / VDDQ, pp.t, 2 * pp.v, 0.03, 0.02, 10.5e-12)) > 0, True)
        check("the comparison fails on a negated pulse",
              lambda: len(compare(t, p / VDDQ, pp.t, -pp.v, 0.03, 0.02, 10.5e-12)) > 0, True)
        check("the comparison fails on a pulse 20 ps late",
              lambda: len(compare(t, p / VDDQ, pp.t + 20e-12, pp.v, 0.03, 0.02, 10.5e-12)) > 0, True)
# far-end crosstalk: aggressor 1 sends the bit, the victim's pad (90 mm)
pp = channel.PadPulse(channel.Route(), method="coupled")
xm = np.interp(t, pp.t, pp.xtalk[0]) * VDDQ
xpp = xref.max() - xref.min()
near("crosstalk: the ladder's far-end pulse at the victim's pad has a peak-to-peak of about 2 % of VDDQ",
     lambda: xpp / VDDQ, 0.02, 0.015)
near("crosstalk: the coupled model within 1 % of the ladder's peak-to-peak, rms over 0 to 6 ns",
     lambda: np.sqrt(np.mean((xm - xref) ** 2)) / xpp, 0.0, 0.01)
near("crosstalk: its largest excursion at the same time, within 10 ps",
     lambda: (t[int(np.argmax(np.abs(xm)))] - t[int(np.argmax(np.abs(xref)))]) * 1e12, 0.0, 10.0)
check("crosstalk: its largest excursion has the ladder's sign",
      lambda: bool(np.sign(xm[int(np.argmax(np.abs(xref)))]) == np.sign(xref[int(np.argmax(np.abs(xref)))])), True)
fails("reference: a file without its generator line", lambda: read_ref(write_tmp("swing 90 0.5\n")), "generator")
fails("reference: missing file", lambda: read_ref("/nonexistent/ref.txt"), "no such file")
# the termination the model bench fits (channel.Route z_odt): the settled swing follows the resistive divider of the
# 34 ohm driver into the termination beside the idle rank's 240 ohm (the route's own resistance left out, under
# 0.5 %): 35.42 ohm against 40 ohm gives 0.9477 of the swing; both methods agree; a termination out of range fails
s40 = channel.PadPulse(channel.Route(z_odt=40.0), method="coupled").swing
s35 = channel.PadPulse(channel.Route(z_odt=35.42), method="coupled").swing
par = lambda r: r * 240.0 / (r + 240.0)  # noqa: E731
near("termination: 35.42 ohm against 40 ohm, the swing as the divider has it",
     lambda: s35 / s40, (par(35.42) / (par(35.42) + 34.0)) / (par(40.0) / (par(40.0) + 34.0)), 0.005)
near("termination: the default is the specification's 40 ohm", lambda: channel.PadPulse(channel.Route(), method="coupled").swing / s40, 1.0, 1e-12)
near("termination: scikit-rf's victim at 35.42 ohm, the same swing",
     lambda: channel.PadPulse(channel.Route(z_odt=35.42), method="skrf").swing / s35, 1.0, 1e-6)
fails("termination: 5 ohm is out of range", lambda: channel.Route(z_odt=5.0), "out of range")
done()
