"""The model bench's fit: front-end parameters from the block simulations of the model bench (tclsh benches/lane.tcl model)
(scripts/modelbench.tcl writes them as JSON), then the statistical eye with the model's best taps.
Every figure it prints is a model estimate.

    python3 -m model.fitbench --blocks BLOCKS.json [--base PARAMS.json] [--out PARAMS.json]

BLOCKS (SI units): corner, vddq_v, tap_bits, trim_bits;
  fe_ac      {f, hre, him}: (v(sump) - v(sumn)) / v(pad) of the .ac run;
  pad_y      {f, yre, yim}: the DQ bit's admittance at the pad (the bench's 200 fF taken out);
  dcpad      {vg, vpad, vsum}: the generator's dc sweep: pad less VREF and the summing-node
             differential;
  h2         {code, sign, vsum}: the h2 sweep, sign 0 or vdd (the forced dh2), vsum as above;
  thresholds {code: [0, c_1, .., 2^tap_bits - 1], gen: {s0: [a generator level a code], s1, s2, s3},
             sum: {s0: [a slicer input a code, V], s1, s2, s3}, trim_h1: C (one of the codes), trim: T,
             gent: [4], sumt: [4], full: F, genf: [4], sumf: [4]}: the four slicers' thresholds at each
             listed h1 code, then at code C with trims +T (slicers 0, 2) and -T (slicers 1, 3), then
             (optional) with trims +F and -F at full scale.
The fits (each with its sanity bounds; a fit outside them is an error, and no figure is printed):
  front end: H(s) = G (1 + s/wz) / (1 + 2 zeta s/wn + (s/wn)^2) exp(-s tau) fitted to fe_ac
             below FE_FMAX: the least squares of the complex misfit over G, wz, wn, zeta and tau
             (Levenberg-Marquardt, fit_lsq), started from iterated linear least squares
             (Sanathanan-Koerner, fit_rational) on a grid of delays and from a fixed grid of
             starts, the least misfit taken: a real zero and a pole pair (real for zeta >= 1,
             complex below; the front end peaks about 1.4 dB near 3 GHz at the typical corner,
             which two real poles cannot give); G must agree with the dc sweep's slope at VREF
             within 5 %;
  pad load:  Y = 1/R + j w C over PAD_FMIN .. PAD_FMAX (least squares on Im(Y)/w and Re(Y));
             pad_extra_ff = C; odt_ohm = R, the termination as the pad sees it, which the model's
             channel takes in place of the specification's 40 ohm;
  h2:        the tap's value at code c is half the change of vsum between its signs (dh2 = 1
             takes h2 off v(sump) - v(sumn)); the step per code is the line through code 0's
             value (frontend.fit's line, monotonic);
  h1:        the table h1_tap_mv (frontend.h1_tap_mv: linear between the listed codes): side plus the
             +h1 slicers' (0, 2) threshold rise from code 0 at each listed code, side minus the -h1
             slicers' (1, 3) fall, each pair's mean; each slicer's mean step from code 0 and its step
             between listed codes within their bounds, the two sides within the pair ratio at every
             code; offsets: minus the code-0 thresholds;
  trim:      measured (the session's set with the trims at +-T, at h1 code C): lowering (s = 1, jkp) = the fall of
             slicers 0 and 2 from code C to trim +T, per value, their mean; raising (s = 0, jkn) =
             the rise of slicers 1 and 3 to trim -T, per value (each on the port without that
             slicer's h1); a straight line over T values; with a fourth set at full scale (full: F
             = 2^trim_bits - 1, genf, sumf: slicers 0, 2 at +F, 1, 3 at -F), the trim's reach
             trim_reach_mv (each side's change from code C, its pair's mean) and trim_step_at = T:
             the model's trim follows the step to T, then a straight line to the reach
             (frontend.trim_shift_mv).
  kick:      (optional: kick {gen, before, sampled, aperture_s}, deck K's generator levels and means per
             level, volts; the means before the edges must lie within 3 mV of the static map) the
             differential at the sampling instant against just before the edge, v_s = k v - c sign(v)
             (fit_kick): sample_gain k, sample_pull_mv c, for the lane's comparison (model/lanecmp.py);
  strobe:    (optional: strobe {code, delay_s, aperture_s}, the lane's strobe table at every eighth
             code and 63) the sampling instant of every code (fit_strobe), strobe_sample_ps, with the
             front end's fitted delay (fe_delay_ps) taken off; the statistical eye is over the
             sampling phase and does not use it; the logic's codes do.
Not fitted here (the base set's values stand): aperture_width_ps (its box-car width), noise and
jitter (the specification's 1 mV and 8 ps, checked); without a strobe table, strobe_step_ps and
strobe_t0_ps.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time

import numpy as np

from . import frontend, stateye

FE_FMAX = 20e9      # the front-end fit's band (Hz): the bit's spectrum is small beyond
PAD_FMIN = 0.1e9
PAD_FMAX = 5e9
BOUNDS = {
    "gm_gain": (0.2, 1.5),
    "pole_ghz": (1.0, 500.0),
    "fe_zeta": (0.4, 20.0),
    "fe_zero_ghz": (0.05, 500.0),
    "fe_rms_rel": (0.0, 0.03),        # rms misfit of the front end, relative to G
    "dc_gain_rel": (0.0, 0.05),       # |G / dc slope - 1|
    "pad_extra_ff": (10.0, 1000.0),
    "odt_ohm": (30.0, 60.0),
    "pad_rms_rel": (0.0, 0.10),
    "h2_step_mv": (0.1, 5.0),
    "h1_mean_step_mv": (0.3, 10.0),   # a slicer's threshold change from code 0, per code
    "h1_local_step_mv": (0.1, 10.0),  # its change between two listed codes, per code
    "h1_pair_ratio": (0.67, 1.5),     # +h1 against -h1 at each listed code
    "trim_step_mv": (0.5, 15.0),
    "trim_pair_ratio": (0.67, 1.5),   # lowering step against raising step
    "trim_reach_rel": (0.3, 1.2),     # the change at full scale over full scale x the step
    "offset_mv": (-30.0, 30.0),
    "strobe_step_ps": (2.0, 40.0),
    "sample_gain": (0.5, 1.2),
    "sample_pull_mv": (-10.0, 10.0),
    "kick_rms_mv": (0.0, 5.0),
    "kick_static_mv": (0.0, 3.0),
}


class FitError(ValueError):
    pass


def _bound(name, v, key=None):
    lo, hi = BOUNDS[key or name]
    if not (isinstance(v, (int, float)) and math.isfinite(v)) or not (lo <= v <= hi):
        raise FitError(f"fit: {name} = {v!r} is outside its sanity bounds {lo} .. {hi}")
    return v


def _arr(d, k, who, n=None):
    if not isinstance(d, dict) or k not in d:
        raise FitError(f"fit: {who}: {k} missing")
    a = np.asarray(d[k], float)
    if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a)):
        raise FitError(f"fit: {who}: {k} must be a finite array of 2 or more numbers")
    if n is not None and a.size != n:
        raise FitError(f"fit: {who}: {k} has {a.size} values, not {n}")
    return a


def fit_frontend(f, h):
    """G, f_z, f_n (Hz), zeta, the rms misfit relative to G and the delay tau (s) of
    H = G (1 + s/w_z) / (1 + 2 zeta s/w_n + (s/w_n)^2) exp(-s tau), from complex H(f) below
    FE_FMAX. Starts: the rational part fitted by fit_rational at each delay of a 1 ps grid from
    0 to 40 ps (the least misfit of those), and LSQ_STARTS (a fixed grid of zero, pole pair,
    damping and delay, G from the lowest frequency); each start refined by fit_lsq, the least
    misfit taken. The linear fit alone can settle on a first-order solution (no zero, a second
    pole coefficient near 0) on a front end that peaks little, where the least squares over
    all five parameters reaches the zero and the pole pair. The delay is left out of the model
    (its eye runs over the sampling phase)."""
    f = np.asarray(f, float); h = np.asarray(h, complex)
    if f.shape != h.shape or f.ndim != 1 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)):
        raise FitError("fit: fe_ac: frequencies and response must be finite arrays of one length")
    sel = f <= FE_FMAX
    if sel.sum() < 8:
        raise FitError("fit: fe_ac: fewer than 8 points below the fit's band edge")
    starts = []
    lin, err = None, None
    for tau in np.arange(0.0, 40.5e-12, 1e-12):
        try:
            r = fit_rational(f, h * np.exp(2j * math.pi * f * tau)) + (float(tau),)
        except FitError as e:
            err = e
            continue
        if lin is None or r[4] < lin[4]:
            lin = r
    if lin is not None:
        starts.append((lin[0], lin[1], lin[2], lin[3], lin[5]))
    g0 = float(abs(h[sel][0]))
    for fz, fn, zeta, tau in LSQ_STARTS:
        starts.append((g0, fz, fn, zeta, tau))
    best = None
    for st in starts:
        r = fit_lsq(f[sel], h[sel], st)
        if r is not None and (best is None or r[4] < best[4]):
            best = r
    if best is None:
        raise err if err is not None else FitError("fit: fe_ac: no fit")
    return best


# fit_frontend's fixed starts for the least squares: (f_z, f_n in Hz, zeta, tau in s)
LSQ_STARTS = [(fz, fn, zeta, tau) for fz in (1e9, 3e9, 10e9) for fn in (3e9, 10e9)
              for zeta in (0.7, 1.5) for tau in (0.0, 10e-12)]


def _fe_model(q, s):
    """H at s (j GHz) for q = (G, ln f_z, ln f_n, ln zeta, tau in ns), frequencies in GHz."""
    g, lz, ln, lzeta, tau = q
    fz, fn, zeta = math.exp(lz), math.exp(ln), math.exp(lzeta)
    return g * (1 + s / fz) / (1 + 2 * zeta * s / fn + (s / fn) ** 2) * np.exp(-2 * math.pi * s * tau)


def fit_lsq(f, y, start, iters=200):
    """(G, f_z, f_n (Hz), zeta, rms misfit relative to G, tau (s)) minimising
    sum |H(f) - y|^2 over f (the points given, all used), by Levenberg-Marquardt from START
    = (G, f_z, f_n, zeta, tau) in those units; f_z, f_n and zeta are kept positive (fitted as
    logarithms). None where the start does not lead to a finite solution."""
    s = 1j * np.asarray(f, float) / 1e9
    y = np.asarray(y, complex)
    g, fz, fn, zeta, tau = start
    if not (g > 0 and fz > 0 and fn > 0 and zeta > 0):
        return None
    q = np.array([g, math.log(fz / 1e9), math.log(fn / 1e9), math.log(zeta), tau * 1e9])

    def res(q):
        with np.errstate(all="ignore"):
            r = _fe_model(q, s) - y
        return np.concatenate([r.real, r.imag])

    try:
        r = res(q)
    except OverflowError:
        return None
    cost = float(r @ r)
    if not math.isfinite(cost):
        return None
    lam = 1e-3
    for _ in range(iters):
        jac = np.empty((r.size, q.size))
        for k in range(q.size):
            d = 1e-7 * max(1.0, abs(q[k]))
            try:
                jac[:, k] = (res(q + np.eye(q.size)[k] * d) - r) / d
            except OverflowError:
                return None
        if not np.all(np.isfinite(jac)):
            return None
        a = jac.T @ jac
        grad = jac.T @ r
        moved = False
        while lam < 1e10:
            try:
                step = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-15), -grad)
                rn = res(q + step)
            except (np.linalg.LinAlgError, OverflowError):
                lam *= 4
                continue
            with np.errstate(all="ignore"):
                cn = float(rn @ rn)
            if math.isfinite(cn) and cn < cost:
                small = cost - cn < 1e-12 * cost
                q, r, cost = q + step, rn, cn
                lam = max(lam / 3, 1e-12)
                moved = True
                break
            lam *= 4
        if not moved or small:
            break
    g, lz, ln, lzeta, tau = (float(x) for x in q)
    if not (g > 0 and all(abs(x) < 50 for x in (lz, ln, lzeta)) and math.isfinite(tau)):
        return None
    # a delay is not negative: within 0.05 ps of 0 it is the solver's rounding (taken as 0),
    # below that the start led to a solution of no physical meaning
    if tau < -5e-5:
        return None
    tau = max(tau, 0.0)
    rms = math.sqrt(cost / s.size) / g
    return g, math.exp(lz) * 1e9, math.exp(ln) * 1e9, math.exp(lzeta), rms, tau * 1e-9


def fit_rational(f, h):
    """G, f_z, f_n (Hz), zeta and the rms misfit relative to G of
    H = G (1 + s/w_z) / (1 + 2 zeta s/w_n + (s/w_n)^2), from complex H(f) below FE_FMAX."""
    f = np.asarray(f, float); h = np.asarray(h, complex)
    if f.shape != h.shape or f.ndim != 1 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)):
        raise FitError("fit: fe_ac: frequencies and response must be finite arrays of one length")
    sel = f <= FE_FMAX
    if sel.sum() < 8:
        raise FitError("fit: fe_ac: fewer than 8 points below the fit's band edge")
    s = 1j * f[sel] / 1e9          # in units of j GHz
    y = h[sel]
    wgt = np.ones(len(s))
    coef = None
    for _ in range(12):
        # N(s) - y D(s) = 0 with N = b0 + b1 s, D = 1 + a1 s + a2 s^2: linear in (b0, b1, a1, a2);
        # each pass weighted by 1/|D| of the last (Sanathanan-Koerner)
        A = np.stack([np.ones_like(s), s, -y * s, -y * s * s], axis=1) * wgt[:, None]
        rhs = y * wgt
        Ar = np.concatenate([A.real, A.imag]); br = np.concatenate([rhs.real, rhs.imag])
        coef = np.linalg.lstsq(Ar, br, rcond=None)[0]
        wgt = 1.0 / np.abs(1 + coef[2] * s + coef[3] * s * s)
    b0, b1, a1, a2 = (float(x) for x in coef)
    if not all(math.isfinite(x) for x in coef) or b0 <= 0 or a2 <= 0 or a1 <= 0:
        raise FitError(f"fit: fe_ac: no stable fit (coefficients {coef})")
    if b1 <= 0:
        raise FitError(f"fit: fe_ac: the fitted zero is not a left-half-plane real zero (b1 {b1:.4g})")
    fn = 1.0 / math.sqrt(a2)
    zeta = a1 * fn / 2
    fz = b0 / b1
    model = (b0 + b1 * s) / (1 + a1 * s + a2 * s * s)
    rms = float(np.sqrt(np.mean(np.abs(model - y) ** 2)) / b0)
    return b0, fz * 1e9, fn * 1e9, zeta, rms


def fit_pad(f, y):
    """(R, C, rms misfit relative to |Y|) of Y = 1/R + j w C over PAD_FMIN .. PAD_FMAX."""
    f = np.asarray(f, float); y = np.asarray(y, complex)
    sel = (f >= PAD_FMIN) & (f <= PAD_FMAX)
    if sel.sum() < 4:
        raise FitError("fit: pad_y: fewer than 4 points in the pad fit's band")
    w = 2 * math.pi * f[sel]
    g = float(np.mean(y[sel].real))
    c = float(np.sum(w * y[sel].imag) / np.sum(w * w))
    if g <= 0:
        raise FitError(f"fit: pad_y: the pad's conductance {g:.4g} S is not positive")
    model = g + 1j * w * c
    rms = float(np.sqrt(np.mean(np.abs(model - y[sel]) ** 2)) / np.sqrt(np.mean(np.abs(y[sel]) ** 2)))
    return 1.0 / g, c, rms


def dc_slope(dcpad):
    """d vsum / d vpad at vpad = 0 (least squares over |vpad| <= 20 mV) and vsum there."""
    vp = _arr(dcpad, "vpad", "dcpad"); vs = _arr(dcpad, "vsum", "dcpad", vp.size)
    sel = np.abs(vp) <= 0.02
    if sel.sum() < 3:
        raise FitError("fit: dcpad: fewer than 3 points within 20 mV of VREF")
    k, c = np.polyfit(vp[sel], vs[sel], 1)
    return float(k), float(c)


def h2_values(h2, nbits):
    """Codes (sorted, code 0 first) and the h2 tap's value (mV at the slicer input) at each."""
    code = _arr(h2, "code", "h2"); sign = _arr(h2, "sign", "h2", code.size); vs = _arr(h2, "vsum", "h2", code.size)
    hi = sign > 0.5 * sign.max()
    codes = np.unique(np.round(code).astype(int))
    if codes[0] != 0 or codes.size < 3 or codes[-1] > (1 << nbits) - 1:
        raise FitError(f"fit: h2: codes {codes.tolist()} must start at 0, hold 3 or more and stay within {nbits} bits")
    out = []
    for c in codes:
        a = vs[(np.abs(code - c) < 0.25) & hi]
        b = vs[(np.abs(code - c) < 0.25) & ~hi]
        if a.size != 1 or b.size != 1:
            raise FitError(f"fit: h2: code {c} has {a.size} and {b.size} points at the two signs, not one each")
        out.append(0.5 * (b[0] - a[0]) * 1e3)
    return codes, np.array(out)


