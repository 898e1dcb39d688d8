"""Power sweep: Pout, gain, PAE, AM-PM and large-signal C_in versus input power.

Generic over the device under test: `sweep` takes a `dut_for_corner(corner) -> Dut`
(see loadpull.Dut) and a load per frequency, and runs the same transient bench as the
load-pull (loadpull.bench_body: differential sine behind Rs, centre-tapped choke feed,
coherent FFT with steady-state check) at a list of source amplitudes.  The full chain can
use it with its own Dut.

Figures per frequency: Psat (largest Pout of the sweep), OP1dB (fft.p1db on the transducer
gain), peak PAE, AM-PM = phase of the output fundamental relative to the lowest drive, taken
up to OP1dB (and over the whole sweep), and the large-signal gate capacitance per side.
"""
from __future__ import annotations

import csv
import dataclasses
import math
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from . import fft
from . import loadpull as lp
from .plots import save_png


@dataclasses.dataclass
class Curve:
    f: float
    corner: str
    z: complex
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    gain_db: np.ndarray
    pae: np.ndarray
    phase_deg: np.ndarray  # relative to the lowest drive
    cin_ff: np.ndarray
    points: list

    def figures(self) -> dict:
        ip1, op1 = fft.p1db(self.pin_dbm, self.gain_db)
        upto = self.pin_dbm <= ip1
        # AM-PM up to OP1dB: include the interpolated edge by the next point's value bound
        ampm = float(np.max(np.abs(self.phase_deg[upto])))
        j = int(np.nonzero(~upto)[0][0])
        a = (ip1 - self.pin_dbm[j - 1]) / (self.pin_dbm[j] - self.pin_dbm[j - 1])
        ph_op1 = self.phase_deg[j - 1] + a * (self.phase_deg[j] - self.phase_deg[j - 1])
        ampm = max(ampm, abs(float(ph_op1)))
        return {"f_ghz": self.f / 1e9, "corner": self.corner,
                "z_diff": [self.z.real, self.z.imag],
                "g0_db": float(np.mean(self.gain_db[:3])),
                "psat_dbm": float(np.max(self.pout_dbm)),
                "ip1db_dbm": ip1, "op1db_dbm": op1,
                "pae_peak": float(np.max(self.pae)),
                "ampm_to_op1db_deg": ampm,
                "ampm_full_deg": float(np.max(np.abs(self.phase_deg))),
                "cin_ff_small": float(self.cin_ff[0]), "cin_ff_max_drive": float(self.cin_ff[-1]),
                "cin_change_pct": float(100 * (np.max(self.cin_ff) - np.min(self.cin_ff))
                                        / self.cin_ff[0])}


def amps_for_pin(pin_dbm: Sequence[float]) -> np.ndarray:
    """Per-side open-circuit source amplitude for a given available power:
    P = (2A)² / (8 · 2 Rs)."""
    p = 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10)
    return np.sqrt(p * 16 * lp.RS) / 2


def sweep(dut_for_corner: Callable[[str], "lp.Dut"], loads: dict[float, complex],
          pin_dbm: Sequence[float], corners: Sequence[str] = ("tt",), tag: str = "psweep",
          root: Path | None = None, periods: int = 30) -> list[Curve]:
    amps = amps_for_pin(pin_dbm)
    cases = [(c, f, z, float(a)) for c in corners for f, z in loads.items() for a in amps]
    pts = lp.run_points(dut_for_corner, cases, tag, root=root, periods=periods,
                        progress=tag)
    return [curve([p for p in pts if p.corner == c and p.f == f], f, c, z)
            for c in corners for f, z in loads.items()]


def curve(points: Sequence, f: float, corner: str, z: complex) -> Curve:
    """One frequency's and corner's points (any order) as a curve over the drive."""
    sel = sorted(points, key=lambda p: p.amp)
    pin = np.array([fft.dbm(p.pin) for p in sel])
    pout = np.array([fft.dbm(p.pout) for p in sel])
    ph = np.unwrap(np.array([p.phase for p in sel]))
    return Curve(f, corner, z, pin, pout, pout - pin, np.array([p.pae for p in sel]),
                 np.degrees(ph - ph[0]), np.array([p.cin for p in sel]) * 1e15, sel)


def write_curves(curves: Sequence[Curve], path: Path, label: str = "") -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["variant", "corner", "f_ghz", "pin_dbm", "pout_dbm", "gain_db", "pae",
                    "ampm_deg", "cin_ff"])
        for c in curves:
            for i in range(len(c.pin_dbm)):
                w.writerow([label, c.corner, c.f / 1e9, f"{c.pin_dbm[i]:.3f}",
                            f"{c.pout_dbm[i]:.3f}", f"{c.gain_db[i]:.3f}", f"{c.pae[i]:.4f}",
                            f"{c.phase_deg[i]:.3f}", f"{c.cin_ff[i]:.2f}"])
    return path


