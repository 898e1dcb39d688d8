"""DELIBERATE TEST BUGS: planted layout faults for the tests, never used by the flow.

Copies of a generated layout with one defect each, found on the layout itself (not at
coordinates the generator would have to export), so the same planting serves every block.
Each names the gate that must catch it:

* `poly_space`: a GatPoly stub 0.10 µm beside a gate strap (Gat.b, poly space 0.18 µm) -> DRC
* `m1_space`: a Metal1 stub 0.10 µm beside a Metal1 shape (M1.b, space 0.18 µm) -> DRC
* `ds_short`: a Metal1 bridge across one transistor finger, from its source column to its
  drain column (the middle one of the fingers of the widest row whose two columns are on
  different nets, traced on the layout: never a dummy tied D=S) -> LVS
* `open_column`: every contact of that finger's drain column removed, so the fingers on it
  lose their drain -> LVS
* `widen` (not in FAULTS: it takes its wires): a wire of one side of a differential pair
  widened, so that side carries more capacitance than its mirror image -> the balance check

The copy is flattened (the planted shape must meet the PCells' own shapes).  A GDS copy
cannot carry a comment: its file name says it is a deliberate test bug
(`deliberate_test_bug_<fault>.gds`); netlist copies start with a comment line saying so
(`planted_netlist`).

    python tests/layout_faults.py FAULT SRC.gds DST_DIR [--top CELL]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from padriver.layout.primitives import layer_map

FAULTS = ("poly_space", "m1_space", "ds_short", "open_column")
SPACE = 0.10  # µm: the planted spacing, below every Gat.b / M1.b limit (0.18 µm)
# what every planted copy says about itself: in its file name, or its first line
BUG = "deliberate test bug"
BUG_FILE = "deliberate_test_bug_"


def planted_path(folder: Path, name: str, suffix: str = ".gds") -> Path:
    """The file a planted copy goes to: its name says it is a deliberate test bug."""
    return Path(folder) / f"{BUG_FILE}{name}{suffix}"


def planted_netlist(folder: Path, name: str, text: str, what: str,
                    suffix: str = ".cdl") -> Path:
    """Write a netlist copy with a planted fault `what` to folder/deliberate_test_bug_<name>;
    its first line is a comment saying that it is a deliberate test bug and what it plants."""
    path = planted_path(folder, name, suffix)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {BUG.upper()} (planted by a test, not a design netlist): {what}\n"
                    + text)
    return path


def _li(ly: db.Layout, name: str) -> int:
    ld = layer_map()[name if "." in name else f"{name}.drawing"]
    return ly.layer(ld[0], ld[1])


def _reg(ly: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.begin_shapes_rec(_li(ly, name))).merged()


def _um(ly: db.Layout, v: float) -> int:
    return int(round(v / ly.dbu))


def _stub_beside(ly, top, layer: str, candidates: db.Region, size: float,
                 keep_off: tuple[str, ...]) -> db.Box:
    """A `size` µm square on `layer`, SPACE from one rectangle of `candidates`, at least
    0.3 µm from every other shape of `layer` and touching no shape of `keep_off` (so it joins
    no net and forms no device): exactly one spacing violation of `layer`'s rule."""
    d, s, clear = _um(ly, SPACE), _um(ly, size), _um(ly, 0.3)
    same = _reg(ly, top, layer)
    off = db.Region()
    for name in keep_off:
        off += _reg(ly, top, name)
    for poly in candidates.each():
        if not poly.is_box():  # the stub's distance is to the bbox: only rectangles
            continue
        b, c = poly.bbox(), poly.bbox().center()
        for box in (db.Box(b.right + d, c.y - s // 2, b.right + d + s, c.y + s // 2),
                    db.Box(b.left - d - s, c.y - s // 2, b.left - d, c.y + s // 2),
                    db.Box(c.x - s // 2, b.top + d, c.x + s // 2, b.top + d + s),
                    db.Box(c.x - s // 2, b.bottom - d - s, c.x + s // 2, b.bottom - d)):
            near = (same & db.Region(box.enlarged(clear, clear))) - db.Region(poly)
            if near.is_empty() and (off & db.Region(box.enlarged(1, 1))).is_empty():
                return box
    raise RuntimeError(f"no room for a {layer} stub {SPACE} µm from a {layer} shape")


def _fingers(ly, top) -> list[tuple[db.Box, db.Box, db.Box]]:
    """(gate, left S/D Metal1 column, right S/D Metal1 column) of every inner finger of the
    row with the most fingers: its gate is poly over Activ, its neighbours the nearest Metal1
    on each side at the gate's mid-height."""
    gates = (_reg(ly, top, "GatPoly") & _reg(ly, top, "Activ")).merged()
    m1 = _reg(ly, top, "Metal1")
    rows: dict[int, list[db.Box]] = {}
    for p in gates.each():
        rows.setdefault(p.bbox().center().y, []).append(p.bbox())
    row = sorted(max(rows.values(), key=len), key=lambda b: b.left)
    out = []
    for gate in row[1:-1]:  # never an island's end (dummy) finger of the row's ends
        y = gate.center().y
        strip = db.Region(db.Box(gate.left - _um(ly, 1.0), y - 1, gate.right + _um(ly, 1.0), y + 1))
        cols = [p.bbox() for p in (m1 & strip).each()]
        left = [c for c in cols if c.right <= gate.left]
        right = [c for c in cols if c.left >= gate.right]
        if left and right:
            out.append((gate, max(left, key=lambda c: c.right), min(right, key=lambda c: c.left)))
    if not out:
        raise RuntimeError("no transistor finger with Metal1 on both sides found")
    return out


# the conductors from diffusion up: a MOS channel, a capacitor and resistor poly join nothing
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def _column_nets(ly, top):
    """A function giving the net (an id) of the Metal1 shape at a point, from the layout's
    own connectivity: source/drain diffusion (Activ less GatPoly), gate poly (less resistor
    bodies under PolyRes) through Cont and the metal stack."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def mk(name):
        return l2n.make_layer(_li(ly, name), name)

    activ, poly, polyres = mk("Activ"), mk("GatPoly"), mk("PolyRes")
    sd, gate_poly = activ - poly, poly - polyres
    l2n.register(sd, "sd")
    l2n.register(gate_poly, "gate_poly")
    stack = [sd] + [mk(n) for n in STACK]
    for a in stack + [gate_poly]:
        l2n.connect(a)
    for a, b in zip(stack, stack[1:]):
        l2n.connect(a, b)
    l2n.connect(gate_poly, stack[1])
    l2n.extract_netlist()
    m1 = stack[2]

    def net(point: db.Point):
        n = l2n.probe_net(m1, point)
        return None if n is None else n.cluster_id
    return net


def _middle_finger(ly, top):
    """The middle one of the fingers whose two S/D columns are on different nets (a dummy
    tied D=S, which a bridge would not change, is left out)."""
    net = _column_nets(ly, top)
    f = [(g, a, b) for g, a, b in _fingers(ly, top)
         if None not in (net(a.center()), net(b.center())) and net(a.center()) != net(b.center())]
    if not f:
        raise RuntimeError("no transistor finger with its two S/D columns on different nets")
    return f[len(f) // 2]


def plant(src: Path, folder: Path, fault: str, top_name: str | None = None) -> tuple[Path, str]:
    """A DELIBERATE TEST BUG: a flattened copy of `src` with `fault` planted, written to
    `folder`/deliberate_test_bug_<fault>.gds; returns (that path, what was planted where)."""
    if fault not in FAULTS:
        raise ValueError(f"unknown fault {fault!r} (one of {', '.join(FAULTS)})")
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(top_name) if top_name else ly.top_cell()
    if top is None:
        raise ValueError(f"no cell {top_name} in {src}")
    top.flatten(True)
    dbu = ly.dbu
    if fault == "poly_space":
        # gate straps: poly not over Activ, wider than a finger
        straps = (_reg(ly, top, "GatPoly") - _reg(ly, top, "Activ")).merged()
        straps = db.Region([p for p in straps.each() if p.bbox().width() > _um(ly, 1.0)])
        box = _stub_beside(ly, top, "GatPoly", straps, 0.30, ("Activ", "Cont", "NWell"))
        top.shapes(_li(ly, "GatPoly")).insert(box)
        what = f"GatPoly stub {SPACE} µm from a gate strap at {box.to_dtype(dbu)}"
    elif fault == "m1_space":
        m1 = _reg(ly, top, "Metal1")
        m1 = db.Region([p for p in m1.each() if p.bbox().width() > _um(ly, 1.0)])
        box = _stub_beside(ly, top, "Metal1", m1, 0.40, ("Cont", "Via1"))
        top.shapes(_li(ly, "Metal1")).insert(box)
        what = f"Metal1 stub {SPACE} µm from a Metal1 shape at {box.to_dtype(dbu)}"
    elif fault == "ds_short":
        gate, left, right = _middle_finger(ly, top)
        y = gate.center().y
        h = _um(ly, 0.08)
        box = db.Box(left.center().x, y - h, right.center().x, y + h)
        top.shapes(_li(ly, "Metal1")).insert(box)
        what = f"Metal1 bridge source-drain across the finger at {gate.to_dtype(dbu)}"
    else:  # open_column
        gate, left, right = _middle_finger(ly, top)
        # the contacts of the drain column: inside its Metal1's x range, on the finger's
        # diffusion (a strap's contacts beyond the diffusion stay)
        act = (_reg(ly, top, "Activ") & db.Region(gate.enlarged(_um(ly, 2.0), 0))).merged()
        cont = top.shapes(_li(ly, "Cont"))
        gone = [s for s in cont.each() if right.left <= s.bbox().left
                and s.bbox().right <= right.right and not (act & db.Region(s.polygon)).is_empty()]
        if not gone:
            raise RuntimeError("no contact found on the finger's drain column")
        for s in gone:
            cont.erase(s)
        what = f"{len(gone)} contacts removed from the S/D column right of {gate.to_dtype(dbu)}"
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    dst = planted_path(folder, fault)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst), opt)
    return dst, f"{BUG}: {what}"


def widen(src: Path, folder: Path, wires: list[tuple[str, str, str, float]],
          name: str = "wire_widened", top_name: str | None = None) -> tuple[Path, str]:
    """A DELIBERATE TEST BUG: a flattened copy of `src` in which each wire (net label, metal,
    side, d µm) is widened: the merged shape of that metal under the net's label grows by a
    box of its own height (side left/right) or width (side top/bottom), d µm out.  For the
    balance check: one side of a differential pair loaded more than its mirror image."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(top_name) if top_name else ly.top_cell()
    top.flatten(True)
    said = []
    for net, metal, side, d in wires:
        texts = [s.text for s in top.shapes(_li(ly, f"{metal}.text")).each()
                 if s.is_text() and s.text.string == net]
        if len(texts) != 1:
            raise RuntimeError(f"{len(texts)} labels {net} on {metal}")
        p = texts[0].trans.disp
        hit = [q for q in _reg(ly, top, metal).each()
               if q.inside(p) or q.bbox().contains(p)]
        if len(hit) != 1:
            raise RuntimeError(f"no single {metal} shape under the label {net}")
        b, e = hit[0].bbox(), _um(ly, d)
        box = {"top": db.Box(b.left, b.top, b.right, b.top + e),
               "bottom": db.Box(b.left, b.bottom - e, b.right, b.bottom),
               "right": db.Box(b.right, b.bottom, b.right + e, b.top),
               "left": db.Box(b.left - e, b.bottom, b.left, b.top)}[side]
        top.shapes(_li(ly, metal)).insert(box)
        said.append(f"{net}'s {metal} widened {d} µm to the {side} ({box.to_dtype(ly.dbu)})")
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    dst = planted_path(folder, name)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst), opt)
    return dst, f"{BUG}: " + "; ".join(said)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="plant one layout fault on a copy (a "
                                 "deliberate test bug)")
    ap.add_argument("fault", choices=FAULTS)
    ap.add_argument("src", type=Path)
    ap.add_argument("folder", type=Path)
    ap.add_argument("--top", default=None)
    a = ap.parse_args(argv)
    dst, what = plant(a.src, a.folder, a.fault, a.top)
    print(f"{dst}: {what}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
