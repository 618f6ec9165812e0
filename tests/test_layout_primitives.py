# ------------------------------------------------------------------------------
# test_layout_primitives.py    Geometry of the layout primitives
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from hastesizer.layout import guard_ring, input_pair, mos, new_layout, tech, via_stack
from hastesizer.layout.pair import ROLES
from hastesizer.layout.tech import LayoutError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def region(cell, name):
    layer = tech.layer(cell.layout(), name)
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def gates(cell):
    return (region(cell, "poly") & region(cell, "diff")).merged()


@pytest.fixture
def layout():
    # A cell lives only as long as its layout, so each test holds on to one.
    return new_layout()


# ------------------------------------------------------------------------------
# mos
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("nf, length", [(1, 0.5), (2, 2.0), (6, 4.0), (3, 20.0)])
def test_fingers_and_gate_length(layout, device, nf, length):
    drawn = mos(layout, "m", device, nf, length)
    channels = list(gates(drawn.cell).each())
    assert len(channels) == nf
    for channel in channels:
        box = channel.bbox()
        assert box.width() == tech.nm(length)
        assert box.height() == tech.nm(tech.FINGER_WIDTH)


@pytest.mark.parametrize("nf, last", [(2, "source"), (3, "drain")])
def test_stripes_alternate_and_buses_join_them(layout, nf, last):
    drawn = mos(layout, "m", NFET, nf, 2.0)
    nets = [stripe.net for stripe in drawn.stripes]
    assert len(nets) == nf + 1
    assert nets[0] == "source" and nets[-1] == last
    assert all(a != b for a, b in zip(nets, nets[1:]))
    for stripe in drawn.stripes:
        bus = drawn.source if stripe.net == "source" else drawn.drain
        assert stripe.box.overlaps(bus.box)
    assert drawn.source.box.top < drawn.diffusion.bottom < drawn.diffusion.top < drawn.drain.box.bottom
    assert drawn.drain.box.top < drawn.gate.box.bottom


def test_split_terminals_leave_the_buses_out(layout):
    nets = ["rail", "x", "y", "x", "rail"]
    drawn = mos(layout, "m", PFET, 4, 1.0, stripe_nets=nets, gate_nets=["rail", "a", "a", "rail"])
    assert drawn.source is None and drawn.drain is None
    assert [stripe.net for stripe in drawn.stripes] == nets
    assert [gate.net for gate in drawn.gates] == ["rail", "a", "rail"]
    metal = region(drawn.cell, "met1")
    assert metal.count() == len(nets) + 3


def test_contacts_are_the_kit_sizes(layout):
    drawn = mos(layout, "m", NFET, 2, 2.0)
    for name, size in (("licon", tech.LICON), ("mcon", tech.MCON)):
        shapes = list(region(drawn.cell, name).each())
        assert shapes
        assert all(shape.bbox().width() == shape.bbox().height() == tech.nm(size) for shape in shapes)


@pytest.mark.parametrize("device, markers", [(NFET, ("nsdm", "hvntm", "hvi")), (PFET, ("psdm", "nwell", "hvi"))])
def test_markers_enclose_the_diffusion(layout, device, markers):
    drawn = mos(layout, "m", device, 2, 2.0)
    diffusion = region(drawn.cell, "diff")
    for name in markers:
        assert (diffusion - region(drawn.cell, name)).is_empty()
    assert (region(drawn.cell, "nwell" if device == NFET else "hvntm")).is_empty()
    assert drawn.diffusion.enlarged(tech.HVNTM_ENCL_NDIFF, tech.HVNTM_ENCL_NDIFF).inside(drawn.box)


@pytest.mark.parametrize("device, marker, space, gap", [
    (NFET, "hvntm", tech.HVNTM_SPACE, tech.NMOS_SIDE_GAP),
    (PFET, "psdm", tech.IMPLANT_SPACE, tech.PMOS_SIDE_GAP),
])
def test_side_gap_keeps_marker_spacing(layout, device, marker, space, gap):
    drawn = mos(layout, "m", device, 2, 2.0)
    group = layout.create_cell("group")
    for x in (0, drawn.diffusion.right + gap):
        group.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans(x, 0)))
    shapes = region(group, marker)
    assert shapes.count() == 2
    assert shapes.space_check(tech.nm(space)).is_empty()


def test_everything_on_the_grid(layout):
    cells = [mos(layout, "m", PFET, 3, 2.345).cell, input_pair(layout, "p", 8, 0.75, "rail").cell]
    step = tech.nm(tech.GRID)
    for cell in cells:
        for index in layout.layer_indexes():
            for polygon in db.Region(cell.begin_shapes_rec(index)).each():
                assert all(point.x % step == 0 and point.y % step == 0 for point in polygon.each_point_hull())


@pytest.mark.parametrize("arguments", [
    (NFET, 0, 2.0),
    (NFET, 2.5, 2.0),
    ("sky130_fd_pr__nfet_01v8", 2, 2.0),
    ("", 2, 2.0),
    (PFET, 2, 0.4),
    (PFET, 2, 2.001),
    (PFET, 2, 200.0),
])
def test_bad_inputs_raise(layout, arguments):
    with pytest.raises(ValueError):
        mos(layout, "m", *arguments)


def test_span_widens_buses_and_strap(layout):
    drawn = mos(layout, "m", NFET, 1, 0.5, span=6.72)
    for terminal in (drawn.source, drawn.drain, drawn.gate):
        assert terminal.box.width() == pytest.approx(6.72)
        assert abs(terminal.box.center().x - drawn.diffusion.center().x) <= tech.GRID
    assert gates(drawn.cell).count() == 1


