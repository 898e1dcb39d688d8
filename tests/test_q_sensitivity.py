"""The winding-Q sensitivity study (flows/q_sensitivity.py): it scales only the windings'
series loss, and the chain simulated with it responds the way loss must."""
from __future__ import annotations

import re

import numpy as np
import pytest

from padriver.benches import chain_benches as cb
from padriver.benches import sparams as sp
from padriver.flows import q_sensitivity as qs
from padriver.gen import chain as ch
from padriver.sim.ngspice import BUILD


def test_scale_one_is_the_design():
    d = ch.design()
    assert ch.chain_netlist(qs.scaled(d, 1.0)) == ch.chain_netlist(d)


def _elements(text: str) -> dict[tuple[str, str], float]:
    """{(subckt, element name): value} of every R, C, L line inside the transformer
    subcircuits (tmn_*)."""
    out, sub = {}, None
    for ln in text.splitlines():
        s = ln.split()
        if not s:
            continue
        if s[0].upper() == ".SUBCKT":
            sub = s[1] if s[1].startswith("tmn_") else None
        elif s[0].upper() == ".ENDS":
            sub = None
        elif sub and s[0][0].upper() in "RCL" and len(s) >= 4:
            out[(sub, s[0].upper())] = float(s[3])
    return out


def test_scale_divides_series_loss_only():
    """Every winding's loss element (the ladder's R and its sections' L) is halved; the
    winding inductors change by exactly half the ladder inductance they make up for at
    4 GHz; every C and the centre-tap strap stay."""
    d = ch.design()
    a = _elements(ch.chain_netlist(d))
    b = _elements(ch.chain_netlist(qs.scaled(d, 2.0)))
    assert a.keys() == b.keys()
    halved = kept = mains = 0
    for (sub, name), x in a.items():
        y = b[(sub, name)]
        strap = sub == "tmn_out" and "TAP" in name
        if not strap and (name[0] == "R" or (name[0] == "L" and "S" in name[2:])):
            assert y == pytest.approx(x / 2, rel=1e-6), (sub, name)  # winding series loss
            halved += 1
        elif name in ("LP", "LS", "LPA", "LPB"):
            assert y > x, (sub, name)  # less ladder inductance to make up for
            mains += 1
        else:
            assert y == pytest.approx(x, rel=1e-9, abs=0), (sub, name)  # C, the tap strap
            kept += 1
    assert halved > 30 and mains == 8 and kept > 10
    # the stages and every other device are untouched
    strip = lambda t: re.sub(r"\.SUBCKT tmn_.*?\.ENDS[^\n]*", "", t, flags=re.S)  # noqa: E731
    assert strip(ch.chain_netlist(qs.scaled(d, 2.0))) == strip(ch.chain_netlist(d))


@pytest.mark.parametrize("s", [0.0, -1.0])
def test_scale_must_be_positive(s):
    with pytest.raises(ValueError):
        qs.scaled(ch.design(), s)


def test_higher_q_raises_the_band_edge_gain():
    """ngspice AC of the chain at tt: with the windings' loss halved the lowest |S21| over
    2-6 GHz rises (the winding loss is in the signal path, not only in the match)."""
    d = ch.design()
    g = {}
    for s in (1.0, 2.0):
        n = sp.measure(ch.chain_netlist(qs.scaled(d, s)), ch.SUBCKT, ["rfin", "rfout"],
                       {"vdd": cb.VDD}, corners=["tt"], root=BUILD / "test_q_sensitivity",
                       name=f"sp_q{s:g}")["tt"]
        g[s] = sp.analyse(n)["worst"]["gain_ss_db"][0]
    assert np.isfinite(g[1.0]) and g[2.0] > g[1.0] + 1.0, g
