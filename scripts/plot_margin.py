"""Plots the byte's margin maps at one corner (model estimates): the margin at the 1e-12 contour over the decision
level's VREF-equivalent code (-32..95) by strobe code (0..63) for each of the eight pins on its own board length,
and the byte's common window (model/margin.py, byte_level_maps), with each pin's taps and trims as training and
calibration aim at them. Codes 0..63 are the VREF DAC's own (dashed lines at 0 and 63); a code outside them is the
level the logic's stretched margin scan reaches with every trim at a common offset, the model's VREF level being
linear in the code (stateye.Eye.y_dc). On 0..63 the maps are model/margin.py byte_maps'.

    python3 scripts/plot_margin.py --params PARAMS.json --strobe CODE --title TEXT --out FILE.png

PARAMS is a parameter set fitted at the corner (the model bench's params.json); CODE the strobe code at which the
taps are trained (the logic's code in the lane's run). Every figure is a model estimate (1 mV rms noise, 8 ps rms
strobe jitter, the neighbours' crosstalk, the parameters' corner); the title says so. Prints one line a pin and
the byte's window over VREF codes 0..63 (the same lines as before the level axis) and over the levels -32..95, then
for each pin and the byte the vertical margin at the best point (margin.vertical_margin: the lowest and highest
passing level in codes and in mV at the slicer input from VREF code 0's level, and the opening in mV).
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
    ap.add_argument("--title", required=True, help="the figure's title (a newline in it starts a second line)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if not 0 <= a.strobe <= 63:
        sys.exit("plot_margin: --strobe must be 0..63")
    try:
        params = frontend.load(a.params)
    except frontend.ParamError as e:
        sys.exit(f"plot_margin: {e}")
    pins, common, codes = margin.byte_level_maps(params, a.strobe)
    c0 = int(codes[0])
    dac = slice(-c0, -c0 + 64)          # rows of VREF codes 0..63
    worst = np.min([p["map"] for p in pins], axis=0)
    ext = (-0.5, 63.5, codes[0] - 0.5, codes[-1] + 0.5)
    fig, axes = plt.subplots(3, 3, figsize=(9.0, 10.8), sharex=True, sharey=True)
    fig.subplots_adjust(top=0.87)
    vmax = max(float(np.max(p["map"])) for p in pins)
    for i, ax in enumerate(axes.flat):
        if i < 8:
            p = pins[i]
            m = np.where(p["map"] > 0, p["map"], np.nan)
            ax.imshow(m, origin="lower", aspect="auto", vmin=0, vmax=vmax, cmap="viridis", extent=ext)
            ax.set_title(f"pin {i}: {p['board_mm']:.2f} mm, h1 {p['taps'][0]} h2 {p['taps'][1]}", fontsize=8)
            print(f"pin {i}: board {p['board_mm']:.2f} mm, h1 {p['taps'][0]} h2 {p['taps'][1]}: "
                  f"{margin.window_summary(p['map'][dac] > 0, p['map'][dac])}")
        else:
            im = ax.imshow(np.where(common, worst, np.nan), origin="lower", aspect="auto", vmin=0, vmax=vmax,
                           cmap="viridis", extent=ext)
            ax.set_title("byte: common window (least margin)", fontsize=8)
            print(f"byte: {margin.window_summary(common[dac], worst[dac])}")
        ax.axvline(a.strobe, color="w", lw=0.6, ls=":")
        for y in (0, 63):
            ax.axhline(y, color="r", lw=0.6, ls="--")
    print(f"# over VREF-equivalent codes {codes[0]}..{codes[-1]} (outside 0..63: the stretched scan's levels)")
    for p in pins:
        print(f"pin {p['pin']} levels: {margin.window_summary(p['map'] > 0, p['map'], c0)}")
    print(f"byte levels: {margin.window_summary(common, worst, c0)}")
    print("# vertical margin at the best point (model estimate)")
    for p in pins:
        print(f"pin {p['pin']} vertical: {margin.vertical_summary(margin.vertical_margin(p['map'], codes, p['step_mv']))}")
    print(f"byte vertical: {margin.vertical_summary(margin.vertical_margin(worst, codes, pins[0]['step_mv'], common))}")
    for ax in axes[-1]:
        ax.set_xlabel("strobe code")
    for ax in axes[:, 0]:
        ax.set_ylabel("VREF-equivalent code")
    fig.colorbar(im, ax=axes, shrink=0.6, label="margin at 1e-12, mV at the slicer input (white: fails)")
    fig.suptitle(f"{a.title}\nmodel estimate: 1 mV rms noise, 8 ps rms strobe jitter, crosstalk in; "
                 f"taps trained at strobe {a.strobe} (dotted);\nlevels -32..95, the VREF DAC's codes 0..63 "
                 f"between the dashed lines", fontsize=9)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out, dpi=48)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
