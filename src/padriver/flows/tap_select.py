"""Choose the output centre tap (Ltap trace, Ctap cmim) on the measured chain.

Why: the hand model's figure for the tap (fraction of 4-12 GHz where the drains' 2nd-harmonic
load sits in the thesis target region, matching.design_centre_tap) did not predict the
chain's large-signal result: the harmonic-termination bench measured its tap (0.5 nH,
0.78 pF) 1.0-1.3 dB below the tap tied straight to VDD at 2 GHz.  So the tap is chosen like
a load-pull optimum: a grid of (Ltap, Ctap) -- the hand model's pick among them -- each
through the chain power sweep (chain_large_signal, short settings) at tt and 2, 4, 6 GHz;
the figure maximised is the spec's: the lowest Psat over the band, then the lowest peak PAE,
among the candidates that are nowhere worse on the SOA rows than the hand-model tap at CI's
corners (tt, ss@125C, ff@-40C; checked in rank order until one is).
The pick is written into the design cache (reports/chain/design.json, centre_tap, marked
"chain power sweep ...") where chain.design() reads it; `chain_report --search` rewrites the
cache with the hand-model tap, so run this flow after a search.

    python -m padriver.flows.tap_select [--dry-run]

Results: reports/chain/tap_select.{json,csv}.  A candidate whose driven chain never reaches a
steady state is rejected and listed; any other failed run fails the flow.
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import json
import sys
import time

from ..benches import chain_large_signal as cls
from ..benches import fft
from ..gen import chain as ch
from ..gen import matching as mt
from ..sim.ngspice import REPO, default_workers
from ..spec.table import load_table

OUT = REPO / "reports" / "chain"
L_GRID = (0.15e-9, 0.3e-9, 0.5e-9)  # H: TM2 trace from a short strap to ~0.5 nH
C_GRID = (0.8e-12, 2e-12, 5e-12)  # F: cmim, 0.5-7.5k um^2
FREQS = (2e9, 4e9, 6e9)
CORNER = "tt"
SOA_CORNERS = cls.SHORT_CORNERS  # where the tap may cost no SOA margin: CI's corners


def candidates(d: ch.ChainDesign) -> dict[str, mt.CentreTap]:
    """The grid plus the hand model's own pick (design_centre_tap)."""
    c_drain, r_out = ch.tap_loads(d.tout)
    out = {"hand": mt.design_centre_tap(d.tout, c_drain, r_out)}
    for lt in L_GRID:
        for c in C_GRID:
            out[f"L{lt * 1e9:g}n_C{c * 1e12:g}p"] = mt.centre_tap(d.tout, c_drain, r_out, lt, c)
    return out


def soa_limits() -> dict[str, float]:
    """{row: max} of the SOA rows, from the specification table."""
    rows = {r.name: r.limit for r in load_table() if r.name.startswith("soa_") and r.kind == "max"}
    if not rows:
        raise RuntimeError("spec table has no soa_* rows")
    return rows


def soa_peaks(dv: ch.ChainDesign) -> dict[tuple[str, str], dict]:
    """{(corner, row): {value, where}} of the SOA rows in the chain power sweep at
    SOA_CORNERS, FREQS."""
    cs = cls.sweep_design(dv, SOA_CORNERS, FREQS, cls.SHORT)
    lim = soa_limits()
    return {(c, row): v for c, rows in cls.soa_peaks(cs).items() for row, v in rows.items()
            if row in lim}


def soa_worse(peaks: dict, ref: dict) -> list[str]:
    """Where `peaks` breaks an SOA row that `ref` (the hand-model tap) meets, or breaks one
    by more than ref does (10 mV resolution): a tap may not cost reliability."""
    lim = soa_limits()
    out = []
    for k, v in peaks.items():
        allowed = max(lim[k[1]], ref.get(k, {"value": 0.0})["value"] + 0.01)
        if v["value"] > allowed:
            out.append(f"{k[1]} {k[0]} {v['value']:.3f} V > {allowed:.3f} V ({v['where']})")
    return out


