"""The balance check of the differential halves (signoff/balance.py, spec row
layout_pair_balance): known answers on a small netlist, each pair, term and side just past
the limit, garbled inputs, and the ci-size extraction (passes; copies with one side's load
raised just past the limit fail)."""
from __future__ import annotations

import json
import re

import pytest

from padriver.signoff import balance as bal

LIMIT = 5.0


def _net(c=None, ad=None, gate=None, extra: str = "") -> str:
    """A small extracted-style netlist: per side an input gate node, a CS finger (drain on
    the mid net), a cascode finger (drain on the output), wiring C to vss.  `c`, `ad`,
    `gate`: {net: value} overriding the defaults (C in fF, ad in um2, extra gate area as a
    dummy finger's w in um)."""
    c = {"inp": 10.0, "inn": 10.0, "midp": 20.0, "midn": 20.0, "outp": 30.0, "outn": 30.0,
         **(c or {})}
    ad = {"midp": 1.0, "midn": 1.0, "outp": 2.0, "outn": 2.0, **(ad or {})}
    lines = [".SUBCKT pa_output_stage inp inn outp outn vdd vss vg vcas"]
    for side in ("p", "n"):
        mid, g, o = f"mid{side}", f"in{side}", f"out{side}"
        lines += [
            f"R{side}1 {g} {g}.P0.GatPoly 2",
            f"R{side}2 {mid}x {mid}x.P1.Metal2 1",
            f"Xcs{side} {mid}x.P1.Metal2 {g}.P0.GatPoly vss vss sg13_lv_nmos w=2e-06 "
            f"l=1.3e-07 as=1e-12 ad={ad[mid]}e-12 ps=1e-06 pd=1e-06",
            f"Xcas{side} {o} vcas {mid}x vss sg13_lv_nmos w=2e-06 l=1.3e-07 "
            f"as={ad[mid]}e-12 ad={ad[o]}e-12 ps=1e-06 pd=1e-06",
            f"C{side}1 {g}.P0.GatPoly vss {c[g]}f",
            f"C{side}2 {mid}x vss {c[mid]}f",
            f"C{side}3 {o} vss {c[o]}f",
        ]
    for net, w in (gate or {}).items():
        node = {"midp": "midpx", "midn": "midnx"}.get(net, net)
        lines.append(f"Xdum{net} {node} {node} {node} vss sg13_lv_nmos w={w}e-06 l=1.3e-07 "
                     "as=0 ad=0 ps=0 pd=0")
    lines += [extra, ".ENDS"]
    return "\n".join(lines) + "\n"


def _mm(res, pair, term):
    return next(r for r in res if r.pair == pair).mismatch_pct[term]


def test_balanced_netlist_passes_with_every_term_read():
    res = bal.check(_net(), LIMIT)
    assert [r.pair for r in res] == ["in", "mid", "out"]
    assert all(not r.failing for r in res)
    vals = {r.pair: r.values for r in res}
    # known answers: the C on each net (fF), the mid net's diffusion: CS drain + cascode
    # source (um2), the input's gate area w*l (um2)
    assert vals["in"]["c_wire"] == pytest.approx((10.0, 10.0))
    assert vals["mid"]["a_diff"] == pytest.approx((2.0, 2.0))
    assert vals["out"]["a_diff"] == pytest.approx((2.0, 2.0))
    assert vals["in"]["a_gate"] == pytest.approx((0.26, 0.26))


def test_mismatch_is_relative_to_the_mean_and_symmetric():
    assert bal.mismatch_pct(105.0, 100.0) == pytest.approx(5.0 / 102.5 * 100)
    assert bal.mismatch_pct(100.0, 105.0) == bal.mismatch_pct(105.0, 100.0)
    assert bal.mismatch_pct(0.0, 0.0, required=False) == 0.0
    with pytest.raises(bal.BalanceError):
        bal.mismatch_pct(0.0, 0.0)
    with pytest.raises(bal.BalanceError):
        bal.mismatch_pct(-1.0, 1.0)


