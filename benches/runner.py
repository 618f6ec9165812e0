# ------------------------------------------------------------------------------
# runner.py    Decks of the block's command benches
# ------------------------------------------------------------------------------
# The block's benches are command benches, because a plain deck knows neither
# its corner's sized output range nor how to change the netlist at named nets.

import collections
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
TIMEOUT     = 1800
ERROR       = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|Undefined parameter|"
                         r"Unable to open input file|Too (few|many) parameters for subcircuit", re.MULTILINE)
VALUE       = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"Error: {message}")
    sys.exit(1)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set; signoff runs this bench")
    return value


def build_folder(argv=None):
    """The build folder that the bench's command names after --out, relative to the
    project's root, or build/ when it names none."""
    argv = sys.argv[1:] if argv is None else argv
    if "--out" not in argv:
        return ROOT / "build"
    index = argv.index("--out")
    if index + 1 >= len(argv):
        raise BenchError("--out names no folder")
    folder = Path(argv[index + 1])
    folder = folder if folder.is_absolute() else ROOT / folder
    if not folder.is_dir():
        raise BenchError(f"{folder}: no build folder")
    return folder


def predictions_path():
    return build_folder() / "predictions.json"


# ------------------------------------------------------------------------------
# Sized output range
# ------------------------------------------------------------------------------

def record(path=None):
    """The build's whole predictions file."""
    path = path or predictions_path()
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: missing; run make first") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not valid JSON: {error}") from None


def entry(corner, path=None):
    """A corner's or crossing's record in the predictions, and where it lies."""
    path = path or predictions_path()
    found = record(path)
    for group in ("corners", "crossings"):
        if (entry := found.get(group, {}).get(corner)) is not None:
            return entry, f"{path}: {group}.{corner}"
    raise BenchError(f"{path}: no corner or crossing {corner}")


def _range(entry, where):
    low, high = entry["range_v"]
    if not low < high:
        raise BenchError(f"{where}.range_v: {low} V to {high} V is empty")
    return float(low), float(high)


def sized_range(corner, path=None):
    """The sizer's output range at a corner or crossing, unrounded, as the build's predictions hold it."""
    return _range(*entry(corner, path))


def end_points(corner, path=None):
    """The benches' end points at a corner or crossing, inside the sized range by its allowance."""
    found, where = entry(corner, path)
    low, high = _range(found, where)
    if "ends_v" not in found:
        raise BenchError(f"{where}.ends_v: missing")
    end_low, end_high = (float(value) for value in found["ends_v"])
    if not low < end_low < end_high < high:
        raise BenchError(f"{where}.ends_v: {end_low} V to {end_high} V does not lie inside the sized range "
                         f"of {low} V to {high} V")
    return end_low, end_high


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def fingers(text, cell):
    """Count of the MOS fingers of a subcircuit by device type, width and length."""
    defined = subcircuits(cards(text))
    if cell not in defined:
        raise BenchError(f"the netlist under test defines no subcircuit {cell}")
    found = collections.Counter()
    for line in defined[cell][1]:
        words = line.split()
        _, model = terminals(words)
        kind = next((kind for kind in ("nfet", "pfet") if kind in model.lower()), None)
        if kind is None:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            found[kind, round(float(parameters["w"]), 3), round(float(parameters["l"]), 3)] += 1
        except (KeyError, ValueError):
            raise BenchError(f"{words[0]}: no readable w and l") from None
    return found


def check_design(text, predictions):
    """Stop when the predictions belong to another design than the netlist under test."""
    cell = predictions.get("cell")
    devices = predictions.get("devices")
    if not cell or not isinstance(devices, dict):
        raise BenchError("the predictions name no cell or devices")
    expected = collections.Counter()
    for device in devices.values():
        expected[device["type"], round(device["width_um"], 3), round(device["length_um"], 3)] += device["fingers"]
    found = fingers(text, cell.lower())
    if found != expected:
        differing = sorted(set(found) | set(expected), key=str)
        first = next(key for key in differing if found[key] != expected[key])
        raise BenchError(f"the predictions belong to another design than the netlist under test: {first[0]} of "
                         f"w = {first[1]:g} um, l = {first[2]:g} um has {found[first]} fingers in the netlist and "
                         f"{expected[first]} in the predictions")


def netlist():
    """The netlist under test, once the build's predictions are found to be its own."""
    text = Path(setting("NETLIST")).read_text()
    check_design(text, record())
    return text


