"""test_pinmodel_kat.py: known answers of PinModel's h2 path and of its noise (model/pinmodel.py), decided bit by
bit through word8 on a slicer pulse stated here (not the channel's), so that the h2 tap's sign and step and the
noise's size each show against an exact figure.
    python3 tests/test_pinmodel_kat.py      prints "N passed, N failed", exits 1 on a failure

The stated pulse goes in where PinModel builds its Eye (stateye.Eye with its documented pulse= and pad_low_v=
arguments, in place for the construction only); everything else is PinModel's public interface: set_codes,
set_fault, set_source, word8, and eye.cursors / eye.y_dc / p to read back what it uses.

Known answers (no h1 code, offsets set to 0 by set_fault, trims 0: every slicer's threshold is 0 mV):
  y[n] = Y_dc(vref) + c0 b[n] + c2 b[n-2] - H2 (2 d[n-2] - 1) + noise,  H2 = code x h2_step_mv,
  Y_dc(v) = Y0 - S v,  S = 1000 gm_gain vddq_v 0.0045 (the VREF step, 2.739 mV at the default set).
1. h2 path, pulse c0 = 160 mV, c2 = 60 mV, no other cursor, no noise. A 1 fails when y <= 0. With the
   decisions two bits back right, the 1s two bits after a sent 1 sit at Y_dc + c0 + c2 - H2, those two bits
   after a sent 0 at Y_dc + c0 + H2, so the lowest VREF code at which one of them reads 0 is
   ceil((Y0 + level) / S): at h2 code k it moves DOWN by k h2_step / S VREF steps after a 1 and UP by as many
   after a 0 (0.2027 steps a code at the default set: 1.01 steps at code 5, 4.05 at 20, 8.11 at 40). Y0 puts
   the 1s after a 0 at 20.5 VREF steps at code 0 (first failure at code 21) and the 1s after a 1 at
   20.5 + c2 / S = 42.41 (code 43); at the default set the first failures are at codes 43, 42, 39, 35 (after a
   1) and 21, 22, 25, 29 (after a 0) for h2 codes 0, 5, 20, 40. c2 > 2 H2 at every code used, so the 1s after a
   0 fail first and leave the 0s two bits before them right; a 1 after a failed 1 sits 2 H2 higher, so at a
   code above 0 the 1s that fail first have d[n-2] equal to the bit sent there. A swapped h2 sign moves both
   codes the other way, a doubled step twice as far.
2. noise, pulse c0 = 160 mV alone, sigma 2 mV, h2 code 0: every decision is independent; bits placed one sigma
   inside the threshold fail with Q(1) = 0.1587 (1s from the idle source at Y_dc + c0 = +sigma; 0s of the
   training pattern at Y_dc = -sigma), bits on the threshold with 0.5, bits three sigma inside with
   Q(3) = 0.00135. 20,000 bits a case (one standard deviation of the fraction 0.0026 at Q(1)): no noise gives
   0, doubled noise Q(0.5) = 0.309, halved Q(2) = 0.023.
3. Missing or garbled inputs (the h2 step, the noise, the h2 code, the source) fail.
"""
import copy
import math
import os
import sys
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import frontend, stateye  # noqa: E402
from model.checks import check, done, fails, near  # noqa: E402
from model.pinmodel import PinModel, TRAIN_PATTERN  # noqa: E402

BASE = frontend.load()
TC = 2000.0        # ps, the stated pulse's centre
SETTLE = 16        # bits left out at the start of every run (the history before the first bit is 0s)


def params(**kw):
    """The default set with the strobe's code 0 at the pulse's centre (straight line, no strobe table), no
    slicer offset, no jitter (word8 has none) and no noise unless given."""
    p = copy.deepcopy(BASE)
    p.pop("strobe_sample_ps", None)
    p.update(strobe_t0_ps=0.0, strobe_step_ps=10.0, slicer_offset_mv=[0.0] * 4, jitter_ps_rms=0.0,
             noise_mv_rms=0.0)
    p.update(kw)
    return p


