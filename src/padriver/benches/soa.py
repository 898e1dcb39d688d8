"""Safe operating area of thin-oxide devices from transient vectors.

Every large-signal bench saves the terminal voltages of each device (`save_list`) and hands
the Result to `peaks`, which returns per device the peak |VGS|, |VGD| and |VDS| over the
saved window; `check` compares them with the process limits (SG13G2 process spec Rev 1.2):
    |VGS| <= 1.65 V (thin oxide, at 125 °C)
    |VDS|, |VGD| < BVDSS = 2.0 V (nmos), 2.2 V (pmos) (min, W×L = 10×0.13 µm²)
"""
from __future__ import annotations

import dataclasses
from typing import Iterable, Mapping, Protocol

import numpy as np

VGS_MAX = 1.65
BVDSS = {"nmos": 2.0, "pmos": 2.2}


class Device(Protocol):
    name: str
    kind: str  # 'nmos' / 'pmos'
    d: str
    g: str
    s: str


def node_vector(net: str, instance: str, ports: Mapping[str, str]) -> str:
    """ngspice vector name of a subcircuit-local net: a port maps to the bench net it is
    connected to; an internal net is `<instance>.<net>`.  Ground is '0'."""
    top = ports.get(net)
    if top is None:
        return f"v({instance}.{net})".lower()
    return "0" if top in ("0", "gnd") else f"v({top})".lower()


def save_list(devs: Iterable[Device], instance: str, ports: Mapping[str, str]) -> list[str]:
    """Vectors a bench must save for `peaks`."""
    out = []
    for d in devs:
        for net in (d.d, d.g, d.s):
            v = node_vector(net, instance, ports)
            if v != "0" and v not in out:
                out.append(v)
    return out


@dataclasses.dataclass
class Peak:
    name: str
    kind: str
    vgs: float
    vgd: float
    vds: float

    def margins(self) -> dict[str, float]:
        """Limit minus peak for each quantity (negative = violation)."""
        bv = BVDSS[self.kind]
        return {"vgs": VGS_MAX - self.vgs, "vgd": bv - self.vgd, "vds": bv - self.vds}


def peaks(res, devs: Iterable[Device], instance: str, ports: Mapping[str, str],
          raw: str | None = None, plot: int = -1) -> list[Peak]:
    """Peak |VGS|, |VGD|, |VDS| of every device from the vectors of one raw file."""
    def v(net):
        name = node_vector(net, instance, ports)
        if name == "0":
            return 0.0
        return np.asarray(res.vec(name, raw, plot))

    out = []
    for d in devs:
        vd, vg, vs = v(d.d), v(d.g), v(d.s)
        pk = Peak(d.name, d.kind,
                  vgs=float(np.max(np.abs(vg - vs))),
                  vgd=float(np.max(np.abs(vg - vd))),
                  vds=float(np.max(np.abs(vd - vs))))
        if not all(np.isfinite([pk.vgs, pk.vgd, pk.vds])):
            raise ValueError(f"SOA peaks of {d.name} are not finite")
        out.append(pk)
    return out


def worst(pks: Iterable[Peak]) -> dict[str, float]:
    """Smallest margin over all devices for each quantity."""
    pks = list(pks)
    if not pks:
        raise ValueError("no devices")
    return {k: min(p.margins()[k] for p in pks) for k in ("vgs", "vgd", "vds")}


def violations(pks: Iterable[Peak]) -> list[str]:
    """Human-readable list of every limit exceeded (empty when inside the SOA)."""
    bad = []
    for p in pks:
        for k, m in p.margins().items():
            if m < 0:
                bad.append(f"{p.name} |{k.upper()}| = {getattr(p, k):.3f} V exceeds limit by {-m:.3f} V")
    return bad
