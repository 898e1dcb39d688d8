"""What winding Q the chain needs: the open gain, Psat and PAE rows against the windings' loss.

The three transformers carry the conservative loss model of docs/transformer-parasitics.md
(one-face skin bound and a 0.8 derating: Q 6-11 at 4 GHz, against the 10-15 published for
TopMetal2 windings).  This study keeps the signed-off design exactly as it is (networks,
cmims, winding capacitances, stages, bias, centre tap) and divides only the series loss of
every winding (RTP, RTS) by a factor s, i.e. multiplies each winding's Q by s; s = 1 is the
design itself.  It answers one question for the EM-verified layout: how much better than the
model the windings must be before the open rows close with these networks.  The networks are
not re-synthesised for the lower loss, so the figures are a lower bound on what the higher Q
gives.  Nothing here changes the design or the parasitic model.

    python -m padriver.flows.q_sensitivity [--scales 1 1.25 1.5 2] [--no-large-signal]

Results: reports/chain/q_sensitivity.{json,csv,png}.  Small signal (chain S21, S11) at the
spec corners; large signal (Psat, PAE, Psat - OP1dB, the CI short power sweep at 2/4/6 GHz)
at tt and ss@125C.
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import json
import sys
import time

from ..benches import chain_benches as cb
from ..benches import chain_large_signal as cls
from ..benches import sparams as sp
from ..benches.plots import save_png
from ..gen import chain as ch
from ..sim.ngspice import BUILD, REPO
from ..spec.table import load_table

OUT = REPO / "reports" / "chain"
SCALES = (1.0, 1.25, 1.5, 2.0)
SP_CORNERS = cb.SPEC_CORNERS
LS_CORNERS = ("tt", "ss@125C")
ROOT = BUILD / "q_sensitivity"


def scaled(d: ch.ChainDesign, s: float) -> ch.ChainDesign:
    """The same chain with every winding's series loss divided by s (Q times s): RTP, RTS
    and their skin-effect ladders (each ladder's impedance / s at every frequency, so its
    internal inductance too; the winding inductors still give LTP at 4 GHz)."""
    if not s > 0:
        raise ValueError(f"Q scale must be positive, got {s}")

    def net(n):
        p = n.par
        return dataclasses.replace(n, par={**p, "rtp": p["rtp"] / s, "rts": p["rts"] / s,
                                           "ladder_p": p["ladder_p"].scaled(s),
                                           "ladder_s": p["ladder_s"].scaled(s)})
    return dataclasses.replace(d, tin=net(d.tin), tis=net(d.tis), tout=net(d.tout))


def limits() -> dict[str, float]:
    """{row: limit} of the rows the study plots, from the specification table."""
    rows = {r.name: r for r in load_table()}
    return {k: rows[k].limit for k in ("gain_ss", "psat", "pae_peak")}


def small_signal(d: ch.ChainDesign, s: float) -> list[dict]:
    nets = cb.measure_chain(ch.chain_netlist(d), SP_CORNERS, ROOT / f"sp_q{s:g}", reuse=True,
                            progress=f"S-params, Q x {s:g}")
    out = []
    for c, n in nets.items():
        w = sp.analyse(n)["worst"]
        g, fg = w["gain_ss_db"]
        out.append({"q_scale": s, "corner": c, "gain_ss_db": g, "gain_ss_f_ghz": fg / 1e9,
                    "s11_db": w["s11_db"][0]})
    return out


def large_signal(d: ch.ChainDesign, s: float) -> list[dict]:
    curves = cls.sweep_design(d, LS_CORNERS, cls.SHORT_FREQS, cls.SHORT)
    out = []
    for c in LS_CORNERS:
        figs = [cls.figures(k) for k in curves if k.corner == c]
        out.append({"q_scale": s, "corner": c,
                    "psat_dbm": min(f["psat_dbm"] for f in figs),
                    "pae_peak_pct": min(f["pae_peak_pct"] for f in figs),
                    "psat_minus_op1db_db": max(f["psat_minus_op1db_db"] for f in figs),
                    "per_f": [{k: f[k] for k in ("f_ghz", "psat_dbm", "pae_peak_pct",
                                                 "psat_minus_op1db_db")} for f in figs]})
    return out


def _plot(ss: list[dict], ls: list[dict], lim: dict, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = 3 if ls else 1  # without the large-signal part: the gain panel alone
    fig, ax = plt.subplots(1, n, figsize=(4.7 * n, 4.2), squeeze=False)
    ax = ax[0]
    for c in SP_CORNERS:
        r = [x for x in ss if x["corner"] == c]
        ax[0].plot([x["q_scale"] for x in r], [x["gain_ss_db"] for x in r], "o-", label=c)
    ax[0].axhline(lim["gain_ss"], color="k", ls="--", lw=1, label="gain_ss limit")
    ax[0].set(xlabel="winding Q / model Q", ylabel="lowest |S21| 2-6 GHz (dB)",
              title="small-signal gain")
    for c in LS_CORNERS if ls else ():
        r = [x for x in ls if x["corner"] == c]
        q = [x["q_scale"] for x in r]
        ax[1].plot(q, [x["psat_dbm"] for x in r], "o-", label=c)
        ax[2].plot(q, [x["pae_peak_pct"] for x in r], "o-", label=c)
    if ls:
        ax[1].axhline(lim["psat"], color="k", ls="--", lw=1, label="psat limit")
        ax[2].axhline(lim["pae_peak"], color="k", ls="--", lw=1, label="pae_peak limit")
        ax[1].set(xlabel="winding Q / model Q", ylabel="lowest Psat 2/4/6 GHz (dBm)",
                  title="Psat (CI short sweep)")
        ax[2].set(xlabel="winding Q / model Q", ylabel="lowest peak PAE 2/4/6 GHz (%)",
                  title="PAE (CI short sweep)")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.suptitle("Chain against winding Q (networks as designed, series loss / s)")
    fig.tight_layout()
    save_png(fig, path)


def run(scales=SCALES, large: bool = True) -> dict:
    t0 = time.time()
    d = ch.design()
    lim = limits()
    ss, ls = [], []
    for i, s in enumerate(scales):
        print(f"Q x {s:g} ({i + 1}/{len(scales)})", flush=True)
        dv = scaled(d, s)
        ss += small_signal(dv, s)
        if large:
            ls += large_signal(dv, s)
    q4 = {n.name: {"q_p_4G": n.q4[0], "q_s_4G": n.q4[1]} for n in (d.tin, d.tis, d.tout)}
    summary = {"about": __doc__.split("\n\n")[1].replace("\n", " "),
               "model_q_4GHz": q4, "limits": lim, "scales": list(scales),
               "small_signal": ss,
               "large_signal": ls, "seconds": round(time.time() - t0, 1)}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "q_sensitivity.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    with open(OUT / "q_sensitivity.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["q_scale", "corner", "gain_ss_db", "s11_db", "psat_dbm", "pae_peak_pct",
                    "psat_minus_op1db_db"])
        for r in ss:
            l = next((x for x in ls if x["q_scale"] == r["q_scale"]
                      and x["corner"] == r["corner"]), {})
            w.writerow([r["q_scale"], r["corner"], f"{r['gain_ss_db']:.3f}", f"{r['s11_db']:.3f}",
                        *(f"{l[k]:.3f}" if k in l else "" for k in
                          ("psat_dbm", "pae_peak_pct", "psat_minus_op1db_db"))])
    _plot(ss, ls, lim, OUT / "q_sensitivity.png")
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--scales", type=float, nargs="+", default=list(SCALES))
    ap.add_argument("--no-large-signal", action="store_true")
    a = ap.parse_args(argv)
    s = run(a.scales, not a.no_large_signal)
    for r in s["small_signal"]:
        print(f"Q x {r['q_scale']:<5g} {r['corner']:8s} gain_ss {r['gain_ss_db']:6.2f} dB "
              f"(at {r['gain_ss_f_ghz']:.1f} GHz)  s11 {r['s11_db']:6.2f} dB")
    for r in s["large_signal"]:
        print(f"Q x {r['q_scale']:<5g} {r['corner']:8s} psat {r['psat_dbm']:6.2f} dBm  pae "
              f"{r['pae_peak_pct']:5.2f} %  psat-op1db {r['psat_minus_op1db_db']:5.2f} dB")
    print(f"{s['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
