"""Transformer matching network (TMN): closed-form k and n for a conjugate match.

Model (thesis ch. 5, Fig. 5.4(b)/5.5), all values differential, SI units:

    source  RS || (CS + CTP + Cx_src)
    primary L1 = LTP with RTP in series
    coupling M = k*n*LTP
    secondary L2 = n^2*LTP with RTS in series
    load    CTS || [ jw*Lx_load + RL || (CL + Cx_load) ]

CTP is counted with the source: a lossless shunt element at the source node moves the
reference plane without changing available or delivered power, so |GammaS| is the same
whichever side it is booked to (docs/hand-tmn.md).  The match condition is
Zin = conj(Zs_tot), with Zin looking from the source node into RTP + L1.

With Zt = conj(Zs_tot) = Rt + jXt, ZL' = a + jb (load seen by the secondary winding),
A = Zt - RTP - jwLTP = Ar + jAi, c = RTS + a, d = b + wLTP n^2:

    n^2 = (-Ai*c/Ar - b) / (w*LTP)
    k^2 = (Ar*c - Ai*d) / (w^2 LTP^2 n^2)
    w*LTP_min = c (Ar^2 + Xt^2) / (c*Xt - b*Ar)          (k = 1)
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np


class BelowBoundError(ValueError):
    """LTP is below the smallest value that can match with k <= 1."""


@dataclasses.dataclass(frozen=True)
class TMN:
    """Source, transformer parasitics and load of one matching network (differential)."""

    rs: float
    cs: float
    rl: float
    cl: float
    rtp: float = 0.0
    ctp: float = 0.0
    rts: float = 0.0
    cts: float = 0.0
    cx_src: float = 0.0
    cx_load: float = 0.0
    lx_load: float = 0.0  # optional series inductor between secondary and load (3rd order)

    def __post_init__(self):
        for name in ("rs", "rl"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"TMN: {name} must be a finite resistance > 0, got {v!r}")
        for name in ("cs", "cl", "rtp", "ctp", "rts", "cts", "cx_src", "cx_load", "lx_load"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise ValueError(f"TMN: {name} must be finite and >= 0, got {v!r}")

    def replace(self, **kw) -> "TMN":
        return dataclasses.replace(self, **kw)

    @property
    def c_src_tot(self) -> float:
        return self.cs + self.ctp + self.cx_src

    @property
    def c_load_tot(self) -> float:
        return self.cl + self.cx_load

    # impedances (vectorised over frequency)
    def zs_device(self, f):
        """Source impedance without transformer or added parts: RS || CS."""
        w = 2 * np.pi * np.asarray(f, dtype=float)
        return 1.0 / (1.0 / self.rs + 1j * w * self.cs)

    def zs_total(self, f):
        """Source impedance seen by the primary winding: RS || (CS + CTP + Cx_src)."""
        w = 2 * np.pi * np.asarray(f, dtype=float)
        return 1.0 / (1.0 / self.rs + 1j * w * self.c_src_tot)

    def zl_prime(self, f):
        """Load seen by the secondary winding (after RTS): CTS || (jwLx + RL || CL_tot)."""
        w = 2 * np.pi * np.asarray(f, dtype=float)
        zl = 1.0 / (1.0 / self.rl + 1j * w * self.c_load_tot) + 1j * w * self.lx_load
        return 1.0 / (1j * w * self.cts + 1.0 / zl)


@dataclasses.dataclass(frozen=True)
class Solution:
    ltp: float
    k: float
    n: float


def _terms(net: TMN, f0: float):
    _check_f(f0)
    w = 2 * math.pi * f0
    zt = complex(np.conj(net.zs_total(f0)))
    zl = complex(net.zl_prime(f0))
    ar = zt.real - net.rtp
    c = net.rts + zl.real
    return w, zt, ar, c, zl.imag


def _check_f(f0):
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be a finite frequency > 0, got {f0!r}")


def kn2_core(w, zt, rtp, rts, zlp, ltp):
    """The closed form on numpy arrays (broadcast): k^2, n^2 from w, Zt = conj(Zs_total),
    RTP, RTS, ZL' and LTP."""
    ar = np.real(zt) - rtp
    ai = np.imag(zt) - w * ltp
    c = rts + np.real(zlp)
    b = np.imag(zlp)
    n2 = (-ai * c / ar - b) / (w * ltp)
    d = b + w * ltp * n2
    k2 = (ar * c - ai * d) / (w ** 2 * ltp ** 2 * n2)
    return k2, n2


