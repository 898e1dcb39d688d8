"""Post-layout bench of the output stage: the schematic and the extracted netlist side by side.

One function (`measure`) takes the stage's netlist TEXT, the schematic's
(`spice(output_stage(p))`) or the signoff flow's wrapped extraction
(build/signoff/<size>/pa_output_stage/pex/pa_output_stage_pex.sp, `.SUBCKT pa_output_stage`
with the schematic's ports in the schematic's order), and runs the load-pull bench on it
(loadpull.bench_body: differential sine behind Rs per side, centre-tapped ideal choke, Zopt as
series R + jX, coherent FFT with the steady-state check), so both views run the identical
bench.  Per corner:

* bias: the gate voltage vg that gives the design's quiescent drain current
  (loadpull.bias_for_current on the view itself, as the replica does on chip), and the drain
  current the view draws at the schematic's vg: an IR drop in the layout shows up in both.
* small-signal gain at 2, 4 and 6 GHz into the corner's Zopt (reports/loadpull/zopt.json):
  the low-drive point of the same transient (Pin,av = PIN_SS = -20 dBm at the full size; the
  gain there is within 0.03 dB of the gain at -30 dBm, tt, both sizes: small signal), as
  the transducer gain from the bench source (G_T, the load-pull's definition) and as the
  chain budget's stage gain (G_chain: Pout over the power into the gates plus the chain's
  gate shunt across them, the definition of reports/chain/power_flow.csv).  For a cascode
  (near-unilateral) stage G_chain does not depend on the source, so it is the figure the
  chain's budget holds the stage to.
* a power sweep at 4 GHz into Zopt: Psat (largest Pout of the sweep), OP1dB, peak PAE,
  AM-PM, and the peak |VGS|/|VGD|/|VDS| of every kit MOS device of the view (nmos, pmos).

Size normalisation: a stage of 1/k the width ('ci': k = size_ratio = 9.375) is driven from
k·Rs, loaded with k·Zopt, and biased at Iq/k (k·r_gate_shunt for G_chain).  Its gate and drain
voltages, gains and PAE are then those of the full stage (up to the passives that CI keeps at
full value: the 5 kohm gate feeds and the v_comp divider), and every power scales by 1/k.
Powers are reported normalised to the full size (+10·log10 k dB) and raw.

Run lengths are counts (periods, settle doublings: loadpull.run_points), never wall time.
"""
from __future__ import annotations

import csv
import dataclasses
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Sequence

import numpy as np

from ..sim.ngspice import BUILD, default_workers
from ..sim.spice_text import cards
from . import fft
from . import loadpull as lp
from . import power_sweep as ps

VIEWS = ("schematic", "extracted")
F_SWEEP = 4e9
FREQS_SS = lp.FREQS  # 2, 4, 6 GHz
PIN_SS = -20.0  # dBm available (full-size equivalent): the small-signal point
# Power sweep, available power at the full size: 1.5 dB steps (long) or 3 dB (short) up to
# 8.5 dBm.  An ideal source can overdrive the gates without bound, so the top is where the
# stage's gate swing (0.93-0.95 V peak at tt/ss/ff, 4 GHz) stays just below what the chain's
# saturated driver puts on them at the chain's own sweep top (0.97 V: reports/chain soa_vgs_n
# minus vg_out); Psat (largest Pout of the sweep) and the peak voltages are read there.
PIN_TOP = 8.5
PIN_LONG = tuple(float(x) for x in np.round(np.arange(PIN_TOP - 19.5, PIN_TOP + 0.01, 1.5), 3))
PIN_SHORT = tuple(float(x) for x in np.round(np.arange(PIN_TOP - 21.0, PIN_TOP + 0.01, 3.0), 3))
PERIODS = lp.PERIODS
OUT = BUILD / "postlayout"
ZOPT = lp.REPORTS / "zopt.json"
BENCH = "postlayout"
KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# figure -> spec row (extracted view only), how the row reduces it
ROWS = {"gain_chain_min_db": "stage_gain_ss", "psat_dbm": "stage_psat",
        "pae_peak_pct": "stage_pae_peak", "psat_minus_op1db_db": "stage_psat_minus_op1db",
        "soa_vgs_n": "soa_vgs_n", "soa_vgd_n": "soa_vgd_n", "soa_vds_n": "soa_vds_n",
        "soa_vgs_p": "soa_vgs_p", "soa_vgd_p": "soa_vgd_p", "soa_vds_p": "soa_vds_p"}


