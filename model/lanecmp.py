"""The model's side of the lane bench's comparison (model figures): at the codes the logic found, for the very
bit runs the transistor lane sends, where the lane's cursor lies and the conditioned eye the model predicts.

    python3 -m model.lanecmp --params PARAMS.json --codes CODES.json --board-mm MM --run FILE N M [--run FILE N M ...]

PARAMS   the parameter set fitted at the corner (the model bench's params.json);
CODES    the logic's codes (benches/train_pin.py's output), checked against the parameter set's widths and
         printed back for the lane (h2 and strobe are used here);
--run    one transistor run (a segment of the lane's PRBS run): FILE, three lines of 0s and 1s, the victim's
         bits and its two neighbours' (route order: aggressor 1, aggressor 2) as that run sends them, all
         three the same length (the bits before its first data bit, while its data rest at their first
         level, written as that bit repeated); the lane compares bits N .. N + M - 1 of the run, and so
         does the model (the run must hold their post-cursors before them and pre-cursors after them).
         The eye is over all runs' compared bits together.

What it computes (Eye.conditioned_run): y[n] = sum_k c_k b[n-k] - H2 (2 b[n-2] - 1) + the neighbours'
far-end crosstalk at the same phase, no noise, at the strobe code's sampling phase (Eye.strobe_phase: the
model bench's strobe table less the pin's pulse centre); for each previous bit the lowest y of a 1 less the
highest y of a 0, the inner eye the least of the two, in the frame of the decisions (the summing nodes just
before the clock edge); then as the lane reads it, at the sampling instant (model bench deck K: the
differential there is k v - c sign(v), so an eye E reads k E - 2 c; eye_before_edge_mv is E). Also the pulse centre after the bit leaves the DRAM,
with the front end's fitted delay (Eye.cursor_time_ps), which the lane uses to place its bits.
Prints lines "lanecmp code NAME V..." (h1 h2 vref strobe h1_sign slip trim_sign trim_mag) and
"lanecmp NAME VALUE" (no '='): cursor_ps, phase_ps, eye_mv, eye_after_0_mv, eye_after_1_mv (at the
sampling instant), eye_before_edge_mv, sample_gain, sample_pull_mv, bits (the count of bits evaluated). Exit 2 and nothing on stdout on any error.
"""
from __future__ import annotations

import argparse
import json
import math
import sys

import numpy as np

from . import frontend, stateye


def read_streams(path: str) -> list[np.ndarray]:
    try:
        with open(path) as f:
            lines = [l.split("#", 1)[0].split() for l in f]
    except OSError as e:
        raise ValueError(f"lanecmp: cannot read {path}: {e}") from e
    rows = [r for r in lines if r]
    if len(rows) != 3:
        raise ValueError(f"lanecmp: {path} must hold three runs of bits (victim, aggressor 1, aggressor 2), not {len(rows)}")
    out = []
    for r in rows:
        if any(w not in ("0", "1") for w in r):
            raise ValueError(f"lanecmp: {path} must hold 0s and 1s only")
        out.append(np.array([int(w) for w in r]))
    if len({a.size for a in out}) != 1:
        raise ValueError(f"lanecmp: the three runs in {path} differ in length")
    return out


