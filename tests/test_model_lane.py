"""test_model_lane.py: known answers for the model's side of the lane bench: the strobe table's fit
(model/fitbench.py fit_strobe), the strobe phase from it (Eye.strobe_phase), the UI each code samples
(Eye.strobe_ui and its parity) and the words PinModel slips by it (its read alignment), the conditioned eye of one run of
bits with the neighbours' crosstalk (Eye.conditioned_run) and the command line the lane calls (model/lanecmp.py).
    python3 tests/test_model_lane.py
Known answers, by hand in the comments."""
import copy
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import fitbench, frontend, lanecmp, stateye  # noqa: E402
from model.checks import check, done, fails, near, scratch  # noqa: E402

BASE = frontend.load()
PER = 1e-9

# ---- fit_strobe: a line of 20 ps a code from 300 ps at code 0, wrapped modulo 1 ns ------------------------------
codes = [0, 8, 16, 24, 32, 40, 48, 56, 63]
true = [300e-12 + 20e-12 * c for c in codes]                 # 300 .. 1560 ps: wraps after code 35
st = {"code": codes, "delay_s": [x % PER for x in true], "aperture_s": 37e-12}
t, mean, lo, hi = fitbench.fit_strobe(st, 6e-12, PER)
# code 0 samples 300 + 37 - 6 = 331 ps; code 63 at 331 + 1260 = 1591 ps (unwrapped past the period)
near("strobe fit: code 0 = delay + aperture - front-end delay (331 ps)", lambda: t[0], 331.0, 1e-6)
near("strobe fit: code 63 unwrapped past the period (1591 ps)", lambda: t[63], 1591.0, 1e-6)
near("strobe fit: code 20, between codes run, interpolated (731 ps)", lambda: t[20], 731.0, 1e-6)
near("strobe fit: mean step 20 ps (not 10 or 40)", lambda: mean, 20.0, 1e-9)
check("strobe fit: 64 codes", lambda: len(t), 64)
# a line that steps 10 ps a code up to code 32, then 30: least and largest step both seen
uneven = [300e-12 + (10e-12 * c if c <= 32 else 320e-12 + 30e-12 * (c - 32)) for c in codes]
_, _, lo2, hi2 = fitbench.fit_strobe({"code": codes, "delay_s": [x % PER for x in uneven], "aperture_s": 0.0}, 0.0, PER)
near("strobe fit: least step 10 ps", lambda: lo2, 10.0, 1e-9)
near("strobe fit: largest step 30 ps", lambda: hi2, 30.0, 1e-9)
fails("strobe fit: codes not from 0 to 63", lambda: fitbench.fit_strobe(dict(st, code=[0, 8, 16, 24, 32, 40, 48, 56, 62]), 0, PER), "0 to 63")
fails("strobe fit: codes out of order", lambda: fitbench.fit_strobe(dict(st, code=[0, 16, 8, 24, 32, 40, 48, 56, 63]), 0, PER), "ascending")
fails("strobe fit: a delay beyond the period", lambda: fitbench.fit_strobe(dict(st, delay_s=[1.2e-9] * 9), 0, PER), "period")
fails("strobe fit: a garbled delay", lambda: fitbench.fit_strobe(dict(st, delay_s=["x"] * 9), 0, PER), "")
fails("strobe fit: no aperture", lambda: fitbench.fit_strobe({"code": codes, "delay_s": st["delay_s"]}, 0, PER), "aperture")
# a falling line (each step -20 ps) is outside the step's sanity bounds
fall = {"code": codes, "delay_s": [(800e-12 - 20e-12 * c) % PER for c in codes], "aperture_s": 0.0}
fails("strobe fit: a delay that falls with the code", lambda: fitbench.fit_strobe(fall, 0, PER), "sanity")

