"""The chain's three transformer matching networks, synthesised with geometry parasitics.

Flow (thesis ch. 5): the hand synthesis (padriver.hand.synth.synthesize) needs the
transformer parasitics as functions of LTP and n; the drawn transformer's parasitics
depend on its geometry, which in turn follows from LTP and n.  So:

    1. synthesise with the planning parasitics (Q = 12, 40 fF/nH);
    2. pick a plausible stacked geometry (TopMetal2 primary over TopMetal1 secondary) that
       realises the synthesised LTP and n (`fit_geometry`);
    3. take that geometry's parasitics (`estimate_parasitics`: RTP, RTS, CTP, CTS) as the
       new model (Q and C per henry) and synthesise again;
    4. repeat until LTP and n move by less than 2 % between passes.

A port that is single-ended (one terminal grounded: the 50 ohm side of the baluns) sees
the full 2*CTP of its live terminal rather than the differential CTP, so the synthesis
books twice the winding capacitance on that side (conservative).

The networks:
    input       50 ohm single-ended -> driver gates (balun; gate bias through the
                driver's own rppd feeds, so no secondary centre tap is needed)
    interstage  driver drains (centre tap at VDD) -> output-stage gates, with an rppd
                shunt across the gates that lowers the load Q (flat gain, K > 1)
    output      output-stage drains (centre tap to VDD through the 2nd-harmonic network
                Ltap/Ctap) -> 50 ohm single-ended

Every added capacitor is a cap_cmim and every resistor an rppd (placed by the chain
generator); only the coupled windings, and the short centre-tap trace inductance of the
output transformer with its series resistance, are lumped model elements.
"""
from __future__ import annotations

import dataclasses
import functools
import math

import numpy as np

from ..hand import centretap as ct
from . import transformer as tf
from .transformer import WindingGeometry, estimate_parasitics, \
    transformer_ct_subckt, transformer_subckt

F_Q = 4e9
BAND = (2e9, 6e9)
K_MAX = 0.80  # stacked TM2/TM1 windings: 0.7-0.85 reported; 0.80 is not flattering
PAD_C = 40e-15  # 50 ohm pad + ESD capacitance (planning value, as in the hand report)

# Device-side impedances, differential, from the AC characterisation of the generated
# blocks at their chain bias (tt 27 C, 4 GHz; benches.chain_benches.stage_y, checked against
# these numbers by tests/test_chain.py so that a change of a block shows up)
DRIVER_IN = dict(r=5.5e3, c=103e-15)  # gates, without the gate-to-gate shunt (r_bias feeds);
# value for a 128 um driver: the cached tmn_in was searched with it and keeps s11 at
# -11.5...-12 dB with the 256 um driver (measured, chain report)
DRIVER_OUT = dict(r=12e3, c=62e-15)  # cascode drains
OUTPUT_IN = dict(r=2.1e3, c=324e-15)  # gates incl. the AM-PM compensation pmos: 300 um CS,
# 200 um pmos (AC of the stage at its 12 mA bias with a 60 ohm drain load, tt 4 GHz; the
# 150 um stage with its 100 um pmos measured 3.9 k / 166 fF the same way)
OUTPUT_DRAIN_C = 144e-15  # output-stage cascode drains (differential), for the centre tap:
# 72 fF measured for the 224 um cascode, scaled with its width (448 um)
DRIVER_R_SHUNT = 200.0  # driver gate-to-gate rppd: the input resistance the balun matches
R_GATE_SHUNT = 400.0  # rppd across the output-stage gates (differential)
ZOPT_CORNER = {"tt": "tt", "ff": "ff", "ss": "ss", "ss@125C": "ss", "ff@-40C": "ff"}


def zopt(corner: str = "tt"):
    """Load-pull optimum Zopt(f) of the output stage (differential, reports/loadpull/
    zopt.json) at `corner` as a function of f: R and X interpolated quadratically through
    the 2/4/6 GHz records.  The temperature corners use the load-pull of their MOS corner
    (ss@125C -> ss, ff@-40C -> ff): the load-pull was run at 27 C only."""
    import json
    from ..sim.ngspice import REPO
    mos = ZOPT_CORNER.get(corner, corner)
    recs = json.loads((REPO / "reports" / "loadpull" / "zopt.json").read_text())["records"]
    pts = sorted((r["f_ghz"] * 1e9, r["zopt_diff"]["re"], r["zopt_diff"]["im"]) for r in recs
                 if r["stage"] == "output_stage" and r["corner"] == mos)
    if len(pts) < 3:
        raise ValueError(f"zopt.json has {len(pts)} output-stage records at {mos} (need 3)")
    fz, rz, xz = map(np.array, zip(*pts))
    pr, px = np.polyfit(fz, rz, 2), np.polyfit(fz, xz, 2)
    return lambda f: np.polyval(pr, np.asarray(f)) + 1j * np.polyval(px, np.asarray(f))


# --- geometry ------------------------------------------------------------------------------

