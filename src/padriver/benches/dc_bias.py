"""DC bench of the bias block: bias core, gate-bias replicas, start-up, gm/ID of the RF device.

    python -m padriver.benches.dc_bias [--short] [--out reports/bias]

* op at tt/ff/ss x temperatures: Iref, replica leg currents, vg_drv, vg_out, supply current
  of the bias block, and the quiescent current of test RF devices biased by the replicas
  (output device with its drain at an ideal 1.2 V, and at 0.6 V ~ the drain of the CS device
  under a cascode whose gate is at VDD; driver device at 1.2 V);
  a VDD sweep of +/-10 % at each point (line sensitivity of Iref).
* start-up: VDD ramps 0 -> 1.2 V in 1 us and in 10 ns; Iref and vg_out must settle to
  within 2 % / 1 % of the op values.
* gm/ID sweep of the RF device (density, gm/ID, gm3 vs VGS) that the target density is
  chosen from.

Writes reports/bias/dc_bias.json (+ CSV tables, PNG figures) and the result file
reports/bias/results.json (rows listed in ROWS).
"""
from __future__ import annotations

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

from ..gen.bias_core import BiasCoreParams
from ..gen.bias_replica import BiasParams, ReplicaLeg, bias_block, replica_for, replica_params
from ..gen.netlist import spice
from ..sim.ngspice import BUILD, REPO, Job, run_many
from ..spec.results import result, write_results

CORNERS = ("tt", "ff", "ss")
TEMPS_LONG = (-40, 0, 27, 85, 125)
TEMPS_SHORT = (-40, 27, 125)
RAMPS = {"1us": 1e-6, "10ns": 10e-9}
# RF devices assumed until the stage sizes are fixed (output CS ~60-120 um, driver 20-40 um)
RF_OUT = dict(rf_w=100e-6, rf_l=0.13e-6, rf_ng=40)
RF_DRV = dict(rf_w=30e-6, rf_l=0.13e-6, rf_ng=12)
VDD = 1.2
ROWS = ("iref_ua", "iref_variation", "iref_line_pct", "iq_out_ma", "iq_out_spread_pct",
        "iq_drv_spread_pct", "iq_bias_ma", "iq_total_ma", "startup_settle_ns")
OUT = REPO / "reports" / "bias"
ROOT = BUILD / "bias" / "dc"


def design(out=RF_OUT, drv=RF_DRV, density=None):
    """The bias block for the given RF devices: (BiasParams, out leg, drv leg)."""
    kw = {} if density is None else {"target_density": density}
    leg_out = replica_for(**out, **kw)
    leg_drv = replica_for(**drv, **kw)
    core = BiasCoreParams()
    return BiasParams(core=core, replica=replica_params(leg_drv, leg_out, core)), leg_out, leg_drv


def _circuit(p: BiasParams, leg_out: ReplicaLeg, leg_drv: ReplicaLeg, vdd_src: str) -> str:
    sub = spice(bias_block(p))
    top = re.findall(r"\.SUBCKT (\S+)", sub)[-1]  # the top module is netlisted last
    return f"""{sub}
XB vdd 0 vg_drv vg_out iref {top}
VDD vdd 0 {vdd_src}
VM iref 0 0.6
XTO do vg_out 0 0 sg13_lv_nmos w={leg_out.rf_w:.6g} l={leg_out.l:.6g} ng={leg_out.rf_ng}
VDO do 0 {VDD}
XTC dc vg_out 0 0 sg13_lv_nmos w={leg_out.rf_w:.6g} l={leg_out.l:.6g} ng={leg_out.rf_ng}
VDC dc 0 0.6
XTD dd vg_drv 0 0 sg13_lv_nmos w={leg_drv.rf_w:.6g} l={leg_drv.l:.6g} ng={leg_drv.rf_ng}
VDDR dd 0 {VDD}
"""


_PROBE_OUT = "@n.xb.xrep.xmr_out.nsg13_lv_nmos[ids]"
_PROBE_DRV = "@n.xb.xrep.xmr_drv.nsg13_lv_nmos[ids]"


def op_job(p, leg_out, leg_drv, corner, temp) -> Job:
    body = _circuit(p, leg_out, leg_drv, f"DC {VDD}") + f"""
.control
save all {_PROBE_OUT} {_PROBE_DRV}
op
write op.raw v(vg_out) v(vg_drv) i(VDD) i(VM) i(VDO) i(VDC) i(VDDR) {_PROBE_OUT} {_PROBE_DRV}
dc VDD 1.08 1.32 0.12
write line.raw i(VM)
.endc
"""
    return Job(f"op_{corner}_{temp:+d}", body, corner=corner, temp=temp)


