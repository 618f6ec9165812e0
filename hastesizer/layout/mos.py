# ------------------------------------------------------------------------------
# mos.py    Thick-oxide MOS with shared diffusion
# ------------------------------------------------------------------------------
# The diffusion's lower left corner is the origin. Fingers run upwards; the
# source bus lies below the diffusion, the drain bus above it and the gate
# strap above the drain bus.

from dataclasses import dataclass, field
from itertools import groupby

import klayout.db as db

from . import tech
from .tech import LayoutError, box_um, nm
from .via import cut_row

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

STRIPE         = nm(tech.LICON + 2 * tech.LICON_TO_GATE)
END            = nm(max(tech.LICON_TO_GATE + tech.LICON + tech.DIFF_ENCL_LICON_END, tech.DIFF_EXT_GATE))
CONTACT_OFFSET = nm(tech.LICON_TO_GATE + tech.LICON / 2)
STRIPE_METAL   = nm(tech.VIA + 2 * tech.M1_ENCL_VIA)
BUS_WIDTH      = nm(0.40)
STRAP_POLY     = nm(tech.LICON + 2 * tech.POLY_ENCL_LICON_END)
STRAP_METAL    = nm(tech.MCON + 2 * tech.M1_ENCL_MCON_END)
LICON          = nm(tech.LICON)


@dataclass
class Terminal:
    net: str
    layer: str
    box: db.DBox


@dataclass
class Mos:
    cell: db.Cell
    device: str
    nf: int
    length: float
    width: float
    diffusion: db.DBox
    core: db.DBox
    box: db.DBox
    stripes: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    source: Terminal = None
    drain: Terminal = None

    @property
    def gate(self):
        return self.gates[0] if len(self.gates) == 1 else None

    @property
    def pitch(self):
        return round(self.length + STRIPE * tech.DBU, 3)


# ------------------------------------------------------------------------------
# Diffusion of a finger
# ------------------------------------------------------------------------------

def _share(width, stripe, inner):
    """Area (um2) and perimeter (um) of one finger's part of a diffusion stripe.

    The kit's models take the perimeter with its gate edges (permod = 1), so a stripe's
    whole outline counts, and a stripe between two gates is split in half between them."""
    if inner:
        return width * stripe / 2, width + stripe
    return width * stripe, 2 * (width + stripe)


def finger_diffusion(fingers, finger, width):
    """Drain and source area and perimeter of finger `finger` (from 0) of a row drawn by mos().

    Stripes alternate source, drain, source from the left, so an inner stripe is shared
    by two fingers and an end stripe belongs to one finger whole."""
    stripe, end = STRIPE * tech.DBU, END * tech.DBU
    left, right = finger, finger + 1
    sides = {}
    for index in (left, right):
        inner = 0 < index < fingers
        sides["source" if index % 2 == 0 else "drain"] = _share(width, stripe if inner else end, inner)
    (ad, pd), (source_area, ps) = sides["drain"], sides["source"]
    return {"ad": ad, "pd": pd, "as": source_area, "ps": ps}


def row_ends(fingers):
    """End stripes of a row of mos() on its drain and on its source.

    A row begins with a source stripe and ends with a drain stripe when its count of
    fingers is odd, with a source stripe when it is even."""
    odd = fingers % 2
    return odd, 2 - odd


