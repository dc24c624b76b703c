"""test_model_fitbench.py: the model bench's fit (model/fitbench.py) on synthetic block results with
known answers.
    python3 tests/test_model_fitbench.py
Known answers:
  - the front end G (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) with G 0.5, zero 1 GHz, poles 2.2 and 30 GHz
    comes back within 0.1 % (as a pole pair at sqrt(66) GHz, damping 1.98, then the two poles), also
    behind a 12.3 ps delay; a complex pair (damping 0.7) comes back as one; a resonant pair
    (damping 0.15), a garbled array and a gain that the dc sweep contradicts fail;
  - the pad Y = 1/43 + j w 340 fF comes back as 43 ohm and 340 fF;
  - h2: tap values 0.6 mV a code (v(sump) - v(sumn) lower by h2 at sign 1) give 0.6; the signs
    swapped give a falling tap, which fails;
  - h1: the four slicers at codes 0 1 4 16 63, the +h1 slicers 0 and 2 rising 0 2 7.6 26 80 mV from code 0
    (slicer 0 0.4 mV above those at every code but 0, slicer 2 0.4 below) and the -h1 slicers 1 and 3
    falling 0 1.5 5.8 20 62 (1 by 0.3 mV less, 3 by 0.3 more), land in the table h1_tap_mv with plus
    0 2 7.6 26 80 and minus 0 1.5 5.8 20 62 (each pair's mean); the sides given the other way round come
    back swapped; offsets are minus the code-0 thresholds; the trims are read from the code that trim_h1
    names (4: the trims' thresholds are built on code 4's, so reading code 1's or 16's takes the lowering
    step (7.6 - 2) / 8 mV a value lower or (26 - 7.6) / 8 higher);
  - h1 garbled: codes without full scale (63) or code 0, out of order, a code 4.0, a slicer's list one value
    short or missing, trim_h1 not among the codes, 20 mV a code, +h1 twice -h1, a falling side: all fail;
  - trim: slicers 0, 2 falling 3.6 mV a value to trim +8 and slicers 1, 3 rising 4.1 land in
    trim_step_mv = [3.6, 4.1], whatever the h1 steps; swapped, [4.1, 3.6]; a step half or twice
    that on one side fails the pair bound, a missing sumt, a trim of 0 and a step of 40 mV fail;
  - a missing key, a NaN, a value outside the sanity bounds fail; the command line prints both
    figures on good input and none (exit non-zero) on bad input;
  - the printed figures by name: main() with the statistical eye replaced by one whose width is 0.6125 UI
    and height 87.25 mV prints stateye_width_ui = 0.6125 and stateye_height_mv = 87.250 (each under its
    own name), and the real eye's width on the good input is a fraction of a UI, its height above 1 mV.
"""
import contextlib
import copy
import io
import json
import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import fitbench, frontend  # noqa: E402
from model.checks import check, done, fails, near  # noqa: E402

BASE = frontend.load()
F = np.logspace(7, math.log10(30e9), 71)


def fe(f, g=0.5, fz=1e9, p1=2.2e9, p2=30e9):
    s = 1j * f
    return g * (1 + s / fz) / ((1 + s / p1) * (1 + s / p2))


H1_CODES = [0, 1, 4, 16, 63]
H1_PLUS = [0.0, 2.0, 7.6, 26.0, 80.0]
H1_MINUS = [0.0, 1.5, 5.8, 20.0, 62.0]


