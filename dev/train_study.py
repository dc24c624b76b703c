#!/usr/bin/env python3
"""Study of the training's place (model estimates): eye height at the logic's codes, the model's best, and an emulated training by eye height over a VREF range stretched by a common trim offset.

    python3 dev/train_study.py --case PARAMS.json CODES.json [--case ...] [--passes N] [--rule-ber B] [--no-best]
        [--count-ber B [--tap-words W] [--scan-words 8] [--closure] [--ideal-edges]]

PARAMS   a parameter set fitted at a corner by the model bench (it must hold the strobe table strobe_sample_ps);
CODES    the logic's codes for one pin at that corner (benches/train_pin.py's output; its board_mm is the pin's).

For each case it prints, at the BER contour of the parameters (1e-12) with their noise and strobe jitter:
  logic  the statistical-eye height at the strobe code's phase (the worse of the even and odd slicer pairs) and
         the eye's width over the phases, at the logic's h1, h2, strobe and trims;
  best   the highest such height over h1 0..63, h2 0..63 and strobe 0..63 with the trims calibrated, among the
         strobe codes that keep a horizontal margin of MARGIN ps on each side: a common decision level open at
         the BER contour for both slicer pairs at every phase from phase - MARGIN to phase + MARGIN (the model's
         2 ps phase grid, the ends rounded outward); MARGIN = 7 x the jitter's rms + 2 x the largest step of
         the strobe table;
  rule   an emulation of a training that ranks codes by the eye's height over VREF codes 0..63 swept at three
         common trim offsets (-31, 0, +31 on all four slicers; the trims otherwise at 0, as tap training runs
         before offset calibration): a VREF point passes where the model's margin at the BER contour is positive
         (Eye.margins); at each offset the window is the longest run of passing codes; an edge strictly inside
         the range (lowest code above 0, highest below 63) is moved onto the offset-0 axis by the offset's shift
         in whole VREF codes (the trim's change at 31 over one VREF code's step, rounded), and the height is
         the highest upper edge less the lowest lower edge plus one, in VREF codes (an edge seen at no offset
         counts at the stretched range's end). The sequence, for each pass: a margin scan (strobe rows 0..63)
         at the taps so far (0 and 0 at the first pass) picks the training strobe: the tallest row among those
         whose 2 x ROWS + 1 neighbouring rows (ROWS = ceil(MARGIN / strobe_step_ps)) all lie in 0..63 and share
         an open level; there h1 (h2 at its value so far) and then h2 are searched over their codes, each code
         ranked by that height (h2 by its mean over five codes, as rtl/tap_train.sv), the tap the middle of the
         longest run of the best rank; then a margin scan at the trained taps picks the strobe by the same
         rule. The rule's codes are then scored like the best (trims calibrated).
  --rule-ber B: the rule's points pass at the contour of BER B instead of the parameters' (the logic's points
  pass where a 16-bit word has no error, far above 1e-12); the scores stay at the parameters' BER. --no-best:
  skip the search for the best (about 6 CPU minutes a case on a faster machine, 17 on the slower kind).
  u rule (--count-ber B): the logic's stretched mode as rtl/tap_train.sv, rtl/margin_scan.sv and
         benches/train_pin.py count it: the stretched code u (0..127: VREF u mod 64, all four trims at (S_LO, M)
         below 64 and at (1 - S_LO, M) above), M the largest magnitude whose shifts are at most 32 VREF codes;
         points pass at the contour of BER B (4.3e-2: a 16-bit word passes half the time there); the scan takes
         the even u, a row's window the longest run's first and last u; the strobe the tallest row whose rows
         within the margin share a window of 50 mV at the slicer inputs (pick_half; --closure: the closing phase
         interpolated between rows, pick_rows), the margin 7 sigma + two steps plus the jitter's part of the distance between the contours,
         (Q(1e-12) - Q(B)) x jitter; the taps ranked by the passing points over the 128 u. --tap-words W: the tap
         search's points at W words (W >= 8: every PRBS7 pattern, the 1e-12 contour with noise and jitter at
         Q(0.69 / 16 W) / Q(1e-12) of theirs); --scan-words 8: the rows at that contour too; --ideal-edges: the
         rows qualify by the 1e-12 margin itself (an upper bound of any edge measurement).
  "+x ps" is the strobe's sampling phase from the pulse centre (Eye.strobe_phase).
Exits 2 with a message on a missing or garbled input, or when a self-check of the emulation fails.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import frontend, lanecmp, stateye  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import train_pin  # noqa: E402  (the training sequence's own strobe pick and common window)

OFFSETS = (-31, 0, 31)       # common trim offsets; +31: s = 1, the thresholds lowered; -31: s = 0, raised
NCODE = 64                   # VREF and strobe codes


class StudyError(Exception):
    pass


# ---- inputs ----------------------------------------------------------------------------------------------
def load_case(params_path: str, codes_path: str):
    try:
        params = frontend.load(params_path)
    except frontend.ParamError as e:
        raise StudyError(str(e)) from e
    if "strobe_sample_ps" not in params:
        raise StudyError(f"{params_path}: no strobe table (strobe_sample_ps): not fitted by the model bench")
    if len(params["strobe_sample_ps"]) != NCODE:
        raise StudyError(f"{params_path}: the strobe table must hold {NCODE} codes")
    try:
        codes = lanecmp.read_codes(codes_path, params)
    except ValueError as e:
        raise StudyError(str(e)) from e
    with open(codes_path) as f:
        board = json.load(f).get("board_mm")
    if not (isinstance(board, (int, float)) and not isinstance(board, bool) and math.isfinite(board)
            and 10 <= board <= 500):
        raise StudyError(f"{codes_path}: board_mm must be a number 10 .. 500, got {board!r}")
    return params, codes, float(board)


# ---- the model's eye at given codes ----------------------------------------------------------------------
def height_at(eye, phases, h1, h2, ts, tm) -> np.ndarray:
    """Statistical-eye height (mV) at each phase: the worse of the two slicer pairs' U - L."""
    b = eye.bounds(np.asarray(phases, float), h1, h2, ts, tm)
    return np.minimum(*[U - L for U, L in b.values()])