def stated_pulse(c0, c2, ui):
    """A slicer pulse (t in s, v in mV): c0 on a trapezoid about TC (flat within +-60 ps, zero beyond +-160 ps,
    half height at +-110 ps, so its centre is TC) and c2 on a plateau about TC + 2 UI (flat within +-100 ps,
    zero beyond +-120 ps); zero at TC + k UI for every other k."""
    t = np.arange(0.0, 8000.0, 1.0)
    v = c0 * np.clip((160.0 - np.abs(t - TC)) / 100.0, 0.0, 1.0)
    v += c2 * np.clip((120.0 - np.abs(t - (TC + 2 * ui))) / 20.0, 0.0, 1.0)
    return t * 1e-12, v


def vstep(p):
    """The VREF step at the slicer input (mV a code), from the parameters."""
    return 1000.0 * p["gm_gain"] * p["vddq_v"] * 0.0045


def pad_low_for(p, vref, ydc):
    """The pad's all-zeros voltage that puts Y_dc(VREF) at YDC mV."""
    return ydc / (1000.0 * p["gm_gain"]) + p["vddq_v"] * (0.600 + 0.0045 * vref)


def stated_model(p, c0, c2, pad_low_v, seed=1):
    """PinModel(P, pin 0, SEED) on the stated pulse (c0, c2) with the pad at PAD_LOW_V when all bits are 0."""
    pulse = stated_pulse(c0, c2, p["ui_ps"])
    real_eye = stateye.Eye

    def eye(params_, board_mm=None, **_kw):
        return real_eye(params_, board_mm=board_mm, pulse=pulse, pad_low_v=pad_low_v)

    with mock.patch.object(stateye, "Eye", eye):
        m = PinModel(p, 0, seed=seed)
    m.set_fault(offset_mv=[0.0] * 4)
    return m


def codes(vref, h2):
    return dict(vref=vref, strobe=0, h1=0, h2=h2, trim_sign=[0] * 4, trim_mag=[0] * 4, fsel=0, fval=0, cal_en=0)


def sent_bits(source, n):
    """The bits sent from the burst's first bit (strobe code 0 here: slip 0)."""
    if source == "idle":
        return [1] * n
    if source == "pattern":
        return [(TRAIN_PATTERN >> (i % 16)) & 1 for i in range(n)]
    raise ValueError(f"sent_bits: source must be 'idle' or 'pattern', got {source!r}")


def run(m, source, nwords):
    """The decisions of NWORDS words of SOURCE (set before the first bit) and the bits sent."""
    least = (SETTLE + 2) // 8 + 1
    if not isinstance(nwords, int) or isinstance(nwords, bool) or nwords < least:
        raise ValueError(f"run: nwords must be an integer of at least {least}, got {nwords!r}")
    m.set_source(source)
    out = []
    for _ in range(nwords):
        w = m.word8()
        out += [(w >> i) & 1 for i in range(8)]
    return out, sent_bits(source, len(out))


def first_fail(p, c0, c2, pad_low_v, source, h2, hist, nwords=6):
    """The lowest VREF code (0..63) at which a sent 1 whose sent bit two back is HIST reads 0, with the set of
    the decisions two bits back of the 1s that fail there; (None, set()) if none fails; fails when the source
    never sends a 1 two bits after a HIST."""
    if hist not in (0, 1):
        raise ValueError(f"first_fail: hist must be 0 or 1, got {hist!r}")
    seen = False
    for v in range(64):
        m = stated_model(p, c0, c2, pad_low_v)
        m.set_codes(**codes(v, h2))
        out, sent = run(m, source, nwords)
        idx = [n for n in range(SETTLE, len(out)) if sent[n] == 1 and sent[n - 2] == hist]
        seen = seen or bool(idx)
        bad = [n for n in idx if out[n] == 0]
        if bad:
            return v, {out[n - 2] for n in bad}
    if not seen:
        raise ValueError(f"first_fail: no sent 1 two bits after a sent {hist} ({source})")
    return None, set()


