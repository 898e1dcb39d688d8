# CI run time (`.ci/run` on a fresh clone, this machine)

| cores (taskset) | what ran | wall time | result |
|---|---|---|---|
| 2 (`taskset -c 6,7`) | before the harmonic-termination and chain AM-PM benches joined the gate (150 um design) | 755 s | passed |
| 6 (`taskset -c 0-5`) | full gate, 300 um design | 637 s (pytest part 161 s) | passed |
| 2 (`taskset -c 6,7`) | full gate, 300 um design, other simulations running on the remaining six cores | 1638 s = 27.3 min (pytest part 414 s) | passed |
| 2 (`taskset -c 6,7`) | full gate, round-5 design (commit 564df7c), other simulations on the remaining six cores | 2748 s = 45.8 min (pytest part 691 s, two-tone 715 s) | passed |
| 2 (`taskset -c 6,7`) | full gate, round-5 design (commit 2c68b66), machine otherwise idle | 2940 s = 49.0 min (pytest part 736 s) | passed |
| 2 (`taskset -c 6,7`) | full gate, chain AM-PM short form trimmed (commit 60bbf20), machine otherwise idle | 2480 s = 41.3 min | passed (176 passed, 4 xfailed; 49 pass, 9 FAIL (open)) |
| 2 (`taskset -c 6,7`) | full gate with ss (27 C) among CI's corners, driver cascode gate at 1.1 V (commit 598efdf), other simulations on the remaining six cores | 2639 s = 44.0 min (pytest part 817 s) | passed (178 passed, 4 xfailed; 64 pass, 13 FAIL (open)) |
| 2 (`taskset -c 6,7`) | round-7 design (windings' loss over temperature, pmos S/D 1.0 V; commit 44aed4a), the other six cores oversubscribed by 8-10 long-form simulation workers (harmonic termination, chain AM-PM) | 3949 s = 65.8 min (pytest part 1261 s, two-tone 1042 s, Monte Carlo 196 s) | passed (185 passed, 4 xfailed; 65 pass, 0 fail, 12 FAIL (open)) |

Each includes building the venv (about 30 s).  The round-5 chain takes longer per drive point
than the round-4 one (its power-sweep points need more settling doublings; the HD2 bench runs
100 periods instead of 40), so the chain AM-PM short form was then trimmed: the 0.7 x current
variants run at tt only (the designed current still at all three corners), see the last row.  The benches size their worker pool from the
cores the process may use, so a pinned run uses exactly its cores.  The limit is 60 minutes
on 2 cores.

The round-7 run is over the 60-minute budget.  It ran with the other six cores loaded, but the
load does not explain it: the pytest part alone, from a fresh clone on 2 pinned cores of an
otherwise idle machine (commit 88c90f8), took 1159 s.  That is against 1261 s under load and
817 s for the round-6 design.  So the round-7 chain itself costs ~40 % more simulation time
in the short forms.  The likely cause is more settling doublings: the stage's Monte Carlo
top drive level no longer settles in 40 periods (scripts/bench_speedup.py); this is not yet
measured per bench.  The whole gate on an idle machine is estimated at ~60 min, against the
60-minute budget.  What to do first:
* count the settling doublings of the short power sweep;
* shorten the two-tone short form (1042 s of the loaded run; im3 margins 8-14 dB at CI's
  corners).
