"""The DRAM read channel in scikit-rf, and its pulse response at the controller pad (model figures).

Built from channel/rlgc.txt through model/rlgc.py (the same per-unit-length values and loss fits as
the ngspice ladder channel/route_dq.spice): pad (200 fF) - package - board - via node (3 mm open
stub) - connector - tee, the active rank's 15 mm branch to the DRAM pin (1 pF) and the idle rank's
15 mm branch (1 pF, 240 ohm to VDDQ). The DRAM's pseudo-open-drain driver is its Thevenin form, 34
ohm (benches/dram_model.spice); the controller's pad is terminated by 40 ohm to VDDQ (a stand-in for
odt40, as in benches/channel_ac.sp). VDDQ is an ac ground.

Two computations of the same route:
  victim_skrf   one line, scikit-rf Networks (DefinedGammaZ0 lines, shunt 1-ports at the via and the
                tee), cascaded, then V_pad / V_s from the cascade's ABCD parameters:
                  V_pad / V_s = 1 / (A + B / Z_L + Z_s (C + D / Z_L))
  coupled       three coupled lines (aggressor, victim, aggressor; the ladder's kl and kc between
                neighbours), chain matrices of the multiconductor lines from the eigenvectors of Z Y:
                  Phi = [[cosh(G l), S Z], [S^T Y, cosh(G l)^T]],  S = T diag(sinh(g l) / g) T^-1
                the victim's own response (aggressors quiet: 34 ohm to VDDQ at the DRAM, 40 ohm at
                their pads, as in benches/channel_ac.sp) and the far-end crosstalk at the victim's pad
                from each aggressor driven at its DRAM pin.
The pulse: the driver's open-circuit voltage makes one 500 ps bit with 60 ps linear edges (0 to 100 %,
as scripts/prbs.tcl's PWL); its spectrum is the product of two boxes,
  P(f) = T sinc(f T) e^(-j pi f T) * sinc(f tr) e^(-j pi f tr),
and the pad's response is irfft(H P) on a 10 MHz grid (a 100 ns period) to 40 GHz, tapered by a
raised cosine above 25 GHz, zero-padded to a 1 ps step. A "1" among "0"s gives a positive pulse
(the POD driver pulls the pad below VDDQ for a 0).
"""
from __future__ import annotations

import math

import numpy as np
import skrf

from . import rlgc

Z_DRV = 34.0     # the specification's DRAM driver (benches/dram_model.spice)
Z_ODT = 40.0     # the controller's termination to VDDQ (the specification's 40 ohm)
DF = 10e6        # frequency step (Hz): a 100 ns period, against a pulse that settles in about 10 ns
FMAX = 40e9      # highest frequency computed (Hz)
F_TAPER = 25e9   # the raised-cosine taper starts here
DT = 1e-12       # time step of the pulse response (s)


def freq_grid(df: float = DF, fmax: float = FMAX) -> np.ndarray:
    n = int(round(fmax / df))
    return df * np.arange(1, n + 1)