class NetlistError(ValueError):
    """A netlist the bench cannot run as the view it was given as."""


# --- the netlist text ------------------------------------------------------------------

def pex_path(size: str) -> Path:
    """Where the signoff flow writes the wrapped extracted netlist of a size."""
    return BUILD / "signoff" / size / "pa_output_stage" / "pex" / "pa_output_stage_pex.sp"


def schematic_text(size: str) -> str:
    from ..gen.netlist import spice
    from ..gen.output_stage import output_stage, sized_params
    return spice(output_stage(sized_params(size)))


def _cards(text: str) -> list[list[str]]:
    try:
        return cards(text)
    except ValueError as e:
        raise NetlistError(str(e)) from None


@dataclasses.dataclass
class _Sub:
    ports: list[str]
    cards: list[list[str]]


def _subckts(text: str) -> dict[str, _Sub]:
    subs: dict[str, _Sub] = {}
    cur = None
    for c in _cards(text):
        if c[0] == ".subckt":
            if cur is not None:
                raise NetlistError(f"nested .SUBCKT {c[1]} inside {cur}")
            cur = c[1]
            subs[cur] = _Sub([t for t in c[2:] if "=" not in t], [])
        elif c[0] == ".ends":
            cur = None
        elif cur is not None:
            subs[cur].cards.append(c)
        elif c[0] in (".lib", ".include", ".inc"):
            # the corner comes from the runner's .lib lines; a path would not resolve
            raise NetlistError(f"'{' '.join(c)}' outside a subcircuit: the netlist must hold "
                               "only subcircuit definitions")
    return subs


def _instance(card: list[str]) -> tuple[list[str], str]:
    """Nodes and subcircuit/model name of an X (or M) card."""
    plain = [t for t in card[1:] if "=" not in t]
    if len(plain) < 2:
        raise NetlistError(f"cannot read the instance '{' '.join(card)}'")
    return plain[:-1], plain[-1]


@dataclasses.dataclass(frozen=True)
class Device:
    """A kit MOS device with its terminals as nets of the top subcircuit (a net inside a
    nested instance is written '<instance>.<net>', as ngspice names it)."""

    name: str
    kind: str
    d: str
    g: str
    s: str


def _walk(subs: dict[str, _Sub], name: str, nets: dict[str, str], prefix: str, out: dict,
          depth: int = 0) -> None:
    if depth > 20:
        raise NetlistError(f"subcircuit hierarchy deeper than 20 at {name}")
    sub = subs[name]

    def net(n):
        if n in nets:
            return nets[n]
        return "0" if n in ("0", "gnd") else prefix + n

    for c in sub.cards:
        kind = c[0][0]
        if kind in "rc" and not c[0].startswith("."):
            out["rc"] += 1
        if kind not in "xm":
            continue
        nodes, model = _instance(c)
        if model in KIT_MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{model} call '{c[0]}' has {len(nodes)} nodes (d g s b)")
            d, g, s = (net(n) for n in nodes[:3])
            out["devices"].append(Device(prefix + c[0], KIT_MOS[model], d, g, s))
        elif model.startswith(("sg13_hv_", "sg13_lv_")):
            raise NetlistError(f"unexpected kit device {model} ('{c[0]}') in the output stage")
        elif model in subs:
            inner = subs[model].ports
            if len(inner) != len(nodes):
                raise NetlistError(f"'{c[0]}' connects {len(nodes)} nodes to {model}'s "
                                   f"{len(inner)} ports")
            _walk(subs, model, {p: net(n) for p, n in zip(inner, nodes)},
                  prefix + c[0] + ".", out, depth + 1)


def read_netlist(text: str) -> tuple[list[Device], int]:
    """(kit MOS devices, count of R/C elements) of the stage subcircuit in `text`; refuses a
    subcircuit whose ports are not the schematic's in the schematic's order."""
    from ..gen.output_stage import PORTS, SUBCKT
    subs = _subckts(text)
    if SUBCKT not in subs:
        raise NetlistError(f"no .SUBCKT {SUBCKT} in the netlist")
    if tuple(subs[SUBCKT].ports) != PORTS:
        raise NetlistError(f".SUBCKT {SUBCKT} ports {' '.join(subs[SUBCKT].ports)} differ from "
                           f"the schematic's {' '.join(PORTS)}")
    out = {"devices": [], "rc": 0}
    _walk(subs, SUBCKT, {p: p for p in PORTS}, "", out)
    if not any(d.kind == "nmos" for d in out["devices"]):
        raise NetlistError(f"{SUBCKT} holds no sg13_lv_nmos")
    return out["devices"], out["rc"]