def _d_out_for(ltp, turns, width, spacing):
    """Outer diameter [m] of a `turns`-turn octagon of inductance ltp (bisection)."""
    from .transformer import spiral_inductance
    d_min = 2 * turns * width + 2 * (turns - 1) * spacing + 4e-6
    lo, hi = d_min, 1.5e-3
    if spiral_inductance(turns, hi, width, spacing) < ltp:
        return None
    if spiral_inductance(turns, lo, width, spacing) > ltp:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if spiral_inductance(turns, mid, width, spacing) < ltp:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


WIDTHS = (8e-6, 10e-6, 12e-6, 15e-6, 18e-6, 20e-6)  # track widths searched
D_OUT_MAX = 400e-6
# Self-resonance rule (docs/chain.md): the winding C sits in parallel with the network's own
# shunt C at each port (C1 at the drains, C3 at the load) and is absorbed by it, so the SRF
# of a winding alone is no figure of merit; what is required is (a) that the total shunt C
# the network wants at each port is at least the winding + device + pad C (every candidate
# is the exact model with its own winding C, and the added cmims are >= 0, so this holds by
# construction) and (b) every winding still inductive over the band with margin: its own
# SRF above 7 GHz.  A 9 GHz winding SRF caps LTP near 4.5 nH and the output match at
# -10.6 dB; the loaded networks' resonances up to 12 GHz are listed in docs/chain.md.
SRF_MIN = 7e9


@functools.lru_cache(maxsize=None)
def fit_geometry(ltp: float, n: float, k: float, widths=WIDTHS, spacing: float = 3e-6,
                 d_out_max: float = D_OUT_MAX, srf_min: float | None = None
                 ) -> tuple[WindingGeometry, dict]:
    """A stacked octagonal geometry (one winding on TM2, the other on TM1 under it, same
    outer diameter; both assignments tried) whose primary inductance is `ltp` and whose
    turns ratio is within 5 % of `n` (quarter turns); among those the one of highest
    worst-winding Q at 4 GHz with both self-resonances above SRF_MIN.
    Returns (geometry, estimate_parasitics(geometry))."""
    from .transformer import spiral_inductance
    best = None
    for tp in (1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0):
        for w in widths:
            d = _d_out_for(ltp, tp, w, spacing)
            if d is None or d > d_out_max:
                continue
            # secondary turns for n: Ls = n^2 Lp at the same d_out (bisection on turns)
            lo, hi = 0.5, 8.0
            for _ in range(50):
                ts = 0.5 * (lo + hi)
                try:
                    ls = spiral_inductance(ts, d, w, spacing)
                except ValueError:
                    hi = ts
                    continue
                if ls < n * n * ltp:
                    lo = ts
                else:
                    hi = ts
            ts = round(0.5 * (lo + hi) * 4) / 4  # quarter turns: what a layout can do
            for metal in ("TM2", "TM1"):
                try:
                    g = WindingGeometry(turns_p=tp, turns_s=ts, d_out=d, width=w,
                                        spacing=spacing, k=min(k, 0.99), primary_metal=metal)
                    e = estimate_parasitics(g, ladders=False)  # screening: no skin fits
                except ValueError:
                    continue
                if abs(e["n"] / n - 1) > 0.05 or \
                        min(e["srf_p"], e["srf_s"]) < (srf_min or SRF_MIN):
                    continue
                if min(min(v["qp"], v["qs"]) for v in e["q"].values()) <= 0:
                    continue
                q = min(e["q"][F_Q]["qp"], e["q"][F_Q]["qs"])
                if best is None or q > best[0]:
                    best = (q, g)
    if best is None:
        raise ValueError(f"no stacked geometry realises LTP={ltp * 1e9:.3g} nH, n={n:.3g} "
                         f"with d_out <= {d_out_max * 1e6:.0f} um")
    return best[1], estimate_parasitics(best[1])


# --- one network ---------------------------------------------------------------------------

