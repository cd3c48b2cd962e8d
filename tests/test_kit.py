import subprocess
import sys

import pytest

from simstep import kit as kits
from simstep.kit import ROOT


def test_sky130_loads_with_its_locked_corners():
    kit = kits.load("sky130")
    assert kit.layer("met1") == (68, 20)
    assert [corner["name"] for corner in kit.corners()] == ["tt", "ss_hot", "ff_cold"]


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="no kit named nokit"):
        kits.load("nokit")


@pytest.mark.parametrize("command", ["build", "characterise"])
def test_unknown_kit_exits_with_one_line(command):
    done = subprocess.run([sys.executable, "-m", "simstep", command, "--kit", "nokit"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0
    assert "nokit" in done.stderr


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(kits.KitError):
        kits.load("sky130", folder=tmp_path)


def test_garbled_kit_file_fails(tmp_path):
    (tmp_path / "sky130.toml").write_text("name = \"sky130\"\n[layers\nmet1 = [68, 20]\n")
    with pytest.raises(kits.KitError, match="cannot read"):
        kits.load("sky130", folder=tmp_path)


def test_kit_file_without_its_tables_fails(tmp_path):
    (tmp_path / "sky130.toml").write_text("name = \"sky130\"\npdk = \"sky130A\"\n")
    with pytest.raises(kits.KitError, match="lacks"):
        kits.load("sky130", folder=tmp_path)


def test_kit_file_of_another_name_fails(tmp_path):
    text = (ROOT / "simstep/kits/sky130.toml").read_text().replace('name = "sky130"', 'name = "nokit"', 1)
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(kits.KitError, match="names itself nokit"):
        kits.load("sky130", folder=tmp_path)
