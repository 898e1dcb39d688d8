"""Chain-level refinement of the input balun and the inter-stage network on the simulated chain.

Why: the three networks are synthesised one at a time (gen/matching.py) against fixed
stage impedances, and their product is not flat: the chain's S21 peaked at 20.7 dB near
3 GHz and fell to 9.8 dB at 6 GHz and 11.8 dB at 2 GHz (tt).  The spec row gain_ss takes the
lowest gain over the band, and the mid-band peak is also where the output gates are
overdriven at the top of the drive sweep (soa rows, docs/chain.md).  So the two networks
that set the gain shape (tmn_in, tmn_is) and the two gate shunts are refined together on
the real chain: every candidate is realised as a drawn geometry (matching.fit_geometry,
its own parasitics).  Candidates are scored on a linear model (sim/linear.py): the stages and
the output network pa_outnet as admittance blocks measured by ngspice AC at their bias
(`stage_y`), the windings as their own subcircuit text; it reproduces ngspice AC of the
chain within a fraction of a dB (tests/test_linear_model.py).  The result is re-measured by
ngspice (`verify`, the figures under "ngspice").  The output network is left as
synthesised: it is held to the load-pull Zopt (gamma_opt_out) and sets Psat/PAE.

Objective (minimised), at tt and ss@125C: -(mean of the lowest |S21| dB in 2-6 GHz)
+ S11_W per dB of the worst |S11| above S11_MAX_DB + RIPPLE_W per dB of S21 ripple above
RIPPLE_DB + GG_RIPPLE_W per dB of driver-gate -> output-gate gain ripple above GG_RIPPLE_DB
+ RATIO_W per dB of inter-stage gate/drain voltage ratio above RATIO_MAX (the output gates'
VGS at full drive, docs/chain.md).  Optimiser: differential evolution (scipy, fixed seed,
the current design in the first population, members scored in parallel), then a
Nelder-Mead polish of the best.

    python -m padriver.flows.joint_match [--generations 150] [--write]
    python -m padriver.flows.joint_match --power-flow   # where the designed chain's gain goes

--write stores the result in reports/chain/design.json (networks, gate shunts), keeping
the output network and the centre tap; run flows/tap_select.py afterwards if the output
side should be re-checked.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
import time

import numpy as np

from ..benches import sparams as sp
from ..gen import chain as ch
from ..gen import matching as mt
from ..gen.output_stage import VDD_NOM
from ..sim.ngspice import BUILD, REPO, run_many

ROOT = BUILD / "joint_match"
OUT = REPO / "reports" / "chain" / "joint_match.json"
CORNERS = ("tt", "ss@125C")
SWEEP = ("lin", 17, 2e9, 6e9)
S11_MAX_DB = -11.5  # 1.5 dB inside the s11 row (corner spread seen: 0.5 dB)
S11_W = 3.0
RIPPLE_DB = 4.0
RIPPLE_W = 0.3
# Output-gate swing per driver-drain swing (differential small-signal voltage ratio of the
# inter-stage).  At the top of the drive sweep (IP1dB + 10 dB) the driver is saturated and
# its drains swing about 1.4 V per side at every frequency, so this ratio sets the output
# gates' peak VGS there: measured VGS = 0.6 V + ~1.0 V x ratio (round 4: 1.48 -> 2.18 V,
# 0.88 -> 1.66 V; refined networks: 1.24 -> 1.78 V).  0.95 keeps it near 1.55-1.6 V.
RATIO_MAX = 0.95
RATIO_W = 3.0  # per dB above
# Flatness of the voltage gain from the driver gates to the output gates (driver + inter-
# stage): where it peaks, the driver saturates first and the chain's gain peaks (round 4:
# 6.6 dB at 2 GHz against 17 dB at 3 GHz).
GG_RIPPLE_DB = 6.0
GG_RIPPLE_W = 1.0  # per dB above
PENALTY = 100.0  # failed simulation
# unrealisable winding pair (no drawn geometry within D_OUT_MAX and the SRF rule): a cost
# above every realisable one that falls with the total winding inductance, so that the
# population moves back into the realisable region
UNREALISABLE = 50.0

# name, lower, upper (SI)
VARS = (("in_ltp", 0.8e-9, 6.0e-9), ("in_n", 0.8, 2.2), ("in_cxs", 0.0, 1.2e-12),
        ("in_cxl", 0.0, 1.2e-12), ("in_cser", 0.5e-12, 8e-12),
        ("is_ltp", 0.8e-9, 6.0e-9), ("is_n", mt.N_MIN_IS, 1.8), ("is_cxs", 0.0, 1.0e-12),
        ("is_cxl", 0.0, 1.0e-12), ("r_gate", 200.0, 2000.0), ("r_drv", 120.0, 1000.0))
NAMES = tuple(n for n, _, _ in VARS)
# cmims below this are left out (a cap_cmim has a minimum size, and a few fF do nothing)
C_MIN = 20e-15


def x_of(d: ch.ChainDesign) -> np.ndarray:
    return np.array([d.tin.ltp, d.tin.n, d.tin.cx_src, d.tin.cx_load, d.tin.c_series,
                     d.tis.ltp, d.tis.n, d.tis.cx_src, d.tis.cx_load, d.r_gate_shunt,
                     d.drv.r_shunt])


def _c(v: float) -> float:
    return float(v) if v >= C_MIN else 0.0


def variant(d: ch.ChainDesign, x) -> ch.ChainDesign:
    """The chain design with the networks and shunts of `x` (ValueError if a winding pair
    has no drawn geometry)."""
    v = dict(zip(NAMES, map(float, x)))
    tin = mt.input_network_at(v["in_ltp"], v["in_n"], _c(v["in_cxs"]), _c(v["in_cxl"]),
                              v["in_cser"], v["r_drv"])
    tis = mt.interstage_network_at(v["is_ltp"], v["is_n"], _c(v["is_cxs"]), _c(v["is_cxl"]),
                                   v["r_gate"])
    drv = dataclasses.replace(d.drv, r_shunt=v["r_drv"])
    return dataclasses.replace(d, tin=tin, tis=tis, drv=drv, r_gate_shunt=v["r_gate"])


def _jobs(d: ch.ChainDesign, tag: str) -> list:
    net = ch.chain_netlist(d)
    out = []
    for c in CORNERS:
        mos, temp = sp.parse_corner(c)
        out.append(sp.sparam_job(net, ch.SUBCKT, ["rfin", "rfout"], {"vdd": VDD_NOM},
                                 corner=mos, temp=temp, sweep=SWEEP,
                                 name=f"{tag}_{c.replace('@', '_').replace('-', 'm')}"))
    return out


def figures(results: dict, jobs: list) -> dict:
    """Lowest and highest |S21|, highest |S11| (dB over 2-6 GHz) per corner."""
    fig = {}
    for c, j in zip(CORNERS, jobs):
        n = sp.network_from_result(results[j.name], ["rfin", "rfout"], {"vdd": VDD_NOM},
                                   sweep=SWEEP)
        fig[c] = _band(n.f, n.s[:, 0, 0], n.s[:, 1, 0])
    return fig


def _band(f, s11, s21) -> dict:
    """The gain/match figures over the band, shared by the ngspice and the linear model."""
    g = 20 * np.log10(np.abs(s21))
    return {"s21_min_db": float(g.min()), "s21_max_db": float(g.max()),
            "f_s21_min_ghz": float(f[g.argmin()] / 1e9),
            "s11_max_db": float(20 * np.log10(np.abs(s11).max()))}


def cost(fig: dict) -> float:
    g = np.mean([f["s21_min_db"] for f in fig.values()])
    s11 = max(f["s11_max_db"] for f in fig.values())
    rip = max(f["s21_max_db"] - f["s21_min_db"] for f in fig.values())
    c = -g + S11_W * max(0.0, s11 - S11_MAX_DB) + RIPPLE_W * max(0.0, rip - RIPPLE_DB)
    rdg = [f["gate_gate_max_db"] - f["gate_gate_min_db"] for f in fig.values()
           if "gate_gate_max_db" in f]
    if rdg:  # (the ngspice check has no internal nodes)
        c += GG_RIPPLE_W * max(0.0, max(rdg) - GG_RIPPLE_DB)
        ratio = max(f["gate_drain_ratio_max"] for f in fig.values())
        c += RATIO_W * max(0.0, 20 * np.log10(ratio / RATIO_MAX))
    return float(c)


F_LIN = np.linspace(2e9, 6e9, 17)
_YS: dict = {}  # corner -> stage blocks, set by run() before the pool forks


def linear_figures(d: ch.ChainDesign) -> dict:
    fig = {}
    for c, ys in _YS.items():
        s11, s21, v = linear_chain(d, ys, F_LIN, c)
        ratio = np.abs(v["g2p"] - v["g2n"]) / np.abs(v["dp"] - v["dn"])
        gdg = 20 * np.log10(np.abs(v["g2p"] - v["g2n"]) / np.abs(v["gp"] - v["gn"]))
        fig[c] = {**_band(F_LIN, s11, s21),
                  "gate_drain_ratio_max": float(ratio.max()),
                  "f_ratio_max_ghz": float(F_LIN[ratio.argmax()] / 1e9),
                  "gate_gate_min_db": float(gdg.min()), "gate_gate_max_db": float(gdg.max())}
    return fig


def _x_cost(x) -> float:
    """Objective of one candidate on the linear model (module level: the DE pool pickles it)."""
    try:
        d = variant(_BASE[0], x)
    except ValueError:
        v = dict(zip(NAMES, x))
        return UNREALISABLE + 1e9 * (v["in_ltp"] * (1 + v["in_n"] ** 2)
                                     + v["is_ltp"] * (1 + v["is_n"] ** 2))
    return cost(linear_figures(d))


_BASE: list = []


def verify(d: ch.ChainDesign, tag: str) -> dict:
    """ngspice AC of the generated chain: the figures the linear model predicted."""
    js = _jobs(d, tag)
    return figures(run_many(js, ROOT), js)


def run(generations: int = 150, popsize: int = 15, seed: int = 7,
        base: ch.ChainDesign | None = None) -> dict:
    from scipy.optimize import differential_evolution
    from ..sim.ngspice import default_workers
    t0 = time.time()
    base = base or ch.design()
    _BASE[:] = [base]
    for c in CORNERS:
        _YS[c] = stage_y(base, c, F_LIN)
    lo = np.array([v[1] for v in VARS])
    hi = np.array([v[2] for v in VARS])
    x0 = np.clip(x_of(base), lo, hi)
    start = {"linear": linear_figures(base), "ngspice": verify(base, "jm_start")}
    log = []

    def cb(xk, convergence=None):
        log.append(float(_x_cost(xk)))
        print(f"  generation {len(log)}: best {log[-1]:.3f}", flush=True)

    # fork: the workers inherit the measured stage blocks (_YS, _BASE) as they are
    import multiprocessing
    with multiprocessing.get_context("fork").Pool(default_workers()) as pool:
        r = differential_evolution(_x_cost, list(zip(lo, hi)), maxiter=generations,
                                   popsize=popsize, seed=seed, x0=x0, polish=False,
                                   updating="deferred", workers=pool.map, tol=1e-6,
                                   callback=cb)
    # local polish of the best member (Nelder-Mead on the same objective, bounds by clipping)
    from scipy.optimize import minimize
    p = minimize(lambda x: _x_cost(np.clip(x, lo, hi)), r.x, method="Nelder-Mead",
                 options=dict(maxfev=3000, xatol=1e-4, fatol=1e-4))
    if p.fun < r.fun:
        r.x, r.fun = np.clip(p.x, lo, hi), p.fun
    d = variant(base, r.x)
    return {"start": start, "cost_start": cost(start["linear"]), "cost": float(r.fun),
            "x": dict(zip(NAMES, map(float, r.x))),
            "linear": linear_figures(d), "ngspice": verify(d, "jm_best"),
            "evaluations": int(r.nfev), "best_per_generation": log,
            "settings": {"generations": generations, "popsize": popsize, "seed": seed,
                         "seeded_from": "the networks of the design it started from (x0)"},
            "seconds": round(time.time() - t0, 1),
            "objective": {"corners": CORNERS, "s11_max_db": S11_MAX_DB, "s11_w": S11_W,
                          "ripple_db": RIPPLE_DB, "ripple_w": RIPPLE_W}}


def write(result: dict) -> ch.ChainDesign:
    """Store the refined networks and shunts in the design cache (output side unchanged)."""
    d = variant(ch.design(), [result["x"][n] for n in NAMES])
    ch.write_design(ch.design_cache(), d)
    OUT.write_text(json.dumps(result, indent=1, default=float) + "\n")
    return d


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--generations", type=int, default=150)
    ap.add_argument("--popsize", type=int, default=15)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--write", action="store_true", help="store the result in design.json")
    ap.add_argument("--power-flow", action="store_true",
                    help="only write the designed chain's small-signal power budget per block "
                         f"({POWER_FLOW.relative_to(REPO)})")
    a = ap.parse_args(argv)
    if a.power_flow:
        write_power_flow(ch.design())
        return 0
    r = run(a.generations, a.popsize, a.seed)
    print(json.dumps(r, indent=1, default=float))
    if a.write:
        write(r)
    return 0


# --- where the gain goes ------------------------------------------------------------------

POWER_FLOW = REPO / "reports" / "chain" / "power_flow.csv"
FLOW_CORNERS = ("tt", "ss@125C", "ff@-40C")


def _port_power(y, v):
    """Time-average power into each port of an admittance block, 0.5 Re(V* I)."""
    return 0.5 * np.real(np.conj(v) * np.einsum("fij,fj->fi", y, v))


def power_flow(d: ch.ChainDesign, corner: str, f) -> list[dict]:
    """Small-signal power budget of the chain per block (linear model, dB): the input balun's
    delivered/available power (mismatch and winding loss), the driver's and the output
    stage's power gain (power out of the drains over power into the gates incl. their
    shunt), the inter-stage's and output network's dissipation, and the share of each
    stage's input power that its gate shunt burns."""
    f = np.asarray(f, float)
    ys = stage_y(d, corner, f)
    s11, s21, v = linear_chain(d, ys, f, corner)
    vv = lambda ns: np.stack([v[n] for n in ns], axis=1)  # noqa: E731
    pd = _port_power(ys["drv"], vv(("gp", "gn", "dp", "dn")))
    po = _port_power(ys["out"], vv(("g2p", "g2n", "op", "on")))
    p_rsh = 0.5 * np.abs(v["gp"] - v["gn"]) ** 2 / d.drv.r_shunt
    p_rg = 0.5 * np.abs(v["g2p"] - v["g2n"]) ** 2 / d.r_gate_shunt
    p_av = 1.0 / (8 * 50.0)  # 1 V source behind 50 ohm (linear.two_port_s)
    drv_in, drv_out = pd[:, 0] + pd[:, 1] + p_rsh, -(pd[:, 2] + pd[:, 3])
    out_in, out_out = po[:, 0] + po[:, 1] + p_rg, -(po[:, 2] + po[:, 3])
    p_load = 0.5 * np.abs(v["rfout"]) ** 2 / 50.0
    db = lambda x: 10 * np.log10(x)  # noqa: E731
    return [{"corner": corner, "f_ghz": f[i] / 1e9,
             "s21_db": 20 * np.log10(abs(s21[i])), "s11_db": 20 * np.log10(abs(s11[i])),
             "input_balun_db": db(drv_in[i] / p_av), "driver_gain_db": db(drv_out[i] / drv_in[i]),
             "interstage_db": db(out_in[i] / drv_out[i]),
             "output_stage_gain_db": db(out_out[i] / out_in[i]),
             "output_network_db": db(p_load[i] / out_out[i]),
             "driver_shunt_share": p_rsh[i] / drv_in[i], "gate_shunt_share": p_rg[i] / out_in[i]}
            for i in range(len(f))]


