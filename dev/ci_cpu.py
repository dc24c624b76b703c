"""ci_cpu.py: CPU seconds and wall-clock span of each bench run of a CI run, sampled from /proc.

A one-off measurement for the README's cost table (not a CI bench, not a sign-off figure): run it
beside `.ci/run` on the same machine,

    python3 dev/ci_cpu.py --out build/ci_cpu.txt --every 5 -- bash .ci/run

and it runs the command, samples every process every EVERY seconds, and at the end writes one row a
bench run (keyed by its $SIGNOFF_DIR below the run's build folder: bench, corner and, for a
mismatch row, the sample) and one a group of the other processes (the own tests by their script,
the rest by command name): CPU seconds, first and last time seen (minutes from the start), and
the peak number of processes (of the whole machine) running or runnable at one sample. Only the
command's own process tree is counted.

How a run's CPU is counted: each process's own utime + stime (/proc/PID/stat, fields 14 and 15) at
the last sample that saw it, summed over the processes of the key. What a process ran after its
last sample (at most EVERY seconds) is lost, and so is a process that lived between two samples:
the table's sum lies below the command's CPU (its `time`), and the difference is the short
processes' (the own tests start many). A process belongs to the run of the nearest ancestor,
itself included, whose environment holds SIGNOFF_DIR; others to their group.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time


def parse_stat(text: str) -> dict:
    """The fields of one /proc/PID/stat line that this needs: pid, state, ppid, the process's own
    CPU time (utime + stime) in clock ticks and its start time. The command name may hold spaces
    and parentheses, so the fields are counted after the last ')'. A line that does not parse is
    an error."""
    r = text.rfind(")")
    if r < 0 or "(" not in text[:r]:
        raise ValueError(f"stat: no command name in {text[:80]!r}")
    pid = int(text[: text.index("(")].strip())
    rest = text[r + 1 :].split()
    if len(rest) < 20:
        raise ValueError(f"stat: {len(rest)} fields after the command name, 20 needed")
    # rest[0] is field 3 (state); field N is rest[N - 3]
    return {
        "pid": pid,
        "state": rest[0],
        "ppid": int(rest[1]),
        "ticks": int(rest[11]) + int(rest[12]),
        "start": int(rest[19]),
    }


def run_key(env: dict, build_marker: str = "/build/") -> str | None:
    """A bench run's key from its environment: $SIGNOFF_DIR from the build folder on, or None."""
    d = env.get("SIGNOFF_DIR")
    if not d:
        return None
    i = d.find(build_marker)
    return d[i + len(build_marker) :] if i >= 0 else d


def other_key(cmdline: list[str], comm: str) -> str:
    """The group of a process outside every bench run: an own test by its script, else its name."""
    for a in cmdline:
        if a.startswith("tests/"):
            return "test " + a
    return "other " + comm


def descends(procs: dict, pid: int, root: int) -> bool:
    """Whether PID is ROOT or below it in PROCS (pid -> {ppid, ...})."""
    seen = set()
    while pid in procs and pid not in seen:
        if pid == root:
            return True
        seen.add(pid)
        pid = procs[pid]["ppid"]
    return pid == root


def key_of(procs: dict, pid: int) -> str:
    """The key of the nearest ancestor of PID (itself included) that has one, else PID's own group.
    PROCS: pid -> {ppid, key or None, other}."""
    p = pid
    seen = set()
    while p in procs and p not in seen:
        if procs[p]["key"]:
            return procs[p]["key"]
        seen.add(p)
        p = procs[p]["ppid"]
    return procs[pid]["other"]


def own_times(procs: dict, root: int | None = None) -> dict:
    """pid -> (key, own ticks) over one sample, for the processes of ROOT's tree (all with None)."""
    return {pid: (key_of(procs, pid), v["ticks"]) for pid, v in procs.items()
            if root is None or descends(procs, pid, root)}


def totals(own: dict) -> dict:
    """key -> summed ticks, from own_times' pid -> (key, ticks)."""
    out: dict[str, int] = {}
    for k, v in own.values():
        out[k] = out.get(k, 0) + v
    return out


def sample(self_pid: int) -> tuple[dict, int]:
    procs = {}
    running = 0
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        pid = int(name)
        if pid == self_pid:
            continue
        try:
            with open(f"/proc/{pid}/stat") as f:
                st = parse_stat(f.read())
            with open(f"/proc/{pid}/cmdline", "rb") as f:
                cmd = [a.decode(errors="replace") for a in f.read().split(b"\0") if a]
            with open(f"/proc/{pid}/environ", "rb") as f:
                env = dict(
                    kv.decode(errors="replace").split("=", 1)
                    for kv in f.read().split(b"\0")
                    if b"=" in kv
                )
            with open(f"/proc/{pid}/comm") as f:
                comm = f.read().strip()
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        if st["state"] == "R":
            running += 1
        procs[pid] = {"ppid": st["ppid"], "ticks": st["ticks"], "start": st["start"], "key": run_key(env), "other": other_key(cmd, comm)}
    return procs, running


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--every", type=float, default=5.0)
    ap.add_argument("cmd", nargs=argparse.REMAINDER)
    a = ap.parse_args(argv)
    cmd = a.cmd[1:] if a.cmd[:1] == ["--"] else a.cmd
    if not cmd:
        ap.error("no command to run")
    tck = os.sysconf("SC_CLK_TCK")
    t0 = time.time()
    child = subprocess.Popen(cmd)
    seen: dict[int, tuple[str, int]] = {}
    span: dict[str, list[float]] = {}
    peak_running = 0
    while True:
        procs, running = sample(os.getpid())
        peak_running = max(peak_running, running)
        now = (time.time() - t0) / 60.0
        for pid, (k, v) in own_times(procs, child.pid).items():
            seen[(pid, procs[pid].get("start", 0))] = (k, v)
            s = span.setdefault(k, [now, now])
            s[1] = now
        if child.poll() is not None:
            break
        time.sleep(a.every)
    wall = (time.time() - t0) / 60.0
    last = totals(seen)
    with open(a.out, "w") as f:
        f.write(f"# dev/ci_cpu.py over: {' '.join(cmd)}; exit {child.returncode}; wall {wall:.1f} min; "
                f"sampled every {a.every:g} s; peak {peak_running} processes running at one sample\n")
        f.write("# key | CPU s | first seen min | last seen min\n")
        for k in sorted(last, key=lambda k: -last[k]):
            f.write(f"{k} | {last[k] / tck:.1f} | {span[k][0]:.1f} | {span[k][1]:.1f}\n")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
