"""Power budget of the chain (padriver.benches.power_budget) at tt, 4 GHz, Pin -1 dBm: two
transients, run side by side -- the instrumented budget run and the chain power sweep's own
single point on the uninstrumented netlist -- plus a DC operating point of the output
transformer alone.  The budget must close within 0.1 mW, agree with the sweep's Pout and
PDC, raise on a missing or garbled probe, and its DC I^2R of the output primary must equal
I_dc^2 R_dc found independently (the DC current from the output stage's drain probe,
integrated here; R_dc from ngspice's operating point of the transformer subckt)."""
from __future__ import annotations

import dataclasses
import math
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from padriver.benches import chain_large_signal as cls
from padriver.benches import power_budget as pb
from padriver.gen import chain as ch
from padriver.gen import matching as mt
from padriver.sim.ngspice import BUILD, Job, MissingVectorError, run

CORNER, F, PIN = "tt", 4e9, -1.0
REF_ROOT = BUILD / "power_budget" / "test_ref"


@pytest.fixture(scope="module")
def runs():
    d = ch.design()
    netlist = ch.chain_netlist(d)
    devs = cls.chain_soa_devices(netlist, ch.chain_devices(d))
    shutil.rmtree(REF_ROOT, ignore_errors=True)

    def ref():  # the sweep's own point: its bench, its reduce, its settle doubling
        out = cls._run_settled([(CORNER, F, PIN)], netlist, devs, cls.SHORT, REF_ROOT, False,
                               "power budget: sweep reference")
        return out[0][1]

    with ThreadPoolExecutor(2) as ex:
        fb = ex.submit(pb.budget_run, d, CORNER, F, PIN, cls.SHORT)
        fr = ex.submit(ref)
        (b, res, plan), point = fb.result(), fr.result()
    shutil.rmtree(REF_ROOT, ignore_errors=True)
    print("\n" + pb.table(b))
    return {"d": d, "b": b, "res": res, "plan": plan, "ref": point}


def test_budget_closes(runs):
    b = runs["b"]
    c = b["closure"]
    assert c["closes"] and abs(c["residual_mw"]) <= 0.1, c
    # every supply current is accounted to a probe, every fully probed net obeys KCL
    assert abs(b["supply_split_mw"]["not_probed"]) < 1e-3
    assert b["checks"]["kcl_nets"] >= 10
    # the blocks a budget must name are all there and physical
    sk = b["sinks_mw"]
    for k in ("tmn_in", "driver_dev", "driver_rsh", "tis", "rgsh", "outstage", "outnet",
              "bias"):
        assert sk[k] > 0, (k, sk[k])
    assert 0 < b["sources_mw"]["p_rfin_entering"] <= b["sources_mw"]["pin_available"]
    assert sum(b["pct_of_pdc_plus_pin"].values()) == pytest.approx(100.0, abs=1e-6)


def test_pout_pdc_match_the_sweep(runs):
    b, ref = runs["b"], runs["ref"]
    assert abs(b["pout_dbm"] - ref.pout_dbm) <= 0.05, (b["pout_dbm"], ref.pout_dbm)
    assert abs(b["pdc_mw"] / (1e3 * ref.pdc) - 1) <= 5e-3, (b["pdc_mw"], 1e3 * ref.pdc)
    # the budget's own PDC (window mean of v i) is the sweep's VDD x mean current
    assert b["sources_mw"]["pdc"] == pytest.approx(b["pdc_mw"], rel=1e-4)


class _Tampered:
    """A run result with one vector removed or altered."""

    def __init__(self, res, target: str, fn):
        self.res, self.target, self.fn = res, target.lower(), fn
        self.name = res.name

    def vec(self, name, *a, **k):
        y = self.res.vec(name, *a, **k)
        return self.fn(y) if name.lower() == self.target else y


def _reduce(runs, res):
    s = dataclasses.replace(cls.SHORT, settle_ns=runs["b"]["settle_ns"])
    return pb.reduce_budget(res, runs["plan"], CORNER, F, PIN, s)


def test_untampered_reduce_reproduces(runs):
    b = _reduce(runs, runs["res"])
    assert b["closure"]["residual_mw"] == pytest.approx(runs["b"]["closure"]["residual_mw"])


@pytest.mark.parametrize("target", ["xchip.xxcore.xxout.outp", "xchip.xxcore.xxdrv.xrsh.p",
                                    "xchip.xxtin.s1"])
