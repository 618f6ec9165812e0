# ------------------------------------------------------------------------------
# gmid.py    gm/ID tables from batch ngspice sweeps
# ------------------------------------------------------------------------------

import bisect
import concurrent.futures
import dataclasses
import hashlib
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import threading
import time
import zipfile
from pathlib import Path

import numpy

from .design import MODELS
from .layout.mos import finger_diffusion

# ------------------------------------------------------------------------------
# Grid and quantities
# ------------------------------------------------------------------------------
# Every voltage is a magnitude referred to the source, for both devices.


@dataclasses.dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    noise_vds: tuple = ()    # VDS of the noise densities' sub-grid; every VDS of the grid when empty

    @property
    def vgs_values(self):
        return _steps(*self.vgs)

    @property
    def vds_values(self):
        return numpy.concatenate([_steps(*segment) for segment in self.vds])

    @property
    def noise_vds_values(self):
        return numpy.array(self.noise_vds, float) if self.noise_vds else self.vds_values

    @property
    def points(self):
        return len(self.lengths) * len(self.vsb) * len(self.vds_values) * len(self.vgs_values)


GRID = Grid(lengths = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 20.0),
            vgs     = (0.0, 3.6, 0.025),
            vds     = ((0.025, 0.6, 0.025), (0.7, 3.6, 0.1)),
            vsb     = (0.0, 0.25, 0.5, 0.75, 1.0),
            noise_vds = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2))

QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css", "cdg", "cds",
              "cjd", "cjs", "cjd_end", "cjs_end", "gsub")
SAVED      = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css", "cdg", "cds",
              "cgso", "cgdo", "cgbo", "capbd", "capbs", "isub")
JUNCTIONS  = ("capbd", "capbs")
NOISE      = ("sth", "sfl")
UNSIGNED   = ("id", "vth", "vdsat", "isub")
OPPOSITE   = ("cgs", "cgd", "cdg")
LOGARITHM  = ("id", "gm", "gds", "gsub", "sth", "sfl")

FLOOR_FACTOR     = 100
RISING           = 1e-6      # least rise of log(id) a VGS step for a cell searched by bisection
COARSE           = 16        # VGS steps between the points of a rising cell's first search
LEAKAGE_FLOOR    = 1e-12
COLUMNS_KEPT     = 50000     # blended columns a table keeps, about 60 MB
VALUES_KEPT      = 1000000   # looked-up values and roots a table keeps, about 200 MB
TINY             = numpy.finfo(float).tiny
NOISE_FREQUENCY  = 1e6
LIBRARY_SECTION  = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
INCLUDE          = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
FORMAT           = 6


class TableError(RuntimeError):
    pass


class SizingError(ValueError):
    pass


def _steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return numpy.round(start + step * numpy.arange(count), 6)


def width_tag(width):
    return f"{width:g}um".replace(".", "p")


def temp_tag(temp):
    return f"{temp:g}c".replace("-", "m").replace(".", "p")


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

def model_files(library, section):
    """The library file and every file that its section includes, in reading order."""
    library = Path(library)
    lines = library.read_text().splitlines()
    inside, files = False, [library]
    for line in lines:
        if not inside:
            match = LIBRARY_SECTION.match(line)
            inside = bool(match) and match.group(1).lower() == section.lower()
            continue
        if line.strip().lower().startswith(".endl"):
            break
        if match := INCLUDE.match(line):
            files.extend(included_files(library.parent / match.group(1)))
    if len(files) == 1:
        raise TableError(f"{library}: no section {section} with model files")
    return files


def included_files(path):
    if not path.is_file():
        raise TableError(f"{path}: included by the model library but missing")
    status = path.stat()
    key = (str(path), status.st_size, status.st_mtime_ns)
    if key not in INCLUDED:
        files = [path]
        for line in path.read_text(errors="replace").splitlines():
            if match := INCLUDE.match(line):
                files.extend(included_files(path.parent / match.group(1)))
        INCLUDED[key] = files
    return list(INCLUDED[key])


INCLUDED = {}


def table_key(deck, files):
    digest = hashlib.sha256(deck.encode())
    for path in files:
        digest.update(file_digest(path))
    return digest.hexdigest()[:16]


def file_digest(path):
    # A sizing run keys some twenty tables on the same hundred model files, so each
    # file's digest is kept while its size and time stay as they were.
    status = path.stat()
    key = (str(path), status.st_size, status.st_mtime_ns)
    if key not in FILE_DIGESTS:
        FILE_DIGESTS[key] = hashlib.sha256(path.read_bytes()).digest()
    return FILE_DIGESTS[key]


FILE_DIGESTS = {}


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

def _instance(device, index):
    return f"@m.x{index}.m{MODELS[device]}"


def _diffusion(drawn):
    return "  ".join(f"{key}={value:.5g}" for key, value in drawn.items())


