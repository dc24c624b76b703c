"""Own test of rtl/tap_train's ranking with known answers (Icarus, tests/logic/tb_tap_rank.sv).
    python3 tests/logic/test_tap_rank.py      prints "N passed, N failed", exits 1 on a failure
Each pin's passing VREF span over the tap codes is a made-up profile (a peak, a plateau, a slope to either end,
an eye taller than the VREF range, a pin that never passes, best codes in two or three separate runs of different
or equal lengths, and for h2 a 'flaky' band: points just above the eye whose words fail one cycle in four); the
answers come from the rule in rtl/tap_train.sv's header, written again here in a few lines: h1 the middle of the
longest run of consecutive codes with the most passing points; h2 the same with each code ranked by the mean over
five neighbouring codes (cut at the range's ends), a point passing only if all its words pass; the middle
(first + last) // 2, rounded down, and the lowest run of equal length. The reference rule is itself checked on
hand-worked answers. Two tables (eight pins each) run through the bench. Then the same bench with one word a
point for h2 (H2_DWELL = 1) must miss the flaky pin's answer (the four words are what the rule needs), and a
missing table must fail the run. Last, a table with no flaky band at a VREF sweep of 9 codes (28 .. 36, the
heights divided by 6: a narrow sweep, where the driver waits at each code's end for the rank engine) and of 32
codes (16 .. 47, heights halved): N is then each span's overlap with the sweep, and the answers are the rule's
on those counts. Then the stretched axis (STRETCH = 1, the sweep u = 0 .. 127): both tables with every height
doubled (up to 128, about the middle u = 64; the flaky band kept), so that N runs past 64 and the window's sum
past 320 (the widths of tap_train's header: N 8 bits, the sum 10, the score 13) and the answers are the rule's on
N over u; in the second table pin 6 is a 'tall' one for both taps (N 128 over a plateau of codes, less on either
side), whose answers a width of N or of the sum too narrow for 128 moves."""
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
npass = nfail = 0


def check(name, ok, detail=""):
    global npass, nfail
    if ok:
        npass += 1
        print(f"ok   {name}")
    else:
        nfail += 1
        print(f"FAIL {name} {detail}")


