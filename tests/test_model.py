"""test_model.py: the statistical model's known answers (model/stateye.py, model/frontend.py, model/pinmodel.py).
    python3 tests/test_model.py
Known answers, computed by hand in the comments:
  - Gaussian noise alone closes the eye by 2 x 7.03 sigma at 1e-12 (Q^-1(1e-12) = 7.034), at two sigmas;
  - a pulse with stated cursors gives the eye by hand: D = c0 - 2 sum |residual_k| less 2 sigma
    Q^-1(BER x 4 / m), m the number of the four (b1, b2) combinations at the worst case;
  - the taps: the eye against the h1 and the h2 code follows D = c0 - 2|c1/2 - H1| - 2|c2/2 - H2|, so
    a swapped tap sign (the eye shrinking from code 0) or a step off by 2 (no gain at the code that
    cancels the cursor) fails; the same for the conditioned eye c0 - |c2 - 2 H2| - |c3|;
  - slicer offsets: +-5 mV on one pair close that pair's eye by 10 mV; calibrated trims restore it;
  - the margin map against VREF: the margin moves 1000 G VDDQ 0.0045 = 2.738 mV a code;
  - garbled or missing parameters and fit inputs fail; fit() recovers known parameters from synthetic
    block results; PinModel: PRBS7 with zero errors at good codes, exact injected errors, stuck
    slicers, calibration mode, idle, code checks; the command line prints its figures.
"""
import copy
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import frontend, stateye  # noqa: E402
from model.checks import check, done, fails, near, scratch  # noqa: E402

TMP = scratch("test_model_")  # every file this test writes, removed when it ends
from model.pinmodel import PinModel  # noqa: E402

BASE = frontend.load()


def qinv(p):
    """Q^-1(p) by bisection on erfc."""
    lo, hi = 0.0, 40.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if 0.5 * math.erfc(mid / math.sqrt(2)) > p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def params(**kw):
    p = copy.deepcopy(BASE)
    # h1: 5 mV a code on both sides, a straight table from code 0 to full scale
    p.update(jitter_ps_rms=0.0, noise_mv_rms=1.0, h1_tap_mv={"code": [0, 63], "plus": [0.0, 315.0], "minus": [0.0, 315.0]},
             h2_step_mv=2.0,
             slicer_offset_mv=[0.0, 0.0, 0.0, 0.0], strobe_t0_ps=0.0, strobe_step_ps=10.0)
    p.update(kw)
    return p


TC = 1500.0  # ps, the stated pulse's centre


def stated_pulse(cur):
    """A slicer pulse (t in s, v in mV) whose value is cur[k] flat within +-40 ps of TC + k UI:
    the main bump a trapezoid (flat +-50 ps, 100 ps ramps: half height at TC +- 100 ps, so its centre
    is TC), every other cursor a plateau of +-100 ps with 20 ps ramps."""
    t = np.arange(0, 8000.0, 1.0)
    v = np.zeros_like(t)
    c0 = cur[0]
    v += c0 * np.clip((150 - np.abs(t - TC)) / 100, 0, 1)
    for k, c in cur.items():
        if k == 0:
            continue
        v += c * np.clip((120 - np.abs(t - (TC + 500 * k))) / 20, 0, 1)
    return t * 1e-12, v


def eye_of(cur, pad_low_v=0.8, **kw):
    return stateye.Eye(params(**kw), pulse=stated_pulse(cur), pad_low_v=pad_low_v)


def height(e, h1, h2, **kw):
    b = e.bounds([0.0], h1, h2, trim_sign=[0] * 4, trim_mag=[0] * 4, **kw)
    return min(U[0] - L[0] for U, L in b.values())


Q12 = qinv(1e-12)
near("Q^-1(1e-12) is 7.034", lambda: Q12, 7.034, 0.001)

# ---- Gaussian noise alone ---------------------------------------------------------------------------
for sig in (1.0, 2.0):
    e = eye_of({0: 200.0}, noise_mv_rms=sig)
    near(f"noise alone, sigma {sig:g} mV: height = 200 - 2 x 7.034 sigma",
         lambda: height(e, 0, 0), 200 - 2 * Q12 * sig, 0.03)
