# ------------------------------------------------------------------------------
# test_ota_layout.py    Placed and routed chargeamp_ota
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from hastesizer.design import load_design
from hastesizer.layout import tech
from hastesizer.layout.ota import draw_ota

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn():
    design = load_design(ROOT / "specs" / "ota_start.toml")
    layout, cell = draw_ota(design)
    return design, layout, cell


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


def test_ports_labelled_on_metal(drawn):
    design, layout, cell = drawn
    met3 = region(cell, "met3")
    labels = {}
    for shape in cell.shapes(layout.layer(*tech.LABELS["met3"])).each():
        point = shape.text.trans.disp
        assert met3.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
        labels[shape.text.string] = point
    assert set(labels) == set(design.ports)


def test_gate_count(drawn):
    design, _, cell = drawn
    gates = (region(cell, "poly") & region(cell, "diff")).merged()
    assert gates.count() == sum(device.fingers for device in design.devices)


def test_outline_at_origin(drawn):
    _, _, cell = drawn
    outline = region(cell, "outline")
    assert outline.count() == 1
    box = outline.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.contains(cell.bbox().p1) and box.contains(cell.bbox().p2)


def test_three_rings(drawn):
    _, _, cell = drawn
    taps = region(cell, "tap")
    assert taps.count() == 3
    assert all(db.Region(ring).holes().count() == 1 for ring in taps.each())