def margin_ok(eye, phase, h1, h2, ts, tm, margin_ps) -> bool:
    """A common level open for both pairs at every grid phase from phase - margin to phase + margin."""
    dt = stateye.DT_PHASE
    ph = np.arange(math.floor((phase - margin_ps) / dt), math.ceil((phase + margin_ps) / dt) + 1) * dt
    b = eye.bounds(ph, h1, h2, ts, tm)
    return min(U.min() for U, L in b.values()) > max(L.max() for U, L in b.values())


def score(eye, h1, h2, strobe, ts, tm, margin_ps) -> dict:
    ph = eye.strobe_phase(strobe)
    return {"h1": h1, "h2": h2, "strobe": strobe, "phase_ps": ph,
            "height_mv": float(height_at(eye, [ph], h1, h2, ts, tm)[0]),
            "width_ui": eye.stateye(h1, h2, trim_sign=ts, trim_mag=tm)["width_ui"],
            "margin_ok": margin_ok(eye, ph, h1, h2, ts, tm, margin_ps)}


def model_best(eye, ts, tm, margin_ps) -> tuple[dict, dict]:
    """The highest height over every h1, h2 and strobe code, unconstrained and with the horizontal margin."""
    p = eye.p
    sp = [eye.strobe_phase(s) for s in range(NCODE)]
    H = np.empty((2 ** p["h1_bits"], 2 ** p["h2_bits"], NCODE))
    for a in range(H.shape[0]):
        for b in range(H.shape[1]):
            H[a, b] = height_at(eye, sp, a, b, ts, tm)
    order = np.argsort(-H, axis=None, kind="stable")
    free = np.unravel_index(int(order[0]), H.shape)
    checked = 0
    for idx in order:
        a, b, s = (int(x) for x in np.unravel_index(int(idx), H.shape))
        if H[a, b, s] <= 0:
            raise StudyError("model best: no code keeps the horizontal margin with an open eye")
        checked += 1
        if margin_ok(eye, sp[s], a, b, ts, tm, margin_ps):
            break
    return ({"h1": int(free[0]), "h2": int(free[1]), "strobe": int(free[2]), "height_mv": float(H[free])},
            {"h1": a, "h2": b, "strobe": s, "height_mv": float(H[a, b, s]), "checked": checked})


