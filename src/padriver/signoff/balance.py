"""Balance of the two halves of a differential layout, read from its extracted netlist.

Each differential net pair (p side, n side) must load its two halves alike: a difference
between them turns a differential drive into a common-mode one and skews the two halves'
gain and phase.  Per net, from the extraction (the wrapped, reduced netlist; the reduction
keeps the capacitance between every pair of nets, so the per-net totals are kpex's):

* `c_wire`: the parasitic capacitance on the net's nodes, to every other net (coupling to
  the partner included, capacitors between two nodes of the net itself left out);
* `a_diff`: the source/drain diffusion area of the device terminals on it (as/ad), which
  sets the junction capacitance;
* `a_gate`: the gate area (w*l per finger) of the devices whose gate is on it (a dummy
  finger gated by the net counts here).

A term of a pair fails when the two sides differ by more than the limit, relative to their
mean: |p - n| / ((p + n) / 2) > limit (spec row `layout_pair_balance`).  Nets: a port by
its name; the internal nets by their devices (`mid`: the net other than vss on the
source/drain of the devices gated by the input of that side).  A net it cannot find, a pair
it cannot name, or a term that is zero on both sides is an error, never a pass.

    python -m padriver.signoff.balance NETLIST.sp [--subckt pa_output_stage] [--json OUT]
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
from pathlib import Path

from ..sim.spice_text import _element, si, subckt_body
from .reduce import nets

# the output stage's differential pairs: (term name, p side, n side)
PAIRS = (("in", "inp", "inn"), ("mid", "midp", "midn"), ("out", "outp", "outn"))
TERMS = ("c_wire", "a_diff", "a_gate")
# the terms a pair must have on both sides (zero there means the net was not found whole);
# the others are compared too, both sides zero being balanced (a dummy gated by one side only
# shows as a_gate on it)
REQUIRED = {"in": ("c_wire", "a_gate"), "mid": ("c_wire", "a_diff"),
            "out": ("c_wire", "a_diff")}
UNITS = {"c_wire": "fF", "a_diff": "um2", "a_gate": "um2"}
SCALE = {"c_wire": 1e15, "a_diff": 1e12, "a_gate": 1e12}
ROW = "layout_pair_balance"


class BalanceError(RuntimeError):
    """The check could not decide (no netlist, a net not found, nothing to compare)."""


@dataclasses.dataclass
class PairResult:
    pair: str
    p: str
    n: str
    values: dict[str, tuple[float, float]]  # term -> (p side, n side), in UNITS
    mismatch_pct: dict[str, float]         # term -> |p - n| / mean, %
    limit_pct: float

    @property
    def failing(self) -> list[str]:
        return [t for t, m in self.mismatch_pct.items() if m > self.limit_pct]

    @property
    def worst(self) -> tuple[str, float]:
        """The term with the greatest mismatch."""
        return max(self.mismatch_pct.items(), key=lambda kv: kv[1])


def mismatch_pct(p: float, n: float, required: bool = True) -> float:
    """|p - n| relative to the mean of the two, in %; both zero is no verdict when the term
    is `required`, else balanced (0)."""
    if p < 0 or n < 0:
        raise BalanceError(f"negative load {p}, {n}")
    if p == 0 and n == 0:
        if required:
            raise BalanceError("both sides are zero: nothing was compared")
        return 0.0
    return abs(p - n) / ((p + n) / 2) * 100.0


def _subckt_lines(text: str, subckt: str | None) -> tuple[list[str], list[str]]:
    """(ports, element statements) of `subckt` (the first one when None)."""
    try:
        _, ports, body = subckt_body(text, subckt)
    except KeyError as e:
        why = e.args[0]
        raise BalanceError(f"{why}: the netlist is cut off" if "no .ENDS" in why
                           else why) from None
    body = [ln for ln in body if not ln.startswith(".")]
    if not body:
        raise BalanceError(f"subcircuit {subckt or ''} has no element".replace("  ", " "))
    return ports, body


def loads(text: str, subckt: str | None = None) -> dict[str, dict[str, float]]:
    """{net name: {term: value in SI}} for the nets of PAIRS found in the netlist."""
    ports, body = _subckt_lines(text, subckt)
    els = []
    for ln in body:
        try:
            kind, nodes, model, params, value = _element(ln)
        except (ValueError, IndexError) as e:
            raise BalanceError(f"unreadable line {ln[:80]!r}: {e}") from None
        els.append((kind, nodes, model, params, value))
    net_of = nets([(k, n) for k, n, *_ in els])
    rep = lambda node: net_of.get(node, node)  # noqa: E731 (a node no R touches is a net)
    named: dict[str, str] = {}
    for p in ports:
        named[rep(p)] = p
    by_name = {v: k for k, v in named.items()}
    vss = by_name.get("vss")
    if vss is None:
        raise BalanceError("no vss port: the mid nets cannot be told apart from it")
    nmos = [n for k, n, m, _, _ in els
            if k == "dev" and m and "nmos" in m.lower() and len(n) >= 4]
    # the mid net of a side: the source/drain net (not vss) of the nmos its input gates (the
    # compensation pmos it also gates sit on vcomp)
    _, p_in, n_in = PAIRS[0]
    for side_in, mid in ((p_in, "midp"), (n_in, "midn")):
        g = by_name.get(side_in)
        found = {rep(x) for nodes in nmos if rep(nodes[1]) == g
                 for x in (nodes[0], nodes[2]) if rep(x) != vss}
        if len(found) != 1:
            raise BalanceError(f"{mid}: the nmos gated by {side_in} reach "
                               f"{len(found)} nets other than vss, not one")
        named[found.pop()] = mid
    out = {name: dict.fromkeys(TERMS, 0.0) for name in named.values()}
    for kind, nodes, model, params, value in els:
        if kind == "C" and len(nodes) == 2:
            a, b = rep(nodes[0]), rep(nodes[1])
            if a == b:
                continue
            for x in {a, b}:
                if x in named:
                    out[named[x]]["c_wire"] += value
        elif kind == "dev" and model and "mos" in model.lower():
            d, g, s = (rep(x) for x in nodes[:3])
            try:
                w, l = si(params["w"]), si(params["l"])
                ad, as_ = si(params.get("ad", "0")), si(params.get("as", "0"))
            except (KeyError, ValueError) as e:
                raise BalanceError(f"device without w/l: {nodes} {params} ({e})") from None
            if g in named:
                out[named[g]]["a_gate"] += w * l
            for x, area in ((d, ad), (s, as_)):
                if x in named:
                    out[named[x]]["a_diff"] += area
    return out


def check(text: str, limit_pct: float, subckt: str | None = None) -> list[PairResult]:
    """Every pair of PAIRS, every term (BalanceError when a net or term is missing)."""
    ld = loads(text, subckt)
    res = []
    for pair, p, n in PAIRS:
        if p not in ld or n not in ld:
            raise BalanceError(f"pair {pair}: net {p if p not in ld else n} not in the netlist")
        vals, mm = {}, {}
        for t in TERMS:
            a, b = ld[p][t], ld[n][t]
            vals[t] = (a * SCALE[t], b * SCALE[t])
            try:
                mm[t] = mismatch_pct(a, b, t in REQUIRED[pair])
            except BalanceError as e:
                raise BalanceError(f"pair {pair}, {t}: {e}") from None
        res.append(PairResult(pair, p, n, vals, mm, limit_pct))
    return res


def spec_limit(table_path: Path | None = None) -> float:
    """The limit (%) of the spec row `layout_pair_balance`."""
    from ..spec.table import SpecError, load_table  # the table is the one source of limits
    try:
        rows = {r.name: r for r in load_table(table_path)}
    except SpecError as e:
        raise BalanceError(str(e)) from None
    row = rows.get(ROW)
    if row is None or row.kind != "max" or row.unit != "%":
        raise BalanceError(f"spec table has no row {ROW} with a max limit in %")
    return row.limit


def table(res: list[PairResult]) -> list[str]:
    lines = ["| pair | term | p side | n side | mismatch | limit | verdict |",
             "|---|---|---|---|---|---|---|"]
    for r in res:
        for t in TERMS:
            a, b = r.values[t]
            lines.append(f"| {r.p}/{r.n} | {t} | {a:.4g} {UNITS[t]} | {b:.4g} {UNITS[t]} | "
                         f"{r.mismatch_pct[t]:.2f} % | {r.limit_pct:g} % | "
                         f"{'FAIL' if t in r.failing else 'pass'} |")
    return lines


def summary(res: list[PairResult]) -> dict:
    worst = max(res, key=lambda r: r.worst[1])
    return {"step": "balance", "row": ROW,
            "verdict": "ok" if not any(r.failing for r in res) else "fail",
            "limit_pct": res[0].limit_pct,
            "worst": {"pair": worst.pair, "term": worst.worst[0],
                      "mismatch_pct": round(worst.worst[1], 3)},
            "pairs": [{"pair": r.pair, "p": r.p, "n": r.n,
                       "values": {t: [round(v, 6) for v in r.values[t]] for t in TERMS},
                       "mismatch_pct": {t: round(v, 3) for t, v in r.mismatch_pct.items()},
                       "failing": r.failing} for r in res]}


BENCH = "layout_balance"
CORNER = "tt"  # geometry: the typical extraction


@dataclasses.dataclass
class BalanceResult:
    """The balance step of the sign-off flow: pairs checked, the result file for the spec
    checker (row ROW at CORNER: the greatest mismatch) and a table."""
    pairs: list[PairResult]
    netlist: Path
    results: Path
    table_md: Path

    def summary(self) -> dict:
        return {**summary(self.pairs), "netlist": str(self.netlist)}

    def line(self) -> str:
        s = summary(self.pairs)
        w = s["worst"]
        return (f"BALANCE: {'PASS' if s['verdict'] == 'ok' else 'FAIL'} ({len(self.pairs)} "
                f"pairs x {len(TERMS)} terms; worst {w['pair']} {w['term']} "
                f"{w['mismatch_pct']:.2f} % against {s['limit_pct']:g} %)")


def run(netlist: Path, out_dir: Path, subckt: str | None = None,
        table_path: Path | None = None) -> BalanceResult:
    """Check `netlist` and write <out_dir>/results_layout_balance.json (spec result file)
    and <out_dir>/balance_table.md."""
    from ..spec.results import result, write_results
    netlist, out_dir = Path(netlist), Path(out_dir)
    if not netlist.is_file():
        raise BalanceError(f"no extracted netlist {netlist}")
    for f in out_dir.glob("*") if out_dir.is_dir() else ():
        f.unlink()  # nothing of an earlier run may stand for this one
    res = check(netlist.read_text(), spec_limit(table_path), subckt)
    worst = max(res, key=lambda r: r.worst[1])
    where = f"{worst.p}/{worst.n} {worst.worst[0]}"
    out = write_results(out_dir / f"results_{BENCH}.json", BENCH,
                        [result(ROW, CORNER, worst.worst[1], where)])
    md = out_dir / "balance_table.md"
    md.write_text(f"# Balance of the differential halves: {netlist.name}\n\n"
                  + "\n".join(table(res)) + "\n")
    return BalanceResult(res, netlist, out, md)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--subckt", default=None)
    ap.add_argument("--json", type=Path, default=None)
    args = ap.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise BalanceError(f"no netlist {args.netlist}")
        res = check(args.netlist.read_text(), spec_limit(), args.subckt)
    except BalanceError as e:
        print(f"BALANCE: ERROR {e}", file=sys.stderr)
        return 2
    print("\n".join(table(res)))
    s = summary(res)
    if args.json:
        args.json.write_text(json.dumps(s, indent=1) + "\n")
    print(f"BALANCE: {'PASS' if s['verdict'] == 'ok' else 'FAIL'} (worst {s['worst']['pair']} "
          f"{s['worst']['term']} {s['worst']['mismatch_pct']:.2f} % against {s['limit_pct']:g} %)")
    return 0 if s["verdict"] == "ok" else 1


if __name__ == "__main__":
    raise SystemExit(main())