def write_power_flow(d: ch.ChainDesign, path=POWER_FLOW) -> list[dict]:
    import csv
    rows = [r for c in FLOW_CORNERS for r in power_flow(d, c, np.linspace(2e9, 6e9, 9))]
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{x:.3f}" if isinstance(x, float) else x) for k, x in r.items()})
    print(f"{'corner':8s} {'f':>4s} {'S21':>6s} {'balun':>6s} {'drv':>6s} {'is':>6s} "
          f"{'out':>6s} {'onet':>6s}")
    for r in rows:
        print(f"{r['corner']:8s} {r['f_ghz']:4.1f} {r['s21_db']:6.2f} {r['input_balun_db']:6.2f} "
              f"{r['driver_gain_db']:6.2f} {r['interstage_db']:6.2f} "
              f"{r['output_stage_gain_db']:6.2f} {r['output_network_db']:6.2f}")
    return rows


# --- the fast linear model of the chain -----------------------------------------------------

STAGE_PORTS = {"drv": ("a1", "a2", "a3", "a4"), "out": ("b1", "b2", "b3", "b4"),
               "onet": ("c1", "c2", "c3")}
_GATES = {"a1", "a2", "b1", "b2"}  # AC-coupled (1 F): the block's own bias feeds hold DC


def stage_y(d: ch.ChainDesign, corner: str, f) -> dict:
    """Admittance blocks measured by ngspice AC at the stages' own bias (bias block in
    place): driver without its gate shunt (a1 a2 gates, a3 a4 drains at VDD), output stage
    (b1 b2 gates, b3 b4 drains) and the output network pa_outnet (c1 c2 drains, c3 rfout).
    {name: y[f, n, n]}"""
    f = np.asarray(f, float)
    net = ch.chain_netlist(dataclasses.replace(d, drv=dataclasses.replace(d.drv, r_shunt=0.0)))
    lines = [net.strip(),
             "xbias vdd 0 vg_drv vg_out 0 pa_bias",
             "xdrv a1 a2 a3 a4 vdd 0 vg_drv vdd pa_driver",
             "xout b1 b2 b3 b4 vdd 0 vg_out vdd pa_output_stage",
             "xon c1 c2 c3 vdd 0 pa_outnet",
             f"vdd vdd 0 {VDD_NOM}"]
    ports = [p for ps in STAGE_PORTS.values() for p in ps]
    for p in ports:
        if p in _GATES:
            lines += [f"v{p} s{p} 0 dc 0 ac 0", f"cb{p} s{p} {p} 1"]
        else:
            lines.append(f"v{p} {p} 0 dc {0 if p == 'c3' else VDD_NOM} ac 0")
    probes = " ".join(f"i(v{p})" for p in ports)
    ctl = [".control", "op"]
    for k, p in enumerate(ports):
        if k:
            ctl.append(f"alter v{ports[k - 1]} acmag=0")
        ctl += [f"alter v{p} acmag=1", f"ac lin {len(f)} {f[0]:.9g} {f[-1]:.9g}",
                f"write y_{p}.raw {probes}"]
    ctl.append(".endc")
    mos, temp = sp.parse_corner(corner)
    from ..sim.ngspice import Job, run
    job = Job(f"stage_y_{corner.replace('@', '_').replace('-', 'm')}",
              "\n".join(lines + ctl), corner=mos, temp=temp)
    res = run(job, ROOT / "stage_y")
    out = {}
    for name, ps in STAGE_PORTS.items():
        y = np.zeros((len(f), len(ps), len(ps)), complex)
        for k, pk in enumerate(ps):
            for j, pj in enumerate(ps):
                # current into the block at port j = minus the source's branch current
                y[:, j, k] = -res.vec(f"i(v{pj})", f"y_{pk}.raw")
        out[name] = y
    return out


