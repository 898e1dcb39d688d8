"""AM-PM of the output stage and its pmos gate-capacitance compensation.

Three parts:

1. Small-signal C-V (AC at F_CV with a DC sweep of the gate): Cgg per side of the NMOS input
   (the whole stage without pmos, cascode on, drains on a choke with Re(Zopt)/2 per side to AC
   ground, so the Miller part is the real one) and Cgg of a unit lv pmos (gate on the sweep,
   source/drain at a candidate potential v_comp, n-well at VDD) for a grid of v_comp.
   Choice of (v_comp, w_comp): the quasi-static effective capacitance at the fundamental for
   a gate swing v = Vb + A cos θ is the describing function
        C_eff(A) = (2/π) ∫_0^π C(Vb + A cos θ) sin²θ dθ,
   and AM-PM from the input follows its change with A.  The pair minimising the spread of
   C_eff(A) of the sum over 0 < A ≤ A_SWING around the chain's class-AB bias (chain.IQ_OUT) is chosen, under
   a budget on the capacitance the pmos adds (C_BUDGET × the NMOS C_in): the inter-stage
   transformer has to resonate C_in at 6 GHz.  The plain spread of C_nmos + C_pmos over
   Vb ± A_SWING is reported as well.
2. Large-signal C_in per side versus drive (fundamental gate current / gate voltage from the
   coherent FFT of the load-pull bench, loadpull.reduce) with and without the pmos.
3. AM-AM and AM-PM versus available input power for several quiescent currents (the replica
   sets the gate bias per current), at 2/4/6 GHz, into the tt Zopt of reports/loadpull/
   zopt.json, with and without the pmos; AM-PM up to OP1dB against the spec row am_pm.

The stage is the chain's own output stage (chain.output_stage_params).  Its compensation
was chosen on the chain (docs/chain.md: 100 um, S/D 1.05 V in round 5, 1.0 V in round 7,
against AM-PM and the pmos |VGS| of the whole chain), not by the quasi-static C-V pick of
part 1; the long form therefore runs both, and no pmos.  Only the designed stage at the
design current is held against the am_pm row (its condition); the other currents are the
study.
Short form (CI): 4 GHz, 0.6 and 1.0 x the design current, nine drive levels, designed
compensation and none.  Long form: 0.35 / 0.6 / 1.0 / 1.2 x, 2/4/6 GHz, the full drive
range, and the C-V pick.
Results: reports/ampm/{cv.json,cv.csv,cv.png,ampm.json,ampm.csv,cin_drive.png,ampm.png}.
"""
from __future__ import annotations

import csv
import dataclasses
import json
import math
import time
from pathlib import Path
from typing import Sequence

import numpy as np

from ..gen import chain as ch
from ..gen.output_stage import OutputStageParams, mos_params
from ..sim.ngspice import BUILD, Job, run_many
from . import fft
from . import loadpull as lp
from . import power_sweep as ps
from .plots import save_png

REPORTS = Path(__file__).resolve().parents[3] / "reports" / "ampm"
ROOT = BUILD / "ampm" / "sim"

F_CV = 4e9
CV_VG = np.round(np.arange(0.0, 1.2001, 0.025), 4)
CV_VCOMP = np.round(np.arange(0.80, 1.2001, 0.025), 4)
W_UNIT = 10e-6  # pmos width of the C-V deck; Cgg scales with W at a fixed finger width
W_GRID = np.arange(0.0, 300.01e-6, 2e-6)
A_SWING = 0.45  # per-side gate amplitude (V) near IP1dB (Pin,av ≈ 0 dBm; measured in part 3)
C_BUDGET = 0.6  # pmos may add at most this fraction of the NMOS small-signal C_in
IQ_BIAS = ch.IQ_OUT  # the chain's class-AB point (the replica's design current)
AMPM_LIMIT = 10.0  # deg, spec row am_pm (spec/spec.json)

# quiescent currents of the sweep: fractions of the design current (off-design currents are
# reported, not held against the row: the am_pm row's condition is the designed bias)
IQS_LONG = tuple(r * IQ_BIAS for r in (0.35, 0.6, 1.0, 1.2))
FREQS_LONG = (2e9, 4e9, 6e9)
PIN_LONG = np.arange(-20.0, 16.01, 2.0)  # low currents expand by ~2 dB: drive far to reach P1dB
IQS_SHORT = tuple(r * IQ_BIAS for r in (0.6, 1.0))
FREQS_SHORT = (4e9,)
PIN_SHORT = np.array([-20.0, -14.0, -8.0, -2.0, 2.0, 5.0, 8.0, 11.0, 14.0])


