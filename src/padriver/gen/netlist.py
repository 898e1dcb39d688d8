"""Hdl21 module -> SPICE subcircuit text, the one path every generator's netlist takes."""
from __future__ import annotations

import io

import hdl21 as h


def spice(module: h.Module) -> str:
    """SPICE text of `module` and every module it instantiates (.SUBCKT ... .ENDS).

    The kit devices come out as `X` calls to sg13_lv_nmos, rppd, cap_cmim, ... which the
    kit's ngspice models define as subcircuits."""
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue()
    if ".SUBCKT" not in text.upper():
        raise RuntimeError(f"Hdl21 produced no subcircuit for {module.name}")
    return text
