"""CI's spec gate (flows/ci_check.py) without its benches: `hold` holds the chain, post-layout
and layout tables against result folders and its verdict is the worst of the three; `main`
refuses to start when a folder pytest should have left is missing.  Result folders are
written to tmp from the table's limits."""
from __future__ import annotations

import itertools
import json

import pytest

from padriver.flows import ci_check
from padriver.spec.check import load_open_list, open_entries
from padriver.spec.open import OPEN_FAILURES
from padriver.spec.table import load_table

TABLE = load_table()
CHAIN_CORNERS = (*ci_check.SHORT_CORNERS, "tt_mc")
TABLES = ("chain", "postlayout", "layout")


def _passing(row) -> float:
    step = max(1.0, 0.1 * abs(row.limit))
    return row.limit + step if row.kind == "min" else row.limit - step


def _past(row) -> float:
    step = 1e-3 * max(1.0, abs(row.limit))
    return row.limit - step if row.kind == "min" else row.limit + step


def _write(folder, bench: str, res: list[dict]):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"results_{bench}.json").write_text(json.dumps({"bench": bench, "results": res}))


def folders(tmp_path, verdicts: dict[str, int]) -> dict:
    """One result folder per table, CI's corners, every row passing (listed open entries at
    their best).  verdicts[table] = 1 puts one row of that table just past its limit,
    2 puts a non-finite figure in its folder (malformed input)."""
    entries = open_entries(load_open_list(OPEN_FAILURES))
    where = {"chain": (set(CHAIN_CORNERS), lambda b: b not in (ci_check.POSTLAYOUT_BENCH,
                                                               ci_check.LAYOUT_BENCH)),
             "postlayout": (set(ci_check.POSTLAYOUT_CORNERS),
                            lambda b: b == ci_check.POSTLAYOUT_BENCH),
             "layout": (set(ci_check.LAYOUT_CORNERS), lambda b: b == ci_check.LAYOUT_BENCH)}
    out = {}
    for table, (corners, mine) in where.items():
        by_bench: dict[str, list] = {}
        spoiled = False
        for r in TABLE:
            bench = next((b for b in r.benches if mine(b)), None)
            if bench is None:
                continue
            for c in r.corners:
                if c not in corners:
                    continue
                v = entries[r.name, c].best if (r.name, c) in entries else _passing(r)
                if verdicts.get(table) == 1 and not spoiled and (r.name, c) not in entries:
                    v, spoiled = _past(r), True
                by_bench.setdefault(bench, []).append(
                    {"row": r.name, "corner": c, "value": v, "where": "test case"})
        folder = tmp_path / table
        for bench, res in by_bench.items():
            _write(folder, bench, res)
        if verdicts.get(table) == 2:
            bench, res = next(iter(by_bench.items()))
            (folder / f"results_{bench}.json").write_text(
                json.dumps({"bench": bench, "results": res}).replace(
                    f'"value": {json.dumps(res[0]["value"])}', '"value": NaN', 1))
        out[table] = folder
    return out


def _hold(f) -> int:
    return ci_check.hold([f["chain"]], f["postlayout"], f["layout"])


def test_all_tables_pass(tmp_path, capsys):
    assert _hold(folders(tmp_path, {})) == 0
    out = capsys.readouterr().out
    # the open list is printed per (row, corner) with its best figure
    for (row, corner), e in open_entries(load_open_list(OPEN_FAILURES)).items():
        if corner in CHAIN_CORNERS:
            assert any(l.split()[:3] == [row, corner, f"{e.best:g}"] for l in out.splitlines())
    assert "requested" in out.splitlines()[2] and "brief" not in out


@pytest.mark.parametrize("table", TABLES)
def test_a_failure_in_any_one_table_fails_the_gate(tmp_path, capsys, table):
    assert _hold(folders(tmp_path, {table: 1})) == 1
    assert " FAIL\n" in capsys.readouterr().out


@pytest.mark.parametrize("verdicts", [dict(zip(TABLES, p)) for p in
                                      itertools.permutations((0, 1, 2))],
                         ids=lambda v: "-".join(map(str, v.values())))
def test_the_worst_table_sets_the_verdict_in_any_order(tmp_path, verdicts):
    """An error (2) in one table and a failure (1) in another, in each order: the gate
    returns 2; taking the least, the first or the last table's verdict would not."""
    assert _hold(folders(tmp_path, verdicts)) == 2


@pytest.mark.parametrize("a, b", list(itertools.permutations(TABLES, 2)))
def test_a_failure_beside_a_pass_in_both_orders(tmp_path, a, b):
    assert _hold(folders(tmp_path, {a: 1, b: 0})) == 1


@pytest.mark.parametrize("table", TABLES)
def test_a_missing_folder_is_an_error(tmp_path, capsys, table):
    f = folders(tmp_path, {})
    f[table] = tmp_path / "nowhere"
    assert _hold(f) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "nowhere" in err[0] and "no such file or folder" in err[0]


@pytest.mark.parametrize("table", TABLES)
def test_an_empty_folder_is_an_error(tmp_path, table):
    f = folders(tmp_path, {})
    empty = tmp_path / "empty"
    empty.mkdir()
    f[table] = empty
    assert _hold(f) == 2


def test_a_regressed_open_entry_fails_the_gate(tmp_path, capsys):
    f = folders(tmp_path, {})
    p = f["chain"] / "results_pin_sweep.json"
    d = json.loads(p.read_text())
    for r in d["results"]:
        if (r["row"], r["corner"]) == ("psat", "ss@125C"):
            r["value"] -= 1.0
    p.write_text(json.dumps(d))
    assert _hold(f) == 1
    assert any(l.startswith("psat ") and l.rstrip().endswith("REGRESSED")
               for l in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("gone", ["chain", "postlayout", "layout"])
def test_main_refuses_to_start_without_the_pytest_folders(tmp_path, monkeypatch, capsys, gone):
    """main() checks the folders pytest leaves before running any bench: a missing one is
    an error (2) naming it, and no bench runs."""
    f = folders(tmp_path, {})
    paths = {"chain": (f["chain"], f["chain"]), "postlayout": f["postlayout"],
             "layout": f["layout"]}
    missing = tmp_path / f"missing_{gone}"
    if gone == "chain":
        paths["chain"] = (f["chain"], missing)
    else:
        paths[gone] = missing
    monkeypatch.setattr(ci_check, "FROM_PYTEST", paths["chain"])
    monkeypatch.setattr(ci_check, "POSTLAYOUT", paths["postlayout"])
    monkeypatch.setattr(ci_check, "LAYOUT", paths["layout"])

    def no_bench(*a, **k):
        raise AssertionError("a bench ran although an input folder is missing")
    monkeypatch.setattr(ci_check, "_timed", no_bench)
    assert ci_check.main() == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(missing) in err[0]
