"""S-parameter and stability bench checked on networks whose S-matrix is known on paper,
against ngspice's own `sp` analysis and skrf, and once on a kit common-source stage."""
import json

import numpy as np
import pytest
import skrf as rf

from padriver.benches import sparams as sp
from padriver.sim.ngspice import Job, run
from padriver.spec import check

SWEEP = ("dec", 20, 1e8, 2e10)


def measure(tmp_path, net, sub, ports, bias=None, **kw):
    return sp.measure(net, sub, ports, bias, root=tmp_path, sweep=kw.pop("sweep", SWEEP), **kw)["tt"]


# --- two-ports with closed-form S ------------------------------------------------------

def test_through_is_unity(tmp_path):
    n = measure(tmp_path, ".subckt thru a b\nR1 a b 1e-6\n.ends", "thru", ["a", "b"])
    assert np.allclose(n.s[:, 1, 0], 1, atol=1e-6) and np.allclose(n.s[:, 0, 1], 1, atol=1e-6)
    assert np.max(np.abs(n.s[:, 0, 0])) < 1e-6


def test_series_r_and_pi_attenuator(tmp_path):
    n = measure(tmp_path, ".subckt ser a b\nR1 a b 50\n.ends", "ser", ["a", "b"])
    # Z = R in series: S11 = R/(R + 2 Z0), S21 = 2 Z0/(R + 2 Z0)
    assert np.allclose(n.s[:, 0, 0], 1 / 3, atol=1e-9) and np.allclose(n.s[:, 1, 0], 2 / 3, atol=1e-9)
    # matched 6.02 dB pi pad: shunt Z0 (K+1)/(K-1) = 150, series Z0 (K^2-1)/(2K) = 37.5 (K = 2)
    pad = ".subckt pad a b\nR1 a 0 150\nR2 a b 37.5\nR3 b 0 150\n.ends"
    n = measure(tmp_path, pad, "pad", ["a", "b"], pins=["a", "b"])
    assert np.allclose(n.s[:, 1, 0], 0.5, atol=1e-9) and np.max(np.abs(n.s[:, 0, 0])) < 1e-9
    # a passive lossy 2-port: mu > 1, and K agrees with skrf's own Network.stability
    st = sp.stability(n.s)
    assert np.all(st["mu"] > 1) and np.all(st["mu_p"] > 1) and np.all(st["delta"] < 1)
    assert np.allclose(st["k"], n.stability)


def test_other_reference_impedance(tmp_path):
    # 50 Ohm -> 25 Ohm step seen by a wire: S11 = (25-50)/(25+50) = -1/3
    n = measure(tmp_path, ".subckt w a b\nR1 a b 1e-6\n.ends", "w", ["a", "b"], z0=[50, 25])
    assert np.allclose(n.s[:, 0, 0], -1 / 3, atol=1e-6)
    ref = rf.Network(frequency=n.frequency, s=np.tile([[0, 1], [1, 0]], (len(n.f), 1, 1)), z0=50)
    ref.renormalize([50, 25])
    assert np.allclose(n.s, ref.s, atol=1e-6)


def _rc_abcd_s(f, z0=50.0):
    """S of series 20 Ohm, shunt 1 pF, series 1 nH from the ABCD cascade."""
    w = 2 * np.pi * np.asarray(f)
    one, zero = np.ones_like(w), np.zeros_like(w)
    m = np.stack([np.array([[one, 20 * one], [zero, one]]),
                  np.array([[one, zero], [1j * w * 1e-12, one]]),
                  np.array([[one, 1j * w * 1e-9], [zero, one]])])
    a = np.einsum("ijf,jkf,klf->fil", m[0], m[1], m[2])
    A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    den = A + B / z0 + C * z0 + D
    return np.stack([np.stack([(A + B / z0 - C * z0 - D) / den, 2 * (A * D - B * C) / den], -1),
                     np.stack([2 / den, (-A + B / z0 - C * z0 + D) / den], -1)], 1)