def error_fraction(m, source, bit, nwords):
    """The fraction of the sent BITs (0 or 1) that read wrong over NWORDS words; fails when none is sent."""
    if bit not in (0, 1):
        raise ValueError(f"error_fraction: bit must be 0 or 1, got {bit!r}")
    out, sent = run(m, source, nwords)
    sel = [n for n in range(SETTLE, len(out)) if sent[n] == bit]
    if not sel:
        raise ValueError(f"error_fraction: the {source} source sends no {bit}")
    return sum(out[n] != bit for n in sel) / len(sel)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


# ---- the stated pulse is what the model decides on --------------------------------------------------------------
C0, C2 = 160.0, 60.0
P1 = params()
S = vstep(P1)
STEP2 = P1["h2_step_mv"]
X0 = 20.5                                   # the 1s after a 0 at code 0: 20.5 VREF steps
Y0 = X0 * S - C0                            # Y_dc(v) = Y0 - S v puts Y_dc(20.5) + c0 at 0
VLOW = pad_low_for(P1, 0, Y0)
m = stated_model(P1, C0, C2, VLOW)
check("the stated pulse's centre is TC", lambda: round(m.eye.tc, 6), TC)
check("cursors at strobe code 0: c0 160, c2 60, no other (no h1 ISI)",
      lambda: {int(k): round(float(c), 9) for k, c in zip(m.eye.ks, m.eye.cursors([m.eye.strobe_phase(0)])[0])
               if abs(c) > 1e-12}, {0: 160.0, 2: 60.0})
near("Y_dc at VREF 0 is Y0 (the VREF convention)", lambda: float(m.eye.y_dc(0)), Y0, 1e-9)
near("Y_dc falls by S a VREF code", lambda: float(m.eye.y_dc(30) - m.eye.y_dc(31)), S, 1e-9)
check("the model's h2 step is the parameter set's", lambda: m.p["h2_step_mv"], BASE["h2_step_mv"])
check("the model's noise is the parameter set's (0 here)", lambda: m.p["noise_mv_rms"], 0.0)
m.set_codes(**codes(10, 0))
out, sent = run(m, "pattern", 6)
check("no error at VREF 10 (1s at least 10.5 steps inside, 0s 26)", lambda: out[SETTLE:] == sent[SETTLE:], True)

# ---- 1. the h2 path: where the 1s start to fail against VREF ---------------------------------------------------
print(f"# VREF step S = {S:.4f} mV, h2 step {STEP2:.4f} mV a code: {STEP2 / S:.4f} VREF steps a code")
for k in (0, 5, 20, 40):
    H2 = k * STEP2
    shift = H2 / S
    x1 = (Y0 + C0 + C2 - H2) / S            # the 1s after a decided 1 (sent 1) two bits back
    x0 = (Y0 + C0 + H2) / S                 # the 1s after a decided 0 (sent 0)
    # the design holds: crossings off the code boundaries, the 1s after a 0 the first to fail
    check(f"design, h2 code {k}: crossings {x1:.3f} and {x0:.3f} at least 0.1 step off a code, c2 > 2 H2",
          lambda: all(0.1 <= x - math.floor(x) <= 0.9 for x in (x1, x0)) and C2 > 2 * H2 and 0 < x0 < x1 < 63, True)
    want1, want0 = math.ceil(x1), math.ceil(x0)
    for src, hist, want, way in (("idle", 1, want1, "down"), ("pattern", 1, want1, "down"), ("pattern", 0, want0, "up")):
        if k == 0:
            check(f"h2 code 0, {src}, 1s two bits after a {hist}: first fail at VREF {want}",
                  lambda: first_fail(P1, C0, C2, VLOW, src, k, hist)[0], want)
        else:
            # where the tap acts, the 1s that fail first are those whose decision two back is right (a wrong one
            # lifts them by 2 H2)
            check(f"h2 code {k} ({shift:.2f} steps {way}), {src}, 1s two bits after a {hist}: first fail at VREF "
                  f"{want}, each with d[n-2] = {hist}", lambda: first_fail(P1, C0, C2, VLOW, src, k, hist), (want, {hist}))

