#!/usr/bin/env python3
"""The training trace of one pin as a PNG, from the CODES.json that benches/train_pin.py writes.

    python3 scripts/plot_training.py CODES.json [--run "WHAT MADE IT"] [--out docs/img/training_trace.png]

    [--best "H1,H2,STROBE,MV" --ours-mv MV]

Four panels: the stretched margin scan at taps 0 as the logic recorded it, each strobe row's window on the
stretched axis drawn in VREF codes at offset 0 (u less S1 below 64, u - 64 + S0 above: the trace's measured
shifts), the VREF range 0..63 marked, with the training strobe and its margin in rows; the tap search on that
pin, the passing points of the 128 stretched codes at each h1 code (h2 at 0) and at each h2 code (h1 trained),
with the codes chosen; the four slicers' trims after the two-sign calibration; the stretched scan at the trained
codes with the point chosen. --best and --ours-mv put the model's best point under the margin and the trained
point's height (dev/train_study.py, 1e-12) beside it. The title names the run (--run) and says the figures are
the model's. Fails (exit 1, no PNG) on a missing or garbled file.
"""
import argparse
import json
import os
import sys


def to_vref(u, s1, s0):
    """The offset-0 VREF code of a stretched code u (benches/train_pin.py to_vref)."""
    return u - s1 if u < 64 else u - 64 + s0