def extraction_problem(text: str) -> str | None:
    """Why `text` is not a parasitic extraction (None if it is): the signoff flow's own test
    (R and C present, capacitance on every port net), or, without that flow, at least one R
    or C element in the stage's hierarchy (the schematic has none: its resistors and
    capacitors are kit devices, X calls)."""
    try:
        from ..flows.signoff import extraction_problem as signoff_problem
    except ImportError:
        signoff_problem = None
    if signoff_problem is not None:
        return signoff_problem(text)
    return None if read_netlist(text)[1] > 0 else "no R or C element"


def check_view(text: str, view: str) -> None:
    """Refuse, before any simulation, a netlist the bench cannot run as `view`."""
    if view not in VIEWS:
        raise ValueError(f"view must be one of {VIEWS}, got {view!r}")
    read_netlist(text)  # the subcircuit, its ports, its devices
    why = extraction_problem(text) if view == "extracted" else None
    if why:
        raise NetlistError(f"given as the extracted view but not a parasitic extraction: {why}")


def clean_text(text: str) -> str:
    """The netlist as a deck body can hold it: a top-level `.end` would end the deck."""
    return "\n".join(ln for ln in text.splitlines() if ln.strip().lower() != ".end") + "\n"


# --- the bench -------------------------------------------------------------------------

def zopt(corner: str, path: Path = ZOPT) -> dict[float, complex]:
    """Zopt of the full-size output stage at `corner` (differential, series form) per
    frequency of the load-pull."""
    recs = json.loads(Path(path).read_text())["records"]
    z = {round(r["f_ghz"] * 1e9): complex(r["zopt_diff"]["re"], r["zopt_diff"]["im"])
         for r in recs if r["stage"] == "output_stage" and r["corner"] == corner}
    missing = [f for f in FREQS_SS if round(f) not in z]
    if missing:
        raise ValueError(f"{path}: no output-stage Zopt at {corner} for "
                         f"{', '.join(f'{f / 1e9:g} GHz' for f in missing)}")
    return {f: z[round(f)] for f in FREQS_SS}


@dataclasses.dataclass
class Setup:
    """What a size changes in the bench (see the module note)."""

    size: str
    ratio: float  # full width / this width
    iq: float  # design quiescent drain current at this size (A)
    r_gate_shunt: float  # the chain's differential gate shunt, at this size (ohm)

    @classmethod
    def for_size(cls, size: str) -> "Setup":
        from ..gen.chain import design
        from ..gen.output_stage import size_ratio, sized_params
        k = size_ratio(sized_params("full"), sized_params(size))
        return cls(size, k, lp.IQ_OUTPUT / k, design().r_gate_shunt * k)

    @property
    def db(self) -> float:
        """dB added to a power of this size to express it at the full size."""
        return 10 * math.log10(self.ratio)


def stage_dut(text: str, setup: Setup, vg: float = 0.6) -> lp.Dut:
    from ..gen.output_stage import PORTS, SUBCKT
    devices, _ = read_netlist(text)
    ports = {p: p for p in PORTS}
    ports.update(vss="0", vcas="vdd")  # cascode gates at VDD, as the load-pull
    return lp.Dut(clean_text(text), SUBCKT, ports, devices, {"vdd": lp.VDD, "vg": vg},
                  rs=lp.RS * setup.ratio)


def _peaks(points, db: float) -> dict:
    """Highest |VGS|, |VGD|, |VDS| per device kind over points, with where (`db`: what
    brings the drive to the full size)."""
    out = {}
    for kind, k in (("nmos", "n"), ("pmos", "p")):
        for q in ("vgs", "vgd", "vds"):
            best = None
            for pt in points:
                for pk in pt.soa:
                    if pk.kind == kind and (best is None or getattr(pk, q) > best[0]):
                        best = (getattr(pk, q), pk.name, pt)
            if best is not None:
                v, name, pt = best
                out[f"soa_{q}_{k}"] = {"value": v, "where": f"{name}, Pin="
                                       f"{fft.dbm(pt.pin) + db:.1f} dBm"}
    return out


