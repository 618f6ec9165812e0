# ------------------------------------------------------------------------------
# cli.py    Command line of hastesizer
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .design import DesignError, load_design
from .netlist import netlist_text

DIRECTIONS = {"inp": "INPUT", "inn": "INPUT", "ibias": "INPUT", "out": "OUTPUT"}


def build(arguments):
    design = load_design(arguments.spec)
    out = Path(arguments.out)
    views = {out / "spice" / f"{design.cell}.spice": netlist_text(design)}

    # Draw every view before the first file is written, so that a failing design leaves nothing behind.
    if not arguments.no_layout:
        from .layout.ota import PLACED, draw_ota
        from .lef import lef_text
        names = {device.name for device in design.devices}
        if names != PLACED:
            raise DesignError(f"{arguments.spec}: device: the layout generator places the OTA's devices only; "
                              f"missing {sorted(PLACED - names)}, not placed {sorted(names - PLACED)}")
        layout, cell = draw_ota(design)
        views[out / "gds" / f"{design.cell}.gds"] = layout
        views[out / "lef" / f"{design.cell}.lef"] = lef_text(cell, design.ports, DIRECTIONS)

    for path, view in views.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(view, str):
            path.write_text(view)
        else:
            view.write(str(path))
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
