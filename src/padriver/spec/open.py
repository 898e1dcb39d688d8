"""The open list (spec/open_failures.json): the (row, corner) entries the design does not meet
yet, each with its best figure and its row's resolution, for the tests and the checker.

A test that holds checker records calls `held(recs)`: every record must pass its limit or,
where its (row, corner) is listed, fail it by no more than its best minus the resolution
(FAIL (open)).  A regressed, stale (passing while listed) or missing record fails the test;
there is no xfail and no skip.
"""
from __future__ import annotations

from pathlib import Path

from .check import HELD, apply_open, load_open_list, open_entries

OPEN_FAILURES = Path(__file__).resolve().parents[3] / "spec" / "open_failures.json"


def open_list(path: str | Path = OPEN_FAILURES) -> dict:
    """(row, corner) -> OpenEntry; SpecError when the list is missing or malformed."""
    return open_entries(load_open_list(path))


def held(recs: list[dict], path: str | Path = OPEN_FAILURES) -> list[str]:
    """Apply the open list to checker records (in place) and return one line per record that
    does not hold: failing an unlisted limit, regressed past its best, stale, or missing."""
    entries = open_list(path)
    apply_open(recs, entries)
    bad = []
    for r in recs:
        if r["status"] in HELD:
            continue
        e = entries.get((r["row"], r["corner"]))
        ratchet = (f", open list: best {e.best:g}, allowed {e.allowed_text()}" if e else "")
        bad.append(f"{r['row']} {r['corner']}: {r['measured']} vs {r['limit']}{ratchet} "
                   f"({r['status']}, {r.get('where', '')})")
    return bad
