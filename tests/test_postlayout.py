"""The output stage's post-layout bench (benches/postlayout.py), CI form: 'ci' size, tt, the
short sweep.  Until the signoff flow writes the real extraction, the "extracted" view here is
a STAND-IN made below from the schematic (series R and shunt C added by hand): it exercises
the extracted-view path and gives known-answer signs, it is not an extraction."""
import csv
import json
import math

import pytest

from padriver.benches import postlayout as pl
from padriver.gen.output_stage import PORTS, SUBCKT
from padriver.sim.ngspice import BUILD, REPO
from padriver.spec.check import check_files, evaluate
from padriver.spec.results import write_results
from padriver.spec.table import load_table

ROOT = BUILD / "postlayout" / "test"
REPORT = pl.lp.REPORTS / "power_sweep_output_stage.json"
# stand-in parasitics at the ci size (ohm, F): gate and drain series R, CS source R, node C
R_GATE, R_DRAIN, R_SOURCE, C_NODE = 50.0, 5.0, 10.0, 10e-15


def standin_extraction(text: str) -> str:
    """NOT an extraction: the schematic one level down (ports in another order, as a wrapped
    extraction may be), every MOS drain and gate behind a series R with a C to vss on the
    device side, the common-source sources behind an R to vss, a C on every port net."""
    subs = pl._subckts(text)
    inner = list(reversed(PORTS))
    body = []
    for card in subs[SUBCKT.lower()].cards:
        nodes, model = pl._instance(card)
        if model not in pl.KIT_MOS:
            body.append(" ".join(card))
            continue
        name, (d, g, s, b) = card[0], nodes
        params = [t for t in card if "=" in t]
        dd, gg = f"{name}_d", f"{name}_g"
        body += [f"rsd_{name} {d} {dd} {R_DRAIN:g}", f"rsg_{name} {g} {gg} {R_GATE:g}",
                 f"csd_{name} {dd} vss {C_NODE:g}", f"csg_{name} {gg} vss {C_NODE:g}"]
        if s == "vss":
            s = f"{name}_s"
            body.append(f"rss_{name} {s} vss {R_SOURCE:g}")
        body.append(" ".join([name, dd, gg, s, b, model, *params]))
    body += [f"cport_{p} {p} vss {C_NODE:g}" for p in inner if p != "vss"]
    return "\n".join(["* STAND-IN for tests (schematic + hand-made R/C), not an extraction",
                      f".subckt standin_core {' '.join(inner)}", *body, ".ends",
                      f".subckt {SUBCKT} {' '.join(PORTS)}",
                      f"xcore {' '.join(inner)} standin_core", ".ends", ".end"]) + "\n"


@pytest.fixture(scope="module")
def ci_run(tmp_path_factory):
    """Both views, ci size, tt, the CLI's short form (one run, shared by the tests)."""
    ROOT.mkdir(parents=True, exist_ok=True)
    pex = ROOT / "standin_pex.sp"
    pex.write_text(standin_extraction(pl.schematic_text("ci")))
    out = tmp_path_factory.mktemp("postlayout")
    data = pl.run("ci", ("tt",), pex, out, root=ROOT / "sim")
    print(f"CI form, ci size, tt: schematic {data['seconds']['schematic']:.1f} s, "
          f"stand-in extracted {data['seconds']['extracted']:.1f} s")
    return data, out


