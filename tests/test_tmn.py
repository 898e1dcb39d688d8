"""Closed-form TMN matching (k, n, LTP_min) against a direct numeric solve of the coupled-
inductor network, against the thesis's worked example, and the Bode–Fano bound."""
import math
import subprocess
import sys

import numpy as np
import pytest
from scipy.integrate import trapezoid
from scipy.optimize import root

from padriver.hand.bodefano import gamma_min_parallel_rc
from padriver.hand.synth import NO_PARASITICS, bandwidth, synthesize
from padriver.hand.tmn import (TMN, BelowBoundError, gamma_device, gamma_s, kn_squared,
                               ltp_min, solve_kn)

F0 = 61.5e9  # the thesis example's centre frequency (QL quoted at 61.5 GHz)
THESIS = dict(rs=110, cs=31.5e-15, rl=202, cl=75.6e-15, rtp=2.5, ctp=5e-15, rts=1.5, cts=5e-15)


def zin_nodal(net: TMN, f, ltp, k, n):
    """Zin by solving the circuit's branch equations (independent of the closed form):
    unknowns V_src, V_sec, I1 (primary), I2 (secondary, into the winding from V_sec)."""
    w = 2 * math.pi * f
    l1, l2, m = ltp, n * n * ltp, k * n * ltp
    zl = 1 / (1 / net.rl + 1j * w * (net.cl + net.cx_load)) + 1j * w * net.lx_load
    yl = 1j * w * net.cts + 1 / zl
    a = np.array([
        [1, 0, -(net.rtp + 1j * w * l1), -1j * w * m],   # V_src = Zp I1 + jwM I2
        [0, 1, -1j * w * m, -(net.rts + 1j * w * l2)],   # V_sec = jwM I1 + Zs I2
        [0, 0, 1, 0],                                    # I1 = 1 A
        [0, yl, 0, 1],                                   # KCL at secondary: I2 + V_sec*YL = 0
    ], complex)
    v = np.linalg.solve(a, np.array([0, 0, 1, 0], complex))
    return v[0]


def numeric_kn(net, f0, ltp, guess):
    zt = np.conj(net.zs_total(f0))

    def eqs(x):
        k, n = x
        e = zin_nodal(net, f0, ltp, k, n) - zt
        return [e.real / abs(zt), e.imag / abs(zt)]
    r = root(eqs, guess, tol=1e-13)
    assert r.success, r.message
    return np.abs(r.x)  # (k, n) and (-k, -n) give the same M and L2


@pytest.mark.parametrize("cx_src,ltp", [(0, 136e-12), (10e-15, 112e-12), (0, 68e-12), (0, 200e-12)])
def test_closed_form_matches_numeric_solve(cx_src, ltp):
    net = TMN(**THESIS, cx_src=cx_src)
    (s,) = solve_kn(net, F0, ltp)
    k, n = numeric_kn(net, F0, ltp, [s.k * 1.3, s.n * 0.8])
    assert k == pytest.approx(s.k, rel=1e-7)
    assert n == pytest.approx(s.n, rel=1e-7)
    assert abs(gamma_s(net, F0, ltp, s.k, s.n)) < 1e-9


def test_closed_form_with_series_load_inductor():
    net = TMN(64.8, 26e-15, 50, 40e-15, rtp=3, ctp=100e-15, rts=3, cts=100e-15,
              cx_src=500e-15, cx_load=700e-15, lx_load=0.5e-9)
    (s,) = solve_kn(net, 4e9, 3e-9)
    k, n = numeric_kn(net, 4e9, 3e-9, [s.k * 0.8, s.n * 1.2])
    assert (k, n) == pytest.approx((s.k, s.n), rel=1e-7)


def test_thesis_worked_example():
    # Read from the thesis's text/plots (Figs 5.8/5.9): allow +-0.03 on n, +-0.05 on k.
    cases = [(0, 136e-12, 0.37, 0.78), (10e-15, 112e-12, 0.35, 0.85), (0, 68e-12, 0.68, 1.0)]
    for cx, ltp, k_t, n_t in cases:
        (s,) = solve_kn(TMN(**THESIS, cx_src=cx), F0, ltp)
        assert abs(s.n - n_t) < 0.03, (cx, ltp, s)
        assert abs(s.k - k_t) < 0.05, (cx, ltp, s)


