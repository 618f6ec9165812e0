# ------------------------------------------------------------------------------
# sizer.py    Folded-cascode OTA sized from gm/ID tables
# ------------------------------------------------------------------------------

import dataclasses
import itertools
import math
from pathlib import Path

import numpy

from .block import SWITCH, plate_resistor
from .design import OTA_CELL, OTA_PORTS, Design, Device
from .gmid import GRID, SizingError, Stack, TableCorner, TableError, load_table, table_corners
from .layout.ota import end_stripes
from .passives import mismatch, passives, unit_side

# ------------------------------------------------------------------------------
# Method
# ------------------------------------------------------------------------------
# Steps and rules of the hastesizer architecture, Section 4.3.

CEILING_SHARE     = 0.85      # of the corner's highest gm/ID
SATURATION        = 5.0       # V of ID/gds for a saturated current source
ALLOWANCE         = 0.02      # V added on each side of the output range
DETECTOR          = 1 / 6     # of VDD between VCM and a detector threshold
REFERENCE_FINGERS = 2         # fingers of the reference diode
PAIR_UNIT         = 4         # fingers a side come in common-centroid units of four
SETTLING_BAND     = 1e-3      # of the step, for the settling time
SETTLING_TAU      = math.log(1 / SETTLING_BAND)
TAIL_STEPS        = 50        # grid points a plate time constant
SWITCH_EDGE       = 3e-9      # s, the slowest phase edge at a switch
STARTUP_CURRENT   = 2.5e-9    # A, the start-up device's most in operation
STARTUP_VGS       = 0.03      # V added to its VGS for the bound on its current
FORMAT            = 1

LENGTHS = {
    "pair":  1.5,
    "diode": 20.0,
}

# Choices searched for saturation, the first of each being the starting point.
# Source lengths shorter than 3 um lose output resistance; a pfet near 2 um draws
# substrate current (Hand sizing of chargeamp_ota, Section 14.2), so its cascodes
# start at 4 um.
NMOS_SOURCE_LENGTHS   = (4.0, 3.0, 6.0)
PMOS_SOURCE_LENGTHS   = (4.0, 3.0, 6.0)
NMOS_CASCODE_LENGTHS  = (2.0, 3.0, 4.0)
PMOS_CASCODE_LENGTHS  = (4.0, 6.0)
CASCODE_SHARES        = (1, 2, 4)

# The start-up device is one finger, at the first length whose current in
# operation stays below STARTUP_CURRENT with the design margin everywhere.
STARTUP_LENGTHS       = (1.0, 2.0, 4.0)

# The vbp2 diode as (sink fingers, diode fingers): a unit current a sink finger
# spread over the diode's fingers. A diode at a lower current a finger lifts vbp2,
# which gives the PMOS cascode more of the headroom above the output range.
VBP2_SPLITS           = ((2, 1), (3, 2), (4, 3))

# The vbn2 chain as (source fingers, fingers of each series element): its current in
# unit currents, spread over the fingers of each element. Less current a finger
# lowers vbn2, which leaves the NMOS cascode more of the headroom below the output
# range and the sinks less of it.
VBN2_SPLITS           = ((1, 1), (1, 2), (2, 3), (1, 3))

# The least supply is searched over the bias branches and the folding branches: the
# vbp1 branch in unit currents, the vbp2 and vbn2 branches as above, and each folding
# cascode's current over the pair's side current. That share stays at one or more,
# so that a sink carries at least the whole tail while slewing.
# The vbp2 branch of one unit current is searched for the supply alone; its diode
# sits at the top sources' current a finger and leaves them little headroom.
VBP1_UNITS             = (1, 2)
SUPPLY_VBP2_SPLITS     = ((1, 1), *VBP2_SPLITS)
CASCODE_CURRENT_SHARES = (1.0, 1.5, 2.0)

NODES_KEPT  = 100000    # solved bias points that the tables keep
MIRROR_PASSES = 3
BISECTIONS  = 40
PHASE_STEPS = 100
SWEEPS      = 200
TOLERANCE   = 1e-7
NEAR_TIE    = 1e-6      # relative band inside which two ranked figures count as tied
VDS_MIN    = GRID.vds[0][0]

UNITS = {"uA": 1e-6, "MHz": 1e6, "us": 1e-6, "dB": 1.0, "deg": 1.0}

# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------
# The folded cascode with a low-voltage cascode mirror, its wide-swing bias and
# the input dummies. vbn2 comes from three series elements with one gate; at these
# currents a plain wide-swing diode cannot lift the sinks' drains to 0.3 V.
# The bias loop also holds still with vbn2 near 0 V and ibias at VDD; the
# start-up device then pulls vbp1 into vbn2 until ibias falls below vbn2.

TOPOLOGY = (
    ("in_a",               "pfet", "fa",      "inp",    "tail",    "tail"),
    ("in_b",               "pfet", "fb",      "inn",    "tail",    "tail"),
    ("in_dummy",           "pfet", "tail",    "tail",   "tail",    "tail"),
    ("tail",               "pfet", "tail",    "vbp1",   "vdd",     "vdd"),
    ("sink_a",             "nfet", "fa",      "ibias",  "vss",     "vss"),
    ("sink_b",             "nfet", "fb",      "ibias",  "vss",     "vss"),
    ("ncas_a",             "nfet", "mirror",  "vbn2",   "fa",      "vss"),
    ("ncas_b",             "nfet", "out",     "vbn2",   "fb",      "vss"),
    ("pcas_a",             "pfet", "mirror",  "vbp2",   "pa",      "vdd"),
    ("pcas_b",             "pfet", "out",     "vbp2",   "pb",      "vdd"),
    ("top_a",              "pfet", "pa",      "mirror", "vdd",     "vdd"),
    ("top_b",              "pfet", "pb",      "mirror", "vdd",     "vdd"),
    ("ref",                "nfet", "nref",    "ibias",  "vss",     "vss"),
    ("ref_cascode",        "nfet", "ibias",   "vbn2",   "nref",    "vss"),
    ("vbp1_sink",          "nfet", "nb1",     "ibias",  "vss",     "vss"),
    ("vbp1_sink_cascode",  "nfet", "vbp1",    "vbn2",   "nb1",     "vss"),
    ("vbp1_diode_cascode", "pfet", "vbp1",    "vbp2",   "pb1",     "vdd"),
    ("vbp1_diode",         "pfet", "pb1",     "vbp1",   "vdd",     "vdd"),
    ("vbn2_source",        "pfet", "vbn2",    "vbp1",   "vdd",     "vdd"),
    ("vbn2_diode_top",     "nfet", "vbn2",    "vbn2",   "vbn2_m1", "vss"),
    ("vbn2_diode_middle",  "nfet", "vbn2_m1", "vbn2",   "vbn2_m2", "vss"),
    ("vbn2_diode_bottom",  "nfet", "vbn2_m2", "vbn2",   "vss",     "vss"),
    ("vbp2_sink",          "nfet", "vbp2",    "ibias",  "vss",     "vss"),
    ("vbp2_diode",         "pfet", "vbp2",    "vbp2",   "vdd",     "vdd"),
    ("startup",            "nfet", "vbp1",    "ibias",  "vbn2",    "vss"),
)
NETS  = {name: (drain, gate, source, body) for name, _, drain, gate, source, body in TOPOLOGY}
TYPES = {name: kind for name, kind, *_ in TOPOLOGY}

# The vbn2 chain's elements take the fingers of their knob; the rest are drawn from
# their operating points.
CHAIN   = ("vbn2_diode_bottom", "vbn2_diode_middle", "vbn2_diode_top")
SOURCES = ("sink_a", "sink_b", "top_a", "top_b", "tail")
PAIR    = ("in_a", "in_b")
FINGER  = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "css", "cdg", "cds", "cjd", "cjs", "cjd_end",
           "cjs_end", "gsub")

# The output stack that has the least headroom at each edge of the range.
STACKS = {"low": "nfet", "high": "pfet"}

# Branches that draw from vdd besides the reference.
SUPPLY_BRANCHES = ("vbp1_diode", "vbn2_source", "vbp2_diode", "tail", "top_a", "top_b")

# Devices whose conductances set the DC gain.
GAIN_DEVICES = ("in_b", "sink_b", "ncas_b", "pcas_b", "top_b")

# Nodes between the pair and out: the folding node of the direct path, and the
# mirror path through fa, the mirror's gate node, pa and pb.
MIRROR_PATH = ("fa", "mirror", "pa", "pb")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Knobs:
    nmos_length: float
    pmos_length: float
    ncascode_length: float
    pcascode_length: float
    ncascode_share: int
    pcascode_share: int
    vbp2_split: tuple
    startup_length: float = STARTUP_LENGTHS[0]
    vbn2_split: tuple = VBN2_SPLITS[0]
    vbp1_units: int = VBP1_UNITS[-1]
    cascode_current_share: float = CASCODE_CURRENT_SHARES[0]


START = Knobs(NMOS_SOURCE_LENGTHS[0], PMOS_SOURCE_LENGTHS[0], NMOS_CASCODE_LENGTHS[0], PMOS_CASCODE_LENGTHS[0],
              CASCODE_SHARES[0], CASCODE_SHARES[0], VBP2_SPLITS[0])


@dataclasses.dataclass(frozen=True)
class Point:
    """What the sizer means a device to be: its current, its current a finger and its length."""
    name: str
    type: str
    length: float
    current: float
    density: float

    @property
    def fingers(self):
        return self.current / self.density if self.density else 0.0


@dataclasses.dataclass(frozen=True)
class Operating:
    current: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    css: float
    cdg: float
    cds: float
    gsub: float = 0.0

    @property
    def gm_id(self):
        return self.gm / self.current if self.current else 0.0

    @property
    def early(self):
        return self.current / self.gds if self.gds else math.inf


OFF = Operating(*[0.0] * 15)


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner: object
    nodes: dict
    devices: dict
    saturation: dict
    range: tuple
    reference: float
    integrator: float
    summing: float
    output: float
    beta: float
    load: float
    ends: tuple
    gains: dict
    ugf: float
    phase_margin: float
    crossover: float
    poles: dict
    delays: dict
    slew: float
    settling: float
    supply: float
    block_phase_margin: float
    block_crossover: float
    block_settling: float
    sample_phase_margin: float
    sample_crossover: float
    startup: object
    passive: object

    @property
    def gain_db(self):
        """The least DC gain of out at VCM and at the two end points."""
        return min(self.gains.values())

    @property
    def gm(self):
        return {name: device.gm for name, device in self.devices.items()}

    @property
    def unit(self):
        return self.passive.unit

    @property
    def plate(self):
        return self.passive.plate

    @property
    def fold_pole(self):
        return self.poles["fb"]

    @property
    def mirror_pole(self):
        return min(self.poles[node] for node in MIRROR_PATH)


@dataclasses.dataclass(frozen=True)
class Startup:
    """The start-up device in operation, and a bound on its current."""
    vgs: float
    vds: float
    vsb: float
    bound: float


@dataclasses.dataclass(frozen=True)
class Sizing:
    spec: object
    knobs: Knobs
    points: dict
    design: Design
    predictions: dict
    crossings: dict
    sizing_corner: str
    unit_side: float
    plate: tuple
    pair_gm_id: float
    notes: tuple
    supply_reasons: dict   # searched branch: the row its next lower setting misses
    offset: object         # OffsetBudget at the corner of nominal capacitance
    noise: dict            # corner: NoisePrediction


# ------------------------------------------------------------------------------
# Numerics
# ------------------------------------------------------------------------------