def measure(text: str, view: str, setup: Setup, corners: Sequence[str] = ("tt",),
            pin: Sequence[float] = PIN_SHORT, vg_ref: dict[str, float] | None = None,
            root: Path | None = None, periods: int = PERIODS) -> dict[str, dict]:
    """The bench on one view's netlist text, per corner: {corner: figures}.  `view` is
    'schematic' or 'extracted'; an extracted view must hold parasitics.  `vg_ref` (corner ->
    V, the schematic's bias) adds the drain current this view draws at that bias."""
    check_view(text, view)
    root = Path(root) if root else OUT / setup.size / view / "sim"
    probe = stage_dut(text, setup)

    def bias_of(c: str) -> dict:
        vg = lp.bias_for_current(probe, c, setup.iq, root=root)
        # drain current (full size) at the schematic's bias, from the same DC sweep (read
        # back): the schematic's own is the design Iq by construction
        i_ref = setup.iq
        if vg_ref:
            v, i = lp.quiescent_sweep(probe, c, root=root)
            i_ref = float(np.interp(vg_ref[c], v, i))
        return {"vg_v": vg, "iq_ma": setup.iq * setup.ratio * 1e3,
                "iq_at_schematic_vg_ma": i_ref * setup.ratio * 1e3}

    # the corners' DC sweeps at once (each is one ngspice run; on the full-size extraction
    # one takes minutes)
    with ThreadPoolExecutor(min(len(corners), default_workers())) as ex:
        bias = dict(zip(corners, ex.map(bias_of, corners)))

    def make(c: str) -> lp.Dut:
        return stage_dut(text, setup, vg=bias[c]["vg_v"])

    zs = {c: {f: z * setup.ratio for f, z in zopt(c).items()} for c in corners}
    amp_ss = float(ps.amps_for_pin([PIN_SS])[0])  # same gate voltage at every size
    # the small-signal points and every corner's sweep (each into its corner's Zopt) in one
    # pool: the extracted full-size runs are long, and a pool per corner leaves cores idle
    ss_cases = [(c, f, zs[c][f], amp_ss) for c in corners for f in FREQS_SS]
    sw_cases = [(c, F_SWEEP, zs[c][F_SWEEP], float(a)) for c in corners
                for a in ps.amps_for_pin(pin)]
    cases = list(dict.fromkeys(ss_cases + sw_cases))  # a shared point runs once
    got = dict(zip(cases, lp.run_points(make, cases, f"pl_{view}", root=root, periods=periods,
                                        progress=f"{view} bench")))
    ss = [got[k] for k in ss_cases]
    curves = {c: ps.curve([got[k] for k in sw_cases if k[0] == c], F_SWEEP, c, zs[c][F_SWEEP])
              for c in corners}
    out = {}
    for c in corners:
        fig = {"view": view, "corner": c, "size": setup.size, "ratio": setup.ratio, **bias[c]}
        for pt in (p for p in ss if p.corner == c):
            g = f"{pt.f / 1e9:g}GHz"
            p_gates = 0.5 * pt.vin ** 2 * pt.yin.real
            p_shunt = 0.5 * pt.vin ** 2 / setup.r_gate_shunt
            fig[f"gain_t_{g}_db"] = pt.gain_db
            fig[f"gain_chain_{g}_db"] = 10 * math.log10(pt.pout / (p_gates + p_shunt))
            fig[f"rin_{g}_ohm"] = 1 / pt.yin.real / setup.ratio  # differential, full size
            fig[f"cin_{g}_ff"] = pt.cin * 1e15 * setup.ratio  # per side, full size
        ac = ac_gain_t(text, view, setup, c, bias[c]["vg_v"], root=root.parent / "ac")
        for f, g_ac in ac.items():
            fig[f"gain_ac_{f / 1e9:g}GHz_db"] = g_ac
        fig["gain_t_min_db"] = min(fig[f"gain_t_{f / 1e9:g}GHz_db"] for f in FREQS_SS)
        fig["gain_chain_min_db"] = min(fig[f"gain_chain_{f / 1e9:g}GHz_db"] for f in FREQS_SS)
        cv = curves[c]
        f4 = cv.figures()
        fig.update(
            g0_sweep_db=f4["g0_db"],
            psat_dbm=f4["psat_dbm"] + setup.db, op1db_dbm=f4["op1db_dbm"] + setup.db,
            ip1db_dbm=f4["ip1db_dbm"] + setup.db,
            psat_raw_dbm=f4["psat_dbm"], op1db_raw_dbm=f4["op1db_dbm"],
            psat_minus_op1db_db=f4["psat_dbm"] - f4["op1db_dbm"],
            pae_peak_pct=100 * f4["pae_peak"], ampm_to_op1db_deg=f4["ampm_to_op1db_deg"],
            pin_top_dbm=float(cv.pin_dbm[-1]) + setup.db,
            pdc_top_mw=float(cv.points[-1].pdc) * 1e3 * setup.ratio)
        for k, rec in _peaks(cv.points, setup.db).items():
            fig[k] = rec["value"]
            fig[f"{k}_where"] = rec["where"]
        fig["curve"] = {"pin_dbm": [float(x) + setup.db for x in cv.pin_dbm],
                        "pout_dbm": [float(x) + setup.db for x in cv.pout_dbm],
                        "gain_db": [float(x) for x in cv.gain_db],
                        "pae_pct": [100 * float(x) for x in cv.pae],
                        "ampm_deg": [float(x) for x in cv.phase_deg]}
        out[c] = fig
    return out


