# ------------------------------------------------------------------------------
# test_faults.py    Planted faults against the project's own checks
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).resolve().parent / "faults"
SPEC   = "specs/humidity_frontend.toml"
COPIED = ("hastesizer", "specs", "signoff", "benches")


def copy_project(tmp_path, tables):
    copy = tmp_path / "project"
    for name in COPIED:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "build").mkdir()
    (copy / "build" / "tables").symlink_to(tables, target_is_directory=True)
    return copy


def run(copy, *arguments):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, *arguments], cwd=copy, capture_output=True, text=True, env=environment)


def test_fault_entries_name_existing_patches():
    configuration = tomllib.loads((ROOT / "signoff" / "chargeamp.toml").read_text())
    for fault in configuration.get("fault", []):
        if "patch" in fault:
            patch = ROOT / fault["patch"]
            assert patch.is_file(), fault["name"]
            assert patch.read_text().lower().startswith("deliberate test bug"), fault["name"]


def test_gmid_swap_is_drawn_and_caught(tmp_path, tables):
    copy = copy_project(tmp_path, tables)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "gmid_swap.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # The patched sizer runs to completion and writes its netlist and predictions.
    built = run(copy, "-m", "hastesizer", "build", SPEC, "--no-layout")
    assert built.returncode == 0, built.stderr
    assert (copy / "build" / "spice" / "chargeamp_ota.spice").is_file()
    assert (copy / "build" / "predictions.json").is_file()

    checked = run(copy, "-m", "hastesizer.check", SPEC)
    assert checked.returncode != 0
    assert "check-sizer: worst miss:" in checked.stdout


def test_startup_removed_builds_without_the_device(tmp_path, tables):
    copy = copy_project(tmp_path, tables)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "startup_removed.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # The patched sizer still writes its views, with no start-up device in them.
    built = run(copy, "-m", "hastesizer", "build", SPEC)
    assert built.returncode == 0, built.stderr
    netlist = (copy / "build" / "spice" / "chargeamp_ota.spice").read_text()
    assert "XMvbn2_diode_top_1" in netlist and "XMstartup" not in netlist
    assert (copy / "build" / "gds" / "chargeamp_ota.gds").is_file()
