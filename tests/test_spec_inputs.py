"""Inputs the checker cannot hold: each is an error, exit 2, with one line on stderr naming the
file — never a pass, a skip or an empty list.  Missing or empty result folders, missing result
files, truncated or non-JSON open lists, NaN or infinite figures (in result files and in the
open list), a row measured at a corner the table does not name for it."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from padriver.spec.check import check_files, load_open_list
from padriver.spec.open import OPEN_FAILURES, held, open_list
from padriver.spec.table import SpecError

CASES = Path(__file__).parent / "cases"
PASS = sorted(str(p) for p in CASES.glob("results_pass_*.json"))
DC = str(CASES / "results_pass_dc.json")


def one_error_line(capsys, *words) -> str:
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1, err
    for w in words:
        assert w in err[0], (w, err[0])
    return err[0]


# --- result files and folders ----------------------------------------------------------

def test_missing_result_file(tmp_path, capsys):
    gone = tmp_path / "results_gone.json"
    assert check_files(PASS + [str(gone)]) == 2
    one_error_line(capsys, "results_gone.json", "no such file or folder")


def test_missing_result_folder(tmp_path, capsys):
    assert check_files([str(tmp_path / "no_folder")], benches=["dc"]) == 2
    one_error_line(capsys, "no_folder", "no such file or folder")


def test_empty_result_folder(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert check_files([str(tmp_path / "empty")], benches=["dc"]) == 2
    one_error_line(capsys, "empty", "no *results*.json")


def test_no_result_path_at_all(capsys):
    assert check_files([], benches=["dc"]) == 2
    one_error_line(capsys, "no result file")


def _dc_with(tmp_path, text_edit=None, edit=None) -> str:
    d = json.loads(Path(DC).read_text())
    if edit:
        edit(d["results"])
    text = json.dumps(d, indent=1)
    if text_edit:
        text = text_edit(text)
    p = tmp_path / "results_dc.json"
    p.write_text(text)
    return str(p)


def _idd_q_tt(results):
    return next(r for r in results if r["row"] == "idd_q" and r["corner"] == "tt")


@pytest.mark.parametrize("token", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_figure_in_a_result_file(tmp_path, capsys, token):
    def edit(results):
        _idd_q_tt(results)["value"] = 123.25
    path = _dc_with(tmp_path, text_edit=lambda t: t.replace("123.25", token), edit=edit)
    assert token in Path(path).read_text()
    assert check_files([path], benches=["dc"]) == 2
    one_error_line(capsys, "results_dc.json", token, "not a finite number")


def test_figure_given_as_text_nan(tmp_path, capsys):
    path = _dc_with(tmp_path, edit=lambda res: _idd_q_tt(res).__setitem__("value", "nan"))
    assert check_files([path], benches=["dc"]) == 2
    one_error_line(capsys, "results_dc.json", "idd_q", "finite number")


@pytest.mark.parametrize("row, corner, bench", [
    ("idd_q", "ff@125C", "dc"),        # a valid corner name the row does not list
    ("idd_q", "tt_mc", "dc"),
    ("hd2_ct", "tt", "mc_hd2"),        # a Monte Carlo row at a plain corner
    ("stage_gain_ss", "ss@125C", "postlayout"),
])
def test_row_at_a_corner_the_table_does_not_name(tmp_path, capsys, row, corner, bench):
    p = tmp_path / f"results_{bench}.json"
    p.write_text(json.dumps({"bench": bench, "results": [
        {"row": row, "corner": corner, "value": 0.0, "where": "test case"}]}))
    assert check_files([str(p)], benches=[bench]) == 2
    one_error_line(capsys, p.name, row, repr(corner), "does not name")


# --- the open list -----------------------------------------------------------------------

def _low_gain(tmp_path) -> str:
    d = json.loads((CASES / "results_pass_sparams.json").read_text())
    for r in d["results"]:
        if r["row"] == "gain_ss" and r["corner"] in ("tt", "ss@125C"):
            r["value"] = {"tt": 9.0, "ss@125C": 8.0}[r["corner"]]
    p = tmp_path / "results_sparams.json"
    p.write_text(json.dumps(d))
    return str(p)


def _list_text() -> str:
    return (CASES / "open_failures_gain.json").read_text()


def test_the_case_list_itself_holds(tmp_path):
    assert check_files([_low_gain(tmp_path)], benches=["sparams"],
                       open_failures=str(CASES / "open_failures_gain.json")) == 0


def _edited(edit):
    d = json.loads(_list_text())
    edit(d)
    return json.dumps(d, indent=1)


def _entry(d):
    return d["rows"]["gain_ss"]["corners"]["tt"]


# one recorded attempt on a row, as the open list keeps them (round, change, figures, where)
_ATTEMPT = {"round": "8", "change": "windings as skin-effect ladders",
            "figures": {"tt": 9.1, "ss@125C": 7.9}, "where": "CI short form"}

BAD_LISTS = {
    "missing": None,
    "empty_file": "",
    "truncated_half": _list_text()[: len(_list_text()) // 2],
    "truncated_to_brace": "{",
    "not_json": "rows: gain_ss tt 9.0\n",
    "empty_object": "{}",
    "no_about": _edited(lambda d: d.pop("about")),
    "rows_a_list": _edited(lambda d: d.__setitem__("rows", [])),
    "best_nan": _list_text().replace('"best": 9.0', '"best": NaN'),
    "best_infinity": _list_text().replace('"best": 9.0', '"best": Infinity'),
    "best_text": _edited(lambda d: _entry(d).__setitem__("best", "9.0")),
    "resolution_nan": _list_text().replace('"value": 0.05', '"value": NaN'),
    "resolution_zero": _edited(lambda d: d["rows"]["gain_ss"]["resolution"].__setitem__(
        "value", 0)),
    "resolution_negative": _edited(lambda d: d["rows"]["gain_ss"]["resolution"].__setitem__(
        "value", -0.05)),
    "resolution_without_why": _edited(lambda d: d["rows"]["gain_ss"]["resolution"].pop("why")),
    "long_form_minus_infinity": _list_text().replace('"figure": 8.2', '"figure": -Infinity'),
    "entry_without_where": _edited(lambda d: _entry(d).pop("where")),
    "entry_without_why": _edited(lambda d: _entry(d).pop("why")),
    "entry_unknown_key": _edited(lambda d: _entry(d).__setitem__("reason", "x")),
    "unknown_row": _edited(lambda d: d["rows"].__setitem__("no_such_row",
                                                           d["rows"]["gain_ss"])),
    "corner_not_the_rows": _edited(lambda d: d["rows"]["gain_ss"]["corners"].__setitem__(
        "tt_mc", dict(_entry(d)))),
    "best_meets_the_limit": _edited(lambda d: _entry(d).__setitem__("best", 15.0)),
    "no_corners": _edited(lambda d: d["rows"]["gain_ss"].__setitem__("corners", {})),
    "old_format": json.dumps({"about": "x", "rows": {"gain_ss": "reason text"}}),
    "attempts_empty": _edited(lambda d: d["rows"]["gain_ss"].__setitem__("attempts", [])),
    "attempt_without_change": _edited(lambda d: d["rows"]["gain_ss"].__setitem__(
        "attempts", [{k: v for k, v in _ATTEMPT.items() if k != "change"}])),
    "attempt_unknown_key": _edited(lambda d: d["rows"]["gain_ss"].__setitem__(
        "attempts", [dict(_ATTEMPT, verdict="met")])),
    "attempt_figure_nan": _edited(lambda d: d["rows"]["gain_ss"].__setitem__(
        "attempts", [dict(_ATTEMPT, figures={"tt": float("nan")})])),
    "attempt_corner_not_the_rows": _edited(lambda d: d["rows"]["gain_ss"].__setitem__(
        "attempts", [dict(_ATTEMPT, figures={"tt_mc": 9.5})])),
    "attempt_no_figures": _edited(lambda d: d["rows"]["gain_ss"].__setitem__(
        "attempts", [dict(_ATTEMPT, figures={})])),
}


@pytest.mark.parametrize("case", list(BAD_LISTS))
def test_malformed_open_list_is_an_error(tmp_path, capsys, case):
    p = tmp_path / "open_failures.json"
    if BAD_LISTS[case] is not None:
        p.write_text(BAD_LISTS[case])
    assert check_files([_low_gain(tmp_path)], benches=["sparams"], open_failures=str(p)) == 2
    one_error_line(capsys, "open_failures.json")
    with pytest.raises(SpecError):
        load_open_list(p)
    with pytest.raises(SpecError):  # what the chain tests use: no empty list, no skip
        held([], p)


def test_recorded_attempts_load(tmp_path):
    """A row's attempts (each with its figures per corner, met or not) load and are
    counted in the unmet list's line; they do not change any verdict."""
    from padriver.spec.check import load_open_failures
    p = tmp_path / "open_failures.json"
    p.write_text(_edited(lambda d: d["rows"]["gain_ss"].__setitem__(
        "attempts", [_ATTEMPT, dict(_ATTEMPT, round="9")])))
    rows = load_open_list(p)
    assert [a.round for a in rows["gain_ss"].attempts] == ["8", "9"]
    assert rows["gain_ss"].attempts[0].figures == {"tt": 9.1, "ss@125C": 7.9}
    assert "2 recorded attempt(s), last: round 9" in load_open_failures(p)["gain_ss"]
    assert check_files([_low_gain(tmp_path)], benches=["sparams"], open_failures=str(p)) == 0


def test_committed_open_list_loads():
    entries = open_list(OPEN_FAILURES)
    assert entries and all(e.resolution > 0 for e in entries.values())


@pytest.mark.parametrize("case", ["truncated_half", "best_nan"])
def test_cli_open_list_error_exit_2_without_traceback(tmp_path, case):
    p = tmp_path / "open_failures.json"
    p.write_text(BAD_LISTS[case])
    r = subprocess.run([sys.executable, "-m", "padriver", "check", _low_gain(tmp_path),
                        "--bench", "sparams", "--open-failures", str(p)],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1 and "open_failures.json" in r.stderr


def test_cli_non_finite_result_exit_2(tmp_path):
    path = _dc_with(tmp_path, text_edit=lambda t: t.replace('"value": 1.2', '"value": NaN', 1))
    assert "NaN" in Path(path).read_text()
    r = subprocess.run([sys.executable, "-m", "padriver", "check", path, "--bench", "dc"],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 2 and "Traceback" not in r.stderr and "NaN" in r.stderr
