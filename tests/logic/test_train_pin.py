"""Own test of benches/train_pin.py, the lane's training entry (RTL around the model; model figures).
    python3 tests/logic/test_train_pin.py      prints "N passed, N failed", exits 1 on a failure
Runs it once on model/params_default.json (pin 0 at its own board length, seed 1; about two CPU minutes) and
checks the codes against the model's own figures: h1 within one code and h2 within two (the logic bench's
H2_TOL, for the same reason) of the model's best taps at the training strobe and the search's conditions (no
jitter, the contour where a 16-bit point passes half the time, trims at 0 as in training); every trim code
within one code of the two-sign midpoint of the model's noise-free crossings at the calibration's h1, which the
trace must give as the logic drove it: min(trained h1, 10), CAL_H1's reset value (rtl/regs.sv), with CAL_H1 read
as 10; the final strobe
and VREF inside the model's passing region at the specification's contour (1e-12, 8 ps rms jitter) with the
final codes; h1_sign 1; zero errors over at least 30,000 bits; the trim offset's measured shifts within two codes
of the model's; the final strobe the tallest row of the stretched scan that keeps its margin (pick_half) and the
final VREF the middle of its window at offset 0 (centre_vref); the pin's bit slip the logic's reading there
(CODES.json "slip", the trace's), a second check reading shift 0 after it, and the model's slip at the final strobe (mod 16) the same; the
read alignment: at every code where the model's eye of the bit it samples is open at the VREF
the check ran at, the logic reads the model's slip (PinModel.slip, the model's own answer), with open codes at an
even and an odd slip; aligned and slipped codes both seen (the eye at the default parameters spans both). Then a missing, a garbled and a rejected
parameter file must each fail with no CODES.json left behind (a stale one is removed). Before the run, known
answers for the sequence's arithmetic: the strobe pick (pick_half, its common window open_codes), the shifts (measure_shifts), the smaller magnitude (reduced_mag), the conversion
to offset-0 codes (to_vref, centre_vref) and the margin in rows (rows_half), each with a case that must fail."""
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
import lanecheck  # noqa: E402
from model import frontend  # noqa: E402
from model.pinmodel import PinModel  # noqa: E402

WORK = os.path.join(ROOT, "build", "logic", "test_train_pin")
TRAIN = os.path.join(ROOT, "benches", "train_pin.py")
passed = 0
failed = 0


def check(name, ok, detail=""):
    global passed, failed
    if ok:
        passed += 1
        print(f"ok   {name}")
    else:
        failed += 1
        print(f"FAIL {name}{': ' + detail if detail else ''}")


def raises(fn):
    try:
        fn()
    except train_pin.TrainError:
        return True
    return False


def run(params, out, pin=0, board=None, tag="run"):
    board = 89.0 if board is None else board
    cmd = [sys.executable, TRAIN, "--params", params, "--pin", str(pin), "--board-mm", str(board), "--seed", "1",
           "--work", os.path.join(WORK, tag), "--out", out]
    return subprocess.run(cmd, capture_output=True, text=True)


# the final strobe among the aligned codes (known answers, no simulation): rows [lo, hi, n]
sys.path.insert(0, os.path.join(ROOT, "benches"))
import train_pin  # noqa: E402


