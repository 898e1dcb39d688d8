"""Lumped transformer model: ngspice AC of the subcircuits against the closed forms.

Differential drive: +1 A AC into p1 and -1 A out of p2, secondary open (1 GOhm DC paths),
so v(p1)-v(p2) is the differential Z11 and v(s1)-v(s2) the transfer Z21.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from padriver.gen.transformer import (F_BAND_CENTRE, WindingGeometry, estimate_parasitics,
                                      r_ac_factor, skin_depth, spiral_inductance,
                                      transformer_ct_subckt, transformer_from_geometry,
                                      transformer_subckt)
from padriver.sim.ngspice import BUILD, Job, run_many

ROOT = BUILD / "transformer"
FREQS = (2e9, 4e9, 6e9)


def _bench(subckt: str, name: str, ct: bool) -> Job:
    x = f"XT p1 p2 ct s1 s2 {name}" if ct else f"XT p1 p2 s1 s2 {name}"
    body = f"""{subckt}
{x}
IP 0 p1 DC 0 AC 1
IN p2 0 DC 0 AC 1
RDP1 p1 0 1G
RDP2 p2 0 1G
RDS1 s1 0 1G
RDS2 s2 0 1G
{"RDCT ct 0 1G" if ct else ""}
.control
ac lin 3 2G 6G
write ac.raw v(p1) v(p2) v(s1) v(s2)
.endc
"""
    return Job(name, body)


def _z_expected(f, e, with_c=True):
    """Differential Z11 and Z21 of the model from two-port algebra (independent of SPICE):
    each winding's series impedance is its skin ladder's plus jw times its inductor, which
    is LTP (n^2 LTP) less the ladder's inductance at 4 GHz; the mutual is k n LTP."""
    w = 2 * np.pi * f
    l1, l2 = e["ltp"], e["n"] ** 2 * e["ltp"]
    m = e["k"] * math.sqrt(l1 * l2)
    lp, ls = e["ladder_p"], e["ladder_s"]
    z11w = lp.z(f) + 1j * w * (l1 - lp.dl(F_BAND_CENTRE))
    z22w = ls.z(f) + 1j * w * (l2 - ls.dl(F_BAND_CENTRE))
    z12w = 1j * w * m
    if not (with_c and e["cts"] > 0):
        zin, z21 = z11w, z12w
    else:
        zcts = 1 / (1j * w * e["cts"])
        zin = z11w - z12w ** 2 / (z22w + zcts)
        z21 = z12w * zcts / (z22w + zcts)
    if with_c and e["ctp"] > 0:
        zc = 1 / (1j * w * e["ctp"])
        z21 = z21 * zc / (zin + zc)
        zin = zin * zc / (zin + zc)
    return zin, z21


@pytest.fixture(scope="module")
def sims():
    g = WindingGeometry()
    e = estimate_parasitics(g)
    lossless_c = dict(ltp=e["ltp"], k=e["k"], n=e["n"], rtp=e["rtp"], rts=e["rts"])
    jobs = [
        _bench(transformer_subckt("xfmr_rl", **lossless_c), "xfmr_rl", ct=False),
        _bench(transformer_from_geometry("xfmr_full", g), "xfmr_full", ct=False),
        _bench(transformer_ct_subckt("xfmr_ct", k12=0.5, **lossless_c), "xfmr_ct", ct=True),
    ]
    # the skin ladders without winding C: in AC at 2/4/6 GHz, and at DC (1 A through the
    # primary, the secondary floating on 1 GOhm)
    ladders = dict(lossless_c, rtp=e["ladder_p"], rts=e["ladder_s"])
    for name, ct in (("xfmr_lad", False), ("xfmr_ct_lad", True)):
        sub = (transformer_ct_subckt(name, k12=0.5, **ladders) if ct
               else transformer_subckt(name, **ladders))
        jobs.append(_bench(sub, name, ct))
        jobs.append(Job(name + "_dc", _bench(sub, name, ct).body
                        .replace("DC 0 AC 1", "DC 1 AC 0")
                        .replace("ac lin 3 2G 6G\nwrite ac.raw", "op\nwrite dc.raw")))
    return e, run_many(jobs, root=ROOT)


