"""Faults planted on copies of the generated ci-size output stage (layout and netlists), each
caught by the gate it names: a poly and a Metal1 spacing cut by DRC (naming Gat.b / M1.b), a
drain-source short, an opened drain column and a mis-sized device by LVS, an extraction with
its parasitics stripped by the post-layout bench.  The unfaulted stage passes every one of
these gates (tests/conftest.py: stage_ci; test_signoff.test_output_stage_ci_signs_off).
The guard-ring gaps are planted in tests/test_layout_rings.py."""
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from padriver.flows import signoff as so
from padriver.layout import faults

TOP = "pa_output_stage"


@pytest.fixture(scope="module")
def runs(stage_ci, tmp_path_factory):
    """Every planted copy through its gate, in parallel."""
    d = tmp_path_factory.mktemp("stage_faults")
    gds, cdl = stage_ci["gds"], stage_ci["cdl"]
    planted = {f: faults.plant(gds, d / f"{f}.gds", f, TOP) for f in faults.FAULTS}
    # mis-sized in the layout: the generator run with one CS unit finger wider per side,
    # checked against the design's netlist
    wide = d / "wide"
    code = ("import dataclasses, sys\n"
            "from padriver.gen.output_stage import sized_params\n"
            "from padriver.layout.output_stage import build\n"
            "p = sized_params('ci')\n"
            "q = dataclasses.replace(p, w_cs=p.w_cs + 2 * p.wf)\n"
            "build(q).write(sys.argv[1])\n")
    wide.mkdir()
    proc = subprocess.run([sys.executable, "-c", code, str(wide / f"{TOP}.gds")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-2000:]
    # mis-sized in the netlist: the first cascode device 10 % wider than drawn
    text = cdl.read_text()
    m = re.search(r"^(Mmcasp .* w=)(\S+?)u", text, re.M)
    assert m, "no Mmcasp line in the LVS netlist"
    bad_cdl = d / "wide_netlist.cdl"
    bad_cdl.write_text(text.replace(m.group(0), f"{m.group(1)}{float(m.group(2)) * 1.1:.4g}u", 1))
    jobs = {"poly_space": ("drc", d / "poly_space.gds", cdl),
            "m1_space": ("drc", d / "m1_space.gds", cdl),
            "ds_short": ("lvs", d / "ds_short.gds", cdl),
            "open_column": ("lvs", d / "open_column.gds", cdl),
            "wide_layout": ("lvs", wide / f"{TOP}.gds", cdl),
            "wide_netlist": ("lvs", gds, bad_cdl)}
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {k: ex.submit(so.drc, g, TOP, d / k) if step == "drc"
                else ex.submit(so.lvs, g, c, TOP, d / k) for k, (step, g, c) in jobs.items()}
        out = {k: f.result() for k, f in futs.items()}
    for k, r in out.items():
        print(k, planted.get(k, ""), "->", r.line())
    return out


@pytest.mark.parametrize("fault,rule", [("poly_space", "Gat.b"), ("m1_space", "M1.b")])
def test_drc_names_the_planted_spacing_cut(runs, fault, rule):
    r = runs[fault]
    assert not r.clean and r.exit_code == 1
    assert rule in r.violations, r.violations


@pytest.mark.parametrize("fault", ["ds_short", "open_column", "wide_layout", "wide_netlist"])
def test_lvs_catches_the_planted_fault(runs, fault):
    r = runs[fault]
    assert not r.match and not r.congratulations, r.line()
    assert r.exit_code == 0  # the kit's LVS exits 0 on a mismatch: the verdict is ours
    assert r.mismatches, r.line()


def test_lvs_reports_both_widths_of_a_mis_sized_device(runs, stage_ci):
    from padriver.gen.output_stage import sized_params
    p = sized_params("ci")
    w = {"cs": p.w_cs * 1e6, "cs_wide": (p.w_cs + 2 * p.wf) * 1e6}
    lay = " ".join(runs["wide_layout"].mismatches)
    assert f"W={w['cs_wide']:.4g}" in lay and f"W={w['cs']:.4g}" in lay, lay
    # a netlist device wider than drawn: KLayout leaves the device unpaired and names the
    # nets it could not pair, the mis-sized cascode's (Mmcasp: outp gcas midp)
    net = " ".join(runs["wide_netlist"].mismatches).upper()
    assert all(n in net for n in ("GCAS", "MIDP", "OUTP")), net


def test_postlayout_refuses_the_stripped_extraction(stage_ci, tmp_path):
    from padriver.benches import postlayout as pl
    text = stage_ci["pex"].read_text()
    body = text.split(".SUBCKT", 1)[1]
    stripped = text.split(".SUBCKT", 1)[0] + ".SUBCKT" + "\n".join(
        ln for ln in body.splitlines() if not re.match(r"[RC]", ln))
    assert pl.read_netlist(stripped)[0]  # still the stage with its devices...
    with pytest.raises(pl.NetlistError, match="not a parasitic extraction"):
        pl.measure(stripped, "extracted", pl.Setup.for_size("ci"), root=tmp_path)
    assert not any(tmp_path.iterdir())  # ...refused before any simulation
