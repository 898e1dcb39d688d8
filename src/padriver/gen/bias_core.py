"""Temperature-compensated current reference (bias core) for the PA driver, 1.2 V, sg13_lv.

Topology: a VGS/R reference with M1 biased at its zero-temperature-coefficient (ZTC) point.

      vdd ──┬────────────┬─────────────┬─────────────┬── ...
           P2 (diode)   P1            P3            P4 ── iref (output, one unit)
            │ vp         │ y           │ x
           M2 (gate y)  M1 (gate x)   R (rppd) + gate of M1
            │            │             │
      vss ──┴────────────┴─────────────┘

    P1 = P2 = P3 (1:1) so M1 and R carry the same current I, and M1's gate sits on R:
        I = VGS1(I) / R
    M2 closes the loop: if M1 carries less than I, y rises, M2 and the mirror conduct more,
    and I R = VGS1 rises until M1 takes the current.  Loop gain ~ gm1 R - 1 > 0 needs
    gm1 R > 1 (here ~5: gm/ID ~ 10 /V at 50 uA, R ~ 10.7 kohm).

Why this works over temperature and process:
* VGS of a MOS at fixed current has a zero-TC point between the CTAT threshold term and the
  PTAT mobility term; M1's W/L puts it there at I ~ 50 uA (sg13_lv, L = 1 um: W/L = 3.8).
  The remaining slope is set slightly positive to cancel rppd's +170 ppm/K.
* Over process, VGS at the ZTC point and rppd move together: ff (bcs) lowers both VGS and R,
  ss (wcs) raises both, and the ratio stays within a few tenths of a per cent
  (ff 0.474 V / 234 ohm/sq vs tt 0.525 / 260 vs ss 0.574 / 286 for W/L = 4, 50 uA).

Stability: y is the loop's high-impedance node and vp carries the gates of every mirror
output; without compensation the loop oscillates (tens of uA at ~6-20 MHz in a gear
transient).  A cmim from y to vss makes y the dominant pole: 0.34 pF was already stable at
every corner and temperature in the start-up transient, the default 1.35 pF leaves 4x.
The optional cc_vp/cc_x capacitors are for experiments (both made it worse).

Headroom at 1.2 V: each branch is one VSG in series with one VGS (or VDS) only, unlike the
classic VGS/R cell (VGS1 + VGS2 stacked under a pmos, which does not fit at ss, -40 C).

Start-up: the loop has a second stable state with zero current.  MSU_S, a pmos copy of the
mirror (gate vp), charges node `su` once the core carries current; MSU_D, a weak long nmos
with its gate at vdd, discharges `su` otherwise.  MSU_K, a pmos with its gate at `su`,
pulls y up while `su` is low: M2 turns on, pulls vp down and the mirror starts.  With the
core running `su` sits near vdd and MSU_K is off (VSG ~ 0).  The sensing uses vp, which
swings by a full VSG, so the switch-over is clean at every corner.  Standing cost: the MSU_S copy current.

Devices: sg13_lv_nmos/pmos, rppd (3-terminal, bulk to vss).  SI units throughout.
"""
# no `from __future__ import annotations`: h.generator inspects the real annotation types

import hdl21 as h
from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD, IhpCapParams, IhpMosParams, \
    IhpResParams

RSH_RPPD = 260.0  # ohm/sq, cornerRES.lib res_typ (234 bcs, 286 wcs)


