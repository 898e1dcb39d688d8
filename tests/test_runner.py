"""The ngspice runner's failure modes, each shown with a real ngspice run (or a real missing
kit / simulator), plus corner mapping and reuse of completed runs."""
from __future__ import annotations

import subprocess

import numpy as np
import pytest

from padriver.sim import ngspice as ng
from padriver.sim.ngspice import (ConvergenceError, Job, KitError, MissingVectorError, SimError,
                                  SweepError, corner_lines, run, run_many)

DIVIDER = """
V1 a 0 dc {v}
R1 a b 1k
R2 b 0 1k
.control
op
write op.raw v(a) v(b)
.endc
"""

# Two ideal voltage sources in parallel with different values: the MNA matrix is singular;
# ngspice tries gmin and source stepping, then reports "timestep too small" for the op.
_REAL_SUBPROCESS_RUN = subprocess.run

VOLTAGE_LOOP = """
V1 a 0 dc 1
V2 a 0 dc 2
R1 a 0 1k
.control
op
write op.raw v(a)
.endc
"""


def test_divider_runs(tmp_path):
    res = run(Job("divider", DIVIDER.format(v=1.2)), root=tmp_path)
    assert res.vec("v(b)")[0] == pytest.approx(0.6, rel=1e-9)
    assert (tmp_path / "divider" / ".spiceinit").is_file()
    deck = (tmp_path / "divider" / "deck.cir").read_text()
    assert ".lib cornerMOSlv.lib mos_tt" in deck and deck.rstrip().endswith(".end")


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        run(Job("nokit", DIVIDER.format(v=1)), root=tmp_path)


def test_wrong_kit_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "not-a-kit"))
    with pytest.raises(KitError, match="cornerMOSlv.lib is missing"):
        run(Job("badkit", DIVIDER.format(v=1)), root=tmp_path)
    with pytest.raises(KitError):  # run_many fails early, once
        run_many([Job("a", DIVIDER.format(v=1)), Job("b", DIVIDER.format(v=2))], root=tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(tmp_path / "no" / "ngspice"))
    with pytest.raises(KitError, match="ngspice executable .* not found"):
        run(Job("nosim", DIVIDER.format(v=1)), root=tmp_path)


def test_convergence_error_names_deck_and_quotes_ngspice(tmp_path):
    with pytest.raises(ConvergenceError) as e:
        run(Job("vloop", VOLTAGE_LOOP), root=tmp_path)
    msg = str(e.value)
    deck = tmp_path / "vloop" / "deck.cir"
    assert e.value.deck == deck and str(deck) in msg
    assert "ngspice said:" in msg
    assert any("singular matrix" in ln.lower() for ln in e.value.lines)
    assert any("timestep too small" in ln.lower() for ln in e.value.lines)
    # a failed run leaves no completion stamp
    assert not (tmp_path / "vloop" / "done.json").exists()


CHATTER = """
V1 in 0 pulse(0 1 1n 10p 10p 1n 2n)
R1 out 0 1meg
B1 0 out I = (v(out) - v(in)) > 0 ? -1m : 1m
C1 out 0 1f
.control
tran 1p 5n uic
write t.raw v(out)
.endc
"""

RC_TRAN = """
V1 in 0 pulse(0 1 1n 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 5n
write t.raw v(out)
.endc
"""


def test_point_limit_stops_a_run_that_never_ends(tmp_path):
    # a bang-bang current source against 1 fF chatters at the minimum step: without a
    # limit it runs for hours; the limit is counted in points, not seconds
    with pytest.raises(SimError, match=r"reached the point limit \(20000 points\)"):
        run(Job("chatter", CHATTER, max_points=20000), root=tmp_path)
    assert not (tmp_path / "chatter" / "done.json").exists()


def test_point_limit_just_past_on_each_side(tmp_path):
    # the RC transient takes a fixed number of points: that many pass, one fewer stops it
    res = run(Job("rc", RC_TRAN), root=tmp_path)
    n = len(res.vec("time"))
    assert 1000 < n < ng.MAX_POINTS
    assert "stop after" in (tmp_path / "rc" / "deck.cir").read_text()
    assert len(run(Job("rc_at", RC_TRAN, max_points=n), root=tmp_path).vec("time")) == n
    with pytest.raises(SimError, match="point limit"):
        run(Job("rc_under", RC_TRAN, max_points=n - 1), root=tmp_path)


