"""Differential class-AB cascode output stage (sg13_lv devices, 1.2 V).

    outp                        outn            drains go to the output transformer
     |                           |              primary (centre tap at VDD, outside)
    Mcasp --- vcas_i --- Mcasn                  cascode pair, gates at VDD through an
     |          |            |                  rppd feed, decoupled locally by cap_cmim
    Mcsp      Cdec          Mcsn                common-source pair, sources at vss
     |                       |
    inp (gate p)            inn (gate n)        gates: Rbias (rppd) from vg to each gate
     |                       |                  Mcomp: lv pmos, gate on the NMOS gate,
    Mcompp                  Mcompn              source/drain at vcomp, n-well at vdd
     |                       |
    vcomp = rppd divider vdd -> vss, decoupled by cap_cmim (AM-PM compensation node)

Why a cascode: with the drain swinging to ~2·VDD the common-source device alone would see
|VDS| ≈ 2 V ≥ BVDSS (2.0 V min).  The cascode gate sits at VDD, so the cascode sees
VDS ≈ Vd,max − (VDD − VGS,cas) ≈ 1.3 V and VGD ≈ 0.8 V, and the CS device stays below VDD.

Why the pmos: the NMOS gate capacitance rises steeply as the gate swings from below
threshold into inversion (115 fF at 0.3 V -> 233 fF at 0.6 V -> 270 fF at 0.9 V per side, with
the cascode and a 55 Ω drain load), and the class-AB bias (~0.65 V) sits on the knee, so the
effective C_in at the fundamental falls with drive.  An lv pmos whose gate is the NMOS gate
has the opposite C-V: high when inverted (gate well below its source), low when depleted.
Its source/drain sit at `v_comp` (0.925 V, below VDD) so that its inversion edge lies just
below the NMOS bias: it adds capacitance on the gate's down-swing, where the NMOS loses it,
so the fundamental (describing-function) C_in stays flat with drive: 8 % -> 1.1 % spread up
to 0.45 V per side in the C-V model, 5.0 % -> 0.24 % measured up to OP1dB at 10 mA, 4 GHz
(benches/ampm_bias.py picks v_comp and w_comp; reports/ampm).  The cost: +145 fF per side
(242 -> 386 fF small-signal at 4 GHz) that the inter-stage match has to absorb.  With S/D at VDD the pmos edge sits above the bias and it does the
opposite.  The n-well stays at VDD (≥ S/D: the well diode is reverse biased).  v_comp comes
from an rppd divider off vdd (~100 µA) decoupled by cap_cmim; no port is added.  The pmos
carries no DC current (source = drain).  v_comp >= VDD_NOM ties S/D straight to vdd (the
earlier form, no divider).

Gate bias: the class-AB point arrives on port `vg` (from the bias replica) and reaches each
gate through its own rppd resistor (`r_bias`, ~ several kΩ, far above the gate reactance at
2 GHz), so the inter-stage transformer secondary is connected floating gate-to-gate (no
centre tap needed).  No ideal element is inside the block.
"""

import dataclasses

import hdl21 as h
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosParams, IhpResParams
from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD

# Sheet resistance of rppd at typical (cornerRES.lib, res_typ) and its head resistance
# (resistors_mod.lib: rzspec = 35e-6 Ω·m per contact end, two ends).
RPPD_RSH = 260.0
RPPD_RZ = 35e-6
CMIM_CAREA = 1.5e-3  # F/m² (1.5 fF/µm²)
VDD_NOM = 1.2  # supply the compensation divider is ratioed for


def rppd_params(r: float, w: float = 0.5e-6) -> IhpResParams:
    """rppd of nominal resistance `r` (Ω) and width `w`: length from the sheet resistance
    less the two contact heads."""
    body = r - 2 * RPPD_RZ / w
    if body <= 0:
        raise ValueError(f"rppd {r} Ω is too small for w={w} (head resistance alone)")
    length = body / RPPD_RSH * w
    return IhpResParams(w=w, l=round(length * 1e9) * 1e-9)


def cmim_params(c: float) -> IhpCapParams:
    """Square cap_cmim of capacitance `c` (F), area term only."""
    side = (c / CMIM_CAREA) ** 0.5
    side = max(side, 7e-6)  # model's minimum size
    return IhpCapParams(w=round(side * 1e8) * 1e-8, l=round(side * 1e8) * 1e-8)


