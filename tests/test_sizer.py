# ------------------------------------------------------------------------------
# test_sizer.py    Folded-cascode sizer on the default specification
# ------------------------------------------------------------------------------

import cmath
import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from hastesizer import check, ngspice, sizer
from hastesizer.cli import main
from hastesizer.gmid import SizingError, TableError
from hastesizer.passives import mismatch
from hastesizer.spec import load_spec

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "sizer"
SPEC  = ROOT / "specs" / "humidity_frontend.toml"


def spec():
    return load_spec(SPEC)


# ------------------------------------------------------------------------------
# Default design
# ------------------------------------------------------------------------------

def test_targets_at_the_worst_corner(sizing):
    hot = sizing.predictions["ss_hot"]
    assert sizing.sizing_corner == "ss_hot"
    assert hot.ugf >= 1.2 * 2e6
    assert hot.gain_db >= 76.0
    assert all(prediction.supply <= 8e-6 for prediction in sizing.predictions.values())
    assert all(prediction.phase_margin >= 72 for prediction in sizing.predictions.values())
    assert all(prediction.settling <= 2.0e-6 for prediction in sizing.predictions.values())


def test_output_range_by_hand(sizing):
    # tt: a 249.985 fF unit gives Cref = 499.970 fF and Cint = 1499.909 fF, so
    # dVmax = (100 fF + 0.030 fF) x 3.3 V / 1499.909 fF = 0.220080 V and the low end is
    # 1.65 V - 0.55 V - 0.220080 V - 0.020 V.
    # ss_hot: a 283.490 fF unit gives Cref = 566.980 fF, Cint = 1700.941 fF and
    # dVmax = 166.980 fF x 3.0 V / 1700.941 fF = 0.294509 V.
    tt, hot = sizing.predictions["tt"], sizing.predictions["ss_hot"]
    assert tt.unit == pytest.approx(249.985e-15, abs=0.01e-15)
    assert hot.unit == pytest.approx(283.490e-15, abs=0.01e-15)
    assert tt.range == pytest.approx((0.859920, 2.440080), abs=2e-6)
    assert hot.range == pytest.approx((0.685491, 2.314509), abs=2e-6)


def test_gain_over_the_range_meets_its_target_and_saturation_is_noted(sizing):
    # findings X3 and Z3: the output stacks are judged by their gain at the end points,
    # and ID/gds below 5 V is a note
    for name, prediction in sizing.predictions.items():
        assert set(prediction.gains) == {"low", "vcm", "high"}
        assert prediction.gain_db == min(prediction.gains.values()) >= 76.0, name
        for check, ratio in prediction.saturation.items():
            assert not isinstance(ratio, str), (name, check)
            noted = any(note.startswith(f"{name}: {check}: ID/gds") for note in sizing.notes)
            assert noted == (ratio < sizer.SATURATION), (name, check)


def test_gain_at_an_end_point_by_hand():
    # gm1 = 10 uS; down: ncas gm 8 uS, gds 2 nS over a sink and pair of 50 nS, 80.52 GOhm,
    # beside 0.2 nS of its substrate current; up: pcas gm 9 uS, gds 1 nS over a top of
    # 40 nS, 226.0 GOhm; 10 uS / (12.42 pS + 4.42 pS + 200 pS) is 93.3 dB, and 115.5 dB
    # without the substrate current
    def device(gm=0.0, gds=0.0, gsub=0.0):
        return sizer.Operating(1e-6, 1.0, 1.0, 0.0, gm, gds, 0.0, *[0.0] * 7, gsub)
    devices = {"in_b": device(10e-6, 10e-9), "sink_b": device(gds=40e-9), "ncas_b": device(8e-6, 2e-9, 0.2e-9),
               "pcas_b": device(9e-6, 1e-9), "top_b": device(gds=40e-9)}
    down = 1 / 2e-9 + 1 / 50e-9 + 8e-6 / 2e-9 / 50e-9
    up = 1 / 1e-9 + 1 / 40e-9 + 9e-6 / 1e-9 / 40e-9
    expected = 20 * math.log10(10e-6 / (1 / down + 1 / up + 0.2e-9))
    assert sizer.output_gain(devices) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(93.28, abs=0.01)
    without = dict(devices, ncas_b=device(8e-6, 2e-9))
    assert sizer.output_gain(without) == pytest.approx(115.47, abs=0.01)


def test_end_point_without_an_operating_point_counts_as_no_gain(sizing, build_folder):
    prediction = sizing.predictions["tt"]
    tables = sizer.Tables(spec(), build_folder / "tables")
    found = sizer.gains(sizing.points, tables, prediction.corner, 0.5, (-0.5, 5.0))
    assert found["low"] == 0.0 and found["high"] == 0.0 and found["vcm"] > 80


def test_crossings_are_sized_and_their_misses_noted(sizing):
    assert sorted(sizing.crossings) == sorted(crossing.name for crossing in spec().crossings)
    noted = [note for note in sizing.notes if note.startswith("crossing ")]
    for name, prediction in sizing.crossings.items():
        low, high, _ = sizer.output_range(spec(), prediction.corner, prediction.unit)
        assert prediction.range == (low, high)
        for check, ratio in prediction.saturation.items():
            missed = isinstance(ratio, str) or ratio < sizer.SATURATION
            assert missed == any(note.startswith(f"crossing {name}: {check}:") for note in noted)


def test_pair_at_its_gm_id_target(sizing, build_folder):
    hot = sizing.predictions["ss_hot"]
    pair = hot.devices["in_b"]
    table = sizer.Tables(spec(), build_folder / "tables").get("pfet", hot.corner)
    ceiling = table.ceiling(sizer.LENGTHS["pair"], pair.vds, 0.0)
    # The target holds at the sized point; the pair, rounded up, lies a little above it.
    assert sizing.pair_gm_id <= sizer.CEILING_SHARE * ceiling * 1.001
    assert sizing.pair_gm_id <= pair.gm_id <= sizing.pair_gm_id * 1.05
    assert (pair.gm_id > sizer.CEILING_SHARE * ceiling) == any("in_b: gm/ID" in note for note in sizing.notes)


def test_sinks_carry_the_whole_tail(sizing):
    points = sizing.points
    assert points["sink_b"].current >= points["tail"].current
    assert points["sink_b"].current - points["in_b"].current >= points["in_b"].current
    for prediction in sizing.predictions.values():
        tail = prediction.devices["tail"].current
        assert tail == pytest.approx(points["tail"].current, rel=0.06)
        assert prediction.slew == pytest.approx(min(tail, prediction.devices["sink_b"].current) / prediction.load)


def test_limit_that_the_limits_file_lacks_fails():
    with pytest.raises(SizingError, match="no row no_such_row, which the sizer predicts"):
        sizer._limit(spec(), "no_such_row")