# ---- fit_kick: v_s = k v - c sign(v) ------------------------------------------------------------------------------
lv = np.array([-0.1027, -0.0270, 0.0242, 0.1004])
kk, cc = 0.87, 2.7e-3
vs_ = kk * lv - cc * np.sign(lv)
k, c, r = fitbench.fit_kick({"gen": [0.17, 0.47, 0.67, 0.97], "before": list(lv), "sampled": list(vs_), "aperture_s": 37e-12})
near("kick fit: k 0.87", lambda: k, 0.87, 1e-9)
near("kick fit: c 2.7 mV (toward zero, not away)", lambda: c, 2.7, 1e-9)
near("kick fit: no misfit", lambda: r, 0.0, 1e-9)
# the typical corner's deck K (schematic, 2026-12-19, by hand): -102.7, -27.0, 24.2, 100.4 mV before the edges,
# -89.6, -21.6, 18.9, 86.9 at the sampling instant
k2, c2, r2 = fitbench.fit_kick({"before": [-0.1027, -0.027, 0.0242, 0.1004], "sampled": [-0.0896, -0.0216, 0.0189, 0.0869]})
near("kick fit on the typical figures: k about 0.90", lambda: k2, 0.90, 0.03)
near("kick fit on the typical figures: c about 2.7 mV", lambda: c2, 2.7, 1.0)
fails("kick fit: levels on one side of zero", lambda: fitbench.fit_kick({"before": [0.01, 0.02, 0.03], "sampled": [0.01, 0.02, 0.03]}), "both sides")
fails("kick fit: unequal lengths", lambda: fitbench.fit_kick({"before": [-0.1, 0.0, 0.1], "sampled": [0.1, 0.2]}), "")

# ---- Eye.strobe_phase from the table ----------------------------------------------------------------------------
TC = 1500.0


def pulse(cur, xt=None):
    """A slicer pulse: cur[k] mV flat within +-100 ps of TC + k UI (main bump a trapezoid, centre TC)."""
    tt = np.arange(0, 8000.0, 1.0)
    v = cur[0] * np.clip((150 - np.abs(tt - TC)) / 100, 0, 1)
    for k, c in cur.items():
        if k:
            v = v + c * np.clip((120 - np.abs(tt - (TC + 500 * k))) / 20, 0, 1)
    return tt * 1e-12, v


p = copy.deepcopy(BASE)
p.update(h1_bits=6, h2_bits=6, h2_step_mv=2.0, strobe_sample_ps=[TC + 1000.0 + 10.0 * s for s in range(64)],
         fe_delay_ps=20.0)
e = stateye.Eye(p, pulse=pulse({0: 200.0, 1: 40.0, 2: 16.0}), pad_low_v=0.8)
# code 5 samples at TC + 1050 ps: 1050 ps from the centre is two UI and +50 ps: phase +50
near("strobe phase from the table: code 5 at +50 ps (two UI wrapped off)", lambda: e.strobe_phase(5), 50.0, 1e-9)
near("strobe phase from the table: code 30 at +300 -> -200 ps", lambda: e.strobe_phase(30), -200.0, 1e-9)
# the table samples at TC + 1000 + 10 s: codes 0..24 lie 1000 to 1240 ps after the even bit's centre (two UI:
# its own bit again, aligned); codes 25..63 lie 1250 to 1630 ps after, the odd bit's UI (slipped); code 5 is
# aligned, code 30 not (its phase -200 ps is the next odd bit's)
check("strobe UI even (aligned): codes 0..24 sample the even bit, 25..63 the odd one",
      lambda: [c for c in range(64) if e.strobe_ui(c) % 2 == 0], list(range(25)))
near("cursor time: centre plus the front end's delay", lambda: e.cursor_time_ps(), TC + 20.0, 1e-9)
p0 = copy.deepcopy(p); del p0["strobe_sample_ps"]
p0.update(strobe_t0_ps=-30.0, strobe_step_ps=10.0)
e0 = stateye.Eye(p0, pulse=pulse({0: 200.0}), pad_low_v=0.8)
near("strobe phase without a table: the straight line (code 5 at +20 ps)", lambda: e0.strobe_phase(5), 20.0, 1e-9)
# the UI each code samples (Eye.strobe_ui): from the table, code 0 at TC + 1000 ps lies two UI after the even
# bit's centre (2), code 25 at + 1250 ps rounds up into the third (3); the straight line (-30 + 10 s ps): code 27
# at 240 ps is still its own bit (0), code 28 at 250 ps the odd one after it (1), so 0..27 are aligned
check("strobe UI from the table: codes 0, 24, 25 -> 2, 2, 3", lambda: [e.strobe_ui(c) for c in (0, 24, 25)], [2, 2, 3])
check("strobe UI on the straight line: codes 0, 27, 28, 63 -> 0, 0, 1, 1",
      lambda: [e0.strobe_ui(c) for c in (0, 27, 28, 63)], [0, 0, 1, 1])
check("strobe UI even on the straight line: codes 0..27 (no table no longer means every code)",
      lambda: [c for c in range(64) if e0.strobe_ui(c) % 2 == 0], list(range(28)))