def test_span_up_to_the_buses_changes_nothing(layout):
    plain = mos(layout, "plain", NFET, 6, 4.0)
    width = round(plain.source.box.width(), 3)
    same = mos(layout, "same", NFET, 6, 4.0, span=width)
    wider = mos(layout, "wider", NFET, 6, 4.0, span=width + 0.01)
    assert (same.source.box, same.drain.box, same.gate.box) == (plain.source.box, plain.drain.box, plain.gate.box)
    for terminal in (wider.source, wider.drain, wider.gate):
        assert terminal.box.width() == pytest.approx(width + 0.01)


@pytest.mark.parametrize("span", [-1.0, 0.001, True, "6"])
def test_bad_span_raises(layout, span):
    with pytest.raises(LayoutError, match="span"):
        mos(layout, "m", NFET, 2, 1.0, span=span)


def test_span_of_split_terminals_raises(layout):
    with pytest.raises(LayoutError, match="span"):
        mos(layout, "m", PFET, 2, 1.0, stripe_nets=["a", "b", "a"], gate_nets=["g", "g"], span=4.0)


def test_split_nets_of_the_wrong_count_raise(layout):
    with pytest.raises(ValueError):
        mos(layout, "m", PFET, 2, 1.0, stripe_nets=["a", "b"])
    with pytest.raises(ValueError):
        mos(layout, "m", PFET, 2, 1.0, gate_nets=["a", "a"])


# ------------------------------------------------------------------------------
# guard rings
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_on_tap_li_and_met1(layout, kind):
    drawn = mos(layout, "m", NFET if kind == "p" else PFET, 2, 2.0)
    ring = guard_ring(layout, "ring", kind, drawn.core, "body")
    for name in ("tap", "li", "met1"):
        shapes = list(region(ring.cell, name).each())
        assert len(shapes) == 1
        assert shapes[0].holes() == 1
    assert drawn.core.inside(ring.inner)
    assert not region(ring.cell, "licon").is_empty()
    assert not region(ring.cell, "mcon").is_empty()


def test_rings_keep_their_clearance(layout):
    drawn = mos(layout, "m", NFET, 6, 4.0)
    ring = guard_ring(layout, "ring", "p", drawn.core, "vss")
    tap = region(ring.cell, "tap")
    gap = tech.nm(tech.NDIFF_TO_PTAP_HV)
    assert tap.separation_check(region(drawn.cell, "diff"), gap).is_empty()
    assert ring.outer.enlarged(tech.PTAP_TO_NWELL, tech.PTAP_TO_NWELL) == ring.outline


def test_n_ring_sits_in_its_well(layout):
    ring = guard_ring(layout, "ring", "n", db.DBox(0, 0, 5, 3), "vdd")
    assert (region(ring.cell, "tap").sized(tech.nm(tech.NWELL_ENCL_NTAP)) - region(ring.cell, "nwell")).is_empty()
    assert (region(ring.cell, "nwell") - region(ring.cell, "hvi")).is_empty()


def test_bad_ring_kind_raises(layout):
    with pytest.raises(ValueError):
        guard_ring(layout, "ring", "x", db.DBox(0, 0, 1, 1), "vss")


# ------------------------------------------------------------------------------
# input pair
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("fingers, rows", [(4, ["ABBA"]), (8, ["ABBA", "BAAB"]), (12, ["ABBAAB", "BAABBA"])])
def test_pair_order_and_dummies(layout, fingers, rows):
    pair = input_pair(layout, "pair", fingers, 2.0, "rail")
    assert pair.rows == rows
    assert len(list(gates(pair.cell).each())) == 2 * fingers + 2 * len(rows)
    for device in pair.devices:
        assert device.stripes[0].net == device.stripes[-1].net == "rail"
        assert device.gates[0].net == device.gates[-1].net == "rail"
        assert sum(stripe.net.startswith("drain") for stripe in device.stripes) == len(device.stripes) // 2 - 1


def test_pair_terminals_present(layout):
    pair = input_pair(layout, "pair", 8, 2.0, "vdd")
    assert set(pair.terminals) == set(ROLES)
    assert pair.terminals["rail"].net == "vdd"
    for role in ROLES:
        assert not pair.terminals[role].box.empty()
        assert len(pair.tracks[role]) == len(pair.rows)
        for track in pair.tracks[role]:
            assert track.box.overlaps(pair.terminals[role].box)


def test_pair_of_the_wrong_count_raises(layout):
    for fingers in (0, 2, 6, 8.0):
        with pytest.raises(ValueError):
            input_pair(layout, "pair", fingers, 2.0, "rail")


# ------------------------------------------------------------------------------
# via stacks
# ------------------------------------------------------------------------------


def test_via_stack_covers_its_box(layout):
    box = db.DBox(0, 0, 1.0, 0.6)
    stack = via_stack(layout, "stack", box)
    for metal in tech.METALS:
        assert stack.metals[metal] == box
    for name, size in (("mcon", tech.MCON), ("via", tech.VIA), ("via2", tech.VIA2), ("via3", tech.VIA3)):
        cuts = list(region(stack.cell, name).each())
        assert cuts
        assert all(cut.bbox().width() == tech.nm(size) for cut in cuts)


@pytest.mark.parametrize("box, bottom, top", [
    (db.DBox(0, 0, 0.3, 0.3), "li", "met4"),
    (db.DBox(0, 0, 1.0, 1.0), "met2", "met1"),
    (db.DBox(0, 0, 1.0, 1.0), "met1", "met5"),
    (db.DBox(0, 0, 1.0, 1.001), "li", "met2"),
])
def test_bad_via_stack_raises(layout, box, bottom, top):
    with pytest.raises(ValueError):
        via_stack(layout, "stack", box, bottom, top)