def test_schematic_reproduces_the_stage_report_at_ci_size(ci_run):
    """The ci stage, normalised, against the full-size power sweep in reports/loadpull.  The
    ci stage reads 0.3-1.1 dB low (its gate feeds and v_comp divider stay at full value,
    module note); 1.5 dB still catches a factor of 2 (3 dB) in power, e.g. a missing
    normalisation or a wrong size ratio (9.7 dB)."""
    sch = ci_run[0]["schematic"]["tt"]
    ref = {r["f_ghz"]: r for r in json.loads(REPORT.read_text())["figures"]
           if r["corner"] == "tt" and r["variant"].startswith("pmos")}
    for f in (2, 4, 6):
        assert sch[f"gain_t_{f}GHz_db"] == pytest.approx(ref[f]["g0_db"], abs=1.5), f
    r4 = ref[4.0]
    assert sch["g0_sweep_db"] == pytest.approx(r4["g0_db"], abs=1.5)
    # the report's sweep tops at 9 dBm, this one at 8.5 dBm (~0.1 dB less Pout)
    assert sch["psat_dbm"] == pytest.approx(r4["psat_dbm"], abs=1.5)
    assert sch["op1db_dbm"] == pytest.approx(r4["op1db_dbm"], abs=1.5)
    assert sch["pae_peak_pct"] == pytest.approx(100 * r4["pae_peak"], rel=0.15)
    # the raw (unnormalised) power is the ci stage's: 1/9.375 of the full one
    assert sch["psat_dbm"] - sch["psat_raw_dbm"] == pytest.approx(9.72, abs=0.01)
    assert sch["vg_v"] == pytest.approx(0.596, abs=0.02)  # same current density as full size
    # inside the SOA at the sweep top (the chain's own gate swing)
    for k, lim in (("soa_vgs_n", 1.65), ("soa_vgd_n", 1.65), ("soa_vds_n", 2.0)):
        assert 0.5 < sch[k] < lim, k


def test_delta_is_extracted_minus_schematic():
    rows = pl.side_by_side({"tt": {"psat_dbm": 16.0, "vg_v": 0.60}},
                           {"tt": {"psat_dbm": 15.5, "vg_v": 0.61}})
    d = {r["figure"]: r["delta"] for r in rows}
    assert d["psat_dbm"] == pytest.approx(-0.5) and d["vg_v"] == pytest.approx(0.01)


def test_standin_parasitics_known_signs(ci_run):
    """Series gate/drain R and node C cost gain; the source R costs current at the schematic's
    bias, so the bias search raises vg: each delta has a known sign."""
    data, out = ci_run
    sch, ext = data["schematic"]["tt"], data["extracted"]["tt"]
    assert ext["vg_v"] > sch["vg_v"] + 1e-3
    assert ext["iq_at_schematic_vg_ma"] < sch["iq_at_schematic_vg_ma"] - 0.05
    assert ext["iq_ma"] == pytest.approx(sch["iq_ma"])
    for f in (2, 4, 6):
        assert ext[f"gain_t_{f}GHz_db"] < sch[f"gain_t_{f}GHz_db"] - 0.05, f
    # the table carries the same deltas, in CSV and Markdown
    table = (out / "postlayout_table.csv").read_text().splitlines()
    row = next(l for l in table if l.startswith("tt,gain_t_6GHz_db,"))
    s, e, dlt = map(float, row.split(",")[3:6])
    assert dlt == pytest.approx(e - s, abs=1e-4) and dlt < 0
    assert "| extracted | delta |" in (out / "postlayout_table.md").read_text()
    # devices found through the wrapper's hierarchy, at their device-side nets
    devs, n_rc = pl.read_netlist((ROOT / "standin_pex.sp").read_text())
    assert len(devs) == 6 and n_rc > 0
    assert all(d.name.startswith("xcore.") and d.g.startswith("xcore.") for d in devs)


def test_result_file_is_what_check_reads(ci_run):
    _, out = ci_run
    f = out / "results_postlayout.json"
    data = json.loads(f.read_text())
    assert data["bench"] == "postlayout:ci"
    rows = {r["row"] for r in data["results"]}
    assert {"stage_gain_ss", "stage_psat", "stage_psat_minus_op1db", "stage_pae_peak",
            "soa_vgs_n", "soa_vds_n"} <= rows
    assert all(r["where"].startswith("extracted") for r in data["results"])
    recs = evaluate([str(f)], benches=["postlayout"], corners=["tt"])
    assert all(r["status"] in ("PASS", "FAIL") for r in recs)  # none missing at tt


def _rows():
    return [r for r in load_table() if "postlayout" in r.benches]


