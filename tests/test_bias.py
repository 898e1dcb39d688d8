"""Bias core + gate-bias replicas: DC spreads over tt/ff/ss x -40/27/125 C and start-up.

Runs the short form of padriver.benches.dc_bias (op at 3 corners x 3 temperatures, start-up
from 1 us and 10 ns VDD ramps at 3 corners x 3 temperatures, gm/ID sweeps); ~15-40 s.
Limits: spec/spec.json rows if present, else the constants below (named after the rows).
"""
from __future__ import annotations

import json

import pytest

from padriver.benches import dc_bias
from padriver.gen.bias_replica import DEFAULT_DENSITY, replica_for
from padriver.sim.ngspice import BUILD, REPO

# Fallback limits until spec/spec.json carries these rows (row name in the comment).
IREF_VARIATION_MAX_PCT = 20.0  # spec row "iref_variation" (max, %), read from spec.json
IQ_OUT_SPREAD_MAX_PCT = 10.0  # spec row "iq_out_spread_pct" (max)
IREF_LINE_MAX_PCT = 2.0  # spec row "iref_line_pct" (max, VDD +/-10 %)
STARTUP_SETTLE_MAX_NS = 500.0  # spec row "startup_settle_ns" (max)


def _limit(row: str, fallback: float) -> float:
    """The row's max limit from spec/spec.json ({"rows": [{"name", "limit": {"max"}}]})."""
    spec = REPO / "spec" / "spec.json"
    if spec.is_file():
        for r in json.loads(spec.read_text()).get("rows", []):
            if r.get("name") == row and r.get("limit", {}).get("max") is not None:
                return float(r["limit"]["max"])
    return fallback


@pytest.fixture(scope="module")
def bench():
    return dc_bias.main(short=True, out=BUILD / "bias" / "test_short", progress=False)


def test_iref_variation(bench):
    s = bench["summary"]
    assert 40 < s["iref_tt27_ua"] < 60  # designed for 50 uA
    assert s["iref_variation_pct"] < _limit("iref_variation", IREF_VARIATION_MAX_PCT)
    for r in bench["op"]:
        assert abs(r["iref_line_pct"]) < _limit("iref_line_pct", IREF_LINE_MAX_PCT), r


def test_replica_tracks_rf_device(bench):
    s = bench["summary"]
    lim = _limit("iq_out_spread_pct", IQ_OUT_SPREAD_MAX_PCT)
    assert s["iq_out_spread_pct"] < lim
    assert s["iq_drv_spread_pct"] < lim
    # the replica legs carry k x Iref: mirror error within 5 %
    d = bench["design"]
    for r in bench["op"]:
        for leg, key in (("leg_out", "i_rep_out"), ("leg_drv", "i_rep_drv")):
            assert r[key] == pytest.approx(d[leg]["k"] * r["iref"], rel=0.05), (leg, r)
        # Operating case: CS device under a cascode with its gate at VDD (drain ~0.6 V, close
        # to the replica's VDS = VGS ~0.63-0.79 V): density within +-10 % of the target.
        dens_lo = r["i_out_vd06"] / d["leg_out"]["rf_w"]
        assert 0.90 * DEFAULT_DENSITY < dens_lo < 1.10 * DEFAULT_DENSITY, r
        # Drain at 1.2 V (no cascode): DIBL/CLM put the device above the replica's density;
        # bounded at +25 % (measured up to +22 %, ff 125 C), a known systematic offset.
        dens_hi = r["i_out"] / d["leg_out"]["rf_w"]
        assert dens_lo < dens_hi < 1.25 * DEFAULT_DENSITY, r


def test_startup_every_corner(bench):
    assert len(bench["startup"]) == 3 * 3 * 2
    for s in bench["startup"]:
        assert s["ok"], s
        assert s["iref_end"] == pytest.approx(s["iref_op"], rel=0.02), s
        assert s["settle_after_ramp_s"] * 1e9 < _limit("startup_settle_ns",
                                                       STARTUP_SETTLE_MAX_NS), s


def test_target_density_is_class_ab(bench):
    g = bench["summary"]["gmid_tt"]
    # 10-20 % of the full-on density, and near the gm3 = 0 point
    assert 0.10 * g["peak_density"] < DEFAULT_DENSITY < 0.20 * g["peak_density"]
    assert 0.5 * g["sweet_density"] < DEFAULT_DENSITY < 2.0 * g["sweet_density"]


def test_result_rows_written(bench):
    rows = {(r["row"], r["corner"]) for r in bench["results"]}
    for row in dc_bias.ROWS:
        for c in ("tt", "ff", "ss", "ss@125C", "ff@-40C"):  # the spec's corner labels
            assert (row, c) in rows, (row, c)


def test_replica_for():
    leg = replica_for(100e-6, 0.13e-6, 40, 60.0)
    assert leg.wf == pytest.approx(2.5e-6)
    assert leg.i_rf == pytest.approx(6e-3)
    assert leg.i_leg == pytest.approx(leg.i_rf / leg.ratio)
    with pytest.raises(ValueError):
        replica_for(100, 0.13, 40)  # not SI
    with pytest.raises(ValueError):
        replica_for(100e-6, 0.13e-6, 40, 0.06)  # density in mA/um instead of A/m
