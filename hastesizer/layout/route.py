# ------------------------------------------------------------------------------
# route.py    Lane-and-trunk router on met1, met2 and met3
# ------------------------------------------------------------------------------
# Each terminal's met2 stub runs in a lane of its own to its net's met3 trunk in
# the channel. Lanes lie one stub and its spacing apart, so that stubs in
# neighbouring lanes never meet. A terminal too narrow to hold a lane keeps its
# stub at its middle.

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .tech import LayoutError, nm

# ------------------------------------------------------------------------------
# Wire sizes
# ------------------------------------------------------------------------------
# A via's met1 pad takes the end enclosure along the terminal and the side
# enclosure across it, so that it fits a gate strap of 0.29 um.

VIA_LONG    = nm(tech.VIA + 2 * tech.M1_ENCL_VIA_END)
VIA_SHORT   = nm(tech.VIA + 2 * tech.M1_ENCL_VIA)
STUB        = nm(tech.VIA2 + 2 * tech.M2_ENCL_VIA2)
STUB_END    = nm(tech.VIA / 2 + tech.M2_ENCL_VIA_END)
VIA2_PAD    = nm(tech.VIA2 + 2 * tech.M2_ENCL_VIA2_END)
TRUNK       = nm(0.40)
TRUNK_STEP  = nm(1.00)
TRUNK_LEAST = nm(1.00)
M2_CLEAR    = nm(tech.M2_SPACE)
M3_CLEAR    = nm(tech.M3_SPACE)
LANE        = STUB + M2_CLEAR
GRID        = nm(tech.GRID)


class RoutingError(LayoutError):
    pass