def line0(x, y, name):
    x = np.asarray(x, float); y = np.asarray(y, float)
    order = np.argsort(x)
    if np.any(np.diff(y[order]) <= 0):
        raise FitError(f"fit: {name}: not monotonic in code")
    return float(np.sum(x * y) / np.sum(x * x))


def fit_strobe(st, tau: float, period: float):
    """The sampling instant of every strobe code 0..63 (ps after the bit leaves the DRAM, on the model
    pulse's time axis) from the strobe table: codes (ascending, 0 and 63 among them) with the clke rising
    edge's delay from the DQS edge at the DRAM modulo the clock PERIOD (s), and the slicer's aperture (s):
      u(c)  = the delays unwrapped along the codes (each step taken into (-P/2, P/2]),
      u(s)  = linear between the codes run,
      t(s)  = u(s) + aperture - tau       (tau: the front end's delay, which the model's pulse leaves out).
    Returns (t as a list of 64, the mean step, the least and largest step between codes run, per code)."""
    if not isinstance(st, dict):
        raise FitError("fit: strobe: not an object")
    codes = _arr(st, "code", "strobe")
    d = _arr(st, "delay_s", "strobe", codes.size)
    ap = st.get("aperture_s")
    if not (isinstance(ap, (int, float)) and math.isfinite(ap) and 0 <= ap < period / 4):
        raise FitError(f"fit: strobe: aperture_s {ap!r} is not a number in 0 .. a quarter period")
    if np.any(codes != np.round(codes)) or codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
        raise FitError("fit: strobe: codes must be ascending integers from 0 to 63")
    if np.any(d < 0) or np.any(d >= period):
        raise FitError("fit: strobe: every delay must lie in 0 .. one clock period")
    u = d.copy()
    for i in range(1, u.size):
        step = (d[i] - d[i - 1] + period / 2) % period - period / 2
        u[i] = u[i - 1] + step
    per = np.diff(u) / np.diff(codes)
    for x in per:
        _bound("strobe step between the codes run (ps a code)", float(x) * 1e12, "strobe_step_ps")
    t = np.interp(np.arange(64), codes, u) + ap - tau
    mean = (u[-1] - u[0]) / 63 * 1e12
    return [float(x) for x in t * 1e12], float(mean), float(per.min() * 1e12), float(per.max() * 1e12)


