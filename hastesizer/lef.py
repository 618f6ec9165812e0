# ------------------------------------------------------------------------------
# lef.py    LEF abstract of a drawn block
# ------------------------------------------------------------------------------

import klayout.db as db

from .layout import tech

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# LEF names of the metals that the generator draws
LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
METALS    = {LEF_NAMES[metal]: tech.LAYERS[metal] for metal in tech.METALS}
LABELS    = {tech.LABELS[metal][0]: LEF_NAMES[metal] for metal in tech.METALS}
BOUNDARY  = tech.LAYERS["outline"]
SUPPLIES  = {"vdd": "POWER", "vss": "GROUND"}


class LefError(ValueError):
    pass


def _region(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def _boxes(region):
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            yield piece.bbox()


def _rects(region, dbu):
    return [f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"
            for box in sorted(_boxes(region), key=lambda box: (box.bottom, box.left, box.top, box.right))]


def pins_of(cell, ports):
    """{port: (metal, region)}: the metal polygon under each port's label in the top cell."""
    layout, found = cell.layout(), {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in LABELS or info.datatype == 20:
            continue
        metal = LABELS[info.layer]
        drawn = _region(cell, METALS[metal])
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text.string not in ports:
                continue
            point = shape.text.trans.disp
            hit = drawn.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if hit.is_empty():
                raise LefError(f"the label {shape.text.string} at {point} lies on no {metal}")
            found.setdefault(shape.text.string, (metal, hit))
    if missing := [port for port in ports if port not in found]:
        raise LefError(f"no label on metal for {', '.join(missing)}")
    return found


def lef_text(cell, ports, directions):
    layout = cell.layout()
    dbu = layout.dbu
    boundary = _region(cell, BOUNDARY)
    box = boundary.bbox() if not boundary.is_empty() else cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"the outline of {cell.name} starts at {box.left * dbu}, {box.bottom * dbu}, not at the origin")
    pins = pins_of(cell, ports)

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
    ]

    # pins
    for port in ports:
        metal, region = pins[port]
        lines += [f"  PIN {port}", f"    DIRECTION {directions.get(port, 'INOUT')} ;"]
        lines += [f"    USE {SUPPLIES[port]} ;"] if port in SUPPLIES else ["    USE SIGNAL ;"]
        lines += ["    PORT", f"      LAYER {metal} ;", *_rects(region, dbu), "    END", f"  END {port}"]

    # obstructions
    lines.append("  OBS")
    for metal, layer in METALS.items():
        region = _region(cell, layer)
        for pin_metal, pin_region in pins.values():
            if pin_metal == metal:
                region -= pin_region
        if not region.is_empty():
            lines += [f"      LAYER {metal} ;", *_rects(region, dbu)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

