# ------------------------------------------------------------------------------
# ota.py    Placement and routing of chargeamp_ota
# ------------------------------------------------------------------------------

from collections import defaultdict

import klayout.db as db

from . import tech
from .guard import guard_ring
from .mos import mos, row_diffusion, row_ends
from .pair import input_pair, pair_diffusion, row_count
from .route import LANE, TRUNK_STEP, Router
from .tech import LayoutError, nm

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom of each ring. The NMOS ring lies below a routing channel
# that holds every net's met3 trunk; the pair's ring and the PMOS ring lie above it.

NMOS_ROWS = [
    ["sink_a", "sink_b", "ref", "vbp1_sink", "vbp2_sink"],
    ["ncas_a", "ncas_b", "ref_cascode", "vbp1_sink_cascode"],
    ["vbn2_diode_top", "vbn2_diode_middle", "vbn2_diode_bottom", "startup"],
]
PMOS_ROWS = [
    ["pcas_a", "pcas_b", "vbp1_diode_cascode", "vbp2_diode"],
    ["tail", "top_a", "top_b", "vbp1_diode", "vbn2_source"],
]
PAIR      = ("in_a", "in_b", "in_dummy")
PLACED    = frozenset(name for rows in (NMOS_ROWS, PMOS_ROWS) for row in rows for name in row) | frozenset(PAIR)

DEVICE_GAP = 1.0     # between device outlines in a row
ROW_GAP    = 1.0     # between rows
RING_GAP   = 0.5     # from the devices to a ring's inner clearance
WELL_GAP   = tech.WELL_RING_SPACE + RING_GAP    # n-well rings on different nets
EDGE       = 1.0     # from the rings to the cell outline
SPARE      = 4       # channel tracks beyond one a net
TAB        = 0.55    # pair spine extension for its via

# Every device's buses and gate strap run at least SPAN, so that a narrow device
# holds a lane for each of its three stubs and leaves room for the stubs of the
# other four rows above or below it, with one lane spare.
SPAN       = round(16 * LANE * tech.DBU, 3)


def _place(cell, child, x, y):
    """Place child with its outline's lower left corner at (x, y) um; returns the offset in nm."""
    box = child.box
    offset = db.Vector(nm(x - box.left), nm(y - box.bottom))
    cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(offset)))
    return offset


def _moved(terminal, offset):
    box = terminal.box
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)).moved(offset)


def _rows(layout, cell, design, rows, bottom, left):
    """Place rows of devices; returns ({net: [met1 boxes]}, outline of the devices in nm)."""
    terminals, outline, y = defaultdict(list), db.Box(), bottom
    for names in rows:
        drawn = [(name, mos(layout, f"{design.cell}_{name}", design.device(name).model,
                            design.device(name).fingers, design.device(name).length, span=SPAN)) for name in names]
        height = max(device.box.height() for _, device in drawn)
        x = left
        for name, device in drawn:
            offset = _place(cell, device, x, y)
            outline += device.box.to_itype(tech.DBU).moved(offset)
            spec = design.device(name)
            terminals[spec.source].append(_moved(device.source, offset))
            terminals[spec.drain].append(_moved(device.drain, offset))
            for gate in device.gates:
                terminals[spec.gate].append(_moved(gate, offset))
            x += device.box.width() + DEVICE_GAP
        y += height + ROW_GAP
    return terminals, outline


def _ring(layout, cell, name, kind, outline, net):
    around = outline.to_dtype(tech.DBU).enlarged(RING_GAP, RING_GAP)
    ring = guard_ring(layout, name, kind, around, net)
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    return ring


# ------------------------------------------------------------------------------
# Design check
# ------------------------------------------------------------------------------
# The floorplan fixes each device's place, ring and body, and the pair draws both
# sides and the dummies from one finger count, so a design that differs from
# them is refused here rather than left to LVS.


def check_design(design):
    names = {device.name for device in design.devices}
    if names != PLACED:
        raise LayoutError(f"{design.cell}: the layout places the OTA's devices only; "
                          f"missing {sorted(PLACED - names)}, not placed {sorted(names - PLACED)}")
    if design.finger_width != tech.FINGER_WIDTH:
        raise LayoutError(f"{design.cell}: the layout draws {tech.FINGER_WIDTH:g} um fingers; "
                          f"the design has {design.finger_width:g} um")

    # rings
    groups = [(NMOS_ROWS, "nfet", "vss"), (PMOS_ROWS, "pfet", "vdd"), ([PAIR], "pfet", design.device("in_a").body)]
    for group, kind, body in groups:
        for name in (name for row in group for name in row):
            device = design.device(name)
            if device.type != kind or device.body != body:
                raise LayoutError(f"{design.cell}: {name} sits in the {body} ring as {kind} with its body "
                                  f"on {body}; the design gives {device.type} with its body on {device.body}")

    # input pair
    side_a, side_b, dummy = (design.device(name) for name in PAIR)
    if side_a.fingers != side_b.fingers or side_a.fingers % 4:
        raise LayoutError(f"{design.cell}: the pair takes the same multiple of 4 fingers a side; "
                          f"in_a has {side_a.fingers}, in_b {side_b.fingers}")
    if not side_a.length == side_b.length == dummy.length:
        raise LayoutError(f"{design.cell}: the pair and its dummies share one length; "
                          f"got {side_a.length:g}, {side_b.length:g} and {dummy.length:g} um")
    if side_a.source != side_b.source:
        raise LayoutError(f"{design.cell}: the pair shares one source; got {side_a.source} and {side_b.source}")
    rows = row_count(side_a.fingers)
    if dummy.fingers != 2 * rows:
        raise LayoutError(f"{design.cell}: {rows} pair rows end in {2 * rows} dummy fingers; "
                          f"in_dummy has {dummy.fingers}")
    if sorted((dummy.drain, dummy.source)) != sorted((dummy.gate, side_a.source)):
        raise LayoutError(f"{design.cell}: each dummy lies between its rail (its gate, {dummy.gate}) and the "
                          f"pair's source ({side_a.source}); in_dummy joins {dummy.drain} and {dummy.source}")