# --- the independent method: AC small-signal gain -----------------------------------------

def ac_gain_t(text: str, view: str, setup: Setup, corner: str, vg: float,
              freqs: Sequence[float] = FREQS_SS, root: Path | None = None) -> dict[float, float]:
    """G_T (dB) per frequency from an AC analysis of the bench the transient uses (same
    source resistance, bias, choke and Zopt load; the load's reactance is a component
    valued for each frequency, so one deck per frequency).  No Fourier reduction: the
    independent check of the transient's small-signal gain, and, run on the unreduced and the
    reduced extraction, the check of the netlist reduction."""
    from ..sim.ngspice import Job, run_many
    check_view(text, view)
    dut = stage_dut(text, setup, vg=vg)
    root = Path(root) if root else OUT / setup.size / view / "ac"
    zs = {f: z * setup.ratio for f, z in zopt(corner).items()}
    vb = dut.bias[dut.in_bias]
    jobs = {}
    for f in freqs:
        body = "\n".join([
            dut.text, dut.instance(), *(f"v{n} {n} 0 {v:.6g}" for n, v in dut.bias.items()),
            f"vsp sp 0 dc {vb:.6g} ac 1", f"vsn sn 0 dc {vb:.6g} ac 1 180",
            f"rsp sp inp {dut.rs:g}", f"rsn sn inn {dut.rs:g}",
            "lfp outp ct 50n", "lfn ct outn 50n", "kf lfp lfn 0.999", f"vct ct 0 {lp.VDD:g}",
            lp.load_elements(zs[f], f),
            ".control", f"ac lin 1 {f:.6g} {f:.6g}", "write ac.raw v(outp) v(nx)", ".endc"])
        name = f"ac_{view}_{corner}_f{f / 1e9:g}G_vg{vg:.4f}"
        jobs[name] = (f, Job(name, body, corner=corner))
    res = run_many([j for _, j in jobs.values()], root=root, reuse=True,
                   progress=f"{view} AC")
    out = {}
    for name, (f, _) in jobs.items():
        r = res[name]
        vr = complex(r.vec("v(outp)", "ac.raw")[0] - r.vec("v(nx)", "ac.raw")[0])
        pout = abs(vr) ** 2 / (2 * zs[f].real)
        pav = 2.0 ** 2 / (8 * 2 * dut.rs)  # 2 V peak differential behind 2 x rs
        out[f] = 10 * math.log10(pout / pav)
    return out


# --- the side-by-side table and the result file ------------------------------------------

# figure, label, unit: the table's rows (everything a layout can move)
TABLE = [("vg_v", "gate bias at the design Iq", "V"),
         ("iq_at_schematic_vg_ma", "drain current at the schematic's vg (full size)", "mA"),
         *[(f"gain_t_{f / 1e9:g}GHz_db", f"G_T small signal, {f / 1e9:g} GHz", "dB")
           for f in FREQS_SS],
         *[(f"gain_ac_{f / 1e9:g}GHz_db", f"G_T from AC (check), {f / 1e9:g} GHz", "dB")
           for f in FREQS_SS],
         *[(f"gain_ac_unreduced_{f / 1e9:g}GHz_db",
            f"G_T from AC, unreduced extraction, {f / 1e9:g} GHz", "dB") for f in FREQS_SS],
         *[(f"gain_chain_{f / 1e9:g}GHz_db", f"G_chain small signal, {f / 1e9:g} GHz", "dB")
           for f in FREQS_SS],
         *[(f"cin_{f / 1e9:g}GHz_ff", f"C_in per side, {f / 1e9:g} GHz (full size)", "fF")
           for f in FREQS_SS],
         *[(f"rin_{f / 1e9:g}GHz_ohm", f"R_in differential, {f / 1e9:g} GHz (full size)", "ohm")
           for f in FREQS_SS],
         ("psat_dbm", "Psat, 4 GHz (full size)", "dBm"),
         ("op1db_dbm", "OP1dB, 4 GHz (full size)", "dBm"),
         ("psat_minus_op1db_db", "Psat - OP1dB, 4 GHz", "dB"),
         ("pae_peak_pct", "peak PAE, 4 GHz", "%"),
         ("ampm_to_op1db_deg", "AM-PM up to OP1dB, 4 GHz", "deg"),
         *[(f"soa_{q}_{k}", f"peak {q.upper()} (abs) {k}mos, 4 GHz sweep", "V")
           for k in ("n", "p") for q in ("vgs", "vgd", "vds")]]


