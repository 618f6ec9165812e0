# ------------------------------------------------------------------------------
# held_predictions.py    Writes the predictions that the sizer tests hold
# ------------------------------------------------------------------------------
# Run from the repository's root after make: .venv/bin/python tests/cases/held_predictions.py

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hastesizer.sizer import predictions_record, size  # noqa: E402
from hastesizer.spec import load_spec  # noqa: E402

SPEC = ROOT / "specs" / "humidity_frontend.toml"
HELD = Path(__file__).resolve().parent / "predictions_held.json"
NOTE = ("by tests/cases/held_predictions.py, which sizes specs/humidity_frontend.toml with the tables of "
        "build/tables; written when the sizer came to search the bias and folding branches for the least "
        "supply, and the test holds later changes of speed to it")


def write(path):
    sizing = size(load_spec(SPEC), ROOT / "build", log=lambda line: None)
    record = predictions_record(sizing, "spice/chargeamp_ota.spice")
    path.write_text(json.dumps({"generated": NOTE, "predictions": record}, indent=1) + "\n")
    return path


if __name__ == "__main__":
    print(f"wrote {write(HELD)}")
