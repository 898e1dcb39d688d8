"""Large-signal benches of the whole chain (pa_chain): power sweep, PAE, AM-PM and SOA.

Bench (ideal elements only here, none inside the chain):

    Vs = A sin(wt) --Rs 50-- rfin [pa_chain] rfout --RL 50-- 0
                              vdd = 1.2 V ideal source (its mean current -> PDC), vss = 0

* Drive: the source starts with a raised-cosine ramp of `RAMP` periods from the DC
  operating point (no `uic`: every bias node starts where it sits).  Pin = AVAILABLE power
  of the source, A^2 / (8 Rs); gain and PAE are transducer figures into 50 ohm.
* Settling: the bias network has slow nodes (replica feed rppd + cmim, gate feeds; measured
  time constant ~12 ns at tt 4 GHz: the class-AB rise of the average current moves vg_out
  by ~1 mV).  The analysis starts after `settle_ns`; `fft.steady_spectrum` compares the
  last two windows of whole periods (~`window_ns` each) for v(rfout), the source and the
  supply current.  A point that is not settled is run again with the settling time doubled,
  at most SETTLE_DOUBLINGS times; then it fails (NotSettledError names it).
* Pout = fundamental power of v(rfout) in RL (coherent FFT); PDC = VDD x mean supply current
  over the same window (whole chain: both stages and the bias block); PAE = (Pout - Pin)/PDC.
* AM-PM = phase of the rfout fundamental relative to the source fundamental, minus the same
  at the lowest drive (the small-signal value); the row takes max |AM-PM| up to the input
  1-dB point (interpolated between the two points around it).
* Sweep: Pin on a fixed grid of `step` dB, extended per (corner, f) until it spans
  [IP1dB - 20 dB, IP1dB + 10 dB] (the spec row's condition); IP1dB/OP1dB by `fft.p1db`
  (gain = mean of the first three points, linear interpolation of the 1-dB crossing).
* Sweep top = the first drive point at or above IP1dB + 10 dB; points the first grid put
  above it are simulated but left out of every figure, SOA peak and plot.
* Psat = the largest Pout up to the sweep top (spec row `psat`: "maximum Pout over the
  drive sweep", swept to IP1dB + 10 dB).  The slope dPout/dPin over the last two points is
  recorded (`sat_slope`) so that a curve still rising at the top of the sweep is visible.
* SOA: peak |VGS|, |VGD|, |VDS| over every run up to the sweep top of every device that
  `chain_devices` lists (driver, output stage incl. its compensation pmos), nets resolved
  through the generated netlist's hierarchy (`hier_devices`), reduced by `soa.peaks`.

Rows (bench `pin_sweep`): psat (lowest over f), psat_minus_op1db (highest), pae_peak (%,
lowest), am_pm (highest), soa_* (highest over f and drive), vdd.

    python -m padriver.benches.chain_large_signal [--long] [--out reports/chain_ls]
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import os
import shutil
import sys
import time
from pathlib import Path
from typing import Sequence

import numpy as np

from ..gen import chain as ch
from ..sim.ngspice import (BUILD, REPO, Job, default_workers, run_many, tran_saving,
                           usable_cores)
from ..sim.spice_text import cards
from ..spec.results import result, write_results
from . import chain_benches as cb
from . import fft, soa
from .plots import save_png

BENCH = "pin_sweep:chain"
OUT = REPO / "reports" / "chain_ls"
ROOT = BUILD / "chain_ls" / "sim"
VDD = 1.2
RS = RL = 50.0
RAMP = 4  # periods of raised-cosine start
# the chain benches' corners (chain_benches: why these are CI's)
SPEC_CORNERS, SHORT_CORNERS = cb.SPEC_CORNERS, cb.SHORT_CORNERS
# 4 GHz as well as the band edges: the chain's gain peaks mid-band, and so do the output
# gates' peak voltages at the top of the drive sweep (the SOA rows' worst case)
SHORT_FREQS = (2e9, 4e9, 6e9)
# the spec rows' condition: 2-6 GHz every 0.5 GHz
LONG_FREQS = tuple(2e9 + 0.5e9 * k for k in range(9))
BELOW_P1 = 20.0  # dB: the sweep starts at least this far below IP1dB (am_pm condition)
ABOVE_P1 = 10.0  # dB: and ends at least this far above it (psat condition)
SETTLE_DOUBLINGS = 3  # a point not settled after 8x the settling time fails (with the 300 um
# output stage one 4 GHz deep-drive point still moved 0.3 % between windows at 4x)
PIN_MAX = 30.0  # dBm: the sweep never drives harder; a chain not compressed by then fails


@dataclasses.dataclass(frozen=True)
class Settings:
    step: float  # dB between drive points
    pin_start: tuple[float, float]  # first grid, dBm (lo, hi) before extension
    settle_ns: float  # analysis starts after this
    window_ns: float  # each of the two analysis windows (whole periods)
    ppp: int  # simulator points per period (max step T/ppp)


# ppp: at 32 points per period the simulator's step control leaves ~1.6e-3 (median) of
# window-to-window scatter on the rfout phasors at deep drive, too close to the 3e-3
# steady-state check, and ~0.9 deg of absolute phase error at 6 GHz; 64 gives 2e-4.
# SHORT's first grid ends at 6 dBm: the sweep tops (first point >= IP1dB + 10 dB) of CI's
# curves are 6 or 9 dBm, and `sweep` extends the grid upward as far as a curve needs, on the
# same 3 dB grid, so the figures are those of a grid to 18 dBm; the 9..18 dBm points that
# grid put above the tops (43 of 188 runs, a quarter of the CPU time) are no longer run.
SHORT = Settings(step=3.0, pin_start=(-12.0, 6.0), settle_ns=40.0, window_ns=2.0, ppp=64)
LONG = Settings(step=2.0, pin_start=(-12.0, 18.0), settle_ns=60.0, window_ns=2.0, ppp=64)


# --- SOA nets through the hierarchy ----------------------------------------------------

def _subckts(text: str) -> dict[str, tuple[list[str], dict[str, tuple[list[str], str]]]]:
    """{subckt: (ports, {instance: (nets, subckt name)})} of the X cards of every subckt."""
    out, cur = {}, None
    for c in cards(text):
        head = c[0]
        if head == ".subckt":
            cur = c[1].lower()
            out[cur] = ([t.lower() for t in c[2:] if "=" not in t], {})
        elif head == ".ends":
            cur = None
        elif cur is not None and head.startswith("x"):
            toks = [t.lower() for t in c[1:] if "=" not in t]
            out[cur][1][head] = (toks[:-1], toks[-1])
    return out


def hier_devices(text: str, top: str, inst: str, top_nets: dict[str, str],
                 devices: Sequence[tuple[str, object]]) -> list[soa.Device]:
    """Devices with fully resolved ngspice node names for terminals.

    `devices` are (path, Terminals) as `chain_devices` gives them: the path names the
    Hdl21 instances from the top module ("xcore.xout"); the netlister writes them as
    "xxcore"/"xxout", both spellings are accepted.  A net that is a port of its subckt is
    followed up to the parent's net; at the top it becomes the bench net `top_nets[port]`
    ("0" for ground); any other net is `<inst>.<x path>.<net>`."""
    subs = _subckts(text)

    @dataclasses.dataclass
    class Dev:
        name: str
        kind: str
        d: str
        g: str
        s: str

    out = []
    for path, t in devices:
        # walk down, remembering (subckt, instance name, nets) per level
        chainp = []
        cur = top.lower()
        for part in path.lower().split("."):
            insts = subs[cur][1]
            name = next((n for n in (part, "x" + part) if n in insts), None)
            if name is None:
                raise KeyError(f"instance '{part}' of path '{path}' not found in subckt {cur}")
            nets, sub = insts[name]
            chainp.append((cur, name, nets, sub))
            cur = sub

        def resolve(net: str) -> str:
            net = net.lower()
            for lvl in range(len(chainp) - 1, -1, -1):
                parent, name, nets, sub = chainp[lvl]
                ports = subs[sub][0]
                if net not in ports:
                    return ".".join([inst] + [c[1] for c in chainp[:lvl + 1]] + [net])
                net = nets[ports.index(net)]
            ports = subs[top.lower()][0]
            if net not in ports:
                return f"{inst}.{net}"
            return top_nets[net]

        out.append(Dev(f"{path}.{t.name}", t.kind, resolve(t.d), resolve(t.g), resolve(t.s)))
    return out


def chain_soa_devices(netlist: str, devices) -> list:
    """`devices` (chain_devices) of a chain netlist resolved through its hierarchy from the
    bench's instance xchip, whose ports sit on the bench's nets (vss on ground)."""
    return hier_devices(netlist, ch.SUBCKT, "xchip",
                        {"rfin": "rfin", "rfout": "rfout", "vdd": "vdd", "vss": "0"}, devices)


def _flat_ports(devs) -> dict[str, str]:
    """soa.node_vector maps a 'port' to v(<net>): with resolved names every net is one."""
    return {n: n for d in devs for n in (d.d, d.g, d.s)}


# --- bench -----------------------------------------------------------------------------

def amp_for_pin(pin_dbm: float) -> float:
    """Open-circuit peak amplitude for an available power into Rs."""
    return math.sqrt(8 * RS * 1e-3 * 10 ** (pin_dbm / 10))


def _tag(x: str) -> str:
    return x.replace("@", "_").replace("-", "m")


def job_name(corner: str, f: float, pin: float) -> str:
    return f"cls_{_tag(corner)}_f{f / 1e9:g}G_p{pin:+.1f}".replace("+", "p").replace("-", "m")


def _timing(f: float, s: Settings) -> tuple[int, float, float]:
    """(window periods, analysis start, stop)."""
    w = max(2, round(s.window_ns * 1e-9 * f))
    t0 = math.ceil(s.settle_ns * 1e-9 * f) / f
    return w, t0, t0 + 2 * w / f


def bench_body(netlist: str, devs, f: float, pin: float, s: Settings) -> str:
    # plain floats: repr() of a numpy scalar (a numpy frequency grid) is not SPICE
    f, pin = float(f), float(pin)
    T = 1 / f
    w, t0, tstop = _timing(f, s)
    tr = RAMP * T
    amp = float(amp_for_pin(pin))
    # full precision in w: a 6-digit 2*pi*f drifts the phase by ~0.002 deg/ns at 4 GHz
    env = f"(time < {tr!r} ? 0.5 * (1 - cos({math.pi / tr!r} * time)) : 1)"
    saves = ["v(src)", "v(rfout)", "i(vdd)"] + soa.save_list(devs, "", _flat_ports(devs))
    return "\n".join([
        netlist.strip(),
        f"xchip rfin rfout vdd 0 {ch.SUBCKT}",
        f"vdd vdd 0 {VDD:g}",
        f"bsrc src 0 v = {amp!r} * {env} * sin({2 * math.pi * f!r} * time)",
        f"rs src rfin {RS:g}",
        f"rl rfout 0 {RL:g}",
        # save from one window before the analysed two: the SOA peaks see three windows
        *tran_saving(saves, f".tran {T / s.ppp:.6g} {tstop:.12g} "
                            f"{max(0.0, t0 - w * T):.12g} {T / s.ppp:.6g}")])


@dataclasses.dataclass
class Point:
    corner: str
    f: float
    pin_dbm: float
    pout: float  # W, fundamental into RL
    pdc: float  # W, whole chain
    phase: float  # rad, rfout fundamental relative to the source fundamental
    soa: list
    settle_ns: float = 0.0  # analysis start actually used

    @property
    def pout_dbm(self) -> float:
        return fft.dbm(self.pout)

    @property
    def pae(self) -> float:
        return (self.pout - 1e-3 * 10 ** (self.pin_dbm / 10)) / self.pdc


def reduce(res, devs, corner: str, f: float, pin: float, s: Settings) -> Point:
    w, _, _ = _timing(f, s)
    t = res.vec("time")

    def spec(vec, n_harm=3):
        return fft.steady_spectrum(t, vec, f, w, n_harm=n_harm, rtol=3e-3, what=res.name)

    vo = spec(res.vec("v(rfout)"))
    vs = spec(res.vec("v(src)"))
    idd = spec(-res.vec("i(vdd)"), 2)
    pdc = VDD * idd.dc
    if not pdc > 0:
        raise ValueError(f"{res.name}: DC power {pdc} W is not positive")
    pks = soa.peaks(res, devs, "", _flat_ports(devs))
    return Point(corner, f, pin, fft.power_r(vo.h[1], RL), pdc,
                 float(np.angle(vo.h[1] / vs.h[1])), pks)


@dataclasses.dataclass
class Curve:
    corner: str
    f: float
    points: list  # Point, ascending Pin

    @property
    def pin(self):
        return np.array([p.pin_dbm for p in self.points])

    @property
    def pout(self):
        return np.array([p.pout_dbm for p in self.points])

    @property
    def gain(self):
        return self.pout - self.pin

    @property
    def pae(self):
        return np.array([p.pae for p in self.points])

    @property
    def pdc(self):
        return np.array([p.pdc for p in self.points])

    @property
    def ampm(self):
        ph = np.unwrap(np.array([p.phase for p in self.points]))
        return np.degrees(ph - ph[0])


def ampm_up_to(pin, phase_deg, pin_edge: float) -> float:
    """max |AM-PM| over the points with Pin <= pin_edge and at pin_edge itself (linear
    interpolation between its neighbours)."""
    pin, ph = np.asarray(pin), np.asarray(phase_deg)
    upto = pin <= pin_edge
    return float(max(np.max(np.abs(ph[upto])), abs(np.interp(pin_edge, pin, ph))))


def sweep_top(c: Curve) -> tuple[float, float, float]:
    """(IP1dB, OP1dB, top of the sweep): the top is the first drive point at or above
    IP1dB + ABOVE_P1; points above it (left from the first drive grid) are not part of
    the sweep's figures or SOA peaks."""
    ip1, op1 = fft.p1db(c.pin, c.gain)
    above = c.pin[c.pin >= ip1 + ABOVE_P1 - 1e-9]
    if len(above) == 0:
        raise RuntimeError(f"chain {c.corner} {c.f / 1e9:g} GHz: sweep ends at "
                           f"{c.pin[-1]:.1f} dBm, below IP1dB + {ABOVE_P1:g} dB")
    return ip1, op1, float(above[0])


