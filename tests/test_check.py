# ------------------------------------------------------------------------------
# test_check.py    Prediction check against ngspice
# ------------------------------------------------------------------------------

import copy
import json
import math
import shutil
from pathlib import Path

import pytest

from hastesizer import check, ngspice
from hastesizer.check import CheckError, Device, compare_bench, compare_devices, compare_loop, summary
from hastesizer.cli import main
from hastesizer.ngspice import NgspiceError

ROOT        = Path(__file__).resolve().parents[1]
CASES       = Path(__file__).resolve().parent / "cases"
SPEC        = ROOT / "specs" / "humidity_frontend.toml"
NETLIST     = CASES / "check_ota.spice"
PREDICTIONS = CASES / "check_predictions.json"

PAIR  = Device("in_a", "pfet", 8, 1e-6)
DUMMY = Device("in_dummy", "pfet", 4, 0.0)
START = Device("startup", "nfet", 1, 0.0)

CONDITIONS = {"ss_hot":  {"process": "ss", "vdd_v": 3.0, "temp_c": 125.0, "res": "high", "cap": "high"},
              "ff_cold": {"process": "ff", "vdd_v": 3.6, "temp_c": -40.0, "res": "low", "cap": "low"}}


def compared(gm_ratio=1.0, gain_difference=0.0, ugf_ratio=1.0, dummy_gm=0.0, corner="tt", pm_difference=0.0,
             loop_ratio=1.0, gain_label="vcm"):
    predicted = {"gm_s": {"in_a": 10e-6 * gm_ratio, "in_dummy": 0.0},
                 "gain_vcm_db": 80.0, "gain_low_db": 76.0, "gain_high_db": 78.0, "ugf_hz": 3e6 * ugf_ratio,
                 "block_phase_margin_deg": 110.0 + pm_difference, "block_loop_ugf_hz": 5e6 * loop_ratio}
    predicted[f"gain_{gain_label}_db"] += gain_difference
    simulated = {"vcm": 80.0, "low": 76.0, "high": 78.0}
    found = (compare_devices(corner, (PAIR, DUMMY), predicted, {"in_a": 10e-6, "in_dummy": dummy_gm})
             + compare_bench(corner, predicted, simulated, 3e6) + compare_loop(corner, predicted, 110.0, 5e6))
    return {(comparison.device, comparison.quantity): comparison for comparison in found}


def all_corners(tmp_path, change=None):
    """The test predictions with tt copied to every corner of the limits file, or with change applied."""
    table = json.loads(PREDICTIONS.read_text())
    table["netlist"] = str(NETLIST)
    for name, conditions in CONDITIONS.items():
        table["corners"][name] = dict(copy.deepcopy(table["corners"]["tt"]), **conditions)
    if change:
        change(table)
    out = tmp_path / "out"
    out.mkdir()
    (out / "predictions.json").write_text(json.dumps(table))
    return out


def run_main(tmp_path, out):
    return check.main([str(SPEC), "--out", str(out), "--work", str(tmp_path / "work")])


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


# ------------------------------------------------------------------------------
# Stated factors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, inside", [(1.2499, True), (1.2501, False), (1 / 1.2499, True), (1 / 1.2501, False)])
@pytest.mark.parametrize("quantity", ["gm", "ugf"])
def test_ratio_factor(ratio, inside, quantity):
    if quantity == "gm":
        comparison = compared(gm_ratio=ratio)["in_a", "gm"]
    else:
        comparison = compared(ugf_ratio=ratio)["-", "ugf"]
    assert comparison.inside is inside
    assert comparison.line.endswith("inside" if inside else "outside")


@pytest.mark.parametrize("difference, inside", [(2.999, True), (3.001, False), (-2.999, True), (-3.001, False)])
@pytest.mark.parametrize("label", ["vcm", "low", "high"])
def test_gain_difference(difference, inside, label):
    comparisons = compared(gain_difference=difference, gain_label=label)
    assert comparisons["-", f"gain_{label}"].inside is inside
    assert all(comparisons["-", f"gain_{other}"].inside for other in ("vcm", "low", "high") if other != label)