def side_by_side(sch: dict[str, dict], ext: dict[str, dict] | None) -> list[dict]:
    """One record per (corner, figure): schematic, extracted and delta = extracted −
    schematic (None where a view is missing)."""
    rows = []
    for c, fs in sch.items():
        fe = (ext or {}).get(c, {})
        for key, label, unit in TABLE:
            s, e = fs.get(key), fe.get(key)
            if s is None and e is None:
                continue
            rows.append({"corner": c, "figure": key, "label": label, "unit": unit,
                         "schematic": s, "extracted": e,
                         "delta": None if s is None or e is None else e - s})
    return rows


def write_table(rows: list[dict], out: Path, title: str) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    csv_path, md_path = out / "postlayout_table.csv", out / "postlayout_table.md"
    with csv_path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "figure", "unit", "schematic", "extracted", "delta"])
        for r in rows:
            w.writerow([r["corner"], r["figure"], r["unit"],
                        *("" if r[k] is None else f"{r[k]:.6g}"
                          for k in ("schematic", "extracted", "delta"))])
    fmt = lambda v: "-" if v is None else f"{v:.3f}"  # noqa: E731
    lines = [f"# {title}", "", "delta = extracted - schematic.", "",
             "| corner | figure | unit | schematic | extracted | delta |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {r['corner']} | {r['label']} | {r['unit']} | {fmt(r['schematic'])} | "
              f"{fmt(r['extracted'])} | {fmt(r['delta'])} |" for r in rows]
    md_path.write_text("\n".join(lines) + "\n")
    return csv_path, md_path


def results(ext: dict[str, dict], setup: Setup) -> list[dict]:
    """The spec rows' entries from the extracted view's figures."""
    from ..spec.results import result
    out = []
    for c, fs in ext.items():
        norm = f"{setup.size} size" + (f", powers x{setup.ratio:g} to full size"
                                       if setup.ratio != 1 else "")
        for key, row in ROWS.items():
            if key not in fs:
                continue
            if key == "gain_chain_min_db":
                f = min(FREQS_SS, key=lambda f: fs[f"gain_chain_{f / 1e9:g}GHz_db"])
                where = f"f={f / 1e9:g} GHz"
            elif key.startswith("soa_"):
                where = f"{fs[key + '_where']}, 4 GHz sweep to {fs['pin_top_dbm']:.1f} dBm"
            else:
                where = "f=4 GHz"
            out.append(result(row, c, fs[key], f"extracted, {where}, {norm}"))
    return out


def _rel(path: Path) -> str:
    """A path as the report shows it: relative to the repository where it lies inside."""
    p = Path(path).resolve()
    return str(p.relative_to(BUILD.parent)) if p.is_relative_to(BUILD.parent) else str(p)


