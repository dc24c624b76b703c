"""Margin maps of the byte (model estimates): the margin at the BER contour over VREF code (0..63) by
strobe code (0..63) for each of the eight pins with its own board length, and the byte's common window
(the codes where every pin passes).

    python3 -m model.margin --params model/params_default.json [--strobe CODE] [--out FILE.npz]

prints the maps over VREF code 0..63 as before, then each pin's and the byte's vertical margin at the best
point of the level maps over VREF-equivalent codes -32..95 (the --out file holds the level maps too).

Each pin's taps are its model's best codes at the strobe code's phase (what tap training aims at),
its trims the calibrated codes (what offset calibration aims at); the map then sweeps VREF and the
strobe with those codes fixed, as the logic's margin scan does. A point passes when its margin (the
smaller distance from the slicer threshold to the 1e-12 contour of either class, the worse of the even
and odd slicer pairs) is positive. Estimates: 1 mV rms noise, 8 ps rms strobe jitter, the neighbours'
crosstalk, independent equiprobable bits, the parameters' corner.

The level maps (byte_level_maps, level_map) sweep the decision level over VREF-equivalent codes -32..95
(LEVEL_CODES, 128 levels) instead of the VREF DAC's 0..63: the model's VREF level is linear in the code
(stateye.Eye.y_dc), and a code outside 0..63 stands for the level the logic's stretched margin scan
reaches with every trim at a common offset (about -30..+93 in offset-0 codes), not for a DAC code. The eye
at the slicer input (about 250 mV) is taller than the DAC's 64 codes (about 175 mV); on this axis a
column at the eye's best point fails below and above, so the map holds its whole vertical opening. On
0..63 the level map is Eye.margin_map's. vertical_margin gives a column's lowest and highest passing
level (codes, and mV at the slicer input from VREF code 0's level) and the opening between the zero
crossings of the margin (mV).
"""
from __future__ import annotations

import argparse
import sys
import time

import numpy as np

from . import frontend, stateye


def byte_maps(params: dict, strobe: int = 0):
    """Per pin: (board_mm, (h1, h2), trims, margin map [vref, strobe] in mV); and the common window
    (bool [vref, strobe]): byte_level_maps on the VREF DAC's codes 0..63."""
    pins, common, _ = byte_level_maps(params, strobe, codes=np.arange(64))
    return pins, common


# VREF-equivalent codes of the level maps: -32..95 (the VREF DAC's 0..63 and 32 levels either side)
LEVEL_CODES = np.arange(-32, 96)


def _check_codes(codes) -> np.ndarray:
    """CODES as a 1-D integer array of consecutive rising codes, or ValueError."""
    c = np.asarray(codes)
    if c.ndim != 1 or c.size < 2 or not np.issubdtype(c.dtype, np.integer):
        raise ValueError(f"margin: level codes must be two or more integers, got {codes!r}")
    if np.any(np.diff(c) != 1):
        raise ValueError("margin: level codes must be consecutive and rising")
    return c.astype(int)


def level_map(eye: stateye.Eye, h1: int, h2: int, trim_sign, trim_mag, codes=LEVEL_CODES,
              strobes=range(64)) -> np.ndarray:
    """Margin (mV at the slicer input, at the BER contour) over the decision level's VREF-equivalent CODES
    (rows) by strobe code (columns): Eye.margins on those codes (Y_dc = Eye.y_dc(code), linear in the code);
    positive where the point passes. On codes 0..63 it is margin_map's. A model estimate."""
    c = _check_codes(codes)
    return eye.margins([eye.strobe_phase(s) for s in strobes], h1, h2, trim_sign, trim_mag, codes=c)


def step_mv(eye: stateye.Eye) -> float:
    """The level's step a VREF code at the slicer input (mV): 1000 G VDDQ 0.0045."""
    return float(eye.y_dc(0) - eye.y_dc(1))


