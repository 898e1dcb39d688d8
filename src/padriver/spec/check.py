"""Hold bench result files against the specification table.

For every row and every corner the row lists, the worst measured value over all result
entries (min for a min-limit, max for a max-limit) is compared with the limit.  Exit status:
0 all rows pass, 1 a row fails or has no measurement, 2 malformed input (table, result file,
open list) or a stale open-list entry.  A result file that names a row at a corner the table
does not check that row at is malformed input, as is a value that is not a finite number.

Open failures, one entry per (row, corner) the design does not meet yet
(spec/open_failures.json, read by `load_open_list`):

    {"about": "...",
     "rows": {"<row>": {"resolution": {"value": 0.05, "why": "..."},
                        "why": "what limits the row",
                        "corners": {"<corner>": {"best": 12.52, "where": "...", "why": "...",
                                                 "long_form": {"figure": 12.52,
                                                               "where": "..."}}}}}}

`best` is the best figure measured at that corner by the run that holds the entry (CI's short
form at CI's corners; the long form where only the long form measures the corner) and
`resolution` how far below its best (above it, for a max-limit) a figure may come before it
counts as a regression: the row's bench repeatability, with its reason.  `long_form`
(optional) records the long form's figure where CI's short form holds the entry; it is
never judged.  With `open_failures`, each listed (row, corner) that fails its limit is
    FAIL (open)  when the figure is no worse than best by more than the resolution,
    REGRESSED    when it is worse than that (fails the check),
    STALE        when it meets its limit: an error (exit 2), the entry must be removed;
a corner of a listed row that is not itself listed is held to the limit like any row, and a
listed (row, corner) without a measurement is MISSING.  The limit itself never changes.
"""
from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .table import Row, SpecError, load_table, valid_corner

OPEN = "FAIL (open)"
REGRESSED = "REGRESSED"
STALE = "STALE (passes its limit: remove it from the open list)"
HELD = ("PASS", OPEN)  # the statuses that do not fail the check


@dataclass
class Entry:
    value: float
    where: str
    source: str


class _NotFinite(ValueError):
    pass


def _no_constant(name: str):
    # json accepts NaN, Infinity and -Infinity by default: none of them is a figure
    raise _NotFinite(name)