def run(size: str, corners: Sequence[str], pex: Path | None, out: Path,
        pin: Sequence[float] = PIN_SHORT, schematic_only: bool = False,
        root: Path | None = None, unreduced: Path | None = None) -> dict:
    """Both views of one size; writes the table, the figures and the result file."""
    from ..spec.results import write_results
    setup = Setup.for_size(size)
    t0 = time.time()
    base = Path(root) if root else OUT / size
    text = None if schematic_only else Path(pex).read_text()
    if text is not None:
        check_view(text, "extracted")  # before the schematic's runs
    sch = measure(schematic_text(size), "schematic", setup, corners, pin,
                  root=base / "schematic" / "sim")
    t_sch = time.time() - t0
    ext = None
    if text is not None:
        ext = measure(text, "extracted", setup, corners, pin,
                      vg_ref={c: sch[c]["vg_v"] for c in corners}, root=base / "extracted" / "sim")
    t_ext = time.time() - t0 - t_sch
    if ext is not None and unreduced is not None:
        # the extraction before kpex's TICER reduction, by AC at the extracted view's bias
        full = Path(unreduced).read_text()
        for c in corners:
            ac = ac_gain_t(full, "extracted", setup, c, ext[c]["vg_v"],
                           root=base / "unreduced" / "ac")
            for f, g_ac in ac.items():
                ext[c][f"gain_ac_unreduced_{f / 1e9:g}GHz_db"] = g_ac
    rows = side_by_side(sch, ext)
    title = (f"Output stage, schematic vs extracted, {size} size (x{setup.ratio:g} normalised), "
             f"{', '.join(corners)}")
    write_table(rows, out, title)
    data = {"size": size, "ratio": setup.ratio, "corners": list(corners),
            "pex": None if pex is None else _rel(pex), "pin_dbm_full_size": list(pin),
            "pin_ss_dbm_full_size": PIN_SS, "seconds": {"schematic": t_sch, "extracted": t_ext},
            "normalisation": "source k*Rs, load k*Zopt, Iq/k, gate shunt k*R; powers +10log10(k) "
                             "dB", "schematic": sch, "extracted": ext}
    lp.write_json(out / "postlayout_figures.json", data)
    if ext is not None:
        write_results(out / "results_postlayout.json", f"{BENCH}:{size}", results(ext, setup))
    return data


# --- the reduction after TICER, held on every figure ---------------------------------------

# signoff/reduce.py (capacitors below 10 aF merged per net pair) against
# TICER's netlist, figure by figure at the same bench points: dB figures within 0.05 dB,
# phases within 0.1 deg (a 0.05 dB amplitude error is a 0.33 deg one in phase), every other
# figure within 0.2 % of its value, voltages within 1 mV where that is more (the compensation
# pmos's peak VDS is a numerical zero, ~0.1 mV: its source and drain are one net; 1 mV is
# below 0.2 % of every other peak voltage, 1.2-1.5 V)
REDUCTION_DB, REDUCTION_DEG, REDUCTION_REL, REDUCTION_V = 0.05, 0.1, 2e-3, 1e-3


def reduction_limit(key: str, value: float) -> float:
    """How far a figure may move by the reduction (see REDUCTION_DB)."""
    if key.endswith(("_db", "_dbm")):
        return REDUCTION_DB
    if key.endswith("_deg"):
        return REDUCTION_DEG
    if key.startswith("soa_") or key.endswith("_v"):
        return max(REDUCTION_REL * abs(value), REDUCTION_V)
    return REDUCTION_REL * abs(value)


def compare_reduction(reduced: dict[str, dict], ticer: dict[str, dict]) -> list[dict]:
    """Every numeric figure of both views per corner: reduced, TICER, delta, limit, ok."""
    rows = []
    for c, fr in reduced.items():
        ft = ticer[c]
        for key in sorted(k for k, v in fr.items() if isinstance(v, (int, float))
                          and not isinstance(v, bool) and k != "ratio"):
            if key not in ft:
                raise KeyError(f"figure {key} at {c} missing from the TICER view")
            d = fr[key] - ft[key]
            lim = reduction_limit(key, ft[key])
            if not (math.isfinite(d) and math.isfinite(lim)):
                raise ValueError(f"figure {key} at {c} is not finite: {fr[key]}, {ft[key]}")
            rows.append({"corner": c, "figure": key, "reduced": fr[key], "ticer": ft[key],
                         "delta": d, "limit": lim, "ok": abs(d) <= lim})
    if not rows:
        raise ValueError("no figure to compare")
    return rows


