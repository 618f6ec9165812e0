# ------------------------------------------------------------------------------
# test_gmid.py    gm/ID tables, lookups and their inversion
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import importlib.util
import math
import re
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy
import pytest

from hastesizer import cli, gmid, sizer
from hastesizer.cli import main
from hastesizer.gmid import Grid, SizingError, Table, TableCorner, TableError
from hastesizer.layout.mos import finger_diffusion
from hastesizer.spec import Corner, load_spec

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases"
SPEC    = ROOT / "specs" / "humidity_frontend.toml"
SMALL   = CASES / "nfet_ss_2um_small.npz"
MODEL   = gmid.MODELS["nfet"]

generator = importlib.util.spec_from_file_location("small_table", CASES / "small_table.py")
small_table = importlib.util.module_from_spec(generator)
generator.loader.exec_module(small_table)


def library():
    return load_spec(SPEC).model_library


def small():
    return gmid.Table.load(SMALL)


@pytest.fixture(scope="module")
def quiet(tmp_path_factory):
    """The small grid at ss, -40 C, without noise, as a crossing table."""
    folder = tmp_path_factory.mktemp("quiet")
    corner = TableCorner("ss", -40, noise=False)
    path, _ = gmid.build_table("nfet", corner, 2.0, small_table.SMALL, library(), folder, log=lambda line: None)
    return path


# ------------------------------------------------------------------------------
# Against a direct ngspice operating point
# ------------------------------------------------------------------------------

POINT   = ("id", "gm", "gds", "vth", "cgg")
PRINTED = POINT + ("cgso", "cgdo", "cgbo")
MIDDLE  = "  ".join(f"{key}={value:.5g}" for key, value in finger_diffusion(3, 1, 2.0).items())


