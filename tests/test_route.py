# ------------------------------------------------------------------------------
# test_route.py    Trunk-and-stub router
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from hastesizer.design import DesignError
from hastesizer.layout import tech
from hastesizer.layout.route import LANE, VIA_LONG, RoutingError, Router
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


def lanes(first, last, y):
    """A bus whose via fits lanes first to last and no other."""
    return db.Box(first * LANE - VIA_LONG // 2, nm(y), last * LANE + VIA_LONG // 2, nm(y + 0.4))


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


def via_columns(cell):
    return sorted(cut.bbox().center().x for cut in region(cell, "via").each())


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


def test_routing_error_is_a_design_error():
    route, _ = router(met2=[("other", bus(-1, 0, 11, 30))])
    with pytest.raises(DesignError):
        route.connect("out", [bus(0, 2, 10, 2.4)])


# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("count", [4, 5])
def test_lanes_hold_one_stub_each(count):
    route, cell = router()
    route.route({f"n{index}": [lanes(1, 5, 1 + 0.5 * index)] for index in range(count)})
    assert len(via_columns(cell)) == len(set(via_columns(cell))) == count
    assert region(cell, "met2").space_check(nm(tech.M2_SPACE)).is_empty()


def test_more_stubs_than_lanes_fail():
    route, _ = router()
    with pytest.raises(RoutingError, match="no free met2 column"):
        route.route({f"n{index}": [lanes(1, 5, 1 + 0.5 * index)] for index in range(6)})


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_crowded_lanes_reassigned(order):
    # a and c share lanes 1 and 2, so that whichever comes second moves the other, and that one moves b.
    terminals = {"a": [lanes(1, 2, 2)], "b": [lanes(2, 3, 3)], "c": [lanes(1, 2, 4)]}
    route, cell = router()
    route.route({net: terminals[net] for net in order})
    assert via_columns(cell) == [LANE, 2 * LANE, 3 * LANE]


def test_crowded_lanes_past_the_limit_fail():
    terminals = {"a": [lanes(1, 2, 2)], "b": [lanes(2, 3, 3)], "c": [lanes(1, 2, 4)], "d": [lanes(1, 2, 5)]}
    route, _ = router()
    with pytest.raises(RoutingError, match="no free met2 column"):
        route.route(terminals)


def test_narrow_terminal_keeps_its_middle():
    spine = bus(5.03, 25, 5.33, 25.6)
    route, cell = router()
    route.route({"a": [spine, bus(0, 28, 10, 28.4)], "b": [bus(0, 2, 10, 2.4), bus(0, 27, 10, 27.4)]})
    assert nm(5.18) in via_columns(cell)
    assert region(cell, "met2").space_check(nm(tech.M2_SPACE)).is_empty()


@pytest.mark.parametrize("pitch, fits", [(0.42, True), (0.41, False)])
def test_narrow_terminals_side_by_side(pitch, fits):
    spines = [bus(5.03, 25, 5.33, 25.6), bus(5.03 + pitch, 25, 5.33 + pitch, 25.6)]
    route, _ = router()
    if fits:
        route.route({"a": spines[:1], "b": spines[1:]})
    else:
        with pytest.raises(RoutingError, match="no free met2 column"):
            route.route({"a": spines[:1], "b": spines[1:]})
