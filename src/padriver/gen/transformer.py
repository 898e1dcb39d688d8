"""Lumped transformer model: the only non-device element allowed in the signal chain.

Why SPICE text and not Hdl21: Hdl21 has inductor primitives but no mutual-coupling (`K`)
element, so a coupled-winding model cannot be expressed in it.  The subcircuits below are
written as f-strings; every value is SI and printed with full precision.

Model (all values differential, the convention of padriver.hand.tmn):
    primary   p1 -- RTP -- LTP -- p2            (RTP in series with the winding)
    secondary s1 -- RTS -- n^2 LTP -- s2
    coupling  K = k (M = k n LTP); dots at p1 and s1
    CTP, CTS  differential shunt capacitances, realised as 2*CTP from p1 and from p2 to
              ground (2*CTS at s1, s2): the winding-to-substrate capacitance is physically
              to ground, and two 2C capacitors to ground are C across the port for
              differential signals.  Common-mode signals see 4C to ground.
    CPS       optional primary-to-secondary (inter-winding) capacitance, CPS/2 at each end
              (p1-s1 and p2-s2); 0 by default because the hand TMN does not carry it.

RTP/RTS are skin-effect ladders (`SkinLadder`, `fit_ladder`): R_dc at DC, the derived
R(f) = R_dc x skin factor / Q derating over the band (exact at 2, 4, 6 GHz), the winding
inductors shortened by the ladder's inductance at 4 GHz so that L and M hold there (see
`estimate_parasitics` and docs/transformer-parasitics.md).  Every ladder resistor carries
the metal's sheet-resistance coefficient, which scales the skin law with temperature
exactly.  A plain float RTP/RTS (fixed at every frequency, tcp/tcs) is still accepted.

Centre-tapped variant: the primary is two halves p1-ct and ct-p2 of inductance
L_PH = LTP / (2 (1 + k12)) each, coupled to each other with k12 (aiding for differential
current, as in padriver.hand.centretap), each coupled to the secondary with
k_hs = k sqrt((1 + k12) / 2), so that the differential primary inductance is LTP and the
primary-secondary mutual inductance is k n LTP exactly as in the two-winding model.
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
F_BAND_CENTRE = 4e9  # Hz: frequency at which RTP/RTS (skin effect) are evaluated

# --- SG13G2 back-end facts (SG13G2 Process Specification Rev 1.2, tables 2.x / 2.16) ----
RSH_TM2 = 11e-3  # ohm/sq, RSTM2 target (7.5 .. 14.5)
RSH_TM1 = 18e-3  # ohm/sq, RSTM1 target (15 .. 21)
T_TM2 = 3.0e-6  # m, TTM2
T_TM1 = 2.0e-6  # m, TTM1
EPS_R_OXIDE = 4.1  # homogeneous ILD (process spec fig. 1.1.2 remark)
# Dielectric heights, field region (STI 400 nm, ILD0 640, M1 420, ILD1..4 540 each,
# M2..M5 490 each, ILDTM1 850, TM1 2000, ILTM2 2800 nm)
H_TM1_SUB = (400 + 640 + 420 + 4 * 540 + 4 * 490 + 850) * 1e-9  # bottom of TM1 above Si: 6.43 um
H_TM2_SUB = H_TM1_SUB + T_TM1 + 2800e-9  # bottom of TM2 above Si: 11.23 um
H_TM2_TM1 = 2800e-9  # ILTM2 (CATOPMET2 13 aF/um^2 = 4.1 eps0 / 2.8 um, check)

# Mohan et al., "Simple accurate expressions for planar spiral inductances", JSSC 1999.
_WHEELER = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}
_CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.00, 0.19)}
_PERIMETER_PER_DIAMETER = {"square": 4.0, "octagon": 8.0 * math.tan(math.pi / 8)}


def skin_depth(rho: float, f: float) -> float:
    """Skin depth [m] of a non-magnetic conductor of resistivity rho [ohm m] at f [Hz]."""
    return math.sqrt(rho / (math.pi * f * MU0))


def r_ac_factor(t: float, delta: float, faces: int = 1) -> float:
    """R_ac / R_dc of a strip of thickness t with skin depth delta (Yue & Wong).

    faces=1: the current flows in one skin depth under one face, t / (delta (1 - exp(-t /
    delta))): a conductor whose other face is shielded, as each winding of a stacked pair is
    (the facing surfaces carry opposite currents, and proximity pulls each winding's current
    to the face towards the other winding).
    faces=2: an isolated wide strip (w >> t) carrying its current near both faces,
    t / (2 delta (1 - exp(-t / (2 delta)))).
    Proximity between turns of one layer and substrate loss are not in either form (covered by
    the derating in estimate_parasitics)."""
    if faces not in (1, 2):
        raise ValueError(f"faces must be 1 or 2, got {faces!r}")
    d = faces * delta
    return max(1.0, t / (d * (1.0 - math.exp(-t / d))))


def spiral_inductance(turns: float, d_out: float, width: float, spacing: float,
                      shape: str = "octagon", formula: str = "current_sheet") -> float:
    """Self-inductance [H] of a planar spiral (Mohan 1999).  `turns` may be fractional."""
    if shape not in _WHEELER:
        raise ValueError(f"shape must be one of {sorted(_WHEELER)}, got {shape!r}")
    d_in = d_out - 2 * turns * width - 2 * (turns - 1) * spacing
    if d_in <= 0:
        raise ValueError(f"geometry does not fit: inner diameter {d_in * 1e6:.1f} um <= 0")
    d_avg = 0.5 * (d_out + d_in)
    rho = (d_out - d_in) / (d_out + d_in)
    if formula == "wheeler":
        k1, k2 = _WHEELER[shape]
        return k1 * MU0 * turns ** 2 * d_avg / (1 + k2 * rho)
    if formula == "current_sheet":
        c1, c2, c3, c4 = _CURRENT_SHEET[shape]
        return MU0 * turns ** 2 * d_avg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)
    raise ValueError(f"formula must be 'wheeler' or 'current_sheet', got {formula!r}")


def _c_line_per_length(width: float, thick: float, height: float) -> float:
    """Capacitance per length [F/m] of a strip over a ground plane, with fringing
    (Sakurai & Tamaru 1983): eps (1.15 w/h + 2.80 (t/h)^0.222)."""
    eps = EPS_R_OXIDE * EPS0
    return eps * (1.15 * width / height + 2.80 * (thick / height) ** 0.222)


_METAL = {"TM2": (RSH_TM2, T_TM2, H_TM2_SUB), "TM1": (RSH_TM1, T_TM1, H_TM1_SUB)}
# Sheet-resistance temperature coefficients (process spec 2.13: TC1RSTM2, TC1RSTM1; T0 =
# 300 K, ngspice's TNOM of 27 C to 0.15 K).  The skin depth grows with the resistivity, so
# the AC resistance rises less than the DC one: tc_fit() carries that into tc1/tc2.
TC1_RSH = {"TM2": 3800e-6, "TM1": 3700e-6}  # 1/K
T_NOM = 27.0  # C, the reference of the winding R (ngspice TNOM)
T_FIT = (-40.0, 125.0)  # C, the temperature ends tc1/tc2 are fitted through (the spec's)


@dataclasses.dataclass(frozen=True)
class WindingGeometry:
    """Stacked transformer: one winding on TopMetal2, the other on TopMetal1 directly below
    it, same outer diameter and track pitch; SI units.  `primary_metal` says which winding is
    on top (TM2, the thicker and lower-resistance layer)."""

    turns_p: float = 1.0
    turns_s: float = 2.0
    d_out: float = 200e-6
    width: float = 10e-6
    spacing: float = 3e-6
    shape: str = "octagon"
    k: float = 0.75  # stacked windings: 0.7-0.85 reported; not from a closed form (assumed)
    q_derate: float = 0.8  # substrate/proximity loss not modelled: Q multiplied by this
    primary_metal: str = "TM2"  # "TM2": primary on top; "TM1": secondary on top

    def __post_init__(self):
        for name in ("turns_p", "turns_s", "d_out", "width", "spacing"):
            v = getattr(self, name)
            if not (math.isfinite(v) and v > 0):
                raise ValueError(f"WindingGeometry.{name} must be > 0, got {v!r}")
        if not 0 < self.k < 1:
            raise ValueError(f"k must be in (0, 1), got {self.k!r}")
        if not 0 < self.q_derate <= 1:
            raise ValueError(f"q_derate must be in (0, 1], got {self.q_derate!r}")
        if self.primary_metal not in _METAL:
            raise ValueError(f"primary_metal must be TM2 or TM1, got {self.primary_metal!r}")

    @property
    def secondary_metal(self) -> str:
        return "TM1" if self.primary_metal == "TM2" else "TM2"


def _winding_length(turns: float, d_out: float, width: float, spacing: float, shape: str):
    """Track length [m]: perimeter at each turn's centre line (partial last turn prorated)."""
    per = _PERIMETER_PER_DIAMETER[shape]
    length, left, i = 0.0, turns, 0
    while left > 1e-12:
        frac = min(1.0, left)
        d_c = d_out - width - 2 * i * (width + spacing)
        length += frac * per * d_c
        left -= frac
        i += 1
    return length


