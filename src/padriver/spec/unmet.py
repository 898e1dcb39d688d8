"""The unmet list: everything of the specification that is not met yet, printed by CI at the
end of every run, pass or fail.

Two sources, one list:
* spec/open_failures.json: spec rows the design does not meet yet (measured figure, cause);
* spec/unmet.json: parts of the specification that are not built yet (layouts, views,
  benches, planted faults, options), under "unbuilt", and the parts built since, under
  "built".

Every part the project requires is named in REQUIRED_PARTS below, a second place beside the
list: each required id must stand in spec/unmet.json exactly once, either as not built or as
built, and the list may name no other id.  An entry deleted without building its part
therefore fails, and so does a part added to the list but not to REQUIRED_PARTS.

An entry (both lists): {"id", "release", "what", "gate"}.  The gate is the check whose pass
retires the part, in one of two forms:

* {"test": "tests/test_x.py::test_name"} (or "...::TestClass::test_name"): a pytest node of
  the suite, a module-level test function (or a test method of a test class) in a file
  tests/**/test_*.py, which CI's pytest run collects;
* {"bench": "<bench>", "rows": [row, ...]}: a `padriver check` bench measuring those rows of
  the specification table (CI's spec gate holds every bench the table names, and a row
  without a result fails it).

Whether a gate exists is read from the sources, without importing or running them (a test
file is parsed, the table is loaded):

test gate
  - the named file exists and defines the named test             -> the gate exists;
  - the named file exists and does not define it                 -> malformed (misnamed test);
  - the named file does not exist, and no other test file of the
    suite defines a test of that name                            -> the gate does not exist;
  - the named file does not exist, but another test file defines
    a test of that name                                          -> malformed (wrong path);
  - a test file that cannot be parsed                            -> error (undecided).
  So a gate's test name must be unique in the suite, and two parts not built yet may not
  share a test file (the first one built would make the other's entry malformed).
bench gate
  - a named row not in the specification table                   -> malformed;
  - the table has the bench measuring every named row            -> the gate exists;
  - on none of them                                              -> the gate does not exist;
  - on some but not all                                          -> malformed (half made).

An unbuilt entry whose gate does not exist is listed (not built yet).  An unbuilt entry whose
gate exists is stale, an error: whether the gate passes is decided by CI's own pytest run or
spec gate, and the entry must move to "built".  A built entry whose gate does not exist is an
error (a part recorded as built with no gate that checks it).  A wrong path can therefore not
hide a part: a misspelt file whose test exists elsewhere, or an existing file without the
test, is an error; a gate that exists nowhere keeps its part listed.

`python -m padriver.spec.unmet` prints the list; exit 0, or 2 on a missing, unreadable,
malformed or stale list (one line per problem: "unmet list: error: ...").
"""
from __future__ import annotations

import argparse
import ast
import re
import sys
from pathlib import Path

from .check import read_json, load_open_failures
from .open import OPEN_FAILURES
from .table import SpecError, load_table

REPO = Path(__file__).resolve().parents[3]
UNMET = REPO / "spec" / "unmet.json"

# Every part of the specification beyond what is built today.  An id leaves spec/unmet.json's
# "unbuilt" list only into its "built" list, with the gate that checks it.
REQUIRED_PARTS = (
    "layout:pa_driver", "layout:bias_core", "layout:bias_replica", "layout:pa_core",
    "assert:rf_shield", "pex:pa_core", "postlayout:chain", "pex:corners",
    "fault:fingers_halved", "fault:comp_pmos_removed", "fault:pa_core_layout",
    "view:symbol", "view:lef", "view:verilog_a", "doc:datasheet",
    "option:hv_cascode", "block:power_detector", "check:soa_long_form",
)

_TOP = {"about", "unbuilt", "built"}
_KEYS = {"id", "release", "what", "gate"}
_NODE = re.compile(r"^(?P<file>tests/(?:[A-Za-z0-9_]+/)*test_[A-Za-z0-9_]*\.py)"
                   r"::(?P<name>(?:Test[A-Za-z0-9_]*::)?test[A-Za-z0-9_]*)$")
_BENCH = re.compile(r"^[a-z][a-z0-9_]*$")


def _fail(msg: str):
    raise SpecError(msg)


