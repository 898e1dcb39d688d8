"""Transient load-pull of a differential stage: Pout, PDC and PAE over a grid of loads.

Bench (ideal elements allowed here, none inside the DUT):

    Vsrc+ --Rs-- inp  [DUT]         outp --+-- Rload -- nx -- Lx|Cx -- outn
    Vsrc- --Rs-- inn             outn-+
                                     outp/outn also fed from VDD by an ideal centre-tapped
                                     choke (two coupled inductors, k = 0.999, centre at VDD)

* drive: a differential sine, per side open-circuit amplitude `amp` behind Rs (differential
  source resistance 2·Rs); Pin is the source's AVAILABLE power (2·amp)² / (8·2·Rs), so gain
  and PAE are transducer figures (conservative: the stage input is not matched).
* load: differential Z = R + jX realised at each frequency as R in series with L (X > 0) or
  C (X < 0).  Pout = fundamental power in R (coherent FFT of the voltage across R).
* DC feed: the centre-tapped choke is a large differential inductance (4·L) with a tiny
  common-mode leakage, like the transformer primary it stands in for: even harmonics and the
  class-AB rise of the average current see the supply directly, no LC settling.
* PDC = VDD · mean supply current (every DUT supply: vdd feed and choke centre tap);
  PAE = (Pout − Pin) / PDC.
* steady state: `fft.steady_spectrum` compares the last two windows of whole periods.
"""
from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from ..gen.chain import IQ_OUT
from ..gen.netlist import spice
from ..sim.ngspice import BUILD, Job, run_many, tran_saving
from . import fft, soa

VDD = 1.2
RS = 50.0  # source resistance per side (Ω)
Z0_SMITH = 100.0  # reference for the Smith charts (differential Ω)


@dataclasses.dataclass
class Dut:
    """A differential stage as a bench sees it.  `ports` maps each subcircuit port (in
    order) to a bench net; the bench provides nets inp, inn, outp, outn, vdd, 0 and one net
    per entry of `bias` (an ideal DC source each)."""

    text: str  # .SUBCKT definitions
    subckt: str
    ports: dict[str, str]
    devices: list  # soa.Device records, nets local to the subcircuit
    bias: dict[str, float]  # bench net -> DC voltage
    supplies: tuple[str, ...] = ("vdd",)  # DC sources counted in PDC (besides the choke)
    in_bias: str = "vg"  # bias net whose voltage the input source's offset repeats
    # source resistance per side: a stage of 1/k the width is driven from k·RS (and loaded
    # with k·Z) so that its gate and drain voltages, gain and PAE are those of the full stage
    rs: float = RS

    def instance(self) -> str:
        return f"xdut {' '.join(self.ports.values())} {self.subckt}"


def output_stage_dut(p=None, vg: float = 0.64, vcas: float = VDD) -> Dut:
    from ..gen.chain import output_stage_params
    from ..gen.output_stage import PORTS, SUBCKT, output_stage, output_stage_devices
    p = p or output_stage_params()  # default: the chain's output stage
    ports = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vdd": "vdd",
             "vss": "0", "vg": "vg", "vcas": "vdd" if vcas == VDD else "vcas"}
    assert tuple(ports) == PORTS
    bias = {"vdd": VDD, "vg": vg}
    if vcas != VDD:
        bias["vcas"] = vcas
    return Dut(spice(output_stage(p)), SUBCKT, ports, output_stage_devices(p), bias)


def load_elements(z: complex, f: float) -> str:
    """Series R + jX between outp and outn at frequency f."""
    r, x = z.real, z.imag
    if r <= 0:
        raise ValueError(f"load resistance must be > 0, got {z}")
    lines = [f"rload outp nx {r:.6g}"]
    w = 2 * math.pi * f
    if abs(x) < 1e-9:
        lines.append("vx nx outn 0")
    elif x > 0:
        lines.append(f"lx nx outn {x / w:.6g}")
    else:
        lines.append(f"cx nx outn {-1 / (w * x):.6g}")
    return "\n".join(lines)


