# ugwideband-padriver

An open, transistor-level, differential class-AB power-amplifier driver covering 2–6 GHz
(2.4 GHz and 5 GHz WLAN with one amplifier) on IHP SG13G2 with 1.2 V `sg13_lv` devices.
Second-harmonic termination sits at the output transformer's centre tap.

The chain has five blocks: a PTAT-free bias core with rppd resistors, a gate-bias replica that
sets the class-AB point, a differential class-AB driver, a differential class-AB output stage with
PMOS gate-capacitance compensation against AM-PM, and transformer matching networks (input,
inter-stage, output). Each transformer is a lumped model (LTP, k, n, RTP, CTP, RTS, CTS) whose
parasitics are justified from the kit's documents (`docs/transformer-parasitics.md`).

## Two commands (fresh machine of this kind; nothing installed by hand)

```sh
make          # main job: builds .venv if missing, then the hand analysis (matching synthesis,
              # cascade, centre tap), the long form of every bench and the layout
              # sign-off (make signoff) -> reports/
make test     # the test suite (what CI runs: `.ci/run` calls exactly this)
```

Both create the project venv (`.venv`, Python 3.11, versions pinned in `requirements.txt`) when
it is missing. `make help` lists the single targets (`make hand` for the hand analysis alone,
`make chain`, `make mc N=200`, ...). Benches run in parallel over all cores
(`PADRIVER_JOBS=N` to limit them) with a progress bar; completed runs are kept under `build/`.

## Reports
| folder | what |
|---|---|
| `reports/hand/` | TMN equations on the thesis's example, output-network synthesis against the Bode–Fano bound, cascade and centre-tap figures |
| `reports/bias/` | bias core and replica over tt/ff/ss and −40…125 °C, start-up from supply ramps |
| `reports/loadpull/` | load-pull contours of the output stage and driver at 2/4/6 GHz, Zopt per corner, output-stage power sweep |
| `reports/ampm/` | C–V of the compensation, C_in against drive, AM-AM/AM-PM against bias with and without the compensation PMOS (output stage: `ampm*`; whole chain: `chain_ampm*`) |
| `reports/harmonic_termination/` | the chain's Psat and PAE over the band with the designed centre-tap termination and with the tap tied straight to VDD |
| `reports/chain/` | the chain: the spec table per corner with margins, S-parameters, stability, DC, large signal; `q_sensitivity.*`, the study of the open rows against winding Q (`make qsens`) |
| `reports/signoff/` | layout sign-off of the output stage (`make signoff`): pictures, area, current density, DRC/LVS/extraction figures, post-layout bench beside the schematic (`postlayout_full/`, `postlayout_ci/`), the reduced extraction against TICER's on every figure (`make reduction`: `postlayout_<size>/reduction_table.md`); how the path works: `docs/signoff.md` |
| `reports/two_tone/`, `reports/mc/` | IM3 against spacing and drive; mismatch Monte Carlo (HD2 at the centre tap) and the sweep speed-up |

Every bench writes result files that `padriver check` holds against `spec/spec.json`.

