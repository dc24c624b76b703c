"""One DQ pin of the byte on the statistical model: what its deserialiser would give the logic.

Model figures (an estimate): the channel's pulse for the pin's board length through the front end
(model/stateye.py, model/frontend.py), decided bit by bit as the circuit does:
  y[n] = 1000 G (V_low - VREF) + sum_k c_k b[n-k] - H2 (2 d[n-2] - 1) + noise[n]
  d[n] = 1 when y[n] + offset_k + trim_k > tap_k(h1, h1_sign)
where k is the slicer that the previous decision picks (even bits: slicer 0 after a 1, 1 after a 0;
odd bits: 2 and 3), and c_k the cursors of the pulse at the strobe code's sampling phase. The tap
threshold: with h1_sign = 1 (in use) +H1+(h1) for slicers 0 and 2 (their h1 current on jkn) and
-H1-(h1) for 1 and 3 (on jkp); h1_sign = 0 swaps the ports of all four (the DQ bit's one h1 sign
pin), so slicers 0 and 2 get -H1-(h1) and 1 and 3 +H1+(h1). H1+ and H1- are the sides "plus" and
"minus" of the table h1_tap_mv (the threshold change from code 0, measured at a few codes by the model
bench), linear between its listed codes c_i <= h1 <= c_(i+1):
  H1(h1) = v_i + (h1 - c_i) (v_(i+1) - v_i) / (c_(i+1) - c_i)        (frontend.h1_tap_mv)
The noise is Gaussian, params "noise_mv_rms" (1 mV), from numpy's Generator seeded by
SEED. Strobe jitter is not in word8 (it is in the statistical eye and margin_map).

Which bit a decision takes (the read alignment): clke's edge at strobe code s samples the UI
Eye.strobe_ui(s) from the even bit its instant is referred to (the model bench's strobe table, or the straight
line: codes 0 to 15 sample the even bit, 16 to 47 the odd one after it, 48 to 63 the next even one at the
default parameters), so the deserialiser's bit n is the bit sent at n + slip(s), slip(s) = strobe_ui(s) -
strobe_ui0, where strobe_ui0 is strobe_ui(0) rounded down to even: the deserialiser's word boundary is set at
the logic's reset, with the strobe at code 0 (rx_byte's reset value), and the DRAM's burst starts at an even
bit there. So at a code whose slip is k every word holds the bits sent k UI later: a code one UI off gives the
same eye with every bit slipped by one UI, which the self-synchronising PRBS7 checker cannot see; a step of
the strobe across a UI boundary drops a bit (up) or repeats one (down), as the real sampler does. The phase
within the UI (the cursors) is strobe_phase(s), wrapped.

Sources (set_source): "prbs7" (the lane's PRBS7, seed 0x7F), "idle" (the DRAM's driver off: the pad rests at
VDDQ, which reads as 1s), "pattern": the DRAM's read-training pattern, TRAIN_PATTERN (16 bits, bit 0 first,
repeated with period 16 from the burst's first bit: sent bit m is TRAIN_PATTERN bit m mod 16), the pattern
rtl/read_align.sv expects: at slip k every 16-bit word of the gearbox reads the pattern rotated by k,
word bit i = pattern bit (i + k) mod 16.

Calibration mode (cal_en = 1): the pad is held at VREF, zero input at the transconductor, and the h1
current stays on the slicer's ports, so slicer k decides sign(offset_k + trim_k - tap_k(h1, h1_sign)
+ noise). A one-pass calibration would cancel tap_k with the offset; the two-sign calibration's
midpoint (rtl/offset_cal.sv) cancels cal_offset_mv(k) = offset_k - (tap_k(h1, 1) + tap_k(h1, 0)) / 2,
the slicer's offset with h1 taken out as the offset bench (benches/offset.tcl) defines it (the
asymmetric part of h1, H1+ against H1-, goes into the trim).

Conventions: VREF = VDDQ x (0.600 + 0.0045 x code); strobe code s samples at strobe_t0_ps + s x
strobe_step_ps after the pulse's centre (modulo the UI); trim sign 1 lowers the threshold (the
slicer says 1 more readily), sign 0 raises it; offset_mv(k) is the input-referred offset: the slicer
decides 1 when v + offset_k + trim_k exceeds its tap threshold. Bit 0 of a word is the earliest and
even. best_taps and
margin_map are the statistical eye's (model/stateye.py), with h1_sign = 1.
"""
from __future__ import annotations

import numpy as np

from . import frontend, stateye