def blocks(plus=H1_PLUS, minus=H1_MINUS, h2=0.6, g=0.5, off=(-3.0, -1.0, 2.0, 0.5), h1codes=H1_CODES, trim_h1=4,
           r=43.0, c=340e-15, lower=3.6, rise=4.1, trim=8):
    h = fe(F, g)
    y = 1 / r + 1j * 2 * math.pi * F * c
    vp = np.linspace(-0.15, 0.15, 61)
    codes = [0, 21, 42, 63]
    h2c, h2s, h2v = [], [], []
    for sgn in (0, 1.2):
        for cc in codes:
            # dh2 = 1 (sign vdd) takes h2 off v(sump) - v(sumn)
            h2c.append(cc); h2s.append(sgn); h2v.append(-0.8e-3 + (-1 if sgn else 1) * cc * h2 * 1e-3)
    s0 = [x * 1e-3 for x in off]
    # slicers 0 and 2 +-0.4 mV about the plus side at every code but 0, 1 and 3 -+0.3 about the minus side
    sums = {"s0": [s0[0] + (x + (0.4 if x else 0.0)) * 1e-3 for x in plus],
            "s1": [s0[1] - (x - (0.3 if x else 0.0)) * 1e-3 for x in minus],
            "s2": [s0[2] + (x - (0.4 if x else 0.0)) * 1e-3 for x in plus],
            "s3": [s0[3] - (x + (0.3 if x else 0.0)) * 1e-3 for x in minus]}
    i = list(h1codes).index(trim_h1) if trim_h1 in h1codes else 0
    sc = [sums[f"s{k}"][i] for k in range(4)]
    st = [sc[0] - trim * lower * 1e-3, sc[1] + trim * rise * 1e-3, sc[2] - trim * lower * 1e-3, sc[3] + trim * rise * 1e-3]
    return {"corner": "typ_1p20V_25C", "vddq_v": 1.2, "tap_bits": 6, "trim_bits": 5,
            "fe_ac": {"f": F.tolist(), "hre": h.real.tolist(), "him": h.imag.tolist()},
            "pad_y": {"f": F.tolist(), "yre": y.real.tolist(), "yim": y.imag.tolist()},
            "dcpad": {"vg": (2 * vp).tolist(), "vpad": vp.tolist(), "vsum": (g * vp - 0.8e-3).tolist()},
            "h2": {"code": h2c, "sign": h2s, "vsum": h2v},
            "thresholds": {"code": list(h1codes), "gen": {k: [0.0] * len(v) for k, v in sums.items()}, "sum": sums,
                           "trim_h1": trim_h1, "trim": trim, "gent": [0, 0, 0, 0], "sumt": st}}


# ---- the front end -------------------------------------------------------------------------------
r = fitbench.fit_frontend(F, fe(F))
near("front end: gain 0.5", lambda: r[0], 0.5, 5e-4)
near("front end: zero 1 GHz", lambda: r[1] / 1e9, 1.0, 1e-3)
near("front end: pole pair at sqrt(2.2 x 30) GHz", lambda: r[2] / 1e9, math.sqrt(66.0), 0.01)
near("front end: damping (2.2 + 30) / (2 sqrt(66))", lambda: r[3], 32.2 / (2 * math.sqrt(66.0)), 0.002)
near("front end: misfit 0", lambda: r[4], 0.0, 1e-6)
near("front end: no delay", lambda: r[5] * 1e12, 0.0, 0.05)
r = fitbench.fit_frontend(F, fe(F) * np.exp(-2j * math.pi * F * 12.3e-12))
near("front end: a 12.3 ps delay comes back", lambda: r[5] * 1e12, 12.3, 0.06)
near("front end: and the zero behind it", lambda: r[1] / 1e9, 1.0, 0.01)


def pair(zeta):
    s = 1j * F / 5e9
    return 0.5 * (1 + 1j * F / 2e9) / (1 + 2 * zeta * s + s * s)


r = fitbench.fit_frontend(F, pair(0.7))
near("front end: a complex pair, damping 0.7", lambda: r[3], 0.7, 0.002)
near("front end: a complex pair at 5 GHz", lambda: r[2] / 1e9, 5.0, 0.01)
pc, _ = fitbench.fit_blocks(dict(blocks(), fe_ac={"f": F.tolist(), "hre": pair(0.7).real.tolist(), "him": pair(0.7).imag.tolist()}), BASE)
near("fit: a complex pair keeps fe_zeta", lambda: pc["fe_zeta"], 0.7, 0.002)
fails("fit: a resonant pair (damping 0.15) fails its bounds", lambda: fitbench.fit_blocks(
    dict(blocks(), fe_ac={"f": F.tolist(), "hre": pair(0.15).real.tolist(), "him": pair(0.15).imag.tolist()}), BASE), "sanity")