e = eye_of({0: 200.0})
near("noise alone: the widest opening is just above the 0s' contour, where 200 (150 - |t|) / 100 > 2 x 7.03",
     # class 1 is 200 (150 - |t|)/100 - 7.03 at the contour, class 0 is +7.03: open for |t| < 150 - 7.03 ps
     lambda: e.stateye(0, 0)["width_ui"] * 500, 2 * (150 - Q12), 2.5)

# ---- stated cursors ----------------------------------------------------------------------------------
e = eye_of({0: 200.0, 3: 20.0, -1: 10.0})
# worst class-1 case b3 = b-1 = 0 (weight 1/4), class 0 b3 = b-1 = 1: D = 200 - 20 - 10 = 170
near("stated cursors c0 200, c3 20, c-1 10: height = 170 - 2 Q^-1(4e-12)", lambda: height(e, 0, 0),
     170 - 2 * qinv(4e-12), 0.05)
near("stated cursors: conditioned eye, no noise, = 170", lambda: e.conditioned_eye(stateye.prbs7(127), 0, 0.0)[0],
     170.0, 1e-9)


def taps_expected(a, b, c1=40.0, c2=16.0, s1=5.0, s2=2.0):
    r1, r2 = c1 / 2 - a * s1, c2 / 2 - b * s2
    m = (2 if abs(r1) < 1e-9 else 1) * (2 if abs(r2) < 1e-9 else 1)
    return 200 - 2 * abs(r1) - 2 * abs(r2) - 2 * qinv(4e-12 / m)


et = eye_of({0: 200.0, 1: 40.0, 2: 16.0})
got = {}
for a in range(0, 9):
    got[(a, 4)] = near(f"taps: h1 code {a}, h2 code 4: height by hand", lambda: height(et, a, 4), taps_expected(a, 4), 0.05)
for b in range(0, 9):
    got[(4, b)] = near(f"taps: h1 code 4, h2 code {b}: height by hand", lambda: height(et, 4, b), taps_expected(4, b), 0.05)
# the direction and amount: h1 code 4 cancels c1/2 = 20 mV (a swapped sign would lose 40 mV, a step off
# by 2 would gain nothing), h2 code 4 cancels c2/2 = 8 mV
near("h1 code 4 against 0 opens the eye by 40 mV (less the noise-tail change)",
     lambda: height(et, 4, 4) - height(et, 0, 4), 40 - 2 * (qinv(1e-12) - qinv(2e-12)), 0.05)
near("h2 code 4 against 0 opens the eye by 16 mV (less the noise-tail change)",
     lambda: height(et, 4, 4) - height(et, 4, 0), 16 - 2 * (qinv(1e-12) - qinv(2e-12)), 0.05)
check("best_taps finds (4, 4)", lambda: et.best_taps(0.0), (4, 4))
ec = eye_of({0: 200.0, 1: 40.0, 2: 16.0, 3: 20.0})
for b, want in ((0, 164.0), (4, 180.0), (8, 164.0), (2, 172.0)):
    # conditioned on the previous bit: c0 - |c2 - 2 H2| - |c3|, H2 = 2 mV x code
    near(f"conditioned eye, h2 code {b}: {want:g} mV", lambda: ec.conditioned_eye(stateye.prbs7(127), b, 0.0)[0], want, 1e-9)

# ---- offsets and trims --------------------------------------------------------------------------------
eo = eye_of({0: 200.0}, slicer_offset_mv=[5.0, -5.0, 0.0, 0.0], trim_step_mv=[1.93, 1.79])
b = eo.bounds([0.0], 0, 0, trim_sign=[0] * 4, trim_mag=[0] * 4)
near("offsets +5 / -5 mV on the even pair close its eye by 10 mV", lambda: (b["even"][0] - b["even"][1])[0],
     190 - 2 * qinv(2e-12), 0.05)
near("the odd pair (no offset) keeps its eye", lambda: (b["odd"][0] - b["odd"][1])[0], 200 - 2 * Q12, 0.05)
check("calibrated trims for +5 / -5 mV: s 0 mag 3 (5 / 1.79), s 1 mag 3 (5 / 1.93)",
      lambda: eo.calibrated_trims()[0][:2] + eo.calibrated_trims()[1][:2], [0, 1, 3, 3])
bc = eo.bounds([0.0], 0, 0)
near("calibrated trims restore the even pair within one trim step",
     lambda: (bc["even"][0] - bc["even"][1])[0], 200 - 2 * Q12, 1.93)

