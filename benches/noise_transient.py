# ------------------------------------------------------------------------------
# noise_transient.py    Charge noise of many transfers against the noise run
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise  # noqa: E402
import runner  # noqa: E402

DECK      = Path(__file__).resolve().parent / "noise_transient.sp"
CYCLES    = 201        # periods of the run, each read at the end of its transfer
STEP      = 10e-9      # trnoise's time between samples; its white noise reaches 1 / (2 STEP)
WHITE_AT  = 1e6        # Hz at which the input's white density is read
FLICKER_AT = 1e3       # Hz at which the input's flicker density is read
HELD      = re.compile(r"^held_v = (\S+)$", re.MULTILINE)


def input_noise(spectra):
    """The OTA's input noise as (white density, V2/Hz; flicker density times frequency, V2).
    Each part of the input spectrum is its share of the output spectrum at the point."""
    def parts(frequency):
        index = min(range(len(spectra["frequency"])), key=lambda at: abs(spectra["frequency"][at] - frequency))
        total = spectra["onoise_spectrum"][index] ** 2
        flicker = sum(vector[index] ** 2 for name, vector in spectra.items() if name.endswith(noise.FLICKER))
        return spectra["inoise_spectrum"][index] ** 2, flicker / total, spectra["frequency"][index]

    density, share, _ = parts(WHITE_AT)
    low, low_share, low_frequency = parts(FLICKER_AT)
    return density * (1 - share), low * low_share * low_frequency


def trnoise(white, flicker, step=STEP):
    """trnoise's white rms amplitude at the step and its 1/f amplitude. Its white noise has
    a density of 2 step NA2 up to 1 / (2 step), and its 1/f noise NAMP2 / (pi f), as a run of
    the source alone over 262,144 steps of 10 ns measured."""
    return math.sqrt(white / (2 * step)), math.sqrt(math.pi * flicker)


def source_variance(spectra, white, flicker, interval, step=STEP):
    """Variance at out, V2, that the noise run's network gives for the transient's own source:
    the input densities through the network's gain from the input to out, the white part
    held to 1 / (2 step) and shaped by the source's straight lines between samples, sinc4."""
    def shaped(frequency):
        if frequency >= 1 / (2 * step):
            return 0.0
        turn = math.pi * frequency * step
        return (math.sin(turn) / turn) ** 4 if turn else 1.0

    frequency = spectra["frequency"]
    density = [(white * shaped(point) + flicker / point) * (out / into) ** 2 for point, out, into
               in zip(frequency, spectra["onoise_spectrum"], spectra["inoise_spectrum"])]
    return noise.integrated(frequency, density, interval)


def steps_rms(held):
    """rms of the steps between successive held outputs, V, about their mean."""
    if len(held) < 3:
        raise runner.BenchError(f"{len(held)} transfers read, too few for a spread")
    steps = [after - before for before, after in zip(held, held[1:])]
    mean = sum(steps) / len(steps)
    return math.sqrt(sum((step - mean) ** 2 for step in steps) / (len(steps) - 1))


def main():
    corner = runner.setting("CORNER")
    vdd = float(runner.setting("VDD"))
    low, high = runner.sized_range(corner)
    record = runner.record()
    entry, _ = runner.entry(corner)
    typical, _ = runner.entry(record["offset"]["corner"])
    integrator = record["bench"]["integrator_units"] * entry["mim_unit_f"]
    phase, non_overlap = noise.clock((runner.build_folder() / "spice" / "chargeamp_bench.spice").read_text())
    netlist = runner.netlist()

    # the noise run of the OTA in the transfer network
    runner.simulate("noise", netlist, runner.body(noise.DECK))
    spectra = runner.ascii_raw(Path(runner.setting("DIR")) / "noise.raw")
    thermal, flicker = noise.parts(spectra, phase + non_overlap)
    white_density, flicker_density = input_noise(spectra)
    white, amplitude = trnoise(white_density, flicker_density)

    # the same noise as a source in a transient run of the block
    reference = record["bench"]["reference_units"] * typical["mim_unit_f"]
    log = runner.simulate("noise_transient", netlist, runner.body(DECK),
                          (("white", white), ("white_step", STEP), ("flicker", amplitude), ("cycles", CYCLES),
                           ("reference", reference), ("range_low", low), ("range_high", high)))
    held = [float(value) for value in HELD.findall(log)]
    if len(held) != CYCLES:
        raise runner.BenchError(f"{len(held)} held outputs read, {CYCLES} expected")
    transient = steps_rms(held) * integrator / vdd * 1e18
    spectral = math.sqrt(thermal + flicker) * integrator / vdd * 1e18
    source = math.sqrt(source_variance(spectra, white_density, flicker_density, phase + non_overlap)) \
        * integrator / vdd * 1e18
    runner.show({"c_noise_tran_af": transient, "c_noise_ac_af": spectral, "tran_over_ac": transient / spectral,
                 "c_noise_source_af": source, "tran_over_source": transient / source,
                 "transfers": len(held) - 1, "input_white_nv_rthz": math.sqrt(white_density) * 1e9,
                 "input_flicker_nv_1khz": math.sqrt(flicker_density / 1e3) * 1e9})


if __name__ == "__main__":
    runner.guarded(main)
