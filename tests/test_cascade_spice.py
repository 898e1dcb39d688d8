"""Behavioural two-stage chain in ngspice against the cascade formulas (thesis eqs. 5.1, 5.2).

Bench only (behavioural sources are allowed in benches, never in a signed-off block).
Each stage: 50-ohm input resistor; a tanh-compressing Thevenin source (open-circuit
2 vsat tanh(gv vin / vsat)) behind 50 ohm and a DC block; a supply current
iq + kd |v_th| drawn from its own 1.2 V DC source, so the DC current grows with drive as in
class AB and PDC is measured from the source.  All interfaces are 50 ohm, so power is
0.5 |V1|^2 / 50 at the fundamental.

Three decks (stage 1 alone, stage 2 alone, the chain), each holding one copy of the circuit
per drive level, are run through padriver.sim.ngspice.run_many.  Powers come from a
coherent FFT of the last 8 periods after a steady-state check against the 8 before.
"""
from __future__ import annotations

import csv
from pathlib import Path

import numpy as np
import pytest

from padriver.benches.fft import dbm, p1db, power_r, steady_spectrum
from padriver.hand.cascade import op1db_cascade, pae_cascade
from padriver.sim.ngspice import BUILD, Job, run_many

F0 = 4e9
R0 = 50.0
VDD = 1.2
N_PER = 8  # periods per analysis window
T_STOP = 48 / F0  # DC-block tau = 1 ns = 4 periods: settled to ~1e-4 after 32 periods
# stage parameters: matched voltage gain, output saturation amplitude, supply model
STAGE1 = dict(gv=4.0, vsat=0.5, iq=4e-3, kd=8e-3)  # 12.0 dB driver
STAGE2 = dict(gv=2.5, vsat=2.0, iq=3e-3, kd=22e-3)  # 8.0 dB output stage
PIN1 = np.arange(-30.0, 9.01, 1.0)  # dBm available from the 50-ohm source
PIN2 = np.arange(-22.0, 21.01, 1.0)

SUBCKT = """
.subckt stage in out vdd gv=1 vsat=1 iq=1m kd=1m
Rin in 0 50
Bth th 0 V = 2*{vsat}*tanh({gv}*v(in)/{vsat})
Rout th x 50
Cblk x out 10p
Bdd vdd 0 I = {iq} + {kd}*abs(v(th))
.ends
"""


def _inst(name, a, b, vdd, p):
    return f"X{name} {a} {b} {vdd} stage gv={p['gv']} vsat={p['vsat']} iq={p['iq']} kd={p['kd']}"


def _deck(kind: str, pins_dbm) -> str:
    lines = [SUBCKT]
    save = []
    for i, p in enumerate(pins_dbm):
        vs = 2 * np.sqrt(2 * R0 * 1e-3 * 10 ** (p / 10))  # open-circuit amplitude for P_avail
        lines += [f"Vs{i} s{i} 0 dc 0 sin(0 {vs:.6g} {F0:g})", f"Rs{i} s{i} in{i} 50",
                  f"Vdda{i} vdda{i} 0 {VDD}", f"Vddb{i} vddb{i} 0 {VDD}", f"Rl{i} out{i} 0 50"]
        if kind == "chain":
            lines += [_inst(f"a{i}", f"in{i}", f"mid{i}", f"vdda{i}", STAGE1),
                      _inst(f"b{i}", f"mid{i}", f"out{i}", f"vddb{i}", STAGE2)]
            save += [f"v(mid{i})", f"i(vddb{i})"]
        else:
            p_st = STAGE1 if kind == "stage1" else STAGE2
            lines.append(_inst(f"a{i}", f"in{i}", f"out{i}", f"vdda{i}", p_st))
        save += [f"v(in{i})", f"v(out{i})", f"i(vdda{i})"]
    tmax = 1 / (F0 * 100)
    lines += [".control", f"tran {tmax:g} {T_STOP:g} 0 {tmax:g}",
              f"write {kind}.raw time {' '.join(save)}", ".endc"]
    return "\n".join(lines)


