"""Differential class-AB cascode driver stage (sg13_lv devices, 1.2 V).

Same topology as the output stage (common-source pair + cascode pair, cascode gates fed
from `vcas` through rppd and decoupled by cap_cmim, gate bias from `vg_drv` through rppd),
scaled down to drive the output stage's gate capacitance (~300 fF per side) through the
inter-stage transformer, and without the compensation pmos.  The cascode is kept because
the transformer-loaded drains swing above VDD here too.

Cascode gate below VDD (`v_cas`, an rppd divider with `r_cas`): when the driver saturates,
its drains swing down until the common-source device leaves saturation, at roughly the
cascode gate minus the cascode's VGS; the transformer swing is symmetric, so the cascode
gate sets the saturated drain amplitude, and with it the output gates' peak VGS at full
drive (the SOA row's worst case).  At 1.1 V instead of VDD the output CS peak VGS at the top
of the drive sweep fell by about 80 mV (ss, 4 GHz: 1.669 -> 1.588 V) for ~0.4 dB of gain;
at 0.8-0.9 V the common-source device runs out of VDS and the gain drops by 1.6 dB.

Input limiter: antiparallel stacks of `clamp_n` diode-connected nmos (gate on drain) from
gate to gate.  At the top of the drive sweep (the input 1-dB point + 10 dB) the driver gates
would swing by more than a volt per side and the saturated driver would then swing the
output gates past the oxide limit; the stacks start to conduct at about clamp_n x 0.45 V
differential, which bounds the driver's drive (and so the output gates' swing) while they
draw next to nothing at the drive levels the chain needs (sub-threshold at half of that).
Each stack's inner nodes sit at the gate bias by symmetry (no DC path is needed).

Stabilisation: an rppd resistor from gate to gate (`r_shunt`, differential) sets a
resistive input (and so the input match of the chain) and keeps K > 1 at low frequencies
where the gate would otherwise see only the reactive transformer secondary.
"""
import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, RPPD

from .output_stage import VDD_NOM, Terminals, add_cascode_pair, mos_params, rppd_params


@h.paramclass
class DriverParams:
    w_cs = h.Param(dtype=float, desc="common-source nmos total width (m)", default=48e-6)
    w_cas = h.Param(dtype=float, desc="cascode nmos total width (m)", default=72e-6)
    wf = h.Param(dtype=float, desc="finger width (m)", default=2e-6)
    l = h.Param(dtype=float, desc="gate length (m)", default=0.13e-6)
    r_bias = h.Param(dtype=float, desc="rppd gate-bias feed per side (Ω)", default=5e3)
    r_shunt = h.Param(dtype=float, desc="rppd gate-to-gate stabilising shunt (Ω); 0 = none",
                      default=400.0)
    r_cas = h.Param(dtype=float, desc="rppd feed vcas -> cascode gates (Ω)", default=500.0)
    c_cas = h.Param(dtype=float, desc="cascode-gate decoupling cap_cmim (F)", default=2e-12)
    v_cas = h.Param(dtype=float, desc="cascode gate potential with vcas at VDD_NOM (V): below "
                    "VDD_NOM an rppd from the cascode gates to vss divides it down with r_cas; "
                    ">= VDD_NOM: no divider", default=VDD_NOM)
    clamp_n = h.Param(dtype=int, desc="diode-connected nmos per limiter stack; 0 = none",
                      default=0)
    clamp_w = h.Param(dtype=float, desc="limiter nmos width each (m)", default=20e-6)
    clamp_l = h.Param(dtype=float, desc="limiter nmos length (m)", default=0.13e-6)


@h.generator
def Driver(p: DriverParams) -> h.Module:
    m = h.Module(name="pa_driver")
    for name in PORTS:
        setattr(m, name, h.Port())
    add_cascode_pair(m, p, m.vg_drv)
    if cas_divided(p):
        m.rcasb = RPPD(rppd_params(cas_r_bottom(p)))(p=m.gcas, n=m.vss, b=m.vss)
    if p.r_shunt > 0:
        m.rsh = RPPD(rppd_params(p.r_shunt, 2e-6))(p=m.inp, n=m.inn, b=m.vss)
    for tag, nodes in clamp_stacks(p):
        # one diode-connected nmos per hop of the stack
        for k in range(p.clamp_n):
            for nd in nodes[k:k + 2]:
                if not hasattr(m, nd):
                    setattr(m, nd, h.Signal())
            na, nb = getattr(m, nodes[k]), getattr(m, nodes[k + 1])
            setattr(m, f"mcl{tag}{k}", LV_NMOS(mos_params(p.clamp_w, p.wf, p.clamp_l))(
                d=na, g=na, s=nb, b=m.vss))
    return m


def cas_divided(p: DriverParams) -> bool:
    return p.v_cas < VDD_NOM


def cas_r_bottom(p: DriverParams) -> float:
    """rppd from the cascode gates to vss that, with r_cas from vcas (= VDD_NOM), sets them at
    v_cas (Ω)."""
    if not 0.0 < p.v_cas < VDD_NOM:
        raise ValueError(f"v_cas {p.v_cas} V must lie in (0, {VDD_NOM}) V for a divider")
    return p.r_cas * p.v_cas / (VDD_NOM - p.v_cas)


def clamp_stacks(p: DriverParams) -> list[tuple[str, list[str]]]:
    """(tag, nets from one gate through the inner nodes to the other) of the limiter's two
    antiparallel stacks (none when clamp_n = 0)."""
    if p.clamp_n < 0:
        raise ValueError(f"clamp_n {p.clamp_n} < 0")
    ends = [] if p.clamp_n == 0 else [("a", "inp", "inn"), ("b", "inn", "inp")]
    return [(tag, [a] + [f"cl{tag}{k}" for k in range(1, p.clamp_n)] + [b])
            for tag, a, b in ends]


SUBCKT = "pa_driver"
PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vg_drv", "vcas")


def driver(p: DriverParams | None = None, name: str = SUBCKT) -> h.Module:
    m = Driver(p or DriverParams())
    m.name = name
    return m


def driver_devices(p: DriverParams | None = None) -> list[Terminals]:
    p = p or DriverParams()
    out = [
        Terminals("mcsp", "nmos", "midp", "inp", "vss"),
        Terminals("mcsn", "nmos", "midn", "inn", "vss"),
        Terminals("mcasp", "nmos", "outp", "gcas", "midp"),
        Terminals("mcasn", "nmos", "outn", "gcas", "midn"),
    ]
    for tag, nodes in clamp_stacks(p):
        out += [Terminals(f"mcl{tag}{k}", "nmos", nodes[k], nodes[k], nodes[k + 1])
                for k in range(p.clamp_n)]
    return out