def read_codes(path: str, params: dict) -> dict:
    """The logic's codes (benches/train_pin.py's JSON), every one an integer within its width: h1 and h2
    (the parameter set's tap bits), vref and strobe (6 bits), h1_sign (must be 1, the sign in use),
    slip (4 bits: the logic's bit slip of the pin, whose parity tells which bits clke samples),
    trim_sign and trim_mag (four each; 1 bit and the trim bits)."""
    try:
        with open(path) as f:
            c = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError(f"lanecmp: cannot read the codes {path}: {e}") from e
    if not isinstance(c, dict):
        raise ValueError(f"lanecmp: {path} is not a JSON object")

    def one(v, name, n):
        if not (isinstance(v, int) and not isinstance(v, bool) and 0 <= v < (1 << n)):
            raise ValueError(f"lanecmp: codes: {name} must be an integer 0..{(1 << n) - 1}, got {v!r}")
        return v

    out = {}
    for name, n in (("h1", params["h1_bits"]), ("h2", params["h2_bits"]), ("vref", 6), ("strobe", 6), ("h1_sign", 1), ("slip", 4)):
        out[name] = one(c.get(name), name, n)
    if out["h1_sign"] != 1:
        raise ValueError("lanecmp: codes: h1_sign must be 1 (the sign in use) after training")
    for name, n in (("trim_sign", 1), ("trim_mag", params["trim_bits"])):
        v = c.get(name)
        if not (isinstance(v, list) and len(v) == 4):
            raise ValueError(f"lanecmp: codes: {name} must be a list of four")
        out[name] = [one(x, f"{name}[{k}]", n) for k, x in enumerate(v)]
    return out


def compare(params: dict, h2: int, strobe: int, board_mm: float, runs) -> dict:
    """RUNS: a list of ((victim, aggressor 1, aggressor 2), first, count)."""
    eye = stateye.Eye(params, board_mm=board_mm)
    ph = eye.strobe_phase(strobe)
    ys, cs, ps = [], [], []
    nb = 0
    for (v, a1, a2), first, count in runs:
        y, c, pv = eye.run_levels(v, h2, ph, first, aggressors=(a1, a2), count=count)
        ys.append(y); cs.append(c); ps.append(pv)
        nb += count
    inner, e0, e1 = stateye.inner_eye(np.concatenate(ys), np.concatenate(cs), np.concatenate(ps))
    k, c = sampled(params)
    return {"cursor_ps": eye.cursor_time_ps(), "phase_ps": ph, "eye_mv": k * inner - 2 * c,
            "eye_after_0_mv": k * e0 - 2 * c, "eye_after_1_mv": k * e1 - 2 * c, "eye_before_edge_mv": inner,
            "sample_gain": k, "sample_pull_mv": c, "bits": nb}


def sampled(params: dict) -> tuple[float, float]:
    """The sampling instant's scale and pull toward zero (sample_gain, sample_pull_mv), both required."""
    if "sample_gain" not in params or "sample_pull_mv" not in params:
        raise ValueError("lanecmp: the parameter set has no sample_gain / sample_pull_mv (deck K): not fitted by the model bench")
    return float(params["sample_gain"]), float(params["sample_pull_mv"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the model's conditioned eye for the lane's bits (model figure)")
    ap.add_argument("--params", required=True)
    ap.add_argument("--codes", required=True)
    ap.add_argument("--board-mm", type=float, required=True)
    ap.add_argument("--run", nargs=3, action="append", required=True, metavar=("FILE", "FIRST", "COUNT"))
    a = ap.parse_args(argv)
    try:
        params = frontend.load(a.params)
        if "strobe_sample_ps" not in params:
            raise ValueError("lanecmp: the parameter set has no strobe table (strobe_sample_ps): not fitted by the model bench")
        if not (math.isfinite(a.board_mm) and 10 <= a.board_mm <= 500):
            raise ValueError(f"lanecmp: --board-mm {a.board_mm} outside 10 .. 500")
        codes = read_codes(a.codes, params)
        runs = []
        for f, first, count in a.run:
            try:
                first, count = int(first), int(count)
            except ValueError:
                raise ValueError(f"lanecmp: --run {f}: FIRST and COUNT must be integers, got {first!r} {count!r}")
            runs.append((read_streams(f), first, count))
        r = compare(params, codes["h2"], codes["strobe"], a.board_mm, runs)
        for k, x in r.items():
            if not math.isfinite(x):
                raise ValueError(f"lanecmp: {k} is not finite")
    except (ValueError, frontend.ParamError) as e:
        print(str(e), file=sys.stderr)
        return 2
    for k, v in codes.items():
        print(f"lanecmp code {k} {' '.join(str(x) for x in (v if isinstance(v, list) else [v]))}")
    for k, x in r.items():
        print(f"lanecmp {k} {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