def figures(c: Curve) -> dict:
    ip1, op1, top = sweep_top(c)
    keep = c.pin <= top + 1e-9
    pin, pout, pae = c.pin[keep], c.pout[keep], c.pae[keep]
    i = int(np.argmax(pout))
    slope = float((pout[-1] - pout[-2]) / (pin[-1] - pin[-2]))
    return {"corner": c.corner, "f_ghz": c.f / 1e9, "g0_db": float(np.mean(c.gain[:3])),
            "ip1db_dbm": ip1, "op1db_dbm": op1, "psat_dbm": float(pout[i]),
            "pin_at_psat_dbm": float(pin[i]), "sat_slope_db_per_db": slope,
            "psat_minus_op1db_db": float(pout[i] - op1), "pae_peak_pct": float(100 * np.max(pae)),
            "pin_at_pae_peak_dbm": float(pin[int(np.argmax(pae))]),
            "pdc_small_mw": float(1e3 * c.pdc[0]),
            "ampm_to_op1db_deg": ampm_up_to(c.pin, c.ampm, ip1),
            "ampm_full_deg": float(np.max(np.abs(c.ampm[keep]))),
            "pin_range_dbm": [float(pin[0]), float(pin[-1])]}


def _needed(c: Curve, step: float) -> list[float]:
    """Drive points still missing for the sweep to span [IP1 - 20, IP1 + 10] dB."""
    pin, g = c.pin, c.gain
    try:
        ip1, _ = fft.p1db(pin, g)
    except ValueError:
        if len(pin) >= 5 and g[-1] <= np.mean(g[:3]) - 1.0:
            raise  # compressed from the start: not a sweep problem
        nxt = pin[-1] + step
        if nxt > PIN_MAX + 1e-9:
            raise RuntimeError(f"chain {c.corner} {c.f / 1e9:g} GHz: not compressed by 1 dB at "
                               f"Pin = {pin[-1]:.1f} dBm (limit {PIN_MAX} dBm)") from None
        return [nxt, nxt + step]
    add = []
    p = pin[-1]
    while p < ip1 + ABOVE_P1:
        p += step
        add.append(p)
    p = pin[0]
    while p > ip1 - BELOW_P1:
        p -= step
        add.append(p)
    if any(a > PIN_MAX + 1e-9 for a in add):
        raise RuntimeError(f"chain {c.corner} {c.f / 1e9:g} GHz: sweep would exceed "
                           f"{PIN_MAX} dBm (IP1dB {ip1:.1f} dBm)")
    return add


