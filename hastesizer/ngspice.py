# ------------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs and their printed values
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT = 300          # seconds of one ngspice call
VALUE   = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"error|fatal|aborted", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def checked_output(returncode, stdout, stderr, log):
    # Match anywhere in a line, so that an error joined to a progress line is caught too.
    failures = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if FAILURE.search(line)]
    if returncode or failures:
        detail = failures[0] if failures else f"exit status {returncode}"
        raise NgspiceError(f"{log}: ngspice failed: {detail}")
    return stdout


def run(deck, folder, name, timeout=TIMEOUT):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not shutil.which("ngspice", path=environment.get("PATH")):
        raise NgspiceError("ngspice is not on PATH")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace", env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder / name}.sp: ngspice ran past the time-out of {timeout:g} s") from None
    log.write_text(result.stdout + result.stderr)
    return checked_output(result.returncode, result.stdout, result.stderr, log)


def read_values(text, names, source):
    """The last `name = number` of each name; ngspice prints a measured value twice."""
    found = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise NgspiceError(f"{source}: no line {name} = <number>")
        try:
            value = float(found[name.lower()])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"{source}: {name} = {found[name.lower()]}: not a number")
        values[name] = value
    return values
