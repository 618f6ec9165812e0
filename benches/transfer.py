# ------------------------------------------------------------------------------
# transfer.py    Charge error of one transfer against its ideal
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402

DECK      = Path(__file__).resolve().parent / "transfer.sp"
CAPACITOR = "cap_mim"
SUMMING   = "sum"
PLATES    = (("cref_top", "vref_meas"), ("cint_top", "vint_meas"))


def _capacitor(words, model):
    kind = words[0][0].lower()
    return kind == "c" or (kind == "x" and CAPACITOR in model.lower())


def metered(text, top="chargeamp"):
    """The block with a 0 V source between each plate net and every capacitor that joins it to sum.

    On an extracted block the capacitance between the plates' metals lies beside the
    MIM device, so each capacitor between sum and a plate is moved onto the meter,
    whatever its terminal order."""
    ports, lines = runner.flatten(text, top)
    changed, found = [], {net: 0 for net, _ in PLATES}
    for line in lines:
        words = line.split()
        nets, model = runner.terminals(words)
        if _capacitor(words, model) and len(nets) == 2 and SUMMING in nets:
            other = nets[1 - nets.index(SUMMING)]
            if other in found:
                words[1 + nets.index(other)] = f"{other}_meas"
                found[other] += 1
                line = " ".join(words)
        changed.append(line)
    for net, source in PLATES:
        if not found[net]:
            raise runner.BenchError(f"no capacitor of the block joins {SUMMING} to {net}")
        changed.append(f"{source} {net} {net}_meas 0")
    return runner.subcircuit_text(top, ports, changed)


def reference_capacitance(found):
    """Cref of the run: the charge that it delivered into sum over the voltage moved across it."""
    across = found["reference_end_v"] - found["reference_start_v"]
    if abs(across) < 1e-3:
        raise runner.BenchError(f"the voltage across Cref moved by {across:.3g} V, so Cref can't be taken")
    return found["reference_c"] / across


def errors(found, vdd, sensor, nominal_reference):
    """Charge moved onto Cint against (Csen - Cref) x VDD with the run's own Cref, in %,
    then against the charge delivered into sum and against the kit's nominal Cref."""
    reference = reference_capacitance(found)
    ideal = (sensor - reference) * vdd
    delivered = found["sensor_c"] + found["reference_c"]
    nominal = (sensor - nominal_reference) * vdd
    moved = -found["integrator_c"]
    if not ideal or not delivered or not nominal:
        raise runner.BenchError("the sensor and Cref are equal or no charge was delivered, so no error can be taken")
    return {"charge_error_pct": 100 * (moved - ideal) / ideal,
            "charge_error_delivered_pct": 100 * (moved - delivered) / delivered,
            "charge_error_nominal_pct": 100 * (moved - nominal) / nominal,
            "ideal_fc": ideal * 1e15, "delivered_fc": delivered * 1e15, "moved_fc": moved * 1e15,
            "cref_ff": reference * 1e15}


def main():
    corner = runner.setting("CORNER")
    vdd = float(runner.setting("VDD"))
    low, high = runner.sized_range(corner)
    record = runner.record()
    entry, _ = runner.entry(corner)
    reference = record["bench"]["reference_units"] * entry["mim_unit_f"]
    c0 = record["bench"]["c0_f"]
    netlist = metered(runner.netlist())
    for name, sense, delta in (("minus", -1, record["bench"]["delta_min_f"]), ("plus", 1, record["bench"]["delta_max_f"])):
        log = runner.simulate(f"transfer_{name}", netlist, runner.body(DECK),
                              (("sense", sense), ("range_low", low), ("range_high", high)))
        found = runner.values(log)
        runner.need(found, "sensor_c", "reference_c", "integrator_c", "reference_start_v", "reference_end_v",
                    "out_min_v", "out_max_v", "end_v")
        figures = errors(found, vdd, c0 + delta, reference)
        runner.show({"out_min_v": found["out_min_v"], "out_max_v": found["out_max_v"]}
                    | {(key if key.startswith("charge_error") else f"{key}_{name}"): value
                       for key, value in figures.items()})


if __name__ == "__main__":
    runner.guarded(main)
