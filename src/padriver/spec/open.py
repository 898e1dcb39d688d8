"""Rows the design does not meet yet (spec/open_failures.json), for tests and the checker."""
from __future__ import annotations

from pathlib import Path

from .check import load_open_failures

OPEN_FAILURES = Path(__file__).resolve().parents[3] / "spec" / "open_failures.json"


def open_rows() -> dict[str, str]:
    return load_open_failures(OPEN_FAILURES) if OPEN_FAILURES.is_file() else {}


def row_params(rows: list[str]):
    """pytest parameters for per-row checks: a listed row is a strict xfail with its reason."""
    import pytest
    listed = open_rows()
    return [pytest.param(r, marks=pytest.mark.xfail(strict=True, reason=listed[r]))
            if r in listed else r for r in rows]
