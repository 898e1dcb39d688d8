"""The output stage's post-layout bench (benches/postlayout.py), CI form: 'ci' size, tt, the
short sweep, on the signoff flow's extraction of the generated layout (tests/conftest.py:
stage_ci).  Its result file is left in build/postlayout/test for the spec gate
(flows/ci_check.py), which holds the post-layout rows at tt."""
import csv
import json
import math

import pytest

from padriver.benches import postlayout as pl
from padriver.sim.ngspice import BUILD, REPO
from padriver.spec.check import check_files, evaluate
from padriver.spec.results import write_results
from padriver.spec.table import load_table

OUT = BUILD / "postlayout" / "test"
REPORT = pl.lp.REPORTS / "power_sweep_output_stage.json"


@pytest.fixture(scope="module")
def ci_run(stage_ci):
    """Both views, ci size, tt, the CLI's short form (one run, shared by the tests)."""
    pex = stage_ci["pex"]
    unreduced = pex.with_name(pex.stem + "_unreduced.sp")
    data = pl.run("ci", ("tt",), pex, OUT, root=OUT / "sim", unreduced=unreduced)
    print(f"CI form, ci size, tt: schematic {data['seconds']['schematic']:.1f} s, "
          f"extracted {data['seconds']['extracted']:.1f} s")
    print((OUT / "postlayout_table.md").read_text())
    return data, OUT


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


def test_extraction_costs_what_parasitics_must(ci_run):
    """Known signs of real parasitics: source and drain wiring resistance costs current at
    the schematic's bias (so the bias search raises vg), and wiring C and gate poly R cost
    gain, more at 6 GHz than at 2 GHz."""
    data, out = ci_run
    sch, ext = data["schematic"]["tt"], data["extracted"]["tt"]
    assert ext["vg_v"] > sch["vg_v"] + 1e-3
    assert ext["iq_at_schematic_vg_ma"] < sch["iq_at_schematic_vg_ma"] - 0.05
    assert ext["iq_ma"] == pytest.approx(sch["iq_ma"])
    d = {f: ext[f"gain_t_{f}GHz_db"] - sch[f"gain_t_{f}GHz_db"] for f in (2, 4, 6)}
    assert all(v < -0.05 for v in d.values()), d
    assert d[6] < d[2], d
    # the table carries the same deltas, in CSV and Markdown
    table = (out / "postlayout_table.csv").read_text().splitlines()
    row = next(l for l in table if l.startswith("tt,gain_t_6GHz_db,"))
    s, e, dlt = map(float, row.split(",")[3:6])
    assert dlt == pytest.approx(e - s, abs=1e-4) and dlt < 0
    assert "| extracted | delta |" in (out / "postlayout_table.md").read_text()


def test_transient_gain_matches_ac_in_both_views(ci_run):
    """The bench's small-signal G_T (a transient's Fourier reduction) against an AC analysis
    of the same bench (no reduction code shared): 0.2 dB catches a factor of 2 in power (3
    dB), a wrong source or load normalisation and a swapped port."""
    data, _ = ci_run
    for view in pl.VIEWS:
        fs = data[view]["tt"]
        for f in (2, 4, 6):
            assert fs[f"gain_t_{f}GHz_db"] == pytest.approx(fs[f"gain_ac_{f}GHz_db"], abs=0.2), \
                (view, f)


def test_reduced_extraction_matches_the_unreduced(ci_run):
    """kpex's TICER reduction (flows/signoff.py REDUCE_TAU) against the extraction before it,
    by the AC gain at 2, 4, 6 GHz: within 0.05 dB, while the extraction itself moves the gain
    by more than 0.05 dB (so the check could see a reduction that dropped the parasitics)."""
    data, _ = ci_run
    ext, sch = data["extracted"]["tt"], data["schematic"]["tt"]
    for f in (2, 4, 6):
        red, full = ext[f"gain_ac_{f}GHz_db"], ext[f"gain_ac_unreduced_{f}GHz_db"]
        assert red == pytest.approx(full, abs=0.05), f
    assert abs(ext["gain_ac_6GHz_db"] - sch["gain_ac_6GHz_db"]) > 0.05


@pytest.fixture(scope="module")
def reduction_ci(ci_run, stage_ci):
    """The reduction after TICER held on every figure (ci size, tt): the reduced view's runs
    are ci_run's, reused; TICER's netlist runs the same points."""
    pex = stage_ci["pex"]
    return pl.reduction_check("ci", ("tt",), pex, pex.with_name(pex.stem + "_ticer.sp"),
                              OUT, root=OUT / "sim")


