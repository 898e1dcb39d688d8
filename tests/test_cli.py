"""The command line as designers and checks call it: `padriver ...` and `python -m padriver ...`."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

VENV_BIN = Path(sys.executable).parent
NET = ["--f0", "4e9", "--rs", "100", "--cs", "200e-15", "--rl", "50", "--cl", "0"]


def cli(*args, module=False):
    cmd = [sys.executable, "-m", "padriver", *args] if module else [str(VENV_BIN / "padriver"), *args]
    return subprocess.run(cmd, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("module", [False, True])
def test_tmn_json_solution_is_physical(module):
    r = cli("tmn", *NET, "--ltp", "10e-9", "--json", module=module)
    assert r.returncode == 0, r.stderr
    sols = json.loads(r.stdout)["solutions"]
    assert sols and all(0 < s["k"] < 1 and s["n"] > 0 for s in sols)


def test_min_ltp_then_below_bound_exit_2():
    r = cli("tmn-min-ltp", *NET, "--json")
    assert r.returncode == 0, r.stderr
    lmin = json.loads(r.stdout)["ltp_min"]
    assert lmin > 0
    ok = cli("tmn", *NET, "--ltp", repr(lmin * 1.05), "--json")
    assert ok.returncode == 0 and json.loads(ok.stdout)["solutions"][0]["k"] < 1
    bad = cli("tmn", *NET, "--ltp", repr(lmin * 0.9), "--json")
    assert bad.returncode == 2
    assert "LTP_min" in bad.stderr or "bound" in bad.stderr.lower()
    assert "Traceback" not in bad.stderr


def test_cascade_json():
    r = cli("cascade", "--g1-db", "10", "--pae1", "0.057", "--g2-db", "6", "--pae2", "0.30",
            "--op1db1-dbm", "5", "--op1db2-dbm", "12", "--json")
    assert r.returncode == 0, r.stderr
    out = json.loads(r.stdout)
    assert out["pae"] == pytest.approx(0.15, abs=0.01)  # the thesis's worked example (sec. 5.2.1)
    assert out["op1db_dbm"] < 12


@pytest.mark.parametrize("args", [
    ["tmn", *NET[:2], "--rs", "-100", *NET[4:], "--ltp", "3e-9"],        # negative resistance
    ["tmn", *NET[:2], "--rs", "0", *NET[4:], "--ltp", "3e-9"],           # zero resistance
    ["tmn", *NET, "--ltp", "abc"],                                      # non-numeric text
    ["tmn", *NET],                                                      # missing --ltp
    ["tmn-min-ltp", "--f0", "4e9"],                                      # missing network
    ["cascade", "--g1-db", "10", "--pae1", "1.5", "--g2-db", "6", "--pae2", "0.3"],  # PAE > 1
    ["cascade", "--g1-db", "10", "--pae1", "0.1", "--g2-db", "6", "--pae2", "0.3",
     "--op1db1-dbm", "3"],                                               # half of a pair
    ["nonsense"],
])
def test_bad_input_one_line_error(args):
    r = cli(*args)
    assert r.returncode != 0
    assert "Traceback" not in r.stderr
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert lines and lines[-1].startswith("padriver: error:")