def first_lane(x):
    return -(-x // LANE) * LANE


@dataclass
class Trunk:
    net: str
    y: int
    left: int
    right: int

    @property
    def box(self):
        return db.Box(self.left, self.y - TRUNK // 2, self.right, self.y + TRUNK // 2)


@dataclass
class Stub:
    net: str
    terminal: db.Box
    start: int
    low: int
    high: int
    across: int
    along: int
    x: int = None

    @property
    def middle(self):
        return (self.low + self.high) // (2 * GRID) * GRID

    def wire(self, x, low, high):
        return db.Box(x - STUB // 2, min(low, self.start - STUB_END), x + STUB // 2, max(high, self.start + STUB_END))


@dataclass
class Router:
    cell: db.Cell
    area: db.Box
    met2: list = field(default_factory=list)
    trunks: list = field(default_factory=list)

    def _shapes(self, name):
        return self.cell.shapes(tech.layer(self.cell.layout(), name))

    def _met2_free(self, box, placed):
        # Stubs of the same net keep the spacing too, so that their vias keep theirs.
        grown = box.enlarged(M2_CLEAR, M2_CLEAR)
        return not any(grown.overlaps(other) for other in placed)

    def _trunk_free(self, y, left, right):
        reach = VIA2_PAD + M3_CLEAR
        return not any(abs(trunk.y - y) < reach and trunk.right + reach > left and right + reach > trunk.left
                       for trunk in self.trunks)

    # --------------------------------------------------------------------------
    # Stubs
    # --------------------------------------------------------------------------

    def _stub(self, net, box):
        across, along = (VIA_LONG, VIA_SHORT) if box.width() >= box.height() else (VIA_SHORT, VIA_LONG)
        low, high = box.left + across // 2, box.right - across // 2
        if high < low or box.height() < along:
            raise RoutingError(f"the {net} terminal {box} is too small for a via")
        start = box.center().y
        if box.height() > box.width():
            # A tall terminal takes its via at the end towards the channel, so that the stub crosses nothing of its own cell.
            start = box.bottom + along // 2 if self.area.center().y < start else box.top - along // 2
        return Stub(net, box, start // GRID * GRID, low, high, across, along)

    def _reach(self, stub, x):
        """The stub's wire at x run across the whole channel, the most that any trunk can ask of it."""
        if stub.start > self.area.center().y:
            return stub.wire(x, self.area.bottom, stub.start)
        return stub.wire(x, stub.start, self.area.top)

    # --------------------------------------------------------------------------
    # Lanes
    # --------------------------------------------------------------------------

    def _lanes(self, stubs):
        """Give every stub its x: a fixed one its middle, the others a lane each by augmenting paths."""
        placed = [box for _, box in self.met2]
        fixed = [stub for stub in stubs if first_lane(stub.low) > stub.high]
        for stub in fixed:
            wire = self._reach(stub, stub.middle)
            if not self._met2_free(wire, placed):
                raise RoutingError(f"no free met2 column for a {stub.net} terminal at {stub.terminal}")
            stub.x = stub.middle
            placed.append(wire)

        # lanes clear of placed met2 across each stub's reach
        flexible = [stub for stub in stubs if stub.x is None]
        choices = []
        for stub in flexible:
            reach = self._reach(stub, 0)
            walls = [(other.left - M2_CLEAR - STUB // 2, other.right + M2_CLEAR + STUB // 2) for other in placed
                     if other.bottom - M2_CLEAR < reach.top and reach.bottom < other.top + M2_CLEAR]
            lanes = [lane for lane in range(first_lane(stub.low), stub.high + 1, LANE)
                     if not any(left < lane < right for left, right in walls)]
            choices.append(sorted(lanes, key=lambda lane: (abs(lane - stub.middle), lane)))

        # one stub a lane
        owner = {}

        def claim(index, seen):
            for lane in choices[index]:
                if lane not in seen:
                    seen.add(lane)
                    if lane not in owner or claim(owner[lane], seen):
                        owner[lane] = index
                        return True
            return False

        for index in sorted(range(len(flexible)), key=lambda index: len(choices[index])):
            if not claim(index, set()):
                stub = flexible[index]
                raise RoutingError(f"no free met2 column for a {stub.net} terminal at {stub.terminal}")
        for lane, index in owner.items():
            flexible[index].x = lane

    # --------------------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------------------

    def _trunk(self, net, stubs):
        columns = [stub.x for stub in stubs]
        left, right = min(columns) - VIA2_PAD // 2, max(columns) + VIA2_PAD // 2
        if right - left < TRUNK_LEAST:
            left = (left + right - TRUNK_LEAST) // (2 * GRID) * GRID
            right = left + TRUNK_LEAST
        middle = sorted(stub.start for stub in stubs)[len(stubs) // 2]
        slots = range(self.area.bottom + TRUNK_STEP, self.area.top - TRUNK_STEP + 1, TRUNK_STEP)
        for y in sorted(slots, key=lambda y: (abs(y - middle), y)):
            if self._trunk_free(y, left, right):
                return Trunk(net, y, left, right)
        raise RoutingError(f"no free met3 track for {net}")

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    def route(self, nets):
        """Join each net's met1 boxes (nm), given as {net: [boxes]}, through met2 stubs to a met3 trunk;
        returns {net: trunk}."""
        for net, boxes in nets.items():
            if not boxes:
                raise RoutingError(f"{net} has no terminal")
        stubs = {net: [self._stub(net, box) for box in boxes] for net, boxes in nets.items()}
        self._lanes([stub for net in nets for stub in stubs[net]])

        trunks = {}
        half, half2 = nm(tech.VIA) // 2, nm(tech.VIA2) // 2
        for net in sorted(nets, key=lambda net: (-len(nets[net]), net)):
            trunk = self._trunk(net, stubs[net])
            for stub in stubs[net]:
                x, start = stub.x, stub.start
                wire = stub.wire(x, trunk.y - VIA2_PAD // 2, trunk.y + VIA2_PAD // 2)
                self.met2.append((net, wire))
                self._shapes("met2").insert(wire)
                self._shapes("met1").insert(db.Box(x - stub.across // 2, start - stub.along // 2,
                                                   x + stub.across // 2, start + stub.along // 2))
                self._shapes("via").insert(db.Box(x - half, start - half, x + half, start + half))
                self._shapes("via2").insert(db.Box(x - half2, trunk.y - half2, x + half2, trunk.y + half2))
            self._shapes("met3").insert(trunk.box)
            self.trunks.append(trunk)
            trunks[net] = trunk
        return trunks

    def connect(self, net, boxes):
        """Route one net among those routed before; returns its trunk."""
        return self.route({net: boxes})[net]