def cards(text):
    """The netlist's lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuits(lines):
    """{name: (ports, body)} of every subcircuit defined in the lines.

    ngspice keeps a subcircuit's first definition, and signoff puts extracted
    cells first, so a later definition of the same name is passed over."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends" and current is not None:
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    return found


def terminals(words):
    """Net words of an instance line, before its model or subcircuit name and its parameters."""
    nets = [word for word in words[1:] if "=" not in word]
    return nets[:-1], nets[-1]


def flatten(text, top):
    """The top subcircuit with every subcircuit defined in the text expanded into it.

    Inner nets and instances take the name of their instance as a prefix, as
    signoff's extraction does (xota/vbn2 becomes xota_vbn2)."""
    defined = subcircuits(cards(text))
    if top not in defined:
        raise BenchError(f"the netlist defines no subcircuit {top}")

    def expand(body, mapping, prefix):
        lines = []
        for line in body:
            words = line.split()
            if words[0].startswith("."):
                continue
            kind = words[0][0]
            if kind.lower() == "x":
                nets, name = terminals(words)
                inner = [mapping.get(net, prefix + net) for net in nets]
                params = [word for word in words[1:] if "=" in word]
                if name.lower() in defined:
                    ports, child = defined[name.lower()]
                    if len(ports) != len(inner):
                        raise BenchError(f"{words[0]}: {len(inner)} nets for the {len(ports)} ports of {name}")
                    lines += expand(child, dict(zip(ports, inner)), f"{prefix}{words[0]}_")
                    continue
                lines.append(" ".join([kind + prefix + words[0][1:], *inner, name, *params]))
                continue
            nets = [mapping.get(word, prefix + word) if index < _node_count(kind) else word
                    for index, word in enumerate(words[1:])]
            lines.append(" ".join([kind + prefix + words[0][1:], *nets]))
        return lines

    ports, body = defined[top]
    return ports, expand(body, {port: port for port in ports}, "")


def _node_count(kind):
    return {"m": 4, "q": 3, "j": 3}.get(kind.lower(), 2)


def subcircuit_text(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def body(path):
    """A bench body with its title line dropped, and $ROOT/build/ and $ROOT in place."""
    text = Path(path).read_text()
    lines = text.splitlines()[1:]
    return "\n".join(lines).replace("$ROOT/build/", f"{build_folder()}/").replace("$ROOT", str(ROOT))


def simulate(name, netlist, text, parameters=()):
    """Run one deck in the run folder; any ngspice error ends the bench with it."""
    folder = Path(setting("DIR"))
    cells = folder / f"{name}_cells.spice"
    cells.write_text(netlist)
    lines = [f"* {name}", f'.include "{setting("HEADER")}"', f'.include "{cells}"']
    lines += [f".param {key} = {value!r}" for key, value in parameters]
    lines += [f".csparam {key} = {{{key}}}" for key, _ in parameters]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + text + "\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=environment)
    except FileNotFoundError:
        fail("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        fail(f"{deck} ran past {TIMEOUT} s")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if errors := [line.strip() for line in log.splitlines() if ERROR.search(line)]:
        fail(f"{name}: {errors[0]}; see {folder / (name + '.log')}")
    if done.returncode:
        fail(f"{name}: ngspice exit code {done.returncode}; see {folder / (name + '.log')}")
    return log


def ascii_raw(path):
    """{vector: [values]} of the first plot of an ngspice raw file written with filetype=ascii;
    a complex value keeps its real part."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        first = lines.index("Values:") + 1
        numbers = [line.split()[-1] for line in lines[first:] if line.strip()][:count * points]
        found = {name: [float(number.split(",")[0]) for number in numbers[index::count]]
                 for index, name in enumerate(names)}
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ascii raw file: {error!r}") from None
    if any(len(vector) != points for vector in found.values()):
        raise BenchError(f"{path}: holds fewer than its {points} points")
    return found


def values(log):
    """{name: last value} of the 'name = number' lines of a log."""
    found = {}
    for name, value in VALUE.findall(log):
        try:
            found[name.lower()] = float(value.rstrip(","))
        except ValueError:
            continue
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"ngspice printed no {', '.join(missing)}")
    return [found[name] for name in names]


def show(figures):
    """Print figures as signoff reads them, one 'name = number' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def guarded(main):
    """Run a bench's main, and end any refusal of its own as an error line."""
    try:
        main()
    except BenchError as error:
        fail(str(error))
