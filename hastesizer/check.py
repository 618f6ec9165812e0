# ------------------------------------------------------------------------------
# check.py    Sizer predictions against ngspice at every corner
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import importlib.util
import json
import math
import re
import shutil
import sys
from pathlib import Path

from . import ngspice
from .configuration import BUILD_PREFIX
from .corners import CornerError, corner_lines
from .design import MODELS, OTA_CELL
from .ngspice import NgspiceError
from .spec import SpecError, load_spec

# ------------------------------------------------------------------------------
# Stated factors
# ------------------------------------------------------------------------------

GM_FACTOR   = 1.25      # predicted / simulated, both ends inside
UGF_FACTOR  = 1.25      # predicted / simulated, both ends inside
GAIN_DB     = 3.0       # |predicted - simulated| in dB
PM_DEGREES  = 3.0       # |predicted - simulated| phase margin, transfer and sample loops
NOISE_FACTOR = 1.5      # predicted / simulated input noise at 1 kHz and 1 MHz, and the OTA's
                        # noise of one transfer; the prediction leaves out the cascodes, the
                        # tail and the plate resistors
OFF_GM      = 1e-9      # simulated |gm| in S of a device predicted to carry no current
STARTUP_VGS = 0.03      # |predicted - simulated| VGS in V of the start-up device, the
                        # allowance that the sizer's bound on its current carries

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

FORMAT   = 1
ROOT     = Path(__file__).resolve().parents[1]
AC_BENCH   = ROOT / "benches" / "ac.sp"
LOOP_BENCH = ROOT / "benches" / "loop_network.sp"
SAMPLE_BENCH = ROOT / "benches" / "sample_loop.sp"
NOISE_BENCH  = ROOT / "benches" / "noise.py"
STARTUP    = "startup"
INCLUDE  = Path("spice") / "chargeamp_bench.spice"
GAINS    = ("vcm", "low", "high")
INSTANCE = re.compile(r"xm([a-z][a-z0-9_]*)_(\d+)", re.IGNORECASE)


class CheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    type: str
    fingers: int
    current: float

    @property
    def model(self):
        return MODELS[self.type]

    def finger_gm(self, finger):
        return f"@m.xota.xm{self.name}_{finger}.m{self.model}[gm]"


@dataclasses.dataclass(frozen=True)
class Predictions:
    netlist: Path
    devices: tuple
    corners: dict
    noise: dict = dataclasses.field(default_factory=dict)


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{path}: {key}: expected a number, got {value!r}")
    return float(value)


def _field(path, table, key, where=None):
    if not isinstance(table, dict):
        raise CheckError(f"{path}: {where or 'file'}: expected an object")
    if key not in table:
        raise CheckError(f"{path}: {f'{where}.' if where else ''}{key}: missing")
    return table[key]


