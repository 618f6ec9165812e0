# ------------------------------------------------------------------------------
# spec.py    Typed specification of the charge amplifier
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import re
from pathlib import Path

from .design import check_name, named, read_toml

# ------------------------------------------------------------------------------
# Allowed values
# ------------------------------------------------------------------------------

PROCESSES   = ("tt", "ss", "ff", "sf", "fs")
PASSIVES    = ("high", "low", "nom")
OTAS        = ("folded_cascode",)
INPUT_PAIRS = ("pfet",)
SWITCHES    = ("transmission_gate",)

# Plausible ranges of the design's quantities; a value outside one is refused.
RANGES = {
    "capacitors.sensor_base":      ("10 fF", "100 pF", "F"),
    "capacitors.mim_unit":         ("10 fF", "10 pF", "F"),
    "capacitors.comparator":       ("1 fF", "10 pF", "F"),
    "capacitors.output_stray":     ("0.1 fF", "10 pF", "F"),
    "clock.frequency":             ("1 kHz", "10 MHz", "Hz"),
    "clock.phase":                 ("10 ns", "500 us", "s"),
    "clock.non_overlap":           ("1 ns", "100 us", "s"),
    "clock.plate_delay":           ("1 ns", "100 us", "s"),
}
UNITS_MAX   = 64
COMMON_MODE = (0.5, 0.525)
REFERENCE   = ("10 nA", "100 uA")

# The range in which the default sensor's design sizes and its prediction check
# holds, measured at 0.475, 0.5, 0.5125, 0.525, 0.54 and 0.55.
COMMON_MODE_WHY = ("the range in which the default sensor's design sizes with its prediction check holding; "
                   "below it the row dc_gain misses its design target at ss_hot, and above it the prediction of "
                   "the row phase_margin_sample lies more than 3 deg from ngspice at ff_cold")
BINDING     = ("0 %", "100 %")
GAIN        = ("0 dB", "40 dB")
FINGER      = ("0.42 um", "100 um")
GRID        = "0.005 um"
SUPPLY      = ("3.0 V", "3.6 V")
TEMPERATURE = ("-40 C", "125 C")

KIT           = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
MODEL_LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"

SECTIONS = {
    "capacitors": ("sensor_base", "mim_unit", "reference_units", "integrator_units", "comparator", "output_stray"),
    "sensor":     ("delta_min", "delta_max"),
    "clock":      ("frequency", "phase", "non_overlap", "plate_delay"),
    "bias":       ("common_mode", "reference"),
    "margins":    ("binding", "gain"),
    "topology":   ("ota", "input_pair", "switch", "device_finger", "switch_finger"),
}
TOP      = ("kit", "limits", *SECTIONS)
OPTIONAL = ("crossing",)
CROSSING = ("name", "process", "vdd", "temp", "res", "cap")


class SpecError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int | None
    statistic: str | None
    stretch: bool
    about: str


@dataclasses.dataclass(frozen=True)
class Limits:
    path: Path
    kind: str
    kit: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        return named(self.corners, name)

    def row(self, name):
        return named(self.rows, name)


# ------------------------------------------------------------------------------
# Design choices
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Capacitors:
    sensor_base: float
    mim_unit: float
    reference_units: int
    integrator_units: int
    comparator: float
    output_stray: float

    @property
    def reference(self):
        return self.reference_units * self.mim_unit

    @property
    def integrator(self):
        return self.integrator_units * self.mim_unit


@dataclasses.dataclass(frozen=True)
class SensorRange:
    delta_min: float
    delta_max: float


@dataclasses.dataclass(frozen=True)
class Clock:
    frequency: float
    phase: float
    non_overlap: float
    plate_delay: float

    @property
    def period(self):
        return 1 / self.frequency


@dataclasses.dataclass(frozen=True)
class Bias:
    common_mode: float
    reference: float


@dataclasses.dataclass(frozen=True)
class Margins:
    binding: float
    gain_db: float


@dataclasses.dataclass(frozen=True)
class Topology:
    ota: str
    input_pair: str
    switch: str
    device_finger: float
    switch_finger: float


