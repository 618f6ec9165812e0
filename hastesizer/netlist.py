# ------------------------------------------------------------------------------
# netlist.py    SPICE netlist of a sized cell
# ------------------------------------------------------------------------------

import dataclasses

from .block import MIM, RESET, SWITCH, Resistor
from .layout.mos import row_diffusion
from .layout.ota import PLACED, diffusions


def instance_names(device):
    """One instance a finger, so that each has the width that the kit bins and the layout draws."""
    return [f"XM{device.name}_{finger}" for finger in range(1, device.fingers + 1)]


def drawn_diffusion(design):
    """ad, as, pd and ps of every finger: as the OTA's layout draws them, or a row a device."""
    if {device.name for device in design.devices} == PLACED:
        return diffusions(design)
    return {device.name: row_diffusion(device.fingers, design.finger_width) for device in design.devices}


def subcircuit(design):
    """A cell's subcircuit, each finger with the junctions that its layout draws."""
    drawn = drawn_diffusion(design)
    lines = [f".subckt {design.cell} {' '.join(design.ports)}"]
    for device in design.devices:
        nets = " ".join(device.nets)
        for name, diffusion in zip(instance_names(device), drawn[device.name]):
            line = f"{name:24s} {nets:36s} {device.model} w={design.finger_width:g} l={device.length:g}"
            line += "".join(f" {key}={value:.5g}" for key, value in diffusion.items())
            lines.append(line)
    lines.append(f".ends {design.cell}")
    return lines


def _banner(cell):
    rule = "* " + "-" * 78
    return [rule, f"* {cell}.spice    Schematic of {cell}, written by hastesizer", rule, ""]


def netlist_text(design):
    return "\n".join([*_banner(design.cell), *subcircuit(design), ""])


def block_text(block):
    """The block and every cell below it, one subcircuit a cell."""
    lines = _banner(block.cell)
    for cell in block.cells:
        lines += subcircuit(cell) + [""]
    lines.append(f".subckt {block.cell} {' '.join(block.ports)}")
    for instance in block.instances:
        lines.append(f"{instance.name:24s} {' '.join(instance.nets):60s} {instance.cell}")
    for capacitor in block.capacitors:
        lines.append(f"{capacitor.name:24s} {capacitor.top} {capacitor.bottom:26s} "
                     f"{MIM} w={capacitor.side:g} l={capacitor.side:g}")
    for resistor in block.resistors:
        lines.append(f"{resistor.name:24s} {resistor.first} {resistor.second} vss  {resistor.model} "
                     f"l={resistor.length:g}")
    lines.append(f".ends {block.cell}")
    return "\n".join(lines + [""])



# ------------------------------------------------------------------------------
# Bench include
# ------------------------------------------------------------------------------

def bench_text(sizing):
    """Load, bias and clock of the sized specification, for every bench that attaches the sensor."""
    spec = sizing.spec
    capacitors, clock = spec.capacitors, spec.clock
    typical = sizing.predictions[spec.limits.corners[0].name]
    rule = "* " + "-" * 78
    values = (
        ("c0",               capacitors.sensor_base),
        ("delta_min",        spec.sensor.delta_min),
        ("delta_max",        spec.sensor.delta_max),
        ("comparator",       capacitors.comparator),
        ("cp",               typical.summing),
        ("switch_summing",   typical.passive.summing),
        ("switch_output",    typical.passive.output),
        ("ibias",            spec.bias.reference),
        ("common_mode",      spec.bias.common_mode),
        ("period",           clock.period),
        ("phase",            clock.phase),
        ("non_overlap",      clock.non_overlap),
        ("plate_delay",      clock.plate_delay),
        ("mim_side",         sizing.unit_side),
        ("reference_units",  capacitors.reference_units),
        ("integrator_units", capacitors.integrator_units),
    )
    lines = [rule, "* chargeamp_bench.spice    Bench load and clock, written by hastesizer", rule,
             f"* Sized from {spec.path}. cp is the sizer's summing-node capacitance at "
             f"{spec.limits.corners[0].name}, and switch_summing and switch_output are the",
             "* junctions and overlaps of the block's switches on sum and out in the transfer phase.", ""]
    lines += [f".param {name:16s} = {value:.12g}" for name, value in values]

    # integrator load of the OTA benches
    mim = f"{MIM} w={sizing.unit_side:g} l={sizing.unit_side:g}"
    lines += ["", ".subckt integrator_load out"]
    lines += [f"XCint_{index}  series out  {mim}" for index in range(1, capacitors.integrator_units + 1)]
    lines += [f"XCref_{index}  series 0    {mim}" for index in range(1, capacitors.reference_units + 1)]
    lines += ["Csen     series 0    {c0}", "Cp       series 0    {cp}", "Ccmp     out    0    {comparator}",
              "* The resistor gives the series node a DC path with its pole near 1e-4 Hz.",
              "Rseries  series 0    1e15", ".ends integrator_load", ""]

    # Cint and Cref of the transfer network bench
    lines += [".subckt transfer_capacitors sum out cref_top"]
    lines += [f"XCint_{index}  sum out       {mim}" for index in range(1, capacitors.integrator_units + 1)]
    lines += [f"XCref_{index}  sum cref_top  {mim}" for index in range(1, capacitors.reference_units + 1)]
    lines += [".ends transfer_capacitors", ""]

    # plate resistor of the block
    plate = Resistor("xr", "first", "second", *sizing.plate)
    lines += [".subckt plate_resistor first second", f"XR  first second 0  {plate.model} l={plate.length:g}",
              ".ends plate_resistor", ""]

    # The block's switch cells under names of their own, so that a bench of the OTA
    # alone can build the sample phase around it.
    for cell, name in ((SWITCH, "bench_switch"), (RESET, "bench_reset")):
        lines += subcircuit(dataclasses.replace(cell, cell=name, finger_width=spec.topology.switch_finger)) + [""]
    return "\n".join(lines)
