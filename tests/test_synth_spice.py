"""Proof: the synthesised output TMN, written as an L/K/R/C SPICE subcircuit and run in
ngspice, holds |GammaS| below the limit over 2-6 GHz and agrees with the numpy model."""
import numpy as np
import pytest

from padriver.hand.report import GAMMA_LIMIT_DB, PAD_C, output_design
from padriver.hand.synth import spice_netlist, spice_network
from padriver.hand.tmn import gamma_device


@pytest.fixture(scope="module")
def proof(tmp_path_factory):
    root = tmp_path_factory.mktemp("tmn_spice")
    stage, d = output_design(root=root)
    nw = spice_network(d, 1e9, 8e9, 141, root=root)
    return stage, d, nw


def test_output_stage_estimate_is_plausible(proof):
    stage, d, _ = proof
    assert 40 < stage["ropt_diff_ohm"] < 100          # load line for ~14 dBm at 1.2 V
    assert 10e-15 < stage["cout_diff_F"] < 200e-15    # W = 80 um cascode drain
    assert d.net.rs == stage["ropt_diff_ohm"] and d.net.cs == stage["cout_diff_F"]
    assert d.net.rl == 50 and d.net.cl == PAD_C


def test_spice_gamma_below_limit_in_band(proof):
    _, d, nw = proof
    f = nw.f
    sel = (f >= 2e9) & (f <= 6e9)
    g = np.abs(nw.s[sel, 0, 0])
    assert sel.sum() > 50
    assert 20 * np.log10(g.max()) < GAMMA_LIMIT_DB, g.max()


def test_spice_agrees_with_numpy_model(proof):
    _, d, nw = proof
    f = nw.f
    g_model = gamma_device(d.net, f, d.ltp, d.k, d.n)
    np.testing.assert_allclose(nw.s[:, 0, 0], g_model, atol=1e-4)
    # the network's own loss: |S21|^2 / (1 - |S11|^2) equals the model's efficiency
    sel = (f >= 2e9) & (f <= 6e9)
    from padriver.hand.synth import efficiency
    eta_spice = np.abs(nw.s[sel, 1, 0]) ** 2 / (1 - np.abs(nw.s[sel, 0, 0]) ** 2)
    np.testing.assert_allclose(eta_spice, efficiency(d.net, f[sel], d.ltp, d.k, d.n), rtol=1e-4)


def test_netlist_uses_only_l_k_r_c():
    _, d = output_design()
    text = spice_netlist(d)
    body = [ln for ln in text.splitlines() if ln and ln[0] not in "*."]
    assert body and all(ln[0] in "LKRC" for ln in body), body
    assert any(ln.startswith("K") for ln in body)
