"""ngspice runner used by every bench.

One deck -> one run folder under build/ with the kit's .spiceinit beside it, the corner
`.lib` lines added from a corner name, `ngspice -b`, and the vectors of every raw file the
deck wrote returned as numpy arrays.  Every failure is an exception that names the deck and
quotes ngspice's own error lines: nothing comes back as a silent NaN.
"""
from __future__ import annotations

import dataclasses
import hashlib
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path
from typing import Sequence

import numpy as np

from .raw import RawPlot, read_raw

REPO = Path(__file__).resolve().parents[3]
BUILD = Path(os.environ.get("PADRIVER_BUILD", REPO / "build"))


class SimError(RuntimeError):
    """A simulation that did not produce a valid result."""

    def __init__(self, msg: str, deck: Path | None = None, lines: list[str] | None = None):
        self.deck = deck
        self.lines = lines or []
        text = msg
        if deck is not None:
            text += f"\n  deck: {deck}"
        if self.lines:
            text += "\n  ngspice said:\n    " + "\n    ".join(self.lines[:20])
        super().__init__(text)


class KitError(SimError):
    """The process kit or the simulator is missing."""


class ConvergenceError(SimError):
    """Timestep too small, singular matrix, gmin/source stepping failed, ..."""


class MissingVectorError(SimError, KeyError):
    """A vector that the bench asked for is not in the results."""

    __str__ = RuntimeError.__str__


# --- kit -------------------------------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set (export PDK_ROOT=/path/containing/ihp-sg13g2)")
    return Path(root)


def kit_dir() -> Path:
    kit = pdk_root() / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    for f in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"):
        if not (models / f).is_file():
            raise KitError(f"IHP SG13G2 kit not found: {models / f} is missing (check PDK_ROOT)")
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise KitError(f"kit .spiceinit missing under {kit}/libs.tech/ngspice")
    return kit


def ngspice_bin() -> str:
    exe = os.environ.get("NGSPICE", "ngspice")
    path = shutil.which(exe)
    if path is None:
        raise KitError(f"ngspice executable '{exe}' not found on PATH")
    return path


# --- corners ---------------------------------------------------------------------------
# MOS corner -> matching passive corner.  ff pairs with the best-case (low) R and C, ss with
# the worst case; the skewed MOS corners keep typical passives.
_PASSIVE = {"tt": "typ", "ff": "bcs", "ss": "wcs", "fs": "typ", "sf": "typ"}
MOS_CORNERS = tuple(_PASSIVE)


def split_corner(name: str) -> tuple[str, float | None]:
    """'ss@125C' -> ('ss', 125.0); 'tt' -> ('tt', None).  The spec table names its
    temperature corners this way."""
    m = re.fullmatch(r"([a-z_]+?)(?:@(-?\d+(?:\.\d+)?)C)?", name)
    if not m:
        raise ValueError(f"malformed corner name '{name}' (e.g. 'tt', 'ss@125C')")
    return m.group(1), (float(m.group(2)) if m.group(2) is not None else None)


def corner_lines(corner: str, mismatch: bool = False, hv: bool = False) -> list[str]:
    """The `.lib` lines for a corner name: 'tt', 'ff', 'ss', 'fs', 'sf' (optionally with
    the kit's `_mismatch` sections for Monte Carlo).  'tt_stat' gives the process-statistics
    sections."""
    if corner == "tt_stat":
        if mismatch:
            raise ValueError("the kit cannot combine process statistics and mismatch")
        libs = [("cornerMOSlv.lib", "mos_tt_stat"), ("cornerRES.lib", "res_typ_stat"),
                ("cornerCAP.lib", "cap_typ_stat")]
        if hv:
            libs.insert(1, ("cornerMOShv.lib", "mos_tt_stat"))
    else:
        if corner not in _PASSIVE:
            raise ValueError(f"unknown corner '{corner}' (use one of {', '.join(MOS_CORNERS)})")
        sfx = "_mismatch" if mismatch else ""
        p = _PASSIVE[corner]
        libs = [("cornerMOSlv.lib", f"mos_{corner}{sfx}")]
        if hv:
            libs.append(("cornerMOShv.lib", f"mos_{corner}{sfx}"))
        libs += [("cornerRES.lib", f"res_{p}{sfx}"), ("cornerCAP.lib", f"cap_{p}{sfx}")]
    return [f".lib {f} {s}" for f, s in libs]


# --- one run ---------------------------------------------------------------------------
_FATAL = re.compile(
    r"(timestep too small|singular matrix|no convergence|gmin stepping failed|"
    r"source stepping failed|simulation\(s\) aborted|^\s*error|fatal|"
    r"could not find|unknown subckt|unknown model|cannot open|can't find)",
    re.IGNORECASE,
)
_STEPPING = re.compile(r"^\s*warning:.*stepping failed", re.IGNORECASE)
_RECOVERABLE = re.compile(r"\s*warning:\s*singular matrix", re.IGNORECASE)
_CONVERGENCE = re.compile(r"(timestep too small|singular matrix|no convergence|stepping failed)",
                          re.IGNORECASE)