fails("params: a strobe table of 63 numbers is refused", lambda: frontend.check(dict(p, strobe_sample_ps=[0.0] * 63)), "strobe_sample_ps")

# ---- PinModel's read alignment: the words slip by the UI the strobe code samples -------------------------------
# the default parameters' straight line (15.6 + 15.48 s ps): code 0 samples its own even bit (slip 0), code 32
# (511 ps, phase +11 ps) the odd bit after it (slip 1), code 50 (790 ps) the next even one (slip 2)
from model.pinmodel import PinModel, TRAIN_PATTERN  # noqa: E402


def rotr16(w, k):
    """Word bit i = w's bit (i + k) mod 16: the word read k UI late."""
    k %= 16
    return ((w >> k) | (w << (16 - k))) & 0xFFFF


def words16(m, n):
    out = []
    for _ in range(n):
        lo = m.word8()
        out.append(lo | (m.word8() << 8))
    return out


CODES0 = dict(vref=31, h1=0, h2=0, trim_sign=[0] * 4, trim_mag=[0] * 4, fsel=0, fval=0, cal_en=0)
check("rotr16 known answer: 0x0001 one UI late reads 0x8000, 0x8000 reads 0x4000",
      lambda: (rotr16(0x0001, 1), rotr16(0x8000, 1)), (0x8000, 0x4000))
for code, slip in ((0, 0), (32, 1), (50, 2)):
    pm = PinModel(BASE, 0, seed=3)
    pm.set_codes(strobe=code, **CODES0)
    pm.set_source("pattern")
    w = words16(pm, 40)[2:]
    check(f"PinModel: strobe code {code} slips the words by {slip} UI", lambda: (pm.slip(), pm.slip(code)), (slip, slip))
    check(f"PinModel: pattern at code {code}: every word reads the pattern rotated by {slip}",
          lambda: sorted(set(w)), [rotr16(TRAIN_PATTERN, slip)])
    if slip == 1:
        # not the reverse: one UI early would read rotr16(P, 15)
        check("PinModel: pattern one UI late is not read as one UI early",
              lambda: rotr16(TRAIN_PATTERN, 1) != rotr16(TRAIN_PATTERN, 15) and rotr16(TRAIN_PATTERN, 15) not in w, True)
# a step of the strobe across the UI boundary drops one bit of the PRBS7 (code 0, then code 32)
pm = PinModel(BASE, 0, seed=3)
pm.set_codes(strobe=0, **CODES0)
ref = stateye.prbs7(2000)
b0 = [(x >> i) & 1 for x in words16(pm, 20) for i in range(16)]
pm.set_codes(strobe=32, **CODES0)
b1 = [(x >> i) & 1 for x in words16(pm, 20) for i in range(16)]
check("PinModel: PRBS7 at code 0 is the bits sent (after the first word)", lambda: b0[16:] == list(ref[16:320]), True)
check("PinModel: after the step to code 32 bit n is sent bit n + 1 (one bit dropped, not repeated)",
      lambda: (b1[16:] == list(ref[320 + 16 + 1:640 + 1]), b1[16:] == list(ref[320 + 16 - 1:640 - 1])), (True, False))
fails("PinModel: an unknown source fails", lambda: PinModel(BASE, 0, seed=3).set_source("pattern16"), "kind")
fails("PinModel: slip at strobe code 64 fails", lambda: PinModel(BASE, 0, seed=3).slip(64), "strobe")

# ---- Eye.conditioned_run ------------------------------------------------------------------------------------------
rng = np.random.default_rng(7)
bits = rng.integers(0, 2, 400)
ec = stateye.Eye(p, pulse=pulse({0: 200.0, 1: 40.0, 2: 16.0, 3: 20.0}), pad_low_v=0.8)
# conditioned on the previous bit: c0 - |c2 - 2 H2| - |c3| with H2 = 2 mV x code (as the periodic eye)
for b, want in ((0, 164.0), (4, 180.0), (8, 164.0)):
    near(f"conditioned run, h2 code {b}: {want:g} mV", lambda: ec.conditioned_run(bits, b, 0.0, 10, count=300)[0], want, 1e-9)
# only the bits compared count: a run whose compared part holds no pattern with b3 = 1 under a 1 ...
near("conditioned run agrees with the periodic eye on a PRBS7 run of several periods",
     lambda: ec.conditioned_run(np.tile(stateye.prbs7(127), 4), 4, 0.0, 127, count=254)[0],
     ec.conditioned_eye(stateye.prbs7(127), 4, 0.0)[0], 1e-9)