def bare_stage() -> OutputStageParams:
    """The chain's output stage without its compensation pmos."""
    return dataclasses.replace(ch.output_stage_params(), w_comp=0.0)


# --- 1. small-signal C-V -----------------------------------------------------------------

def _ac_loop(alters: Sequence[str], probe: str) -> list[str]:
    """One AC point per gate voltage, all appended as plots of cv.raw."""
    out = ["set appendwrite"]
    for v in CV_VG:
        out += [a.format(v=v) for a in alters]
        out += [f"ac lin 1 {F_CV:g} {F_CV:g}", f"write cv.raw i({probe})"]
    return out


def cv_nmos_job(z_load: complex) -> Job:
    """Cgg per side of the stage without pmos: differential AC on the gates (±1 V), gate DC
    swept together with vg (no DC current in the bias rppd); drains on an ideal choke, AC
    load Re(Z)/2 per side."""
    dut = lp.output_stage_dut(bare_stage())
    r = z_load.real / 2
    body = "\n".join([
        dut.text, dut.instance(), "vvg vg 0 0.6", f"vdd vdd 0 {lp.VDD}",
        "vgp inp 0 dc 0.6 ac 1", "vgn inn 0 dc 0.6 ac -1",
        "lfp outp vdd 1u", "lfn outn vdd 1u",
        f"rlp outp xp {r:.6g}", "cxp xp 0 1u", f"rln outn xn {r:.6g}", "cxn xn 0 1u",
        ".control", *_ac_loop(["alter vgp dc = {v}", "alter vgn dc = {v}",
                               "alter vvg dc = {v}"], "vgp"), ".endc"])
    return Job("cv_nmos", body)


def cv_pmos_job(v_comp: float) -> Job:
    p = mos_params(W_UNIT, OutputStageParams().wf, OutputStageParams().l_comp)
    body = "\n".join([
        f"vdd vdd 0 {lp.VDD}", f"vsd sd 0 {v_comp:.4f}", "vgp g 0 dc 0.6 ac 1",
        f"xm sd g sd vdd sg13_lv_pmos w={float(p.w):.6g} l={float(p.l):.6g} ng={int(p.ng)}",
        ".control", *_ac_loop(["alter vgp dc = {v}"], "vgp"), ".endc"])
    return Job(f"cv_pmos_{v_comp:.3f}", body)


def _cgg(res) -> np.ndarray:
    plots = res.plots["cv.raw"]
    if len(plots) != len(CV_VG):
        raise RuntimeError(f"{res.name}: {len(plots)} AC plots for {len(CV_VG)} gate voltages")
    # the source current flows out of + into the gate: I_gate = -i(v)
    return np.array([-p["i(vgp)"][0].imag for p in plots]) / (2 * math.pi * F_CV)


def c_eff(vg: np.ndarray, c: np.ndarray, vb: float, amps: np.ndarray) -> np.ndarray:
    """Describing-function (fundamental) capacitance of C(v) for v = vb + A cos θ."""
    th = np.linspace(0.0, math.pi, 721)
    out = []
    for a in np.atleast_1d(amps):
        v = vb + a * np.cos(th)
        if v.min() < vg[0] - 1e-9 or v.max() > vg[-1] + 1e-9:
            raise ValueError(f"swing {vb:.3f} ± {a:.3f} V leaves the C-V range")
        out.append(np.trapezoid(np.interp(v, vg, c) * np.sin(th) ** 2, th) * 2 / math.pi)
    return np.array(out)


def spread(x: np.ndarray) -> float:
    """Peak-to-peak relative to the first (small-signal) value."""
    return float(np.ptp(x) / x[0])


@dataclasses.dataclass
class CV:
    vg: np.ndarray
    c_nmos: np.ndarray  # F per side
    c_pmos: dict  # v_comp -> F per metre of pmos width
    vb: float  # gate bias for IQ_BIAS


def cv_sweep(vb: float, z_load: complex, root: Path = ROOT) -> CV:
    jobs = [cv_nmos_job(z_load)] + [cv_pmos_job(v) for v in CV_VCOMP]
    res = run_many(jobs, root=root, progress="C-V", reuse=True)
    cp = {float(v): _cgg(res[f"cv_pmos_{v:.3f}"]) / W_UNIT for v in CV_VCOMP}
    return CV(CV_VG, _cgg(res["cv_nmos"]), cp, vb)