def mos_params(w: float, wf: float, l: float) -> IhpMosParams:
    ng = max(1, round(w / wf))
    return IhpMosParams(w=ng * wf, l=l, ng=ng)


def add_cascode_pair(m: h.Module, p, vg) -> None:
    """The differential cascode core the driver and the output stage share: common-source
    pair (inp/inn) + cascode pair (outp/outn), cascode gates from `vcas` through rppd and
    decoupled by cap_cmim, gate bias from `vg` through an rppd per side.  `p` carries w_cs,
    w_cas, wf, l, r_cas, c_cas, r_bias; `m` has the ports inp inn outp outn vss vcas."""
    m.midp = h.Signal()  # CS drain / cascode source, side p
    m.midn = h.Signal()
    m.gcas = h.Signal()  # cascode gates (local, decoupled)
    cs = mos_params(p.w_cs, p.wf, p.l)
    cas = mos_params(p.w_cas, p.wf, p.l)
    m.mcsp = LV_NMOS(cs)(d=m.midp, g=m.inp, s=m.vss, b=m.vss)
    m.mcsn = LV_NMOS(cs)(d=m.midn, g=m.inn, s=m.vss, b=m.vss)
    m.mcasp = LV_NMOS(cas)(d=m.outp, g=m.gcas, s=m.midp, b=m.vss)
    m.mcasn = LV_NMOS(cas)(d=m.outn, g=m.gcas, s=m.midn, b=m.vss)
    m.rcas = RPPD(rppd_params(p.r_cas, 2e-6))(p=m.vcas, n=m.gcas, b=m.vss)
    m.ccas = CAP_CMIM(cmim_params(p.c_cas))(p=m.gcas, n=m.vss)
    m.rbp = RPPD(rppd_params(p.r_bias))(p=vg, n=m.inp, b=m.vss)
    m.rbn = RPPD(rppd_params(p.r_bias))(p=vg, n=m.inn, b=m.vss)


@h.paramclass
class OutputStageParams:
    w_cs = h.Param(dtype=float, desc="common-source nmos total width (m)", default=150e-6)
    w_cas = h.Param(dtype=float, desc="cascode nmos total width (m)", default=224e-6)
    wf = h.Param(dtype=float, desc="finger width (m)", default=2e-6)
    l = h.Param(dtype=float, desc="gate length (m)", default=0.13e-6)
    w_comp = h.Param(dtype=float, desc="compensation pmos width per side (m); 0 = none",
                     default=152e-6)
    l_comp = h.Param(dtype=float, desc="compensation pmos length (m)", default=0.13e-6)
    v_comp = h.Param(dtype=float, desc="compensation pmos source/drain potential at VDD_NOM "
                     "(V), from an rppd divider; >= VDD_NOM ties S/D to vdd", default=0.925)
    r_comp = h.Param(dtype=float, desc="rppd divider vdd -> vcomp -> vss, total (Ω)",
                     default=12e3)
    c_comp = h.Param(dtype=float, desc="vcomp decoupling cap_cmim (F)", default=4e-12)
    r_bias = h.Param(dtype=float, desc="rppd gate-bias feed per side (Ω)", default=5e3)
    r_cas = h.Param(dtype=float, desc="rppd feed vcas -> cascode gates (Ω)", default=500.0)
    c_cas = h.Param(dtype=float, desc="cascode-gate decoupling cap_cmim (F)", default=4e-12)


@h.generator
def OutputStage(p: OutputStageParams) -> h.Module:
    m = h.Module(name="pa_output_stage")
    for name in ("inp", "inn", "outp", "outn", "vdd", "vss", "vg", "vcas"):
        setattr(m, name, h.Port())
    add_cascode_pair(m, p, m.vg)
    if p.w_comp > 0:
        cp = mos_params(p.w_comp, p.wf, p.l_comp)
        if comp_divided(p):
            # source/drain node below VDD (see the module note); shared by both sides:
            # their fundamental channel currents cancel, the cmim returns the rest
            m.vcomp = h.Signal()
            r_top, r_bot = comp_divider(p)
            m.rcompt = RPPD(rppd_params(r_top))(p=m.vdd, n=m.vcomp, b=m.vss)
            m.rcompb = RPPD(rppd_params(r_bot))(p=m.vcomp, n=m.vss, b=m.vss)
            m.ccomp = CAP_CMIM(cmim_params(p.c_comp))(p=m.vcomp, n=m.vss)
            sd = m.vcomp
        else:
            sd = m.vdd
        m.mcompp = LV_PMOS(cp)(d=sd, g=m.inp, s=sd, b=m.vdd)
        m.mcompn = LV_PMOS(cp)(d=sd, g=m.inn, s=sd, b=m.vdd)
    return m


