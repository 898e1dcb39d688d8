"""Mismatch Monte Carlo: seed reproducibility of the engine and of the centre-tap HD2 bench,
zero spread without mismatch, failing samples named, and the HD2 figure against its limit;
the chain's short form (CI's spec row hd2_ct at tt_mc) held against the open list."""
import json
import math

import numpy as np
import pytest

from padriver.benches import loadpull as lp
from padriver.benches import montecarlo as mc
from padriver.sim.ngspice import BUILD

ROOT = BUILD / "test_mc"
HD2_CT_MAX_DBC = -30.0  # spec row hd2_ct

# a small nmos pair at a fixed bias: its drain currents move with delvto/factuo mismatch
PAIR = """XM1 d1 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XM2 d2 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vd1 d1 0 1.2
vd2 d2 0 1.2
vg g 0 0.6
.control
op
write op.raw i(vd1) i(vd2)
.endc"""


def pair_figures(r):
    i1, i2 = -r.vec("i(vd1)")[0], -r.vec("i(vd2)")[0]
    return {"i1_ua": 1e6 * i1, "di_pct": 100 * (i1 - i2) / (0.5 * (i1 + i2))}


def test_engine_seeds_reproducible_and_distinct():
    a = mc.run_mc("pair", PAIR, pair_figures, 6, base_seed=7, root=ROOT / "a", reuse=False)
    b = mc.run_mc("pair", PAIR, pair_figures, 6, base_seed=7, root=ROOT / "b", reuse=False)
    assert [s["seed"] for s in a.samples] == list(range(7, 13))
    # same seeds, separate fresh runs: identical numbers
    assert np.array_equal(a.values("di_pct"), b.values("di_pct"))
    assert np.array_equal(a.values("i1_ua"), b.values("i1_ua"))
    # different seeds: every sample differs from every other
    v = a.values("di_pct")
    assert len(np.unique(v)) == len(v)
    # 1 µm x 0.13 µm device: delvto sigma ~ 3.9 mV·µm / sqrt(0.13 µm²) ≈ 11 mV -> the pair
    # current mismatch has a spread of several percent
    st = a.stats("di_pct")
    assert 0.5 < st["sigma"] < 50, st
    c = mc.run_mc("pair", PAIR, pair_figures, 3, base_seed=8, root=ROOT / "a", reuse=True)
    assert np.array_equal(c.values("di_pct"), v[1:4])  # seed i is sample i whatever the base


def test_engine_no_mismatch_zero_spread():
    r = mc.run_mc("pair_nomm", PAIR, pair_figures, 3, base_seed=7, mismatch=False,
                  root=ROOT / "a", reuse=False)
    assert r.stats("di_pct")["sigma"] == 0.0
    assert r.values("di_pct")[0] == 0.0


def test_engine_failing_sample_named():
    def bad(res):
        if res.name.endswith("seed9"):
            res.vec("i(nothere)")
        return pair_figures(res)
    with pytest.raises(mc.McError) as e:
        mc.run_mc("pair", PAIR, bad, 4, base_seed=7, root=ROOT / "a", reuse=True)
    assert e.value.failed == ["pair_seed9"]
    assert "pair_seed9" in str(e.value)


DRIVE = {"pin_drive_dbm": -7.0, "pin_sat_dbm": 5.0}  # near OP1dB - 6 dB (bench: ~8.5 dBm)


@pytest.fixture(scope="module")
def dut():
    return mc.output_stage_dut(root=ROOT / "hd2")


def test_hd2_bench_reproducible_and_within_limit(dut):
    a, _ = mc.hd2_mc(dut, 3, base_seed=101, root=ROOT / "hd2", reuse=False, drive=DRIVE,
                     sat=False)
    b, _ = mc.hd2_mc(dut, 2, base_seed=101, root=ROOT / "hd2b", reuse=False, drive=DRIVE,
                     sat=False)
    for k in ("hd2_ct_dbc", "hd2_load_dbc", "gain_db", "iq_ma", "ict2_dbc"):
        assert np.array_equal(a.values(k)[:2], b.values(k)), k
        assert len(np.unique(a.values(k))) == 3, k  # mismatch moves every figure
    st = mc.stats_of(a)
    assert st["hd2_ct_dbc"]["mean_plus_3sigma"] <= HD2_CT_MAX_DBC, st["hd2_ct_dbc"]
    # a balanced pair's differential HD2 is far below the tap's common-mode HD2
    assert st["hd2_load_dbc"]["max"] < st["hd2_ct_dbc"]["min"]
    assert 7.0 < st["gain_db"]["mean"] < 14.0
    iq_ma = lp.IQ_OUTPUT * 1e3  # the quiescent point the bias is set for
    assert 0.8 * iq_ma < st["iq_ma"]["mean"] < 1.2 * iq_ma


