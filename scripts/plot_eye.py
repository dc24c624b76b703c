"""plot_eye.py: the eye at the slicer inputs from one lane run, folded on two UI.

    python3 scripts/plot_eye.py EYE_SAMPLES OUT.png

EYE_SAMPLES is eye_samples.txt that benches/lane.tcl writes in its run folder; each row
names the PRBS segment K whose waveform table is prbsK/prbs.txt beside it. The plot folds
v(sump) - v(sumn) of each segment on two UI around its sampling edges, coloured by the
previous bit (the loop-unrolled slicer that the mux keeps), and marks the sampled values. Needs numpy and matplotlib; exits
non-zero on a missing or garbled input.
"""
import sys
from pathlib import Path

import numpy as np

UI = 500e-12


def read_samples(path):
    rows = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if len(rows) < 10 or any(len(r) != 5 for r in rows):
        raise ValueError(f"{path}: too few rows or rows of the wrong width")
    a = np.array(rows, dtype=float)
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{path}: non-finite values")
    return a


def read_wave(path):
    lines = Path(path).read_text().splitlines()
    head = lines[0].split()
    for name in ("time", "v(xdq.xeq.sump)", "v(xdq.xeq.sumn)"):
        if name not in head:
            raise ValueError(f"{path}: column {name} missing")
    a = np.array([ln.split() for ln in lines[1:] if ln.strip()], dtype=float)
    return a[:, head.index("time")], a[:, head.index("v(xdq.xeq.sump)")] - a[:, head.index("v(xdq.xeq.sumn)")]


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    samples = read_samples(argv[1])
    waves = {int(k): read_wave(Path(argv[1]).parent / f"prbs{int(k)}" / "prbs.txt") for k in np.unique(samples[:, 4])}
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    for ts, _v, _b, prev, k in samples:
        t, vd = waves[int(k)]
        m = (t >= ts - UI) & (t <= ts + UI)
        ax.plot((t[m] - ts) * 1e12, vd[m] * 1e3, color="tab:blue" if prev > 0.5 else "tab:orange", lw=0.4, alpha=0.35)
    for prev, colour, label in ((1, "tab:blue", "after a 1 (+h1 slicer)"), (0, "tab:orange", "after a 0 (-h1 slicer)")):
        s = samples[samples[:, 3] == prev]
        ax.plot(np.zeros(len(s)), s[:, 1] * 1e3, "o", ms=2, color=colour, label=label)
    ax.axvline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the sampling edge (ps)")
    ax.set_ylabel("v(sump) - v(sumn) (mV)")
    ax.set_title(Path(argv[2]).stem.replace("_", " "), fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
