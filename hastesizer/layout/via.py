# ------------------------------------------------------------------------------
# via.py    Contact arrays and via stacks from li to met4
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .tech import LayoutError, box_nm, box_um, nm

GRID_NM = nm(tech.GRID)

# ------------------------------------------------------------------------------
# Cut levels
# ------------------------------------------------------------------------------
# CUTS[i] joins METALS[i] to METALS[i + 1]. Each cut is enclosed on every side
# by the larger of its two metals' end enclosures, so one array suits any box.


@dataclass(frozen=True)
class Cut:
    name: str
    size: float
    space: float
    enclosure: float


CUTS = [
    Cut("mcon", tech.MCON, tech.MCON_SPACE, max(tech.LI_ENCL_MCON, tech.M1_ENCL_MCON_END)),
    Cut("via",  tech.VIA,  tech.VIA_SPACE,  max(tech.M1_ENCL_VIA_END, tech.M2_ENCL_VIA_END)),
    Cut("via2", tech.VIA2, tech.VIA2_SPACE, max(tech.M2_ENCL_VIA2_END, tech.M3_ENCL_VIA2)),
    Cut("via3", tech.VIA3, tech.VIA3_SPACE, max(tech.M3_ENCL_VIA3_END, tech.M4_ENCL_VIA3)),
]

METAL_MINIMUM = {
    "li":   (tech.LI_WIDTH, tech.LI_AREA),
    "met1": (tech.M1_WIDTH, tech.M1_AREA),
    "met2": (tech.M2_WIDTH, tech.M2_AREA),
    "met3": (tech.M3_WIDTH, tech.M3_AREA),
    "met4": (tech.M4_WIDTH, tech.M4_AREA),
}

# ------------------------------------------------------------------------------
# Cut arrays
# ------------------------------------------------------------------------------


def positions(low, high, size, space):
    """Lower edges (nm) of as many cuts as fit in [low, high], centred on the grid."""
    span = high - low
    count = (span + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + (span - used) // (2 * GRID_NM) * GRID_NM
    return [start + index * (size + space) for index in range(count)]


def cut_array(cell, name, box, size, space, margin=(0, 0)):
    """Fill box (nm) with square cuts on layer name, keeping margin (x, y) inside; returns the cuts."""
    size, space = nm(size), nm(space)
    xs = positions(box.left + margin[0], box.right - margin[0], size, space)
    ys = positions(box.bottom + margin[1], box.top - margin[1], size, space)
    shapes = cell.shapes(tech.layer(cell.layout(), name))
    cuts = [db.Box(x, y, x + size, y + size) for x in xs for y in ys]
    for cut in cuts:
        shapes.insert(cut)
    return cuts


def cut_row(cell, name, box, size, space, margin=(0, 0)):
    """Like cut_array, but fails when no cut fits, since a contact missing there would open a net."""
    cuts = cut_array(cell, name, box, size, space, margin)
    if not cuts:
        raise LayoutError(f"no {name} fits in {box} with margin {margin}")
    return cuts


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------


@dataclass
class Stack:
    cell: db.Cell
    bottom: str
    top: str
    metals: dict = field(default_factory=dict)

    @property
    def box(self):
        return self.metals[self.top]


def levels_between(bottom, top):
    if bottom not in tech.METALS or top not in tech.METALS:
        raise LayoutError(f"a via stack runs between two of {', '.join(tech.METALS)}; asked for {bottom} to {top}")
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    if low >= high:
        raise LayoutError(f"a via stack needs its bottom ({bottom}) below its top ({top})")
    return CUTS[low:high]


def minimum(bottom, top):
    """(narrowest side, smallest area) of a box that a stack from bottom to top fills, in um and um2."""
    side = max(cut.size + 2 * cut.enclosure for cut in levels_between(bottom, top))
    area = 0.0
    for metal in tech.METALS[tech.METALS.index(bottom):tech.METALS.index(top) + 1]:
        width, least = METAL_MINIMUM[metal]
        side, area = max(side, width), max(area, least)
    return side, area


def via_stack(layout, name, box, bottom="li", top="met4"):
    """Every metal from bottom to top over box (um), joined by arrays of cuts."""
    tech.check_layout(layout)
    side, area = minimum(bottom, top)
    if not all(tech.on_grid(value) for value in (box.left, box.bottom, box.right, box.top)):
        raise LayoutError(f"a via stack needs a box on the {tech.GRID} um grid; got {box}")
    if min(box.width(), box.height()) < side - 1e-9 or box.width() * box.height() <= area:
        raise LayoutError(f"a via stack from {bottom} to {top} needs a box at least {side} um wide "
                         f"and over {area} um2; got {box}")
    metal_box = box_nm(box)

    cell = layout.create_cell(name)
    stack = Stack(cell, bottom, top)
    for metal in tech.METALS[tech.METALS.index(bottom):tech.METALS.index(top) + 1]:
        cell.shapes(tech.layer(layout, metal)).insert(metal_box)
        stack.metals[metal] = box_um(metal_box)

    # cuts
    for cut in levels_between(bottom, top):
        margin = nm(cut.enclosure)
        cut_row(cell, cut.name, metal_box, cut.size, cut.space, (margin, margin))
    return stack