def choose(cv: CV, a_max: float = A_SWING, budget: float = C_BUDGET) -> dict:
    """(v_comp, w_comp) that minimise the spread of C_eff(A) of the sum, within the budget."""
    amps = np.linspace(0.01, a_max, 24)
    cn = c_eff(cv.vg, cv.c_nmos, cv.vb, amps)
    c0 = float(np.interp(cv.vb, cv.vg, cv.c_nmos))
    best = None
    table = []
    for vs, c in cv.c_pmos.items():
        cpe = c_eff(cv.vg, c, cv.vb, amps)
        cands = []
        for w in W_GRID:
            if w * cpe[0] > budget * cn[0]:
                break
            cands.append((spread(cn + w * cpe), float(w)))
        sp, w = min(cands)
        table.append({"v_comp": vs, "w_best_um": w * 1e6, "ceff_spread_pct": 100 * sp,
                      "c_added_ff": 1e15 * w * float(np.interp(cv.vb, cv.vg, c))})
        if best is None or sp < best[0]:
            best = (sp, vs, w)
    sp, vs, w = best
    win = (cv.vg >= cv.vb - a_max - 1e-9) & (cv.vg <= cv.vb + a_max + 1e-9)
    csum = cv.c_nmos + w * cv.c_pmos[vs]
    return {"vb": cv.vb, "a_swing": a_max, "budget": budget, "v_comp": vs,
            "w_comp_um": w * 1e6, "c_nmos_at_vb_ff": 1e15 * c0,
            "c_sum_at_vb_ff": 1e15 * float(np.interp(cv.vb, cv.vg, csum)),
            "ceff_spread_nmos_pct": 100 * spread(cn),
            "ceff_spread_sum_pct": 100 * sp,
            "cv_window_spread_nmos_pct": 100 * float(np.ptp(cv.c_nmos[win]) / c0),
            "cv_window_spread_sum_pct": 100 * float(np.ptp(csum[win])
                                                    / np.interp(cv.vb, cv.vg, csum)),
            "per_v_comp": table}


def ceff_curve(cv: CV, vs: float | None, w: float, a_max: float = 0.5):
    amps = np.linspace(0.01, a_max, 30)
    c = cv.c_nmos + (w * cv.c_pmos[vs] if vs is not None and w > 0 else 0)
    return amps, c_eff(cv.vg, c, cv.vb, amps)


def write_cv(cv: CV, pick: dict, out: Path = REPORTS) -> None:
    out.mkdir(parents=True, exist_ok=True)
    with (out / "cv.csv").open("w", newline="") as fh:
        wr = csv.writer(fh)
        vs_list = sorted(cv.c_pmos)
        wr.writerow(["vg", "c_nmos_ff"] + [f"c_pmos_ff_per_um_vcomp{v:.3f}" for v in vs_list])
        for i, v in enumerate(cv.vg):
            wr.writerow([f"{v:.3f}", f"{1e15 * cv.c_nmos[i]:.2f}"]
                        + [f"{1e9 * cv.c_pmos[s][i]:.4f}" for s in vs_list])
    lp.write_json(out / "cv.json", {
        "note": "Cgg per side at 4 GHz vs gate DC voltage; NMOS = whole stage without pmos "
                "(cascode, Re(Zopt)/2 drain load); pmos S/D at v_comp, n-well at VDD. "
                "Spreads: C_eff(A) describing function over 0 < A <= a_swing, and the plain "
                "C-V over vb +- a_swing.",
        **pick})


