"""CI's spec gate: the short form of the chain-level benches that pytest does not run, then
the whole specification table held against every result at CI's corners.

`make test` runs pytest first; its chain tests leave their result files in
build/chain/test_short (DC, S-parameters, stability, gamma_opt_out) and
build/chain_ls/test_short (power sweep, PAE, AM-PM, SOA).  This flow adds the two-tone IM3
(short form), the 30-sample fixed-seed mismatch Monte Carlo on the chain, the with/without
2nd-harmonic termination comparison and the chain AM-AM/AM-PM against bias (both short
forms; they read back the power-sweep runs pytest left for the designed chain), then prints
the table: row, corner, brief figure, limit, measured value, margin.  The post-layout rows
(the output stage's extraction, ci size, tt: build/postlayout/test, left by
tests/test_postlayout.py) are held in a second table; `make signoff` holds them at full size.
The layout row (layout_pair_balance: the signoff flow's balance step on the ci-size
extraction, build/signoff/ci/pa_output_stage/balance) is held in a third.  Any failing or missing row
fails the gate, except rows listed in spec/open_failures.json (shown as "FAIL (open)"; a listed
row that passes is an error, so the list cannot go stale).
"""
from __future__ import annotations

import os
import sys
import time

from ..benches import chain_ampm, harmonic_termination, montecarlo, two_tone
from ..benches.chain_benches import SHORT_CORNERS
from ..sim.ngspice import BUILD
from ..spec.check import check_files
from ..spec.open import OPEN_FAILURES
from ..spec.table import load_table

CI = BUILD / "ci"
FROM_PYTEST = (BUILD / "chain" / "test_short", BUILD / "chain_ls" / "test_short")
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
MC_SAMPLES = 30
# transient length of the HD2 bench on the chain: its bias network settles with a ~12 ns time
# constant (docs/chain.md), and with the round-5 tap the 40-period default (10 ns at 4 GHz)
# left the fundamental moving by 0.3 % between the last two windows
MC_PERIODS = 100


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
    rc = _timed("Monte Carlo", montecarlo.main,
                ["--n", str(MC_SAMPLES), "--dut", "chain", "--out", str(CI / "mc"),
                 "--root", str(CI / "mc_sim"), "--periods", str(MC_PERIODS)])
    if rc:  # the bench itself failed (a sample did not simulate): not a spec verdict
        return rc
    # no spec rows of their own: a failed or unsettled simulation raises and fails the gate
    rc = _timed("harmonic termination", harmonic_termination.main,
                ["--out", str(CI / "harmonic_termination")])
    if rc:
        return rc
    rc = _timed("chain AM-PM", chain_ampm.main, ["--out", str(CI / "ampm")])
    if rc:
        return rc
    print("\n== specification table, CI corners ==")
    chain_benches = sorted({b for r in load_table() for b in r.benches}
                           - {POSTLAYOUT_BENCH, LAYOUT_BENCH})
    rc_chain = check_files([*map(str, FROM_PYTEST), str(CI / "two_tone"), str(CI / "mc")],
                           benches=chain_benches, corners=[*SHORT_CORNERS, "tt_mc"],
                           open_failures=str(OPEN_FAILURES))
    print("\n== post-layout rows: the ci-size output stage's extraction, "
          f"{', '.join(POSTLAYOUT_CORNERS)} ==")
    rc_post = check_files([str(POSTLAYOUT)], benches=[POSTLAYOUT_BENCH],
                          corners=list(POSTLAYOUT_CORNERS), open_failures=str(OPEN_FAILURES))
    print("\n== layout rows: the ci-size output stage's extraction, balance of its halves ==")
    rc_layout = check_files([str(LAYOUT)], benches=[LAYOUT_BENCH], corners=list(LAYOUT_CORNERS),
                            open_failures=str(OPEN_FAILURES))
    return max(rc_chain, rc_post, rc_layout)


if __name__ == "__main__":
    sys.exit(main())
