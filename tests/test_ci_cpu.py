"""Tests of dev/ci_cpu.py (the CI cost sampler): stat parsing, keys and tree sums on synthetic input."""
import sys, os
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "dev"))
import ci_cpu as c

fails = 0
def check(cond, what):
    global fails
    if not cond:
        fails += 1
        print("FAIL:", what)

# a stat line whose command name holds spaces and a ')': utime 100, stime 20, cutime 3000, cstime 7
line = "4242 (tcl sh) x) S 17 4242 17 0 -1 4194304 10 0 0 0 100 20 3000 7 20 0 1 0 555 0 0"
st = c.parse_stat(line)
check(st["pid"] == 4242 and st["ppid"] == 17 and st["state"] == "S", f"pid/ppid/state {st}")
check(st["ticks"] == 120, f"ticks 120 (utime 100 + stime 20, not the children's 3007) expected, got {st}")
check(st["start"] == 555, f"start 555 expected, got {st['start']}")
for bad in ["", "4242 tclsh S 1 2", "4242 (tclsh) S 17 1 2 3"]:
    try:
        c.parse_stat(bad); check(False, f"garbled stat accepted: {bad!r}")
    except ValueError:
        pass

check(c.run_key({"SIGNOFF_DIR": "/x/y/build/signoff/lane/spec/taps/typ"}) == "signoff/lane/spec/taps/typ", "run key")
check(c.run_key({}) is None and c.run_key({"SIGNOFF_DIR": ""}) is None, "no key without SIGNOFF_DIR")
check(c.other_key(["tclsh", "tests/test_prbs.tcl"], "tclsh") == "test tests/test_prbs.tcl", "test key")
check(c.other_key(["make", "test"], "make") == "other make", "other key")

# a tree: 1 (make) -> 2 (bench A, keyed) -> 3 (ngspice); 1 -> 4 (bench B) -> 5; 9 outside the tree
procs = {
    1: {"ppid": 0, "ticks": 5, "key": None, "other": "other make"},
    2: {"ppid": 1, "ticks": 100, "key": "A", "other": "other tclsh"},
    3: {"ppid": 2, "ticks": 700, "key": None, "other": "other ngspice"},
    4: {"ppid": 1, "ticks": 40, "key": "B", "other": "other tclsh"},
    5: {"ppid": 4, "ticks": 10, "key": "B", "other": "other ngspice"},
    9: {"ppid": 0, "ticks": 99999, "key": "A", "other": "other x"},
}
t = c.totals(c.own_times(procs, 1))
check(t == {"other make": 5, "A": 800, "B": 50}, f"tree sums {t}")
check(c.totals(c.own_times(procs))["A"] == 800 + 99999, "without a root every process counts")
check(c.key_of(procs, 3) == "A" and c.key_of(procs, 1) == "other make", "keys from the nearest keyed ancestor")
check(c.descends(procs, 3, 1) and not c.descends(procs, 9, 1), "descends")
print("test_ci_cpu:", "FAILED" if fails else "passed", f"({fails} failures)")
sys.exit(1 if fails else 0)