def _device(path, name, entry):
    kind = _field(path, entry, "type", f"devices.{name}")
    if kind not in MODELS:
        raise CheckError(f"{path}: devices.{name}.type: expected one of {', '.join(MODELS)}, got {kind!r}")
    fingers = _field(path, entry, "fingers", f"devices.{name}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CheckError(f"{path}: devices.{name}.fingers: expected a whole number of at least 1, got {fingers!r}")
    current = _number(path, f"devices.{name}.current_a", _field(path, entry, "current_a", f"devices.{name}"))
    return Device(name, kind, fingers, current)


def _corner(path, corner, entry, devices):
    where = f"corners.{corner.name}"
    stated = {"process": corner.process, "vdd_v": corner.vdd, "temp_c": corner.temp, "res": corner.res,
              "cap": corner.cap}
    for key, value in stated.items():
        found = _field(path, entry, key, where)
        same = found == value if isinstance(value, str) else math.isclose(_number(path, f"{where}.{key}", found),
                                                                           value, abs_tol=1e-9)
        if not same:
            raise CheckError(f"{path}: {where}.{key}: {found!r} differs from the limits file's {value!r}")
    gm = _field(path, entry, "gm_s", where)
    table = {device.name: _number(path, f"{where}.gm_s.{device.name}", _field(path, gm, device.name, f"{where}.gm_s"))
             for device in devices}
    figures = ("gain_vcm_db", "gain_low_db", "gain_high_db", "ugf_hz", "block_phase_margin_deg", "block_loop_ugf_hz", "sample_phase_margin_deg",
               "sample_loop_ugf_hz")
    startup = _field(path, entry, "startup", where)
    bound = {key: _number(path, f"{where}.startup.{key}", _field(path, startup, key, f"{where}.startup"))
             for key in ("vgs_v", "current_bound_a")}
    ends = _field(path, entry, "ends_v", where)
    if not isinstance(ends, list) or len(ends) != 2:
        raise CheckError(f"{path}: {where}.ends_v: expected two end points, got {ends!r}")
    ends = tuple(_number(path, f"{where}.ends_v", value) for value in ends)
    return ({"gm_s": table, "startup": bound, "ends_v": ends}
            | {key: _number(path, f"{where}.{key}", _field(path, entry, key, where)) for key in figures})


def load_predictions(path, corners):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no predictions file; run hastesizer build") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not valid JSON: {error}") from None

    # header
    found = _field(path, table, "format")
    if found != FORMAT or isinstance(found, bool):
        raise CheckError(f"{path}: format {found!r}, expected {FORMAT}")
    if (cell := _field(path, table, "cell")) != OTA_CELL:
        raise CheckError(f"{path}: cell {cell!r}, expected {OTA_CELL}")
    netlist = _field(path, table, "netlist")
    if not isinstance(netlist, str) or not netlist:
        raise CheckError(f"{path}: netlist: expected a path, got {netlist!r}")

    # devices and corners
    entries = _field(path, table, "devices")
    if not isinstance(entries, dict) or not entries:
        raise CheckError(f"{path}: devices: expected an object of at least one device")
    devices = tuple(_device(path, name, entry) for name, entry in entries.items())
    stated = _field(path, table, "corners")
    predicted = {corner.name: _corner(path, corner, _field(path, stated, corner.name, "corners"), devices)
                 for corner in corners}
    noise = table.get("noise", {})
    if not isinstance(noise, dict):
        raise CheckError(f"{path}: noise: expected an object of corners")
    noise = {name: {key: _number(path, f"noise.{name}.{key}", value) for key, value in entry.items()}
             for name, entry in noise.items() if name in predicted and isinstance(entry, dict)}
    return Predictions(path.parent / netlist, devices, predicted, noise)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def check_netlist(netlist, devices):
    """Hold the netlist's instances to the predicted devices, so that no finger goes unsummed."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CheckError(f"{netlist}: no netlist; run hastesizer build") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        match = INSTANCE.fullmatch(words[0])
        if not match or len(words) < 6:
            raise CheckError(f"{netlist}: {words[0]}: not an instance XM<device>_<finger> with four nets and a model")
        name, finger = match.group(1).lower(), int(match.group(2))
        found.setdefault(name, []).append((finger, words[5].lower()))
    expected = {device.name: sorted((finger, device.model) for finger in range(1, device.fingers + 1))
                for device in devices}
    for name in sorted(set(found) | set(expected)):
        if sorted(found.get(name, [])) != expected.get(name, []):
            raise CheckError(f"{netlist}: device {name}: the netlist's fingers and models differ from the predictions'")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def op_deck(spec, corner, netlist, devices):
    lines = [f"* op check of {OTA_CELL} at {corner.name}",
             *corner_lines(spec.model_library, corner),
             f".include {Path(netlist).resolve()}",
             "",
             "Vdd    vdd  0  {vdd}",
             "Vss    vss  0  0",
             f"Ibias  vdd  ibias  {spec.bias.reference:g}",
             f"Vcm    inp  0  {{{spec.bias.common_mode:g}*vdd}}",
             f"Xota   vdd  vss  inp  out  out  ibias  {OTA_CELL}",
             "",
             ".control",
             "set num_threads=1",
             "op",
             "let startup_vgs = v(ibias) - v(xota.vbn2)"]
    lines += [f"print {device.finger_gm(finger)}" for device in devices for finger in range(1, device.fingers + 1)]
    lines += [f"print {name}" for name in startup_vectors(devices)]
    return "\n".join(lines + [".endc", "", ".end", ""])


def startup_vectors(devices):
    """The start-up device's VGS and its fingers' currents, as the op deck prints them."""
    device = next((device for device in devices if device.name == STARTUP), None)
    if device is None:
        raise CheckError(f"the predictions hold no {STARTUP} device")
    return ["startup_vgs"] + [device.finger_gm(finger).replace("[gm]", "[id]")
                              for finger in range(1, device.fingers + 1)]


def bench_text(bench, out):
    """The bench with $ROOT in place as signoff puts it, its build folder being `out`."""
    include = Path(out) / INCLUDE
    if not include.is_file():
        raise CheckError(f"{include}: no bench include; run hastesizer build")
    return bench.replace(BUILD_PREFIX, f"{Path(out).resolve()}/").replace("$ROOT", str(ROOT))


def ac_deck(bench, spec, corner, netlist, parameters=()):
    title, *rest = bench.splitlines()
    return "\n".join([title, *corner_lines(spec.model_library, corner), f".include {Path(netlist).resolve()}",
                      *[f".param {key} = {value!r}" for key, value in parameters], *rest, ""])


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparison:
    corner: str
    device: str
    quantity: str
    predicted: str
    simulated: str
    factor: str
    inside: bool
    miss: float

    @property
    def line(self):
        verdict = "inside" if self.inside else "outside"
        return (f"{self.corner:8s} {self.device:20s} {self.quantity:8s} {self.predicted:>12s} {self.simulated:>12s} "
                f"{self.factor:>10s}  {verdict}")


def _siemens(value):
    return f"{value * 1e6:.4g} uS"


def _hertz(value):
    return f"{value / 1e6:.4g} MHz"


def compare_ratio(corner, device, quantity, predicted, simulated, factor, shown):
    ratio = predicted / simulated if simulated else math.inf
    inside = 1 / factor <= ratio <= factor
    miss = abs(math.log(ratio)) / math.log(factor) if 0 < ratio < math.inf else math.inf
    return Comparison(corner, device, quantity, shown(predicted), shown(simulated), f"{ratio:.4f}", inside, miss)


def compare_gain(corner, predicted, simulated, quantity="gain"):
    difference = predicted - simulated
    return Comparison(corner, "-", quantity, f"{predicted:.2f} dB", f"{simulated:.2f} dB", f"{difference:+.3f} dB",
                      abs(difference) <= GAIN_DB, abs(difference) / GAIN_DB)


def compare_phase(corner, predicted, simulated, quantity="pm"):
    difference = predicted - simulated
    return Comparison(corner, "-", quantity, f"{predicted:.2f} deg", f"{simulated:.2f} deg", f"{difference:+.2f} deg",
                      abs(difference) <= PM_DEGREES, abs(difference) / PM_DEGREES)


def compare_off(corner, device, predicted, simulated):
    return Comparison(corner, device, "gm", _siemens(predicted), _siemens(simulated), f"{abs(simulated) * 1e9:.4g} nS",
                      abs(simulated) < OFF_GM, abs(simulated) / OFF_GM)


def compare_devices(corner, devices, predicted, gm):
    comparisons = []
    for device in devices:
        if device.current == 0:
            comparisons.append(compare_off(corner, device.name, predicted["gm_s"][device.name], gm[device.name]))
        else:
            comparisons.append(compare_ratio(corner, device.name, "gm", predicted["gm_s"][device.name],
                                             gm[device.name], GM_FACTOR, _siemens))
    return comparisons


def compare_bench(corner, predicted, gains, ugf_hz):
    """Each of the three gains with its own prediction, and the UGF."""
    return [*(compare_gain(corner, predicted[f"gain_{label}_db"], gains[label], f"gain_{label}") for label in GAINS),
            compare_ratio(corner, "-", "ugf", predicted["ugf_hz"], ugf_hz, UGF_FACTOR, _hertz)]


def compare_loop(corner, predicted, pm_deg, loop_ugf_hz):
    return [compare_phase(corner, predicted["block_phase_margin_deg"], pm_deg),
            compare_ratio(corner, "-", "loop_ugf", predicted["block_loop_ugf_hz"], loop_ugf_hz, UGF_FACTOR, _hertz)]


def compare_sample(corner, predicted, pm_deg, ugf_hz):
    return [compare_phase(corner, predicted["sample_phase_margin_deg"], pm_deg, "pm_sample"),
            compare_ratio(corner, "-", "ugf_sample", predicted["sample_loop_ugf_hz"], ugf_hz, UGF_FACTOR, _hertz)]


def compare_startup(corner, predicted, vgs, current):
    """The start-up device's VGS within STARTUP_VGS, and its current at most the predicted bound."""
    difference = predicted["vgs_v"] - vgs
    bound = predicted["current_bound_a"]
    return [Comparison(corner, STARTUP, "vgs", f"{predicted['vgs_v']:.4f} V", f"{vgs:.4f} V",
                       f"{difference * 1e3:+.1f} mV", abs(difference) <= STARTUP_VGS, abs(difference) / STARTUP_VGS),
            Comparison(corner, STARTUP, "id", f"<= {bound:.3g} A", f"{current:.3g} A",
                       f"{current / bound:.3g}" if bound > 0 else "inf", current <= bound,
                       current / bound if bound > 0 else math.inf)]


