"""Differential class-AB cascode driver stage (sg13_lv devices, 1.2 V).

Same topology as the output stage (common-source pair + cascode pair, cascode gates fed
from `vcas` through rppd and decoupled by cap_cmim, gate bias from `vg_drv` through rppd),
scaled down to drive the output stage's gate capacitance (~300 fF per side) through the
inter-stage transformer, and without the compensation pmos.  The cascode is kept because
the transformer-loaded drains swing above VDD here too.

Stabilisation: an rppd resistor from gate to gate (`r_shunt`, differential) sets a
resistive input (and so the input match of the chain) and keeps K > 1 at low frequencies
where the gate would otherwise see only the reactive transformer secondary.
"""
import hdl21 as h
from ihp_hdl21.primitives import RPPD

from .output_stage import Terminals, add_cascode_pair, rppd_params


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


@h.generator
def Driver(p: DriverParams) -> h.Module:
    m = h.Module(name="pa_driver")
    for name in PORTS:
        setattr(m, name, h.Port())
    add_cascode_pair(m, p, m.vg_drv)
    if p.r_shunt > 0:
        m.rsh = RPPD(rppd_params(p.r_shunt, 2e-6))(p=m.inp, n=m.inn, b=m.vss)
    return m


SUBCKT = "pa_driver"
PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vg_drv", "vcas")


def driver(p: DriverParams | None = None, name: str = SUBCKT) -> h.Module:
    m = Driver(p or DriverParams())
    m.name = name
    return m


def driver_devices(p: DriverParams | None = None) -> list[Terminals]:
    return [
        Terminals("mcsp", "nmos", "midp", "inp", "vss"),
        Terminals("mcsn", "nmos", "midn", "inn", "vss"),
        Terminals("mcasp", "nmos", "outp", "gcas", "midp"),
        Terminals("mcasn", "nmos", "outn", "gcas", "midn"),
    ]
