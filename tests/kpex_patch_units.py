"""Known-answer check of kpex_fast's patched functions against klayout-pex's own, on random
inputs.  Run by the extraction venv's Python (tests/test_kpex_fast.py does):

    build/venv-pex/bin/python tests/kpex_patch_units.py SEED N

Prints one line per function, `<name> same <cases>`, or `<name> DIFFERENT <case>` and exits
1.  Fixed seed; counted cases.  Each must give what kpex's own gives, to the bit.
"""
from __future__ import annotations

import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src" / "padriver" / "signoff"))
import kpex_fast  # noqa: E402

from klayout_pex.rcx25 import capacitance_distributor as cd  # noqa: E402
from klayout_pex.rcx25 import extraction_results as er  # noqa: E402
import klayout.db as kdb  # noqa: E402

STOCK_MERGE = er.merged_small_capacitances
STOCK_CLIP = cd.Area.clipped_to_cell


def merge_cases(rng: random.Random, n: int):
    for _ in range(n):
        nets = [f"n{i}" for i in range(rng.randint(2, 4))]
        nodes = {f"{net}.{k}": net for net in nets for k in range(rng.randint(1, 6))}
        names = sorted(nodes)
        caps = {}
        for _ in range(rng.randint(1, 40)):
            a, b = rng.choice(names), rng.choice(names)
            if a == b:
                continue
            # values around the floor, with ties, so that the choice of target matters
            v = rng.choice([0.0005, 0.001, 0.002, 0.0007, rng.uniform(0, 0.01)])
            caps[er.NetCoupleKey(a, b).normed()] = v
        if caps:
            yield caps, nodes


def clip_cases(rng: random.Random, n: int):
    for _ in range(n):
        region = kdb.Region()
        for _ in range(rng.randint(1, 3)):
            x, y = rng.randint(-5000, 5000), rng.randint(-5000, 5000)
            region.insert(kdb.Box(x, y, x + rng.randint(50, 4000), y + rng.randint(50, 4000)))
        region.merge()
        # holes and split parts, as plates with via cut-outs give: several contours each
        for _ in range(rng.randint(0, 6)):
            b = region.bbox()
            x = rng.randint(b.left, max(b.left, b.right - 60))
            y = rng.randint(b.bottom, max(b.bottom, b.top - 60))
            region -= kdb.Region(kdb.Box(x, y, x + rng.randint(20, 600), y + rng.randint(20, 600)))
        sites = [cd.NodeSite(rng.uniform(-20000, 20000), rng.uniform(-20000, 20000), f"s{i}")
                 for i in range(rng.randint(2, 40))]
        # sorted by x as kpex's candidate lists are, or not (the patch must not rely on it)
        if rng.random() < 0.7:
            sites.sort(key=lambda s: (s.x, s.y, s.node_name))
        yield region, sites


def main(seed: int, n: int) -> int:
    kpex_fast.check()
    fast_merge = kpex_fast._merged_small_capacitances(STOCK_MERGE, er.NetCoupleKey)
    fast_clip = kpex_fast._clipped_to_cell(STOCK_CLIP, cd.Area)
    rng = random.Random(seed)
    count = 0
    for caps, nodes in merge_cases(rng, n):
        a = STOCK_MERGE(dict(caps), nodes, er.MIN_NODE_CAPACITANCE)
        b = fast_merge(dict(caps), nodes, er.MIN_NODE_CAPACITANCE)
        if a != b:
            print(f"merged_small_capacitances DIFFERENT {caps}")
            return 1
        count += 1
    print(f"merged_small_capacitances same {count}")
    count = 0
    for region, sites in clip_cases(rng, n):
        origin = region.bbox().center()
        area = cd.Area.from_region(region, origin)
        for i in range(len(sites)):
            a = STOCK_CLIP(area, sites, i, origin).contours
            b = fast_clip(area, sites, i, origin).contours
            if a != b:
                print(f"Area.clipped_to_cell DIFFERENT site {i} of {len(sites)} "
                      f"{region.bbox()}")
                return 1
            count += 1
    print(f"Area.clipped_to_cell same {count}")
    # summarize: computed once, the same object every call
    calls = []

    class Results:
        def summarize(self):
            calls.append(1)
            return object()

    Results.summarize = kpex_fast._summarize_once(Results.summarize)
    r = Results()
    same = r.summarize() is r.summarize() and len(calls) == 1
    other = Results().summarize() is not r.summarize()
    print(f"ExtractionResults.summarize {'same' if same and other else 'DIFFERENT'} 1")
    return 0 if same and other else 1


if __name__ == "__main__":
    raise SystemExit(main(int(sys.argv[1]), int(sys.argv[2])))