def _measure(res, kind, n):
    """Per drive level: Pin, Pout (fundamental, W), PDC (W), and for the chain P at mid."""
    t = res.vec("time")
    rows = []
    for i in range(n):
        sp = {}
        for node in (f"in{i}", f"out{i}") + ((f"mid{i}",) if kind == "chain" else ()):
            sp[node] = steady_spectrum(t, res.vec(f"v({node})"), F0, N_PER, n_harm=7,
                                       rtol=1e-3, what=f"{kind} v({node})")
        pdc, parts = 0.0, {}
        for src in ("vdda",) + (("vddb",) if kind == "chain" else ()):
            # the supply source's current flows into its + node: delivered power = -V * I
            i_dc = steady_spectrum(t, res.vec(f"i({src}{i})"), F0, N_PER, n_harm=7, rtol=1e-3,
                                   what=f"{kind} i({src}{i})").dc
            parts[src] = -VDD * i_dc
            pdc += parts[src]
        row = dict(pin=power_r(sp[f"in{i}"].h[1], R0), pout=power_r(sp[f"out{i}"].h[1], R0),
                   pdc=pdc)
        if kind == "chain":
            row["pmid"] = power_r(sp[f"mid{i}"].h[1], R0)
            row["pdc1"], row["pdc2"] = parts["vdda"], parts["vddb"]
        rows.append(row)
    return rows


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    root = tmp_path_factory.mktemp("cascade_spice")
    jobs = [Job("stage1", _deck("stage1", PIN1)), Job("stage2", _deck("stage2", PIN2)),
            Job("chain", _deck("chain", PIN1))]
    res = run_many(jobs, root=root)
    return {"stage1": _measure(res["stage1"], "stage1", len(PIN1)),
            "stage2": _measure(res["stage2"], "stage2", len(PIN2)),
            "chain": _measure(res["chain"], "chain", len(PIN1))}


def _curves(rows):
    pin = np.array([r["pin"] for r in rows])
    pout = np.array([r["pout"] for r in rows])
    pdc = np.array([r["pdc"] for r in rows])
    return pin, pout, pdc, dbm(pout) - dbm(pin), (pout - pin) / pdc


def test_stages_behave_as_designed(sweeps):
    # small-signal gains follow from gv (matched 50 ohm): 20 log10(gv), less 0.007 dB of
    # DC-block loss and up to 0.02 dB of tanh compression at the lowest drive
    for key, p in (("stage1", STAGE1), ("stage2", STAGE2)):
        pin, pout, pdc, g, pae = _curves(sweeps[key])
        assert abs(g[0] - 20 * np.log10(p["gv"])) < 0.04, (key, g[0])
        assert np.all(np.diff(pdc) >= -1e-9), f"{key}: PDC must grow with drive"
        assert g[0] - g[-1] > 3.0, f"{key}: sweep must reach deep compression"
        assert 0 < pae.max() < 1


def test_eq_5_1_with_in_chain_stage_figures(sweeps):
    # Each stage's GP and PAE measured inside the chain (powers at in, mid, out and each
    # supply): eq. 5.1 must then hold to numerical precision at every drive level, deep
    # compression included -- it is an identity in the fundamental powers.
    ch = sweeps["chain"]
    n = 0
    for r in ch:
        g1, g2 = r["pmid"] / r["pin"], r["pout"] / r["pmid"]
        if g1 <= 1 or g2 <= 1:
            continue
        pae1 = (r["pmid"] - r["pin"]) / r["pdc1"]
        pae2 = (r["pout"] - r["pmid"]) / r["pdc2"]
        meas = (r["pout"] - r["pin"]) / r["pdc"]
        pred = pae_cascade(10 * np.log10(g1), pae1, 10 * np.log10(g2), pae2)
        assert abs(pred - meas) <= 1e-9 + 1e-9 * meas, (r, pred, meas)
        n += 1
    assert n > 30


def test_chain_pae_matches_eq_5_1(sweeps):
    pin1, pout1, _, g1, pae1 = _curves(sweeps["stage1"])
    pin2, pout2, _, g2c, pae2c = _curves(sweeps["stage2"])
    pinc, poutc, _, gc, paec = _curves(sweeps["chain"])
    mid = np.array([r["pmid"] for r in sweeps["chain"]])
    # the chain's first stage sees the same source and the same 50-ohm load as stage 1 alone
    np.testing.assert_allclose(mid, pout1, rtol=2e-3)
    # stage 2 measured alone, interpolated (in dB) at the power stage 1 delivers
    x = dbm(mid)
    g2 = np.interp(x, dbm(pin2), g2c)
    pae2 = np.interp(x, dbm(pin2), pae2c)
    assert x.min() >= dbm(pin2).min() and x.max() <= dbm(pin2).max()
    # eq. 5.1 needs both stages to have gain (positive PAE); the sweep goes past that on
    # purpose, so compare where it holds and check that this still reaches deep compression
    ok = (g1 > 0) & (g2 > 0)
    assert g1[0] - g1[ok].min() > 6.0
    rows, worst = [], 0.0
    for i in np.nonzero(ok)[0]:
        pred = pae_cascade(g1[i], pae1[i], g2[i], pae2[i])
        err = (pred - paec[i]) / paec[i]
        rows.append(dict(pin_dbm=dbm(pinc[i]), pae_chain=paec[i], pae_formula=pred, rel_err=err,
                         g1_db=g1[i], pae1=pae1[i], g2_db=g2[i], pae2=pae2[i]))
        worst = max(worst, abs(err))
    out = BUILD / "hand-cascade"
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "chain_pae_agreement.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    # Eq. 5.1 is exact in the fundamental powers (test above).  With the stages measured
    # alone, as a designer does, the error comes from stage 2 being driven by stage 1's
    # distorted output in the chain but by a pure sine alone: the odd harmonics flatten its
    # drive, raise mean |v_th| and with it stage 2's DC current.  Measured: < 2e-4 while
    # stage 1 is within 0.05 dB of linear, 3.8 % at the chain's peak PAE, 5.9 % with stage 1
    # compressed by 11 dB.  Limits: 1e-3 near-linear, 7 % overall.
    lin = [abs(r["rel_err"]) for r in rows if g1[0] - r["g1_db"] < 0.05]
    assert len(lin) >= 5 and max(lin) < 1e-3, lin
    assert worst < 0.07, f"eq. 5.1 vs chain: worst relative PAE error {worst:.3%}"
    # the chain really is in the interesting region (driver compressing, PAE near its peak)
    assert paec.max() > 0.15


