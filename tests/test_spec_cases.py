"""Cases generated from the specification table (spec/spec.json) and the open list
(spec/open_failures.json): a new row, corner or open entry gets its cases without a new test.

For every row: every corner at the limit passes (fails when the limit is strict), just inside
passes and just past fails; one corner just past while the row's other corners pass fails,
naming that row and corner (also with the open list applied, for every corner it does not
list); the worst of two unequal figures is judged, in both orders.  For every listed
(row, corner): at its best and at best minus the resolution it holds (FAIL (open)), just past
that it fails (REGRESSED) while the rest hold, and at the limit it is a stale entry (exit 2).
Result files are written to tmp folders; "just past" is the next float beyond the bound.
"""
from __future__ import annotations

import json
import math

import pytest

from padriver.spec.check import (OPEN, REGRESSED, STALE, check_files, evaluate, load_open_list,
                                 open_entries)
from padriver.spec.open import OPEN_FAILURES
from padriver.spec.table import DEFAULT_TABLE, load_table

TABLE = load_table()
ROWS = {r.name: r for r in TABLE}
ENTRIES = open_entries(load_open_list(OPEN_FAILURES))
PAIRS = [(r.name, c) for r in TABLE for c in r.corners]


def _id(p):
    return f"{p[0]}@{p[1]}" if isinstance(p, tuple) else str(p)


def worse(row, x: float) -> float:
    """The next float past x on the failing side of the row's limit."""
    return math.nextafter(x, -math.inf if row.kind == "min" else math.inf)


def better(row, x: float) -> float:
    return math.nextafter(x, math.inf if row.kind == "min" else -math.inf)


def passing(row) -> float:
    """A figure that meets the row's limit with room."""
    step = max(1.0, 0.1 * abs(row.limit))
    return row.limit + step if row.kind == "min" else row.limit - step


def base(open_list: bool = False, table=TABLE, entries=ENTRIES) -> dict:
    """(row, corner) -> figures: every corner passing, or, with the open list, every listed
    (row, corner) at its best."""
    vals = {(r.name, c): [passing(r)] for r in table for c in r.corners}
    if open_list:
        for k, e in entries.items():
            vals[k] = [e.best]
    return vals


def write(tmp_path, vals: dict, table=TABLE) -> list[str]:
    """One result file per bench (the row's first bench), in the order given."""
    rows = {r.name: r for r in table}
    by_bench: dict[str, list] = {}
    for (name, corner), vs in vals.items():
        for v in vs:
            by_bench.setdefault(rows[name].benches[0], []).append(
                {"row": name, "corner": corner, "value": v, "where": "generated case"})
    out = []
    for bench, res in by_bench.items():
        p = tmp_path / f"results_{bench}.json"
        p.write_text(json.dumps({"bench": bench, "results": res}))
        out.append(str(p))
    return out


def status_lines(out: str, status: str) -> list[str]:
    return [l for l in out.splitlines() if l.rstrip().endswith(status)]


def test_generated_base_passes(tmp_path, capsys):
    assert check_files(write(tmp_path, base())) == 0
    # and with the open list, every listed (row, corner) at its best holds as FAIL (open)
    assert check_files(write(tmp_path, base(open_list=True)),
                       open_failures=str(OPEN_FAILURES)) == 0
    out = capsys.readouterr().out
    assert len(status_lines(out, OPEN)) == 2 * len(ENTRIES)  # the table and the open list
    for (name, corner), e in ENTRIES.items():
        assert any(l.split()[:3] == [name, corner, f"{e.best:g}"] for l in out.splitlines()), \
            (name, corner)


# --- limits: at, just inside, just past -----------------------------------------------

@pytest.mark.parametrize("name", list(ROWS))
def test_at_the_limit(tmp_path, capsys, name):
    """Every corner of the row exactly at the limit: passes, or fails when strict."""
    r = ROWS[name]
    vals = base()
    for c in r.corners:
        vals[name, c] = [r.limit]
    rc = check_files(write(tmp_path, vals))
    fails = status_lines(capsys.readouterr().out, "FAIL")
    if r.strict:
        assert rc == 1
        assert sorted(l.split()[1] for l in fails) == sorted(r.corners)
        assert all(l.startswith(name + " ") for l in fails)
    else:
        assert rc == 0 and not fails