# ---- the emulated rule: what the logic can count -------------------------------------------------------
def longest_run(mask):
    """(first, last) of the longest run of True in a 1-D mask (the first of equal runs), or None."""
    best, start = None, None
    for i, m in enumerate(list(mask) + [False]):
        if m and start is None:
            start = i
        elif not m and start is not None:
            if best is None or i - 1 - start > best[1] - best[0]:
                best = (start, i - 1)
            start = None
    return best


class Rule:
    """Heights in VREF codes over the stretched range, from pass/fail points at the three trim offsets."""

    def __init__(self, eye):
        self.eye = eye
        p = eye.p
        self.vstep = float(eye.y_dc(0) - eye.y_dc(1))        # mV at the slicer input a VREF code
        if not self.vstep > 0:
            raise StudyError("rule: VREF's step is not positive")
        self.trims, self.shift = {}, {}
        for T in OFFSETS:
            s = 1 if T > 0 else 0
            self.trims[T] = ([s] * 4, [abs(T)] * 4)
            # a threshold lowered by d (s = 1) passes at VREF v where the offset-0 slicer passes at v - d / step
            d = frontend.trim_shift_mv(p, 0 if s else 1, abs(T)) if T else 0.0
            self.shift[T] = -int(round(d / self.vstep)) if s else int(round(d / self.vstep))
        self.lo_end = min(self.shift.values())
        self.hi_end = NCODE - 1 + max(self.shift.values())

    def rows(self, phases, h1, h2):
        """Per phase: (lower, upper, height) in offset-0 VREF codes, or None where no offset passes."""
        wins = {T: self.eye.margins(phases, h1, h2, *self.trims[T]) > 0 for T in OFFSETS}
        out = []
        for j in range(len(phases)):
            lows, highs = [], []
            seen = False
            for T in OFFSETS:
                r = longest_run(wins[T][:, j])
                if r is None:
                    continue
                seen = True
                if r[0] > 0:
                    lows.append(r[0] + self.shift[T])
                if r[1] < NCODE - 1:
                    highs.append(r[1] + self.shift[T])
            if not seen:
                out.append(None)
                continue
            for edges in (lows, highs):
                # self-check: one edge seen at two offsets must map onto the same code (a wrong sign or shift
                # would put them about two shifts apart)
                if edges and max(edges) - min(edges) > 2:
                    raise StudyError(f"rule: one edge maps onto codes {edges} at the offsets: shift or sign wrong")
            lo = min(lows) if lows else self.lo_end
            hi = max(highs) if highs else self.hi_end
            out.append((lo, hi, hi - lo + 1) if hi >= lo else None)
        return out

    def pick_strobe(self, h1, h2, rows_half):
        """The tallest strobe row whose neighbours within rows_half codes exist and share an open level;
        the middle of the first run of such rows on a tie. None when no row qualifies."""
        rows = self.rows([self.eye.strobe_phase(s) for s in range(NCODE)], h1, h2)
        ok = np.zeros(NCODE, bool)
        hgt = np.full(NCODE, -1)
        for s in range(rows_half, NCODE - rows_half):
            nb = rows[s - rows_half: s + rows_half + 1]
            if all(r is not None for r in nb) and max(r[0] for r in nb) <= min(r[1] for r in nb):
                ok[s], hgt[s] = True, rows[s][2]
        if not ok.any():
            return None, rows
        top = hgt.max()
        first = int(np.nonzero(hgt == top)[0][0])
        last = first
        while last + 1 < NCODE and hgt[last + 1] == top:
            last += 1
        return (first + last) // 2, rows

    def train_tap(self, strobe, which, h1, h2, half):
        """One tap's code search at a strobe code: each code ranked by the height, averaged over the codes
        c - half .. c + half that exist; the middle (rounded down) of the longest run of the best rank."""
        ph = [self.eye.strobe_phase(strobe)]
        n = 2 ** self.eye.p["h1_bits" if which == "h1" else "h2_bits"]
        N = []
        for c in range(n):
            r = self.rows(ph, c, h2)[0] if which == "h1" else self.rows(ph, h1, c)[0]
            N.append(0 if r is None else r[2])
        rank = [sum(N[max(0, c - half): c + half + 1]) / len(N[max(0, c - half): c + half + 1]) for c in range(n)]
        top = max(rank)
        run = longest_run([abs(x - top) < 1e-9 for x in rank])
        return (run[0] + run[1]) // 2, N


