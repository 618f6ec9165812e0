# ------------------------------------------------------------------------------
# plate_study.py    Block benches with plates shorted or loaded
# ------------------------------------------------------------------------------
# Run from the repository's root after make, as
#   .venv/bin/python doc/block_report/plate_study.py
# It prints the figures of the block's loop, settle and transfer benches on the
# schematic in the cases of the report "The integrator block chargeamp on its
# schematic", Sections 7 and 8. A bench that stops prints its error line, and the
# study then ends with status 1.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hastesizer.corners import corner_lines  # noqa: E402
from hastesizer.spec import load_spec  # noqa: E402

SPEC    = ROOT / "specs" / "humidity_frontend.toml"
NETLIST = ROOT / "build" / "spice" / "chargeamp.spice"
WORK    = ROOT / "build" / "study" / "plates"
PLATE   = re.compile(r"^(xr(?:sensor|ref))\s+(\S+)\s+(\S+)\s.*$", re.MULTILINE | re.IGNORECASE)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def shorted(text):
    """Each plate resistor replaced by 1 Ohm."""
    changed, count = PLATE.subn(lambda match: f"R{match.group(1)[1:]} {match.group(2)} {match.group(3)} 1", text)
    if count != 2:
        raise SystemExit(f"{NETLIST}: found {count} plate resistors, expected 2")
    return changed


def kicked(text):
    """The plates held still and the charge of dC = +100 fF at tt, 330 fC, brought into sum
    by an ideal capacitor over 100 ns from when the plates would move, 100 ns after phi_t
    rises at 7.5 us. A faster kick lifts out past the sized range through Cint."""
    held, count = re.subn(r"^(xphase_plate\s+)phi_p\s", r"\g<1>vss ", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1 or ".ends chargeamp\n" not in held:
        raise SystemExit(f"{NETLIST}: no plate buffer on phi_p or no end of the subcircuit chargeamp")
    return held.replace(".ends chargeamp\n", "Vkick kick 0 pwl(0 0 7.6u 0 7.7u 3.3)\nCkick kick sum 100f\n"
                                              ".ends chargeamp\n")


def kicked_shorted(text):
    return shorted(kicked(text))


def loaded(text):
    """1 pF from the sensor's driven plate to ground."""
    if ".ends chargeamp\n" not in text:
        raise SystemExit(f"{NETLIST}: no end of the subcircuit chargeamp")
    return text.replace(".ends chargeamp\n", "Cplate_parasitic sensor_top 0 1p\n.ends chargeamp\n")


CASES = (
    ("loop, plate resistors shorted",  "loop_probe.py", ("tt", "ss_hot", "ff_cold"), shorted),
    ("loop, as drawn",                 "loop_probe.py", ("tt", "ss_hot", "ff_cold"), None),
    ("charge kick, as drawn",          "settle.py",     ("tt",),                     kicked),
    ("charge kick, resistors shorted", "settle.py",     ("tt",),                     kicked_shorted),
    ("settle, 1 pF on sensor_top",     "settle.py",     ("ss_hot",),                 loaded),
    ("transfer, 1 pF on sensor_top",   "transfer.py",   ("ss_hot",),                 loaded),
)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(title, bench, corner_name, change):
    spec = load_spec(SPEC)
    corner = spec.limits.corner(corner_name)
    folder = WORK / re.sub(r"\W+", "_", title).strip("_") / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corner_lines(spec.model_library, corner)) + "\n")
    netlist = folder / "chargeamp.spice"
    text = NETLIST.read_text()
    netlist.write_text(change(text) if change else text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_CORNER=corner_name, SIGNOFF_VDD=str(corner.vdd),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], capture_output=True, text=True,
                          env=environment, timeout=1800)
    return done.returncode, done.stdout


def main():
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST}: missing; run make first")
    failed = 0
    for title, bench, corners, change in CASES:
        for corner in corners:
            status, output = run(title, bench, corner, change)
            figures = " ".join(line.replace(" = ", "=") for line in output.splitlines())
            print(f"{title} at {corner}: {'stopped, ' if status else ''}{figures}", flush=True)
            failed += bool(status)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
