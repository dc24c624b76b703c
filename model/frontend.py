"""Front-end parameters of the statistical model (model figures): what the transconductor, the
summer, the tap and trim DACs, the slicers and the strobe delay line do, as a few numbers per corner.

A parameter set is a dict (read from JSON, e.g. model/params_default.json). Every voltage is at the
slicer input, the summing-node differential v(sump) - v(sumn) (the project's reading of the
specification's "input-referred" tap steps; divide by gm_gain for the pad). check() rejects a missing,
garbled or out-of-range parameter. fit() turns block-simulation results (plain arrays) into a set.

The first tap (h1_tap_mv): the threshold change of a slicer from h1 code 0 to code c, on each side,
measured at a few codes and interpolated linearly between them:
    H1_side(c) = v_i + (c - c_i) (v_(i+1) - v_i) / (c_(i+1) - c_i),   c_i <= c <= c_(i+1)
with the listed codes c_0 = 0 < c_1 < ... < c_n = 2^h1_bits - 1 and their values v_0 = 0 < v_1 < ... < v_n
(mV at the slicer input): side "plus", the threshold raised (the h1 current on jkn), and side "minus",
the threshold lowered (on jkp). The tap's current compresses over its codes through the slicers' jk-port
mirrors, so the change is not a straight line in the code (h1_tap_mv).

The front end's effect on the channel's pad pulse p_pad(t) (volts per volt of VDDQ):
    p_slicer(f) = 1000 VDDQ gm_gain p_pad(f) / ((1 + j f / f_gm) (1 + j f / f_sum)) * sinc(f w_ap)
in mV: two real poles (the transconductor's and the summing node's) and a centred box-car window of
the slicer's aperture width w_ap.
"""
from __future__ import annotations

import json
import math
import numbers
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT = os.path.join(HERE, "params_default.json")

# name: (kind, low, high); kind "num" a finite number, "int" an integer, "list4" four numbers,
# "list2" two numbers, "list8" eight numbers, "h1table" the first tap's table (check_h1_table)
SCHEMA = {
    "vddq_v": ("num", 0.9, 1.5),
    "ui_ps": ("num", 100.0, 2000.0),
    "gm_gain": ("num", 0.01, 10.0),
    "gm_pole_ghz": ("num", 0.1, 1000.0),
    "sum_pole_ghz": ("num", 0.1, 1000.0),
    "h1_bits": ("int", 1, 8),
    "h2_bits": ("int", 1, 8),
    "trim_bits": ("int", 1, 8),
    "h1_tap_mv": ("h1table", 0.0, 1000.0),
    "h2_step_mv": ("num", 0.0, 100.0),
    "trim_step_mv": ("list2", 0.0, 50.0),
    "slicer_offset_mv": ("list4", -500.0, 500.0),
    "aperture_width_ps": ("num", 0.0, 200.0),
    "strobe_step_ps": ("num", 0.1, 200.0),
    "strobe_t0_ps": ("num", -5000.0, 5000.0),
    "noise_mv_rms": ("num", 0.0, 100.0),
    "jitter_ps_rms": ("num", 0.0, 100.0),
    "ber": ("num", 1e-30, 0.1),
    "pin_board_mm": ("list8", 10.0, 500.0),
}


