"""Layout sign-off: the kit's DRC and LVS decks and klayout-pex extraction, each a loud gate.

    python -m padriver.flows.signoff {drc,lvs,pex,all} --cell pa_output_stage --size ci|full
    python -m padriver.flows.signoff pex --size full --rewrap   # re-check and re-wrap only
    python -m padriver.flows.signoff pex-venv          # create build/venv-pex (idempotent)
    python -m padriver.flows.signoff report            # reports/signoff/{README.md,signoff.json}

Inputs: build/layout/<size>/<cell>.{gds,cdl}; run folders build/signoff/<size>/<cell>/<step>/,
and one JSON summary per step beside them (<step>.json: verdict, counts, run time, versions).
Exit status: 0 every step passed, 1 a verdict failed (violations, mismatch), 2 a run gave no
verdict (tool or kit missing, a crash).  A crash is never reported as a "fail" or a "pass".

Why the checks are this strict (measured; the kit and tool notes, sections DRC, LVS and
Extraction):
- run_drc.py exits 1 both for violations and for a crash; only a *.lyrdb tells them apart,
  and the verdict is "no item", not a count.  The full deck runs with --no_density (density
  and fill rules belong to a finished tile), then the antenna deck (--antenna_only; the
  default run skips it); --disable_extra_rules is never used.  Each report must be for the
  top cell asked for and list its deck's every rule category (DRC_RULES): an empty or cut
  report would otherwise read as clean.
- run_lvs.py exits 0 on a mismatch and 1 on a crash whose summary may still say PASS: a match
  needs exit 0, "Congratulations! Netlists match." in the log, the .lvsdb, the layout's pins
  (the ports of the LVS-extracted netlist) equal to the schematic subcircuit's ports, and
  the subcircuit's port order equal to the generator's (the kit pairs pins by name only).
- kpex needs Python 3.12 (its own venv), orders ports by layout, may report "Netlists don't
  match" from its internal LVS (which does not merge fingers) and still exit 0; so its output
  is checked here: devices against the schematic, R and C present.  What the wrapped netlist
  needed to simulate right (pin shapes, node names, TICER reduction, pre_layout=0 on every
  MOS) is in docs/signoff.md.

cmim in extraction: black box (`--blackbox true`).  Each cmim stays a `cap_cmim` instance with
its drawn w/l, so the kit model gives its value with the corners (cap_typ/bcs/wcs),
temperature and mismatch the benches select, and its 55 mOhm plate resistance; kpex still
extracts the wiring to the plates and the plates' coupling to other nets and the substrate,
leaving only the plate-to-plate capacitance to the model.  White box would replace the
device by kpex's nominal parallel-plate C (measured on a 10x10 um cmim: 152.5 fF in nine
pieces vs. the model's 151.6 fF at typ), right at typ but blind to every corner.
"""
from __future__ import annotations

import argparse
import dataclasses
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sim.ngspice import BUILD, REPO, pdk_root, usable_cores
from ..gen.cdl import MOS_MODELS
from ..sim.spice_text import KIT_SUBCKT_MODELS, _element, _is_number, _params, si, statements, subckt_body  # noqa: F401
from ..signoff import kpex_fast, reduce

KIT = "ihp-sg13g2"
# klayout-pex, pinned: its output format and CLI flags are parsed here, and the speed
# patches (signoff/kpex_fast.py) are written against its sources
KPEX_VERSION = kpex_fast.KPEX_VERSION
# kpex's own TICER reduction (`--reduce ticer`): nodes whose time constant is at most this are
# eliminated exactly in R and by their C's redistribution.  0.1 ps is 1/400 of the period at
# 24 GHz (the fourth harmonic of 6 GHz).  Measured on the ci-size stage: 3152 nodes -> 635
# with the total C kept; a 40-period 6 GHz transient took 48 s reduced against over 3 minutes
# unreduced (ngspice's default solver; KLU was slower on the reduced netlist and failed with
# "Timestep too small" on the unreduced one, by its sub-milliohm via-array resistors).
# tests/test_postlayout.py holds the reduced netlist's AC gain against the unreduced one's.
REDUCE_TAU = "0.1p"
PEX_VENV = BUILD / "venv-pex"
# klayout-pex needs Python >= 3.12; the project venv is 3.11
PEX_PYTHON_CANDIDATES = ("/root/.pyenv/versions/3.12.1/bin/python", "python3.12")
CONGRATS = "Congratulations! Netlists match."
NO_MATCH = "ERROR : Netlists don't match"
# The kit's MOS subcircuits take pre_layout (default 1): with 1 the model carries an allowance
# for the layout's gate overlap and fringe (lov, dlq, and an outer fringe cfrw divided by ng),
# which an extraction adds itself.  kpex writes one device per finger (ng=1), and with
# pre_layout=1 sixteen 2 um fingers had 30 % more Cgg than the schematic's w=32u ng=16 device
# (51.4 vs 39.5 fF, tt, 6 GHz); with pre_layout=0 they have 39.1 fF, the schematic's, and the
# extraction's wiring C comes on top.  So every extracted MOS gets pre_layout=0
# (tests/test_signoff.py holds the three figures against the kit's models).
POST_LAYOUT_MOS = "pre_layout=0"
# names kpex gives the substrate when the layout has no tie for it
SUBSTRATE_NAMES = {"sub!", "vsubs"}


# --- errors: no verdict ----------------------------------------------------------------

class SignoffError(RuntimeError):
    """A run that gave no verdict: a tool or the kit missing, a crash, an unreadable report.
    Never a design failure; those are verdicts in the result objects."""


class DrcError(SignoffError):
    pass


class LvsError(SignoffError):
    pass


class PexError(SignoffError):
    pass


class StrippedExtraction(PexError):
    """An "extracted" netlist without its parasitics (no or far too few R/C elements)."""


# --- tools and kit -----------------------------------------------------------------------

def kit_klayout_dir() -> Path:
    return pdk_root() / KIT / "libs.tech" / "klayout"


def drc_deck() -> Path:
    p = kit_klayout_dir() / "tech" / "drc" / "run_drc.py"
    if not p.is_file():
        raise DrcError(f"kit DRC runner not found: {p} (check PDK_ROOT={pdk_root()})")
    return p


def lvs_deck() -> Path:
    p = kit_klayout_dir() / "tech" / "lvs" / "run_lvs.py"
    if not p.is_file():
        raise LvsError(f"kit LVS runner not found: {p} (check PDK_ROOT={pdk_root()})")
    return p


def python_exe(err=SignoffError) -> str:
    """The Python that has the klayout module (the kit's runners import klayout.db)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise err("PYTHON_EXE is not set (it names the Python with the klayout module, "
                  "e.g. /opt/eda/bin/python3)")
    path = shutil.which(exe)
    if path is None:
        raise err(f"PYTHON_EXE={exe} is not an executable")
    return path


def _tool_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT  # the machine default may name another kit
    env["KLAYOUT_PATH"] = str(kit_klayout_dir())
    return env


def _klayout_check(err) -> str:
    """The kit runners shell out to `klayout -b`: fail here, clearly, if it is missing."""
    exe = shutil.which("klayout")
    if exe is None:
        raise err("klayout executable not found on PATH (the kit's runners call `klayout -b`)")
    return exe


def _version(cmd: list[str]) -> str:
    try:
        out = subprocess.run(cmd, capture_output=True, text=True)
        return (out.stdout + out.stderr).strip().splitlines()[-1].strip()
    except (OSError, subprocess.SubprocessError, IndexError):
        return "unknown"


def _sha(*paths: Path) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(p.read_bytes())
    return h.hexdigest()[:12]


def _inputs(gds: Path, top: str, err, cdl: Path | None = None) -> None:
    if not Path(gds).is_file():
        raise err(f"layout not found: {gds}")
    if cdl is not None and not Path(cdl).is_file():
        raise err(f"schematic netlist not found: {cdl}")
    if not re.fullmatch(r"[A-Za-z_][\w$]*", top):
        raise err(f"not a cell name: {top!r}")


def _clean(run_dir: Path, patterns: list[str]) -> None:
    """Remove a previous run's reports so a crash cannot leave an old verdict behind."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in patterns:
        for p in run_dir.glob(pat):
            if p.is_dir():
                shutil.rmtree(p)
            else:
                p.unlink()