@dataclasses.dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    model_library: Path
    limits: Limits
    capacitors: Capacitors
    sensor: SensorRange
    clock: Clock
    bias: Bias
    margins: Margins
    topology: Topology
    crossings: tuple


# ------------------------------------------------------------------------------
# Quantities
# ------------------------------------------------------------------------------
# A quantity is a number and a unit, optionally SI-prefixed: "500 fF", "2.45 us",
# "1.2e-12 F", "0.5 \u00b5A". The number is joined to the exponent of its prefix and
# of its own e-part and read once by float(), so that "2.45 us" gives the same
# double as 2.45e-6.

QUANTITY   = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+))(?:[eE]([+-]?\d+))?\s*([A-Za-z%\u00b5\u03bc]+)\s*")
PREFIXES   = {"f": -15, "p": -12, "n": -9, "u": -6, "\u00b5": -6, "\u03bc": -6, "m": -3, "k": 3, "M": 6, "G": 9}
UNPREFIXED = {"%": -2, "dB": 0}


def _parse(text, unit, shift=0):
    match = QUANTITY.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number and a unit")
    number, power, written = match.groups()
    if unit in UNPREFIXED:
        if written != unit:
            raise ValueError(f"wrong unit in {text!r}, expected {unit}")
        exponent = UNPREFIXED[unit]
    elif written == unit:
        exponent = 0
    elif written.endswith(unit) and written[:-len(unit)] in PREFIXES:
        exponent = PREFIXES[written[:-len(unit)]]
    else:
        prefixes = _listed((prefix for prefix in PREFIXES if prefix != "\u03bc"), "or")
        raise ValueError(f"wrong unit in {text!r}, expected {unit} with an optional prefix, one of {prefixes}, "
                         f"in this case")
    value = float(f"{number}e{exponent + shift + int(power or 0)}")
    if not math.isfinite(value):
        raise ValueError(f"cannot read {text!r} as a number and a unit")
    return value


def _shown(value, unit):
    for prefix, exponent in sorted(PREFIXES.items(), key=lambda item: -item[1]):
        if abs(value) >= 10.0 ** exponent:
            return f"{value / 10.0 ** exponent:.6g} {prefix}{unit}"
    return f"{value:.6g} {unit}"


# ------------------------------------------------------------------------------
# Fields
# ------------------------------------------------------------------------------

def _fail(path, key, reason):
    raise SpecError(f"{path}: {key}: {reason}")


def _quantity(path, key, value, unit, shift=0):
    if isinstance(value, bool):
        _fail(path, key, f"a bool where a quantity in {unit} belongs")
    if isinstance(value, (int, float)):
        _fail(path, key, f"bare number {value!r} needs a unit in {unit}")
    if not isinstance(value, str):
        _fail(path, key, f"expected a quantity string in {unit}, got {value!r}")
    try:
        return _parse(value, unit, shift)
    except ValueError as error:
        _fail(path, key, str(error))


def _positive(path, key, value, unit):
    number = _quantity(path, key, value, unit)
    if number == 0:
        _fail(path, key, f"{value} is zero; it must be above zero")
    if number < 0:
        _fail(path, key, f"{value} is negative; it must be above zero")
    if key in RANGES:
        low, high, _ = RANGES[key]
        _within(path, key, number, value, (low, high), unit)
    return number


def _number(path, key, value):
    if isinstance(value, bool):
        _fail(path, key, "a bool where a number belongs")
    if not isinstance(value, (int, float)):
        _fail(path, key, f"expected a number, got {value!r}")
    if not math.isfinite(value):
        _fail(path, key, f"expected a finite number, got {value!r}")
    return float(value)


def _count(path, key, value):
    if isinstance(value, bool):
        _fail(path, key, "a bool where a whole number belongs")
    if not isinstance(value, int):
        _fail(path, key, f"expected a whole number, got {value!r}")
    if value < 1:
        _fail(path, key, f"{value} is less than 1")
    return value


def _within(path, key, value, text, bounds, unit=None, shift=0):
    low, high = bounds if unit is None else (_parse(bound, unit, shift) for bound in bounds)
    if not low <= value <= high:
        _fail(path, key, f"{text} lies outside {bounds[0]} to {bounds[1]}")
    return value


