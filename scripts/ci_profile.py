"""Where CI's time goes: wall and CPU time per test and per spec-gate step.

    taskset -c 6,7 env PADRIVER_JOBS=2 PADRIVER_BUILD=build/ci_d \
        NGSPICE=$PWD/scripts/ngspice_timed .venv/bin/python scripts/ci_profile.py all OUT.json

* `pytest`: runs `python -m pytest -q --durations=0` with this file as a plugin; per test
  phase (setup/call/teardown) the wall time and the CPU time of the finished child
  processes (os.times children: every ngspice run a worker started and reaped, since a pool
  worker is itself reaped when its pool closes).
* `gate`: runs `padriver.flows.ci_check` with each bench step timed the same way.
* `all`: both, as `make test` does (each in its own process), then the ngspice runs' own CPU
  times (NGSPICE=scripts/ngspice_timed leaves ngspice_time.txt in every run folder) summed
  per top folder of the build tree, with the count of runs and of settling re-runs.

CPU time is the robust figure on a shared machine: wall time grows with the load of the
other cores, the simulations' CPU seconds do not (much).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

_REC: dict = {"tests": {}}


def _cpu() -> float:
    t = os.times()
    return t.children_user + t.children_system


def _own() -> float:
    t = os.times()
    return t.user + t.system


# --- pytest plugin ------------------------------------------------------------------------
try:
    import pytest
except ImportError:  # the gate/report modes do not need it
    pytest = None

if pytest is not None:
    def _timed(item, name):
        w0, c0, o0 = time.time(), _cpu(), _own()
        yield
        _REC["tests"].setdefault(item.nodeid, {})[name] = {
            "wall": time.time() - w0, "cpu_children": _cpu() - c0, "cpu_self": _own() - o0}

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_setup(item):
        yield from _timed(item, "setup")

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_call(item):
        yield from _timed(item, "call")

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_teardown(item, nextitem):
        yield from _timed(item, "teardown")

    def pytest_sessionfinish(session, exitstatus):
        out = os.environ.get("CI_PROFILE_OUT")
        if out:
            _REC["exit"] = int(exitstatus)
            Path(out).write_text(json.dumps(_REC, indent=1) + "\n")


# --- gate ---------------------------------------------------------------------------------

def gate(out: Path) -> int:
    from padriver.benches import chain_ampm, harmonic_termination, montecarlo, two_tone
    from padriver.flows import ci_check
    steps = {}

    def wrap(mod, name):
        orig = mod.main

        def timed(argv=None):
            w0, c0, o0 = time.time(), _cpu(), _own()
            try:
                return orig(argv)
            finally:
                steps[name] = {"wall": time.time() - w0, "cpu_children": _cpu() - c0,
                               "cpu_self": _own() - o0}
        mod.main = timed

    for m, n in ((two_tone, "two_tone"), (montecarlo, "montecarlo"),
                 (harmonic_termination, "harmonic_termination"), (chain_ampm, "chain_ampm")):
        wrap(m, n)
    w0, c0 = time.time(), _cpu()
    rc = ci_check.main()
    steps["total"] = {"wall": time.time() - w0, "cpu_children": _cpu() - c0, "exit": rc}
    out.write_text(json.dumps(steps, indent=1) + "\n")
    return rc


# --- ngspice runs per build folder --------------------------------------------------------

def ngspice_runs(build: Path) -> dict:
    """{top folder: {runs, resettled, user_s, sys_s, wall_s}} from ngspice_time.txt files;
    'resettled' counts run folders named as a settling re-run (_p<N> load-pull/stage power
    sweep, _s<ns> chain power sweep)."""
    out: dict[str, dict] = {}
    for f in build.rglob("ngspice_time.txt"):
        rel = f.parent.relative_to(build)
        parts = rel.parts
        key = "/".join(parts[:2]) if parts[0] in ("ci",) else parts[0]
        txt = f.read_text().split()
        try:
            u, s, e = (float(x) for x in txt[-3:])
        except ValueError:
            continue
        d = out.setdefault(key, {"runs": 0, "resettled": 0, "user_s": 0.0, "sys_s": 0.0,
                                 "wall_s": 0.0})
        d["runs"] += 1
        d["user_s"] += u
        d["sys_s"] += s
        d["wall_s"] += e
        if re.search(r"_(p\d+|s\d+(\.\d+)?)$", parts[-1]):
            d["resettled"] += 1
    return dict(sorted(out.items()))


def main(argv: list[str]) -> int:
    mode, out = argv[0], Path(argv[1]).resolve()
    here = Path(__file__).resolve().parent
    if mode == "gate":
        return gate(out)
    if mode == "report":
        from padriver.sim.ngspice import BUILD
        print(json.dumps(ngspice_runs(BUILD), indent=1))
        return 0
    assert mode in ("pytest", "all"), mode
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(
        [str(here)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]))
    rec = {"cores": len(os.sched_getaffinity(0)), "jobs": os.environ.get("PADRIVER_JOBS"),
           "build": os.environ.get("PADRIVER_BUILD")}
    w0, c0 = time.time(), _cpu()
    pj = out.with_suffix(".pytest.json")
    rc = subprocess.call([sys.executable, "-m", "pytest", "-q", "--durations=0", "-p",
                          "ci_profile"], env=dict(env, CI_PROFILE_OUT=str(pj)))
    rec["pytest"] = {"wall": time.time() - w0, "cpu_children": _cpu() - c0, "exit": rc,
                     "tests": json.loads(pj.read_text())["tests"] if pj.is_file() else {}}
    if mode == "all" and rc == 0:
        gj = out.with_suffix(".gate.json")
        w0, c0 = time.time(), _cpu()
        rg = subprocess.call([sys.executable, str(Path(__file__).resolve()), "gate", str(gj)],
                             env=env)
        rec["gate"] = {"wall": time.time() - w0, "cpu_children": _cpu() - c0, "exit": rg,
                       "steps": json.loads(gj.read_text()) if gj.is_file() else {}}
    from padriver.sim.ngspice import BUILD
    rec["ngspice_runs"] = ngspice_runs(BUILD)
    out.write_text(json.dumps(rec, indent=1) + "\n")
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
