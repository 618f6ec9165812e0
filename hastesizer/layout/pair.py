# ------------------------------------------------------------------------------
# pair.py    Common-centroid PMOS input pair with dummies
# ------------------------------------------------------------------------------
# Met2 tracks over each row carry the drains, the source, the gates and the
# rail; met1 spines beside the rows join the rows' tracks and are the terminals.

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .mos import Terminal, finger_diffusion, mos
from .tech import LayoutError, box_nm, box_um, nm

DEVICE       = "sky130_fd_pr__pfet_g5v0d10v5"
ROLES        = ("drain_a", "drain_b", "source", "gate_a", "gate_b", "rail")
LEFT_SPINES  = ("source", "drain_a", "gate_a")
RIGHT_SPINES = ("rail", "drain_b", "gate_b")

TRACK_WIDTH     = nm(0.30)
TRACK_PITCH     = nm(0.50)
DIFFUSION_PITCH = nm(0.60)
SPINE_WIDTH     = nm(0.30)
SPINE_PITCH     = nm(0.50)
SPINE_GAP       = nm(0.20)
ROW_GAP         = nm(0.40)
VIA             = nm(tech.VIA)
VIA_REACH       = VIA // 2 + nm(max(tech.M1_ENCL_VIA_END, tech.M2_ENCL_VIA_END))


@dataclass
class Pair:
    cell: db.Cell
    fingers: int
    length: float
    rail: str
    rows: list
    core: db.DBox
    box: db.DBox
    terminals: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def patterns(units, rows):
    """Unit order of each row: ABBA... in one row, or in two rows the second with A and B swapped."""
    if rows == 1:
        return [("ABBA" * units)[:2 * units]]
    first = ("ABBA" * units)[:units]
    return [first, first.translate(str.maketrans("AB", "BA"))]


def row_nets(order):
    stripes, gates = ["rail", "source"], ["rail"]
    for unit in order:
        stripes += [f"drain_{unit.lower()}", "source"]
        gates += [f"gate_{unit.lower()}"] * 2
    return stripes + ["rail"], gates + ["rail"]


def row_count(fingers):
    """Rows of a pair by default: one at 4 fingers a side, two above."""
    return 1 if fingers == 4 else 2


def pair_diffusion(width):
    """Diffusion of a side's finger and of a dummy finger, its rail stripe being `ad` and `pd`.

    A side's fingers lie between shared stripes, and each dummy owns a row's end stripe
    whole and half of the pair's first source stripe."""
    first = finger_diffusion(2, 0, width)
    dummy = {"ad": first["as"], "pd": first["ps"], "as": first["ad"], "ps": first["pd"]}
    return finger_diffusion(3, 1, width), dummy


def input_pair(layout, name, fingers, length, rail, rows=None):
    """A pair of fingers per side (a multiple of 4), in rows of 1 or 2 (default: 2 above 4 fingers a side)."""
    tech.check_layout(layout)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4 or fingers % 4:
        raise LayoutError(f"a common-centroid pair needs a multiple of 4 fingers a side; got {fingers!r}")
    if rows not in (None, 1, 2):
        raise LayoutError(f"the pair lies in 1 or 2 rows; got {rows!r}")
    if not rail:
        raise LayoutError("the dummies need a rail net")
    units = fingers // 2
    rows = rows or row_count(fingers)
    cell = layout.create_cell(name)

    def draw(layer_name, box):
        cell.shapes(tech.layer(layout, layer_name)).insert(box)
        return box

    def via(x, y):
        draw("via", db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    # rows
    devices, offsets, tracks, offset = [], [], {role: [] for role in ROLES}, 0
    for index, order in enumerate(patterns(units, rows)):
        stripe_nets, gate_nets = row_nets(order)
        device = mos(layout, f"{name}_row{index}", DEVICE, len(gate_nets), length,
                     stripe_nets=stripe_nets, gate_nets=gate_nets)
        cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(0, offset)))
        devices.append(device)
        offsets.append(offset)
        shift = db.Vector(0, offset)
        stripes = [(terminal.net, box_nm(terminal.box).moved(shift)) for terminal in device.stripes]
        segments = [(terminal.net, box_nm(terminal.box).moved(shift)) for terminal in device.gates]

        # track heights
        middle = offset + nm(device.width) // 2
        strap = segments[0][1].center().y
        heights = {
            "drain_a": middle - DIFFUSION_PITCH,
            "source":  middle,
            "drain_b": middle + DIFFUSION_PITCH,
            "gate_a":  strap,
            "gate_b":  strap + TRACK_PITCH,
            "rail":    strap + 2 * TRACK_PITCH,
        }

        # gate metal up to its track
        for net, segment in segments:
            top = max(segment.top, heights[net] + VIA_REACH)
            draw("met1", db.Box(segment.left, segment.bottom, segment.right, top))

        # dummy gates to the outer stripes
        for (_, stripe), (_, segment) in ((stripes[0], segments[0]), (stripes[-1], segments[-1])):
            top = heights["rail"] + VIA_REACH
            draw("met1", db.Box(stripe.left, stripe.bottom, stripe.right, top))
            draw("met1", db.Box(min(stripe.left, segment.left), segment.bottom, max(stripe.right, segment.right), top))

        # vias onto the tracks
        for net, stripe in stripes:
            if net != "rail":
                via(stripe.center().x, heights[net])
        for net, segment in segments:
            via(segment.center().x, heights[net])
        for role in ROLES:
            tracks[role].append(heights[role])
        offset = max(heights["rail"] + VIA_REACH, nm(device.core.top) + offset) + ROW_GAP + nm(tech.POLY_EXT_DIFF)

    # spines
    row_left, row_right = 0, nm(devices[0].diffusion.right)
    low = min(min(heights) for heights in tracks.values()) - VIA_REACH
    high = max(max(heights) for heights in tracks.values()) + VIA_REACH
    spines = {}
    for side, roles in ((-1, LEFT_SPINES), (1, RIGHT_SPINES)):
        edge = row_left - SPINE_GAP if side < 0 else row_right + SPINE_GAP
        for rank, role in enumerate(roles):
            near = edge + side * rank * SPINE_PITCH
            far = near + side * SPINE_WIDTH
            spines[role] = draw("met1", db.Box(min(near, far), low, max(near, far), high))

    # tracks out to the spines
    track_boxes = {role: [] for role in ROLES}
    for role, heights in tracks.items():
        spine = spines[role]
        for height in heights:
            left = min(spine.center().x - VIA_REACH, row_left)
            right = max(spine.center().x + VIA_REACH, row_right)
            track_boxes[role].append(draw("met2", db.Box(left, height - TRACK_WIDTH // 2, right, height + TRACK_WIDTH // 2)))
            via(spine.center().x, height)

    # well and thick-oxide marker
    core = db.Box()
    for device, row_offset in zip(devices, offsets):
        core += box_nm(device.core).moved(db.Vector(0, row_offset))
    for boxes in [spines.values(), *track_boxes.values()]:
        for box in boxes:
            core += box
    well = core.enlarged(nm(tech.NWELL_ENCL_PDIFF))
    draw("nwell", well)
    draw("hvi", well)

    def net(role):
        return rail if role == "rail" else role

    return Pair(
        cell=cell, fingers=fingers, length=length, rail=rail, rows=patterns(units, rows),
        core=box_um(core), box=cell.dbbox(),
        terminals={role: Terminal(net(role), "met1", box_um(spines[role])) for role in ROLES},
        tracks={role: [Terminal(net(role), "met2", box_um(box)) for box in boxes] for role, boxes in track_boxes.items()},
        devices=devices,
    )
