# ------------------------------------------------------------------------------
# test_benches.py    Figures and netlist changes of the block's benches
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hastesizer.corners import corner_lines
from hastesizer.spec import load_spec

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPEC    = ROOT / "specs" / "humidity_frontend.toml"
BUILD   = ROOT / "build"


sys.path.insert(0, str(BENCHES))

import ac  # noqa: E402
import loop_probe  # noqa: E402
import noise  # noqa: E402
import noise_transient  # noqa: E402
import offset  # noqa: E402
import runner  # noqa: E402
import settle  # noqa: E402
import transfer  # noqa: E402


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

EDGE, HELD, STEP, TAU = 7.5e-6, 1.10, -0.22, 0.1e-6


def _waveform(ramp=0.0, step=STEP, points=30001):
    times = [EDGE + 20e-6 * index / (points - 1) for index in range(points)]
    values = [HELD + step * (1 - math.exp(-(time - EDGE) / TAU)) + ramp * (time - EDGE) for time in times]
    return times, values


def test_settling_of_an_exponential():
    time, drift, end = settle.settling(*_waveform(), EDGE, HELD)
    assert time == pytest.approx(TAU * math.log(1000), rel=2e-3)
    assert abs(drift) < 1e-6
    assert end == pytest.approx(HELD + STEP, abs=1e-9)


def test_ramp_is_not_read_as_settling():
    # finding S2: a 10 uV/us leakage ramp on a 58 mV step
    own, _, _ = settle.settling(*_waveform(step=-0.058), EDGE, HELD)
    ramped, drift, _ = settle.settling(*_waveform(ramp=10.0, step=-0.058), EDGE, HELD)
    assert ramped == pytest.approx(own, rel=0.05)
    assert drift == pytest.approx(10.0, rel=1e-3)


def test_settling_band_takes_the_step_from_the_held_value():
    times, values = _waveform()
    values = [value + (2e-3 * abs(STEP) if abs(time - EDGE - 2e-6) < 1e-9 else 0.0)
              for time, value in zip(times, values)]
    time, _, _ = settle.settling(times, values, EDGE, HELD)
    assert time == pytest.approx(2e-6, abs=1e-9)


def test_drift_just_inside_and_past_its_limit():
    settle.check_drift(29.9)
    settle.check_drift(-29.9)
    with pytest.raises(settle.SettleError, match="30 uV/us"):
        settle.check_drift(30.1)
    with pytest.raises(settle.SettleError, match="30 uV/us"):
        settle.check_drift(-30.1)


