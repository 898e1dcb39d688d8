"""Small-signal S-parameter and stability bench for any block or the whole chain.

Method (AC, one deck per corner): every RF port k of the device gets a Thevenin source of
open-circuit amplitude 2 V behind its reference resistance Z0k, so the incident power wave
is a_k = 1/sqrt(Z0k).  One `ac` sweep per excited port (the others' sources set to 0 with
`alter`) gives the port voltages V_j, and with real reference impedances

    S_jk = V_j * sqrt(Z0k / Z0j)    (j != k),      S_kk = V_k - 1.

Each sweep writes its own raw file (sp_pK.raw).  ngspice 45's `sp` analysis gives the same
numbers (checked in tests/test_sparams.py); the AC form is kept because it shows the
bench's sources and takes the bias tees without special port elements.

DC bias: `bias` maps a node to a voltage.  A node that is also an RF port is fed through an
ideal bias tee (1 H choke from the source, 1 F block towards the port source), so the
reference plane stays at the device pin; any other node gets an ideal source to ground
(AC ground).  Ideal elements live only in this bench, never in the device.

Mixed mode: a differential 4-port (inp, inn, outp, outn) becomes [d1, d2, c1, c2] with
skrf's se2gmm (100 Ohm differential, 25 Ohm common-mode reference for 50 Ohm ports).

Stability (see docs/stability.md): Rollett K and |Delta|, Edwards-Sinsky mu and mu' of a
2-port; for a differential block on Sdd (differential mode) and Scc (common mode), with the
cross-mode terms Sdc/Scd reported beside them.
"""
from __future__ import annotations

import csv
import json
import re
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np
import skrf as rf

from ..sim.ngspice import BUILD, Job, Result, SimError, run, run_many
from ..spec.results import result, write_results

Z0 = 50.0
STAB_BAND = (0.1e9, 20e9)   # where the block must be stable
GAIN_BAND = (2e9, 6e9)      # where gain and match are specified
# log grid over the stability band plus the spec's 0.5 GHz grid over the gain band
DEFAULT_SWEEP = (("dec", 50, STAB_BAND[0], STAB_BAND[1]), ("lin", 9, GAIN_BAND[0], GAIN_BAND[1]))
GROUND_NAMES = ("0", "gnd", "vss")

_BIAS_L = "1"   # H: bias-tee choke, open above a few Hz
_BIAS_C = "1"   # F: bias-tee block, short above a few Hz


# --- deck ------------------------------------------------------------------------------

