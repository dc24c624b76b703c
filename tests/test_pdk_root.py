"""test_pdk_root.py: every tool of the project that needs the kit finds it through $PDK_ROOT alone, with no
built-in default: where $PDK_ROOT is missing or empty it stops with an error that names it.
    python3 tests/test_pdk_root.py
Known answers:
  - model/make_channel_ref.py prepare(): $PDK_ROOT unset or empty raises an error naming $PDK_ROOT and
    writes no .spiceinit; with $PDK_ROOT set it copies the kit's .spiceinit and adds one thread;
  - scripts/layout_png.py: $PDK_ROOT unset exits non-zero naming it, with no PNG written;
  - scripts/ngspice.tcl ngs::prepare: $PDK_ROOT unset is an error naming it, with no .spiceinit written;
  - no file of scripts/, model/, benches/, tests/ gives $PDK_ROOT a default (a shell ${PDK_ROOT:-...}, a
    Python get("PDK_ROOT", ...) or getenv("PDK_ROOT", ...)); .ci/run sets it for CI on purpose.
No simulation is run.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import make_channel_ref  # noqa: E402
from model.checks import check, done, fails, scratch  # noqa: E402

TMP = scratch("test_pdk_root_")
KIT = os.environ.get("PDK_ROOT", "")
NO_ROOT = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}


def prepare_with(value, rundir):
    """make_channel_ref.prepare(rundir) with $PDK_ROOT set to VALUE (None: unset), the environment restored;
    returns the run's PDK (not the whole environment, which a failed check would print)."""
    keep = os.environ.get("PDK_ROOT")
    if value is None:
        os.environ.pop("PDK_ROOT", None)
    else:
        os.environ["PDK_ROOT"] = value
    try:
        return make_channel_ref.prepare(rundir)["PDK"]
    finally:
        if keep is None:
            os.environ.pop("PDK_ROOT", None)
        else:
            os.environ["PDK_ROOT"] = keep


# ---- model/make_channel_ref.py ----------------------------------------------------------------------------
r1 = os.path.join(TMP, "ref_unset")
fails("make_channel_ref: $PDK_ROOT unset fails, naming it", lambda: prepare_with(None, r1), "$PDK_ROOT is not set")
check("make_channel_ref: and writes no .spiceinit", lambda: os.path.exists(os.path.join(r1, ".spiceinit")), False)
fails("make_channel_ref: $PDK_ROOT empty fails, naming it", lambda: prepare_with("", os.path.join(TMP, "ref_empty")),
      "$PDK_ROOT is not set")
fails("make_channel_ref: a $PDK_ROOT without the kit fails at the kit's file", lambda: prepare_with(
    os.path.join(TMP, "nokit"), os.path.join(TMP, "ref_nokit")), "no kit .spiceinit")
r2 = os.path.join(TMP, "ref_kit")
check("make_channel_ref: the kit's $PDK_ROOT (this machine's) is set for the test", lambda: bool(KIT), True)
check("make_channel_ref: with the kit's $PDK_ROOT, the kit's .spiceinit and one thread", lambda: (
    prepare_with(KIT, r2), open(os.path.join(r2, ".spiceinit")).read().rstrip().endswith("set num_threads=1")),
    ("ihp-sg13g2", True))

# ---- scripts/layout_png.py --------------------------------------------------------------------------------
gds = os.path.join(TMP, "any.gds")
open(gds, "w").close()
png = os.path.join(TMP, "out.png")
r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "layout_png.py"), gds, "top", png], cwd=ROOT,
                   env=NO_ROOT, capture_output=True, text=True)
check("layout_png: $PDK_ROOT unset exits non-zero, naming it", lambda: (r.returncode != 0, "$PDK_ROOT is not set" in r.stderr),
      (True, True))
check("layout_png: and writes no PNG", lambda: os.path.exists(png), False)

# ---- scripts/ngspice.tcl ngs::prepare ---------------------------------------------------------------------
tcl = os.path.join(TMP, "prepare.tcl")
run_tcl = os.path.join(TMP, "ngs_run")
with open(tcl, "w") as f:
    f.write(f"source {{{os.path.join(ROOT, 'scripts', 'ngspice.tcl')}}}\n"
            f"if {{[catch {{ngs::prepare {{{run_tcl}}}}} m]}} {{ puts $m; exit 3 }}\nexit 0\n")
r = subprocess.run(["tclsh", tcl], cwd=ROOT, env=NO_ROOT, capture_output=True, text=True)
check("ngs::prepare: $PDK_ROOT unset is an error naming it", lambda: (r.returncode, "$PDK_ROOT is not set" in r.stdout), (3, True))
check("ngs::prepare: and writes no .spiceinit", lambda: os.path.exists(os.path.join(run_tcl, ".spiceinit")), False)

# ---- no built-in default anywhere in the project's code ---------------------------------------------------
DEFAULT = re.compile(r"PDK_ROOT:-|PDK_ROOT:=|get\(\s*[\"']PDK_ROOT[\"']\s*,|getenv\(\s*[\"']PDK_ROOT[\"']\s*,")


def defaults():
    found = []
    for top in ("scripts", "model", "benches", "tests", "layout", "dev", "flow"):
        for dirpath, _, files in os.walk(os.path.join(ROOT, top)):
            for n in files:
                p = os.path.join(dirpath, n)
                if os.path.abspath(p) == os.path.abspath(__file__) or not n.endswith((".py", ".tcl", ".sh", ".mk", ".sp", ".spice")):
                    continue
                with open(p, errors="replace") as f:
                    for i, line in enumerate(f, 1):
                        if DEFAULT.search(line):
                            found.append(f"{os.path.relpath(p, ROOT)}:{i}")
    return found


check("no built-in $PDK_ROOT default in scripts/, model/, benches/, tests/, layout/, dev/, flow/", defaults, [])
check("the search finds a default where one stands (a line written for it)", lambda: bool(
    DEFAULT.search('kit = os.environ.get("PDK_ROOT", "/somewhere")')) and bool(DEFAULT.search('"${PDK_ROOT:-/x}"')), True)
done()
