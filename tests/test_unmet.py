"""The unmet list: well formed, not stale, every required part in it, and each of its checks
bites: a part not built yet is listed, a misnamed gate and a stale entry are errors, a cut or
non-JSON list is an error, an entry deleted without its part built is an error."""
import json

import pytest

from padriver.spec import unmet
from padriver.spec.table import SpecError


def test_committed_list_is_well_formed_and_not_stale(capsys):
    lists = unmet.load()
    assert lists["unbuilt"], "the later releases are not built: the list cannot be empty"
    ids = [e["id"] for e in lists["unbuilt"] + lists["built"]]
    assert sorted(ids) == sorted(unmet.REQUIRED_PARTS)
    assert unmet.problems(lists) == []
    assert unmet.main([]) == 0
    out = capsys.readouterr().out
    assert all(f"BUILD {e['id']} " in out for e in lists["unbuilt"])


def test_signoff_views_not_built_are_listed():
    ids = {e["id"] for e in unmet.load()["unbuilt"]}
    for need in ("layout:pa_driver", "layout:bias_core", "layout:bias_replica",
                 "layout:pa_core", "pex:pa_core", "postlayout:chain"):
        assert need in ids


def test_list_names_no_tracker_numbers():
    text = unmet.UNMET.read_text()
    assert "issue" not in text.lower() and "#" not in text
    for e in unmet.load()["unbuilt"]:
        assert "issue" not in e


# --- a small suite and list of its own ----------------------------------------------------

def entry(pid, gate, release=3):
    return {"id": pid, "release": release, "what": f"part {pid}", "gate": gate}


def tgate(node):
    return {"test": node}


@pytest.fixture
def repo(tmp_path):
    """A suite with one built test file: tests/test_built.py::test_done, ::TestK::test_m."""
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_built.py").write_text(
        "def test_done():\n    assert True\n\n\nclass TestK:\n    def test_m(self):\n"
        "        assert True\n")
    return tmp_path


def write_list(path, unbuilt, built=(), **extra):
    path.write_text(json.dumps({"about": "x", "unbuilt": list(unbuilt), "built": list(built),
                                **extra}))
    return path


PID = "layout:pa_driver"  # a required part, for lists run through the command


def run_main(tmp_path, repo, unbuilt, built=()):
    """The command on the committed list with these entries in place of their ids' (the
    committed gates do not exist in `repo`), against an empty open list."""
    mine = {e["id"] for e in [*unbuilt, *built]}
    rest = [e for e in unmet.load()["unbuilt"] if e["id"] not in mine]
    lst = write_list(tmp_path / "unmet.json", [*unbuilt, *rest], built)
    opened = tmp_path / "open.json"
    opened.write_text(json.dumps({"about": "no open rows", "rows": {}}))
    argv = ["--list", str(lst), "--open-failures", str(opened), "--repo", str(repo)]
    return unmet.main(argv), lst


def load_small(path, ids):
    return unmet.load(path, required=tuple(ids))


def test_not_built_yet_is_listed(repo, tmp_path):
    e = entry("a", tgate("tests/test_new_part.py::test_new_part"))
    lists = load_small(write_list(tmp_path / "u.json", [e]), ["a"])
    assert unmet.problems(lists, repo) == []
    assert "BUILD a (release 3)" in unmet.text(lists, {})
    # a bench the table does not have measuring those rows yet: not built either
    b = entry("b", {"bench": "postlayout_chain", "rows": ["gain_ss", "psat"]})
    assert unmet.problems({"unbuilt": [b], "built": []}, repo) == []


@pytest.mark.parametrize("gate, says", [
    # the file exists but does not define the test
    (tgate("tests/test_built.py::test_other"), "misnamed"),
    (tgate("tests/test_built.py::TestK::test_other"), "misnamed"),
    # no such file, but the test is defined in another file of the suite
    (tgate("tests/test_bulit.py::test_done"), "wrong path"),
    (tgate("tests/sub/test_built.py::TestK::test_m"), "wrong path"),
    # a bench gate on a row the table does not have, or on some of its rows only
    ({"bench": "postlayout_chain", "rows": ["gain_ss", "no_such_row"]}, "not in the spec"),
    ({"bench": "sparams", "rows": ["gain_ss", "psat"]}, "half made"),
])
def test_misnamed_gate_is_an_error(repo, tmp_path, gate, says, capsys):
    bad = unmet.problems({"unbuilt": [entry("a", gate)], "built": []}, repo)
    assert len(bad) == 1 and says in bad[0], bad
    rc, _ = run_main(tmp_path, repo, [entry(PID, gate)])
    err = capsys.readouterr().err.splitlines()
    assert rc == 2 and len(err) == 1 and says in err[0], err


@pytest.mark.parametrize("gate", [
    tgate("tests/test_built.py::test_done"),
    tgate("tests/test_built.py::TestK::test_m"),
    {"bench": "sparams", "rows": ["gain_ss", "s11"]},
])
def test_stale_entry_is_an_error(repo, tmp_path, gate, capsys):
    bad = unmet.problems({"unbuilt": [entry("a", gate)], "built": []}, repo)
    assert len(bad) == 1 and "exists" in bad[0] and "move the entry to 'built'" in bad[0], bad
    rc, _ = run_main(tmp_path, repo, [entry(PID, gate)])
    assert rc == 2
    assert capsys.readouterr().err.startswith(f"unmet list: error: {PID}: its gate")
    # the same list with the part not built yet: sound
    rc, _ = run_main(tmp_path, repo, [entry(PID, tgate("tests/test_new_part.py::test_new"))])
    assert rc == 0
    # moved to 'built' with its gate: sound
    assert unmet.problems({"unbuilt": [], "built": [entry("a", gate)]}, repo) == []


