# ------------------------------------------------------------------------------
# noise.py    Noise of one transfer, referred to capacitance, in aF
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402

DECK      = Path(__file__).resolve().parent / "noise.sp"
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
FLICKER   = "1overf"      # ending of a flicker generator's vector


def clock(include):
    """The phase and the non-overlap of the bench include, in s."""
    found = {}
    for name in ("phase", "non_overlap"):
        match = re.search(rf"^\.param {name}\s*=\s*(\S+)", include, re.MULTILINE)
        if not match:
            raise runner.BenchError(f"the bench include sets no {name}")
        found[name] = float(match.group(1))
    return found["phase"], found["non_overlap"]


def integrated(frequency, density, interval):
    """Variance of the difference of two samples `interval` apart of a noise of the given
    density, V2: its power weighted by 4 sin2(pi f interval), by trapezoids."""
    weighted = [value * 4 * math.sin(math.pi * point * interval) ** 2 for point, value in zip(frequency, density)]
    return sum((frequency[index + 1] - frequency[index]) * (weighted[index] + weighted[index + 1]) / 2
               for index in range(len(frequency) - 1))


def spectra_parts(spectra):
    """Thermal and flicker output power spectra, V2/Hz. The flicker part is the sum of every
    generator whose vector ends in FLICKER; the rest of the total is thermal."""
    total = [value ** 2 for value in spectra["onoise_spectrum"]]
    flicker = [sum(values) for values in zip(*(
        [value ** 2 for value in vector] for name, vector in spectra.items() if name.endswith(FLICKER)))]
    if not flicker:
        raise runner.BenchError("the noise run holds no flicker generator")
    return [whole - part for whole, part in zip(total, flicker)], flicker


def parts(spectra, interval):
    """Thermal and flicker variance at out over a transfer, V2."""
    thermal, flicker = spectra_parts(spectra)
    return integrated(spectra["frequency"], thermal, interval), integrated(spectra["frequency"], flicker, interval)


def sampled(temperature, summing, integrator):
    """Charge variance, C2, that the sample switch leaves on sum and the transfer switch on
    cint_top as they open, kT C each."""
    return BOLTZMANN * (temperature + KELVIN) * (summing + integrator)


def figures(thermal, flicker, charge, integrator, vdd):
    """The noise of one transfer referred to capacitance, aF: out's noise times Cint over VDD."""
    def refer(variance):
        return math.sqrt(variance) * integrator / vdd * 1e18
    ktc = math.sqrt(charge) / vdd * 1e18
    return {"c_noise_rms_af": math.sqrt(refer(thermal) ** 2 + refer(flicker) ** 2 + ktc ** 2),
            "c_noise_thermal_af": refer(thermal), "c_noise_flicker_af": refer(flicker), "c_noise_ktc_af": ktc,
            "out_noise_uv": math.sqrt(thermal + flicker) * 1e6}


def main():
    corner = runner.setting("CORNER")
    vdd = float(runner.setting("VDD"))
    temperature = float(runner.setting("TEMP"))
    record = runner.record()
    entry, _ = runner.entry(corner)
    unit = entry["mim_unit_f"]
    integrator = record["bench"]["integrator_units"] * unit
    summing = record["bench"]["c0_f"] + record["bench"]["reference_units"] * unit + entry["summing_f"]
    phase, non_overlap = clock((runner.build_folder() / "spice" / "chargeamp_bench.spice").read_text())
    runner.simulate("noise", runner.netlist(), runner.body(DECK))

    # From the end of the sample phase to the end of the transfer the OTA's noise is
    # sampled twice, and the charge moved holds its difference.
    spectra = runner.ascii_raw(Path(runner.setting("DIR")) / "noise.raw")
    thermal, flicker = parts(spectra, phase + non_overlap)
    runner.show(figures(thermal, flicker, sampled(temperature, summing, integrator), integrator, vdd))


if __name__ == "__main__":
    runner.guarded(main)