def _text(path, key, value):
    if not isinstance(value, str) or not value:
        _fail(path, key, f"expected a string, got {value!r}")
    return value


def _name(path, key, value):
    return check_name(path, key, value, SpecError)


def _choice(path, key, value, allowed):
    if not isinstance(value, str) or value not in allowed:
        _fail(path, key, f"expected one of {', '.join(allowed)}, got {value!r}")
    return value


# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------
# The limits file is a locked copy owned by the sign-off. Keys that this tool does
# not read are left alone, so that a new column there does not stop the build.

def _corner(path, index, entry):
    key = f"corner[{index}]"
    if not isinstance(entry, dict):
        _fail(path, key, "expected a table")
    for field in ("name", "process", "vdd", "temp"):
        if field not in entry:
            _fail(path, f"{key}.{field}", "missing")
    name = _name(path, f"{key}.name", entry["name"])
    process = _choice(path, f"{key}.process", entry["process"], PROCESSES)
    vdd = _number(path, f"{key}.vdd", entry["vdd"])
    if vdd <= 0:
        _fail(path, f"{key}.vdd", f"{vdd:g} V is not above zero")
    temp = _number(path, f"{key}.temp", entry["temp"])
    res = _choice(path, f"{key}.res", entry.get("res", "nom"), PASSIVES)
    cap = _choice(path, f"{key}.cap", entry.get("cap", "nom"), PASSIVES)
    return Corner(name, process, vdd, temp, res, cap)


def _row(path, index, entry):
    key = f"spec[{index}]"
    if not isinstance(entry, dict):
        _fail(path, key, "expected a table")
    for field in ("name", "figure"):
        if field not in entry:
            _fail(path, f"{key}.{field}", "missing")
    name = _name(path, f"{key}.name", entry["name"])
    figure = _text(path, f"{key}.figure", entry["figure"])
    minimum = _number(path, f"{key}.min", entry["min"]) if "min" in entry else None
    maximum = _number(path, f"{key}.max", entry["max"]) if "max" in entry else None
    if minimum is not None and maximum is not None and minimum > maximum:
        _fail(path, f"{key}.min", f"{minimum:g} lies above max {maximum:g}")
    samples = _count(path, f"{key}.samples", entry["samples"]) if "samples" in entry else None
    statistic = _text(path, f"{key}.statistic", entry["statistic"]) if "statistic" in entry else None
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        _fail(path, f"{key}.stretch", f"expected true or false, got {stretch!r}")
    unit = _text(path, f"{key}.unit", entry["unit"]) if "unit" in entry else ""
    about = entry.get("about", "")
    if not isinstance(about, str):
        _fail(path, f"{key}.about", f"expected a string, got {about!r}")
    return Row(name, figure, minimum, maximum, unit, samples, statistic, stretch, about)


def load_limits(path):
    path = Path(path)
    table = read_toml(path, SpecError)
    for field in ("kind", "kit", "corner"):
        if field not in table:
            _fail(path, field, "missing")
    kind = _text(path, "kind", table["kind"])
    kit = _text(path, "kit", table["kit"])

    # corners
    if not isinstance(table["corner"], list) or not table["corner"]:
        _fail(path, "corner", "expected at least one [[corner]] table")
    corners = tuple(_corner(path, index, entry) for index, entry in enumerate(table["corner"]))
    names = [corner.name for corner in corners]
    for index, name in enumerate(names):
        if name in names[:index]:
            _fail(path, f"corner[{index}].name", f"{name} is already corner {names.index(name)}")

    # rows
    entries = table.get("spec", [])
    if not isinstance(entries, list):
        _fail(path, "spec", "expected an array of tables")
    rows = tuple(_row(path, index, entry) for index, entry in enumerate(entries))
    names = [row.name for row in rows]
    for index, name in enumerate(names):
        if name in names[:index]:
            _fail(path, f"spec[{index}].name", f"{name} is already row {names.index(name)}")
    return Limits(path, kind, kit, corners, rows)


# ------------------------------------------------------------------------------
# Specification file
# ------------------------------------------------------------------------------