# Optional parameters (the model bench fits them; a set without them behaves as before):
#   fe_zero_ghz   a real zero of the front end (the source degeneration's capacitor): the front
#                 end becomes gm_gain (1 + j f/f_z) / ((1 + j f/f_gm)(1 + j f/f_sum))
#   pad_extra_ff  the DQ bit's own capacitance at the pad (termination, write driver, gm_deg's
#                 input, the pad wire), added to the route's pad capacitance (the specification's
#                 200 fF of pad and ESD) in the channel's pad pulse
#   fe_zeta       the damping of the front end's pole pair: with it, the two poles are
#                 1 + 2 zeta (j f/f_n) + (j f/f_n)^2 with f_n = sqrt(f_gm f_sum) (zeta >= 1: the same two
#                 real poles; zeta < 1: a complex pair, as the peaking of the front end needs)
#   fe_delay_ps   the front end's pure delay (pad to summing nodes), which the pulse leaves out; only
#                 where the lane finds its cursor uses it (Eye.cursor_time_ps)
#   strobe_sample_ps  64 numbers: strobe code s samples its even bit strobe_sample_ps[s] after the bit
#                 leaves the DRAM, less fe_delay_ps (so on the model pulse's time axis); from the model
#                 bench's strobe table (model/fitbench.py); with it Eye.strobe_phase uses the table
#   odt_ohm       the pad's termination to VDDQ as the DQ bit presents it at the corner (the model bench's
#                 pad admittance fit); the channel's pad pulse is taken into it (without it, 40 ohm)
#   trim_reach_mv, trim_step_at  the trim's threshold change at full scale (2^trim_bits - 1) on
#                 each side [lowering (s = 1), raising (s = 0)], and the value at which the model bench
#                 measured trim_step_mv: the change is mag x step up to trim_step_at, then a straight
#                 line on to trim_reach_mv at full scale (the trim's current falls off towards full
#                 scale; trim_shift_mv); both or neither (without them the trim is linear)
#   sample_gain, sample_pull_mv  the summing-node differential at the slicers' sampling instant against
#                 just before the clock edge (the model bench's deck K): v_s = k v - c sign(v); the
#                 decisions are in the frame before the edge, the lane reads its eye at the instant,
#                 so only the lane's comparison uses them (model/lanecmp.py)
OPTIONAL = {
    "fe_zero_ghz": ("num", 0.05, 1000.0),
    "fe_zeta": ("num", 0.3, 100.0),
    "pad_extra_ff": ("num", 0.0, 2000.0),
    "fe_delay_ps": ("num", 0.0, 200.0),
    "strobe_sample_ps": ("list64", -1e5, 1e5),
    "sample_gain": ("num", 0.1, 2.0),
    "sample_pull_mv": ("num", -50.0, 50.0),
    "odt_ohm": ("num", 10.0, 200.0),
    "trim_reach_mv": ("list2", 0.0, 1000.0),
    "trim_step_at": ("int", 1, 254),
}


class ParamError(ValueError):
    pass


def _finite(x) -> bool:
    return isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x)


def check(params: dict) -> dict:
    """Returns a clean copy of PARAMS (numbers as float or int, lists as lists) or raises ParamError
    naming the first missing, garbled or out-of-range entry."""
    if not isinstance(params, dict):
        raise ParamError("params: not a dict")
    out = {k: v for k, v in params.items() if k.startswith("_") or k == "corner"}
    for name, (kind, lo, hi) in list(SCHEMA.items()) + list(OPTIONAL.items()):
        if name not in params:
            if name in OPTIONAL:
                continue
            raise ParamError(f"params: {name} missing")
        v = params[name]
        if kind == "h1table":
            continue            # after the widths (check_h1_table)
        if kind == "int":
            if not (isinstance(v, int) and not isinstance(v, bool)) or not (lo <= v <= hi):
                raise ParamError(f"params: {name} must be an integer {lo}..{hi}, got {v!r}")
            out[name] = int(v)
        elif kind == "num":
            if not _finite(v) or not (lo <= v <= hi):
                raise ParamError(f"params: {name} must be a number {lo}..{hi}, got {v!r}")
            out[name] = float(v)
        else:
            n = int(kind[4:])
            if not isinstance(v, (list, tuple)) or len(v) != n or not all(_finite(x) and lo <= x <= hi for x in v):
                raise ParamError(f"params: {name} must be {n} numbers {lo}..{hi}, got {v!r}")
            out[name] = [float(x) for x in v]
    if "h1_step_mv" in params:
        raise ParamError("params: h1_step_mv (a straight line of the first tap) is no longer read: the first tap is "
                         "the table h1_tap_mv")
    out["h1_tap_mv"] = check_h1_table(params["h1_tap_mv"], out["h1_bits"])
    if ("trim_reach_mv" in out) != ("trim_step_at" in out):
        raise ParamError("params: trim_reach_mv and trim_step_at go together")
    if "trim_step_at" in out:
        full = 2 ** out["trim_bits"] - 1
        at = out["trim_step_at"]
        if at >= full:
            raise ParamError(f"params: trim_step_at {at} must lie below full scale {full}")
        for side in (0, 1):
            if out["trim_reach_mv"][side] < at * out["trim_step_mv"][side]:
                raise ParamError(f"params: trim_reach_mv {out['trim_reach_mv']} lies below the change at "
                                 f"trim_step_at ({at} values): the trim would not rise with its code")
    return out


H1_SIDES = ("plus", "minus")


