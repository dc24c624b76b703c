"""test_margin_maps.py: known answers of the level maps (model/margin.py level_map, byte_level_maps,
vertical_margin) and of scripts/plot_margin.py, the margin maps over VREF-equivalent codes -32..95.

    python3 tests/test_margin_maps.py [PARAMS.json STROBE ...]

prints "N passed, N failed" and exits 1 on a failure. With no arguments the checks on parameter sets run on
model/params_default.json at strobe 29 (a code inside its eye); given pairs of a parameter file and the strobe
code training found on it, they run on each (e.g. the model bench's params.json at each corner with the strobe of
the codes benches/train_pin.py wrote there). A given file that is missing fails. About 30 CPU seconds a set.

Known answers:
  - a stated pulse (c0 = 200 mV, nothing else; 1 mV rms noise, no jitter) with Y_dc(31) = -100 mV: the
    point passes where 7.034 < 100 + (code - 31) x 2.738 < 200 - 7.034 (Gaussian noise alone closes each
    side by Q^-1(1e-12) sigma; a VREF code moves the level by 1000 G VDDQ 0.0045 = 2.738 mV), i.e. codes
    31 - 33.95 .. 31 + 33.95: levels -2..64, both edges outside the DAC's 0..63 and inside -32..95; the
    opening between the zero crossings 200 - 2 x 7.034 = 185.93 mV. The same eye with V_low 9 codes higher
    passes 7..73 (a swapped sign of the level's step would give -11..55). Over 0..63 alone the column
    passes every code (no edge inside: no opening).
  - on codes 0..63 the level map is Eye.margin_map's, point for point (the stated eye and each parameter set,
    every pin: byte_level_maps' rows 32..95 against byte_maps; the byte's common window likewise);
  - at each parameter set the column through each pin's and the byte's best point fails below and above
    (both edges inside -32..95), and pin 3's opening matches `python3 -m model.stateye` (stateye_height_mv:
    the height at the best phase, the worse slicer pair) at the same taps and strobe within 3 mV, the byte's
    opening no more than any pin's;
  - garbled codes, maps and parameters and a missing parameter file fail, in the functions and on the
    command lines (scripts/plot_margin.py, python3 -m model.margin).
"""
import copy
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import frontend, margin, stateye  # noqa: E402
from model.checks import check, done, fails, near, scratch  # noqa: E402

TMP = scratch("test_margin_maps_")
BASE = frontend.load()
Q12 = 7.034  # Q^-1(1e-12)
ENV = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1", MPLBACKEND="Agg")


def sets_from_args(argv):
    """[(path, strobe)] from pairs of arguments; the default set when none are given."""
    if not argv:
        return [(frontend.DEFAULT, 29)]
    if len(argv) % 2:
        sys.exit("test_margin_maps: give pairs of PARAMS.json STROBE")
    return [(argv[i], int(argv[i + 1])) for i in range(0, len(argv), 2)]


# ---- a stated eye: c0 = 200 mV alone ----------------------------------------------------------------------
TC = 1500.0


def stated_eye(centre_code=31):
    """An eye of one 200 mV cursor (flat +-50 ps about TC, half height at TC +- 100 ps), 1 mV rms noise, no
    jitter, the level's zeros at Y_dc = -100 mV at VREF code CENTRE_CODE; strobe code s at s x 10 ps."""
    p = copy.deepcopy(BASE)
    p.update(jitter_ps_rms=0.0, noise_mv_rms=1.0, slicer_offset_mv=[0.0] * 4, strobe_t0_ps=0.0, strobe_step_ps=10.0)
    t = np.arange(0, 8000.0, 1.0)
    v = 200.0 * np.clip((150 - np.abs(t - TC)) / 100, 0, 1)
    vref = p["vddq_v"] * (0.600 + 0.0045 * centre_code)
    return stateye.Eye(p, pulse=(t * 1e-12, v), pad_low_v=vref - 0.1 / p["gm_gain"])