def read_json(path: Path, what: str):
    src = str(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise SpecError(f"{src}: cannot read the {what} ({e.strerror})") from None
    try:
        return json.loads(text, parse_constant=_no_constant)
    except json.JSONDecodeError as e:
        raise SpecError(f"{src}: {what} is not valid JSON (line {e.lineno}: {e.msg})") from None
    except _NotFinite as e:
        token = str(e)
        line = next((i for i, ln in enumerate(text.splitlines(), 1)
                     if re.search(rf"(?<![\w\"]){re.escape(token)}(?![\w\"])", ln)), "?")
        raise SpecError(f"{src}: {what} holds {token} at line {line}: "
                        "not a finite number") from None


def _load_results(path: Path, rows: dict[str, Row]) -> tuple[str, list[tuple[str, str, Entry]]]:
    src = str(path)
    data = read_json(path, "result file")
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
        if corner not in row.corners:
            raise SpecError(f"{src}: {label}: measured at corner {corner!r}, which the table "
                            f"does not name for this row (table: {', '.join(row.corners)})")
        v = r["value"]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SpecError(f"{src}: {label} at {corner}: value must be a finite number, got {v!r}")
        where = r.get("where", "")
        out.append((name, corner, Entry(float(v), where if isinstance(where, str) else str(where), src)))
    return bench, out


def _expand(paths: list[str]) -> list[Path]:
    if not paths:
        raise SpecError("no result file or folder given")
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
            # "requested": the specification's requested figure as text
            rec = {"row": r.name, "corner": c, "requested": r.requested, "limit": r.limit_text(),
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


def _columns(lines: list[tuple]) -> str:
    wid = [max(len(l[i]) for l in lines) for i in range(len(lines[0]))]
    return "\n".join("  ".join(c.ljust(w) for c, w in zip(l, wid)).rstrip() for l in lines)


def _table_text(recs: list[dict]) -> str:
    lines = [("row", "corner", "requested", "limit", "measured", "margin", "status")]
    for r in recs:
        m = "-" if r["measured"] is None else f"{r['measured']:.4g}"
        g = "-" if r["margin"] is None else f"{r['margin']:+.3g}"
        lines.append((r["row"], r["corner"], r["requested"] or "-", r["limit"], m, g, r["status"]))
    return _columns(lines)


# --- the open list: (row, corner) entries the design does not meet yet -----------------

@dataclass(frozen=True)
class OpenEntry:
    row: str
    corner: str
    kind: str            # the row's limit kind: "min" or "max"
    unit: str
    best: float          # best figure measured at this corner by the run that holds it
    resolution: float    # the row's: how far past best a figure may come before it regresses
    where: str
    why: str
    long_form: float | None = None   # the long form's figure, for the record (never judged)

    @property
    def allowed(self) -> float:
        """The worst figure that still holds the ratchet."""
        return self.best - self.resolution if self.kind == "min" else self.best + self.resolution

    def regressed(self, value: float) -> bool:
        return value < self.allowed if self.kind == "min" else value > self.allowed

    def improved(self, value: float) -> bool:
        """Better than best by more than the resolution: best should be raised."""
        return (value > self.best + self.resolution if self.kind == "min"
                else value < self.best - self.resolution)

    def allowed_text(self) -> str:
        return f"{'>=' if self.kind == 'min' else '<='} {self.allowed:.6g} {self.unit}".rstrip()


@dataclass(frozen=True)
class Attempt:
    """One recorded design attempt on an open row: which round, what changed, the figure
    it measured per corner (whether it met the row or not) and the run that measured it."""
    round: str
    change: str
    figures: dict[str, float]   # corner -> figure
    where: str


@dataclass(frozen=True)
class OpenRow:
    name: str
    resolution: float
    resolution_why: str
    why: str
    entries: dict[str, OpenEntry]   # corner -> entry
    attempts: tuple[Attempt, ...] = ()


def _attempts(d: dict, row, at: str) -> tuple[Attempt, ...]:
    """The row's optional 'attempts' list: each {round, change, figures {corner: number},
    where}, every corner one the table checks the row at."""
    if "attempts" not in d:
        return ()
    if not isinstance(d["attempts"], list) or not d["attempts"]:
        raise SpecError(f"{at}: 'attempts' must be a non-empty list")
    out = []
    for i, a in enumerate(d["attempts"]):
        aw = f"{at}: attempt {i + 1}"
        _keys(a, {"round", "change", "figures", "where"}, set(), aw)
        figs = a["figures"]
        if not isinstance(figs, dict) or not figs:
            raise SpecError(f"{aw}: 'figures' must be a non-empty object {{corner: number}}")
        for c in figs:
            if c not in row.corners:
                raise SpecError(f"{aw}: corner '{c}' is not one the table checks this row at")
        out.append(Attempt(_text(a, "round", aw), _text(a, "change", aw),
                           {c: _number(figs, c, f"{aw} at {c}") for c in figs},
                           _text(a, "where", aw)))
    return tuple(out)


def _text(d: dict, key: str, where: str) -> str:
    v = d.get(key)
    if not isinstance(v, str) or not v.strip():
        raise SpecError(f"{where}: '{key}' must be non-empty text")
    return v


def _number(d: dict, key: str, where: str) -> float:
    v = d.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SpecError(f"{where}: '{key}' must be a finite number, got {v!r}")
    return float(v)


def _keys(d: object, need: set, may: set, where: str) -> dict:
    if not isinstance(d, dict):
        raise SpecError(f"{where}: must be an object with {', '.join(sorted(need))}")
    missing, extra = sorted(need - set(d)), sorted(set(d) - need - may)
    if missing:
        raise SpecError(f"{where}: missing key(s) {', '.join(missing)}")
    if extra:
        raise SpecError(f"{where}: unknown key(s) {', '.join(extra)}")
    return d


def load_open_list(path: str | Path, table: str | Path | None = None) -> dict[str, OpenRow]:
    """The open list (format in this module's docstring), validated against the table: every
    row and corner known, numbers finite, every best failing its limit.  SpecError (one
    line) on a missing, truncated or malformed list."""
    path = Path(path)
    data = read_json(path, "open list")
    src = f"{path}: open list"
    _keys(data, {"about", "rows"}, set(), src)
    _text(data, "about", src)
    if not isinstance(data["rows"], dict):
        raise SpecError(f"{src}: 'rows' must be an object {{row: {{resolution, why, corners}}}}")
    table_rows = {r.name: r for r in load_table(table)}
    out = {}
    for name, d in data["rows"].items():
        at = f"{src}: row '{name}'"
        if name not in table_rows:
            raise SpecError(f"{at}: unknown row (not in the specification table)")
        row = table_rows[name]
        _keys(d, {"resolution", "why", "corners"}, {"attempts"}, at)
        res = _keys(d["resolution"], {"value", "why"}, set(), f"{at}: resolution")
        resolution = _number(res, "value", f"{at}: resolution")
        if resolution <= 0:
            raise SpecError(f"{at}: resolution must be above 0, got {resolution:g}")
        _text(res, "why", f"{at}: resolution")
        why = _text(d, "why", at)
        if not isinstance(d["corners"], dict) or not d["corners"]:
            raise SpecError(f"{at}: 'corners' must be a non-empty object {{corner: entry}}")
        entries = {}
        for corner, e in d["corners"].items():
            ce = f"{at} at {corner}"
            if corner not in row.corners:
                raise SpecError(f"{ce}: the table does not check this row at that corner "
                                f"(table: {', '.join(row.corners)})")
            _keys(e, {"best", "where", "why"}, {"long_form"}, ce)
            best = _number(e, "best", ce)
            if row.passes(best):
                raise SpecError(f"{ce}: best {best:g} meets the limit ({row.limit_text()}): "
                                "not an open failure")
            long_form = None
            if "long_form" in e:
                lf = _keys(e["long_form"], {"figure", "where"}, set(), f"{ce}: long_form")
                long_form = _number(lf, "figure", f"{ce}: long_form")
                _text(lf, "where", f"{ce}: long_form")
            entries[corner] = OpenEntry(name, corner, row.kind, row.unit, best, resolution,
                                        _text(e, "where", ce), _text(e, "why", ce), long_form)
        out[name] = OpenRow(name, resolution, res["why"], why, entries,
                            _attempts(d, row, at))
    return out


def open_entries(rows: dict[str, OpenRow]) -> dict[tuple[str, str], OpenEntry]:
    return {(e.row, e.corner): e for r in rows.values() for e in r.entries.values()}


def load_open_failures(path: str | Path) -> dict[str, str]:
    """Row -> one line naming each listed corner's best figure and the row's resolution and
    cause (what the unmet list prints)."""
    out = {}
    for name, r in load_open_list(path).items():
        unit = next(iter(r.entries.values())).unit
        u = f" {unit}" if unit else ""
        best = ", ".join(f"{c} best {e.best:g}{u}" for c, e in r.entries.items())
        tried = (f"; {len(r.attempts)} recorded attempt(s), last: round {r.attempts[-1].round}"
                 if r.attempts else "")
        out[name] = f"{best} (resolution {r.resolution:g}{u}{tried}): {r.why}"
    return out


def apply_open(recs: list[dict], entries: dict[tuple[str, str], OpenEntry]) -> None:
    """Give the listed (row, corner) records their open-list verdict (module docstring)."""
    for r in recs:
        e = entries.get((r["row"], r["corner"]))
        if e is None:
            continue
        r["open"] = {"best": e.best, "resolution": e.resolution, "allowed": e.allowed}
        if r["status"] == "PASS":
            r["status"] = STALE
        elif r["status"] == "FAIL":
            r["status"] = REGRESSED if e.regressed(r["measured"]) else OPEN


def _open_text(recs: list[dict], entries: dict[tuple[str, str], OpenEntry], src) -> str:
    """The open list's entries of the rows in this table: judged ones with best, resolution
    and verdict; those at corners this run does not check, by name and best."""
    rows = {r["row"] for r in recs}
    by_key = {(r["row"], r["corner"]): r for r in recs}
    mine = [e for k, e in entries.items() if e.row in rows]
    if not mine:
        return ""
    lines = [("row", "corner", "best", "resolution", "allowed", "measured", "verdict")]
    later, notes = [], []
    for e in mine:
        r = by_key.get((e.row, e.corner))
        if r is None:
            later.append(f"{e.row} {e.corner} (best {e.best:g} {e.unit})".replace(" )", ")"))
            continue
        m = "-" if r["measured"] is None else f"{r['measured']:.4g}"
        lines.append((e.row, e.corner, f"{e.best:g}", f"{e.resolution:g} {e.unit}".rstrip(),
                      e.allowed_text(), m, r["status"]))
        if r["status"] == OPEN and e.improved(r["measured"]):
            notes.append(f"note: {e.row} at {e.corner} measured {r['measured']:.6g}, better "
                         f"than its best {e.best:g} by more than {e.resolution:g}: "
                         "raise its best in the open list")
    out = [f"open list ({src}), per (row, corner):"]
    if len(lines) > 1:
        out.append(_columns(lines))
    if later:
        out.append("not judged at this run's corners: " + ", ".join(later))
    return "\n".join(out + notes)


def check_files(paths: list[str], table: str | None = None, json_out: bool = False,
                benches=None, corners=None, open_failures: str | None = None) -> int:
    """Print the check table (or JSON) and return the exit status (0 pass, 1 fail, missing
    or regressed, 2 malformed input or a stale open-list entry).  `benches` restricts the
    check to rows measured by those benches, `corners` to those corners."""
    try:
        recs = evaluate(paths, table, benches, corners)
        entries = {}
        if open_failures is not None:
            entries = open_entries(load_open_list(open_failures, table))
            apply_open(recs, entries)
    except SpecError as e:
        print(f"padriver check: error: {e}", file=sys.stderr)
        return 2
    bad = [r for r in recs if r["status"] not in HELD]
    stale = [r for r in recs if r["status"] == STALE]
    if json_out:
        judged = [dict(row=r["row"], corner=r["corner"], measured=r["measured"],
                       status=r["status"], **r["open"]) for r in recs if "open" in r]
        print(json.dumps({"pass": not bad, "checks": recs, "open": judged}, indent=1))
    else:
        print(_table_text(recs))
        if open_failures is not None:
            text = _open_text(recs, entries, open_failures)
            if text:
                print(text)
        n = {k: sum(r["status"] == k for r in recs) for k in ("PASS", "FAIL", "MISSING", OPEN,
                                                               REGRESSED)}
        print(f"{n['PASS']} pass, {n['FAIL']} fail, {n['MISSING']} missing"
              + (f", {n[OPEN]} fail (open)" if n[OPEN] else "")
              + (f", {n[REGRESSED]} regressed" if n[REGRESSED] else "")
              + (f", {len(stale)} stale open entries" if stale else ""))
    for r in stale:
        print(f"padriver check: error: open list {open_failures}: {r['row']} at {r['corner']} "
              f"measures {r['measured']:.6g}, which meets its limit ({r['limit']}): "
              "remove the entry", file=sys.stderr)
    return 2 if stale else 1 if bad else 0