def _loss_z(r, f) -> np.ndarray:
    """A winding's series loss over f as model_y places it: a float R (at least 1 uohm, as
    the subcircuit writes it) or a SkinLadder, less the inductance its subcircuit takes off
    the winding inductor (its 4 GHz value), so that the winding's total is LTP there."""
    if isinstance(r, SkinLadder):
        return r.z(f) - 2j * np.pi * np.asarray(f) * r.dl(F_BAND_CENTRE)
    return np.full(np.shape(f), max(r, 1e-6), complex)


def model_y(f, ltp, k, n, rtp, ctp, rts, cts, cps) -> np.ndarray:
    """Nodal admittance matrix [f, 4, 4] of the lumped model (transformer_subckt) over its
    terminals p1 p2 s1 s2 (ground is the reference): winding branches p1->p2 and s1->s2 with
    RTP/RTS (floats or skin ladders, `_loss_z`) and the coupled inductances, 2 CTP / 2 CTS from every terminal to ground, CPS/2
    from p1 to s1 and from p2 to s2."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    z = np.empty((len(f), 2, 2), complex)
    z[:, 0, 0] = _loss_z(rtp, f) + s * ltp
    z[:, 1, 1] = _loss_z(rts, f) + s * n * n * ltp
    z[:, 0, 1] = z[:, 1, 0] = s * k * n * ltp
    yb = np.linalg.inv(z)
    a = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]], float)
    y = np.einsum("ij,fjk,lk->fil", a, yb, a)
    for i, c in ((0, 2 * ctp), (1, 2 * ctp), (2, 2 * cts), (3, 2 * cts)):
        y[:, i, i] += s * c
    for i, j in ((0, 2), (1, 3)):
        y[:, i, i] += s * cps / 2
        y[:, j, j] += s * cps / 2
        y[:, i, j] -= s * cps / 2
        y[:, j, i] -= s * cps / 2
    return y


def model_zin(f, ltp, k, n, rtp, ctp, rts, cts, cps, side: str = "p"):
    """Differential impedance of one winding port of the lumped model with the other winding
    floating (exact nodal analysis of the model, vectorised over f)."""
    y = model_y(f, ltp, k, n, rtp, ctp, rts, cts, cps)
    src = np.array([1.0, -1.0, 0, 0]) if side == "p" else np.array([0, 0, 1.0, -1.0])
    v = np.linalg.solve(y, np.broadcast_to(src, y.shape[:2])[..., None])[..., 0]
    return v @ src


def model_srf(ltp, k, n, rtp, ctp, rts, cts, cps, side: str = "p", f_max: float = 100e9):
    """First self-resonance [Hz] of one winding port of the lumped model (the other
    floating): where Im Zin first turns capacitive; f_max if none below it."""
    f = np.geomspace(0.5e9, f_max, 240)
    x = np.imag(model_zin(f, ltp, k, n, rtp, ctp, rts, cts, cps, side))
    neg = np.flatnonzero(x <= 0)
    if len(neg) == 0:
        return f_max
    i = int(neg[0])
    if i == 0:
        return float(f[0])
    # linear interpolation of the zero crossing
    return float(f[i - 1] + (f[i] - f[i - 1]) * x[i - 1] / (x[i - 1] - x[i]))


def _winding_r(rsh, t, length, partnered, width, f, derate, tc1=0.0, dt=0.0):
    """Series R of one winding at f: the length stacked against the other winding with the
    one-face skin factor, the rest (turns with no partner above or below) with the two-face
    factor of an isolated strip; divided by the Q derating.  dt: temperature above T_NOM,
    with the sheet resistance's coefficient tc1 (the skin depth follows the resistivity)."""
    rsh = rsh * (1 + tc1 * dt)
    delta = skin_depth(rsh * t, f)
    rdc = rsh * length / width
    frac = min(1.0, partnered / length)
    return rdc * (frac * r_ac_factor(t, delta, 1) + (1 - frac) * r_ac_factor(t, delta, 2)) \
        / derate