def comp_divided(p: OutputStageParams) -> bool:
    """True when the compensation pmos S/D come from the divider (not tied to vdd)."""
    return p.w_comp > 0 and p.v_comp < VDD_NOM


def comp_divider(p: OutputStageParams) -> tuple[float, float]:
    """(upper, lower) rppd values of the vcomp divider (Ω)."""
    if not 0.0 < p.v_comp < VDD_NOM:
        raise ValueError(f"v_comp {p.v_comp} V must lie in (0, {VDD_NOM}) V for a divider")
    r_bot = p.r_comp * p.v_comp / VDD_NOM
    return p.r_comp - r_bot, r_bot


@dataclasses.dataclass(frozen=True)
class Terminals:
    """One thin-oxide device, its terminals as subcircuit-local node names."""

    name: str
    kind: str  # 'nmos' or 'pmos'
    d: str
    g: str
    s: str


def output_stage_devices(p: OutputStageParams) -> list[Terminals]:
    """The block's MOS devices with their terminal nets (names as inside the subcircuit)."""
    devs = [
        Terminals("mcsp", "nmos", "midp", "inp", "vss"),
        Terminals("mcsn", "nmos", "midn", "inn", "vss"),
        Terminals("mcasp", "nmos", "outp", "gcas", "midp"),
        Terminals("mcasn", "nmos", "outn", "gcas", "midn"),
    ]
    if p.w_comp > 0:
        sd = "vcomp" if comp_divided(p) else "vdd"
        devs += [Terminals("mcompp", "pmos", sd, "inp", sd),
                 Terminals("mcompn", "pmos", sd, "inn", sd)]
    return devs


SUBCKT = "pa_output_stage"
PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vg", "vcas")


def output_stage(p: OutputStageParams | None = None, name: str = SUBCKT) -> h.Module:
    """The generated module under a fixed subcircuit name (Hdl21 names generator output
    after its parameters, which benches cannot address)."""
    m = OutputStage(p or OutputStageParams())
    m.name = name
    return m


# --- sizes laid out --------------------------------------------------------------------
# CI lays out and signs off a reduced stage: the same topology, finger width and length, and
# the same bias passives, with about one tenth of the device widths (finger counts kept even
# so that every pair splits into the same interdigitated units).  `make signoff` runs the
# design's full size.  Benches scale the load-pull Zopt by `size_ratio` (impedance ∝ 1/W).
CI_SCALE = 0.1


def _even_fingers(w: float, wf: float, scale: float) -> float:
    ng = max(2, 2 * int(w / wf * scale / 2 + 0.5))
    return ng * wf


def reduced_params(p: OutputStageParams, scale: float = CI_SCALE) -> OutputStageParams:
    """`p` with each device width scaled by about `scale` (even finger counts)."""
    return dataclasses.replace(
        p, w_cs=_even_fingers(p.w_cs, p.wf, scale), w_cas=_even_fingers(p.w_cas, p.wf, scale),
        w_comp=_even_fingers(p.w_comp, p.wf, scale) if p.w_comp > 0 else 0.0)


def size_ratio(full: OutputStageParams, reduced: OutputStageParams) -> float:
    """How much wider the full stage is than `reduced` (common-source widths)."""
    return full.w_cs / reduced.w_cs


def sized_params(size: str) -> OutputStageParams:
    """The chain's output stage at a laid-out size: 'full' or 'ci'."""
    from .chain import output_stage_params
    full = output_stage_params()
    if size == "full":
        return full
    if size == "ci":
        return reduced_params(full)
    raise ValueError(f"unknown layout size '{size}' (use 'full' or 'ci')")