def run_passes(rule, margin, passes, row_fig):
    """PASSES passes of the training's sequence on RULE (a Rule or a URule): the strobe row at the taps so far
    (pick_strobe with MARGIN), the taps trained there (h1, then h2 with a five-code mean), the strobe row at the
    new taps. Returns (steps, (h1, h2, strobe) or None when no row qualifies); each step's row figures from
    ROW_FIG(rows, strobe)."""
    h1 = h2 = 0
    steps = []
    s1 = None
    for k in range(passes):
        s0, _ = rule.pick_strobe(h1, h2, margin)
        if s0 is None:
            steps.append({"pass": k + 1, "fail": f"no strobe row qualifies at h1 {h1} h2 {h2}"})
            return steps, None
        h1, _ = rule.train_tap(s0, "h1", h1, h2, 0)
        h2, _ = rule.train_tap(s0, "h2", h1, h2, 2)
        s1, rows = rule.pick_strobe(h1, h2, margin)
        if s1 is None:
            steps.append({"pass": k + 1, "fail": f"no strobe row qualifies at h1 {h1} h2 {h2}"})
            return steps, None
        steps.append(dict({"pass": k + 1, "train_strobe": s0, "h1": h1, "h2": h2, "strobe": s1},
                          **row_fig(rows, s1)))
    return steps, (h1, h2, s1)


def emulate(eye, rows_half, passes):
    """The rule's sequence on EYE (whose parameters' BER is the points' pass contour)."""
    rule = Rule(eye)
    steps, res = run_passes(rule, rows_half, passes,
                            lambda rows, s: {"row_codes": rows[s][2], "row_mv": rows[s][2] * rule.vstep})
    return rule, steps, res


# ---- the logic's rule on the stretched axis u (rtl/tap_train.sv, rtl/margin_scan.sv with MODE.stretch) ----
S_LO = 1                     # the trim sign that moves a pin's window to higher VREF codes (thresholds lowered)


def q_of(ber: float) -> float:
    """Q such that the Gaussian tail beyond Q is BER."""
    from statistics import NormalDist
    return -NormalDist().inv_cdf(ber)