def sweep(corners: Sequence[str], freqs: Sequence[float], s: Settings, root: Path | None = None,
          reuse: bool = False, netlist: str | None = None,
          devices: Sequence | None = None) -> tuple[list[Curve], list]:
    """Run the adaptive drive sweep; returns the curves and the resolved SOA devices.
    `netlist`/`devices` (chain_netlist text and chain_devices list) default to the
    current design's."""
    if netlist is None or devices is None:
        d = ch.design()
        netlist = netlist or ch.chain_netlist(d)
        devices = devices if devices is not None else ch.chain_devices(d)
    devs = chain_soa_devices(netlist, devices)
    private = root is None and not reuse
    if root is None:
        # run folders are named by point, not by design: one folder per netlist (and per
        # process unless reusing), so that concurrent sweeps never share a run folder
        key = hashlib.sha256(netlist.encode()).hexdigest()[:10]
        root = ROOT / (key if reuse else f"{key}_pid{os.getpid()}")
    grid = np.round(np.arange(s.pin_start[0], s.pin_start[1] + 1e-9, s.step), 3)
    todo = {(c, f): list(grid) for c in corners for f in freqs}
    pts: dict[tuple, list[Point]] = {k: [] for k in todo}
    rnd = 0
    while any(todo.values()):
        rnd += 1
        for (c, f), q in _run_settled([(c, f, p) for (c, f), ps in todo.items() for p in ps],
                                      netlist, devs, s, root, reuse, f"chain power sweep ({rnd})"):
            pts[(c, f)].append(q)
        todo = {}
        for k, v in pts.items():
            v.sort(key=lambda q: q.pin_dbm)
            add = _needed(Curve(*k, v), s.step)
            if add:
                todo[k] = add
        if rnd > 12:
            raise RuntimeError("power sweep did not converge to a covering drive range")
    if private:  # raw waveforms are build products; a failed sweep keeps them to look at
        shutil.rmtree(root, ignore_errors=True)
    return [Curve(c, f, pts[(c, f)]) for c in corners for f in freqs], devs