@dataclasses.dataclass
class Job:
    """One deck to run.  `body` is the circuit plus its .control block; the runner adds the
    title, the corner .lib lines and `.end`.  The .control block writes raw files with
    `write NAME.raw ...` (binary)."""

    name: str
    body: str
    corner: str = "tt"  # 'tt', 'ff', 'ss', 'fs', 'sf', 'tt_stat', optionally '@<T>C'
    mismatch: bool = False
    hv: bool = False
    temp: float | None = None  # °C; None keeps the simulator default (27)
    max_points: int | None = None  # per analysis; None: MAX_POINTS

    def limit(self) -> int:
        return MAX_POINTS if self.max_points is None else int(self.max_points)

    def deck_text(self) -> str:
        corner, ctemp = split_corner(self.corner)
        if ctemp is not None and self.temp is not None and ctemp != self.temp:
            raise ValueError(f"{self.name}: corner {self.corner} contradicts temp={self.temp}")
        temp = self.temp if self.temp is not None else ctemp
        lines = [f"* {self.name} (corner {self.corner}{' mismatch' if self.mismatch else ''})"]
        lines += corner_lines(corner, self.mismatch, self.hv)
        if temp is not None:
            lines.append(f".temp {temp:g}")
        # every .control block starts with the point limit: a run that would go on past it
        # (a chattering source at the minimum step) is stopped and reported, counted in
        # points, not in seconds
        for ln in self.body.strip().splitlines():
            lines.append(ln)
            if ln.strip().lower() == ".control":
                lines.append(f"stop after {self.limit()}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def key(self) -> str:
        return hashlib.sha256(self.deck_text().encode()).hexdigest()[:16]


@dataclasses.dataclass
class Result:
    name: str
    folder: Path
    plots: dict[str, list[RawPlot]]  # raw file name -> its plots
    log: str

    def vec(self, name: str, raw: str | None = None, plot: int = -1) -> np.ndarray:
        """A vector by name (case-insensitive) from one raw file (the only one when `raw`
        is None) and one plot (the last one written by default)."""
        if raw is None:
            if len(self.plots) != 1:
                raise MissingVectorError(
                    f"{self.name}: give the raw file name, the deck wrote {sorted(self.plots)}",
                    self.folder / "deck.cir")
            raw = next(iter(self.plots))
        if raw not in self.plots:
            raise MissingVectorError(f"{self.name}: no raw file '{raw}' (have {sorted(self.plots)})",
                                     self.folder / "deck.cir")
        p = self.plots[raw][plot]
        try:
            return p[name]
        except KeyError:
            raise MissingVectorError(
                f"{self.name}: vector '{name}' not in {raw} (have {', '.join(p.names)})",
                self.folder / "deck.cir") from None


# ngspice 45 evaluates the OSDI models on 2 OpenMP threads unless told otherwise, and
# OMP_NUM_THREADS does not change that: only this variable does.  The benches run one deck
# per core, so a second thread per run oversubscribes the cores 2x (measured: ~9 % less
# wall time per run alone for ~40 % more CPU time).
SPICEINIT_EXTRA = "set num_threads=1\n"

# The most points one analysis may take (ngspice's `stop after`, set in every .control
# block).  It bounds a run that never ends; it is not a speed limit: a run takes as long as
# it takes, whatever the machine's load.  The longest legitimate record here, the two-tone
# long form, takes a few 10^5 points.
MAX_POINTS = 2_000_000
_STOPPED = re.compile(r"simulation interrupted|pause requested", re.IGNORECASE)


def tran_saving(saves: Sequence[str], tran: str) -> list[str]:
    """The end of a transient deck: a .save card with `saves` (lower-cased, each once), the
    `.tran` card, and a control block that writes tran.raw.  The write is bare: it stores
    exactly the .save card's vectors, and naming them again on the write line fails past
    ngspice's argument limit (an extracted stage's ~1500 device terminals: "write: too many
    args", no raw file)."""
    saves = list(dict.fromkeys(s.lower() for s in saves))
    return [f".save {' '.join(saves)}", tran, ".control", "run", "write tran.raw", ".endc"]


def _prepare(job: Job, root: Path) -> Path:
    kit = kit_dir()
    folder = root / job.name
    folder.mkdir(parents=True, exist_ok=True)
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\n\n* padriver: one thread per run "
                                       "(sim/ngspice.py)\n" + SPICEINIT_EXTRA)
    return folder