def bench_body(dut: Dut, f: float, load: str, amp: float, periods: int = 30,
               window: int = 6, ppp: int = 40, extra_save: Sequence[str] = (), ramp: float = 6) -> str:
    """Transient deck body: `periods` periods at `ppp` points per period, saving from the
    start of the last two windows of `window` periods."""
    T = 1 / f
    tstop = periods * T
    tstart = (periods - 2 * window - 0.5) * T
    if tstart < 2 * T:
        raise ValueError("too few periods for two analysis windows after settling")
    # DC-coupled: the source's offset is the gate bias, so no coupling capacitor has to
    # settle (the gates' nonlinear capacitance would shift an AC-coupled bias for ~µs)
    vb = dut.bias[dut.in_bias]
    # raised-cosine start over `ramp` periods: an abrupt start would ring the DC-feed choke
    # against a capacitive load for many periods
    tr = ramp * T
    env = f"(time < {tr:.6g} ? 0.5 * (1 - cos({math.pi / tr:.6g} * time)) : 1)"
    src = [f"bsp sp 0 v = {vb:.6g} + {amp:.6g} * {env} * sin({2 * math.pi * f:.6g} * time)",
           f"bsn sn 0 v = {vb:.6g} - {amp:.6g} * {env} * sin({2 * math.pi * f:.6g} * time)",
           f"rsp sp inp {dut.rs:g}", f"rsn sn inn {dut.rs:g}"]
    bias = [f"v{n} {n} 0 {v:.6g}" for n, v in dut.bias.items()]
    choke = ["lfp outp ct 50n", "lfn ct outn 50n", "kf lfp lfn 0.999", f"vct ct 0 {VDD:g}"]
    saves = ["v(sp)", "v(sn)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(nx)", "i(vct)"]
    saves += [f"i(v{n})" for n in dut.supplies]
    saves += soa.save_list(dut.devices, "xdut", dut.ports)
    saves += list(extra_save)
    return "\n".join([
        dut.text, dut.instance(), *bias, *src, *choke, load,
        *tran_saving(saves, f".tran {T / ppp:.6g} {tstop:.6g} {tstart:.6g} {T / ppp:.6g}")])


@dataclasses.dataclass
class Point:
    f: float
    z: complex
    amp: float
    pout: float  # W, fundamental into the load's R
    pdc: float  # W
    pin: float  # W, available from the source
    pae: float
    phase: float  # rad, phase of the differential output fundamental vs the source
    vin: float  # peak differential gate fundamental (V)
    cin: float  # large-signal input capacitance per side (F): Im(I1/V1)/ω at the gate
    soa: list
    yin: complex = complex("nan")  # differential input admittance I1/V1 at the gates (S)

    @property
    def gain_db(self) -> float:
        return 10 * math.log10(self.pout / self.pin)


def reduce(res, dut: Dut, f: float, z: complex, amp: float, window: int = 6) -> Point:
    t = res.vec("time")
    what = res.name

    def spec(y, n_harm=3):
        return fft.steady_spectrum(t, y, f, window, n_harm=n_harm, rtol=3e-3, what=what)

    vr = spec(res.vec("v(outp)") - res.vec("v(nx)"))
    vout = spec(res.vec("v(outp)") - res.vec("v(outn)"))
    vin = spec(res.vec("v(inp)") - res.vec("v(inn)"))
    # input current per side through the source resistor -> large-signal admittance
    iin = spec((res.vec("v(sp)") - res.vec("v(inp)") - res.vec("v(sn)") + res.vec("v(inn)"))
               / (2 * dut.rs))
    yin = complex(iin.h[1] / vin.h[1])
    cin = yin.imag / (2 * math.pi * f) * 2  # per side: 2 × diff
    isup = -res.vec("i(vct)")
    for n in dut.supplies:
        isup = isup - res.vec(f"i(v{n})")
    idc = spec(isup, 2).dc
    pout = fft.power_r(vr.h[1], z.real)
    pdc = VDD * idc
    pin = (2 * amp) ** 2 / (8 * 2 * dut.rs)
    if not pdc > 0:
        raise ValueError(f"{what}: DC power {pdc} W is not positive")
    # the source phasor is sin(wt) = cos(wt - 90°) on the p side, so the differential
    # source phasor has phase -90°
    phase = float(np.angle(vout.h[1] / np.exp(-1j * math.pi / 2)))
    pks = soa.peaks(res, dut.devices, "xdut", dut.ports)
    return Point(f, z, amp, pout, pdc, pin, (pout - pin) / pdc, phase, vin.amp(1), cin, pks,
                 yin)