def test_built_entry_without_its_gate_is_an_error(repo, tmp_path, capsys):
    e = entry(PID, tgate("tests/test_new_part.py::test_new_part"))
    bad = unmet.problems({"unbuilt": [], "built": [e]}, repo)
    assert len(bad) == 1 and "does not exist" in bad[0], bad
    rc, _ = run_main(tmp_path, repo, [], [e])
    err = capsys.readouterr().err.splitlines()
    assert rc == 2 and len(err) == 1 and "does not exist" in err[0], err
    # built with its gate in the suite: sound, and one part fewer listed
    rc, _ = run_main(tmp_path, repo, [], [entry(PID, tgate("tests/test_built.py::test_done"))])
    assert rc == 0
    assert f"{len(unmet.REQUIRED_PARTS) - 1} part(s) not built" in capsys.readouterr().out


def test_unparsable_test_file_is_an_error(repo):
    (repo / "tests" / "test_broken.py").write_text("def test_x(:\n")
    e = entry("a", tgate("tests/test_new_part.py::test_new_part"))
    bad = unmet.problems({"unbuilt": [e], "built": []}, repo)
    assert len(bad) == 1 and "cannot parse" in bad[0], bad


def test_deleted_entry_is_an_error(tmp_path, repo):
    a = entry("a", tgate("tests/test_a.py::test_a"))
    b = entry("b", tgate("tests/test_b.py::test_b"))
    assert load_small(write_list(tmp_path / "u.json", [a, b]), ["a", "b"])
    with pytest.raises(SpecError, match="b neither listed as not built nor recorded as built"):
        load_small(write_list(tmp_path / "u.json", [a]), ["a", "b"])
    with pytest.raises(SpecError, match="not among the required parts"):
        load_small(write_list(tmp_path / "u.json", [a, b]), ["a"])
    # the committed list with one entry deleted, through the command: exit 2
    data = json.loads(unmet.UNMET.read_text())
    data["unbuilt"].pop(3)
    lst = tmp_path / "cut.json"
    lst.write_text(json.dumps(data))
    assert unmet.main(["--list", str(lst)]) == 2


@pytest.mark.parametrize("garble", ["truncated", "not_json", "empty", "missing",
                                    "no_built_key", "empty_lists", "unbuilt_only"])
def test_cut_or_non_json_list_is_an_error(tmp_path, garble):
    full = unmet.UNMET.read_text()
    lst = tmp_path / "u.json"
    if garble == "truncated":
        lst.write_text(full[: len(full) // 2])
    elif garble == "not_json":
        lst.write_text("unbuilt:\n - layout:pa_driver\n")
    elif garble == "empty":
        lst.write_text("")
    elif garble == "no_built_key":
        data = json.loads(full)
        del data["built"]
        lst.write_text(json.dumps(data))
    elif garble == "empty_lists":
        lst.write_text(json.dumps({"unbuilt": [], "built": []}))
    elif garble == "unbuilt_only":
        lst.write_text(json.dumps({"unbuilt": []}))
    with pytest.raises(SpecError):
        unmet.load(lst)
    assert unmet.main(["--list", str(lst)]) == 2


def test_missing_open_failure_list_is_an_error(tmp_path):
    assert unmet.main(["--open-failures", str(tmp_path / "none.json")]) == 2


@pytest.mark.parametrize("bad", [
    [entry("a", tgate("tests/test_a.py::test_a")) | {"what": ""}],
    [{k: v for k, v in entry("a", tgate("tests/test_a.py::test_a")).items()
      if k != "gate"}],
    [entry("a", tgate("tests/test_a.py::test_a")) | {"issue": 14}],
    [entry("a", tgate("tests/test_a.py::test_a"), release="3")],
    [entry("a", {"path": "src/x.py"})],
    [entry("a", tgate("tests/test_a.py"))],
    [entry("a", tgate("tests/test_a.py::helper"))],
    [entry("a", tgate("src/test_a.py::test_a"))],
    [entry("a", tgate("tests/a.py::test_a"))],
    [entry("a", {"test": "tests/test_a.py::test_a", "bench": "x"})],
    [entry("a", {"bench": "x", "rows": []})],
    [entry("a", {"bench": "x", "rows": ["gain_ss", "gain_ss"]})],
    # two parts not built yet on one test file
    [entry("a", tgate("tests/test_a.py::test_a")),
     entry("b", tgate("tests/test_a.py::test_b"))],
    # one id twice
    [entry("a", tgate("tests/test_a.py::test_a")),
     entry("a", tgate("tests/test_b.py::test_b"))],
])
def test_malformed_entry_is_an_error(tmp_path, bad):
    ids = sorted({e["id"] for e in bad})
    with pytest.raises(SpecError):
        load_small(write_list(tmp_path / "u.json", bad), ids)


def test_unknown_top_level_key_is_an_error(tmp_path):
    a = entry("a", tgate("tests/test_a.py::test_a"))
    with pytest.raises(SpecError):
        load_small(write_list(tmp_path / "u.json", [a], parts=["a"]), ["a"])