def kn_squared(net: TMN, f0: float, ltp):
    """k^2 and n^2 that conjugate-match at f0, vectorised over LTP (may be unphysical)."""
    _check_f(f0)
    w = 2 * math.pi * f0
    return kn2_core(w, np.conj(net.zs_total(f0)), net.rtp, net.rts, net.zl_prime(f0),
                    np.asarray(ltp, dtype=float))


def ltp_min(net: TMN, f0: float) -> float:
    """Smallest LTP for which the match needs k <= 1 (thesis eq. 5.12; 5.13 without losses)."""
    w, zt, ar, c, b = _terms(net, f0)
    if ar <= 0:
        raise ValueError(f"RTP={net.rtp:g} ohm is not below Re(Zs*)={zt.real:.4g} ohm at "
                         f"f0={f0:g} Hz: no passive match exists")
    den = c * zt.imag - b * ar
    if den <= 0:
        raise ValueError("source and load reactances leave no finite LTP_min "
                         "(c*Xt - b*Ar <= 0)")
    return c * (ar ** 2 + zt.imag ** 2) / den / w


def solve_kn(net: TMN, f0: float, ltp: float) -> list[Solution]:
    """Every physical (0 < k < 1, n > 0) conjugate-match solution at f0 for this LTP.

    The match equations are linear in n^2 and k^2, so there is at most one solution."""
    if not (math.isfinite(ltp) and ltp > 0):
        raise ValueError(f"LTP must be a finite inductance > 0, got {ltp!r}")
    lmin = ltp_min(net, f0)
    if ltp < lmin:
        raise BelowBoundError(f"LTP={ltp:.6g} H is below the minimum LTP_min={lmin:.6g} H "
                              f"for k<=1 at f0={f0:.6g} Hz")
    k2, n2 = kn_squared(net, f0, ltp)
    k2, n2 = float(k2), float(n2)
    if n2 > 0 and 0 < k2 < 1:
        return [Solution(ltp, math.sqrt(k2), math.sqrt(n2))]
    return []


# --- the network's response ------------------------------------------------------------

def zin_core(w, rtp, ltp, k, n, rts, zlp):
    """Zin = RTP + jwL1 + (wM)^2 / (RTS + jwL2 + ZL') on broadcast numpy arrays."""
    return rtp + 1j * w * ltp + (w * k * n * ltp) ** 2 / (rts + 1j * w * n * n * ltp + zlp)


def zin(net: TMN, f, ltp: float, k: float, n: float):
    """Impedance seen from the source node into RTP + the coupled inductors + load
    (CTP and Cx_src excluded: they are part of Zs_total)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return zin_core(w, net.rtp, ltp, k, n, net.rts, net.zl_prime(f))


def gamma_s(net: TMN, f, ltp: float, k: float, n: float):
    """Complex GammaS = (Zin - Zs*) / (Zin + Zs) with Zs = Zs_total, vectorised over f.
    |GammaS|^2 = 1 - (power into the network)/(available source power)."""
    zs = net.zs_total(f)
    zi = zin(net, f, ltp, k, n)
    return (zi - np.conj(zs)) / (zi + zs)


def zin_device(net: TMN, f, ltp: float, k: float, n: float):
    """Impedance seen by the device (RS || CS) into the whole network, CTP and Cx_src
    included: what a SPICE bench measures at the primary port."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1.0 / (1j * w * (net.ctp + net.cx_src) + 1.0 / zin(net, f, ltp, k, n))


def gamma_device(net: TMN, f, ltp, k, n):
    """GammaS referred to the device plane, Zs = RS || CS.  Same magnitude as gamma_s."""
    zs = net.zs_device(f)
    zi = zin_device(net, f, ltp, k, n)
    return (zi - np.conj(zs)) / (zi + zs)