# crosstalk: an aggressor pulse of 10 mV flat at the cursor (k = 0) and 0 elsewhere adds 0 or 10 mV (its bits
# 0/1), so with bits independent of the victim's it closes the eye by 10 mV (a factor of 2 in it: 20)
ex = stateye.Eye(p, pulse=pulse({0: 200.0, 1: 40.0, 2: 16.0, 3: 20.0}), pad_low_v=0.8)
tt, xv = pulse({0: 10.0})
ex.xt = [xv, np.zeros_like(xv)]
agg = rng.integers(0, 2, 400)
near("conditioned run, one aggressor of 10 mV at the cursor: 180 - 10 mV",
     lambda: ex.conditioned_run(bits, 4, 0.0, 10, aggressors=(agg, np.zeros(400, int)), count=300)[0], 170.0, 1e-9)
near("conditioned run, the aggressor all 0s: no change",
     lambda: ex.conditioned_run(bits, 4, 0.0, 10, aggressors=(np.zeros(400, int), np.zeros(400, int)), count=300)[0],
     180.0, 1e-9)
# the aggressor sending the victim's own bits adds 10 mV to the cursor: 190 (sign check: -10 would give 170)
near("conditioned run, the aggressor the victim's own bits: 180 + 10 mV",
     lambda: ex.conditioned_run(bits, 4, 0.0, 10, aggressors=(bits, np.zeros(400, int)), count=300)[0], 190.0, 1e-9)
fails("conditioned run: too few bits before the first", lambda: ec.conditioned_run(bits, 0, 0.0, 1, count=100), "first")
fails("conditioned run: count beyond the run's pre-cursors", lambda: ec.conditioned_run(bits, 0, 0.0, 10, count=400), "pre-cursors")
fails("conditioned run: a bit of 2", lambda: ec.conditioned_run(np.r_[bits[:-1], 2], 0, 0.0, 10, count=100), "0/1")
fails("conditioned run: an aggressor of another length",
      lambda: ex.conditioned_run(bits, 0, 0.0, 10, aggressors=(agg[:-1],), count=100), "long")

# ---- the command line (model/lanecmp.py) --------------------------------------------------------------------------
tmp = scratch("test_model_lane_")  # removed with its files when the test ends
pp = copy.deepcopy(BASE)
pp.update(h1_bits=6, h2_bits=6, strobe_sample_ps=[900.0 + 15.0 * s for s in range(64)], fe_delay_ps=6.0,
          sample_gain=0.8, sample_pull_mv=3.0)
pf = os.path.join(tmp, "params.json")
json.dump(pp, open(pf, "w"))
good = {"h1": 9, "h2": 3, "h1_sign": 1, "trim_sign": [0, 1, 0, 1], "trim_mag": [1, 2, 3, 4], "vref": 30, "strobe": 12, "slip": 1}
cf = os.path.join(tmp, "codes.json")
json.dump(good, open(cf, "w"))
n = 300
v = stateye.prbs7(n); a1 = np.roll(v, 17); a2 = np.roll(v, 51)
sf = os.path.join(tmp, "streams.txt")
sf2 = os.path.join(tmp, "streams2.txt")


def write_streams(path, rows):
    with open(path, "w") as f:
        f.write("# test streams\n")
        for r in rows:
            f.write(" ".join(str(int(x)) for x in r) + "\n")


write_streams(sf, (v, a1, a2))
write_streams(sf2, (v[::-1], a2, a1))