fails("front end: a garbled array fails", lambda: fitbench.fit_blocks(
    dict(blocks(), fe_ac={"f": F.tolist(), "hre": [1.0, float("nan")], "him": [0.0, 0.0]}), BASE), "fe_ac")

# the least squares over all five parameters (fit_lsq) from a start far off: back to a stated front end
def fe_delay(f, g=0.505, fz=1.48e9, fn=3.35e9, zeta=1.21, tau=6.4e-12, p3=None):
    s = 1j * f
    h = g * (1 + s / fz) / (1 + 2 * zeta * s / fn + (s / fn) ** 2) * np.exp(-2j * math.pi * f * tau)
    return h / (1 + s / p3) if p3 else h


r = fitbench.fit_lsq(F, fe_delay(F), (0.4, 10e9, 10e9, 0.7, 0.0))
check("least squares: a stated front end from a start far off", lambda: r is not None, True)
near("least squares: its zero 1.48 GHz", lambda: r[1] / 1e9, 1.48, 1.5e-3)
near("least squares: its pole pair 3.35 GHz", lambda: r[2] / 1e9, 3.35, 3e-3)
near("least squares: its damping 1.21", lambda: r[3], 1.21, 1e-3)
near("least squares: its delay 6.4 ps", lambda: r[5] * 1e12, 6.4, 0.01)
check("least squares: a start with a negative gain gives nothing", lambda: fitbench.fit_lsq(F, fe_delay(F), (-0.5, 1e9, 3e9, 1.0, 0.0)), None)


def lin_best(f, h):
    """the linear fit's least misfit over the 1 ps delay grid (None where it fails at every delay)"""
    best = None
    for tau in np.arange(0.0, 40.5e-12, 1e-12):
        try:
            q = fitbench.fit_rational(f, h * np.exp(2j * math.pi * f * tau))
        except fitbench.FitError:
            continue
        best = q[4] if best is None else min(best, q[4])
    return best


# a third pole at 15 GHz, outside the model's form: the least squares' misfit below the linear fit's
h3 = fe_delay(F, p3=15e9)
check("front end: with a third pole the fit's misfit is at most the linear fit's",
      lambda: fitbench.fit_frontend(F, h3)[4] <= lin_best(F, h3) + 1e-12, True)

# the drawn block's extraction at the typical corner (tests/cases/fe_ac_dfe_core_extracted_typ.txt, from the
# model bench's run on it): the linear fit settles on a first-order solution at every delay, the least squares
# reaches the zero and the pole pair, within the sanity bound on the misfit, and its |H| at 2 GHz within 1 %
case = np.loadtxt(os.path.join(ROOT, "tests", "cases", "fe_ac_dfe_core_extracted_typ.txt"), comments="#")
fx, hx = case[:, 0], case[:, 1] + 1j * case[:, 2]
check("extraction: the case has its 70 points", lambda: len(fx), 70)
check("extraction: the linear fit alone fails at every delay", lambda: lin_best(fx, hx), None)
rx = fitbench.fit_frontend(fx, hx)
check("extraction: the misfit within its bound of 3 %", lambda: rx[4] < fitbench.BOUNDS["fe_rms_rel"][1], True)
check("extraction: a zero and a pole pair within their bounds", lambda: (
    0.05 < rx[1] / 1e9 < 500, 1.0 < rx[2] / 1e9 < 500, 0.4 < rx[3] < 20), (True, True, True))
i2 = int(np.argmin(abs(fx - 2e9)))
near("extraction: |H| near 2 GHz from the fit, over the data's", lambda: abs(
    fitbench._fe_model((rx[0], math.log(rx[1] / 1e9), math.log(rx[2] / 1e9), math.log(rx[3]), rx[5] * 1e9),
                       1j * fx[i2] / 1e9)) / abs(hx[i2]), 1.0, 0.01)

