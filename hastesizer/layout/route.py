# ------------------------------------------------------------------------------
# route.py    Trunk-and-stub router on met1, met2 and met3
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .tech import nm

# ------------------------------------------------------------------------------
# Wire sizes
# ------------------------------------------------------------------------------
# A via's met1 pad takes the end enclosure along the terminal and the side
# enclosure across it, so that it fits a gate strap of 0.29 um.

VIA_LONG   = nm(tech.VIA + 2 * tech.M1_ENCL_VIA_END)
VIA_SHORT  = nm(tech.VIA + 2 * tech.M1_ENCL_VIA)
STUB       = nm(tech.VIA2 + 2 * tech.M2_ENCL_VIA2)
STUB_END   = nm(tech.VIA / 2 + tech.M2_ENCL_VIA_END)
VIA2_PAD   = nm(tech.VIA2 + 2 * tech.M2_ENCL_VIA2_END)
TRUNK      = nm(0.40)
TRUNK_STEP = nm(1.00)
STUB_STEP  = nm(0.05)
M2_CLEAR   = nm(tech.M2_SPACE)
M3_CLEAR   = nm(tech.M3_SPACE)


class RoutingError(RuntimeError):
    pass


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
class Router:
    cell: db.Cell
    area: db.Box
    met2: list = field(default_factory=list)
    trunks: list = field(default_factory=list)

    def _shapes(self, name):
        return self.cell.shapes(tech.layer(self.cell.layout(), name))

    def _met2_free(self, box):
        # Stubs of the same net keep the spacing too, so that their vias keep theirs.
        grown = box.enlarged(M2_CLEAR, M2_CLEAR)
        return not any(grown.overlaps(placed) for _, placed in self.met2)

    def _trunk_free(self, y, left, right):
        reach = VIA2_PAD + M3_CLEAR
        return not any(abs(trunk.y - y) < reach and trunk.right + reach > left and right + reach > trunk.left
                       for trunk in self.trunks)

    # --------------------------------------------------------------------------
    # Trunk
    # --------------------------------------------------------------------------

    def _trunk(self, net, boxes):
        left = min(box.left for box in boxes)
        right = max(box.right for box in boxes)
        middle = sorted(box.center().y for box in boxes)[len(boxes) // 2]
        bottom = self.area.bottom + TRUNK_STEP
        slots = range(bottom, self.area.top - TRUNK_STEP + 1, TRUNK_STEP)
        for y in sorted(slots, key=lambda y: (abs(y - middle), y)):
            if self._trunk_free(y, left, right):
                return Trunk(net, y, left, right)
        raise RoutingError(f"no free met3 track for {net}")

    # --------------------------------------------------------------------------
    # Stubs
    # --------------------------------------------------------------------------

    def _stub(self, net, box, y):
        across, along = (VIA_LONG, VIA_SHORT) if box.width() >= box.height() else (VIA_SHORT, VIA_LONG)
        low, high = box.left + across // 2, box.right - across // 2
        if high < low or box.height() < along:
            raise RoutingError(f"the {net} terminal {box} is too small for a via")
        grid = nm(tech.GRID)
        middle = (low + high) // (2 * grid) * grid
        steps = range(low - low % STUB_STEP + STUB_STEP, high + 1, STUB_STEP)
        candidates = sorted({middle, *steps}, key=lambda x: (abs(x - middle), x))
        start = box.center().y
        if box.height() > box.width():
            # A tall terminal takes its via at the end towards the trunk, so that the stub crosses nothing of its own cell.
            start = box.bottom + along // 2 if y < start else box.top - along // 2
        start = start // grid * grid
        for x in candidates:
            low_end = min(start - STUB_END, y - VIA2_PAD // 2)
            high_end = max(start + STUB_END, y + VIA2_PAD // 2)
            wire = db.Box(x - STUB // 2, low_end, x + STUB // 2, high_end)
            pad = db.Box(x - across // 2, start - along // 2, x + across // 2, start + along // 2)
            if self._met2_free(wire):
                return x, start, wire, pad
        raise RoutingError(f"no free met2 column for a {net} terminal at {box}")

    def connect(self, net, boxes):
        """Join met1 boxes (nm) of one net through met2 stubs to a met3 trunk; returns the trunk."""
        if not boxes:
            raise RoutingError(f"{net} has no terminal")
        trunk = self._trunk(net, boxes)
        columns = []
        half, half2 = nm(tech.VIA) // 2, nm(tech.VIA2) // 2
        for box in boxes:
            x, start, wire, pad = self._stub(net, box, trunk.y)
            self.met2.append((net, wire))
            self._shapes("met2").insert(wire)
            self._shapes("met1").insert(pad)
            self._shapes("via").insert(db.Box(x - half, start - half, x + half, start + half))
            self._shapes("via2").insert(db.Box(x - half2, trunk.y - half2, x + half2, trunk.y + half2))
            columns.append(x)
        trunk.left = min(columns) - VIA2_PAD // 2
        trunk.right = max(columns) + VIA2_PAD // 2
        if trunk.right - trunk.left < nm(1.0):
            trunk.right = trunk.left + nm(1.0)
        self._shapes("met3").insert(trunk.box)
        self.trunks.append(trunk)
        return trunk