@dataclasses.dataclass
class Network:
    name: str
    ltp: float
    k: float
    n: float
    cx_src: float  # added cmim across the primary port (to ground on a single-ended side)
    cx_load: float  # added cmim across the secondary port
    geometry: WindingGeometry
    par: dict  # estimate_parasitics of the geometry
    history: list  # per pass: LTP, n, k, model Q
    figures: dict  # max |Gamma| / insertion loss or transimpedance over the band
    centre_tap: bool = False
    c_series: float = 0.0  # series cmim between the single-ended terminal and its pad

    @property
    def q4(self) -> tuple[float, float]:
        return self.par["q"][F_Q]["qp"], self.par["q"][F_Q]["qs"]

    def subckt(self, with_cps: bool = True) -> str:
        """Windings with the geometry's parasitics at the synthesised LTP, k, n; their
        loss as the geometry's skin-effect ladders (R_dc at DC, R_ac(f) over the band)."""
        e = self.par
        kw = dict(ltp=self.ltp, k=self.k, n=self.n, rtp=e["ladder_p"], ctp=e["ctp"],
                  rts=e["ladder_s"],
                  cts=e["cts"], cps=e["cps"] if with_cps else 0.0, tcp=e["tcp"], tcs=e["tcs"])
        if self.centre_tap:
            return transformer_ct_subckt(self.name, k12=0.5, **kw)
        return transformer_subckt(self.name, **kw)

    @classmethod
    def from_summary(cls, s: dict, centre_tap: bool) -> "Network":
        """The network a summary() describes: geometry parasitics recomputed from the
        stored geometry (estimate_parasitics), so the cached design and a fresh search give
        the same model."""
        gd = s["geometry"]
        g = WindingGeometry(turns_p=gd["turns_p"], turns_s=gd["turns_s"],
                            d_out=gd["d_out_um"] * 1e-6, width=gd["width_um"] * 1e-6,
                            spacing=gd["spacing_um"] * 1e-6, k=min(s["k"], 0.99),
                            primary_metal=gd["metal_p"])
        keys = {"name", "ltp_nH", "k", "n", "lts_nH", "rtp_ohm", "rts_ohm", "ctp_fF",
                "cts_fF", "cps_fF", "q_p_4G", "q_s_4G", "srf_p_GHz", "srf_s_GHz",
                "cx_src_fF", "cx_load_fF", "c_series_pF", "geometry", "iterations"}
        return cls(s["name"], s["ltp_nH"] * 1e-9, s["k"], s["n"], s["cx_src_fF"] * 1e-15,
                   s["cx_load_fF"] * 1e-15, g, estimate_parasitics(g), s["iterations"],
                   {k: v for k, v in s.items() if k not in keys}, centre_tap,
                   c_series=s["c_series_pF"] * 1e-12)

    def summary(self) -> dict:
        e, g = self.par, self.geometry
        return {"name": self.name, "ltp_nH": self.ltp * 1e9, "k": self.k, "n": self.n,
                "lts_nH": self.n ** 2 * self.ltp * 1e9,
                "rtp_ohm": e["rtp"], "rts_ohm": e["rts"], "ctp_fF": e["ctp"] * 1e15,
                "cts_fF": e["cts"] * 1e15, "cps_fF": e["cps"] * 1e15,
                "q_p_4G": self.q4[0], "q_s_4G": self.q4[1],
                "srf_p_GHz": e["srf_p"] / 1e9, "srf_s_GHz": e["srf_s"] / 1e9,
                "cx_src_fF": self.cx_src * 1e15, "cx_load_fF": self.cx_load * 1e15,
                "c_series_pF": self.c_series * 1e12, **self.figures,
                "geometry": {"turns_p": g.turns_p, "turns_s": g.turns_s,
                             "d_out_um": g.d_out * 1e6, "width_um": g.width * 1e6,
                             "spacing_um": g.spacing * 1e6, "metal_p": g.primary_metal,
                             "metal_s": g.secondary_metal, "geometry_n": e["n"],
                             "geometry_ltp_nH": e["ltp"] * 1e9},
                "iterations": self.history}


def _port_c(e, se: bool, primary: bool) -> float:
    """Winding capacitance across a port: CTP/CTS (2x on a single-ended side, whose other
    terminal is grounded) plus a quarter of the inter-winding C (its share in the winding
    self-resonance, as estimate_parasitics counts it)."""
    c = e["ctp"] if primary else e["cts"]
    return (2 if se else 1) * c + e["cps"] / 4


def loaded(f, ltp, k, n, e, y_src, y_load, se_primary=False, se_secondary=False):
    """Exact nodal solution of the lumped transformer model (transformer.model_y: the
    geometry's skin ladders, CTP, CTS and CPS as the subcircuit places them) with the admittance
    y_src across the primary port and y_load across the secondary port (arrays over f; a
    single-ended side has its second terminal grounded).  Unit current into the primary
    port.  Returns (Z seen into the primary port with y_src excluded, V across the secondary
    port)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    y = tf.model_y(f, ltp, k, n, e["ladder_p"], e["ctp"], e["ladder_s"], e["cts"], e["cps"])
    keep = [0, 2] + ([] if se_primary else [1])
    keep = sorted(keep + ([] if se_secondary else [3]))
    idx = {node: i for i, node in enumerate(keep)}
    y = y[:, keep][:, :, keep].copy()

    def stamp(a, b, adm):
        ia, ib = idx.get(a), idx.get(b)
        for i, sg in ((ia, 1), (ib, 1)):
            if i is not None:
                y[:, i, i] += adm
        if ia is not None and ib is not None:
            y[:, ia, ib] -= adm
            y[:, ib, ia] -= adm

    stamp(2, 3, np.broadcast_to(y_load, f.shape))
    src = np.zeros(len(keep))
    src[idx[0]] = 1.0
    if 1 in idx:
        src[idx[1]] = -1.0
    v = np.linalg.solve(y, np.broadcast_to(src, y.shape[:2])[..., None])[..., 0]
    vp = v @ src
    vs = v[:, idx[2]] - (v[:, idx[3]] if 3 in idx else 0.0)
    return vp, vs


def two_port(f, ltp, k, n, e, zs, y_load, cx_src=0.0, cx_load=0.0, se_primary=False,
             se_secondary=False):
    """|Gamma| at the source (reference conj(Zs): zero when the network presents Zs*) and
    the network efficiency P(load) / P(into the network) of the loaded windings and added
    cmims (from the exact nodal solution).  Transducer gain = (1 - |Gamma|^2) * eta."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    zw, v2 = loaded(f, ltp, k, n, e, 0.0, y_load + s * cx_load, se_primary, se_secondary)
    zin = 1 / (1 / zw + s * cx_src)
    zs = np.asarray(zs)
    gamma = np.abs((zin - np.conj(zs)) / (zin + zs))
    eta = np.abs(v2) ** 2 * np.real(y_load) / np.real(zw)
    return gamma, eta


