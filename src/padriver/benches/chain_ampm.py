"""AM-AM and AM-PM of the whole chain against the output stage's class-AB bias, with and
without the pmos gate-capacitance compensation.

Variants (chain.with_output_bias; networks, driver and bias core unchanged): the output
stage's replica set for each quiescent current of the form (fractions of chain.IQ_OUT; the
replica turns the bias-core current into the matching gate bias), each with the designed
compensation pmos and with it removed (w_comp = 0), so that the compensation's effect on the
chain is measured, not assumed. Every variant goes through the chain power sweep
(chain_large_signal: 50 ohm source and load, coherent FFT of the settled transient, drive
IP1dB - 20 dB .. IP1dB + 10 dB); AM-PM = phase of the rfout fundamental against the source,
relative to the lowest drive; the figure held against the am_pm row's limit is max |AM-PM|
up to IP1dB (the row itself is measured on the designed chain by the power-sweep bench; this
bench is its sensitivity).

    python -m padriver.benches.chain_ampm [--long] [--out reports/ampm]

Short form (CI): 4 GHz, the designed current at tt, ss@125C and ff@-40C and 0.7 x it at tt,
both variants (the 2-core CI budget).  Long form (`make ampm`): 2, 4, 6 GHz at tt, ff, ss, 0.5 / 0.7 / 1.0 / 1.4 x, both.
Results: chain_ampm.{json,csv,png} in the output folder.  Runs are kept per netlist under
build/chain_ls/sim and read back when the deck is unchanged (the designed chain's decks are
those of the power-sweep bench).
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
from ..spec.table import load_table
from . import chain_large_signal as cls
from .plots import save_png

OUT = REPO / "reports" / "ampm"
# output-stage quiescent currents as fractions of the designed one (chain.IQ_OUT): the
# designed point is always among them, deeper class AB below it, towards class A above
# off_corners: where the currents other than the designed one run (CI's 2-core budget: the
# designed current, with and without the pmos, at every corner; the others at tt)
SHORT = dict(corners=("tt", "ss@125C", "ff@-40C"), freqs=(4e9,), iq_rel=(0.7, 1.0),
             off_corners=("tt",))
LONG = dict(corners=("tt", "ff", "ss"), freqs=(2e9, 4e9, 6e9), iq_rel=(0.5, 0.7, 1.0, 1.4),
            off_corners=("tt", "ff", "ss"))


def ampm_limit() -> float:
    """The am_pm row's limit, read from the specification table (never a copy)."""
    row = next((r for r in load_table() if r.name == "am_pm"), None)
    if row is None or row.kind != "max":
        raise RuntimeError("spec table has no am_pm row with a max limit")
    return float(row.limit)


def variants(d: ch.ChainDesign, iqs) -> dict[tuple[str, float], ch.ChainDesign]:
    out = {}
    for iq in iqs:
        out[("comp", iq)] = ch.with_output_bias(d, iq_out=iq)
        out[("no comp", iq)] = ch.with_output_bias(d, iq_out=iq, w_comp=0.0)
    return out


def run(short: bool, out: Path = OUT) -> dict:
    t0 = time.time()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    form = SHORT if short else LONG
    s = cls.SHORT if short else cls.LONG
    d = ch.design()
    limit = ampm_limit()
    recs, curves = [], {}
    iqs = [r * ch.IQ_OUT for r in form["iq_rel"]]
    vs = variants(d, iqs)
    for i, ((vname, iq), dv) in enumerate(vs.items()):
        print(f"chain AM-PM: variant {i + 1}/{len(vs)}: {vname}, output stage {iq * 1e3:g} mA",
              flush=True)
        corners = form["corners"] if abs(iq / ch.IQ_OUT - 1) < 1e-9 else form["off_corners"]
        cs = cls.sweep_design(dv, corners, form["freqs"], s)
        for c in cs:
            fg = cls.figures(c)
            fg.update({"variant": vname, "iq_out_ma": iq * 1e3, "w_comp_um": dv.out.w_comp * 1e6,
                       "ampm_limit_deg": limit})
            recs.append(fg)
            curves[(vname, iq, c.corner, c.f)] = c
    _csv(curves, out / "chain_ampm.csv")
    plot(curves, out / "chain_ampm.png", short)
    summary = {"short": short, "corners": list(form["corners"]),
               "freqs_ghz": [f / 1e9 for f in form["freqs"]],
               "iqs_ma": [i * 1e3 for i in iqs], "settings": dataclasses.asdict(s),
               "figures": recs, "seconds": round(time.time() - t0, 1),
               "cores": usable_cores(), "workers": default_workers()}
    (out / "chain_ampm.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    return summary


def _csv(curves: dict, path: Path) -> None:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["variant", "iq_out_ma", "corner", "f_ghz", "pin_dbm", "pout_dbm", "gain_db",
                    "ampm_deg", "pae_pct"])
        for (vname, iq, corner, f), c in curves.items():
            for k in range(len(c.points)):
                w.writerow([vname, f"{iq * 1e3:g}", corner, f"{f / 1e9:g}", f"{c.pin[k]:.2f}",
                            f"{c.pout[k]:.3f}", f"{c.gain[k]:.3f}", f"{c.ampm[k]:.3f}",
                            f"{100 * c.pae[k]:.3f}"])