def _bisect(function, low, high):
    """Root of an increasing function, or the nearer end when it lies outside."""
    if function(low) >= 0:
        return low
    if function(high) <= 0:
        return high
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _even(value):
    return 2 * max(1, math.ceil(value / 2 - 1e-9))


# ------------------------------------------------------------------------------
# Corner tables
# ------------------------------------------------------------------------------

class Tables:
    def __init__(self, spec, folder):
        self.spec = spec
        self.folder = Path(folder)
        self.noisy = {(corner.process, corner.temp) for corner in table_corners(spec.limits.corners)}
        self.loaded = {}
        self.chains = {}
        self.nodes = {}
        self.stacks = {}

    def chain(self, corner, points):
        key = (corner.process, corner.temp, corner.vdd, points[CHAIN[0]].density, points[CHAIN[0]].length)
        if key not in self.chains:
            self.chains[key] = _chain(self.get("nfet", corner), points, corner.vdd)
        return self.chains[key]

    def stack(self, device, corners):
        """The device's tables at the corners, searched together."""
        key = (device, *((corner.process, corner.temp) for corner in corners))
        if key not in self.stacks:
            self.stacks[key] = Stack([self.get(device, corner) for corner in corners])
        return self.stacks[key]

    def get(self, device, corner):
        key = (device, corner.process, corner.temp)
        if key not in self.loaded:
            table_corner = TableCorner(corner.process, corner.temp, (corner.process, corner.temp) in self.noisy)
            self.loaded[key] = load_table(self.folder, device, table_corner, self.spec.topology.device_finger,
                                          GRID, self.spec.model_library)
        return self.loaded[key]


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def _scaled_finger(point, vgs, vds, vsb, values):
    scale = point.fingers

    # The table's finger has a middle finger's diffusion; each end stripe of the row
    # takes the place of half a shared stripe.
    drain_ends, source_ends = end_stripes(point.name, max(1, round(scale)))
    drain = scale * values["cdd"] + drain_ends * (values["cjd_end"] - values["cjd"])
    source = scale * values["css"] + source_ends * (values["cjs_end"] - values["cjs"])
    return Operating(point.current, vgs, vds, vsb, scale * values["gm"], scale * values["gds"],
                     scale * values["gmbs"], scale * values["cgg"], scale * values["cgs"], scale * values["cgd"],
                     drain, source, scale * values["cdg"], scale * values["cds"], scale * values["gsub"])


def _vgs(table, point, vds, vsb):
    return table.vgs_at_current(point.density, point.length, max(vds, VDS_MIN), vsb)


def _chain(table, points, top_limit):
    """Voltages of the three series elements with one gate that make vbn2."""
    current = points[CHAIN[0]].density
    length = points[CHAIN[0]].length

    def current_at(vgs, vds, vsb):
        return table.lookup("id", length, vgs, vds, vsb)

    def solve(gate):
        first = table.vds_at_current(current, length, gate, 0.0, VDS_MIN, gate)
        if gate - first <= VDS_MIN:
            return first, gate
        second = first + table.vds_at_current(current, length, gate - first, first, VDS_MIN, gate - first)
        return first, second

    def excess(gate):
        first, second = solve(gate)
        if gate - second <= VDS_MIN:
            return -current
        return current_at(gate - second, gate - second, second) - current

    gate = _bisect(excess, 0.5, top_limit)
    first, second = solve(gate)
    residues = [current_at(gate, first, 0.0), current_at(gate - first, second - first, first),
                current_at(gate - second, gate - second, second)]
    if any(abs(value / current - 1) > 1e-3 for value in residues) or gate - second < VDS_MIN:
        raise SizingError(f"vbn2: the series fingers find no operating point inside the table "
                          f"(currents {', '.join(f'{value:.3g}' for value in residues)} A against {current:.3g} A)")
    return gate, first, second


def _nodes_key(points, corner, common_mode, out):
    return tuple(points.values()), corner.process, corner.temp, corner.vdd, common_mode, out


def _nodes(points, tables, corner, common_mode, out):
    """The node voltages of the design point, kept by the tables for the next call with
    the same points, corner, common mode and output."""
    key = _nodes_key(points, corner, common_mode, out)
    if key not in tables.nodes:
        if len(tables.nodes) >= NODES_KEPT:
            tables.nodes.clear()
        tables.nodes[key] = _solved_nodes(points, tables, corner, common_mode, out)
    return dict(tables.nodes[key])


def _vbp2(pfet, points, vdd):
    """The gate of the vbp2 diode, which carries its own VGS."""
    diode = points["vbp2_diode"]
    gate = 1.0
    for _ in range(SWEEPS):
        settled = _vgs(pfet, diode, gate, 0.0)
        if abs(settled - gate) < TOLERANCE:
            break
        gate = settled
    return vdd - gate


def _solved_nodes(points, tables, corner, common_mode, out):
    nfet, pfet = tables.get("nfet", corner), tables.get("pfet", corner)
    vdd = corner.vdd
    vcm = common_mode * vdd
    vbn2, first, second = tables.chain(corner, points)
    vbp2 = _vbp2(pfet, points, vdd)

    v = {"vdd": vdd, "vss": 0.0, "inp": vcm, "inn": out, "out": out, "vbn2": vbn2, "vbp2": vbp2,
         "vbn2_m2": first, "vbn2_m1": second,
         "ibias": 0.9, "nref": 0.3, "nb1": 0.3, "vbp1": vdd - 1.0, "pb1": vdd - 0.3,
         "tail": vcm + 0.9, "fa": 0.3, "fb": 0.3, "pa": vdd - 0.3, "pb": vdd - 0.3, "mirror": vdd - 1.0}
    p = points
    for _ in range(SWEEPS):
        old = dict(v)
        v["nref"] = vbn2 - _vgs(nfet, p["ref_cascode"], v["ibias"] - v["nref"], v["nref"])
        v["ibias"] = _vgs(nfet, p["ref"], v["nref"], 0.0)
        v["nb1"] = vbn2 - _vgs(nfet, p["vbp1_sink_cascode"], v["vbp1"] - v["nb1"], v["nb1"])
        v["pb1"] = vbp2 + _vgs(pfet, p["vbp1_diode_cascode"], v["pb1"] - v["vbp1"], vdd - v["pb1"])
        v["vbp1"] = vdd - _vgs(pfet, p["vbp1_diode"], vdd - v["pb1"], 0.0)
        v["fb"] = vbn2 - _vgs(nfet, p["ncas_b"], out - v["fb"], v["fb"])
        v["fa"] = vbn2 - _vgs(nfet, p["ncas_a"], v["mirror"] - v["fa"], v["fa"])
        v["pb"] = vbp2 + _vgs(pfet, p["pcas_b"], v["pb"] - out, vdd - v["pb"])
        v["pa"] = vbp2 + _vgs(pfet, p["pcas_a"], v["pa"] - v["mirror"], vdd - v["pa"])
        v["mirror"] = vdd - _vgs(pfet, p["top_a"], vdd - v["pa"], 0.0)
        v["tail"] = vcm + _vgs(pfet, p["in_b"], v["tail"] - v["fb"], 0.0)
        if max(abs(v[name] - old[name]) for name in v) < TOLERANCE:
            return v
    raise SizingError(f"{corner.name}: the bias point did not settle in {SWEEPS} sweeps")


def _terminals(name, voltages):
    drain, _, source, body = (voltages[net] for net in NETS[name])
    if TYPES[name] == "nfet":
        return drain - source, source - body
    return source - drain, body - source


def operating_points(points, tables, corner, common_mode, out, names=None):
    """The node voltages and every device's operating point. The devices' values are
    looked up together, and the first device in order that has no operating point
    raises its error, as one lookup after another would."""
    (result,) = operating_points_at(points, tables, corner, common_mode, [(out, names)])
    if isinstance(result, Exception):
        raise result
    return result


def operating_points_at(points, tables, corner, common_mode, requests):
    """operating_points() at each (out, names) request, or the error that it would raise,
    with the devices of all requests looked up together."""
    results, rows = [], {"nfet": [], "pfet": []}
    for out, names in requests:
        try:
            voltages = _nodes(points, tables, corner, common_mode, out)
        except (SizingError, TableError) as error:
            results.append(error)
            continue
        found = {}
        for name, point in points.items():
            if names is not None and name not in names:
                continue
            vds, vsb = _terminals(name, voltages)
            if not point.current:
                found[name] = OFF
                continue
            if vds < VDS_MIN:
                found[name] = SizingError(f"{name} at {corner.name}: VDS of {vds:.3f} V lies below the table's "
                                          f"{VDS_MIN:g} V")
                continue
            try:
                vgs = tables.get(point.type, corner).vgs_at_current(point.density, point.length, vds, vsb)
            except SizingError as error:
                found[name] = error
                continue
            found[name] = (vgs, vds, vsb)
            rows[point.type].append((found, name))
        results.append((voltages, found))

    for kind, chosen in rows.items():
        if not chosen:
            continue
        values = tables.get(kind, corner).lookups_rows(
            FINGER, [(points[name].length, *found[name]) for found, name in chosen])
        for (found, name), value in zip(chosen, values):
            found[name] = value if isinstance(value, SizingError) else _scaled_finger(points[name], *found[name],
                                                                                      value)
    return [next((value for value in result[1].values() if isinstance(value, SizingError)), result)
            if isinstance(result, tuple) else result for result in results]


def _scaled(point, current):
    """The point at another current on the same fingers."""
    return dataclasses.replace(point, current=current, density=point.density * current / point.current)


def mirrored(points, tables, corner, common_mode):
    """The points with the tail's and the sinks' currents as their mirrors give them.

    The tail sits at a larger VDS than vbp1_diode, whose gate it shares, and carries a
    few percent more than its share; the pair, the cascodes and the top sources follow.
    Three passes settle the tail's node to well below a millivolt."""
    current = dict(points)
    for _ in range(MIRROR_PASSES):
        v = _nodes(current, tables, corner, common_mode, common_mode * corner.vdd)
        current = _mirror_pass(points, current, v, tables, corner)
    return current


def _mirror_pass(points, current, v, tables, corner):
    nfet, pfet = tables.get("nfet", corner), tables.get("pfet", corner)
    vdd = corner.vdd
    current = dict(current)
    tail = points["tail"]
    tail_current = tail.fingers * pfet.lookup("id", tail.length, vdd - v["vbp1"], vdd - v["tail"], 0.0)
    sinks = {side: points[f"sink_{side}"].fingers
             * nfet.lookup("id", points[f"sink_{side}"].length, v["ibias"], v[f"f{side}"], 0.0)
             for side in ("a", "b")}
    current["tail"] = _scaled(tail, tail_current)
    for side in ("a", "b"):
        branch = sinks[side] - tail_current / 2
        current[f"in_{side}"] = _scaled(points[f"in_{side}"], tail_current / 2)
        current[f"sink_{side}"] = _scaled(points[f"sink_{side}"], sinks[side])
        current[f"ncas_{side}"] = _scaled(points[f"ncas_{side}"], branch)

    # The mirror takes the a side's current, and the output settles where the b side
    # carries the same.
    top = current["ncas_a"].current
    for name in ("top_a", "top_b", "pcas_a", "pcas_b"):
        current[name] = _scaled(points[name], top)
    current["ncas_b"] = _scaled(points["ncas_b"], top)
    return current


# ------------------------------------------------------------------------------
# Bias points of many designs at once
# ------------------------------------------------------------------------------
# The search predicts some eighty designs at each corner, and most of its time goes
# into the relaxation of their bias points. The designs of all corners are relaxed
# together here on arrays, with the steps of _solved_nodes and its roots to rounding,
# and the results are kept where _nodes finds them. The steps of a sweep that take no
# value set earlier in it are searched together, four searches a sweep. A design whose
# bias point fails here is left to _nodes, which raises its error.

