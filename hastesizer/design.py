# ------------------------------------------------------------------------------
# design.py    Device-level description of a sized cell
# ------------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
LENGTH_MIN  = 0.5
LENGTH_MAX  = 20.0
TERMINALS   = ("drain", "gate", "source", "body")


class DesignError(ValueError):
    pass


def named(items, name):
    for item in items:
        if item.name == name:
            return item
    raise KeyError(name)


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    type: str
    fingers: int
    length: float
    drain: str
    gate: str
    source: str
    body: str
    current: float | None = None
    bias: float | None = None

    @property
    def model(self):
        return MODELS[self.type]

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclasses.dataclass(frozen=True)
class Design:
    cell: str
    ports: tuple
    finger_width: float
    devices: tuple

    def device(self, name):
        return named(self.devices, name)

    @property
    def nets(self):
        return sorted({net for device in self.devices for net in device.nets})


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------
# Keep every name lowercase, since ngspice folds case and GDS does not. Names stop
# at 32 characters, GDSII's limit on a structure name.

NAME      = re.compile(r"[a-z][a-z0-9_]{0,31}")
OTA_CELL  = "chargeamp_ota"
OTA_PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _fail(path, key, reason):
    raise DesignError(f"{path}: {key}: {reason}")


def read_toml(path, error):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except IsADirectoryError:
        raise error(f"{path}: a folder, not a file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as fault:
        raise error(f"{path}: not valid TOML: {fault}") from None


def check_name(path, key, value, error):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise error(f"{path}: {key}: expected a lowercase letter and up to 31 lowercase letters, "
                    f"digits or _, got {value!r}")
    return value


def _name(path, key, value):
    return check_name(path, key, value, DesignError)


def _number(path, key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, key, f"expected a number, got {value!r}")
    if not low <= value <= high:
        _fail(path, key, f"{value} lies outside {low} to {high}")
    return float(value)


def _device(path, index, entry):
    key = f"device[{index}]"
    if not isinstance(entry, dict):
        _fail(path, key, "expected a table")
    unknown = set(entry) - {"name", "type", "fingers", "length", "nets"}
    if unknown:
        _fail(path, key, f"unknown keys {sorted(unknown)}")
    for field in ("name", "type", "fingers", "length", "nets"):
        if field not in entry:
            _fail(path, f"{key}.{field}", "missing")
    name = _name(path, f"{key}.name", entry["name"])
    if entry["type"] not in MODELS:
        _fail(path, f"{key}.type", f"expected one of {sorted(MODELS)}, got {entry['type']!r}")
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        _fail(path, f"{key}.fingers", f"expected a whole number of at least 1, got {fingers!r}")
    length = _number(path, f"{key}.length", entry["length"], LENGTH_MIN, LENGTH_MAX)
    nets = entry["nets"]
    if not isinstance(nets, dict) or set(nets) != set(TERMINALS):
        _fail(path, f"{key}.nets", f"expected exactly {', '.join(TERMINALS)}")
    for terminal in TERMINALS:
        _name(path, f"{key}.nets.{terminal}", nets[terminal])
    return Device(name, entry["type"], fingers, length, *(nets[terminal] for terminal in TERMINALS))


def load_design(path):
    path = Path(path)
    table = read_toml(path, DesignError)
    for field in ("cell", "ports", "finger_width", "device"):
        if field not in table:
            _fail(path, field, "missing")
    cell = _name(path, "cell", table["cell"])
    width = _number(path, "finger_width", table["finger_width"], 0.42, 100)

    # ports
    ports = table["ports"]
    if not isinstance(ports, list) or not ports:
        _fail(path, "ports", "expected a list of net names")
    for index, port in enumerate(ports):
        _name(path, f"ports[{index}]", port)
        if port in ports[:index]:
            _fail(path, f"ports[{index}]", f"{port} is already port {ports.index(port)}")
    if cell == OTA_CELL and tuple(ports) != OTA_PORTS:
        # Hold the OTA to this order; the benches and the sign-off instantiate it by position.
        _fail(path, "ports", f"{OTA_CELL} takes exactly {' '.join(OTA_PORTS)} in that order; got {' '.join(ports)}")

    # devices
    if not isinstance(table["device"], list):
        _fail(path, "device", "expected an array of tables")
    devices = tuple(_device(path, index, entry) for index, entry in enumerate(table["device"]))
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        _fail(path, "device", "two devices share a name")
    used = {net for device in devices for net in device.nets}
    if missing := [port for port in ports if port not in used]:
        _fail(path, "ports", f"{', '.join(missing)} reach no device")
    return Design(cell, tuple(ports), width, devices)


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def design_text(design, source):
    """The device list that load_design reads back, for `hastesizer draw`."""
    rule = "# " + "-" * 78
    lines = [rule, f"# {design.cell}.toml    Device list of {design.cell}, written by hastesizer", rule,
             f"# Sized from {source}.", "",
             f'cell         = "{design.cell}"',
             "ports        = [" + ", ".join(f'"{port}"' for port in design.ports) + "]",
             f"finger_width = {design.finger_width:g}"]
    for device in design.devices:
        nets = ", ".join(f'{terminal} = "{net}"' for terminal, net in zip(TERMINALS, device.nets))
        lines += ["", "[[device]]", f'name    = "{device.name}"', f'type    = "{device.type}"',
                  f"fingers = {device.fingers}", f"length  = {device.length:g}", f"nets    = {{ {nets} }}"]
    return "\n".join(lines) + "\n"