def test_missing_vector(tmp_path):
    res = run(Job("divider", DIVIDER.format(v=1.0)), root=tmp_path)
    with pytest.raises(MissingVectorError, match=r"vector 'v\(c\)' not in op.raw") as e:
        res.vec("v(c)")
    assert isinstance(e.value, KeyError) and "v(b)" in str(e.value)  # lists what there is
    with pytest.raises(MissingVectorError, match="no raw file 'tran.raw'"):
        res.vec("v(a)", "tran.raw")


def test_deck_that_writes_nothing(tmp_path):
    body = DIVIDER.format(v=1).replace("write op.raw v(a) v(b)", "print v(b)")
    with pytest.raises(SimError, match="wrote no raw file"):
        run(Job("noraw", body), root=tmp_path)


@pytest.mark.parametrize("workers", [1, 2])
def test_run_many_keeps_good_points(tmp_path, workers):
    jobs = [Job(f"v{v}", DIVIDER.format(v=v)) for v in (1, 2)] + [Job("loop", VOLTAGE_LOOP)]
    with pytest.raises(SweepError) as e:
        run_many(jobs, root=tmp_path, workers=workers)
    err = e.value
    assert set(err.failures) == {"loop"} and set(err.results) == {"v1", "v2"}
    assert isinstance(err.failures["loop"], ConvergenceError)
    assert "1 of 3 points failed" in str(err) and "- loop:" in str(err)
    assert str(tmp_path / "loop" / "deck.cir") in str(err)
    # the failure keeps its deck and ngspice lines, also when it comes back from a worker
    assert err.failures["loop"].deck == tmp_path / "loop" / "deck.cir"
    assert err.failures["loop"].lines
    assert err.results["v2"].vec("v(b)")[0] == pytest.approx(1.0)


def test_run_many_rejects_duplicate_names(tmp_path):
    with pytest.raises(ValueError, match="unique"):
        run_many([Job("x", DIVIDER.format(v=1)), Job("x", DIVIDER.format(v=2))], root=tmp_path)


def test_corner_lines():
    assert corner_lines("tt") == [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                                  ".lib cornerCAP.lib cap_typ"]
    assert corner_lines("ff") == [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs",
                                  ".lib cornerCAP.lib cap_bcs"]
    assert corner_lines("ss", mismatch=True) == [
        ".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerRES.lib res_wcs_mismatch",
        ".lib cornerCAP.lib cap_wcs_mismatch"]
    assert corner_lines("fs", hv=True)[:2] == [".lib cornerMOSlv.lib mos_fs",
                                               ".lib cornerMOShv.lib mos_fs"]
    assert corner_lines("sf")[1] == ".lib cornerRES.lib res_typ"
    assert corner_lines("tt_stat", hv=True) == [
        ".lib cornerMOSlv.lib mos_tt_stat", ".lib cornerMOShv.lib mos_tt_stat",
        ".lib cornerRES.lib res_typ_stat", ".lib cornerCAP.lib cap_typ_stat"]
    with pytest.raises(ValueError, match="unknown corner"):
        corner_lines("typ")
    with pytest.raises(ValueError, match="cannot combine"):
        corner_lines("tt_stat", mismatch=True)


def test_every_corner_runs_with_the_kit(tmp_path):
    # each corner's .lib sections exist in the kit (a wrong section name is an ngspice error)
    jobs = [Job(f"c_{c}", DIVIDER.format(v=1), corner=c, hv=True, temp=85)
            for c in ng.MOS_CORNERS] + [Job("c_mm", DIVIDER.format(v=1), mismatch=True)]
    res = run_many(jobs, root=tmp_path)
    assert all(r.vec("v(b)")[0] == pytest.approx(0.5) for r in res.values())
    assert ".temp 85" in (tmp_path / "c_ss" / "deck.cir").read_text()