def sweep_design(d: ch.ChainDesign, corners: Sequence[str], freqs: Sequence[float],
                 s: Settings) -> list[Curve]:
    """`sweep` of a chain design variant, its runs kept per netlist (reuse): the benches
    that compare variants read back the designed chain's runs instead of re-simulating."""
    curves, _ = sweep(corners, freqs, s, netlist=ch.chain_netlist(d),
                      devices=ch.chain_devices(d), reuse=True)
    return curves


def _run_settled(cases, netlist, devs, s: Settings, root, reuse, label):
    """Run (corner, f, pin) points; a point whose last two windows still differ is run
    again with the settling time doubled (at most SETTLE_DOUBLINGS times), so that the
    common case stays short and a slow point is simulated as long as it needs."""
    out, settle = [], s.settle_ns
    for k in range(SETTLE_DOUBLINGS + 1):
        st = dataclasses.replace(s, settle_ns=settle)
        sfx = "" if k == 0 else f"_s{settle:g}"
        jobs, meta = [], {}
        for c, f, p in cases:
            j = Job(job_name(c, f, p) + sfx, bench_body(netlist, devs, f, p, st), corner=c)
            jobs.append(j)
            meta[j.name] = (c, f, p)
        res = run_many(jobs, root=root, progress=label + (f", settle {settle:g} ns" if k else ""),
                       reuse=reuse)
        again = []
        for n, (c, f, p) in meta.items():
            try:
                q = reduce(res[n], devs, c, f, p, st)
            except fft.NotSettledError:
                if k == SETTLE_DOUBLINGS:
                    raise
                again.append((c, f, p))
                continue
            q.settle_ns = settle
            out.append(((c, f), q))
        if not again:
            return out
        cases, settle = again, 2 * settle
    raise AssertionError("unreachable")