# The devices whose VGS the relaxation solves.
RELAXED = ("ref_cascode", "ref", "vbp1_sink_cascode", "vbp1_diode_cascode", "vbp1_diode", "ncas_b", "ncas_a",
           "pcas_b", "pcas_a", "top_a", "in_b")


def prefetch_nodes(requests, tables, common_mode):
    """Relax the bias points of many (points, corner, out) requests together and keep them
    for _nodes."""
    designs, keys, seen = [], [], set()
    for points, corner, out in requests:
        key = _nodes_key(points, corner, common_mode, out)
        if key in tables.nodes or key in seen:
            continue
        try:
            vbn2, first, second = tables.chain(corner, points)
            vbp2 = _vbp2(tables.get("pfet", corner), points, corner.vdd)
        except (SizingError, TableError):
            continue
        seen.add(key)
        keys.append(key)
        designs.append((points, corner, out, vbn2, first, second, vbp2))
    if not designs:
        return

    corners = list({design[1].name: design[1] for design in designs}.values())
    stacks = {kind: tables.stack(kind, corners) for kind in ("nfet", "pfet")}
    which = numpy.array([corners.index(design[1]) for design in designs])
    vdd = numpy.array([design[1].vdd for design in designs])
    vcm = common_mode * vdd
    out, vbn2, vbp2 = (numpy.array([design[index] for design in designs]) for index in (2, 3, 6))
    count = len(designs)
    start = {"ibias": 0.9, "nref": 0.3, "nb1": 0.3, "vbp1": vdd - 1.0, "pb1": vdd - 0.3, "tail": vcm + 0.9,
             "fa": 0.3, "fb": 0.3, "pa": vdd - 0.3, "pb": vdd - 0.3, "mirror": vdd - 1.0}
    v = {name: numpy.array(numpy.broadcast_to(value, count), float) for name, value in start.items()}
    fingers = {name: (numpy.array([design[0][name].density for design in designs]),
                      numpy.array([design[0][name].length for design in designs]))
               for name in RELAXED}
    active = numpy.arange(count)
    zero = numpy.zeros(count)
    for _ in range(SWEEPS):
        if not active.size:
            break
        old = {name: values.copy() for name, values in v.items()}

        def roots(kind, requests):
            """VGS of each (device, VDS, VSB) request at the active designs, from one search of
            the stack; a design for which any request finds none drops out."""
            nonlocal active
            values, found = stacks[kind].vgs_at_currents(
                numpy.tile(which[active], len(requests)),
                numpy.concatenate([fingers[device][0][active] for device, _, _ in requests]),
                numpy.concatenate([fingers[device][1][active] for device, _, _ in requests]),
                numpy.concatenate([numpy.maximum(vds[active], VDS_MIN) for _, vds, _ in requests]),
                numpy.concatenate([vsb[active] for _, _, vsb in requests]))
            results = []
            for part in numpy.split(values, len(requests)):
                result = numpy.zeros(count)
                result[active] = part
                results.append(result)
            active = active[found.reshape(len(requests), -1).all(axis=0)]
            return results

        # _solved_nodes' steps, each group taking only values that the steps before it
        # in the sweep leave as they were or have set
        nref, nb1, fb, fa = roots("nfet", [("ref_cascode", v["ibias"] - v["nref"], v["nref"]),
                                           ("vbp1_sink_cascode", v["vbp1"] - v["nb1"], v["nb1"]),
                                           ("ncas_b", out - v["fb"], v["fb"]),
                                           ("ncas_a", v["mirror"] - v["fa"], v["fa"])])
        pb1, pb, pa = roots("pfet", [("vbp1_diode_cascode", v["pb1"] - v["vbp1"], vdd - v["pb1"]),
                                     ("pcas_b", v["pb"] - out, vdd - v["pb"]),
                                     ("pcas_a", v["pa"] - v["mirror"], vdd - v["pa"])])
        for name, value in (("nref", vbn2 - nref), ("nb1", vbn2 - nb1), ("fb", vbn2 - fb), ("fa", vbn2 - fa),
                            ("pb1", vbp2 + pb1), ("pb", vbp2 + pb), ("pa", vbp2 + pa)):
            v[name][active] = value[active]
        (ibias,) = roots("nfet", [("ref", v["nref"], zero)])
        v["ibias"][active] = ibias[active]
        vbp1, mirror, tail = roots("pfet", [("vbp1_diode", vdd - v["pb1"], zero), ("top_a", vdd - v["pa"], zero),
                                            ("in_b", v["tail"] - v["fb"], zero)])
        v["vbp1"][active] = (vdd - vbp1)[active]
        v["mirror"][active] = (vdd - mirror)[active]
        v["tail"][active] = (vcm + tail)[active]

        change = numpy.max([numpy.abs(v[name] - old[name]) for name in v], axis=0)
        settled = active[change[active] < TOLERANCE]
        for index in settled.tolist():
            points, corner, out_value, vbn2_value, first, second, vbp2_value = designs[index]
            nodes = {"vdd": corner.vdd, "vss": 0.0, "inp": float(vcm[index]), "inn": out_value, "out": out_value,
                     "vbn2": vbn2_value, "vbp2": vbp2_value, "vbn2_m2": first, "vbn2_m1": second}
            nodes.update({name: float(v[name][index]) for name in start})
            if len(tables.nodes) >= NODES_KEPT:
                tables.nodes.clear()
            tables.nodes[keys[index]] = nodes
        active = active[change[active] >= TOLERANCE]


# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------

def design_points(spec, knobs, tail_fingers, pair_density):
    unit = spec.bias.reference / REFERENCE_FINGERS
    side = tail_fingers * unit / 2
    cascode = knobs.cascode_current_share * side
    vbp1 = knobs.vbp1_units * unit
    sinks, diodes = knobs.vbp2_split
    chain, elements = knobs.vbn2_split
    lengths = dict(LENGTHS, ncascode=knobs.ncascode_length, pcascode=knobs.pcascode_length)
    sources = {"nfet": knobs.nmos_length, "pfet": knobs.pmos_length}
    rows = {
        "in_a":               ("pair",     side,             pair_density),
        "in_b":               ("pair",     side,             pair_density),
        "in_dummy":           ("pair",     0.0,              0.0),
        "tail":               ("source",   2 * side,         unit),
        "sink_a":             ("source",   side + cascode,   unit),
        "sink_b":             ("source",   side + cascode,   unit),
        "ncas_a":             ("ncascode", cascode,          unit / knobs.ncascode_share),
        "ncas_b":             ("ncascode", cascode,          unit / knobs.ncascode_share),
        "pcas_a":             ("pcascode", cascode,          unit / knobs.pcascode_share),
        "pcas_b":             ("pcascode", cascode,          unit / knobs.pcascode_share),
        "top_a":              ("source",   cascode,          unit),
        "top_b":              ("source",   cascode,          unit),
        "ref":                ("source",   REFERENCE_FINGERS * unit, unit),
        "ref_cascode":        ("ncascode", REFERENCE_FINGERS * unit, unit),
        "vbp1_sink":          ("source",   vbp1,             unit),
        "vbp1_sink_cascode":  ("ncascode", vbp1,             unit),
        "vbp1_diode_cascode": ("pcascode", vbp1,             unit),
        "vbp1_diode":         ("source",   vbp1,             unit),
        "vbn2_source":        ("source",   chain * unit,     unit),
        "vbn2_diode_top":     ("diode",    chain * unit,     chain * unit / elements),
        "vbn2_diode_middle":  ("diode",    chain * unit,     chain * unit / elements),
        "vbn2_diode_bottom":  ("diode",    chain * unit,     chain * unit / elements),
        "vbp2_sink":          ("source",   sinks * unit,     unit),
        "vbp2_diode":         ("diode",    sinks * unit,     sinks * unit / diodes),
        "startup":            ("startup",  0.0,              0.0),
    }
    lengths["startup"] = knobs.startup_length
    points = {}
    for name, (group, current, density) in rows.items():
        length = sources[TYPES[name]] if group == "source" else lengths[group]
        points[name] = Point(name, TYPES[name], length, current, density)
    return points


# ------------------------------------------------------------------------------
# Load, range and figures
# ------------------------------------------------------------------------------

def output_range(spec, corner, unit):
    reference = spec.capacitors.reference_units * unit
    integrator = spec.capacitors.integrator_units * unit
    delta = max(abs(spec.sensor.delta_min), abs(spec.sensor.delta_max))
    step = (delta + abs(spec.capacitors.sensor_base - reference)) * corner.vdd / integrator
    middle = spec.bias.common_mode * corner.vdd
    reach = DETECTOR * corner.vdd + step + ALLOWANCE
    return middle - reach, middle + reach, step


def _cascoded(cascode, below):
    """Resistance looking into a cascode's drain with `below` at its source."""
    own = 1 / cascode.gds
    return own + below + (cascode.gm + cascode.gmbs) * own * below


def output_gain(devices):
    """DC gain in dB of the pair into the cascoded output's resistance.

    Each device's substrate current leaves its drain for its body, an AC ground, so
    its conductance lies beside the device's own."""
    sink, pair, top = (devices[name] for name in ("sink_b", "in_b", "top_b"))
    down = _cascoded(devices["ncas_b"], 1 / (sink.gds + sink.gsub + pair.gds + pair.gsub))
    up = _cascoded(devices["pcas_b"], 1 / (top.gds + top.gsub))
    conductance = 1 / down + 1 / up + devices["ncas_b"].gsub + devices["pcas_b"].gsub
    return 20 * math.log10(pair.gm / conductance)


def end_points(low, high):
    """The benches' end points, inside the sized range by its allowance."""
    return low + ALLOWANCE, high - ALLOWANCE


def gains(points, tables, corner, common_mode, ends):
    """DC gain with out at VCM and at each end point, the output stack solved at each.

    An end point where the output stack finds no operating point in the tables has
    no gain to speak of, and counts as 0 dB."""
    outs = (("low", ends[0]), ("vcm", common_mode * corner.vdd), ("high", ends[1]))
    found = operating_points_at(points, tables, corner, common_mode, [(out, GAIN_DEVICES) for _, out in outs])
    return {label: 0.0 if isinstance(result, Exception) else output_gain(result[1])
            for (label, _), result in zip(outs, found)}


def saturation(spec, points, tables, corner, unit):
    """ID/gds of the sources at VCM and of each output stack at its range edge, or why it has none."""
    common_mode = spec.bias.common_mode
    low, high, _ = output_range(spec, corner, unit)
    edges = (("low", low, ("sink_b", "ncas_b")), ("high", high, ("top_b", "pcas_b")))
    requests = [(common_mode * corner.vdd, SOURCES), *((out, names) for _, out, names in edges)]
    middle, *found = operating_points_at(points, tables, corner, common_mode, requests)
    if isinstance(middle, Exception):
        raise middle
    ratios = {name: middle[1][name].early for name in SOURCES}
    for (label, _, names), result in zip(edges, found):
        if isinstance(result, Exception):
            ratios[f"out at {label} edge"] = (
                f"the {STACKS[label]} output stack finds no operating point in the tables there; the output "
                f"range at {corner.name}, {low:.3f} V to {high:.3f} V, is wider than the "
                f"output stacks hold, and more capacitors.integrator_units, a narrower sensor range "
                f"(sensor.delta_min, sensor.delta_max) or a higher VDD at {corner.name} narrows it")
            continue
        for name in names:
            ratios[f"{name} at {label} edge"] = result[1][name].early
    return ratios