# ---- margin map against VREF ----------------------------------------------------------------------------
G = BASE["gm_gain"]
vref31 = 1.2 * (0.600 + 0.0045 * 31)
em = eye_of({0: 200.0}, pad_low_v=vref31 - 0.1 / G)   # y_dc(31) = -100 mV: the eye centred
mm = em.margin_map(0, 0, [0] * 4, [0] * 4)
step = 1000 * G * 1.2 * 0.0045
near("margin at VREF 31, strobe 0 (the centre): 100 - 7.03", lambda: mm[31, 0], 100 - Q12, 0.05)
near("margin at VREF 32: 2.738 mV less", lambda: mm[32, 0], 100 - Q12 - step, 0.05)
near("margin at VREF 0: the lower side, 100 - 31 x 2.738 - 7.03", lambda: mm[0, 0], 100 - 31 * step - Q12, 0.05)
check("margin at strobe 20 (200 ps from the centre, no pulse there) is negative", lambda: bool(mm[31, 20] < 0), True)
check("margin map is 64 x 64", lambda: mm.shape, (64, 64))

# ---- parameters ---------------------------------------------------------------------------------------
check("default parameters load (gm_gain as the file types it)", lambda: frontend.load()["gm_gain"],
      json.load(open(frontend.DEFAULT))["gm_gain"])
for key, val, pat in (("gm_gain", "0.5", "gm_gain"), ("h1_tap_mv", {"code": [0, 63], "plus": [0.0]}, "h1_tap_mv"),
                      ("noise_mv_rms", float("nan"), "noise_mv_rms"), ("h1_bits", 5.0, "h1_bits"),
                      ("slicer_offset_mv", [1, 2, 3], "slicer_offset_mv"), ("ber", 2.0, "ber")):
    p = copy.deepcopy(BASE)
    p[key] = val
    fails(f"garbled parameter {key} = {val!r} fails", lambda: frontend.check(p), pat)
p = copy.deepcopy(BASE)
del p["strobe_step_ps"]
fails("missing parameter fails", lambda: frontend.check(p), "strobe_step_ps missing")
fd, bad = tempfile.mkstemp(suffix=".json", dir=TMP)
with os.fdopen(fd, "w") as f:
    f.write("{ not json")
fails("a parameter file that is not JSON fails", lambda: frontend.load(bad), "not JSON")
fails("a missing parameter file fails", lambda: frontend.load("/nonexistent.json"), "cannot read")
fails("Eye rejects garbled parameters", lambda: stateye.Eye({"gm_gain": 1}), "missing")

# ---- fit on synthetic block results with known parameters ------------------------------------------------
KNOWN = dict(gm_gain=0.48, sum_pole_ghz=50.0, gm_pole_ghz=30.0, h1=(6.5, 7.25), h2=2.4, trim=(1.7, 1.6),
             thr=(-4.0, 2.0, -1.5, 0.5), ap=6.0, step=14.0, t0=-20.0)
