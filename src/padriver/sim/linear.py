"""A small linear AC (modified nodal) solver for fast design loops.

What it is for: the chain-level network refinement (flows/joint_match.py) evaluates
thousands of candidate networks; each ngspice AC run of the whole chain costs ~0.5 s, a
nodal solution of the same linear circuit a millisecond.  The active stages enter as
admittance blocks measured by ngspice at their bias (`Block`), the passive parts as R, C,
L and K elements (the transformer subcircuits' own text is parsed, so the model is the
netlist's model).  Every result the refinement keeps is re-measured by ngspice; this
solver never signs anything off.

Ground is node "0".  Elements:
    R/C/L name a b value   (L carries a branch current; K name L1 L2 k couples two L)
    Block(nodes, y)        y[f, n, n]: nodal admittance block over `nodes` (ground ref.)
"""
from __future__ import annotations

import dataclasses
import re

import numpy as np

TNOM = 27.0  # C: ngspice's nominal temperature, the reference of a resistor's tc1/tc2
_NUM = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text: str) -> float:
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    sfx = m[2].lower()
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", ""):
        if sfx.startswith(k):
            return float(m[1]) * _SCALE[k]
    raise ValueError(f"not a SPICE number: {text!r}")


@dataclasses.dataclass
class Block:
    nodes: tuple
    y: np.ndarray  # [f, n, n]


class Circuit:
    def __init__(self):
        self.r, self.c, self.l, self.k, self.blocks = [], [], [], [], []

    def R(self, a, b, v):
        if v <= 0:
            raise ValueError(f"R {a}-{b}: {v} ohm")
        self.r.append((a, b, float(v)))

    def C(self, a, b, v):
        if v > 0:
            self.c.append((a, b, float(v)))

    def L(self, name, a, b, v):
        self.l.append((name, a, b, float(v)))

    def K(self, l1, l2, k):
        self.k.append((l1, l2, float(k)))

    def block(self, nodes, y):
        self.blocks.append(Block(tuple(nodes), np.asarray(y)))

    def subckt(self, text: str, pins: dict, prefix: str, temp: float = TNOM):
        """Instantiate the R/L/C/K lines of a SPICE .SUBCKT text (one subcircuit, no
        nested calls): `pins` maps its port names to circuit nodes; internal nodes are
        prefixed; node 0 stays ground.  A resistor's tc1=/tc2= apply at `temp` (C), as
        ngspice applies them about its TNOM."""
        lines = [ln.split() for ln in text.splitlines()]
        head = next(ln for ln in lines if ln and ln[0].upper() == ".SUBCKT")
        ports = head[2:]
        if set(ports) != set(pins):
            raise ValueError(f"subckt {head[1]} pins {ports} != {sorted(pins)}")

        def node(n):
            return "0" if n == "0" else pins.get(n, f"{prefix}.{n}")

        for ln in lines:
            if not ln or ln[0].startswith(("*", ".")):
                continue
            kind = ln[0][0].upper()
            if kind == "R":
                tc = dict(t.lower().split("=", 1) for t in ln[4:] if "=" in t)
                if set(tc) - {"tc1", "tc2"}:
                    raise ValueError(f"linear model: {ln[0]} parameters {sorted(tc)} not supported")
                dt = temp - TNOM
                scale = 1 + value(tc.get("tc1", "0")) * dt + value(tc.get("tc2", "0")) * dt * dt
                self.R(node(ln[1]), node(ln[2]), value(ln[3]) * scale)
            elif kind == "C":
                self.C(node(ln[1]), node(ln[2]), value(ln[3]))
            elif kind == "L":
                self.L(f"{prefix}.{ln[0]}", node(ln[1]), node(ln[2]), value(ln[3]))
            elif kind == "K":
                self.K(f"{prefix}.{ln[1]}", f"{prefix}.{ln[2]}", value(ln[3]))
            else:
                raise ValueError(f"linear model: element {ln[0]} not supported")

    def solve(self, f, inject: dict) -> dict:
        """Node voltages over f for unit-free current injections {node: amps}."""
        f = np.atleast_1d(np.asarray(f, float))
        nodes = sorted({n for e in self.r + self.c for n in e[:2]}
                       | {n for e in self.l for n in e[1:3]}
                       | {n for b in self.blocks for n in b.nodes} | set(inject))
        nodes = [n for n in nodes if n != "0"]
        idx = {n: i for i, n in enumerate(nodes)}
        nl = len(self.l)
        lidx = {e[0]: len(nodes) + i for i, e in enumerate(self.l)}
        size = len(nodes) + nl
        s = 2j * np.pi * f
        a = np.zeros((len(f), size, size), complex)

        def stamp(p, q, y):
            ip, iq = idx.get(p), idx.get(q)
            if ip is not None:
                a[:, ip, ip] += y
            if iq is not None:
                a[:, iq, iq] += y
            if ip is not None and iq is not None:
                a[:, ip, iq] -= y
                a[:, iq, ip] -= y

        for p, q, v in self.r:
            stamp(p, q, 1.0 / v)
        for p, q, v in self.c:
            stamp(p, q, s * v)
        lval = {}
        for name, p, q, v in self.l:
            j = lidx[name]
            lval[name] = v
            for nd, sg in ((p, 1.0), (q, -1.0)):
                i = idx.get(nd)
                if i is not None:
                    a[:, i, j] += sg  # branch current leaves p, enters q
                    a[:, j, i] += sg  # branch equation: V(p) - V(q) - s L I = 0
            a[:, j, j] -= s * v
        for l1, l2, k in self.k:
            m = k * np.sqrt(lval[l1] * lval[l2])
            a[:, lidx[l1], lidx[l2]] -= s * m
            a[:, lidx[l2], lidx[l1]] -= s * m
        for b in self.blocks:
            if b.y.shape != (len(f), len(b.nodes), len(b.nodes)):
                raise ValueError(f"block over {b.nodes}: y shape {b.y.shape}")
            for i, ni in enumerate(b.nodes):
                for j, nj in enumerate(b.nodes):
                    if ni in idx and nj in idx:
                        a[:, idx[ni], idx[nj]] += b.y[:, i, j]
        rhs = np.zeros((len(f), size), complex)
        for n, amps in inject.items():
            rhs[:, idx[n]] += amps
        v = np.linalg.solve(a, rhs[..., None])[..., 0]
        return {n: v[:, i] for n, i in idx.items()}


def two_port_s(c: Circuit, f, p1: str, p2: str, z0: float = 50.0):
    """(S11, S21, node voltages) of the circuit between nodes p1 and p2 (ground reference),
    each port terminated in z0 (added here): a 1 V source behind z0 at port 1."""
    c.R(p1, "0", z0)
    c.R(p2, "0", z0)
    v = c.solve(f, {p1: 1.0 / z0})
    return 2 * v[p1] - 1.0, 2 * v[p2], v