def test_hd2_bench_no_mismatch_zero_spread(dut):
    r, _ = mc.hd2_mc(dut, 2, base_seed=101, mismatch=False, root=ROOT / "hd2", reuse=False,
                     drive=DRIVE, sat=False)
    for k in r.keys:
        assert r.stats(k)["sigma"] == 0.0, k


# --- the chain's short form (CI): spec row hd2_ct at tt_mc ---------------------------------

def hold_hd2_ct(folder, open_path=None) -> float:
    """The short form's hd2_ct at tt_mc, held by the spec checker (a missing, cut or
    non-finite result file raises SpecError) against its limit and the open list (through
    padriver.spec.open.held: a listed (row, corner) must fail its limit by no more than its
    best figure plus the resolution; passing while listed, regressing or missing fails)."""
    from padriver.spec.check import evaluate
    from padriver.spec.open import OPEN_FAILURES, held
    recs = evaluate([str(folder)], benches=["mc_hd2"], corners=["tt_mc"])
    assert [(r["row"], r["corner"]) for r in recs] == [("hd2_ct", "tt_mc")], recs
    bad = held(recs, open_path or OPEN_FAILURES)
    assert not bad, bad
    v = recs[0]["measured"]
    assert isinstance(v, float) and math.isfinite(v), v
    return v


def test_chain_hd2_ct_short_form():
    """CI's short form of the mismatch Monte Carlo on the chain (30 samples from the fixed
    seed, 100 periods) -> build/mc/test_short/results.json, which the spec gate reads."""
    (mc.SHORT_OUT / "results.json").unlink(missing_ok=True)  # the file must be this run's
    assert mc.main(mc.short_argv()) == 0
    rec = json.loads((mc.SHORT_OUT / "hd2_chain_stats.json").read_text())
    assert (rec["n"], rec["base_seed"], rec["corner"]) == (mc.SHORT_N, mc.BASE_SEED, "tt_mc")
    hold_hd2_ct(mc.SHORT_OUT)


# an open list of its own for the garbles: hd2_ct open at tt_mc, best -10.54 dBc, 0.1 dB
GARBLE_BEST, GARBLE_RES = -10.54, 0.1


def _open_list(path, best=GARBLE_BEST, res=GARBLE_RES):
    path.write_text(json.dumps({"about": "garble test", "rows": {"hd2_ct": {
        "resolution": {"value": res, "why": "test"}, "why": "test",
        "corners": {"tt_mc": {"best": best, "where": "test", "why": "test"}}}}}))
    return path


def _hd2_results(folder, value=None, corner="tt_mc", text=None):
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        text = json.dumps({"bench": "mc_hd2:chain", "results": [
            {"row": "hd2_ct", "corner": corner, "value": value, "where": "garbled"}]})
    (folder / "results.json").write_text(text)
    return folder


@pytest.mark.parametrize("garble", ["nan", "cut", "no_entry", "other_corner", "empty_folder",
                                    "no_folder", "regressed", "passes", "open_list_cut"])
def test_hold_hd2_ct_fails_on_garbled_input(tmp_path, garble):
    from padriver.spec.table import SpecError
    listed = _open_list(tmp_path / "open.json")
    good = _hd2_results(tmp_path / "good", GARBLE_BEST + 0.5 * GARBLE_RES)
    assert hold_hd2_ct(good, listed) == GARBLE_BEST + 0.5 * GARBLE_RES
    folder = tmp_path / garble
    if garble == "nan":
        _hd2_results(folder, text=json.dumps({"bench": "mc_hd2:chain", "results": [
            {"row": "hd2_ct", "corner": "tt_mc", "value": float("nan")}]}))
    elif garble == "cut":
        _hd2_results(folder, text=(good / "results.json").read_text()[:40])
    elif garble == "no_entry":
        _hd2_results(folder, text=json.dumps({"bench": "mc_hd2:chain", "results": []}))
    elif garble == "other_corner":
        _hd2_results(folder, GARBLE_BEST, corner="tt")
    elif garble == "empty_folder":
        folder.mkdir()
    elif garble == "regressed":
        _hd2_results(folder, GARBLE_BEST + 2 * GARBLE_RES)
    elif garble == "passes":
        _hd2_results(folder, HD2_CT_MAX_DBC - 1.0)
    elif garble == "open_list_cut":
        folder = good
        listed.write_text(listed.read_text()[:-30])
    with pytest.raises((AssertionError, SpecError)):
        hold_hd2_ct(folder, listed)
