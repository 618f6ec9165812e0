# ------------------------------------------------------------------------------
# test_views.py    Views written into a used folder
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hastesizer.cli import main

CASES  = Path(__file__).resolve().parent / "cases" / "layout"
FIRST  = CASES / "sized.toml"
SECOND = CASES / "single.toml"
VIEWS  = ("spice/chargeamp_ota.spice", "gds/chargeamp_ota.gds", "lef/chargeamp_ota.lef")


@pytest.fixture()
def used(tmp_path):
    """A folder that holds the views of one design."""
    assert main(["draw", str(FIRST), "--out", str(tmp_path)]) == 0
    return tmp_path, {view: (tmp_path / view).read_bytes() for view in VIEWS}


def test_second_design_replaces_every_view(used):
    folder, before = used
    assert main(["draw", str(SECOND), "--out", str(folder)]) == 0
    assert all((folder / view).read_bytes() != before[view] for view in VIEWS)
    assert not list(folder.rglob(".*partial*"))


def test_read_only_view_leaves_every_view_as_it_was(used, capsys):
    folder, before = used
    (folder / VIEWS[2]).chmod(0o444)
    capsys.readouterr()
    assert main(["draw", str(SECOND), "--out", str(folder)]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"hastesizer: {folder / VIEWS[2]}: read-only"), error
    assert all((folder / view).read_bytes() == before[view] for view in VIEWS)
    assert not list(folder.rglob(".*partial*"))


def test_failed_write_leaves_every_view_as_it_was(used, capsys):
    folder, before = used
    (folder / "lef" / "chargeamp_ota.lef").unlink()
    (folder / "lef").rmdir()
    (folder / "lef").write_text("a file where the LEF folder belongs\n")
    capsys.readouterr()
    assert main(["draw", str(SECOND), "--out", str(folder)]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"hastesizer: {folder / 'lef'}: "), error
    assert all((folder / view).read_bytes() == before[view] for view in VIEWS[:2])
    assert not list(folder.rglob(".*partial*"))


def test_netlist_only_removes_the_earlier_layout(used, capsys):
    folder, before = used
    capsys.readouterr()
    assert main(["draw", str(SECOND), "--out", str(folder), "--no-layout"]) == 0
    printed = capsys.readouterr().out
    assert (folder / VIEWS[0]).read_bytes() != before[VIEWS[0]]
    for view in VIEWS[1:]:
        assert not (folder / view).exists()
        assert f"removed {folder / view}, which an earlier build drew" in printed


def test_build_with_a_read_only_view_leaves_the_folder_as_it_was(used, tables, capsys, monkeypatch):
    folder, before = used
    monkeypatch.setenv("HASTESIZER_TABLES", str(tables))
    (folder / "predictions.json").write_text("{}\n")
    (folder / VIEWS[2]).chmod(0o444)
    spec = Path(__file__).resolve().parents[1] / "specs" / "humidity_frontend.toml"
    capsys.readouterr()
    assert main(["build", str(spec), "--out", str(folder)]) == 2
    assert f"hastesizer: {folder / VIEWS[2]}: read-only" in capsys.readouterr().err
    assert all((folder / view).read_bytes() == before[view] for view in VIEWS)
    assert (folder / "predictions.json").read_text() == "{}\n"
    assert not (folder / "spice" / "chargeamp.spice").exists()
    assert not (folder / "tables").exists()
