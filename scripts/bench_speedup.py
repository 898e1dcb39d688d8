#!/usr/bin/env python3
"""Wall time of a CI-short simulation workload with one worker and with every core.

Workload: the centre-tap HD2 Monte Carlo (30 samples, with its nominal drive-level power
sweep) and the output-stage load-pull short grid (3 x 3 loads at 2/4/6 GHz), both through
their Python entry points.  Each mode runs in its own process with PADRIVER_JOBS set and a
fresh, empty run folder (no reuse of earlier results).  Prints the times and the speed-up
and writes them to reports/mc/speedup.json.

The kit's ngspice is built with OpenMP (libgomp).  libgomp's threads spin-wait by default,
so several ngspice processes on a busy machine burn each other's cores; the workload is
therefore timed twice, with the inherited environment and with OMP_WAIT_POLICY=passive.

    .venv/bin/python scripts/bench_speedup.py [--jobs N] [--n 30]
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from padriver.flows.ci_check import MC_PERIODS
from padriver.sim.ngspice import usable_cores

REPO = Path(__file__).resolve().parents[1]
OUT = REPO / "reports" / "mc" / "speedup.json"


def workload(root: Path, n: int) -> dict:
    """Run the workload into `root`; returns per-part wall times [s]."""
    from padriver.benches import loadpull as lp
    from padriver.benches import montecarlo as mc
    t = {}
    t0 = time.perf_counter()
    dut = mc.output_stage_dut(root=root / "mc")
    # the CI gate's transient length: on the round-7 stage the drive-level sweep's top point
    # (8 dBm) does not settle within the 40-period default (fails loudly, NotSettledError)
    mcr, _ = mc.hd2_mc(dut, n, root=root / "mc", reuse=False, periods=MC_PERIODS)
    if len(mcr.samples) != n:
        raise RuntimeError(f"Monte Carlo returned {len(mcr.samples)} of {n} samples")
    t["mc_hd2_s"] = time.perf_counter() - t0
    t1 = time.perf_counter()
    recs = lp.run_loadpull(lp.output_stage_for_corner(root=root / "lp"), "output_stage",
                           root=root / "lp", plots=False)
    if len(recs) != len(lp.FREQS):
        raise RuntimeError("load-pull returned the wrong number of records")
    t["loadpull_short_s"] = time.perf_counter() - t1
    return t


def run_mode(jobs: int, n: int, extra_env: dict) -> dict:
    root = REPO / "build" / "speedup" / f"jobs{jobs}"
    shutil.rmtree(root, ignore_errors=True)  # fresh folder: nothing to reuse
    env = dict(os.environ, PADRIVER_JOBS=str(jobs), **extra_env)
    t0 = time.perf_counter()
    p = subprocess.run([sys.executable, __file__, "--worker", str(root), "--n", str(n)],
                       env=env, capture_output=True, text=True)
    wall = time.perf_counter() - t0
    if p.returncode != 0:
        raise SystemExit(f"workload with PADRIVER_JOBS={jobs} failed:\n{p.stderr[-3000:]}")
    parts = json.loads(p.stdout.strip().splitlines()[-1])
    return {"jobs": jobs, "wall_s": round(wall, 1), **{k: round(v, 1) for k, v in parts.items()}}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=usable_cores(),
                    help="parallel workers of the fast mode (default: all cores)")
    ap.add_argument("--n", type=int, default=30, help="Monte Carlo samples")
    ap.add_argument("--worker", type=Path, help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    if a.worker:
        print(json.dumps(workload(a.worker, a.n)))
        return 0
    rec = {"workload": f"MC HD2 {a.n} samples, {MC_PERIODS} periods (+ drive-level sweep) and "
                       "output-stage load-pull short grid (3x3 loads, 2/4/6 GHz), fresh run "
                       "folders",
           "cores": usable_cores(), "variants": []}
    for label, extra in (("inherited environment", {}),
                         ("OMP_WAIT_POLICY=passive", {"OMP_WAIT_POLICY": "passive"})):
        load0 = os.getloadavg()
        one = run_mode(1, a.n, extra)
        print(f"[{label}] PADRIVER_JOBS=1: {one['wall_s']:.1f} s  ({one})", flush=True)
        many = run_mode(a.jobs, a.n, extra)
        print(f"[{label}] PADRIVER_JOBS={a.jobs}: {many['wall_s']:.1f} s  ({many})", flush=True)
        v = {"env": label, "serial": one, "parallel": many,
             "speedup": round(one["wall_s"] / many["wall_s"], 2),
             "loadavg_1min_before": round(load0[0], 1),
             "loadavg_1min_after": round(os.getloadavg()[0], 1)}
        rec["variants"].append(v)
        print(f"[{label}] speed-up {v['speedup']:.2f}x on {a.jobs} workers (machine load "
              f"average {v['loadavg_1min_before']} before, {v['loadavg_1min_after']} after)",
              flush=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(rec, indent=1) + "\n")
    print(f"-> {OUT}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