def _plate(capacitance, resistance, s):
    """Admittance of a plate capacitor driven through its plate resistor."""
    return s * capacitance / (1 + s * resistance * capacitance)


def input_capacitance(devices):
    """Capacitance that in_b's gate puts on sum.

    With inp held, the tail node follows half of inn, so half of in_b's gate-source
    capacitance is driven and the rest of its gate capacitance whole."""
    pair = devices["in_b"]
    return pair.cgg - pair.cgs / 2


def node_poles(devices):
    """Pole in Hz of each node between the pair and out: its conductance over its capacitance."""
    def cascode(name):
        return devices[name].gm + devices[name].gmbs

    d = devices
    nodes = {
        "fb":     (cascode("ncas_b"), d["sink_b"].cdd + d["in_b"].cdd + d["ncas_b"].css),
        "fa":     (cascode("ncas_a"), d["sink_a"].cdd + d["in_a"].cdd + d["ncas_a"].css),
        "mirror": (d["top_a"].gm,     d["top_a"].cgg + d["top_b"].cgg + d["ncas_a"].cdd + d["pcas_a"].cdd),
        "pa":     (cascode("pcas_a"), d["top_a"].cdd + d["pcas_a"].css),
        "pb":     (cascode("pcas_b"), d["top_b"].cdd + d["pcas_b"].css),
    }
    return {node: conductance / (2 * math.pi * capacitance) for node, (conductance, capacitance) in nodes.items()}


def finger_delays(devices):
    """Delay in s of each signal device's drain current behind its gate or source drive.

    The drain's share of the channel charge follows the gate (cdg) and the source (cds),
    so a quasi-static finger answers a drive with a right-half-plane zero at g / c. A
    pair finger is driven at its gate by the input and at its source by the tail, which
    follows half the input."""
    def source_driven(name):
        return devices[name].cds / (devices[name].gm + devices[name].gmbs)

    def gate_driven(name):
        return devices[name].cdg / devices[name].gm

    pair = devices["in_b"]
    return {
        "in_b":   (2 * pair.cdg - pair.cds) / pair.gm,
        "in_a":   devices["in_a"].cds / devices["in_a"].gm,
        "ncas_a": source_driven("ncas_a"),
        "ncas_b": source_driven("ncas_b"),
        "pcas_a": source_driven("pcas_a"),
        "pcas_b": source_driven("pcas_b"),
        "top_a":  gate_driven("top_a"),
        "top_b":  gate_driven("top_b"),
    }


def ota_response(poles, delays):
    """The OTA's transconductance over its low-frequency value, as a function of s.

    Half the output current comes straight through fb, half through the mirror path. The
    mirror's gate node is loaded by top_a through pa, so pa's pole and the delays of
    top_a and pcas_a sit inside the mirror; the two halves keep the mirror's pole-zero pair."""
    angular = {node: 2 * math.pi * pole for node, pole in poles.items()}
    pa, fb, fa, pb, mirror_pole = (angular[node] for node in ("pa", "fb", "fa", "pb", "mirror"))
    in_a, in_b, ncas_a, ncas_b, pcas_a, pcas_b, top_a, top_b = (
        delays[name] for name in ("in_a", "in_b", "ncas_a", "ncas_b", "pcas_a", "pcas_b", "top_a", "top_b"))

    def response(s):
        loop = 1 / (1 + s / pa) * (1 - s * top_a) * (1 - s * pcas_a)
        mirror = 1 / (s / mirror_pole + loop)
        direct = (1 - s * in_b) * (1 / (1 + s / fb)) * (1 - s * ncas_b)
        folded = ((1 - s * in_a) * (1 / (1 + s / fa)) * (1 - s * ncas_a) * mirror * (1 - s * top_b)
                  * (1 / (1 + s / pb)) * (1 - s * pcas_b))
        return (direct + folded) / 2

    return response


def crossing(gain, low=1e3, high=1e10):
    """Frequency in Hz at which |gain(f)| falls through 1, between `low` and `high`."""
    if abs(gain(low)) <= 1 or abs(gain(high)) >= 1:
        raise SizingError(f"the loop has no crossover between {low:g} Hz and {high:g} Hz")

    # A step that leaves an end where it was leaves both ends there for every later step.
    for _ in range(BISECTIONS * 2):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            if middle == low:
                break
            low = middle
        else:
            if middle == high:
                break
            high = middle
    return math.sqrt(low * high)


def phase_margin(gain, crossover, low=1e3, steps=PHASE_STEPS):
    """180 deg plus the loop's phase at the crossover, followed up from `low`, where the
    loop is an integrator, so that a phase beyond -180 deg is not read as wrapped. The
    gain is taken at all the steps' frequencies at once, on an array."""
    phases = numpy.angle(gain(low * (crossover / low) ** (numpy.arange(steps + 1) / steps)))
    turns = (numpy.diff(phases) + math.pi) % (2 * math.pi) - math.pi
    return 180 + math.degrees(phases[0] + turns.sum())


def block_loop(gm, integrator, summing, output, plates, resistance, poles):
    """Crossover and phase margin of the transfer loop with the plates' resistors.

    Above 1 / (2 pi R C) a plate no longer holds its side of the sensor or of Cref
    at AC ground, so the feedback factor rises towards Cint / (Cint + Cp) and the
    crossover moves up. `poles` gives the OTA's own higher poles and zero."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        summed = s * summing + sum(_plate(plate, resistance, s) for plate in plates)
        series = s * integrator * summed / (s * integrator + summed)
        feedback = s * integrator / (s * integrator + summed)
        return gm * feedback / (s * output + series) * poles(s)

    crossover = crossing(gain)
    return crossover, phase_margin(gain, crossover)


def sample_loop(gm, summing, output, plates, plate_resistance, switch, poles):
    """Crossover and phase margin of the auto-zero loop.

    In the sample phase the OTA drives its output node and, through the closed
    sample switch, sum with Cref and the sensor on their plate resistors. Its
    inverting input sits on sum, so the feedback is sum's share of out."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        summed = s * summing + sum(_plate(plate, plate_resistance, s) for plate in plates)
        branch = summed / (1 + switch * summed)
        return gm / (s * output + branch) / (1 + switch * summed) * poles(s)

    crossover = crossing(gain)
    return crossover, phase_margin(gain, crossover)


def startup_operating(point, table, nodes):
    """The start-up device at the bias point, and its current at VGS raised by STARTUP_VGS.

    In operation its gate (ibias) lies below its source (vbn2), and vbn2 lies above the
    table's highest VSB. The current grows with VGS and falls with VSB, so the table's
    value at VGS no lower than 0 V and VSB no higher than its top bounds it from above."""
    vgs = nodes["ibias"] - nodes["vbn2"]
    vds = nodes["vbp1"] - nodes["vbn2"]
    vsb = nodes["vbn2"]
    gate = min(max(vgs + STARTUP_VGS, GRID.vgs[0]), GRID.vgs[1])
    body = min(max(vsb, GRID.vsb[0]), GRID.vsb[-1])
    bound = table.lookup("id", point.length, gate, max(vds, VDS_MIN), body)
    return Startup(vgs, vds, vsb, bound)


def plate_tail(sensors, reference, resistance, vdd, band):
    """Time after which the two plates' exponential tails leave less than `band` of each step."""
    key = (tuple(sensors), reference, resistance, vdd, band)
    if key not in TAILS:
        TAILS[key] = _plate_tail(sensors, reference, resistance, vdd, band)
    return TAILS[key]


TAILS = {}


def _plate_tail(sensors, reference, resistance, vdd, band):
    worst = 0.0
    for sensor in sensors:
        net = abs(sensor - reference) * vdd
        slowest = resistance * max(sensor, reference)
        step = slowest / TAIL_STEPS
        last = 0
        for index in range(60 * TAIL_STEPS):
            time = index * step
            residue = vdd * abs(sensor * math.exp(-time / (resistance * sensor))
                                - reference * math.exp(-time / (resistance * reference)))
            if residue > band * net:
                last = index + 1
        worst = max(worst, last * step)
    return worst


def predict(spec, points, tables, corner, passive):
    common_mode = spec.bias.common_mode
    vcm = common_mode * corner.vdd
    ratios = saturation(spec, points, tables, corner, passive.unit)
    points = mirrored(points, tables, corner, common_mode)
    nodes, devices = operating_points(points, tables, corner, common_mode, vcm)
    low, high, step = output_range(spec, corner, passive.unit)

    # load
    reference = spec.capacitors.reference_units * passive.unit
    integrator = spec.capacitors.integrator_units * passive.unit
    summing = input_capacitance(devices) + passive.summing
    output = devices["ncas_b"].cdd + devices["pcas_b"].cdd + passive.output + spec.capacitors.output_stray
    beta = integrator / (integrator + spec.capacitors.sensor_base + reference + summing)
    load = integrator * (1 - beta) + spec.capacitors.comparator + output

    # gain over the output range and bandwidth
    gm1 = devices["in_b"].gm
    ends = end_points(low, high)
    gain = gains(points, tables, corner, common_mode, ends)
    ugf = gm1 / (2 * math.pi * load)

    # phase margin in the transfer loop
    poles, delays = node_poles(devices), finger_delays(devices)
    response = ota_response(poles, delays)

    def loop(frequency):
        return beta * gm1 / (2j * math.pi * frequency * load) * response(2j * math.pi * frequency)

    crossover = crossing(loop)
    phase = phase_margin(loop, crossover)

    # transfer loop of the block, with the plates' resistors
    block_crossover, block_phase = block_loop(gm1, integrator, summing, output + spec.capacitors.comparator,
                                              (spec.capacitors.sensor_base, reference), passive.plate, response)

    # auto-zero loop through the sample switch
    sample_summing = input_capacitance(devices) + passive.sample_summing
    sample_output = (devices["ncas_b"].cdd + devices["pcas_b"].cdd + passive.sample_output
                     + spec.capacitors.output_stray + spec.capacitors.comparator)
    sample_crossover, sample_phase = sample_loop(gm1, sample_summing, sample_output,
                                                 (spec.capacitors.sensor_base, reference), passive.plate,
                                                 passive.switch, response)
    startup = startup_operating(points["startup"], tables.get("nfet", corner), nodes)

    # slew, settling and supply
    slew = min(points["tail"].current, points["sink_b"].current) / load
    excursion = DETECTOR * corner.vdd + step
    settling = excursion / slew + SETTLING_TAU / (2 * math.pi * crossover)

    # The plates move a plate delay after phi_t, and their tails add to the OTA's settling.
    sensors = [spec.capacitors.sensor_base + delta for delta in (spec.sensor.delta_min, spec.sensor.delta_max)
               if delta]
    tail = plate_tail(sensors, reference, passive.plate, corner.vdd, SETTLING_BAND)
    block_settling = spec.clock.plate_delay + tail + settling
    supply = spec.bias.reference + sum(points[name].current for name in SUPPLY_BRANCHES)
    return Prediction(corner, nodes, devices, ratios, (low, high), reference, integrator,
                      summing, output, beta, load, ends, gain, ugf, phase, crossover, poles, delays,
                      slew, settling, supply, block_phase, block_crossover, block_settling, sample_phase,
                      sample_crossover, startup, passive)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def _limit(spec, name):
    try:
        row = spec.limits.row(name)
    except KeyError:
        raise SizingError(f"{spec.limits.path}: no row {name}, which the sizer predicts") from None
    scale = UNITS.get(row.unit)
    if scale is None:
        raise SizingError(f"{spec.limits.path}: {name}: unit {row.unit!r} is not one the sizer reads")
    return (None if row.minimum is None else row.minimum * scale,
            None if row.maximum is None else row.maximum * scale)


