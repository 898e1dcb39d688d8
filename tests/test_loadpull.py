"""Load-pull of the output stage: a small grid at 4 GHz, tt."""
from padriver.benches import fft
from padriver.benches import loadpull as lp
from padriver.sim.ngspice import BUILD

ROOT = BUILD / "test_loadpull"
POUT_FLOOR_DBM = 11.5  # at the drains: 10 dBm after a ~1.5 dB output transformer
PAE_FLOOR = 0.35


def test_zopt_interior_and_power():
    make = lp.output_stage_for_corner(root=ROOT)
    cases = [("tt", 4e9, z, lp.AMP_OUTPUT) for z in lp.grid(*lp.GRID_SHORT)]
    pts = lp.run_points(make, cases, "lp_test", root=ROOT)
    o = lp.optimum(pts, "pout")
    assert o["interior"], f"Pout optimum on the grid edge at {o['z_grid']}"
    best = o["point"]
    pout = fft.dbm(best.pout)
    assert pout >= POUT_FLOOR_DBM, f"Pout at Zopt {pout:.2f} dBm < {POUT_FLOOR_DBM}"
    assert best.pae >= PAE_FLOOR, f"PAE at Zopt {best.pae:.3f} < {PAE_FLOOR}"
    # the refined optimum stays between the grid lines around the best point
    assert 35 <= o["z_fit"].real <= 95 and -20 <= o["z_fit"].imag <= 50
