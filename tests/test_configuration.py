# ------------------------------------------------------------------------------
# test_configuration.py    Sign-off configuration of any specification
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hastesizer.cli import main
from hastesizer.configuration import ConfigurationError, configuration_text, deck_copy
from hastesizer.corners import corner_lines
from hastesizer.spec import load_spec

ROOT  = Path(__file__).resolve().parents[1]
SPEC  = ROOT / "specs" / "humidity_frontend.toml"
LOADS = ROOT / "tests" / "cases" / "loads"


def test_configuration_names_its_folder_and_limits(tmp_path):
    text = configuration_text("heavy_load", load_spec(SPEC), ROOT / "build" / "heavy_load")
    assert 'include = "signoff/chargeamp.limits.toml"' in text
    assert 'schematic = "build/heavy_load/spice/{cell}.spice"' in text
    for bench in ("ac.py", "loop_probe.py", "settle.py", "transfer.py"):
        assert f'command = "python3 benches/{bench} --out build/heavy_load"' in text
    for deck in ("op", "psrr", "loop_network", "sample_loop", "startup"):
        assert f'deck = "build/heavy_load/benches/{deck}.sp"' in text
    assert "[[fault]]" not in text
    path = tmp_path / "heavy_load.toml"
    path.write_text(text)
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


def test_configuration_outside_the_project_takes_whole_paths(tmp_path):
    text = configuration_text("mine", load_spec(SPEC), tmp_path)
    assert f'schematic = "{tmp_path.resolve()}/spice/{{cell}}.spice"' in text
    assert f"$ROOT/" not in deck_copy("op", tmp_path) and f"{tmp_path.resolve()}/spice/" in deck_copy("op", tmp_path)


def test_missing_deck_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr("hastesizer.configuration.BENCHES", tmp_path)
    with pytest.raises(ConfigurationError, match="op.sp: no bench deck"):
        deck_copy("op", ROOT / "build")


def test_configuration_may_not_take_the_locked_name():
    with pytest.raises(ConfigurationError, match="named chargeamp"):
        configuration_text("chargeamp", load_spec(SPEC), ROOT / "build")


@pytest.mark.parametrize("deck", ["op", "psrr", "loop_network", "sample_loop", "startup"])
def test_deck_copy_includes_the_folder_s_bench_include(deck):
    text = deck_copy(deck, ROOT / "build" / "heavy_load")
    original = (ROOT / "benches" / f"{deck}.sp").read_text()
    assert text.splitlines()[0] == original.splitlines()[0]
    assert ".include $ROOT/build/heavy_load/spice/chargeamp_bench.spice" in text
    assert "$ROOT/build/spice" not in text


# ------------------------------------------------------------------------------
# A re-sized design under signoff
# ------------------------------------------------------------------------------
# heavy_load is built into a folder of the project's build/, and signoff runs the ac
# bench of its generated configuration on its schematic at tt.

@pytest.fixture(scope="module")
def heavy(tables):
    folder = ROOT / "build" / f"test_heavy_{os.getpid()}"
    assert main(["build", str(LOADS / "heavy_load.toml"), "--out", str(folder), "--tables", str(tables),
                 "--no-layout"]) == 0
    yield folder
    shutil.rmtree(folder, ignore_errors=True)


def test_signoff_runs_the_configuration_of_a_resized_design(heavy):
    configuration = heavy.relative_to(ROOT) / "heavy_load.toml"
    done = subprocess.run(["signoff", "sim", str(configuration), "ac", "--corner", "tt", "--schematic",
                           "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.search(r"\bgain_vcm_db=([\d.]+)", done.stdout)
    assert found, done.stdout + done.stderr
    predicted = json.loads((heavy / "predictions.json").read_text())["corners"]["tt"]["gain_vcm_db"]
    print(f"heavy_load at tt: gain at VCM {float(found.group(1)):.2f} dB, predicted {predicted:.2f} dB")
    assert float(found.group(1)) == pytest.approx(predicted, abs=3.0)


def test_bench_stops_on_the_predictions_of_another_design(heavy, tmp_path):
    # the default build's predictions against heavy_load's netlist
    spec = load_spec(SPEC)
    corner = spec.limits.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(corner_lines(spec.model_library, corner)) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(corner.vdd),
                       SIGNOFF_NETLIST=str(heavy / "spice" / "chargeamp.spice"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path))
    for bench, own in (("transfer.py", []), ("transfer.py", ["--out", str(heavy.relative_to(ROOT))])):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / bench), *own], cwd=ROOT, capture_output=True,
                              text=True, env=environment, timeout=600)
        if own:
            assert "belong to another design" not in done.stdout, done.stdout
        else:
            assert done.returncode != 0
            assert re.search(r"^Error: the predictions belong to another design than the netlist under test: ",
                             done.stdout, re.MULTILINE), done.stdout