def _pair_target(spec, tables, corner, vds):
    table = tables.get(spec.topology.input_pair, corner)
    length = LENGTHS["pair"]
    ceiling = table.ceiling(length, vds, 0.0)
    gm_id = CEILING_SHARE * ceiling
    vgs = table.vgs_at(gm_id, length, vds, 0.0)
    return gm_id, table.lookup("gm", length, vgs, vds, 0.0), table.lookup("id", length, vgs, vds, 0.0)


def _size_current(spec, knobs, tables, loads, ugf_target):
    """Tail fingers and the pair's current a finger that meet the UGF target at every corner."""
    corners = spec.limits.corners
    unit = spec.bias.reference / REFERENCE_FINGERS
    margin = 1 + spec.margins.binding
    summing = {corner.name: 0.0 for corner in corners}
    output = {corner.name: 0.0 for corner in corners}
    pair_vds = {corner.name: spec.bias.common_mode * corner.vdd for corner in corners}
    tail, chosen = None, None
    for _ in range(8):
        needs = {}
        for corner in corners:
            passive = loads[corner.name]
            reference = spec.capacitors.reference_units * passive.unit
            integrator = spec.capacitors.integrator_units * passive.unit
            beta = integrator / (integrator + spec.capacitors.sensor_base + reference
                                 + summing[corner.name] + passive.summing)
            load = (integrator * (1 - beta) + spec.capacitors.comparator + output[corner.name] + passive.output
                    + spec.capacitors.output_stray)
            gm_needed = 2 * math.pi * margin * ugf_target * load
            gm_id, gm_finger, current_finger = _pair_target(spec, tables, corner, pair_vds[corner.name])
            needs[corner.name] = (gm_needed / gm_finger * current_finger, gm_id, current_finger)
        worst = max(needs, key=lambda name: needs[name][0])
        side, gm_id, density = needs[worst]
        fingers = _even(2 * side / unit)

        # Every corner must reach the UGF target with the pair at the worst corner's density.
        while True:
            points = design_points(spec, knobs, fingers, density)
            short = []
            for corner in corners:
                _, devices = operating_points(points, tables, corner, spec.bias.common_mode,
                                              spec.bias.common_mode * corner.vdd)
                summing[corner.name] = input_capacitance(devices)
                output[corner.name] = devices["ncas_b"].cdd + devices["pcas_b"].cdd
                pair_vds[corner.name] = devices["in_b"].vds
                prediction = predict(spec, points, tables, corner, loads[corner.name])
                if prediction.ugf < margin * ugf_target:
                    short.append(corner.name)
            if not short:
                break
            fingers += 2
        if (fingers, worst) == (tail, chosen):
            return fingers, density, gm_id, worst
        tail, chosen = fingers, worst
    raise SizingError("ugf: the tail current did not settle in 8 rounds of load and size")


def _side_knobs(side):
    if side == "n":
        return [dict(nmos_length=source, ncascode_length=cascode, ncascode_share=share)
                for source, cascode, share in itertools.product(NMOS_SOURCE_LENGTHS, NMOS_CASCODE_LENGTHS,
                                                                CASCODE_SHARES)]
    return [dict(pmos_length=source, pcascode_length=cascode, pcascode_share=share, vbp2_split=split)
            for source, cascode, share, split in itertools.product(PMOS_SOURCE_LENGTHS, PMOS_CASCODE_LENGTHS,
                                                                   CASCODE_SHARES, VBP2_SPLITS)]


# The end point at which each side's output stack has the least headroom.
EDGES = {"n": "low", "p": "high"}


def _fingers_words(count):
    return f"{count} finger" + ("" if count == 1 else "s")


def _knob_words(knobs, side):
    if side == "n":
        return (f"nfet sources at L = {knobs.nmos_length:g} um and cascodes at L = {knobs.ncascode_length:g} um "
                f"with {_fingers_words(knobs.ncascode_share)} a unit current")
    sinks, diodes = knobs.vbp2_split
    return (f"pfet sources at L = {knobs.pmos_length:g} um and cascodes at L = {knobs.pcascode_length:g} um "
            f"with {_fingers_words(knobs.pcascode_share)} a unit current, vbp2 diode of "
            f"{_fingers_words(diodes)} on {_fingers_words(sinks)} of sink")


def _saturation_misses(prediction):
    """Edges that find no operating point, which refuse a design, and sources below
    SATURATION of ID/gds, which are notes since the gain at the end points is judged."""
    failures, notes = [], []
    for check, ratio in prediction.saturation.items():
        if isinstance(ratio, str):
            failures.append(f"{prediction.corner.name}: {check}: {ratio}")
        elif ratio < SATURATION:
            notes.append(f"{prediction.corner.name}: {check}: ID/gds {ratio:.2f} V, "
                         f"{SATURATION - ratio:.2f} V below {SATURATION:g} V")
    return failures, notes


def _gm_id_misses(spec, tables, prediction):
    corner = prediction.corner
    table = tables.get(spec.topology.input_pair, corner)
    pair = prediction.devices["in_b"]
    ceiling = table.ceiling(LENGTHS["pair"], pair.vds, pair.vsb)
    if pair.gm_id > CEILING_SHARE * ceiling + 1e-9:
        return [f"{corner.name}: in_b: gm/ID {pair.gm_id:.2f} lies above {CEILING_SHARE:g} of the ceiling {ceiling:.2f}"]
    return []


def _row_checks(spec):
    """Each binding row the sizer predicts: its figure, scale, unit, limits, design target
    and the words that name its limit."""
    margin = spec.margins.binding
    checks = (
        ("supply_current", lambda p: p.supply,       1e-6, "uA"),
        ("dc_gain",        lambda p: p.gain_db,      1.0,  "dB"),
        ("ugf",            lambda p: p.ugf,          1e6,  "MHz"),
        ("phase_margin",   lambda p: min(p.phase_margin, p.block_phase_margin), 1.0, "deg"),
        ("phase_margin_sample", lambda p: p.sample_phase_margin, 1.0, "deg"),
        ("settling",       lambda p: p.block_settling,     1e-6, "us"),
    )
    for row, figure, scale, unit in checks:
        minimum, maximum = _limit(spec, row)
        if minimum is not None:
            target = minimum + spec.margins.gain_db if row == "dc_gain" else minimum * (1 + margin)
        else:
            target = maximum * (1 - margin)
        limit = minimum if minimum is not None else maximum
        yield row, figure, scale, unit, minimum, maximum, target, f"the limit of {limit / scale:g} {unit}"

    # The output must also settle inside the transfer phase, after the plates move and
    # before the switch opens.
    clock = spec.clock
    budget = clock.phase - clock.plate_delay - 2 * SWITCH_EDGE
    words = (f"the clock's {budget * 1e6:.4g} us, clock.phase of {clock.phase * 1e6:.4g} us less clock.plate_delay "
             f"of {clock.plate_delay * 1e9:.4g} ns and two switch edges of {SWITCH_EDGE * 1e9:g} ns")
    yield ("settling", lambda p: p.block_settling - clock.plate_delay, 1e-6, "us", None, budget,
           budget * (1 - margin), words)


def _row_misses(spec, predictions):
    """Misses of the specification's limits, and misses of the design targets inside them."""
    failures, notes = [], []
    for row, figure, scale, unit, minimum, maximum, target, limit in _row_checks(spec):
        for prediction in predictions.values():
            value = figure(prediction)
            where = f"{row} at {prediction.corner.name}"
            if minimum is not None:
                if value < minimum:
                    failures.append(f"{where}: predicted {value / scale:.3g} {unit}, "
                                    f"{(minimum - value) / scale:.3g} {unit} below {limit}")
                elif value < target:
                    notes.append(f"{where}: predicted {value / scale:.3g} {unit}, "
                                 f"{(target - value) / scale:.3g} {unit} short of the design target of {target / scale:.3g} {unit}")
            if maximum is not None:
                if value > maximum:
                    failures.append(f"{where}: predicted {value / scale:.3g} {unit}, "
                                    f"{(value - maximum) / scale:.3g} {unit} above {limit}")
                elif value > target:
                    notes.append(f"{where}: predicted {value / scale:.3g} {unit}, "
                                 f"{(value - target) / scale:.3g} {unit} over the design target of {target / scale:.3g} {unit}")
    return failures, notes


def target_margin(spec, predictions):
    """The least share by which any corner's prediction clears its row's design target; negative on a miss."""
    shares = []
    for _, figure, _, _, minimum, _, target, _ in _row_checks(spec):
        for prediction in predictions.values():
            value = figure(prediction)
            shares.append(value / target - 1 if minimum is not None else target / value - 1)
    return min(shares)


def _predict_all(spec, points, tables, loads):
    predictions = {corner.name: predict(spec, points, tables, corner, loads[corner.name])
                   for corner in spec.limits.corners}
    crossings = {corner.name: predict(spec, points, tables, corner, loads[corner.name])
                 for corner in spec.crossings}
    return predictions, crossings


@dataclasses.dataclass(frozen=True)
class Choice:
    knobs: Knobs
    margin: float          # target_margin of its corner predictions
    pole: float            # lowest pole of its side over the corners, Hz
    crossings: dict        # its side's gain at each crossing less the dc_gain limit, dB


def rank(choices):
    """The choice to take among those whose gain meets its design target at every corner.

    A crossing that some choice holds at the dc_gain limit rules out the choices that
    miss it, and when none holds them all, the choices that hold the most are kept;
    one that no choice holds does not steer. Of the rest, a choice that meets
    every design target at the corners beats one that does not, one that misses by
    less beats one that misses by more, and the highest pole breaks a tie: the folding
    pole for the NMOS side, and for the PMOS side, which leaves the folding pole alone,
    the lowest pole of the mirror path."""
    if not choices:
        raise ValueError("no choice to rank")
    held = {name for choice in choices for name, margin in choice.crossings.items() if margin >= 0}

    def holds(choice):
        return sum(choice.crossings[name] >= 0 for name in held)

    most = max(holds(choice) for choice in choices)
    kept = [choice for choice in choices if holds(choice) == most]
    return max(kept, key=lambda choice: (min(choice.margin, 0.0), choice.pole))


def _near(first, second):
    """Whether two ranked figures lie within NEAR_TIE of each other, relative to the larger."""
    return abs(first - second) <= NEAR_TIE * max(abs(first), abs(second))


def rival(chosen, choices):
    """The first other choice whose ranked figures, its margin up to zero and its pole,
    lie within NEAR_TIE of the chosen one's, or None. Predictions that move by a little
    could swap the two."""
    def figures(choice):
        return min(choice.margin, 0.0), choice.pole

    return next((choice for choice in choices if choice.knobs != chosen.knobs
                 and all(_near(*pair) for pair in zip(figures(choice), figures(chosen)))), None)


def _chain_words(split):
    return f"vbn2 chain of {_fingers_words(split[1])} an element on {split[0]} unit currents"


def _gain_target(spec):
    """The dc_gain limit and its design target, in dB."""
    limit = _limit(spec, "dc_gain")[0]
    return limit, limit + spec.margins.gain_db


def _edge_reason(prediction, edge):
    """Why the output stack finds no operating point at the edge, or None when it does."""
    reason = prediction.saturation.get(f"out at {edge} edge")
    return reason if isinstance(reason, str) else None