def check_h1_table(t, bits: int) -> dict:
    """The first tap's table {"code": [...], "plus": [...], "minus": [...]} checked: the codes integers,
    rising, from 0 to full scale (2^BITS - 1), two or more; each side one number a code, 0 at code 0 and
    rising with the code, within 0 .. 1000 mV. Returns a clean copy or raises ParamError."""
    lo, hi = SCHEMA["h1_tap_mv"][1:]
    if not isinstance(t, dict) or set(t) != {"code", *H1_SIDES}:
        raise ParamError(f"params: h1_tap_mv must be an object with code, plus and minus, got {t!r}")
    codes = t["code"]
    full = 2 ** bits - 1
    if not isinstance(codes, (list, tuple)) or len(codes) < 2 or not all(
            isinstance(c, int) and not isinstance(c, bool) for c in codes):
        raise ParamError(f"params: h1_tap_mv code must be a list of two or more integers, got {codes!r}")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ParamError(f"params: h1_tap_mv codes {list(codes)} must rise")
    if codes[0] != 0 or codes[-1] != full:
        raise ParamError(f"params: h1_tap_mv codes {list(codes)} must run from 0 to full scale {full} (h1_bits {bits})")
    out = {"code": [int(c) for c in codes]}
    for side in H1_SIDES:
        v = t[side]
        if not isinstance(v, (list, tuple)) or len(v) != len(codes) or not all(_finite(x) and lo <= x <= hi for x in v):
            raise ParamError(f"params: h1_tap_mv {side} must be {len(codes)} numbers {lo}..{hi}, one a code, got {v!r}")
        if v[0] != 0:
            raise ParamError(f"params: h1_tap_mv {side} must be 0 at code 0 (the change from code 0), got {v[0]!r}")
        if any(b <= a for a, b in zip(v, v[1:])):
            raise ParamError(f"params: h1_tap_mv {side} {list(v)} must rise with the code")
        out[side] = [float(x) for x in v]
    return out


def h1_tap_mv(params: dict, side: int, code) -> float:
    """The first tap's threshold change (mV at the slicer input, positive) at h1 code CODE on SIDE (0:
    plus, the threshold raised, the current on jkn; 1: minus, lowered, on jkp): the table h1_tap_mv
    interpolated linearly between its two listed codes around CODE (the module's equation)."""
    if isinstance(side, bool) or side not in (0, 1):
        raise ValueError(f"h1_tap_mv: side must be 0 (plus) or 1 (minus), got {side!r}")
    t = params["h1_tap_mv"]
    codes, v = t["code"], t[H1_SIDES[side]]
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code <= codes[-1]:
        raise ValueError(f"h1_tap_mv: code must be an integer 0..{codes[-1]}, got {code!r}")
    i = max(j for j in range(len(codes) - 1) if codes[j] <= code)
    c0, c1 = codes[i], codes[i + 1]
    return v[i] + (int(code) - c0) * (v[i + 1] - v[i]) / (c1 - c0)


def h1_code_for(params: dict, mv: float) -> int:
    """The h1 code whose tap, the mean of its two sides (h1_tap_mv), lies nearest MV (mV), within 0 ..
    full scale (the lower code on a tie)."""
    full = params["h1_tap_mv"]["code"][-1]
    return min(range(full + 1), key=lambda c: abs(0.5 * (h1_tap_mv(params, 0, c) + h1_tap_mv(params, 1, c)) - mv))


def trim_shift_mv(params: dict, side: int, mag) -> float:
    """The trim's threshold change (mV at the slicer input, positive) at magnitude MAG on SIDE (0:
    lowering, s = 1; 1: raising, s = 0): mag x trim_step_mv[side] up to trim_step_at, then the straight
    line on to trim_reach_mv[side] at full scale; linear throughout without trim_reach_mv."""
    step = params["trim_step_mv"][side]
    if "trim_reach_mv" not in params or mag <= params["trim_step_at"]:
        return mag * step
    at = params["trim_step_at"]
    full = 2 ** params["trim_bits"] - 1
    return at * step + (mag - at) * (params["trim_reach_mv"][side] - at * step) / (full - at)