# --- skin-effect ladder: DC sees R_dc, RF sees R_ac(f) --------------------------------------
# Corner frequencies R_i / (2 pi L_i) of the R||L sections (fixed, so that the section
# resistances are a linear non-negative least-squares fit), the fit band, and the points the
# fit holds to the derived value (weighted LADDER_EXACT_W times the rest).  The band is
# 1-12 GHz (the fundamental and its 2nd harmonic) widened by the temperature scaling: at T
# the ladder's impedance is s Z27(f / s) with s = R_sh(T) / R_sh(27 C) in 0.75 .. 1.37 over
# the spec's -40 .. 125 C, so f / s must stay inside the fitted range.
LADDER_POLES = tuple(float(x) for x in np.geomspace(0.25e9, 50e9, 12))
LADDER_BAND = (0.7e9, 17e9)
LADDER_EXACT = (2e9, 4e9, 6e9)
LADDER_EXACT_W = 300.0


@dataclasses.dataclass(frozen=True)
class SkinLadder:
    """Series impedance of a winding: r_dc + sum_i (R_i || L_i).  At DC the inductors short
    every section (R = r_dc); at high frequency each section adds R_i.  Every resistor
    carries the metal's linear sheet-resistance coefficient tc1, inductors none: then
    Z_T(f) = s Z_27(f / s), s = 1 + tc1 dT, which is exactly how R_dc F(f) scales with the
    resistivity (the skin depth depends on rho / f), so the ladder keeps the skin law's
    temperature dependence at every frequency."""

    r_dc: float
    sections: tuple  # ((R_i, L_i), ...)
    tc1: float = 0.0

    def z(self, f, dt: float = 0.0) -> np.ndarray:
        f = np.atleast_1d(np.asarray(f, float))
        sc = 1 + self.tc1 * dt
        jw = 2j * np.pi * f
        z = np.full(f.shape, self.r_dc * sc, complex)
        for r, lx in self.sections:
            z += (r * sc) * jw * lx / (r * sc + jw * lx)
        return z

    def scaled(self, s: float) -> "SkinLadder":
        """The ladder with its impedance divided by s at every frequency (every R and L / s)."""
        return SkinLadder(self.r_dc / s, tuple((r / s, lx / s) for r, lx in self.sections),
                          self.tc1)

    def dl(self, f) -> float:
        """Inductance the sections add at f (their internal inductance), H."""
        return float(np.imag(self.z(f)[0]) / (2 * np.pi * f))

    def lines(self, tag: str, a: str, b: str, scale: float = 1.0) -> list[str]:
        """SPICE lines from node a to node b: the DC resistor R<tag>, then the sections
        R<tag>S<i> || L<tag>S<i>, every value times `scale` (0.5 for a half winding)."""
        tc = (self.tc1, 0.0)
        nodes = [a] + [f"sk{tag.lower()}{i}" for i in range(len(self.sections))] + [b]
        out = [resistor_line(f"R{tag}", nodes[0], nodes[1], self.r_dc * scale, tc)]
        for i, (r, lx) in enumerate(self.sections, 1):
            out += [resistor_line(f"R{tag}S{i}", nodes[i], nodes[i + 1], r * scale, tc),
                    f"L{tag}S{i} {nodes[i]} {nodes[i + 1]} {_f(lx * scale)}"]
        return out


