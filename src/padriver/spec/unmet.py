"""The unmet list: everything of the brief that is not met yet, printed by CI at the end of
every run.

Two sources, one list:
* spec/open_failures.json: spec rows the design does not meet yet (measured figure, cause);
* spec/unmet.json: parts of the brief that are not built yet (layouts, views, benches,
  planted faults, options), each with the file (or function in a file) whose existence means
  it was built.  An entry whose `built_when` exists is stale: that is an error, so a built part
  cannot stay listed (and the list cannot be padded with things already done).

`python -m padriver.spec.unmet` prints the list; exit 0, or 2 on a malformed or stale list.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .check import load_open_failures
from .open import OPEN_FAILURES
from .table import SpecError

REPO = Path(__file__).resolve().parents[3]
UNMET = REPO / "spec" / "unmet.json"
_KEYS = {"id", "release", "issue", "what", "built_when"}


def load_unbuilt(path: Path = UNMET) -> list[dict]:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise SpecError(f"{path}: cannot read the unmet list ({e})") from None
    entries = data.get("unbuilt") if isinstance(data, dict) else None
    if not isinstance(entries, list):
        raise SpecError(f"{path}: expected {{\"unbuilt\": [entry, ...]}}")
    seen = set()
    for i, e in enumerate(entries):
        if not isinstance(e, dict) or set(e) != _KEYS:
            raise SpecError(f"{path}: entry {i} must have exactly the keys {sorted(_KEYS)}")
        if not isinstance(e["id"], str) or not e["id"] or e["id"] in seen:
            raise SpecError(f"{path}: entry {i}: missing or repeated id {e.get('id')!r}")
        seen.add(e["id"])
        if not isinstance(e["what"], str) or not e["what"].strip():
            raise SpecError(f"{path}: {e['id']}: 'what' must say what is not built")
        bw = e["built_when"]
        if not isinstance(bw, dict) or not isinstance(bw.get("path"), str) \
                or set(bw) - {"path", "symbol"}:
            raise SpecError(f"{path}: {e['id']}: built_when must be {{path[, symbol]}}")
    return entries


def is_built(entry: dict, repo: Path = REPO) -> bool:
    """True when the file (and, if named, the text `symbol` in it) that the entry's part
    would be made of exists."""
    f = repo / entry["built_when"]["path"]
    if not f.is_file():
        return False
    sym = entry["built_when"].get("symbol")
    return sym is None or sym in f.read_text()


def stale(entries: list[dict], repo: Path = REPO) -> list[str]:
    return [e["id"] for e in entries if is_built(e, repo)]


def text(entries: list[dict], open_rows: dict[str, str]) -> str:
    lines = [f"== unmet list: {len(open_rows)} open row(s), {len(entries)} part(s) not built =="]
    for name, why in open_rows.items():
        lines.append(f"ROW   {name}: {why}")
    for e in entries:
        iss = f", issue {e['issue']}" if e["issue"] is not None else ""
        lines.append(f"BUILD {e['id']} (release {e['release']}{iss}): {e['what']}")
    if not open_rows and not entries:
        lines.append("(empty: every row met, every part built)")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    try:
        entries = load_unbuilt()
        rows = load_open_failures(OPEN_FAILURES) if OPEN_FAILURES.is_file() else {}
    except SpecError as e:
        print(f"unmet list: error: {e}", file=sys.stderr)
        return 2
    print(text(entries, rows))
    gone = stale(entries)
    if gone:
        print(f"unmet list: error: built but still listed (remove them): {', '.join(gone)}",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