def plot_curves(sets: dict[str, Sequence[Curve]], path: Path, title: str) -> Path:
    """One column per frequency: Pout & gain, PAE, AM-PM, C_in vs Pin; one line style per
    variant (e.g. with and without the compensation pmos)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = sorted({c.f for cs in sets.values() for c in cs})
    fig, axs = plt.subplots(4, len(freqs), figsize=(4 * len(freqs), 11), squeeze=False,
                            sharex="col")
    styles = ["-", "--", ":", "-."]
    for (name, cs), ls in zip(sets.items(), styles):
        for c in cs:
            j = freqs.index(c.f)
            lab = f"{name} {c.corner}"
            axs[0][j].plot(c.pin_dbm, c.pout_dbm, ls, label=f"Pout {lab}")
            axs[0][j].plot(c.pin_dbm, c.gain_db, ls, alpha=0.6, label=f"gain {lab}")
            axs[1][j].plot(c.pin_dbm, 100 * c.pae, ls, label=lab)
            axs[2][j].plot(c.pin_dbm, c.phase_deg, ls, label=lab)
            axs[3][j].plot(c.pin_dbm, c.cin_ff, ls, label=lab)
    for j, f in enumerate(freqs):
        axs[0][j].set_title(f"{f / 1e9:g} GHz")
        axs[0][j].set_ylabel("Pout (dBm) / gain (dB)")
        axs[1][j].set_ylabel("PAE (%)")
        axs[2][j].set_ylabel("AM-PM (deg)")
        axs[3][j].set_ylabel("C_in per side (fF)")
        axs[3][j].set_xlabel("Pin available (dBm)")
        for i in range(4):
            axs[i][j].grid(True, alpha=0.3)
    axs[0][0].legend(fontsize=6)
    axs[2][0].legend(fontsize=7)
    fig.suptitle(title)
    fig.tight_layout()
    return save_png(fig, path, dpi=100)


def main(argv=None) -> int:
    """Output stage alone into its tt Zopt (reports/loadpull/zopt.json), 2/4/6 GHz, with and
    without the compensation pmos -> reports/loadpull/power_sweep_output_stage.{csv,json,png}."""
    import argparse
    import json
    import time

    from ..gen.chain import output_stage_params
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("--corners", default="tt")
    a = ap.parse_args(argv)
    t0 = time.time()
    recs = json.loads((lp.REPORTS / "zopt.json").read_text())["records"]
    loads = {r["f_ghz"] * 1e9: complex(r["zopt_diff"]["re"], r["zopt_diff"]["im"])
             for r in recs if r["stage"] == "output_stage" and r["corner"] == "tt"}
    if sorted(loads) != sorted(lp.FREQS):
        raise RuntimeError(f"zopt.json lacks tt output-stage records for {lp.FREQS}")
    pin = np.arange(-12.0, 9.01, 1.5)
    corners = tuple(a.corners.split(","))
    base = output_stage_params()  # the chain's output stage, as the load-pull
    variants = {f"pmos comp {base.w_comp * 1e6:.0f} um": base,
                "no comp": dataclasses.replace(base, w_comp=0.0)}
    sets, figs = {}, []
    for name, p in variants.items():
        tag = "ps_comp" if p.w_comp > 0 else "ps_nocomp"
        cs = sweep(lp.output_stage_for_corner(p), loads, pin, corners, tag=tag)
        sets[name] = cs
        write_curves(cs, lp.REPORTS / f"power_sweep_output_stage_{tag}.csv", name)
        figs += [{"variant": name, **c.figures()} for c in cs]
    lp.write_json(lp.REPORTS / "power_sweep_output_stage.json", {"figures": figs})
    plot_curves(sets, lp.REPORTS / "power_sweep_output_stage.png",
                "output stage into Zopt: with / without compensation pmos")
    for fg in figs:
        print(f"{fg['variant']:18s} {fg['corner']} {fg['f_ghz']:g} GHz  G0={fg['g0_db']:.1f} dB  "
              f"Psat={fg['psat_dbm']:.2f}  OP1dB={fg['op1db_dbm']:.2f} dBm  "
              f"PAEpk={100 * fg['pae_peak']:.1f} %  AM-PM(≤OP1dB)={fg['ampm_to_op1db_deg']:.2f}°  "
              f"AM-PM(all)={fg['ampm_full_deg']:.2f}°  Cin {fg['cin_ff_small']:.0f}->"
              f"{fg['cin_ff_max_drive']:.0f} fF")
    print(f"power sweep done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