def test_ltp_min_is_where_k_reaches_one():
    net = TMN(**THESIS)
    lmin = ltp_min(net, F0)
    k2, _ = kn_squared(net, F0, lmin)
    assert k2 == pytest.approx(1.0, rel=1e-9)
    # above the bound every LTP matches with k < 1 (k -> 1 only as LTP -> infinity)
    k2, n2 = kn_squared(net, F0, np.geomspace(lmin * 1.0001, lmin * 1e4, 400))
    assert np.all((k2 < 1) & (k2 > 0) & (n2 > 0))
    with pytest.raises(BelowBoundError, match=f"LTP_min={lmin:.6g}"):
        solve_kn(net, F0, 0.9 * lmin)


def test_ltp_min_lossless_reduces_to_simple_form():
    net = TMN(rs=110, cs=36.5e-15, rl=202, cl=80.6e-15)
    w = 2 * math.pi * F0
    simple = 1 / (w ** 2 * (net.cs + net.cl * net.rl / net.rs))
    assert ltp_min(net, F0) == pytest.approx(simple, rel=1e-12)


def test_ctp_side_does_not_change_gamma_magnitude():
    net = TMN(**THESIS, cx_src=10e-15)
    f = np.linspace(40e9, 80e9, 41)
    (s,) = solve_kn(net, F0, 112e-12)
    np.testing.assert_allclose(np.abs(gamma_s(net, f, s.ltp, s.k, s.n)),
                               np.abs(gamma_device(net, f, s.ltp, s.k, s.n)), atol=1e-12)


def test_thesis_bandwidth_order_of_magnitude():
    # Thesis: LTP=136 pH gives ~9 GHz with |GammaS| < -12 dB; the n=1 stacked solution
    # (68 pH) only ~5.5 GHz.  The model must reproduce the ranking and the rough widths.
    lim = 10 ** (-12 / 20)
    f = np.linspace(40e9, 85e9, 9001)
    bws = {}
    for ltp in (136e-12, 68e-12):
        net = TMN(**THESIS)
        (s,) = solve_kn(net, F0, ltp)
        bws[ltp] = bandwidth(f, np.abs(gamma_s(net, f, ltp, s.k, s.n)), F0, lim)[2]
    assert 7e9 < bws[136e-12] < 12e9
    assert 4e9 < bws[68e-12] < 7.5e9
    assert bws[136e-12] > bws[68e-12] + 2e9


@pytest.mark.parametrize("bad", [dict(rs=0), dict(rl=-5), dict(cs=-1e-15), dict(rtp=float("nan"))])
def test_validation(bad):
    kw = dict(THESIS)
    kw.update(bad)
    with pytest.raises(ValueError, match="TMN: "):
        TMN(**kw)


def test_bode_fano_holds_for_lossless_synthesised_network():
    d = synthesize(64.8, 26e-15, 50, 40e-15, parasitics=NO_PARASITICS, third_order_if_needed=False)
    f = np.linspace(1e6, 300e9, 300001)
    g = np.abs(gamma_s(d.net, f, d.ltp, d.k, d.n))
    integral = trapezoid(np.log(1 / g), 2 * np.pi * f)
    bound = math.pi / (d.net.rs * d.net.c_src_tot)
    assert integral <= bound * 1.001
    # and the constant-|Gamma| form of the bound is below what was reached in the band
    assert gamma_min_parallel_rc(d.net.rs, d.net.c_src_tot, 2e9, 6e9) < d.max_gamma


def test_cli_tmn_and_bound_error():
    args = [sys.executable, "-m", "padriver", "tmn", "--f0", "61.5e9", "--rs", "110",
            "--cs", "31.5e-15", "--rl", "202", "--cl", "75.6e-15", "--rtp", "2.5",
            "--ctp", "5e-15", "--rts", "1.5", "--cts", "5e-15"]
    ok = subprocess.run(args + ["--ltp", "136e-12", "--json"], capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert '"k"' in ok.stdout
    bad = subprocess.run(args + ["--ltp", "20e-12"], capture_output=True, text=True)
    assert bad.returncode == 2
    assert "LTP_min=" in bad.stderr and len(bad.stderr.strip().splitlines()) == 1
