"""plot_channel.py: |S21| of the DQ route against frequency, from the channel bench's sweep.

    python3 scripts/plot_channel.py TABLE [OUT.png]

TABLE is the wrdata file that benches/channel_ac.sp writes in its run folder (channel_ac.dat,
columns `frequency s21db`, written with wr_singlescale and wr_vecnames). OUT defaults to
docs/img/channel_loss.png, about 600 x 400 px. Needs numpy and matplotlib. Exits non-zero on a
missing, empty or garbled table.
"""
import sys
from pathlib import Path

import numpy as np


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty table")
    head = lines[0].split()
    if "frequency" not in head or "s21db" not in head:
        raise ValueError(f"{path}: header {head} lacks frequency and s21db")
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    if len(rows) < 2 or any(len(r) != len(head) for r in rows):
        raise ValueError(f"{path}: rows missing or of the wrong width")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    f = data[:, head.index("frequency")]
    s = data[:, head.index("s21db")]
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequency not increasing")
    return f, s


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    out = Path(argv[2]) if len(argv) == 3 else root / "docs" / "img" / "channel_loss.png"
    try:
        f, s = read_table(argv[1])
    except (OSError, ValueError) as e:
        print(f"plot_channel: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(f / 1e9, s, color="tab:blue", lw=1.5)
    for fm in (1e9, 2e9):
        sm = np.interp(fm, f, s)
        ax.plot([fm / 1e9], [sm], "o", color="tab:red", ms=4)
        ax.annotate(f"{sm:.2f} dB at {fm / 1e9:g} GHz", (fm / 1e9, sm), textcoords="offset points",
                    xytext=(-120 if fm > 1.5e9 else 8, -4), fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB), 40 ohm at both ends")
    ax.set_title("DQ route, DRAM pin to controller pad (RLGC ladder, ngspice .ac)", fontsize=9)
    ax.grid(True, which="both", lw=0.4, alpha=0.6)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_channel: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
