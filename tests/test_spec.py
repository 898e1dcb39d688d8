"""The specification table, its checker (`padriver check`) and the device figures behind the review."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from padriver.spec.check import check_files, evaluate
from padriver.spec.table import FIELDS, DEFAULT_TABLE, SpecError, load_table, valid_corner

CASES = Path(__file__).parent / "cases"
PASS = sorted(str(p) for p in CASES.glob("results_pass_*.json"))


# --- the table itself --------------------------------------------------------------------

def test_table_validates_and_holds_the_requested_rows():
    rows = {r.name: r for r in load_table()}
    raw = json.loads(DEFAULT_TABLE.read_text())["rows"]
    for d in raw:
        assert set(d) == set(FIELDS), d["name"]
        lim = d["limit"]
        v = lim.get("min", lim.get("max"))
        assert isinstance(v, (int, float)) and math.isfinite(v), d["name"]
        assert all(valid_corner(c) for c in d["corners"]), d["name"]
        benches = [d["bench"]] if isinstance(d["bench"], str) else d["bench"]
        assert benches and all(b.strip() for b in benches), d["name"]
    # the specification's starting rows, with their requested figures
    expect = {"vdd": ("max", 1.2), "gain_ss": ("min", 15.0), "psat": ("min", 10.0),
              "pae_peak": ("min", 15.0), "psat_minus_op1db": ("max", 3.0), "am_pm": ("max", 10.0),
              "im3": ("max", -25.0), "stab_mu_dm": ("min", 1.0), "stab_mu_cm": ("min", 1.0)}
    for name, (kind, lim) in expect.items():
        assert (rows[name].kind, rows[name].limit) == (kind, lim), name
        assert rows[name].requested, name
        assert {"tt", "ff", "ss"} <= set(rows[name].corners), name
    assert rows["stab_mu_dm"].strict and rows["stab_mu_cm"].strict
    # safe operating area against the process specification (sec. 2.1/2.2)
    assert rows["soa_vgs_n"].limit == 1.65 and rows["soa_vds_n"].limit == 2.0
    assert rows["soa_vds_p"].limit == 2.2
    # temperature range covered by hot/cold corners on the temperature-sensitive rows
    for name in ("gain_ss", "psat", "pae_peak", "stab_mu_dm", "soa_vds_n", "idd_q", "iref_variation"):
        assert {"ss@125C", "ff@-40C"} <= set(rows[name].corners), name
    assert rows["hd2_ct"].corners == ("tt_mc",)


def _table_with(tmp_path, edit):
    t = json.loads(DEFAULT_TABLE.read_text())
    edit(t["rows"])
    p = tmp_path / "spec.json"
    p.write_text(json.dumps(t))
    return str(p)


@pytest.mark.parametrize("edit, words", [
    (lambda rows: rows[1].pop("reason"), ["gain_ss", "reason"]),
    (lambda rows: rows[1].__setitem__("limit", {"min": "15"}), ["gain_ss", "number"]),
    (lambda rows: rows[1].__setitem__("limit", {"min": 15, "max": 30}), ["gain_ss", "exactly one"]),
    (lambda rows: rows[1].__setitem__("corners", ["tt", "slow"]), ["gain_ss", "slow"]),
    (lambda rows: rows[1].__setitem__("bench", ""), ["gain_ss", "bench"]),
    (lambda rows: rows[1].__setitem__("bench", []), ["gain_ss", "bench"]),
    (lambda rows: rows.append(dict(rows[1])), ["gain_ss", "twice"]),
])
def test_malformed_table_names_the_row(tmp_path, capsys, edit, words):
    table = _table_with(tmp_path, edit)
    with pytest.raises(SpecError) as e:
        load_table(table)
    for w in words:
        assert w in str(e.value)
    assert check_files(PASS, table=table) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "gain_ss" in err and "spec.json" in err


def test_table_not_json(tmp_path):
    p = tmp_path / "t.json"
    p.write_text("{rows: [}")
    assert check_files(PASS, table=str(p)) == 2


# --- the checker ------------------------------------------------------------------------

def test_passing_results_exit_0(capsys):
    assert check_files(PASS) == 0
    out = capsys.readouterr().out
    assert "FAIL" not in out and "MISSING" not in out
    n = sum(len(r.corners) for r in load_table())
    assert f"{n} pass, 0 fail, 0 missing" in out


def test_folder_argument_reads_every_json(tmp_path):
    for p in PASS:
        (tmp_path / Path(p).name).write_text(Path(p).read_text())
    assert check_files([str(tmp_path)]) == 0


def test_failing_results_exit_1_and_name_the_rows(capsys):
    files = [p for p in PASS if "pin_sweep" not in p] + [str(CASES / "results_fail_pin_sweep.json")]
    assert check_files(files) == 1
    fails = [l for l in capsys.readouterr().out.splitlines() if l.rstrip().endswith("FAIL")]
    assert len(fails) == 2
    assert any(l.startswith("psat ") and "ss@125C" in l and "9.2" in l for l in fails)
    assert any(l.startswith("soa_vds_n ") and "ff@-40C" in l for l in fails)


def test_worst_value_is_taken():
    # the fail file holds both a passing (11 dBm) and a failing (9.2 dBm) psat at ss@125C
    recs = evaluate([str(CASES / "results_fail_pin_sweep.json")], benches=["pin_sweep"])
    r = next(r for r in recs if r["row"] == "psat" and r["corner"] == "ss@125C")
    assert r["measured"] == 9.2 and r["margin"] == pytest.approx(-0.8) and r["status"] == "FAIL"


def test_missing_row_exit_1(capsys):
    files = [p for p in PASS if "_sparams" not in p] + [str(CASES / "results_missing_sparams.json")]
    assert check_files(files) == 1
    miss = [l for l in capsys.readouterr().out.splitlines() if l.rstrip().endswith("MISSING")]
    assert len(miss) == 1 and miss[0].startswith("s11 ") and "ff@-40C" in miss[0]


def test_partial_run_checked_against_its_benches_only(capsys):
    dc = [str(CASES / "results_pass_dc.json")]
    assert check_files(dc) == 1  # against the whole table most rows are missing
    capsys.readouterr()
    assert check_files(dc, benches=["dc"]) == 0
    out = capsys.readouterr().out
    assert "idd_q" in out and "gain_ss" not in out
    assert check_files(dc, benches=["no_such_bench"]) == 2


def test_strict_limit_fails_at_equality(tmp_path):
    d = json.loads((CASES / "results_pass_sparams.json").read_text())
    for r in d["results"]:
        if r["row"] == "stab_mu_dm" and r["corner"] == "ff@-40C":
            r["value"] = 1.0
    p = tmp_path / "sp.json"
    p.write_text(json.dumps(d))
    recs = evaluate([str(p)], benches=["sparams"])
    bad = [(r["row"], r["corner"]) for r in recs if r["status"] != "PASS"]
    assert bad == [("stab_mu_dm", "ff@-40C")]


@pytest.mark.parametrize("case, words", [
    ("bad_json", ["not valid JSON"]),
    ("bad_missing_key", ["idd_q", "value"]),
    ("bad_unknown_row", ["idd_quiescent", "unknown row"]),
    ("bad_value_text", ["idd_q", "finite number"]),
    ("bad_corner", ["idd_q", "typ"]),
    ("bad_wrong_bench", ["gain_ss", "bench 'dc'"]),
    ("bad_no_bench", ["bench"]),
])
def test_malformed_results_exit_2_one_line(capsys, case, words):
    f = str(CASES / f"results_{case}.json")
    assert check_files(PASS + [f]) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and f"results_{case}.json" in err
    for w in words:
        assert w in err


def test_cli_check_exit_codes_and_json():
    cmd = [sys.executable, "-m", "padriver", "check"]
    r = subprocess.run(cmd + PASS + ["--json"], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert json.loads(r.stdout)["pass"] is True
    r = subprocess.run(cmd + [str(CASES / "results_bad_value_text.json")], capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 2 and "idd_q" in r.stderr and "Traceback" not in r.stderr


# --- device figures (real ngspice on the kit's devices) ---------------------------------

def test_device_figures_match_the_kit(tmp_path):
    from padriver.hand.device import main
    d = main(tmp_path / "device_figures.json")
    n = d["figures"]["nmos"]
    # kit's own saturation currents (W=10u L=0.13u, VGS=VDS=1.2 V): 4.31/5.26/3.43 mA
    for c, i_ma in (("tt", 4.31), ("ff", 5.26), ("ss", 3.43)):
        assert n[c]["id_full_drive_mA_per_um"] * 10 == pytest.approx(i_ma, rel=0.03)
    # process spec IDSN013 480 uA/um target (380..600) and IDSP013 215 (170..270)
    assert 0.38 <= n["tt"]["id_full_drive_mA_per_um"] <= 0.60
    assert 0.17 <= d["figures"]["pmos"]["tt"]["id_full_drive_mA_per_um"] <= 0.27
    assert n["ff"]["ft_peak_GHz"] > n["ss"]["ft_peak_GHz"] > 30
    for c in ("tt", "ff", "ss"):
        s = d["figures"]["stack"][c]
        # the cascode splits the top of the swing: each device below BVDSS = 2.0 V
        assert s["vd_max_V"] > 2.0 - 0.1
        assert s["off_vds_cascode_V"] < 2.0 and s["off_vds_cs_V"] < 2.0
        e = d["estimates"][c]
        assert e["stage_gain_6GHz_dB"] > 10
        assert 0 < e["pae_chain"] < e["output"]["drain_eff_classB"]


def test_corner_restriction(capsys):
    files = [str(CASES / "results_pass_dc.json")]
    assert check_files(files, benches=["dc"], corners=["tt", "ff@-40C"]) == 0
    out = capsys.readouterr().out
    assert "ff@-40C" in out and "ss@125C" not in out
    assert check_files(files, benches=["dc"], corners=["nonesuch"]) == 2


def _sparams_with_gain(tmp_path, gains: dict) -> str:
    src = json.loads((CASES / "results_pass_sparams.json").read_text())
    for r in src["results"]:
        if r["row"] == "gain_ss" and r["corner"] in gains:
            r["value"] = gains[r["corner"]]
    p = tmp_path / "results_gain.json"
    p.write_text(json.dumps(src))
    return str(p)


def test_open_list_holds_each_listed_corner_to_its_best(capsys, tmp_path):
    opened = str(CASES / "open_failures_gain.json")  # gain_ss: tt best 9.0, ss@125C best 8.0
    fail = [str(CASES / "results_fail_pin_sweep.json")]
    # a failing row that is not listed still fails the check
    assert check_files(fail, benches=["pin_sweep"], open_failures=opened) == 1
    capsys.readouterr()
    # listed corners at their best: FAIL (open), printed with their best; the check holds
    low = _sparams_with_gain(tmp_path, {"tt": 9.0, "ss@125C": 8.0})
    assert check_files([low], benches=["sparams"], open_failures=opened) == 0
    out = capsys.readouterr().out
    assert sum(l.rstrip().endswith("FAIL (open)") for l in out.splitlines()) == 4
    assert any(l.startswith("gain_ss ") and " tt " in l and " 9 " in l and ">= 8.95 dB" in l
               for l in out.splitlines())
    # within the resolution below best still holds; past it is a regression
    assert check_files([_sparams_with_gain(tmp_path, {"tt": 8.95, "ss@125C": 8.0})],
                       benches=["sparams"], open_failures=opened) == 0
    capsys.readouterr()
    assert check_files([_sparams_with_gain(tmp_path, {"tt": 8.94, "ss@125C": 8.0})],
                       benches=["sparams"], open_failures=opened) == 1
    bad = [l for l in capsys.readouterr().out.splitlines() if l.rstrip().endswith("REGRESSED")]
    assert bad and all(l.startswith("gain_ss") and " tt " in l for l in bad)
    # a corner of the listed row that is not listed is held to the limit
    assert check_files([_sparams_with_gain(tmp_path, {"tt": 9.0, "ss@125C": 8.0, "ss": 14.9})],
                       benches=["sparams"], open_failures=opened) == 1
    fails = [l for l in capsys.readouterr().out.splitlines() if l.rstrip().endswith(" FAIL")]
    assert len(fails) == 1 and fails[0].startswith("gain_ss ") and " ss " in fails[0]
    # a listed corner that meets its limit is a stale entry: an error, one line naming it
    assert check_files([_sparams_with_gain(tmp_path, {"ss@125C": 8.0})], benches=["sparams"],
                       open_failures=opened) == 2
    cap = capsys.readouterr()
    assert "STALE" in cap.out
    err = cap.err.strip().splitlines()
    assert len(err) == 1 and "gain_ss at tt" in err[0] and "remove" in err[0]
    # an improvement past the resolution is noted (raise best), not a failure
    assert check_files([_sparams_with_gain(tmp_path, {"tt": 9.5, "ss@125C": 8.0})],
                       benches=["sparams"], open_failures=opened) == 0
    assert "raise its best" in capsys.readouterr().out


def test_open_list_in_json_output(capsys, tmp_path):
    low = _sparams_with_gain(tmp_path, {"tt": 9.0, "ss@125C": 7.9})
    opened = str(CASES / "open_failures_gain.json")
    assert check_files([low], benches=["sparams"], open_failures=opened, json_out=True) == 1
    d = json.loads(capsys.readouterr().out)
    assert d["pass"] is False
    assert all("requested" in r and "brief" not in r for r in d["checks"])
    got = {(o["row"], o["corner"]): o for o in d["open"]}
    assert set(got) == {("gain_ss", "tt"), ("gain_ss", "ss@125C")}
    assert got["gain_ss", "tt"]["status"] == "FAIL (open)" and got["gain_ss", "tt"]["best"] == 9.0
    assert got["gain_ss", "ss@125C"]["status"] == "REGRESSED"
    assert got["gain_ss", "ss@125C"]["allowed"] == pytest.approx(7.95)
