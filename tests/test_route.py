# ------------------------------------------------------------------------------
# test_route.py    Trunk-and-stub router
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from hastesizer.layout import tech
from hastesizer.layout.route import RoutingError, Router
from hastesizer.layout.tech import nm

# A cell is only valid while its layout lives.
KEPT = []


def router(channel=(0, 10, 40, 20), met2=()):
    layout = tech.new_layout()
    KEPT.append(layout)
    cell = layout.create_cell("routed")
    return Router(cell, db.Box(*(nm(value) for value in channel)), met2=list(met2)), cell


def bus(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


def test_two_buses_joined():
    route, cell = router()
    trunk = route.connect("out", [bus(0, 2, 10, 2.4), bus(20, 28, 30, 28.4)])
    assert 10_000 <= trunk.y <= 20_000
    assert region(cell, "via").count() == 2 and region(cell, "via2").count() == 2
    # one piece of met3 joins both stubs
    assert region(cell, "met3").count() == 1
    stubs = region(cell, "met2")
    assert stubs.count() == 2
    assert all(piece.bbox().width() == nm(tech.VIA2 + 2 * tech.M2_ENCL_VIA2) for piece in stubs.each())


def test_stubs_keep_spacing():
    route, cell = router()
    route.connect("a", [bus(0, 2, 4, 2.4), bus(0, 28, 4, 28.4)])
    route.connect("b", [bus(0, 3, 4, 3.4), bus(0, 29, 4, 29.4)])
    stubs = region(cell, "met2")
    assert stubs.space_check(nm(tech.M2_SPACE)).is_empty()
    assert region(cell, "via2").space_check(nm(tech.VIA2_SPACE)).is_empty()


def test_small_terminal_fails():
    route, _ = router()
    with pytest.raises(RoutingError, match="too small"):
        route.connect("out", [bus(0, 2, 0.2, 2.1)])


def test_blocked_columns_fail():
    wall = bus(-1, 0, 11, 30)
    route, _ = router(met2=[("other", wall)])
    with pytest.raises(RoutingError, match="no free met2 column"):
        route.connect("out", [bus(0, 2, 10, 2.4)])


def test_blocked_column_avoided():
    wall = bus(3, 0, 7, 30)
    route, cell = router(met2=[("other", wall)])
    route.connect("out", [bus(0, 2, 10, 2.4)])
    stubs = region(cell, "met2")
    assert (stubs & db.Region(wall.enlarged(nm(tech.M2_SPACE), nm(tech.M2_SPACE)))).is_empty()


def test_full_channel_fails():
    route, _ = router(channel=(0, 10, 40, 12))
    route.connect("a", [bus(0, 2, 30, 2.4)])
    with pytest.raises(RoutingError, match="no free met3 track"):
        route.connect("b", [bus(0, 3, 30, 3.4)])


def test_no_terminal_fails():
    route, _ = router()
    with pytest.raises(RoutingError, match="no terminal"):
        route.connect("out", [])