def operating_point(tmp_path, l, vgs, vds, vsb):
    deck = tmp_path / "point.sp"
    deck.write_text("\n".join([
        "* one nfet finger at ss, 125 C",
        f".lib {library()} ss", ".temp 125",
        f"Vg g 0 {vgs}", f"Vd d 0 {vds}", f"Vb b 0 {-vsb}", "Vac ac 0 0 ac 1", "Hsense sense 0 Vd 1",
        f"X1 d g 0 b {MODEL} w=2 l={l}  {MIDDLE}",
        ".control", "set num_threads=1", "op",
        *(f"print @m.x1.m{MODEL}[{name}]" for name in PRINTED),
        "noise v(sense) Vac lin 2 1 1e6 1", "setplot previous",
        f"let flicker = onoise.m.x1.m{MODEL}[0]", f"let white = onoise.m.x1.m{MODEL}[1]",
        "print flicker white",
        ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            env={"OMP_NUM_THREADS": "1", "PATH": shutil.os.environ["PATH"]})
    found = dict(re.findall(r"^@m\.x1\.\S+\[(\w+)\] = (\S+)", result.stdout, re.MULTILINE))
    found.update(re.findall(r"^(flicker|white) = (\S+)", result.stdout, re.MULTILINE))
    assert sorted(found) == sorted(PRINTED + ("flicker", "white")), result.stdout[-2000:]
    values = {name: abs(float(value)) for name, value in found.items()}
    values["cgg"] += values.pop("cgso") + values.pop("cgdo") + values.pop("cgbo")
    flicker, white = values.pop("flicker") ** 2, values.pop("white") ** 2
    values["sfl"] = flicker - white
    values["sth"] = white - flicker / 1e6
    return values


# ------------------------------------------------------------------------------
# Substrate current's conductance against two direct points
# ------------------------------------------------------------------------------
# An nfet finger at ff, -40 C, where impact ionisation lowers a cascode's output
# resistance at the top of the output range: the table's gsub at VDS = 2.5 V
# against the slope of BSIM's isub between 2.45 V and 2.55 V.

def test_substrate_conductance_against_direct_points(tmp_path, tables):
    table = Table.load(gmid.table_path(tables, "nfet", "ff", -40, 2.0))
    deck = tmp_path / "substrate.sp"
    deck.write_text("\n".join([
        "* substrate current of one nfet finger at ff, -40 C",
        f".lib {library()} ff", ".temp -40",
        "Vg g 0 0.9", "Vd d 0 2.45", "Vb b 0 -0.25",
        f"X1 d g 0 b {MODEL} w=2 l=2  {MIDDLE}",
        ".control", "set num_threads=1", "op", f"let first = @m.x1.m{MODEL}[isub]",
        "alter Vd dc = 2.55", "op", f"let slope = (@m.x1.m{MODEL}[isub] - op1.first) / 0.1",
        "print slope", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            env={"OMP_NUM_THREADS": "1", "PATH": shutil.os.environ["PATH"]})
    found = re.search(r"^slope = (\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout[-2000:]
    slope = float(found.group(1))
    looked = table.lookup("gsub", 2.0, 0.9, 2.5, 0.25)
    print(f"gsub {looked:.4g} S from the table, {slope:.4g} S from two points")
    assert slope > 0
    assert looked == pytest.approx(slope, rel=0.1)


def test_substrate_conductance_needs_two_drain_points(tmp_path):
    grid = Grid(lengths=(4.0,), vgs=(1.0, 1.4, 0.2), vds=((1.5, 1.5, 0.1),), vsb=(0.0,))
    with pytest.raises(TableError, match="two VDS points"):
        gmid.run_sweep("nfet", "tt", 27, 2.0, grid, library(), tmp_path / "sweep", noise=False)


# ------------------------------------------------------------------------------
# Terminal capacitances against an ac run
# ------------------------------------------------------------------------------
# One finger of the table's geometry at tt, driven at its drain at 1 MHz: the
# gate's current gives Cgd and the drain's current the drain capacitance.

AC_POINT = dict(l=4.0, vgs=1.2, vds=1.5, vsb=0.0)
AC_GRID  = Grid(lengths=(4.0,), vgs=(1.0, 1.4, 0.2), vds=((1.5, 1.6, 0.1),), vsb=(0.0,))


def ac_capacitances(tmp_path):
    deck = tmp_path / "ac.sp"
    frequency = 1e6
    deck.write_text("\n".join([
        "* one nfet finger at tt, 27 C, driven at its drain",
        f".lib {library()} tt", ".temp 27",
        f"Vg g 0 {AC_POINT['vgs']}", f"Vd d 0 dc {AC_POINT['vds']} ac 1", "Vb b 0 0",
        f"X1 d g 0 b {MODEL} w=2 l={AC_POINT['l']}  {MIDDLE}",
        ".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cgd = abs(imag(i(Vg))) / (2 * pi * {frequency:g})",
        f"let cdd = abs(imag(i(Vd))) / (2 * pi * {frequency:g})",
        "print cgd cdd", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            env={"OMP_NUM_THREADS": "1", "PATH": shutil.os.environ["PATH"]})
    found = dict(re.findall(r"^(cgd|cdd) = (\S+)", result.stdout, re.MULTILINE))
    assert sorted(found) == ["cdd", "cgd"], result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_terminal_capacitances_match_an_ac_run(tmp_path):
    arrays = gmid.run_sweep("nfet", "tt", 27, 2.0, AC_GRID, library(), tmp_path / "sweep", noise=False)
    measured = ac_capacitances(tmp_path)
    point = (0, 0, 0, 1)
    for name in ("cgd", "cdd"):
        assert arrays[name][point] == pytest.approx(measured[name], rel=0.05), name


def test_small_table_is_current():
    spec = load_spec(SPEC)
    deck = gmid.deck_text("nfet", "ss", 125, 2.0, small_table.SMALL, spec.model_library)
    key = gmid.table_key(deck, gmid.model_files(spec.model_library, "ss"))
    gmid.Table.load(SMALL, key)


@pytest.mark.parametrize("l, vgs, vds, vsb", [
    (3.0, 0.8125, 0.3,    0.0),
    (3.0, 1.2125, 0.3,    0.0),
    (3.0, 1.0125, 0.3125, 0.25),
])
def test_lookup_matches_operating_point(tmp_path, l, vgs, vds, vsb):
    direct = operating_point(tmp_path, l, vgs, vds, vsb)
    for name in POINT + gmid.NOISE:
        assert small().lookup(name, l, vgs, vds, vsb) == pytest.approx(direct[name], rel=0.02), name


# ------------------------------------------------------------------------------
# Noise on its sub-grid
# ------------------------------------------------------------------------------
# The noise densities of the default tables lie at VDS of 0.025 V to 3.2 V in octaves;
# VDS = 1.2 V lies between 0.8 V and 1.6 V, and VSB = 0.375 V between two grid points.

def test_noise_off_the_sub_grid_against_operating_point(tmp_path, tables):
    table = Table.load(gmid.table_path(tables, "nfet", "ss", 125, 2.0))
    assert table.axes["noise_vds"].tolist() == list(gmid.GRID.noise_vds)
    vgs = table.vgs_at(14.0, 3.0, 1.2, 0.375)
    direct = operating_point(tmp_path, 3.0, vgs, 1.2, 0.375)
    for name in gmid.NOISE:
        looked = table.lookup(name, 3.0, vgs, 1.2, 0.375)
        print(f"{name} at VGS = {vgs:.4f} V: {looked:.4g} from the table, {direct[name]:.4g} direct")
        assert looked == pytest.approx(direct[name], rel=0.05), name


def test_noise_of_every_device_of_the_sized_ota(sizing, build_folder):
    # the bias chain's triode devices included, at VDS down to 0.05 V
    tables = sizer.Tables(sizing.spec, build_folder / "tables")
    looked = 0
    for name, prediction in sizing.predictions.items():
        corner = sizing.spec.limits.corner(name)
        for device, point in prediction.devices.items():
            if not point.current:
                continue
            table = tables.get(sizing.points[device].type, corner)
            for quantity in gmid.NOISE:
                value = table.lookup(quantity, sizing.points[device].length, point.vgs, point.vds, point.vsb)
                assert math.isfinite(value) and value > 0, (name, device, quantity)
                looked += 1
    assert looked == 2 * sum(1 for prediction in sizing.predictions.values()
                             for point in prediction.devices.values() if point.current)


def test_noise_of_the_wrong_shape_is_refused(tmp_path):
    with numpy.load(SMALL) as stored:
        arrays = dict(stored)
    arrays["noise_vds"] = arrays["noise_vds"][:-1]
    numpy.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(TableError, match="sth does not match the grid"):
        Table.load(tmp_path / "short.npz")


def test_noise_looked_up_apart():
    with pytest.raises(ValueError, match="looked up apart"):
        small().lookups_rows(("gm", "sth"), [(3.0, 0.8, 0.3, 0.0)])
    (values,) = small().lookups_rows(("sth", "sfl"), [(3.0, 0.8125, 0.3, 0.0)])
    assert values["sth"] == pytest.approx(small().lookup("sth", 3.0, 0.8125, 0.3, 0.0), rel=1e-12)


@pytest.mark.xfail(strict=True, reason="listed miss: a straight blend across the 0.25 V VSB steps "
                                       "is 2.6 % low on id and 5 % on gm in moderate inversion")
def test_lookup_between_vsb_points(tmp_path):
    test_lookup_matches_operating_point(tmp_path, 3.0, 0.8125, 0.3, 0.125)


def test_generator_rebuilds_the_small_table(tmp_path):
    rebuilt = gmid.Table.load(small_table.write(tmp_path / "small.npz"))
    committed = small()
    for name in gmid.QUANTITIES + gmid.NOISE:
        numpy.testing.assert_array_equal(rebuilt.arrays[name], committed.arrays[name])


def test_nfet_ceiling_near_review():
    assert small().ceiling(1.0, 0.3, 0.0) == pytest.approx(13.8, abs=0.3)


def test_inversion_returns_the_requested_gm_id():
    table = small()
    vgs = table.vgs_at(10.0, 2.0, 0.3, 0.0)
    assert table.gm_id(2.0, vgs, 0.3, 0.0) == pytest.approx(10.0, rel=0.01)
    assert vgs > table.vgs[numpy.argmax(table.curve("gm", 2.0, 0.3, 0.0) / table.curve("id", 2.0, 0.3, 0.0))]


@pytest.mark.parametrize("l, vgs, vds, vsb", [
    (2.0, 0.8125, 0.3,    0.0),
    (2.0, 1.2,    0.3,    0.0),
    (2.5, 0.6125, 0.3125, 0.125),
    (1.0, 2.9875, 1.25,   0.25),
])
def test_current_inversion_round_trip(l, vgs, vds, vsb):
    table = small()
    current = table.lookup("id", l, vgs, vds, vsb)
    assert table.vgs_at_current(current, l, vds, vsb) == pytest.approx(vgs, abs=1e-9)


def floor_and_top(table, l, vds, vsb):
    currents = table.curve("id", l, vds, vsb)
    return 100 * max(currents.min(), 1e-12), currents.max()


def test_current_inversion_just_inside_both_ends():
    table = small()
    lowest, highest = floor_and_top(table, 2.0, 0.3, 0.0)
    for current in (lowest * 1.0001, highest * 0.9999):
        vgs = table.vgs_at_current(current, 2.0, 0.3, 0.0)
        assert table.lookup("id", 2.0, vgs, 0.3, 0.0) == pytest.approx(current, rel=1e-9)


def test_current_inversion_just_past_both_ends():
    table = small()
    lowest, highest = floor_and_top(table, 2.0, 0.3, 0.0)
    with pytest.raises(SizingError, match=r"nfet at ss, 125 C: id: .* lies below 100 times the leakage floor"):
        table.vgs_at_current(lowest * 0.9999, 2.0, 0.3, 0.0)
    with pytest.raises(SizingError, match=r"nfet at ss, 125 C: id: .* lies above the table's largest current"):
        table.vgs_at_current(highest * 1.0001, 2.0, 0.3, 0.0)


def test_current_inversion_at_the_edges_of_the_vgs_grid():
    table = small()
    top = table.lookup("id", 2.0, table.vgs[-1], 0.3, 0.0)
    assert table.vgs_at_current(top, 2.0, 0.3, 0.0) == pytest.approx(table.vgs[-1])
    bottom = table.lookup("id", 2.0, table.vgs[0], 0.3, 0.0)
    with pytest.raises(SizingError, match="id: .* lies below 100 times the leakage floor"):
        table.vgs_at_current(bottom, 2.0, 0.3, 0.0)


# ------------------------------------------------------------------------------
# Made-up tables
# ------------------------------------------------------------------------------
# gm/ID is set directly on a grid of VGS from 0 V to 1 V. id sits at a floor of 0.1 pA at
# 0 V and rises tenfold a step from 1 nA.

GATES    = numpy.round(numpy.arange(0, 1.0001, 0.1), 3)
CURRENTS = [1e-13] + [1e-9 * 10 ** step for step in range(10)]


def made_up(ratios, currents=None, lengths=(1.0, 2.0)):
    ratios = numpy.asarray(ratios, float)
    currents = numpy.asarray(currents if currents is not None else CURRENTS, float)
    shape = (len(lengths), 2, 3, len(GATES))
    arrays = {name: numpy.ones(shape) for name in gmid.QUANTITIES + gmid.NOISE}
    arrays["id"] = numpy.broadcast_to(currents, shape).copy()
    rows = ratios if ratios.ndim == 2 else [ratios] * len(lengths)
    arrays["gm"] = numpy.stack([numpy.broadcast_to(row * currents, shape[1:]) for row in rows])
    return Table("nfet", "ss", 2.0, lengths, GATES, (0.1, 0.2, 1.0), (0.0, 0.5), arrays)


FALLING = [5, 12, 20, 18, 15, 12, 9, 7, 5, 4, 3]


def test_ceiling_is_the_peak():
    assert made_up(FALLING).ceiling(1.0, 0.2, 0.0) == pytest.approx(20)


@pytest.mark.parametrize("first, second", [(20, 15), (15, 20)])
def test_ceiling_takes_the_higher_of_two_bumps(first, second):
    ratios = [5, 12, first, 11, second, 12, 9, 7, 5, 4, 3]
    assert made_up(ratios).ceiling(1.0, 0.2, 0.0) == pytest.approx(max(first, second))


@pytest.mark.parametrize("short, long", [(20, 16), (16, 20)])
def test_ceiling_follows_the_length(short, long):
    rows = [[5, 12, peak, 11, 9, 8, 7, 6, 5, 4, 3] for peak in (short, long)]
    table = made_up(rows)
    assert (table.ceiling(1.0, 0.2, 0.0), table.ceiling(2.0, 0.2, 0.0)) == pytest.approx((short, long))


@pytest.mark.parametrize("factor, ceiling", [(99.99, 18), (100.01, 30)])
def test_leakage_floor(factor, ceiling):
    ratios = [30, 30, 30, 18, 15, 12, 9, 7, 5, 4, 3]
    currents = [1e-12, 1e-12, factor * 1e-12, 1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2]
    assert made_up(ratios, currents).ceiling(1.0, 0.2, 0.0) == pytest.approx(ceiling)


@pytest.mark.parametrize("current, ceiling", [(0.9999e-10, 18), (1.0001e-10, 30)])
def test_leakage_floor_is_at_least_a_picoampere(current, ceiling):
    ratios = [30, 30, 30, 18, 15, 12, 9, 7, 5, 4, 3]
    currents = [1e-15, 1e-15, current, 1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2]
    assert made_up(ratios, currents).ceiling(1.0, 0.2, 0.0) == pytest.approx(ceiling)


def test_inversion_takes_the_strong_inversion_root():
    vgs = made_up(FALLING).vgs_at(13.5, 1.0, 0.2, 0.0)
    assert vgs == pytest.approx(0.45)


def test_inversion_just_below_and_above_the_ceiling():
    table = made_up(FALLING)
    assert table.vgs_at(19.99, 1.0, 0.2, 0.0) == pytest.approx(0.2, abs=0.001)
    with pytest.raises(SizingError, match=r"nfet at ss: gm_id: 20\.01 lies above the ceiling of 20"):
        table.vgs_at(20.01, 1.0, 0.2, 0.0)


def test_inversion_below_the_table():
    with pytest.raises(SizingError, match="below the table's lowest gm/ID of 3"):
        made_up(FALLING).vgs_at(2.9, 1.0, 0.2, 0.0)


@pytest.mark.parametrize("l, vgs, vds, vsb, axis", [
    (2.001, 0.5, 0.2,    0.0,    "l = 2.001"),
    (0.999, 0.5, 0.2,    0.0,    "l = 0.999"),
    (1.0,   1.001, 0.2,  0.0,    "vgs = 1.001"),
    (1.0,   0.5, 0.099,  0.0,    "vds = 0.099"),
    (1.0,   0.5, 1.001,  0.0,    "vds = 1.001"),
    (1.0,   0.5, 0.2,    0.501,  "vsb = 0.501"),
])
def test_request_past_the_edge(l, vgs, vds, vsb, axis):
    with pytest.raises(SizingError, match=f"nfet at ss: gm: {re.escape(axis)} lies outside the table"):
        made_up(FALLING).lookup("gm", l, vgs, vds, vsb)


def test_request_on_the_edge():
    assert made_up(FALLING).lookup("gm", 2.0, 1.0, 1.0, 0.5) == pytest.approx(3 * 1.0)


def test_gds_blends_in_its_logarithm():
    table = made_up(FALLING)
    table.arrays["gds"][:, :, 0] = 1e-6
    table.arrays["gds"][:, :, 1] = 1e-7
    assert table.lookup("gds", 1.0, 0.5, 0.15, 0.0) == pytest.approx(math.sqrt(1e-13))


def test_signed_quantity_blends_straight():
    table = made_up(FALLING)
    table.arrays["cgd"][:, :, 0] = -1e-18
    table.arrays["cgd"][:, :, 1] = 3e-18
    assert table.lookup("cgd", 1.0, 0.5, 0.15, 0.0) == pytest.approx(1e-18)


def test_unknown_quantity():
    with pytest.raises(SizingError, match="vgs_offset: not a quantity"):
        made_up(FALLING).lookup("vgs_offset", 1.0, 0.5, 0.2, 0.0)


def test_current_inversion_blends_in_the_logarithm():
    table = made_up(FALLING)
    assert table.vgs_at_current(1e-9, 1.0, 0.2, 0.0) == pytest.approx(0.1)
    assert table.vgs_at_current(math.sqrt(1e-9 * 1e-8), 1.0, 0.2, 0.0) == pytest.approx(0.15)


def test_current_inversion_skips_leakage_above_the_floor():
    currents = [1e-9, 1e-13, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3]
    assert made_up(FALLING, currents).vgs_at_current(1e-9, 1.0, 0.2, 0.0) == pytest.approx(0.4)


def test_current_inversion_below_a_falling_top():
    table = made_up(FALLING, CURRENTS[:9] + [1e-3, 1e-4])
    assert table.vgs_at_current(1e-3, 1.0, 0.2, 0.0) == pytest.approx(0.7)
    with pytest.raises(SizingError, match=r"nfet at ss: id: 0\.02 A lies above the table's largest current of 0\.01"):
        table.vgs_at_current(0.02, 1.0, 0.2, 0.0)


def test_missing_noise_point():
    table = made_up(FALLING)
    table.arrays["sth"][0, 0, 0, 5] = numpy.nan
    with pytest.raises(SizingError, match="sth: the kit's model gives no value"):
        table.lookup("sth", 1.0, 0.5, 0.1, 0.0)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table; run hastesizer tables"):
        Table.load(tmp_path / "nfet_ss_2um.npz")


def test_garbled_table(tmp_path):
    path = tmp_path / "nfet_ss_2um.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        Table.load(path)


def test_stale_table():
    with pytest.raises(TableError, match="other model files or another grid"):
        Table.load(SMALL, "0123456789abcdef")


def test_table_of_the_wrong_shape(tmp_path):
    with numpy.load(SMALL) as stored:
        arrays = dict(stored)
    arrays["gm"] = arrays["gm"][:, :, :, :-1]
    numpy.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(TableError, match="gm does not match the grid"):
        Table.load(tmp_path / "short.npz")


def stored_small():
    with numpy.load(SMALL) as stored:
        return dict(stored)


def test_noise_table_without_noise_arrays(tmp_path):
    arrays = stored_small()
    del arrays["sfl"]
    numpy.savez(tmp_path / "nfet_ss_125c_2um.npz", **arrays)
    with pytest.raises(TableError, match="not a readable table"):
        Table.load(tmp_path / "nfet_ss_125c_2um.npz")


def test_table_without_the_noise_flag(tmp_path):
    arrays = stored_small()
    del arrays["noise"]
    numpy.savez(tmp_path / "nfet_ss_125c_2um.npz", **arrays)
    with pytest.raises(TableError, match="not a readable table"):
        Table.load(tmp_path / "nfet_ss_125c_2um.npz")


def test_table_of_an_older_format(tmp_path):
    arrays = stored_small()
    arrays["format"] = 2
    numpy.savez(tmp_path / "nfet_ss_125c_2um.npz", **arrays)
    with pytest.raises(TableError, match=f"table format 2, expected {gmid.FORMAT}"):
        Table.load(tmp_path / "nfet_ss_125c_2um.npz")


def test_compressed_table_is_refused(tmp_path):
    numpy.savez_compressed(tmp_path / "nfet_ss_125c_2um.npz", **stored_small())
    with pytest.raises(TableError, match="is compressed, as tables before format 5 were; run hastesizer tables"):
        Table.load(tmp_path / "nfet_ss_125c_2um.npz")


def test_truncated_table_is_refused(tmp_path):
    path = tmp_path / "nfet_ss_125c_2um.npz"
    path.write_bytes(SMALL.read_bytes()[:-5000])
    with pytest.raises(TableError, match="not a readable table"):
        Table.load(path)


def test_large_arrays_are_mapped():
    table = small()
    assert all(isinstance(table.arrays[name], numpy.memmap) for name in gmid.QUANTITIES)


def test_reuse_check_reads_the_key_alone(tmp_path):
    arrays = stored_small()
    path = tmp_path / "nfet_ss_125c_2um.npz"
    numpy.savez(path, key=arrays["key"], format=arrays["format"])
    assert gmid.stored_key(path) == str(arrays["key"])
    with pytest.raises(TableError, match="not a readable table"):
        Table.load(path)


def test_reuse_check_of_an_older_format(tmp_path):
    path = tmp_path / "nfet_ss_125c_2um.npz"
    numpy.savez(path, key="0123456789abcdef", format=4)
    with pytest.raises(TableError, match=f"table format 4, expected {gmid.FORMAT}"):
        gmid.stored_key(path)


# The lookup of one point follows numpy.interp on the whole blended column; the two
# must agree to the last bit on and between grid points, at both ends and past them
# by less than the edge tolerance. The lookups of many points blend with one matrix
# product and agree to rounding.
@pytest.mark.parametrize("name", ["id", "gm", "gds", "cgg", "cdg", "vth"])
@pytest.mark.parametrize("vgs", [0.0, 0.0125, 0.8125, 0.8, 1.234567, 3.6, 3.6 + 5e-10, -5e-10])
def test_point_lookup_equals_the_column_lookup(name, vgs):
    table = small()
    for l, vds, vsb in ((3.0, 0.3, 0.0), (1.7, 0.31, 0.1), (2.0, 1.2, 0.25)):
        column = float(table._blend(name, l, vds, vsb, numpy.array([vgs]))[0])
        assert table.lookup(name, l, vgs, vds, vsb) == column, (name, l, vgs, vds, vsb)
        (together,) = table.lookups_rows(("cgs", name, "gm"), [(l, vgs, vds, vsb)])
        assert together[name] == pytest.approx(column, rel=1e-12, abs=0.0), (name, l, vgs, vds, vsb)


def test_lookups_fail_as_the_single_lookup_does():
    table = small()
    unknown, outside = table.lookups_rows(("gm", "no_such_quantity"), [(3.0, 0.8, 0.3, 0.0)])[0], \
        table.lookups_rows(("gm", "id"), [(3.0, 3.7, 0.3, 0.0)])[0]
    assert isinstance(unknown, SizingError) and "not a quantity of the table" in str(unknown)
    assert isinstance(outside, SizingError)
    assert "nfet at ss, 125 C: gm: vgs = 3.7 lies outside the table" in str(outside)


def test_roots_of_many_points_equal_one_at_a_time():
    table, single = small(), small()
    points = [(1e-7, 3.0, 0.3, 0.0), (2e-6, 1.7, 0.31, 0.1), (5e-8, 2.0, 1.2, 0.25), (1e-7, 3.0, 1.6, 0.0),
              (1.0, 2.0, 0.3, 0.0), (1e-6, 2.5, 0.3125, 0.125)]
    roots, found = table.vgs_at_currents(*(list(values) for values in zip(*points)))
    assert found.tolist() == [True, True, True, False, False, True]
    for index, point in enumerate(points):
        if found[index]:
            assert roots[index] == pytest.approx(single.vgs_at_current(*point), rel=1e-12, abs=0.0), point
        else:
            with pytest.raises(SizingError):
                single.vgs_at_current(*point)


def _exponential(knee, vgs=numpy.linspace(0.0, 3.6, 145)):
    """A table whose current is 1 pA times exp(10 VGS / V) above the knee and flat below it."""
    current = 1e-12 * numpy.exp(10 * numpy.maximum(vgs, knee))
    arrays = {"id": numpy.broadcast_to(current, (2, 2, 3, len(vgs))).copy()}
    return gmid.Table("nfet", "tt", 2.0, [1.0, 2.0], vgs, [0.1, 1.0, 2.0], [0.0, 0.5], arrays, 27.0, noise=False)


@pytest.mark.parametrize("knee, steps", [(0.0, 145), (0.5, 145), (0.0, 100)])
def test_root_against_the_exponential(knee, steps):
    # With no knee every cell rises and is searched by bisection, or coarse and fine
    # on many points at once where the grid's VGS points allow it; a knee at 0.5 V
    # leaves the current flat below it, and the cell is searched along its whole column.
    table = _exponential(knee, numpy.linspace(0.0, 3.6, steps))
    assert table.vgs_at_current(1e-7, 1.5, 0.7, 0.2) == pytest.approx(math.log(1e5) / 10, abs=1e-12)
    assert list(table.rising.values()) == [knee == 0.0]
    roots, found = table.vgs_at_currents([1e-7, 1e-3], [1.5, 1.5], [0.7, 1.3], [0.2, 0.4])
    assert found.tolist() == [True, True]
    assert table.stack.rising.all() == (knee == 0.0 and steps == 145)
    assert roots == pytest.approx([math.log(1e5) / 10, math.log(1e9) / 10], abs=1e-12)
    with pytest.raises(SizingError, match="times the leakage floor"):
        table.vgs_at_current(0.99e-10 * math.exp(10 * knee), 1.5, 0.7, 0.2)
    with pytest.raises(SizingError, match="largest current"):
        table.vgs_at_current(1.01e-12 * math.exp(36), 1.5, 0.7, 0.2)


def test_stack_searches_each_point_in_its_table():
    low, high = small(), small()
    high.arrays = dict(high.arrays, id=numpy.asarray(high.arrays["id"]) * 2)
    stack = gmid.Stack([low, high])
    points = [(1e-7, 3.0, 0.3, 0.0), (2e-6, 1.7, 0.31, 0.1), (1e-7, 3.0, 0.3, 0.0), (2e-6, 1.7, 0.31, 0.1)]
    roots, found = stack.vgs_at_currents([0, 0, 1, 1], *(list(values) for values in zip(*points)))
    assert found.all()
    expected = [table.vgs_at_current(*point) for table, point in zip((low, low, high, high), points)]
    assert roots == pytest.approx(expected, rel=1e-12, abs=0.0)
    assert roots[2] < roots[0] and roots[3] < roots[1]


def test_stack_refuses_tables_on_two_grids():
    with pytest.raises(TableError, match="one device on one grid"):
        gmid.Stack([small(), _exponential(0.0)])


def _bisected_vds(table, current, l, vgs, vsb, low, high):
    for _ in range(60):
        middle = (low + high) / 2
        if table.lookup("id", l, vgs, middle, vsb) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("vds", [0.28, 0.31, 0.7, 1.2, 1.45])
def test_vds_at_current_against_a_bisection(vds):
    table = small()
    current = table.lookup("id", 2.0, 1.1, vds, 0.1)
    solved = table.vds_at_current(current, 2.0, 1.1, 0.1, 0.275, 1.5)
    assert solved == pytest.approx(vds, abs=1e-9)
    assert solved == pytest.approx(_bisected_vds(table, current, 2.0, 1.1, 0.1, 0.275, 1.5), abs=1e-12)


def test_vds_at_current_takes_the_nearer_end_outside():
    table = small()
    low, high = (table.lookup("id", 2.0, 1.1, vds, 0.0) for vds in (0.3, 1.0))
    assert table.vds_at_current(low * 0.999, 2.0, 1.1, 0.0, 0.3, 1.0) == 0.3
    assert table.vds_at_current(high * 1.001, 2.0, 1.1, 0.0, 0.3, 1.0) == 1.0
    with pytest.raises(SizingError, match="vds = 1.6 lies outside the table"):
        table.vds_at_current((low + high) / 2, 2.0, 1.1, 0.0, 0.3, 1.6)


def test_lookups_of_many_points_equal_one_at_a_time():
    table, single = small(), small()
    names = tuple(sorted(gmid.QUANTITIES))
    rows = [(3.0, 0.8, 0.3, 0.0), (1.7, 0.0, 0.31, 0.1), (2.0, 3.6, 1.2, 0.25), (2.5, 1.2345, 0.29, 0.2),
            (2.0, 0.0125, 1.5, 0.0), (3.0, 3.7, 0.3, 0.0), (4.0, 1.0, 0.3, 0.0)]
    found = table.lookups_rows(names, rows)
    for row, values in zip(rows, found):
        try:
            expected = {name: single.lookup(name, *row) for name in names}
        except SizingError as error:
            assert isinstance(values, SizingError) and str(values) == str(error), row
            continue
        assert values == pytest.approx(expected, rel=1e-12, abs=0.0), row
    assert [isinstance(values, SizingError) for values in found] == [False] * 5 + [True] * 2


def test_deck_without_noise():
    noisy = gmid.deck_text("nfet", "ss", -40, 2.0, small_table.SMALL, library())
    quiet = gmid.deck_text("nfet", "ss", -40, 2.0, small_table.SMALL, library(), noise=False)
    assert "noise v(sense)" in noisy and "noise" not in quiet.lower()
    for line in ("set num_threads=1", "write operating.raw", "echo sweep done", ".endc"):
        assert line in quiet.splitlines()
    files = gmid.model_files(library(), "ss")
    assert gmid.table_key(quiet, files) != gmid.table_key(noisy, files)


def test_table_without_noise(quiet):
    table = Table.load(quiet)
    assert (table.noise, table.temp, sorted(table.arrays)) == (False, -40, sorted(gmid.QUANTITIES))
    assert table.lookup("id", 2.0, 1.0, 0.3, 0.0) > 0
    for name in gmid.NOISE:
        with pytest.raises(SizingError, match=f"nfet at ss, -40 C: {name}: the table holds no noise"):
            table.lookup(name, 2.0, 1.0, 0.3, 0.0)


def test_load_table_follows_the_noise_flag(quiet):
    folder = quiet.parent
    table = gmid.load_table(folder, "nfet", TableCorner("ss", -40, noise=False), 2.0, small_table.SMALL, library())
    assert not table.noise
    with pytest.raises(TableError, match="other model files or another grid"):
        gmid.load_table(folder, "nfet", TableCorner("ss", -40), 2.0, small_table.SMALL, library())


def test_garbled_raw_file(tmp_path):
    path = tmp_path / "operating.raw"
    path.write_bytes(b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                     b"Variables:\n\t0\tv(g)\tvoltage\n\t1\tv(d)\tvoltage\nBinary:\n" + bytes(40))
    with pytest.raises(TableError, match="not a readable raw file"):
        gmid.read_raw(path)


def test_empty_raw_file(tmp_path):
    path = tmp_path / "operating.raw"
    path.write_bytes(b"")
    with pytest.raises(TableError, match="no plot"):
        gmid.read_raw(path)


def test_failing_ngspice_run(tmp_path):
    grid = Grid((1.0,), (0.0, 0.1, 0.05), ((0.3, 0.3, 0.1),), (0.0,))
    with pytest.raises(TableError, match="ngspice failed on nfet ss"):
        gmid.run_sweep("nfet", "ss", 125, 2.0, grid, tmp_path / "absent.lib.spice", tmp_path / "run")


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    grid = Grid((1.0,), (0.0, 0.1, 0.05), ((0.3, 0.3, 0.1),), (0.0,))
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        gmid.run_sweep("nfet", "ss", 125, 2.0, grid, library(), tmp_path / "run")


def test_model_library_without_the_section(tmp_path):
    path = tmp_path / "models.lib.spice"
    path.write_text(".lib tt\n.include parameters.spice\n.endl tt\n")
    (tmp_path / "parameters.spice").write_text("* parameters\n")
    assert gmid.model_files(path, "tt") == [path, tmp_path / "parameters.spice"]
    with pytest.raises(TableError, match="no section ss"):
        gmid.model_files(path, "ss")


def test_model_library_with_a_missing_include(tmp_path):
    path = tmp_path / "models.lib.spice"
    path.write_text(".lib tt\n.include parameters.spice\n.endl tt\n")
    with pytest.raises(TableError, match="included by the model library but missing"):
        gmid.model_files(path, "tt")


def test_key_follows_the_model_files(tmp_path):
    path = tmp_path / "models.lib.spice"
    path.write_text(".lib tt\n.include parameters.spice\n.endl tt\n")
    (tmp_path / "parameters.spice").write_text(".param a = 1\n")
    before = gmid.table_key("deck", gmid.model_files(path, "tt"))
    (tmp_path / "parameters.spice").write_text(".param a = 2\n")
    assert gmid.table_key("deck", gmid.model_files(path, "tt")) != before
    assert gmid.table_key("other deck", gmid.model_files(path, "tt")) != before


# ------------------------------------------------------------------------------
# Table identity and work list
# ------------------------------------------------------------------------------

def corner(name, process, temp):
    return Corner(name, process, 3.3, temp, "nom", "nom")


CORNERS   = (corner("tt", "tt", 27), corner("ss_hot", "ss", 125), corner("ff_cold", "ff", -40))
CROSSINGS = (corner("ss_cold", "ss", -40), corner("ff_hot", "ff", 125), corner("sf", "sf", 27),
             corner("ss_cap_low", "ss", 125), corner("ff_cap_high", "ff", -40))


def test_table_corner():
    assert TableCorner("ss", 125) == TableCorner("ss", 125, noise=True) != TableCorner("ss", 125, noise=False)
    with pytest.raises(dataclasses.FrozenInstanceError):
        TableCorner("ss", 125).temp = 27


@pytest.mark.parametrize("process, temp, width, name", [
    ("ss", 125,  2.0,  "nfet_ss_125c_2um.npz"),
    ("ff", -40,  0.42, "nfet_ff_m40c_0p42um.npz"),
    ("tt", 27.5, 2.0,  "nfet_tt_27p5c_2um.npz"),
])
def test_table_path(tmp_path, process, temp, width, name):
    assert gmid.table_path(tmp_path, "nfet", process, temp, width) == tmp_path / name


def test_table_corners_of_the_limits_file():
    spec = load_spec(SPEC)
    assert gmid.table_corners(spec.limits.corners) == (TableCorner("tt", 27), TableCorner("ss", 125),
                                                       TableCorner("ff", -40))


def test_one_process_at_two_temperatures():
    assert gmid.table_corners(CORNERS[1:2] + CROSSINGS[:1], noise=False) == (
        TableCorner("ss", 125, noise=False), TableCorner("ss", -40, noise=False))


def test_table_work():
    # The switches' tables carry no noise, nor do the crossings'.
    work = gmid.table_work(CORNERS, CROSSINGS, 2.0, 0.42)
    corners = [(device, process, temp, width) for width in (2.0, 0.42)
               for process, temp in (("tt", 27), ("ss", 125), ("ff", -40)) for device in ("nfet", "pfet")]
    quiet = [(device, process, temp, 2.0) for process, temp in (("ss", -40), ("ff", 125), ("sf", 27))
             for device in ("nfet", "pfet")]
    assert [(device, corner.process, corner.temp, width) for device, corner, width in work] == corners + quiet
    assert [corner.noise for _, corner, _ in work] == [True] * 6 + [False] * (6 + len(quiet))


def test_table_work_without_crossings_or_a_second_width():
    work = gmid.table_work(CORNERS, (), 2.0, 2.0)
    assert len(work) == 6
    assert all(corner.noise and width == 2.0 for _, corner, width in work)


def test_crossing_listed_twice_is_built_once():
    work = gmid.table_work(CORNERS, CROSSINGS[:1] * 2, 2.0, 0.42)
    assert [(device, corner) for device, corner, _ in work[12:]] == [
        ("nfet", TableCorner("ss", -40, noise=False)), ("pfet", TableCorner("ss", -40, noise=False))]


def test_build_tables_reuses_a_current_table(tmp_path):
    grid = Grid((1.0, 20.0), (0.0, 1.0, 0.5), ((0.3, 0.4, 0.1),), (0.0,))
    work = [("nfet", TableCorner("sf", 27, noise=False), 2.0), ("pfet", TableCorner("ss", -40), 2.0)]
    lines = []
    paths = gmid.build_tables(library(), work, tmp_path, grid, jobs=2, log=lines.append)
    assert [path.name for path in paths] == ["nfet_sf_27c_2um.npz", "pfet_ss_m40c_2um.npz"]
    assert "tables: nfet sf 27 C 2 um without noise started, 12 points" in lines
    assert "tables: pfet ss -40 C 2 um started, 12 points" in lines
    told = [line for line in lines if line.startswith("tables: building into ")]
    assert told == [f"tables: building into {tmp_path.resolve()}; a folder of tables built before is named by "
                    f"--tables DIR or $HASTESIZER_TABLES"]
    assert [Table.load(path).noise for path in paths] == [False, True]
    done = [line for line in lines if " done, " in line]
    assert len(done) == 2 and done[-1].startswith("tables: 2 of 2 done, ") and done[-1].endswith(", about 0 s left")
    assert re.fullmatch(r"tables: 1 of 2 done, .* in \d+ s, about \d+ s left", done[0])
    lines.clear()
    gmid.build_tables(library(), work, tmp_path, grid, jobs=2, log=lines.append)
    assert sorted(line for line in lines if "reused" in line) == [
        "tables: nfet_sf_27c_2um.npz reused", "tables: pfet_ss_m40c_2um.npz reused"]
    assert not any(line.startswith("tables: building into ") for line in lines)


# ------------------------------------------------------------------------------
# Stopped builds
# ------------------------------------------------------------------------------
# A stand-in for ngspice fails the sweep of pfet_ss_m40c_2um after 2 s, holds
# the sweep of nfet_ss_m40c_2um for a minute, and runs the real ngspice for the
# rest. Each run writes its process number into its folder and, with its folder's
# name, into the file pids beside the stand-in.

TINY     = Grid((1.0, 20.0), (0.0, 1.0, 0.5), ((0.3, 0.4, 0.1),), (0.0,))
FAILING  = ("pfet", TableCorner("ss", -40), 2.0)
HELD     = ("nfet", TableCorner("ss", -40), 2.0)
GOOD     = [("nfet", TableCorner("sf", 27, noise=False), 2.0), ("nfet", TableCorner("ff", -40), 2.0),
            ("pfet", TableCorner("ff", -40), 2.0)]


def planted_ngspice(tmp_path, monkeypatch, hold_all=False):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    held = "*" if hold_all else "nfet_ss_m40c_2um"
    program.write_text("\n".join([
        "#!/bin/sh",
        'echo $$ > "$PWD/pid"',
        f'echo "$(basename "$PWD") $$" >> {folder / "pids"}',
        'case "$(basename "$PWD")" in',
        '  pfet_ss_m40c_2um) sleep 2; echo "Error: planted failure"; exit 1;;',
        f'  {held}) exec sleep 60;;',
        "esac",
        f'exec {shutil.which("ngspice")} "$@"', ""]))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_failing_sweep_stops_the_build_and_keeps_finished_tables(tmp_path, monkeypatch):
    planted_ngspice(tmp_path, monkeypatch)
    work = [GOOD[0], FAILING, GOOD[1], GOOD[2]]
    lines = []
    with pytest.raises(TableError, match="planted failure"):
        gmid.build_tables(library(), work, tmp_path / "tables", TINY, jobs=1, log=lines.append)
    assert lines[-1] == "tables: stopped, 1 of 4 kept"
    assert sorted(path.name for path in (tmp_path / "tables").glob("*.npz")) == ["nfet_sf_27c_2um.npz"]
    Table.load(tmp_path / "tables" / "nfet_sf_27c_2um.npz")

    # The worker may take the next table before the failure is seen, but never the last.
    assert not any("pfet ff -40 C" in line for line in lines)


def test_stop_ends_the_runs_that_are_going(tmp_path, monkeypatch):
    planted_ngspice(tmp_path, monkeypatch)
    lines = []
    start = time.monotonic()
    with pytest.raises(TableError, match="planted failure"):
        gmid.build_tables(library(), [HELD, FAILING], tmp_path / "tables", TINY, jobs=2, log=lines.append)
    assert time.monotonic() - start < 30
    assert lines[-1] == "tables: stopped, 0 of 2 kept"
    held = [int(pid) for name, pid in started(tmp_path) if name == "nfet_ss_m40c_2um"]
    assert len(held) == 1
    with pytest.raises(ProcessLookupError):
        os.kill(held[0], 0)

    # The ended run leaves no folder, and the failed one keeps its log.
    assert not (tmp_path / "tables" / "run" / "nfet_ss_m40c_2um").exists()
    assert (tmp_path / "tables" / "run" / "pfet_ss_m40c_2um" / "ngspice.log").is_file()


def started(tmp_path):
    """(folder, process number) of every run of the stand-in."""
    path = tmp_path / "bin" / "pids"
    return [line.split() for line in path.read_text().splitlines()] if path.exists() else []


@pytest.mark.parametrize("stop, status, words", [(signal.SIGINT, 130, "hastesizer: interrupted"),
                                                 (signal.SIGTERM, 143, "hastesizer: terminated")])
def test_stop_ends_the_runs_and_leaves_no_run_files(tmp_path, monkeypatch, stop, status, words):
    planted_ngspice(tmp_path, monkeypatch, hold_all=True)

    # A shell that starts a job in the background makes it ignore SIGINT, and the tool
    # would inherit that, so the run is given the default handling that a terminal gives.
    run = subprocess.Popen([sys.executable, "-m", "hastesizer", "tables", str(SPEC),
                            "--tables", str(tmp_path / "build" / "tables"), "--jobs", "2"], cwd=ROOT, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    count = 0
    for line in run.stdout:
        count += " started, " in line
        if count == 2:
            break
    for _ in range(100):
        if len(started(tmp_path)) == 2:
            break
        time.sleep(0.1)
    assert len(started(tmp_path)) == 2
    run.send_signal(stop)
    rest, errors = run.communicate(timeout=30)
    assert run.returncode == status, errors
    assert "tables: stopped, 0 of 20 kept" in rest
    assert words in errors
    for _, pid in started(tmp_path):
        with pytest.raises(ProcessLookupError):
            os.kill(int(pid), 0)
    assert list((tmp_path / "build" / "tables" / "run").iterdir()) == []


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def tables_folder(tmp_path, monkeypatch, quiet=None):
    monkeypatch.setattr("hastesizer.cli.GRID", small_table.SMALL)
    folder = tmp_path / "build" / "tables"
    folder.mkdir(parents=True)
    shutil.copyfile(SMALL, folder / "nfet_ss_125c_2um.npz")
    if quiet:
        shutil.copyfile(quiet, folder / "nfet_ss_m40c_2um.npz")
    return tmp_path / "build"


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_lookup_by_gm_id(tmp_path, monkeypatch, capsys):
    out = tables_folder(tmp_path, monkeypatch)
    assert main(["lookup", "nfet", "ss_hot", "--l", "2", "--gm-id", "10", "--vds", "0.3", "--vsb", "0",
                 "--tables", str(out / "tables")]) == 0
    values = printed(capsys)
    assert list(values) == ["vgs_v", "gm_id", "id_per_finger_a", "gds_s", "vth_v", "cgg_f"]
    assert float(values["gm_id"]) == pytest.approx(10, rel=0.01)
    assert 1e-8 < float(values["id_per_finger_a"]) < 1e-4


def test_lookup_by_vgs(tmp_path, monkeypatch, capsys):
    out = tables_folder(tmp_path, monkeypatch)
    assert main(["lookup", "nfet", "ss_hot", "--l", "3", "--vgs", "0.8125", "--vds", "0.3", "--vsb", "0",
                 "--tables", str(out / "tables")]) == 0
    assert float(printed(capsys)["id_per_finger_a"]) == pytest.approx(small().lookup("id", 3, 0.8125, 0.3, 0))


def test_ceiling_command(tmp_path, monkeypatch, capsys):
    out = tables_folder(tmp_path, monkeypatch)
    assert main(["ceiling", "nfet", "ss_hot", "--l", "1", "--vds", "0.3", "--vsb", "0",
                 "--tables", str(out / "tables")]) == 0
    assert float(printed(capsys)["gm_id_max"]) == pytest.approx(small().ceiling(1.0, 0.3, 0.0))


def test_lookup_at_a_crossing(tmp_path, monkeypatch, capsys, quiet):
    out = tables_folder(tmp_path, monkeypatch, quiet)
    assert main(["lookup", "nfet", "ss_cold", "--l", "3", "--vgs", "0.8125", "--vds", "0.3", "--vsb", "0",
                 "--tables", str(out / "tables")]) == 0
    current = float(printed(capsys)["id_per_finger_a"])
    assert current == pytest.approx(Table.load(quiet).lookup("id", 3, 0.8125, 0.3, 0))
    assert current < small().lookup("id", 3, 0.8125, 0.3, 0) / 10


def test_crossing_at_a_corner_uses_the_corner_table(tmp_path, monkeypatch, capsys):
    out = tables_folder(tmp_path, monkeypatch)
    for name in ("ss_hot", "ss_cap_low"):
        assert main(["ceiling", "nfet", name, "--l", "1", "--vds", "0.3", "--vsb", "0",
                     "--tables", str(out / "tables")]) == 0
    assert capsys.readouterr().out.splitlines() == [f"gm_id_max = {small().ceiling(1.0, 0.3, 0.0):.6g}"] * 2


NAMES = ("ss: no corner or crossing of that name; the limits file names tt, ss_hot, ff_cold, and the "
         "specification's crossings are ss_cold, ff_hot, sf, fs, ss_cap_low, ff_cap_high")


@pytest.mark.parametrize("device, corner, options, reason", [
    ("pfet", "ss_hot",  [],                  "no table; run hastesizer tables"),
    ("nfet", "ss",      [],                  NAMES),
    ("nfet", "ss_hot",  ["--width", "0.5"],  "0.5 um: no table width at ss_hot; its tables are at 2, 0.42 um"),
    ("nfet", "ss_cold", ["--width", "0.42"], "0.42 um: no table width at ss_cold; its tables are at 2 um"),
    ("nfet", "ss_hot",  ["--l", "7"],        "l = 7 lies outside the table"),
])
def test_lookup_refused(tmp_path, monkeypatch, capsys, device, corner, options, reason):
    out = tables_folder(tmp_path, monkeypatch)
    command = ["lookup", device, corner, "--l", "2", "--vgs", "1.0", "--vds", "0.3", "--vsb", "0",
               "--tables", str(out / "tables"), *options]
    assert main(command) == 2
    assert reason in capsys.readouterr().err


@pytest.mark.parametrize("option, variable, expected", [
    (None, None, "build/tables"),
    (None, "/cache/tables", "/cache/tables"),
    ("mine", "/cache/tables", "mine"),
])
def test_one_table_cache(monkeypatch, option, variable, expected):
    if variable is None:
        monkeypatch.delenv("HASTESIZER_TABLES", raising=False)
    else:
        monkeypatch.setenv("HASTESIZER_TABLES", variable)
    assert cli.tables_folder(argparse.Namespace(tables=option)) == Path(expected)


def test_every_option_has_help():
    parser = cli.parser()
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    for name, command in commands.choices.items():
        for action in command._actions:
            if not isinstance(action, argparse._HelpAction):
                assert action.help, f"{name} {action.dest}"


def test_build_of_a_bad_spec_writes_nothing(tmp_path, capsys):
    assert main(["build", str(CASES / "spec_nokit.toml"), "--out", str(tmp_path / "build")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