def _subckt_pins(text: str, name: str) -> list[str]:
    """Pin list of `.subckt name ...` in `text` (continuation lines followed, params dropped)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            words = tok[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                words += nxt[1:].split()
            return [w for w in words if "=" not in w and w.lower() != "params:"]
    raise ValueError(f"no '.subckt {name}' in the given netlist text")


def sparam_job(netlist: str, subckt: str, ports: Sequence[str], bias: Mapping[str, float] | None = None,
               pins: Sequence[str] | None = None, z0: float | Sequence[float] = Z0,
               sweep: tuple = DEFAULT_SWEEP, ground: Sequence[str] = GROUND_NAMES,
               corner: str = "tt", temp: float | None = None, hv: bool = False,
               name: str | None = None) -> Job:
    """The ngspice Job that measures the N-port S-matrix of `subckt`.

    netlist: SPICE text holding `.subckt <subckt> ...` (and whatever it instantiates).
    ports:   the pins that are RF ports, in port order (port 1 first).
    bias:    node -> DC voltage.  Port pins are fed through a bias tee; other nodes directly.
    pins:    the subcircuit's pin order (read from the .subckt line when None).  Each pin is
             wired to a bench node of the same name; pins named in `ground` go to node 0.
    sweep:   ('dec', points_per_decade, fstart, fstop) or ('lin', points, fstart, fstop), or a
             tuple of such sweeps (merged on one frequency axis).
    """
    bias = dict(bias or {})
    pins = list(pins) if pins is not None else _subckt_pins(netlist, subckt)
    ports = list(ports)
    z0s = np.broadcast_to(np.asarray(z0, float), (len(ports),))
    if np.any(z0s <= 0):
        raise ValueError("reference impedances must be positive and real")
    if len(set(ports)) != len(ports) or not set(ports) <= set(pins):
        raise ValueError(f"ports {ports} must be distinct pins of {subckt} ({pins})")
    gnd = {g.lower() for g in ground}
    unknown = [n for n in bias if n not in pins or n.lower() in gnd]
    if unknown:
        raise ValueError(f"bias nodes {unknown} are not (non-ground) pins of {subckt}")
    loose = [p for p in pins if p not in ports and p not in bias and p.lower() not in gnd]
    if loose:
        raise ValueError(f"pins {loose} of {subckt} are neither RF ports, biased nor ground")
    sweeps = _sweeps(sweep)

    def node(p):
        return "0" if p.lower() in gnd else p

    body = [f"* S-parameter bench of {subckt}: ports {', '.join(ports)}", netlist.strip(), ""]
    body.append(f"Xdut {' '.join(node(p) for p in pins)} {subckt}")
    for k, (p, z) in enumerate(zip(ports, z0s), 1):
        # Thevenin port: 2 V open-circuit behind Z0 -> a_k = 1/sqrt(Z0)
        # (a biased port is probed at the tee's RF side, sp_tK, one 1 F block from the pin)
        term = f"sp_t{k}" if p in bias else p
        body.append(f"Vsp{k} sp_s{k} 0 dc 0 ac {2 if k == 1 else 0}")
        body.append(f"Rsp{k} sp_s{k} {term} {z:.9g}")
        if p in bias:
            body.append(f"Csp{k} {term} {p} {_BIAS_C}")
            body.append(f"Lsp{k} sp_b{k} {p} {_BIAS_L}")
            body.append(f"Vbsp{k} sp_b{k} 0 dc {bias[p]:.9g}")
    for i, (n, v) in enumerate(sorted((n, v) for n, v in bias.items() if n not in ports)):
        body.append(f"Vbias{i} {n} 0 dc {v:.9g}")
    probes = " ".join(f"v(sp_t{k})" if p in bias else f"v({p})" for k, p in enumerate(ports, 1))
    ctl = [".control", "set noaskquit", "op", "write sp_op.raw all"]
    for k in range(1, len(ports) + 1):
        if k > 1:
            ctl.append(f"alter vsp{k - 1} acmag=0")
            ctl.append(f"alter vsp{k} acmag=2")
        for i, (kind, npts, f1, f2) in enumerate(sweeps):
            ctl.append(f"ac {kind} {int(npts)} {f1:.9g} {f2:.9g}")
            ctl.append(f"write sp_p{k}_{i}.raw {probes}")
    ctl += [".endc"]
    body += ctl
    return Job(name or f"sp_{subckt}_{corner}", "\n".join(body), corner=corner, temp=temp, hv=hv)


def _sweeps(sweep) -> list[tuple]:
    sweeps = [sweep] if isinstance(sweep[0], str) else list(sweep)
    for sw in sweeps:
        kind, npts, f1, f2 = sw
        if kind not in ("dec", "lin") or int(npts) < 1 or not (0 < f1 < f2):
            raise ValueError(f"bad sweep {sw}: use ('dec'|'lin', points, fstart, fstop)")
    return sweeps


def network_from_result(res: Result, ports: Sequence[str], bias: Mapping[str, float] | None = None,
                        z0: float | Sequence[float] = Z0, sweep: tuple = DEFAULT_SWEEP,
                        name: str = "") -> rf.Network:
    """The single-ended N-port skrf.Network from a finished sparam_job (same ports, bias, z0,
    sweep).  Points of several sweeps are merged, sorted, and duplicates dropped."""
    bias = dict(bias or {})
    n = len(ports)
    z0s = np.broadcast_to(np.asarray(z0, float), (n,))
    parts = []
    for i in range(len(_sweeps(sweep))):
        freq = None
        s = None
        for k in range(1, n + 1):
            raw = f"sp_p{k}_{i}.raw"
            f = np.real(res.vec("frequency", raw))
            if freq is None:
                freq = f
                s = np.zeros((len(f), n, n), complex)
            elif len(f) != len(freq) or not np.allclose(f, freq):
                raise SimError(f"{res.name}: {raw} has other frequencies", res.folder / "deck.cir")
            for j, p in enumerate(ports):
                v = res.vec(f"v(sp_t{j + 1})" if p in bias else f"v({p})", raw)
                s[:, j, k - 1] = v * np.sqrt(z0s[k - 1] / z0s[j])
            s[:, k - 1, k - 1] -= 1.0
        parts.append((freq, s))
    freq = np.concatenate([p[0] for p in parts])
    s = np.concatenate([p[1] for p in parts])
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]
    keep = np.concatenate([[True], np.diff(freq) > 1e-9 * freq[1:]])
    freq, s = freq[keep], s[keep]
    if not np.all(np.isfinite(s)):
        raise SimError(f"{res.name}: non-finite S-parameters", res.folder / "deck.cir")
    return rf.Network(frequency=rf.Frequency.from_f(freq, unit="hz"), s=s,
                      z0=np.tile(z0s, (len(freq), 1)), name=name or res.name)


def parse_corner(label: str) -> tuple[str, float | None]:
    """'ss@125C' -> ('ss', 125.0); 'tt' -> ('tt', None) (simulator default 27 C)."""
    m = re.fullmatch(r"(\w+?)(?:@(-?\d+(?:\.\d+)?)C)?", label)
    if not m:
        raise ValueError(f"bad corner label '{label}' (use e.g. tt, ss@125C, ff@-40C)")
    return m[1], (float(m[2]) if m[2] is not None else None)


def measure(netlist: str, subckt: str, ports: Sequence[str], bias: Mapping[str, float] | None = None,
            corners: Sequence[str] = ("tt",), root: Path | None = None, reuse: bool = False,
            progress: str | None = None, **kw) -> dict[str, rf.Network]:
    """S-parameters of `subckt` at each corner label ('tt', 'ss@125C', ...; decks run in
    parallel) -> {label: Network}.  Keyword arguments go to sparam_job (pins, z0, sweep,
    ground, hv, name prefix)."""
    root = Path(root) if root is not None else BUILD / "sparams"
    prefix = kw.pop("name", None) or f"sp_{subckt}"
    jobs = []
    for c in corners:
        mos, temp = parse_corner(c)
        tag = c.replace("@", "_").replace("-", "m")
        jobs.append(sparam_job(netlist, subckt, ports, bias, corner=mos, temp=temp,
                               name=f"{prefix}_{tag}", **kw))
    if len(jobs) == 1:
        results = {jobs[0].name: run(jobs[0], root, reuse)}
    else:
        results = run_many(jobs, root, progress=progress, reuse=reuse)
    z0 = kw.get("z0", Z0)
    sweep = kw.get("sweep", DEFAULT_SWEEP)
    return {c: network_from_result(results[j.name], ports, bias, z0, sweep, name=f"{subckt} {c}")
            for c, j in zip(corners, jobs)}


# --- mixed mode ------------------------------------------------------------------------

def mixed_mode(net: rf.Network, order: Sequence[int] = (0, 1, 2, 3)) -> rf.Network:
    """Mixed-mode 4-port [d1, d2, c1, c2] of a single-ended 4-port whose ports are, by index,
    order = (in_p, in_n, out_p, out_n).  Differential reference 2*Z0, common Z0/2."""
    if net.nports != 4:
        raise ValueError("mixed-mode conversion needs a 4-port")
    idx = list(order)
    if sorted(idx) != [0, 1, 2, 3]:
        raise ValueError(f"order {order} must be a permutation of 0..3")
    # skrf pairs ports (0, 1) -> d1/c1 and (2, 3) -> d2/c2, positive leg first
    se = rf.Network(frequency=net.frequency, s=net.s[:, idx][:, :, idx], z0=net.z0[:, idx],
                    name=net.name)
    se.se2gmm(p=2)
    return se


def mode_blocks(mm: rf.Network) -> dict[str, np.ndarray]:
    """The 2x2 blocks of a mixed-mode 4-port: dd, dc (DM response to CM drive), cd, cc."""
    s = mm.s
    return {"dd": s[:, :2, :2], "dc": s[:, :2, 2:], "cd": s[:, 2:, :2], "cc": s[:, 2:, 2:]}


# --- stability -------------------------------------------------------------------------

def stability(s: np.ndarray) -> dict[str, np.ndarray]:
    """Rollett K, |Delta|, B1 and Edwards-Sinsky mu (load side) and mu' (source side)
    of 2-port S-parameters s[f, 2, 2].  Unconditionally stable <=> mu > 1 (or mu' > 1)
    <=> K > 1 and |Delta| < 1."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError("stability needs S-parameters shaped (f, 2, 2)")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    p = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(p > 0, (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * p), np.inf)
        mu = (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + p)
        mu_p = (1 - abs(s22) ** 2) / (abs(s11 - d * np.conj(s22)) + p)
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(d) ** 2
    return {"k": k, "delta": np.abs(d), "b1": b1, "mu": mu, "mu_p": mu_p}


def _db(x):
    return 20 * np.log10(np.maximum(np.abs(x), 1e-30))


def _worst(f, y, band, fn):
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if not np.any(sel):
        raise ValueError(f"no simulated frequency inside {band[0]:g}..{band[1]:g} Hz")
    i = np.flatnonzero(sel)[fn(y[sel])]
    return float(y[i]), float(f[i])


def analyse(net: rf.Network, differential: bool = False, order: Sequence[int] = (0, 1, 2, 3),
            gain_band=GAIN_BAND, stab_band=STAB_BAND) -> dict:
    """Curves (numpy arrays over frequency) and worst-case figures of one block.

    SE 2-port: gain/match from S, stability of S.  Differential 4-port: gain/match from Sdd,
    stability of Sdd (dm) and Scc (cm), and the largest mode conversion |Sdc|, |Scd|."""
    f = net.f
    if differential:
        blocks = mode_blocks(mixed_mode(net, order))
        main = blocks["dd"]
    else:
        if net.nports != 2:
            raise ValueError("a single-ended analysis needs a 2-port")
        blocks = {}
        main = net.s
    curves = {"f": f, "s21_db": _db(main[:, 1, 0]), "s11_db": _db(main[:, 0, 0]),
              "s22_db": _db(main[:, 1, 1]), "s12_db": _db(main[:, 0, 1])}
    for key, val in stability(main).items():
        curves[f"{key}_dm"] = val
    if differential:
        for key, val in stability(blocks["cc"]).items():
            curves[f"{key}_cm"] = val
        curves["scc11_db"] = _db(blocks["cc"][:, 0, 0])
        curves["scc22_db"] = _db(blocks["cc"][:, 1, 1])
        curves["scc21_db"] = _db(blocks["cc"][:, 1, 0])
        curves["sdc_max_db"] = _db(np.max(np.abs(blocks["dc"]), axis=(1, 2)))
        curves["scd_max_db"] = _db(np.max(np.abs(blocks["cd"]), axis=(1, 2)))
    worst = {}
    worst["gain_ss_db"] = _worst(f, curves["s21_db"], gain_band, np.argmin)
    worst["gain_ss_max_db"] = _worst(f, curves["s21_db"], gain_band, np.argmax)
    worst["s11_db"] = _worst(f, curves["s11_db"], gain_band, np.argmax)
    worst["s22_db"] = _worst(f, curves["s22_db"], gain_band, np.argmax)
    worst["reverse_isolation_db"] = _worst(f, curves["s12_db"], gain_band, np.argmax)
    worst["stability_mu_dm"] = _worst(f, curves["mu_dm"], stab_band, np.argmin)
    worst["stability_mup_dm"] = _worst(f, curves["mu_p_dm"], stab_band, np.argmin)
    worst["stability_k_dm"] = _worst(f, curves["k_dm"], stab_band, np.argmin)
    worst["stability_delta_dm"] = _worst(f, curves["delta_dm"], stab_band, np.argmax)
    if differential:
        worst["stability_mu_cm"] = _worst(f, curves["mu_cm"], stab_band, np.argmin)
        worst["stability_k_cm"] = _worst(f, curves["k_cm"], stab_band, np.argmin)
        worst["scc11_db"] = _worst(f, curves["scc11_db"], stab_band, np.argmax)
        worst["scc22_db"] = _worst(f, curves["scc22_db"], stab_band, np.argmax)
        worst["mode_conversion_db"] = _worst(
            f, np.maximum(curves["sdc_max_db"], curves["scd_max_db"]), stab_band, np.argmax)
    return {"curves": curves, "worst": worst, "differential": differential}


SPEC_BENCH = "sparams"  # the bench name spec/spec.json gives these rows
# rows written to the result file: (analysis key, row name in spec/spec.json)
RESULT_ROWS = (("gain_ss_db", "gain_ss"), ("s11_db", "s11"),
               ("stability_mu_dm", "stab_mu_dm"), ("stability_mu_cm", "stab_mu_cm"))


def write_report(block: str, folder: Path, nets: Mapping[str, rf.Network], differential: bool = False,
                 order: Sequence[int] = (0, 1, 2, 3), vdd: float | None = None,
                 spec_rows: bool = True,
                 gain_band=GAIN_BAND, stab_band=STAB_BAND) -> dict:
    """Analyse each corner's network and write into `folder`:
    <block>_sparams.json (worst cases per corner), <block>_sparams_<corner>.csv (curves),
    <block>_sparams.png (|S21|,|S11|,|S22| vs f), <block>_stability.png (K, mu vs f),
    <block>_sparams_results.json (spec rows) and <block>_<corner>.sNp (Touchstone).
    `nets` is keyed by corner label (tt, ss@125C, ...).  With `vdd`, the supply the deck
    applied is reported as row 'vdd' too.  The result file (bench "sparams:<block>", rows of
    spec/spec.json) is for the chain as the spec defines it; pass spec_rows=False for a lone
    block, whose figures then stay in <block>_sparams.json only.  Returns {corner: analysis}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = {c: analyse(n, differential, order, gain_band, stab_band) for c, n in nets.items()}
    summary = {"block": block, "differential": differential, "gain_band_hz": list(gain_band),
               "stability_band_hz": list(stab_band), "corners": {}}
    rows = []
    for c, a in out.items():
        summary["corners"][c] = {k: {"value": v, "f_hz": ff} for k, (v, ff) in a["worst"].items()}
        cur = a["curves"]
        keys = list(cur)
        tag = c.replace("@", "_").replace("-", "m")
        temp = parse_corner(c)[1]
        tstr = f"T={27 if temp is None else temp:g} C"
        with open(folder / f"{block}_sparams_{tag}.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(keys)
            for i in range(len(cur["f"])):
                w.writerow([f"{cur[k][i]:.6g}" for k in keys])
        nets[c].write_touchstone(str(folder / f"{block}_{tag}"))
        for key, row in RESULT_ROWS:
            if key in a["worst"]:
                v, ff = a["worst"][key]
                rows.append(result(row, c, v, f"f={ff / 1e9:.3g} GHz, {tstr}"))
        if vdd is not None:
            rows.append(result("vdd", c, vdd, "supply source of the S-parameter bench"))
    (folder / f"{block}_sparams.json").write_text(json.dumps(summary, indent=1) + "\n")
    if spec_rows:
        write_results(folder / f"{block}_sparams_results.json", f"{SPEC_BENCH}:{block}", rows)
    _plot(block, folder, out, gain_band, stab_band)
    return out


def _plot(block, folder, out, gain_band, stab_band):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    mode = " (differential mode)" if next(iter(out.values()))["differential"] else ""
    fig, axs = plt.subplots(1, 2, figsize=(12, 4.5))
    # one colour per corner; solid S21/S11, dashed S22
    for i, (c, a) in enumerate(out.items()):
        cur = a["curves"]
        fg = cur["f"] / 1e9
        for ax, key, lab in ((axs[0], "s21_db", "|S21|"), (axs[1], "s11_db", "|S11|"),
                             (axs[1], "s22_db", "|S22|")):
            ax.semilogx(fg, cur[key], color=f"C{i}", label=f"{lab} {c}",
                        ls="--" if key == "s22_db" else "-")
    for ax in axs:
        ax.axvspan(gain_band[0] / 1e9, gain_band[1] / 1e9, color="0.9")
        ax.set_xlabel("f [GHz]")
        ax.set_ylabel("dB")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    axs[0].set_title(f"{block}: gain{mode}")
    axs[1].set_title(f"{block}: input/output match{mode}")
    fig.tight_layout()
    fig.savefig(folder / f"{block}_sparams.png", dpi=100)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for i, (c, a) in enumerate(out.items()):
        cur = a["curves"]
        fg = cur["f"] / 1e9
        ax.semilogx(fg, cur["mu_dm"], color=f"C{i}", label=f"mu dm {c}")
        ax.semilogx(fg, np.minimum(cur["k_dm"], 1e3), color=f"C{i}", ls=":", label=f"K dm {c}")
        if "mu_cm" in cur:
            ax.semilogx(fg, cur["mu_cm"], color=f"C{i}", ls="--", label=f"mu cm {c}")
    ax.axhline(1.0, color="k", lw=0.8)
    ax.set_xlim(stab_band[0] / 1e9, stab_band[1] / 1e9)
    ax.set_yscale("log")
    ax.set_xlabel("f [GHz]")
    ax.set_ylabel("K, mu (stable when mu > 1)")
    ax.set_title(f"{block}: stability")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / f"{block}_stability.png", dpi=100)
    plt.close(fig)