def byte_level_maps(params: dict, strobe: int = 0, codes=LEVEL_CODES):
    """As byte_maps, the taps and trims chosen the same way, with each pin's map over the VREF-equivalent
    CODES (rows; default -32..95) by strobe code 0..63: per pin a dict with pin, board_mm, taps, trims,
    map, step_mv; the common window (bool [level, strobe]); and the codes."""
    c = _check_codes(codes)
    params = frontend.check(params)
    pins = []
    for pin, bmm in enumerate(params["pin_board_mm"]):
        e = stateye.Eye(params, board_mm=bmm)
        ts, tm = e.calibrated_trims()
        taps = e.best_taps(e.strobe_phase(strobe), trim_sign=ts, trim_mag=tm)
        m = level_map(e, taps[0], taps[1], ts, tm, c)
        pins.append({"pin": pin, "board_mm": bmm, "taps": taps, "trims": (ts, tm), "map": m,
                     "step_mv": step_mv(e)})
    common = np.logical_and.reduce([p["map"] > 0 for p in pins])
    return pins, common, c


def _edge(m: np.ndarray, inside: int, outside: int) -> float | None:
    """The zero crossing of the margin M between index INSIDE (passing) and OUTSIDE (failing), as a
    fractional index (linear between the two); None when OUTSIDE is off the axis."""
    if outside < 0 or outside >= len(m):
        return None
    a, b = float(m[inside]), float(m[outside])
    return inside + (outside - inside) * a / (a - b)


def vertical_margin(margin_map: np.ndarray, codes, step: float, ok: np.ndarray | None = None) -> dict | None:
    """The vertical margin at the best point of MARGIN_MAP [level, strobe] (the largest margin among the
    passing points OK, default margin > 0): the contiguous passing levels of its column through it.
    Returns None when no point passes, else a dict: strobe, best_code, lo_code and hi_code (the lowest and
    highest passing codes), lo_mv and hi_mv (their levels at the slicer input from VREF code 0's level,
    code x STEP mV), below and above (whether a failing level lies inside the axis below lo_code and
    above hi_code), and opening_mv: the distance between the margin's zero crossings at the two edges
    (linear between the last passing and the first failing code; None unless both edges lie inside)."""
    c = _check_codes(codes)
    m = np.asarray(margin_map, float)
    if m.ndim != 2 or m.shape[0] != c.size or not np.all(np.isfinite(m)):
        raise ValueError(f"margin: a map of {c.size} finite levels a column expected, got shape {m.shape}")
    ok = m > 0 if ok is None else np.asarray(ok, bool)
    if not ok.any():
        return None
    iv, isb = np.unravel_index(int(np.argmax(np.where(ok, m, -np.inf))), m.shape)
    lo, hi = _run_through(ok[:, isb], int(iv))
    col = m[:, isb]
    e0, e1 = _edge(col, lo, lo - 1), _edge(col, hi, hi + 1)
    return {"strobe": int(isb), "best_code": int(c[iv]), "lo_code": int(c[lo]), "hi_code": int(c[hi]),
            "lo_mv": float(c[lo] * step), "hi_mv": float(c[hi] * step), "below": lo > 0, "above": hi < c.size - 1,
            "opening_mv": None if e0 is None or e1 is None else float((e1 - e0) * step)}


def vertical_summary(vm: dict | None) -> str:
    """One line of vertical_margin's figures."""
    if vm is None:
        return "no passing point"
    op = "not inside the axis" if vm["opening_mv"] is None else f"{vm['opening_mv']:.1f} mV"
    return (f"at strobe {vm['strobe']} (best level {vm['best_code']}): passing levels {vm['lo_code']}..{vm['hi_code']} "
            f"({vm['lo_mv']:+.1f} .. {vm['hi_mv']:+.1f} mV from VREF code 0's level), opening {op}")