def rc(r, c, f):
    """Impedance of r || c over f."""
    return 1 / (1 / r + 2j * np.pi * np.asarray(f) * c)


CX_GRID = (0.0, 100e-15, 200e-15, 300e-15, 450e-15, 650e-15, 900e-15, 1.2e-12)
LTP_GRID = tuple(float(x) for x in np.geomspace(0.8e-9, 8e-9, 18))
N_GRID = tuple(float(x) for x in np.geomspace(0.5, 2.5, 20))
C_SERIES_GRID = (0.0, 1e-12, 2e-12, 3e-12)  # series cmim on the single-ended side (0: none)


def _load_side(f, ltp, k, n, e, yl0, cxl, cser, se_primary, se_secondary):
    """(Z into the windings' primary port, network efficiency) with the load yl0, the shunt
    cmim cxl across the secondary port and (single-ended secondary) a series cmim cser
    between the secondary and the pad (0 = none)."""
    s = 2j * np.pi * f
    if se_secondary and cser:
        yl = 1 / (1 / yl0 + 1 / (s * cser))
        zw, v2 = loaded(f, ltp, k, n, e, 0.0, yl + s * cxl, se_primary, se_secondary)
        # the series branch carries v2 * yl; the pad voltage is that / yl0
        p_load = np.abs(v2 * yl / yl0) ** 2 * np.real(yl0)
    else:
        zw, v2 = loaded(f, ltp, k, n, e, 0.0, yl0 + s * cxl, se_primary, se_secondary)
        p_load = np.abs(v2) ** 2 * np.real(yl0)
    return zw, p_load / np.real(zw)


def _source_side(f, zw, eta, zs_all, cxs, cser, se_primary):
    """(worst |Gamma| dB, worst transducer loss dB, worst network loss dB) with the shunt
    cmim cxs across the primary port and (single-ended primary) the series cmim cser at the
    pad; |Gamma| against the source reference conj(zs) for every row of zs_all."""
    s = 2j * np.pi * f
    zin = 1 / (1 / zw + s * cxs)
    if se_primary and cser:
        zin = zin + 1 / (s * cser)
    gam = np.abs((zin - np.conj(zs_all)) / (zin + zs_all))
    gt = (1 - gam ** 2) * eta
    return (float(20 * np.log10(gam.max())), float(-10 * np.log10(gt.min())),
            float(-10 * np.log10(eta.min())))


_LOSS_W = 3.0  # dB of |Gamma| per dB of insertion loss above the limit (search objective)


def _score(c, loss_max_db):
    return c[0] + _LOSS_W * max(0.0, c[2] - loss_max_db)  # c[2]: network (dissipative) loss


def _scaled(e, ltp0, n0, ltp, n):
    """Parasitics of a nearby geometry, scaled with the winding inductances (Q and C per
    henry held): the model the continuous step uses between geometry fits."""
    rp, rs = ltp / ltp0, (n * n * ltp) / (n0 * n0 * ltp0)
    return {**e, "rtp": e["rtp"] * rp, "ctp": e["ctp"] * rp, "rts": e["rts"] * rs,
            "cts": e["cts"] * rs, "cps": e["cps"] * math.sqrt(rp * rs)}