def test_reuse_of_completed_run(tmp_path, monkeypatch):
    job = Job("divider", DIVIDER.format(v=1.0))
    first = run(job, root=tmp_path)
    assert (tmp_path / "divider" / "done.json").is_file()

    def no_sim(*a, **k):
        raise AssertionError("ngspice was started although the run could be reused")

    monkeypatch.setattr(ng.subprocess, "run", no_sim)
    again = run(job, root=tmp_path, reuse=True)
    assert np.array_equal(again.vec("v(b)"), first.vec("v(b)"))
    # without reuse, or with a changed deck, it simulates again
    with pytest.raises(AssertionError, match="ngspice was started"):
        run(job, root=tmp_path)
    monkeypatch.setattr(ng.subprocess, "run", _REAL_SUBPROCESS_RUN)
    changed = run(Job("divider", DIVIDER.format(v=2.0)), root=tmp_path, reuse=True)
    assert changed.vec("v(b)")[0] == pytest.approx(1.0)


def test_recovered_singular_matrix_warning_is_not_an_error(tmp_path):
    """A node reached only through capacitors makes ngspice warn "singular matrix" on its
    first Newton attempt and its gmin/source stepping; the transient-op fallback then
    converges and the results are valid."""
    body = """V1 a 0 1
R1 a b 1k
C1 b c 1p
C2 c 0 1p
.control
op
write op.raw v(b)
.endc"""
    r = run(Job("capnode", body), root=tmp_path)
    assert "singular matrix" in r.log.lower()
    assert r.vec("v(b)", "op.raw")[0] == pytest.approx(1.0)


# two kit MOS devices in a 20 ns transient: ~1 s of model evaluation, where ngspice 45
# spreads the OSDI models over its OpenMP threads (2 by default)
MOS_TRAN = """XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
XM2 d2 g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
rd d vdd 100
rd2 d2 vdd 100
vdd vdd 0 1.2
vg g 0 dc 0.6 sin(0.6 0.2 4e9)
.control
echo padriver_threads=$num_threads
tran 1p 20n
write tran.raw v(d) v(d2)
.endc
"""


def test_one_thread_per_run(tmp_path, monkeypatch):
    """Every run is single-threaded: the run folder's .spiceinit (the kit's, plus the
    runner's line) sets num_threads=1, ngspice reports it, its CPU time stays within its
    wall time (two threads took ~1.75x the wall time of this deck), and the run's
    environment has OMP_NUM_THREADS=1."""
    import os
    import time
    envs = []

    def spy(*a, **k):
        envs.append(k.get("env"))
        return _REAL_SUBPROCESS_RUN(*a, **k)

    monkeypatch.setattr(ng.subprocess, "run", spy)
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    t0, c0 = time.monotonic(), sum(os.times()[2:4])
    res = run(Job("threads", MOS_TRAN), root=tmp_path)
    wall, cpu = time.monotonic() - t0, sum(os.times()[2:4]) - c0
    init = (tmp_path / "threads" / ".spiceinit").read_text()
    kit = (ng.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    assert init.startswith(kit.rstrip("\n")) and init.rstrip().endswith("set num_threads=1")
    assert "padriver_threads=1" in res.log
    assert envs[-1]["OMP_NUM_THREADS"] == "1"
    assert cpu < 1.25 * wall, (cpu, wall)
    assert len(res.vec("v(d)")) > 100


def test_save_card_with_thousands_of_vectors_is_written(tmp_path):
    # the transient benches name their vectors once, on the .save card, and write them with
    # a bare `write`: an extracted stage has ~1500 device terminals, and naming them on the
    # write line fails ("write: too many args", no raw file)
    n = 3000
    ladder = [f"r{i} n{i} n{i + 1} 1" for i in range(n)]
    saves = [f"v(n{i})" for i in range(n + 1)]
    body = "\n".join(["v1 n0 0 sin(0 1 1g)", *ladder, f"r_end n{n} 0 1k",
                      *ng.tran_saving(saves, ".tran 100p 1n")])
    assert "\nwrite tran.raw\n" in body
    res = run(Job("ladder", body), root=tmp_path)
    assert res.vec("v(n1500)").size > 5 and res.vec(f"v(n{n})").size > 5
    named = body.replace("write tran.raw", f"write tran.raw {' '.join(saves)}")
    with pytest.raises(SimError, match="wrote no raw file"):
        run(Job("ladder_named", named), root=tmp_path)

