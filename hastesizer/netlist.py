# ------------------------------------------------------------------------------
# netlist.py    SPICE netlist of a sized cell
# ------------------------------------------------------------------------------


def instance_names(device):
    """One instance a finger, so that each has the 2 um width that the kit bins and the layout draws."""
    return [f"XM{device.name}_{finger}" for finger in range(1, device.fingers + 1)]


def subcircuit(design):
    lines = [f".subckt {design.cell} {' '.join(design.ports)}"]
    for device in design.devices:
        nets = " ".join(device.nets)
        for name in instance_names(device):
            lines.append(f"{name:24s} {nets:36s} {device.model} w={design.finger_width:g} l={device.length:g}")
    lines.append(f".ends {design.cell}")
    return lines


def netlist_text(design):
    rule = "* " + "-" * 78
    name = f"{design.cell}.spice"
    return "\n".join([rule, f"* {name}    Schematic of {design.cell}, written by hastesizer", rule, "",
                      *subcircuit(design), ""])
