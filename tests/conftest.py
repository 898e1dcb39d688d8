"""Fixtures shared by several test modules."""
from __future__ import annotations

import json

import pytest

from padriver.sim.ngspice import BUILD


@pytest.fixture(scope="session")
def stage_ci() -> dict:
    """The sign-off path on the ci-size output stage, once per session, where `make` puts it:
    the layout CLI (it asserts the guard rings on the written GDS) -> build/layout/ci, then
    DRC, LVS and extraction -> build/signoff/ci/pa_output_stage.  Any miss fails here."""
    from padriver.flows import signoff as so
    from padriver.layout import output_stage as lay
    out = BUILD / "layout" / "ci"
    assert lay.main(["--size", "ci", "--out", str(out)]) == 0
    rc = so.main(["all", "--cell", "pa_output_stage", "--size", "ci"])
    run = BUILD / "signoff" / "ci" / "pa_output_stage"
    summary = {s: json.loads((run / f"{s}.json").read_text()) for s in so.STEPS}
    assert rc == 0, {s: (v["verdict"], v.get("violations") or v.get("mismatches")
                         or v.get("error")) for s, v in summary.items()}
    return {"gds": out / "pa_output_stage.gds", "cdl": out / "pa_output_stage.cdl",
            "layout": json.loads((out / "pa_output_stage.json").read_text()),
            "pex": run / "pex" / "pa_output_stage_pex.sp", "run": run, "summary": summary}