vd = np.linspace(-0.35, 0.35, 71)
f = np.logspace(8, 11.5, 200)
tau = 1 / (2 * math.pi * KNOWN["sum_pole_ghz"] * 1e9)
ts = np.linspace(0, 100e-12, 201)
codes = np.arange(32)
codes64 = np.arange(64)      # the h1 table runs to its full scale (6 bits)
blocks = {
    "gm_dc": {"vd": vd.tolist(), "vsum": (KNOWN["gm_gain"] * vd + 0.003 - 0.05 * vd ** 3).tolist()},
    "gm_ac": {"f": f.tolist(), "mag": (KNOWN["gm_gain"] / np.sqrt((1 + (f / 30e9) ** 2) * (1 + (f / 50e9) ** 2))).tolist()},
    "sum_step": {"t": ts.tolist(), "v": (0.3 * (1 - np.exp(-ts / tau))).tolist()},
    "h1": {"code": codes64.tolist(), "plus_mv": (KNOWN["h1"][0] * codes64).tolist(), "minus_mv": (KNOWN["h1"][1] * codes64).tolist()},
    "h2": {"code": codes.tolist(), "mv": (KNOWN["h2"] * codes).tolist()},
    "trim": {"code": codes.tolist(), "lower_mv": (KNOWN["trim"][0] * codes).tolist(), "raise_mv": (KNOWN["trim"][1] * codes).tolist()},
    "offsets": {"threshold_mv": list(KNOWN["thr"])},
    "aperture": {"fall_ps": [30.0, 33.0, 36.0], "rise_ps": [38.0, 41.0, 44.0]},
    "strobe": {"code": list(range(64)), "delay_ps": (960 + KNOWN["step"] * np.arange(64)).tolist(), "t0_ps": KNOWN["t0"]},
}
fit = frontend.fit(blocks, BASE)
print("fitted parameters (model, from synthetic block results):")
print(frontend.describe(fit))
near("fit: gm_gain (cubic term and offset in the sweep)", lambda: fit["gm_gain"], KNOWN["gm_gain"], 0.003)
near("fit: summing-node pole from the step", lambda: fit["sum_pole_ghz"], 50.0, 0.5)
near("fit: transconductor pole from the ac sweep", lambda: fit["gm_pole_ghz"], 30.0, 0.6)
near("fit: h1 table, +h1 slicers at code 37", lambda: frontend.h1_tap_mv(fit, 0, 37), 6.5 * 37, 1e-9)
near("fit: h1 table, -h1 slicers at code 37", lambda: frontend.h1_tap_mv(fit, 1, 37), 7.25 * 37, 1e-9)
check("fit: h1 table at every code 0 to 63", lambda: fit["h1_tap_mv"]["code"], list(range(64)))
near("fit: h2 step", lambda: fit["h2_step_mv"], 2.4, 1e-9)
check("fit: trim steps", lambda: [round(x, 9) for x in fit["trim_step_mv"]], [1.7, 1.6])
check("fit: offsets are minus the thresholds", lambda: fit["slicer_offset_mv"], [4.0, -2.0, 1.5, -0.5])
near("fit: aperture width", lambda: fit["aperture_width_ps"], 6.0, 1e-9)
near("fit: strobe step", lambda: fit["strobe_step_ps"], 14.0, 1e-9)
near("fit: strobe t0", lambda: fit["strobe_t0_ps"], -20.0, 1e-9)
bad = copy.deepcopy(blocks)
bad["h1"]["plus_mv"][5] = 0.0
fails("fit: a non-monotonic h1 fails", lambda: frontend.fit(bad, BASE), "must rise")
bad = copy.deepcopy(blocks)
bad["h2"]["mv"][5] = 0.0
fails("fit: a non-monotonic h2 fails", lambda: frontend.fit(bad, BASE), "not monotonic")
bad = copy.deepcopy(blocks)
bad["h2"]["mv"] = bad["h2"]["mv"][:-1]
fails("fit: arrays of unequal length fail", lambda: frontend.fit(bad, BASE), "one length")
bad = copy.deepcopy(blocks)
bad["gm_dc"]["vsum"][3] = float("nan")
fails("fit: a NaN fails", lambda: frontend.fit(bad, BASE), "finite")
bad = copy.deepcopy(blocks)
del bad["strobe"]["t0_ps"]
fails("fit: a missing entry fails", lambda: frontend.fit(bad, BASE), "t0_ps missing")
fails("fit: an unknown block fails", lambda: frontend.fit({"gmdc": {}}, BASE), "unknown")
bad = copy.deepcopy(blocks)
bad["gm_ac"]["mag"] = [0.5] * 200
fails("fit: an ac sweep that never reaches -3 dB fails", lambda: frontend.fit(bad, BASE), "-3 dB")

# ---- PinModel ----------------------------------------------------------------------------------------------
pm = PinModel(BASE, 3, seed=7)
GOOD = dict(vref=31, strobe=0, h1=2, h2=2, trim_sign=[0, 0, 0, 0], trim_mag=[3, 1, 2, 2], fsel=0, fval=0, cal_en=0)
pm.set_codes(**GOOD)


def bits_of(m, nwords):
    out = []
    for _ in range(nwords):
        w = m.word8()
        out += [(w >> i) & 1 for i in range(8)]
    return np.array(out)


ref = stateye.prbs7(8 * 1100)
got = bits_of(pm, 1000)
check("PinModel: PRBS7 at good codes, 8000 bits, no errors (aligned from the first bit)",
      lambda: int((got[16:] != ref[16:8000]).sum()), 0)
pm.inject_errors([3, 10, 100])
got = bits_of(pm, 20)
check("PinModel: injected errors at 3, 10, 100 are exactly those bits",
      lambda: np.nonzero(got != ref[8000:8160])[0].tolist(), [3, 10, 100])
