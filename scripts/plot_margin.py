"""Plots the byte's margin maps at one corner (model estimates): the margin at the 1e-12 contour over VREF code
(0..63) by strobe code (0..63) for each of the eight pins on its own board length, and the byte's common window
(model/margin.py, byte_maps), with each pin's taps and trims as training and calibration aim at them.

    python3 scripts/plot_margin.py --params PARAMS.json --strobe CODE --title TEXT --out FILE.png

PARAMS is a parameter set fitted at the corner (the model bench's params.json); CODE the strobe code at which the
taps are trained (the logic's code in the lane's run). Every figure is a model estimate (1 mV rms noise, 8 ps rms
strobe jitter, the neighbours' crosstalk, the parameters' corner); the title says so. Prints one line a pin and
the byte's window (the same lines as python3 -m model.margin).
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import frontend, margin  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="the byte's margin maps (model estimates)")
    ap.add_argument("--params", required=True)
    ap.add_argument("--strobe", type=int, required=True)
    ap.add_argument("--title", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if not 0 <= a.strobe <= 63:
        sys.exit("plot_margin: --strobe must be 0..63")
    try:
        params = frontend.load(a.params)
    except frontend.ParamError as e:
        sys.exit(f"plot_margin: {e}")
    pins, common = margin.byte_maps(params, a.strobe)
    worst = np.min([p["map"] for p in pins], axis=0)
    fig, axes = plt.subplots(3, 3, figsize=(9.0, 8.4), sharex=True, sharey=True)
    vmax = max(float(np.max(p["map"])) for p in pins)
    for i, ax in enumerate(axes.flat):
        if i < 8:
            p = pins[i]
            m = np.where(p["map"] > 0, p["map"], np.nan)
            ax.imshow(m, origin="lower", aspect="auto", vmin=0, vmax=vmax, cmap="viridis")
            ax.set_title(f"pin {i}: {p['board_mm']:.2f} mm, h1 {p['taps'][0]} h2 {p['taps'][1]}", fontsize=8)
            print(f"pin {i}: board {p['board_mm']:.2f} mm, h1 {p['taps'][0]} h2 {p['taps'][1]}: "
                  f"{margin.window_summary(p['map'] > 0, p['map'])}")
        else:
            im = ax.imshow(np.where(common, worst, np.nan), origin="lower", aspect="auto", vmin=0, vmax=vmax,
                           cmap="viridis")
            ax.set_title("byte: common window (least margin)", fontsize=8)
            print(f"byte: {margin.window_summary(common, worst)}")
        ax.axvline(a.strobe, color="w", lw=0.6, ls=":")
    for ax in axes[-1]:
        ax.set_xlabel("strobe code")
    for ax in axes[:, 0]:
        ax.set_ylabel("VREF code")
    fig.colorbar(im, ax=axes, shrink=0.6, label="margin at 1e-12, mV at the slicer input (white: fails)")
    fig.suptitle(f"{a.title}\nmodel estimate: 1 mV rms noise, 8 ps rms strobe jitter, crosstalk in; "
                 f"taps trained at strobe {a.strobe} (dotted)", fontsize=9)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out, dpi=48)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
