"""Stand-in of model/pinmodel.py for the logic bench's own development only (never used by the bench in
sign-off: the bench imports model/pinmodel.py and fails when it is missing).

Same signature as the model's PinModel. Its numbers are rough figures of the lane's typical corner typed in here
(half-amplitude cursors about 120, 12 and 6 mV at the slicer input, h1 7.2 mV a code, h2 2.5 mV a code, trim
1.3 mV a step, strobe 15.5 ps a code, gm_deg 0.507 V/V), not a fit; its pulse is a smoothed 1 UI pulse with two
reflection bumps. Select it with LOGIC_BENCH_STANDIN=1 (development runs only).

Read alignment, as the model does it (model/pinmodel.py): the strobe code's sampling instant, -430 + 15.5 s ps from
the cursor's centre plus the pin's skew, lies in UI u(s) = floor((t + 250) / 500); decision n takes the bit sent at
n + slip(s), slip(s) = u(s) - u(0) (the word boundary set at reset with the strobe at code 0, which the stand-in
takes as sampling the burst's first bit; the model rounds u(0) down to even instead, which its parameters make the
same).
Sources "prbs7", "idle" and "pattern" (the DRAM's read-training pattern, pinmodel.TRAIN_PATTERN, bit m of the
burst = pattern bit m mod 16). The noise is params' noise_mv_rms (1 mV when absent), per model (its own copy).
"""
import math

import numpy as np

UI_PS = 500.0
TRAIN_PATTERN = 0xED14      # model/pinmodel.py's TRAIN_PATTERN (bit 0 first)