## Status of the design
`make test` ends with the spec gate (`python -m padriver.flows.ci_check`): the whole table at
CI's corners (tt, ss, ss@125C, ff@-40C, and the Monte Carlo), each row with the requested
figure, the limit, the measured value and the margin. The (row, corner) pairs the chain does not
meet yet are listed one by one in `spec/open_failures.json`, each with its best figure (CI's
own, at CI's corners), where it was measured, what limits it, and its row's resolution (the
bench's repeatability). A listed pair prints as `FAIL (open)` while its figure stays within
best minus the resolution; past that it is `REGRESSED` and fails the gate. Every other
(row, corner), including the unlisted corners of a listed row, must pass, and a listed pair
that meets its limit is an error until it is removed from the list. Limits are never moved to
pass.

After the chain's table, the gate holds the post-layout rows (the output stage's extraction,
ci size, tt; `make signoff` holds them at full size, tt/ff/ss), then the layout row (the
balance of the output stage's differential halves on the ci extraction, `layout_pair_balance`;
`make signoff` checks both sizes), and `make test` ends by
printing the unmet list (`python -m padriver.spec.unmet`: the open rows and every part of the
specification not built yet), pass or fail.  Each part in `spec/unmet.json` names its gate, the
test (a pytest node) or the bench and rows whose pass retires it: a part whose gate already
exists in the suite but is still listed as not built, a gate named with a wrong file or test,
and a required part missing from the list are errors (exit 2).

CI time: `.ci/run` on a fresh clone pinned to 2 cores (`taskset -c 0,1`; the benches take their
worker count from the cores the process may use), with an empty HOME.  With the sign-off gates
of the mirror-image output stage (antenna deck, rule counts, port order, LVS damages, the
balance check with a widened-wire layout copy extracted in CI): 1941 s (32.4 min, commit
93199b1; pytest 1290 s, 357 passed), with the full-size post-layout bench on four other
cores; with the spec gate per (row, corner) and its generated cases: 1903 s (31.7 min,
commit 4cc1154; pytest 1333 s, 885 passed, no xfail), the full-size reduction check on six
other cores.  With the extraction
through kpex's speed patches, the reduced extracted netlist, and the new equality and
reduction checks (a stock kpex run and a TICER bench on the ci size): 2093 s (34.9 min,
commit 5593568; pytest 1323 s) and 2822 s (47.0 min, commit 879b98d; pytest 2068 s), both
with the full-size post-layout benches loading the other six cores (memory-bound: every step
ran slower than on a quiet machine).  Before (commit 051a50b): 3328 s (55.5 min, pytest 2162
s) on a machine that ran unchanged benches 1.7-1.9x slower than the 1478 s run of bdaa9ce.
Every ngspice run is single-threaded (`set num_threads=1`).  `reports/ci_time.md` has each
measured run.

## Machine tools used
- ngspice 45 (batch `ngspice -b`), with the kit's PSP103 OSDI models loaded by its `.spiceinit`
- KLayout 0.30 with the kit's `run_drc.py` / `run_lvs.py`; klayout-pex 0.6.12 in its own
  Python 3.12 venv (`build/venv-pex`, created by the sign-off flow), run with run-time speed
  patches that keep its netlist (`src/padriver/signoff/kpex_fast.py`); OpenVAF, xschem (later releases)
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`). If the kit is
  elsewhere: `make PDK_ROOT=/path/to/pdks test` or `export PDK_ROOT=...`. A missing kit or
  simulator is a clear error, never a skipped test.

## Layout of the repo
| folder | concern |
|---|---|
| `src/padriver/hand/` | hand analysis as code: transformer matching (TMN) equations, synthesis, Bode–Fano bound, cascade formulas, centre-tap relations |
| `src/padriver/sim/` | the ngspice runner (run folders, corners, parallel sweeps, raw reader, loud failures); a small linear nodal solver for the network refinement |
| `src/padriver/gen/` | Hdl21 generators of the blocks and the transformer model |
| `src/padriver/benches/` | benches: DC, S-parameters/stability, load-pull, power sweep, SOA, AM-PM, two-tone, harmonic termination, Monte Carlo, the chain's power budget per block |
| `src/padriver/flows/` | the chain report, the network refinement and centre-tap choice on the simulated chain, the sign-off flow (DRC, LVS, extraction), CI's spec gate |
| `src/padriver/signoff/` | sign-off helpers: klayout-pex with its run-time speed patches (`kpex_fast.py`, run by the extraction venv's Python), the extracted netlist's reduction after TICER (`reduce.py`), the balance of the differential halves on the extraction (`balance.py`, spec row `layout_pair_balance`) |
| `src/padriver/spec/` | specification table loader and checker |
| `spec/` | the fixed specification table (`spec.json`) and its review (`REVIEW.md`); the open list (`open_failures.json`: per (row, corner) the best figure, and per row the recorded design attempts) and the unmet list (`unmet.json`) |
| `scripts/` | helper scripts: CI profile and speed-up, the skin-ladder fit table (`ladder_fit.py`), the kit's own SOA check on chain sweep points (`kit_soa_check.py`) |
| `docs/` | derivations and model justifications |
| `reports/` | committed short reports, small CSV/JSON and PNG plots |
| `tests/` | pytest; `tests/cases/` inputs written by the project; planted faults (deliberate test bugs, never used by the flow): `tests/layout_faults.py`, `tests/signoff_cell.py` |
| `build/` | every generated deck, raw file and draft (git-ignored; regenerated by any command) |

## Command line
In the venv, `padriver …` or `python -m padriver …`; SI units throughout, `--json` for JSON:

```sh
padriver tmn --f0 4e9 --ltp 10e-9 --rs 100 --cs 200e-15 --rl 50 --cl 0 --json
padriver tmn-min-ltp --f0 4e9 --rs 100 --cs 200e-15 --rl 50 --cl 0 --json
padriver cascade --g1-db 10 --pae1 0.057 --g2-db 6 --pae2 0.30 --op1db1-dbm 5 --op1db2-dbm 12 --json
padriver check reports/results/          # hold bench results against spec/spec.json
```

Design steps whose result is committed (reports/chain/design.json) rather than re-run by
`make`: `python -m padriver.flows.chain_report --search` re-synthesises the three matching
networks one at a time; `python -m padriver.flows.joint_match --write` then refines the input
balun, the inter-stage and the two gate shunts together on the simulated chain (a linear
model of the ngspice-measured stages, re-checked by ngspice; reports/chain/joint_match.json);
`python -m padriver.flows.tap_select` then re-chooses the output centre tap on the measured
chain (docs/chain.md).
