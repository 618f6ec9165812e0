# ------------------------------------------------------------------------------
# test_diffusion.py    Drawn diffusion against the netlist's ad, as, pd, ps
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from hastesizer.layout import input_pair, mos, new_layout, tech
from hastesizer.layout.mos import finger_diffusion, row_diffusion
from hastesizer.layout.ota import end_stripes
from hastesizer.layout.pair import pair_diffusion

NFET      = "sky130_fd_pr__nfet_g5v0d10v5"
WIDTH     = 2.0
TOLERANCE = 0.01


def stripes(path, name):
    """Diffusion stripes of a cell read back from GDS, left to right, as (area um2, perimeter um)."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    pieces = sorted((diffusion - poly).merged().each(), key=lambda polygon: polygon.bbox().left)
    unit = layout.dbu
    return [(piece.area() * unit * unit, piece.perimeter() * unit) for piece in pieces]


def written(tmp_path, layout, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return stripes(path, name)


def share(stripe, whole):
    area, perimeter = stripe
    return (area, perimeter) if whole else (area / 2, perimeter / 2)


def assert_close(netlist, measured):
    for key, value in netlist.items():
        assert value == pytest.approx(measured[key], rel=TOLERANCE), key


# ------------------------------------------------------------------------------
# Rows of mos()
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fingers, finger, source, drain", [
    (4, 0, (0, True), (1, False)),
    (4, 1, (2, False), (1, False)),
    (3, 2, (2, False), (3, True)),
], ids=["end", "middle", "odd_end"])
def test_finger_matches_the_gds(tmp_path, fingers, finger, source, drain):
    layout = new_layout()
    mos(layout, "row", NFET, fingers, 1.0, WIDTH)
    pieces = written(tmp_path, layout, "row")
    assert len(pieces) == fingers + 1
    source_area, source_perimeter = share(pieces[source[0]], source[1])
    drain_area, drain_perimeter = share(pieces[drain[0]], drain[1])
    assert_close(finger_diffusion(fingers, finger, WIDTH),
                 {"as": source_area, "ps": source_perimeter, "ad": drain_area, "pd": drain_perimeter})


def test_row_sums_to_the_drawn_diffusion(tmp_path):
    layout = new_layout()
    mos(layout, "row", NFET, 5, 2.0, WIDTH)
    pieces = written(tmp_path, layout, "row")
    fingers = row_diffusion(5, WIDTH)
    assert sum(finger["ad"] + finger["as"] for finger in fingers) == pytest.approx(
        sum(area for area, _ in pieces), rel=TOLERANCE)
    assert sum(finger["pd"] + finger["ps"] for finger in fingers) == pytest.approx(
        sum(perimeter for _, perimeter in pieces), rel=TOLERANCE)


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

def test_pair_fingers_match_the_gds(tmp_path):
    layout = new_layout()
    input_pair(layout, "pair", 4, 1.5, "rail", rows=1)
    pieces = written(tmp_path, layout, "pair_row0")
    side, dummy = pair_diffusion(WIDTH)
    rail, first = share(pieces[0], True), share(pieces[1], False)
    drain, source = share(pieces[2], False), share(pieces[3], False)
    assert_close(dummy, {"ad": rail[0], "pd": rail[1], "as": first[0], "ps": first[1]})
    assert_close(side, {"ad": drain[0], "pd": drain[1], "as": source[0], "ps": source[1]})


# ------------------------------------------------------------------------------
# End stripes of the OTA's devices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, fingers, ends", [
    ("sink_a", 1, (1, 1)), ("sink_a", 2, (0, 2)), ("ncas_b", 3, (1, 1)), ("tail", 8, (0, 2)),
    ("in_a", 20, (0, 0)), ("in_b", 4, (0, 0)),
])
def test_end_stripes(name, fingers, ends):
    assert end_stripes(name, fingers) == ends


@pytest.mark.parametrize("fingers", [1, 2, 3, 6])
def test_end_stripes_are_the_whole_stripes_of_a_row(fingers):
    whole = finger_diffusion(1, 0, WIDTH)["ad"]
    drawn = row_diffusion(fingers, WIDTH)
    counted = (sum(finger["ad"] == whole for finger in drawn), sum(finger["as"] == whole for finger in drawn))
    assert end_stripes("sink_a", fingers) == counted