def worst_rel_err(got, want) -> float:
    """The largest |got / want - 1| over the points (the fit's worst error)."""
    got, want = np.asarray(got, float), np.asarray(want, float)
    if got.shape != want.shape or got.size == 0:
        raise ValueError(f"worst_rel_err: {got.shape} against {want.shape} points")
    return float(np.max(np.abs(got / want - 1)))


def fit_ladder(r_of_f, r_dc: float, tc1: float = 0.0, poles=LADDER_POLES,
               band=LADDER_BAND, exact=LADDER_EXACT) -> tuple[SkinLadder, dict]:
    """SkinLadder whose real part follows r_of_f(f) over `band` (relative error, least
    squares with non-negative section resistances; `exact` points weighted LADDER_EXACT_W)
    with r_dc at DC.  Returns the ladder and its fit record (worst relative error over the
    band and at the exact points, the added inductance at 2/4/6 GHz)."""
    from scipy.optimize import nnls
    f = np.unique(np.concatenate([np.geomspace(band[0], band[1], 60), exact]))
    want = np.array([r_of_f(x) for x in f])
    w = np.where(np.isin(f, exact), LADDER_EXACT_W, 1.0) / want
    x2 = (f[:, None] / np.asarray(poles)[None, :]) ** 2
    a = x2 / (1 + x2)  # Re of a section of unit R at f
    r, _ = nnls(a * w[:, None], (want - r_dc) * w)
    secs = tuple((float(ri), float(ri / (2 * np.pi * fp))) for ri, fp in zip(r, poles)
                 if ri > 1e-9 * r_dc)
    lad = SkinLadder(r_dc, secs, tc1)
    got = np.real(lad.z(f))
    ex = np.isin(f, exact)
    rec = {"band_hz": list(band), "max_rel_err": worst_rel_err(got, want),
           "max_rel_err_exact": worst_rel_err(got[ex], want[ex]),
           "r_at": {f"{x / 1e9:g}": float(np.real(lad.z(x)[0])) for x in (0.1e9, 1e9, *exact, 12e9)},
           "want_at": {f"{x / 1e9:g}": float(r_of_f(x)) for x in (1e9, *exact, 12e9)},
           "dl_nH": {f"{x / 1e9:g}": lad.dl(x) * 1e9 for x in (0.1e9, *exact)}}
    return lad, rec