@h.paramclass
class BiasCoreParams:
    # M1: the ZTC device; M2: the loop amplifier
    w_m1 = h.Param(dtype=float, desc="M1 width [m]", default=3.8e-6)
    l_m1 = h.Param(dtype=float, desc="M1 length [m]", default=1e-6)
    ng_m1 = h.Param(dtype=int, desc="M1 fingers", default=2)
    w_m2 = h.Param(dtype=float, desc="M2 width [m]", default=4e-6)
    l_m2 = h.Param(dtype=float, desc="M2 length [m]", default=1e-6)
    # pmos mirror unit (P1..P4 one unit each)
    w_p = h.Param(dtype=float, desc="pmos mirror width [m]", default=16e-6)
    l_p = h.Param(dtype=float, desc="pmos mirror length [m]", default=1e-6)
    ng_p = h.Param(dtype=int, desc="pmos mirror fingers", default=4)
    # R (rppd)
    r_w = h.Param(dtype=float, desc="R width [m]", default=1e-6)
    r_l = h.Param(dtype=float, desc="R length [m]", default=41e-6)
    # loop compensation (cmim side lengths; 0 = none)
    cc_y = h.Param(dtype=float, desc="cmim y->vss side [m] (1.35 pF)", default=30e-6)
    cc_vp = h.Param(dtype=float, desc="cmim vdd->vp side [m]", default=0.0)
    cc_x = h.Param(dtype=float, desc="cmim x->vss side [m]", default=0.0)
    # start-up
    w_su_s = h.Param(dtype=float, desc="start-up sense pmos width [m] (gate vp)", default=2e-6)
    w_su_d = h.Param(dtype=float, desc="start-up discharge nmos width [m]", default=0.3e-6)
    l_su_d = h.Param(dtype=float, desc="start-up discharge nmos length [m]", default=20e-6)
    w_su_k = h.Param(dtype=float, desc="start-up kick pmos width [m]", default=1e-6)


def rppd_ohms(w: float, l: float, rsh: float = RSH_RPPD) -> float:
    """Nominal body resistance of an rppd (sheet only; contacts add ~35 ohm um / w per
    end in the kit model)."""
    return rsh * l / w


def _nmos(w, l, ng=1, m=1):
    return LV_NMOS(IhpMosParams(w=w, l=l, ng=ng, m=m))


def _pmos(w, l, ng=1, m=1):
    return LV_PMOS(IhpMosParams(w=w, l=l, ng=ng, m=m))


def _rppd(w, l):
    return RPPD(IhpResParams(w=w, l=l))


@h.generator
def bias_core(p: BiasCoreParams) -> h.Module:
    """Ports: vdd, vss, vp (pmos mirror gate, for the bias outputs), iref (drain of the
    one-unit output mirror P3)."""

    @h.module
    class BiasCore:
        vdd, vss, vp, iref = h.Ports(4)
        x, y, su = h.Signals(3)
        p1 = _pmos(p.w_p, p.l_p, p.ng_p)(d=y, g=vp, s=vdd, b=vdd)
        p2 = _pmos(p.w_p, p.l_p, p.ng_p)(d=vp, g=vp, s=vdd, b=vdd)
        p3 = _pmos(p.w_p, p.l_p, p.ng_p)(d=x, g=vp, s=vdd, b=vdd)
        p4 = _pmos(p.w_p, p.l_p, p.ng_p)(d=iref, g=vp, s=vdd, b=vdd)
        m1 = _nmos(p.w_m1, p.l_m1, p.ng_m1)(d=y, g=x, s=vss, b=vss)
        m2 = _nmos(p.w_m2, p.l_m2)(d=vp, g=y, s=vss, b=vss)
        r = _rppd(p.r_w, p.r_l)(p=x, n=vss, b=vss)
        if p.cc_y > 0:
            ccy = CAP_CMIM(IhpCapParams(w=p.cc_y, l=p.cc_y))(p=y, n=vss)
        if p.cc_vp > 0:
            ccvp = CAP_CMIM(IhpCapParams(w=p.cc_vp, l=p.cc_vp))(p=vdd, n=vp)
        if p.cc_x > 0:
            ccx = CAP_CMIM(IhpCapParams(w=p.cc_x, l=p.cc_x))(p=x, n=vss)
        # start-up
        msu_s = _pmos(p.w_su_s, p.l_p)(d=su, g=vp, s=vdd, b=vdd)
        msu_d = _nmos(p.w_su_d, p.l_su_d)(d=su, g=vdd, s=vss, b=vss)
        msu_k = _pmos(p.w_su_k, 0.13e-6)(d=y, g=su, s=vdd, b=vdd)

    return BiasCore
