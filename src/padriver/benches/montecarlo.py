"""Monte Carlo on device mismatch, and the centre-tap HD2 bench that uses it.

Engine (`run_mc`)
-----------------
N samples with a fixed base seed: sample i runs as its own deck with `.option seed=<base+i>`
and the kit's `_mismatch` sections (Job(mismatch=True)), so every sample is reproducible on
its own: the same seed gives bit-identical numbers, a re-run with `reuse` reads complete
samples back, and adding samples (larger N) keeps the first ones.  One deck per sample
because the benches here are transients.  The kit's one-run-many-samples form (`dowhile` +
`setseed` + `mc_source`, `set appendwrite`) is also reproducible and pays off only for cheap
analyses: measured for 30 op points of a small pair, 0.25 s in one deck against 2.9 s as 30
decks in series and 0.5 s in parallel on 8 cores; for a transient the simulation dominates.  Samples run in parallel (run_many, progress bar).  A sample whose
simulation or reduction fails fails the whole run, named (McError) — never dropped, because
a dropped sample biases the statistics towards the samples that behave.

Statistics per figure: mean, sigma (ddof = 1), min, max, mean ± 3 sigma, and the worst
sample; CSV of all samples, JSON of the statistics, histogram PNGs.

HD2 at the output-transformer centre tap (`hd2_bench`, spec row hd2_ct)
----------------------------------------------------------------------
A balanced class-AB pair returns its even harmonics as common-mode current through the
output transformer's centre tap; the tap's on-chip decoupling turns that current into a
2f voltage on the supply node, and pair mismatch (delvto, factuo) changes it.  Figures:

* hd2_ct_dbc   = 20 log10(|V_ct(2f)| / |V_load,diff(f)|)  (the spec's definition: voltage
                 at the tap relative to the fundamental across the load)
* ict2_dbc     = 20 log10(|I_tap(2f)| / |I_diff(f)|), I_tap the current in the centre-tap
                 branch, I_diff = (i_p − i_n)/2 the differential primary current
                 (output-stage DUT only: needs current probes at the primary)
* hd2_load_dbc = differential 2f at the load relative to its fundamental (the part of the
                 mismatch that reaches the output)
* gain_db (transducer, Pout / available Pin), pout_dbm at the drive, psat_dbm (Pout at a
  hard drive), iq_ma (quiescent supply current, operating point before the drive).

Output-stage DUT (until the full chain exists): the cascode class-AB stage, a centre-tapped
lumped transformer (model from gen.transformer with parasitics from a stated geometry), a
shunt capacitor across each winding that brings the primary to the load-pull Zopt at 4 GHz
(the matching network's capacitors, ideal here), a 2 × 50 Ω load, and the centre tap fed
from the 1.2 V supply through a bond-wire inductance, decoupled on chip by `c_dec` with its
ESR.  Drive: an ideal differential source (ideal bench balun) behind 2 × 50 Ω at 4 GHz; its
level is set from a nominal power sweep of the same bench to the spec's condition (output
6 dB below the bench's own OP1dB).  The chain DUT (`--dut chain`) takes its centre-tap node
from --ct-node (documented by gen/chain.py).
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import json
import math
import sys
import time
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from ..sim.ngspice import BUILD, REPO, Job, Result, SimError, SweepError, run_many
from . import fft
from .plots import save_png

REPORTS = REPO / "reports" / "mc"
BUILD_MC = BUILD / "mc"
BASE_SEED = 1000  # sample i uses seed BASE_SEED + i

# CI's short form on the chain (spec row hd2_ct at tt_mc): 30 samples from BASE_SEED, 100 RF
# periods (the chain's bias network settles with a ~12 ns time constant, docs/chain.md).
# tests/test_montecarlo.py runs it; its result file is left in SHORT_OUT for the spec gate.
SHORT_N = 30
SHORT_PERIODS = 100
SHORT_OUT = BUILD_MC / "test_short"
SHORT_ROOT = BUILD_MC / "test_short_sim"


def short_argv(out: Path = SHORT_OUT, root: Path = SHORT_ROOT) -> list[str]:
    """Command line of CI's short form (for `main`)."""
    return ["--n", str(SHORT_N), "--seed", str(BASE_SEED), "--dut", "chain",
            "--out", str(out), "--root", str(root), "--periods", str(SHORT_PERIODS)]


