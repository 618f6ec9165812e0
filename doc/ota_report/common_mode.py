# ------------------------------------------------------------------------------
# common_mode.py    Sizing and prediction check across the common mode
# ------------------------------------------------------------------------------
# Run from the repository's root after make, as
#   .venv/bin/python doc/ota_report/common_mode.py [VALUE ...]
# For each common mode, the default specification is sized with that value, in
# place of the key's stated range, and when it sizes the prediction check runs. It
# prints one line a value: the refusal, or the check's last line.

import dataclasses
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hastesizer import check  # noqa: E402
from hastesizer.cli import write_views  # noqa: E402
from hastesizer.gmid import SizingError, TableError  # noqa: E402
from hastesizer.netlist import bench_text  # noqa: E402
from hastesizer.sizer import predictions_record, size  # noqa: E402
from hastesizer.spec import load_spec  # noqa: E402

SPEC    = ROOT / "specs" / "humidity_frontend.toml"
WORK    = ROOT / "build" / "study" / "common_mode"
TABLES  = ROOT / "build" / "tables"
VALUES  = (0.35, 0.4, 0.45, 0.475, 0.5, 0.5125, 0.525, 0.54, 0.55, 0.6, 0.65)


def study(value):
    default = load_spec(SPEC)
    spec = dataclasses.replace(default, bias=dataclasses.replace(default.bias, common_mode=value))
    out = WORK / f"{value:g}"
    try:
        sizing = size(spec, out, TABLES, log=lambda line: None)
    except (SizingError, TableError) as error:
        return f"refused: {error}"
    netlist = f"spice/{sizing.design.cell}.spice"
    record = json.dumps(predictions_record(sizing, netlist), indent=1) + "\n"
    write_views(sizing.design, SPEC, out, False, {out / "predictions.json": record,
                                                  out / "spice" / "chargeamp_bench.spice": bench_text(sizing)})
    lines = []
    check.check_spec(spec, out / "predictions.json", out / "check", show=lines.append)
    return f"sized; {lines[-1] if lines else 'no check line'}"


def main(argv):
    values = [float(value) for value in argv] or VALUES
    for value in values:
        print(f"common mode {value:g}: {study(value)}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
