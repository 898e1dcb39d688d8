"""pmos gate-capacitance compensation of the output stage: C-V choice, C_in flatness versus
drive, and AM-PM up to OP1dB (short form: 4 GHz, 7 and 10 mA, eight drive levels)."""
import pytest

from padriver.benches import ampm_bias as ab
from padriver.benches import loadpull as lp
from padriver.gen.output_stage import OutputStageParams
from padriver.sim.ngspice import BUILD

ROOT = BUILD / "test_ampm"
CEFF_FACTOR = 3.0  # C-V: the pmos must cut the quasi-static C_eff spread at least 3x
CIN_FACTOR = 3.0  # transient: C_in spread up to OP1dB cut at least 3x at the tuned bias


@pytest.fixture(scope="module")
def cv():
    vb = lp.bias_for_current(lp.output_stage_dut(OutputStageParams(w_comp=0.0)), "tt",
                             ab.IQ_BIAS, root=ROOT)
    return ab.cv_sweep(vb, ab.tt_loads((4e9,))[4e9], root=ROOT)


def test_cv_choice_matches_generator(cv):
    """The C-V pick flattens C_eff and the generator default is that pick."""
    pick = ab.choose(cv)
    assert pick["ceff_spread_sum_pct"] * CEFF_FACTOR <= pick["ceff_spread_nmos_pct"], pick
    # the inversion edge must sit below VDD: S/D at VDD is the non-compensating form
    assert pick["v_comp"] < 1.1, pick
    base = OutputStageParams()
    assert abs(base.v_comp - pick["v_comp"]) <= 0.025 + 1e-9
    assert abs(base.w_comp * 1e6 - pick["w_comp_um"]) <= 12


def test_cin_flat_and_ampm_within_spec():
    variants = ab.compensation_variants()
    recs, _ = ab.ampm_sweep(variants, ab.IQS_SHORT, ab.FREQS_SHORT, ab.PIN_SHORT, root=ROOT)
    comp, none = list(variants)[:2]
    by = {(r["variant"], r["iq_ma"], r["f_ghz"]): r for r in recs}
    for r in recs:
        assert r["ampm_to_op1db_deg"] <= ab.AMPM_LIMIT, r
    f = ab.FREQS_SHORT[0] / 1e9
    iq = ab.IQ_BIAS * 1e3
    with_c = by[(comp, iq, f)]["cin_spread_to_op1db_pct"]
    without = by[(none, iq, f)]["cin_spread_to_op1db_pct"]
    print(f"C_in spread to OP1dB at {iq:g} mA: {without:.2f} % -> {with_c:.2f} %")
    assert with_c * CIN_FACTOR <= without, (with_c, without)
