# ------------------------------------------------------------------------------
# runtimes.py    Time of each bench in a finished signoff run
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

SAMPLE = "_sample_"


class RunTimesError(RuntimeError):
    pass


def span(folder):
    """Seconds from the first file that a run wrote to the last, by their times."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise RunTimesError(f"{folder}: a run folder without files")
    return max(times) - min(times)


def bench_times(run):
    """{bench: (corner runs, their seconds, sample runs, their seconds)} of a signoff run
    folder, each run's seconds the span of its files."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise RunTimesError(f"{spec}: no bench runs; run signoff first")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        corners, samples = [], []
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            (samples if SAMPLE in folder.name else corners).append(span(folder))
        found[bench.name] = (len(corners), sum(corners), len(samples), sum(samples))
    if not found:
        raise RunTimesError(f"{spec}: no bench runs; run signoff first")
    return found


def check_times(run):
    """{check: seconds} of the report of a signoff run folder."""
    path = Path(run) / "report.json"
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunTimesError(f"{path}: no seconds of its checks: {error!r}") from None


def table_lines(run):
    lines = ["| Part | Runs | Seconds, one core |", "|---|---|---|"]
    for bench, (corners, corner_seconds, samples, sample_seconds) in bench_times(run).items():
        lines.append(f"| {bench}, corners | {corners} | {corner_seconds:.0f} |")
        if samples:
            lines.append(f"| {bench}, samples | {samples} | {sample_seconds:.0f} |")
    for check, seconds in check_times(run).items():
        lines.append(f"| check {check}, as the report times it | 1 | {seconds:.0f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hastesizer.runtimes")
    parser.add_argument("run", help="folder of a finished signoff run, such as build/signoff/chargeamp")
    arguments = parser.parse_args(argv)
    try:
        lines = table_lines(arguments.run)
    except RunTimesError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