def strap_length(l: float, width: float, thick: float) -> float:
    """Length [m] of a straight strip of width x thick with self-inductance l [H] (Grover's
    rectangular bar: L = 2e-7 len (ln(2 len / (w + t)) + 0.5 + (w + t) / (3 len)))."""
    def ind(x):
        return 2e-7 * x * (math.log(2 * x / (width + thick)) + 0.5 + (width + thick) / (3 * x))
    lo, hi = width + thick, 1.0
    for _ in range(200):  # bisection: ind() rises with the length
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if ind(mid) < l else (lo, mid)
    return math.sqrt(lo * hi)


def strap_ladder(l: float, r_at: float, f_at: float, width: float,
                 metal: str = "TM2") -> tuple[SkinLadder, dict]:
    """Skin ladder of a straight strap of inductance l on `metal`: R_dc of the strip (its
    length from strap_length); above DC the two-face skin law's excess over R_dc, scaled so
    that R(f_at) = r_at (the strap's stated loss there, a conservative Q: the scale covers
    the loss the skin law leaves out, and like it vanishes towards DC)."""
    rsh, t, _ = _METAL[metal]
    length = strap_length(l, width, t)
    rdc = rsh * length / width

    def excess(f):
        return r_ac_factor(t, skin_depth(rsh * t, f), 2) - 1

    scale = (r_at / rdc - 1) / excess(f_at)
    if scale < 1:
        raise ValueError(f"strap: stated R {r_at:.3g} ohm at {f_at / 1e9:g} GHz is below the "
                         f"skin law's {rdc * (1 + excess(f_at)):.3g} ohm")
    lad, rec = fit_ladder(lambda f: rdc * (1 + scale * excess(f)), rdc, TC1_RSH[metal],
                          exact=(4e9, f_at, 12e9))
    rec.update(length_um=length * 1e6, width_um=width * 1e6, r_dc=rdc, loss_scale=scale)
    return lad, rec


def tc_fit(r_of_dt) -> tuple[float, float]:
    """(tc1, tc2) of R(T) = R(T_NOM) (1 + tc1 dT + tc2 dT^2), exact at T_NOM and at both
    T_FIT ends, for `r_of_dt(dT)` (the SPICE resistor form, reference TNOM)."""
    r0 = r_of_dt(0.0)
    (d1, d2) = (t - T_NOM for t in T_FIT)
    y1, y2 = r_of_dt(d1) / r0 - 1, r_of_dt(d2) / r0 - 1
    tc2 = (y2 / d2 - y1 / d1) / (d2 - d1)
    return y1 / d1 - tc2 * d1, tc2