def plot_cv(cv: CV, pick: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vs, w = pick["v_comp"], pick["w_comp_um"] * 1e-6
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4.2))
    a1.plot(cv.vg, 1e15 * cv.c_nmos, "k", lw=2, label="NMOS input (no pmos)")
    for v in (0.85, 0.9, 0.95, 1.0, 1.1, 1.2):
        if v in cv.c_pmos:
            a1.plot(cv.vg, 1e15 * w * cv.c_pmos[v], "--", lw=1,
                    label=f"pmos {w * 1e6:.0f} µm, S/D {v:.2f} V")
    a1.plot(cv.vg, 1e15 * (cv.c_nmos + w * cv.c_pmos[vs]), "r", lw=2,
            label=f"sum, S/D {vs:.3f} V")
    a1.plot(cv.vg, 1e15 * (cv.c_nmos + w * cv.c_pmos[max(cv.c_pmos)]), "b:", lw=1.5,
            label=f"sum, S/D {max(cv.c_pmos):.2f} V")
    a1.axvspan(cv.vb - pick["a_swing"], cv.vb + pick["a_swing"], color="0.9")
    a1.axvline(cv.vb, color="0.5", lw=0.8)
    a1.set_xlabel("gate DC voltage (V)")
    a1.set_ylabel("Cgg per side (fF) @ 4 GHz")
    a1.legend(fontsize=6.5)
    a1.grid(alpha=0.3)
    a1.set_title(f"C-V (grey: bias {cv.vb:.3f} V ± {pick['a_swing']} V)", fontsize=9)
    for lab, v_, w_, st in (("NMOS only", None, 0, "k"),
                            (f"+ pmos {w * 1e6:.0f} µm S/D {vs:.3f} V", vs, w, "r"),
                            (f"+ pmos {w * 1e6:.0f} µm S/D {max(cv.c_pmos):.2f} V",
                             max(cv.c_pmos), w, "b:")):
        a, c = ceff_curve(cv, v_, w_)
        a2.plot(a, 100 * (c / c[0] - 1), st, label=lab)
    a2.axvline(pick["a_swing"], color="0.5", lw=0.8)
    a2.set_xlabel("gate amplitude per side (V)")
    a2.set_ylabel("C_eff(A) / C_eff(0) − 1 (%)")
    a2.set_title("quasi-static describing-function C_eff", fontsize=9)
    a2.legend(fontsize=7)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    save_png(fig, path)
    return path


# --- 2./3. large signal --------------------------------------------------------------------

def tt_loads(freqs: Sequence[float]) -> dict[float, complex]:
    recs = json.loads((lp.REPORTS / "zopt.json").read_text())["records"]
    loads = {r["f_ghz"] * 1e9: complex(r["zopt_diff"]["re"], r["zopt_diff"]["im"])
             for r in recs if r["stage"] == "output_stage" and r["corner"] == "tt"}
    missing = [f for f in freqs if f not in loads]
    if missing:
        raise RuntimeError(f"zopt.json lacks tt output-stage records at {missing} Hz")
    return {f: loads[f] for f in freqs}


def to_op1db(c: ps.Curve, y: np.ndarray) -> np.ndarray:
    """Values of y from the lowest drive up to IP1dB, with y interpolated at IP1dB."""
    ip1, _ = fft.p1db(c.pin_dbm, c.gain_db)
    keep = c.pin_dbm < ip1
    return np.append(y[keep], np.interp(ip1, c.pin_dbm, y))


def figures(c: ps.Curve, variant: str, iq: float) -> dict:
    f = c.figures()
    cin = to_op1db(c, c.cin_ff)
    vin = to_op1db(c, np.array([p.vin for p in c.points]))
    f.update({"variant": variant, "iq_ma": iq * 1e3,
              "cin_spread_to_op1db_pct": 100 * spread(cin),
              "gate_amp_at_ip1db_v": float(vin[-1] / 2),
              "ampm_limit_deg": AMPM_LIMIT})
    return f


def ampm_sweep(variants: dict, iqs: Sequence[float], freqs: Sequence[float],
               pin: np.ndarray, root: Path = ROOT, periods: int = 30,
               window: int = 6) -> tuple[list[dict], dict]:
    """Power sweeps for every variant x quiescent current, each a parallel batch of
    load-pull bench points (loadpull.run_points); returns figure records and the curves keyed
    (variant, iq)."""
    loads = tt_loads(freqs)
    amps = ps.amps_for_pin(pin)
    pts: dict = {}
    for vname, p in variants.items():
        for iq in iqs:
            dut = lp.output_stage_for_corner(p, iq, root=root)("tt")
            tag = f"am_{vname}_{iq * 1e3:g}mA".replace(" ", "_").replace(".", "p")
            cases = [("tt", f, z, float(a)) for f, z in loads.items() for a in amps]
            # the load-pull point runner: parallel, a slow point re-run with a longer record
            got = lp.run_points(lambda _c, d=dut: d, cases, tag, root=root, periods=periods,
                                window=window, progress=f"AM-PM {vname}, {iq * 1e3:g} mA")
            for (_, f, _, _), pt in zip(cases, got):
                pts.setdefault(((vname, iq), f), []).append(pt)
    recs, curves = [], {}
    for vname in variants:
        for iq in iqs:
            cs = []
            for f, z in loads.items():
                sel = sorted(pts[((vname, iq), f)], key=lambda q: q.amp)
                pi = np.array([fft.dbm(q.pin) for q in sel])
                po = np.array([fft.dbm(q.pout) for q in sel])
                ph = np.unwrap(np.array([q.phase for q in sel]))
                cs.append(ps.Curve(f, "tt", z, pi, po, po - pi, np.array([q.pae for q in sel]),
                                   np.degrees(ph - ph[0]),
                                   np.array([q.cin for q in sel]) * 1e15, sel))
            curves[(vname, iq)] = cs
            recs += [figures(c, vname, iq) for c in cs]
    return recs, curves