def _sections(path, table):
    if unknown := [key for key in table if key not in TOP + OPTIONAL]:
        _fail(path, unknown[0], f"unknown key; the file's keys are {_listed(TOP + OPTIONAL)}")
    for key in TOP:
        if key not in table:
            _fail(path, key, "missing")
    return {name: _keyed(path, name, table[name], fields) for name, fields in SECTIONS.items()}


def _listed(words, last="and"):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} {last} {words[-1]}"


def _keyed(path, key, entry, fields):
    """The table at key, holding every one of fields and nothing else."""
    if not isinstance(entry, dict):
        _fail(path, key, "expected a table")
    if unknown := [field for field in entry if field not in fields]:
        _fail(path, f"{key}.{unknown[0]}", f"unknown key; the keys of {key} are {_listed(fields)}")
    for field in fields:
        if field not in entry:
            _fail(path, f"{key}.{field}", "missing")
    return entry


def _capacitors(path, section):
    sensor_base = _positive(path, "capacitors.sensor_base", section["sensor_base"], "F")
    mim_unit = _positive(path, "capacitors.mim_unit", section["mim_unit"], "F")
    reference_units = _count(path, "capacitors.reference_units", section["reference_units"])
    _within(path, "capacitors.reference_units", reference_units, str(reference_units), (1, UNITS_MAX))
    integrator_units = _count(path, "capacitors.integrator_units", section["integrator_units"])
    _within(path, "capacitors.integrator_units", integrator_units, str(integrator_units), (1, UNITS_MAX))
    comparator = _positive(path, "capacitors.comparator", section["comparator"], "F")
    output_stray = _positive(path, "capacitors.output_stray", section["output_stray"], "F")
    return Capacitors(sensor_base, mim_unit, reference_units, integrator_units, comparator, output_stray)


def _sensor(path, section, capacitors):
    delta_min = _quantity(path, "sensor.delta_min", section["delta_min"], "F")
    delta_max = _quantity(path, "sensor.delta_max", section["delta_max"], "F")
    for field, delta in (("delta_min", delta_min), ("delta_max", delta_max)):
        if abs(delta) >= capacitors.sensor_base:
            _fail(path, f"sensor.{field}", f"|{section[field]}| is not below the sensor's base value "
                                           f"{_shown(capacitors.sensor_base, 'F')}")
    if delta_min >= delta_max:
        _fail(path, "sensor.delta_min", f"{section['delta_min']} is not below delta_max {section['delta_max']}")
    return SensorRange(delta_min, delta_max)


def _clock(path, section):
    frequency = _positive(path, "clock.frequency", section["frequency"], "Hz")
    phase = _positive(path, "clock.phase", section["phase"], "s")
    non_overlap = _positive(path, "clock.non_overlap", section["non_overlap"], "s")
    plate_delay = _positive(path, "clock.plate_delay", section["plate_delay"], "s")
    clock = Clock(frequency, phase, non_overlap, plate_delay)

    # Allow 1e-9 of the period for rounding, since the default phases fill it exactly.
    used = 2 * (clock.phase + clock.non_overlap)
    if used > clock.period * (1 + 1e-9):
        _fail(path, "clock.phase", f"two phases and two non-overlaps take {_shown(used, 's')}, "
                                   f"longer than the period {_shown(clock.period, 's')}")
    if clock.plate_delay >= clock.phase:
        _fail(path, "clock.plate_delay", f"{section['plate_delay']} is not shorter than the phase {section['phase']}")
    return clock


def _bias(path, section):
    common_mode = _number(path, "bias.common_mode", section["common_mode"])
    if not COMMON_MODE[0] <= common_mode <= COMMON_MODE[1]:
        _fail(path, "bias.common_mode", f"{common_mode:g} lies outside {COMMON_MODE[0]:g} to {COMMON_MODE[1]:g}, "
                                        f"{COMMON_MODE_WHY}")
    reference = _quantity(path, "bias.reference", section["reference"], "A")
    _within(path, "bias.reference", reference, section["reference"], REFERENCE, "A")
    return Bias(common_mode, reference)


def _margins(path, section):
    binding = _quantity(path, "margins.binding", section["binding"], "%")
    _within(path, "margins.binding", binding, section["binding"], BINDING, "%")
    gain = _quantity(path, "margins.gain", section["gain"], "dB")
    _within(path, "margins.gain", gain, section["gain"], GAIN, "dB")
    return Margins(binding, gain)


