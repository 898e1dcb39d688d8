"""The extracted netlist made leaner after kpex's TICER: small capacitors merged per net pair.

After TICER the full-size output stage still has 87663 capacitors, most of them a few aF
between two nodes of two nets that already share a larger one; each is a matrix entry the
transient pays for at every time step (13-20 min per extracted full-size transient).

Capacitors below C_MIN = 10 aF go by kpex's own rule for its 1 aF floor
(`merged_small_capacitances`), applied again at 10 aF: per pair of nets (a net: the nodes its
parasitic resistors join), the capacitors of at least C_MIN stay (the largest one, if all are
small); each smaller one is added to the largest staying one on one of its own nodes, else to
the largest of the pair.  The capacitance between each pair of nets is kept exactly; what
moves is where along the net a few aF sit (at most to a neighbouring node).  The resistors
stay as TICER left them: no node without capacitance joins two resistors alone there (none
at either size, so a series fold would remove nothing).

Measured effect on every post-layout figure: reports/signoff (tests/test_postlayout.py holds
it on the ci size).
"""
from __future__ import annotations

import dataclasses
from collections import defaultdict

from ..sim.spice_text import KIT_SUBCKT_MODELS, _element

C_MIN = 10e-18  # F


@dataclasses.dataclass
class Reduction:
    c_before: int
    c_after: int
    r: int
    nodes: int

    def line(self) -> str:
        return (f"C {self.c_before} -> {self.c_after} (below {C_MIN * 1e18:g} aF merged per "
                f"net pair), R {self.r}, nodes {self.nodes}")


@dataclasses.dataclass
class _El:
    name: str
    kind: str  # R, C or dev
    nodes: list[str]
    value: float | None
    text: str
    changed: bool = False


def nets(elements) -> dict[str, str]:
    """The net (a representative node) of every node of `elements`, (kind, nodes) pairs:
    nodes joined by parasitic resistors (kind 'R') are one net."""
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for kind, nodes in elements:
        for n in nodes:
            find(n)
        if kind == "R" and len(nodes) == 2:
            parent[find(nodes[0])] = find(nodes[1])
    return {n: find(n) for n in parent}


def pair_capacitance(body: list[str]) -> dict[tuple[str, str], float]:
    """Total parasitic capacitance per pair of nets (each net named by its alphabetically
    first node) of a subcircuit body: what the reduction must keep."""
    els = _parse(body)
    net = nets((e.kind, e.nodes) for e in els)
    members: dict[str, list[str]] = defaultdict(list)
    for n, r in net.items():
        members[r].append(n)
    name = {r: min(ns) for r, ns in members.items()}
    out: dict[tuple[str, str], float] = defaultdict(float)
    for e in els:
        if e.kind == "C":
            out[tuple(sorted(name[net[n]] for n in e.nodes))] += e.value
    return dict(out)


def _parse(body: list[str]) -> list[_El]:
    out = []
    for ln in body:
        kind, nodes, model, _, value = _element(ln)
        if (kind in "RC" and len(nodes) != 2) or (
                kind == "dev" and ln[0].upper() in "RC" and model not in KIT_SUBCKT_MODELS):
            raise ValueError(f"not a parasitic R or C, nor a device: {ln}")
        out.append(_El(ln.split()[0], kind, list(nodes), value, ln))
    return out


def _merge_small_caps(els: list[_El], net: dict[str, str], c_min: float) -> set[int]:
    """Kpex's merge at `c_min` (see the module note); returns the indices of the capacitors
    merged away, having added their values to the ones they went to."""
    by_pair: dict[tuple[str, str], list[int]] = defaultdict(list)
    for i, e in enumerate(els):
        if e.kind == "C":
            by_pair[tuple(sorted(net[n] for n in e.nodes))].append(i)
    gone: set[int] = set()
    for idx in by_pair.values():
        value = {i: els[i].value for i in idx}  # before any merge: the choice uses these
        large = [i for i in idx if value[i] >= c_min] or [max(idx, key=value.get)]
        on_node: dict[str, list[int]] = defaultdict(list)
        for i in large:
            for n in set(els[i].nodes):
                on_node[n].append(i)
        largest = max(large, key=value.get)
        keep = set(large)
        for i in idx:
            if i in keep:
                continue
            near = sorted({j for n in els[i].nodes for j in on_node.get(n, ())})
            target = max(near, key=value.get) if near else largest
            els[target].value += els[i].value
            els[target].changed = True
            gone.add(i)
    return gone


def reduce_body(body: list[str], c_min: float = C_MIN) -> tuple[list[str], Reduction]:
    """The reduced subcircuit body (element statements, same order, same names) and its
    counts."""
    els = _parse(body)
    net = nets((e.kind, e.nodes) for e in els)
    n_c = sum(e.kind == "C" for e in els)
    gone = _merge_small_caps(els, net, c_min)
    out = []
    for i, e in enumerate(els):
        if i in gone:
            continue
        out.append(f"{e.name} {e.nodes[0]} {e.nodes[1]} {e.value:.9g}" if e.changed
                   else e.text)
    red = Reduction(n_c, n_c - len(gone), sum(e.kind == "R" for e in els),
                    len({n for e in els for n in e.nodes}))
    return out, red