def _past(p: float, pct: float) -> float:
    """The n-side value that puts |p - n| / mean at `pct` %, n above p."""
    return p * (200 + pct) / (200 - pct)


# one pair, one term, one side just past the limit, the rest balanced: fails there only;
# just inside: passes.  (net values as _net takes them: C in fF, the output's diffusion is
# one terminal, the cascode drain)
CASES = [("in", "c_wire", "inp", "inn", 10.0, "c"), ("mid", "c_wire", "midp", "midn", 20.0, "c"),
         ("out", "c_wire", "outp", "outn", 30.0, "c"), ("out", "a_diff", "outp", "outn", 2.0, "ad")]


@pytest.mark.parametrize("pair,term,p,n,base,kw", CASES)
@pytest.mark.parametrize("heavy", ["p", "n"])
def test_one_term_just_past_the_limit_fails_alone(pair, term, p, n, base, kw, heavy):
    net = p if heavy == "p" else n
    for pct, fails in ((LIMIT + 0.02, True), (LIMIT - 0.02, False)):
        res = bal.check(_net(**{kw: {net: _past(base, pct)}}), LIMIT)
        assert _mm(res, pair, term) == pytest.approx(pct, rel=1e-6)
        assert [(r.pair, t) for r in res for t in r.failing] == \
            ([(pair, term)] if fails else [])


@pytest.mark.parametrize("side", ["p", "n"])
def test_mid_diffusion_just_past_fails_alone(side):
    # the mid net carries two terminals of 1 um2: raise one so the sum is just past
    for pct, fails in ((LIMIT + 0.02, True), (LIMIT - 0.02, False)):
        total = _past(2.0, pct)
        net = f"mid{side}"
        text = _net().replace(f"as=1e-12 ad=1.0e-12 ps=1e-06 pd=1e-06\nXcas{side}",
                              f"as=1e-12 ad={total - 1.0}e-12 ps=1e-06 pd=1e-06\nXcas{side}")
        res = bal.check(text, LIMIT)
        assert _mm(res, "mid", "a_diff") == pytest.approx(pct, rel=1e-6), net
        assert [(r.pair, t) for r in res for t in r.failing] == \
            ([("mid", "a_diff")] if fails else [])


@pytest.mark.parametrize("net", ["midp", "midn", "outp", "outn"])
def test_a_dummy_gated_by_one_side_only_fails(net):
    res = bal.check(_net(gate={net: 0.5}), LIMIT)
    pair = "mid" if net.startswith("mid") else "out"
    assert [(r.pair, t) for r in res for t in r.failing] == [(pair, "a_gate")]
    # the same dummy on both sides balances
    partner = net[:-1] + ("n" if net.endswith("p") else "p")
    assert not any(r.failing for r in bal.check(_net(gate={net: 0.5, partner: 0.5}), LIMIT))


def test_worst_is_the_greatest_mismatch_in_either_order():
    a = bal.summary(bal.check(_net(c={"inp": 11.0, "outn": 36.0}), LIMIT))
    b = bal.summary(bal.check(_net(c={"inn": 11.0, "outp": 36.0}), LIMIT))
    for s in (a, b):
        assert s["worst"]["pair"] == "out" and s["worst"]["term"] == "c_wire"
        assert s["worst"]["mismatch_pct"] == pytest.approx(6 / 33 * 100, rel=1e-3)
        assert s["verdict"] == "fail"
    # and the smaller one when it is the greater
    c = bal.summary(bal.check(_net(c={"inp": 13.0, "outn": 31.0}), LIMIT))
    assert c["worst"]["pair"] == "in"


@pytest.mark.parametrize("garble,says", [
    (lambda t: "", "no .SUBCKT"),
    (lambda t: t.split("\n")[0] + "\n.ENDS\n", "no element"),
    (lambda t: t.replace(".ENDS", ""), "cut off"),
    (lambda t: t.replace(" vss vg vcas", " vg vcas"), "no vss port"),
    (lambda t: t.replace("Xcsp ", "* Xcsp "), "midp"),
    (lambda t: re.sub(r"^C[pn]1 .*$", "", t, flags=re.M), "pair in, c_wire: both sides"),
    (lambda t: t.replace("w=2e-06 l=1.3e-07 as=1e-12", "l=1.3e-07 as=1e-12", 1), "w/l"),
])
def test_garbled_netlist_is_no_verdict(garble, says):
    with pytest.raises(bal.BalanceError, match=re.escape(says)):
        bal.check(garble(_net()), LIMIT)