def write_ampm(recs: list[dict], curves: dict, out: Path = REPORTS) -> None:
    out.mkdir(parents=True, exist_ok=True)
    lp.write_json(out / "ampm.json", {"figures": recs})
    with (out / "ampm.csv").open("w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["variant", "iq_ma", "f_ghz", "pin_dbm", "pout_dbm", "gain_db", "pae",
                     "ampm_deg", "cin_ff", "vgate_peak_v"])
        for (vname, iq), cs in curves.items():
            for c in cs:
                for i, pt in enumerate(c.points):
                    wr.writerow([vname, f"{iq * 1e3:g}", f"{c.f / 1e9:g}",
                                 f"{c.pin_dbm[i]:.2f}", f"{c.pout_dbm[i]:.3f}",
                                 f"{c.gain_db[i]:.3f}", f"{c.pae[i]:.4f}",
                                 f"{c.phase_deg[i]:.3f}", f"{c.cin_ff[i]:.2f}",
                                 f"{pt.vin / 2:.4f}"])


def plot_ampm(curves: dict, path: Path, cin_path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    variants = list(dict.fromkeys(k[0] for k in curves))
    iqs = sorted({k[1] for k in curves})
    freqs = sorted({c.f for cs in curves.values() for c in cs})
    styles = ["-", "--", ":"]
    cmap = plt.get_cmap("viridis")
    col = {iq: cmap(i / max(1, len(iqs) - 1) * 0.85) for i, iq in enumerate(iqs)}
    fig, axs = plt.subplots(2, len(freqs), figsize=(4.2 * len(freqs), 7), squeeze=False,
                            sharex=True)
    for (vname, iq), cs in curves.items():
        ls = styles[variants.index(vname) % 3]
        for c in cs:
            j = freqs.index(c.f)
            ip1, _ = fft.p1db(c.pin_dbm, c.gain_db)
            axs[0][j].plot(c.pin_dbm, c.gain_db, ls, color=col[iq],
                           label=f"{iq * 1e3:g} mA, {vname}")
            axs[0][j].plot([ip1], [np.interp(ip1, c.pin_dbm, c.gain_db)], "o",
                           color=col[iq], ms=3)
            axs[1][j].plot(c.pin_dbm, c.phase_deg, ls, color=col[iq])
            axs[1][j].plot([ip1], [np.interp(ip1, c.pin_dbm, c.phase_deg)], "o",
                           color=col[iq], ms=3)
    for j, f in enumerate(freqs):
        axs[0][j].set_title(f"{f / 1e9:g} GHz (dots: IP1dB)", fontsize=9)
        axs[0][j].set_ylabel("AM-AM: transducer gain (dB)")
        axs[1][j].set_ylabel("AM-PM (deg)")
        axs[1][j].set_xlabel("Pin available (dBm)")
        for a in axs[:, j]:
            a.grid(alpha=0.3)
    axs[0][0].legend(fontsize=6)
    fig.suptitle("output stage into tt Zopt: AM-AM / AM-PM vs quiescent current "
                 "(line style: variant)", fontsize=10)
    fig.tight_layout()
    save_png(fig, path)

    fig, axs = plt.subplots(1, len(freqs), figsize=(4.2 * len(freqs), 3.6), squeeze=False)
    for (vname, iq), cs in curves.items():
        ls = styles[variants.index(vname) % 3]
        for c in cs:
            vg = np.array([p.vin / 2 for p in c.points])
            axs[0][freqs.index(c.f)].plot(vg, c.cin_ff / c.cin_ff[0], ls, color=col[iq],
                                          label=f"{iq * 1e3:g} mA, {vname}")
    for j, f in enumerate(freqs):
        axs[0][j].set_title(f"{f / 1e9:g} GHz: C_in per side, normalised to small signal",
                            fontsize=8)
        axs[0][j].set_xlabel("gate amplitude per side (V)")
        axs[0][j].set_ylabel("C_in(drive) / C_in(small)")
        axs[0][j].grid(alpha=0.3)
    axs[0][0].legend(fontsize=6)
    fig.tight_layout()
    save_png(fig, cin_path)


# --- the run -------------------------------------------------------------------------------

def compensation_variants(pick: dict | None = None) -> dict:
    """Stage parameter sets compared, all on the chain's output stage (chain.
    output_stage_params): its designed compensation (size and S/D chosen on the chain,
    docs/chain.md), none, and, given the C-V pick, the quasi-static stage-level choice."""
    base = ch.output_stage_params()
    out = {f"comp {base.w_comp * 1e6:.0f}um@{base.v_comp:g}V": base,
           "no comp": bare_stage()}
    if pick is not None and (abs(base.v_comp - pick["v_comp"]) > 0.0251
                             or abs(base.w_comp * 1e6 - pick["w_comp_um"]) > 12):
        w = round(pick["w_comp_um"] / 2) * 2e-6
        out[f"C-V pick {w * 1e6:.0f}um@{pick['v_comp']:g}V"] = dataclasses.replace(
            base, w_comp=w, v_comp=pick["v_comp"])
    return out


def designed(rec: dict) -> bool:
    """The record the am_pm row's condition describes: designed compensation and current."""
    return rec["variant"] == next(iter(compensation_variants())) and \
        abs(rec["iq_ma"] - IQ_BIAS * 1e3) < 1e-6


def run(long: bool = False, root: Path = ROOT, out: Path = REPORTS) -> dict:
    t0 = time.time()
    out.mkdir(parents=True, exist_ok=True)
    vb = lp.bias_for_current(lp.output_stage_dut(bare_stage()), "tt", IQ_BIAS, root=root)
    cv = cv_sweep(vb, tt_loads((4e9,))[4e9], root)
    pick = choose(cv)
    write_cv(cv, pick, out)
    plot_cv(cv, pick, out / "cv.png")
    t_cv = time.time() - t0
    variants = compensation_variants(pick if long else None)
    iqs, freqs, pin = (IQS_LONG, FREQS_LONG, PIN_LONG) if long else \
        (IQS_SHORT, FREQS_SHORT, PIN_SHORT)
    recs, curves = ampm_sweep(variants, iqs, freqs, pin, root)
    write_ampm(recs, curves, out)
    plot_ampm(curves, out / "ampm.png", out / "cin_drive.png")
    # wall time of this invocation; decks completed earlier are read back, not re-run
    summary = {"cv": pick, "figures": recs, "runtime_s_this_run": {"cv": round(t_cv, 1),
                                                           "total": round(time.time() - t0, 1)},
               "form": "long" if long else "short"}
    lp.write_json(out / "summary.json", summary)
    return summary


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="pmos C_in compensation: C-V, C_in vs drive, "
                                 "AM-AM/AM-PM vs bias -> reports/ampm")
    ap.add_argument("--long", action="store_true", help="4 currents, 2/4/6 GHz, full drive")
    a = ap.parse_args(argv)
    s = run(long=a.long)
    c = s["cv"]
    print(f"C-V at vb={c['vb']:.3f} V: pick v_comp={c['v_comp']:.3f} V, "
          f"w_comp={c['w_comp_um']:.0f} µm; C_eff spread {c['ceff_spread_nmos_pct']:.2f} % -> "
          f"{c['ceff_spread_sum_pct']:.2f} %; C at bias {c['c_nmos_at_vb_ff']:.0f} -> "
          f"{c['c_sum_at_vb_ff']:.0f} fF")
    bad = []
    for r in s["figures"]:
        print(f"{r['variant']:16s} {r['iq_ma']:5.1f} mA {r['f_ghz']:g} GHz  G0={r['g0_db']:.2f} "
              f"OP1dB={r['op1db_dbm']:.2f} dBm  AM-PM≤OP1dB={r['ampm_to_op1db_deg']:.2f}°  "
              f"C_in spread≤OP1dB={r['cin_spread_to_op1db_pct']:.1f} %  "
              f"Vg@IP1dB={r['gate_amp_at_ip1db_v']:.2f} V")
        if designed(r) and r["ampm_to_op1db_deg"] > AMPM_LIMIT:
            bad.append(r)
    print(f"done in {s['runtime_s_this_run']['total']:.0f} s (C-V {s['runtime_s_this_run']['cv']:.0f} s)")
    if bad:
        print(f"FAIL: {len(bad)} AM-PM figures of the designed stage above {AMPM_LIMIT}°")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