def deck_text(device, process, temp, width, grid, library, noise=True):
    sign = 1 if device == "nfet" else -1
    model = MODELS[device]
    lengths = range(1, len(grid.lengths) + 1)
    rule = "* " + "-" * 78
    lines = [f"* gm/ID sweep of {model} at {process}, {temp:g} C, {width:g} um",
             rule, "* sweep.sp    gm/ID table sweep, written by hastesizer", rule, "",
             f".lib {library} {process}", f".temp {temp:g}", "",
             "Vg     g      0  0", "Vd     d      0  0", "Vb     b      0  0",
             "Vac    ac     0  0  ac 1", "Hsense sense  0  Vd  1", ""]
    # Each finger carries the diffusion of a middle finger of a drawn row. One more finger
    # with end stripes on both sides gives the junctions of a row's ends, which do not
    # depend on the length.
    middle, end = _diffusion(finger_diffusion(3, 1, width)), _diffusion(finger_diffusion(1, 0, width))
    for index, length in zip(lengths, grid.lengths):
        lines.append(f"X{index:<5d} d  g  0  b  {model}  w={width:g}  l={length:g}  {middle}")
    ends = len(grid.lengths) + 1
    lines.append(f"X{ends:<5d} d  g  0  b  {model}  w={width:g}  l={grid.lengths[0]:g}  {end}")

    # operating points
    # ngspice starts two OpenMP threads a run whatever OMP_NUM_THREADS says, and on a loaded
    # machine their spin-waits slowed a sweep a hundredfold, so the deck sets one thread itself.
    saves = " ".join(f"{_instance(device, index)}[{name}]" for index in lengths for name in SAVED)
    saves += " " + " ".join(f"{_instance(device, ends)}[{name}]" for name in JUNCTIONS)
    start, stop, step = (sign * value for value in grid.vgs)
    control = [".control", "set num_threads=1", "set filetype=binary", "set appendwrite",
               f"save v(g) v(d) v(b) {saves}"]
    for vsb in grid.vsb:
        control.append(f"alter Vb dc = {-sign * vsb:g}")
        for segment in grid.vds:
            first, last, increment = (sign * value for value in segment)
            control.append(f"dc Vg {start:g} {stop:g} {step:g} Vd {first:g} {last:g} {increment:g}")
            control.append("write operating.raw")
            control.append("destroy all")

    # noise densities
    # Noise has no sweep of its own, so each point is one run, appended to one raw file. Its
    # two frequencies give the flicker density at 1 Hz and the white density at NOISE_FREQUENCY.
    # The runs take the sub-grid of the noise VDS, since noise changes slowly with VDS.
    if not noise:
        control += ["echo sweep done", ".endc", "", ".end", ""]
        return "\n".join(lines + control)
    totals = " ".join(f"onoise.m.x{index}.m{model}" for index in lengths)
    control.append("save all")
    control.append("foreach vsb " + " ".join(f"{-sign * value:g}" for value in grid.vsb))
    control.append("alter Vb dc = $vsb")
    control.append("foreach vds " + " ".join(f"{sign * value:g}" for value in grid.noise_vds_values))
    control.append("alter Vd dc = $vds")
    control.append("foreach vgs " + " ".join(f"{sign * value:g}" for value in grid.vgs_values))
    control += ["alter Vg dc = $vgs", f"noise v(sense) Vac lin 2 1 {NOISE_FREQUENCY:g} 1",
                "set integrated = $curplot", "setplot previous", "set spectrum = $curplot",
                f"write noise.raw {totals}", "destroy $spectrum $integrated", "end", "end", "end",
                "echo sweep done", ".endc", "", ".end", ""]
    return "\n".join(lines + control)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Plots of an ngspice binary raw file, appended plots included, as (name, {vector: array})."""
    try:
        return _plots(path, Path(path).read_bytes())
    except (ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a readable raw file: {error}") from None


def _plots(path, data):
    plots, position = [], 0
    while position < len(data):
        header = {}
        variables = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode()
            position = end + 1
            if line == "Binary:":
                break
            if line.startswith("\t"):
                name = line.split()[1]
                # ngspice writes a device's current or voltage parameter as i(@...) or v(@...)
                if name[:3] in ("i(@", "v(@") and name.endswith(")"):
                    name = name[2:-1]
                variables.append(name)
                continue
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        if "real" not in header.get("Flags", ""):
            raise TableError(f"{path}: plot {header.get('Plotname')!r} is not real")
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        if len(variables) != count:
            raise TableError(f"{path}: {len(variables)} variables listed, {count} declared")
        size = 8 * count * points
        values = numpy.frombuffer(data, "<f8", count * points, position).reshape(points, count)
        position += size
        plots.append((header.get("Plotname", ""), {name: values[:, index] for index, name in enumerate(variables)}))
    if not plots:
        raise TableError(f"{path}: no plot")
    return plots


# ------------------------------------------------------------------------------
# One sweep
# ------------------------------------------------------------------------------

class Runs:
    """The ngspice runs of one table build, so that a stop can end them and start no more."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False
        self.told = False

    def tell_once(self, log, line):
        """Log the line for the first table that a build has to make, and not again."""
        with self.lock:
            told, self.told = self.told, True
        if not told:
            log(line)

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                raise TableError("the table build was stopped")
            process = subprocess.Popen(command, **options)
            self.running.add(process)
        return process

    def finish(self, process):
        with self.lock:
            self.running.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.terminate()