def test_each_gain_against_its_own_prediction():
    # an end point's gain is never compared with the gain at VCM
    comparisons = compare_bench("tt", {"gain_vcm_db": 89.7, "gain_low_db": 77.3, "gain_high_db": 84.1,
                                       "ugf_hz": 3e6}, {"vcm": 89.7, "low": 84.1, "high": 77.3}, 3e6)
    assert [comparison.inside for comparison in comparisons] == [True, False, False, True]


@pytest.mark.parametrize("difference, inside", [(2.999, True), (3.001, False), (-2.999, True), (-3.001, False)])
def test_phase_margin_difference(difference, inside):
    comparison = compared(pm_difference=difference)["-", "pm"]
    assert comparison.inside is inside
    assert comparison.line.split()[2:5] == ["pm", f"{110 + difference:.2f}", "deg"]


@pytest.mark.parametrize("ratio, inside", [(1.2499, True), (1.2501, False), (1 / 1.2499, True), (1 / 1.2501, False)])
def test_loop_crossover_factor(ratio, inside):
    assert compared(loop_ratio=ratio)["-", "loop_ugf"].inside is inside


@pytest.mark.parametrize("difference, inside", [(2.999, True), (3.001, False), (-2.999, True), (-3.001, False)])
def test_sample_phase_margin_difference(difference, inside):
    predicted = {"sample_phase_margin_deg": 105.0 + difference, "sample_loop_ugf_hz": 8e6}
    margin, crossover = check.compare_sample("tt", predicted, 105.0, 8e6)
    assert margin.inside is inside and margin.quantity == "pm_sample"
    assert crossover.inside


@pytest.mark.parametrize("ratio, inside", [(1.2499, True), (1.2501, False), (1 / 1.2499, True), (1 / 1.2501, False)])
def test_sample_crossover_factor(ratio, inside):
    predicted = {"sample_phase_margin_deg": 105.0, "sample_loop_ugf_hz": 8e6 * ratio}
    assert check.compare_sample("tt", predicted, 105.0, 8e6)[1].inside is inside


