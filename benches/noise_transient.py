# ------------------------------------------------------------------------------
# noise_transient.py    Charge noise of many transfers against the noise run
# ------------------------------------------------------------------------------

import math
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise  # noqa: E402
import runner  # noqa: E402

DECK      = Path(__file__).resolve().parent / "noise_transient.sp"
CYCLES    = 201        # periods of the run, each read at the end of its transfer
STEP      = 10e-9      # time between the source's samples; its white noise reaches 1 / (2 STEP)
SEED      = 11
OCTAVES   = (100.0, 19)    # corner of the flicker part's lowest process, Hz, and how many octaves up
WHITE_AT  = 1e6        # Hz at which the input density is printed beside the source's white
FLICKER_AT = 1e3       # Hz at which the input's flicker density is read
HELD      = re.compile(r"^held_v = (\S+)$", re.MULTILINE)


def input_noise(spectra, interval, step=STEP):
    """The OTA's input noise as (white density, V2/Hz; flicker density times frequency, V2).
    The flicker part is its share of the input spectrum at FLICKER_AT. The white density
    is the flat input that gives out the thermal variance of a transfer in the source's
    band, since the input-referred thermal density rises above the loop's crossover,
    where the output stage's own noise passes the loop."""
    frequency = spectra["frequency"]
    thermal, flicker = noise.spectra_parts(spectra)
    low = nearest(spectra, FLICKER_AT)
    share = flicker[low] / spectra["onoise_spectrum"][low] ** 2
    gain = [(out / into) ** 2 * shaped(point, step) for point, out, into
            in zip(frequency, spectra["onoise_spectrum"], spectra["inoise_spectrum"])]
    inside = [point < 1 / (2 * step) for point in frequency]
    through = noise.integrated(frequency, [value * kept for value, kept in zip(gain, inside)], interval)
    if not through:
        raise runner.BenchError("the network passes nothing from the input to out in the source's band")
    white = noise.integrated(frequency, [value * kept for value, kept in zip(thermal, inside)], interval) / through
    return white, input_at(spectra, FLICKER_AT) * share * frequency[low]


def nearest(spectra, frequency):
    """Index of the spectra's point nearest the frequency."""
    return min(range(len(spectra["frequency"])), key=lambda at: abs(spectra["frequency"][at] - frequency))


def input_at(spectra, frequency):
    """The input spectrum's density at the nearest point, V2/Hz."""
    return spectra["inoise_spectrum"][nearest(spectra, frequency)] ** 2


def shaped(frequency, step=STEP):
    """Power of the source's white noise at a frequency over its density: sinc4 of its straight
    lines between samples, and nothing from 1 / (2 step) up."""
    if frequency >= 1 / (2 * step):
        return 0.0
    turn = math.pi * frequency * step
    return (math.sin(turn) / turn) ** 4 if turn else 1.0


def source_samples(white, flicker, count, step=STEP, seed=SEED):
    """The input noise as voltages at steps of `step`, for straight lines between them.

    The white part is a Gaussian sample a step of rms sqrt(white / (2 step)), whose density
    is then white up to 1 / (2 step). The flicker part, flicker / f, is a sum of Gaussian
    processes of one corner each, an octave apart; a process of variance s2 and corner fc
    has the density 2 s2 / (pi fc) / (1 + (f / fc)2), and at s2 = flicker ln 2 their sum lies
    close to flicker / f between the corners. ngspice's trnoise is not used, since ngspice-45
    seeds it anew each run whatever rndseed, setseed or option seed say."""
    generator = random.Random(seed)
    spread = math.sqrt(white / (2 * step))
    lowest, octaves = OCTAVES
    deviation = math.sqrt(flicker * math.log(2))
    poles = [math.exp(-2 * math.pi * lowest * 2 ** octave * step) for octave in range(octaves)]
    states = [generator.gauss(0.0, deviation) for _ in poles]
    samples = []
    for _ in range(count):
        states = [pole * state + math.sqrt(1 - pole * pole) * deviation * generator.gauss(0.0, 1.0)
                  for pole, state in zip(poles, states)]
        samples.append(spread * generator.gauss(0.0, 1.0) + sum(states))
    return samples


def source_lines(samples, step=STEP):
    """A PWL source of the samples, in series with the OTA's non-inverting input."""
    points = [f"{index * step:.9g} {value:.6g}" for index, value in enumerate(samples)]
    return ["Vnoise  vcm  vcm_clean  pwl(", *("+ " + " ".join(points[index:index + 16])
                                          for index in range(0, len(points), 16)), "+ )", ""]


def source_variance(spectra, white, flicker, interval, step=STEP):
    """Variance at out, V2, that the noise run's network gives for the transient's own source:
    the input densities through the network's gain from the input to out, the white part
    held to 1 / (2 step) and shaped by the source's straight lines between samples, sinc4."""
    frequency = spectra["frequency"]
    density = [(white * shaped(point, step) + flicker / point) * (out / into) ** 2 for point, out, into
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
    white_density, flicker_density = input_noise(spectra, phase + non_overlap)
    period = float(re.search(r"^\.param period\s*=\s*(\S+)", (runner.build_folder() / "spice" /
                                                               "chargeamp_bench.spice").read_text(), re.MULTILINE)[1])
    count = math.ceil(CYCLES * period / STEP) + 2
    (Path(runner.setting("DIR")) / "noise_source.spice").write_text(
        "\n".join(source_lines(source_samples(white_density, flicker_density, count))))

    # the same noise as a source in a transient run of the block
    reference = record["bench"]["reference_units"] * typical["mim_unit_f"]
    log = runner.simulate("noise_transient", netlist, runner.body(DECK),
                          (("source_step", STEP), ("cycles", CYCLES), ("reference", reference),
                           ("range_low", low), ("range_high", high)))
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
                 "input_at_1mhz_nv_rthz": math.sqrt(input_at(spectra, WHITE_AT)) * 1e9,
                 "input_flicker_nv_1khz": math.sqrt(flicker_density / 1e3) * 1e9})


if __name__ == "__main__":
    runner.guarded(main)
