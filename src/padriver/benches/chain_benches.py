"""Benches of the whole chain (pa_chain: rfin, rfout, vdd, vss), all through the runner.

* DC: operating point of every block at each corner (spec corners and tt/ff/ss at
  -40/27/125 C): bias-core reference, replica legs, stage quiescent currents, gate and
  cascode-gate voltages, total supply current -> rows idd_q, iref_variation, vdd.
* S-parameters: the chain as a single-ended 50 ohm two-port (rfin -> rfout) -> gain_ss,
  s11, stab_mu_dm (mu of that two-port: the differential mode as the baluns deliver it;
  |S22| is kept as information in chain_sparams.json, no spec row); the output network
  alone (pa_outnet, the module the chain instantiates) -> gamma_opt_out; and the differential core pa_core (driver gates .. output drains, with the
  inter-stage transformer and bias block in place, drains fed through bench bias tees) as a
  mixed-mode 4-port -> stab_mu_cm from its common-mode two-port Scc (docs/chain.md).

Ideal sources live only here (VDD, the port sources and bias tees).
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Sequence

import numpy as np

from ..gen import chain as ch
from ..sim.ngspice import BUILD, Job, run_many
from ..spec.results import result, write_results
from . import sparams as sp

VDD = 1.2
ROOT = BUILD / "chain" / "sim"
SPEC_CORNERS = ("tt", "ff", "ss", "ss@125C", "ff@-40C")
# CI's corners: tt and the extremes.  ss at 27 C is one of them: its gate DC (highest Vth) is
# the highest of all corners, so the output gates' peak VGS at full drive is worst there
# (long form: 1.68 V at ss against 1.58 V at ss@125C); ss@125C is the slow/hot end (gain,
# Psat, PAE) and ff@-40C the fast/cold one (stability, current, driver VDS).
SHORT_CORNERS = ("tt", "ss", "ss@125C", "ff@-40C")
DC_EXTRA = ("tt@-40C", "tt@125C", "ff@125C", "ss@-40C")  # the rest of the 3x3 grid

_MOS_ID = "@n.xchip.{path}.nsg13_lv_nmos[ids]"
# (label, hierarchical path of a device in pa_chain instance xchip) for the DC table
_DEVICES = {
    "i_out_cs_p": "xxcore.xxout.xmcsp",
    "i_out_cs_n": "xxcore.xxout.xmcsn",
    "i_drv_cs_p": "xxcore.xxdrv.xmcsp",
    "i_drv_cs_n": "xxcore.xxdrv.xmcsn",
    "i_rep_out": "xxcore.xxbias.xrep.xmr_out",
    "i_rep_drv": "xxcore.xxbias.xrep.xmr_drv",
}
_NODES = {"vg_drv": "xchip.xxcore.vg_drv", "vg_out": "xchip.xxcore.vg_out",
          "v_gates_out": "xchip.xxcore.gp", "v_drains_drv": "xchip.xxcore.dp",
          "v_mid_out": "xchip.xxcore.xxout.midp", "v_ct_out": "xchip.xxout.ct",
          "v_cas_drv": "xchip.xxcore.xxdrv.gcas", "v_mid_drv": "xchip.xxcore.xxdrv.midp"}


def _tag(c: str) -> str:
    return c.replace("@", "_").replace("-", "m")


def dc_job(netlist: str, corner: str) -> Job:
    probes = [_MOS_ID.format(path=p) for p in _DEVICES.values()]
    body = f"""{netlist}