def test_whole_fingers(sizing):
    design = sizing.design
    unit = spec().bias.reference / sizer.REFERENCE_FINGERS
    assert design.device("in_a").fingers % sizer.PAIR_UNIT == 0
    assert design.device("in_a").fingers == design.device("in_b").fingers
    assert design.device("tail").fingers % 2 == 0
    assert design.device("in_dummy").fingers == (2 if design.device("in_a").fingers == 4 else 4)
    for name in ("tail", "sink_a", "sink_b", "top_a", "top_b", "ref", "vbp1_sink", "vbp1_diode", "vbn2_source",
                 "vbp2_sink"):
        device = design.device(name)
        assert device.fingers * unit == pytest.approx(device.current), name
    pair = design.device("in_a")
    assert pair.current / pair.fingers == pytest.approx(sizing.points["in_a"].density, rel=0.2)


def test_supply_is_the_sum_of_the_branches(sizing, build_folder):
    """The prediction sums the branches as their mirrors give them; the drawn branches
    sum to the design's supply."""
    points = sizing.points
    specification = spec()
    tables = sizer.Tables(specification, build_folder / "tables")
    mirrored = sizer.mirrored(points, tables, specification.limits.corner("tt"), specification.bias.common_mode)
    branches = ["vbp1_diode", "vbn2_source", "vbp2_diode", "tail", "top_a", "top_b"]
    expected = specification.bias.reference + sum(mirrored[name].current for name in branches)
    assert sizing.predictions["tt"].supply == pytest.approx(expected)
    knobs = sizing.knobs
    assert points["vbp2_diode"].current == pytest.approx(knobs.vbp2_split[0] * 0.25e-6)
    assert points["vbp1_diode"].current == pytest.approx(knobs.vbp1_units * 0.25e-6)
    assert points["vbn2_source"].current == pytest.approx(knobs.vbn2_split[0] * 0.25e-6)
    drawn = specification.bias.reference + sum(points[name].current for name in branches)
    assert drawn == pytest.approx(0.5e-6 + points["vbp1_diode"].current + points["vbn2_source"].current
                                  + points["vbp2_diode"].current
                                  + points["tail"].current * (1 + knobs.cascode_current_share))


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

def long_phases():
    """The default specification at 100 kHz, whose phases leave the settling row binding."""
    default = spec()
    return dataclasses.replace(default, clock=dataclasses.replace(default.clock, frequency=100e3, phase=4.95e-6))


def predicted(**changes):
    figures = dict(supply=5e-6, gain_db=85.0, ugf=3e6, phase_margin=80.0, block_phase_margin=80.0,
                   sample_phase_margin=80.0, block_settling=1e-6)
    figures.update(changes)
    return {"tt": SimpleNamespace(corner=SimpleNamespace(name="tt"), **figures)}


@pytest.mark.parametrize("field, value, row, words", [
    ("supply",       10.01e-6, "supply_current", "above the limit of 10 uA"),
    ("gain_db",      69.99,    "dc_gain",        "below the limit of 70 dB"),
    ("ugf",          1.999e6,  "ugf",            "below the limit of 2 MHz"),
    ("phase_margin", 59.9,     "phase_margin",   "below the limit of 60 deg"),
    ("block_phase_margin", 59.9, "phase_margin", "below the limit of 60 deg"),
    ("block_settling", 2.501e-6, "settling",     "above the limit of 2.5 us"),
    ("sample_phase_margin", 59.9, "phase_margin_sample", "below the limit of 60 deg"),
])
def test_just_past_a_limit(field, value, row, words):
    failures, _ = sizer._row_misses(long_phases(), predicted(**{field: value}))
    assert len(failures) == 1 and failures[0].startswith(f"{row} at tt: ") and words in failures[0]


@pytest.mark.parametrize("field, value, row, words", [
    ("supply",       9.99e-6,  "supply_current", "over the design target of 8 uA"),
    ("gain_db",      75.99,    "dc_gain",        "short of the design target of 76 dB"),
    ("ugf",          2.39e6,   "ugf",            "short of the design target of 2.4 MHz"),
    ("phase_margin", 71.9,     "phase_margin",   "short of the design target of 72 deg"),
    ("block_phase_margin", 71.9, "phase_margin", "short of the design target of 72 deg"),
    ("block_settling", 2.01e-6,  "settling",     "over the design target of 2 us"),
    ("sample_phase_margin", 71.9, "phase_margin_sample", "short of the design target of 72 deg"),
])
def test_inside_a_limit_short_of_its_target(field, value, row, words):
    failures, notes = sizer._row_misses(long_phases(), predicted(**{field: value}))
    assert failures == [] and len(notes) == 1 and notes[0].startswith(f"{row} at tt: ") and words in notes[0]


def test_targets_met():
    assert sizer._row_misses(long_phases(), predicted(supply=7.99e-6, gain_db=76.01, ugf=2.41e6, phase_margin=72.1,
                                               block_phase_margin=72.1, sample_phase_margin=72.1,
                                               block_settling=1.99e-6)) == ([], [])


# At the default clock the output has 2.45 us less 100 ns and two 3 ns edges,
# 2.344 us, to settle in after the plates move, and its design target is 1.8752 us.

@pytest.mark.parametrize("settling, failed", [(2.3441e-6, True), (2.3439e-6, False)])
def test_settling_just_past_the_clock(settling, failed):
    failures, notes = sizer._row_misses(spec(), predicted(block_settling=settling + 100e-9))
    if failed:
        assert len(failures) == 1 and failures[0].startswith("settling at tt: ")
        assert "above the clock's 2.344 us, clock.phase of 2.45 us" in failures[0]
        assert "clock.plate_delay of 100 ns and two switch edges of 3 ns" in failures[0]
    else:
        assert failures == [] and "over the design target of 1.88 us" in notes[-1]


def test_fast_clock_refuses_the_default_design(sizing):
    """At 1 MHz with phases of 0.45 us the output has 0.344 us, and the design needs more."""
    default = spec()
    fast = dataclasses.replace(default, clock=dataclasses.replace(default.clock, frequency=1e6, phase=0.45e-6))
    failures, _ = sizer._row_misses(fast, sizing.predictions)
    assert failures and all("the clock's 0.344 us, clock.phase of 0.45 us" in line for line in failures)
    assert {line.split(":")[0] for line in failures} == {"settling at tt", "settling at ss_hot", "settling at ff_cold"}


@pytest.mark.parametrize("network, block", [(59.0, 61.0), (61.0, 59.0)])
def test_phase_margin_row_takes_the_lesser_loop(network, block):
    failures, _ = sizer._row_misses(spec(), predicted(phase_margin=network, block_phase_margin=block))
    assert len(failures) == 1 and "predicted 59 deg" in failures[0]