def startup_job(p, leg_out, leg_drv, corner, temp, ramp: str) -> Job:
    tr = RAMPS[ramp]
    tstop = max(2e-6, 3 * tr)
    step = tr / 50 if tr < 1e-7 else 2e-9
    # gear integration: trapezoidal rings numerically on this stiff loop (a false
    # oscillation that shrinks with the timestep)
    body = _circuit(p, leg_out, leg_drv, f"PWL(0 0 {tr:.6g} {VDD})") + f"""
.option method=gear
.control
tran {step:.4g} {tstop:.4g} 0 {max(step, 2e-9):.4g}
write su.raw i(VM) v(vg_out) v(vg_drv) v(vdd)
.endc
"""
    return Job(f"su{ramp}_{corner}_{temp:+d}", body, corner=corner, temp=temp)


def gmid_job(leg_out: ReplicaLeg, corner: str) -> Job:
    body = f"""
XM d g 0 0 sg13_lv_nmos w={leg_out.rf_w:.6g} l={leg_out.l:.6g} ng={leg_out.rf_ng}
VG g 0 0.5
VD d 0 {VDD}
.control
dc VG 0.2 1.2 0.005
write gmid.raw i(VD)
alter VD dc=0.6
dc VG 0.2 1.2 0.005
write gmid06.raw i(VD)
.endc
"""
    return Job(f"gmid_{corner}", body, corner=corner)


def _pos(x, what, job):
    x = float(x)
    if not x > 0:
        raise RuntimeError(f"{job}: {what} = {x:g}, expected a positive current (sign check)")
    return x


def _settle(t, y, final, tol):
    """First time after which y stays within tol (relative) of final; inf if never."""
    bad = np.nonzero(np.abs(y / final - 1) > tol)[0]
    if len(bad) == 0:
        return 0.0
    if bad[-1] == len(t) - 1:
        return float("inf")
    return float(t[bad[-1] + 1])


def gmid_analysis(res, leg_out):
    """Density, gm/ID and gm3 vs VGS; the sweet spot (gm3 = 0) and the peak density."""
    from scipy.signal import savgol_filter
    v = np.real(res.vec("v(v-sweep)", "gmid.raw"))
    i = -np.real(res.vec("i(vd)", "gmid.raw"))
    dv = v[1] - v[0]
    win = int(round(0.06 / dv)) | 1
    gm = savgol_filter(i, win, 4, deriv=1, delta=dv)
    gm3 = savgol_filter(i, win, 4, deriv=3, delta=dv) / 6
    dens = i / leg_out.rf_w
    sel = (v > 0.45) & (v < 1.0)
    vs, g3 = v[sel], gm3[sel]
    cross = np.nonzero((g3[:-1] > 0) & (g3[1:] <= 0))[0]
    if len(cross) == 0:
        raise RuntimeError("gm/ID sweep: no gm3 zero crossing between 0.45 and 1.0 V")
    k = cross[0]
    v_ss = vs[k] - g3[k] * (vs[k + 1] - vs[k]) / (g3[k + 1] - g3[k])
    return {"vgs": v, "density": dens, "gm_id": gm / i, "gm3": gm3,
            "peak_density": float(dens[-1]), "sweet_vgs": float(v_ss),
            "sweet_density": float(np.interp(v_ss, v, dens))}