def _phi(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


class PinModel:
    """One DQ pin on a rough stand-in of the statistical model (development only)."""

    def __init__(self, params: dict, pin: int, seed: int):
        self.p = dict(params)
        self.pin = pin
        self.h1_bits = int(params["h1_bits"])
        self.h2_bits = int(params["h2_bits"])
        self.rng = np.random.default_rng(seed)
        orng = np.random.default_rng(1000 + 17 * pin + seed)
        self.offsets = [float(v) for v in np.clip(orng.normal(0.0, 8.0, 4), -30.0, 30.0)]
        self.fault_offset = [None] * 4
        self.stuck = {}
        self.skew_ps = (pin - 3.5) * 6.7          # 89 to 91 mm of board, about 6.7 ps a mm
        self.codes = dict(vref=31, strobe=0, h1=0, h2=0, trim_sign=[0] * 4, trim_mag=[0] * 4,
                          fsel=0, fval=0, cal_en=0)
        self.source = "prbs7"
        self.reg = 0x7F
        self.inject = set()
        self.bitno = 0
        self.dprev = [0, 0]                       # the last two decisions, [n-1, n-2]
        self.noise = self.rng.normal(0.0, 1.0, 4096)
        self.ni = 0
        self.stream, self.base = [], 0            # the bits sent by index m (stream[i] is bit base + i)
        self.ui0 = self._ui(0)
        self._slip = 0

    # pulse response at the slicer input (mV, half amplitude) at t ps from the cursor's centre
    def _pulse(self, t):
        a = float(self.p.get("standin_amp_mv", 250.0))
        s = 120.0
        v = 0.5 * a * (_phi((t + 250.0) / s) - _phi((t - 250.0) / s))
        v += 14.0 * math.exp(-((t - 560.0) ** 2) / (2 * 90.0 ** 2))
        v += 7.0 * math.exp(-((t - 1010.0) ** 2) / (2 * 90.0 ** 2))
        return v

    def _ui(self, strobe):
        # the UI the sampling instant lies in, from the even bit's centre
        return int(math.floor((-430.0 + 15.5 * strobe + self.skew_ps + 250.0) / UI_PS))

    def slip(self, strobe=None):
        """Deserialiser bit n = sent bit n + slip at strobe code STROBE (default the code set now)."""
        if strobe is None:
            return self._slip
        if not 0 <= int(strobe) <= 63:
            raise ValueError(f"strobe = {strobe} out of range")
        return self._ui(int(strobe)) - self.ui0

    def _phase(self, strobe):
        # sampling instant relative to the cursor's centre, modulo the UI, in (-250, 250]
        t = (-430.0 + 15.5 * strobe + self.skew_ps) % UI_PS
        return t - UI_PS if t > 250.0 else t

    def _cursors(self, strobe):
        ph = self._phase(strobe)
        return [self._pulse(ph + k * UI_PS) for k in (-1, 0, 1, 2, 3)]

    def set_codes(self, *, vref, strobe, h1, h2, trim_sign, trim_mag, fsel, fval, cal_en, h1_sign=1):
        # h1_sign: accepted for the model's signature; the stand-in keeps h1 out of calibration (development only)
        for name, v, hi in (("vref", vref, 63), ("strobe", strobe, 63), ("h1", h1, (1 << self.h1_bits) - 1),
                            ("h2", h2, (1 << self.h2_bits) - 1), ("fsel", fsel, 1), ("fval", fval, 1),
                            ("cal_en", cal_en, 1)):
            if not (0 <= int(v) <= hi):
                raise ValueError(f"{name} = {v} out of range")
        if len(trim_sign) != 4 or len(trim_mag) != 4:
            raise ValueError("four trims expected")
        self.codes = dict(vref=vref, strobe=strobe, h1=h1, h2=h2, trim_sign=list(trim_sign),
                          trim_mag=list(trim_mag), fsel=fsel, fval=fval, cal_en=cal_en)
        self._cur = self._cursors(strobe)
        self._slip = self.slip(strobe)

    def set_source(self, kind):
        if kind not in ("prbs7", "idle", "pattern"):
            raise ValueError(kind)
        self.source = kind

    def inject_errors(self, positions):
        self.inject |= {self.bitno + int(p) for p in positions}

    def set_fault(self, *, offset_mv=None, stuck=None):
        if offset_mv is not None:
            self.fault_offset = list(offset_mv)
        if stuck is not None:
            self.stuck = dict(stuck)

    def offset_mv(self, k):
        fo = self.fault_offset[k]
        return float(fo) if fo is not None else self.offsets[k]

    def trim_step_mv(self):
        return 1.3

    def _trim(self, k):
        m = self.codes["trim_mag"][k] * 1.3
        return m if self.codes["trim_sign"][k] else -m

    def _sent(self, m):
        """The bit sent at index m (0 before the first), generated in order."""
        if m < 0:
            return 0
        while self.base + len(self.stream) <= m:
            self.stream.append(self._bit(self.base + len(self.stream)))
        if m < self.base:
            raise RuntimeError(f"stand-in: bit {m} no longer kept")
        return self.stream[m - self.base]

    def _bit(self, m):
        if self.source == "idle":
            return 0
        if self.source == "pattern":
            return (TRAIN_PATTERN >> (m % 16)) & 1
        r = self.reg
        b = ((r >> 6) ^ (r >> 5)) & 1
        self.reg = ((r << 1) | b) & 0x7F
        return b

    def _gauss(self):
        if self.ni >= len(self.noise):
            self.noise = self.rng.normal(0.0, 1.0, 4096)
            self.ni = 0
        v = self.noise[self.ni]
        self.ni += 1
        return float(v)

    def word8(self):
        c = self.codes
        if not hasattr(self, "_cur"):
            self._cur = self._cursors(c["strobe"])
        cm1, c0, c1, c2, c3 = self._cur
        sigma = float(self.p.get("noise_mv_rms", 1.0))
        vth = (c["vref"] - 30.8) * 0.0045 * 1200.0 * 0.507   # VREF above the pad's centre, at the slicer
        out = 0
        for i in range(8):
            odd = i & 1
            m = self.bitno + self._slip                # the bit sent that this decision samples
            d = [2 * self._sent(m + j) - 1 for j in (1, 0, -1, -2, -3)]   # d[m+1], d[m], d[m-1], d[m-2], d[m-3]
            x = cm1 * d[0] + c0 * d[1] + c1 * d[2] + c2 * d[3] + c3 * d[4]
            if c["fsel"]:
                plus = c["fval"] == 1
            else:
                plus = self.dprev[0] == 1
            k = (2 if odd else 0) + (0 if plus else 1)
            h1v = c["h1"] * 7.2
            h2v = c["h2"] * 2.5
            if c["cal_en"]:
                v = self.offset_mv(k) + self._trim(k) + sigma * self._gauss()
            else:
                d2 = 2 * self.dprev[1] - 1
                v = (x - vth - h2v * d2 - (h1v if plus else -h1v) + self.offset_mv(k) + self._trim(k)
                     + sigma * self._gauss())
            q = 1 if v > 0 else 0
            if k in self.stuck:
                q = int(self.stuck[k])
            self.dprev = [q, self.dprev[0]]
            if m - 64 - self.base > 256:              # keep 64 bits back for a strobe step down
                del self.stream[:m - 64 - self.base]
                self.base = m - 64
            if self.bitno in self.inject:
                q ^= 1
                self.inject.discard(self.bitno)
            out |= q << i
            self.bitno += 1
        return out

    def best_taps(self):
        cm1, c0, c1, c2, c3 = self._cursors(self.codes["strobe"])
        h1 = min(max(round(c1 / 7.2), 0), (1 << self.h1_bits) - 1)
        h2 = min(max(round(c2 / 2.5), 0), (1 << self.h2_bits) - 1)
        return (h1, h2)

    def margin_map(self):
        """Eye opening (mV, no noise) at each VREF code (rows) and strobe code (columns), current taps."""
        m = np.zeros((64, 64))
        h1v = self.codes["h1"] * 7.2
        h2v = self.codes["h2"] * 2.5
        for s in range(64):
            cm1, c0, c1, c2, c3 = self._cursors(s)
            isi = abs(cm1) + abs(c1 - h1v) + abs(c2 - h2v) + abs(c3)
            for v in range(64):
                vth = (v - 30.8) * 0.0045 * 1200.0 * 0.507
                m[v, s] = c0 - isi - abs(vth)
        return m
