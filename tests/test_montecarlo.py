"""Mismatch Monte Carlo: seed reproducibility of the engine and of the centre-tap HD2 bench,
zero spread without mismatch, failing samples named, and the HD2 figure against its limit."""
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
