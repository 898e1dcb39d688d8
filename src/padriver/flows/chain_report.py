"""Chain report: DC and S-parameter/stability benches of pa_chain -> reports/chain/.

    python -m padriver.flows.chain_report [--short] [--search] [--no-large-signal] [--out reports/chain]

--short (CI): tt and the extreme corners (ss, ss@125C, ff@-40C); long: every spec corner,
and the DC bench also at tt/ff/ss x -40/27/125 C.  Writes the result files (spec rows), the
checker table (rows of the benches run), plots, the design summary and README.md with the
measured run time and core count.  Exit status 1 when a checked row fails.
"""
from __future__ import annotations

import argparse
import csv
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from ..benches import chain_benches as cb
from ..benches import sparams as sp
from ..gen import chain as ch
from ..sim.ngspice import BUILD, REPO, default_workers, usable_cores
from ..spec.check import evaluate

OUT = REPO / "reports" / "chain"
BENCHES = ["sparams", "dc"]


def run(short: bool, out: Path = OUT, large_signal: bool = True, search: bool = False) -> dict:
    """large_signal=False leaves the chain power sweep out (its rows then show MISSING).
    search=True re-runs the network search and rewrites the cached design
    (reports/chain/design.json) before the benches."""
    t0 = time.time()
    out.mkdir(parents=True, exist_ok=True)
    d = ch.design(search=search)
    if search:
        ch.write_design(ch.design_cache(), d)
    ch.write_design(out / "design.json", d)
    net, core = ch.chain_netlist(d), ch.core_netlist(d)
    corners = cb.SHORT_CORNERS if short else cb.SPEC_CORNERS
    dc_corners = list(corners) + ([] if short else list(cb.DC_EXTRA))
    dc = cb.run_dc(net, dc_corners)
    with open(out / "dc.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(dc[0]))
        w.writeheader()
        w.writerows(dc)
    cb.write(out / "results_dc.json", "dc", cb.dc_results(dc))
    chain_nets, core_nets = cb.run_sparams(net, core, corners)
    chain_an = sp.write_report("chain", out, chain_nets, spec_rows=False)
    core_an = sp.write_report("core", out, core_nets, differential=True, spec_rows=False)
    # Touchstone files are simulator output: kept under build/, not in the report
    ts_dir = BUILD / "chain" / "touchstone"
    ts_dir.mkdir(parents=True, exist_ok=True)
    for f in list(out.glob("*.s2p")) + list(out.glob("*.s4p")):
        f.replace(ts_dir / f.name)
    gam = cb.gamma_opt(cb.run_outnet(ch.outnet_netlist(d), corners))
    _gamma_csv_plot(out, gam)
    cb.write(out / "results_sparams.json", "sparams:chain",
             cb.sparam_results(chain_an, core_an) + cb.gamma_results(gam))
    files = [str(out / "results_dc.json"), str(out / "results_sparams.json")]
    large = _large_signal(short, out) if large_signal else {
        "files": [], "benches": LARGE_SIGNAL_BENCHES,
        "note": "not run here (large_signal=False): its rows are MISSING"}
    files += large["files"]
    # the im3 row is measured by the two-tone bench (make two-tone, which `make` runs first);
    # its long-form results are held here too so that the report shows the whole table
    if not short and TWO_TONE_RESULTS.is_file():
        files.append(str(TWO_TONE_RESULTS))
    recs = _checks(files, large["benches"], corners)
    elapsed = time.time() - t0
    summary = {"short": short, "corners": list(corners), "seconds": elapsed,
               "cores": usable_cores(), "workers": default_workers(), "checks": recs,
               "dc": dc, "large_signal": large["note"],
               "gain_ss_max_db": {c: a["worst"]["gain_ss_max_db"][0] for c, a in chain_an.items()},
               "s22_max_db": {c: a["worst"]["s22_db"][0] for c, a in chain_an.items()}}
    (out / "summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    _readme(out, d, summary)
    return summary


LARGE_SIGNAL_BENCHES = ["pin_sweep", "two_tone"]
TWO_TONE_RESULTS = REPO / "reports" / "two_tone" / "chain_results.json"


def _checks(files: list[str], large_benches: list[str], corners) -> list[dict]:
    recs = evaluate(files, benches=BENCHES + large_benches)
    return [r for r in recs if r["corner"] in corners]


def recheck(out: Path = OUT) -> dict:
    """The table again from the result files a long run left in `out` plus the current
    two-tone results (make two-tone), without simulating: for a two-tone run that finished
    after the chain report.  Rewrites summary.json and README.md."""
    summary = json.loads((out / "summary.json").read_text())
    if summary["short"]:
        raise ValueError(f"{out}: recheck is for the long form")
    files = [str(out / f"results_{b}.json") for b in ("dc", "sparams", "pin_sweep")]
    if not TWO_TONE_RESULTS.is_file():
        raise FileNotFoundError(f"{TWO_TONE_RESULTS}: run make two-tone first")
    summary["checks"] = _checks(files + [str(TWO_TONE_RESULTS)], LARGE_SIGNAL_BENCHES,
                                summary["corners"])
    (out / "summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    _readme(out, ch.design(), summary)
    return summary


def _large_signal(short: bool, out: Path) -> dict:
    """Rows of the chain power sweep (padriver.benches.chain_large_signal.run), if that
    module exists.  Without it the rows of its benches stay in the check as MISSING."""
    try:
        from ..benches import chain_large_signal as ls
    except ModuleNotFoundError as e:
        if e.name != "padriver.benches.chain_large_signal":
            raise
        return {"files": [], "benches": LARGE_SIGNAL_BENCHES,
                "note": "padriver.benches.chain_large_signal is missing: its rows are MISSING"}
    from ..spec.table import load_table
    rows = ls.run(short=short, out=out)
    table = {r.name: r for r in load_table()}
    by_bench: dict[str, list] = {}
    for r in rows:  # one result file per bench that measures the row
        b = next((b for b in LARGE_SIGNAL_BENCHES if b in table[r["row"]].benches), None)
        if b is None:
            raise ValueError(f"chain_large_signal row {r['row']} is not a row of "
                             f"{LARGE_SIGNAL_BENCHES}")
        by_bench.setdefault(b, []).append(r)
    paths = [str(cb.write(out / f"results_{b}.json", f"{b}:chain", rs))
             for b, rs in by_bench.items()]
    return {"files": paths, "benches": LARGE_SIGNAL_BENCHES,
            "note": f"{len(rows)} rows from padriver.benches.chain_large_signal"}


def _gamma_csv_plot(out: Path, gam: dict):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(out / "gamma_opt_out.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "f_hz", "z_re", "z_im", "zopt_re", "zopt_im", "gamma_db"])
        for c, (f, zd, zo, g) in gam.items():
            for i in range(len(f)):
                w.writerow([c, f"{f[i]:.6g}", f"{zd[i].real:.4g}", f"{zd[i].imag:.4g}",
                            f"{zo[i].real:.4g}", f"{zo[i].imag:.4g}",
                            f"{20 * np.log10(g[i]):.4g}"])
    fig, ax = plt.subplots(figsize=(6.5, 4))
    for i, (c, (f, zd, zo, g)) in enumerate(gam.items()):
        ax.plot(f / 1e9, 20 * np.log10(g), color=f"C{i}", marker="o", label=c)
    ax.axhline(-10, color="k", lw=0.8, ls="--", label="limit")
    ax.set_xlabel("f [GHz]")
    ax.set_ylabel("|Gamma| vs Zopt [dB]")
    ax.set_title("output network: drain load against load-pull Zopt")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "gamma_opt_out.png", dpi=90)
    plt.close(fig)


def _fmt(v, nd=3):
    return "-" if v is None else f"{v:.{nd}g}"


def _geo(g: dict) -> str:
    return (f"{g['turns_p']:g}:{g['turns_s']:g} turns, OD {g['d_out_um']:.0f} um, "
            f"w {g['width_um']:.0f} um, s {g['spacing_um']:.0f} um, "
            f"primary {g['metal_p']} / secondary {g['metal_s']}")


def _readme(out: Path, d, s: dict):
    ds = d.summary()
    L = ["# Transistor-level chain (pa_chain)", "",
         f"Generated by `python -m padriver.flows.chain_report{' --short' if s['short'] else ''}`"
         f" in {s['seconds']:.0f} s on {s['cores']} cores ({s['workers']} workers). "
         "Design notes: [docs/chain.md](../../docs/chain.md). Load-pull contours of the "
         "stages: [reports/loadpull](../loadpull/).", "",
         "## Specification rows measured here", "",
         "| row | corner | requested | limit | measured | margin | status | where |",
         "|---|---|---|---|---|---|---|---|"]
    for r in s["checks"]:
        L.append(f"| {r['row']} | {r['corner']} | {r['requested'] or '-'} | {r['limit']} | "
                 f"{_fmt(r['measured'], 4)} | {_fmt(r['margin'])} | {r['status']} | "
                 f"{r.get('where', '')} |")
    L += ["", f"Large-signal rows: {s['large_signal']}.", "",
          "Information (no spec row): highest in-band |S21| " + ", ".join(
              f"{c} {v:.1f} dB" for c, v in s["gain_ss_max_db"].items()) +
          "; highest in-band |S22| " + ", ".join(
              f"{c} {v:.1f} dB" for c, v in s["s22_max_db"].items()) + ".", "",
          "## Networks", "",
          "| network | LTP (nH) | k | n | RTP / RTS (ohm) | CTP / CTS / CPS (fF) | Q_p / Q_s at 4 GHz "
          "| SRF p / s (GHz) | geometry | Cx src / load (fF), C series (pF) | figure |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, n in ds["networks"].items():
        fig = ", ".join(f"{k}={_fmt(v) if isinstance(v, float) else v}" for k, v in n.items()
                        if k in ("max_gamma_dB", "insertion_loss_max_dB", "winding_loss_max_dB",
                          "transimpedance_min_ohm",
                                 "transimpedance_max_ohm", "ripple_dB"))
        L.append(f"| {name} | {n['ltp_nH']:.2f} | {n['k']:.2f} | {n['n']:.2f} | "
                 f"{n['rtp_ohm']:.1f} / {n['rts_ohm']:.1f} | {n['ctp_fF']:.0f} / {n['cts_fF']:.0f} / "
                 f"{n['cps_fF']:.0f} | {n['q_p_4G']:.1f} / {n['q_s_4G']:.1f} | "
                 f"{n['srf_p_GHz']:.1f} / {n['srf_s_GHz']:.1f} | {_geo(n['geometry'])} | "
                 f"{n['cx_src_fF']:.0f} / {n['cx_load_fF']:.0f}, {n['c_series_pF']:.1f} | {fig} |")
    t = ds["centre_tap"]
    L += ["", f"Output centre tap: Ltap = {t['l_tap_nH']:.2f} nH (Rtap {t['r_tap_ohm']:.2f} ohm), "
          f"Ctap = {t['c_tap_pF']:.2f} pF; {100 * t['fraction_4_12GHz_in_target']:.0f} % of 4-12 GHz "
          "in the thesis 2nd-harmonic target region.", "",
          "## Quiescent operating point", "",
          "| corner | IDD (mA) | Iq out (mA) | Iq drv (mA) | bias (mA) | vg_out (V) | vg_drv (V) |",
          "|---|---|---|---|---|---|---|"]
    for r in s["dc"]:
        L.append(f"| {r['corner']} | {r['idd_ma']:.2f} | {r['iq_out_ma']:.2f} | {r['iq_drv_ma']:.2f} | "
                 f"{r['i_bias_ma']:.2f} | {r['vg_out']:.3f} | {r['vg_drv']:.3f} |")
    L += ["", "## Plots", "", "![gamma_opt_out](gamma_opt_out.png)",
          "![chain S-parameters](chain_sparams.png)",
          "![chain stability](chain_stability.png)", "![core stability](core_stability.png)", ""]
    (out / "README.md").write_text("\n".join(L))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--short", action="store_true", help="tt + the two extreme corners")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--search", action="store_true",
                    help="re-run the network search and rewrite reports/chain/design.json")
    ap.add_argument("--no-large-signal", action="store_true",
                    help="leave the chain power sweep out (its rows show MISSING)")
    ap.add_argument("--recheck", action="store_true",
                    help="no simulation: the table again from the long run's result files and "
                         "the current two-tone results")
    a = ap.parse_args(argv)
    s = recheck(a.out) if a.recheck else \
        run(a.short, a.out, large_signal=not a.no_large_signal, search=a.search)
    bad = [r for r in s["checks"] if r["status"] != "PASS"]
    for r in s["checks"]:
        print(f"{r['row']:16s} {r['corner']:8s} {r['limit']:>8s} {_fmt(r['measured'], 4):>9s} "
              f"{r['status']}")
    print(f"chain report: {len(s['checks']) - len(bad)} pass, {len(bad)} fail, "
          f"{s['seconds']:.0f} s on {s['cores']} cores")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
