"""With and without the 2nd-harmonic termination: Psat and PAE of the chain over the band.

Two netlists of the same chain, swept by the chain power-sweep bench (chain_large_signal:
same source, load, settling and steady-state checks, same drive range IP1dB - 20 dB ..
IP1dB + 10 dB):

* designed:  the output centre tap through the trace Ltap (+ Rtap) to vdd, Ctap to vss
             (gen/matching.design_centre_tap);
* straight:  the centre tap tied straight to vdd, no Ltap/Ctap (chain.without_termination):
             the conventional connection, where the common-mode 2nd-harmonic load per drain
             is the drain C against L_PH (1 - k12).

Reported per (corner, f): Psat and peak PAE of both, and the improvement
dPsat = Psat(designed) - Psat(straight), dPAE in points.  The thesis's figures for its
termination (1.9 dB Psat, 7.5 points PAE) stand beside them for comparison only: a
different process, stage and band, never a pass mark -- this bench has no spec row.

    python -m padriver.benches.harmonic_termination [--long] [--out reports/harmonic_termination]

Short form (CI): tt, ss@125C, ff@-40C at 2, 4, 6 GHz (4 GHz puts 2f at 8 GHz, in the
middle of the termination's 4-12 GHz band); long form (`make harmonic`): tt, ff, ss at
2-6 GHz every 0.5 GHz.  A simulation that fails or does not settle fails the bench.  Runs
are kept per netlist under build/chain_ls/sim and read back when the deck is unchanged (the
designed chain's decks are those of the power-sweep bench).
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import json
import sys
import time
from pathlib import Path

from ..gen import chain as ch
from ..sim.ngspice import REPO, default_workers, usable_cores
from . import chain_large_signal as cls
from .plots import save_png

OUT = REPO / "reports" / "harmonic_termination"
SHORT_CORNERS = ("tt", "ss@125C", "ff@-40C")
SHORT_FREQS = (2e9, 4e9, 6e9)
LONG_CORNERS = ("tt", "ff", "ss")
LONG_FREQS = cls.LONG_FREQS  # the spec rows' grid, as the chain power sweep
# thesis (chapter 4), its measured improvement from the centre-tap termination: comparison only
THESIS_DPSAT_DB = 1.9
THESIS_DPAE_PTS = 7.5
VARIANTS = ("designed", "straight")


def run(short: bool, out: Path = OUT) -> dict:
    t0 = time.time()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    s = cls.SHORT if short else cls.LONG
    corners = SHORT_CORNERS if short else LONG_CORNERS
    freqs = SHORT_FREQS if short else LONG_FREQS
    d = ch.design()
    designs = {"designed": d, "straight": ch.without_termination(d)}
    figs: dict[str, list[dict]] = {}
    for v, dv in designs.items():
        print(f"harmonic termination: {v} centre tap", flush=True)
        curves = cls.sweep_design(dv, corners, freqs, s)
        figs[v] = [cls.figures(c) for c in curves]
    rows = []
    for a, b in zip(figs["designed"], figs["straight"]):
        assert (a["corner"], a["f_ghz"]) == (b["corner"], b["f_ghz"])
        rows.append({"corner": a["corner"], "f_ghz": a["f_ghz"],
                     "psat_designed_dbm": a["psat_dbm"], "psat_straight_dbm": b["psat_dbm"],
                     "dpsat_db": a["psat_dbm"] - b["psat_dbm"],
                     "pae_designed_pct": a["pae_peak_pct"], "pae_straight_pct": b["pae_peak_pct"],
                     "dpae_pts": a["pae_peak_pct"] - b["pae_peak_pct"],
                     "op1db_designed_dbm": a["op1db_dbm"], "op1db_straight_dbm": b["op1db_dbm"],
                     "g0_designed_db": a["g0_db"], "g0_straight_db": b["g0_db"]})
    with open(out / "harmonic_termination.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    summary = {"short": short, "corners": list(corners), "freqs_ghz": [f / 1e9 for f in freqs],
               "settings": dataclasses.asdict(s), "centre_tap": d.summary()["centre_tap"],
               "thesis_for_comparison": {"dpsat_db": THESIS_DPSAT_DB, "dpae_pts": THESIS_DPAE_PTS},
               "rows": rows, "figures": figs, "seconds": round(time.time() - t0, 1),
               "cores": usable_cores(), "workers": default_workers()}
    (out / "harmonic_termination.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    plot(rows, out / "harmonic_termination.png", short)
    _readme(out, summary)
    return summary


def plot(rows: list[dict], path: Path, short: bool) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(r["corner"] for r in rows))
    cols = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    fig, axs = plt.subplots(2, 2, figsize=(9, 6.5), sharex=True)
    for i, c in enumerate(corners):
        rc = [r for r in rows if r["corner"] == c]
        f = [r["f_ghz"] for r in rc]
        col = cols[i % len(cols)]
        axs[0][0].plot(f, [r["psat_designed_dbm"] for r in rc], "o-", color=col, label=f"{c} Ltap/Ctap")
        axs[0][0].plot(f, [r["psat_straight_dbm"] for r in rc], "s--", color=col, label=f"{c} tap to vdd")
        axs[1][0].plot(f, [r["pae_designed_pct"] for r in rc], "o-", color=col)
        axs[1][0].plot(f, [r["pae_straight_pct"] for r in rc], "s--", color=col)
        axs[0][1].plot(f, [r["dpsat_db"] for r in rc], "o-", color=col, label=c)
        axs[1][1].plot(f, [r["dpae_pts"] for r in rc], "o-", color=col, label=c)
    axs[0][1].axhline(THESIS_DPSAT_DB, color="grey", ls=":", label="thesis (comparison only)")
    axs[1][1].axhline(THESIS_DPAE_PTS, color="grey", ls=":", label="thesis (comparison only)")
    axs[0][0].set_ylabel("Psat (dBm)")
    axs[1][0].set_ylabel("peak PAE (%)")
    axs[0][1].set_ylabel("Psat improvement (dB)")
    axs[1][1].set_ylabel("PAE improvement (points)")
    for ax in axs.flat:
        ax.grid(True, alpha=0.3)
    for ax in axs[1]:
        ax.set_xlabel("f (GHz)")
    axs[0][0].legend(fontsize=6)
    axs[0][1].legend(fontsize=6)
    fig.suptitle("pa_chain: 2nd-harmonic termination at the output centre tap against the tap "
                 f"tied straight to vdd ({'short' if short else 'long'} form)", fontsize=9)
    fig.tight_layout()
    return save_png(fig, path, dpi=72)


def _readme(out: Path, s: dict):
    ct = s["centre_tap"]
    L = ["# Second-harmonic termination: with and without", "",
         f"Generated by `python -m padriver.benches.harmonic_termination{'' if s['short'] else ' --long'}`"
         f" ({'short' if s['short'] else 'long'} form: {', '.join(s['corners'])}; "
         f"{', '.join(f'{f:g}' for f in s['freqs_ghz'])} GHz) in {s['seconds']:.0f} s with "
         f"{s['workers']} workers on {s['cores']} cores.", "",
         f"Designed tap: Ltap {ct['l_tap_nH']:.3g} nH (Rtap {ct['r_tap_ohm']:.3g} ohm) to vdd, "
         f"Ctap {ct['c_tap_pF']:.3g} pF to vss.  Reference: tap tied straight to vdd, no Ctap.  "
         "Both through the chain power sweep (module docstrings of "
         "`src/padriver/benches/harmonic_termination.py` and `chain_large_signal.py`).", "",
         f"The thesis's improvement ({THESIS_DPSAT_DB} dB Psat, {THESIS_DPAE_PTS} points PAE) is "
         "shown for comparison only; it is no pass mark.", "",
         "| corner | f (GHz) | Psat designed (dBm) | Psat straight (dBm) | dPsat (dB) | "
         "PAE designed (%) | PAE straight (%) | dPAE (points) |", "|---|---|---|---|---|---|---|---|"]
    for r in s["rows"]:
        L.append(f"| {r['corner']} | {r['f_ghz']:g} | {r['psat_designed_dbm']:.2f} | "
                 f"{r['psat_straight_dbm']:.2f} | {r['dpsat_db']:+.2f} | {r['pae_designed_pct']:.2f} | "
                 f"{r['pae_straight_pct']:.2f} | {r['dpae_pts']:+.2f} |")
    L += ["", "Data: `harmonic_termination.csv`, `harmonic_termination.json`.", "",
          "![with and without](harmonic_termination.png)", ""]
    (out / "README.md").write_text("\n".join(L))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="tt/ff/ss, 2-6 GHz every 0.5 GHz")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    s = run(not a.long, a.out)
    for r in s["rows"]:
        print(f"{r['corner']:8s} {r['f_ghz']:4.1f} GHz  Psat {r['psat_designed_dbm']:6.2f} vs "
              f"{r['psat_straight_dbm']:6.2f} dBm ({r['dpsat_db']:+.2f} dB)  PAE "
              f"{r['pae_designed_pct']:5.2f} vs {r['pae_straight_pct']:5.2f} % ({r['dpae_pts']:+.2f})")
    print(f"{s['seconds']:.0f} s; thesis for comparison only: +{THESIS_DPSAT_DB} dB, "
          f"+{THESIS_DPAE_PTS} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
