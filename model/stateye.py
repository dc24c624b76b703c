"""Statistical eye at the slicer inputs (model figures: an estimate, with the noise and jitter it assumes).

    python3 -m model.stateye --params model/params_default.json [--pin 0..7 | --board-mm MM]
                             [--h1 CODE --h2 CODE] [--strobe CODE] [--bits FILE] [--dfe-study]
prints stateye_width_ui, stateye_height_mv (the best taps unless given) and conditioned_eye_mv (no
noise; at the strobe code's phase, else the eye's best phase; over the bits of FILE repeating, else
a PRBS7 period) as "name = number" lines.

What it computes, at the slicer input (the summing-node differential, mV):
  y[n] = Y_dc + sum_k c_k b[n-k] - H2 (2 d[n-2] - 1) + noise,  Y_dc = 1000 G (V_low - VREF)
where c_k = p(t_s + k UI) are the cursors of the slicer pulse p (the channel's pad pulse through
the front end, model/frontend.py) at the sampling instant t_s, b the bits sent (0/1), d the
decisions. The first tap is unrolled: the slicer of the previous decision decides, with its tap
threshold +H1+ (previous 1) or -H1- (previous 0), its offset and its trim:
  decide 1 when  y + offset_k + trim_k > thr_tap.
The eye assumes correct past decisions (no error propagation) and equiprobable independent bits.
Per sampling phase t, z = y - thr_eff(b1) is split into the decided cursors (b0, b1, b2: eight
combinations, each with weight 1/8) and X = the other cursors plus the noise, whose distribution is
the convolution of two-point distributions and a Gaussian, from its characteristic function
  phi_X'(w) = prod_k cos(w c_k / 2) exp(-sigma^2 w^2 / 2)      (X' = X - sum_k c_k / 2)
(an inverse FFT on a 0.1 mV grid). For the class b0 = 1, F1(v) = P(z < v) is a mixture of four shifted
copies of the CDF of X'; for b0 = 0, S0(v) = P(z > v) likewise. The strobe jitter (Gaussian, rms
sigma_t) is a mixture over sampling phases: F1(v, t) <- sum_tau w(tau) F1(v, t + tau) on a 2 ps grid
to +-8 sigma_t. At the BER contour (1e-12): U(t) solves F1 = BER, L(t) solves S0 = BER;
  height(t) = U(t) - L(t),  eye height = max over t,
  eye width = the longest run of phases (in UI) with L(t) < level < U(t), over the level,
on phases from -0.75 UI to +0.75 UI about the pulse's centre.
Gaussian noise alone shrinks each side by Q^-1(1e-12) sigma = 7.03 sigma.
The phases t are taken from the pulse's centre (the middle of its half-height width, as the lane
bench's meas::pulse "centre"); strobe code s samples at t = strobe_t0 + s strobe_step, wrapped into
[-UI/2, UI/2), or, with the model bench's strobe table (strobe_sample_ps), at that code's sampling
instant less the pin's pulse centre (Eye.strobe_phase).
"""
from __future__ import annotations

import argparse
import functools
import math
import sys
import time

import numpy as np

from . import channel, frontend

ESTIMATE = ("model estimate (statistical eye: 1 mV rms Gaussian noise and 8 ps rms strobe jitter unless the "
            "parameters say otherwise, contour at the parameters' BER, independent equiprobable bits, correct "
            "past decisions, linear front end; schematic-typed parameters)")
DV = 0.1          # mV, voltage grid
DT_PHASE = 2.0    # ps, phase grid


@functools.lru_cache(maxsize=32)
def pad_pulse(board_mm: float, method: str = "coupled", pad_extra_ff: float = 0.0,
              odt_ohm: float = channel.Z_ODT) -> channel.PadPulse:
    """The pad pulse of a route with this board length (cached per process; model figure);
    pad_extra_ff: the DQ bit's own pad capacitance, added to the route's pad capacitance; odt_ohm: the
    pad's termination to VDDQ."""
    route = channel.Route(board_mm=board_mm, z_odt=odt_ohm)
    route.c_pad = route.c_pad + pad_extra_ff * 1e-15
    return channel.PadPulse(route, method=method)


def pulse_centre(t, v):
    """The middle of the pulse's half-height width around its peak (the lane's meas::pulse centre)."""
    ik = int(np.argmax(v))
    pk = v[ik]
    if pk <= 0:
        raise ValueError("stateye: the pulse has no positive peak")
    h = pk / 2
    lo = np.nonzero(v[:ik] < h)[0]
    hi = np.nonzero(v[ik:] < h)[0]
    if not lo.size or not hi.size:
        raise ValueError("stateye: the pulse does not cross half its peak on both sides")
    i0 = lo[-1]
    tl = t[i0] + (h - v[i0]) / (v[i0 + 1] - v[i0]) * (t[i0 + 1] - t[i0])
    i1 = ik + hi[0]
    th = t[i1 - 1] + (v[i1 - 1] - h) / (v[i1 - 1] - v[i1]) * (t[i1] - t[i1 - 1])
    return 0.5 * (tl + th)