def test_rc_agrees_with_abcd_and_ngspice_sp_analysis(tmp_path):
    net = ".subckt rc a b\nR1 a m 20\nC1 m 0 1p\nL1 m b 1n\n.ends"
    n = measure(tmp_path, net, "rc", ["a", "b"])
    assert np.max(np.abs(n.s - _rc_abcd_s(n.f))) < 1e-9
    # ngspice's own `sp` analysis (its dec grid differs from `ac`: compare each to the ABCD)
    body = "\n".join([net, "Xd a b rc", "V1 a 0 dc 0 ac 1 portnum 1 z0 50",
                      "V2 b 0 dc 0 ac 1 portnum 2 z0 50", ".control", "sp dec 20 1e8 2e10",
                      "write ref.raw s_1_1 s_2_1 s_1_2 s_2_2", ".endc"])
    r = run(Job("sp_ref", body), tmp_path)
    fr = np.real(r.vec("frequency", "ref.raw"))
    ref = _rc_abcd_s(fr)
    for (i, j) in ((0, 0), (1, 0), (0, 1), (1, 1)):
        assert np.max(np.abs(r.vec(f"s_{i + 1}_{j + 1}", "ref.raw") - ref[:, i, j])) < 1e-9


# --- mixed mode ------------------------------------------------------------------------

def test_differential_pair_of_rc_lines(tmp_path):
    half = ".subckt half a b\nR1 a m 20\nC1 m 0 1p\nL1 m b 1n\n.ends"
    se = measure(tmp_path, half, "half", ["a", "b"])
    pair = half + "\n.subckt pair inp inn outp outn\nXp inp outp half\nXn inn outn half\n.ends"
    n4 = measure(tmp_path, pair, "pair", ["inp", "inn", "outp", "outn"])
    b = sp.mode_blocks(sp.mixed_mode(n4))
    # identical uncoupled halves: Sdd = Scc = S of one half, no mode conversion
    assert np.max(np.abs(b["dd"] - se.s)) < 1e-9 and np.max(np.abs(b["cc"] - se.s)) < 1e-9
    assert np.max(np.abs(b["dc"])) < 1e-9 and np.max(np.abs(b["cd"])) < 1e-9
    # a 10 % mismatch in one shunt C converts modes, and only then
    skew = pair.replace("Xn inn outn half", "Xn inn outn halfb") + \
        "\n.subckt halfb a b\nR1 a m 20\nC1 m 0 1.1p\nL1 m b 1n\n.ends"
    b2 = sp.mode_blocks(sp.mixed_mode(measure(tmp_path, skew, "pair", ["inp", "inn", "outp", "outn"],
                                              name="skew")))
    conv = np.max(np.abs(b2["dc"][:, 1, 0]))
    assert 1e-3 < conv < 0.1


def test_coupled_inductor_transformer(tmp_path):
    # 1:1 transformer, primary inp-inn, secondary outp-outn; near-unity coupling
    L, k = 50e-9, 0.9999
    net = (".subckt xfmr inp inn outp outn\nLp inp inn 50n\nLs outp outn 50n\n"
           f"Kps Lp Ls {k}\n.ends")
    n4 = measure(tmp_path, net, "xfmr", ["inp", "inn", "outp", "outn"])
    b = sp.mode_blocks(sp.mixed_mode(n4))
    f = n4.f
    # differential mode: the coupled pair's Z-matrix in a 100 Ohm differential system
    zm = 2j * np.pi * f[:, None, None] * L * np.array([[1, k], [k, 1]])
    sdd = rf.network.z2s(zm, z0=100)
    assert np.max(np.abs(b["dd"] - sdd)) < 1e-6
    assert np.min(np.abs(b["dd"][(f > 2e9) & (f < 6e9), 1, 0])) > 0.99
    # common mode sees open windings: total reflection, no transmission, no conversion
    assert np.allclose(np.abs(b["cc"][:, 0, 0]), 1, atol=1e-6)
    assert np.max(np.abs(b["cc"][:, 1, 0])) < 1e-6 and np.max(np.abs(b["dc"])) < 1e-6


# --- stability -------------------------------------------------------------------------