# ---- 2. the noise: bits one sigma inside the threshold fail with Q(1) --------------------------------------------
SIG = 2.0
P2 = params(noise_mv_rms=SIG)
NW_IDLE, NW_PAT = 2500 + SETTLE // 8, 5000 + SETTLE // 8     # 20,000 1s (idle) and 20,000 0s (pattern)
TOL = 0.012                                                   # 4.6 standard deviations at Q(1)
for d, want in ((1.0, q(1.0)), (0.0, 0.5), (3.0, q(3.0))):
    tol = TOL if d < 3 else 0.001                             # 3.8 standard deviations at Q(3)
    m1 = stated_model(P2, C0, 0.0, pad_low_for(P2, 31, d * SIG - C0), seed=11)
    m1.set_codes(**codes(31, 0))
    check(f"noise: the model's sigma is {SIG:g} mV", lambda: m1.p["noise_mv_rms"], SIG)
    near(f"noise sigma {SIG:g} mV: idle 1s {d:g} sigma above the threshold read 0 with {want:.4f}",
         lambda: error_fraction(m1, "idle", 1, NW_IDLE), want, tol)
    m0 = stated_model(P2, C0, 0.0, pad_low_for(P2, 31, -d * SIG), seed=12)
    m0.set_codes(**codes(31, 0))
    near(f"noise sigma {SIG:g} mV: pattern 0s {d:g} sigma below the threshold read 1 with {want:.4f}",
         lambda: error_fraction(m0, "pattern", 0, NW_PAT), want, tol)
    if d == 1.0:
        # the pattern's 1s sit 160 - 2 = 158 mV above: none fails
        check("noise: the pattern's 1s, 79 sigma above, never fail", lambda: error_fraction(m0, "pattern", 1, 200), 0.0)
# a fixed seed gives the same bits; another seed other bits
ma, mb, mc = (stated_model(P2, C0, 0.0, pad_low_for(P2, 31, SIG - C0), seed=s) for s in (11, 11, 12))
for mm in (ma, mb, mc):
    mm.set_codes(**codes(31, 0))
ra, rb, rc = (run(mm, "idle", 100)[0] for mm in (ma, mb, mc))
check("noise: seed 11 twice gives the same decisions, seed 12 others", lambda: (ra == rb, ra == rc), (True, False))

# ---- 3. missing or garbled inputs fail ------------------------------------------------------------------------------
bad = params()
del bad["h2_step_mv"]
fails("a parameter set without h2_step_mv fails", lambda: stated_model(bad, C0, C2, VLOW), "h2_step_mv missing")
fails("h2_step_mv as text fails", lambda: stated_model(params(h2_step_mv="0.5552"), C0, C2, VLOW), "h2_step_mv")
fails("a negative h2_step_mv fails", lambda: stated_model(params(h2_step_mv=-0.5552), C0, C2, VLOW), "h2_step_mv")
bad = params()
del bad["noise_mv_rms"]
fails("a parameter set without noise_mv_rms fails", lambda: stated_model(bad, C0, C2, VLOW), "noise_mv_rms missing")
fails("a NaN noise fails", lambda: stated_model(params(noise_mv_rms=float("nan")), C0, C2, VLOW), "noise_mv_rms")
fails("a negative noise fails", lambda: stated_model(params(noise_mv_rms=-1.0), C0, C2, VLOW), "noise_mv_rms")
mg = stated_model(P1, C0, C2, VLOW)
for hv in (1 << P1["h2_bits"], -1, 2.0, True, None):
    fails(f"h2 code {hv!r} fails", lambda: mg.set_codes(**codes(31, hv)), "h2")
