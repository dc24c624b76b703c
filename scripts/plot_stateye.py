"""Plots the model's statistical eye and bathtub at the slicer inputs, and the byte's margin window.

    python3 scripts/plot_stateye.py [--params model/params_default.json] [--out build/model/stateye_typ.png]
                                    [--h1 CODE --h2 CODE] [--board-mm MM] [--no-byte]

Left: the eye's contours (the class-1 lower and class-0 upper boundaries, mV at the slicer input)
at BER 1e-3, 1e-6, 1e-9 and 1e-12 against the sampling phase (ps from the pulse centre), with the
strobe code 0 phase marked. Middle: the bathtub, log10 BER against phase at the eye's best level.
Right (unless --no-byte): the byte's common window over VREF code by strobe code (model/margin.py):
the smallest margin of the eight pins, white where a pin fails. Every figure is a model estimate (1 mV
rms noise, 8 ps rms strobe jitter, the parameters' corner); the title says so.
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

from model import frontend, margin, stateye  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="statistical eye and bathtub (model estimate)")
    ap.add_argument("--params", default=frontend.DEFAULT)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "model", "stateye_typ.png"))
    ap.add_argument("--h1", type=int, default=None)
    ap.add_argument("--h2", type=int, default=None)
    ap.add_argument("--board-mm", type=float, default=None)
    ap.add_argument("--no-byte", action="store_true")
    a = ap.parse_args(argv)
    p = frontend.load(a.params)
    e = stateye.Eye(p, board_mm=a.board_mm)
    ph0 = e.strobe_phase(0)
    if a.h1 is None or a.h2 is None:
        bh = e.best_taps(ph0)
        h1 = bh[0] if a.h1 is None else a.h1
        h2 = bh[1] if a.h2 is None else a.h2
    else:
        h1, h2 = a.h1, a.h2
    ph = np.arange(-0.75 * e.ui, 0.75 * e.ui, 4.0)
    ncol = 2 if a.no_byte else 3
    fig, ax = plt.subplots(1, ncol, figsize=(3.8 * ncol, 3.3), dpi=72)
    colours = {1e-3: "tab:green", 1e-6: "tab:blue", 1e-9: "tab:purple", 1e-12: "tab:red"}
    for ber, col in colours.items():
        b = e.bounds(ph, h1, h2, ber=ber)
        U = np.minimum(b["even"][0], b["odd"][0])
        L = np.maximum(b["even"][1], b["odd"][1])
        ax[0].plot(ph, U, color=col, lw=1, label=f"{ber:.0e}")
        ax[0].plot(ph, L, color=col, lw=1)
    ax[0].axvline(ph0, color="k", ls=":", lw=0.8)
    ax[0].set_xlabel("sampling phase from the pulse centre (ps)")
    ax[0].set_ylabel("slicer input against threshold (mV)")
    ax[0].set_title(f"stat eye, {e.board_mm:g} mm, h1 {h1} h2 {h2}", fontsize=9)
    ax[0].legend(fontsize=7, loc="upper left")
    # bathtub at the 1e-12 eye's best level: BER(t) = 1/2 P(z < level | 1) + 1/2 P(z > level | 0)
    se = e.stateye(h1, h2)
    lv = se["pairs"][se["worst"]]["level_mv"]
    best = np.clip(e.bathtub(ph, h1, h2, lv), 1e-30, 0.5)
    ax[1].semilogy(ph, best, color="tab:red", lw=1)
    ax[1].axhline(p["ber"], color="k", ls=":", lw=0.8)
    ax[1].set_ylim(1e-18, 1)
    ax[1].set_xlabel("sampling phase from the pulse centre (ps)")
    ax[1].set_ylabel("BER at that level")
    ax[1].set_title(f"bathtub at {lv:.0f} mV, width {se['width_ui']:.2f} UI at {p['ber']:.0e}", fontsize=9)
    if not a.no_byte:
        pins, common = margin.byte_maps(p)
        worst = np.min([q["map"] for q in pins], axis=0)
        im = ax[2].imshow(np.where(common, worst, np.nan), origin="lower", aspect="auto", cmap="viridis")
        fig.colorbar(im, ax=ax[2], label="smallest margin of 8 pins (mV)")
        ax[2].set_xlabel("strobe code")
        ax[2].set_ylabel("VREF code")
        ax[2].set_title(f"byte common window: {int(common.sum())} points", fontsize=9)
    fig.suptitle(f"model estimate, {p.get('corner', '')}: 1 mV rms noise, 8 ps rms jitter, crosstalk of two "
                 f"neighbours", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out)
    print(f"wrote {a.out} ({os.path.getsize(a.out) // 1024} kB)")


if __name__ == "__main__":
    main()