# the strobe pick (pick_half), known answers, no simulation: rows [lo, hi, n] in u codes
def flat(lo, hi):
    return [[lo, hi, (hi - lo) // 2 + 1] for _ in range(64)]


rw = flat(40, 80)
for c in range(64):
    if c < 10 or c > 50:
        rw[c] = [63, 0, 0]                  # no window
rw[30] = [30, 100, 36]                      # the tallest, its neighbours open
check("pick_half: the tallest row whose neighbours share a window", train_pin.pick_half(rw, 5) == 30)
rw[12] = [0, 120, 61]                       # taller, but row 9 (within 3 codes) has no window
check("pick_half: a taller row without its margin on one side is not taken", train_pin.pick_half(rw, 3) == 30)
check("pick_half: with a margin of 2 rows it is", train_pin.pick_half(rw, 2) == 12)
rw2 = flat(40, 80)
rw2[30] = [30, 100, 36]
rw2[33] = [90, 110, 11]                     # a neighbour whose window lies above row 30's lower rows' windows
check("pick_half: a neighbour with no common level disqualifies the rows within the margin of it",
      train_pin.pick_half(rw2, 3) not in range(30, 37))
check("pick_half: a run of equal tallest rows gives its middle (rounded down)",
      train_pin.pick_half([[40, 80, 21]] * 20 + [[30, 90, 31]] * 5 + [[40, 80, 21]] * 39, 2) == 22)
check("pick_half: nothing qualifies", train_pin.pick_half([[63, 0, 0]] * 64, 1) is None)
check("pick_half: a margin wider than the range", train_pin.pick_half(flat(0, 127), 32) is None)
# the common window's height (open_min): an eye crossing within the margin that still passes a narrow level
rw3 = flat(40, 80)
rw3[30] = [30, 100, 36]
rw3[33] = [56, 62, 4]                       # a crossing row: open 6 u codes, inside every row's window
check("pick_half: a neighbour sharing 6 u codes passes with open_min 6", train_pin.pick_half(rw3, 3, 6) == 30)
check("pick_half: and disqualifies the rows within the margin of it with open_min 7",
      train_pin.pick_half(rw3, 3, 7) not in range(30, 37))
check("pick_half: open_min 0 is the bare shared level", train_pin.pick_half(rw3, 3, 0) == 30)
# open_codes: 50 mV over 1000 x gain x VDDQ x 0.0045 mV, rounded up; against the model's own VREF step
pd = {"gm_gain": 0.5, "vddq_v": 1.2}        # 2.7 mV a code: 50 / 2.7 = 18.5, so 19
check("open_codes: 50 mV at 2.7 mV a code is 19 u codes", train_pin.open_codes(pd) == 19,
      f"{train_pin.open_codes(pd)}")
check("open_codes: twice the gain, about half (10)", train_pin.open_codes(dict(pd, gm_gain=1.0)) == 10)
with open(os.path.join(ROOT, "model", "params_default.json")) as fh:
    pdef = json.load(fh)
mq0 = PinModel(pdef, 0, 0)
vs0 = float(mq0.eye.y_dc(0) - mq0.eye.y_dc(1))
check("open_codes: the model's VREF step at the slicer input gives the same count",
      train_pin.open_codes(pdef) == -(-50.0 // vs0), f"{train_pin.open_codes(pdef)} against 50 / {vs0:.4f}")
check("open_codes: a gain of 0 fails", raises(lambda: train_pin.open_codes(dict(pd, gm_gain=0.0))))
check("open_codes: no VDDQ fails", raises(lambda: train_pin.open_codes({"gm_gain": 0.5})))

# the shifts (measure_shifts): unstretched rows [lo, hi, n] in VREF codes; the same eye up by 29 and down by 27
base = [[20 + (c % 5), 40 - (c % 3), 10] for c in range(64)]
up = [[r[0] + 29, min(63, r[1] + 29), 10] for r in base]
dn = [[max(0, r[0] - 27), r[1] - 27, 10] for r in base]
check("measure_shifts: 29 up, 27 down", train_pin.measure_shifts(base, up, dn) == (29, 27),
      f"{train_pin.measure_shifts(base, up, dn)}")
down10 = [[r[0] - 10, r[1] - 10, 10] for r in base]
up10 = [[r[0] + 10, r[1] + 10, 10] for r in base]
check("measure_shifts: the offsets' scans the wrong way round fail (shifts not positive)",
      raises(lambda: train_pin.measure_shifts(base, down10, up10)))
clipped = [[0, 63, 64]] * 64
check("measure_shifts: no edge inside the range fails", raises(lambda: train_pin.measure_shifts(clipped, up, dn)))
# the smaller magnitude after a shift over 32 codes (reduced_mag): in proportion, rounded down
check("reduced_mag: 31 at a shift of 38 gives 26 (31 x 32 / 38 = 26.1)", train_pin.reduced_mag(31, 38) == 26)
check("reduced_mag: 26 at a shift of 33 gives 25 (26 x 32 / 33 = 25.2)", train_pin.reduced_mag(26, 33) == 25)
check("reduced_mag: 31 at a shift of 64 gives 15 (15.5), not 16", train_pin.reduced_mag(31, 64) == 15)
check("reduced_mag: a shift within 32 fails", raises(lambda: train_pin.reduced_mag(31, 32)))
check("reduced_mag: no magnitude left fails", raises(lambda: train_pin.reduced_mag(1, 40)))
# the conversion back to offset-0 codes and the window's middle
check("to_vref: lower half u - S1, upper half u - 64 + S0",
      train_pin.to_vref(10, 29, 27) == -19 and train_pin.to_vref(70, 29, 27) == 33)
check("centre_vref: the middle at offset 0 (u 9 .. 118 with S1 29, S0 27: -20 .. 81, middle 30)",
      train_pin.centre_vref([9, 118, 55], 29, 27) == 30)
check("centre_vref: clipped to 0..63", train_pin.centre_vref([100, 127, 14], 10, 30) == 63)
# the margin in rows: 8 ps jitter, 1e-12 (Q 7.03), steps of 15 ps with one of 20 ps:
# 7.03 x 8 + 2 x 20 + (7.03 - 1.72) x 8 = 96.3 + 42.5 = 138.7 ps over the mean step
tbl = [100.0 + 15.0 * c for c in range(64)]
tbl = tbl[:40] + [t + 5.0 for t in tbl[40:]]
half, m_ps, x_ps = train_pin.rows_half(tbl, 1e-12)
mean = (tbl[-1] - tbl[0]) / 63
check("rows_half: (7 sigma + two largest steps + the contour's part) over the mean step, rounded up",
      abs(m_ps - (7.034 * 8 + 40)) < 0.2 and abs(x_ps - (7.034 - 1.72) * 8) < 0.2
      and half == -(-(m_ps + x_ps) // mean), f"{half} {m_ps:.2f} {x_ps:.2f}")
check("rows_half: a table not increasing fails", raises(lambda: train_pin.rows_half(list(reversed(tbl)), 1e-12)))
check("rows_half: a table of 63 codes fails", raises(lambda: train_pin.rows_half(tbl[:63], 1e-12)))
check("code ranges", train_pin.code_ranges([0, 1, 2, 5, 7, 8]) == "0-2, 5, 7-8")

os.makedirs(WORK, exist_ok=True)
default = os.path.join(ROOT, "model", "params_default.json")
params = frontend.load(default)
board = params["pin_board_mm"][0]
out = os.path.join(WORK, "codes.json")
r = run(default, out, 0, board, "good")
print(r.stdout.strip())
check("train_pin on params_default.json exits 0", r.returncode == 0, r.stderr.strip()[-600:])
check("it printed no line with '='", all("=" not in l for l in r.stdout.splitlines()))
codes = json.load(open(out)) if os.path.isfile(out) else None
check("it wrote CODES.json", codes is not None)
if codes is not None:
    keys = {"pin", "board_mm", "h1", "h2", "h1_sign", "trim_sign", "trim_mag", "vref", "strobe", "model_errors",
            "model_bits", "trace"}
    check("CODES.json has every key", keys <= set(codes), f"missing {keys - set(codes)}")
    check("pin and board as asked", codes["pin"] == 0 and abs(codes["board_mm"] - board) < 1e-9)
    check("zero errors over at least 30,000 bits", codes["model_errors"] == 0 and codes["model_bits"] >= 30000,
          f"{codes['model_errors']} in {codes['model_bits']}")
    check("h1_sign 1 at the end", codes["h1_sign"] == 1)
    tr = {t["step"]: t for t in codes["trace"]}
    check("the trace holds the eight steps",
          set(tr) == {"scan_taps0", "shifts", "scan_taps0_stretched", "taps", "offset_cal", "scan_trained",
                      "read_align", "prbs"}, f"{sorted(tr)}")
    ra = tr.get("read_align", {"shift": [None] * 64, "vref": [None] * 64, "aligned": []})
    st2 = tr.get("scan_trained", {})
    rows2 = st2.get("rows", [[63, 0, 0]] * 64)
    half = tr.get("scan_taps0_stretched", {}).get("half", -1)
    open_min = tr.get("scan_taps0_stretched", {}).get("open_min", -1)
    check("the trace's common window is open_codes of the parameter set",
          open_min == train_pin.open_codes(params), f"{open_min}")
    check("the final strobe is the tallest row of the stretched scan with the margin (pick_half)",
          codes["strobe"] == train_pin.pick_half(rows2, half, open_min) and ra.get("final_strobe") == codes["strobe"],
          f"strobe {codes['strobe']}, trace {ra.get('final_strobe')}")
    sh = tr.get("shifts", {})
    # the model's shifts at the magnitude used: the trim's change over a VREF code's step, rounded
    mq = PinModel(params, 0, 0)
    vstep = float(mq.eye.y_dc(0) - mq.eye.y_dc(1))
    want1 = frontend.trim_shift_mv(params, 0, sh.get("mag", 31)) / vstep
    want0 = frontend.trim_shift_mv(params, 1, sh.get("mag", 31)) / vstep
    check("the measured shifts within two codes of the model's (trim change over VREF step)",
          abs(sh.get("s1", -99) - want1) <= 2 and abs(sh.get("s0", -99) - want0) <= 2,
          f"measured {sh.get('s1')}, {sh.get('s0')}; model {want1:.2f}, {want0:.2f}")
    check("the final VREF the middle of the final row's window at offset 0",
          codes["vref"] == train_pin.centre_vref(rows2[codes["strobe"]], sh.get("s1", 0), sh.get("s0", 0)))
    check("the pin's slip is the logic's reading at the final strobe, and reads aligned after it",
          codes.get("slip") == ra.get("slip") == ra.get("final_shift") and ra.get("after_slip_shift") == 0
          and ra["shift"][codes["strobe"]] == codes.get("slip"),
          f"slip {codes.get('slip')}, trace {ra.get('slip')}, {ra.get('final_shift')}, after "
          f"{ra.get('after_slip_shift')}, sweep {ra['shift'][codes['strobe']]}")
    qf = PinModel(params, 0, 0)
    check("the pin's slip is the model's slip at the final strobe (mod 16)",
          codes.get("slip") == qf.slip(codes["strobe"]) % 16, f"slip {codes.get('slip')}, model "
          f"{qf.slip(codes['strobe'])}")
    # the model's answer where its own eye is open: at the trained codes, the row's VREF (the window's middle, as
    # the check ran), the scan's conditions, the eye of the bit the model samples (PinModel.slip) open; there the
    # logic must read that slip. Where that eye is closed and the row still has a window, the window is the next
    # (or previous) bit's eye, which the DFE opens: the logic's reading there is its own, listed, not checked.
    qa = PinModel(dict(params, jitter_ps_rms=0.0, ber=1.0 - 0.5 ** (1.0 / 16.0)), 0, 0)
    wrong, other, n_open = [], [], {0: 0, 1: 0}
    for sc, k in enumerate(ra["shift"]):
        if k is None:
            continue
        v = ra["vref"][sc]
        qa.set_codes(vref=v, strobe=sc, h1=codes["h1"], h2=codes["h2"], trim_sign=codes["trim_sign"],
                     trim_mag=codes["trim_mag"], fsel=0, fval=0, cal_en=0)
        if qa.margin_column()[v] > 0.0:
            n_open[qa.slip() % 2] += 1
            if k != qa.slip():
                wrong.append((sc, k, qa.slip()))
        else:
            other.append((sc, k, qa.slip()))
    print(f"# read alignment: codes where the model's own eye is closed at the checked VREF (code, logic's shift, "
          f"model's slip; -1 no match): {other}")
    check("every code where the model's eye is open reads the model's slip", not wrong,
          f"(code, logic, model): {wrong[:8]}")
    check("open codes at an even and at an odd slip were checked", n_open[0] >= 4 and n_open[1] >= 4, f"{n_open}")
    check("the logic read both aligned and slipped codes", bool(ra["aligned"]) and any(
        k is not None and k > 0 for k in ra["shift"]), f"{ra['shift']}")
    check("the aligned list is the codes read at shift 0",
          ra["aligned"] == [sc for sc, k in enumerate(ra["shift"]) if k == 0])
    s_t = tr["taps"]["strobe"]
    base = dict(vref=31, h1=0, h2=0, trim_sign=[0] * 4, trim_mag=[0] * 4, fsel=0, fval=0, cal_en=0)
    q = PinModel(dict(params, jitter_ps_rms=0.0, ber=1.0 - 0.5 ** (1.0 / 16.0)), 0, 0)
    q.set_codes(strobe=s_t, **base)
    b1, b2 = q.best_taps()
    print(f"# model best taps at strobe {s_t} (search conditions, trims 0): h1 {b1}, h2 {b2}; trained {codes['h1']}, "
          f"{codes['h2']}")
    check("h1 within one code of the model's best", abs(codes["h1"] - b1) <= 1, f"{codes['h1']} against {b1}")
    check("h2 within two codes of the model's best", abs(codes["h2"] - b2) <= 2, f"{codes['h2']} against {b2}")
    m = PinModel(params, 0, 0)
    steps = lanecheck.trim_steps_mv(params)
    # the logic calibrates with h1 at min(trained, CAL_H1), CAL_H1 at its reset value 10 (rtl/regs.sv)
    h1c = min(codes["h1"], 10)
    check("the trace reads CAL_H1 at its reset value 10", tr["offset_cal"].get("cal_h1_reg") == 10,
          f"{tr['offset_cal'].get('cal_h1_reg')}")
    check("the trace gives the h1 driven in calibration as min(trained, 10)", tr["offset_cal"].get("h1_cal") == h1c,
          f"{tr['offset_cal'].get('h1_cal')} against {h1c}")
    for k in range(4):
        want = lanecheck.two_sign_code(m.offset_mv(k), m.tap_mv(k, h1c, 1), m.tap_mv(k, h1c, 0), steps)
        got = lanecheck.signed_code(codes["trim_sign"][k], codes["trim_mag"][k])
        check(f"slicer {k}: trim code {got:+d} within one code of the two-sign midpoint {want}",
              want is not None and abs(got - want) <= 1)
    m.set_codes(vref=codes["vref"], strobe=codes["strobe"], h1=codes["h1"], h2=codes["h2"],
                trim_sign=codes["trim_sign"], trim_mag=codes["trim_mag"], fsel=0, fval=0, cal_en=0)
    col = m.margin_column()
    print(f"# model margin at the final point (VREF {codes['vref']}, strobe {codes['strobe']}): "
          f"{col[codes['vref']]:.1f} mV at 1e-12 with 8 ps rms jitter")
    check("the final strobe and VREF inside the model's passing region", col[codes["vref"]] > 0.0)

# failures: no CODES.json, a stale one removed
bad_out = os.path.join(WORK, "bad_codes.json")
for name, text in (("missing", None), ("garbled", "{ this is not json"),
                   ("rejected", json.dumps(dict(json.load(open(default)), h1_bits="six"))),
                   ("trim_bits 4", json.dumps(dict(json.load(open(default)), trim_bits=4)))):
    path = os.path.join(WORK, f"params_{name.replace(' ', '_')}.json")
    if os.path.exists(path):
        os.remove(path)
    if text is not None:
        with open(path, "w") as fh:
            fh.write(text)
    with open(bad_out, "w") as fh:
        fh.write("{}")
    r = run(path, bad_out, 0, 90.0, "bad")
    check(f"a {name} parameter file fails, no CODES.json", r.returncode != 0 and not os.path.exists(bad_out),
          f"exit {r.returncode}")
r = run(default, bad_out, 8, 90.0, "bad")
check("pin 8 fails, no CODES.json", r.returncode != 0 and not os.path.exists(bad_out))

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