def _z(res):
    f = np.real(res.vec("frequency"))
    return f, res.vec("v(p1)") - res.vec("v(p2)"), res.vec("v(s1)") - res.vec("v(s2)")


def test_formulas_reference_values():
    # Skin depth of TopMetal2 (rho = 11 mOhm/sq * 3 um) at 4 GHz: sqrt(rho/(pi f mu0)).
    d = skin_depth(11e-3 * 3e-6, 4e9)
    assert 1.40e-6 < d < 1.50e-6
    assert r_ac_factor(3e-6, d) == pytest.approx(3 / (d * 1e6 * (1 - math.exp(-3e-6 / d))),
                                                 rel=1e-9)
    # isolated strip (current at both faces): t / (2 delta (1 - exp(-t / 2 delta))), lower
    two = r_ac_factor(3e-6, d, faces=2)
    assert two == pytest.approx(3 / (2 * d * 1e6 * (1 - math.exp(-3e-6 / (2 * d)))), rel=1e-9)
    assert 1.0 < two < r_ac_factor(3e-6, d)
    # a 1:2 stack: the secondary's inner turn has no partner and takes the two-face factor,
    # so RTS lies between the all-two-face and the all-one-face values
    e = estimate_parasitics(WindingGeometry())
    d1 = skin_depth(18e-3 * 2e-6, 4e9)
    lo = e["rdc_s"] * r_ac_factor(2e-6, d1, 2) / 0.8
    hi = e["rdc_s"] * r_ac_factor(2e-6, d1, 1) / 0.8
    assert lo < e["rts"] < hi
    # Mohan 1999 current-sheet vs modified Wheeler agree within 10 % for a multi-turn spiral
    a = spiral_inductance(3, 200e-6, 8e-6, 3e-6, "octagon", "current_sheet")
    b = spiral_inductance(3, 200e-6, 8e-6, 3e-6, "octagon", "wheeler")
    assert abs(a / b - 1) < 0.10
    with pytest.raises(ValueError):
        spiral_inductance(10, 100e-6, 10e-6, 3e-6)  # does not fit


def test_l_k_q_match_formulas(sims):
    e, res = sims
    f, z11, z21 = _z(res["xfmr_rl"])
    w = 2 * np.pi * f
    # without capacitances: Z11 = RTP + jwLTP, Z21 = jw k n LTP exactly
    np.testing.assert_allclose(np.imag(z11) / w, e["ltp"], rtol=1e-3)
    np.testing.assert_allclose(np.real(z11), e["rtp"], rtol=1e-3)
    np.testing.assert_allclose(np.imag(z21) / w / (e["n"] * e["ltp"]), e["k"], rtol=1e-3)
    q_rl = np.imag(z11) / np.real(z11)
    i4 = int(np.argmin(abs(f - F_BAND_CENTRE)))
    assert q_rl[i4] == pytest.approx(2 * np.pi * 4e9 * e["ltp"] / e["rtp"], rel=1e-3)


def test_full_model_against_two_port_algebra(sims):
    e, res = sims
    f, z11, z21 = _z(res["xfmr_full"])
    z11_x, z21_x = _z_expected(f, e)
    np.testing.assert_allclose(z11, z11_x, rtol=2e-3)
    np.testing.assert_allclose(z21, z21_x, rtol=2e-3)
    # Q with the shunt C at 4 GHz against the estimate's (1 - w^2 L C) corrected Q.  The
    # estimate uses 4 GHz losses at each frequency only at 4 GHz, so compare there.
    q = np.imag(z11) / np.real(z11)
    i4 = int(np.argmin(abs(f - 4e9)))
    assert q[i4] == pytest.approx(e["q"][4e9]["qp"], rel=0.15)
    assert 3.0 < q[i4] < 20.0  # a physically plausible on-chip winding Q