def test_spec_that_cannot_be_met_writes_nothing(tables, tmp_path, capsys):
    out = tmp_path / "build"
    out.mkdir()
    (out / "tables").symlink_to(tables, target_is_directory=True)
    assert main(["build", str(CASES / "low_supply.toml"), "--out", str(out), "--no-layout"]) == 2
    error = capsys.readouterr().err
    assert "the specification can't be met" in error
    assert "supply_current at tt: predicted" in error and "above the limit of 3 uA" in error
    # The passive runs are kept in the table cache, so a run folder need not be left either.
    assert {path.name for path in out.iterdir()} <= {"sizer", "tables"}


# ------------------------------------------------------------------------------
# Refusals that name their cause
# ------------------------------------------------------------------------------

NEAREST = ("hastesizer: dc_gain: no source length, cascode length or cascode share of the nfet side holds the "
           "gain at VCM and at the low end point at every corner; the nearest choice, nfet sources at L = ")
WIDER   = ("is wider than the output stacks hold, and more capacitors.integrator_units, a narrower sensor range "
           "(sensor.delta_min, sensor.delta_max) or a higher VDD at ")


@pytest.mark.parametrize("case, expected", [
    ("saturation_short", [NEAREST, "misses worst at ss_hot: gain 66.73 dB, 9.27 dB short of the design target of "
                          "76 dB"]),
    ("range_unsettled",  [NEAREST, "misses worst at ss_hot: gain 45.77 dB, 30.23 dB short of the design target"]),
    ("range_off_table",  [NEAREST, "misses worst at ff_cold: out at low edge: the nfet output stack finds no "
                          "operating point in the tables there", "the output range at ff_cold, -1.804 V to 5.404 V, "
                          + WIDER + "ff_cold narrows it"]),
    ("light_load_fast_clock", ["hastesizer: the specification can't be met:",
                               "settling at ss_hot: predicted 1.8 us, 0.705 us above the clock's 1.094 us, "
                               "clock.phase of 1.2 us less clock.plate_delay of 100 ns and two switch edges of 3 ns"]),
])
def test_refusal_names_its_cause(case, expected, tables, tmp_path, capsys):
    # finding Y1: a lookup outside a table is never the message that a user sees
    out = tmp_path / "build"
    out.mkdir()
    (out / "tables").symlink_to(tables, target_is_directory=True)
    assert main(["build", str(CASES / f"{case}.toml"), "--out", str(out), "--no-layout"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(expected[0]), error
    for words in expected[1:]:
        assert words in error, error
    assert "outside the table" not in error and " vds = " not in error and " vsb = " not in error


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------
# finding Y2: the default design drew 6.02 uA when it was refused against a 6 uA
# row. The search of the bias and folding branches brings it to 5.50 uA, the floor of
# the default limits: at 5 uA the refusal names the vbp2 branch, whose one-unit setting
# misses dc_gain, and a reference of half the default's builds at 4.25 uA.

@pytest.mark.parametrize("case, status, words", [
    ("supply_6ua", 0, ["sizer: note: supply_current at ss_hot: predicted 5.5 uA, 0.701 uA over the design target "
                       "of 4.8 uA"]),
    ("supply_5ua", 2, ["supply_current at ss_hot: predicted 5.5 uA, 0.501 uA above the limit of 5 uA",
                       "supply_current: the least supply that holds every other row is the reference of 0.5 uA, "
                       "the tail of 2 uA that ugf at ss_hot sets, the top sources of 2 uA that carry the folding "
                       "branches, and the bias branches of 1 uA",
                       "the vbp2 branch can't go lower, since one step lower misses dc_gain at ss_hot",
                       "the vbp1 branch, the vbn2 branch and the folding branches are at the least the search "
                       "allows"]),
    ("reference_0p25ua", 0, ["sizer: ss_hot   UGF  2.72 MHz", "supply  4.25 uA"]),
])
def test_supply_cases(case, status, words, tables, tmp_path, capsys):
    out = tmp_path / "build"
    out.mkdir()
    (out / "tables").symlink_to(tables, target_is_directory=True)
    assert main(["build", str(CASES / f"{case}.toml"), "--out", str(out), "--no-layout"]) == status
    printed = capsys.readouterr()
    for line in words:
        assert line in printed.out + printed.err, printed.out + printed.err


def _supply_search(monkeypatch, misses, vbp1_order=1, vbp2_order=1):
    """_least_supply over a stand-in for the rows: misses maps a branch setting, as
    (vbp1 units, vbp2 units, vbn2 units, cascode share), to the row it misses."""
    unit = 0.25e-6
    monkeypatch.setattr(sizer, "VBP1_UNITS", sizer.VBP1_UNITS[::vbp1_order])
    monkeypatch.setattr(sizer, "SUPPLY_VBP2_SPLITS", sizer.SUPPLY_VBP2_SPLITS[::vbp2_order])
    monkeypatch.setattr(sizer, "_held_crossings", lambda *arguments: set())

    def first_miss(spec, tables, loads, points, held):
        side = points["in_a"].current
        setting = (round(points["vbp1_diode"].current / unit), round(points["vbp2_diode"].current / unit),
                   round(points["vbn2_source"].current / unit), round(points["ncas_a"].current / side, 3))
        return misses(setting)

    monkeypatch.setattr(sizer, "_first_miss", first_miss)
    specification = SimpleNamespace(bias=SimpleNamespace(reference=2 * unit))
    chosen = dataclasses.replace(sizer.START, vbp1_units=2, vbp2_split=(3, 2), vbn2_split=(1, 2))
    return chosen, sizer._least_supply(specification, None, None, chosen, 8, unit)


@pytest.mark.parametrize("order", [1, -1])
def test_least_supply_takes_the_least_setting_that_holds(monkeypatch, order):
    chosen, (knobs, reasons) = _supply_search(monkeypatch, lambda setting: None, order, order)
    assert (knobs.vbp1_units, knobs.vbp2_split, knobs.cascode_current_share) == (1, (1, 1), 1.0)
    assert knobs.vbn2_split == chosen.vbn2_split
    assert reasons == {}


@pytest.mark.parametrize("order", [1, -1])
def test_least_supply_names_the_row_that_holds_a_branch_up(monkeypatch, order):
    def misses(setting):
        vbp1, vbp2, _, _ = setting
        if vbp1 == 1:
            return "phase_margin at tt"
        return "dc_gain at ss_hot" if vbp2 == 1 else None

    _, (knobs, reasons) = _supply_search(monkeypatch, misses, order, -order)
    assert (knobs.vbp1_units, knobs.vbp2_split[0]) == (2, 2)
    assert reasons == {"vbp1_units": "phase_margin at tt", "vbp2_split": "dc_gain at ss_hot"}


def test_least_supply_raises_the_folding_share_when_the_least_misses(monkeypatch):
    _, (knobs, reasons) = _supply_search(monkeypatch, lambda setting: "ugf at ss_hot" if setting[3] < 1.5 else None)
    assert knobs.cascode_current_share == 1.5
    assert reasons["cascode_current_share"] == "ugf at ss_hot"


def test_least_supply_keeps_the_chosen_knobs_when_none_holds(monkeypatch):
    chosen, (knobs, reasons) = _supply_search(monkeypatch, lambda setting: "dc_gain at ss_hot")
    assert (knobs, reasons) == (chosen, {})


@pytest.mark.parametrize("side, shares", [(4, [1.0, 1.5, 2.0]), (3, [1.0, 2.0])])
def test_folding_share_takes_whole_unit_currents(side, shares):
    found = sorted({option.cascode_current_share for option in sizer._supply_options(sizer.START, side)})
    assert found == shares


# ------------------------------------------------------------------------------
# Common mode
# ------------------------------------------------------------------------------
# The middle and top of the stated range of bias.common_mode size, and their
# predictions hold against ngspice; the bottom is the default specification.

@pytest.mark.parametrize("case", ["common_mode_0p5125", "common_mode_0p525"])
def test_common_mode_range_sizes_and_checks(case, tables, tmp_path):
    out = tmp_path / "build"
    out.mkdir()
    (out / "tables").symlink_to(tables, target_is_directory=True)
    assert main(["build", str(CASES / f"{case}.toml"), "--out", str(out), "--no-layout"]) == 0
    lines = []
    status = check.run_check(CASES / f"{case}.toml", out / "predictions.json", tmp_path / "work", show=lines.append)
    assert status == 0, lines[-1]


# ------------------------------------------------------------------------------
# Build and numerics
# ------------------------------------------------------------------------------

def test_build_writes_netlist_design_and_predictions(tables, tmp_path, sizing):
    out = tmp_path / "build"
    out.mkdir()
    (out / "tables").symlink_to(tables, target_is_directory=True)
    assert main(["build", str(SPEC), "--out", str(out), "--no-layout"]) == 0
    record = json.loads((out / "predictions.json").read_text())
    assert record["netlist"] == "spice/chargeamp_ota.spice" and (out / record["netlist"]).is_file()
    assert (out / "sizing_report.md").read_text().startswith("<!-- sizing_report.md, written by hastesizer build")
    assert sorted(record["corners"]) == ["ff_cold", "ss_hot", "tt"]
    assert record["corners"]["tt"]["range_v"] == list(sizing.predictions["tt"].range)
    assert {name: entry["fingers"] for name, entry in record["devices"].items()} == {
        device.name: device.fingers for device in sizing.design.devices}
    assert main(["draw", str(out / "design" / "chargeamp_ota.toml"), "--out", str(tmp_path / "again"),
                 "--no-layout"]) == 0
    assert (tmp_path / "again" / "spice" / "chargeamp_ota.spice").read_text() == \
        (out / "spice" / "chargeamp_ota.spice").read_text()


def test_missing_tables(tmp_path):
    with pytest.raises(TableError, match="no table; run hastesizer tables"):
        sizer.Tables(spec(), tmp_path).get("nfet", spec().limits.corners[0])


@pytest.mark.parametrize("low, high, root", [(0.0, 4.0, 1.5), (2.0, 4.0, 2.0), (0.0, 1.0, 1.0)])
def test_bisection(low, high, root):
    assert sizer._bisect(lambda value: value - 1.5, low, high) == pytest.approx(root, abs=1e-9)


def test_pair_current_from_gm_over_gm_id(sizing):
    # ID1 = gm1 / (gm/ID) with gm1 = 2 pi x 1.2 x 2 MHz x C_L at the sizing corner, rounded
    # up to the next whole pair of tail fingers.
    hot = sizing.predictions[sizing.sizing_corner]
    unit = spec().bias.reference / sizer.REFERENCE_FINGERS
    needed = 2 * math.pi * 1.2 * 2e6 * hot.load / sizing.pair_gm_id
    assert needed <= sizing.points["in_b"].current < needed + unit


# ------------------------------------------------------------------------------
# Bias points of many designs at once
# ------------------------------------------------------------------------------

def _side_designs(sizing, count):
    fingers, density = sizing.design.device("tail").fingers, sizing.points["in_a"].density
    return [sizer.design_points(spec(), dataclasses.replace(sizing.knobs, **option), fingers, density)
            for option in sizer._side_knobs("n")[:count]]


def test_batched_bias_points_equal_the_scalar_ones(sizing, build_folder):
    specification = spec()
    corners = [specification.limits.corner(name) for name in ("ss_hot", "ff_cold")]
    batched = sizer.Tables(specification, build_folder / "tables")
    scalar = sizer.Tables(specification, build_folder / "tables")
    common_mode = specification.bias.common_mode
    requests = [(points, corner, out) for corner in corners for points in _side_designs(sizing, 6)
                for out in (0.9, 1.6, 2.2)]
    sizer.prefetch_nodes(requests, batched, common_mode)
    assert len(batched.nodes) == len(requests)
    for points, corner, out in requests:
        key = sizer._nodes_key(points, corner, common_mode, out)
        solved = sizer._solved_nodes(points, scalar, corner, common_mode, out)
        assert batched.nodes[key] == pytest.approx(solved, rel=0.0, abs=1e-12)


def test_batched_bias_point_that_fails_is_left_to_the_scalar_one(sizing, build_folder):
    specification = spec()
    corner = specification.limits.corner("ss_hot")
    tables = sizer.Tables(specification, build_folder / "tables")
    (points,) = _side_designs(sizing, 1)
    failing = dict(points, ncas_b=dataclasses.replace(points["ncas_b"], density=1.0))
    sizer.prefetch_nodes([(points, corner, 0.9), (failing, corner, 0.9)], tables, specification.bias.common_mode)
    assert len(tables.nodes) == 1
    with pytest.raises(SizingError, match="nfet at ss, 125 C: id: 1 A lies above the table's largest current"):
        sizer._nodes(failing, tables, corner, specification.bias.common_mode, 0.9)


# ------------------------------------------------------------------------------
# Switch capacitances
# ------------------------------------------------------------------------------

def test_switch_capacitance_against_a_transient(tmp_path):
    # The ac measurement of the passives run against the charge that a 10 mV ramp of the
    # net draws in a transient run of the same switches, at tt.
    from hastesizer.corners import corner_lines
    from hastesizer.passives import passives, switch_lines

    corner = spec().limits.corner("tt")
    measured = passives(spec().model_library, corner, 11.03, 0.42, 0.5, (0.35, 17.5), tmp_path / "ac")
    for name, driven, held in (("summing", "sum", "out"), ("output", "out", "sum")):
        deck = ["* switch charge at tt", *corner_lines(spec().model_library, corner), "Vdd vdd 0 {vdd}",
                f"Vstep {driven} 0 pwl(0 {{0.5 * vdd}} 1u {{0.5 * vdd + 0.01}})", f"Vhold {held} 0 {{0.5 * vdd}}",
                *switch_lines(0.42), ".control", "set num_threads=1", "tran 10n 1u",
                "meas tran charge integ i(Vstep) from=0 to=1u", f"let {name} = abs(charge) / 0.01",
                f"print {name}", ".endc", ".end", ""]
        values = ngspice.read_values(ngspice.run("\n".join(deck), tmp_path, name), (name,), name)
        assert values[name] == pytest.approx(getattr(measured, name), rel=0.02, abs=0)


def test_passive_run_is_kept_under_its_key(tmp_path, monkeypatch):
    from hastesizer import passives as module

    specification = spec()
    tt, hot = specification.limits.corner("tt"), specification.limits.corner("ss_hot")
    cache = tmp_path / "cache"
    arguments = (11.03, 0.42, 0.5, (0.35, 17.5))
    first = module.passives(specification.model_library, tt, *arguments, tmp_path / "first", cache)
    assert len(list(cache.glob("*.json"))) == 1

    def refused(*_):
        raise AssertionError("ngspice ran although the run is kept")

    monkeypatch.setattr(module.ngspice, "run", refused)
    assert module.passives(specification.model_library, tt, *arguments, tmp_path / "second", cache) == first
    with pytest.raises(AssertionError, match="ngspice ran"):
        module.passives(specification.model_library, hot, *arguments, tmp_path / "third", cache)


def test_garbled_passive_entry_runs_again(tmp_path):
    from hastesizer.passives import passives

    specification = spec()
    tt = specification.limits.corner("tt")
    cache = tmp_path / "cache"
    first = passives(specification.model_library, tt, 11.03, 0.42, 0.5, (0.35, 17.5), tmp_path / "first", cache)
    (entry,) = cache.glob("*.json")
    entry.write_text('{"plate": "garbled"')
    again = passives(specification.model_library, tt, 11.03, 0.42, 0.5, (0.35, 17.5), tmp_path / "second", cache)
    assert again == first
    assert json.loads(entry.read_text())["plate"] == first.plate


def test_deck_key_follows_the_model_files(tmp_path):
    from hastesizer.passives import deck_key

    model = tmp_path / "model.spice"
    model.write_text(".param a = 1\n")
    deck = f"* deck\n.include {model}\n.end\n"
    before = deck_key(deck)
    model.write_text(".param a = 2\n")
    assert deck_key(deck) != before
    assert deck_key(deck.replace("* deck", "* other deck")) != deck_key(deck)
    model.unlink()
    with pytest.raises(SizingError, match="included by the model library but missing"):
        deck_key(deck)


# ------------------------------------------------------------------------------
# Block loop and settling
# ------------------------------------------------------------------------------

def _flat(s):
    return 1.0


def test_block_loop_without_plate_resistance_is_the_plain_loop():
    gm, integrator, summing, output, plates = 18.6e-6, 1.5e-12, 65e-15, 96e-15, (500e-15, 500e-15)
    crossover, margin = sizer.block_loop(gm, integrator, summing, output, plates, 1e-3, _flat)
    beta = integrator / (integrator + summing + sum(plates))
    load = integrator * (1 - beta) + output
    assert crossover == pytest.approx(beta * gm / (2 * math.pi * load), rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_block_loop_with_plate_resistance_crosses_higher():
    arguments = (18.6e-6, 1.5e-12, 65e-15, 96e-15, (500e-15, 500e-15))
    plain, _ = sizer.block_loop(*arguments, 1e-3, _flat)
    resistive, _ = sizer.block_loop(*arguments, 129e3, _flat)
    assert resistive > 1.5 * plain


@pytest.mark.parametrize("crossover, margin", [(0.5e6, 180 - 90 - 2 * math.degrees(math.atan(0.5))),
                                               (1.428e6, 180 - 90 - 2 * math.degrees(math.atan(1.428)))])
def test_phase_margin_follows_the_phase_past_minus_180(crossover, margin):
    # an integrator with two poles at 1 MHz; at 1.428 MHz the phase is -200 deg, a margin
    # of -20 deg, which the phase of the gain alone reads as +160 deg and 340 deg
    def gain(frequency):
        s = 2j * math.pi * frequency
        shape = 1 / (s * (1 + s / (2 * math.pi * 1e6)) ** 2)
        return shape / abs(1 / (2j * math.pi * crossover * (1 + 1j * crossover / 1e6) ** 2))
    found = sizer.crossing(gain)
    assert found == pytest.approx(crossover, rel=1e-6)
    assert sizer.phase_margin(gain, found) == pytest.approx(margin, abs=1e-3)


def test_block_loop_without_crossover_fails():
    with pytest.raises(SizingError, match="no crossover"):
        sizer.block_loop(1e-15, 1.5e-12, 65e-15, 96e-15, (500e-15, 500e-15), 1e3, _flat)


# ------------------------------------------------------------------------------
# Auto-zero loop
# ------------------------------------------------------------------------------
# With equal capacitance C on out and on sum and no plate resistance, the loop is
# gm / (s C (2 + s R C)): it crosses where w C sqrt(4 + (w R C)^2) = gm, with a
# margin of 90 deg less atan(w R C / 2).

def test_sample_loop_by_hand():
    gm, capacitance, switch = 1e-5, 1e-12, 1e5

    def excess(omega):
        return omega * capacitance * math.sqrt(4 + (omega * switch * capacitance) ** 2) - gm

    omega = sizer._bisect(excess, 1e3, 1e9)
    crossover, margin = sizer.sample_loop(gm, capacitance, capacitance, (), 1.0, switch, _flat)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega * switch * capacitance / 2)), abs=1e-4)