def estimate_parasitics(g: WindingGeometry, f_loss: float = F_BAND_CENTRE,
                        ladders: bool = True) -> dict:
    """LTP, n, k, RTP, RTS, CTP, CTS, CPS of the stacked transformer `g` and its Q at
    2, 4, 6 GHz.  Losses are fixed at `f_loss` (the model's RTP/RTS) and divided by
    `q_derate` for the unmodelled substrate and proximity loss.  ladders=False leaves out
    the skin-effect ladders and their fits (ladder_p/_s, ladder_fit_p/_s; 60 % of the cost):
    for screening many geometries, where only L, n, Q and the self-resonances are read."""
    lp = spiral_inductance(g.turns_p, g.d_out, g.width, g.spacing, g.shape)
    ls = spiral_inductance(g.turns_s, g.d_out, g.width, g.spacing, g.shape)
    n = math.sqrt(ls / lp)
    len_p = _winding_length(g.turns_p, g.d_out, g.width, g.spacing, g.shape)
    len_s = _winding_length(g.turns_s, g.d_out, g.width, g.spacing, g.shape)
    # same outer diameter and pitch: turn i of one winding lies on turn i of the other
    len_overlap = min(len_p, len_s)
    rsh_p, t_p, h_p = _METAL[g.primary_metal]
    rsh_s, t_s, h_s = _METAL[g.secondary_metal]
    rdc_p = rsh_p * len_p / g.width
    rdc_s = rsh_s * len_s / g.width

    tc_p, tc_s = TC1_RSH[g.primary_metal], TC1_RSH[g.secondary_metal]

    def r_at(f, dt=0.0):
        return (_winding_r(rsh_p, t_p, len_p, len_overlap, g.width, f, g.q_derate, tc_p, dt),
                _winding_r(rsh_s, t_s, len_s, len_overlap, g.width, f, g.q_derate, tc_s, dt))

    rtp, rts = r_at(f_loss)
    # the series R as a skin-effect ladder: R_dc at DC (no derating: substrate and
    # proximity loss vanish there), the derived R(f) over the band
    lad = {}
    if ladders:
        lad["ladder_p"], lad["ladder_fit_p"] = fit_ladder(lambda f: r_at(f)[0], rdc_p, tc_p)
        lad["ladder_s"], lad["ladder_fit_s"] = fit_ladder(lambda f: r_at(f)[1], rdc_s, tc_s)
    # temperature law of RTP, RTS (SPICE tc1/tc2 about T_NOM)
    tcp = tc_fit(lambda dt: r_at(f_loss, dt)[0])
    tcs = tc_fit(lambda dt: r_at(f_loss, dt)[1])
    # Capacitances.  The lower winding (TM1) sees the substrate along its whole length; the
    # upper one (TM2) is shielded by it where they overlap and sees the substrate there only
    # through its fringe beyond the TM1 track (the fringe term at TM2 height); its turns
    # with no partner below see the substrate as a full strip at TM2 height.
    eps = EPS_R_OXIDE * EPS0
    cps = eps * g.width / H_TM2_TM1 * len_overlap * 1.2  # +20 % side fringe

    def c_gnd(length, top, thick, height):
        if not top:
            return _c_line_per_length(g.width, thick, height) * length
        fringe = eps * 2.80 * (thick / height) ** 0.222
        return fringe * len_overlap + _c_line_per_length(g.width, thick, height) * \
            (length - len_overlap)

    c_p_gnd = c_gnd(len_p, g.primary_metal == "TM2", t_p, h_p)
    c_s_gnd = c_gnd(len_s, g.primary_metal == "TM1", t_s, h_s)
    # Lumping of the distributed winding-to-ground C_tot: the model puts 2 CTP from each
    # terminal to ground.  CTP = C_tot/6 stores the distributed energy exactly when the
    # winding is driven single-ended (voltage 0..V along it: C_tot/3 at the live end) and
    # twice the energy when it is driven differentially (linear antiphase voltage: C_tot/12
    # across the port): never below the distributed value.
    ctp = c_p_gnd / 6
    cts = c_s_gnd / 6
    # self-resonances of the lumped model itself (each winding driven differentially, the
    # other floating; CPS as the subcircuit places it), and the winding Q below them
    srf_p = model_srf(lp, g.k, n, rtp, ctp, rts, cts, cps, "p")
    srf_s = model_srf(lp, g.k, n, rtp, ctp, rts, cts, cps, "s")
    q = {}
    for f in (2e9, 4e9, 6e9):
        w = 2 * math.pi * f
        rp, rs = r_at(f)
        q[f] = {"qp": w * lp / rp * (1 - (f / srf_p) ** 2),
                "qs": w * ls / rs * (1 - (f / srf_s) ** 2)}
    return {"ltp": lp, "lts": ls, "n": n, "k": g.k, "rtp": rtp, "rts": rts, "tcp": tcp,
            "tcs": tcs, **lad, "ctp": ctp,
            "cts": cts, "cps": cps, "rdc_p": rdc_p, "rdc_s": rdc_s, "len_p": len_p,
            "len_s": len_s, "len_overlap": len_overlap,
            "metal_p": g.primary_metal, "metal_s": g.secondary_metal,
            "delta_tm2_4g": skin_depth(RSH_TM2 * T_TM2, 4e9),
            "delta_tm1_4g": skin_depth(RSH_TM1 * T_TM1, 4e9), "srf_p": srf_p, "srf_s": srf_s,
            "q": q,
            "ltp_wheeler": spiral_inductance(g.turns_p, g.d_out, g.width, g.spacing, g.shape,
                                             "wheeler")}


# --- SPICE subcircuits -------------------------------------------------------------------