def _topology(path, section):
    ota = _choice(path, "topology.ota", section["ota"], OTAS)
    if section["input_pair"] == "nfet":
        _fail(path, "topology.input_pair", "nfet: the tool sizes and draws a pfet input pair only")
    input_pair = _choice(path, "topology.input_pair", section["input_pair"], INPUT_PAIRS)
    switch = _choice(path, "topology.switch", section["switch"], SWITCHES)
    pitch = _parse(GRID, "m", shift=6)
    fingers = []
    for field in ("device_finger", "switch_finger"):
        key = f"topology.{field}"
        width = _quantity(path, key, section[field], "m", shift=6)
        _within(path, key, width, section[field], FINGER, "m", shift=6)

        # Allow for rounding, since 2.005 um divides by 0.005 um to 400.99999999999994.
        steps = width / pitch
        if abs(steps - round(steps)) > 1e-6:
            _fail(path, key, f"{section[field]} is off the {GRID} manufacturing grid")
        fingers.append(width)
    return Topology(ota, input_pair, switch, *fingers)


def _crossing(path, index, entry):
    key = f"crossing[{index}]"
    _keyed(path, key, entry, CROSSING)
    name = _name(path, f"{key}.name", entry["name"])
    process = _choice(path, f"{key}.process", entry["process"], PROCESSES)
    vdd = _number(path, f"{key}.vdd", entry["vdd"])
    _within(path, f"{key}.vdd", vdd, f"{vdd:g} V", SUPPLY, "V")
    temp = _number(path, f"{key}.temp", entry["temp"])
    _within(path, f"{key}.temp", temp, f"{temp:g} C", TEMPERATURE, "C")
    res = _choice(path, f"{key}.res", entry["res"], PASSIVES)
    cap = _choice(path, f"{key}.cap", entry["cap"], PASSIVES)
    if cap != res:
        _fail(path, f"{key}.cap", f"{cap} differs from res {res}; the sign-off kit sets both to one corner")
    return Corner(name, process, vdd, temp, res, cap)


def _crossings(path, entries):
    if not isinstance(entries, list):
        _fail(path, "crossing", "expected an array of tables")
    crossings = tuple(_crossing(path, index, entry) for index, entry in enumerate(entries))
    names = [crossing.name for crossing in crossings]
    for index, name in enumerate(names):
        if name in names[:index]:
            _fail(path, f"crossing[{index}].name", f"{name} is already crossing {names.index(name)}")
    return crossings


def _model_library(path, kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        _fail(path, "kit", "PDK_ROOT is not set; it must name the directory that holds the kits")
    library = Path(root) / kit / MODEL_LIBRARY
    if not library.is_file():
        _fail(path, "kit", f"no kit {kit} under $PDK_ROOT ({root}); expected {library}")
    return library


def load_spec(path):
    path = Path(path)
    table = read_toml(path, SpecError)
    sections = _sections(path, table)
    kit = table["kit"]
    if not isinstance(kit, str) or not KIT.fullmatch(kit):
        _fail(path, "kit", f"expected a kit name of letters, digits and _, got {kit!r}")
    limits_path = path.parent / _text(path, "limits", table["limits"])

    # design choices
    capacitors = _capacitors(path, sections["capacitors"])
    sensor = _sensor(path, sections["sensor"], capacitors)
    clock = _clock(path, sections["clock"])
    bias = _bias(path, sections["bias"])
    margins = _margins(path, sections["margins"])
    topology = _topology(path, sections["topology"])
    crossings = _crossings(path, table.get("crossing", []))

    # kit and limits
    model_library = _model_library(path, kit)
    if not limits_path.is_file():
        _fail(path, "limits", f"no such file {limits_path}")
    limits = load_limits(limits_path)
    corners = [corner.name for corner in limits.corners]
    for index, crossing in enumerate(crossings):
        if crossing.name in corners:
            _fail(path, f"crossing[{index}].name", f"{crossing.name} is already a corner of the limits file")
    return Spec(path, kit, model_library, limits, capacitors, sensor, clock, bias, margins, topology, crossings)