def linear_chain(d: ch.ChainDesign, ys: dict, f, corner: str = "tt"):
    """(S11, S21) of the chain from the linear model: the networks' own subcircuit text (their
    loss at the corner's temperature), the cmims and rppd shunts as ideal C and R, the stages
    and output network as measured blocks.  VDD is AC ground."""
    from ..sim import linear
    t = sp.parse_corner(corner)[1]
    temp = linear.TNOM if t is None else t
    c = linear.Circuit()
    tin, tis = d.tin, d.tis
    pri = "p1" if tin.c_series > 0 else "rfin"
    if tin.c_series > 0:
        c.C("rfin", "p1", tin.c_series)
    c.subckt(tin.subckt(), {"p1": pri, "p2": "0", "s1": "gp", "s2": "gn"}, "tin", temp)
    c.C(pri, "0", tin.cx_src)
    c.C("gp", "gn", tin.cx_load)
    if d.drv.r_shunt > 0:
        c.R("gp", "gn", d.drv.r_shunt)
    c.block(("gp", "gn", "dp", "dn"), ys["drv"])
    c.subckt(tis.subckt(), {"p1": "dp", "p2": "dn", "ct": "0", "s1": "g2p", "s2": "g2n"}, "tis",
             temp)
    c.C("dp", "dn", tis.cx_src)
    c.C("g2p", "g2n", tis.cx_load)
    c.R("g2p", "g2n", d.r_gate_shunt)
    c.block(("g2p", "g2n", "op", "on"), ys["out"])
    c.block(("op", "on", "rfout"), ys["onet"])
    return linear.two_port_s(c, f, "rfin", "rfout")


if __name__ == "__main__":
    sys.exit(main())
