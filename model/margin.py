"""Margin maps of the byte (model estimates): the margin at the BER contour over VREF code (0..63) by
strobe code (0..63) for each of the eight pins with its own board length, and the byte's common window
(the codes where every pin passes).

    python3 -m model.margin --params model/params_default.json [--strobe CODE] [--out FILE.npz]

Each pin's taps are its model's best codes at the strobe code's phase (what tap training aims at),
its trims the calibrated codes (what offset calibration aims at); the map then sweeps VREF and the
strobe with those codes fixed, as the logic's margin scan does. A point passes when its margin (the
smaller distance from the slicer threshold to the 1e-12 contour of either class, the worse of the even
and odd slicer pairs) is positive. Estimates: 1 mV rms noise, 8 ps rms strobe jitter, the neighbours'
crosstalk, independent equiprobable bits, the parameters' corner.
"""
from __future__ import annotations

import argparse
import sys
import time

import numpy as np

from . import frontend, stateye


def byte_maps(params: dict, strobe: int = 0):
    """Per pin: (board_mm, (h1, h2), trims, margin map [vref, strobe] in mV); and the common window
    (bool [vref, strobe])."""
    pins = []
    for pin, bmm in enumerate(params["pin_board_mm"]):
        e = stateye.Eye(params, board_mm=bmm)
        ts, tm = e.calibrated_trims()
        taps = e.best_taps(e.strobe_phase(strobe), trim_sign=ts, trim_mag=tm)
        m = e.margin_map(taps[0], taps[1], ts, tm)
        pins.append({"pin": pin, "board_mm": bmm, "taps": taps, "trims": (ts, tm), "map": m})
    common = np.logical_and.reduce([p["map"] > 0 for p in pins])
    return pins, common


def _run_through(mask: np.ndarray, i: int) -> tuple[int, int]:
    """The contiguous run of True in the 1-D MASK that contains index i: (first, last)."""
    a = b = i
    while a > 0 and mask[a - 1]:
        a -= 1
    while b < len(mask) - 1 and mask[b + 1]:
        b += 1
    return a, b


def window_summary(ok: np.ndarray, margin: np.ndarray) -> str:
    """The passing codes: their count, and through the point of largest margin the contiguous VREF
    codes (its column) and strobe codes (its row)."""
    if not ok.any():
        return "no passing point"
    iv, isb = np.unravel_index(int(np.argmax(np.where(ok, margin, -np.inf))), ok.shape)
    v0, v1 = _run_through(ok[:, isb], iv)
    s0, s1 = _run_through(ok[iv, :], isb)
    return (f"{int(ok.sum())} of {ok.size} points; through the best point (VREF {iv}, strobe {isb}): "
            f"VREF codes {v0}..{v1}, strobe codes {s0}..{s1}")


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
    if a.out:
        np.savez_compressed(a.out, maps=np.array([p["map"] for p in pins]), common=common,
                            board_mm=np.array([p["board_mm"] for p in pins]))
        print(f"# wrote {a.out}")
    print(f"# model run time {time.process_time() - t0:.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