@pytest.mark.parametrize("name", list(ROWS))
def test_just_inside_passes_just_past_fails(tmp_path, name):
    r = ROWS[name]
    vals = base()
    for c in r.corners:
        vals[name, c] = [better(r, r.limit)]
    assert check_files(write(tmp_path, vals)) == 0
    for c in r.corners:
        vals[name, c] = [worse(r, r.limit)]
    recs = evaluate(write(tmp_path, vals))
    assert {(x["row"], x["corner"]) for x in recs if x["status"] != "PASS"} == \
        {(name, c) for c in r.corners}


@pytest.mark.parametrize("pair", PAIRS, ids=_id)
def test_one_corner_just_past_fails_naming_it(tmp_path, capsys, pair):
    name, corner = pair
    r = ROWS[name]
    vals = base()
    vals[pair] = [worse(r, r.limit)]
    assert check_files(write(tmp_path, vals)) == 1
    fails = status_lines(capsys.readouterr().out, "FAIL")
    assert len(fails) == 1 and fails[0].split()[:2] == [name, corner]


@pytest.mark.parametrize("pair", [p for p in PAIRS if p not in ENTRIES], ids=_id)
def test_unlisted_corner_just_past_fails_with_the_open_list(tmp_path, capsys, pair):
    """With the open list applied (every listed entry at its best), a corner it does not list
    is held to the limit like any row, also a corner of a listed row."""
    name, corner = pair
    vals = base(open_list=True)
    vals[pair] = [worse(ROWS[name], ROWS[name].limit)]
    assert check_files(write(tmp_path, vals), open_failures=str(OPEN_FAILURES)) == 1
    fails = status_lines(capsys.readouterr().out, " FAIL")
    assert len(fails) == 1 and fails[0].split()[:2] == [name, corner]


# --- the worst of unequal figures, in both orders -------------------------------------

@pytest.mark.parametrize("order", ["pass_first", "fail_first"])
@pytest.mark.parametrize("name", list(ROWS))
def test_worst_of_unequal_figures(tmp_path, name, order):
    """Two figures for one (row, corner), one passing and one just past the limit: the row
    fails with the failing one, whichever comes first (min and max swapped would pass)."""
    r = ROWS[name]
    corner = r.corners[0]
    good, bad = passing(r), worse(r, r.limit)
    vals = base()
    vals[name, corner] = [good, bad] if order == "pass_first" else [bad, good]
    rec = next(x for x in evaluate(write(tmp_path, vals)) if (x["row"], x["corner"]) ==
               (name, corner))
    assert rec["status"] == "FAIL" and rec["measured"] == bad
    # two passing figures: the one nearer the limit is the one judged
    near = better(r, r.limit)
    vals[name, corner] = [good, near] if order == "pass_first" else [near, good]
    rec = next(x for x in evaluate(write(tmp_path, vals)) if (x["row"], x["corner"]) ==
               (name, corner))
    assert rec["status"] == "PASS" and rec["measured"] == near


# --- the open list's ratchet, per listed (row, corner) --------------------------------

@pytest.mark.parametrize("pair", list(ENTRIES), ids=_id)
def test_listed_corner_holds_to_best_minus_resolution(tmp_path, capsys, pair):
    e = ENTRIES[pair]
    r = ROWS[e.row]
    vals = base(open_list=True)
    vals[pair] = [e.allowed]  # exactly best minus the resolution (plus, for a max-limit)
    assert check_files(write(tmp_path, vals), open_failures=str(OPEN_FAILURES)) == 0
    assert len(status_lines(capsys.readouterr().out, OPEN)) == 2 * len(ENTRIES)
    assert not r.passes(e.allowed)  # past best, so still past the limit


