"""The channel's per-unit-length values, read from channel/rlgc.txt (the one source the ladder
generator channel/gen_channel.tcl also reads through channel/rlgc.tcl).

The formulas are those of channel/rlgc.tcl (derive, r_target) and of channel/gen_channel.tcl (the
skin-effect R-L fit and the dielectric R-C fit), carried over one for one, so that the model's lines
have the same series impedance Z(f) and shunt admittance Y(f) per metre as the ladder's cells:

    Z(w) = R_dc + j w L_ext + sum_k  j w L_k R_k / (R_k + j w L_k),   L_k = R_k / (2 pi f_k)
    Y(w) = j w C_g + sum_k  j w C_k / (1 + j w R'_k C_k),             R'_k C_k = 1 / (2 pi fp_k)
    L_ext = L - sum_k L_k / (1 + (1 GHz / f_k)^2)     (nominal Z0 and delay at 1 GHz)
    C_k = a_k C tan_delta,  C_g = C - sum_k C_k / (1 + (1 GHz / fp_k)^2)

"exact" gives instead the target R(f) = sqrt(R_dc^2 + (K(f) R_skin(f))^2) and G(f) = 2 pi f C tan_delta
that the ladder fits (with the fit's internal inductance kept, so the line stays causal to the same
degree as the ladder).
"""
from __future__ import annotations

import math
import os
import re

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RLGC_TXT = os.path.join(ROOT, "channel", "rlgc.txt")

REQUIRED = ("c0 rho_cu c_pad c_dram r_idle len_pkg len_board len_stub len_con len_branch seg_max "
            "skin_band diel_band diel_poles skin_nsec loss_every skin_f1 skin_ratio").split()
SECTIONS = ("pkg", "brd", "via", "con")
MU0 = 4.0e-7 * math.pi


def load(path: str = RLGC_TXT) -> dict:
    """Reads rlgc.txt: {'values': {name: float or list}, 'sec': {name: {key: float}}}.
    Raises ValueError on a garbled, repeated or missing entry (the same rules as rlgc::load)."""
    if not os.path.isfile(path):
        raise ValueError(f"rlgc: cannot read {path}")
    values: dict = {}
    sec: dict = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#", 1)[0]
            w = line.split()
            if not w:
                continue
            if w[0] == "section":
                if len(w) < 2 or len(w[2:]) % 2:
                    raise ValueError(f"rlgc: line {n}: a section needs a name and key value pairs")
                name = w[1]
                if name in sec:
                    raise ValueError(f"rlgc: line {n}: section {name} given twice")
                d = {}
                for k, v in zip(w[2::2], w[3::2]):
                    if k in d:
                        raise ValueError(f"rlgc: line {n}: {name} {k} given twice")
                    d[k] = _num(v, n, f"{name} {k}")
                sec[name] = d
                continue
            name, vals = w[0], w[1:]
            if not vals:
                raise ValueError(f"rlgc: line {n}: {name} has no value")
            if name in values:
                raise ValueError(f"rlgc: line {n}: {name} given twice")
            nums = [_num(v, n, name) for v in vals]
            values[name] = nums[0] if len(nums) == 1 else nums
    for name in REQUIRED:
        if name not in values:
            raise ValueError(f"rlgc: {path} lacks {name}")
    for s in SECTIONS:
        if s not in sec:
            raise ValueError(f"rlgc: {path} lacks section {s}")
    return {"values": values, "sec": sec}


def _num(text: str, line: int, what: str) -> float:
    # Tcl's "string is double -strict" accepts what Python's float accepts, less inf/nan words
    if not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", text):
        raise ValueError(f"rlgc: line {line}: {what} is not a number: '{text}'")
    return float(text)


def delta(f, rho):
    """Skin depth (m)."""
    return np.sqrt(rho / (math.pi * f * MU0))


def derive(data: dict) -> dict:
    """rlgc::derive: L, C, R_dc, R_skin(1 GHz), b for every section (per metre)."""
    v = data["values"]
    c0, rho_cu = v["c0"], v["rho_cu"]
    out = {}
    for name, p in data["sec"].items():
        z0, eps = p["z0"], p["eps"]
        l = z0 * math.sqrt(eps) / c0
        c = math.sqrt(eps) / (z0 * c0)
        rs1g = math.sqrt(math.pi * 1e9 * MU0 * rho_cu)
        b = 0.0
        if p["stripline"]:
            w, t = p["w"], p["t"]
            rdc = rho_cu / (w * t)
            b = math.exp(z0 * math.sqrt(eps) / 60.0) * 0.67 * math.pi * (0.8 * w + t) / 4.0
            a = 1.0 + 2.0 * w / (b - t) + (b + t) / (math.pi * (b - t)) * math.log((2.0 * b - t) / t)
            alpha = 2.7e-3 * rs1g * eps * z0 / (30.0 * math.pi * (b - t)) * a
            rskin = 2.0 * z0 * alpha
        elif name == "via":
            rdc = rho_cu / (math.pi * p["d"] * p["plating"])
            rskin = 2.0 * rs1g / (math.pi * p["d"])
        else:
            rdc = p["rho"] / (p["w"] * p["t"])
            rskin = 2.0 * math.sqrt(math.pi * 1e9 * MU0 * p["rho"]) / (2.0 * (p["w"] + p["t"]))
        out[name] = dict(p, l=l, c=c, rdc=rdc, rskin1g=rskin, b=b)
    return out


