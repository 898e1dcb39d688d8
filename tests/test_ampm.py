"""pmos gate-capacitance compensation of the output stage: C-V choice, C_in flatness versus
drive, and AM-PM up to OP1dB on the chain's output stage (short form: 4 GHz, 0.6 and 1.0 x
the design current, nine drive levels)."""
import pytest

from padriver.benches import ampm_bias as ab
from padriver.benches import loadpull as lp
from padriver.sim.ngspice import BUILD

ROOT = BUILD / "test_ampm"
CEFF_FACTOR = 3.0  # C-V: the pmos must cut the quasi-static C_eff spread at least 3x
# transient: the designed pmos must cut the C_in spread up to OP1dB at the design current
# (it opposes the NMOS change).  Not by a fixed factor: its size and S/D were chosen for the
# chain's AM-PM (chain_ampm), where the stage is driven from the inter-stage, not from this
# bench's source; the stage-level figures are the study in reports/ampm.


@pytest.fixture(scope="module")
def cv():
    vb = lp.bias_for_current(lp.output_stage_dut(ab.bare_stage()), "tt", ab.IQ_BIAS, root=ROOT)
    return ab.cv_sweep(vb, ab.tt_loads((4e9,))[4e9], root=ROOT)


def test_cv_choice_flattens_ceff(cv):
    """The quasi-static C-V pick flattens C_eff with its inversion edge below VDD.  (The
    chain's compensation is chosen on the chain's own AM-PM, docs/chain.md; this pick is
    the stage-level reference the long form runs beside it.)"""
    pick = ab.choose(cv)
    assert pick["ceff_spread_sum_pct"] * CEFF_FACTOR <= pick["ceff_spread_nmos_pct"], pick
    # the inversion edge must sit below VDD: S/D at VDD is the non-compensating form
    assert pick["v_comp"] < 1.1, pick


def test_cin_flat_and_ampm_within_spec():
    variants = ab.compensation_variants()
    recs, _ = ab.ampm_sweep(variants, ab.IQS_SHORT, ab.FREQS_SHORT, ab.PIN_SHORT, root=ROOT)
    comp, none = list(variants)[:2]
    by = {(r["variant"], r["iq_ma"], r["f_ghz"]): r for r in recs}
    held = [r for r in recs if ab.designed(r)]
    assert len(held) == len(ab.FREQS_SHORT), recs
    for r in held:
        assert r["ampm_to_op1db_deg"] <= ab.AMPM_LIMIT, r
    f = ab.FREQS_SHORT[0] / 1e9
    iq = ab.IQ_BIAS * 1e3
    with_c = by[(comp, iq, f)]["cin_spread_to_op1db_pct"]
    without = by[(none, iq, f)]["cin_spread_to_op1db_pct"]
    print(f"C_in spread to OP1dB at {iq:g} mA: {without:.2f} % -> {with_c:.2f} %")
    assert with_c < without, (with_c, without)