e31 = stated_eye(31)
STEP = 1000 * BASE["gm_gain"] * BASE["vddq_v"] * 0.0045
near("the level's step a code: 1000 G VDDQ 0.0045", lambda: margin.step_mv(e31), STEP, 1e-9)
near("... 2.738 mV at the default parameters", lambda: margin.step_mv(e31), 2.738, 0.001)
z4 = [0] * 4
lm = margin.level_map(e31, 0, 0, z4, z4)
check("the level map over -32..95 is 128 x 64", lambda: lm.shape, (128, 64))
check("the stated eye: the level map's codes 0..63 are margin_map's, point for point",
      lambda: bool(np.array_equal(lm[32:96], e31.margin_map(0, 0, z4, z4))), True)
near("the stated eye: margin at code 31, strobe 0: 100 - 7.03", lambda: lm[31 + 32, 0], 100 - Q12, 0.05)
near("the stated eye: margin at code -10 (below the DAC): the lower side, 100 - 41 x 2.738 - 7.03",
     lambda: lm[-10 + 32, 0], 100 - 41 * STEP - Q12, 0.05)
vm = margin.vertical_margin(lm, margin.LEVEL_CODES, STEP)
check("the stated eye: best point at strobe 0, level 31", lambda: (vm["strobe"], vm["best_code"]), (0, 31))
check("the stated eye: passing levels -2..64", lambda: (vm["lo_code"], vm["hi_code"]), (-2, 64))
check("the stated eye: failing levels below and above inside -32..95", lambda: (vm["below"], vm["above"]), (True, True))
near("the stated eye: opening 200 - 2 x 7.034 = 185.93 mV", lambda: vm["opening_mv"], 200 - 2 * Q12, 0.2)
near("the stated eye: the lowest passing level -2 x 2.738 mV from code 0's", lambda: vm["lo_mv"], -2 * STEP, 1e-9)
near("the stated eye: the highest passing level 64 x 2.738 mV from code 0's", lambda: vm["hi_mv"], 64 * STEP, 1e-9)
e40 = stated_eye(40)
vm40 = margin.vertical_margin(margin.level_map(e40, 0, 0, z4, z4), margin.LEVEL_CODES, STEP)
check("the stated eye centred at code 40: passing levels 7..73", lambda: (vm40["lo_code"], vm40["hi_code"]), (7, 73))
dac = margin.vertical_margin(e31.margin_map(0, 0, z4, z4), np.arange(64), STEP)
check("over 0..63 alone the column passes every code, no edge inside",
      lambda: (dac["lo_code"], dac["hi_code"], dac["below"], dac["above"], dac["opening_mv"]), (0, 63, False, False, None))
check("no passing point: None", lambda: margin.vertical_margin(-np.ones((128, 64)), margin.LEVEL_CODES, STEP), None)
check("window summary over levels names the codes from -32", lambda: "VREF-equivalent codes -2..64" in
      margin.window_summary(lm > 0, lm, -32), True)

# ---- garbled inputs -----------------------------------------------------------------------------------------
fails("level codes with a gap fail", lambda: margin.level_map(e31, 0, 0, z4, z4, codes=[0, 1, 3]), "consecutive")
fails("falling level codes fail", lambda: margin.level_map(e31, 0, 0, z4, z4, codes=[3, 2, 1]), "consecutive")
fails("fractional level codes fail", lambda: margin.level_map(e31, 0, 0, z4, z4, codes=[0.0, 1.0]), "integers")
fails("an empty code axis fails", lambda: margin.level_map(e31, 0, 0, z4, z4, codes=[]), "integers")
bad = lm.copy()
bad[5, 5] = np.nan
fails("a map holding NaN fails", lambda: margin.vertical_margin(bad, margin.LEVEL_CODES, STEP), "finite")
fails("a map of the wrong height fails", lambda: margin.vertical_margin(lm[:64], margin.LEVEL_CODES, STEP), "128 finite")
pbad = copy.deepcopy(BASE)
pbad["gm_gain"] = "0.5"
fails("garbled parameters fail in byte_level_maps", lambda: margin.byte_level_maps(pbad, 29), "gm_gain")
pmiss = copy.deepcopy(BASE)
del pmiss["pin_board_mm"]
fails("parameters without pin_board_mm fail", lambda: margin.byte_level_maps(pmiss, 29), "pin_board_mm")


def run(args):
    return subprocess.run([sys.executable] + args, cwd=ROOT, capture_output=True, text=True, env=ENV)


