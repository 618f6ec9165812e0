# ------------------------------------------------------------------------------
# test_runtimes.py    Bench times read from a signoff run folder
# ------------------------------------------------------------------------------

import json
import os

import pytest

from hastesizer import runtimes


def _run(folder, bench, name, first, last):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    for file, time in (("header.spice", first), ("command.log", last)):
        (run / file).write_text("x")
        os.utime(run / file, (time, time))


@pytest.fixture
def run(tmp_path):
    _run(tmp_path, "offset", "tt", 100.0, 108.5)
    _run(tmp_path, "offset", "ss_hot", 200.0, 207.0)
    _run(tmp_path, "offset", "tt_sample_1", 300.0, 305.0)
    _run(tmp_path, "offset", "tt_sample_2", 310.0, 316.0)
    _run(tmp_path, "op", "tt", 400.0, 401.0)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {"seconds": 6.3}, "spec": {"seconds": 40}}}))
    return tmp_path


def test_bench_times_keep_corners_and_samples_apart(run):
    assert runtimes.bench_times(run) == {"offset": (2, pytest.approx(15.5), 2, pytest.approx(11.0)),
                                         "op": (1, pytest.approx(1.0), 0, 0)}
    assert runtimes.check_times(run) == {"drc": 6.3, "spec": 40.0}
    lines = runtimes.table_lines(run)
    assert "| offset, corners | 2 | 16 |" in lines and "| offset, samples | 2 | 11 |" in lines
    assert "| op, corners | 1 | 1 |" in lines and not any(line.startswith("| op, samples") for line in lines)


def test_span_takes_the_first_and_last_file_in_either_order(tmp_path):
    _run(tmp_path, "op", "tt", 50.0, 20.0)
    assert runtimes.span(tmp_path / "spec" / "op" / "tt") == pytest.approx(30.0)


def test_missing_or_garbled_runs_fail(tmp_path, run):
    with pytest.raises(runtimes.RunTimesError, match="no bench runs"):
        runtimes.bench_times(tmp_path / "nothing")
    (run / "spec" / "op" / "ff_cold").mkdir()
    with pytest.raises(runtimes.RunTimesError, match="without files"):
        runtimes.bench_times(run)
    (run / "report.json").write_text("{")
    with pytest.raises(runtimes.RunTimesError, match="no seconds"):
        runtimes.check_times(run)
    assert runtimes.main([str(tmp_path / "nothing")]) == 2