def test_missing_probe_raises(runs, target):
    p = next(q for q in runs["plan"].probes if q.where == target)

    def gone(y):
        raise MissingVectorError(f"vector '{p.ivec}' not in tran.raw")

    with pytest.raises(MissingVectorError):
        _reduce(runs, _Tampered(runs["res"], p.ivec, gone))


@pytest.mark.parametrize("how", ["sign", "scale", "nan", "short", "net"])
def test_garbled_probe_raises(runs, how):
    plan = runs["plan"]
    p = next(q for q in plan.probes if q.where == "xchip.xxcore.xxtis.ct")
    other = next(q for q in plan.probes if q.where == "xchip.xxcore.xxbias.vdd")
    fn = {"sign": lambda y: -y, "scale": lambda y: 1.01 * y,
          "nan": lambda y: np.where(np.arange(len(y)) == len(y) // 2, np.nan, y),
          "short": lambda y: y[:-5],
          # a probe that measured another branch on the same net
          "net": lambda y: runs["res"].vec(other.ivec)}[how]
    with pytest.raises(pb.BudgetError):
        _reduce(runs, _Tampered(runs["res"], p.ivec, fn))


def test_unprobed_net_cannot_pass_silently(runs):
    plan = dataclasses.replace(runs["plan"], leaves={
        n: [None] + c for n, c in runs["plan"].leaves.items()})
    s = dataclasses.replace(cls.SHORT, settle_ns=runs["b"]["settle_ns"])
    with pytest.raises(pb.BudgetError, match="KCL cannot be checked"):
        pb.reduce_budget(runs["res"], plan, CORNER, F, PIN, s)


def test_dc_i2r_of_output_primary(runs, tmp_path):
    d, b, res, plan = runs["d"], runs["b"], runs["res"], runs["plan"]
    # R_dc of each primary half and of the strap: ngspice's DC operating point of the
    # output transformer subckt alone, 1 A into each terminal with the centre tap grounded
    body = "\n".join([mt.output_transformer_subckt(d.tout, d.tap).strip(),
                      "xt p1 p2 ct vdd s1 0 tmn_out", "vct ct 0 0",
                      "i1 0 p1 1", "i2 0 p2 1", "i3 0 vdd 1",
                      ".control", "op", "write op.raw v(p1) v(p2) v(vdd)", ".endc"])
    op = run(Job("tmn_out_rdc", body, corner=CORNER), root=tmp_path)
    r_dc = {k: float(op.vec(f"v({k})")[0]) for k in ("p1", "p2", "vdd")}
    # the DC current of each half: the output-stage drain current (the winding's own probe
    # is not used), trapezoid mean over the budget's window on the simulator's time points
    t = res.vec("time")
    t0, t1 = (x * 1e-9 for x in b["window_ns"])

    def mean(y):
        tt = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
        yy = np.interp(tt, t, y)
        return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))

    drain = {q.port: q for q in plan.probes if q.where.startswith("xchip.xxcore.xxout.out")}
    got = {w["segment"]: w for w in b["dc_i2r"] if w["subckt"] == "tmn_out"}
    total = 0.0
    for seg, port, term in (("primary half p1-ct", "outp", "p1"),
                            ("primary half ct-p2", "outn", "p2")):
        i_dc = -mean(res.vec(drain[port].ivec))  # into the transformer terminal
        want = i_dc ** 2 * r_dc[term]
        total += want
        w = got[seg]
        assert w["r_dc_ohm"] == pytest.approx(r_dc[term], rel=1e-6)
        assert w["i_dc_ma"] == pytest.approx(1e3 * i_dc, rel=2e-3, abs=1e-3)
        assert w["p_mw"] == pytest.approx(1e3 * want, rel=4e-3)
        assert abs(i_dc) > 5e-3  # the output stage's current does flow there
    assert sum(got[s]["p_mw"] for s in got if s.startswith("primary")) == \
        pytest.approx(1e3 * total, rel=4e-3)
    # the strap carries both halves' DC current
    i_strap = got["centre-tap strap"]["i_dc_ma"] * 1e-3
    assert got["centre-tap strap"]["r_dc_ohm"] == pytest.approx(r_dc["vdd"], rel=1e-6)
    assert i_strap == pytest.approx(-(got["primary half p1-ct"]["i_dc_ma"]
                                      + got["primary half ct-p2"]["i_dc_ma"]) * 1e-3, rel=1e-3)


# --- no simulation ----------------------------------------------------------------------

