"""The reduction after TICER (signoff/reduce.py) on small known netlists, and the sign-off
flow's check of it (flows/signoff.py: check_pair_capacitance)."""
from __future__ import annotations

import pytest

from padriver.flows import signoff as so
from padriver.signoff import reduce as rd

A = 1e-18


def _caps(body: list[str]) -> dict[str, float]:
    return {ln.split()[0]: float(ln.split()[3]) for ln in body if ln.startswith("C")}


def test_small_capacitor_goes_to_the_largest_on_its_own_node():
    # nets a (a.1 - a.2 - a.3 by R) and b (b.1): C1 and C2 are large, C3 small on a.3/b.1
    # goes to C2 (on b.1 too, the larger of the two that share a node with it); C4 small
    # with no shared node goes to the largest of the pair (C1)
    body = ["R1 a.1 a.2 5", "R2 a.2 a.3 5", "C1 a.1 b.2 30e-18", "C2 a.2 b.1 20e-18",
            "C3 a.3 b.1 4e-18", "C4 a.3 b.3 3e-18", "R3 b.1 b.2 1", "R4 b.2 b.3 1",
            "Xm a.3 b.2 0 0 sg13_lv_nmos w=1u l=0.13u"]
    out, red = rd.reduce_body(body)
    caps = _caps(out)
    assert caps == pytest.approx({"C1": 33 * A, "C2": 24 * A}, rel=1e-9)
    assert red.c_before == 4 and red.c_after == 2


def test_in_both_orders_the_largest_neighbour_wins():
    """The target is the greatest of the neighbours, whichever comes first."""
    for big, small in (("C1", "C2"), ("C2", "C1")):
        vals = {big: 40e-18, small: 15e-18}
        body = [f"C1 a.1 b.1 {vals['C1']}", f"C2 a.1 b.2 {vals['C2']}", "C3 a.1 b.3 2e-18",
                "R1 b.1 b.2 1", "R2 b.2 b.3 1"]
        caps = _caps(rd.reduce_body(body)[0])
        assert caps[big] == pytest.approx(42e-18) and caps[small] == pytest.approx(15e-18)


def test_threshold_is_exclusive_below_c_min():
    body = ["C1 a b 20e-18", f"C2 a c {rd.C_MIN}", "C3 a d 9.99e-18", "R1 b c 1", "R2 c d 1"]
    caps = _caps(rd.reduce_body(body)[0])
    assert set(caps) == {"C1", "C2"}  # at C_MIN stays, just below goes


def test_a_pair_of_only_small_capacitors_keeps_its_largest():
    body = ["C1 a b 2e-18", "C2 a c 5e-18", "R1 b c 1"]
    caps = _caps(rd.reduce_body(body)[0])
    assert caps == pytest.approx({"C2": 7 * A})


def test_pairs_of_nets_keep_their_capacitance():
    body = ["R1 a.1 a.2 1", "R2 a.2 a.3 1", "C1 a.1 b 3e-18", "C2 a.2 b 25e-18",
            "C3 a.3 c 4e-18", "C4 a.1 c 1e-18", "C5 a.2 0 2e-18", "C6 a.3 0 50e-18"]
    out, _ = rd.reduce_body(body)
    assert rd.pair_capacitance(out) == pytest.approx(rd.pair_capacitance(body), rel=1e-9)
    assert len(rd.pair_capacitance(body)) == 3


def test_resistors_and_devices_stay():
    body = ["R1 p n1 1", "R2 n1 q 2", "C1 n1 0 20e-18", "R3 q n2 1", "R4 n2 r 1",
            "Xd n2 r 0 0 sg13_lv_nmos", "C2 r 0 20e-18"]
    out, red = rd.reduce_body(body)
    assert out == body and red.r == 4 and red.nodes == 6


def test_untouched_lines_stay_as_written():
    body = ["R1 p q 1.23456789012e+00", "C1 p 0 1.234567890123e-15"]
    assert rd.reduce_body(body)[0] == body


def _wrapped(body: list[str]) -> str:
    return ".SUBCKT t a b\n" + "\n".join(body) + "\n.ENDS t\n"


def test_flow_check_catches_a_pair_capacitance_just_past_its_tolerance():
    before = _wrapped(["C1 a b 100e-18", "R1 b c 1", "C2 c 0 50e-18"])
    at = before.replace("100e-18", f"{100e-18 * (1 + 0.9e-6):.12g}")
    past = before.replace("100e-18", f"{100e-18 * (1 + 1.1e-6):.12g}")
    lower = before.replace("100e-18", f"{100e-18 * (1 - 1.1e-6):.12g}")
    so.check_pair_capacitance(at, before)
    for bad in (past, lower):
        with pytest.raises(so.PexError, match="between 1 net pair"):
            so.check_pair_capacitance(bad, before)
    # capacitance moved from one pair to another, the total kept: still caught
    moved = _wrapped(["C1 a b 90e-18", "R1 b c 1", "C2 c 0 50e-18", "C3 a 0 10e-18"])
    with pytest.raises(so.PexError, match="net pair"):
        so.check_pair_capacitance(moved, before)


def test_garbled_body_is_an_error():
    with pytest.raises(ValueError):
        rd.reduce_body(["C1 a 1e-15"])  # a capacitor with one node