def _crossing_gains(spec, points, tables, loads):
    """Gains at VCM and at both end points at each crossing, or the reason that a crossing has none."""
    found = {}
    for corner in spec.crossings:
        try:
            mirror = mirrored(points, tables, corner, spec.bias.common_mode)
            low, high, _ = output_range(spec, corner, loads[corner.name].unit)
            found[corner.name] = gains(mirror, tables, corner, spec.bias.common_mode, end_points(low, high))
        except (SizingError, TableError) as error:
            found[corner.name] = str(error)
    return found


def _prefetch(spec, tables, loads, designs, corners=None):
    """The bias points that predict() asks for, relaxed for all designs at all corners at once,
    the specification's corners unless others are given."""
    common_mode = spec.bias.common_mode
    corners = spec.limits.corners if corners is None else corners
    ranges = {corner.name: output_range(spec, corner, loads[corner.name].unit)[:2] for corner in corners}
    prefetch_nodes([(points, corner, out) for corner in corners for points in designs
                    for out in (common_mode * corner.vdd, *ranges[corner.name])], tables, common_mode)
    currents = {(corner.name, index): dict(points) for corner in corners for index, points in enumerate(designs)}
    named = {corner.name: corner for corner in corners}
    for _ in range(MIRROR_PASSES):
        prefetch_nodes([(points, named[name], common_mode * named[name].vdd)
                        for (name, _), points in currents.items()], tables, common_mode)
        for name, index in list(currents):
            corner = named[name]
            try:
                v = _nodes(currents[name, index], tables, corner, common_mode, common_mode * corner.vdd)
                currents[name, index] = _mirror_pass(designs[index], currents[name, index], v, tables, corner)
            except (SizingError, TableError):
                del currents[name, index]
    prefetch_nodes([(points, named[name], out) for (name, _), points in currents.items()
                    for out in (end_points(*ranges[name])[0], common_mode * named[name].vdd,
                                end_points(*ranges[name])[1])], tables, common_mode)


def _choose(spec, tables, loads, fingers, density):
    """Source and cascode lengths and cascode shares, one side at a time, ranked by rank().

    A side is judged by the DC gain at VCM and at the end point where its output stack
    has the least headroom, against the design target at the corners and against the
    dc_gain limit at the crossings."""
    limit, target = _gain_target(spec)
    knobs, ties = START, []
    for side in ("n", "p"):
        edge = EDGES[side]
        choices, misses = [], []
        _prefetch(spec, tables, loads, [design_points(spec, dataclasses.replace(knobs, **option), fingers, density)
                                        for option in _side_knobs(side)])
        for option in _side_knobs(side):
            trial = dataclasses.replace(knobs, **option)
            points = design_points(spec, trial, fingers, density)
            try:
                predictions = {corner.name: predict(spec, points, tables, corner, loads[corner.name])
                               for corner in spec.limits.corners}
            except (SizingError, TableError):
                misses.append(((-math.inf, None, "the bias finds no operating point in the tables"), trial))
                continue
            worst = min((min(prediction.gains[edge], prediction.gains["vcm"]), name,
                         _edge_reason(prediction, edge)) for name, prediction in predictions.items())
            if worst[0] < target:
                misses.append((worst, trial))
                continue
            pole = min(prediction.fold_pole if side == "n" else prediction.mirror_pole
                       for prediction in predictions.values())
            choices.append(Choice(trial, target_margin(spec, predictions), pole, {}))
        if not choices:
            (gain, corner, reason), nearest = max(misses, key=lambda miss: miss[0][0])
            if corner is None:
                miss = f"its bias point: {reason}"
            elif reason:
                miss = f"{corner}: out at {edge} edge: {reason}"
            else:
                miss = (f"{corner}: gain {gain:.2f} dB, {target - gain:.2f} dB short of the design target of "
                        f"{target:g} dB")
            raise SizingError(f"dc_gain: no source length, cascode length or cascode share of the {side}fet side "
                              f"holds the gain at VCM and at the {edge} end point at every corner; the nearest "
                              f"choice, {_knob_words(nearest, side)}, misses worst at {miss}")
        chosen = _ranked(spec, tables, loads, fingers, density, choices, edge)
        knobs = chosen.knobs
        other = rival(chosen, choices)
        if other is not None:
            ties.append(f"near tie: the {side}fet side took {_knob_words(knobs, side)} over "
                        f"{_knob_words(other.knobs, side)}, whose least target margin and lowest pole lie "
                        f"within {NEAR_TIE:g} of its own")
    knobs, tie = _chain_choice(spec, tables, loads, knobs, fingers, density)
    return knobs, ties + ([tie] if tie else [])


def _ranked(spec, tables, loads, fingers, density, choices, edge):
    """rank() of the choices, with their crossings' gains at the edge.

    The crossings' gains cost most of the search, so they are taken for the leading
    choice first; when it holds every crossing, no other choice can rule it out."""
    limit = _gain_target(spec)[0]

    def crossed(choice):
        points = design_points(spec, choice.knobs, fingers, density)
        found = _crossing_gains(spec, points, tables, loads)
        return dataclasses.replace(choice, crossings={
            name: min(gain[edge], gain["vcm"]) - limit if isinstance(gain, dict) else -math.inf
            for name, gain in found.items()})

    ordered = sorted(choices, key=lambda choice: (min(choice.margin, 0.0), choice.pole), reverse=True)
    leader = crossed(ordered[0])
    if all(margin >= 0 for margin in leader.crossings.values()):
        return leader
    return rank([leader, *(crossed(choice) for choice in ordered[1:])])


def _chain_choice(spec, tables, loads, knobs, fingers, density):
    """The knobs with the vbn2 chain whose least gain margin over the corners and crossings
    is highest, among the chains that meet every design target at the corners, and the
    words of a near tie with another chain, or None."""
    limit, target = _gain_target(spec)
    found = []
    _prefetch(spec, tables, loads, [design_points(spec, dataclasses.replace(knobs, vbn2_split=split), fingers, density)
                                    for split in VBN2_SPLITS])
    for split in VBN2_SPLITS:
        trial = dataclasses.replace(knobs, vbn2_split=split)
        points = design_points(spec, trial, fingers, density)
        try:
            predictions = {corner.name: predict(spec, points, tables, corner, loads[corner.name])
                           for corner in spec.limits.corners}
        except (SizingError, TableError):
            continue
        if target_margin(spec, predictions) < 0 and split != knobs.vbn2_split:
            continue
        margins = [prediction.gain_db - target for prediction in predictions.values()]
        margins += [min(gains.values()) - limit if isinstance(gains, dict) else -math.inf
                    for gains in _crossing_gains(spec, points, tables, loads).values()]
        found.append((min(margins), trial))
    if not found:
        raise SizingError("vbn2: no chain finds a bias point at every corner")
    best = max(found, key=lambda entry: entry[0])
    other = next((trial for margin, trial in found if trial != best[1] and _near(margin, best[0])), None)
    if other is None:
        return best[1], None
    return best[1], (f"near tie: the {_chain_words(best[1].vbn2_split)} was taken over the "
                     f"{_chain_words(other.vbn2_split)}, whose least gain margin lies within {NEAR_TIE:g} of its own")


# ------------------------------------------------------------------------------
# Least supply
# ------------------------------------------------------------------------------

# Each searched branch of the supply, with the words that name it and its setting.
SUPPLY_KNOBS = {
    "vbp1_units":            ("the vbp1 branch",     lambda knobs: knobs.vbp1_units),
    "vbp2_split":            ("the vbp2 branch",     lambda knobs: knobs.vbp2_split[0]),
    "vbn2_split":            ("the vbn2 branch",     lambda knobs: knobs.vbn2_split[0]),
    "cascode_current_share": ("the folding branches", lambda knobs: knobs.cascode_current_share),
}


def branch_supply(spec, points):
    """The supply of a design point as drawn from the reference and the branches' set currents."""
    return spec.bias.reference + sum(points[name].current for name in SUPPLY_BRANCHES)


def _supply_options(knobs, side_units):
    """Every setting of the supply's branches whose folding current is whole unit currents."""
    for vbp1, vbp2, vbn2, share in itertools.product(VBP1_UNITS, SUPPLY_VBP2_SPLITS, VBN2_SPLITS,
                                                       CASCODE_CURRENT_SHARES):
        cascode = share * side_units
        if abs(cascode - round(cascode)) > 1e-9:
            continue
        yield dataclasses.replace(knobs, vbp1_units=vbp1, vbp2_split=vbp2, vbn2_split=vbn2,
                                  cascode_current_share=share)


def _first_miss(spec, tables, loads, points, held):
    """The first row that a design point misses with its margin, other than the supply,
    or None when it holds them all and every crossing in held."""
    try:
        predictions = {corner.name: predict(spec, points, tables, corner, loads[corner.name])
                       for corner in spec.limits.corners}
    except (SizingError, TableError):
        return "the bias finds no operating point in the tables"
    for prediction in predictions.values():
        failures, _ = _saturation_misses(prediction)
        if failures:
            return failures[0]
    for row, figure, scale, unit, minimum, _, target, _ in _row_checks(spec):
        if row == "supply_current":
            continue
        for name, prediction in predictions.items():
            value = figure(prediction)
            if (value < target) if minimum is not None else (value > target):
                return (f"{row} at {name}, predicted {value / scale:.4g} {unit} against the design target of "
                        f"{target / scale:.4g} {unit}")
    if held:
        limit = _gain_target(spec)[0]
        for name, found in _crossing_gains(spec, points, tables, loads).items():
            if name not in held:
                continue
            if not isinstance(found, dict):
                return f"dc_gain at crossing {name}, which finds no bias point"
            if min(found.values()) < limit:
                return (f"dc_gain at crossing {name}, predicted {min(found.values()):.4g} dB against the limit "
                        f"of {limit:g} dB")
    return None


def _held_crossings(spec, tables, loads, points):
    limit = _gain_target(spec)[0]
    return {name for name, found in _crossing_gains(spec, points, tables, loads).items()
            if isinstance(found, dict) and min(found.values()) >= limit}


def _least_supply(spec, tables, loads, knobs, fingers, density):
    """The knobs whose branches draw the least supply while every other row holds with its
    margin and every crossing that the chosen knobs hold stays held, and for each searched
    branch above its least setting, the row that the next lower setting misses.

    Settings are tried in order of supply, those nearest the chosen knobs first at equal
    supply; when none holds, the chosen knobs stay and the rows are judged as they are."""
    chosen = design_points(spec, knobs, fingers, density)
    held = _held_crossings(spec, tables, loads, chosen)
    options = list(_supply_options(knobs, fingers / 2))

    def distance(option):
        return sum(getattr(option, key) != getattr(knobs, key) for key in SUPPLY_KNOBS)

    options.sort(key=lambda option: (branch_supply(spec, design_points(spec, option, fingers, density)),
                                     distance(option)))
    misses = {}
    for option in options:
        misses[option] = _first_miss(spec, tables, loads, design_points(spec, option, fingers, density), held)
        if misses[option] is None:
            break
    else:
        return knobs, {}

    reasons = {}
    for key, (words, getter) in SUPPLY_KNOBS.items():
        lower = [other for other in options
                 if getter(other) < getter(option)
                 and all(other_getter(other) == other_getter(option)
                         for other_key, (_, other_getter) in SUPPLY_KNOBS.items() if other_key != key)]
        if not lower:
            continue
        below = max(lower, key=getter)
        if below not in misses:
            misses[below] = _first_miss(spec, tables, loads, design_points(spec, below, fingers, density), held)
        reasons[key] = misses[below]
    return option, reasons