class Eye:
    """The statistical model of one pin. params: a parameter dict (frontend.check); board_mm: the
    pin's board length (default 90 mm); pulse: (t_s, v_mV) to use this slicer pulse instead of the
    channel's (for tests), with v_low_mv, the all-zeros level at the slicer input less the VREF term,
    given by pad_low_v (the pad's all-zeros voltage)."""

    def __init__(self, params: dict, board_mm: float | None = None, pulse=None, pad_low_v: float | None = None,
                 method: str = "coupled", xtalk: bool = True):
        self.p = frontend.check(params)
        self.ui = self.p["ui_ps"]
        self.board_mm = 90.0 if board_mm is None else float(board_mm)
        if pulse is None:
            pp = pad_pulse(self.board_mm, method, float(self.p.get("pad_extra_ff", 0.0)),
                           float(self.p.get("odt_ohm", channel.Z_ODT)))
            f = pp.f
            spec = channel.pulse_spectrum(f, self.ui * 1e-12)
            t, v = frontend.slicer_pulse(self.p, f, pp.h, spec, pp.h0)
            self.pad_low_v = self.p["vddq_v"] * (1.0 - pp.swing)
            self.pad_swing_v = self.p["vddq_v"] * pp.swing
            # far-end crosstalk from the two neighbours (independent random bits, sent edge-aligned
            # with the victim's), through the same front end
            self.xt = [frontend.slicer_pulse(self.p, f, hx, spec, h0x)[1] for hx, h0x in pp.hx] if xtalk else []
        else:
            t, v = (np.asarray(x, float) for x in pulse)
            if pad_low_v is None:
                raise ValueError("stateye: a given pulse needs pad_low_v")
            self.pad_low_v = float(pad_low_v)
            self.pad_swing_v = None
            self.xt = []
        self.t_ps = t * 1e12
        self.v = v
        self._xcache = {}
        self.tc = pulse_centre(self.t_ps, v)
        sig = np.nonzero(np.abs(v) > 1e-3)[0]
        if not sig.size:
            raise ValueError("stateye: the pulse is empty")
        kmin = int(math.floor((self.t_ps[sig[0]] - self.tc) / self.ui)) - 1
        kmax = int(math.ceil((self.t_ps[sig[-1]] - self.tc) / self.ui)) + 1
        self.ks = np.arange(max(kmin, -6), min(kmax, 80) + 1)
        for k in (0, 1, 2):
            if k not in self.ks:
                self.ks = np.union1d(self.ks, [k])

    # ---- pulse and codes -------------------------------------------------------------------------
    def cursors(self, phase_ps) -> np.ndarray:
        """c_k (mV) at sampling phases (ps from the centre), shape (len(phase), len(ks))."""
        ph = np.atleast_1d(np.asarray(phase_ps, float))
        tt = self.tc + ph[:, None] + self.ui * self.ks[None, :]
        return np.interp(tt, self.t_ps, self.v, left=0.0, right=0.0)

    def strobe_phase(self, code: int) -> float:
        """Sampling phase (ps from the pulse centre, wrapped into [-UI/2, UI/2)) of a strobe code.
        With strobe_sample_ps (the model bench's strobe table: code s samples its even bit at
        strobe_sample_ps[s] after the bit leaves the DRAM, referred to the model's time axis, which
        leaves the front end's delay out) the phase is that less this pin's pulse centre; else the
        straight line strobe_t0_ps + s strobe_step_ps from the centre."""
        if "strobe_sample_ps" in self.p:
            t = self.p["strobe_sample_ps"][int(code)] - self.tc
        else:
            t = self.p["strobe_t0_ps"] + code * self.p["strobe_step_ps"]
        return (t + self.ui / 2) % self.ui - self.ui / 2

    def strobe_ui(self, code: int) -> int:
        """The UI that strobe code CODE's clke edge samples, counted from the even bit whose pulse centre the
        code's instant is referred to: round((t - t_centre) / UI), half a UI rounding up, t the code's sampling
        instant. With the model bench's strobe table, t less the centre is strobe_sample_ps[s] less this pin's
        pulse centre (several UI: the lane's latency); with the straight line it is strobe_t0_ps + s
        strobe_step_ps, code 0 then sampling its own even bit at strobe_t0_ps from that bit's centre (README
        run A). Even: clke samples an even bit; odd: the odd bit after it (PinModel slips its words by it)."""
        if "strobe_sample_ps" in self.p:
            t = self.p["strobe_sample_ps"][int(code)] - self.tc
        else:
            t = self.p["strobe_t0_ps"] + int(code) * self.p["strobe_step_ps"]
        return int(math.floor((t + self.ui / 2) / self.ui))

    def cursor_time_ps(self) -> float:
        """The pulse centre after the bit leaves the DRAM (ps), the front end's delay (fe_delay_ps,
        fitted by the model bench; 0 when absent) put back: where the lane finds its cursor."""
        return float(self.tc + self.p.get("fe_delay_ps", 0.0))

    def y_dc(self, vref_code) -> np.ndarray:
        """The all-zeros level at the slicer input against VREF (mV): 1000 G (V_low - VREF)."""
        vref = self.p["vddq_v"] * (0.600 + 0.0045 * np.asarray(vref_code, float))
        return 1000.0 * self.p["gm_gain"] * (self.pad_low_v - vref)

    def thresholds(self, h1: int, trim_sign=(0, 0, 0, 0), trim_mag=(0, 0, 0, 0), offsets=None):
        """Effective thresholds (mV) of slicers 0..3 against y: thr_tap - offset - trim, where
        thr_tap = +H1_plus(h1) for slicers 0 and 2, -H1_minus(h1) for 1 and 3 (frontend.h1_tap_mv: the
        measured table interpolated between its codes); trim s = 1 lowers the
        threshold by frontend.trim_shift_mv on its lowering side, s = 0 raises it by that on its raising
        side (mag x step, then towards trim_reach_mv at full scale where the set has it)."""
        p = self.p
        off = p["slicer_offset_mv"] if offsets is None else offsets
        out = []
        for k in range(4):
            tap = frontend.h1_tap_mv(p, 0, h1) if k in (0, 2) else -frontend.h1_tap_mv(p, 1, h1)
            trim = frontend.trim_shift_mv(p, 0, trim_mag[k]) if trim_sign[k] else -frontend.trim_shift_mv(p, 1, trim_mag[k])
            out.append(tap - off[k] - trim)
        return out

    def calibrated_trims(self, offsets=None):
        """The trim codes that cancel each slicer's offset best (what offset calibration aims at)."""
        p = self.p
        off = p["slicer_offset_mv"] if offsets is None else offsets
        sign, mag = [], []
        for o in off:
            if o < 0:   # threshold too high against the input: lower it (s = 1)
                sign.append(1); mag.append(frontend.trim_code_for(p, 0, -o))
            else:
                sign.append(0); mag.append(frontend.trim_code_for(p, 1, o))
        return sign, mag

    # ---- statistical eye ---------------------------------------------------------------------------
    def _xdist(self, phases, noise, jitter):
        """The cursors and the distribution of X' (the cursors other than b0, b1, b2, the neighbours'
        crosstalk, and the noise) on a fine phase grid (DT_PHASE) over -0.75 UI .. +0.75 UI and the
        jitter span beyond (computed once per noise and jitter), with PHASES as the output phases."""
        ph = np.asarray(phases, float)
        lim = 0.75 * self.ui
        key = (float(noise), float(jitter))
        if ph.min() < -lim - 1e-9 or ph.max() > lim + 1e-9:
            raise ValueError(f"stateye: phases must lie within +-0.75 UI of the pulse centre")
        if key not in self._xcache:
            self._xcache[key] = self._xdist_grid(noise, jitter)
        return dict(self._xcache[key], ph=ph)

    def _xdist_grid(self, noise, jitter):
        dt = DT_PHASE
        nj = int(math.ceil(8 * jitter / dt)) if jitter > 0 else 0
        lim = 0.75 * self.ui
        fine = np.arange(-lim - (nj + 1) * dt, lim + (nj + 1) * dt + dt / 2, dt)
        c = self.cursors(fine)
        ii = [int(np.nonzero(self.ks == k)[0][0]) for k in (0, 1, 2)]
        other = np.ones(len(self.ks), bool)
        other[ii] = False
        co = c[:, other]
        if self.xt:
            # the neighbours' crosstalk cursors: more two-point terms of X
            tt = self.tc + fine[:, None] + self.ui * self.ks[None, :]
            co = np.concatenate([co] + [np.interp(tt, self.t_ps, x, left=0.0, right=0.0) for x in self.xt], axis=1)
        mu = co.sum(axis=1) / 2
        spread = np.abs(co).sum(axis=1).max() / 2 + 10 * noise + 2.0
        nx = 1 << int(math.ceil(math.log2(max(1024, 2 * spread / DV))))
        x0 = -(nx // 2) * DV
        w = 2 * math.pi * np.fft.rfftfreq(nx, d=DV)
        phi = np.repeat(np.exp(-0.5 * (noise * w) ** 2)[None, :], len(fine), axis=0)
        # cursors under 0.01 mV at every phase are left out (together well under 0.1 mV here)
        for j in np.nonzero(np.abs(co).max(axis=0) > 1e-2)[0]:
            phi *= np.cos(np.outer(co[:, j] / 2, w))
        mass = np.fft.fftshift(np.fft.irfft(phi, n=nx, axis=1), axes=1)
        mass = np.clip(mass, 0.0, None)
        mass /= mass.sum(axis=1, keepdims=True)
        cdf = np.cumsum(mass, axis=1)                       # P(X' <= x + DV/2), x = x0 + i DV
        sf = np.cumsum(mass[:, ::-1], axis=1)[:, ::-1]      # P(X' >= x - DV/2)
        return {"fine": fine, "nj": nj, "c": c[:, ii], "mu": mu, "spread": spread, "x0": x0,
                "lcdf": np.log(np.maximum(cdf, 1e-300)), "lsf": np.log(np.maximum(sf, 1e-300)), "jitter": jitter}

    @staticmethod
    def _weights(ph, fine, nj, jitter):
        """W[out, fine]: each output phase's Gaussian mixture over sampling phases, linear between
        the fine grid's points (one point without jitter)."""
        dt = fine[1] - fine[0]
        if nj:
            tau = np.arange(-nj, nj + 1) * dt
            wt = np.exp(-0.5 * (tau / jitter) ** 2)
            wt /= wt.sum()
        else:
            tau, wt = np.zeros(1), np.ones(1)
        W = np.zeros((len(ph), len(fine)))
        rows = np.arange(len(ph))
        for tj, wj in zip(tau, wt):
            pos = (ph + tj - fine[0]) / dt
            i = np.floor(pos).astype(int)
            a = pos - i
            np.add.at(W, (rows, i), wj * (1 - a))
            np.add.at(W, (rows, i + 1), wj * a)
        return W

    def _bounds(self, xd, h2, thr, ber, level=None):
        """U and L (mV, at Y_dc = 0) at the output phases xd["ph"] for the slicer pair with effective
        thresholds thr = (thr_plus, thr_minus) and the h2 step h2 (mV); or, with LEVEL, the BER there.
        F1(v) and S0(v) of an output phase are the jitter mixture (weights W) of the four shifted
        copies of X''s CDF (or survival) at each sampling phase, read log-linearly from the tables; U
        and L are found by bisection (F1 rises with v, S0 falls)."""
        ph, fine, nj = xd["ph"], xd["fine"], xd["nj"]
        W = self._weights(ph, fine, nj, xd["jitter"])
        oi, fi = np.nonzero(W)
        wv = W[oi, fi]
        c0, c1, c2 = (xd["c"][:, k] for k in range(3))
        mu, spread, x0 = xd["mu"], xd["spread"], xd["x0"]
        lcdf, lsf = xd["lcdf"], xd["lsf"]
        nx = lcdf.shape[1]
        combos = [(b1, b2) for b1 in (0, 1) for b2 in (0, 1)]
        # deterministic part of z for each combination (without b0's cursor), per fine phase
        ms = np.stack([mu + c1 * b1 + c2 * b2 - h2 * (2 * b2 - 1) - (thr[0] if b1 else thr[1]) for b1, b2 in combos], 1)

        def table_at(ltab, xoff, rows, xq, left, right):
            pos = (xq - x0 - xoff) / DV
            i = np.floor(pos).astype(np.int64)
            a = pos - i
            ic = np.clip(i, 0, nx - 2)
            val = np.exp(ltab[rows, ic] + a * (ltab[rows, ic + 1] - ltab[rows, ic]))
            return np.where(i < 0, left, np.where(i > nx - 2, right, val))

        def f1(vo):
            # P(z < v | b0 = 1) at each output phase, v = vo[output]
            vq = vo[oi]
            acc = np.zeros(len(oi))
            for j in range(4):
                acc += table_at(lcdf, DV / 2, fi, vq - ms[fi, j] - c0[fi], 0.0, 1.0)
            return np.bincount(oi, wv * acc / 4, minlength=len(ph))

        def s0(vo):
            vq = vo[oi]
            acc = np.zeros(len(oi))
            for j in range(4):
                acc += table_at(lsf, -DV / 2, fi, vq - ms[fi, j], 1.0, 0.0)
            return np.bincount(oi, wv * acc / 4, minlength=len(ph))

        if level is not None:
            lv = np.full(len(ph), float(level))
            return 0.5 * f1(lv) + 0.5 * s0(lv)
        lo_v = min((ms + c0[:, None]).min(), ms.min()) - spread - 5
        hi_v = max((ms + c0[:, None]).max(), ms.max()) + spread + 5
        lt = math.log(ber)
        out = []
        for fn, rising in ((f1, True), (s0, False)):
            a = np.full(len(ph), lo_v)
            b = np.full(len(ph), hi_v)
            for _ in range(36):
                m = 0.5 * (a + b)
                val = fn(m)
                above = np.log(np.maximum(val, 1e-300)) >= lt
                # F1: the crossing lies below m where F1(m) >= ber; S0: above m where S0(m) >= ber
                if rising:
                    b = np.where(above, m, b); a = np.where(above, a, m)
                else:
                    a = np.where(above, m, a); b = np.where(above, b, m)
            out.append(0.5 * (a + b))
        return out[0], out[1]

    def bounds(self, phases, h1: int, h2: int, trim_sign=None, trim_mag=None, offsets=None, ber=None,
               noise=None, jitter=None):
        """{'even': (U, L), 'odd': (U, L)} at the phases (ps from the centre), mV at Y_dc = 0."""
        p = self.p
        if trim_sign is None or trim_mag is None:
            trim_sign, trim_mag = self.calibrated_trims(offsets)
        th = self.thresholds(h1, trim_sign, trim_mag, offsets)
        H2 = h2 * p["h2_step_mv"]
        ber = p["ber"] if ber is None else ber
        xd = self._xdist(phases, p["noise_mv_rms"] if noise is None else noise,
                         p["jitter_ps_rms"] if jitter is None else jitter)
        return {"even": self._bounds(xd, H2, (th[0], th[1]), ber),
                "odd": self._bounds(xd, H2, (th[2], th[3]), ber)}

    def bathtub(self, phases, h1: int, h2: int, level: float, trim_sign=None, trim_mag=None, offsets=None) -> np.ndarray:
        """BER estimate at the phases with the decision level at LEVEL (mV against Y_dc = 0), the worse
        of the two slicer pairs."""
        p = self.p
        if trim_sign is None or trim_mag is None:
            trim_sign, trim_mag = self.calibrated_trims(offsets)
        th = self.thresholds(h1, trim_sign, trim_mag, offsets)
        xd = self._xdist(phases, p["noise_mv_rms"], p["jitter_ps_rms"])
        H2 = h2 * p["h2_step_mv"]
        return np.maximum(self._bounds(xd, H2, (th[0], th[1]), p["ber"], level),
                          self._bounds(xd, H2, (th[2], th[3]), p["ber"], level))

    def stateye(self, h1: int, h2: int, **kw) -> dict:
        """Eye width (UI) and height (mV) at the BER contour over a UI of phases, the worse of the even
        and odd slicer pairs; also the best phase and level. A model estimate."""
        # 1.5 UI about the pulse's centre: the eye of the decided bit lies within it (its crossings
        # are near +-UI/2 from the centre; the widest opening is less than 1 UI)
        ph = np.arange(-0.75 * self.ui, 0.75 * self.ui, DT_PHASE)
        b = self.bounds(ph, h1, h2, **kw)
        res = {}
        for name, (U, L) in b.items():
            hgt = U - L
            ib = int(np.argmax(hgt))
            best_w, best_lv = 0, float("nan")
            if hgt[ib] > 0:
                levels = np.arange(L[ib], U[ib], DV / 2)
                op = (L[None, :] < levels[:, None]) & (levels[:, None] < U[None, :])
                runs = _longest_runs(op)
                j = int(np.argmax(runs))
                best_w, best_lv = int(runs[j]), float(levels[j])
            res[name] = {"height_mv": float(hgt[ib]), "phase_ps": float(ph[ib]), "width_ui": best_w * DT_PHASE / self.ui,
                         "level_mv": float(best_lv), "U": U, "L": L}
        worst = min(res, key=lambda k: (res[k]["height_mv"], res[k]["width_ui"]))
        return {"width_ui": min(r["width_ui"] for r in res.values()),
                "height_mv": min(r["height_mv"] for r in res.values()), "pairs": res, "worst": worst, "phases": ph}

    def best_taps(self, phase_ps: float | None = None, **kw) -> tuple[int, int]:
        """(h1, h2) codes that maximise the eye height at PHASE (ps from the centre; default the best
        phase of the eye with the codes from the cursors). Searched within +-2 codes of the h1 code whose
        tap (the mean of its two sides) lies nearest c1 / 2 (frontend.h1_code_for) and of round(c2 / 2 / step)."""
        p = self.p
        if phase_ps is None:
            phase_ps = self._best_phase_guess()
        c = self.cursors([phase_ps])[0]
        c1 = c[int(np.nonzero(self.ks == 1)[0][0])]
        c2 = c[int(np.nonzero(self.ks == 2)[0][0])]
        n1, n2 = 2 ** p["h1_bits"] - 1, 2 ** p["h2_bits"] - 1
        g1 = frontend.h1_code_for(p, c1 / 2)
        g2 = int(round(c2 / 2 / p["h2_step_mv"])) if p["h2_step_mv"] > 0 else 0
        ts, tm = self.calibrated_trims(kw.get("offsets"))
        ts = kw.get("trim_sign") or ts
        tm = kw.get("trim_mag") or tm
        xd = self._xdist([phase_ps], p["noise_mv_rms"], p["jitter_ps_rms"])
        best, arg = -1e99, (0, 0)
        for a in range(max(0, g1 - 2), min(n1, g1 + 2) + 1):
            th = self.thresholds(a, ts, tm, kw.get("offsets"))
            for b in range(max(0, g2 - 2), min(n2, g2 + 2) + 1):
                h = 1e99
                for pair in ((th[0], th[1]), (th[2], th[3])):
                    U, L = self._bounds(xd, b * p["h2_step_mv"], pair, p["ber"])
                    h = min(h, U[0] - L[0])
                if h > best + 1e-9:
                    best, arg = h, (a, b)
        return arg

    def _best_phase_guess(self) -> float:
        ph = np.arange(-self.ui / 2, self.ui / 2, DT_PHASE)
        c = self.cursors(ph)
        i0 = int(np.nonzero(self.ks == 0)[0][0])
        others = np.abs(np.delete(c, [i0, int(np.nonzero(self.ks == 1)[0][0]), int(np.nonzero(self.ks == 2)[0][0])], axis=1)).sum(axis=1)
        return float(ph[int(np.argmax(c[:, i0] - 2 * others))])

    def margin_map(self, h1: int, h2: int, trim_sign=None, trim_mag=None, offsets=None) -> np.ndarray:
        """Margin (mV at the slicer input, at the BER contour) over VREF code (rows 0..63) by strobe
        code (columns 0..63): min over both slicer pairs of min(U + Y_dc, -(L + Y_dc)); positive where
        the point passes. A model estimate."""
        return self.margins([self.strobe_phase(s) for s in range(64)], h1, h2, trim_sign, trim_mag, offsets)

    def margins(self, phases, h1: int, h2: int, trim_sign=None, trim_mag=None, offsets=None,
                codes=None) -> np.ndarray:
        """Margin (mV, at the BER contour) over VREF code (rows 0..63, or the VREF-equivalent CODES: y_dc is
        linear in the code) at the sampling PHASES (columns, ps from the pulse centre): margin_map's columns at
        any phases. A model estimate."""
        b = self.bounds(np.asarray(phases, float), h1, h2, trim_sign, trim_mag, offsets)
        ydc = self.y_dc(np.arange(64) if codes is None else np.asarray(codes))[:, None]
        m = None
        for U, L in b.values():
            mm = np.minimum(U[None, :] + ydc, -(L[None, :] + ydc))
            m = mm if m is None else np.minimum(m, mm)
        return m

    # ---- the conditioned eye (deterministic) -----------------------------------------------------
    def conditioned_eye(self, bits, h2: int, phase_ps: float) -> tuple[float, float, float]:
        """The lane's conditioned inner eye without noise: y[n] sampled at PHASE (the summing-node
        differential: ISI of every cursor, the bits repeating periodically, h2 subtracted by the
        bit two back); for each previous bit, the lowest y of a 1 less the highest y of a 0; returns
        (inner, after a 0, after a 1) in mV. A model figure."""
        b = np.asarray(bits, int)
        if b.ndim != 1 or b.size < 8 or np.any((b != 0) & (b != 1)):
            raise ValueError("stateye: bits must be 8 or more 0/1 values")
        c = self.cursors([phase_ps])[0]
        n = b.size
        idx = (np.arange(n)[:, None] - self.ks[None, :]) % n
        y = (b[idx] * c[None, :]).sum(axis=1) - h2 * self.p["h2_step_mv"] * (2 * b[(np.arange(n) - 2) % n] - 1)
        return inner_eye(y, b, b[(np.arange(n) - 1) % n])


    def run_levels(self, bits, h2: int, phase_ps: float, first: int, aggressors=(), count=None):
        """The slicer-input levels of one run of bits, as the lane samples them (no noise, a model figure):
        y[n] for n = first .. first + count - 1 (count None: to len(bits) - 1 less the pre-cursors'
        reach; the run must hold every compared bit's pre-cursors and post-cursors), each from the bits
        sent before and after it (no repetition), h2 subtracted by the bit two back, plus the far-end
        crosstalk of the AGGRESSORS (zero, one or two bit runs as long as BITS, sent edge-aligned with
        the victim's: aggressor 1 and 2 of the route, in that order) through their own pulses at the
        same phase. Returns (y, b[n], b[n-1]) as arrays."""
        b = np.asarray(bits, int)
        if b.ndim != 1 or np.any((b != 0) & (b != 1)):
            raise ValueError("stateye: bits must be 0/1 values")
        kmax, kmin = int(self.ks.max()), int(self.ks.min())
        if not isinstance(first, (int, np.integer)) or first < max(kmax, 2):
            raise ValueError(f"stateye: the run's first compared bit must have {max(kmax, 2)} bits before it")
        last = b.size - 1 + min(kmin, 0)
        if count is not None:
            if not isinstance(count, (int, np.integer)) or count < 1 or first + count - 1 > last:
                raise ValueError(f"stateye: the run holds the pre-cursors of bits up to {last}, not of {first} + {count} bits")
            last = first + int(count) - 1
        if len(aggressors) > len(self.xt):
            raise ValueError(f"stateye: {len(aggressors)} aggressor runs, the route has {len(self.xt)} neighbours")
        n = np.arange(first, last + 1)
        c = self.cursors([phase_ps])[0]
        y = (b[n[:, None] - self.ks[None, :]] * c[None, :]).sum(axis=1)
        y = y - h2 * self.p["h2_step_mv"] * (2 * b[n - 2] - 1)
        tt = self.tc + phase_ps + self.ui * self.ks
        for a, xv in zip(aggressors, self.xt):
            a = np.asarray(a, int)
            if a.shape != b.shape or np.any((a != 0) & (a != 1)):
                raise ValueError("stateye: an aggressor run must be 0/1 values as long as the victim's")
            cx = np.interp(tt, self.t_ps, xv, left=0.0, right=0.0)
            y = y + (a[n[:, None] - self.ks[None, :]] * cx[None, :]).sum(axis=1)
        return y, b[n], b[n - 1]

    def conditioned_run(self, bits, h2: int, phase_ps: float, first: int, aggressors=(), count=None) -> tuple[float, float, float]:
        """The conditioned inner eye of one run of bits (run_levels); for each previous bit, the lowest y
        of a 1 less the highest y of a 0; returns (inner, after a 0, after a 1) in mV. A model figure."""
        return inner_eye(*self.run_levels(bits, h2, phase_ps, first, aggressors, count))


def inner_eye(y, cur, prev) -> tuple[float, float, float]:
    """From levels Y with their bits CUR and previous bits PREV (arrays of one length; several runs may be
    joined): for each previous bit, the lowest y of a 1 less the highest y of a 0; returns (inner, after a
    0, after a 1), inner the least of the two."""
    y, cur, prev = (np.asarray(a) for a in (y, cur, prev))
    if not (y.shape == cur.shape == prev.shape) or y.ndim != 1:
        raise ValueError("stateye: levels and bits must be arrays of one length")
    eyes = []
    for g in (0, 1):
        ones = y[(prev == g) & (cur == 1)]
        zeros = y[(prev == g) & (cur == 0)]
        if not ones.size or not zeros.size:
            raise ValueError(f"stateye: previous bit {g} never precedes both a 0 and a 1")
        eyes.append(float(ones.min() - zeros.max()))
    return min(eyes), eyes[0], eyes[1]


def _longest_runs(mask) -> np.ndarray:
    """Longest run of True along the last axis, for each row."""
    run = np.zeros(mask.shape[0], int)
    best = np.zeros(mask.shape[0], int)
    for j in range(mask.shape[1]):
        run = (run + 1) * mask[:, j]
        best = np.maximum(best, run)
    return best


def prbs7(n: int, seed: int = 0x7F) -> np.ndarray:
    """PRBS7 as scripts/prbs.tcl: b[n] = b[n-7] xor b[n-6], the register before the first bit = seed."""
    if not (1 <= seed <= 127):
        raise ValueError("prbs7: seed must be 1..127")
    r, out = seed, []
    for _ in range(n):
        b = ((r >> 6) ^ (r >> 5)) & 1
        r = ((r << 1) | b) & 0x7F
        out.append(b)
    return np.array(out, int)


def read_bits(path: str) -> np.ndarray:
    """Bits from a text file: 0s and 1s separated by blanks or newlines ('#' starts a comment)."""
    try:
        with open(path) as f:
            words = " ".join(l.split("#", 1)[0] for l in f).split()
    except OSError as e:
        raise ValueError(f"stateye: cannot read bits from {path}: {e}") from e
    if not words or any(w not in ("0", "1") for w in words):
        raise ValueError(f"stateye: {path} must hold 0s and 1s only")
    return np.array([int(w) for w in words])


def report(eye: Eye, h1: int | None, h2: int | None, strobe: int | None, out=sys.stdout, bits=None) -> dict:
    p = eye.p
    if h1 is None or h2 is None:
        bh1, bh2 = eye.best_taps()
        h1 = bh1 if h1 is None else h1
        h2 = bh2 if h2 is None else h2
    se = eye.stateye(h1, h2)
    pair = se["pairs"][se["worst"]]
    phase = pair["phase_ps"] if strobe is None else eye.strobe_phase(strobe)
    pattern = "PRBS7 period" if bits is None else f"{len(bits)} given bits"
    inner, e0, e1 = eye.conditioned_eye(prbs7(127) if bits is None else bits, h2, phase)
    print(f"# {ESTIMATE}", file=out)
    print(f"# corner {p.get('corner', '?')}, board {eye.board_mm:g} mm, codes h1 {h1} h2 {h2}, trims calibrated, "
          f"best phase {pair['phase_ps']:+.1f} ps from the pulse centre", file=out)
    print(f"stateye_width_ui = {se['width_ui']:.4f}", file=out)
    print(f"stateye_height_mv = {se['height_mv']:.3f}", file=out)
    print(f"# conditioned eye, no noise, {pattern} (repeating), h2 {h2}, at {phase:+.1f} ps from the pulse centre"
          f"{'' if strobe is None else f' (strobe code {strobe})'} (model figure):", file=out)
    print(f"conditioned_eye_mv = {inner:.3f}", file=out)
    print(f"conditioned_eye_after_0_mv = {e0:.3f}", file=out)
    print(f"conditioned_eye_after_1_mv = {e1:.3f}", file=out)
    return {"h1": h1, "h2": h2, "width_ui": se["width_ui"], "height_mv": se["height_mv"], "conditioned_mv": inner,
            "phase_ps": phase}


def dfe_study(params: dict, boards=(90.0, 150.0, 250.0), strobe: int = 0, out=sys.stdout, codes=None):
    """What the DFE buys: the eye with both taps at code 0 against the best codes (model estimates), on
    each board length: the statistical eye (width over the phases, height at the best phase and at the
    strobe code's phase) and the conditioned eye (no noise, PRBS7 period) at the strobe code's phase.
    The best codes are best_taps at the strobe code's phase, or CODES (h1, h2) when given (the codes the
    logic trained); the trims are calibrated."""
    print(f"# what the DFE buys, {ESTIMATE}; strobe code {strobe}", file=out)
    for bmm in boards:
        e = Eye(params, board_mm=bmm)
        ph = e.strobe_phase(strobe)
        c = e.cursors([ph])[0]
        cur = " ".join(f"c{k}={c[i]:.1f}" for i, k in enumerate(e.ks) if -1 <= k <= 3)
        print(f"# board {bmm:g} mm: cursors at the slicer input at strobe {strobe} ({ph:+.1f} ps from the "
              f"pulse centre), mV: {cur}", file=out)
        best = e.best_taps(ph) if codes is None else tuple(codes)
        for name, (a, b) in (("taps0", (0, 0)), ("best" if codes is None else "given", best)):
            se = e.stateye(a, b)
            bd = e.bounds([ph], a, b)
            h_at = min(U[0] - L[0] for U, L in bd.values())
            inner = e.conditioned_eye(prbs7(127), b, ph)[0]
            tag = f"dfe_{bmm:g}mm_{name}"
            print(f"# {tag}: h1 {a} h2 {b}", file=out)
            print(f"{tag}_stateye_width_ui = {se['width_ui']:.3f}", file=out)
            print(f"{tag}_stateye_height_mv = {se['height_mv']:.2f}", file=out)
            print(f"{tag}_stateye_height_at_strobe_mv = {h_at:.2f}", file=out)
            print(f"{tag}_conditioned_eye_mv = {inner:.2f}", file=out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="statistical eye at the slicer inputs (model estimate)")
    ap.add_argument("--params", default=frontend.DEFAULT)
    ap.add_argument("--pin", type=int, default=None, help="pin 0..7 (its board length from the parameters)")
    ap.add_argument("--board-mm", type=float, default=None)
    ap.add_argument("--h1", type=int, default=None)
    ap.add_argument("--h2", type=int, default=None)
    ap.add_argument("--strobe", type=int, default=None)
    ap.add_argument("--bits", default=None, help="bit pattern (0/1 text) for the conditioned eye; default a PRBS7 period")
    ap.add_argument("--dfe-study", action="store_true",
                    help="also the eye with taps at 0 against the best taps (or --h1 and --h2 when given), on 90, 150 and 250 mm of board")
    a = ap.parse_args(argv)
    t0 = time.process_time()
    try:
        params = frontend.load(a.params)
    except frontend.ParamError as e:
        print(f"stateye: {e}", file=sys.stderr)
        return 2
    if a.pin is not None and a.board_mm is not None:
        print("stateye: give --pin or --board-mm, not both", file=sys.stderr)
        return 2
    board = a.board_mm
    if a.pin is not None:
        if not 0 <= a.pin <= 7:
            print("stateye: --pin must be 0..7", file=sys.stderr)
            return 2
        board = params["pin_board_mm"][a.pin]
    bits = None
    if a.bits is not None:
        try:
            bits = read_bits(a.bits)
        except ValueError as e:
            print(str(e), file=sys.stderr)
            return 2
    for name, v, n in (("h1", a.h1, params["h1_bits"]), ("h2", a.h2, params["h2_bits"]), ("strobe", a.strobe, 6)):
        if v is not None and not 0 <= v < (1 << n):
            print(f"stateye: --{name} must be 0..{(1 << n) - 1}", file=sys.stderr)
            return 2
    eye = Eye(params, board_mm=board)
    report(eye, a.h1, a.h2, a.strobe, bits=bits)
    if a.dfe_study:
        given = None if a.h1 is None or a.h2 is None else (a.h1, a.h2)
        dfe_study(params, strobe=0 if a.strobe is None else a.strobe, codes=given)
    print(f"# model run time {time.process_time() - t0:.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
