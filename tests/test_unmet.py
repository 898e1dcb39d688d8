"""The unmet list: well formed, not stale, and its staleness check bites."""
import json

import pytest

from padriver.spec import unmet
from padriver.spec.table import SpecError


def test_committed_list_is_well_formed_and_not_stale():
    entries = unmet.load_unbuilt()
    assert entries, "the brief's later releases are not built: the list cannot be empty"
    assert unmet.stale(entries) == []
    assert unmet.main([]) == 0


def test_signoff_views_not_built_are_listed():
    ids = {e["id"] for e in unmet.load_unbuilt()}
    for need in ("layout:pa_driver", "layout:bias_core", "layout:bias_replica",
                 "layout:pa_core", "pex:pa_core", "postlayout:chain"):
        assert need in ids


def test_built_part_makes_the_entry_stale(tmp_path):
    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "x.py").write_text("def check_shields():\n    pass\n")
    e = {"id": "a", "release": 3, "issue": None, "what": "w",
         "built_when": {"path": "src/x.py", "symbol": "def check_shields"}}
    assert unmet.stale([e], tmp_path) == ["a"]
    e2 = dict(e, built_when={"path": "src/x.py", "symbol": "def check_other"})
    assert unmet.stale([e2], tmp_path) == []
    e3 = dict(e, built_when={"path": "src/y.py"})
    assert unmet.stale([e3], tmp_path) == []


@pytest.mark.parametrize("bad", [
    {"unbuilt": [{"id": "a", "release": 3, "issue": None, "what": ""
                  , "built_when": {"path": "p"}}]},
    {"unbuilt": [{"id": "a", "release": 3, "issue": None, "what": "w"}]},
    {"unbuilt": [{"id": "a", "release": 3, "issue": None, "what": "w",
                  "built_when": {"path": "p", "other": 1}}]},
    {"rows": {}},
])
def test_malformed_list_is_an_error(tmp_path, bad):
    p = tmp_path / "u.json"
    p.write_text(json.dumps(bad))
    with pytest.raises(SpecError):
        unmet.load_unbuilt(p)
