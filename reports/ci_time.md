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
| 2 (`taskset -c 0,1`) | one ngspice thread per run, two-tone short form holding only the im3 point, chain sweep grid grown only as far as a curve needs (commit 7499c97), `scripts/ci_profile.py`, other cores partly loaded | 1392 s = 23.2 min (pytest 685 s, gate 666 s: two-tone 182, Monte Carlo 84, harmonic 252, chain AM-PM 145 s) | tests passed (240 passed, 4 xfailed); the gate then missed the new post-layout rows (fixed next) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | the output stage's sign-off in CI: layout, ring assertion, DRC, LVS, extraction, planted faults, post-layout bench on the ci size (commit 663de9a); an extraction on four of the other cores | 1646 s = 27.4 min (pytest 963 s; gate: two-tone 194, Monte Carlo 72, harmonic 228, chain AM-PM 143 s) | passed (252 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | the same path with the reduction checks, AC cross-check and pre_layout=0 on extracted MOS (commit bdaa9ce); the full-size extraction (kpex, one core) running beside it | 1478 s = 24.6 min (pytest 840 s; gate: two-tone 162, Monte Carlo 72, harmonic 232, chain AM-PM 135 s) | passed (256 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | output stage with the reworked gate feed (commit 051a50b; ci-size extraction 2074 R / 10806 C); the full-size extraction (kpex, one core) running beside it | 3328 s = 55.5 min (pytest 2162 s; gate: two-tone 304, Monte Carlo 121, harmonic 422, chain AM-PM 241 s) | passed (258 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | kpex through its speed patches and the reduction after TICER (commit 5593568; ci-size extraction 2074 R / 2291 C, the stock kpex run and the TICER bench added as equality and reduction checks); the full-size post-layout bench (4 workers, nice 10) and its TICER bench (11 workers, nice 19) on the machine beside it | 2093 s = 34.9 min (pytest 1323 s; gate: two-tone 172, Monte Carlo 72, harmonic 300, chain AM-PM 183 s) | passed (285 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | the same with the final patches (commit 879b98d); the same benches beside it, the TICER one until minute 30, and two extractions and four stock/patched ci extractions on the other cores: memory-bound, every step ran slower than in the run above | 2822 s = 47.0 min (pytest 2068 s; gate: two-tone 201, Monte Carlo 76, harmonic 256, chain AM-PM 156 s) | passed (285 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | the kpex equality tests on one LVS result (commit a96a3f2, after the CI failure at d9b12cd); the ci-size tests of the next change and two extractions on the other cores | 2141 s = 35.7 min (pytest 1456 s; gate: two-tone 158, Monte Carlo 75, harmonic 242, chain AM-PM 160 s) | passed (285 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | the sign-off gates that bite (commit 93199b1): DRC with the antenna deck and rule counts, LVS port order and the W/L/port-swap damages, the mirror-image output stage, the balance check with one widened-wire layout copy extracted in CI; the full-size post-layout bench (4 workers, nice 5) beside it | 1941 s = 32.4 min (pytest 1290 s; gate: two-tone 168, Monte Carlo 75, harmonic 227, chain AM-PM 135 s) | passed (357 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass; layout 1 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | the sign-off gates' reports and the pex precondition (commit 57bb580); the full-size reduction check (6 workers, nice 5) beside it | 1851 s = 30.9 min (pytest 1235 s; gate: two-tone 156, Monte Carlo 68, harmonic 222, chain AM-PM 134 s) | passed (359 passed, 4 xfailed; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass; layout 1 pass) |
| 2 (`taskset -c 0,1`), empty HOME, `bash .ci/run` | the spec gate per (row, corner) with its ratchet, generated cases, the unmet list retired by gates, hd2_ct in pytest (the Monte Carlo short form moved from the gate into tests/test_montecarlo.py) (commit 4cc1154); the full-size reduction check (6 workers, nice 5) beside it | 1903 s = 31.7 min (pytest 1333 s; gate: two-tone 157, harmonic 234, chain AM-PM 140 s) | passed (885 passed, no xfail; chain table 65 pass, 0 fail, 12 FAIL (open); post-layout 10 pass; layout 1 pass) |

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

Since the one-thread-per-run change and the trimmed short forms (last two rows), CI is back
well inside the budget: 24.6-27.4 min on 2 cores with the output stage's whole sign-off path in it
(the ci-size extraction alone is about 2.5 min of kpex, single-threaded; the post-layout bench
about 2 min on 2 cores).

The 051a50b run is 2.25x the bdaa9ce run, and its gate benches are 1.7-1.9x slower than
before (two-tone 304 against 162 s, harmonic 422 against 232 s, chain AM-PM 241 against 135 s).
Those benches did not change between the two commits; only the output stage's layout did, and
the gate does not run it.  So this run measured a slower machine, not a longer CI.  Still, it is
within 5 minutes of the 60-minute budget.  The next CI change must be measured on an idle
machine before anything is added to the gate.

