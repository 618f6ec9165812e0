# ------------------------------------------------------------------------------
# test_ota_layout.py    Placed and routed chargeamp_ota
# ------------------------------------------------------------------------------
# The cases are drawn only. The kit's DRC and LVS of a drawn cell run in signoff.

from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from hastesizer.design import DesignError, load_design
from hastesizer.layout import tech
from hastesizer.layout.ota import draw_ota
from hastesizer.layout.tech import LayoutError

CASES = Path(__file__).resolve().parent / "cases" / "layout"
DRAWN = ["sized", "doubled", "single", "mixed"]


@pytest.fixture(scope="module", params=DRAWN)
def drawn(request):
    design = load_design(CASES / f"{request.param}.toml")
    layout, cell = draw_ota(design)
    return design, layout, cell


@pytest.fixture(scope="module")
def sized():
    return load_design(CASES / "sized.toml")


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------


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


def test_one_trunk_a_net(drawn):
    design, _, cell = drawn
    assert region(cell, "met3").count() == len(design.nets)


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


# ------------------------------------------------------------------------------
# Designs the floorplan cannot hold
# ------------------------------------------------------------------------------


def changed(design, changes):
    devices = []
    for device in design.devices:
        fields = changes.get(device.name, {})
        if fields is not None:
            devices.append(replace(device, **fields))
    return replace(design, devices=tuple(devices))


@pytest.mark.parametrize("changes, reason", [
    ({"in_b": {"fingers": 8}}, "same multiple of 4"),
    ({"in_a": {"fingers": 8}}, "same multiple of 4"),
    ({"in_a": {"fingers": 6}, "in_b": {"fingers": 6}}, "same multiple of 4"),
    ({"in_dummy": {"fingers": 2}}, "2 pair rows end in 4 dummy fingers"),
    ({"in_a": {"fingers": 4}, "in_b": {"fingers": 4}}, "1 pair rows end in 2 dummy fingers"),
    ({"in_dummy": {"length": 2.0}}, "one length"),
    ({"in_b": {"source": "vdd"}}, "one source"),
    ({"in_dummy": {"gate": "inp"}}, "each dummy lies between"),
    ({"tail": {"type": "nfet"}}, "tail sits in the vdd ring as pfet"),
    ({"sink_a": {"body": "tail"}}, "sink_a sits in the vss ring"),
    ({"in_b": {"body": "vdd"}}, "in_b sits in the tail ring"),
    ({"ref": None}, "missing \\['ref'\\]"),
])
def test_design_refused(sized, changes, reason):
    with pytest.raises(LayoutError, match=reason):
        draw_ota(changed(sized, changes))


def test_finger_width_refused(sized):
    with pytest.raises(LayoutError, match="2 um fingers"):
        draw_ota(replace(sized, finger_width=1.0))


def test_layout_error_reported_by_the_command_line(tmp_path, capsys):
    from hastesizer.cli import main

    assert issubclass(LayoutError, DesignError)
    status = main(["draw", str(CASES / "pair_unequal.toml"), "--out", str(tmp_path)])
    assert status == 2
    assert "hastesizer: chargeamp_ota: the pair takes the same multiple of 4" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