def test_textbook_transistor_is_potentially_unstable():
    # GaAs FET at 1.9 GHz (Pozar, Microwave Engineering, 4th ed., Example 12.1): the book
    # gives |Delta| = 0.696 and K = 0.607 -> potentially unstable
    def p(m, deg):
        return m * np.exp(1j * np.radians(deg))
    s = np.array([[p(0.894, -60.6), p(0.020, 62.4)], [p(3.122, 123.6), p(0.781, -27.6)]])
    st = sp.stability(s[None])
    ntw = rf.Network(frequency=rf.Frequency.from_f([1.9e9], unit="hz"), s=s[None])
    assert st["k"][0] == pytest.approx(ntw.stability[0])
    assert st["k"][0] == pytest.approx(0.607, abs=1e-3) and st["delta"][0] == pytest.approx(0.696, abs=1e-3)
    assert st["mu"][0] < 1 and st["mu_p"][0] < 1
    # K > 1 and |Delta| < 1 <=> mu > 1: check the equivalence on random passive-ish points
    rng = np.random.default_rng(1)
    ss = (rng.normal(size=(4000, 2, 2)) + 1j * rng.normal(size=(4000, 2, 2))) * 0.5
    st = sp.stability(ss)
    ok = (np.abs(ss[:, 0, 0]) < 1) & (np.abs(ss[:, 1, 1]) < 1)
    a = (st["k"] > 1) & (st["delta"] < 1)
    assert np.array_equal(a[ok], (st["mu"] > 1)[ok]) and np.array_equal(a[ok], (st["mu_p"] > 1)[ok])


def test_negative_resistance_is_caught(tmp_path):
    # through line with a shunt (-30 Ohm + 1 pF) branch at port 2: blocked at low f, active above
    net = ".subckt neg a b\nR1 a b 1\nRn b x -30\nCn x 0 1p\nRl a 0 1k\n.ends"
    n = measure(tmp_path, net, "neg", ["a", "b"])
    st = sp.stability(n.s)
    assert st["mu"][0] > 1 and np.min(st["mu"]) < 0.9
    assert np.allclose(st["k"], n.stability)
    lo = n.f < 2e8
    assert np.all(((st["k"] > 1) & (st["delta"] < 1))[lo])


def test_report_files_and_rows(tmp_path):
    half = ".subckt half a b\nR1 a m 20\nC1 m 0 1p\nL1 m b 1n\n.ends"
    pair = half + "\n.subckt pair inp inn outp outn\nXp inp outp half\nXn inn outn half\n.ends"
    nets = sp.measure(pair, "pair", ["inp", "inn", "outp", "outn"], root=tmp_path,
                      corners=("tt", "ss@125C"))  # default: log grid + 0.5 GHz band grid
    f = nets["tt"].f
    for fb in np.arange(2e9, 6.01e9, 0.5e9):
        assert np.min(np.abs(f - fb)) < 1.0, fb
    assert f[0] == pytest.approx(1e8) and f[-1] == pytest.approx(2e10) and np.all(np.diff(f) > 0)
    out = sp.write_report("pair", tmp_path / "rep", nets, differential=True)
    for fn in ("pair_sparams.json", "pair_sparams_tt.csv", "pair_sparams.png", "pair_stability.png",
               "pair_sparams_results.json", "pair_tt.s4p", "pair_ss_125C.s4p"):
        assert (tmp_path / "rep" / fn).is_file(), fn
    rows = json.loads((tmp_path / "rep" / "pair_sparams_results.json").read_text())["results"]
    names = {(r["row"], r["corner"]) for r in rows}
    for row in ("gain_ss", "s11", "stab_mu_dm", "stab_mu_cm"):
        assert (row, "tt") in names and (row, "ss@125C") in names
    # the project's spec checker accepts the file (bench and row names match spec/spec.json)
    recs = check.evaluate([str(tmp_path / "rep" / "pair_sparams_results.json")])
    got = {(r["row"], r["corner"]): r for r in recs}
    w = out["tt"]["worst"]
    assert got[("gain_ss", "tt")]["measured"] == pytest.approx(w["gain_ss_db"][0])
    assert got[("gain_ss", "tt")]["status"] == "FAIL"  # a passive pair has no gain
    # series-only loss at low f puts a passive pair on the mu = 1 boundary, never below
    assert w["stability_mu_dm"][0] > 1 - 1e-9 and w["stability_mu_cm"][0] > 1 - 1e-9
    # the band minimum of Sdd21 is the single half's |S21| minimum over 2-6 GHz
    band = (f >= 2e9) & (f <= 6e9)
    ref = 20 * np.log10(np.min(np.abs(_rc_abcd_s(f[band])[:, 1, 0])))
    assert w["gain_ss_db"][0] == pytest.approx(ref, abs=1e-6)


# --- kit device ------------------------------------------------------------------------

CS = """.subckt cs g d
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
.ends"""


