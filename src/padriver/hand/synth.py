"""TMN synthesis: sweep LTP (and the added shunt capacitors) with the closed-form k, n,
pick the network with the smallest worst-case |GammaS| over a band, and write it as a
SPICE subcircuit of L, K, R and C.

Design freedoms: centre frequency f0 of the conjugate match, LTP, an added shunt C at the
source (Cx_src) and at the load (Cx_load), and, for a 3rd-order network, a series
inductor Lx_load between the secondary and the load.  The transformer parasitics follow a
`Parasitics` model (winding Q and capacitance per henry) that is re-evaluated for every
LTP and n, since RTS and CTS depend on the secondary inductance n^2*LTP.
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np
from scipy.optimize import minimize

from .bodefano import gamma_min_parallel_rc
from .tmn import TMN, gamma_s, kn2_core, zin_core


@dataclasses.dataclass(frozen=True)
class Parasitics:
    """Transformer parasitics as functions of the winding inductances.

    R = 2*pi*f_q*L/q (a winding Q of `q` at `f_q`); C = c_per_h * L (port capacitance,
    Miller part of the inter-winding C included, as in the thesis's model).  The
    defaults are planning values for TopMetal2/TopMetal1 windings at 2-6 GHz, to be
    replaced by values extracted from the drawn transformer."""

    q_p: float = 12.0
    q_s: float = 12.0
    f_q: float = 4e9
    cp_per_h: float = 40e-15 / 1e-9  # 40 fF per nH of LTP
    cs_per_h: float = 40e-15 / 1e-9  # 40 fF per nH of LTS = n^2 LTP

    def rtp(self, ltp):
        return 2 * np.pi * self.f_q * ltp / self.q_p

    def rts(self, ltp, n):
        return 2 * np.pi * self.f_q * n * n * ltp / self.q_s

    def ctp(self, ltp):
        return self.cp_per_h * ltp

    def cts(self, ltp, n):
        return self.cs_per_h * n * n * ltp


NO_PARASITICS = Parasitics(q_p=math.inf, q_s=math.inf, cp_per_h=0.0, cs_per_h=0.0)


@dataclasses.dataclass
class Design:
    """One synthesised network and its response over `f`."""

    net: TMN  # source, load, parasitics, Cx, Lx
    f0: float
    ltp: float
    k: float
    n: float
    band: tuple[float, float]
    gamma_max: float  # the limit asked for
    f: np.ndarray
    gamma: np.ndarray  # complex GammaS over f

    @property
    def lts(self) -> float:
        return self.n ** 2 * self.ltp

    @property
    def order(self) -> int:
        return 3 if self.net.lx_load > 0 else 2

    def in_band(self):
        return (self.f >= self.band[0]) & (self.f <= self.band[1])

    @property
    def max_gamma(self) -> float:
        return float(np.abs(self.gamma[self.in_band()]).max())

    @property
    def eta(self) -> np.ndarray:
        return efficiency(self.net, self.f, self.ltp, self.k, self.n)

    @property
    def max_loss_db(self) -> float:
        """Worst transducer loss in the band: mismatch plus winding loss."""
        sel = self.in_band()
        gt = (1 - np.abs(self.gamma[sel]) ** 2) * self.eta[sel]
        return float(-10 * np.log10(gt.min()))

    @property
    def meets(self) -> bool:
        return self.max_gamma < self.gamma_max

    def bode_fano(self) -> dict[str, float]:
        """Bode–Fano |Gamma|_min over the band for the source and load R || C (total
        shunt C at each side, transformer port C and added C included)."""
        n = self.net
        f1, f2 = self.band
        return {"source": gamma_min_parallel_rc(n.rs, n.c_src_tot, f1, f2),
                "load": gamma_min_parallel_rc(n.rl, n.c_load_tot + n.cts, f1, f2)}

    def summary(self) -> dict:
        n = self.net
        bf = self.bode_fano()
        return {"order": self.order, "f0_Hz": self.f0, "LTP_H": self.ltp, "k": self.k,
                "n": self.n, "LTS_H": self.lts, "RS_ohm": n.rs, "CS_F": n.cs, "RL_ohm": n.rl,
                "CL_F": n.cl, "RTP_ohm": n.rtp, "CTP_F": n.ctp, "RTS_ohm": n.rts,
                "CTS_F": n.cts, "Cx_src_F": n.cx_src, "Cx_load_F": n.cx_load,
                "Lx_load_H": n.lx_load, "band_Hz": list(self.band),
                "gamma_limit_dB": 20 * math.log10(self.gamma_max),
                "max_gamma_dB": 20 * math.log10(self.max_gamma),
                "max_loss_dB": self.max_loss_db,
                "bode_fano_source_dB": _db(bf["source"]), "bode_fano_load_dB": _db(bf["load"]),
                "meets_limit": bool(self.meets)}


def _db(x):
    return 20 * math.log10(x) if x > 0 else -math.inf


# --- vectorised core -------------------------------------------------------------------

def _solve_grid(rs, cs, rl, cl, cxs, cxl, lx, f0, ltp, par: Parasitics, iters=4):
    """k, n, and the parasitics for an array of LTP at one (f0, Cx_src, Cx_load, Lx):
    fixed-point on n because RTS and CTS depend on it."""
    w0 = 2 * np.pi * f0
    rtp, ctp = par.rtp(ltp), par.ctp(ltp)
    zt = np.conj(1.0 / (1.0 / rs + 1j * w0 * (cs + ctp + cxs)))
    zl = 1.0 / (1.0 / rl + 1j * w0 * (cl + cxl)) + 1j * w0 * lx
    n = np.ones_like(ltp)
    for _ in range(iters):
        rts, cts = par.rts(ltp, n), par.cts(ltp, n)
        zlp = 1.0 / (1j * w0 * cts + 1.0 / zl)
        k2, n2 = kn2_core(w0, zt, rtp, rts, zlp, ltp)
        ok = (n2 > 0) & (k2 > 0) & (np.real(zt) > rtp)
        n = np.where(ok, np.sqrt(np.abs(n2)), n)
    rts, cts = par.rts(ltp, n), par.cts(ltp, n)
    zlp = 1.0 / (1j * w0 * cts + 1.0 / zl)
    k2, n2 = kn2_core(w0, zt, rtp, rts, zlp, ltp)
    ok = (n2 > 0) & (k2 > 0) & (k2 < 1) & (np.real(zt) > rtp) & np.isclose(np.sqrt(np.abs(n2)), n, rtol=1e-3)
    k = np.where(ok, np.sqrt(np.abs(k2)), np.nan)
    n = np.where(ok, n, np.nan)
    return k, n, rtp, ctp, rts, cts


def _gamma_grid(rs, cs, rl, cl, cxs, cxl, lx, ltp, k, n, rtp, ctp, rts, cts, f):
    """|GammaS| and the network efficiency eta = P(RL)/P(into the primary) for arrays of
    networks (axis 0) over frequencies f (axis 1).  Transducer gain = (1-|GammaS|^2)*eta."""
    w = 2 * np.pi * f[None, :]
    col = lambda x: np.asarray(x, dtype=float).reshape(-1, 1) * np.ones((1, 1))
    ltp, k, n, rtp, ctp, rts, cts = map(col, (ltp, k, n, rtp, ctp, rts, cts))
    zs = 1.0 / (1.0 / rs + 1j * w * (cs + ctp + cxs))
    zl = 1.0 / (1.0 / rl + 1j * w * (cl + cxl)) + 1j * w * lx
    zlp = 1.0 / (1j * w * cts + 1.0 / zl)
    zi = zin_core(w, rtp, ltp, k, n, rts, zlp)
    g = np.abs((zi - np.conj(zs)) / (zi + zs))
    eta = np.abs(w * k * n * ltp / (rts + 1j * w * n * n * ltp + zlp)) ** 2 * np.real(zlp) / np.real(zi)
    return g, eta


def make_net(rs, cs, rl, cl, par: Parasitics, ltp, n, cx_src=0.0, cx_load=0.0, lx_load=0.0):
    return TMN(rs=rs, cs=cs, rl=rl, cl=cl, rtp=float(par.rtp(ltp)), ctp=float(par.ctp(ltp)),
               rts=float(par.rts(ltp, n)), cts=float(par.cts(ltp, n)), cx_src=float(cx_src),
               cx_load=float(cx_load), lx_load=float(lx_load))


def sweep_ltp(rs, cs, rl, cl, f0, ltps, par: Parasitics = NO_PARASITICS, cx_src=0.0,
              cx_load=0.0, lx_load=0.0, gamma_max=10 ** (-10 / 20), band=None, f=None):
    """For each LTP: k, n, the contiguous bandwidth around f0 with |GammaS| < gamma_max,
    and (with `band`) the worst |GammaS| over the band.  Unphysical LTP give NaN rows."""
    ltps = np.asarray(ltps, dtype=float)
    k, n, rtp, ctp, rts, cts = _solve_grid(rs, cs, rl, cl, cx_src, cx_load, lx_load, f0, ltps, par)
    if f is None:
        f = np.linspace(f0 / 4, f0 * 2.5, 2001)
    good = np.isfinite(k)
    g = np.full((len(ltps), len(f)), np.nan)
    if good.any():
        g[good], _ = _gamma_grid(rs, cs, rl, cl, cx_src, cx_load, lx_load, ltps[good], k[good],
                              n[good], rtp[good], ctp[good], rts[good], cts[good], f)
    bw = np.array([bandwidth(f, row, f0, gamma_max)[2] if ok else np.nan
                   for row, ok in zip(g, good)])
    out = {"ltp": ltps, "k": k, "n": n, "bw": bw}
    if band is not None:
        sel = (f >= band[0]) & (f <= band[1])
        if not sel.any():
            raise ValueError(f"the frequency grid does not cover the band {band}")
        out["max_gamma_band"] = np.where(good, np.nanmax(np.where(sel, g, -1), axis=1), np.nan)
    return out


def bandwidth(f, gmag, f0, limit):
    """The contiguous band around f0 where |Gamma| < limit: (f_lo, f_hi, f_hi - f_lo);
    (nan, nan, 0) when |Gamma(f0)| itself is not below the limit."""
    f = np.asarray(f)
    gmag = np.asarray(gmag)
    i0 = int(np.argmin(np.abs(f - f0)))
    if not gmag[i0] < limit:
        return math.nan, math.nan, 0.0
    lo = i0
    while lo > 0 and gmag[lo - 1] < limit:
        lo -= 1
    hi = i0
    while hi < len(f) - 1 and gmag[hi + 1] < limit:
        hi += 1
    return float(f[lo]), float(f[hi]), float(f[hi] - f[lo])


# --- synthesis -------------------------------------------------------------------------

def synthesize(rs, cs, rl, cl, band=(2e9, 6e9), gamma_max=10 ** (-10 / 20),
               parasitics: Parasitics = Parasitics(), k_max=0.85, n_range=(0.4, 3.0),
               cx_src=None, cx_load=None, lx_load=(0.0,), f0s=None, ltps=None,
               refine=True, n_freq=81, third_order_if_needed=True, margin_db=1.0) -> Design:
    """The network with the smallest worst-case transducer loss over `band` whose
    |GammaS| stays below `gamma_max` (a penalty steers the search there; a network that
    cannot reach it comes back with `meets` False, never silently).  The loss counts the
    winding resistances: minimising |GammaS| alone would reward lossy windings.

    Grid over f0 x LTP x Cx_src x Cx_load (x Lx_load), then a Nelder–Mead refinement of the
    minimax.  k is held below `k_max` (what a drawn transformer can reach) and n inside
    `n_range`.  If the best 2nd-order network misses `gamma_max` and
    `third_order_if_needed`, a series inductor at the load is added and searched too.
    The search aims `margin_db` below the limit so that the chosen network keeps a margin
    for model differences (the verdict `meets` is against `gamma_max` itself)."""
    f1, f2 = band
    if not (0 < f1 < f2):
        raise ValueError(f"band must be 0 < f1 < f2, got {band}")
    if not 0 < gamma_max < 1:
        raise ValueError(f"gamma_max must be in (0, 1), got {gamma_max}")
    fb = np.linspace(f1, f2, n_freq)
    target = gamma_max * 10 ** (-margin_db / 20)
    f0s = np.geomspace(f1, f2, 11) if f0s is None else np.asarray(f0s)
    ltps = np.geomspace(0.2e-9, 8e-9, 60) if ltps is None else np.asarray(ltps)
    cx_src = np.r_[0, np.geomspace(50e-15, 3e-12, 14)] if cx_src is None else np.asarray(cx_src)
    cx_load = np.r_[0, np.geomspace(50e-15, 3e-12, 14)] if cx_load is None else np.asarray(cx_load)

    def evaluate(f0, cxs, cxl, lx, ltp_arr):
        k, n, rtp, ctp, rts, cts = _solve_grid(rs, cs, rl, cl, cxs, cxl, lx, f0, ltp_arr, parasitics)
        ok = np.isfinite(k) & (k <= k_max) & (n >= n_range[0]) & (n <= n_range[1])
        cost = np.full(len(ltp_arr), np.inf)
        if ok.any():
            g, eta = _gamma_grid(rs, cs, rl, cl, cxs, cxl, lx, ltp_arr[ok], k[ok], n[ok], rtp[ok],
                                 ctp[ok], rts[ok], cts[ok], fb)
            loss_db = -10 * np.log10(((1 - g ** 2) * eta).min(axis=1))
            over = np.maximum(g.max(axis=1) - target, 0)
            cost[ok] = loss_db + 100 * over
        return cost, k, n

    def search(lxs):
        best = (math.inf, None)
        for lx in lxs:
            for f0 in f0s:
                for cxs in cx_src:
                    for cxl in cx_load:
                        worst, k, n = evaluate(f0, cxs, cxl, lx, ltps)
                        i = int(np.argmin(worst))
                        if worst[i] < best[0]:
                            best = (worst[i], (f0, ltps[i], cxs, cxl, lx))
        if best[1] is None:
            raise ValueError(f"no physical network (k <= {k_max}, n in {n_range}) on the grid")
        x = best[1]
        if refine:
            x = _refine(x, evaluate, best[0])
        return x

    x = search(lx_load)
    d = _design(rs, cs, rl, cl, parasitics, x, band, gamma_max)
    if not d.meets and third_order_if_needed and max(lx_load) == 0:
        x3 = search(np.r_[0.1e-9, np.geomspace(0.2e-9, 3e-9, 8)])
        d3 = _design(rs, cs, rl, cl, parasitics, x3, band, gamma_max)
        if d3.max_gamma < d.max_gamma:
            d = d3
    return d


def efficiency(net: TMN, f, ltp, k, n):
    """P(RL) / P(into the primary) of a network over f: the winding losses."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    zlp = net.zl_prime(f)
    zi = zin_core(w, net.rtp, ltp, k, n, net.rts, zlp)
    return np.abs(w * k * n * ltp / (net.rts + 1j * w * n * n * ltp + zlp)) ** 2 \
        * np.real(zlp) / np.real(zi)


def _refine(x, evaluate, start):
    f0, ltp, cxs, cxl, lx = x
    keep = [cxs > 0, cxl > 0, lx > 0]
    p0 = np.log([f0, ltp] + [v for v, kp in zip((cxs, cxl, lx), keep) if kp])

    def unpack(p):
        v = list(np.exp(p))
        out = [v[0], v[1]]
        j = 2
        for kp in keep:
            out.append(v[j] if kp else 0.0)
            j += kp
        return out

    def cost(p):
        f0_, ltp_, cxs_, cxl_, lx_ = unpack(p)
        worst, _, _ = evaluate(f0_, cxs_, cxl_, lx_, np.array([ltp_]))
        # an unphysical point must cost more than any penalised physical one
        return float(worst[0]) if np.isfinite(worst[0]) else 1e9

    r = minimize(cost, p0, method="Nelder-Mead",
                 options={"xatol": 1e-4, "fatol": 1e-6, "maxiter": 3000})
    return tuple(unpack(r.x)) if r.fun <= start else x


def _design(rs, cs, rl, cl, par, x, band, gamma_max, f=None):
    f0, ltp, cxs, cxl, lx = x
    k, n, *_ = _solve_grid(rs, cs, rl, cl, cxs, cxl, lx, f0, np.array([ltp]), par)
    k, n = float(k[0]), float(n[0])
    net = make_net(rs, cs, rl, cl, par, ltp, n, cxs, cxl, lx)
    if f is None:
        f = np.linspace(0.5e9, 2 * band[1], 1101)
        f = np.union1d(f, np.linspace(band[0], band[1], 401))
    return Design(net, f0, ltp, k, n, tuple(band), gamma_max, f, gamma_s(net, f, ltp, k, n))


# --- SPICE -----------------------------------------------------------------------------

def spice_netlist(d: Design, name: str = "tmn", center_tap: bool = True,
                  include_cx: bool = True) -> str:
    """The network as a SPICE subcircuit.

    Ports: pp pn (primary p+/p-, differential), sp sn (secondary s+/s-) and, with
    `center_tap`, ct
    (primary centre tap: the primary is two coupled halves LTP/4 each, mutual coupling 1,
    so the total is LTP and the centre tap carries the supply).  RTP is split RTP/2 into
    each primary leg, RTS/2 into each secondary leg; CTP and CTS are port capacitances
    across pp/pn and sp/sn (the model's definition, Miller part included).  With
    `include_cx` the added shunt capacitors and the series load inductor are in the
    subcircuit too (Cx_src across pp/pn, Lx between the winding and sp, Cx_load across
    sp/sn)."""
    n = d.net
    l2 = d.lts
    lines = [f"* TMN: LTP={d.ltp:.4g} H k={d.k:.4g} n={d.n:.4g} (LTS={l2:.4g} H) f0={d.f0:.4g} Hz",
             f"* RTP={n.rtp:.4g} CTP={n.ctp:.4g} RTS={n.rts:.4g} CTS={n.cts:.4g} "
             f"Cx_src={n.cx_src:.4g} Cx_load={n.cx_load:.4g} Lx_load={n.lx_load:.4g}",
             f".subckt {name} pp pn sp sn" + (" ct" if center_tap else "")]
    lines += [f"RP1 pp a1 {n.rtp / 2:.6g}", f"RP2 b1 pn {n.rtp / 2:.6g}"]
    if center_tap:
        lines += [f"LPA a1 ct {d.ltp / 4:.6g}", f"LPB ct b1 {d.ltp / 4:.6g}",
                  "KPP LPA LPB 1", f"KPA LPA LS {d.k:.6g}", f"KPB LPB LS {d.k:.6g}"]
    else:
        lines += [f"LP a1 b1 {d.ltp:.6g}", f"KPS LP LS {d.k:.6g}"]
    sec = "s2" if (include_cx and n.lx_load > 0) else "sp"
    lines += [f"RS1 {sec} a2 {n.rts / 2:.6g}", f"LS a2 b2 {l2:.6g}", f"RS2 b2 sn {n.rts / 2:.6g}"]
    if n.ctp > 0:
        lines.append(f"CTP pp pn {n.ctp:.6g}")
    if n.cts > 0:
        lines.append(f"CTS {sec} sn {n.cts:.6g}")
    if include_cx:
        if n.cx_src > 0:
            lines.append(f"CXS pp pn {n.cx_src:.6g}")
        if n.lx_load > 0:
            lines.append(f"LXL s2 sp {n.lx_load:.6g}")
        if n.cx_load > 0:
            lines.append(f"CXL sp sn {n.cx_load:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def spice_network(d: Design, f_start=1e9, f_stop=8e9, points=141, root=None, name="tmn"):
    """Run the network's SPICE subcircuit in ngspice (.ac, two runs driving each port with
    a 1 A AC current) and return a scikit-rf two-port with power-wave reference
    impedances Zs = RS || CS (device side) and ZL = RL || CL.  S11 of that network is the
    device-plane GammaS with the secondary terminated in the load."""
    import skrf as rf

    from ..sim.ngspice import BUILD, Job, run_many

    sub = spice_netlist(d, name=name)
    jobs = []
    for port in (1, 2):
        drive = "I1 pn pp dc 0 ac 1" if port == 1 else "I2 0 sp dc 0 ac 1"
        body = (f"{sub}X1 pp pn sp 0 0 {name}\n{drive}\n"
                f".control\nac lin {points} {f_start:g} {f_stop:g}\n"
                f"let vp = v(pp) - v(pn)\n"
                f"write port{port}.raw frequency vp v(sp)\n.endc\n")
        jobs.append(Job(f"{name}_port{port}", body))
    res = run_many(jobs, root=root if root is not None else BUILD / "hand" / "sim")
    r1, r2 = res[f"{name}_port1"], res[f"{name}_port2"]
    f = np.real(r1.vec("frequency"))
    z = np.empty((len(f), 2, 2), complex)
    z[:, 0, 0], z[:, 1, 0] = r1.vec("vp"), r1.vec("v(sp)")
    z[:, 0, 1], z[:, 1, 1] = r2.vec("vp"), r2.vec("v(sp)")
    freq = rf.Frequency.from_f(f, unit="Hz")
    z0 = np.stack([d.net.zs_device(f), 1.0 / (1.0 / d.net.rl + 2j * np.pi * f * d.net.cl)], axis=1)
    return rf.Network(frequency=freq, z=z, z0=z0, s_def="power", name=name)


# --- the output stage the output TMN must present Zopt to ------------------------------

OUTPUT_STAGE = dict(vdd=1.2, v_knee=0.3, p_out_dbm=14.0, w=80e-6, l=0.13e-6, ng=32,
                    vg_bias=0.45, f_c=4e9)


def output_stage_estimate(root=None, **kw) -> dict:
    """Zopt of the differential cascode sg13_lv NMOS output stage as parallel R || C.

    R: load-line estimate Ropt_diff = (2 (VDD - Vknee))^2 / (2 P) for P at the devices
    (Vknee of the cascode pair is a hand assumption).  C: one side's drain admittance of
    the cascode (common-source W/L with an equal cascode on top, class-AB gate bias, drain
    at VDD) from an ngspice .ac at f_c; differential C = C_side / 2."""
    from ..sim.ngspice import BUILD, Job, run

    p = dict(OUTPUT_STAGE, **kw)
    body = f"""
XM1 x g 0 0 sg13_lv_nmos w={p['w']:g} l={p['l']:g} ng={p['ng']}
XM2 d cg x 0 sg13_lv_nmos w={p['w']:g} l={p['l']:g} ng={p['ng']}
Vg g 0 {p['vg_bias']:g}
Vcg cg 0 {p['vdd']:g}
Vd d 0 dc {p['vdd']:g} ac 1
.control
ac lin 1 {p['f_c']:g} {p['f_c']:g}
write cout.raw frequency i(vd)
op
write op.raw i(vd)
.endc
"""
    r = run(Job("output_stage_cout", body), root=root if root is not None else BUILD / "hand" / "sim")
    y = -complex(r.vec("i(vd)", "cout.raw")[0])
    c_side = y.imag / (2 * np.pi * p["f_c"])
    r_side = 1 / y.real
    i_q = -float(np.real(r.vec("i(vd)", "op.raw")[0]))
    p_w = 10 ** (p["p_out_dbm"] / 10) * 1e-3
    ropt = (2 * (p["vdd"] - p["v_knee"])) ** 2 / (2 * p_w)
    if not (c_side > 0 and r_side > 0 and ropt > 0):
        raise RuntimeError(f"output-stage estimate is unphysical: C={c_side}, R={r_side}")
    return {"ropt_diff_ohm": ropt, "cout_side_F": c_side, "cout_diff_F": c_side / 2,
            "rout_side_ohm": r_side, "iq_side_A": i_q, **p}
