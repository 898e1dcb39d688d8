"""Hold bench result files against the specification table.

For every row and every corner the row lists, the worst measured value over all result
entries (min for a min-limit, max for a max-limit) is compared with the limit.  Exit status:
0 all rows pass, 1 a row fails or has no measurement, 2 a malformed table or result file.

Open failures: a design that does not yet meet a row is recorded in spec/open_failures.json
(row -> the reason, with the measured figure and what limits it).  With `open_failures`, such
a row's FAIL is printed as "FAIL (open)" and does not set the exit status, but a listed row
that now passes everywhere is an error ("listed open, passes": the list is stale), and every
other failing or missing row still fails the check.  The limit itself never changes.
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .table import Row, SpecError, load_table, valid_corner


@dataclass
class Entry:
    value: float
    where: str
    source: str


def _load_results(path: Path, rows: dict[str, Row]) -> tuple[str, list[tuple[str, str, Entry]]]:
    src = str(path)
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise SpecError(f"{src}: cannot read ({e.strerror})") from None
    except json.JSONDecodeError as e:
        raise SpecError(f"{src}: not valid JSON (line {e.lineno}: {e.msg})") from None
    if not isinstance(data, dict):
        raise SpecError(f"{src}: a result file must be an object with 'bench' and 'results'")
    for k in ("bench", "results"):
        if k not in data:
            raise SpecError(f"{src}: missing key '{k}'")
    bench = data["bench"]
    if not isinstance(bench, str) or not bench.strip():
        raise SpecError(f"{src}: 'bench' must be a non-empty name")
    # "sparams:<block>": the bench name, qualified by the block it ran on
    if not isinstance(data["results"], list):
        raise SpecError(f"{src}: 'results' must be a list")
    out = []
    for i, r in enumerate(data["results"]):
        if not isinstance(r, dict):
            raise SpecError(f"{src}: result {i} is not an object")
        name = r.get("row")
        label = f"row '{name}'" if isinstance(name, str) else f"result {i}"
        for k in ("row", "corner", "value"):
            if k not in r:
                raise SpecError(f"{src}: {label}: missing key '{k}'")
        if name not in rows:
            raise SpecError(f"{src}: {label}: unknown row name (not in the specification table)")
        row = rows[name]
        if bench.split(":")[0] not in row.benches:
            raise SpecError(f"{src}: {label}: bench '{bench}' does not measure this row "
                            f"(table: {', '.join(row.benches)})")
        corner = r["corner"]
        if not valid_corner(corner):
            raise SpecError(f"{src}: {label}: unknown corner {corner!r}")
        v = r["value"]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SpecError(f"{src}: {label} at {corner}: value must be a finite number, got {v!r}")
        where = r.get("where", "")
        out.append((name, corner, Entry(float(v), where if isinstance(where, str) else str(where), src)))
    return bench, out


def _expand(paths: list[str]) -> list[Path]:
    files = []
    for p in map(Path, paths):
        if p.is_dir():
            # result files are named results*.json / *_results*.json; other JSON in a
            # report folder (designs, summaries) is not a result file
            found = sorted(p.glob("*results*.json"))
            if not found:
                raise SpecError(f"{p}: folder holds no *results*.json result file")
            files += found
        elif p.is_file():
            files.append(p)
        else:
            raise SpecError(f"{p}: no such file or folder")
    return files


def evaluate(paths: list[str], table: str | None = None, benches=None, corners=None) -> list[dict]:
    """One record per (row, corner) to check; raises SpecError on malformed input.
    `corners` restricts the check to those of each row's corners (CI runs the short forms at
    tt and the extreme corners only)."""
    rows = load_table(table)
    by_name = {r.name: r for r in rows}
    measured: dict[tuple[str, str], list[Entry]] = {}
    for f in _expand(paths):
        _, entries = _load_results(f, by_name)
        for name, corner, e in entries:
            measured.setdefault((name, corner), []).append(e)
    if benches is not None:
        benches = set(benches)
        known = {b for r in rows for b in r.benches}
        unknown = sorted(benches - known)
        if unknown:
            raise SpecError(f"{table or 'spec table'}: no row is measured by bench(es) {', '.join(unknown)}")
        rows = [r for r in rows if benches & set(r.benches)]
    if corners is not None:
        corners = set(corners)
        known = {c for r in rows for c in r.corners}
        unknown = sorted(corners - known)
        if unknown:
            raise SpecError(f"{table or 'spec table'}: no row is checked at corner(s) {', '.join(unknown)}")
    out = []
    for r in rows:
        for c in r.corners:
            if corners is not None and c not in corners:
                continue
            es = measured.get((r.name, c), [])
            rec = {"row": r.name, "corner": c, "brief": r.brief, "limit": r.limit_text(),
                   "kind": r.kind, "limit_value": r.limit, "unit": r.unit}
            if not es:
                rec.update(measured=None, margin=None, where="", status="MISSING")
            else:
                w = r.worst([e.value for e in es])
                e = next(e for e in es if e.value == w)
                rec.update(measured=w, margin=r.margin(w), where=e.where, source=e.source,
                           status="PASS" if r.passes(w) else "FAIL")
            out.append(rec)
    return out


def _table_text(recs: list[dict]) -> str:
    head = ("row", "corner", "brief", "limit", "measured", "margin", "status")
    lines = [head]
    for r in recs:
        m = "-" if r["measured"] is None else f"{r['measured']:.4g}"
        g = "-" if r["margin"] is None else f"{r['margin']:+.3g}"
        lines.append((r["row"], r["corner"], r["brief"] or "-", r["limit"], m, g, r["status"]))
    wid = [max(len(l[i]) for l in lines) for i in range(len(head))]
    return "\n".join("  ".join(c.ljust(w) for c, w in zip(l, wid)).rstrip() for l in lines)


def load_open_failures(path: str | Path) -> dict[str, str]:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise SpecError(f"{path}: cannot read the open-failure list ({e})") from None
    rows = data.get("rows") if isinstance(data, dict) else None
    if not isinstance(rows, dict) or not all(
            isinstance(k, str) and isinstance(v, str) and v.strip() for k, v in rows.items()):
        raise SpecError(f"{path}: expected {{\"rows\": {{row: reason, ...}}}} with a reason per row")
    return rows


def _apply_open(recs: list[dict], open_rows: dict[str, str], table) -> None:
    names = {r.name for r in load_table(table)}
    for name in open_rows:
        if name not in names:
            raise SpecError(f"open-failure list: unknown row '{name}'")
    for name in open_rows:
        mine = [r for r in recs if r["row"] == name]
        if not mine:
            continue
        if all(r["status"] == "PASS" for r in mine):
            for r in mine:
                r["status"] = "PASS (listed open: remove it from the list)"
        for r in mine:
            if r["status"] == "FAIL":
                r["status"] = "FAIL (open)"


def check_files(paths: list[str], table: str | None = None, json_out: bool = False,
                benches=None, corners=None, open_failures: str | None = None) -> int:
    """Print the check table (or JSON) and return the exit status (0 pass, 1 fail/missing,
    2 malformed input).  `benches` restricts the check to rows measured by those benches."""
    try:
        recs = evaluate(paths, table, benches, corners)
        if open_failures is not None:
            _apply_open(recs, load_open_failures(open_failures), table)
    except SpecError as e:
        print(f"padriver check: error: {e}", file=sys.stderr)
        return 2
    bad = [r for r in recs if r["status"] not in ("PASS", "FAIL (open)")]
    if json_out:
        print(json.dumps({"pass": not bad, "checks": recs}, indent=1))
    else:
        print(_table_text(recs))
        n_pass = sum(r["status"] == "PASS" for r in recs)
        n_open = sum(r["status"] == "FAIL (open)" for r in recs)
        n_fail = sum(r["status"].startswith("FAIL") for r in recs) - n_open
        n_miss = sum(r["status"] == "MISSING" for r in recs)
        n_stale = sum(r["status"].startswith("PASS (listed") for r in recs)
        print(f"{n_pass} pass, {n_fail} fail, {n_miss} missing"
              + (f", {n_open} fail (open)" if n_open else "")
              + (f", {n_stale} listed open but passing" if n_stale else ""))
    return 1 if bad else 0