class McError(RuntimeError):
    """Monte Carlo samples that failed; `failed` lists their job names."""

    def __init__(self, msg: str, failed: Sequence[str]):
        self.failed = list(failed)
        super().__init__(msg)


# --- engine ------------------------------------------------------------------------------

def seeded(body: str, seed: int) -> str:
    """Deck body with its mismatch seed (`.option seed` makes agauss reproducible per run)."""
    if not (isinstance(seed, (int, np.integer)) and 0 < seed < 2 ** 31):
        raise ValueError(f"seed must be a positive 31-bit integer, got {seed!r}")
    return f".option seed={int(seed)}\n{body.strip()}\n"


@dataclasses.dataclass
class McRun:
    tag: str
    base_seed: int
    mismatch: bool
    corner: str
    samples: list[dict]  # each: index, seed, name, and one entry per figure

    @property
    def keys(self) -> list[str]:
        return [k for k in self.samples[0] if k not in ("index", "seed", "name")]

    def values(self, key: str) -> np.ndarray:
        return np.array([s[key] for s in self.samples], dtype=float)

    def stats(self, key: str, worst: str = "max") -> dict:
        """mean, sigma (ddof=1), min, max, mean ± 3σ and the worst sample ('max' or 'min'
        is the bad direction of this figure)."""
        v = self.values(key)
        if len(v) < 2:
            raise ValueError(f"{self.tag}: statistics need at least 2 samples, have {len(v)}")
        i = int(np.argmax(v) if worst == "max" else np.argmin(v))
        sd = float(np.std(v, ddof=1))
        return {"n": len(v), "mean": float(np.mean(v)), "sigma": sd, "min": float(np.min(v)),
                "max": float(np.max(v)), "mean_plus_3sigma": float(np.mean(v) + 3 * sd),
                "mean_minus_3sigma": float(np.mean(v) - 3 * sd), "worst": float(v[i]),
                "worst_seed": int(self.samples[i]["seed"])}

    def write_csv(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        cols = ["index", "seed"] + self.keys
        with path.open("w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(cols)
            for s in self.samples:
                w.writerow([s["index"], s["seed"]] + [f"{s[k]:.6g}" for k in self.keys])
        return path

    def plot_histograms(self, path: Path, labels: dict[str, str], title: str) -> Path:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        keys = list(labels)
        cols = min(3, len(keys))
        rows = math.ceil(len(keys) / cols)
        fig, axs = plt.subplots(rows, cols, figsize=(3.6 * cols, 2.9 * rows), squeeze=False)
        for ax, k in zip(axs.flat, keys):
            v = self.values(k)
            m, sd = float(np.mean(v)), float(np.std(v, ddof=1))
            ax.hist(v, bins=max(5, min(30, len(v) // 3)), color="tab:blue", alpha=0.8)
            ax.axvline(m, color="k", lw=1)
            for s in (-3, 3):
                ax.axvline(m + s * sd, color="tab:red", ls="--", lw=1)
            ax.set_xlabel(labels[k], fontsize=8)
            ax.set_title(f"μ={m:.4g}  σ={sd:.3g}", fontsize=8)
            ax.tick_params(labelsize=7)
        for ax in list(axs.flat)[len(keys):]:
            ax.axis("off")
        fig.suptitle(f"{title} (N={len(self.samples)}, seeds {self.base_seed}.."
                     f"{self.base_seed + len(self.samples) - 1}; dashed: μ ± 3σ)", fontsize=9)
        fig.tight_layout()
        return save_png(fig, path)


def run_mc(tag: str, body: str, reduce: Callable[[Result], dict], n: int,
           base_seed: int = BASE_SEED, corner: str = "tt", mismatch: bool = True,
           root: Path | None = None, reuse: bool = True, workers: int | None = None,
           progress: str | None = None) -> McRun:
    """Run `n` mismatch samples of one deck body; sample i has seed base_seed + i and job
    name '<tag>_seed<seed>'.  `reduce(result) -> {figure: float}` turns a sample into its
    figures.  Any failing sample raises McError naming every failed sample."""
    if n < 1:
        raise ValueError(f"n must be >= 1, got {n}")
    root = Path(root) if root is not None else BUILD_MC / "sim"
    seeds = [base_seed + i for i in range(n)]
    jobs = [Job(f"{tag}_seed{s}", seeded(body, s), corner=corner, mismatch=mismatch)
            for s in seeds]
    try:
        res = run_many(jobs, root=root, workers=workers, progress=progress or f"MC {tag}",
                       reuse=reuse)
    except SweepError as e:
        raise McError(f"{tag}: {len(e.failures)} of {n} Monte Carlo samples failed "
                      f"(no sample is dropped):\n{e}", sorted(e.failures)) from e
    samples, failed = [], {}
    for i, (s, j) in enumerate(zip(seeds, jobs)):
        try:
            figs = reduce(res[j.name])
            for k, v in figs.items():
                if not math.isfinite(v):
                    raise ValueError(f"figure {k} is not finite ({v})")
        except (ValueError, SimError, fft.NotSettledError) as e:
            failed[j.name] = e
            continue
        samples.append({"index": i, "seed": s, "name": j.name, **figs})
    if failed:
        lines = "\n".join(f"  - {k}: {str(v).splitlines()[0]}" for k, v in sorted(failed.items()))
        raise McError(f"{tag}: {len(failed)} of {n} Monte Carlo samples could not be "
                      f"evaluated (no sample is dropped):\n{lines}\n  first deck: "
                      f"{root / sorted(failed)[0] / 'deck.cir'}", sorted(failed))
    return McRun(tag, base_seed, mismatch, corner, samples)


# --- centre-tap HD2 bench ----------------------------------------------------------------

VDD = 1.2
RS = 50.0  # bench source resistance per side (Ω)
F0 = 4e9
R_LOAD = 100.0  # differential load (2 × 50 Ω to ground)


@dataclasses.dataclass
class McDut:
    """What the HD2 bench needs from a device under test.

    `text` holds every .SUBCKT and `netlist` the instance plus the DUT-side bench elements
    (transformer, load, tap network for the output stage).  The bench adds the drive:
    ideal antiphase sources with DC offset `in_bias` behind RS into nets `inp`/`inn`.
    Load voltage = v(load_p) − v(load_n) across a resistance `r_load`; `ct` is the vector of
    the centre-tap node; `i_tap`/`i_p`/`i_n` optional current vectors (tap branch, primary
    ends); `supplies` the DC sources whose current is the supply current."""

    name: str
    text: str
    netlist: str
    bias: dict[str, float]
    in_bias: float
    load_p: str
    load_n: str
    r_load: float
    ct: str
    supplies: tuple[str, ...]
    i_tap: str | None = None
    i_p: str | None = None
    i_n: str | None = None
    inp: str = "inp"
    inn: str = "inn"
    single_ended: bool = False  # drive only `inp` (one source behind RS)
    saves: tuple[str, ...] = ()


@dataclasses.dataclass(frozen=True)
class OutputXfmr:
    """Output transformer of the output-stage bench: stacked 2:2-turn octagon, d_out 200 µm,
    10 µm tracks (gen.transformer.estimate_parasitics: LTP ≈ 1.37 nH, n = 1, k = 0.75), and
    the shunt capacitors across primary/secondary that make the primary look like the
    output stage's load-pull optimum at 4 GHz (~111 + j23 Ω) into 2 × 50 Ω."""

    turns: float = 2.0
    d_out: float = 200e-6
    width: float = 10e-6
    k: float = 0.75
    k12: float = 0.5
    c_p: float = 0.92e-12  # across the primary (drains), differential
    c_s: float = 0.17e-12  # across the secondary


@dataclasses.dataclass(frozen=True)
class TapNetwork:
    """Supply of the centre tap: on-chip decoupling c_dec (MIM, with ESR) at the tap, fed
    from the ideal 1.2 V through a bond wire l_bond (r_bond) with r_damp across it (the
    lossy package/board feed; it damps the bond-wire/decap resonance near 1.6 GHz)."""

    c_dec: float = 10e-12
    r_esr: float = 0.25
    l_bond: float = 1e-9
    r_bond: float = 0.1
    r_damp: float = 10.0


def output_stage_dut(xf: OutputXfmr = OutputXfmr(), tap: TapNetwork = TapNetwork(),
                     iq: float | None = None, root: Path | None = None) -> McDut:
    """Output stage + centre-tapped output transformer + 2 × 50 Ω load; the gate bias is the
    one that gives the load-pull quiescent current at tt without mismatch (what the replica
    sets on chip)."""
    from ..gen.transformer import WindingGeometry, estimate_parasitics, transformer_ct_subckt
    from . import loadpull as lp
    iq = lp.IQ_OUTPUT if iq is None else iq
    vg = lp.bias_for_current(lp.output_stage_dut(), "tt", iq,
                             root=Path(root) if root else BUILD_MC / "sim")
    stage = lp.output_stage_dut(vg=vg)
    g = WindingGeometry(turns_p=xf.turns, turns_s=xf.turns, d_out=xf.d_out, width=xf.width,
                        k=xf.k)
    e = estimate_parasitics(g)
    xtext = transformer_ct_subckt("pa_xfmr_out", e["ltp"], e["k"], e["n"], k12=xf.k12,
                                  rtp=e["ladder_p"], ctp=e["ctp"], rts=e["ladder_s"],
                                  cts=e["cts"])
    half = R_LOAD / 2
    net = [stage.instance(),
           # current probes at the primary ends and in the tap branch
           "vprp outp xp 0", "vprn outn xn 0",
           "xtout xp xn ctx rfop rfon pa_xfmr_out",
           "vtap ctx ct 0",
           f"cpri xp xn {xf.c_p:.6g}", f"csec rfop rfon {xf.c_s:.6g}",
           f"rlp rfop 0 {half:g}", f"rln rfon 0 {half:g}",
           # centre-tap supply: on-chip decoupling and the bond-wire feed
           f"cdec ct cdx {tap.c_dec:.6g}", f"resr cdx 0 {tap.r_esr:g}",
           f"lbond vddx bx {tap.l_bond:.6g}", f"rbond bx ct {tap.r_bond:g}",
           f"rdamp vddx ct {tap.r_damp:g}", f"vct vddx 0 {VDD:g}"]
    return McDut(name="output_stage", text=stage.text + xtext, netlist="\n".join(net),
                 bias=dict(stage.bias), in_bias=stage.bias["vg"], load_p="rfop",
                 load_n="rfon", r_load=R_LOAD, ct="v(ct)",
                 supplies=("vct",) + tuple(f"v{n}" for n in stage.supplies),
                 i_tap="i(vtap)", i_p="i(vprp)", i_n="i(vprn)")


def chain_dut(ct_node: str = "ct", root: Path | None = None) -> McDut:
    """The full chain from padriver.gen.chain (ports rfin rfout vdd vss; single-ended 50 Ω
    in and out).  `ct_node` is the output transformer's centre-tap net inside the chain
    instance `xdut` (gen/chain.py names it 'ct' -> vector v(xdut.ct)); a name with a dot is
    taken as a full hierarchical path."""
    try:
        from ..gen import chain
    except ImportError as e:
        raise McError(f"--dut chain: padriver.gen.chain cannot be imported ({e}); the full "
                      "chain generator does not exist yet — use --dut output_stage", []) from e
    missing = [a for a in ("chain_netlist", "SUBCKT", "PORTS") if not hasattr(chain, a)]
    if missing:
        raise McError(f"--dut chain: padriver.gen.chain lacks {', '.join(missing)} (the bench "
                      "needs chain_netlist() -> SPICE text, SUBCKT and PORTS)", [])
    ports = tuple(chain.PORTS)
    if set(ports) != {"rfin", "rfout", "vdd", "vss"}:
        raise McError(f"--dut chain: expected ports rfin rfout vdd vss, chain has {ports}", [])
    conn = {"rfin": "inp", "rfout": "rfo", "vdd": "vdd", "vss": "0"}
    node = ct_node if ct_node.startswith("xdut.") else f"xdut.{ct_node}"
    net = [f"xdut {' '.join(conn[p] for p in ports)} {chain.SUBCKT}", "rlo rfo 0 50"]
    return McDut(name="chain", text=chain.chain_netlist(), netlist="\n".join(net),
                 bias={"vdd": VDD}, in_bias=0.0, load_p="rfo", load_n="0", r_load=50.0,
                 ct=f"v({node})", supplies=("vvdd",), single_ended=True)


def hd2_body(dut: McDut, amp: float, amp_sat: float | None, f: float = F0, periods: int = 40,
             window: int = 6, ppp: int = 40) -> str:
    """Deck body: operating point (quiescent current), a transient at drive `amp` (per-side
    open-circuit source amplitude) and, if `amp_sat` is given, a second at that drive."""
    T = 1 / f
    tstop = periods * T
    tstart = (periods - 2 * window - 0.5) * T
    tr = 6 * T  # raised-cosine start: an abrupt start rings the tap network
    env = f"(time < {tr:.6g} ? 0.5 * (1 - cos({math.pi / tr:.6g} * time)) : 1)"
    w = 2 * math.pi * f
    src = [f"vamp amp 0 {amp:.6g}",
           f"bsp sp 0 v = {dut.in_bias:.6g} + v(amp) * {env} * sin({w:.6g} * time)",
           f"bsn sn 0 v = {dut.in_bias:.6g} - v(amp) * {env} * sin({w:.6g} * time)",
           f"rsp sp {dut.inp} {RS:g}", f"rsn sn {dut.inn} {RS:g}"]
    if dut.single_ended:
        src = [src[0], src[1], src[3]]
    bias = [f"v{n} {n} 0 {v:.6g}" for n, v in dut.bias.items()]
    sup = [f"i({s})" for s in dut.supplies]
    saves = [f"v({dut.load_p})", dut.ct, *sup]
    if dut.load_n != "0":
        saves.append(f"v({dut.load_n})")
    saves += [x for x in (dut.i_tap, dut.i_p, dut.i_n) if x] + list(dut.saves)
    saves = list(dict.fromkeys(s.lower() for s in saves))
    tran = f"tran {T / ppp:.6g} {tstop:.6g} {tstart:.6g} {T / ppp:.6g}"
    ctl = ["op", f"write op.raw {' '.join(sup)}", tran, f"write tran1.raw {' '.join(saves)}"]
    if amp_sat is not None:
        ctl += [f"alter vamp dc = {amp_sat:.6g}", tran, f"write tran2.raw {' '.join(saves)}"]
    return "\n".join([dut.text.strip(), dut.netlist, *bias, *src,
                      f".save {' '.join(saves)}", ".control", *ctl, ".endc"])


def amp_for_pin(pin_dbm: float, single_ended: bool = False) -> float:
    """Per-side open-circuit amplitude for an available power: differential
    P = (2A)² / (8 · 2 RS); single-ended P = A² / (8 RS)."""
    p = 1e-3 * 10 ** (pin_dbm / 10)
    return math.sqrt(p * 8 * RS) if single_ended else math.sqrt(p * 16 * RS) / 2


def pin_of_amp(amp: float, single_ended: bool = False) -> float:
    return amp ** 2 / (8 * RS) if single_ended else (2 * amp) ** 2 / (16 * RS)


def _settled(t, y, f, window, k, what, rtol=0.02, floor=0.0) -> complex:
    """Phasor of harmonic k over the last window, after checking that the window before
    gives the same phasor within rtol (the DC of a supply node would hide a 2f change from
    fft.steady_spectrum's common scale)."""
    last = fft.spectrum(t, y, f, window, n_harm=max(k, 2))
    prev = fft.spectrum(t, y, f, window, n_harm=max(k, 2), t_stop=last.t_start)
    d = abs(last.h[k] - prev.h[k])
    if d > rtol * abs(last.h[k]) + floor:
        raise fft.NotSettledError(f"{what}: harmonic {k} differs by {d:.3g} between the last "
                                  f"two windows ({abs(last.h[k]):.3g}); simulate longer")
    return complex(last.h[k])


def reduce_hd2(res: Result, dut: McDut, amp: float, amp_sat: float | None, f: float = F0,
               window: int = 6) -> dict:
    figs = {}
    iq = 0.0
    for s in dut.supplies:
        iq -= float(res.vec(f"i({s})", "op.raw")[0])
    figs["iq_ma"] = 1e3 * iq

    def vload(raw):
        v = res.vec(f"v({dut.load_p})", raw)
        return v - res.vec(f"v({dut.load_n})", raw) if dut.load_n != "0" else v

    t = res.vec("time", "tran1.raw")
    what = res.name
    vl = vload("tran1.raw")
    vl1 = _settled(t, vl, f, window, 1, what, rtol=3e-3)
    vl2 = _settled(t, vl, f, window, 2, what, floor=1e-3 * abs(vl1))
    vct2 = _settled(t, res.vec(dut.ct, "tran1.raw"), f, window, 2, what, floor=1e-4 * abs(vl1))
    pout = abs(vl1) ** 2 / (2 * dut.r_load)
    pin = pin_of_amp(amp, dut.single_ended)
    figs["hd2_ct_dbc"] = 20 * math.log10(abs(vct2) / abs(vl1))
    figs["hd2_load_dbc"] = 20 * math.log10(max(abs(vl2), 1e-12) / abs(vl1))
    figs["pout_dbm"] = fft.dbm(pout)
    figs["gain_db"] = 10 * math.log10(pout / pin)
    if dut.i_tap and dut.i_p and dut.i_n:
        ip, inn = res.vec(dut.i_p, "tran1.raw"), res.vec(dut.i_n, "tran1.raw")
        id1 = _settled(t, (ip - inn) / 2, f, window, 1, what, rtol=3e-3)
        it2 = _settled(t, res.vec(dut.i_tap, "tran1.raw"), f, window, 2, what,
                       floor=1e-4 * abs(id1))
        figs["ict2_dbc"] = 20 * math.log10(abs(it2) / abs(id1))
    if amp_sat is not None:
        t2 = res.vec("time", "tran2.raw")
        v2 = _settled(t2, vload("tran2.raw"), f, window, 1, what, rtol=3e-3)
        figs["psat_dbm"] = fft.dbm(abs(v2) ** 2 / (2 * dut.r_load))
    return figs


# --- drive level from the bench's own compression ------------------------------------------

# wide enough for the output stage alone (G ~ 10 dB) and the whole chain (G ~ 20 dB)
SWEEP_PIN = tuple(float(x) for x in np.arange(-30.0, 10.01, 2.0))
BACKOFF_DB = 6.0  # spec hd2_ct: total output 6 dB below OP1dB
SAT_OVER_IP1DB = 6.0  # the 'Psat' drive: 6 dB above the input 1-dB point


def drive_level(dut: McDut, root: Path | None = None, f: float = F0,
                pins: Sequence[float] = SWEEP_PIN, backoff_db: float = BACKOFF_DB,
                periods: int = 40) -> dict:
    """Nominal (tt, no mismatch) power sweep of the bench: OP1dB, and the available input
    power at which Pout = OP1dB − backoff (interpolated on the measured Pout(Pin))."""
    root = Path(root) if root is not None else BUILD_MC / "sim"
    jobs = {}
    for p in pins:
        a = amp_for_pin(p, dut.single_ended)
        jobs[f"drive_{dut.name}_pin{p:+.1f}".replace("+", "p").replace("-", "m")] = (p, a)
    res = run_many([Job(n, hd2_body(dut, a, None, f, periods)) for n, (p, a) in jobs.items()],
                   root=root, progress=f"power sweep {dut.name}", reuse=True)
    pin = np.array([p for p, _ in jobs.values()])
    pout = np.array([reduce_hd2(res[n], dut, a, None, f)["pout_dbm"]
                     for n, (_, a) in jobs.items()])
    ip1, op1 = fft.p1db(pin, pout - pin)
    target = op1 - backoff_db
    # monotonic where the drive is interpolated (up to the first sample above the target);
    # deep in saturation Pout may dip by hundredths of a dB, which does not matter here
    above = np.flatnonzero(pout > target)
    if not (pout[0] < target) or len(above) == 0 or np.any(np.diff(pout[:above[0] + 1]) <= 0):
        raise McError(f"{dut.name}: Pout {pout[0]:.2f}..{pout[-1]:.2f} dBm does not bracket "
                      f"the target {target:.2f} dBm monotonically (Pout: "
                      f"{', '.join(f'{p:.2f}' for p in pout)})", [])
    pin_drive = float(np.interp(target, pout[:above[0] + 1], pin[:above[0] + 1]))
    return {"op1db_dbm": op1, "ip1db_dbm": ip1, "g0_db": float(np.mean((pout - pin)[:3])),
            "psat_sweep_dbm": float(np.max(pout)), "pout_target_dbm": target,
            "pin_drive_dbm": pin_drive, "pin_sat_dbm": ip1 + SAT_OVER_IP1DB,
            "sweep": {"pin_dbm": pin.tolist(), "pout_dbm": pout.tolist()}}


# --- the bench ----------------------------------------------------------------------------

# figure -> (label, bad direction)
FIGURES = {
    "hd2_ct_dbc": ("HD2 at centre tap, V_ct(2f)/V_load(f) (dBc)", "max"),
    "ict2_dbc": ("tap current I_ct(2f)/I_diff(f) (dBc)", "max"),
    "hd2_load_dbc": ("differential HD2 at load (dBc)", "max"),
    "gain_db": ("transducer gain at drive (dB)", "min"),
    "pout_dbm": ("Pout at drive (dBm)", "min"),
    "psat_dbm": ("Psat: Pout at IP1dB + 6 dB (dBm)", "min"),
    "iq_ma": ("quiescent supply current (mA)", "max"),
}
DUTS = ("output_stage", "chain")


def make_dut(kind: str, ct_node: str | None = None, root: Path | None = None) -> McDut:
    if kind == "output_stage":
        return output_stage_dut(root=root)
    if kind == "chain":
        from padriver.gen.chain import CT_NODE
        return chain_dut(ct_node or CT_NODE, root=root)
    raise ValueError(f"unknown DUT '{kind}' (use one of {', '.join(DUTS)})")


def hd2_mc(dut: McDut, n: int, base_seed: int = BASE_SEED, mismatch: bool = True,
           root: Path | None = None, reuse: bool = True, workers: int | None = None,
           drive: dict | None = None, sat: bool = True, periods: int = 40) -> tuple[McRun, dict]:
    """Monte Carlo of the centre-tap HD2 bench; returns the run and the drive record."""
    root = Path(root) if root is not None else BUILD_MC / "sim"
    drive = drive or drive_level(dut, root, periods=periods)
    amp = amp_for_pin(drive["pin_drive_dbm"], dut.single_ended)
    amp_sat = amp_for_pin(drive["pin_sat_dbm"], dut.single_ended) if sat else None
    tag = f"hd2_{dut.name}" + ("" if mismatch else "_nomm")
    kw = dict(mismatch=mismatch, root=root, reuse=reuse, workers=workers)
    mcr = run_mc(tag, hd2_body(dut, amp, None, periods=periods),
                 lambda r: reduce_hd2(r, dut, amp, None), n, base_seed,
                 progress=f"MC HD2 {dut.name}", **kw)
    if amp_sat is not None:
        # the hard-drive transient is a deck of its own with the same seed (= the same
        # mismatch draw): a second analysis in one deck re-solves the operating point from
        # the previous state, where a self-biased DUT may settle in its zero-current state
        sat_run = run_mc(tag + "_sat", hd2_body(dut, amp_sat, None, periods=periods),
                         lambda r: {"psat_dbm": reduce_hd2(r, dut, amp_sat, None)["pout_dbm"]},
                         n, base_seed, progress=f"MC Psat {dut.name}", **kw)
        for s, q in zip(mcr.samples, sat_run.samples):
            assert s["seed"] == q["seed"]
            s["psat_dbm"] = q["psat_dbm"]
    return mcr, drive


def stats_of(mcr: McRun) -> dict:
    """Statistics of every bench figure, each with its bad direction for the worst case."""
    return {k: mcr.stats(k, FIGURES[k][1]) for k in mcr.keys if k in FIGURES}


def write_reports(mcr: McRun, drive: dict, out: Path, runtime_s: float) -> dict:
    from ..spec.results import result, write_results
    out = Path(out)
    stats = stats_of(mcr)
    name = mcr.tag
    mcr.write_csv(out / f"{name}_samples.csv")
    mcr.plot_histograms(out / f"{name}_hist.png",
                        {k: FIGURES[k][0] for k in FIGURES if k in mcr.keys},
                        f"{name}: mismatch Monte Carlo, 4 GHz")
    rec = {"bench": "mc_hd2", "dut": name, "corner": "tt_mc" if mcr.mismatch else "tt",
           "n": len(mcr.samples), "base_seed": mcr.base_seed,
           "seed_scheme": "sample i: .option seed = base_seed + i, one deck per sample",
           "f_ghz": F0 / 1e9, "drive": drive, "runtime_s": round(runtime_s, 1),
           "definitions": {
               "hd2_ct_dbc": "20log10(|V_ct(2f)| / |V_load,diff(f)|), V_ct = centre-tap node "
                             "voltage (tap decoupled on chip), V_load across the load",
               "ict2_dbc": "20log10(|I_tap(2f)| / |(i_p - i_n)/2 (f)|): 2f current in the "
                           "centre-tap branch vs the differential primary current",
               "hd2_load_dbc": "differential 2f across the load vs the fundamental",
               "gain_db": "Pout / available Pin (bench source 2 x 50 Ohm) at the drive",
               "psat_dbm": "Pout at Pin = IP1dB + 6 dB",
               "iq_ma": "supply current at the operating point (no drive)"},
           "stats": stats}
    (out / f"{name}_stats.json").write_text(json.dumps(rec, indent=1) + "\n")
    if mcr.mismatch:
        s = stats["hd2_ct_dbc"]
        write_results(out / "results.json", f"mc_hd2:{name.removeprefix('hd2_')}", [
            result("hd2_ct", "tt_mc", s["mean_plus_3sigma"],
                   f"mean + 3 sigma over N={s['n']} mismatch samples (seeds {mcr.base_seed}.."
                   f"{mcr.base_seed + s['n'] - 1}), DUT {name.removeprefix('hd2_')}, "
                   f"4 GHz, Pout {drive['pout_target_dbm']:.2f} dBm = OP1dB - "
                   f"{BACKOFF_DB:g} dB")])
    return rec


def print_stats(rec: dict) -> None:
    print(f"{rec['dut']} N={rec['n']} seeds {rec['base_seed']}..{rec['base_seed'] + rec['n'] - 1}"
          f"  drive Pin={rec['drive']['pin_drive_dbm']:.2f} dBm (OP1dB "
          f"{rec['drive']['op1db_dbm']:.2f} dBm)")
    for k, s in rec["stats"].items():
        print(f"  {k:13s} mean {s['mean']:9.3f}  sigma {s['sigma']:7.4f}  min {s['min']:9.3f}"
              f"  max {s['max']:9.3f}  mean+3s {s['mean_plus_3sigma']:9.3f}"
              f"  worst {s['worst']:9.3f} (seed {s['worst_seed']})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m padriver.benches.montecarlo",
        description="Mismatch Monte Carlo of HD2 at the output-transformer centre tap "
                    "-> reports/mc (spec row hd2_ct, corner tt_mc)")
    ap.add_argument("--n", type=int, default=30, help="number of samples (CI: 30)")
    ap.add_argument("--seed", type=int, default=BASE_SEED, help="base seed (sample i: seed+i)")
    ap.add_argument("--dut", choices=DUTS, default="output_stage")
    ap.add_argument("--ct-node", default=None,
                    help="centre-tap net inside the chain instance (--dut chain; default: gen.chain.CT_NODE,"
                         " below the pa_chain instance)")
    ap.add_argument("--no-mismatch", action="store_true",
                    help="nominal models (mos_tt): every sample must be identical")
    ap.add_argument("--periods", type=int, default=40,
                    help="transient length in RF periods (a chain with a slow bias settling "
                         "needs more: the bench checks the last two windows agree)")
    ap.add_argument("--fresh", action="store_true", help="simulate every sample again")
    ap.add_argument("--out", type=Path, default=REPORTS)
    ap.add_argument("--root", type=Path, default=None, help="run folders (default build/mc/sim)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        dut = make_dut(a.dut, a.ct_node, a.root)
        mcr, drive = hd2_mc(dut, a.n, a.seed, mismatch=not a.no_mismatch, root=a.root,
                            reuse=not a.fresh, periods=a.periods)
    except McError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    rec = write_reports(mcr, drive, a.out, time.time() - t0)
    print_stats(rec)
    print(f"Monte Carlo done in {time.time() - t0:.0f} s -> {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