def trim_value_of(params: dict, side: int, change_mv: float) -> float:
    """The continuous magnitude at which trim_shift_mv on SIDE equals CHANGE_MV (>= 0): the inverse of
    the piecewise line, extended past full scale on its last segment (not clipped, not rounded)."""
    full = 2 ** params["trim_bits"] - 1
    step = params["trim_step_mv"][side]
    if "trim_reach_mv" in params and change_mv > params["trim_step_at"] * step:
        at = params["trim_step_at"]
        slope = (params["trim_reach_mv"][side] - at * step) / (full - at)
        return at + (change_mv - at * step) / slope if slope > 0 else math.inf
    return change_mv / step


def trim_code_for(params: dict, side: int, change_mv: float) -> int:
    """The magnitude whose trim_shift_mv on SIDE lies nearest CHANGE_MV (>= 0): trim_value_of rounded
    (Python's round), within 0 .. full scale."""
    full = 2 ** params["trim_bits"] - 1
    x = trim_value_of(params, side, change_mv)
    return int(full if x >= full else max(0, round(x)))


def load(path: str = DEFAULT) -> dict:
    """Reads and checks a parameter file (JSON)."""
    try:
        with open(path) as f:
            p = json.load(f)
    except OSError as e:
        raise ParamError(f"params: cannot read {path}: {e}") from e
    except json.JSONDecodeError as e:
        raise ParamError(f"params: {path} is not JSON: {e}") from e
    return check(p)


def slicer_pulse(params: dict, pad_f, pad_h, pad_p, dc_h, dt: float = 1e-12):
    """The pulse at the slicer input (mV) for one bit of the driver: from the pad's transfer pad_h on
    the grid pad_f (Hz) and the bit's spectrum pad_p; dc_h the pad's transfer at 0 Hz. Returns (t, v)."""
    from . import channel
    f = np.asarray(pad_f)
    if "fe_zeta" in params:
        x = 1j * f / (math.sqrt(params["gm_pole_ghz"] * params["sum_pole_ghz"]) * 1e9)
        den = 1 + 2 * params["fe_zeta"] * x + x * x
    else:
        den = (1 + 1j * f / (params["gm_pole_ghz"] * 1e9)) * (1 + 1j * f / (params["sum_pole_ghz"] * 1e9))
    fe = (1000.0 * params["vddq_v"] * params["gm_gain"] / den
          * np.sinc(f * params["aperture_width_ps"] * 1e-12))
    if "fe_zero_ghz" in params:
        fe = fe * (1 + 1j * f / (params["fe_zero_ghz"] * 1e9))
    ui = params["ui_ps"] * 1e-12
    return channel.to_time(f, pad_h * pad_p * fe, 1000.0 * params["vddq_v"] * params["gm_gain"] * dc_h * ui, dt)


