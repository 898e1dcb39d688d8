"""Faults planted on copies of the generated ci-size output stage (layout and netlists), each
caught by the gate it names: a poly and a Metal1 spacing cut by DRC (naming Gat.b / M1.b), a
drain-source short, an opened drain column and a mis-sized device by LVS; faults in the LVS
netlist alone (a W and an L just past the compare's tolerance, two ports swapped) that only
LVS can see, the layout being the design's (DRC clean); an extraction with its parasitics
stripped by the post-layout bench.  The unfaulted stage passes every one of these gates
(tests/conftest.py: stage_ci; test_signoff.test_output_stage_ci_signs_off).  The planting is
in tests/layout_faults.py (deliberate test bugs); the guard-ring gaps are planted in
tests/test_layout_rings.py."""
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import layout_faults as faults
from padriver.flows import signoff as so
from padriver.gen.output_stage import PORTS

TOP = "pa_output_stage"


@pytest.fixture(scope="module")
def runs(stage_ci, tmp_path_factory):
    """Every planted copy through its gate, in parallel."""
    d = tmp_path_factory.mktemp("stage_faults")
    gds, cdl = stage_ci["gds"], stage_ci["cdl"]
    planted = {f: faults.plant(gds, d, f, TOP) for f in faults.FAULTS}
    # mis-sized in the layout: the generator run with one CS unit finger wider per side,
    # checked against the design's netlist
    wide = faults.planted_path(d, "wide_layout")
    code = ("# deliberate test bug: the stage drawn with its CS device one finger too wide\n"
            "import dataclasses, sys\n"
            "from padriver.gen.output_stage import sized_params\n"
            "from padriver.layout.output_stage import build\n"
            "p = sized_params('ci')\n"
            "q = dataclasses.replace(p, w_cs=p.w_cs + 2 * p.wf)\n"
            "build(q).write(sys.argv[1])\n")
    proc = subprocess.run([sys.executable, "-c", code, str(wide)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-2000:]
    # mis-sized in the netlist: the first cascode device 10 % wider than drawn
    text = cdl.read_text()
    m = re.search(r"^(Mmcasp .* w=)(\S+?)u", text, re.M)
    assert m, "no Mmcasp line in the LVS netlist"
    wider = f"{float(m.group(2)) * 1.1:.4g}"
    bad_cdl = faults.planted_netlist(
        d, "wide_netlist", text.replace(m.group(0), f"{m.group(1)}{wider}u", 1),
        f"Mmcasp w={m.group(2)}u -> {wider}u (10 % wider than drawn)")
    jobs = {"poly_space": ("drc", planted["poly_space"][0], cdl),
            "m1_space": ("drc", planted["m1_space"][0], cdl),
            "ds_short": ("lvs", planted["ds_short"][0], cdl),
            "open_column": ("lvs", planted["open_column"][0], cdl),
            "wide_layout": ("lvs", wide, cdl),
            "wide_netlist": ("lvs", gds, bad_cdl)}
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {k: ex.submit(so.drc, g, TOP, d / k) if step == "drc"
                else ex.submit(so.lvs, g, c, TOP, d / k, ports=PORTS)
                for k, (step, g, c) in jobs.items()}
        out = {k: f.result() for k, f in futs.items()}
    for k, r in out.items():
        print(k, planted.get(k, ("", ""))[1], "->", r.line())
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


@pytest.fixture(scope="module")
def netlist_runs(stage_ci, tmp_path_factory):
    """LVS of the stage's own layout against copies of its LVS netlist, each run once: an
    undamaged copy, and one fault each that only LVS can see.  The deck sets no tolerance for
    MOS, so KLayout's relative ~1e-6 applies (kit and tool notes, LVS): 44 -> 44.0001 um is just past it."""
    d = tmp_path_factory.mktemp("stage_netlist_faults")
    text = stage_ci["cdl"].read_text()
    lines = text.splitlines(keepends=True)

    def edit(device: str, old: str, new: str) -> str:
        i = next(i for i, ln in enumerate(lines) if ln.startswith(device + " "))
        assert f" {old} " in lines[i], lines[i]  # the size the design has
        return "".join(lines[:i] + [lines[i].replace(f" {old} ", f" {new} ", 1)] + lines[i + 1:])

    sub = f".SUBCKT {TOP} {' '.join(PORTS)}"
    assert sub in text  # the schematic's order is the generator's
    swapped = list(PORTS)
    swapped[0], swapped[1] = swapped[1], swapped[0]
    cdls = {
        # the output cascode (outp side), W 44 um
        "w_past_tolerance": faults.planted_netlist(
            d, "w_past_tolerance", edit("Mmcasp", "w=44u", "w=44.0001u"),
            "Mmcasp w=44u -> 44.0001u, just past LVS's tolerance"),
        # the other output cascode (outn side), L 0.13 um
        "l_past_tolerance": faults.planted_netlist(
            d, "l_past_tolerance", edit("Mmcasn", "l=0.13u", "l=0.1301u"),
            "Mmcasn l=0.13u -> 0.1301u, just past LVS's tolerance"),
        "ports_swapped": faults.planted_netlist(
            d, "ports_swapped", text.replace(sub, f".SUBCKT {TOP} {' '.join(swapped)}", 1),
            f"ports {PORTS[0]} and {PORTS[1]} swapped in the .SUBCKT line"),
    }
    control = d / "undamaged.cdl"  # the same header form, nothing planted
    control.write_text("* undamaged copy of the stage's LVS netlist (the control)\n" + text)
    cdls["control"] = control
    with ThreadPoolExecutor(len(cdls)) as ex:
        futs = {k: ex.submit(so.lvs, stage_ci["gds"], c, TOP, d / f"lvs_{k}", ports=PORTS)
                for k, c in cdls.items()}
        out = {k: f.result() for k, f in futs.items()}
    for k, r in out.items():
        print(k, "->", r.line())
    return out


def test_netlist_control_copy_matches(netlist_runs):
    r = netlist_runs["control"]
    assert r.match and r.port_order_ok, r.line()


@pytest.mark.parametrize("fault,device,drawn,planted", [
    ("w_past_tolerance", "MCASP", "W=44)", "W=44.0001)"),
    ("l_past_tolerance", "MCASN", "L=0.13 ", "L=0.1301 ")])
def test_lvs_alone_catches_a_size_just_past_tolerance(netlist_runs, stage_ci, fault, device,
                                                      drawn, planted):
    r = netlist_runs[fault]
    assert not r.match and not r.congratulations, r.line()
    assert r.exit_code == 0 and r.port_order_ok  # a complete run; the sizes decide
    # KLayout pairs the device by its nets and flags its parameters: both sizes named
    lay, sch = next(((m.split(" vs ")) for m in r.mismatches
                     if m.startswith("device parameters") and device in m.upper()),
                    (None, None))
    assert lay and drawn in lay and planted in sch, r.mismatches
    # the layout is the design's: DRC of it is clean, both decks checked whole
    drc = stage_ci["summary"]["drc"]
    assert drc["verdict"] == "clean" and drc["rules"] == so.DRC_RULES, drc.get("violations")


def test_lvs_alone_catches_two_swapped_ports(netlist_runs, stage_ci):
    r = netlist_runs["ports_swapped"]
    assert r.congratulations  # the kit's compare pairs pins by name: it says "match"...
    assert not r.match and not r.port_order_ok  # ...the flow's port-order check does not
    swapped = [PORTS[1], PORTS[0], *PORTS[2:]]
    for order in (swapped, PORTS):
        assert f"({' '.join(order)})" in r.line() and f"({' '.join(order)})" in r.mismatches[0]
    drc = stage_ci["summary"]["drc"]
    assert drc["verdict"] == "clean" and drc["rules"] == so.DRC_RULES, drc.get("violations")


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