def _check_gate(where: str, gate) -> None:
    if not isinstance(gate, dict) or set(gate) not in ({"test"}, {"bench", "rows"}):
        _fail(f"{where}: gate must be {{\"test\": \"tests/...py::test_...\"}} or "
              f"{{\"bench\": name, \"rows\": [row, ...]}}, got {gate!r}")
    if "test" in gate:
        if not isinstance(gate["test"], str) or not _NODE.match(gate["test"]):
            _fail(f"{where}: gate test {gate['test']!r} is not a pytest node id "
                  "tests/**/test_*.py::test_name (or ::TestClass::test_name)")
    else:
        rows = gate["rows"]
        if not isinstance(gate["bench"], str) or not _BENCH.match(gate["bench"]):
            _fail(f"{where}: gate bench {gate['bench']!r} is not a bench name")
        if not isinstance(rows, list) or not rows or len(set(map(str, rows))) != len(rows) \
                or not all(isinstance(r, str) and r for r in rows):
            _fail(f"{where}: gate rows must be a non-empty list of distinct row names")


def load(path: Path = UNMET, required=REQUIRED_PARTS) -> dict[str, list[dict]]:
    """The list, checked for form and against the required parts:
    {"unbuilt": [entry, ...], "built": [entry, ...]}.  Raises SpecError."""
    path = Path(path)
    data = read_json(path, "unmet list")
    if not isinstance(data, dict) or not {"unbuilt", "built"} <= set(data) <= _TOP:
        _fail(f"{path}: expected {{\"about\", \"unbuilt\": [entry, ...], "
              "\"built\": [entry, ...]}}")
    seen: dict[str, str] = {}
    files: dict[str, str] = {}
    for part in ("unbuilt", "built"):
        if not isinstance(data[part], list):
            _fail(f"{path}: '{part}' must be a list of entries")
        for i, e in enumerate(data[part]):
            if not isinstance(e, dict) or set(e) != _KEYS:
                _fail(f"{path}: {part} entry {i} must have exactly the keys {sorted(_KEYS)}")
            if not isinstance(e["id"], str) or not e["id"] or e["id"] in seen:
                _fail(f"{path}: {part} entry {i}: missing or repeated id {e.get('id')!r}")
            seen[e["id"]] = part
            where = f"{path}: {e['id']}"
            if isinstance(e["release"], bool) or not isinstance(e["release"], int) \
                    or e["release"] < 1:
                _fail(f"{where}: 'release' must be a release number")
            if not isinstance(e["what"], str) or not e["what"].strip():
                _fail(f"{where}: 'what' must say what the part is")
            _check_gate(where, e["gate"])
            if part == "unbuilt" and "test" in e["gate"]:
                f = e["gate"]["test"].split("::")[0]
                if f in files:
                    _fail(f"{where}: shares the gate file {f} with {files[f]} (each part not "
                          "built yet has a test file of its own)")
                files[f] = e["id"]
    missing = [p for p in required if p not in seen]
    if missing:
        _fail(f"{path}: required part(s) {', '.join(missing)} neither listed as not built nor "
              "recorded as built with a gate (an entry was deleted?)")
    extra = [p for p in seen if p not in required]
    if extra:
        _fail(f"{path}: part(s) {', '.join(extra)} not among the required parts "
              "(padriver.spec.unmet.REQUIRED_PARTS)")
    return {"unbuilt": data["unbuilt"], "built": data["built"]}


def _tests_of(path: Path, repo: Path) -> set[str]:
    """Names of the tests a test file defines: module-level test functions and the test
    methods of test classes ("TestClass::test_name").  Unparsable: SpecError."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError, ValueError) as e:
        _fail(f"{path.relative_to(repo)}: cannot parse the test file, so whether a gate "
              f"exists is undecided ({e})")
    names = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) \
                and node.name.startswith("test"):
            names.add(node.name)
        elif isinstance(node, ast.ClassDef) and node.name.startswith("Test"):
            names |= {f"{node.name}::{m.name}" for m in node.body
                      if isinstance(m, (ast.FunctionDef, ast.AsyncFunctionDef))
                      and m.name.startswith("test")}
        elif isinstance(node, ast.Assign):
            names |= {t.id for t in node.targets
                      if isinstance(t, ast.Name) and t.id.startswith("test")}
    return names


class _Suite:
    """The suite's test files, parsed on demand, and the specification table."""

    def __init__(self, repo: Path, table: str | None):
        self.repo, self.table = Path(repo), table
        self._files: dict[Path, set[str]] = {}
        self._rows = None

    def tests(self, f: Path) -> set[str]:
        if f not in self._files:
            self._files[f] = _tests_of(f, self.repo)
        return self._files[f]

    def defined_elsewhere(self, name: str, but: Path) -> list[str]:
        return [str(f.relative_to(self.repo)) for f in sorted(self.repo.glob("tests/**/test_*.py"))
                if f != but and f.is_file() and name in self.tests(f)]

    def rows(self) -> dict:
        if self._rows is None:
            self._rows = {r.name: r for r in load_table(self.table)}
        return self._rows