def main(short: bool = False, out: Path = OUT, progress: bool = True) -> dict:
    temps = TEMPS_SHORT if short else TEMPS_LONG
    su_temps = (-40, 27, 125)  # start-up at every corner and temperature in both forms
    p, leg_out, leg_drv = design()
    jobs = [op_job(p, leg_out, leg_drv, c, t) for c in CORNERS for t in temps]
    jobs += [startup_job(p, leg_out, leg_drv, c, t, r) for c in CORNERS for t in su_temps
             for r in RAMPS]
    jobs += [gmid_job(leg_out, c) for c in CORNERS]
    res = run_many(jobs, root=ROOT, progress="dc_bias" if progress else None)

    rows = []
    for c in CORNERS:
        for t in temps:
            name = f"op_{c}_{t:+d}"
            r = res[name]
            g = lambda n: float(np.real(r.vec(n, "op.raw"))[0])  # noqa: E731
            line = np.real(r.vec("i(vm)", "line.raw"))
            rows.append({
                "corner": c, "temp": t,
                "iref": _pos(g("i(vm)"), "Iref", name),
                "i_rep_out": _pos(g(f"i({_PROBE_OUT})"), "replica out", name),
                "i_rep_drv": _pos(g(f"i({_PROBE_DRV})"), "replica drv", name),
                "vg_out": g("v(vg_out)"), "vg_drv": g("v(vg_drv)"),
                "i_bias": _pos(-g("i(vdd)"), "bias supply", name),
                "i_out": _pos(-g("i(vdo)"), "test out device", name),
                "i_out_vd06": _pos(-g("i(vdc)"), "test out device 0.6 V", name),
                "i_drv": _pos(-g("i(vddr)"), "test drv device", name),
                "iref_line_pct": float((line[-1] - line[0]) / line[1] * 100),
            })
    ref = next(r for r in rows if r["corner"] == "tt" and r["temp"] == 27)
    for r in rows:
        r["density_out"] = r["i_out"] / leg_out.rf_w
        r["density_drv"] = r["i_drv"] / leg_drv.rf_w
        r["i_total"] = 2 * r["i_out"] + 2 * r["i_drv"] + r["i_bias"]

    starts = []
    for c in CORNERS:
        for t in su_temps:
            op = next(r for r in rows if r["corner"] == c and r["temp"] == t)
            for ramp, tr in RAMPS.items():
                name = f"su{ramp}_{c}_{t:+d}"
                r = res[name]
                tt_ = np.real(r.vec("time"))
                iref = np.real(r.vec("i(vm)"))
                vgo = np.real(r.vec("v(vg_out)"))
                t_i = _settle(tt_, iref, op["iref"], 0.02)
                t_v = _settle(tt_, vgo, op["vg_out"], 0.01)
                starts.append({"corner": c, "temp": t, "ramp": ramp,
                               "iref_end": float(iref[-1]), "iref_op": op["iref"],
                               "vg_out_end": float(vgo[-1]), "vg_out_op": op["vg_out"],
                               "settle_iref_s": t_i, "settle_vg_s": t_v,
                               "settle_after_ramp_s": max(t_i, t_v) - tr,
                               "ok": bool(np.isfinite(t_i) and np.isfinite(t_v))})

    gmid = {c: gmid_analysis(res[f"gmid_{c}"], leg_out) for c in CORNERS}

    # --- figures of merit ------------------------------------------------------------
    def spread(key, c=None):
        v = np.array([r[key] for r in rows if c is None or r["corner"] == c])
        return float(np.max(np.abs(v / ref[key] - 1)) * 100)

    summary = {
        "iref_tt27_ua": ref["iref"] * 1e6,
        "iref_variation_pct": spread("iref"),
        "iq_out_spread_pct": spread("i_out"),
        "iq_out_vd06_spread_pct": spread("i_out_vd06"),
        "iq_drv_spread_pct": spread("i_drv"),
        "density_out_tt27_ma_um": ref["density_out"] * 1e-3,
        "target_density_ma_um": leg_out.density * 1e-3,
        "iq_bias_tt27_ma": ref["i_bias"] * 1e3,
        "iq_total_tt27_ma": ref["i_total"] * 1e3,
        "startup_all_ok": all(s["ok"] for s in starts),
        "startup_worst_settle_after_ramp_ns": max(s["settle_after_ramp_s"] for s in starts) * 1e9,
        "gmid_tt": {k: gmid["tt"][k] for k in ("peak_density", "sweet_vgs", "sweet_density")},
    }
    design_info = {"core": {k: getattr(p.core, k) for k in p.core.__params__},
                   "replica": {k: getattr(p.replica, k) for k in p.replica.__params__},
                   "leg_out": leg_out.__dict__ | {"ratio": leg_out.ratio},
                   "leg_drv": leg_drv.__dict__ | {"ratio": leg_drv.ratio}}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "dc_bias.json").write_text(json.dumps(
        {"short": short, "summary": summary, "design": design_info, "op": rows,
         "startup": starts}, indent=1, default=float) + "\n")
    _csv(out / "op.csv", rows)
    _csv(out / "startup.csv", starts)
    _plots(out, rows, starts, gmid, res, su_temps, leg_out)

    # Corner labels as in spec/spec.json: "tt"/"ff"/"ss" at 27 C, "<corner>@<T>C" otherwise.
    results = []

    def label(r):
        return r["corner"] if r["temp"] == 27 else f"{r['corner']}@{r['temp']}C"

    for r in rows:
        lab = label(r)
        results.append(result("iref_ua", lab, r["iref"] * 1e6))
        results.append(result("iref_variation", lab, abs(r["iref"] / ref["iref"] - 1) * 100,
                              "vs tt 27 C"))
        results.append(result("iref_line_pct", lab, abs(r["iref_line_pct"]),
                              "Iref change for VDD 1.08 -> 1.32 V"))
        results.append(result("iq_out_ma", lab, r["i_out"] * 1e3,
                              f"test device W={leg_out.rf_w * 1e6:g} um, VD=1.2 V"))
        results.append(result("iq_out_spread_pct", lab, abs(r["i_out"] / ref["i_out"] - 1) * 100,
                              "vs tt 27 C, VD=1.2 V"))
        results.append(result("iq_drv_spread_pct", lab, abs(r["i_drv"] / ref["i_drv"] - 1) * 100,
                              "vs tt 27 C, VD=1.2 V"))
        results.append(result("iq_bias_ma", lab, r["i_bias"] * 1e3, "bias core + replicas"))
        results.append(result("iq_total_ma", lab, r["i_total"] * 1e3,
                              "2 x out + 2 x drv test devices (VD=1.2 V) + bias block"))
    for s_ in starts:
        v = s_["settle_after_ramp_s"]
        # settled before the ramp ended (slow ramp) counts as 0
        results.append(result("startup_settle_ns", label(s_), max(v, 0.0) * 1e9 if np.isfinite(v) else 1e12,
                              f"after the end of the {s_['ramp']} VDD ramp"))
    write_results(out / "results.json", "dc_bias", results)
    if not summary["startup_all_ok"]:
        bad = [f"{s['corner']} {s['temp']} C {s['ramp']}" for s in starts if not s["ok"]]
        raise RuntimeError("bias block did not start up: " + ", ".join(bad))
    return {"summary": summary, "op": rows, "startup": starts, "design": design_info,
            "results": results}