def plot(curves: dict, path: Path, short: bool) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cols = sorted({(k[2], k[3]) for k in curves}, key=lambda x: (x[1], x[0]))
    iqs = sorted({k[1] for k in curves})
    cmap = plt.get_cmap("viridis")
    colour = {iq: cmap(i / max(1, len(iqs) - 1) * 0.85) for i, iq in enumerate(iqs)}
    style = {"comp": "-", "no comp": "--"}
    fig, axs = plt.subplots(2, len(cols), figsize=(3.6 * len(cols), 6.5), squeeze=False,
                            sharex="col")
    for (vname, iq, corner, f), c in curves.items():
        j = cols.index((corner, f))
        top = cls.sweep_top(c)
        keep = c.pin <= top[2] + 1e-9
        kw = dict(color=colour[iq], ls=style[vname], lw=1.0)
        axs[0][j].plot(c.pin[keep], c.gain[keep], label=f"{iq * 1e3:g} mA, {vname}", **kw)
        axs[1][j].plot(c.pin[keep], c.ampm[keep], **kw)
        for a in axs[:, j]:
            a.axvline(top[0], color=colour[iq], lw=0.5, ls=":")
    for j, (corner, f) in enumerate(cols):
        axs[0][j].set_title(f"{corner}, {f / 1e9:g} GHz (dotted: IP1dB)", fontsize=8)
        axs[1][j].set_xlabel("Pin available (dBm)")
        for a in axs[:, j]:
            a.grid(alpha=0.3)
    axs[0][0].set_ylabel("AM-AM: transducer gain (dB)")
    axs[1][0].set_ylabel("AM-PM (deg)")
    axs[0][0].legend(fontsize=6)
    fig.suptitle("pa_chain: AM-AM / AM-PM against the output stage's quiescent current, with "
                 f"(solid) and without (dashed) the compensation pmos ({'short' if short else 'long'} "
                 "form)", fontsize=9)
    fig.tight_layout()
    return save_png(fig, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="tt/ff/ss, 2/4/6 GHz, four currents")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    s = run(not a.long, a.out)
    for r in s["figures"]:
        print(f"{r['variant']:8s} {r['iq_out_ma']:4.0f} mA {r['corner']:8s} {r['f_ghz']:g} GHz  "
              f"G0={r['g0_db']:6.2f} dB  OP1dB={r['op1db_dbm']:6.2f} dBm  "
              f"AM-PM to OP1dB={r['ampm_to_op1db_deg']:5.2f} deg (limit {r['ampm_limit_deg']:g})")
    # the designed chain (comp, its own Iq) is held against the row by the power-sweep
    # bench; here a designed-variant figure above the limit is reported as a failure too
    bad = [r for r in s["figures"] if r["variant"] == "comp"
           and abs(r["iq_out_ma"] - ch.IQ_OUT * 1e3) < 1e-9
           and r["ampm_to_op1db_deg"] > r["ampm_limit_deg"]]
    print(f"{s['seconds']:.0f} s with {s['workers']} workers")
    if bad:
        print(f"FAIL: designed chain AM-PM above the limit in {len(bad)} case(s)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