def reduction_check(size: str, corners: Sequence[str], pex: Path, ticer: Path, out: Path,
                    pin: Sequence[float] = PIN_SHORT, root: Path | None = None) -> dict:
    """The bench on the reduced extraction and on TICER's netlist (the reduced view's runs
    are the main bench's, reused from its run folder), every figure compared; writes
    reduction.json and reduction_table.md in `out`."""
    red_text, tic_text = Path(pex).read_text(), Path(ticer).read_text()
    for text in (red_text, tic_text):
        check_view(text, "extracted")  # both, before any simulation
    setup = Setup.for_size(size)
    base = Path(root) if root else OUT / size
    t0 = time.time()
    red = measure(red_text, "extracted", setup, corners, pin,
                  root=base / "extracted" / "sim")
    # where `postlayout --pex <ticer> --root <base>/ticer` puts its extracted runs: a TICER
    # bench run on its own (other cores, while the main bench runs) is reused here
    tic = measure(tic_text, "extracted", setup, corners, pin,
                  root=base / "ticer" / "extracted" / "sim")
    rows = compare_reduction(red, tic)
    worst = max(rows, key=lambda r: abs(r["delta"]) / r["limit"] if r["limit"] else
                (math.inf if r["delta"] else 0.0))
    data = {"size": size, "corners": list(corners), "pex": _rel(pex), "ticer": _rel(ticer),
            "limits": {"db": REDUCTION_DB, "deg": REDUCTION_DEG, "rel": REDUCTION_REL,
                       "v": REDUCTION_V},
            "seconds": time.time() - t0, "ok": all(r["ok"] for r in rows),
            "worst": worst, "rows": rows}
    out.mkdir(parents=True, exist_ok=True)
    lp.write_json(out / "reduction.json", data)
    fmt = lambda v: f"{v:.6g}"  # noqa: E731
    lines = [f"# The reduction after TICER, {size} size, {', '.join(corners)}", "",
             f"Reduced netlist (`{_rel(pex)}`) against TICER's (`{_rel(ticer)}`), the same "
             "bench points; delta = reduced - TICER; limit: 0.05 dB on dB figures, 0.1 deg "
             "on phases, 0.2 % of the value otherwise (voltages: or 1 mV, whichever is more).",
             "",
             f"Verdict: {'PASS' if data['ok'] else 'FAIL'}; largest delta against its limit: "
             f"{worst['figure']} at {worst['corner']}, {fmt(worst['delta'])} "
             f"(limit {fmt(worst['limit'])}).", "",
             "| corner | figure | reduced | TICER | delta | limit | ok |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {r['corner']} | {r['figure']} | {fmt(r['reduced'])} | {fmt(r['ticer'])} | "
              f"{fmt(r['delta'])} | {fmt(r['limit'])} | {'yes' if r['ok'] else 'NO'} |"
              for r in rows]
    (out / "reduction_table.md").write_text("\n".join(lines) + "\n")
    return data


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="output stage: schematic vs extracted netlist")
    ap.add_argument("--size", choices=("ci", "full"), required=True)
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--pex", type=Path, default=None,
                    help="wrapped extracted netlist (default: the signoff flow's for --size)")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--long", action="store_true",
                    help=f"the power sweep every 1.5 dB ({len(PIN_LONG)} points) instead of 3 dB")
    ap.add_argument("--root", type=Path, default=None,
                    help="run folders (default build/postlayout/<size>)")
    ap.add_argument("--reduction-check", action="store_true",
                    help="instead of the bench: the reduced extraction against TICER's netlist "
                         "(<pex>_ticer.sp), every figure; exit 1 past a limit")
    ap.add_argument("--schematic-only", action="store_true",
                    help="no extracted view (no result file: the rows are post-layout figures)")
    a = ap.parse_args(argv)
    corners = tuple(c.strip() for c in a.corners.split(",") if c.strip())
    pex = None if a.schematic_only else (a.pex or pex_path(a.size))
    if pex is not None and not pex.is_file():
        print(f"postlayout: error: no extracted netlist at {pex} (run the signoff flow, give "
              "--pex, or --schematic-only)", file=sys.stderr)
        return 2
    if a.reduction_check:
        ticer = pex.with_name(pex.stem + "_ticer.sp")
        if not ticer.is_file():
            print(f"postlayout: error: no TICER netlist at {ticer}", file=sys.stderr)
            return 2
        try:
            data = reduction_check(a.size, corners, pex, ticer, a.out,
                                   PIN_LONG if a.long else PIN_SHORT, root=a.root)
        except (NetlistError, KeyError, ValueError) as e:
            print(f"postlayout: error: reduction check: {e}", file=sys.stderr)
            return 2
        print((a.out / "reduction_table.md").read_text())
        return 0 if data["ok"] else 1
    # the signoff flow's unreduced extraction beside the reduced one, when there is one
    unreduced = None if pex is None else pex.with_name(pex.stem + "_unreduced.sp")
    try:
        data = run(a.size, corners, pex, a.out, PIN_LONG if a.long else PIN_SHORT,
                   a.schematic_only, root=a.root, unreduced=unreduced if unreduced and
                   unreduced.is_file() else None)
    except NetlistError as e:
        print(f"postlayout: error: {pex}: {e}", file=sys.stderr)
        return 2
    print((a.out / "postlayout_table.md").read_text())
    s = data["seconds"]
    print(f"schematic {s['schematic']:.0f} s, extracted {s['extracted']:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
