# ------------------------------------------------------------------------------
# test_crossings.py    Crossings configuration and its runs through signoff
# ------------------------------------------------------------------------------

import os
import stat
import tomllib
from pathlib import Path

import pytest

from hastesizer import crossings
from hastesizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "humidity_frontend.toml"


def test_crossings_as_corners():
    spec = load_spec(SPEC)
    text = crossings.configuration_text("signoff/chargeamp.toml", spec.crossings)
    found = tomllib.loads(text)
    assert found["include"] == "signoff/chargeamp.toml"
    corners = {corner["name"]: corner for corner in found["corner"]}
    assert list(corners) == [crossing.name for crossing in spec.crossings]
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 3, "temp": -40}
    assert corners["ss_cap_low"]["res"] == "low" and corners["ss_cap_low"]["cap"] == "low"
    assert corners["ff_cap_high"]["vdd"] == 3.6 and corners["ff_cap_high"]["cap"] == "high"


def test_benches_of_the_project_configuration():
    assert crossings.benches(ROOT / "signoff" / "chargeamp.toml")[:2] == ["op", "ac"]
    assert "offset" in crossings.benches(ROOT / "signoff" / "chargeamp.toml")


@pytest.mark.parametrize("text", ["[[bench]]\ndeck = 'a.sp'\n", "name = 'x'\n", "[[bench\n"])
def test_benches_of_a_garbled_configuration_fail(tmp_path, text):
    path = tmp_path / "broken.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.benches(path)
    with pytest.raises(crossings.CrossingError):
        crossings.benches(tmp_path / "missing.toml")


def _signoff(monkeypatch, folder, script):
    """A stand-in for signoff, first on PATH, that runs the shell script."""
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_runs_keep_the_figures_and_rows_and_name_a_failure(tmp_path, monkeypatch):
    script = ('if [ "$5" = ss_cold ]; then echo "op ss_cold: idd_ua=5.5488"; '
              'echo "row supply_current, met: 5.548786 uA (at most 10) at ss_cold"; echo "op tt: idd_ua=5.5"; '
              'else echo "Error: no such corner"; exit 1; fi\n')
    _signoff(monkeypatch, tmp_path, script)
    lines = crossings.run_bench(tmp_path / "c.toml", "op", ["ss_cold", "ff_hot"], tmp_path)
    assert lines == ["op ss_cold: idd_ua=5.5488", "row supply_current, met: 5.548786 uA (at most 10) at ss_cold",
                     f"op ff_hot: failed, see {tmp_path / 'op_ff_hot.log'}"]
    assert "no such corner" in (tmp_path / "op_ff_hot.log").read_text()


def test_a_run_that_prints_no_figure_fails(tmp_path, monkeypatch):
    _signoff(monkeypatch, tmp_path, 'echo "Not a sign-off."\n')
    assert crossings.run_bench(tmp_path / "c.toml", "op", ["sf"], tmp_path) == [
        f"op sf: failed, see {tmp_path / 'op_sf.log'}"]
