"""klayout-pex with three run-time speed patches; the extracted netlist stays kpex's own.

Run by the extraction venv's Python (3.12, klayout-pex installed), never imported by the
project venv's code:

    build/venv-pex/bin/python src/padriver/signoff/kpex_fast.py extract --pdk ... (kpex's CLI)
    build/venv-pex/bin/python src/padriver/signoff/kpex_fast.py --check   (version and sources)

Why: on the output stage kpex 0.6.12 (2.5D RC) spent 69 % of its time in
`ExtractionResults.summarize`, which it computes three times per run (CSV writer, netlist
expander, `check_rc_netlist`), mostly clipping each capacitance's area to the Voronoi cell of
every candidate node site (`capacitance_distributor.Area.clipped_to_cell`); at the full size
also in `merged_small_capacitances`, which for each small capacitor scans every large one of
the same net pair.  The full size took 9555 s.  The patches, each giving kpex's own result
to the bit:

1. `summarize` computed once per `ExtractionResults` (its three callers only read it).
2. `merged_small_capacitances` with an index from node to the large capacitors on it: the
   same candidates in the same order, so `max` picks the same one.
3. `Area.clipped_to_cell` clips in kpex's order (the candidate list's) but leaves out what
   cannot change a vertex: a contour whose bounding box lies inside the half-plane stays as
   it is (kpex's `clip` copies every vertex when none is outside), one whose box lies
   outside is dropped (kpex's gives no vertex), a site whose half-plane holds the whole
   part's box is passed over, and the loop stops at the first site farther in x than twice
   the distance from the cell's site to the part box's farthest corner (nearer to no point
   of the part; kpex's candidate lists are sorted by x, checked, else no stop).  The box
   tests carry a margin (NOOP_MARGIN) far above rounding.  The clips that run, in the same
   order, use kpex's arithmetic with each vertex's side computed once, so they give the
   same vertices.  A part's boxes are made once for all its sites.

Clipping nearest site first instead took 407 s at the full size but is not exact: the
vertices come out rounded otherwise, and a symmetric layout's mirrored capacitors, exactly
equal in kpex, a few ulp apart; kpex's merge then moved a small capacitor to the other
mirror (2 of 17092 elements of the ci stage 1.7 % off).

The patches are written against klayout-pex KPEX_VERSION and the sources of the functions
they replace (SOURCE_SHA256): another version, or a changed function, stops the run with
exit 2 before anything is extracted.  tests/test_kpex_fast.py holds the patched functions
against kpex's own on random inputs and the patched netlist against the stock one, element
for element within 0.1 %, on a tiny cell and on the ci-size stage.
"""
from __future__ import annotations

import bisect
import hashlib
import inspect
import math
import operator
import sys
from collections import defaultdict

KPEX_VERSION = "0.6.12"
# sha256 of inspect.getsource() of each replaced function in KPEX_VERSION
SOURCE_SHA256 = {
    "ExtractionResults.summarize":
        "d12caec60a2c7d8746fcacf78447b00f292124951995bfbb57abf67520031496",
    "merged_small_capacitances":
        "658ebc861be254ff6d1a8e94627c5227558f3eec6829effe8e456e608e3b2ead",
    "Area.clipped_to_cell":
        "ad030b407bead57f6c6c264cfa36787aa4d139a43acf6d976ba383fb56619a20",
}
# DBU (nm) of margin on the skip distance: keeps a skipped clip a no-op under rounding
SKIP_MARGIN = 1.0
# DBU of margin on the no-op test of a clip: far above the rounding of coordinates of
# 1e5 DBU (1e-11 DBU), far below any layout dimension
NOOP_MARGIN = 1e-3


class PatchError(RuntimeError):
    pass


def _targets():
    from klayout_pex.rcx25 import capacitance_distributor as cd
    from klayout_pex.rcx25 import extraction_results as er
    return {"ExtractionResults.summarize": (er.ExtractionResults, "summarize"),
            "merged_small_capacitances": (er, "merged_small_capacitances"),
            "Area.clipped_to_cell": (cd.Area, "clipped_to_cell")}


def source_digests() -> dict[str, str]:
    """sha256 of the installed sources of the functions the patches replace."""
    out = {}
    for name, (owner, attr) in _targets().items():
        fn = getattr(owner, attr)
        fn = getattr(fn, "__padriver_original__", fn)
        out[name] = hashlib.sha256(inspect.getsource(fn).encode()).hexdigest()
    return out