def test_limit_comes_from_the_spec_table(tmp_path):
    assert bal.spec_limit() == LIMIT
    spec = json.loads((bal.Path(__file__).resolve().parents[1] / "spec" / "spec.json")
                      .read_text())
    spec["rows"] = [r for r in spec["rows"] if r["name"] != bal.ROW]
    bad = tmp_path / "spec.json"
    bad.write_text(json.dumps(spec))
    with pytest.raises(bal.BalanceError, match=bal.ROW):
        bal.spec_limit(bad)


def test_cli_exit_codes(tmp_path, capsys):
    ok = tmp_path / "ok.sp"
    ok.write_text(_net())
    assert bal.main([str(ok), "--json", str(tmp_path / "b.json")]) == 0
    assert json.loads((tmp_path / "b.json").read_text())["verdict"] == "ok"
    bad = tmp_path / "bad.sp"
    bad.write_text("* deliberate test bug: one side's output wire raised past the limit\n"
                   + _net(c={"outp": 40.0}))
    assert bal.main([str(bad)]) == 1
    assert bal.main([str(tmp_path / "missing.sp")]) == 2
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    assert bal.main([str(empty)]) == 2
    assert "BALANCE: ERROR" in capsys.readouterr().err


# --- the ci-size extraction ------------------------------------------------------------

def test_ci_extraction_is_balanced(stage_ci):
    res = bal.check(stage_ci["pex"].read_text(), bal.spec_limit())
    assert not any(r.failing for r in res), "\n".join(bal.table(res))
    # every term read: the wiring C of each net is tens of fF, not a stray element
    for r in res:
        assert min(r.values["c_wire"]) > 5.0, r


@pytest.mark.parametrize("pair,p,n", bal.PAIRS)
@pytest.mark.parametrize("heavy", ["p", "n"])
def test_ci_extraction_copy_with_one_side_raised_just_past_fails(stage_ci, tmp_path, pair, p,
                                                                 n, heavy):
    """A copy of the ci extraction with one capacitor to vss added on one side's net, sized
    to put the pair's wiring C just past the limit; the other pairs stay as extracted."""
    text = stage_ci["pex"].read_text()
    res = {r.pair: r for r in bal.check(text, LIMIT)}
    cp, cn = res[pair].values["c_wire"]
    net = p if heavy == "p" else n
    base, other = (cp, cn) if heavy == "p" else (cn, cp)
    for pct, fails in ((LIMIT + 0.05, True), (LIMIT - 0.05, False)):
        add = _past(other, pct) - base  # fF on the heavy side
        assert add > 0
        node = net if net in bal._subckt_lines(text, None)[0] else None
        if node is None:  # an internal net: a node of it, by the device that finds it
            node = _mid_node(text, net)
        planted = re.sub(r"(?im)^\.ends", f"Cplanted {node} vss {add:.9g}f\n.ENDS", text,
                         count=1)
        planted = f"* deliberate test bug: {net} raised to {pct} % past {other}\n" + planted
        got = {r.pair: r for r in bal.check(planted, LIMIT)}
        assert got[pair].mismatch_pct["c_wire"] == pytest.approx(pct, abs=1e-3)
        assert [(r.pair, t) for r in got.values() for t in r.failing] == \
            ([(pair, "c_wire")] if fails else [])


def _mid_node(text: str, mid: str) -> str:
    """A node of the mid net: a drain of an nmos gated by that side's input."""
    side_in = "inp" if mid == "midp" else "inn"
    from padriver.sim.spice_text import _element
    ports, body = bal._subckt_lines(text, None)
    from padriver.signoff.reduce import nets
    els = [_element(ln) for ln in body]
    net_of = nets([(k, nd) for k, nd, *_ in els])
    g = net_of.get(side_in, side_in)
    for k, nodes, m, _, _ in els:
        if k == "dev" and m and "nmos" in m and net_of.get(nodes[1], nodes[1]) == g:
            return nodes[0]
    raise AssertionError(f"no device gated by {side_in}")