Xchip rfin rfout vdd 0 {ch.SUBCKT}
VDD vdd 0 {VDD}
RIN rfin 0 50
ROUT rfout 0 50
.control
save all {' '.join(probes)}
op
write dc.raw i(VDD) {' '.join(f'v({n})' for n in _NODES.values())} {' '.join(probes)}
.endc
"""
    return Job(f"dc_{_tag(corner)}", body, corner=corner)


def run_dc(netlist: str, corners: Sequence[str], root: Path = ROOT) -> list[dict]:
    jobs = [dc_job(netlist, c) for c in corners]
    res = run_many(jobs, root=root, progress="chain DC")
    rows = []
    for c, j in zip(corners, jobs):
        r = res[j.name]
        g = lambda n: float(np.real(r.vec(n, "dc.raw"))[0])  # noqa: E731
        rec = {"corner": c, "idd_ma": -1e3 * g("i(vdd)")}
        for k, n in _NODES.items():
            rec[k] = g(f"v({n})")
        for k, p in _DEVICES.items():
            rec[k + "_ma"] = 1e3 * g(f"i({_MOS_ID.format(path=p)})")
        rec["iq_out_ma"] = rec["i_out_cs_p_ma"] + rec["i_out_cs_n_ma"]
        rec["iq_drv_ma"] = rec["i_drv_cs_p_ma"] + rec["i_drv_cs_n_ma"]
        rec["i_bias_ma"] = rec["idd_ma"] - rec["iq_out_ma"] - rec["iq_drv_ma"]
        if not rec["idd_ma"] > 0:
            raise RuntimeError(f"{j.name}: supply current {rec['idd_ma']} mA is not positive")
        rows.append(rec)
    return rows


def dc_results(rows: list[dict]) -> list[dict]:
    """Result rows idd_q, vdd and iref_variation (the replica leg currents are k x Iref, so
    the output replica leg relative to tt 27 C is the reference's variation)."""
    ref = next(r for r in rows if r["corner"] == "tt")
    out = []
    for r in rows:
        c = r["corner"]
        if c not in SPEC_CORNERS:
            continue
        out.append(result("idd_q", c, r["idd_ma"], "DC op, no drive, whole chain incl. bias"))
        out.append(result("vdd", c, VDD, "supply source of the chain DC bench"))
        var = 100 * abs(r["i_rep_out_ma"] / ref["i_rep_out_ma"] - 1)
        out.append(result("iref_variation", c, var, "output replica leg (k x Iref) vs tt 27 C"))
    return out


def measure_chain(netlist: str, corners: Sequence[str], root: Path, reuse: bool = False,
                  progress: str = "chain S-params") -> dict:
    """The chain as a single-ended 50 ohm 2-port (rfin -> rfout) per corner."""
    return sp.measure(netlist, ch.SUBCKT, ["rfin", "rfout"], {"vdd": VDD}, corners=corners,
                      root=root, reuse=reuse, progress=progress, name="sp_chain")


def run_sparams(netlist: str, core_netlist: str, corners: Sequence[str],
                root: Path = BUILD / "chain" / "sp") -> tuple[dict, dict]:
    """(chain 2-port networks, core 4-port networks) per corner."""
    chain_nets = measure_chain(netlist, corners, root)
    core_nets = sp.measure(core_netlist, ch.CORE, ["inp", "inn", "outp", "outn"],
                           {"vdd": VDD, "outp": VDD, "outn": VDD}, corners=corners, root=root,
                           progress="core S-params", name="sp_core")
    return chain_nets, core_nets


def sparam_results(chain_an: dict, core_an: dict) -> list[dict]:
    out = []
    for c, a in chain_an.items():
        t = sp.parse_corner(c)[1]
        ts = f"T={27 if t is None else t:g} C"
        for key, row in (("gain_ss_db", "gain_ss"), ("s11_db", "s11"),
                         ("stability_mu_dm", "stab_mu_dm")):
            v, f = a["worst"][key]
            out.append(result(row, c, v, f"f={f / 1e9:.3g} GHz, {ts}, chain SE 50 ohm 2-port"))
        out.append(result("vdd", c, VDD, "supply source of the S-parameter bench"))
    for c, a in core_an.items():
        v, f = a["worst"]["stability_mu_cm"]
        out.append(result("stab_mu_cm", c, v, f"f={f / 1e9:.3g} GHz, core Scc (driver gates to "
                                             "output drains)"))
    return out


def write(path: Path, bench: str, rows: list[dict]) -> Path:
    return write_results(path, bench, rows)


# --- gamma_opt_out: the output network against the load-pull Zopt -------------------------

GAMMA_SWEEP = ("lin", 9, 2e9, 6e9)  # the spec's 0.5 GHz grid over the band


def run_outnet(netlist: str, corners: Sequence[str],
               root: Path = BUILD / "chain" / "outnet") -> dict:
    """3-port S-parameters (op, on, rfout; 50 ohm) of pa_outnet per corner."""
    return sp.measure(netlist, ch.OUTNET, ["op", "on", "rfout"], {"vdd": VDD},
                      corners=corners, root=root, progress="output network",
                      name="sp_outnet", sweep=GAMMA_SWEEP)


def drain_load(net) -> np.ndarray:
    """Differential load impedance at the drains (op - on) with rfout in 50 ohm, from the
    3-port (z0 = 50 ohm everywhere)."""
    z = net.z
    zt = z[:, :2, :2] - z[:, :2, 2:3] @ np.linalg.inv(z[:, 2:3, 2:3] + sp.Z0) @ z[:, 2:3, :2]
    return zt[:, 0, 0] - zt[:, 0, 1] - zt[:, 1, 0] + zt[:, 1, 1]


def gamma_opt(nets: dict) -> dict:
    """{corner: (f, Z drains, Zopt, |Gamma|)} with Gamma = (Z - Zopt) / (Z + conj(Zopt)):
    the reflection at a port referenced to Zopt (power waves), zero when the network
    presents Zopt (mismatch loss 1 - |Gamma|^2 against the load-pull optimum)."""
    from ..gen.matching import zopt
    out = {}
    for c, n in nets.items():
        f = n.f
        zd = drain_load(n)
        zo = zopt(c)(f)
        out[c] = (f, zd, zo, np.abs((zd - zo) / (zd + np.conj(zo))))
    return out


def gamma_results(g: dict) -> list[dict]:
    from ..gen.matching import ZOPT_CORNER
    rows = []
    for c, (f, zd, zo, gam) in g.items():
        i = int(np.argmax(gam))
        rows.append(result("gamma_opt_out", c, float(20 * np.log10(gam[i])),
                           f"f={f[i] / 1e9:.3g} GHz, pa_outnet drains vs load-pull Zopt "
                           f"({ZOPT_CORNER.get(c, c)}, {zo[i].real:.0f}{zo[i].imag:+.0f}j ohm)"))
    return rows