pm2 = PinModel(BASE, 0, seed=1)
pm2.set_codes(**GOOD)
pm2.set_fault(stuck={1: 1})
got = bits_of(pm2, 200)
r = stateye.prbs7(1600)
# slicer 1 decides the even bits after a 0; stuck at 1, every even 0 after a 0 reads 1
sel = np.array([(i % 2 == 0) and i > 0 and got[i - 1] == 0 for i in range(1600)])
check("PinModel: slicer 1 stuck at 1 makes every even bit after a 0 a 1", lambda: bool(np.all(got[sel] == 1)), True)
check("PinModel: ... and errors appear", lambda: bool((got != r).sum() > 0), True)
pm2.set_fault()
pm2.set_codes(**dict(GOOD, cal_en=1, fsel=1, fval=1))
pm2.set_fault(offset_mv=[20.0, -20.0, -20.0, 20.0])
got = bits_of(pm2, 50)
check("PinModel: calibration, fval 1: slicers 0 (+20 mV) and 2 (-20 mV) give 1 and 0",
      lambda: (int(got[0::2].min()), int(got[1::2].max())), (1, 0))
pm2.set_codes(**dict(GOOD, cal_en=1, fsel=1, fval=0, trim_sign=[0, 0, 0, 0], trim_mag=[0, 0, 0, 0]))
got = bits_of(pm2, 50)
check("PinModel: calibration, fval 0: slicers 1 (-20 mV) and 3 (+20 mV) give 0 and 1",
      lambda: (int(got[0::2].max()), int(got[1::2].min())), (0, 1))
pm2.set_codes(**dict(GOOD, cal_en=1, fsel=1, fval=0, trim_sign=[0, 1, 0, 0], trim_mag=[0, 15, 0, 0]))
got = bits_of(pm2, 50)
check("PinModel: trim s 1 mag 15 (-20 + 29 mV) turns slicer 1 to 1", lambda: int(got[0::2].min()), 1)
check("PinModel: offset_mv reports the fault", lambda: pm2.offset_mv(1), -20.0)
pm2.set_fault()
check("PinModel: offset_mv without a fault is the parameters'", lambda: [pm2.offset_mv(k) for k in range(4)],
      BASE["slicer_offset_mv"])
pm2.set_codes(**GOOD)
pm2.set_source("idle")
bits_of(pm2, 20)
check("PinModel: idle reads 1s", lambda: pm2.word8(), 0xFF)
fails("PinModel: vref 64 fails", lambda: pm2.set_codes(**dict(GOOD, vref=64)), "vref")
fails("PinModel: h1 beyond h1_bits fails", lambda: pm2.set_codes(**dict(GOOD, h1=1 << BASE["h1_bits"])), "h1")
fails("PinModel: a trim list of three fails", lambda: pm2.set_codes(**dict(GOOD, trim_mag=[0, 0, 0])), "four")
fails("PinModel: an unknown source fails", lambda: pm2.set_source("prbs31"), "kind")
fails("PinModel: pin 8 fails", lambda: PinModel(BASE, 8, 0), "pin")
check("PinModel: best_taps at the lane's strobe phase", lambda: pm.best_taps(), pm.eye.best_taps(
    pm.eye.strobe_phase(0), trim_sign=GOOD["trim_sign"], trim_mag=GOOD["trim_mag"]))
mp = pm.margin_map()
check("PinModel: margin map 64 x 64 with passing points", lambda: (mp.shape, bool((mp > 0).any())), ((64, 64), True))

# the word stream against the margin map (both without strobe jitter, which word8 leaves out): the most
# closed strobe code gives errors, the best point none
NOJIT = dict(copy.deepcopy(BASE), jitter_ps_rms=0.0)
pmj = PinModel(NOJIT, 3, seed=11)
pmj.set_codes(**GOOD)
mp0 = pmj.margin_map()
iv, isb = np.unravel_index(int(np.argmax(mp0)), mp0.shape)
worst_s = int(np.argmin(mp0[31]))


def errors_at(vref, strobe, nwords=250):
    m = PinModel(NOJIT, 3, seed=11)
    m.set_codes(**dict(GOOD, vref=int(vref), strobe=int(strobe)))
    got = bits_of(m, nwords)
    r = stateye.prbs7(8 * nwords)
    # the phase wrap may move the decided bit by one: count the better of the two alignments
    return min(int((got[40:-1] != r[40:-1]).sum()), int((got[41:] != r[40:-1]).sum()), int((got[40:-1] != r[41:]).sum()))


