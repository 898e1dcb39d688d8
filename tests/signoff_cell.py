"""A tiny SG13G2 test cell for the sign-off runners, and faults planted on copies of a layout.

Run with the kit's KLayout Python ($PYTHON_EXE, which has klayout.db), not the project venv:

    $PYTHON_EXE tests/signoff_cell.py draw --out DIR            -> DIR/tiny.gds, DIR/tiny.cdl
    $PYTHON_EXE tests/signoff_cell.py draw-cap --out DIR        -> DIR/tinycap.{gds,cdl} (a cmim)
    $PYTHON_EXE tests/signoff_cell.py edit --gds A.gds --out B.gds [--add L/D:x1,y1,x2,y2]...
                                          [--remove L/D:x1,y1,x2,y2]... [--drop-label NAME]...

The cell: one sg13_lv_nmos (w=2u l=0.13u ng=2, SG13_dev PCell) with its two gate fingers
strapped by a poly bar + Cont + Metal1 below, the two sources joined by a Metal1 bar above,
the drain lifted to Metal2 through one Via1, and a drawn ptap ring (the kit and tool notes' recipe) as vss.
Pins are labels on the text datatype (8/25, 10/25).  Every coordinate the tests plant faults
at is exported in FAULTS so the tests and this drawing cannot drift apart.
"""
from __future__ import annotations

import argparse
import json
import os
import sys

TOP = "tiny"
PORTS = ("d", "g", "s", "vss")
CDL = f""".SUBCKT {TOP} d g s vss
M1 d g s vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ENDS
"""

# layer/datatype of the shapes drawn here (sg13g2.map)
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, M1_TXT, VIA1, M2, M2_TXT = (8, 0), (8, 25), (19, 0), (10, 0), (10, 25)

# nm; the PCell puts Activ at x 0..1320, y 0..1000, S/D M1 columns at x 70/580/1090 (+160)
# and poly fingers at x 340/850 (+130), y -180..1180
GATE_BAR = (340, -480, 980, -170)
GATE_CONT = (580, -410, 740, -250)
GATE_M1 = (530, -1200, 790, -250)
DRAIN_M1_PAD = (555, 360, 765, 650)
DRAIN_VIA1 = (565, 410, 755, 600)
DRAIN_M2 = (555, 360, 765, 2200)
SOURCE_M1 = [(70, 1000, 230, 1500), (1090, 1000, 1250, 1500), (70, 1300, 1250, 1500)]
LABELS = {"g": (M1_TXT, 660, -1000), "s": (M1_TXT, 660, 1400), "d": (M2_TXT, 660, 2000)}
RING_IN = (-1000, -1800, 2320, 2800)   # inner edge of the ptap ring: >= 1 um from the device
RING_W, CONT_W, CONT_PITCH = 600, 160, 360

# planted faults (layer, box): spacing cuts 0.10 um from existing shapes, LVS shorts/opens
FAULTS = {
    # poly stub 0.10 um right of the gate bar (and of the right finger): Gat.b
    "poly_space": {"add": [("5/0", (1080, -480, 1400, -170))]},
    # Metal1 stub 0.10 um right of the gate route, area 0.12 um2 (> M1.d): M1.b
    "m1_space": {"add": [("8/0", (890, -1200, 1300, -900))]},
    # Metal1 bridge drain column -> right source column (over the poly finger)
    "ds_short": {"add": [("8/0", (740, 420, 1090, 580))]},
    # the drain's only Via1 removed: the drain pin is cut off the device
    "open_via": {"remove": [("19/0", DRAIN_VIA1)]},
    # the gate pin label removed
    "no_pin": {"drop_label": ["g"]},
}


