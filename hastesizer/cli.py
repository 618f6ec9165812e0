# ------------------------------------------------------------------------------
# cli.py    Command line of hastesizer
# ------------------------------------------------------------------------------

import argparse
import errno
import json
import os
import signal
import stat
import sys
import threading
from pathlib import Path

from .design import MODELS, DesignError, design_text, load_design
from .extraction import ExtractionError, wiring
from .gmid import GRID, SizingError, TableError, build_tables, load_table, table_work
from .block import BLOCK_CELL, block
from .configuration import ConfigurationError, configuration_files
from .netlist import bench_text, block_text, netlist_text
from .report import report_text
from .sizer import predictions_record, size, summary_lines
from .spec import SpecError, load_spec

DIRECTIONS   = {"inp": "INPUT", "inn": "INPUT", "ibias": "INPUT", "out": "OUTPUT"}
DEFAULT_SPEC    = "specs/humidity_frontend.toml"
DEFAULT_TABLES  = "build/tables"
TABLES_VARIABLE = "HASTESIZER_TABLES"
TABLES_HELP     = f"table cache folder; ${TABLES_VARIABLE} when left out, else {DEFAULT_TABLES}"


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

class ViewError(OSError):
    pass


def _partial(path):
    return path.with_name(f".{path.stem}.partial{path.suffix}")


def write_views(design, source, out, layout=True, extra=None):
    out = Path(out)
    views = {out / "spice" / f"{design.cell}.spice": netlist_text(design)}

    # Draw every view before the first file is written, so that a failing design leaves nothing behind.
    if layout:
        from .layout.ota import PLACED, draw_ota
        from .lef import lef_text
        names = {device.name for device in design.devices}
        if names != PLACED:
            raise DesignError(f"{source}: device: the layout generator places the OTA's devices only; "
                              f"missing {sorted(PLACED - names)}, not placed {sorted(names - PLACED)}")
        layout, cell = draw_ota(design)
        views[out / "gds" / f"{design.cell}.gds"] = layout
        views[out / "lef" / f"{design.cell}.lef"] = lef_text(cell, design.ports, DIRECTIONS)
    views.update(extra or {})
    stale = [] if layout else [out / "gds" / f"{design.cell}.gds", out / "lef" / f"{design.cell}.lef"]

    # Write each view beside its place and rename them all once the last is written, so
    # that a failed write leaves the folder's earlier views as they were.
    written = {}
    try:
        for path, view in views.items():
            if path.exists() and not path.stat().st_mode & stat.S_IWUSR:
                raise ViewError(errno.EACCES, "read-only, so no view was replaced", str(path))
            path.parent.mkdir(parents=True, exist_ok=True)
            written[path] = _partial(path)
            if isinstance(view, str):
                written[path].write_text(view)
            else:
                view.write(str(written[path]))
    except OSError as error:
        for partial in written.values():
            partial.unlink(missing_ok=True)
        raise ViewError(f"{error.filename or path}: {error.strerror or error}") from None
    for path, partial in written.items():
        os.replace(partial, path)
        print(f"wrote {path}")
    for path in stale:
        if path.exists():
            path.unlink()
            print(f"removed {path}, which an earlier build drew")


def tables_folder(arguments):
    """The one table cache: --tables, else $HASTESIZER_TABLES, else build/tables."""
    return Path(arguments.tables or os.environ.get(TABLES_VARIABLE) or DEFAULT_TABLES)


def build(arguments):
    spec = load_spec(arguments.spec)
    out = Path(arguments.out)
    cache = tables_folder(arguments)
    build_tables(spec.model_library, _work(spec), cache, jobs=arguments.jobs)
    sizing = size(spec, out, cache)
    for line in summary_lines(sizing):
        print(line)
    netlist = f"spice/{sizing.design.cell}.spice"
    record = json.dumps(predictions_record(sizing, netlist), indent=1) + "\n"
    capacitors = spec.capacitors
    integrator = block(sizing.design, capacitors.reference_units, capacitors.integrator_units, sizing.unit_side,
                       sizing.plate, spec.topology.switch_finger)
    extra = {out / "spice" / f"{BLOCK_CELL}.spice": block_text(integrator),
             out / "spice" / "chargeamp_bench.spice": bench_text(sizing),
             out / "predictions.json": record,
             out / "sizing_report.md": report_text(sizing),
             out / "design" / f"{sizing.design.cell}.toml": design_text(sizing.design, spec.path)}
    extra.update(configuration_files(Path(spec.path).stem, spec, out))
    write_views(sizing.design, spec.path, out, not arguments.no_layout, extra)


def draw(arguments):
    write_views(load_design(arguments.design), arguments.design, arguments.out, not arguments.no_layout)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _work(spec):
    return table_work(spec.limits.corners, spec.crossings, spec.topology.device_finger,
                      spec.topology.switch_finger)


def tables(arguments):
    spec = load_spec(arguments.spec)
    build_tables(spec.model_library, _work(spec), tables_folder(arguments), jobs=arguments.jobs)


def _table(arguments):
    spec = load_spec(arguments.spec)
    named = {corner.name: corner for corner in spec.limits.corners + spec.crossings}
    if arguments.corner not in named:
        crossings = ", ".join(crossing.name for crossing in spec.crossings) or "none"
        raise SizingError(f"{arguments.corner}: no corner or crossing of that name; the limits file names "
                          f"{', '.join(corner.name for corner in spec.limits.corners)}, and the "
                          f"specification's crossings are {crossings}")
    corner = named[arguments.corner]
    widths = {width: table_corner for device, table_corner, width in _work(spec)
              if device == arguments.device
              and (table_corner.process, table_corner.temp) == (corner.process, corner.temp)}
    if arguments.width not in widths:
        raise SizingError(f"{arguments.width:g} um: no table width at {corner.name}; its tables are at "
                          f"{', '.join(f'{width:g}' for width in widths)} um")
    return load_table(tables_folder(arguments), arguments.device, widths[arguments.width],
                      arguments.width, GRID, spec.model_library)