# --- results ----------------------------------------------------------------------------

def soa_peaks(curves: Sequence[Curve]) -> dict[str, dict[str, dict]]:
    """{corner: {row: {value, where}}} of the largest |VGS|/|VGD|/|VDS| per device kind over
    every drive point up to the sweep top."""
    out: dict[str, dict[str, dict]] = {}
    for c in curves:
        top = sweep_top(c)[2]
        for p in c.points:
            if p.pin_dbm > top + 1e-9:
                continue
            for q in p.soa:
                for k in ("vgs", "vgd", "vds"):
                    row = f"soa_{k}_{q.kind[0]}"
                    v = getattr(q, k)
                    cur = out.setdefault(c.corner, {}).get(row)
                    if cur is None or v > cur["value"]:
                        out[c.corner][row] = {"value": v, "where": (
                            f"{q.name}, f={c.f / 1e9:g} GHz, Pin={p.pin_dbm:.1f} dBm "
                            f"(sweep top {top:.1f} dBm)")}
    return out


def spec_results(figs: Sequence[dict], peaks: dict) -> list[dict]:
    out = []
    for corner in dict.fromkeys(f["corner"] for f in figs):
        fs = [f for f in figs if f["corner"] == corner]

        def worst(key, fn):
            return fn(fs, key=lambda f: f[key])

        a = worst("psat_dbm", min)
        out.append(result("psat", corner, a["psat_dbm"],
                          f"f={a['f_ghz']:g} GHz, Pin={a['pin_at_psat_dbm']:.1f} dBm, "
                          f"slope {a['sat_slope_db_per_db']:.2f} dB/dB at sweep top"))
        a = worst("psat_minus_op1db_db", max)
        out.append(result("psat_minus_op1db", corner, a["psat_minus_op1db_db"],
                          f"f={a['f_ghz']:g} GHz, OP1dB={a['op1db_dbm']:.2f} dBm"))
        a = worst("pae_peak_pct", min)
        out.append(result("pae_peak", corner, a["pae_peak_pct"],
                          f"f={a['f_ghz']:g} GHz, Pin={a['pin_at_pae_peak_dbm']:.1f} dBm, "
                          "PDC whole chain incl. bias"))
        a = worst("ampm_to_op1db_deg", max)
        out.append(result("am_pm", corner, a["ampm_to_op1db_deg"],
                          f"f={a['f_ghz']:g} GHz, IP1dB={a['ip1db_dbm']:.1f} dBm, ref. "
                          f"Pin={a['pin_range_dbm'][0]:.1f} dBm"))
        for row, e in sorted(peaks[corner].items()):
            out.append(result(row, corner, e["value"], e["where"]))
        out.append(result("vdd", corner, VDD, "supply source of the chain power-sweep bench"))
    return out