LADDER = """.SUBCKT tw p1 p2 ct vdd s1 s2
RPA p1 skpa0 0.5 tc1=0.004 tc2=0
RPAS1 skpa0 skpa1 2.0 tc1=0.004 tc2=0
LPAS1 skpa0 skpa1 1e-10
RPAS2 skpa1 xa 3.0 tc1=0.004 tc2=0
LPAS2 skpa1 xa 2e-11
LPA xa ct 1e-9
RPB ct xb 0.5
LPB xb p2 1e-9
RS s1 xs 2.5
LS xs s2 4e-9
X1 ct vdd strap
KAB LPA LPB 0.5
CP1 p1 0 1e-13
.ENDS tw
.SUBCKT strap a b
RT a m 0.25
LT m b 5e-10
.ENDS strap
"""


def test_dc_resistance_reads_the_ladder():
    # R_dc + (R_i || L_i) sections: R_dc alone at DC, with its tc1 about 27 C
    assert pb.dc_resistance(LADDER, "tw", "p1", "ct") == pytest.approx(0.5)
    assert pb.dc_resistance(LADDER, "tw", "p1", "ct", temp=127.0) == pytest.approx(0.5 * 1.4)
    assert pb.dc_resistance(LADDER, "tw", "p1", "p2") == pytest.approx(1.0)
    assert pb.dc_resistance(LADDER, "tw", "vdd", "ct") == pytest.approx(0.25)  # nested X
    assert pb.dc_resistance(LADDER, "tw", "s1", "s2") == pytest.approx(2.5)
    with pytest.raises(pb.BudgetError):
        pb.dc_resistance(LADDER, "tw", "p1", "s1")  # no DC path between the windings
    segs = pb.winding_segments(["p1", "p2", "ct", "vdd", "s1", "s2"])
    assert [s[0] for s in segs] == ["primary half p1-ct", "primary half ct-p2", "secondary",
                                    "centre-tap strap"]


def test_peak_pae_pin():
    s = {"figures": [{"corner": "tt", "f_ghz": 4.0, "pin_at_pae_peak_dbm": -1.0},
                     {"corner": "tt", "f_ghz": 2.0, "pin_at_pae_peak_dbm": 3.0}]}
    assert pb.peak_pae_pin("tt", 4e9, s) == -1.0
    assert pb.peak_pae_pin("tt", 2e9, s, pin=7.0) == 3.0  # the sweep's figure wins
    assert pb.peak_pae_pin("tt", 4e9, None, pin=-2.0) == -2.0
    with pytest.raises(KeyError):
        pb.peak_pae_pin("ss", 4e9, s)
    with pytest.raises(ValueError):
        pb.peak_pae_pin("tt", 4e9)
    assert math.isfinite(pb.peak_pae_pin("tt", 4e9, s))


def test_compare_puts_each_record_in_its_column():
    """The side-by-side table (power_budget --compare): every term of each record in that
    record's column, in the order given (known answer on two unequal records, both orders)."""
    def rec(pout, drv, pae):
        return {"corner": "tt", "f_ghz": 4.0, "pin_dbm": -1.0, "pae_pct": pae, "pdc_mw": 80.0,
                "sinks_mw": {"pout_fundamental": pout, "tmn_in": 0.2, "driver_dev": 13.0,
                             "tis": 4.0, "rgsh": 5.0, "outstage": 25.0, "outnet": 20.0},
                "supply_split_mw": {"outstage_drains": 60.0, "driver": drv, "bias": 0.7},
                "driver": {"rf_out_drains_mw": 8.5}, "output_stage": {"rf_in_gates_mw": 0.4,
                                                                      "rf_out_drains_mw": 27.0},
                "dc_i2r": [{"p_mw": 1.0}, {"p_mw": 2.5}]}
    a, b = rec(15.25, 23.4, 16.97), rec(16.23, 20.8, 18.43)
    for recs, labels in (([a, b], ["A", "B"]), ([b, a], ["B", "A"])):
        rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:-1]]
                for ln in pb.compare(recs, labels).splitlines()}
        assert rows["term (mW)"] == labels
        col = {lab: i for i, lab in enumerate(labels)}
        assert rows["PAE (%)"][col["A"]] == "16.97" and rows["PAE (%)"][col["B"]] == "18.43"
        assert rows["Pout (fundamental)"][col["B"]] == "16.23"
        assert rows["driver"][col["A"]] == "23.40"
        assert rows["DC I²R, windings and strap"] == ["3.50", "3.50"]
