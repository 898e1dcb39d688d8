"""Planted layout faults: copies of a generated layout with one defect each, found on the
layout itself (not at coordinates the generator would have to export), so the same planting
serves every block.  Each names the gate that must catch it:

* `poly_space`: a GatPoly stub 0.10 µm beside a gate strap (Gat.b, poly space 0.18 µm) -> DRC
* `m1_space`: a Metal1 stub 0.10 µm beside a Metal1 shape (M1.b, space 0.18 µm) -> DRC
* `ds_short`: a Metal1 bridge across one transistor finger, from its source column to its
  drain column (an inner finger of the widest row of fingers, never a dummy) -> LVS
* `open_column`: every contact of that finger's drain column removed, so the fingers on it
  lose their drain -> LVS

The copy is flattened (the planted shape must meet the PCells' own shapes).  Each function
returns a short description of what it planted and where.

    python -m padriver.layout.faults FAULT SRC.gds DST.gds [--top CELL]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .primitives import layer_map

FAULTS = ("poly_space", "m1_space", "ds_short", "open_column")
SPACE = 0.10  # µm: the planted spacing, below every Gat.b / M1.b limit (0.18 µm)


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


def _middle_finger(ly, top):
    f = _fingers(ly, top)
    return f[len(f) // 2]


def plant(src: Path, dst: Path, fault: str, top_name: str | None = None) -> str:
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
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst), opt)
    return what


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="plant one layout fault on a copy")
    ap.add_argument("fault", choices=FAULTS)
    ap.add_argument("src", type=Path)
    ap.add_argument("dst", type=Path)
    ap.add_argument("--top", default=None)
    a = ap.parse_args(argv)
    print(plant(a.src, a.dst, a.fault, a.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
