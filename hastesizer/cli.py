# ------------------------------------------------------------------------------
# cli.py    Command line of hastesizer
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .design import OTA_PORTS, DesignError, load_design
from .netlist import write_netlist

DIRECTIONS = dict(zip(OTA_PORTS, ("INOUT", "INOUT", "INPUT", "INPUT", "OUTPUT", "INPUT"), strict=True))


def build(arguments):
    design = load_design(arguments.spec)
    if not arguments.no_layout:
        from .layout.ota import PLACED
        names = {device.name for device in design.devices}
        if names != PLACED:
            raise DesignError(f"{arguments.spec}: device: the layout generator places the OTA's devices only; "
                              f"missing {sorted(PLACED - names)}, not placed {sorted(names - PLACED)}")
    out = Path(arguments.out)
    written = [write_netlist(design, out / "spice" / f"{design.cell}.spice")]
    if not arguments.no_layout:
        from .layout.ota import write_layout
        from .lef import write_lef
        gds, layout, cell = write_layout(design, out / "gds" / f"{design.cell}.gds")
        written += [gds, write_lef(cell, out / "lef" / f"{design.cell}.lef", design.ports, DIRECTIONS)]
    for path in written:
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hastesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write the SPICE, GDS and LEF of a design")
    builder.add_argument("spec")
    builder.add_argument("--out", default="build")
    builder.add_argument("--no-layout", action="store_true", help="write the netlist only")
    arguments = parser.parse_args(argv)
    try:
        build(arguments)
    except DesignError as error:
        print(f"hastesizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