def gate_exists(gate: dict, suite: _Suite) -> bool:
    """True when the gate is in the suite (see the module's rules); SpecError when the gate
    is misnamed or undecidable."""
    if "test" in gate:
        node = gate["test"]
        m = _NODE.match(node)
        f = suite.repo / m["file"]
        if f.exists():
            if not f.is_file():
                _fail(f"gate {node}: {m['file']} is not a file")
            if m["name"] in suite.tests(f):
                return True
            _fail(f"gate {node}: {m['file']} exists but defines no test {m['name']} "
                  "(misnamed gate)")
        other = suite.defined_elsewhere(m["name"], f)
        if other:
            _fail(f"gate {node}: no file {m['file']}, but {', '.join(other)} defines "
                  f"{m['name']} (wrong path)")
        return False
    rows = suite.rows()
    unknown = [r for r in gate["rows"] if r not in rows]
    if unknown:
        _fail(f"gate bench {gate['bench']}: row(s) {', '.join(unknown)} not in the "
              "specification table")
    on = [r for r in gate["rows"] if gate["bench"] in rows[r].benches]
    if on and len(on) < len(gate["rows"]):
        off = [r for r in gate["rows"] if r not in on]
        _fail(f"gate bench {gate['bench']}: the table has it measuring {', '.join(on)} but "
              f"not {', '.join(off)} (half made)")
    return bool(on)


def problems(lists: dict[str, list[dict]], repo: Path = REPO,
             table: str | None = None) -> list[str]:
    """One line per error: stale unbuilt entries, built entries without their gate,
    misnamed or undecidable gates.  Empty when the list is sound."""
    suite = _Suite(repo, table)
    out = []
    for part in ("unbuilt", "built"):
        for e in lists[part]:
            try:
                exists = gate_exists(e["gate"], suite)
            except SpecError as err:
                out.append(f"{e['id']}: {err}")
                continue
            if part == "unbuilt" and exists:
                out.append(f"{e['id']}: its gate {gate_text(e['gate'])} exists, so the part is "
                           "built: move the entry to 'built' (CI's run decides the gate's pass)")
            elif part == "built" and not exists:
                out.append(f"{e['id']}: recorded as built, but its gate "
                           f"{gate_text(e['gate'])} does not exist")
    return out


def gate_text(gate: dict) -> str:
    if "test" in gate:
        return gate["test"]
    return f"padriver check --bench {gate['bench']} ({', '.join(gate['rows'])})"


def text(lists: dict[str, list[dict]], open_rows: dict[str, str]) -> str:
    todo = lists["unbuilt"]
    lines = [f"== unmet list: {len(open_rows)} open row(s), {len(todo)} part(s) not "
             f"built ({len(lists['built'])} of {len(todo) + len(lists['built'])} built) =="]
    lines += [f"ROW   {name}: {why}" for name, why in open_rows.items()]
    for e in todo:
        lines.append(f"BUILD {e['id']} (release {e['release']}): {e['what']} "
                     f"[gate: {gate_text(e['gate'])}]")
    if not open_rows and not todo:
        lines.append("(empty: every row met, every part built)")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m padriver.spec.unmet",
                                 description="print the unmet list; exit 2 when it is "
                                             "missing, malformed or stale")
    ap.add_argument("--list", type=Path, default=UNMET, help="the parts list (spec/unmet.json)")
    ap.add_argument("--open-failures", type=Path, default=OPEN_FAILURES)
    ap.add_argument("--repo", type=Path, default=REPO, help="where the gates are looked for")
    a = ap.parse_args(argv)
    try:
        lists = load(a.list)
        rows = load_open_failures(a.open_failures)  # row -> one line: best figures, cause
        if not isinstance(rows, dict) or not all(
                isinstance(k, str) and isinstance(v, str) for k, v in rows.items()):
            raise SpecError(f"{a.open_failures}: the open list's loader gave no line per row")
    except SpecError as e:
        print(f"unmet list: error: {e}", file=sys.stderr)
        return 2
    print(text(lists, rows), flush=True)
    bad = problems(lists, a.repo)
    for p in bad:
        print(f"unmet list: error: {p}", file=sys.stderr)
    return 2 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