def worst(comparisons):
    misses = [comparison for comparison in comparisons if not comparison.inside]
    if not misses:
        return None
    return max(misses, key=lambda miss: (miss.miss, miss.corner, miss.device, miss.quantity))


def summary(comparisons):
    if not comparisons:
        raise CheckError("no comparison was made")
    miss = worst(comparisons)
    if miss is None:
        return f"check-sizer: all {len(comparisons)} comparisons inside the stated factors", 0
    return (f"check-sizer: worst miss: {miss.corner} {miss.device} {miss.quantity} predicted {miss.predicted} "
            f"simulated {miss.simulated} factor {miss.factor}"), 1


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def simulate_op(spec, corner, predictions, folder):
    """gm of every device, summed over its fingers."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    op = ngspice.run(op_deck(spec, corner, predictions.netlist, predictions.devices), folder, "op")
    names = [device.finger_gm(finger) for device in predictions.devices for finger in range(1, device.fingers + 1)]
    startup = startup_vectors(predictions.devices)
    values = ngspice.read_values(op, names + startup, folder / "op.log")
    gm = {device.name: sum(values[device.finger_gm(finger)] for finger in range(1, device.fingers + 1))
          for device in predictions.devices}
    return gm, values[startup[0]], sum(values[name] for name in startup[1:])


def simulate_ac(spec, corner, predictions, folder, bench):
    """DC gains in dB at VCM and at both end points, and UGF in Hz, of the ac bench."""
    low, high = predictions.corners[corner.name]["ends_v"]
    deck = ac_deck(bench, spec, corner, predictions.netlist, (("end_low", low), ("end_high", high)))
    ac = ngspice.run(deck, folder, "ac")
    names = tuple(f"gain_{label}_db" for label in GAINS)
    values = ngspice.read_values(ac, (*names, "ugf_mhz"), folder / "ac.log")
    return {label: values[f"gain_{label}_db"] for label in GAINS}, values["ugf_mhz"] * 1e6


def loop_deck(bench, spec, corner, netlist, wiring=True):
    """The transfer network; with `wiring`, the specification's wiring on out too, which the
    prediction counts and which an extracted netlist holds itself."""
    deck = ac_deck(bench, spec, corner, netlist)
    if not wiring:
        return deck
    lines = deck.splitlines()
    control = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if control is None:
        raise CheckError(f"{LOOP_BENCH}: no .control section")
    capacitor = f"Cwiring  out  0  {spec.capacitors.output_stray:g}"
    return "\n".join([*lines[:control], capacitor, *lines[control:], ""])


def simulate_loop(spec, corner, predictions, folder, bench, wiring=True):
    """Phase margin in degrees and crossover in Hz of the transfer network."""
    loop = ngspice.run(loop_deck(bench, spec, corner, predictions.netlist, wiring), folder, "loop_network")
    values = ngspice.read_values(loop, ("network_pm_deg", "network_ugf_mhz"), folder / "loop_network.log")
    return values["network_pm_deg"], values["network_ugf_mhz"] * 1e6


def simulate_sample(spec, corner, predictions, folder, bench, wiring=True):
    """Phase margin in degrees and crossover in Hz of the auto-zero loop."""
    loop = ngspice.run(loop_deck(bench, spec, corner, predictions.netlist, wiring), folder, "sample_loop")
    values = ngspice.read_values(loop, ("pm_deg", "ugf_mhz"), folder / "sample_loop.log")
    return values["pm_deg"], values["ugf_mhz"] * 1e6


def _noise_bench():
    """The noise bench's own module, whose integration the check shares."""
    found = importlib.util.spec_from_file_location("noise_bench", NOISE_BENCH)
    if found is None or not NOISE_BENCH.is_file():
        raise CheckError(f"{NOISE_BENCH}: no noise bench")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def _nearest(spectra, name, frequency):
    index = min(range(len(spectra["frequency"])), key=lambda at: abs(spectra["frequency"][at] - frequency))
    return spectra[name][index]