class URule:
    """What the logic counts in stretch mode: the stretched code u (0..127) drives VREF u mod 64 with all four
    trims at (S_LO, M) for u < 64 and (1 - S_LO, M) for u >= 64; a point passes where the model's margin at the
    count contour is positive. Tap codes are ranked by N, the passing points over all 128 u (tap_train); the
    scan takes the even u (64 points a row) and records the longest run's first and last u (margin_scan)."""

    def __init__(self, eye, mag, tap_eye=None):
        self.eye, self.mag = eye, int(mag)
        self.tap_eye = eye if tap_eye is None else tap_eye
        self.trims = {0: ([S_LO] * 4, [self.mag] * 4), 1: ([1 - S_LO] * 4, [self.mag] * 4)}

    def passing(self, phases, h1, h2, eye=None):
        """Boolean [128, len(phases)]: u by phase."""
        eye = self.eye if eye is None else eye
        m0 = eye.margins(phases, h1, h2, *self.trims[0]) > 0
        m1 = eye.margins(phases, h1, h2, *self.trims[1]) > 0
        return np.vstack([m0, m1])

    def scan_rows(self, h1, h2):
        """Per strobe code: (lo, hi) in u of the longest run of passing even u, or None."""
        ok = self.passing([self.eye.strobe_phase(s) for s in range(NCODE)], h1, h2)[0::2]
        out = []
        for j in range(NCODE):
            r = longest_run(ok[:, j])
            out.append(None if r is None else (2 * r[0], 2 * r[1]))
        return out

    edge_eye = None          # set: the rows qualify by this eye's margin (edges measured at its contour)
    closure = False          # the rows qualify by the interpolated closure (pick_rows), else by whole rows (pick_half)

    def pick_strobe(self, h1, h2, margin_ps):
        """pick_rows on this rule's scan at h1, h2 (the rows at the scan's pass contour)."""
        rows = self.scan_rows(h1, h2)
        if self.edge_eye is not None:
            e = self.edge_eye
            ts, tm = e.calibrated_trims()
            ok = [r is not None and margin_ok(e, e.strobe_phase(s), h1, h2, ts, tm, self.edge_margin)
                  for s, r in enumerate(rows)]
            hgt = np.array([rows[s][1] - rows[s][0] if ok[s] else -1 for s in range(NCODE)])
            return middle_of_tallest(hgt), rows
        if self.closure:
            return pick_rows(rows, [self.eye.strobe_phase(s) for s in range(NCODE)], margin_ps), rows
        p = self.eye.p
        open_min = train_pin.open_codes(p)
        return pick_half(rows, int(math.ceil(margin_ps / p["strobe_step_ps"])), open_min), rows

    def train_tap(self, strobe, which, h1, h2, half):
        ph = [self.eye.strobe_phase(strobe)]
        n = 2 ** self.eye.p["h1_bits" if which == "h1" else "h2_bits"]
        te = self.tap_eye
        N = [int(self.passing(ph, c, h2, te).sum()) if which == "h1" else int(self.passing(ph, h1, c, te).sum())
             for c in range(n)]
        rank = [sum(N[max(0, c - half): c + half + 1]) / len(N[max(0, c - half): c + half + 1]) for c in range(n)]
        top = max(rank)
        run = longest_run([abs(x - top) < 1e-9 for x in rank])
        return (run[0] + run[1]) // 2, N


def closure(rows, phases, s, step):
    """The phase (ps) where, going from row s by STEP (+1 or -1), the rows' common open level closes: the gap
    g = min hi - max lo (u codes) over rows s .. j, linear between the last row with g >= 0 and the first with
    g < 0 or no window; None when no row closes it before the code range's end (the eye may go on)."""
    lo, hi = rows[s]
    g_prev, j = hi - lo, s
    while True:
        k = j + step
        if not 0 <= k < NCODE:
            return None
        if rows[k] is None:
            g = -1.0
        else:
            lo, hi = max(lo, rows[k][0]), min(hi, rows[k][1])
            g = hi - lo
        if g < 0:
            f = g_prev / (g_prev - g) if g_prev - g > 0 else 0.0
            return phases[j] + f * (phases[k] - phases[j])
        g_prev, j = g, k


def middle_of_tallest(hgt):
    """The middle (rounded down) of the first run of the largest value in HGT (-1: a code that does not qualify);
    None when none qualifies."""
    if hgt.max() < 0:
        return None
    top = hgt.max()
    first = int(np.nonzero(hgt == top)[0][0])
    last = first
    while last + 1 < NCODE and hgt[last + 1] == top:
        last += 1
    return (first + last) // 2