def rows_image(rows, s1, s0):
    """The rows' windows on a grid of offset-0 VREF codes -S1 .. 63 + S0 (rows: strobe codes)."""
    import numpy as np
    lo_v, hi_v = -s1, 63 + s0
    img = np.zeros((hi_v - lo_v + 1, 64))
    for s, (lo, hi, n) in enumerate(rows):
        if n > 0 and 0 <= lo <= hi <= 127:
            a, b = to_vref(lo, s1, s0), to_vref(hi, s1, s0)
            img[a - lo_v:b - lo_v + 1, s] = 1.0
    return img, (-0.5, 63.5, lo_v - 0.5, hi_v + 0.5)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the training trace of one pin (model figures)")
    ap.add_argument("codes")
    ap.add_argument("--run", default=None, help="the run that made CODES.json (command, parameters, date)")
    ap.add_argument("--out", default=os.path.join("docs", "img", "training_trace.png"))
    ap.add_argument("--best", default=None, help="the model's best: H1,H2,STROBE,MV")
    ap.add_argument("--ours-mv", type=float, default=None, help="the trained point's height (mV, model)")
    a = ap.parse_args(argv)
    try:
        with open(a.codes) as fh:
            c = json.load(fh)
        tr = {t["step"]: t for t in c["trace"]}
        scan0, taps, cal, scan1 = tr["scan_taps0_stretched"], tr["taps"], tr["offset_cal"], tr["scan_trained"]
        s1, s0 = int(tr["shifts"]["s1"]), int(tr["shifts"]["s0"])
        if len(scan0["rows"]) != 64 or len(scan1["rows"]) != 64:
            raise ValueError("a scan without its 64 rows")
        best = None
        if a.best is not None:
            best = [float(x) for x in a.best.split(",")]
            if len(best) != 4:
                raise ValueError("--best needs H1,H2,STROBE,MV")
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"plot_training: cannot read {a.codes}: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(2, 2, figsize=(10, 7.2))
    run = a.run or f"benches/train_pin.py, pin {c['pin']}, board {c['board_mm']:g} mm"
    fig.suptitle(f"Training trace of pin {c['pin']} (model figures: rx_byte RTL around the statistical model)\n{run}",
                 fontsize=9)
    # 1. the stretched scan at taps 0
    p = ax[0][0]
    img, ext = rows_image(scan0["rows"], s1, s0)
    p.imshow(img, origin="lower", aspect="auto", cmap="Greens", vmin=0, vmax=1.6, extent=ext)
    for y in (-0.5, 63.5):
        p.axhline(y, color="k", ls=":", lw=0.8)
    st, hf = scan0["train_strobe"], scan0.get("half", 0)
    p.axvline(st, color="C3", lw=1.2, label=f"training strobe {st}")
    p.axvspan(st - hf - 0.5, st + hf + 0.5, color="C1", alpha=0.12, label=f"its margin, +-{hf} rows")
    p.set(title=f"1. stretched margin scan, taps 0 (trim offset {tr['shifts'].get('mag', '?')}: "
                f"+{s1} / -{s0} VREF codes; dotted: the VREF range)", xlabel="strobe code",
          ylabel="VREF code at offset 0")
    p.legend(fontsize=7, loc="upper right")
    # 2. the tap search
    p = ax[0][1]
    for key, col, chosen in (("h1_search", "C0", taps["h1"]), ("h2_search", "C2", taps["h2"])):
        pts = taps[key]
        p.plot([x[0] for x in pts], [x[1] for x in pts], ".-", color=col, ms=3, lw=0.8,
               label=f"{key[:2]} sweep ({'h2 at 0' if key == 'h1_search' else 'h1 trained'})")
        p.axvline(chosen, color=col, ls="--", lw=1, label=f"{key[:2]} chosen {chosen}")
    p.set(title=f"2. tap search at strobe {taps['strobe']}: passing stretched points", xlabel="tap code",
          ylabel="passing points u (of 128)", ylim=(-2, 130))
    p.legend(fontsize=7, loc="lower left")
    # 3. the trims
    p = ax[1][0]
    vals = [m if s else -m for s, m in zip(cal["trim_sign"], cal["trim_mag"])]
    p.bar(range(4), vals, color=["C0", "C1", "C0", "C1"])
    for k, v in enumerate(vals):
        p.text(k, v, f"{v:+d}", ha="center", va="bottom" if v >= 0 else "top", fontsize=8)
    p.axhline(0, color="k", lw=0.6)
    p.set(title=f"3. trims, two-sign calibration (h1 {cal.get('h1_cal', cal['h1'])} on the ports, both signs)",
          xticks=range(4), xticklabels=["0 even +h1", "1 even -h1", "2 odd +h1", "3 odd -h1"],
          ylabel="signed trim code (+: threshold lowered)")
    lim = max(4, max(abs(v) for v in vals) + 2)
    p.set_ylim(-lim, lim)
    # 4. the final scan
    p = ax[1][1]
    img, ext = rows_image(scan1["rows"], s1, s0)
    p.imshow(img, origin="lower", aspect="auto", cmap="Blues", vmin=0, vmax=1.6, extent=ext)
    for y in (-0.5, 63.5):
        p.axhline(y, color="k", ls=":", lw=0.8)
    ours = "" if a.ours_mv is None else f", {a.ours_mv:.1f} mV at 1e-12"
    p.plot([scan1["strobe"]], [scan1["vref"]], "x", color="C3", ms=9, mew=2,
           label=f"trained: h1 {c['h1']} h2 {c['h2']} strobe {scan1['strobe']}, VREF {scan1['vref']}{ours}")
    if best is not None:
        p.axvline(best[2], color="C1", ls="--", lw=1,
                  label=f"model's best: h1 {best[0]:.0f} h2 {best[1]:.0f} strobe {best[2]:.0f}, {best[3]:.1f} mV")
    pr = tr.get("prbs", {})
    p.set(title=f"4. stretched scan at the trained codes; PRBS7: {pr.get('errors', '?')} errors in "
                f"{pr.get('bits', '?')} bits", xlabel="strobe code", ylabel="VREF code at offset 0")
    p.legend(fontsize=7, loc="upper right")
    for row in ax:
        for p in row:
            p.title.set_fontsize(8)
            p.tick_params(labelsize=7)
            p.xaxis.label.set_fontsize(8)
            p.yaxis.label.set_fontsize(8)
    fig.tight_layout(rect=(0, 0, 1, 0.93))
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out, dpi=72)
    print(f"plot_training: wrote {a.out} ({os.path.getsize(a.out)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
