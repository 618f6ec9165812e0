# ------------------------------------------------------------------------------
# passives.py    MIM unit and switch capacitances at a corner
# ------------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import math
import os
import shutil
from pathlib import Path

from . import ngspice
from .corners import INCLUDE, corner_lines
from .design import MODELS
from .block import LENGTH, MIM, RESET, SWITCH, Resistor
from .gmid import SizingError, TableError, file_digest, included_files
from .layout.mos import finger_diffusion
from .layout.tech import GRID
from .ngspice import NgspiceError

PROBE_SIDES    = (10.0, 12.0)
FREQUENCY      = 1e6
PLATE_PROBE    = 0.1      # V across the plate resistor, near its small-signal point
TIMEOUT        = 120


@dataclasses.dataclass(frozen=True)
class Passives:
    corner: str
    unit: float           # one MIM unit, F
    summing: float        # switches on sum in the transfer phase, F
    output: float         # switches on out in the transfer phase, F
    plate: float          # one plate resistor, Ohm
    sample_summing: float # switches on sum in the sample phase, F
    sample_output: float  # switches on out in the sample phase, F
    switch: float         # the closed sample switch at VCM, Ohm


# ------------------------------------------------------------------------------
# Switches of the transfer phase
# ------------------------------------------------------------------------------
# The switches of the hastesizer architecture, Section 1.3: sample and transfer
# switches are gates of two fingers a device with the held net on the middle
# diffusion, and a one-finger dummy a device on the held net. The reset switch
# is a plain gate of one finger a device. In the transfer phase the transfer
# switch and the sample dummies are on, and in the sample phase the sample
# switch and the transfer dummies; the rest are off.

@dataclasses.dataclass(frozen=True)
class Switch:
    name: str
    cell: object
    device: str
    held: str
    other: str
    on: bool
    sample: bool

    def part(self, kind):
        """The block cell's device of this switch, `kind` being nfet or pfet."""
        return self.cell.device(f"{self.device}_{kind[0]}")


SWITCHES = (
    Switch("sample",         SWITCH, "pass",  "sum",      "out",      False, True),
    Switch("sample_dummy",   SWITCH, "dummy", "sum",      "sum",      True,  False),
    Switch("transfer",       SWITCH, "pass",  "cint_top", "out",      True,  False),
    Switch("transfer_dummy", SWITCH, "dummy", "cint_top", "cint_top", False, True),
    Switch("reset",          RESET,  "pass",  "sum",      "cint_top", False, False),
)

# In the sample phase Cint's held plate floats on Cint, a short at 1 MHz beside
# the switches' femtofarads, so the sample run puts it on sum.
SAMPLE_NETS = {"sum": "sum_s", "out": "out_s", "cint_top": "sum_s"}


def switch_lines(width, phase="transfer"):
    """The block's switches as kit devices, in the transfer or the sample phase."""
    lines = []
    for switch in SWITCHES:
        on = switch.sample if phase == "sample" else switch.on
        held, other = (SAMPLE_NETS[net] if phase == "sample" else net for net in (switch.held, switch.other))
        for device in ("nfet", "pfet"):
            gate = "vdd" if (device == "nfet") == on else "0"
            body = "0" if device == "nfet" else "vdd"
            part = switch.part(device)
            fingers = part.fingers
            for finger in range(fingers):
                diffusion = finger_diffusion(fingers, finger, width)
                name = switch.name if phase == "transfer" else f"{switch.name}_{phase}"
                lines.append(f"X{name}_{device}_{finger + 1}  {held} {gate} {other} {body}  "
                             f"{MODELS[device]}  w={width:g} l={part.length:g}  "
                             f"ad={diffusion['ad']:.5g} pd={diffusion['pd']:.5g} "
                             f"as={diffusion['as']:.5g} ps={diffusion['ps']:.5g}")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_key(deck):
    """The key of a deck: its text and every model file that it includes."""
    digest = hashlib.sha256(deck.encode())
    try:
        for line in deck.splitlines():
            if match := INCLUDE.match(line):
                for path in included_files(Path(match.group(2))):
                    digest.update(file_digest(path))
    except TableError as error:
        raise SizingError(str(error)) from None
    return digest.hexdigest()[:16]


def _cached(path, names):
    try:
        values = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(values, dict) or any(not isinstance(values.get(name), float) for name in names):
        return None
    return values


def _run(deck, folder, names, cache=None):
    """The values that the deck prints, from the cache when a run of the same deck and
    model files is kept there; a cache entry that can't be read is run again."""
    stored = None if cache is None else Path(cache) / f"{deck_key(deck)}.json"
    if stored is not None and (values := _cached(stored, names)) is not None:
        return {name: values[name] for name in names}
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        values = ngspice.read_values(ngspice.run(deck, folder, "passives", TIMEOUT), names,
                                     folder / "passives.log")
    except NgspiceError as error:
        raise SizingError(str(error)) from None
    if stored is not None:
        stored.parent.mkdir(parents=True, exist_ok=True)
        partial = stored.with_name(f"{stored.stem}.{os.getpid()}.partial")
        partial.write_text(json.dumps(values))
        os.replace(partial, stored)
    return values


def _header(title, library, corner):
    rule = "* " + "-" * 78
    return [title, rule, "* passives.sp    Passive capacitances, written by hastesizer", rule, "",
            *corner_lines(library, corner), ""]