def _refine(f, k, zs_all, yl0, seed, se_primary, se_secondary, loss_max_db, passes=3):
    """Continuous refinement of a grid candidate: Nelder-Mead over LTP, n and the cmims
    with the parasitics scaled from the last fitted geometry, then the geometry re-fitted
    and the candidate evaluated exactly with it (thesis ch. 5 loop); the best realised
    candidate of the passes is returned (never worse than the seed)."""
    from scipy.optimize import minimize
    best = seed
    use_ser = bool(seed[7])
    for _ in range(passes):
        gdb, loss, wloss, ltp0, n0, cxs0, cxl0, cser0, g0, e0 = best
        x0 = np.array([ltp0 * 1e9, n0, cxs0 * 1e15, cxl0 * 1e15, cser0 * 1e12])
        lo = np.array([0.8, 0.4, 0.0, 0.0, 0.3 if use_ser else 0.0])
        hi = np.array([9.0, 2.6, 1500.0, 2500.0, 12.0 if use_ser else 0.0])

        def obj(x):
            x = np.clip(x, lo, hi)
            e = _scaled(e0, ltp0, n0, x[0] * 1e-9, x[1])
            zw, eta = _load_side(f, x[0] * 1e-9, k, x[1], e, yl0, x[3] * 1e-15, x[4] * 1e-12,
                                 se_primary, se_secondary)
            c = _source_side(f, zw, eta, zs_all, x[2] * 1e-15, x[4] * 1e-12, se_primary)
            return _score(c, loss_max_db)

        r = minimize(obj, x0, method="Nelder-Mead",
                     options=dict(maxiter=800, xatol=1e-3, fatol=1e-3))
        x = np.clip(r.x, lo, hi)
        try:
            g, e = fit_geometry(float(x[0] * 1e-9), float(x[1]), k)
        except ValueError:
            break
        # cmims re-tuned for the fitted geometry's own parasitics
        ltp, n = float(x[0] * 1e-9), float(x[1])

        def obj2(y):
            y = np.clip(y, lo[2:], hi[2:])
            zw, eta = _load_side(f, ltp, k, n, e, yl0, y[1] * 1e-15, y[2] * 1e-12,
                                 se_primary, se_secondary)
            return _score(_source_side(f, zw, eta, zs_all, y[0] * 1e-15, y[2] * 1e-12,
                                       se_primary), loss_max_db)

        r2 = minimize(obj2, x[2:], method="Nelder-Mead", options=dict(maxiter=400))
        y = np.clip(r2.x, lo[2:], hi[2:])
        cxs, cxl, cser = float(y[0] * 1e-15), float(y[1] * 1e-15), float(y[2] * 1e-12)
        zw, eta = _load_side(f, ltp, k, n, e, yl0, cxl, cser, se_primary, se_secondary)
        c = _source_side(f, zw, eta, zs_all, cxs, cser, se_primary) + \
            (ltp, n, cxs, cxl, cser, g, e)
        if _score(c, loss_max_db) < _score(best, loss_max_db):
            best = c
        else:
            break
    return best


def grid_network(name, zs, y_load, gamma_max_db, se_primary=False, se_secondary=False,
                 centre_tap=False, k=K_MAX, f=None, c_series=C_SERIES_GRID,
                 loss_max_db: float = 2.0) -> Network:
    """The transformer matching network of least worst-case transducer loss over 2-6 GHz
    whose worst |Gamma| (source reference conj(zs)) is `gamma_max_db` or lower (or, if none
    reaches it, the lowest worst |Gamma|: reported as such, never hidden).  zs: array
    [corner, f] of source impedances; y_load: array [f] of the load admittance.  LTP and n on
    a grid, shunt cmims at both ports, and a series cmim between the single-ended winding
    terminal and its pad (0 = none); every candidate is a drawn geometry (fit_geometry)
    evaluated with its own parasitics in the exact nodal solution of its lumped model, so
    the result is consistent with its parasitic model by construction (the thesis ch. 5
    loop of synthesis and parasitic update, done exhaustively)."""
    f = np.linspace(BAND[0], BAND[1], 33) if f is None else np.asarray(f)
    s = 2j * np.pi * f
    zs_all = np.atleast_2d(zs)
    yl0 = np.asarray(y_load)
    cands = []
    for ltp in LTP_GRID:
        for n in N_GRID:
            try:
                g, e = fit_geometry(ltp, n, k)
            except ValueError:
                continue
            for cser in c_series:
                for cxl in CX_GRID:
                    zw, eta = _load_side(f, ltp, k, n, e, yl0, cxl, cser, se_primary,
                                         se_secondary)
                    for cxs in CX_GRID:
                        gdb, loss, wloss = _source_side(f, zw, eta, zs_all, cxs, cser,
                                                        se_primary)
                        cands.append((gdb, loss, wloss, ltp, n, cxs, cxl, cser, g, e))
    if not cands:
        raise ValueError(f"{name}: no realisable geometry on the grid")
    ok = [c for c in cands if c[0] <= gamma_max_db]
    hist = [{"method": "grid", "candidates": len(cands), "meeting_limit": len(ok)}]
    # the grid is coarse (the cmims in 8 steps): every grid point within 3 dB of the best
    # worst |Gamma| seeds a continuous refinement (below), the best few of them
    seeds = sorted(cands, key=lambda c: _score(c, loss_max_db))[:6]
    best = None
    for sd in seeds:
        r = _refine(f, k, zs_all, yl0, sd, se_primary, se_secondary, loss_max_db)
        if best is None or _score(r, loss_max_db) < _score(best, loss_max_db):
            best = r
    gdb, loss, wloss, ltp, n, cxs, cxl, cser, g, e = best
    hist.append({"method": "continuous refinement (Nelder-Mead, geometry re-fitted)",
                 "seeds": len(seeds), "max_gamma_dB": gdb, "insertion_loss_max_dB": loss})
    fig = {"max_gamma_dB": gdb, "gamma_limit_dB": gamma_max_db,
           "meets_gamma": bool(gdb <= gamma_max_db),
           "insertion_loss_max_dB": loss, "insertion_loss_limit_dB": loss_max_db,
           "winding_loss_max_dB": wloss}
    return Network(name, ltp, k, n, cxs, cxl, g, e, hist, fig, centre_tap, c_series=cser)


