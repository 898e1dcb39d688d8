"""Guard-ring assertions on a generated layout (read back from GDS, not the generator's
intentions).

* ptap ring: a substrate-tie polygon (Activ and pSD outside NWell) with at least one hole,
  every NMOS gate in a hole, every device of the cell (MOS gates, rppd bodies, MIM) inside
  its outer loop (so a gap anywhere in that loop shows: the loop then no longer closes
  around them); connected to `vss` (the net its label names).
* ntap ring: an n-well tie polygon (Activ in NWell, no pSD) with a hole, inside NWell,
  enclosing every PMOS gate; connected to `vdd`.

`check_rings(layout_or_path)` returns the problems found (empty = pass);
`python -m padriver.layout.checks X.gds [--top CELL]` prints them and exits 1 on any.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .primitives import METALS, VIAS, layer_map


def _load(src) -> db.Layout:
    if isinstance(src, db.Layout):
        return src
    ly = db.Layout()
    ly.read(str(src))
    return ly


def _region(ly: db.Layout, top: db.Cell, name: str) -> db.Region:
    lm = layer_map()
    ld = lm[name if "." in name else f"{name}.drawing"]
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _enclosed(poly: db.Polygon) -> db.Region:
    """The area inside a ring polygon's holes."""
    hull = db.Region(db.Polygon(list(poly.each_point_hull())))
    return hull - db.Region(poly)


def _net_names(ly: db.Layout, top: db.Cell, probes: list[tuple[str, db.Polygon]]) -> list:
    """Name of the net at each probe (a tie polygon of kind 'ptap' or 'ntap'), by label
    connectivity through Cont, Metal1..TopMetal2 and the vias."""
    lm = layer_map()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def make(name):
        ld = lm[name]
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            li = ly.layer(ld[0], ld[1])  # empty layer: keeps the connectivity chain whole
        return l2n.make_layer(li, name)

    act, psd, nwell = (make(f"{n}.drawing") for n in ("Activ", "pSD", "NWell"))
    taps = {"ptap": (act & psd) - nwell, "ntap": (act & nwell) - psd}
    for k, r in taps.items():
        l2n.register(r, k)
    cont = make("Cont.drawing")
    metals = [make(f"{m}.drawing") for m in METALS]
    vias = [make(f"{v}.drawing") for v in VIAS]
    for r in taps.values():
        l2n.connect(r)
        l2n.connect(r, cont)
    l2n.connect(cont)
    l2n.connect(cont, metals[0])
    for i, v in enumerate(vias):
        l2n.connect(metals[i])
        l2n.connect(v)
        l2n.connect(metals[i], v)
        l2n.connect(v, metals[i + 1])
    l2n.connect(metals[-1])
    for m, reg in zip(METALS, metals):
        ld = lm.get(f"{m}.text")
        li = ly.find_layer(ld[0], ld[1]) if ld else None
        if li is not None:
            l2n.connect(reg, l2n.make_text_layer(li, f"{m}_text"))
    l2n.extract_netlist()
    out = []
    for kind, poly in probes:
        pt = _inside_point(poly)
        net = l2n.probe_net(taps[kind], db.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
        out.append(net.name if net is not None and net.name else None)
    return out


def _inside_point(poly: db.Polygon) -> db.Point:
    """A point inside `poly` (centre of a small box taken from its decomposition)."""
    for t in db.Region(poly).decompose_trapezoids_to_region().each():
        b = t.bbox()
        if b.width() > 2 and b.height() > 2:
            return b.center()
    return poly.bbox().center()


def check_rings(src, top: str = "pa_output_stage", vss: str = "vss",
                vdd: str = "vdd") -> list[str]:
    ly = _load(src)
    cell = ly.cell(top)
    if cell is None:
        return [f"no cell '{top}'"]
    act, psd, nwell = (_region(ly, cell, n) for n in ("Activ", "pSD", "NWell"))
    poly = _region(ly, cell, "GatPoly")
    gates = poly & act
    nmos = (gates - psd) - nwell
    pmos = (gates & psd) & nwell
    devices = gates + _region(ly, cell, "PolyRes") + _region(ly, cell, "MIM")
    ptap = ((act & psd) - nwell).merged()
    ntap = ((act & nwell) - psd).merged()
    problems: list[str] = []

    # ptap ring: the largest tie polygon; its holes must hold every device
    pt_rings = sorted(ptap.each(), key=lambda p: p.bbox().area(), reverse=True)
    if not pt_rings:
        problems.append("no ptap (substrate tie) found")
    else:
        ring = pt_rings[0]
        if ring.holes() == 0:
            problems.append("ptap ring is not closed (its polygon has no hole)")
        inside = _enclosed(ring)
        out_n = nmos - inside
        if not out_n.is_empty():
            problems.append(f"{out_n.count()} NMOS gate(s) outside the ptap ring, e.g. at "
                            f"{_where(ly, out_n)}")
        # passives may sit over a tie strip across the ring: inside its outer loop suffices
        out_d = devices - db.Region(db.Polygon(list(ring.each_point_hull())))
        if not out_d.is_empty():
            problems.append(f"{out_d.count()} device shape(s) outside the ptap ring, e.g. at "
                            f"{_where(ly, out_d)}")
    # ntap ring(s): every pmos gate in the hole of one, ring inside NWell
    nt_rings = [p for p in ntap.each() if p.holes() > 0]
    if not pmos.is_empty():
        if not nt_rings:
            problems.append("no closed ntap ring (no n-well tie polygon with a hole)")
        else:
            inside = db.Region()
            for r in nt_rings:
                inside += _enclosed(r)
            out_p = pmos - inside
            if not out_p.is_empty():
                problems.append(f"{out_p.count()} PMOS gate(s) outside an ntap ring, e.g. at "
                                f"{_where(ly, out_p)}")
            for r in nt_rings:
                if not (db.Region(r) - nwell).is_empty():
                    problems.append("ntap ring not inside NWell")
    # connectivity by labels
    probes = ([("ptap", pt_rings[0])] if pt_rings else []) + [("ntap", r) for r in nt_rings]
    if probes:
        for (kind, _), name in zip(probes, _net_names(ly, cell, probes)):
            want = vss if kind == "ptap" else vdd
            if name != want:
                problems.append(f"{kind} ring is on net '{name}', not '{want}'")
    return problems


def _where(ly: db.Layout, reg: db.Region) -> str:
    b = next(reg.each()).bbox()
    return f"({b.center().x * ly.dbu:.2f}, {b.center().y * ly.dbu:.2f}) µm"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="guard-ring checks on a GDS")
    ap.add_argument("gds", type=Path)
    ap.add_argument("--top", default="pa_output_stage")
    args = ap.parse_args(argv)
    problems = check_rings(args.gds, args.top)
    for p in problems:
        print("RING:", p)
    print("rings OK" if not problems else f"{len(problems)} ring problem(s)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
