"""Two-stage cascade: PAE and OP1dB of a driver followed by an output stage.

Thesis chapter 5.2.1, eqs. (5.1) and (5.2).  The equation text was lost in extraction; the
forms below are derived in docs/hand-cascade.md and checked against the thesis's worked
number (GP1 = 10 dB, GP2 = 6 dB, PAE1 = 5.7 %, PAE2 = 30 % -> PAE_PA = 15 %).

Derivation of (5.1), with linear power gains G1, G2 and the input power Pin:
    P1 = G1 Pin,  Pout = G1 G2 Pin
    PDC1 = (P1 - Pin) / PAE1 = Pin (G1 - 1) / PAE1
    PDC2 = (Pout - P1) / PAE2 = Pin G1 (G2 - 1) / PAE2
    PAE_PA = (Pout - Pin) / (PDC1 + PDC2)
           = (G1 G2 - 1) / ((G1 - 1) / PAE1 + G1 (G2 - 1) / PAE2)
No approximation: Pin cancels exactly.

(5.2): each stage's compression referred to the output, added as reciprocal powers
    1 / OP1dB,PA = 1 / (OP1dB,1 GP2) + 1 / OP1dB,2
This is an approximation (it treats the two stages' compression as independent and small,
the way cascaded intercept points are added); tests/test_cascade_spice.py measures how close
it is for two compressive stages.
"""
from __future__ import annotations

import math


def db_to_lin(x_db: float) -> float:
    """Power ratio from dB."""
    return 10.0 ** (x_db / 10.0)


def dbm_to_w(p_dbm: float) -> float:
    return 1e-3 * 10.0 ** (p_dbm / 10.0)


def w_to_dbm(p_w: float) -> float:
    if not p_w > 0:
        raise ValueError(f"power must be > 0 W to express in dBm, got {p_w!r}")
    return 10.0 * math.log10(p_w / 1e-3)


def _finite(name: str, v: float) -> float:
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {v!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{name} must be finite, got {v!r}")
    return v


def _stage(gname: str, g_db: float, pname: str, pae: float) -> tuple[float, float]:
    g_db = _finite(gname, g_db)
    pae = _finite(pname, pae)
    if not 0.0 < pae <= 1.0:
        raise ValueError(f"{pname} must be a fraction in (0, 1], got {pae:g}")
    # PAE = (Pout - Pin)/PDC > 0 needs Pout > Pin: a stage with positive PAE has gain > 0 dB.
    if not g_db > 0.0:
        raise ValueError(f"{gname} must be > 0 dB for a stage with positive PAE, got {g_db:g}")
    return db_to_lin(g_db), pae


def pae_cascade(g1_db: float, pae1: float, g2_db: float, pae2: float) -> float:
    """PAE of the two-stage PA (thesis eq. 5.1) from the driver's power gain GP1 [dB] and
    PAE1 (fraction) and the output stage's GP2 [dB] and PAE2 (fraction).  Returns a fraction."""
    g1, pae1 = _stage("g1_db", g1_db, "pae1", pae1)
    g2, pae2 = _stage("g2_db", g2_db, "pae2", pae2)
    return (g1 * g2 - 1.0) / ((g1 - 1.0) / pae1 + g1 * (g2 - 1.0) / pae2)


def op1db_cascade(op1db1_dbm: float, g2_db: float, op1db2_dbm: float) -> float:
    """Output 1-dB compression point of the two-stage PA (thesis eq. 5.2) in dBm, from the
    driver's OP1dB,1 [dBm], the output stage's small-signal gain GP2 [dB] and OP1dB,2 [dBm]."""
    p1 = dbm_to_w(_finite("op1db1_dbm", op1db1_dbm))
    g2 = db_to_lin(_finite("g2_db", g2_db))
    p2 = dbm_to_w(_finite("op1db2_dbm", op1db2_dbm))
    return w_to_dbm(1.0 / (1.0 / (p1 * g2) + 1.0 / p2))