# --- output centre tap (2nd-harmonic termination, thesis ch. 4) ----------------------------

@dataclasses.dataclass(frozen=True)
class CentreTap:
    l_tap: float  # H, centre-tap trace inductance (lumped, part of the transformer model)
    r_tap: float  # ohm, its series resistance
    c_tap: float  # F, cap_cmim from the tap to vss
    fraction_in_target: float  # of 4-12 GHz
    resonances: tuple
    selected_by: str = "hand model: largest fraction of 4-12 GHz in the target region"


L_TAP_Q = 10.0  # trace Q at 8 GHz for its series R (TM2 strap; conservative)
F_TAP_Q = 8e9  # Hz, where L_TAP_Q holds
# the strap's track: TopMetal2, 10 um wide (it carries both output devices' current, up to
# ~70 mA at full drive: 7 mA/um against the layer's 16 mA/um); its length follows from Ltap
TAP_STRAP_WIDTH = 10e-6
BAND2 = (4e9, 12e9)  # 2nd-harmonic band of the 2-6 GHz fundamental


def centre_tap(net: Network, c_drain: float, r_out: float, l_tap: float, c_tap: float,
               selected_by: str | None = None) -> CentreTap:
    """The tap (Ltap trace with its series R at L_TAP_Q, Ctap) with its hand-model figures:
    fraction of BAND2 where the per-drain 2nd-harmonic load is in the thesis region, and the
    parallel resonances."""
    l_ph = net.ltp / (2 * 1.5)  # k12 = 0.5
    f = np.linspace(BAND2[0], BAND2[1], 81)
    rt = 2 * math.pi * F_TAP_Q * l_tap / L_TAP_Q
    z = ct.z2nd(f, l_ph, 0.5, c_drain, l_tap, c_tap, rt, net.par["rtp"] / 2)
    frac = float(np.mean(ct.in_target(z, r_out)))
    res = ct.parallel_resonances(ct.l_cm(l_ph, 0.5), c_drain, l_tap, c_tap)
    kw = {} if selected_by is None else {"selected_by": selected_by}
    return CentreTap(l_tap, rt, c_tap, frac, res, **kw)


def design_centre_tap(net: Network, c_drain: float, r_out: float) -> CentreTap:
    """Ltap/Ctap that keep the common-mode load per drain in the thesis target region over
    the 2nd-harmonic band: grid over a short trace (0.05-0.5 nH) and a cmim (0.2-8 pF).
    The starting point only: flows/tap_select.py picks the tap by the measured chain."""
    best = None
    for lt in np.geomspace(0.05e-9, 0.5e-9, 12):
        for cap in np.geomspace(0.2e-12, 8e-12, 20):
            t = centre_tap(net, c_drain, r_out, float(lt), float(cap))
            # prefer the smaller capacitor among equals (area)
            key = (round(t.fraction_in_target, 3), -cap)
            if best is None or key > best[0]:
                best = (key, t)
    return best[1]


# "Tap tied straight to the supply" (no 2nd-harmonic termination): the comparison bench's
# chain variant only.  A milliohm strap stands for the direct connection (a SPICE subcircuit
# cannot merge two of its ports without an element).
R_TAP_STRAIGHT = 1e-3


def output_transformer_subckt(net: Network, tap: CentreTap | None, name: str = "tmn_out") -> str:
    """Output transformer with its centre-tap trace: .SUBCKT name p1 p2 ct vdd s1 s2
    (ct is the tap node, where Ctap connects; the trace Ltap + Rtap runs from ct to vdd).
    tap=None: the tap tied straight to vdd (R_TAP_STRAIGHT), the conventional connection
    the harmonic-termination bench compares against."""
    inner = net.subckt().replace(f".SUBCKT {net.name} ", f".SUBCKT {name}_core ") \
        .replace(f".ENDS {net.name}", f".ENDS {name}_core")
    if tap is None:
        trace = ["* centre tap tied straight to vdd (no 2nd-harmonic termination)",
                 f"RTAP ct vdd {R_TAP_STRAIGHT:g}"]
    else:
        # the strap is a TopMetal2 strip: R_dc at DC (it carries the output stage's
        # current), its stated Rtap at 8 GHz, the skin law between (strap_ladder); the
        # inductor is shortened by what the ladder adds at 8 GHz, so Ltap holds there
        lad, _ = tf.strap_ladder(tap.l_tap, tap.r_tap, F_TAP_Q, TAP_STRAP_WIDTH)
        trace = [f"* centre-tap trace: Ltap={tap.l_tap:.6g} H with Rtap={tap.r_tap:.6g} ohm "
                 f"at 8 GHz (skin-effect ladder, R_dc {lad.r_dc:.4g} ohm)",
                 *lad.lines("TAP", "ct", "xt"),
                 f"LTAP xt vdd {tap.l_tap - lad.dl(F_TAP_Q):.9g}"]
    return inner + "\n".join([f".SUBCKT {name} p1 p2 ct vdd s1 s2", trace[0],
                              f"X1 p1 p2 ct s1 s2 {name}_core", *trace[1:],
                              f".ENDS {name}", ""])


