# ------------------------------------------------------------------------------
# crossings.py    Every bench at the specification's crossings, through signoff
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .spec import SpecError, load_spec

CONFIGURATION = Path("signoff/chargeamp.toml")
OUT           = Path("build/crossings")
TIMEOUT       = 3600
FIGURES       = re.compile(r"^(\S+) (\S+): (.*)$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


def configuration_text(include, crossings):
    """A signoff configuration that includes another and adds the crossings as corners;
    a crossing at nominal passives names neither res nor cap."""
    rule = "# " + "-" * 78
    lines = [rule, "# crossings.toml    Crossings as corners, written by hastesizer.crossings", rule, "",
             f'include = "{include}"', ""]
    for crossing in crossings:
        lines += ["[[corner]]", f'name    = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd     = {crossing.vdd:g}", f"temp    = {crossing.temp:g}"]
        if (crossing.res, crossing.cap) != ("nom", "nom"):
            lines += [f'res     = "{crossing.res}"', f'cap     = "{crossing.cap}"']
        lines.append("")
    return "\n".join(lines)


def benches(configuration):
    """The names of the configuration's own benches."""
    try:
        found = tomllib.loads(Path(configuration).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{configuration}: {error}") from None
    names = [bench.get("name") for bench in found]
    if not names or not all(isinstance(name, str) for name in names):
        raise CrossingError(f"{configuration}: no benches with names")
    return names


def run_bench(configuration, bench, corners, folder):
    """The figures and row lines that `signoff sim` prints for one bench at each corner in
    turn, since the runs of one bench share signoff's run folder."""
    lines = []
    for corner in corners:
        done = subprocess.run(["signoff", "sim", str(configuration), bench, "--corner", corner, "--samples", "0"],
                              capture_output=True, text=True, timeout=TIMEOUT)
        log = done.stdout + done.stderr
        (folder / f"{bench}_{corner}.log").write_text(log)
        found = [f"{name} {where}: {figures}" for name, where, figures in FIGURES.findall(done.stdout)
                 if name == bench and where == corner]
        if done.returncode or not found:
            lines.append(f"{bench} {corner}: failed, see {folder / f'{bench}_{corner}.log'}")
            continue
        lines += found + [line for line in done.stdout.splitlines() if line.startswith("row ")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hastesizer.crossings")
    parser.add_argument("spec", help="specification whose crossings to run")
    parser.add_argument("--configuration", default=str(CONFIGURATION),
                        help=f"signoff configuration whose benches to run; {CONFIGURATION} when left out")
    parser.add_argument("--out", default=str(OUT), help=f"folder for the configuration and logs; {OUT} when left out")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="benches at once; the number of cores when left out")
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec)
        if not spec.crossings:
            raise CrossingError(f"{spec.path}: no crossings to run")
        names = benches(arguments.configuration)
    except (SpecError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    configuration = folder / "chargeamp_crossings.toml"
    configuration.write_text(configuration_text(arguments.configuration, spec.crossings))
    corners = [crossing.name for crossing in spec.crossings]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(lambda bench: run_bench(configuration, bench, corners, folder), names))
    lines = [line for result in results for line in result]
    (folder / "crossings.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    failed = [line for line in lines if line.endswith(".log") and ": failed, see " in line]
    print(f"crossings: {len(names)} benches at {len(corners)} crossings, {len(failed)} runs failed; "
          f"figures in {folder / 'crossings.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
