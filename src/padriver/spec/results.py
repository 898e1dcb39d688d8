"""Result files: what every bench writes and the spec checker reads.

A result file is JSON:
    {"bench": "<bench name>",
     "results": [{"row": "<spec row name>", "corner": "tt", "value": 17.2,
                  "where": "f=6 GHz, T=27 C"}, ...]}
`value` is the bench's figure for that row at that corner, already reduced to the worst case
over the row's condition (e.g. the lowest gain over 2–6 GHz); `where` says where the worst
case sits.  Several entries for one row and corner are allowed; the checker takes the worst.
"""
from __future__ import annotations

import json
import math
from pathlib import Path


def result(row: str, corner: str, value: float, where: str = "") -> dict:
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"result for row '{row}' at {corner} is not finite ({value})")
    return {"row": row, "corner": corner, "value": value, "where": where}


def write_results(path: str | Path, bench: str, results: list[dict]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"bench": bench, "results": results}, indent=1) + "\n")
    return path