def row_diffusion(fingers, width):
    """finger_diffusion() of every finger of a row."""
    return [finger_diffusion(fingers, finger, width) for finger in range(fingers)]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def check(device, nf, length, width, stripe_nets, gate_nets, span):
    if not isinstance(device, str) or device not in tech.DEVICES:
        raise LayoutError(f"unknown device {device!r}; the generator draws {', '.join(tech.DEVICES)}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise LayoutError(f"nf must be a whole number of fingers, at least 1; got {nf!r}")
    if not isinstance(length, (int, float)) or isinstance(length, bool):
        raise LayoutError(f"L must be a number of um; got {length!r}")
    if not isinstance(width, (int, float)) or isinstance(width, bool):
        raise LayoutError(f"W must be a number of um; got {width!r}")
    if not tech.LENGTH_MIN <= length <= tech.LENGTH_MAX or not tech.on_grid(length):
        raise LayoutError(f"L = {length} um is outside {tech.LENGTH_MIN} to {tech.LENGTH_MAX} um or off the {tech.GRID} um grid")
    if width < tech.WIDTH_MIN or not tech.on_grid(width):
        raise LayoutError(f"W = {width} um is below {tech.WIDTH_MIN} um or off the {tech.GRID} um grid")
    if stripe_nets is not None and len(stripe_nets) != nf + 1:
        raise LayoutError(f"{nf} fingers have {nf + 1} diffusion stripes; got {len(stripe_nets)} stripe nets")
    if gate_nets is not None and stripe_nets is None:
        raise LayoutError("gate nets apply to split terminals only; give the stripe nets too")
    if gate_nets is not None and len(gate_nets) != nf:
        raise LayoutError(f"{nf} fingers have {nf} gates; got {len(gate_nets)} gate nets")
    if not isinstance(span, (int, float)) or isinstance(span, bool) or span < 0 or not tech.on_grid(span):
        raise LayoutError(f"the span is a length of at least 0 um on the {tech.GRID} um grid; got {span!r}")
    if span and stripe_nets is not None:
        raise LayoutError("split terminals have no buses to span; leave the span out")


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------


def mos(layout, name, device, nf, length, width=tech.FINGER_WIDTH, stripe_nets=None, gate_nets=None, span=0.0):
    """Draw nf fingers into a new cell. With stripe_nets (one per diffusion stripe, left to right)
    the stripes are left apart and gate_nets (one per finger) groups the gate straps. Otherwise the
    buses and the gate strap's metal run at least span um, centred on the diffusion."""
    check(device, nf, length, width, stripe_nets, gate_nets, span)
    tech.check_layout(layout)
    cell = layout.create_cell(name)
    kind = tech.DEVICES[device]
    split = stripe_nets is not None
    if not split:
        stripe_nets = ["source" if index % 2 == 0 else "drain" for index in range(nf + 1)]
    gate_nets = gate_nets or ["gate"] * nf

    def draw(layer_name, box):
        cell.shapes(tech.layer(layout, layer_name)).insert(box)
        return box

    gate_length, height = nm(length), nm(width)
    pitch = gate_length + STRIPE
    diffusion = draw("diff", db.Box(0, 0, 2 * END + nf * gate_length + (nf - 1) * STRIPE, height))
    gate_lefts = [END + index * pitch for index in range(nf)]
    centres = [END - CONTACT_OFFSET + index * pitch for index in range(nf + 1)]

    # stripe contacts
    stripe_metal = []
    for centre in centres:
        column = db.Box(centre - LICON // 2, 0, centre + LICON // 2, height)
        licons = cut_row(cell, "licon", column, tech.LICON, tech.LICON_SPACE, (0, nm(tech.DIFF_ENCL_LICON_END)))
        li = draw("li", db.Box(column.left, licons[0].bottom - nm(tech.LI_ENCL_LICON_END),
                               column.right, licons[-1].top + nm(tech.LI_ENCL_LICON_END)))
        mcons = cut_row(cell, "mcon", li, tech.MCON, tech.MCON_SPACE)
        stripe_metal.append(db.Box(centre - STRIPE_METAL // 2, mcons[0].bottom - nm(tech.M1_ENCL_MCON_END),
                                   centre + STRIPE_METAL // 2, mcons[-1].top + nm(tech.M1_ENCL_MCON_END)))
    stripe_low, stripe_high = stripe_metal[0].bottom, stripe_metal[0].top
    metal_left, metal_right = stripe_metal[0].left, stripe_metal[-1].right
    grid = nm(tech.GRID)
    span_left = (diffusion.center().x - nm(span) // 2) // grid * grid
    metal_left, metal_right = min(metal_left, span_left), max(metal_right, span_left + nm(span))

    # source and drain buses
    source = drain = None
    strap_floor = stripe_high + nm(tech.M1_SPACE)
    if not split:
        source_top = stripe_low - nm(tech.M1_SPACE)
        source = draw("met1", db.Box(metal_left, source_top - BUS_WIDTH, metal_right, source_top))
        drain = draw("met1", db.Box(metal_left, strap_floor, metal_right, strap_floor + BUS_WIDTH))
        strap_floor = drain.top + nm(tech.M1_SPACE)
        for index, box in enumerate(stripe_metal):
            if stripe_nets[index] == "source":
                stripe_metal[index] = db.Box(box.left, source.bottom, box.right, box.top)
            else:
                stripe_metal[index] = db.Box(box.left, box.bottom, box.right, drain.top)
    for box in stripe_metal:
        draw("met1", box)

    # gate strap
    # The strap clears the diffusion by the poly-contact and NPC rules even where no drain bus lies between them.
    middle = max(strap_floor + STRAP_METAL // 2,
                 height + nm(tech.LICON_POLY_TO_DIFF) + LICON // 2,
                 height + nm(tech.NPC_TO_GATE + tech.NPC_ENCL_LICON) + LICON // 2)
    strap_top = middle + STRAP_POLY // 2
    for left in gate_lefts:
        draw("poly", db.Box(left, -nm(tech.POLY_EXT_DIFF), left + gate_length, strap_top))
    gates, licon_row = [], []
    index = 0
    for net, group in groupby(gate_nets):
        count = len(list(group))
        left, right = gate_lefts[index], gate_lefts[index + count - 1] + gate_length
        index += count
        draw("poly", db.Box(left, middle - STRAP_POLY // 2, right, strap_top))
        contact_row = db.Box(left, middle - LICON // 2, right, middle + LICON // 2)
        licon_row += cut_row(cell, "licon", contact_row, tech.LICON, tech.LICON_SPACE, (nm(tech.POLY_ENCL_LICON_END), 0))
        li = draw("li", contact_row)
        cut_row(cell, "mcon", li, tech.MCON, tech.MCON_SPACE, (nm(tech.M1_ENCL_MCON_END), 0))
        if not split:
            left, right = min(left, metal_left), max(right, metal_right)
        metal = draw("met1", db.Box(left, middle - STRAP_METAL // 2, right, middle + STRAP_METAL // 2))
        gates.append(Terminal(net, "met1", box_um(metal)))
    npc_margin = nm(tech.NPC_ENCL_LICON)
    draw("npc", db.Box(licon_row[0].left - npc_margin, middle - LICON // 2 - npc_margin,
                       licon_row[-1].right + npc_margin, middle + LICON // 2 + npc_margin))

    # implants, well and thick-oxide markers
    core = cell.bbox()
    markers = [draw("nsdm" if kind == "n" else "psdm", diffusion.enlarged(nm(tech.IMPLANT_ENCL_DIFF)))]
    if kind == "n":
        markers.append(draw("hvntm", diffusion.enlarged(nm(tech.HVNTM_ENCL_NDIFF))))
    else:
        markers.append(draw("nwell", diffusion.enlarged(nm(tech.NWELL_ENCL_PDIFF))))
    hvi = core.enlarged(nm(tech.HVI_ENCL_DIFF))
    for marker in markers:
        hvi += marker
    draw("hvi", hvi)

    return Mos(
        cell=cell, device=device, nf=nf, length=length, width=width,
        diffusion=box_um(diffusion), core=box_um(core), box=cell.dbbox(),
        stripes=[Terminal(net, "met1", box_um(box)) for net, box in zip(stripe_nets, stripe_metal)],
        gates=gates,
        source=Terminal("source", "met1", box_um(source)) if source else None,
        drain=Terminal("drain", "met1", box_um(drain)) if drain else None,
    )