def test_reduction_moves_no_figure_past_its_limit(reduction_ci, stage_ci):
    """signoff/reduce.py against TICER's netlist: every figure of the bench within 0.05 dB,
    0.1 deg or 0.2 %, while the reduction removed most capacitors."""
    data = reduction_ci
    bad = [r for r in data["rows"] if not r["ok"]]
    assert data["ok"] and not bad, bad
    figs = {r["figure"] for r in data["rows"]}
    assert {"gain_t_6GHz_db", "gain_chain_6GHz_db", "psat_dbm", "op1db_dbm", "pae_peak_pct",
            "ampm_to_op1db_deg", "soa_vds_n", "rin_6GHz_ohm", "cin_6GHz_ff", "vg_v"} <= figs
    st = json.loads((stage_ci["run"] / "pex.json").read_text())["stats"]
    assert st["C"] < 0.5 * st["ticer"]["C"] and st["R"] <= st["ticer"]["R"]
    assert st["C_total"] == pytest.approx(st["ticer"]["C_total"], rel=1e-6, abs=0)
    print(f"reduction: C {st['ticer']['C']} -> {st['C']}, R {st['ticer']['R']} -> {st['R']}; "
          f"largest move against its limit: {data['worst']}")


@pytest.mark.parametrize("key,ref,lim", [("gain_t_6GHz_db", 8.0, 0.05),
                                         ("psat_dbm", 15.0, 0.05),
                                         ("ampm_to_op1db_deg", 2.0, 0.1),
                                         ("pae_peak_pct", 47.0, 0.094),
                                         ("soa_vds_n", 1.4, 0.0028),
                                         ("soa_vds_p", 1e-4, 1e-3),
                                         ("rin_6GHz_ohm", 420.0, 0.84)])
def test_reduction_limits_just_past_each_side(key, ref, lim):
    """Each kind of figure at its limit passes, just past it fails, above and below; one
    figure past while the others hold fails the verdict."""
    other = {"vg_v": 0.6, "psat_dbm": 15.0}
    for sign in (1, -1):
        at = pl.compare_reduction({"tt": {**other, key: ref + sign * lim * 0.999}},
                                  {"tt": {**other, key: ref}})
        past = pl.compare_reduction({"tt": {**other, key: ref + sign * lim * 1.001}},
                                    {"tt": {**other, key: ref}})
        assert all(r["ok"] for r in at)
        assert [r["figure"] for r in past if not r["ok"]] == [key]
        assert sum(r["ok"] for r in past) == len(past) - 1


def test_reduction_worst_is_the_largest_against_its_limit(tmp_path, monkeypatch):
    """The reported worst figure is the greatest |delta| / limit, in both orders."""
    figs = [("gain_t_2GHz_db", 0.01), ("gain_t_6GHz_db", 0.04)]
    for order in (figs, figs[::-1]):
        red = {"tt": {k: 10.0 + d for k, d in order}}
        tic = {"tt": {k: 10.0 for k, _ in order}}
        monkeypatch.setattr(pl, "measure", lambda text, view, setup, corners, pin, root,
                            _it=iter([red, tic]): next(_it))
        monkeypatch.setattr(pl.Setup, "for_size", classmethod(lambda cls, size: None))
        monkeypatch.setattr(pl, "check_view", lambda text, view: None)
        pex = tmp_path / "a.sp"
        pex.write_text("")
        data = pl.reduction_check("ci", ("tt",), pex, pex, tmp_path / "out")
        assert data["worst"]["figure"] == "gain_t_6GHz_db" and data["ok"]


def test_reduction_check_refuses_a_missing_or_nonfinite_figure():
    with pytest.raises(KeyError):
        pl.compare_reduction({"tt": {"psat_dbm": 15.0}}, {"tt": {}})
    with pytest.raises(ValueError):
        pl.compare_reduction({"tt": {"psat_dbm": float("nan")}}, {"tt": {"psat_dbm": 15.0}})
    with pytest.raises(ValueError):
        pl.compare_reduction({"tt": {}}, {"tt": {}})


def test_reduction_check_without_its_input_is_an_error(stage_ci, tmp_path, capsys):
    """No TICER netlist beside the given one, or an empty one: exit 2 with one line."""
    pex = tmp_path / "x_pex.sp"
    pex.write_text(stage_ci["pex"].read_text())
    args = ["--size", "ci", "--reduction-check", "--pex", str(pex), "--out", str(tmp_path / "o"),
            "--root", str(tmp_path / "r")]
    assert pl.main(args) == 2 and "no TICER netlist" in capsys.readouterr().err
    (tmp_path / "x_pex_ticer.sp").write_text("")
    assert pl.main(args) == 2 and "reduction check" in capsys.readouterr().err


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
