"""A small harness for the model's own tests (tests/test_model*.py), in the style of tests/harness.tcl:
    check(name, fn, expected)   passes when fn() == expected
    near(name, fn, value, tol)  passes when |fn() - value| <= tol
    fails(name, fn, pattern)    passes when fn() raises an exception whose text contains pattern
    done()                      prints "N passed, N failed" and exits 1 on a failure
    scratch(prefix)             a new folder in the system's temporary folder, removed with all in it
                                when the test ends (done(), a failure, an uncaught error)
"""
from __future__ import annotations

import atexit
import math
import shutil
import sys
import tempfile
import traceback

_count = {"pass": 0, "fail": 0}


def _report(ok: bool, name: str, detail: str = "") -> None:
    if ok:
        _count["pass"] += 1
        print(f"ok   {name}")
    else:
        _count["fail"] += 1
        print(f"FAIL {name}: {detail}")


def check(name, fn, expected):
    try:
        r = fn()
    except Exception as e:  # a check that cannot run fails
        _report(False, name, f"error: {e!r}\n{traceback.format_exc(limit=3)}")
        return None
    _report(r == expected, name, f"got {r!r}, expected {expected!r}")
    return r


def near(name, fn, value, tol):
    try:
        r = float(fn())
    except Exception as e:
        _report(False, name, f"error: {e!r}\n{traceback.format_exc(limit=3)}")
        return None
    ok = math.isfinite(r) and abs(r - value) <= tol
    _report(ok, name, f"got {r:.6g}, expected {value:.6g} +- {tol:.3g}")
    return r


def fails(name, fn, pattern):
    try:
        r = fn()
    except Exception as e:
        _report(pattern.lower() in str(e).lower(), name, f"error {e!r} does not contain {pattern!r}")
        return
    _report(False, name, f"no error (returned {r!r})")


def done():
    print(f"{_count['pass']} passed, {_count['fail']} failed")
    sys.exit(1 if _count["fail"] else 0)


def scratch(prefix: str = "test_") -> str:
    """A folder of the system's temporary folder for one test file's files. It is removed with everything
    in it when the interpreter exits: after done(), and after an uncaught error (atexit)."""
    d = tempfile.mkdtemp(prefix=prefix)
    atexit.register(shutil.rmtree, d, True)
    return d