def test_chain_op1db_matches_eq_5_2(sweeps):
    pin1, _, _, g1, _ = _curves(sweeps["stage1"])
    pin2, _, _, g2, _ = _curves(sweeps["stage2"])
    pinc, _, _, gc, _ = _curves(sweeps["chain"])
    _, op1 = p1db(dbm(pin1), g1)
    _, op2 = p1db(dbm(pin2), g2)
    _, opc = p1db(dbm(pinc), gc)
    g2_ss = float(np.mean(g2[:3]))
    pred = op1db_cascade(op1, g2_ss, op2)
    out = BUILD / "hand-cascade"
    out.mkdir(parents=True, exist_ok=True)
    (out / "chain_op1db_agreement.csv").write_text(
        "op1db1_dbm,op1db2_dbm,g2_db,op1db_chain_dbm,op1db_formula_dbm\n"
        f"{op1:.4f},{op2:.4f},{g2_ss:.4f},{opc:.4f},{pred:.4f}\n")
    # Eq. 5.2 adds the two stages' compression as if independent and each small; at the
    # chain's 1-dB point both stages compress by a fraction of a dB each, so the sum rule
    # is approximate.  Both stages here compress at comparable levels (the hardest case).
    assert abs(pred - opc) < 0.5, f"OP1dB chain {opc:.2f} dBm vs eq. 5.2 {pred:.2f} dBm"
    # and the formula must beat the naive "the weaker stage sets it" estimate
    assert abs(pred - opc) < abs(min(op1 + g2_ss, op2) - opc)


# --- the FFT helper itself, on waveforms with known answers ----------------------------

def _nonuniform_time(f0, periods, seed=1):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.2, 1.0, size=periods * 80) / (f0 * 80)
    return np.concatenate([[0.0], np.cumsum(dt)])


def test_fft_known_harmonics_on_nonuniform_grid():
    from padriver.benches.fft import spectrum
    f0 = 4e9
    t = _nonuniform_time(f0, 40)
    y = 0.3 + 1.5 * np.cos(2 * np.pi * f0 * t + 0.7) + 0.2 * np.cos(2 * np.pi * 3 * f0 * t - 1.1)
    s = spectrum(t, y, f0, n_periods=8, n_harm=5)
    assert s.dc == pytest.approx(0.3, abs=1e-6)
    assert s.amp(1) == pytest.approx(1.5, rel=1e-5) and s.phase(1) == pytest.approx(0.7, abs=1e-5)
    assert s.amp(3) == pytest.approx(0.2, rel=1e-4) and s.phase(3) == pytest.approx(-1.1, abs=1e-4)
    assert s.amp(2) < 1e-5 and s.thd() == pytest.approx(0.2 / 1.5, rel=1e-4)


def test_fft_refuses_unsettled_and_short_transients():
    from padriver.benches.fft import NotSettledError, steady_spectrum
    f0 = 1e9
    t = _nonuniform_time(f0, 40)
    y = np.cos(2 * np.pi * f0 * t) * (1 - np.exp(-t * f0 / 10))  # settles with tau = 10 T0
    with pytest.raises(NotSettledError, match="not in steady state"):
        steady_spectrum(t, y, f0, 8, what="v(test)")
    with pytest.raises(NotSettledError, match="shorter than two windows"):
        steady_spectrum(t, y, f0, 13)
    y_ok = np.cos(2 * np.pi * f0 * t)
    assert steady_spectrum(t, y_ok, f0, 8).amp() == pytest.approx(1, rel=1e-5)


def test_p1db_interpolation():
    pin = np.arange(-20.0, 10.0)
    g = 10 - np.clip(pin, 0, None) * 0.5  # 0.5 dB/dB compression beyond 0 dBm
    ip, op = p1db(pin, g)
    assert ip == pytest.approx(2.0) and op == pytest.approx(11.0)
    with pytest.raises(ValueError, match="drive harder"):
        p1db(pin[:20], g[:20])
