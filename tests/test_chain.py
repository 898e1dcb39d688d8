"""The assembled chain: short form of padriver.flows.chain_report (tt, ss@125C, ff@-40C:
DC op, S-parameters/stability of pa_chain and pa_core, gamma_opt_out of pa_outnet).  Every row
the short form measures must pass the checker.  A row the design does not meet yet is listed,
with its measured figure and what limits it, in spec/open_failures.json: its test is a strict
xfail (it fails the suite the moment the row passes, so the list cannot go stale)."""
from __future__ import annotations

import pytest

from padriver.flows import chain_report
from padriver.benches.sparams import _subckt_pins
from padriver.gen import chain as ch
from padriver.sim.ngspice import BUILD


@pytest.fixture(scope="module")
def report():
    return chain_report.run(short=True, out=BUILD / "chain" / "test_short",
                            large_signal=False)


def test_top_ports_and_no_ideal_source():
    text = ch.chain_netlist()
    assert _subckt_pins(text, ch.SUBCKT) == list(ch.PORTS)
    # no V/I/E/F/G/H/B element anywhere in the generated chain netlist
    bad = [ln for ln in text.splitlines() if ln.strip() and ln.lstrip()[0].upper() in "VIEFGHB"]
    assert not bad, bad[:5]


def test_quiescent_tracks_replica(report):
    for r in report["dc"]:
        assert 0.85 * ch.IQ_OUT * 1e3 < r["iq_out_ma"] < 1.10 * ch.IQ_OUT * 1e3, r
        assert 0.85 * ch.IQ_DRV * 1e3 < r["iq_drv_ma"] < 1.10 * ch.IQ_DRV * 1e3, r


def test_no_s22_row_and_gamma_opt_measured(report):
    rows = {r["row"] for r in report["checks"]}
    assert "s22_dd" not in rows and "s22" not in rows
    assert "gamma_opt_out" in rows


from padriver.spec.open import row_params


@pytest.mark.parametrize("row", row_params(["vdd", "idd_q", "iref_variation", "stab_mu_dm",
                                            "stab_mu_cm", "gain_ss", "s11", "gamma_opt_out"]))
def test_checker_passes(report, row):
    recs = [r for r in report["checks"] if r["row"] == row]
    assert {r["corner"] for r in recs} == set(chain_report.cb.SHORT_CORNERS)
    bad = [f"{r['corner']}: {r['measured']} vs {r['limit']} ({r['status']})" for r in recs
           if r["status"] != "PASS"]
    assert not bad, bad


def test_cached_design_matches_its_model():
    """The cached design (reports/chain/design.json) re-evaluated in the exact lumped model
    with the parasitics recomputed from its stored geometry gives the stored worst |Gamma|
    of both baluns, and that figure meets the -10 dB rows with model margin."""
    import numpy as np
    from padriver.gen import matching as mt
    d = ch.design()
    f = np.linspace(mt.BAND[0], mt.BAND[1], 33)
    zs_in = np.atleast_2d(mt.rc(50.0, mt.PAD_C, f))
    yl_in = 1 / mt.rc(1 / (1 / mt.DRIVER_IN["r"] + 1 / mt.DRIVER_R_SHUNT), mt.DRIVER_IN["c"], f)
    zs_out = np.array([np.conj(mt.zopt(c)(f)) for c in ("tt", "ff", "ss")])
    yl_out = 1 / mt.rc(50.0, mt.PAD_C, f)
    for n, zs, yl, sp, ss in ((d.tin, zs_in, yl_in, True, False),
                              (d.tout, zs_out, yl_out, False, True)):
        zw, eta = mt._load_side(f, n.ltp, n.k, n.n, n.par, yl, n.cx_load, n.c_series, sp, ss)
        gdb, _, _ = mt._source_side(f, zw, eta, zs, n.cx_src, n.c_series, sp)
        assert abs(gdb - n.figures["max_gamma_dB"]) < 0.05, (n.name, gdb)
        assert gdb <= -11.0, (n.name, gdb)