def fit_kick(kick):
    """The summing-node differential at the sampling instant against just before the clock edge (deck K):
    v_s = k v - c sign(v), least squares over the levels (volts in, k and c in mV out): the slicers' kickback
    scales it by k and pulls it toward zero by c. The lane reads its eye at that instant, so an eye E of the
    model (ones' lowest level above zero, zeros' highest below) reads there as k E - 2 c. Returns (k, c_mv,
    rms misfit in mV)."""
    if not isinstance(kick, dict):
        raise FitError("fit: kick: not an object")
    v = _arr(kick, "before", "kick")
    vs = _arr(kick, "sampled", "kick", v.size)
    if v.size < 3 or not (np.any(v > 0) and np.any(v < 0)):
        raise FitError("fit: kick: three levels or more, on both sides of zero, are needed")
    A = np.column_stack([v, -np.sign(v)])
    (k, c), *_ = np.linalg.lstsq(A, vs, rcond=None)
    rms = float(np.sqrt(np.mean((A @ np.array([k, c]) - vs) ** 2)))
    return float(k), float(c) * 1e3, rms * 1e3


def h1_thresholds(th, nbits):
    """The h1 codes and the four slicers' thresholds there (mV at the slicer input) from the block results'
    thresholds: code, a list of integers rising from 0 to full scale (2^NBITS - 1), and sum {s0 .. s3}, one
    threshold a code each. Returns (codes, [4 arrays])."""
    if not isinstance(th, dict):
        raise FitError("fit: thresholds: not an object")
    cs = th.get("code")
    full = (1 << nbits) - 1
    if not (isinstance(cs, list) and len(cs) >= 2 and all(isinstance(c, int) and not isinstance(c, bool) for c in cs)):
        raise FitError(f"fit: thresholds: code must be a list of two or more integers, got {cs!r}")
    if any(b <= a for a, b in zip(cs, cs[1:])):
        raise FitError(f"fit: thresholds: the h1 codes {cs} must rise")
    if cs[0] != 0 or cs[-1] != full:
        raise FitError(f"fit: thresholds: the h1 codes {cs} must run from 0 to full scale {full}")
    sm = th.get("sum")
    if not isinstance(sm, dict):
        raise FitError("fit: thresholds: sum must be an object of the slicers s0 .. s3")
    return list(cs), [_arr(sm, f"s{k}", "thresholds sum", len(cs)) * 1e3 for k in range(4)]


