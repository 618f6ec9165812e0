# ------------------------------------------------------------------------------
# timing.py    Sizing time against one ngspice operating point
# ------------------------------------------------------------------------------

import argparse
import sys
import tempfile
import time
from pathlib import Path

from . import ngspice
from .check import Device, op_deck
from .gmid import SizingError, TableError
from .netlist import netlist_text
from .sizer import size
from .spec import SpecError, load_spec


def timed(spec_path, tables):
    """Seconds to size a specification with warm tables, and for one .op of its OTA."""
    spec = load_spec(spec_path)
    with tempfile.TemporaryDirectory() as folder:
        start = time.monotonic()
        sizing = size(spec, Path(folder), tables, log=lambda line: None)
        sizing_seconds = time.monotonic() - start

        netlist = Path(folder) / "chargeamp_ota.spice"
        netlist.write_text(netlist_text(sizing.design))
        devices = tuple(Device(device.name, device.type, device.fingers, device.current or 0.0)
                        for device in sizing.design.devices)
        deck = op_deck(spec, spec.limits.corners[0], netlist, devices)
        start = time.monotonic()
        ngspice.run(deck, folder, "op")
        op_seconds = time.monotonic() - start
    return sizing_seconds, op_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hastesizer.timing")
    parser.add_argument("spec", help="specification to size")
    parser.add_argument("--tables", default="build/tables", help="warm table cache; build/tables when left out")
    arguments = parser.parse_args(argv)
    try:
        sizing_seconds, op_seconds = timed(arguments.spec, Path(arguments.tables))
    except (SpecError, SizingError, TableError, ngspice.NgspiceError) as error:
        print(f"bench-sizer: {error}", file=sys.stderr)
        return 2
    print(f"bench-sizer: sizing took {sizing_seconds:.2f} s with warm tables")
    print(f"bench-sizer: one .op of the OTA took {op_seconds:.2f} s")
    print(f"bench-sizer: ratio {sizing_seconds / op_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