def _kit_pcells():
    """Load the kit's PCell libraries (SG13_dev) the way its KLayout autorun macro does."""
    k = os.environ.get("KLAYOUT_PATH")
    if not k or not os.path.isdir(os.path.join(k, "python", "sg13g2_pycell_lib")):
        sys.exit(f"signoff_cell: KLAYOUT_PATH={k!r} does not hold the kit's sg13g2_pycell_lib")
    sys.path += [os.path.join(k, "python"),
                 os.path.join(k, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


def draw(out: str) -> None:
    import klayout.db as db
    _kit_pcells()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    dev = ly.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": "2"})
    if dev is None:
        sys.exit("signoff_cell: SG13_dev nmos PCell not found")
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans()))

    def box(layer, b):
        top.shapes(ly.layer(*layer)).insert(db.Box(*b))

    box(GATPOLY, GATE_BAR)
    box(CONT, GATE_CONT)
    box(M1, GATE_M1)
    box(M1, DRAIN_M1_PAD)
    box(VIA1, DRAIN_VIA1)
    box(M2, DRAIN_M2)
    for b in SOURCE_M1:
        box(M1, b)
    # ptap ring: Activ 0.6 um, pSD = Activ +- 0.2 um, one row of Cont at 0.36 um pitch, Metal1
    x0, y0, x1, y1 = RING_IN
    X0, Y0, X1, Y1 = x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for b in sides:
        box(ACTIV, b)
        box(M1, b)
    p = 200
    for b in [(X0 - p, Y0 - p, X1 + p, y0 + p), (X0 - p, y1 - p, X1 + p, Y1 + p),
              (X0 - p, y0 + p, x0 + p, y1 - p), (x1 - p, y0 + p, X1 + p, y1 - p)]:
        box(PSD, b)
    c = CONT_W // 2
    for yc in ((Y0 + y0) // 2, (y1 + Y1) // 2):          # horizontal sides, full length
        xc = X0 + RING_W // 2
        while xc <= X1 - RING_W // 2:
            box(CONT, (xc - c, yc - c, xc + c, yc + c))
            xc += CONT_PITCH
    for xc in ((X0 + x0) // 2, (x1 + X1) // 2):          # vertical sides, clear of the corners
        yc = y0 + CONT_PITCH
        while yc <= y1 - CONT_PITCH:
            box(CONT, (xc - c, yc - c, xc + c, yc + c))
            yc += CONT_PITCH
    for name, (layer, x, y) in LABELS.items():
        top.shapes(ly.layer(*layer)).insert(db.Text(name, db.Trans(x, y)))
    top.shapes(ly.layer(*M1_TXT)).insert(db.Text("vss", db.Trans((X0 + x0) // 2, 0)))
    os.makedirs(out, exist_ok=True)
    ly.write(os.path.join(out, f"{TOP}.gds"))
    with open(os.path.join(out, f"{TOP}.cdl"), "w") as f:
        f.write(CDL)


CAP_TOP = "tinycap"
CAP_CDL = f""".SUBCKT {CAP_TOP} top bot
C1 top bot 150f cap_cmim w=10u l=10u m=1
.ENDS
"""


def draw_cap(out: str) -> None:
    """A 10 x 10 um cmim (SG13_dev PCell) with pins on its plates: TopMetal1 (top) and
    Metal5 (bot).  For the extraction's cmim handling only (no substrate tie, no DRC)."""
    import klayout.db as db
    _kit_pcells()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(CAP_TOP)
    cap = ly.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
    if cap is None:
        sys.exit("signoff_cell: SG13_dev cmim PCell not found")
    top.insert(db.CellInstArray(cap.cell_index(), db.Trans()))
    # PCell: MIM 0..10 um, TopMetal1 -0.04..10.04, Metal5 -0.6..10.6 um
    top.shapes(ly.layer(126, 25)).insert(db.Text("top", db.Trans(5000, 5000)))
    top.shapes(ly.layer(67, 25)).insert(db.Text("bot", db.Trans(10300, 5000)))
    os.makedirs(out, exist_ok=True)
    ly.write(os.path.join(out, f"{CAP_TOP}.gds"))
    with open(os.path.join(out, f"{CAP_TOP}.cdl"), "w") as f:
        f.write(CAP_CDL)


def _parse(spec: str):
    layer, coords = spec.split(":")
    l, d = (int(v) for v in layer.split("/"))
    return (l, d), tuple(int(v) for v in coords.split(","))


def edit(gds: str, out: str, add: list[str], remove: list[str], drop_label: list[str],
         top_name: str | None) -> None:
    """Copy `gds` to `out` with shapes added to / removed from the top cell (flat, top-level
    shapes only) and pin labels dropped; the original is never written."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(top_name) if top_name else ly.top_cell()
    if top is None:
        sys.exit(f"signoff_cell: no cell {top_name!r} in {gds}")
    changed = 0
    for spec in add:
        layer, b = _parse(spec)
        top.shapes(ly.layer(*layer)).insert(db.Box(*b))
        changed += 1
    for spec in remove:
        layer, b = _parse(spec)
        region = db.Box(*b)
        shapes = top.shapes(ly.layer(*layer))
        hit = [s for s in shapes.each_overlapping(region) if s.bbox().inside(region)]
        if not hit:
            sys.exit(f"signoff_cell: nothing on {spec} to remove")
        for s in hit:
            shapes.erase(s)
        changed += len(hit)
    for name in drop_label:
        hit = []
        for li in ly.layer_indexes():
            hit += [(li, s) for s in top.shapes(li).each() if s.is_text() and s.text_string == name]
        if not hit:
            sys.exit(f"signoff_cell: no label {name!r} in {top.name}")
        for li, s in hit:
            top.shapes(li).erase(s)
        changed += len(hit)
    ly.write(out)
    print(json.dumps({"out": out, "changed": changed}))


def main(argv=None) -> None:
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("draw")
    d.add_argument("--out", required=True)
    dc = sub.add_parser("draw-cap")
    dc.add_argument("--out", required=True)
    e = sub.add_parser("edit")
    e.add_argument("--gds", required=True)
    e.add_argument("--out", required=True)
    e.add_argument("--top")
    e.add_argument("--add", action="append", default=[])
    e.add_argument("--remove", action="append", default=[])
    e.add_argument("--drop-label", action="append", default=[])
    a = ap.parse_args(argv)
    if a.cmd == "draw":
        draw(a.out)
    elif a.cmd == "draw-cap":
        draw_cap(a.out)
    else:
        edit(a.gds, a.out, a.add, a.remove, a.drop_label, a.top)


if __name__ == "__main__":
    main()
