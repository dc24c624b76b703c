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
final codes; h1_sign 1; zero errors over at least 30,000 bits; the final strobe at the eye's centre among all codes
with a window (best_aligned_row over them), the pin's bit slip the logic's reading there (CODES.json "slip", the
trace's), a second check reading shift 0 after it, and the model's slip at the final strobe (mod 16) the same; the
read alignment: at every code where the model's eye of the bit it samples is open at the VREF
the check ran at, the logic reads the model's slip (PinModel.slip, the model's own answer), with open codes at an
even and an odd slip; aligned and slipped codes both seen (the eye at the default parameters spans both). Then a missing, a garbled and a rejected
parameter file must each fail with no CODES.json left behind (a stale one is removed)."""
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


def run(params, out, pin=0, board=None, tag="run"):
    board = 89.0 if board is None else board
    cmd = [sys.executable, TRAIN, "--params", params, "--pin", str(pin), "--board-mm", str(board), "--seed", "1",
           "--work", os.path.join(WORK, tag), "--out", out]
    return subprocess.run(cmd, capture_output=True, text=True)


# the final strobe among the aligned codes (known answers, no simulation): rows [lo, hi, n]
sys.path.insert(0, os.path.join(ROOT, "benches"))
import train_pin  # noqa: E402


def rows_of(inside):
    return [[0, 63, 64] if c in inside else [20, 30, 3] for c in range(64)]


# the eye over codes 0..13, 18..45 and 50..63 (crossings at 14..17 and 46..49)
eye = set(range(0, 14)) | set(range(18, 46)) | set(range(50, 64))
rw = rows_of(eye)
# aligned 0..15 and 48..63: code 0 lies 14 from the crossing, 63 lies 14 from 49: the lower wins the tie
check("best aligned row: farthest from the crossings, range ends inside (tie: lower code)",
      train_pin.best_aligned_row(rw, list(range(0, 16)) + list(range(48, 64))) == 0)
# aligned 16..47: the middle of the eye 18..45 (31 or 32: 31 lies 14 from 17 and 15 from 46)
check("best aligned row: the middle of a whole eye",
      train_pin.best_aligned_row(rw, list(range(16, 48))) == 31)
# a row at half the longest window counts as inside; one below half does not
rw2 = rows_of(eye)
rw2[31] = [0, 31, 32]      # 32 of 64: inside
rw2[20] = [0, 30, 31]      # 31 of 64: outside
check("best aligned row: a window of half the longest is inside, below half outside",
      train_pin.best_aligned_row(rw2, list(range(16, 48))) == 33)
# every code a candidate: 0 and 63 (each 14 from a crossing, the range end beyond) tie with 31 (14 from 17),
# but 31's eye is seen whole: 31 wins
check("best aligned row: a whole eye's centre before a code at a range end",
      train_pin.best_aligned_row(rw, sorted(eye)) == 31)
# no candidate with a crossing on both sides: the range ends count as inside (63 lies 14 from 49, 2 lies 12 from 14)
check("best aligned row: no whole eye among the candidates, the range end counts",
      train_pin.best_aligned_row(rw, [2, 63]) == 63 and train_pin.best_aligned_row(rw, [63, 2]) == 63)
check("best aligned row: no aligned row inside the eye", train_pin.best_aligned_row(rw, [14, 15, 16, 17]) is None)
check("best aligned row: nothing passes", train_pin.best_aligned_row([[63, 0, 0]] * 64, list(range(64))) is None)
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
    check("the trace holds the six steps",
          set(tr) == {"scan_taps0", "taps", "offset_cal", "scan_trained", "read_align", "prbs"})
    ra = tr.get("read_align", {"shift": [None] * 64, "aligned": []})
    rows2 = tr.get("scan_trained", {}).get("rows", [[63, 0, 0]] * 64)
    windowed = [sc for sc in range(64) if rows2[sc][2] > 0]
    check("the final strobe is the eye's centre among all codes with a window",
          codes["strobe"] == train_pin.best_aligned_row(rows2, windowed) and ra.get("final_strobe") == codes["strobe"],
          f"strobe {codes['strobe']}, trace {ra.get('final_strobe')}")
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
        v = (rows2[sc][0] + rows2[sc][1]) // 2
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