# ---- fit from block simulations ----------------------------------------------------------------
def fit(blocks: dict, base: dict | None = None) -> dict:
    """Front-end parameters from block-simulation results (arrays of numbers, SI units unless the
    name says mV or ps). Keys of BLOCKS (each optional; a parameter not fitted is taken from BASE,
    the default set unless given):

      gm_dc:     {"vd": [V], "vsum": [V]}  transconductor into the summing loads, a dc sweep of the
                 pad against VREF.  Fit: vsum = gain vd + c by least squares over |vd| <= 0.1 V;
                 gm_gain = gain.
      gm_ac:     {"f": [Hz], "mag": [V/V]}  the same into the loads, an ac sweep.  f3 is where
                 mag = mag(f[0]) / sqrt(2) (linear interpolation in log f); with the summing node's
                 pole f_s (from sum_step, or BASE), (1 + (f3/f_g)^2)(1 + (f3/f_s)^2) = 2 gives
                 f_g = f3 / sqrt(2 / (1 + (f3/f_s)^2) - 1).
      sum_step:  {"t": [s], "v": [V]}  the summing node's response to a fast current step.  Fit:
                 ln(v_final - v) = a - t / tau over the samples between 10 % and 90 %;
                 sum_pole_ghz = 1 / (2 pi tau).
      h1:        {"code": [...], "plus_mv": [...], "minus_mv": [...]}  threshold shift of a +h1 slicer
                 (up) and a -h1 slicer (down) at each code, code 0 and full scale among them.  Fit:
                 the table h1_tap_mv, each side's shifts less its shift at code 0, the codes in order
                 (check_h1_table: each must rise with code).
      h2:        {"code": [...], "mv": [...]}  the summing-node differential shift against code; same fit.
      trim:      {"code": [...], "lower_mv": [...], "raise_mv": [...]}  threshold change for s = 1
                 (down) and s = 0 (up) against magnitude code; same fit.
      offsets:   {"threshold_mv": [4 numbers]}  the four slicers' thresholds at code 0; offset = -threshold.
      aperture:  {"fall_ps": [...], "rise_ps": [...]}  the delays after the clock edge at which the
                 decision takes a falling and a rising input step (dfe_core_aperture_tb's sweep);
                 aperture_width_ps = the mean of (max - min) of the two: the box-car window.
      strobe:    {"code": [...], "delay_ps": [...], "t0_ps": number}  strobe delay against code.
                 Fit: delay = d0 + step code by least squares; must rise monotonically; t0_ps (the
                 sampling instant at code 0 after the pulse centre, from the lane's pulse run) is taken
                 as given.
    Returns a checked parameter dict whose "_fit" entry says what was fitted from what."""
    p = dict(base if base is not None else load())
    done = {}

    def line0(x, y, name):
        x = np.asarray(x, float); y = np.asarray(y, float)
        if x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
            raise ParamError(f"fit: {name}: codes and values must be finite arrays of one length (2 or more)")
        order = np.argsort(x)
        if np.any(np.diff(y[order]) <= 0):
            raise ParamError(f"fit: {name}: not monotonic in code")
        return float(np.sum(x * y) / np.sum(x * x))

    def arr(d, k, name):
        if k not in d:
            raise ParamError(f"fit: {name}: {k} missing")
        a = np.asarray(d[k], float)
        if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a)):
            raise ParamError(f"fit: {name}: {k} must be a finite array of 2 or more numbers")
        return a

    if "sum_step" in blocks:
        t = arr(blocks["sum_step"], "t", "sum_step"); v = arr(blocks["sum_step"], "v", "sum_step")
        vf = v[-1]
        sel = (v > 0.1 * vf) & (v < 0.9 * vf) if vf > 0 else (v < 0.1 * vf) & (v > 0.9 * vf)
        if sel.sum() < 3:
            raise ParamError("fit: sum_step: fewer than 3 samples between 10 and 90 %")
        slope = np.polyfit(t[sel], np.log(np.abs(vf - v[sel])), 1)[0]
        if slope >= 0:
            raise ParamError("fit: sum_step: the response does not settle")
        p["sum_pole_ghz"] = -slope / (2 * math.pi) / 1e9
        done["sum_pole_ghz"] = "sum_step"
    if "gm_dc" in blocks:
        vd = arr(blocks["gm_dc"], "vd", "gm_dc"); vs = arr(blocks["gm_dc"], "vsum", "gm_dc")
        sel = np.abs(vd) <= 0.1
        if sel.sum() < 2:
            raise ParamError("fit: gm_dc: fewer than 2 points within +-0.1 V")
        p["gm_gain"] = float(np.polyfit(vd[sel], vs[sel], 1)[0])
        done["gm_gain"] = "gm_dc"
    if "gm_ac" in blocks:
        f = arr(blocks["gm_ac"], "f", "gm_ac"); m = arr(blocks["gm_ac"], "mag", "gm_ac")
        target = m[0] / math.sqrt(2)
        below = np.nonzero(m < target)[0]
        if not below.size or below[0] == 0:
            raise ParamError("fit: gm_ac: the sweep does not reach -3 dB")
        i = below[0]
        lf = np.interp(target, [m[i], m[i - 1]], [math.log(f[i]), math.log(f[i - 1])])
        f3 = math.exp(lf)
        fs = p["sum_pole_ghz"] * 1e9
        r = 2.0 / (1.0 + (f3 / fs) ** 2) - 1.0
        if r <= 0:
            raise ParamError("fit: gm_ac: -3 dB below the summing-node pole alone")
        p["gm_pole_ghz"] = f3 / math.sqrt(r) / 1e9
        done["gm_pole_ghz"] = "gm_ac with sum_pole_ghz"
    if "h1" in blocks:
        b = blocks["h1"]
        c = arr(b, "code", "h1")
        if np.any(c != np.round(c)):
            raise ParamError("fit: h1: codes must be integers")
        order = np.argsort(c)
        t = {"code": [int(x) for x in c[order]]}
        if t["code"][0] != 0:
            raise ParamError(f"fit: h1: codes {t['code']} must start at code 0")
        for side, key in (("plus", "plus_mv"), ("minus", "minus_mv")):
            v = arr(b, key, "h1")
            if v.shape != c.shape:
                raise ParamError(f"fit: h1: {key} has {v.size} values for {c.size} codes")
            v = v[order]
            t[side] = [float(x - v[0]) for x in v]
        p["h1_tap_mv"] = check_h1_table(t, p["h1_bits"])
        done["h1_tap_mv"] = "h1"
    if "h2" in blocks:
        p["h2_step_mv"] = line0(blocks["h2"].get("code", []), blocks["h2"].get("mv", []), "h2")
        done["h2_step_mv"] = "h2"
    if "trim" in blocks:
        b = blocks["trim"]
        p["trim_step_mv"] = [line0(b.get("code", []), b.get("lower_mv", []), "trim lower"),
                             line0(b.get("code", []), b.get("raise_mv", []), "trim raise")]
        done["trim_step_mv"] = "trim"
    if "offsets" in blocks:
        th = blocks["offsets"].get("threshold_mv")
        if not isinstance(th, (list, tuple)) or len(th) != 4 or not all(_finite(x) for x in th):
            raise ParamError("fit: offsets: threshold_mv must be 4 numbers")
        p["slicer_offset_mv"] = [-float(x) for x in th]
        done["slicer_offset_mv"] = "offsets"
    if "aperture" in blocks:
        fa = arr(blocks["aperture"], "fall_ps", "aperture"); ra = arr(blocks["aperture"], "rise_ps", "aperture")
        p["aperture_width_ps"] = float(((fa.max() - fa.min()) + (ra.max() - ra.min())) / 2)
        done["aperture_width_ps"] = "aperture"
    if "strobe" in blocks:
        b = blocks["strobe"]
        c = arr(b, "code", "strobe"); d = arr(b, "delay_ps", "strobe")
        if c.shape != d.shape:
            raise ParamError("fit: strobe: code and delay_ps differ in length")
        order = np.argsort(c)
        if np.any(np.diff(d[order]) <= 0):
            raise ParamError("fit: strobe: delay not monotonic in code")
        p["strobe_step_ps"] = float(np.polyfit(c, d, 1)[0])
        if "t0_ps" not in b or not _finite(b["t0_ps"]):
            raise ParamError("fit: strobe: t0_ps missing or not a number")
        p["strobe_t0_ps"] = float(b["t0_ps"])
        done["strobe_step_ps"] = done["strobe_t0_ps"] = "strobe"
    unknown = set(blocks) - {"gm_dc", "gm_ac", "sum_step", "h1", "h2", "trim", "offsets", "aperture", "strobe"}
    if unknown:
        raise ParamError(f"fit: unknown block results {sorted(unknown)}")
    p = check(p)
    p["_fit"] = done
    return p