def run_sweep(device, process, temp, width, grid, library, folder, noise=True, runs=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = deck_text(device, process, temp, width, grid, library, noise)
    (folder / "sweep.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not shutil.which("ngspice", path=environment.get("PATH")):
        raise TableError(f"{folder}: ngspice is not on PATH")
    runs = runs or Runs()
    with open(folder / "ngspice.log", "w") as log:
        # Each run gets a session of its own, so that a Ctrl-C reaches the tool alone and
        # the tool ends its runs itself.
        try:
            run = runs.start(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             env=environment, start_new_session=True)
        except TableError:
            shutil.rmtree(folder, ignore_errors=True)
            raise
        try:
            returncode = run.wait()
        finally:
            runs.finish(run)

    # A run that the build ended leaves nothing behind, since its raw files may hold
    # hundreds of megabytes; a run that failed by itself keeps its log.
    if returncode and runs.stopped:
        shutil.rmtree(folder, ignore_errors=True)
        raise TableError(f"{folder}: stopped with the build")
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if returncode or errors or "sweep done" not in text:
        detail = errors[0] if errors else f"exit {returncode}"
        raise TableError(f"{folder / 'ngspice.log'}: ngspice failed on {device} {process}: {detail}")
    arrays = _arrays(device, grid, folder, noise)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return arrays


def _terminal(found):
    """Terminal capacitances: BSIM's intrinsic parts with the overlaps and the junctions.

    ngspice's cgg, cgs, cgd, cdd and css leave out the overlaps (cgso, cgdo, cgbo) and
    the junctions (capbd, capbs), which are most of a saturated finger's drain. cdg and
    cds are the drain charge's pull by the gate and by the source, which delay the
    drain current of a finger driven at its gate or at its source."""
    values = {name: found[name] for name in ("id", "gm", "gds", "gmbs", "vth", "vdsat")}
    values["cgg"] = found["cgg"] + found["cgso"] + found["cgdo"] + found["cgbo"]
    values["cgs"] = found["cgs"] + found["cgso"]
    values["cgd"] = found["cgd"] + found["cgdo"]
    values["cdd"] = found["cdd"] + found["cgdo"] + found["capbd"]
    values["css"] = found["css"] + found["cgso"] + found["capbs"]
    values["cdg"] = found["cdg"] + found["cgdo"]
    values["cds"] = found["cds"]
    values["cjd"], values["cjs"] = found["capbd"], found["capbs"]
    return values


def _arrays(device, grid, folder, noise=True):
    sign = 1 if device == "nfet" else -1
    vgs, vds = grid.vgs_values, grid.vds_values
    shape = (len(grid.lengths), len(grid.vsb), len(vds), len(vgs))
    noisy = (len(grid.lengths), len(grid.vsb), len(grid.noise_vds_values), len(vgs))
    arrays = {name: numpy.empty(shape) for name in QUANTITIES}
    arrays.update({name: numpy.empty(noisy) for name in (NOISE if noise else ())})
    substrate = numpy.empty(shape)

    # operating points
    plots = read_raw(folder / "operating.raw")
    if len(plots) != len(grid.vsb) * len(grid.vds):
        raise TableError(f"{folder}: {len(plots)} dc plots, expected {len(grid.vsb) * len(grid.vds)}")
    for number, (_, vectors) in enumerate(plots):
        slot = number // len(grid.vds)
        segment = number % len(grid.vds)
        first = sum(len(_steps(*part)) for part in grid.vds[:segment])
        drains = _steps(*grid.vds[segment])
        expect_gate = numpy.tile(vgs, len(drains))
        expect_drain = numpy.repeat(drains, len(vgs))
        if len(vectors["v(g)"]) != len(expect_gate) \
                or numpy.max(numpy.abs(sign * vectors["v(g)"] - expect_gate)) > 1e-6 \
                or numpy.max(numpy.abs(sign * vectors["v(d)"] - expect_drain)) > 1e-6 \
                or numpy.max(numpy.abs(-sign * vectors["v(b)"] - grid.vsb[slot])) > 1e-6:
            raise TableError(f"{folder}: dc plot {number + 1} does not hold the grid's points")
        def vector(index, name):
            key = f"{_instance(device, index)}[{name}]"
            if key not in vectors:
                raise TableError(f"{folder}: dc plot {number + 1} has no vector {key}")
            values = vectors[key].reshape(len(drains), len(vgs))
            if name in UNSIGNED:
                return numpy.abs(values)
            return -values if name in OPPOSITE else values

        ends = len(grid.lengths) + 1
        end_drain, end_source = vector(ends, "capbd"), vector(ends, "capbs")
        for index in range(len(grid.lengths)):
            found = {name: vector(index + 1, name) for name in SAVED}
            for name, values in _terminal(found).items():
                arrays[name][index, slot, first:first + len(drains)] = values
            substrate[index, slot, first:first + len(drains)] = found["isub"]
            arrays["cjd_end"][index, slot, first:first + len(drains)] = end_drain
            arrays["cjs_end"][index, slot, first:first + len(drains)] = end_source

    # BSIM's gds leaves out the impact-ionisation current, which flows from drain to
    # body and, near the top of the output range, lowers a cascode's output resistance
    # more than gds does. Its slope against VDS is kept as gsub, held above zero so that
    # its logarithm stays defined.
    if len(vds) < 2:
        raise TableError(f"{folder}: the substrate current's slope needs at least two VDS points")
    arrays["gsub"] = numpy.maximum(numpy.gradient(substrate, vds, axis=2), TINY)

    for name in QUANTITIES:
        if not numpy.all(numpy.isfinite(arrays[name])):
            raise TableError(f"{folder}: {name} holds values that are not finite")
    if not noise:
        return arrays

    # noise densities
    # The kit's thermal noise turns negative in deep triode (VDS up to 0.1 V, VGS above 3.3 V
    # at L = 0.5 um), where ngspice gives NaN. Those points stay NaN, and a lookup there raises.
    plots = read_raw(folder / "noise.raw")
    if len(plots) != noisy[1] * noisy[2] * noisy[3]:
        raise TableError(f"{folder}: {len(plots)} noise plots, expected {noisy[1] * noisy[2] * noisy[3]}")
    for index in range(len(grid.lengths)):
        key = f"onoise.m.x{index + 1}.m{MODELS[device]}"
        if any(key not in vectors or len(vectors[key]) != 2 for _, vectors in plots):
            raise TableError(f"{folder}: a noise plot has no two-point vector {key}")
        densities = numpy.array([vectors[key] for _, vectors in plots]) ** 2
        flicker, white = densities[:, 0], densities[:, 1]
        # Round-off leaves a few densities in deep weak inversion just below zero. Hold them at
        # the smallest positive double, so that their logarithm stays defined.
        arrays["sth"][index] = numpy.maximum(white - flicker / NOISE_FREQUENCY, TINY).reshape(noisy[1:])
        arrays["sfl"][index] = numpy.maximum(flicker - white, TINY).reshape(noisy[1:])
    return arrays


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TableCorner:
    process: str
    temp: float
    noise: bool = True


def table_corners(corners, noise=True):
    """The distinct process and temperature pairs of the corners, in their order."""
    pairs = dict.fromkeys((corner.process, corner.temp) for corner in corners)
    return tuple(TableCorner(process, temp, noise) for process, temp in pairs)


def table_work(corners, crossings, device_width, switch_width):
    """Tables of the corners at the device width with noise and at the switch width without,
    then of the other crossings at the device width without noise. A closed switch sits
    below the grid, and its noise is taken as kT/C by hand."""
    noisy = table_corners(corners)
    known = {(corner.process, corner.temp) for corner in noisy}
    quiet = [corner for corner in table_corners(crossings, noise=False)
             if (corner.process, corner.temp) not in known]
    work = [(device, corner, device_width) for corner in noisy for device in MODELS]
    if switch_width != device_width:
        work += [(device, dataclasses.replace(corner, noise=False), switch_width)
                 for corner in noisy for device in MODELS]
    return work + [(device, corner, device_width) for corner in quiet for device in MODELS]


def _label(device, corner, width):
    return f"{device} {corner.process} {corner.temp:g} C {width:g} um" + ("" if corner.noise else " without noise")


def progress(line):
    # One write a line, so that lines from the worker threads do not run into each other.
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def table_path(folder, device, process, temp, width):
    return Path(folder) / f"{device}_{process}_{temp_tag(temp)}_{width_tag(width)}.npz"


def build_table(device, corner, width, grid, library, folder, log=None, runs=None):
    log = log or progress
    path = table_path(folder, device, corner.process, corner.temp, width)
    deck = deck_text(device, corner.process, corner.temp, width, grid, library, corner.noise)
    key = table_key(deck, model_files(library, corner.process))
    if path.exists():
        try:
            stored = stored_key(path)
        except TableError:
            stored = None
        if stored == key:
            log(f"tables: {path.name} reused")
            return path, 0.0
    runs = runs or Runs()
    runs.tell_once(log, f"tables: building into {Path(folder).resolve()}; a folder of tables built before is "
                        f"named by --tables DIR or $HASTESIZER_TABLES")
    log(f"tables: {_label(device, corner, width)} started, {grid.points} points")
    start = time.monotonic()
    arrays = run_sweep(device, corner.process, corner.temp, width, grid, library,
                       Path(folder) / "run" / path.stem, corner.noise, runs)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write beside the table and rename, so that a stopped build never leaves half a table.
    partial = path.with_name(f"{path.stem}.partial.npz")
    numpy.savez(partial, key=key, format=FORMAT, device=device, process=corner.process,
                           temp=corner.temp, noise=corner.noise, width=width,
                           lengths=numpy.array(grid.lengths), vgs=grid.vgs_values, vds=grid.vds_values,
                           vsb=numpy.array(grid.vsb), noise_vds=grid.noise_vds_values, **arrays)
    os.replace(partial, path)
    return path, time.monotonic() - start


def build_tables(library, work, folder="build/tables", grid=GRID, jobs=None, log=None):
    log = log or progress
    jobs = jobs or len(os.sched_getaffinity(0))
    log(f"tables: {len(work)} tables in {folder}, at most {jobs} ngspice runs at once")
    start = time.monotonic()
    paths = []
    runs = Runs()
    futures = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        for item in work:
            futures[pool.submit(build_table, *item, grid, library, folder, log, runs)] = item
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            device, corner, width = futures[future]
            path, seconds = future.result()
            paths.append(path)
            if seconds:
                left = (time.monotonic() - start) / done * (len(work) - done)
                log(f"tables: {done} of {len(work)} done, {_label(device, corner, width)} in {seconds:.0f} s, "
                    f"about {left:.0f} s left")
    except BaseException:
        # On a failure or an interrupt, start nothing more, end the running ngspice runs,
        # and let the tables that were being written finish.
        pool.shutdown(wait=False, cancel_futures=True)
        runs.stop()
        pool.shutdown(wait=True)
        kept = sum(1 for future in futures if future.done() and not future.cancelled()
                   and future.exception() is None)
        log(f"tables: stopped, {kept} of {len(work)} kept")
        raise
    pool.shutdown(wait=True)
    log(f"tables: all {len(work)} ready in {time.monotonic() - start:.0f} s")
    return sorted(paths)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

class Table:
    def __init__(self, device, process, width, lengths, vgs, vds, vsb, arrays, temp=None, noise=True,
                 noise_vds=None):
        self.device = device
        self.process = process
        self.width = width
        self.temp = temp
        self.noise = noise
        self.axes = {"l": numpy.asarray(lengths, float), "vsb": numpy.asarray(vsb, float),
                     "vds": numpy.asarray(vds, float),
                     "noise_vds": numpy.asarray(vds if noise_vds is None else noise_vds, float)}
        self.vgs = numpy.asarray(vgs, float)
        self.arrays = arrays

        # The lookups of a sizing run ask for the same blends many times; the axes as
        # lists and the blended columns kept by their arguments spare numpy's small-array cost.
        self.points = {axis: [float(value) for value in values] for axis, values in self.axes.items()}
        self.points["vgs"] = [float(value) for value in self.vgs]
        self.columns = {}
        self.values = {}
        self.roots = {}
        self.cells = {}
        self.blocks = {}
        self.stack = None
        self.rising = {}
        self.hints = {}
        self.bracketed = {}

    @classmethod
    def load(cls, path, key=None):
        path = Path(path)
        stored = _members(path)
        try:
            _check_stored(path, stored, key)
            noise = bool(stored["noise"])
            arrays = {name: stored[name] for name in QUANTITIES + (NOISE if noise else ())}
            table = cls(str(stored["device"]), str(stored["process"]), float(stored["width"]),
                        stored["lengths"], stored["vgs"], stored["vds"], stored["vsb"], arrays,
                        float(stored["temp"]), noise, stored["noise_vds"])
        except (ValueError, KeyError) as error:
            raise TableError(f"{path}: not a readable table: {error!r}") from None
        for name, values in arrays.items():
            drain = "noise_vds" if name in NOISE else "vds"
            shape = (len(table.axes["l"]), len(table.axes["vsb"]), len(table.axes[drain]), len(table.vgs))
            if values.shape != shape:
                raise TableError(f"{path}: {name} does not match the grid {shape}")
        return table

    def _fail(self, quantity, reason):
        where = self.process if self.temp is None else f"{self.process}, {self.temp:g} C"
        raise SizingError(f"{self.device} at {where}: {quantity}: {reason}")

    def _bracket(self, quantity, axis, value):
        values = self.points[axis]
        if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
            where = "the noise sub-grid" if axis == "noise_vds" else "the table"
            self._fail(quantity, f"{axis.removeprefix('noise_')} = {value:g} lies outside {where}, "
                                 f"{values[0]:g} to {values[-1]:g}")
        upper = bisect.bisect_left(values, value)
        if upper < 1:
            upper = 1
        elif upper >= len(values):
            upper = len(values) - 1
        low = values[upper - 1]
        weight = (value - low) / (values[upper] - low)
        if weight < 0.0:
            weight = 0.0
        elif weight > 1.0:
            weight = 1.0
        return upper - 1, weight

    def _brackets(self, quantity, l, vds, vsb):
        """The brackets along L, VSB and VDS, kept by their point; one outside the table is not
        kept. The noise densities lie on the sub-grid of the noise VDS."""
        drain = "noise_vds" if quantity in NOISE else "vds"
        key = (l, vds, vsb, drain)
        if key not in self.bracketed:
            if len(self.bracketed) >= VALUES_KEPT:
                self.bracketed.clear()
            self.bracketed[key] = tuple(self._bracket(quantity, axis, value)
                                        for axis, value in (("l", l), ("vsb", vsb), (drain, vds)))
        return self.bracketed[key]

    def _column(self, name, l, vds, vsb):
        """The quantity blended to one L, VDS and VSB on the VGS grid, and whether in its logarithm."""
        key = (name, l, vds, vsb)
        if key not in self.columns:
            if len(self.columns) >= COLUMNS_KEPT:
                self.columns.clear()
            self.columns[key] = self._blended(name, l, vds, vsb)
        return self.columns[key]

    def _cell(self, name, l, vds, vsb):
        """The grid cell around L, VDS and VSB as (block, logarithm, rows, weights): the
        quantity's block of eight corners over the VGS grid, whether it is in its logarithm,
        the block as nested lists, and the blend weights along L, VSB and VDS."""
        brackets = self._brackets(name, l, vds, vsb)
        index = (name, brackets[0][0], brackets[1][0], brackets[2][0])
        if index not in self.cells:
            self.cells[index] = self._block(*index)
        return (*self.cells[index], [weight for _, weight in brackets])

    def _held(self, name):
        if name in NOISE and not self.noise:
            self._fail(name, "the table holds no noise; it was built for operating points only")
        if name not in self.arrays:
            self._fail(name, f"not a quantity of the table; it holds {', '.join(self.arrays)}")

    def _block(self, name, length, body, drain):
        self._held(name)
        block = numpy.ascontiguousarray(self.arrays[name][length:length + 2, body:body + 2, drain:drain + 2])

        # Positive quantities are blended in their logarithm. gds falls tenfold across the
        # first 0.3 V of VDS, and id and gm grow exponentially with VGS in weak inversion, so a
        # straight blend overstates them between grid points.
        logarithm = name in LOGARITHM and bool(numpy.all(block > 0))
        if logarithm:
            block = numpy.log(block)
        return block, logarithm, block.tolist()

    def _blended(self, name, l, vds, vsb):
        block, logarithm, _, (length, body, drain) = self._cell(name, l, vds, vsb)

        # The blend along L, VSB and VDS in turn, on the block's rows as a, b, c of the
        # corners in a * 4 + b * 2 + c: the same operations as block[0] * (1 - w) + block[1] * w.
        rows = block.reshape(8, -1)
        rows = rows[:4] * (1 - length) + rows[4:] * length
        rows = rows[:2] * (1 - body) + rows[2:] * body
        return rows[0] * (1 - drain) + rows[1] * drain, logarithm

    @staticmethod
    def _corner_blend(rows, index, weights):
        """One VGS point of a cell's block blended as _blended blends the whole column."""
        length, body, drain = weights
        plane = [[rows[0][b][c][index] * (1 - length) + rows[1][b][c][index] * length for c in (0, 1)]
                 for b in (0, 1)]
        line = [plane[0][c] * (1 - body) + plane[1][c] * body for c in (0, 1)]
        return line[0] * (1 - drain) + line[1] * drain

    def _blend(self, name, l, vds, vsb, gates):
        column, logarithm = self._column(name, l, vds, vsb)
        values = numpy.interp(gates, self.vgs, column)
        return numpy.exp(values) if logarithm else values

    def curve(self, name, l, vds, vsb):
        """The quantity over the VGS grid at one L, VDS and VSB."""
        return self._blend(name, l, vds, vsb, self.vgs)

    def lookup(self, name, l, vgs, vds, vsb):
        key = (name, l, vgs, vds, vsb)
        if key not in self.values:
            if len(self.values) >= VALUES_KEPT:
                self.values.clear()
            self.values[key] = self._lookup(name, l, vgs, vds, vsb)
        return self.values[key]

    def _lookup(self, name, l, vgs, vds, vsb):
        self._bracket(name, "vgs", vgs)
        _, logarithm, rows, weights = self._cell(name, l, vds, vsb)
        value = self._interpolated(rows, weights, vgs)
        if logarithm:
            value = math.exp(value)
        if not math.isfinite(value):
            self._fail(name, f"the kit's model gives no value at L = {l:g} um, VGS = {vgs:g} V, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V")
        return value

    def _interpolated(self, rows, weights, vgs):
        # numpy.interp at one point, step for step, on the two grid columns around it
        gates = self.points["vgs"]
        upper = bisect.bisect_right(gates, vgs)
        if upper == 0:
            return self._corner_blend(rows, 0, weights)
        if upper >= len(gates) or gates[upper - 1] == vgs:
            return self._corner_blend(rows, upper - 1, weights)
        lower = upper - 1
        low, high = self._corner_blend(rows, lower, weights), self._corner_blend(rows, upper, weights)
        slope = (high - low) / (gates[upper] - gates[lower])
        value = slope * (vgs - gates[lower]) + low
        if math.isnan(value):
            value = slope * (vgs - gates[upper]) + high
            if math.isnan(value) and low == high:
                value = low
        return value

    def lookups_rows(self, names, rows):
        """Several quantities at each of many points, blended together: for each point a
        dict of the values that lookup() gives to rounding, or the SizingError that it
        raises first in the order of the names."""
        if len({name in NOISE for name in names}) > 1:
            raise ValueError("the noise densities lie on a sub-grid of their own and are looked up apart")
        results, pending = [None] * len(rows), []
        for index, (l, vgs, vds, vsb) in enumerate(rows):
            key = (names, l, vgs, vds, vsb)
            if key in self.values:
                results[index] = self.values[key]
                continue
            try:
                self._bracket(names[0], "vgs", vgs)
                brackets = self._brackets(names[0], l, vds, vsb)
                cell = (names, brackets[0][0], brackets[1][0], brackets[2][0])
                if cell not in self.blocks:
                    self.blocks[cell] = self._stack(*cell)
            except SizingError as error:
                results[index] = error
                continue
            pending.append((index, key, cell, brackets))
        if not pending:
            return results

        # the two grid columns around each VGS, blended along L, VSB and VDS
        gates = self.points["vgs"]
        last = len(gates) - 1
        gate = numpy.array([key[2] for _, key, _, _ in pending])
        uppers = [bisect.bisect_right(gates, key[2]) for _, key, _, _ in pending]
        lowers = [min(max(upper - 1, 0), last) for upper in uppers]
        block = numpy.stack([self.blocks[cell][0][..., [lower, min(lower + 1, last)]]
                             for (_, _, cell, _), lower in zip(pending, lowers)])
        logarithms = numpy.stack([self.blocks[cell][1] for _, _, cell, _ in pending])
        weights = numpy.array([[weight for _, weight in brackets] for *_, brackets in pending])
        share = (numpy.stack((1 - weights[:, 0], weights[:, 0]), axis=1)[:, :, None, None]
                 * numpy.stack((1 - weights[:, 1], weights[:, 1]), axis=1)[:, None, :, None]
                 * numpy.stack((1 - weights[:, 2], weights[:, 2]), axis=1)[:, None, None, :])
        blended = numpy.matmul(share.reshape(-1, 1, 1, 8), block)[:, :, 0]

        # numpy.interp at each point, as _interpolated takes it
        low, high = blended[..., 0], blended[..., 1]
        single = numpy.array([upper == 0 or upper > last or gates[upper - 1] == key[2]
                              for upper, (_, key, _, _) in zip(uppers, pending)])
        below = numpy.array([gates[lower] for lower in lowers])
        above = numpy.array([gates[min(upper, last)] for upper in uppers])
        with numpy.errstate(divide="ignore", invalid="ignore"):
            slope = (high - low) / (above - below)[:, None]
            values = slope * (gate - below)[:, None] + low
            missing = numpy.isnan(values)
            values = numpy.where(missing, slope * (gate - above)[:, None] + high, values)
            values = numpy.where(numpy.isnan(values) & missing & (low == high), low, values)
            values = numpy.where(single[:, None], low, values)
            values = numpy.where(logarithms, numpy.exp(numpy.where(logarithms, values, 0.0)), values)
        for row, (index, key, _, _) in enumerate(pending):
            _, l, vgs, vds, vsb = key
            failed = [name for name, value in zip(names, values[row]) if not math.isfinite(value)]
            if failed:
                try:
                    self._fail(failed[0], f"the kit's model gives no value at L = {l:g} um, VGS = {vgs:g} V, "
                                          f"VDS = {vds:g} V, VSB = {vsb:g} V")
                except SizingError as error:
                    results[index] = error
                continue
            results[index] = dict(zip(names, values[row].tolist()))
            if len(self.values) >= VALUES_KEPT:
                self.values.clear()
            self.values[key] = results[index]
        return results

    def _stack(self, names, length, body, drain):
        """The quantities' blocks of one grid cell as rows of its eight corners, each in its
        logarithm where _block takes it so, and which of them are."""
        for name in names:
            self._held(name)
        block = numpy.stack([self.arrays[name][length:length + 2, body:body + 2, drain:drain + 2]
                             for name in names]).reshape(len(names), 8, -1)
        logarithms = numpy.array([name in LOGARITHM for name in names]) & (block > 0).all(axis=(1, 2))
        block[logarithms] = numpy.log(block[logarithms])
        return block, logarithms

    def vds_at_current(self, current, l, vgs, vsb, low, high):
        """VDS between low and high at which one finger carries the current, or the nearer
        end when the current lies outside; the current must rise with VDS.

        Inside one grid cell a lookup is linear in VDS, in the current's logarithm where
        the cell blends so, and the root there is solved; the cell is found among the
        grid's VDS points by bisection."""
        def at(vds):
            return self.lookup("id", l, vgs, vds, vsb)

        if at(low) >= current:
            return low
        if at(high) <= current:
            return high
        inner = [vds for vds in self.points["vds"] if low < vds < high]
        first, last = 0, len(inner)
        while first < last:
            middle = (first + last) // 2
            if at(inner[middle]) >= current:
                last = middle
            else:
                first = middle + 1
        below = inner[first - 1] if first else low
        above = inner[first] if first < len(inner) else high
        lower, upper, target = at(below), at(above), current
        if self._cell("id", l, (below + above) / 2, vsb)[1]:
            lower, upper, target = math.log(lower), math.log(upper), math.log(current)
        weight = min(max((target - lower) / (upper - lower), 0.0), 1.0)
        return below + weight * (above - below)

    def gm_id(self, l, vgs, vds, vsb):
        return self.lookup("gm", l, vgs, vds, vsb) / self.lookup("id", l, vgs, vds, vsb)

    @staticmethod
    def _floor(current):
        # At 27 C and -40 C the least current of a curve is femtoamperes, and the model's deep
        # subthreshold there reaches gm/ID of 30 and more at currents that no design uses. The
        # floor is therefore never taken below LEAKAGE_FLOOR, 1 pA a finger, the low end of the
        # few picoamperes a finger that the hastesizer architecture, Section 4.2, gives at 125 C.
        return max(float(current.min()), LEAKAGE_FLOOR)

    def _branch(self, l, vds, vsb):
        """VGS and gm/ID from the peak towards strong inversion, above the leakage floor."""
        current = self.curve("id", l, vds, vsb)
        ratio = self.curve("gm", l, vds, vsb) / current
        floor = self._floor(current)
        usable = current >= FLOOR_FACTOR * floor
        if not usable.any():
            self._fail("gm_id", f"no point above {FLOOR_FACTOR} times the leakage floor of {floor:.3g} A")
        peak = int(numpy.argmax(numpy.where(usable, ratio, -numpy.inf)))
        end = peak
        while end + 1 < len(ratio) and usable[end + 1]:
            end += 1
        return self.vgs[peak:end + 1], ratio[peak:end + 1]

    def ceiling(self, l, vds, vsb):
        return float(self._branch(l, vds, vsb)[1][0])

    def vgs_at(self, gm_id, l, vds, vsb):
        gates, ratio = self._branch(l, vds, vsb)
        if gm_id > ratio[0]:
            self._fail("gm_id", f"{gm_id:g} lies above the ceiling of {ratio[0]:.4g} at L = {l:g} um, "
                                f"VDS = {vds:g} V, VSB = {vsb:g} V")
        below = numpy.nonzero(ratio <= gm_id)[0]
        if not below.size:
            self._fail("gm_id", f"{gm_id:g} lies below the table's lowest gm/ID of {ratio[-1]:.4g} "
                                f"at VGS = {gates[-1]:g} V")
        upper = int(below[0])
        if upper == 0:
            return float(gates[0])
        weight = (ratio[upper - 1] - gm_id) / (ratio[upper - 1] - ratio[upper])
        return float(gates[upper - 1] + weight * (gates[upper] - gates[upper - 1]))

    def vgs_at_current(self, current, l, vds, vsb):
        """VGS at which one finger carries the current, on the rising branch above the leakage floor."""
        key = (current, l, vds, vsb)
        if key not in self.roots:
            if len(self.roots) >= VALUES_KEPT:
                self.roots.clear()
            self.roots[key] = self._vgs_at_current(current, l, vds, vsb)
        return self.roots[key]

    def _vgs_at_current(self, current, l, vds, vsb):
        (length, length_weight), (body, body_weight), (drain, drain_weight) = self._brackets("id", l, vds, vsb)
        index = ("id", length, body, drain)
        if index not in self.cells:
            self.cells[index] = self._block(*index)
        block, logarithm, rows = self.cells[index]
        if index not in self.rising:
            self.rising[index] = logarithm and bool(numpy.all(numpy.diff(block, axis=-1) > RISING))
        if self.rising[index]:
            return self._rising_root(current, l, vds, vsb, rows, (length_weight, body_weight, drain_weight))
        column, logarithm = self._column("id", l, vds, vsb)
        currents = numpy.exp(column) if logarithm else column
        lowest = FLOOR_FACTOR * self._floor(currents)
        top = int(currents.argmax())
        if current < lowest:
            self._fail("id", f"{current:g} A lies below {FLOOR_FACTOR} times the leakage floor, "
                             f"{lowest:.4g} A, at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        if current > currents[top]:
            self._fail("id", f"{current:g} A lies above the table's largest current of "
                             f"{currents[top]:.4g} A at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")

        # Take the root nearest the largest current. Leakage below the floor need not fall
        # monotonically with VGS, and a root there would be a second, unusable one.
        below = (currents[:top + 1] < current).nonzero()[0]
        if not below.size:
            return float(self.vgs[0])
        lower = int(below[-1])
        target = math.log(current) if logarithm else current
        weight = (target - column[lower]) / (column[lower + 1] - column[lower])
        return float(self.vgs[lower] + weight * (self.vgs[lower + 1] - self.vgs[lower]))

    def _rising_root(self, current, l, vds, vsb, rows, weights):
        """_vgs_at_current in a cell whose eight currents all rise along VGS by more than
        RISING in their logarithm, so that the blended current rises too: its floor lies at
        the lowest VGS, its peak at the highest, and the crossing is found by bisection."""
        low_length, high_length = rows
        (a, b), (c, d) = low_length
        (e, f), (g, h) = high_length
        length, body, drain = weights
        short, near, source = 1 - length, 1 - body, 1 - drain

        def at(index):
            # _corner_blend's operations in its order
            return (((a[index] * short + e[index] * length) * near + (c[index] * short + g[index] * length) * body)
                    * source
                    + ((b[index] * short + f[index] * length) * near + (d[index] * short + h[index] * length) * body)
                    * drain)

        gates = self.points["vgs"]
        bottom = at(0)
        lowest = FLOOR_FACTOR * max(math.exp(bottom), LEAKAGE_FLOOR)
        if current < lowest:
            self._fail("id", f"{current:g} A lies below {FLOOR_FACTOR} times the leakage floor, "
                             f"{lowest:.4g} A, at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        target = math.log(current)

        # A device's root moves little from one call to the next, so the stretch where
        # its current last crossed is tried first; a crossing there is the only one.
        lower = self.hints.get((current, l))
        if lower is not None:
            low, high = at(lower), at(lower + 1)
            if low < target <= high:
                weight = (target - low) / (high - low)
                return gates[lower] + weight * (gates[lower + 1] - gates[lower])

        lower, upper = 0, len(gates) - 1
        top = at(upper)
        if target > top:
            self._fail("id", f"{current:g} A lies above the table's largest current of "
                             f"{math.exp(top):.4g} A at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        if bottom >= target:
            return gates[0]
        while upper - lower > 1:
            middle = (lower + upper) // 2
            value = at(middle)
            if value < target:
                lower, bottom = middle, value
            else:
                upper, top = middle, value
        if len(self.hints) >= VALUES_KEPT:
            self.hints.clear()
        self.hints[current, l] = lower
        weight = (target - bottom) / (top - bottom)
        return gates[lower] + weight * (gates[upper] - gates[lower])

    def vgs_at_currents(self, currents, lengths, vds, vsb):
        """VGS at which one finger carries each current, as vgs_at_current gives it to
        rounding, for many points at once, with a mask of the points for which it gives one."""
        if self.stack is None:
            self.stack = Stack([self])
        return self.stack.vgs_at_currents(numpy.zeros(len(currents), int), currents, lengths, vds, vsb)


class Stack:
    """Tables of one device on one grid, whose drain currents are searched together."""

    def __init__(self, tables):
        first = tables[0]
        if any(table.device != first.device or table.vgs.tolist() != first.vgs.tolist()
               or any(table.axes[axis].tolist() != first.axes[axis].tolist() for axis in first.axes)
               for table in tables):
            raise TableError("tables searched together must hold one device on one grid")
        self.tables = list(tables)
        self.axes, self.vgs = first.axes, first.vgs

        # The current's logarithm as rows along VGS, the tables' rows one after another,
        # and for each grid cell of each table whether every current of its block is
        # positive, so that the cell blends in the logarithm, and whether every row of
        # the cell rises along VGS by more than RISING.
        logarithms, cells = [], []
        for table in tables:
            current = numpy.asarray(table.arrays["id"])
            with numpy.errstate(divide="ignore", invalid="ignore"):
                logarithms.append(numpy.log(current).reshape(-1, len(self.vgs)))
            rows = (current > 0).all(axis=-1)
            rows = rows[:-1] & rows[1:]
            rows = rows[:, :-1] & rows[:, 1:]
            cells.append(rows[:, :, :-1] & rows[:, :, 1:])
        self.rows = numpy.concatenate(logarithms)
        self.positive = numpy.stack(cells)
        lengths, bodies, drains = (len(self.axes[axis]) for axis in ("l", "vsb", "vds"))
        with numpy.errstate(invalid="ignore"):
            rising = (numpy.diff(self.rows, axis=-1) > RISING).all(axis=-1).reshape(len(tables), lengths, bodies,
                                                                                   drains)
        rising = rising[:, :-1] & rising[:, 1:]
        rising = rising[:, :, :-1] & rising[:, :, 1:]
        self.rising = self.positive & rising[:, :, :, :-1] & rising[:, :, :, 1:]

        # The coarse search of a rising cell must end on the last VGS point; on a grid
        # where it cannot, every cell is searched along its whole column.
        if (len(self.vgs) - 1) % COARSE == 0:
            self.coarse = numpy.ascontiguousarray(self.rows[:, ::COARSE])
            self.flat = self.rows.reshape(-1)
        else:
            self.rising[:] = False
        self.size = lengths * bodies * drains
        self.corners = numpy.array([(a * bodies + b) * drains + c for a in (0, 1) for b in (0, 1) for c in (0, 1)])
        self.steps = numpy.arange(len(self.vgs))

    def _cells(self, axis, values):
        """Each value's grid cell along the axis, its weight in the cell, and whether it
        lies on the table, as _bracket finds them."""
        grid = self.axes[axis]
        inside = (values >= grid[0] - 1e-9) & (values <= grid[-1] + 1e-9)
        upper = numpy.minimum(numpy.maximum(numpy.searchsorted(grid, values), 1), len(grid) - 1)
        low = grid[upper - 1]
        weight = numpy.minimum(numpy.maximum((values - low) / (grid[upper] - low), 0.0), 1.0)
        return upper - 1, weight, inside

    def vgs_at_currents(self, which, currents, lengths, vds, vsb):
        """VGS at which one finger of the table `which` names carries each current, with a
        mask of the points for which the table gives one."""
        which = numpy.asarray(which, int)
        wanted = numpy.asarray(currents, float)
        roots = numpy.zeros(len(wanted))
        length, length_weight, inside = self._cells("l", numpy.asarray(lengths, float))
        body, body_weight, body_inside = self._cells("vsb", numpy.asarray(vsb, float))
        drain, drain_weight, drain_inside = self._cells("vds", numpy.asarray(vds, float))
        inside &= body_inside & drain_inside

        # A cell with a current that is not positive blends straight, and is left to vgs_at_current.
        found = inside & self.positive[which, length, body, drain]
        for index in numpy.flatnonzero(inside & ~found).tolist():
            try:
                roots[index] = self.tables[which[index]].vgs_at_current(currents[index], lengths[index],
                                                                        vds[index], vsb[index])
                found[index] = True
            except SizingError:
                pass
        share = (numpy.stack((1 - length_weight, length_weight), axis=1)[:, :, None, None]
                 * numpy.stack((1 - body_weight, body_weight), axis=1)[:, None, :, None]
                 * numpy.stack((1 - drain_weight, drain_weight), axis=1)[:, None, None, :]).reshape(-1, 1, 8)
        first = which * self.size + (length * len(self.axes["vsb"]) + body) * len(self.axes["vds"]) + drain
        rows = first[:, None] + self.corners
        rising = found & self.rising[which, length, body, drain]
        for kept, search in ((numpy.flatnonzero(rising), self._rising_roots),
                             (numpy.flatnonzero(found & ~rising), self._column_roots)):
            if kept.size:
                roots[kept], found[kept] = search(share[kept], rows[kept], wanted[kept])
        return roots, found

    def _column_roots(self, share, rows, wanted):
        """Roots and their mask on each point's whole blended column, searched in the
        logarithm, where the current's floor, peak and crossing keep their order."""
        column = numpy.matmul(share, self.rows[rows])[:, 0]
        target = numpy.log(wanted)
        every = numpy.arange(len(wanted))
        top = column.argmax(axis=1)
        floor = FLOOR_FACTOR * numpy.maximum(numpy.exp(column.min(axis=1)), LEAKAGE_FLOOR)
        found = (wanted >= floor) & (target <= column[every, top])
        below = (column < target[:, None]) & (self.steps <= top[:, None])
        lower = numpy.minimum(len(self.vgs) - 1 - below[:, ::-1].argmax(axis=1), len(self.vgs) - 2)
        weight = (target - column[every, lower]) / (column[every, lower + 1] - column[every, lower])
        gates = self.vgs
        roots = numpy.where(below.any(axis=1), gates[lower] + weight * (gates[lower + 1] - gates[lower]), gates[0])
        return roots, found

    def _rising_roots(self, share, rows, wanted):
        """_column_roots in cells whose eight currents all rise along VGS by more than RISING
        in their logarithm: the floor lies at the lowest VGS and the peak at the highest.
        The crossing is found among every COARSE-th VGS point, and then among the points
        of that stretch."""
        target = numpy.log(wanted)
        coarse = numpy.matmul(share, self.coarse[rows])[:, 0]
        found = (wanted >= FLOOR_FACTOR * numpy.maximum(numpy.exp(coarse[:, 0]), LEAKAGE_FLOOR)) \
            & (target <= coarse[:, -1])
        stretch = numpy.minimum(numpy.maximum((coarse < target[:, None]).sum(axis=1), 1), coarse.shape[1] - 1) - 1
        columns = (rows * len(self.vgs) + stretch[:, None] * COARSE)[:, :, None] + numpy.arange(COARSE + 1)
        fine = numpy.matmul(share, self.flat.take(columns))[:, 0]
        below = numpy.minimum(numpy.maximum((fine < target[:, None]).sum(axis=1), 1), COARSE)
        every = numpy.arange(len(wanted))
        bottom, top = fine[every, below - 1], fine[every, below]
        lower = stretch * COARSE + below - 1
        gates = self.vgs
        with numpy.errstate(divide="ignore", invalid="ignore"):
            weight = (target - bottom) / (top - bottom)
        roots = gates[lower] + weight * (gates[lower + 1] - gates[lower])
        return numpy.where(coarse[:, 0] >= target, gates[0], roots), found


# ------------------------------------------------------------------------------
# Stored tables
# ------------------------------------------------------------------------------
# A table is an uncompressed .npz. Its large arrays are mapped from the file, so a
# sizing run reads only the pages that its lookups touch.

LOCAL_HEADER = struct.Struct("<IHHHHHIIIHH")
LOCAL_MAGIC  = 0x04034B50
MAPPED_BYTES = 4096      # arrays above this size are mapped, the rest read


def _members(path, names=None):
    """The arrays of a stored table, or those named, the large ones mapped read-only."""
    if not path.exists():
        raise TableError(f"{path}: no table; run hastesizer tables")
    arrays = {}
    try:
        with zipfile.ZipFile(path) as archive, open(path, "rb") as stream:
            for info in archive.infolist():
                name = info.filename.removesuffix(".npy")
                if names is not None and name not in names:
                    continue
                if info.compress_type != zipfile.ZIP_STORED:
                    raise TableError(f"{path}: {name} is compressed, as tables before format 5 were; "
                                     f"run hastesizer tables")
                stream.seek(info.header_offset)
                header = LOCAL_HEADER.unpack(stream.read(LOCAL_HEADER.size))
                if header[0] != LOCAL_MAGIC:
                    raise TableError(f"{path}: {name}: no local header at offset {info.header_offset}")
                stream.seek(info.header_offset + LOCAL_HEADER.size + header[9] + header[10])
                version = numpy.lib.format.read_magic(stream)
                if version == (1, 0):
                    shape, fortran, dtype = numpy.lib.format.read_array_header_1_0(stream)
                else:
                    shape, fortran, dtype = numpy.lib.format.read_array_header_2_0(stream)
                if dtype.hasobject:
                    raise TableError(f"{path}: {name} holds Python objects")
                order = "F" if fortran else "C"
                if info.file_size > MAPPED_BYTES:
                    arrays[name] = numpy.memmap(path, dtype=dtype, mode="r", offset=stream.tell(), shape=shape,
                                                order=order)
                else:
                    count = math.prod(shape)
                    data = stream.read(count * dtype.itemsize)
                    arrays[name] = numpy.frombuffer(data, dtype=dtype, count=count).reshape(shape, order=order)
    except (OSError, ValueError, EOFError, struct.error, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table: {error}") from None
    return arrays


def _check_stored(path, stored, key):
    for name in ("format", "key"):
        if name not in stored:
            raise TableError(f"{path}: not a readable table: no {name}")
    if int(stored["format"]) != FORMAT:
        raise TableError(f"{path}: table format {int(stored['format'])}, expected {FORMAT}")
    if key is not None and str(stored["key"]) != key:
        raise TableError(f"{path}: built from other model files or another grid; run hastesizer tables")


def stored_key(path):
    """The key of a stored table of this format, read without its arrays."""
    stored = _members(Path(path), ("format", "key"))
    _check_stored(path, stored, None)
    return str(stored["key"])


def load_table(folder, device, corner, width, grid, library):
    """The table of one device, table corner and width, refused when the models or the grid changed."""
    if device not in MODELS:
        raise SizingError(f"{device}: not a device; expected one of {', '.join(MODELS)}")
    deck = deck_text(device, corner.process, corner.temp, width, grid, library, corner.noise)
    key = table_key(deck, model_files(library, corner.process))
    return Table.load(table_path(folder, device, corner.process, corner.temp, width), key)
