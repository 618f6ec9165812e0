# ------------------------------------------------------------------------------
# accuracy.py    Table lookups against direct ngspice operating points
# ------------------------------------------------------------------------------
# Run from the repository's root after make tables:
#   .venv/bin/python doc/gmid_tables/accuracy.py

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hastesizer.gmid import GRID, MODELS, load_table, table_corners  # noqa: E402
from hastesizer.spec import load_spec  # noqa: E402

POINTS     = 300
SEED       = 1
QUANTITIES = ("id", "gm", "gds")


def sample(generator):
    return [(generator.uniform(0.5, 6.0), generator.uniform(0.3, 2.0), generator.uniform(0.1, 3.3),
             generator.uniform(0.0, 1.0)) for _ in range(POINTS)]


def direct(device, corner, width, points, library, folder):
    sign = 1 if device == "nfet" else -1
    model = MODELS[device]
    lines = [f"* {len(points)} {device} fingers at {corner.process}", f".lib {library} {corner.process}",
             f".temp {corner.temp:g}"]
    for index, (length, vgs, vds, vsb) in enumerate(points):
        lines += [f"Vg{index} g{index} 0 {sign * vgs}", f"Vd{index} d{index} 0 {sign * vds}",
                  f"Vb{index} b{index} 0 {-sign * vsb}",
                  f"X{index} d{index} g{index} 0 b{index} {model} w={width:g} l={length}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print @m.x{index}.m{model}[{name}]" for index in range(len(points)) for name in QUANTITIES]
    lines += [".endc", ".end", ""]
    deck = Path(folder) / f"{device}.sp"
    deck.write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    found = {(int(index), name): abs(float(value))
             for index, name, value in re.findall(r"^@m\.x(\d+)\.\S+\[(\w+)\] = (\S+)", output, re.MULTILINE)}
    if len(found) != len(points) * len(QUANTITIES):
        raise SystemExit(f"{deck}: ngspice printed {len(found)} of {len(points) * len(QUANTITIES)} values")
    return found


def main():
    spec = load_spec(ROOT / "specs" / "humidity_frontend.toml")
    corner = next(corner for corner in table_corners(spec.limits.corners) if corner.process == "ss")
    width = spec.topology.device_finger
    points = sample(numpy.random.default_rng(SEED))
    print(f"{POINTS} points at ss, {width:g} um fingers, L 0.5 to 6 um, VGS 0.3 to 2 V, "
          f"VDS 0.1 to 3.3 V, VSB 0 to 1 V")
    print(f"{'device':8s}{'lengths':12s}{'points':>8s}{'quantity':>10s}{'median %':>10s}{'90th %':>10s}"
          f"{'largest %':>11s}")
    with tempfile.TemporaryDirectory() as folder:
        for device in MODELS:
            table = load_table(ROOT / "build" / "tables", device, corner, width, GRID, spec.model_library)
            values = direct(device, corner, width, points, spec.model_library, folder)
            for lengths, short in (("0.5 to 1", True), ("1 to 6", False)):
                chosen = [index for index, point in enumerate(points) if (point[0] < 1.0) == short]
                for name in QUANTITIES:
                    errors = numpy.array([abs(table.lookup(name, *points[index]) / values[index, name] - 1) * 100
                                          for index in chosen])
                    print(f"{device:8s}{lengths:12s}{len(chosen):8d}{name:>10s}{numpy.median(errors):10.2f}"
                          f"{numpy.percentile(errors, 90):10.2f}{errors.max():11.2f}")


if __name__ == "__main__":
    main()