def _run(cmd: list[str], cwd: Path, log: Path, err) -> tuple[int, str, float]:
    """Run a tool to its end: no wall-clock limit decides a result (a hung tool is stopped by
    CI's own limit, never reported as a verdict)."""
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=cwd, env=_tool_env(), capture_output=True, text=True)
    except OSError as e:
        raise err(f"cannot run {cmd[0]}: {e}") from None
    out = proc.stdout + proc.stderr
    log.write_text(out)
    return proc.returncode, out, time.monotonic() - t0


def _error_lines(text: str, n: int = 3) -> str:
    bad = [ln.strip() for ln in text.splitlines()
           if re.search(r"\b(ERROR|Error|error|Traceback|Exception)\b", ln)]
    bad = bad or [ln.strip() for ln in text.splitlines() if ln.strip()][-n:]
    return " | ".join(bad[:n])


# --- DRC ---------------------------------------------------------------------------------

# The kit's DRC in two runs of run_drc.py, each with its own report (build/.../drc/<mode>/):
# "main" with --no_density (the main deck and sg13g2_maximal, merged by the runner), and
# "antenna" with --antenna_only (rule_decks/antenna.drc).  Measured on the tiny test cell and
# both sizes of the output stage (KLayout 0.30.8, this kit, Dec 2026): one run with
# --antenna reported the same 893 categories and items but took 30 s against 22 + 4 s for the
# two runs (ci size, 3 cores), and a second run keeps each deck's report and count apart.
DRC_MODES = {"main": ("--no_density",), "antenna": ("--antenna_only",)}
# Rule categories each mode's report holds: counted with parse_lyrdb on those runs (the same
# on every layout: a category is listed whether or not it has items).  antenna: Ant.a, Ant.c,
# Ant.b/Ant.e per metal (7 layers), Ant.d/Ant.f per via (6), Ant.g, Ant.h, Ant.i.  Any other
# count means the run did not check the whole deck (the runner's merge skips a deck that
# crashed) or the deck changed (measure again): no verdict either way.
DRC_RULES = {"main": 862, "antenna": 31}


@dataclasses.dataclass
class DrcResult:
    clean: bool
    violations: dict[str, int]  # rule -> number of items (only rules with items)
    rules_checked: int          # all modes together
    examples: dict[str, str]    # rule -> first reported spot (cell: shape)
    lyrdb: Path                 # the main report
    exit_code: int              # the highest of the runs' exit codes
    run_time: float
    versions: dict[str, str]
    rules: dict[str, int] = dataclasses.field(default_factory=dict)     # mode -> categories
    lyrdbs: dict[str, Path] = dataclasses.field(default_factory=dict)   # mode -> report

    @property
    def items(self) -> int:
        return sum(self.violations.values())

    def line(self) -> str:
        per_mode = " + ".join(f"{m} {n}" for m, n in self.rules.items())
        if self.clean:
            return (f"DRC: CLEAN ({per_mode} rules, 0 items, {self.run_time:.1f} s)")
        worst = ", ".join(f"{r} x{n}" for r, n in sorted(self.violations.items()))
        return (f"DRC: FAIL {self.items} items in {len(self.violations)} rules ({per_mode} "
                f"rules checked): {worst}")

    def summary(self) -> dict:
        d = dataclasses.asdict(self)
        d.update(step="drc", verdict="clean" if self.clean else "fail", items=self.items,
                 lyrdb=str(self.lyrdb), lyrdbs={m: str(p) for m, p in self.lyrdbs.items()})
        return d


def parse_lyrdb(path: Path) -> tuple[int, dict[str, int], dict[str, str], str]:
    """(categories, {rule: items}, {rule: first spot}, top cell) from a KLayout report
    database, read with an XML parser.  Items name their category as 'RULE' (quoted);
    categories are counted by distinct name."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise DrcError(f"unreadable DRC report {path}: {e}") from None

    def names(cats, prefix=""):  # categories may nest: their item paths are parent.child
        out = []
        for c in cats.findall("category"):
            n = prefix + (c.findtext("name") or "").strip().strip("'")
            out.append(n)
            sub = c.find("categories")
            if sub is not None:
                out += names(sub, n + ".")
        return out

    cats = root.find("categories")
    rules = names(cats) if cats is not None else []
    counts: dict[str, int] = {}
    examples: dict[str, str] = {}
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
        if cat not in examples:
            vals = [v.text or "" for v in it.iter("value")]
            examples[cat] = f"{(it.findtext('cell') or '').strip()}: {vals[0] if vals else ''}"
    return len(set(rules)), counts, examples, (root.findtext("top-cell") or "").strip()


def _drc_mode(mode: str, py: str, deck: Path, gds: Path, top: str, run_dir: Path):
    """One run of the kit's runner: (exit code, categories, items, examples, report, time)."""
    _clean(run_dir, ["*.lyrdb", "*.log", "*.out"])
    cmd = [py, str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           *DRC_MODES[mode]]
    rc, out, dt = _run(cmd, run_dir, run_dir / "run_drc.out", DrcError)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"DRC ({mode}) crashed (exit {rc}, no report in {run_dir}): "
                       f"{_error_lines(out)}")
    if len(reports) > 1:  # the runner merges its partial reports into one; it did not
        raise DrcError(f"DRC ({mode}) left {len(reports)} reports, not one merged report: "
                       f"{', '.join(r.name for r in reports)}")
    if rc not in (0, 1):
        raise DrcError(f"DRC ({mode}) runner exited {rc}: {_error_lines(out)}")
    rep = reports[0]
    n, counts, examples, cell = parse_lyrdb(rep)
    if cell != top:
        raise DrcError(f"DRC report {rep.name} ({mode}) is for "
                       + (f"cell {cell!r}" if cell else "no top cell") + f", not {top!r}")
    if n != DRC_RULES[mode]:
        raise DrcError(f"DRC report {rep.name} ({mode}) lists {n} rule categories, the deck "
                       f"has {DRC_RULES[mode]}: "
                       + ("not the whole deck was checked" if n < DRC_RULES[mode] else
                          "the deck changed (count its categories again: signoff.DRC_RULES)"))
    if rc == 1 and not counts:
        # exit 1 is the runner's "violations" status; with no item it failed some other way
        raise DrcError(f"DRC ({mode}) exited 1 but its report has no item: {_error_lines(out)}")
    return rc, n, counts, examples, rep, dt