def test_centre_tap_variant_consistent(sims):
    e, res = sims
    f, z11, z21 = _z(res["xfmr_ct"])
    w = 2 * np.pi * f
    np.testing.assert_allclose(np.imag(z11) / w, e["ltp"], rtol=1e-3)
    np.testing.assert_allclose(np.real(z11), e["rtp"], rtol=1e-3)
    np.testing.assert_allclose(np.imag(z21) / w / (e["n"] * e["ltp"]), e["k"], rtol=1e-3)


@pytest.mark.parametrize("name", ["xfmr_lad", "xfmr_ct_lad"])
def test_skin_ladder_dc_and_band(sims, name):
    """With the skin ladders (no winding C): DC sees R_dc of the primary track; at 2, 4 and
    6 GHz Re Z11 is the derived R(f) (skin factor / derating at that frequency), held by
    the fit to 0.1 %; at 4 GHz the inductance and the mutual are LTP and k n LTP exactly
    (the inductors are shortened by the ladder's own inductance there)."""
    from padriver.gen import transformer as tf
    e, res = sims
    g = WindingGeometry()
    rsh, thick, _ = tf._METAL[g.primary_metal]
    rdc = res[name + "_dc"]
    v = float(np.real(rdc.vec("v(p1)", "dc.raw") - rdc.vec("v(p2)", "dc.raw"))[0])
    assert v == pytest.approx(e["rdc_p"], rel=1e-4)  # 1 A: volts = ohms
    assert e["rdc_p"] < 0.5 * e["rtp"]  # the fixed 4 GHz R would have been > 2x
    f, z11, z21 = _z(res[name])
    want = [tf._winding_r(rsh, thick, e["len_p"], e["len_overlap"], g.width, x, g.q_derate)
            for x in f]
    np.testing.assert_allclose(np.real(z11), want, rtol=1e-3)
    assert np.real(z11)[0] < e["rtp"] < np.real(z11)[2]  # R rises with f through the band
    i4 = int(np.argmin(abs(f - F_BAND_CENTRE)))
    w4 = 2 * np.pi * f[i4]
    assert np.imag(z11[i4]) / w4 == pytest.approx(e["ltp"], rel=1e-3)
    assert np.imag(z21[i4]) / w4 / (e["n"] * e["ltp"]) == pytest.approx(e["k"], rel=1e-3)


def test_ladder_fit_record():
    """The fit of every ladder of the reference geometry: within 1 % over its band, exact
    (1e-4) at 2/4/6 GHz, R_dc at DC, and no section below zero."""
    e = estimate_parasitics(WindingGeometry())
    for side in ("p", "s"):
        lad, rec = e["ladder_" + side], e["ladder_fit_" + side]
        assert rec["max_rel_err"] < 0.01 and rec["max_rel_err_exact"] < 1e-4
        assert lad.r_dc == pytest.approx(e["rdc_" + side], rel=1e-12)
        assert float(np.real(lad.z(1.0)[0])) == pytest.approx(lad.r_dc, rel=1e-6)
        assert all(r > 0 and lx > 0 for r, lx in lad.sections)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_fit_error_is_the_largest(order):
    """Known answer, both orders: errors +1 %, -3 %, +2 % -> 3 % (not the smallest, not the
    signed largest)."""
    from padriver.gen.transformer import worst_rel_err
    want = np.array([10.0, 20.0, 40.0])[::order]
    got = (np.array([10.1, 19.4, 40.8]))[::order]
    assert worst_rel_err(got, want) == pytest.approx(0.03, rel=1e-9)
    with pytest.raises(ValueError):
        worst_rel_err(got[:2], want)


