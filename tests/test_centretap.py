"""Centre-tap relations (thesis eqs. 4.4-4.8) and the common-mode load model against an
ngspice AC analysis of two coupled inductors with Ltap/Ctap at the tap."""
from __future__ import annotations

import math

import numpy as np
import pytest

from padriver.hand import centretap as ct
from padriver.sim.ngspice import Job, run

# thesis values (ch. 4.3.2-4.3.3)
L_PH, K12 = 0.82e-9, 0.5
L_TAP, C_TAP, R_TAP = 1.47e-9, 0.5e-12, 0.55
C_DRAIN = 1 / ((2 * math.pi * 6.44e9) ** 2 * 0.41e-9)  # from the thesis's 6.44 GHz with LCM
R_OUT = 27.0


def test_thesis_numbers():
    assert ct.l_dm(L_PH, K12) == pytest.approx(2.46e-9, rel=1e-9)
    assert ct.l_cm(L_PH, K12) == pytest.approx(0.41e-9, rel=1e-9)
    assert ct.l_cm_from_l_dm(2.46e-9, K12) == pytest.approx(0.41e-9, rel=1e-9)
    assert C_DRAIN == pytest.approx(1.49e-12, rel=0.01, abs=0)
    # eq. 4.6: thesis quotes fP,Ctap "as high as 17 GHz" for Ctap = 0.5 pF
    assert ct.f_p_ctap(0.41e-9, C_DRAIN, C_TAP) == pytest.approx(17e9, rel=0.01)
    # eq. 4.8: Cinter-win = 0.2 pF gives 12.2 GHz in the thesis -> LS' about 0.85 nH
    ls = 1 / ((2 * math.pi * 12.2e9) ** 2 * 0.2e-12)
    assert ct.f_p_interwinding(ls, 0.2e-12) == pytest.approx(12.2e9, rel=1e-9)
    # with Ltap the low resonance moves below 4 GHz (thesis: "lower than 4 GHz")
    f_lo, f_hi = ct.parallel_resonances(0.41e-9, C_DRAIN, L_TAP, C_TAP)
    assert f_lo < 4e9 and f_hi == pytest.approx(ct.f_p_ctap(0.41e-9, C_DRAIN, C_TAP), rel=0.1)


def test_lossless_resonances_are_poles_of_z2nd():
    f_lo, f_hi = ct.parallel_resonances(0.41e-9, C_DRAIN, L_TAP, C_TAP)
    for f in (f_lo, f_hi):
        z = ct.z2nd(np.array([f * (1 - 1e-6), f * (1 + 1e-6)]), L_PH, K12, C_DRAIN, L_TAP, C_TAP)
        assert np.all(np.abs(z) > 1e4)
        assert z[0].imag > 0 > z[1].imag  # inductive below a parallel resonance, capacitive above


def test_target_band_with_and_without_tap_network():
    # thesis Fig. 4.11: with Ltap/Ctap, Z2nd in the target region from about 4.2 to 12 GHz;
    # without (tap at VDD) a parallel resonance near 6.4 GHz in the middle of the band.
    f = np.linspace(4.5e9, 12e9, 76)
    z = ct.z2nd(f, L_PH, K12, C_DRAIN, L_TAP, C_TAP, r_tap=R_TAP)
    assert np.all(ct.in_target(z, R_OUT))
    z0 = ct.z2nd(f, L_PH, K12, C_DRAIN, None)
    assert not np.all(ct.in_target(z0, R_OUT))
    assert np.max(np.abs(z0)) > 10 * R_OUT


@pytest.mark.parametrize("bad", [
    lambda: ct.l_dm(-1e-9, 0.5), lambda: ct.l_cm(1e-9, 1.0), lambda: ct.l_cm(1e-9, -0.1),
    lambda: ct.f_p_ctap(0.4e-9, 0, 1e-12), lambda: ct.z2nd([0.0], 1e-9, 0.5, 1e-12),
    lambda: ct.in_target([1j], 0.0), lambda: ct.l_dm(float("nan"), 0.5),
])
def test_rejects(bad):
    with pytest.raises(ValueError):
        bad()


DECK = """
* common-mode copy: equal AC currents into both drains
Icm1 0 dp ac 1
Icm2 0 dn ac 1
Cd1 dp 0 {cd}
Cd2 dn 0 {cd}
Rp1 dp p1 {rph}
L1 p1 tap {lph}
L2 tap p2 {lph}
Rp2 p2 dn {rph}
K1 L1 L2 {k}
Ltap tap t1 {lt}
Rtap t1 vdd {rt}
Vdd vdd 0 dc 1.2
Ctap tap 0 {ctap}
* differential-mode copy, no capacitors: LDM between the drains
Idm1 0 ep ac 1
Idm2 0 en ac 1 180
L3 ep tap2 {lph}
L4 tap2 en {lph}
K2 L3 L4 {k}
Vdd2 tap2 0 dc 1.2
.control
ac lin 201 1G 20G
write ct.raw frequency v(dp) v(dn) v(ep) v(en)
.endc
"""


def test_z2nd_matches_ngspice_ac(tmp_path):
    rph = 0.3
    res = run(Job("centretap_ac", DECK.format(cd=C_DRAIN, rph=rph, lph=L_PH, k=K12, lt=L_TAP,
                                              rt=R_TAP, ctap=C_TAP)), root=tmp_path)
    f = res.vec("frequency").real
    z_sp = res.vec("v(dp)")
    assert np.allclose(z_sp, res.vec("v(dn)"), rtol=1e-9, atol=1e-9)  # symmetric drive
    z_model = ct.z2nd(f, L_PH, K12, C_DRAIN, L_TAP, C_TAP, r_tap=R_TAP, r_ph=rph)
    err = np.max(np.abs(z_sp - z_model) / np.abs(z_model))
    assert err < 1e-6, f"model vs ngspice: worst relative error {err:.2e}"
    z_dm = res.vec("v(ep)") - res.vec("v(en)")
    l_dm_sp = z_dm.imag / (2 * np.pi * f)
    assert np.allclose(l_dm_sp, ct.l_dm(L_PH, K12), rtol=1e-6)
    assert np.max(np.abs(z_dm.real)) < 1e-6 * np.max(np.abs(z_dm))
