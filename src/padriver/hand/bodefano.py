"""Bode–Fano limit for a parallel RC termination (thesis 2.2.1, Fig. 2.7(a)).

Any lossless matching network in front of R || C obeys
    integral_0^inf ln(1/|Gamma(w)|) dw <= pi / (R C).
Spending the whole integral on a brick-wall band [w1, w2] gives the best constant
in-band reflection   |Gamma|_min = exp(-pi / (R C (w2 - w1))).
"""
from __future__ import annotations

import math


def gamma_min_parallel_rc(r: float, c: float, f1: float, f2: float) -> float:
    """Smallest constant |Gamma| any lossless network can hold over [f1, f2] for R || C."""
    if not (r > 0 and c >= 0 and 0 <= f1 < f2):
        raise ValueError(f"Bode-Fano needs R > 0, C >= 0, 0 <= f1 < f2; got R={r}, C={c}, "
                         f"f1={f1}, f2={f2}")
    if c == 0:
        return 0.0
    return math.exp(-math.pi / (r * c * 2 * math.pi * (f2 - f1)))


def db(mag: float) -> float:
    """|Gamma| in dB; -inf for an exact zero."""
    return 20 * math.log10(mag) if mag > 0 else -math.inf
