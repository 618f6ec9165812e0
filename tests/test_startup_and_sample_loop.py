# ------------------------------------------------------------------------------
# test_startup_and_sample_loop.py    Start-up and auto-zero loop benches
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hastesizer import check, ngspice

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPEC    = ROOT / "specs" / "humidity_frontend.toml"
BUILD   = ROOT / "build"
NETLIST = BUILD / "spice" / "chargeamp_ota.spice"
FAULTS  = ROOT / "tests" / "faults"
LIMIT   = 50.0      # us, the start_up row
CORNERS = ("tt", "ss_hot", "ff_cold")


def _figures(tmp_path, bench, corner, names, netlist=NETLIST, wiring=True):
    """The figures of a bench text run on the schematic at a corner, as check-sizer runs it."""
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    spec = check.load_spec(SPEC)
    deck = check.loop_deck(check.bench_text(bench, BUILD), spec, spec.limits.corner(corner), netlist, wiring)
    folder = tmp_path / corner
    folder.mkdir(parents=True, exist_ok=True)
    done = ngspice.run(deck, folder, "bench", timeout=600)
    return ngspice.read_values(done, names, folder / "bench.log")


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_startup_time_with_a_finer_step(tmp_path, tables):
    """The second figure of t_start_us: the same bench at a 20 ns step in place of 50 ns."""
    bench = (BENCHES / "startup.sp").read_text()
    assert bench.count("tran 10n $&stop 0 50n") == 3
    names = ("t_start_us", "t_supply_us", "t_reference_us", "t_forced_us")
    coarse = _figures(tmp_path / "coarse", bench, "tt", names, wiring=False)
    fine = _figures(tmp_path / "fine", bench.replace("tran 10n $&stop 0 50n", "tran 10n $&stop 0 20n"), "tt", names,
                    wiring=False)
    print(f"t_start {coarse['t_start_us']:.3f} us at 50 ns, {fine['t_start_us']:.3f} us at 20 ns")
    assert 0 < fine["t_start_us"] < LIMIT
    for name in names:
        assert coarse[name] == pytest.approx(fine[name], rel=0.05, abs=0.1)


@pytest.fixture(scope="module")
def startup_removed(tables, tmp_path_factory):
    """The OTA's schematic as the sizer draws it with tests/faults/startup_removed.patch."""
    copy = tmp_path_factory.mktemp("startup_removed") / "project"
    for name in ("hastesizer", "specs", "signoff", "benches"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "build").mkdir()
    (copy / "build" / "tables").symlink_to(tables, target_is_directory=True)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "startup_removed.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(copy))
    built = subprocess.run([sys.executable, "-m", "hastesizer", "build", "specs/humidity_frontend.toml", "--no-layout"],
                           cwd=copy, capture_output=True, text=True, env=environment)
    assert built.returncode == 0, built.stderr
    netlist = copy / "build" / "spice" / "chargeamp_ota.spice"
    assert "XMstartup" not in netlist.read_text()
    return netlist


@pytest.mark.parametrize("corner", CORNERS)
def test_stuck_bias_reads_the_whole_run(tmp_path, startup_removed, corner):
    """Without the start-up device the forced run holds the bias in its second state at
    every corner, and reads its whole length, 110 us, past the row's limit (finding X2)."""
    figures = _figures(tmp_path, (BENCHES / "startup.sp").read_text(), corner,
                       ("t_supply_us", "t_reference_us", "t_forced_us", "t_start_us"), startup_removed, wiring=False)
    print(f"{corner}: " + ", ".join(f"{name} {value:.2f}" for name, value in figures.items()))
    assert figures["t_forced_us"] == pytest.approx(110.0, abs=0.05)
    assert figures["t_start_us"] == pytest.approx(110.0, abs=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_startup_device_leaves_the_forced_state(tmp_path, tables, corner):
    figures = _figures(tmp_path, (BENCHES / "startup.sp").read_text(), corner,
                       ("forced_vbn2", "t_forced_us", "t_start_us"), wiring=False)
    print(f"{corner}: " + ", ".join(f"{name} {value:.3g}" for name, value in figures.items()))
    assert abs(figures["forced_vbn2"]) < 0.01
    assert 0 < figures["t_forced_us"] <= figures["t_start_us"] < LIMIT


# ------------------------------------------------------------------------------
# Auto-zero loop
# ------------------------------------------------------------------------------
# The open-loop run drives the OTA's gate from a source whose DC follows sum
# through an inductor, and puts a replica OTA's gate on sum, so that sum carries
# the same gate load as in the loop.

OPEN_LOOP = """* open loop at the gate
Ldc       sum  drive  1e13
Cdc       drive  0  1
Vdrive    sum_gate  drive  dc 0 ac 1
Ireplica  vdd  ibias_replica  {ibias}
Vreplica  replica_out  0  {common_mode * vdd}
Xreplica  vdd  vss  vcm  sum  replica_out  ibias_replica  chargeamp_ota

.control
set num_threads=1
ac dec 40 1 1g
let loop = -v(sum) / v(sum_gate)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=ugf_hz
let pm_deg = 180 + crossing_deg
let ugf_mhz = ugf_hz / 1e6
print pm_deg ugf_mhz
.endc

.end
"""


def test_sample_loop_against_an_open_loop_run(tmp_path, tables):
    bench = (BENCHES / "sample_loop.sp").read_text()
    probe = bench.index("* probe\n")
    opened = bench[:probe] + OPEN_LOOP
    assert "Vprobe" not in opened and re.search(r"^Xsample ", opened, re.MULTILINE)
    names = ("pm_deg", "ugf_mhz")
    tian = _figures(tmp_path / "tian", bench, "tt", names)
    plain = _figures(tmp_path / "open", opened, "tt", names)
    print(f"sample loop at tt: Tian {tian['pm_deg']:.2f} deg at {tian['ugf_mhz']:.3f} MHz, "
          f"open loop {plain['pm_deg']:.2f} deg at {plain['ugf_mhz']:.3f} MHz")
    assert abs(tian["pm_deg"] - plain["pm_deg"]) < 0.5
    assert tian["ugf_mhz"] == pytest.approx(plain["ugf_mhz"], rel=0.01)