check("word8 against the margin map: no error at the map's best point", lambda: errors_at(iv, isb), 0)
check("word8 against the margin map: the most closed strobe code at VREF 31 is closed by over 20 mV",
      lambda: bool(mp0[31, worst_s] < -20), True)
check("word8 against the margin map: ... and gives errors there", lambda: errors_at(31, worst_s) > 0, True)

# ---- the command line ------------------------------------------------------------------------------------------
r = subprocess.run([sys.executable, "-m", "model.stateye", "--params", frontend.DEFAULT], cwd=ROOT,
                   capture_output=True, text=True)
print(r.stdout)
check("command line: exit 0", lambda: r.returncode, 0)
check("command line: prints stateye_width_ui and stateye_height_mv as numbers",
      lambda: all(any(l.startswith(n + " = ") and math.isfinite(float(l.split("=")[1])) for l in r.stdout.splitlines())
                  for n in ("stateye_width_ui", "stateye_height_mv")), True)
check("command line: says it is an estimate", lambda: "estimate" in r.stdout, True)
with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False, dir=TMP) as f:
    f.write(" ".join(str(x) for x in stateye.prbs7(127)))
rb = subprocess.run([sys.executable, "-m", "model.stateye", "--h1", "2", "--h2", "2", "--strobe", "0", "--bits", f.name],
                    cwd=ROOT, capture_output=True, text=True)
e90 = stateye.Eye(BASE)
near("command line: conditioned eye for given bits and codes = Eye.conditioned_eye",
     lambda: float([l for l in rb.stdout.splitlines() if l.startswith("conditioned_eye_mv = ")][0].split("=")[1]),
     e90.conditioned_eye(stateye.prbs7(127), 2, e90.strobe_phase(0))[0], 0.001)
with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False, dir=TMP) as f:
    f.write("0 1 2 1")
rb = subprocess.run([sys.executable, "-m", "model.stateye", "--bits", f.name], cwd=ROOT, capture_output=True, text=True)
check("command line: a garbled bit file exits 2", lambda: rb.returncode, 2)
with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False, dir=TMP) as f:
    json.dump(blocks, f)
rf = subprocess.run([sys.executable, "-m", "model.frontend", "--fit", f.name], cwd=ROOT, capture_output=True, text=True)
check("command line: the fit prints the fitted h2 step", lambda: "h2_step_mv = 2.4" in rf.stdout, True)
with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False, dir=TMP) as f:
    p = copy.deepcopy(BASE)
    p["gm_gain"] = "high"
    json.dump(p, f)
r = subprocess.run([sys.executable, "-m", "model.stateye", "--params", f.name], cwd=ROOT, capture_output=True, text=True)
check("command line: garbled parameters exit 2 and print no figure",
      lambda: (r.returncode, "stateye_height_mv" in r.stdout), (2, False))

# ---- the tests' scratch folder (model/checks.py scratch): removed when a test ends, failed or not -----------
def scratch_left(ending):
    """A child that writes a file into a scratch folder and ends by ENDING; returns whether the folder is left."""
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from model.checks import scratch; d = scratch(); "
            "open(d + '/x.txt', 'w').write('x'); print(d, flush=True); " + ending)
    r = subprocess.run([sys.executable, "-c", code, ROOT], capture_output=True, text=True)
    d = r.stdout.splitlines()[0] if r.stdout else ""
    if not d.startswith(tempfile.gettempdir()) or not os.path.basename(d).startswith("test_"):
        raise RuntimeError(f"the child printed no scratch folder: {r.stdout!r} {r.stderr!r}")
    left = os.path.exists(d)
    shutil.rmtree(d, ignore_errors=True)  # (the case that leaves it)
    return left


check("scratch: removed after a test that passes (done)", lambda: scratch_left("from model.checks import done; done()"), False)
check("scratch: removed after a failed check", lambda: scratch_left(
    "from model.checks import check, done; check('x', lambda: 1, 2); done()"), False)
check("scratch: removed after an uncaught error", lambda: scratch_left("raise RuntimeError('boom')"), False)
check("scratch: the check sees a folder that is left (a child killed past its exit handlers)",
      lambda: scratch_left("import os; os._exit(1)"), True)
done()