def _run_through(mask: np.ndarray, i: int) -> tuple[int, int]:
    """The contiguous run of True in the 1-D MASK that contains index i: (first, last)."""
    a = b = i
    while a > 0 and mask[a - 1]:
        a -= 1
    while b < len(mask) - 1 and mask[b + 1]:
        b += 1
    return a, b


def window_summary(ok: np.ndarray, margin: np.ndarray, first_code: int = 0) -> str:
    """The passing codes: their count, and through the point of largest margin the contiguous VREF
    codes (its column) and strobe codes (its row); row i is VREF (-equivalent) code first_code + i."""
    if not ok.any():
        return "no passing point"
    iv, isb = np.unravel_index(int(np.argmax(np.where(ok, margin, -np.inf))), ok.shape)
    v0, v1 = _run_through(ok[:, isb], iv)
    s0, s1 = _run_through(ok[iv, :], isb)
    f = int(first_code)
    name = "VREF codes" if f == 0 else "VREF-equivalent codes"
    return (f"{int(ok.sum())} of {ok.size} points; through the best point (VREF {iv + f}, strobe {isb}): "
            f"{name} {v0 + f}..{v1 + f}, strobe codes {s0}..{s1}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="margin maps of the byte (model estimates)")
    ap.add_argument("--params", default=frontend.DEFAULT)
    ap.add_argument("--strobe", type=int, default=0, help="strobe code at which the taps are trained")
    ap.add_argument("--out", default=None, help="write the maps to this .npz file")
    a = ap.parse_args(argv)
    t0 = time.process_time()
    try:
        params = frontend.load(a.params)
    except frontend.ParamError as e:
        print(f"margin: {e}", file=sys.stderr)
        return 2
    pins, common = byte_maps(params, a.strobe)
    print(f"# {stateye.ESTIMATE}; margin maps over VREF code x strobe code, taps trained at strobe {a.strobe}")
    for p in pins:
        ok = p["map"] > 0
        col = p["map"][:, a.strobe]
        print(f"pin {p['pin']}: board {p['board_mm']:.2f} mm, h1 {p['taps'][0]} h2 {p['taps'][1]}, trims "
              f"{p['trims'][0]} {p['trims'][1]}: {window_summary(ok, p['map'])}; best margin {p['map'].max():.1f} mV; "
              f"at strobe {a.strobe}: margin {col.max():.1f} mV at VREF {int(np.argmax(col))}")
    worst = np.min([p["map"] for p in pins], axis=0)
    print(f"byte_common_window_points = {int(common.sum())}")
    print(f"# byte common window: {window_summary(common, worst)}")
    iv, isb = np.unravel_index(int(np.argmax(worst)), worst.shape)
    print(f"byte_best_vref_code = {iv}")
    print(f"byte_best_strobe_code = {isb}")
    print(f"byte_best_margin_mv = {worst[iv, isb]:.2f}")
    lpins, lcommon, codes = byte_level_maps(params, a.strobe)
    print(f"# vertical margin at each best point, level maps over VREF-equivalent codes {codes[0]}..{codes[-1]} "
          f"(outside 0..63: the stretched scan's levels, not DAC codes)")
    for p in lpins:
        print(f"pin {p['pin']}: {vertical_summary(vertical_margin(p['map'], codes, p['step_mv']))}")
    lworst = np.min([p["map"] for p in lpins], axis=0)
    print(f"byte_level_window_points = {int(lcommon.sum())}")
    print(f"# byte: {vertical_summary(vertical_margin(lworst, codes, lpins[0]['step_mv'], lcommon))}")
    if a.out:
        np.savez_compressed(a.out, maps=np.array([p["map"] for p in pins]), common=common,
                            board_mm=np.array([p["board_mm"] for p in pins]),
                            level_codes=codes, level_maps=np.array([p["map"] for p in lpins]), level_common=lcommon)
        print(f"# wrote {a.out}")
    print(f"# model run time {time.process_time() - t0:.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