@pytest.mark.parametrize("name", [r.name for r in _rows()])
def test_check_fails_just_past_each_limit(ci_run, tmp_path, capsys, name):
    """Synthetic figures from the table's limits through the bench's own result writer: all
    on their limit passes, one just past it (above a max, below a min) fails that row."""
    rows = {r.name: r for r in _rows()}
    key = {row: k for k, row in pl.ROWS.items()}
    base = dict(ci_run[0]["extracted"]["tt"])
    for r in rows.values():
        base[key[r.name]] = r.limit
    setup = pl.Setup.for_size("ci")
    path = tmp_path / "results_postlayout.json"
    write_results(path, "postlayout:ci", pl.results({"tt": base}, setup))
    assert check_files([str(path)], benches=["postlayout"], corners=["tt"]) == 0
    r = rows[name]
    eps = 1e-3 * max(1.0, abs(r.limit))
    base[key[name]] = r.limit + (eps if r.kind == "max" else -eps)
    write_results(path, "postlayout:ci", pl.results({"tt": base}, setup))
    capsys.readouterr()
    assert check_files([str(path)], benches=["postlayout"], corners=["tt"]) == 1
    fails = [l for l in capsys.readouterr().out.splitlines() if l.rstrip().endswith("FAIL")]
    assert len(fails) == 1 and fails[0].startswith(name + " ")


def test_extracted_view_refuses_a_netlist_without_parasitics(tmp_path, capsys):
    text = pl.schematic_text("ci")
    with pytest.raises(pl.NetlistError, match="parasitic"):
        pl.measure(text, "extracted", pl.Setup.for_size("ci"), root=tmp_path)
    assert not any(tmp_path.iterdir())  # refused before any simulation
    f = tmp_path / "not_pex.sp"
    f.write_text(text)
    assert pl.main(["--size", "ci", "--pex", str(f), "--out", str(tmp_path / "o")]) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "parasitic" in err
    assert not (tmp_path / "o" / "results_postlayout.json").exists()


def test_netlist_with_other_ports_is_refused():
    text = pl.schematic_text("ci").replace("+ inp inn outp", "+ inn inp outp", 1)
    with pytest.raises(pl.NetlistError, match="ports"):
        pl.read_netlist(text)


def test_stage_limits_follow_the_chain_budget():
    """The rows' limits, recomputed from the committed budget they were derived from (set once;
    a changed budget shows up here, never through what a layout measures)."""
    rows = {r.name: r for r in load_table()}
    chain = REPO / "reports" / "chain"
    flow = [r for r in csv.DictReader((chain / "power_flow.csv").open()) if r["corner"] == "tt"
            and float(r["f_ghz"]) in (2.0, 4.0, 6.0)]
    budget_gain = min(float(r["output_stage_gain_db"]) for r in flow)
    loss = json.loads((chain / "design.json").read_text())["networks"]["tmn_out"][
        "winding_loss_max_dB"]
    mismatch = -10 * math.log10(1 - 10 ** (-10.0 / 10))  # gamma_opt_out <= -10 dB
    assert rows["gamma_opt_out"].limit == -10.0 and rows["psat"].limit == 10.0
    assert rows["stage_gain_ss"].limit == pytest.approx(budget_gain, abs=0.05)
    assert rows["stage_psat"].limit == pytest.approx(10.0 + loss + mismatch, abs=0.05)
    eta = 10 ** (-(loss + mismatch) / 10)
    assert rows["stage_pae_peak"].limit == pytest.approx(rows["pae_peak"].limit / eta, abs=0.05)
    assert rows["stage_psat_minus_op1db"].limit == rows["psat_minus_op1db"].limit
    for name in ("stage_gain_ss", "stage_psat", "stage_psat_minus_op1db", "stage_pae_peak"):
        assert rows[name].benches == ("postlayout",) and rows[name].corners == ("tt", "ff", "ss")
    assert all("postlayout" in r.benches for n, r in rows.items() if n.startswith("soa_"))