@pytest.mark.parametrize("pair", list(ENTRIES), ids=_id)
def test_listed_corner_regressed_past_its_resolution_fails(tmp_path, capsys, pair):
    """One listed (row, corner) just past best minus its resolution while the rest hold:
    the check fails, naming that row and corner as REGRESSED."""
    e = ENTRIES[pair]
    vals = base(open_list=True)
    vals[pair] = [worse(ROWS[e.row], e.allowed)]
    assert check_files(write(tmp_path, vals), open_failures=str(OPEN_FAILURES)) == 1
    out = capsys.readouterr().out
    reg = status_lines(out, REGRESSED)
    assert reg and all(l.split()[:2] == [e.row, e.corner] for l in reg)
    assert len(status_lines(out, OPEN)) == 2 * (len(ENTRIES) - 1)  # table + open list


@pytest.mark.parametrize("pair", list(ENTRIES), ids=_id)
def test_listed_corner_meeting_its_limit_is_stale(tmp_path, capsys, pair):
    e = ENTRIES[pair]
    r = ROWS[e.row]
    vals = base(open_list=True)
    vals[pair] = [r.limit if not r.strict else better(r, r.limit)]
    assert check_files(write(tmp_path, vals), open_failures=str(OPEN_FAILURES)) == 2
    cap = capsys.readouterr()
    assert any(l.split()[:2] == [e.row, e.corner] and STALE in l for l in cap.out.splitlines())
    err = cap.err.strip().splitlines()
    assert len(err) == 1 and f"{e.row} at {e.corner}" in err[0]


# --- every limit kind, strict max included, on a table made for the test --------------

KINDS = {"kmin": {"min": 10.0}, "kmin_strict": {"min": 10.0, "strict": True},
         "kmax": {"max": 10.0}, "kmax_strict": {"max": 10.0, "strict": True}}


@pytest.fixture
def kinds_table(tmp_path):
    t = json.loads(DEFAULT_TABLE.read_text())
    tpl = next(d for d in t["rows"] if d["name"] == "idd_q")
    t["rows"] = [dict(tpl, name=n, limit=lim, bench="dc", corners=["tt", "ss"])
                 for n, lim in KINDS.items()]
    p = tmp_path / "spec.json"
    p.write_text(json.dumps(t))
    o = tmp_path / "open.json"
    o.write_text(json.dumps({"about": "test case", "rows": {
        n: {"resolution": {"value": 0.5, "why": "test case"}, "why": "test case",
            "corners": {"tt": {"best": 8.0 if "min" in n else 12.0, "where": "test case",
                               "why": "test case"}}} for n in KINDS}}))
    return str(p), str(o)


@pytest.mark.parametrize("name", list(KINDS))
def test_each_limit_kind_at_and_past_its_limit(tmp_path, kinds_table, name):
    table, _ = kinds_table
    rows = {r.name: r for r in load_table(table)}
    r = rows[name]
    vals = base(table=rows.values())
    d = tmp_path / "res"
    d.mkdir()
    vals[name, "ss"] = [r.limit]
    assert check_files(write(d, vals, rows.values()), table=table) == (1 if r.strict else 0)
    vals[name, "ss"] = [better(r, r.limit)]
    assert check_files(write(d, vals, rows.values()), table=table) == 0
    vals[name, "ss"] = [worse(r, r.limit)]
    assert check_files(write(d, vals, rows.values()), table=table) == 1


@pytest.mark.parametrize("name", list(KINDS))
def test_each_limit_kind_ratchet(tmp_path, kinds_table, name):
    table, opened = kinds_table
    rows = {r.name: r for r in load_table(table)}
    r = rows[name]
    entries = open_entries(load_open_list(opened, table))
    vals = base(open_list=True, table=rows.values(), entries=entries)
    d = tmp_path / "res"
    d.mkdir()
    e = entries[name, "tt"]
    assert e.allowed == (7.5 if r.kind == "min" else 12.5)
    for v, rc in ((e.best, 0), (e.allowed, 0), (worse(r, e.allowed), 1), (better(r, e.best), 0)):
        vals[name, "tt"] = [v]
        assert check_files(write(d, vals, rows.values()), table=table, open_failures=opened) \
            == rc, v
    # two figures at the listed corner, one holding and one regressed, in both orders
    for pair in ([e.best, worse(r, e.allowed)], [worse(r, e.allowed), e.best]):
        vals[name, "tt"] = pair
        assert check_files(write(d, vals, rows.values()), table=table, open_failures=opened) == 1
