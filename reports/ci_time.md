# CI run time (`.ci/run` on a fresh clone, this machine)

| cores (taskset) | what ran | wall time | result |
|---|---|---|---|
| 2 (`taskset -c 6,7`) | before the harmonic-termination and chain AM-PM benches joined the gate (150 um design) | 755 s | passed |
| 6 (`taskset -c 0-5`) | full gate, 300 um design | 637 s (pytest part 161 s) | passed |
| 2 (`taskset -c 6,7`) | full gate, 300 um design, other simulations running on the remaining six cores | 1638 s = 27.3 min (pytest part 414 s) | passed |

Each includes building the venv (about 30 s).  The benches size their worker pool from the
cores the process may use, so a pinned run uses exactly its cores.  The limit is 60 minutes
on 2 cores.