def job_name(tag: str, corner: str, f: float, z: complex, amp: float) -> str:
    return (f"{tag}_{corner}_f{f / 1e9:g}G_r{z.real:.1f}_x{z.imag:+.1f}_a{amp:.3f}"
            .replace("+", "p").replace("-", "m"))


# periods per load-pull point: the low-R, high-X loads of the 300 um stage's grid settle more
# slowly than 30 allow
PERIODS = 40
SETTLE_DOUBLINGS = 2  # a slow point is run again with 80, then 160 periods


def run_points(dut_for_corner: Callable[[str], Dut], cases: Sequence[tuple], tag: str,
               root: Path | None = None, periods: int = PERIODS, window: int = 6, ppp: int = 40,
               progress: str | None = None) -> list[Point]:
    """Run (corner, f, z, amp) cases in parallel; every failing case raises (SweepError).
    A point whose last two windows still differ is run again with the record doubled (the
    settling part grows, the windows stay), at most SETTLE_DOUBLINGS times; then its
    NotSettledError is raised."""
    root = Path(root) if root else BUILD / "loadpull" / "sim"
    duts = {c: dut_for_corner(c) for c in {c[0] for c in cases}}
    done: dict[int, Point] = {}
    todo = list(enumerate(cases))
    for k in range(SETTLE_DOUBLINGS + 1):
        n_per = periods * 2 ** k
        jobs, meta = [], {}
        for i, (corner, f, z, amp) in todo:
            name = job_name(tag, corner, f, z, amp) + ("" if k == 0 else f"_p{n_per}")
            jobs.append(Job(name, bench_body(duts[corner], f, load_elements(z, f), amp, n_per,
                                             window, ppp), corner=corner))
            meta[name] = i
        label = (progress or tag) + ("" if k == 0 else f", {n_per} periods")
        res = run_many(jobs, root=root, progress=label, reuse=True)
        again = []
        for j in jobs:
            i = meta[j.name]
            corner, f, z, amp = cases[i]
            try:
                pt = reduce(res[j.name], duts[corner], f, z, amp, window)
            except fft.NotSettledError:
                if k == SETTLE_DOUBLINGS:
                    raise
                again.append((i, cases[i]))
                continue
            pt.corner = corner
            done[i] = pt
        if not again:
            break
        todo = again
    return [done[i] for i in range(len(cases))]


# --- bias --------------------------------------------------------------------------------

def quiescent_sweep(dut: Dut, corner: str, net: str = "vg", root: Path | None = None,
                    lo: float = 0.2, hi: float = 1.0) -> tuple[np.ndarray, np.ndarray]:
    """DC sweep of the bias source on `net`: (its voltage, the quiescent drain current
    through the choke centre tap), inputs open as on chip."""
    from ..sim.ngspice import run
    bias = [f"v{n} {n} 0 {v:.6g}" for n, v in dut.bias.items()]
    body = "\n".join([dut.text, dut.instance(), *bias,
                      "rlp outp ct 1m", "rln outn ct 1m", f"vct ct 0 {VDD:g}",
                      ".control",
                      f"dc v{net} {lo:g} {hi:g} 0.005", f"write dc.raw v({net}) i(vct)", ".endc"])
    # inputs left open: the block's own rppd feed sets the gates, as on chip
    r = run(Job(f"bias_{dut.subckt}_{corner}_{net}", body, corner=corner),
            root=(Path(root) if root else BUILD / "loadpull" / "sim"), reuse=True)
    return r.vec(f"v({net})"), -r.vec("i(vct)")


def bias_for_current(dut: Dut, corner: str, iq: float, net: str = "vg",
                     root: Path | None = None, lo: float = 0.2, hi: float = 1.0) -> float:
    """The gate bias that gives a quiescent supply current `iq` (A) at `corner`: what the
    bias replica does on chip, done here with an ideal source and a DC sweep."""
    v, i = quiescent_sweep(dut, corner, net, root, lo, hi)
    if not (i[0] < iq < i[-1]):
        raise ValueError(f"quiescent current {iq} A not reachable with {net} in {lo}..{hi} V "
                         f"at {corner} ({i[0]:.3g}..{i[-1]:.3g} A)")
    return float(np.interp(iq, i, v))