def drc(gds, top: str, run_dir) -> DrcResult:
    """The kit's DRC on `top` of `gds`: the full deck without density (--no_density), then
    the antenna deck (--antenna_only), each in its own folder under `run_dir`.  Clean means
    both reports, each for `top` with its deck's every category (DRC_RULES), have no item."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    _inputs(gds, top, DrcError)
    deck = drc_deck()
    py = python_exe(DrcError)
    _klayout_check(DrcError)
    _clean(run_dir, ["*.lyrdb", "*.log", "*.out"])  # an earlier single-run layout's reports
    codes, rules, counts, examples, reports, dt = {}, {}, {}, {}, {}, 0.0
    for mode in DRC_MODES:
        rc, n, c, ex, rep, t = _drc_mode(mode, py, deck, gds, top, run_dir / mode)
        codes[mode], rules[mode], reports[mode] = rc, n, rep
        dt += t
        for k, v in c.items():
            counts[k] = counts.get(k, 0) + v
        for k, v in ex.items():
            examples.setdefault(k, v)
    decks = [deck] + [p for p in (deck.parent / "ihp-sg13g2.drc",
                                  deck.parent / "rule_decks" / "antenna.drc") if p.is_file()]
    versions = {"klayout": _version(["klayout", "-b", "-v"]), "drc_deck_sha": _sha(*decks)}
    return DrcResult(clean=not counts, violations=counts, rules_checked=sum(rules.values()),
                     examples=examples, lyrdb=reports["main"], exit_code=max(codes.values()),
                     run_time=round(dt, 2), versions=versions, rules=rules, lyrdbs=reports)


# --- netlist text helpers ----------------------------------------------------------------

def subckt_ports(text: str, name: str | None = None) -> list[str]:
    """Ports of subcircuit `name` (the first one when None), in order; CDL parameters
    (name=value) after them are not ports."""
    for ln in statements(text):
        tok = ln.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and (name is None or
                                                            tok[1].lower() == name.lower()):
            return [t for t in tok[2:] if "=" not in t]
    raise KeyError(f"no .SUBCKT {name or ''} in the netlist".replace("  ", " "))


def _all_subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """{name: (ports, element lines)} of every subcircuit (not nested)."""
    out, cur = {}, None
    for ln in statements(text):
        tok = ln.split()
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1:
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif key == ".ends":
            cur = None
        elif cur is not None and not key.startswith("."):
            out[cur][1].append(ln)
    return out


def _cdl_param(params: dict[str, str], key: str, default: float) -> float:
    return si(params[key]) if key in params else default


def _net_of(node: str) -> str:
    """The net of a kpex node: `vss.$12.Metal1`, `\\$7.P2.nSD` -> vss, $7."""
    return node.replace("\\", "").split(".", 1)[0]


def device_totals(text: str, name: str | None = None,
                  inert: bool = True) -> dict[str, dict[str, float]]:
    """Per kit model: count, total MOS width w*m (um; fingers add up), total cmim area
    w*l*m (um^2), of one subcircuit's devices.  inert=False leaves out MOS devices whose
    terminals are all on one net (tied dummies: the kit's LVS does not extract them, so the
    LVS netlist comments them out, while the extraction keeps them)."""
    _, _, body = subckt_body(text, name)
    out: dict[str, dict[str, float]] = {}
    for ln in body:
        kind, nodes, model, p, _ = _element(ln)
        if kind != "dev" or model is None:
            continue
        if not inert and model.lower() in MOS_MODELS and len({_net_of(n) for n in nodes}) == 1:
            continue
        model = model.lower()
        d = out.setdefault(model, {"count": 0, "w_um": 0.0, "area_um2": 0.0})
        m = _cdl_param(p, "m", 1.0)
        d["count"] += 1
        if "w" in p:
            d["w_um"] += _cdl_param(p, "w", 0.0) * m * 1e6
            if "l" in p:
                d["area_um2"] += _cdl_param(p, "w", 0.0) * _cdl_param(p, "l", 0.0) * m * 1e12
    return out


# --- LVS ---------------------------------------------------------------------------------

@dataclasses.dataclass
class LvsResult:
    match: bool
    exit_code: int
    congratulations: bool
    schematic_ports: list[str]
    layout_pins: list[str]
    missing_pins: list[str]     # schematic ports without a layout pin
    extra_pins: list[str]       # layout pins that are no schematic port
    mismatches: list[str]       # what the cross-reference says (devices, nets, pins)
    log: Path
    lvsdb: Path
    run_time: float
    versions: dict[str, str]
    ports: list[str] = dataclasses.field(default_factory=list)  # the order asked for
    port_order_ok: bool = False  # the schematic's .SUBCKT order is `ports`

    def line(self) -> str:
        pins = f"{len(self.layout_pins)}/{len(self.schematic_ports)} pins"
        if self.match:
            return f"LVS: MATCH ({pins}, port order, {self.run_time:.1f} s)"
        why = []
        if not self.congratulations:
            why.append("netlists do not match")
        if self.missing_pins:
            why.append("no layout pin for " + ",".join(self.missing_pins))
        if self.extra_pins:
            why.append("extra layout pins " + ",".join(self.extra_pins))
        if not self.port_order_ok:
            why.append(port_order_mismatch(self.schematic_ports, self.ports)
                       or "port order not checked")
        rest = [m for m in self.mismatches if m not in why]
        first = f"; {rest[0]}" if rest else ""
        return f"LVS: FAIL ({pins}): {'; '.join(why)}{first}"

    def summary(self) -> dict:
        d = dataclasses.asdict(self)
        d.update(step="lvs", verdict="match" if self.match else "fail", log=str(self.log),
                 lvsdb=str(self.lvsdb))
        return d


# Run with the kit's KLayout Python: read the LVS database and list what did not pair up.
_XREF_SCRIPT = textwrap.dedent(r'''
    import json, sys
    import klayout.db as db
    l = db.LayoutVsSchematic()
    l.read(sys.argv[1])
    x = l.xref()
    X = db.NetlistCrossReference
    ok = (X.Match, X.MatchWithWarning)
    def nm(o):
        if o is None:
            return "-"
        return (o.expanded_name() if hasattr(o, "expanded_name") else o.name) or "?"
    def dev(d):
        if d is None:
            return "-"
        # 6 digits: a size just past the compare's tolerance shows (W=44 vs W=44.0001)
        ps = " ".join(f"{q.name}={d.parameter(q.name):.6g}" for q in d.device_class().parameter_definitions()
                      if q.name in ("W", "L", "R", "C", "A", "P") and d.parameter(q.name))
        return f"{d.device_class().name} {nm(d)} ({ps})"
    short, opens, devs, pins, nets, circs = [], [], [], [], [], []
    for cp in x.each_circuit_pair():
        circ = nm(cp.first() or cp.second())
        nomatch = cp.status() not in ok
        if nomatch:
            circs.append(f"circuit {circ}: {'no match' if cp.status() == X.NoMatch else 'mismatch'}")
        for p in x.each_device_pair(cp):
            if p.status() not in ok:
                devs.append(f"device: layout {dev(p.first())} vs schematic {dev(p.second())}")
            elif p.status() == X.MatchWithWarning:
                # paired by its nets, its parameters differ (a W or L past the tolerance)
                devs.append(f"device parameters: layout {dev(p.first())} vs schematic "
                            f"{dev(p.second())}")
        unpaired = 0
        for p in x.each_net_pair(cp):
            a, b = p.first(), p.second()
            if a is not None and "," in nm(a):
                short.append(f"short: layout net '{nm(a)}' joins labels {nm(a).replace(',', ', ')}")
            elif a is not None and b is not None and nm(a).startswith("$") and b.pin_count() > 0:
                # a schematic port on a layout net without a name: the label is missing or
                # the pin's shape is cut off (an internal net is unnamed in the layout anyway)
                opens.append(f"open or unlabelled: schematic net {nm(b)} pairs with unnamed layout net {nm(a)}")
            elif p.status() not in ok:
                if a is None or b is None:
                    unpaired += 1
                else:
                    nets.append(f"net: layout {nm(a)} vs schematic {nm(b)}")
        if unpaired:
            # in a circuit that did not match every net is left unpaired: count, not list
            nets.append(f"{unpaired} nets unpaired in {circ}")
        for p in x.each_pin_pair(cp):
            if p.first() is None and not nomatch:
                pins.append(f"pin: schematic pin {nm(p.second())} has no layout pin")
            elif p.second() is None and not nomatch:
                pins.append(f"pin: layout pin {nm(p.first())} is no schematic pin")
    seen = set()
    out = short + opens + devs + pins + nets + circs
    print(json.dumps([m for m in out if not (m in seen or seen.add(m))]))
''')


def lvs_details(lvsdb: Path) -> list[str]:
    """What the LVS cross-reference did not pair (devices with their W/L, shorts seen as
    merged net names, unnamed nets where a port should be, unpaired pins)."""
    try:
        proc = subprocess.run([python_exe(LvsError), "-c", _XREF_SCRIPT, str(lvsdb)],
                              capture_output=True, text=True, env=_tool_env())
        if proc.returncode == 0:
            return json.loads(proc.stdout.strip().splitlines()[-1])
        last = [ln for ln in proc.stderr.splitlines() if ln.strip()][-1:]
        return [f"(cross-reference unreadable: {' '.join(last)})"]
    except (OSError, subprocess.SubprocessError, ValueError, IndexError) as e:
        return [f"(cross-reference unreadable: {e})"]


def _lvs_verdict(text: str, log: Path) -> bool:
    """The comparison's verdict in the kit's LVS log: exactly one of its two lines
    (sg13g2.lvs writes "INFO : Congratulations! Netlists match." or "ERROR : Netlists don't
    match"); neither (a truncated log, a crash before the comparison) or both is no verdict."""
    match, nomatch = CONGRATS in text, NO_MATCH in text
    if match == nomatch:
        raise LvsError(f"LVS log {log} has " + ("both comparison verdicts" if match else
                                                "no comparison verdict")
                       + f": {_error_lines(text)}")
    return match


def port_order_mismatch(schematic: list[str], ports: list[str]) -> str | None:
    """Why the schematic's .SUBCKT port order is not `ports` (compared by name, case-blind
    as SPICE is), or None.  The kit's LVS pairs top-level pins by name, so two ports swapped
    in the .SUBCKT line still "match"; everything that instantiates the cell by position
    (benches, extraction wrapper) needs this order."""
    if [p.lower() for p in schematic] == [p.lower() for p in ports]:
        return None
    return (f"port order: schematic .SUBCKT ({' '.join(schematic)}) vs expected "
            f"({' '.join(ports)})")


def lvs(gds, cdl, top: str, run_dir, *, ports) -> LvsResult:
    """The kit's LVS (deep mode) of `top` in `gds` against subcircuit `top` of `cdl`, and
    that subcircuit's port order against `ports` (the generator's, which benches and the
    extraction wrapper instantiate by position): a different order fails the match."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    _inputs(gds, top, LvsError, cdl)
    ports = list(ports or [])
    if not ports:
        raise LvsError(f"no port order given for {top} (lvs(..., ports=[...]))")
    try:
        sch_ports = subckt_ports(cdl.read_text(), top)
    except KeyError:
        raise LvsError(f"{cdl} has no .SUBCKT {top} (the schematic subcircuit must be named "
                       "after the layout's top cell)") from None
    deck = lvs_deck()
    py = python_exe(LvsError)
    _klayout_check(LvsError)
    _clean(run_dir, ["*.log", "*.lvsdb", "*_extracted.cir"])
    cmd = [py, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    rc, out, dt = _run(cmd, run_dir, run_dir / "run_lvs.out", LvsError)
    log = run_dir / f"{gds.stem}.log"
    if rc != 0:
        # the runner's summary may still say PASS here: a crash is no verdict
        raise LvsError(f"LVS crashed (exit {rc}): {_error_lines(out)}")
    if not log.is_file():
        raise LvsError(f"LVS wrote no log {log.name} (exit {rc}): {_error_lines(out)}")
    congrats = _lvs_verdict(log.read_text(errors="replace"), log)
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    if not lvsdb.is_file():  # the comparison's database: without it the run did not finish
        raise LvsError(f"LVS wrote no database {lvsdb.name} (exit {rc})")
    extracted = run_dir / f"{gds.stem}_extracted.cir"
    if not extracted.is_file():
        raise LvsError(f"LVS wrote no extracted netlist {extracted.name}")
    try:
        pins = subckt_ports(extracted.read_text(), top)
    except KeyError:
        raise LvsError(f"{extracted} has no .SUBCKT {top}") from None
    lower_pins = {p.lower() for p in pins}
    lower_ports = {p.lower() for p in sch_ports}
    missing = [p for p in sch_ports if p.lower() not in lower_pins]
    extra = [p for p in pins if p.lower() not in lower_ports]
    order = port_order_mismatch(sch_ports, ports)
    same = congrats and len(pins) == len(sch_ports) and not missing and not extra
    ok = same and order is None
    details = ([order] if order else []) + ([] if same else lvs_details(lvsdb))
    versions = {"klayout": _version(["klayout", "-b", "-v"]),
                "lvs_deck_sha": _sha(deck, deck.parent / "sg13g2.lvs")
                if (deck.parent / "sg13g2.lvs").is_file() else _sha(deck)}
    return LvsResult(match=ok, exit_code=rc, congratulations=congrats,
                     schematic_ports=sch_ports, layout_pins=pins, missing_pins=missing,
                     extra_pins=extra, mismatches=details, log=log, lvsdb=lvsdb,
                     run_time=round(dt, 2), versions=versions, ports=ports,
                     port_order_ok=order is None)


# --- extraction --------------------------------------------------------------------------

def _pex_python() -> str:
    env = os.environ.get("KPEX_PYTHON")
    for cand in ((env,) if env else ()) + PEX_PYTHON_CANDIDATES:
        path = shutil.which(cand)
        if path:
            return path
    raise PexError("no Python 3.12 for klayout-pex (set KPEX_PYTHON, or install "
                   "/root/.pyenv/versions/3.12.1)")


def ensure_pex_venv(venv: Path | None = None) -> Path:
    """The kpex executable of a Python 3.12 venv with klayout-pex==KPEX_VERSION, created
    (or repaired) when missing; idempotent and safe to call from parallel processes."""
    venv = Path(venv) if venv else PEX_VENV
    kpex = venv / "bin" / "kpex"

    def good() -> bool:
        return kpex.is_file() and _version([str(kpex), "--version"]) == f"kpex {KPEX_VERSION}"

    if good():
        return kpex
    venv.parent.mkdir(parents=True, exist_ok=True)
    with open(venv.parent / f".{venv.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)  # one creator; the others wait and reuse it
        if good():
            return kpex
        py = venv / "bin" / "python"
        steps = [] if py.is_file() else [[_pex_python(), "-m", "venv", str(venv)]]
        steps.append([str(py), "-m", "pip", "install", "-q", f"klayout-pex=={KPEX_VERSION}"])
        for cmd in steps:
            proc = subprocess.run(cmd, capture_output=True, text=True)
            if proc.returncode != 0:
                raise PexError(f"creating {venv} failed at `{' '.join(cmd[:4])}`: "
                               f"{_error_lines(proc.stdout + proc.stderr)}")
        if not good():
            raise PexError(f"{kpex} does not report kpex {KPEX_VERSION} after installing")
    return kpex


def extraction_stats(text: str) -> dict:
    """Counts of parasitic R and C elements and of devices in an extracted netlist, with
    total C (F) and the devices per model."""
    # every element line of the file: a wrapped netlist may hold helper subcircuits too
    st = {"R": 0, "C": 0, "devices": 0, "C_total": 0.0, "R_total": 0.0, "models": {}}
    for ln in statements(text):
        if ln.startswith("."):
            continue
        kind, _, model, _, val = _element(ln)
        if kind == "R":
            st["R"] += 1
            st["R_total"] += abs(val)
        elif kind == "C":
            st["C"] += 1
            st["C_total"] += abs(val)
        else:
            st["devices"] += 1
            st["models"][str(model).lower()] = st["models"].get(str(model).lower(), 0) + 1
    return st


def extraction_problem(text: str, expected: dict | None = None,
                       min_fraction: float = 0.5) -> str | None:
    """Why `text` is not a parasitic extraction, or None.  Without R or C elements, with no
    capacitance at all, with a port net that no capacitance touches, or (given the stats
    of the real extraction as `expected`) with fewer than `min_fraction` of its R or C."""
    st = extraction_stats(text)
    if st["devices"] == 0:
        return "no devices"
    if st["R"] == 0 or st["C"] == 0:
        return f"parasitics stripped: {st['R']} R and {st['C']} C elements"
    if st["C_total"] <= 0:
        return "all parasitic capacitances are zero"
    if expected:
        for k in ("R", "C"):
            if expected.get(k) and st[k] < min_fraction * expected[k]:
                return (f"far fewer {k} elements than the extraction had: {st[k]} vs "
                        f"{expected[k]}")
    subs = _all_subckts(text)
    if not subs:
        return None
    # the port check on the subcircuit with the most elements: the extracted one
    ports, body = max(subs.values(), key=lambda pb: len(pb[1]))
    # a port's net is the port node and every node its parasitic resistors reach: some
    # capacitance must sit on it (kpex puts it on the sub-nodes of the net)
    elements = [_element(ln)[:2] for ln in body]
    net = reduce.nets(elements)
    touched = {net[n] for kind, nodes in elements if kind == "C" for n in nodes}
    bare = [p for p in ports if net.get(p, p) not in touched]
    if bare:
        return f"no capacitance on port net(s) {', '.join(bare)}"
    return None


def is_extraction(text: str, expected: dict | None = None, min_fraction: float = 0.5) -> bool:
    """True for a netlist with its parasitics (see extraction_problem)."""
    return extraction_problem(text, expected, min_fraction) is None


def require_extraction(text: str, expected: dict | None = None, min_fraction: float = 0.5,
                       what: str = "netlist") -> dict:
    """The post-layout gate: raise StrippedExtraction unless `text` is an extraction;
    returns its stats."""
    why = extraction_problem(text, expected, min_fraction)
    if why:
        raise StrippedExtraction(f"{what} is not a parasitic extraction: {why}")
    return extraction_stats(text)


def check_reduction(reduced: dict, full: dict, rel: float = 1e-3) -> None:
    """The reduced netlist keeps the extraction's total capacitance (within `rel`) and its
    devices, and adds no element (extraction_stats of both)."""
    if abs(reduced["C_total"] - full["C_total"]) > rel * full["C_total"]:
        raise PexError(f"the reduction changed the total capacitance: {full['C_total']:.4g}"
                       f" -> {reduced['C_total']:.4g} F")
    if reduced["models"] != full["models"]:
        raise PexError(f"the reduction changed the devices: {full['models']} -> "
                       f"{reduced['models']}")
    if reduced["R"] > full["R"] or reduced["C"] > full["C"]:
        raise PexError(f"the reduction added elements: {full['R']} R, {full['C']} C -> "
                       f"{reduced['R']} R, {reduced['C']} C")


def check_pair_capacitance(reduced: str, before: str, rel: float = 1e-6) -> None:
    """The reduced netlist keeps the capacitance between every pair of nets (within `rel`
    of the larger of the pair's value and 1 aF)."""
    a, b = (reduce.pair_capacitance(subckt_body(t)[2]) for t in (reduced, before))
    bad = [(k, a.get(k, 0.0), b.get(k, 0.0)) for k in sorted(set(a) | set(b))
           if abs(a.get(k, 0.0) - b.get(k, 0.0)) > rel * max(b.get(k, 0.0), 1e-18)]
    if bad:
        k, x, y = bad[0]
        raise PexError(f"the reduction changed the capacitance between {len(bad)} net pair(s),"
                       f" e.g. {k[0]}-{k[1]}: {y:.4g} -> {x:.4g} F")


def wrapped_names(top: str) -> tuple[str, str, str]:
    """The wrapped netlists pex_run writes: reduced (what the benches run), TICER only, and
    kpex's unreduced extraction."""
    return f"{top}_pex.sp", f"{top}_pex_ticer.sp", f"{top}_pex_unreduced.sp"


def wrap_pex(extracted_path, subckt: str, ports: list[str], substrate: str | None = None,
             c_min: float | None = None) -> str:
    """kpex's netlist as `.SUBCKT <subckt> <ports in schematic order>`: benches use it in
    place of the schematic subcircuit.  kpex orders ports by layout: they are mapped by name
    (case-insensitive).  A substrate port kpex adds when the layout has no tie (sub!/VSUBS)
    is joined to the port `substrate` ("0": global ground, for a cell without a ground
    port); any other port difference is an error.  Device lines
    become X calls (the kit's MOS, cmim and rppd are ngspice subcircuits).  `c_min`: the
    body reduced further (signoff/reduce.py: capacitors below c_min merged per net pair)."""
    path = Path(extracted_path)
    text = path.read_text()
    try:
        name, kports, body = subckt_body(text)
    except KeyError as e:
        raise PexError(f"{path}: {e}") from None
    want = {p.lower(): p for p in ports}
    if len(want) != len(ports):
        raise PexError(f"duplicate port names in {ports}")
    rename: dict[str, str] = {}
    for kp in kports:
        if kp.lower() in want:
            rename[kp] = want[kp.lower()]
        elif kp.lower() in SUBSTRATE_NAMES and substrate:
            if substrate == "0":  # a cell without a ground port: substrate at global ground
                rename[kp] = "0"
            elif substrate.lower() not in want:
                raise PexError(f"substrate net {substrate!r} is not a port of {ports}")
            else:
                rename[kp] = want[substrate.lower()]
        else:
            raise PexError(f"extracted port {kp!r} of {name} is no schematic port of {subckt} "
                           f"({' '.join(ports)})" + (" (give substrate=...)" if
                                                     kp.lower() in SUBSTRATE_NAMES else ""))
    missing = [p for p in ports if p not in rename.values()]
    if missing:
        raise PexError(f"schematic port(s) {', '.join(missing)} missing from the extracted "
                       f"{name} ({' '.join(kports)})")
    out = [f"* {subckt}: parasitic extraction (klayout-pex {KPEX_VERSION}, 2.5D RC, cmim black "
           f"box) of {path.name}", f"* ports in schematic order; kpex order was: {' '.join(kports)}",
           f".SUBCKT {subckt} {' '.join(ports)}"]
    lines = []
    for ln in body:
        tok = ln.split()
        tok = [_node(tok[0])] + [t if "=" in t else rename[t] if t in rename else _node(t)
                          for t in tok[1:]]
        kind, _, model, _, _ = _element(" ".join(tok))
        if kind == "dev" and model in KIT_SUBCKT_MODELS and tok[0][0].upper() != "X":
            # M1 d g s b sg13_lv_nmos ... / C1 a b [value] cap_cmim ... -> X calls; a value
            # before the model would be read as a node, so drop it
            plain_idx = [i for i, t in enumerate(tok) if "=" not in t]
            mi = next(i for i in plain_idx if tok[i] == model)
            nodes = [t for t in tok[1:mi] if not _is_number(t)]
            tok = ["X" + tok[0]] + nodes + [model] + [t for t in tok[mi + 1:] if "=" in t]
        if kind == "dev" and model in MOS_MODELS and not any(
                t.lower().startswith("pre_layout=") for t in tok):
            tok.append(POST_LAYOUT_MOS)
        lines.append(" ".join(tok))
    if c_min is not None:
        lines, red = reduce.reduce_body(lines, c_min)
        out.insert(2, f"* reduced after TICER: {red.line()}")
    out += [_wrap_line(ln) for ln in lines]
    out.append(f".ENDS {subckt}")
    return "\n".join(out) + "\n"


def _node(name: str) -> str:
    """An internal kpex node as ngspice can name it in .save and write: kpex names unlabelled
    nets `$26` (escaped `\\$26`), and ngspice reads `$26` in a control line as a variable
    ("26: no such variable"); its device names (`X$3`) get the same treatment.  `$` becomes
    `_n`: no label the layout writes starts with it."""
    return name.replace("\\", "").replace("$", "_n")


def _wrap_line(line: str, width: int = 100) -> str:
    return "\n+ ".join(textwrap.wrap(line, width, break_long_words=False,
                                     break_on_hyphens=False)) or line


_FLATTEN_SCRIPT = textwrap.dedent(r'''
    import sys
    import klayout.db as db
    src, top, dst = sys.argv[1:4]
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {src}")
    cell.flatten(True)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(dst, opt)
''')


def flatten(gds: Path, top: str, dst: Path) -> Path:
    """A flat copy of `top` for extraction.  Why: in hierarchical mode kpex's own LVS deck
    found no cap_cmim in the output stage ("No. of ports exist for cap_cmim btmmetal is 2,
    should be 1": the parent cell draws Metal5 over the PCell's bottom plate) and extracted
    the MIM plates as wiring instead; flat, both cmims are devices (measured).  Sign-off LVS
    still runs on the hierarchical original."""
    dst.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([python_exe(PexError), "-c", _FLATTEN_SCRIPT, str(gds), top, str(dst)],
                          capture_output=True, text=True, env=_tool_env())
    if proc.returncode != 0 or not dst.is_file():
        raise PexError(f"flattening {gds.name} failed: {_error_lines(proc.stdout + proc.stderr)}")
    return dst


@dataclasses.dataclass
class PexResult:
    netlist: Path           # the wrapped netlist, <run_dir>/<top>_pex.sp
    raw: Path               # kpex's own output
    stats: dict
    devices_layout: dict
    devices_schematic: dict
    kpex_lvs_match: bool    # kpex's internal LVS (no finger merging: informative only)
    op_ok: bool | None
    run_time: float
    versions: dict[str, str]

    def line(self) -> str:
        s = self.stats
        op = {True: ", ngspice op ok", False: ", ngspice op FAILED", None: ""}[self.op_ok]
        return (f"PEX: OK {s['R']} R, {s['C']} C ({s['C_total'] * 1e15:.1f} fF), "
                f"{s['devices']} devices{op} -> {self.netlist} ({self.run_time:.1f} s)")

    def summary(self) -> dict:
        d = dataclasses.asdict(self)
        d.update(step="pex", verdict="ok" if self.op_ok is not False else "fail",
                 netlist=str(self.netlist), raw=str(self.raw))
        return d


def _compare_devices(layout: dict, schematic: dict) -> list[str]:
    """MOS total width and cmim total area per model must agree (fingers add up); other
    devices by count.  2 nm / 0.01 um^2 slack for rounding in the netlist writers."""
    bad = []
    for model in sorted(set(layout) | set(schematic)):
        a = layout.get(model, {"count": 0, "w_um": 0.0, "area_um2": 0.0})
        b = schematic.get(model, {"count": 0, "w_um": 0.0, "area_um2": 0.0})
        if model in MOS_MODELS:
            if abs(a["w_um"] - b["w_um"]) > 2e-3 * max(1, a["count"], b["count"]):
                bad.append(f"{model}: total W {a['w_um']:.3f} um extracted vs {b['w_um']:.3f}")
        elif model.startswith("cap_"):
            if abs(a["area_um2"] - b["area_um2"]) > 0.01 * max(1, a["count"]):
                bad.append(f"{model}: total area {a['area_um2']:.2f} um2 extracted vs "
                           f"{b['area_um2']:.2f}")
        elif a["count"] != b["count"]:
            bad.append(f"{model}: {a['count']} extracted vs {b['count']} in the schematic")
    return bad


def kpex_command(kpex: Path, gds: Path, cdl: Path, top: str, out_dir: Path, threads: int,
                 stock: bool = False, lvsdb: Path | None = None) -> list[str]:
    """The extraction's kpex command line: 2.5D RC, cmim black box, TICER.  By default kpex
    runs with the speed patches of signoff/kpex_fast.py, by the extraction venv's own Python
    (same netlist; 16x faster at the full size); `stock`: kpex as installed.  `lvsdb`: the
    LVS database of an earlier kpex run in place of its own LVS of `gds` against `cdl`
    (kpex's LVS runs multi-threaded and lists devices in an order that varies from run to
    run, and with it the numbering of the device-terminal nodes, <net>.P<n>.<layer>)."""
    head = [str(kpex)] if stock else [str(kpex.parent / "python"), kpex_fast.__file__]
    source = (["--lvsdb", str(lvsdb)] if lvsdb is not None
              else ["--gds", str(gds), "--schematic", str(cdl)])
    return head + ["extract", "--pdk", KIT, *source,
                   "--cell", top, "--2.5D", "--mode", "RC", "--blackbox", "true",
                   "--cache-lvs", "false", "--out-dir", str(out_dir), "--threads", str(threads),
                   "--reduce", "ticer", "--reduce-tau", REDUCE_TAU,
                   # kpex's default level echoes the whole netlist (18k lines at the ci size)
                   "--log-level", "info"]


def pex(gds, cdl, top: str, run_dir, *, threads: int | None = None,
        substrate: str | None = "auto", ports: list[str] | None = None,
        smoke: bool = True) -> Path:
    """Extract `top` (klayout-pex 2.5D, RC, cmim black box) and write the wrapped netlist
    <run_dir>/<top>_pex.sp; returns its path (see pex_run for the details)."""
    return pex_run(gds, cdl, top, run_dir, threads=threads, substrate=substrate, ports=ports,
                   smoke=smoke).netlist


def pex_run(gds, cdl, top: str, run_dir, *, threads: int | None = None,
            substrate: str | None = "auto", ports: list[str] | None = None,
            smoke: bool = True, rewrap: bool = False) -> PexResult:
    """pex() with everything it found.  `ports`: the order of the wrapped subcircuit's
    ports (default: the CDL's); they must be the CDL subcircuit's ports.  `substrate`: the
    port a substrate node kpex adds is joined to ("auto": vss or gnd if a port).  `rewrap`:
    do not run kpex again, check and wrap the output of its last run in `run_dir` (the
    full-size extraction takes about an hour; its wrapping is seconds)."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    _inputs(gds, top, PexError, cdl)
    sch_text = cdl.read_text()
    try:
        cdl_ports = subckt_ports(sch_text, top)
    except KeyError:
        raise PexError(f"{cdl} has no .SUBCKT {top}") from None
    if ports is None:
        ports = cdl_ports
    elif sorted(p.lower() for p in ports) != sorted(p.lower() for p in cdl_ports):
        raise PexError(f"ports {' '.join(ports)} are not those of {cdl.name}'s {top} "
                       f"({' '.join(cdl_ports)})")
    if substrate == "auto":  # the substrate is the ground port when there is one
        substrate = next((p for p in ports if p.lower() in ("vss", "gnd")), None)
    kpex = ensure_pex_venv()
    _klayout_check(PexError)
    out_dir = run_dir / "kpex"
    full = out_dir / f"{gds.stem}__{top}" / f"{top}_k25d_pex_netlist.spice"
    raw = full.with_name(f"{top}_k25d_pex_netlist_reduced.spice")
    if rewrap:
        if not (raw.is_file() and full.is_file()):
            raise PexError(f"nothing to rewrap: no kpex output in {full.parent}")
        if full.stat().st_mtime < gds.stat().st_mtime:
            raise PexError(f"the kpex output in {full.parent} is older than {gds.name}")
        _clean(run_dir, wrapped_names(top))
        # kpex's run time: from the flat copy it was given to its last output file
        flat = run_dir / "flat" / gds.name
        dt = raw.stat().st_mtime - flat.stat().st_mtime if flat.is_file() else 0.0
    else:
        _clean(run_dir, ["kpex", "flat", "kpex.out", *wrapped_names(top)])
        flat = flatten(gds, top, run_dir / "flat" / gds.name)
        cmd = kpex_command(kpex, flat, cdl, top, out_dir, threads or usable_cores())
        rc, out, dt = _run(cmd, run_dir, run_dir / "kpex.out", PexError)
        if rc != 0 or not raw.is_file() or not full.is_file():
            raise PexError(f"kpex failed (exit {rc}{'' if raw.is_file() else ', no netlist'})"
                           f": {_error_lines(out)}")
    # the extraction proper must hold its parasitics; the reduction may leave a small cell
    # without any R (all its nodes fast), but must keep its capacitance
    stats_full = require_extraction(full.read_text(), what=f"kpex output {full.name}")
    text = raw.read_text()
    stats = extraction_stats(text)
    check_reduction(stats, stats_full)
    lay_dev = device_totals(text, inert=False)
    sch_dev = device_totals(sch_text, top)
    bad = _compare_devices(lay_dev, sch_dev)
    lvs_log = raw.parent / f"{top}_lvs.log"
    if bad:
        said = [ln.split(" : ", 1)[-1].strip() for ln in
                (lvs_log.read_text(errors="replace").splitlines() if lvs_log.is_file() else [])
                if "should be" in ln]
        raise PexError("extracted devices differ from the schematic: " + "; ".join(bad)
                       + (f" (kpex's LVS said: {'; '.join(said[:3])})" if said else ""))
    kpex_match = lvs_log.is_file() and CONGRATS in lvs_log.read_text(errors="replace")
    # three wraps: the reduced netlist the benches run (TICER, then signoff/reduce.py), and
    # what each reduction is checked against: TICER's output and kpex's unreduced netlist
    wrapped, ticer, unreduced = (run_dir / n for n in wrapped_names(top))
    wrapped.write_text(wrap_pex(raw, top, ports, substrate=substrate, c_min=reduce.C_MIN))
    ticer.write_text(wrap_pex(raw, top, ports, substrate=substrate))
    unreduced.write_text(wrap_pex(full, top, ports, substrate=substrate))
    stats_ticer = stats
    stats = extraction_stats(wrapped.read_text())
    check_reduction(stats, stats_ticer)
    check_pair_capacitance(wrapped.read_text(), ticer.read_text())
    stats["ticer"] = {k: stats_ticer[k] for k in ("R", "C", "C_total", "R_total")}
    stats["unreduced"] = {k: stats_full[k] for k in ("R", "C", "C_total", "R_total")}
    op_ok = None
    if smoke:
        smoke_op(wrapped, top, ports, run_dir / "op")
        op_ok = True
    versions = {"kpex": _version([str(kpex), "--version"]),
                "kpex_patches": f"kpex_fast {', '.join(kpex_fast.SOURCE_SHA256)}",
                "klayout": _version(["klayout", "-b", "-v"])}
    return PexResult(netlist=wrapped, raw=raw, stats=stats, devices_layout=lay_dev,
                     devices_schematic=sch_dev, kpex_lvs_match=kpex_match, op_ok=op_ok,
                     run_time=round(dt, 2), versions=versions)


def smoke_op(netlist: Path, subckt: str, ports: list[str], folder: Path,
             bias: dict[str, float] | None = None):
    """An ngspice operating point of the wrapped netlist with the kit's models (.spiceinit,
    `.lib cornerMOSlv.lib mos_tt` and the passive corners): proves every device line is
    callable.  Ports named vdd get 1.2 V unless `bias` says otherwise; every port also has
    1 MOhm to ground so that none floats.  Returns the ngspice Result."""
    from ..sim.ngspice import Job, SimError, run
    bias = dict(bias or {})
    for p in ports:
        if p.lower() == "vdd":
            bias.setdefault(p, 1.2)
    lines = [f".include {Path(netlist).resolve()}",
             f"Xdut {' '.join('p_' + p for p in ports)} {subckt}"]
    for i, p in enumerate(ports):
        lines.append(f"Rgnd{i} p_{p} 0 1meg")
        if p in bias:
            lines.append(f"V{i} p_{p} 0 {bias[p]:g}")
    lines += [".control", "op", "write op.raw all", ".endc"]
    try:
        return run(Job("pex_op", "\n".join(lines)), root=Path(folder))
    except SimError as e:
        raise PexError(f"the extracted netlist does not simulate: {str(e).splitlines()[0]}") \
            from e


# --- CLI ---------------------------------------------------------------------------------

STEPS = ("drc", "lvs", "pex", "balance")
# cells whose differential halves the balance step checks (signoff/balance.py PAIRS)
BALANCED_CELLS = ("pa_output_stage",)


def _write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=str) + "\n")


def _step(name: str, fn, out_json: Path, base: dict):
    """Run one step: (status, line) with status 0 pass / 1 fail / 2 no verdict."""
    t0 = time.monotonic()
    try:
        res = fn()
    except Exception as e:  # noqa: BLE001 -- any crash of a step is no verdict (exit 2)
        text = str(e) if isinstance(e, SignoffError) else f"{type(e).__name__}: {e}"
        msg = (text.splitlines() or [type(e).__name__])[0]
        _write_json(out_json, {**base, "step": name, "verdict": "error", "error": text,
                               "run_time": round(time.monotonic() - t0, 2)})
        return 2, f"{name.upper()}: ERROR {msg}"
    data = {**base, **res.summary()}
    _write_json(out_json, data)
    ok = data["verdict"] in ("clean", "match", "ok")
    return (0 if ok else 1), res.line()


def lvs_precondition(lvs_json: Path, gds: Path, cdl: Path) -> str | None:
    """Why an extraction may not run on its own (`pex` step without `lvs`): no LVS summary in
    the run folder, one that did not match, or one older than the layout or schematic."""
    if not lvs_json.is_file():
        return f"no LVS result {lvs_json} (run lvs first: the extraction needs a match)"
    try:
        d = json.loads(lvs_json.read_text())
    except ValueError:
        return f"unreadable LVS result {lvs_json}"
    if d.get("verdict") != "match":
        return f"the last LVS did not match ({d.get('verdict')}): no extraction"
    newest = max(Path(p).stat().st_mtime for p in (gds, cdl) if Path(p).is_file())
    if lvs_json.stat().st_mtime < newest:
        return f"the last LVS ({lvs_json.name}) is older than the layout or schematic"
    return None


def balance_step(cell: str, run_dir: Path):
    """The balance of the differential halves on the extraction pex wrote (signoff/balance.py;
    spec row layout_pair_balance); an error for a cell without known pairs."""
    from ..signoff import balance as bal
    if cell not in BALANCED_CELLS:
        raise SignoffError(f"no differential pairs known for cell {cell} (balance: "
                           f"{', '.join(BALANCED_CELLS)})")
    try:
        return bal.run(run_dir / "pex" / f"{cell}_pex.sp", run_dir / "balance", subckt=cell)
    except bal.BalanceError as e:
        raise SignoffError(f"balance: {e}") from None


REPORT_SIZES = ("ci", "full")


def report(cell: str, out: Path, layout_root: Path | None = None,
           signoff_root: Path | None = None) -> dict:
    """reports/signoff: one JSON (signoff.json) and a README with, per size, the cell area,
    the current density against the kit's limits, each step's verdict and figures, and the
    post-layout table (schematic, extracted, delta) that `make postlayout` wrote into
    <out>/postlayout_<size>/.  A size or step that did not run is reported as missing."""
    layout_root = Path(layout_root) if layout_root else BUILD / "layout"
    signoff_root = Path(signoff_root) if signoff_root else BUILD / "signoff"
    out = Path(out)
    data: dict = {"cell": cell, "sizes": {}}
    md = [f"# Sign-off of `{cell}`", "",
          "Written by `make signoff` (python -m padriver.flows.signoff report) from the run "
          "folders under build/.  The ci size is what CI runs (tests/conftest.py: stage_ci); "
          "the full size is the design's.", ""]
    for size in REPORT_SIZES:
        d: dict = {}
        lay = layout_root / size / f"{cell}.json"
        d["layout"] = json.loads(lay.read_text()) if lay.is_file() else None
        for step in STEPS:
            f = signoff_root / size / cell / f"{step}.json"
            d[step] = json.loads(f.read_text()) if f.is_file() else None
        fig = out / f"postlayout_{size}" / "postlayout_figures.json"
        d["postlayout"] = json.loads(fig.read_text()) if fig.is_file() else None
        data["sizes"][size] = d
        md += [f"## {size} size", ""]
        L = d["layout"]
        if L is None:
            md += ["layout: MISSING (not generated)", ""]
        else:
            md += [f"- area {L['area_um2']:.0f} µm² (bounding box {L['bbox_um']} µm), guard "
                   f"rings asserted on the GDS; picture `{cell}_{size}.png`",
                   f"- dummy fingers per row: {L['dummies']}"]
            cd = L["current_density"]
            md += [f"- current density ({cd['assumption']}): peak {cd['i_peak_per_side_mA']} "
                   f"mA, mean {cd['i_mean_per_side_mA']} mA per side.  The limits are the "
                   "process specification's DC electromigration limits (section 2.15, 11 years "
                   "at 105 °C); a class-AB drain current's electromigration figure is its mean, "
                   "so a 'no' under peak alone marks a pitch-bound Metal2 stub whose mean is "
                   "within (layout/output_stage.py module note)", "",
                   "| conductor | peak mA | mean mA | limit mA | peak within | mean within |",
                   "|---|---|---|---|---|---|"]
            md += [f"| {k} | {v['peak_mA']} | {v['mean_mA']} | {v['limit_mA']} | "
                   f"{'yes' if v['ok_peak'] else 'no'} | {'yes' if v['ok_mean'] else 'no'} |"
                   for k, v in cd["conductors"].items()]
            md.append("")
        rows = []
        for step in STEPS:
            r = d[step]
            if r is None:
                rows.append(f"| {step.upper()} | MISSING | not run |")
                continue
            if step == "drc":
                modes = r.get("rules") or {}
                what = ((" + ".join(f"{m} {n}" for m, n in modes.items()) if modes
                         else str(r.get("rules_checked"))) + f" rules, {r.get('items')} items"
                        + (f": {r.get('violations')}" if r.get("violations") else ""))
            elif step == "balance":
                w = r.get("worst") or {}
                what = (f"greatest mismatch {w.get('mismatch_pct')} % ({w.get('pair')}, "
                        f"{w.get('term')}) against {r.get('limit_pct')} % "
                        "(layout_pair_balance; per pair and term below)"
                        if w else r.get("error", r.get("reason", "")))
            elif step == "lvs":
                what = (f"{len(r.get('layout_pins') or [])}/{len(r.get('schematic_ports') or [])}"
                        f" pins" + (f"; {r['mismatches'][:3]}" if r.get("mismatches") else ""))
            else:
                st = r.get("stats") or {}
                un, ti = st.get("unreduced") or {}, st.get("ticer") or {}
                what = (f"{st.get('R')} R, {st.get('C')} C ({(st.get('C_total') or 0) * 1e15:.1f}"
                        f" fF) after TICER (tau {REDUCE_TAU}s) and the reduction "
                        f"(C < {reduce.C_MIN * 1e18:g} aF merged per net pair; TICER alone: "
                        f"{ti.get('R')} R, {ti.get('C')} C; unreduced: {un.get('R')} R, "
                        f"{un.get('C')} C), {st.get('devices')} devices" if st else
                        r.get("error", ""))
            rows.append(f"| {step.upper()} | {r.get('verdict')} | {what} | "
                        f"{r.get('run_time', '-')} |")
        md += ["| step | verdict | figures | run time s |", "|---|---|---|---|", *rows, ""]
        bal = d.get("balance") or {}
        if bal.get("pairs"):
            from ..signoff.balance import UNITS
            md += [f"Balance of the differential halves on the extraction (spec row "
                   f"{bal.get('row')}, limit {bal.get('limit_pct')} % of the pair's mean):", "",
                   "| pair | term | p side | n side | mismatch |", "|---|---|---|---|---|"]
            md += [f"| {q['p']}/{q['n']} | {t} | {v[0]:.4g} {UNITS[t]} | {v[1]:.4g} {UNITS[t]} | "
                   f"{q['mismatch_pct'][t]:.3f} % |"
                   for q in bal["pairs"] for t, v in q["values"].items()]
            md.append("")
        table = out / f"postlayout_{size}" / "postlayout_table.md"
        if table.is_file():
            body = table.read_text().split("\n", 1)[1].strip()
            md += [f"Post-layout bench (`postlayout_{size}/`):", "", body, ""]
        else:
            md += [f"Post-layout bench: MISSING (no {table.relative_to(out.parent)})", ""]
        red = out / f"postlayout_{size}" / "reduction.json"
        d["reduction"] = json.loads(red.read_text()) if red.is_file() else None
        if d["reduction"]:
            R = d["reduction"]
            w = R["worst"]
            md += [f"The reduction after TICER against TICER's netlist (`postlayout_{size}/"
                   f"reduction_table.md`, {', '.join(R['corners'])}): "
                   f"{'PASS' if R['ok'] else 'FAIL'} on {len(R['rows'])} figures; largest "
                   f"against its limit: {w['figure']} {w['delta']:+.4g} (limit {w['limit']:.3g})"
                   f" at {w['corner']}.", ""]
        else:
            md += [f"Reduction check: MISSING (no postlayout_{size}/reduction.json)", ""]
        res = out / f"postlayout_{size}" / "results_postlayout.json"
        if res.is_file() and d["postlayout"]:
            d["spec"], lines = _spec_verdict(res, d["postlayout"].get("corners") or [])
            md += lines
    out.mkdir(parents=True, exist_ok=True)
    _write_json(out / "signoff.json", _small(data))
    (out / "README.md").write_text("\n".join(md) + "\n")
    return data


def _spec_verdict(res: Path, corners: list[str]) -> tuple[list[dict], list[str]]:
    """The post-layout rows of spec/spec.json held against the bench's result file at the
    corners it ran (what `padriver check --bench postlayout` prints): the records and their
    README lines."""
    from ..spec.check import evaluate
    recs = evaluate([str(res)], benches=["postlayout"], corners=corners)
    n = {k: sum(r["status"] == k for r in recs) for k in ("PASS", "FAIL", "MISSING")}
    md = [f"Spec rows on this run (`padriver check {res.parent.name} --bench postlayout`, "
          f"corners {', '.join(corners)}): {n['PASS']} pass, {n['FAIL']} fail, "
          f"{n['MISSING']} missing", "", "| row | corner | limit | measured | status |",
          "|---|---|---|---|---|"]
    md += [f"| {r['row']} | {r['corner']} | {r['limit']} | "
           f"{'-' if r['measured'] is None else format(r['measured'], '.4g')} | {r['status']} |"
           for r in recs]
    return recs, md + [""]


def _small(data: dict) -> dict:
    """signoff.json without absolute paths and the post-layout curves (they are in
    postlayout_<size>/)."""
    def walk(o):
        if isinstance(o, dict):
            return {k: walk(v) for k, v in o.items() if k not in ("curve", "gds", "cdl", "lyrdb",
                                                               "lyrdbs",
                                                               "log", "lvsdb", "netlist", "raw",
                                                               "rows")}
        if isinstance(o, list):
            return [walk(v) for v in o]
        return o
    return walk(data)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m padriver.flows.signoff",
                                 description="DRC, LVS and extraction of a layout cell.")
    ap.add_argument("step", choices=[*STEPS, "all", "pex-venv", "report"])
    ap.add_argument("--cell", default="pa_output_stage")
    ap.add_argument("--size", default="ci", choices=["ci", "full"])
    ap.add_argument("--gds", help="layout (default build/layout/<size>/<cell>.gds)")
    ap.add_argument("--cdl", help="schematic (default build/layout/<size>/<cell>.cdl)")
    ap.add_argument("--out", help="run folder (default build/signoff/<size>/<cell>)")
    ap.add_argument("--threads", type=int, default=None, help="kpex threads (default: cores)")
    ap.add_argument("--ports", help="LVS: the cell's port order, comma-separated, for a cell "
                    "without a generator (pa_output_stage: padriver.gen.output_stage.PORTS)")
    ap.add_argument("--rewrap", action="store_true",
                    help="pex: check and wrap the last kpex output again without re-running it")
    a = ap.parse_args(argv)
    if a.step == "report":
        out = Path(a.out) if a.out else REPO / "reports" / "signoff"
        data = report(a.cell, out)
        missing = [f"{z}:{k}" for z, d in data["sizes"].items() for k, v in d.items() if v is None]
        print(f"signoff report -> {out / 'README.md'}"
              + (f" (missing: {', '.join(missing)})" if missing else ""))
        return 1 if missing else 0
    if a.step == "pex-venv":
        try:
            print(f"kpex: {ensure_pex_venv()} (klayout-pex {KPEX_VERSION})")
            return 0
        except SignoffError as e:
            print(f"pex-venv: ERROR {e}", file=sys.stderr)
            return 2
    layout = BUILD / "layout" / a.size
    gds = Path(a.gds) if a.gds else layout / f"{a.cell}.gds"
    cdl = Path(a.cdl) if a.cdl else layout / f"{a.cell}.cdl"
    out = Path(a.out) if a.out else BUILD / "signoff" / a.size / a.cell
    base = {"cell": a.cell, "size": a.size, "gds": str(gds), "cdl": str(cdl)}
    steps = ([s for s in STEPS if s != "balance" or a.cell in BALANCED_CELLS]
             if a.step == "all" else [a.step])
    need = ([gds] + ([cdl] if steps != ["drc"] else [])) if steps != ["balance"] else []
    missing = next((p for p in need if not p.is_file()), None)
    if missing is not None:
        print(f"signoff: ERROR {missing} not found (generate the layout first: python -m "
              f"padriver.layout.output_stage --size {a.size} --out {layout}/)", file=sys.stderr)
        return 2
    ports = None
    if a.cell == "pa_output_stage":  # the benches instantiate it by the generator's order
        from ..gen.output_stage import PORTS
        ports = list(PORTS)
    given = [p for p in (a.ports or "").split(",") if p]
    if given and ports is not None and given != ports:
        print(f"signoff: ERROR --ports {','.join(given)} is not the generator's order of "
              f"{a.cell} ({','.join(ports)})", file=sys.stderr)
        return 2

    def lvs_job():
        # the order the cell is instantiated by; without one the order is unchecked: no verdict
        order = ports or given
        if not order:
            raise LvsError(f"no port order for cell {a.cell}: give --ports (comma-separated)")
        return lvs(gds, cdl, a.cell, out / "lvs", ports=order)

    jobs = {"drc": lambda: drc(gds, a.cell, out / "drc"),
            "lvs": lvs_job,
            "pex": lambda: pex_run(gds, cdl, a.cell, out / "pex", threads=a.threads,
                                   ports=ports, rewrap=a.rewrap)}
    results: dict[str, tuple[int, str]] = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        # DRC is the longest and independent: it runs beside LVS -> PEX
        fut = ex.submit(_step, "drc", jobs["drc"], out / "drc.json", base) \
            if "drc" in steps else None
        if "lvs" in steps:
            results["lvs"] = _step("lvs", jobs["lvs"], out / "lvs.json", base)
        if "pex" in steps:
            # an extraction stands on a layout that matches its schematic: run alone, the
            # last LVS of this run folder must have matched, on this very layout
            why = None if "lvs" in steps else lvs_precondition(out / "lvs.json", gds, cdl)
            if why:
                _write_json(out / "pex.json", {**base, "step": "pex", "verdict": "error",
                                               "error": why})
                results["pex"] = (2, f"PEX: ERROR {why}")
            elif "lvs" in steps and results["lvs"][0] != 0:
                # an extraction of a layout that does not match its schematic means nothing
                _write_json(out / "pex.json", {**base, "step": "pex", "verdict": "skipped",
                                               "reason": "LVS did not match"})
                results["pex"] = (1, "PEX: SKIPPED (LVS did not match)")
            else:
                results["pex"] = _step("pex", jobs["pex"], out / "pex.json", base)
        if "balance" in steps:
            if "pex" in steps and results["pex"][0] != 0:
                _write_json(out / "balance.json", {**base, "step": "balance",
                                                   "verdict": "skipped",
                                                   "reason": "no extraction"})
                results["balance"] = (1, "BALANCE: SKIPPED (no extraction)")
            else:
                results["balance"] = _step("balance", lambda: balance_step(a.cell, out),
                                           out / "balance.json", base)
        if fut is not None:
            results["drc"] = fut.result()
    for s in STEPS:
        if s in results:
            print(results[s][1], file=sys.stdout if results[s][0] == 0 else sys.stderr)
    return max(r[0] for r in results.values())


if __name__ == "__main__":
    sys.exit(main())