def simulate_noise(spec, corner, predictions, folder, out, integrator, wiring=True):
    """Input noise density at 1 MHz and 1 kHz, V/rtHz, and the OTA's noise of one transfer
    times `integrator` over VDD, F, of the noise bench's network, with the bench include of
    the build in `out`."""
    bench = _noise_bench()
    text = bench_text(bench.DECK.read_text(), out)
    ngspice.run(loop_deck(text, spec, corner, predictions.netlist, wiring), folder, "noise")
    try:
        spectra = bench.runner.ascii_raw(Path(folder) / "noise.raw")
        thermal, flicker = bench.parts(spectra, spec.clock.phase + spec.clock.non_overlap)
    except bench.runner.BenchError as error:
        raise CheckError(str(error)) from None
    return (_nearest(spectra, "inoise_spectrum", 1e6), _nearest(spectra, "inoise_spectrum", 1e3),
            math.sqrt(thermal + flicker) * integrator / corner.vdd)


def _volts(value):
    return f"{value * 1e9:.4g} nV"


def _attofarads(value):
    return f"{value * 1e18:.4g} aF"


def compare_noise(corner, predicted, white, low, transfer):
    return [compare_ratio(corner, "-", "in_1mhz", predicted["input_1mhz_nv_rthz"] * 1e-9, white, NOISE_FACTOR, _volts),
            compare_ratio(corner, "-", "in_1khz", predicted["input_1khz_nv_rthz"] * 1e-9, low, NOISE_FACTOR, _volts),
            compare_ratio(corner, "-", "c_noise", predicted["c_noise_ota_af"] * 1e-18, transfer, NOISE_FACTOR,
                          _attofarads)]