def describe(p: dict) -> str:
    """The parameters as 'name = value' lines (model figures)."""
    lines = []
    for k in list(SCHEMA) + [k for k in OPTIONAL if k in p]:
        v = p[k]
        if k == "h1_tap_mv":
            lines.append(f"{k} = codes {' '.join(str(c) for c in v['code'])}; "
                         + "; ".join(f"{side} {' '.join(f'{x:.6g}' for x in v[side])}" for side in H1_SIDES))
            continue
        lines.append(f"{k} = {' '.join(f'{x:.6g}' for x in v) if isinstance(v, list) else f'{v:.6g}'}")
    return "\n".join(lines)


def main(argv=None) -> int:
    """python3 -m model.frontend --fit BLOCKS.json [--base PARAMS.json] [--out PARAMS.json]: fits the
    parameters to block-simulation results (the keys of fit()) and prints them."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="front-end parameters from block simulations (model)")
    ap.add_argument("--fit", required=True, help="JSON file of block results (see model/frontend.py fit)")
    ap.add_argument("--base", default=DEFAULT)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    try:
        with open(a.fit) as f:
            blocks = json.load(f)
        p = fit(blocks, load(a.base))
    except (OSError, json.JSONDecodeError, ParamError) as e:
        print(f"frontend: {e}", file=sys.stderr)
        return 2
    print("# fitted front-end parameters (model), from " + ", ".join(sorted(set(p["_fit"].values()))))
    print(describe(p))
    if a.out:
        with open(a.out, "w") as f:
            json.dump(p, f, indent=1)
        print(f"# wrote {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
