"""The assembled chain: short form of padriver.flows.chain_report (tt, ss, ss@125C, ff@-40C:
DC op, S-parameters/stability of pa_chain and pa_core, gamma_opt_out of pa_outnet).  Every row
the short form measures must pass the checker at each of these corners, or, where the
(row, corner) is listed in spec/open_failures.json (the design does not meet it yet), fail it by
no more than its best figure minus the row's resolution: the test fails when the figure
regresses past that, and when a listed (row, corner) starts passing (the entry is stale)."""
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


def test_driver_cascode_gate_divider(report):
    """The driver's cascode gates sit at the divided potential (gen/driver.py v_cas) at every
    corner, and the common-source device keeps VDS above 0.35 V (saturated at its bias)."""
    for r in report["dc"]:
        assert abs(r["v_cas_drv"] - ch.DRIVER_V_CAS) < 0.02, r
        assert r["v_mid_drv"] > 0.35, r


def test_no_s22_row_and_gamma_opt_measured(report):
    rows = {r["row"] for r in report["checks"]}
    assert "s22_dd" not in rows and "s22" not in rows
    assert "gamma_opt_out" in rows


from padriver.spec.open import held

ROWS = ("vdd", "idd_q", "iref_variation", "stab_mu_dm", "stab_mu_cm", "gain_ss", "s11",
        "gamma_opt_out")


@pytest.mark.parametrize("corner", chain_report.cb.SHORT_CORNERS)
@pytest.mark.parametrize("row", ROWS)
def test_checker_holds(report, row, corner):
    """The row at this corner passes its limit, or holds its open-list entry's ratchet."""
    recs = [dict(r) for r in report["checks"] if r["row"] == row and r["corner"] == corner]
    assert len(recs) == 1, f"{row} at {corner}: {len(recs)} checker records"
    bad = held(recs)
    assert not bad, bad


def test_cached_design_matches_its_model():
    """The cached design (reports/chain/design.json) re-evaluated in the exact lumped model
    with the parasitics recomputed from its stored geometry gives the stored worst |Gamma|
    of both baluns; the output network's figure meets the -10 dB row with model margin (the
    input balun is refined on the simulated chain, flows/joint_match.py, whose s11 row the
    report test holds)."""
    import numpy as np
    from padriver.gen import matching as mt
    d = ch.design()
    f = np.linspace(mt.BAND[0], mt.BAND[1], 33)
    zs_in = np.atleast_2d(mt.rc(50.0, mt.PAD_C, f))
    yl_in = 1 / mt.rc(1 / (1 / mt.DRIVER_IN["r"] + 1 / d.drv.r_shunt), mt.DRIVER_IN["c"], f)
    zs_out = np.array([np.conj(mt.zopt(c)(f)) for c in ("tt", "ff", "ss")])
    yl_out = 1 / mt.rc(50.0, mt.PAD_C, f)
    for n, zs, yl, sp, ss in ((d.tin, zs_in, yl_in, True, False),
                              (d.tout, zs_out, yl_out, False, True)):
        zw, eta = mt._load_side(f, n.ltp, n.k, n.n, n.par, yl, n.cx_load, n.c_series, sp, ss)
        gdb, _, _ = mt._source_side(f, zw, eta, zs, n.cx_src, n.c_series, sp)
        assert abs(gdb - n.figures["max_gamma_dB"]) < 0.05, (n.name, gdb)
    assert gdb <= -11.0, (d.tout.name, gdb)


def test_without_termination_variant_only_unties_the_tap():
    """The harmonic-termination bench's reference differs from the chain only at the tap:
    no Ltap trace, no Ctap, the tap strapped to vdd."""
    d = ch.design()
    a, b = ch.chain_netlist(d), ch.chain_netlist(ch.without_termination(d))
    assert "LTAP" in a and "LTAP" not in b
    assert "RTAP ct vdd" in b
    assert "xctap" in a and "xctap" not in b
    removed = set(a.splitlines()) - set(b.splitlines())
    assert all("tap" in ln.lower() or "cap_cmim" in ln or "w=" in ln or ln.startswith("+ ct")
               for ln in removed), removed


def test_output_bias_variants():
    """AM-PM against bias: the replica is resized for the asked current, the pmos removed
    on request, and the designed point gives the designed netlist back."""
    d = ch.design()
    assert ch.chain_netlist(ch.with_output_bias(d, iq_out=ch.IQ_OUT)) == ch.chain_netlist(d)
    lo = ch.with_output_bias(d, iq_out=0.5 * ch.IQ_OUT)
    assert lo.leg_out != d.leg_out and lo.leg_drv == d.leg_drv
    nc = ch.with_output_bias(d, w_comp=0.0)
    assert nc.out.w_comp == 0 and d.out.w_comp > 0
    assert ch.chain_netlist(nc) != ch.chain_netlist(d)
    assert lo.tis is d.tis and nc.tout is d.tout


def test_measured_tap_is_read_from_the_cache(tmp_path, monkeypatch):
    """A tap that flows/tap_select.py chose (marked in the cache) is what design() builds;
    an unmarked cache entry leaves the hand model's tap."""
    import dataclasses
    import json
    d = ch.design()
    src = json.loads(ch.design_cache().read_text())
    src["centre_tap"] = {**(src.get("centre_tap") or {}), "l_tap_nH": 0.2, "c_tap_pF": 3.0,
                         "selected_by": ch.TAP_MEASURED + " (test)"}
    path = tmp_path / "design.json"
    path.write_text(json.dumps(src))
    monkeypatch.setattr(ch, "design_cache", lambda: path)
    ch.design.cache_clear()
    try:
        t = ch.design().tap
        assert abs(t.l_tap - 0.2e-9) < 1e-15 and abs(t.c_tap - 3e-12) < 1e-18
        assert t.selected_by.startswith(ch.TAP_MEASURED)
        src["centre_tap"]["selected_by"] = "something else"
        path.write_text(json.dumps(src))
        ch.design.cache_clear()
        from padriver.flows.tap_select import candidates
        hand = candidates(d)["hand"]
        assert dataclasses.astuple(ch.design().tap)[:3] == dataclasses.astuple(hand)[:3]
    finally:
        ch.design.cache_clear()