def h1_table(codes, sums, nbits):
    """The first tap's table (frontend.h1_tap_mv) from the four slicers' thresholds SUMS (mV, one a code) at
    CODES (0 first): plus = the mean rise of slicers 0 and 2 from code 0 (their h1 on jkn), minus = the mean
    fall of 1 and 3 (on jkp), at each code; each slicer's change over the code and its step between listed
    codes within their sanity bounds, plus against minus within the pair ratio at every code. Returns (the
    table, the four code-0 thresholds)."""
    s0 = [float(sums[k][0]) for k in range(4)]
    for k in range(4):
        _bound(f"slicer {k} threshold at code 0 (mV)", s0[k], "offset_mv")
    sg = (1.0, -1.0, 1.0, -1.0)
    d = [sg[k] * (np.asarray(sums[k], float) - s0[k]) for k in range(4)]
    for k in range(4):
        for i in range(1, len(codes)):
            _bound(f"slicer {k}'s h1 change from code 0 over code {codes[i]} (mV a code)", float(d[k][i] / codes[i]),
                   "h1_mean_step_mv")
            _bound(f"slicer {k}'s h1 step from code {codes[i - 1]} to {codes[i]} (mV a code)",
                   float((d[k][i] - d[k][i - 1]) / (codes[i] - codes[i - 1])), "h1_local_step_mv")
    plus = [0.0] + [float((d[0][i] + d[2][i]) / 2) for i in range(1, len(codes))]
    minus = [0.0] + [float((d[1][i] + d[3][i]) / 2) for i in range(1, len(codes))]
    for i in range(1, len(codes)):
        _bound(f"h1 at code {codes[i]}, +h1 against -h1", plus[i] / minus[i], "h1_pair_ratio")
    try:
        table = frontend.check_h1_table({"code": list(codes), "plus": plus, "minus": minus}, nbits)
    except frontend.ParamError as e:
        raise FitError(f"fit: thresholds: {e}") from e
    return table, s0