def _startup(spec, tables, knobs, fingers, density):
    """The knobs with the first start-up length whose bound holds at every corner and crossing."""
    margin = 1 + spec.margins.binding
    misses = []
    for length in STARTUP_LENGTHS:
        trial = dataclasses.replace(knobs, startup_length=length)
        points = design_points(spec, trial, fingers, density)
        bounds = {}
        for corner in (*spec.limits.corners, *spec.crossings):
            nodes = _nodes(points, tables, corner, spec.bias.common_mode, spec.bias.common_mode * corner.vdd)
            bounds[corner.name] = startup_operating(points["startup"], tables.get("nfet", corner), nodes).bound
        worst = max(bounds, key=lambda name: (bounds[name], name))
        if bounds[worst] * margin <= STARTUP_CURRENT:
            return trial
        misses.append(f"L = {length:g} um: {bounds[worst] * 1e9:.3g} nA at {worst}")
    raise SizingError(f"startup: no length holds the start-up device's current in operation below "
                      f"{STARTUP_CURRENT * 1e9:g} nA with the design margin; {'; '.join(misses)}")


def folding_words(share):
    return "the pair's side current" if share == 1 else f"{share:g} times the pair's side current"


def _supply_knob_words(knobs):
    folding = folding_words(knobs.cascode_current_share)
    return (f"the vbp1 branch at {_units_words(knobs.vbp1_units)}, the vbp2 branch at "
            f"{_units_words(knobs.vbp2_split[0])}, the vbn2 branch at {_units_words(knobs.vbn2_split[0])} and "
            f"the folding cascodes at {folding}")


def _listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _units_words(count):
    return f"{count} unit current" + ("" if count == 1 else "s")


def _supply_words(spec, points, worst, knobs, reasons):
    """The branches that make up the least supply, and what keeps each above its least."""
    current = {name: points[name].current for name in SUPPLY_BRANCHES}
    bias = current["vbp1_diode"] + current["vbn2_source"] + current["vbp2_diode"]
    words = (f"supply_current: the least supply that holds every other row is the reference of "
             f"{spec.bias.reference * 1e6:.3g} uA, the tail of {current['tail'] * 1e6:.3g} uA that ugf at {worst} "
             f"sets, the top sources of {(current['top_a'] + current['top_b']) * 1e6:.3g} uA that carry the "
             f"folding branches, and the bias branches of {bias * 1e6:.3g} uA, with {_supply_knob_words(knobs)}")
    raised = [f"{SUPPLY_KNOBS[key][0]} can't go lower, since one step lower misses {reason}"
              for key, reason in reasons.items()]
    least = [SUPPLY_KNOBS[key][0] for key in SUPPLY_KNOBS if key not in reasons]
    if raised:
        words += "; " + "; ".join(raised)
    if least:
        words += f"; {_listed(least)} {'is' if len(least) == 1 else 'are'} at the least the search allows"
    return words + ("; every branch is made of units of half of bias.reference, so a lower bias.reference "
                    "lowers them all")


def size(spec, folder="build", tables_folder=None, log=print):
    folder = Path(folder)
    tables = Tables(spec, folder / "tables" if tables_folder is None else tables_folder)
    corners = spec.limits.corners
    nominal = [corner for corner in corners if corner.cap == "nom"]
    if not nominal:
        raise SizingError(f"{spec.limits.path}: no corner of nominal capacitance to size the MIM unit at")
    cache = tables.folder / "passives"
    side = unit_side(spec.model_library, nominal[0], spec.capacitors.mim_unit, folder / "sizer" / "mim", cache)
    log(f"sizer: MIM unit of {side:g} um a side at {nominal[0].name}")
    plate = plate_resistor(max(spec.capacitors.sensor_base + spec.sensor.delta_max, spec.capacitors.reference))
    loads = {corner.name: passives(spec.model_library, corner, side, spec.topology.switch_finger,
                                   spec.bias.common_mode, plate, folder / "sizer" / corner.name, cache)
             for corner in (*corners, *spec.crossings)}
    log(f"sizer: switches and plate resistor at {len(loads)} corners and crossings")
    ugf_target = _limit(spec, "ugf")[0]

    # current at the starting choice, then the choice, then the current again
    fingers, density, _, _ = _size_current(spec, START, tables, loads, ugf_target)
    log(f"sizer: tail of {fingers} fingers at the starting lengths")
    knobs, ties = _choose(spec, tables, loads, fingers, density)
    log(f"sizer: lengths and cascode shares chosen, {_knob_words(knobs, 'n')}; {_knob_words(knobs, 'p')}; "
        f"{_chain_words(knobs.vbn2_split)}")
    fingers, density, gm_id, worst = _size_current(spec, knobs, tables, loads, ugf_target)
    log(f"sizer: tail of {fingers} fingers at the chosen lengths, sized at {worst}")
    least, reasons = _least_supply(spec, tables, loads, knobs, fingers, density)
    if least != knobs:
        knobs = least
        fingers, density, gm_id, worst = _size_current(spec, knobs, tables, loads, ugf_target)
    log(f"sizer: least supply with {_supply_knob_words(knobs)}, tail of {fingers} fingers")
    knobs = _startup(spec, tables, knobs, fingers, density)
    log(f"sizer: start-up device at L = {knobs.startup_length:g} um")

    # The gm/ID target holds at the sized point; the drawn pair, rounded up, may lie above it.
    exact = design_points(spec, knobs, fingers, density)
    targets = [miss for corner in spec.limits.corners
               for miss in _gm_id_misses(spec, tables, predict(spec, exact, tables, corner, loads[corner.name]))]

    # predictions of the drawn fingers
    design = draw(spec, exact, tables, spec.limits.corner(worst))
    points = drawn_points(exact, design)
    predictions, crossings = _predict_all(spec, points, tables, loads)
    log(f"sizer: drawn and predicted at {len(predictions)} corners and {len(crossings)} crossings")

    misses = [miss for prediction in predictions.values() for miss in _saturation_misses(prediction)[0]]
    failures, notes = _row_misses(spec, predictions)
    if any(failure.startswith("supply_current ") for failure in failures):
        failures.append(_supply_words(spec, points, worst, knobs, reasons))
    if targets or misses or failures:
        raise SizingError("the specification can't be met:\n  " + "\n  ".join(targets + misses + failures))
    drawn = [f"{miss} when drawn at {design.device('in_b').fingers} fingers a side"
             for prediction in predictions.values() for miss in _gm_id_misses(spec, tables, prediction)]
    saturated = [miss for prediction in predictions.values() for miss in _saturation_misses(prediction)[1]]
    crossed = [f"crossing {miss}" for prediction in crossings.values() for group in _saturation_misses(prediction)
               for miss in group]
    limit = _gain_target(spec)[0]
    crossed += [f"crossing {name}: dc_gain: predicted {prediction.gain_db:.3g} dB, "
                f"{limit - prediction.gain_db:.3g} dB below the limit of {limit:g} dB"
                for name, prediction in crossings.items() if prediction.gain_db < limit]
    notes = crossed + saturated + drawn + ties + notes
    coefficients = mismatch(spec.model_library, nominal[0], spec.topology.switch_finger, spec.bias.common_mode,
                            folder / "sizer" / "mismatch", cache)
    offset = offset_budget(spec, design, predictions[nominal[0].name], coefficients, side)
    noises = {name: noise_prediction(spec, points, prediction, tables) for name, prediction in predictions.items()}
    return Sizing(spec, knobs, points, design, predictions, crossings, worst, side, plate, gm_id, tuple(notes),
                  reasons, offset, noises)


# ------------------------------------------------------------------------------
# Offset budget
# ------------------------------------------------------------------------------
# The residual offset after auto-zero, referred to capacitance, as the offset bench
# takes it: the mean output step at dC = 0 over the step of one femtofarad. The OTA's
# input offset is stored on the capacitors in the sample phase; what finite gain
# leaves of it, Vos / (1 + A), is counted as if it did not cancel between the phases.
# Each switch's pass fingers give half their channel charge to the held side and its
# dummy takes it back, so the injection has no mean, and its spread is each finger's
# gate capacitance times its VTH mismatch, an upper estimate since the gate capacitance
# holds the overlaps. Cref's units spread as the kit's MIM model gives, against a
# sensor at exactly C0.

@dataclasses.dataclass(frozen=True)
class OffsetBudget:
    corner: str
    input_offset: float    # sigma of the OTA's input offset, V
    residual: float        # sigma of what auto-zero leaves of it, V
    finite_gain: float     # sigma of the residual's charge over VDD, F
    injection: float       # sigma of the two switches' charge over VDD, F
    reference: float       # sigma of Cref, F
    mean: float            # F
    sigma: float           # F
    total: float           # |mean| + 3 sigma, F


# The devices whose VTH mismatch the input pair sees, each with the device whose gm
# refers it to the input.
OFFSET_DEVICES = ("in_a", "in_b", "sink_a", "sink_b", "top_a", "top_b")


def _vth_sigma(coefficients, kind, width, length, fingers=1):
    return coefficients.vth[kind] / math.sqrt(width * length * fingers)


def offset_budget(spec, design, prediction, coefficients, side):
    """The predicted residual offset at a corner, from the kit's mismatch coefficients."""
    devices, vdd = prediction.devices, prediction.corner.vdd
    pair = devices["in_b"].gm
    spread = 0.0
    for name in OFFSET_DEVICES:
        device = design.device(name)
        sigma = _vth_sigma(coefficients, device.type, design.finger_width, device.length, device.fingers)
        spread += (devices[name].gm / pair * sigma) ** 2
    input_offset = math.sqrt(spread)
    residual = input_offset / (1 + 10 ** (prediction.gains["vcm"] / 20))
    summing = spec.capacitors.sensor_base + prediction.reference + prediction.integrator + prediction.summing
    finite_gain = summing * residual / vdd

    charge = 0.0
    for device in SWITCH.devices:
        share = 0.5 if device.name.startswith("pass") else 1.0
        sigma = _vth_sigma(coefficients, device.type, SWITCH.finger_width, device.length)
        charge += device.fingers * (share * coefficients.switch_gate[device.type] * sigma) ** 2
    injection = math.sqrt(2 * charge) / vdd

    unit = prediction.passive.unit
    reference = unit * coefficients.mim / (side + coefficients.mim_grow) * math.sqrt(spec.capacitors.reference_units)
    sigma = math.sqrt(finite_gain ** 2 + injection ** 2 + reference ** 2)
    return OffsetBudget(prediction.corner.name, input_offset, residual, finite_gain, injection, reference, 0.0,
                        sigma, 3 * sigma)


# ------------------------------------------------------------------------------
# Noise prediction
# ------------------------------------------------------------------------------
# The OTA's input noise is the drain noise of the pair, the sinks and the top sources,
# each finger's thermal and flicker density from the tables, over the pair's gm. In
# the transfer loop it reaches out through 1 / beta and the loop's single pole at its
# crossover. From the end of the sample phase to the end of the transfer it is sampled
# twice, and the charge moved holds the difference, which weights its power by
# 4 sin2(pi f dt). The two switches add kT C each as they open.

BOLTZMANN      = 1.380649e-23
NOISE_DECADES  = (0, 9)        # 1 Hz to 1 GHz
NOISE_POINTS   = 40            # a decade


@dataclasses.dataclass(frozen=True)
class NoisePrediction:
    corner: str
    white: float           # input density at 1 MHz, V2/Hz
    low: float             # input density at 1 kHz, V2/Hz
    ota: float             # the OTA's noise of one transfer over VDD, F
    sampled: float         # the switches' kT C over VDD, F
    total: float           # F


