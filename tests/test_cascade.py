"""Two-stage cascade formulas (thesis eqs. 5.1, 5.2) and their command-line entry."""
from __future__ import annotations

import json
import math

import pytest

from padriver.cli import main
from padriver.hand.cascade import op1db_cascade, pae_cascade


def test_pae_thesis_worked_number():
    # thesis 5.2.1: GP1 = 10 dB, PAE2 = 30 %, GP2 = 6 dB, PAE1 = 5.7 % -> PAE_PA = 15 %
    assert pae_cascade(10, 0.057, 6, 0.30) == pytest.approx(0.15, abs=0.002)


def test_pae_from_powers():
    # an explicit power budget: Pin 1 mW, P1 = 10 mW, Pout = 40 mW; PDC1 = 30, PDC2 = 100 mW
    g1, g2 = 10 * math.log10(10), 10 * math.log10(4)
    pae1, pae2 = (10 - 1) / 30, (40 - 10) / 100
    assert pae_cascade(g1, pae1, g2, pae2) == pytest.approx((40 - 1) / 130, rel=1e-12)


def test_pae_limits():
    # equal stage PAEs: the cascade has that same PAE, whatever the gains
    for g1, g2 in ((3, 3), (10, 6), (20, 1)):
        assert pae_cascade(g1, 0.3, g2, 0.3) == pytest.approx(0.3, rel=1e-12)
    # the total always lies between the two stage PAEs
    assert 0.057 < pae_cascade(10, 0.057, 6, 0.3) < 0.3
    assert 0.3 < pae_cascade(10, 0.9, 3, 0.3) < 0.9
    # a poorer driver always lowers the total; higher GP2 hides the driver better
    assert pae_cascade(10, 0.05, 6, 0.3) < pae_cascade(10, 0.2, 6, 0.3)
    assert pae_cascade(10, 0.05, 6, 0.3) < pae_cascade(10, 0.05, 12, 0.3)


def test_op1db():
    # equal contributions: OP1dB,1 * GP2 == OP1dB,2 -> 3 dB below either
    assert op1db_cascade(0.0, 10.0, 10.0) == pytest.approx(10 - 10 * math.log10(2), abs=1e-9)
    # a very strong driver: the output stage sets it
    assert op1db_cascade(40.0, 10.0, 15.0) == pytest.approx(15.0, abs=0.01)
    # a weak driver: its OP1dB times GP2 sets it
    assert op1db_cascade(-10.0, 10.0, 40.0) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("args, word", [
    ((10, 0.0, 6, 0.3), "pae1"),
    ((10, 0.1, 6, 1.2), "pae2"),
    ((-1, 0.1, 6, 0.3), "g1_db"),
    ((10, 0.1, 0, 0.3), "g2_db"),
    ((10, float("nan"), 6, 0.3), "pae1"),
    ((10, "x", 6, 0.3), "pae1"),
])
def test_pae_rejects(args, word):
    with pytest.raises(ValueError, match=word) as e:
        pae_cascade(*args)
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("args, word", [
    ((float("inf"), 6, 10), "op1db1_dbm"),
    ((0, float("nan"), 10), "g2_db"),
    ((0, 6, None), "op1db2_dbm"),
])
def test_op1db_rejects(args, word):
    with pytest.raises(ValueError, match=word):
        op1db_cascade(*args)


def test_cli(capsys):
    rc = main(["cascade", "--g1-db", "10", "--pae1", "0.057", "--g2-db", "6", "--pae2", "0.3",
               "--op1db1-dbm", "0", "--op1db2-dbm", "10", "--json"])
    assert rc == 0
    out = json.loads(capsys.readouterr().out)
    assert out["pae"] == pytest.approx(0.1509, abs=1e-4)
    assert out["op1db_dbm"] == pytest.approx(op1db_cascade(0, 6, 10))


def test_cli_bad_input_one_line(capsys):
    rc = main(["cascade", "--g1-db", "-3", "--pae1", "0.1", "--g2-db", "6", "--pae2", "0.3"])
    err = capsys.readouterr().err
    assert rc == 2 and err.count("\n") == 1 and "g1_db" in err
