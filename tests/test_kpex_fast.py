"""kpex's speed patches (signoff/kpex_fast.py): the patched run writes the stock netlist.

Held three ways: the patched functions against kpex's own on random inputs
(tests/kpex_patch_units.py, in the extraction venv); stock and patched kpex on one LVS
result of the same flat layout, the tiny cell and the ci-size output stage, netlists compared
element for element (values within 0.1 %); and the wrapper refusing a klayout-pex it was not written for.
"""
from __future__ import annotations

import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from padriver.flows import signoff as so
from padriver.signoff import kpex_fast
from padriver.sim.spice_text import _element, statements

HERE = Path(__file__).resolve().parent
REL = 1e-3  # the equality the issue asks: element for element, values within 0.1 %


def elements(text: str) -> tuple[list[str], dict, Counter]:
    """(subcircuit line, {(kind, node pair): value} of the parasitics, device lines) of one
    extracted netlist.  Two parasitics of a kind on one node pair are summed (parallel)."""
    head, par, dev = [], {}, Counter()
    for ln in statements(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            head.append(ln)
            continue
        if low.startswith("."):
            continue
        kind, nodes, _, _, value = _element(ln)
        if kind in ("R", "C"):
            key = (kind, tuple(sorted(nodes)))
            par[key] = par.get(key, 0.0) + value
        else:
            dev[" ".join(ln.split()[1:])] += 1  # the device's name may differ, not its line
    return head, par, dev


def differences(a: str, b: str, rel: float = REL) -> list[str]:
    """What differs between two extracted netlists (empty: equal within `rel`)."""
    (ha, pa, da), (hb, pb, db) = elements(a), elements(b)
    out = []
    if ha != hb:
        out.append(f"subcircuit lines differ: {ha} vs {hb}")
    for k in sorted(set(pa) | set(pb)):
        if k not in pa or k not in pb:
            out.append(f"{k[0]} {' '.join(k[1])} only in the {'first' if k in pa else 'second'}")
        elif abs(pa[k] - pb[k]) > rel * max(abs(pa[k]), abs(pb[k])):
            out.append(f"{k[0]} {' '.join(k[1])}: {pa[k]:.6g} vs {pb[k]:.6g}")
    if da != db:
        out.append(f"devices differ: {sorted((da - db).elements())[:3]} vs "
                   f"{sorted((db - da).elements())[:3]}")
    return out


def _kpex(flat: Path, cdl: Path, top: str, out: Path, stock: bool,
          lvsdb: Path | None = None) -> tuple[Path, Path]:
    """kpex on `flat` (or on the LVS database `lvsdb` of an earlier run); its unreduced and
    TICER netlists."""
    kpex = so.ensure_pex_venv()
    cmd = so.kpex_command(kpex, flat, cdl, top, out, 1, stock=stock, lvsdb=lvsdb)
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=out.parent)
    found = sorted(out.glob(f"*__{top}/{top}_k25d_pex_netlist.spice"))
    assert proc.returncode == 0 and len(found) == 1, so._error_lines(proc.stdout + proc.stderr)
    return found[0], found[0].with_name(f"{top}_k25d_pex_netlist_reduced.spice")


def _both(flat: Path, cdl: Path, top: str, d: Path):
    """Patched kpex on the flat layout, then stock kpex on the patched run's LVS database:
    one LVS result for both, since kpex's LVS orders the devices differently from run to
    run and the device-terminal nodes (<net>.P<n>.<layer>) are numbered in that order."""
    pf, pr = _kpex(flat, cdl, top, d / "patched", stock=False)
    sf, sr = _kpex(flat, cdl, top, d / "stock", stock=True, lvsdb=_lvsdb(pf, top))
    return (sf, sr), (pf, pr)


def _lvsdb(netlist: Path, top: str) -> Path:
    db = netlist.with_name(f"{top}.lvsdb.gz")
    assert db.is_file(), f"kpex left no LVS database beside {netlist}"
    return db