def run(*args):
    r = subprocess.run([sys.executable, "-m", "model.lanecmp", *args], cwd=ROOT, capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


args = ["--params", pf, "--codes", cf, "--board-mm", "90", "--run", sf, "80", "200"]
rc, out, err = run(*args)
check("lanecmp: runs", lambda: (rc, err), (0, ""))
vals = {l.split()[1]: l.split()[2:] for l in out.splitlines() if l.startswith("lanecmp ")}
eye90 = stateye.Eye(frontend.check(pp), board_mm=90.0)
want = eye90.conditioned_run(v, 3, eye90.strobe_phase(12), 80, aggressors=(a1, a2), count=200)[0]
near("lanecmp: the eye before the edge is Eye.conditioned_run's at the strobe code's phase, crosstalk in",
     lambda: float(vals["eye_before_edge_mv"][0]), want, 1e-3 * abs(want) + 1e-3)
# at the sampling instant: 0.8 E - 2 x 3 mV (a factor of 2 in c or k, or c's sign, would miss)
near("lanecmp: the eye at the sampling instant is 0.8 E - 6 mV",
     lambda: float(vals["eye_mv"][0]), 0.8 * want - 6.0, 1e-3 * abs(want) + 1e-3)
near("lanecmp: cursor time is the pulse centre plus 6 ps", lambda: float(vals["cursor_ps"][0]), eye90.tc + 6.0, 0.01)
check("lanecmp: the codes printed back", lambda: [l for l in out.splitlines() if l.startswith("lanecmp code trim_mag")],
      ["lanecmp code trim_mag 1 2 3 4"])
check("lanecmp: the slip printed back", lambda: [l for l in out.splitlines() if l.startswith("lanecmp code slip")],
      ["lanecmp code slip 1"])
check("lanecmp: no '=' in its output", lambda: "=" in out, False)
# two runs: the eye over both runs' compared bits together, the least of the two classes' openings
rc, out2, err = run(*args, "--run", sf2, "70", "150")
vals2 = {l.split()[1]: l.split()[2:] for l in out2.splitlines() if l.startswith("lanecmp ")}
ya = eye90.run_levels(v, 3, eye90.strobe_phase(12), 80, aggressors=(a1, a2), count=200)
yb = eye90.run_levels(v[::-1], 3, eye90.strobe_phase(12), 70, aggressors=(a2, a1), count=150)
want2 = stateye.inner_eye(*(np.concatenate([x, y]) for x, y in zip(ya, yb)))[0]
near("lanecmp: two runs, the eye over both", lambda: float(vals2["eye_before_edge_mv"][0]), want2, 1e-3 * abs(want2) + 1e-3)
check("lanecmp: two runs, bits counted over both", lambda: vals2["bits"], ["350"])
check("lanecmp: the joint eye is no wider than either run's",
      lambda: want2 <= min(stateye.inner_eye(*ya)[0], stateye.inner_eye(*yb)[0]) + 1e-12, True)
for name, bad, pat in (("h2 beyond 6 bits", dict(good, h2=64), "h2"), ("a trim list of three", dict(good, trim_mag=[1, 2, 3]), "four"),
                       ("h1 sign 0 after training", dict(good, h1_sign=0), "h1_sign"), ("strobe missing", {k: x for k, x in good.items() if k != "strobe"}, "strobe"),
                       ("a trim magnitude of 32", dict(good, trim_mag=[1, 2, 3, 32]), "trim_mag"),
                       ("slip missing", {k: x for k, x in good.items() if k != "slip"}, "slip"), ("a slip of 16", dict(good, slip=16), "slip")):
    json.dump(bad, open(cf, "w"))
    rc, out, err = run(*args)
    check(f"lanecmp: {name} fails with nothing on stdout", lambda: (rc, out, pat in err), (2, "", True))
json.dump(good, open(cf, "w"))
with open(cf, "w") as f:
    f.write("{not json")
rc, out, err = run(*args)
check("lanecmp: garbled codes fail", lambda: (rc, out), (2, ""))
json.dump(good, open(cf, "w"))
p2 = dict(pp); del p2["strobe_sample_ps"]
json.dump(p2, open(pf, "w"))
rc, out, err = run(*args)
check("lanecmp: a parameter set with no strobe table fails", lambda: (rc, "strobe table" in err), (2, True))
p3 = dict(pp); del p3["sample_gain"]
json.dump(p3, open(pf, "w"))
rc, out, err = run(*args)
check("lanecmp: a parameter set with no sampling-instant fit fails", lambda: (rc, out, "sample_gain" in err), (2, "", True))
json.dump(pp, open(pf, "w"))
with open(sf, "w") as f:
    f.write("0 1 0\n1 1\n0 0 0\n")
rc, out, err = run(*args)
check("lanecmp: streams of unequal length fail", lambda: (rc, out), (2, ""))
write_streams(sf, (v, a1, a2))
rc, out, err = run(*[a if a != "200" else "2x0" for a in args])
check("lanecmp: a garbled count fails", lambda: (rc, out), (2, ""))
rc, out, err = run(*[a if a != sf else os.path.join(tmp, "missing.txt") for a in args])
check("lanecmp: a missing streams file fails", lambda: (rc, out), (2, ""))

done()