def check() -> None:
    """Refuse any klayout-pex other than the one the patches were written for."""
    from klayout_pex.version import __version__
    if __version__ != KPEX_VERSION:
        raise PatchError(f"kpex_fast: written for klayout-pex {KPEX_VERSION}, found "
                         f"{__version__}: re-check the patched functions and update "
                         "KPEX_VERSION and SOURCE_SHA256")
    bad = [n for n, h in source_digests().items() if SOURCE_SHA256.get(n) != h]
    if bad:
        raise PatchError(f"kpex_fast: klayout-pex {__version__} has other sources of "
                         f"{', '.join(bad)} than the patches were written for")


# --- the patched functions -----------------------------------------------------------------

def _summarize_once(original):
    def summarize(self):
        cached = self.__dict__.get("_padriver_summary")
        if cached is None:
            cached = self.__dict__["_padriver_summary"] = original(self)
        return cached
    summarize.__padriver_original__ = original
    return summarize


def _merged_small_capacitances(original, NetCoupleKey):
    def merged_small_capacitances(capacitances, net_by_node, min_capacitance):
        keys_by_nets = defaultdict(list)
        for key in sorted(capacitances):
            nets = NetCoupleKey(net_by_node.get(key.net1, key.net1),
                                net_by_node.get(key.net2, key.net2)).normed()
            keys_by_nets[nets].append(key)
        merged = {}
        for keys in keys_by_nets.values():
            large = ([k for k in keys if capacitances[k] >= min_capacitance]
                     or [max(keys, key=capacitances.get)])
            for key in large:
                merged[key] = capacitances[key]
            # the large capacitors on each node, by their place in `large`, so that the
            # neighbours below keep the stock order and max() picks the same one
            on_node = defaultdict(list)
            for i, k in enumerate(large):
                on_node[k.net1].append(i)
                if k.net2 != k.net1:
                    on_node[k.net2].append(i)
            largest = max(large, key=capacitances.get)
            for key in keys:
                if key in merged:
                    continue
                idx = sorted(set(on_node.get(key.net1, ())) | set(on_node.get(key.net2, ())))
                target = (max((large[i] for i in idx), key=capacitances.get) if idx
                          else largest)
                merged[target] += capacitances[key]
        return merged
    merged_small_capacitances.__padriver_original__ = original
    return merged_small_capacitances


def _clip(contour, nx, ny, c):
    """kpex's `clip` (Sutherland-Hodgman, the part where nx*x + ny*y <= c) with the same
    arithmetic in the same order, each vertex's side computed once instead of twice, and
    the two cases without a crossing answered at once (all inside: the same vertices; all
    outside: none)."""
    d = [nx * x + ny * y - c for x, y in contour]
    if max(d) <= 0.0:
        return list(contour)
    if min(d) > 0.0:
        return []
    clipped = []
    p, dp = contour[-1], d[-1]
    for q, dq in zip(contour, d):
        if (dp > 0.0) != (dq > 0.0):
            s = dp / (dp - dq)
            clipped.append((p[0] + s * (q[0] - p[0]), p[1] + s * (q[1] - p[1])))
        if dq <= 0.0:
            clipped.append(q)
        p, dp = q, dq
    return clipped


_Y = operator.itemgetter(1)


def _box(contour):
    """Bounding box of a contour (min/max in C: points compare by x first)."""
    return min(contour)[0], min(contour, key=_Y)[1], max(contour)[0], max(contour, key=_Y)[1]


def _cut(box, nx, ny, c):
    """A box holding the part of `box` where nx*x + ny*y <= c (None: no part): the bounds of
    that part of the rectangle, widened by a DBU for rounding.  It holds whatever a clip
    leaves of contours inside `box`, without looking at their vertices."""
    x0, y0, x1, y1 = box
    part = _clip([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], nx, ny, c)
    if len(part) < 3:
        return None
    xs, ys = zip(*part)
    return min(xs) - 1.0, min(ys) - 1.0, max(xs) + 1.0, max(ys) + 1.0