# ---- the pad -------------------------------------------------------------------------------------
R, C, rms = fitbench.fit_pad(F, 1 / 43.0 + 1j * 2 * math.pi * F * 340e-15)
near("pad: 43 ohm", lambda: R, 43.0, 0.01)
near("pad: 340 fF", lambda: C * 1e15, 340.0, 0.1)

# ---- the whole fit ------------------------------------------------------------------------------
p, notes = fitbench.fit_blocks(blocks(), BASE)
near("fit: gm_gain", lambda: p["gm_gain"], 0.5, 5e-4)
near("fit: fe_zero_ghz", lambda: p["fe_zero_ghz"], 1.0, 1e-3)
near("fit: real poles back in the model's form, 2.2 GHz", lambda: p["gm_pole_ghz"], 2.2, 0.005)
near("fit: and 30 GHz", lambda: p["sum_pole_ghz"], 30.0, 0.05)
check("fit: real poles need no fe_zeta", lambda: "fe_zeta" in p, False)
near("fit: pad_extra_ff", lambda: p["pad_extra_ff"], 340.0, 0.1)
near("fit: the termination the pad shows, 43 ohm, for the model's channel", lambda: p["odt_ohm"], 43.0, 0.01)
near("fit: h2 step 0.6 mV a code", lambda: p["h2_step_mv"], 0.6, 1e-9)
check("fit: the h1 table's codes", lambda: p["h1_tap_mv"]["code"], H1_CODES)
check("fit: +h1, the mean rise of slicers 0 and 2", lambda: [round(x, 9) for x in p["h1_tap_mv"]["plus"]], H1_PLUS)
check("fit: -h1, the mean fall of slicers 1 and 3", lambda: [round(x, 9) for x in p["h1_tap_mv"]["minus"]], H1_MINUS)
near("fit: the model's +h1 at code 10 between codes 4 and 16", lambda: frontend.h1_tap_mv(p, 0, 10), 7.6 + 6 * 18.4 / 12, 1e-9)
near("fit: trim lower (s 1, jkp) 3.6, measured, not the h1 step", lambda: p["trim_step_mv"][0], 3.6, 1e-9)
near("fit: trim raise (s 0, jkn) 4.1", lambda: p["trim_step_mv"][1], 4.1, 1e-9)
check("fit: offsets are minus the code-0 thresholds", lambda: [round(x, 9) for x in p["slicer_offset_mv"]], [3.0, 1.0, -2.0, -0.5])
check("fit: tap bits 6", lambda: (p["h1_bits"], p["h2_bits"], p["trim_bits"]), (6, 6, 5))
check("fit: the comment is the fit's (generated, its corner), not the base set's",
      lambda: p["_comment"].startswith("Generated by model/fitbench.py") and p["corner"] in p["_comment"]
      and "typed by hand" not in p["_comment"], True)
check("fit: the sources are the fit's notes", lambda: p["_sources"] == {"fit": notes}, True)
check("fit: the notes hold no '='", lambda: any("=" in n for n in notes), False)
p2, _ = fitbench.fit_blocks(blocks(plus=H1_MINUS, minus=H1_PLUS), BASE)
check("fit: the h1 sides the other way round, the trim steps unchanged", lambda: (
    [round(x, 9) for x in p2["h1_tap_mv"]["plus"]], [round(x, 9) for x in p2["h1_tap_mv"]["minus"]],
    round(p2["trim_step_mv"][0], 9), round(p2["trim_step_mv"][1], 9)), (H1_MINUS, H1_PLUS, 3.6, 4.1))


def fit_trim_h1(at):
    """The trim steps read from code AT's thresholds, the trims' own built on code 4's."""
    b = blocks()
    b["thresholds"]["trim_h1"] = at
    return fitbench.fit_blocks(b, BASE)[0]["trim_step_mv"]


near("fit: the lowering trim read from code 1's thresholds is (7.6 - 2) / 8 a value less (the name is used)",
     lambda: fit_trim_h1(1)[0], 3.6 - (7.6 - 2.0) / 8, 1e-9)
near("fit: read from code 16's, (26 - 7.6) / 8 a value more",
     lambda: fit_trim_h1(16)[0], 3.6 + (26.0 - 7.6) / 8, 1e-9)