def profile(kind):
    c = np.arange(64)
    if kind == "peak10":
        return 40 - np.abs(c - 10)
    if kind == "noisy":          # best codes 0-2 and 9: the longest run's middle 1 (not (0 + 9) // 2 = 4)
        n = np.full(64, 50); n[:3] = 55; n[9] = 55; n[3:9] = 54
        return n
    if kind == "runs2":          # plateaus 5-11 and 30-42, the upper longer: h1 36, h2 (runs 7-9, 32-40) 36
        return np.where(((c >= 5) & (c <= 11)) | ((c >= 30) & (c <= 42)), 46, 40)
    if kind == "runs2lo":        # plateaus 4-16 and 40-46, the lower longer: h1 10, h2 (runs 6-14, 42-44) 10
        return np.where(((c >= 4) & (c <= 16)) | ((c >= 40) & (c <= 46)), 46, 40)
    if kind == "runstie":        # plateaus 10-17 and 40-47, as long: the lower, rounded down: h1 13, h2 (12-15) 13
        return np.where(((c >= 10) & (c <= 17)) | ((c >= 40) & (c <= 47)), 46, 40)
    if kind == "runs3":          # plateaus 2-4, 20-30, 50-56, the middle longest: h1 25, h2 (runs 22-28, 52-54) 25
        return np.where(((c >= 2) & (c <= 4)) | ((c >= 20) & (c <= 30)) | ((c >= 50) & (c <= 56)), 46, 40)
    if kind == "flat64":
        return np.full(64, 64)
    if kind == "tall":           # doubled on the stretched axis: N 128 at codes 20-30 (h1 and h2 25), 112-118 beyond
        return np.where((c >= 20) & (c <= 30), 64, 60 - np.abs(c - 25) // 2)
    if kind == "none":
        return np.zeros(64, int)
    if kind == "edge0":
        return 50 - c // 2
    if kind == "edge63":
        return 20 + c // 3
    if kind == "asym":
        return np.minimum(30 + 2 * (c - 20), 30 - (c - 20) // 2).clip(0)
    if kind == "flaky":
        return np.where(c == 12, 41, 40)
    if kind == "plateau":
        return np.where((c >= 20) & (c <= 30), 45, 40 - np.abs(c - 25) // 4)
    raise ValueError(kind)


def rule(n, half):
    """The middle of the longest run of consecutive codes with the largest mean of N over codes c - HALF ..
    c + HALF (cut at 0 and 63), the mean in the RTL's integer scale (sum x 60 // count); (first + last) // 2, the
    lowest run of equal length."""
    s = np.array([n[max(0, c - half):min(63, c + half) + 1].sum() * 60 // (min(63, c + half) - max(0, c - half) + 1)
                  for c in range(64)])
    top = s == s.max()
    best, c = None, 0
    while c < 64:
        if top[c]:
            e = c
            while e + 1 < 64 and top[e + 1]:
                e += 1
            if best is None or e - c > best[1] - best[0]:
                best = (c, e)
            c = e + 1
        else:
            c += 1
    return (best[0] + best[1]) // 2


# the two tables: [h1 profiles of pins 0..7, h2 profiles of pins 0..7]
KINDS = [[["peak10", "noisy", "flat64", "none", "edge0", "edge63", "asym", "plateau"],
          ["flaky", "peak10", "asym", "plateau", "edge63", "edge0", "none", "flat64"]],
         [["runs2", "runs2lo", "runstie", "runs3", "noisy", "peak10", "flat64", "edge0"],
          ["runs3", "runstie", "runs2lo", "runs2", "flaky", "plateau", "none", "edge63"]]]


def table(path, kinds, vlo=0, vhi=63, scale=1, up=1):
    """The spans' table for the bench and the rule's answers at a VREF sweep of vlo .. vhi (N: each span's
    overlap with the sweep; no flaky band allowed in a cut sweep), the profiles' heights divided by scale; with
    up = 2 the stretched axis: heights doubled (at most 128), the spans about u = 64, the sweep vlo .. 64 + vhi."""
    words, want = [], []
    mid, top = 32 * up, 64 * up
    if up == 2:
        vhi = 64 + vhi
    for t in (0, 1):
        for p in range(8):
            n = np.minimum(up * profile(kinds[t][p]) // scale, top)
            ncut = np.zeros(64, int)
            for c in range(64):
                fl = 2 if (kinds[t][p] == "flaky" and 40 <= c <= 45) else 0
                if fl and (vlo, vhi) != (0, top - 1):
                    raise ValueError("a flaky band in a cut sweep")
                if n[c] == 0:
                    words += [top - 1, 0, 0]     # lo > hi: no point passes
                else:
                    lo, hi = mid - n[c] // 2, mid - n[c] // 2 + n[c] - 1
                    words += [lo, hi, fl]
                    ncut[c] = max(0, min(hi, vhi) - max(lo, vlo) + 1)
            want.append(int(rule(ncut, 0 if t == 0 else 2)))
    with open(path, "w") as f:
        f.write("\n".join(f"{x:x}" for x in words) + "\n")
    return want[:8], want[8:]


def run(work, spans, dwell, vlo=0, vhi=63, stretch=0):
    vvp = os.path.join(work, f"tb_{dwell}_{vlo}_{vhi}_{stretch}.vvp")
    r = subprocess.run(["iverilog", "-g2012", f"-DH2DW={dwell}", f'-DSPANS_FILE="{spans}"', f"-DVLO={vlo}",
                        f"-DVHI={vhi}", f"-DSTRETCH={stretch}", "-o", vvp,
                        os.path.join(HERE, "tb_tap_rank.sv"), os.path.join(ROOT, "rtl", "tap_train.sv")],
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    got = [line.split() for line in r.stdout.splitlines() if line.startswith("pin ")]
    if "TIMEOUT" in r.stdout or len(got) != 8:
        raise RuntimeError(f"the bench gave {len(got)} pins (output: {r.stdout.strip()[-200:]} {r.stderr.strip()[-200:]})")
    try:
        return [int(g[3]) for g in got], [int(g[5]) for g in got]
    except ValueError:
        raise RuntimeError(f"the bench gave codes that are not numbers: {got}")


# the reference rule on answers worked by hand (the profiles' comments), h1 (HALF 0) and h2 (HALF 2)
HAND = [("noisy", 0, 1), ("runs2", 0, 36), ("runs2", 2, 36), ("runs2lo", 0, 10), ("runs2lo", 2, 10),
        ("runstie", 0, 13), ("runstie", 2, 13), ("runs3", 0, 25), ("runs3", 2, 25), ("flat64", 2, 31),
        ("none", 0, 31), ("peak10", 2, 10), ("tall", 0, 25), ("tall", 2, 25)]

work = tempfile.mkdtemp(prefix="tap_rank_")
try:
    for kind, half, want in HAND:
        got = int(rule(np.minimum(profile(kind), 64), half))
        check(f"the rule itself: {kind}, half-window {half}: {got} against {want}", got == want)
    for k, kinds in enumerate(KINDS):
        spans = os.path.join(work, f"spans_{k}.hex")
        w1, w2 = table(spans, kinds)
        try:
            g1, g2 = run(work, spans, 4)
            for p in range(8):
                check(f"table {k}, h1, pin {p} ({kinds[0][p]}): {g1[p]} against {w1[p]}", g1[p] == w1[p])
                check(f"table {k}, h2, pin {p} ({kinds[1][p]}): {g2[p]} against {w2[p]}", g2[p] == w2[p])
        except RuntimeError as e:
            check(f"table {k}: the bench runs at H2_DWELL = 4", False, str(e))
    spans = os.path.join(work, "spans_0.hex")
    w1, w2 = table(spans, KINDS[0])
    try:
        g1, g2 = run(work, spans, 1)
        check("one word a point misses the flaky pin's h2 (pin 0)", g2[0] != w2[0], f"got {g2[0]}")
    except RuntimeError as e:
        check("the bench runs at H2_DWELL = 1", False, str(e))
    # a cut sweep: the table with no flaky band (table 1's h2 pin 4 made a plateau), narrow and wide
    cut = [KINDS[1][0], [k if k != "flaky" else "plateau" for k in KINDS[1][1]]]
    for vlo, vhi, scale in ((28, 36, 6), (16, 47, 2)):
        spans = os.path.join(work, f"spans_cut_{vlo}_{vhi}.hex")
        w1, w2 = table(spans, cut, vlo, vhi, scale)
        try:
            g1, g2 = run(work, spans, 4, vlo, vhi)
            for p in range(8):
                check(f"sweep {vlo}..{vhi}, h1, pin {p} ({cut[0][p]}): {g1[p]} against {w1[p]}", g1[p] == w1[p])
                check(f"sweep {vlo}..{vhi}, h2, pin {p} ({cut[1][p]}): {g2[p]} against {w2[p]}", g2[p] == w2[p])
        except RuntimeError as e:
            check(f"sweep {vlo}..{vhi}: the bench runs", False, str(e))
    # the stretched axis: heights doubled, N up to 128 over u = 0 .. 127
    for k, kinds in enumerate(KINDS):
        if k == 1:                       # pin 6: tall for h1 and for h2 (there in place of none)
            kinds = [[("tall" if p == 6 else x) for p, x in enumerate(row)] for row in kinds]
        spans = os.path.join(work, f"spans_u_{k}.hex")
        w1, w2 = table(spans, kinds, up=2)
        try:
            g1, g2 = run(work, spans, 4, stretch=1)
            for p in range(8):
                check(f"stretched, table {k}, h1, pin {p} ({kinds[0][p]}): {g1[p]} against {w1[p]}", g1[p] == w1[p])
                check(f"stretched, table {k}, h2, pin {p} ({kinds[1][p]}): {g2[p]} against {w2[p]}", g2[p] == w2[p])
        except RuntimeError as e:
            check(f"stretched, table {k}: the bench runs", False, str(e))
    try:
        run(work, os.path.join(work, "missing.hex"), 4)
        check("a missing table fails", False, "the run gave eight pins")
    except RuntimeError:
        check("a missing table fails", True)
finally:
    shutil.rmtree(work, ignore_errors=True)
print(f"{npass} passed, {nfail} failed")
sys.exit(1 if nfail else 0)