@pytest.mark.parametrize("difference, inside", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_startup_vgs_difference(difference, inside):
    predicted = {"vgs_v": -0.4 + difference, "current_bound_a": 1e-15}
    vgs, current = check.compare_startup("tt", predicted, -0.4, 1e-20)
    assert vgs.inside is inside and current.inside


@pytest.mark.parametrize("current, inside", [(0.999e-15, True), (1.001e-15, False), (-1e-21, True)])
def test_startup_current_against_its_bound(current, inside):
    comparison = check.compare_startup("tt", {"vgs_v": -0.4, "current_bound_a": 1e-15}, -0.4, current)[1]
    assert comparison.inside is inside


def test_op_deck_without_a_startup_device_fails():
    with pytest.raises(CheckError, match="the predictions hold no startup device"):
        check.startup_vectors((PAIR, DUMMY))


def test_startup_with_no_bound_is_outside():
    comparison = check.compare_startup("tt", {"vgs_v": -0.4, "current_bound_a": 0.0}, -0.4, 1e-22)[1]
    assert not comparison.inside and math.isinf(comparison.miss)


@pytest.mark.parametrize("gm, inside", [(0.999e-9, True), (1.001e-9, False), (-0.999e-9, True), (-1.001e-9, False)])
def test_off_device(gm, inside):
    assert compared(dummy_gm=gm)["in_dummy", "gm"].inside is inside


def test_zero_simulated_gm_is_outside():
    comparisons = compare_devices("tt", (PAIR,), {"gm_s": {"in_a": 1e-5}}, {"in_a": 0.0})
    assert not comparisons[0].inside and math.isinf(comparisons[0].miss)


def test_all_inside():
    comparisons = list(compared(gm_ratio=1.1, gain_difference=-2.0, ugf_ratio=0.9).values())
    assert summary(comparisons) == ("check-sizer: all 8 comparisons inside the stated factors", 0)


# ------------------------------------------------------------------------------
# Worst miss
# ------------------------------------------------------------------------------
# A ratio of 1.5 misses by 1.82 of its factor, 6 dB by 2.0, 3 nS by 3.0, a ratio
# of 0.5 by 3.11, a ratio of 1.3 by 1.18, 3.5 dB by 1.17, 1.1 nS by 1.1, 4 deg of
# phase margin by 1.33, 3.3 deg by 1.1 and 3.6 dB by 1.2.

@pytest.mark.parametrize("first, second, named", [
    (dict(gm_ratio=1.5), dict(gain_difference=6.0, corner="ss_hot", gain_label="low"), "ss_hot - gain_low"),
    (dict(dummy_gm=3e-9), dict(gm_ratio=0.5, corner="ff_cold"), "ff_cold in_a gm"),
    (dict(ugf_ratio=1.3, gain_difference=-3.5), dict(dummy_gm=1.1e-9, corner="ss_hot"), "tt - ugf"),
    (dict(pm_difference=-4.0), dict(gain_difference=3.5, corner="ff_cold"), "tt - pm"),
    (dict(pm_difference=3.3), dict(gain_difference=-3.6, corner="ss_hot"), "ss_hot - gain_vcm"),
])
def test_worst_miss_in_both_orders(first, second, named):
    comparisons = list(compared(**first).values()) + list(compared(**second).values())
    for order in (comparisons, comparisons[::-1]):
        line, status = summary(order)
        assert status == 1
        assert line.startswith(f"check-sizer: worst miss: {named} predicted ")


def test_worst_miss_line():
    line, _ = summary(list(compared(gm_ratio=0.5).values()))
    assert line == "check-sizer: worst miss: tt in_a gm predicted 5 uS simulated 10 uS factor 0.5000"


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

OP_OUTPUT = """
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
gain_db             =  8.930305e+01
ugf_hz              =  3.893357e+06
gain_db = 8.9303050000e+01
ugf_mhz = 3.8933570000e+00
Note: Simulation executed from .control section
"""


def test_values_read():
    assert ngspice.read_values(OP_OUTPUT, ("gain_db", "ugf_mhz"), "ac.log") == {"gain_db": 89.30305,
                                                                             "ugf_mhz": 3.893357}


def test_missing_value_fails():
    with pytest.raises(NgspiceError, match="no line ugf_mhz"):
        ngspice.read_values(OP_OUTPUT.replace("ugf_mhz", "ugf_khz"), ("gain_db", "ugf_mhz"), "ac.log")


@pytest.mark.parametrize("garbled", ["8.93e+0x1", "nan", "1.0e+00,  0.0e+00", ""])
def test_garbled_value_fails(garbled):
    text = OP_OUTPUT.replace("gain_db = 8.9303050000e+01", f"gain_db = {garbled}")
    with pytest.raises(NgspiceError, match="not a number"):
        ngspice.read_values(text, ("gain_db",), "ac.log")


def test_non_zero_exit_fails():
    with pytest.raises(NgspiceError, match="exit status 1"):
        ngspice.checked_output(1, OP_OUTPUT, "", "op.log")


@pytest.mark.parametrize("stdout, stderr", [
    (" Reference value :  0.00000e+00Error: no such device or model name m.xota.xmin_zz_1", ""),
    (OP_OUTPUT, "Error: Could not find include file /nokit/chargeamp_ota.spice"),
    (OP_OUTPUT, "ERROR: fatal error in ngspice, exit(1)"),
    (OP_OUTPUT + "op simulation(s) aborted\n", ""),
])
def test_error_line_fails(stdout, stderr):
    with pytest.raises(NgspiceError, match="ngspice failed"):
        ngspice.checked_output(0, stdout, stderr, "op.log")


def test_time_out_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 5")
    with pytest.raises(NgspiceError, match="time-out"):
        ngspice.run("* empty\n.end\n", tmp_path, "op", timeout=0.5)


@pytest.mark.parametrize("script", ["exit 1", "echo 'Error: no such vector ugf_hz'", "echo 'Circuit: * op check'"])
def test_failed_run_ends_with_status_two(tmp_path, monkeypatch, capsys, script):
    out = all_corners(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, script)
    assert run_main(tmp_path, out) == 2
    assert capsys.readouterr().err.startswith("check-sizer: ")


# ------------------------------------------------------------------------------
# Predictions and netlist
# ------------------------------------------------------------------------------

def drop_corner(table):
    del table["corners"]["ff_cold"]


def drop_device(table):
    del table["corners"]["ss_hot"]["gm_s"]["tail"]


def wrong_format(table):
    table["format"] = 2


def wrong_supply(table):
    table["corners"]["tt"]["vdd_v"] = 3.0


def missing_netlist(table):
    table["netlist"] = "spice/chargeamp_ota.spice"


def drop_phase_margin(table):
    del table["corners"]["ff_cold"]["block_phase_margin_deg"]


def extra_finger(table):
    table["devices"]["in_a"]["fingers"] = 9


def drop_sample_margin(table):
    del table["corners"]["ss_hot"]["sample_phase_margin_deg"]


def drop_startup_bound(table):
    del table["corners"]["tt"]["startup"]["current_bound_a"]


def garbled_startup_vgs(table):
    table["corners"]["ff_cold"]["startup"]["vgs_v"] = "low"


def drop_startup_device(table):
    del table["devices"]["startup"]
    for corner in table["corners"].values():
        del corner["gm_s"]["startup"]


@pytest.mark.parametrize("change, message", [
    (drop_corner, "corners.ff_cold: missing"),
    (drop_device, "corners.ss_hot.gm_s.tail: missing"),
    (wrong_format, "format 2, expected 1"),
    (wrong_supply, "corners.tt.vdd_v"),
    (missing_netlist, "no netlist"),
    (extra_finger, "device in_a"),
    (drop_phase_margin, "corners.ff_cold.block_phase_margin_deg: missing"),
    (drop_sample_margin, "corners.ss_hot.sample_phase_margin_deg: missing"),
    (drop_startup_bound, "corners.tt.startup.current_bound_a: missing"),
    (garbled_startup_vgs, "corners.ff_cold.startup.vgs_v: expected a number"),
    (drop_startup_device, "device startup: the netlist's fingers and models differ"),
])
def test_bad_predictions_end_with_status_two(tmp_path, capsys, change, message):
    assert run_main(tmp_path, all_corners(tmp_path, change)) == 2
    assert message in capsys.readouterr().err


def test_missing_predictions_end_with_status_two(tmp_path, capsys):
    assert run_main(tmp_path, tmp_path) == 2
    assert "no predictions file" in capsys.readouterr().err


def test_decks(tmp_path):
    spec = check.load_spec(SPEC)
    corner = spec.limits.corner("ss_hot")
    op = check.op_deck(spec, corner, NETLIST, (PAIR, DUMMY, START)).splitlines()
    assert "set num_threads=1" in op and ".param vdd=3" in op and ".temp 125" in op
    assert "Vcm    inp  0  {0.5*vdd}" in op and "Ibias  vdd  ibias  5e-07" in op
    assert sum(line.startswith("print @m.xota.xm") for line in op) == 14
    assert "let startup_vgs = v(ibias) - v(xota.vbn2)" in op and "print startup_vgs" in op
    assert "print @m.xota.xmstartup_1.msky130_fd_pr__nfet_g5v0d10v5[id]" in op
    bench = check.AC_BENCH.read_text()
    ac = check.ac_deck(bench, spec, corner, NETLIST)
    assert ac.startswith(bench.splitlines()[0] + "\n* models at ss_hot")
    assert f".include {NETLIST}" in ac and bench.split("\n", 1)[1] in ac


# ------------------------------------------------------------------------------
# ngspice at tt
# ------------------------------------------------------------------------------
# tests/cases/check_predictions.json holds gm of every device from one ngspice-45
# run at tt of op_deck on tests/cases/check_ota.spice, with each finger's id
# printed beside its gm for current_a, the three gains and ugf_hz from one run of
# ac_deck at tt on the same netlist with its end points at 0.88 V and 2.42 V (those
# of the default design at tt), and the phase margins and crossovers from one
# run of loop_deck at tt on it with the loop bench and one with the sample bench,
# all rounded to four digits. The start-up device's VGS is that run's, and its
# bound is ten times the current that the run gives it. The noise at tt is one run
# of the noise bench through simulate_noise on the same netlist at commit ecaeeaf,
# with Cint of six kit units at tt.

def test_start_design_inside_at_tt(tmp_path):
    lines = []
    assert check.run_check(SPEC, PREDICTIONS, tmp_path, corners=("tt",), show=lines.append) == 0
    assert lines[-1] == "check-sizer: all 38 comparisons inside the stated factors"


def test_halved_gm_misses_at_tt(tmp_path):
    table = json.loads(PREDICTIONS.read_text())
    table["netlist"] = str(NETLIST)
    table["corners"]["tt"]["gm_s"]["ncas_b"] /= 2
    halved = tmp_path / "predictions.json"
    halved.write_text(json.dumps(table))
    shutil.copytree(PREDICTIONS.parent / "spice", tmp_path / "spice")
    lines = []
    assert check.run_check(SPEC, halved, tmp_path / "work", corners=("tt",), show=lines.append) == 1
    head, factor = lines[-1].rsplit(" ", 1)
    assert head == "check-sizer: worst miss: tt ncas_b gm predicted 8.69 uS simulated 17.38 uS factor"
    assert float(factor) == pytest.approx(0.5, abs=1e-3)


def test_failed_ac_run_keeps_the_op_comparisons(tmp_path, monkeypatch):
    table = json.loads(PREDICTIONS.read_text())
    table["netlist"] = str(NETLIST)
    table["corners"]["tt"]["gm_s"]["ncas_b"] /= 2
    halved = tmp_path / "predictions.json"
    halved.write_text(json.dumps(table))
    shutil.copytree(PREDICTIONS.parent / "spice", tmp_path / "spice")
    real = shutil.which("ngspice")
    fake_ngspice(tmp_path, monkeypatch, f'if [ "$2" = ac.sp ]; then echo "Error: measure ugf_hz : out of interval"; '
                                        f'exit 0; fi\nexec {real} "$@"')
    lines = []
    assert check.run_check(SPEC, halved, tmp_path / "work", corners=("tt",), show=lines.append) == 2
    assert any(line.startswith("check-sizer: worst miss: tt ncas_b gm") for line in lines)
    assert lines[-1].startswith("check-sizer: not compared: tt gain and ugf: ")
    assert not any(" gain_" in line or " ugf " in line for line in lines if not line.startswith("check-sizer"))


# ------------------------------------------------------------------------------
# Specifications of other loads
# ------------------------------------------------------------------------------
# Each case is built into a folder of its own with the default tables, and the
# check simulates the bench include that its build writes.

LOADS = Path(__file__).resolve().parent / "cases" / "loads"


def build_case(case, tables, tmp_path):
    out = tmp_path / "build"
    out.mkdir()
    (out / "tables").symlink_to(tables, target_is_directory=True)
    assert main(["build", str(LOADS / f"{case}.toml"), "--out", str(out), "--no-layout"]) == 0
    return out


def simulated_ugf(lines, corner):
    for line in lines:
        words = line.split()
        if words[:3] == [corner, "-", "ugf"]:
            return float(words[5])
    raise AssertionError(f"no ugf line at {corner}")


@pytest.mark.parametrize("case", ["heavy_load", "light_load"])
def test_own_load_inside_the_stated_factors(case, tables, tmp_path):
    out = build_case(case, tables, tmp_path)
    lines = []
    status = check.run_check(LOADS / f"{case}.toml", out / "predictions.json", tmp_path / "work", show=lines.append)
    print(f"{case}:", *lines, sep="\n")
    assert status == 0, lines[-1]
    assert lines[-1].startswith("check-sizer: all ")


def test_one_capacitor_moves_the_include_and_the_simulated_ugf(tables, tmp_path):
    base = tmp_path / "base"
    base.mkdir()
    (base / "build").mkdir()
    (base / "build" / "tables").symlink_to(tables, target_is_directory=True)
    assert main(["build", str(SPEC), "--out", str(base / "build"), "--no-layout"]) == 0
    more = build_case("more_integrator", tables, tmp_path)
    includes = [(folder / "spice" / "chargeamp_bench.spice").read_text() for folder in (base / "build", more)]
    assert "integrator_units = 6" in includes[0] and "XCint_6 " in includes[0] and "XCint_7 " not in includes[0]
    assert "integrator_units = 8" in includes[1] and "XCint_8 " in includes[1]
    ugf = []
    for spec, folder in ((SPEC, base / "build"), (LOADS / "more_integrator.toml", more)):
        lines = []
        check.run_check(spec, folder / "predictions.json", folder / "work", corners=("tt",), show=lines.append)
        ugf.append(simulated_ugf(lines, "tt"))
    assert ugf[1] < 0.97 * ugf[0]


def test_check_without_the_include_names_it(tmp_path):
    table = json.loads(PREDICTIONS.read_text())
    table["netlist"] = str(NETLIST)
    (tmp_path / "predictions.json").write_text(json.dumps(table))
    with pytest.raises(CheckError, match=f"{tmp_path / 'spice' / 'chargeamp_bench.spice'}: no bench include"):
        check.run_check(SPEC, tmp_path / "predictions.json", tmp_path / "work", corners=("tt",))


def test_failed_loop_run_keeps_the_other_comparisons(tmp_path, monkeypatch):
    table = json.loads(PREDICTIONS.read_text())
    table["netlist"] = str(NETLIST)
    (tmp_path / "predictions.json").write_text(json.dumps(table))
    shutil.copytree(PREDICTIONS.parent / "spice", tmp_path / "spice")
    real = shutil.which("ngspice")
    fake_ngspice(tmp_path, monkeypatch, f'if [ "$2" = loop_network.sp ]; then echo "Error: measure network_ugf_hz '
                                        f': out of interval"; exit 0; fi\nexec {real} "$@"')
    lines = []
    status = check.run_check(SPEC, tmp_path / "predictions.json", tmp_path / "work", corners=("tt",),
                             show=lines.append)
    assert status == 2
    assert lines[-2] == "check-sizer: all 36 comparisons inside the stated factors"
    assert lines[-1].startswith("check-sizer: not compared: tt phase margin: ")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE = {"input_1mhz_nv_rthz": 70.0, "input_1khz_nv_rthz": 200.0, "c_noise_ota_af": 250.0}


@pytest.mark.parametrize("scale, inside", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_noise_just_inside_and_past_its_factor(scale, inside):
    found = check.compare_noise("tt", NOISE, 70e-9 * scale, 200e-9, 250e-18)
    assert [comparison.inside for comparison in found] == [inside, True, True]
    found = check.compare_noise("tt", NOISE, 70e-9, 200e-9, 250e-18 * scale)
    assert [comparison.inside for comparison in found] == [True, True, inside]

