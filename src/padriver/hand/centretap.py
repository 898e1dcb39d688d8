"""Centre-tap relations of a differential output transformer (thesis ch. 4.3.2-4.3.3).

At the drains of a differential PA the fundamental currents are differential and the
second-harmonic currents common-mode.  The primary is split at its centre tap into two
halves, each of inductance L_PH, coupled with k12; the polarity is such that the halves aid
for differential current (fundamental) and oppose for common-mode current (2nd harmonic).
Whatever sits at the centre tap (Ltap to VDD, Ctap to ground) therefore shapes the
second-harmonic load without touching the fundamental one.

Conventions (the thesis's, derived in docs/hand-cascade.md):
  * LDM is the inductance between the two drains for differential current (eq. 4.4):
        LDM = 2 L_PH (1 + k12)
  * LCM is the inductance one drain sees to the centre tap for common-mode current, i.e. in
    the common-mode half circuit (eq. 4.5):
        LCM = L_PH (1 - k12)
    (thesis numbers: L_PH = 0.82 nH, k12 = 0.5 -> LDM = 2.46 nH, LCM = 0.41 nH).  Seen at the
    tap with both drains tied, the same network is L_PH (1 - k12) / 2.
  * In the common-mode half circuit the centre-tap elements carry both halves' currents, so
    per drain they appear as 2 Ltap and Ctap / 2.
  * Z2nd is the common-mode load per drain at the current-source reference plane: the drain
    capacitance Cdrain belongs to the network (thesis 4.2.2).

Design target (thesis 4.2.2): at the current-source reference plane the 2nd-harmonic load
must be close to a short, or capacitive with |Z2nd| / Rout < 1 (Rout the optimum
fundamental load resistance of the device model).  For this driver (2-6 GHz) the 2nd-harmonic
band is 4-12 GHz.
"""
from __future__ import annotations

import math

import numpy as np

TWO_PI = 2.0 * math.pi


def _pos(name: str, v: float, allow_zero: bool = False) -> float:
    v = float(v)
    if not math.isfinite(v) or v < 0 or (v == 0 and not allow_zero):
        raise ValueError(f"{name} must be a finite {'non-negative' if allow_zero else 'positive'}"
                         f" number, got {v!r}")
    return v


def _k(k12: float) -> float:
    k12 = float(k12)
    if not 0.0 <= k12 < 1.0:
        raise ValueError(f"k12 must be in [0, 1), got {k12!r}")
    return k12


def l_dm(l_ph: float, k12: float) -> float:
    """Eq. (4.4): differential-mode inductance between the drains, 2 L_PH (1 + k12)."""
    return 2.0 * _pos("l_ph", l_ph) * (1.0 + _k(k12))


def l_cm(l_ph: float, k12: float) -> float:
    """Eq. (4.5): common-mode inductance per drain (half circuit), L_PH (1 - k12)."""
    return _pos("l_ph", l_ph) * (1.0 - _k(k12))


def l_cm_from_l_dm(ldm: float, k12: float) -> float:
    """(4.4) and (4.5) combined: for the LDM fixed by fundamental matching,
    LCM = LDM (1 - k12) / (2 (1 + k12)) -- a large k12 gives a small LCM."""
    k12 = _k(k12)
    return _pos("ldm", ldm) * (1.0 - k12) / (2.0 * (1.0 + k12))


def f_res(l: float, c: float) -> float:
    """1 / (2 pi sqrt(L C))."""
    return 1.0 / (TWO_PI * math.sqrt(_pos("L", l) * _pos("C", c)))


def f_p_supply(lcm: float, c_drain: float) -> float:
    """Parallel resonance of Cdrain with LCM when the tap is an AC ground (Fig. 4.10a)."""
    return f_res(lcm, c_drain)


def f_p_ctap(lcm: float, c_drain: float, c_tap: float) -> float:
    """Eq. (4.6): upper parallel resonance introduced by Ctap with Ltap taken as open:
    LCM resonates with Cdrain in series with Ctap/2 (half circuit)."""
    cd, ct = _pos("c_drain", c_drain), _pos("c_tap", c_tap) / 2.0
    return f_res(lcm, cd * ct / (cd + ct))


def f_p_interwinding(ls_prime: float, c_inter: float) -> float:
    """Eq. (4.8): parallel resonance of the inter-winding capacitance Cinter-win with the
    part LS' of the secondary it returns through; bounds the upper end of the band."""
    return f_res(ls_prime, c_inter)


def parallel_resonances(lcm: float, c_drain: float, l_tap: float, c_tap: float) -> tuple[float, float]:
    """Both parallel resonances [Hz] of the lossless centre-tap network (Cdrain, LCM, and
    2 Ltap || Ctap/2 per drain).  Poles of Z2nd: with x = w^2,
        Cd LCM Lt Ct x^2 - (Lt Ct + Cd LCM + 2 Cd Lt) x + 1 = 0.
    The lower one sits below the 2nd-harmonic band (Z2nd is capacitive above it), the upper
    one is eq. (4.6) made exact."""
    cd, lc = _pos("c_drain", c_drain), _pos("lcm", lcm)
    lt, ct = _pos("l_tap", l_tap), _pos("c_tap", c_tap)
    a = cd * lc * lt * ct
    b = lt * ct + cd * lc + 2.0 * cd * lt
    disc = math.sqrt(b * b - 4.0 * a)  # > 0 for positive elements
    x1, x2 = (b - disc) / (2 * a), (b + disc) / (2 * a)
    return math.sqrt(x1) / TWO_PI, math.sqrt(x2) / TWO_PI


def z2nd(f, l_ph: float, k12: float, c_drain: float, l_tap: float | None = None,
         c_tap: float = 0.0, r_tap: float = 0.0, r_ph: float = 0.0) -> np.ndarray:
    """Common-mode (2nd-harmonic) load per drain [ohm] at the current-source reference plane
    versus frequency f [Hz] (array).

    l_ph, k12 : primary half inductance and coupling between the halves
    r_ph      : series resistance of each half
    c_drain   : capacitance at each drain (device output + layout)
    l_tap     : inductor from centre tap to VDD (AC ground), series resistance r_tap;
                None means the tap is tied straight to VDD (conventional)
    c_tap     : capacitor from centre tap to ground (0: none)
    """
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and > 0")
    w = TWO_PI * f
    s = 1j * w
    lcm = l_cm(l_ph, k12)
    cd = _pos("c_drain", c_drain, allow_zero=True)
    ct = _pos("c_tap", c_tap, allow_zero=True)
    rt = _pos("r_tap", r_tap, allow_zero=True)
    rp = _pos("r_ph", r_ph, allow_zero=True)
    if l_tap is None:
        z_tap = np.zeros_like(s)  # tap at AC ground
    else:
        z_tap = 1.0 / (1.0 / (s * _pos("l_tap", l_tap) + rt) + s * ct)
    z_branch = rp + s * lcm + 2.0 * z_tap  # both halves' currents flow through the tap network
    return 1.0 / (s * cd + 1.0 / z_branch)


def in_target(z, r_out: float, short_radius: float = 0.2) -> np.ndarray:
    """Thesis 4.2.2 target region for the 2nd-harmonic load at the current-source reference
    plane, normalised to r_out: capacitive (Im z <= 0) with |z| / r_out < 1, or close to a
    short.  "Close to a short" is read as |z| / r_out <= short_radius (0.2 by default, an
    assumption: the thesis gives the region only as a drawing)."""
    zn = np.asarray(z) / _pos("r_out", r_out)
    mag = np.abs(zn)
    return ((mag < 1.0) & (zn.imag <= 0.0)) | (mag <= short_radius)