def test_sample_loop_without_a_switch_is_the_plain_follower():
    gm, summing, output, plates = 18.6e-6, 65e-15, 96e-15, (500e-15, 500e-15)
    crossover, margin = sizer.sample_loop(gm, summing, output, plates, 1e-3, 1e-3, _flat)
    assert crossover == pytest.approx(gm / (2 * math.pi * (summing + output + sum(plates))), rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_sample_loop_switch_costs_phase():
    arguments = (18.6e-6, 65e-15, 96e-15, (500e-15, 500e-15), 129e3)
    _, closed = sizer.sample_loop(*arguments, 1e-3, _flat)
    _, resistive = sizer.sample_loop(*arguments, 26e3, _flat)
    assert resistive < closed


# ------------------------------------------------------------------------------
# Start-up device
# ------------------------------------------------------------------------------

class Recorder:
    def __init__(self):
        self.asked = []

    def lookup(self, name, length, vgs, vds, vsb):
        self.asked.append((name, length, vgs, vds, vsb))
        return 1e-15


@pytest.mark.parametrize("nodes, asked", [
    (dict(ibias=0.85, vbn2=1.23, vbp1=2.19), (0.0, 0.96, 1.0)),
    (dict(ibias=0.85, vbn2=0.86, vbp1=2.19), (0.02, 1.33, 0.86)),
    (dict(ibias=1.40, vbn2=0.50, vbp1=2.19), (0.93, 1.69, 0.5)),
])
def test_startup_bound_looks_up_above_its_vgs_and_below_its_vsb(nodes, asked):
    table = Recorder()
    point = sizer.Point("startup", "nfet", 1.0, 0.0, 0.0)
    found = sizer.startup_operating(point, table, nodes)
    assert found.vgs == pytest.approx(nodes["ibias"] - nodes["vbn2"])
    assert found.vsb == pytest.approx(nodes["vbn2"]) and found.bound == 1e-15
    name, length, vgs, vds, vsb = table.asked[0]
    assert (name, length) == ("id", 1.0)
    assert (vgs, vds, vsb) == pytest.approx(asked)


def test_startup_device_is_off_at_every_corner_and_crossing(sizing):
    assert sizing.knobs.startup_length == sizer.STARTUP_LENGTHS[0]
    assert sizing.design.device("startup").fingers == 1
    margin = 1 + spec().margins.binding
    for prediction in (*sizing.predictions.values(), *sizing.crossings.values()):
        assert prediction.startup.vgs < 0
        assert prediction.startup.bound * margin < sizer.STARTUP_CURRENT


@pytest.mark.parametrize("scale, length", [(1.0001, 1.0), (0.9999, 2.0)])
def test_startup_length_just_past_its_limit(sizing, build_folder, monkeypatch, scale, length):
    specification = spec()
    tables = sizer.Tables(specification, build_folder / "tables")
    fingers, density = sizing.design.device("tail").fingers, sizing.points["in_a"].density
    first = sizer.dataclasses.replace(sizing.knobs, startup_length=sizer.STARTUP_LENGTHS[0])
    points = sizer.design_points(specification, first, fingers, density)
    worst = 0.0
    for corner in (*specification.limits.corners, *specification.crossings):
        nodes = sizer._nodes(points, tables, corner, 0.5, 0.5 * corner.vdd)
        worst = max(worst, sizer.startup_operating(points["startup"], tables.get("nfet", corner), nodes).bound)
    monkeypatch.setattr(sizer, "STARTUP_CURRENT", worst * (1 + specification.margins.binding) * scale)
    knobs = sizer._startup(specification, tables, first, fingers, density)
    assert knobs.startup_length == length


def test_startup_with_no_length_that_holds_fails(sizing, build_folder, monkeypatch):
    specification = spec()
    tables = sizer.Tables(specification, build_folder / "tables")
    monkeypatch.setattr(sizer, "STARTUP_CURRENT", 1e-30)
    with pytest.raises(SizingError, match=r"startup: no length .* L = 1 um: .* L = 4 um"):
        sizer._startup(specification, tables, sizing.knobs, sizing.design.device("tail").fingers,
                       sizing.points["in_a"].density)


# ------------------------------------------------------------------------------
# Mirrored currents
# ------------------------------------------------------------------------------

def test_mirrored_currents_keep_the_fingers_and_the_branches(sizing, build_folder):
    specification = spec()
    tables = sizer.Tables(specification, build_folder / "tables")
    for corner in specification.limits.corners:
        found = sizer.mirrored(sizing.points, tables, corner, specification.bias.common_mode)
        for name, point in sizing.points.items():
            if point.current:
                assert found[name].fingers == pytest.approx(point.fingers, rel=1e-12)
        tail = found["tail"].current
        assert found["in_a"].current == found["in_b"].current == pytest.approx(tail / 2)
        assert found["ncas_a"].current == pytest.approx(found["sink_a"].current - tail / 2)
        assert found["top_b"].current == found["pcas_b"].current == found["ncas_b"].current
        assert tail == pytest.approx(sizing.points["tail"].current, rel=0.06)


def test_mirrored_tail_against_the_op_at_tt(sizing, build_folder):
    """The tail at tt carried 2.044 uA in one ngspice op of the sized schematic as a
    follower at VCM (8 fingers of 255.6 nA), against 2 uA drawn."""
    specification = spec()
    tables = sizer.Tables(specification, build_folder / "tables")
    found = sizer.mirrored(sizing.points, tables, specification.limits.corner("tt"), 0.5)
    assert found["tail"].current == pytest.approx(2.044e-6, rel=0.005)


# ------------------------------------------------------------------------------
# Higher poles and finger delays
# ------------------------------------------------------------------------------

def device(gm=0.0, gmbs=0.0, cgg=0.0, cgs=0.0, cdd=0.0, css=0.0, cdg=0.0, cds=0.0):
    return sizer.Operating(1e-6, 1.0, 1.0, 0.0, gm, 0.0, gmbs, cgg, cgs, 0.0, cdd, css, cdg, cds)


def test_node_poles_by_hand():
    devices = {name: device() for name in ("in_a", "in_b", "sink_a", "sink_b", "top_b", "pcas_a")}
    devices.update(ncas_b=device(gm=20e-6, gmbs=5e-6, css=50e-15), ncas_a=device(gm=10e-6, css=40e-15, cdd=5e-15),
                   sink_b=device(cdd=30e-15), in_b=device(cdd=20e-15), top_a=device(gm=12e-6, cgg=40e-15),
                   top_b=device(cgg=40e-15, cdd=4e-15), pcas_b=device(gm=10e-6, gmbs=2e-6, css=36e-15),
                   pcas_a=device(gm=8e-6, css=20e-15))
    poles = sizer.node_poles(devices)
    assert poles["fb"] == pytest.approx(25e-6 / (2 * math.pi * 100e-15))
    assert poles["fa"] == pytest.approx(10e-6 / (2 * math.pi * 40e-15))
    assert poles["mirror"] == pytest.approx(12e-6 / (2 * math.pi * 85e-15))
    assert poles["pb"] == pytest.approx(12e-6 / (2 * math.pi * 40e-15))
    assert poles["pa"] == pytest.approx(8e-6 / (2 * math.pi * 20e-15))


def test_finger_delays_by_hand():
    pair = device(gm=20e-6, cdg=30e-15, cds=20e-15)
    devices = {name: device(gm=10e-6, gmbs=2e-6, cdg=6e-15, cds=12e-15) for name in
               ("ncas_a", "ncas_b", "pcas_a", "pcas_b", "top_a", "top_b")}
    delays = sizer.finger_delays(dict(devices, in_a=pair, in_b=pair))
    assert delays["in_b"] == pytest.approx(40e-15 / 20e-6)
    assert delays["in_a"] == pytest.approx(1e-9)
    assert delays["ncas_b"] == pytest.approx(1e-9)
    assert delays["top_b"] == pytest.approx(0.6e-9)


POLES  = {"fb": 50e6, "fa": 50e6, "mirror": 20e6, "pa": 60e6, "pb": 60e6}
DELAYS = dict.fromkeys(("in_a", "in_b", "ncas_a", "ncas_b", "pcas_a", "pcas_b", "top_a", "top_b"), 0.0)


def test_response_without_delays_by_hand():
    # At 1 MHz each path's phase is the sum of its poles' phases to first order; the
    # mirror's loop takes pa's pole off the mirror pole's.
    response = sizer.ota_response(POLES, DELAYS)
    frequency = 1e6
    direct = -math.atan(frequency / 50e6)
    folded = -math.atan(frequency / 50e6) - (frequency / 20e6 - frequency / 60e6) - math.atan(frequency / 60e6)
    assert math.degrees(cmath.phase(response(2j * math.pi * frequency))) == pytest.approx(
        math.degrees((direct + folded) / 2), abs=0.02)
    assert abs(response(2j * math.pi * 1.0)) == pytest.approx(1.0, abs=1e-6)


def test_delay_lags_the_response():
    frequency = 1e6
    plain = cmath.phase(sizer.ota_response(POLES, DELAYS)(2j * math.pi * frequency))
    delayed = cmath.phase(sizer.ota_response(POLES, dict(DELAYS, ncas_b=2e-9))(2j * math.pi * frequency))
    assert math.degrees(plain - delayed) == pytest.approx(360 * frequency * 2e-9 / 2, rel=0.01)


def test_plate_tail_by_hand():
    # one plate alone: its tail falls to 0.1 % of its step after RC ln(1000)
    resistance, capacitance = 100e3, 600e-15
    tail = sizer.plate_tail([capacitance], 1e-18, resistance, 3.3, 1e-3)
    assert tail == pytest.approx(resistance * capacitance * math.log(1000), rel=0.02)


def test_plate_tail_takes_the_worse_sensor_in_both_orders():
    first = sizer.plate_tail([400e-15, 600e-15], 500e-15, 100e3, 3.3, 1e-3)
    second = sizer.plate_tail([600e-15, 400e-15], 500e-15, 100e3, 3.3, 1e-3)
    alone = sizer.plate_tail([600e-15], 500e-15, 100e3, 3.3, 1e-3)
    assert first == second == alone
    assert alone > sizer.plate_tail([400e-15], 500e-15, 100e3, 3.3, 1e-3)


# ------------------------------------------------------------------------------
# Choice of lengths and shares
# ------------------------------------------------------------------------------

def choice(name, margin, pole, **crossings):
    return sizer.Choice(name, margin, pole, crossings)


@pytest.mark.parametrize("order", [1, -1])
def test_rank_takes_the_higher_pole_among_choices_that_meet_their_targets(order):
    low, high = choice("low", 0.3, 19e6), choice("high", 0.1, 66e6)
    assert sizer.rank([low, high][::order]).knobs == "high"


@pytest.mark.parametrize("order", [1, -1])
def test_rank_puts_a_met_target_before_a_pole(order):
    met, missed = choice("met", 0.01, 19e6), choice("missed", -0.01, 66e6)
    assert sizer.rank([met, missed][::order]).knobs == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_rank_takes_the_nearer_miss(order):
    near, far = choice("near", -0.02, 19e6), choice("far", -0.2, 66e6)
    assert sizer.rank([near, far][::order]).knobs == "near"


@pytest.mark.parametrize("order", [1, -1])
def test_rank_lets_only_a_held_crossing_steer(order):
    # Crossings are the gain less the dc_gain limit in dB. ss_cap_low is held by no
    # choice, so it does not steer; ss_cold is held by one.
    holds = choice("holds", 0.1, 19e6, ss_cap_low=-3.0, ss_cold=0.2)
    misses = choice("misses", 0.1, 66e6, ss_cap_low=-1.0, ss_cold=-0.1)
    assert sizer.rank([holds, misses][::order]).knobs == "holds"
    unheld = [choice("first", 0.1, 19e6, ss_cap_low=-0.1), choice("second", 0.1, 66e6, ss_cap_low=-4.0)]
    assert sizer.rank(unheld[::order]).knobs == "second"


@pytest.mark.parametrize("order", [1, -1])
def test_rank_when_no_choice_holds_every_held_crossing(order):
    # ss_cold is held by the first, ff_hot by the second and both by none; the third holds
    # neither and has the highest pole
    first = choice("first", 0.1, 19e6, ss_cold=0.5, ff_hot=-0.5)
    second = choice("second", 0.1, 30e6, ss_cold=-0.5, ff_hot=0.5)
    third = choice("third", 0.1, 66e6, ss_cold=-0.1, ff_hot=-0.1)
    assert sizer.rank([first, second, third][::order]).knobs == "second"


@pytest.mark.parametrize("order", [1, -1])
def test_rival_inside_the_near_tie(order):
    chosen = choice("chosen", 0.1, 66e6)
    inside = choice("inside", 0.2, 66e6 * (1 - 0.9 * sizer.NEAR_TIE))
    outside = choice("outside", 0.2, 66e6 * (1 - 1.1 * sizer.NEAR_TIE))
    assert sizer.rival(chosen, [chosen, inside, outside][::order]).knobs == "inside"
    assert sizer.rival(chosen, [chosen, outside]) is None


def test_rival_needs_the_same_margin_below_zero():
    chosen = choice("chosen", -0.1, 66e6)
    assert sizer.rival(chosen, [choice("near", -0.1 * (1 + 0.5 * sizer.NEAR_TIE), 66e6)]).knobs == "near"
    assert sizer.rival(chosen, [choice("far", -0.1 * (1 + 2 * sizer.NEAR_TIE), 66e6)]) is None


def test_rank_of_nothing_fails():
    with pytest.raises(ValueError):
        sizer.rank([])


# ------------------------------------------------------------------------------
# Drawn fingers
# ------------------------------------------------------------------------------

def test_fingers_round_up():
    assert sizer._fingers("in_a", 17.16) == 20
    assert sizer._fingers("in_b", 16.0000001) == 16
    assert sizer._fingers("in_b", 16.01) == 20
    assert sizer._fingers("tail", 6.2) == 8
    assert sizer._fingers("tail", 8.0) == 8
    assert sizer._fingers("sink_a", 7.6) == 8


def test_predicted_gm_follows_the_drawn_count(build_folder, tmp_path):
    """A pfet side of 2 uA at L = 1.5 um in moderate inversion, drawn as 4 and as 8 fingers."""
    from hastesizer.corners import corner_lines
    corner = spec().limits.corner("tt")
    table = sizer.Tables(spec(), build_folder / "tables").get("pfet", corner)
    predicted, simulated = {}, {}
    for fingers in (4, 8):
        point = sizer.Point("in_b", "pfet", 1.5, 2e-6, 2e-6 / fingers)
        vgs = table.vgs_at_current(point.density, point.length, 1.0, 0.0)
        (values,) = table.lookups_rows(sizer.FINGER, [(point.length, vgs, 1.0, 0.0)])
        operating = sizer._scaled_finger(point, vgs, 1.0, 0.0, values)
        predicted[fingers] = operating.gm
        deck = ["* pair side of drawn fingers", *corner_lines(spec().model_library, corner),
                "Vs s 0 {vdd}", f"Vg g 0 {{vdd - {operating.vgs:.6f}}}", "Vd d 0 {vdd - 1.0}"]
        deck += [f"XM{index} d g s s sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5" for index in range(fingers)]
        deck += [".control", "set num_threads=1", "op",
                 "let gm = " + " + ".join(f"@m.xm{index}.msky130_fd_pr__pfet_g5v0d10v5[gm]"
                                          for index in range(fingers)),
                 "print gm", ".endc", ".end", ""]
        values = ngspice.read_values(ngspice.run("\n".join(deck), tmp_path, f"pair{fingers}"), ("gm",),
                                     tmp_path / f"pair{fingers}.log")
        simulated[fingers] = values["gm"]
        assert predicted[fingers] == pytest.approx(simulated[fingers], rel=0.03)
    assert predicted[8] > 1.1 * predicted[4]
    assert predicted[8] / predicted[4] == pytest.approx(simulated[8] / simulated[4], rel=0.03)


# ------------------------------------------------------------------------------
# Offset budget
# ------------------------------------------------------------------------------

def test_offset_budget_by_hand(sizing, tmp_path):
    budget, spec = sizing.offset, sizing.spec
    assert budget.corner == "tt"
    prediction = sizing.predictions["tt"]

    # Cref: two units of the kit's MIM, whose relative sigma is sw_mm_cmim of 4.7e-3 over
    # the drawn side plus sw_cap_mim_dw of 0.15 um
    unit = prediction.passive.unit
    assert budget.reference == pytest.approx(unit * 4.7e-3 / (sizing.unit_side + 0.15) * math.sqrt(2), rel=1e-9)

    # injection: per switch two pass fingers of each type at half their charge and one
    # dummy of each type at all of it, VTH sigma of 8.2 mV um (nfet) and 12 mV um (pfet)
    # over the root of 0.42 um x 0.5 um, and two switches a cycle
    gates = mismatch(spec.model_library, spec.limits.corner("tt"), spec.topology.switch_finger,
                     spec.bias.common_mode, tmp_path / "mismatch").switch_gate
    spread = {kind: (gates[kind] * sigma / math.sqrt(0.21)) ** 2 for kind, sigma in (("nfet", 8.2e-3), ("pfet", 12e-3))}
    per_switch = sum(2 * spread[kind] / 4 + spread[kind] for kind in spread)
    assert budget.injection == pytest.approx(math.sqrt(2 * per_switch) / 3.3, rel=1e-6)

    # input offset: the pair's VTH sigma of 12 mV um over the root of its gate area, and
    # the sinks' and top sources' referred by their gm to the pair's
    pair = sizing.design.device("in_b")
    area = sizing.design.finger_width * pair.length * pair.fingers
    assert budget.input_offset > math.sqrt(2) * 12e-3 / math.sqrt(area)
    assert budget.input_offset < 3 * math.sqrt(2) * 12e-3 / math.sqrt(area)
    assert budget.residual == pytest.approx(budget.input_offset / (1 + 10 ** (prediction.gains["vcm"] / 20)))

    assert budget.mean == 0.0
    assert budget.sigma == pytest.approx(math.hypot(budget.finite_gain, budget.injection, budget.reference))
    assert budget.total == pytest.approx(3 * budget.sigma)
    assert 0.3e-15 < budget.total < 0.6e-15


# ------------------------------------------------------------------------------
# Noise prediction
# ------------------------------------------------------------------------------

def test_white_noise_of_a_transfer_by_hand():
    # A white density through a single pole has a noise bandwidth of pi / 2 times the pole,
    # and two samples 2.5 us apart double its power: 2 x 1e-16 x 4 x pi / 2 x 5 MHz.
    variance = sizer.transfer_variance(1e-16, 0.0, 2.0, 5e6, 2.5e-6)
    assert variance == pytest.approx(2 * 1e-16 * 4 * math.pi / 2 * 5e6, rel=0.03)


@pytest.mark.parametrize("interval", [1e-6, 1e-5])
def test_flicker_noise_of_a_transfer_by_hand(interval):
    # Two samples of K / f noise through a pole at fc: 2 K (ln(2 pi fc dt) + Euler's gamma)
    variance = sizer.transfer_variance(0.0, 1e-12, 1.0, 5e6, interval)
    assert variance == pytest.approx(2e-12 * (math.log(2 * math.pi * 5e6 * interval) + 0.5772), rel=0.05)


def test_noise_prediction_of_the_default(sizing):
    for name, noise in sizing.noise.items():
        assert noise.corner == name
        assert 30e-9 < math.sqrt(noise.white) < 150e-9 < math.sqrt(noise.low) < 400e-9
        assert noise.total == pytest.approx(math.hypot(noise.ota, noise.sampled))
        assert 100e-18 < noise.ota < 500e-18
        prediction = sizing.predictions[name]
        summing = sizing.spec.capacitors.sensor_base + prediction.reference + prediction.summing
        kelvin = prediction.corner.temp + 273.15
        assert noise.sampled == pytest.approx(math.sqrt(1.380649e-23 * kelvin * (summing + prediction.integrator))
                                              / prediction.corner.vdd)


# ------------------------------------------------------------------------------
# Predictions held still
# ------------------------------------------------------------------------------
# tests/cases/predictions_held.json holds the predictions that
# tests/cases/held_predictions.py wrote for the default specification; faster
# lookups must not move any of its numbers by more than 1e-9 relative.

def _differences(held, found, path=""):
    if isinstance(held, dict):
        assert set(held) == set(found), path
        return [miss for key in held for miss in _differences(held[key], found[key], f"{path}.{key}")]
    if isinstance(held, list):
        assert len(held) == len(found), path
        return [miss for index, pair in enumerate(zip(held, found))
                for miss in _differences(*pair, f"{path}[{index}]")]
    if isinstance(held, (int, float)) and not isinstance(held, bool):
        if not math.isclose(held, found, rel_tol=1e-9, abs_tol=0.0):
            return [f"{path}: {held!r} held, {found!r} now"]
        return []
    return [] if path in (".spec",) or held == found else [f"{path}: {held!r} held, {found!r} now"]


# Parts of the record added after the held copy was written, which it can't hold.
ADDED = ("offset", "noise")


def test_predictions_held_to_the_committed_copy(sizing):
    held = json.loads((ROOT / "tests" / "cases" / "predictions_held.json").read_text())["predictions"]
    found = json.loads(json.dumps(sizer.predictions_record(sizing, "spice/chargeamp_ota.spice")))
    assert set(found) - set(held) == set(ADDED)
    assert _differences(held, {key: value for key, value in found.items() if key not in ADDED}) == []


def test_differences_see_a_moved_number():
    assert _differences({"a": [1.0, 2.0]}, {"a": [1.0, 2.0 * (1 + 2e-9)]}) == [
        f".a[1]: 2.0 held, {2.0 * (1 + 2e-9)!r} now"]
    assert _differences({"a": 1.0}, {"a": 1.0 * (1 + 0.5e-9)}) == []
