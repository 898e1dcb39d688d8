"""LVS netlist (the form the kit's KLayout LVS reads) from the Hdl21 SPICE text.

The kit's LVS wants MOS as `M` lines with the model name (an `X` call fails), rppd with three
terminals and its `$SUB`/`$[rppd]` annotations, cmim as a value-first `C` line with the top
plate first (kit and tool notes, section LVS).  The text converted is
`padriver.gen.netlist.spice(module)`, so the LVS netlist and the simulated netlist are the
same circuit; the layout's dummy devices, which the schematic does not carry, are appended
from the layout's own rule.
"""
from __future__ import annotations

from ..sim.spice_text import statements
from .output_stage import CMIM_CAREA, RPPD_RSH, RPPD_RZ

GRID_M = 5e-9  # drawing grid: the layout can only draw rppd/cmim sizes on it


def _snap(x: float) -> float:
    return round(x / GRID_M) * GRID_M


def _um(x: float) -> str:
    """Metres -> 'NNu' with trailing zeros removed (0.1 nm resolution)."""
    s = f"{x * 1e6:.4f}".rstrip("0").rstrip(".")
    return f"{s}u"


def _params(tokens: list[str]) -> dict[str, float]:
    out = {}
    for t in tokens:
        k, v = t.split("=", 1)
        out[k.lower()] = float(v.strip("'\""))
    return out


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def convert_instance(stmt: str) -> str:
    """One Hdl21 `X` call -> the kit's LVS line."""
    tokens = stmt.split()
    name = tokens[0]
    if name[0].lower() != "x":
        raise ValueError(f"expected an X call, got: {stmt}")
    base = name[1:]
    k = next(i for i, t in enumerate(tokens) if "=" in t) if any("=" in t for t in tokens) \
        else len(tokens)
    model = tokens[k - 1]
    nets = tokens[1:k - 1]
    prm = _params(tokens[k:])
    m = int(prm.get("m", 1))
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise ValueError(f"{name}: MOS needs d g s b, got {nets}")
        ng = int(prm.get("ng", 1))
        return (f"M{base} {' '.join(nets)} {model} w={_um(prm['w'])} l={_um(prm['l'])} "
                f"ng={ng} m={m}")
    if model == "rppd":
        if len(nets) != 3:
            raise ValueError(f"{name}: rppd needs p n b, got {nets}")
        w, l = _snap(prm["w"]), _snap(prm["l"])
        r = RPPD_RSH * l / w + 2 * RPPD_RZ / w
        return (f"R{base} {nets[0]} {nets[1]} {r:.6g} $SUB={nets[2]} $[rppd] w={_um(w)} "
                f"l={_um(l)} m={m} b=0")
    if model == "cap_cmim":
        if len(nets) != 2:
            raise ValueError(f"{name}: cap_cmim needs top bottom, got {nets}")
        w, l = _snap(prm["w"]), _snap(prm["l"])
        c = CMIM_CAREA * w * l
        return f"C{base} {nets[0]} {nets[1]} {c:.6g} cap_cmim w={_um(w)} l={_um(l)} m={m}"
    raise ValueError(f"{name}: no LVS form for model '{model}'")


def device_line(d: dict) -> str:
    """An extra MOS (dict with name, model, d, g, s, b, w, l in metres) as an LVS line.

    A device whose four terminals sit on one net (a dummy tied off to the bulk net) is
    written as a comment: the kit's extraction keeps no such device (measured: the layout
    side of LVS then lacks it), so listing it would fail a correct layout."""
    line = (f"M{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} w={_um(d['w'])} "
            f"l={_um(d['l'])} ng=1 m=1")
    if len({d["d"], d["g"], d["s"], d["b"]}) == 1:
        return "* (not extracted: all terminals on one net) " + line
    return line


def spice_to_cdl(text: str, extra: dict[str, list[dict]] | None = None) -> str:
    """Convert every subcircuit of `text`; `extra` maps a subcircuit name to devices to
    append to it (e.g. the layout's dummies)."""
    extra = extra or {}
    out = ["* LVS netlist converted from the Hdl21 netlist (padriver.gen.cdl)"]
    in_sub = None
    for stmt in statements(text):
        word = stmt.split()[0].lower()
        if word == ".subckt":
            in_sub = stmt.split()[1]
            out.append(stmt)
        elif word == ".ends":
            out.extend(device_line(d) for d in extra.get(in_sub, []))
            out.append(".ENDS")
            in_sub = None
        elif word.startswith("."):
            continue
        else:
            if in_sub is None:
                raise ValueError(f"instance outside a subcircuit: {stmt}")
            out.append(convert_instance(stmt))
    missing = set(extra) - {s.split()[1] for s in out if s.upper().startswith(".SUBCKT")}
    if missing:
        raise ValueError(f"no subcircuit for extra devices: {sorted(missing)}")
    return "\n".join(out) + "\n"


def output_stage_cdl(p=None) -> str:
    """LVS netlist of `pa_output_stage` at params `p`, dummies as the layout draws them."""
    from ..layout.output_stage import dummy_devices
    from .netlist import spice
    from .output_stage import SUBCKT, output_stage
    text = spice(output_stage(p))
    return spice_to_cdl(text, {SUBCKT: dummy_devices(p)})

