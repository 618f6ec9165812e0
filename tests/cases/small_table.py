# ------------------------------------------------------------------------------
# small_table.py    Writes the small nfet table the unit tests read
# ------------------------------------------------------------------------------
# Run from the repository's root: .venv/bin/python tests/cases/small_table.py

import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hastesizer.gmid import Grid, build_table, table_corners  # noqa: E402
from hastesizer.spec import load_spec  # noqa: E402

SMALL = Grid(lengths = (1.0, 2.0, 3.0),
             vgs     = (0.0, 3.6, 0.025),
             vds     = ((0.275, 0.325, 0.025), (1.0, 1.5, 0.5)),
             vsb     = (0.0, 0.25))
DEVICE  = "nfet"
PROCESS = "ss"
WIDTH   = 2.0
TABLE   = Path(__file__).resolve().parent / "nfet_ss_2um_small.npz"


def corner(spec):
    return next(corner for corner in table_corners(spec.limits.corners) if corner.process == PROCESS)


def write(path):
    spec = load_spec(ROOT / "specs" / "humidity_frontend.toml")
    with tempfile.TemporaryDirectory() as folder:
        built, _ = build_table(DEVICE, corner(spec), WIDTH, SMALL, spec.model_library, folder)
        shutil.copyfile(built, path)
    return path


if __name__ == "__main__":
    print(f"wrote {write(TABLE)}")