def _csv(path, rows):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


def _plots(out, rows, starts, gmid, res, su_temps, leg_out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 3, figsize=(14, 4))
    for c in CORNERS:
        cr = [r for r in rows if r["corner"] == c]
        t = [r["temp"] for r in cr]
        ax[0].plot(t, [r["iref"] * 1e6 for r in cr], "o-", label=c)
        ax[1].plot(t, [r["density_out"] * 1e-3 for r in cr], "o-", label=f"{c} VD=1.2")
        ax[1].plot(t, [r["i_out_vd06"] / leg_out.rf_w * 1e-3 for r in cr], "x--",
                   label=f"{c} VD=0.6")
        ax[2].plot(t, [r["vg_out"] for r in cr], "o-", label=f"{c} vg_out")
        ax[2].plot(t, [r["vg_drv"] for r in cr], "x--", label=f"{c} vg_drv")
    ax[0].set(xlabel="T [C]", ylabel="Iref [uA]", title="bias core reference current")
    ax[1].axhline(leg_out.density * 1e-3, color="k", lw=0.8)
    ax[1].set(xlabel="T [C]", ylabel="density [mA/um]",
              title=f"output test device W={leg_out.rf_w * 1e6:g} um")
    ax[2].set(xlabel="T [C]", ylabel="V", title="gate bias")
    for a in ax:
        a.grid(True)
        a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "dc_bias.png", dpi=110)
    plt.close(fig)

    fig, ax = plt.subplots(1, 2, figsize=(11, 4))
    for ramp, a in zip(RAMPS, ax):
        for c in CORNERS:
            for t in su_temps:
                r = res[f"su{ramp}_{c}_{t:+d}"]
                a.plot(np.real(r.vec("time")) * 1e9, np.real(r.vec("i(vm)")) * 1e6,
                       label=f"{c} {t} C")
        a.set(xlabel="t [ns]", ylabel="Iref [uA]", title=f"start-up, VDD ramp {ramp}")
        a.grid(True)
        a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "startup.png", dpi=110)
    plt.close(fig)

    fig, ax = plt.subplots(1, 2, figsize=(11, 4))
    for c in CORNERS:
        g = gmid[c]
        ax[0].semilogy(g["vgs"], g["density"] * 1e-3, label=c)
        ax[1].plot(g["density"] * 1e-3, g["gm_id"], label=c)
    g = gmid["tt"]
    for a in ax:
        a.grid(True, which="both")
        a.legend()
    ax[0].axhline(leg_out.density * 1e-3, color="k", lw=0.8)
    ax[0].axvline(g["sweet_vgs"], color="r", lw=0.8)
    ax[0].set(xlabel="VGS [V]", ylabel="ID/W [mA/um]",
              title=f"sg13_lv_nmos L={leg_out.l * 1e6:g} um, VDS=1.2 V "
                    f"(red: gm3=0 at tt)")
    ax[1].axvline(leg_out.density * 1e-3, color="k", lw=0.8)
    ax[1].set(xlabel="ID/W [mA/um]", ylabel="gm/ID [1/V]", xscale="log",
              title="gm/ID (black: target density)")
    fig.tight_layout()
    fig.savefig(out / "gmid.png", dpi=110)
    plt.close(fig)
    with open(out / "gmid_tt.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["vgs_V", "density_A_per_m", "gm_id_per_V", "gm3_A_per_V3"])
        for row in zip(g["vgs"][::4], g["density"][::4], g["gm_id"][::4], g["gm3"][::4]):
            w.writerow([f"{x:.6g}" for x in row])


def cli(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--short", action="store_true", help="CI form: fewer temperatures")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    r = main(short=a.short, out=a.out)
    print(json.dumps(r["summary"], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(cli())