def th_edit(fn):
    b = blocks()
    fn(b["thresholds"])
    return fitbench.fit_blocks(b, BASE)


def drop_code(th, c):
    i = th["code"].index(c)
    th["code"].pop(i)
    for k in th["sum"]:
        th["sum"][k].pop(i)


fails("fit: h1 codes without full scale (63) fail", lambda: th_edit(lambda th: drop_code(th, 63)), "full scale")
fails("fit: h1 codes without code 0 fail", lambda: th_edit(lambda th: drop_code(th, 0)), "from 0")
fails("fit: h1 codes out of order fail", lambda: th_edit(lambda th: th.update(code=[0, 4, 1, 16, 63])), "rise")
fails("fit: a slicer's thresholds one short fail", lambda: th_edit(lambda th: th["sum"]["s2"].pop()), "s2")
fails("fit: a slicer missing fails", lambda: th_edit(lambda th: th["sum"].pop("s3")), "s3")
fails("fit: trim_h1 not among the codes fails", lambda: th_edit(lambda th: th.update(trim_h1=5)), "trim_h1")
fails("fit: a code 4.0 (not an integer) fails", lambda: th_edit(lambda th: th.update(code=[0, 1, 4.0, 16, 63])), "integers")
fails("fit: a falling -h1 side fails", lambda: fitbench.fit_blocks(blocks(minus=[0.0, 1.5, 5.8, 5.0, 62.0]), BASE), "sanity")
p3, _ = fitbench.fit_blocks(blocks(lower=4.1, rise=3.6, trim=5), BASE)
check("fit: the trim steps the other way round (trim 5)", lambda: (round(p3["trim_step_mv"][0], 9), round(p3["trim_step_mv"][1], 9)),
      (4.1, 3.6))
fails("fit: a lowering step twice the raising one fails the pair bound", lambda: fitbench.fit_blocks(blocks(lower=8.2, rise=4.1), BASE), "sanity")
fails("fit: a lowering step half the raising one fails the pair bound", lambda: fitbench.fit_blocks(blocks(lower=1.8, rise=4.1), BASE), "sanity")
fails("fit: trim steps of 40 mV fail their bounds", lambda: fitbench.fit_blocks(blocks(lower=40.0, rise=40.0), BASE), "sanity")


# the trim's reach: a fourth set at full scale (31), slicers 0, 2 lowered by 60 mV and 1, 3 raised by 66 mV from code C
def with_full(low=60.0, rise=66.0, full=31, b=None):
    b = copy.deepcopy(b or blocks())
    th = b["thresholds"]
    i = th["code"].index(th["trim_h1"])
    sc = [th["sum"][f"s{k}"][i] for k in range(4)]
    th["full"] = full
    th["sumf"] = [sc[0] - low * 1e-3, sc[1] + rise * 1e-3, sc[2] - low * 1e-3, sc[3] + rise * 1e-3]
    th["genf"] = [0, 0, 0, 0]
    return b


pf, notes_f = fitbench.fit_blocks(with_full(), BASE)
near("fit: the trim's reach lowering, 60 mV at 31", lambda: pf["trim_reach_mv"][0], 60.0, 1e-9)
near("fit: the trim's reach raising, 66 mV at 31", lambda: pf["trim_reach_mv"][1], 66.0, 1e-9)
check("fit: the step measured at trim 8", lambda: pf["trim_step_at"], 8)
near("fit: the steps stay the small-signal ones", lambda: pf["trim_step_mv"][0], 3.6, 1e-9)
check("fit: without the fourth set no reach (a linear trim)", lambda: "trim_reach_mv" in p or "trim_step_at" in p, False)
pf2, _ = fitbench.fit_blocks(with_full(low=66.0, rise=60.0), BASE)
check("fit: the reaches the other way round", lambda: [round(x, 9) for x in pf2["trim_reach_mv"]], [66.0, 60.0])
fails("fit: a reach of 20 mV (0.18 of the straight line, below the change at 8 values) fails its bound",
      lambda: fitbench.fit_blocks(with_full(low=20.0), BASE), "sanity")