def unit_side(library, corner, unit, folder, cache=None):
    """Side in um of the square MIM unit that gives `unit` farads at a corner of nominal capacitance."""
    if corner.cap != "nom":
        raise SizingError(f"{corner.name}: the MIM unit is sized at nominal capacitance, not cap {corner.cap}")
    lines = _header(f"* MIM unit side at {corner.name}", library, corner)
    for index, side in enumerate(PROBE_SIDES):
        lines.append(f"X{index}  probe{index} 0  {MIM}  w={side:g} l={side:g}")
        lines.append(f"V{index}  probe{index} 0  0")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print @c.x{index}.c1[capacitance]" for index in range(len(PROBE_SIDES))]
    lines += [".endc", ".end", ""]
    values = _run("\n".join(lines), folder, [f"@c.x{index}.c1[capacitance]" for index in range(len(PROBE_SIDES))],
                  cache)

    # The kit's MIM is ca (w + dw) (l + dw), so the root of a square's capacitance is linear in its side.
    roots = [math.sqrt(values[f"@c.x{index}.c1[capacitance]"]) for index in range(len(PROBE_SIDES))]
    slope = (roots[1] - roots[0]) / (PROBE_SIDES[1] - PROBE_SIDES[0])
    side = PROBE_SIDES[0] + (math.sqrt(unit) - roots[0]) / slope
    return round(round(side / GRID) * GRID, 3)


def passives(library, corner, side, switch_width, common_mode, plate, folder, cache=None):
    lines = _header(f"* MIM unit and switch capacitances at {corner.name}", library, corner)
    lines += [f"Xunit  unit 0  {MIM}  w={side:g} l={side:g}", "Vunit  unit 0  0", "",
              f"Xplate  plate 0 0  {Resistor('xplate', 'plate', '0', *plate).model}  l={plate[1]:g}",
              f"Vplate  plate 0  {PLATE_PROBE:g}", "",
              "Vdd  vdd  0  {vdd}",
              f"Vsum sum  0  dc {{{common_mode:g} * vdd}} ac 1",
              f"Vout out  0  dc {{{common_mode:g} * vdd}} ac 0",
              f"Vsum_s sum_s  0  dc {{{common_mode:g} * vdd}} ac 1",
              f"Vout_s out_s  0  dc {{{common_mode:g} * vdd}} ac 0", ""]
    lines += switch_lines(switch_width) + [""] + switch_lines(switch_width, "sample")
    frequency = f"{FREQUENCY:g}"
    lines += ["", ".control", "set num_threads=1", "op", "print @c.xunit.c1[capacitance]",
              f"let plate = {PLATE_PROBE:g} / -i(Vplate)", "print plate",
              f"ac lin 1 {frequency} {frequency}",
              f"let summing = abs(imag(i(Vsum))) / (2 * pi * {frequency})", "print summing",
              f"let sample_summing = abs(imag(i(Vsum_s))) / (2 * pi * {frequency})", "print sample_summing",
              "let switch = 1 / abs(real(i(Vsum_s)))", "print switch",
              "alter @vsum[acmag] = 0", "alter @vout[acmag] = 1",
              "alter @vsum_s[acmag] = 0", "alter @vout_s[acmag] = 1",
              f"ac lin 1 {frequency} {frequency}",
              f"let output = abs(imag(i(Vout))) / (2 * pi * {frequency})", "print output",
              f"let sample_output = abs(imag(i(Vout_s))) / (2 * pi * {frequency})", "print sample_output",
              ".endc", ".end", ""]
    values = _run("\n".join(lines), folder, ["@c.xunit.c1[capacitance]", "summing", "output", "plate",
                                              "sample_summing", "sample_output", "switch"], cache)
    return Passives(corner.name, values["@c.xunit.c1[capacitance]"], values["summing"], values["output"],
                    values["plate"], values["sample_summing"], values["sample_output"], values["switch"])


# ------------------------------------------------------------------------------
# Mismatch of the kit
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Mismatch:
    mim: float            # relative sigma of a MIM unit times the root of its area, um
    mim_grow: float       # what the kit adds to a MIM unit's drawn side, um
    vth: dict             # sigma of VTH times the root of the gate area, V um, by device type
    switch_gate: dict     # gate capacitance of one switch finger in the on state, F, by device type


def mismatch(library, corner, switch_width, common_mode, folder, cache=None):
    """The kit's mismatch coefficients of the MIM unit and of the thick-oxide VTH, as
    ngspice reads them from the models, and one switch finger's gate capacitance at VCM."""
    lines = _header(f"* Mismatch coefficients at {corner.name}", library, corner)
    parameters = {"mim": "sw_mm_cmim", "mim_grow": "sw_cap_mim_dw * 1e6",
                  **{f"vth_{kind}": f"sw_mm_vth0_{model}" for kind, model in MODELS.items()}}
    lines += [f".param {name} = {{{expression}}}" for name, expression in parameters.items()]
    lines += [f".csparam {name} = {{{name}}}" for name in parameters]
    lines += ["", "Vdd  vdd  0  {vdd}", f"Vmid mid  0  {{{common_mode:g} * vdd}}",
              f"Xn  mid vdd mid 0    {MODELS['nfet']}  w={switch_width:g} l={LENGTH:g}",
              f"Xp  mid 0   mid vdd  {MODELS['pfet']}  w={switch_width:g} l={LENGTH:g}", "",
              ".control", "set num_threads=1", "op",
              *(f"echo {name} = $&{name}" for name in parameters),
              f"let gate_n = @m.xn.m{MODELS['nfet']}[cgg]", "print gate_n",
              f"let gate_p = @m.xp.m{MODELS['pfet']}[cgg]", "print gate_p",
              ".endc", ".end", ""]
    values = _run("\n".join(lines), folder, [*parameters, "gate_n", "gate_p"], cache)
    return Mismatch(values["mim"], values["mim_grow"], {kind: values[f"vth_{kind}"] for kind in MODELS},
                    {kind: values[f"gate_{kind[0]}"] for kind in MODELS})