def run(job: Job, root: Path | None = None, reuse: bool = False) -> Result:
    """Run one deck.  With `reuse`, a folder whose deck is unchanged and completed earlier
    is read back instead of simulated again."""
    root = Path(root) if root is not None else BUILD / "sim"
    exe = ngspice_bin()
    folder = _prepare(job, root)
    deck = folder / "deck.cir"
    stamp = folder / "done.json"
    key = job.key()
    if reuse and stamp.is_file() and deck.is_file():
        try:
            if json.loads(stamp.read_text()).get("key") == key:
                return _collect(job, folder, (folder / "ngspice.log").read_text())
        except (SimError, ValueError, OSError):
            pass  # fall through and simulate again
    stamp.unlink(missing_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    deck.write_text(job.deck_text())
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"  # the machine default may name another kit
    # the OSDI models run OpenMP; libgomp's default spin-wait makes parallel ngspice runs
    # starve each other (measured: parallel slower than serial), so let idle threads sleep
    env.setdefault("OMP_WAIT_POLICY", "passive")
    # does not reach ngspice 45's threads (SPICEINIT_EXTRA does) but keeps any other
    # OpenMP code in the run's process tree to one thread per run as well
    env["OMP_NUM_THREADS"] = "1"
    env["PDK_ROOT"] = str(pdk_root())
    proc = subprocess.run([exe, "-b", deck.name], cwd=folder, env=env, capture_output=True,
                          text=True)
    log = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.log").write_text(log)
    if _STOPPED.search(log):
        tail = [ln.strip() for ln in log.splitlines() if _STOPPED.search(ln)]
        raise SimError(f"{job.name}: an analysis reached the point limit ({job.limit()} points)"
                       " and was stopped", deck, tail)
    # "Warning: singular matrix" alone is the first Newton attempt failing: ngspice then
    # steps gmin/sources, and a real failure ends in "stepping failed" / "timestep too small"
    # Likewise failed gmin/source stepping is recovered when the transient-op fallback then
    # finishes successfully (the operating point is valid).
    recovered_op = "transient op finished successfully" in log.lower()
    bad = [ln.strip() for ln in log.splitlines()
           if _FATAL.search(ln) and not _RECOVERABLE.match(ln)
           and not (recovered_op and _STEPPING.search(ln))]
    if bad:
        # quote the warnings too: they say where the matrix went singular
        said = [ln.strip() for ln in log.splitlines() if _FATAL.search(ln)]
        cls = ConvergenceError if any(_CONVERGENCE.search(b) for b in said) else SimError
        raise cls(f"{job.name}: ngspice reported errors", deck, said)
    if proc.returncode != 0:
        tail = [ln for ln in log.splitlines() if ln.strip()][-10:]
        raise SimError(f"{job.name}: ngspice exited with status {proc.returncode}", deck, tail)
    res = _collect(job, folder, log)
    stamp.write_text(json.dumps({"key": key}))
    return res


def _collect(job: Job, folder: Path, log: str) -> Result:
    raws = sorted(folder.glob("*.raw"))
    if not raws:
        raise SimError(f"{job.name}: the deck wrote no raw file", folder / "deck.cir")
    plots = {}
    for r in raws:
        plots[r.name] = read_raw(r)
        for p in plots[r.name]:
            for n in p.names:
                v = p[n]
                if not np.all(np.isfinite(v)):
                    raise SimError(f"{job.name}: vector '{n}' in {r.name} has non-finite values",
                                   folder / "deck.cir")
    return Result(job.name, folder, plots, log)


# --- many runs -------------------------------------------------------------------------

class SweepError(SimError):
    """Some points of a sweep failed; `results` holds the ones that completed."""

    def __init__(self, failures: dict[str, BaseException], results: dict[str, Result]):
        self.failures = failures
        self.results = results
        msg = f"{len(failures)} of {len(failures) + len(results)} points failed:\n" + "\n".join(
            f"  - {n}: {str(e).splitlines()[0]}" for n, e in sorted(failures.items()))
        first = next(iter(failures.values()))
        msg += "\nfirst failure in full:\n" + str(first)
        super().__init__(msg)


def _run_one(args):
    job, root, reuse = args
    return run(job, root, reuse)


def default_workers() -> int:
    env = os.environ.get("PADRIVER_JOBS")
    return max(1, int(env)) if env else usable_cores()


def usable_cores() -> int:
    """The cores this process may run on (taskset / container limits), not the machine's."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # no affinity call on this platform
        return max(1, os.cpu_count() or 1)


def run_many(jobs: list[Job], root: Path | None = None, workers: int | None = None,
             progress: str | None = None, reuse: bool = False) -> dict[str, Result]:
    """Run decks in parallel over the machine's cores.  Returns {job.name: Result}.  If any
    deck fails, every other deck still runs and a SweepError lists the failures by name
    (with the completed results attached)."""
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ValueError("job names must be unique (each has its own run folder)")
    kit_dir(), ngspice_bin()  # fail early and once on a missing kit or simulator
    workers = workers or default_workers()
    results: dict[str, Result] = {}
    failures: dict[str, BaseException] = {}
    bar = None
    if progress:
        from tqdm import tqdm
        bar = tqdm(total=len(jobs), desc=progress, unit="run", mininterval=1.0)
    if workers == 1 or len(jobs) == 1:
        for j in jobs:
            try:
                results[j.name] = run(j, root, reuse)
            except SimError as e:
                failures[j.name] = e
            if bar:
                bar.update()
    else:
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as ex:
            futs = {ex.submit(_run_one, (j, root, reuse)): j.name for j in jobs}
            for f in as_completed(futs):
                try:
                    results[futs[f]] = f.result()
                except SimError as e:
                    failures[futs[f]] = e
                if bar:
                    bar.update()
    if bar:
        bar.close()
    if failures:
        raise SweepError(failures, results)
    return results