def input_density(points, prediction, tables, frequency):
    """The OTA's input noise density at a frequency, V2/Hz."""
    corner = prediction.corner
    spread = 0.0
    for name in OFFSET_DEVICES:
        device = prediction.devices[name]
        table = tables.get(points[name].type, corner)
        thermal, flicker = (table.lookup(quantity, points[name].length, device.vgs, device.vds, device.vsb)
                            for quantity in ("sth", "sfl"))
        spread += points[name].fingers * (thermal + flicker / frequency)
    return spread / prediction.devices["in_b"].gm ** 2


def transfer_variance(white, flicker, gain, crossover, interval):
    """Variance at out, V2, of an input noise of white + flicker / f V2/Hz through `gain` and
    a single pole at `crossover`, sampled twice `interval` apart."""
    low, high = NOISE_DECADES
    frequencies = [10 ** (low + index / NOISE_POINTS) for index in range((high - low) * NOISE_POINTS + 1)]
    weighted = [(white + flicker / frequency) * gain ** 2 / (1 + (frequency / crossover) ** 2)
                * 4 * math.sin(math.pi * frequency * interval) ** 2 for frequency in frequencies]
    return sum((after - before) * (first + second) / 2 for before, after, first, second
               in zip(frequencies, frequencies[1:], weighted, weighted[1:]))


def noise_prediction(spec, points, prediction, tables):
    vdd = prediction.corner.vdd
    interval = spec.clock.phase + spec.clock.non_overlap
    summing = spec.capacitors.sensor_base + prediction.reference + prediction.summing
    gain = (summing + prediction.integrator) / prediction.integrator
    white = input_density(points, prediction, tables, 1e6)
    flicker = (input_density(points, prediction, tables, 1e3) - white) * 1e3
    variance = transfer_variance(white, flicker, gain, prediction.block_crossover, interval)
    ota = math.sqrt(variance) * prediction.integrator / vdd
    sampled = math.sqrt(BOLTZMANN * (prediction.corner.temp + 273.15) * (summing + prediction.integrator)) / vdd
    return NoisePrediction(prediction.corner.name, white, white + flicker / 1e3, ota, sampled, math.hypot(ota, sampled))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
# Every device is drawn from its operating point at the sizing corner: its gm/ID
# there gives the current a finger, and its current over that gives its fingers.

def _fingers(name, exact):
    """Whole fingers of a device: the pair up to a unit of four a side, the tail up to an
    even count, and the rest to the nearest count. A count within 1e-6 of a whole one is
    taken as that count, so that a mirror's exact ratio is not rounded up by noise."""
    exact = round(exact) if abs(exact - round(exact)) < 1e-6 else exact
    if name in PAIR:
        return PAIR_UNIT * max(1, math.ceil(exact / PAIR_UNIT))
    if name == "tail":
        return 2 * max(1, math.ceil(exact / 2))
    return max(1, round(exact))


def drawn_points(points, design):
    """The points with the pair's current spread over its drawn fingers.

    The pair is the one device whose drawn count departs from its exact one, since it
    is rounded up to whole units; every other count follows from its current, so its
    point already describes what is drawn, and the prediction check guards the step
    that draws it."""
    drawn = dict(points)
    for name in PAIR:
        point = points[name]
        drawn[name] = dataclasses.replace(point, density=point.current / design.device(name).fingers)
    return drawn


def draw(spec, points, tables, corner):
    _, devices = operating_points(points, tables, corner, spec.bias.common_mode,
                                  spec.bias.common_mode * corner.vdd)
    fingers = {}
    for name, point in points.items():
        if name in CHAIN or not point.current:
            continue
        device = devices[name]
        table = tables.get(point.type, corner)
        vgs = table.vgs_at(device.gm_id, point.length, device.vds, device.vsb)
        gm = table.lookup("gm", point.length, vgs, device.vds, device.vsb)
        per_finger = gm / device.gm_id
        fingers[name] = _fingers(name, point.current / per_finger)
    for name in CHAIN:
        fingers[name] = round(points[name].fingers)
    fingers["startup"] = 1

    # Two dummy fingers end each row of the pair, which lies in one row at four fingers a side.
    fingers["in_dummy"] = 2 if fingers["in_a"] == PAIR_UNIT else 4

    parts = []
    for name, kind, drain, gate, source, body in TOPOLOGY:
        point = points[name]
        parts.append(Device(name, kind, fingers[name], point.length, drain, gate, source, body,
                            current=point.current, bias=devices[name].vgs))
    return Design(OTA_CELL, OTA_PORTS, spec.topology.device_finger, tuple(parts))


# ------------------------------------------------------------------------------
# Predictions file
# ------------------------------------------------------------------------------

def _corner_record(prediction):
    corner = prediction.corner
    return {
        "process": corner.process, "vdd_v": corner.vdd, "temp_c": corner.temp, "res": corner.res, "cap": corner.cap,
        "range_v": list(prediction.range),
        "ends_v": list(prediction.ends),
        "gain_db": prediction.gain_db,
        "gain_vcm_db": prediction.gains["vcm"],
        "gain_low_db": prediction.gains["low"],
        "gain_high_db": prediction.gains["high"],
        "mim_unit_f": prediction.unit,
        "saturation_v": {check: ratio for check, ratio in prediction.saturation.items()},
        "nodes_v": prediction.nodes,
        "devices": {name: dataclasses.asdict(device) | {"gm_id": device.gm_id}
                    for name, device in prediction.devices.items()},
        "startup": {"vgs_v": prediction.startup.vgs, "vds_v": prediction.startup.vds,
                    "vsb_v": prediction.startup.vsb, "current_bound_a": prediction.startup.bound},
    }


def _bench_record(spec, side, plate):
    return {"c0_f": spec.capacitors.sensor_base, "delta_min_f": spec.sensor.delta_min,
            "delta_max_f": spec.sensor.delta_max, "reference_units": spec.capacitors.reference_units,
            "integrator_units": spec.capacitors.integrator_units, "mim_side_um": side,
            "plate_resistor_um": list(plate)}


def predictions_record(sizing, netlist):
    devices = {device.name: {"type": device.type, "fingers": device.fingers, "width_um": sizing.design.finger_width,
                             "length_um": device.length, "current_a": device.current, "vgs_v": device.bias}
               for device in sizing.design.devices}
    corners = {}
    for name, prediction in sizing.predictions.items():
        corners[name] = _corner_record(prediction) | {
            "gm_s": prediction.gm,
            "ugf_hz": prediction.ugf,
            "phase_margin_deg": prediction.phase_margin,
            "loop_ugf_hz": prediction.crossover,
            "poles_hz": prediction.poles,
            "delays_s": prediction.delays,
            "slew_v_per_us": prediction.slew * 1e-6,
            "settling_us": prediction.settling * 1e6,
            "block_phase_margin_deg": prediction.block_phase_margin,
            "block_loop_ugf_hz": prediction.block_crossover,
            "block_settling_us": prediction.block_settling * 1e6,
            "sample_phase_margin_deg": prediction.sample_phase_margin,
            "sample_loop_ugf_hz": prediction.sample_crossover,
            "switch_ohm": prediction.passive.switch,
            "plate_resistance_ohm": prediction.plate,
            "supply_a": prediction.supply,
            "beta": prediction.beta,
            "load_f": prediction.load,
            "summing_f": prediction.summing,
            "output_f": prediction.output,
        }
    return {
        "format": FORMAT,
        "cell": sizing.design.cell,
        "netlist": netlist,
        "spec": str(sizing.spec.path),
        "sizing_corner": sizing.sizing_corner,
        "pair_gm_id": sizing.pair_gm_id,
        "knobs": dataclasses.asdict(sizing.knobs),
        "bench": _bench_record(sizing.spec, sizing.unit_side, sizing.plate),
        "notes": list(sizing.notes),
        "devices": devices,
        "corners": corners,
        "crossings": {name: _corner_record(prediction) for name, prediction in sizing.crossings.items()},
        "offset": _offset_record(sizing.offset),
        "noise": {name: _noise_record(noise, sizing.predictions[name].integrator)
                  for name, noise in sizing.noise.items()},
    }


def _noise_record(noise, integrator):
    return {"integrator_f": integrator, "input_1mhz_nv_rthz": math.sqrt(noise.white) * 1e9, "input_1khz_nv_rthz": math.sqrt(noise.low) * 1e9,
            "c_noise_ota_af": noise.ota * 1e18, "c_noise_ktc_af": noise.sampled * 1e18,
            "c_noise_rms_af": noise.total * 1e18}


def _offset_record(budget):
    return {"corner": budget.corner, "input_offset_v": budget.input_offset, "residual_v": budget.residual,
            **{f"{name}_ff": getattr(budget, name) * 1e15
               for name in ("finite_gain", "injection", "reference", "mean", "sigma", "total")}}


def summary_lines(sizing):
    fingers = {device.name: device.fingers for device in sizing.design.devices}
    knobs = sizing.knobs
    lines = [f"sizer: sized at {sizing.sizing_corner}, pair at gm/ID {sizing.pair_gm_id:.2f}, "
             f"{fingers['in_a']} fingers a side, tail {fingers['tail']} fingers, sinks {fingers['sink_a']}, "
             f"sources at L = {knobs.nmos_length:g} um (n) and {knobs.pmos_length:g} um (p), cascodes at "
             f"L = {knobs.ncascode_length:g} um and {knobs.pcascode_length:g} um with "
             f"{knobs.ncascode_share} and {knobs.pcascode_share} fingers a unit current, vbp2 diode of "
             f"{knobs.vbp2_split[1]} fingers on {knobs.vbp2_split[0]} sink fingers, vbn2 chain of "
             f"{knobs.vbn2_split[0]} unit currents on {knobs.vbn2_split[1]} fingers an element"]
    for name, prediction in sizing.predictions.items():
        low, high = prediction.range
        gain = prediction.gains
        lines.append(f"sizer: {name:8s} gain {gain['low']:6.2f} dB at {prediction.ends[0]:.3f} V, {gain['vcm']:6.2f} dB at "
                     f"VCM, {gain['high']:6.2f} dB at {prediction.ends[1]:.3f} V")
        lines.append(f"sizer: {name:8s} UGF {prediction.ugf / 1e6:5.2f} MHz  "
                     f"PM {prediction.phase_margin:5.1f} deg  settling {prediction.settling * 1e6:5.2f} us  "
                     f"supply {prediction.supply * 1e6:5.2f} uA  range {low:.3f} V to {high:.3f} V")
        lines.append(f"sizer: {name:8s} block loop PM {prediction.block_phase_margin:5.1f} deg at "
                     f"{prediction.block_crossover / 1e6:5.2f} MHz  block settling {prediction.block_settling * 1e6:5.2f} us  "
                     f"plate resistor {prediction.plate / 1e3:5.1f} kOhm")
        lines.append(f"sizer: {name:8s} sample loop PM {prediction.sample_phase_margin:5.1f} deg at "
                     f"{prediction.sample_crossover / 1e6:5.2f} MHz  sample switch {prediction.passive.switch / 1e3:5.1f} kOhm  "
                     f"start-up device below {prediction.startup.bound * 1e12:.3g} pA at VGS {prediction.startup.vgs:+.3f} V")
    budget = sizing.offset
    lines.append(f"sizer: {budget.corner:8s} offset budget {budget.total * 1e15:.3g} fF as mean and 3 sigma: Cref "
                 f"{budget.reference * 1e15:.3g} fF, switches {budget.injection * 1e15:.3g} fF, finite gain "
                 f"{budget.finite_gain * 1e15:.2g} fF, each one sigma")
    lines += [f"sizer: note: {note}" for note in sizing.notes]
    return lines