def r_target(d: dict, f, rho_cu: float):
    """rlgc::r_target: the series resistance per metre that the ladder's R-L sections fit."""
    f = np.asarray(f, dtype=float)
    k = 1.0
    if d["rq"] > 0:
        k = 1.0 + 2.0 / math.pi * np.arctan(1.4 * (d["rq"] / delta(f, rho_cu)) ** 2)
    rs = d["rskin1g"] * np.sqrt(f / 1e9) * k
    return np.sqrt(d["rdc"] ** 2 + rs ** 2)


def _lsq(a, b):
    # gen_channel's lsq solves the normal equations; the same solution to rounding
    a = np.asarray(a); b = np.asarray(b)
    return np.linalg.solve(a.T @ a, a.T @ b)


def fit_skin(d: dict, v: dict):
    """gen_channel's fit_skin: (worst relative error, corners f_k (Hz), R_k (ohm/m))."""
    fa, fb = v["skin_band"]
    fs = fa * (fb / fa) ** (np.arange(31) / 30.0)
    tg = r_target(d, fs, v["rho_cu"])
    nsec = int(v["skin_nsec"])
    best = None
    for f1 in v["skin_f1"]:
        for ratio in v["skin_ratio"]:
            fk = np.array([f1 * ratio ** k for k in range(nsec)])
            x2 = (fs[:, None] / fk[None, :]) ** 2
            a = x2 / (1.0 + x2) / tg[:, None]
            rk = _lsq(a, (tg - d["rdc"]) / tg)
            if np.any(rk <= 0):
                continue
            fit = d["rdc"] + (rk[None, :] * x2 / (1.0 + x2)).sum(axis=1)
            err = float(np.max(np.abs(fit / tg - 1.0)))
            if best is None or err < best[0]:
                best = (err, fk, rk)
    if best is None:
        raise ValueError("fit_skin: no fit with positive sections")
    return best


def fit_diel(v: dict):
    """gen_channel's fit_diel: (worst error, a_k) with sum_k a_k x/(1+x^2) = 1 over the band."""
    fa, fb = v["diel_band"]
    fs = fa * (fb / fa) ** (np.arange(21) / 20.0)
    fp = np.array(v["diel_poles"])
    wt = fs[:, None] / fp[None, :]
    a = wt / (1.0 + wt * wt)
    ak = _lsq(a, np.ones(len(fs)))
    err = float(np.max(np.abs(a @ ak - 1.0)))
    return err, ak


class Lines:
    """Per-unit-length Z(f) and Y(f) of every section, as the ladder models them ("ladder") or as
    the targets it fits ("exact"). Also the coupling factors kl, kc of each section."""

    def __init__(self, data: dict | None = None, loss: str = "ladder"):
        if loss not in ("ladder", "exact", "lossless"):
            raise ValueError(f"rlgc: loss model '{loss}' is none of ladder, exact, lossless")
        self.data = data if data is not None else load()
        self.v = self.data["values"]
        self.loss = loss
        self.d = derive(self.data)
        self.skin = {s: fit_skin(self.d[s], self.v) for s in self.d}
        self.diel_err, self.ak = fit_diel(self.v)

    def zy(self, sec: str, f):
        """Series Z (ohm/m) and shunt Y (S/m) of section SEC at the frequencies f (Hz, > 0)."""
        d = self.d[sec]
        f = np.asarray(f, dtype=float)
        w = 2 * math.pi * f
        err, fk, rk = self.skin[sec]
        lk = rk / (2 * math.pi * fk)
        lint_1g = float(np.sum(lk / (1.0 + (1e9 / fk) ** 2)))
        lext = d["l"] - lint_1g
        fp = np.array(self.v["diel_poles"])
        ck = self.ak * d["c"] * d["tand"]
        cg = d["c"] - float(np.sum(ck / (1.0 + (1e9 / fp) ** 2)))
        if self.loss == "lossless":
            return 1j * w * d["l"], 1j * w * d["c"]
        zsk = (1j * w[:, None] * lk * rk) / (rk + 1j * w[:, None] * lk)
        if self.loss == "ladder":
            z = d["rdc"] + 1j * w * lext + zsk.sum(axis=1)
            tau = 1.0 / (2 * math.pi * fp)
            y = 1j * w * cg + (1j * w[:, None] * ck / (1.0 + 1j * w[:, None] * tau * 1.0)).sum(axis=1)
            return z, y
        # exact: target R(f) with the fit's internal inductance; G = w C tan_delta, C constant
        lint = (zsk.imag / w[:, None]).sum(axis=1)
        z = r_target(d, f, self.v["rho_cu"]) + 1j * w * (lext + lint)
        y = w * d["c"] * d["tand"] + 1j * w * d["c"]
        return z, y

    def length(self, name: str) -> float:
        return float(self.v[name])
