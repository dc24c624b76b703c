"""Own test of rtl/tap_train's ranking with known answers (Icarus, tests/logic/tb_tap_rank.sv).
    python3 tests/logic/test_tap_rank.py      prints "N passed, N failed", exits 1 on a failure
Each pin's passing VREF span over the tap codes is a made-up profile (a peak, a plateau, a slope to either end,
an eye taller than the VREF range, a pin that never passes, and for h2 a 'flaky' band: points just above the
eye whose words fail one cycle in four); the answers come from the rule in rtl/tap_train.sv's header, written
again here in a few lines: h1 the middle of the codes with the most passing points; h2 the middle of the codes
with the largest mean over five neighbouring codes (cut at the range's ends), a point passing only if all its
words pass. Then the same bench with one word a point for h2 (H2_DWELL = 1) must miss the flaky pin's answer
(the four words are what the rule needs), and a missing table must fail the run."""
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
    if kind == "noisy":          # the old rule's middle of the first and last best code would be (0 + 9) // 2 = 4
        n = np.full(64, 50); n[:3] = 55; n[9] = 55; n[3:9] = 54
        return n
    if kind == "flat64":
        return np.full(64, 64)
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
    """The middle of the codes with the largest mean of N over codes c - HALF .. c + HALF (cut at 0 and 63);
    the mean in the RTL's integer scale (sum x 60 // count)."""
    s = np.array([n[max(0, c - half):min(63, c + half) + 1].sum() * 60 // (min(63, c + half) - max(0, c - half) + 1)
                  for c in range(64)])
    i = np.nonzero(s == s.max())[0]
    return (i[0] + i[-1]) // 2


KINDS = [["peak10", "noisy", "flat64", "none", "edge0", "edge63", "asym", "plateau"],
         ["flaky", "peak10", "asym", "plateau", "edge63", "edge0", "none", "flat64"]]


def table(path):
    words, want = [], []
    for t in (0, 1):
        for p in range(8):
            n = np.minimum(profile(KINDS[t][p]), 64)
            for c in range(64):
                fl = 2 if (KINDS[t][p] == "flaky" and 40 <= c <= 45) else 0
                if n[c] == 0:
                    words += [63, 0, 0]          # lo > hi: no point passes
                else:
                    words += [32 - n[c] // 2, 32 - n[c] // 2 + n[c] - 1, fl]
            want.append(int(rule(n, 0 if t == 0 else 2)))
    with open(path, "w") as f:
        f.write("\n".join(f"{x:x}" for x in words) + "\n")
    return want[:8], want[8:]


def run(work, spans, dwell):
    vvp = os.path.join(work, f"tb_{dwell}.vvp")
    r = subprocess.run(["iverilog", "-g2012", f"-DH2DW={dwell}", f'-DSPANS_FILE="{spans}"', "-o", vvp,
                        os.path.join(HERE, "tb_tap_rank.sv"), os.path.join(ROOT, "rtl", "tap_train.sv")],
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    got = [line.split() for line in r.stdout.splitlines() if line.startswith("pin ")]
    if "TIMEOUT" in r.stdout or len(got) != 8:
        raise RuntimeError(f"the bench gave {len(got)} pins (output: {r.stdout.strip()[-200:]} {r.stderr.strip()[-200:]})")
    return [int(g[3]) for g in got], [int(g[5]) for g in got]


work = tempfile.mkdtemp(prefix="tap_rank_")
try:
    spans = os.path.join(work, "spans.hex")
    w1, w2 = table(spans)
    check("the rule itself: the noisy plateau's five-code mean is not the old middle 4", rule(np.minimum(profile("noisy"), 64), 2) != 4)
    check("the rule itself: an eye taller than the range gives the middle code", rule(np.full(64, 64), 2) == 31)
    try:
        g1, g2 = run(work, spans, 4)
        for p in range(8):
            check(f"h1, pin {p} ({KINDS[0][p]}): {g1[p]} against {w1[p]}", g1[p] == w1[p])
            check(f"h2, pin {p} ({KINDS[1][p]}): {g2[p]} against {w2[p]}", g2[p] == w2[p])
    except RuntimeError as e:
        check("the bench runs at H2_DWELL = 4", False, str(e))
    try:
        g1, g2 = run(work, spans, 1)
        check("one word a point misses the flaky pin's h2 (pin 0)", g2[0] != w2[0], f"got {g2[0]}")
    except RuntimeError as e:
        check("the bench runs at H2_DWELL = 1", False, str(e))
    try:
        run(work, os.path.join(work, "missing.hex"), 4)
        check("a missing table fails", False, "the run gave eight pins")
    except RuntimeError:
        check("a missing table fails", True)
finally:
    shutil.rmtree(work, ignore_errors=True)
print(f"{npass} passed, {nfail} failed")
sys.exit(1 if nfail else 0)
