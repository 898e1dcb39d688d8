"""Gate-bias replicas for the driver and output stages, fed by the bias core.

Each leg is a pmos mirror output (gate vp of the bias core, same L and finger width as the
core's mirror unit) feeding a diode-connected sg13_lv_nmos replica of the RF device: same L
and finger width, nf fingers instead of the RF device's ng, so the RF device runs at
ng/nf times the leg current when its gate sits at the replica's VGS:

    vdd ── PM (gate vp, k units) ── r ──┬── MR (diode, nf fingers of wf x l)
                                        ├── CD (cmim decoupling to vss)
                                        └── RF (rppd, large) ── vg_out  (to the centre tap /
                                                                          RF gate; no DC current)

The large rppd isolates the replica's capacitance from the RF gate and, with CD, filters
the bias noise; the RF gates are AC-grounded by the differential symmetry at the
transformer centre tap, so the resistor only carries the gates' leakage.

Cascode gate of the output stage: tied to the 1.2 V supply directly (no divider): the CS
device then sits at VDS ~ 1.2 V - VGS(cascode), close to the replica's VDS = VGS, which is
also what makes the replica track (see the DC bench, which measures both VDS cases).

Target density (derived in docs and in the DC bench's gm/ID sweep; sg13_lv nmos L = 0.13 um):
the device gives ~0.43 mA/um at VGS = 1.2 V (the peak current of a class-AB swing); the
gm3 = 0 ("sweet spot") point lies at ~0.05 mA/um (VGS ~ 0.69 V).  Class-AB bias at 10-20 %
of the peak density is 0.04-0.09 mA/um; the default 0.06 mA/um sits just above the sweet
spot: gm/ID ~ 7 /V (gain) while the small-signal gm3 is still near zero (linearity); a lower
density trades gain and gain expansion at low drive for efficiency.
"""
# no `from __future__ import annotations`: h.generator inspects the real annotation types

import dataclasses
import math

import hdl21 as h
from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD, IhpCapParams, IhpMosParams, \
    IhpResParams

from .bias_core import BiasCoreParams, bias_core

DEFAULT_DENSITY = 60.0  # A/m (SI) = 0.06 mA/um
I_UNIT = 50e-6  # A, bias core unit current (P4 of BiasCore)
I_LEG_TARGET = 200e-6  # A, preferred replica leg current (bias power vs. replica size)


@dataclasses.dataclass(frozen=True)
class ReplicaLeg:
    """One replica leg, derived from the RF device it biases."""

    rf_w: float  # RF device total width [m]
    rf_ng: int  # RF device fingers
    l: float  # shared gate length [m]
    wf: float  # finger width [m] (rf_w / rf_ng)
    nf: int  # replica fingers
    k: float  # mirror ratio: leg current / core unit current
    density: float  # target density [A/m]

    @property
    def ratio(self) -> float:
        """N = RF width / replica width."""
        return self.rf_ng / self.nf

    @property
    def i_leg(self) -> float:
        return self.density * self.wf * self.nf

    @property
    def i_rf(self) -> float:
        """Quiescent current the RF device should carry at the replica's VGS."""
        return self.density * self.rf_w


def replica_for(rf_w: float, rf_l: float, rf_ng: int, target_density: float = DEFAULT_DENSITY,
                i_unit: float = I_UNIT, i_leg_target: float = I_LEG_TARGET) -> ReplicaLeg:
    """The replica leg for an RF device of total width rf_w, length rf_l, rf_ng fingers,
    biased at target_density [A/m, SI: 60 A/m = 0.06 mA/um].  Replica: same finger width and L, the integer number of
    fingers whose leg current is closest to i_leg_target (at least one, at most rf_ng);
    mirror ratio k = leg current / core unit current (a pmos of k unit widths)."""
    for name, v in (("rf_w", rf_w), ("rf_l", rf_l), ("target_density", target_density),
                    ("i_unit", i_unit), ("i_leg_target", i_leg_target)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"replica_for: {name} must be > 0, got {v!r}")
    if rf_w > 1e-3 or rf_l > 1e-4:
        raise ValueError(f"replica_for: sizes are SI metres (rf_w={rf_w}, rf_l={rf_l})")
    if int(rf_ng) != rf_ng or rf_ng < 1:
        raise ValueError(f"replica_for: rf_ng must be a positive integer, got {rf_ng!r}")
    if not 1.0 <= target_density <= 400.0:
        raise ValueError(f"replica_for: density {target_density} A/m outside 1..400 A/m "
                         "(SI: 60 A/m = 0.06 mA/um; 400 A/m is the device's full-on density)")
    wf = rf_w / rf_ng
    i_f = target_density * wf
    nf = int(min(rf_ng, max(1, round(i_leg_target / i_f))))
    k = i_f * nf / i_unit
    return ReplicaLeg(rf_w=rf_w, rf_ng=int(rf_ng), l=rf_l, wf=wf, nf=nf, k=k,
                      density=target_density)