# --- grid, optimum, plots ----------------------------------------------------------------

def grid(r_vals: Sequence[float], x_vals: Sequence[float]) -> list[complex]:
    return [complex(r, x) for r in r_vals for x in x_vals]


def optimum(points: Sequence[Point], key: str = "pout") -> dict:
    """Optimum of `key` over a load grid: the best grid point, refined by a quadratic fit
    in (R, X) through the grid (least squares over all points).  `interior` says whether the
    best grid point lies inside the grid (not on its R or X edge)."""
    zs = np.array([p.z for p in points])
    vals = np.array([getattr(p, key) for p in points])
    rs, xs = np.unique(zs.real.round(6)), np.unique(zs.imag.round(6))
    ib = int(np.argmax(vals))
    zb = zs[ib]
    interior = bool(rs[0] < round(zb.real, 6) < rs[-1] and xs[0] < round(zb.imag, 6) < xs[-1])
    # quadratic fit around the best point (its neighbours in the grid)
    zfit = zb
    near = ((np.abs(zs.real - zb.real) <= 1.01 * np.diff(rs).max(initial=0))
            & (np.abs(zs.imag - zb.imag) <= 1.01 * np.diff(xs).max(initial=0)))
    if interior and near.sum() >= 6:
        R, X, V = zs.real[near], zs.imag[near], vals[near]
        A = np.column_stack([np.ones_like(R), R, X, R * R, X * X, R * X])
        c, *_ = np.linalg.lstsq(A, V, rcond=None)
        H = np.array([[2 * c[3], c[5]], [c[5], 2 * c[4]]])
        if np.all(np.linalg.eigvalsh(H) < 0):
            rx = np.linalg.solve(H, -np.array([c[1], c[2]]))
            if rs[0] <= rx[0] <= rs[-1] and xs[0] <= rx[1] <= xs[-1]:
                zfit = complex(rx[0], rx[1])
    return {"z_grid": zb, "z_fit": zfit, "value": float(vals[ib]), "interior": interior,
            "point": points[ib]}


def parallel_rc(z: complex, f: float) -> tuple[float, float]:
    """Equivalent parallel R and C (C < 0 means a parallel inductance) of a series Z."""
    y = 1 / z
    return float(1 / y.real), float(y.imag / (2 * math.pi * f))


