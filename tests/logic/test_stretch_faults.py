"""test_stretch_faults.py: the stretched axis's planted bugs (tests/faults/stretch_*.patch), each applied to a copy
of the project's logic (rtl/, benches/, model/, channel/, tests/logic/ under build/logic/stretch_faults/NAME) and the logic
bench's stretch case run on that copy alone (LOGIC_BENCH_ONLY=stretch, tests/logic/run_cocotb.py; about three
CPU minutes a bug, the three side by side, one simulator thread each):
  stretch_s_lo_flipped    tap_train's S_LO flipped: its sweep's halves of u swapped
  stretch_scan_odd_u      the stretched scan driving the odd u while its record reads the even ones
  stretch_register_trims  rx_byte driving the registers' trims instead of {trim_s, STRETCH} in a stretched run
Each must make the case fail, and fail the checks listed for it below (checks that pass on the product, which the
logic bench's own run of the case shows): a copy that does not build, crashes, writes no result for the case, or
fails only other checks is a failure of this test, never a catch. The patches' first line must say that it is a
deliberate test bug; a patch that does not apply fails. The test's own pieces have known answers first (a patch
without that line, one that does not apply, a results file without the case).
    python3 tests/logic/test_stretch_faults.py      prints "N passed, N failed", exits 1 on a failure"""
import json
import os
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
WORK = os.path.join(ROOT, "build", "logic", "stretch_faults")
# what the copy holds: everything run_cocotb.py and the bench read
PARTS = ["rtl", "benches", "model", "channel", os.path.join("tests", "logic")]

# each planted bug and the checks (the start of their notes in the case's results) that must fail on it
FAULTS = [
    ("stretch_s_lo_flipped", ["the training's first code sweeps u = 0 .. 127 in order"]),
    ("stretch_scan_odd_u", ["the stretched scan's points did not reach the model as u = 0, 2, .., 126"]),
    # (the training's checks fail on it too, but the results keep a case's first 40 notes, and the scan's fill them)
    ("stretch_register_trims", ["the trims at magnitude 31 in"]),
]

passed = 0
failed = 0


def check(name, ok, detail=""):
    global passed, failed
    passed += bool(ok)
    failed += not ok
    print(f"{'ok  ' if ok else 'FAIL'} {name}" + ("" if ok else f": {detail}"))


def patch_header_ok(path):
    """True when the patch's first line says it is a deliberate test bug; an error when it cannot be read."""
    with open(path) as fh:
        first = fh.readline()
    return first.startswith("Deliberate test bug")


def make_copy(name, patch):
    """A copy of PARTS under WORK/NAME with PATCH applied (patch -p1); its folder. An error when the patch is not
    a deliberate test bug by its first line or does not apply."""
    if not patch_header_ok(patch):
        raise ValueError(f"{os.path.relpath(patch, ROOT)}: its first line does not say it is a deliberate test bug")
    dst = os.path.join(WORK, name)
    shutil.rmtree(dst, ignore_errors=True)
    for part in PARTS:
        shutil.copytree(os.path.join(ROOT, part), os.path.join(dst, part),
                        ignore=shutil.ignore_patterns("__pycache__", "*.vvp"))
    with open(patch) as fh:
        r = subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=dst, stdin=fh, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{os.path.basename(patch)} does not apply: {(r.stdout + r.stderr).strip()[:300]}")
    return dst


def case_result(results, case):
    """The line of CASE in a cases.jsonl of the bench; an error when there is none or it says not run."""
    with open(results) as fh:
        lines = [json.loads(x) for x in fh if x.strip()]
    got = [x for x in lines if x.get("case") == case]
    if len(got) != 1:
        raise ValueError(f"{len(got)} results of case {case} in {results}")
    if "not_run" in got[0]:
        raise ValueError(f"case {case} was not run: {got[0]['not_run']}")
    return got[0]


