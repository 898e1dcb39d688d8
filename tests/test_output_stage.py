"""Output stage: quiescent current over corners and SOA at full drive."""
import pytest

from padriver.benches import loadpull as lp
from padriver.benches import soa
from padriver.sim.ngspice import BUILD, Job, run_many

ROOT = BUILD / "test_output_stage"
CORNERS = ("tt", "ff", "ss")


def test_quiescent_current_window():
    """At the tt bias voltage held fixed (no replica tracking) the quiescent current stays
    within 4-25 mA over ff/ss; with replica bias the gate voltage needed stays in
    0.5-0.8 V (the range the replica has to deliver)."""
    dut = lp.output_stage_dut()
    vg_tt = lp.bias_for_current(dut, "tt", lp.IQ_OUTPUT, root=ROOT)
    body = "\n".join([dut.text, dut.instance(), f"vg vg 0 {vg_tt:.6g}", f"vdd vdd 0 {lp.VDD}",
                      "vfp outp vdd 0", "vfn outn vdd 0",
                      ".control", "op", "write op.raw i(vfp) i(vfn) i(vdd)", ".endc"])
    res = run_many([Job(f"iq_{c}", body, corner=c) for c in CORNERS], root=ROOT)
    for c in CORNERS:
        r = res[f"iq_{c}"]
        iq = float(-(r.vec("i(vfp)") + r.vec("i(vfn)"))[0])
        assert 4e-3 <= iq <= 25e-3, f"{c}: Iq = {iq * 1e3:.2f} mA at vg = {vg_tt:.3f} V"
        vg = lp.bias_for_current(dut, c, lp.IQ_OUTPUT, root=ROOT)
        assert 0.5 <= vg <= 0.8, f"{c}: replica bias {vg:.3f} V for {lp.IQ_OUTPUT * 1e3} mA"


def test_soa_at_full_drive():
    """Overdriven (Pin,av 6.1 dBm, beyond Psat) into the highest-impedance load of the long
    grid (largest drain swing), 2 GHz, every corner: all devices inside the SOA."""
    make = lp.output_stage_for_corner(root=ROOT)
    cases = [(c, 2e9, complex(190, 80), 0.9) for c in CORNERS]
    pts = lp.run_points(make, cases, "soa_full", root=ROOT)
    for p in pts:
        bad = soa.violations(p.soa)
        assert not bad, f"{p.corner}: " + "; ".join(bad)
        w = soa.worst(p.soa)
        # and the drains really swing: the cascode sees well over VDD
        assert max(q.vds for q in p.soa) > 1.4, f"{p.corner}: drive too weak for an SOA check"
        print(p.corner, {k: round(v, 3) for k, v in w.items()},
              [(q.name, round(q.vgs, 2), round(q.vgd, 2), round(q.vds, 2)) for q in p.soa])