def _gm_gds(tmp_path, vg, vd):
    body = "\n".join([CS, "Xd g d cs", f"Vg g 0 {vg}", f"Vd d 0 {vd}", ".control",
                      f"dc vg {vg - 0.005} {vg + 0.005} 0.005", "write g.raw i(vd)",
                      f"dc vd {vd - 0.01} {vd + 0.01} 0.01", "write d.raw i(vd)", ".endc"])
    r = run(Job("cs_gm", body), tmp_path)
    ig = -r.vec("i(vd)", "g.raw")
    idd = -r.vec("i(vd)", "d.raw")
    return (ig[2] - ig[0]) / 0.01, (idd[2] - idd[0]) / 0.02, ig[1]


def test_kit_common_source_stage(tmp_path):
    vg, vd = 0.75, 1.2
    n = measure(tmp_path, CS, "cs", ["g", "d"], bias={"g": vg, "d": vd})
    gm, gds, idc = _gm_gds(tmp_path, vg, vd)
    assert 0.2e-3 < idc < 20e-3
    # at 100 MHz the gate is open and Cgd negligible: S21 = -2 gm (Z0 || 1/gds)
    s21_hand = -2 * gm / (1 / 50 + gds)
    assert n.s[0, 1, 0].real == pytest.approx(s21_hand, rel=0.03)
    assert abs(n.s[0, 0, 0]) > 0.98          # gate nearly open at 100 MHz
    a = sp.analyse(n)
    # the bare stage: gate port passive (|S11| <= 1), but the open gate and Cgd feedback make
    # it potentially unstable across the band (K < 1, mu < 1), growing Cgd coupling with f
    assert np.all(np.abs(n.s[:, 0, 0]) <= 1 + 1e-6)
    assert a["worst"]["stability_mu_dm"][0] < 1 and np.all(a["curves"]["k_dm"] < 1)
    assert np.allclose(a["curves"]["k_dm"], n.stability)
    s12 = np.abs(n.s[:, 0, 1])
    assert s12[-1] > 10 * s12[0]
    print(f"gm={gm * 1e3:.2f} mS gds={gds * 1e3:.3f} mS id={idc * 1e3:.2f} mA "
          f"S21(100MHz)={n.s[0, 1, 0]:.3f} hand={s21_hand:.3f} "
          f"gain_min_2-6={a['worst']['gain_ss_db']} mu_min={a['worst']['stability_mu_dm']}")


def test_kit_pseudo_differential_pair_modes(tmp_path):
    # two identical CS stages as a 4-port (biased through the tees): Sdd = Scc = the SE stage
    pair = CS + "\n.subckt csp inp inn outp outn\nXa inp outp cs\nXb inn outn cs\n.ends"
    b = {"inp": 0.75, "inn": 0.75, "outp": 1.2, "outn": 1.2}
    n4 = measure(tmp_path, pair, "csp", ["inp", "inn", "outp", "outn"], b)
    se = measure(tmp_path, CS, "cs", ["g", "d"], bias={"g": 0.75, "d": 1.2})
    m = sp.mode_blocks(sp.mixed_mode(n4))
    assert np.max(np.abs(m["dd"] - se.s)) < 1e-6 and np.max(np.abs(m["cc"] - se.s)) < 1e-6
    assert np.max(np.abs(m["dc"])) < 1e-6
    a = sp.analyse(n4, differential=True)
    assert a["worst"]["stability_mu_cm"][0] == pytest.approx(a["worst"]["stability_mu_dm"][0])


def test_bad_bench_wiring_fails_loudly():
    net = ".subckt amp in out vdd\nR1 in out 50\nR2 out vdd 1k\n.ends"
    with pytest.raises(ValueError, match="neither RF ports"):
        sp.sparam_job(net, "amp", ["in", "out"])           # vdd left floating
    with pytest.raises(ValueError, match="not .non-ground. pins"):
        sp.sparam_job(net, "amp", ["in", "out"], {"vdd": 1.2, "nope": 1})
    with pytest.raises(ValueError, match="bad sweep"):
        sp.sparam_job(net, "amp", ["in", "out"], {"vdd": 1.2}, sweep=("dec", 10, 2e9, 1e9))
    deck = sp.sparam_job(net, "amp", ["in", "out"], {"vdd": 1.2, "out": 0.6}).deck_text()
    assert "Vbias0 vdd 0 dc 1.2" in deck and "Lsp2 sp_b2 out 1" in deck and "Xdut in out vdd amp" in deck