def test_rejects_bad_values():
    with pytest.raises(ValueError):
        transformer_subckt("x", ltp=1e-9, k=1.0, n=1)
    with pytest.raises(ValueError):
        transformer_subckt("x", ltp=-1e-9, k=0.7, n=1)
    with pytest.raises(ValueError):
        transformer_ct_subckt("x", ltp=1e-9, k=0.7, n=1, k12=1.0)


@pytest.mark.parametrize("geom, ref", [
    # docs/transformer-parasitics.md, reference geometries A and B
    (WindingGeometry(), dict(ltp=0.482e-9, n=1.68, rtp=2.05, rts=4.23, ctp=7.96e-15,
                             cts=28.0e-15, cps=98e-15, q4=5.71)),
    (WindingGeometry(turns_p=2, turns_s=2, d_out=150e-6, width=8e-6, spacing=3e-6),
     dict(ltp=0.973e-9, n=1.00, rtp=3.54, rts=4.41, ctp=11.0e-15, cts=18.9e-15, cps=108e-15,
          q4=6.80)),
])
def test_doc_numbers_reproduced(geom, ref):
    e = estimate_parasitics(geom)
    for key in ("ltp", "n", "rtp", "rts", "ctp", "cts", "cps"):
        assert e[key] == pytest.approx(ref[key], rel=0.01), key
    assert e["q"][4e9]["qp"] == pytest.approx(ref["q4"], rel=0.01)


def test_srf_of_lumped_model_matches_spice_free_resonance():
    """model_srf: where the primary's Im Z turns capacitive, checked against the closed form
    of the uncoupled limit (secondary far away: 1 / (2 pi sqrt(L (CTP + CPS/4)))) within 2 %."""
    from padriver.gen.transformer import model_srf
    ltp, ctp = 2e-9, 50e-15
    f = model_srf(ltp, 1e-6, 1.0, 1e-3, ctp, 1e-3, 1e-15, 0.0)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(ltp * ctp)), rel=0.02)


def test_winding_loss_follows_temperature():
    """The ladder's resistors carry the kit's TopMetal sheet-resistance coefficient
    (TC1RSTM1/2, about TNOM 27 C), its inductors none, so the skin depth follows the
    resistivity: ngspice's winding R at 4 GHz (Re Z11, no winding C) at -40, 27 and 125 C
    equals the skin law's R at that temperature within the fit (2 %), rises with
    temperature, and rises less than the DC law."""
    from padriver.gen import transformer as tf
    g = WindingGeometry()
    e = estimate_parasitics(g)
    sub = transformer_subckt("xfmr_t", ltp=e["ltp"], k=e["k"], n=e["n"], rtp=e["ladder_p"],
                             rts=e["ladder_s"])
    jobs = []
    for t in (-40.0, 27.0, 125.0):
        body = _bench(sub, "xfmr_t", ct=False).body.replace("ac lin 3 2G 6G", "ac lin 1 4G 4G")
        jobs.append(Job(f"xfmr_t{t:g}".replace("-", "m"), body, temp=t))
    res = run_many(jobs, root=ROOT)
    rsh, thick, _ = tf._METAL[g.primary_metal]
    len_p = e["len_p"]
    got = {}
    for t, j in zip((-40.0, 27.0, 125.0), jobs):
        _, z11, _ = _z(res[j.name])
        got[t] = float(np.real(z11[0]))
        want = tf._winding_r(rsh, thick, len_p, e["len_overlap"], g.width, F_BAND_CENTRE,
                             g.q_derate, tf.TC1_RSH[g.primary_metal], t - tf.T_NOM)
        assert got[t] == pytest.approx(want, rel=0.02 if t != 27.0 else 1e-3), (t, got[t], want)
    assert got[-40.0] < got[27.0] < got[125.0]
    dc_law = 1 + tf.TC1_RSH[g.primary_metal] * (125.0 - 27.0)
    assert 1.15 < got[125.0] / got[27.0] < dc_law