class Route:
    """The route of one pin. board_mm: its board segment (the byte spreads 89 to 91 mm; other
    lengths are allowed here for studies, e.g. 150 mm). loss: 'ladder', 'exact' or 'lossless', for
    the uniform-line forms (cells=False, methods "*_line"); the ladder-cell forms always take the
    ladder's own element values."""

    def __init__(self, board_mm: float | None = None, loss: str = "ladder", lines: rlgc.Lines | None = None,
                 z_odt: float = Z_ODT):
        self.lines = lines if lines is not None else rlgc.Lines(loss=loss)
        # the pad's termination to VDDQ (ohm): the specification's 40 by default; the model takes the one
        # the model bench fits at the corner (its rppd moves with the corner: 35.4 to 44.9 ohm in run K)
        if not (isinstance(z_odt, (int, float)) and 10.0 <= z_odt <= 200.0):
            raise ValueError(f"channel: termination {z_odt!r} ohm is out of range")
        self.z_odt = float(z_odt)
        v = self.lines.v
        self.board_m = float(v["len_board"]) if board_mm is None else float(board_mm) * 1e-3
        if not (0 < self.board_m < 1.0):
            raise ValueError(f"channel: board length {board_mm} mm is out of range")
        self.lens = {"pkg": v["len_pkg"], "brd": self.board_m, "stb": v["len_stub"],
                     "con": v["len_con"], "bra": v["len_branch"], "brb": v["len_branch"]}
        self.secs = {"pkg": "pkg", "brd": "brd", "stb": "via", "con": "con", "bra": "brd", "brb": "brd"}
        self.c_pad, self.c_dram, self.r_idle = v["c_pad"], v["c_dram"], v["r_idle"]

    # ---- one line in scikit-rf -------------------------------------------------------------------
    def victim_skrf(self, f: np.ndarray, zs: float = Z_DRV, cells: bool = True) -> np.ndarray:
        """V_pad / V_s of the victim alone (no coupling), from scikit-rf Networks; ZS the source's
        resistance (34 ohm: the DRAM driver). cells: each section as the ladder's own cells
        (series impedances and shunt admittances, as channel/route_dq.spice), else as a uniform line
        (DefinedGammaZ0) with the same per-metre Z(f) and Y(f)."""
        net = self.victim_network(f, cells)
        a = net.a
        A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
        return 1.0 / (A + B / self.z_odt + zs * (C + D / self.z_odt))

    def victim_network(self, f: np.ndarray, cells: bool = True) -> skrf.Network:
        """The victim's route as one scikit-rf 2-port, port 1 the DRAM pin, port 2 the pad (40 ohm
        reference at both ports)."""
        fr = skrf.Frequency.from_f(f, unit="Hz")
        w = 2 * math.pi * f
        ref = skrf.media.DefinedGammaZ0(fr, z0_port=Z_ODT, z0=Z_ODT, gamma=1j * w / 3e8)

        def one_port(zl):
            # a 1-port of impedance zl to ground
            gam = (zl - Z_ODT) / (zl + Z_ODT)
            return ref.load(gam.reshape(-1, 1, 1) * np.ones((len(f), 1, 1)))

        def line(part):
            if not cells:
                z, y = self.lines.zy(self.secs[part], f)
                med = skrf.media.DefinedGammaZ0(fr, z0_port=Z_ODT, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
                return med.line(self.lens[part], unit="m")
            net = None
            for kind, m in self._ladder_cells(part, f, 1):
                e = ref.shunt(one_port(1.0 / m[:, 0, 0])) if kind == "sh" else ref.resistor(m[:, 0, 0])
                net = e if net is None else net ** e
            return net

        idle = line("brb") ** one_port(1.0 / (1j * w * self.c_dram + 1.0 / self.r_idle))
        stub = line("stb") ** ref.open()
        return (ref.shunt(one_port(1.0 / (1j * w * self.c_dram))) ** line("bra") ** ref.shunt(idle) ** line("con")
                ** ref.shunt(stub) ** line("brd") ** line("pkg") ** ref.shunt_capacitor(self.c_pad))

    # ---- coupled lines in numpy ------------------------------------------------------------------
    def _zy_matrix(self, sec: str, f: np.ndarray, n: int):
        z, y = self.lines.zy(sec, f)
        d = self.lines.d[sec]
        err, fk, rk = self.lines.skin[sec]
        lext = d["l"] - float(np.sum(rk / (2 * math.pi * fk) / (1.0 + (1e9 / fk) ** 2)))
        w = 2 * math.pi * f
        Z = np.zeros((len(f), n, n), complex)
        Y = np.zeros((len(f), n, n), complex)
        for i in range(n):
            Z[:, i, i] = z
            Y[:, i, i] = y
        for i in range(n - 1):
            # K couples the segments' external inductance; C_m = kc C between neighbours
            Z[:, i, i + 1] = Z[:, i + 1, i] = 1j * w * d["kl"] * lext
            Y[:, i, i + 1] = Y[:, i + 1, i] = -1j * w * d["kc"] * d["c"]
        return Z, Y

    def _chain(self, part: str, f: np.ndarray, n: int):
        Z, Y = self._zy_matrix(self.secs[part], f, n)
        length = self.lens[part]
        lam, T = np.linalg.eig(Z @ Y)
        g = np.sqrt(lam)
        g = np.where(g.real < 0, -g, g)
        Ti = np.linalg.inv(T)
        ch = T @ (np.cosh(g * length)[..., None] * Ti)
        sh = T @ ((np.sinh(g * length) / g)[..., None] * Ti)
        top = np.concatenate([ch, sh @ Z], axis=2)
        bot = np.concatenate([np.swapaxes(sh, 1, 2) @ Y, np.swapaxes(ch, 1, 2)], axis=2)
        return np.concatenate([top, bot], axis=1)

    def _ladder_cells(self, part: str, f: np.ndarray, n: int):
        """The ladder's own cells for one section, as gen_channel.tcl's section() writes them:
        ceil(len / seg_max) segments, pi form; each loss cell of up to loss_every segments carries
        R_dc and the skin R-L sections in its middle segment and the dielectric R-C branches at that
        segment's far node; K between the lines' segment inductors, C_m between their nodes.
        Returns the list of elements from the near end: ('sh', Y[f, n, n]) and ('ser', Z[f, n, n])."""
        v = self.lines.v
        sec = self.secs[part]
        d = self.lines.d[sec]
        length = self.lens[part]
        w = 2 * math.pi * f
        nseg = int(math.ceil(length / v["seg_max"] - 1e-9))
        dl = length / nseg
        err, fk, rk = self.lines.skin[sec]
        lint = float(np.sum(rk / (2 * math.pi * fk) / (1.0 + (1e9 / fk) ** 2)))
        l0 = (d["l"] - lint) * dl
        fp = np.array(v["diel_poles"])
        ck = self.lines.ak * d["c"] * d["tand"]
        cdisp = float(np.sum(ck / (1.0 + (1e9 / fp) ** 2)))
        every = int(v["loss_every"])
        ngrp = int(math.ceil(nseg / every))
        grp = {0: 0}
        members = {}
        for j in range(1, nseg + 1):
            grp[j] = (j - 1) * ngrp // nseg
            members.setdefault(grp[j], []).append(j)
        lossseg = {m: members[m][len(members[m]) // 2] for m in members}
        cnt = {m: len(members[m]) for m in members}
        # dielectric capacitance gathered at each loss node (node index = its loss segment), in
        # metres of line
        ckn = {}
        for j in range(nseg + 1):
            wt = 0.5 if j in (0, nseg) else 1.0
            dn = lossseg[grp[j]]
            ckn[dn] = ckn.get(dn, 0.0) + wt * dl
        eye = np.eye(n)
        adj = np.zeros((n, n))
        for i in range(n - 1):
            adj[i, i + 1] = adj[i + 1, i] = 1.0
        shape = 1.0 / (1.0 + 1j * w[:, None] / (2 * math.pi * fp[None, :]))   # an R-C branch per unit C

        def shunt_at(j):
            wt = 0.5 if j in (0, nseg) else 1.0
            y = 1j * w * wt * (d["c"] - cdisp) * dl
            if j in ckn:
                y = y + (1j * w[:, None] * ck[None, :] * ckn[j] * shape).sum(axis=1)
            ym = 1j * w * d["kc"] * d["c"] * wt * dl
            return y[:, None, None] * eye - ym[:, None, None] * adj

        def series_at(j):
            z = 1j * w * l0
            m = grp[j]
            if lossseg[m] == j:
                c = cnt[m]
                rs = rk * dl * c
                ls = rs / (2 * math.pi * fk)
                z = z + d["rdc"] * dl * c + ((1j * w[:, None] * ls * rs) / (rs + 1j * w[:, None] * ls)).sum(axis=1)
            zm = 1j * w * d["kl"] * l0
            return z[:, None, None] * eye + zm[:, None, None] * adj

        out = [("sh", shunt_at(0))]
        for j in range(1, nseg + 1):
            out += [("ser", series_at(j)), ("sh", shunt_at(j))]
        return out

    def _ladder_chain(self, part: str, f: np.ndarray, n: int):
        """Chain matrix of one section's ladder cells."""
        nf = len(f)
        ident = np.broadcast_to(np.eye(n), (nf, n, n))
        zero = np.zeros((nf, n, n), complex)
        t = None
        for kind, m in self._ladder_cells(part, f, n):
            if kind == "sh":
                e = self._shunt(m)
            else:
                e = np.concatenate([np.concatenate([ident, m], axis=2), np.concatenate([zero, ident], axis=2)], axis=1)
            t = e if t is None else t @ e
        return t

    @staticmethod
    def _shunt(Ysh):
        nf, n, _ = Ysh.shape
        eye = np.broadcast_to(np.eye(n), (nf, n, n))
        zero = np.zeros((nf, n, n), complex)
        return np.concatenate([np.concatenate([eye, zero], axis=2), np.concatenate([Ysh, eye], axis=2)], axis=1)

    @staticmethod
    def _yin(phi, YL):
        n = phi.shape[1] // 2
        p11, p12, p21, p22 = phi[:, :n, :n], phi[:, :n, n:], phi[:, n:, :n], phi[:, n:, n:]
        return (p21 + p22 @ YL) @ np.linalg.inv(p11 + p12 @ YL)

    def coupled(self, f: np.ndarray, n: int = 3, zs: float = Z_DRV, cells: bool = True) -> np.ndarray:
        """Transfer matrix H[f, i, j] = V_pad_i / V_s_j for n coupled lines (line order as the ladder:
        aggressor 1, victim, aggressor 2 for n = 3); every DRAM end has ZS (34 ohm), every pad 40 ohm.
        cells: the ladder's own cells (segments and loss cells, as channel/route_dq.spice), else
        uniform lines with the same per-metre Z(f) and Y(f)."""
        chain = self._ladder_chain if cells else self._chain
        w = 2 * math.pi * f
        nf = len(f)
        eye = np.broadcast_to(np.eye(n), (nf, n, n)).astype(complex)
        y_dram = 1j * w[:, None, None] * self.c_dram * eye
        y_idle = (1j * w * self.c_dram + 1.0 / self.r_idle)[:, None, None] * eye
        y_pad = (1j * w * self.c_pad)[:, None, None] * eye
        zero = np.zeros((nf, n, n), complex)
        yi_idle = self._yin(chain("brb", f, n), y_idle)
        yi_stub = self._yin(chain("stb", f, n), zero)
        t = self._shunt(y_dram)
        for m in (chain("bra", f, n), self._shunt(yi_idle), chain("con", f, n),
                  self._shunt(yi_stub), chain("brd", f, n), chain("pkg", f, n), self._shunt(y_pad)):
            t = t @ m
        t11, t12, t21, t22 = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
        yl = eye / self.z_odt
        m = t11 + t12 @ yl + zs * (t21 + t22 @ yl)
        return np.linalg.inv(m)


def pulse_spectrum(f: np.ndarray, ui: float = 500e-12, tr: float = 60e-12) -> np.ndarray:
    """Spectrum of one bit of the driver's voltage, 1 V high, width UI, linear edges of TR."""
    return ui * np.sinc(f * ui) * np.exp(-1j * np.pi * f * ui) * np.sinc(f * tr) * np.exp(-1j * np.pi * f * tr)


def to_time(f: np.ndarray, spec: np.ndarray, dc: complex, dt: float = DT):
    """Time signal from a one-sided spectrum on the grid f = df, 2 df, ... (dc: its value at 0 Hz)."""
    df = f[1] - f[0]
    taper = np.where(f <= F_TAPER, 1.0, 0.5 * (1 + np.cos(np.pi * (f - F_TAPER) / (f[-1] - F_TAPER))))
    nfft = int(round(1.0 / (df * dt)))
    full = np.zeros(nfft // 2 + 1, complex)
    full[0] = dc
    full[1:len(f) + 1] = spec * taper
    x = np.fft.irfft(full, nfft) * nfft * df
    return np.arange(nfft) * dt, x


class PadPulse:
    """The pad's pulse response of one route: t (s, from the start of the driver's first edge), v
    (volts for a 1 V bit; multiply by VDDQ), the settled swing (volts per volt of drive), and the
    far-end crosstalk pulses from each aggressor (coupled only). A model figure."""

    def __init__(self, route: Route, method: str = "skrf", ui: float = 500e-12, tr: float = 60e-12):
        if method not in ("skrf", "skrf_line", "coupled", "coupled_line"):
            raise ValueError(f"channel: method '{method}' is none of skrf, skrf_line, coupled, coupled_line")
        f = freq_grid()
        f0 = np.array([1e3])  # the DC value, taken at 1 kHz (inductance negligible there)
        p = pulse_spectrum(f, ui, tr)
        self.xtalk = []   # the victim pad's pulse when an aggressor sends the bit (coupled only)
        self.hx = []      # (transfer, its dc value) from each aggressor's driver to the victim's pad
        cells = not method.endswith("_line")
        if method.startswith("skrf"):
            h = route.victim_skrf(f, cells=cells)
            h0 = route.victim_skrf(np.array([1e3, 2e3]), cells=cells)[0]
        else:
            hm = route.coupled(f, cells=cells)
            h = hm[:, 1, 1]
            h0m = route.coupled(f0, cells=cells)[0]
            h0 = h0m[1, 1]
            for j in (0, 2):
                t, x = to_time(f, hm[:, 1, j] * p, h0m[1, j] * ui)
                self.xtalk.append(x)
                self.hx.append((hm[:, 1, j], complex(h0m[1, j]).real))
        self.f, self.h, self.h0 = f, h, h0.real
        self.t, self.v = to_time(f, h * p, h0 * ui)
        self.swing = float(h0.real)   # settled pad swing per volt of driver swing
        self.ui = ui

    def peak(self):
        i = int(np.argmax(self.v))
        return self.t[i], self.v[i]

    def cursors(self, t_cursor: float, npost: int = 3, npre: int = 1):
        ts = t_cursor + self.ui * np.arange(-npre, npost + 1)
        return np.interp(ts, self.t, self.v)