# ------------------------------------------------------------------------------
# Diffusion as drawn
# ------------------------------------------------------------------------------

def end_stripes(name, fingers):
    """End stripes of a device on its drain and on its source as draw_ota() draws it; the
    pair's sides lie between shared stripes, the dummies taking the rows' ends."""
    return (0, 0) if name in PAIR[:2] else row_ends(fingers)


def diffusions(design):
    """ad, as, pd and ps of every finger of every device, by device, as draw_ota() draws them."""
    check_design(design)
    width = design.finger_width
    side, rail = pair_diffusion(width)
    dummy = design.device("in_dummy")
    if dummy.drain != dummy.gate:
        rail = {"ad": rail["as"], "pd": rail["ps"], "as": rail["ad"], "ps": rail["pd"]}
    drawn = {name: row_diffusion(design.device(name).fingers, width) for name in PLACED - set(PAIR)}
    drawn.update({name: [side] * design.device(name).fingers for name in PAIR[:2]})
    drawn["in_dummy"] = [rail] * dummy.fingers
    return drawn


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------


def draw_ota(design, layout=None):
    check_design(design)
    layout = layout or tech.new_layout()
    cell = layout.create_cell(design.cell)
    terminals = defaultdict(list)

    # NMOS group and its substrate ring
    found, nmos = _rows(layout, cell, design, NMOS_ROWS, 0.0, 0.0)
    for net, boxes in found.items():
        terminals[net] += boxes
    nring = _ring(layout, cell, f"{design.cell}_nring", "p", nmos, "vss")
    terminals["vss"].append(_moved(nring.sides[1], db.Vector()))

    # routing channel
    nets = {net for device in design.devices for net in device.nets}
    channel = db.DBox(nring.outline.left, nring.outline.top, nring.outline.right,
                      nring.outline.top + (len(nets) + SPARE) * tech.DBU * TRUNK_STEP)
    bottom = channel.top + 2 * RING_GAP + 1.0

    # PMOS group and its n-well ring
    pair_spec = design.device("in_a")
    pair = input_pair(layout, f"{design.cell}_pair", pair_spec.fingers, pair_spec.length, design.device("in_dummy").gate)
    pair_width = pair.box.width() + 4 * RING_GAP + 2 * WELL_GAP
    found, pmos = _rows(layout, cell, design, PMOS_ROWS, bottom, pair_width)
    for net, boxes in found.items():
        terminals[net] += boxes
    pring = _ring(layout, cell, f"{design.cell}_pring", "n", pmos, "vdd")
    terminals["vdd"].append(_moved(pring.sides[0], db.Vector()))
    well = db.Box(nm(pring.outline.left), nm(pring.outline.bottom), nm(pring.outline.right), nm(pring.outline.top))
    cell.shapes(tech.layer(layout, "nwell")).insert(well)
    cell.shapes(tech.layer(layout, "hvi")).insert(well)

    # input pair in its own ring
    offset = _place(cell, pair, nring.outline.left + 2 * RING_GAP, bottom)
    roles = {"drain_a": design.device("in_a").drain, "drain_b": design.device("in_b").drain,
             "source": design.device("in_a").source, "gate_a": design.device("in_a").gate,
             "gate_b": design.device("in_b").gate, "rail": design.device("in_dummy").gate}
    for role, terminal in pair.terminals.items():
        # The spine is extended below the pair's lowest met2 track, so that its via clears the tracks.
        spine = _moved(terminal, offset)
        tab = db.Box(spine.left, spine.bottom - nm(TAB), spine.right, spine.bottom + nm(tech.GRID))
        cell.shapes(tech.layer(layout, "met1")).insert(tab)
        terminals[roles[role]].append(tab)
    pair_box = pair.box.to_itype(tech.DBU).moved(offset)
    aring = _ring(layout, cell, f"{design.cell}_aring", "n", pair_box, design.device("in_a").body)
    terminals[design.device("in_a").body].append(_moved(aring.sides[0], db.Vector()))

    # routing
    blocked = []
    for role, tracks in pair.tracks.items():
        blocked += [(roles[role], _moved(track, offset)) for track in tracks]
    left = min(nring.outline.left, aring.outline.left)
    right = max(nring.outline.right, pring.outline.right)
    router = Router(cell, db.Box(nm(left), nm(channel.bottom), nm(right), nm(channel.top)), met2=blocked)
    trunks = router.route(terminals)
    for port in design.ports:
        tech.label(cell, "met3", port, trunks[port].box.to_dtype(tech.DBU))

    # outline at the origin
    box = cell.bbox().enlarged(nm(EDGE), nm(EDGE))
    cell.transform(db.Trans(-box.left, -box.bottom))
    cell.shapes(tech.layer(layout, "outline")).insert(db.Box(0, 0, box.width(), box.height()))
    return layout, cell