def lookup(arguments):
    table = _table(arguments)
    bias = dict(l=arguments.l, vds=arguments.vds, vsb=arguments.vsb)
    if arguments.gm_id is not None:
        vgs = table.vgs_at(arguments.gm_id, **bias)
    else:
        vgs = arguments.vgs
    print(f"vgs_v = {vgs:.6g}")
    print(f"gm_id = {table.gm_id(vgs=vgs, **bias):.6g}")
    print(f"id_per_finger_a = {table.lookup('id', vgs=vgs, **bias):.6g}")
    print(f"gds_s = {table.lookup('gds', vgs=vgs, **bias):.6g}")
    print(f"vth_v = {table.lookup('vth', vgs=vgs, **bias):.6g}")
    print(f"cgg_f = {table.lookup('cgg', vgs=vgs, **bias):.6g}")


def ceiling(arguments):
    table = _table(arguments)
    print(f"gm_id_max = {table.ceiling(arguments.l, arguments.vds, arguments.vsb):.6g}")


def stray(arguments):
    print(f"wiring_ff = {wiring(arguments.netlist, arguments.net) * 1e15:.4g}")


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def _device_options(parser):
    parser.add_argument("device", choices=sorted(MODELS), help="nfet or pfet")
    parser.add_argument("corner", help="corner name of the limits file or crossing name of the specification")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--vds", type=float, required=True, help="|VDS| in V")
    parser.add_argument("--vsb", type=float, required=True, help="|VSB| in V")
    parser.add_argument("--width", type=float, default=2.0, help="finger width in um")
    parser.add_argument("--spec", default=DEFAULT_SPEC, help=f"specification whose corners name the tables; "
                                                             f"{DEFAULT_SPEC} when left out")
    parser.add_argument("--tables", help=TABLES_HELP)


def parser():
    parser = argparse.ArgumentParser(prog="hastesizer")
    commands = parser.add_subparsers(dest="command", required=True)

    builder = commands.add_parser("build", help="size a specification's OTA and write its SPICE, GDS, LEF and predictions")
    builder.add_argument("spec", help="specification file, such as specs/humidity_frontend.toml")
    builder.add_argument("--out", default="build", help="folder for the views and predictions; build when left out")
    builder.add_argument("--tables", help=TABLES_HELP)
    builder.add_argument("--no-layout", action="store_true", help="write the netlist and predictions only")
    builder.add_argument("--jobs", type=int, help="ngspice runs at once for the tables; the number of cores when left out")
    builder.set_defaults(run=build)

    drawer = commands.add_parser("draw", help="write the SPICE, GDS and LEF of a device list")
    drawer.add_argument("design", help="device list, such as build/design/chargeamp_ota.toml")
    drawer.add_argument("--out", default="build", help="folder for the views; build when left out")
    drawer.add_argument("--no-layout", action="store_true", help="write the netlist only")
    drawer.set_defaults(run=draw)

    tabler = commands.add_parser("tables", help="build or reuse the gm/ID tables")
    tabler.add_argument("spec", nargs="?", default=DEFAULT_SPEC,
                        help=f"specification whose corners and crossings name the tables; {DEFAULT_SPEC} when left out")
    tabler.add_argument("--tables", help=TABLES_HELP)
    tabler.add_argument("--jobs", type=int, help="ngspice runs at once; the number of cores when left out")
    tabler.set_defaults(run=tables)

    looker = commands.add_parser("lookup", help="quantities of one device at one bias")
    _device_options(looker)
    gate = looker.add_mutually_exclusive_group(required=True)
    gate.add_argument("--vgs", type=float, help="|VGS| in V")
    gate.add_argument("--gm-id", type=float, help="gm/ID in 1/V, inverted above the peak")
    looker.set_defaults(run=lookup)

    ceiler = commands.add_parser("ceiling", help="highest usable gm/ID of one device")
    _device_options(ceiler)
    ceiler.set_defaults(run=ceiling)

    strayer = commands.add_parser("wiring", help="extracted wiring capacitance on one net, for output_stray")
    strayer.add_argument("netlist", help="extracted netlist, as signoff writes it")
    strayer.add_argument("--net", default="out", help="net to read; out when left out")
    strayer.set_defaults(run=stray)

    return parser


class Terminated(BaseException):
    pass


def _terminate(number, frame):
    raise Terminated()


def main(argv=None):
    arguments = parser().parse_args(argv)

    # SIGTERM unwinds the tool as Ctrl-C does, so that a table build ends its ngspice runs.
    # Only the main thread may set a handler; a caller's other thread keeps its own.
    main_thread = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGTERM, _terminate) if main_thread else None
    try:
        arguments.run(arguments)
    except (DesignError, SpecError, SizingError, TableError, ExtractionError, ViewError,
            ConfigurationError) as error:
        print(f"hastesizer: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("hastesizer: interrupted", file=sys.stderr)
        return 130
    except Terminated:
        print("hastesizer: terminated", file=sys.stderr)
        return 143
    finally:
        if main_thread:
            signal.signal(signal.SIGTERM, previous)
    return 0


if __name__ == "__main__":
    sys.exit(main())