def run_check(spec_path, predictions_path, work, corners=None, show=print, extracted=None):
    """Compare the predictions with ngspice; with `extracted`, the benches run on that netlist
    of the OTA instead, and gm is not compared, as an extraction names no finger."""
    return check_spec(load_spec(spec_path), predictions_path, work, corners, show, extracted)


def check_spec(spec, predictions_path, work, corners=None, show=print, extracted=None):
    """run_check() of a specification already loaded."""
    chosen = [corner for corner in spec.limits.corners if corners is None or corner.name in corners]
    if corners is not None and (unknown := sorted(set(corners) - {corner.name for corner in chosen})):
        raise CheckError(f"{spec.limits.path}: no corner {', '.join(unknown)}")
    predictions = load_predictions(predictions_path, chosen)
    if extracted is None:
        check_netlist(predictions.netlist, predictions.devices)
    else:
        if not Path(extracted).is_file():
            raise CheckError(f"{extracted}: no extracted netlist")
        predictions = dataclasses.replace(predictions, netlist=Path(extracted))
        show(f"check-sizer: benches on {extracted}; gm is not compared")
    benches = {}
    for name, path in (("ac", AC_BENCH), ("loop", LOOP_BENCH), ("sample", SAMPLE_BENCH)):
        try:
            benches[name] = bench_text(path.read_text(), Path(predictions_path).parent)
        except FileNotFoundError:
            raise CheckError(f"{path}: no {name} bench") from None

    # A failed ac run leaves the op comparisons standing, so that a broken circuit still
    # shows how far its devices lie from the prediction; the run then ends with status 2.
    comparisons, failures = [], []
    show(f"{'corner':8s} {'device':20s} {'quantity':8s} {'predicted':>12s} {'simulated':>12s} {'factor':>10s}  verdict")
    for corner in chosen:
        folder = Path(work) / corner.name
        predicted = predictions.corners[corner.name]
        if extracted is None:
            gm, vgs, current = simulate_op(spec, corner, predictions, folder)
            found = compare_devices(corner.name, predictions.devices, predicted, gm)
            found += compare_startup(corner.name, predicted["startup"], vgs, current)
        else:
            folder.mkdir(parents=True, exist_ok=True)
            found = []
        try:
            gains, ugf_hz = simulate_ac(spec, corner, predictions, folder, benches["ac"])
            found += compare_bench(corner.name, predicted, gains, ugf_hz)
        except (CheckError, NgspiceError) as error:
            failures.append(f"check-sizer: not compared: {corner.name} gain and ugf: {error}")
        try:
            pm_deg, loop_ugf_hz = simulate_loop(spec, corner, predictions, folder, benches["loop"], extracted is None)
            found += compare_loop(corner.name, predicted, pm_deg, loop_ugf_hz)
        except (CheckError, NgspiceError) as error:
            failures.append(f"check-sizer: not compared: {corner.name} phase margin: {error}")
        try:
            pm_deg, ugf_hz = simulate_sample(spec, corner, predictions, folder, benches["sample"], extracted is None)
            found += compare_sample(corner.name, predicted, pm_deg, ugf_hz)
        except (CheckError, NgspiceError) as error:
            failures.append(f"check-sizer: not compared: {corner.name} sample-loop phase margin: {error}")
        try:
            if corner.name not in predictions.noise:
                raise CheckError(f"{predictions_path}: no noise prediction at {corner.name}")
            predicted_noise = predictions.noise[corner.name]
            if "integrator_f" not in predicted_noise:
                raise CheckError(f"{predictions_path}: noise.{corner.name}.integrator_f: missing")
            white, low, transfer = simulate_noise(spec, corner, predictions, folder, Path(predictions_path).parent,
                                                  predicted_noise["integrator_f"], extracted is None)
            found += compare_noise(corner.name, predicted_noise, white, low, transfer)
        except (CheckError, NgspiceError) as error:
            failures.append(f"check-sizer: not compared: {corner.name} noise: {error}")
        for comparison in found:
            show(comparison.line)
        comparisons += found
    line, status = summary(comparisons)
    show(line)
    for failure in failures:
        show(failure)
    return 2 if failures else status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hastesizer.check")
    parser.add_argument("spec", help="specification file whose build is checked")
    parser.add_argument("--out", default="build", help="folder that holds predictions.json")
    parser.add_argument("--work", default="build/check", help="folder for the decks and ngspice logs")
    parser.add_argument("--extracted", help="run the benches on this extracted netlist of the OTA")
    arguments = parser.parse_args(argv)
    try:
        return run_check(arguments.spec, Path(arguments.out) / "predictions.json", arguments.work,
                         extracted=arguments.extracted)
    except (CheckError, CornerError, NgspiceError, SpecError, OSError) as error:
        print(f"check-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