@h.paramclass
class ReplicaParams:
    # driver-stage replica
    drv_wf = h.Param(dtype=float, desc="driver finger width [m]", default=2.5e-6)
    drv_l = h.Param(dtype=float, desc="driver L [m]", default=0.13e-6)
    drv_nf = h.Param(dtype=int, desc="driver replica fingers", default=1)
    drv_k = h.Param(dtype=float, desc="driver leg / core unit current", default=3.0)
    # output-stage replica
    out_wf = h.Param(dtype=float, desc="output finger width [m]", default=2.5e-6)
    out_l = h.Param(dtype=float, desc="output L [m]", default=0.13e-6)
    out_nf = h.Param(dtype=int, desc="output replica fingers", default=1)
    out_k = h.Param(dtype=float, desc="output leg / core unit current", default=3.0)
    # pmos mirror unit: must equal the core's (same VSG at the unit current)
    w_p = h.Param(dtype=float, desc="pmos unit width [m]", default=16e-6)
    l_p = h.Param(dtype=float, desc="pmos unit length [m]", default=1e-6)
    ng_p = h.Param(dtype=int, desc="pmos unit fingers", default=4)
    # gate feed resistor (rppd) and replica decoupling (cmim)
    rfeed_w = h.Param(dtype=float, desc="feed rppd width [m]", default=0.5e-6)
    rfeed_l = h.Param(dtype=float, desc="feed rppd length [m] (~10 kohm)", default=19e-6)
    cd_w = h.Param(dtype=float, desc="decoupling cmim side [m] (~0.6 pF)", default=20e-6)


def replica_params(drv: ReplicaLeg, out: ReplicaLeg, core: BiasCoreParams | None = None,
                   **kw) -> ReplicaParams:
    core = core or BiasCoreParams()
    return ReplicaParams(drv_wf=drv.wf, drv_l=drv.l, drv_nf=drv.nf, drv_k=drv.k,
                         out_wf=out.wf, out_l=out.l, out_nf=out.nf, out_k=out.k,
                         w_p=core.w_p, l_p=core.l_p, ng_p=core.ng_p, **kw)


def _mirror(p: ReplicaParams, k: float):
    # k unit widths as one device, finger count scaled so the finger width stays the unit's
    ng = max(1, round(p.ng_p * k))
    return LV_PMOS(IhpMosParams(w=p.w_p * k, l=p.l_p, ng=ng, m=1))


@h.generator
def bias_replica(p: ReplicaParams) -> h.Module:
    """Ports: vdd, vss, vp (bias core mirror gate), vg_drv, vg_out (through the feed R)."""

    @h.module
    class BiasReplica:
        vdd, vss, vp, vg_drv, vg_out = h.Ports(5)
        r_drv, r_out = h.Signals(2)
        pm_drv = _mirror(p, p.drv_k)(d=r_drv, g=vp, s=vdd, b=vdd)
        pm_out = _mirror(p, p.out_k)(d=r_out, g=vp, s=vdd, b=vdd)
        mr_drv = LV_NMOS(IhpMosParams(w=p.drv_wf * p.drv_nf, l=p.drv_l, ng=p.drv_nf))(
            d=r_drv, g=r_drv, s=vss, b=vss)
        mr_out = LV_NMOS(IhpMosParams(w=p.out_wf * p.out_nf, l=p.out_l, ng=p.out_nf))(
            d=r_out, g=r_out, s=vss, b=vss)
        cd_drv = CAP_CMIM(IhpCapParams(w=p.cd_w, l=p.cd_w))(p=r_drv, n=vss)
        cd_out = CAP_CMIM(IhpCapParams(w=p.cd_w, l=p.cd_w))(p=r_out, n=vss)
        rf_drv = RPPD(IhpResParams(w=p.rfeed_w, l=p.rfeed_l))(p=r_drv, n=vg_drv, b=vss)
        rf_out = RPPD(IhpResParams(w=p.rfeed_w, l=p.rfeed_l))(p=r_out, n=vg_out, b=vss)

    return BiasReplica


@h.paramclass
class BiasParams:
    core = h.Param(dtype=BiasCoreParams, desc="bias core", default=BiasCoreParams())
    replica = h.Param(dtype=ReplicaParams, desc="replica legs", default=ReplicaParams())


@h.generator
def bias_block(p: BiasParams) -> h.Module:
    """Bias core + replicas.  Ports: vdd, vss, vg_drv, vg_out, iref (core unit output,
    to be tied to vss through a monitor or used as a spare 50 uA sink-side reference)."""
    core_m = bias_core(p.core)
    rep_m = bias_replica(p.replica)

    @h.module
    class Bias:
        vdd, vss, vg_drv, vg_out, iref = h.Ports(5)
        vp = h.Signal()
        core = core_m(vdd=vdd, vss=vss, vp=vp, iref=iref)
        rep = rep_m(vdd=vdd, vss=vss, vp=vp, vg_drv=vg_drv, vg_out=vg_out)

    return Bias
