"""CI's spec gate: the short form of the chain-level benches that pytest does not run, then
the whole specification table held against every result at CI's corners.

`make test` runs pytest first; its chain tests leave their result files in
build/chain/test_short (DC, S-parameters, stability, gamma_opt_out) and
build/chain_ls/test_short (power sweep, PAE, AM-PM, SOA), and tests/test_montecarlo.py the
30-sample fixed-seed mismatch Monte Carlo on the chain (hd2_ct, build/mc/test_short).  This
flow adds the two-tone IM3 (short form), the with/without
2nd-harmonic termination comparison and the chain AM-AM/AM-PM against bias (both short
forms; they read back the power-sweep runs pytest left for the designed chain), then prints
the table: row, corner, requested figure, limit, measured value, margin.  The post-layout rows
(the output stage's extraction, ci size, tt: build/postlayout/test, left by
tests/test_postlayout.py) are held in a second table; `make signoff` holds them at full size.
The layout row (layout_pair_balance: the signoff flow's balance step on the ci-size
extraction, build/signoff/ci/pa_output_stage/balance) is held in a third.  `hold` holds the
three tables (without running a bench) and returns the worst of their verdicts: any failing,
missing or regressed row fails the gate (1), a malformed input or a stale open-list entry is
an error (2).  A (row, corner) listed in spec/open_failures.json fails its limit as
"FAIL (open)" while its figure stays within its best minus the row's resolution; each table
prints the open list's entries it judges, with their best figures.
"""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path
from typing import Sequence

from ..benches import chain_ampm, harmonic_termination, montecarlo, two_tone
from ..benches.chain_benches import SHORT_CORNERS
from ..sim.ngspice import BUILD
from ..spec.check import check_files
from ..spec.open import OPEN_FAILURES
from ..spec.table import load_table

CI = BUILD / "ci"
FROM_PYTEST = (BUILD / "chain" / "test_short", BUILD / "chain_ls" / "test_short",
               montecarlo.SHORT_OUT)
# the output stage's post-layout bench, run by tests/test_postlayout.py on the ci-size layout
# at tt (ff and ss, full size: make signoff); its rows are held apart from the chain's
POSTLAYOUT = BUILD / "postlayout" / "test"
POSTLAYOUT_BENCH = "postlayout"
POSTLAYOUT_CORNERS = ("tt",)
# the layout rows (balance of the differential halves), written by the signoff flow's balance
# step on the ci-size extraction (tests/conftest.py runs it); geometry: typical extraction
LAYOUT = BUILD / "signoff" / "ci" / "pa_output_stage" / "balance"
LAYOUT_BENCH = "layout_balance"
LAYOUT_CORNERS = ("tt",)


def _timed(name: str, fn, argv: list[str]) -> int:
    """Run one step and print its wall time and the CPU time of the simulations it ran (the
    children's, summed over both cores): CI's time budget is read from these lines."""
    w0, t0 = time.time(), os.times()
    rc = fn(argv)
    t1 = os.times()
    cpu = t1.children_user + t1.children_system - t0.children_user - t0.children_system
    print(f"ci_check: {name}: {time.time() - w0:.0f} s wall, {cpu:.0f} s CPU in simulations",
          flush=True)
    return rc


def main() -> int:
    missing = [str(p) for p in (*FROM_PYTEST, POSTLAYOUT, LAYOUT) if not p.is_dir()]
    if missing:
        print(f"ci_check: error: no results from the pytest chain benches in {', '.join(missing)}"
              " (run pytest first: make test)", file=sys.stderr)
        return 2
    rc = _timed("two-tone", two_tone.main,
                ["--short", "--dut", "chain", "--corners", ",".join(SHORT_CORNERS),
                 "--out", str(CI / "two_tone")])
    if rc:
        return rc
    # no spec rows of their own: a failed or unsettled simulation raises and fails the gate
    rc = _timed("harmonic termination", harmonic_termination.main,
                ["--out", str(CI / "harmonic_termination")])
    if rc:
        return rc
    rc = _timed("chain AM-PM", chain_ampm.main, ["--out", str(CI / "ampm")])
    if rc:
        return rc
    return hold([*FROM_PYTEST, CI / "two_tone"], POSTLAYOUT, LAYOUT)


def hold(chain: Sequence[Path], postlayout: Path, layout: Path,
         open_failures: Path = OPEN_FAILURES, table: str | None = None) -> int:
    """The three tables (chain rows at CI's corners, post-layout rows, layout rows) held
    against their result folders; the exit status is the worst of the three (a missing
    folder is an error, 2, in the table that reads it)."""
    print("\n== specification table, CI corners ==")
    chain_benches = sorted({b for r in load_table(table) for b in r.benches}
                           - {POSTLAYOUT_BENCH, LAYOUT_BENCH})
    rc_chain = check_files([*map(str, chain)], table=table, benches=chain_benches,
                           corners=[*SHORT_CORNERS, "tt_mc"], open_failures=str(open_failures))
    print("\n== post-layout rows: the ci-size output stage's extraction, "
          f"{', '.join(POSTLAYOUT_CORNERS)} ==")
    rc_post = check_files([str(postlayout)], table=table, benches=[POSTLAYOUT_BENCH],
                          corners=list(POSTLAYOUT_CORNERS), open_failures=str(open_failures))
    print("\n== layout rows: the ci-size output stage's extraction, balance of its halves ==")
    rc_layout = check_files([str(layout)], table=table, benches=[LAYOUT_BENCH],
                            corners=list(LAYOUT_CORNERS), open_failures=str(open_failures))
    rc = max(rc_chain, rc_post, rc_layout)
    print(f"\nci_check: chain {rc_chain}, post-layout {rc_post}, layout {rc_layout}: "
          f"{'pass' if rc == 0 else 'FAIL' if rc == 1 else 'ERROR'} (exit {rc})")
    return rc


if __name__ == "__main__":
    sys.exit(main())