def test_waveform_that_ends_early_fails():
    times, values = _waveform()
    with pytest.raises(settle.SettleError, match="before the fit window"):
        settle.settling(times[:len(times) // 2], values[:len(values) // 2], EDGE, HELD)


def test_no_step_fails():
    times, values = _waveform(step=0.0)
    with pytest.raises(settle.SettleError, match="moved the output by nothing"):
        settle.settling(times, values, EDGE, HELD)


def test_garbled_and_missing_waveform(tmp_path):
    garbled = tmp_path / "garbled"
    garbled.write_text("1e-9 1.65\n2e-9 volts\n")
    with pytest.raises(settle.SettleError, match="garbled:2"):
        settle.read_waveform(garbled)
    with pytest.raises(FileNotFoundError):
        settle.read_waveform(tmp_path / "missing")
    empty = tmp_path / "empty"
    empty.write_text("")
    with pytest.raises(settle.SettleError, match="no waveform"):
        settle.read_waveform(empty)


# ------------------------------------------------------------------------------
# Sized range
# ------------------------------------------------------------------------------

def _predictions(tmp_path, corners, crossings=None):
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps({"corners": corners, "crossings": crossings or {}}))
    return path


def test_range_of_a_corner_and_of_a_crossing(tmp_path):
    path = _predictions(tmp_path, {"tt": {"range_v": [0.86, 2.44]}}, {"ss_cold": {"range_v": [0.7, 2.3]}})
    assert runner.sized_range("tt", path) == (0.86, 2.44)
    assert runner.sized_range("ss_cold", path) == (0.7, 2.3)


def test_range_refuses_what_it_cannot_read(tmp_path):
    with pytest.raises(runner.BenchError, match="missing"):
        runner.sized_range("tt", tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{corners")
    with pytest.raises(runner.BenchError, match="not valid JSON"):
        runner.sized_range("tt", garbled)
    path = _predictions(tmp_path, {"tt": {"range_v": [2.44, 0.86]}})
    with pytest.raises(runner.BenchError, match="empty"):
        runner.sized_range("tt", path)
    with pytest.raises(runner.BenchError, match="no corner or crossing nokit"):
        runner.sized_range("nokit", path)


# ------------------------------------------------------------------------------
# Netlist changes
# ------------------------------------------------------------------------------

HIERARCHY = """
.subckt inner a b
XM1 a g b b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
C1 g b 1f
.ends inner
.subckt top sum out
Xone sum out inner
Xcap sum
+ out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends top
.subckt inner a b
R9 a b 1k
.ends inner
"""


def test_flatten_names_inner_nets_as_extraction_does():
    ports, lines = runner.flatten(HIERARCHY, "top")
    assert ports == ["sum", "out"]
    assert "XXone_M1 sum Xone_g out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5" in lines
    assert "CXone_1 Xone_g out 1f" in lines
    assert "Xcap sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11" in lines
    assert not any(line.startswith("RXone") for line in lines)


def test_flatten_refuses_a_missing_cell_and_a_wrong_port_count():
    with pytest.raises(runner.BenchError, match="no subcircuit nokit"):
        runner.flatten(HIERARCHY, "nokit")
    with pytest.raises(runner.BenchError, match="3 nets for the 2 ports"):
        runner.flatten(HIERARCHY.replace("Xone sum out inner", "Xone sum out out inner"), "top")


BLOCK = """
.subckt chargeamp sum out
XM1 fb sum tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XM2 fb inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
Xr1 sum cref_top sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xi1 sum cint_top sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xi2 sum cint_top sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends chargeamp
"""


def test_metered_plates():
    text = transfer.metered(BLOCK)
    assert "Xr1 sum cref_top_meas sky130_fd_pr__cap_mim_m3_1 w=11 l=11" in text
    assert text.count("cint_top_meas sky130") == 2
    assert "vref_meas cref_top cref_top_meas 0" in text
    assert "vint_meas cint_top cint_top_meas 0" in text


def test_metered_refuses_a_block_without_its_plate():
    with pytest.raises(runner.BenchError, match="cref_top"):
        transfer.metered(BLOCK.replace("cref_top", "elsewhere"))


def test_metered_takes_every_capacitor_between_sum_and_a_plate():
    # finding Z5: the capacitance between the plates' metals lies beside the device
    extracted = BLOCK.replace(".ends chargeamp", "C1 cref_top sum 1.6f\nC2 sum cint_top 1.6f\nC3 sum fb 2f\n"
                                                   "C4 cref_top 0 3f\n.ends chargeamp")
    text = transfer.metered(extracted)
    assert "C1 cref_top_meas sum 1.6f" in text and "C2 sum cint_top_meas 1.6f" in text
    assert "C3 sum fb 2f" in text and "C4 cref_top 0 3f" in text


def test_probe_moves_only_the_gates_on_sum():
    text, moved = loop_probe.probed(BLOCK)
    assert moved == 1
    assert "XM1 fb sum_gate tail tail" in text and "XM2 fb inp tail tail" in text
    assert "vprobe sum_gate sum dc 0 ac 1" in text and "iprobe 0 sum_gate dc 0 ac 0" in text
    with pytest.raises(runner.BenchError, match="gate on sum"):
        loop_probe.probed(BLOCK.replace("fb sum tail", "fb inp tail"))


# ------------------------------------------------------------------------------
# Charge error
# ------------------------------------------------------------------------------
# dC = +100 fF at tt against a Cref of 498 fF that moved 3.3 V: 336.6 fC ideal,
# 336.6 fC delivered and 337.6 fC moved onto Cint.

FOUND = {"sensor_c": 1.98e-12, "reference_c": -1.6434e-12, "reference_start_v": 1.65, "reference_end_v": -1.65,
         "integrator_c": -3.376e-13}


def test_charge_error_by_hand():
    figures = transfer.errors(FOUND, 3.3, 600e-15, 500e-15)
    assert figures["cref_ff"] == pytest.approx(498.0)
    assert figures["ideal_fc"] == pytest.approx(336.6)
    assert figures["delivered_fc"] == pytest.approx(336.6)
    assert figures["charge_error_pct"] == pytest.approx(100 * 1.0 / 336.6)
    assert figures["charge_error_nominal_pct"] == pytest.approx(100 * (337.6 - 330.0) / 330.0)
    short = dict(FOUND, integrator_c=-3.356e-13)
    assert transfer.errors(short, 3.3, 600e-15, 500e-15)["charge_error_pct"] == pytest.approx(-100 / 336.6)


def test_plate_that_stops_short_shows_as_error():
    # finding X1: the sensor's plate moves 3.0 V of 3.3 V and delivers a tenth less of
    # its charge, which the figure against the delivered charge hides
    found = dict(FOUND, sensor_c=1.8e-12, integrator_c=-(1.8e-12 - 1.6434e-12))
    figures = transfer.errors(found, 3.3, 600e-15, 500e-15)
    assert abs(figures["charge_error_delivered_pct"]) < 1e-9
    assert figures["charge_error_pct"] == pytest.approx(100 * (156.6 - 336.6) / 336.6)


def test_charge_error_that_cannot_be_taken_fails():
    with pytest.raises(runner.BenchError, match="voltage across Cref"):
        transfer.errors(dict(FOUND, reference_end_v=1.6495), 3.3, 600e-15, 500e-15)
    balanced = dict(FOUND, sensor_c=1.6434e-12, integrator_c=0.0)
    with pytest.raises(runner.BenchError, match="equal"):
        transfer.errors(balanced, 3.3, 498e-15, 500e-15)


# ------------------------------------------------------------------------------
# Gain over the output range
# ------------------------------------------------------------------------------

PLACED = {"gain_vcm_db": 89.7, "gain_low_db": 84.3, "gain_high_db": 89.4, "out_low_v": 0.8801, "out_high_v": 2.4199}


@pytest.mark.parametrize("low, high, least", [(84.3, 89.4, 84.3), (89.4, 84.3, 84.3), (90.1, 91.0, 89.7)])
def test_gain_is_the_least_of_the_three(low, high, least):
    figures = ac.gains(dict(PLACED, gain_low_db=low, gain_high_db=high), (0.88, 2.42))
    assert figures["gain_db"] == least


@pytest.mark.parametrize("label, placed, stands", [("low", 0.8819, True), ("low", 0.8821, False),
                                                   ("high", 2.4181, True), ("high", 2.4179, False)])
def test_out_held_to_its_end_point(label, placed, stands):
    found = dict(PLACED, **{f"out_{label}_v": placed})
    if stands:
        ac.gains(found, (0.88, 2.42))
    else:
        with pytest.raises(runner.BenchError, match=f"not at the {label} end point"):
            ac.gains(found, (0.88, 2.42))


def test_end_points_of_a_corner(tmp_path):
    path = _predictions(tmp_path, {"tt": {"range_v": [0.86, 2.44], "ends_v": [0.88, 2.42]}})
    assert runner.end_points("tt", path) == (0.88, 2.42)


@pytest.mark.parametrize("entry, message", [
    ({"range_v": [0.86, 2.44]}, "ends_v: missing"),
    ({"range_v": [0.86, 2.44], "ends_v": [0.85, 2.42]}, "does not lie inside"),
    ({"range_v": [0.86, 2.44], "ends_v": [0.88, 2.45]}, "does not lie inside"),
    ({"range_v": [0.86, 2.44], "ends_v": [2.42, 0.88]}, "does not lie inside"),
])
def test_end_points_refused(tmp_path, entry, message):
    with pytest.raises(runner.BenchError, match=message):
        runner.end_points("tt", _predictions(tmp_path, {"tt": entry}))


# ------------------------------------------------------------------------------
# Tian's probe
# ------------------------------------------------------------------------------

def test_tian_formula_against_a_known_loop(tmp_path):
    """The loop bench's formula on a loop whose gain is known in closed form."""
    control = (BENCHES / "loop.sp").read_text()
    formula = [line for line in control.splitlines() if line.startswith(("let cross", "let loop ="))]
    assert len(formula) == 2
    formula = [line.replace("v(xdut.sum_gate)", "v(gate)").replace("i(v.xdut.vprobe)", "i(vprobe)")
               for line in formula]
    deck = tmp_path / "tian.sp"
    deck.write_text("\n".join([
        "* loop of a transconductor into an RC with a source resistance and a gate capacitance",
        "G1 drain 0 gate 0 1e-3", "R1 drain 0 10k", "C1 drain 0 1p", "Rs drain source 5k",
        "Vprobe gate source dc 0 ac 1", "Iprobe 0 gate dc 0 ac 0", "Cg gate 0 0.5p",
        ".control", "ac dec 10 1e5 1e9", "let probe_v1 = v(gate)", "let probe_i1 = i(vprobe)",
        "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", "ac dec 10 1e5 1e9", *formula,
        "let s = j(2 * pi * frequency)", "let drain = 10k / (1 + s * 10k * 1p)", "let gate_z = 1 / (s * 0.5p)",
        "let exact = 1e-3 * drain * gate_z / (gate_z + drain + 5k)",
        "let miss = mag(loop - exact) / mag(exact)", "meas ac worst max miss", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    worst = re.search(r"^worst\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert worst, done.stdout + done.stderr
    assert float(worst.group(1)) < 1e-6


# ------------------------------------------------------------------------------
# Range guard on the block
# ------------------------------------------------------------------------------

def _bench_copy(tmp_path, scale=1.0, corner="tt", change=None):
    """A copy of the benches and the built views, with the sensor's range scaled and the
    block's netlist changed by `change`."""
    if not (BUILD / "spice" / "chargeamp.spice").is_file():
        pytest.fail("build/spice/chargeamp.spice is missing; run make first")
    copy = tmp_path / "project"
    shutil.copytree(BENCHES, copy / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "build" / "spice").mkdir(parents=True)
    shutil.copy(BUILD / "predictions.json", copy / "build")
    include = (BUILD / "spice" / "chargeamp_bench.spice").read_text()
    for name in ("delta_min", "delta_max"):
        value = float(re.search(rf"^\.param {name}\s*=\s*(\S+)", include, re.MULTILINE).group(1))
        include = re.sub(rf"^(\.param {name}\s*=\s*)\S+", rf"\g<1>{value * scale:.12g}", include, flags=re.MULTILINE)
    (copy / "build" / "spice" / "chargeamp_bench.spice").write_text(include)
    netlist = copy / "build" / "spice" / "chargeamp.spice"
    text = (BUILD / "spice" / "chargeamp.spice").read_text()
    netlist.write_text(change(text) if change else text)
    spec = load_spec(SPEC)
    conditions = spec.limits.corner(corner)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(corner_lines(spec.model_library, conditions)) + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(conditions.vdd),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder))
    return copy, environment


@pytest.mark.parametrize("scale, stops", [(1.0, False), (1.6, True)])
def test_settle_bench_stops_when_out_leaves_the_range(tmp_path, tables, scale, stops):
    copy, environment = _bench_copy(tmp_path, scale)
    done = subprocess.run([sys.executable, str(copy / "benches" / "settle.py")], capture_output=True, text=True,
                          env=environment, timeout=600)
    if stops:
        assert done.returncode != 0
        assert re.search(r"^Error: .*out (fell|rose) to .* the sized range", done.stdout, re.MULTILINE), done.stdout
        assert "t_settle_us" not in done.stdout
    else:
        assert done.returncode == 0, done.stdout + done.stderr
        assert re.search(r"^t_settle_us = \S+", done.stdout, re.MULTILINE)


# ------------------------------------------------------------------------------
# Charge transfer on the block
# ------------------------------------------------------------------------------

def _transfer(tmp_path, corner="tt", change=None):
    """Each printed figure of the transfer bench, as a list of its values in order."""
    copy, environment = _bench_copy(tmp_path, corner=corner, change=change)
    done = subprocess.run([sys.executable, str(copy / "benches" / "transfer.py")], capture_output=True, text=True,
                          env=environment, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    assert len(figures.get("charge_error_pct", [])) == 2, done.stdout
    return figures


def _slowed_plates(text):
    # finding X1: the plate resistors eight times longer, 140 um
    return re.sub(r"^(xr(?:sensor|ref)\s.*\sl=)\S+", r"\g<1>140", text, flags=re.MULTILINE | re.IGNORECASE)


def _plate_metal_beside(text):
    # finding Z5: 1.6 fF beside a Cref unit and beside a Cint unit, as the plates' metals
    return text.replace(".ends chargeamp\n", "Cmetal_ref sum cref_top 1.6f\nCmetal_int sum cint_top 1.6f\n"
                                             ".ends chargeamp\n")


def test_slowed_plates_fail_the_row(tmp_path, tables):
    changed = _slowed_plates((BUILD / "spice" / "chargeamp.spice").read_text())
    assert changed.count("l=140") == 2
    figures = _transfer(tmp_path, "ss_hot", _slowed_plates)
    print("slowed plates at ss_hot:", figures)
    assert min(figures["charge_error_pct"]) < -0.5


def test_default_block_inside_and_plate_metal_leaves_it_unchanged(tmp_path, tables):
    own = _transfer(tmp_path / "own")
    beside = _transfer(tmp_path / "beside", change=_plate_metal_beside)
    print("own:", own, "beside:", beside, sep="\n")
    assert all(-0.5 < value < 0.5 for value in own["charge_error_pct"])
    for ours, theirs in zip(own["charge_error_pct"], beside["charge_error_pct"]):
        assert theirs == pytest.approx(ours, abs=0.02)
    assert [value - 1.6 for value in beside["cref_ff_minus"]] == pytest.approx(own["cref_ff_minus"], abs=0.01)

    # Cref by hand from the kit's MIM model at tt, sw_cap_mim_ca of 2 fF/um2 on the
    # drawn side plus sw_cap_mim_dw of 0.15 um, against the bench's reference charge
    # at dC = +100 fF
    record = json.loads((BUILD / "predictions.json").read_text())["bench"]
    side = record["mim_side_um"] + 0.15
    unit = 2.0 * side * side
    ideal = (record["c0_f"] * 1e15 + record["delta_max_f"] * 1e15 - record["reference_units"] * unit) * 3.3
    assert own["ideal_fc_plus"][0] == pytest.approx(ideal, abs=0.2)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offset_by_hand():
    # 0.3 mV a cycle at dC = 0 and -109.7 mV at +50 fF give g = -2.2 mV/fF, and the
    # offset is the dC that moves out by the first step: 0.3 / -2.2 fF
    figures = offset.figures({"zero_step_v": 0.3e-3, "step_step_v": -109.7e-3}, 50e-15)
    assert figures["g_mv_per_ff"] == pytest.approx(-2.2)
    assert figures["c_offset_ff"] == pytest.approx(-0.3 / 2.2)
    assert offset.figures({"zero_step_v": -0.3e-3, "step_step_v": -110.3e-3}, 50e-15)["c_offset_ff"] == \
        pytest.approx(0.3 / 2.2)


def test_offset_without_gain_or_a_step_fails():
    with pytest.raises(runner.BenchError, match="no offset can be referred"):
        offset.figures({"zero_step_v": 1e-4, "step_step_v": 1e-4 - 4e-8}, 50e-15)
    with pytest.raises(SystemExit):
        offset.figures({"zero_step_v": 1e-4}, 50e-15)


@pytest.mark.parametrize("integrator, step", [(1.5e-12, 50e-15), (1.0e-12, 0.45 * 1.0e-12 / (4 * 3.3))])
def test_offset_step_held_inside_the_swing(integrator, step):
    assert offset.step_capacitance(integrator, 3.3) == pytest.approx(step)
    assert 4 * offset.step_capacitance(integrator, 3.3) * 3.3 / integrator <= offset.SWING + 1e-12


def _offset(tmp_path, change=None, seed=None, deck=None):
    """Each printed figure of the offset bench, or the finished run when it fails, with its
    command changed by `change` and its deck by `deck`; a seed makes the header a mismatch
    sample's, as signoff writes it."""
    copy, environment = _bench_copy(tmp_path)
    for name, edit in (("offset.py", change), ("offset.sp", deck)):
        if edit:
            path = copy / "benches" / name
            path.write_text(edit(path.read_text()))
    if seed is not None:
        header = Path(environment["SIGNOFF_HEADER"])
        header.write_text(header.read_text().replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
                          + f".option seed={seed}\n")
    done = subprocess.run([sys.executable, str(copy / "benches" / "offset.py")], capture_output=True, text=True,
                          env=environment, timeout=600)
    if done.returncode:
        return done
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}


def test_offset_bench_stops_when_out_leaves_the_range(tmp_path, tables):
    # a dC of 400 fF moves out by 0.88 V a cycle
    done = _offset(tmp_path, lambda text: text.replace("STEP     = 50e-15", "STEP     = 400e-15")
                   .replace("SWING    = 0.45", "SWING    = 5.0"))
    assert isinstance(done, subprocess.CompletedProcess)
    assert re.search(r"^Error: .*out fell to .* below the sized range", done.stdout, re.MULTILINE), done.stdout
    assert "c_offset_ff" not in done.stdout


def test_offset_gain_against_the_kit_capacitors(tmp_path, tables):
    # VDD / Cint at tt from the kit's MIM model, sw_cap_mim_ca of 2 fF/um2 on the drawn
    # side plus sw_cap_mim_dw of 0.15 um, six units
    figures = _offset(tmp_path)
    assert isinstance(figures, dict), figures.stdout + figures.stderr
    record = json.loads((BUILD / "predictions.json").read_text())["bench"]
    integrator = record["integrator_units"] * 2.0 * (record["mim_side_um"] + 0.15) ** 2
    print("offset bench at tt:", figures, f"hand g {-3.3 / integrator * 1e3:.5f} mV/fF")
    assert figures["g_mv_per_ff"] == pytest.approx(-3.3 / integrator * 1e3, rel=0.005)
    assert abs(figures["c_offset_ff"]) < 0.05


def _zero_crossing(tmp_path, seed):
    """The dC at which the sample's mean step crosses zero, by bisection of runs of the
    zero-step run alone, each at its own dC."""
    def mean_step(delta):
        folder = tmp_path / f"{delta:+.5f}"
        folder.mkdir()
        found = _offset(folder, lambda text: text.replace('RUNS     = ("zero", "step")', 'RUNS     = ("zero",)')
                        .replace("(\"reference\", reference)", f"(\"reference\", reference + {delta * 1e-15!r})")
                        .replace("runner.show({\"out_min_v\": min(lows), \"out_max_v\": max(highs)} | "
                                 "figures(found, step))", "print(f\"zero_step_v = {found['zero_step_v']}\")"),
                        seed, lambda text: text.replace("foreach run zero step", "foreach run zero"))
        assert isinstance(found, dict), found.stdout + found.stderr
        return found["zero_step_v"]

    low, high = -2.0, 2.0
    assert mean_step(low) > 0 > mean_step(high)
    while high - low > 0.01:
        middle = (low + high) / 2
        if mean_step(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_offset_of_a_sample_against_its_zero_crossing(tmp_path, tables):
    # The sensor that cancels the sample's offset lies at -c_offset_ff; the bisection
    # reads only the sign of the mean step, where the bench divides it by its gain.
    figures = _offset(tmp_path / "bench", seed=7)
    assert isinstance(figures, dict), figures.stdout + figures.stderr
    crossing = _zero_crossing(tmp_path, 7)
    print(f"sample 7: c_offset_ff {figures['c_offset_ff']:.4f}, zero crossing at dC = {crossing:.4f} fF")
    assert abs(crossing + figures["c_offset_ff"]) <= max(0.1 * abs(figures["c_offset_ff"]), 0.05)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_white_noise_of_two_samples_is_twice_its_power():
    # 1e-14 V2/Hz up to 1 GHz, sampled 2.5 us apart: 2 x 1e-14 x 1e9 V2, to the
    # weight's ripple of one cycle in 2500
    frequency = [index * 1e4 for index in range(100001)]
    found = noise.integrated(frequency, [1e-14] * len(frequency), 2.5e-6)
    assert found == pytest.approx(2e-5, rel=1e-3)


def test_noise_at_the_interval_of_half_a_cycle_counts_four_times():
    # sin2 is 1 at 200 kHz for 2.5 us: a band of 1 kHz around it gives 4 x S x 1 kHz
    frequency = [199.5e3 + index for index in range(1001)]
    found = noise.integrated(frequency, [1e-14] * len(frequency), 2.5e-6)
    assert found == pytest.approx(4e-14 * 1e3, rel=1e-4)


def test_flicker_and_thermal_apart():
    # 5 V/rtHz in all, 3 of it flicker, so 16 V2/Hz thermal and 9 flicker, over 1 Hz to 2 Hz
    spectra = {"frequency": [1.0, 2.0], "onoise_spectrum": [5.0, 5.0], "inoise_spectrum": [9.0, 9.0],
               "onoise.m.x1.m1.1overf": [3.0, 3.0], "onoise_r.x2.rend1_1overf": [0.0, 0.0],
               "onoise.m.x1.m1.id": [4.0, 4.0]}
    weight = (4 * math.sin(math.pi * 1e-5) ** 2 + 4 * math.sin(math.pi * 2e-5) ** 2) / 2
    thermal, flicker = noise.parts(spectra, 1e-5)
    assert thermal == pytest.approx(16 * weight)
    assert flicker == pytest.approx(9 * weight)
    with pytest.raises(runner.BenchError, match="no flicker generator"):
        noise.parts({"frequency": [1.0, 2.0], "onoise_spectrum": [5.0, 5.0]}, 1e-5)


def test_noise_figures_by_hand():
    # kT C at 27 C for 1 pF on sum and 1.5 pF of Cint, and 0.5 mV of out over 1.5 pF and 3.3 V
    charge = noise.sampled(27.0, 1e-12, 1.5e-12)
    assert charge == pytest.approx(1.380649e-23 * 300.15 * 2.5e-12)
    figures = noise.figures(0.5e-3 ** 2, 0.0, charge, 1.5e-12, 3.3)
    assert figures["c_noise_thermal_af"] == pytest.approx(0.5e-3 * 1.5e-12 / 3.3 * 1e18)
    assert figures["c_noise_ktc_af"] == pytest.approx(math.sqrt(charge) / 3.3 * 1e18)
    assert figures["c_noise_rms_af"] == pytest.approx(math.hypot(figures["c_noise_thermal_af"],
                                                                 figures["c_noise_ktc_af"]))
    assert figures["out_noise_uv"] == pytest.approx(500.0)


def test_clock_of_the_include():
    assert noise.clock(".param phase = 2.45e-06\n.param non_overlap = 5e-08\n") == (2.45e-6, 5e-8)
    with pytest.raises(runner.BenchError, match="no non_overlap"):
        noise.clock(".param phase = 2.45e-06\n")


def _density(samples, frequency, step=1e-8, length=65536):
    """Periodogram of the samples averaged over segments and over a fifth of the frequency."""
    import numpy
    values = numpy.array(samples)
    window = numpy.hanning(length)
    powers = [abs(numpy.fft.rfft((part - part.mean()) * window)) ** 2
              for part in (values[start:start + length] for start in range(0, len(values) - length + 1, length))]
    density = numpy.mean(powers, axis=0) * 2 * step / (window ** 2).sum()
    index = int(round(frequency * length * step))
    return float(density[int(index * 0.8):int(index * 1.2) + 1].mean())


def test_source_white_part_by_hand():
    # 1e-14 V2/Hz at samples 10 ns apart: an rms of sqrt(1e-14 / 2e-8) a sample
    samples = noise_transient.source_samples(1e-14, 0.0, 100000)
    rms = math.sqrt(sum(value * value for value in samples) / len(samples))
    assert rms == pytest.approx(math.sqrt(1e-14 / 2e-8), rel=0.01)
    assert _density(samples, 1e6) == pytest.approx(1e-14, rel=0.1)


@pytest.mark.parametrize("frequency", [3e4, 1e5, 1e6])
def test_source_flicker_part_by_hand(frequency):
    samples = noise_transient.source_samples(0.0, 1e-12, 262144)
    assert _density(samples, frequency) * frequency == pytest.approx(1e-12, rel=0.15)


def test_source_of_a_fixed_seed():
    assert noise_transient.source_samples(1e-14, 1e-12, 5) == noise_transient.source_samples(1e-14, 1e-12, 5)
    assert noise_transient.source_samples(1e-14, 1e-12, 5, seed=12) != noise_transient.source_samples(1e-14, 1e-12, 5)
    lines = noise_transient.source_lines([0.1, -0.2, 0.3])
    assert lines[0] == "Vnoise  vcm  vcm_clean  pwl(" and lines[1] == "+ 0 0.1 1e-08 -0.2 2e-08 0.3"


def test_input_noise_parts():
    # A network of unit gain with 1 V2/Hz thermal at out below the source's band and 4 V2/Hz
    # of flicker, a quarter of the input, at 1 kHz: the flat input is the thermal density,
    # and the flicker density times frequency is 4 x 0.25 x 1 kHz.
    frequency = [1e3 * index for index in range(1, 2001)]
    spectra = {"frequency": frequency, "inoise_spectrum": [2.0] + [1.0] * 1999,
               "onoise_spectrum": [4.0] + [math.sqrt(2.0)] * 1999, "onoise.m.x1.m1.1overf": [2.0] + [1.0] * 1999}
    spectra["inoise_spectrum"] = [out for out in spectra["onoise_spectrum"]]
    white, flicker = noise_transient.input_noise(spectra, 2.5e-6)
    assert white == pytest.approx(1.0, rel=0.02)
    assert flicker == pytest.approx(16.0 * 0.25 * 1e3)


@pytest.mark.parametrize("held, spread", [([1.0, 1.1, 1.2, 1.3], 0.0), ([0.0, 1.0, 1.0, 2.0], math.sqrt(1 / 3))])
def test_spread_of_the_steps_about_their_mean(held, spread):
    assert noise_transient.steps_rms(held) == pytest.approx(spread, abs=1e-12)


def test_too_few_transfers_fail():
    with pytest.raises(runner.BenchError, match="too few"):
        noise_transient.steps_rms([1.0, 1.1])


def test_source_below_its_band_as_the_noise_run():
    # unit gain, white only, well below 1 / (2 step): the source's variance is the white integral
    frequency = [index * 1e3 for index in range(1, 2001)]
    spectra = {"frequency": frequency, "onoise_spectrum": [1.0] * 2000, "inoise_spectrum": [1.0] * 2000}
    found = noise_transient.source_variance(spectra, 1e-14, 0.0, 2.5e-6)
    assert found == pytest.approx(noise.integrated(frequency, [1e-14] * 2000, 2.5e-6), rel=1e-3)
    beyond = {"frequency": [6e7, 7e7], "onoise_spectrum": [1.0, 1.0], "inoise_spectrum": [1.0, 1.0]}
    assert noise_transient.source_variance(beyond, 1e-14, 0.0, 2.5e-6) == 0.0


ASCII_RAW = """Title: * noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+00
\t2.0e-07

 1\t1.0e+01
\t1.5e-07

"""


def test_ascii_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(ASCII_RAW)
    assert runner.ascii_raw(path) == {"frequency": [1.0, 10.0], "onoise_spectrum": [2e-7, 1.5e-7]}


@pytest.mark.parametrize("text", [ASCII_RAW.replace("Values:", "Valeurs:"), ASCII_RAW.rsplit("\t1.5e-07", 1)[0],
                                  ASCII_RAW.replace("2.0e-07", "nothing")])
def test_garbled_ascii_raw_fails(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(runner.BenchError):
        runner.ascii_raw(path)
    with pytest.raises(runner.BenchError):
        runner.ascii_raw(tmp_path / "missing.raw")


# ------------------------------------------------------------------------------
# Second figure of the transfer loop
# ------------------------------------------------------------------------------

def _simulated(bench, name):
    done = subprocess.run(["signoff", "sim", "signoff/chargeamp.toml", bench, "--corner", "tt", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.search(rf"\b{name}=(-?[\d.]+(?:e[-+]?\d+)?)", done.stdout)
    assert found, done.stdout + done.stderr
    return float(found.group(1))


def test_loop_bench_agrees_with_the_network_at_tt(tables):
    """Hastesizer architecture, Section 3.2: the two figures agree within 5 deg at tt."""
    if not (BUILD / "spice" / "chargeamp.spice").is_file():
        pytest.fail("build/spice/chargeamp.spice is missing; run make first")
    block = _simulated("loop", "pm_deg")
    network = _simulated("loop_network", "network_pm_deg")
    print(f"loop bench {block:.2f} deg, network {network:.2f} deg at tt")
    assert abs(block - network) < 5


# ------------------------------------------------------------------------------
# Bench include under signoff
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("included", [True, False])
def test_signoff_reads_the_bench_include(tmp_path, tables, included):
    if not (BUILD / "spice" / "chargeamp_bench.spice").is_file():
        pytest.fail("build/spice/chargeamp_bench.spice is missing; run make first")
    copy = tmp_path / "project"
    for name in ("signoff", "benches"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(BUILD / "spice", copy / "build" / "spice")
    shutil.copy(BUILD / "predictions.json", copy / "build")
    if not included:
        (copy / "build" / "spice" / "chargeamp_bench.spice").unlink()
    done = subprocess.run(["signoff", "sim", "signoff/chargeamp.toml", "ac", "--corner", "tt", "--schematic",
                           "--samples", "0"], cwd=copy, capture_output=True, text=True, timeout=600)
    if included:
        assert re.search(r"\bugf_mhz=[\d.]+", done.stdout), done.stdout + done.stderr
    else:
        assert "chargeamp_bench.spice" in done.stdout + done.stderr
        assert not re.search(r"\bugf_mhz=[\d.]+", done.stdout)


# ------------------------------------------------------------------------------
# Build folder and design of the netlist under test
# ------------------------------------------------------------------------------

def test_build_folder_from_the_command(tmp_path):
    assert runner.build_folder([]) == ROOT / "build"
    assert runner.build_folder(["--out", str(tmp_path)]) == tmp_path
    with pytest.raises(runner.BenchError, match="names no folder"):
        runner.build_folder(["--out"])
    with pytest.raises(runner.BenchError, match="no build folder"):
        runner.build_folder(["--out", str(tmp_path / "none")])


OTA = """
.subckt chargeamp_ota vdd vss inp inn out ibias
XM1 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.28
XM2 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XM3 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3
C1 a 0 1f
.ends chargeamp_ota
"""

OWN = {"cell": "chargeamp_ota", "devices": {
    "in_a": {"type": "pfet", "fingers": 2, "width_um": 2.0, "length_um": 1.5},
    "sink_a": {"type": "nfet", "fingers": 1, "width_um": 2.0, "length_um": 3.0}}}


def test_predictions_of_the_netlist_under_test():
    runner.check_design(OTA, OWN)
    extracted = OTA.replace("XM1", "X0").replace("XM2", "X7").replace(" ad=0.28", "")
    runner.check_design(extracted, OWN)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("XM2 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5\n", ""),
     "pfet of w = 2 um, l = 1.5 um has 1 fingers in the netlist and 2 in the predictions"),
    (lambda text: text.replace("w=2 l=3", "w=2 l=4"), "nfet of w = 2 um, l = 3 um has 0 fingers"),
    (lambda text: text.replace("chargeamp_ota", "other"), "defines no subcircuit chargeamp_ota"),
    (lambda text: text.replace("w=2 l=3", "w=wide l=3"), "XM3: no readable w and l"),
])
def test_predictions_of_another_design_stop_the_bench(change, words):
    with pytest.raises(runner.BenchError, match=re.escape(words)):
        runner.check_design(change(OTA), OWN)


def test_default_predictions_belong_to_the_default_netlists(tables):
    if not (BUILD / "predictions.json").is_file():
        pytest.fail("build/predictions.json is missing; run make first")
    own = runner.record(BUILD / "predictions.json")
    for cell in ("chargeamp_ota", "chargeamp"):
        runner.check_design((BUILD / "spice" / f"{cell}.spice").read_text(), own)