fails("set_codes without h2 fails", lambda: mg.set_codes(**{k: v for k, v in codes(31, 0).items() if k != "h2"}), "h2")
fails("an unknown source fails", lambda: run(mg, "pattern2", 4), "kind")
fails("a run of 2 words (within the settling bits) fails", lambda: run(mg, "idle", 2), "at least 3")
fails("the noise figure on a source that sends no 0 fails", lambda: error_fraction(mg, "idle", 0, 4), "sends no 0")
fails("first_fail with a history of 2 fails", lambda: first_fail(P1, C0, C2, VLOW, "idle", 0, 2), "hist")
fails("first_fail on the idle source after a 0 (none sent) fails",
      lambda: first_fail(P1, C0, C2, VLOW, "idle", 0, 0), "no sent 1")

# ---- the trim's reach (frontend.trim_shift_mv, trim_code_for; Eye.thresholds; PinModel) ----------------------
from model import frontend as _fe  # noqa: E402
TP = dict(trim_bits=5, trim_step_mv=[3.0, 2.0], trim_reach_mv=[60.0, 50.0], trim_step_at=8)
near("trim: 8 values lowering, 8 x 3.0 mV", lambda: _fe.trim_shift_mv(TP, 0, 8), 24.0, 1e-12)
near("trim: full scale lowering, the reach 60 mV", lambda: _fe.trim_shift_mv(TP, 0, 31), 60.0, 1e-12)
near("trim: 20 values lowering, on the line from (8, 24) to (31, 60)", lambda: _fe.trim_shift_mv(TP, 0, 20),
     24.0 + 12 * 36.0 / 23, 1e-12)
near("trim: 20 values raising, on the line from (8, 16) to (31, 50)", lambda: _fe.trim_shift_mv(TP, 1, 20),
     16.0 + 12 * 34.0 / 23, 1e-12)
near("trim: without the reach the line goes on (20 x 3.0)", lambda: _fe.trim_shift_mv(
    dict(trim_bits=5, trim_step_mv=[3.0, 2.0]), 0, 20), 60.0, 1e-12)
check("trim: the code for 42.78 mV lowering is 20", lambda: _fe.trim_code_for(TP, 0, 24.0 + 12 * 36.0 / 23), 20)
check("trim: the code for 10 mV lowering is 3 (below the knee)", lambda: _fe.trim_code_for(TP, 0, 10.0), 3)
check("trim: the code for 50 mV lowering is 25 (8 + 26 x 23 / 36 = 24.6); linear it would be 17",
      lambda: (_fe.trim_code_for(TP, 0, 50.0), _fe.trim_code_for(dict(trim_bits=5, trim_step_mv=[3.0, 2.0]), 0, 50.0)), (25, 17))
check("trim: beyond the reach the code is full scale", lambda: _fe.trim_code_for(TP, 0, 70.0), 31)
pr = params(**TP)
eye = stateye.Eye(pr) if hasattr(stateye, "Eye") else None
near("trim: Eye.thresholds with slicer 0 at +31 lowers it by the reach, 60 mV",
     lambda: eye.thresholds(0, (1, 0, 0, 0), (31, 0, 0, 0), [0.0] * 4)[0], -60.0, 1e-9)
near("trim: and slicer 1 at -20 raises it by 16 + 12 x 34 / 23",
     lambda: eye.thresholds(0, (0, 0, 0, 0), (0, 20, 0, 0), [0.0] * 4)[1], 16.0 + 12 * 34.0 / 23, 1e-9)
check("trim: calibrated trims for offsets -50 and +50 mV: (1, 25) and (0, 31 at the reach's end: 50 mV)",
      lambda: eye.calibrated_trims([-50.0, 50.0, 0.0, 0.0]), ([1, 0, 0, 0], [25, 31, 0, 0]))
fails("trim: a reach below the change at the knee fails the parameter check",
      lambda: _fe.check(dict(params(), trim_reach_mv=[20.0, 50.0], trim_step_at=8)), "rise")
fails("trim: a reach without trim_step_at fails the parameter check",
      lambda: _fe.check({k: v for k, v in dict(params(), trim_reach_mv=[60.0, 50.0]).items() if k != "trim_step_at"}),
      "together")
done()