def fit_blocks(blocks: dict, base: dict) -> tuple[dict, list[str]]:
    """The parameter set at the bench's corner and the lines (no '=') that say what was fitted."""
    if not isinstance(blocks, dict):
        raise FitError("fit: the block results are not a JSON object")
    for k in ("corner", "vddq_v", "tap_bits", "trim_bits", "fe_ac", "pad_y", "dcpad", "h2", "thresholds"):
        if k not in blocks:
            raise FitError(f"fit: block results: {k} missing")
    p = dict(base)
    notes = []
    p["corner"] = str(blocks["corner"])
    p["vddq_v"] = float(blocks["vddq_v"])
    nt, nm = blocks["tap_bits"], blocks["trim_bits"]
    if not (isinstance(nt, int) and isinstance(nm, int)):
        raise FitError("fit: tap_bits and trim_bits must be integers")
    p["h1_bits"] = p["h2_bits"] = nt
    p["trim_bits"] = nm

    fa = blocks["fe_ac"]
    f = _arr(fa, "f", "fe_ac")
    h = _arr(fa, "hre", "fe_ac", f.size) + 1j * _arr(fa, "him", "fe_ac", f.size)
    G, fz, fn, zeta, rms, tau = fit_frontend(f, h)
    _bound("gm_gain", G)
    _bound("fe_zero_ghz", fz / 1e9)
    _bound("the front end's pole frequency (GHz)", fn / 1e9, "pole_ghz")
    _bound("the front end's pole damping", zeta, "fe_zeta")
    _bound("front-end rms misfit", rms, "fe_rms_rel")
    k_dc, off_dc = dc_slope(blocks["dcpad"])
    _bound("front-end gain against the dc sweep's slope", abs(G / k_dc - 1), "dc_gain_rel")
    p.update(gm_gain=G, fe_zero_ghz=fz / 1e9)
    if zeta >= 1:
        # two real poles: the model's own form
        r = math.sqrt(zeta * zeta - 1)
        p.update(gm_pole_ghz=fn * (zeta - r) / 1e9, sum_pole_ghz=fn * (zeta + r) / 1e9)
        p.pop("fe_zeta", None)
        poles = f"real poles {p['gm_pole_ghz']:.3g} and {p['sum_pole_ghz']:.3g} GHz"
    else:
        p.update(gm_pole_ghz=fn / 1e9, sum_pole_ghz=fn / 1e9, fe_zeta=zeta)
        poles = f"a complex pole pair at {fn / 1e9:.3g} GHz, damping {zeta:.3f}"
    notes.append(f"front end (ac, pad to summing nodes): gain {G:.4f} V/V (dc sweep's slope {k_dc:.4f}), zero "
                 f"{fz / 1e9:.3g} GHz, {poles}, delay {tau * 1e12:.1f} ps (left out), rms misfit "
                 f"{100 * rms:.2f} % of the gain below {FE_FMAX / 1e9:g} GHz; summing-node offset at VREF {off_dc * 1e3:.2f} mV")

    pa = blocks["pad_y"]
    f = _arr(pa, "f", "pad_y")
    y = _arr(pa, "yre", "pad_y", f.size) + 1j * _arr(pa, "yim", "pad_y", f.size)
    R, C, prms = fit_pad(f, y)
    _bound("odt_ohm", R)
    _bound("pad_extra_ff", C * 1e15)
    _bound("pad rms misfit", prms, "pad_rms_rel")
    p["pad_extra_ff"] = C * 1e15
    p["odt_ohm"] = R
    notes.append(f"DQ bit at the pad (ac, {PAD_FMIN / 1e9:g} to {PAD_FMAX / 1e9:g} GHz): {R:.2f} ohm (the termination, "
                 f"which the model's channel takes) and {C * 1e15:.1f} fF beside the 200 fF of pad and ESD, "
                 f"rms misfit {100 * prms:.1f} %")

    codes, v = h2_values(blocks["h2"], nt)
    step2 = line0(codes[1:], v[1:] - v[0], "h2")
    _bound("h2_step_mv", step2)
    p["h2_step_mv"] = step2
    notes.append(f"h2 (dc, codes {' '.join(str(c) for c in codes)}, both signs): {step2:.4f} mV a code at the slicer input, "
                 f"{step2 / G:.4f} mV input-referred; {v[0]:.3f} mV at code 0, {v[-1]:.2f} mV at code {codes[-1]}")

    th = blocks["thresholds"]
    codes, sums = h1_thresholds(th, nt)
    table, s0 = h1_table(codes, sums, nt)
    p["h1_tap_mv"] = table
    p["slicer_offset_mv"] = [float(-x) for x in s0]
    C1 = th.get("trim_h1")
    if not (isinstance(C1, int) and not isinstance(C1, bool) and C1 in codes):
        raise FitError(f"fit: thresholds: trim_h1 {C1!r} must be one of the h1 codes {codes}")
    sc = np.array([sums[k][codes.index(C1)] for k in range(4)])
    T = th.get("trim")
    if not (isinstance(T, int) and not isinstance(T, bool) and T > 0):
        raise FitError("fit: thresholds: trim must be an integer above 0")
    st = _arr(th, "sumt", "thresholds", 4) * 1e3
    dt = (st - sc) / T
    lower = float(-(dt[0] + dt[2]) / 2)
    raise_ = float((dt[1] + dt[3]) / 2)
    for k, x in ((0, -dt[0]), (2, -dt[2]), (1, dt[1]), (3, dt[3])):
        _bound(f"slicer {k}'s trim step (mV a value)", float(x), "trim_step_mv")
    _bound("trim step, lower against raise", lower / raise_, "trim_pair_ratio")
    p["trim_step_mv"] = [lower, raise_]
    # the trim's reach: the fourth set at full scale, the same sides (optional in BLOCKS: a bench
    # without it leaves the trim linear)
    reach_note = ""
    # a base set's reach belongs to its own steps: without a fourth set here the trim is taken as linear
    p.pop("trim_reach_mv", None)
    p.pop("trim_step_at", None)
    if "full" in th or "sumf" in th:
        Tf = th.get("full")
        full = 2 ** p["trim_bits"] - 1
        if not (isinstance(Tf, int) and not isinstance(Tf, bool) and Tf == full):
            raise FitError(f"fit: thresholds: full must be the trim's full scale {full}, got {Tf!r}")
        if Tf <= T:
            raise FitError(f"fit: thresholds: full ({Tf}) must lie above trim ({T})")
        sf = _arr(th, "sumf", "thresholds", 4) * 1e3
        df = sf - sc
        reach = [float(-(df[0] + df[2]) / 2), float((df[1] + df[3]) / 2)]
        for k, x, step in ((0, -df[0], lower), (2, -df[2], lower), (1, df[1], raise_), (3, df[3], raise_)):
            # (the bound's floor, 0.3 of the straight line, lies above the change at T values for T up to
            # 0.3 F; frontend.check refuses a reach below that change in any case)
            _bound(f"slicer {k}'s trim reach over its straight line", float(x) / (Tf * step), "trim_reach_rel")
        p["trim_reach_mv"] = reach
        p["trim_step_at"] = T
        reach_note = (f"; at full scale ({Tf}) lower {reach[0]:.3f} mV, raise {reach[1]:.3f} mV "
                      f"({reach[0] / (Tf * lower):.3f} and {reach[1] / (Tf * raise_):.3f} of the straight line)")
    notes.append(f"h1 (clocked thresholds at codes {' '.join(str(c) for c in codes)}), the change from code 0 at the "
                 f"slicer input, mV: +h1 (slicers 0, 2) {' '.join(f'{x:.3f}' for x in table['plus'])}; -h1 (slicers 1, 3) "
                 f"{' '.join(f'{x:.3f}' for x in table['minus'])}; linear between the codes; at code {codes[-1]} "
                 f"input-referred {table['plus'][-1] / G:.2f} and {table['minus'][-1] / G:.2f} mV")
    notes.append("h1 slicer by slicer, the change from code 0 over the code (mV a code): "
                 + "; ".join(f"code {c}: " + " ".join(f"{(sums[k][i] - sums[k][0]) / c * (1 if k in (0, 2) else -1):.4f}"
                                                     for k in range(4)) for i, c in enumerate(codes) if c > 0))
    notes.append("slicer thresholds at code 0 (systematic, no mismatch), mV at the slicer input: "
                 + " ".join(f"{x:.3f}" for x in s0))
    notes.append(f"trim (clocked thresholds at h1 code {C1} with trims +-{T}): lower (s 1, jkp) {lower:.4f} mV a value "
                 f"(slicers 0, 2: {-dt[0]:.4f}, {-dt[2]:.4f}), raise (s 0, jkn) {raise_:.4f} (slicers 1, 3: {dt[1]:.4f}, "
                 f"{dt[3]:.4f}) at the slicer input" + reach_note)
    for k, want in (("noise_mv_rms", 1.0), ("jitter_ps_rms", 8.0)):
        if p[k] != want:
            raise FitError(f"fit: {k} is {p[k]} in the base set, not the specification's {want}")
    p["fe_delay_ps"] = tau * 1e12
    if "kick" in blocks:
        k, c, krms = fit_kick(blocks["kick"])
        _bound("sample_gain", k)
        _bound("sample_pull_mv", c)
        _bound("the sampled differential's misfit (mV)", krms, "kick_rms_mv")
        # the levels just before the edges must be the static map's at the same generator levels (the
        # frame the thresholds are in)
        vb = _arr(blocks["kick"], "before", "kick")
        gk = _arr(blocks["kick"], "gen", "kick", vb.size)
        vg, vsum = _arr(blocks["dcpad"], "vg", "dcpad"), _arr(blocks["dcpad"], "vsum", "dcpad")
        if np.any(np.diff(vg) <= 0):
            raise FitError("fit: dcpad: the generator levels must rise")
        off = float(np.max(np.abs(vb - np.interp(gk, vg, vsum)))) * 1e3
        _bound("deck K's levels before the edges against the static map (mV)", off, "kick_static_mv")
        p.update(sample_gain=k, sample_pull_mv=c)
        notes.append(f"sampling instant (deck K, clocked, levels {' '.join(f'{1e3 * x:.1f}' for x in vb)} mV just before the "
                     f"edges): the differential {1e12 * float(blocks['kick'].get('aperture_s', float('nan'))):.0f} ps after the edge "
                     f"is {k:.4f} of it less {c:.2f} mV toward zero (misfit {krms:.2f} mV rms): the slicers' kickback; the lane's "
                     f"eye reads k E - 2 c there; before the edges the levels lie within {off:.2f} mV of the static map")
    if "strobe" in blocks:
        sample, step, lo, hi = fit_strobe(blocks["strobe"], tau, 2 * p["ui_ps"] * 1e-12)
        p["strobe_sample_ps"] = sample
        p["strobe_step_ps"] = step
        tc = stateye.Eye(frontend.check(p)).tc
        p["strobe_t0_ps"] = (sample[0] - tc + p["ui_ps"] / 2) % p["ui_ps"] - p["ui_ps"] / 2
        sc = blocks["strobe"]
        notes.append(f"strobe (the strobe path's clke edge at codes {' '.join(str(int(c)) for c in sc['code'])}, the codes "
                     f"between interpolated): {step:.2f} ps a code on average, steps {lo:.2f} to {hi:.2f} ps between the "
                     f"codes run; code 0 samples {sample[0]:.1f} ps after the bit leaves the DRAM (front-end delay "
                     f"{tau * 1e12:.1f} ps taken off, aperture {1e12 * float(sc['aperture_s']):.1f} ps added), "
                     f"{p['strobe_t0_ps']:+.1f} ps from the 90 mm pulse's centre")
        notes.append(f"kept from the base set (not simulated here): aperture_width_ps {p['aperture_width_ps']:g}")
    else:
        notes.append(f"kept from the base set (not simulated here): aperture_width_ps {p['aperture_width_ps']:g}, "
                     f"strobe_step_ps {p['strobe_step_ps']:g}, strobe_t0_ps {p['strobe_t0_ps']:g} (no strobe table given)")
    p = frontend.check(p)
    p["_fit"] = {"source": "benches/lane.tcl model (scripts/modelbench.tcl) block simulations at " + p["corner"]}
    # the base set's own comment and sources describe the base set (typed by hand at one corner), not this fit:
    # they are replaced by what the fit says of each figure
    p["_comment"] = (f"Generated by model/fitbench.py from the model bench's block simulations at {p['corner']} "
                     f"(benches/lane.tcl model); every figure not named in _sources is kept from the base set")
    p["_sources"] = {"fit": list(notes)}
    return p, notes


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the model bench's fit and statistical eye (model estimate)")
    ap.add_argument("--blocks", required=True)
    ap.add_argument("--base", default=frontend.DEFAULT)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    t0 = time.process_time()
    try:
        with open(a.blocks) as f:
            blocks = json.load(f)
        p, notes = fit_blocks(blocks, frontend.load(a.base))
        eye = stateye.Eye(p)
        h1, h2 = eye.best_taps()
        se = eye.stateye(h1, h2)
        w, hgt = se["width_ui"], se["height_mv"]
        if not (math.isfinite(w) and math.isfinite(hgt)):
            raise FitError(f"stateye: a figure is not finite (width {w}, height {hgt})")
        if a.out:
            with open(a.out, "w") as f:
                json.dump(p, f, indent=1)
    except (OSError, json.JSONDecodeError, FitError, frontend.ParamError, ValueError) as e:
        print(f"fitbench: {e}", file=sys.stderr)
        return 2
    for n in notes:
        print(f"model: {n.replace('=', ' ')}")
    for line in frontend.describe(p).splitlines():
        print("model: parameter " + line.replace(" = ", " ").replace("=", " "))
    pair = se["pairs"][se["worst"]]
    print(f"model: {stateye.ESTIMATE}".replace("=", " ").replace("schematic-typed parameters",
                                                                 "parameters fitted to block simulations at the corner"))
    print(f"model: corner {p['corner']}, board {eye.board_mm:g} mm, best taps h1 {h1} h2 {h2} (model), trims calibrated, "
          f"worst pair {se['worst']}, best phase {pair['phase_ps']:+.1f} ps from the pulse centre; "
          f"model run {time.process_time() - t0:.1f} CPU s")
    print(f"stateye_width_ui = {w:.4f}")
    print(f"stateye_height_mv = {hgt:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
