"""Two-tone IM3 bench: known answer on a behavioural cubic, then the output stage (short form:
200 MHz spacing, 10 ns records)."""
import json
import math

import numpy as np
import pytest

from padriver.benches import two_tone as tt
from padriver.benches import loadpull as lp
from padriver.sim.ngspice import BUILD

ROOT = BUILD / "test_two_tone"
A1, A3 = 2.0, -0.5


def _x_in(dut, pin_dbm):
    """Peak input of the cubic per tone: SE source amp/2 on the matched 50 Ohm input; diff:
    per-side amp/2 on each side, x = difference."""
    a = dut.amp_for_pin(pin_dbm)
    return a / 2 if dut.kind == "se" else a


def test_plan_is_coherent():
    p = tt.two_tone_plan(4e9, 20e6)
    assert p.fc == pytest.approx(4.01e9) and p.t_rec == pytest.approx(50e-9)
    assert [p.bin(f) for f in (*p.im3, *p.tones)] == [199, 202, 200, 201]
    q = tt.two_tone_plan(4e9, 400e6)  # large spacing keeps fc, record 2/df
    assert q.fc == 4e9 and q.t_rec == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        q.bin(4.1e9)


@pytest.mark.parametrize("kind", ["se", "diff"])
def test_cubic_textbook_im3(kind):
    dut = tt.cubic_dut(A1, A3, kind)
    plan = tt.two_tone_plan(4e9, 200e6)
    pins = (-20.0, -15.0, -10.0)
    pts = tt.run_points(dut, [(plan, p) for p in pins], root=ROOT, ppc=200, workers=2)
    for p in pts:
        want = tt.cubic_im3_dbc(A1, A3, _x_in(dut, p.pin_tone_dbm))
        assert abs(p.im3l - want) < 0.1 and abs(p.im3h - want) < 0.1, (p.im3l, p.im3h, want)
        assert abs(p.im3h - p.im3l) < 0.05  # memoryless: no asymmetry
    # absolute IM3 power rises 3 dB per dB of drive (small signal)
    pim = [10 * math.log10(p.p_im3[0]) for p in pts]
    slope = np.polyfit(pins, pim, 1)[0]
    assert abs(slope - 3.0) < 0.05, slope


def test_cubic_backoff_pipeline():
    """OP1dB from the bench's single-tone sweep and IM3 at 6 dB back-off against the
    closed-form answers of the cubic."""
    dut = tt.cubic_dut(A1, A3, "se")
    m = tt.measure(lambda c: dut, 4e9, df_ref=200e6, st_pins=np.arange(-15.0, 10.6, 1.5),
                   root=ROOT, progress=False)
    # single tone of input x: a1 x + 3/4 a3 x^3; 1 dB down when 3/4 |a3| x^2 / a1 = 1 - 10^-1/20
    x1 = math.sqrt((1 - 10 ** (-1 / 20)) * A1 / (0.75 * abs(A3)))
    op1 = 10 * math.log10((A1 * x1 * 10 ** (-1 / 20) / 2) ** 2 / (2 * 50) / 1e-3)
    assert abs(m["single_tone"]["op1db_dbm"] - op1) < 0.15, (m["single_tone"]["op1db_dbm"], op1)
    b = m["at_backoff"]
    assert abs(b["pout_2t_dbm"] - (m["single_tone"]["op1db_dbm"] - 6)) < 1e-9
    want = tt.cubic_im3_dbc(A1, A3, _x_in(dut, b["pin_tone_dbm"]))
    assert abs(b["im3_dbc"] - want) < 0.3, (b, want)


def test_sparse_sweeps_give_the_whole_grid_figures():
    """The short form's economies: a single-tone sweep started on a few grid points (op1db
    fills in around the 1-dB crossing) and a drive sweep that does not bracket back-off at
    first (measure extends it) give the whole sweeps' OP1dB and IM3 exactly, from fewer runs."""
    dut = tt.cubic_dut(A1, A3, "se")
    grid = np.arange(-15.0, 10.6, 1.5)
    kw = dict(df_ref=200e6, st_pins=grid, root=ROOT, progress=False)
    full = tt.measure(lambda c: dut, 4e9, **kw)  # IP1dB 7.6 dBm: between 7.5 and 9 dBm
    # reference points and two around the crossing, one grid step apart too many: op1db
    # fills the gap under the first compressed point
    st = tt.op1db(dut, 4e9, grid, first=[*grid[:3], 6.0, 9.0], root=ROOT)
    assert st["op1db_dbm"] == full["single_tone"]["op1db_dbm"]
    assert st["pin_dbm"] == pytest.approx([*grid[:3], 6.0, 7.5, 9.0])
    # one point far below the crossing: the sweep climbs to it; two drive points far below
    # back-off: the drive sweep is extended upward until it brackets back-off
    sparse = tt.measure(lambda c: dut, 4e9, st_first=[*grid[:3], 0.0],
                        drive_offsets=(-6.0, -4.5), drive_extend=6, **kw)
    assert sparse["single_tone"]["op1db_dbm"] == full["single_tone"]["op1db_dbm"]
    assert sparse["at_backoff"] == full["at_backoff"]
    assert len(sparse["single_tone"]["pin_dbm"]) < len(grid)
    with pytest.raises(ValueError, match="lowest three"):
        tt.op1db(dut, 4e9, grid, first=grid[1:4], root=ROOT)


def test_output_stage_im3_short():
    """Output stage at tt into its 4 GHz Zopt, 200 MHz spacing."""
    m = tt.measure(tt.output_stage_for_corner(4e9, root=ROOT), 4e9, df_ref=200e6,
                   st_pins=np.arange(-12.0, 9.1, 1.5), drive_offsets=(-1.5, 0.0, 1.5),
                   root=ROOT, progress=False)
    op1 = m["single_tone"]["op1db_dbm"]
    # the same bench topology as the power sweep: its OP1dB at 4 GHz must agree
    ps = json.loads((lp.REPORTS / "power_sweep_output_stage.json").read_text())["figures"]
    ref = [f for f in ps if f["corner"] == "tt" and f["f_ghz"] == 4.0 and "comp" in f["variant"]
           and not f["variant"].startswith("no")][0]["op1db_dbm"]
    assert abs(op1 - ref) < 0.3, (op1, ref)
    b = m["at_backoff"]
    assert b["im3_dbc"] <= -25.0, b  # spec row im3 (block alone, must leave room for the driver)
    assert abs(b["memory_db"]) < 3.0, b
    d = sorted(m["drive"], key=lambda r: r["pin_tone_dbm"])
    # every drive point around back-off meets the row too.  (The cubic 2 dB/dB slope is the
    # cubic reference's test: a class-AB stage may sit near an IM3 sweet spot at back-off --
    # the 300 um stage measured -1.3 dB/dB there -- so no slope sign is asserted here.)
    assert all(r["im3l_dbc"] <= -25.0 and r["im3h_dbc"] <= -25.0 for r in d), d
    assert all(v > 0 for k, v in m["drive"][0]["soa_margin_v"].items()), m["drive"][0]
    rows = tt.spec_rows([m])
    assert rows[0]["row"] == "im3" and rows[0]["value"] == b["im3_dbc"]


def test_chain_contract():
    import importlib.util
    if importlib.util.find_spec("padriver.gen.chain") is None:
        with pytest.raises(tt.TwoToneError, match="chain"):
            tt.chain_for_corner()
    else:
        assert callable(tt.chain_for_corner())  # the chain module meets the bench's contract
        # (its netlist is built only when the bench runs it: python -m ... --dut chain)
