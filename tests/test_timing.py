# ------------------------------------------------------------------------------
# test_timing.py    Sizing time and the make variables around it
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from hastesizer.timing import main

ROOT = Path(__file__).resolve().parents[1]


def test_missing_tables_fail(tmp_path, capsys):
    assert main([str(ROOT / "specs" / "humidity_frontend.toml"), "--tables", str(tmp_path)]) == 2
    assert "no table; run hastesizer tables" in capsys.readouterr().err


def test_missing_spec_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.toml")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_times_the_default_design(tables, capsys):
    assert main([str(ROOT / "specs" / "humidity_frontend.toml"), "--tables", str(tables)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" took ")[0] for line in lines[:2]] == ["bench-sizer: sizing", "bench-sizer: one .op of the OTA"]
    sizing, op = (float(line.split(" took ")[1].split()[0]) for line in lines[:2])
    assert sizing > 0 and op > 0
    assert lines[2].startswith("bench-sizer: ratio ")
    assert float(lines[2].split()[-1]) == pytest.approx(sizing / op, rel=0.02, abs=0.1)


# ------------------------------------------------------------------------------
# Make variables
# ------------------------------------------------------------------------------

def _planned(*arguments):
    done = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_bench_sizer_takes_its_core_from_a_variable():
    assert "taskset -c 0 " in _planned("bench-sizer")
    assert "taskset -c 5 " in _planned("bench-sizer", "CORE=5")


def test_pytest_prints_passed_output_only_when_asked():
    plain = _planned("pytest")
    assert " -rxX " in plain and "-rxXP" not in plain and "-rP" not in plain
    assert " -rxX -rP;" in _planned("pytest", "PYTEST_FLAGS=-rP")