def start_stretch(copy):
    """The stretch case started on COPY (one process, one thread): the process; the copies run side by side."""
    out = os.path.join(copy, "out")
    env = dict(os.environ, LOGIC_BENCH_ONLY="stretch", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    env.pop("LOGIC_BENCH_STANDIN", None)
    return subprocess.Popen([sys.executable, os.path.join(copy, "tests", "logic", "run_cocotb.py"), out], env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish_stretch(copy, proc):
    """The stretch case's line of results on COPY once PROC ends. An error when the bench did not run to its end."""
    text, _ = proc.communicate()
    if proc.returncode:
        raise RuntimeError(f"the bench did not run to its end (exit {proc.returncode}): {text.strip()[-400:]}")
    return case_result(os.path.join(copy, "out", "cases.jsonl"), "stretch")


def missed(notes, wanted):
    """The entries of WANTED that start none of NOTES."""
    return [w for w in wanted if not any(n.startswith(w) for n in notes)]


# ---- known answers of the pieces ------------------------------------------------------------------------------
with tempfile.TemporaryDirectory() as d:
    p = os.path.join(d, "x.patch")
    with open(p, "w") as fh:
        fh.write("A fix, not a bug.\n--- a/rtl/x.sv\n+++ b/rtl/x.sv\n")
    try:
        make_copy("known_no_header", p)
        check("a patch whose first line is not a deliberate test bug fails", False, "no error")
    except ValueError:
        check("a patch whose first line is not a deliberate test bug fails", True)
    with open(p, "w") as fh:
        fh.write("Deliberate test bug, a known answer.\n\n--- a/rtl/regs.sv\n+++ b/rtl/regs.sv\n@@ -1,1 +1,1 @@\n"
                 "-no such line in the file\n+another\n")
    try:
        make_copy("known_no_apply", p)
        check("a patch that does not apply fails", False, "no error")
    except RuntimeError:
        check("a patch that does not apply fails", True)
    r = os.path.join(d, "cases.jsonl")
    with open(r, "w") as fh:
        fh.write('{"case": "scan", "checks": 3, "failed": 0, "notes": [], "figures": {}}\n')
    try:
        case_result(r, "stretch")
        check("results without the stretch case fail", False, "no error")
    except ValueError:
        check("results without the stretch case fail", True)
    with open(r, "a") as fh:
        fh.write('{"case": "stretch", "not_run": "case scan failed"}\n')
    try:
        case_result(r, "stretch")
        check("a stretch case not run fails", False, "no error")
    except ValueError:
        check("a stretch case not run fails", True)
check("missed: a wanted check found at the start of a note", missed(["abc: 3", "de"], ["abc"]) == [])
check("missed: a wanted check only inside a note is missed", missed(["x abc"], ["abc"]) == ["abc"])
shutil.rmtree(os.path.join(WORK, "known_no_header"), ignore_errors=True)
shutil.rmtree(os.path.join(WORK, "known_no_apply"), ignore_errors=True)

# ---- the planted bugs ----------------------------------------------------------------------------------------
running = {}
for name, wanted in FAULTS:
    patch = os.path.join(ROOT, "tests", "faults", name + ".patch")
    try:
        copy = make_copy(name, patch)
        running[name] = (copy, start_stretch(copy))
    except (OSError, ValueError, RuntimeError) as e:
        check(f"{name}: the stretch case runs on the patched copy", False, str(e))
for name, wanted in FAULTS:
    if name not in running:
        continue
    try:
        res = finish_stretch(*running[name])
    except (OSError, ValueError, RuntimeError) as e:
        check(f"{name}: the stretch case runs on the patched copy", False, str(e))
        continue
    notes = res["notes"]
    check(f"{name}: the stretch case fails ({res['failed']} of {res['checks']} checks)", res["failed"] > 0,
          "no check failed")
    lost = missed(notes, wanted)
    check(f"{name}: the checks that must catch it failed ({'; '.join(wanted)})", not lost,
          f"not among the failures: {lost}; failures: {notes[:6]}")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
