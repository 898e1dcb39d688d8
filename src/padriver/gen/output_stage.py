"""Differential class-AB cascode output stage (sg13_lv devices, 1.2 V).

    outp                        outn            drains go to the output transformer
     |                           |              primary (centre tap at VDD, outside)
    Mcasp --- vcas_i --- Mcasn                  cascode pair, gates at VDD through an
     |          |            |                  rppd feed, decoupled locally by cap_cmim
    Mcsp      Cdec          Mcsn                common-source pair, sources at vss
     |                       |
    inp (gate p)            inn (gate n)        gates: Rbias (rppd) from vg to each gate
     |                       |                  Mcomp: lv pmos, gate on the NMOS gate,
    Mcompp                  Mcompn              source/drain/bulk at vdd (AM-PM compensation)

Why a cascode: with the drain swinging to ~2·VDD the common-source device alone would see
|VDS| ≈ 2 V ≥ BVDSS (2.0 V min).  The cascode gate sits at VDD, so the cascode sees
VDS ≈ Vd,max − (VDD − VGS,cas) ≈ 1.3 V and VGD ≈ 0.8 V, and the CS device stays below VDD.

Why the pmos: the NMOS gate capacitance rises as the gate swings up (channel forms, device
enters saturation); an lv pmos whose gate is the NMOS gate and whose source/drain sit at VDD
is inverted at the class-AB bias (VGS,p ≈ −0.75 V) and depletes as the gate rises, so its Cgg
falls.  Sized to flatten C_in versus gate voltage, it cuts the AM-PM caused by the driver's
source impedance working into a drive-dependent C_in.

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


@h.paramclass
class OutputStageParams:
    w_cs = h.Param(dtype=float, desc="common-source nmos total width (m)", default=150e-6)
    w_cas = h.Param(dtype=float, desc="cascode nmos total width (m)", default=224e-6)
    wf = h.Param(dtype=float, desc="finger width (m)", default=2e-6)
    l = h.Param(dtype=float, desc="gate length (m)", default=0.13e-6)
    w_comp = h.Param(dtype=float, desc="compensation pmos width per side (m); 0 = none",
                     default=48e-6)
    l_comp = h.Param(dtype=float, desc="compensation pmos length (m)", default=0.13e-6)
    r_bias = h.Param(dtype=float, desc="rppd gate-bias feed per side (Ω)", default=5e3)
    r_cas = h.Param(dtype=float, desc="rppd feed vcas -> cascode gates (Ω)", default=500.0)
    c_cas = h.Param(dtype=float, desc="cascode-gate decoupling cap_cmim (F)", default=4e-12)


@h.generator
def OutputStage(p: OutputStageParams) -> h.Module:
    m = h.Module(name="pa_output_stage")
    for name in ("inp", "inn", "outp", "outn", "vdd", "vss", "vg", "vcas"):
        setattr(m, name, h.Port())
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
    m.rbp = RPPD(rppd_params(p.r_bias))(p=m.vg, n=m.inp, b=m.vss)
    m.rbn = RPPD(rppd_params(p.r_bias))(p=m.vg, n=m.inn, b=m.vss)
    if p.w_comp > 0:
        cp = mos_params(p.w_comp, p.wf, p.l_comp)
        m.mcompp = LV_PMOS(cp)(d=m.vdd, g=m.inp, s=m.vdd, b=m.vdd)
        m.mcompn = LV_PMOS(cp)(d=m.vdd, g=m.inn, s=m.vdd, b=m.vdd)
    return m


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
        devs += [Terminals("mcompp", "pmos", "vdd", "inp", "vdd"),
                 Terminals("mcompn", "pmos", "vdd", "inn", "vdd")]
    return devs


SUBCKT = "pa_output_stage"
PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vg", "vcas")


def output_stage(p: OutputStageParams | None = None, name: str = SUBCKT) -> h.Module:
    """The generated module under a fixed subcircuit name (Hdl21 names generator output
    after its parameters, which benches cannot address)."""
    m = OutputStage(p or OutputStageParams())
    m.name = name
    return m