missing = os.path.join(TMP, "no_such_params.json")
garbled = os.path.join(TMP, "garbled.json")
with open(garbled, "w") as f:
    f.write("{ not json")
png = os.path.join(TMP, "m.png")
for name, path, pat in (("missing", missing, "cannot read"), ("garbled", garbled, "not json")):
    r = run(["scripts/plot_margin.py", "--params", path, "--strobe", "29", "--title", "t", "--out", png])
    check(f"plot_margin: a {name} params file fails with no PNG", lambda: (r.returncode != 0, pat in r.stderr.lower(),
                                                                            os.path.exists(png)), (True, True, False))
    r = run(["-m", "model.margin", "--params", path])
    check(f"model.margin: a {name} params file exits 2", lambda: (r.returncode, pat in r.stderr.lower()), (2, True))
r = run(["scripts/plot_margin.py", "--params", frontend.DEFAULT, "--strobe", "64", "--title", "t", "--out", png])
check("plot_margin: strobe 64 fails", lambda: (r.returncode != 0, "0..63" in r.stderr), (True, True))


# ---- the parameter sets -----------------------------------------------------------------------------------
def stateye_height(path, board_mm, h1, h2, strobe):
    r = run(["-m", "model.stateye", "--params", path, "--board-mm", repr(board_mm), "--h1", str(h1), "--h2", str(h2),
             "--strobe", str(strobe)])
    m = re.search(r"^stateye_height_mv = (\S+)$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        raise RuntimeError(f"model.stateye exit {r.returncode}: {r.stderr[-300:]}")
    return float(m.group(1))


for path, strobe in sets_from_args(sys.argv[1:]):
    tag = os.path.relpath(path, ROOT) if os.path.isabs(path) else path
    try:
        params = frontend.load(path)
    except frontend.ParamError as e:
        check(f"{tag}: the parameter file loads", lambda: str(e), "")
        continue
    tag = f"{tag} ({params.get('corner', '?')}), strobe {strobe}"
    old_pins, old_common = margin.byte_maps(params, strobe)
    pins, common, codes = margin.byte_level_maps(params, strobe)
    check(f"{tag}: codes -32..95", lambda: (int(codes[0]), int(codes[-1]), codes.size), (-32, 95, 128))
    check(f"{tag}: the same taps and trims as byte_maps", lambda: [(p["taps"], p["trims"]) for p in pins],
          [(p["taps"], p["trims"]) for p in old_pins])
    check(f"{tag}: every pin's map on 0..63 is byte_maps', point for point",
          lambda: [bool(np.array_equal(p["map"][32:96], q["map"])) for p, q in zip(pins, old_pins)], [True] * 8)
    check(f"{tag}: the common window on 0..63 is byte_maps'", lambda: bool(np.array_equal(common[32:96], old_common)),
          True)
    vms = [margin.vertical_margin(p["map"], codes, p["step_mv"]) for p in pins]
    worst = np.min([p["map"] for p in pins], axis=0)
    vb = margin.vertical_margin(worst, codes, pins[0]["step_mv"], common)
    check(f"{tag}: each pin's column at its best point fails below and above inside -32..95",
          lambda: [(v["below"], v["above"]) for v in vms], [(True, True)] * 8)
    check(f"{tag}: the byte's column at its best point fails below and above inside -32..95",
          lambda: (vb["below"], vb["above"]), (True, True))
    check(f"{tag}: the byte's opening no more than any pin's",
          lambda: vb["opening_mv"] <= min(v["opening_mv"] for v in vms) + 1e-9, True)
    p3, v3 = pins[3], vms[3]
    h = stateye_height(path, p3["board_mm"], p3["taps"][0], p3["taps"][1], strobe)
    near(f"{tag}: pin 3's opening {v3['opening_mv']:.1f} mV at strobe {v3['strobe']} against model.stateye's height",
         lambda: v3["opening_mv"], h, 3.0)
    print(f"# {tag}: pin 3 opening {v3['opening_mv']:.2f} mV, model.stateye height {h:.2f} mV; byte levels "
          f"{vb['lo_code']}..{vb['hi_code']}, opening {vb['opening_mv']:.2f} mV (model estimates)")

done()
