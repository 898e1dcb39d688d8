"""Large-signal power budget of the chain: where the power goes, at one drive point.

One transient of pa_chain in the chain power sweep's own bench
(`chain_large_signal.bench_body`: Vs behind 50 ohm into rfin, 50 ohm at rfout, ideal
VDD 1.2 V; its settling, settle doubling and whole-period windows), with a copy of the
generated netlist text instrumented by 0 V sources (current probes).  The probes exist only
in this bench's deck: the chain's own netlist (`chain.chain_netlist`) is untouched and
holds no ideal element.

Blocks (a partition of every instance of pa_chain and pa_core; Hdl21's instance names):

    pa_chain: xxcore -> split below; xxout -> output network (pa_outnet: tmn_out, tap
              strap, Ctap, cmims); xcdec* -> supply decoupling; the rest (tmn_in and its
              cmims) -> input balun
    pa_core:  xxbias -> bias block; xxdrv -> driver; xrgsh -> output-gate shunt;
              xxout -> output stage (pa_output_stage); the rest (tmn_is and its cmims)
              -> inter-stage network

Every terminal of a block instance on a net that leaves its block (a subckt port, or a net
another block uses) gets a 0 V source between the net and the terminal; the power into the
block is the window mean of sum_ports v(port) i(into port), the same coherent whole-period
window (`fft.spectrum`, DC term) that the sweep's Pout and PDC use.  Ground (vss -> 0)
carries no power and is not probed.  Further probes, not part of the partition:
* every terminal (but ground) of each transformer instance (a subckt of R, L, C and K
  elements only, with a K: tmn_in, tmn_is, tmn_out) -> the DC current of each winding, half winding and the tap
  strap;
* the driver's gate shunt (xrsh inside pa_driver) -> its loss, taken out of the driver's.

DC I^2R of the windings: the DC current of a winding (mean of the current into its first
terminal: p1, p2 for a centre-tapped primary's halves, s1, vdd for the tap strap) times the
DC resistance of its series path, read from the transformer subcircuit text (inductors
shorted, capacitors open, K ignored, nested X flattened; each resistor at the run's
temperature by its tc1/tc2 about TNOM 27 C): with a skin ladder R_dc + (R_i || L_i)
that is R_dc alone.  These are parts of the network losses, not extra terms.

Budget (W): PDC + P(entering rfin) = P(RL, all harmonics) + sum of block losses
+ residual, required within TOL_W (0.1 mW).  Percentages are of PDC + Pin (available);
the power the chain does not take from the source (reflected, and harmonics it sends back
into Rs) is the row "not absorbed at rfin" = Pin - P(entering rfin).  With every connection
of every block probed, the closure is KCL summed over the nets: its residual shows that no
element was left out of the blocks, not the accuracy of the point; how settled the point is
shows in `window_to_window_mw` (largest change of any term against the window before).

Checks that make the bench raise (BudgetError; MissingVectorError for an absent vector):
* every probe vector present, finite, one value per time point;
* KCL at every net whose every connection at the partition levels is probed (with the
  bench's Rs, RL and supply currents at rfin, rfout, vdd): a probe on the wrong net, of
  the wrong sign or garbled breaks it;
* the closure (unless strict=False, where it is reported).

    python -m padriver.benches.power_budget --corner tt --f 4e9 --pin -1 \\
        [--out reports/chain/power_budget_<tag>.json]
    (--peak-pae <sweep summary.json | curves.csv> instead of --pin: its peak-PAE drive)
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import fnmatch
import hashlib
import json
import math
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path
from typing import Sequence

import numpy as np

from ..gen import chain as ch
from ..sim.ngspice import BUILD, REPO, Job, run_many, split_corner
from ..sim.spice_text import si, statements
from . import chain_large_signal as cls
from . import fft

ROOT = BUILD / "power_budget" / "sim"
OUT = REPO / "reports" / "chain"
TOL_W = 1e-4  # W: the budget closes within 0.1 mW
T_NOM = 27.0  # C: ngspice's TNOM (the kit's .spiceinit does not set it)
# KCL at a fully probed net: |sum of currents| at every time point against the largest
# current there (relative) plus an absolute floor
KCL_RTOL, KCL_ATOL = 1e-4, 1e-6
# kit devices (not subckts of the text): terminal names, Hdl21's port order
KIT_PORTS = {"rppd": ("p", "n", "b"), "rsil": ("p", "n", "b"), "rhigh": ("p", "n", "b"),
             "cap_cmim": ("p", "n"), "cap_rfcmim": ("p", "n", "b"),
             "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}


class BudgetError(RuntimeError):
    """The budget cannot be measured or does not hold (a probe missing, garbled, KCL or
    closure broken)."""


def _is(name: str, attr: str) -> bool:
    """Hdl21 netlists instance `attr` as 'x' + attr (hier_devices accepts both)."""
    return fnmatch.fnmatch(name, attr) or fnmatch.fnmatch(name, "x" + attr)


# partition rules per level: (instance name pattern as chain.py's attribute, block);
# None = descend into it; '*' = the rest
CHAIN_RULES = (("xcore", None), ("xout", "outnet"), ("cdec*", "decap"), ("*", "tmn_in"))
CORE_RULES = (("xbias", "bias"), ("xdrv", "driver"), ("rgsh", "rgsh"), ("xout", "outstage"),
              ("*", "tis"))
DRIVER_SHUNT = "rsh"  # driver.py: m.rsh, the rppd across the driver's gates

LABELS = {
    "tmn_in": "input balun (tmn_in + cmims)",
    "driver_dev": "driver devices (pa_driver less rsh)",
    "driver_rsh": "driver gate shunt rsh",
    "bias": "bias block",
    "tis": "inter-stage network (tmn_is + cmims)",
    "rgsh": "output-gate shunt rgsh",
    "outstage": "output devices (pa_output_stage)",
    "outnet": "output network (pa_outnet)",
    "decap": "supply decoupling cmims",
}
LOSS_ORDER = ("tmn_in", "driver_dev", "driver_rsh", "bias", "tis", "rgsh", "outstage",
              "outnet", "decap")


# --- netlist text ------------------------------------------------------------------------

@dataclasses.dataclass
class _Sub:
    name: str
    ports: list
    body: list  # statement indices


@dataclasses.dataclass
class _Inst:
    idx: int  # statement index
    name: str
    nets: list  # lower case
    net_pos: list  # token index of each net
    model: str
    ports: list


def _parse(text: str):
    stmts = statements(text)
    subs: dict[str, _Sub] = {}
    cur = None
    for i, s in enumerate(stmts):
        tok = s.split()
        h = tok[0].lower()
        if h == ".subckt":
            cur = _Sub(tok[1].lower(), [t.lower() for t in tok[2:] if "=" not in t], [])
            subs[cur.name] = cur
        elif h == ".ends":
            cur = None
        elif cur is not None:
            cur.body.append(i)
    return stmts, subs


def _inst(stmts, i, subs) -> _Inst | None:
    tok = stmts[i].split()
    if tok[0][0].lower() != "x":
        return None
    pos = [k for k, t in enumerate(tok) if k > 0 and "=" not in t]
    model = tok[pos[-1]].lower()
    pos = pos[:-1]
    nets = [tok[k].lower() for k in pos]
    if model in subs:
        ports = subs[model].ports
    else:
        ports = KIT_PORTS.get(model) or tuple(f"t{k}" for k in range(len(nets)))
    if len(ports) != len(nets):
        raise BudgetError(f"instance {tok[0]}: {len(nets)} nets for {model} ports {list(ports)}")
    return _Inst(i, tok[0].lower(), nets, pos, model, list(ports))


def _insts(stmts, subs, sub: str) -> list[_Inst]:
    out = []
    for i in subs[sub].body:
        x = _inst(stmts, i, subs)
        if x is None:
            raise BudgetError(f"subckt {sub}: element '{stmts[i].split()[0]}' is not an "
                              "instance; the partition covers instances only")
        out.append(x)
    return out


def _elements(stmts, subs, sub: str, pre: str = "", nodes: dict | None = None) -> list:
    """Flattened (kind, name, a, b, value, tc1, tc2) of a subckt: kinds 'r', 'l', 'c',
    'k' (a, b empty); nested X instances flattened with their nodes mapped."""
    nodes = nodes or {}

    def n(x):
        x = x.lower()
        return "0" if x in ("0", "gnd") else nodes.get(x, pre + x)

    out = []
    for i in subs[sub].body:
        tok = stmts[i].split()
        kind = tok[0][0].lower()
        if kind == "x":
            x = _inst(stmts, i, subs)
            if x.model not in subs:
                raise BudgetError(f"{sub}: {x.name} calls {x.model}, not a subckt of the text")
            out += _elements(stmts, subs, x.model, pre + x.name + ".",
                             {p: n(v) for p, v in zip(x.ports, x.nets)})
        elif kind in "rlc":
            par = {k.lower(): v for k, _, v in (t.partition("=") for t in tok[3:] if "=" in t)}
            val = tok[3] if len(tok) > 3 and "=" not in tok[3] else par.get(kind)
            if val is None:
                raise BudgetError(f"{sub}: no value on '{stmts[i]}'")
            out.append((kind, pre + tok[0].lower(), n(tok[1]), n(tok[2]), si(val),
                        float(par.get("tc1", 0)), float(par.get("tc2", 0))))
        elif kind == "k":
            out.append(("k", pre + tok[0].lower(), "", "", 0.0, 0.0, 0.0))
        else:
            raise BudgetError(f"{sub}: element '{tok[0]}' ({kind}) has no DC reading here")
    return out


def _is_transformer(stmts, subs, model: str) -> bool:
    """A lumped winding model: a subckt of the text made of R, L, C and K elements only
    (nested subckts flattened), with at least one K."""
    if model not in subs:
        return False
    try:
        els = _elements(stmts, subs, model)
    except BudgetError:  # a kit device or a source inside: not a winding model
        return False
    return any(e[0] == "k" for e in els)


def dc_resistance(text: str, sub: str, a: str, b: str, temp: float = T_NOM) -> float:
    """DC resistance between ports a and b of subckt `sub` of a netlist text, the other
    ports open: inductors shorted, capacitors open, each resistor R (1 + tc1 dT + tc2 dT^2)
    with dT = temp - 27 C.  Raises if a and b have no DC path."""
    stmts, subs = _parse(text)
    return _r_dc(stmts, subs, sub.lower(), a.lower(), b.lower(), temp)


def _r_dc(stmts, subs, sub, a, b, temp) -> float:
    els = _elements(stmts, subs, sub)
    par = {}

    def find(x):
        while par.get(x, x) != x:
            x = par[x]
        return x

    for k, _, p, q, *_ in els:
        if k == "l":
            par[find(p)] = find(q)
    dt = temp - T_NOM
    res = [(find(p), find(q), v * (1 + t1 * dt + t2 * dt * dt))
           for k, _, p, q, v, t1, t2 in els if k == "r"]
    if any(not (r > 0) for *_, r in res):
        raise BudgetError(f"{sub}: a non-positive resistor at {temp:g} C")
    a, b = find(a), find(b)
    if a == b:
        return 0.0
    # the R-connected component of a
    comp, todo = {a}, [a]
    while todo:
        x = todo.pop()
        for p, q, _ in res:
            for u, v in ((p, q), (q, p)):
                if u == x and v not in comp:
                    comp.add(v)
                    todo.append(v)
    if b not in comp:
        raise BudgetError(f"{sub}: no DC path between {a} and {b}")
    idx = {x: i for i, x in enumerate(sorted(comp - {b}))}
    g = np.zeros((len(idx), len(idx)))
    for p, q, r in res:
        if p not in comp or p == q:
            continue
        for u, v in ((p, q), (q, p)):
            if u in idx:
                g[idx[u], idx[u]] += 1 / r
                if v in idx:
                    g[idx[u], idx[v]] -= 1 / r
    rhs = np.zeros(len(idx))
    rhs[idx[a]] = 1.0
    return float(np.linalg.solve(g, rhs)[idx[a]])


def winding_segments(ports) -> list[tuple[str, str, str]]:
    """(name, terminal whose current is the segment's, other end) of a transformer subckt's
    DC series paths, by the port names gen/transformer.py and gen/matching.py write:
    p1 p2 s1 s2 (two windings), p1 p2 ct s1 s2 (centre-tapped primary), p1 p2 ct vdd s1 s2
    (output transformer with its tap strap ct - vdd)."""
    ports = set(ports)
    out = []
    if {"p1", "p2", "ct"} <= ports:
        out += [("primary half p1-ct", "p1", "ct"), ("primary half ct-p2", "p2", "ct")]
    elif {"p1", "p2"} <= ports:
        out.append(("primary", "p1", "p2"))
    if {"s1", "s2"} <= ports:
        out.append(("secondary", "s1", "s2"))
    if {"vdd", "ct"} <= ports:
        out.append(("centre-tap strap", "vdd", "ct"))
    if not out:
        raise BudgetError(f"transformer ports {sorted(ports)}: no winding known")
    return out


# --- instrumentation -----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Probe:
    block: str  # partition block, or '' for a probe inside a block (detail)
    path: str  # instance path of the subckt it sits in ("xchip.xxcore")
    inst: str  # the instance whose terminal it feeds
    port: str  # that terminal's port name
    net: str  # bench-level node of the net ("vdd", "xchip.gp"; "0" never probed)
    external: bool  # on a net that leaves its block (counts in the block's power)
    src: str  # name of the 0 V source in its subckt

    @property
    def ivec(self) -> str:  # current into the instance terminal
        return f"i(v.{self.path}.{self.src})"

    @property
    def vvec(self) -> str:
        return f"v({self.net})"

    @property
    def where(self) -> str:
        return f"{self.path}.{self.inst}.{self.port}"


@dataclasses.dataclass
class Plan:
    """The instrumented netlist and what its probes are."""

    text: str
    probes: list
    leaves: dict  # bench-level net -> [Probe | None]: every connection at the partition levels
    windings: list  # dicts: transformer path/inst/subckt, block, segment, terminals a b,
    # the Probe whose current is the segment's (times sign), r_dc at the run's temperature
    rsh: list  # probes of the driver's gate shunt
    temp: float


def instrument(text: str, bench_nets: dict, temp: float = T_NOM, top: str = ch.SUBCKT,
               inst: str = "xchip") -> Plan:
    """Copy of a chain netlist text with the probes in; `bench_nets` maps the chain's ports
    to the bench's nodes (vss -> '0')."""
    stmts, subs = _parse(text)
    edits: dict[int, list[str]] = {}
    probes: list[Probe] = []
    leaves: dict[str, list] = {}
    windings, rsh = [], []
    used_subs: dict[str, int] = {}
    for i, s in enumerate(stmts):
        x = _inst(stmts, i, subs) if s.split()[0].lower().startswith("x") else None
        if x is not None and x.model in subs:
            used_subs[x.model] = used_subs.get(x.model, 0) + 1

    def nets_of(sub):
        out = set(subs[sub].ports)
        for x in _insts_any(sub):
            out |= set(x.nets)
        return out

    def _insts_any(sub):
        return [y for y in (_inst(stmts, i, subs) for i in subs[sub].body) if y is not None]

    def resolve(net, path, pmap):
        return pmap.get(net, f"{path}.{net}")

    def probe_terms(sub, path, pmap, x: _Inst, block: str, which):
        """Put probes on terminals `which` (port indices) of instance x in subckt sub."""
        if used_subs.get(sub, 0) > 1:
            raise BudgetError(f"subckt {sub} is instantiated {used_subs[sub]} times: its "
                              "probes would be ambiguous")
        tok = stmts[x.idx].split() if x.idx not in edits else edits[x.idx][0].split()
        known = nets_of(sub)
        got = {}
        lines = []
        for k in which:
            net, port = x.nets[k], x.ports[k]
            top_net = resolve(net, path, pmap)
            if top_net == "0":
                continue
            inner = f"pb_{x.name}_{port}"
            src = f"vpb_{x.name}_{port}"
            if inner in known:
                raise BudgetError(f"{sub}: probe net {inner} exists already")
            tok[x.net_pos[k]] = inner
            lines.append(f"{src} {net} {inner} 0")
            p = Probe(block, path, x.name, port, top_net, True, src)
            got[k] = p
        edits[x.idx] = [" ".join(tok)] + edits.get(x.idx, [""])[1:] + lines
        return got

    def level(sub, path, pmap, rules):
        insts = _insts(stmts, subs, sub)
        blk = {}
        for x in insts:
            for pat, b in rules:
                if _is(x.name, pat):
                    blk[x.name] = b
                    break
        users: dict[str, set] = {}
        for x in insts:
            for n in x.nets:
                users.setdefault(n, set()).add(blk[x.name] or f"sub:{x.name}")
        for x in insts:
            b = blk[x.name]
            if b is None:
                continue
            xf = _is_transformer(stmts, subs, x.model)
            ext = [k for k, n in enumerate(x.nets)
                   if n in subs[sub].ports or len(users[n]) > 1]
            which = sorted(set(ext) | (set(range(len(x.nets))) if xf else set()))
            got = probe_terms(sub, path, pmap, x, b, which)
            for k, p in got.items():
                p = dataclasses.replace(p, external=k in ext)
                got[k] = p
                probes.append(p)
            for k, n in enumerate(x.nets):  # every connection at this level (leaf)
                tn = resolve(n, path, pmap)
                if tn != "0":
                    leaves.setdefault(tn, []).append(got.get(k))
            if xf:
                transformer(path, x, b, got)
        return insts, blk

    def transformer(path, x, block, got):
        byport = {x.ports[k]: (k, p) for k, p in got.items()}
        for seg, t, other in winding_segments(x.ports):
            sign = 1.0
            if t not in byport:  # on ground: a two-terminal winding's other end
                if (seg in ("primary", "secondary")) and other in byport:
                    t, sign = other, -1.0
                else:
                    raise BudgetError(f"{path}.{x.name} {seg}: terminal {t} is not probed")
            windings.append(dict(path=path, inst=x.name, subckt=x.model, block=block,
                                 segment=seg, a=t if sign > 0 else other,
                                 b=other if sign > 0 else t, probe=byport[t][1], sign=sign))

    def child_map(x, path, pmap):
        return {p: resolve(n, path, pmap) for p, n in zip(subs[x.model].ports, x.nets)}

    top = top.lower()
    if top not in subs:
        raise BudgetError(f"no .SUBCKT {top} in the netlist")
    tmap = {p: bench_nets[p] for p in subs[top].ports}
    insts, blk = level(top, inst, tmap, CHAIN_RULES)
    cores = [x for x in insts if blk[x.name] is None]
    if len(cores) != 1:
        raise BudgetError(f"{top}: expected one core instance, found {[x.name for x in cores]}")
    core = cores[0]
    cpath = f"{inst}.{core.name}"
    cmap = child_map(core, inst, tmap)
    cinsts, cblk = level(core.model, cpath, cmap, CORE_RULES)
    # every block that is a network holds its transformer
    for b, where in (("tmn_in", (insts, blk)), ("tis", (cinsts, cblk))):
        xs, bk = where
        if not any(bk[x.name] == b and _is_transformer(stmts, subs, x.model) for x in xs):
            raise BudgetError(f"block {b} holds no transformer subckt")
    # details inside leaf blocks: the output network's transformer, the driver's gate shunt
    for x in insts:
        if blk[x.name] == "outnet":
            opath, omap = f"{inst}.{x.name}", child_map(x, inst, tmap)
            tfs = [y for y in _insts(stmts, subs, x.model)
                   if _is_transformer(stmts, subs, y.model)]
            if len(tfs) != 1:
                raise BudgetError(f"{x.model}: expected one transformer, found {len(tfs)}")
            g = probe_terms(x.model, opath, omap, tfs[0], "", range(len(tfs[0].nets)))
            g = {k: dataclasses.replace(p, block="", external=False) for k, p in g.items()}
            probes.extend(g.values())
            transformer(opath, tfs[0], "outnet", g)
    for x in cinsts:
        if cblk[x.name] == "driver":
            dpath, dmap = f"{cpath}.{x.name}", child_map(x, cpath, cmap)
            sh = [y for y in _insts_any(x.model) if _is(y.name, DRIVER_SHUNT)]
            if len(sh) > 1:  # none: a driver variant without its shunt (r_shunt = 0)
                raise BudgetError(f"{x.model}: {len(sh)} gate shunts '{DRIVER_SHUNT}'")
            if not sh:
                continue
            g = probe_terms(x.model, dpath, dmap, sh[0], "", range(len(sh[0].nets)))
            g = [dataclasses.replace(p, block="", external=False) for p in g.values()]
            probes.extend(g)
            rsh.extend(g)
    out = []
    for i, s in enumerate(stmts):
        out += edits.get(i, [s])
    new_text = "\n".join(out) + "\n"
    # winding DC resistances from the (unchanged) transformer subckts
    for w in windings:
        w["r_dc"] = _r_dc(stmts, subs, w["subckt"], w["a"], w["b"], temp)
    return Plan(new_text, probes, leaves, windings, rsh, temp)


# --- the bench -----------------------------------------------------------------------------

def _bench_nets(body: str) -> dict:
    """The chain instance's port map, read from the bench's own X line."""
    for s in statements(body):
        tok = s.split()
        if tok[0].lower() == "xchip":
            if tok[-1].lower() != ch.SUBCKT:
                raise BudgetError(f"bench instance xchip calls {tok[-1]}, not {ch.SUBCKT}")
            return {p: n.lower() for p, n in zip(ch.PORTS, tok[1:-1])}
    raise BudgetError("the bench has no xchip instance")


def _add_saves(body: str, extra) -> str:
    lines = body.splitlines()
    idx = [i for i, ln in enumerate(lines) if ln.lower().startswith(".save ")]
    if len(idx) != 1:
        raise BudgetError(f"bench body has {len(idx)} .save cards, expected one")
    have = lines[idx[0]].split()[1:]
    add = [v.lower() for v in dict.fromkeys(extra) if v.lower() not in have]
    lines[idx[0]] = " ".join([lines[idx[0]]] + add)
    return "\n".join(lines)


def deck(d: ch.ChainDesign, corner: str, f: float, pin: float, s: cls.Settings):
    """(bench body, Plan): the sweep's bench around the instrumented netlist."""
    netlist = ch.chain_netlist(d)
    probe_body = cls.bench_body(netlist, [], f, pin, s)
    nets = _bench_nets(probe_body)
    temp = split_corner(corner)[1]
    plan = instrument(netlist, nets, T_NOM if temp is None else temp)
    body = cls.bench_body(plan.text, [], f, pin, s)
    saves = ["v(rfin)", "v(src)", "v(rfout)", "v(vdd)"]
    saves += [v for p in plan.probes for v in (p.ivec, p.vvec)]
    return _add_saves(body, saves), plan


def _vec(res, name: str, n: int) -> np.ndarray:
    y = np.asarray(res.vec(name), dtype=float)
    if y.shape != (n,) or not np.all(np.isfinite(y)):
        raise BudgetError(f"{getattr(res, 'name', '?')}: vector {name} is garbled "
                          f"(shape {y.shape}, finite {bool(np.all(np.isfinite(y)))})")
    return y


def _kcl(res, plan: Plan, t, vecs, bench, window) -> dict:
    """Sum of currents into every net whose connections are all probed, bench included.
    Returns {net: worst relative |sum|}; raises on a broken one."""
    out = {}
    lo = t >= window[0] - 1e-15
    for net, conns in sorted(plan.leaves.items()):
        if any(c is None for c in conns):
            continue
        cur = [vecs[c.ivec] for c in conns]
        if net in bench:
            cur.append(-bench[net])  # current the bench drives into the chain at that node
        tot = np.sum(cur, axis=0)[lo]
        scale = np.max(np.abs(np.array(cur)[:, lo]))
        bad = float(np.max(np.abs(tot)))
        out[net] = bad / max(scale, 1e-30)
        if bad > KCL_RTOL * scale + KCL_ATOL:
            raise BudgetError(f"{res.name}: KCL broken at {net}: currents sum to "
                              f"{bad:.3g} A (largest {scale:.3g} A; probes "
                              f"{', '.join(c.where for c in conns)})")
    return out


def reduce_budget(res, plan: Plan, corner: str, f: float, pin: float, s: cls.Settings,
                  strict: bool = True) -> dict:
    """Budget of one run (see the module docstring)."""
    point = cls.reduce(res, [], corner, f, pin, s)  # the sweep's Pout, PDC, steady checks
    t = np.asarray(res.vec("time"), dtype=float)
    n = len(t)
    w, _, _ = cls._timing(f, s)
    vecs = {}
    for name in ["v(rfin)", "v(src)", "v(rfout)", "v(vdd)", "i(vdd)"] + \
            [v for p in plan.probes for v in (p.ivec, p.vvec)]:
        if name not in vecs:
            vecs[name] = _vec(res, name, n)

    def mean(y, prev=False):
        if prev:
            return fft.spectrum(t, y, f, w, 1, t_stop=t[-1] - w / f).dc
        return fft.spectrum(t, y, f, w, 1).dc

    t_start = t[-1] - w / f
    i_rs = (vecs["v(src)"] - vecs["v(rfin)"]) / cls.RS  # into rfin
    i_rl = vecs["v(rfout)"] / cls.RL  # out of rfout
    bench = {"rfin": i_rs, "rfout": -i_rl, "vdd": -vecs["i(vdd)"]}
    kcl = _kcl(res, plan, t, vecs, {k: v for k, v in bench.items()
                                    if k in plan.leaves}, (t_start, t[-1]))
    if not kcl:
        raise BudgetError(f"{res.name}: no fully probed net: KCL cannot be checked")

    def pwr(prev=False):
        pp = {p.where: mean(vecs[p.vvec] * vecs[p.ivec], prev) for p in plan.probes}
        blocks = {}
        for p in plan.probes:
            if p.block and p.external:
                blocks[p.block] = blocks.get(p.block, 0.0) + pp[p.where]
        rsh_p = sum(pp[p.where] for p in plan.rsh)
        loss = {"tmn_in": blocks["tmn_in"], "driver_dev": blocks["driver"] - rsh_p,
                "driver_rsh": rsh_p, "bias": blocks["bias"], "tis": blocks["tis"],
                "rgsh": blocks["rgsh"], "outstage": blocks["outstage"],
                "outnet": blocks["outnet"], "decap": blocks.get("decap", 0.0)}
        src = {"pdc": mean(vecs["v(vdd)"] * -vecs["i(vdd)"], prev),
               "p_rfin": mean(vecs["v(rfin)"] * i_rs, prev),
               "p_rl": mean(vecs["v(rfout)"] * i_rl, prev)}
        return pp, blocks, loss, src

    pp, blocks, loss, src = pwr()
    _, _, loss0, src0 = pwr(prev=True)
    pin_av = 1e-3 * 10 ** (pin / 10)
    pdc, p_rfin, p_rl = src["pdc"], src["p_rfin"], src["p_rl"]
    sinks = p_rl + sum(loss.values())
    residual = pdc + p_rfin - sinks
    moved = max(abs(loss[k] - loss0[k]) for k in loss)
    moved = max(moved, *(abs(src[k] - src0[k]) for k in src))

    # supply split: every probe on vdd
    by = {p.where: p for p in plan.probes}
    split = {"outstage_drains": 0.0, "outstage_pins": 0.0, "driver": 0.0, "bias": 0.0,
             "decap": 0.0, "other_probed": 0.0}
    key = {"outnet": "outstage_drains", "outstage": "outstage_pins", "tis": "driver",
           "driver": "driver", "bias": "bias", "decap": "decap"}
    for p in plan.probes:
        if p.net == "vdd" and p.block and p.external:
            split[key.get(p.block, "other_probed")] += pp[p.where]
    split["not_probed"] = pdc - sum(split.values())

    # port breakdown of the active blocks: DC product, RF (the rest)
    ports = {}
    for p in plan.probes:
        if p.block and p.external:
            v, i = vecs[p.vvec], vecs[p.ivec]
            dc = mean(v) * mean(i)
            ports.setdefault(p.block, {})[f"{p.inst}.{p.port}"] = {
                "net": p.net, "p_mw": 1e3 * pp[p.where], "dc_mw": 1e3 * dc,
                "rf_mw": 1e3 * (pp[p.where] - dc), "v_dc": mean(v), "i_dc_ma": 1e3 * mean(i)}

    def stage(b, gates=("inp", "inn"), drains=("outp", "outn")):
        q = ports[b]
        return {"dc_in_mw": sum(e["dc_mw"] for e in q.values()),
                "rf_in_gates_mw": sum(e["rf_mw"] for k, e in q.items()
                                      if k.split(".")[1] in gates),
                "rf_out_drains_mw": -sum(e["rf_mw"] for k, e in q.items()
                                         if k.split(".")[1] in drains),
                "rf_other_pins_mw": sum(e["rf_mw"] for k, e in q.items()
                                        if k.split(".")[1] not in gates + drains),
                "p_gates_mw": sum(e["p_mw"] for k, e in q.items()
                                  if k.split(".")[1] in gates)}

    dc_i2r = []
    for wd in plan.windings:
        i_dc = wd["sign"] * mean(vecs[wd["probe"].ivec])
        dc_i2r.append({"transformer": f"{wd['path']}.{wd['inst']}", "subckt": wd["subckt"],
                       "block": wd["block"], "segment": wd["segment"],
                       "terminals": [wd["a"], wd["b"]], "vector": wd["probe"].ivec,
                       "sign": wd["sign"], "i_dc_ma": 1e3 * i_dc, "r_dc_ohm": wd["r_dc"],
                       "p_mw": 1e3 * i_dc ** 2 * wd["r_dc"]})

    den = pdc + pin_av
    out = {
        "corner": corner, "f_ghz": f / 1e9, "pin_dbm": pin, "temp_c": plan.temp,
        "settings": dataclasses.asdict(s), "settle_ns": point.settle_ns,
        "window_ns": [1e9 * t_start, 1e9 * t[-1]], "window_periods": w,
        "pout_dbm": point.pout_dbm, "pout_mw": 1e3 * point.pout, "pdc_mw": 1e3 * point.pdc,
        "gain_db": point.pout_dbm - pin, "pae_pct": 100 * point.pae,
        "sources_mw": {"pdc": 1e3 * pdc, "pin_available": 1e3 * pin_av,
                       "p_rfin_entering": 1e3 * p_rfin,
                       "not_absorbed_at_rfin": 1e3 * (pin_av - p_rfin)},
        "supply_split_mw": {k: 1e3 * v for k, v in split.items()},
        "sinks_mw": {"pout_fundamental": 1e3 * point.pout,
                     "rl_harmonics": 1e3 * (p_rl - point.pout),
                     **{k: 1e3 * v for k, v in loss.items()}},
        "pct_of_pdc_plus_pin": {},
        "driver": stage("driver"), "output_stage": stage("outstage"),
        "ports": ports, "dc_i2r": dc_i2r,
        "closure": {"pdc_plus_p_rfin_mw": 1e3 * (pdc + p_rfin), "sinks_mw": 1e3 * sinks,
                    "residual_mw": 1e3 * residual, "tol_mw": 1e3 * TOL_W,
                    "closes": bool(abs(residual) <= TOL_W),
                    "window_to_window_mw": 1e3 * moved},
        "checks": {"kcl_nets": len(kcl), "kcl_worst_rel": max(kcl.values()) if kcl else None,
                   "pdc_vs_sweep_rel": pdc / point.pdc - 1,
                   "probes": len(plan.probes)},
    }
    pct = out["pct_of_pdc_plus_pin"]
    for k, v in out["sinks_mw"].items():
        pct[k] = 100 * v / (1e3 * den)
    pct["not_absorbed_at_rfin"] = 100 * (pin_av - p_rfin) / den
    pct["residual"] = 100 * residual / den
    if strict and not out["closure"]["closes"]:
        raise BudgetError(f"{res.name}: budget does not close: residual "
                          f"{1e3 * residual:.4f} mW (limit {1e3 * TOL_W:g} mW)\n"
                          + table(out))
    return out


def _run(d, corner, f, pin, s, root, strict):
    """Run (settle doubled as the sweep does) and reduce; returns (budget, Result, Plan)."""
    settle = s.settle_ns
    for k in range(cls.SETTLE_DOUBLINGS + 1):
        st = dataclasses.replace(s, settle_ns=settle)
        body, plan = deck(d, corner, f, pin, st)
        name = "pb_" + cls.job_name(corner, f, pin) + ("" if k == 0 else f"_s{settle:g}")
        res = run_many([Job(name, body, corner=corner)], root=root)[name]
        try:
            b = reduce_budget(res, plan, corner, f, pin, st, strict)
        except fft.NotSettledError:
            if k == cls.SETTLE_DOUBLINGS:
                raise
            settle *= 2
            continue
        return b, res, plan
    raise AssertionError("unreachable")


def budget(d: ch.ChainDesign, corner: str, f: float, pin_dbm: float,
           settings: cls.Settings = cls.SHORT, strict: bool = True,
           keep: bool = False) -> dict:
    """Power budget of chain design `d` at one point (one transient); see the module
    docstring.  strict: raise BudgetError when it does not close within TOL_W."""
    return budget_run(d, corner, f, pin_dbm, settings, strict, keep)[0]


def budget_run(d, corner, f, pin_dbm, settings=cls.SHORT, strict=True, keep=False):
    """`budget` and the run it measured: (budget, ngspice Result, Plan)."""
    t0 = time.time()
    key = hashlib.sha256(ch.chain_netlist(d).encode()).hexdigest()[:10]
    ROOT.mkdir(parents=True, exist_ok=True)
    # a folder of its own per call: concurrent budgets never share (or delete) a run folder
    root = Path(tempfile.mkdtemp(prefix=f"{key}_pid{os.getpid()}_", dir=ROOT))
    b, res, plan = _run(d, corner, float(f), float(pin_dbm), settings, root, strict)
    b["seconds"] = round(time.time() - t0, 1)
    if not keep:  # raw waveforms are build products; a failed run keeps them to look at
        shutil.rmtree(root, ignore_errors=True)
    return b, res, plan


def peak_pae_pin(corner: str, f: float, summary=None, pin: float | None = None) -> float:
    """Pin (dBm) of the chain's peak PAE at (corner, f): from a chain power sweep's
    summary.json (`figures[].pin_at_pae_peak_dbm`) or curves.csv (largest pae_pct) when
    given, else the caller's `pin`."""
    if summary is None:
        if pin is None:
            raise ValueError("give a chain power sweep summary or the Pin")
        return float(pin)
    if isinstance(summary, (str, Path)) and Path(summary).suffix == ".csv":
        rows = [r for r in csv.DictReader(Path(summary).read_text().splitlines())
                if r["corner"] == corner and math.isclose(float(r["f_ghz"]), f / 1e9)]
        if not rows:
            raise KeyError(f"{summary}: no curve at {corner}, {f / 1e9:g} GHz")
        return float(max(rows, key=lambda r: float(r["pae_pct"]))["pin_dbm"])
    s = summary if isinstance(summary, dict) else json.loads(Path(summary).read_text())
    for fg in s.get("figures", []):
        if fg["corner"] == corner and math.isclose(fg["f_ghz"], f / 1e9):
            return float(fg["pin_at_pae_peak_dbm"])
    raise KeyError(f"chain power sweep summary has no figures at {corner}, {f / 1e9:g} GHz")


# --- report ----------------------------------------------------------------------------------

def table(b: dict) -> str:
    src, sk, pct, sp = b["sources_mw"], b["sinks_mw"], b["pct_of_pdc_plus_pin"], \
        b["supply_split_mw"]
    den = src["pdc"] + src["pin_available"]
    W = 80
    L = [f"pa_chain power budget: {b['corner']}, {b['f_ghz']:g} GHz, Pin {b['pin_dbm']:g} dBm "
         f"(Pout {b['pout_dbm']:.3f} dBm, gain {b['gain_db']:.2f} dB, PAE {b['pae_pct']:.2f} %)",
         f"{'term':62s} {'mW':>9s} {'%':>7s}", "-" * W]

    def row(name, mw, p=None, ind=0):
        p = 100 * mw / den if p is None else p
        L.append(f"{' ' * ind + name:62s} {mw:9.3f} {p:7.2f}")

    row("PDC (VDD x mean supply current)", src["pdc"])
    for k, nm in (("outstage_drains", "output stage drains (tap strap)"),
                  ("driver", "driver (tmn_is centre tap + driver vdd pins)"),
                  ("bias", "bias block"), ("outstage_pins", "output stage vdd/vcas pins"),
                  ("decap", "decoupling cmims"), ("other_probed", "other probed on vdd"),
                  ("not_probed", "not probed (KCL remainder)")):
        row(nm, sp[k], ind=2)
    row("Pin available", src["pin_available"])
    row("entering rfin", src["p_rfin_entering"], ind=2)
    row("not absorbed at rfin (reflected, harmonics)", src["not_absorbed_at_rfin"], ind=2)
    L.append("-" * W)
    row("Pout (fundamental into 50 ohm)", sk["pout_fundamental"])
    row("harmonics into 50 ohm", sk["rl_harmonics"])
    for k in LOSS_ORDER:
        row(LABELS[k], sk[k])
        if k == "driver_dev":
            q = b["driver"]
            row(f"pa_driver incl. rsh = DC in {q['dc_in_mw']:.2f} + RF in "
                f"{q['rf_in_gates_mw']:.2f} - RF out {q['rf_out_drains_mw']:.2f}",
                q["dc_in_mw"] + q["rf_in_gates_mw"] - q["rf_out_drains_mw"]
                + q["rf_other_pins_mw"], ind=4)
        if k == "outstage":
            q = b["output_stage"]
            row("power into the output-stage gates", q["p_gates_mw"], ind=4)
            row(f"= DC in {q['dc_in_mw']:.2f} + RF in {q['rf_in_gates_mw']:.2f} - RF out "
                f"{q['rf_out_drains_mw']:.2f}", q["dc_in_mw"] + q["rf_in_gates_mw"]
                - q["rf_out_drains_mw"] + q["rf_other_pins_mw"], ind=4)
        for w in b["dc_i2r"]:
            if w["block"] == {"tmn_in": "tmn_in", "tis": "tis", "outnet": "outnet"}.get(k):
                row(f"of which DC I2R {w['subckt']} {w['segment']} "
                    f"({abs(w['i_dc_ma']):.2f} mA, {w['r_dc_ohm']:.3f} ohm)", w["p_mw"], ind=4)
    c = b["closure"]
    row("residual (PDC + entering - Pout - harm. - losses)", c["residual_mw"])
    L.append("-" * W)
    L.append(f"closure: {c['pdc_plus_p_rfin_mw']:.4f} mW in, {c['sinks_mw']:.4f} mW out, "
             f"residual {c['residual_mw']:+.5f} mW (limit {c['tol_mw']:g}): "
             f"{'closes' if c['closes'] else 'DOES NOT CLOSE'}; previous window differs by "
             f"{c['window_to_window_mw']:.4f} mW at most")
    L.append(f"% of PDC + Pin available = {den:.3f} mW; sweep PDC {b['pdc_mw']:.3f} mW, "
             f"KCL at {b['checks']['kcl_nets']} nets (worst {b['checks']['kcl_worst_rel']:.1e})")
    return "\n".join(L)


def _tag(corner, f, pin):
    return cls.job_name(corner, f, pin).removeprefix("cls_")


# the rows of the side-by-side table (compare): (label, where in the budget record)
_COMPARE_ROWS = (
    ("Pout (fundamental)", ("sinks_mw", "pout_fundamental")),
    ("PDC", ("pdc_mw",)),
    ("  output stage (tap)", ("supply_split_mw", "outstage_drains")),
    ("  driver", ("supply_split_mw", "driver")),
    ("  bias", ("supply_split_mw", "bias")),
    ("input balun", ("sinks_mw", "tmn_in")),
    ("driver devices", ("sinks_mw", "driver_dev")),
    ("driver RF out", ("driver", "rf_out_drains_mw")),
    ("inter-stage network", ("sinks_mw", "tis")),
    ("output-gate shunt", ("sinks_mw", "rgsh")),
    ("into the output gates", ("output_stage", "rf_in_gates_mw")),
    ("output devices", ("sinks_mw", "outstage")),
    ("output-stage RF out", ("output_stage", "rf_out_drains_mw")),
    ("output network", ("sinks_mw", "outnet")),
)


def compare(records: Sequence[dict], labels: Sequence[str]) -> str:
    """Markdown table of several budget records side by side (mW), with PAE and the DC
    I^2R of the windings and strap."""
    def get(b, path):
        v = b
        for k in path:
            v = v[k]
        return float(v)
    head = "| term (mW) | " + " | ".join(labels) + " |"
    lines = [head, "|---" * (len(labels) + 1) + "|",
             "| point | " + " | ".join(f"{b['corner']} {b['f_ghz']:g} GHz, Pin {b['pin_dbm']:g} "
                                      f"dBm" for b in records) + " |",
             "| PAE (%) | " + " | ".join(f"{b['pae_pct']:.2f}" for b in records) + " |"]
    for label, path in _COMPARE_ROWS:
        lines.append(f"| {label} | " + " | ".join(f"{get(b, path):.2f}" for b in records) + " |")
    lines.append("| DC I²R, windings and strap | " + " | ".join(
        f"{sum(x['p_mw'] for x in b['dc_i2r']):.2f}" for b in records) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["--compare"]:  # --compare LABEL=budget.json ...: a side-by-side table
        pairs = [x.split("=", 1) for x in argv[1:]]
        if not pairs or any(len(p) != 2 for p in pairs):
            ap.error("--compare LABEL=budget.json [LABEL=budget.json ...]")
        print(compare([json.loads(Path(f).read_text()) for _, f in pairs],
                      [lab for lab, _ in pairs]))
        return 0
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--f", type=float, default=4e9, help="Hz")
    ap.add_argument("--pin", type=float, default=None, help="available input power, dBm")
    ap.add_argument("--peak-pae", type=Path, default=None,
                    help="chain power sweep summary.json / curves.csv: run at its peak-PAE Pin")
    ap.add_argument("--long", action="store_true", help="the sweep's LONG settings")
    ap.add_argument("--out", type=Path, default=None,
                    help="write the budget as JSON (e.g. reports/chain/power_budget_<tag>.json)")
    a = ap.parse_args(argv)
    if a.pin is None and a.peak_pae is None:
        ap.error("give --pin or --peak-pae")
    pin = peak_pae_pin(a.corner, a.f, a.peak_pae, a.pin)
    b = budget(ch.design(), a.corner, a.f, pin, cls.LONG if a.long else cls.SHORT,
               strict=False)
    print(table(b))
    print(f"1 transient run in {b['seconds']:.0f} s")
    if a.out is not None:
        out = Path(str(a.out).replace("<tag>", _tag(a.corner, a.f, pin)))
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(b, indent=1, default=float) + "\n")
        print(f"wrote {out}")
    return 0 if b["closure"]["closes"] else 1


if __name__ == "__main__":
    sys.exit(main())
