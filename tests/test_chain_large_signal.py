"""Large-signal benches of the whole chain, short form (tt, ss, ss@125C, ff@-40C at 2, 4 and
6 GHz): power sweep to IP1dB + 10 dB, PAE, AM-PM, SOA of every device chain_devices lists.
Every row the bench measures must pass the checker at each of these corners or, where the
(row, corner) is listed in spec/open_failures.json, fail it by no more than its best figure minus
the row's resolution; a regression past that, or a listed (row, corner) that passes (a stale
entry), fails the test."""
from __future__ import annotations

import math

import numpy as np
import pytest

from padriver.benches import chain_large_signal as cls
from padriver.benches import fft
from padriver.gen import chain as ch
from padriver.sim.ngspice import BUILD
from padriver.spec.open import held

OUT = BUILD / "chain_ls" / "test_short"
ROWS = ("vdd", "psat", "psat_minus_op1db", "pae_peak", "am_pm", "soa_vgs_n", "soa_vgd_n",
        "soa_vds_n", "soa_vgs_p", "soa_vgd_p", "soa_vds_p")


@pytest.fixture(scope="module")
def checks():
    # reuse=True: the runs stay under build/chain_ls/sim/<netlist key>, where the CI gate's
    # harmonic-termination and AM-PM benches read back the designed chain's identical decks
    rows = cls.run(short=True, out=OUT, reuse=True)
    assert rows
    recs, _ = cls.check(OUT, cls.SHORT_CORNERS)
    return recs


def test_soa_nets_resolve_through_hierarchy():
    d = ch.design()
    devs = cls.hier_devices(ch.chain_netlist(d), ch.SUBCKT, "xchip",
                            {"rfin": "rfin", "rfout": "rfout", "vdd": "vdd", "vss": "0"},
                            ch.chain_devices(d))
    assert len(devs) == len(ch.chain_devices(d))
    for v in devs:
        for n in (v.d, v.g, v.s):
            assert n == "0" or n.startswith("xchip.") or n in ("rfin", "rfout", "vdd"), v
    # the CS sources are the chain's ground, the output cascode drains are the output
    # transformer's primary nets of the top level
    assert all(v.s == "0" for v in devs if v.name.endswith(("mcsp", "mcsn")))
    assert {v.d for v in devs if v.name.startswith("xcore.xout.mcas")} == {"xchip.op",
                                                                          "xchip.on"}


def test_ampm_and_p1db_helpers():
    pin = np.arange(-10.0, 11.0, 2.0)
    gain = np.where(pin < 0, 10.0, 10.0 - 0.25 * pin)  # 1 dB at Pin = 4 dBm
    ip1, op1 = fft.p1db(pin, gain)
    assert ip1 == pytest.approx(4.0) and op1 == pytest.approx(13.0)
    ph = 0.5 * pin  # deg
    assert cls.ampm_up_to(pin, ph, 3.0) == pytest.approx(5.0)  # |-5| at the first point
    # the interpolated value at the 1-dB point counts when it is the largest
    assert cls.ampm_up_to(np.arange(0.0, 11.0, 2.0), np.arange(0.0, 11.0, 2.0), 5.0) == \
        pytest.approx(5.0)
    assert cls.amp_for_pin(0.0) == pytest.approx(math.sqrt(8 * 50 * 1e-3))


@pytest.mark.parametrize("corner", cls.SHORT_CORNERS)
@pytest.mark.parametrize("row", ROWS)
def test_checker_holds(checks, row, corner):
    """The row at this corner passes its limit, or holds its open-list entry's ratchet."""
    recs = [dict(r) for r in checks if r["row"] == row and r["corner"] == corner]
    assert len(recs) == 1, f"{row} at {corner}: {len(recs)} checker records"
    bad = held(recs)
    assert not bad, bad