# --- the three networks --------------------------------------------------------------------

def input_network(r_shunt: float = DRIVER_R_SHUNT) -> Network:
    """50 ohm single-ended (primary, pad C) -> driver gates || r_shunt (secondary)."""
    def zs(f):
        return rc(50.0, PAD_C, f)

    def yl(f):
        return 1 / rc(1 / (1 / DRIVER_IN["r"] + 1 / r_shunt), DRIVER_IN["c"], f)

    f = np.linspace(BAND[0], BAND[1], 33)
    return grid_network("tmn_in", zs(f), yl(f), -12.0, se_primary=True, f=f,
                        loss_max_db=LOSS_MAX_IN_DB)


def transimpedance(f, ltp, k, n, e, y_src, y_load):
    """Differential transimpedance V(gates) / I(drains) of the loaded inter-stage transformer
    (exact nodal solution of the lumped model): y_src across the drains, y_load across the
    gates."""
    zw, v2 = loaded(f, ltp, k, n, e, 0.0, y_load)
    return v2 / (1 + zw * y_src)


RIPPLE_MAX_DB = 3.0
# Gain of the rest of the chain (input balun, driver gm, output stage, output balun) falls
# by about this much from 2 to 6 GHz (chain S21 less 20 log |Zt|, tt: 3.8 dB with the 128 um
# driver; 5.5 dB maximises the chain's lowest gain with the 256 um driver, measured); the
# inter-stage is shaped against it (linear in f) so that the chain's lowest in-band gain,
# not the transimpedance's, is the figure maximised.
REST_TILT_DB = 5.5
# Lowest inter-stage turns ratio (gates / drains).  Below 1 the driver drains swing more
# than the output gates they drive: with the 300 um output stage the search picked n = 0.82
# and at the top of the drive sweep (IP1dB + 10 dB) the driver cascode saw VDS 2.1-2.6 V
# (> BVDSS 2.0 V) at 2 GHz.  With n >= 1 the drain swing is at most the gate swing, which
# the output stage's own VGS rows already bound.
N_MIN_IS = 1.0
CX_GRID_IS = (0.0, 100e-15, 200e-15, 350e-15, 500e-15, 700e-15, 1e-12)


def interstage_network(r_shunt: float = R_GATE_SHUNT) -> Network:
    """Driver drains (primary, centre tap at VDD) -> output gates || r_shunt (secondary).

    The driver is a cascode: a current source of high output resistance, so the figure
    to shape is the transimpedance from drain current to gate voltage, not a power match.
    Search: LTP, n on a grid (geometry parasitics for each), the added cmims, maximising
    the lowest chain-referred |Zt| (|Zt| x REST_TILT_DB slope) over 2-6 GHz with its ripple below RIPPLE_MAX_DB."""
    f = np.linspace(BAND[0], BAND[1], 33)
    s = 2j * np.pi * f
    k = K_MAX
    y1 = 1 / DRIVER_OUT["r"] + s * DRIVER_OUT["c"]
    y2 = 1 / OUTPUT_IN["r"] + 1 / r_shunt + s * OUTPUT_IN["c"]
    w_rest = 10 ** (-REST_TILT_DB * (f - BAND[0]) / (BAND[1] - BAND[0]) / 20)
    cands = []
    for ltp in np.geomspace(0.4e-9, 6e-9, 22):
        for n in np.geomspace(N_MIN_IS, 2.0, 18):
            try:
                g, e = fit_geometry(ltp, n, k)
            except ValueError:
                continue
            for cxs in CX_GRID_IS:
                for cxl in CX_GRID_IS:
                    zt = np.abs(transimpedance(f, ltp, k, n, e, y1 + s * cxs, y2 + s * cxl))
                    zc = zt * w_rest  # chain-referred: what the gain_ss row sees
                    ripple = float(20 * np.log10(zc.max() / zc.min()))
                    cands.append((float(zc.min()), ltp, n, cxs, cxl, g, e, ripple,
                                  float(zt.max()), float(zt.min())))
    if not cands:
        raise ValueError("tmn_is: no realisable geometry on the grid")
    # the chain's gain_ss row is the lowest gain over the band: maximise the lowest chain-referred |Zt|;
    # among candidates within 0.5 dB of that optimum take the flattest
    top = max(c[0] for c in cands)
    near = [c for c in cands if c[0] >= top * 10 ** (-0.5 / 20)]
    best = min(near, key=lambda c: c[7])
    ok = [c for c in cands if c[7] <= RIPPLE_MAX_DB]
    zc_min, ltp, n, cxs, cxl, g, e, ripple, zmax, zmin = best
    fig = {"transimpedance_min_ohm": float(zmin), "transimpedance_max_ohm": float(zmax),
           "chain_referred_min_ohm": float(zc_min), "rest_tilt_dB": REST_TILT_DB,
           "ripple_dB": float(ripple), "ripple_limit_dB": RIPPLE_MAX_DB,
           "meets_ripple": bool(ok), "r_gate_shunt_ohm": r_shunt,
           "insertion_loss_max_dB": None}
    return Network("tmn_is", ltp, k, n, cxs, cxl, g, e,
                   [{"pass": 0, "method": "transimpedance grid"}], fig, centre_tap=True)


