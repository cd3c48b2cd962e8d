from pathlib import Path

from simstep import cli
from simstep.sizing import design


def test_each_run_has_its_own_folder(tmp_path, monkeypatch, capsys):
    folders = []

    def size(kit, steps, band, **settings):
        folders.append(Path(settings["folder"]))
        raise ValueError("stopped after the folder was chosen")

    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(design, "size", size)
    for _ in range(2):
        assert cli.main(["size", "--step", "8", "--kit", "sky130"]) == 1
    printed = capsys.readouterr().out
    assert len(folders) == 2 and folders[0] != folders[1]
    for folder in folders:
        assert folder.is_dir() and folder.parent == tmp_path / "build" / "size" / "sky130"
        assert folder.name.startswith("run-")
        assert f"working files in {folder}\n" in printed


def test_a_folder_given_is_kept(tmp_path, monkeypatch):
    folders = []

    def size(kit, steps, band, **settings):
        folders.append(Path(settings["folder"]))
        raise ValueError("stopped after the folder was chosen")

    monkeypatch.setattr(cli, "ROOT", tmp_path / "root")
    monkeypatch.setattr(design, "size", size)
    assert cli.main(["size", "--step", "8", "--kit", "sky130", "--folder", str(tmp_path / "runs")]) == 1
    assert folders == [tmp_path / "runs"]
    assert not (tmp_path / "root").exists()