def plot_contours(points: Sequence[Point], f: float, title: str, path: Path) -> Path:
    """Pout (dBm) and PAE (%) contours on a Smith chart (Γ w.r.t. Z0_SMITH differential)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf
    from scipy.interpolate import RectBivariateSpline

    zs = np.array([p.z for p in points])
    g = (zs - Z0_SMITH) / (zs + Z0_SMITH)
    rs, xs = np.unique(zs.real), np.unique(zs.imag)
    if len(rs) * len(xs) != len(points):
        raise ValueError("contours need a full rectangular R x X grid")
    lookup = {(p.z.real, p.z.imag): p for p in points}
    pout = np.array([[fft.dbm(lookup[(r, x)].pout) for x in xs] for r in rs])
    pae = 100 * np.array([[lookup[(r, x)].pae for x in xs] for r in rs])
    # smooth interpolation over the rectangular (R, X) grid, drawn in the Γ plane
    rf, xf = np.linspace(rs[0], rs[-1], 60), np.linspace(xs[0], xs[-1], 60)
    RF, XF = np.meshgrid(rf, xf, indexing="ij")
    GF = (RF + 1j * XF - Z0_SMITH) / (RF + 1j * XF + Z0_SMITH)
    kx, ky = min(3, len(rs) - 1), min(3, len(xs) - 1)
    fig, ax = plt.subplots(figsize=(6, 6))
    skrf.plotting.smith(ax=ax, draw_labels=True, ref_imm=Z0_SMITH)
    for data, col, ls, fmt in ((pout, "tab:blue", "-", "%.1f dBm"), (pae, "tab:red", "--", "%.0f %%")):
        fine = RectBivariateSpline(rs, xs, data, kx=kx, ky=ky)(rf, xf)
        cs = ax.contour(GF.real, GF.imag, fine, levels=8, colors=col, linewidths=1,
                        linestyles=ls)
        ax.clabel(cs, fmt=fmt, fontsize=7)
    ax.plot(g.real, g.imag, "k.", ms=3)
    for key, mk, col in (("pout", "*", "tab:blue"), ("pae", "D", "tab:red")):
        o = optimum(points, key)
        go = (o["z_fit"] - Z0_SMITH) / (o["z_fit"] + Z0_SMITH)
        ax.plot(go.real, go.imag, mk, color=col, ms=10,
                label=f"max {key.upper()}: Z={o['z_fit'].real:.0f}{o['z_fit'].imag:+.0f}j Ω")
    # zoom to the grid
    pad = 0.15
    ax.set_xlim(g.real.min() - pad, g.real.max() + pad)
    ax.set_ylim(g.imag.min() - pad, g.imag.max() + pad)
    ax.set_aspect("equal")
    ax.set_title(f"{title}\nPout (blue, dBm), PAE (red dashed, %); Z0 = {Z0_SMITH:g} Ω diff.",
                 fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, bbox_inches="tight")
    plt.close(fig)
    return path


def summary(points: Sequence[Point], f: float) -> dict:
    """The optimum record written to zopt.json for one frequency and corner."""
    o = optimum(points, "pout")
    e = optimum(points, "pae")
    p = o["point"]
    zf = o["z_fit"]
    rp, cp = parallel_rc(zf, f)
    worst = soa.worst(q for pt in points for q in pt.soa)
    return {
        "f_ghz": f / 1e9,
        "zopt_diff": {"re": round(zf.real, 2), "im": round(zf.imag, 2)},
        "zopt_grid_diff": {"re": p.z.real, "im": p.z.imag},
        "rp_diff_ohm": round(rp, 2), "cp_diff_f": cp,
        "zopt_interior": o["interior"],
        "pout_dbm_at_zopt": round(float(fft.dbm(p.pout)), 3),
        "pae_at_zopt": round(p.pae, 4),
        "pdc_w_at_zopt": round(p.pdc, 5),
        "gain_db_at_zopt": round(p.gain_db, 3),
        "z_max_pae_diff": {"re": round(e["z_fit"].real, 2), "im": round(e["z_fit"].imag, 2)},
        "pae_max": round(e["value"], 4),
        "pin_dbm": round(float(fft.dbm(p.pin)), 3),
        "soa_min_margin_v": {k: round(v, 3) for k, v in worst.items()},
    }


def write_json(path: Path, data) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


# --- the output-stage load-pull run ------------------------------------------------------

REPORTS = Path(__file__).resolve().parents[3] / "reports" / "loadpull"
IQ_OUTPUT = IQ_OUT  # quiescent current of the output stage (both sides), set by the replica
# per-side source amplitude: Pin,av = 6.9 dBm, ~3 dB into compression of the 300 um stage
# (its gate C is twice the 150 um stage's, so 0.7 V left it near OP1dB)
AMP_OUTPUT = 1.0
GRID_SHORT = ([35.0, 60.0, 95.0], [-20.0, 15.0, 50.0])
GRID_LONG = ([30.0, 42.0, 58.0, 80.0, 110.0], [-30.0, -5.0, 20.0, 45.0, 70.0])
FREQS = (2e9, 4e9, 6e9)
IQ_DRIVER = 4e-3
AMP_DRIVER = 0.5
GRID_DRIVER_SHORT = ([250.0, 450.0, 800.0], [-150.0, 50.0, 250.0])
GRID_DRIVER_LONG = ([180.0, 280.0, 450.0, 700.0, 1100.0], [-250.0, -100.0, 50.0, 200.0, 350.0])


def output_stage_for_corner(p=None, iq: float = IQ_OUTPUT, root: Path | None = None):
    """Dut factory: the gate bias per corner is the one that gives `iq`, as the replica
    bias does on chip."""
    def make(corner: str) -> Dut:
        vg = bias_for_current(output_stage_dut(p), corner, iq, root=root)
        return output_stage_dut(p, vg=vg)
    return make


def driver_dut(p=None, vg: float = 0.65) -> Dut:
    from ..gen.driver import PORTS, SUBCKT, driver, driver_devices
    ports = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vdd": "vdd",
             "vss": "0", "vg_drv": "vg", "vcas": "vdd"}
    assert tuple(ports) == PORTS
    return Dut(spice(driver(p)), SUBCKT, ports, driver_devices(p), {"vdd": VDD, "vg": vg})


def driver_for_corner(p=None, iq: float = IQ_DRIVER, root: Path | None = None):
    def make(corner: str) -> Dut:
        return driver_dut(p, vg=bias_for_current(driver_dut(p), corner, iq, root=root))
    return make


def run_loadpull(make, stage: str, freqs=FREQS, corners=("tt",), grid_rx=GRID_SHORT,
                 amp: float = AMP_OUTPUT, root: Path | None = None, out: Path = REPORTS,
                 plots: bool = True, periods: int = PERIODS) -> list[dict]:
    """Load-pull of one stage over frequencies and corners; returns the zopt records and
    writes a Smith-chart PNG per frequency and corner."""
    cases = [(c, f, z, amp) for c in corners for f in freqs for z in grid(*grid_rx)]
    pts = run_points(make, cases, f"lp_{stage}", root=root, periods=periods,
                     progress=f"load-pull {stage}")
    recs = []
    for c in corners:
        for f in freqs:
            sel = [p for p in pts if p.corner == c and p.f == f]
            rec = {"stage": stage, "corner": c, **summary(sel, f)}
            recs.append(rec)
            if plots:
                plot_contours(sel, f, f"{stage} load-pull, {f / 1e9:g} GHz, {c}, "
                              f"Pin,av = {fft.dbm(sel[0].pin):.1f} dBm",
                              out / f"{stage}_{f / 1e9:g}GHz_{c}.png")
    return recs


def main(argv=None) -> int:
    import argparse
    import time
    ap = argparse.ArgumentParser(description="output-stage load-pull -> reports/loadpull")
    ap.add_argument("--long", action="store_true", help="tt/ff/ss and the 5x5 grid")
    ap.add_argument("--stage", choices=("output", "driver", "both"), default="both")
    a = ap.parse_args(argv)
    corners = ("tt", "ff", "ss") if a.long else ("tt",)
    grid_rx = GRID_LONG if a.long else GRID_SHORT
    t0 = time.time()
    recs = []
    if a.stage in ("output", "both"):
        recs += run_loadpull(output_stage_for_corner(), "output_stage", corners=corners,
                             grid_rx=grid_rx)
    if a.stage in ("driver", "both"):
        recs += run_loadpull(driver_for_corner(), "driver", corners=corners,
                             grid_rx=GRID_DRIVER_LONG if a.long else GRID_DRIVER_SHORT,
                             amp=AMP_DRIVER)
    path = REPORTS / "zopt.json"
    old = json.loads(path.read_text())["records"] if path.is_file() else []
    keep = [r for r in old if (r["stage"], r["corner"], r["f_ghz"]) not in
            {(q["stage"], q["corner"], q["f_ghz"]) for q in recs}]
    write_json(path, {"note": "Zopt = load of maximum Pout (differential, series form; "
                      "quadratic refinement over the grid); rp/cp = its parallel equivalent "
                      "(cp < 0: parallel inductance).  Pin is the available power of the "
                      "bench source (2 x 50 Ohm).",
                      "records": sorted(keep + recs, key=lambda r: (r["stage"], r["corner"],
                                                                    r["f_ghz"]))})
    for r in recs:
        print(f"{r['stage']:13s} {r['corner']} {r['f_ghz']:g} GHz  Zopt={r['zopt_diff']['re']:.0f}"
              f"{r['zopt_diff']['im']:+.0f}j  Pout={r['pout_dbm_at_zopt']:.2f} dBm  "
              f"PAE={100 * r['pae_at_zopt']:.1f} %  interior={r['zopt_interior']}")
    print(f"load-pull done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