def _check(name, v, lo=0.0, lo_open=False, hi=None):
    v = float(v)
    if not math.isfinite(v) or v < lo or (lo_open and v == lo) or (hi is not None and v >= hi):
        raise ValueError(f"transformer: {name}={v!r} out of range")
    return v


def _f(x: float) -> str:
    return f"{x:.9g}"


def resistor_line(name: str, a: str, b: str, r: float,
                  tc: tuple[float, float] = (0.0, 0.0)) -> str:
    """A series-loss resistor; tc = (tc1, tc2) about TNOM when the loss follows temperature.
    A zero R would leave the winding node without DC resistance in the pre-solution; 1 uohm
    is far below every RTP of interest."""
    line = f"{name} {a} {b} {_f(max(r, 1e-6))}"
    if any(tc):
        line += f" tc1={_f(tc[0])} tc2={_f(tc[1])}"
    return line


def _shunts(lines, node, c, tag):
    if c > 0:
        lines.append(f"C{tag} {node} 0 {_f(c)}")


def _series(lines: list, tag: str, a: str, b: str, r, tc: tuple, scale: float = 1.0):
    """The winding's series loss from a to b: one resistor (r a float, fixed at its value)
    or a SkinLadder (R_dc at DC, R_ac(f) over the band)."""
    if isinstance(r, SkinLadder):
        lines += r.lines(tag, a, b, scale)
    else:
        lines.append(resistor_line(f"R{tag}", a, b, r * scale, tc))


def _loss(name, r):
    """(series element, its 4 GHz R for the comment, the inductance it adds at 4 GHz)."""
    if isinstance(r, SkinLadder):
        if not (math.isfinite(r.r_dc) and r.r_dc >= 0):
            raise ValueError(f"transformer: {name} ladder R_dc={r.r_dc!r} out of range")
        return r, float(np.real(r.z(F_BAND_CENTRE)[0])), r.dl(F_BAND_CENTRE)
    r = _check(name, r)
    return r, r, 0.0


def _r_note(r) -> str:
    """The header comment's word on the series loss (RTP/RTS there are the 4 GHz values)."""
    return "(R at 4 GHz; skin-effect ladders)" if isinstance(r, SkinLadder) else \
        "(R at 4 GHz, fixed)"


def _mains(ltp, n, dlp, dls):
    """Winding inductors less what the loss ladders add at 4 GHz, so that the model's
    inductance (and, through the coupling factor, the mutual inductance) at the band centre
    is LTP, n^2 LTP exactly; raises if a ladder's inductance is not small against it."""
    lts = n * n * ltp
    if dlp >= 0.5 * ltp or dls >= 0.5 * lts:
        raise ValueError(f"transformer: ladder inductance {dlp:.3g}/{dls:.3g} H is not small "
                         f"against LTP {ltp:.3g} H / LTS {lts:.3g} H")
    return ltp - dlp, lts - dls


def transformer_subckt(name: str, ltp: float, k: float, n: float, rtp=0.0,
                       ctp: float = 0.0, rts=0.0, cts: float = 0.0,
                       cps: float = 0.0, tcp: tuple = (0.0, 0.0),
                       tcs: tuple = (0.0, 0.0)) -> str:
    """.SUBCKT name p1 p2 s1 s2 — two coupled windings with series loss and shunt C.
    rtp/rts: a resistance fixed at every frequency (with tcp/tcs: (tc1, tc2) about TNOM) or
    a SkinLadder (estimate_parasitics' ladder_p/ladder_s, its own temperature law); with a
    ladder the inductors are shortened by its 4 GHz inductance and the coupling raised so
    that L and M at 4 GHz are those of the plain model."""
    ltp = _check("ltp", ltp, lo_open=True)
    k = _check("k", k, lo_open=True, hi=1.0)
    n = _check("n", n, lo_open=True)
    ctp, cts, cps = (_check(nm, v) for nm, v in (("ctp", ctp), ("cts", cts), ("cps", cps)))
    (rp, rtp4, dlp), (rs, rts4, dls) = _loss("rtp", rtp), _loss("rts", rts)
    lp, ls = _mains(ltp, n, dlp, dls)
    kk = k * n * ltp / math.sqrt(lp * ls)
    if kk >= 1:
        raise ValueError(f"transformer: coupling {kk:.4f} >= 1 after the ladder inductance")
    lines = [f".SUBCKT {name} p1 p2 s1 s2",
             f"* LTP={_f(ltp)} k={_f(k)} n={_f(n)} RTP={_f(rtp4)} CTP={_f(ctp)} "
             f"RTS={_f(rts4)} CTS={_f(cts)} CPS={_f(cps)} {_r_note(rp)}"]
    _series(lines, "P", "p1", "xp", rp, tcp)
    lines.append(f"LP xp p2 {_f(lp)}")
    _series(lines, "S", "s1", "xs", rs, tcs)
    lines += [f"LS xs s2 {_f(ls)}", f"KPS LP LS {_f(kk)}"]
    return _close(lines, name, ctp, cts, cps)


