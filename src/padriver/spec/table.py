"""The specification table (spec/spec.json): load it and refuse anything malformed.

Each row: name, description, condition, requested (the specification's requested figure as text,
or null; read into Row.requested, printed as "requested"), limit
({"min": x} or {"max": x}, optionally "strict": true for a strict inequality), unit, bench
(one bench name or a list: any of them may measure the row), corners, reason.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..sim.ngspice import MOS_CORNERS, REPO

DEFAULT_TABLE = REPO / "spec" / "spec.json"
FIELDS = ("name", "description", "condition", "requested", "limit", "unit", "bench", "corners", "reason")
_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
# tt | tt@125C | ff@-40C | tt_mc
_CORNER = re.compile(r"^(?P<mos>[a-z]{2})(?:@(?P<temp>-?\d+(?:\.\d+)?)C|_mc)?$")


class SpecError(ValueError):
    """A malformed table or result file; the message is one line naming the file and row."""


def valid_corner(corner: object) -> bool:
    if not isinstance(corner, str):
        return False
    m = _CORNER.match(corner)
    if not m or m["mos"] not in MOS_CORNERS:
        return False
    return m["temp"] is None or -40.0 <= float(m["temp"]) <= 125.0


@dataclass(frozen=True)
class Row:
    name: str
    description: str
    condition: str
    requested: str | None   # the requested figure as text
    kind: str            # "min" or "max"
    limit: float
    strict: bool
    unit: str
    benches: tuple[str, ...]
    corners: tuple[str, ...]
    reason: str

    def worst(self, values: list[float]) -> float:
        return min(values) if self.kind == "min" else max(values)

    def margin(self, value: float) -> float:
        """Positive when the value meets the limit with room to spare."""
        return value - self.limit if self.kind == "min" else self.limit - value

    def passes(self, value: float) -> bool:
        m = self.margin(value)
        return m > 0 if self.strict else m >= 0

    def limit_text(self) -> str:
        op = {("min", False): ">=", ("min", True): ">", ("max", False): "<=", ("max", True): "<"}
        return f"{op[self.kind, self.strict]} {self.limit:g} {self.unit}".rstrip()


def _row(src: str, i: int, d: object) -> Row:
    if not isinstance(d, dict):
        raise SpecError(f"{src}: row {i} is not an object")
    name = d.get("name")
    label = f"row '{name}'" if isinstance(name, str) and name else f"row {i}"

    def bad(msg):
        return SpecError(f"{src}: {label}: {msg}")

    missing = [f for f in FIELDS if f not in d]
    if missing:
        raise bad(f"missing field(s) {', '.join(missing)}")
    extra = sorted(set(d) - set(FIELDS))
    if extra:
        raise bad(f"unknown field(s) {', '.join(extra)}")
    if not isinstance(name, str) or not _NAME.match(name):
        raise bad(f"name must be a snake_case identifier, got {name!r}")
    for f in ("description", "condition", "reason"):
        if not isinstance(d[f], str) or not d[f].strip():
            raise bad(f"'{f}' must be non-empty text")
    if not isinstance(d["unit"], str):
        raise bad("'unit' must be text (empty for a ratio)")
    if d["requested"] is not None and (not isinstance(d["requested"], str)
                                       or not d["requested"].strip()):
        raise bad("'requested' must be the requested figure as text, or null")
    lim = d["limit"]
    if not isinstance(lim, dict):
        raise bad("'limit' must be {\"min\": x} or {\"max\": x}")
    kinds = [k for k in ("min", "max") if k in lim]
    if len(kinds) != 1 or set(lim) - {"min", "max", "strict"}:
        raise bad(f"'limit' must hold exactly one of min/max (and optionally strict), got {lim}")
    kind = kinds[0]
    value = lim[kind]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise bad(f"limit {kind} must be a finite number, got {value!r}")
    strict = lim.get("strict", False)
    if not isinstance(strict, bool):
        raise bad(f"limit 'strict' must be true or false, got {strict!r}")
    benches = d["bench"]
    benches = [benches] if isinstance(benches, str) else benches
    if (not isinstance(benches, list) or not benches
            or not all(isinstance(b, str) and b.strip() for b in benches)):
        raise bad(f"'bench' must be a non-empty bench name or list of them, got {d['bench']!r}")
    corners = d["corners"]
    if not isinstance(corners, list) or not corners:
        raise bad("'corners' must be a non-empty list")
    for c in corners:
        if not valid_corner(c):
            raise bad(f"unknown corner {c!r}")
    if len(set(corners)) != len(corners):
        raise bad("'corners' lists a corner twice")
    return Row(name, d["description"], d["condition"], d["requested"], kind, float(value), strict,
               d["unit"], tuple(benches), tuple(corners), d["reason"])


def load_table(path: str | Path | None = None) -> list[Row]:
    """The rows of a table file, validated; SpecError (one line) on anything malformed."""
    path = Path(path) if path is not None else DEFAULT_TABLE
    src = str(path)
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise SpecError(f"{src}: cannot read the table ({e.strerror})") from None
    except json.JSONDecodeError as e:
        raise SpecError(f"{src}: not valid JSON (line {e.lineno}: {e.msg})") from None
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list) or not data["rows"]:
        raise SpecError(f"{src}: the table must be an object with a non-empty 'rows' list")
    rows = [_row(src, i, d) for i, d in enumerate(data["rows"])]
    seen = set()
    for r in rows:
        if r.name in seen:
            raise SpecError(f"{src}: row '{r.name}' appears twice")
        seen.add(r.name)
    return rows