def _union(boxes):
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _clipped_to_cell(original, Area):
    last = [None, None]  # the last site list seen and its x coordinates (None: not sorted)

    def xs_of(sites):
        # kpex passes one candidate list, sorted by x (NodeSites.candidates), for every site
        # of a part: its x list is made once
        if last[0] is not sites:
            xs = [s.x for s in sites]
            last[0], last[1] = sites, xs if all(a <= b for a, b in zip(xs, xs[1:])) else None
        return last[1]

    def reach_of(box, sx, sy):
        # twice the distance from the site to the box's farthest corner (>= twice the part's
        # radius): a site farther than that is nearer to no point of the part
        return 2.0 * math.hypot(max(sx - box[0], box[2] - sx),
                                max(sy - box[1], box[3] - sy)) + SKIP_MARGIN

    part = [None, None, None]  # the last part seen, its contours' boxes and their union

    def boxes_of(area):
        # kpex clips one part to the cell of each of its sites in turn: its boxes are made once
        if part[0] is not area:
            boxes = [_box(contour) for contour, _ in area.contours]
            part[0], part[1], part[2] = area, boxes, _union(boxes)
        return part[1], part[2]

    def clipped_to_cell(self, sites, index, origin):
        sx, sy = sites[index].x - origin.x, sites[index].y - origin.y
        contours = self.contours
        boxes, box = boxes_of(self)
        if box is None:
            return Area(contours)
        reach = reach_of(box, sx, sy)
        xs = xs_of(sites)
        start = 0 if xs is None else bisect.bisect_left(xs, sites[index].x - reach)
        for j in range(start, len(sites)):
            if j == index:
                continue
            ox, oy = sites[j].x - origin.x, sites[j].y - origin.y
            nx, ny = ox - sx, oy - sy
            if xs is not None and nx > reach:
                break  # sorted by x: this site and every later one lie beyond the part
            c = (ox * ox + oy * oy - sx * sx - sy * sy) / 2.0
            # the half-plane's left side over a box, against c with a margin far above
            # rounding: a box inside leaves its contour as it is, one outside drops it
            margin = NOOP_MARGIN * (abs(nx) + abs(ny))
            hi_x, lo_x = (2, 0) if nx > 0.0 else (0, 2)
            hi_y, lo_y = (3, 1) if ny > 0.0 else (1, 3)
            if nx * box[hi_x] + ny * box[hi_y] < c - margin:
                continue  # the whole part inside: no clip changes anything
            kept, kept_boxes = [], []
            for (contour, sign), b in zip(contours, boxes):
                if nx * b[hi_x] + ny * b[hi_y] < c - margin:
                    kept.append((contour, sign))  # kpex's clip: the same vertices
                    kept_boxes.append(b)
                elif nx * b[lo_x] + ny * b[lo_y] > c + margin:
                    continue  # kpex's clip: no vertex, the contour dropped
                elif len(clipped := _clip(contour, nx, ny, c)) >= 3:
                    kept.append((clipped, sign))
                    kept_boxes.append(_box(clipped))
            contours, boxes = kept, kept_boxes
            if not contours:
                break  # nothing left to clip
            # the part's box after the clip, in constant time (the contours' own boxes are
            # exact; this one may be a little larger, which only skips less)
            box = _cut(box, nx, ny, c) or _union(boxes)
            reach = reach_of(box, sx, sy)
        return Area(contours)
    clipped_to_cell.__padriver_original__ = original
    return clipped_to_cell


def apply() -> None:
    """Check the installed klayout-pex, then patch it in this process."""
    check()
    from klayout_pex.rcx25 import capacitance_distributor as cd
    from klayout_pex.rcx25 import extraction_results as er
    er.ExtractionResults.summarize = _summarize_once(er.ExtractionResults.summarize)
    er.merged_small_capacitances = _merged_small_capacitances(er.merged_small_capacitances,
                                                              er.NetCoupleKey)
    cd.Area.clipped_to_cell = _clipped_to_cell(cd.Area.clipped_to_cell, cd.Area)


def main(argv: list[str]) -> int:
    if argv[:1] == ["--digests"]:  # what SOURCE_SHA256 holds for the installed version
        for name, h in source_digests().items():
            print(f"{name} {h}")
        return 0
    try:
        apply()
    except PatchError as e:
        print(e, file=sys.stderr)
        return 2
    if argv[:1] == ["--check"]:
        from klayout_pex.version import __version__
        print(f"kpex_fast: klayout-pex {__version__}, patches apply")
        return 0
    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + argv
    kpex_main()
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