def run(dry_run: bool = False) -> dict:
    t0 = time.time()
    d = ch.design()
    cands = candidates(d)
    recs, rejected = [], []
    for i, (name, tap) in enumerate(cands.items()):
        print(f"tap {i + 1}/{len(cands)}: {name} (Ltap {tap.l_tap * 1e9:.3g} nH, Ctap "
              f"{tap.c_tap * 1e12:.3g} pF)", flush=True)
        dv = dataclasses.replace(d, tap=tap)
        rec = {"name": name, "l_tap_nH": tap.l_tap * 1e9, "c_tap_pF": tap.c_tap * 1e12,
               "fraction_in_target": tap.fraction_in_target}
        try:
            cs = cls.sweep_design(dv, [CORNER], FREQS, cls.SHORT)
        except fft.NotSettledError as e:
            # a tap under which the driven chain never reaches a steady state is no candidate
            # (recorded, not dropped); every other failure stops the flow
            print(f"  rejected: {e}", flush=True)
            rejected.append({**rec, "rejected": str(e)})
            continue
        figs = [cls.figures(c) for c in cs]
        recs.append({**rec, "psat_min_dbm": min(f["psat_dbm"] for f in figs),
                     "pae_min_pct": min(f["pae_peak_pct"] for f in figs),
                     **{f"psat_{f['f_ghz']:g}GHz_dbm": f["psat_dbm"] for f in figs},
                     **{f"pae_{f['f_ghz']:g}GHz_pct": f["pae_peak_pct"] for f in figs}})
    if not recs or recs[0]["name"] != "hand":
        raise RuntimeError("tap_select: the hand-model tap itself did not settle; no reference")
    # Psat to 0.1 dB (the short sweep's 3 dB drive grid resolves no finer), then PAE
    ranked = sorted(recs, key=lambda r: (round(r["psat_min_dbm"], 1), r["pae_min_pct"]),
                    reverse=True)
    # the best one that is nowhere worse on the SOA rows than the hand-model tap, at every
    # CI corner (a tap changes the drive at which the chain saturates, and with it the peak
    # device voltages)
    for r in recs:
        r["soa"] = "not checked"
    ref = soa_peaks(dataclasses.replace(d, tap=cands["hand"]))
    lim = soa_limits()
    recs[0]["soa_reference_breaks"] = "; ".join(
        f"{k[1]} {k[0]} {v['value']:.3f} V ({v['where']})" for k, v in ref.items()
        if v["value"] > lim[k[1]]) or "none"
    best = None
    for r in ranked:
        bad = soa_worse(soa_peaks(dataclasses.replace(d, tap=cands[r["name"]])), ref)
        r["soa"] = "; ".join(bad) if bad else "not worse than the hand-model tap"
        print(f"  {r['name']}: SOA at {', '.join(SOA_CORNERS)}: {r['soa']}", flush=True)
        if not bad:
            best = r
            break
    assert best is not None  # the hand-model tap itself is never worse than itself
    why = (f"{ch.TAP_MEASURED} (flows/tap_select.py): highest lowest Psat over "
           f"{', '.join(f'{f / 1e9:g}' for f in FREQS)} GHz at {CORNER}, nowhere worse on the SOA rows than the hand-model tap at "
           f"{', '.join(SOA_CORNERS)}, "
           f"{best['psat_min_dbm']:.2f} dBm (hand-model tap {recs[0]['psat_min_dbm']:.2f} dBm)")
    tap = dataclasses.replace(cands[best["name"]], selected_by=why)
    summary = {"corner": CORNER, "freqs_ghz": [f / 1e9 for f in FREQS], "candidates": recs,
               "rejected": rejected,
               "chosen": best["name"], "selected_by": why, "seconds": round(time.time() - t0, 1),
               "workers": default_workers()}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "tap_select.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    with open(OUT / "tap_select.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(dict.fromkeys(k for r in recs for k in r)))
        w.writeheader()
        w.writerows(recs)
    if not dry_run:
        ch.write_design(ch.design_cache(), dataclasses.replace(d, tap=tap))
        ch.design.cache_clear()
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dry-run", action="store_true", help="measure, but leave the cache as is")
    a = ap.parse_args(argv)
    s = run(a.dry_run)
    for r in s["candidates"]:
        print(f"{r['name']:14s} Psat min {r['psat_min_dbm']:6.2f} dBm  PAE min "
              f"{r['pae_min_pct']:5.2f} %  (target-region fraction {r['fraction_in_target']:.2f})"
              f"  SOA: {r['soa']}")
    for r in s["rejected"]:
        print(f"{r['name']:14s} rejected: {r['rejected']}")
    print(f"chosen: {s['chosen']} -- {s['selected_by']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