def test_ci_holds_the_layout_row_at_the_table_s_bench_and_corners():
    from padriver.flows import ci_check
    from padriver.spec.table import load_table
    row = {r.name: r for r in load_table()}[bal.ROW]
    assert row.benches == (ci_check.LAYOUT_BENCH,) and row.kind == "max"
    assert tuple(ci_check.LAYOUT_CORNERS) == row.corners
    assert ci_check.LAYOUT == bal.Path(ci_check.BUILD) / "signoff" / "ci" / \
        "pa_output_stage" / "balance"


def _run_folder(tmp_path, text: str | None):
    run = tmp_path / "run"
    (run / "pex").mkdir(parents=True)
    if text is not None:
        (run / "pex" / "pa_output_stage_pex.sp").write_text(text)
    return run


@pytest.mark.parametrize("text,rc,verdict", [
    (_net(), 0, "ok"),
    ("* deliberate test bug: outp's wire raised past the limit\n" + _net(c={"outp": 40.0}),
     1, "fail"),
    (None, 2, "error"),          # no extraction
    ("", 2, "error"),            # an empty netlist
    (_net().split("Xcasn")[0], 2, "error"),  # cut off: the n side's output is missing
])
def test_flow_balance_step_verdicts(tmp_path, text, rc, verdict):
    from padriver.flows import signoff as so
    run = _run_folder(tmp_path, text)
    assert so.main(["balance", "--out", str(run)]) == rc
    got = json.loads((run / "balance.json").read_text())
    assert got["verdict"] == verdict
    res = run / "balance" / "results_layout_balance.json"
    assert res.is_file() == (rc != 2)
    if rc != 2:
        r = json.loads(res.read_text())
        assert r["bench"] == "layout_balance" and r["results"][0]["row"] == bal.ROW


def test_flow_balance_step_refuses_a_cell_without_pairs(tmp_path):
    from padriver.flows import signoff as so
    run = _run_folder(tmp_path, _net())
    assert so.main(["balance", "--cell", "tiny", "--out", str(run)]) == 2


# the ci layout with one wire per side widened: outp's output band (p side of the outputs)
# and inn's input trunk (n side of the inputs), each sized to land just past the limit
# (ci size, this layout, measured: outp +1.5 um -> 5.82 %, inn +4.7 um -> 5.11 %; +1.8 and
# +5.4 um gave 6.62 and 5.81 %)
WIDENED = [("outp", "TopMetal1", "top", 1.5), ("inn", "TopMetal1", "right", 4.7)]


def test_ci_layout_copy_with_one_wire_per_side_widened_fails(stage_ci, tmp_path):
    """A layout copy (tests/layout_faults.py `widen`), extracted like the design: the two
    pairs with a widened side fail just past the limit, on opposite sides; the mid pair,
    untouched, passes."""
    import layout_faults as lf
    from padriver.flows import signoff as so
    gds, what = lf.widen(stage_ci["gds"], tmp_path, WIDENED)
    assert gds.name.startswith(lf.BUG_FILE) and what.startswith(lf.BUG)
    pex = so.pex_run(gds, stage_ci["cdl"], "pa_output_stage", tmp_path / "pex", threads=1,
                     smoke=False)
    got = {r.pair: r for r in bal.check(pex.netlist.read_text(), bal.spec_limit())}
    assert [(r.pair, t) for r in got.values() for t in r.failing] == \
        [("in", "c_wire"), ("out", "c_wire")]
    for pair, heavy in (("in", 1), ("out", 0)):  # inn (n side) heavier; outp (p side)
        r = got[pair]
        assert r.values["c_wire"][heavy] > r.values["c_wire"][1 - heavy]
        assert LIMIT < r.mismatch_pct["c_wire"] < LIMIT + 1.5, r.mismatch_pct