fails("fit: a full scale that is not 31 fails", lambda: fitbench.fit_blocks(with_full(full=30), BASE), "full scale")
fails("fit: a reach of twice the straight line fails its bound", lambda: fitbench.fit_blocks(with_full(low=230.0), BASE), "sanity")


def no_sumf():
    b = with_full()
    del b["thresholds"]["sumf"]
    return fitbench.fit_blocks(b, BASE)


fails("fit: a fourth set without sumf fails", no_sumf, "sumf")


def no_sumt():
    b = blocks()
    del b["thresholds"]["sumt"]
    return fitbench.fit_blocks(b, BASE)


def trim_zero():
    b = blocks()
    b["thresholds"]["trim"] = 0
    return fitbench.fit_blocks(b, BASE)


fails("fit: thresholds without sumt fail", no_sumt, "sumt")
fails("fit: a trim of 0 fails", trim_zero, "trim")


def swapped_h2():
    b = blocks()
    b["h2"]["sign"] = [1.2 - x for x in b["h2"]["sign"]]
    return fitbench.fit_blocks(b, BASE)


fails("fit: h2 with its signs swapped (falling) fails", swapped_h2, "monotonic")
fails("fit: an h1 of 20 mV a code fails its bounds", lambda: fitbench.fit_blocks(
    blocks(plus=[20.0 * c for c in H1_CODES], minus=[20.0 * c for c in H1_CODES]), BASE), "sanity")
fails("fit: +h1 twice -h1 fails the pair bound", lambda: fitbench.fit_blocks(
    blocks(plus=[2 * x for x in H1_MINUS]), BASE), "sanity")
fails("fit: a gain off from the dc sweep fails", lambda: fitbench.fit_blocks(
    dict(blocks(), dcpad=blocks(g=1.0)["dcpad"]), BASE), "dc sweep")


def missing(k):
    b = blocks()
    del b[k]
    return fitbench.fit_blocks(b, BASE)


for k in ("fe_ac", "pad_y", "h2", "thresholds", "tap_bits"):
    fails(f"fit: {k} missing fails", lambda k=k: missing(k), "missing")


def nan_threshold():
    b = blocks()
    b["thresholds"]["sum"]["s2"][2] = float("nan")
    return fitbench.fit_blocks(b, BASE)


fails("fit: a NaN threshold fails", nan_threshold, "finite")
fails("fit: a pad of 400 ohm fails its bounds", lambda: fitbench.fit_blocks(blocks(r=400.0), BASE), "sanity")

# ---- the front end's new parameters in the model (model/frontend.py, model/stateye.py) -------------
from model import channel, stateye  # noqa: E402
ff = np.linspace(1e7, 20e9, 2000)
spec = channel.pulse_spectrum(ff, 500e-12)
ph = np.ones_like(ff, complex)
two = dict(BASE, gm_pole_ghz=2.2, sum_pole_ghz=30.0)
pair_form = dict(BASE, gm_pole_ghz=math.sqrt(66.0), sum_pole_ghz=math.sqrt(66.0), fe_zeta=32.2 / (2 * math.sqrt(66.0)))
t1, v1 = frontend.slicer_pulse(frontend.check(two), ff, ph, spec, 1.0)
t2, v2 = frontend.slicer_pulse(frontend.check(pair_form), ff, ph, spec, 1.0)
near("model: a pole pair with damping >= 1 is the two real poles", lambda: float(np.max(np.abs(v1 - v2))), 0.0, 1e-6 * float(np.max(np.abs(v1))))
t3, v3 = frontend.slicer_pulse(frontend.check(dict(two, fe_zero_ghz=1.0)), ff, ph, spec, 1.0)
check("model: a zero at 1 GHz raises the pulse's peak", lambda: bool(v3.max() > 1.02 * v1.max()), True)
fails("model: a zero at 0.01 GHz is out of range", lambda: frontend.check(dict(BASE, fe_zero_ghz=0.01)), "fe_zero_ghz")
fails("model: a damping of 0.1 is out of range", lambda: frontend.check(dict(BASE, fe_zeta=0.1)), "fe_zeta")
pp0 = stateye.pad_pulse(90.0, "coupled", 0.0)
pp3 = stateye.pad_pulse(90.0, "coupled", 300.0)
check("model: 300 fF more at the pad lowers the pad pulse's peak", lambda: bool(pp3.v.max() < pp0.v.max()), True)
near("model: ... and leaves its settled swing", lambda: pp3.swing - pp0.swing, 0.0, 1e-9)