def write_csv(curves: Sequence[Curve], path: Path) -> Path:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "f_ghz", "pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct",
                    "ampm_deg", "settle_ns"])
        for c in curves:
            for i, p in enumerate(c.points):
                w.writerow([c.corner, f"{c.f / 1e9:g}", f"{p.pin_dbm:.2f}", f"{p.pout_dbm:.3f}",
                            f"{c.gain[i]:.3f}", f"{1e3 * p.pdc:.3f}", f"{100 * p.pae:.3f}",
                            f"{c.ampm[i]:.3f}", f"{p.settle_ns:g}"])
    return path


def plot(curves: Sequence[Curve], figs: Sequence[dict], path: Path, title: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = sorted({c.f for c in curves})
    corners = list(dict.fromkeys(c.corner for c in curves))
    fig, axs = plt.subplots(3, len(freqs), figsize=(3.0 * len(freqs), 7.5), squeeze=False,
                            sharex="col")
    cols = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for c in curves:
        c = Curve(c.corner, c.f, [p for p in c.points if p.pin_dbm <= sweep_top(c)[2] + 1e-9])
        j, col = freqs.index(c.f), cols[corners.index(c.corner) % len(cols)]
        fg = next(f for f in figs if f["corner"] == c.corner and f["f_ghz"] == c.f / 1e9)
        axs[0][j].plot(c.pin, c.pout, "-", color=col, label=f"Pout {c.corner}")
        axs[0][j].plot(c.pin, c.gain, "--", color=col, lw=0.8)
        axs[0][j].plot([fg["ip1db_dbm"]], [fg["op1db_dbm"]], "o", color=col, ms=4)
        axs[1][j].plot(c.pin, 100 * c.pae, "-", color=col, label=c.corner)
        axs[2][j].plot(c.pin, c.ampm, "-", color=col, label=c.corner)
        axs[2][j].axvline(fg["ip1db_dbm"], color=col, lw=0.6, ls=":")
    for j, f in enumerate(freqs):
        axs[0][j].set_title(f"{f / 1e9:g} GHz")
        axs[2][j].set_xlabel("Pin available (dBm)")
        for i in range(3):
            axs[i][j].grid(True, alpha=0.3)
    axs[0][0].set_ylabel("Pout (dBm) —, gain (dB) - -")
    axs[1][0].set_ylabel("PAE (%)")
    axs[2][0].set_ylabel("AM-PM vs small signal (deg)")
    axs[0][0].legend(fontsize=6)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    # 64 colours: the long form's 15 panels stay ~100 kB
    return save_png(fig, path, dpi=72, colours=64)


def run(short: bool, out: Path = OUT, reuse: bool = False, netlist: str | None = None,
        devices: Sequence | None = None) -> list[dict]:
    """The chain's power sweep; writes results_pin_sweep.json, curves.csv, power_sweep.png
    and summary.json into `out` and returns the result rows."""
    t0 = time.time()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    s = SHORT if short else LONG
    corners = SHORT_CORNERS if short else SPEC_CORNERS
    freqs = SHORT_FREQS if short else LONG_FREQS
    curves, devs = sweep(corners, freqs, s, reuse=reuse, netlist=netlist, devices=devices)
    figs = [figures(c) for c in curves]
    peaks = soa_peaks(curves)
    rows = spec_results(figs, peaks)
    write_results(out / "results_pin_sweep.json", BENCH, rows)
    write_csv(curves, out / "curves.csv")
    plot(curves, figs, out / "power_sweep.png",
         f"pa_chain power sweep ({'short' if short else 'long'} form), 50 ohm source/load, "
         "VDD 1.2 V; dots: OP1dB")
    elapsed = time.time() - t0
    summary = {"short": short, "corners": list(corners), "freqs_ghz": [f / 1e9 for f in freqs],
               "settings": dataclasses.asdict(s), "runs": sum(len(c.points) for c in curves),
               "seconds": round(elapsed, 1), "cores": usable_cores(), "workers": default_workers(),
               "soa_devices": [dataclasses.asdict(d) for d in devs], "figures": figs,
               "soa_peaks": peaks}
    (out / "summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    _readme(out, summary, rows)
    return rows


def _readme(out: Path, s: dict, rows: list[dict]):
    """Short README: how it was made, the definitions, the figures and the rows."""
    form = "long" if not s["short"] else "short"
    L = ["# Chain power sweep (pa_chain, bench `pin_sweep`)", "",
         f"Generated by `python -m padriver.benches.chain_large_signal{' --long' if form == 'long' else ''}`"
         f" ({form} form: {', '.join(s['corners'])}; {', '.join(f'{f:g}' for f in s['freqs_ghz'])} GHz;"
         f" {s['settings']['step']:g} dB drive steps) -- {s['runs']} transient runs in "
         f"{s['seconds']:.0f} s with {s['workers']} workers on {s['cores']} cores.", "",
         "Definitions (module docstring of `src/padriver/benches/chain_large_signal.py`): "
         "50 ohm sine source at rfin (Pin = available power), 50 ohm load at rfout, ideal 1.2 V "
         "supply whose mean current gives PDC of the whole chain incl. bias; Pout from a coherent "
         "FFT of the settled rfout voltage (two-window steady-state check); PAE = (Pout - Pin)/PDC; "
         "AM-PM = phase of the rfout fundamental vs the source, minus its value at the lowest "
         "drive, max |.| up to IP1dB; sweep spans IP1dB - 20 dB .. IP1dB + 10 dB; Psat = largest "
         "Pout over it (`slope` = dPout/dPin over the last two points: > 0 means Pout still "
         "rises at the top of the sweep); SOA = peak |VGS|, |VGD|, |VDS| of every device "
         "`chain_devices` lists, over every run.", "",
         "| corner | f (GHz) | G0 (dB) | IP1dB (dBm) | OP1dB (dBm) | Psat (dBm) | slope | "
         "Psat-OP1dB (dB) | PAE peak (%) | AM-PM to OP1dB (deg) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for f in s["figures"]:
        L.append(f"| {f['corner']} | {f['f_ghz']:g} | {f['g0_db']:.2f} | {f['ip1db_dbm']:.2f} | "
                 f"{f['op1db_dbm']:.2f} | {f['psat_dbm']:.2f} | {f['sat_slope_db_per_db']:.2f} | "
                 f"{f['psat_minus_op1db_db']:.2f} | {f['pae_peak_pct']:.2f} | "
                 f"{f['ampm_to_op1db_deg']:.2f} |")
    L += ["", "Result rows (`results_pin_sweep.json`; worst over frequency):", "",
          "| row | corner | value | where |", "|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['row']} | {r['corner']} | {r['value']:.4g} | {r['where']} |")
    L += ["", "Curves: `curves.csv`; figures and SOA peaks: `summary.json`.", "",
          "![power sweep](power_sweep.png)", ""]
    (out / "README.md").write_text("\n".join(L))


def check(out: Path, corners: Sequence[str]) -> tuple[list[dict], int]:
    """Checker records of the rows this bench measures, at the corners it ran; exit status
    (0 all pass, 1 a row fails or is missing)."""
    from ..spec.check import _table_text, evaluate
    recs = [r for r in evaluate([str(Path(out) / "results_pin_sweep.json")], benches=["pin_sweep"])
            if r["corner"] in corners]
    print(_table_text(recs))
    return recs, int(any(r["status"] != "PASS" for r in recs))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true",
                    help="2-6 GHz in 0.5 GHz steps at every spec corner, 2 dB drive steps")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--reuse", action="store_true", help="read back unchanged runs")
    a = ap.parse_args(argv)
    t0 = time.time()
    run(not a.long, a.out, a.reuse)
    s = json.loads((a.out / "summary.json").read_text())
    for f in s["figures"]:
        print(f"{f['corner']:8s} {f['f_ghz']:g} GHz  G0={f['g0_db']:6.2f} dB  "
              f"IP1dB={f['ip1db_dbm']:6.2f}  OP1dB={f['op1db_dbm']:6.2f}  "
              f"Psat={f['psat_dbm']:6.2f} dBm (slope {f['sat_slope_db_per_db']:.2f})  "
              f"PAEpk={f['pae_peak_pct']:6.2f} %  AM-PM={f['ampm_to_op1db_deg']:5.2f} deg")
    print(f"{s['runs']} runs in {time.time() - t0:.0f} s ({s['workers']} workers)")
    return check(a.out, s["corners"])[1]


if __name__ == "__main__":
    sys.exit(main())