# The DRAM's read-training pattern (bit 0 first, 16-bit periodic, burst-aligned): 0010100010110111. Chosen by
# search, not taken from a standard: eight 1s, runs of at most three, and every rotation by 1 to 15 bits differs
# from it in at least 8 of the 16 bits, so each slip reads as itself. rtl/read_align.sv's PATTERN, the same.
TRAIN_PATTERN = 0xED14


class PinModel:
    """One DQ pin of the byte on the statistical model: what its deserialiser would give the logic."""

    def __init__(self, params: dict, pin: int, seed: int):
        if not isinstance(pin, (int, np.integer)) or isinstance(pin, bool) or not 0 <= int(pin) <= 7:
            raise ValueError(f"PinModel: pin must be 0..7, got {pin!r}")
        pin = int(pin)
        self.p = frontend.check(params)
        self.pin = pin
        self.eye = stateye.Eye(self.p, board_mm=self.p["pin_board_mm"][pin])
        self.rng = np.random.default_rng(seed)
        self.npre = int(max(0, -self.eye.ks.min()))
        self.npost = int(self.eye.ks.max())
        self._offsets = list(self.p["slicer_offset_mv"])
        self._stuck: dict[int, int] = {}
        self._flips: set[int] = set()
        self._count = 0                       # bits returned so far
        self._prbs = 0x7F
        self.kind = "prbs7"
        # the bits sent, by their index m (the burst's first bit is m = 0; bits before it are 0s): _stream[i]
        # is bit _base + i; generated up to the look-ahead the pre-cursors need, kept back to the post-cursors
        # plus the largest slip a strobe step can take back
        self._stream: list[int] = []
        self._base = 0
        self._dec = [0, 0]                    # the last two decisions (d[n-2], d[n-1])
        self._ui0 = 2 * (self.eye.strobe_ui(0) // 2)
        self._slip = 0
        self.set_codes(vref=31, strobe=0, h1=0, h2=0, trim_sign=[0, 0, 0, 0], trim_mag=[0, 0, 0, 0],
                       fsel=0, fval=0, cal_en=0, h1_sign=1)

    # ---- controls ----------------------------------------------------------------------------------
    def set_codes(self, *, vref: int, strobe: int, h1: int, h2: int,
                  trim_sign: list[int], trim_mag: list[int],
                  fsel: int, fval: int, cal_en: int, h1_sign: int = 1) -> None:
        p = self.p

        def code(name, v, n):
            if not isinstance(v, (int, np.integer)) or isinstance(v, bool) or not 0 <= int(v) < (1 << n):
                raise ValueError(f"PinModel.set_codes: {name} must be 0..{(1 << n) - 1}, got {v!r}")
            return int(v)

        vref = code("vref", vref, 6)
        strobe = code("strobe", strobe, 6)
        h1 = code("h1", h1, p["h1_bits"])
        h2 = code("h2", h2, p["h2_bits"])
        if len(trim_sign) != 4 or len(trim_mag) != 4:
            raise ValueError("PinModel.set_codes: trim_sign and trim_mag need four entries")
        ts = [code(f"trim_sign[{k}]", s, 1) for k, s in enumerate(trim_sign)]
        tm = [code(f"trim_mag[{k}]", m, p["trim_bits"]) for k, m in enumerate(trim_mag)]
        fsel, fval, cal_en = code("fsel", fsel, 1), code("fval", fval, 1), code("cal_en", cal_en, 1)
        h1_sign = code("h1_sign", h1_sign, 1)
        self.codes = dict(vref=vref, strobe=strobe, h1=h1, h2=h2, trim_sign=ts, trim_mag=tm,
                          fsel=fsel, fval=fval, cal_en=cal_en, h1_sign=h1_sign)
        self._phase = self.eye.strobe_phase(strobe)
        self._slip = self.eye.strobe_ui(strobe) - self._ui0
        c = self.eye.cursors([self._phase])[0]
        self._c = {int(k): float(v) for k, v in zip(self.eye.ks, c)}
        self._ydc = float(self.eye.y_dc(vref))
        self._H2 = h2 * p["h2_step_mv"]
        self._update_thresholds()

    def _update_thresholds(self):
        c = self.codes
        # the tap threshold alone per slicer, at the h1 sign driven
        self._tap = [self.tap_mv(k, c["h1"], c["h1_sign"]) for k in range(4)]
        if c["h1_sign"]:
            self._thr = self.eye.thresholds(c["h1"], c["trim_sign"], c["trim_mag"], self._offsets)
        else:
            # Eye.thresholds knows the sign in use only: its h1-free part (- offset - trim) plus the swapped taps
            base = self.eye.thresholds(0, c["trim_sign"], c["trim_mag"], self._offsets)
            self._thr = [base[k] + self._tap[k] for k in range(4)]

    def tap_mv(self, k: int, h1: int, h1_sign: int = 1) -> float:
        """The tap threshold of slicer k (mV at the slicer input) at h1 code H1 and the h1 sign: +H1+(h1)
        for slicers 0 and 2 and -H1-(h1) for 1 and 3 with sign 1, the ports swapped with sign 0."""
        if k not in (0, 1, 2, 3) or h1_sign not in (0, 1):
            raise ValueError(f"PinModel.tap_mv: k 0..3 and h1_sign 0/1, got {k!r}, {h1_sign!r}")
        plus = (k in (0, 2)) == bool(h1_sign)     # current on jkn: the threshold rises
        return frontend.h1_tap_mv(self.p, 0, h1) if plus else -frontend.h1_tap_mv(self.p, 1, h1)

    def set_source(self, kind: str) -> None:
        """What the DRAM sends from the next bit not yet generated: "prbs7", "idle" or "pattern" (TRAIN_PATTERN)."""
        if kind not in ("prbs7", "idle", "pattern"):
            raise ValueError(f"PinModel.set_source: kind must be 'prbs7', 'idle' or 'pattern', got {kind!r}")
        self.kind = kind

    def slip(self, strobe: int | None = None) -> int:
        """The UI by which the words are slipped at strobe code STROBE (default the code set now): deserialiser
        bit n = sent bit n + slip; 0 at an aligned code, odd where clke samples the odd bit (a model figure)."""
        if strobe is None:
            return int(self._slip)
        if not isinstance(strobe, (int, np.integer)) or isinstance(strobe, bool) or not 0 <= int(strobe) <= 63:
            raise ValueError(f"PinModel.slip: strobe must be 0..63, got {strobe!r}")
        return int(self.eye.strobe_ui(int(strobe)) - self._ui0)

    def inject_errors(self, positions: list[int]) -> None:
        for q in positions:
            if not isinstance(q, (int, np.integer)) or q < 0:
                raise ValueError(f"PinModel.inject_errors: positions must be non-negative integers, got {q!r}")
            self._flips.add(self._count + int(q))

    def set_fault(self, *, offset_mv: list[float] | None = None, stuck: dict[int, int] | None = None) -> None:
        """Sets the whole fault state: offset_mv (four offsets, mV, replacing the model's) or None for
        the model's own; stuck {slicer: 0/1} or None for none."""
        if offset_mv is None:
            self._offsets = list(self.p["slicer_offset_mv"])
        else:
            if len(offset_mv) != 4 or not all(isinstance(x, (int, float)) and np.isfinite(x) for x in offset_mv):
                raise ValueError("PinModel.set_fault: offset_mv needs four finite numbers")
            self._offsets = [float(x) for x in offset_mv]
        st = {} if stuck is None else dict(stuck)
        for k, v in st.items():
            if k not in (0, 1, 2, 3) or v not in (0, 1):
                raise ValueError(f"PinModel.set_fault: stuck needs slicer 0..3 -> 0/1, got {k!r}: {v!r}")
        self._stuck = st
        self._update_thresholds()

    # ---- the bits ----------------------------------------------------------------------------------
    def _next_sent(self, m: int) -> int:
        if self.kind == "idle":
            return 1
        if self.kind == "pattern":
            return (TRAIN_PATTERN >> (m % 16)) & 1
        r = self._prbs
        b = ((r >> 6) ^ (r >> 5)) & 1
        self._prbs = ((r << 1) | b) & 0x7F
        return b

    def _bit(self, m: int) -> int:
        """The bit sent at index m (0 before the first bit); generates the stream up to m."""
        if m < 0:
            return 0
        while self._base + len(self._stream) <= m:
            self._stream.append(self._next_sent(self._base + len(self._stream)))
        i = m - self._base
        if i < 0:
            raise RuntimeError(f"PinModel: bit {m} is no longer kept (a strobe step back of more than "
                               f"{self._keep()} UI)")
        return self._stream[i]

    def _keep(self) -> int:
        return self.npost + 8

    def word8(self) -> int:
        """The next 8 bits at the deserialiser's output, bit 0 the earliest (a model estimate)."""
        c = self.codes
        word = 0
        noise = self.rng.normal(0.0, self.p["noise_mv_rms"], 8)
        for i in range(8):
            n = self._count
            m = n + self._slip                    # the bit sent that this decision samples
            self._bit(m + self.npre)              # the look-ahead for the pre-cursors
            self._bit(max(0, m - self.npost))     # and the post-cursors still kept (fails past a long step back)
            even = (n % 2) == 0
            d1 = self._dec[1]
            pick = c["fval"] if c["fsel"] else d1
            k = (0 if pick else 1) if even else (2 if pick else 3)
            if c["cal_en"]:
                # the pad held at VREF: zero input at the transconductor; the h1 current stays on the ports
                v = noise[i]
                dec = int(v + self._offsets[k] + self._trim(k) - self._tap[k] > 0.0)
            else:
                y = self._ydc
                # the cursor and post-cursors: b[m - j]; the pre-cursors: b[m + j] (bits before the first are 0s;
                # the stream holds m - j back to the post-cursors, _bit made sure of it and of the look-ahead)
                st, i0, cc = self._stream, m - self._base, self._c
                for j in range(0, min(self.npost, m) + 1):
                    if st[i0 - j]:
                        y += cc.get(j, 0.0)
                for j in range(1, self.npre + 1):
                    if m + j >= 0 and st[i0 + j]:
                        y += cc.get(-j, 0.0)
                y -= self._H2 * (2 * self._dec[0] - 1)
                y += noise[i]
                dec = int(y > self._thr[k])
            if k in self._stuck:
                dec = self._stuck[k]
            self._dec = [self._dec[1], dec]
            out = dec ^ (1 if n in self._flips else 0)
            self._flips.discard(n)
            word |= out << i
            self._count += 1
            # drop the bits no decision can reach again
            drop = (m - self.npost - self._keep()) - self._base
            if drop > 64:
                del self._stream[:drop]
                self._base += drop
        return word

    def _trim(self, k: int) -> float:
        c = self.codes
        p = self.p
        return frontend.trim_shift_mv(p, 0, c["trim_mag"][k]) if c["trim_sign"][k] else -frontend.trim_shift_mv(p, 1, c["trim_mag"][k])

    # ---- figures for the checks ----------------------------------------------------------------------
    def offset_mv(self, k: int) -> float:
        """The model's input-referred offset of slicer k (mV at the slicer input; a fault overrides)."""
        if k not in (0, 1, 2, 3):
            raise ValueError(f"PinModel.offset_mv: k must be 0..3, got {k!r}")
        return float(self._offsets[k])

    def cal_offset_mv(self, k: int, h1: int | None = None) -> float:
        """The offset the two-sign calibration cancels (mV at the slicer input): offset_k less the middle of
        slicer k's two tap thresholds, at h1 code H1 (default the code set now). A model figure."""
        h = self.codes["h1"] if h1 is None else int(h1)
        return self.offset_mv(k) - 0.5 * (self.tap_mv(k, h, 1) + self.tap_mv(k, h, 0))

    def cal_trims(self, h1: int | None = None) -> tuple[list[int], list[int]]:
        """The trim codes (sign, magnitude) that cancel cal_offset_mv best: what the two-sign calibration
        aims at (Eye.calibrated_trims on those offsets)."""
        return self.eye.calibrated_trims([self.cal_offset_mv(k, h1) for k in range(4)])

    def best_taps(self) -> tuple[int, int]:
        """(h1, h2) codes that maximise the model's eye height at the current strobe code's phase,
        with the current trims and offsets (a model estimate)."""
        c = self.codes
        return self.eye.best_taps(self._phase, trim_sign=c["trim_sign"], trim_mag=c["trim_mag"], offsets=self._offsets)

    def margin_column(self, strobe: int | None = None) -> np.ndarray:
        """The margin map's column at one strobe code (default the code set now): 64 margins (mV) over the
        VREF codes, with the current taps, trims and offsets; the same numbers as margin_map()[:, strobe]."""
        c = self.codes
        s = c["strobe"] if strobe is None else strobe
        if not isinstance(s, (int, np.integer)) or isinstance(s, bool) or not 0 <= int(s) <= 63:
            raise ValueError(f"PinModel.margin_column: strobe must be 0..63, got {s!r}")
        return self.eye.margins([self.eye.strobe_phase(int(s))], c["h1"], c["h2"], c["trim_sign"], c["trim_mag"],
                                self._offsets)[:, 0]

    def margin_map(self) -> np.ndarray:
        """Margin (mV at the slicer input, at the parameters' BER contour, 1e-12) over VREF code (rows
        0..63) by strobe code (columns 0..63), with the current taps, trims and offsets; positive
        where the point passes. A model estimate (noise and jitter as in the statistical eye)."""
        c = self.codes
        return self.eye.margin_map(c["h1"], c["h2"], c["trim_sign"], c["trim_mag"], self._offsets)
