# ------------------------------------------------------------------------------
# guard.py    Closed substrate and n-well guard rings
# ------------------------------------------------------------------------------
# A ring's outline holds its keep-out: two outlines may abut, and then a p+
# ring keeps PTAP_TO_NWELL from the n-well and the thick-oxide markers merge.

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .mos import Terminal
from .tech import LayoutError, box_um, nm
from .via import cut_row

RING_WIDTH = tech.LICON + 2 * tech.TAP_ENCL_LICON_END
CLEARANCE  = max(tech.NDIFF_TO_PTAP_HV,
                 tech.HVNTM_ENCL_NDIFF + tech.HVNTM_TO_PTAP,
                 tech.IMPLANT_ENCL_DIFF + tech.IMPLANT_TO_OTHER,
                 tech.LICON_POLY_TO_DIFF + tech.LICON / 2)
CORNER_GAP = 0.10    # from a side's contacts to the corner's, above licon.2 and ct.2

KINDS = {
    "p": {"implant": "psdm", "margin": tech.PTAP_TO_NWELL},
    "n": {"implant": "nsdm", "margin": tech.NWELL_ENCL_NTAP},
}


@dataclass
class Ring:
    cell: db.Cell
    kind: str
    net: str
    inner: db.DBox
    outer: db.DBox
    outline: db.DBox
    sides: list = field(default_factory=list)


def guard_ring(layout, name, kind, around, net, clearance=CLEARANCE):
    """A ring of kind "p" (substrate tap) or "n" (n-well tap) whose tap clears the box around (um) by clearance."""
    tech.check_layout(layout)
    if kind not in KINDS:
        raise LayoutError(f"a guard ring is of kind 'p' or 'n'; got {kind!r}")
    if around.empty() or around.width() <= 0 or around.height() <= 0:
        raise LayoutError(f"a guard ring needs a box to go around; got {around}")
    if clearance < CLEARANCE:
        raise LayoutError(f"a guard ring clears its group by at least {CLEARANCE} um; asked for {clearance}")
    cell = layout.create_cell(name)

    def draw(layer_name, box):
        cell.shapes(tech.layer(layout, layer_name)).insert(box)
        return box

    # rounded outwards onto the grid
    step = nm(tech.GRID)
    inner = db.Box(
        (nm(around.left - clearance)) // step * step,
        (nm(around.bottom - clearance)) // step * step,
        -(-nm(around.right + clearance) // step) * step,
        -(-nm(around.top + clearance) // step) * step,
    )
    outer = inner.enlarged(nm(RING_WIDTH))
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]

    # tap, li and met1 around
    corner = nm(CORNER_GAP)
    for index, side in enumerate(sides):
        for layer_name in ("tap", "li", "met1"):
            draw(layer_name, side)
        along = (nm(tech.TAP_ENCL_LICON_END), 0) if index < 2 else (0, corner)
        cut_row(cell, "licon", side, tech.LICON, tech.LICON_SPACE, along)
        cut_row(cell, "mcon", side, tech.MCON, tech.MCON_SPACE, along)

    # implant, well and thick-oxide marker
    implant = db.Region(outer.enlarged(nm(tech.IMPLANT_ENCL_TAP))) - db.Region(inner.enlarged(-nm(tech.IMPLANT_ENCL_TAP)))
    cell.shapes(tech.layer(layout, KINDS[kind]["implant"])).insert(implant)
    outline = outer.enlarged(nm(KINDS[kind]["margin"]))
    if kind == "n":
        draw("nwell", outline)
    draw("hvi", outline)

    return Ring(cell, kind, net, box_um(inner), box_um(outer), box_um(outline),
                [Terminal(net, "met1", box_um(side)) for side in sides])