def _close(lines: list[str], name: str, ctp: float, cts: float, cps: float) -> str:
    """Winding capacitances (2C from each terminal to ground, CPS/2 between facing ends)
    and the .ENDS line, common to both subcircuit forms."""
    for node, c, tag in (("p1", 2 * ctp, "P1"), ("p2", 2 * ctp, "P2"),
                         ("s1", 2 * cts, "S1"), ("s2", 2 * cts, "S2")):
        _shunts(lines, node, c, tag)
    if cps > 0:
        lines += [f"CX1 p1 s1 {_f(cps / 2)}", f"CX2 p2 s2 {_f(cps / 2)}"]
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def transformer_ct_subckt(name: str, ltp: float, k: float, n: float, k12: float = 0.5,
                          rtp=0.0, ctp: float = 0.0, rts=0.0,
                          cts: float = 0.0, cps: float = 0.0, tcp: tuple = (0.0, 0.0),
                          tcs: tuple = (0.0, 0.0)) -> str:
    """.SUBCKT name p1 p2 ct s1 s2 — primary split at the centre tap `ct` into two halves
    coupled with k12; differential LTP and mutual k n LTP equal to transformer_subckt's
    (at 4 GHz with ladders); rtp/rts and tcp/tcs as in transformer_subckt, half of the
    primary's loss in each half."""
    ltp = _check("ltp", ltp, lo_open=True)
    k = _check("k", k, lo_open=True, hi=1.0)
    n = _check("n", n, lo_open=True)
    k12 = _check("k12", k12, hi=1.0)
    ctp, cts, cps = (_check(nm, v) for nm, v in (("ctp", ctp), ("cts", cts), ("cps", cps)))
    (rp, rtp4, dlp), (rs, rts4, dls) = _loss("rtp", rtp), _loss("rts", rts)
    lp, lts = _mains(ltp, n, dlp, dls)
    lph = lp / (2 * (1 + k12))
    # each half's mutual to the secondary is k n LTP / 2
    khs = k * n * ltp / (2 * math.sqrt(lph * lts))
    if khs >= 1:
        raise ValueError(f"transformer: half-to-secondary coupling {khs:.4f} >= 1 "
                         f"(k={k}, k12={k12})")
    lines = [f".SUBCKT {name} p1 p2 ct s1 s2",
             f"* LTP={_f(ltp)} k={_f(k)} n={_f(n)} k12={_f(k12)} L_PH={_f(lph)} "
             f"k_hs={_f(khs)} RTP={_f(rtp4)} CTP={_f(ctp)} RTS={_f(rts4)} CTS={_f(cts)} "
             f"CPS={_f(cps)} {_r_note(rp)}"]
    _series(lines, "PA", "p1", "xa", rp, tcp, 0.5)
    lines.append(f"LPA xa ct {_f(lph)}")
    _series(lines, "PB", "ct", "xb", rp, tcp, 0.5)
    lines.append(f"LPB xb p2 {_f(lph)}")
    _series(lines, "S", "s1", "xs", rs, tcs)
    lines += [f"LS xs s2 {_f(lts)}",
              f"KAB LPA LPB {_f(k12)}",
              f"KAS LPA LS {_f(khs)}",
              f"KBS LPB LS {_f(khs)}"]
    return _close(lines, name, ctp, cts, cps)


def transformer_from_geometry(name: str, g: WindingGeometry, centre_tap: bool = False,
                              k12: float = 0.5, with_cps: bool = False) -> str:
    """Subcircuit with the parasitics that `estimate_parasitics(g)` gives (the windings'
    loss as their skin-effect ladders)."""
    e = estimate_parasitics(g)
    kw = dict(ltp=e["ltp"], k=e["k"], n=e["n"], rtp=e["ladder_p"], ctp=e["ctp"],
              rts=e["ladder_s"],
              cts=e["cts"], cps=e["cps"] if with_cps else 0.0, tcp=e["tcp"], tcs=e["tcs"])
    if centre_tap:
        return transformer_ct_subckt(name, k12=k12, **kw)
    return transformer_subckt(name, **kw)
