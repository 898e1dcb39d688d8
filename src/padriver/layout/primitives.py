"""Layout primitives shared by the padriver blocks (IHP SG13G2, KLayout).

Everything is drawn in µm on the 5 nm manufacturing grid.  Layer numbers come from the kit's
layer-properties file (libs.tech/klayout/tech/sg13g2.lyp), devices from the kit's SG13_dev
PCells (nmos, pmos, rppd, cmim); wiring, vias and guard rings are drawn from layers.

Pieces:
  * `Canvas`: a Layout with one top cell; rectangles, labels, via arrays, metal stacks, PCells.
  * `plan_island` / `mos_row`: a row of unit devices (each an SG13_dev nmos/pmos of N fingers)
    sharing diffusion, in a given unit order (e.g. A B B A), one dummy finger at each island
    end (its gate, source and drain tied to the island's end net), gate straps (poly bar +
    Cont + Metal1) per run of equal gate net, widened Metal1 on every S/D column.
  * `column_vias`: Via1 (+ Metal2) on a S/D column, as a pad or as a stub to a sheet.
  * `ptap_ring` / `ntap_ring`: guard rings drawn from layers (recipe measured on this kit:
    ptap = Activ 0.6 µm + pSD ±0.2 µm, ntap = Activ 0.5 µm in NWell +0.4 µm, one row of Cont
    (measured at 0.36 µm pitch; drawn at RING_CONT_PITCH), Metal1 over the Activ).
  * `rppd`, `cmim`: passive PCells at a position, returning their terminal pads.
"""
from __future__ import annotations

import dataclasses
import functools
import math
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

GRID = 0.005  # µm, drawing grid (layout rules 3.1)
DBU = 0.001

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")  # VIAS[i] joins METALS[i], [i+1]

# Via arrays: size, space (the array value V*.b1 so any array size passes), enclosure by the
# lower and the upper metal (the end-cap value, so any via position passes).
VIA_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
METAL_MIN_W = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
               "TopMetal1": 1.64, "TopMetal2": 2.00}
METAL_MIN_S = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
               "TopMetal1": 1.64, "TopMetal2": 2.00}
# Electromigration limits, process spec SG13G2 Rev 1.2 section 2.15 (11 years at 105 °C):
# mA per µm of line width (lines wider than 0.36 / 0.3 µm), mA per via.
J_MAX_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                   "TopMetal1": 15.0, "TopMetal2": 16.0}
I_MAX_NARROW_MA = {"Metal1": 0.36, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6}
I_MAX_VIA_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                "TopVia1": 1.4, "TopVia2": 10.0}

CONT = 0.16
CONT_PITCH = 0.36


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2"


def klayout_tech_dir() -> Path:
    # not $KLAYOUT_PATH: a shell may point it at another kit; these layouts are SG13G2 only
    return kit_root() / "libs.tech" / "klayout"


def g(x: float) -> float:
    """Snap a µm value to the drawing grid."""
    return round(x / GRID) * GRID


def dbu(x: float) -> int:
    return int(round(g(x) / DBU))


@functools.lru_cache(maxsize=1)
def layer_map() -> dict[str, tuple[int, int]]:
    """'Metal1.drawing' -> (8, 0) etc., read from the kit's layer properties file."""
    lyp = klayout_tech_dir() / "tech" / "sg13g2.lyp"
    out = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src or "/" not in src:
            continue
        layer, datatype = src.split("@")[0].split("/")
        out[name.strip()] = (int(layer), int(datatype))
    return out


