import os
import subprocess
import sys

import pytest

from simstep.kit import ROOT

SCRIPT = ROOT / "benches" / "junction.py"
CASES = ROOT / "tests" / "cases" / "junction"


def bench(tmp_path, table, gds, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_NETLIST=str(CASES / "two_pockets.spice"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_VDD="1.8")
    for name, value in changes.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, str(SCRIPT), str(table), str(gds)], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=120)


@pytest.fixture
def gds(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("att5")
    path = tmp_path / "att5.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_missing_environment_fails_without_figures(tmp_path, gds, missing):
    done = bench(tmp_path, CASES / "two_pockets.csv", gds, **{missing: None})
    assert done.returncode == 1
    assert missing in done.stderr
    assert " = " not in done.stdout


def test_missing_table_fails(tmp_path, gds):
    done = bench(tmp_path, tmp_path / "none.pockets.csv", gds)
    assert done.returncode == 1 and done.stdout == ""


def test_table_that_the_gds_does_not_hold_fails(tmp_path, gds):
    # the stand-in GDS has no deep n-well at all
    done = bench(tmp_path, CASES / "two_pockets.csv", gds)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("junction: ")


def test_garbled_vdd_fails(tmp_path, gds):
    done = bench(tmp_path, CASES / "two_pockets.csv", gds, SIGNOFF_VDD="1.8V")
    assert done.returncode == 1 and done.stdout == ""
    assert "1.8V" in done.stderr