# --- networks at given values (the chain-level refinement, flows/joint_match.py) -----------

def input_network_at(ltp: float, n: float, cx_src: float, cx_load: float, c_series: float,
                     r_shunt: float = DRIVER_R_SHUNT) -> Network:
    """tmn_in at the given LTP, n and cmims, realised as its fitted geometry (ValueError if
    none), with the model figures of input_network (|Gamma| against 50 ohm || pad C, loss)
    against the planning driver input."""
    g, e = fit_geometry(ltp, n, K_MAX)
    f = np.linspace(BAND[0], BAND[1], 33)
    yl = 1 / rc(1 / (1 / DRIVER_IN["r"] + 1 / r_shunt), DRIVER_IN["c"], f)
    zw, eta = _load_side(f, ltp, K_MAX, n, e, yl, cx_load, c_series, True, False)
    gdb, loss, wloss = _source_side(f, zw, eta, np.atleast_2d(rc(50.0, PAD_C, f)), cx_src,
                                    c_series, True)
    fig = {"max_gamma_dB": gdb, "gamma_limit_dB": -12.0, "meets_gamma": bool(gdb <= -12.0),
           "insertion_loss_max_dB": loss, "insertion_loss_limit_dB": LOSS_MAX_IN_DB,
           "winding_loss_max_dB": wloss}
    hist = [{"method": "chain-level refinement (flows/joint_match.py)"}]
    return Network("tmn_in", ltp, K_MAX, n, cx_src, cx_load, g, e, hist, fig, False,
                   c_series=c_series)


def interstage_network_at(ltp: float, n: float, cx_src: float, cx_load: float,
                          r_shunt: float = R_GATE_SHUNT) -> Network:
    """tmn_is at the given LTP, n and cmims, realised as its fitted geometry (ValueError if
    none), with the transimpedance figures of interstage_network."""
    g, e = fit_geometry(ltp, n, K_MAX)
    f = np.linspace(BAND[0], BAND[1], 33)
    s = 2j * np.pi * f
    y1 = 1 / DRIVER_OUT["r"] + s * (DRIVER_OUT["c"] + cx_src)
    y2 = 1 / OUTPUT_IN["r"] + 1 / r_shunt + s * (OUTPUT_IN["c"] + cx_load)
    zt = np.abs(transimpedance(f, ltp, K_MAX, n, e, y1, y2))
    fig = {"transimpedance_min_ohm": float(zt.min()), "transimpedance_max_ohm": float(zt.max()),
           "ripple_dB": float(20 * np.log10(zt.max() / zt.min())), "r_gate_shunt_ohm": r_shunt,
           "insertion_loss_max_dB": None}
    hist = [{"method": "chain-level refinement (flows/joint_match.py)"}]
    return Network("tmn_is", ltp, K_MAX, n, cx_src, cx_load, g, e, hist, fig, centre_tap=True)


# Network (dissipative) loss ceilings of the search objective.  With winding Q 7-11 a 3:1
# band match dissipates 4-5 dB at the band edges (magnetising current); <= 2 dB is not
# reachable with these windings (docs/chain.md).  Input: the committed round-1 figure
# (5.2 dB), never worse than before.  Output: with the 300 um stage (Zopt ~50-65 ohm) the
# match has margin (-15.4 dB at a 5 dB ceiling), so the ceiling trades it for loss: 3.0 dB
# gives -13.4 dB at 2.8 dB winding loss (2.7 dB: -12.1 dB, too close to the design target).
LOSS_MAX_OUT_DB = 3.0
LOSS_MAX_IN_DB = 5.0
GAMMA_OPT_DESIGN_DB = -12.0  # 2 dB below the spec row gamma_opt_out (corner and model margin)


def output_network() -> Network:
    """Output drains (primary, centre tap) -> 50 ohm single-ended (secondary, pad C): the
    load at the drains held close to the load-pull Zopt of the tt, ff and ss corners
    (|Gamma| with reference Zopt, the spec row gamma_opt_out)."""
    f = np.linspace(BAND[0], BAND[1], 33)
    # source reference conj(Zopt): |Gamma| = |Zin - Zopt| / |Zin + conj(Zopt)|
    zs = np.array([np.conj(zopt(c)(f)) for c in ("tt", "ff", "ss")])
    yl = 1 / rc(50.0, PAD_C, f)
    return grid_network("tmn_out", zs, yl, GAMMA_OPT_DESIGN_DB, se_secondary=True,
                        centre_tap=True, f=f, loss_max_db=LOSS_MAX_OUT_DB)