@functools.lru_cache(maxsize=1)
def load_pcells() -> None:
    """Register the kit's SG13_dev PCell library with KLayout (what the kit's autorun macro
    does inside the KLayout application)."""
    py = klayout_tech_dir() / "python"
    for p in (py, py / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("SG13_dev PCell library did not register")


@dataclasses.dataclass
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        self.x1, self.x2 = sorted((g(self.x1), g(self.x2)))
        self.y1, self.y2 = sorted((g(self.y1), g(self.y2)))

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def dbox(self) -> db.Box:
        return db.Box(dbu(self.x1), dbu(self.y1), dbu(self.x2), dbu(self.y2))


class Canvas:
    """A layout with one top cell, drawn in µm."""

    def __init__(self, top: str):
        load_pcells()
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(top)
        self._lmap = layer_map()
        self._pcell_cache: dict = {}

    def layer(self, name: str) -> int:
        if "." not in name:
            name += ".drawing"
        ld = self._lmap[name]
        return self.ly.layer(ld[0], ld[1])

    def rect(self, layer: str, b: Box) -> Box:
        if b.w > 0 and b.h > 0:
            self.top.shapes(self.layer(layer)).insert(b.dbox())
        return b

    def polygon(self, layer: str, region: db.Region) -> None:
        self.top.shapes(self.layer(layer)).insert(region)

    def label(self, metal: str, text: str, x: float, y: float, size: float = 0.5,
              pin: float = 0.3) -> None:
        """A pin: the label on `metal`'s text layer (what LVS reads) and a `pin` µm square on
        its pin layer around it (where the extraction puts the port node: without a pin
        shape klayout-pex made the net's first device terminal the port, e.g. one gate
        finger's poly end, so the whole net hung off that finger's poly resistance)."""
        t = db.Text(text, db.Trans(dbu(x), dbu(y)))
        t.size = dbu(size)
        self.top.shapes(self.layer(f"{metal}.text")).insert(t)
        h = pin / 2
        self.rect(f"{metal}.pin", Box(g(x - h), g(y - h), g(x + h), g(y + h)))

    def vias(self, via: str, b: Box, space: float | None = None) -> int:
        """Fill `b` (the overlap of the two metals) with a legal via array; returns the count.
        `space` overrides the array spacing (a single row or column may use V*.b)."""
        size, space0, enc_lo, enc_hi = VIA_RULES[via]
        space = space0 if space is None else space
        inset = max(enc_lo, enc_hi)
        nx = int(math.floor((b.w - 2 * inset + space) / (size + space) + 1e-9))
        ny = int(math.floor((b.h - 2 * inset + space) / (size + space) + 1e-9))
        if nx < 1 or ny < 1:
            raise ValueError(f"{via}: no room for a via in {b}")
        x0 = g(b.x1 + (b.w - (nx * size + (nx - 1) * space)) / 2)
        y0 = g(b.y1 + (b.h - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(via, Box(x, y, x + size, y + size))
        return nx * ny

    def stack(self, b: Box, lo: str, hi: str, vias_in: Box | None = None,
              space: float | None = None) -> int:
        """Metal rectangles `b` on every level lo..hi and via arrays between them (over
        `vias_in` if given; Via1-4 at `space` if given: sparser arrays where the current
        allows keep the extraction's resistor network small).  Returns the via count of the
        narrowest level."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        counts = []
        for i in range(i0, i1 + 1):
            self.rect(METALS[i], b)
        for i in range(i0, i1):
            sp = space if VIAS[i].startswith("Via") else None
            counts.append(self.vias(VIAS[i], vias_in or b, space=sp))
        return min(counts) if counts else 0

    def pcell(self, name: str, params: dict, x: float, y: float, rot: int = 0,
              mirror: bool = False) -> db.Cell:
        key = (name, tuple(sorted(params.items())))
        cell = self._pcell_cache.get(key)
        if cell is None:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell '{name}'")
            self._pcell_cache[key] = cell
        t = db.Trans(rot, mirror, dbu(x), dbu(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), t))
        return cell

    def write(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(path))


def um(v: float) -> str:
    """PCell parameter string in µm."""
    return f"{g(v):.3f}u"


# --- MOS rows ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class MosGeometry:
    """What the SG13_dev nmos/pmos PCell draws, measured once per (kind, l): gate pitch,
    first gate offset, S/D column centre offset, Activ overhang past the last gate, poly
    end cap."""

    pitch: float
    gate0: float  # left edge of the first gate from the Activ left edge
    col0: float  # centre of the first S/D column from the Activ left edge
    endcap: float
    act_extra: float  # Activ width = ng * pitch + act_extra


@functools.lru_cache(maxsize=8)
def mos_geometry(kind: str, l: float) -> MosGeometry:
    load_pcells()
    ly = db.Layout()
    ly.dbu = DBU
    ly.technology_name = "sg13g2"
    cell = ly.create_cell(kind, "SG13_dev", {"w": um(2.0), "l": um(l), "ng": "2"})
    act = db.Region(cell.begin_shapes_rec(ly.layer(1, 0))).merged()
    poly = db.Region(cell.begin_shapes_rec(ly.layer(5, 0))).merged()  # pmos draws gates twice
    m1 = db.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
    ab = act.bbox()
    gates = sorted((p.bbox() for p in poly.each()), key=lambda b: b.left)
    cols = sorted((p.bbox() for p in m1.each()), key=lambda b: b.left)
    pitch = (gates[1].left - gates[0].left) * DBU
    return MosGeometry(pitch=pitch, gate0=(gates[0].left - ab.left) * DBU,
                       col0=(cols[0].center().x - ab.left) * DBU,
                       endcap=(gates[0].top - ab.top) * DBU,
                       act_extra=(ab.width() * DBU - 2 * pitch))


@dataclasses.dataclass(frozen=True)
class Unit:
    """One unit device of a row: `ng` fingers, gate net `g`, source/drain nets.

    A dummy next to the unit's source is tied off to the source (gate = source = drain).
    Next to its drain the same tie would put the drain potential on the dummy's gate; with
    `drain_dummy_on_gate` the dummy's gate joins the unit's gate bar instead (for a cascode,
    whose drain swings above the thin-oxide gate limit while its gate sits at a DC bias)."""

    label: str
    ng: int
    g: str
    s: str
    d: str
    drain_dummy_on_gate: bool = False


@dataclasses.dataclass(frozen=True)
class Island:
    """Units sharing one diffusion, left to right; `mirror` reverses the whole island (the
    right-hand copy of a left-hand island)."""

    units: tuple[Unit, ...]
    mirror: bool = False


@dataclasses.dataclass(frozen=True)
class Finger:
    index: int  # position in the island (0 = left dummy)
    gate: str
    label: str  # unit label, 'dummy' for a dummy finger
    left: str  # net of the column to its left
    right: str


@dataclasses.dataclass(frozen=True)
class IslandPlan:
    fingers: tuple[Finger, ...]
    columns: tuple[str, ...]  # net per S/D column, len = len(fingers) + 1

    @property
    def end_nets(self) -> tuple[str, str]:
        return self.columns[1], self.columns[-2]


def plan_island(island: Island) -> IslandPlan:
    """Column nets and fingers of an island with one dummy finger at each end.

    The first unit starts with its source at the left; each next unit continues from the
    net its left neighbour ends on (units of one island share that net).  A dummy finger's
    outer column is tied to the island's end net; so is its gate (gate = source = drain: it
    never conducts and loads only that net), except beside a drain of a unit with
    `drain_dummy_on_gate`, where the gate joins the unit's gate."""
    cols: list[str] = []
    gates: list[tuple[str, str]] = []
    for u in island.units:
        if not cols:
            start = u.s
            cols.append(start)
        else:
            start = cols[-1]
            if start not in (u.s, u.d):
                raise ValueError(f"unit {u} cannot share the column net {start}")
        other = u.d if start == u.s else u.s
        for j in range(1, u.ng + 1):
            cols.append(other if j % 2 else start)
            gates.append((u.g, u.label))
    ends = [island.units[0], island.units[-1]]
    if island.mirror:
        cols.reverse()
        gates.reverse()
        ends.reverse()
    cols = [cols[0]] + cols + [cols[-1]]

    def dummy(end_net, u):
        if end_net == u.d and u.drain_dummy_on_gate:
            return (u.g, "dummy-g")
        return (end_net, "dummy")
    gates = [dummy(cols[0], ends[0])] + gates + [dummy(cols[-1], ends[1])]
    fingers = tuple(Finger(i, gn, lab, cols[i], cols[i + 1]) for i, (gn, lab) in enumerate(gates))
    return IslandPlan(fingers=fingers, columns=tuple(cols))


def island_width(plan: IslandPlan, geo: MosGeometry) -> float:
    return len(plan.fingers) * geo.pitch + geo.act_extra


@dataclasses.dataclass
class RowIsland:
    plan: IslandPlan
    activ: Box
    col_x: list[float]  # S/D column centres
    gate_x: list[float]  # gate centres
    bars: list[tuple[Box, str]]  # Metal1 gate straps with their net


@dataclasses.dataclass
class Row:
    kind: str
    y0: float
    wf: float
    gate_side: str  # 'top' or 'bottom'
    islands: list[RowIsland]
    strap_y: tuple[float, float]  # Metal1 gate-strap band
    bridge_y: tuple[float, float]  # Metal1 dummy-tie band (opposite side)
    col_m1_w: float

    def columns(self):
        """(x, net, island index, column index, outer) for every S/D column."""
        for k, isl in enumerate(self.islands):
            n = len(isl.col_x)
            for c, (x, net) in enumerate(zip(isl.col_x, isl.plan.columns)):
                yield x, net, k, c, c in (0, n - 1)


COL_M1_W = 0.29  # widened S/D Metal1: Via1 0.19 + 2 x 0.05


def mos_row(cv: Canvas, kind: str, islands: list[tuple[Island, float]], y0: float, wf: float,
            l: float, gate_side: str) -> Row:
    """Draw a row of islands (each placed with its Activ left edge at the given x).

    Per island: one PCell per unit (ng fingers, w = ng * wf) plus a 1-finger PCell dummy at
    each end, all overlapping at the gate pitch so that they share the S/D columns; Metal1
    widened on every column; a poly bar with Cont and a Metal1 strap over each run of fingers
    with one gate net on `gate_side`; the dummy gates contacted on the other side and tied
    by a Metal1 bridge to their two columns."""
    geo = mos_geometry(kind, l)
    top = gate_side == "top"
    ec = geo.endcap
    # gate strap band (outside the end cap) and dummy tie band (opposite side)
    if top:
        bar = (y0 + wf + ec, y0 + wf + ec + 0.32)
        strap = (y0 + wf + ec, y0 + wf + ec + 0.30)
        dcont = (y0 - 0.30, y0 - 0.14)
        dpad = (y0 - 0.37, y0 - 0.07)
        bridge = (y0 - 0.35, y0 - 0.09)
    else:
        bar = (y0 - ec - 0.32, y0 - ec)
        strap = (y0 - ec - 0.30, y0 - ec)
        dcont = (y0 + wf + 0.14, y0 + wf + 0.30)
        dpad = (y0 + wf + 0.07, y0 + wf + 0.37)
        bridge = (y0 + wf + 0.09, y0 + wf + 0.35)
    out: list[RowIsland] = []
    for island, x0 in islands:
        plan = plan_island(island)
        x0 = g(x0)
        n = len(plan.fingers)
        # PCells: dummy, units, dummy (ng fingers each), sharing columns
        pos = 0
        sizes = [1] + [u.ng for u in (reversed(island.units) if island.mirror else island.units)] + [1]
        for ng in sizes:
            cv.pcell(kind, {"w": um(ng * wf), "l": um(l), "ng": str(ng)}, x0 + pos * geo.pitch, y0)
            pos += ng
        col_x = [g(x0 + geo.col0 + c * geo.pitch) for c in range(n + 1)]
        gate_x = [g(x0 + geo.gate0 + i * geo.pitch + l / 2) for i in range(n)]
        act = Box(x0, y0, x0 + n * geo.pitch + geo.act_extra, y0 + wf)
        # widened S/D metal
        for x in col_x:
            cv.rect("Metal1", Box(x - COL_M1_W / 2, y0, x + COL_M1_W / 2, y0 + wf))
        # gate bars per run of equal gate net (tied-off dummies excluded)
        bars = []
        lo = 0 if plan.fingers[0].label == "dummy-g" else 1
        hi = n if plan.fingers[-1].label == "dummy-g" else n - 1
        i = lo
        while i < hi:
            j = i
            while j + 1 < hi and plan.fingers[j + 1].gate == plan.fingers[i].gate:
                j += 1
            bx1, bx2 = gate_x[i] - l / 2, gate_x[j] + l / 2
            if bx2 - bx1 < 0.30:  # room for one Cont with its 0.07 poly enclosure
                c = (bx1 + bx2) / 2
                bx1, bx2 = c - 0.15, c + 0.15
            cv.rect("GatPoly", Box(bx1, bar[0], bx2, bar[1]))
            m1 = cv.rect("Metal1", Box(bx1, strap[0], bx2, strap[1]))
            _cont_row(cv, bx1 + 0.07, bx2 - 0.07, (bar[0] + bar[1]) / 2, horizontal=True)
            bars.append((m1, plan.fingers[i].gate))
            i = j + 1
        # dummies: tie both of their columns together on the side away from the gate
        # bars; a tied-off dummy also gets a contact on its own poly pad there
        for i in (0, n - 1):
            xg = gate_x[i]
            if plan.fingers[i].label == "dummy":
                cv.rect("GatPoly", Box(xg - 0.15, dpad[0], xg + 0.15, dpad[1]))
                cv.rect("Cont", Box(xg - CONT / 2, dcont[0], xg + CONT / 2, dcont[1]))
            xa, xb = col_x[i], col_x[i + 1]
            cv.rect("Metal1", Box(xa - COL_M1_W / 2, bridge[0], xb + COL_M1_W / 2, bridge[1]))
            for x in (xa, xb):  # columns reach the bridge
                cv.rect("Metal1", Box(x - COL_M1_W / 2, min(bridge[0], y0), x + COL_M1_W / 2,
                                      max(bridge[1], y0 + wf)))
        out.append(RowIsland(plan, act, col_x, gate_x, bars))
    return Row(kind, y0, wf, gate_side, out, strap, bridge, COL_M1_W)


def _cont_row(cv: Canvas, a: float, b: float, c: float, horizontal: bool,
              pitch: float = CONT_PITCH) -> int:
    """A row of Cont centred between a and b (the span the Cont edges may use) at `c`."""
    n = int(math.floor((b - a - CONT) / pitch + 1e-9)) + 1
    if n < 1:
        return 0
    start = g((a + b) / 2 - (n - 1) * pitch / 2)
    for k in range(n):
        m = start + k * pitch
        if horizontal:
            cv.rect("Cont", Box(m - CONT / 2, c - CONT / 2, m + CONT / 2, c + CONT / 2))
        else:
            cv.rect("Cont", Box(c - CONT / 2, m - CONT / 2, c + CONT / 2, m + CONT / 2))
    return n


COLUMN_VIA_SPACE = 0.22  # V1.b / Vn.b (V*.b1 0.29 binds only arrays of > 3 x 3)
PAD_M2_W = 0.22  # Metal2 pad on a column that goes up into a band over the row
STUB_M2_W = 0.36  # Metal2 stub on a column that leaves the row (≤ 0.39: no wide-metal space)
STUB_WIDE_W = 0.78  # the stub beyond the row: 2 x 0.51 pitch less the 0.24 wide-metal space


def column_vias(cv: Canvas, row: Row, x: float, to_y: float | None = None,
                up_to: str = "Metal2") -> Box:
    """Via1 along a S/D column and Metal2 over it.  With `to_y` the Metal2 becomes a stub
    (STUB_M2_W wide) running to that height; otherwise a pad (PAD_M2_W) with further vias up
    to `up_to` (the band over the row lands on them)."""
    # Metal2 0.03 µm inside the Activ ends keeps 0.21 µm to a gate-strap drop; one column of
    # vias at the single-row spacing (0.22) fits five on a 2 µm finger (2.0 mA per column)
    y1, y2 = row.y0 + 0.03, row.y0 + row.wf - 0.03
    via_box = Box(x - 0.095 - 0.05, y1, x + 0.095 + 0.05, y2)
    cv.vias("Via1", via_box, space=COLUMN_VIA_SPACE)
    if to_y is None:
        m2 = cv.rect("Metal2", Box(x - PAD_M2_W / 2, y1, x + PAD_M2_W / 2, y2))
        i1 = METALS.index(up_to)
        for i in range(2, i1 + 1):
            cv.vias(VIAS[i - 1], via_box, space=COLUMN_VIA_SPACE)
        return m2
    stub = cv.rect("Metal2", Box(x - STUB_M2_W / 2, min(y1, to_y), x + STUB_M2_W / 2,
                                 max(y2, to_y)))
    # past the pads (0.21 µm clear of them) the stub widens to what two columns' pitch
    # leaves (stubs go every other column): lower resistance and current density
    y_free = y2 + 0.21 if to_y > y2 else y1 - 0.21
    if abs(to_y - y_free) > 0.2:
        cv.rect("Metal2", Box(x - STUB_WIDE_W / 2, y_free, x + STUB_WIDE_W / 2, to_y))
    return stub


def strap_via(cv: Canvas, row: Row, bar: Box, x: float, to_y: float, width: float = 0.40) -> Box:
    """Via1 on a gate strap at x and a Metal2 drop from it to `to_y`."""
    cy = (row.strap_y[0] + row.strap_y[1]) / 2
    cv.rect("Via1", Box(x - 0.095, cy - 0.095, x + 0.095, cy + 0.095))
    y_edge = cy + 0.145 if to_y < cy else cy - 0.145
    return cv.rect("Metal2", Box(x - width / 2, y_edge, x + width / 2, to_y))


# --- guard rings ---------------------------------------------------------------------------

def _ring_region(outer: Box, w: float) -> db.Region:
    r = db.Region(outer.dbox())
    r -= db.Region(outer.grow(-w).dbox())
    return r


# Tie Cont pitch: LU.d1 allows 6 µm of tie Activ beyond a Cont; every 1.08 µm keeps the tie
# low-ohmic with a third of the contacts (each one a node of the extracted resistor network)
RING_CONT_PITCH = 1.08


def _ring_conts(cv: Canvas, outer: Box, w: float) -> None:
    """One row of Cont along the centre line of a ring; the side rows stop clear of the
    top and bottom rows."""
    c = w / 2
    a, b = outer.x1 + 0.07, outer.x2 - 0.07
    _cont_row(cv, a, b, outer.y1 + c, horizontal=True, pitch=RING_CONT_PITCH)
    _cont_row(cv, a, b, outer.y2 - c, horizontal=True, pitch=RING_CONT_PITCH)
    a, b = outer.y1 + w + 0.2, outer.y2 - w - 0.2
    _cont_row(cv, a, b, outer.x1 + c, horizontal=False, pitch=RING_CONT_PITCH)
    _cont_row(cv, a, b, outer.x2 - c, horizontal=False, pitch=RING_CONT_PITCH)


PTAP_W = 0.6
PSD_EXT = 0.2
NTAP_W = 0.5
NWELL_EXT = 0.4


def ptap_ring(cv: Canvas, outer: Box, strips: list[tuple[float, float]] = ()) -> db.Region:
    """Substrate-tie ring (Activ + pSD + Cont + Metal1) with optional horizontal tie strips
    across its inside (y ranges); returns the Activ region."""
    act = _ring_region(outer, PTAP_W)
    _ring_conts(cv, outer, PTAP_W)
    xa, xb = outer.x1 + PTAP_W, outer.x2 - PTAP_W
    for y1, y2 in strips:
        s = Box(xa, y1, xb, y2)
        act += db.Region(s.dbox())
        _cont_row(cv, xa + 0.2, xb - 0.2, s.cy, horizontal=True, pitch=RING_CONT_PITCH)
    act.merge()
    cv.polygon("Activ", act)
    cv.polygon("Metal1", act)
    cv.polygon("pSD", act.sized(dbu(PSD_EXT)))
    return act


def ntap_ring(cv: Canvas, outer: Box) -> db.Region:
    """N-well tie ring (Activ in NWell, no pSD) with the NWell filling it and 0.4 µm beyond."""
    act = _ring_region(outer, NTAP_W)
    _ring_conts(cv, outer, NTAP_W)
    cv.polygon("Activ", act)
    cv.polygon("Metal1", act)
    cv.rect("NWell", outer.grow(NWELL_EXT))
    return act


# --- passives ------------------------------------------------------------------------------

@dataclasses.dataclass
class Rppd:
    body: Box
    bottom: Box  # Metal1 head pads
    top: Box
    footprint: Box


def rppd(cv: Canvas, w: float, l: float, x: float, y: float) -> Rppd:
    """rppd PCell with its body [x, x+w] x [y, y+l] (vertical), heads at both ends."""
    cv.pcell("rppd", {"w": um(w), "l": um(l), "Calculate": "R"}, x, y)
    body = Box(x, y, x + w, y + l)
    return Rppd(body=body, bottom=Box(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
                top=Box(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43),
                footprint=Box(x - 0.2, y - 0.61, x + w + 0.2, y + l + 0.61))


@dataclasses.dataclass
class Cmim:
    mim: Box
    bottom: Box  # Metal5 plate
    top: Box  # TopMetal1 plate


def cmim(cv: Canvas, w: float, l: float, x: float, y: float) -> Cmim:
    """cmim PCell with its MIM at [x, x+w] x [y, y+l]: Metal5 bottom plate (0.6 µm beyond),
    TopMetal1 top plate."""
    cv.pcell("cmim", {"w": um(w), "l": um(l), "Calculate": "C"}, x, y)
    mim = Box(x, y, x + w, y + l)
    return Cmim(mim=mim, bottom=mim.grow(0.6), top=mim.grow(0.04))


def render_png(gds: Path, png: Path, cell: str | None = None, width: int = 1800) -> None:
    """Picture of a layout with the kit's layer colours (klayout.lay LayoutView, headless)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(klayout_tech_dir() / "tech" / "sg13g2.lyp"))
    view.max_hier()
    if cell:
        view.active_cellview().cell_name = cell
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(300, int(width * box.height() / max(box.width(), 1e-9)) + 40)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