def test_patched_functions_equal_kpex_own():
    """Random inputs (fixed seed, counted cases), ties included: the indexed merge picks the
    same capacitor, the skipping clip gives the same contours to the bit, summarize runs
    once."""
    py = so.ensure_pex_venv().parent / "python"
    proc = subprocess.run([str(py), str(HERE / "kpex_patch_units.py"), "1", "300"],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    lines = {}
    for ln in proc.stdout.splitlines():
        name, verdict, count = ln.rsplit(" ", 2)
        lines[name] = (verdict, int(count))
    assert set(lines) == set(kpex_fast.SOURCE_SHA256)
    assert all(v == "same" and n >= 1 for v, n in lines.values()), lines
    assert lines["Area.clipped_to_cell"][1] > 1000


def test_patched_kpex_writes_the_stock_netlist_tiny(tmp_path):
    """The tiny sign-off cell (tests/signoff_cell.py): stock and patched kpex, same flat
    layout, same options; both the unreduced and TICER's netlist equal."""
    proc = subprocess.run([so.python_exe(), str(HERE / "signoff_cell.py"), "draw", "--out",
                           str(tmp_path)], capture_output=True, text=True, env=so._tool_env())
    assert proc.returncode == 0, proc.stderr
    flat = so.flatten(tmp_path / "tiny.gds", "tiny", tmp_path / "flat" / "tiny.gds")
    (sf, sr), (pf, pr) = _both(flat, tmp_path / "tiny.cdl", "tiny", tmp_path)
    for s, p in ((sf, pf), (sr, pr)):
        assert differences(s.read_text(), p.read_text()) == []
        assert elements(s.read_text())[1], "no parasitics: nothing was compared"


def test_patched_kpex_writes_the_stock_netlist_ci(stage_ci, tmp_path):
    """The ci-size output stage as CI extracts it (patched, tests/conftest.py) against stock
    kpex on the same flat layout's LVS database (that run's, see _both)."""
    run = stage_ci["run"] / "pex"
    flat = run / "flat" / "pa_output_stage.gds"
    patched = run / "kpex" / "pa_output_stage__pa_output_stage"
    lvsdb = _lvsdb(patched / "pa_output_stage_k25d_pex_netlist.spice", "pa_output_stage")
    sf, sr = _kpex(flat, stage_ci["cdl"], "pa_output_stage", tmp_path / "stock", stock=True,
                   lvsdb=lvsdb)
    for s, name in ((sf, "pa_output_stage_k25d_pex_netlist.spice"),
                    (sr, "pa_output_stage_k25d_pex_netlist_reduced.spice")):
        a, b = s.read_text(), (patched / name).read_text()
        diff = differences(a, b)
        assert diff == [], f"{len(diff)} differences, e.g. {diff[:5]}"
        assert len(elements(a)[1]) > 1000


def test_comparison_catches_a_value_just_past_its_tolerance():
    base = ".SUBCKT t a b\nC1 a b 1e-15\nR1 a c 10\nM1 a b c c sg13_lv_nmos w=1u l=0.13u\n.ENDS\n"
    assert differences(base, base) == []
    at = base.replace("C1 a b 1e-15", "C1 a b 1.0009e-15")
    past = base.replace("C1 a b 1e-15", "C1 a b 1.0011e-15")
    assert differences(base, at) == [] and differences(at, base) == []
    assert differences(base, past) and differences(past, base)  # both orders
    assert differences(base, base.replace("R1 a c 10", "R1 a d 10"))  # an element moved
    assert differences(base, base.replace("w=1u", "w=1.1u"))  # a device changed
    assert differences(base, base.replace("C1 a b 1e-15\n", ""))  # an element lost


def _fake_kpex(root: Path, version: str, sources: bool) -> Path:
    """A stand-in klayout_pex package (shadows the installed one on PYTHONPATH)."""
    pkg = root / "klayout_pex"
    (pkg / "rcx25").mkdir(parents=True)
    (pkg / "__init__.py").write_text("")
    (pkg / "version.py").write_text(f'__version__ = "{version}"\n')
    (pkg / "rcx25" / "__init__.py").write_text("")
    if sources:  # same names as kpex's, other bodies
        (pkg / "rcx25" / "extraction_results.py").write_text(
            "class ExtractionResults:\n    def summarize(self):\n        return None\n"
            "def merged_small_capacitances(c, n, m):\n    return c\n"
            "class NetCoupleKey:\n    pass\n")
        (pkg / "rcx25" / "capacitance_distributor.py").write_text(
            "class Area:\n    def clipped_to_cell(self, sites, index, origin):\n"
            "        return self\n"
            "def clip(c, nx, ny, k):\n    return c\n")
    return root


@pytest.mark.parametrize("version,sources,says", [
    ("0.6.13", False, "written for klayout-pex 0.6.12, found 0.6.13"),
    ("0.6.12", True, "other sources of ExtractionResults.summarize, "
                     "merged_small_capacitances, Area.clipped_to_cell"),
])
def test_wrapper_refuses_a_kpex_it_was_not_written_for(tmp_path, version, sources, says):
    py = so.ensure_pex_venv().parent / "python"
    env = {**os.environ, "PYTHONPATH": str(_fake_kpex(tmp_path, version, sources))}
    for args in (["--check"], ["extract", "--help"]):
        proc = subprocess.run([str(py), kpex_fast.__file__, *args], capture_output=True,
                              text=True, env=env)
        assert proc.returncode == 2 and says in proc.stderr, (args, proc.stderr)
    # and the installed one is the one it was written for
    proc = subprocess.run([str(py), kpex_fast.__file__, "--check"], capture_output=True,
                          text=True)
    assert proc.returncode == 0 and "patches apply" in proc.stdout, proc.stderr


def test_flow_runs_the_patched_kpex():
    cmd = so.kpex_command(Path("/v/bin/kpex"), Path("x.gds"), Path("x.cdl"), "x", Path("o"), 1)
    assert cmd[:3] == ["/v/bin/python", kpex_fast.__file__, "extract"]
    stock = so.kpex_command(Path("/v/bin/kpex"), Path("x.gds"), Path("x.cdl"), "x", Path("o"),
                            1, stock=True)
    assert stock[:2] == ["/v/bin/kpex", "extract"] and stock[1:] == cmd[2:]
    again = so.kpex_command(Path("/v/bin/kpex"), Path("x.gds"), Path("x.cdl"), "x", Path("o"),
                            1, stock=True, lvsdb=Path("d.lvsdb.gz"))
    assert "--gds" not in again and "--schematic" not in again
    assert again[again.index("--lvsdb") + 1] == "d.lvsdb.gz"
    assert so.KPEX_VERSION == kpex_fast.KPEX_VERSION