# ---- the command line --------------------------------------------------------------------------
with tempfile.TemporaryDirectory() as td:
    good = os.path.join(td, "good.json")
    with open(good, "w") as f:
        json.dump(blocks(), f)
    bad = os.path.join(td, "bad.json")
    bb = blocks()
    bb["h2"]["vsum"][3] = "x"
    with open(bad, "w") as f:
        json.dump(bb, f)
    out = os.path.join(td, "params.json")
    run = subprocess.run([sys.executable, "-m", "model.fitbench", "--blocks", good, "--out", out], cwd=ROOT,
                         capture_output=True, text=True)
    check("command line: exit 0 on good input", lambda: run.returncode, 0)
    figs = [l for l in run.stdout.splitlines() if "=" in l]
    check("command line: the two figures and no other '=' line", lambda: [l.split(" = ")[0] for l in figs],
          ["stateye_width_ui", "stateye_height_mv"])
    check("command line: the figures are finite", lambda: all(math.isfinite(float(l.split(" = ")[1])) for l in figs), True)
    fig = dict(l.split(" = ") for l in figs)
    check("command line: the width a fraction of a UI (0 to 1), the height above 1 mV (not the other way round)",
          lambda: (0.0 < float(fig["stateye_width_ui"]) <= 1.0, float(fig["stateye_height_mv"]) > 1.0), (True, True))
    check("command line: the parameter file reads back", lambda: frontend.load(out)["h2_step_mv"] == 0.6, True)
    run = subprocess.run([sys.executable, "-m", "model.fitbench", "--blocks", bad], cwd=ROOT, capture_output=True, text=True)
    check("command line: non-zero exit on a garbled value", lambda: run.returncode != 0, True)
    check("command line: no figure on a garbled value", lambda: "=" in run.stdout, False)
    run = subprocess.run([sys.executable, "-m", "model.fitbench", "--blocks", os.path.join(td, "none.json")], cwd=ROOT,
                         capture_output=True, text=True)
    check("command line: non-zero exit on a missing file", lambda: run.returncode != 0, True)



# ---- the printed figures by name: main() on the good input with the statistical eye replaced by one of
# known width and height (unequal, and a swap of the two would show in both)
class KnownEye:
    board_mm = 90.0

    def __init__(self, params, *a, **kw):
        pass

    def best_taps(self, *a, **kw):
        return 7, 3

    def stateye(self, h1, h2, **kw):
        return {"width_ui": 0.6125, "height_mv": 87.25, "pairs": {"p": {"phase_ps": -12.5}}, "worst": "p"}


def main_with(eye_cls, argv):
    real = fitbench.stateye.Eye
    fitbench.stateye.Eye = eye_cls
    buf = io.StringIO()
    try:
        with contextlib.redirect_stdout(buf):
            rc = fitbench.main(argv)
    finally:
        fitbench.stateye.Eye = real
    return rc, buf.getvalue()


with tempfile.TemporaryDirectory() as td:
    good = os.path.join(td, "good.json")
    with open(good, "w") as f:
        json.dump(blocks(), f)
    rc, text = main_with(KnownEye, ["--blocks", good])
    check("printed figures: main() exits 0 with the known eye", lambda: rc, 0)
    check("printed figures: the width under its own name, the height under its own (0.6125 UI, 87.25 mV)",
          lambda: [l for l in text.splitlines() if " = " in l], ["stateye_width_ui = 0.6125", "stateye_height_mv = 87.250"])
    check("printed figures: the known eye's best taps in the log", lambda: "best taps h1 7 h2 3 (model)" in text, True)

done()