def pick_half(rows, rows_half, open_min=0):
    """The strobe as benches/train_pin.py picks it (its pick_half, called here): ROWS as (lo, hi) in u or None
    (no passing point), given to it as its [lo, hi, n] rows."""
    return train_pin.pick_half([[127, 0, 0] if r is None else [r[0], r[1], (r[1] - r[0]) // 2 + 1] for r in rows],
                               rows_half, open_min)


def pick_rows(rows, phases, margin_ps):
    """The strobe: the tallest row (hi - lo in u) whose common open level reaches MARGIN_PS on both sides
    (closure, each side's first row of no common level found and the closing phase interpolated; a side that
    runs to the code range's end without closing does not qualify); the middle of the first run of the tallest.
    None when no row qualifies. PHASES: each code's sampling phase (ps), increasing with the code."""
    hgt = np.full(NCODE, -1)
    for s in range(NCODE):
        if rows[s] is None:
            continue
        r, l = closure(rows, phases, s, +1), closure(rows, phases, s, -1)
        if r is None or l is None:
            continue
        if r - phases[s] >= margin_ps and phases[s] - l >= margin_ps:
            hgt[s] = rows[s][1] - rows[s][0]
    return middle_of_tallest(hgt)


def shift_codes(eye, side, mag):
    """The trim's window shift in whole VREF codes at magnitude MAG on SIDE (0 lowering, 1 raising)."""
    vstep = float(eye.y_dc(0) - eye.y_dc(1))
    return int(round(frontend.trim_shift_mv(eye.p, side, mag) / vstep))


def stretch_mag(eye):
    """The largest magnitude (at most 31) whose shifts on both sides are at most 32 VREF codes, so that the two
    halves of u overlap or meet (the training sequence's choice, from the shifts it measures)."""
    for m in range(31, 0, -1):
        if max(shift_codes(eye, 0, m), shift_codes(eye, 1, m)) <= 32:
            return m
    raise StudyError("stretch: no magnitude keeps the shifts at most 32 codes")


def emulate_u(eye, margin_ps, passes, tap_eye=None, edge_eye=None, edge_margin=None, closure=False):
    mag = stretch_mag(eye)
    rule = URule(eye, mag, tap_eye)
    rule.closure = closure
    rule.edge_eye, rule.edge_margin = edge_eye, edge_margin
    steps, res = run_passes(rule, margin_ps, passes, lambda rows, s: {"row_codes": rows[s][1] - rows[s][0]})
    return rule, steps, res


# ---- the table ------------------------------------------------------------------------------------------
def fmt(r):
    return (f"h1 {r['h1']:2d} h2 {r['h2']:2d} strobe {r['strobe']:2d} ({r['phase_ps']:+6.1f} ps): "
            f"{r['height_mv']:6.1f} mV, {r['width_ui']:.3f} UI{'' if r['margin_ok'] else ' (margin NOT kept)'}")


def study(params_path, codes_path, passes, rule_ber=None, do_best=True, out=sys.stdout, count_ber=None,
          tap_words=None, ideal_edges=False, scan_words=None, closure=False):
    t0 = time.process_time()
    params, codes, board = load_case(params_path, codes_path)
    eye = stateye.Eye(params, board_mm=board)
    table = params["strobe_sample_ps"]
    max_step = float(np.max(np.abs(np.diff(table))))
    margin_ps = 7 * params["jitter_ps_rms"] + 2 * max_step
    rows_half = int(math.ceil(margin_ps / params["strobe_step_ps"]))
    ts, tm = eye.calibrated_trims()
    corner = params.get("corner", "?")
    print(f"# case {corner}: {params_path}, {codes_path}; board {board:g} mm; noise {params['noise_mv_rms']:g} mV rms, "
          f"jitter {params['jitter_ps_rms']:g} ps rms, BER {params['ber']:g}", file=out)
    print(f"# horizontal margin {margin_ps:.1f} ps a side (7 x {params['jitter_ps_rms']:g} ps + 2 x {max_step:.2f} ps); "
          f"the rule's rows: +-{rows_half} strobe codes of {params['strobe_step_ps']:.2f} ps; calibrated trims "
          f"sign {ts} mag {tm}", file=out)
    logic = score(eye, codes["h1"], codes["h2"], codes["strobe"], codes["trim_sign"], codes["trim_mag"], margin_ps)
    print(f"{corner} logic: {fmt(logic)} (the logic's trims sign {codes['trim_sign']} mag {codes['trim_mag']})", file=out)
    reye = eye if rule_ber is None else stateye.Eye(dict(params, ber=rule_ber), board_mm=board)
    print(f"# rule: points pass at the contour of BER {reye.p['ber']:g}", file=out)
    rule, steps, final = emulate(reye, rows_half, passes)
    print(f"# rule: VREF step {rule.vstep:.3f} mV; offsets' shifts in VREF codes "
          f"{', '.join(f'{T:+d}: {rule.shift[T]:+d}' for T in OFFSETS)}; stretched range codes "
          f"{rule.lo_end} .. {rule.hi_end} ({(rule.hi_end - rule.lo_end + 1) * rule.vstep:.1f} mV)", file=out)
    for st in steps:
        if "fail" in st:
            print(f"# rule pass {st['pass']}: {st['fail']}", file=out)
        else:
            print(f"# rule pass {st['pass']}: training strobe {st['train_strobe']}, h1 {st['h1']} h2 {st['h2']}, "
                  f"strobe {st['strobe']} (its row {st['row_codes']} codes, {st['row_mv']:.1f} mV)", file=out)
    b = None
    if do_best:
        free, best = model_best(eye, ts, tm, margin_ps)
        b = score(eye, best["h1"], best["h2"], best["strobe"], ts, tm, margin_ps)
        print(f"# best without the margin: h1 {free['h1']} h2 {free['h2']} strobe {free['strobe']} "
              f"({eye.strobe_phase(free['strobe']):+.1f} ps): {free['height_mv']:.1f} mV; with it, "
              f"{best['checked']} candidates checked", file=out)
        print(f"{corner} best:  {fmt(b)}", file=out)
    if final is None:
        print(f"{corner} rule:  no codes (the emulated training found no strobe row)", file=out)
        r = None
    else:
        r = score(eye, *final, ts, tm, margin_ps)
        gap = "" if b is None else f"; best less rule {b['height_mv'] - r['height_mv']:.1f} mV"
        print(f"{corner} rule:  {fmt(r)}{gap}", file=out)
    u = None
    if count_ber is not None:
        ceye = stateye.Eye(dict(params, ber=count_ber), board_mm=board)
        extra = (q_of(params["ber"]) - q_of(count_ber)) * params["jitter_ps_rms"]
        if tap_words is None or tap_words < 8:
            tb = count_ber if tap_words is None else 0.69 / (16 * tap_words)
            teye = stateye.Eye(dict(params, ber=tb), board_mm=board)
            tdesc = f"the tap search's points pass at the contour of BER {tb:.3g}"
        else:
            k = q_of(0.69 / (16 * tap_words)) / q_of(params["ber"])
            teye = stateye.Eye(dict(params, noise_mv_rms=params["noise_mv_rms"] * k,
                                    jitter_ps_rms=params["jitter_ps_rms"] * k), board_mm=board)
            tdesc = (f"the tap search's points take {tap_words} words (every PRBS7 pattern): the contour of BER "
                     f"{params['ber']:g} with the noise and jitter at {k:.3f} of theirs")
        print(f"# u rule: {tdesc}", file=out)
        if scan_words:
            # the scan's (or the strobe refinement's) points take scan_words words: every PRBS7 pattern
            ceye = teye
            extra = (q_of(params["ber"]) - q_of(0.69 / (16 * scan_words))) * params["jitter_ps_rms"]
            print(f"# u rule: the rows' points take {scan_words} words (the tap search's contour); the margin's "
                  f"extra {extra:.1f} ps", file=out)
        margin_u = margin_ps + extra
        if ideal_edges:
            print("# u rule: the rows qualify by the 1e-12 margin itself (edges measured exactly: an upper bound)", file=out)
        print(f"# u rule: the rows qualify by {'the interpolated closure' if closure else 'whole rows'}: "
              f"{margin_u:.1f} ps a side" + ("" if closure else f", +-{int(math.ceil(margin_u / params['strobe_step_ps']))} "
                                              f"codes of {params['strobe_step_ps']:.2f} ps"), file=out)
        urule, usteps, ufinal = emulate_u(ceye, margin_u, passes, teye, eye if ideal_edges else None, margin_ps,
                                          closure)
        print(f"# u rule: points pass at the contour of BER {count_ber:g}; the rows' margin {margin_ps:.1f} + "
              f"{extra:.1f} ps (the count contour's Q {q_of(count_ber):.2f} against {q_of(params['ber']):.2f}); "
              f"trim magnitude {urule.mag} (shifts {shift_codes(eye, 0, urule.mag)} and "
              f"{shift_codes(eye, 1, urule.mag)} VREF codes)", file=out)
        for st in usteps:
            if "fail" in st:
                print(f"# u rule pass {st['pass']}: {st['fail']}", file=out)
            else:
                print(f"# u rule pass {st['pass']}: training strobe {st['train_strobe']}, h1 {st['h1']} h2 "
                      f"{st['h2']}, strobe {st['strobe']} (its row {st['row_codes']} u codes)", file=out)
        if ufinal is None:
            print(f"{corner} u rule: no codes", file=out)
        else:
            u = score(eye, *ufinal, ts, tm, margin_ps)
            gap = "" if b is None else f"; best less u rule {b['height_mv'] - u['height_mv']:.1f} mV"
            print(f"{corner} u rule: {fmt(u)}{gap}", file=out)
    print(f"# {corner}: {time.process_time() - t0:.0f} CPU s", file=out)
    return logic, b, r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--case", nargs=2, action="append", required=True, metavar=("PARAMS", "CODES"))
    ap.add_argument("--passes", type=int, default=2, help="passes of the emulated training (1 .. 4)")
    ap.add_argument("--rule-ber", type=float, default=None, help="the rule's points' pass contour (1e-15 .. 0.1)")
    ap.add_argument("--no-best", action="store_true", help="skip the search for the model's best")
    ap.add_argument("--count-ber", type=float, default=None,
                    help="also emulate the logic's rule on the stretched axis u, its points passing at this BER")
    ap.add_argument("--ideal-edges", action="store_true", help="the u rule's rows qualify by the 1e-12 margin")
    ap.add_argument("--closure", action="store_true", help="the u rule's rows qualify by the interpolated closure")
    ap.add_argument("--scan-words", type=int, default=None, help="words a point of the u rule's rows (8: every pattern)")
    ap.add_argument("--tap-words", type=int, default=None,
                    help="words a point of the u rule's tap search (8 or more: every PRBS7 pattern)")
    a = ap.parse_args(argv)
    if a.rule_ber is not None and not (math.isfinite(a.rule_ber) and 1e-15 <= a.rule_ber <= 0.1):
        print("train_study: --rule-ber must lie in 1e-15 .. 0.1", file=sys.stderr)
        return 2
    if a.count_ber is not None and not (math.isfinite(a.count_ber) and 1e-15 <= a.count_ber <= 0.1):
        print("train_study: --count-ber must lie in 1e-15 .. 0.1", file=sys.stderr)
        return 2
    if not 1 <= a.passes <= 4:
        print("train_study: --passes must be 1 .. 4", file=sys.stderr)
        return 2
    print(f"# {stateye.ESTIMATE}")
    try:
        for pp, cp in a.case:
            study(pp, cp, a.passes, a.rule_ber, not a.no_best, count_ber=a.count_ber, tap_words=a.tap_words,
                  ideal_edges=a.ideal_edges, scan_words=a.scan_words, closure=a.closure)
    except (StudyError, OSError, json.JSONDecodeError) as e:
        print(f"train_study: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
