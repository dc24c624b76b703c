"""Builds rx_byte for Icarus under its bench top (benches/rxloop_top.sv: rx_byte and the deserialisers' stand-in)
and runs the cocotb cases of tests/logic/logic_bench.py with the model in the loop.
    python3 tests/logic/run_cocotb.py OUTDIR
Prints one line a case and, when every case ran, "failures = N" (failed checks in all; the listed misses of
logic_bench.LISTED_MISSES, run and reported, are not among them) and "scan_us = X" (the
whole-byte margin scan's simulated time). The cases run in the order of CASES, cheap ones first; a case that fails
a check ends the run (tests/logic/logic_bench.py, Case.not_run): the cases after it say "not run", "failures = N"
counts the failed checks of the cases run, and scan_us is printed only if the scan ran (LOGIC_BENCH_ALL=1 runs
every case whatever fails). Exits non-zero and prints no figure when anything cannot run: no simulator, no
cocotb, the model or its parameters missing, a compile error, a case that crashed, a case that wrote no result,
a case not run with no failure before it. Development runs on the stand-in model (LOGIC_BENCH_STANDIN=1) print
dev_ figures instead.
"""
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
# the order of the cases in tests/logic/logic_bench.py, in which cocotb runs them
CASES = ["regs", "cal_fail", "cal_reach", "latency", "prbs", "fifo", "align", "train_cal", "scan", "stretch"]
TOP = "rxloop_top"          # benches/rxloop_top.sv: rx_byte as u_rx and the eight deser28's stand-in
SEED = 20261219


def die(msg):
    print(f"logic bench: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 2:
        die("usage: run_cocotb.py OUTDIR")
    out = os.path.abspath(sys.argv[1])
    standin = os.environ.get("LOGIC_BENCH_STANDIN") == "1"
    only = [c for c in os.environ.get("LOGIC_BENCH_ONLY", "").split(",") if c]   # development: some cases
    cases = only or CASES
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            die(f"{tool} is not on PATH")
    try:
        import cocotb
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        die(f"cocotb is not installed: {e}")
    if cocotb.__version__ != "2.1.0":
        die(f"cocotb {cocotb.__version__}, the bench is pinned to 2.1.0")
    ppath = os.path.join(ROOT, "model", "params_default.json")
    if not standin:
        for f in (os.path.join(ROOT, "model", "pinmodel.py"), ppath):
            if not os.path.isfile(f):
                die(f"the model file is missing: {f}")
    params = json.load(open(ppath)) if os.path.isfile(ppath) else {"h1_bits": 5, "h2_bits": 5}
    try:
        h1_bits, h2_bits = int(params["h1_bits"]), int(params["h2_bits"])
    except (KeyError, ValueError, TypeError) as e:
        die(f"the model's parameters give no usable h1_bits, h2_bits: {e}")

    os.makedirs(out, exist_ok=True)
    results = os.path.join(out, "cases.jsonl")
    if os.path.exists(results):
        os.remove(results)
    sources = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                     if f.endswith(".sv")) + [os.path.join(ROOT, "benches", "rxloop_top.sv")]
    if not os.path.isfile(sources[-1]):
        die(f"the bench's top is missing: {sources[-1]}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=os.path.join(out, "sim_build"),
                     parameters={"H1_BITS": h1_bits, "H2_BITS": h2_bits}, timescale=("1ns", "1ps"),
                     always=True, log_file=os.path.join(out, "build.log"))
    except (SystemExit, Exception) as e:  # noqa: BLE001
        die(f"the RTL did not build ({e}); see {os.path.join(out, 'build.log')}")
    env = {"LOGIC_ROOT": ROOT, "LOGIC_RESULTS": results,
           "PYTHONPATH": os.pathsep.join([os.path.join(ROOT, "tests", "logic"), os.path.join(ROOT, "benches"),
                                          ROOT, os.environ.get("PYTHONPATH", "")])}
    if standin:
        env["LOGIC_BENCH_STANDIN"] = "1"
    xml = os.path.join(out, "results.xml")
    try:
        runner.test(test_module="logic_bench", hdl_toplevel=TOP, build_dir=os.path.join(out, "sim_build"),
                    test_dir=out, testcase=only or None, extra_env=env, seed=SEED, results_xml=xml,
                    log_file=os.path.join(out, "sim.log"), timescale=("1ns", "1ps"))
    except (SystemExit, Exception) as e:  # noqa: BLE001
        die(f"the simulation did not run to its end ({e}); see {os.path.join(out, 'sim.log')}")
    if not os.path.isfile(xml):
        die("the simulation wrote no results")
    ran = {}
    for tc in ET.parse(xml).getroot().iter("testcase"):
        crashed = tc.find("failure") is not None or tc.find("error") is not None
        ran[tc.get("name")] = crashed
    order = [n for n in ran if n in cases]
    if order != [n for n in cases if n in ran]:
        die(f"the cases ran in the order {order}, not that of CASES {cases} (a case that fails ends the run, so the "
            f"order must be known)")
    for name in cases:
        if name not in ran:
            die(f"case {name} did not run; see {os.path.join(out, 'sim.log')}")
        if ran[name]:
            die(f"case {name} crashed; see {os.path.join(out, 'sim.log')}")
    lines = [json.loads(l) for l in open(results)] if os.path.isfile(results) else []
    got = {l["case"]: l for l in lines}
    total = 0
    listed = 0
    for name in cases:
        if name not in got:
            die(f"case {name} wrote no result")
        r = got[name]
        if "not_run" in r:
            if total == 0:
                die(f"case {name} was not run ({r['not_run']}) though no earlier case failed")
            print(f"case {name}: not run ({r['not_run']}: the bench's verdict is known)")
            continue
        total += r["failed"]
        print(f"case {name}: {r['checks']} checks, {r['failed']} failed")
        for n in r["notes"]:
            print(f"  failed: {n}")
        for key, m in r.get("listed", {}).items():
            listed += m["missed"]
            print(f"  listed miss {key}: {m['missed']} of {m['checks']} checks missed ({m['reason']})")
            for n in m["notes"]:
                print(f"    missed: {n}")
        for k, v in r["figures"].items():
            print(f"  {k}: {v}")
    scan = got["scan"].get("figures", {}).get("scan_us") if "scan" in got else None
    pre = "dev_" if (standin or only) else ""
    if only:
        print(f"note: development run of the cases {', '.join(only)} alone, not a sign-off figure")
    if standin:
        print("note: development run on the stand-in model (tests/logic/standin_pinmodel.py), not a sign-off figure")
    print(f"{pre}failures = {total}")
    print(f"note: listed misses (checks not met yet, not counted in failures): {listed}")
    if scan is not None:
        print(f"{pre}scan_us = {scan:.3f}")
    elif "not_run" in got.get("scan", {}):
        print("note: scan_us not measured: the scan case was not run after a failed case")
    elif not only:
        die("the scan's time was not measured")


if __name__ == "__main__":
    main()
