"""The linear chain model of flows/joint_match.py (sim/linear.py with the stages measured by
ngspice) against ngspice AC of the generated chain: the refinement may only trust a model
that reproduces the simulator."""
from __future__ import annotations

import numpy as np

from padriver.flows import joint_match as jm
from padriver.gen import chain as ch
from padriver.sim import linear


def test_rlc_solver_against_closed_form():
    """Series R-L into a shunt C: the node voltage of the solver equals the divider."""
    f = np.array([1e9, 3e9])
    c = linear.Circuit()
    c.R("a", "0", 50.0)
    c.R("a", "x", 5.0)
    c.L("l1", "x", "b", 2e-9)
    c.C("b", "0", 1e-12)
    v = c.solve(f, {"a": 1 / 50.0})
    s = 2j * np.pi * f
    zb = 1 / (s * 1e-12)
    za = 1 / (1 / 50.0 + 1 / (5.0 + s * 2e-9 + zb))
    assert np.allclose(v["a"], za / 50.0, rtol=1e-9)
    assert np.allclose(v["b"], v["a"] * zb / (5.0 + s * 2e-9 + zb), rtol=1e-9)


def test_subckt_resistor_follows_temperature():
    """A winding resistor's tc1/tc2 apply at the corner's temperature, as ngspice applies
    them about TNOM (27 C); other resistor parameters are refused, not ignored."""
    text = ".SUBCKT w a b\nR1 a b 10 tc1=0.003 tc2=-1e-6\n.ENDS w\n"
    f = np.array([1e9])
    for temp, want in ((27.0, 10.0), (125.0, 10 * (1 + 0.003 * 98 - 1e-6 * 98 ** 2)),
                       (-40.0, 10 * (1 - 0.003 * 67 - 1e-6 * 67 ** 2))):
        c = linear.Circuit()
        c.subckt(text, {"a": "a", "b": "0"}, "x", temp)
        v = c.solve(f, {"a": 1.0})
        assert abs(v["a"][0] - want) < 1e-9 * want, (temp, v["a"][0], want)
    import pytest
    with pytest.raises(ValueError):
        linear.Circuit().subckt(".SUBCKT w a b\nR1 a b 10 scale=2\n.ENDS w\n",
                                {"a": "a", "b": "0"}, "x")


def test_coupled_windings_ideal_ratio():
    """Two windings at k -> 1 with n^2 = Ls/Lp and a light load: V2/V1 -> n."""
    f = np.array([4e9])
    c = linear.Circuit()
    c.R("p", "0", 1.0)
    c.L("lp", "p", "0", 1e-9)
    c.L("ls", "s", "0", 4e-9)
    c.K("lp", "ls", 0.999999)
    c.R("s", "0", 1e6)
    v = c.solve(f, {"p": 1.0})
    assert abs(abs(v["s"] / v["p"]) - 2.0) < 1e-3


def test_chain_model_matches_ngspice():
    d = ch.design()
    f = np.linspace(2e9, 6e9, 9)
    s11, s21, _ = jm.linear_chain(d, jm.stage_y(d, "tt", f), f)
    js = jm._jobs(d, "lin_check")
    ref = jm.figures(jm.run_many(js, jm.ROOT), js)["tt"]
    g = 20 * np.log10(np.abs(s21))
    assert abs(g.min() - ref["s21_min_db"]) < 0.5, (g.min(), ref)
    assert abs(g.max() - ref["s21_max_db"]) < 0.5, (g.max(), ref)
    assert abs(20 * np.log10(np.abs(s11).max()) - ref["s11_max_db"]) < 1.0


def test_power_flow_budget_closes():
    """The per-block power budget multiplies out to the chain's transducer gain (every
    block's ports and the shunts are accounted for), and each entry is physical: the
    passive blocks dissipate, the stages amplify."""
    rows = jm.power_flow(ch.design(), "tt", [2e9, 4e9, 6e9])
    for r in rows:
        total = (r["input_balun_db"] + r["driver_gain_db"] + r["interstage_db"]
                 + r["output_stage_gain_db"] + r["output_network_db"])
        assert abs(total - r["s21_db"]) < 1e-6, r
        for k in ("input_balun_db", "interstage_db", "output_network_db"):
            assert r[k] < 0, (k, r)
        assert r["driver_gain_db"] > 0 and r["output_stage_gain_db"] > 0, r
        assert 0 < r["driver_shunt_share"] < 1 and 0 < r["gate_shunt_share"] < 1, r
